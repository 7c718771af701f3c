# pintherm_ota layout, from the kit's device generators; coordinates in um about the mirror axis x = 0

drc off
snap internal
load pintherm_ota -force

source [file join [file dirname [info script]] paint.tcl]

# stripe of a device at cx: side -1 left, 1 right
proc sd {cx l side} { return [expr {$cx + $side * ($l / 2.0 + 0.145)}] }

set lvt_p sky130_fd_pr__pfet_01v8_lvt
set lvt_n sky130_fd_pr__nfet_01v8_lvt

# ---------------------------------------------------------------- floorplan
# rows, by diffusion centre: input and tail, loads with the tail cascode beside them, PMOS cascodes, NMOS cascodes,
# sinks, then the common-mode feedback and its drive logic
set y1 63.5
set y2 [expr {$y1 - 12.1}]
set y3 [expr {$y2 - 11.1}]
set y4 [expr {$y3 - 10.9}]
set y5 [expr {$y4 - 5.5}]
set ysw [expr {$y5 - 4.9}]
set ycap [expr {$ysw - 7.2}]
set ylp 7.0
set yln 1.55
set ybot -27.0
set y_vss_logic 0.0
set xedge 32.3

# PMOS columns, 3.3 um apart, mirrored about x = 0. In the cascode row columns 3 and 4 sit 1.6 um further out,
# which leaves room between the output cascodes' own wells and the bias copies on VDD.
proc pcol {k} { return [expr {2.1 + ($k - 1) * 3.3}] }
proc ccol {k} { return [expr {[pcol $k] + ($k >= 3 ? 1.6 : 0.0)}] }

# output cascodes, 4 um by 0.5 um as two fingers each, high in the cascode row so that their gates meet the
# bias copies' gate line; each drain stripe lines up with its NMOS cascode's
set y_pc [expr {$y3 + 3.0}]
set x_pcn 1.35
set x_pcp 6.15
# tail cascode beside the loads, under the tail units
set x_tc0 13.51
set x_tc1 15.61

# channel tracks at the PMOS/NMOS boundary: outp and outn run the full width, to both edges, between two VSS
# tracks that keep them off the VDD well's taps above and the bias tracks below
set y_vss_channel [expr {$y3 - 5.1}]
set y_outp [expr {$y3 - 5.9}]
set y_outn [expr {$y3 - 6.6}]
set y_vss_under [expr {$y3 - 7.4}]

# Vertical lines outside the rows. Each output runs down its own side between VSS and an NMOS bias line. The lines
# that follow VDD (vpb, vtc, vpbc) stay inside the VSS lines, and only those on the right rise above the input row,
# where the input gate lines come in from the left edge.
set x_vpb 25.0
set x_vtc 26.0
set x_vpbc 27.0
set x_vss 28.0
set x_out 29.0
set x_vbnc 30.0
set x_vbn -30.0
set x_vcm -31.0
set x_vdd 31.0

# CMFB levels under the sinks: gate lines, switches, node tracks, capacitors; the drive logic at the bottom
set y_ra [expr {$y5 - 2.5}]
set y_rb [expr {$y5 - 3.1}]
set y_ca [expr {$y5 - 3.7}]
set y_cmfb [expr {$ysw - 0.9}]
set y_top_node [expr {$ysw - 1.45}]
set y_bot_node [expr {$ysw - 2.0}]
set y_out_cm [expr {$ysw - 2.55}]
set y_vcm_cm [expr {$ysw - 3.1}]
set y_vbn_cm [expr {$ysw - 3.65}]

foreach s {-1 1} side {l r} {
    # ------------------------------------------------------------ input row
    # Input pair common-centroid, ABBA: xp at the outer places, xn at the inner ones. The pair has its own well
    # on tail, and the third column, which held a dummy at each end, now holds that well's spacing and its tap.
    # Four tail units on each side. The input row sits at the top, a row of loads and the VDD tracks away from
    # the output cascodes, so that no input gate or its wiring lies beside outp or outn.
    fet in_n_$side $lvt_p 10 2 [expr {$s * [pcol 1]}] $y1 viagate 100
    fet in_p_$side $lvt_p 10 2 [expr {$s * [pcol 2]}] $y1 viagate 100
    for {set k 4} {$k <= 7} {incr k} {
        fet tail${k}_$side $lvt_p 8 2 [expr {$s * [pcol $k]}] $y1
    }

    # ------------------------------------------------------------ loads, tail cascode, cascodes
    # ld_p and ld_n interdigitated as p n | n p, each cascode below its load in the same order
    fet ld_n_$side $lvt_p 8 2 [expr {$s * [pcol 1]}] $y2
    fet ld_p_$side $lvt_p 8 2 [expr {$s * [pcol 2]}] $y2
    fet bp_p_$side $lvt_p 8 2 [expr {$s * [pcol 3]}] $y2
    # Xtc as two fingers of 8 um by 1 um on each side, the sides mirror images; gates at the bottom
    fet tc0_$side $lvt_p 8 1 [expr {$s * $x_tc0}] $y2 topc 0 botc 1
    fet tc1_$side $lvt_p 8 1 [expr {$s * $x_tc1}] $y2 topc 0 botc 1
    fet pc_n_$side $lvt_p 2 0.5 [expr {$s * $x_pcn}] $y_pc
    fet pc_p_$side $lvt_p 2 0.5 [expr {$s * $x_pcp}] $y_pc
    fet bp_pc_$side $lvt_p 8 2 [expr {$s * [ccol 3]}] $y3
    fet bc_pc_$side $lvt_p 8 2 [expr {$s * [ccol 4]}] $y3
    # Xbc_p on the right, a dummy of its size on the left
    fet bc_p_$side $lvt_p 3 4 [expr {$s * 17.88}] $y3

    # ------------------------------------------------------------ NMOS cascodes and sinks
    # nc_p and nc_n as p n | n p; Xbp_c on the left and Xtnc on the right, then Xtn on the right and a dummy of
    # its size on the left
    fet nc_n_$side $lvt_n 6 4 [expr {$s * 3.1}] $y4
    fet nc_p_$side $lvt_n 6 4 [expr {$s * 8.69}] $y4
    fet bp_c_$side $lvt_n 6 2 [expr {$s * 12.87}] $y4
    fet tn_$side $lvt_n 2 4 [expr {$s * 17.5}] $y4 topc 0 botc 1
    # sinks as p n | n p with the CMFB pair in the middle; Xbp_n on the left, Xbc_n on the right
    fet cm_$side $lvt_n 2 4 [expr {$s * 3.1}] $y5
    fet sk_n_$side $lvt_n 2 4 [expr {$s * 8.4}] $y5
    fet sk_p_$side $lvt_n 2 4 [expr {$s * 13.7}] $y5
    fet sk_b_$side $lvt_n 2 4 [expr {$s * 19.0}] $y5
}

