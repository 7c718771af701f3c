# pintherm

pintherm is a digital on-die temperature sensor IP for SKY130, made for the temperature compensation of a MEMS
pressure-sensor interface chip. It is specified to read within ±2.5 °C after a one-point offset trim from −40 to
125 °C, from a 1.62 to 1.98 V supply and a 1 MHz clock, placed beside switching logic, so supply rejection
matters most.

A dynamic PTAT generator after Meijer biases two equal substrate PNPs (each four pnp_05v5_W3p40L3p40 units) at a
1:3 current ratio from four cascoded unit PMOS sources, and rotates which source feeds the single-unit device and
which device is single over eight DEM states. A fully differential switched-capacitor first-order incremental
ΣΔ converter balances α·ΔVBE against VBE (α = 20 unit MIM capacitors), and a 14-bit counter sums its bitstream
over N = 128, 1024, 4096 or 16384 cycles, so that the count is N·αΔVBE/(αΔVBE + VBE). The sensor converts once
for each start or continuously, and powers down with the clock still running.

```
    VDD ──┬──────────────┬───────────────────────────────┬────────────┐
     ┌────┴────┐ vddf ┌──┴─────────┐  e1,e2   ┌───────────┴─────┐ outp ┌─┴─────────┐  d
     │  bias   ├─────►│ DEM front  ├─────────►│ sampler + OTA   ├─────►│ StrongARM ├──┐
     │ β-mult. │ vbp  │ end 4 src, │          │ CDS integrator  ├─────►│ + SR latch│  │
     │ +start  ├─────►│ 2 PNPs     │          │ α·Cu, Cu, Cint  │ outn └─────▲─────┘  │
     │ RC filt.├─┐    └─────▲──────┘          └───────▲─────────┘            │        │
     └────▲────┘ │ vbn,vcm  │ steer[3:0]              │ p1 p2 p1da p1dx dl   │ strobe │
          │      └──────────┼────────────────►        │ p2a p2v              │        │
          │ pwr             │                 ┌───────┴──────────────────────┴──┐     │
          ├─────────────────┼────────────────►│ clock generator (kit cells)     │◄────┤ d
          │                 │                 └───────▲─────────────────────────┘     │
          │           ┌─────┴─────────────────────────┴──────┐  swap, force0         │
          └───────────┤ controller (SystemVerilog)           ├──────────────────────►│
  clk, rst_n ────────►│ clock gate, wake-up, DEM pointer,    │◄──────────────────────┘
  pd, start ─────────►│ reset, 14-bit counter                ├──► count[13:0], done, drdy
  osr[1:0], cont ────►│                                      │
                      └──────────────────────────────────────┘
```

## Results

