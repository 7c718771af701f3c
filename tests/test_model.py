import numpy as np
import pytest

from model.accuracy import Sensor, Transfer, inverse_trimmed_error, trimmed_error, widest_flat_step
from model.errors import ModelError
from model.frontend import FrontEnd, read_sweep
from model.loop import Integrator, convert, fine_count, ideal_mu, state_values
from model.netlist import alpha_of, cint_of, couplings, drawn_ratios, farads, wiring_figures
from model.transfer import COEFFICIENTS

VBE = 0.6
# alpha dVBE = VBE / 3, so mu = 1/4 exactly
DVBE = VBE / 3 / 20


def flat(value):
    return np.full(8, value)


@pytest.mark.parametrize("cycles", [128, 1024])
def test_ideal_loop_counts_a_known_mu(cycles):
    count, residue, decisions = convert(Integrator(flat(VBE), flat(DVBE), 20, 4), cycles)
    assert ideal_mu(flat(VBE), flat(DVBE), 20) == pytest.approx(0.25)
    assert abs(int(count) - cycles / 4) <= 1
    assert fine_count(count, residue, flat(VBE), flat(DVBE), 20, 4) == pytest.approx(cycles / 4, abs=1e-9)
    assert not decisions[0]
    assert int(count) == int(decisions[1:].sum())


def test_doubled_alpha_moves_the_count():
    count, _, _ = convert(Integrator(flat(VBE), flat(DVBE), 40, 4), 128)
    # mu = 2/5 with alpha doubled
    assert abs(int(count) - 128 * 0.4) <= 1


def test_comparator_sign_keeps_the_residue_bounded():
    integrator = Integrator(flat(VBE), flat(DVBE), 20, 4)
    convert(integrator, 1024)
    assert abs(float(integrator.residue)) <= (VBE + 20 * DVBE) / 4

    swapped = Integrator(flat(VBE), flat(DVBE), 20, 4)
    swapped.decision = lambda: swapped.residue > 0
    count, _, _ = convert(swapped, 1024)
    assert abs(int(count) - 256) > 100


def test_rotation_averages_the_state_mismatch():
    # +-2 % alternating over the states: the eight-state mean is DVBE, so the rotation must cancel it
    dvbe = DVBE * (1 + 0.02 * np.array([1, -1] * 4))
    count, residue, _ = convert(Integrator(flat(VBE), dvbe, 20, 4), 1024)
    assert fine_count(count, residue, flat(VBE), dvbe, 20, 4) == pytest.approx(256, abs=0.2)


def test_state_values_picks_per_batch_state():
    table = np.arange(16.0).reshape(8, 2)
    assert list(state_values(table, np.array([0, 7]))) == [0.0, 15.0]
    assert list(state_values(table, 3)) == [6.0, 7.0]


def test_noise_needs_a_seed():
    with pytest.raises(ValueError):
        Integrator(flat(VBE), flat(DVBE), 20, 4, noise_dvbe=1e-5)


def test_transfer_fit_recovers_a_quadratic():
    mu = np.linspace(0.3, 0.6, 50)
    temps = 1.0 + 500.0 * mu - 80.0 * mu * mu
    fitted = Transfer.fit(mu, temps)
    assert fitted.coefficients == pytest.approx((1.0, 500.0, -80.0), rel=1e-6)


def test_trimmed_error_takes_the_worst_pairing_in_both_orders():
    temps = np.array([-40.0, 0.0, 125.0])
    identity = Transfer((0.0, 1.0, 0.0))
    # readings equal the temperature except +0.5 C at 125 C; trims read 27 C as 27.0 or 26.8
    result = trimmed_error(identity, 1, np.array([-40.0, 0.0, 125.5]), temps,
                           np.array([27.0, 26.8]), np.array([27.0, 27.0]))
    assert result[0] == pytest.approx(0.7)
    assert result[1] == 125.0
    result = trimmed_error(identity, 1, np.array([-40.6, 0.0, 125.0]), temps,
                           np.array([27.2, 27.0]), np.array([27.0, 27.0]))
    assert result[0] == pytest.approx(0.8)
    assert result[1] == -40.0