# ---------------------------------------------------------------- core wiring
# Right half written out, the left half is its mirror image. Each PMOS column has an inner stripe (towards the
# axis) and an outer one.
proc in {k} { return [expr {[pcol $k] - 1.145}] }
proc out {k} { return [expr {[pcol $k] + 1.145}] }
proc cin {k} { return [expr {[ccol $k] - 1.145}] }
proc cout {k} { return [expr {[ccol $k] + 1.145}] }

set yt_vdd [expr {$y1 + 2.6}]
set yt_tail [expr {$y1 + 1.3}]
set yt_fp1 [expr {$y1 - 1.3}]
set yt_fn1 [expr {$y1 - 2.6}]
set y_ntap [expr {$y1 + 4.9}]
set y_shield [expr {$y1 + 5.3}]
set y_xp [expr {$y1 + 6.3}]
set y_xn [expr {$y1 + 7.1}]
set y_guard [expr {$y1 + 8.1}]
set y_core [expr {$y1 + 10.1}]
set y_vpb2 [expr {$y2 + 4.9}]
set y_tailc [expr {$y2 + 5.5}]
set y_tm [expr {$y2 + 6.2}]
set y_vtc2 [expr {$y3 + 5.8}]
set y_bcs [expr {$y3 + 5.0}]
set y_jog [expr {$y3 + 4.95}]
set y_vpb3 [expr {$y3 + 1.5}]
set y_vpbc3 [expr {$y3 - 1.5}]
set y_fn4 [expr {$y4 + 1.0}]
set y_fp4 [expr {$y4 - 1.0}]
set y_vpb4 [expr {$y4 + 2.0}]
set y_vbnc [expr {$y4 + 2.6}]
set y_bpd [expr {$y4 - 2.0}]
set y_vss4 [expr {$y4 - 2.6}]
set y_fp5 [expr {$y5 + 0.55}]
set y_fn5 $y5
set y_vss5 [expr {$y5 - 0.55}]
set y_vbn5 [expr {$y5 + 1.8}]
set y_nbot [expr {$y3 - 4.7}]
set y_pbot [expr {$y5 - 1.7}]

# tail cascode stripes: tail on the outer ones, tm on the two middle ones, the first in line with the fifth tail
# column's inner stripe
set x_tc_tail [list [sd $x_tc0 1 -1] [sd $x_tc1 1 1]]
set x_tc_tm [list [sd $x_tc0 1 1] [sd $x_tc1 1 -1]]

