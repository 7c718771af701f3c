# pintherm_bias layout, from the kit's device generators; coordinates in um from the cell's lower left corner

drc off
snap internal
load pintherm_bias -force

source [file join [file dirname [info script]] paint.tcl]

# A row of small devices whose stripes and gates drop on metal1 to the metal2 tracks ty(NET), as in the front
# end's driver strips. Each entry: name, model, w, l, nf, x, and the nets of the left stripe, the gates and the
# right stripe; "bridge" joins a right stripe to the next device's left one ("bridge:NET" also drops it) and "-"
# leaves a stripe alone. Row p hangs above its tracks with its gate contacts below, row n stands under them.
proc strip {row y devices} {
    set down [expr {$row eq "p"}]
    set entries {}
    foreach {name model w l nf x L G R} $devices { lappend entries [list $name $model $w $l $nf $x $L $G $R] }
    for {set e 0} {$e < [llength $entries]} {incr e} {
        lassign [lindex $entries $e] name model w l nf x L G R
        set m [expr {[string match *pfet* $model] ? 0.18 : 0.0}]
        set bw [expr {$nf * $l + ($nf - 1) * 0.29 + 0.58 + 2 * $m}]
        if {$down} {
            place $name $model $x $y w $w l $l nf $nf guard 0 topc 0 botc 1
            set d0 [expr {$y + ($m > 0 ? 0.5 : 0.44)}]
            set g0 [expr {$y + ($m > 0 ? 0.065 : 0.05)}]
        } else {
            place $name $model $x $y w $w l $l nf $nf guard 0 topc 1 botc 0
            set d0 [expr {$y + ($m > 0 ? 0.31 : 0.13)}]
            set g0 [expr {$d0 + $w + ($m > 0 ? 0.205 : 0.16)}]
        }
        set d1 [expr {$d0 + $w}]
        set g1 [expr {$g0 + 0.23}]
        # gates
        set px0 [expr {$x + 0.29 + $m}]
        set half [expr {max(0.145, $l / 2.0 - 0.02)}]
        set gxa [expr {$px0 + $l / 2.0 - $half}]
        set gxb [expr {$px0 + ($nf - 1) * ($l + 0.29) + $l / 2.0 + $half}]
        rect metal1 $gxa $g0 $gxb $g1
        set gx [expr {$px0 + $l / 2.0}]
        if {$down} { vwire metal1 $gx [expr {$::ty($G) - 0.16}] [expr {$g0 + 0.1}] 0.29 } \
        else { vwire metal1 $gx [expr {$g1 - 0.1}] [expr {$::ty($G) + 0.16}] 0.29 }
        v1 $gx $::ty($G)
        lappend ::span($G) $gx
        # left stripe
        if {$L ne "-"} {
            set lx [expr {$x - 0.335}]
            rect metal1 [expr {$lx - 0.115}] $d0 [expr {$x + $m + 0.26}] $d1
            if {$down} { vwire metal1 $lx [expr {$::ty($L) - 0.16}] $d1 0.23 } \
            else { vwire metal1 $lx $d0 [expr {$::ty($L) + 0.16}] 0.23 }
            v1 $lx $::ty($L)
            lappend ::span($L) $lx
        }
        # right stripe
        set rnet [lindex [split $R :] end]
        set rx [expr {$x + $bw + 0.325}]
        if {[string match bridge* $R]} {
            set nx [lindex [lindex $entries [expr {$e + 1}]] 5]
            rect metal1 [expr {$x + $bw - $m - 0.26}] $d0 [expr {$nx + $m + 0.26}] $d1
            set rx [expr {($x + $bw + $nx) / 2.0}]
        } elseif {$R ne "-"} {
            rect metal1 [expr {$x + $bw - $m - 0.26}] $d0 [expr {$rx + 0.115}] $d1
        }
        if {$rnet ne "bridge" && $rnet ne "-"} {
            if {$down} { vwire metal1 $rx [expr {$::ty($rnet) - 0.16}] $d1 0.23 } \
            else { vwire metal1 $rx $d0 [expr {$::ty($rnet) + 0.16}] 0.23 }
            v1 $rx $::ty($rnet)
            lappend ::span($rnet) $rx
        }
    }
}

