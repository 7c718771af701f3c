Design failures
===============

Each failure met while designing pintherm, with its cause and the fix that the design now carries.

Front end and bias
------------------

Long regular PMOS in the cascoded loop
   A long pfet_01v8 (8/8) needs a VSG of 1.28 V at tt and 1.36 V at ss, -40 C, so the cascoded loop did not
   fit in 1.62 V. The unit sources and the bias PMOS are now pfet_01v8_lvt.

MOS filter capacitor wired with gate and drain swapped
   vddf was left unfiltered and the ripple shift read 0.53 %. With the pin order corrected (d g s b) it fell
   to 0.19 %, and the filter was then made larger.

Kit model stops at ss for a narrow, very long PMOS
   pfet_01v8 W=0.42 L=20 stops ngspice at ss ("Pclm not positive"). The start-up pull-up uses L=10 devices in
   series instead.

Start-up injector left on
   A weak injector with a soft turn-off took about 20 us and left +2 % on the unit current. Two inverters now
   give the injector a full-swing gate. At ss, -40 C, 1.98 V the pull-up then overpowered a quarter-size sense
   and turned the injector back on (+6 %). A unit-size sense and a six-device pull-up fixed it.

Cascodes out of saturation at the corners
   The cascode drop resistors scale with the loop's PTAT drop. At ff, 125 C, 1.62 V a PMOS cascode left
   saturation (8 %/V supply slope) and at ss, -40 C an NMOS sink did (16 %/V). Low-Vt loop NMOS, two-finger
   unit PMOS and rebalanced drop resistors brought the slope to 0.65 to 1.08 %/V.

Bias bench read 100 us
   Trapezoidal integration rang by 2 % on the monitored current at the largest time step. The bias bench uses
   Gear integration and takes the final value at 100 us.

Start-up injector switched off by its own current
   At ss_cold the bias took 34.8 us from the start of the supply ramp to settle (bias bench), against the
   design target of 20 us. The injector tied vbp into vbn, so its own current lifted the sense gate, and the
   sense turned it off once it carried as much as the pull-up chain, which sources only about 90 nA at ss,
   -40 C, 1.62 V. The loop was left near 0.1 uA and needed some 20 us to pull vbp, with about 10 pF, down by
   itself. With the injector's source on VSS the sense sees the loop's own current, and the bias settled in
   16.3 us at ss_cold, 15.3 us at tt and 13.7 us at ff_hot. At L = 0.15 um the injector's leakage raised the
   unit current by 0.03 % at ff_hot, so it is now L = 1 um, and the bias current, vcm and vddf then agreed with
   the old bias to 0.004 % at all three corners (bias bench, before the cascode change below). With that change
   too the bias settles in 15.5, 16.4 and 13.9 us at tt, ss_cold and ff_hot, and in 14.0 to 18.0 us at the six
   crossings. The planted fault with the sense gate on vddf still leaves the bias off (100 us at tt).

Unit current supply slope from the loop's NMOS cascode
   One unit source's current moved 1.09 %/V of VDD at ss_cold, 0.68 %/V at tt and 0.65 %/V at ff_hot
   (frontend_sources, schematic). The bias's own A-side current moved by the same amount, so the slope came
   from the loop and not from the unit source. The B-side NMOS cascode (W = 3 um, L = 1 um) has its drain on
   vbpc, which follows vddf, and its DIBL passed about 5 mV of the 0.36 V sweep on to the four sinks, which sat
   only 44 mV above V_DSsat. With the B-side cascode alone at W = 6 um, L = 2 um the slope fell to 0.58 %/V at
   ss_cold, but the unit current rose by 1.2 %, because the two cascodes then left the A and B sinks at
   different drain voltages. Both loop cascodes are now W = 6 um, L = 2 um, which gives 0.61, 0.46 and
   0.55 %/V at ss_cold, tt and ff_hot with the unit current within 0.2 % of its old value (a DC sweep of one
   bias and front end on their schematics), and the frontend_sources deck gives the same. The sinks now sit
   25 mV further above V_DSsat, so an NMOS copy behind an L = 1 um cascode, such as the bias bench's monitor or
   the OTA's sinks, carries 0.4 to 0.5 % less than before (bias bench, 1.9074 uA at tt against 1.9165 uA).

Amplifier and integrator
------------------------

Width-bin mirror error
   The OTA tail was first W=8 against a W=2 diode at the same length and carried 25 % less than the ratio,
   because the two widths fall in different model bins. Every mirror is now built from identical unit
   instances.

PMOS cascode bias in triode
   A W=0.42 L=4 diode for the PMOS cascode bias needed 1.52 V of VSG at ss, -40 C, which pushed its sink and
   the PMOS loads into triode; the common-mode loop gain fell to 9 dB. A self-cascode (long triode device
   under a diode) replaced it.

Common-mode runaway in the strobe window
   The first two-bank CMFB left no bank connected between p2 opening and p1 closing, and switch injection on
   the floating CMFB node drove the output common mode to 1.17 V within 57 ns. One bank is now always
   connected.

Held output shrunk by charge sharing
   Connecting a freshly refreshed CMFB bank in the strobe window cut the held output by 44 %. Bank a now stays
   connected through p2 and the window, and bank b is connected only in p1.

Output-dependent leak from the p2 gates
   A W=1/2 um p2 transmission gate dropped channel charge onto the floating Cint plate when p2 opened, and the
   charge grew with the output level: 0.45 % of the output leaked each cycle. Minimum gates cut it to about
   0.1 %, and moving the switch to the virtual-ground side of Cint removed most of the level dependence
   because the gate now always opens at the same voltage. The 0.055 to 0.067 % that was left was taken for the
   OTA's finite gain, which it was only in part (see the three leak notes below).

Regular-Vt OTA devices on a low-Vt bias
   The OTA's NMOS sinks were regular-Vt while the bias makes vbn with low-Vt devices, so the OTA ran at about
   a fifth of its current (3.3 uA instead of 15 uA at tt) and its operating point was dead at ss_cold. Every
   OTA current device is now the low-Vt unit of the bias, and the PMOS side is low-Vt too, because a
   regular-Vt PMOS stack has no headroom at 1.62 V and -40 C.

Resistor-drop cascode bias in triode at ff_hot
   The low-Vt VSG falls to 0.35 V at ff, 125 C while the unit current rises, so a resistor-drop bias pushed the
   OTA's bias cascode into triode. A self-cascode replaced it.

Dead operating points in the OTA bench at ss_cold
   Nodes that float in one phase, with gmin stepping, gave dead operating points in repeated AC runs. The bench
   gives those nodes their DC value through large inductors and sets gminsteps=0 and itl1=500.

Fixed step on every dVBE cycle
   The unit pair was sampled in every cycle and left floating in dVBE cycles. Its two switches inject unequal
   charge (a low-Vt gate at VBE against an NMOS at VSS), which added -1.9 mV to every dVBE transfer (-1.4 %
   of the alpha path). The sampler now samples the banks only in cycles that end in a dVBE transfer and the
   unit pair only in cycles that end in a VBE transfer, gated by the latched decision.

Leak against a longer NMOS output cascode
   The integrator bench leaked 0.055 to 0.067 % of its output a cycle against the design target of 0.05 %,
   which we put down to the OTA's 70 to 73.5 dB. The folding node carries three sinks and an input device, so
   the NMOS cascode sets the output resistance, and we doubled its length and width (W=12 L=4 from W=6 L=2).
   The OTA bench gave 77.0, 75.0 and 78.4 dB and 73.3, 70.2 and 74.7 degrees at tt, ss_cold and ff_hot (from
   72.1, 70.1 and 73.5 dB), with the same current. The integrator bench at tt still leaked 0.054 % (from
   0.055 %), so the finite gain was not the main cause. With ideal switches in place of the p2 gates on the
   Cint plates, the same bench at tt leaked 0.037 % and its level-dependent part fell from 0.047 to 0.022 %,
   so about half of the leak comes from those gates.

Minimum p2 gates on the Cint plates
   The p2 gates' channel charge still reaches Cint in a way that moves with the output level, although the
   gate opens at the virtual ground. With both halves at W=0.42 (from W=1) and the original cascode the
   integrator bench leaked 0.024, 0.052 and 0.063 % a cycle at tt, ss_cold and ff_hot. At ff_hot most of it
   was a fixed step of -91 uV a cycle, and the part proportional to the output was only 0.019 %. Not kept on
   its own.

Minimum p2 gates with the longer cascode
   Both changes together leaked 0.017, 0.038 and 0.051 % a cycle at tt, ss_cold and ff_hot. The ff_hot case
   still had the fixed -88 uV step, so the PMOS half went back up to W=0.84 to balance the NMOS half there.
   The integrator bench then leaked -0.020, -0.040 and +0.035 % a cycle at tt, ss_cold and ff_hot, the dVBE
   step error was 0.20, 0.29 and 0.04 %, and the OTA bench gave 77.0, 75.0 and 78.4 dB and 73.7, 70.7 and
   75.0 degrees (schematic, one run per corner). This is what the design now carries.

Bank injection against ideal sampling switches
   The alpha banks' bottom-plate gates were thought to add about +0.19 % to the dVBE step at tt. With ideal
   switches in place of the four bank gates, the dVBE step error of the integrator bench (with the leak fix
   above) was 0.226, 0.318 and 0.122 % at tt, ss_cold and ff_hot, against 0.204, 0.290 and 0.037 % with the
   real gates. The gates therefore move the step by only -0.022, -0.028 and -0.085 %, and most of the step
   error comes from elsewhere. We take that difference as the bank injection in the three notes below.

