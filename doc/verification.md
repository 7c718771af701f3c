# pintherm verification records

The long records behind the README's results: the benches, the model, the controller's bench and flow,
the layout and the corner crossings. Each figure names the run that made it.

## Benches

The locked rows of the specification are in `signoff/pintherm.limits.toml` and
`signoff/pintherm_frontend.limits.toml`. `signoff/pintherm.toml` adds the benches, the cells, the front end's
layout, the planted fault and the project's own rows on the conversion. `signoff/pintherm_frontend.toml` judges
the drawn front end alone: DRC in KLayout and Magic, LVS in Netgen, and the ripple row on its extraction, with
the bias, integrator, comparator and clock generator as schematics. Every bench is a plain ngspice deck in `benches/`, or a command that runs such decks, and the figures that pick a
worst case or compare with a reference are computed by `benches/measure.py`, which has its own tests in
`tests/test_measure.py`. The flow's figures are read by `flow/metrics.py`, tested in `tests/test_flow_metrics.py`.

| bench | what it runs | figures |
|---|---|---|
| frontend | bias, front end and sampler load through the eight DEM states, once with the run's mismatch and once without | `dvbe_pct` (mismatch-induced shift of the eight-state average, in % of (kT/q) ln 3), the same for each state (`state0_pct` to `state7_pct`) and each swap position (`swap0_pct`, `swap1_pct`), `dvbe_ratio`, `iunit_ua` (a quarter of the front end's supply current), least cascode and source V_SD from the labelled nets |
| ripple, ripple_near, frontend_ripple (a command, `benches/ripple.py`) | bias, front end, integrator (sampler and OTA) and comparator with the top level's wire loads, and the clock generator behind the clock root with clk from a buffer on a quiet host supply, all on VDD through 0.5 Ω from a 100 mV, 5 MHz square wave with 1 ns edges; the controller's outputs through kit cells on VDD, with the loop's own decisions for the corner; one deck a run, four at a time: one without ripple and one for each supply edge of each sense 0, 0.5, 1, 1.5, 2, 2.5, 5, 25 and 75 ns before p1 falls (ripple_near: the first six), each over one DEM rotation, 10 ns largest step with breakpoints every 0.5 ns around each clk edge, relative tolerance 1e-3 | `shift_pct`, the worse of `bank_shift_pct`, the worst change of the eight-state ΔVBE that the banks hold 0.3 ns before p1 opens, and `output_shift_pct`, the worst change of the mean ΔVBE step at the OTA's outputs, read in p2 at least 40 ns after a supply edge; `near_shift_pct` and `far_shift_pct`, the same over the edges at most 2.5 ns before p1 and over the others; `emitters_shift_pct`, the banks' reading taken on the emitters; `islope_pct_per_v` from the front end's supply current in a VDD sweep; the arithmetic of `benches/ripple.py` is tested in `tests/test_ripple_bench.py` |
| ota | the OTA with its integrator load, AC, from operating points seeded by a bias start-up transient | `gain_db`, `pm_deg` (worse of the offset-sampling loop and the common-mode loop) |
| bias | VDD ramp of 10 µs from 0 V | `startup_us` |
| conversion | the whole sensor through its wake-up from reset and a 128-cycle conversion (both osr pins low), then a bias and front end held in each DEM state until settled | `cycles` (counted cycles, from the waveforms), `count`, `count_error`, `count_fine`, `fine_error`, `idd_ua`, `transfer_mismatch`, `strobe_margin_ns`, `settle_dvbe_uv` |
| frontend_sources | operating points of the front end in each state, on its schematic | each source's current, least V_SD, one source's supply slope; no row reads it |
| integrator, clockgen, comparator | charge transfer per cycle; phase gaps; decisions | no signed-off row (rows at the crossings) |
| controller (a command, `tests/cocotb/run_controller.py`) | the controller's RTL in Icarus under cocotb, in a loop with the model's integrator and front end | `failures`, `unknown_outputs`, `checks` |
| flow (a command, `flow/run.sh`) | the controller through OpenROAD-flow-scripts, timed at its slow and fast corners | `setup_slack_ns`, `hold_slack_ns`, `route_violations`, `area_um2`, `power_uw`, `sleep_power_uw` |
| sleep | the analog (bias, front end, integrator, comparator, clock generator) with pwr low and clk running, a transient entered after a conversion ending on d = 1 and after one ending on d = 0, the controller's outputs from sources | `idd_ua`, the larger mean VDD current of the two |
| wake | bias, front end, sampler and integrator from pwr rising, with the DEM pointer moving every cycle | `wake_us`, the latest of the bias current within 1 %, every state's sampled ΔVBE and VBE within 30 µV and the OTA output common mode within 10 mV |

