"""The oscillator's ring alone on a bench supply, built from the cell's own lines."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import spice  # noqa: E402
from osscpclk.measure import MeasureError, crossings, frequency  # noqa: E402

# stages, band units, stage 1's rails and forcing devices, the level restorer
RING_ELEMENTS = re.compile(r"^(xstage\d+|xunit\d+|xmtop1\w*|xmbottom1\w*|xmforce\w*|xmr\d\w*)$", re.I)
ENABLE = re.compile(r"^on(\d+)$", re.I)
# nets that the bench drives with the ring running (unit k is on for bands k and above)
TIES = {"vss": "0", "vdd": "{vdd}", "pd": "0", "pdb": "{vdd}"}
SUPPLY = "vring"
RING_NET = re.compile(r"^ring(\d+)b?$", re.I)
STAGES = 4
OPENED = "xstage1"
SOURCE = "vring_bench"
PROBED = ("ring4", "ring4b")
STEPS_PER_CYCLE = 50
# a run is kept when its step gives this many steps a cycle, and is run again at the measured period otherwise
STEP_RANGE = (45, 60)
RUNS = 3
SETTLE_CYCLES = 20
COUNTED_CYCLES = 20
# largest change between the halves of the count
SETTLED = 0.002
# least swing of a ring node, as a share of the ring supply
SWING = 0.6


def element_nodes(words):
    """Nodes of an element line: the words after its name up to the first parameter, less a subcircuit's or model's name."""
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if words[0].lower().startswith("x"):
        nodes = nodes[:-1]
    elif words[0].lower().startswith("c"):
        nodes = nodes[:2]
    return nodes


def ring_lines(text, band=0):
    """The ring's lines of subcircuit vco and the level of every net that the bench drives.

    Capacitors come along when both their nodes are the kept elements' nets. A net of the ring that the bench
    does not drive must join two or more kept lines, so a net that leads out of the ring (a bias, say) is refused.
    """
    cell = spice.subcircuits(text).get("vco")
    if cell is None:
        raise spice.SimulationError("the netlist has no subcircuit vco")
    body = [line for line in spice.joined_lines(cell)[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    elements = [line for line in body if RING_ELEMENTS.match(line.split()[0])]
    names = [line.split()[0].lower() for line in elements]
    for prefix in ("xstage", "xunit", "xmr"):
        if not any(name.startswith(prefix) for name in names):
            raise spice.SimulationError(f"the vco cell has no {prefix}* lines")
    nets = {node.lower() for line in elements for node in element_nodes(line.split())}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("c") and not RING_ELEMENTS.match(words[0]):
            nodes = [node.lower() for node in element_nodes(words)]
            if len(nodes) == 2 and all(node in nets for node in nodes) and set(nodes) - {"vss", "vdd", SUPPLY}:
                elements.append(line)

    ties = {}
    uses = {}
    for line in elements:
        for node in {node.lower() for node in element_nodes(line.split())}:
            uses[node] = uses.get(node, 0) + 1
    for net, count in sorted(uses.items()):
        enable = ENABLE.match(net)
        if net == SUPPLY:
            continue
        if net in TIES:
            ties[net] = TIES[net]
        elif enable:
            ties[net] = "{vdd}" if int(enable.group(1)) <= band else "0"
        elif count < 2:
            raise spice.SimulationError(f"the ring's net {net} leads out of the ring, and the bench does not drive it")
    if SUPPLY not in uses:
        raise spice.SimulationError(f"the ring has no net {SUPPLY}")
    return elements, ties


def ring_deck(text, supply, step, stop, table, band=0):
    elements, ties = ring_lines(text, band)
    lines = ["* ring of the vco cell", *elements, "", "* bench supply and levels",
             f"{SOURCE} {SUPPLY} 0 {supply:.6g}"]
    lines += [f"vtie_{net} {net} 0 {level}" for net, level in ties.items()]
    lines += ["", "* started split, as the oscillator bench starts it",
              f".ic v(ring1)=0 v(ring1b)={supply:.6g}", ".options method=trap", "",
              ".control", "set wr_singlescale", f"save v({PROBED[0]}) v({PROBED[1]}) i({SOURCE})",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {table} v({PROBED[0]}) v({PROBED[1]}) i({SOURCE})",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_oscillation(path, supply, start, step):
    """Frequency and supply current of the ring over the differential rising edges of stage 4 from start on."""
    data = spice.table(path, [*PROBED, "current"])
    time = data["time"]
    held = time >= start
    if not np.all(np.isfinite(data[PROBED[0]])) or held.sum() < 2:
        raise MeasureError(f"{Path(path).name} holds no finite samples after {start * 1e9:.4g} ns")
    node = data[PROBED[0]][held]
    if node.max() - node.min() < SWING * supply:
        raise MeasureError(f"{PROBED[0]} swings {node.max() - node.min():.3g} V on a {supply:.3g} V supply")
    edges = crossings(time[held], data[PROBED[0]][held] - data[PROBED[1]][held], 0.0, +1)
    if edges.size < COUNTED_CYCLES // 2 + 1:
        raise MeasureError(f"{edges.size} rising edges after {start * 1e9:.4g} ns")
    hertz = frequency(edges)
    half = edges.size // 2
    moved = frequency(edges[half:]) / frequency(edges[:half + 1]) - 1
    if abs(moved) > SETTLED:
        raise MeasureError(f"the ring moved by {moved * 100:.2f}% within the count")
    current = -data["current"]
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = np.diff(np.interp(edges[[0, -1]], time, area))[0]
    return {"frequency": hertz, "current": float(charge / (edges[-1] - edges[0])), "steps": 1 / (hertz * step)}


def rough_frequency(path, start):
    """Frequency from every differential rising edge after start, to plan a run that was too short."""
    data = spice.table(path, [*PROBED, "current"])
    held = data["time"] >= start
    edges = crossings(data["time"][held], data[PROBED[0]][held] - data[PROBED[1]][held], 0.0, +1)
    return frequency(edges)


def ring_only(header, netlist, folder, supply=1.41, band=0, guess_hz=900e6):
    """Frequency and current of the ring alone with vring on a bench source, at the header's corner."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist.read_text()
    folder = Path(folder)
    table = "ring_only.txt"
    for _ in range(RUNS):
        step = spice.step_scale() / (STEPS_PER_CYCLE * guess_hz)
        start = SETTLE_CYCLES / guess_hz
        deck = ring_deck(text, supply, step, start + COUNTED_CYCLES / guess_hz, table, band)
        spice.run(spice.preamble("osscpclk ring alone on a bench supply", header, netlist, top=False) + deck,
                  folder, "vco_ring")
        try:
            result = ring_oscillation(folder / table, supply, start, step)
        except MeasureError as error:
            # A ring far slower than the guess gives too few edges, so the next run follows its own period.
            try:
                guess_hz = rough_frequency(folder / table, start / 2)
            except MeasureError:
                raise spice.SimulationError(f"ring alone at {supply:g} V: {error}") from None
            continue
        if STEP_RANGE[0] <= result["steps"] * spice.step_scale() <= STEP_RANGE[1]:
            return result
        guess_hz = result["frequency"]
    raise spice.SimulationError(f"ring alone at {supply:g} V: no settled count at 45 to 60 steps a cycle in {RUNS} runs")


