* pintherm_ota: fully differential folded-cascode OTA with switched-capacitor common-mode feedback

.subckt pintherm_ota VDD VSS xp xn outp outn vcm vbn vbnc p1 p2

* Every NMOS current device is the bias block's unit sink (nfet_01v8_lvt W = 2 um, L = 4 um, I_u)
* and every PMOS current device one unit of pfet_01v8_lvt W = 16 um, L = 2 um at I_u.
* Mirrors are built from separate unit instances, so no ratio rests on a width bin.
* Regular-Vt devices do not fit: on vbn a regular nfet carries a fraction of I_u, and a
* regular pfet needs a V_SG near 1.25 V at ss, -40 C, which leaves no room at 1.62 V.

* PMOS load bias
* Xbp_p copies the load at the load's own V_SD, through a cascode on vpbc.
Xbp_n     bpd   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp_c     vpb   vbnc  bpd   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbp_pc    vpb   vpbc  bps   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbp_p     bps   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascode bias
* Self-cascode: the long Xbc_p runs in triode under the diode Xbc_pc, a copy of the
* output cascode, and sets the load V_SD (0.24 V at ss, -40 C, 0.33 V at tt, 0.46 V at
* ff, 125 C). A resistor drop under the diode was tried and fails at ff, 125 C, where
* the lvt V_SG falls to 0.35 V while I_u rises. W = 1.5 um: at 1 um the load took 0.57 V
* at ss, 125 C, 1.62 V with low R, where vcm rises to 0.9 V, and left the output cascode
* 0.18 V, so the gain fell to 65.6 dB; 1.5 um leaves it 0.28 V there (74.4 dB) and the
* load 0.24 V at ss, -40 C. 2 um gave 75.9 dB there but cost the OTA bench its operating
* point at ss_cold.
Xbc_n     vpbc  vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbc_pc    vpbc  vpbc  bcs   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbc_p     bcs   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Tail, 4 I_u
Xtail0    tail  vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail1    tail  vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail2    tail  vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail3    tail  vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input pair
* The pair sits in its own well on tail, and tail is held to VSS by a MOS capacitor. In p2 the summing nodes'
* common mode is held only by Cint, so with the well on VDD a supply edge dragged them about 37 mV through the
* well and the tail, and the sampler's small asymmetries turned that into a dVBE step error of 2.5 % under the
* ripple row's square wave. Well on tail alone gave 1.2 %, and a capacitor on tail takes the common-mode kick to a
* few millivolts. It is a 20 um MIM (0.8 pF): a 3.3 pF NMOS capacitor there, in inversion at the tail's level,
* sent Newton to NaN or to the dead state in the OTA bench's operating point at tt and ss_cold.
Xin_p     fn    xp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n     fp    xn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xct0      VSS   tail  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Folding sinks, 3 I_u a side
* Two units sit on vbn and one on the feedback node cmfb, which gives the CMFB a range of
* one unit and keeps its loop gain below that of the differential path.
Xsk_p0    fp    vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsk_p1    fp    vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_p     fp    cmfb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsk_n0    fn    vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsk_n1    fn    vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm_n     fn    cmfb  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output branches, 1 I_u each
* The NMOS cascode is the bias cascode's W/L at twice its length and width. Its output
* resistance sets the gain, because the folding node carries three sinks and an input
* device. Doubling the length from 2 um gave about 5 dB and cost 6 deg of margin.
Xnc_p     outp  vbnc  fp    VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xnc_n     outn  vbnc  fn    VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xld_p     sp    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xld_n     sn    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpc_p     outp  vpbc  sp    vw   sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpc_n     outn  vpbc  sn    vw   sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output cascode well
* The output cascodes sit in a well of their own on vw, VDD through about 270 kohm with 2.8 pF to VSS, which
* carries no current. On VDD their drain junctions and the well under the channel kicked both outputs at every
* supply edge, unequally when the outputs held the integrator's state, and the OTA could not take that out in
* the 2 ns before p2 opens (0.3 % of the dVBE step under the ripple row's square wave, 0.1 % with this well).
* The bias copies Xbp_pc and Xbc_pc stay on VDD: in the quiet well they let vpb and vpbc lag the supply (0.3 %).
* Xrw has the resistance of 40 um, as two segments.
Xrw0      VDD   rw    VSS  sky130_fd_pr__res_high_po w=0.35 l=20
Xrw1      rw    vw    VSS  sky130_fd_pr__res_high_po w=0.35 l=20
Xcw       VSS   vw    VSS   VSS  sky130_fd_pr__nfet_01v8 w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS bias gates held to VDD
* The output cascodes' gates see the quiet well, so vpbc lagged a supply edge by about 25 ns at ff, 125 C
* (0.25 % with the edge 25 ns before a sampling instant). A low-Vt MOS capacitor from each PMOS bias gate to
* VDD keeps V_SG through the edge (0.07 % there).
Xdpbc     VDD   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb      VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Common-mode feedback
* Two banks take turns: one is charged to vcm - vbn while the other sits between the
* outputs and cmfb, so cmfb settles where the output common mode equals vcm and the
* sinks match the unit that vbn was made for. Bank a is refreshed in p1 and connected
* from the end of p1 through p2 and the strobe window. Bank b is connected in p1 and
* refreshed in p2. A freshly refreshed bank therefore never joins the outputs while they
* hold the integrator's result open loop: it would share charge with them and shrink
* the held output by about 40 %.
* A bank's refresh switches close only after its connect switches have opened and open
* before they close again. With p1 and p2 both high, a state the clock generator never
* makes, every switch is open, which lets the stability bench close bank a itself.
* Cs = 5 um x 5 um, about 55 fF a side, comparable to the gate load on cmfb.

* Bank drives: ra = p1 & !p2, rb = p2 & !p1, ca = !(p1 | ra)
* High-Vt PMOS: with p1 and p2 stopped low, ra and rb each rest with a PMOS off across the full supply.
Xia_n     p1b   p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xia_p     p1b   p1    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib_n     p2b   p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p     p2b   p2    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_n0    ra    p1b   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_n1    ra    p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_p0    ram   p1b   VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_p1    ra    p2    ram   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_n0    rb    p2b   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_n1    rb    p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_p0    rbm   p2b   VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_p1    rb    p1    rbm   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca_n0    ca    p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca_n1    ca    ra    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca_p0    cam   p1    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca_p1    ca    ra    cam   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bank a
Xcsa_p    sat_p sab_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcsa_n    sat_n sab_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrat_p    sat_p ra    vcm   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrab_p    sab_p ra    vbn   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcat_p    sat_p ca    outp  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcab_p    sab_p ca    cmfb  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrat_n    sat_n ra    vcm   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrab_n    sab_n ra    vbn   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcat_n    sat_n ca    outn  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcab_n    sab_n ca    cmfb  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bank b
Xcsb_p    sbt_p sbb_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcsb_n    sbt_n sbb_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrbt_p    sbt_p rb    vcm   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrbb_p    sbb_p rb    vbn   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcbt_p    sbt_p ra    outp  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcbb_p    sbb_p ra    cmfb  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrbt_n    sbt_n rb    vcm   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrbb_n    sbb_n rb    vbn   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcbt_n    sbt_n ra    outn  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcbb_n    sbb_n ra    cmfb  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pintherm_ota