def test_sweep_reader_fails_on_missing_and_garbled_output(tmp_path):
    temps = np.array([-40.0, 125.0])
    with pytest.raises(ModelError):
        read_sweep(tmp_path / "none.txt", temps)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-40 0.78 0.80\n125 nan\n")
    with pytest.raises(ModelError):
        read_sweep(garbled, temps)
    short = tmp_path / "short.txt"
    short.write_text("-40 0.78 0.80\n")
    with pytest.raises(ModelError):
        read_sweep(short, temps)
    good = tmp_path / "good.txt"
    good.write_text("-40 0.78 0.80\n125 0.46 0.50\n")
    e1, e2 = read_sweep(good, temps)
    assert list(e1) == [0.78, 0.46] and list(e2) == [0.80, 0.50]


def test_front_end_rejects_swapped_emitters():
    temps = np.array([-40.0, 27.0, 125.0])
    with pytest.raises(ModelError):
        FrontEnd(temps, np.full((8, 3), 0.6), np.full((8, 3), -0.02))


SAMPLER = """.subckt pintherm_sampler VDD VSS e1 e2 xp xn
Xchi0 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xchi1 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5
+ l=4.5
Xclo0 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xclo1 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xca xn bot_a sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcip0 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xcin0 in outp sky130_fd_pr__cap_mim_m3_1 w=9 l=4.5
.ends
"""


def test_drawn_ratios_come_from_the_netlist():
    alpha, unit = alpha_of(SAMPLER)
    assert alpha == pytest.approx(2.0)
    assert cint_of(SAMPLER.replace("w=9", "w=4.5"), unit) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        cint_of(SAMPLER, unit)
    with pytest.raises(ModelError):
        alpha_of(SAMPLER.replace("Xclo1", "* Xclo1"))
    with pytest.raises(ModelError):
        alpha_of(SAMPLER.replace(".ends", ""))


def test_sweep_summary_known_statistics_and_missing_figure():
    from model.bench import SWEEP_FIGURES, sweep_summary

    runs = [{name: 1.0 for name in SWEEP_FIGURES}, {name: 3.0 for name in SWEEP_FIGURES}]
    text = sweep_summary(runs)
    assert "temp_error_c_mean = 2.0000" in text
    assert "temp_error_c_max = 3.0000" in text
    assert "runs_over_2p5_c = 1" in text
    assert "runs_over_1p0_c = 1" in text
    del runs[1]["linearity_c"]
    with pytest.raises(ModelError):
        sweep_summary(runs)
    with pytest.raises(ModelError):
        sweep_summary(runs[:1])


