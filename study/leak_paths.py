"""The integrator's leak and drift at each corner, as drawn and with each switch group made ideal in turn.

    python3 study/leak_paths.py SPEC_FOLDER GROUPS CORNERS     (GROUPS and CORNERS with commas between them)
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import MeasureError, need, read_figures  # noqa: E402


def leak_of(folder, bench, corner):
    path = os.path.join(folder, bench, corner, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        figures = read_figures(handle.read())
    return need(figures, "leak_slope_pct"), need(figures, "leak_offset_uv")


def leak_rows(folder, groups, corners):
    """(corner, variant, leak % a cycle, drift uV a cycle), the drawn sampler first at each corner."""
    rows = []
    for corner in corners:
        for variant, bench in [("drawn", "integrator")] + [(group, f"integrator_ideal_{group}") for group in groups]:
            rows.append((corner, variant) + leak_of(folder, bench, corner))
    return rows


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = leak_rows(argv[1], argv[2].split(","), argv[3].split(","))
    except MeasureError as error:
        print(f"leak_paths: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':20} {'switches':9} {'leak %':>9} {'drift uV':>9}")
    for corner, variant, leak, drift in rows:
        print(f"{corner:20} {variant:9} {leak:9.4f} {drift:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
