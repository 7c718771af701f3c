# pintherm_comparator layout, from the kit's device generators; coordinates in um about the mirror axis x = 0

drc off
snap internal
load pintherm_comparator -force

source [file join [file dirname [info script]] paint.tcl]

set pfet sky130_fd_pr__pfet_01v8
set hvt_p sky130_fd_pr__pfet_01v8_hvt
set nfet sky130_fd_pr__nfet_01v8

# ---------------------------------------------------------------- floorplan
# StrongARM rows (input pair and tail, regeneration PMOS, NMOS, resets) under the input band, then the SR latch
# and drivers as a row of gates
set yA 30.0
# the generators' wells reach 0.81 over yB (regeneration PMOS) and 1.31 under yA (input pair); between them the
# 1.27 um of nwell.2a, as the pair's well is tail and row B's VDD
set yB [expr {$yA - 3.39}]
set yC [expr {$yB - 3.4}]
set yD [expr {$yC - 1.2}]
set ytop [expr {$yA + 4.25}]
# the latch's VDD lines stay under the input band, which stacks VSS, inp, VSS, inn and VSS under the VDD strap
set y_vdd_core [expr {$yA + 0.85}]
set y_vdd_inverters [expr {$yA - 1.9}]
set y_shields [list [expr {$yA + 1.3}] [expr {$yA + 2.14}] [expr {$yA + 2.98}]]
set y_inp [expr {$yA + 1.72}]
set y_inn [expr {$yA + 2.56}]
set y_xa [expr {$yB - 1.3}]
set y_hop [expr {$yB - 1.85}]
set y_xb [expr {$yB - 2.4}]
set y_strobeb [expr {$yD - 0.85}]
set y_vss_core [expr {$yD - 1.5}]
set y_ptap_core [expr {$yD - 2.0}]
set y_jog [expr {$yD - 2.5}]
set y_vdd_logic [expr {$yD - 3.2}]
set y_pbot [expr {$y_vdd_logic - 2.3}]
set y_ntop [expr {$y_pbot - 6.4}]
set ybot [expr {$y_ntop - 4.0}]
set xedge 14.3
set x_vdd 13.0
set x_vss 13.8
# metal2 tracks between the gate row's PMOS and NMOS, one net each
set i 0
foreach net {xan xbn strobe force0 force0b qb q qi d db} {
    set gap($net) [expr {$y_pbot - 0.8 - 0.55 * $i}]
    incr i
}

