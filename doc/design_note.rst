Design note: from Meijer's generator to pintherm
================================================

pintherm keeps the dynamic PTAT generator of Meijer, Wang and Fruett (Temperature Sensors and Voltage
References Implemented in CMOS Technology, IEEE Sensors Journal, 2001, Section III-A): four unit current
sources, two equal substrate PNPs at a 1:3 current ratio, and a rotation of the sources and of the two
transistors over eight states, so that the averaged dVBE is close to (nkT/q) ln 3 with mirror and saturation
current mismatch cancelled to second order. The generator there ran from 5 V in a 0.5 um process and was read
by a microcontroller that timed a relaxation oscillator. This note records what changed on the way to a
1.8 V SKY130 block read by an on-chip incremental converter, and why.

Cascode headroom at 1.8 V and cold
----------------------------------

At 5 V the sources had volts to spare. At 1.62 V and -40 C the emitter of the three-unit device sits near
0.85 V, and each unit source still needs a source and a cascode in saturation plus a steering switch. We made
four choices to fit that stack:

* The steering switches are PMOS. Their gate drive is the cascode drain itself, which rises until the switch
  conducts. An NMOS switch has only about 0.75 V of gate drive at ss, -40 C, 1.62 V against a threshold near
  0.9 V with body effect, so the cascode would drop out.
* The unit sources, their cascodes and the bias PMOS are low-Vt (pfet_01v8_lvt). A long regular PMOS needs a
  VSG of about 1.3 V, which the stack cannot spare.
* The front end runs from vddf, an RC-filtered copy of VDD (about 6 kohm and 100 pF). Its 80 to 120 mV drop
  comes out of the headroom, and buys supply rejection beside switching logic (see "Supply rejection").
* The cascode gate drops are made by resistors in the bias loop, so they follow the loop's PTAT drop. The
  least cascode V_SD over all eight states is 530 mV at ss_cold (frontend bench, front end extracted).

The PNPs are pnp_05v5_W3p40L3p40, four units per device, at about 2 uA per unit source (1.4 to 2.8 uA over the
corners). The small W0p68L0p68 device would carry its unit current near its high-injection knee and lift dVBE
by 7 to 22 % at 125 C.

The kit's combined models draw mismatch for every pnp_05v5_W3p40L3p40 unit in a mismatch sample, about
0.22 % on IS and 2.5 % on BF (1 sigma) a unit, so the two groups of four differ by some tens of microvolts in
VBE. That offset shifts every state of one swap position the same way, and only the swap of the two groups
removes it, while the rotation of the four sources removes the mirror mismatch. The frontend bench prints the
shift of each single state and of each swap position's four-state average beside the eight-state average,
and ``make spread`` turns the mismatch samples of a sign-off run into their 3-sigma spreads, which the README
and the datasheet quote.

Cycling frequency against the PMOS flicker corner
-------------------------------------------------

Meijer cycled the generator at about 100 kHz and asked that the flicker corner of the mirror transistors lie
below the cycling frequency. pintherm steps its DEM pointer on the 1 MHz clock, but only after cycles that
integrate dVBE, which is about half of them, so the eight states rotate at roughly 60 kHz and each source
changes place at about 500 kHz. The unit sources are 14 um by 8 um, whose drain-current flicker corner from
``.noise`` is about 1 kHz at 2 uA, well below both rates. The large gate area also keeps the source mismatch
small, which the rotation then removes to second order.

The readout that replaces software averaging
--------------------------------------------

In the original each state was a separate sub-measurement, timed by a microcontroller and averaged in
software. pintherm folds that averaging into a first-order incremental sigma-delta converter after Häberli
and others (CMOS Integration of a Thermal Pressure Sensor System, Section 4): the integrator is reset before
each conversion, and a counter sums the bitstream over 1024 cycles, or 128 in the fast mode. Two details
follow from letting the converter do the averaging.

* The pointer moves only after cycles that integrated dVBE. A pointer stepping every clock would line up with
  the bitstream, and at a bitstream mean of 1/2 it would sample only the even states, so sources 1 and 3 would
  never feed the single device. Stepping on dVBE cycles gives every state an equal share of the dVBE samples,
  as Meijer's separate sub-measurements did.
* Both emitters are sampled at one instant. The integrator is fully differential and its two alpha banks take
  e_hi and e_lo at the top-plate sampling instant, so a supply step common to both emitters cancels in dVBE.

The converter balances alpha dVBE against VBE with alpha = 20 unit capacitors, so the count is
N alpha dVBE / (alpha dVBE + VBE), which rises almost linearly with absolute temperature.

One conversion
--------------

