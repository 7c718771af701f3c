import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def first_order_loop(cycles, vbe, dvbe, alpha=measure.ALPHA):
    """Ideal incremental first-order loop with the integrator's sign convention; returns count and residue."""
    residue = 0.0
    count = 0
    for cycle in range(cycles):
        decision = 0 if cycle == 0 else int(residue < 0)
        if decision:
            residue += vbe / measure.CINT_OVER_CU
            count += 1
        else:
            residue -= alpha * dvbe / measure.CINT_OVER_CU
    return count, residue


# dVBE against (kT/q) ln 3, and its mismatch-induced shift

def test_dvbe_ratio_known_answer():
    ideal = measure.ideal_dvbe(27.0)
    assert ideal == pytest.approx(0.02842, rel=1e-3)
    assert measure.dvbe_ratio([ideal] * 8, 27.0) == pytest.approx(1.0, abs=1e-12)
    assert measure.dvbe_ratio([2 * ideal] * 8, 27.0) == pytest.approx(2.0, abs=1e-12)


def test_dvbe_ratio_uses_kelvin():
    ideal_hot = measure.ideal_dvbe(125.0)
    assert measure.dvbe_ratio([ideal_hot] * 8, 125.0) == pytest.approx(1.0)
    assert measure.dvbe_ratio([ideal_hot] * 8, 27.0) == pytest.approx(398.15 / 300.15)


def test_dvbe_pct_is_the_shift_from_nominal_with_sign():
    ideal = measure.ideal_dvbe(27.0)
    nominal = [1.012 * ideal] * 8
    sample = [value * 1.001 for value in nominal]
    assert measure.dvbe_pct(sample, nominal, 27.0) == pytest.approx(0.1012, rel=1e-6)
    assert measure.dvbe_pct(nominal, sample, 27.0) == pytest.approx(-0.1012, rel=1e-6)
    assert measure.dvbe_pct(nominal, nominal, 27.0) == 0.0


def test_dvbe_pct_averages_unequal_states():
    ideal = measure.ideal_dvbe(27.0)
    states = [ideal * (1 + 0.01 * (state - 3.5)) for state in range(8)]
    assert measure.dvbe_pct(states, [ideal] * 8, 27.0) == pytest.approx(0.0, abs=1e-9)


def test_dvbe_refuses_swapped_emitters_and_missing_states():
    ideal = measure.ideal_dvbe(27.0)
    with pytest.raises(measure.MeasureError):
        measure.dvbe_ratio([ideal] * 7 + [-ideal], 27.0)
    with pytest.raises(measure.MeasureError):
        measure.dvbe_pct([ideal] * 7, [ideal] * 8, 27.0)


# ripple: the worst phase, whichever order

def test_ripple_shift_picks_worst_in_both_orders():
    assert measure.ripple_shift_pct(28.0, [28.1, 27.5]) == pytest.approx(0.5 / 28.0 * 100)
    assert measure.ripple_shift_pct(28.0, [27.5, 28.1]) == pytest.approx(0.5 / 28.0 * 100)
    assert measure.ripple_shift_pct(28.0, [28.0, 28.0]) == 0.0


def test_ripple_shift_refuses_empty_or_bad_reference():
    with pytest.raises(measure.MeasureError):
        measure.ripple_shift_pct(28.0, [])
    with pytest.raises(measure.MeasureError):
        measure.ripple_shift_pct(0.0, [1.0])


def ripple_run_figures(value=28.0):
    """Every figure that the ripple bench prints, all equal to value."""
    figures = {}
    for prefix in ("dvbe", "emitters", "output"):
        figures[f"{prefix}_quiet_mv"] = value
        for tag in measure.RIPPLE_TAGS:
            figures[f"{prefix}_{tag}_mv"] = value
    return figures


