#!/usr/bin/env python3
"""Oscillator testbench: tuning curves of all 16 bands, the lock band, drift, start-up and power-down."""

import csv
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import spice  # noqa: E402
from osscpclk.measure import (  # noqa: E402
    MeasureError, band_overlap_pct, crossings, frequency, local_slope, ratio_error_pct, slope_at, supply_step_response)

BENCHES = Path(__file__).resolve().parent
CIRCUIT = BENCHES / "vco_circuit.sp"
CELLS = ("vco", "biasgen", "divider", "outbuf")
BANDS = range(16)
CURVE_VCTRL = (0.4, 0.85, 1.3)
LOCK_VCTRL = (0.625, 1.075)
PRESET = 0.85
LOCK_MHZ = 600.0
STEP_WINDOW = (380.0, 735.0)
TEMPERATURE_ENDS = (-40.0, 125.0)
# largest change between the two halves of a point's count
SETTLED = 0.01
# fewest time steps in a counted cycle; the decks aim at 50
STEPS_PER_CYCLE = 45
# settling after the operating point, in cycles of band 0 at the same vctrl
SETTLE_CYCLES = 10
PUSH_VOLTS = 0.05
# current step into the ring supply for its capacitance, as a share of the ring current
PROBE_SHARE = 0.05
STARTUP_STEPS = 35
NOISE_HZ = 1e6
# vdd less the feed's 0.3 V at 1.71 V
RING_ONLY_SUPPLY = 1.41
RING_METERS = "xmhead"
VTOI_DEVICES = ("xmvi", "xmoff", "xmoffgs")
DIODES = "xmdiode"


PROBE_SOURCE = "iprobe_vring"


def deck(name, settings=None):
    """A bench deck with the circuit's include made absolute and the control's set and compose lines filled in."""
    text = (BENCHES / name).read_text()
    title, _, body = text.partition("\n")
    body = body.replace('.include "vco_circuit.sp"', f'.include "{CIRCUIT}"')
    for key, value in (settings or {}).items():
        if isinstance(value, (list, tuple)):
            # compose reads "125 -40" as one sum, so negative values go in parentheses
            line = f"compose {key} values " + " ".join(f"({item:.6g})" if item < 0 else f"{item:.6g}" for item in value)
            body, count = re.subn(rf"(?m)^compose {key} values .*$", line, body)
        else:
            body, count = re.subn(rf"(?m)^set {key} = .*$", f"set {key} = {value}", body)
        if count != 1:
            raise spice.SimulationError(f"{name} has no line to set {key}")
    return title.lstrip("* "), body


def simulate(name, header, netlist, folder, settings=None):
    title, body = deck(name, settings)
    return spice.run(spice.preamble(title, header, netlist, top=False) + body, folder, Path(name).stem)


def device_size(line):
    """Width over length of a kit transistor line, times its m. The kit's w is the total over all nf fingers."""
    values = dict(re.findall(r"(?i)\b(w|l|m)\s*=\s*([0-9.eE+-]+)(?=\s|$)", line))
    values = {key.lower(): value for key, value in values.items()}
    if "w" not in values or "l" not in values:
        raise spice.SimulationError(f"no numeric w and l in: {line.strip()}")
    return float(values["w"]) / float(values["l"]) * float(values.get("m", 1))


