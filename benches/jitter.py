#!/usr/bin/env python3
"""Jitter testbench at 600 MHz and tt, an estimate from kicks and .noise, since ngspice has no periodic noise analysis."""

import csv
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, linear  # noqa: E402
from model.parameters import ParameterError  # noqa: E402
from osscpclk import phase_noise as pn  # noqa: E402
from osscpclk import spice  # noqa: E402
from osscpclk.measure import MeasureError, controller_band, crossings, local_slope  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = ("vco", "biasgen", "divider", "outbuf", "pfd", "chargepump", "loopfilter", "window")
REFERENCE_HZ = 25e6
DIVIDE = 24
CARRIER_HZ = DIVIDE * REFERENCE_HZ
PRESET = 0.85
LOCK_SIDES = (0.7, 1.0)
LOCK_BESIDE = 0.04
# vco_lock.sp counts a point from this time, about ten cycles of the fastest band
SETTLE = 12e-9

# charge kicks: node and number of phases spread over one cycle, in this order in one transient
KICKS = (("ring3", 24), ("ring1", 12), ("vring", 4))
KICK_CHARGE = 0.4e-15
KICK_RAMP = 10e-12
KICK_FLAT = 20e-12
KICK_SPACING = 4
KICK_SETTLE = 2.0
KICK_LEAD = 12
# 100 steps a cycle, not the 200 of a jitter transient, because the twin rings share their numerical error
# (doc/notes/jitter-kick-step.md)
KICK_STEPS = 100
KICK_LIMIT = 0.01
RING_NODES = ("ring1", "ring2", "ring3", "ring4", "ring1b", "ring2b", "ring3b", "ring4b")
HELD = RING_NODES + ("vring",)
FROZEN_POINTS = 16
# devices of the ring's own path; the rest of the cell is the control path, which vco_smallsignal.py takes
RING_DEVICES = re.compile(r"^xdut\.(xstage\d|xunit\d+|xmr\d|xmforce|xmtop1|xmbottom1)", re.I)
WHITE_HZ = 1e8
FLICKER_HZ = (1e5, 1e6, 1e7)

OFFSETS = np.logspace(3, 8, 51)
BAND_LOW, BAND_HIGH = 10e3, 12.5e6
# the pump's on-state floor, white and new in every pulse, from twice the reference frequency up
PUMP_FLOOR_HZ = 2 * REFERENCE_HZ
# Reference: a 25 MHz crystal oscillator, -140 dBc/Hz at 10 kHz on a 1/f^2 slope and a -150 dBc/Hz floor,
# typical of the field and assumed here.
REFERENCE_10K_DBC = -140.0
REFERENCE_FLOOR_DBC = -150.0


def bench_module(name):
    path = BENCHES / f"{name}.py"
    if not path.is_file():
        raise spice.SimulationError(f"{path} does not exist")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = bench_module("vco")


def template(name, params=None, control=""):
    """A deck of this bench with absolute includes, its .param line filled in and control lines added."""
    text = (BENCHES / name).read_text()
    title, _, body = text.partition("\n")
    body = body.replace('.include "jitter_ring.sp"', f'.include "{BENCHES / "jitter_ring.sp"}"')
    if params:
        line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
        body, count = re.subn(r"(?m)^\.param vc=.*$", line, body, count=1)
        if count != 1:
            raise spice.SimulationError(f"{name} has no .param line")
    if control:
        body, count = re.subn(r"(?m)^\* (points|runs) from jitter\.py$", lambda _: control, body)
        if count != 1:
            raise spice.SimulationError(f"{name} has no place for the control lines")
    return title.lstrip("* "), body


def simulate(name, header, netlist, folder, params=None, control="", extra=()):
    title, body = template(name, params, control)
    includes = "".join(f'.include "{path}"\n' for path in extra)
    return spice.run(spice.preamble(title, header, netlist, top=False) + includes + body, folder, Path(name).stem)


def cell_with(netlist_text, name, lines):
    """The oscillator cell renamed, with lines added before its end."""
    cell = spice.subcircuits(netlist_text).get("vco")
    if cell is None:
        raise spice.SimulationError("the netlist has no subcircuit vco")
    head, _, rest = cell.partition("\n")
    body, _, _ = rest.rpartition("\n")
    for node in HELD:
        if not re.search(rf"\s{node}(\s|$)", body, re.M):
            raise spice.SimulationError(f"the oscillator has no net {node}")
    head = re.sub(r"(?i)^\.subckt\s+vco\b", f".subckt {name}", head)
    return "\n".join([head, body, *lines, f".ends {name}"]) + "\n"


