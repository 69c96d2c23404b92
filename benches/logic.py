#!/usr/bin/env python3
"""Logic bench: the controller's cocotb cases around the loop model, and its reset test, in Icarus."""

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb.case_list import CaseListError, read  # noqa: E402

CASES = ROOT / "tests/cases/logic_cases.toml"
SOURCES = [ROOT / "rtl/pll_ctrl.sv"]
TOP = "pll_ctrl"
SEED = 1


class BenchError(RuntimeError):
    pass


def read_cases():
    try:
        cases = read(CASES)
    except CaseListError as error:
        raise BenchError(str(error)) from None
    for case in cases:
        bands = case.get("bands")
        if bands is not None and not (CASES.parent / bands).is_file():
            raise BenchError(f"case {case['name']}: {bands} does not exist")
    return cases


def results(path):
    """Test name to True (passed) or False from a cocotb results file."""
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the simulation did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    outcome = {}
    for testcase in tree.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        outcome[testcase.get("name")] = not failed
    return outcome


def simulate(runner, module, folder, test_dir, environment):
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            build_dir=folder / "sim_build",
            test_dir=test_dir,
            results_xml="results.xml",
            seed=SEED,
            extra_env=environment,
            log_file=test_dir / "sim.log",
        )
    except RuntimeError as error:
        raise BenchError(f"{module} stopped: {error} (see {test_dir / 'sim.log'})") from None


def main():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    cases = read_cases()
    names = [case["name"] for case in cases]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))

    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        includes=[ROOT / "rtl"],
        hdl_toplevel=TOP,
        build_dir=folder / "sim_build",
        build_args=["-Wall"],
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )

    # cases around the model
    cases_dir = folder / "cases"
    shutil.rmtree(cases_dir, ignore_errors=True)
    simulate(runner, "tb.test_logic", folder, cases_dir, {"LOGIC_CASES": str(CASES)})
    outcome = results(cases_dir / "results.xml")
    unknown = sorted(set(outcome) - set(names))
    absent = [name for name in names if name not in outcome]
    if unknown or absent:
        raise BenchError(f"results do not match the case list: absent {absent}, unknown {unknown}")
    missed = [name for name in names if not outcome[name]]

    # a calibration case that left no figures counts every one of its phases as failed
    lock_cycles = []
    calibrations = calibration_failures = 0
    for case in cases:
        path = cases_dir / f"case_{case['name']}.json"
        if path.is_file():
            figures = json.loads(path.read_text())
            lock_cycles += figures.get("lock_cycles", [])
            calibrations += figures.get("calibrations", 0)
            calibration_failures += figures.get("calibration_failures", 0)
        elif case["kind"] == "calibrations":
            calibrations += case["phases"]
            calibration_failures += case["phases"]

    # reset test
    reset_dir = folder / "reset"
    shutil.rmtree(reset_dir, ignore_errors=True)
    simulate(runner, "tb.test_reset", folder, reset_dir, {})
    reset_outcome = results(reset_dir / "results.xml")
    count_file = reset_dir / "reset_unknown_outputs.json"
    if not reset_outcome or not count_file.is_file():
        raise BenchError(f"the reset test left no count ({count_file})")
    unknown_outputs = json.loads(count_file.read_text())["unknown"]

    for name in missed:
        print(f"missed case: {name} (see {cases_dir / 'sim.log'})")
    print(f"cases = {len(names)}")
    print(f"failures = {len(missed)}")
    if lock_cycles:
        print(f"lock_cycles_max = {max(lock_cycles)}")
    print(f"calibrations = {calibrations}")
    print(f"calibration_failures = {calibration_failures}")
    print(f"reset_unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
