"""The ripple row's bench: the eight-state dVBE with a 5 MHz square wave on VDD, one ngspice run a ripple phase.

    python3 benches/ripple.py [near]

runs through signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR). Each run is a plain deck
made of benches/ripple_circuit.inc and the control lines of ripple_decisions.inc and ripple_run.inc, in a folder
of its own under SIGNOFF_DIR, one ngspice thread each. A short run without ripple first finds where p1 falls in
the ripple's 200 ns period; the run without ripple over a whole DEM rotation and one run for each edge of
measure.RIPPLE_TAGS (with near, measure.RIPPLE_NEAR alone) then run side by side, RUN_SLOTS at a time. The cells that the configuration lists come from
SIGNOFF_NETLIST (their extraction once drawn), the others from their schematics. It prints every run's figures,
measure.ripple_figures of them and the front end's supply slope, and exits non-zero when a run or a figure fails.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model.errors import ModelError  # noqa: E402
from model.ngspice import run_deck, subcircuit  # noqa: E402

BENCHES = ROOT / "benches"
ANALOG = ROOT / "analog"
# The project's subcircuits that the circuit instantiates; those missing from signoff's netlist come from their
# schematics
CELLS = ("pintherm_bias", "pintherm_frontend", "pintherm_sampler", "pintherm_ota", "pintherm_comparator",
         "pintherm_clockgen")
# Runs at once: each takes one core, and signoff runs the other corners' benches beside them
RUN_SLOTS = 4
RIPPLE_HALF_PERIOD_S = 100e-9
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
# A singular-matrix warning does not void a run: the operating points and the supply sweep print it during gmin
# stepping, from which ngspice goes on to a solution. Every other problem line of the model's runner does.
TOLERATED = re.compile(r"^\s*warning: singular matrix", re.I)


class BenchError(Exception):
    """The bench can't be built or a run failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff")
    return value


def inline(path):
    """Lines of a bench file with its .include of another bench file (.inc) replaced by that file's lines."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match and match.group(1).endswith(".inc"):
            lines.extend(inline(path.parent / match.group(1)))
        else:
            lines.append(line)
    return lines


def circuit(netlist_text):
    """The circuit's lines with signoff's header and netlist in place of the file's own models and cells."""
    header = ["* pintherm ripple run", f".include {environment('SIGNOFF_HEADER')}",
              f".include {environment('SIGNOFF_NETLIST')}"]
    defined = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}
    for cell in CELLS:
        if cell not in defined:
            header.extend(subcircuit(ANALOG / f"{cell}.spice", cell))
    header.extend(subcircuit(ANALOG / "pintherm_integrator.spice", "pintherm_integrator"))
    body = []
    for line in (BENCHES / "ripple_circuit.inc").read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            target = match.group(1)
            if target.startswith("$PDK_ROOT/"):
                body.append(f".include {os.path.join(environment('PDK_ROOT'), target[len('$PDK_ROOT/'):])}")
            elif not target.startswith("../analog/"):
                raise BenchError(f"ripple_circuit.inc includes {target}, which the bench does not know")
            continue
        body.append(line)
    return header + body


# The runs' relative tolerance, in place of the configuration's 1e-4: at ss_cold the runs with a rising edge 1 ns and
# a falling edge 1.5 ns before p1 falls read +0.394 and -0.390 % on the integrator's step with it, against +0.404
# and -0.378 % at 1e-4 (every leaf extracted, 2026-12-25), in 0.43 times the CPU
RELTOL = "1e-3"


def control(lines):
    """A deck's control section around lines, after the loop's decisions for this corner."""
    return [".option klu", f".option reltol={RELTOL}", ".control", "set num_threads=1", *inline(BENCHES / "ripple_decisions.inc"),
            *inline(BENCHES / "ripple_window.inc"), *lines, ".endc", ".end"]