Half-size dummies on the bank plates
   We put a half-size dummy (NMOS W=0.5 L=0.15 and PMOS W=0.5 L=0.35, source tied to drain) on each bank plate
   for each of the da and dx gates, driven from the opposite phase. The injection at tt went from -0.022 to
   -0.019 % and the VBE step error from -0.050 to -0.076 %. A likely reason is the order of the edges: da_b
   follows da through an inverter, so the dummy PMOS (on da) turns on before the main PMOS (on da_b) turns off
   and catches little of its charge. Not kept.

Smaller bank gates
   Both halves of the bank gates at W=0.42 (from W=1) gave an injection of -0.003, -0.103 and -0.060 % at tt,
   ss_cold and ff_hot. At ss_cold the step fell by 30 uV of dVBE against the ideal switches, as much as the
   conversion allows for settling, and this bench cannot tell slow settling of the narrow NMOS half at 1.62 V
   and -40 C from injection. Not kept.

Unequal halves of the bank gates
   To first order the NMOS and PMOS halves inject charge that grows with the emitter level in the same
   direction, so their balance cancels only the fixed part. We tried it anyway with the NMOS half at W=0.42
   and the PMOS half at W=1: the injection was +0.045, -0.079 and -0.008 % at tt, ss_cold and ff_hot. The
   best balance moves with the corner because the two thresholds and the supply do, and the worst case
   (0.079 %) is hardly better than the present gates (0.085 % at ff_hot), while tt and ss_cold got worse.
   Not kept.

Bank and transfer gates too weak at ss, -40 C under mismatch
   The model's first run over 20 mismatch samples at ss_cold read 2.3 to 11.9 C after trim in five samples,
   all at -40 C, while tt and ff_hot stayed within 1.2 C. The model's integrator deck showed why: at -40 C the
   dVBE step of sample 20 was 7.5 % short of alpha dVBE / 4, and that of sample 6 2.9 % long, while 27 and 125 C
   were within 0.2 %. The lvt bank gates and the dVBE transfer gate have only 0.1 to 0.2 V of overdrive at
   1.62 V and -40 C, so at W = 1 um a mismatch sample can leave one of them far weaker than drawn. Widening the
   transfer gate to 4 um mended samples 20, 14 and 10, and widening the four bank input gates too mended
   sample 6 and brought sample 3 from -1.9 to -0.4 %. With both at 4 um the model read 0.66 to 1.13 C over the
   same 20 samples at ss_cold, but the clean-clone CI run of 2026-12-22 then gave a ripple shift of 0.156, 0.186
   and 0.125 % at tt, ss_cold and ff_hot, against 0.050, 0.068 and 0.038 % before: the wider bank gates couple
   the supply ripple into the sample. With the bank gates at 2 um and the transfer gate at 4 um the ripple
   bench gave 0.103 % at ss_cold (1 um gates: 0.068 %), and the model read 0.67 to 1.00 C over the 20 ss_cold
   samples, sample 6 at 0.82 C and sample 3 at 0.73 C (``signoff sim``, 2026-12-22). That is the design now.
   The bank injection figures above were taken at 1 um and were not taken again.

Comparator, clock generator and controller
------------------------------------------

NMOS-input StrongARM at ss, -40 C
   With a 0.6 V input common mode the NMOS input pair sat below threshold and a 1 mV decision took 97 ns. A
   PMOS input pair decides in 2.0 ns.

SR latch straight on the StrongARM outputs
   The latch's state gave the two StrongARM outputs unequal Miller loads, and the hysteresis held d at its last
   value at tt and ff_hot. Identical inverters now sit between the StrongARM and the SR latch.

Delay cell that does not simulate at ss
   dlygate4sd3_1 has a 0.42/0.5 um PMOS that fails the model's parameter check (Pclm < 0) at ss, -40 C and
   aborts the run. The clock generator uses clkdlybuf4s50_1.

Comparator current from PMOS leakage
   The comparator drew 1.06 uA at ff_hot (comparator bench), against its 1 uA share of the current plan. Operating
   points with the strobe low and high drew 0.70 to 1.32 uA, nearly all of it through off PMOS. A regular
   pfet_01v8 at L = 0.15 um leaks 170 to 220 nA per um of width at ff, 125 C, 1.98 V, while the off NMOS leak well
   under 1 nA. Every PMOS outside the StrongARM core is now pfet_01v8_hvt, and the tail, the input pair and the
   cross-coupled pair stay regular-Vt for speed. The comparator then draws 0.224 uA at ff_hot. At ss_cold the 1 mV
   decision takes 1.95 ns (1.99 ns before) and strobe to d 2.79 ns (2.73 ns before), and the kickback is unchanged
   at 3.55 mV. Every decision row holds at the six crossings, and in the clock generator's bench the decision
   comes 0.82 ns ahead of p1 at sf, -40 C, against 0.89 ns before.

Too little decision time after slimming the clock generator
   The clock generator was cut from 26 to 8 delay stages to make the conversion bench faster. The comparator
   then had only 0.42 ns between its decision and p1 closing at ss_cold, because it slows down far more than
   the delay cells do at ss, -40 C. A ninth stage brought the margin to 0.94 ns.

