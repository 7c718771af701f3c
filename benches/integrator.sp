* pintherm_integrator charge transfer and leak: reset, two dVBE cycles, hold, three VBE cycles, hold
.include ../analog/pintherm_integrator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vddf vbp vbpc vbn vbnc vcm pintherm_bias
.nodeset v(vbn)=0.63 v(vbnc)=0.8 v(vbp)=0.8 v(vbpc)=0.6 v(vcm)=0.6

* Emitters, settled 27 C values through the PNP's own impedance (e_lo = e1, no swap)
Ve1 e1s 0 0.66
Ve2 e2s 0 0.689
Re1 e1s e1 10k
Re2 e2s e2 10k

* Phases, 1 us cycle from t = 0, each through a kit buffer
* clk rises at k us: p2 opens at +2 ns, p2a/p2v at +4 ns, strobe from +20 to +40 ns,
* dl settles at +45 ns, p1 closes at +60 ns, p1d at +62 ns. clk falls at k + 0.5 us:
* p1 opens at +2 ns, p1d at +4 ns, p2 closes at +8 ns, p2a/p2v at +10 ns.
* Cycles 0 to 2 reset, which also lets the common-mode feedback banks settle from the
* arbitrary charge of the DC solution. Cycle 2 runs a VBE transfer under reset, so the
* unit pair starts joined as in a conversion. Then p2a in cycles 3 and 4, no transfer in
* 5 and 6, p2v in 7 to 9 and no transfer again in 10 and 11. A cycle without a transfer
* samples nothing (p1da stays low), so its drift is the integrator's own leak and not
* the charge that the input switches leave on the bottom plates.
Vp1  p1s  0 pulse(0 {vdd} 60n   0.2n 0.2n 441.8n 1u)
Vp1d p1ds 0 pwl(0 0 0.062u 0 0.0622u {vdd} 0.504u {vdd} 0.5042u 0 1.062u 0 1.0622u {vdd} 1.504u {vdd} 1.5042u 0
+ 2.062u 0 2.0622u {vdd} 2.504u {vdd} 2.5042u 0 3.062u 0 3.0622u {vdd} 3.504u {vdd} 3.5042u 0 4.062u 0 4.0622u {vdd} 4.504u {vdd} 4.5042u 0
+ 7.062u 0 7.0622u {vdd} 7.504u {vdd} 7.5042u 0 8.062u 0 8.0622u {vdd} 8.504u {vdd} 8.5042u 0 9.062u 0 9.0622u {vdd} 9.504u {vdd} 9.5042u 0)
Vp2  p2s  0 pulse(0 {vdd} 508n  0.2n 0.2n 493.8n 1u)
Vstb stbs 0 pulse(0 {vdd} 20n   0.2n 0.2n 19.8n  1u)
Vdl  dls  0 pwl(0 0 2.045u 0 2.0452u {vdd} 3.045u {vdd} 3.0452u 0 7.045u 0 7.0452u {vdd} 10.045u {vdd} 10.0452u 0)
Vp2a p2as 0 pwl(0 0 3.51u 0 3.5102u {vdd} 4.004u {vdd} 4.0042u 0 4.51u 0 4.5102u {vdd} 5.004u {vdd} 5.0042u 0)
Vp2v p2vs 0 pwl(0 0 2.51u 0 2.5102u {vdd} 3.004u {vdd} 3.0042u 0 7.51u 0 7.5102u {vdd} 8.004u {vdd} 8.0042u 0
+ 8.51u 0 8.5102u {vdd} 9.004u {vdd} 9.0042u 0 9.51u 0 9.5102u {vdd} 10.004u {vdd} 10.0042u 0)
Vrst rsts 0 pwl(0 {vdd} 3.003u {vdd} 3.0032u 0)
Xb1  p1s  0 0 vdd vdd p1   sky130_fd_sc_hd__buf_2
Xb1d p1ds 0 0 vdd vdd p1da sky130_fd_sc_hd__buf_2
Xbdl dls  0 0 vdd vdd dl   sky130_fd_sc_hd__buf_2
Xb2  p2s  0 0 vdd vdd p2   sky130_fd_sc_hd__buf_2
Xb2a p2as 0 0 vdd vdd p2a  sky130_fd_sc_hd__buf_2
Xb2v p2vs 0 0 vdd vdd p2v  sky130_fd_sc_hd__buf_2
Xbr  rsts 0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
Xbs  stbs 0 0 vdd vdd stb  sky130_fd_sc_hd__buf_2
Vp1x p1dx 0 0