# res_high_po segments k1 to k2 of one generator row in series, joined at alternate ends; segment k1 keeps its
# bottom end free if first_bottom, else its top
proc series {x0 y0 pitch top half k1 k2 first_bottom} {
    for {set k $k1} {$k < $k2} {incr k} {
        set at_top [expr {(($k - $k1) % 2 == 0) == $first_bottom}]
        set xa [expr {$x0 + $pitch * $k}]
        set xb [expr {$x0 + $pitch * ($k + 1)}]
        if {$at_top} {
            rect metal1 [expr {$xa - $half}] [expr {$y0 + $top - 0.43}] [expr {$xb + $half}] [expr {$y0 + $top}]
        } else {
            rect metal1 [expr {$xa - $half}] [expr {$y0 + 0.03}] [expr {$xb + $half}] [expr {$y0 + 0.46}]
        }
    }
}

# a tap bar: diffusion with a row of contacts under li and metal1, along its longer side
proc bar {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.16}] [expr {$c - 0.085}] [expr {$x2 - 0.16}] [expr {$c + 0.085}]
        rect viali [expr {$x1 + 0.16}] [expr {$c - 0.085}] [expr {$x2 - 0.16}] [expr {$c + 0.085}]
        rect locali [expr {$x1 + 0.06}] [expr {$c - 0.185}] [expr {$x2 - 0.06}] [expr {$c + 0.185}]
        rect metal1 [expr {$x1 + 0.06}] [expr {$c - 0.185}] [expr {$x2 - 0.06}] [expr {$c + 0.185}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.16}] [expr {$c + 0.085}] [expr {$y2 - 0.16}]
        rect viali [expr {$c - 0.085}] [expr {$y1 + 0.16}] [expr {$c + 0.085}] [expr {$y2 - 0.16}]
        rect locali [expr {$c - 0.185}] [expr {$y1 + 0.06}] [expr {$c + 0.185}] [expr {$y2 - 0.06}]
        rect metal1 [expr {$c - 0.185}] [expr {$y1 + 0.06}] [expr {$c + 0.185}] [expr {$y2 - 0.06}]
    }
}

set XA 90.0
set YA 3.0
set x_land [expr {$XA - 0.6}]

# ---------------------------------------------------------------- vddf filter capacitors
# 30 nfet gates of 20 x 20 um in 6 columns and 5 rows; a ptap column beside every unit.
# The gate contacts of neighbouring rows merge into one vddf bar, and one VSS track crosses each row.
set cpitch_x 21.8
set cpitch_y 21.3
proc capx {i} { return [expr {$::XA + 0.8 + $i * $::cpitch_x}] }
proc capy {j} { return [expr {$::YA + $j * $::cpitch_y}] }
set x_vl [expr {$XA - 0.7}]
set x_vss [expr {[capx 5] + 21.85}]
for {set j 0} {$j < 5} {incr j} {
    set y [capy $j]
    for {set i 0} {$i < 6} {incr i} {
        set x [capx $i]
        place cf_${i}_$j sky130_fd_pr__nfet_01v8 $x $y w 20 l 20 nf 1 guard 0 topc 1 botc 1
        v1 [expr {$x + 0.145}] [expr {$y + 10.44}]
        v1 [expr {$x + 20.435}] [expr {$y + 10.44}]
    }
    for {set i -1} {$i < 6} {incr i} {
        set xt [expr {$i < 0 ? $XA + 0.25 : [capx $i] + 21.13}]
        bar psubdiff psubdiffcont [expr {$xt - 0.25}] [expr {$y + 0.44}] [expr {$xt + 0.25}] [expr {$y + 20.44}]
        v1 $xt [expr {$y + 10.44}]
    }
    hwire metal2 $XA [expr {$x_vss + 0.25}] [expr {$y + 10.44}] 0.32
    v1 $x_vss [expr {$y + 10.44}]
}
# vddf bars between the rows and at both ends, joined on the left
set xbar2 [expr {[capx 5] + 20.27}]
rect metal1 [expr {$x_vl - 0.25}] [expr {[capy 0] + 0.05}] $xbar2 [expr {[capy 0] + 0.28}]
for {set j 0} {$j < 4} {incr j} {
    rect metal1 [expr {$x_vl - 0.25}] [expr {[capy $j] + 20.6}] $xbar2 [expr {[capy [expr {$j + 1}]] + 0.28}]
}
rect metal1 [expr {$x_vl - 0.25}] [expr {[capy 4] + 20.6}] $xbar2 [expr {[capy 4] + 20.83}]
vwire metal1 $x_vl [expr {[capy 0] + 0.05}] [expr {[capy 4] + 20.83}] 0.5
vwire metal1 $x_vss 0.5 [expr {[capy 4] + 10.8}] 0.5

# ---------------------------------------------------------------- straps
set H 112.0
set W [expr {$x_vss + 0.55}]
rect metal1 0 0 $W 1.5
rect metal1 0 [expr {$H - 1.5}] $W $H
pin VSS metal1 0.4 0.75 0.6
pin VDD metal1 0.4 [expr {$H - 0.75}] 0.6