# lock point

class Oscillator:
    """The oscillator bench's lock deck at this corner, one run a call."""

    def __init__(self, header, netlist, folder):
        self.header, self.folder = header, folder
        self.vdd = spice.supply_voltage(header)
        self.temperature = spice.temperature(header)
        metered, ring, vtoi, _ = vco.metered_netlist(Path(netlist).read_text())
        self.netlist = folder / "cells_metered.spice"
        self.netlist.write_text(metered)
        self.meters = (ring, vtoi)
        self.runs = 0

    def points(self, points):
        """Measure (band, vctrl, expected Hz, probe current) points; returns their oscillation records."""
        # With one point vco_lock.sp indexes a scalar, and its wait for four edges then never ends.
        if len(points) < 2:
            raise spice.SimulationError("vco_lock.sp needs two points or more in a run")
        self.runs += 1
        tables = [f"point_{self.runs}_{index}.txt" for index in range(len(points))]
        meter_list = "( " + " ".join(self.meters[0] + self.meters[1]) + " )"
        log = vco.simulate("vco_lock.sp", self.header, self.netlist, self.folder, {
            "meters": meter_list,
            "push_volts": "0.05",
            "point_tables": "( " + " ".join(tables) + " )",
            "point_vctrl": [point[1] for point in points],
            "point_band": [point[0] for point in points],
            "point_temp": [self.temperature] * len(points),
            "point_supply": [self.vdd] * len(points),
            # a period under the expected one keeps the time step fine enough
            "point_period": [0.9 / point[2] for point in points],
            "point_settle": [SETTLE] * len(points),
            "point_probe": [point[3] for point in points],
        })
        reported = {table: (start, end, step) for table, _, _, start, end, step in vco.held_points(log)}
        results = []
        for table, point in zip(tables, points):
            if table not in reported:
                raise spice.SimulationError(f"vco_lock.sp has no point for band {point[0]} at {point[1]:g} V")
            results.append(vco.oscillation(self.folder / table, self.vdd, *reported[table], self.meters))
            if point[3] > 0:
                results[-1]["capacitance"] = vco.ring_capacitance(
                    self.folder / table, self.vdd, 1 / results[-1]["frequency"], self.meters,
                    *vco.probe_step(log, table))
        return results


def lock_point(oscillator, corner):
    """Band, vctrl at 600 MHz on it, and the ring's gains there, each point measured by this bench.

    The search counts on the model bench's short oscillator runs, and the lock band's points come from
    the oscillator bench's lock deck with the mirror metered. That deck needs two points or more a run.
    """
    preset = {}

    def at_preset(band):
        if band not in preset:
            found = blocks.oscillator_points(corner, [(band, oscillator.temperature, PRESET)], PRESET)
            preset[band] = found[band, oscillator.temperature, PRESET]
        return preset[band]

    band = controller_band(at_preset, CARRIER_HZ)
    expected = at_preset(band)
    levels = (LOCK_SIDES[0], PRESET, LOCK_SIDES[1])
    records = dict(zip(levels, oscillator.points([(band, level, expected, 0.0) for level in levels])))
    volts = np.array(sorted(records))
    hertz = np.array([records[level]["frequency"] for level in volts])
    if np.any(np.diff(hertz) <= 0) or not hertz[0] <= CARRIER_HZ <= hertz[-1]:
        raise spice.SimulationError(f"band {band} does not cross {CARRIER_HZ / 1e6:g} MHz between "
                                    f"{volts[0]:g} and {volts[-1]:g} V: {hertz / 1e6}")
    fit = np.polyfit(volts, hertz, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, CARRIER_HZ]))
             if abs(root.imag) < 1e-12 and volts[0] <= root.real <= volts[-1]]
    if len(roots) != 1:
        raise spice.SimulationError(f"band {band}'s curve crosses {CARRIER_HZ / 1e6:g} MHz {len(roots)} times")
    guess = round(float(roots[0]), 4)
    beside = round(guess + LOCK_BESIDE, 4)
    probe = 0.05 * records[PRESET]["ring_current"]
    lock, other = oscillator.points([(band, guess, CARRIER_HZ, probe), (band, beside, CARRIER_HZ, 0.0)])
    records[guess], records[beside] = lock, other
    volts = np.array(sorted(records))
    hertz = np.array([records[level]["frequency"] for level in volts])
    vctrl = float(np.interp(CARRIER_HZ, hertz, volts))
    return {
        "band": band, "vctrl": vctrl, "guess": guess, "record": lock,
        "ring": vco.ring_at_lock({level: records[level] for level in volts}, guess),
        "kvco": local_slope(volts, hertz, vctrl),
    }


