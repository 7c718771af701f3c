pintherm datasheet
==================

pintherm is a digital temperature sensor for SKY130. It reads the die temperature from -40 to 125 C within
+-2.5 C after a one-point offset trim at 27 C, from a 1.62 to 1.98 V supply and a 1 MHz clock, and it is made to
sit beside switching logic. A dynamic PTAT generator after Meijer biases two substrate PNPs at a 1:3 current
ratio and rotates its four unit current sources and its two transistors over eight states. A first-order
incremental switched-capacitor sigma-delta converter balances alpha dVBE against VBE, and a 14-bit counter
returns the number of VBE cycles after 128, 1024, 4096 or 16384 clock cycles, once for each start or
continuously. Between conversions the sensor can be powered down with the clock still running.

Features
--------

* Temperature error after a one-point offset trim within +-2.5 C from -40 to 125 C over process, supply,
  passives and mismatch (model, 20 samples at each of three corners and at six crossings of the ranges).
* Eight-state dynamic element matching of the unit sources and of the PNPs, so mirror and PNP mismatch cancel
  to second order without any calibration beyond the offset trim.
* Both emitter voltages are sampled at one instant by a fully differential integrator, the front end and the
  sampler's switches run from RC-filtered supplies, and the OTA's output common mode is held off the supply, so
  a 100 mV, 5 MHz supply ripple moves the averaged dVBE by at most 0.171 % at typical, but by 0.399 % at -40 C,
  slow process, with a supply edge 1 ns before the sampling instant, and by 0.207 % at 125 C, fast process,
  against the 0.2 % of the specification, with the integrator, comparator and clock generator on the rippled
  supply and every leaf extracted.
* Power-down with the clock running: 0.019 uA of analog current at typical (0.58 uA at 125 C, fast process)
  plus the controller's 0.40 uW, neither of which holds the clock-root buffer that keeps switching with clk,
  and a wake-up of 32 clock cycles.
* One conversion in 132 us (128 cycles, about 5 C a count) to 16.4 ms (16384 cycles, about 0.04 C a count).
* A second one-point trim, an offset in 1/mu, that removes the spread of VBE proportional to absolute
  temperature.
* Supply current of about 33.1 uA at typical while converting, plus the controller's 3.3 uW.
* Analog blocks as hand-written SPICE on the kit's devices, every one but the clock generator drawn and
  extracted, and the controller as synthesisable SystemVerilog that closes timing in the kit's OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The front end takes its own filtered supply from VDD inside the block.
   * - clk
     - input
     - 1 MHz conversion clock, 50 % duty cycle. One cycle integrates one sample. clk may keep running in
       power-down.
   * - rst_n
     - input
     - Asynchronous active-low reset of the controller. Every output is defined once rst_n is low, and the
       analog blocks are powered down while it is low.
   * - pd
     - input
     - Power-down, active high. The bias, front end, OTA, comparator and clock generator then draw no static
       current, and the controller gates its own clock. A conversion under way is abandoned without a result,
       a start is ignored, and count and done keep their values. pd passes two synchroniser stages.
   * - start
     - input
     - A conversion starts on a rising edge of start seen at a rising edge of clk while the sensor is idle.
       start must be high across at least one rising clk edge, from the first cycle after rst_n rises or pd
       falls. A start during a conversion or while pd is high is ignored. A start taken during the wake-up
       cycles is held until they end, so pd may fall and start rise together.
   * - osr[1:0]
     - input
     - Counted cycles N: 0 for 128, 1 for 1024, 2 for 4096, 3 for 16384. It passes the same synchroniser stages
       as start, so the length is the one that stood at the clk edge that took start.
   * - cont
     - input
     - High: a new conversion, with its own reset cycle, starts after each one ends, until cont falls; the
       conversion under way then finishes. Low: one conversion for each start.
   * - count[13:0]
     - output
     - The number of cycles that integrated VBE in the last finished conversion, at most N - 1. It is loaded
       only when a conversion finishes.
   * - done
     - output
     - Falls when a start is taken and rises when a conversion finishes. Nothing else moves it, so a count held
       with done high is always a finished one.
   * - drdy
     - output
     - High for one clk cycle when a new count is loaded.

Conversion timing
-----------------

After rst_n rises with pd low, or after pd falls, the controller raises its internal power-up signal and
counts W wake-up cycles while the bias starts and the integrator settles. start and osr pass two synchroniser
stages. The controller then runs one reset cycle, in which the integrating capacitors are shorted and the DEM
pointer returns to state 0, and then N counted cycles. In the first counted cycle the comparator is forced to
0, so that cycle always integrates alpha dVBE and is never counted, and a count is at most N - 1. Counting the
first rising clk edge that sees start high as edge 1, with the sensor awake, the reset cycle begins at edge 4,
the first counted cycle at edge 5, and done and drdy rise at edge N + 5, so a conversion takes N + 4 clock
periods from edge 1. count is loaded at the edge where done and drdy rise.

Within each cycle the front end settles in its new DEM state while clk is high, the banks and the unit pair
sample the emitters, and the integrator takes either alpha dVBE or VBE while clk is low. The comparator decides
shortly after clk rises, and the controller registers its decision at clk fall. The steering outputs change only
at clk rise.