# vertical spines on metal1: left of the devices and between them and the capacitor array
array set spine {vddf 1.0 vbp 2.0 vbpc 2.8 vbnc 3.6 vbn 4.4 vcm 84.4 pwr 85.2 VSS 86.0 VDD 86.8}
proc sx {net} { return $::spine($net) }

# ---------------------------------------------------------------- loop, PMOS side
# Eight columns, each a unit source (w 7, l 8) over its cascode (w 7, l 4), in the front end's geometry:
# dummy, A B M M B A, dummy (A = Xpa/Xpca, B = Xpb/Xpcb, M = Xpm/Xpcm), so the mirror pair and the vcm copy
# share one centroid.
set XP 8.0
set pl_y0 45.5
set ring_y1 [expr {$pl_y0 + 0.35}]
set Yc [expr {$ring_y1 + 0.85}]
set Ysr [expr {$Yc + 10.1}]
set ring_y2 [expr {$Ysr + 8.5}]
set lpitch 9.3
set branch {- A B M M B A -}
array set track_k {A 0 B 1 M 2}
proc lcol {i} { return [expr {$::XP + 4.65 + $i * $::lpitch}] }
set ring_x1 [expr {[lcol 0] - 5.4}]
set ring_x2 [expr {[lcol 7] + 5.4}]
rect nwell [expr {[lcol 0] - 5.75}] $pl_y0 [expr {[lcol 7] + 5.75}] [expr {$ring_y2 + 0.35}]
ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.5
set y_vddf [expr {$Ysr + 5.2}]
set y_s0 [expr {$Yc + 7.95}]
set y_cd0 [expr {$Yc + 1.3}]
set y_vbp [expr {$Ysr + 7.63}]
set y_vbpc [expr {$Yc + 0.18}]
for {set i 0} {$i < 8} {incr i} {
    set xc [lcol $i]
    set b [lindex $branch $i]
    place u_$i sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 4.47}] $Ysr w 7 l 8 nf 1 guard 0 topc 1 botc 0
    place c_$i sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 2.47}] $Yc w 7 l 4 nf 1 guard 0 topc 0 botc 1
    v1 [expr {$xc - 4.145}] $y_vddf
    if {$b eq "-"} {
        v1 [expr {$xc + 4.145}] $y_vddf
        rect metal1 [expr {$xc - 4.26}] [expr {$Ysr + 7.0}] [expr {$xc + 4.26}] [expr {$Ysr + 7.745}]
        rect metal1 [expr {$xc - 2.26}] [expr {$Yc + 0.065}] [expr {$xc + 2.26}] [expr {$Yc + 0.9}]
        set xe [expr {$i == 0 ? $ring_x1 + 0.25 : $ring_x2 - 0.25}]
        rect metal1 $xe [expr {$Yc + 0.065}] [expr {$xc + ($i == 0 ? -2.0 : 2.0)}] [expr {$Yc + 0.5}]
        continue
    }
    set ys [expr {$y_s0 + 0.64 * $track_k($b)}]
    vwire metal1 [expr {$xc + 4.145}] [expr {$ys - 0.16}] [expr {$Ysr + 0.5}] 0.23
    v1 [expr {$xc + 4.145}] $ys
    vwire metal1 [expr {$xc + 2.145}] [expr {$Yc + 7.3}] [expr {$ys + 0.16}] 0.23
    v1 [expr {$xc + 2.145}] $ys
    v1 [expr {$xc - 2.145}] [expr {$y_cd0 + 0.64 * $track_k($b)}]
}
foreach {b il ir} {A 1 6 B 2 5 M 3 4} {
    set k $track_k($b)
    set xl [lcol $il]; set xr [lcol $ir]
    set ys [expr {$y_s0 + 0.64 * $k}]
    hwire metal2 [expr {$xl + 2.145 - 0.25}] [expr {$xr + 4.145 + 0.25}] $ys 0.32
    set y_cd($b) [expr {$y_cd0 + 0.64 * $k}]
}
text pa metal2 [expr {[lcol 1] + 3.1}] $y_s0
text pb metal2 [expr {[lcol 2] + 3.1}] [expr {$y_s0 + 0.64}]
text pm metal2 [expr {[lcol 3] + 3.1}] [expr {$y_s0 + 1.28}]
# cascode drains: vbnc to its spine, vbp joined to the gate line (the diode), vcm to its spine
hwire metal2 [expr {[sx vbnc] - 0.25}] [expr {[lcol 6] - 2.145 + 0.25}] $y_cd(A) 0.32
v1 [sx vbnc] $y_cd(A)
hwire metal2 [expr {[lcol 2] - 2.145 - 0.25}] [expr {[lcol 5] - 2.145 + 0.25}] $y_cd(B) 0.32
set x_diode [expr {[lcol 2] + 4.65}]
v1 $x_diode $y_cd(B)
vwire metal1 $x_diode [expr {$y_cd(B) - 0.16}] [expr {$Ysr + 7.745}] 0.23
hwire metal2 [expr {[lcol 3] - 2.145 - 0.25}] [expr {[sx vcm] + 0.25}] $y_cd(M) 0.32
v1 [sx vcm] $y_cd(M)
# vddf over the unit sources, to the ring at both ends, to the pin, its spine and the capacitor array
hwire metal2 0 [expr {$x_vl + 0.25}] $y_vddf 0.32
v1 [sx vddf] $y_vddf
v1 [expr {$ring_x1 + 0.25}] $y_vddf
v1 [expr {$ring_x2 - 0.25}] $y_vddf
v1 $x_vl $y_vddf
pin vddf metal2 0.2 $y_vddf
# gate lines: vbp over the unit sources, vbpc under the cascodes (dummies excluded)
rect metal1 [expr {[lcol 1] - 3.98}] [expr {$Ysr + 7.515}] [expr {[lcol 6] + 3.98}] [expr {$Ysr + 7.745}]
rect metal1 [expr {[lcol 1] - 1.98}] [expr {$Yc + 0.065}] [expr {[lcol 6] + 1.98}] [expr {$Yc + 0.295}]
set x_gl [expr {[lcol 1] - 3.7}]
set x_gr [expr {[lcol 6] + 3.7}]
hwire metal2 0 $x_land $y_vbp 0.32
v1 [sx vbp] $y_vbp
v1 $x_gl $y_vbp
v1 $x_gr $y_vbp
pin vbp metal2 0.2 $y_vbp
set x_cl [expr {[lcol 1] - 1.7}]
set x_cr [expr {[lcol 6] + 1.7}]
hwire metal2 0 $x_land $y_vbpc 0.32
v1 [sx vbpc] $y_vbpc
v1 $x_cl $y_vbpc
v1 $x_cr $y_vbpc
pin vbpc metal2 0.2 $y_vbpc

