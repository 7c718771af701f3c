import json
import os
import sys
from dataclasses import replace

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cocotb"))
import ctrl_checks  # noqa: E402
import run_controller  # noqa: E402
from ctrl_checks import Cycle, ResultsError  # noqa: E402


# DEM state from steer and swap

def test_decode_known_states():
    assert ctrl_checks.decode_state(0b0001, 0) == 0
    assert ctrl_checks.decode_state(0b1000, 0) == 3
    assert ctrl_checks.decode_state(0b1110, 1) == 4
    assert ctrl_checks.decode_state(0b0111, 1) == 7
    for state in range(8):
        assert ctrl_checks.decode_state(ctrl_checks.steer_of(state), state // 4) == state


def test_decode_refuses_steer_that_disagrees_with_swap():
    assert ctrl_checks.decode_state(0b0001, 1) is None
    assert ctrl_checks.decode_state(0b1110, 0) is None
    assert ctrl_checks.decode_state(0b0011, 0) is None
    assert ctrl_checks.decode_state(0b0000, 0) is None
    assert ctrl_checks.decode_state(0b1111, 1) is None


@pytest.mark.parametrize("steer, swap", [(16, 0), (-1, 0), ("0001", 0), (None, 0), (1, 2), (1, None)])
def test_decode_garbled_sample_fails(steer, swap):
    with pytest.raises(ValueError):
        ctrl_checks.decode_state(steer, swap)


# dVBE shares and the pointer rule

def test_shares_count_dvbe_cycles_only():
    assert ctrl_checks.dvbe_shares([0, 1, 1, 2, 2], [0, 1, 0, 0, 1]) == [1, 1, 1, 0, 0, 0, 0, 0]


def test_shares_within_one_in_both_orders():
    assert ctrl_checks.shares_equal([9, 8, 8, 8, 8, 8, 8, 8])
    assert ctrl_checks.shares_equal([8, 8, 8, 8, 8, 8, 8, 9])
    assert not ctrl_checks.shares_equal([10, 8, 8, 8, 8, 8, 8, 8])
    assert not ctrl_checks.shares_equal([8, 8, 8, 8, 8, 8, 8, 10])


def test_shares_refuse_garbled_counts():
    with pytest.raises(ValueError):
        ctrl_checks.shares_equal([8] * 7)
    with pytest.raises(ValueError):
        ctrl_checks.shares_equal([8] * 7 + [None])
    with pytest.raises(ValueError):
        ctrl_checks.dvbe_shares([0, 9], [0, 0])


def test_pointer_steps_after_dvbe_cycles_only():
    assert ctrl_checks.pointer_errors([0, 1, 1, 2, 3], [0, 1, 0, 0, 1]) == []
    assert ctrl_checks.pointer_errors([7, 0], [0, 1]) == []
    # stepping after a VBE cycle, and standing after a dVBE cycle
    assert ctrl_checks.pointer_errors([0, 1, 2], [0, 1, 0]) == [1]
    assert ctrl_checks.pointer_errors([0, 0, 0], [0, 1, 0]) == [0]
    assert ctrl_checks.pointer_errors([0, None], [0, 0]) == [0]


# one conversion's checks on a logged run

def controller_log(decisions, count=None, force0_at=1, extra_reset=False, drdy_cycles=1, continued=False):
    """Cycles of an ideal controller: idle, reset, counted cycles with the given d, the end with drdy and done,
    and five more, or with continued the next conversion's reset cycle at the end."""
    cycles = [Cycle(0.0, 1, 0, 0, 1, 5, 0b0001, 0, pwr=1, drdy=0, d=0, state=0)]
    cycles.append(Cycle(1.0, 1, 1, 0, 0, 5, 0b0001, 0, pwr=1, drdy=0, d=1, state=0))
    state = 0
    total = 0
    for index, d in enumerate(decisions):
        cycles.append(Cycle(2.0 + index, 1, int(extra_reset and index == 3), int(index + 1 == force0_at), 0, 5,
                            ctrl_checks.steer_of(state), state // 4, pwr=1, drdy=0, d=d, state=state))
        if index > 0:
            total += d
        if d == 0 or index == 0:
            state = (state + 1) % 8
    final = total if count is None else count
    for index in range(6):
        if continued and index == 0:
            state = 0
        cycles.append(Cycle(100.0 + index, 1, int(continued and index == 0), 0, 1, final,
                            ctrl_checks.steer_of(state), state // 4, pwr=1, drdy=int(index < drdy_cycles), d=0,
                            state=state))
    if continued:
        del cycles[-4:]
    return cycles, total


DECISIONS = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 1, 0]


def test_conversion_of_an_ideal_controller_passes():
    cycles, total = controller_log(DECISIONS)
    results = ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS)
    assert all(ok for ok, _ in results), [reason for ok, reason in results if not ok]
    assert all(ok for ok, _ in ctrl_checks.output_rules(cycles))
    assert total == sum(DECISIONS[1:])


def test_continued_conversion_of_an_ideal_controller_passes():
    cycles, total = controller_log(DECISIONS, continued=True)
    results = ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS, continued=True)
    assert all(ok for ok, _ in results), [reason for ok, reason in results if not ok]
    # the same log read as a one-shot conversion has a reset cycle where done and the count must hold
    one_shot = ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS)
    assert [reason for ok, reason in one_shot if not ok] == [
        f"done and count hold for {len(cycles) - len(DECISIONS) - 2} cycles after the end"]


