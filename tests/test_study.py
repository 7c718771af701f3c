import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "study"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ideal_switches  # noqa: E402
import injection  # noqa: E402
import leak_paths  # noqa: E402
import plot_ripple_frequency  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def frequency_run(values):
    figures = {"dvbe_quiet_mv": 20.0}
    for tag, phases in values.items():
        for phase, value in enumerate(phases):
            figures[f"dvbe_f{tag}_phase{phase}_mv"] = value
    return figures


def test_frequency_shifts_known_answer_and_order():
    figures = frequency_run({"5meg": [20.0] * 7 + [20.01], "500k": [19.98] + [20.0] * 7})
    rows = plot_ripple_frequency.frequency_shifts(figures, [5e6, 5e5])
    assert [frequency for frequency, _ in rows] == [5e5, 5e6]
    assert rows[0][1] == pytest.approx(0.1)
    assert rows[1][1] == pytest.approx(0.05)


def test_frequency_shifts_refuse_missing_frequency_or_phase():
    with pytest.raises(MeasureError):
        plot_ripple_frequency.frequency_shifts(frequency_run({"5meg": [20.0] * 7}), [5e6])
    with pytest.raises(MeasureError):
        plot_ripple_frequency.frequency_shifts(frequency_run({"5meg": [20.0] * 8}), [1e6, 5e6])
    with pytest.raises(MeasureError):
        plot_ripple_frequency.frequency_shifts(frequency_run({"5meg": [20.0] * 8, "1meg": [20.0] * 8}), [5e6])
    with pytest.raises(MeasureError):
        plot_ripple_frequency.frequency_shifts({"dvbe_f5meg_phase0_mv": 20.0}, [5e6])


def frequency_folder(folder, runs):
    for name, lines in runs.items():
        (folder / name).mkdir()
        (folder / name / "run.log").write_text("counted_cycles = 15\n" + "".join(line + "\n" for line in lines))


def test_frequency_runs_are_read_from_every_folder(tmp_path):
    phases = [f"dvbe_f1meg_phase{phase}_mv = 20.00{phase}" for phase in range(8)]
    frequency_folder(tmp_path, {"tt_ripple_frequency_0.0": ["dvbe_quiet_mv = 20.0"], "tt_ripple_frequency_1meg": phases})
    figures = plot_ripple_frequency.read_runs(str(tmp_path))
    rows = plot_ripple_frequency.frequency_shifts(figures, [plot_ripple_frequency.hertz("1meg")])
    assert rows == [(1e6, pytest.approx(0.035))]
    with pytest.raises(MeasureError):
        plot_ripple_frequency.frequency_shifts(figures, [plot_ripple_frequency.hertz(word) for word in ("1meg", "2meg")])


def test_frequency_runs_refuse_garbled_or_repeated_values(tmp_path):
    with pytest.raises(MeasureError):
        plot_ripple_frequency.read_runs(str(tmp_path))
    frequency_folder(tmp_path, {"a": ["dvbe_quiet_mv = 20.0", "dvbe_f1meg_phase3_mv = 20.0.1"]})
    with pytest.raises(MeasureError):
        plot_ripple_frequency.read_runs(str(tmp_path))
    (tmp_path / "a" / "run.log").write_text("dvbe_quiet_mv = 20.0\n")
    frequency_folder(tmp_path, {"b": ["dvbe_quiet_mv = 20.0"]})
    with pytest.raises(MeasureError):
        plot_ripple_frequency.read_runs(str(tmp_path))
    with pytest.raises(MeasureError):
        plot_ripple_frequency.hertz("1MHz")


def test_injection_is_drawn_less_ideal():
    rows = injection.injection_rows({"tt": (0.20, -0.05), "ff_hot": (0.04, 0.1)},
                                    {"tt": (0.25, -0.04), "ff_hot": (0.12, 0.1)})
    assert rows[0][0] == "tt" and rows[0][3] == pytest.approx(-0.05)
    assert rows[1][3] == pytest.approx(-0.08)
    with pytest.raises(MeasureError):
        injection.injection_rows({"tt": (0.2, 0.0)}, {})


def test_injection_refuses_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        injection.step_errors(str(tmp_path), "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("step_err_v_pct = 0.1\n")
    with pytest.raises(MeasureError):
        injection.step_errors(str(tmp_path), "tt")


def test_ideal_bank_replaces_exactly_the_four_gates():
    with open(os.path.join(ROOT, "analog", "pintherm_sampler.spice")) as handle:
        text = ideal_switches.ideal_sampler(handle.read(), "bank")
    switches = [line.split() for line in text.splitlines() if line.startswith("S")]
    assert sorted(words[0] for words in switches) == ["Ssa_hi", "Ssa_lo", "Ssx_hi", "Ssx_lo"]
    assert ["Ssa_hi", "bot_hi", "e2", "da", "VSS", "study_switch"] in switches
    assert "Xsa_hi_p" not in text and "Xsa_a_n" in text and "Xta_n" in text
    assert ".subckt pintherm_sampler_ideal_bank " in text
    with pytest.raises(ideal_switches.IdealSwitchError):
        ideal_switches.ideal_sampler(text, "bank")


def test_ideal_plate_switches_close_on_p2():
    with open(os.path.join(ROOT, "analog", "pintherm_sampler.spice")) as handle:
        text = ideal_switches.ideal_sampler(handle.read(), "plate")
    switches = [line.split() for line in text.splitlines() if line.startswith("S")]
    assert sorted(words[:5] for words in switches) == [["Stn", "in", "xn", "p2", "VSS"], ["Stp", "ip", "xp", "p2", "VSS"]]
    assert "Xrp_n" in text and "Xtp_p" not in text


def test_ideal_bank_deck_uses_the_ideal_integrator():
    with open(os.path.join(ROOT, "benches", "integrator.sp")) as handle:
        deck = ideal_switches.ideal_deck(handle.read(), "bank")
    assert "pintherm_integrator.spice" not in deck
    assert any(line.startswith("Xint ") and line.endswith("pintherm_integrator_ideal_bank")
               for line in deck.splitlines())


def leak_run(folder, bench, corner, slope, offset):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"leak_slope_pct = {slope}\nleak_offset_uv = {offset}\n")


def test_leak_paths_known_rows_and_missing_run(tmp_path):
    leak_run(tmp_path, "integrator", "ff_hot", -0.126, -107.5)
    leak_run(tmp_path, "integrator_ideal_plate", "ff_hot", 0.002, -107.0)
    leak_run(tmp_path, "integrator", "ss_hot", -0.123, -6.0)
    leak_run(tmp_path, "integrator_ideal_plate", "ss_hot", -0.039, 71.7)
    rows = leak_paths.leak_rows(str(tmp_path), ["plate"], ["ff_hot", "ss_hot"])
    assert rows[0] == ("ff_hot", "drawn", -0.126, -107.5)
    assert rows[1] == ("ff_hot", "plate", 0.002, -107.0)
    assert rows[3][1:3] == ("plate", -0.039)
    with pytest.raises(MeasureError):
        leak_paths.leak_rows(str(tmp_path), ["plate", "reset"], ["ff_hot"])
    (tmp_path / "integrator" / "ss_hot" / "run.log").write_text("leak_slope_pct = -0.1.2\n")
    with pytest.raises(MeasureError):
        leak_paths.leak_rows(str(tmp_path), ["plate"], ["ss_hot"])
