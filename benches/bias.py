#!/usr/bin/env python3
"""Bias generator, loop filter and window comparators at one corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from osscpclk import measure, spice  # noqa: E402

DIODES = """\
vmcp ibn_cp cpd 0
xdcp cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmvco ibn_vco vcod 0
xdvco vcod vcod 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmop opd ibp_opamp 0
xdop opd opd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmp ibn_cmp ibn 0
"""

BLOCKS = """\
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd 0 biasgen
xfilter vctrl cal vref vdd 0 loopfilter
xwindow vctrl pd ibn vref vlo vhi vdd 0 window
xflo 0 vlo vdda 0 0 vdda vdda qlo sky130_fd_sc_hd__dfrtp_1
xfhi 0 vhi vdda 0 0 vdda vdda qhi sky130_fd_sc_hd__dfrtp_1
"""

OUTPUTS = ["vref", "icp", "ivco", "icmp", "iop"]
VECTORS = "v(vdd) v(vref) i(vmcp) i(vmvco) i(vmcmp) i(vmop) v(vctrl) i(vdd)"
COLUMNS = ["vdd", "vref", "icp", "ivco", "icmp", "iop", "vctrl", "idd"]


def supply_voltage(header):
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    if not found:
        raise spice.SimulationError("no vdd in the header")
    return float(found.group(1))


def control(name, events):
    """A digital control from a PWL source with 100 ps edges through a kit buffer."""
    if events:
        points = ["0 0"]
        level = 0
        for time in events:
            points.append(f"{time}u {{{level}*vdd}}")
            level = 1 - level
            points.append(f"{time + 1e-4}u {{{level}*vdd}}")
        source = f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
    else:
        source = f"v{name}_src {name}_src 0 0\n"
    return source + f"x{name}_buf {name}_src 0 0 vdda vdda {name} sky130_fd_sc_hd__buf_1\n"


def settle_time(time, data, start, stop, tolerance=0.02):
    """Last time in [start, stop] at which any output is outside tolerance of its value at stop."""
    window = (time >= start) & (time <= stop)
    last = start
    for name in OUTPUTS:
        trace = data[name][window]
        final = np.interp(stop, time, data[name])
        if abs(final) < 1e-9:
            raise spice.SimulationError(f"{name} is zero at {stop * 1e6:.1f} us")
        outside = np.nonzero(np.abs(trace - final) > tolerance * abs(final))[0]
        if outside.size:
            last = max(last, time[window][outside[-1]])
    return last - start


def preset_settle(time, data, start, stop, band=5e-3):
    """Time after cal rises until vctrl stays within band of vref as it was before cal."""
    window = (time >= start) & (time <= stop)
    error = np.abs(data["vctrl"][window] - at(time, data["vref"], start))
    if error[-1] > band:
        raise spice.SimulationError("vctrl does not reach vref during cal")
    outside = np.nonzero(error > band)[0]
    return (time[window][outside[-1]] - start) * 1e6 if outside.size else 0.0


def at(time, trace, when):
    return float(np.interp(when, time, trace))


def average(time, trace, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise spice.SimulationError("no points to average")
    return float(np.trapezoid(trace[window], time[window]) / (time[window][-1] - time[window][0]))


def transient(header, netlist, folder, name, title, supply, body, stop, step=10):
    deck = spice.preamble(title, header, netlist, top=False)
    deck += supply + DIODES + BLOCKS + body
    # Gear, because trap rings on the 0 V ammeters once pd clamps their nodes
    deck += f"""
