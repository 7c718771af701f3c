"""Settled eight-state VBE and dVBE of this run's corner, for the ideal count of the conversion bench.

A bias and a front end are held in each DEM state and simulated from a supply ramp until they have settled, with
the models, corner and cells of the conversion run (the lines of its run.sp up to the cells). Writes
reference.sp and reference.log in SIGNOFF_DIR and exits non-zero when the simulation fails.
"""

import os
import subprocess
import sys

# steer inputs of each DEM state: one-hot at p for p < 4, one-cold at p - 4 after
STATES = [[int(bit == state % 4) ^ int(state >= 4) for bit in range(4)] for state in range(8)]


def header_lines(run_deck):
    lines = []
    with open(run_deck) as handle:
        for line in handle:
            lines.append(line.rstrip("\n"))
            if line.strip().lower() == ".include cells.spice":
                return lines
    raise RuntimeError(f"{run_deck} has no '.include cells.spice' line")


def reference_deck(header):
    body = ["* reference: bias and front end held in each of the eight DEM states"] + header[1:]
    body += ["Vref vdd_ref 0 pwl(0 0 5u {vdd})"]
    for state, steer in enumerate(STATES):
        pins = " ".join("vdd_ref" if bit else "0" for bit in steer)
        body += [
            f"Xb{state} vdd_ref 0 vdd_ref f{state} bp{state} bpc{state} bn{state} bnc{state} cm{state} pintherm_bias",
            f"Xf{state} f{state} 0 bp{state} bpc{state} {pins} e1_{state} e2_{state} pintherm_frontend",
        ]
    body += [".option num_threads=1 klu", ".tran 200n 80u 0 500n", ".control", "set num_threads=1", "run"]
    for state in range(8):
        low, high = (f"e1_{state}", f"e2_{state}") if state < 4 else (f"e2_{state}", f"e1_{state}")
        body += [
            f"meas tran vlo{state} find v({low}) at=80u",
            f"meas tran vhi{state} find v({high}) at=80u",
            f"let diff{state} = v({high}) - v({low})",
            f"meas tran early{state} find diff{state} at=70u",
            f"let vbe{state} = 1000*vlo{state}",
            f"let dvbe{state} = 1000*(vhi{state} - vlo{state})",
            f"let drift{state} = 1e6*abs(vhi{state} - vlo{state} - early{state})",
            f'echo "static_s{state}_vbe_mv = $&vbe{state}"',
            f'echo "static_s{state}_dvbe_mv = $&dvbe{state}"',
            f'echo "static_s{state}_drift_uv = $&drift{state}"',
        ]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        deck = reference_deck(header_lines(os.path.join(folder, "run.sp")))
    except (OSError, RuntimeError) as error:
        print(f"reference_states: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "reference.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "reference.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"reference_states: ngspice exited with {result.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
