#!/usr/bin/env python3
"""Output buffer bench: edges, duty and power at 600 MHz, runts while switching, and take-over in power-down."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from osscpclk.measure import MeasureError, crossings
from osscpclk.spice import SimulationError, corner, preamble, run, supply_voltage, table

VCO_PERIOD = 1 / 600e6
REF_PERIOD = 40e-9
EDGE = 60e-12
LOAD = "500f"

# The reference pulses are 20 ns wide, so any high pulse over a quarter of its period came from ref.
REF_PULSE = REF_PERIOD / 4
RUNT = 0.4 * VCO_PERIOD

# Going to the VCO takes at most two reference and two VCO periods, going back half a reference period more.
TO_VCO_WAIT = 90e-9
TO_REF_WAIT = 110e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def clock_points(period, stop, hold_high, vdd):
    """Clock from t = 0 that stops at the stop time, high or low."""
    points = [(0.0, 0)]
    start = 0.2e-9
    while True:
        if start + EDGE > stop:
            break
        points += [(start, 0), (start + EDGE, vdd)]
        fall = start + period / 2
        if fall + EDGE > stop:
            if not hold_high:
                points += [(fall, vdd), (fall + EDGE, 0)]
            break
        points += [(fall, vdd), (fall + EDGE, 0)]
        start += period
    return points


def step_points(edges, vdd, start_level=0):
    """Logic level that toggles at each of the given times."""
    level = start_level
    points = [(0.0, level * vdd)]
    for time in edges:
        points += [(time, level * vdd), (time + EDGE, (1 - level) * vdd)]
        level = 1 - level
    return points


def deck(title, header, netlist, vco, sel, pd, stop, step, probes, name, options=""):
    """Outbuf with kit drivers on every input and 500 fF on its output."""
    ref = f"pulse(0 {{vdd}} 1n {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE} {REF_PERIOD})"
    return preamble(title, header, netlist, top=False) + f"""
vdd vdd 0 {{vdd}}
vddbench vddbench 0 {{vdd}}

* sources through kit drivers
vvco vco_source 0 {vco}
xvcodriver vco_source 0 0 vddbench vddbench vco sky130_fd_sc_hd__clkbuf_4
vref ref_source 0 {ref}
xrefdriver ref_source 0 0 vddbench vddbench ref sky130_fd_sc_hd__buf_1
vsel sel_source 0 {sel}
xseldriver sel_source 0 0 vddbench vddbench sel_vco sky130_fd_sc_hd__buf_1
vpd pd_source 0 {pd}
xpddriver pd_source 0 0 vddbench vddbench pd sky130_fd_sc_hd__buf_1

xdut vco ref sel_vco pd out vdd 0 outbuf
cload out 0 {LOAD}