# ---------------------------------------------------------------- Rcp
# Ten segments of 0.35 x 10.13 um in series between two dummies; each dummy is tied to its neighbouring end.
# Every res_high_po segment of 0.35 um has its head metal from 0.03 to 2.135 um and from l + 2.025 to l + 4.13.
set xr_cp 8.0
set yr_cp [expr {$ring_y2 + 3.0}]
set top_cp [expr {10.13 + 4.13}]
place rcp sky130_fd_pr__res_high_po_0p35 $xr_cp $yr_cp w 0.35 l 10.13 nx 12 guard 0
proc rcpx {k} { return [expr {$::xr_cp + 0.175 + 0.83 * $k}] }
series [rcpx 0] $yr_cp 0.83 $top_cp 0.125 1 10 1
foreach {d e} {0 1 11 10} {
    rect metal1 [expr {[rcpx $d] - 0.125}] [expr {$yr_cp + 0.03}] [expr {[rcpx $d] + 0.125}] [expr {$yr_cp + $top_cp}]
    rect metal1 [expr {[rcpx [expr {min($d, $e)}]] - 0.125}] [expr {$yr_cp + 0.03}] [expr {[rcpx [expr {max($d, $e)}]] + 0.125}] [expr {$yr_cp + 0.46}]
}
foreach {k net} {1 vbp 10 vbpc} {
    set y [expr {$yr_cp + 1.2 + ($net eq "vbpc" ? 0.6 : 0)}]
    v1 [rcpx $k] $y
    hwire metal2 [expr {[sx $net] - 0.25}] [expr {[rcpx $k] + 0.25}] $y 0.32
    v1 [sx $net] $y
}

