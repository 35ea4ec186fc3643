# ------------------------------------------------------------------------------
# simulate.py : Icarus build and cocotb run of coeffshift_ctrl
# ------------------------------------------------------------------------------

import pathlib
import sys

from cocotb_tools.runner import get_results, get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "coeffshift_ctrl_bench"


class SimulationError(Exception):
    """A cocotb run that did not finish every test."""


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / f"{TOP}.sv"]


def simulate(test_module, build_dir, environment, testcase=None):
    """Builds the RTL in build_dir, runs one cocotb test module on it and
    returns the count of tests and of failed tests."""
    build_dir = pathlib.Path(build_dir).resolve()
    # The runner hands this process's sys.path to the simulator's Python.
    for path in (str(ROOT / "tb"), str(ROOT / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    results = runner.test(test_module=test_module, hdl_toplevel=TOP, test_dir=ROOT / "tb",
                          build_dir=build_dir, extra_env=environment, testcase=testcase,
                          seed=1, timescale=("1ns", "1ps"),
                          results_xml=str(build_dir / f"{test_module}.xml"),
                          log_file=build_dir / f"{test_module}.log")
    try:
        tests, failed = get_results(results)
    except RuntimeError as error:
        raise SimulationError(f"{test_module} ended without results: {error}") from error
    return tests, failed
