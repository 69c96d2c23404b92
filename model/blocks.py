"""Block simulations at one corner that give the loop model its parameters."""

import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from osscpclk import measure, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"
PERIOD = 40e-9
TEMPERATURES = (-40.0, 27.0, 125.0)
TRIMS = (0, 3, 7)
PUMP_VCTRL = (0.35, 0.85, 1.35)
GRID_VCTRL = (0.4, 0.625, 1.075, 1.3)
TOP_LEVEL = ROOT / "cells/osscpclk.spice"
# every block's capacitance on vctrl is read at the filter's upper frequency
PROBE_HZ = 10e6
# cells of the top level that sit on vctrl, each measured by one of the runs below
VCTRL_CELLS = {"chargepump", "loopfilter", "vco", "window"}

# controller sequence up to CLOSE: BIAS 100, SEARCH 4 x 84, NEAREST 84, VERIFY and TRIM 1 each
CLOSE_CYCLES = 100 + 4 * 84 + 84 + 2
COUNT_CYCLES = 64

# oscillator: every point its own transient, started near the supply level of the first point
SETTLE_FIRST = 16e-9
SETTLE_CHAINED = 7e-9
# the supply starts at its vref level, so a point further from vref settles for longer
SETTLE_PER_VOLT = 24e-9
RING_START = {"ring1": 0, "ring1b": 1}
SUPPLY_START = {"vring": ("ring_supply", 0.84), "pbias": ("mirror_gate", 0.75)}
MEASURE_PERIODS = 5
SETTLE_TOLERANCE = 0.015
STEPS_PER_CYCLE = 25
GUESS_TOP_HZ = 1.2e9
GUESS_BOTTOM_HZ = 0.3e9
GUESS_GAIN = 0.6
GUESS_MARGIN = 1.6
KNOWN_MARGIN = 1.3
INTERPOLATION_LIMIT = 0.01

# pump
PULSE_EDGES = 2
OFFSETS_NS = np.round(np.arange(1.25, 3.51, 0.25), 3)
POWER_UP = 45e-6
# a side must be on alone this long for its turn-on to be read
TURN_ON_PULSE = 1.2e-9
DIVIDER_HZ = 300e6
BIAS_TOLERANCE = 0.02
REPLICA_TOLERANCE = 0.01


class Corner:
    """Header, netlist, folder and supply of one corner, with the cells' port lists."""

    def __init__(self, header, netlist, folder, vdd, workers=2):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.workers = workers
        self.ports = cell_ports(self.netlist.read_text())
        self.slots = threading.Semaphore(workers)

    def deck(self, template, stimulus, control, title=None, replace=()):
        text = (DECKS / template).read_text()
        first, _, body = text.partition("\n")
        for old, new in replace:
            if old not in body:
                raise spice.SimulationError(f"{template} has no line {old!r} to replace")
            body = body.replace(old, new)
        body = expand(body, self.ports, template)
        preamble = spice.preamble(title or first.strip(), self.header, self.netlist, top=False)
        return preamble + body + "\n" + stimulus + "\n.control\nset num_threads=1\n" + control + "\nquit\n.endc\n.end\n"

    def run(self, jobs):
        """Run (name, deck) jobs, each in its own folder, a few at a time; returns their folders."""
        def one(job):
            name, deck = job
            folder = self.folder / name
            folder.mkdir(parents=True, exist_ok=True)
            with self.slots:
                spice.run(deck, folder, name)
            return folder

        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            return list(pool.map(one, jobs))


