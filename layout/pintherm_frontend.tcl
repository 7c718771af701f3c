# pintherm_frontend layout, from the kit's device generators; coordinates in um about the centre line x = 0

drc off
snap internal
load pintherm_frontend -force

source [file join [file dirname [info script]] paint.tcl]

# ---------------------------------------------------------------- PNP array
set pitch 6.44
set X0 -19.45
set Y0 0.0
set ecol {-16.1 -9.66 -3.22 3.22 9.66 16.1}
proc rowy {j} { return [expr {$::Y0 + 3.35 + $j * $::pitch}] }
# 6 x 4 units, a ring of 16 dummies (E = B = C = VSS) around one common centroid
# which emitter net each inner unit has: row 2 is Q1 Q1 Q2 Q2, row 1 is Q2 Q2 Q1 Q1
array set unit {1,2 e1 2,2 e1 3,2 e2 4,2 e2 1,1 e2 2,1 e2 3,1 e1 4,1 e1}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$X0 + $i * $pitch}]
        set y [expr {$Y0 + $j * $pitch}]
        place q_${i}_${j} sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y
        # base to collector (VSS) on both sides
        rect locali [expr {$x + 0.55}] [expr {$y + 3.1}] [expr {$x + 1.05}] [expr {$y + 3.6}]
        rect locali [expr {$x + 5.65}] [expr {$y + 3.1}] [expr {$x + 6.15}] [expr {$y + 3.6}]
        if {![info exists unit($i,$j)]} {
            # dummy: emitter to base as well
            rect locali [expr {$x + 1.2}] [expr {$y + 3.1}] [expr {$x + 1.72}] [expr {$y + 3.6}]
            rect locali [expr {$x + 4.98}] [expr {$y + 3.1}] [expr {$x + 5.5}] [expr {$y + 3.6}]
        }
    }
}
# emitter tracks on metal2: e1 0.6 um above a row's centre, e2 0.6 um below, each from its own side
set eup 0.6
foreach {net j i1 i2} {e1 2 1 2  e2 2 3 4  e1 1 3 4  e2 1 1 2} {
    set y [expr {[rowy $j] + ($net eq "e1" ? $eup : -$eup)}]
    if {$net eq "e1"} {
        hwire metal2 -16.5 [expr {[lindex $ecol $i2] + 0.3}] $y 0.32
    } else {
        hwire metal2 [expr {[lindex $ecol $i1] - 0.3}] 16.5 $y 0.32
    }
    for {set i $i1} {$i <= $i2} {incr i} { sq via1 [lindex $ecol $i] $y 0.26 }
    v2 [expr {$net eq "e1" ? -16.1 : 16.1}] $y
}
set ebottom [expr {[rowy 1] - $eup - 0.3}]

# guard ring (ptap, VSS) and li straps from the array's collector mesh
set gx 20.72
set gy1 [expr {$Y0 - 1.27}]
set gy2 [expr {$Y0 + 4 * $pitch + 0.13 + 1.4}]
ring psubdiff psubdiffcont -$gx $gy1 $gx $gy2 0.6
for {set j 0} {$j < 4} {incr j} {
    set y [expr {[rowy $j]}]
    rect locali [expr {-$gx + 0.3}] [expr {$y - 0.25}] -19.1 [expr {$y + 0.25}]
    rect locali 19.1 [expr {$y - 0.25}] [expr {$gx - 0.3}] [expr {$y + 0.25}]
}
foreach x $ecol {
    rect locali [expr {$x - 0.25}] [expr {$gy1 + 0.3}] [expr {$x + 0.25}] [expr {$Y0 + 0.35}]
}
text VSS metal1 0 [expr {$gy1 + 0.3}]