``start`` is taken as a rising edge in the clk domain while the controller is awake and idle, together with
``osr``, which sets the number of counted cycles N (0 for 128, 1 for 1024, 2 for 4096, 3 for 16384). A host
that holds ``start`` high until ``done`` therefore does not start a second conversion. ``start``, ``osr`` and
``cont`` pass the same two synchroniser stages, and the length is the one that ``osr`` had at the first clk rise
that saw ``start`` high. A start must therefore span at least one rising clk edge, and ``osr`` must stand at that
edge, but the host may change it on the next clock. ``done`` falls when the start is taken. The controller then
runs one reset cycle, in which both Cint are shorted, the DEM pointer is set to 0 and nothing is counted. In the
first counted cycle it asserts ``force0``, so the comparator's latch holds d = 0 and the integrator takes
alpha dVBE whatever the comparator sees at the tie. At the clock edge that ends the last counted cycle the new
count is loaded into ``count``, ``done`` rises and ``drdy`` is high for one clock. The forced first decision
keeps the count at N - 1 or less, so 14 bits hold it at every N.

Each 1 us cycle runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time in the cycle
     - Event
   * - clk rises
     - p2 opens, then p2a or p2v. The controller moves the DEM pointer if the last cycle integrated dVBE, and
       steer and swap change. No p2 switch touches e1 or e2, and swap only gates the phi1d switches, which
       are open here.
   * - after phi2d has opened
     - The comparator strobes on the integrator output that the last p2 left, and its SR latch holds d until
       the next strobe. d passes to the clock generator's latch, which is transparent only while phi2d is low,
       and leaves it as ``dl``.
   * - p1 (clk high)
     - The OTA samples its offset in unity feedback. If ``dl`` is low the alpha banks take e_hi and e_lo,
       otherwise the unit pair takes e_lo and VSS. The front end settles in its new state.
   * - clk falls
     - p1 opens first, which is the sampling instant for every capacitor, then phi1d. The controller
       registers d and adds it to the count. The steering never changes on this edge.
   * - p2 (clk low)
     - Cint's plate joins the OTA input. With d = 0 the alpha banks' bottom plates are joined and move
       alpha Cu (V(e_hi) - V(e_lo)) into Cint; with d = 1 the unit pair's bottom plates are joined and move
       -Cu V(e_lo).

A capacitor group is sampled only in a cycle whose p2 will transfer it. A group that was sampled and then left
floating would keep the unequal charge that its switches inject when phi1d opens, and that charge would reach
Cint as a fixed step in every such cycle. The decision is known before phi1d closes because the strobe comes
right after phi2d opens.

Cint sits between the OTA output and a plate that joins the OTA input only in p2. The switch on that plate
always opens at the virtual ground, which removes most of the dependence of its charge on the output level; with
the switch at the output the injection grew with the output and leaked 0.35 % of it each cycle. What is left
still depends on the gate size, so that switch is a minimum NMOS with a PMOS of twice its width.

The DEM pointer p runs 0 to 7. Source p mod 4 feeds the single-unit device, which is Q1 (on e1) for p < 4 and
Q2 (on e2) after, so ``steer`` is one-hot at bit p for p < 4 and one-cold at bit p - 4 after, and ``swap`` is
p[2]. The pointer moves only after cycles that integrate dVBE, which gives every state an equal share of the
dVBE samples.

Power-down, wake-up and continuous mode
---------------------------------------

While ``pd`` is low the controller holds ``pwr`` high, which keeps the analog blocks biased. When ``pd`` rises,
``pwr`` falls at the third clk rise (two synchroniser stages, then one gated edge), a conversion under way is
abandoned, and the controller stops its own clock in the kit's clock gate (sky130_fd_sc_hd__dlclkp_1). Only the
pd, start and osr synchronisers, the start request and the gate then see clk. The gate's enable stays high until the gated logic has itself seen
``pd`` and dropped ``pwr``, so the edge that puts it to sleep always arrives. The enable only changes just after
clk rises, while the gate's latch is closed, so the gated clock never glitches and never loses part of a pulse.

When ``pd`` falls, ``pwr`` rises at the third clk rise and the controller counts W = ``WAKE_CYCLES`` clock
cycles (a parameter of ``pintherm_ctrl``, 32 for now) while the bias and the front end settle. A start taken in
those cycles is held, and its reset cycle follows the last of them, W cycles after ``pwr`` rose. A host can
therefore lower ``pd`` and raise ``start`` together. Leaving reset works the same way, because ``pwr`` is low in
reset.

