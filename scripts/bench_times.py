#!/usr/bin/env python3
"""CPU and wall time of each bench in a sign-off run, from its run folders."""

import sys
from collections import defaultdict
from pathlib import Path


def main(root):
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
        seconds = float(used.read_text())
        cpu[key] += seconds
        wall[key] += log.stat().st_mtime - started.stat().st_mtime
        runs[key] += 1
        longest[key] = max(longest[key], seconds)
    print(f"{'bench':30} {'runs':>5} {'CPU s':>8} {'wall s':>8} {'longest CPU s':>14}")
    for key in sorted(cpu):
        print(f"{key:30} {runs[key]:5d} {cpu[key]:8.0f} {wall[key]:8.0f} {longest[key]:14.0f}")
    print(f"{'total':30} {sum(runs.values()):5d} {sum(cpu.values()):8.0f} {sum(wall.values()):8.0f}")
    if missing:
        for folder in missing:
            print(f"{folder}: no CPU record (cpu_seconds.txt) or start time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