def test_sweep_leaves_out_the_nominal_run(tmp_path, capsys):
    from model.bench import SWEEP_FIGURES, sweep

    for name, value in (("tt", 9.0), ("tt_sample_1", 1.0), ("tt_sample_2", 3.0)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text("".join(f"{k} = {value}\n" for k in SWEEP_FIGURES))
    assert sweep(str(tmp_path)) == 0
    text = capsys.readouterr().out
    assert "runs = 2" in text
    assert "temp_error_c_max = 3.0000" in text


BOLTZMANN_V = 8.617333e-5  # k/q in V/K


def synthetic_frontend(current_scale=1.0):
    """A PNP pair with a textbook VBE(T) near the kit's at 2 uA, and dVBE = 1.012 (kT/q) ln 3 in every state.

    Scaling the unit current moves VBE by (kT/q) ln(scale), a spread proportional to absolute temperature."""
    temps = np.arange(-40.0, 125.1, 15.0)
    kelvin = temps + 273.15
    vbe = 1.17 - (1.17 - 0.659) * kelvin / 300.15 - 3 * BOLTZMANN_V * kelvin * np.log(kelvin / 300.15)
    vbe = vbe + BOLTZMANN_V * kelvin * np.log(current_scale)
    dvbe = 1.012 * BOLTZMANN_V * kelvin * np.log(3)
    return FrontEnd(temps, np.tile(vbe, (8, 1)), np.tile(dvbe, (8, 1)))


def test_transfer_inverse_round_trip():
    transfer = Transfer(COEFFICIENTS)
    temps = np.array([-40.0, 27.0, 125.0])
    assert transfer(transfer.mu_at(temps)) == pytest.approx(temps, abs=1e-9)
    assert Transfer((0.0, 2.0, 0.0)).mu_at(3.0) == pytest.approx(1.5)


@pytest.mark.parametrize("offset", [-3.0, 2.0])
def test_offset_part_reads_the_trim_temperature_after_either_trim(offset):
    transfer = Transfer(COEFFICIENTS)
    cycles = 4096
    temps = np.array([-40.0, 27.0, 125.0])
    counts = cycles * transfer.mu_at(temps + offset)
    trim = cycles * transfer.mu_at(np.array([27.0 + offset]))
    _, _, offset_curve = trimmed_error(transfer, cycles, counts, temps, trim, np.array([27.0]))
    _, _, inverse_curve = inverse_trimmed_error(transfer, cycles, counts, temps, trim, np.array([27.0]))
    assert offset_curve[1] == pytest.approx(0.0, abs=1e-9)
    assert inverse_curve[1] == pytest.approx(0.0, abs=1e-9)
    # untrimmed, the part is off by the offset
    assert transfer(counts[1] / cycles) - 27.0 == pytest.approx(offset, abs=1e-9)


def test_inverse_trim_removes_a_scaled_unit_current():
    transfer = Transfer(COEFFICIENTS)
    cycles = 4096
    temps = np.linspace(-40.0, 125.0, 34)
    trim_temps = np.array([27.0])
    readings = {}
    offset_readings = {}
    for scale in (1.0, 1.43):
        sensor = Sensor(synthetic_frontend(scale), 20.0, 4.0)
        _, fine = sensor.convert(np.concatenate([temps, trim_temps]), cycles)
        _, _, curve = inverse_trimmed_error(transfer, cycles, fine[:-1], temps, fine[-1:], trim_temps)
        _, _, offset_curve = trimmed_error(transfer, cycles, fine[:-1], temps, fine[-1:], trim_temps)
        readings[scale] = curve
        offset_readings[scale] = offset_curve
    assert np.abs(readings[1.43] - readings[1.0]).max() < 0.05
    # the offset trim leaves the same part well apart at the ends of the range
    assert np.abs(offset_readings[1.43] - offset_readings[1.0]).max() > 0.3


def test_inverse_trimmed_error_takes_the_worst_in_both_orders():
    identity = Transfer((0.0, 1.0, 0.0))
    temps = np.array([0.2, 0.5, 0.8])
    # kappa = 0 with the trim read exactly at its own mu; the readings are off by +0.01 and -0.03 in mu
    for low, high in ((0.01, -0.03), (-0.03, 0.01)):
        counts = np.array([0.2 + low, 0.5, 0.8 + high])
        worst, worst_temp, curve = inverse_trimmed_error(identity, 1, counts, temps, np.array([0.5]),
                                                         np.array([0.5]))
        assert worst == pytest.approx(0.03)
        assert worst_temp == (0.8 if high == -0.03 else 0.2)
        assert curve[1] == pytest.approx(0.0, abs=1e-12)


def test_widest_flat_step_known_runs_and_bad_input():
    temps = np.arange(8) * 0.05
    assert widest_flat_step(temps, np.array([1, 1, 2, 2, 2, 2, 3, 4])) == pytest.approx(0.2)
    assert widest_flat_step(temps, np.array([1, 2, 3, 4, 5, 6, 6, 6])) == pytest.approx(0.15)
    assert widest_flat_step(temps, np.arange(8)) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        widest_flat_step(temps, np.arange(7))


def test_leak_makes_a_flat_step_of_a_quarter_leak_about_one_half():
    leak = 0.002
    cycles = 16384
    mu = np.linspace(0.495, 0.505, 1001)
    # mu = alpha dVBE / (alpha dVBE + VBE) with alpha = 20
    dvbe = VBE * mu / (1 - mu) / 20
    count, _, _ = convert(Integrator(np.tile(VBE, (8, 1001)), np.tile(dvbe, (8, 1)), 20, 4, leak=leak), cycles)
    half_width = widest_flat_step(mu, count) / 2
    assert half_width == pytest.approx(leak / 4, rel=0.15)
    centre = mu[count == np.bincount(count).argmax()].mean()
    assert centre == pytest.approx(0.5, abs=leak / 20)
    # without the leak the count steps every 1/cycles in mu
    count, _, _ = convert(Integrator(np.tile(VBE, (8, 1001)), np.tile(dvbe, (8, 1)), 20, 4), cycles)
    assert widest_flat_step(mu, count) < 3 / cycles


def test_drift_offsets_mu_and_makes_no_flat_step():
    drift = 50e-6
    cycles = 16384
    mu = np.linspace(0.495, 0.505, 1001)
    dvbe = VBE * mu / (1 - mu) / 20

    def run(**kwargs):
        return convert(Integrator(np.tile(VBE, (8, 1001)), np.tile(dvbe, (8, 1)), 20, 4, **kwargs), cycles)[0]

    nominal = run()
    drifting = run(drift=drift)
    # a constant charge each cycle balances against the input: mu moves by -drift Cint / (alpha dVBE + VBE)
    shift = np.mean(drifting - nominal) / cycles
    expected = -drift * 4 / (VBE + 20 * dvbe)
    assert shift == pytest.approx(expected.mean(), rel=0.05)
    assert widest_flat_step(mu, drifting) <= widest_flat_step(mu, nominal) + 1e-12
    # the same charge read at 0.1 V as a leak would lock the count over +-leak / 4 about mu = 1/2 instead
    assert widest_flat_step(mu, run(leak=drift / 0.1)) == pytest.approx(drift / 0.1 / 2, rel=0.15)


def test_trim_phases_cover_a_count_step_at_every_resolution():
    from model.accuracy import trim_phases

    # a count steps about 0.6 C at 1024 cycles and 5 C at 128
    assert trim_phases(1024).max() - trim_phases(1024).min() == pytest.approx(0.8)
    assert trim_phases(4096).max() == pytest.approx(0.4)
    assert trim_phases(128).max() - trim_phases(128).min() == pytest.approx(6.4)


EXTRACTED = """.subckt pintherm_sampler VSS xp xn outp outn p2a
X0 xp bot_hi sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X1 xn bot_lo sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X2 xn bot_a sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X5 xp bot_b sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X3 ip outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
X4 in outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Cw0 xp outn 0.3f
Cw1 outn xp 0.1f
Cw2 xn outp 0.2f
Cw3 xp outp 0.1f
C4 p2a xp 50a
Cw5 xn p2a 1e-17
Cw6 xp VSS 3f
Cw7 ip xp 0.05f
Cw8 xn ip 20a
.ends
"""


def test_wiring_figures_known_answer():
    caps = couplings(EXTRACTED, "pintherm_sampler")
    assert caps[frozenset(("xp", "outn"))] == pytest.approx(0.4e-15)
    figures = wiring_figures(EXTRACTED)
    # (0.05 + 0 + 0.4 + 0.2 - 0.1 - 0 - 0 - 0.02) fF over twice one 40.5 fF unit of Cint
    assert figures["wiring_leak"] == pytest.approx(0.53e-15 / (2 * 40.5e-15))
    assert figures["phases"]["p2a"] == (pytest.approx(50e-18), pytest.approx(10e-18))
    assert figures["phases"]["p1"] == (0.0, 0.0)
    # the straight pair gives the leak back, so a wiring with more of it leaks the other way
    swapped = EXTRACTED.replace("Cw3 xp outp 0.1f", "Cw3 xp outp 0.9f")
    assert wiring_figures(swapped)["wiring_leak"] == pytest.approx(-0.27e-15 / (2 * 40.5e-15))


def test_wiring_figures_refuse_garbled_capacitors():
    assert farads("2.5f") == pytest.approx(2.5e-15) and farads("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ModelError):
        couplings(EXTRACTED.replace("0.2f", "0.2q"), "pintherm_sampler")
    with pytest.raises(ModelError):
        wiring_figures(EXTRACTED.replace("X3 ip outn", "X3 ix outn"))


def test_drawn_ratios_take_the_wiring_in_parallel_with_the_units():
    # one unit a bank, a side of the pair and a side of Cint: 40.5 fF each at 2 fF/um2
    assert drawn_ratios(EXTRACTED.replace("Cw7 ip xp 0.05f", "")) == (pytest.approx(1.0), pytest.approx(1.0))
    wired = EXTRACTED.replace(".ends", "Cw9 xp bot_hi 4.05f\nCw10 bot_a xn 2.025f\nCw11 outp in 4.05f\n.ends")
    alpha, cint = drawn_ratios(wired)
    # VBE: the joined pair settles at m = 42.525 / 83.025 of VBE; Cint is 40.5 fF on ip and 44.55 fF on in
    m = 42.525 / 83.025
    vbe_gain = 40.5 * m / 40.5 + 42.525 * (1 - m) / 44.55
    # dVBE: the banks, 44.55 and 40.5 fF, start from +0.5 and -0.5 and settle at m
    m = (44.55 - 40.5) * 0.5 / 85.05
    dvbe_gain = -(44.55 * (m - 0.5) / 40.5 - 40.5 * (m + 0.5) / 44.55)
    assert cint == pytest.approx(1 / vbe_gain)
    assert alpha == pytest.approx(dvbe_gain / vbe_gain)
    with pytest.raises(ModelError):
        drawn_ratios(EXTRACTED.replace("X5 xp bot_b", "X5 xp bot_x"))
    with pytest.raises(ModelError):
        drawn_ratios(EXTRACTED.replace("X3 ip outn", "X3 ip outx"))


def test_drawn_alpha_loses_a_bank_plate_coupled_to_the_other_summing_node():
    # a tenth of a unit from one bank's plate to the other side's summing node: each side loses it, from
    # either side alike, and the VBE gain does not move
    m = -4.05 * 0.5 / 85.05
    expected = (0.5 - m) + 0.9 * (0.5 + m)
    for cross in ("Cx xp bot_lo 4.05f", "Cx xn bot_hi 4.05f"):
        alpha, cint = drawn_ratios(EXTRACTED.replace(".ends", cross + "\n.ends"))
        assert cint == pytest.approx(1.0)
        assert alpha == pytest.approx(expected)
        assert 0.94 < alpha < 0.96


def test_drawn_ratios_count_the_floating_pair():
    # in a VBE transfer the banks float: 4.05 fF from bot_a to bot_lo drags bot_lo, which passes it to xn
    coupled = EXTRACTED.replace(".ends", "Cf bot_a bot_lo 4.05f\n.ends")
    follow = 4.05 / 44.55
    k = 4.05 * (1 - follow)
    m = (40.5 + k) / (81 + k)
    vbe_gain = m + (1 - m) * (1 + follow)
    alpha, cint = drawn_ratios(coupled)
    assert cint == pytest.approx(1 / vbe_gain)
    assert 1 / cint > 1.04
