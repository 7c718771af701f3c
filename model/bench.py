"""Model runs for sign-off and for the records.

    python3 -m model.bench temperature    command of the model bench: error after trim at this corner and sample
    python3 -m model.bench agreement      post step of the conversion bench: model count against the transistors
    python3 -m model.bench sweep FOLDER   make model-sweep: many samples at tt, noise spread and linearity
"""

import os
import sys
import time

import numpy as np

from model import transfer as transfer_constants
from model.accuracy import TRIM_TEMP_C, Sensor, Transfer, grid, temperature_error
from model.errors import ModelError
from model.frontend import TEMPS_C, simulate_frontend
from model.integrator import measure_integrator
from model.netlist import alpha_of, drawn_ratios, wiring_figures
from model.noise import measure_noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK_TEMPS_C = (-40.0, 27.0, 125.0)
LEVEL_STATE = 0
NOISE_REPEATS = 64
# counted cycles of the resolution modes, osr = 0 to 3
RESOLUTIONS = (128, 1024, 4096, 16384)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run this through signoff")
    return value


def read(path):
    if not os.path.exists(path):
        raise ModelError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def build_sensor(header, cells_text, folder, temps=TEMPS_C):
    """Front-end sweep, integrator deck and noise deck of this corner and sample, then the sensor they make."""
    alpha, cint = drawn_ratios(cells_text)
    frontend = simulate_frontend(header, temps, folder)
    levels = {}
    for temp in DECK_TEMPS_C:
        vbe, dvbe = frontend.at([temp])
        levels[temp] = (float(vbe[LEVEL_STATE, 0]), float(vbe[LEVEL_STATE, 0] + dvbe[LEVEL_STATE, 0]))
    integrator = measure_integrator(header, levels, folder)
    for temp in DECK_TEMPS_C:
        if temp not in integrator:
            raise ModelError(f"the integrator deck left no result at {temp} C")
        integrator[temp]["levels"] = levels[temp]
    noise = measure_noise(header, list(DECK_TEMPS_C), folder)
    return Sensor(frontend, alpha, cint, integrator, noise)


def transfer():
    return Transfer(transfer_constants.COEFFICIENTS)


def seed_of(text):
    """A fixed noise seed from signoff's sample seed, so a rerun gives the same figures.

    A run without mismatch has an empty sample seed and takes the noise sequence of seed 0.
    """
    if text == "":
        text = "0"
    try:
        return 7919 * int(text) + 17
    except ValueError as error:
        raise ModelError(f"SIGNOFF_SEED {text!r} is not an integer") from error


def temperature():
    folder = environment("SIGNOFF_DIR")
    header = ["* pintherm model decks", f".include {environment('SIGNOFF_HEADER')}",
              f".include {environment('SIGNOFF_NETLIST')}"]
    start = time.process_time()
    sensor = build_sensor(header, read(environment("SIGNOFF_NETLIST")), folder)
    simulated = time.process_time()
    seed = seed_of(os.environ.get("SIGNOFF_SEED", "0"))
    gains = sensor.gains(np.array(DECK_TEMPS_C))
    for index, temp in enumerate(DECK_TEMPS_C):
        tag = f"{int(temp)}".replace("-", "m")
        print(f"gain_dvbe_{tag} = {gains[0][index]:.6f}")
        print(f"gain_vbe_{tag} = {gains[1][index]:.6f}")
        print(f"leak_pct_{tag} = {100 * gains[2][index]:.5f}")
        print(f"drift_uv_{tag} = {1e6 * gains[3][index]:.3f}")

    for cycles in RESOLUTIONS:
        # 1024 cycles keeps the first release's figure names
        tag = "" if cycles == 1024 else f"_{cycles}"
        run_seed = seed if cycles == 1024 else seed + cycles
        result = temperature_error(sensor, transfer(), cycles, run_seed)
        if cycles == 1024:
            np.savetxt(os.path.join(folder, "error_curve.txt"),
                       np.column_stack([result["temps"], result["count"], result["fine"], result["curve"],
                                        result["inverse_curve"]]),
                       header="temp_c count fine_count error_after_trim_c error_after_inverse_trim_c")
        print(f"temp_error{tag}_c = {result['temp_error_c']:.4f}")
        print(f"temp_error_inv{tag}_c = {result['temp_error_inv_c']:.4f}")
        print(f"worst_temp{tag}_c = {result['worst_temp_c']:.4f}")
        print(f"worst_temp_inv{tag}_c = {result['worst_temp_inv_c']:.4f}")
        print(f"flat_step{tag}_c = {result['flat_step_c']:.4f}")
        if cycles == 1024:
            print(f"temp_error_fine_c = {result['temp_error_fine_c']:.4f}")
            print(f"trim_count = {result['trim_count']}")
        spread = noise_spread(sensor, cycles, run_seed + 1)
        print(f"noise_count_sigma{tag} = {spread['count_sigma']:.5f}")
        print(f"noise_temp_sigma{tag}_c = {spread['temp_sigma_c']:.5f}")
        print(f"noise_count_spread{tag} = {spread['count_spread']}")
        print(f"count_step{tag}_c = {spread['count_step_c']:.5f}")

    # noiseless fine counts at tt and nominal mismatch are what make transfer fits
    temps = grid()
    _, fine = sensor.convert(temps, 1024)
    np.savetxt(os.path.join(folder, "mu_curve.txt"), np.column_stack([temps, fine / 1024]), header="temp_c mu")
    trim_index = int(np.argmin(np.abs(temps - TRIM_TEMP_C)))
    noiseless = transfer()(fine / 1024) - temps
    print(f"linearity_c = {np.abs(noiseless - noiseless[trim_index]).max():.4f}")
    print(f"alpha = {sensor.alpha:.4f}")
    print(f"cint_units = {sensor.cint:.4f}")
    print_wiring(read(environment("SIGNOFF_NETLIST")))
    print(f"cpu_s = {time.process_time() - start + child_cpu():.1f}")
    print(f"loop_cpu_s = {time.process_time() - simulated:.2f}")
    return 0