Power-down and wake-up
----------------------

With pd high the bias clamps its unit-source and cascode gates to the filtered supply and its NMOS gates to VSS,
which turns off the front end, the OTA and vcm, and the clock generator stops every phase low, so no static
driver holds a regular-Vt PMOS off across the supply. The comparator draws nothing once its strobe stops. The
controller stops its own clock in the kit's clock gate, so only the pd, start and osr synchronisers and the gate
see clk.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - tt
     - ff_hot
     - Source
   * - Analog supply current asleep, clk running, the larger after a conversion ending on d = 1 or d = 0;
       without the clock-root buffer
     - 0.019 uA
     - 0.58 uA
     - sleep bench, leaves extracted
   * - Controller power asleep, 1 MHz clk; without the clock-root buffer
     - 0.403 uW
     -
     - OpenSTA on the routed controller, sleep activity
   * - Wake-up from pwr rising until the bias, every state's dVBE and VBE and the OTA common mode have settled
     - 12.5 us
     - 12.5 us
     - wake bench, leaves extracted (11.5 us at ss_cold)

The controller waits W = 32 cycles after pwr rises, which is twice the longest wake-up at any corner and
crossing (14.5 us at ff, 125 C, 1.62 V with high R and C, in the wake bench's own run there). In one-shot
use from power-down a conversion therefore costs 3 + 32 + N + 4 clock cycles at the converting current. The
curve below gives the average supply current, with the controller, against the conversion rate; at one
1024-cycle conversion a second it is 0.12 uA (tt).

.. figure:: img/timing.png

   pd, pwr, start, cont, the integrator reset, done, drdy and count in an Icarus run of the controller's RTL at
   osr = 0: a wake-up with a start in its cycles, one one-shot conversion, continuous mode over three
   conversions with cont falling in the third, and power-down.

.. figure:: img/average_current.png

   Average supply current against the conversion rate, one-shot from power-down, from the supply current
   converting (33.1 uA) and asleep (0.019 uA) at tt with every leaf extracted and the controller's power from the
   flow (3.30 uW converting, 0.403 uW asleep), without the clock-root buffer (clean-clone CI run of 2026-12-26).

Transfer function and trim
--------------------------

The bitstream mean mu = count / N approaches alpha dVBE / (alpha dVBE + VBE), which rises almost linearly with
absolute temperature. The count maps to temperature through one fixed second-order function at every N:

.. math::

   T = f(\mu) = c_0 + c_1 \mu + c_2 \mu^2

with the constants of ``model/transfer.py`` (c0 = -290.507726 C, c1 = 729.865012 C, c2 = -94.878015 C). They
were fitted by ``make transfer`` to the model's noiseless bitstream mean of the drawn typical part without
mismatch, simulated from -40 to 125 C, and the second-order term takes up the curvature of VBE, which a one-point
trim cannot. The largest residual of that fit is 0.060 C.

Two one-point trims are offered. Both are read once per part at a known temperature T_ref near 27 C, from a
conversion of the same N as the readings that they correct.

The offset trim, which the specification's accuracy row uses:

1. Run one conversion at T_ref and compute T_read = f(count / N).
2. Store the offset T_ref - T_read.
3. Add the offset to every later reading f(count / N).

The trim in 1/mu, which removes a spread of VBE proportional to absolute temperature (the PNPs' saturation
current, the unit current's resistor corner) exactly:

1. Run one conversion at T_ref and take mu_ref = count / N.
2. Solve f(mu_nom) = T_ref for mu_nom on the rising branch of f, and store kappa = 1/mu_ref - 1/mu_nom.
3. Read every later conversion as T = f(1 / (N/count - kappa)).

A part reads exactly T_ref at its trim point after either trim. A 128-cycle count steps about 5 C, so the trim
should be taken at 1024 cycles or more.

Resolution
----------

One count is worth about 5 C at 128 cycles, 0.62 C at 1024, 0.155 C at 4096 and 0.039 C at 16384. The
integrator's leak makes flat steps where the bitstream locks onto a simple pattern while the temperature moves,
widest near mu = 1/2 (about 49 C), and only noise dithers them. The table gives, for every mode, the count step
and the noise spread of repeated conversions at 27 C on the typical part (the mean over its runs, an estimate
from ``.noise``), and the largest error after each trim and the widest flat step over every corner and mismatch
sample (model, same sign-off run as the characteristics table).

.. include:: resolution_table.rst

Electrical characteristics
--------------------------

The table comes from the sign-off run named below and is generated from its values by
``doc/datasheet_table.py`` (``make datasheet-table``). Min and max are taken over the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C) and over the mismatch
samples of each row. Typ is the value at tt, or the mean of its samples. The source column says whether a figure
comes from the model or from the transistor netlists, in which every drawn leaf is simulated from its extraction
and the clock generator from its schematic.

.. include:: datasheet_table.rst

Every figure in this table, the resolution table and the curves below but the ripple-frequency curve come from
the clean-clone CI run of 2026-12-26 (started at 03:05 UTC, ``signoff run signoff/pintherm.toml`` on the present
cells, stock ngspice 45), with every drawn leaf simulated from its extraction, written by ``make datasheet-table``
and ``make datasheet-plots`` from that run. The 300-sample ``make model-sweep`` was not run again on the drawn
leaves.

At the crossings of the ranges that the three corners leave out, the model over 20 mismatch samples on the cells
of 2026-12-23, before the OTA's and the comparator's supply-rejection changes (``make crossings``, not run again
since), reads an error after the offset trim at 1024 cycles of at most 1.69 C (ss,
1.62 V, low R and C) and 1.52 C at sf, 125 C, 1.98 V. The trim in 1/mu at 4096 cycles leaves at most 0.59 C at
the ss, ff and sf cold crossings, but 1.78 C in one sample at sf, 125 C, 1.98 V, where the integrator's leak is
largest, and this is an open item. ``doc/verification.md`` lists every crossing's figures.

The controller was synthesised, placed and routed with the kit's stock OpenROAD flow on sky130hd (``flow/``,
same run). It takes 4068 um2 of standard cells and draws an estimated 3.30 uW at 1 MHz while converting and
0.403 uW asleep (OpenSTA at tt, 1.80 V, 25 C, without simulation vectors), which adds about 1.8 uA and 0.22 uA to
the supply currents in the table. Its worst setup slack is 0.949 ns and its worst hold slack 0.100 ns over its
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5 % derate, with no routing violation
(layout of the controller).

