# pintherm

pintherm is a digital on-die temperature sensor IP for SKY130, made for the temperature compensation of a MEMS
pressure-sensor interface chip. It is specified to read within ±2.5 °C after a one-point offset trim from −40 to
125 °C, from a 1.62 to 1.98 V supply and a 1 MHz clock, placed beside switching logic.

A dynamic PTAT generator after Meijer biases two equal substrate PNPs (each four pnp_05v5_W3p40L3p40 units) at a
1:3 current ratio from four cascoded unit PMOS sources, and rotates which source feeds the single-unit device and
which device is single over eight DEM states. A fully differential switched-capacitor first-order incremental
ΣΔ converter balances α·ΔVBE against VBE (α = 20 unit MIM capacitors), and a 10-bit counter sums its bitstream
over 1024 cycles, or 128 in the fast mode, so that the count is N·αΔVBE/(αΔVBE + VBE).

```
    VDD ──┬──────────────┬───────────────────────────────┬────────────┐
     ┌────┴────┐ vddf ┌──┴─────────┐  e1,e2   ┌───────────┴─────┐ outp ┌─┴─────────┐  d
     │  bias   ├─────►│ DEM front  ├─────────►│ sampler + OTA   ├─────►│ StrongARM ├──┐
     │ β-mult. │ vbp  │ end 4 src, │          │ CDS integrator  ├─────►│ + SR latch│  │
     │ +start  ├─────►│ 2 PNPs     │          │ α·Cu, Cu, Cint  │ outn └─────▲─────┘  │
     │ RC filt.├─┐    └─────▲──────┘          └───────▲─────────┘            │        │
     └─────────┘ │ vbn,vcm  │ steer[3:0]              │ p1 p2 p1da p1dx dl   │ strobe │
                 └──────────┼────────────────►        │ p2a p2v              │        │
                            │                 ┌───────┴──────────────────────┴──┐     │
                            │                 │ clock generator (kit cells)     │◄────┤ d
                            │                 └───────▲─────────────────────────┘     │
                      ┌─────┴─────────────────────────┴──────┐  swap, force0         │
           clk ──────►│ controller (SystemVerilog)           ├──────────────────────►│
           start ────►│ DEM pointer, reset, 10-bit counter   │◄──────────────────────┘
           len_sel ──►│                                      ├──► count[9:0], done
                      └──────────────────────────────────────┘
```

## Results

Every figure below comes from transistor-level simulation of the schematic netlists (no block is drawn yet), in
the sign-off run `signoff run signoff/pintherm.toml` that `.ci/run` made on a clean clone on 2026-12-21 with the
stock ngspice 45 build that CI runs, at the corners tt (1.8 V, 27 °C), ss_cold
(ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C). The ΔVBE spread comes from 30
fixed-seed mismatch samples at tt. Figures of the model, the controller bench and the flow are not made yet and
stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ΔVBE spread, 3σ of the mismatch-induced shift (30 samples) | ≤ 0.1 % | 0.075 % | | | met, schematic |
| ripple shift of the averaged ΔVBE, worst of 8 phases | ≤ 0.2 % (stretch 0.05 %) | 0.042 % | 0.040 % | 0.033 % | met with the stretch, schematic |
| OTA DC gain | ≥ 60 dB | 72.1 dB | 70.1 dB | 73.5 dB | met, schematic |
| OTA phase margin, worse loop | ≥ 60° | 79.5° | 76.9° | 81.1° | met, schematic |
| bias start-up from a 10 µs ramp | ≤ 50 µs | 23.6 µs | 34.3 µs | 22.3 µs | met, schematic (design target 20 µs missed) |
| 128-cycle count error | ≤ 2 counts | 0.40 (count 60) | 0.39 (count 46) | 0.56 (count 79) | met, schematic |
| fine count error (project row) | ≤ 0.15 counts | 0.025 | 0.035 | 0.024 | met, schematic |
| VBE transfers against the count (project row) | 0 | 0 | 0 | 0 | met, schematic |
| strobe margin after φ2d (project row) | ≥ 0.5 ns | 2.5 ns | 4.35 ns | 2.0 ns | met, schematic |
| settling of the sampled ΔVBE (project row) | ≤ 30 µV | 4.6 µV | 8.5 µV | 7.4 µV | met, schematic |
| supply current over a conversion | ≤ 70 µA at tt | 30.2 µA | 21.6 µA | 46.5 µA | met, schematic |
| model agreement, temperature error, controller bench and reset, flow slack and routing | | | | | not built yet, pending |

