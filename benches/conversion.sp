* pintherm 128-cycle incremental conversion, whole sensor on transistors
.include ../analog/pintherm.spice

* supply through a board-like source impedance
Vdd vdd_src 0 pwl(0 0 5u {vdd})
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p

* host: 1 MHz clock, reset released after the supply ramp, start raised during the wake-up cycles and held past
* done; pd low throughout, osr 0 (128 cycles), one-shot
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 6u 0 6.001u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 20.3u 0 20.301u {vdd})
Rstart start_src start 1k
Vlow low_src 0 0
Rpd low_src pd 1k
Rosr0 low_src osr0 1k
Rosr1 low_src osr1 1k
Rcont low_src cont 1k

* die temperature, for the run's summary
Btemp temp_c 0 v = temper

Xdut vdd 0 clk rst_n pd start osr0 osr1 cont c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 done drdy pintherm
Cl_done done 0 20f
Cl_drdy drdy 0 20f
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

.option num_threads=1
* reltol 3e-4 in place of the configuration's 1e-4: the conversion runs 1.6 to 1.9 times faster, which CI's stock
* ngspice needs to finish a corner in about a quarter of an hour. Against 1e-4 the count was the same at all three
* corners, the fine count moved by at most 0.005 counts and the settling figure by at most 3 uV (row: 30 uV).
* At 1e-3 the fine count moved by 0.07 counts at tt.
.option reltol=3e-4
.tran 20n 172u 0 10n

.option klu
.control
set num_threads=1
* The controller's d_cosim device makes ngspice cut the time-step tolerance trtol from its default 7 to 1 for
* the whole circuit. Keeping 7, as every other bench has, halves the run; the sampled dVBE moved by at most
* 1 uV and the fine count by 0.0015 counts against trtol 1 at tt.
set xtrtol=7
save v(vdd) v(temp_c) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
+ v(c13) i(vdd) v(xdut.pwr)
+ v(xdut.outp) v(xdut.outn) v(xdut.e1) v(xdut.e2) v(xdut.p2a) v(xdut.p2v) v(xdut.int_rst) v(xdut.strobe)
+ v(xdut.p1) v(xdut.swap) v(xdut.dl)
run

meas tran vdd_run find v(vdd) at=15u
let half = vdd_run/2
meas tran t_done when v(done)=half rise=1
meas tran t_first when v(xdut.int_rst)=half rise=1
meas tran t_counted when v(xdut.int_rst)=half fall=1
meas tran t_pwr when v(xdut.pwr)=half rise=1
let vdiff = v(xdut.outp) - v(xdut.outn)
let t_res = t_done - 30n
meas tran v_res find vdiff at=$&t_res
meas tran i_run avg i(vdd) from=$&t_first to=$&t_done
* counted cycles from the end of the reset cycle to done, and wake-up cycles from pwr to the reset cycle
let cycles = floor((t_done - t_counted)/1u + 0.5)
echo "cycles = $&cycles"
let wake_cycles = floor((t_first - t_pwr)/1u + 0.5)
echo "wake_cycles = $&wake_cycles"
meas tran die_temp find v(temp_c) at=10u
echo "temp_c = $&die_temp"
let residue_mv = v_res*1000
echo "residue_mv = $&residue_mv"
let idd_ua = -i_run*1e6
echo "idd_ua = $&idd_ua"

* One line a counted cycle for measure.py: the falls of p2a and p2v and the strobe rise in ns after the cycle's
* window opens 20 ns before clk rises (a phase that did not fall there reads outside 0..200 ns), then dl and
* the emitters e_hi - e_lo and e_lo 0.3 ns before the top-plate sampling instant (p1 falling).
let v_e1 = v(xdut.e1)
let v_e2 = v(xdut.e2)
let v_sw = v(xdut.swap)
let v_dl = v(xdut.dl)
let f_a = 0
let f_v = 0
let r_s = 0
let t_p1 = 0
let cycle = 1
while cycle <= cycles
  let t_win = t_first + cycle*1u - 20n
  meas tran f_a when v(xdut.p2a)=$&half fall=1 td=$&t_win
  meas tran f_v when v(xdut.p2v)=$&half fall=1 td=$&t_win
  meas tran r_s when v(xdut.strobe)=$&half rise=1 td=$&t_win
  let fa_ns = (f_a - t_win)*1e9
  let fv_ns = (f_v - t_win)*1e9
  let rs_ns = (r_s - t_win)*1e9

  let t_half = t_win + 300n
  meas tran t_p1 when v(xdut.p1)=$&half fall=1 td=$&t_half
  * interpolated on the vectors: a time passed as text keeps six digits, 1 ns at 100 us
  let t_s = t_p1 - 0.3n
  let n_s = floor(mean(time lt t_s)*length(time) + 0.5)
  let w_s = (t_s - time[n_s-1])/(time[n_s] - time[n_s-1])
  let s_e1 = v_e1[n_s-1] + w_s*(v_e1[n_s] - v_e1[n_s-1])
  let s_e2 = v_e2[n_s-1] + w_s*(v_e2[n_s] - v_e2[n_s-1])
  let s_sw = v_sw[n_s-1] + w_s*(v_sw[n_s] - v_sw[n_s-1])
  let s_dl = v_dl[n_s-1] + w_s*(v_dl[n_s] - v_dl[n_s-1])
  if s_sw > half
    let s_dvbe = s_e1 - s_e2
    let s_vbe = s_e2
  else
    let s_dvbe = s_e2 - s_e1
    let s_vbe = s_e1
  end
  echo "cycle $&cycle $&fa_ns $&fv_ns $&rs_ns $&s_dl $&s_dvbe $&s_vbe"
  let cycle = cycle + 1
end

let t_end = t_done + 2u
meas tran b0 find v(c0) at=$&t_end
meas tran b1 find v(c1) at=$&t_end
meas tran b2 find v(c2) at=$&t_end
meas tran b3 find v(c3) at=$&t_end
meas tran b4 find v(c4) at=$&t_end
meas tran b5 find v(c5) at=$&t_end
meas tran b6 find v(c6) at=$&t_end
meas tran b7 find v(c7) at=$&t_end
meas tran b8 find v(c8) at=$&t_end
meas tran b9 find v(c9) at=$&t_end
meas tran b10 find v(c10) at=$&t_end
meas tran b11 find v(c11) at=$&t_end
meas tran b12 find v(c12) at=$&t_end
meas tran b13 find v(c13) at=$&t_end
echo "count0_v = $&b0"
echo "count1_v = $&b1"
echo "count2_v = $&b2"
echo "count3_v = $&b3"
echo "count4_v = $&b4"
echo "count5_v = $&b5"
echo "count6_v = $&b6"
echo "count7_v = $&b7"
echo "count8_v = $&b8"
echo "count9_v = $&b9"
echo "count10_v = $&b10"
echo "count11_v = $&b11"
echo "count12_v = $&b12"
echo "count13_v = $&b13"

linearize v(xdut.p2v) v(xdut.p2a) v(xdut.int_rst) v(done)
wrdata conversion_waves.txt v(xdut.p2v) v(xdut.p2a) v(xdut.int_rst) v(done)
.endc
.end
