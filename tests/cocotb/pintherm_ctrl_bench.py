"""cocotb tests of pintherm_ctrl, closed around the model's integrator and front end."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ctrl_checks import (OUTPUT_BITS, Cycle, append_result, check_conversion, decode_state, output_rules,
                         steer_of, unknown_bits)
from model.loop import Integrator, convert

PERIOD_NS = 1000
PERIOD_PS = 1000 * PERIOD_NS
STROBE_NS = 20    # the comparator decides shortly after clk rise, once phi2d has opened
TRANSFER_NS = 10  # p2 moves the charge after clk fall
SETTLE_CYCLES = 5
SLEEP_LATENCY = 3  # pd synchroniser, then the gated edge that drops pwr
CYCLES = {0: 128, 1: 1024, 2: 4096, 3: 16384}

OUTPUTS = ("steer", "swap", "int_rst", "force0", "pwr", "count", "done", "drdy")
RESET_VALUES = {"steer": steer_of(0), "swap": 0, "int_rst": 0, "force0": 0, "pwr": 0, "count": 0, "done": 0,
                "drdy": 0}

# everything behind the clock gate
GATED = ("gated_clk", "phase", "cycle", "tally", "pointer", "pending", "length", "request", "request_osr",
         "cont_sync", "d_fall", "steer", "swap", "int_rst", "force0", "pwr", "count", "done", "drdy")


def value_of(signal):
    """The signal's value as an integer, None if any bit is not 0 or 1."""
    text = str(signal.value)
    return int(text, 2) if text and unknown_bits(text) == 0 else None


def now_ps():
    return round(get_sim_time("ps"))


class FrontEndTable:
    """Per-state VBE and dVBE at the bench's temperatures, written by run_controller.py."""

    def __init__(self, path):
        with open(path) as handle:
            table = json.load(handle)
        self.temps = [float(temp) for temp in table["temps"]]
        self.vbe = np.asarray(table["vbe"], dtype=float)
        self.dvbe = np.asarray(table["dvbe"], dtype=float)
        self.alpha = float(table["alpha"])
        self.cint = float(table["cint"])
        if self.vbe.shape != (8, len(self.temps)) or self.dvbe.shape != self.vbe.shape:
            raise ValueError(f"{path} holds no eight states at each of {self.temps}")

    def integrator(self, index):
        return Integrator(self.vbe[:, index], self.dvbe[:, index], self.alpha, self.cint)

    def model(self, index, cycles):
        count, _, decisions = convert(self.integrator(index), cycles)
        return int(count), [int(decision) for decision in decisions]


class Checker:
    def __init__(self, test):
        self.test = test
        self.checks = 0
        self.failures = []

    def check(self, ok, reason):
        self.checks += 1
        if not ok:
            self.failures.append(reason)
            cocotb.log.error("FAIL %s: %s", self.test, reason)

    def write(self, **extra):
        append_result(os.environ["PINTHERM_CTRL_RESULTS"], dict(test=self.test, checks=self.checks,
                                                                failures=self.failures, **extra))


class Loop:
    """The analog side of the converter, cycle by cycle, and the log of what the controller did."""

    def __init__(self, dut, table):
        self.dut = dut
        self.table = table
        self.temp_index = None
        self.integrator = None
        self.temp_schedule = []
        self.idle_d = 0
        self.force0_answer = 0
        self.cycles = []

    def sample(self, time_ns):
        dut = self.dut
        cycle = Cycle(time_ns, value_of(dut.rst_n), value_of(dut.int_rst), value_of(dut.force0),
                      value_of(dut.done), value_of(dut.count), value_of(dut.steer), value_of(dut.swap),
                      value_of(dut.pwr), value_of(dut.drdy))
        if cycle.steer is not None and cycle.swap is not None:
            cycle.state = decode_state(cycle.steer, cycle.swap)
        return cycle

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            rise_ns = get_sim_time("ns")
            await Timer(STROBE_NS, "ns")
            cycle = self.sample(rise_ns)

            # comparator
            # In the reset cycle the shorted integrator leaves the comparator at a tie. We answer 1 there, and
            # alternate 0 and 1 while idle, so that a controller that counts or steps outside a conversion shows.
            # force0_answer = 1 puts a 1 on d in the forced cycle, which the controller must not count, while
            # the integrator still takes dVBE as the forced latch makes it.
            if cycle.int_rst == 1:
                d = 1
            elif cycle.force0 == 1:
                d = self.force0_answer
            elif self.integrator is not None:
                d = int(bool(self.integrator.decision()))
            else:
                d = self.idle_d
                self.idle_d ^= 1
            cycle.d = d
            dut.d.value = d
            self.cycles.append(cycle)

            # p2 transfer
            await FallingEdge(dut.clk)
            await Timer(TRANSFER_NS, "ns")
            if cycle.int_rst == 1 and self.temp_schedule:
                self.temp_index = self.temp_schedule.pop(0)
            if cycle.int_rst == 1 and self.temp_index is not None:
                self.integrator = self.table.integrator(self.temp_index)
            elif self.integrator is not None and cycle.state is not None:
                self.integrator.transfer(0 if cycle.force0 == 1 else d, cycle.state)

    async def next_cycle(self):
        """The cycle just sampled, after the next clk rise."""
        await RisingEdge(self.dut.clk)
        await Timer(STROBE_NS + 1, "ns")
        return self.cycles[-1]

    async def cycles_ahead(self, number):
        for _ in range(number):
            await self.next_cycle()