# ring: kicks and frozen points

def kick_plan(period):
    """(node, time, sign) of every kick, each node's phases spread over a cycle, signs alternating."""
    plan, index = [], 0
    for node, count in KICKS:
        for step in range(count):
            time = (KICK_LEAD + index * KICK_SPACING + step / count) * period
            plan.append((node, time, 1 if step % 2 == 0 else -1))
            index += 1
    return plan


def kicked_cell(netlist_text, plan):
    current = KICK_CHARGE / (KICK_RAMP + KICK_FLAT)
    lines = []
    for node, _ in KICKS:
        points = ["0 0"]
        for _, time, sign in (entry for entry in plan if entry[0] == node):
            start = time - KICK_RAMP - KICK_FLAT / 2
            points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {sign * current:.5e}",
                       f"{start + KICK_RAMP + KICK_FLAT:.6e} {sign * current:.5e}",
                       f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
        lines.append(f"ikick_{node} vss {node} pwl(" + " ".join(points) + ")")
    return cell_with(netlist_text, "vco_kicked", lines)


def frozen_cell(netlist_text):
    lines = []
    for node in HELD:
        lines += [f"vhold_{node} {node} vss dc 0", f"hsense_{node} sense_{node} vss vhold_{node} 1"]
    return cell_with(netlist_text, "vco_frozen", lines)


def run_kicks(header, netlist, folder, lock, period):
    plan = kick_plan(period)
    (folder / "jitter_kicked_cell.spice").write_text(kicked_cell(Path(netlist).read_text(), plan))
    stop = plan[-1][1] + (KICK_SPACING + 0.5) * period
    params = {"vc": f"{lock['vctrl']:.5f}", "band": lock["band"], "step": f"{period / KICK_STEPS:.4e}",
              "stop": f"{stop:.6e}"}
    (folder / "kicks.txt").unlink(missing_ok=True)
    simulate("jitter_kick.sp", header, netlist, folder, params)
    names = [f"kicked_{node}" for node in RING_NODES] + [f"twin_{node}" for node in RING_NODES] + ["twin_vring"]
    return plan, spice.table(folder / "kicks.txt", names)


def ring_sensitivities(plan, waves, period):
    """Phase per charge (rad/C) of each kicked node at its kick phases after ring3's rise, each node's rise
    against ring3's in cycles, the crossing level, the measured period and the last ring3 rise before the kicks."""
    time = waves["time"]
    lead = (time > (KICK_LEAD - 3) * period) & (time < (KICK_LEAD - 1) * period)
    level = (waves["twin_ring3"][lead].max() + waves["twin_ring3"][lead].min()) / 2
    reference, kicked = [], []
    for node in RING_NODES:
        for direction in (1, -1):
            reference.append(crossings(time, waves[f"twin_{node}"], level, direction))
            kicked.append(crossings(time, waves[f"kicked_{node}"], level, direction))
    kick_times = np.array([entry[1] for entry in plan])
    rises = crossings(time, waves["twin_ring3"], level, +1)
    measured = float(np.mean(np.diff(rises[(rises > (KICK_LEAD - 4) * period) & (rises < kick_times[0])])))
    shifts = pn.kick_phase_shifts(reference, kicked, kick_times, measured, KICK_SETTLE,
                                   kick_times[-1] + KICK_SPACING * measured)
    phases = pn.kick_phases(crossings(time, waves["kicked_ring3"], level, +1), kick_times, measured)
    samples = {}
    for (node, _, sign), phase, shift in zip(plan, phases, shifts):
        samples.setdefault(node, ([], []))
        samples[node][0].append(phase)
        samples[node][1].append(shift / (sign * KICK_CHARGE))
    base = rises[rises < kick_times[0]][-1]
    offsets = {}
    for node in RING_NODES:
        rise = crossings(time, waves[f"twin_{node}"], level, +1)
        offsets[node] = float(np.mod((rise[rise > base - 1e-3 * measured][0] - base) / measured, 1.0))
    measured_samples = {node: (np.array(phase), np.array(value)) for node, (phase, value) in samples.items()}
    return measured_samples, offsets, level, measured, base


