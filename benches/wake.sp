* pintherm wake-up from pwr rising: bias current, each DEM state's sampled dVBE and VBE, OTA common mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_integrator.spice

* The supply is up from the start and pwr is low, so the operating point is the sleep state. pwr rises 0.3 ns
* after the clk rise at 1 us, as the controller moves it, and the phases start with that cycle.
* Cycle n runs from n us to n + 1 us, and its top-plate sampling instant is at clk fall, n + 0.5 us.
Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vpwr pwr_src 0 pwl(0 0 1.0003u 0 1.0005u {vdd})
Xb_pwr pwr_src 0 0 VDD VDD pwr sky130_fd_sc_hd__buf_2

* Phases for d = 0 in every cycle, as the clock generator makes them
* p1 closes 60 ns after clk rise and opens 2 ns after clk fall, phi1d 2 ns after p1 each way. p2 closes 8 ns
* after clk fall and opens 2 ns after clk rise, phi2d 2 ns after p2 each way. The integrator stays in reset,
* as in the controller's cycles after a wake-up.
Vp1    p1_in    0 pulse(0 {vdd} 1.06u  0.2n 0.2n 441.8n 1u)
Vphi1d phi1d_in 0 pulse(0 {vdd} 1.062u 0.2n 0.2n 441.8n 1u)
Vp2    p2_in    0 pulse(0 {vdd} 1.508u 0.2n 0.2n 493.8n 1u)
Vphi2d phi2d_in 0 pulse(0 {vdd} 1.51u  0.2n 0.2n 493.8n 1u)
Vhigh  high_in  0 {vdd}
Xb_p1  p1_in    0 0 VDD VDD p1  sky130_fd_sc_hd__buf_2
Xb_p2  p2_in    0 0 VDD VDD p2  sky130_fd_sc_hd__buf_2
Xb_p2a phi2d_in 0 0 VDD VDD p2a sky130_fd_sc_hd__buf_2
Xb_rst high_in  0 0 VDD VDD rst sky130_fd_sc_hd__buf_2

* DEM pointer n mod 8 in cycle n, steer[i] = swap xor (pointer mod 4 = i), moving 0.3 ns after clk rise
Vhot0 hot0 0 pulse(0 {vdd} 0.0003u 0.2n 0.2n 0.9998u 4u)
Vhot1 hot1 0 pulse(0 {vdd} 1.0003u 0.2n 0.2n 0.9998u 4u)
Vhot2 hot2 0 pulse(0 {vdd} 2.0003u 0.2n 0.2n 0.9998u 4u)
Vhot3 hot3 0 pulse(0 {vdd} 3.0003u 0.2n 0.2n 0.9998u 4u)
Vswap swap_in 0 pulse(0 {vdd} 4.0003u 0.2n 0.2n 3.9998u 8u)
Xsteer0 hot0 swap_in 0 0 VDD VDD steer0 sky130_fd_sc_hd__xor2_1
Xsteer1 hot1 swap_in 0 0 VDD VDD steer1 sky130_fd_sc_hd__xor2_1
Xsteer2 hot2 swap_in 0 0 VDD VDD steer2 sky130_fd_sc_hd__xor2_1
Xsteer3 hot3 swap_in 0 0 VDD VDD steer3 sky130_fd_sc_hd__xor2_1
Xswap swap_in 0 0 VDD VDD swap sky130_fd_sc_hd__buf_2
Xp1da swap phi1d_in 0 0 VDD VDD p1da sky130_fd_sc_hd__and2b_1
Xp1dx swap phi1d_in 0 0 VDD VDD p1dx sky130_fd_sc_hd__and2_1

* bias, front end and integrator
Xbias VDD 0 pwr vddf vbp vbpc vbn vbnc vcm pintherm_bias
Xfront vddf 0 vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
Xint VDD 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx 0 p2a 0 rst outp outn pintherm_integrator
Cw_e1 e1 0 20f
Cw_e2 e2 0 20f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_vbp vbp vddf 10f
Cw_vbpc vbpc vddf 10f
Cw_vbn vbn 0 10f
Cw_vbnc vbnc 0 10f
Cw_vcm vcm 0 10f

