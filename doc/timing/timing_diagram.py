"""The datasheet's timing diagram, from an Icarus run of the controller's RTL.

    python3 doc/timing/timing_diagram.py OUT_PNG

The waveforms come from rtl/pintherm_ctrl.sv driven by doc/timing/timing_tb.sv, so the diagram follows the RTL.
"""

import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# the controller instantiates the kit's clock gate, so Icarus needs the kit's functional cell models
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
KIT_MODELS = [os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
SIGNALS = ["pd", "pwr", "start", "cont", "int_rst", "done", "drdy", "count"]


class DiagramError(Exception):
    """The simulation failed or its dump lacks a signal."""


def read_vcd(path):
    """{signal: [(time in ns, value)]} for the scalar and vector signals of a VCD file; x and z read as None."""
    codes = {}
    changes = {}
    time = 0
    with open(path) as handle:
        text = handle.read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise DiagramError(f"{path} has no timescale")
    nanoseconds = int(scale.group(1)) * UNITS_NS[scale.group(2)]
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "$var":
            codes[words[3]] = words[4]
            changes.setdefault(words[4], [])
        elif words[0].startswith("#"):
            time = int(words[0][1:]) * nanoseconds
        elif words[0][0] in "01xzXZ" and len(words) == 1 and words[0][1:] in codes:
            value = words[0][0]
            changes[codes[words[0][1:]]].append((time, None if value in "xzXZ" else int(value)))
        elif words[0][0] == "b" and len(words) == 2 and words[1] in codes:
            bits = words[0][1:]
            changes[codes[words[1]]].append((time, None if set(bits) & set("xzXZ") else int(bits, 2)))
    return changes


def simulate(folder):
    image = os.path.join(folder, "timing.vvp")
    dump = os.path.join(folder, "timing.vcd")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f'-DDUMP="{dump}"', "-s", "timing_tb", "-o", image,
         os.path.join(ROOT, "rtl", "pintherm_ctrl.sv"), os.path.join(ROOT, "doc", "timing", "timing_tb.sv"),
         *KIT_MODELS],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise DiagramError(f"iverilog failed: {compile_run.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder, timeout=60)
    except subprocess.TimeoutExpired as error:
        raise DiagramError("the timing testbench did not finish: a conversion never ended") from error
    if run.returncode != 0 or not os.path.exists(dump):
        raise DiagramError(f"vvp failed: {run.stdout.strip()} {run.stderr.strip()}")
    return read_vcd(dump)


def draw(changes, out):
    missing = [name for name in SIGNALS if not changes.get(name)]
    if missing:
        raise DiagramError(f"the dump lacks {', '.join(missing)}")
    end = max(time for name in SIGNALS for time, _ in changes[name])
    fig, axis = plt.subplots(figsize=(8.0, 3.6), dpi=110)
    for row, name in enumerate(reversed(SIGNALS)):
        points = changes[name]
        if name == "count":
            for (time, value), (next_time, _) in zip(points, points[1:] + [(end, None)]):
                axis.plot([time / 1e3, next_time / 1e3], [row + 0.4, row + 0.4], color="black", linewidth=0.8)
                axis.plot([time / 1e3, next_time / 1e3], [row, row], color="black", linewidth=0.8)
                axis.plot([time / 1e3, time / 1e3], [row, row + 0.4], color="black", linewidth=0.8)
                axis.text((time + next_time) / 2e3, row + 0.2, "x" if value is None else str(value),
                          ha="center", va="center", fontsize=7)
        else:
            times = [time / 1e3 for time, _ in points] + [end / 1e3]
            values = [row + 0.7 * (value or 0) for _, value in points]
            axis.step(times, values + values[-1:], where="post", color="tab:blue", linewidth=1.0)
    axis.set_yticks([row + 0.35 for row in range(len(SIGNALS))])
    axis.set_yticklabels(list(reversed(SIGNALS)))
    axis.set_xlabel("Time (us), 1 MHz clock, osr = 0 (128 cycles)")
    axis.set_xlim(0, end / 1e3)
    axis.grid(True, axis="x", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory() as folder:
            draw(simulate(folder), argv[1])
    except (DiagramError, OSError) as error:
        print(f"timing_diagram: {error}", file=sys.stderr)
        return 1
    print(f"timing diagram written to {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
