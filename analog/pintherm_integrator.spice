* pintherm_integrator: fully differential SC integrator with correlated double sampling
.include pintherm_ota.spice
.include pintherm_sampler.spice

.subckt pintherm_integrator VDD VSS vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn

* Input network and amplifier
* xp faces outn through Cint in p2, so a p2a transfer lowers V(outp) - V(outn) by
* alpha Cu dVBE / Cint and a p2v transfer raises it by Cu VBE / Cint.
Xsmp VDD VSS vddf e1 e2 xp xn p1da p1dx dl p2a p2v pintherm_sampler
Xota VDD VSS xp xn outp outn vcm vbn vbnc p1 p2 pintherm_ota

* Local complements
* High-Vt PMOS, because an inverter asleep with its input high leaks through a regular one.
Xi1n p1b  p1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p p1b  p1  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n p2b  p2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p p2b  p2  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xirn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xirp rstb rst VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Offset sampling, p1
* Each input is tied to the opposite output.
Xfp_n xp   p1   outn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfp_p xp   p1b  outn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfn_n xn   p1   outp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn_p xn   p1b  outp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cint plates, p2
* Cint sits from the output to a plate (ip, in) that joins the OTA input in p2 and
* floats through p1. The gate therefore opens at the virtual ground, where its channel
* charge does not depend on the output level, and the two sides cancel. With the gate
* at the output instead, the injection grew with the output and leaked 0.35 % of it a cycle.
* The floating plate holds the state because its charge only counts at the same
* virtual-ground voltage at the end of each p2, so its junction capacitance drops out.
* The channel charge of these gates still moves with the output level and leaks part of
* it each cycle, so the NMOS half is minimum size. The PMOS half is twice as wide to
* balance it at ff, 125 C, where an equal PMOS left a fixed step of about -90 uV a cycle.
Xtp_n ip   p2   xp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_p ip   p2b  xp   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtn_n in   p2   xn   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn_p in   p2b  xn   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Reset
Xrp_n ip   rst  outn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrp_p ip   rstb outn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_n in   rst  outp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrn_p in   rstb outp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cint, 4 Cu a side, the sampler's unit
Xcip0 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip1 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip2 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip3 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin0 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin1 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin2 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin3 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Wire loads
Cw_ip   ip   VSS 3f
Cw_in   in   VSS 3f
Cw_outp outp VSS 5f
Cw_outn outn VSS 5f
Cw_p1b  p1b  VSS 2f
Cw_p2b  p2b  VSS 2f

.ends pintherm_integrator
