import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import integrator, noise  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.ngspice import read_figures, run_deck, temperature_tag  # noqa: E402

HEADER = ["* ss_cold", ".include /corner/header.spice", ".include /corner/cells.spice"]
LEVELS = {-40: (0.7849, 0.8073), 27: (0.6602, 0.6890), 125: (0.4652, 0.5035)}
BOLTZMANN = 1.380649e-23

INTEGRATOR_LOG = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Warning: Dynamic gmin stepping failed
step_dvbe_m40 = -1.113456e-01
drift_hold_m40 = 5.580000e-05
step_vbe_m40 = 1.961666e-01
drift_vbe_m40 = 1.180000e-05
level_m40 = -1.113460e-01
level_vbe_m40 = 8.487640e-02
reset_m40 = 1.200000e-08
step_dvbe_27 = -1.435361e-01
drift_hold_27 = 5.040000e-05
step_vbe_27 = 1.650206e-01
drift_vbe_27 = 5.040000e-05
level_27 = -1.435360e-01
level_vbe_27 = 2.153500e-02
reset_27 = 1.400000e-08
step_dvbe_125 = -1.909013e-01
drift_hold_125 = -4.200000e-06
step_vbe_125 = 1.163005e-01
drift_vbe_125 = -2.100000e-05
level_125 = -1.909010e-01
level_vbe_125 = -7.460470e-02
reset_125 = 1.100000e-08
"""

NOISE_LOG = """\
e_lo_27 = 6.602482e-01
e_hi_27 = 6.890102e-01
r_hi_27 = 1.883000e+03
c_hi_27 = 8.763000e-13
r_lo_27 = 1.752000e+03
c_lo_27 = 8.760000e-13
r_a_27 = 1.654000e+03
c_a_27 = 4.940000e-14
dvbe_noise_27 = 9.034000e-05
vbe_noise_27 = 4.027800e-04
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit folder that holds only the buffer that the integrator deck copies."""
    cells = tmp_path / "kit" / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text(
        ".subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X\n.ends\n"
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n"
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    )
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    """Put an ngspice on PATH that prints output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{output}LOG\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def level_at(source, time_ns):
    """Value (0 or 1) of a phase source line at time_ns, from its pwl()."""
    words = re.search(r"pwl\((.*)\)", source).group(1).split()
    points = [(float(time.rstrip("n")), 1.0 if value == "{vdd}" else float(value)) for time, value in zip(words[::2], words[1::2])]
    value = points[0][1]
    for time, level in points:
        if time <= time_ns:
            value = level
    return value


# Parsers

def test_integrator_parser_known_log():
    results = integrator.parse_integrator(INTEGRATOR_LOG, LEVELS)
    assert set(results) == {-40, 27, 125}
    assert results[27]["step_dvbe_v"] == pytest.approx(-0.1435361)
    assert results[27]["step_vbe_v"] == pytest.approx(0.1650206)
    assert results[27]["ideal_dvbe_v"] == pytest.approx(-20 * 0.0288 / 4)
    assert results[27]["ideal_vbe_v"] == pytest.approx(0.6602 / 4)
    assert results[27]["hold_level_v"] == pytest.approx(-0.143536 + 5.04e-5)
    # equal drifts at both levels: a constant drift and no leak
    assert results[27]["leak"] == pytest.approx(0.0, abs=1e-12)
    assert results[27]["drift_v"] == pytest.approx(5.04e-5)
    # at -40 C the drift falls by 44 uV over 196 mV of output: leak 2.25e-4 towards zero, and 30.6 uV of drift
    assert results[-40]["leak"] == pytest.approx(44.0e-6 / 0.19622, rel=1e-4)
    assert results[-40]["drift_v"] == pytest.approx(5.58e-5 - 2.2424e-4 * 0.111346, rel=1e-3)
    # at 125 C both holds move down, less so further from zero: a leak towards zero and a negative drift
    assert results[125]["leak"] == pytest.approx(16.8e-6 / 0.1162963, rel=1e-4)
    assert results[125]["drift_v"] == pytest.approx(-4.2e-6 - 1.44458e-4 * 0.190901, rel=1e-3)