class EdgeWatch:
    """Output changes away from clk rise while rst_n is high. rst_n low may change them at any time."""

    def __init__(self, dut, clock_start_ps):
        self.dut = dut
        self.clock_start_ps = clock_start_ps
        self.off_edge = {name: [] for name in OUTPUTS}
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(name))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            if str(self.dut.rst_n.value) == "1" and (now_ps() - self.clock_start_ps) % PERIOD_PS != 0:
                self.off_edge[name].append(now_ps() / 1000)

    def report(self, checker):
        moved = {name: times for name, times in self.off_edge.items() if times}
        steering = [f"{name} at {moved[name][0]:.0f} ns" for name in ("steer", "swap") if name in moved]
        others = [f"{name} at {moved[name][0]:.0f} ns" for name in OUTPUTS[2:] if name in moved]
        checker.check(not steering, "steer and swap change only at clk rise" + (
            f", not {', '.join(steering)}" if steering else ""))
        checker.check(not others, "int_rst, force0, pwr, count, done and drdy change only at clk rise" + (
            f", not {', '.join(others)}" if others else ""))


class GateWatch:
    """Edges of the gated clock, and changes of the registers behind it, between start() and stop()."""

    def __init__(self, dut):
        self.dut = dut
        self.active = False
        self.edges = 0
        self.before = None
        cocotb.start_soon(self.watch())

    async def watch(self):
        while True:
            await self.dut.gated_clk.value_change
            if self.active:
                self.edges += 1

    def snapshot(self):
        return {name: str(getattr(self.dut, name).value) for name in GATED}

    def start(self):
        self.edges = 0
        self.active = True
        self.before = self.snapshot()

    def stop(self):
        self.active = False
        after = self.snapshot()
        moved = [name for name in GATED if after[name] != self.before[name]]
        return self.edges, moved