# ---------------------------------------------------------------- Xrf
# Four segments of 2.85 x 12.06 um in series between two dummies, VDD and vddf at the top ends
set xr_f 8.0
set top_f [expr {12.06 + 4.10}]
set yr_f [expr {$H - 2.5 - $top_f}]
place rf sky130_fd_pr__res_high_po_2p85 $xr_f $yr_f w 2.85 l 12.06 nx 6 guard 0
proc rfx {k} { return [expr {$::xr_f + 1.425 + 3.33 * $k}] }
series [rfx 0] $yr_f 3.33 $top_f 1.405 1 4 0
foreach {d e} {0 1 5 4} {
    rect metal1 [expr {[rfx $d] - 1.405}] [expr {$yr_f + 0.06}] [expr {[rfx $d] + 1.405}] [expr {$yr_f + $top_f}]
    rect metal1 [expr {[rfx [expr {min($d, $e)}]] - 1.405}] [expr {$yr_f + $top_f - 0.5}] [expr {[rfx [expr {max($d, $e)}]] + 1.405}] [expr {$yr_f + $top_f}]
}
rect metal1 [expr {[rfx 0] - 1.405}] [expr {$yr_f + $top_f - 0.5}] [expr {[rfx 1] + 1.405}] [expr {$H - 1.0}]
set y [expr {$yr_f + $top_f - 1.3}]
v1 [expr {[rfx 4] - 1.0}] $y
hwire metal2 [expr {[sx vddf] - 0.25}] [expr {[rfx 4] - 0.75}] $y 0.32
v1 [sx vddf] $y
vwire metal1 [sx vddf] 2.0 [expr {$y + 0.16}] 0.5

# ---------------------------------------------------------------- decoupling MIMs, over the filter capacitors
# Column a from the bottom: Xccm (vcm, VSS), Xcbpc (vbpc), Xcbp0, Xcbp1; column b: Xcbp2, Xcbp3 beside the last two.
# The vddf bottom plates form one metal3 sheet. Top plates leave on metal4 to the left and land on metal2.
set xm_a [expr {$XA + 1.0}]
set xm_b [expr {$xm_a + 23.36}]
proc mimy {r} { return [expr {12.0 + 21.6 * $r}] }
foreach {name col r} {ccm a 0 cbpc a 1 cbp0 a 2 cbp1 a 3 cbp2 b 2 cbp3 b 3} {
    place $name sky130_fd_pr__cap_mim_m3_1 [set xm_$col] [mimy $r] w 20 l 20
}
# the vddf sheet
rect metal3 $xm_a [expr {[mimy 1] + 20.0}] [expr {$xm_a + 21.86}] [expr {[mimy 2] + 1.0}]
rect metal3 $xm_a [expr {[mimy 2] + 20.0}] [expr {$xm_a + 21.86}] [expr {[mimy 3] + 1.0}]
rect metal3 $xm_b [expr {[mimy 2] + 20.0}] [expr {$xm_b + 21.86}] [expr {[mimy 3] + 1.0}]
foreach r {2 3} {
    rect metal3 [expr {$xm_a + 21.0}] [expr {[mimy $r] + 2.0}] [expr {$xm_b + 1.0}] [expr {[mimy $r] + 18.4}]
}
# vbp top plates joined on metal4 across the gaps
foreach x [list [expr {$xm_a + 1.0}] [expr {$xm_b + 1.0}]] {
    rect metal4 $x [expr {[mimy 2] + 19.7}] [expr {$x + 2.0}] [expr {[mimy 3] + 0.7}]
}
rect metal4 [expr {$xm_a + 17.0}] [expr {[mimy 3] + 19.7}] [expr {$xm_a + 19.0}] [expr {[mimy 3] + 21.3}]
rect metal4 [expr {$xm_a + 17.0}] [expr {[mimy 3] + 20.7}] [expr {$xm_b + 3.0}] [expr {[mimy 3] + 21.3}]
rect metal4 [expr {$xm_b + 1.0}] [expr {[mimy 3] + 19.7}] [expr {$xm_b + 3.0}] [expr {[mimy 3] + 21.3}]
# top plate exits: vcm, vbpc, vbp; the landing keeps 1.34 um from every MIM's plate
set y_vcm_exit 20.0
foreach {r y} [list 0 $y_vcm_exit 1 $y_vbpc 2 $y_vbp] {
    rect metal4 [expr {$x_land - 0.2}] [expr {$y - 0.25}] [expr {$xm_a + 0.8}] [expr {$y + 0.25}]
    v3 $x_land $y
    v2 $x_land $y
    sq metal3 $x_land $y 0.6
}
hwire metal2 [expr {[sx vcm] - 0.25}] $x_land $y_vcm_exit 0.28
v1 [sx vcm] $y_vcm_exit
# bottom plates: the vddf sheet to the array's vddf line, Xccm to the first ptap column
set y_tab [expr {[mimy 2] + 3.0}]
rect metal3 [expr {$x_vl - 0.2}] [expr {$y_tab - 0.3}] [expr {$xm_a + 0.5}] [expr {$y_tab + 0.3}]
v13 $x_vl $y_tab
set y_tab0 [expr {[mimy 0] + 14.0}]
rect metal3 [expr {$XA + 0.05}] [expr {$y_tab0 - 0.3}] [expr {$xm_a + 0.5}] [expr {$y_tab0 + 0.3}]
v13 [expr {$XA + 0.25}] $y_tab0