def cell_ports(text):
    """Port list of every subcircuit in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", joined):
        ports[match.group(1).lower()] = [token.lower() for token in match.group(2).split() if "=" not in token]
    return ports


def expand(body, ports, template):
    """Turn instances written as 'xNAME CELL port=net ...' into positional ones.

    A port written 'port?=net' is connected only when the cell has it. Every port of the cell must be named.
    """
    lines = []
    for line in body.splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower().startswith("x") and tokens[1].lower() in ports \
                and all("=" in token for token in tokens[2:]):
            cell = tokens[1].lower()
            nets, optional = {}, set()
            for token in tokens[2:]:
                port, net = token.split("=", 1)
                if port.endswith("?"):
                    port = port[:-1]
                    optional.add(port.lower())
                nets[port.lower()] = net
            unknown = sorted(set(nets) - set(ports[cell]) - optional)
            missing = [port for port in ports[cell] if port not in nets]
            if unknown or missing:
                raise spice.SimulationError(f"{template}: {cell} has ports {ports[cell]}; "
                                            f"the deck names {unknown} that it lacks and leaves {missing} open")
            line = " ".join([tokens[0]] + [nets[port] for port in ports[cell]] + [cell])
        lines.append(line)
    return "\n".join(lines)


def saved(*vectors):
    # Name the vectors to keep, since ngspice otherwise stores every node and branch at each step. A reset
    # forgets the list.
    return "save " + " ".join(vectors)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def scalar(folder, name):
    text = (Path(folder) / name).read_text()
    found = re.search(r"=\s*([-+0-9.eE]+)", text)
    if not found:
        raise spice.SimulationError(f"no value in {name}")
    return float(found.group(1))


def admittance(folder, name):
    """The complex admittance that a one-point ac run wrote as real and imaginary columns."""
    path = Path(folder) / name
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{name}: {error}") from None
    if row.shape != (1, 4) or not np.all(np.isfinite(row)):
        raise spice.SimulationError(f"{name} does not hold one admittance point")
    return complex(row[0, 1], row[0, 3])


def capacitance(value, hertz=PROBE_HZ):
    """Capacitance of a node from its admittance at one frequency."""
    farads = value.imag / (2 * np.pi * hertz)
    if not np.isfinite(farads) or farads <= 0:
        raise measure.MeasureError(f"an admittance of {value} at {hertz:g} Hz is not a capacitance")
    return float(farads)


def spice_number(text):
    """A SPICE value such as 30f, 1.5p or 2meg."""
    found = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE value")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(found.group(1)) * scale[found.group(2)]


def node_loads(text, node="vctrl", top="osscpclk"):
    """Cells and the capacitance of the wire estimates on one node of the top level, or of a flat bench
    deck's own lines when top is None.

    Any other element on the node raises, since its capacitance would be missed.
    """
    if top is None:
        flat = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*|^\.control\b.*?^\.endc\b[^\n]*", "", text)
        lines = re.sub(r"\n\+", " ", flat).splitlines()[1:]
    else:
        definition = spice.subcircuits(text).get(top)
        if definition is None:
            raise spice.SimulationError(f"no subcircuit {top} in the top level")
        lines = re.sub(r"\n\+", " ", definition).splitlines()[1:-1]
    cells, wires = [], 0.0
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        nets = [token.lower() for token in tokens[1:] if "=" not in token]
        kind = tokens[0][0].lower()
        if kind == "x":
            if node in nets[:-1]:
                cells.append(nets[-1])
        elif kind == "c" and len(nets) >= 3:
            if node in nets[:2]:
                wires += spice_number(nets[2])
        elif node in nets:
            raise spice.SimulationError(f"{line.strip()!r} on {node} is neither a cell nor a capacitor")
    return cells, wires


def whole_node(filter_c2, parts, cells, wires):
    """C2 of the whole vctrl node: the filter's own C2, every other cell's capacitance and the wires.

    parts maps each cell but the filter to its measured capacitance. Every cell on the node must have a
    measurement, and every measurement a cell.
    """
    expected = set(cells) - {"loopfilter"}
    if "loopfilter" not in cells:
        raise measure.MeasureError("the loop filter is not on vctrl in the top level")
    if len(set(cells)) != len(cells):
        raise measure.MeasureError(f"a cell sits on vctrl twice: {sorted(cells)}")
    if set(parts) != expected:
        raise measure.MeasureError(f"vctrl carries {sorted(expected)}, and {sorted(parts)} were measured")
    values = [filter_c2, wires, *parts.values()]
    if not all(np.isfinite(values)) or filter_c2 <= 0 or wires < 0 or min(parts.values()) <= 0:
        raise measure.MeasureError(f"capacitances on vctrl {values} must be positive")
    return float(filter_c2 + wires + sum(parts.values()))


# bias generator, filter and window

def solve_filter(low_hz, low_y, high_hz, high_y):
    """R, C1 and C2 from the admittance of R + 1/sC1 with C2 across, at a low and a high frequency."""
    low, high = 2 * np.pi * low_hz, 2 * np.pi * high_hz
    c2 = high_y.imag / high
    for _ in range(50):
        branch_low = 1 / (low_y - 1j * low * c2)
        c1 = -1 / (low * branch_low.imag)
        branch_high = 1 / (high_y - 1j * high * c2)
        resistance = branch_high.real
        c2 = (high_y - 1 / (resistance + 1 / (1j * high * c1))).imag / high
    values = (resistance, c1, c2)
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise measure.MeasureError("filter values did not solve")
    return values


def bias_filter_window(corner):
    """vref at the operating point, R, C1 and C2 from the filter's admittance, the window's rising levels,
    and the window's capacitance on vctrl at the preset."""
    control = saved("v(vref)", "i(vfilter)", "i(vwin)", "v(vwin)", "v(vlo)", "v(vhi)") + f"""
op
print v(vref) > vref.txt
ac lin 1 1k 1k
wrdata filter_low.dat real(-i(vfilter)) imag(-i(vfilter))
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
wrdata filter_high.dat real(-i(vfilter)) imag(-i(vfilter))
wrdata window_ac.dat real(-i(vwin)) imag(-i(vwin))
option method=gear
tran 20n 59u 0 20n
wrdata window.dat v(vwin) v(vlo) v(vhi)"""
    [folder] = corner.run([("bias", corner.deck("model_bias.sp", "", control))])
    vref = scalar(folder, "vref.txt")
    window = spice.table(folder / "window.dat", ["vctrl", "vlo", "vhi"])
    levels = {}
    for name in ("vlo", "vhi"):
        rises = measure.crossings(window["time"], window[name], corner.vdd / 2, +1)
        if rises.size != 1:
            raise measure.MeasureError(f"{name} rises {rises.size} times on the window ramp, not once")
        levels[name] = float(np.interp(rises[0], window["time"], window["vctrl"]))
    low, high = admittance(folder, "filter_low.dat"), admittance(folder, "filter_high.dat")
    resistance, c1, c2 = solve_filter(1e3, low, PROBE_HZ, high)
    return {"vref_v": vref, "vlo_v": levels["vlo"], "vhi_v": levels["vhi"],
            "resistance_ohm": resistance, "c1_f": c1, "c2_f": c2,
            "window_c_f": capacitance(admittance(folder, "window_ac.dat"))}