At 128 cycles one count is about 5 °C, so the fine count errors of 0.024 to 0.035 counts are 0.12 to 0.18 °C.
The eight-state averaged ΔVBE sits 1.2 % (tt) to 1.5 % (ff_hot) above (kT/q) ln 3 in the frontend bench, the same
as in a DC operating point of the PNPs alone, so it comes from the kit's PNP model (current-dependent β) and not
from the circuit. The kit's PNP model has no mismatch parameters, so the spread above holds the MOS and MIM
mismatch only. The controller runs as RTL in co-simulation and draws no current there, so the supply current
leaves it out.

## Blocks

Each block is one hand-written SPICE subcircuit in `analog/`, with the reason for each size beside the device.

| block | what it does | ports |
|---|---|---|
| `pintherm_bias` | Cascoded β-multiplier on res_high_po with start-up. Makes the RC-filtered supply vddf (4.5 kΩ, 34 pF) for everything that touches the emitters, the unit-source gates vbp and vbpc on vddf, the NMOS unit gates vbn and vbnc, and a VSS-referenced vcm. | VDD VSS vddf vbp vbpc vbn vbnc vcm |
| `pintherm_frontend` | Four low-Vt cascoded unit sources (14/8 µm), a make-before-break PMOS steering pair per source with local drivers on vddf, and two PNPs of four units. | vddf VSS vbp vbpc steer0..3 e1 e2 |
| `pintherm_sampler` | The integrator's input network: two α banks and a unit pair of cap_mim_m3_1 units with low-Vt bottom-plate gates driven from vddf. The banks sample only in cycles that end in a ΔVBE transfer and the unit pair only in cycles that end in a VBE transfer. | VDD VSS vddf e1 e2 xp xn p1da p1dx dl p2a p2v |
| `pintherm_ota` | Fully differential folded-cascode OTA, low-Vt PMOS input pair, switched-capacitor common-mode feedback. | VDD VSS inp inn outp outn vcm vbn vbnc p1 p2 |
| `pintherm_integrator` | Correlated-double-sampling integrator around the OTA and the sampler, Cint = 4 Cu a side, reset. | VDD VSS vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn |
| `pintherm_comparator` | PMOS-input StrongARM latch and an SR latch with a dominant force0. | VDD VSS inp inn strobe force0 d db |
| `pintherm_clockgen` | Non-overlapping phases, bottom-plate phases, the strobe and the gating of the transfers by a latched d, from sky130_fd_sc_hd cells. | VDD VSS clk d swap p1 p2 p1da p1dx dl p2a p2v strobe |
| `pintherm_ctrl_if` | The controller `rtl/pintherm_ctrl.sv` in ngspice's d_cosim (Icarus) with a 300 ps clock-to-output delay (the kit's dfrtp_1 at tt), and kit buffers on every output. | VDD VSS clk rst_n start len_sel d steer0..3 swap int_rst force0 count0..9 done |
| `pintherm` | Top level. | VDD VSS clk rst_n start len_sel count0..9 done |

The order of events in a cycle, the DEM rotation and the conversion sequence are described in
`doc/design_note.rst`; the review of the plan and the runs that cover each finding are in
`doc/design_review.rst`, and the failures met on the way in `doc/design_failures.rst`.

## Running it

The project needs ngspice 45, Icarus Verilog 13, Python 3.11 with pytest, GNU make, the SKY130 kit under
`PDK_ROOT`, and the sign-off command `signoff`, which is installed on the design machines and is not part of
this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the list of open items, `signoff/pending`.

    make rtl            # build the controller's co-simulation image from source
    make conversion     # a 128-cycle conversion of the whole sensor at tt; prints the count

The test command, which CI runs through `.ci/run`, is

    make test

It runs the measurement tests (pytest), the controller testbench in Icarus, and `signoff run
signoff/pintherm.toml` over every bench, corner, mismatch sample and planted fault. One bench at one corner while
designing: `make sim BENCH=ota CORNER=ss_cold`.

## Verification