The outputs follow a few rules in every mode.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Rule
   * - ``count``
     - Loaded only when a conversion finishes. An abandoned conversion loads nothing, and sleep keeps the value.
   * - ``done``
     - Falls when a start is taken and rises when a conversion finishes. Nothing else moves it, so after an
       abandoned one-shot conversion it stays low until a later conversion finishes.
   * - ``drdy``
     - High for one clock each time ``count`` is loaded.
   * - ``pwr``
     - Low in reset and while asleep, high from the third clk rise after ``pd`` falls.

With ``cont`` high, every conversion that finishes starts the next with its own reset cycle, and that
conversion takes ``osr`` as it stands then. ``done`` stays high from the first count on, and ``drdy`` marks each
new one. ``cont`` is read when a conversion ends, so when it falls the conversion under way still finishes and
no other follows. A pd during continuous conversion leaves ``done`` high with the last finished count, and after
wake-up nothing starts until the next start edge.

The start and ``osr`` synchronisers and the start's edge detector run on the free-running clk. The gated clock
starts two cycles after ``pd`` falls, and its first edge still sees a start that spanned the first clk rise after
``pd`` fell. A start edge seen while the controller is awake and not converting sets a request flop, which holds
the ``osr`` of that edge until the start is taken. A start that spans a single clk rise is therefore taken from
the first cycle after rst_n rises or ``pd`` falls, and its reset cycle follows the last wake-up cycle. A start
seen while asleep is dropped, and one held high from before wake-up is not a new edge. The synchroniser stages
have no reset, so they keep sampling through rst_n low, and a start held high through rst_n never counts as an
edge while one raised as rst_n rises does. The controller's bench gives one-clock starts 0 to 4 cycles after
rst_n rises and after ``pd`` falls, and each gives exactly one conversion. The price is seven more flip-flops on
the free-running clock, about 40 nW each at 1 MHz in the flow's power asleep.

Resolution and the two trims
----------------------------

``osr`` chooses 128, 1024, 4096 or 16384 counted cycles. The loop and the transfer function are the same in
every mode, because the bitstream mean mu = count / N is what maps to temperature. The residue of a first-order
incremental loop stays within one step for any N, so one count is worth about 5 C at 128 cycles, 0.62 C at 1024,
0.155 C at 4096 and 0.039 C at 16384. The integrator's gain errors and leak do not average out with N. They sit
in the transfer and are trimmed like any other spread.

A leak lambda per cycle also makes dead zones. Near mu = 1/2 the bitstream locks onto 1010... while the input
moves: with a residue r that loses lambda r each cycle, the two-cycle pattern is stable as long as alpha dVBE
lies within a fraction lambda of VBE, which is mu = 1/2 plus or minus lambda/4. At the locked corners lambda is
0.02 to 0.04 % a cycle, so the zone is about 1 to 2 counts wide at 16384 cycles, and only noise dithers it.
The model runs the longer modes with its noise on and prints the widest flat step of the count against
temperature, and the datasheet gives it.

A constant charge each cycle is not a leak. A mismatched switch injects the same charge into Cint whatever the
output, and that only moves mu by delta Cint / (alpha dVBE + VBE), an offset that the trim takes out, with no
dead zone. The model's integrator deck therefore reads two hold cycles at output levels VBE/4 apart, after a dVBE
and after a VBE cycle. A hold cycle moves the output by delta - lambda V, so the two drifts give the leak lambda
and the drift delta, and the model's loop applies both every cycle. For example, the nominal part at tt leaks
0.015 % a cycle with a drift of -16 uV, where the single reading at -143 mV gave 0.004 %, and mismatch samples
carry drifts of up to about 180 uV a cycle with leaks under 0.02 %. Read as leaks, those drifts had made dead
zones of up to 0.55 C at 16384 cycles.

The deck also holds one cycle after the integrator's reset before its dVBE cycle. The reset switches' release
leaves their unequal charge on Cint once a conversion, about 1 mV in a mismatched part, which is a single
offset of a few thousandths of a count in a conversion but 1 % of a dVBE step read across it. Read that way,
one sample at fs, -40 C, 1.62 V had looked like a bank gate losing 1.1 % of its step, and it had led to a
1.47 C error after the trim in 1/mu at 4096 cycles. The bank gates themselves have ample time: at that crossing
a bank gate eight times narrower moves the nominal step by 0.09 %.

The leak that remains at the hot corners came from the Cint plate switches. The study deck behind
``make leak-paths`` makes the plate, reset and offset-sampling switches ideal in turn: only ideal plate switches
removed it (0.126 to 0.004 % a cycle at ff, 125 C, 1.62 V with high R and C). The plate switch is now one
low-Vt NMOS, with no PMOS half, and the hot crossings leak 0.04 % a cycle or less on the schematic. A regular
NMOS alone does not close at ss, 125 C, 1.62 V, where vcm is highest.