# ---------------------------------------------------------------- start-up and power-down
# The PMOS hang under the loop's ring, in its well; the NMOS stand below the shared tracks.
# High-Vt, regular and low-Vt devices are kept in separate groups.
set yP 44.1
set yN 33.0
set tracks {vddf VDD vbpc pwr ns VSS nsb ng vbp pwrb vbn vbnc}
for {set k 0} {$k < [llength $tracks]} {incr k} { set ty([lindex $tracks $k]) [expr {43.3 - 0.64 * $k}] }
rect nwell 5.6 43.9 [expr {[lcol 7] + 5.75}] 45.6
strip p $yP {
    sup   sky130_fd_pr__pfet_01v8     0.42 10   6 6.0  vddf VSS  ns
    si1p  sky130_fd_pr__pfet_01v8     0.42 0.15 1 70.0 vddf ns   bridge:nsb
    si1q  sky130_fd_pr__pfet_01v8     0.42 0.15 1 71.4 -    pwr  vddf
    si2p  sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 1 74.5 vddf nsb  ng
    ofp   sky130_fd_pr__pfet_01v8_hvt 0.42 1    1 76.7 vbp  pwr  vddf
    ofpc  sky130_fd_pr__pfet_01v8_hvt 0.42 1    1 79.7 vddf pwr  vbpc
}
strip n $yN {
    sdn   sky130_fd_pr__nfet_01v8_lvt 2    4    1 8.0  VSS  vbn  ns
    si1n  sky130_fd_pr__nfet_01v8     0.42 0.15 1 14.5 nsb  ns   bridge
    si1m  sky130_fd_pr__nfet_01v8     0.42 0.15 1 15.8 -    pwr  VSS
    si2n  sky130_fd_pr__nfet_01v8     0.42 0.15 1 18.0 ng   nsb  VSS
    pwn   sky130_fd_pr__nfet_01v8     0.42 0.15 1 20.2 pwrb pwr  VSS
    ofn   sky130_fd_pr__nfet_01v8     0.42 1    1 22.4 vbn  pwrb VSS
    ofnc  sky130_fd_pr__nfet_01v8     0.42 1    1 25.4 vbnc pwrb VSS
    sinj  sky130_fd_pr__nfet_01v8     0.42 8    1 28.4 vbp  ng   VSS
    pwp   sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 1 40.0 VDD  pwr  pwrb
}
# the pwr inverter's PMOS sits in its own VDD well with its own tap
rect nwell 38.3 [expr {$yN - 0.3}] 41.6 [expr {$yN + 1.6}]
bar nsubdiff nsubdiffcont 38.7 [expr {$yN + 0.31}] 39.2 [expr {$yN + 0.73}]
rect metal1 38.765 [expr {$yN + 0.335}] 39.6 [expr {$yN + 0.705}]
# ptap under the NMOS, tied through the sense sink's source drop
bar psubdiff psubdiffcont 7.2 32.0 37.6 32.5
vwire metal1 7.665 32.1 [expr {$yN + 1.0}] 0.23
text ns metal2 [expr {[lindex [lsort -real $span(ns)] 0] + 0.3}] $ty(ns)
text nsb metal2 [expr {[lindex [lsort -real $span(nsb)] 0] + 0.3}] $ty(nsb)
text ng metal2 [expr {[lindex [lsort -real $span(ng)] 0] + 0.3}] $ty(ng)
text pwrb metal2 [expr {[lindex [lsort -real $span(pwrb)] 0] + 0.3}] $ty(pwrb)

