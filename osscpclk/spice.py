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


KIT_CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)


class SimulationError(RuntimeError):
    pass


def step_scale():
    """Factor on the benches' largest time steps, from OSSCPCLK_STEP_SCALE (1 unless set; make halfstep sets 0.5)."""
    text = os.environ.get("OSSCPCLK_STEP_SCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise SimulationError(f"OSSCPCLK_STEP_SCALE is not a number: {text!r}") from None
    if not 0 < scale <= 1:
        raise SimulationError(f"OSSCPCLK_STEP_SCALE must lie in (0, 1], not {text}")
    return scale


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    return path


def subcircuits(text):
    """Name (lower case) to definition of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match.group(1).lower()] = match.group(0)
    return found


def joined_lines(body):
    """The lines of a netlist body with continuation lines joined to the line they continue."""
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_cells(deck):
    """Definitions of the kit cells that a deck uses and neither it nor its includes define.

    signoff's netlist carries only the kit cells inside the listed blocks, so a bench's own
    drivers and loads (buffers, inverters, flip-flops) are added here.
    """
    text = deck
    for include in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck):
        if Path(include).is_file():
            text += "\n" + Path(include).read_text()
    defined = set(subcircuits(text))
    used = {name.lower() for line in text.splitlines() if not line.lstrip().startswith("*")
            for name in KIT_CELL_NAME.findall(line)}
    missing = sorted(used - defined)
    if not missing:
        return ""
    library = subcircuits(kit_library().read_text())
    unknown = [name for name in missing if name not in library]
    if unknown:
        raise SimulationError(f"no kit cell {unknown[0]}")
    return "\n".join(library[name] for name in missing) + "\n"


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


def supply_voltage(header):
    """The vdd that a corner's header sets."""
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"{header} sets no vdd")
    return float(found.group(1))


def temperature(header):
    """The temperature that a corner's header sets."""
    found = re.search(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"{header} sets no temperature")
    return float(found.group(1))


def preamble(title, header, netlist, top=True):
    """Title line and includes that every bench deck starts with."""
    root = Path(__file__).resolve().parents[1]
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    if top:
        lines.append(f'.include "{root}/cells/osscpclk.spice"')
    return "\n".join(lines) + "\n"


def progress(message):
    """One line to the file that OSSCPCLK_PROGRESS names, if any, for scripts/progress.py to show."""
    target = os.environ.get("OSSCPCLK_PROGRESS")
    if not target:
        return
    with open(target, "a") as stream:
        stream.write(message + "\n")


def run(deck, folder, name):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    path = Path(folder) / f"{name}.sp"
    where = Path(folder).resolve()
    label = f"{where.parent.name}/{where.name}/{name}"
    progress(f"start {label}")
    cells = kit_cells(deck)
    if cells:
        (Path(folder) / f"{name}_kit_cells.spice").write_text(cells)
        title, _, rest = deck.partition("\n")
        deck = f'{title}\n.include "{name}_kit_cells.spice"\n{rest}'
    path.write_text(deck)
    # wait4 gives this run's own CPU time, also when a bench runs several decks at once from threads
    with open(Path(folder) / f"{name}.stdout", "w+") as out, open(Path(folder) / f"{name}.stderr", "w+") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err, text=True)
        _, status, used = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    with open(Path(folder) / "run_seconds.txt", "a") as times:
        times.write(f"{name} {used.ru_utime + used.ru_stime:.2f}\n")
    progress(f"end {label} {used.ru_utime + used.ru_stime:.1f}")
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    for extra in (f"{name}.stdout", f"{name}.stderr"):
        (Path(folder) / extra).unlink()
    if returncode != 0 or bad:
        raise SimulationError(f"{path}: {bad[0] if bad else 'ngspice exit ' + str(returncode)}")
    return log


def table(path, columns):
    """Read a wrdata file as named columns, with one time column (wr_singlescale) or one before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    result = {"time": data[:, 0]}
    if data.shape[1] == 1 + len(columns):
        values = [data[:, 1 + index] for index in range(len(columns))]
    elif data.shape[1] == 2 * len(columns):
        values = [data[:, 2 * index + 1] for index in range(len(columns))]
    else:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not one per vector and a time column")
    result.update(zip(columns, values))
    return result