The controller bench is described under Controller bench. The older SystemVerilog testbench
(`tests/rtl/tb_pintherm_ctrl.sv`, `make rtl-test`) still checks the count against a behavioural loop, the reset
cycle, the forced first decision, the pointer's equal shares, a start held high past done, a start during a
conversion and a reset in mid-conversion.

Sign-off must catch every planted fault. `tests/faults/bias_sense_gate.patch` ties the bias
start-up sense to the wrong net, and `tests/faults/bias_startup_enable_polarity.patch` takes the start-up
injector's enable from the inverted pwr, so that the bias never starts from a supply ramp; the start-up row must
see both. `tests/faults/unit_pair_on_group_emitter.patch` takes the unit pair's input gates from the three-unit
emitter, which the model's typical temperature row must see. `tests/faults/pnp_unit_on_wrong_emitter.patch`
runs one strap of the layout script a unit too far, so that a Q2 unit lands on e1, which LVS must see.
`tests/faults/ctrl_pointer_every_cycle.patch` makes the DEM pointer step after every counted cycle, which the
controller bench must see.

Studies that gate nothing sit in `study/pintherm_study.toml`, outside `signoff/`, so CI leaves them out:
`make ripple-paths` splits the ripple shift among its paths with each replaced by an ideal element in turn,
`make ripple-frequency` draws the shift against the ripple frequency, and `make bank-injection` compares the
drawn bank gates with ideal switches.

## Model

`model/` holds a Python model (numpy, scipy) of the sensor that takes its parameters from block simulations of
the same corner and mismatch sample, and runs full 1024-cycle conversions. signoff's `model` bench runs it as a
command (`python3 -m model.bench temperature`) once for each corner and sample, and it writes its own decks from
the run's models and netlists, so nothing is carried from one run to the next.

| part | file | what it takes from the transistors |
|---|---|---|
| front end | `model/frontend.py` | VBE and ΔVBE of all eight DEM states from operating points of the bias and front end, swept from −40 to 125 °C in 15 °C steps (12 temperatures), spline-interpolated between them |
| integrator | `model/integrator.py` | the output step of one ΔVBE and one VBE cycle and the drift of one hold cycle, at −40, 27 and 125 °C in one ngspice process, with each temperature's own emitter levels; the model turns them into a gain on each path and a leak per cycle, quadratic in temperature |
| noise | `model/noise.py` | an estimate of the noise of one sampled ΔVBE and VBE from `.noise` runs of the bias and front end driving the fitted sampling networks, with their kT/C |
| drawn ratios | `model/netlist.py` | α and Cint counted from the capacitors of the run's sampler and of the integrator netlist |
| loop | `model/loop.py` | the first-order incremental loop, cycle by cycle: the first counted cycle forced to ΔVBE, the comparator's sign, the DEM pointer stepping after ΔVBE cycles only, as the RTL does |
| trim and error | `model/accuracy.py` | conversions on a 0.05 °C grid and at 27 °C ± 0.4 °C for the trim, the worst pairing of a reading and a trim |

The transfer function is fitted by `make transfer` to the noiseless fine count of the nominal typical part, and its
constants are committed in `model/transfer.py` with their generator named. The conversion bench's post step runs
the model's 128-cycle conversion at its own corner (`python3 -m model.bench agreement`) and prints
`model_error`, the model's fine count and the transistors' fine count.

