#!/usr/bin/env python3
"""CPU reference batch (benches/cpu_reference.sp on every core at once), and the unit of the sign-off's CPU budget."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cpu_reference.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NGSPICE = "ngspice"
MEDIAN = "median_seconds.txt"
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


def read_seconds(path):
    path = Path(path)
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


def median(values):
    if not values:
        raise CpuReferenceError("a batch of no copies has no median")
    return statistics.median(values)


def copy_folders(folder):
    """A batch's copy folders, numbered from 1 with none missing."""
    folders = {}
    for path in Path(folder).glob("copy-*"):
        found = re.fullmatch(r"copy-([1-9][0-9]*)", path.name)
        if not found:
            raise CpuReferenceError(f"{path}: not a copy folder of a batch")
        folders[int(found.group(1))] = path
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise CpuReferenceError(f"{folder}: the copies are not numbered 1 to {len(folders)}: {sorted(folders)}")
    return [folders[number] for number in sorted(folders)]


def batch_median(folder):
    """A batch's median, from its copies, and only once every copy has passed."""
    folder = Path(folder)
    recorded = read_seconds(folder / MEDIAN)
    copies = copy_folders(folder)
    computed = median([read_seconds(copy / "cpu_seconds.txt") for copy in copies])
    if abs(computed - recorded) > 5e-4:
        raise CpuReferenceError(f"{folder / MEDIAN}: {recorded} is not the median of its {len(copies)} copies")
    return computed


def unit(folders):
    """The lower median of the batches, since load from outside CI only ever slows a batch down."""
    if not folders:
        raise CpuReferenceError("no reference batches given")
    return min(batch_median(folder) for folder in folders)


def finish_copy(folder, exit_code, text, seconds):
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if exit_code != 0 or bad:
        raise CpuReferenceError(f"{folder}: {bad[0] if bad else 'ngspice exit ' + str(exit_code)}")
    check_ring(folder / "ring.txt")
    seconds = round(seconds, 2)
    if seconds <= 0:
        raise CpuReferenceError(f"{folder}: {seconds} is not a positive CPU time")
    (folder / "cpu_seconds.txt").write_text(f"{seconds:.2f}\n")
    return seconds


def batch(folder, copies=None):
    """Run copies of the deck all at once; returns each copy's CPU-seconds and their median."""
    copies = os.cpu_count() if copies is None else copies
    if not copies or copies < 1:
        raise CpuReferenceError(f"{copies} copies is not a batch")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CpuReferenceError("PDK_ROOT is not set")
    kit = kit_lines(root)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)

    # copy folders
    runs = []
    for number in range(1, copies + 1):
        run_folder = folder / f"copy-{number}"
        run_folder.mkdir(parents=True)
        (run_folder / "kit.spice").write_text(kit)
        shutil.copy(DECK, run_folder / DECK.name)
        runs.append(run_folder)

    # start every copy, then wait for each by its own pid
    # HOME points at each copy's folder so that no user .spiceinit changes the run. Each copy's CPU comes from its
    # own wait4, because the children's total of this process can't be split between copies.
    started, results = [], []
    try:
        for run_folder in runs:
            log = open(run_folder / "ngspice.log", "w+")
            environment = dict(os.environ, HOME=str(run_folder.resolve()))
            try:
                process = subprocess.Popen([NGSPICE, "-b", DECK.name], cwd=run_folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
            except OSError as error:
                log.close()
                raise CpuReferenceError(f"{run_folder}: {NGSPICE} does not start: {error}") from None
            started.append((run_folder, process, log))
        while started:
            run_folder, process, log = started[0]
            _, status, used = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            started.pop(0)
            log.seek(0)
            results.append((run_folder, process.returncode, log.read(), used.ru_utime + used.ru_stime))
            log.close()
    finally:
        for _, process, log in started:
            process.kill()
            process.wait()
            log.close()

    # every copy must pass, or the batch gives no median
    seconds, failures = [], []
    for run_folder, exit_code, text, used in results:
        try:
            seconds.append(finish_copy(run_folder, exit_code, text, used))
        except CpuReferenceError as error:
            failures.append(str(error))
    if failures:
        raise CpuReferenceError(f"{len(failures)} of {copies} copies failed, so the batch has no median:\n  "
                                + "\n  ".join(failures))
    middle = median(seconds)
    (folder / MEDIAN).write_text(f"{middle:.3f}\n")
    return seconds, middle


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    batch_command = commands.add_parser("batch", help="run one batch of copies at once into FOLDER/copy-K")
    batch_command.add_argument("folder", type=Path)
    batch_command.add_argument("--copies", type=int, default=os.cpu_count(), help="default: one copy a core")
    unit_command = commands.add_parser("unit", help="print the lower median of the batches given")
    unit_command.add_argument("folders", type=Path, nargs="+")
    arguments = parser.parse_args(argv)

    if arguments.command == "batch":
        seconds, middle = batch(arguments.folder, arguments.copies)
        print(f"CPU reference batch {arguments.folder}, {len(seconds)} copies at once:")
        for number, value in enumerate(seconds, 1):
            print(f"  copy-{number:<3} {value:8.2f} CPU-seconds")
        print(f"  median   {middle:8.2f} CPU-seconds")
    else:
        print(f"{unit(arguments.folders):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CpuReferenceError as error:
        print(f"CPU reference: {error}", file=sys.stderr)
        sys.exit(1)