def node_sensitivity(samples, offsets):
    """d(phase)/d(charge) of every held node as a function of phase after ring3's rise.

    Each a-side node of stages 2 to 4 shares ring3's measured ISF shifted to its own rise, and each b-side node
    its a-side's shifted by half a cycle. ring1 (two band units and stage 1's own rails) and vring are measured.
    """
    def shifted(source, delay):
        phases, values = samples[source]
        return lambda x: pn.periodic_interpolation(phases, values, np.asarray(x) - delay)

    result = {"vring": shifted("vring", 0.0), "ring1": shifted("ring1", 0.0),
              "ring1b": shifted("ring1", offsets["ring1b"] - offsets["ring1"])}
    for node in RING_NODES:
        if node not in result:
            result[node] = shifted("ring3", offsets[node] - offsets["ring3"])
    return result


def frozen_points(waves, level, period, base):
    """Held node voltages at FROZEN_POINTS phases of the twin's last cycle before the kicks."""
    time = waves["time"]
    phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    values = []
    for phase in phases:
        at = base + phase * period
        values.append({node: float(np.interp(at, time, waves[f"twin_{node}"])) for node in RING_NODES}
                      | {"vring": float(np.interp(at, time, waves["twin_vring"]))})
    return phases, values


def run_frozen(header, netlist, folder, lock, points, carrier):
    (folder / "jitter_frozen_cell.spice").write_text(frozen_cell(Path(netlist).read_text()))
    lines = ["set wr_singlescale"]
    for index, values in enumerate(points):
        lines += [f"alter @v.xdut.vhold_{node}[dc] = {value:.6f}" for node, value in values.items()]
        for node in HELD:
            lines += [f"noise v(xdut.sense_{node}) vvdd dec 1 {FLICKER_HZ[0]:g} 1e9 1", "setplot noise1",
                      "set wr_vecnames", f"wrdata frozen_{index}_{node}.txt all", "unset wr_vecnames", "destroy all"]
        lines += ["alter vvdd acmag = 0", "alter @v.xdut.vhold_ring3[acmag] = 1",
                  f"ac lin 1 {carrier:.6g} {carrier:.6g}",
                  f"wrdata frozen_ac_{index}.txt real(-i(v.xdut.vhold_ring3)) imag(-i(v.xdut.vhold_ring3))",
                  "destroy all", "alter @v.xdut.vhold_ring3[acmag] = 0", "alter vvdd acmag = 1"]
    for index in range(len(points)):
        for node in HELD:
            (folder / f"frozen_{index}_{node}.txt").unlink(missing_ok=True)
    simulate("jitter_frozen.sp", header, netlist, folder, {"vc": f"{lock['vctrl']:.5f}", "band": lock["band"]},
             "\n".join(lines))


def device_noise(path, smallsignal):
    """Each ring-path device's noise PSD (A^2/Hz) into one held node: total and flicker against frequency."""
    columns = smallsignal.read_columns(path)
    total, flicker = {}, {}
    for name, values in columns.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        match = smallsignal.MOS_NOISE.match(name) or smallsignal.RESISTOR_NOISE.match(name)
        if not match:
            raise spice.SimulationError(f"{path.name}: noise vector {name} is of no known device")
        device = match.group("path").lower()
        if not RING_DEVICES.match(device):
            continue
        power = np.real(values) ** 2
        part = match.group("part")
        if part is None:
            total[device] = total.get(device, 0) + power
        elif part == "1overf":
            flicker[device] = flicker.get(device, 0) + power
    if not total:
        raise spice.SimulationError(f"{path.name} lists no device of the ring")
    return columns["frequency"], total, flicker


