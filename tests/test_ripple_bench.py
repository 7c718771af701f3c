"""The ripple bench's own arithmetic: where each run puts its supply edge, and how it builds its decks."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import ripple  # noqa: E402


def test_edge_delay_puts_the_edge_middle_x_before_p1():
    # p1 falls 101.024 ns into the 200 ns period; a rising edge's middle 1 ns before it starts 1.5 ns earlier
    assert ripple.edge_delay_s("rise10", 101.024e-9) == pytest.approx(99.524e-9, abs=1e-15)
    # a falling edge is the square wave's second edge, 100 ns after its delay
    assert ripple.edge_delay_s("fall10", 101.024e-9) == pytest.approx(199.524e-9, abs=1e-15)
    # wrapped into the period
    assert ripple.edge_delay_s("rise25", 1.0e-9) == pytest.approx(198.0e-9, abs=1e-15)
    assert ripple.edge_delay_s("fall750", 101.024e-9) == pytest.approx(125.524e-9, abs=1e-15)


def test_edge_delay_refuses_a_garbled_tag():
    for tag in ("quiet", "rise", "up10", "fall-5", "rise1.5"):
        with pytest.raises(ripple.BenchError):
            ripple.edge_delay_s(tag, 101.024e-9)


def test_inline_replaces_bench_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("let a = 1\n")
    (tmp_path / "outer.inc").write_text("echo one\n.include inner.inc\necho two\n")
    (tmp_path / "deck.sp").write_text("title\n.include outer.inc\n.include ../analog/cell.spice\n")
    assert ripple.inline(tmp_path / "deck.sp") == ["title", "echo one", "let a = 1", "echo two",
                                                   ".include ../analog/cell.spice"]


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text(".include missing.inc\n")
    with pytest.raises(OSError):
        ripple.inline(tmp_path / "deck.sp")


def test_circuit_takes_listed_cells_from_the_netlist_and_the_rest_from_schematics(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", "/kit")
    netlist = ".subckt pintherm_frontend vddf VSS vbp vbpc steer0 steer1 steer2 steer3 e1 e2\n.ends\n"
    lines = ripple.circuit(netlist)
    text = "\n".join(lines)
    assert ".subckt pintherm_frontend" not in text
    for cell in ("pintherm_bias", "pintherm_sampler", "pintherm_ota", "pintherm_comparator", "pintherm_clockgen",
                 "pintherm_integrator"):
        assert f".subckt {cell} " in text.lower()
    assert ".include ../analog" not in text
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines


def test_every_run_reads_its_own_figures():
    with pytest.raises(ripple.measure.MeasureError):
        ripple.figures_of("dvbe_rise10_mv = 22.3\n", ["dvbe_rise10_mv", "output_rise10_mv"])
    assert ripple.figures_of("output_rise10_mv = 110.07\n", ["output_rise10_mv"]) == {"output_rise10_mv": 110.07}


def test_main_refuses_an_unknown_argument():
    with pytest.raises(ripple.BenchError):
        ripple.main(["ripple.py", "far"])


def fake_runs(monkeypatch, tmp_path, drop=None):
    """Point the bench at empty signoff files and answer each deck with a log as ngspice would print it: every
    edge run's dVBE 0.1 % above the quiet run's 100 mV, the rise10 run's output 0.3 % above it."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("PDK_ROOT", "/kit")
    ran = []

    def answer(deck, folder):
        tag = folder.name
        ran.append(tag)
        if tag == "p1_phase":
            return "p1_phase_s = 1.01e-07\n"
        edge = 100.0 if tag == "quiet" else 100.1
        output = 100.3 if tag == "rise10" else edge
        lines = [f"dvbe_{tag}_mv = {edge}", f"emitters_{tag}_mv = {edge}", f"output_{tag}_mv = {output}"]
        if tag == "quiet":
            lines.append("islope_pct_per_v = 1.5")
        return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"

    monkeypatch.setattr(ripple, "run", answer)
    return ran


def test_main_runs_every_phase_and_prints_the_worst(monkeypatch, tmp_path, capsys):
    ran = fake_runs(monkeypatch, tmp_path)
    assert ripple.main(["ripple.py"]) == 0
    assert ran[0] == "p1_phase"
    assert sorted(ran[1:]) == sorted(("quiet",) + ripple.measure.RIPPLE_TAGS)
    figures = ripple.measure.read_figures(capsys.readouterr().out)
    assert figures["shift_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["bank_shift_pct"] == pytest.approx(0.1, abs=1e-6)
    assert figures["islope_pct_per_v"] == pytest.approx(1.5)


def test_main_near_runs_only_the_near_phases(monkeypatch, tmp_path, capsys):
    ran = fake_runs(monkeypatch, tmp_path)
    assert ripple.main(["ripple.py", "near"]) == 0
    assert sorted(ran[1:]) == sorted(("quiet",) + ripple.measure.RIPPLE_NEAR)
    assert "far_shift_pct" not in capsys.readouterr().out


def test_main_fails_when_a_run_leaves_out_a_figure(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, drop="output_fall15")
    with pytest.raises(ripple.measure.MeasureError):
        ripple.main(["ripple.py"])
