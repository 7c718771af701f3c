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
* Self-cascode: the long Xbc_p runs in triode under the diode Xbc_pc and sets the load
* V_SD. Xbc_pc is the output cascode's W/L at four times its length, so the short output
* cascode takes 0.13 to 0.19 V less V_SG and the loads sit that much above Xbc_p's drop:
* 0.29 V at ss, -40 C, 0.39 V at tt, 0.51 V at ff, 125 C (schematic). A resistor drop
* under the diode was tried and fails at ff, 125 C, where the lvt V_SG falls to 0.35 V
* while I_u rises. W = 3 um is set by ss, 125 C, 1.62 V with low R and C, where vcm rises
* to 0.84 V and I_u is highest. At 1.5 um the load took 0.62 V there and the output
* cascode 0.17 V, and the gain fell to 59.2 dB; at 3 um they take 0.46 V and 0.33 V
* (66.5 dB, schematic), and the gain at ss, -40 C is 67.6 dB. With Xbc_p at 2.5 um, a
* copy of the output cascode in its own well as Xbc_pc gained only 0.8 dB there.
Xbc_n     vpbc  vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbc_pc    vpbc  vpbc  bcs   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbc_p     bcs   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Tail, 4 I_u, cascoded
* The cascode keeps the tail current and the tail units' drain junctions off the supply. With the units straight
* on tail, each supply edge moved the tail current through their output conductance and pushed their junction
* charge through the pair, and the output common mode followed the supply by about 6 %. In p1 the banks' top
* plates sit on the outputs, so that common mode reaches both emitters, and the 1-unit emitter's three times
* higher impedance turns it into dVBE.
Xtail0    tm    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail1    tm    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail2    tm    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtail3    tm    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtc       tail  vtc   tm    tm   sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Tail cascode bias
* tm sits one I_u drop across Rt below VDD, because Xtd copies the cascode at a quarter of its current. Rt is
* about 80 kohm: it leaves the units 0.13 V at ss, -40 C and the cascode 0.07 V at ss, 125 C, 1.62 V with low R
* and C, where vcm is highest; the cascode gate's vpbc would have left it none there. The well of each PMOS here is
* its own source.
Xtr0      VDD   trm   VSS  sky130_fd_pr__res_high_po w=0.35 l=45
Xtr1      trm   tr    VSS  sky130_fd_pr__res_high_po w=0.35 l=45
Xtd       vtc   vtc   tr    tr   sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtn       tnd   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtnc      vtc   vbnc  tnd   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdtc0     VDD   vtc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdtc1     VDD   vtc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdtc2     VDD   vtc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdtc3     VDD   vtc   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Input pair
* The pair sits in its own well on tail, and tail is held to VSS by a capacitor. In p2 the summing nodes'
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
Xpc_p     outp  vpbc  sp    sp   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpc_n     outn  vpbc  sn    sn   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output cascodes
* Each sits in a well of its own on its source, small, so that neither body effect nor a large drain junction ties
* the outputs to the supply. On VDD their drain junctions kicked both outputs at every supply edge, unequally when
* the outputs held the integrator's state. A quiet well (VDD through a filter) stopped the kick but let the
* cascodes' threshold follow each edge, so sp and sn, and with them the load current, lagged the supply for about
* 100 ns; at ff, 125 C that alone left 0.4 % of dVBE in the banks. 4 um by 0.5 um keeps the cascode's W/L and a
* quarter of its junction.

* PMOS bias gates held to VDD
* Low-Vt MOS capacitors from each PMOS bias gate to VDD keep V_SG through a supply edge. What little of an edge
* these gates miss they make up through their diodes in about 100 ns, which moves every PMOS current for as long,
* and the banks keep it as dVBE. vpb, which sets the loads and the tail, is the most sensitive and has eight: its
* drawn wiring adds about 14 fF towards VSS, the tail and vbnc, and with four the extracted OTA left 0.24 % of
* dVBE at tt under the ripple row's square wave.
Xdpbc0    VDD   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpbc1    VDD   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpbc2    VDD   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpbc3    VDD   vpbc  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb0     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb1     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb2     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb3     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb4     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb5     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb6     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdpb7     VDD   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* They run from vdl, VDD through about 37 kohm with 2.8 pF to VSS, because their gate levels reach the outputs and
* cmfb through the bank switches' channels. The drives draw only switching current.
Xrl0      VDD   rl    VSS  sky130_fd_pr__res_high_po w=0.35 l=20
Xrl1      rl    vdl   VSS  sky130_fd_pr__res_high_po w=0.35 l=20
Xcl       VSS   vdl   VSS   VSS  sky130_fd_pr__nfet_01v8 w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xia_n     p1b   p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xia_p     p1b   p1    vdl   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib_n     p2b   p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib_p     p2b   p2    vdl   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_n0    ra    p1b   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_n1    ra    p2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_p0    ram   p1b   vdl   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_p1    ra    p2    ram   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_n0    rb    p2b   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_n1    rb    p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_p0    rbm   p2b   vdl   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_p1    rb    p1    rbm   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca_n0    ca    p1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca_n1    ca    ra    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca_p0    cam   p1    vdl   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca_p1    ca    ra    cam   vdl  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
