"""cocotb tests of pintherm_ctrl, closed around the model's integrator and front end."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ctrl_checks import (OUTPUT_BITS, Cycle, append_result, check_conversion, decode_state, steer_of,
                         unknown_bits)
from model.loop import Integrator, convert

PERIOD_NS = 1000
PERIOD_PS = 1000 * PERIOD_NS
STROBE_NS = 20    # the comparator decides shortly after clk rise, once phi2d has opened
TRANSFER_NS = 10  # p2 moves the charge after clk fall
SETTLE_CYCLES = 5

OUTPUTS = ("steer", "swap", "int_rst", "force0", "count", "done")
RESET_VALUES = {"steer": steer_of(0), "swap": 0, "int_rst": 0, "force0": 0, "count": 0, "done": 0}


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
        self.idle_d = 0
        self.force0_answer = 0
        self.cycles = []

    def sample(self, time_ns):
        dut = self.dut
        cycle = Cycle(time_ns, value_of(dut.rst_n), value_of(dut.int_rst), value_of(dut.force0),
                      value_of(dut.done), value_of(dut.count), value_of(dut.steer), value_of(dut.swap))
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
        checker.check(not others, "int_rst, force0, count and done change only at clk rise" + (
            f", not {', '.join(others)}" if others else ""))


class Bench:
    def __init__(self, dut, test):
        self.dut = dut
        self.table = FrontEndTable(os.environ["PINTHERM_CTRL_FRONTEND"])
        self.checker = Checker(test)
        self.loop = Loop(dut, self.table)
        self.edges = None
        self.clock = None

    async def begin(self):
        dut = self.dut
        dut.start.value = 0
        dut.len_sel.value = 0
        dut.d.value = 0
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
        # at clk fall, away from the recovery and removal window of clk rise
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        await self.loop.cycles_ahead(SETTLE_CYCLES)

    def finish(self, **extra):
        self.clock.stop()
        self.edges.report(self.checker)
        self.checker.write(**extra)

    def temp_index(self, temp):
        return self.table.temps.index(temp)

    async def start_pulse(self, length_bit, clocks, len_after=None):
        """start high over exactly `clocks` clk rises, from half a cycle before the first; len_sel stands
        at length_bit until the falling edge after the first rise, then becomes len_after."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.len_sel.value = length_bit
        dut.start.value = 1
        for clock in range(clocks):
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            if clock == 0 and len_after is not None:
                dut.len_sel.value = len_after
        dut.start.value = 0

    async def wait_done(self, limit):
        """Cycles until done follows an integrator reset cycle, at most limit."""
        seen_reset = False
        for _ in range(limit):
            cycle = await self.loop.next_cycle()
            if cycle.int_rst == 1:
                seen_reset = True
            elif seen_reset and cycle.done == 1:
                return True
        return False

    async def conversion(self, name, temp, length_bit, clocks=4, len_after=None):
        """One conversion at a temperature of the front-end table with every check of check_conversion."""
        expected_cycles = 128 if length_bit else 1024
        self.loop.temp_index = self.temp_index(temp)
        first = len(self.loop.cycles)
        await self.start_pulse(length_bit, clocks, len_after)
        if len_after is None:
            self.dut.len_sel.value = 1 - length_bit
        await self.wait_done(1024 + 40)
        await self.loop.cycles_ahead(SETTLE_CYCLES)
        model_count, model_decisions = self.table.model(self.temp_index(temp), expected_cycles)
        for ok, reason in check_conversion(self.loop.cycles[first:], expected_cycles, model_count,
                                           model_decisions):
            self.checker.check(ok, f"{name}: {reason}")
        return model_count

    def check_idle(self, cycles, name, count=0, done=0):
        bad = [cycle.time_ns for cycle in cycles
               if (cycle.int_rst, cycle.force0, cycle.done, cycle.count) != (0, 0, done, count)]
        self.checker.check(cycles and not bad, f"{name}: idle with done {done} and count {count} over "
                           f"{len(cycles)} cycles" + (f", not at {bad[0]:.0f} ns" if bad else ""))

    def check_reset_values(self, name):
        values = {output: value_of(getattr(self.dut, output)) for output in OUTPUTS}
        wrong = [f"{output} {values[output]}" for output in OUTPUTS if values[output] != RESET_VALUES[output]]
        self.checker.check(not wrong, f"{name}: outputs at their reset values" + (
            f", found {', '.join(wrong)}" if wrong else ""))


def unknown_output_bits(dut):
    """Per output bit, whether it is X or Z now (steer3..0, swap, int_rst, force0, count9..0, done)."""
    text = "".join(str(getattr(dut, name).value) for name in OUTPUTS)
    if len(text) != OUTPUT_BITS:
        raise ValueError(f"read {len(text)} output bits, expected {OUTPUT_BITS}")
    return [bit not in "01" for bit in text]


