#!/usr/bin/env python3
"""Run a command and show each ngspice run of its benches as it starts and ends."""

import os
import subprocess
import sys
import tempfile
import time


def describe(line):
    """A progress record as a line for the terminal, or None for one that can't be read."""
    fields = line.split()
    if len(fields) == 2 and fields[0] == "start":
        return f"started  {fields[1]}"
    if len(fields) == 3 and fields[0] == "end":
        try:
            seconds = float(fields[2])
        except ValueError:
            return None
        return f"finished {fields[1]} in {seconds:.0f} CPU-s"
    return None


def show(stream, position):
    stream.seek(position)
    text = stream.read()
    complete, _, _ = text.rpartition("\n")
    if not complete:
        return position
    for line in complete.splitlines():
        message = describe(line)
        stamp = time.strftime("%H:%M:%S")
        print(f"[{stamp}] {message if message else 'unreadable progress record: ' + line}", flush=True)
    return position + len(complete) + 1


def main(command):
    if not command:
        print("usage: scripts/progress.py COMMAND [ARGS...]", file=sys.stderr)
        return 2
    with tempfile.NamedTemporaryFile("r", prefix="osscpclk-progress-", suffix=".txt") as stream:
        environment = dict(os.environ, OSSCPCLK_PROGRESS=stream.name)
        started = time.monotonic()
        process = subprocess.Popen(command, env=environment)
        position = 0
        while process.poll() is None:
            time.sleep(1)
            position = show(stream, position)
        show(stream, position)
    minutes = (time.monotonic() - started) / 60
    print(f"[{time.strftime('%H:%M:%S')}] {' '.join(command)} ended with status {process.returncode} "
          f"after {minutes:.1f} minutes", flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