Clock tree ahead of the controller's clock gate
   With the flow's default clock tree the controller still drew 2.11 uW asleep at tt, against 6.37 uW while
   converting (``flow/run.sh``, OpenSTA with the sleep state's activity on the routed block). The tree builder
   took the clock gate for a macro sink and balanced the free-running tree against the gated one with a chain of
   four clkbuf_16 delay buffers, and it built every tree from clkbuf_16, so about ten large buffers kept
   toggling in front of the gate. Setting the delay-buffer derate to 0 left the chain in place (0.76 uW). With
   clkbuf_2 and clkbuf_4 only, no insertion-delay balancing and no dummy loads, three buffers were left ahead of
   the gate and took 0.20 of 0.32 uW. Skipping the clk net in the tree builder dropped the gated tree as well, so
   the gate drove all 72 flops itself (3.4 ns at the slow corner) and setup failed by 0.06 ns. The flow now
   builds a tree on the gated net alone and clk drives the gate and the pd synchroniser directly. Asleep the
   controller draws 0.12 uW (pd synchroniser 0.08 uW, gate 0.03 uW) and converting 3.15 uW, with 0.90 ns of
   setup and 0.10 ns of hold slack. The hold repair pads the few paths from the early pd synchroniser into the
   gated flops.

Benches
-------

Integrator bench compared with the previous cycle's sample
   Each ideal step used the previous cycle's emitter voltages, which was hidden while the emitters were
   constant. The ideal is now indexed with the same cycle.

Controller bench waited out its time limit
   The cocotb bench waited for done after it had seen the reset cycle, but a four-clock start pulse is still
   high when the reset cycle comes, so the wait never saw it and every conversion ran on to the wait's limit of
   1064 cycles. The checks still held because they read the cycle log. This showed once continuous mode put the
   next reset cycle in the same cycle as drdy. The wait now scans the log from the start of the conversion and
   ends at drdy.

Stray figures
   ngspice's meas prints name = value lines, which sign-off reads as figures. The front-end benches sample by
   interpolation on let vectors instead.

Unit current read from the front end's supply in the transient
   The frontend bench first took the unit current from a 0 V source in the front end's vddf lead, sampled in
   the transient. During phi1 of some states that source's current read 0.4 uA low on the schematic and
   0.8 uA high on the extraction, and the emitter leads read several microamperes, while
   the emitters held their voltage to 20 uV and an operating point with the same switches closed gave
   picoamperes. No charge balance allows that, so we read the unit current from an operating point at the
   end of the deck instead, where it agrees with the unit source's own drain current (1.912 uA at tt).

Conversion bench read the emitters on the edge of the sampling instant
   The first settling figure sampled e_hi - e_lo at the 50 % point of p1 falling and read 1 mV of error,
   which was the top-plate switch's own kick coupling through the banks after the sample was taken. The
   bench now reads the emitters 0.3 ns before p1 falls.

Sampling times passed to ngspice as text
   The settling figure read a 0.16 mV step on dVBE from the 62nd cycle on, at ss_cold. ngspice writes a time
   into a command with six digits, which is 1 ns once the run passes 100 us, so the sample landed after p1
   had fallen. The bench now interpolates the emitters on the time vector itself.

Conversion bench at reltol 1e-3
   At reltol 1e-3 the conversion ran twice as fast and its count and fine count agreed with reltol 1e-4 at
   tt to 0.001 counts, but the sampled dVBE scattered by 18 uV against 3 uV at reltol 1e-4. The conversion
   ran at the configuration's reltol 1e-4 until CI needed it faster; it now runs at 3e-4 (see "Conversion
   bench timed out in CI").

OTA bench lost its operating point under small changes of tolerance
   The OTA bench ran four AC analyses in a row, and ngspice solved each one's operating point from what the
   run before had left. A change of vntol, abstol or reltol by 1 to 10 % made it land on a dead solution at tt
   (the bench's common-mode source pulling vbn below ground) and find no crossover. Every AC run now starts
   from a fresh circuit (``reset``), and the deck gives the same gain and margins under each such change at
   every corner. This was found while looking for the cause of a failed CI run, and taken then for that
   cause; it was not: see "Conversion bench timed out in CI".

Conversion bench at trtol 1
   The controller's d_cosim device makes ngspice cut trtol from 7 to 1 for the whole circuit, which more than
   doubled the conversion's time points. The bench keeps the default 7 (``set xtrtol=7``); at tt the count was
   the same, the fine count moved by 0.0015 counts and the sampled dVBE by at most 1 uV.

Conversion bench timed out in CI
   Two CI runs failed after about 21 minutes. The end of the second one's log showed that seven rows beyond
   the open ones had failed, as many as the tt conversion feeds, but not which. CI runs the stock build of
   ngspice 45, on which the tt conversion took more than the bench's 20 minutes, while the runs made while
   designing had taken 4.3 minutes on a faster build. The conversion now runs at reltol 3e-4 (1.6 to 1.9
   times faster; the count is unchanged at all three corners and the fine count moves by at most 0.005
   counts), its time-out is 40 minutes, the CI times in the README come from CI's own run on the stock build,
   and ``.ci/run`` prints the open items before the run, so that the sign-off's own lines on what failed end
   the log.

Conversion run time against the plan's 10 minutes
   The plan gave the 128-cycle conversion 10 CPU minutes a corner. Three changes each cut its time and are kept:
   reltol 3e-4 in place of 1e-4 (1.6 to 1.9 times faster, the count unchanged), ngspice's default trtol of 7
   in place of the 1 that the d_cosim device sets (more than half of the time points gone), and the KLU solver
   (10.8 against 13.7 CPU minutes at tt, the same count and a fine count within 0.0002 counts). On the stock
   ngspice 45 of CI's machine it still takes about 40 minutes a corner. Nearly nine tenths of its time points
   fall in the 10 ns after each clock edge, where the clock generator's chain, the comparator and the
   integrator move one after another, so a shorter run needs a shorter conversion or a faster simulator, not
   another solver setting. The row stays open with that figure.

Co-simulation time reversal at ss_cold
   At reltol 3e-4 the ss_cold conversion stopped with "time reversal in Icarus Shim VPI" four times, each a
   few nanoseconds after a clock edge. When Icarus produces an output more than the d_cosim delay before the
   time that ngspice has reached, d_cosim cuts the step back to just after that output; when the cut step is
   rejected again, ngspice goes back before a time that Icarus has already run past, which it cannot undo.
   The controller's output delay was 50 ps, shorter than the steps around a clock edge. It is now 300 ps, the
   kit's dfrtp_1 clock to Q at tt, so an output always lands inside the delay; no run at any corner has
   printed the warning since, nor the "impossible delay" warning that every run printed at 0.2 ns.

Model decks run outside the kit's compatibility mode
   Copies of the model's decks run by hand with plain ngspice gave a dVBE step at -40 C within 0.3 % of ideal
   for the ss_cold sample whose signed run read 7.5 % short. ngspice reads the kit's mismatch parameters as
   intended only with its HSPICE compatibility mode (ngbehavior=hsa), which signoff's start-up file sets, and
   a plain run drew no mismatch at all. The model's decks run with signoff's start-up file, or with one of
   their own that sets the mode, and figures from hand runs are not quoted.

Noise deck without a fit under the unit-pair fault
   With the planted unit-pair fault the noise deck fitted unit A's network by driving e1 alone, found no
   network there and stopped the model, so the fault was caught by a failed run and not by its figure. Both
   emitters now drive unit A's port, so the fit finds it wherever its gate is wired, and the fault reads
   5.3 C after trim at tt against the 2.5 C limit.

Layout
------

A vddf well in the fringe halo of e1 alone
   The first driver row of each steering strip put its five PMOS, in one vddf well, on the e1 side and the
   NMOS on the e2 side. Magic counts fringe capacitance out to 8 um (the kit's sidehalo), and the well sat
   2.7 um from the e1 drain strap, so the extraction gave e1 0.108 fF to vddf against 0.028 fF on e2. The
   PMOS now sit in the middle of the strip with an NMOS group on each side, more than 8 um from either strap,
   and e1 and e2 have 0.0282 and 0.0283 fF to vddf.

No exact mirror inside the common-centroid PNP array
   Each emitter has units on both sides of the array's axis, so both nets cross the axis, and a crossing's
   mirror image lies on itself: e1 and e2 cannot be exact mirror images inside the array. Their row straps run
   0.6 um above (e1) and below (e2) the row centres, and the two nets are mirror images everywhere else. The
   extraction gives e1 9.83 fF and e2 10.08 fF to VSS; nearly all of the difference comes from the second row,
   where both straps cross the axis, and swapping the two offsets swaps it. Flipping the right half of the
   units, or moving the VSS riser, changed nothing. It is VSS-referred, so it does not reach the ripple row;
   the VDD-referred totals (cd, g, sb, steer, vddf, vbpc) are 1.740 fF on e1 and 1.729 fF on e2.

Corner crossings
----------------

Each block's shortest bench was run once at the crossings of the specification's ranges (``make crossings``,
configuration ``crossings/pintherm_crossings.toml``): ss at 1.62 V and -40 C with low R and C, ff at 1.62 V and
125 C with high R and C, and sf and fs at 1.62 V and -40 C and at 1.98 V and 125 C.

Decision time at sf, -40 C
   The kit's sf corner slows the comparator's 1 mV decision to 2.65 ns at 1.62 V and -40 C, against 2.0 ns at
   ss_cold, while the delay cells slow down less. The clock generator's bench then had the decision only
   0.43 ns ahead of p1, the same shortfall that a ninth stage had mended at ss_cold. A seventh stage in line B
   brings it to 0.89 ns at sf, -40 C, and to 1.45 ns at ss_cold. The extra stage made a 20 us stretch of the
   tt conversion deck 10 % slower (241 s against 220 s of CPU time), because every stage adds its own time
   points after each clock edge.

OTA bench without an operating point at sf and fs, -40 C
   The OTA bench started its operating point from fixed nodesets (vbp 0.8 V, vbpc 0.6 V, vcm 0.6 V). At sf and fs,
   1.62 V, -40 C the bias settles at vcm 0.47 V and vbp 0.70 V (sf) or 0.95 V (fs), Newton's method found no
   operating point, and ngspice's fallback to a transient operating point searched for 14 minutes before it
   failed. With nodesets at each corner's own settled bias the OTA gave 70.3 dB and 77.7 degrees at sf and 70.3 dB
   and 77.6 degrees at fs. None of seven other fixed nodesets converged at all nine corners, gmin stepping failed
   too, and a DC sweep of the bias supply stopped at 0.72 V. The bench now starts with a transient from a 10 us
   supply ramp with every node at 0 V (uic), takes the bias nodes at 100 us and passes them to the nodesets
   through alterparam and reset before the first operating point. Without uic the transient stopped at its first
   time point ("timestep too small") at tt. Started this way the bench gave the same figures as before at the
   locked corners (72.1 dB and 79.5 degrees at tt, 70.1 dB and 76.9 degrees at ss_cold, 73.5 dB and 81.1 degrees
   at ff_hot), and 70.3 dB and 77.7 degrees at sf, -40 C and 70.3 dB and 77.6 degrees at fs, -40 C (OTA bench,
   schematics, before the cascode change of the bias). After that change it converges at all six crossings, with
   70.3 dB and 78.9 degrees at both sf and fs, -40 C.

Unit current read with the drivers' leakage
   Since the unit current is read from the front end's vddf current, the ripple bench's supply slope holds the
   steering drivers' leakage too. At ff, 125 C, 1.62 V with high R it reads 4.4 %/V and at fs_hot 2.0 %/V,
   while a DC sweep of the four unit sources alone gives 0.58 and 0.70 %/V. The drivers leak 139 to 237 nA
   over the sweep at ff, 125 C. The ripple row is met at every crossing (0.053 % at most).

Integrator leak at fs, 125 C
   The integrator bench leaks 0.187 % of the held output a cycle at fs, 1.98 V, 125 C, three times the 0.055
   to 0.067 % of the locked corners, although the OTA bench gives 73.1 dB there. Longer PMOS halves (0.5 um)
   on the reset and p2 gates of the Cint plates raised it to 0.243 %, so their channel leakage is not the
   cause. The OTA's gain at the held output levels (0.2 to 0.29 V differential) is the next suspect. The
   crossing's row (0.2 %) is met, and the cause stays open for the integrator.
   With the longer NMOS output cascode and the narrower p2 gates of "Minimum p2 gates with the longer
   cascode", the same crossing leaks 0.110 % a cycle, nearly all of it proportional to the output, against
   0.02 to 0.04 % at the locked corners.
   The last ``make crossings`` run, with the 2 um bank gates, the 4 um transfer gate and the 1.5 um self-cascode
   device, gives 0.109 % at fs, 125 C, 0.133 % at sf, 125 C, 0.117 % at ss, 125 C, 1.62 V, low R and C, and
   0.153 % at ff, 125 C, 1.62 V, high R and C, where 0.116 % is proportional to the output and the rest an
   offset of -75 uV a cycle. Every hot crossing leaks more than 0.1 %, every cold one less than 0.07 %.

OTA bench without an operating point at ss, -40 C with low R and C
   The second ``make crossings`` run, after the longer NMOS output cascode of the OTA, the narrower p2 gates
   and the sampler's 2 um bank gates, found no operating point in the OTA bench at ss, 1.62 V, -40 C with low
   R and C: plain Newton, source stepping and the transient operating point all failed, with ngspice reporting
   a singular matrix at copy B's CMFB plates, and both OTA rows had no value there. The start-up transient had
   settled the bias (vddf 1.596 V, vbp 0.722 V, vbn 0.672 V), and nodesets on the start-up sense nodes as well
   did not help. The same deck converged with the KLU solver or with 1 Tohm from every node to ground
   (``.option rshunt=1e12``), both giving 76.5 dB and 74.0 degrees there. The bench now carries the shunt,
   which leaves the locked corners' figures as they were (77.0, 75.0 and 78.4 dB; 73.9, 71.3 and 74.8 degrees
   at tt, ss_cold and ff_hot, OTA bench, schematics, ``signoff sim``).

OTA output cascode without headroom at ss, 125 C, 1.62 V with low R and C
   The model bench, added to the crossings configuration, sweeps -40 to 125 C at each crossing's process, supply
   and passives. At ss, 1.62 V with low R and C it read 1.95 C after trim on the nominal part, with a linearity
   of 1.27 C and the worst point at 120 C, against 0.74 C for the nominal part at tt. Its integrator deck gave a
   dVBE gain of 0.9949 at 125 C there, against 0.9990 for the first mismatch sample at ss_cold (high R and C).
   The corner ss, 125 C, 1.62 V, low R and C was in none of the crossings, so it was added. There vcm, which is I_u into a res_high_po resistor, rises to
   0.90 V, and the self-cascode bias of the OTA gave the PMOS loads 0.57 V and their cascodes only 0.18 V at the
   output common mode: the OTA bench read 65.6 dB (70 dB is the plan's target) and the integrator's dVBE step
   error was 1.29 %, outside the crossing row's 1 %. The self-cascode's triode device Xbc_p went from 1 to
   1.5 um wide. The loads now keep 0.24 V at ss, -40 C and 0.46 V at ss, 125 C, 1.62 V, low R, where the
   cascodes keep 0.28 V, and that corner gives 74.4 dB and a step error of 0.64 %. A 2 um device gave 75.9 dB
   and 0.52 % there, but the OTA bench then found no operating point at ss_cold with the shunt of the entry
   above (it did with the KLU solver), so 1.5 um stays. The locked corners give 76.7, 74.5 and 78.2 dB at tt,
   ss_cold and ff_hot (OTA bench, schematics, ``signoff sim``), against 77.0, 75.0 and 78.4 dB before.

Power-down and wake-up
----------------------

Phases held high with clk gated
   With clk gated low, the clock generator's o21ba holds phi2, so p2 stays high and p2a or p2v follows d. Several
   inverters and NOR gates of the sampler, the integrator and the OTA then rest with a regular-Vt PMOS off across
   the whole supply. An operating point of single devices at ff, 125 C, 1.98 V gave 0.22 uA a micron of width for
   pfet_01v8 at VGS = 0, against 1.2 nA for pfet_01v8_hvt and 0.2 nA for nfet_01v8 (schematic). The clock
   generator now takes clk through the kit's clock gate and p2 through an and2 on pwr, so every phase stops low,
   and the PMOS of those switch drivers is high-Vt. The front end's steering inverters are drawn and stay
   regular-Vt, so each steer input held high asleep leaks through one of them. At ff_hot the sleep bench reads
   0.586 uA with steer at 1110 (pointer 4), and 0.160 uA with every steer input low (a study run of the same
   deck, front end extracted, 2026-12-23).

Start-up injector too strong for a wake-up from pwr
   The first wake bench took 16.5 us from pwr rising at ff, 125 C, 1.62 V with high R and C, against the 16 us
   that W = 32 cycles allows. The injector (W = 2 um, L = 1 um) pulled vbp from vddf to 50 mV before the sense
   sink saw vbn rise, because vbnc and vbn charge the gates of every NMOS sink and cascode in the OTA, and I_u
   then overshot to 4.17 uA against 1.75 uA final. At W = 0.42 um the injector gave 15.5 us at L = 4 um and
   13.5 us at L = 16 um there, but at L = 16 um the loop grew slowly at ss, 125 C, 1.62 V with low R and C
   (14.5 us, against 10.5 us before) and the bias bench's start-up from the supply ramp rose to 20.9 us at ff,
   125 C, 1.62 V. With L = 8 um the worst wake-up is 14.5 us and the worst start-up 18.6 us, both at that ff
   crossing (wake and bias benches, front end extracted, ``signoff sim``, 2026-12-23).

Slow tail of the unit current after a wake-up
   In the last 2.5 to 4.5 us of every wake-up only VBE is still creeping into its 30 uV band, which needs I_u
   within about 0.1 %, while the bias current has met its 1 % band (wake bench at the locked corners and
   crossings). The tail's time constant of about 2 us comes
   from Xcbp. With 0.8 pF in place of 3.2 pF the wake bench read 5.5 us at ff, 125 C, 1.62 V with high R and C
   (a study run, not the design). Xcbp holds the unit VSG against the filtered supply ripple, so its value is
   left to the supply rejection work, which can shorten the wake-up with it.

Wake bench with a copy for each DEM state
   The first wake bench ran eight copies of bias, front end and sampler, each one DEM state ahead of the one
   before, beside the sensor itself. It took about 10 CPU minutes at tt, and its bias figure read the whole
   window, because the run ended on a clock edge and the final value of the monitor current, taken at the last
   time point, carried that edge's kick. The
   bench now runs the sensor alone with the pointer moving every cycle, and compares each cycle's sample with the
   last sample of the same state, so the figure is the time after which every sample taken has settled. The
   bias current and the output common mode are read once a cycle, 1 ns before clk rises. It takes under a minute
   a corner.


Supply rejection
----------------

The figures in this section come from the ripple bench, or from its study copies in
``study/pintherm_study.toml``, with the front end extracted and the other blocks on their schematics, except
where a crossing is named (the crossings configuration simulates every block on its schematic).

Ripple through the sampler's gate wells
   The ripple shift was 0.103 % at ss_cold with the 2 um bank gates. With the sampler fed from an ideal copy of
   vddf (``make ripple-paths``), it lost 0.102 % at the worst phase, and the part it lost held its value for as
   long as the ripple's slope lasted. The PMOS halves' wells, the off gates and the transfer gate hang about
   the same capacitance to vddf on each emitter, so they draw equal currents, but the 1-unit emitter has three
   times the impedance of the 3-unit one, and the difference lands in dVBE in every state. The sampler now
   runs its switches, wells and drives from its own RC section after vddf (about 20 kohm and 10 pF).

Ripple transient after each supply edge
   With the sampler's section alone the shift was 0.110 % at ss_cold, because the unit sources' path was left:
   with vddf, vbp and vbpc ideal at the front end the shift fell by up to 0.084 %, mostly 25 ns after a
   ripple edge and hardly at all 100 ns after one. Each unit source's wells and gates draw the same current from
   vddf's slope, so the 3-unit emitter takes three times the current at a third of the impedance and the two
   settle to the same voltage. After a change of slope, though, the 1-unit emitter settles three times more
   slowly (about 25 ns), and the difference is the transient. Its size goes with the change of vddf's slope,
   which is the ripple step over Rf Cf. Doubling Cf gave 0.057 % and 1.5 times Rf with twice Cf gave 0.036 %
   (sampler section at 50 kohm), three times Cf gave 0.042 % over the four phases that ran before the run was
   stopped, and 1.33 times Rf with three times Cf gave 0.030 % (sampler section at 20 kohm), one ss_cold run
   each. The last is the design now: Rf is about 6 kohm and Cf about 100 pF. We kept the
   resistor's share small because the bank gates' NMOS drive comes from vddf, with only 0.1 to 0.2 V of
   overdrive at ss, -40 C, and each kilohm takes another 14 to 20 mV from it.

Two-section supply filter
   The same total R and C split into two equal RC sections gave 0.056 % at ss_cold, against 0.057 % for one
   section. The second section smooths the slope's change, but it lets more of the 5 MHz fundamental through,
   and the two effects cancel here. Not kept.

Study deck compared its variant name as a vector
   The first run of the paths study gave the same figures for the real run and for the first ideal variant.
   ngspice read ``if $variant eq 'units'`` as a comparison of vectors, which failed without an error, so no
   path was made ideal. The deck now loops over numbered variants.

Ideal supply copies held the ripple's first level
   The study first held vddf, vbp and vbpc through a very slow RC from their operating point. The ripple
   source starts at its low level, so the copies sat 50 mV below the quiet vddf in every ripple run. They are
   now ideal sources at the levels of an operating point without ripple, set with ``alterparam``.

Bank injection on the final gates
   The bank injection notes above were taken with 1 um bank gates. With the final 2 um bank gates, the 4 um
   transfer gate and the sampler's own supply section, the integrator bench's dVBE step error is 0.283, 0.329
   and 0.105 % at tt, ss_cold and ff_hot, against 0.301, 0.389 and 0.184 % with ideal switches in place of the
   four bank input gates (``make bank-injection``, schematic). The gates therefore move the step by -0.018,
   -0.060 and -0.079 %, against -0.022, -0.028 and -0.085 % with 1 um gates.

Bank gates under mismatch after the sampler's own supply section
   The first whole sign-off run after the power-down and supply-rejection changes failed the specification's
   temperature row at ss_cold: sample 18 read 3.31 C after the offset trim and 2.91 C after the trim in 1/mu at
   4096 cycles, because its dVBE step at -40 C was 2.0 % short (gain 0.9795; sample 10 was 1.3 % short).
   The model's integrator deck of that sample, run again with one change at a time, gave a gain of 0.9971 with
   the sampler's supply resistor at 5 kohm in place of 20 kohm and 0.9986 with the sampler's driver PMOS at
   regular Vt. The supply section dips by about 12 mV when the drives switch at the start of phi1d and
   recovers with its 200 ns time constant, and the lvt bank gates have so little overdrive at ss, -40 C that a
   weak mismatch sample then leaves the bottom plates short of the emitters when p1 opens (1.8 mV on e_hi in
   sample 18). Over the 20 ss_cold samples of the model, 3 um bank gates left a worst gain of 0.9933 (1.40 C
   after trim, 1.19 C after the trim in 1/mu at 4096 cycles, over its 1.0 C row), 3 um gates with a 5 kohm
   supply resistor 0.9953 (1.30 C and 0.89 C), 3 um bank gates with an 8 um transfer gate 0.9889, and 4 um
   bank gates 0.9947 (1.08 C and 0.70 C). The bank gates are now 4 um wide, which the sampler's own supply
   section allows: the ripple shift came to 0.025, 0.038 and 0.014 % at tt, ss_cold and ff_hot (ripple bench,
   front end extracted, ``signoff sim``, 2026-12-23), against 0.022, 0.030 and 0.011 % with 2 um gates.

Integrator leak at the hot crossings after the second release's changes
   The integrator bench at the hot crossings, on the merged power-down and supply-rejection cells with 2 um
   bank gates, gave a leak of 0.135 % a cycle at ss, 125 C, 1.62 V with low R and C, 0.174 % at ff, 125 C,
   1.62 V with high R and C (0.153 % before), 0.134 % at sf, 125 C and 0.058 % at fs, 125 C (crossings
   configuration, schematic, ``signoff sim``, 2026-12-23). The ff crossing moved the wrong way, within the
   crossings' own 0.2 % row but further from the 0.05 % design target. The changes that can reach it (high-Vt
   switch drivers in the integrator and OTA, the larger supply filter) were not separated by simulation.

Bank injection on the 4 um bank gates
   With the 4 um bank gates the bank injection (``make bank-injection``, schematic, 2026-12-23) is -0.128,
   -0.123 and -0.047 % of the dVBE step at tt, ss_cold and ff_hot, against -0.018, -0.060 and -0.079 % with
   2 um gates. It is a gain error of the dVBE path that the model takes from each run's integrator deck.

Bank gates under mismatch at fs, -40 C
   The model at the crossings on the final cells (crossings configuration, 20 samples a crossing, 2026-12-23)
   met the specification's 2.5 C everywhere, but at fs, -40 C, 1.62 V sample 11 read 1.77 C after the offset
   trim and 1.47 C after the trim in 1/mu at 4096 cycles, over the 1.0 C that our own row holds at the locked
   corners. Its dVBE step at -40 C is 1.1 % short (gain 0.9887), the same weak-gate mechanism as at ss_cold, here
   in the bank gates' PMOS halves, which are slowest at fs. Not mended yet; it stands on the list of open items.

Third release: the drawn leaves
-------------------------------

dVBE step read across the reset's release
   The fs, -40 C sample above was run again on its own model deck (the second release's netlists, so that its
   mismatch draw is the same). The bank gates were not what it lacked: with the four bank gates twice as wide
   its dVBE step moved by 0.07 %, and a bank gate eight times narrower moved the nominal step at that crossing
   by only 0.09 % (integrator bench, crossings configuration, schematic). The model's integrator deck read the
   step from the output held in reset to the output after the first dVBE cycle, and so across the reset
   switches' release, which leaves their unequal charge on Cint once a conversion. That was about 1 mV in this
   sample, or 1 % of the step at -40 C. With a hold cycle after the release the same deck gives a step 0.27 %
   short, as in every other sample. In a conversion the release is a single offset of about 0.003 counts. The
   deck now holds one cycle after the reset before its dVBE cycle, and the bank gates stay at 4 um. Whether the
   ss_cold samples that led to the 4 um gates were read the same way was not checked.

Constant drift read as a leak
   The model's integrator deck took a hold cycle's drift over the output level as the leak, at one level. A
   constant charge a cycle then read as a leak that the model turned into dead zones. With a second hold cycle
   VBE/4 away from the first, the nominal tt part reads a leak of 0.015 % and a drift of -16 uV a cycle, where
   the single reading gave 0.004 %, and the 20 mismatch samples at fs, -40 C read drifts of -178 to +184 uV with
   leaks of 0.002 to 0.011 % at -40 C (model bench, ``signoff sim``, 2026-12-23). The model's loop takes both.

Leak of the Cint plate switches at the hot crossings
   With the leak split from the drift, the hot crossings still leaked 0.126 % a cycle at ff, 125 C, 1.62 V
   with high R and C and 0.124 % at ss, 125 C, 1.62 V with low R and C. Ideal switches in place of one group at
   a time (``make leak-paths``, study configuration, schematic) left the leak at 0.127 to 0.131 % with ideal
   reset or offset-sampling switches and took it to 0.004 and 0.042 % with ideal Cint plate switches. Without
   the plate switches' PMOS halves the ff crossing leaked 0.024 %, but the regular NMOS alone did not close at
   ss, 125 C, 1.62 V, where vcm rises to 0.9 V (VBE step 27 % off). Equal halves of 0.42 um gave 0.095 and
   0.076 %. A single low-Vt NMOS of 0.42 um closes there and gives 0.020, 0.041, 0.007 and 0.024 % at the ff,
   ss, sf and fs hot crossings and 0.023, 0.008 and 0.004 % at tt, ss_cold and ff_hot (integrator bench,
   ``signoff sim``, 2026-12-23), which is the design now.

One-clock start lost before the gated clock runs
   The start synchroniser ran on the gated clock, which starts two cycles after pd's synchroniser clears, so a
   start of one clock raised with pd falling or rst_n rising was never seen. The start and osr synchronisers
   and the edge detector now run on the free-running clock, and a start edge sets a request that the gated
   logic takes. A first version kept the request and its osr on the free-running clock too, and the
   controller's power asleep rose from 0.123 to 0.527 uW (flow, OpenSTA, sleep activity), about 40 nW for each
   flip-flop that clk reaches. With the request behind the clock gate it is 0.403 uW.

Segmented bias resistors
   The first extraction of the drawn bias gave a unit current of 1.728 uA against 1.907 uA at tt, because
   each res_high_po segment carries its own head resistance and end length in the kit's model, so N segments
   of L/N read 4 to 8 % above one device of length L. Each segment is now (L + 0.967)/N - 0.967 um long, and
   the schematic is split the same way, so the schematic and the extraction agree (1.9082 uA).

MIM landing pads in the bias
   Magic's rules failed the metal3 landings beside the MIM plates, which must keep 1.34 um from the plate and
   cover at least 0.24 um2. The landings moved 1.6 um away from the plate as 0.6 um pads. An edit of the
   script that dropped the whole MIM section was caught by LVS (no cap_mim_m3_1 in the layout).

Cint plates coupled to the summing nodes in the first drawn sampler
   With the first drawn sampler extracted, the integrator bench read a leak of 1.26 % a cycle and dVBE and VBE
   step errors of 1.85 and 2.75 % at tt, against 0.02 %, 0.19 % and 0.05 % with its schematic (main
   configuration, ``signoff sim``, 2026-12-23). The extraction had 2.41 fF from the Cint plate ip to xp and
   2.44 fF from in to xn, beside the plate switches. In p1 the plate floats about the integrator's state away
   from the summing node, which the offset-sampling switch drives, and in p2 the plate switch shorts the two,
   so that capacitance takes its charge out of Cint every cycle; 2.4 fF added to the schematic alone leaked
   1.37 %. The wiring leak that the review asked the model to print, from xp to the outputs only, read
   0.054 % and missed it, so the model's figure now counts the couplings of the summing nodes to both plates
   (1.50 % on that drawing).

OTA fingers in separate series stacks
   The first LVS of the drawn OTA failed because each side's load, cascode and bias-copy fingers formed
   their own series stack, which left two sp, sn and bps nets where the schematic has one. The nodes are now
   joined across the axis on metal2.

OTA input lines at different distances from VDD
   xn ran nearer the VDD strap than xp (2.91 against 3.84 fF to VDD), so a supply ripple coherent with the
   clock would leave a net charge on the summing nodes each cycle. Both lines now have the same length and
   run between the strap and a VDD shield at the same distance (4.25 and 4.40 fF).

Slow latch nodes in the first drawn comparator
   Each latch node first carried 5.1 fF of wiring (shielded 10 um cross-coupling lines, inverters far out),
   which doubled the 1 mV decision time to 0.81 ns at tt and 4.22 ns at ss_cold. The cross-coupled pair now
   sits on the axis with short li crossings, 2.7 fF a node, and decides in 0.68 and 3.39 ns. At ss_cold the
   decision is limited by charging the latch nodes: a doubled regeneration pair was slower (3.86 ns), and a
   doubled tail and input pair (2.44 ns) doubled the kickback and was not kept.

Comparator offset at ff_hot from the strobe's coupling
   The drawn comparator decided +1 mV the wrong way at ff_hot, because the lower cross-coupling jog took
   0.012 fF more from the reset gates' strobeb than the upper one. A VSS li strip between the NMOS pair and the
   resets balances them (0.0743 against 0.0729 fF).

strobeb shorted to VSS in the comparator's first LVS
   A gate-row stripe shared its x with a latch VSS stripe. The strobe inverter now sits on the axis.

Comparator output after p1 at ss_cold
   With the drawn comparator the d output settled 1.03 ns after p1 rose at ss_cold (clockgen bench, schematic
   clock generator, 2.79 ns from strobe to d on the schematic comparator and 5.21 ns on the drawn one), although
   its latch had decided 0.79 ns before p1. Line B, which times the strobe to p1, got three more stages, which
   left 0.50 ns, and then three more: with thirteen stages d settles 3.09, 2.02 and 2.74 ns before p1 at tt,
   ss_cold and ff_hot (``signoff sim``, 2026-12-23). p1 and p2 start about 2 to 3 ns later in a 500 ns phase.

Unit pair off its top plates' buses in the first drawn sampler
   The first drawing routed each unit of the pair beside the other side's top-plate bus, and the drawn ratio
   read 20.07 with the wiring counted. The xp and xn buses change places on the centre line, so each unit lies
   over its own bus (19.96).

Charge-domain ripple shift through the OTA's wells
   The first run of the sampler's charge-domain ripple row on the drawn sampler read 2.48 % at tt (sampler_ripple
   bench, sampler extracted, OTA schematic, ``signoff sim``, 2026-12-23), worst where a supply edge falls 2 ns
   before p1 or p2 opens. In p2 the summing nodes' common mode is held only through Cint, and a supply edge
   dragged it by about 37 mV through the input pair's well (VDD) and the tail node. The sampler's small
   asymmetries (the unit pair's floating bottom plates, the wiring) turned that into a differential charge.
   Split runs on copies of that run's deck, phase 0 at tt, made one path quiet at a time: the whole OTA on a
   quiet supply gave 0.64 %, the input pair's well alone 0.82 %, the pair's well on tail 1.23 %, and the
   schematic sampler read -1.03 % in place of +2.48 %, so the extraction sets the sign. The input pair now sits
   in a well of its own on tail, and a 3.3 pF MOS capacitor holds tail to VSS. Without the capacitor the well on
   tail left 0.53 %, with 1 pF 0.21 %.

Sampler's VDD-referred switches and the dl line beside outn
   With the OTA quiet, the rest split into the sampler's VDD port (the p1 and rst complements and the wells of
   the CDS, dummy and reset PMOS, 0.45 %) and the phases' VDD-level swing (0.15 %), nearly all of it from 1.2 fF
   between dl and outn and 0.14 to 0.16 fF from p1da and p1dx, where outn runs along the bottom edge under C3
   (study runs as above). The complements and those wells now run from the sampler's vddf, and a VSS shield lies
   between outn and C3 (dl to outn 0.05 fF in the new extraction). With the OTA's well and tail changes the row
   then read 0.29 % at tt (``signoff sim``, 2026-12-23), not enough.

Output cascodes' wells kicking the held outputs
   The OTA's own remaining path was the output cascodes' well. Their drain junctions and the well under the
   channel kick outp and outn at every supply edge, unequally while the outputs hold the integrator's state, and
   the loop cannot remove that in the 2 ns before p2 opens. With their well on a quiet supply the split run gave
   0.09 %, with the drain junctions alone removed 0.19 %. Two other cures were tried in split runs: the whole
   cascode row (bias copies included) in the quiet well gave 0.30 %, because vpb and vpbc then lag the supply,
   and output cascodes of 4 um by 0.5 um on VDD gave 0.18 % at ff_hot and 0.19 % at ss_cold. The output
   cascodes now sit in a well of their own on vw, VDD through about 270 kohm with a 2.8 pF MOS capacitor to
   VSS. That read 0.10, 0.11 and 0.25 % at tt, ss_cold and ff_hot (``signoff sim``, 2026-12-23), so ff_hot
   still missed.

vpbc lagging the supply at ff_hot
   The 0.25 % at ff_hot came at the phases whose edge falls 25 ns before a sampling instant. The cascodes' gates
   now face the quiet well, so vpbc followed a supply edge only to 20 mV of 50 mV at once and to 39 mV after
   25 ns. A low-Vt MOS capacitor of 10 um by 10 um from vpbc to VDD took the split run to 0.10 %, and one on vpb
   too to 0.07 %. Both are in, and the row reads 0.056, 0.138 and 0.089 % at tt, ss_cold and ff_hot (``signoff
   run signoff/pintherm_sampler.toml``, 2026-12-23), within its 0.2 % and over the 0.05 % stretch.

OTA bench without an operating point on the extracted OTA at ss_cold
   With the new wells and capacitors drawn, the OTA bench at ss_cold stopped with no crossover of the
   differential loop. Newton no longer reached the live point from the bias guess, source stepping failed, and
   ngspice's transient fallback returned a point with every supply at zero (only under the compatibility mode
   that signoff sets; the same deck ran in plain ngspice). Removing any one of the new parts brought it back, so
   the start was marginal. The bench now seeds the OTAs' inner nodes (tail, vw, vpb, vpbc, the fold and cascode
   nodes, cmfb) from the start-up transient's end point, as it already did for the bias.