def print_wiring(cells_text):
    """The sampler's wiring figures, from its extraction once it is drawn (the schematic has no wiring)."""
    print(f"alpha_units = {alpha_of(cells_text)[0]:.4f}")
    wiring = wiring_figures(cells_text)
    # either sign locks the bitstream into dead zones, so the row takes the magnitude
    print(f"wiring_leak_pct = {100 * abs(wiring['wiring_leak']):.5f}")
    print(f"wiring_leak_signed_pct = {100 * wiring['wiring_leak']:.5f}")
    print(f"wiring_plate_ff = {1e15 * wiring['plate_f']:.4f}")
    print(f"wiring_cross_ff = {1e15 * wiring['cross_f']:.4f}")
    print(f"wiring_straight_ff = {1e15 * wiring['straight_f']:.4f}")
    print(f"wiring_opposite_ff = {1e15 * wiring['opposite_f']:.4f}")
    worst = 0.0
    for net, (to_xp, to_xn) in wiring["phases"].items():
        print(f"phase_{net}_xp_ff = {1e15 * to_xp:.4f}")
        print(f"phase_{net}_xn_ff = {1e15 * to_xn:.4f}")
        worst = max(worst, abs(to_xp - to_xn))
    print(f"phase_imbalance_ff = {1e15 * worst:.4f}")


def noise_spread(sensor, cycles, seed):
    """Spread of the 27 C count from noise alone, over repeated conversions of one part; an estimate from .noise."""
    repeats = np.full(NOISE_REPEATS, TRIM_TEMP_C)
    count, fine = sensor.convert(repeats, cycles, seed)
    # temperature a count at 27 C, from the noiseless fine counts one degree either side
    _, edges = sensor.convert([TRIM_TEMP_C - 1.0, TRIM_TEMP_C + 1.0], cycles)
    slope = (transfer()(edges[1] / cycles) - transfer()(edges[0] / cycles)) / (edges[1] - edges[0])
    return {"count_sigma": float(np.std(fine)), "temp_sigma_c": float(np.std(fine) * slope),
            "count_spread": int(count.max() - count.min()), "count_step_c": float(slope)}


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def agreement():
    """128 cycles of the model at the conversion's corner, fed from the same decks, against the transistors."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import measure
    from reference_states import header_lines

    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    figures = measure.read_figures(read(os.path.join(folder, "run.log")))
    try:
        cycles = int(measure.need(figures, "cycles"))
        count = measure.decode_bits([measure.need(figures, f"count{bit}_v") for bit in range(measure.COUNT_BITS)], vdd)
        residue = measure.need(figures, "residue_mv") * 1e-3
    except measure.MeasureError as error:
        raise ModelError(str(error)) from error
    try:
        header = header_lines(os.path.join(folder, "run.sp"))
    except (OSError, RuntimeError) as error:
        raise ModelError(str(error)) from error
    sensor = build_sensor(header, read(os.path.join(folder, "cells.spice")), folder)
    model_count, model_fine = sensor.convert([temp], cycles)
    vbe, dvbe = sensor.frontend.at([temp])
    gain_dvbe, gain_vbe, _, _ = sensor.gains(np.array([temp]))
    step = gain_vbe[0] * np.mean(vbe) + gain_dvbe[0] * sensor.alpha * np.mean(dvbe)
    transistor_fine = count - residue * sensor.cint / step
    print(f"model_count = {int(model_count[0])}")
    print(f"model_fine = {model_fine[0]:.4f}")
    print(f"transistor_fine = {transistor_fine:.4f}")
    print(f"model_error = {abs(int(model_count[0]) - count)}")
    print(f"model_fine_error = {abs(model_fine[0] - transistor_fine):.4f}")
    print(f"model_temp_c = {transfer()(model_fine[0] / cycles):.3f}")
    return 0


SWEEP_FIGURES = ("temp_error_c", "temp_error_fine_c", "linearity_c", "noise_count_sigma", "noise_temp_sigma_c")


def sweep_summary(runs):
    """Statistics over many model runs; runs is a list of figure dicts, one a run."""
    if len(runs) < 2:
        raise ModelError(f"{len(runs)} model runs, at least 2 needed")
    lines = [f"runs = {len(runs)}"]
    for name in SWEEP_FIGURES:
        values = []
        for figures in runs:
            if name not in figures or not np.isfinite(figures[name]):
                raise ModelError(f"a model run printed no {name}")
            values.append(figures[name])
        values = np.array(values)
        lines += [f"{name}_mean = {values.mean():.4f}", f"{name}_sigma = {values.std(ddof=1):.4f}",
                  f"{name}_max = {values.max():.4f}"]
    errors = np.array([figures["temp_error_c"] for figures in runs])
    lines += [f"runs_over_2p5_c = {int((errors > 2.5).sum())}", f"runs_over_1p0_c = {int((errors > 1.0).sum())}"]
    return "\n".join(lines)


def sweep(folder):
    """Statistics over the mismatch samples in folder; the nominal run that signoff adds for the typical row is
    not a sample and is left out."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import measure

    runs = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        log = os.path.join(folder, name, "command.log")
        if "_sample_" in name and os.path.exists(log):
            runs.append(measure.read_figures(read(log)))
    print(sweep_summary(runs))
    return 0


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "sweep":
            return sweep(argv[2])
        if argv[1:] == ["temperature"]:
            return temperature()
        if argv[1:] == ["agreement"]:
            return agreement()
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