vcm sets the OTA's input and output common mode, and it is a PTAT voltage, I_u into Rcm. At ss, 125 C, 1.62 V
with low R and C it is highest while the supply is lowest, and with fifteen Rcm segments one mismatch sample put
it at 0.98 V. The OTA's tail then kept 0.13 V and its PMOS cascodes 0.15 V, the common-mode feedback ran out of
range and the integrator leaked 1.5 % a cycle at 125 C. Rcm now has fourteen segments, which takes vcm about 7 %
lower everywhere. At ss, -40 C the NMOS output cascodes still keep 0.14 V at full swing, and the OTA's gain there
moved from 73.7 to 73.2 dB.

The drawn sampler taught one more thing about drift. Its outputs first left by different routes, and outn
carried 19 fF more to VSS than outp. The output common mode is still settling a little when p1 opens, and
unequal loads draw unequal currents from it, which the differential loop supplies through an input error that
the banks then sample. That gave a drift of 312 uV a cycle at ff_hot on the extraction and 442 uV at ss, 125 C,
1.62 V, low R and C, against 18 uV or less on the schematic. outp now runs a matched track under outn's behind a
VSS shield. The rule we take from it is that everything on outp and outn must be equal, not only what couples
them to the summing nodes.

The specification's trim is an offset. It removes a spread of VBE that is constant in temperature, but the main
spreads of VBE (the PNPs' saturation current, and the unit current, which goes as 1/R squared in the
beta-multiplier) are proportional to absolute temperature. Such a spread cT is not a gain error of the reading
either. With VBE + alpha dVBE nearly constant (V_REF), it gives T_read of about T (1 - cT/V_REF), an error that
grows with T squared, so neither an offset nor a scale factor removes it. In 1/mu it is a constant:

.. math::

   \frac{1}{\mu} = 1 + \frac{V_{BE}}{\alpha \Delta V_{BE}}, \qquad
   \frac{c T}{\alpha (kT/q) \ln 3} = \frac{c}{\alpha (k/q) \ln 3}

so the second trim is an offset in 1/mu, which is what trimming alpha would do:

.. math::

   \kappa = \frac{1}{\mu_{ref}} - \frac{1}{\mu_{nom}(T_{ref})}, \qquad
   T = f\left(\frac{1}{1/\mu - \kappa}\right)

mu_ref is read once at the known temperature T_ref, mu_nom(T_ref) is the transfer function's own mu at T_ref,
and f is the transfer function. A part that reads mu_ref at T_ref then reads exactly T_ref. For example, a part
whose unit current is 43 % high (the 1/R squared spread at ss, 1.62 V with low R and C) has VBE 9.2 mV higher
at 27 C. In the model's tests, with a textbook VBE(T) and ideal blocks, the offset trim leaves that part 1.6 C
below the nominal one at 125 C and 0.8 C above it at -40 C, and the trim in 1/mu leaves them equal within
0.05 C over the whole range. The trim in 1/mu does not win everywhere: at the
locked corners the error left by the integrator's gain and by the curvature of VBE is not proportional to
absolute temperature, and there the two trims leave errors of the same size. The model prints both at every N.


Supply rejection
----------------

A square ripple on VDD reaches dVBE as the slope that it leaves on the filtered supplies. The front end runs
from vddf, which the bias makes from VDD through Rf (about 6 kohm) and Cf (about 100 pF, thirty inverted
nfets), and the sampler runs its switches, their wells and their drives from a second section of its own
(about 20 kohm and 10 pF) after vddf. The sampler's drives switch well under 1 uA on average, so its section
costs only a few millivolts.

Every coupling we found works the same way. A capacitance from a vddf-referred node (an n-well, an off gate,
a cascode drain junction) draws a current C dV/dt from an emitter, and that current becomes a voltage in the
emitter's impedance. The 1-unit emitter has three times the impedance of the 3-unit one (about 15 and
5 kohm at ss_cold), so a current that is the same on both emitters shows up in dVBE. Two paths matter:

* The sampler's gates hang about the same capacitance on each emitter, so they draw the same current, and
  the difference lasts for as long as the slope does.
* Each unit source draws its own current, so the 3-unit emitter takes three times the current of the 1-unit
  one and the two settle to the same voltage. After each ripple edge, though, the 1-unit emitter settles
  three times more slowly (about 25 ns at ss_cold), and dVBE moves until it has.

For example, at ss_cold a 100 mV step on VDD with the first release's filter (about 150 ns) turned vddf's
slope by about 0.65 mV/ns, and dVBE moved by about 19 uV (0.08 %) 25 ns after the edge.

