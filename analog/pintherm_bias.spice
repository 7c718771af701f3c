* pintherm_bias: cascoded beta multiplier, filtered front-end supply and vcm

* Every resistor is drawn as equal segments in series. Each segment has its own
* contact heads and end length (worth about 0.97 um of body at 0.35 um wide and
* 1.26 um at 2.85 um), so the segments are shortened to keep the resistance of
* one device of the full length.

.subckt pintherm_bias VDD VSS pwr vddf vbp vbpc vbn vbnc vcm

* Supply filter
* Rf is about 6 kohm and Cf about 100 pF (thirty inverted nfets), so tau is about
* 600 ns. The slope that a 5 MHz square ripple leaves on vddf reaches both
* emitters through every unit source's wells and gates, and the transient that
* follows each ripple edge differs on the 1-unit and 3-unit emitters: at a tau
* of 150 ns it shifted dVBE by 0.08 % at ss_cold. The 80..120 mV drop at
* 14..20 uA of load comes out of the front-end headroom.
* Xrf has the resistance of 52 um, as four segments of 12.06 um.
Xrf0  VDD  rf1  VSS  sky130_fd_pr__res_high_po w=2.85 l=12.06
Xrf1  rf1  rf2  VSS  sky130_fd_pr__res_high_po w=2.85 l=12.06
Xrf2  rf2  rf3  VSS  sky130_fd_pr__res_high_po w=2.85 l=12.06
Xrf3  rf3  vddf VSS  sky130_fd_pr__res_high_po w=2.85 l=12.06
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
* Rcp has the resistance of 110 um (ten segments of 10.13 um), Rcn of 99 um
* (nine of 10.14 um).
Xrcp0 vbp  cp1  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp1 cp1  cp2  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp2 cp2  cp3  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp3 cp3  cp4  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp4 cp4  cp5  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp5 cp5  cp6  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp6 cp6  cp7  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp7 cp7  cp8  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp8 cp8  cp9  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcp9 cp9  vbpc VSS  sky130_fd_pr__res_high_po w=0.35 l=10.13
Xrcn0 vbnc cn1  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn1 cn1  cn2  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn2 cn2  cn3  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn3 cn3  cn4  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn4 cn4  cn5  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn5 cn5  cn6  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn6 cn6  cn7  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn7 cn7  cn8  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14
Xrcn8 cn8  vbn  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.14

* Loop, NMOS side
* Unit sink for vbn/vbnc: nfet_01v8_lvt W = 2 um, L = 4 um, cascode
* nfet_01v8_lvt W = 6 um, L = 2 um, about 2 uA. Low Vt keeps vbnc near 0.8 V,
* which leaves the A-side PMOS cascode saturated at ff, 125 C, 1.62 V.
* The B-side cascode's drain follows vddf. At L = 1 um its DIBL moved nb and
* gave I_u a supply slope of 1.1 %/V at ss, -40 C, and L = 2 um halves it.
* The OTA's L = 1 um cascodes still see the same vbnc, because vbnc is set by
* vbn and Rcn alone.
* K = 4 and R of about 45 kohm give I_u of about 2 uA at tt, 27 C.
Xnca  vbn  vbnc na   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xna   na   vbn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xncb  vbpc vbnc nb   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnb0  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb1  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb2  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb3  nb   vbn  nr   VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R has the resistance of 44 um, as four segments of 10.27 um.
Xr0   nr   r1   VSS  sky130_fd_pr__res_high_po w=0.35 l=10.27
Xr1   r1   r2   VSS  sky130_fd_pr__res_high_po w=0.35 l=10.27
Xr2   r2   r3   VSS  sky130_fd_pr__res_high_po w=0.35 l=10.27
Xr3   r3   VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=10.27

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
* I_u into about 280 kohm, VSS-referenced and PTAT (0.47 V at -40 C, 0.75 V at 125 C).
* Fourteen segments, not fifteen: at ss, 125 C, 1.62 V with low R and C, vcm reached 0.98 V in one mismatch
* sample, which left the OTA's tail 0.13 V and its PMOS cascodes 0.15 V, and the integrator leaked 1.5 % a
* cycle. The fourteenth segment still leaves the NMOS output cascodes 0.14 V at full swing at ss, -40 C.
Xpm   pm   vbp  vddf vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xpcm  vcm  vbpc pm   vddf sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* Rcm has the resistance of 281 um, as fourteen segments of 20.10 um.
Xrcm0 vcm  cm1  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm1 cm1  cm2  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm2 cm2  cm3  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm3 cm3  cm4  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm4 cm4  cm5  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm5 cm5  cm6  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm6 cm6  cm7  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm7 cm7  cm8  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm8 cm8  cm9  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm9 cm9  cm10 VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm10 cm10 cm11 VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm11 cm11 cm12 VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm12 cm12 cm13 VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10
Xrcm13 cm13 VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=20.10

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

.ends pintherm_bias