OTA bench without an operating point after the charge-domain changes
   With the 3.3 pF NMOS capacitor on tail, the OTA bench's operating point at ss_cold in the main configuration
   (every leaf extracted) went to NaN or to the dead state with vbn at -0.91 V, whatever the seeds, and at tt in
   the OTA's own configuration once the well filter was on res_high_po. Gmin stepping, KLU, a larger gmin and a
   smaller rshunt each left it on a wrong or dead point, and removing only that capacitor from the extraction
   let Newton reach the live point (split runs on the failing decks, 2026-12-23). The tail capacitor is now a
   20 um MIM, 0.8 pF, which is linear. The ripple shift reads 0.028 % at tt and 0.053 % at ff_hot with it on the
   schematic OTA, and the bench's operating point converges at both corners.

res_xhigh_po in the model's mismatch samples
   The first well filter of the output cascodes was two res_xhigh_po segments (about 270 kohm). In two mismatch
   samples the model's integrator deck failed on them, with an overflow at tt and a singular matrix at the
   resistor's middle node at ss_cold. The same drawing on res_high_po gives about 37 kohm and 100 ns with the
   well capacitor, which still keeps the cascodes' well quiet across a 1 ns supply edge.

Integrator steps after the charge-domain changes
   The integrator bench's dVBE step error first rose from 0.97 to 1.29 % at ff_hot and its held-output drift at
   the strobe doubled with the new wells (main configuration, ``signoff sim``, 2026-12-23). With the matched
   outputs, the MIM on tail and the high_po filter it reads 0.67 % for dVBE and 0.62 % for VBE at ff_hot, of
   which the drawn network accounts for -0.54 and +0.65 %, and a drift of -32 uV a cycle.