We split the first release's shift at ss_cold with a study deck (``make ripple-paths``, configuration
``study/pintherm_study.toml``, bench ``ripple_paths``, front end extracted), which makes each path ideal in
turn. The unit sources' path is made ideal by feeding the front end's vddf, vbp and vbpc from ideal sources at
their quiet levels, the steering drivers' path by giving the drivers (the front end's regular-Vt PMOS) their
own ideal supply pin, and the sampler's path by feeding the sampler from an ideal vddf. Each path's figure is
the largest change over the eight ripple phases that making it ideal brought.

.. list-table:: Ripple shift at ss_cold by path (study runs, front end extracted, 2 um bank gates)
   :header-rows: 1

   * - Path
     - First release
     - Now
     - When it peaks
   * - vddf ripple through the unit sources and cascodes
     - 0.084 %
     - 0.020 %
     - 25 to 50 ns after a ripple edge
   * - Differential kick of the front end's steering drivers on e1 and e2
     - 0.023 %
     - 0.006 %
     - with the slope
   * - Sampler's bank and unit-pair gates and their drives
     - 0.102 %
     - 0.004 %
     - with the slope
   * - Left with all three ideal
     - 0.001 %
     - 0.001 %
     -
   * - Signed figure (ripple bench)
     - 0.103 %
     - 0.030 %
     -
   * - vddf at the sampling instant, peak to peak over the phases
     - 30 mV
     - 7.8 mV
     -

The paths peak at different phases, so their figures do not add up to the signed one. The sampler's section
removes its path, and the larger filter cuts the other two with the change of vddf's slope, which goes as the
ripple step over Rf Cf. A second RC section for the whole of vddf did not help (see the design failures
notes).

.. list-table:: Ripple shift, worst of eight phases, with the banks' top plates on an ideal 0.6 V source
   :header-rows: 1

   * - Corner
     - First release
     - 2 um bank gates
     - 4 um bank gates, final
   * - tt
     - 0.094 %
     - 0.022 %
     - 0.025 %
   * - ss_cold
     - 0.103 %
     - 0.030 %
     - 0.038 %
   * - ff_hot
     - 0.074 %
     - 0.011 %
     - 0.014 %
   * - ss, -40 C, 1.62 V, R and C low
     - 0.100 %
     - 0.010 %
     - 0.013 %
   * - ss, 125 C, 1.62 V, R and C low
     - 0.063 %
     - 0.007 %
     - 0.009 %
   * - ff, 125 C, 1.62 V, R and C high
     - 0.072 %
     - 0.018 %
     - 0.020 %
   * - sf, -40 C, 1.62 V
     - 0.116 %
     - 0.019 %
     - 0.022 %
   * - sf, 125 C, 1.98 V
     - 0.069 %
     - 0.014 %
     - 0.016 %
   * - fs, -40 C, 1.62 V
     - 0.102 %
     - 0.015 %
     - 0.019 %
   * - fs, 125 C, 1.98 V
     - 0.063 %
     - 0.011 %
     - 0.013 %

These figures come from the ripple bench as it stood before the integrator was added to it, with the banks'
top plates on an ideal source and the phases static (see the next section). The locked corners come from
``signoff sim signoff/pintherm.toml ripple`` with the front end extracted (the
first release's figures from its clean-clone CI run of 2026-12-22, the final ones from the clean-clone CI run
of 2026-12-23), the crossings from
``signoff sim crossings/pintherm_crossings.toml ripple`` on schematics (the first release's from its
``make crossings`` run of 2026-12-22). Note that the bench samples eight ripple phases 25 ns apart, and the
transient after an edge is larger in the first 25 ns than at any phase the bench samples.

The change costs area and a little headroom. The filter's twenty extra nfet capacitors and the sampler's
three add about 9200 um2 of gate (the drawn front end is 8124 um2), and the least cascode V_SD at ss_cold fell
from 547 to 530 mV. Nothing else that the larger filter could disturb moved out of its bounds:

.. list-table:: Figures after the change
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - dvbe_spread, 3 sigma of 30 samples at tt
     - -0.053 to +0.036 %
     - frontend bench, front end extracted
   * - settling of the sampled dVBE, tt, ss_cold, ff_hot
     - 3.3, 4.2, 4.65 uV
     - conversion bench, front end extracted
   * - fine count error, tt, ss_cold, ff_hot
     - 0.023, 0.017, 0.012 counts
     - conversion bench, front end extracted
   * - integrator dVBE step error, tt, ss_cold, ff_hot
     - 0.283, 0.329, 0.105 %
     - integrator bench, schematic
   * - integrator dVBE step error, 10 mismatch samples at ss_cold
     - 0.19 to 0.45 % (0.10 to 0.73 % before)
     - integrator bench, schematic
   * - integrator dVBE and VBE step errors, seven crossings
     - 0.105 to 0.631 %, -0.071 to -0.028 %
     - integrator bench, schematic
   * - bias start-up, tt, ss_cold, ff_hot
     - 15.8, 16.8, 14.1 us
     - bias bench, schematic
   * - supply current over a conversion, tt, ss_cold, ff_hot
     - 30.3, 21.7, 45.6 uA
     - conversion bench, front end extracted

