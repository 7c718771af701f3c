* pintherm ripple benches' circuit

* The front end with its next stage as the top level wires it: the bias, the integrator (sampler and OTA) with
* the comparator on its outputs, the clock generator with the clock root, and the top level's wire loads, all on
* the rippled supply. The controller's outputs come through kit cells on VDD, from sources that run the loop's own
* decisions for this corner's emitter voltages (ripple_decisions.inc).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/pintherm_bias.spice
.include ../analog/pintherm_frontend.spice
.include ../analog/pintherm_integrator.spice
.include ../analog/pintherm_comparator.spice
.include ../analog/pintherm_clockgen.spice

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

* Cycle k starts with the host's clk rising at k us. clk comes from a buffer on the host's own quiet supply and
* reaches the clock generator through the clock root on VDD, as the top level wires it, so the phases' timing
* moves with the supply as on the chip. The controller's outputs move 0.6 ns after clk rises (the clock root and
* a flip-flop's clock-to-output) and reach the blocks through kit buffers, as in pintherm_ctrl_if. The loop's
* decision reaches the clock generator's d latch 45 ns after clk rises, when the comparator has decided; the
* comparator itself runs on its strobe with its d output loaded as on the chip. The sources of the steering,
* swap, reset, force0 and decision are written below, once this corner's decisions are known.
Vhost host 0 {centre}
Vclk clk_s 0 pulse(0 {centre} 0 0.2n 0.2n 499.8n 1u)
Xb_clk clk_s 0 0 host host clk sky130_fd_sc_hd__buf_2
Xclkbuf clk 0 0 VDD VDD clk_i sky130_fd_sc_hd__clkbuf_2
Cw_clk clk_i 0 10f
Xcg VDD 0 pwr clk_i d_loop swap p1 p2 p1da p1dx dl p2a p2v strobe pintherm_clockgen

Vpwr pwr_s 0 {centre}
Vrst rst_s 0 {centre}
Vforce force_s 0 0
Vsteer0 steer0_s 0 {centre}
Vsteer1 steer1_s 0 0
Vsteer2 steer2_s 0 0
Vsteer3 steer3_s 0 0
Vswap swap_s 0 0
Vdecision decision_s 0 {centre}
Xb_pwr pwr_s 0 0 VDD VDD pwr sky130_fd_sc_hd__buf_2
Xb_rst rst_s 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2
Xb_force force_s 0 0 VDD VDD force0 sky130_fd_sc_hd__buf_2
Xb_steer0 steer0_s 0 0 VDD VDD steer0 sky130_fd_sc_hd__buf_2
Xb_steer1 steer1_s 0 0 VDD VDD steer1 sky130_fd_sc_hd__buf_2
Xb_steer2 steer2_s 0 0 VDD VDD steer2 sky130_fd_sc_hd__buf_2
Xb_steer3 steer3_s 0 0 VDD VDD steer3 sky130_fd_sc_hd__buf_2
Xb_swap swap_s 0 0 VDD VDD swap sky130_fd_sc_hd__buf_2
Xb_decision decision_s 0 0 VDD VDD d_loop sky130_fd_sc_hd__buf_2

* Time points: breakpoints every window_step from 4 ns before to 10 ns after each clk edge, where the top plates
* open (p1 falls 2 to 3 ns after clk falls, p2 2 to 4 ns after clk rises); ripple_decisions.inc writes them
Vwindow window 0 pwl(0 0 1u 0)
Rwindow window 0 1meg