# ---------------------------------------------------------------- steering strips
set Ys0 [expr {$gy2 + 1.5}]
set spitch 8.6
set track {cd 0 g2 1 g1 2 sb 3 steer 4 VSS 5 vddf 6}
proc ty {ys net} { array set t $::track; return [expr {$ys + 0.3 + 0.64 * $t($net)}] }
# driver devices, left to right: name, type, corner x, and the nets of the left stripe, gate and right stripe.
# "bridge" joins a right stripe to the next device's left stripe. The PMOS sit in one vddf well in the middle, with
# the NMOS on both sides, so that e1 and e2 see the same driver nets and no vddf well within Magic's 8 um halo.
set drivers {
    ib_n  n -11.6   sb   steer bridge:VSS
    g1_na n -9.4    -    steer bridge:g1
    g1_nb n -7.2    -    g2    VSS
    ib_p  p -4.945  vddf steer sb
    g1_pa p -2.745  vddf steer bridge
    g1_pb p -0.545  -    g2    g1
    g2_pb p 1.655   g2   g1    bridge
    g2_pa p 3.855   -    sb    vddf
    g2_nb n 6.5     VSS  g1    bridge:g2
    g2_na n 8.7     -    sb    VSS
}
# terminal offsets from a device's corner: L vertical, gate centre, R vertical, stripe bottom and top, gate pad bottom
array set off {
    p,L -0.335 p,G 0.545 p,R 1.415 p,sl 0.21 p,sr 0.88 p,s0 0.5 p,s1 1.34 p,g0 0.065 p,gw 0.29
    n,L -0.335 n,G 0.365 n,R 1.315 n,sl 0.03 n,sr 0.70 n,s0 0.44 n,s1 0.86 n,g0 0.05  n,gw 0.29
}
set sw_x 15.5
set x_vddf -3.5
set x_vss 7.5
for {set k 0} {$k < 4} {incr k} {
    set ys [expr {$Ys0 + (3 - $k) * $spitch}]
    set yd [expr {$ys + 5.0}]
    set span(vddf) {}; set span(VSS) {}; set span(steer) {}; set span(sb) {}; set span(g1) {}; set span(g2) {}; set span(cd) {}
    # driver devices
    set next_x [lrange [lmap {a b c d e f} $drivers {set c}] 1 end]
    foreach {name type x Lnet Gnet Rnet} $drivers {
        set nx [lindex $next_x 0]; set next_x [lrange $next_x 1 end]
        if {$type eq "p"} {
            place ${name}$k sky130_fd_pr__pfet_01v8 $x $yd w 0.84 l 0.15 guard 0 topc 0 botc 1
        } else {
            place ${name}$k sky130_fd_pr__nfet_01v8 $x $yd w 0.42 l 0.15 guard 0 topc 0 botc 1
        }
        set s0 [expr {$yd + $off($type,s0)}]; set s1 [expr {$yd + $off($type,s1)}]
        # gate: straight down from the pad
        set gx_ [expr {$x + $off($type,G)}]
        set gy [ty $ys $Gnet]
        vwire metal1 $gx_ [expr {$gy - 0.16}] [expr {$yd + $off($type,g0) + 0.1}] $off($type,gw)
        v1 $gx_ $gy
        lappend span($Gnet) $gx_
        # left stripe: jog left, then down
        if {$Lnet ne "-"} {
            set lx [expr {$x + $off($type,L)}]
            rect metal1 [expr {$lx - 0.115}] $s0 [expr {$x + $off($type,sl) + 0.1}] $s1
            vwire metal1 $lx [expr {[ty $ys $Lnet] - 0.16}] $s1 0.23
            v1 $lx [ty $ys $Lnet]
            lappend span($Lnet) $lx
        }
        # right stripe: jog right (to the next device's left stripe for a bridge), then down
        set rx [expr {$x + $off($type,R)}]
        set rnet [lindex [split $Rnet :] end]
        if {[string match bridge* $Rnet]} {
            rect metal1 [expr {$x + $off($type,sr) - 0.1}] $s0 [expr {$nx + $off($type,sl) + 0.23}] $s1
        } else {
            rect metal1 [expr {$x + $off($type,sr) - 0.1}] $s0 [expr {$rx + 0.115}] $s1
        }
        if {$rnet ne "bridge"} {
            vwire metal1 $rx [expr {[ty $ys $rnet] - 0.16}] $s1 0.23
            v1 $rx [ty $ys $rnet]
            lappend span($rnet) $rx
        }
    }
    # wells and taps of the driver: one nwell (vddf) with an ntap over the PMOS, a ptap over each NMOS group
    rect nwell -5.5 [expr {$yd - 0.2}] 5.5 [expr {$yd + 2.6}]
    rect nsubdiff -4.945 [expr {$yd + 1.9}] 4.945 [expr {$yd + 2.3}]
    rect nsubdiffcont -4.745 [expr {$yd + 2.015}] 4.745 [expr {$yd + 2.185}]
    rect locali -4.845 [expr {$yd + 1.95}] 4.845 [expr {$yd + 2.25}]
    foreach {x dx} {-4.945 0.24 -2.745 0.24 3.855 0.68} {
        rect locali [expr {$x + $dx}] [expr {$yd + 1.3}] [expr {$x + $dx + 0.17}] [expr {$yd + 2.0}]
    }
    foreach {x1 x2} {-11.6 -6.47 6.5 9.43} {
        rect psubdiff $x1 [expr {$yd + 1.35}] $x2 [expr {$yd + 1.75}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$yd + 1.465}] [expr {$x2 - 0.2}] [expr {$yd + 1.635}]
        rect locali $x1 [expr {$yd + 1.4}] $x2 [expr {$yd + 1.7}]
    }
    foreach x {-11.1 -6.7 6.56 9.2} {
        rect locali $x [expr {$yd + 0.8}] [expr {$x + 0.17}] [expr {$yd + 1.5}]
    }
    # steering pair: s1 (to e1) on the left, s2 (to e2) mirrored on the right; each in its own well tied to cd_k
    set yw [expr {$ys + 4.75}]
    set yj0 [expr {$yw + 1.0}]; set yj1 [expr {$yw + 1.5}]
    foreach {name side} {s1 -1 s2 1} {
        set fx [expr {$side < 0 ? -$sw_x : $sw_x - 1.78}]
        place ${name}_$k sky130_fd_pr__pfet_01v8_lvt $fx $yw w 1 l 0.35 topc 0 botc 1
        # outer stripe (drain) to the emitter bus, inner stripe (source) to cd
        set xo [expr {$side < 0 ? $fx + 0.57 : $fx + 1.21}]
        set xi [expr {$side < 0 ? $fx + 1.21 : $fx + 0.57}]
        set xbus [expr {$side * 16.1}]
        rect metal1 [expr {$xbus + $side * 0.2}] $yj0 [expr {$xo - $side * 0.115}] $yj1
        v13 $xbus [expr {($yj0 + $yj1) / 2.0}]
        set xcd [expr {$side * 13.07}]
        rect metal1 [expr {$xi + $side * 0.115}] $yj0 [expr {$xcd - $side * 0.13}] $yj1
        vwire metal1 $xcd [expr {[ty $ys cd] - 0.16}] $yj1 0.26
        v1 $xcd [ty $ys cd]
        lappend span(cd) $xcd
        # ring (body) to the source stripe on li
        set xr [expr {$side < 0 ? $fx + 1.78 : $fx}]
        rect locali [expr {$xi + $side * 0.085}] [expr {$yw + 1.1}] [expr {$xr - $side * 0.085}] [expr {$yw + 1.4}]
        # gate down to its track
        set gnet [expr {$side < 0 ? "g1" : "g2"}]
        vwire metal1 [expr {$fx + 0.89}] [expr {[ty $ys $gnet] - 0.16}] [expr {$yw + 0.5}] 0.31
        v1 [expr {$fx + 0.89}] [ty $ys $gnet]
        lappend span($gnet) [expr {$fx + 0.89}]
    }
    # the vertical metal3 that land in this strip
    set xcdk [expr {-1.8 + 1.2 * $k}]
    lappend span(cd) $xcdk; v2 $xcdk [ty $ys cd]
    lappend span(vddf) $x_vddf; v2 $x_vddf [ty $ys vddf]
    lappend span(VSS) $x_vss; v2 $x_vss [ty $ys VSS]
    # the tracks
    foreach net {vddf VSS steer sb g1 g2 cd} {
        set xs [lsort -real $span($net)]
        hwire metal2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [ty $ys $net] 0.32
    }
    text steer$k metal2 [expr {[lindex [lsort -real $span(steer)] 0] + 0.3}] [ty $ys steer]
    set ytop($k) [expr {($yj0 + $yj1) / 2.0}]
}
set strips_top [expr {$Ys0 + 3 * $spitch + 7.6}]
# emitter buses (metal3), mirror images
foreach x {-16.1 16.1} net {e1 e2} {
    vwire metal3 $x $ebottom [expr {$ytop(0) + 0.2}] 0.6
    text $net metal3 $x [expr {$gy2 + 0.5}]
}
# VSS from the guard ring up to the strips
v13 $x_vss [expr {$gy2 - 0.3}]
vwire metal3 $x_vss [expr {$gy2 - 0.3}] [expr {[ty [expr {$Ys0 + 3 * $spitch}] VSS] + 0.2}] 0.4