# ---------------------------------------------------------------- StrongARM latch
# Every device has its mirror image about x = 0: inp on the left, inn on the right, and the two latch nodes with
# identical wiring, so that xa and xb carry equal loads. The cross-coupled pair sits on the axis, each latch node
# crossing to the other side's gates on 0.85 um of li, and each latch input inverter beside the pair that drives
# its node. The tail is split into two fingers, one each side.
# The input pair's body is tail, in an n-well of its own: on VDD the wells coupled each supply edge into inp and
# inn, which are the integrator's outputs and in p1 the banks' top plates. That well holds just the pair and an
# n-tap on the axis, since it loads tail; the VDD well of the other PMOS is a U about it, 1.27 um (nwell.2a) away
# below and at the sides, with the tail fingers in its arms.
foreach s {-1 1} side {a b} in {inp inn} {
    fet $in $pfet 2 0.15 [expr {$s * 1.09}] $yA viagate 100
    fet tail_$side $pfet 1 0.15 [expr {$s * 3.45}] $yA topc 0 botc 1
    fet p$side $pfet 1 0.15 [expr {$s * 0.65}] $yB topc 0 botc 1
    fet ${side}p $hvt_p 0.84 0.15 [expr {$s * 1.95}] $yB topc 0 botc 1
    fet n$side $nfet 0.5 0.15 [expr {$s * 0.65}] $yC
    fet ${side}n $nfet 0.42 0.15 [expr {$s * 1.95}] $yC
    fet r$side $nfet 0.42 0.15 [expr {$s * 0.65}] $yD topc 0 botc 1
    fet ry$side $nfet 0.42 0.15 [expr {$s * 4.3}] $yD topc 0 botc 1

    # input pair: inner stripe straight down into the regeneration PMOS, outer stripe to the tail node
    run [expr {$s * 0.87}] [expr {$yA - 1.0}] [expr {$yB + 0.5}] $yB
    v1 [expr {$s * 1.31}] $yA
    run [expr {$s * 1.09}] [expr {$yA + 1.32}] [expr {$s < 0 ? $y_inp : $y_inn}] [expr {$s < 0 ? $y_inp : $y_inn}]
    # Gate contact and inp's via make one pad, as the gap between them would be a metal1 notch under 0.14 um; inn
    # gets the same pad.
    rect metal1 [expr {$s * 0.945}] [expr {$yA + 1.205}] [expr {$s * 1.235}] [expr {$y_inp + 0.16}]
    # tail: inner stripe to the tail node, outer and the well tap out to VDD under the band, gate down to strobeb
    v1 [expr {$s * 3.23}] $yA
    run [expr {$s * 3.67}] [expr {$yA + 0.5}] [expr {$yA + 1.15}] $y_vdd_core
    hwire metal2 [expr {$s * 3.67}] [expr {$s * $x_vdd}] $y_vdd_core 0.3
    vl [expr {$s * 3.45}] [expr {$yA - 0.95}]
    run [expr {$s * 3.45}] [expr {$yA - 0.95}] $y_strobeb $y_strobeb
    # ya and yb over to their reset switches
    run [expr {$s * 4.08}] $yB [expr {$yD + 0.21}] $yB
    # latch node: PMOS, NMOS and reset drains in one stripe
    run [expr {$s * 0.43}] [expr {$yB - 0.5}] [expr {$yD + 0.21}] $y_hop
    # cross-coupled gates: PMOS and NMOS gates meet on li in the gap; each node reaches the other side on li
    rect locali [expr {$s * 0.65 - 0.085}] [expr {$yC + 0.44}] [expr {$s * 0.65 + 0.085}] [expr {$yB - 0.735}]
    set yg [expr {$s < 0 ? $y_xa : $y_xb}]
    vl [expr {$s * 0.2}] $yg
    rect locali [expr {$s * 0.2}] [expr {$yg - 0.085}] [expr {-$s * 0.65}] [expr {$yg + 0.085}]
    # latch input inverter: output on the outer stripe, gate reached from the node over a metal2 hop
    rect locali [expr {$s * 1.95 - 0.085}] [expr {$yC + 0.4}] [expr {$s * 1.95 + 0.085}] [expr {$yB - 0.655}]
    rect locali [expr {$s * 1.5}] [expr {$y_hop - 0.085}] [expr {$s * 1.95}] [expr {$y_hop + 0.085}]
    vl [expr {$s * 1.5}] $y_hop
    v1 [expr {$s * 1.5}] $y_hop
    track [expr {$s * 0.43}] [expr {$s * 1.5}] $y_hop
    # The inverter's VDD stripe stops at the li strip under the pair and leaves sideways on metal2. Carried up
    # beside the pair's tail stripes, it would put 0.37 fF from VDD onto tail on each side.
    run [expr {$s * 1.73}] [expr {$yB + 0.42}] $y_vdd_inverters $y_vdd_inverters
    hwire metal2 [expr {$s * 1.73}] [expr {$s * $x_vdd}] $y_vdd_inverters 0.3
    run [expr {$s * 1.73}] [expr {$yC - 0.21}] $y_ptap_core $y_vss_core
    vl [expr {$s * 1.73}] $y_ptap_core
    run [expr {$s * 2.17}] [expr {$yB - 0.42}] $y_jog $y_jog
    # resets: gates onto the strobeb line, sources with the rest of VSS
    rect locali [expr {$s * 0.65}] [expr {$yD - 0.57}] 0 [expr {$yD - 0.40}]
    rect locali [expr {$s * 4.3}] [expr {$yD - 0.57}] [expr {$s * 3.85}] [expr {$yD - 0.40}]
    rect locali [expr {$s * 3.85 - 0.165}] $y_strobeb [expr {$s * 3.85 + 0.165}] [expr {$yD - 0.40}]
    vl [expr {$s * 3.85}] $y_strobeb
    v1 [expr {$s * 3.85}] $y_strobeb
    # the tail gate's stripe, 0.4 um in, joins this via on metal1
    rect metal1 [expr {$s * 3.45}] [expr {$y_strobeb - 0.16}] [expr {$s * 3.85}] [expr {$y_strobeb + 0.16}]
    run [expr {$s * 0.87}] [expr {$yC - 0.25}] $y_ptap_core $y_vss_core
    vl [expr {$s * 0.87}] $y_ptap_core
    run [expr {$s * 4.52}] [expr {$yD - 0.21}] $y_ptap_core $y_vss_core
    vl [expr {$s * 4.52}] $y_ptap_core
}
rect locali -0.165 $y_strobeb 0.165 [expr {$yD - 0.40}]
# A VSS strip on li between the NMOS pair and the resets. Whichever cross-coupling jog runs lower sees the li below
# it, and without the strip that was the resets' strobeb gates: 0.005 to 0.012 fF more from strobeb onto one latch
# node, enough to decide a 1 mV input the wrong way at ff_hot.
rect locali -1.0 [expr {$yC - 0.705}] 1.0 [expr {$yC - 0.535}]
foreach x {-0.87 0.87} { vl $x [expr {$yC - 0.62}] }
vl 0 $y_strobeb
v1 0 $y_strobeb
track -3.23 3.23 $yA
track -4.08 -0.87 $yB
track 0.87 4.08 $yB
# latch outputs over to the gate row's columns
track -4.65 -2.17 $y_jog
track 2.17 2.65 $y_jog
run -4.65 $y_jog $gap(xan) $y_jog
run 2.65 $y_jog $gap(xbn) $y_jog
# Input band. inp and inn are the integrator's outputs and in p1 the banks' top plates, so whatever couples them
# to VDD kicks them at each supply edge. Each runs between VSS tracks over a VSS plane of metal1, and no VDD wire
# crosses the band: the latch takes VDD from lines under it, and the strap over it ties down on the right only.
hwire metal2 -$xedge -0.93 $y_inp 0.3
hwire metal2 -$xedge 1.25 $y_inn 0.3
foreach y $y_shields { hwire metal2 -$xedge $xedge $y 0.26 }
# VSS plane, open for the two gate stripes, fed from the tracks above
set y_plane [expr {$yA + 1.455}]
set y_plane_top [expr {[lindex $y_shields end] + 0.13}]
rect metal1 -0.805 $y_plane 0.805 $y_plane_top
foreach s {-1 1} {
    rect metal1 [expr {$s * 1.375}] $y_plane [expr {$s * ($x_vdd - 0.29)}] $y_plane_top
}
foreach x {-12 -9 -6 -3 0 3 6 9 12} {
    foreach y [lrange $y_shields 1 end] { v1 $x $y }
}

