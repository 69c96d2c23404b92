"""ngspice runs for the benches, in the folder and at the corner that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open|could not find a valid modelname|^Too (few|many) parameters",
    re.M,
)


class SimulationError(RuntimeError):
    pass


def corner():
    """Header, netlist and work folder of this run, from signoff's environment."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def preamble(title, header, netlist, top=True):
    """Title line and includes that every bench deck starts with."""
    root = Path(__file__).resolve().parents[1]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    if top:
        lines.append(f'.include "{root}/cells/osscpclk.spice"')
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: {bad[0] if bad else 'ngspice exit ' + str(done.returncode)}")
    return log


def measures(log):
    """Values printed by .meas or print as 'name = number'; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|(\S+)\s*failed!)", log)
    if failed:
        raise SimulationError(f"measure {next(filter(None, failed[0]))} failed")
    values = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        values[name.lower()] = float(number)
    return values


def table(path, columns):
    """Read a wrdata file as named columns; wrdata repeats the time column before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result
