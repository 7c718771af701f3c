* pintherm sleep current with clk running, entered after a decision of d = 1 and after one of d = 0
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_integrator.spice
.include ../analog/pintherm_comparator.spice
.include ../analog/pintherm_clockgen.spice

* supply through a board-like source impedance
Vdd vdd_src 0 pwl(0 0 5u {vdd})
Rdd vdd_src vdd 0.5
Cdd vdd 0 100p

* The controller and the clock root have a supply of their own, so that the measured current is the analog's.
Vctl vdd_ctl 0 pwl(0 0 5u {vdd})

* clock, held low while the bias starts after the supply ramp and after the wake-up at 60.5 us
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Vclk_en clk_en 0 pwl(0 0 24.2u 0 24.2002u {vdd} 60.2u {vdd} 60.2002u 0 83.2u 0 83.2002u {vdd})
Xclk_gate clk_src clk_en 0 0 vdd_ctl vdd_ctl clk_g sky130_fd_sc_hd__and2_1
Xclk_root clk_g 0 0 vdd_ctl vdd_ctl clk sky130_fd_sc_hd__clkbuf_2
Cw_clk clk 0 10f

* Controller outputs, each 0.3 ns after a clk rise as the controller moves them
* First entry: reset, a forced d = 0 (dVBE transfer), then d = 1 from the comparator, and pwr falls.
* Second entry: reset, forced d = 0, d = 1 (VBE transfer), forced d = 0 again, and pwr falls.
* The steering rests one-cold (pointer 4), which leaves three of the front end's steering inverters with
* their PMOS off, the leakiest state the controller can stop in.
Vpwr pwr_src 0 pwl(0 0 5u {vdd} 26.5005u {vdd} 26.5007u 0 60.5005u 0 60.5007u {vdd} 87.5005u {vdd} 87.5007u 0)
Vrst rst_src 0 pwl(0 0 5u {vdd} 25.5003u {vdd} 25.5005u 0 60.5003u 0 60.5005u {vdd} 85.5003u {vdd} 85.5005u 0)
Vforce force_src 0 pwl(0 0 25.5003u 0 25.5005u {vdd} 26.5003u {vdd} 26.5005u 0
+ 85.5003u 0 85.5005u {vdd} 86.5003u {vdd} 86.5005u 0 87.5003u 0 87.5005u {vdd} 88.5003u {vdd} 88.5005u 0)
Vhigh high_src 0 pwl(0 0 5u {vdd})
Xb_pwr pwr_src 0 0 vdd_ctl vdd_ctl pwr sky130_fd_sc_hd__buf_2
Xb_rst rst_src 0 0 vdd_ctl vdd_ctl int_rst sky130_fd_sc_hd__buf_2
Xb_force force_src 0 0 vdd_ctl vdd_ctl force0 sky130_fd_sc_hd__buf_2
Xb_steer0 0 0 0 vdd_ctl vdd_ctl steer0 sky130_fd_sc_hd__buf_2
Xb_steer1 high_src 0 0 vdd_ctl vdd_ctl steer1 sky130_fd_sc_hd__buf_2
Xb_steer2 high_src 0 0 vdd_ctl vdd_ctl steer2 sky130_fd_sc_hd__buf_2
Xb_steer3 high_src 0 0 vdd_ctl vdd_ctl steer3 sky130_fd_sc_hd__buf_2
Xb_swap high_src 0 0 vdd_ctl vdd_ctl swap sky130_fd_sc_hd__buf_2

* the analog of the top level
Xbias vdd 0 pwr vddf vbp vbpc vbn vbnc vcm pintherm_bias
Xfe vddf 0 vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
Xint vdd 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v int_rst outp outn pintherm_integrator
Xcmp vdd 0 outn outp strobe force0 d db pintherm_comparator
Xcg vdd 0 pwr clk d swap p1 p2 p1da p1dx dl p2a p2v strobe pintherm_clockgen

* wire loads as at the top level
Cw_e1 e1 0 20f
Cw_e2 e2 0 20f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_d d 0 5f
Cw_vbp vbp vddf 10f
Cw_vbpc vbpc vddf 10f
Cw_vbn vbn 0 10f
Cw_vbnc vbnc 0 10f
Cw_vcm vcm 0 10f

* phases, for the check that none moves asleep
Bphase phase_max 0 v = max(max(max(v(p1), v(p2)), max(v(p1da), v(p1dx))), max(max(v(p2a), v(p2v)), v(strobe)))

.option num_threads=1
.tran 20n 118.5u 0 10n

.option klu
.control
set num_threads=1
save i(vdd) v(vdd) v(d) v(pwr) v(phase_max) v(vbn) v(outp) v(outn)
run

meas tran vdd_run find v(vdd) at=20u
let half = vdd_run/2

* The bias has settled 10 us into each sleep. Each stretch spans 20 clk cycles.
meas tran d_sleep_1 find v(d) at=37u
meas tran d_sleep_0 find v(d) at=98u
meas tran i_sleep_1 avg i(vdd) from=37u to=57u
meas tran i_sleep_0 avg i(vdd) from=98u to=118u
meas tran phase_sleep_1 max v(phase_max) from=27.2u to=60u
meas tran phase_sleep_0 max v(phase_max) from=88.2u to=118u
meas tran vbn_sleep_1 max v(vbn) from=37u to=57u
let phase_max_mv = 1000*max(phase_sleep_1, phase_sleep_0)
let vbn_sleep_mv = 1000*vbn_sleep_1
echo "phase_max_mv = $&phase_max_mv"
echo "vbn_sleep_mv = $&vbn_sleep_mv"

* The figures stand only if the comparator rests at the intended value in each sleep.
let sleep_d1_ua = -1e6*i_sleep_1
let sleep_d0_ua = -1e6*i_sleep_0
let idd_ua = max(sleep_d1_ua, sleep_d0_ua)
if d_sleep_1 > half
  echo "sleep_d1_ua = $&sleep_d1_ua"
else
  echo "sleep: d is low in the sleep that should follow d = 1"
end
if d_sleep_0 < half
  echo "sleep_d0_ua = $&sleep_d0_ua"
else
  echo "sleep: d is high in the sleep that should follow d = 0"
end
if d_sleep_1 > half
  if d_sleep_0 < half
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