In the sign-off run the model's 60 runs read 0.67 to 1.12 °C after trim (0.97, 1.00 and 1.12 °C at most at tt,
ss_cold and ff_hot), and its 128-cycle counts agreed with the transistors within one count at every corner,
with fine counts within 0.014 counts. The planted fault `tests/faults/unit_pair_on_group_emitter.patch` takes
the unit pair's input gates from the three-unit emitter, which the trim cannot absorb; it reads 5.3 °C after
trim at tt and is caught on the row `temperature_error_typical`. `make model-sweep` ran all 300 of
its mismatch samples at tt on 2026-12-22 and 23, on the cells of the sign-off run above: 0.77 °C on average and
1.22 °C at most after trim (σ 0.08 °C), 6 of them above the 1.0 °C stretch goal and none above 2.5 °C, a linearity
of 0.50 °C at most and a noise spread of the 27 °C fine count of 0.034 counts (0.021 °C) on average, an estimate
(model).

## Controller bench

The controller's own bench runs `rtl/pintherm_ctrl.sv` in Icarus under cocotb and closes the converter's loop
around it with the model (`tests/cocotb/`). `run_controller.py` first sweeps the model's front end
(`model/frontend.py`) from the run's netlists, the bias schematic and the extracted front end at tt, and takes
each DEM state's VBE and ΔVBE at −40, 27 and 125 °C from it. A background task in `pintherm_ctrl_bench.py` then
plays the analog side in every cycle. 20 ns after clk rise, where the comparator strobes, it decodes the DEM state
from steer and swap and drives d from the model integrator's residue. 10 ns after clk fall, in p2, it integrates
that state's VBE or α ΔVBE. The count and the bitstream are compared with the model's own `convert()`, which runs
the loop with the controller's pointer rule, and the pointer is checked against that rule cycle by cycle.

| test | what it does |
|---|---|
| reset | rst_n low from power-up with X on start, osr, cont, pd and d, then released; then rst_n pulsed again with start held high |
| conversions | 128 and 1024 cycles at −40, 27 and 125 °C, and one more 128-cycle conversion at 27 °C with d high in the forced cycle |
| long_conversions | 4096 cycles at 125 °C and 16384 cycles at 27 °C, against the model |
| start_held | start held high from before a 128-cycle conversion until 200 cycles past done |
| start_during_conversion | a second start, with another osr, 40 cycles into a 128-cycle conversion |
| reset_mid_conversion | rst_n low 300 ns after clk rise, 60 cycles into a conversion, then a new conversion |
| length_taken_with_start | a start over one clk rise with osr changed on the next clock |
| continuous | cont high over three conversions at −40, 27 and 125 °C, then cont low |
| pd_one_shot, pd_continuous | pd raised in mid-conversion: nothing is loaded, drdy stays low, done stays low after a one-shot start and high with the last count in continuous mode |
| wake_start | pd lowered with start raised together, and a one-clock start in the middle of the wake-up cycles: each reset cycle comes exactly W cycles after pwr rises |
| mode_change | osr and cont changed in mid-conversion |
| sleep_quiet | a long sleep, in which neither the gated clock nor any gated register may move once pwr has fallen |

Every conversion is checked for one integrator reset cycle, known outputs, a steer that is one-hot with swap 0
or one-cold with swap 1 in every cycle, the number of counted cycles, force0 in exactly the first counted cycle,
a pointer that starts at 0 and steps only after ΔVBE cycles, ΔVBE shares within one of each other, the bitstream
and count against the model. Every test also checks the output rules of every mode: count moves only with drdy,
drdy lasts one cycle and comes with done high, done rises only with drdy and falls only when a start is taken,
and the outputs change only at clk rise while rst_n is high. After every sleep, neither the gated clock nor any
gated register may move once pwr has fallen. The reset test counts the output bits that were X or Z in any of
its samples, from the start of reset to 8 clocks after its release. The bench prints each failed check with its
reason and then its figures, and exits non-zero only when it could not run. The checks themselves are tested in
`tests/test_ctrl_checks.py`.

| figure | limit | value |
|---|---|---|
| `failures`, failed checks of 397 | 0 | 0 |
| `unknown_outputs`, output bits unknown after reset | 0 | 0 |

