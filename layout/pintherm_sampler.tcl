# pintherm_sampler layout, from the kit's device generators; coordinates in um about the centre line x = 0.
#
# Floorplan, top to bottom: the pins e1, vss_vbe, vddf_in (top left) and e2 (top right) with the top VDD and VSS
# straps; the capacitor array; the array channel (top-plate buses on metal3, then the C0 tracks on metal2); the
# switch row (transmission gates, CDS, transfer and reset switches, mirrored about x = 0: the xp side on the
# left, the xn side on the right); the drive rows; the phase pins and the bottom straps. The RC section sits to
# the left of the switch and drive rows. xp, xn, outp and outn leave on the right edge. Each Cint's plate and
# output come down outside the array's end, clear of the channel, to their tracks under the switch row.

drc off
snap internal
load pintherm_sampler -force

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------- sizes of the gates that the sizing work may change
# bank input gates Xsa_hi, Xsa_lo, Xsx_hi, Xsx_lo (both halves) and the dVBE transfer gate Xta
set w_bank_n 4
set l_bank_n 0.15
set w_bank_p 4
set l_bank_p 0.35
set w_ta_n 4
set l_ta_n 0.15
set w_ta_p 4
set l_ta_p 0.35

# ---------------------------------------------------------------- capacitor array
# 14 columns by 7 rows of cap_mim_m3_1 units (4.5 um x 4.5 um): k = -3 .. 10 from left to right, j = -1 .. 5 from
# bottom to top. The outer ring (k = -3, k = 10, j = -1, j = 5) is dummies, and so are the separator columns
# k = -1 and k = 8 and the top unit of each Cint column.
# Matching: the eight bank columns k = 0 .. 7 read hi lo lo hi lo hi hi lo, so that each bank's 20 units have their
# centroid on the array's centre (both at column 3.5, row 2) and the x mirror turns every hi column into a lo one.
# The unit pair sits at mirrored places on the bottom edge under the two centre columns, B (xp, bot_b) under
# column 3 and A (xn, bot_a) under column 4, so that its bottom plates leave straight down to their switches; its
# centroid lies on the centre line, three rows below the banks'.
# Cint sits at the array's ends, Cint_p (ip, outn) in k = -2 and Cint_n (in, outp) in k = 9, each behind a
# column of dummies, and both its plates leave outward: outn and outp through the ring, ip and in between the
# ring's bottom two rows.
# A unit's top plate is metal4 (its first terminal), its bottom plate metal3 with a metal4 contact strip on the
# right. Top plates join on a metal4 strap down the column's middle and bottom plates on metal4 bridges between
# the contact strips; a column leaves the array with its top plate down the gap on its left and its bottom plate
# on metal2 under the ring's dummy.
set PX 8.36
set PY 6.5
set XA [expr {-3.5 * $PX - 3.18}]
proc ux {k} { return [expr {$::XA + $k * $::PX}] }
proc uy {j} { return [expr {($j + 1) * $::PY}] }

set bank {hi lo lo hi lo hi hi lo}
array set topnet {hi xp lo xn}
array set botnet {hi bot_hi lo bot_lo}
for {set k -3} {$k <= 10} {incr k} {
    for {set j -1} {$j <= 5} {incr j} { set unit($k,$j) dummy }
}
for {set c 0} {$c < 8} {incr c} {
    for {set j 0} {$j <= 4} {incr j} { set unit($c,$j) [lindex $bank $c] }
}
for {set j 0} {$j <= 3} {incr j} { set unit(-2,$j) cip; set unit(9,$j) cin }
set unit(3,-1) B
set unit(4,-1) A
set n 0
foreach key [lsort [array names unit]] {
    lassign [split $key ,] k j
    place cu$n sky130_fd_pr__cap_mim_m3_1 [ux $k] [uy $j] w 4.5 l 4.5
    incr n
}

# top plates: one metal4 strap down the middle of each column; bottom plates: metal4 bridges between contact strips
proc topstrap {k j0 j1} { vwire metal4 [expr {[ux $k] + 2.45}] [expr {[uy $j0] + 2.45}] [expr {[uy $j1] + 2.45}] 1.0 }
proc botbridge {k j} { vwire metal4 [expr {[ux $k] + 6.1}] [expr {[uy $j] + 4.7}] [expr {[uy [expr {$j + 1}]] + 0.2}] 0.48 }
for {set c 0} {$c < 8} {incr c} {
    topstrap $c 0 4
    for {set j 0} {$j < 4} {incr j} { botbridge $c $j }
}
foreach k {-2 9} {
    topstrap $k 0 3
    for {set j 0} {$j < 3} {incr j} { botbridge $k $j }
}
# the unit pair's top plates join the strap of the column above them
topstrap 3 -1 0
topstrap 4 -1 0

# dummies: top plate to bottom plate, and metal3 bridges to every dummy beside them
foreach key [array names unit] {
    if {$unit($key) ne "dummy"} continue
    lassign [split $key ,] k j
    rect metal4 [expr {[ux $k] + 4.3}] [expr {[uy $j] + 2.0}] [expr {[ux $k] + 6.0}] [expr {[uy $j] + 2.9}]
    if {[info exists unit([expr {$k + 1}],$j)] && $unit([expr {$k + 1}],$j) eq "dummy"} {
        rect metal3 [expr {[ux $k] + 6.2}] [expr {[uy $j] + 1.6}] [expr {[ux [expr {$k + 1}]] + 0.2}] [expr {[uy $j] + 3.3}]
    }
    if {[info exists unit($k,[expr {$j + 1}])] && $unit($k,[expr {$j + 1}]) eq "dummy"} {
        rect metal3 [expr {[ux $k] + 1.6}] [expr {[uy $j] + 4.7}] [expr {[ux $k] + 3.3}] [expr {[uy [expr {$j + 1}]] + 0.2}]
    }
}

