Design review
=============

The plan was reviewed before any design work by reading and hand arithmetic, with no simulation. Each
reviewer worked a concrete case through the plan (headroom, range, stability and start-up at the worst
corner, the order of events in a cycle, the CPU time of the longest run) and reported only faults that
could be shown. A second reading of the plan later added the cases C1 to C4. After the first landing the
design was read again as netlists and waveforms and run from a clean clone, which added the cases B1 to B8.
The signed-off first release was read and run the same way together with the plan for the second release
(power-down, resolution modes, continuous conversion, the trim in 1/mu), which added the cases D1 to D9. The
second release and the plan for the third (every block drawn, then the macro) were read and run the same way,
which added the cases E1 to E9. The table keeps the failing case, its severity, the fix that the design carries
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dVBE taken half a clock apart, so a coherent 5 MHz supply ripple puts VDD 100 mV apart at the two
       sampling instants. A unit-current supply sensitivity of a few %/V gives about 1 % of dVBE, against
       the 0.2 % limit, and DEM does not remove it.
     - serious
     - Fully differential integrator whose two alpha banks take e_hi and e_lo at one instant. Unit current
       referred to the filtered supply vddf, vbp and vbpc decoupled to it.
     - ``ripple`` bench (``shift_pct`` worst over 8 ripple phases, every corner) and its
       ``islope_pct_per_v`` from a VDD sweep
   * - R2
     - Nothing ordered the events at a clock edge. A swap that reaches the switch drives before phi2
       opens loses a sample, up to 25 % of the averaged dVBE. A strobe during phi2 glitches the gated phi2.
     - serious
     - One stated order. No phi2 switch touches e1 or e2, steering and swap change at clk rising, the
       strobe follows phi2d, the controller captures d at clk falling and never changes steering there.
     - ``conversion`` bench: strobe margin after phi2d and the settling error at the sampling instant,
       every corner; ``clockgen`` deck prints every gap
   * - R3
     - The small pnp_05v5 device (IKF near 21 uA, RE 219 ohm at 125 C) lifts dVBE 7 to 22 % above
       (kT/q) ln 3 at the planned currents.
     - serious
     - pnp_05v5_W3p40L3p40, four units per device, unit current about 2 uA at 27 C and at most 3 uA at
       125 C.
     - ``frontend`` bench prints ``dvbe_ratio`` against (kT/q) ln 3 at every corner
   * - R4
     - An NMOS steering switch at ss, -40 C, 1.62 V has about 0.75 V of gate drive against a threshold
       near 0.9 V with body effect, so the cascode drops out.
     - serious
     - PMOS steering switches, whose drive is the cascode drain. Low-Vt transmission gates at e1 and e2.
     - ``frontend`` bench at ss_cold prints each source's current and the least cascode V_SD over the
       eight states
   * - R5
     - The temperature budget did not close. Quantisation is 0.66 C because the trim is read from one
       quantised count, and integrator leakage at 60 dB adds up to 0.9 C.
     - serious
     - Quantisation and leakage lines in the budget, 70 dB OTA gain at every corner as design target.
     - ``ota`` bench at every corner; the model row (not built yet, listed as pending)
   * - R6
     - After reset the comparator sees a tie. If it resolves to 1 the integrator takes -VBE while the
       counter adds 0, so the count is one low.
     - minor
     - force0 holds the comparator's latch at 0 in the first counted cycle. The reset cycle is not
       counted.
     - ``conversion`` bench prints ``vbe_transfers`` and ``transfer_mismatch`` against the count;
       controller testbench case with the comparator answering 1 in the reset and first cycles
   * - R7
     - One count at 128 cycles is about 5 C, so a 2-count window passes errors of several kelvin. An ideal
       count built from the run's own sampled voltages hides sampling errors.
     - serious
     - Ideal count from a settled copy of the bias and front end held in each of the eight states. The
       integrator's final residue adds a fraction of a count (``count_fine``).
     - ``conversion`` bench, with the project's own row on ``fine_error``
   * - R8
     - CI time counted one run per item. Conversions, model runs and fault reruns reach 180 CPU minutes.
     - serious
     - Short benches for faults, one conversion per corner, the model from operating points.
     - timed whole ``signoff run`` recorded in the README
   * - C1
     - In every state e_hi carries three cascode drains and e_lo one, each coupled to VDD. A 4 fF
       difference against 0.95 pF of sampling capacitance shifts dVBE by 1.5 % on a 100 mV edge.
     - serious
     - The bias PMOS side, the unit sources and cascodes, their wells and the drivers of every switch that
       touches e1, e2 or a bottom plate run from the RC-filtered supply vddf. The filter's drop is in the
       headroom budget.
     - ``ripple`` bench, every corner
   * - C2
     - The model row is built from front-end operating points alone, while the transistor rows allow 2
       counts in 128 (11 C). A 1.5 % loss of the alpha path at 125 C costs 2.6 C and passes every row.
     - serious
     - The model (not built yet) must take the charge transferred per dVBE and VBE cycle on the
       transistor integrator at -40, 27 and 125 C in each corner, OTA gain, capacitor mismatch and noise.
       Meanwhile ``fine_error`` bounds the transistor conversion to a fraction of a count.
     - ``conversion`` bench ``fine_error`` row; the model is listed as pending
   * - C3
     - swap changed on the edge that opens phi2 while also gating phi2, so a fast swap reverses the alpha
       banks before phi2 opens.
     - serious
     - swap gates only the phi1d bottom-plate switches, which are open at clk rising. d reaches the phi2
       gating through a latch that is transparent only while phi2d is low, which also covers force0.
     - ``clockgen`` deck (d toggled while phi2d is high); ``conversion`` bench at every corner
   * - C4
     - A host that holds start high until done would start a second conversion one clock after done and
       lose the count.
     - minor
     - start is a rising edge detected in the clk domain.
     - controller testbench case with start held past done; the ``conversion`` bench holds start high
   * - B1
     - The README said that the kit's PNP model has no mismatch parameters. The combined models that every
       run loads draw IS (about 0.22 %) and BF (about 2.5 %) mismatch for each pnp_05v5_W3p40L3p40 unit in
       a mismatch sample, so two single units at 2 uA differ by up to about 150 uV. This hid that a single
       state's dVBE moves by about 2.3 % (3 sigma) and that only the swap removes the PNP group mismatch.
     - minor (documentation)
     - README and design note corrected. The frontend bench prints each state's shift and each swap
       position's four-state average beside the eight-state average.
     - ``frontend`` bench, 30 samples at tt, read by ``make spread`` after the sign-off run
   * - B2
     - The README and the design-failure notes named an environment variable of the design machine.
     - minor
     - Both name the ngspice version and the times that CI's own run printed.
     - reading
   * - B3
     - The frontend and ripple decks read each unit source's current through a device probe. An extracted
       front end renumbers its devices, ngspice fails on the first such vector, and every frontend sample
       and ripple run is voided.
     - serious
     - Signed decks probe ports and labelled nets only. The unit current and its supply slope come from the
       front end's vddf current through a 0 V source. Per-source currents moved to ``frontend_sources``, a
       schematic-only deck that no row reads. s0 to s3 and cd0 to cd3 are labelled in the layout.
     - ``frontend``, ``ripple`` and ``frontend_ripple`` on the extracted front end at every corner
   * - B4
     - ``len_sel`` was read two clocks after ``start`` rose, when the start edge left the synchroniser. A host
       that raises ``start`` with ``len_sel`` = 1 for one clock and then drops both got a 1024-cycle
       conversion, which it would read as a 128-cycle result (about 480 counts at 27 C).
     - serious (interface)
     - ``len_sel`` passes through the same two synchroniser stages as ``start``, so the length is the one that
       stood when ``start`` rose. The datasheet states that ``start`` must span one rising clk edge.
     - ``controller`` bench (cocotb), case with a one-clock ``start`` and ``len_sel`` changed on the next clock
   * - B5
     - A model run that simulated the transistor integrator at -40, 27 and 125 C with the integrator bench
       as it stood (about 28 s of CPU a temperature) would have cost about 100 s, so the 60 runs of the
       temperature row about 100 CPU minutes. That bench also drove the emitters at fixed 27 C levels, so it
       would have measured the level-dependent bank injection at the wrong level.
     - serious
     - One model deck runs one ngspice process over the three temperatures, with a reset, one dVBE, one VBE
       and one hold cycle, and feeds the emitters with each temperature's own levels from the front-end
       sweep of the same run. Its time was taken at ss_cold before the budget was set.
     - ``model`` bench at every corner and sample; CI's time in the README
   * - B6
     - A 1024-cycle count steps every 0.6 C. Read at a few grid temperatures, with the trim taken from one
       quantised count at 27 C, the model would see one point of a quantisation window about 1.3 C wide at
       each temperature, and a part whose trim falls at the other end of the window can read 0.7 C further
       off than the model printed.
     - serious
     - The model converts on a 0.05 C grid from -40 to 125 C, with the block parameters interpolated between
       the simulated temperatures, and takes the trim from conversions at 27 C plus and minus 0.4 C, which
       cover one count step. The worst pairing of a reading and a trim is the figure. The error from the fine
       count, with the residue, is printed beside it.
     - ``model`` bench at every corner and sample (``temp_error_c``, ``temp_error_fine_c``)
   * - B7
     - The suggested model fault, one alpha unit capacitor left off, is absorbed by the trim. A gain error on
       alpha dVBE is nearly flat in temperature, so after the 27 C trim only about 0.25 C would be left, and
       the model's agreement with the transistors can't see it because the model reads alpha from the same
       netlist.
     - serious
     - The planted fault takes the unit pair's input gates from the three-unit emitter, so every VBE cycle
       integrates VBE + dVBE. Checked by hand first in the model: -5.3 C at 125 C and +2.3 C at -40 C after
       the trim, on the nominal typical front end.
     - fault ``unit_pair_on_group_emitter`` against the row ``temperature_error_typical``, one model run at tt
   * - B8
     - ``make conversion`` ended in a make error on a clean clone, because ``signoff sim`` exits non-zero
       while a row that the bench feeds has no figure, and the count sat only in the run folder.
     - minor
     - ``make conversion`` prints the count, the fine count, the ideal count and the die temperature, and
       fails only when the conversion left no count.
     - ``make conversion`` on a clean clone, its output quoted in the README
   * - D1
     - The open item on the bank gates' charge injection gave its best figure from 1 um bank gates, which
       were then widened to 2 um (4 um transfer gate), and said that it was not taken again. The list of
       open items must carry the design's own figure.
     - minor
     - The injection is measured again on the final gates, in a study deck that runs the integrator bench's
       dVBE step with the drawn bank gates and with ideal ones, at every locked corner.
     - injection study deck at tt, ss_cold and ff_hot; the ``sampler_bank_injection`` row of the open items
   * - D2
     - Supply rejection is the main concern, and the ripple shift had lost most of its margin: 0.074 to
       0.103 % with the 2 um bank gates against the 0.05 % stretch, which no corner met. Narrowing the gates
       alone would not meet it at ss_cold and would lose the bank settling under mismatch.
     - serious (margin)
     - The shift at ss_cold is split among its paths in a study deck that replaces each by an ideal element
       in turn (design note, Supply rejection), and the design is changed on the largest path.
     - ``ripple`` and ``frontend_ripple`` at every locked corner on the extracted front end, ``ripple`` at
       every crossing; ``dvbe_spread``, the settling rows and the bank settling under mismatch at ss, -40 C
   * - D3
     - Asleep with clk running, the controller would still draw about 1.8 uA at tt (3.2 uW at 1 MHz, half of
       it the clock tree), 18 times the sleep budget, and the co-simulated controller draws nothing, so no
       bench would see it.
     - serious
     - The controller gates its own clock with the kit's clock gate (sky130_fd_sc_hd__dlclkp) while asleep,
       so that only pd's synchroniser and the gate see clk. Its power asleep comes from OpenSTA with the sleep
       state's activity and is added to the analog sleep current in the datasheet.
     - ``flow`` bench (``sleep_power_uw`` beside ``power_uw``); ``controller`` bench check that no gated flop
       toggles while pd is high
   * - D4
     - With clk gated low, the clock generator's o21ba holds phi2, so p2 is high and p2a or p2v high with
       d. Regular-Vt PMOS drivers then sit off with the full supply across them, about 7 to 10 um of width
       at about 0.2 uA a micron at ff, 125 C, which gives 1.6 to 2.6 uA against the 2 uA budget.
     - serious
     - The clock generator gates clk with pwr and stops every phase in its state of least leakage, and
       static drivers that still hold a regular-Vt PMOS off with the full supply are high-Vt. The clock
       generator's gaps and the bank settling at ss_cold were taken again.
     - ``sleep`` bench at every corner, entered after a conversion that ended on d = 1 and after one that
       ended on d = 0; ``clockgen`` at the crossings
   * - D5
     - The plan's second trim scaled a Celsius reading, so a part read 28.99 C at its own trim point. In
       kelvin it still fails: a spread cT of VBE gives T_read of about T (1 - cT/V_REF), an error growing
       with T squared, so a scaling trim leaves about half of the offset trim's residue.
     - serious
     - The second trim is an offset in 1/mu, kappa = 1/mu_ref - 1/mu_nom(T_ref), which removes any spread of
       VBE proportional to absolute temperature. The model prints the error after both trims, and the
       4096-cycle row of our own uses the trim in 1/mu.
     - model tests (an offset part reads its trim temperature exactly after either trim; a typical part with
       its unit current scaled by 1.43 reads within 0.05 C of the nominal one after the trim in 1/mu);
       ``model`` bench at every corner and crossing (``temp_error_inv_c``, ``temp_error_inv_4096_c``)
   * - D6
     - A leak lambda a cycle makes dead zones where the bitstream locks onto a simple pattern while the
       temperature moves, about plus or minus lambda/4 in mu around mu = 1/2. At 16384 cycles that is up to
       about 6 counts (0.24 C) at the hot crossings, dithered only by noise.
     - minor
     - The model runs 4096 and 16384-cycle conversions with its noise on and prints the widest flat step of
       the count against temperature for every resolution. The datasheet gives it.
     - model test (a leak lambda gives a flat step of lambda/4 either side of mu = 1/2); ``model`` bench
       (``flat_step_c``, ``flat_step_4096_c``, ``flat_step_16384_c``)
   * - D7
     - osr = 0 is 128 cycles, the opposite sense of len_sel = 0. The conversion bench held len_sel high, so
       carried over unchanged it would have run 1024 cycles, eight times the time of a corner.
     - minor
     - The conversion bench ties both osr pins low and prints the number of counted cycles it ran, taken
       from its waveforms.
     - ``conversion`` bench, ``cycles`` at every corner
   * - D8
     - A first version of the plan let done both keep its value and stay low when pd abandoned a conversion
       in continuous mode.
     - minor
     - One rule in every mode: done falls when a start is taken and rises when a conversion finishes.
     - ``controller`` bench, pd during a one-shot and during a continuous conversion
   * - D9
     - CI took 48 minutes on 8 cores against the 30 first planned, because each 128-cycle conversion takes 35
       to 39 minutes on CI's ngspice. On a machine with fewer cores the same run nears CI's limit.
     - minor
     - The wake-up cycles may lengthen the conversion's CPU time by at most 15 %, and the README gives CI's
       CPU time in all beside its wall time.
     - conversion CPU time before and after, on one machine; CI's time in the README
   * - E1
     - A one-clock start was lost in the first cycles after rst_n rose or pd fell, because the start
       synchroniser ran on the gated clock, which starts only once pd's synchroniser clears. A host that
       raises start with pd low and then waits for done would wait forever.
     - serious
     - The start and osr synchronisers and the start's edge detector run on the free-running clock, and a
       start edge seen while awake and not converting is held as a request until it is taken. The design
       note's request that the host wait is gone. Seven flip-flops more on the free-running clock raise the
       controller's power asleep from 0.12 to about 0.40 uW (flow, OpenSTA).
     - ``controller`` bench: one-clock starts 0 to 4 cycles after rst_n rises and after pd falls, each giving
       exactly one conversion checked against the model (the second release's RTL fails 50 of its 136
       checks); ``flow``
   * - E2
     - The model read the integrator's leak as one hold cycle's drift over the output level, so a constant
       charge a cycle, such as a mismatched switch's injection, was taken for a leak and turned into dead
       zones (0.55 C of flat step at 16384 cycles in one ff_hot sample).
     - serious
     - The model's integrator deck reads hold cycles at two output levels VBE/4 apart and splits a leak
       proportional to the output from a constant drift, and the model's loop takes both. The leak at the
       hot crossings was traced to the Cint plate switches (``make leak-paths``) and the plate switches are
       now single low-Vt NMOS: 0.04 % a cycle or less at every hot crossing on the schematic, against 0.12 to
       0.13 %. On the extraction a drift of 312 uV a cycle at ff_hot came from unequal loads on outp and outn,
       which the sampler's drawing now matches, and a leak of 1.5 % in one sample at ss, 125 C, 1.62 V from vcm
       leaving the OTA no headroom, which Rcm's fourteenth segment mends.
     - model tests (a drift-only part shifts mu and makes no flat step wider than the nominal part's, a
       leak-only part makes a flat step of lambda/4 either side of mu = 1/2); ``model`` bench at every
       corner and sample (``leak_pct_*``, ``drift_uv_*``, row ``flat_step_16384``); ``integrator`` bench at
       the crossings
   * - E3
     - At fs, -40 C, 1.62 V one mismatch sample read 1.47 C after the trim in 1/mu at 4096 cycles, because
       its dVBE step at -40 C read 1.1 % short.
     - serious
     - The shortfall was in the measurement. The model's integrator deck read the dVBE step across the
       release of the integrator's reset, which leaves up to about 1 mV on Cint once a conversion, and that
       sample's reset switches were mismatched. On that sample's own deck a hold cycle after the release
       brings the step to 0.27 % short, as in every other sample, while bank gates twice as wide move it by
       0.07 % and a bank gate eight times narrower by 0.09 % at that crossing. The deck now holds one cycle
       after the reset, and the bank gates stay as they are, so the ripple shift is unchanged. On the drawn
       leaves the crossings read 0.53 to 0.72 C, except two samples at sf, 125 C, 1.98 V (1.78 C at most),
       which stay open.
     - ``model`` bench at every corner and crossing over 20 samples (``temp_error_inv_4096_c``); ``ripple``
       at every corner
   * - E4
     - A layout key on the top level would replace d_cosim with the controller's extracted transistors,
       about five times the conversion's netlist, and d_cosim's bridges cannot pass LVS.
     - serious
     - An analog top cell holds every analog leaf, the clock generator and their wiring, and only it gets
       a layout key. The macro gets its own configuration for DRC, LVS, area and LEF. It closes with the
       macro; until then each drawn leaf has its own layout key and the controller stays in d_cosim.
     - the macro's configuration (with the macro); the leaves' layout keys in the main configuration now
   * - E5
     - VBE was sampled against the sampler's own VSS, which would meet the PNPs' ground only through
       straps beside the logic, where the clock tree's return current leaves a few mV.
     - serious
     - The unit pair's VBE ground is the sampler's port vss_vbe, which every level above ties to VSS for
       now. The current-free line from the PNPs' ring, the logic's own straps and the PNP array's edge come
       with the macro, and so does the run with the logic as transistors.
     - LVS of the sampler with vss_vbe; the macro's run (with the macro)
   * - E6
     - Capacitance from xp to outn (or xn to outp) outside Cint is shorted every p1 and is a leak (0.09 fF
       is the whole 0.05 % target), and wiring from the unit pair's bottom plates moves the VBE gain, which
       the conversion's ideal took as fixed ratios.
     - serious
     - Cint at the array's ends with its outputs leaving outward, the unit pair at mirrored places on the
       array's edge. From the extracted sampler the model prints the drawn alpha, Cint/Cu, the wiring leak
       and each phase net's capacitance to xp and xn. The conversion's ideal takes the drawn ratios and
       prints the drawn alpha. The first drawing showed that the summing nodes' coupling to the Cint plates
       (ip to xp, in to xn) leaks in the same way and more (2.4 fF, 1.3 % a cycle), so the wiring leak
       counts it too. The drawn ratios come from the extracted network solved for one dVBE and one VBE
       transfer, so each plate's coupling to the other summing node and the floating pair count as well.
     - row ``wiring_leak`` (``model.wiring_leak_pct`` at most 0.05 %); ``conversion`` bench
       (``alpha_drawn``, ``cint_drawn``, row ``conversion_fine``)
   * - E7
     - The ripple bench holds the top plates on an ideal source, so the sampler's charge-domain paths are in
       no ripple run, and a row on the sampler alone could not fail. The plan also named the sampler's
       supply port vddf, so its RC section could have been shorted in the drawing with LVS agreeing.
     - serious
     - The sampler's configuration judges the shift of the integrated dVBE step under the specification's
       ripple at the OTA's output, with the OTA from its schematic. The supply port stays vddf_in. Its first
       run on the drawn sampler read 2.5 %, through the OTA's wells and the sampler's VDD-referred switches.
       The OTA's input pair and output cascodes now sit in wells of their own, tail and the PMOS bias gates
       are decoupled, the sampler's switches run from vddf and its outputs carry matched, shielded routes.
     - ``sampler_ripple`` at every corner on the extracted sampler; LVS of the sampler
   * - E8
     - Phases routed beside xp or xn put unbalanced charge into one side: 0.05 fF from p2a into xp is 0.36 %
       of dVBE, which the DEM swap does not cancel.
     - serious
     - The sampler's switches sit along the edge that faces the clock generator, mirrored about the array's
       centre line, and the model prints each phase net's capacitance to xp and to xn. The channel of phases
       from the clock generator comes with the macro.
     - ``model`` bench (``phase_*_xp_ff``, ``phase_*_xn_ff``, ``phase_imbalance_ff``) on the extracted
       sampler; on the analog top cell with the macro
   * - E9
     - The bias's 40 um MIM would be clamped to 30 um by the kit's generator with only a warning, and the
       model read Cint from the integrator, which the move of its devices empties.
     - minor
     - The bias's decoupling is four 20 um units, and the model reads Cint from the sampler.
     - LVS of the bias; the ``model`` bench at every corner
   * - E10
     - The ripple bench held the top plates on an ideal source, hiding the OTA's supply-following output
       common mode (1.3 to 1.6 %).
     - serious
     - Cascoded tail, isolated output cascodes, held bias gates, shielded comparator inputs.
     - ``ripple`` bench with the integrator and comparator
   * - E11
     - Datasheet printed an older fit's transfer constants (1.7 to 1.9 C off after the 1/mu trim), conversion
       edges one early, and a sleep current silent on the clock-root buffer.
     - minor
     - Corrected in the datasheet.
     - Read against ``model/transfer.py``; Icarus run of the RTL
   * - E12
     - The short output cascodes left their bias diode's copy: at ss, 125 C, 1.62 V, low R and C the cascodes
       kept 0.17 V and the OTA gain fell to 59.2 dB.
     - minor
     - Self-cascode triode device 3 um wide.
     - OTA bench at every crossing
   * - E13
     - Ripple bench's 25 ns phases missed edges 5 to 15 ns before sampling (integrator step 0.42 % at tt).
     - serious
     - Fine phases, output-step reading; OTA fold nodes and islands balanced.
     - ``ripple`` bench; row open
   * - E14
     - Ripple bench's ideal phases and 5 ns step missed the edge just before sampling: drawn OTA 0.40 % at
       ss_cold, schematic 0.04 %.
     - serious
     - Clock generator on the rippled supply, edges every 0.5 ns.
     - ``ripple``, ``ripple_near``; row open
