* pintherm_sampler: the integrator's switched-capacitor network, alpha = 20 unit capacitors per bank, Cint = 4

.subckt pintherm_sampler VDD VSS vss_vbe vddf_in e1 e2 xp xn outp outn p1 p2 p1da p1dx dl p2a p2v rst

* Switch supply filter
* The switches, their wells and their drives run from vddf after a second RC section (about 20 kohm
* and 10 pF). The PMOS wells and the off gates draw the same current from the supply's slope into both
* emitters, and the 1-unit emitter has three times the impedance of the 3-unit one, so the slope left
* on the bias's vddf shifted dVBE by 0.1 % at ss_cold. The drives draw well under 1 uA on average,
* which keeps the drop to a few millivolts.
Xrs   vddf_in vddf VSS sky130_fd_pr__res_high_po w=0.35 l=21
Xcs0  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcs1  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcs2  VSS vddf VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Switch drives
* Every drive is rebuilt on vddf, so the gate swing that couples into e1, e2
* and the bottom plates follows the filtered supply and not VDD.
* Minimum inverters, each drives at most three transmission gates (about 45 fF with the 4 um bank gates).
* Every PMOS here is high Vt. Asleep, whatever d was, some of these gates rest with a PMOS off across the
* whole of vddf, and a regular pfet_01v8 leaks about 0.22 uA a micron at ff, 125 C.
Xda_inv_n  da_i p1da VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xda_inv_p  da_i p1da vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdx_inv_n  dx_i p1dx VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdx_inv_p  dx_i p1dx vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_inv_n  dl_i dl   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_inv_p  dl_i dl   vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Sampling only where a transfer follows
* dl is the decision that this cycle's phi2 will use, settled before phi1d closes. The banks take the
* emitters only in cycles that end in a dVBE transfer and the unit pair only in cycles that end in a
* VBE transfer. A pair that is sampled and then left floating keeps its switches' unequal injection
* (an lvt gate at VBE against an NMOS at VSS), which would add a fixed step to every other cycle.
* NOR gates: series PMOS 1.68 um, parallel NMOS 0.42 um
Xga_p1 ga_m  da_i vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xga_p2 da    dl   ga_m vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xga_n1 da    da_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xga_n2 da    dl   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_n  da_b  da   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_p  da_b  da   vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xgx_p1 gx_m  dx_i vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgx_p2 dx    dl   gx_m vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgx_n1 dx    dx_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgx_n2 dx    dl   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgxb_n dx_b  dx   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgxb_p dx_b  dx   vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xua_p1 ua_m  da_i vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xua_p2 ua    dl_i ua_m vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xua_n1 ua    da_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xua_n2 ua    dl_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuab_n ua_b  ua   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuab_p ua_b  ua   vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xux_p1 ux_m  dx_i vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xux_p2 ux    dl_i ux_m vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xux_n1 ux    dx_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xux_n2 ux    dl_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuxb_n ux_b  ux   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xuxb_p ux_b  ux   vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit B takes VSS with unit A: phi1d & dl = NOR(NOR(p1da, p1dx), dl_i)
Xo_p1  o_m   p1da vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xo_p2  any_b p1dx o_m  vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xo_n1  any_b p1da VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo_n2  any_b p1dx VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_p1  d_m   any_b vddf vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xd_p2  d     dl_i d_m  vddf sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xd_n1  d     any_b VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd_n2  d     dl_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xa_inv_n   a_b  p2a  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_inv_p   a_b  p2a  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa_buf_n   a    a_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa_buf_p   a    a_b  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xv_inv_n   v_b  p2v  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv_inv_p   v_b  p2v  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xv_buf_n   v    v_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xv_buf_p   v    v_b  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Input gates, p1da (no swap)
* Low-Vt gates conduct across the whole 0.4..0.85 V emitter range at ss, -40 C, but with only 0.1 to 0.2 V of
* overdrive there. The bank gates and the dVBE transfer gate are 4 um wide, because narrower gates let a
* mismatch sample at ss, -40 C lose part of the dVBE step (up to 7 % at 1 um, 2 % at 2 um once this block ran
* from its own supply section). The supply section keeps their ripple coupling out of the sample, which
* ruled 4 um out before it (0.19 % shift at ss_cold). The unit pair's gates stay at 1 um.
Xsa_hi_n   bot_hi da   e2   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_hi_p   bot_hi da_b e2   vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_lo_n   bot_lo da   e1   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_lo_p   bot_lo da_b e1   vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_a_n    bot_a  ua   e1   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_a_p    bot_a  ua_b e1   vddf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input gates, p1dx (swap)
Xsx_hi_n   bot_hi dx   e1   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsx_hi_p   bot_hi dx_b e1   vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsx_lo_n   bot_lo dx   e2   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsx_lo_p   bot_lo dx_b e2   vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsx_a_n    bot_a  ux   e2   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsx_a_p    bot_a  ux_b e2   vddf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit B ground
* The unit pair's VBE is taken against vss_vbe, a current-free line from the PNPs' ring, and not against
* this block's own VSS, which carries the logic's return currents beside it.
Xsb_n      bot_b  d    vss_vbe VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Transfer gates, p2a (dVBE) and p2v (VBE)
Xta_n      bot_hi a    bot_lo VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xta_p      bot_hi a_b  bot_lo vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtv_n      bot_a  v    bot_b  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtv_p      bot_a  v_b  bot_b  vddf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bank hi, 20 units, top plate xp
* Cu = 4.5 um x 4.5 um cap_mim_m3_1, about 43 fF
Xchi0  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi1  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi2  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi3  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi4  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi5  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi6  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi7  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi8  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi9  xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi10 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi11 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi12 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi13 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi14 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi15 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi16 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi17 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi18 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi19 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Bank lo, 20 units, top plate xn
Xclo0  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo1  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo2  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo3  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo4  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo5  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo6  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo7  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo8  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo9  xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo10 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo11 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo12 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo13 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo14 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo15 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo16 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo17 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo18 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo19 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Unit pair
Xca    xn bot_a  sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcb    xp bot_b  sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Local complements
* High-Vt PMOS, because an inverter asleep with its input high leaks through a regular one.
* These two, and the wells of every PMOS switch on xp, xn, ip and in, run from vddf like the drives. On VDD
* their gates and junctions carried the supply ripple straight into the summing nodes and the Cint plates,
* about 0.45 % of the dVBE step under the ripple row's square wave. Nothing in this block is left on VDD.
Xi1n p1b  p1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p p1b  p1  vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xirn rstb rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xirp rstb rst vddf vddf sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Offset sampling, p1
* Each input is tied to the opposite output.
Xfp_n xp   p1   outn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfp_p xp   p1b  outn vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfn_n xn   p1   outp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn_p xn   p1b  outp vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cint plates, p2
* Cint sits from the output to a plate (ip, in) that joins the OTA input in p2 and
* floats through p1. The gate therefore opens at the virtual ground, where its channel
* charge does not depend on the output level, and the two sides cancel. With the gate
* at the output instead, the injection grew with the output and leaked 0.35 % of it a cycle.
* The floating plate holds the state because its charge only counts at the same
* virtual-ground voltage at the end of each p2, so its junction capacitance drops out.
* A single low-Vt NMOS, because a PMOS half made most of the leak that remains: with the
* regular transmission gate (0.42 and 0.84 um) the output lost 0.126 % of itself a cycle at
* ff, 125 C, 1.62 V and 0.124 % at ss, 125 C, 1.62 V, and 0.02 and 0.04 % with this gate.
* Low Vt keeps it on at the highest vcm (0.9 V at ss, 125 C, 1.62 V), where a regular NMOS
* alone did not close. In p1 its gate sits 0.5 to 0.9 V below both ends, so it stays off.
Xtp_n ip   p2   xp   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn_n in   p2   xn   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dummy switches, always off
* Each repeats a CDS or plate switch, same size, with the other side's summing node in place of its own
* and the same ip or outn terminal. The kit generator's facing contacts couple 0.02 fF (0.42 and 1 um)
* to 0.035 fF (2 um) across a switch, and across the six switches at the summing nodes that leaked
* 0.09 % of the integrator's state a cycle in the extraction, against the 0.05 % design target. A twin's
* equal coupling takes the opposite sign and cancels it.
Xfp_nd xn  VSS  outn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfp_pd xn  vddf outn vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfn_nd xp  VSS  outp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfn_pd xp  vddf outp vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtp_d  ip  VSS  xn   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn_d  in  VSS  xp   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset
Xrp_n ip   rst  outn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrp_p ip   rstb outn vddf sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrn_n in   rst  outp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrn_p in   rstb outp vddf sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cint, 4 Cu a side
Xcip0 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip1 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip2 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip3 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin0 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin1 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin2 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin3 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.ends pintherm_sampler