Every figure below comes from the clean-clone CI run of 2026-12-26 (started at 03:05 UTC, `signoff run
signoff/pintherm.toml` within `.ci/run` on the present cells, stock ngspice 45, 8 cores), at the corners tt (1.8 V,
27 °C), ss_cold (ss, 1.62 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C). Every bench of the main
configuration simulates the extraction of the five drawn leaves (front end, bias, sampler, OTA, comparator); the
clock generator and the kit cells are schematics, and signoff's own table labels these rows "schematic". The
temperature errors come from the model over 20 mismatch samples at each corner, and the controller's rows from
its RTL bench and its routed layout. The ripple row's bench loads the front end with the integrator and the
comparator on the rippled supply (see the design note's supply-rejection section).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| temperature error after the offset trim, −40 to 125 °C, 1024 cycles, 20 samples | ≤ 2.5 °C (stretch 1.0 °C) | 0.92 °C | 0.91 °C | 1.06 °C | met, model; stretch missed in 1 of 60 runs |
| the same, nominal part (own row) | ≤ 2.5 °C | 0.78 °C | | | met, model |
| error after the trim in 1/µ, 4096 cycles with noise, 20 samples (own row) | ≤ 1.0 °C | 0.69 °C | 0.61 °C | 0.76 °C | met, model |
| widest flat step at 16384 cycles, 20 samples (own row) | ≤ 0.3 °C | 0.15 °C | 0.15 °C | 0.10 °C | met, model |
| wiring leak of the drawn sampler (own row) | ≤ 0.05 % a cycle | 0.0014 % | | | met, extracted sampler |
| model count against the transistor count, 128 cycles | ≤ 2 counts | 0 | 0 | 0 | met |
| ΔVBE spread, mismatch shift of the eight-state average, 3σ of 30 samples | ≤ 0.1 % | 0.028 % | | | met |
| ripple shift of the averaged ΔVBE, the banks' dVBE or the integrator's step, integrator, comparator and clock generator on the rippled supply, edges 0 to 75 ns before the top plates open | ≤ 0.2 % (stretch 0.05 %) | 0.171 % | 0.399 % | 0.207 % | **missed at ss_cold and ff_hot**, pending; stretch missed |
| the same at ss, −40 °C, 1.88 to 1.98 V, edges 0 to 2.5 ns before the top plates open (own row) | ≤ 0.2 % | | 0.276 % | | **missed**, pending |
| OTA DC gain | ≥ 60 dB | 69.3 dB | 67.6 dB | 70.4 dB | met |
| OTA phase margin, worse loop | ≥ 60° | 87.7° | 88.7° | 85.8° | met |
| bias start-up from a 10 µs ramp | ≤ 50 µs | 14.4 µs | 17.9 µs | 16.4 µs | met |
| 128-cycle count error | ≤ 2 counts | 0.22 | 0.04 | 0.19 | met |
| fine count error against the drawn ratios (own row) | ≤ 0.15 counts | 0.012 | 0.026 | 0.026 | met |
| VBE transfers against the count (own row) | 0 | 0 | 0 | 0 | met |
| strobe margin after φ2d (own row) | ≥ 0.5 ns | 5.2 ns | 8.9 ns | 4.0 ns | met |
| settling of the sampled ΔVBE (own row) | ≤ 30 µV | 13.8 µV | 25.7 µV | 4.7 µV | met |
| supply current over a conversion, without the controller | ≤ 70 µA at tt | 33.1 µA | | | met |
| sleep current, pwr low, clk running, without the controller and the clock-root buffer (own rows) | ≤ 0.1 µA at tt, ≤ 2 µA at ff_hot | 0.019 µA | | 0.58 µA | met |
| wake-up from pwr rising (own row) | ≤ 16 µs (W/2, W = 32) | 12.5 µs | 11.5 µs | 12.5 µs | met |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | met, RTL |
| controller setup and hold slack, routing violations | ≥ 0, ≥ 0, 0 | 0.949 ns, 0.100 ns, 0 | | | met, controller layout |

In the same run all four planted faults of the main configuration were caught, and the bias's, the OTA's, the
sampler's and the comparator's own configurations passed DRC (KLayout and Magic), LVS, extraction and their rows
(SIGNOFF PASS): the sampler's charge-domain ripple shift read 0.069, 0.104 and 0.048 % at tt, ss_cold and ff_hot
(≤ 0.2 %, the 0.05 % stretch missed at tt and ss_cold). The front end's own configuration passed DRC, LVS,
extraction and its fault, but its ripple row, with the bias, integrator, comparator and clock generator from
their schematics, is missed at every corner (figures in the known limits).
`make spread` on that run's front-end samples: one DEM state alone moves by 2.03 to 2.45 % (3σ), the four states
of one swap position by 0.43 to 0.44 %, and the eight-state average by 0.024 %.

The datasheet (`doc/datasheet.rst`) gives the same run's figures as a customer reads them, with the resolution
modes, both trims, the sleep current and the average current against conversion rate.

## Blocks

Each block is one hand-written SPICE subcircuit in `analog/`, with the reason for each size beside the device.
Every analog leaf but the clock generator is also drawn, by a short Magic script in `layout/` from the kit's
device generators, and every bench of the main configuration simulates the extraction of all five drawn leaves.

| block | what it does | ports |
|---|---|---|
| `pintherm_bias` | Cascoded β-multiplier on res_high_po with start-up, the RC-filtered supply vddf (about 6 kΩ, 100 pF), the unit-source gates vbp and vbpc, the NMOS gates vbn and vbnc and a VSS-referenced vcm. pwr low clamps every bias off and holds the start-up off. | VDD VSS pwr vddf vbp vbpc vbn vbnc vcm |
| `pintherm_frontend` | Four low-Vt cascoded unit sources (14/8 µm), a make-before-break PMOS steering pair per source with local drivers on vddf, and two PNPs of four units. | vddf VSS vbp vbpc steer0..3 e1 e2 |
| `pintherm_sampler` | The integrator's whole switched-capacitor network: two α banks, the unit pair and Cint (4 Cu a side) of cap_mim_m3_1 units, the 4 µm low-Vt bank gates, the offset-sampling, Cint-plate and reset switches and their drives, on its own RC section after vddf. The banks sample only in cycles that end in a ΔVBE transfer and the unit pair only in cycles that end in a VBE transfer, against its own ground vss_vbe. | VDD VSS vss_vbe vddf_in e1 e2 xp xn outp outn p1 p2 p1da p1dx dl p2a p2v rst |
| `pintherm_ota` | Fully differential folded-cascode OTA: low-Vt PMOS input pair in its own well on a cascoded tail, output cascodes in wells of their own, PMOS bias gates held to VDD by MOS capacitors, switched-capacitor common-mode feedback with its drives on a filtered local supply. | VDD VSS xp xn outp outn vcm vbn vbnc p1 p2 |
| `pintherm_integrator` | The sampler and the OTA, with vss_vbe tied to VSS. | VDD VSS vddf e1 e2 vcm vbn vbnc p1 p2 p1da p1dx dl p2a p2v rst outp outn |
| `pintherm_comparator` | PMOS-input StrongARM latch, its input pair in a well on its tail, and an SR latch with a dominant force0. | VDD VSS inp inn strobe force0 d db |
| `pintherm_clockgen` | Non-overlapping phases, bottom-plate phases, the strobe and the gating of the transfers by a latched d, from sky130_fd_sc_hd cells; clk passes the kit's clock gate on pwr, so every phase stops low asleep. | VDD VSS pwr clk d swap p1 p2 p1da p1dx dl p2a p2v strobe |
| `pintherm_ctrl_if` | The controller `rtl/pintherm_ctrl.sv` in ngspice's d_cosim (Icarus) with a 300 ps clock-to-output delay, and kit buffers on every output. | VDD VSS clk rst_n pd start osr0 osr1 cont d steer0..3 swap int_rst force0 pwr count0..13 done drdy |
| `pintherm` | Top level. | VDD VSS clk rst_n pd start osr0 osr1 cont count0..13 done drdy |

### Drawn leaves

Each drawn leaf has its own configuration, `signoff/pintherm_LEAF.toml`, which passes DRC (KLayout and Magic),
LVS and extraction and judges one row on that leaf's extraction alone. `make layout-png` draws the pictures.

| leaf | area | drawn row, on its own extraction | picture |
|---|---|---|---|
| `pintherm_frontend` | 8124 µm² | ripple shift of the averaged ΔVBE | ![front end](doc/img/pintherm_frontend_layout.png) |
| `pintherm_sampler` | 25839 µm² | ripple shift of the integrated ΔVBE step, read at the OTA's output | ![sampler](doc/img/pintherm_sampler_layout.png) |
| `pintherm_ota` | 9832 µm² | phase margin | ![OTA](doc/img/pintherm_ota_layout.png) |
| `pintherm_comparator` | 805 µm² | 1 mV decision time | ![comparator](doc/img/pintherm_comparator_layout.png) |
| `pintherm_bias` | 24886 µm² | start-up | ![bias](doc/img/pintherm_bias_layout.png) |

## Running it

The project needs ngspice 45, Icarus Verilog 13, Magic 8.3, Netgen 1.5 and KLayout 0.30, Python 3.11 with
pytest, numpy, scipy, matplotlib and cocotb 2 (`requirements.txt`), GNU make, the SKY130 kit under `PDK_ROOT`,
OpenROAD-flow-scripts under `FLOW_HOME` with its OpenROAD and its Yosys (with the slang front end), and the
sign-off command `signoff`, which is installed on the design machines and is not part of this repository. Only
a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
list of open items, `signoff/pending`.

The test command, which CI runs through `.ci/run`, is

    make test

It runs the measurement and model tests (pytest), the controller testbench in Icarus, `signoff run` on each
configuration in `signoff/` (every bench, corner, mismatch sample and planted fault, and DRC, LVS and extraction
of every drawn leaf), and then `make spread`. Other targets:

    make conversion     # a 128-cycle conversion of the whole sensor, from reset through its wake-up, at tt (CORNER=ss_cold for another)
    make sim BENCH=ota CORNER=ss_cold   # one bench at one corner while designing
    make model          # the model over its mismatch samples at one corner
    make controller     # the controller's cocotb bench against the model
    make flow           # the controller through OpenROAD-flow-scripts on sky130hd
    make crossings      # each block's shortest bench and the model at the crossings of the ranges (CROSSINGS_JOBS=2)
    make ripple-paths ripple-frequency bank-injection   # the supply-rejection and injection studies
    make model-sweep    # the model over 300 mismatch samples at tt (MODEL_JOBS=3)
    make transfer       # refits the transfer function (rewrites model/transfer.py)
    make layout layout-png   # every drawn leaf's GDS and its picture
    make datasheet-plots datasheet-table   # the datasheet's curves and tables from the last sign-off run

`make conversion` prints the count, the fine count, the ideal count, the temperature that the count reads and
the die temperature after signoff's own lines, and exits 0 whenever the conversion ran.

## Documents

| file | what it holds |
|---|---|
| `doc/datasheet.rst` | pins, modes, timing, transfer function and both trims, characteristics, curves |
| `doc/design_note.rst` | the design against Meijer's original, the order of events in a cycle, power-down, resolution and trims, supply rejection |
| `doc/design_review.rst` | the review cases R1 to E14, with their fixes and the runs that cover them |
| `doc/design_failures.rst` | every design failure met on the way, with its cause and fix |
| `doc/verification.md` | the benches, the model, the controller's bench and flow, the drawn leaves and the corner crossings |

## Known limits

Eleven items stand in `signoff/pending`. Three are parts of the third release that are not drawn yet: the clock
generator's layout, the analog top cell and the macro with its LEF. Two of the plan's own targets stay open
after three recorded attempts: the bank gates inject −0.13 % of the ΔVBE step at tt on the schematic, and the
integrator's leak at the hot crossings, now within its 0.05 % target on the schematic, grows with the extraction
(the crossings' figures are in `doc/verification.md`). The model takes both from each run's transistor
integrator. The conversion's run time stays above the plan's 10 minutes a corner, and its CPU time with every
leaf extracted is 74 % above the second release's deck against a budget of 30 %, most of it from the six delay
stages that the clock generator's line B gained for the drawn comparator; that item has no attempt yet.
At the crossings of the ranges, two mismatch samples at sf, 125 °C, 1.98 V read up to 1.78 °C after the trim in
1/µ at 4096 cycles against our own 1.0 °C, which has not been attempted yet, and the last crossings run was
stopped before its integrator, comparator, clock-generator, sleep, wake and front-end benches ran. Of the
crossings' benches only the OTA bench has been run on the present cells (65.6 to 70.4 dB, every leaf extracted,
2026-12-25); none has run the ripple bench with the integrator in place.

The ripple row is missed at ss_cold and ff_hot. Its bench runs the clock generator from its netlist on the rippled supply
and puts a supply edge of each sense every 0.5 ns from 0 to 2.5 ns before the top plates open, and 5, 25 and 75 ns
before them. In the clean-clone CI run of 2026-12-26 the integrator's step at ss_cold reads −0.399 % with a falling
edge 1 ns before p1 falls and +0.394 % with a rising edge 1 ns before it, −0.294 % with a falling edge 5 ns before it and 0.20 %
even with edges 75 ns before it; runs with the OTA's schematic read +0.041 and −0.003 % with edges 1 and 1.5 ns before p1 (2026-12-25), so the
drawn OTA's parasitics make the miss. Most of it comes from vpb's wiring capacitance to VSS, tm and tail, which
makes the PMOS bias gate lag each supply edge: without it the rising ss_cold run reads +0.069 %, but at tt, where
that lag offsets a prompt kick, the banks then read up to 0.30 %. That kick is in the circuit: the OTA's outputs,
which hold the banks' top plates in p1, jump with a supply edge and push the two emitters, whose impedances
differ threefold, through the banks. With every block but the front end from its schematic, the front end's own
row reads it at every corner (0.541 % at tt, 0.236 % at ss_cold, 0.406 % at ff_hot). Nine changes have been
recorded against the ss_cold miss (see the design failures notes); none meets the row at both corners. ff_hot
reads 0.207 % on the banks with a rising edge 1.5 ns before p1, and tt at most 0.171 %. With the square wave at
1.88 to 1.98 V at ss, −40 °C the near edges read up to +0.276 % on the integrator's step with a rising edge 1 ns before p1 and 0.244 % on the banks with an edge at p1 (the same CI run). The bench reads one DEM rotation, and neither a whole conversion at the worst edge nor the
crossings have been run on it. At 1 and 2 MHz a coherent square wave moved the averaged ΔVBE by 0.27 and 0.28 % at
tt, and at 20 MHz by 0.21 % (`make ripple-frequency`, eight phases, banks only, 2026-12-24, on the ripple bench
before the clock generator joined it and before the OTA's layout changes); those runs have not been repeated.

## CI time

CI runs the stock ngspice 45. The clean-clone CI run of 2026-12-26 (started at 03:05 UTC, on the present ripple
bench) printed 7887 s of wall time on 8 cores and 51276 s of CPU in all (50940 s user, 336 s system); the
clean-clone run of 2026-12-25, with the ripple bench's 31 runs of ideal phases at a 5 ns largest step, took 3990 s
and 24160 s. The ripple benches dominate: CI runs 127 ripple decks (19 a corner in the main and the front end's
configurations and 13 for the own high-supply row), each of about 300 to 500 s of CPU. Every configuration
runs at once, and beside the ripple benches the conversion's three runs took 107 to 119 minutes (see the design
failures notes); its time-out is 240 minutes. A second clean-clone run on the same cells with that time-out
(started at 05:19 UTC) wrote the same figures and printed 7576 s of wall time, 50439 s user and 324 s system
CPU; its ss_cold conversion took 113 minutes. The
128-cycle conversion at tt took 1927 s of CPU with every leaf extracted against 1109 s for the second release's
deck, both run side by side on one machine on 2026-12-23 before the OTA's wells, 74 % more against the 30 % budget
(see the known limits).