# ---------------------------------------------------------------- array channel
# xp and xn collect on two metal3 buses under the ring; the top-plate passages come down on metal4 and land on
# their bus through via3, crossing the other bus above it. Every bottom-plate stub crosses both buses. The buses
# are mirror images: xp runs next to the ring on the left half and xn on the right, and they change places on the
# centre line, so that each unit of the pair lies over its own top plate's bus.
set y_up -1.6
set y_dn -2.7
proc busy {net x} { return [expr {($net eq "xp") == ($x < 0) ? $::y_up : $::y_dn}] }
set y_top_exit [expr {[uy -1] + 4.9 + 0.8}]

# ---------------------------------------------------------------- tracks
# A channel is a stack of metal2 tracks, 0.64 um apart. Stubs on metal1 come down or up to a track and drop a via1;
# each track spans its stubs. The track names give the net; nets that share a height in different x ranges are
# written net1/net2.
set TP 0.64
proc channel {ch ytop names} {
    set i 0
    foreach name $names {
        foreach net [split $name /] { set ::ty($ch,$net) [expr {$ytop - $i * $::TP}] }
        incr i
    }
    return [expr {$ytop - ($i - 1) * $::TP}]
}
proc hit {ch net x} {
    v1 $x $::ty($ch,$net)
    lappend ::span($ch,$net) $x
}
proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] ch net
        set xs [lsort -real $::span($key)]
        hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $::ty($ch,$net) 0.32
    }
}

# ---------------------------------------------------------------- transistors
# A kit transistor with its own guard ring (the ring ties its body), the ring's lower left corner at (x, y), the
# gate contact at the bottom. The gate and the ring go down to their tracks in the channel below the row; each
# stripe goes up (net:u) straight to the channel above, or down (net:d) after a jog outward past the ring.
# lionly: contacts on the middle tenth of each stripe (two at least) and no metal1 over them, which keeps the two
# stripes' metal apart (the CDS group's switches, where a summing node's stripe faces ip or outn).
# flip: the ring's stub at its lower right corner instead, so that a half row written as the mirror image of the
# other is one exactly (the generator's device is symmetric, and the rest follows the stripes).
proc mos {name model w l x y up dn lspec gnet rspec ringnet {lionly 0} {flip 0}} {
    set dl [expr {$l - 0.15}]
    set p [string match *pfet* $model]
    set opts [list w $w l $l topc 0]
    if {$lionly} { lappend opts diffcov 10 viasrc 0 viadrn 0 }
    place $name $model $x $y {*}$opts
    set y0 [expr {$y + ($p ? 0.835 : 0.785)}]
    set y1 [expr {$y0 + $w}]
    set ym [expr {$y0 + $w / 2.0}]
    set gx [expr {$x + 0.79 + $dl / 2.0}]
    vwire metal1 $gx [expr {$::ty($dn,$gnet) - 0.16}] [expr {$y + 0.5}] 0.29
    hit $dn $gnet $gx
    set xr [expr {$flip ? $x + 1.58 + $dl : $x}]
    vl $xr $y
    vwire metal1 $xr [expr {$::ty($dn,$ringnet) - 0.16}] $y 0.29
    hit $dn $ringnet $xr
    foreach spec [list $lspec $rspec] xs [list [expr {$x + 0.57}] [expr {$x + 1.01 + $dl}]] side {-1 1} {
        lassign [split $spec :] net dir
        if {$net eq "-"} continue
        if {$lionly} {
            # the stripe's li runs on toward the side it leaves by, and its contact sits at that end, so that
            # the two stripes' contacts and metal1 are not side by side
            if {$dir eq "u"} {
                rect locali [expr {$xs - 0.085}] $ym [expr {$xs + 0.085}] [expr {$y1 - 0.02}]
                set yc [expr {$y1 - 0.185}]
            } else {
                rect locali [expr {$xs - 0.085}] [expr {$y0 + 0.02}] [expr {$xs + 0.085}] $ym
                set yc [expr {$y0 + 0.185}]
            }
            sq viali $xs $yc 0.17
            sq metal1 $xs $yc 0.23 0.29
            set yj [expr {$yc - 0.145}]
            set ytop [expr {$yc + 0.145}]
        } else {
            set yj $y0
            set ytop $y1
        }
        if {$dir eq "u"} {
            vwire metal1 $xs [expr {$ytop - 0.1}] [expr {$::ty($up,$net) + 0.16}] 0.23
            hit $up $net $xs
        } else {
            set xj [expr {$side < 0 ? $x - 0.5 : $x + 2.08 + $dl}]
            rect metal1 [expr {min($xs, $xj) - 0.115}] $yj [expr {max($xs, $xj) + 0.115}] [expr {$yj + 0.23}]
            vwire metal1 $xj [expr {$::ty($dn,$net) - 0.16}] [expr {$yj + 0.23}] 0.23
            hit $dn $net $xj
        }
    }
    # extents for the row: leftmost and rightmost metal1, the ring's right edge, the well's right edge and top
    set ml [expr {[string match *:d $lspec] ? $x - 0.615 : $x - 0.145}]
    set mr [expr {[string match *:d $rspec] ? $x + 2.195 + $dl : $x + 1.725 + $dl}]
    return [list $ml $mr [expr {$x + 1.665 + $dl}] [expr {$x + 1.845 + $dl}] [expr {$y + $w + 1.575}] $p $ringnet]
}