Each run is one ``signoff sim`` of the named bench on the present design.

The integrator's common mode in p1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In p1 the banks' top plates sit on the OTA's outputs through the offset-sampling switches, so whatever the
supply does to the output common mode reaches both emitters through the banks (0.86 pF each), and the 1-unit
emitter's higher impedance turns it into dVBE. With the OTA straight on VDD the output common mode followed the
supply by about 6 %, and the averaged dVBE moved by 1.3 to 1.6 %. The ``ripple`` bench therefore runs the front
end with its real load: the bias, the integrator (sampler and OTA) and the comparator with the top level's wire
loads, all on the rippled supply, the clock generator from its netlist behind the clock root with clk from a
buffer on a quiet host supply, so that the phases' timing moves with the supply, the controller's outputs
through kit cells on VDD, and the loop's own decisions for the corner. It reads the dVBE that the banks hold
0.3 ns before p1 opens and the step that each dVBE cycle leaves at the OTA's outputs, read in p2 at least 40 ns
after any supply edge, which also holds what the transfer keeps when the top plates open at the end of the
cycle before's p2; its figure is the worse of the two. It puts a supply edge of each sense every 0.5 ns from 0
to 2.5 ns before p1 falls, where an edge kicks the emitters and the outputs and neither has settled when the
top plates open, and 5, 25 and 75 ns before it; a rising edge x before p1 is a falling edge x + 100 ns before
it, so the far runs cover the period. Each run is one deck, four at a time (``benches/ripple.py``). The largest
step is 10 ns, with breakpoints every 0.5 ns from 4 ns before to 10 ns after each clk edge: with it at 2 ns, at
1 ns with the breakpoints 0.25 ns apart, or at 0.5 ns throughout, the worst run moved by less than 0.002 % of
dVBE. The runs take a relative tolerance of 1e-3, where the configuration sets 1e-4: at ss_cold the runs with
a rising edge 1 ns and a falling edge 1.5 ns before p1 read +0.394 and -0.390 % on the integrator's step with
it and +0.404 and -0.378 % at 1e-4, in 0.43 times the CPU. The row's
own bench at ss, -40 C with the square wave at 1.88 to 1.98 V (``ripple_near``) runs the near edges alone.

The paths we found, and what now holds each:

* The OTA's tail units moved their current with the supply through their output conductance. They drain into a
  low-Vt cascode, biased one I_u drop below VDD by a quarter-current copy over a res_high_po resistor.
* The output cascodes' drain junctions and body effect tied the held outputs to the supply. They are small and
  sit on their own sources.
* The PMOS bias gates missed part of each edge and recovered through their diodes in about 100 ns, moving every
  PMOS current for as long. vpbc and vtc have four 10 um by 10 um MOS capacitors to VDD, and vpb, whose drawn
  wiring adds about 14 fF towards VSS, has eight.
* The CMFB drives' gate levels reach the outputs through the bank switches' channels, so the drives run from
  vdl, VDD through about 37 kohm with 2.8 pF to VSS.
* The comparator's input pair has its well on tail, and its input lines run between VSS tracks.

In the drawn OTA two places added to the kick at tt: the fold node fp ran beside the drains of the vpb and vtc
bias cascodes, and the output cascodes' wells, whose junctions to the substrate follow VDD, had unequal
capacitance. The bias cascodes' drains are now their outer stripes and the two wells have equal capacitance to
the substrate. At ss_cold that balance does not hold: there the drawn OTA moves the integrator's step by up to
0.399 %, where runs with its schematic read 0.04 %, and at ff_hot the banks read 0.207 % with an edge 1.5 ns
before p1, so the row is missed at both; tt reads at most 0.171 %. Most of the ss_cold part comes from vpb's
wiring capacitance to VSS, tm and tail, which makes the PMOS bias gate lag each edge; at tt that lag offsets a
prompt kick that the OTA's schematic shows too, 0.291 % on the banks with an edge 1.5 ns before p1 (see the
design failures notes for the layouts, capacitances and splits tried). With every block but the front end from
its schematic, the front end's own configuration reads that kick at every corner: 0.541 % at tt, 0.236 % at
ss_cold and 0.406 % at ff_hot.

