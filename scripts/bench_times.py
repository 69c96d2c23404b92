#!/usr/bin/env python3
"""Time each bench took in a sign-off run, from its run folders."""

import sys
from collections import defaultdict
from pathlib import Path


def main(root):
    folders = sorted(Path(root).glob("*/spec/*/*/command.log"))
    if not folders:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    seconds, runs, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    for log in folders:
        started = log.with_name("command.log.cmd")
        if not started.is_file():
            print(f"{log.parent}: no command file, so no start time", file=sys.stderr)
            return 1
        elapsed = log.stat().st_mtime - started.stat().st_mtime
        configuration, bench = log.parts[-5], log.parts[-3]
        key = f"{configuration} {bench}"
        seconds[key] += elapsed
        runs[key] += 1
        longest[key] = max(longest[key], elapsed)
    print(f"{'bench':30} {'runs':>5} {'seconds':>8} {'longest s':>10}")
    for key in sorted(seconds):
        print(f"{key:30} {runs[key]:5d} {seconds[key]:8.0f} {longest[key]:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