# A row of transistors from x0 to the right, each entry {name model w l lspec gnet rspec ring ?lionly?}, or
# {gap W}. Each device sits as close to the last as its metal1 and guard rings allow; PMOS beside PMOS on the same
# body share one well, PMOS on another body stand 1.3 um apart, and an NMOS ring stands 0.5 um from a well.
# Returns each device's x; with xs given, the devices sit there instead (the mirrored half of a row), and flip
# mirrors their ring stubs too.
proc row {x0 y up dn devices {xs {}} {flip 0}} {
    set x $x0
    set last {}
    set placed {}
    set i 0
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} { set x [expr {$x + [lindex $d 1]}]; set last {}; continue }
        lassign $d name model w l lspec gnet rspec ring lionly
        if {$lionly eq ""} { set lionly 0 }
        set dl [expr {$l - 0.15}]
        set p [string match *pfet* $model]
        set ml [expr {[string match *:d $lspec] ? -0.615 : -0.145}]
        set xd $x
        if {$last ne ""} {
            lassign $last pml pmr prr pwr pwt pp pring
            set xd [expr {max($x, $pmr - $ml + 0.2, $prr + 0.4)}]
            if {$p && $pp && $pring ne $ring} { set xd [expr {max($xd, $pwr + 1.3 + 0.265)}] }
            if {$p && !$pp} { set xd [expr {max($xd, $prr + 0.5 + 0.265)}] }
            if {!$p && $pp} { set xd [expr {max($xd, $pwr + 0.5 + 0.085)}] }
        }
        if {$xs ne ""} { set xd [lindex $xs $i] }
        if {$last ne "" && $p && $pp && $pring eq $ring} {
            rect nwell [expr {$pwr - 0.1}] [expr {$y - 0.265}] [expr {$xd - 0.165}] [expr {min($pwt, $y + $w + 1.575)}]
        }
        set last [mos $name $model $w $l $xd $y $up $dn $lspec $gnet $rspec $ring $lionly $flip]
        lappend placed $xd
        set x [lindex $last 1]
        incr i
    }
    return $placed
}

# positions of a half row's mirror image about x = 0, from left to right (its devices are written in that order)
proc mirror_xs {devices placed} {
    set mx {}
    set i 0
    foreach d $devices {
        if {[lindex $d 0] eq "gap"} continue
        lappend mx [expr {-[lindex $placed $i] - 1.58 - ([lindex $d 3] - 0.15)}]
        incr i
    }
    return [lreverse $mx]
}

# a vertical metal1 jumper between a net's tracks in two channels
proc jump {net cha chb x} {
    vwire metal1 $x $::ty($chb,$net) $::ty($cha,$net) 0.23
    hit $cha $net $x
    hit $chb $net $x
}
# ---------------------------------------------------------------- channels, top to bottom
# C0: the array channel's metal2 tracks, over the switch row. A wide VSS shield lies between the buses and C0.
# xp and xn reach each CDS group on two tracks, its own side's summing node and the other's for the dummy
# switches, with a VSS track under both. C1u: what the switch row takes from below (gates, rings, ip and in,
# outn and outp); VSS pieces at the p1 height keep ip and in from facing outn and outp along the groups.
# C1l: what the drive row above the second gives up. C2u and C2l likewise for the two drive rows, and C3 under
# the last one.
set y_shield -4.5
set x_left -124.0
set x_right 82.0
channel C0 -5.4 {e1 e2 bot_a/vss_vbe_up VSS bot_hi/xp/xn bot_lo/xnd/xpd bot_b/shield_l/shield_r vss_vbe}
set y_sw -16.1
channel C1u [expr {$y_sw - 1.0}] {VSS vddf VDD rst rstb ip/in p1/shield_il/shield_ir p1b p2 outn/outp da da_b dx dx_b ua ua_b ux ux_b a a_b v v_b d}
channel C1l [expr {$ty(C1u,d) - $TP}] {da da_b dx dx_b ua ua_b ux ux_b a a_b v v_b d p1b rstb}
set y_dr1 [expr {$ty(C1l,rstb) - 3.5}]
channel C2u [expr {$y_dr1 - 1.0}] {VSS vddf VDD da_i dx_i dl dl_i any_b da dx ua ux a_b v_b p2a p2v p1 p2 rst ga_m/gx_m ua_m/ux_m d_m}
channel C2l [expr {$ty(C2u,d_m) - $TP}] {da_i dx_i dl_i any_b}
set y_dr2 [expr {$ty(C2l,any_b) - 3.5}]
channel C3 [expr {$y_dr2 - 1.0}] {VSS vddf p1da p1dx dl o_m}
set y_outn [expr {$ty(C3,o_m) - 1.2}]
set y_out_shield [expr {$y_outn - 0.8}]
set y_outp_bot [expr {$y_outn - 1.6}]
set y_outp_shield [expr {$y_outp_bot - 0.6}]
set y_vss_bot [expr {$y_outp_bot - 1.6}]
set y_vdd_bot [expr {$y_vss_bot - 1.5}]
set y_pin_bot [expr {$y_vdd_bot - 1.5}]
set y_vss_top 45.5
set y_vdd_top 47.0
set y_pin_top 48.5