Layout
------

Every analog block but the clock generator is drawn, each in its own cell (areas from each leaf's own
configuration, clean-clone CI run of 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Cell
     - Area
   * - pintherm_frontend
     - 8124 um2
   * - pintherm_sampler
     - 25839 um2
   * - pintherm_bias
     - 24886 um2
   * - pintherm_ota
     - 9832 um2
   * - pintherm_comparator
     - 805 um2
   * - controller, standard cells (flow)
     - 4068 um2

Curves
------

.. figure:: img/count_vs_temperature.png

   1024-cycle count against temperature at the three corners (model, first mismatch sample of each corner).

.. figure:: img/error_after_trim.png

   Error after the one-point trim against temperature, for the 60 model runs of the temperature row (20
   mismatch samples at each corner). The dashed lines are the +-2.5 C limit.

.. figure:: img/dvbe_spread.png

   Spread (3 sigma over 30 mismatch samples at tt) of dVBE in a single DEM state, in the four states of one
   swap position and in all eight states, extracted front end. The dashed line is the 0.1 % limit.

.. figure:: img/ota_loop.png

   Loop gain and phase of the OTA's differential loop in unity feedback, with its integrator load (every leaf
   extracted).

.. figure:: img/bias_startup.png

   Bias current after a 10 us supply ramp from 0 V (schematic).

.. figure:: img/ripple_shift.png

   Shift of the eight-state averaged dVBE against the time from an edge of a 100 mV, 5 MHz square-wave ripple to
   the top plates opening in p1, for rising and falling edges: the step that the integrator takes at the OTA's
   outputs (solid) and the dVBE that the banks hold (dashed) (ripple bench, clock generator, integrator and
   comparator on the rippled supply, every leaf extracted, clean-clone CI run of 2026-12-26). The dotted lines
   are the 0.2 % limit.

.. figure:: img/ripple_frequency.png

   Shift of the eight-state averaged dVBE that the banks hold against the frequency of a coherent 100 mV
   square-wave ripple, worst of eight phases, at tt (``make ripple-frequency``, the ripple bench's circuit, every
   leaf extracted, 2026-12-24, on the cells before the OTA's layout changes of 2026-12-25 and without the fine
   phases or the integrator's step).

.. figure:: img/pintherm_frontend_layout.png

   The DEM front end as drawn: the common-centroid PNP array in its dummy ring and the unit sources in their
   common-centroid row.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of one sample
is an estimate from ``.noise`` runs of the bias and front end driving the fitted sampling networks. It holds
the front end's noise and the kT/C of the sampling capacitors, and leaves out the OTA's own noise. The model
adds it to every cycle as a seeded random sequence. The spread of repeated conversions at 27 C from noise
(1 sigma, estimate, model, mean over the 20 tt samples of the sign-off run) is 0.059 C at 128 cycles, 0.021 C at
1024, 0.011 C at 4096 and 0.005 C at 16384; the resolution table gives each mode's figure.

Use notes
---------

* The count is valid only while done is high, and drdy marks each new one. A start during a conversion is
  ignored, and a start held high past done does not start another conversion.
* A start that spans one rising clk edge is taken from the first cycle after rst_n rises or pd falls, so the
  host may raise it together with either. A start held high through rst_n low is not an edge and must fall
  and rise again.
* pd high in mid-conversion abandons it: no count is loaded and drdy stays low. In one-shot mode done then stays
  low until a later conversion finishes; in continuous mode it stays high with the last finished count.
* rst_n low in mid-conversion stops it and returns every output to its reset value. A new start is needed.
* The supply currents in the table are those of the analog blocks, with the controller as RTL. The controller's
  own power at 1 MHz, converting and asleep, is given above from its routed layout.
