* pintherm top level
.include pintherm_bias.spice
.include pintherm_frontend.spice
.include pintherm_integrator.spice
.include pintherm_comparator.spice
.include pintherm_clockgen.spice
.include pintherm_ctrl_if.spice

.subckt pintherm VDD VSS clk rst_n pd start osr0 osr1 cont
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 done drdy

* clock root for the clock generator and the controller
Xclkbuf clk VSS VSS VDD VDD clk_i sky130_fd_sc_hd__clkbuf_2
Cw_clk clk_i VSS 10f

Xbias VDD VSS pwr vddf vbp vbpc vbn vbnc vcm pintherm_bias
Xfe vddf VSS vbp vbpc steer0 steer1 steer2 steer3 e1 e2 pintherm_frontend
Xint VDD VSS vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v int_rst outp outn pintherm_integrator
* d = 1 (a VBE transfer) when V(outp) < V(outn)
Xcmp VDD VSS outn outp strobe force0 d db pintherm_comparator
Xcg VDD VSS pwr clk_i d swap p1 p2 p1da p1dx dl p2a p2v strobe pintherm_clockgen
Xctl VDD VSS clk_i rst_n pd start osr0 osr1 cont d steer0 steer1 steer2 steer3 swap int_rst force0 pwr
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 done drdy
+ pintherm_ctrl_if
Cw_pwr pwr VSS 10f

* wire loads
Cw_e1 e1 VSS 20f
Cw_e2 e2 VSS 20f
Cw_outp outp VSS 10f
Cw_outn outn VSS 10f
Cw_d d VSS 5f
Cw_vbp vbp vddf 10f
Cw_vbpc vbpc vddf 10f
Cw_vbn vbn VSS 10f
Cw_vbnc vbnc VSS 10f
Cw_vcm vcm VSS 10f
.ends pintherm