# ---------------------------------------------------------------- sources and cascodes
set nwy1 [expr {$strips_top + 1.6}]
set ring_y1 [expr {$nwy1 + 0.35}]
set Yc [expr {$ring_y1 + 0.85}]
set Ysr [expr {$Yc + 10.1}]
set ring_y2 [expr {$Ysr + 8.5}]
set cpitch 9.3
# columns 0..9: dummy, A B C D D C B A, dummy (A = source 0 ... D = source 3)
set colk {- 0 1 2 3 3 2 1 0 -}
proc xcol {i} { return [expr {($i - 4.5) * $::cpitch}] }
rect nwell -47.6 $nwy1 47.6 [expr {$ring_y2 + 0.35}]
ring nsubdiff nsubdiffcont -47.25 $ring_y1 47.25 $ring_y2 0.5
set y_vddf [expr {$Ysr + 5.2}]
set y_s0 [expr {$Yc + 7.95}]
set y_cd0 [expr {$Yc + 1.3}]
for {set i 0} {$i < 10} {incr i} {
    set xc [xcol $i]
    set k [lindex $colk $i]
    place u_$i sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 4.47}] $Ysr w 7 l 8 nf 1 guard 0 topc 1 botc 0
    place c_$i sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 2.47}] $Yc w 7 l 4 nf 1 guard 0 topc 0 botc 1
    # unit source: left stripe to vddf
    v1 [expr {$xc - 4.145}] $y_vddf
    if {$k eq "-"} {
        # dummies: gate, source and drain on vddf
        v1 [expr {$xc + 4.145}] $y_vddf
        rect metal1 [expr {$xc - 4.26}] [expr {$Ysr + 7.0}] [expr {$xc + 4.26}] [expr {$Ysr + 7.745}]
        rect metal1 [expr {$xc - 2.26}] [expr {$Yc + 0.065}] [expr {$xc + 2.26}] [expr {$Yc + 0.9}]
        set xe [expr {$xc < 0 ? -47.0 : 47.0}]
        rect metal1 $xe [expr {$Yc + 0.065}] [expr {$xc + ($xc < 0 ? -2.0 : 2.0)}] [expr {$Yc + 0.5}]
        continue
    }
    # s_k: unit drain (right stripe) down and cascode source (right stripe) up to the s_k track
    set ys [expr {$y_s0 + 0.64 * $k}]
    vwire metal1 [expr {$xc + 4.145}] [expr {$ys - 0.16}] [expr {$Ysr + 0.5}] 0.23
    v1 [expr {$xc + 4.145}] $ys
    vwire metal1 [expr {$xc + 2.145}] [expr {$Yc + 7.3}] [expr {$ys + 0.16}] 0.23
    v1 [expr {$xc + 2.145}] $ys
    # cd_k: cascode drain (left stripe) to the cd_k track over the cascodes
    v1 [expr {$xc - 2.145}] [expr {$y_cd0 + 0.64 * $k}]
}
for {set k 0} {$k < 4} {incr k} {
    set xl [xcol [expr {$k + 1}]]; set xr [xcol [expr {8 - $k}]]
    set ys [expr {$y_s0 + 0.64 * $k}]
    hwire metal2 [expr {$xl + 2.145 - 0.25}] [expr {$xr + 4.145 + 0.25}] $ys 0.32
    text s$k metal2 [expr {$xl + 3.1}] $ys
    set yc [expr {$y_cd0 + 0.64 * $k}]
    hwire metal2 [expr {$xl - 2.145 - 0.25}] [expr {$xr - 2.145 + 0.25}] $yc 0.32
    text cd$k metal2 [expr {$xl - 1.5}] $yc
    # cd_k down to its strip
    set xcdk [expr {-1.8 + 1.2 * $k}]
    v2 $xcdk $yc
    vwire metal3 $xcdk [expr {[ty [expr {$Ys0 + (3 - $k) * $spitch}] cd] - 0.2}] [expr {$yc + 0.2}] 0.4
}
# vddf track over the unit sources, to the ring at both ends; vddf down to the strips
hwire metal2 -47.2 47.2 $y_vddf 0.32
v1 -47.0 $y_vddf
v1 47.0 $y_vddf
v2 $x_vddf $y_vddf
vwire metal3 $x_vddf [expr {[ty $Ys0 vddf] - 0.2}] [expr {$y_vddf + 0.2}] 0.4
text vddf metal2 0 $y_vddf
# gate lines: vbp over the tops of the unit sources, vbpc along the bottoms of the cascodes (dummies excluded)
rect metal1 [expr {[xcol 1] - 3.98}] [expr {$Ysr + 7.515}] [expr {[xcol 8] + 3.98}] [expr {$Ysr + 7.745}]
rect metal1 [expr {[xcol 1] - 1.98}] [expr {$Yc + 0.065}] [expr {[xcol 8] + 1.98}] [expr {$Yc + 0.295}]
text vbp metal1 0 [expr {$Ysr + 7.63}]
text vbpc metal1 0 [expr {$Yc + 0.18}]

# ---------------------------------------------------------------- write
write_gds pintherm_frontend
quit -noprompt