def test_ripple_figures_take_the_worst_of_near_and_far_runs():
    figures = ripple_run_figures()
    figures["dvbe_fall250_mv"] = 28.056
    figures["dvbe_rise15_mv"] = 27.888
    figures["emitters_rise750_mv"] = 27.72
    figures["output_fall10_mv"] = 28.14
    result = measure.ripple_figures(figures)
    assert result["bank_shift_pct"] == pytest.approx(0.4)
    assert result["output_shift_pct"] == pytest.approx(0.5)
    assert result["shift_pct"] == pytest.approx(0.5)
    assert result["far_shift_pct"] == pytest.approx(0.2)
    assert result["near_shift_pct"] == pytest.approx(0.5)
    assert result["emitters_shift_pct"] == pytest.approx(1.0)
    # the banks' two figures swapped between a far and a near run, and the output's moved to a far one
    figures["dvbe_fall250_mv"] = 27.888
    figures["dvbe_rise15_mv"] = 28.056
    figures["output_fall10_mv"] = 28.0
    figures["output_rise50_mv"] = 28.14
    result = measure.ripple_figures(figures)
    assert result["shift_pct"] == pytest.approx(0.5)
    assert result["far_shift_pct"] == pytest.approx(0.5)
    assert result["near_shift_pct"] == pytest.approx(0.2)
    # the banks worse than the output
    figures["output_rise50_mv"] = 28.028
    assert measure.ripple_figures(figures)["shift_pct"] == pytest.approx(0.4)


def test_ripple_figures_near_only_read_no_far_run():
    figures = ripple_run_figures()
    figures["output_rise10_mv"] = 28.084
    figures["dvbe_fall750_mv"] = 29.4
    for tag in measure.RIPPLE_FAR:
        del figures[f"emitters_{tag}_mv"]
    result = measure.ripple_figures(figures, near_only=True)
    assert result["shift_pct"] == pytest.approx(0.3)
    assert result["near_shift_pct"] == pytest.approx(0.3)
    assert "far_shift_pct" not in result
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(figures)


def test_ripple_runs_cover_both_senses_near_and_far():
    assert len(set(measure.RIPPLE_TAGS)) == len(measure.RIPPLE_TAGS)
    for sense in ("rise", "fall"):
        assert {f"{sense}{tenths}" for tenths in (0, 5, 10, 15, 20, 25)} <= set(measure.RIPPLE_NEAR)
    assert not set(measure.RIPPLE_NEAR) & set(measure.RIPPLE_FAR)


def test_ripple_figures_need_every_run_of_every_reading():
    for missing in ("dvbe_rise0_mv", "dvbe_fall25_mv", "emitters_rise0_mv", "output_quiet_mv", "output_fall750_mv"):
        figures = ripple_run_figures()
        del figures[missing]
        with pytest.raises(measure.MeasureError):
            measure.ripple_figures(figures)