These figures come from `make controller` (`signoff sim signoff/pintherm.toml controller --corner tt`) on
2026-12-23, with Icarus Verilog 13, cocotb 2.1 and the front end swept from the bias schematic and the extracted
front end; the run took 9 to 11 s. Icarus runs the kit's functional models of the clock gate
(`-DFUNCTIONAL -DUNIT_DELAY=`). At tt without mismatch the eight states' ΔVBE agree within a few parts in 10⁹,
so a wrong steering state does not move the count. The pointer and share checks catch it instead. With
`tests/faults/ctrl_pointer_every_cycle.patch` applied, the pointer steps after every counted cycle, and the
bench fails 49 checks.

## Controller flow

The controller `rtl/pintherm_ctrl.sv` goes through the kit's stock OpenROAD-flow-scripts flow on sky130hd.
`flow/run.sh` (`make flow`, and signoff's `flow` bench) runs it from the RTL into `build/flow`, times the routed
block with the parasitics that OpenRCX extracts from it, and prints the figures of the three flow rows and of the
datasheet. Yosys reads the SystemVerilog through its slang front end. The settings are in `flow/config.mk` and the
constraints in `flow/constraint.sdc`.

The flow repairs timing at two corners at once. The slow one is ss at 1.60 V and −40 °C, which has the slowest
flip-flops and buffers of the kit's slow views and is the nearest view below ss_cold (1.62 V, −40 °C). The fast
one is ff at 1.95 V and −40 °C, whose flip-flops are faster than at 100 °C, so it leaves the least hold slack.
Both repairs keep 0.1 ns of margin. The port delays count from the mean clock arrival at the registers once the clock tree is built, so the
flow reads the SDC again after the tree and repairs timing only then (`flow/post_cts.tcl`). The final timing
loads one corner's Liberty at a time (`flow/sta.tcl`) with the clock propagated, and `flow/metrics.py` takes the
worst of the two corners. The power comes from a third session at tt, 1.80 V and 25 °C.

| ports | constraint (from the mean clock arrival) | reason |
|---|---|---|
| pd, start, osr[1:0], cont, rst_n | arrive 0 to 300 ns after clk rise | the host drives them from its own flops on clk rise; rst_n also releases d_fall, which is clocked at clk fall |
| d | arrives 0 to 400 ns after clk rise, captured at clk fall | the comparator's SR latch changes only after the strobe, a few ns after clk rise |
| steer[3:0], swap, int_rst, force0, pwr | settle within 3 ns of clk rise | the phi1d switches and the comparator strobe follow clk rise by a few ns |
| count[13:0], done, drdy | settle within 500 ns of clk rise | the host takes them at its next clk rise |

Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF. The clock has 0.1 ns of
uncertainty, and every cell and net is derated by 5 % early and late.

The controller gates its own clock while asleep with sky130_fd_sc_hd__dlclkp_1, which the RTL instantiates.
Only the gated net gets a clock tree, of small buffers and without delay buffers, so that clk itself drives the
clock gate and the pd synchroniser alone; the flow's default tree ahead of the gate drew 2.11 µW asleep. OpenSTA
times the gate's enable as a clock-gating check.

The figures below come from the routed layout with OpenRCX parasitics, in `signoff sim signoff/pintherm.toml flow
--corner tt` on 2026-12-23 (`flow/run.sh` took 1 min 42 s of wall time and 118 s of user CPU on 2 cores).

| figure | value |
|---|---|
| worst setup slack, slow and fast corners | 0.897 ns (slow) |
| worst hold slack, slow and fast corners | 0.098 ns (fast) |
| routing violations after detailed routing | 0 |
| standard-cell area | 3943.8 µm² |
| power converting, tt, 1.80 V, 25 °C, 1 MHz (`power_uw`) | 3.15 µW |
| power asleep with clk running (`sleep_power_uw`) | 0.123 µW |

The converting power is OpenSTA's estimate without vectors, with d toggling in every other cycle and the host's
inputs hardly moving. The sleep power takes the sleep state's activity: every input still, clk running, and the
gate's output at activity 0. Of its 0.123 µW the two pd synchroniser flops take 0.080 µW, the clock gate
0.026 µW and the input buffers 0.015 µW. The switching of the clk net itself is charged to the host's driver.

## Layout

The front end is drawn by one Magic script, `layout/pintherm_frontend.tcl`, from the kit's device generators;
`make layout` writes its GDS under `build/`. The eight PNP units sit in the middle of a 6 × 4 array in a
common-centroid pattern (Q1 Q1 Q2 Q2 over Q2 Q2 Q1 Q1), inside a ring of 16 dummy units and a substrate guard
ring. Each unit source and cascode is split into two 7 µm fingers, one in each half of a row laid out
D A B C D D C B A D, with dummies at both ends and an n-well guard ring. Each source's steering pair sits at
the two ends of its own strip with the NOR driver between them, so that the e1 and e2 routes are mirror images
outside the PNP array. Every port and the nets s0 to s3 and cd0 to cd3 are labelled in the top cell.

![front-end layout](img/pintherm_frontend_layout.png)

| figure (extracted, `signoff extract`) | e1 | e2 |
|---|---|---|
| capacitance to VSS | 9.83 fF | 10.08 fF |
| capacitance to vddf | 0.028 fF | 0.028 fF |
| capacitance to every VDD-referred net (cd, g, sb, steer, vddf, vbpc) | 1.740 fF | 1.729 fF |
| coupling e1 to e2 | 3.18 fF | |

The cell is 95.2 × 85.2 µm (8124 µm²). Inside the array e1 and e2 can't be exact mirror images, because both
cross the array's axis, so their straps run 0.6 µm above and below the row centres and e2 carries 0.25 fF more
to VSS. That difference is VSS-referred and does not reach the supply. The VDD-referred totals, which a supply
step couples into the emitters, agree within 0.6 %.

### The other drawn leaves

The sampler, the OTA, the comparator and the bias are drawn the same way, one script each, and their
configurations run DRC, LVS, extraction and one row on each leaf's extraction alone. The figures below come
from their extractions (capacitance only) as the model and `signoff extract` print them, on 2026-12-23.

| figure (extracted) | value |
|---|---|
| sampler: drawn α, Cint / Cu, from the extracted network solved for one ΔVBE and one VBE transfer | 19.763, 3.974 |
| sampler: wiring leak, (C(xp,outn) + C(xn,outp) + C(xp,ip) + C(xn,in) − C(xp,outp) − C(xn,outn) − C(xp,in) − C(xn,ip)) / 2 Cint | 0.0014 % a cycle |
| sampler: each phase net to xp and to xn, largest difference | 0.0000 fF at four decimals |
| sampler: outp and outn to VSS, VDD and vddf together | 43.4 and 43.5 fF |
| OTA: xp and xn to VDD | 4.25 and 4.40 fF |
| comparator: latch nodes' wiring | 2.7 fF each |

The model bench prints every phase net's coupling to xp and to xn (`phase_*_xp_ff`, `phase_*_xn_ff`) in each
of its runs.

## Corner crossings

### Third release, every leaf extracted

With the four new leaves drawn, the crossings configuration gives every leaf its layout key, as the main one
does. The first `make crossings` run on the drawn leaves (2026-12-23, before the fixes below) failed the
temperature rows at the ss and fs cold crossings: mismatch sample 18 read 6.36 °C after the offset trim at the
ss_cold_rclow crossing, with a drift of 971 µV a cycle at 125 °C, and the 4096-cycle trim in 1/µ 4.03 °C. Its
integrator bench read a ΔVBE step error of 1.45 % and a leak of −0.206 % a cycle at ss, 125 °C, 1.62 V, low R and
C, and the OTA bench ran out of time at two cold crossings. The causes were the sampler's unequal output loads,
vcm at 0.98 V in that sample at ss, 125 °C, 1.62 V, and a transfer function fitted on the schematic (see the
design failures notes). After those three fixes the model, run with `signoff sim` at each crossing over 20
mismatch samples on 2026-12-23 (cells of the commit "Bias: vcm from fourteen Rcm segments", before the OTA's own
wells), read:

| figure, most of 20 samples (bar) | ss, −40 °C, 1.62 V, R C low | ff, 125 °C, 1.62 V, R C high | sf, −40 °C, 1.62 V | sf, 125 °C, 1.98 V | fs, −40 °C, 1.62 V | fs, 125 °C, 1.98 V |
|---|---|---|---|---|---|---|
| temperature error after the offset trim, 1024 cycles (≤ 2.5 °C) | 1.83 | 1.38 | 0.88 | 0.86 | 1.24 | 1.16 |
| the same after the trim in 1/µ (≤ 2.5 °C) | 1.24 | 1.21 | 1.27 | 1.39 | 1.28 | 1.31 |
| after the trim in 1/µ, 4096 cycles with noise (≤ 1.0 °C) | 0.56 | 0.52 | 0.56 | 0.62 | 0.61 | 0.66 |

The model sweeps −40 to 125 °C itself, so the ss crossing at 125 °C shares the first column's runs.

The final `make crossings` run on the final cells (2026-12-23, started at 19:41 UTC with two jobs beside the CI
run) was stopped at 20:45 UTC so that the session could end, after its bias, OTA and ripple benches at every
crossing, the model at five crossings and 13 of the 20 samples at fs, 125 °C, 1.98 V. Its integrator, comparator,
clock-generator, sleep, wake and front-end benches did not run. What it gave:

| figure (bar) | ss, −40 °C, 1.62 V, R C low | ss, 125 °C, 1.62 V, R C low | ff, 125 °C, 1.62 V, R C high | sf, −40 °C, 1.62 V | sf, 125 °C, 1.98 V | fs, −40 °C, 1.62 V | fs, 125 °C, 1.98 V |
|---|---|---|---|---|---|---|---|
| temperature error after the offset trim, 1024 cycles, most of 20 samples (≤ 2.5 °C), model | 1.69 | as ss, −40 °C | 1.43 | 0.95 | 1.52 | 1.17 | 1.09 (13 samples) |
| the same after the trim in 1/µ (≤ 2.5 °C) | 1.21 | | 1.18 | 1.30 | 2.43 | 1.26 | 1.33 (13) |
| after the trim in 1/µ, 4096 cycles with noise (≤ 1.0 °C) | 0.53 | | 0.54 | 0.59 | **1.78** | 0.55 | 0.72 (13) |
| widest flat step at 16384 cycles, °C | 0.10 | | 0.10 | 0.10 | 0.35 | 0.10 | 0.10 (13) |
| ripple shift, % (≤ 0.05, the stretch) | 0.016 | 0.013 | 0.017 | 0.026 | 0.018 | 0.020 | 0.012 |
| OTA gain, dB (≥ 60) | no operating point | 75.3 | 75.0 | no operating point | 76.6 | 73.1 | 76.3 |
| OTA phase margin (≥ 60°) | no operating point | 80.7 | 87.6 | no operating point | 86.9 | 86.4 | 87.0 |
| bias start-up, µs (≤ 50) | 14.8 | 18.1 | 19.2 | 15.5 | 15.2 | 16.9 | 18.5 |

Two cases fail. At sf, 125 °C, 1.98 V two mismatch samples (14 and 20) leak 0.12 % a cycle at 27 °C against
0.03 to 0.04 % for the others, and read 1.65 and 1.78 °C after the trim in 1/µ at 4096 cycles; before the OTA's
own wells that crossing read at most 0.62 °C. At sf and ss, −40 °C, 1.62 V the OTA bench found no operating point
(source stepping and the transient operating point both failed), as it had at ss_cold before the MIM on tail.
The first is an open item in `signoff/pending`; the second is gone on the present cells (below).

The OTA bench at every crossing on the present cells, with the OTA's self-cascode device Xbc_p at 3 µm (every
leaf extracted, `signoff sim crossings/pintherm_crossings.toml ota`, one run a crossing, 2026-12-25). Before that
change ss, 125 °C, 1.62 V, low R and C read 59.2 dB on the schematic (see the design failures notes).