def test_split_drift_known_answers_in_both_orders():
    # drift - leak * level with leak 1e-3 and drift 20 uV
    def hold(level):
        return 20e-6 - 1e-3 * level

    for a, b in ((-0.15, 0.05), (0.05, -0.15)):
        leak, drift = integrator.split_drift(a, hold(a), b, hold(b))
        assert leak == pytest.approx(1e-3)
        assert drift == pytest.approx(20e-6)
    with pytest.raises(ModelError):
        integrator.split_drift(0.1, 1e-5, 0.1005, 2e-5)


@pytest.mark.parametrize("change", [
    ("step_vbe_27 = 1.650206e-01\n", ""),
    ("step_vbe_27 = 1.650206e-01", "step_vbe_27 = nan"),
    ("level_27 = -1.435360e-01", "level_27 = failed"),
    ("drift_hold_125 = -4.200000e-06", "drift_hold_125 = -4.2.0e-06"),
    ("drift_vbe_27 = 5.040000e-05\n", ""),
    ("level_vbe_m40 = 8.487640e-02", "level_vbe_m40 = -1.113460e-01"),
    ("level_m40 = -1.113460e-01", "level_m40 = 0.000000e+00"),
])
def test_integrator_parser_rejects_missing_or_garbled(change):
    with pytest.raises(ModelError):
        integrator.parse_integrator(INTEGRATOR_LOG.replace(*change), LEVELS)


def test_integrator_parser_needs_every_temperature():
    with pytest.raises(ModelError):
        integrator.parse_integrator(INTEGRATOR_LOG, {**LEVELS, 85: (0.55, 0.58)})


def test_noise_parser_known_log():
    result = noise.parse_noise(NOISE_LOG, [27])[27]
    assert result["dvbe_noise_v"] == pytest.approx(90.34e-6)
    assert result["vbe_noise_v"] == pytest.approx(402.78e-6)
    assert result["c_a_f"] == pytest.approx(49.4e-15)
    assert result["r_hi_ohm"] == pytest.approx(1883)


@pytest.mark.parametrize("change", [
    ("vbe_noise_27 = 4.027800e-04\n", ""),
    ("dvbe_noise_27 = 9.034000e-05", "dvbe_noise_27 = -9.034000e-05"),
    ("c_a_27 = 4.940000e-14", "c_a_27 = nan"),
    ("r_lo_27 = 1.752000e+03", "r_lo_27 = -1.#IND"),
])
def test_noise_parser_rejects_missing_or_garbled(change):
    with pytest.raises(ModelError):
        noise.parse_noise(NOISE_LOG.replace(*change), [27])


def test_figure_lines_last_value_wins():
    figures = read_figures("x = 1\nnoise = 2 3\nx = 4.5e-3\n")
    assert figures == {"x": "4.5e-3"}


def test_temperature_tags():
    assert temperature_tag(-40) == "m40"
    assert temperature_tag(125) == "125"
    with pytest.raises(ModelError):
        temperature_tag(12.5)


# Deck text

def test_integrator_deck_runs_each_temperature_once(kit):
    deck = integrator.integrator_deck(HEADER, LEVELS)
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and lines[1:3] == HEADER[1:]
    assert [line for line in lines if line.startswith("option temp=")] == [f"option temp={temp}" for temp in LEVELS]
    assert sum(line.startswith("tran ") for line in lines) == len(LEVELS)
    assert "alter ve1 dc=0.7849" in lines and "alter ve2 dc=0.8073" in lines
    assert "@m" not in deck.lower()
    assert deck.count(".subckt pintherm_integrator") == 1
    assert not re.search(r"(?im)^\.include .*pintherm_(ota|sampler)", deck)
    assert ".subckt sky130_fd_sc_hd__buf_2" in deck and "and2_1" not in deck
    assert ".option num_threads=1 klu method=gear" in lines and "set num_threads=1" in lines
    assert lines[-1] == ".end"


