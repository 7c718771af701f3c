"""Ripple shift against frequency from a ripple_frequency run: a text table and a PNG for the datasheet.

    python3 study/plot_ripple_frequency.py RUN_LOG TEXT_OUT PNG_OUT
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import MeasureError, need, read_figures, ripple_shift_pct  # noqa: E402

SCALE = {"k": 1e3, "meg": 1e6}
TAG = re.compile(r"dvbe_f(\d+(?:\.\d+)?)(k|meg)_phase(\d+)_mv")


def frequency_shifts(figures):
    """[(frequency in Hz, worst shift over the phases in %)], lowest frequency first."""
    quiet = need(figures, "dvbe_quiet_mv")
    phases = {}
    for name in figures:
        match = TAG.fullmatch(name)
        if match:
            frequency = float(match.group(1)) * SCALE[match.group(2)]
            phases.setdefault(frequency, []).append(need(figures, name))
    if not phases:
        raise MeasureError("the run printed no ripple frequency")
    rows = []
    for frequency in sorted(phases):
        if len(phases[frequency]) < 8:
            raise MeasureError(f"{len(phases[frequency])} phases at {frequency:g} Hz, 8 needed")
        rows.append((frequency, ripple_shift_pct(quiet, phases[frequency])))
    return rows


def write_table(rows, path, source):
    with open(path, "w") as handle:
        handle.write(f"# ripple shift against frequency, {source}\n")
        handle.write("# frequency_mhz shift_pct\n")
        for frequency, shift in rows:
            handle.write(f"{frequency / 1e6:g} {shift:.4f}\n")


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=120)
    frequencies = [frequency / 1e6 for frequency, _ in rows]
    axes.semilogx(frequencies, [shift for _, shift in rows], "o-")
    axes.set_xticks(frequencies)
    axes.set_xticklabels([f"{frequency:g}" for frequency in frequencies])
    axes.minorticks_off()
    axes.axhline(0.05, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("dVBE shift (%)")
    axes.set_title("100 mV p-p square wave on VDD, tt", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_ripple_frequency.py RUN_LOG TEXT_OUT PNG_OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            rows = frequency_shifts(read_figures(handle.read()))
    except (OSError, MeasureError) as error:
        print(f"plot_ripple_frequency: {error}", file=sys.stderr)
        return 1
    write_table(rows, argv[2], "ripple_frequency bench at tt, front end extracted (make ripple-frequency)")
    plot(rows, argv[3])
    with open(argv[2]) as handle:
        print(handle.read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
