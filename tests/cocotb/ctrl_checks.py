"""Checks of the controller bench on logged cycles, and the results file that the bench's tests leave."""

import json
import os
from dataclasses import dataclass

STATES = 8
STEER_BITS = 4
OUTPUT_BITS = 24  # steer 4, swap, int_rst, force0, pwr, count 14, done, drdy


class ResultsError(Exception):
    """The bench left no results, or results that can't be read."""


@dataclass
class Cycle:
    """Outputs of the controller sampled at the comparator's strobe in one clock cycle, None where unknown.

    d is what the bench drove in the cycle, state the DEM state that steer and swap decode to.
    """

    time_ns: float
    rst_n: int | None
    int_rst: int | None
    force0: int | None
    done: int | None
    count: int | None
    steer: int | None
    swap: int | None
    pwr: int | None = None
    drdy: int | None = None
    d: int | None = None
    state: int | None = None

    def known(self):
        return None not in (self.rst_n, self.int_rst, self.force0, self.done, self.count, self.steer, self.swap,
                            self.pwr, self.drdy)


def steer_of(state):
    """steer of a DEM state: one-hot at bit p for p = 0..3, one-cold at bit p - 4 for p = 4..7."""
    onehot = 1 << (state % 4)
    return onehot ^ 0xF if state >= 4 else onehot


def decode_state(steer, swap):
    """DEM state that steer and swap select, or None when steer is neither one-hot nor one-cold or disagrees
    with swap. A value outside the ports' widths is a garbled sample and raises."""
    if isinstance(steer, bool) or not isinstance(steer, int) or not 0 <= steer < 1 << STEER_BITS:
        raise ValueError(f"steer {steer!r} is not a 4-bit value")
    if swap not in (0, 1) or isinstance(swap, bool):
        raise ValueError(f"swap {swap!r} is not 0 or 1")
    for state in range(4 * swap, 4 * swap + 4):
        if steer_of(state) == steer:
            return state
    return None


def dvbe_shares(states, decisions):
    """Number of dVBE cycles (d = 0) spent in each DEM state."""
    if len(states) != len(decisions):
        raise ValueError(f"{len(states)} states against {len(decisions)} decisions")
    shares = [0] * STATES
    for state, decision in zip(states, decisions):
        if state not in range(STATES) or decision not in (0, 1):
            raise ValueError(f"state {state!r} or decision {decision!r} can't be counted")
        if decision == 0:
            shares[state] += 1
    return shares


def shares_equal(shares):
    """True when every state's share of the dVBE cycles lies within one of every other's."""
    if len(shares) != STATES or any(not isinstance(share, int) or share < 0 for share in shares):
        raise ValueError(f"{shares!r} is not eight counts")
    return max(shares) - min(shares) <= 1


def pointer_errors(states, decisions):
    """Cycles after which the pointer did not move as the controller must: one step after a dVBE cycle
    (d = 0), none after a VBE cycle."""
    errors = []
    for index in range(len(states) - 1):
        if states[index] is None or states[index + 1] is None:
            errors.append(index)
            continue
        expected = (states[index] + (1 if decisions[index] == 0 else 0)) % STATES
        if states[index + 1] != expected:
            errors.append(index)
    return errors


def check_conversion(cycles, expected_cycles, model_count, model_decisions, continued=False):
    """Checks of one conversion on the cycles logged from just before its reset cycle to a few cycles past its end.

    The conversion ends in the cycle that drdy marks. With continued, the next conversion's reset cycle must take
    that same cycle; otherwise done and the count must hold after it. Returns (ok, reason) pairs, the same number
    whatever the controller did. A conversion that can't be told apart (no reset cycle, no drdy) fails the checks
    that depend on it.
    """
    results = []

    def check(ok, reason):
        results.append((bool(ok), reason))

    resets = [index for index, cycle in enumerate(cycles) if cycle.int_rst == 1]
    first = resets[0] + 1 if resets else len(cycles)
    end = first
    while end < len(cycles) and cycles[end].drdy != 1:
        end += 1
    finished = end < len(cycles)
    own_resets = [index for index in resets if index < end]
    check(len(own_resets) == 1, f"one integrator reset cycle, found {len(own_resets)}")
    check(all(cycle.known() for cycle in cycles), "every output known in every cycle")
    invalid = [cycle.time_ns for cycle in cycles if cycle.state is None]
    check(not invalid, "steer one-hot or one-cold and agreeing with swap in every cycle"
          + (f", not at {invalid[0]:.0f} ns and {len(invalid) - 1} more" if invalid else ""))

    if not resets:
        for reason in ("counted cycles", "force0", "pointer", "shares", "bitstream", "count", "drdy", "after"):
            check(False, f"{reason}: no conversion ran")
        return results

    counted = cycles[first:end]
    check(finished and len(counted) == expected_cycles,
          f"{len(counted)} counted cycles{'' if finished else ' and no drdy'}, expected {expected_cycles}")

    scanned = cycles[:end + 1] if continued else cycles
    forced = [index - first for index, cycle in enumerate(scanned) if cycle.force0 != 0]
    check(forced == [0], f"force0 in exactly the first counted cycle, found in cycles {forced[:4]} from it")

    # the first counted cycle integrates dVBE whatever d said
    states = [cycle.state for cycle in counted]
    decisions = [0 if index == 0 else cycle.d for index, cycle in enumerate(counted)]
    wrong_steps = pointer_errors(states, decisions)
    first_state = states[0] if states else None
    check(first_state == 0 and not wrong_steps,
          f"pointer starts at 0 and steps after dVBE cycles only; first state {first_state}, "
          f"{len(wrong_steps)} wrong steps" + (f", first after cycle {wrong_steps[0]}" if wrong_steps else ""))

    if None in states:
        check(False, "dVBE shares per state: a state could not be decoded")
    else:
        shares = dvbe_shares(states, decisions)
        check(shares_equal(shares), f"dVBE shares per state within one, found {shares}")

    mismatch = [index for index, (ours, model) in enumerate(zip(decisions, model_decisions)) if ours != model]
    check(len(decisions) == len(model_decisions) and not mismatch,
          f"bitstream equals the model's over {len(model_decisions)} cycles"
          + (f", first differs in cycle {mismatch[0]}" if mismatch else ""))

    count = cycles[end].count if finished else None
    check(count == model_count and cycles[end].done == 1, f"count {count} with done high, model {model_count}")

    marked = [index - end for index in range(first, min(end + 2, len(cycles))) if cycles[index].drdy != 0]
    check(finished and marked == [0], f"drdy high in exactly the cycle after the last counted one, found "
          f"{marked[:4]} from it")

    after = cycles[end:]
    if continued:
        check(finished and cycles[end].int_rst == 1, "the next conversion's reset cycle follows at once")
    else:
        holds = finished and len(after) > 1 and all(
            cycle.done == 1 and cycle.count == count and cycle.int_rst == 0 for cycle in after)
        check(holds, f"done and count hold for {len(after)} cycles after the end")
    return results