Unequal output loads in the drawn sampler
   outn left the sampler along the whole bottom edge and outp straight out on the right, so outn carried
   19 fF more to VSS. The output common mode still settles at the end of p1, when the offset is sampled, and
   unequal loads turn its settling current into a differential error. Every cycle then moved the integrator by
   a fixed step, 312 uV at ff_hot and 442 uV at ss, 125 C, 1.62 V with low R and C (integrator bench on the
   extraction, 2026-12-23), and the conversion's count at ff_hot read 0.39 counts off its ideal. The splits
   that found it ran the bench with the sampler's couplings made symmetric in groups, and only the outputs' own
   couplings moved the step. outp now runs a track of matched length under outn's behind a VSS shield, and the
   step is 18, -17 and 21 uV at tt, ff_hot and ss_cold and 122 uV at that crossing.

Transfer function fitted on the schematic
   The drawn capacitor ratios move the nominal mu curve by about 0.6 % of the dVBE step. With the constants
   fitted on the schematic the error after the trim in 1/mu at 4096 cycles read 1.39 C on the nominal ff_hot
   part and up to 1.92 C over its samples (model bench, 2026-12-23). ``make transfer`` refits the constants on
   the drawn typical part, and the same row reads at most 0.89 C.

vcm too high for the OTA at ss, 125 C, 1.62 V
   The first crossings run on the drawn leaves read 5.19 C after the offset trim for mismatch sample 18 at the
   ss_cold_rclow crossing (and 4.59 C at fs_cold), whose model sweep reaches 125 C at 1.62 V. There vcm sat at
   0.98 V, which left the OTA's tail 0.13 V and its PMOS cascodes 0.15 V. The common-mode feedback ran out of
   range, the output common mode settled over the whole deck, and the integrator leaked 1.5 % a cycle. Rcm
   now has fourteen segments in place of fifteen, so vcm is about 7 % lower. The same sample leaks 0.02 %, the
   crossing's 20 samples stay within 1.83 C, and the OTA keeps 73.2 dB at ss_cold.