def common_mode_deck(text, supply, table, step=1e-3):
    """The ring's common-mode half circuit, opened before stage 1: both outputs of every stage on one net
    (ring1 and ring1b on cm1, and so on), and both inputs of stage 1 on the swept net cm_in."""
    elements, ties = ring_lines(text)
    lines = ["* common-mode half circuit of the ring"]
    for line in elements:
        words = line.split()
        count = len(element_nodes(words))
        nodes = [RING_NET.sub(r"cm\1", node) for node in words[1:1 + count]]
        if words[0].lower() == OPENED:
            if not all(RING_NET.fullmatch(node) for node in words[1:3]):
                raise spice.SimulationError(f"{words[0]} has no ring nets on its inputs")
            nodes[:2] = ["cm_in", "cm_in"]
        lines.append(" ".join([words[0], *nodes, *words[1 + count:]]))
    if not any(line.split()[0].lower() == OPENED for line in elements):
        raise spice.SimulationError(f"the ring has no {OPENED}")
    lines += ["", f"{SOURCE} {SUPPLY} 0 {supply:.6g}", f"vtie_cm_in cm_in 0 0"]
    lines += [f"vtie_{net} {net} 0 {level}" for net, level in ties.items()]
    lines += ["", ".control", "set wr_singlescale", f"dc vtie_cm_in 0 {supply:.6g} {step:.4g}",
              f"wrdata {table} v(cm{STAGES})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_slopes(swept, output):
    """Largest slope of the opened common-mode loop, and how many times its output crosses its input."""
    swept, output = np.asarray(swept, dtype=float), np.asarray(output, dtype=float)
    if swept.size < 10 or swept.shape != output.shape or not np.all(np.isfinite(output)):
        raise MeasureError("the common-mode sweep needs ten or more finite points")
    if np.any(np.diff(swept) <= 0):
        raise MeasureError("the common-mode sweep does not rise")
    above = output > swept
    return float(np.max(np.abs(np.gradient(output, swept)))), int(np.count_nonzero(above[:-1] != above[1:]))


def common_mode_gain(header, netlist, folder, supply=1.41):
    """Largest loop gain of the ring's common mode and its number of fixed points, from a DC sweep."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist.read_text()
    table = "common_mode.txt"
    deck = common_mode_deck(text, supply, table)
    spice.run(spice.preamble("osscpclk ring common mode, opened", header, netlist, top=False) + deck,
              Path(folder), "vco_ring_common_mode")
    data = spice.table(Path(folder) / table, ["output"])
    try:
        return loop_slopes(data["time"], data["output"])
    except MeasureError as error:
        raise spice.SimulationError(f"common mode at {supply:g} V: {error}") from None
