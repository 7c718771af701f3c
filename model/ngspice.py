"""Running the model's block decks in ngspice and reading what they print."""

import math
import os
import re
import subprocess
from pathlib import Path

from .errors import ModelError

ROOT = Path(__file__).resolve().parent.parent
INTEGRATOR_NETLIST = ROOT / "analog" / "pintherm_integrator.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The kit's models need these when the caller has not set up ngspice's start-up file.
KIT_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROBLEM_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|\berror:|aborted|timestep too small|no such (command|vector|variable)|"
    r"not available or has zero length|unable to (open|find)|can't (open|find)|unknown subckt|could not find|"
    r"singular matrix|too (many|few) parameters|^\s*\.?meas.*\bfailed!?\s*$",
    re.I,
)


def temperature_tag(temp):
    """Name suffix for a temperature: -40 gives m40, 27 gives 27."""
    if temp != int(temp):
        raise ModelError(f"temperature {temp} is not a whole number of degrees")
    temp = int(temp)
    return f"m{-temp}" if temp < 0 else str(temp)


def check_header(header):
    lines = [str(line) for line in header]
    if not lines or not lines[0].startswith("*"):
        raise ModelError("the header must start with a title line")
    if not lines[-1].strip().lower().startswith(".include"):
        raise ModelError("the header must end with the include of the cells")
    return lines


def subcircuit(path, name):
    """Lines of one subcircuit of a netlist file, from its .subckt line to its .ends, without the file's includes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from error
    lines, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise ModelError(f"{path} holds no complete subcircuit {name}")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise ModelError(f"the kit has no {path}")
    return path


def problems(text, tolerated=None):
    """Lines that void a run; those that tolerated (a compiled pattern) matches are left out."""
    return [line.strip() for line in text.splitlines()
            if PROBLEM_LINE.search(line) and not (tolerated and tolerated.search(line))]


def run_deck(deck, folder, name, tolerated=None):
    """Run one deck in folder with ngspice -b. Returns (log text, CPU seconds), and writes the CPU seconds to NAME.cpu.
    A problem line that tolerated matches does not void the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path, err_path = (folder / f"{name}{suffix}" for suffix in (".sp", ".log", ".err"))
    deck_path.write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("\n".join(KIT_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())

    # stderr goes to its own file, so that a warning can't land in the middle of a printed number. The CPU is the
    # child's own, from wait4, so that runs started side by side from threads each count only themselves.
    try:
        with open(log_path, "w") as log, open(err_path, "w") as err:
            child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=err,
                                     env=environment)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise ModelError(f"can't run ngspice: {error}") from error
    cpu = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.cpu").write_text(f"{cpu:.2f}\n")

    text = log_path.read_text(errors="replace")
    found = problems(text, tolerated) + problems(err_path.read_text(errors="replace"), tolerated)
    if child.returncode != 0:
        raise ModelError(f"ngspice exited with {child.returncode} on {deck_path}: {'; '.join(found[:3])}")
    if found:
        raise ModelError(f"ngspice reported a problem in {log_path}: {'; '.join(found[:3])}")
    return text, cpu


def read_figures(text):
    """The 'name = value' lines of a log as {name: text of the value}; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def need(figures, name):
    """The value printed under name as a finite float, or ModelError."""
    if name not in figures:
        raise ModelError(f"the log has no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise ModelError(f"{name} = {figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {figures[name]} is not finite")
    return value