def metered_netlist(text):
    """The netlist with ammeters in the drains of the ring's headers and of the V-to-I, and a probe source on vring.

    Returns the new text, the ring's and the V-to-I's ammeter names, and the design ratio of the headers'
    total W/L to the mirror diodes'.
    """
    found = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimulationError("the netlist has no subcircuit vco")
    head, _, body = found.group(0).partition("\n")
    lines, ring, vtoi = [], [], []
    header_size = diode_size = 0.0
    for line in spice.joined_lines(body):
        words = line.split()
        name = words[0].lower() if words else ""
        if name.startswith(RING_METERS) or name in VTOI_DEVICES:
            if len(words) < 6:
                raise spice.SimulationError(f"vco: {words[0]} has too few nodes")
            drain = words[1]
            meter = f"vmeter_{name}"
            words[1] = f"{meter}_drain"
            if name.startswith(RING_METERS):
                if drain.lower() != "vring":
                    raise spice.SimulationError(f"vco: {words[0]} has its drain on {drain}, not on vring")
                header_size += device_size(line)
                lines += [" ".join(words), f"{meter} {meter}_drain {drain} 0"]
                ring.append(f"v.xdut.{meter}#branch")
            else:
                lines += [" ".join(words), f"{meter} {drain} {meter}_drain 0"]
                vtoi.append(f"v.xdut.{meter}#branch")
            continue
        if name.startswith(DIODES):
            diode_size += device_size(line)
        lines.append(line)
    missing = [device for device in VTOI_DEVICES if f"v.xdut.vmeter_{device}#branch" not in vtoi]
    if not ring or missing or diode_size == 0:
        what = ([f"no {RING_METERS}*"] if not ring else []) + missing + ([f"no {DIODES}*"] if diode_size == 0 else [])
        raise spice.SimulationError(f"vco: the mirror can't be metered ({', '.join(what)})")
    ends = lines.pop()
    lines += [f"{PROBE_SOURCE} 0 vring dc 0", ends]
    cell = head + "\n" + "\n".join(lines)
    return text[:found.start()] + cell + text[found.end():], ring, vtoi, header_size / diode_size


def spelled(value):
    """A vctrl as ngspice's foreach spells it in a file name."""
    return f"{value:g}"


def held_points(log):
    """Table, band, vctrl, counting window and largest time step of every point that a deck reports."""
    points = re.findall(r"(?m)^point (\S+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    return [(table, int(band), float(vctrl), float(start), float(end), float(step))
            for table, band, vctrl, start, end, step in points]


def oscillation(path, vdd, start, end, step, meters=((), ())):
    """Frequency, and the means over the counted cycles of the supply current, the ring supply, and the ring's
    and the V-to-I's metered currents, over the rising edges of out from start to end."""
    ring, vtoi = meters
    data = spice.table(path, ["out", "current", "vring", *ring, *vtoi])
    time, out = data["time"], data["out"]
    # The decks print a window to six digits, so a picosecond either side keeps its end samples.
    held = (time >= start - 1e-12) & (time <= end + 1e-12)
    try:
        edges = crossings(time[held], out[held], vdd / 2, +1)
        if edges.size < 4:
            raise MeasureError(f"{edges.size} rising edges from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
        if out[held].min() > 0.1 * vdd or out[held].max() < 0.9 * vdd:
            raise MeasureError("out does not reach full swing")
        hertz = frequency(edges)
        half = edges.size // 2
        moved = frequency(edges[half:]) / frequency(edges[:half + 1]) - 1
        if abs(moved) > SETTLED:
            raise MeasureError(f"the ring moved by {moved * 100:.2f}% within the count from {start * 1e9:.4g} ns")
        if 1 / (hertz * step) < STEPS_PER_CYCLE:
            raise MeasureError(f"{1 / (hertz * step):.1f} time steps a cycle, {STEPS_PER_CYCLE} needed")
    except MeasureError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from None
    def mean(name):
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (data[name][1:] + data[name][:-1]) / 2)])
        return float(np.diff(np.interp(edges[[0, -1]], time, area))[0] / (edges[-1] - edges[0]))

    return {
        "frequency": hertz,
        "current": -mean("current"),
        "vring": mean("vring"),
        "ring_current": sum(mean(name) for name in ring),
        "vtoi_current": sum(mean(name) for name in vtoi),
    }


def full_swing_rises(time, value, vdd):
    """Rising 90% crossings of a clock, each after the clock last fell under 10%."""
    rises = crossings(time, value, 0.9 * vdd, +1)
    falls = crossings(time, value, 0.1 * vdd, -1)
    counted = []
    armed_after = -np.inf
    for rise in rises:
        if np.any((falls > armed_after) & (falls < rise)):
            counted.append(rise)
            armed_after = rise
    return np.array(counted)


def startup_ns(path, vdd):
    """Time from pd falling to the third full-swing rising edge of out."""
    data = spice.table(path, ["out", "pd"])
    time = data["time"]
    try:
        released = crossings(time, data["pd"], vdd / 2, -1)
        if released.size != 1:
            raise MeasureError(f"pd falls {released.size} times")
        rises = full_swing_rises(time, data["out"], vdd)
        rises = rises[rises > released[0]]
        if rises.size < 3:
            raise MeasureError(f"only {rises.size} full-swing edges after pd falls")
    except MeasureError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from None
    return (rises[2] - released[0]) * 1e9