* Monitor: one unit sink, the current the OTA copies
Xmon_sink mon_s vbn  0     0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmon_casc mon_d vbnc mon_s 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vmon VDD mon_d 0

.option klu
.control
set num_threads=1
save i(vmon) e1 e2 outp outn
tran 1n 31.1u 0 5n

let t_wake = 1.0003e-6
let cycles = 31
let ve1 = v(e1)
let ve2 = v(e2)
let vcm_out = (v(outp) + v(outn))/2
let iu = abs(i(vmon))

* Per cycle n: dVBE and VBE of state n mod 8 at the sampling instant, and the bias current and the output
* common mode 1 ns before the next clk rise, where the integrator holds its output for the comparator.
let dvbe = vector(cycles)
let vbe = vector(cycles)
let cm = vector(cycles)
let bias = vector(cycles)
let n = 1
while n < cycles
  let t_sample = (n + 0.5)*1e-6
  let m = floor(mean(time lt t_sample)*length(time) + 0.5)
  let w = (t_sample - time[m-1])/(time[m] - time[m-1])
  let e1_s = ve1[m-1] + w*(ve1[m] - ve1[m-1])
  let e2_s = ve2[m-1] + w*(ve2[m] - ve2[m-1])
  if n - 8*floor(n/8) < 4
    let dvbe[n] = e2_s - e1_s
    let vbe[n] = e1_s
  else
    let dvbe[n] = e1_s - e2_s
    let vbe[n] = e2_s
  end
  let t_hold = (n + 1)*1e-6 - 1e-9
  let m = floor(mean(time lt t_hold)*length(time) + 0.5)
  let w = (t_hold - time[m-1])/(time[m] - time[m-1])
  let cm[n] = vcm_out[m-1] + w*(vcm_out[m] - vcm_out[m-1])
  let bias[n] = iu[m-1] + w*(iu[m] - iu[m-1])
  let n = n + 1
end

* A sample is settled once it lies within the band about the last sample of its own DEM state. Every cycle
* samples one state, so the time after the last unsettled sample is when every state's samples have settled.
let last_dvbe = 0
let last_vbe = 0
let last_cm = 0
let last_bias = 0
let n = 1
while n < cycles
  let offset = n - cycles + 8
  let final = cycles - 8 + offset - 8*floor(offset/8)
  if abs(dvbe[n] - dvbe[final]) > 30e-6
    let last_dvbe = n
  end
  if abs(vbe[n] - vbe[final]) > 30e-6
    let last_vbe = n
  end
  if abs(cm[n] - cm[cycles - 1]) > 10e-3
    let last_cm = n
  end
  if abs(bias[n] - bias[cycles - 1]) > 0.01*bias[cycles - 1]
    let last_bias = n
  end
  let n = n + 1
end
let dvbe_us = 1e6*((last_dvbe + 1.5)*1e-6 - t_wake)
let vbe_us = 1e6*((last_vbe + 1.5)*1e-6 - t_wake)
let cm_us = 1e6*((last_cm + 2)*1e-6 - 1e-9 - t_wake)
let bias_us = 1e6*((last_bias + 2)*1e-6 - 1e-9 - t_wake)
let wake_us = max(max(bias_us, dvbe_us), max(vbe_us, cm_us))
let iu_ua = 1e6*bias[cycles - 1]
let dvbe_mv = 1000*dvbe[cycles - 1]
let vbe_mv = 1000*vbe[cycles - 1]
let cm_mv = 1000*cm[cycles - 1]
echo "iu_ua = $&iu_ua"
echo "dvbe_mv = $&dvbe_mv"
echo "vbe_mv = $&vbe_mv"
echo "cm_mv = $&cm_mv"
echo "bias_us = $&bias_us"
echo "dvbe_us = $&dvbe_us"
echo "vbe_us = $&vbe_us"
echo "cm_us = $&cm_us"
echo "wake_us = $&wake_us"
.endc
.end
