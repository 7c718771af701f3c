* pintherm clock generator: phase order, gaps and d gating
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/pintherm_clockgen.spice
.include ../analog/pintherm_comparator.spice
.param vdd=1.8

* the clock generator has a supply of its own so that its current can be read
Vcg vdd_cg 0 {vdd}
Vdd vdd 0 {vdd}

* clock, and d and swap as the comparator and the controller move them
* d moves 10 ns after clk rise (strobe), drops 0.3 ns after clk rise in cycle 2 (force0, phi2d still high), and
* pulses low during phi2d of cycle 3. swap moves 0.3 ns after clk rise.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Vd d_src 0 pwl(0 0 1.51u 0 1.5102u {vdd} 2.5003u {vdd} 2.5005u 0 3.51u 0 3.5102u {vdd}
+ 4.2u {vdd} 4.2002u 0 4.3u 0 4.3002u {vdd} 4.51u {vdd} 4.5102u 0 5.51u 0 5.5102u {vdd})
Vswap swap_src 0 pwl(0 0 2.5003u 0 2.5005u {vdd} 4.5003u {vdd} 4.5005u 0 5.5003u 0 5.5005u {vdd})
Xb_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
Xb_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xb_swap swap_src 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

Xdut vdd_cg 0 vdd clk d swap p1 p2 p1da p1dx dl p2a p2v strobe pintherm_clockgen

* loads: integrator phases, sampler drivers, and the comparator on the strobe
Cl_p1 p1 0 50f
Cl_p2 p2 0 50f
Cl_p1da p1da 0 5f
Cl_p1dx p1dx 0 5f
Cl_dl dl 0 5f
Cl_p2a p2a 0 5f
Cl_p2v p2v 0 5f
Vcm cm 0 0.6
Vdm dm 0 pulse(0.599 0.601 0.2u 1n 1n 1u 2u)
Xcmp vdd 0 dm cm strobe 0 dcmp dcmpb pintherm_comparator
Cl_dcmp dcmp 0 5f

* probes: first on and last off of the gated phases
Bp2g p2g 0 v = max(v(p2a), v(p2v))
Bp1g p1g 0 v = max(v(p1da), v(p1dx))

.option num_threads=1
* Steps may grow to 1 ns between edges. The gaps move by less than 20 ps and the run is 20 times shorter.
.tran 20p 7u 0 1n

.control
set num_threads=1
save v(clk) v(p1) v(p2) v(dl) v(p1da) v(p1dx) v(p2a) v(p2v) v(strobe) v(p1g) v(p2g) v(dcmp) i(vcg) v(vdd)
run

meas tran vdd_run find v(vdd) at=0.1u
let lo = 0.1*vdd_run
let hi = 0.9*vdd_run
let half = 0.5*vdd_run

* clk rise: cycles at 2.5 us (last phi2 was p2v) and 5.5 us (last phi2 was p2a). A phase is off once it falls
* below 10 % of VDD and on once it rises above 10 %.
meas tran r2_off_a when v(p2)=lo fall=1 td=2.4u
meas tran r2g_off_a when v(p2g)=lo fall=1 td=2.4u
meas tran rs_on_a when v(strobe)=half rise=1 td=2.4u
meas tran rs_lo_a when v(strobe)=lo rise=1 td=2.4u
meas tran r1_on_a when v(p1)=lo rise=1 td=2.4u
meas tran r1g_on_a when v(p1g)=lo rise=1 td=2.4u
meas tran rd_a when v(dcmp)=half cross=1 td=2.4u
meas tran r2_off_b when v(p2)=lo fall=1 td=5.4u
meas tran r2g_off_b when v(p2g)=lo fall=1 td=5.4u
meas tran rs_on_b when v(strobe)=half rise=1 td=5.4u
meas tran rs_lo_b when v(strobe)=lo rise=1 td=5.4u
meas tran r1_on_b when v(p1)=lo rise=1 td=5.4u
meas tran r1g_on_b when v(p1g)=lo rise=1 td=5.4u