foreach s {-1 1} {
    # input row: xn inner, xp outer; fp and fn from the inner and outer stripes
    v1 [expr {$s * [in 1]}] $yt_fp1
    v1 [expr {$s * [out 1]}] $yt_tail
    v1 [expr {$s * [in 2]}] $yt_tail
    v1 [expr {$s * [out 2]}] $yt_fn1
    run [expr {$s * [pcol 2]}] [expr {$y1 + 5.3}] $y_xp $y_xp
    run [expr {$s * [pcol 1]}] [expr {$y1 + 5.3}] $y_xn $y_xn
    # the pair's well tap, on tail, and down to the tail cascode's drains
    tap nsubdiff nsubdiffcont [expr {$s * 8.0 - 0.2}] [expr {$y1 - 4.5}] [expr {$s * 8.0 + 0.2}] [expr {$y1 + 4.5}]
    run [expr {$s * 8.0}] $y_tailc [expr {$y1 + 4.0}] $yt_tail $y_tailc
    foreach y {-3.0 0.0 3.0} { vl [expr {$s * 8.0}] [expr {$y1 + $y}] }

    # tail units: VDD stripes to their track and up to their well tap, tm stripes down to the cascode
    foreach k {4 5 6 7} {
        set x_vdd_stripe [expr {$s * ($k % 2 ? [out $k] : [in $k])}]
        set x_tm_stripe [expr {$s * ($k % 2 ? [in $k] : [out $k])}]
        run $x_vdd_stripe $yt_vdd $y_ntap $yt_vdd
        vl $x_vdd_stripe $y_ntap
        run $x_tm_stripe $y_tm [expr {$y1 - 4.0}] $y_tm
    }
    tap nsubdiff nsubdiffcont [expr {min($s * 10.6, $s * 23.2)}] [expr {$y1 + 4.7}] [expr {max($s * 10.6, $s * 23.2)}] [expr {$y1 + 5.1}]
    track [expr {$s * [in 4]}] [expr {$s * [out 7]}] $yt_vdd
    run [expr {$s * [in 4]}] [expr {$y1 - 4.0}] [expr {$y2 - 3.5}] $y2
    run [expr {$s * [in 6]}] [expr {$y1 - 4.0}] $y_nbot
    vl [expr {$s * [in 6]}] $y_nbot
    # tail units' gate line, out to the vpb line
    rect locali [expr {$s * 11.0}] [expr {$y1 + 4.235}] [expr {$s * 23.75}] [expr {$y1 + 4.405}]
    vl [expr {$s * 23.6}] [expr {$y1 + 4.45}]
    hwire metal1 [expr {$s * 23.6}] [expr {$s * $x_vpb}] [expr {$y1 + 4.45}] 0.3

    # loads: VDD inner for ld_n, outer for ld_p and bp_p; sn and sp down to their cascodes
    v1 [expr {$s * [in 1]}] $y2
    v1 [expr {$s * [out 2]}] $y2
    v1 [expr {$s * [out 3]}] $y2
    run [expr {$s * [out 1]}] $y_pc [expr {$y2 - 4.0}]
    run [expr {$s * [in 2]}] $y_pc [expr {$y2 - 4.0}]
    # bps steps out to its cascode's column between the rows
    run [expr {$s * [in 3]}] $y_jog [expr {$y2 - 4.0}]
    run [expr {$s * [cin 3]}] [expr {$y3 + 4.0}] $y_jog
    hwire metal1 [expr {$s * [in 3]}] [expr {$s * [cin 3]}] $y_jog 0.23
    rect locali [expr {$s * 10.6}] [expr {$y2 + 4.235}] [expr {$s * -10.6}] [expr {$y2 + 4.405}]
    vl [expr {$s * 10.4}] [expr {$y2 + 4.45}]
    vwire metal1 [expr {$s * 10.4}] [expr {$y2 + 4.45}] $y_vpb2 0.29
    v1 [expr {$s * 10.4}] $y_vpb2
    track [expr {$s * 10.4}] [expr {$s * $x_vpb}] $y_vpb2
    # side tap of the load row, under the VDD stripe that comes down from the tail units
    tap nsubdiff nsubdiffcont [expr {$s * [in 4] - 0.2}] [expr {$y2 - 4.0}] [expr {$s * [in 4] + 0.2}] [expr {$y2 + 3.6}]
    foreach y {-3.5 3.0} { vl [expr {$s * [in 4]}] [expr {$y2 + $y}] }

    # tail cascode: drains up to the tail track, sources through the well tap to the tm track, gates down to vtc
    foreach x $x_tc_tail { run [expr {$s * $x}] [expr {$y2 + 4.0}] $y_tailc $y_tailc }
    run [expr {$s * [lindex $x_tc_tm 0]}] [expr {$y2 + 4.0}] $y_tm
    run [expr {$s * [lindex $x_tc_tm 1]}] [expr {$y2 + 4.0}] $y_tm $y_tm
    tap nsubdiff nsubdiffcont [expr {min($s * 13.7, $s * 15.42)}] [expr {$y2 + 4.35}] [expr {max($s * 13.7, $s * 15.42)}] [expr {$y2 + 4.75}]
    foreach x $x_tc_tm { vl [expr {$s * $x}] [expr {$y2 + 4.55}] }
    rect locali [expr {$s * ($x_tc0 - 0.5)}] [expr {$y2 - 4.405}] [expr {$s * ($x_tc1 + 0.5)}] [expr {$y2 - 4.235}]
    vl [expr {$s * 14.56}] [expr {$y2 - 4.45}]
    run [expr {$s * 14.56}] $y_vtc2 [expr {$y2 - 4.45}] $y_vtc2

    # output cascodes: drains straight down into the NMOS cascodes, sources across to their loads and their own
    # well taps
    run [expr {$s * [in 1]}] [expr {$y4 + 3.0}] [expr {$y_pc - 1.0}] $y_outn
    run [expr {$s * [out 2]}] [expr {$y4 + 3.0}] [expr {$y_pc - 1.0}] $y_outp
    hwire metal1 [expr {$s * [sd $x_pcn 0.5 1]}] [expr {$s * [out 1]}] $y_pc 0.23
    hwire metal1 [expr {$s * [in 2]}] [expr {$s * [sd $x_pcp 0.5 -1]}] $y_pc 0.23
    foreach x {2.5 4.9} {
        tap nsubdiff nsubdiffcont [expr {$s * $x - 0.2}] [expr {$y_pc - 1.0}] [expr {$s * $x + 0.2}] [expr {$y_pc + 1.0}]
        vl [expr {$s * $x}] $y_pc
    }
    # bias copies: bp_pc's drain out to the vpb line, bc_pc's drain up to the gate line, its source to bcs
    v1 [expr {$s * [cout 3]}] $y_vpb3
    track [expr {$s * [cout 3]}] [expr {$s * $x_vpb}] $y_vpb3
    run [expr {$s * [cin 4]}] [expr {$y3 + 3.5}] [expr {$y3 + 4.45}]
    vl [expr {$s * [cin 4]}] [expr {$y3 + 4.45}]
    run [expr {$s * [cout 4]}] [expr {$y3 + 4.0}] $y_bcs $y_bcs
}
# input gate lines to the left edge
# xp and xn run the same length between two VSS lines the same distance away: a guard under the VDD strap above and
# a shield over the input gates below. With one of them nearer a supply, a coherent supply ripple left a net
# charge on the integrator's summing nodes each cycle. No line that follows VDD crosses them: the tail units' VDD
# stripes rise to the strap on the right only, beyond the gate lines' end.
hwire metal2 -$xedge [expr {[pcol 2] + 0.16}] $y_xp 0.3
hwire metal2 -$xedge [expr {[pcol 2] + 0.16}] $y_xn 0.3
hwire metal2 -$xedge $x_vss $y_shield 0.4
hwire metal2 -$xedge $x_vss $y_guard 0.4
foreach x [list [out 5] [in 6] [out 7]] { run $x $y_ntap $y_core $y_core }
# input row tracks
track -8.0 8.0 $yt_tail
track -[in 1] [in 1] $yt_fp1
track -[out 2] [out 2] $yt_fn1
# between the input and load rows: tm joined across the axis, tail out to each cascode and on the left down to Xct0
track -[in 7] [in 7] $y_tm
foreach s {-1 1} { track [expr {$s * 8.0}] [expr {$s * [lindex $x_tc_tail 1]}] $y_tailc }
# load row: VDD, and the load-cascode nodes joined across the axis
track -[in 4] [in 4] $y2
foreach s {-1 1} {
    v1 [expr {$s * [out 1]}] [expr {$y2 - 1.3}]
    v1 [expr {$s * [in 2]}] [expr {$y2 - 2.1}]
    v1 [expr {$s * [in 3]}] [expr {$y2 - 2.9}]
}
track -[out 1] [out 1] [expr {$y2 - 1.3}]
track -[in 2] [in 2] [expr {$y2 - 2.1}]
track -[in 3] [in 3] [expr {$y2 - 2.9}]
# between the load and cascode rows: vtc across to both cascode gate lines, and bcs
track -14.56 $x_vtc $y_vtc2
track -[cout 4] 15.735 $y_bcs
# cascode row: vpbc out to the right, the left bias copy's drain joins it through the gate line
v1 [cin 4] $y_vpbc3
track [cin 4] $x_vpbc $y_vpbc3
rect locali -14.6 [expr {$y3 + 4.235}] 18.03 [expr {$y3 + 4.405}]
# Xbc_p: source to VDD, drain to bcs, gate up to the vpbc line
run 15.735 [expr {$y3 + 1.5}] $y_bcs $y_bcs
hwire metal1 [in 6] 20.025 $y3 0.23
rect locali 17.73 [expr {$y3 + 1.905}] 18.03 [expr {$y3 + 4.235}]
# its dummy, every terminal on VDD
hwire metal1 -20.025 -15.735 $y3 0.23
vl -17.88 [expr {$y3 + 1.82}]
vwire metal1 -17.88 $y3 [expr {$y3 + 1.82}] 0.23