# ---------------------------------------------------------------- loop, NMOS side
# Sinks (w 2, l 4): dummy, B B A B B, dummy, so Xna and the four Xnb units share one centroid.
# Cascodes (w 6, l 2): dummy, Xnca, Xncb, dummy. Sources on the left stripe, drains on the right.
set yNL 24.6
set xNL 6.0
array set nl_track {VSS 0.45 nr 0.95 na 1.45 nb 1.95 vbn 3.5 vbpc 4.5}
array set nl_stripes {- {VSS VSS} A {VSS na} B {nr nb} Ca {na vbn} Cb {nb vbpc}}
set xNC [expr {$xNL + 35.6}]
foreach {row order x0 pitch w l} [list nk {- B B A B B -} $xNL 5.0 2 4  nc {- Ca Cb -} $xNC 3.3 6 2] {
    for {set i 0} {$i < [llength $order]} {incr i} {
        set x [expr {$x0 + $pitch * $i}]
        set b [lindex $order $i]
        place ${row}_$i sky130_fd_pr__nfet_01v8_lvt $x $yNL w $w l $l nf 1 guard 0 topc 1 botc 0
        lassign $nl_stripes($b) ls rs
        v1 [expr {$x + 0.145}] [expr {$yNL + $nl_track($ls)}]
        v1 [expr {$x + $l + 0.435}] [expr {$yNL + $nl_track($rs)}]
        if {$b eq "-"} {
            # dummy: gate to its source stripe, and the source stripe down to the ptap
            rect metal1 [expr {$x + 0.03}] [expr {$yNL + $w - 0.1}] [expr {$x + 0.4}] [expr {$yNL + $w + 0.52}]
            vwire metal1 [expr {$x + 0.145}] [expr {$yNL - 0.7}] [expr {$yNL + 0.3}] 0.23
        }
    }
}
set xNe [expr {$xNC + 3.3 * 3 + 2.58}]
bar psubdiff psubdiffcont [expr {$xNL - 0.3}] [expr {$yNL - 0.8}] [expr {$xNe + 0.3}] [expr {$yNL - 0.3}]
# tracks over the devices
foreach {net x1 x2} [list VSS $xNL $xNe nr $xNL [expr {$xNL + 30}] na [expr {$xNL + 15}] [expr {$xNC + 3.6}] \
                         nb [expr {$xNL + 5}] [expr {$xNC + 6.9}]] {
    hwire metal2 $x1 $x2 [expr {$yNL + $nl_track($net)}] 0.32
}
text na metal2 [expr {$xNL + 15.3}] [expr {$yNL + $nl_track(na)}]
text nb metal2 [expr {$xNL + 5.3}] [expr {$yNL + $nl_track(nb)}]
text nr metal2 [expr {$xNL + 0.3}] [expr {$yNL + $nl_track(nr)}]
# gate lines: vbn over the sinks (to the vbn track), vbnc over the cascodes (to its spine)
rect metal1 [expr {$xNL + 5.31}] [expr {$yNL + 2.29}] [expr {$xNL + 29.27}] [expr {$yNL + 2.52}]
vwire metal1 [expr {$xNL + 17.29}] [expr {$yNL + 2.3}] [expr {$yNL + $nl_track(vbn) + 0.16}] 0.29
v1 [expr {$xNL + 17.29}] [expr {$yNL + $nl_track(vbn)}]
hwire metal2 [expr {[sx vbn] - 0.25}] [expr {$xNC + 3.3 + 2.435 + 0.25}] [expr {$yNL + $nl_track(vbn)}] 0.32
v1 [sx vbn] [expr {$yNL + $nl_track(vbn)}]
hwire metal2 [expr {[sx vbpc] - 0.25}] [expr {$xNC + 6.6 + 2.435 + 0.25}] [expr {$yNL + $nl_track(vbpc)}] 0.32
v1 [sx vbpc] [expr {$yNL + $nl_track(vbpc)}]
rect metal1 [expr {$xNC + 3.3 + 0.31}] [expr {$yNL + 6.29}] [expr {$xNC + 6.6 + 2.27}] [expr {$yNL + 6.52}]
set y [expr {$yNL + 6.405}]
v1 [expr {$xNC + 3.3 + 0.6}] $y
hwire metal2 [expr {[sx vbnc] - 0.25}] [expr {$xNC + 3.3 + 0.85}] $y 0.28
v1 [sx vbnc] $y

