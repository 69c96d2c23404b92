#!/usr/bin/env python3
"""CPU reference run (benches/cpu_reference.sp), and the unit of the sign-off's CPU budget."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cpu_reference.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STOP = 100e-9
VDD = 1.8
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|could not find a valid modelname", re.M)


class CpuReferenceError(RuntimeError):
    pass


def kit_lines(root):
    root = Path(root)
    for part in (MODELS, CELLS):
        if not (root / part).is_file():
            raise CpuReferenceError(f"{root / part} does not exist")
    return f'.lib "{root / MODELS}" tt\n.include "{root / CELLS}"\n'


def check_ring(path):
    """The ring must reach the end of the run and still oscillate in its second half; returns its rising edges."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CpuReferenceError(f"{path} is missing or empty")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            time, volts = (float(field) for field in line.split())
        except ValueError:
            raise CpuReferenceError(f"{path}:{number}: not one time and one voltage: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise CpuReferenceError(f"{path}:{number}: not finite: {line!r}")
        points.append((time, volts))
    if points[-1][0] < STOP * (1 - 1e-6):
        raise CpuReferenceError(f"{path}: the run stopped at {points[-1][0]:.4g} s")
    rising = [later for (_, early), (later, late) in zip(points, points[1:]) if early < VDD / 2 <= late]
    if sum(time > STOP / 2 for time in rising) < 2:
        raise CpuReferenceError(f"{path}: the ring stopped before the second half of the run")
    return len(rising)


def read_seconds(folder):
    path = Path(folder) / "cpu_seconds.txt"
    if not path.is_file():
        raise CpuReferenceError(f"{path} does not exist")
    text = path.read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise CpuReferenceError(f"{path}: not a number: {text!r}") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise CpuReferenceError(f"{path}: {seconds} is not a positive CPU time")
    return seconds


def unit(folders):
    """The faster of the reference runs, since one run alone varies by about 10%."""
    if not folders:
        raise CpuReferenceError("no reference runs given")
    return min(read_seconds(folder) for folder in folders)


def run(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CpuReferenceError("PDK_ROOT is not set")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "kit.spice").write_text(kit_lines(root))
    shutil.copy(DECK, folder / DECK.name)

    # HOME points at the run folder so that no user .spiceinit changes the run
    environment = dict(os.environ, HOME=str(folder.resolve()))
    with open(folder / "ngspice.log", "w+") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, used = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        text = log.read()
    seconds = used.ru_utime + used.ru_stime
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if process.returncode != 0 or bad:
        raise CpuReferenceError(f"{folder}: {bad[0] if bad else 'ngspice exit ' + str(process.returncode)}")
    check_ring(folder / "ring.txt")
    (folder / "cpu_seconds.txt").write_text(f"{seconds:.2f}\n")
    return seconds


def main(argv):
    if len(argv) == 2 and argv[0] == "run":
        print(f"CPU reference {argv[1]}: {run(argv[1]):.2f} CPU-seconds")
    elif len(argv) >= 2 and argv[0] == "unit":
        print(f"{unit(argv[1:]):.2f}")
    else:
        print("usage: cpu_reference.py run FOLDER | unit FOLDER...", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CpuReferenceError as error:
        print(f"CPU reference: {error}", file=sys.stderr)
        sys.exit(1)