The locked rows of the specification are in `signoff/pintherm.limits.toml`; `signoff/pintherm.toml` adds the
benches, the cells, the planted fault and the project's own rows on the conversion. Every bench is a plain
ngspice deck in `benches/`, and the figures that pick a worst case or compare with a reference are computed by
`benches/measure.py`, which has its own tests in `tests/test_measure.py`.

| bench | what it runs | figures |
|---|---|---|
| frontend | bias, front end and sampler load through the eight DEM states, once with the run's mismatch and once without | `dvbe_pct` (mismatch-induced shift of the eight-state average, in % of (kT/q) ln 3), per-state ΔVBE, `dvbe_ratio`, source currents, least cascode V_SD |
| ripple | the same with a 100 mV, 5 MHz square wave with 1 ns edges on VDD, eight ripple phases over one period | `shift_pct`, `islope_pct_per_v` |
| ota | the OTA with its integrator load, AC | `gain_db`, `pm_deg` (worse of the offset-sampling loop and the common-mode loop) |
| bias | VDD ramp of 10 µs from 0 V | `startup_us` |
| conversion | the whole sensor through a 128-cycle conversion, then a bias and front end held in each DEM state until settled | `count`, `count_error`, `count_fine`, `fine_error`, `idd_ua`, `transfer_mismatch`, `strobe_margin_ns`, `settle_dvbe_uv` |
| integrator, clockgen | charge transfer per cycle; phase gaps | not signed-off rows |

The controller testbench (`tests/rtl/tb_pintherm_ctrl.sv`) checks the count against a behavioural loop, the
reset cycle, the forced first decision, the pointer's equal shares, a start held high past done, a start during a
conversion and a reset in mid-conversion.

One planted fault is listed: `tests/faults/bias_sense_gate.patch` ties the bias start-up sense to the wrong net,
and sign-off must see the start-up row fail.

## Known limits

The block benches show where the design still falls short of its own targets, below the specification's limits,
and each of these stands in `signoff/pending`. The integrator bench moves 0.36 % (tt) to 0.45 % (ss_cold) more
charge than ideal on a ΔVBE transfer, mostly from bottom-plate gates whose injection depends on the emitter level,
and leaks 0.055 to 0.067 % of its output each cycle through the OTA's finite gain. Over a 128-cycle conversion
these stay within 0.04 counts of the ideal, but the 1024-cycle conversion of the model will need them smaller.
The unit current moves 1.08 %/V of VDD at ss_cold, the bias starts in 34 µs at ss_cold against a 20 µs target,
and the comparator leaks 1.06 µA at ff_hot.

## CI time

CI runs the stock build of ngspice 45. The design machine's `ngspice` runs a faster build unless
`FARM_NGSPICE=0` is set, and is about five times faster on the conversion; the two builds gave the same figures
to the digits printed in every run compared. The times below are the runs of the sign-off run above, on the stock
build, each one ngspice process on one thread, with `.ci/run` held to two cores (`taskset -c 0,1`, empty HOME)
on the design machine: 1916 s of wall time, and about 54 CPU minutes (from the times of the run logs).

| run | count | time each | total | planned in the architecture |
|---|---|---|---|---|
| conversion (128 cycles, whole sensor, then the settled reference) | 3 corners | 12.4 to 16.5 min | 43 min | ≤ 10 min each, 30 min |
| frontend (8 states twice: with and without mismatch) | 30 samples | 13 s | 6.5 min | ≤ 20 s each, 10 min |
| ripple (quiet and 8 ripple phases, VDD sweep) | 3 corners | 80 to 82 s | 4.0 min | ≤ 3 min each, 9 min |
| ota, bias | 3 corners each | 3 to 8 s | 0.6 min | ≤ 1 min each, 6 min |
| planted fault (bias start-up) | 3 corners | a few seconds | 5 s | ≤ 3 min |

The conversion misses the plan's 10 minutes a corner on the stock build; ss_cold is the longest run. It runs at
reltol 3e-4 against the configuration's 1e-4 (1.6 to 1.9 times faster; count unchanged at all three corners,
fine count within 0.005 counts) and keeps ngspice's default time-step tolerance (trtol 7), which the controller's
co-simulation device would otherwise cut to 1, doubling the run. Its time-out is 40 minutes.