# fold nodes, down the axis
vwire metal1 -0.4 $y_fp5 $yt_fp1 0.3
vwire metal1 0.4 $y_fn5 $yt_fn1 0.3
v1 -0.4 $yt_fp1
v1 0.4 $yt_fn1

# NMOS cascodes: inner stripes are the outputs from above, outer ones the fold nodes
foreach s {-1 1} {
    v1 [expr {$s * 5.245}] $y_fn4
    v1 [expr {$s * 10.835}] $y_fp4
}
track -5.245 5.245 $y_fn4
track -10.835 10.835 $y_fp4
v1 -0.4 $y_fp4
v1 0.4 $y_fn4
# the gate line leaves at Xtnc, so that vbnc stays out of the channel
rect locali -13.87 [expr {$y4 + 3.19}] 13.87 [expr {$y4 + 3.36}]
vl 12.87 [expr {$y4 + 3.35}]
run 12.87 $y_vbnc [expr {$y4 + 3.35}] $y_vbnc
track 12.87 $x_vbnc $y_vbnc
# Xbp_c: drain to vpb, source down to Xbp_n; Xtnc the same on the right, drain to vtc, source to Xtn. The drains
# are the outer stripes: an inner one faces the NMOS cascode's fold-node stripe, and as vpb or vtc it gave fp
# 1.1 fF more from lines that follow VDD than fn has, which each supply edge put into the outputs as a differential
# kick.
v1 -14.015 $y_vpb4
track -14.015 -$x_vpb $y_vpb4
v1 14.015 $y_vpb4
track 14.015 $x_vtc $y_vpb4
v1 -11.725 $y_bpd
track -11.725 -16.855 $y_bpd
v1 11.725 $y_bpd
run 15.355 $y4 $y_bpd $y_bpd
track 11.725 15.355 $y_bpd
# Xtn: gate down to vbn, source to VSS
vl 17.5 [expr {$y4 - 1.45}]
run 17.5 $y_vbn5 [expr {$y4 - 1.45}] $y_vbn5
run 19.645 $y_vss4 [expr {$y4 - 1.0}] $y_vss4
track 19.645 $x_vss $y_vss4
# its dummy, every terminal on VSS
vl -17.5 [expr {$y4 - 1.45}]
hwire metal1 -19.645 -15.355 [expr {$y4 - 1.45}] 0.23
run -15.355 [expr {$y4 - 1.45}] [expr {$y4 - 1.0}]
run -19.645 $y_vss4 [expr {$y4 - 1.0}] $y_vss4
track -19.645 -$x_vss $y_vss4

# sinks: sources on VSS and down to the tap strip below, drains on the fold nodes
foreach s {-1 1} {
    foreach x {5.245 10.545 15.845 21.145} {
        run [expr {$s * $x}] [expr {$y5 + 1.0}] $y_pbot $y_vss5
        vl [expr {$s * $x}] $y_pbot
    }
    v1 [expr {$s * 6.255}] $y_fn5
    v1 [expr {$s * 11.555}] $y_fp5
    # CMFB gate line, taken down on both sides
    vl [expr {$s * 3.1}] [expr {$y5 + 1.45}]
    # vbn gate lines
    rect locali [expr {$s * 6.4}] [expr {$y5 + 1.19}] [expr {$s * 21.85}] [expr {$y5 + 1.36}]
    vl [expr {$s * 21.7}] [expr {$y5 + 1.45}]
    vwire metal1 [expr {$s * 21.7}] [expr {$y5 + 1.45}] $y_vbn5 0.29
    v1 [expr {$s * 21.7}] $y_vbn5
}
v1 -0.955 $y_fp5
v1 0.955 $y_fn5
v1 -0.4 $y_fp5
v1 0.4 $y_fn5
track -11.555 11.555 $y_fp5
track -6.255 6.255 $y_fn5
track -$x_vss $x_vss $y_vss5
rect locali -5.1 [expr {$y5 + 1.19}] 5.1 [expr {$y5 + 1.36}]
track $x_vbn 21.7 $y_vbn5
# Xbp_n drain up to bpd, Xbc_n drain up to vpbc
run -16.855 [expr {$y5 + 1.0}] $y_bpd $y_bpd
run 16.855 [expr {$y5 + 1.0}] $y_bpd $y_bpd
track 16.855 $x_vpbc $y_bpd

