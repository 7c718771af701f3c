import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import metrics  # noqa: E402

CLEAN = """== check_setup
== unannotated
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/X
Found 0 partially unannotated drivers.
== end
"""


def timing_report(setup, hold):
    return (f"== corner test\n{CLEAN}== slack\nworst slack max {setup}\nworst slack min {hold}\n"
            "tns max 0.0000\n== paths\n")


CELLS = """== cells
Cell type report:                       Count       Area
  Fill cell                               531    2788.92
  Tap cell                                 70      87.58
  Clock buffer                              7     132.63
  Timing Repair Buffer                     28     274.01
  Inverter                                 30     112.61
  Clock inverter                            1       7.51
  Sequential cell                          39     983.44
  Multi-Input combinational cell          155     753.22
  Total                                   861    5139.93
"""

POWER = """== power
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.2126e-06 7.6454e-09 6.0926e-11 1.2204e-06  50.1%
Combinational        2.5750e-08 3.1958e-08 1.1648e-10 5.7824e-08   2.4%
Clock                7.1702e-07 4.4210e-07 3.0894e-11 1.1592e-06  47.6%
----------------------------------------------------------------
Total                1.9554e-06 4.8170e-07 2.0830e-10 2.4373e-06 100.0%
                          80.2%      19.8%       0.0%
"""

SLEEP_POWER = """== sleep power
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           8.1971e-08 0.0000e+00 9.8095e-10 8.2952e-08  26.3%
Combinational        1.1902e-08 1.9881e-09 1.1309e-09 1.5021e-08   4.8%
Clock                1.7135e-07 4.5696e-08 2.4379e-10 2.1729e-07  68.9%
----------------------------------------------------------------
Total                2.6522e-07 4.7684e-08 2.3556e-09 3.1526e-07 100.0%
                          84.1%      15.1%       0.7%
== awake while asleep
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.4, 20.3 ) on Layer met1
"""


# slacks of one corner

def test_slacks_known_answer():
    assert metrics.slacks(timing_report("1.0400", "0.5158")) == (1.04, 0.5158)


def test_slacks_keep_the_sign():
    assert metrics.slacks(timing_report("-0.2500", "0.1000")) == (-0.25, 0.1)


@pytest.mark.parametrize("setup, hold", [("INF", "0.1"), ("1.0", "nan"), ("1.0", "1,2")])
def test_slacks_refuse_unconstrained_or_garbled(setup, hold):
    with pytest.raises(metrics.MetricsError):
        metrics.slacks(timing_report(setup, hold))


def test_slacks_refuse_a_missing_line():
    report = timing_report("1.0", "0.5").replace("worst slack min 0.5\n", "")
    with pytest.raises(metrics.MetricsError):
        metrics.slacks(report)


# worst over corners

def test_worst_picks_the_least_in_both_orders():
    assert metrics.worst({"slow": 1.03, "fast": 2.40}) == (1.03, "slow")
    assert metrics.worst({"fast": 2.40, "slow": 1.03}) == (1.03, "slow")
    assert metrics.worst({"slow": 0.34, "fast": 0.12}) == (0.12, "fast")
    assert metrics.worst({"fast": 0.12, "slow": 0.34}) == (0.12, "fast")


def test_worst_counts_negative_slack_as_worse():
    assert metrics.worst({"slow": -0.5, "fast": 0.2}) == (-0.5, "slow")


def test_worst_of_nothing_fails():
    with pytest.raises(metrics.MetricsError):
        metrics.worst({})


# constraints and parasitics

def test_clean_constraints_pass():
    metrics.check_constraints(timing_report("1", "1"))


def test_check_setup_warning_fails():
    report = timing_report("1", "1").replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 input port missing set_input_delay.\n")
    with pytest.raises(metrics.MetricsError):
        metrics.check_constraints(report)


def test_unannotated_logic_fails():
    report = timing_report("1", "1").replace(" clkload1/X", " _042_/Y")
    with pytest.raises(metrics.MetricsError):
        metrics.check_constraints(report)


def test_unannotated_count_must_match_list():
    report = timing_report("1", "1").replace("Found 2 unannotated", "Found 3 unannotated")
    with pytest.raises(metrics.MetricsError):
        metrics.check_constraints(report)


# routing

def test_route_violations_take_the_last_iteration():
    assert metrics.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert metrics.route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


def test_route_violations_log_and_report_must_agree():
    with pytest.raises(metrics.MetricsError):
        metrics.route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)


def test_route_violations_need_a_finished_log():
    with pytest.raises(metrics.MetricsError):
        metrics.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")
    unfinished = ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(metrics.MetricsError):
        metrics.route_violations(unfinished, "")


