import json
import os
import sys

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

def controller_log(decisions, count=None, force0_at=1, extra_reset=False):
    """Cycles of an ideal controller: idle, reset, counted cycles with the given d, done and five more."""
    cycles = [Cycle(0.0, 1, 0, 0, 1, 5, 0b0001, 0, d=0, state=0)]
    cycles.append(Cycle(1.0, 1, 1, 0, 0, 0, 0b0001, 0, d=1, state=0))
    state = 0
    total = 0
    for index, d in enumerate(decisions):
        cycles.append(Cycle(2.0 + index, 1, int(extra_reset and index == 3), int(index + 1 == force0_at), 0, total,
                            ctrl_checks.steer_of(state), state // 4, d=d, state=state))
        if index > 0:
            total += d
        if d == 0 or index == 0:
            state = (state + 1) % 8
    final = total if count is None else count
    for index in range(6):
        cycles.append(Cycle(100.0 + index, 1, 0, 0, 1, final, ctrl_checks.steer_of(state), state // 4, d=0,
                            state=state))
    return cycles, total


DECISIONS = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 1, 0]


def test_conversion_of_an_ideal_controller_passes():
    cycles, total = controller_log(DECISIONS)
    results = ctrl_checks.check_conversion(cycles, len(DECISIONS), total, DECISIONS)
    assert all(ok for ok, _ in results), [reason for ok, reason in results if not ok]
    assert total == sum(DECISIONS[1:])


def test_conversion_catches_count_force0_and_length():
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
    no_run = [cycle for cycle in cycles if cycle.int_rst == 0]
    assert len(failed(ctrl_checks.check_conversion(no_run, len(DECISIONS), total, DECISIONS))) >= 8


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