def ring_terms(folder, smallsignal, phases, sensitivity):
    """White term at WHITE_HZ and flicker terms at FLICKER_HZ, summed over the ring's devices."""
    records = {}
    frequency = None
    for index in range(len(phases)):
        for node in HELD:
            found, total, flicker = device_noise(folder / f"frozen_{index}_{node}.txt", smallsignal)
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or np.any(found != frequency):
                raise spice.SimulationError("the frozen noise runs have different frequencies")
            for device in total:
                records.setdefault(device, {})[index, node] = (total[device], flicker.get(device, 0 * total[device]))
    try:
        white_at = int(np.flatnonzero(np.isclose(frequency, WHITE_HZ))[0])
        flicker_at = [int(np.flatnonzero(np.isclose(frequency, hertz))[0]) for hertz in FLICKER_HZ]
    except IndexError:
        raise spice.SimulationError(f"the frozen noise runs have no point at {WHITE_HZ:g} or {FLICKER_HZ} Hz") from None
    signs = {node: (-1 if node == "vring" else 1) for node in HELD}
    white_term, flicker_terms, shares = 0.0, np.zeros(len(FLICKER_HZ)), {}
    for device, entries in records.items():
        white_rates = np.zeros(len(phases))
        flicker_rates = np.zeros((len(FLICKER_HZ), len(phases)))
        for index, phase in enumerate(phases):
            h = {node: float(sensitivity[node](phase)) for node in HELD}
            here = {node: entries[index, node] for node in HELD if (index, node) in entries}
            if not here:
                continue
            white = {node: max(float(total[white_at] - flicker[white_at]), 0.0) for node, (total, flicker) in here.items()}
            white_rates[index] = pn.device_sensitivity(white, h, signs)
            for column, at in enumerate(flicker_at):
                flicker_rates[column, index] = pn.device_sensitivity(
                    {node: float(flicker[at]) for node, (_, flicker) in here.items()}, h, signs)
        white_sum, _ = pn.cyclostationary_terms(white_rates, flicker_rates[0])
        white_term += white_sum
        terms = [pn.cyclostationary_terms(white_rates, rates)[1] for rates in flicker_rates]
        flicker_terms += terms
        shares[device] = (white_sum, terms[FLICKER_HZ.index(1e6)])
    return white_term, flicker_terms, shares


# pump, filter and PFD

def run_loop_blocks(header, netlist, folder, lock, trim):
    t2, t1, t0 = blocks.bits(trim, 3)
    copy = folder / "vco_smallsignal_cell.spice"
    if not copy.is_file():
        raise spice.SimulationError(f"{copy} was not written by the control path's run")
    grid = f"dec 10 {OFFSETS[0]:g} {OFFSETS[-1]:g}"
    control = "\n".join([
        "set wr_singlescale",
        "alter vup dc = 0", "alter vdn dc = 0",
        "ac lin 1 1k 1k", "wrdata node_low.txt real(-i(vnode)) imag(-i(vnode))", "destroy all",
        f"ac lin 1 {blocks.PROBE_HZ:g} {blocks.PROBE_HZ:g}",
        "wrdata node_high.txt real(-i(vnode)) imag(-i(vnode)) real(-i(vpump)) imag(-i(vpump))", "destroy all",
        f"noise v(pump_sense) vvdd {grid} 1", "setplot noise1",
        "set wr_vecnames", "wrdata pump_off.txt all", "unset wr_vecnames", "destroy all",
        "alter vup dc = $&vdd_level", "op", "wrdata pump_up.txt i(vpump)", "destroy all",
        "alter vup dc = 0", "alter vdn dc = $&vdd_level", "op", "wrdata pump_dn.txt i(vpump)", "destroy all",
        "alter vup dc = $&vdd_level",
        f"noise v(pump_sense) vvdd {grid} 1", "setplot noise1",
        "set wr_vecnames", "wrdata pump_on.txt all", "unset wr_vecnames", "destroy all",
    ])
    control = "let vdd_level = @vbench[dc]\n" + control
    for name in ("node_low.txt", "node_high.txt", "pump_off.txt", "pump_on.txt", "pump_up.txt", "pump_dn.txt"):
        (folder / name).unlink(missing_ok=True)
    simulate("jitter_loop.sp", header, netlist, folder,
             {"vc": f"{lock['vctrl']:.5f}", "upon": 0, "dnon": 0, "t2": t2, "t1": t1, "t0": t0},
             control, extra=[copy])


