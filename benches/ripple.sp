pintherm supply ripple: shift of the eight-state dVBE with a 5 MHz square wave on VDD

* The front end with its next stage as the top level wires it: the bias, the integrator (sampler and OTA) with
* the comparator on its outputs, and the top level's wire loads, all on the rippled supply. The controller's
* outputs and the clock generator's phases come through kit cells on VDD, from sources that run the loop's own
* decisions for this corner's emitter voltages.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_integrator.spice
.include ../analog/pintherm_comparator.spice

* Supply: 100 mV p-p square wave at 5 MHz with 1 ns edges, kept inside 1.62..1.98 V, coherent with the clock
.param centre = {min(max(vdd, 1.67), 1.93)}
Vsupply supply_dc 0 {centre}
Vripple supply supply_dc pulse(-0.05 0.05 0 1n 1n 99n 200n)
Rsupply supply VDD 0.5

* Die temperature in degrees C, for kT/q
Btemp temp_c 0 v = temper

* Blocks
Xbias VDD 0 pwr vddf vbp vbpc vbn vbnc vcm pintherm_bias
.nodeset v(vbn)=0.63 v(vbnc)=0.8 v(vbp)=0.8 v(vbpc)=0.6 v(vcm)=0.6
* the front end's supply current, four unit currents and the drivers' leakage
Vunit vddf vddf_front 0
Xfront vddf_front 0 vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
Xint VDD 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn pintherm_integrator
Xcmp VDD 0 outn outp strobe force0 d db pintherm_comparator

* top-level wire loads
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

* Cycle k starts with clk rising at k us. Cycles 0 to 3 hold the integrator in reset; the counted cycles follow.
* Controller outputs move 0.3 ns after clk rises and reach the blocks through kit buffers, as in pintherm_ctrl_if.
* The sources of the steering, swap, reset, force0 and latched decision are written below, once this corner's
* decisions are known.
Vpwr pwr_s 0 {vdd}
Vrst rst_s 0 {vdd}
Vforce force_s 0 0
Vsteer0 steer0_s 0 {vdd}
Vsteer1 steer1_s 0 0
Vsteer2 steer2_s 0 0
Vsteer3 steer3_s 0 0
Vswap swap_s 0 0
Xb_pwr pwr_s 0 0 VDD VDD pwr sky130_fd_sc_hd__buf_2
Xb_rst rst_s 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2
Xb_force force_s 0 0 VDD VDD force0 sky130_fd_sc_hd__buf_2
Xb_steer0 steer0_s 0 0 VDD VDD steer0 sky130_fd_sc_hd__buf_2
Xb_steer1 steer1_s 0 0 VDD VDD steer1 sky130_fd_sc_hd__buf_2
Xb_steer2 steer2_s 0 0 VDD VDD steer2 sky130_fd_sc_hd__buf_2
Xb_steer3 steer3_s 0 0 VDD VDD steer3 sky130_fd_sc_hd__buf_2
Xb_swap swap_s 0 0 VDD VDD swap sky130_fd_sc_hd__buf_2

* Phases with the clock generator's edges and output cells: p2 opens 2 ns after clk rises and p2a/p2v 2 ns
* later, the strobe runs from +20 to +40 ns, the latched decision settles by +45 ns, p1 closes at +60 ns and
* p1d 2 ns later; p1 opens 2 ns after clk falls, p1d at +4 ns, p2 closes at +8 ns and p2a/p2v at +10 ns.
Vphi1 phi1 0 pulse(0 {vdd} 60n 0.2n 0.2n 441.8n 1u)
Vphi1d phi1d 0 pulse(0 {vdd} 62n 0.2n 0.2n 441.8n 1u)
Vphi2 phi2 0 pulse({vdd} 0 2n 0.2n 0.2n 505.8n 1u)
Vphi2d phi2d 0 pulse({vdd} 0 4n 0.2n 0.2n 505.8n 1u)
Vstrobe strobe_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 1u)
Vdecision d_l 0 {vdd}
Xp1b phi1 0 0 VDD VDD p1 sky130_fd_sc_hd__buf_2
Xp2b phi2 pwr 0 0 VDD VDD p2 sky130_fd_sc_hd__and2_2
Xp1da swap phi1d 0 0 VDD VDD p1da sky130_fd_sc_hd__and2b_1
Xp1dx swap phi1d 0 0 VDD VDD p1dx sky130_fd_sc_hd__and2_1
Xp2a d_l phi2d 0 0 VDD VDD p2a sky130_fd_sc_hd__and2b_1
Xp2v d_l phi2d 0 0 VDD VDD p2v sky130_fd_sc_hd__and2_1
Xdl d_l 0 0 VDD VDD dl sky130_fd_sc_hd__buf_1
Xstb strobe_s 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1

* This corner's decisions: a first-order loop on the settled state-0 emitters (alpha = 20), with the first
* counted cycle forced to dVBE. The reset cycles alternate VBE and dVBE transfers, so that the banks and the unit
* pair each sample before the first counted cycle, as after the wake-up cycles of a conversion. The DEM pointer moves after each dVBE cycle,
* and the run ends with the eighth, so that every state is sampled once. The vectors that every run reads are
* made in the const plot, which outlives each run's own.
op
let op_vbe = v(e1)
let op_dvbe = v(e2) - v(e1)
set vbe_text = "$&op_vbe"
set dvbe_text = "$&op_dvbe"
setplot const
let vbe = $vbe_text
let dvbe = $dvbe_text
let first = 4
let maxcycles = 44
let decision = 0*vector(maxcycles) + 1
let decision[1] = 0
let decision[3] = 0
let pointer = 0*vector(maxcycles)
let state = 0
let taken = 0
let k = first
while taken < 8
  if k > maxcycles - 2
    echo "ERROR: fewer than 8 dVBE cycles in $&maxcycles cycles"
    quit 1
  end
  let pointer[k] = taken
  if k > first
    let decision[k] = state lt 0
  else
    let decision[k] = 0
  end
  if decision[k] = 0
    let state = state - 20*dvbe
    let taken = taken + 1
  else
    let state = state + vbe
  end
  let k = k + 1