def powerdown_current(log):
    found = re.findall(r"(?m)^\s*i\(vvco\)\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise spice.SimulationError(f"the power-down operating point printed {len(found)} supply currents")
    return -float(found[0])


def probe_step(log, table):
    """Start, end and current of the step that the lock deck put into the ring supply on one point."""
    found = re.findall(rf"(?m)^probe {re.escape(table)} (\S+) (\S+) (\S+)\s*$", log)
    if len(found) != 1:
        raise spice.SimulationError(f"vco_lock.sp reports {len(found)} supply steps on {table}")
    return tuple(float(value) for value in found[0])


def pushed_points(log, table):
    """Name, supply and counting window of the low and the high supply that the lock deck held on one point."""
    found = re.findall(rf"(?m)^push {re.escape(table)} (-1|1) (\S+) (\S+) (\S+)\s*$", log)
    if sorted(side for side, *_ in found) != ["-1", "1"]:
        raise spice.SimulationError(f"vco_lock.sp reports {len(found)} pushed supplies on {table}, not one low and one high")
    return [("low" if side == "-1" else "high", float(supply), float(start), float(end)) for side, supply, start, end in found]


def ring_capacitance(path, vdd, period, meters, step_time, step_end, step_current):
    data = spice.table(path, ["out", "current", "vring", *meters[0], *meters[1]])
    held = (data["time"] >= step_time - 3 * period) & (data["time"] <= step_end)
    try:
        _, capacitance = supply_step_response(data["time"][held], data["vring"][held], data["out"][held],
                                              vdd / 2, step_time, step_current)
    except MeasureError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from None
    return capacitance


def step_max_pct(preset):
    """Largest step between adjacent bands at the preset where either band lies in the step window."""
    steps = [(preset[band] / preset[band + 1] - 1) * 100 for band in BANDS[:-1]
             if any(STEP_WINDOW[0] <= preset[other] / 1e6 <= STEP_WINDOW[1] for other in (band, band + 1))]
    if not steps:
        raise spice.SimulationError("no band lies between 380 and 735 MHz at the preset")
    return max(steps)


def ring_at_lock(points, vctrl):
    """Incremental resistance, df/dV and df/dI of the ring at vctrl, from the lock band's points around it."""
    volts = np.array(sorted(points))
    frequency, supply, current = (np.array([points[value][name] for value in volts])
                                  for name in ("frequency", "vring", "ring_current"))
    try:
        df, dv, di = (local_slope(volts, values, vctrl) for values in (frequency, supply, current))
    except MeasureError as error:
        raise spice.SimulationError(f"ring at the lock point: {error}") from None
    if not (dv > 0 and di > 0 and df > 0):
        raise spice.SimulationError(f"the ring's supply, current and frequency do not all rise with vctrl at {vctrl:g} V")
    return {"resistance": dv / di, "df_dv": df / dv, "df_di": df / di}


def control_noise_dbc_hz(df_di, noise_a2_per_hz, offset_hz=NOISE_HZ):
    """Phase noise at an offset from a noise current on the ring's supply current, through df/dI."""
    if not (np.isfinite(df_di) and np.isfinite(noise_a2_per_hz) and noise_a2_per_hz > 0 and offset_hz > 0):
        raise MeasureError("df/dI and the noise current must be finite, the noise positive")
    return float(10 * np.log10(df_di ** 2 * noise_a2_per_hz / (2 * offset_hz ** 2)))


def largest_shares(shares, count=3):
    """The given number of largest shares, largest first."""
    if not shares or any(not np.isfinite(value) for value in shares.values()):
        raise MeasureError("the noise shares are empty or not finite")
    return sorted(shares.items(), key=lambda item: -item[1])[:count]


def small_signal_figures(result, ring, noise):
    """Figures and the largest noise shares from the small-signal runs and the ring's measured gains."""
    try:
        figures = {
            "supply_pushing_mhz_per_v": result["supply_gain_1mhz"] * ring["df_dv"] / 1e6,
            "supply_gain_1mhz": result["supply_gain_1mhz"],
            "supply_gain_low": result["supply_gain_low"],
            "mirror_ugf_mhz": result["mirror_ugf_mhz"],
            "mirror_pm_deg": result["mirror_pm_deg"],
        }
        if not noise:
            return figures, []
        figures["control_noise_dbc_hz"] = control_noise_dbc_hz(ring["df_di"], result["ring_noise_a2_per_hz"])
        figures["control_flicker_corner_khz"] = result["flicker_corner_hz"] / 1e3
        return figures, largest_shares(result["shares"])
    except KeyError as missing:
        raise spice.SimulationError(f"the small-signal result has no {missing.args[0]}") from None


def bench_module(name):
    """A sibling bench script loaded as a module."""
    path = BENCHES / f"{name}.py"
    if not path.is_file():
        raise spice.SimulationError(f"{path} does not exist")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def supply_headroom(points, vdd):
    """Least vdd - vring over measured points, each a dict with the ring supply's mean under "vring"."""
    supplies = [point["vring"] for point in points]
    if not supplies:
        raise MeasureError("no measured point for the ring supply's headroom")
    if not all(np.isfinite(value) and value > 0 for value in supplies) or not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError("a ring supply or vdd is not a positive number")
    return vdd - max(supplies)


def periods_at(curve, band, vctrl):
    """Period of a band at a vctrl, interpolated in frequency between the curve points."""
    return 1 / float(np.interp(vctrl, CURVE_VCTRL, [curve[band, value]["frequency"] for value in CURVE_VCTRL]))


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    temperature = spice.temperature(header)
    process = os.environ.get("SIGNOFF_PROCESS", "")
    text = Path(netlist).read_text()
    missing = [cell for cell in CELLS if cell not in spice.subcircuits(text)]
    if missing:
        raise spice.SimulationError(f"the bench's netlist has no {', '.join(missing)}; its cell list must hold {', '.join(CELLS)}")

    # the ring's stages alone on the feed's headroom budget, and their common mode opened
    ring_bench = bench_module("vco_ring")
    ring = ring_bench.ring_only(header, netlist, folder, supply=RING_ONLY_SUPPLY)
    largest, fixed_points = ring_bench.common_mode_gain(header, netlist, folder, supply=RING_ONLY_SUPPLY)
    report({"ring_only_mhz": ring["frequency"] / 1e6, "ring_only_current_ma": ring["current"] * 1e3,
            "ring_common_mode_gain": largest, "ring_common_mode_points": fixed_points})

    metered, ring_meters, vtoi_meters, design_ratio = metered_netlist(text)
    metered_path = folder / "cells_metered.spice"
    metered_path.write_text(metered)
    meters = (ring_meters, vtoi_meters)
    meter_list = "( " + " ".join(ring_meters + vtoi_meters) + " )"

    # tuning curves
    log = simulate("vco.sp", header, metered_path, folder, {"meters": meter_list})
    curve = {}
    for table, band, vctrl, start, end, step in held_points(log):
        if (band, vctrl) in curve:
            raise spice.SimulationError(f"vco.sp reports band {band} at {vctrl:g} V twice")
        curve[band, vctrl] = oscillation(folder / table, vdd, start, end, step, meters)
    missing = [f"band {band} at {vctrl:g} V" for band in BANDS for vctrl in CURVE_VCTRL if (band, vctrl) not in curve]
    if missing:
        raise spice.SimulationError(f"vco.sp has no point for {', '.join(missing)}")
    low, preset, high = (np.array([curve[band, vctrl]["frequency"] for band in BANDS]) for vctrl in CURVE_VCTRL)
    ratios = {point: values["ring_current"] / values["vtoi_current"] for point, values in curve.items()}

    # lock band, supply pushing, and the preset bands at the other temperature end
    lock_band = int(np.argmin(np.abs(preset / 1e6 - LOCK_MHZ)))
    guess_volts = np.array(CURVE_VCTRL)
    guess_mhz = np.array([curve[lock_band, vctrl]["frequency"] for vctrl in CURVE_VCTRL]) / 1e6
    if np.any(np.diff(guess_mhz) <= 0):
        raise spice.SimulationError(f"band {lock_band} does not rise with vctrl: {guess_mhz}")
    lock_guess = round(float(np.interp(LOCK_MHZ, guess_mhz, guess_volts)), 4)
    lock_ring_current = float(np.interp(lock_guess, CURVE_VCTRL, [curve[lock_band, value]["ring_current"]
                                                                 for value in CURVE_VCTRL]))
    drift_bands = sorted({0, lock_band, 15})
    drift_temps = [end for end in TEMPERATURE_ENDS if end != temperature]

    # Periods come from this run's curves. Interpolated lock-band periods and the pushed supplies get 5%
    # in hand, and the other temperature end 10%, because the bands drift by up to 8% there.
    points = []
    for vctrl in (*LOCK_VCTRL, lock_guess):
        probe = PROBE_SHARE * lock_ring_current if vctrl == lock_guess else 0.0
        points.append((f"lock_{spelled(vctrl)}.txt", vctrl, lock_band, temperature, vdd,
                       0.95 * periods_at(curve, lock_band, vctrl), periods_at(curve, 0, vctrl), probe))
    for end in drift_temps:
        for band in drift_bands:
            points.append((f"drift_{end:g}_{band}.txt", PRESET, band, end, vdd,
                           0.9 / curve[band, PRESET]["frequency"], 1 / curve[0, PRESET]["frequency"], 0.0))
    log = simulate("vco_lock.sp", header, metered_path, folder, {
        "meters": meter_list,
        "push_volts": f"{PUSH_VOLTS:g}",
        "point_tables": "( " + " ".join(point[0] for point in points) + " )",
        "point_vctrl": [point[1] for point in points],
        "point_band": [point[2] for point in points],
        "point_temp": [point[3] for point in points],
        "point_supply": [point[4] for point in points],
        "point_period": [point[5] for point in points],
        "point_settle": [SETTLE_CYCLES * point[6] for point in points],
        "point_probe": [point[7] for point in points],
    })
    reported = {table: (start, end, step) for table, _, _, start, end, step in held_points(log)}
    supplies = {point[0]: point[4] for point in points}

    def measured(table):
        if table not in reported:
            raise spice.SimulationError(f"vco_lock.sp has no point for {table}")
        return oscillation(folder / table, supplies[table], *reported[table], meters)

    for vctrl in LOCK_VCTRL:
        curve[lock_band, vctrl] = measured(f"lock_{spelled(vctrl)}.txt")
    lock_table = f"lock_{spelled(lock_guess)}.txt"
    lock = measured(lock_table)
    pushed = {}
    for name, supply, start, end in pushed_points(log, lock_table):
        if abs(supply - vdd - (PUSH_VOLTS if name == "high" else -PUSH_VOLTS)) > 1e-4:
            raise spice.SimulationError(f"vco_lock.sp held the {name} supply at {supply:g} V")
        pushed[name] = oscillation(folder / lock_table, supply, start, end, reported[lock_table][2], meters)["frequency"]
    other = {}
    for end in drift_temps:
        for band in drift_bands:
            other[end, band] = measured(f"drift_{end:g}_{band}.txt")["frequency"]
    capacitance = ring_capacitance(folder / lock_table, vdd, 1 / lock["frequency"], meters, *probe_step(log, lock_table))

    # start-up and power-down
    log = simulate("vco_startup.sp", header, netlist, folder, {
        "step_slow": f"{1 / curve[15, 0.4]['frequency'] / STARTUP_STEPS:.4g}",
        "step_fast": f"{1 / curve[0, 1.3]['frequency'] / STARTUP_STEPS:.4g}",
    })
    startup = max(startup_ns(folder / f"startup_{band}.txt", vdd) for band in (15, 0))
    pd_current = powerdown_current(log)

    # every point measured, for the trim table and the documents
    with open(folder / "vco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "temp_c", "vctrl_v", "frequency_hz"])
        for band, vctrl in sorted(curve):
            writer.writerow([band, f"{temperature:g}", f"{vctrl:g}", f"{curve[band, vctrl]['frequency']:.6e}"])
        writer.writerow([lock_band, f"{temperature:g}", f"{lock_guess:g}", f"{lock['frequency']:.6e}"])
        for end, band in sorted(other):
            writer.writerow([band, f"{end:g}", f"{PRESET:g}", f"{other[end, band]:.6e}"])
    with open(folder / "vco_mirror.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "ring_supply_v", "ring_current_a", "vtoi_current_a", "ratio"])
        for band, vctrl in sorted(curve):
            values = curve[band, vctrl]
            writer.writerow([band, f"{vctrl:g}", f"{values['vring']:.5f}", f"{values['ring_current']:.5e}",
                             f"{values['vtoi_current']:.5e}", f"{values['ring_current'] / values['vtoi_current']:.4f}"])

    # lock point
    lock_volts = np.array(sorted(vctrl for band, vctrl in curve if band == lock_band))
    lock_mhz = np.array([curve[lock_band, vctrl]["frequency"] for vctrl in lock_volts]) / 1e6
    if np.any(np.diff(lock_mhz) <= 0) or not lock_mhz[0] <= LOCK_MHZ <= lock_mhz[-1]:
        raise spice.SimulationError(f"band {lock_band} does not cross {LOCK_MHZ} MHz monotonically: {lock_mhz}")
    lock_point = float(np.interp(LOCK_MHZ, lock_mhz, lock_volts))
    ring = ring_at_lock({vctrl: curve[lock_band, vctrl] for vctrl in lock_volts} | {lock_guess: lock}, lock_guess)

    # drift at fixed band and vctrl, both ends of the temperature range
    ends = {(temperature, band): preset[band] for band in drift_bands} | other
    if any((end, band) not in ends for end in TEMPERATURE_ENDS for band in drift_bands):
        raise spice.SimulationError(f"drift needs both ends of the temperature range, this run is at {temperature:g} C")
    drift = max(abs(ends[TEMPERATURE_ENDS[1], band] / ends[TEMPERATURE_ENDS[0], band] - 1) * 100 for band in drift_bands)

    figures = {
        "fmin_mhz": curve[15, 0.4]["frequency"] / 1e6,
        "fmax_mhz": curve[0, 1.3]["frequency"] / 1e6,
        "overlap_min_pct": band_overlap_pct(low, high),
        "span_min_pct": float(np.min(high / low - 1) * 100),
        "step_max_pct": step_max_pct(preset),
        "f_top_preset_mhz": curve[0, PRESET]["frequency"] / 1e6,
        "f_bottom_preset_mhz": curve[15, PRESET]["frequency"] / 1e6,
        "kvco_mhz_per_v": slope_at(lock_volts, lock_mhz, lock_point),
        "headroom_high_pct": (high[lock_band] / preset[lock_band] - 1) * 100,
        "headroom_low_pct": (1 - low[lock_band] / preset[lock_band]) * 100,
        "startup_ns": startup,
        "drift_pct": drift,
        "power_mw": lock["current"] * vdd * 1e3,
        "pd_current_ua": pd_current * 1e6,
        "mirror_ratio_design": design_ratio,
        "mirror_ratio_error_pct": ratio_error_pct([ratios[point] for point in sorted(ratios)], design_ratio),
        "mirror_ratio_low": ratios[lock_band, 0.4],
        "mirror_ratio_high": ratios[lock_band, 1.3],
        "supply_headroom_v": supply_headroom([*curve.values(), lock], vdd),
        "ring_supply_v": lock["vring"],
        "ring_current_ma": lock["ring_current"] * 1e3,
        "ring_resistance_ohm": ring["resistance"],
        "ring_capacitance_pf": capacitance * 1e12,
        "ring_gain_mhz_per_v": ring["df_dv"] / 1e6,
        "ring_gain_mhz_per_ma": ring["df_di"] / 1e9,
        "supply_pushing_static_mhz_per_v": (pushed["high"] - pushed["low"]) / (2 * PUSH_VOLTS) / 1e6,
    }
    report(figures)
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {lock_point:.4f}")
    sys.stdout.flush()

    # small-signal figures at the lock point
    noise = process == "tt"
    result = bench_module("vco_smallsignal").small_signal(header, netlist, folder, {
        "vctrl_v": lock_guess,
        "band": lock_band,
        "vdd_v": vdd,
        "ring_supply_v": lock["vring"],
        "ring_current_a": lock["ring_current"],
        "ring_resistance_ohm": ring["resistance"],
        "ring_capacitance_f": capacitance,
    }, noise=noise)
    figures, shares = small_signal_figures(result, ring, noise)
    report(figures)
    for device, share in shares:
        print(f"control noise share of {device}: {share * 100:.1f}%")


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