@cocotb.test()
async def reset(dut):
    """rst_n low with X on start, len_sel and d from power-up, then released with start low."""
    bench = Bench(dut, "reset")
    dut.rst_n.value = 0
    for name in ("start", "len_sel", "d"):
        getattr(dut, name).value = "X"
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
    bench.check_reset_values("in reset with X inputs")

    # release with start low, while len_sel and d stay X as an idle host and comparator may leave them
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clk)
        await Timer(STROBE_NS, "ns")
        sample()
    bench.check_reset_values("released, len_sel and d X")

    # a start held high through rst_n is not a new edge
    cocotb.start_soon(bench.loop.run())
    dut.len_sel.value = 0
    await FallingEdge(dut.clk)
    dut.start.value = 1
    dut.rst_n.value = 0
    await bench.loop.cycles_ahead(3)
    first = len(bench.loop.cycles)
    await bench.release_reset()
    await bench.loop.cycles_ahead(10)
    bench.check_idle(bench.loop.cycles[first:], "start held high through rst_n")
    dut.start.value = 0

    bench.finish(unknown_outputs=sum(unknown))


@cocotb.test()
async def conversions(dut):
    """Both lengths at each temperature of the front-end table, each against the model's own conversion, and
    one with the comparator high in the forced cycle."""
    bench = Bench(dut, "conversions")
    await bench.begin()
    for temp in bench.table.temps:
        for length_bit in (1, 0):
            cycles = 128 if length_bit else 1024
            await bench.conversion(f"{temp:g} C, {cycles} cycles", temp, length_bit)
            await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.loop.force0_answer = 1
    await bench.conversion("27 C, 128 cycles, d high in the forced cycle", 27.0, 1)
    bench.loop.force0_answer = 0
    bench.finish()


@cocotb.test()
async def start_held(dut):
    """start held high until well after done starts exactly one conversion."""
    bench = Bench(dut, "start_held")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await FallingEdge(dut.clk)
    dut.len_sel.value = 1
    dut.start.value = 1
    await bench.wait_done(128 + 40)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    model_count, model_decisions = bench.table.model(bench.temp_index(27.0), 128)
    for ok, reason in check_conversion(bench.loop.cycles[first:], 128, model_count, model_decisions):
        bench.checker.check(ok, f"held start: {reason}")
    after = len(bench.loop.cycles)
    await bench.loop.cycles_ahead(200)
    bench.check_idle(bench.loop.cycles[after:], "held start, 200 cycles past done", model_count, 1)
    dut.start.value = 0
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.finish()


@cocotb.test()
async def start_during_conversion(dut):
    """A second start in mid-conversion, with the other length, changes nothing."""
    bench = Bench(dut, "start_during_conversion")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    first = len(bench.loop.cycles)
    await bench.start_pulse(1, 4)
    await bench.loop.cycles_ahead(40)
    await bench.start_pulse(0, 4)
    await bench.wait_done(128 + 40)
    await bench.loop.cycles_ahead(SETTLE_CYCLES)
    model_count, model_decisions = bench.table.model(bench.temp_index(27.0), 128)
    for ok, reason in check_conversion(bench.loop.cycles[first:], 128, model_count, model_decisions):
        bench.checker.check(ok, f"second start ignored: {reason}")
    after = len(bench.loop.cycles)
    await bench.loop.cycles_ahead(50)
    bench.check_idle(bench.loop.cycles[after:], "second start ignored, 50 cycles past done", model_count, 1)
    bench.finish()


@cocotb.test()
async def reset_mid_conversion(dut):
    """rst_n pulsed low in mid-conversion returns to idle at once, and a later start works."""
    bench = Bench(dut, "reset_mid_conversion")
    await bench.begin()
    bench.loop.temp_index = bench.temp_index(27.0)
    await bench.start_pulse(1, 4)
    await bench.loop.cycles_ahead(60)
    await Timer(300, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    bench.check_reset_values("rst_n low in mid-conversion")
    await bench.loop.cycles_ahead(3)
    first = len(bench.loop.cycles)
    await bench.release_reset()
    await bench.loop.cycles_ahead(20)
    bench.check_idle(bench.loop.cycles[first:], "after the mid-conversion reset")
    await bench.conversion("conversion after the mid-conversion reset", 27.0, 1)
    bench.finish()


@cocotb.test()
async def length_taken_with_start(dut):
    """A one-clock start with len_sel changed on the next clock runs the length that stood with start."""
    bench = Bench(dut, "length_taken_with_start")
    await bench.begin()
    for length_bit in (1, 0):
        cycles = 128 if length_bit else 1024
        await bench.conversion(f"one-clock start with len_sel {length_bit}, then {1 - length_bit}: {cycles} cycles",
                               27.0, length_bit, clocks=1, len_after=1 - length_bit)
        await bench.loop.cycles_ahead(SETTLE_CYCLES)
    bench.finish()