end
let last = k - 1
let pointer[k] = pointer[last]
let counted = last - first + 1
echo "counted_cycles = $&counted"

* Sources: each value holds from 0.3 ns after its cycle's clk rise (the controller) or from 45 ns after it (the
* latched decision), with 0.2 ns edges
let vhigh = @vpwr[dc]
let npoint = 2*(last + 2)
let s0 = 0*vector(2*npoint)
let s1 = 0*vector(2*npoint)
let s2 = 0*vector(2*npoint)
let s3 = 0*vector(2*npoint)
let sw = 0*vector(2*npoint)
let dv = 0*vector(2*npoint)
let rs = 0*vector(2*npoint)
let fz = 0*vector(2*npoint)
let k = 0
while k <= last + 1
  let swap_k = floor(pointer[k]/4)
  let hot = pointer[k] - 4*swap_k
  let i = 4*k
  let s0[i+3] = vhigh*abs((hot eq 0) - swap_k)
  let s1[i+3] = vhigh*abs((hot eq 1) - swap_k)
  let s2[i+3] = vhigh*abs((hot eq 2) - swap_k)
  let s3[i+3] = vhigh*abs((hot eq 3) - swap_k)
  let sw[i+3] = vhigh*swap_k
  let dv[i+3] = vhigh*decision[k]
  let rs[i+3] = vhigh*(k lt first)
  let fz[i+3] = vhigh*(k eq first)
  let j = i - 1
  if k = 0
    let j = 3
  end
  let s0[i+1] = s0[j]
  let s1[i+1] = s1[j]
  let s2[i+1] = s2[j]
  let s3[i+1] = s3[j]
  let sw[i+1] = sw[j]
  let dv[i+1] = dv[j]
  let rs[i+1] = rs[j]
  let fz[i+1] = fz[j]
  let t_move = k*1e-6 + 0.3e-9
  let t_latch = k*1e-6 + 45e-9
  let s0[i] = t_move
  let s1[i] = t_move
  let s2[i] = t_move
  let s3[i] = t_move
  let sw[i] = t_move
  let rs[i] = t_move
  let fz[i] = t_move
  let dv[i] = t_latch
  let s0[i+2] = t_move + 0.2e-9
  let s1[i+2] = t_move + 0.2e-9
  let s2[i+2] = t_move + 0.2e-9
  let s3[i+2] = t_move + 0.2e-9
  let sw[i+2] = t_move + 0.2e-9
  let rs[i+2] = t_move + 0.2e-9
  let fz[i+2] = t_move + 0.2e-9
  let dv[i+2] = t_latch + 0.2e-9
  let k = k + 1
end
alter @vsteer0[pwl] = s0
alter @vsteer1[pwl] = s1
alter @vsteer2[pwl] = s2
alter @vsteer3[pwl] = s3
alter @vswap[pwl] = sw
alter @vdecision[pwl] = dv
alter @vrst[pwl] = rs
alter @vforce[pwl] = fz
let t_stop = (last + 0.6)*1e-6
let half = vhigh/2

* no ripple first (phase -1), then the ripple phase in 25 ns steps over one period; each run's results stay
* in shell variables, because its vectors go with its plot
save e1 e2 p1 i(vunit)
foreach phase -1 0 1 2 3 4 5 6 7
  if $phase < 0
    set tag = quiet
    alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
  else
    set tag = phase$phase
    let delay = $phase*25e-9
    alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
  end
  tran 1n $&t_stop 0 5n
  let up = v(e2) - v(e1)
  let sum = 0
  let k = first
  while k <= last
    if decision[k] = 0
      let t_after = k*1e-6 + 300e-9
      let t_p1 = 0
      meas tran t_p1 when v(p1)=$&half fall=1 td=$&t_after
      if t_p1 < t_after
        echo "ERROR: p1 did not fall in cycle $&k"
        quit 1
      end
      * interpolated on the vectors 0.3 ns before the top plates open: a time passed as text keeps six digits
      let t_s = t_p1 - 0.3e-9
      let n = floor(mean(time lt t_s)*length(time) + 0.5)
      let w = (t_s - time[n-1])/(time[n] - time[n-1])
      let up_s = up[n-1] + w*(up[n] - up[n-1])
      if pointer[k] < 4
        let sum = sum + up_s
      else
        let sum = sum - up_s
      end
    end
    let k = k + 1
  end
  let dvbe_mv = 1000*sum/8
  echo "dvbe_{$tag}_mv = $&dvbe_mv"
  destroy all
end

* unit current against VDD, no ripple, in the reset cycle's state
alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
dc Vsupply 1.62 1.98 0.01
let iu = i(vunit)/4
let iu_mid = iu[18]
let islope_pct_per_v = 100*(iu[36] - iu[0])/(0.36*iu_mid)
echo "islope_pct_per_v = $&islope_pct_per_v"
.endc
.end