def pump_figures(folder, smallsignal):
    """Icp, the on-state spectrum split at its floor (white, slow) and the off-state's (white, flicker)."""
    up = spice.table(folder / "pump_up.txt", ["i"])["i"]
    down = spice.table(folder / "pump_dn.txt", ["i"])["i"]
    if up.size != 1 or down.size != 1 or not up[0] > 0 or not down[0] < 0:
        raise MeasureError(f"the pump's up ({up}) and down ({down}) currents are not one of each sign")
    icp = float((up[0] - down[0]) / 2)
    spectra = {}
    for state in ("on", "off"):
        columns = smallsignal.read_columns(folder / f"pump_{state}.txt")
        if "onoise_spectrum" not in columns:
            raise spice.SimulationError(f"pump_{state}.txt has no onoise_spectrum")
        frequency = columns["frequency"]
        if frequency.size != OFFSETS.size or not np.allclose(frequency, OFFSETS, rtol=1e-6):
            raise spice.SimulationError(f"pump_{state}.txt does not hold the bench's offsets")
        total = np.real(columns["onoise_spectrum"]) ** 2
        if state == "on":
            spectra[state] = pn.split_at_floor(frequency, total, PUMP_FLOOR_HZ)
            continue
        # The off-state spectrum rises with frequency and has no floor above the reference, so it keeps its
        # split by device noise type.
        flicker = np.zeros(frequency.size)
        for name, values in columns.items():
            if name.endswith(".1overf"):
                flicker += np.real(values) ** 2
        spectra[state] = (np.maximum(total - flicker, 0.0), flicker)
    return icp, spectra