# ---------------------------------------------------------------- capacitors from vtc, vpbc and vpb to VDD, on top
# Four rows of four low-Vt PMOS, 10 x 10 um, in one VDD well over the core's VDD strap: sources, drains and well
# to VDD, the gates along the bottom of each row and out to their lines on the right. vpb has the top two rows.
# Xtr runs under the rows, and Xtd stands beside the vtc row in a well of its own on tr.
set y_tr [expr {$y_core + 1.0}]
set x_tr -26.6
set y_row0 [expr {$y_tr + 7.5}]
set x_line(vtc) $x_vtc
set x_line(vpbc) $x_vpbc
set x_line(vpb) $x_vpb
set x_line(vpb_upper) $x_vpb
foreach net {vtc vpbc vpb vpb_upper} k {0 1 2 3} {
    set yr [expr {$y_row0 + 12.0 * $k}]
    set y_gate($net) [expr {$yr - 5.45}]
    place dc_$net $lvt_p -20.905 [expr {$yr - 5.5}] w 10 l 10 nf 4 guard 0 topc 0 botc 1 viagate 0
    rect locali -20.435 [expr {$yr - 5.405}] 20.435 [expr {$yr - 5.235}]
    foreach x {-5.145 5.145} {
        vl $x $y_gate($net)
        v1 $x $y_gate($net)
    }
    track [expr {$net eq "vtc" ? -22.955 : -5.145}] $x_line($net) $y_gate($net)
    tap nsubdiff nsubdiffcont -20.8 [expr {$yr + 5.5}] 20.8 [expr {$yr + 5.9}]
    foreach x {-10.29 0.0 10.29} {
        run $x [expr {$yr + 5.0}] [expr {$yr + 5.7}]
        vl $x [expr {$yr + 5.7}]
    }
    # the outer stripes run on through every row as the VDD columns
    foreach x {-20.58 20.58} {
        vl $x [expr {$yr + 5.7}]
        if {$k < 3} { run $x [expr {$yr + 5.0}] [expr {$yr + 7.0}] }
    }
}
set ytop [expr {$y_row0 + 36.0 + 7.1}]
foreach x {-20.58 -10.29 0.0 10.29 20.58} { run $x [expr {$y_row0 + 41.0}] [expr {$ytop - 0.5}] [expr {$ytop - 0.5}] }
# the bottom row down to the core's strap, across Xtr's body
foreach x {-10.29 0.0 10.29} { run $x $y_core [expr {$y_row0 - 5.0}] $y_core }
rect nwell -21.3 [expr {$y_row0 - 5.5}] 21.3 [expr {$ytop - 0.9}]

# Xtr, two segments of 45 um turned to lie along the rows: joined at the right, VDD and tr at the left ends
place Xtr sky130_fd_pr__res_high_po_0p35 $x_tr $y_tr w 0.35 l 45 nx 2 guard 0
select cell Xtr
clockwise 90
rect metal1 [expr {$x_tr + 47.025}] [expr {$y_tr + 0.05}] [expr {$x_tr + 49.13}] [expr {$y_tr + 1.13}]
vwire metal1 -25.5 $y_core [expr {$y_tr + 0.3}] 0.23
v1 -25.5 $y_core

# Xtd, the diode: gate to its inner stripe (vtc), which drops to the vtc gate line; source and well tap to tr
set x_td -23.6
set y_td $y_row0
fet td $lvt_p 8 1 $x_td $y_td
vl $x_td [expr {$y_td + 4.45}]
hwire metal1 $x_td -22.955 [expr {$y_td + 4.45}] 0.23
run -22.955 $y_gate(vtc) [expr {$y_td + 4.45}] $y_gate(vtc)
tap nsubdiff nsubdiffcont -24.4 [expr {$y_td - 4.75}] -23.3 [expr {$y_td - 4.35}]
run -24.245 [expr {$y_tr + 1.005}] [expr {$y_td - 4.0}]
vl -24.245 [expr {$y_td - 4.55}]
hwire metal1 -25.0 -24.13 [expr {$y_tr + 1.005}] 0.25
rect nwell -24.6 [expr {$y_td - 4.95}] -22.6 [expr {$y_td + 4.5}]

# ---------------------------------------------------------------- channel and side lines
hwire metal2 -$xedge $xedge $y_outp 0.3
hwire metal2 -$xedge $xedge $y_outn 0.3
hwire metal2 -$x_vss $x_vss $y_vss_channel 0.6
hwire metal2 -$x_vss $x_vss $y_vss_under 0.6
# VSS between each outp drain stripe and the bias copy's bps stripe, which follows VDD
foreach s {-1 1} {
    run [expr {$s * 7.8}] $y_vss_channel [expr {$y3 + 4.0}] $y_vss_channel
}
foreach s {-1 1} {
    # VSS up each side from the logic's VSS line to the guard over the input gate lines
    vwire metal1 [expr {$s * $x_vss}] $y_vss_logic $y_guard 0.3
    foreach y [list $y_vss_logic $y_vss4 $y_vss5 $y_vss_under $y_vss_channel $y_shield $y_guard] { v1 [expr {$s * $x_vss}] $y }
}
# vpb: on the left from Xbp_c up to the tail units' gates, on the right from the cascode row up to its capacitors
vwire metal1 -$x_vpb $y_vpb4 [expr {$y1 + 4.6}] 0.3
foreach y [list $y_vpb4 $y_vpb3 $y_vpb2] { v1 -$x_vpb $y }
vwire metal1 $x_vpb $y_vpb3 $y_gate(vpb_upper) 0.3
foreach y [list $y_vpb3 $y_vpb2 $y_gate(vpb) $y_gate(vpb_upper)] { v1 $x_vpb $y }
vwire metal1 $x_vtc $y_vpb4 $y_gate(vtc) 0.3
foreach y [list $y_vpb4 $y_vtc2 $y_gate(vtc)] { v1 $x_vtc $y }
vwire metal1 $x_vpbc $y_bpd $y_gate(vpbc) 0.3
foreach y [list $y_bpd $y_vpbc3 $y_gate(vpbc)] { v1 $x_vpbc $y }
vwire metal1 -$x_out $y_out_cm $y_outp 0.3
v1 -$x_out $y_outp
vwire metal1 $x_out $y_out_cm $y_outn 0.3
v1 $x_out $y_outn
# vbnc and vbn both start at the CMFB's lowest level, so that each output's side line has the same neighbours and
# neither faces the VDD line outside them
vwire metal1 $x_vbnc $y_vbn_cm $ytop 0.3
v1 $x_vbnc $y_vbnc
vwire metal1 $x_vbn $y_vbn_cm $ytop 0.3
v1 $x_vbn $y_vbn5
vwire metal1 $x_vcm $y_vcm_cm $ytop 0.3

