* pintherm ripple benches' circuit

* The front end with its next stage as the top level wires it: the bias, the integrator (sampler and OTA) with
* the comparator on its outputs, and the top level's wire loads, all on the rippled supply. The controller's
* outputs and the clock generator's phases come through kit cells on VDD, from sources that run the loop's own
* decisions for this corner's emitter voltages (ripple_decisions.inc).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_integrator.spice
.include ../analog/pintherm_comparator.spice

* Supply: 100 mV p-p square wave with 1 ns edges, kept inside 1.62..1.98 V. Each run sets its frequency and phase.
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
