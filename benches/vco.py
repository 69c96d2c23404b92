#!/usr/bin/env python3
"""Oscillator testbench: tuning curves of all 16 bands, the lock band, drift, start-up and power-down."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import spice  # noqa: E402
from osscpclk.measure import MeasureError, band_overlap_pct, crossings, frequency, slope_at  # noqa: E402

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
# shortest period of each corner against ff at -40 C, for the time steps and run lengths of the decks
PERIOD_SCALE = {"tt": 1.35, "ss": 1.6, "ff": 1.0}


def deck(name, settings=None):
    """A bench deck with the circuit's include made absolute and the control's set lines filled in."""
    text = (BENCHES / name).read_text()
    title, _, body = text.partition("\n")
    body = body.replace('.include "vco_circuit.sp"', f'.include "{CIRCUIT}"')
    for key, value in (settings or {}).items():
        body, count = re.subn(rf"(?m)^set {key} = .*$", f"set {key} = {value}", body)
        if count != 1:
            raise spice.SimulationError(f"{name} has no line 'set {key} = ...'")
    return title.lstrip("* "), body


def simulate(name, header, netlist, folder, settings=None):
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in PERIOD_SCALE:
        raise spice.SimulationError(f"no period scale for process '{process}'")
    settings = dict(settings or {})
    if name != "vco_startup.sp":
        settings["period_scale"] = PERIOD_SCALE[process]
    title, body = deck(name, settings)
    return spice.run(spice.preamble(title, header, netlist, top=False) + body, folder, Path(name).stem)


def spelled(value):
    """A vctrl as ngspice's foreach spells it in a file name."""
    return f"{value:g}"


def held_points(log):
    """Table, band, vctrl and counting window of every point that a deck reports."""
    points = re.findall(r"(?m)^point (\S+) (\d+) (\S+) (\S+) (\S+)\s*$", log)
    return [(table, int(band), float(vctrl), float(start), float(end)) for table, band, vctrl, start, end in points]


def oscillation(path, vdd, start, end):
    """Frequency in Hz and mean supply current in A over the rising edges of out from start to end."""
    data = spice.table(path, ["out", "current"])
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
    except MeasureError as error:
        raise spice.SimulationError(f"{path.name}: {error}") from None
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(data["current"][window], time[window]) / (edges[-1] - edges[0])
    return hertz, current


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