| figure (bar) | ss, −40 °C, 1.62 V, R C low | ss, 125 °C, 1.62 V, R C low | ff, 125 °C, 1.62 V, R C high | sf, −40 °C, 1.62 V | sf, 125 °C, 1.98 V | fs, −40 °C, 1.62 V | fs, 125 °C, 1.98 V |
|---|---|---|---|---|---|---|---|
| OTA gain, dB (≥ 60) | 68.6 | 65.6 | 68.6 | 67.6 | 70.3 | 68.2 | 70.4 |
| OTA phase margin (≥ 60°) | 86.6 | 81.2 | 87.9 | 87.9 | 87.3 | 87.8 | 87.3 |

The same bench at the locked corners on those cells (`signoff sim signoff/pintherm.toml ota`, 2026-12-25) reads
69.3, 67.6 and 70.4 dB and 87.7, 88.7 and 85.8° at tt, ss_cold and ff_hot.

### Second release

`make crossings` runs each block's shortest bench, outside CI, at the crossings of the specification's ranges
that the three locked corners leave out, and the model over 20 mismatch samples at each crossing's process,
supply and passives. Its configuration, `crossings/pintherm_crossings.toml`, holds the project's own rows, now
with the sleep and wake benches and the model's trim in 1/µ. For the second release its benches were run one by
one with `signoff sim` at every crossing on 2026-12-23, so each row below names the cells it ran on
(schematics, the front end too; the temperature errors from the model).