def test_conversion_catches_count_force0_length_and_drdy():
    cycles, total = controller_log(DECISIONS)
    reference = len(ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS))

    def failed(results):
        assert len(results) == reference
        return [reason for ok, reason in results if not ok]

    wrong_count, _ = controller_log(DECISIONS, count=total + 1)
    assert any("count" in reason for reason in failed(
        ctrl_checks.check_conversion(wrong_count, len(DECISIONS), total, DECISIONS)))
    late_force0, _ = controller_log(DECISIONS, force0_at=2)
    assert any("force0" in reason for reason in failed(
        ctrl_checks.check_conversion(late_force0, len(DECISIONS), total, DECISIONS)))
    assert any("counted cycles" in reason for reason in failed(
        ctrl_checks.check_conversion(cycles, len(DECISIONS) + 1, total, DECISIONS + [0])))
    two_resets, _ = controller_log(DECISIONS, extra_reset=True)
    assert failed(ctrl_checks.check_conversion(two_resets, len(DECISIONS), total, DECISIONS))
    long_drdy, _ = controller_log(DECISIONS, drdy_cycles=2)
    assert any("drdy" in reason for reason in failed(
        ctrl_checks.check_conversion(long_drdy, len(DECISIONS), total, DECISIONS)))
    no_run = [cycle for cycle in cycles if cycle.int_rst == 0]
    assert len(failed(ctrl_checks.check_conversion(no_run, len(DECISIONS), total, DECISIONS))) >= 8


def test_continued_conversion_needs_the_next_reset():
    cycles, total = controller_log(DECISIONS)
    results = ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS, continued=True)
    assert [reason for ok, reason in results if not ok] == ["the next conversion's reset cycle follows at once"]


# rules on every cycle

def rule_failures(cycles):
    return [reason for ok, reason in ctrl_checks.output_rules(cycles) if not ok]


def test_output_rules_catch_each_slip():
    cycles, _ = controller_log(DECISIONS)
    assert rule_failures(cycles) == []
    moved = [replace(cycle) for cycle in cycles]
    moved[5].count = 9
    assert any(reason.startswith("count changes only with drdy") for reason in rule_failures(moved))
    long_drdy, _ = controller_log(DECISIONS, drdy_cycles=2)
    assert any(reason.startswith("drdy high for one cycle") for reason in rule_failures(long_drdy))
    lone = [replace(cycle) for cycle in cycles]
    lone[3].drdy = 1
    assert any(reason.startswith("drdy only with done high") for reason in rule_failures(lone))
    early = [replace(cycle) for cycle in cycles]
    end = next(index for index, cycle in enumerate(cycles) if cycle.drdy == 1)
    early[end - 1].done = 1
    assert any(reason.startswith("done rises only with drdy") for reason in rule_failures(early))


def test_output_rules_skip_reset():
    cycles, _ = controller_log(DECISIONS)
    reset = [replace(cycle) for cycle in cycles]
    reset[3].rst_n = 0
    reset[3].count = 0
    reset[4].rst_n = 0
    reset[4].count = 0
    assert rule_failures(reset) == []


# the results file

TESTS = ("reset", "conversions")


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return str(path)


def test_results_add_up(tmp_path):
    path = write_lines(tmp_path / "results.jsonl", [
        json.dumps({"test": "reset", "checks": 5, "failures": [], "unknown_outputs": 2}),
        json.dumps({"test": "conversions", "checks": 60, "failures": ["27 C: count 3, model 4"]}),
    ])
    assert ctrl_checks.read_results(path, TESTS) == (65, ["conversions: 27 C: count 3, model 4"], 2)


@pytest.mark.parametrize("lines", [
    [],
    ['{"test": "reset", "checks": 5, "failures": [], "unknown_outputs": 0}'],
    ['{"test": "reset", "checks": 5, "failures": [], "unknown_outputs": 0}', '{"test": "conversions", "checks"'],
    ['{"test": "reset", "checks": 5, "failures": []}', '{"test": "conversions", "checks": 9, "failures": []}'],
    ['{"test": "reset", "checks": 5, "failures": [], "unknown_outputs": "x"}',
     '{"test": "conversions", "checks": 9, "failures": []}'],
    ['{"test": "reset", "checks": 0, "failures": [], "unknown_outputs": 0}',
     '{"test": "conversions", "checks": 9, "failures": []}'],
    ['{"test": "reset", "checks": 5, "failures": [], "unknown_outputs": 0}',
     '{"test": "conversions", "checks": 9, "failures": []}', '{"test": "conversions", "checks": 9, "failures": []}'],
])
def test_incomplete_or_garbled_results_fail(tmp_path, lines):
    with pytest.raises(ResultsError):
        ctrl_checks.read_results(write_lines(tmp_path / "results.jsonl", lines), TESTS)


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultsError):
        ctrl_checks.read_results(str(tmp_path / "absent.jsonl"), TESTS)


def test_unknown_bits():
    assert ctrl_checks.unknown_bits("0101") == 0
    assert ctrl_checks.unknown_bits("0X1Z") == 2
    assert ctrl_checks.unknown_bits("xzXZ") == 4


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run_controller.main() == 1
    assert "failures" not in capsys.readouterr().out
