* pintherm clock generator: non-overlapping phases, bottom-plate phases, strobe and d gating from kit cells
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt pintherm_clockgen VDD VSS clk d swap p1 p2 p1da p1dx p1d p2a p2v strobe

* Every phase waits for the delayed phase before it, taken at the outputs, so the gaps hold whatever the loads.
* Delays are clkdlybuf4s50_1 stages (0.4 ns at tt, 0.68 ns at ss and -40 C). dlygate4sd3_1 is not used because
* its 0.5 um hvt PMOS fails the model's parameter check at ss and -40 C.

* clock input
Xck clk VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_1

* phi2: clk low and every phi1d output low for four stages
Xp2g ck p1doff_d VSS VSS VDD VDD phi2 sky130_fd_sc_hd__and2b_1
Xp2b phi2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__buf_2

* phi2d, four stages after p2
Xda1 p2 VSS VSS VDD VDD da1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xda2 da1 VSS VSS VDD VDD da2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xda3 da2 VSS VSS VDD VDD da3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xda4 da3 VSS VSS VDD VDD phi2d sky130_fd_sc_hd__clkdlybuf4s50_1

* d latch, transparent only while phi2d is low, so a new d cannot glitch p2a or p2v
Xlat d phi2d VSS VSS VDD VDD d_l sky130_fd_sc_hd__dlxtn_1
Xp2a d_l phi2d VSS VSS VDD VDD p2a sky130_fd_sc_hd__and2b_1
Xp2v d_l phi2d VSS VSS VDD VDD p2v sky130_fd_sc_hd__and2_1

* strobe: clk high and both gated phi2d outputs low for six stages
Xsen p2a p2v VSS VSS VDD VDD sen sky130_fd_sc_hd__nor2_1
Xdb1 sen VSS VSS VDD VDD db1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdb2 db1 VSS VSS VDD VDD db2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdb3 db2 VSS VSS VDD VDD db3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdb4 db3 VSS VSS VDD VDD db4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdb5 db4 VSS VSS VDD VDD db5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdb6 db5 VSS VSS VDD VDD sen_d sky130_fd_sc_hd__clkdlybuf4s50_1
Xstb ck sen_d VSS VSS VDD VDD strobe sky130_fd_sc_hd__and2_1

* phi1: clk high and strobe high for eight stages
* This window is the comparator's decision time, 2.7 ns at ss and -40 C against 5.4 ns here.
Xdc1 strobe VSS VSS VDD VDD dc1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc2 dc1 VSS VSS VDD VDD dc2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc3 dc2 VSS VSS VDD VDD dc3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc4 dc3 VSS VSS VDD VDD dc4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc5 dc4 VSS VSS VDD VDD dc5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc6 dc5 VSS VSS VDD VDD dc6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc7 dc6 VSS VSS VDD VDD dc7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdc8 dc7 VSS VSS VDD VDD strobe_d sky130_fd_sc_hd__clkdlybuf4s50_1
Xp1g ck strobe_d VSS VSS VDD VDD phi1 sky130_fd_sc_hd__and2_1
Xp1b phi1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2

* phi1d, four stages after p1, and its swap-gated copies
Xdd1 p1 VSS VSS VDD VDD dd1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdd2 dd1 VSS VSS VDD VDD dd2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdd3 dd2 VSS VSS VDD VDD dd3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xdd4 dd3 VSS VSS VDD VDD phi1d sky130_fd_sc_hd__clkdlybuf4s50_1
Xp1d phi1d VSS VSS VDD VDD p1d sky130_fd_sc_hd__buf_1
Xp1da swap phi1d VSS VSS VDD VDD p1da sky130_fd_sc_hd__and2b_1
Xp1dx swap phi1d VSS VSS VDD VDD p1dx sky130_fd_sc_hd__and2_1

* phi1d released: all three outputs low, then four stages
Xoff p1d p1da p1dx VSS VSS VDD VDD p1doff sky130_fd_sc_hd__nor3_1
Xde1 p1doff VSS VSS VDD VDD de1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xde2 de1 VSS VSS VDD VDD de2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xde3 de2 VSS VSS VDD VDD de3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xde4 de3 VSS VSS VDD VDD p1doff_d sky130_fd_sc_hd__clkdlybuf4s50_1
.ends pintherm_clockgen
