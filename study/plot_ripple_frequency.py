"""Ripple shift against frequency from the ripple_frequency runs: a text table and a PNG for the datasheet.

    python3 study/plot_ripple_frequency.py RUN_FOLDER FREQUENCIES TEXT_OUT PNG_OUT

RUN_FOLDER holds one folder for each run (signoff sim ... --at ripple_frequency=0,500k,1meg), and FREQUENCIES
lists every frequency that must be there, such as 500k,1meg.
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import FIGURE_LINE, MeasureError, need, ripple_shift_pct  # noqa: E402

SCALE = {"k": 1e3, "meg": 1e6}
FREQUENCY = r"(\d+(?:\.\d+)?)(k|meg)"
TAG = re.compile(rf"dvbe_f{FREQUENCY}_phase(\d+)_mv")
PHASES = 8


def hertz(text):
    """A frequency as ngspice writes it (500k, 1meg), in Hz."""
    match = re.fullmatch(FREQUENCY, text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a frequency such as 500k or 1meg")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_runs(folder):
    """The dVBE figures of every run log under folder. One that is garbled or printed twice fails."""
    logs = sorted(glob.glob(os.path.join(folder, "*", "run.log")))
    if not logs:
        raise MeasureError(f"there is no run log under {folder}")
    figures = {}
    for path in logs:
        with open(path) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if not match or not match.group(1).startswith("dvbe_"):
                    continue
                name, value = match.groups()
                try:
                    value = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {name} = {value} is not a number") from None
                if name in figures:
                    raise MeasureError(f"{name} is printed twice")
                figures[name] = value
    return figures


def frequency_shifts(figures, frequencies):
    """[(frequency in Hz, worst shift over the phases in %)] for each of frequencies, lowest first."""
    quiet = need(figures, "dvbe_quiet_mv")
    phases = {}
    for name in figures:
        match = TAG.fullmatch(name)
        if match:
            frequency = hertz(match.group(1) + match.group(2))
            phases.setdefault(frequency, {})[int(match.group(3))] = need(figures, name)
    if unasked := sorted(set(phases) - set(frequencies)):
        raise MeasureError(f"the runs printed {unasked[0]:g} Hz, which was not asked for")
    rows = []
    for frequency in sorted(set(frequencies)):
        found = phases.get(frequency, {})
        if missing := [phase for phase in range(PHASES) if phase not in found]:
            raise MeasureError(f"no phase {missing[0]} at {frequency:g} Hz")
        rows.append((frequency, ripple_shift_pct(quiet, [found[phase] for phase in range(PHASES)])))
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
    if len(argv) != 5:
        print("usage: plot_ripple_frequency.py RUN_FOLDER FREQUENCIES TEXT_OUT PNG_OUT", file=sys.stderr)
        return 2
    try:
        frequencies = [hertz(word) for word in argv[2].split(",")]
        rows = frequency_shifts(read_runs(argv[1]), frequencies)
    except (OSError, MeasureError) as error:
        print(f"plot_ripple_frequency: {error}", file=sys.stderr)
        return 1
    write_table(rows, argv[3], "ripple_frequency bench at tt, every drawn leaf extracted (make ripple-frequency)")
    plot(rows, argv[4])
    with open(argv[3]) as handle:
        print(handle.read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
