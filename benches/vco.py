#!/usr/bin/env python3
"""VCO bench: tuning curves of all 16 bands, gain at the lock point, power and start-up from power-down."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from osscpclk.measure import MeasureError, band_overlap_pct, crossings, frequency, slope_at
from osscpclk.spice import SimulationError, corner, preamble, run, supply_voltage, table

BANDS = range(16)
PRESET = 0.85
CURVE_VCTRL = (0.4, 0.85, 1.3)
EXTRA_VCTRL = (0.625, 1.075)
LOCK_MHZ = 600.0
STEP_WINDOW = (380.0, 735.0)

# Every curve point starts from the power-down pattern, so no point relies on numerical noise to start.
RELEASE = 1e-9
SETTLE = 17e-9
EDGE = 100e-12

STARTUP_HOLD = 20e-9
STARTUP_STOP = 80e-9
STARTUP_CASES = ((15, 0.4), (0, 1.3))



def stop_time(band):
    # about ten cycles after settling in the slowest corner
    return SETTLE + 13e-9 + 2.2e-9 * band


def max_step(band):
    # about 1/50 of a cycle at tt
    return 17e-12 * (1 + 0.13 * band)


def testbench(title, header, netlist):
    return preamble(title, header, netlist, top=False) + f"""
.param vc={PRESET} band=0 hold={RELEASE}
vvco vdd_vco 0 {{vdd}}
vaux vdd 0 {{vdd}}
vbias bias 0 {{vdd}}
vvctrl vctrl 0 {{vc}}
ibn bias ibn 10u

* bands from DC levels through kit buffers
vband3 band3_in 0 {{band >= 8 ? vdd : 0}}
vband2 band2_in 0 {{floor(band / 4) % 2 == 1 ? vdd : 0}}
vband1 band1_in 0 {{floor(band / 2) % 2 == 1 ? vdd : 0}}
vband0 band0_in 0 {{band % 2 == 1 ? vdd : 0}}
xband3 band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xband2 band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xband1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xband0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1

* power-down through a kit buffer
vpd pd_in 0 pwl(0 {{vdd}} {{hold}} {{vdd}} {{hold + {EDGE}}} 0)
xpd pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

xvco vctrl band3 band2 band1 band0 pd ibn out outb vdd_vco 0 vco

