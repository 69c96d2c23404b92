#!/usr/bin/env python3
"""Charge pump bench at one corner."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from osscpclk import measure, spice  # noqa: E402

TRIMS = (0, 3, 7)
VCTRL = np.round(np.union1d(np.arange(0.3, 1.41, 0.1), [0.85]), 2)
PULSE_VCTRL = (0.4, 0.85, 1.3)

# the replica loop takes up to 60 us from power-up at ss and 125 C
START = 60e-6
STEP = 8e-6
AVERAGE = 0.5e-6
SLEW = 50e-9
EDGE = 100e-12
PERIOD = 40e-9
WIDTH = 2.5e-9
PULSES = 3
SETTLE = 8e-6

DEVICE_VTH = {
    "vbp": "@m.xpump.xreplica.xmpba.msky130_fd_pr__pfet_01v8[vth]",
    "vbn": "@m.xpump.xreplica.xmnba.msky130_fd_pr__nfet_01v8[vth]",
}


def pwl(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


class Timeline:
    """Piecewise-linear levels for the ammeter and the four control lines."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.time = 0.0
        self.vctrl = [(0.0, float(VCTRL[0]))]
        self.up = [(0.0, 0.0)]
        self.dn = [(0.0, 0.0)]
        self.samples = []
        self.windows = []

    def hold(self, duration):
        self.time += duration

    def set_level(self, wave, value, ramp):
        last = wave[-1][1]
        if last != value:
            wave.append((self.time, last))
            wave.append((self.time + ramp, value))

    def dc_point(self, side, vctrl):
        self.set_level(self.vctrl, vctrl, SLEW)
        self.hold(STEP)
        self.samples.append((side, vctrl, self.time - AVERAGE, self.time))

    def pulses(self, side, vctrl):
        # Only the last of the pulses is measured, so the bias reservoirs sit at their pulsing level.
        wave = self.up if side == "up" else self.dn
        for index in range(PULSES):
            start = self.time + 5e-9
            wave += [(start, 0.0), (start + EDGE, self.vdd), (start + EDGE + WIDTH, self.vdd),
                     (start + 2 * EDGE + WIDTH, 0.0)]
            if index == PULSES - 1:
                self.windows.append((side, vctrl, self.time, self.time + PERIOD, start))
            self.hold(PERIOD)


def build_timeline(vdd):
    timeline = Timeline(vdd)
    timeline.hold(START)

    # DC, up side then down side
    timeline.set_level(timeline.up, vdd, EDGE)
    for vctrl in VCTRL:
        timeline.dc_point("up", vctrl)
    timeline.set_level(timeline.up, 0.0, EDGE)
    timeline.set_level(timeline.dn, vdd, EDGE)
    for vctrl in VCTRL[::-1]:
        timeline.dc_point("dn", vctrl)
    timeline.set_level(timeline.dn, 0.0, EDGE)

    # single pulses at three points
    for vctrl in PULSE_VCTRL:
        timeline.set_level(timeline.vctrl, vctrl, SLEW)
        timeline.hold(SETTLE)
        timeline.pulses("up", vctrl)
        timeline.hold(2 * PERIOD)
        timeline.pulses("dn", vctrl)
        timeline.hold(PERIOD)
    return timeline


def deck(header, netlist, vdd, trim, timeline, data):
    bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
    up_wave = pwl(timeline.up)
    dn_wave = pwl(timeline.dn)
    inverted_up = pwl([(time, vdd - value) for time, value in timeline.up])
    inverted_dn = pwl([(time, vdd - value) for time, value in timeline.dn])
    lines = [
        spice.preamble(f"pump bench, trim {trim}", header, netlist, top=False),
        "vpump vdd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "",
        "* bias currents from the biasgen side",
        "iibn vbias ibn pwl(0 0 1u 10u)",
        "iibp ibp 0 pwl(0 0 1u 2u)",
        "",
        "* controls through kit inverters, trim through kit buffers",
        f"vup_in up_in 0 pwl({inverted_up})",
        f"vupb_in upb_in 0 pwl({up_wave})",
        f"vdn_in dn_in 0 pwl({inverted_dn})",
        f"vdnb_in dnb_in 0 pwl({dn_wave})",
        "xdrive_up up_in 0 0 vlogic vlogic up sky130_fd_sc_hd__inv_2",
        "xdrive_upb upb_in 0 0 vlogic vlogic upb sky130_fd_sc_hd__inv_2",
        "xdrive_dn dn_in 0 0 vlogic vlogic dn sky130_fd_sc_hd__inv_2",
        "xdrive_dnb dnb_in 0 0 vlogic vlogic dnb sky130_fd_sc_hd__inv_2",
    ]
    for name, bit in zip(("trim2", "trim1", "trim0"), bits):
        lines += [f"v{name}_in {name}_in 0 {vdd * bit:.4g}",
                  f"xbuffer_{name} {name}_in 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_1"]
    lines += [
        "",
        "* ammeter holding vctrl",
        f"vout out 0 pwl({pwl(timeline.vctrl)})",
        "",
        "xpump up upb dn dnb trim2 trim1 trim0 ibn ibp out vdd 0 chargepump",
        "",
        # Gear, because trap rings on the ammeter current and spoils the charge integral.
        ".option method=gear maxord=2",
        ".control",
        f"save i(vout) i(vpump) xpump.fb xpump.vbp xpump.vbn {DEVICE_VTH['vbp']} {DEVICE_VTH['vbn']}",
        f"tran 50n {timeline.time:.9g}",
        f"wrdata {data} i(vout) i(vpump) v(xpump.fb) v(xpump.vbp) v(xpump.vbn)"
        f" {DEVICE_VTH['vbp']} {DEVICE_VTH['vbn']}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_mean(wave, time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        grid = np.linspace(start, stop, 5)
        return float(np.mean(np.interp(grid, time, wave)))
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def charge(wave, time, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, wave), grid))