# ---------------------------------------------------------------- common-mode feedback
# Each side holds its output's two banks: bank a inner, bank b outer, the left side the mirror image of the right.
# Every switch has its capacitor node on the inner stripe and its driving node on the outer one.
set nsw sky130_fd_pr__nfet_01v8
set switches {
    cab ca sab cmfb
    rab ra sab vbn
    rat ra sat vcm
    cat ca sat out
    cbb ra sbb cmfb
    rbb rb sbb vbn
    rbt rb sbt vcm
    cbt ra sbt out
}
array set level [list cmfb $y_cmfb sat $y_top_node sbt $y_top_node sab $y_bot_node sbb $y_bot_node \
                     out $y_out_cm vcm $y_vcm_cm vbn $y_vbn_cm ra $y_ra rb $y_rb ca $y_ca]
foreach s {-1 1} side {p n} {
    set i 0
    foreach {name gate node drive} $switches {
        set x [expr {$s * (5.0 + 1.9 * $i)}]
        fet ${name}_$side $nsw 0.5 0.15 $x $ysw viagate 100
        run $x [expr {$ysw + 0.525}] $level($gate) $level($gate)
        set xi [expr {$x - $s * 0.22}]
        set xo [expr {$x + $s * 0.22}]
        run $xi [expr {$ysw - 0.25}] $level($node) $level($node)
        run $xo [expr {$ysw - 0.25}] $level($drive) $level($drive)
        lappend span($side,$gate) $x
        lappend span($side,$node) $xi
        lappend span($side,$drive) $xo
        incr i
    }
    # CMFB gate line down from the sinks
    vwire metal1 [expr {$s * 3.1}] $y_cmfb [expr {$y5 + 1.45}] 0.3
    v1 [expr {$s * 3.1}] $y_cmfb
    lappend span($side,cmfb) [expr {$s * 3.1}]

    # Capacitors, 5 x 5 um: the top plate (m4) up through an m3 island, the bottom plate (m3) straight up. The
    # island and the other capacitor keep the kit's 1.34 um from each MIM.
    foreach bank {a b} xc {7.6 15.7} top {sat sbt} bottom {sab sbb} {
        set cx [expr {$s * $xc}]
        place cs${bank}_$side sky130_fd_pr__cap_mim_m3_1 [expr {$cx - 3.43}] [expr {$ycap - 2.7}] w 5 l 5
        if {$s < 0} { select cell cs${bank}_$side; sideways }
        set xt [expr {$cx - $s * 1.0}]
        vwire metal4 $xt [expr {$ycap + 2.0}] [expr {$ycap + 4.3}] 0.6
        v3 $xt [expr {$ycap + 4.1}]
        vwire metal3 $xt [expr {$ycap + 3.9}] $level($top) 0.4
        v2 $xt $level($top)
        lappend span($side,$top) $xt
        set xb [expr {$cx + $s * 2.35}]
        vwire metal3 $xb [expr {$ycap + 2.5}] $level($bottom) 0.4
        v2 $xb $level($bottom)
        lappend span($side,$bottom) $xb
    }
    lappend span($side,out) [expr {$s * $x_out}]
    foreach net {cmfb sat sbt sab sbb out} {
        set xs [lsort -real $span($side,$net)]
        track [lindex $xs 0] [lindex $xs end] $level($net)
    }
    foreach net {vcm vbn ra rb ca} { lappend span($net) {*}$span($side,$net) }
}
v1 -$x_out $y_out_cm
v1 $x_out $y_out_cm
v1 $x_vcm $y_vcm_cm
v1 $x_vbn $y_vbn_cm
lappend span(vcm) $x_vcm
lappend span(vbn) $x_vbn