.. list-table:: Ripple shift, every leaf extracted (clean-clone CI run of 2026-12-26 unless named)
   :header-rows: 1

   * - Corner, run
     - Banks
     - Integrator step
     - Emitters
   * - tt, rising edge 2 ns before p1 (worst of 19 runs on the banks)
     - -0.171 %
     - +0.128 %
     - -1.13 %
   * - tt, rising edge 2.5 ns before p1 (worst on the step)
     - -0.166 %
     - +0.146 %
     - -1.12 %
   * - ss_cold, rising edge 0.5 ns before p1 (worst on the banks)
     - +0.243 %
     - +0.348 %
     - -0.67 %
   * - ss_cold, rising edge 1 ns before p1
     - +0.237 %
     - +0.394 %
     - -1.53 %
   * - ss_cold, falling edge 1 ns before p1 (worst on the step)
     - -0.221 %
     - -0.399 %
     - +1.57 %
   * - ss_cold, falling edge 75 ns before p1
     - +0.206 %
     - +0.202 %
     - +0.28 %
   * - ss_cold, rising 1 ns and falling 1.5 ns before p1, schematic OTA (2026-12-25, relative tolerance 1e-4)
     - +0.059 %, +0.029 %
     - +0.041 %, -0.003 %
     -
   * - ss, -40 C, 1.88 to 1.98 V, rising edge 1 ns before p1 (worst of 12 runs on the step)
     - -0.034 %
     - +0.276 %
     - -1.28 %
   * - ss, -40 C, 1.88 to 1.98 V, falling edge at p1 (worst on the banks)
     - -0.244 %
     - -0.119 %
     - -0.09 %
   * - ff_hot, rising edge 1.5 ns before p1 (worst on the banks)
     - -0.207 %
     - -0.038 %
     - -0.90 %
   * - ff_hot, falling edge 1.5 ns before p1
     - +0.202 %
     - -0.059 %
     - +0.89 %
   * - ff_hot, rising edge 75 ns before p1 (worst on the step)
     - -0.065 %
     - -0.160 %
     - -0.07 %
   * - front end alone drawn, tt, falling edge 1 ns before p1 (worst at tt)
     - +0.327 %
     - +0.541 %
     - +1.75 %
   * - front end alone drawn, ss_cold, falling edge 2.5 ns before p1 (worst at ss_cold)
     - +0.236 %
     - +0.109 %
     - +2.08 %
   * - front end alone drawn, ff_hot, rising edge 2 ns before p1 (worst at ff_hot)
     - -0.321 %
     - -0.406 %
     - -1.31 %

The figures come from ``signoff run`` in the clean-clone CI run of 2026-12-26 (started at 03:05 UTC), which runs
every edge at every corner, and the high-supply row from its ``ripple_near``; the schematic-OTA runs are decks of
``signoff sim signoff/pintherm.toml ripple`` with the OTA's schematic in place of its extraction. The emitters read
more than the banks because a kick on the top plates moves the emitters before any charge reaches the banks. The
bench reads one DEM rotation. The 0.05 % stretch is met at no corner, and the crossings were not run on this
bench.

Ripple in the charge domain
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampler's own row reads the same ripple at the OTA's output: the step that one dVBE cycle integrates, with
the emitters quiet, so that only the sampler, the OTA and their drives see the supply. A coherent ripple moves
every dVBE step of a conversion the same way, so this shift is a temperature error and not noise.

It is set by what the supply does to the OTA in the 2 ns before p1 or p2 opens, because the loop corrects
nothing in that time. In p2 the summing nodes' common mode is held only through Cint, and on the first drawn
sampler a supply edge moved it by about 37 mV through the input pair's well and the tail. The sampler's small
asymmetries turned that into a differential charge of 2.5 % of the step. We removed the paths one at a time:

* The input pair has its own well on tail, and a 0.8 pF MIM holds tail to VSS. A 3.3 pF NMOS capacitor did the
  same job but left the OTA bench's operating point without a live solution at tt and ss_cold.
* The output cascodes are small (4 um by 0.5 um) and each sits in a well of its own on its source, so neither a
  large drain junction nor body effect ties the held outputs to the supply.
* MOS capacitors from vpb, vpbc and vtc to VDD keep the PMOS V_SG through an edge.
* In the sampler, the p1 and rst complements and the wells of the CDS, dummy and reset PMOS run from vddf, a
  VSS shield keeps dl, p1da and p1dx off outn, and outp's drop runs behind a VSS wire beside the VDD line, where
  2.6 fF from VDD had moved the shift to 1.0 %.

The tail cascode's bias branch adds about one unit current, and the OTA now draws 17.0 uA at tt (OTA bench).

