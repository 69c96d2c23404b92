#!/usr/bin/env python3
"""CPU and wall time of each bench in a sign-off run, from its run folders."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path


def seconds(text):
    """A CPU time in seconds, positive and finite."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive CPU time: {text!r}")
    return value


def main(root, unit=None):
    logs = sorted(Path(root).glob("*/spec/*/*/command.log")) + sorted(Path(root).glob("*/faults/*/run/spec/*/*/command.log"))
    if not logs:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    cpu, wall, runs, longest = defaultdict(float), defaultdict(float), defaultdict(int), defaultdict(float)
    missing = []
    for log in logs:
        started = log.with_name("command.log.cmd")
        used = log.with_name("cpu_seconds.txt")
        if not started.is_file() or not used.is_file():
            missing.append(str(log.parent))
            continue
        if log.parts[-5] == "run":
            key = f"{log.parts[-8]} fault {log.parts[-6]}"
        else:
            key = f"{log.parts[-5]} {log.parts[-3]}"
        try:
            used_seconds = seconds(used.read_text().strip())
        except argparse.ArgumentTypeError:
            missing.append(str(log.parent))
            continue
        cpu[key] += used_seconds
        wall[key] += log.stat().st_mtime - started.stat().st_mtime
        runs[key] += 1
        longest[key] = max(longest[key], used_seconds)

    # a units column only when the unit is given
    def row(name, count, used, elapsed, most):
        share = f" {used / unit:8.2f}" if unit else ""
        print(f"{name:30} {count:>5} {used:8.0f}{share} {elapsed:8.0f} {most:>14}")

    print(f"{'bench':30} {'runs':>5} {'CPU s':>8}{' ' + format('units', '>8') if unit else ''} {'wall s':>8} "
          f"{'longest CPU s':>14}")
    for key in sorted(cpu):
        row(key, runs[key], cpu[key], wall[key], f"{longest[key]:.0f}")
    total = sum(cpu.values())
    row("total", sum(runs.values()), total, sum(wall.values()), "")
    if unit:
        print(f"benches used {total / unit:.2f} units of {unit:.2f} CPU-seconds")
    if missing:
        for folder in missing:
            print(f"{folder}: no CPU record (cpu_seconds.txt), an unreadable one, or no start time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("--unit", type=seconds, help="CPU-seconds of the reference batches' lower median, to print units")
    arguments = parser.parse_args()
    sys.exit(main(arguments.root, arguments.unit))