# ---------------------------------------------------------------- R, Rcn and Rcm
# R (four segments of 10.27 um) and Rcn (nine of 10.14 um) side by side at one pitch, and Rcm (fourteen of
# 20.10 um) in its own row, each between two dummies. Dummies next to VSS are tied to VSS, the one beside nr to nr.
set yR 3.5
set xR 6.0
set top_r [expr {10.27 + 4.13}]
set top_n [expr {10.14 + 4.13}]
set top_m [expr {20.10 + 4.13}]
place rr sky130_fd_pr__res_high_po_0p35 $xR $yR w 0.35 l 10.27 nx 6 guard 0
place rcn sky130_fd_pr__res_high_po_0p35 [expr {$xR + 6 * 0.83}] $yR w 0.35 l 10.14 nx 11 guard 0
proc rlx {k} { return [expr {$::xR + 0.175 + 0.83 * $k}] }
proc rnx {k} { return [rlx [expr {$k + 6}]] }
series [rlx 0] $yR 0.83 $top_r 0.125 1 4 0
series [rnx 0] $yR 0.83 $top_n 0.125 1 9 0
foreach {x top} [list [rlx 5] $top_r [rnx 0] $top_n [rnx 10] $top_n] {
    rect metal1 [expr {$x - 0.125}] 1.0 [expr {$x + 0.125}] [expr {$yR + $top}]
}
rect metal1 [expr {[rlx 0] - 0.125}] [expr {$yR + 0.03}] [expr {[rlx 0] + 0.125}] [expr {$yR + $top_r}]
# R: nr at the top of segment 1 (through dummy 0, down from the nr track), VSS at segment 4 (to dummy 5)
rect metal1 [expr {[rlx 4] - 0.125}] [expr {$yR + $top_r - 0.43}] [expr {[rlx 5] + 0.125}] [expr {$yR + $top_r}]
set x_nr 5.2
rect metal1 [expr {$x_nr - 0.15}] [expr {$yR + $top_r - 0.43}] [expr {[rlx 1] + 0.125}] [expr {$yR + $top_r}]
vwire metal1 $x_nr [expr {$yR + $top_r - 0.43}] [expr {$yNL + $nl_track(nr) + 0.16}] 0.3
v1 $x_nr [expr {$yNL + $nl_track(nr)}]
hwire metal2 [expr {$x_nr - 0.2}] [expr {$xNL + 0.5}] [expr {$yNL + $nl_track(nr)}] 0.32
# Rcn's last dummy also ties the loop NMOS ptap to the strap
vwire metal1 [rnx 10] [expr {$yR + $top_n - 0.2}] [expr {$yNL - 0.4}] 0.25
# Rcn: vbn at the top of its first segment, vbnc at the bottom of its last
set y [expr {$yR + $top_n - 1.13}]
v1 [rnx 1] $y
hwire metal2 [expr {[sx vbn] - 0.25}] [expr {[rnx 1] + 0.25}] $y 0.32
v1 [sx vbn] $y
set y [expr {$yR + 1.0}]
v1 [rnx 9] $y
hwire metal2 [expr {[sx vbnc] - 0.25}] [expr {[rnx 9] + 0.25}] $y 0.32
v1 [sx vbnc] $y

set xRm 62.0
# An even count puts both of Rcm's ends at the bottom: vcm at segment 1 and VSS at segment 14.
place rcm sky130_fd_pr__res_high_po_0p35 $xRm $yR w 0.35 l 20.10 nx 16 guard 0
proc rmx {k} { return [expr {$::xRm + 0.175 + 0.83 * $k}] }
series [rmx 0] $yR 0.83 $top_m 0.125 1 14 1
foreach d {0 15} {
    rect metal1 [expr {[rmx $d] - 0.125}] 1.0 [expr {[rmx $d] + 0.125}] [expr {$yR + $top_m}]
}
vwire metal1 [rmx 14] 1.0 [expr {$yR + 1.0}] 0.25
set y [expr {$yR + 1.0}]
v1 [rmx 1] $y
hwire metal2 [expr {[rmx 1] - 0.25}] [expr {[sx vcm] + 0.25}] $y 0.32
v1 [sx vcm] $y

# ---------------------------------------------------------------- spines and bottom pins
foreach {net y1 y2} [list vbp $ty(vbp) [expr {$yr_cp + 1.2}] vbpc [expr {$yNL + $nl_track(vbpc)}] [expr {$yr_cp + 1.8}] \
                         vbnc 2.0 $y_cd(A) vbn 2.0 $ty(vbn) vcm 2.0 $y_cd(M) pwr 2.0 $ty(pwr) \
                         VSS 0.5 $ty(VSS) VDD $ty(VDD) [expr {$H - 0.5}]] {
    vwire metal1 [sx $net] [expr {$y1 - 0.16}] [expr {$y2 + 0.16}] 0.3
}
foreach net {vddf vbp vbpc vbnc vbn VSS VDD pwr} {
    if {[info exists span($net)]} {
        if {[info exists spine($net)]} { lappend span($net) [sx $net]; v1 [sx $net] $ty($net) }
        set xs [lsort -real $span($net)]
        hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $ty($net) 0.32
        unset span($net)
    }
}
foreach net {ns nsb ng pwrb} {
    set xs [lsort -real $span($net)]
    hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $ty($net) 0.32
}
foreach net {vddf vbnc vbn vcm pwr} {
    v1 [sx $net] 2.2
    vwire metal2 [sx $net] 0 2.35 0.3
    pin $net metal2 [sx $net] 0.2
}

# ---------------------------------------------------------------- write
write_gds pintherm_bias
quit -noprompt