Drawn ratios that left out the cross couplings
   The conversion's ideal first took the drawn alpha and Cint/Cu as the units plus the wiring in parallel with
   them. The extraction also couples each bank's plate to the other summing node (2.1 and 2.9 fF) and the
   floating pair's plates to the moving ones, and the transistor integrator's steps differed from that ideal by
   -0.34 % (dVBE) and +0.27 % (VBE) at ff_hot, so the fine count read 0.18 counts off at ff_hot with nothing wrong
   in the sampling (conversion bench, 2026-12-23). The model now solves the extracted capacitor network for one
   dVBE and one VBE transfer with ideal switches and an ideal OTA (alpha 19.763, Cint/Cu 3.974), which gives
   -0.54 % and +0.65 % against the schematic's ratios where the integrator bench shows -0.53 % and +0.66 %, and
   the same conversion's fine count then reads 0.012 counts off.

Supply rejection with the integrator in place
---------------------------------------------

The figures in this section come from the ripple bench as rebuilt below, read on the dVBE that the banks hold,
at the phases 25 ns apart that it runs; the study runs (``signoff sim`` decks with one block or path on an ideal
quiet copy of the supply, 2026-12-24) kept the front end and bias extracted and ran the changed blocks from
their schematics.

Ripple bench without the OTA
   The ripple row's bench held the banks' top plates at an ideal 0.6 V through 100 ohm, with the phases static,
   and the charge-domain bench fed the sampler from two equal 10 kohm sources. In the sensor the top plates sit
   on the OTA's outputs in p1, and the OTA ran straight from VDD: its output common mode followed the supply by
   about 6 % (5.7 mV peak to peak at tt), each bank passed that to its emitter, and the 1-unit emitter's three
   times higher impedance turned it into dVBE. The rebuilt bench loads the front end with the integrator, the
   comparator and the top level's wire loads on the rippled supply, and on the second release's cells it read
   2.79, 3.69 and 2.29 % at tt, ss_cold and ff_hot on the emitters, and 1.34 % at tt on the banks. The emitters
   alone overstate the edge that falls 1.5 ns before the sampling instant, because a kick on the top plates
   moves the emitters before any charge reaches the banks (2.79 % against 0.07 % there), so the bench now reads
   the banks and prints the emitters beside them.