# ---------------------------------------------------------------- switch row
# Mirrored about x = 0: each device on the left has its mirror image on the right with xp, ip, outn, bot_hi, e2
# turned into xn, in, outp, bot_lo, e1 (the unit pair's gates Xsa_a and Xsx_a mirror each other too). The bank
# gates sit in the middle, and the CDS, plate and reset switches at the outer ends, next to their Cint column.
# The CDS groups are exact mirror images, ring stubs included, so that every phase couples equally into xp and
# xn. In a group xp (xn) stripes go up and ip and outn stripes go down, and neighbouring stripes are of one net
# or of ip and outn. The generator's facing contacts still couple 0.02 to 0.035 fF across each switch at a
# summing node, which leaks, so each has an off twin from the other summing node to the same ip or outn net,
# drawn as its mirror image about the group's middle (Xtp_d, Xfp_nd, Xfp_pd | Xtp_n, Xfp_n, Xfp_p). The reset
# switches sit outermost, their ip stripes towards the Cint descent.
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set PH sky130_fd_pr__pfet_01v8_hvt
set cds_left [list \
    [list Xrp_n $N 0.5 0.15 ip:d rst outn:d VSS 1] \
    [list Xrp_p $P 1 0.15 outn:d rstb ip:d vddf 1] \
    [list Xfp_pd $P 2 0.15 xnd:u vddf outn:d vddf 1] \
    [list Xfp_nd $N 1 0.15 outn:d VSS xnd:u VSS 1] \
    [list Xtp_d $NL 0.42 0.15 xnd:u VSS ip:d VSS 1] \
    [list Xtp_n $NL 0.42 0.15 ip:d p2 xp:u VSS 1] \
    [list Xfp_n $N 1 0.15 xp:u p1 outn:d VSS 1] \
    [list Xfp_p $P 2 0.15 outn:d p1b xp:u vddf 1]]
set cds_right [list \
    [list Xfn_p $P 2 0.15 xn:u p1b outp:d vddf 1] \
    [list Xfn_n $N 1 0.15 outp:d p1 xn:u VSS 1] \
    [list Xtn_n $NL 0.42 0.15 xn:u p2 in:d VSS 1] \
    [list Xtn_d $NL 0.42 0.15 in:d VSS xpd:u VSS 1] \
    [list Xfn_nd $N 1 0.15 xpd:u VSS outp:d VSS 1] \
    [list Xfn_pd $P 2 0.15 outp:d vddf xpd:u vddf 1] \
    [list Xrn_p $P 1 0.15 in:d rstb outp:d vddf 1] \
    [list Xrn_n $N 0.5 0.15 outp:d rst in:d VSS 1]]
set gates_left [list \
    [list Xsx_hi_n $NL $w_bank_n $l_bank_n bot_hi:u dx e1:u VSS] \
    [list Xsa_hi_n $NL $w_bank_n $l_bank_n bot_hi:u da e2:u VSS] \
    [list Xsa_a_n $NL 1 0.15 bot_a:u ua e1:u VSS] \
    [list Xtv_n $NL 1 0.15 bot_b:u v bot_a:u VSS] \
    [list Xsx_hi_p $PL $w_bank_p $l_bank_p bot_hi:u dx_b e1:u vddf] \
    [list Xsa_hi_p $PL $w_bank_p $l_bank_p bot_hi:u da_b e2:u vddf] \
    [list Xsa_a_p $PL 1 0.35 bot_a:u ua_b e1:u vddf] \
    [list Xtv_p $PL 1 0.35 bot_b:u v_b bot_a:u vddf]]
set gates_right [list \
    [list Xta_p $PL $w_ta_p $l_ta_p bot_lo:u a_b bot_hi:u vddf] \
    [list Xsx_a_p $PL 1 0.35 e2:u ux_b bot_a:u vddf] \
    [list Xsa_lo_p $PL $w_bank_p $l_bank_p e1:u da_b bot_lo:u vddf] \
    [list Xsx_lo_p $PL $w_bank_p $l_bank_p e2:u dx_b bot_lo:u vddf] \
    [list Xta_n $NL $w_ta_n $l_ta_n bot_lo:u a bot_hi:u VSS] \
    [list Xsx_a_n $NL 1 0.15 e2:u ux bot_a:u VSS] \
    [list Xsa_lo_n $NL $w_bank_n $l_bank_n e1:u da bot_lo:u VSS] \
    [list Xsx_lo_n $NL $w_bank_n $l_bank_n e2:u dx bot_lo:u VSS]]
set cds_xs [row -57.4 $y_sw C0 C1u $cds_left]
row 0 $y_sw C0 C1u $cds_right [mirror_xs $cds_left $cds_xs] 1
set xs [row -29.5 $y_sw C0 C1u $gates_left]
row 0 $y_sw C0 C1u $gates_right [mirror_xs $gates_left $xs]
# the unit pair's ground switch, alone on the centre line
mos Xsb_n $N 1 0.15 -0.79 $y_sw C0 C1u bot_b:u d vss_vbe:u VSS