def run_trim(header, netlist, folder, vdd, trim, timeline):
    name = f"pump_trim{trim}"
    data = f"{name}.dat"
    log = spice.run(deck(header, netlist, vdd, trim, timeline, data), folder, name)
    columns = ["iout", "ivdd", "fb", "vbp", "vbn", "vth_vbp", "vth_vbn"]
    wave = spice.table(Path(folder) / data, columns)
    time = wave["time"]
    result = {"dc": {}, "charge": {}, "fb_error": 0.0, "dip": {"vbp": 0.0, "vbn": 0.0}}
    for side, vctrl, start, stop in timeline.samples:
        current = window_mean(wave["iout"], time, start, stop)
        result["dc"][(side, vctrl)] = current
        error = abs(window_mean(wave["fb"], time, start, stop) - vctrl)
        result["fb_error"] = max(result["fb_error"], error)

    # bias dip per edge as a share of the replica's overdrive
    overdrive = {}
    for bias, path in DEVICE_VTH.items():
        quiet = (time > START - 1e-6) & (time < START)
        threshold = abs(np.median(wave["vth_" + bias][quiet]))
        level = np.median(wave[bias][quiet])
        overdrive[bias] = (vdd - level if bias == "vbp" else level) - threshold
        if overdrive[bias] <= 0:
            raise spice.SimulationError(f"{bias} overdrive is {overdrive[bias]:.3f} V at trim {trim}")
    for side, vctrl, start, stop, edge in timeline.windows:
        result["charge"][(side, vctrl)] = charge(wave["iout"], time, start, stop)
        bias = "vbp" if side == "up" else "vbn"
        inside = (time >= start) & (time <= stop)
        before = window_mean(wave[bias], time, start, edge)
        swing = np.max(np.abs(wave[bias][inside] - before))
        result["dip"][bias] = max(result["dip"][bias], swing / overdrive[bias] * 100)

    result["power"] = -window_mean(wave["ivdd"], time, START - 1e-6, START - 0.1e-6) * vdd
    return result


def main():
    header, netlist, folder = spice.corner()
    if "SIGNOFF_VDD" not in os.environ:
        raise spice.SimulationError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    timeline = build_timeline(vdd)
    results = {trim: run_trim(header, netlist, folder, vdd, trim, timeline) for trim in TRIMS}

    # DC table
    rows = ["trim,vctrl_v,iup_ua,idn_ua,mismatch_pct"]
    narrow, wide = [], []
    for trim in TRIMS:
        up = np.array([results[trim]["dc"][("up", v)] for v in VCTRL])
        down = np.array([results[trim]["dc"][("dn", v)] for v in VCTRL])
        for vctrl, iup, idn in zip(VCTRL, up, down):
            share = measure.mismatch_pct([iup], [idn])
            rows.append(f"{trim},{vctrl:.2f},{iup * 1e6:.4f},{-idn * 1e6:.4f},{share:.4f}")
        core = (VCTRL >= 0.4 - 1e-9) & (VCTRL <= 1.3 + 1e-9)
        narrow.append(measure.mismatch_pct(up[core], down[core]))
        wide.append(measure.mismatch_pct(up, down))
    (Path(folder) / "pump_dc.csv").write_text("\n".join(rows) + "\n")

    def icp(trim):
        dc = results[trim]["dc"]
        return (abs(dc[("up", 0.85)]) + abs(dc[("dn", 0.85)])) / 2 * 1e6

    charges = []
    for trim in TRIMS:
        for vctrl in PULSE_VCTRL:
            q_up = results[trim]["charge"][("up", vctrl)]
            q_dn = results[trim]["charge"][("dn", vctrl)]
            if q_up <= 0 or q_dn >= 0:
                raise measure.MeasureError(f"pulse charge has the wrong sign at trim {trim}, {vctrl} V")
            charges.append(measure.mismatch_pct([q_up], [q_dn]))

    figures = {
        "mismatch_pct": max(narrow),
        "mismatch_wide_pct": max(wide),
        "icp_ua": icp(3),
        "icp_min_ua": icp(0),
        "icp_max_ua": icp(7),
        "charge_mismatch_pct": max(charges),
        "power_mw": results[3]["power"] * 1e3,
        "vbp_dip_pct": max(result["dip"]["vbp"] for result in results.values()),
        "vbn_dip_pct": max(result["dip"]["vbn"] for result in results.values()),
        "fb_error_mv": max(result["fb_error"] for result in results.values()) * 1e3,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