# pump

def trim_params(trim):
    t2, t1, t0 = bits(trim, 3)
    return f"alterparam t2={t2}\nalterparam t1={t1}\nalterparam t0={t0}\n"


def trim_sources(trim, vdd):
    return "".join(f"alter vt{bit} dc={value * vdd:.4g}\n" for bit, value in zip((2, 1, 0), bits(trim, 3)))


def pump_currents(corner, trims=TRIMS, grid=PUMP_VCTRL):
    """Up and down currents (magnitudes) against vctrl at each trim, with the replica loop at rest, and the
    output's capacitance with both sides off at trim 3 and 0.85 V."""
    step = round(grid[1] - grid[0], 6)
    if not np.allclose(np.diff(grid), step):
        raise ValueError("the pump grid must be even")
    lines = [saved("i(vout)")]
    for trim in trims:
        for side, up, down in (("up", 1, 0), ("dn", 0, 1)):
            lines.append(trim_sources(trim, corner.vdd) + f"alter vup dc={up * corner.vdd:.4g}\n"
                         f"alter vdn dc={down * corner.vdd:.4g}\n"
                         f"dc vout {grid[0]} {grid[-1] + step / 2:.4f} {step}\nwrdata {side}_{trim}.dat i(vout)")
    lines.append(trim_sources(3, corner.vdd) + "alter vup dc=0\nalter vdn dc=0\nalter vout dc=0.85\n"
                 f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\nwrdata pump_ac.dat real(-i(vout)) imag(-i(vout))")
    [folder] = corner.run([("pump_dc", corner.deck("model_pump.sp", "", "\n".join(lines)))])
    up, down = [], []
    for trim in trims:
        rows = {}
        for side in ("up", "dn"):
            data = spice.table(folder / f"{side}_{trim}.dat", ["i"])
            if data["time"].size != len(grid) or not np.allclose(data["time"], grid, atol=1e-6):
                raise spice.SimulationError(f"pump sweep {side} at trim {trim} has points {data['time']}")
            rows[side] = data["i"]
        if np.any(rows["up"] <= 0) or np.any(rows["dn"] >= 0):
            raise measure.MeasureError(f"pump current has the wrong sign at trim {trim}")
        up.append([float(value) for value in rows["up"]])
        down.append([float(-value) for value in rows["dn"]])
    return {"trims": list(trims), "pump_vctrl_v": [float(value) for value in grid],
            "up_current_a": up, "down_current_a": down,
            "output_c_f": capacitance(admittance(folder, "pump_ac.dat"))}


def pulse_stimulus(div_points=None):
    edge = 100e-12
    ref = f"vref_src ref_src 0 pulse(0 {{vdd}} 10n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})"
    if div_points is None:
        div = f"vdiv_src div_src 0 pulse(0 {{vdd}} 10n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})"
    else:
        div = f"vdiv_src div_src 0 {div_points}"
    return ref + "\n" + div


def pulse_widths(time_s, wave, level, after):
    rises = measure.crossings(time_s, wave, level, +1)
    falls = measure.crossings(time_s, wave, level, -1)
    rises = rises[rises >= after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def pump_charge(corner, currents, trims=TRIMS, grid=PUMP_VCTRL):
    """Net charge per reference cycle with the PFD's in-phase pulses, and the reset pulse width.

    The widths of up and dn are measured, and the charge is restated for equal widths of the reset pulse,
    so that what the model adds to the DC currents is the switching charge alone.
    """
    stop = 10e-9 + (PULSE_EDGES - 1) * PERIOD + PERIOD - 5e-9
    start = stop - PERIOD
    lines = [saved("i(vout)", "v(up)", "v(dn)")]
    for trim in trims:
        for index, vctrl in enumerate(grid):
            lines.append(trim_sources(trim, corner.vdd) + f"alter vout dc={vctrl}\ntran 20p {stop:.6g} 0 200p\n"
                         f"wrdata pulse_{trim}_{index}.dat i(vout) v(up) v(dn)")
    [folder] = corner.run([("pulse", corner.deck("model_pulse.sp", pulse_stimulus(), "\n".join(lines)))])

    net, widths = [], []
    level = corner.vdd / 2
    for trim_index, trim in enumerate(trims):
        row = []
        for index, vctrl in enumerate(grid):
            data = spice.table(folder / f"pulse_{trim}_{index}.dat", ["i", "up", "dn"])
            t = data["time"]
            inside = (t >= start) & (t <= stop)
            grid_t = np.union1d(t[inside], [start, stop])
            charge = float(np.trapezoid(np.interp(grid_t, t, data["i"]), grid_t))
            up_width = pulse_widths(t, data["up"], level, start)
            dn_width = pulse_widths(t, data["dn"], level, start)
            if up_width.size != 1 or dn_width.size != 1:
                raise measure.MeasureError(f"trim {trim}, {vctrl} V: {up_width.size} up and {dn_width.size} dn "
                                           "pulses in the measured cycle")
            i_up = currents["up_current_a"][trim_index][index]
            i_dn = currents["down_current_a"][trim_index][index]
            switching = charge - i_up * up_width[0] + i_dn * dn_width[0]
            widths.append((up_width[0], dn_width[0]))
            row.append((switching, i_up - i_dn))
        net.append(row)
    reset = float(np.mean(widths))
    if not 0.5e-9 < reset < 10e-9:
        raise measure.MeasureError(f"in-phase pulse of {reset * 1e9:.2f} ns")
    charges = [[switching + difference * reset for switching, difference in row] for row in net]
    return {"net_charge_c": charges, "reset_pulse_s": reset,
            "pulse_skew_s": float(max(abs(a - b) for a, b in widths))}


def pherr_threshold(corner, vref):
    """Least phase error, either way, that sets pherr, from the flags at a ladder of phase errors.

    The lock window of the model is the reset pulse plus this threshold.
    """
    offsets = [0.0, 0.0] + [float(value) for value in OFFSETS_NS] + [-float(value) for value in OFFSETS_NS]
    edge = 100e-12
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = 10e-9 + cycle * PERIOD + offset * 1e-9
        points += [(rise, 0.0), (rise + edge, corner.vdd), (rise + PERIOD / 2, corner.vdd),
                   (rise + PERIOD / 2 + edge, 0.0)]
    stop = 10e-9 + len(offsets) * PERIOD
    stimulus = pulse_stimulus(pwl(points))
    # Steps of up to 1 ns are allowed, since pherr is read mid-cycle and the quiet part of each cycle needs
    # no finer grid. The edges still take the short steps that the truncation error sets.
    control = saved("v(ref)", "v(div)", "v(pherr)", "i(vout)", "v(up)", "v(dn)") + "\n" + \
        trim_sources(3, corner.vdd) + f"alter vout dc={vref:.4f}\ntran 20p {stop:.6g} 0 1n\n" \
        "wrdata window.dat v(ref) v(div) v(pherr) i(vout) v(up) v(dn)"
    [folder] = corner.run([("window", corner.deck("model_pulse.sp", stimulus, control))])
    data = spice.table(folder / "window.dat", ["ref", "div", "pherr", "i", "up", "dn"])
    t = data["time"]
    level = corner.vdd / 2
    ref_edges = measure.crossings(t, data["ref"], level, +1)
    div_edges = measure.crossings(t, data["div"], level, +1)
    if ref_edges.size < len(offsets) or div_edges.size < len(offsets):
        raise measure.MeasureError("window run lost edges")
    errors = measure.phase_errors(ref_edges[:len(offsets)], div_edges)
    flags = np.interp(ref_edges[:len(offsets)] + PERIOD / 2, t, data["pherr"]) > level
    if flags[:2].any():
        raise measure.MeasureError("pherr flags in phase")
    thresholds = []
    for sign in (+1, -1):
        keep = np.arange(len(offsets)) >= 2
        keep &= (np.sign(errors) == sign)
        size, flagged = np.abs(errors[keep]), flags[keep]
        order = np.argsort(size)
        size, flagged = size[order], flagged[order]
        if not flagged.any() or flagged.all():
            raise measure.MeasureError(f"pherr does not change between {size[0] * 1e9:.2f} and {size[-1] * 1e9:.2f} ns")
        first = int(np.argmax(flagged))
        if not flagged[first:].all():
            raise measure.MeasureError("pherr is not monotonic in the phase error")
        thresholds.append((size[first - 1] + size[first]) / 2)
    return float(min(thresholds))


def turn_on(time_s, switch, current, level, full, shortest=TURN_ON_PULSE):
    """Delay from each switch edge to the pump current's half level, over pulses of one side alone.

    full is that side's DC current with its sign. Only pulses at least `shortest` long are used, so that
    the current has reached its level before the other side joins in.
    """
    rises = measure.crossings(time_s, switch, level, +1)
    falls = measure.crossings(time_s, switch, level, -1)
    delays = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size or later[0] - rise < shortest:
            continue
        window = (time_s >= rise) & (time_s <= later[0])
        crossed = measure.crossings(time_s[window], np.sign(full) * current[window], abs(full) / 2, +1)
        if crossed.size:
            delays.append(crossed[0] - rise)
    if not delays:
        raise measure.MeasureError("no pulse of one side alone reached half of its current")
    return float(np.median(delays))


def pump_turn_on(corner, currents, vref):
    """The slower pump side's turn-on at trim 3 and vref, from the lock window's ladder of phase errors.

    In that run a late div leaves up on alone for the error, and an early one dn.
    """
    data = spice.table(corner.folder / "window" / "window.dat", ["ref", "div", "pherr", "i", "up", "dn"])
    index = currents["trims"].index(3)
    volts = currents["pump_vctrl_v"]
    i_up = float(np.interp(vref, volts, currents["up_current_a"][index]))
    i_dn = float(np.interp(vref, volts, currents["down_current_a"][index]))
    level = corner.vdd / 2
    up = turn_on(data["time"], data["up"], data["i"], level, i_up)
    down = turn_on(data["time"], data["dn"], data["i"], level, -i_dn)
    return max(up, down)


def divider_delay(corner):
    """Delay from an input edge to the divider's rising output at N = 24, with its loads, at 300 MHz."""
    period = 1 / DIVIDER_HZ
    stop = 2e-9 + 2.1 * 24 * period
    control = saved("v(in)", "v(div)") + f"\ntran 20p {stop:.6g} 0 100p\nwrdata divider.dat v(in) v(div)"
    deck = corner.deck("model_divider.sp", f".param period={period:.6g}", control)
    [folder] = corner.run([("divider", deck)])
    data = spice.table(folder / "divider.dat", ["in", "div"])
    level = corner.vdd / 2
    inputs = measure.crossings(data["time"], data["in"], level, +1)
    outputs = measure.crossings(data["time"], data["div"], level, +1)
    delays = [edge - inputs[inputs < edge][-1] for edge in outputs if np.any(inputs < edge)]
    if len(delays) < 2 or max(delays) - min(delays) > 0.02 * period:
        raise measure.MeasureError(f"divider delays {delays} do not repeat")
    return float(delays[-1])


def power_up(corner, currents, vref):
    """Bias generator and pump replica from a 1 us supply ramp, with both pump sources on at trim 3.

    cal follows the controller: high until the loop closes. Returns the bias settling time, the replica's,
    and the pump's imbalance as a share of its up current until it settles.
    """
    close = CLOSE_CYCLES * PERIOD
    stimulus = f"vcal_ramp cal_src 0 pwl(0 0 1u {{vdd}} {close:.6g} {{vdd}} {close + 1e-10:.6g} 0)"
    control = trim_params(3) + f"alterparam upon=1\nalterparam dnon=1\nalterparam vc={vref:.4f}\n" \
        "option method=gear\nreset\n" + saved("i(vout)", "v(vref)", "i(vmcp)", "i(vmop)", "i(vmvco)", "i(vmcmp)") + \
        f"\ntran 10n {POWER_UP:.6g} 0 50n uic\n" \
        "wrdata powerup.dat i(vout) v(vref) i(vmcp) i(vmop) i(vmvco) i(vmcmp)"
    replace = (("vdd vdd 0 {vdd}", "vdd vdd 0 pwl(0 0 1u {vdd})"),
               ("vbench vbench 0 {vdd}", "vbench vbench 0 pwl(0 0 1u {vdd})"),
               ("vcal cal_src 0 0\n", ""))
    deck = corner.deck("model_pump.sp", stimulus, control, replace=replace)
    [folder] = corner.run([("powerup", deck)])
    data = spice.table(folder / "powerup.dat", ["net", "vref", "cp", "op", "vco", "cmp"])
    t = data["time"]
    tail = t >= t[-1] - 1e-6

    # the pump's own bias inputs move with its replica loop, so the bias is judged on the fixed loads
    bias = 0.0
    for name in ("vref", "vco", "cmp"):
        final = float(np.mean(data[name][tail]))
        if abs(final) < 1e-9:
            raise measure.MeasureError(f"bias output {name} is zero after power-up")
        outside = np.nonzero(np.abs(data[name] - final) > BIAS_TOLERANCE * abs(final))[0]
        if outside.size:
            bias = max(bias, float(t[min(outside[-1] + 1, t.size - 1)]))

    up = float(np.interp(0.85, currents["pump_vctrl_v"], currents["up_current_a"][currents["trims"].index(3)]))
    t, net = measure.period_mean(data["time"], data["net"], PERIOD)
    final = float(np.mean(net[t >= t[-1] - 1e-6]))
    deviation = (net - final) / up
    outside = np.nonzero(np.abs(deviation) > REPLICA_TOLERANCE)[0]
    replica = float(t[min(outside[-1] + 1, t.size - 1)]) if outside.size else 0.0
    settled = replica < t[-1] - 1e-6
    samples = np.arange(0.0, replica + 0.25e-6, 0.25e-6)
    imbalance = [[float(when), float(np.interp(when, t, deviation))] for when in samples] if replica > 0 else []
    return {"bias_settle_s": bias, "replica_settle_s": replica if settled else float(t[-1]),
            "replica_settled": settled, "replica_imbalance": imbalance}


# oscillator

def settled_frequency(time_s, wave, level, start, stop):
    """Mean frequency over the rising edges from start to stop, which must agree between the two halves."""
    edges = measure.crossings(time_s, wave, level, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise measure.MeasureError(f"only {edges.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    half = edges.size // 2
    first, second = measure.frequency(edges[:half + 1]), measure.frequency(edges[half:])
    if abs(second / first - 1) > SETTLE_TOLERANCE:
        raise measure.MeasureError(f"still settling: {first / 1e6:.1f} then {second / 1e6:.1f} MHz")
    return measure.frequency(edges)


def guess_hz(band, level, vref):
    """A rough frequency for the step size and the measuring window, from the bank's planned range."""
    hertz = GUESS_TOP_HZ * (GUESS_BOTTOM_HZ / GUESS_TOP_HZ) ** (band / 15)
    return hertz * (1 + GUESS_GAIN * (level - vref))


def oscillator_points(corner, points, vref, known=None, probe=None):
    """Frequency of the oscillator at each (band, temperature, vctrl), each its own transient.

    The points of one temperature run in the order given, in one ngspice process, and the first must be
    at vref. Every point starts from the operating point with pd low, one stage of the ring held apart,
    and the ring's supply and mirror gate held at the levels that the first point averaged. The first point
    needs SETTLE_FIRST, later ones SETTLE_CHAINED and SETTLE_PER_VOLT for each volt they lie from vref.
    A point's step and window follow its frequency: the known value at the preset when there is one, else
    a guess from the bank's planned range.

    With probe set to one of the temperatures, that process first measures the oscillator's capacitance
    on vctrl at vref, and the result comes back as (points, capacitance).
    """
    known = known or {}
    vco = spice.subcircuits(corner.netlist.read_text()).get("vco", "")
    nets = list(RING_START) + list(SUPPLY_START)
    if not all(re.search(rf"\s{net}\s", vco) for net in nets):
        raise spice.SimulationError(f"the oscillator has no nets {', '.join(nets)} to start the ring from")
    kick = [f"v(xvco.{net})={level * corner.vdd:.4g}" for net, level in RING_START.items()]
    kick += [f"v(xvco.{net})={{{name}}}" for net, (name, _) in SUPPLY_START.items()]
    guesses = " ".join(f"{name}={share * corner.vdd:.4g}" for name, share in SUPPLY_START.values())
    stimulus = "\n".join([
        f".param {guesses}",
        f"vvctrl vctrl 0 dc {vref:.4f} ac 1",
        "vpd pd_src 0 0",
        f".ic {' '.join(kick)}",
        "vband3 band3_src 0 0",
        "vband2 band2_src 0 0",
        "vband1 band1_src 0 0",
        "vband0 band0_src 0 0",
    ])
    temperatures = sorted({temperature for _, temperature, _ in points})
    if probe is not None and probe not in temperatures:
        raise ValueError(f"no oscillator process runs at {probe:g} C for the capacitance")
    jobs, windows = [], {}
    for temperature in temperatures:
        lines, first = [], True
        if temperature == probe:
            # the operating point of the ring is its balanced state, which leaves the V-to-I as in a run
            lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                      "wrdata vctrl_ac.dat real(-i(vvctrl)) imag(-i(vvctrl))"]
        for index, (band, at, level) in enumerate(points):
            if at != temperature:
                continue
            if first and level != vref:
                raise ValueError(f"the first oscillator point at {temperature:g} C must be at vref")
            if (band, at) in known:
                hertz = known[band, at] * (1 + GUESS_GAIN * (level - vref))
                margin = KNOWN_MARGIN
            else:
                hertz = guess_hz(band, level, vref)
                margin = GUESS_MARGIN
            period = 1 / hertz
            settle = SETTLE_FIRST if first else SETTLE_CHAINED + SETTLE_PER_VOLT * abs(level - vref)
            stop = settle + max(MEASURE_PERIODS * period * margin, 2e-9)
            windows[index] = (settle, stop)
            step = period / STEPS_PER_CYCLE / KNOWN_MARGIN
            # alter, since alterparam needs a reset, which parses the whole netlist again (1.5 s)
            codes = zip((3, 2, 1, 0), bits(band, 4))
            lines += [f"alter vband{bit} dc={value * corner.vdd:.4g}" for bit, value in codes]
            lines += [f"alter vvctrl dc={level:.4f}", f"tran {step:.3e} {stop:.6g} 0 {step:.3e}",
                      f"wrdata point{index}.dat v(out)"]
            if first:
                for net, (name, _) in SUPPLY_START.items():
                    lines += [f"meas tran {name}_mean avg v(xvco.{net}) from={settle:.6g} to={stop:.6g}",
                              f"alterparam {name}=$&{name}_mean"]
                lines += ["reset", saved("v(out)")]
            first = False
        name = f"oscillator_{temperature:g}_{len(points)}"
        supplies = [f"v(xvco.{net})" for net in SUPPLY_START]
        probed = ["i(vvctrl)"] if temperature == probe else []
        control = "\n".join([saved("v(out)", *supplies, *probed)] + lines)
        jobs.append((name, corner.deck("model_vco.sp", stimulus + f"\n.temp {temperature:g}", control)))
    folders = dict(zip(temperatures, corner.run(jobs)))
    result = {}
    for index, (band, temperature, level) in enumerate(points):
        data = spice.table(folders[temperature] / f"point{index}.dat", ["out"])
        try:
            result[band, temperature, level] = settled_frequency(data["time"], data["out"], corner.vdd / 2,
                                                                 *windows[index])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band} at {level:.3f} V, {temperature:g} C: {error}") from None
    if probe is not None:
        return result, capacitance(admittance(folders[probe], "vctrl_ac.dat"))
    return result


def shape_bands(lowest, highest):
    return (lowest, highest) if highest > lowest else (lowest, min(lowest + 1, 15))


def band_weight(band, bands):
    low, high = bands
    return min(max((band - low) / (high - low), 0.0), 1.0)


def preset_between(ends, measured, temperature):
    """Every band at the preset at a temperature between the two ends.

    ends maps (band, end temperature) to Hz and measured maps the two shape bands to their Hz at temperature.
    Each band is interpolated linearly between the ends, then scaled by the shape bands' own ratio of
    measured to interpolated, linear in band between them. Raises when that ratio is more than
    INTERPOLATION_LIMIT from 1, where a straight line in temperature is no longer a fair start.
    """
    cold, hot = sorted({at for _, at in ends})
    share = (temperature - cold) / (hot - cold)
    straight = {band: ends[band, cold] + share * (ends[band, hot] - ends[band, cold])
                for band in sorted({band for band, _ in ends})}
    bands = tuple(sorted(measured))
    ratios = {band: measured[band] / straight[band] for band in bands}
    worst = max(abs(ratio - 1) for ratio in ratios.values())
    if worst > INTERPOLATION_LIMIT:
        raise measure.MeasureError(f"the preset at {temperature:g} C lies {worst * 100:.2f}% off the straight line "
                                   f"between {cold:g} and {hot:g} C")
    result = {}
    for band, hertz in straight.items():
        weight = band_weight(band, bands)
        result[band] = hertz * (ratios[bands[0]] * (1 - weight) + ratios[bands[-1]] * weight)
    return result, worst


def tuning_table(preset, shape, swept, temperatures, levels, vref, scanned=range(16)):
    """Frequency table [band][temperature][level] of the scanned bands, from their preset values and two
    bands' curves.

    preset maps (band, temperature) to Hz at vref. shape maps (band, temperature, level) to Hz for the two
    shape bands at every level, vref included. The curve of a swept band is its preset value times the
    shape bands' curves relative to their own vref values, taken linearly in band between them. The
    relative curves come from one run, because a point's step follows its expected frequency and the
    ring's frequency moves by a few tenths of a percent with the step. The other scanned bands keep their
    preset value alone.
    """
    bands = tuple(sorted({band for band, _, _ in shape}))
    if len(bands) != 2:
        raise ValueError(f"the tuning curves need two shape bands, not {list(bands)}")
    outside = [band for band in swept if not bands[0] <= band <= bands[1]]
    if outside:
        raise ValueError(f"bands {outside} lie outside the shape bands {list(bands)}")
    table = []
    for band in scanned:
        weight = band_weight(band, bands)
        rows = []
        for temperature in temperatures:
            row = []
            for level in levels:
                if level == vref:
                    row.append(preset[band, temperature])
                elif band in swept:
                    relative = [shape[edge, temperature, level] / shape[edge, temperature, vref] for edge in bands]
                    row.append(preset[band, temperature] * (relative[0] * (1 - weight) + relative[1] * weight))
                else:
                    row.append(None)
            rows.append(row)
        table.append(rows)
    return table


# band search as the controller runs it, branching wherever a count could go either way

def expected_count(hertz, divide):
    return hertz / divide * COUNT_CYCLES * PERIOD


def reachable_bands(preset, divide, margin=0.4, visited=None):
    """Bands that the search can end on for one ratio, given each band's frequency at the preset.

    A trial keeps its bit when the count exceeds 64. Counts within margin of a decision take both ways,
    and so does NEAREST when the two distances to 64 lie within a count of each other. Every band whose
    count the search reads is added to visited when it is given.
    """
    ends = set()
    seen = set() if visited is None else visited

    def search(band, bit):
        if bit == 0:
            pair = [band, min(band + 1, 15)]
            seen.update(pair)
            distance = [abs(expected_count(preset[code], divide) - COUNT_CYCLES) for code in pair]
            if abs(distance[0] - distance[1]) <= 1 + margin:
                ends.update(pair)
            else:
                ends.add(pair[int(np.argmin(distance))])
            return
        trial = band | bit
        seen.add(trial)
        count = expected_count(preset[trial], divide)
        if count >= COUNT_CYCLES + 1 + margin:
            search(trial, bit >> 1)
        elif count <= COUNT_CYCLES - margin:
            search(band, bit >> 1)
        else:
            search(trial, bit >> 1)
            search(band, bit >> 1)

    search(0, 8)
    return ends


# subset for the loop bench's step comparison

def step_blocks(corner, deck):
    """The blocks a phase-step comparison needs at one corner: pump at trim 3, in-phase charge and reset
    pulse, filter, vref and the window thresholds, and the PFD's lock window.

    corner is a Corner (header, netlist, folder and vdd of the run), and deck the text of the transistor
    run that the model is compared with, whose vctrl node sets C2. Returns a dict of Parameters fields, to
    be completed with the oscillator by step_parameters.
    """
    bias, currents = in_parallel(lambda: bias_filter_window(corner), lambda: pump_currents(corner, trims=(3,)))
    charge, threshold = in_parallel(lambda: pump_charge(corner, currents, trims=(3,)),
                                    lambda: pherr_threshold(corner, bias["vref_v"]))
    fields = {key: bias[key] for key in ("vref_v", "vlo_v", "vhi_v", "resistance_ohm", "c1_f")}

    # C2 of the compared run's own vctrl node
    cells, wires = node_loads(deck, top=None)
    measured = {"chargepump": currents["output_c_f"], "window": bias["window_c_f"]}
    unknown = sorted(set(cells) - set(measured) - {"loopfilter"})
    if unknown:
        raise measure.MeasureError(f"the compared run puts {unknown} on vctrl, whose capacitance is not measured")
    fields["c2_f"] = whole_node(bias["c2_f"], {cell: measured[cell] for cell in cells if cell != "loopfilter"},
                                cells, wires)
    fields |= {key: currents[key] for key in ("trims", "pump_vctrl_v", "up_current_a", "down_current_a")}
    fields |= {"net_charge_c": charge["net_charge_c"], "reset_pulse_s": charge["reset_pulse_s"],
               "pherr_window_s": charge["reset_pulse_s"] + threshold}
    return fields


def step_parameters(fields, band, temperature_c, vctrl_v, frequency_hz, corner, source):
    """Parameters for step_response from step_blocks' fields and one band's tuning curve.

    vctrl_v and frequency_hz are the loop bench's own fit of the oscillator at temperature_c. The bias and
    replica settling times are set to 0, since a step response starts long after power-up.
    """
    from .parameters import Parameters

    return Parameters(temperatures_c=[float(temperature_c)], vctrl_v=[float(value) for value in vctrl_v],
                      bands=[int(band)], frequency_hz=[[[float(value) for value in frequency_hz]]],
                      bias_settle_s=0.0, replica_settle_s=0.0, corner=corner, source=source, **fields)


def in_parallel(*calls):
    """Run independent measurements at once; the corner's semaphore keeps ngspice to its workers."""
    results, errors = [None] * len(calls), []

    def one(index, call):
        try:
            results[index] = call()
        except Exception as error:  # noqa: BLE001, re-raised below in the calling thread
            errors.append(error)

    threads = [threading.Thread(target=one, args=(index, call)) for index, call in enumerate(calls)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results