# area and power

def test_cell_area_leaves_out_fill_and_taps():
    area, count = metrics.cell_area(CELLS)
    assert area == pytest.approx(5139.93 - 2788.92 - 87.58)
    assert count == 861 - 531 - 70


def test_cell_area_refuses_rows_that_do_not_add_up():
    with pytest.raises(metrics.MetricsError):
        metrics.cell_area(CELLS.replace("  Inverter                                 30",
                                        "  Inverter                                 31"))
    with pytest.raises(metrics.MetricsError):
        metrics.cell_area(CELLS.replace("  Total", "  Sum"))


def test_total_power_in_microwatts():
    assert metrics.total_power_uw(POWER) == pytest.approx(2.4373)


def test_sleep_power_reads_its_own_section():
    assert metrics.sleep_power_uw(POWER + SLEEP_POWER) == pytest.approx(0.31526)
    assert metrics.sleep_power_uw(SLEEP_POWER + POWER) == pytest.approx(0.31526)
    assert metrics.total_power_uw(SLEEP_POWER + POWER) == pytest.approx(2.4373)


def test_sleep_power_refuses_a_missing_or_garbled_section():
    with pytest.raises(metrics.MetricsError):
        metrics.sleep_power_uw(POWER)
    with pytest.raises(metrics.MetricsError):
        metrics.sleep_power_uw(POWER + SLEEP_POWER.replace("3.1526e-07 100.0%", "nan 100.0%"))
    with pytest.raises(metrics.MetricsError):
        metrics.sleep_power_uw(POWER + SLEEP_POWER.replace("Power (Watts)", "Power"))


def test_sleep_power_must_fall_below_the_converting_power():
    # the sleep state's activity left out reads the converting figure again
    untouched = POWER.replace("== power", "== sleep power")
    with pytest.raises(metrics.MetricsError):
        metrics.sleep_power_uw(POWER + untouched)
    with pytest.raises(metrics.MetricsError):
        metrics.sleep_power_uw(POWER + SLEEP_POWER.replace("3.1526e-07 100.0%", "0.0000e+00 100.0%"))


def test_total_power_refuses_a_garbled_table():
    with pytest.raises(metrics.MetricsError):
        metrics.total_power_uw(POWER.replace("2.4373e-06 100.0%", "100.0%"))
    with pytest.raises(metrics.MetricsError):
        metrics.total_power_uw(POWER.replace("Power (Watts)", "Power"))


# whole run

def write_run(tmp_path, slow, fast, last=0):
    paths = {}
    for name, (setup, hold) in (("slow", slow), ("fast", fast)):
        paths[name] = tmp_path / f"{name}.rpt"
        paths[name].write_text(timing_report(setup, hold))
    paths["typical"] = tmp_path / "typical.rpt"
    paths["typical"].write_text(timing_report("2", "0.3") + CELLS + POWER + SLEEP_POWER)
    paths["log"] = tmp_path / "5_2_route.log"
    paths["log"].write_text(ROUTE_LOG.format(last=last))
    paths["drc"] = tmp_path / "5_route_drc.rpt"
    paths["drc"].write_text(DRC_ENTRY * last)
    return paths


def arguments(paths):
    return ["--timing", f"slow={paths['slow']}", f"fast={paths['fast']}",
            "--power", f"typical={paths['typical']}",
            "--route-log", str(paths["log"]), "--drc-report", str(paths["drc"])]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_main_prints_the_worst_of_both_corners(tmp_path, capsys):
    paths = write_run(tmp_path, slow=("1.0300", "0.3370"), fast=("2.4030", "0.1180"))
    assert metrics.main(arguments(paths)) == 0
    assert figures(capsys.readouterr().out) == {
        "setup_slack_ns": "1.030", "hold_slack_ns": "0.118", "route_violations": "0",
        "area_um2": "2263.4", "power_uw": "2.44", "sleep_power_uw": "0.315"}


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    paths = write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    paths["fast"].unlink()
    assert metrics.main(arguments(paths)) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_a_garbled_report(tmp_path):
    paths = write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    paths["slow"].write_text("Error: 6_final.odb not found\n")
    assert metrics.main(arguments(paths)) == 1


def test_main_fails_without_the_sleep_power(tmp_path, capsys):
    paths = write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    paths["typical"].write_text(timing_report("2", "0.3") + CELLS + POWER)
    assert metrics.main(arguments(paths)) == 1
    assert "sleep power" in capsys.readouterr().err


def test_main_fails_without_the_drc_report(tmp_path):
    paths = write_run(tmp_path, slow=("1", "1"), fast=("1", "1"))
    paths["drc"].unlink()
    assert metrics.main(arguments(paths)) == 1
