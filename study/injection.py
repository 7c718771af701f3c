"""Bank gate injection: the integrator bench's dVBE step error with the drawn bank gates less that with ideal switches.

    python3 study/injection.py DRAWN_SPEC_FOLDER IDEAL_SPEC_FOLDER CORNER...
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import MeasureError, need, read_figures  # noqa: E402


def step_errors(folder, corner):
    path = os.path.join(folder, corner, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        figures = read_figures(handle.read())
    return need(figures, "step_err_a_pct"), need(figures, "step_err_v_pct")


def injection_rows(drawn, ideal):
    """(corner, drawn dVBE error, ideal dVBE error, injection, drawn VBE error) for each corner, all in %."""
    rows = []
    for corner in drawn:
        if corner not in ideal:
            raise MeasureError(f"no ideal run at {corner}")
        rows.append((corner, drawn[corner][0], ideal[corner][0], drawn[corner][0] - ideal[corner][0],
                     drawn[corner][1]))
    return rows


def main(argv):
    if len(argv) < 4:
        print("usage: injection.py DRAWN_SPEC_FOLDER IDEAL_SPEC_FOLDER CORNER...", file=sys.stderr)
        return 2
    try:
        drawn = {corner: step_errors(argv[1], corner) for corner in argv[3:]}
        ideal = {corner: step_errors(argv[2], corner) for corner in argv[3:]}
        rows = injection_rows(drawn, ideal)
    except MeasureError as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':10} {'drawn %':>9} {'ideal %':>9} {'injection %':>12} {'VBE step %':>11}")
    for corner, drawn_a, ideal_a, injection, drawn_v in rows:
        print(f"{corner:10} {drawn_a:9.3f} {ideal_a:9.3f} {injection:12.3f} {drawn_v:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