.option method=gear
.control
tran 2n {stop}u 0 {step}n
wrdata {name}.dat {VECTORS}
.endc
.end
"""
    spice.run(deck, folder, name)
    return spice.table(Path(folder) / f"{name}.dat", COLUMNS)


def start_up(header, netlist, folder, vdd):
    # 1 us ramp, preset from 0 V at 10 us, power-down from 16 to 26 us
    supply = (
        "vdd vdd 0 pwl(0 0 0.2u 0 1.2u {vdd})\n"
        "vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})\n"
    )
    body = control("cal", [10, 14.5]) + control("pd", [16, 26]) + ".ic v(vctrl)=0 v(xfilter.nc1)=0\n"
    data = transient(header, netlist, folder, "startup", "bias start-up, preset and power-down", supply, body, 36)
    time = data["time"]
    figures = {}

    rail = measure.crossings(time, data["vdd"], 1.6, +1)
    if rail.size != 1:
        raise spice.SimulationError("vdd does not cross 1.6 V once")
    figures["startup_us"] = settle_time(time, data, rail[0], 9.8e-6) * 1e6
    figures["vref_v"] = at(time, data["vref"], 9.8e-6)
    figures["icp_ref_ua"] = at(time, data["icp"], 9.8e-6) * 1e6
    figures["ibn_vco_ua"] = at(time, data["ivco"], 9.8e-6) * 1e6
    figures["ibn_cmp_ua"] = at(time, data["icmp"], 9.8e-6) * 1e6
    figures["ibp_opamp_ua"] = at(time, data["iop"], 9.8e-6) * 1e6
    figures["power_mw"] = -average(time, data["idd"], 8e-6, 9.8e-6) * vdd * 1e3

    figures["preset_error_mv"] = (at(time, data["vctrl"], 14.1e-6) - at(time, data["vref"], 14.1e-6)) * 1e3
    figures["preset_settle_us"] = preset_settle(time, data, 10e-6, 14.5e-6)
    figures["pd_current_ua"] = -average(time, data["idd"], 22e-6, 26e-6) * 1e6
    figures["pd_release_us"] = settle_time(time, data, 26.1e-6, 36e-6) * 1e6
    return figures


def slow_start(header, netlist, folder, fast):
    # settling counts from the end of the ramp, since the outputs follow vdd on the way up
    supply = (
        "vdd vdd 0 pwl(0 0 1000u {vdd})\n"
        "vdda vdda 0 pwl(0 0 1000u {vdd})\n"
    )
    body = control("cal", []) + control("pd", []) + ".ic v(vctrl)=0 v(xfilter.nc1)=0\n"
    data = transient(header, netlist, folder, "slowstart", "bias start-up on a 1 ms ramp", supply, body, 1010, step=200)
    time = data["time"]
    error = 0.0
    for name, figure in (("vref", "vref_v"), ("icp", "icp_ref_ua"), ("ivco", "ibn_vco_ua"),
                         ("icmp", "ibn_cmp_ua"), ("iop", "ibp_opamp_ua")):
        scale = 1 if name == "vref" else 1e6
        error = max(error, abs(at(time, data[name], 1010e-6) * scale / fast[figure] - 1) * 100)
    return {
        "startup_slow_us": settle_time(time, data, 1000e-6, 1010e-6) * 1e6,
        "slow_ramp_error_pct": error,
    }


def preset_from_top(header, netlist, folder):
    supply = "vdd vdd 0 {vdd}\nvdda vdda 0 {vdd}\n"
    body = control("cal", [5]) + control("pd", []) + ".ic v(vctrl)={vdd} v(xfilter.nc1)={vdd}\n"
    data = transient(header, netlist, folder, "preset", "preset from the top rail", supply, body, 9.2)
    time = data["time"]
    return {
        "preset_error_high_mv": (at(time, data["vctrl"], 9.1e-6) - at(time, data["vref"], 9.1e-6)) * 1e3,
        "preset_settle_high_us": preset_settle(time, data, 5e-6, 9.2e-6),
    }


def filter_values(header, netlist, folder):
    deck = spice.preamble("loop filter impedance and preset leakage", header, netlist, top=False)
    deck += """