.. list-table:: Charge-domain ripple shift, worst of eight phases (sampler_ripple bench, sampler extracted, OTA schematic)
   :header-rows: 1

   * - Corner
     - First drawn sampler
     - Now
   * - tt
     - 2.48 %
     - 0.067 %
   * - ss_cold
     - 3.02 %
     - 0.105 %
   * - ff_hot
     - 2.22 %
     - 0.043 %

The figures under "Now" come from ``signoff run signoff/pintherm_sampler.toml`` on the final cells
(2026-12-24). The 0.05 % stretch is met only at ff_hot.

Ripple against frequency
~~~~~~~~~~~~~~~~~~~~~~~~

``make ripple-frequency`` runs the ripple bench's circuit at tt with a 100 mV square wave (1 ns edges) at
seven frequencies that divide or are multiples of the 1 MHz clock, each at eight ripple phases an eighth of
its period apart, and writes ``doc/img/ripple_frequency.png`` and ``doc/img/ripple_frequency.txt``. The
figures below come from its run on the final cells (every leaf extracted, 2026-12-24). The 50 MHz point ran
far longer than the others and was stopped unfinished, so it is missing.

.. list-table:: Ripple shift at tt, worst of eight phases (make ripple-frequency, 2026-12-24)
   :header-rows: 1

   * - Frequency (MHz)
     - 0.5
     - 1
     - 2
     - 5
     - 10
     - 20
   * - Shift (%)
     - 0.141
     - 0.266
     - 0.284
     - 0.105
     - 0.150
     - 0.207

.. figure:: img/ripple_frequency.png

   Shift of the eight-state averaged dVBE against the frequency of a 100 mV square wave on VDD, at tt.

The row is met at 5 MHz, where the specification puts it, but the shift exceeds 0.2 % at 1, 2 and 20 MHz.
These runs have not been split yet. At 5 MHz the prompt common-mode kick before sampling and vpb's lag after an
edge partly offset each other, and we expect that balance to differ where the edges fall at other instants of
the cycle. Holding the OTA's output common mode itself against the supply is the open work here.


Drawn leaves
------------

Every analog leaf is drawn by a short Magic script from the kit's device generators (``layout/``), with the
paint helpers shared in ``layout/paint.tcl``. Each sits where the floorplan puts it, so its pins lie on the edge
that faces its neighbour, and VDD and VSS run along its top and bottom edges. What each drawing matches, and
why:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Leaf
     - Matching
     - Why
   * - front end
     - PNP units in a common-centroid array with a dummy ring, unit sources in a common-centroid row with end
       dummies, mirrored e1 and e2 routes
     - the DEM rotation removes the rest of the mismatch only to second order, and the emitters must see the
       same supply-referred capacitance
   * - sampler
     - the 50 MIM units in one common-centroid array in a dummy ring (bank columns hi lo lo hi lo hi hi lo), Cint
       at the two ends with outp and outn leaving outward, the unit pair under the centre columns, the switches
       mirrored about the centre line along the bottom edge, beside the RC section, and outp on a track
       matched to outn's
     - alpha and Cint/Cu are ratios of units, and any capacitance from the summing nodes to the outputs or to the
       Cint plates outside Cint is a leak; the phases must couple equally into xp and xn, and outp and outn must
       carry equal loads
   * - OTA
     - input pair ABBA in its own well on tail, loads, cascodes and sinks interdigitated p n n p, each output
       cascode in a well of its own on its source, the two halves mirror images about one axis, VSS shields
       beside the outputs and the input lines, CMFB banks mirrored
     - offset and the two halves' supply and wiring coupling, which the CDS and the fully differential loop
       cancel only where they are equal
   * - comparator
     - the StrongARM's input pair and cross-coupled pair symmetric about one axis, equal wiring on the two
       latch nodes, the input lines between VSS tracks over a VSS plane
     - a 1 mV decision must not lean either way
   * - bias
     - the beta-multiplier's PMOS columns dummy, A B M M B A, dummy (the mirror pair and the vcm copy on one
       centroid), the NMOS sinks dummy, B B A B B, dummy, every res_high_po in equal segments with a dummy at each
       end, the thirty filter capacitors in one array under the MIM decoupling
     - the unit current, vcm and the cascode drops are ratios of devices and segments

Drawing cost the integrator more than the schematic had shown. The first drawn sampler ran the Cint plates'
wiring beside the summing nodes (2.4 fF), which leaked 1.3 % a cycle. The drawn comparator's latch nodes carry
2.7 fF of wiring, which slows a 1 mV decision at ss, -40 C from 1.95 to 3.39 ns and made its d output settle
after p1, so the clock generator's line B, which times the strobe to p1, now has thirteen stages. The model
prints the sampler's wiring leak and each phase net's coupling to xp and xn from the extraction, and the
conversion's ideal count takes the drawn ratios from it.