* divider input and output buffer stand-ins
xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2
xloadb outb 0 0 vdd vdd loadb sky130_fd_sc_hd__inv_2
cwire out 0 10f
cwireb outb 0 10f
.option method=trap
"""


def point_commands(points):
    lines = []
    for index, (band, vctrl) in enumerate(points):
        lines += [
            f"alterparam band={band}",
            f"alterparam vc={vctrl}",
            f"alterparam hold={RELEASE}",
            "reset",
            f"tran {max_step(band):.3e} {stop_time(band):.4e} 0 {max_step(band):.3e}",
            f"wrdata point{index}.dat v(out) i(vvco)",
        ]
    return lines


def control(deck, lines):
    return deck + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def oscillation(folder, index, band, vctrl, vdd):
    """Frequency in MHz and mean supply current in A over the settled cycles of one point."""
    data = table(folder / f"point{index}.dat", ["out", "current"])
    time, out = data["time"], data["out"]
    settled = time >= SETTLE
    try:
        edges = crossings(time[settled], out[settled], vdd / 2, +1)
        if edges.size < 6:
            raise MeasureError(f"{edges.size} rising edges")
        if out[settled].min() > 0.1 * vdd or out[settled].max() < 0.9 * vdd:
            raise MeasureError("out does not reach full swing")
        mhz = frequency(edges) / 1e6
    except MeasureError as error:
        raise SimulationError(f"band {band} at {vctrl} V does not oscillate: {error}") from None
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(data["current"][window], time[window]) / (edges[-1] - edges[0])
    return mhz, current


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


def startup_time(folder, name, vdd):
    data = table(folder / f"{name}.dat", ["out", "pd", "current"])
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
        raise SimulationError(f"start-up: {error}") from None
    return (rises[2] - released[0]) * 1e9


def main():
    header, netlist, folder = corner()
    vdd = supply_voltage(header)
    points = [(band, vctrl) for band in BANDS for vctrl in CURVE_VCTRL]

    # curves of all bands
    deck = testbench("VCO tuning curves", header, netlist)
    run(control(deck, point_commands(points)), folder, "vco_curves")
    curve = {}
    supply_current = {}
    for index, (band, vctrl) in enumerate(points):
        curve[band, vctrl], supply_current[band, vctrl] = oscillation(folder, index, band, vctrl, vdd)

    # lock band, its extra points and start-up
    lock_band = min(BANDS, key=lambda band: abs(curve[band, PRESET] - LOCK_MHZ))
    extra = [(lock_band, vctrl) for vctrl in EXTRA_VCTRL]
    lines = point_commands(extra)
    for case, (band, vctrl) in enumerate(STARTUP_CASES):
        lines += [
            f"alterparam band={band}",
            f"alterparam vc={vctrl}",
            f"alterparam hold={STARTUP_HOLD}",
            "reset",
            f"tran {max_step(band):.3e} {STARTUP_STOP:.4e} 0 {max_step(band):.3e}",
            f"wrdata startup{case}.dat v(out) v(pd) i(vvco)",
        ]
    deck = testbench("VCO lock band and start-up", header, netlist)
    run(control(deck, lines), folder, "vco_lock")
    for index, (band, vctrl) in enumerate(extra):
        curve[band, vctrl], supply_current[band, vctrl] = oscillation(folder, index, band, vctrl, vdd)
    startup = max(startup_time(folder, f"startup{case}", vdd) for case in range(len(STARTUP_CASES)))

    with open(folder / "vco_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "mhz"])
        for band, vctrl in sorted(curve):
            writer.writerow([band, vctrl, f"{curve[band, vctrl]:.2f}"])

    # figures
    low = np.array([curve[band, 0.4] for band in BANDS])
    preset = np.array([curve[band, PRESET] for band in BANDS])
    high = np.array([curve[band, 1.3] for band in BANDS])
    steps = [
        (preset[band] / preset[band + 1] - 1) * 100
        for band in BANDS[:-1]
        if any(STEP_WINDOW[0] <= preset[other] <= STEP_WINDOW[1] for other in (band, band + 1))
    ]
    if not steps:
        raise SimulationError("no band lies between 380 and 735 MHz at the preset")
    lock_vctrl = np.array(sorted(vctrl for band, vctrl in curve if band == lock_band))
    lock_mhz = np.array([curve[lock_band, vctrl] for vctrl in lock_vctrl])
    if np.any(np.diff(lock_mhz) <= 0) or not lock_mhz[0] <= LOCK_MHZ <= lock_mhz[-1]:
        raise SimulationError(f"band {lock_band} does not cross {LOCK_MHZ} MHz monotonically")
    lock_point = float(np.interp(LOCK_MHZ, lock_mhz, lock_vctrl))
    figures = {
        "fmin_mhz": curve[15, 0.4],
        "fmax_mhz": curve[0, 1.3],
        "overlap_min_pct": band_overlap_pct(low, high),
        "span_min_pct": float(np.min(high / low - 1) * 100),
        "step_max_pct": max(steps),
        "f_top_preset_mhz": curve[0, PRESET],
        "f_bottom_preset_mhz": curve[15, PRESET],
        "lock_band": lock_band,
        "kvco_mhz_per_v": slope_at(lock_vctrl, lock_mhz, lock_point),
        "headroom_high_pct": (curve[lock_band, 1.3] / curve[lock_band, PRESET] - 1) * 100,
        "headroom_low_pct": (1 - curve[lock_band, 0.4] / curve[lock_band, PRESET]) * 100,
        "startup_ns": startup,
        "power_mw": supply_current[lock_band, PRESET] * vdd * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.4g}" if name != "lock_band" else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
