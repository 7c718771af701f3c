* pintherm clock generator: non-overlapping phases, bottom-plate phases, strobe and d gating from kit cells
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt pintherm_clockgen VDD VSS pwr clk d swap p1 p2 p1da p1dx dl p2a p2v strobe

* Every phase waits for the phase before it, taken at the outputs, so the gaps hold whatever the loads.
* We use two delay lines of clkdlybuf4s50_1 (0.4 ns at tt, 0.65 ns at ss and -40 C, 0.3 ns at ff and
* 125 C), the slowest kit cell that simulates at every corner. dlygate4sd3_1 is not used because its
* 0.5 um hvt PMOS fails the model's parameter check at ss and -40 C.
* Line A is low while both p1 and p2 are low, so on either clock edge it times the main phase to its
* delayed phase, and then the next main phase to its own delayed phase.
* Line B carries one pulse per clock edge. At clk rise its rising edge times phi2d off to strobe and its
* falling edge times strobe to p1 (the comparator's decision time). At clk fall it times phi1d off to p2.
* The gates that feed back their own output are set-reset latches whose set and reset never overlap.

* clock input, gated by pwr
* Asleep every phase stops low. The clock gate holds ck low, which stops p1, the strobe and line A, and pwr
* holds p2 low although phi2 itself is set. The gate's latch takes pwr only while clk is low, so a pwr edge
* just after clk rises, as the controller makes it, can't cut short the p1 phase under way.
Xck clk pwr VSS VSS VDD VDD ck sky130_fd_sc_hd__dlclkp_1

* phi2: set by line B after phi1d is off, held until clk rises, and out to p2 only while awake
Xp2g line_b phi2 ck VSS VSS VDD VDD phi2 sky130_fd_sc_hd__o21ba_1
Xp2b phi2 pwr VSS VSS VDD VDD p2 sky130_fd_sc_hd__and2_2

* line A, three stages
Xaor p1 p2 VSS VSS VDD VDD main_on sky130_fd_sc_hd__or2_1
Xa1 main_on VSS VSS VDD VDD a1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xa2 a1 VSS VSS VDD VDD a2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xa3 a2 VSS VSS VDD VDD line_a sky130_fd_sc_hd__clkdlybuf4s50_1

* phi2d and phi1d: each rises with line A after its own main phase and holds itself until line A falls
Xph2d p2 phi2d line_a VSS VSS VDD VDD phi2d sky130_fd_sc_hd__o21a_1
Xph1d p1 phi1d line_a VSS VSS VDD VDD phi1d sky130_fd_sc_hd__o21a_1

* d latch, transparent only while phi2d is low, so a new d cannot glitch p2a or p2v
Xlat d phi2d VSS VSS VDD VDD d_l sky130_fd_sc_hd__dlxtn_1
Xp2a d_l phi2d VSS VSS VDD VDD p2a sky130_fd_sc_hd__and2b_1
Xp2v d_l phi2d VSS VSS VDD VDD p2v sky130_fd_sc_hd__and2_1

* the decision for the sampler, settled before phi1d closes
Xdl d_l VSS VSS VDD VDD dl sky130_fd_sc_hd__buf_1

* phi1d outputs
Xp1da swap phi1d VSS VSS VDD VDD p1da sky130_fd_sc_hd__and2b_1
Xp1dx swap phi1d VSS VSS VDD VDD p1dx sky130_fd_sc_hd__and2_1

* line B, thirteen stages, high from every delayed phase off until the strobe rises
* Its length is the comparator's time to decide before p1. Seven stages gave the schematic comparator 1.4 ns
* to spare at ss, -40 C, but the drawn one's latch nodes carry 2.7 fF of wiring and its d output settled 1.0 ns
* after p1 there. Ten stages left 0.5 ns, so six more stages (about 3 ns at ss, -40 C) were added.
Xoff2 p2a p2v VSS VSS VDD VDD p2off sky130_fd_sc_hd__nor2_1
Xoff1 p1da p1dx VSS VSS VDD VDD p1off sky130_fd_sc_hd__nor2_1
Xbin strobe p2off p1off VSS VSS VDD VDD idle sky130_fd_sc_hd__and3b_1
Xb1 idle VSS VSS VDD VDD b1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb2 b1 VSS VSS VDD VDD b2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb3 b2 VSS VSS VDD VDD b3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb4 b3 VSS VSS VDD VDD b4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb5 b4 VSS VSS VDD VDD b5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb6 b5 VSS VSS VDD VDD b6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb7 b6 VSS VSS VDD VDD b7 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb8 b7 VSS VSS VDD VDD b8 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb9 b8 VSS VSS VDD VDD b9 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb10 b9 VSS VSS VDD VDD b10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb11 b10 VSS VSS VDD VDD b11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb12 b11 VSS VSS VDD VDD b12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xb13 b12 VSS VSS VDD VDD line_b sky130_fd_sc_hd__clkdlybuf4s50_1

* strobe: set by line B while clk is high, held until clk falls
Xstb line_b strobe ck VSS VSS VDD VDD strobe sky130_fd_sc_hd__o21a_1

* phi1: clk and strobe high and the strobe's pulse out of line B
* The strobe rises two gate delays after line B, which reaches the and3b through one inverter, so p1
* stays low while the strobe rises.
Xp1g line_b ck strobe VSS VSS VDD VDD phi1 sky130_fd_sc_hd__and3b_1
Xp1b phi1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
.ends pintherm_clockgen
