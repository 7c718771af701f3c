* pintherm comparator: StrongARM latch and SR latch with dominant force0

.subckt pintherm_comparator VDD VSS inp inn strobe force0 d db

* Every PMOS outside the StrongARM core is high-Vt. A regular pfet_01v8 leaks
* 170 to 220 nA per um of width at ff, 125 C, 1.98 V, which made nearly all of
* the comparator's current.

* strobe inverter for the PMOS tail and the precharge
Xsp strobeb strobe VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn strobeb strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* StrongARM latch
* PMOS input, because a 0.6 V common mode leaves an NMOS pair below threshold at ss and -40 C.
* xb rises when V(inp) > V(inn). Both ends rest at VSS while strobe is low.
Xtail tail strobeb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W for gm at the small overdrive of ss and -40 C, L at minimum to keep kickback charge small
* Its well is tail. On VDD the wells coupled each supply edge into inp and inn, the integrator's outputs, which
* in p1 are the banks' top plates.
Xinp ya inp tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn yb inn tail tail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration pairs at minimum length for speed
Xpa xa xb ya VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb xb xa yb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xna xa xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnb xb xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* discharge of outputs and inner nodes, so no memory is left from the last decision
Xra xa strobeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrb xb strobeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrya ya strobeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xryb yb strobeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* force0 inverter
Xfp force0b force0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfn force0b force0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch input inverters
* They present the same load to xa and xb whatever state the SR latch holds. Driving the latch gates directly
* gave xa and xb state-dependent Miller loads, a hysteresis of a few mV at tt that held d at its last value.
Xap xan xa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xan xan xa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbp xbn xb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbn xbn xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch
* q = !((xbn | force0) & qb) and qb = !(xan & q & !force0), so force0 = 1 gives q = 0 whatever xa and xb do.
Xq1p q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xq2p q xbn qm VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xq3p qm force0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xq1n q qb qn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xq2n qn xbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xq3n qn force0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb1p qb xan VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb2p qb q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb3p qb force0b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xb1n qb xan qb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb2n qb1 q qb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xb3n qb2 force0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output drivers for the clock generator's d latch and the controller
Xi1p qi q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi1n qi q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xi2p d qi VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xi2n d qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi3p db d VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xi3n db d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pintherm_comparator