# ---------------------------------------------------------------- drive rows
# Every drive is rebuilt on vddf (the schematic's comments give the sizes), the complements of p1 and rst too,
# which sit at the left end of the first row. Outputs go up, supplies, inputs and the series nodes down.
proc inv {name in out sup model {w 0.42}} {
    return [list [list ${name}n $::N 0.42 0.15 $out:u $in VSS:d VSS] [list ${name}p $model $w 0.15 $out:u $in $sup:d $sup]]
}
proc nor {name a b out m} {
    # out = NOR(a, b): series PMOS from vddf through m, parallel NMOS
    return [list \
        [list ${name}_n1 $::N 0.42 0.15 $out:u $a VSS:d VSS] \
        [list ${name}_n2 $::N 0.42 0.15 $out:u $b VSS:d VSS] \
        [list ${name}_p1 $::PH 1.68 0.15 $m:d $a vddf:d vddf] \
        [list ${name}_p2 $::PH 1.68 0.15 $out:u $b $m:d vddf]]
}
set dr1_left [concat [inv Xir rst rstb vddf $PH 0.84] [inv Xi1 p1 p1b vddf $PH 0.84] \
    [nor Xga da_i dl da ga_m] [inv Xgb da da_b vddf $PH 0.84] \
    [list [list Xa_inv_n $N 0.42 0.15 a_b:u p2a VSS:d VSS] [list Xa_inv_p $PH 0.84 0.15 a_b:u p2a vddf:d vddf] \
          [list Xa_buf_n $N 0.42 0.15 a:u a_b VSS:d VSS] [list Xa_buf_p $PH 0.84 0.15 a:u a_b vddf:d vddf]]]
set dr1_centre [concat [nor Xua da_i dl_i ua ua_m] [inv Xuab ua ua_b vddf $PH 0.84] \
    [nor Xd any_b dl_i d d_m] [nor Xux dx_i dl_i ux ux_m] [inv Xuxb ux ux_b vddf $PH 0.84]]
set dr1_right [concat \
    [list [list Xv_inv_n $N 0.42 0.15 v_b:u p2v VSS:d VSS] [list Xv_inv_p $PH 0.84 0.15 v_b:u p2v vddf:d vddf] \
          [list Xv_buf_n $N 0.42 0.15 v:u v_b VSS:d VSS] [list Xv_buf_p $PH 0.84 0.15 v:u v_b vddf:d vddf]] \
    [nor Xgx dx_i dl dx gx_m] [inv Xgxb dx dx_b vddf $PH 0.84]]
set dr2 [concat [inv Xda_inv p1da da_i vddf $PH 0.84] [inv Xdx_inv p1dx dx_i vddf $PH 0.84] \
    [inv Xdl_inv dl dl_i vddf $PH 0.84] [nor Xo p1da p1dx any_b o_m]]
# The schematic names the NOR devices Xga_p1 ... and the inverters Xda_inv_n, Xgb_n ...; netgen matches by nets.
row -79.0 $y_dr1 C1l C2u $dr1_left
row -28.0 $y_dr1 C1l C2u $dr1_centre
row 47.0 $y_dr1 C1l C2u $dr1_right
row -15.0 $y_dr2 C2l C3 $dr2

# ---------------------------------------------------------------- jumpers between channels
# zones free of devices above and below: x -37.5 .. -30.5 and 30.5 .. 37.5 between the switch row's groups
# (C1l to C1u, and the phases from the bottom pins), and x 38 .. 45 under the drive row's gap (C1l to C2u and
# C2l to C2u, the other pins).
set zl {-37.3 -36.84 -36.38 -35.92 -35.46 -35.0 -34.54 -34.08 -33.62 -33.16 -32.7 -32.24 -31.78 -31.32 -30.86}
set zr {30.86 31.32 31.78 32.24 32.7 33.16 33.62 34.08 34.54 35.0 35.46 35.92 36.38 36.84 37.3}
set zg {38.0 38.46 38.92 39.38 39.84 40.3 40.76 41.22 41.68 42.14 43.06 43.98 44.9}
foreach net {da da_b ua ua_b a a_b d p1b rstb} x [lrange $zl 0 8] { jump $net C1u C1l $x }
foreach net {dx dx_b ux ux_b v v_b} x [lrange $zr 0 5] { jump $net C1u C1l $x }
foreach net {da dx ua ux a_b v_b} x [lrange $zg 0 5] { jump $net C1l C2u $x }
foreach net {da_i dx_i dl_i any_b} x [lrange $zg 6 9] { jump $net C2u C2l $x }

# ---------------------------------------------------------------- array channel: passages, buses and stubs
# an x from the candidates at least 0.5 um from every stub already in C0
proc free {cands net} {
    foreach x $cands {
        set ok 1
        foreach key [array names ::span C0,*] {
            foreach s $::span($key) { if {abs($s - $x) < 0.5} { set ok 0 } }
        }
        if {$ok} { return $x }
    }
    error "no free x for $net among $cands"
}
# metal4 down to metal1 at one point
# (metal3 pads of 0.5 um, over metal3's minimum area)
proc v23 {x y} { sq metal3 $x $y 0.5; sq via2 $x $y 0.28; sq metal2 $x $y 0.4 }
proc v41 {x y} { v3 $x $y; v23 $x $y; sq via1 $x $y 0.26; sq metal1 $x $y 0.32 }
proc v31 {x y} { v23 $x $y; sq via1 $x $y 0.26; sq metal1 $x $y 0.32 }

