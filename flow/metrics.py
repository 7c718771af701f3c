"""Figures of the controller's flow run, read from the reports that flow/run.sh leaves."""

import argparse
import math
import re
import sys

# Physical-only rows of report_cell_usage, left out of the controller's own area
PHYSICAL_ROWS = ("Fill cell", "Tap cell", "Endcap cell")

# CTS balances its leaves with dummy loads whose outputs drive no net, so they have nothing to annotate.
DUMMY_LOAD = re.compile(r"clkload\d+/\w+")


class MetricsError(Exception):
    pass


def section(report, name):
    """Text between the '== NAME' line and the next '== ' line."""
    match = re.search(rf"^== {re.escape(name)}\b[^\n]*\n(.*?)(?=^== |\Z)", report, re.M | re.S)
    if not match:
        raise MetricsError(f"the report has no '{name}' section")
    return match.group(1)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MetricsError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MetricsError(f"{what} is {text}, so something is unconstrained")
    return value


def one_line(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise MetricsError(f"expected one line of {what}, found {len(found)}")
    return found[0]


def check_constraints(report):
    """check_setup must print nothing, and every driver but CTS's dummy loads must be annotated."""
    gaps = section(report, "check_setup").strip()
    if gaps:
        raise MetricsError(f"check_setup reports gaps in the constraints: {gaps.splitlines()[0]}")
    annotation = section(report, "unannotated")
    count = int(one_line(annotation, r"^Found (\d+) unannotated drivers\.", "unannotated drivers"))
    partial = int(one_line(annotation, r"^Found (\d+) partially unannotated drivers\.", "partial drivers"))
    listed = re.findall(r"^ (\S+)$", annotation, re.M)
    if len(listed) != count + partial:
        raise MetricsError(f"{count + partial} drivers lack parasitics, but {len(listed)} are listed")
    missing = [driver for driver in listed if not DUMMY_LOAD.fullmatch(driver)]
    if missing:
        raise MetricsError(f"drivers without parasitics: {' '.join(missing)}")


def slacks(report):
    """(setup, hold) worst slack in ns of one corner's report."""
    text = section(report, "slack")
    setup = one_line(text, r"^worst slack max (\S+)$", "setup slack")
    hold = one_line(text, r"^worst slack min (\S+)$", "hold slack")
    return number(setup, "setup slack"), number(hold, "hold slack")


def worst(by_corner):
    """The least value and its corner, from {corner: value}."""
    if not by_corner:
        raise MetricsError("no corner was timed")
    corner = min(by_corner, key=lambda name: (by_corner[name], name))
    return by_corner[corner], corner


def route_violations(route_log, drc_report):
    """Violations after the detailed router's last iteration, from its log and checked against its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise MetricsError("the detailed router's log gives no count of violations")
    if "Complete detail routing" not in route_log:
        raise MetricsError("the detailed router's log does not reach the end of routing")
    last = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != last:
        raise MetricsError(f"the router's log ends with {last} violations but its report lists {listed}")
    return last


def cell_area(report):
    """(area in um2, count) of the standard cells without fill, taps and end caps."""
    text = section(report, "cells")
    rows = dict()
    for label, count, area in re.findall(r"^  (\S.*?)\s+(\d+)\s+(\d+\.\d+)$", text, re.M):
        if label.startswith("sky130_"):
            continue
        rows[label] = (int(count), float(area))
    if "Total" not in rows:
        raise MetricsError("the cell report has no Total row")
    count, area = rows.pop("Total")
    if sum(row[0] for row in rows.values()) != count:
        raise MetricsError("the cell report's rows do not add up to its Total")
    for label in PHYSICAL_ROWS:
        if label in rows:
            count -= rows[label][0]
            area -= rows[label][1]
    if count <= 0 or area <= 0:
        raise MetricsError("the cell report holds no logic")
    return area, count


def total_power_uw(report, name="power"):
    """Total of the report_power table in the report's section of that name, in uW."""
    text = section(report, name)
    if "Power (Watts)" not in text:
        raise MetricsError("the power report has no table in watts")
    line = one_line(text, r"^Total\s+(.*)$", "total power")
    fields = line.split()
    if len(fields) != 5:
        raise MetricsError(f"the total power line has {len(fields)} fields, not 5")
    return number(fields[3], "total power") * 1e6


def sleep_power_uw(report):
    """Total power with the sleep state's activity, which must come out below the converting power: a figure as
    large means that the quiet clock and inputs did not take."""
    asleep = total_power_uw(report, "sleep power")
    converting = total_power_uw(report)
    if not 0 < asleep < converting:
        raise MetricsError(f"the power asleep, {asleep:.3f} uW, is not below the {converting:.3f} uW converting")
    return asleep


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=REPORT",
                        help="one sta.tcl report for each corner whose slack counts")
    parser.add_argument("--power", required=True, metavar="CORNER=REPORT",
                        help="the sta.tcl report whose cells and power are printed")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)

    try:
        setup, hold = {}, {}
        for item in args.timing:
            corner, _, path = item.partition("=")
            if not path:
                raise MetricsError(f"--timing takes CORNER=REPORT, not {item!r}")
            report = read(path)
            check_constraints(report)
            setup[corner], hold[corner] = slacks(report)
        corner, _, path = args.power.partition("=")
        if not path:
            raise MetricsError(f"--power takes CORNER=REPORT, not {args.power!r}")
        report = read(path)
        check_constraints(report)
        area, count = cell_area(report)
        power = total_power_uw(report)
        sleep_power = sleep_power_uw(report)
        violations = route_violations(read(args.route_log), read(args.drc_report))
        worst_setup, setup_corner = worst(setup)
        worst_hold, hold_corner = worst(hold)
    except MetricsError as error:
        print(f"flow metrics: {error}", file=sys.stderr)
        return 1

    for name in setup:
        print(f"corner {name}: setup slack {setup[name]:.3f} ns, hold slack {hold[name]:.3f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; {count} cells without fill and taps; "
          f"power at {corner}")
    print(f"setup_slack_ns = {worst_setup:.3f}")
    print(f"hold_slack_ns = {worst_hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_uw = {power:.2f}")
    print(f"sleep_power_uw = {sleep_power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