def output_rules(cycles):
    """Rules that hold in every logged cycle out of reset: count moves only with drdy, drdy lasts one cycle and
    comes with done, and done rises only with drdy. Returns (ok, reason) pairs."""
    moved, long_drdy, lone_drdy, early_done = [], [], [], []
    for before, cycle in zip(cycles, cycles[1:]):
        if before.rst_n != 1 or cycle.rst_n != 1:
            continue
        if cycle.count != before.count and cycle.drdy != 1:
            moved.append(cycle.time_ns)
        if cycle.drdy == 1 and before.drdy == 1:
            long_drdy.append(cycle.time_ns)
        if cycle.drdy == 1 and cycle.done != 1:
            lone_drdy.append(cycle.time_ns)
        if cycle.done == 1 and before.done == 0 and cycle.drdy != 1:
            early_done.append(cycle.time_ns)

    def where(times):
        return f", not at {times[0]:.0f} ns and {len(times) - 1} more" if times else ""

    return [(not moved, "count changes only with drdy" + where(moved)),
            (not long_drdy, "drdy high for one cycle at a time" + where(long_drdy)),
            (not lone_drdy, "drdy only with done high" + where(lone_drdy)),
            (not early_done, "done rises only with drdy" + where(early_done))]


def unknown_bits(text):
    """Bits of a sampled value that are neither 0 nor 1 (X, Z and the like)."""
    return sum(1 for bit in text if bit not in "01")


def append_result(path, record):
    with open(path, "a") as handle:
        handle.write(json.dumps(record) + "\n")


def read_results(path, tests):
    """Totals over the bench's tests: (checks, failure reasons, unknown outputs after reset).

    Every test named in tests must have left exactly one record, and the reset test its unknown_outputs.
    """
    if not os.path.exists(path):
        raise ResultsError(f"{path} is missing: the bench's tests did not run")
    records = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                record = json.loads(line)
            except json.JSONDecodeError as error:
                raise ResultsError(f"{path} line {number} is garbled: {error}") from error
            if not isinstance(record, dict) or not isinstance(record.get("test"), str):
                raise ResultsError(f"{path} line {number} names no test")
            if record["test"] in records:
                raise ResultsError(f"{path} holds test {record['test']} twice")
            checks, failures = record.get("checks"), record.get("failures")
            if (not isinstance(checks, int) or isinstance(checks, bool) or checks < 1
                    or not isinstance(failures, list) or len(failures) > checks
                    or not all(isinstance(reason, str) for reason in failures)):
                raise ResultsError(f"{path} line {number} has no valid checks and failures")
            records[record["test"]] = record
    missing = [test for test in tests if test not in records]
    if missing:
        raise ResultsError(f"{path} has no record of {', '.join(missing)}: the bench stopped early")
    extra = [test for test in records if test not in tests]
    if extra:
        raise ResultsError(f"{path} has records of unknown tests {', '.join(extra)}")
    unknown = [record["unknown_outputs"] for record in records.values() if "unknown_outputs" in record]
    if len(unknown) != 1 or not isinstance(unknown[0], int) or not 0 <= unknown[0] <= OUTPUT_BITS:
        raise ResultsError(f"{path} needs one unknown_outputs of 0 to {OUTPUT_BITS}, found {unknown}")
    checks = sum(records[test]["checks"] for test in tests)
    failures = [f"{test}: {reason}" for test in tests for reason in records[test]["failures"]]
    return checks, failures, unknown[0]
