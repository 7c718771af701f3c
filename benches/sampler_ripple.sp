pintherm sampler supply ripple: shift of the integrated dVBE step with a 5 MHz square wave on VDD

* The sampler in the charge domain: its CDS, reset and Cint switches and their drives, the bank and unit-pair gates
* and its RC section, with the OTA, the bias and the comparator from their schematics. Under signoff the sampler
* is its extraction. The emitters are quiet ideal sources through 10 kohm (the PNPs' impedance), so that only
* the sampler's own paths see the ripple; the front end's ripple is the front end's own row.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_comparator.spice
.include ../analog/pintherm_integrator.spice

* Supply: 100 mV p-p square wave at 5 MHz with 1 ns edges, kept inside 1.62..1.98 V, coherent with the 1 MHz clock
.param centre = {min(max(vdd, 1.67), 1.93)}
Vsupply supply_dc 0 {centre}
Vripple supply supply_dc pulse(-0.05 0.05 0 1n 1n 99n 200n)
Rsupply supply VDD 1

* Bias on the rippled supply; the sampler's vddf_in is the bias's filtered vddf, as in the sensor
Xbias VDD 0 VDD vddf vbp vbpc vbn vbnc vcm pintherm_bias
.nodeset v(vbn)=0.63 v(vbnc)=0.8 v(vbp)=0.8 v(vbpc)=0.6 v(vcm)=0.6

* Emitters at their settled levels for the die temperature (e1 = e_lo, no swap): VBE of the three-unit group
* falling 1.9 mV/K from 0.66 V at 27 C, and dVBE = (kT/q) ln 3 above it. The sources are constant in time.
Be1 e1s 0 v = {0.66 - 1.9e-3*(temper - 27)}
Be2 e2s 0 v = {0.66 - 1.9e-3*(temper - 27) + 8.617333e-5*(temper + 273.15)*log(3)}
Re1 e1s e1 10k
Re2 e2s e2 10k

* Phases, 1 us cycle from t = 0, each through a kit buffer on the rippled VDD, with the clock generator's edges
* (benches/integrator.sp, model/integrator.py): clk rises at k us, p2 opens at +2 ns, p2a/p2v at +4 ns, strobe from
* +20 to +40 ns, dl settles at +45 ns, p1 closes at +60 ns, p1d at +62 ns; clk falls at k + 0.5 us, p1 opens at
* +2 ns, p1d at +4 ns, p2 closes at +8 ns, p2a/p2v at +10 ns.
* Cycles 0 to 2 reset (the last with a VBE transfer, so that the unit pair starts joined as in a conversion),
* cycle 3 transfers VBE and cycle 4 dVBE. The step of cycle 4 is read, from the output left by cycle 3 (about
* +VBE/4) to about zero: after the reset's release, which a conversion sees once and not in every cycle, and
* within the swing of a conversion.
Vp1  p1s  0 pulse(0 {vdd} 60n 0.2n 0.2n 441.8n 1u)
Vp1d p1ds 0 pulse(0 {vdd} 62n 0.2n 0.2n 441.8n 1u)
Vp2  p2s  0 pulse(0 {vdd} 508n 0.2n 0.2n 493.8n 1u)
Vstb stbs 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 1u)
Vdl  dls  0 pwl(0 0 2.045u 0 2.0452u {vdd} 4.045u {vdd} 4.0452u 0)
Vp2a p2as 0 pwl(0 0 4.51u 0 4.5102u {vdd} 5.004u {vdd} 5.0042u 0)
Vp2v p2vs 0 pwl(0 0 2.51u 0 2.5102u {vdd} 3.004u {vdd} 3.0042u 0 3.51u 0 3.5102u {vdd} 4.004u {vdd} 4.0042u 0)
Vrst rsts 0 pwl(0 {vdd} 3.003u {vdd} 3.0032u 0)
Xb1  p1s  0 0 VDD VDD p1   sky130_fd_sc_hd__buf_2
Xb1d p1ds 0 0 VDD VDD p1da sky130_fd_sc_hd__buf_2
Xbdl dls  0 0 VDD VDD dl   sky130_fd_sc_hd__buf_2
Xb2  p2s  0 0 VDD VDD p2   sky130_fd_sc_hd__buf_2
Xb2a p2as 0 0 VDD VDD p2a  sky130_fd_sc_hd__buf_2
Xb2v p2vs 0 0 VDD VDD p2v  sky130_fd_sc_hd__buf_2
Xbr  rsts 0 0 VDD VDD rst  sky130_fd_sc_hd__buf_2
Xbs  stbs 0 0 VDD VDD stb  sky130_fd_sc_hd__buf_2
Vp1x p1dx 0 0

* Integrator (the sampler and the OTA) and its comparator; the unit pair's VBE ground ties to VSS inside
Xint VDD 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn pintherm_integrator
Xcmp VDD 0 outn outp stb 0 d db pintherm_comparator

.option klu
.control
set num_threads=1
save v(outp) v(outn)

* no ripple first (phase -1), then the ripple phase in 25 ns steps over one ripple period; the results stay in
* shell variables, because each run's vectors go with its plot
set worst = 0
set stepq = 0
foreach phase -1 0 1 2 3 4 5 6 7
  if $phase < 0
    alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
  else
    let delay = $phase*25e-9
    alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
  end
  tran 1n 5.002u 0 2n
  let vd = v(outp) - v(outn)
  meas tran v_a find vd at=4.001u
  meas tran v_b find vd at=5.001u
  let step = v_b - v_a
  if $phase < 0
    set stepq = "$&step"
    echo "quiet: dVBE step $&step V from $&v_a V"
  else
    let shift = 100*abs(step - $stepq)/abs($stepq)
    echo "phase $phase: dVBE step $&step V, shift $&shift %"
    if shift gt $worst
      set worst = "$&shift"
    end
  end
  destroy all
end
let step_quiet_mv = 1e3*$stepq
let shift_pct = $worst
echo "step_quiet_mv = $&step_quiet_mv"
echo "shift_pct = $&shift_pct"
.endc
.end