# wells and taps of the latch: the input pair's well on tail, its tap on the axis under the tail track; the VDD
# well of rows A and B, tapped over each tail finger, where the VDD stripe takes the tap's li
rect nwell -1.635 [expr {$yA - 1.31}] 1.635 [expr {$yA + 1.5}]
tap nsubdiff nsubdiffcont -0.4 [expr {$yA - 0.5}] 0.4 [expr {$yA + 0.5}]
vl 0 $yA
v1 0 $yA
# A VDD strip on li across the gap between the wells, from one inverter's VDD stripe to the other. Without it the
# upper cross-coupling jog, xa's, looked up the axis at the tail tap and well, and took 0.006 fF more from tail than
# xb (0.0006 with it): as tail rises at the strobe, that slowed a +1 mV decision at ff_hot to 0.52 ns (0.44 with it).
rect locali -1.73 [expr {$yA - 2.0}] 1.73 [expr {$yA - 1.8}]
foreach x {-1.73 1.73} { vl $x [expr {$yA - 1.9}] }
rect nwell -4.1 [expr {$yB - 1.1}] 4.1 [expr {$yB + 0.81}]
foreach s {-1 1} {
    rect nwell [expr {$s * 2.905}] [expr {$yB + 0.81}] [expr {$s * 4.1}] [expr {$yA + 1.53}]
    tap nsubdiff nsubdiffcont [expr {$s * 3.5 - 0.4}] [expr {$yA + 0.95}] [expr {$s * 3.5 + 0.4}] [expr {$yA + 1.35}]
    vl [expr {$s * 3.67}] [expr {$yA + 1.15}]
}
tap psubdiff psubdiffcont -5.0 [expr {$y_ptap_core - 0.2}] 5.0 [expr {$y_ptap_core + 0.2}]
track -$x_vss $x_vss $y_vss_core

