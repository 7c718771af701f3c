* pintherm_integrator: fully differential SC integrator with correlated double sampling
.include pintherm_ota.spice
.include pintherm_sampler.spice

.subckt pintherm_integrator VDD VSS vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn

* xp faces outn through Cint in p2, so a p2a transfer lowers V(outp) - V(outn) by
* alpha Cu dVBE / Cint and a p2v transfer raises it by Cu VBE / Cint.
* The unit pair's VBE ground ties to VSS here; the analog top cell runs it apart from the PNPs' ring.
Xsmp VDD VSS VSS vddf e1 e2 xp xn outp outn p1 p2 p1da p1dx dl p2a p2v rst pintherm_sampler
Xota VDD VSS xp xn outp outn vcm vbn vbnc p1 p2 pintherm_ota

.ends pintherm_integrator
