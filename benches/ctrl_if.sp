* pintherm controller through d_cosim: wake-up and a 128-cycle conversion with a known d pattern
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/pintherm_ctrl_if.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

* host and comparator stand-ins, each through a kit buffer
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Vrst rst_src 0 pwl(0 0 2u 0 2.0002u {vdd})
* start rises during the wake-up cycles and is held until their end
Vstart start_src 0 pwl(0 0 10.3u 0 10.3002u {vdd})
* d is high in every third counted cycle from the first, 20 ns after clk rise (the strobe). The first counted
* cycle starts wake + 5.5 us in, so wake must equal the controller's WAKE_CYCLES.
.param wake=32
Vd d_src 0 pulse(0 {vdd} {(wake + 5.52)*1u} 0.2n 0.2n 0.9996u 3u)
Xb_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xb_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xb_start start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xb_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* awake, 128 cycles, one-shot
Xdut vdd 0 clk rst_n 0 start 0 0 0 d steer0 steer1 steer2 steer3 swap int_rst force0 pwr
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 done drdy pintherm_ctrl_if

* loads: switch drivers of the front end and the sampler, pads for the result
Cl_steer0 steer0 0 5f
Cl_steer1 steer1 0 5f
Cl_steer2 steer2 0 5f
Cl_steer3 steer3 0 5f
Cl_swap swap 0 5f
Cl_int_rst int_rst 0 10f
Cl_force0 force0 0 5f
Cl_pwr pwr 0 10f
Cl_c0 c0 0 20f
Cl_c1 c1 0 20f
Cl_c2 c2 0 20f
Cl_c3 c3 0 20f
Cl_c4 c4 0 20f
Cl_c5 c5 0 20f
Cl_c6 c6 0 20f
Cl_c7 c7 0 20f
Cl_c8 c8 0 20f
Cl_c9 c9 0 20f
Cl_c10 c10 0 20f
Cl_c11 c11 0 20f
Cl_c12 c12 0 20f
Cl_c13 c13 0 20f
Cl_done done 0 20f
Cl_drdy drdy 0 20f

.tran 10n 172u

.control
set num_threads=1
run

* d = 1 in counted cycles 1, 4, 7 .. 127, and the first is forced to 0, which leaves 42.
* vdd in .control is the node's vector, not the parameter, so take the threshold from a measured scalar
meas tran vdd_run find v(vdd) at=1u
let half = vdd_run/2
let count_expected = 42
meas tran t_done when v(done)=half rise=1
meas tran t_reset when v(int_rst)=half rise=1
meas tran t_force when v(force0)=half rise=1
meas tran t_pwr when v(pwr)=half rise=1
meas tran t_drdy when v(drdy)=half rise=1
meas tran t_drdy_end when v(drdy)=half fall=1
let t_end = t_done + 2u
meas tran b0 find v(c0) at=t_end
meas tran b1 find v(c1) at=t_end
meas tran b2 find v(c2) at=t_end
meas tran b3 find v(c3) at=t_end
meas tran b4 find v(c4) at=t_end
meas tran b5 find v(c5) at=t_end
meas tran b6 find v(c6) at=t_end
meas tran b7 find v(c7) at=t_end
meas tran b8 find v(c8) at=t_end
meas tran b9 find v(c9) at=t_end
meas tran b10 find v(c10) at=t_end
meas tran b11 find v(c11) at=t_end
meas tran b12 find v(c12) at=t_end
meas tran b13 find v(c13) at=t_end
let low_bits = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let mid_bits = 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half) + 256*(b8 gt half) + 512*(b9 gt half)
let high_bits = 1024*(b10 gt half) + 2048*(b11 gt half) + 4096*(b12 gt half) + 8192*(b13 gt half)
let count = low_bits + mid_bits + high_bits
let count_error = abs(count - count_expected)
let cycles = (t_done - t_force)/1u
let reset_us = t_reset*1e6
let wake_cycles = (t_reset - t_pwr)/1u
let drdy_ns = (t_drdy_end - t_drdy)*1e9
echo "count = $&count"
echo "count_expected = $&count_expected"
echo "count_error = $&count_error"
echo "cycles = $&cycles"
echo "reset_cycle_start_us = $&reset_us"
echo "wake_cycles = $&wake_cycles"
echo "drdy_pulse_ns = $&drdy_ns"
.endc
.end