| figure (bar) | ss, −40 °C, 1.62 V, R C low | ss, 125 °C, 1.62 V, R C low | ff, 125 °C, 1.62 V, R C high | sf, −40 °C, 1.62 V | sf, 125 °C, 1.98 V | fs, −40 °C, 1.62 V | fs, 125 °C, 1.98 V | cells |
|---|---|---|---|---|---|---|---|---|
| ripple shift, % (≤ 0.05, the stretch) | 0.013 | 0.009 | 0.020 | 0.022 | 0.016 | 0.019 | 0.013 | final |
| temperature error after the offset trim, 1024 cycles, most of 20 samples (≤ 2.5 °C) | 1.94 | as ss, −40 °C | 1.30 | 0.84 | 0.91 | 1.77 | 1.09 | final |
| the same after the trim in 1/µ | 1.43 | | 1.04 | 1.29 | 1.29 | 1.74 | 1.20 | final |
| after the trim in 1/µ, 4096 cycles with noise (≤ 1.0 °C at the locked corners) | 0.78 | | 0.59 | 0.58 | 0.62 | **1.47** (sample 11) | 0.53 | final |
| widest flat step at 16384 cycles, °C | 0.45 | | 0.35 | 0.40 | 0.45 | 0.45 | 0.50 | final |
| sleep current, µA, after d = 1 / d = 0 | 0.011 / 0.011 | 0.031 / 0.034 | 0.40 / 0.38 | 0.011 / 0.011 | 0.052 / 0.053 | 0.012 / 0.012 | 0.55 / 0.53 | power-down, 2 µm bank gates |
| wake-up, µs (≤ 16) | 8.5 | 11.5 | 14.5 | 9.5 | 12.5 | 11.5 | 13.5 | power-down, 2 µm bank gates |
| bias start-up, µs (≤ 50) | 13.4 | 17.5 | 18.6 | 15.6 | 15.0 | 15.4 | 17.7 | power-down, 2 µm bank gates |
| integrator leak a cycle, % (±0.2) | | −0.135 | −0.174 | | −0.134 | | −0.058 | merged, 2 µm bank gates |