vdd vdd 0 {vdd}
vref vref 0 0.85
vcal cal 0 0
vin vctrl 0 dc 0.4 ac 1
xfilter vctrl cal vref vdd 0 loopfilter
.control
op
print -i(vin) > leak_low.txt
alter vin dc=1.3
op
print -i(vin) > leak_high.txt
ac lin 1 1k 1k
wrdata ac_low.dat real(-i(vin)) imag(-i(vin))
ac lin 1 10meg 10meg
wrdata ac_high.dat real(-i(vin)) imag(-i(vin))
.endc
.end
"""
    spice.run(deck, folder, "filter")
    leaks = []
    for name in ("leak_low.txt", "leak_high.txt"):
        text = (Path(folder) / name).read_text()
        found = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not found:
            raise spice.SimulationError(f"no current in {name}")
        leaks.append(abs(float(found.group(1))))

    admittance = {}
    for name, freq in (("ac_low.dat", 1e3), ("ac_high.dat", 10e6)):
        row = np.loadtxt(Path(folder) / name, ndmin=2)
        if row.shape[1] != 4:
            raise spice.SimulationError(f"{name} has {row.shape[1]} columns")
        admittance[freq] = complex(row[0, 1], row[0, 3])

    # Y = jwC2 + 1/(R + 1/jwC1), solved by a few fixed-point passes
    low, high = 2 * np.pi * 1e3, 2 * np.pi * 10e6
    c2 = admittance[10e6].imag / high
    for _ in range(20):
        branch_low = 1 / (admittance[1e3] - 1j * low * c2)
        c1 = -1 / (low * branch_low.imag)
        branch_high = 1 / (admittance[10e6] - 1j * high * c2)
        resistance = branch_high.real
        c2 = (admittance[10e6] - 1 / (resistance + 1 / (1j * high * c1))).imag / high
    values = (resistance, c1, c2)
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise spice.SimulationError("filter values did not solve")
    return {
        "r_kohm": resistance / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "preset_leak_na": max(leaks) * 1e9,
    }


def window_levels(header, netlist, folder):
    deck = spice.preamble("window thresholds on a slow vctrl ramp", header, netlist, top=False)
    deck += "vdd vdd 0 {vdd}\nvdda vdda 0 {vdd}\nvpd pd 0 0\n" + DIODES
    deck += """
xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdd 0 biasgen
xwindow vctrl pd ibn vref vlo vhi vdd 0 window
xflo 0 vlo vdda 0 0 vdda vdda qlo sky130_fd_sc_hd__dfrtp_1
xfhi 0 vhi vdda 0 0 vdda vdda qhi sky130_fd_sc_hd__dfrtp_1
vramp vctrl 0 pwl(0 0.2 20u 0.2 420u 1.5 820u 0.2)
.option method=gear
.control
tran 20n 820u 0 100n
wrdata window.dat v(vctrl) v(vlo) v(vhi)
.endc
.end
"""
    spice.run(deck, folder, "window")
    data = spice.table(Path(folder) / "window.dat", ["vctrl", "vlo", "vhi"])
    time = data["time"]
    half = supply_voltage(header) / 2
    figures = {}
    for output in ("vlo", "vhi"):
        for label, direction in (("rise", +1), ("fall", -1)):
            edges = measure.crossings(time, data[output], half, direction)
            if edges.size != 1:
                raise spice.SimulationError(f"{output} has {edges.size} {label} edges, expected 1")
            figures[f"{output}_{label}_v"] = at(time, data["vctrl"], edges[0])
    return figures


def main():
    try:
        header, netlist, folder = spice.corner()
        vdd = supply_voltage(header)
        figures = {}
        figures.update(start_up(header, netlist, folder, vdd))
        figures.update(slow_start(header, netlist, folder, figures))
        figures.update(preset_from_top(header, netlist, folder))
        figures.update(filter_values(header, netlist, folder))
        figures.update(window_levels(header, netlist, folder))
        figures["icp_r_product_v"] = figures["icp_ref_ua"] * 1e-6 * figures["r_kohm"] * 1e3
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"bias bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