set y_hop -3.5
for {set c 0} {$c < 8} {incr c} {
    set b [lindex $bank $c]
    set xt [expr {[ux $c] + ($c == 3 || $c == 4 ? 2.45 : -0.7)}]
    set ybus [busy $topnet($b) $xt]
    if {$c == 3 || $c == 4} {
        # through the unit pair's top plate under the column
        vwire metal4 $xt $ybus 0.6 1.0
    } else {
        hwire metal4 $xt [expr {[ux $c] + 2.45}] $y_top_exit 0.4
        vwire metal4 [expr {[ux $c] + 2.45}] $y_top_exit [expr {[uy 0] + 2.45}] 1.0
        vwire metal4 $xt $ybus [expr {$y_top_exit + 0.2}] 0.4
    }
    v3 $xt $ybus
    lappend busx($topnet($b)) $xt
    # bottom plate: via2 under the row-0 plate, metal2 under the ring's dummy, metal1 across the shield
    set xb [free [list [expr {[ux $c] + 5.0}] [expr {[ux $c] + 5.35}] [expr {[ux $c] + 5.7}] [expr {[ux $c] + 6.05}]] $botnet($b)]
    set xbot($c) $xb
    v23 $xb [expr {[uy 0] + 0.45}]
    vwire metal2 $xb $y_hop [expr {[uy 0] + 0.45}] 0.32
    sq via1 $xb $y_hop 0.26; sq metal1 $xb $y_hop 0.26 0.32; sq metal2 $xb $y_hop 0.32 0.26
    vwire metal1 $xb [expr {$ty(C0,$botnet($b)) - 0.16}] $y_hop 0.23
    hit C0 $botnet($b) $xb
}
# the unit pair's bottom plates, straight down from the bottom edge, beside the column's own stub
foreach u {B A} c {3 4} net {bot_b bot_a} {
    set cands {}
    foreach dx {5.0 5.35 5.7 6.05} { if {abs([ux $c] + $dx - $xbot($c)) > 0.6} { lappend cands [expr {[ux $c] + $dx}] } }
    set xb [free $cands $net]
    v23 $xb 0.45
    vwire metal2 $xb $y_hop 0.45 0.32
    sq via1 $xb $y_hop 0.26; sq metal1 $xb $y_hop 0.26 0.32; sq metal2 $xb $y_hop 0.32 0.26
    vwire metal1 $xb [expr {$ty(C0,$net) - 0.16}] $y_hop 0.23
    hit C0 $net $xb
}
# Cint's top plates leave outward between the ring's bottom two rows and come down beside outn and outp, off the
# channel, to their tracks under the switch row. Any coupling from a Cint plate to its own summing node outside
# the plate switch takes charge out of Cint every cycle (2.4 fF there leaked 1.3 % a cycle), so ip and in never
# run beside xp or xn. Plates and outputs come down on metal4, and on metal1 from y_drop: below the array, whose
# bottom plates need 1.2 um to other metal3, and on the right below the shield too, so that the vias' metal2
# does not face xp.
set y_drop(-1) -3.75
set y_drop(1) -5.3
foreach k {-2 9} net {ip in} xd {-59.0 59.0} {
    set yd $y_drop([expr {$k < 0 ? -1 : 1}])
    hwire metal4 [expr {min($xd, [ux $k] + 2.45) - 0.2}] [expr {max($xd, [ux $k] + 2.45) + 0.2}] $y_top_exit 0.4
    vwire metal4 [expr {[ux $k] + 2.45}] $y_top_exit [expr {[uy 0] + 2.45}] 1.0
    vwire metal4 $xd $yd $y_top_exit 0.4
    v41 $xd $yd
    vwire metal1 $xd [expr {$ty(C1u,$net) - 0.16}] $yd 0.23
    hit C1u $net $xd
}
# the buses: xp from its descent to the switches on the left to the pin, xn from its descent to the left
# group's dummies to the pin; xp's descent to its C0 track on the left and xn's on the right, in the gaps
# between the switch groups
set x_xpd -36.0
set x_xnd 36.0
set x_busend 57.0
hwire metal3 [expr {$x_xpd - 0.25}] 0.65 $y_up 0.5
vwire metal3 0.4 $y_dn $y_up 0.5
hwire metal3 0.15 $x_busend $y_dn 0.5
hwire metal3 [expr {$x_xpd - 1.25}] -0.15 $y_dn 0.5
v3 -0.4 $y_dn
vwire metal4 -0.4 $y_dn $y_up 0.4
hwire metal4 -0.6 1.4 $y_up 0.4
v3 1.2 $y_up
hwire metal3 0.95 $x_busend $y_up 0.5
foreach x [list $x_xpd $x_xnd] net {xp xn} {
    set y [busy $net $x]
    v31 $x $y
    vwire metal1 $x [expr {$ty(C0,$net) - 0.16}] $y 0.23
    hit C0 $net $x
}
# the other side's summing node, 1 um further out, to the dummy switches of each group (tracks xnd and xpd)
foreach x [list [expr {$x_xpd - 1.0}] [expr {$x_xnd + 1.0}]] net {xn xp} track {xnd xpd} {
    set y [busy $net $x]
    v31 $x $y
    vwire metal1 $x [expr {$ty(C0,$track) - 0.16}] $y 0.23
    hit C0 $track $x
}
# to the pins on the right edge
foreach net {xp xn} y [list [busy xp $x_busend] [busy xn $x_busend]] {
    v23 $x_busend $y
    hwire metal2 $x_busend $x_right $y 0.32
    pin $net metal2 [expr {$x_right - 0.2}] $y
}
# the shield under the buses, and a VSS plate on metal3 between xp and xn and the metal4 descents of in and
# outp that cross over them, tied down to the shield
hwire metal2 -88.3 62.0 $y_shield 0.6
rect metal3 58.3 -3.15 61.6 -1.0
rect metal3 60.75 -4.7 61.6 -3.15
v2 61.2 $y_shield
# A VSS line runs down between each Cint plate's descent and its output's, which would otherwise add a few fF
# across Cint and shorten every step. VSS stubs stand between the descents and the switch groups, so that the
# long descents see no xp or xn stub (the extraction couples facing edges up to 8 um apart).
set x_p1 [expr {[lindex $cds_xs 6] + 0.79}]
foreach x {-59.7 59.7} track {shield_il shield_ir} end [list [expr {$x_p1 - 0.8}] [expr {0.8 - $x_p1}]] {
    vwire metal4 $x $y_shield [expr {$y_top_exit + 0.2}] 0.4
    v41 $x $y_shield
    vwire metal1 $x [expr {$ty(C1u,$track) - 0.16}] $y_shield 0.23
    hit C0 VSS $x
    hit C1u VSS $x
    hit C1u $track $x
    lappend span(C1u,$track) $end
}
foreach x {-57.9 57.9} track {shield_l shield_r} {
    vwire metal1 $x -13.8 [expr {$ty(C0,VSS) + 0.16}] 0.23
    hit C0 VSS $x
    hit C0 $track $x
}
lappend span(C0,shield_l) -35.6
lappend span(C0,shield_r) 35.6