"Final" is the design as it stands; "power-down" the bias and clock generator with pwr before the supply
rejection change and the 4 µm bank gates; "merged" both changes with 2 µm bank gates. The 4096-cycle trim in
1/µ misses 1.0 °C in one sample at fs, −40 °C, whose dVBE step at −40 °C is 1.1 % short (see the design
failures notes); it stands on the list of open items. The model sweeps −40 to 125 °C itself, so the two ss
crossings share its runs.

The rest of the first release's rows, which the second release's changes do not reach or were not run again,
are below, from the `make crossings` run of 2026-12-22 on the first release's cells.

| figure (bar) | ss, −40 °C, 1.62 V, R C low | ss, 125 °C, 1.62 V, R C low | ff, 125 °C, 1.62 V, R C high | sf, −40 °C, 1.62 V | sf, 125 °C, 1.98 V | fs, −40 °C, 1.62 V | fs, 125 °C, 1.98 V |
|---|---|---|---|---|---|---|---|
| bias start-up (≤ 50 µs) | 14.0 | 12.1 | 18.0 | 15.3 | 14.6 | 16.4 | 15.3 |
| ΔVBE against (kT/q) ln 3 (0.98 to 1.03) | 1.0115 | 1.0161 | 1.0137 | 1.0105 | 1.0141 | 1.0109 | 1.0148 |
| least cascode V_SD (≥ 200 mV) | 491 | 548 | 731 | 534 | 1007 | 541 | 1017 |
| unit current, µA | 2.12 | 3.27 | 1.77 | 1.55 | 2.28 | 1.56 | 2.38 |
| OTA gain (≥ 60 dB) | 76.0 | 74.4 | 76.5 | 74.5 | 77.9 | 75.1 | 78.0 |
| OTA phase margin (≥ 60°) | 74.0 | 88.4 | 74.5 | 71.6 | 74.8 | 72.9 | 75.1 |
| integrator ΔVBE step error (±1 %) | 0.27 | 0.64 | 0.12 | 0.35 | 0.17 | 0.26 | 0.14 |
| integrator VBE step error (±1 %) | −0.035 | −0.072 | −0.022 | −0.044 | −0.029 | −0.031 | −0.034 |
| integrator leak a cycle (±0.2 %) | −0.023 | −0.117 | −0.153 | −0.062 | −0.133 | −0.043 | −0.109 |
| comparator 1 mV decision, ns | 1.95 | 0.48 | 0.33 | 2.64 | 0.31 | 0.61 | 0.22 |
| least clock-generator gap (≥ 0.5 ns) | 2.16 | 1.99 | 1.38 | 2.03 | 1.17 | 1.54 | 1.10 |
| decision ahead of p1 (≥ 0.5 ns) | 1.38 | 2.89 | 2.20 | 0.82 | 1.78 | 1.82 | 1.77 |
| ripple shift (≤ 0.2 %) | 0.100 | 0.063 | 0.072 | 0.116 | 0.069 | 0.102 | 0.063 |
| temperature error after trim, −40 to 125 °C, most of 20 samples (≤ 2.5 °C), model | 2.02 | as ss, −40 °C | 1.40 | 0.92 | 0.90 | 1.37 | 1.17 |
| the same, mean of 20 samples | 1.64 | | 1.10 | 0.79 | 0.78 | 0.97 | 0.92 |