# ---------------------------------------------------------------- SR latch and drivers
# q = !((xbn | force0) & qb), qb = !(xan & q & !force0), so force0 = 1 holds q = 0. Each column is a PMOS over an
# NMOS; their gates meet on li in the gap, where the gate nets and the outputs run on metal2. The NAND on xan sits
# on the left under xa, the gate on xbn on the right under xb, and the strobe inverter on the axis.
# column: x, gate, PMOS left and right, NMOS left and right, PMOS and NMOS widths
set columns {
    f   -10 force0  force0b VDD  force0b VSS  0.84 0.42
    b3   -8 force0b VDD qb       VSS qb2      0.84 0.42
    b2   -6 q       VDD qb       qb2 qb1      0.84 0.42
    b1   -4 xan     VDD qb       qb1 qb       0.84 0.42
    q1   -2 qb      VDD q        qn q         0.84 0.42
    s     0 strobe  strobeb VDD  strobeb VSS  1    0.5
    q2    2 xbn     q qm         qn VSS       0.84 0.42
    q3    4 force0  qm VDD       VSS qn       0.84 0.42
    i1    6 q       qi VDD       qi VSS       0.84 0.42
    i2    8 qi      d VDD        d VSS        1.68 0.84
    i3   10 d       db VDD       db VSS       0.84 0.42
}
set y_qn [expr {$y_ntop - 1.3}]
set y_nbridge [expr {$y_ntop - 1.0}]
set y_pbridge [expr {$y_pbot + 1.25}]
set y_ptap [expr {$y_ntop - 2.4}]
set y_vss [expr {$ybot + 0.5}]
foreach {name x gate pl pr nl nr wp wn} $columns {
    fet ${name}_p $hvt_p $wp 0.15 $x [expr {$y_pbot + $wp / 2.0}] topc 0 botc 1
    fet ${name}_n $nfet $wn 0.15 $x [expr {$y_ntop - $wn / 2.0}]
    rect locali [expr {$x - 0.085}] [expr {$y_ntop + 0.19}] [expr {$x + 0.085}] [expr {$y_pbot - 0.235}]
    # the gate is taken out on the side whose stripes stay out of the gap
    set right [expr {[info exists gap($pl)] || [info exists gap($nl)] || $pl eq "strobeb"}]
    set xg [expr {$x + ($right ? 0.65 : -0.65)}]
    rect locali [expr {min($x, $xg) - 0.085}] [expr {$gap($gate) - 0.085}] [expr {max($x, $xg) + 0.085}] [expr {$gap($gate) + 0.085}]
    vl $xg $gap($gate)
    v1 $xg $gap($gate)
    lappend span($gate) $xg
    foreach side {-1 1} pnet [list $pl $pr] nnet [list $nl $nr] {
        set xs [expr {$x + $side * 0.22}]
        set ptop [expr {$y_pbot + $wp}]
        set nbot [expr {$y_ntop - $wn}]
        if {$pnet eq "VDD"} {
            run $xs $ptop $y_vdd_logic
            vl $xs $y_vdd_logic
            v1 $xs $y_vdd_logic
        } elseif {$pnet eq "qm"} {
            run $xs $ptop $y_pbridge $y_pbridge
        } elseif {$pnet eq "strobeb"} {
            run $xs $ptop $y_jog $y_jog
        }
        if {$nnet eq "VSS"} {
            run $xs $nbot $y_vss $y_vss
            vl $xs $y_ptap
        } elseif {$nnet eq "qn"} {
            run $xs $nbot $y_qn $y_qn
        } elseif {$nnet in {qb1 qb2}} {
            run $xs $nbot $y_nbridge
        }
        if {$pnet eq $nnet && ([info exists gap($pnet)] || $pnet eq "strobeb")} {
            if {[info exists gap($pnet)]} {
                run $xs $y_ntop $y_pbot $gap($pnet)
                lappend span($pnet) $xs
            } else {
                run $xs $y_ntop $y_pbot
            }
        } else {
            if {[info exists gap($pnet)]} {
                run $xs $y_pbot $gap($pnet) $gap($pnet)
                lappend span($pnet) $xs
            }
            if {[info exists gap($nnet)]} {
                run $xs $y_ntop $gap($nnet) $gap($nnet)
                lappend span($nnet) $xs
            }
        }
    }
}
# series nodes: qm over the PMOS row, qb1 and qb2 under the NMOS row, qn on metal2
track 2.22 3.78 $y_pbridge
hwire metal1 -7.895 -6.105 $y_nbridge 0.23
hwire metal1 -5.895 -4.105 $y_nbridge 0.23
track -2.22 4.22 $y_qn
track -3.85 3.85 $y_strobeb
# The strobe inverter's output steps onto the axis before it rises to the latch. A strobeb line nearer one latch
# node than the other kicks the two unequally as the strobe rises, which at ff_hot outweighed a 1 mV input.
track -0.22 0 $y_jog
run 0 $y_jog $y_strobeb $y_jog
# pins on the bottom edge
foreach {net x} {force0 -11.2 d 11.3 db 12.0} {
    run $x [expr {$ybot + 0.045}] $gap($net) $gap($net)
    lappend span($net) $x
}
run 0.65 [expr {$ybot + 0.045}] $gap(strobe)
foreach net {force0 force0b qb q qi d db} {
    set xs [lsort -real $span($net)]
    track [lindex $xs 0] [lindex $xs end] $gap($net)
}
# well and taps of the gate row
rect nwell -10.8 [expr {$y_pbot - 0.9}] 10.8 [expr {$y_vdd_logic + 0.4}]
tap nsubdiff nsubdiffcont -10.5 [expr {$y_vdd_logic - 0.2}] 10.5 [expr {$y_vdd_logic + 0.2}]
tap psubdiff psubdiffcont -10.5 [expr {$y_ptap - 0.2}] 10.5 [expr {$y_ptap + 0.2}]
track -$x_vdd $x_vdd $y_vdd_logic