# ---------------------------------------------------------------- bank drive logic
# ra = p1 & !p2, rb = p2 & !p1, ca = !(p1 | ra), from two inverters and three NOR gates. Each column is a PMOS
# over an NMOS; their gates meet on li in the gap, where the gate nets and the outputs run on metal2. The PMOS
# sources and their well are on vdl, the filtered supply from Xrl and Xcl below.
set hvt_p sky130_fd_pr__pfet_01v8_hvt
# column: x, gate, PMOS left and right, NMOS left and right
set columns {
    ia -8.5 p1  p1b vdl  p1b VSS
    ib -6.5 p2  vdl p2b  VSS p2b
    ra0 -4.5 p1b vdl ram VSS ra
    ra1 -2.5 p2  ram ra  VSS ra
    ca0 2.5 p1  vdl cam  VSS ca
    ca1 4.5 ra  cam ca   VSS ca
    rb0 6.5 p2b vdl rbm  VSS rb
    rb1 8.5 p1  rbm rb   VSS rb
}
set y_vdd_logic [expr {$ylp + 1.3}]
set y_tap_logic 0.6
array set gap {rb 2.5 ca 3.05 ra 3.6 p1b 4.15 p2b 4.7 p1 5.25 p2 5.8}
array set vertical {ra -0.8 ca 0.0 rb 0.8}
foreach {name x gate pl pr nl nr} $columns {
    fet ${name}_p $hvt_p 0.84 0.15 $x $ylp topc 0 botc 1
    fet ${name}_n $nsw 0.42 0.15 $x $yln
    rect locali [expr {$x - 0.085}] [expr {$yln + 0.4}] [expr {$x + 0.085}] [expr {$ylp - 0.655}]
    set xg [expr {$x + ($name eq "ia" ? 0.65 : -0.65)}]
    rect locali [expr {min($x, $xg) - 0.085}] [expr {$gap($gate) - 0.085}] [expr {max($x, $xg) + 0.085}] [expr {$gap($gate) + 0.085}]
    vl $xg $gap($gate)
    v1 $xg $gap($gate)
    lappend lspan($gate) $xg
    foreach side {-1 1} pnet [list $pl $pr] nnet [list $nl $nr] {
        set xs [sd $x 0.15 $side]
        if {$pnet eq "vdl"} {
            run $xs [expr {$ylp + 0.42}] $y_vdd_logic
            vl $xs $y_vdd_logic
            v1 $xs $y_vdd_logic
        }
        if {$nnet eq "VSS"} {
            run $xs [expr {$yln - 0.21}] $y_vss_logic $y_vss_logic
            vl $xs $y_tap_logic
        }
        if {[info exists gap($nnet)]} {
            if {$pnet eq $nnet} {
                run $xs [expr {$yln + 0.21}] [expr {$ylp - 0.42}] $gap($nnet)
            } else {
                run $xs [expr {$yln + 0.21}] $gap($nnet) $gap($nnet)
            }
            lappend lspan($nnet) $xs
        }
    }
}
# series nodes of the NOR gates, bridged over the PMOS row
foreach {xa xb} {-4.28 -2.72 2.72 4.28 6.72 8.28} {
    run $xa [expr {$ylp + 0.42}] [expr {$ylp + 0.8}]
    run $xb [expr {$ylp + 0.42}] [expr {$ylp + 0.8}]
    hwire metal1 [expr {$xa - 0.115}] [expr {$xb + 0.115}] [expr {$ylp + 0.8}] 0.23
}
# outputs up the axis to the switch gate lines
foreach net {ra ca rb} {
    set x $vertical($net)
    run $x $gap($net) $level($net) $gap($net) $level($net)
    lappend lspan($net) $x
    lappend span($net) $x
}
lappend lspan(p1) -9.7
lappend lspan(p2) 9.7
foreach net {rb ca ra p1b p2b p1 p2} {
    set xs [lsort -real $lspan($net)]
    track [lindex $xs 0] [lindex $xs end] $gap($net)
}
foreach net {vcm vbn ra rb ca} {
    set xs [lsort -real $span($net)]
    track [lindex $xs 0] [lindex $xs end] $level($net)
}
# p1 and p2 leave by the bottom edge between the two capacitors below
foreach s {-1 1} net {p1 p2} {
    run [expr {$s * 9.7}] -1.2 $gap($net) -1.2 $gap($net)
    hwire metal2 [expr {$s * 9.7}] [expr {$s * 0.6}] -1.2 0.3
    run [expr {$s * 0.6}] [expr {$ybot + 0.045}] -1.2 -1.2
}
# well and taps of the logic
rect nwell -11.2 [expr {$ylp - 1.15}] 11.2 [expr {$y_vdd_logic + 0.4}]
tap nsubdiff nsubdiffcont -11.0 [expr {$y_vdd_logic - 0.2}] 11.0 [expr {$y_vdd_logic + 0.2}]
tap psubdiff psubdiffcont -11.0 [expr {$y_tap_logic - 0.2}] 11.0 [expr {$y_tap_logic + 0.2}]

# ---------------------------------------------------------------- wells and taps of the core
# One VDD well with islands cut out of it, each 1.3 um clear: the input pair's on tail, the output cascodes' on sn
# (across the axis) and sp (one a side), and the tail cascode's on tm (one a side).
rect nwell -24.2 [expr {$y3 - 5.2}] 24.2 [expr {$y1 + 5.3}]
box [um -10.2] [um [expr {$y1 - 6.7}]] [um 10.2] [um [expr {$y1 + 7.2}]]
erase nwell
box [um -8.35] [um [expr {$y3 - 5.3}]] [um 8.35] [um [expr {$y3 + 6.2}]]
erase nwell
foreach s {-1 1} {
    box [um [expr {min($s * 11.27, $s * 17.85)}]] [um [expr {$y2 - 5.77}]] [um [expr {max($s * 11.27, $s * 17.85)}]] [um [expr {$y2 + 6.22}]]
    erase nwell
}
rect nwell -8.9 [expr {$y1 - 5.4}] 8.9 [expr {$y1 + 5.6}]
# sn's island spans the axis and sp's two sit one a side. Each island's junction to the substrate is a capacitance
# from a node that follows VDD to VSS, whose charge at each supply edge the output cascode takes from its output,
# so sp's islands reach 0.65 um lower to give sp the same 2.17 fF to VSS as sn (extracted).
rect nwell -2.88 [expr {$y_pc - 1.31}] 2.88 [expr {$y_pc + 1.5}]
foreach s {-1 1} {
    rect nwell [expr {$s * 4.52}] [expr {$y_pc - 1.96}] [expr {$s * 6.87}] [expr {$y_pc + 1.5}]
    rect nwell [expr {$s * 12.54}] [expr {$y2 - 4.5}] [expr {$s * 16.58}] [expr {$y2 + 4.95}]
}
foreach {xa xb} {-22.8 -11.5 11.5 22.8} {
    tap nsubdiff nsubdiffcont $xa [expr {$y3 - 4.9}] $xb [expr {$y3 - 4.5}]
}
tap psubdiff psubdiffcont -22.8 [expr {$y5 - 1.9}] 22.8 [expr {$y5 - 1.5}]