class Bench:
    def __init__(self, dut, test):
        self.dut = dut
        self.table = FrontEndTable(os.environ["PINTHERM_CTRL_FRONTEND"])
        self.checker = Checker(test)
        self.loop = Loop(dut, self.table)
        self.gate = GateWatch(dut)
        self.wake_cycles = int(dut.WAKE_CYCLES.value)
        self.edges = None
        self.clock = None

    async def begin(self):
        dut = self.dut
        for name in ("pd", "start", "osr", "cont", "d"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        self.start_clock()
        await Timer(1, "ns")
        cocotb.start_soon(self.loop.run())
        await self.loop.cycles_ahead(3)
        await self.release_reset()

    def start_clock(self):
        self.clock = Clock(self.dut.clk, PERIOD_NS, unit="ns")
        self.edges = EdgeWatch(self.dut, now_ps())
        self.clock.start(start_high=True)

    async def release_reset(self):
        # at clk fall, away from the recovery and removal window of clk rise, then through the wake-up cycles
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        await self.loop.cycles_ahead(SLEEP_LATENCY + self.wake_cycles + SETTLE_CYCLES)

    def finish(self, **extra):
        self.clock.stop()
        self.edges.report(self.checker)
        for ok, reason in output_rules(self.loop.cycles):
            self.checker.check(ok, reason)
        self.checker.write(**extra)

    def temp_index(self, temp):
        return self.table.temps.index(temp)

    async def start_pulse(self, osr_code, clocks, osr_after=None):
        """start high over exactly `clocks` clk rises, from half a cycle before the first; osr stands at osr_code
        until the falling edge after the first rise, then becomes osr_after."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.osr.value = osr_code
        dut.start.value = 1
        for clock in range(clocks):
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            if clock == 0 and osr_after is not None:
                dut.osr.value = osr_after
        dut.start.value = 0

    async def wait_end(self, limit, since):
        """Index of the first logged cycle with drdy high after an integrator reset cycle, both from index since
        on, waiting at most limit cycles; None if there is none by then."""
        log = self.loop.cycles
        index = since
        seen_reset = False
        for _ in range(limit + 1):
            while index < len(log):
                if seen_reset and log[index].drdy == 1:
                    return index
                if log[index].int_rst == 1:
                    seen_reset = True
                index += 1
            await self.loop.next_cycle()
        return None

    def check_slice(self, name, first, osr_code, temp, continued=False, last=None):
        cycles = CYCLES[osr_code]
        model_count, model_decisions = self.table.model(self.temp_index(temp), cycles)
        for ok, reason in check_conversion(self.loop.cycles[first:last], cycles, model_count, model_decisions,
                                           continued):
            self.checker.check(ok, f"{name}: {reason}")
        return model_count

    async def conversion(self, name, temp, osr_code, clocks=4, osr_after=None):
        """One conversion at a temperature of the front-end table with every check of check_conversion."""
        self.loop.temp_index = self.temp_index(temp)
        first = len(self.loop.cycles)
        await self.start_pulse(osr_code, clocks, osr_after)
        if osr_after is None:
            self.dut.osr.value = osr_code ^ 1
        await self.wait_end(CYCLES[osr_code] + 40, first)
        await self.loop.cycles_ahead(SETTLE_CYCLES)
        return self.check_slice(name, first, osr_code, temp)

    def check_idle(self, cycles, name, count=0, done=0):
        bad = [cycle.time_ns for cycle in cycles
               if (cycle.int_rst, cycle.force0, cycle.done, cycle.count, cycle.drdy) != (0, 0, done, count, 0)]
        self.checker.check(cycles and not bad, f"{name}: idle with done {done} and count {count} over "
                           f"{len(cycles)} cycles" + (f", not at {bad[0]:.0f} ns" if bad else ""))

    def check_values(self, name, **changes):
        expected = dict(RESET_VALUES, **changes)
        values = {output: value_of(getattr(self.dut, output)) for output in OUTPUTS}
        wrong = [f"{output} {values[output]}" for output in OUTPUTS if values[output] != expected[output]]
        self.checker.check(not wrong, f"{name}: outputs at their reset values" + (
            f" but {', '.join(f'{key} {value}' for key, value in changes.items())}" if changes else "") + (
            f", found {', '.join(wrong)}" if wrong else ""))

    async def sleep(self, name, cycles, while_asleep=None):
        """pd high from a clk fall for about `cycles` cycles. pwr must fall within SLEEP_LATENCY clk rises, and
        from then on until pd falls neither the gated clock nor any register behind it may move. while_asleep,
        if given, is awaited in place of the wait."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.pd.value = 1
        taken = None
        for index in range(1, 2 * SLEEP_LATENCY + 1):
            if (await self.loop.next_cycle()).pwr == 0:
                taken = index
                break
        self.checker.check(taken is not None and taken <= SLEEP_LATENCY,
                           f"{name}: pwr falls within {SLEEP_LATENCY} clk rises of pd, took {taken}")
        # the gated pulse that dropped pwr still ends at this clk fall and clocks d_fall
        await FallingEdge(dut.clk)
        await Timer(1, "ns")
        self.gate.start()
        if while_asleep is None:
            await self.loop.cycles_ahead(cycles)
        else:
            await while_asleep
        await FallingEdge(dut.clk)
        edges, moved = self.gate.stop()
        self.checker.check(edges == 0 and not moved, f"{name}: nothing behind the clock gate moves while asleep, "
                           f"found {edges} gated clock edges" + (f" and {', '.join(moved)} moved" if moved else ""))
        dut.pd.value = 0

    def index_of(self, first, predicate):
        """Index of the first logged cycle from first on that satisfies predicate, or None."""
        for index in range(first, len(self.loop.cycles)):
            if predicate(self.loop.cycles[index]):
                return index
        return None


def unknown_output_bits(dut):
    """Per output bit, whether it is X or Z now (steer3..0, swap, int_rst, force0, pwr, count13..0, done, drdy)."""
    text = "".join(str(getattr(dut, name).value) for name in OUTPUTS)
    if len(text) != OUTPUT_BITS:
        raise ValueError(f"read {len(text)} output bits, expected {OUTPUT_BITS}")
    return [bit not in "01" for bit in text]


@cocotb.test()
async def reset(dut):
    """rst_n low with X on every input but clk from power-up, released with pd and start low, then released
    asleep."""
    bench = Bench(dut, "reset")
    dut.rst_n.value = 0
    for name in ("pd", "start", "osr", "cont", "d"):
        getattr(dut, name).value = "X" * len(getattr(dut, name))
    bench.start_clock()
    await Timer(1, "ns")

    unknown = [False] * OUTPUT_BITS

    def sample():
        for index, bit in enumerate(unknown_output_bits(dut)):
            unknown[index] |= bit

    sample()
    for _ in range(4):
        await RisingEdge(dut.clk)
        await Timer(STROBE_NS, "ns")
        sample()
    bench.check_values("in reset with X inputs")

    # release with pd and start low, while osr, cont and d stay X as an idle host and comparator may leave them
    await FallingEdge(dut.clk)
    dut.pd.value = 0
    dut.start.value = 0
    dut.rst_n.value = 1
    for _ in range(SLEEP_LATENCY + bench.wake_cycles + 8):
        await RisingEdge(dut.clk)
        await Timer(STROBE_NS, "ns")
        sample()
    bench.check_values("released awake, osr, cont and d X", pwr=1)

    # a start held high through rst_n is not a new edge
    cocotb.start_soon(bench.loop.run())
    dut.osr.value = 0
    dut.cont.value = 0
    await FallingEdge(dut.clk)
    dut.start.value = 1
    dut.rst_n.value = 0
    await bench.loop.cycles_ahead(3)
    first = len(bench.loop.cycles)
    await bench.release_reset()
    await bench.loop.cycles_ahead(10)
    bench.check_idle(bench.loop.cycles[first:], "start held high through rst_n")
    dut.start.value = 0

    # released with pd high: asleep from reset, the gated clock still, then awake once pd falls
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.pd.value = 1
    await bench.loop.cycles_ahead(3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    bench.gate.start()
    await bench.loop.cycles_ahead(20)
    edges, moved = bench.gate.stop()
    bench.check_values("released asleep")
    bench.checker.check(edges == 0 and not moved, f"released asleep: no gated clock edge, found {edges}"
                        + (f" and {', '.join(moved)} moved" if moved else ""))
    await FallingEdge(dut.clk)
    dut.pd.value = 0
    await bench.loop.cycles_ahead(SLEEP_LATENCY)
    bench.checker.check(value_of(dut.pwr) == 1, "pwr rises on the third clk rise after pd falls")

    bench.finish(unknown_outputs=sum(unknown))


@cocotb.test()
async def conversions(dut):
    """128 and 1024 cycles at each temperature of the front-end table, each against the model's own conversion,
    and one with the comparator high in the forced cycle."""
    bench = Bench(dut, "conversions")
    await bench.begin()
    for temp in bench.table.temps:
        for osr_code in (0, 1):
            await bench.conversion(f"{temp:g} C, {CYCLES[osr_code]} cycles", temp, osr_code)
            await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.loop.force0_answer = 1
    await bench.conversion("27 C, 128 cycles, d high in the forced cycle", 27.0, 0)
    bench.loop.force0_answer = 0
    bench.finish()


@cocotb.test()
async def long_conversions(dut):
    """4096 cycles at 125 C and 16384 cycles at 27 C against the model."""
    bench = Bench(dut, "long_conversions")
    await bench.begin()
    await bench.conversion("125 C, 4096 cycles", 125.0, 2)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    await bench.conversion("27 C, 16384 cycles", 27.0, 3)
    bench.finish()


@cocotb.test()
async def start_held(dut):
    """start held high until well after done starts exactly one conversion."""
    bench = Bench(dut, "start_held")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await FallingEdge(dut.clk)
    dut.osr.value = 0
    dut.start.value = 1
    await bench.wait_end(128 + 40, first)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    model_count = bench.check_slice("held start", first, 0, 27.0)
    after = len(bench.loop.cycles)
    await bench.loop.cycles_ahead(200)
    bench.check_idle(bench.loop.cycles[after:], "held start, 200 cycles past done", model_count, 1)
    dut.start.value = 0
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.finish()


@cocotb.test()
async def start_during_conversion(dut):
    """A second start in mid-conversion, with another osr, changes nothing."""
    bench = Bench(dut, "start_during_conversion")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await bench.start_pulse(0, 4)
    await bench.loop.cycles_ahead(40)
    await bench.start_pulse(1, 4)
    await bench.wait_end(128 + 40, first)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    model_count = bench.check_slice("second start ignored", first, 0, 27.0)
    after = len(bench.loop.cycles)
    await bench.loop.cycles_ahead(50)
    bench.check_idle(bench.loop.cycles[after:], "second start ignored, 50 cycles past done", model_count, 1)
    bench.finish()


@cocotb.test()
async def reset_mid_conversion(dut):
    """rst_n pulsed low in mid-conversion returns to reset at once, and a later start works."""
    bench = Bench(dut, "reset_mid_conversion")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    await bench.start_pulse(0, 4)
    await bench.loop.cycles_ahead(60)
    await Timer(300, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    bench.check_values("rst_n low in mid-conversion")
    await bench.loop.cycles_ahead(3)
    first = len(bench.loop.cycles)
    await bench.release_reset()
    await bench.loop.cycles_ahead(20)
    bench.check_idle(bench.loop.cycles[first:][SLEEP_LATENCY + 1:], "after the mid-conversion reset")
    await bench.conversion("conversion after the mid-conversion reset", 27.0, 0)
    bench.finish()


@cocotb.test()
async def length_taken_with_start(dut):
    """A one-clock start with osr changed on the next clock runs the length that stood with start."""
    bench = Bench(dut, "length_taken_with_start")
    await bench.begin()
    for osr_code, osr_after in ((0, 1), (1, 0)):
        await bench.conversion(f"one-clock start with osr {osr_code}, then {osr_after}: {CYCLES[osr_code]} cycles",
                               27.0, osr_code, clocks=1, osr_after=osr_after)
        await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.finish()


@cocotb.test()
async def continuous(dut):
    """Three conversions back to back with cont high, at -40, 27 and 125 C; cont falls during the third, which
    still finishes. drdy pulses once for each, the count moves only with it and done stays high between them."""
    bench = Bench(dut, "continuous")
    await bench.begin()
    temps = [-40.0, 27.0, 125.0]
    bench.loop.temp_schedule = [bench.temp_index(temp) for temp in temps]
    first = len(bench.loop.cycles)
    dut.cont.value = 1
    await bench.start_pulse(0, 4)
    end = await bench.wait_end(128 + 40, first)
    end = await bench.wait_end(128 + 40, end if end is not None else first)
    await bench.loop.cycles_ahead(30)
    dut.cont.value = 0
    await bench.wait_end(128 + 40, end if end is not None else first)
    await bench.loop.cycles_ahead(20)

    log = bench.loop.cycles
    resets = [index for index in range(first, len(log)) if log[index].int_rst == 1]
    ends = [index for index in range(first, len(log)) if log[index].drdy == 1]
    bench.checker.check(len(resets) == 3 and len(ends) == 3,
                        f"three reset cycles and three drdy pulses, found {len(resets)} and {len(ends)}")
    # a controller that did not chain leaves its later conversions to fail on empty slices
    bounds = ([first] + resets[1:3] + [len(log)] * 3)[:4]
    for number, temp in enumerate(temps):
        last = bounds[number + 1] + 1 if number < 2 else None
        bench.check_slice(f"continuous conversion {number + 1} at {temp:g} C", bounds[number], 0, temp,
                          continued=number < 2, last=last)
    if ends:
        low = [cycle.time_ns for cycle in log[ends[0]:] if cycle.done != 1]
        bench.checker.check(not low, "done stays high from the first end on"
                            + (f", not at {low[0]:.0f} ns" if low else ""))
    bench.finish()


@cocotb.test()
async def pd_one_shot(dut):
    """pd in mid-conversion abandons it: no count is loaded, drdy and done stay low, and a start while asleep is
    ignored. The next conversion works."""
    bench = Bench(dut, "pd_one_shot")
    await bench.begin()
    held = await bench.conversion("125 C, before sleep", 125.0, 0)
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await bench.start_pulse(0, 4)
    await bench.loop.cycles_ahead(50)

    async def start_while_asleep():
        await bench.loop.cycles_ahead(10)
        await bench.start_pulse(1, 4)
        await bench.loop.cycles_ahead(10)

    await bench.sleep("one-shot", 0, start_while_asleep())
    await bench.loop.cycles_ahead(SLEEP_LATENCY + 2 * bench.wake_cycles)
    log = bench.loop.cycles[first:]
    taken = bench.index_of(first, lambda cycle: cycle.int_rst == 1)
    bad = [cycle.time_ns for cycle in log if cycle.drdy != 0 or cycle.count != held]
    bench.checker.check(not bad, f"abandoned: count holds {held} and drdy stays low"
                        + (f", not at {bad[0]:.0f} ns" if bad else ""))
    after = bench.loop.cycles[taken + 1:] if taken is not None else []
    low = [cycle.time_ns for cycle in after if cycle.done != 0]
    bench.checker.check(after and not low, "abandoned: done stays low" + (f", not at {low[0]:.0f} ns" if low else ""))
    resets = [cycle for cycle in log if cycle.int_rst == 1]
    bench.checker.check(len(resets) == 1, f"start while asleep ignored: {len(resets) - 1} more reset cycles")
    await bench.conversion("27 C after waking", 27.0, 0)
    bench.finish()


@cocotb.test()
async def pd_continuous(dut):
    """pd during the second of continuous conversions abandons it: done stays high with the first count, drdy
    stays low, and nothing starts again after waking while cont is still high."""
    bench = Bench(dut, "pd_continuous")
    await bench.begin()
    bench.loop.temp_schedule = [bench.temp_index(-40.0), bench.temp_index(125.0)]
    first = len(bench.loop.cycles)
    dut.cont.value = 1
    await bench.start_pulse(0, 4)
    end = await bench.wait_end(128 + 40, first)
    if end is None:
        end = len(bench.loop.cycles) - 1
    await bench.loop.cycles_ahead(40)
    await bench.sleep("continuous", 20)
    await bench.loop.cycles_ahead(SLEEP_LATENCY + 2 * bench.wake_cycles)
    dut.cont.value = 0

    model_count = bench.check_slice("first conversion", first, 0, -40.0, continued=True, last=end + 1)
    log = bench.loop.cycles[end:]
    bad = [cycle.time_ns for cycle in log[1:] if cycle.drdy != 0 or cycle.count != model_count or cycle.done != 1]
    bench.checker.check(not bad, f"abandoned: done stays high with count {model_count} and drdy low"
                        + (f", not at {bad[0]:.0f} ns" if bad else ""))
    woke = bench.index_of(end + 1, lambda cycle: cycle.pwr == 0)
    woke = bench.index_of(woke, lambda cycle: cycle.pwr == 1) if woke is not None else None
    restarted = [cycle for cycle in bench.loop.cycles[woke:] if cycle.int_rst == 1] if woke is not None else None
    bench.checker.check(restarted == [], "no conversion starts again after waking with cont high, found "
                        + ("no wake-up" if restarted is None else f"{len(restarted)} reset cycles"))
    bench.finish()


@cocotb.test()
async def wake_start(dut):
    """pd lowered and start raised together, then a one-clock start in the middle of the wake-up cycles: each
    start is held and its reset cycle follows the last wake-up cycle."""
    bench = Bench(dut, "wake_start")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    wake = bench.wake_cycles
    for name, delay in (("pd low with start", 0), ("start in the wake-up cycles", wake // 2)):
        await bench.sleep(name, 10)
        first = len(bench.loop.cycles)
        if delay:
            await bench.loop.cycles_ahead(delay)
            await bench.start_pulse(0, 1, osr_after=1)
        else:
            # sleep() lowered pd at this clk fall
            dut.osr.value = 0
            dut.start.value = 1
            await bench.loop.cycles_ahead(4)
            await FallingEdge(dut.clk)
            dut.start.value = 0
            dut.osr.value = 1
        await bench.wait_end(wake + 128 + 40, first)
        await bench.loop.cycles_ahead(SETTLE_CYCLES)
        rose = bench.index_of(first, lambda cycle: cycle.pwr == 1)
        reset = bench.index_of(first, lambda cycle: cycle.int_rst == 1)
        gap = reset - rose if None not in (rose, reset) else None
        bench.checker.check(gap == wake, f"{name}: reset cycle {gap} cycles after pwr rises, expected {wake}")
        bench.checker.check(reset is not None and bench.loop.cycles[reset].done == 0,
                            f"{name}: done low in the reset cycle")
        bench.check_slice(name, first, 0, 27.0)
        dut.osr.value = 0
    bench.finish()


@cocotb.test()
async def mode_change(dut):
    """osr changed in mid-conversion leaves the conversion under way alone; in continuous mode the next one takes
    the new osr, and cont falling in mid-conversion lets that conversion finish and starts no other."""
    bench = Bench(dut, "mode_change")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await bench.start_pulse(0, 4)
    await bench.loop.cycles_ahead(30)
    dut.osr.value = 3
    await bench.wait_end(128 + 40, first)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.check_slice("osr 3 in mid-conversion", first, 0, 27.0)

    bench.loop.temp_schedule = [bench.temp_index(-40.0), bench.temp_index(125.0)]
    first = len(bench.loop.cycles)
    dut.cont.value = 1
    await bench.start_pulse(0, 4)
    await bench.loop.cycles_ahead(30)
    dut.osr.value = 1
    second = await bench.wait_end(128 + 40, first)
    if second is None:
        second = len(bench.loop.cycles) - 1
    await bench.loop.cycles_ahead(300)
    dut.cont.value = 0
    await bench.wait_end(1024 + 40, second)
    await bench.loop.cycles_ahead(40)
    bench.check_slice("continuous, osr 1 in mid-conversion", first, 0, -40.0, continued=True, last=second + 1)
    bench.check_slice("continuous, cont low in mid-conversion", second, 1, 125.0)
    dut.osr.value = 0
    bench.finish()


@cocotb.test()
async def sleep_quiet(dut):
    """Asleep for 200 cycles while every host input and d toggle: nothing behind the clock gate moves, and the
    controller wakes idle with its count and done."""
    bench = Bench(dut, "sleep_quiet")
    await bench.begin()
    held = await bench.conversion("27 C, before sleep", 27.0, 0)

    async def toggle_inputs():
        for index in range(200):
            await FallingEdge(dut.clk)
            dut.start.value = index % 2
            dut.osr.value = index % 4
            dut.cont.value = (index // 2) % 2
            dut.d.value = (index // 3) % 2
        dut.start.value = 0
        dut.cont.value = 0
        dut.osr.value = 0

    first = len(bench.loop.cycles)
    await bench.sleep("toggled inputs", 0, toggle_inputs())
    await bench.loop.cycles_ahead(SLEEP_LATENCY + bench.wake_cycles + SETTLE_CYCLES)
    bench.check_idle(bench.loop.cycles[-SETTLE_CYCLES:], "awake again", held, 1)
    resets = [cycle for cycle in bench.loop.cycles[first:] if cycle.int_rst == 1]
    bench.checker.check(not resets, f"no conversion from the toggled inputs, found {len(resets)} reset cycles")
    bench.finish()


@cocotb.test()
async def early_starts(dut):
    """One-clock starts 0 to 4 cycles after rst_n rises and 0 to 4 cycles after pd falls: each is held through the
    wake-up and gives exactly one conversion, checked against the model."""
    bench = Bench(dut, "early_starts")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    wake = bench.wake_cycles

    async def after_reset():
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        await bench.loop.cycles_ahead(3)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    async def after_sleep():
        # sleep() lowers pd at a clk fall and returns there
        await bench.sleep("before an early start", 10)

    for cause, wait_for in (("rst_n rises", after_reset), ("pd falls", after_sleep)):
        for delay in range(5):
            name = f"one-clock start {delay} cycles after {cause}"
            first = len(bench.loop.cycles)
            await wait_for()
            for _ in range(delay):
                await FallingEdge(dut.clk)
            dut.osr.value = 0
            dut.start.value = 1
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            dut.start.value = 0
            dut.osr.value = 1
            await bench.wait_end(wake + 128 + 40, first)
            await bench.loop.cycles_ahead(SETTLE_CYCLES)
            fell = bench.index_of(first, lambda cycle: cycle.pwr == 0)
            rose = bench.index_of(fell, lambda cycle: cycle.pwr == 1) if fell is not None else None
            reset = bench.index_of(first, lambda cycle: cycle.int_rst == 1)
            gap = reset - rose if None not in (rose, reset) else None
            bench.checker.check(gap == wake, f"{name}: reset cycle {gap} cycles after pwr rises, expected {wake}")
            bench.check_slice(name, first, 0, 27.0)
            dut.osr.value = 0
    bench.finish()
