#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow on sky130hd, with its own reports read back."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.sh"
DESIGN = "pll_ctrl"
PLATFORM = "sky130hd"

# the Liberty corners of flow/config.mk
CORNERS = ("slow_hot", "slow_cold", "fast_cold", "fast_hot")
CHECK_END = "end of check_setup"

ROUTE_KEY = "detailedroute__route__drc_errors"
DESIGN_KEYS = {
    "cells": "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
}


class BenchError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not a finite number")
    return value


def corner_slack(text):
    """Corner to {"setup": ns, "hold": ns} from 6_corner_slack.rpt; every corner needs both."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup_slack_ns", "hold_slack_ns"):
            raise BenchError(f"corner slack report, line {line_number}: can't read '{line}'")
        corner, kind, value = fields
        side = kind.split("_")[0]
        if side in found.get(corner, {}):
            raise BenchError(f"corner slack report: {corner} gives {kind} twice")
        found.setdefault(corner, {})[side] = number(value, f"corner slack report, line {line_number}")
    for corner in CORNERS:
        for side in ("setup", "hold"):
            if side not in found.get(corner, {}):
                raise BenchError(f"corner slack report: no {side} slack for corner {corner}")
    unknown = sorted(set(found) - set(CORNERS))
    if unknown:
        raise BenchError(f"corner slack report: unknown corners {unknown}")
    return found


def worst(slack, side):
    """The least slack of one side over the corners, and that corner."""
    corner = min(slack, key=lambda name: (slack[name][side], name))
    return slack[corner][side], corner


def setup_check_warnings(text):
    """Warnings of the timer's check_setup; the report must end with the marker line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1].strip() != CHECK_END:
        raise BenchError("check_setup report is incomplete (no end marker)")
    return sum(1 for line in lines if line.lstrip().startswith("Warning"))


def metric(metrics, key, where):
    if key not in metrics:
        raise BenchError(f"{where}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{where}: {key} is '{value}', not a number")
    return number(str(value), where)


def read_json(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def read_text(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def run_flow(work, log):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set")

    # A stale work folder would let make skip steps, so the flow always starts empty.
    if work.exists():
        shutil.rmtree(work)
    with log.open("w") as output:
        code = subprocess.run(
            ["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT
        ).returncode
    if code != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"the flow stopped with exit code {code} (see {log}):\n{tail}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    run_flow(work, folder / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")

    slack = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    warnings = setup_check_warnings(read_text(reports / "6_check_setup.rpt"))
    routed = read_json(logs / "5_2_route.json")
    violations = metric(routed, ROUTE_KEY, "5_2_route.json")
    final = read_json(logs / "6_report.json")
    design = {name: metric(final, key, "6_report.json") for name, key in DESIGN_KEYS.items()}

    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"setup_check_warnings = {warnings}")
    print(f"cells = {int(design['cells'])}")
    for name in ("area_um2", "core_area_um2", "die_area_um2"):
        print(f"{name} = {design[name]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