.option method=trap {options}
.tran {step} {stop} 0 {step}
.control
run
wrdata {name}.dat {" ".join(probes)}
.endc
.end
"""


def pulses(time, out, vdd):
    """High and low pulses between mid-supply crossings, as (start, end, level)."""
    rises = crossings(time, out, vdd / 2, +1)
    falls = crossings(time, out, vdd / 2, -1)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    return [(edges[i][0], edges[i + 1][0], edges[i][1]) for i in range(len(edges) - 1)]


def runts(time, out, vdd, start, shortest=RUNT):
    """Pulses under 40% of the VCO period (or the given shortest), plus dips and bumps that cross 80% or 20% but not
    the middle.

    A clean high pulse crosses 80% upward exactly once and a clean low pulse crosses 20% downward exactly once;
    each extra crossing, or a missing one, counts as a runt.
    """
    count = 0
    for begin, end, level in pulses(time, out, vdd):
        if begin < start:
            continue
        if end - begin < shortest:
            count += 1
            continue
        # Take one sample beyond each end, since a fast edge can pass 20% or 80% within one step of the middle.
        first = max(np.searchsorted(time, begin) - 1, 0)
        last = min(np.searchsorted(time, end) + 1, time.size)
        if level == 1:
            settled = crossings(time[first:last], out[first:last], 0.8 * vdd, +1)
        else:
            settled = crossings(time[first:last], out[first:last], 0.2 * vdd, -1)
        count += abs(len(settled) - 1)
    return count


def steady(header, netlist, folder, vdd):
    """VCO selected from the start; figures over the last 24 cycles."""
    # Some corners start up with the reference selected, and the VCO then takes over after the second falling ref
    # edge (first VCO pulse at 65.8 ns at ss). The stop is a whole number of reference periods, so the window holds
    # one ref rise and fall. Its start at 78 ns is late enough that the figures match a 160 ns run within 0.01%.
    stop = 120e-9
    vco = f"pulse(0 {{vdd}} 0.2n {EDGE} {EDGE} {VCO_PERIOD / 2 - EDGE} {VCO_PERIOD})"
    text = deck("outbuf steady 600 MHz", header, netlist, vco, "dc {vdd}", "dc 0", stop, 10e-12,
                ["v(out)", "i(vdd)"], "steady")
    run(text, folder, "steady")
    data = table(folder / "steady.dat", ["out", "supply"])
    time, out = data["time"], data["out"]

    rise20 = crossings(time, out, 0.2 * vdd, +1)
    rise80 = crossings(time, out, 0.8 * vdd, +1)
    fall80 = crossings(time, out, 0.8 * vdd, -1)
    fall20 = crossings(time, out, 0.2 * vdd, -1)
    rise50 = crossings(time, out, vdd / 2, +1)
    fall50 = crossings(time, out, vdd / 2, -1)
    window = rise50[rise50 > stop - 25 * VCO_PERIOD]
    if window.size < 20:
        raise MeasureError(f"only {window.size} output cycles in the window; the VCO was not selected")
    periods = np.diff(window)
    if np.any(np.abs(periods - VCO_PERIOD) > 0.05 * VCO_PERIOD):
        raise MeasureError("output is not at the VCO frequency")

    rise, fall, high = [], [], []
    for begin in window[:-1]:
        r20 = rise20[(rise20 <= begin) & (rise20 > begin - VCO_PERIOD / 2)]
        r80 = rise80[(rise80 >= begin) & (rise80 < begin + VCO_PERIOD / 2)]
        f50 = fall50[(fall50 > begin) & (fall50 < begin + VCO_PERIOD)]
        f80 = fall80[(fall80 <= f50[0]) & (fall80 > f50[0] - VCO_PERIOD / 2)] if f50.size else []
        f20 = fall20[(fall20 >= f50[0]) & (fall20 < f50[0] + VCO_PERIOD / 2)] if f50.size else []
        if not (len(r20) and len(r80) and len(f80) and len(f20)):
            raise MeasureError(f"incomplete output cycle at {begin:.4e} s")
        rise.append(r80[0] - r20[-1])
        fall.append(f20[0] - f80[-1])
        high.append(f50[0] - begin)

    first, last = window[0], window[-1]
    inside = (time >= first) & (time <= last)
    charge = np.trapezoid(data["supply"][inside], time[inside])
    power = -charge / (last - first) * vdd
    return {
        "rise_ps": np.mean(rise) * 1e12,
        "fall_ps": np.mean(fall) * 1e12,
        "duty_pct": np.mean(high) / np.mean(periods) * 100,
        "power_mw": power * 1e3,
    }


def switching(header, netlist, folder, vdd):
    """sel_vco toggled twelve times, each edge at its own phase to both clocks."""
    count = 12
    span = 260e-9
    rises, falls = [], []
    for k in range(count):
        rise = 100e-9 + k * span + k / count * REF_PERIOD + ((5 * k) % count + 0.5) / count * VCO_PERIOD
        fall = rise + 110e-9 + ((7 * k) % count) / count * REF_PERIOD + ((11 * k) % count + 0.25) / count * VCO_PERIOD
        rises.append(rise)
        falls.append(fall)

    # order and pack the edges
    # An edge can move by whole reference periods, which are also whole VCO periods, and keep its phase to both
    # clocks. After each switch we take the pending phase that can come soonest once the switch is done.
    edges = [rises.pop(0)]
    while falls:
        pending, wait = (falls, TO_VCO_WAIT) if len(edges) % 2 else (rises, TO_REF_WAIT)
        delays = [wait + (phase - edges[-1] - wait) % REF_PERIOD for phase in pending]
        best = int(np.argmin(delays))
        pending.pop(best)
        edges.append(edges[-1] + delays[best])
    stop = edges[-1] + 130e-9

    # Merging the breakpoints at both ends of each 60 ps source edge saves a fifth of the time points and moves the
    # switch times by under 20 ps.
    vco = f"pulse(0 {{vdd}} 0.2n {EDGE} {EDGE} {VCO_PERIOD / 2 - EDGE} {VCO_PERIOD})"
    text = deck("outbuf switching", header, netlist, vco, pwl(step_points(edges, vdd)), "dc 0", stop, 40e-12,
                ["v(out)", "v(sel_vco)"], "switching", options="minbreak=70p")
    run(text, folder, "switching")
    data = table(folder / "switching.dat", ["out", "sel"])
    time, out = data["time"], data["out"]

    sel_edges = np.sort(np.concatenate([crossings(time, data["sel"], vdd / 2, +1),
                                        crossings(time, data["sel"], vdd / 2, -1)]))
    if sel_edges.size != 2 * count:
        raise MeasureError(f"{sel_edges.size} select edges seen, {2 * count} driven")
    highs = [(begin, end) for begin, end, level in pulses(time, out, vdd) if level == 1]

    longest = 0.0
    bounds = list(sel_edges[1:]) + [stop]
    for index, (edge, limit) in enumerate(zip(sel_edges, bounds)):
        to_vco = index % 2 == 0
        done = None
        for begin, end in highs:
            if begin <= edge or begin >= limit:
                continue
            if (end - begin < REF_PULSE) == to_vco:
                done = begin
                break
        if done is None:
            raise MeasureError(f"switch at {edge:.4e} s did not complete before {limit:.4e} s")
        longest = max(longest, done - edge)

    return {
        "runts": runts(time, out, vdd, sel_edges[0] - REF_PERIOD),
        "switch_ref_cycles": longest / REF_PERIOD,
    }


def power_down(header, netlist, folder, vdd, hold_high):
    """VCO selected, then pd rises as the VCO stops; returns cycles until out follows ref, and runts."""
    level = "high" if hold_high else "low"
    # pd comes 45 ns after the latest VCO take-over at start-up, and the run still reads up to 4.9 ref cycles after it
    moment = 110.35e-9 + (0 if hold_high else VCO_PERIOD / 2)
    stop = moment + 7 * REF_PERIOD
    vco = pwl(clock_points(VCO_PERIOD, moment, hold_high, vdd))
    pd = pwl(step_points([moment], vdd))
    name = f"powerdown_{level}"
    text = deck(f"outbuf power-down, VCO stopped {level}", header, netlist, vco, "dc {vdd}", pd, stop, 60e-12,
                ["v(out)", "v(pd)"], name)
    run(text, folder, name)
    data = table(folder / f"{name}.dat", ["out", "pd"])
    time, out = data["time"], data["out"]

    pd_edge = crossings(time, data["pd"], vdd / 2, +1)
    if pd_edge.size != 1:
        raise MeasureError(f"pd rose {pd_edge.size} times")
    pd_edge = pd_edge[0]
    before = crossings(time[time < pd_edge], out[time < pd_edge], vdd / 2, +1)
    if before.size < 10 or np.any(np.diff(before[-10:]) > 1.05 * VCO_PERIOD):
        raise MeasureError("out did not carry the VCO before power-down")

    rises = crossings(time, out, vdd / 2, +1)
    falls = crossings(time, out, vdd / 2, -1)
    rises = rises[rises > pd_edge]
    follows = None
    for index in range(rises.size - 2):
        spacing = np.diff(rises[index:index + 3])
        fall = falls[falls > rises[index]]
        width = fall[0] - rises[index] if fall.size else 0.0
        if np.all(np.abs(spacing - REF_PERIOD) < 0.02 * REF_PERIOD) and abs(width - REF_PERIOD / 2) < 0.1 * REF_PERIOD:
            follows = rises[index]
            break
    if follows is None:
        raise MeasureError(f"out never followed ref after power-down with the VCO {level}")
    return (follows - pd_edge) / REF_PERIOD, runts(time, out, vdd, pd_edge - 20 * VCO_PERIOD)


def main():
    header, netlist, folder = corner()
    vdd = supply_voltage(header)

    figures = steady(header, netlist, folder, vdd)
    figures.update(switching(header, netlist, folder, vdd))
    cycles_high, runts_high = power_down(header, netlist, folder, vdd, True)
    cycles_low, runts_low = power_down(header, netlist, folder, vdd, False)
    figures["pd_ref_cycles"] = max(cycles_high, cycles_low)
    figures["pd_runts"] = runts_high + runts_low

    for name in ("rise_ps", "fall_ps", "duty_pct", "runts", "switch_ref_cycles", "pd_ref_cycles", "pd_runts",
                 "power_mw"):
        value = figures[name]
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"outbuf bench: {error}", file=sys.stderr)
        sys.exit(1)