def p1_phase_deck(circuit_lines):
    """A run without ripple over the first two cycles that prints where p1 falls in the ripple's period."""
    return circuit_lines + control([
        "alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]",
        "save p1",
        "tran 0.5n 1.6u 0 $&max_step",
        "meas tran t_p1 when v(p1)=$&half fall=1 td=1.3u",
        "let p1_phase = t_p1 - 200e-9*floor(t_p1/200e-9)",
        "echo \"p1_phase_s = $&p1_phase\"",
    ])


def rotation_deck(circuit_lines, tag, delay_s):
    """One run over a DEM rotation; without ripple when delay_s is None, with the unit current's supply slope."""
    if delay_s is None:
        lines = ["let ripple_delay = 0", "let ripple_half = 0", "alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]"]
    else:
        lines = [f"let ripple_delay = {delay_s:.6e}", f"let ripple_half = {RIPPLE_HALF_PERIOD_S}",
                 f"alter @vripple[pulse] = [ -0.05 0.05 {delay_s:.6e} 1n 1n 99n 200n ]"]
    lines = [f"set tag = {tag}", *lines, *inline(BENCHES / "ripple_run.inc")]
    if delay_s is None:
        lines += ["setplot const", "alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]", "save i(vunit)",
                  "dc Vsupply 1.62 1.98 0.18", "let iu = i(vunit)/4", "let iu_mid = iu[1]",
                  "let islope_pct_per_v = 100*(iu[2] - iu[0])/(0.36*iu_mid)",
                  "echo \"islope_pct_per_v = $&islope_pct_per_v\""]
    return circuit_lines + control(lines)


def edge_delay_s(tag, p1_phase_s):
    """The square wave's delay that puts the middle of the tag's edge x before p1 falls."""
    match = re.fullmatch(r"(rise|fall)(\d+)", tag)
    if not match:
        raise BenchError(f"ripple tag {tag} is neither rise<tenths> nor fall<tenths>")
    delay = p1_phase_s - int(match.group(2)) * 1e-10 - 0.5e-9 - (100e-9 if match.group(1) == "fall" else 0.0)
    return delay - 200e-9 * (delay // 200e-9)


def run(deck, folder):
    """Run one deck in its folder as run.sp; its log's text."""
    text, _ = run_deck(deck, folder, "run", TOLERATED)
    return text


def figures_of(text, names):
    found = measure.read_figures(text)
    return {name: measure.need(found, name) for name in names}


def main(argv):
    if argv[1:] not in ([], ["near"]):
        raise BenchError("usage: ripple.py [near]")
    near_only = argv[1:] == ["near"]
    folder = Path(environment("SIGNOFF_DIR"))
    netlist_text = Path(environment("SIGNOFF_NETLIST")).read_text()
    lines = circuit(netlist_text)

    text = run("\n".join(p1_phase_deck(lines)) + "\n", folder / "p1_phase")
    p1_phase_s = figures_of(text, ["p1_phase_s"])["p1_phase_s"]
    print(f"p1_phase_ns = {p1_phase_s * 1e9:.4f}")

    tags = measure.RIPPLE_NEAR if near_only else measure.RIPPLE_TAGS
    runs = [("quiet", None)] + [(tag, edge_delay_s(tag, p1_phase_s)) for tag in tags]

    def one(case):
        tag, delay = case
        deck = "\n".join(rotation_deck(lines, tag, delay)) + "\n"
        log = run(deck, folder / tag)
        names = [f"{prefix}_{tag}_mv" for prefix in ("dvbe", "emitters", "output")]
        if delay is None:
            names.append("islope_pct_per_v")
        return tag, figures_of(log, names)

    printed = {}
    with ThreadPoolExecutor(RUN_SLOTS) as pool:
        for tag, values in pool.map(one, runs):
            for name, value in values.items():
                print(f"{name} = {value:.9g}")
                printed[name] = value
    for name, value in measure.ripple_figures(printed, near_only).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