* clk fall: cycles at 3.0 us and 6.0 us
meas tran fc_a when v(clk)=half fall=1 td=2.9u
meas tran f1_off_a when v(p1)=lo fall=1 td=2.9u
meas tran f1g_off_a when v(p1g)=lo fall=1 td=2.9u
meas tran fs_off_a when v(strobe)=lo fall=1 td=2.9u
meas tran f2_on_a when v(p2)=lo rise=1 td=2.9u
meas tran f2g_on_a when v(p2g)=lo rise=1 td=2.9u
meas tran fc_b when v(clk)=half fall=1 td=5.9u
meas tran f1_off_b when v(p1)=lo fall=1 td=5.9u
meas tran f1g_off_b when v(p1g)=lo fall=1 td=5.9u
meas tran fs_off_b when v(strobe)=lo fall=1 td=5.9u
meas tran f2_on_b when v(p2)=lo rise=1 td=5.9u
meas tran f2g_on_b when v(p2g)=lo rise=1 td=5.9u

let gap_p2_p2d_ns = 1e9*min(r2g_off_a - r2_off_a, r2g_off_b - r2_off_b)
let gap_p2d_strobe_ns = 1e9*min(rs_lo_a - r2g_off_a, rs_lo_b - r2g_off_b)
let gap_strobe_p1_ns = 1e9*min(r1_on_a - rs_on_a, r1_on_b - rs_on_b)
let gap_p2_p1_ns = 1e9*min(r1_on_a - r2_off_a, r1_on_b - r2_off_b)
let gap_p1_p1d_ns = 1e9*min(r1g_on_a - r1_on_a, r1g_on_b - r1_on_b)
let gap_p1_p1d_fall_ns = 1e9*min(f1g_off_a - f1_off_a, f1g_off_b - f1_off_b)
let gap_p1d_p2_ns = 1e9*min(f2_on_a - f1g_off_a, f2_on_b - f1g_off_b)
let gap_p1_p2_ns = 1e9*min(f2_on_a - f1_off_a, f2_on_b - f1_off_b)
let gap_p2_p2d_rise_ns = 1e9*min(f2g_on_a - f2_on_a, f2g_on_b - f2_on_b)
let strobe_after_clk_fall_ns = 1e9*max(fs_off_a - fc_a, fs_off_b - fc_b)
let strobe_to_p2_ns = 1e9*min(f2_on_a - fs_off_a, f2_on_b - fs_off_b)
let decision_before_p1_ns = 1e9*(r1_on_a - rd_a)
let strobe_high_ns = 1e9*(fs_off_a - rs_on_a)
echo "gap_p2_p2d_ns = $&gap_p2_p2d_ns"
echo "gap_p2d_strobe_ns = $&gap_p2d_strobe_ns"
echo "gap_strobe_p1_ns = $&gap_strobe_p1_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p1_p1d_ns = $&gap_p1_p1d_ns"
echo "gap_p1_p1d_fall_ns = $&gap_p1_p1d_fall_ns"
echo "gap_p1d_p2_ns = $&gap_p1d_p2_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p2d_rise_ns = $&gap_p2_p2d_rise_ns"
echo "strobe_after_clk_fall_ns = $&strobe_after_clk_fall_ns"
echo "strobe_to_p2_ns = $&strobe_to_p2_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "decision_before_p1_ns = $&decision_before_p1_ns"

* d gating: d drops 0.3 ns after clk rise at 2.5 us and pulses low in phi2d at 4.2 us
meas tran p2a_glitch_a max v(p2a) from=2.4995u to=2.53u
meas tran p2a_glitch_b max v(p2a) from=4.05u to=4.45u
meas tran p2v_dip_b min v(p2v) from=4.05u to=4.45u
let p2a_glitch_mv = 1000*max(p2a_glitch_a, p2a_glitch_b)
let p2v_dip_mv = 1000*(vdd_run - p2v_dip_b)
echo "p2a_glitch_mv = $&p2a_glitch_mv"
echo "p2v_dip_mv = $&p2v_dip_mv"

* supply current over five whole cycles
meas tran icg avg i(vcg) from=1.5u to=6.5u
let idd_ua = -1e6*icg
echo "idd_ua = $&idd_ua"
.endc
.end