* Integrator and its comparator
Xint vdd 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn pintherm_integrator
Xcmp vdd 0 outn outp stb 0 d db pintherm_comparator

* The step error is read to 0.1 %, so the step is held at 1 ns throughout.
.tran 1n 12.1u 0 1n

.control
set num_threads=1
save v(outp) v(outn) v(e1) v(e2)
run
let vd = v(outp) - v(outn)

* Output left by the p2 of cycle c, read 1 ns after clk rises at c + 1 us and before
* p2 opens, and what is left of it at the strobe and just before p1 closes. The
* emitters are read 1 ns before p1 opens, so the ideal steps hold the true dVBE and
* VBE, not the values disturbed by the sampling.
let dout = 0*vector(12)
let de = 0*vector(12)
let ve = 0*vector(12)
let drift_stb = 0*vector(12)
let drift_win = 0*vector(12)
let c = 2
while c le 11
  let t_hold = (c + 1)*1e-6 + 1e-9
  let t_stb = (c + 1)*1e-6 + 19.5e-9
  let t_p1 = (c + 1)*1e-6 + 59.5e-9
  let t_smp = c*1e-6 + 0.501e-6
  meas tran vh find vd at=$&t_hold
  meas tran vs find vd at=$&t_stb
  meas tran vw find vd at=$&t_p1
  meas tran e1s find v(e1) at=$&t_smp
  meas tran e2s find v(e2) at=$&t_smp
  let dout[c] = vh
  let drift_stb[c] = vs - vh
  let drift_win[c] = vw - vh
  let de[c] = e2s - e1s
  let ve[c] = e1s
  let c = c + 1
end

* Steps of cycles 3 and 4 (p2a) and 7 to 9 (p2v) against alpha Cu dVBE / Cint
* and Cu VBE / Cint
let err_a = 0
foreach c 3 4
  let step = dout[$c] - dout[$c - 1]
  let ideal = -20*de[$c]/4
  let e = 100*(step - ideal)/abs(ideal)
  echo "cycle $c dVBE step $&step V, ideal $&ideal V, error $&e %"
  if abs(e) gt abs(err_a)
    let err_a = e
  end
end
let err_v = 0
foreach c 7 8 9
  let step = dout[$c] - dout[$c - 1]
  let ideal = ve[$c]/4
  let e = 100*(step - ideal)/abs(ideal)
  echo "cycle $c VBE step $&step V, ideal $&ideal V, error $&e %"
  if abs(e) gt abs(err_v)
    let err_v = e
  end
end

* Leak: mean drift per cycle without a transfer, in percent of the held output, at
* the negative level after the p2a cycles and at the positive level after the p2v
* cycles. Positive means the output moves away from zero. The two levels also split
* the drift into a part proportional to the output and a fixed offset per cycle.
let level_neg = dout[4]
let drift_neg = (dout[6] - dout[4])/2
let level_pos = dout[9]
let drift_pos = (dout[11] - dout[9])/2
let leak_neg = 100*drift_neg/level_neg
let leak_pos = 100*drift_pos/level_pos
let leak = leak_neg
if abs(leak_pos) gt abs(leak_neg)
  let leak = leak_pos
end
let leak_slope = 100*(drift_pos - drift_neg)/(level_pos - level_neg)
let offset_uv = 1e6*(drift_neg - leak_slope/100*level_neg)
echo "leak at $&level_neg V: $&leak_neg %, at $&level_pos V: $&leak_pos %"

let reset_mv = 1e3*dout[2]
let drift_stb_uv = 1e6*vecmax(abs(drift_stb))
let drift_win_uv = 1e6*vecmax(abs(drift_win))
let swing_mv = 1e3*vecmax(abs(dout))
echo "reset_mv = $&reset_mv"
echo "step_err_a_pct = $&err_a"
echo "step_err_v_pct = $&err_v"
echo "leak_pct_per_cycle = $&leak"
echo "leak_slope_pct = $&leak_slope"
echo "leak_offset_uv = $&offset_uv"
echo "drift_strobe_uv = $&drift_stb_uv"
echo "drift_window_uv = $&drift_win_uv"
echo "swing_mv = $&swing_mv"
.endc
.end