def admittances(path, count):
    """Complex admittances of a one-point ac run written with one frequency column."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{Path(path).name}: {error}") from None
    if row.shape != (1, 1 + 2 * count) or not np.all(np.isfinite(row)):
        raise spice.SimulationError(f"{Path(path).name} does not hold {count} admittances at one frequency")
    return [complex(row[0, 1 + 2 * index], row[0, 2 + 2 * index]) for index in range(count)]


def node_figures(folder):
    """R, C1 and C2 of the whole vctrl node: filter, window and oscillator input, the idle pump and the wires."""
    [low] = admittances(folder / "node_low.txt", 1)
    high, pump = admittances(folder / "node_high.txt", 2)
    resistance, c1, c2 = blocks.solve_filter(1e3, low, blocks.PROBE_HZ, high)
    cells, wires = blocks.node_loads(blocks.TOP_LEVEL.read_text())
    if sorted(cells) != ["chargepump", "loopfilter", "vco", "window"]:
        raise MeasureError(f"the top level puts {sorted(cells)} on vctrl, and the bench measures the pump, filter, "
                           "window and oscillator")
    return resistance, c1, c2 + blocks.capacitance(pump) + wires


def reset_pulse(header, netlist, folder, vdd):
    """Mean width of the up and dn pulses with ref and div in phase."""
    title, _, body = (BENCHES / "pfd.sp").read_text().partition("\n")
    body, count = re.subn(r"(?m)^foreach lag .*$", "foreach lag 0", body)
    if count != 1:
        raise spice.SimulationError("pfd.sp has no foreach lag line")
    spice.run(spice.preamble(title.lstrip("* "), header, netlist, top=False) + body, folder, "pfd")
    data = spice.table(folder / "pfd_0.txt", ["ref", "up", "upb", "dn", "dnb", "pherr"])
    widths = []
    for name in ("up", "dn"):
        rises = crossings(data["time"], data[name], vdd / 2, +1)
        falls = crossings(data["time"], data[name], vdd / 2, -1)
        pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
        if len(pairs) < 3:
            raise MeasureError(f"{name} gives {len(pairs)} pulses with ref and div in phase")
        widths += [fall - rise for rise, fall in pairs[1:]]
    return float(np.mean(widths))


def trim_for(band):
    return bench_module("model").trim_table()[band]


def main():
    header, netlist, folder = spice.corner()
    text = Path(netlist).read_text()
    missing = [cell for cell in CELLS if cell not in spice.subcircuits(text)]
    if missing:
        raise spice.SimulationError(f"the bench's netlist has no {', '.join(missing)}")
    smallsignal = vco.bench_module("vco_smallsignal")
    oscillator = Oscillator(header, netlist, folder)
    vdd, temperature = oscillator.vdd, oscillator.temperature

    # lock point on the band the controller keeps
    lock = lock_point(oscillator, blocks.Corner(header, netlist, folder, vdd, workers=1))
    record, ring = lock["record"], lock["ring"]
    period = 1 / record["frequency"]
    print(f"lock_band = {lock['band']}")
    print(f"lock_vctrl_v = {lock['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.4g}")
    print(f"ring_gain_mhz_per_ma = {ring['df_di'] / 1e9:.4g}")
    sys.stdout.flush()

    # control path through df/dI
    smallsignal.small_signal(header, netlist, folder, {
        "vctrl_v": lock["guess"], "band": lock["band"], "vdd_v": vdd, "ring_supply_v": record["vring"],
        "ring_current_a": record["ring_current"], "ring_resistance_ohm": ring["resistance"],
        "ring_capacitance_f": record["capacitance"]}, noise=True)
    control_columns = smallsignal.read_columns(folder / "noise.txt")
    supply_noise = np.real(control_columns["onoise_spectrum"]) ** 2 / ring["resistance"] ** 2
    control_psd = np.exp(np.interp(np.log(OFFSETS), np.log(control_columns["frequency"]), np.log(supply_noise)))
    control_free = pn.frequency_noise(OFFSETS, ring["df_di"], control_psd)

    # ring's own devices through the ISF
    plan, waves = run_kicks(header, netlist, folder, lock, period)
    samples, offsets, level, measured, base = ring_sensitivities(plan, waves, period)
    sensitivity = node_sensitivity(samples, offsets)
    phases, points = frozen_points(waves, level, measured, base)
    run_frozen(header, netlist, folder, lock, points, 1 / measured)
    white_term, flicker_terms, devices = ring_terms(folder, smallsignal, phases, sensitivity)
    at_1mhz = sum(white + flicker for white, flicker in devices.values())
    with open(folder / "ring_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "white_term", "flicker_term_1mhz", "share_1mhz_pct"])
        for device, (white, flicker) in sorted(devices.items(), key=lambda item: -sum(item[1])):
            writer.writerow([device, f"{white:.4e}", f"{flicker:.4e}", f"{(white + flicker) / at_1mhz * 100:.2f}"])
    # every device of the whole bench is in each frozen run's table, about 0.8 MB each, so only the summary stays
    for index in range(len(points)):
        for node in HELD:
            (folder / f"frozen_{index}_{node}.txt").unlink()
    exponent = float(np.log(flicker_terms[0] / flicker_terms[-1]) / np.log(FLICKER_HZ[-1] / FLICKER_HZ[0]))
    ring_free = pn.ring_phase_noise(OFFSETS, white_term, flicker_terms[1], FLICKER_HZ[1], exponent)
    ring_white = pn.ring_phase_noise(OFFSETS, white_term, 0.0, FLICKER_HZ[1])
    node_c = np.mean([blocks.capacitance(admittances(folder / f"frozen_ac_{index}.txt", 1)[0], 1 / measured)
                      for index in range(len(points))])
    swing = np.ptp(waves["twin_ring3"][(waves["time"] > base - measured) & (waves["time"] < base + measured)])
    charge_max = node_c * swing
    if KICK_CHARGE > KICK_LIMIT * charge_max:
        raise MeasureError(f"the kick of {KICK_CHARGE * 1e15:.2f} fC exceeds 1% of ring3's q_max "
                           f"({charge_max * 1e15:.1f} fC)")
    gamma_rms, gamma_dc = pn.isf_figures(*samples["ring3"], charge_max)
    vco_free = ring_free + control_free

    # loop: pump, filter and the controller's trim
    trim = trim_for(lock["band"])
    run_loop_blocks(header, netlist, folder, lock, trim)
    icp, spectra = pump_figures(folder, smallsignal)
    resistance, c1, c2 = node_figures(folder)
    pulse = reset_pulse(header, netlist, folder, vdd)
    duty = pulse * REFERENCE_HZ
    pump_parts = pn.pump_current_parts(*spectra["on"], *spectra["off"], duty)
    pump_psd = sum(pump_parts.values())
    gain = linear.open_loop_gain(OFFSETS, icp, lock["kvco"], DIVIDE, resistance, c1, c2)
    error, closed = pn.loop_shaping(gain)
    s = 2j * np.pi * OFFSETS
    kvco_rad = 2 * np.pi * lock["kvco"]
    to_phase = kvco_rad / s * error
    margin, crossover = linear.phase_margin(icp, lock["kvco"], DIVIDE, resistance, c1, c2)
    pump_transfer = np.abs(linear.filter_impedance(s, resistance, c1, c2) * to_phase) ** 2 / 2
    curves = {
        "ring": ring_free * np.abs(error) ** 2,
        "control": control_free * np.abs(error) ** 2,
        "pump": pump_psd * pump_transfer,
        "resistor": pn.resistor_psd(resistance, temperature)
        * np.abs(pn.resistor_transfer(OFFSETS, resistance, c1, c2) * to_phase) ** 2 / 2,
        "reference": pn.reference_phase_noise(OFFSETS, REFERENCE_10K_DBC, REFERENCE_FLOOR_DBC)
        * DIVIDE ** 2 * np.abs(closed) ** 2,
    }
    total = sum(curves.values())
    jitter = pn.rms_jitter(OFFSETS, total, BAND_LOW, BAND_HIGH, CARRIER_HZ)
    shares = pn.variance_shares(curves, OFFSETS, BAND_LOW, BAND_HIGH)

    # pump parts over the offsets that cover the band, since the slow part is zero at some of the floor's offsets
    cover = (OFFSETS >= OFFSETS[OFFSETS <= BAND_LOW][-1]) & (OFFSETS <= OFFSETS[OFFSETS >= BAND_HIGH][0])
    pump_jitter = {name: pn.rms_jitter(OFFSETS[cover], (part * pump_transfer)[cover], BAND_LOW, BAND_HIGH,
                                       CARRIER_HZ) for name, part in pump_parts.items()}

    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        handle.write(f"# estimate from kicks and .noise, not a noise transient: benches/jitter.py at {temperature:g} C, "
                     f"band {lock['band']}, trim {trim}, N = {DIVIDE}\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "ring_free_dbc_hz", "control_free_dbc_hz", "vco_free_dbc_hz",
                         *[f"{name}_loop_dbc_hz" for name in curves], "total_loop_dbc_hz"])
        for index, hertz in enumerate(OFFSETS):
            writer.writerow([f"{hertz:.6g}", *[f"{pn.dbc(curve[index]):.3f}" for curve in
                                                (ring_free, control_free, vco_free, *curves.values(), total)]])

    at = int(np.flatnonzero(np.isclose(OFFSETS, 1e6))[0])
    figures = {
        "rms_ps": jitter * 1e12,
        **{f"share_{name}_pct": share for name, share in shares.items()},
        "pump_ps": pn.rms_jitter(OFFSETS, curves["pump"], BAND_LOW, BAND_HIGH, CARRIER_HZ) * 1e12,
        **{f"pump_{name}_ps": value * 1e12 for name, value in pump_jitter.items()},
        "pump_floor_pa_rt_hz": np.sqrt(spectra["on"][0]) * 1e12,
        "ring_noise_1mhz_dbc_hz": pn.dbc(ring_free[at]),
        "control_noise_1mhz_dbc_hz": pn.dbc(control_free[at]),
        "vco_noise_1mhz_dbc_hz": pn.dbc(vco_free[at]),
        "ring_flicker_corner_khz": pn.flicker_corner(OFFSETS, ring_free, ring_white) / 1e3,
        "ring_flicker_exponent": exponent,
        "isf_gamma_rms": gamma_rms,
        "isf_gamma_dc": gamma_dc,
        "ring3_qmax_fc": charge_max * 1e15,
        "kick_share_of_qmax_pct": KICK_CHARGE / charge_max * 100,
        "ring_devices": len(devices),
        "trim": trim,
        "icp_ua": icp * 1e6,
        "reset_pulse_ns": pulse * 1e9,
        "pump_duty_pct": duty * 100,
        "r_kohm": resistance / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "loop_crossover_khz": crossover / 1e3,
        "loop_pm_deg": margin,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ParameterError, OSError, KeyError, ValueError) as error:
        print(f"jitter bench: {error}", file=sys.stderr)
        sys.exit(1)