The model sweeps −40 to 125 °C itself, so the two ss crossings share its runs. Its temperature error is largest
at ss, 1.62 V with low R and C, where the error after the offset trim grows with temperature to about −1.4 °C at
125 °C on the nominal part, and it changes sign at ff, 1.62 V with high R and C (about +1.0 °C at 125 °C). One
cause is the unit current of the β-multiplier, which goes as 1/R²: R's spread moves VBE by (kT/q) ln of the
current's ratio, an error proportional to absolute temperature that an offset trim takes out at 27 °C only. The
bias bench gives 3.26 µA there against 2.28 µA at tt, both at 125 °C; a hand estimate from that ratio of 1.43,
taken as constant over temperature, gives about 0.8 °C of the 1.4 °C at 110 °C; the integrator's ΔVBE gain
(0.9981 against 0.9990 at 125 °C) and leak (0.058 % a cycle) at that corner add to it, and the parts were not
separated by simulation. That crossing keeps 0.48 °C to the specification's limit over its 20 samples.

The first `make crossings` run, before the bias, comparator and OTA-bench changes, failed two cases. At sf,
−40 °C the comparator's decision came only 0.43 ns ahead of p1, so the clock generator got a seventh delay stage
in its second line (0.82 ns there now). At sf and fs, −40 °C the OTA bench found no operating point from its fixed
nodesets; it now settles the bias in a start-up transient first and starts every operating point from that end
point. The second run, after the OTA's longer output cascode, the narrower p2 gates and the sampler's 2 µm bank
gates, failed the OTA bench's operating point at ss, −40 °C with low R and C, which a 1 TΩ shunt on every node
mended. In that run the model, added to this configuration, read 1.95 °C on the nominal part at ss, 1.62 V with
low R and C, and led to the crossing ss, 125 °C, 1.62 V, low R and C, which no crossing had covered. There vcm
rises to 0.90 V, the OTA's output cascodes kept 0.18 V, the gain fell to 65.6 dB and the integrator's ΔVBE step
error was 1.29 %, outside its 1 % row. The OTA's self-cascode bias device was widened from 1 to 1.5 µm, which gave
the figures above (see the design failures notes).