def test_ripple_figures_refuse_a_garbled_run():
    figures = ripple_run_figures()
    figures["dvbe_fall15_mv"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(figures)
    figures = ripple_run_figures()
    figures["output_rise50_mv"] = float("inf")
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(figures)


# ripple paths: each path's part of the shift

def path_run(real, **variants):
    figures = {"vddf_real_quiet_mv": 1600.0}
    for phase in range(8):
        figures[f"vddf_real_phase{phase}_mv"] = 1600.0 + phase
    for name, phases in [("real", real)] + list(variants.items()):
        figures[f"dvbe_{name}_quiet_mv"] = 20.0
        for phase, value in enumerate(phases):
            figures[f"dvbe_{name}_phase{phase}_mv"] = value
    return figures


def test_ripple_paths_known_answer():
    # real: +20 uV at phase 1 (units) and -40 uV at phase 5 (gates); each variant removes its own part
    real = [20.0, 20.02, 20.0, 20.0, 20.0, 19.96, 20.0, 20.0]
    units = [20.0] * 5 + [19.96, 20.0, 20.0]
    gates = [20.0, 20.02] + [20.0] * 6
    figures = path_run(real, units=units, kick=real, gates=gates, none=[20.0] * 8)
    result = measure.ripple_path_figures(figures)
    assert result["shift_real_pct"] == pytest.approx(0.2)
    assert result["worst_phase"] == 5
    assert result["path_units_pct"] == pytest.approx(0.1)
    assert result["path_gates_pct"] == pytest.approx(0.2)
    assert result["path_kick_pct"] == pytest.approx(0.0)
    assert result["share_gates_pct"] == pytest.approx(-0.2)
    assert result["share_units_pct"] == pytest.approx(0.0)
    assert result["vddf_ripple_mv"] == pytest.approx(5.0)


def test_ripple_paths_worst_phase_in_both_orders():
    first = [20.0, 20.01, 20.0, 20.0, 20.0, 19.97, 20.0, 20.0]
    second = [20.0, 20.03, 20.0, 20.0, 20.0, 19.99, 20.0, 20.0]
    flat = [20.0] * 8
    one = measure.ripple_path_figures(path_run(first, units=flat, kick=flat, gates=flat, none=flat))
    two = measure.ripple_path_figures(path_run(second, units=flat, kick=flat, gates=flat, none=flat))
    assert one["worst_phase"] == 5 and two["worst_phase"] == 1
    assert one["shift_real_pct"] == pytest.approx(0.15)
    assert two["shift_real_pct"] == pytest.approx(0.15)


def test_ripple_paths_refuse_missing_variant_or_phase():
    flat = [20.0] * 8
    figures = path_run(flat, units=flat, kick=flat, gates=flat)
    with pytest.raises(measure.MeasureError):
        measure.ripple_path_figures(figures)
    figures = path_run(flat, units=flat, kick=flat, gates=flat, none=flat)
    del figures["dvbe_kick_phase3_mv"]
    with pytest.raises(measure.MeasureError):
        measure.ripple_path_figures(figures)
    figures = path_run(flat, units=flat, kick=flat, gates=flat, none=flat)
    figures["dvbe_gates_phase2_mv"] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.ripple_path_figures(figures)


# count bits

def test_decode_bits_lsb_first():
    vdd = 1.8
    bits = [vdd if (0b0000111010 >> bit) & 1 else 0.0 for bit in range(10)]
    assert measure.decode_bits(bits, vdd) == 0b0000111010
    assert measure.decode_bits(list(reversed(bits)), vdd) == 0b0101110000


def test_decode_bits_refuses_undecided_level():
    with pytest.raises(measure.MeasureError):
        measure.decode_bits([0.0, 0.9, 1.8], 1.8)


# ideal and fine count against an ideal loop

@pytest.mark.parametrize("vbe,dvbe", [(0.66, 0.0284), (0.79, 0.0223), (0.46, 0.0382)])
def test_fine_count_recovers_n_mu(vbe, dvbe):
    cycles = 128
    count, residue = first_order_loop(cycles, vbe, dvbe)
    ideal = measure.ideal_count(cycles, vbe, dvbe)
    assert abs(count - ideal) <= 2
    assert measure.fine_count(count, residue, vbe, dvbe) == pytest.approx(ideal, abs=1e-9)
    # the residue with the wrong sign leaves a visible error
    assert abs(measure.fine_count(count, -residue, vbe, dvbe) - ideal) > 1e-3 or abs(residue) < 1e-6


def test_ideal_count_known_answer():
    assert measure.ideal_count(128, 0.6, 0.03) == pytest.approx(128 * 0.6 / 1.2)
    with pytest.raises(measure.MeasureError):
        measure.ideal_count(128, 0.6, -0.03)


# per-cycle lines: strobe margin and settling, worst in either order

def cycle_text(rows):
    return "\n".join("cycle " + " ".join(str(value) for value in row) for row in rows) + "\n"


def test_read_cycles_in_order_and_refuses_gaps_repeats_and_garbage():
    text = "noise\n" + cycle_text([(2, -5, 21, 23.5, 0, 0.0287, 0.66), (1, 21, -5, 23.0, 1.8, 0.0288, 0.65)])
    assert measure.read_cycles(text, 2) == [(21.0, -5.0, 23.0, 1.8, 0.0288, 0.65), (-5.0, 21.0, 23.5, 0.0, 0.0287, 0.66)]
    with pytest.raises(measure.MeasureError):
        measure.read_cycles(text, 3)
    with pytest.raises(measure.MeasureError):
        measure.read_cycles(text + cycle_text([(2, -5, 21, 23.5, 0, 0.0287, 0.66)]), 2)
    with pytest.raises(measure.MeasureError):
        measure.read_cycles("cycle 1 21 -5 23.0 1.8 0.0288\n", 1)
    with pytest.raises(measure.MeasureError):
        measure.read_cycles("cycle 1 21 -5 x 1.8 0.0288 0.65\n", 1)


def test_strobe_margin_known_answer_in_both_orders():
    early = (21.0, -3.0, 23.5, 0.0, 0.0, 0.0)   # p2a fell at 21 ns, strobe at 23.5 ns
    late = (-3.0, 22.0, 23.0, 1.8, 0.0, 0.0)    # p2v fell at 22 ns, strobe at 23 ns
    assert measure.strobe_margin_ns([early, late]) == pytest.approx(1.0)
    assert measure.strobe_margin_ns([late, early]) == pytest.approx(1.0)


def test_strobe_margin_after_the_strobe_is_negative():
    assert measure.strobe_margin_ns([(24.0, 500.0, 23.0, 0.0, 0.0, 0.0)]) == pytest.approx(-1.0)


def test_strobe_margin_needs_one_phase_and_the_strobe_in_the_window():
    with pytest.raises(measure.MeasureError):
        measure.strobe_margin_ns([(-3.0, 250.0, 23.0, 0.0, 0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.strobe_margin_ns([(21.0, 22.0, 23.0, 0.0, 0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.strobe_margin_ns([(21.0, -3.0, 230.0, 0.0, 0.0, 0.0)])


def test_settling_error_picks_farthest_in_both_orders():
    assert measure.settling_error_uv([0.02870, 0.02880], 0.02875) == pytest.approx(50.0)
    assert measure.settling_error_uv([0.02880, 0.02870, 0.02876], 0.02874) == pytest.approx(60.0)
    assert measure.settling_error_uv([0.02876, 0.02870, 0.02880], 0.02874) == pytest.approx(60.0)


def test_settling_error_refuses_no_samples():
    with pytest.raises(measure.MeasureError):
        measure.settling_error_uv([], 0.6)


# edges

def test_rising_edges_and_windows():
    times = [i * 1.0 for i in range(10)]
    values = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    assert measure.rising_edges(times, values, 0.5) == pytest.approx([1.5, 5.5])
    assert measure.rising_edges(times, values, 0.5, start=2.0) == pytest.approx([5.5])
    assert measure.rising_edges(times, values, 0.5, stop=5.0) == pytest.approx([1.5])
    assert measure._falling(times, values, 0.5) == pytest.approx([3.5, 7.5])


def test_rising_edges_refuses_ragged_columns():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0, 1], [0], 0.5)


# files

def test_read_figures_keeps_numbers_only():
    text = "x = 1.5\nname = abc\nnoise line\n y_mv = -2e-3 \nx = 2\n"
    assert measure.read_figures(text) == {"x": 2.0, "y_mv": -2e-3}


def test_frontend_figures_known_answer_and_missing_state():
    ideal_mv = measure.ideal_dvbe(27.0) * 1e3
    figures = {"temp_c": 27.0}
    figures.update({f"nom_s{state}_mv": ideal_mv for state in range(8)})
    figures.update({f"dvbe_s{state}_mv": ideal_mv * 1.0005 for state in range(8)})
    result = measure.frontend_figures(figures)
    assert result["dvbe_pct"] == pytest.approx(0.05)
    assert result["dvbe_ratio"] == pytest.approx(1.0)
    del figures["nom_s3_mv"]
    with pytest.raises(measure.MeasureError):
        measure.frontend_figures(figures)
    figures["nom_s3_mv"] = ideal_mv
    del figures["temp_c"]
    with pytest.raises(measure.MeasureError):
        measure.frontend_figures(figures)


def test_frontend_unrotated_shifts_keep_sign_and_half():
    ideal_mv = measure.ideal_dvbe(27.0) * 1e3
    figures = {"temp_c": 27.0}
    figures.update({f"nom_s{state}_mv": ideal_mv for state in range(8)})
    figures.update({f"dvbe_s{state}_mv": ideal_mv for state in range(8)})
    figures["dvbe_s1_mv"] = ideal_mv * 1.02
    figures["dvbe_s6_mv"] = ideal_mv * 0.99
    result = measure.frontend_figures(figures)
    assert result["state1_pct"] == pytest.approx(2.0)
    assert result["state6_pct"] == pytest.approx(-1.0)
    assert result["state0_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["swap0_pct"] == pytest.approx(0.5)
    assert result["swap1_pct"] == pytest.approx(-0.25)
    assert result["dvbe_pct"] == pytest.approx(0.125)


def spread_sample(scale):
    figures = {name: 0.0 for name in measure.SPREAD_FIGURES}
    figures["dvbe_pct"] = 0.01 * scale
    figures["swap0_pct"] = 0.1 * scale
    figures["swap1_pct"] = 0.3 * scale
    figures["state2_pct"] = 2.0 * scale
    figures["state5_pct"] = 1.0 * scale
    return figures


def test_spread_known_answer_and_worst_in_both_orders():
    # two samples at +s and -s have a standard deviation of s * sqrt(2)
    samples = [spread_sample(1.0), spread_sample(-1.0)]
    result = measure.spread_figures(samples)
    assert result["samples"] == 2
    assert result["eight_state_3sigma_pct"] == pytest.approx(3 * 0.01 * math.sqrt(2))
    assert result["swap_3sigma_worst_pct"] == pytest.approx(3 * 0.3 * math.sqrt(2))
    assert result["swap_3sigma_least_pct"] == pytest.approx(3 * 0.1 * math.sqrt(2))
    assert result["state_3sigma_worst_pct"] == pytest.approx(3 * 2.0 * math.sqrt(2))
    assert result["state_3sigma_least_pct"] == pytest.approx(0.0, abs=1e-12)
    for sample in samples:
        sample["swap0_pct"], sample["swap1_pct"] = sample["swap1_pct"], sample["swap0_pct"]
        sample["state2_pct"], sample["state5_pct"] = sample["state5_pct"], sample["state2_pct"]
    swapped = measure.spread_figures(samples)
    assert swapped["swap_3sigma_worst_pct"] == pytest.approx(result["swap_3sigma_worst_pct"])
    assert swapped["state_3sigma_worst_pct"] == pytest.approx(result["state_3sigma_worst_pct"])


def test_spread_fails_on_one_sample_or_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        measure.spread_figures([spread_sample(1.0)])
    broken = spread_sample(-1.0)
    del broken["state7_pct"]
    with pytest.raises(measure.MeasureError):
        measure.spread_figures([spread_sample(1.0), broken])


def test_spread_main_reads_sample_folders(tmp_path):
    script = os.path.join(ROOT, "benches", "measure.py")
    assert subprocess.run([sys.executable, script, "spread", str(tmp_path)]).returncode != 0
    for number, scale in ((1, 1.0), (2, -1.0)):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        lines = [f"{name} = {value}" for name, value in spread_sample(scale).items()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, script, "spread", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert measure.read_figures(result.stdout)["state_3sigma_worst_pct"] == pytest.approx(6 * math.sqrt(2))
    (tmp_path / "tt_sample_2" / "post.log").write_text("dvbe_pct = 0.01\nstate2_pct = garbled\n")
    assert subprocess.run([sys.executable, script, "spread", str(tmp_path)]).returncode != 0


def test_read_columns_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    columns = measure.read_columns(str(good), ["a", "b"])
    assert columns["time"] == [0.0, 1e-9] and columns["b"] == [2.0, 2.5]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 1.5 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(bad), ["a", "b"])
    worse = tmp_path / "worse.txt"
    worse.write_text("0 1 0 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(worse), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), ["a"])


def conversion_run(tmp_path, vdd=1.8, drop=None, drift_uv=1.0, count=3, cycles="8"):
    """A made-up conversion run: 8 cycles with known transfers."""
    lines = [f"cycles = {cycles}", "residue_mv = 0"]
    # cycles 2, 4, 6 transfer VBE; the strobe follows the phase fall by 2.5 ns, by 1.5 ns in cycle 5
    for cycle in range(1, 9):
        vbe_cycle = cycle in (2, 4, 6)
        fall_a, fall_v = (-5.0, 21.0) if vbe_cycle else (21.0, -5.0)
        strobe = 22.5 if cycle == 5 else 23.5
        dl = vdd if vbe_cycle else 0.0
        sampled_dvbe = 0.03002 if cycle == 7 else 0.02999
        sampled_vbe = 0.59995 if cycle == 4 else 0.6
        lines.append(f"cycle {cycle} {fall_a} {fall_v} {strobe} {dl} {sampled_dvbe} {sampled_vbe}")
    lines += [f"count{bit}_v = {vdd if (count >> bit) & 1 else 0.0}" for bit in range(measure.COUNT_BITS)]
    reference = [f"static_s{state}_vbe_mv = 600" for state in range(8)]
    reference += [f"static_s{state}_dvbe_mv = 30" for state in range(8)]
    reference += [f"static_s{state}_drift_uv = {drift_uv}" for state in range(8)]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
        reference = [line for line in reference if not line.startswith(drop)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "reference.log").write_text("\n".join(reference) + "\n")
    rows = []
    # reset cycle 0..1 us, counted cycles 1..9 us, p2v pulses in cycles 2, 4, 6, done at 9.2 us
    for step in range(0, 1000):
        t = step * 1e-8
        cycle = int(t / 1e-6)
        in_phase2 = (t % 1e-6) >= 0.5e-6
        p2v = vdd if in_phase2 and cycle in (2, 4, 6) else 0.0
        p2a = vdd if in_phase2 and cycle in (1, 3, 5, 7, 8) else 0.0
        rst = vdd if t < 1e-6 else 0.0
        done = vdd if t >= 9.2e-6 else 0.0
        rows.append(f"{t} {p2v} {t} {p2a} {t} {rst} {t} {done}")
    (tmp_path / "conversion_waves.txt").write_text("\n".join(rows) + "\n")


def sampler_netlist(alpha, cint):
    """A sampler subcircuit with alpha units a bank, one unit a side of the pair and cint units of Cint a side."""
    unit = "sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5"
    lines = [".subckt pintherm_sampler VDD VSS xp xn outp outn"]
    lines += [f"Xh{index} xp bot_hi {unit}" for index in range(alpha)]
    lines += [f"Xl{index} xn bot_lo {unit}" for index in range(alpha)]
    lines += [f"Xa xn bot_a {unit}", f"Xb xp bot_b {unit}"]
    lines += [f"Xp{index} ip outn {unit}" for index in range(cint)]
    lines += [f"Xn{index} in outp {unit}" for index in range(cint)]
    return "\n".join(lines + [".ends pintherm_sampler", ""])


def run_main(tmp_path, bench, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd, SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                          env=env, capture_output=True, text=True)


def test_conversion_main_known_answer(tmp_path):
    conversion_run(tmp_path)
    (tmp_path / "cells.spice").write_text(sampler_netlist(20, 4))
    result = run_main(tmp_path, "conversion")
    assert result.returncode == 0, result.stderr
    figures = measure.read_figures(result.stdout)
    assert figures["count"] == 3
    assert figures["alpha_drawn"] == pytest.approx(20)
    assert figures["cint_drawn"] == pytest.approx(4)
    assert figures["ideal_count"] == pytest.approx(8 * 600 / 1200)
    assert figures["count_error"] == pytest.approx(1.0)
    assert figures["vbe_transfers"] == 3
    assert figures["transfer_mismatch"] == 0
    assert figures["dvbe_transfers"] == 5
    assert figures["strobe_margin_ns"] == pytest.approx(1.5)
    assert figures["settle_dvbe_uv"] == pytest.approx(20.0)
    assert figures["settle_vbe_uv"] == pytest.approx(50.0)


def test_conversion_ideal_takes_the_drawn_ratios(tmp_path):
    conversion_run(tmp_path)
    (tmp_path / "cells.spice").write_text(sampler_netlist(21, 5))
    result = run_main(tmp_path, "conversion")
    assert result.returncode == 0, result.stderr
    figures = measure.read_figures(result.stdout)
    assert figures["alpha_drawn"] == pytest.approx(21)
    assert figures["cint_drawn"] == pytest.approx(5)
    assert figures["ideal_count"] == pytest.approx(8 * 630 / 1230)
    (tmp_path / "cells.spice").unlink()
    assert run_main(tmp_path, "conversion").returncode != 0


def test_conversion_main_fails_on_missing_input(tmp_path):
    conversion_run(tmp_path, drop="static_s5_vbe_mv")
    assert run_main(tmp_path, "conversion").returncode != 0
    conversion_run(tmp_path)
    os.remove(tmp_path / "conversion_waves.txt")
    assert run_main(tmp_path, "conversion").returncode != 0
    conversion_run(tmp_path)
    os.remove(tmp_path / "reference.log")
    assert run_main(tmp_path, "conversion").returncode != 0
    conversion_run(tmp_path, drop="cycle 3 ")
    assert run_main(tmp_path, "conversion").returncode != 0


def test_conversion_main_fails_on_a_missing_high_bit(tmp_path):
    conversion_run(tmp_path, drop="count13_v")
    assert run_main(tmp_path, "conversion").returncode != 0


def test_conversion_main_fails_on_a_count_beyond_the_cycles(tmp_path):
    # 8 counted cycles leave at most 7, so a set high bit or a count of 8 is a wrong run
    conversion_run(tmp_path, count=8)
    assert run_main(tmp_path, "conversion").returncode != 0
    conversion_run(tmp_path, count=3 + (1 << 13))
    assert run_main(tmp_path, "conversion").returncode != 0


@pytest.mark.parametrize("cycles", ["8.4", "0", "nan"])
def test_conversion_main_fails_on_garbled_cycles(tmp_path, cycles):
    conversion_run(tmp_path, cycles=cycles)
    assert run_main(tmp_path, "conversion").returncode != 0


# count bits and cycles

def test_count_decodes_fourteen_bits_least_significant_first():
    value = 0b10_0011_0010_1001
    voltages = [1.8 if (value >> bit) & 1 else 0.0 for bit in range(measure.COUNT_BITS)]
    assert measure.decode_bits(voltages, 1.8) == 9001
    assert measure.decode_bits(voltages[::-1], 1.8) != 9001


def test_checked_count_stays_below_the_cycles():
    assert measure.checked_count(8999.0, 16384) == 8999
    assert measure.checked_count(16383.0, 16384) == 16383
    for count, cycles in ((8999.0, 4096), (128.0, 128), (16384.0, 32768), (-1.0, 128), (60.5, 128)):
        with pytest.raises(measure.MeasureError):
            measure.checked_count(count, cycles)


def test_counted_cycles_known_answer_and_garbage():
    assert measure.counted_cycles({"cycles": 128.0}) == 128
    assert measure.counted_cycles({"cycles": 16384.0}) == 16384
    for figures in ({}, {"cycles": 127.5}, {"cycles": 0.0}, {"cycles": float("inf")}):
        with pytest.raises(measure.MeasureError):
            measure.counted_cycles(figures)


def test_conversion_main_fails_on_unsettled_reference(tmp_path):
    conversion_run(tmp_path, drift_uv=25.0)
    assert run_main(tmp_path, "conversion").returncode != 0


def test_main_without_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "frontend"],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0


# bias start-up: the last entry into the 1 % band about the value at 100 us

def exponential(start_s, tau_s, final_a, glitch=None):
    times = [step * 0.1e-6 for step in range(0, 1021)]
    currents = []
    for time in times:
        value = 0.0 if time < start_s else final_a * (1 - math.exp(-(time - start_s) / tau_s))
        if glitch and glitch[0] <= time < glitch[1]:
            value *= glitch[2]
        currents.append(value)
    return times, currents


def test_startup_known_answer():
    times, currents = exponential(2e-6, 5e-6, 2e-6)
    assert measure.startup_us(times, currents) == pytest.approx(2 + 5 * math.log(100), abs=0.02)


def test_startup_takes_the_last_exit_from_the_band_either_way():
    times, currents = exponential(2e-6, 5e-6, 2e-6, glitch=(60e-6, 61e-6, 1.05))
    assert measure.startup_us(times, currents) == pytest.approx(61.0, abs=0.11)
    times, currents = exponential(2e-6, 5e-6, 2e-6, glitch=(60e-6, 61e-6, 0.95))
    assert measure.startup_us(times, currents) == pytest.approx(61.0, abs=0.11)


def test_startup_sign_of_current_does_not_matter():
    times, currents = exponential(2e-6, 5e-6, -2e-6)
    assert measure.startup_us(times, currents) == pytest.approx(2 + 5 * math.log(100), abs=0.02)


def test_startup_of_a_bias_that_never_starts_reads_the_window():
    times = [step * 0.1e-6 for step in range(0, 1021)]
    assert measure.startup_us(times, [5e-12] * len(times)) == pytest.approx(100.0)


def test_startup_refuses_a_short_run_and_ragged_input():
    times, currents = exponential(2e-6, 5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup_us(times[:500], currents[:500])
    with pytest.raises(measure.MeasureError):
        measure.startup_us(times, currents[:-1])


def test_bias_main_fails_without_the_current_file(tmp_path):
    (tmp_path / "run.log").write_text("iu_ua = 1.9\n")
    assert run_main(tmp_path, "bias").returncode != 0


# summary of one conversion for make conversion

def summary_figures():
    return {"count": 60.0, "cycles": 128.0, "count_fine": 60.41, "ideal_count": 60.43, "temp_c": 27.0}


def test_summary_known_answer():
    # T = 10 + 100 mu - 40 mu^2 reads 10 + 50 - 10 = 50.0 C at 64 of 128
    figures = summary_figures()
    figures["count"] = 64.0
    text = measure.conversion_summary(figures, (10.0, 100.0, -40.0))
    assert "count            64 of 128 cycles" in text
    assert "60.410" in text and "60.430" in text
    assert "reads            50.0 C" in text
    assert "die temperature  27.0 C" in text


def test_summary_of_a_long_conversion():
    # T = 0 + 100 mu reads 75.0 C at 12288 of 16384
    figures = summary_figures()
    figures["count"] = 12288.0
    figures["cycles"] = 16384.0
    text = measure.conversion_summary(figures, (0.0, 100.0, 0.0))
    assert "count            12288 of 16384 cycles" in text
    assert "reads            75.0 C" in text
    figures["cycles"] = 4096.0
    with pytest.raises(measure.MeasureError):
        measure.conversion_summary(figures, (0.0, 100.0, 0.0))


def test_summary_fails_on_missing_or_odd_count():
    figures = summary_figures()
    del figures["count_fine"]
    with pytest.raises(measure.MeasureError):
        measure.conversion_summary(figures, (0.0, 1.0, 0.0))
    figures = summary_figures()
    figures["count"] = 60.5
    with pytest.raises(measure.MeasureError):
        measure.conversion_summary(figures, (0.0, 1.0, 0.0))


def test_summary_main_needs_both_logs(tmp_path):
    script = os.path.join(ROOT, "benches", "measure.py")
    (tmp_path / "run.log").write_text("cycles = 128\ntemp_c = 27\n")
    assert subprocess.run([sys.executable, script, "summary", str(tmp_path)]).returncode != 0
    (tmp_path / "post.log").write_text("count = 60\ncount_fine = 60.41\nideal_count = 60.43\n")
    result = subprocess.run([sys.executable, script, "summary", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "count            60 of 128 cycles" in result.stdout