OTA tail on the supply
   With the whole OTA on an ideal quiet supply the bank figure fell from 0.53 to 0.01 % at tt (schematic OTA),
   and with only the tail units and a quiet copy of their gate bias quiet it fell the same way. The uncascoded
   tail moved its current with the supply through its output conductance and pushed its drain junctions'
   charge through the pair. A cascode on a resistor bias (the units 0.13 V above saturation at ss, -40 C) took
   it to 0.11 to 0.16 % at tt; a larger cascode (64 um by 2 um) or a longer resistor moved it by a few
   hundredths either way, and a cascode gate from vpbc left no headroom at ss, 125 C, 1.62 V.

Output cascodes in a quiet well
   At ff_hot the cascoded design still read 0.41 %, and a split made the loads and output cascodes the path.
   Their well sat on a filtered VDD, so every supply edge changed their threshold, sp and sn lagged the supply by
   up to 15 mV, and the loads' current followed for about 100 ns. The well on an ideal quiet supply changed
   nothing (0.38 %); on each cascode's own source the slow part vanished but the drain junctions kicked the
   outputs at once (0.52 % at the edge 1.5 ns before sampling). Cascodes of 4 um by 0.5 um on their own sources
   keep both small (0.29 % at that edge, 0.08 % elsewhere).

Bias gates that missed part of each edge
   vpb, vpbc and vtc lagged a supply edge by about 1 % and recovered through their diodes in about 100 ns, which
   moved every PMOS current for as long (vpb 0.4 mV, vpbc 0.6 mV after a 100 mV step at ss_cold). A MIM in place
   of vpb's MOS capacitor did little at ff_hot (0.41 to 0.35 %), and four MOS capacitors on each gate took the
   later phases from 0.13 to 0.01 % at ss_cold but raised the edge just before sampling to 0.2 % at tt, where the
   CMFB drives' gate levels now pushed the other way.

CMFB drives, comparator and p1 on VDD
   With the OTA quiet, the comparator's input wells and the p1 level on the offset-sampling NMOS left about
   0.13 and 0.08 % at the edge before sampling at ff_hot. The comparator's pair now has its well on tail. The
   CMFB drives' gates reach outp, outn and cmfb through the bank switches' channels; on a filtered supply of
   their own (vdl) they first made the later phases worse, because they had been cancelling part of the bias
   gates' error, and only with the four capacitors on each bias gate did both together bring every phase down
   (0.072, 0.095 and 0.098 % at tt, ss_cold and ff_hot, schematic OTA, sampler and comparator). Filtering vbn
   and vbnc inside the OTA, or the whole bias block on a quiet supply, changed little.

Offset-sampling NMOS driven from vddf
   For the p1 level we first gave the sampler's offset-sampling NMOS halves their own p1 from a second inverter
   on vddf (p1f). They then opened after the PMOS halves and one gate delay later, and the integrator's drift a
   cycle spread with mismatch from a sigma of about 120 to 300 uV (model bench, ff_hot, 20 samples). After the
   trim in 1/mu at 4096 cycles ff_hot read up to 1.39 C, against the row's 1.0 C. On one sample (1.47 C) the
   split model runs gave 1.04 C with both halves delayed and the NMOS first, 0.96 C with faster inverters, and
   0.47 C with p1 on the NMOS gates, which is the drawing again. Minimum-width NMOS halves on p1 (0.42 um)
   halved their coupling but slowed the offset sampling at ss_cold, where vcm is low and the PMOS halves are
   off, and the phase 25 ns before sampling rose to 0.21 %.

Drawn OTA with the bias gates' wiring
   The drawn OTA read 0.24, 0.29 and 0.15 % at tt, ss_cold and ff_hot (ripple bench, every leaf extracted,
   ``signoff sim``, 2026-12-24), about three times the schematic OTA. Split runs on copies of that deck, which
   removed groups of the OTA's wiring capacitances, put it on vpb: its wiring carries about 14 fF towards VSS,
   the tail and vbnc, so it lagged every edge. Removing that wiring took the worst phase at tt from 0.24 to
   0.04 %, and an ideal 3.4 pF from vpb to VDD to 0.15 %. vpb now has eight capacitors. A larger capacitance
   is no cure by itself: 12 and 16 capacitors' worth raised the phase whose edge falls just before sampling to
   0.20 % at tt, because there vpb's lag had been offsetting a prompt common-mode kick.

Comparator inputs beside VDD
   The drawn comparator's input lines took 1.47 and 1.52 fF from VDD. With those two capacitances moved to VSS
   in the extracted deck, the phase whose edge falls just before sampling fell from 0.236 to 0.173 % at tt.
   The inputs now run between VSS tracks over a VSS plane (0.020 fF from VDD).

OTA bench's start-up transient off its DC point
   With every leaf extracted, the OTA bench's operating point at ss_cold failed (every node NaN) or landed on a
   dead state, depending on which leaf was drawn. The start-up transient that seeds the operating point ran with
   the bench's 1 GH inductors effectively open, so cmfb floated and copy A's output common mode ended at 0.68 V
   against 0.42 V at DC. A resistor across each inductor is set to 1 kohm for the start-up transient only, so the
   transient ends on the DC point, and every labelled net of the OTAs and the loop is seeded from it.

Output cascodes' bias after the short cascodes
   For supply rejection the output cascodes went from 16 um by 2 um to 4 um by 0.5 um in wells on their own
   sources, but their bias diode Xbc_pc stayed at 16 um by 2 um on VDD's well. The short cascodes take 0.13 to
   0.19 V less V_SG than the diode, so the loads sat that much above the self-cascode's drop. At ss, 125 C,
   1.62 V with low R and C, where vcm is 0.84 V and I_u is highest, the loads took 0.62 V and the cascodes
   0.17 V, and the OTA bench read 59.2 dB against the 60 dB row (crossings configuration, schematic,
   ``signoff sim``, 2026-12-25); the crossings had not been run on the new cells. Xbc_p, the self-cascode's
   triode device, went from 1.5 to 3 um wide: the loads now take 0.46 V there and the cascodes 0.33 V, and the
   bench reads 66.5 dB on the schematic and 65.6 dB with every leaf extracted, 67.6 dB at ss_cold. 2 and 2.5 um
   gave 64.9 and 65.7 dB there on the schematic. A diode that copies the output cascode, 4 um by 0.5 um in a well
   on its own source, gained 0.8 dB more with Xbc_p at 2.5 um; it needs two more wells a side in the cascode
   row and was not drawn.

Ripple bench with edges 25 ns apart
   The ripple bench stepped the square wave by 25 ns, which put edges 1.7, 26.7, 51.7 and 76.7 ns before p1
   falls. An edge 5 to 15 ns before the top plates open lifts both emitters and the OTA's outputs, and the two
   settle at different rates: at tt the banks then held up to 0.177 % more dVBE (x = 7.5 ns, rising edge), where
   the eight phases read 0.103 %. The integrator's step at the OTA's outputs also holds what the transfer adds
   when the top plates open at the end of p2, about 500 ns, 2.5 ripple periods, after p1 falls, and so just after
   an edge of the other sense; the bench now reads it beside the banks and takes the worse of the two, and adds
   an edge of each sense every 2.5 ns from 0 to 25 ns before p1 falls. Its first version ended each run 0.4 us
   before the last cycle's p2 ended, so ngspice read that step past the end of the run, with an error in the log;
   every output figure of that version, and of the study runs below, is void, and the run now ends after it.
   (Ripple deck runs of chosen phases on the extracted leaves with ``signoff sim``'s run folders, 2026-12-25.)

Drawn OTA's fold nodes and output-cascode islands
   Moving groups of the extracted OTA's wiring capacitances to VSS in copies of that deck put most of the drawn
   OTA's excess over its schematic on two places (banks, tt, x = 7.5 ns: 0.177 % drawn, -0.141 % with the
   schematic OTA). The fold node fp ran beside the inner stripes of Xbp_c and Xtnc, which were their drains, vpb
   and vtc: with those two capacitances moved the banks read 0.045 %. The output cascodes' islands had 1.81 fF
   (sp) and 2.17 fF (sn) to the substrate, whose charge at each edge the cascodes take from the outputs: with
   every fold-node capacitance to a line that follows VDD moved and the islands' capacitances removed the banks
   read -0.077 %, and with sp given sn's 2.17 fF in place of the removal 0.029 %. The drains of Xbp_c and Xtnc
   are now their outer stripes and sp's islands are 0.65 um taller.