# ---------------------------------------------------------------- Cint's outputs, outward through the ring
set y_out [expr {[uy 1] + 4.9 + 0.8}]
set x_outn [expr {[ux -3] - 2.88}]
set x_outp [expr {[ux 10] + 6.36 + 2.88}]
# outn: a metal3 strap on the outer side of Cint_p's plates, metal4 through the ring
rect metal3 [expr {[ux -2] - 0.7}] [uy 0] [expr {[ux -2] + 0.1}] [expr {[uy 3] + 4.9}]
v3 [expr {[ux -2] - 0.45}] $y_out
hwire metal4 [expr {$x_outn - 0.2}] [expr {[ux -2] - 0.25}] $y_out 0.4
vwire metal4 $x_outn $y_drop(-1) $y_out 0.4
v41 $x_outn $y_drop(-1)
vwire metal1 $x_outn [expr {$ty(C1u,outn) - 0.16}] $y_drop(-1) 0.23
hit C1u outn $x_outn
# outp: Cint_n's contact strips face outward already
hwire metal4 [expr {[ux 9] + 6.0}] [expr {$x_outp + 0.2}] $y_out 0.4
vwire metal4 $x_outp $y_drop(1) $y_out 0.4
v41 $x_outp $y_drop(1)
vwire metal1 $x_outp [expr {$ty(C1u,outp) - 0.16}] $y_drop(1) 0.23
hit C1u outp $x_outp
lappend span(C1u,outp) $x_right
pin outp metal2 [expr {$x_right - 0.2}] $ty(C1u,outp)

# ---------------------------------------------------------------- the emitters and vss_vbe from the top edge
# e1 down the left side and e2 down the right, mirror images; vss_vbe beside e1
foreach net {e1 vss_vbe e2} track {e1 vss_vbe_up e2} x {-61.2 -62.5 61.2} {
    vwire metal1 $x [expr {$ty(C0,$track) - 0.16}] $y_pin_top 0.23
    hit C0 $track $x
    pin $net metal1 $x $y_pin_top
}
# vss_vbe comes along above the xp and xn tracks and drops to its own at x = -35, so that it crosses no stub of
# the left switch group, which the right group would not see
vwire metal1 -35.0 $ty(C0,vss_vbe) $ty(C0,vss_vbe_up) 0.23
hit C0 vss_vbe -35.0
hit C0 vss_vbe_up -35.0

# ---------------------------------------------------------------- phases from the bottom edge
# p1, p2 and rst rise in the gaps between the switch groups to C1u (and C2u for their complements' inverters);
# the rest to C2u or C3 under the drive row's gap
foreach net {p1 p2 rst} x [list [lindex $zl 9] [lindex $zl 11] [lindex $zl 13]] {
    vwire metal1 $x $y_pin_bot $ty(C1u,$net) 0.23
    hit C1u $net $x
    hit C2u $net $x
    pin $net metal1 $x $y_pin_bot
}
foreach net {dl p2a p2v} x [lrange $zg 10 12] {
    vwire metal1 $x $y_pin_bot $ty(C2u,$net) 0.23
    hit C2u $net $x
    if {$net eq "dl"} { hit C3 $net $x }
    pin $net metal1 $x $y_pin_bot
}
foreach net {p1da p1dx} x {20.0 21.0} {
    vwire metal1 $x $y_pin_bot $ty(C3,$net) 0.23
    hit C3 $net $x
    pin $net metal1 $x $y_pin_bot
}

# ---------------------------------------------------------------- supplies
# VSS and vddf down the left side, VDD down the right, each through the channels' supply tracks to the straps
set x_vss -88.0
set x_vddf -89.5
set x_outn_down -91.0
set x_vddf_in -92.5
set x_vdd 80.0
vwire metal1 $x_vss $y_vss_bot $y_vss_top 0.5
foreach ch {C0 C1u C2u C3} { hit $ch VSS $x_vss }
v1 $x_vss $y_shield
vwire metal1 $x_vddf $ty(C3,vddf) $ty(C1u,vddf) 0.5
foreach ch {C1u C2u C3} { hit $ch vddf $x_vddf }
vwire metal1 $x_vdd $y_vdd_bot $y_vdd_top 0.5
lappend span(C0,VSS) 62.0
foreach y [list $y_vss_bot $y_vss_top] { hwire metal2 $x_left $x_right $y 1.0; v1 $x_vss $y }
foreach y [list $y_vdd_bot $y_vdd_top] { hwire metal2 $x_left $x_right $y 1.0; v1 $x_vdd $y }
pin VSS metal2 [expr {$x_left + 0.5}] $y_vss_bot
pin VDD metal2 [expr {$x_left + 0.5}] $y_vdd_bot
# the dummies' ring to the top VSS strap
foreach k {-3 0 3 4 7 10} {
    set x [expr {[ux $k] + 5.3}]
    v23 $x 43.45
    vwire metal2 $x 43.45 $y_vss_top 0.4
}