def run_temperature(header):
    found = re.search(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise spice.SimulationError(f"{header} sets no temperature")
    return float(found.group(1))


def step_max_pct(preset):
    """Largest step between adjacent bands at the preset where either band lies in the step window."""
    steps = [(preset[band] / preset[band + 1] - 1) * 100 for band in BANDS[:-1]
             if any(STEP_WINDOW[0] <= preset[other] / 1e6 <= STEP_WINDOW[1] for other in (band, band + 1))]
    if not steps:
        raise spice.SimulationError("no band lies between 380 and 735 MHz at the preset")
    return max(steps)


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    temperature = run_temperature(header)
    missing = [cell for cell in CELLS if cell not in spice.subcircuits(Path(netlist).read_text())]
    if missing:
        raise spice.SimulationError(f"the bench's netlist has no {', '.join(missing)}; its cell list must hold {', '.join(CELLS)}")

    # tuning curves
    log = simulate("vco.sp", header, netlist, folder)
    curve, current = {}, {}
    for table, band, vctrl, start, end in held_points(log):
        if (band, vctrl) in curve:
            raise spice.SimulationError(f"vco.sp reports band {band} at {vctrl:g} V twice")
        curve[band, vctrl], current[band, vctrl] = oscillation(folder / table, vdd, start, end)
    missing = [f"band {band} at {vctrl:g} V" for band in BANDS for vctrl in CURVE_VCTRL if (band, vctrl) not in curve]
    if missing:
        raise spice.SimulationError(f"vco.sp has no point for {', '.join(missing)}")
    low = np.array([curve[band, 0.4] for band in BANDS])
    preset = np.array([curve[band, PRESET] for band in BANDS])
    high = np.array([curve[band, 1.3] for band in BANDS])

    # lock band, and the preset bands at the other temperature end
    lock_band = int(np.argmin(np.abs(preset / 1e6 - LOCK_MHZ)))
    guess_volts = np.array(CURVE_VCTRL)
    guess_mhz = np.array([curve[lock_band, vctrl] for vctrl in CURVE_VCTRL]) / 1e6
    if np.any(np.diff(guess_mhz) <= 0):
        raise spice.SimulationError(f"band {lock_band} does not rise with vctrl: {guess_mhz}")
    lock_guess = round(float(np.interp(LOCK_MHZ, guess_mhz, guess_volts)), 4)
    drift_bands = sorted({0, lock_band, 15})
    drift_temps = [end for end in TEMPERATURE_ENDS if end != temperature]
    log = simulate("vco_lock.sp", header, netlist, folder, {
        "lock_band": lock_band,
        "lock_vctrl": spelled(lock_guess),
        "drift_bands": "( " + " ".join(str(band) for band in drift_bands) + " )",
        "drift_temps": "( " + " ".join(f"{end:g}" for end in drift_temps) + " )",
    })
    reported = {table: (start, end) for table, _, _, start, end in held_points(log)}

    def measured(table):
        if table not in reported:
            raise spice.SimulationError(f"vco_lock.sp has no point for {table}")
        return oscillation(folder / table, vdd, *reported[table])

    for vctrl in LOCK_VCTRL:
        curve[lock_band, vctrl], current[lock_band, vctrl] = measured(f"lock_{spelled(vctrl)}.txt")
    lock_hz, lock_current = measured(f"lock_{spelled(lock_guess)}.txt")
    other = {}
    for end in drift_temps:
        for band in drift_bands:
            other[end, band], _ = measured(f"drift_{end:g}_{band}.txt")

    # start-up and power-down
    log = simulate("vco_startup.sp", header, netlist, folder)
    startup = max(startup_ns(folder / f"startup_{band}.txt", vdd) for band in (15, 0))
    pd_current = powerdown_current(log)

    # every point measured, for the trim table and the documents
    with open(folder / "vco_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "temp_c", "vctrl_v", "frequency_hz"])
        for band, vctrl in sorted(curve):
            writer.writerow([band, f"{temperature:g}", f"{vctrl:g}", f"{curve[band, vctrl]:.6e}"])
        writer.writerow([lock_band, f"{temperature:g}", f"{lock_guess:g}", f"{lock_hz:.6e}"])
        for end, band in sorted(other):
            writer.writerow([band, f"{end:g}", f"{PRESET:g}", f"{other[end, band]:.6e}"])

    # lock point
    lock_volts = np.array(sorted(vctrl for band, vctrl in curve if band == lock_band))
    lock_mhz = np.array([curve[lock_band, vctrl] for vctrl in lock_volts]) / 1e6
    if np.any(np.diff(lock_mhz) <= 0) or not lock_mhz[0] <= LOCK_MHZ <= lock_mhz[-1]:
        raise spice.SimulationError(f"band {lock_band} does not cross {LOCK_MHZ} MHz monotonically: {lock_mhz}")
    lock_point = float(np.interp(LOCK_MHZ, lock_mhz, lock_volts))

    # drift at fixed band and vctrl, both ends of the temperature range
    ends = {(temperature, band): preset[band] for band in drift_bands} | other
    if any((end, band) not in ends for end in TEMPERATURE_ENDS for band in drift_bands):
        raise spice.SimulationError(f"drift needs both ends of the temperature range, this run is at {temperature:g} C")
    drift = max(abs(ends[TEMPERATURE_ENDS[1], band] / ends[TEMPERATURE_ENDS[0], band] - 1) * 100 for band in drift_bands)

    figures = {
        "fmin_mhz": curve[15, 0.4] / 1e6,
        "fmax_mhz": curve[0, 1.3] / 1e6,
        "overlap_min_pct": band_overlap_pct(low, high),
        "span_min_pct": float(np.min(high / low - 1) * 100),
        "step_max_pct": step_max_pct(preset),
        "f_top_preset_mhz": curve[0, PRESET] / 1e6,
        "f_bottom_preset_mhz": curve[15, PRESET] / 1e6,
        "kvco_mhz_per_v": slope_at(lock_volts, lock_mhz, lock_point),
        "headroom_high_pct": (curve[lock_band, 1.3] / curve[lock_band, PRESET] - 1) * 100,
        "headroom_low_pct": (1 - curve[lock_band, 0.4] / curve[lock_band, PRESET]) * 100,
        "startup_ns": startup,
        "drift_pct": drift,
        "power_mw": lock_current * vdd * 1e3,
        "pd_current_ua": pd_current * 1e6,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl_v = {lock_point:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