# ---------------------------------------------------------------- straps, supply lines, pins
hwire metal2 -$xedge $xedge [expr {$ytop - 0.5}] 1.0
hwire metal2 -$xedge $xedge $y_vss 1.0
foreach s {-1 1} {
    vwire metal1 [expr {$s * $x_vdd}] $y_vdd_logic $y_vdd_core 0.3
    foreach y [list $y_vdd_logic $y_vdd_inverters $y_vdd_core] { v1 [expr {$s * $x_vdd}] $y }
    vwire metal1 [expr {$s * $x_vss}] $y_vss [lindex $y_shields end] 0.3
    foreach y [list $y_vss $y_vss_core {*}$y_shields] { v1 [expr {$s * $x_vss}] $y }
}
# The VDD strap ties down on the right only. A tie on the left would cross both inputs, about 0.04 fF each.
vwire metal1 $x_vdd $y_vdd_core [expr {$ytop - 0.5}] 0.3
v1 $x_vdd [expr {$ytop - 0.5}]
# the OTA on the left, the clock generator and the controller below
pin VDD metal2 0 [expr {$ytop - 0.5}] 1.0
pin VSS metal2 0 $y_vss 1.0
pin inp metal2 [expr {0.15 - $xedge}] $y_inp 0.3
pin inn metal2 [expr {0.15 - $xedge}] $y_inn 0.3
foreach {net x} {strobe 0.65 force0 -11.2 d 11.3 db 12.0} { pin $net metal1 $x [expr {$ybot + 0.15}] 0.3 }
text xa metal1 -0.43 $yC
text xb metal1 0.43 $yC
text ya metal2 -3.6 $yB
text yb metal2 3.6 $yB
text tail metal2 -2.3 $yA
text strobeb metal2 -2.0 $y_strobeb
text xan metal2 -3.5 $y_jog
text xbn metal2 2.4 $y_jog
foreach net {q qb} { text $net metal2 [lindex [lsort -real $span($net)] 0] $gap($net) }

write_gds pintherm_comparator
quit -noprompt