# outn: from its switches along C1u to the left side, down, and along the bottom to the right edge
vwire metal1 $x_outn_down $y_outn $ty(C1u,outn) 0.23
hit C1u outn $x_outn_down
v1 $x_outn_down $y_outn
hwire metal2 $x_outn_down $x_right $y_outn 0.32
pin outn metal2 [expr {$x_right - 0.2}] $y_outn
# VSS shield between outn and C3. Without it dl, p1da and p1dx faced outn over its whole length (1.2 fF from
# dl alone, none on outp), and their VDD-level swing under the supply ripple reached the held output.
hwire metal2 $x_vss $x_right [expr {$y_outn + 0.6}] 0.32
v1 $x_vss [expr {$y_outn + 0.6}]
# outp runs an equal track under outn's, from its pin's side down and back along the bottom, between VSS shields
# as outn's is.
# The outputs must carry equal loads: the 19 fF that outn's long run added on its own turned the output common
# mode's settling at the end of p1 into a differential step of 0.3 mV every cycle at ff, 125 C.
# Its drop runs beside the VDD line behind a VSS wire: bare, it took 2.6 fF from VDD, which outn does not see,
# and the supply ripple's edges then moved the dVBE step by 1.0 %.
set x_outp_down 81.6
set x_outp_shield 80.9
vwire metal1 $x_outp_down $y_outp_bot $ty(C1u,outp) 0.23
vwire metal1 $x_outp_shield $y_out_shield $ty(C1u,outp) 0.23
v1 $x_outp_shield $y_out_shield
hit C1u outp $x_outp_down
v1 $x_outp_down $y_outp_bot
hwire metal2 $x_outn_down [expr {$x_outp_down + 0.16}] $y_outp_bot 0.32
foreach y [list $y_out_shield $y_outp_shield] {
    hwire metal2 $x_outn_down $x_right $y 0.32
    v1 $x_vss $y
}

# ---------------------------------------------------------------- RC section, left of the switch and drive rows
# Xrs (res_high_po, 0.35 x 21 um) from vddf_in to vddf, and the three 20 x 20 um NMOS capacitors on vddf
set x_cap -120.0
set cap_y {}
for {set i 0} {$i < 3} {incr i} { lappend cap_y [expr {$y_outn + 1.7 + $i * 22.3}] }
set x_vss_rc -121.5
vwire metal1 $x_vss_rc $y_vss_bot [expr {[lindex $cap_y 2] + 21.6}] 0.5
v1 $x_vss_rc $y_vss_bot
foreach y $cap_y i {0 1 2} {
    place Xcs$i sky130_fd_pr__nfet_01v8 $x_cap $y w 20 l 20 topc 0
    # source, drain and ring to VSS: metal1 over the top of the device, and the left stripe to the VSS line
    rect metal1 [expr {$x_cap + 0.455}] [expr {$y + 20.7}] [expr {$x_cap + 20.975}] [expr {$y + 21.45}]
    foreach dx {2.0 6.0 10.0 14.0 18.0} { vl [expr {$x_cap + $dx}] [expr {$y + 21.26}] }
    rect metal1 $x_vss_rc [expr {$y + 10.0}] [expr {$x_cap + 0.685}] [expr {$y + 10.5}]
    # gate to vddf
    vwire metal1 [expr {$x_cap + 10.7}] [expr {$y - 0.3}] [expr {$y + 0.5}] 0.29
    v1 [expr {$x_cap + 10.7}] [expr {$y - 0.3}]
    hwire metal2 [expr {$x_cap + 10.7}] $x_vddf [expr {$y - 0.3}] 0.32
    v1 $x_vddf [expr {$y - 0.3}]
}
vwire metal1 $x_vddf [expr {[lindex $cap_y 0] - 0.6}] $ty(C3,vddf) 0.5
set x_res -96.5
set y_res -40.0
place Xrs sky130_fd_pr__res_high_po_0p35 $x_res $y_res l 21
# top end to vddf_in, bottom end to vddf, guard ring to VSS
v1 [expr {$x_res + 0.74}] [expr {$y_res + 25.3}]
hwire metal2 [expr {$x_res + 0.74}] $x_vddf_in [expr {$y_res + 25.3}] 0.32
v1 $x_vddf_in [expr {$y_res + 25.3}]
vwire metal1 $x_vddf_in [expr {$y_res + 25.3}] $y_pin_top 0.23
pin vddf_in metal1 $x_vddf_in $y_pin_top
v1 [expr {$x_res + 0.74}] [expr {$y_res + 1.0}]
hwire metal2 [expr {$x_res + 0.74}] $x_vddf [expr {$y_res + 1.0}] 0.32
v1 $x_vddf [expr {$y_res + 1.0}]
vl $x_res $y_res
v1 $x_res [expr {$y_res - 0.5}]
vwire metal1 $x_res [expr {$y_res - 0.5}] $y_res 0.29
hwire metal2 $x_res $x_vss [expr {$y_res - 0.5}] 0.32
v1 $x_vss [expr {$y_res - 0.5}]

# ---------------------------------------------------------------- labels of inner nets that benches and the model read
foreach {net ch} {bot_hi C0 bot_lo C0 bot_a C0 bot_b C0 ip C1u in C1u} {
    set xs [lsort -real $span($ch,$net)]
    text $net metal2 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $ty($ch,$net)
}
text vddf metal2 [expr {$x_vddf + 2.0}] $ty(C3,vddf)

tracks

# ---------------------------------------------------------------- write
write_gds pintherm_sampler
quit -noprompt