Capacitors against the islands' charge, a second tail capacitor, and more CMFB gain
   Not kept, or not finished. On the extracted deck with the two changes above, 2 fF from each output to VDD moved the banks at tt
   from 0.070 to 0.151 % (worst of ten runs). With the drawn OTA at ss_cold, where the banks read 0.141 % at
   phase 4, 1 fF from each output to VDD read 0.126 % and two of the three folding sinks a side on cmfb in place
   of vbn 0.214 %. A second 20 um MIM on the OTA's tail read 0.104 % there; it was not run at the other phases
   or drawn.

Ripple bench with ideal phases and a 5 ns step
   The ripple bench stood in for the clock generator with pulse sources through kit output cells and ran with a
   5 ns largest step, and its phases 2.5 ns apart put no edge in the last 2.5 ns before the top plates open at
   ss_cold, so it could not show that the OTA's fold-node and island redraw had turned ss_cold, which the cells
   before met, into a miss. The bench now runs the clock generator from its netlist behind the clock root, with
   clk from a buffer on a quiet host supply, and puts an edge of each sense every 0.5 ns from 0 to 2.5 ns before
   p1 falls, beside edges 5, 25 and 75 ns before it. Each run is a deck of its own, four at a time
   (``benches/ripple.py``). Its largest step is 10 ns, with breakpoints every 0.5 ns from 4 ns before to 10 ns
   after each clk edge. The step at ss_cold with a rising edge 1 ns before p1 read 110.075 mV with it, 110.071 mV
   at 2 ns, 110.071 mV at 1 ns with the breakpoints 0.25 ns apart and 110.072 mV at 0.5 ns throughout, and the
   run without ripple 109.633, 109.631, 109.630 and 109.631 mV; 10 ns takes 24400 time points there against 29600
   at 2 ns. The integrator's step is now read in p2 at least 40 ns after any supply edge.
   (Runs of the bench's decks on the present cells at ss_cold, 2026-12-25.)

The OTA's redraw at ss_cold
   On this bench the present cells read +0.401 % with a rising edge 1 ns before p1 falls and -0.379 % with a
   falling edge 1.5 ns before it at ss_cold (the integrator's step; the banks +0.240 and -0.142 %), and the same
   runs with the OTA from its schematic read +0.041 and -0.003 %: the drawn OTA's parasitics make the miss.
   Each part of the redraw was taken back in turn on the extracted leaves. With the fold node's neighbours as
   before (the drains of Xbp_c and Xtnc on their inner stripes) and the islands kept, the two runs read +0.240
   and -0.264 %; with the islands as before and the fold node kept, +0.426 and -0.440 %. So the fold-node change,
   which took the tt edge 7.5 ns before sampling from 0.177 to 0.045 % on the banks, makes most of the ss_cold
   miss, and neither half meets the row there. A capacitor of 0.7 fF from VDD to xp read +0.331 % in the rising
   run, and 0.7 fF from VDD to outn +0.157 % (banks +0.173 %). 1.2 fF from VDD to outn met the row in both
   ss_cold runs (-0.017 and +0.066 %, banks +0.125 and +0.024 %) but took the tt banks from at most 0.159 % to
   -0.299, +0.369, -0.398 and +0.406 % in the same four runs there: the tt banks take a kick on outn about three
   times as strongly as the ss_cold ones, so no capacitance on one output balances both corners, and none was
   drawn. Moving the couplings of one pair of the OTA's nets to VSS, all else extracted, read +0.472 % (outp and
   outn), +0.436 % (xp and xn), +0.387 % (fp and fn) and +0.539 % (sp and sn) in the rising run: the couplings
   of these nets take part of the kick back, and none of them is its source.

The PMOS bias gates' wiring at ss_cold and tt
   Removing every parasitic capacitance of one group of the OTA's nets, all else extracted, found the source of
   the ss_cold miss in the PMOS bias nets: without those of vpb, vpbc, vtc and their cascodes' nodes the rising
   ss_cold run read +0.036 % (banks +0.003 %), and without vpb's alone +0.069 % (banks +0.017 %), where vpbc's,
   vtc's or the bias cascodes' sources' alone left +0.42, +0.40 and +0.35 %. vpb carries 12.3 fF to VSS, 5.7 fF to
   tm and 2.7 fF to tail beside its eight MOS capacitors to VDD, so it lags each supply edge and moves the loads'
   and the tail's current until its diode makes it up. Every other group removed in turn left 0.31 to 0.52 %, and
   the OTA with no parasitic capacitance at all +0.175 %. At tt the same removal of the bias nets' capacitances
   took the four runs from at most 0.159 % to -0.258, +0.304, -0.199 and +0.229 % on the banks: at tt vpb's lag
   offsets a prompt kick of about 0.3 % that remains with the bias gates following VDD, as the eight-capacitor
   choice found, while at ss_cold it overshoots. The prompt kick is in the circuit, not its drawing: at tt the
   OTA from its schematic, every other leaf extracted, reads +0.291 and -0.268 % on the banks with a falling edge
   1.5 ns and a rising edge 7.5 ns before p1 (+0.200 and -0.123 % on the step), and with vpb's wiring removed
   the falling run read +0.320 %, and +0.249 to +0.385 % with the capacitances of any one more group of nets
   removed as well (the sources of the output cascodes, the tail, the fold nodes, the outputs, the inputs, the
   CMFB and phase nets, VDD). So the row needs that prompt kick found in the schematic at tt and removed, with
   vpb's wiring then kept off VSS, rather than another balance of the two. (Runs of the bench's decks with the
   OTA's extraction edited or redrawn or its schematic, every other leaf extracted, 2026-12-25.)

Ripple bench that named its runner after a run
   The clean-clone CI run of the rebuilt ripple bench failed after 5664 s: each ripple run's worker took its run
   as an argument named ``run`` and so called that tuple in place of the function that runs a deck, and every
   configuration with the bench stopped after the short run that finds p1's phase. The bench's own tests built
   its decks but never ran ``main``. The worker's argument is renamed, and ``tests/test_ripple_bench.py`` now runs
   the whole bench on a stand-in runner, every phase, the near set alone and a run that leaves out a figure.

Ripple runs' CPU counted from the other runs
   The model's runner took each run's CPU as the change of all finished children's CPU across the run, so runs
   started side by side from threads counted the runs that ended meanwhile: a ripple run at ss_cold recorded 988 s
   where it used about 500 s. The runner now reads each child's own CPU when it waits for it, and a test runs a
   spinning and a sleeping stand-in side by side. The bench's cost was also cut: its runs take a relative
   tolerance of 1e-3 in place of the configuration's 1e-4, which moved the ss_cold figures of the runs with a
   rising edge 1 ns and a falling edge 1.5 ns before p1 from +0.404 and -0.378 % to +0.394 and -0.390 % in 0.43
   times the CPU (3e-4 read +0.403 and -0.384 %), and the run without ripple sweeps the supply at three points
   in place of 37, each of which stepped gmin, for the front end's supply slope that takes the ends and the middle.
   (Runs of the bench's decks on the present cells at ss_cold, 2026-12-25.)

The OTA's output kick in p1, through the banks
   With the drawn front end and every other block from its schematic, the front end's own ripple row reads
   0.541 % at tt on the integrator's step (falling edge 1 ns before p1 falls) and 0.345 % on the banks, which
   still read 0.21 to 0.26 % with edges 5 and 25 ns before p1 and nothing at 75 ns. Waveforms of the run with a
   rising edge 1.5 ns before p1 falls against the run without ripple, in the first counted dVBE cycle: within
   1 ns of the edge the OTA's outputs, tied to the top plates xp and xn for offset sampling in p1, rise by 1.5
   and 1.9 mV, and through the banks' 20 units the emitters rise by 1.46 mV on the one-unit side (e1 there) and
   0.96 mV on the three-unit side, whose emitter impedance is a third: their difference is -0.49 mV, 1.7 % of
   dVBE. The emitters recover within 10 ns, but the banks hold -0.096 mV (-0.33 %) when the top plates open,
   and the OTA's outputs were still 4.4 mV off their quiet level from the edge 100 ns before. vbp and vbpc follow
   vddf within 0.05 mV, and vddf moves by 4 mV over a half period, so the front end's own bias is not the path.
   The cure belongs to the OTA's output common mode in p1 or to the coupling of the top plates into emitters of
   unequal impedance; none was drawn. (Decks of ``signoff sim signoff/pintherm_frontend.toml frontend_ripple
   --corner tt`` with more nodes saved, 2026-12-26.)

Conversions beside the ripple benches ran up to their time-out
   In the clean-clone CI run of 2026-12-26 the conversion bench's three ngspice runs took 107, 109 and 119
   minutes (ff_hot, tt, ss_cold, from the run folders' file times) against a 120-minute limit, where they had
   taken 12 to 20 minutes a corner before the ripple bench's edges 0.5 ns apart joined CI. Every configuration
   runs at once and each ripple bench runs four decks at a time a corner, so for the first 95 minutes about 25
   simulations shared 8 cores and each conversion had a third of one; once the ripple benches ended, five cores
   stood idle while the conversions finished. The limit is now 240 minutes, which changes no figure. Running the
   ripple decks at a lower scheduling priority than the conversions, or fewer at a time, is the next step; it
   was not tried.
