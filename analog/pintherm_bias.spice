* pintherm_bias: cascoded beta multiplier, filtered front-end supply and vcm

.subckt pintherm_bias VDD VSS pwr vddf vbp vbpc vbn vbnc vcm

* Supply filter
* Rf is about 6 kohm and Cf about 100 pF (thirty inverted nfets), so tau is about
* 600 ns. The slope that a 5 MHz square ripple leaves on vddf reaches both
* emitters through every unit source's wells and gates, and the transient that
* follows each ripple edge differs on the 1-unit and 3-unit emitters: at a tau
* of 150 ns it shifted dVBE by 0.08 % at ss_cold. The 80..120 mV drop at
* 14..20 uA of load comes out of the front-end headroom.
Xrf   VDD vddf VSS sky130_fd_pr__res_high_po w=2.85 l=52
Xcf0  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf1  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf2  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf3  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf4  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf5  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf6  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf7  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf8  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf9  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf10 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf11 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf12 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf13 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf14 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf15 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf16 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf17 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf18 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf19 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf20 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf21 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf22 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf23 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf24 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf25 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf26 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf27 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf28 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcf29 VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Loop, PMOS side on vddf
* Same lvt geometry as the front-end unit source and cascode, so vbp and vbpc
* give I_u there. Long-channel regular pfets need VSG above 1.2 V, which the
* stack cannot spare at 1.62 V.
Xpa   pa   vbp  vddf vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpca  vbnc vbpc pa   vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpb   pb   vbp  vddf vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpcb  vbp  vbpc pb   vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Cascode gate drops
* I_u*Rcp (about 0.2 V) sets the unit source's V_SD and I_u*Rcn (about
* 0.18 V) the sink's V_DS. Both follow the loop's PTAT drop, so their ratio
* to R is a balance between ss, -40 C and ff, 125 C at 1.62 V.
Xrcp  vbp  vbpc VSS sky130_fd_pr__res_high_po w=0.35 l=110
Xrcn  vbnc vbn  VSS sky130_fd_pr__res_high_po w=0.35 l=99

* Loop, NMOS side
* Unit sink for vbn/vbnc: nfet_01v8_lvt W = 2 um, L = 4 um, cascode
* nfet_01v8_lvt W = 6 um, L = 2 um, about 2 uA. Low Vt keeps vbnc near 0.8 V,
* which leaves the A-side PMOS cascode saturated at ff, 125 C, 1.62 V.
* The B-side cascode's drain follows vddf. At L = 1 um its DIBL moved nb and
* gave I_u a supply slope of 1.1 %/V at ss, -40 C, and L = 2 um halves it.
* The OTA's L = 1 um cascodes still see the same vbnc, because vbnc is set by
* vbn and Rcn alone.
* K = 4 and R of about 25 kohm give I_u of about 2 uA at tt, 27 C.
Xnca  vbn  vbnc na   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xna   na   vbn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xncb  vbpc vbnc nb   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnb0  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb1  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb2  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb3  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr    nr   VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=44

* Start-up
* The long pull-up chain sources a fraction of a microamp into ns and turns on above
* about 1.1 V of vddf. A unit sink takes it over once the loop carries a few
* percent of I_u. The NAND and inverter make the ns threshold sharp and drive
* the injector gate fully to 0, so the injector is off in operation and
* cannot shift I_u.
Xsup0 su1  VSS  vddf vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup1 su2  VSS  su1  vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup2 su3  VSS  su2  vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup3 su4  VSS  su3  vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup4 su5  VSS  su4  vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup5 ns   VSS  su5  vddf sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsdn  ns   vbn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Asleep the sink is off, so the chain leaves ns at vddf and draws nothing. The
* NAND on pwr keeps the injector off until pwr rises, and then fires it from
* that state exactly as a supply ramp does.
Xsi1n nsb  ns   nsx  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsi1m nsx  pwr  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsi1p nsb  ns   vddf vddf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsi1q nsb  pwr  vddf vddf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* High Vt, because this PMOS is off across the whole of vddf both in operation
* and asleep, where a regular pfet leaks about 0.1 uA at ff, 125 C.
Xsi2n ng   nsb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsi2p ng   nsb  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The injector pulls vbp to VSS. Tied into vbn, its own current lifted the
* sense gate and turned it off while the loop carried only tens of nA at ss,
* -40 C, and the loop then took about 20 us to grow. At W = 2 um, L = 1 um it
* pulled vbp to 50 mV before the sense saw vbn rise, I_u overshot to 2.4 times
* its final value, and a wake-up took 16.5 us at ff, 125 C, 1.62 V. At L = 16 um
* the loop grew slowly at ss, 125 C instead (14.5 us), and L = 8 um balances them.
Xsinj vbp  ng   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down
* pwr low holds vbp and vbpc at vddf and vbn and vbnc at VSS, which turns off
* the loop, the vcm branch and the front end. The PMOS clamps are high Vt and
* 1 um long, because in operation their leakage adds to the B-side current
* and so to I_u.
Xpwn  pwrb pwr  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpwp  pwrb pwr  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofp  vbp  pwr  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofpc vbpc pwr  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofn  vbn  pwrb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofnc vbnc pwrb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-mode reference
* I_u into about 300 kohm, VSS-referenced and PTAT (0.5 V at -40 C, 0.8 V at 125 C).
Xpm   pm   vbp  vddf vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpcm  vcm  vbpc pm   vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xrcm  vcm  VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=315

* Decoupling
* vbp and vbpc ride on vddf. Xcbp (3.2 pF) keeps the unit VSG steady while the
* filtered ripple moves vddf. It is four 20 um units, because the kit's MIM
* generator draws at most 30 um a side.
Xcbp0 vbp  vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcbp1 vbp  vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcbp2 vbp  vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcbp3 vbp  vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xcbpc vbpc vddf sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccm  vcm  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Wire loads
Cw_vbp  vbp  VSS 5f
Cw_vbpc vbpc VSS 5f
Cw_vbn  vbn  VSS 5f
Cw_vbnc vbnc VSS 5f
Cw_vcm  vcm  VSS 5f
Cw_pwrb pwrb VSS 2f

.ends pintherm_bias
