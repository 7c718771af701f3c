"""Datasheet curves from the folders of one signoff run.

    python3 doc/plots.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is build/signoff/pintherm/spec after `signoff run signoff/pintherm.toml` (make datasheet-plots).
Every curve names the run folder it was drawn from in its caption in the datasheet.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_C = 2.5
CLOCK_HZ = 1e6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class PlotError(Exception):
    """A run folder lacks what a curve needs."""


def load(path, columns):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or not len(data):
        raise PlotError(f"{path} has fewer than {columns} columns")
    return data


def figure():
    fig, axis = plt.subplots(figsize=(5.6, 3.4), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


def count_vs_temperature(spec, out):
    fig, axis = figure()
    for corner in CORNERS:
        data = load(os.path.join(spec, "model", f"{corner}_sample_1", "error_curve.txt"), 4)
        axis.plot(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("1024-cycle count")
    axis.legend()
    save(fig, out, "count_vs_temperature.png")


def error_after_trim(spec, out):
    fig, axis = figure()
    runs = 0
    for corner in CORNERS:
        paths = sorted(glob.glob(os.path.join(spec, "model", f"{corner}_sample_*", "error_curve.txt")))
        if not paths:
            raise PlotError(f"no model sample at {corner}")
        for path in paths:
            data = load(path, 4)
            axis.plot(data[:, 0], data[:, 3], color=COLOURS[corner], linewidth=0.4, alpha=0.6)
            runs += 1
        axis.plot([], [], color=COLOURS[corner], label=f"{corner} ({len(paths)} samples)")
    for limit in (-LIMIT_C, LIMIT_C):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Error after trim (C)")
    axis.legend(fontsize=8)
    save(fig, out, "error_after_trim.png")
    return runs


def dvbe_spread(spec, out):
    result = measure.spread_figures(measure.read_samples(os.path.join(spec, "frontend")))
    names = ["single state", "one swap position", "eight states"]
    values = [result["state_3sigma_worst_pct"], result["swap_3sigma_worst_pct"], result["eight_state_3sigma_pct"]]
    fig, axis = figure()
    axis.bar(names, values, color=["tab:gray", "tab:orange", "tab:blue"])
    axis.set_yscale("log")
    axis.axhline(0.1, color="black", linestyle="--", linewidth=0.8)
    axis.set_ylabel(f"dVBE spread, 3 sigma (%), {result['samples']} samples")
    save(fig, out, "dvbe_spread.png")


def ota_loop(spec, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.6, 4.4), dpi=110, sharex=True)
    for corner in CORNERS:
        data = load(os.path.join(spec, "ota", corner, "ota_loop.txt"), 4)
        gain.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
        phase.semilogx(data[:, 0], data[:, 3], color=COLOURS[corner])
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    save(fig, out, "ota_loop.png")


def bias_startup(spec, out):
    fig, axis = figure()
    for corner in CORNERS:
        data = load(os.path.join(spec, "bias", corner, "bias_current.txt"), 2)
        axis.plot(data[:, 0] * 1e6, data[:, 1] * 1e6, color=COLOURS[corner], label=corner)
    axis.set_xlabel("Time from the start of the VDD ramp (us)")
    axis.set_ylabel("Bias current (uA)")
    axis.legend()
    save(fig, out, "bias_startup.png")


def ripple_shift(spec, out):
    """The integrator's dVBE step against the time from a supply edge to the top plates opening in p1, for edges
    of each sense, from every run of the ripple bench (its command's log); the banks' reading dashed."""
    fig, axis = figure()
    tenths = sorted(set(measure.RIPPLE_NEAR_TENTHS + measure.RIPPLE_FAR_TENTHS))
    for corner in CORNERS:
        path = os.path.join(spec, "ripple", corner, "command.log")
        if not os.path.exists(path):
            raise PlotError(f"{path} is missing")
        with open(path) as handle:
            figures = measure.read_figures(handle.read())
        for prefix, style in (("output", "-"), ("dvbe", "--")):
            quiet = measure.need(figures, f"{prefix}_quiet_mv")
            for sense, marker in (("rise", "o"), ("fall", "v")):
                shifts = [100 * (measure.need(figures, f"{prefix}_{sense}{x}_mv") - quiet) / quiet for x in tenths]
                label = f"{corner}, {sense}" if prefix == "output" else None
                axis.plot([x / 10 for x in tenths], shifts, linestyle=style, marker=marker, markersize=3,
                          color=COLOURS[corner], label=label)
    axis.set_xscale("symlog", linthresh=2.5)
    for limit in (-0.2, 0.2):
        axis.axhline(limit, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Supply edge before the top plates open (ns)")
    axis.set_ylabel("dVBE shift (%)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out, "ripple_shift.png")


def run_figures(path):
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        return measure.read_figures(handle.read())


def wake_cycles():
    """W, the controller's WAKE_CYCLES parameter as the RTL sets it."""
    path = os.path.join(ROOT, "rtl", "pintherm_ctrl.sv")
    with open(path) as handle:
        match = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", handle.read())
    if not match:
        raise PlotError(f"{path} sets no WAKE_CYCLES")
    return int(match.group(1))


def average_current_ua(rate_hz, cycles, active_ua, sleep_ua, wake):
    """Mean supply current of one-shot conversions from sleep at rate_hz: awake for the pd synchroniser (3 cycles),
    W wake-up cycles and the conversion (N + 4 cycles), asleep for the rest of each period."""
    awake_s = (3 + wake + cycles + 4) / CLOCK_HZ
    duty = np.minimum(np.asarray(rate_hz, dtype=float) * awake_s, 1.0)
    return sleep_ua + duty * (active_ua - sleep_ua)


def average_current(spec, out):
    vdd = 1.8
    conversion = run_figures(os.path.join(spec, "conversion", "tt", "run.log"))
    sleep = run_figures(os.path.join(spec, "sleep", "tt", "run.log"))
    flow = run_figures(os.path.join(spec, "flow", "tt", "command.log"))
    active = measure.need(conversion, "idd_ua") + measure.need(flow, "power_uw") / vdd
    asleep = measure.need(sleep, "idd_ua") + measure.need(flow, "sleep_power_uw") / vdd
    wake = wake_cycles()
    fig, axis = figure()
    for cycles in (128, 1024, 4096, 16384):
        top = CLOCK_HZ / (3 + wake + cycles + 4)
        rates = np.logspace(-2, np.log10(top), 200)
        axis.loglog(rates, average_current_ua(rates, cycles, active, asleep, wake), label=f"{cycles} cycles")
    axis.set_xlabel("Conversions per second, one-shot from power-down")
    axis.set_ylabel("Average supply current (uA)")
    axis.legend(fontsize=8)
    save(fig, out, "average_current.png")
    return active, asleep


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        count_vs_temperature(spec, out)
        runs = error_after_trim(spec, out)
        dvbe_spread(spec, out)
        ota_loop(spec, out)
        bias_startup(spec, out)
        ripple_shift(spec, out)
        active, asleep = average_current(spec, out)
    except (PlotError, measure.MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"curves written to {out} from {spec} ({runs} model runs); "
          f"{active:.2f} uA awake and {asleep:.4f} uA asleep at tt with the controller")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
