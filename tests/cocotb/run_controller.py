"""Controller bench command: the model's front end, the cocotb tests on Icarus, then the figures."""

import json
import os
import shutil
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for path in (ROOT, HERE, os.path.join(ROOT, "benches")):
    if path not in sys.path:
        sys.path.insert(0, path)

import measure  # noqa: E402
from ctrl_checks import ResultsError, read_results  # noqa: E402

TEMPS_C = (-40.0, 27.0, 125.0)
TESTS = ("reset", "conversions", "long_conversions", "start_held", "start_during_conversion",
         "reset_mid_conversion", "length_taken_with_start", "continuous", "pd_one_shot", "pd_continuous", "wake_start",
         "mode_change", "sleep_quiet", "early_starts")
SEED = 20261222
RTL = os.path.join(ROOT, "rtl", "pintherm_ctrl.sv")
# the controller instantiates the kit's clock gate, which Icarus takes from the kit's functional models
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
KIT_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": ""}


class BenchError(Exception):
    """The bench could not run."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (make controller)")
    return value


def front_end_table(folder):
    """Per-state VBE and dVBE at TEMPS_C from the model's front-end sweep of this run's netlists."""
    from model.errors import ModelError
    from model.frontend import simulate_frontend

    header = ["* pintherm controller bench: front end", f".include {environment('SIGNOFF_HEADER')}",
              f".include {environment('SIGNOFF_NETLIST')}"]
    os.makedirs(folder, exist_ok=True)
    try:
        vbe, dvbe = simulate_frontend(header, folder=folder).at(list(TEMPS_C))
    except ModelError as error:
        raise BenchError(f"front end: {error}") from error
    if (vbe.shape != (8, len(TEMPS_C)) or not np.all(np.isfinite(vbe)) or not np.all(np.isfinite(dvbe))
            or np.any(vbe < 0.2) or np.any(vbe > 1.0) or np.any(dvbe <= 0) or np.any(dvbe > 0.1)):
        raise BenchError(f"front end: implausible VBE {vbe.tolist()} or dVBE {dvbe.tolist()}")
    return {"temps": list(TEMPS_C), "vbe": vbe.tolist(), "dvbe": dvbe.tolist(),
            "alpha": measure.ALPHA, "cint": measure.CINT_OVER_CU}


def kit_models():
    folder = os.path.join(environment("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    paths = [os.path.join(folder, name) for name in KIT_MODELS]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise BenchError(f"the kit's cell models are missing: {', '.join(missing)}")
    return paths


def run_bench(table, folder):
    """Build the RTL and run the cocotb tests on the table; returns (checks, failures, unknown_outputs)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    os.makedirs(folder, exist_ok=True)
    table_path = os.path.join(folder, "frontend_table.json")
    results_path = os.path.join(folder, "controller_results.jsonl")
    with open(table_path, "w") as handle:
        json.dump(table, handle, indent=1)
    if os.path.exists(results_path):
        os.remove(results_path)

    runner = get_runner("icarus")
    log = os.path.join(folder, "cocotb.log")
    try:
        runner.build(sources=[RTL] + kit_models(), defines=KIT_DEFINES, hdl_toplevel="pintherm_ctrl",
                     build_dir=os.path.join(folder, "sim_build"),
                     always=True, log_file=os.path.join(folder, "build.log"))
        results_xml = runner.test(test_module="pintherm_ctrl_bench", hdl_toplevel="pintherm_ctrl",
                                  test_dir=folder, seed=SEED, log_file=log,
                                  extra_env={"PINTHERM_CTRL_FRONTEND": table_path,
                                             "PINTHERM_CTRL_RESULTS": results_path})
        tests, failed = get_results(results_xml)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulation did not finish ({error}); see {log}") from error
    if tests != len(TESTS) or failed:
        raise BenchError(f"{failed} of {tests} cocotb tests stopped with an error (expected {len(TESTS)} "
                         f"tests); see {log}")
    try:
        return read_results(results_path, TESTS)
    except ResultsError as error:
        raise BenchError(str(error)) from error


def main():
    start_wall = time.time()
    start_cpu = time.process_time()
    try:
        folder = environment("SIGNOFF_DIR")
        table = front_end_table(os.path.join(folder, "frontend"))
        checks, failures, unknown_outputs = run_bench(table, folder)
    except (BenchError, OSError) as error:
        print(f"controller bench: {error}", file=sys.stderr)
        return 1
    # A failed check is reported through the figures. Only a bench that could not run exits non-zero.
    for reason in failures:
        print(f"FAIL {reason}")
    usage = os.times()
    cpu = time.process_time() - start_cpu + usage.children_user + usage.children_system
    print(f"bench time: {cpu:.1f} s CPU, {time.time() - start_wall:.1f} s wall")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