def test_integrator_phases():
    sources = {line.split()[0]: line for line in integrator.phase_sources(integrator.PLAN)}
    assert integrator.PLAN == ["reset"] * 3 + ["reset_vbe", "hold", "dvbe", "hold", "vbe", "hold"]

    def during(name, index, offset):
        return level_at(sources[name], index * 1000 + offset)

    # transfers in p2 of their own cycle only
    assert [during("Vp2a", index, 700) for index in range(3, 9)] == [0, 0, 1, 0, 0, 0]
    assert [during("Vp2v", index, 700) for index in range(3, 9)] == [1, 0, 0, 0, 1, 0]
    # the hold cycles sample nothing, every other cycle samples in p1
    assert [during("Vp1d", index, 300) for index in range(9)] == [1, 1, 1, 1, 0, 1, 0, 1, 0]
    assert [during("Vp1d", index, 700) for index in range(9)] == [0] * 9
    # the decision is settled before phi1d and held through each hold cycle
    assert [during("Vdl", index, 60) for index in range(9)] == [0, 0, 0, 1, 1, 0, 0, 1, 1]
    # the reset is released in the hold cycle before the dVBE cycle
    assert during("Vrst", 4, 1) == 1 and during("Vrst", 4, 4) == 0
    # bottom-plate order: the top plate opens first, and each transfer closes after p2
    assert integrator.P1_OFF < integrator.P1D_OFF < integrator.P2_ON < integrator.P2X_ON
    assert integrator.P2_OFF < integrator.P2X_OFF
    assert integrator.CYCLE_NS + integrator.READ_NS < integrator.P2_OFF


def test_noise_deck_has_two_noise_runs_per_temperature_and_no_klu():
    deck = noise.noise_deck(HEADER, [-40, 27, 125])
    lines = deck.splitlines()
    assert lines[1:3] == HEADER[1:]
    assert [line for line in lines if line.startswith("option temp=")] == ["option temp=-40", "option temp=27", "option temp=125"]
    assert sum(line.startswith("noise ") for line in lines) == 6
    assert sum(line.startswith("ac ") for line in lines) == 6
    assert "klu" not in deck.lower()
    assert "@m" not in deck.lower()
    assert ".option num_threads=1" in lines and "set num_threads=1" in lines


@pytest.mark.parametrize("header", [
    [".include header.spice", ".include cells.spice"],
    ["* title", ".include cells.spice", "Vdd vdd 0 1.8"],
    [],
])
def test_decks_need_a_header_with_title_and_cells(kit, header):
    with pytest.raises(ModelError):
        integrator.integrator_deck(header, LEVELS)
    with pytest.raises(ModelError):
        noise.noise_deck(header, [27])


@pytest.mark.parametrize("levels", [{27: (0.689, 0.660)}, {27: (0.66,)}, {27: ("a", 0.7)}, {}])
def test_integrator_deck_rejects_bad_levels(kit, levels):
    with pytest.raises(ModelError):
        integrator.integrator_deck(HEADER, levels)


def test_integrator_deck_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError):
        integrator.integrator_deck(HEADER, LEVELS)


# Running ngspice, with a stand-in that prints a known log

def test_measure_integrator_reads_its_run(tmp_path, monkeypatch, kit):
    fake_ngspice(tmp_path, monkeypatch, INTEGRATOR_LOG)
    results = integrator.measure_integrator(HEADER, LEVELS, tmp_path / "run")
    assert results[-40]["step_dvbe_v"] == pytest.approx(-0.1113456)
    assert (tmp_path / "run" / "integrator.sp").is_file()
    assert float((tmp_path / "run" / "integrator.cpu").read_text()) >= 0


@pytest.mark.parametrize("output, code", [
    (INTEGRATOR_LOG, 1),
    (INTEGRATOR_LOG + "Error: unknown subckt: xint\n", 0),
    (INTEGRATOR_LOG + "doAnalyses: TRAN:  Timestep too small; time = 4.5e-06\n", 0),
    (INTEGRATOR_LOG + " meas tran out_hold find vd at=6.001e-06 failed!\n", 0),
    ("", 0),
])
def test_measure_integrator_fails_on_a_bad_run(tmp_path, monkeypatch, kit, output, code):
    fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(ModelError):
        integrator.measure_integrator(HEADER, LEVELS, tmp_path / "run")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError):
        run_deck("* empty\n.end\n", tmp_path / "run", "empty")


# ngspice and the kit's typical models