# ---------------------------------------------------------------- capacitors and the vdl filter, under the logic
# Xct0 (tail) on the left, a 20 um MIM with tail on its bottom plate, and Xcl (vdl) on the right, an NMOS
# capacitor 20 um wide with source, drain and ring on VSS; the two segments of Xrl beside Xcl, VDD in from the
# right edge's VDD line and vdl up to the logic's supply track, which Xcl's gate joins.
set y_cap_bot -25.0
set x_ct -25.5
place Xct0 sky130_fd_pr__cap_mim_m3_1 $x_ct $y_cap_bot w 20 l 20
# top plate out to the left, 1.34 um clear of the bottom plate, and down to metal1 and up to the VSS line
set x_ct_land [expr {$x_ct - 1.64}]
set y_ct_exit [expr {$y_cap_bot + 10.0}]
rect metal4 [expr {$x_ct_land - 0.2}] [expr {$y_ct_exit - 0.25}] [expr {$x_ct + 0.8}] [expr {$y_ct_exit + 0.25}]
v3 $x_ct_land $y_ct_exit
v2 $x_ct_land $y_ct_exit
sq metal3 $x_ct_land $y_ct_exit 0.6
run $x_ct_land $y_ct_exit $y_vss_logic $y_ct_exit $y_vss_logic
foreach name {Xcl} x {4.1} l {17} {
    place $name sky130_fd_pr__nfet_01v8 $x $y_cap_bot w 20 l $l topc 0
    rect metal1 [expr {$x + 0.455}] [expr {$y_cap_bot + 20.7}] [expr {$x + $l + 0.975}] [expr {$y_cap_bot + 21.45}]
    foreach dx {2.0 6.0 10.0 14.0} { vl [expr {$x + $dx}] [expr {$y_cap_bot + 21.26}] }
    set x_gate($name) [expr {$x + $l / 2.0 + 0.7}]
    # up to the logic's VSS line; no wire crosses a capacitor, whose gate contact is on metal1
    foreach dx {4.0 17.0} {
        run [expr {$x + $dx}] [expr {$y_cap_bot + 21.0}] $y_vss_logic $y_vss_logic
    }
    vwire metal1 $x_gate($name) [expr {$y_cap_bot - 0.3}] [expr {$y_cap_bot + 0.5}] 0.29
    v1 $x_gate($name) [expr {$y_cap_bot - 0.3}]
}
set y_res -25.3
foreach name {Xrl0 Xrl1} x {23.4 25.9} {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y_res l 20
    vl $x $y_res
    vwire metal1 $x [expr {$ybot + 0.5}] $y_res 0.29
    v1 $x [expr {$ybot + 0.5}]
    v1 [expr {$x + 0.74}] [expr {$y_res + 1.0}]
}
hwire metal2 24.14 26.64 [expr {$y_res + 1.0}] 0.32
set y_rtop [expr {$y_res + 24.3}]
v1 24.14 $y_rtop
hwire metal2 24.14 $x_vdd $y_rtop 0.32
vwire metal1 $x_vdd $y_rtop $y_core 0.3
v1 $x_vdd $y_rtop
v1 $x_vdd $y_core
# vdl reaches the logic low, 13 um under the CMFB's outn track, which a track at the logic's supply level would face
set y_vdd_logic [expr {$ylp + 1.3}]
set y_vdl 3.5
set x_vdl 22.95
run 26.64 $y_rtop $y_vdl $y_vdl
hwire metal2 $x_gate(Xcl) $x_vdl [expr {$y_cap_bot - 0.3}] 0.32
run $x_vdl [expr {$y_cap_bot - 0.3}] $y_vdl [expr {$y_cap_bot - 0.3}] $y_vdl
track 11.5 26.64 $y_vdl
run 11.5 $y_vdl $y_vdd_logic $y_vdl $y_vdd_logic
track -11.0 11.5 $y_vdd_logic
# tail from its track on the left down on metal3 into Xct0's bottom plate
set x_cap_line 24.2
track -$x_cap_line -8.0 $y_tailc
v2 -$x_cap_line $y_tailc
vwire metal3 -$x_cap_line [expr {$y_cap_bot + 15.0}] $y_tailc 0.4

# ---------------------------------------------------------------- straps
hwire metal2 -$xedge $xedge [expr {$ytop - 0.5}] 1.0
hwire metal2 -$xedge $xedge $y_core 1.0
hwire metal2 -$xedge $xedge [expr {$ybot + 0.5}] 1.0
# the logic's VSS line across the old bottom edge, tied to the bottom strap beside the capacitors
hwire metal2 -$xedge $xedge $y_vss_logic 1.0
foreach x {-27.8 -2.8 2.8} { run $x [expr {$ybot + 0.5}] $y_vss_logic [expr {$ybot + 0.5}] $y_vss_logic }

# ---------------------------------------------------------------- pins and probed nets
# the sampler on the left, the comparator on the right, the bias above and the clock generator below
pin VDD metal2 0 [expr {$ytop - 0.5}] 1.0
pin VSS metal2 0 [expr {$ybot + 0.5}] 1.0
foreach name {xp xn outp outn} { pin $name metal2 [expr {0.2 - $xedge}] [set y_$name] }
foreach name {outp outn} { pin $name metal2 [expr {$xedge - 0.2}] [set y_$name] }
pin vbn metal1 $x_vbn [expr {$ytop - 0.2}]
pin vcm metal1 $x_vcm [expr {$ytop - 0.2}]
pin vbnc metal1 $x_vbnc [expr {$ytop - 0.2}]
pin p1 metal1 -0.6 [expr {$ybot + 0.2}]
pin p2 metal1 0.6 [expr {$ybot + 0.2}]
foreach s {-1 1} side {p n} {
    text sat_$side metal2 [expr {$s * 9.5}] $y_top_node
    text sab_$side metal2 [expr {$s * 5.5}] $y_bot_node
    text sbt_$side metal2 [expr {$s * 17.0}] $y_top_node
    text sbb_$side metal2 [expr {$s * 13.3}] $y_bot_node
}
text cmfb metal2 -4.0 $y_cmfb
foreach {net x y} [list fp 0 $yt_fp1 fn 0 $yt_fn1 tail 0 $yt_tail tm 0 $y_tm vtc 0 $y_vtc2 bcs 0 $y_bcs \
                       vpb 20.0 $y_vpb3 vpbc 20.0 $y_vpbc3 ra 0 $y_ra rb 0 $y_rb ca 0 $y_ca vdl 15.0 $y_vdl \
                       rl 25.4 [expr {$y_res + 1.0}]] {
    text $net metal2 $x $y
}
text sp metal1 [in 2] [expr {$y3 + 4.2}]
text sn metal1 [out 1] [expr {$y3 + 4.2}]
text tnd metal1 14.7 $y4
text tr metal1 -24.245 [expr {$y_tr + 3.0}]
text trm metal1 [expr {$x_tr + 48.0}] [expr {$y_tr + 0.6}]

write_gds pintherm_ota
quit -noprompt
