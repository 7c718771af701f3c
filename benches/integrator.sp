* pintherm_integrator charge transfer: reset, two dVBE cycles, three VBE cycles
.include ../analog/pintherm_integrator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vddf vbp vbpc vbn vbnc vcm pintherm_bias
.nodeset v(vbn)=0.73 v(vbnc)=1.0 v(vbp)=0.98 v(vbpc)=0.66 v(vcm)=0.6

* Emitters, settled 27 C values through the PNP's own impedance (e_lo = e1, no swap)
Ve1 e1s 0 0.66
Ve2 e2s 0 0.689
Re1 e1s e1 10k
Re2 e2s e2 10k

* Phases, 1 us cycle from t = 0, each through a kit buffer
* clk rises at k us: p2 opens at +2 ns, p2a/p2v at +4 ns, strobe from +20 to +40 ns,
* p1 closes at +60 ns, p1d at +62 ns. clk falls at k + 0.5 us: p1 opens at +2 ns,
* p1d at +4 ns, p2 closes at +8 ns, p2a/p2v at +10 ns.
Vp1  p1s  0 pulse(0 {vdd} 60n   0.2n 0.2n 441.8n 1u)
Vp1d p1ds 0 pulse(0 {vdd} 62n   0.2n 0.2n 441.8n 1u)
* p1d follows phi1d only in cycles that end in a VBE transfer (phi1d & d_l)
Vp1v p1vs 0 pwl(0 0 2.062u 0 2.0622u {vdd} 2.504u {vdd} 2.5042u 0
+ 5.062u 0 5.0622u {vdd} 5.504u {vdd} 5.5042u 0 6.062u 0 6.0622u {vdd} 6.504u {vdd} 6.5042u 0
+ 7.062u 0 7.0622u {vdd} 7.504u {vdd} 7.5042u 0)
Vp2  p2s  0 pulse(0 {vdd} 508n  0.2n 0.2n 493.8n 1u)
Vstb stbs 0 pulse(0 {vdd} 20n   0.2n 0.2n 19.8n  1u)
* Reset through cycles 0 to 2, which also lets the common-mode feedback banks settle
* from the arbitrary charge of the DC solution; p2a in cycles 3 and 4, p2v in 5 to 7.
* Cycle 2 also runs a VBE transfer under reset, so the unit pair starts joined as it
* does in a conversion.
Vp2a p2as 0 pwl(0 0 3.51u 0 3.5102u {vdd} 4.004u {vdd} 4.0042u 0 4.51u 0 4.5102u {vdd} 5.004u {vdd} 5.0042u 0)
Vp2v p2vs 0 pwl(0 0 2.51u 0 2.5102u {vdd} 3.004u {vdd} 3.0042u 0 5.51u 0 5.5102u {vdd} 6.004u {vdd} 6.0042u 0 6.51u 0 6.5102u {vdd} 7.004u {vdd} 7.0042u 0
+ 7.51u 0 7.5102u {vdd} 8.004u {vdd} 8.0042u 0)
Vrst rsts 0 pwl(0 {vdd} 3.003u {vdd} 3.0032u 0)
Xb1  p1s  0 0 vdd vdd p1  sky130_fd_sc_hd__buf_2
Xb1d p1ds 0 0 vdd vdd p1da sky130_fd_sc_hd__buf_2
Xb1v p1vs 0 0 vdd vdd p1d  sky130_fd_sc_hd__buf_2
Xb2  p2s  0 0 vdd vdd p2  sky130_fd_sc_hd__buf_2
Xb2a p2as 0 0 vdd vdd p2a sky130_fd_sc_hd__buf_2
Xb2v p2vs 0 0 vdd vdd p2v sky130_fd_sc_hd__buf_2
Xbr  rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xbs  stbs 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2
Vp1x p1dx 0 0

* Integrator and its comparator
Xint vdd 0 vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx p1d p2a p2v rst outp outn pintherm_integrator
Xcmp vdd 0 outn outp stb 0 d db pintherm_comparator

.tran 1n 8.1u 0 2n

.control
set num_threads=1
save v(outp) v(outn) v(e1) v(e2) v(xint.xp) v(xint.xn)
run
let vd = v(outp) - v(outn)

* Output left by each p2, read 1 ns before p2 opens, and what is left of it at the
* strobe and just before p1 closes. The emitters are read 1 ns before p1 opens, so the
* ideal steps hold the true dVBE and VBE, not the values disturbed by the sampling.
let dout = vector(7)
let de = vector(7)
let ve = vector(7)
let drift_stb = vector(7)
let drift_win = vector(7)
let k = 1
while k le 6
  let t_hold = (k + 2)*1e-6 + 1e-9
  let t_stb = (k + 2)*1e-6 + 19.5e-9
  let t_p1 = (k + 2)*1e-6 + 59.5e-9
  let t_smp = (k + 1)*1e-6 + 0.501e-6
  meas tran vh find vd at=$&t_hold
  meas tran vs find vd at=$&t_stb
  meas tran vw find vd at=$&t_p1
  meas tran e1s find v(e1) at=$&t_smp
  meas tran e2s find v(e2) at=$&t_smp
  let dout[k] = vh
  let drift_stb[k] = vs - vh
  let drift_win[k] = vw - vh
  let de[k] = e2s - e1s
  let ve[k] = e1s
  let k = k + 1
end

* Steps of cycles 1-2 (p2a) and 3-5 (p2v) against alpha Cu dVBE / Cint and Cu VBE / Cint
let err_a = 0
let k = 2
while k le 3
  let step = dout[k] - dout[k-1]
  let ideal = -20*de[k]/4
  let e = 100*(step - ideal)/abs(ideal)
  echo "cycle $&k dVBE step $&step V, ideal $&ideal V, error $&e %"
  if abs(e) gt abs(err_a)
    let err_a = e
  end
  let k = k + 1
end
let err_v = 0
while k le 6
  let step = dout[k] - dout[k-1]
  let ideal = ve[k]/4
  let e = 100*(step - ideal)/abs(ideal)
  echo "cycle $&k VBE step $&step V, ideal $&ideal V, error $&e %"
  if abs(e) gt abs(err_v)
    let err_v = e
  end
  let k = k + 1
end
let reset_mv = 1e3*dout[1]
let drift_stb_uv = 1e6*vecmax(abs(drift_stb))
let drift_win_uv = 1e6*vecmax(abs(drift_win))
let swing_mv = 1e3*vecmax(abs(dout))
echo "reset_mv = $&reset_mv"
echo "step_err_a_pct = $&err_a"
echo "step_err_v_pct = $&err_v"
echo "drift_strobe_uv = $&drift_stb_uv"
echo "drift_window_uv = $&drift_win_uv"
echo "swing_mv = $&swing_mv"
.endc
.end