def test_network_fit_known_answer(tmp_path):
    """A 3 kohm, 50 fF branch beside 10 fF and 1 Gohm on the port, hold phase as the branch opened."""
    deck = [
        "* fit", "Vport_t p 0 dc 0.6 ac 1", "Cwire p 0 10f", "Rleak p 0 1g", "Rbranch p m 3k", "Cbranch m 0 50f",
        ".control", "ac lin 1 10meg 10meg", *noise._keep("t"), "alter rbranch = 1e15", "ac lin 1 10meg 10meg",
        *noise._fit("t", "x"), ".endc", ".end",
    ]
    text, _ = run_deck("\n".join(deck) + "\n", tmp_path, "fit")
    figures = read_figures(text)
    assert float(figures["r_t_x"]) == pytest.approx(3e3, rel=0.01)
    assert float(figures["c_t_x"]) == pytest.approx(50e-15, rel=0.002)


@pytest.fixture(scope="module")
def typical_header(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "analog" / f"pintherm_{name}.spice").read_text() for name in ("bias", "frontend", "sampler", "ota")))
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return ["* tt, schematics", f".lib {library} tt", ".param vdd=1.8", ".temp 27", f".include {cells}"]


def test_integrator_steps_follow_the_sign_convention(tmp_path, typical_header):
    e_lo, e_hi = LEVELS[27]
    result = integrator.measure_integrator(typical_header, {27: (e_lo, e_hi)}, tmp_path)[27]
    assert result["step_dvbe_v"] == pytest.approx(-20 * (e_hi - e_lo) / 4, rel=0.01)
    assert result["step_vbe_v"] == pytest.approx(e_lo / 4, rel=0.005)
    assert result["level_v"] == pytest.approx(result["step_dvbe_v"], abs=1e-4)
    assert abs(result["leak"]) < 2e-3
    assert abs(result["drift_v"]) < 1e-3


def test_vbe_noise_is_about_twice_ktc_of_a_unit(tmp_path, typical_header):
    result = noise.measure_noise(typical_header, [27], tmp_path)[27]
    ktc = BOLTZMANN * 300.15 / result["c_a_f"]
    # unit B alone gives kT/C, and unit A kT/C and a little of the front end's noise
    assert 1.6 < result["vbe_noise_v"] ** 2 / ktc < 2.3
    bank_ktc = BOLTZMANN * 300.15 / result["c_hi_f"]
    assert 1.4 < result["dvbe_noise_v"] ** 2 / bank_ktc < 2.3
    assert result["c_a_f"] == pytest.approx(result["c_hi_f"] / 20, rel=0.2)
    assert result["e_hi_v"] - result["e_lo_v"] == pytest.approx(0.0288, rel=0.05)


def test_a_tolerated_warning_does_not_void_a_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: singular matrix:  check node x\nvalue = 1\n")
    with pytest.raises(ModelError):
        run_deck("* deck\n.end\n", tmp_path / "strict", "run")
    tolerated = re.compile(r"^\s*warning: singular matrix", re.I)
    text, _ = run_deck("* deck\n.end\n", tmp_path / "tolerant", "run", tolerated)
    assert "value = 1" in text
    # a line that the pattern does not match still voids the run
    fake_ngspice(tmp_path, monkeypatch, "Warning: singular matrix:  check node x\nError: no such vector v\n")
    with pytest.raises(ModelError):
        run_deck("* deck\n.end\n", tmp_path / "other", "run", tolerated)


def test_each_run_counts_only_its_own_cpu(tmp_path, monkeypatch):
    """Two runs side by side from threads: a stand-in that spins for about 0.6 s of CPU and one that sleeps."""
    from concurrent.futures import ThreadPoolExecutor
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q spin \"$2\"; then\n"
                      "  end=$(($(date +%s%N) + 600000000)); while [ $(date +%s%N) -lt $end ]; do :; done\n"
                      "else\n  sleep 1\nfi\necho value = 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with ThreadPoolExecutor(2) as pool:
        spin, sleep = pool.map(lambda deck: run_deck(deck, tmp_path / deck.split()[1], "run")[1],
                               ["* spin\n.end\n", "* sleep\n.end\n"])
    assert 0.3 < spin < 1.2
    assert sleep < 0.2
    assert float((tmp_path / "sleep" / "run.cpu").read_text()) == pytest.approx(sleep, abs=0.01)
