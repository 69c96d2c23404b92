#!/usr/bin/env python3
"""Charge pump bench at one corner, on the decks benches/pump_dc.sp and benches/pump_tran.sp."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from osscpclk import measure, spice  # noqa: E402

TRIMS = (0, 3, 7)
PULSE_VCTRL = (0.4, 0.85, 1.3)
PULSE_POINTS = [(3, 0.4), (3, 0.85), (3, 1.3), (0, 0.85), (7, 0.85)]
NARROW = (0.4, 1.3)

# pulse timing of benches/pump_fixture.sp
FIRST = 20e-9
PERIOD = 40e-9
LEAD = 10e-9
UP_PERIOD, DOWN_PERIOD, BOTH_PERIOD = 7, 9, 6

# power-up run of benches/pump_tran.sp
CAL_FALL = 8e-6
SETTLE_SHARE = 0.01

# nominal loop filter, to turn the in-phase pulse's 25 MHz current into ripple on vctrl
FILTER_R = 33e3
FILTER_C1 = 24e-12
FILTER_C2 = 1.0e-12

# the ammeter's charge node in benches/pump_tran.sp holds 1 pF
CHARGE_FARADS = 1e-12

DC_COLUMNS = ["iout", "fb", "ivdd"]
PULSE_COLUMNS = ["charge", "up", "dn", "vbp", "vbn", "gp", "gn"]

STEP_VARIABLES = ("pulse_step", "powerup_step")


def set_parameter(name, body, key, value):
    body, count = re.subn(rf"(?m)^(\.param\b.*?\s){key}=\S+", rf"\g<1>{key}={value}", body)
    if count != 1:
        raise spice.SimulationError(f"{name} has no {key} parameter")
    return body


def scale_steps(name, body, scale):
    for variable in STEP_VARIABLES:
        pattern = rf"(?m)^set {variable} = (\S+)$"
        found = re.findall(pattern, body)
        if len(found) != 1:
            raise spice.SimulationError(f"{name} does not set {variable} once")
        step = float(found[0]) * scale
        body = re.sub(pattern, f"set {variable} = {step:.6g}", body)
    return body


def deck_text(name, header, netlist, sample=False, levels=True, pulses=True, scale=1.0):
    """A deck of benches/ with the corner's models and cells included after its title.

    levels: the DC deck's operating points with both sides off. pulses: the transient deck's pulse runs.
    scale: factor on the transient deck's largest steps.
    """
    text = (ROOT / "benches" / name).read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r'(?m)^\.include\s+"([^"/]+)"', lambda m: f'.include "{ROOT / "benches" / m.group(1)}"', body)
    if name == "pump_dc.sp":
        body = set_parameter(name, body, "sample", int(sample))
        body = set_parameter(name, body, "levels", int(levels and not sample))
    elif sample:
        raise spice.SimulationError(f"{name} has no sample parameter")
    if name == "pump_tran.sp":
        body = set_parameter(name, body, "pulses", int(pulses))
        body = scale_steps(name, body, scale)
    # An extracted pump is flat, and its inner nets carry the path joined by underscores (xcore/gp is xcore_gp).
    pump = spice.subcircuits(Path(netlist).read_text()).get("chargepump", "")
    if not re.search(r"(?im)^x\S*\s.*\bcp_core\s*$", pump):
        body = re.sub(r"\bxpump\.(x\w+)\.(\w+)", r"xpump.\1_\2", body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def window(period):
    start = FIRST + period * PERIOD - LEAD
    return start, start + PERIOD


def cumulative_charge(time, running, start, stop):
    """Time grid and the charge delivered since start, from the simulator's running charge through the ammeter."""
    time, running = measure._waveform(time, running)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, running)
    return grid, values - values[0]


def charge(time, running, start, stop):
    return float(cumulative_charge(time, running, start, stop)[1][-1])


def fundamental(time, running, start, period):
    """Complex amplitude of the first harmonic of the current over one period from start.

    Integrated by parts, so only the running charge is sampled, never the current's spikes.
    """
    grid, delivered = cumulative_charge(time, running, start, start + period)
    omega = 2 * np.pi / period
    values = delivered * np.exp(-1j * omega * (grid - start))
    inner = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return complex(2 / period * (delivered[-1] + 1j * omega * inner))


def filter_impedance(hertz):
    s = 2j * np.pi * hertz
    return 1 / (s * FILTER_C2 + 1 / (FILTER_R + 1 / (s * FILTER_C1)))


def edge_excursion(time, running, edge, span, sign):
    """Charge thrown onto out within span after an edge: the delivered charge's extreme of the given sign."""
    grid, delivered = cumulative_charge(time, running, edge - 0.2e-9, edge + span)
    extreme = np.max(delivered) if sign > 0 else np.min(delivered)
    return float(extreme)


def settle_delay(time, control, gate, level, start, stop):
    """From the control's rising crossing of level to the gate's last entry into 10% of its swing."""
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], control[inside], level, +1)
    if rises.size == 0:
        raise measure.MeasureError("control never rises in the window")
    before = float(np.interp(rises[0], time, gate))
    falls = measure.crossings(time[inside], control[inside], level, -1)
    if falls.size == 0:
        raise measure.MeasureError("control never falls in the window")
    after = float(np.interp(falls[0], time, gate))
    swing = after - before
    if abs(swing) < 1e-3:
        raise measure.MeasureError("gate does not move with its control")
    span = (time >= rises[0]) & (time <= falls[0])
    distance = np.abs(gate[span] - after) > 0.1 * abs(swing)
    if not distance.any():
        return 0.0
    last = time[span][np.nonzero(distance)[0][-1]]
    return float(last - rises[0])


def bias_dip(time, bias, start, edge, stop):
    """Largest departure of a bias net from its level just before the edge, within the window."""
    before = float(np.interp(edge - 1e-9, time, bias))
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(bias[inside] - before)))


def settle_time(time, balance, reference, share, stop):
    """Last time before stop when the balance lies outside share * reference of its value at stop."""
    time, balance = measure._waveform(time, balance)
    if reference <= 0:
        raise measure.MeasureError("reference current must be positive")
    keep = time <= stop
    final = float(np.interp(stop, time, balance))
    outside = np.abs(balance[keep] - final) > share * reference
    if not outside.any():
        return 0.0
    return float(time[keep][np.nonzero(outside)[0][-1]])


def read_dc(folder, log):
    currents = {}
    for trim in TRIMS:
        for side in (1, 2):
            data = spice.table(Path(folder) / f"dc_{trim}_{side}.txt", DC_COLUMNS)
            currents[(trim, side)] = data
    off = {}
    for line in log.splitlines():
        if line.startswith("off_point"):
            fields = line.split()
            if len(fields) != 12:
                raise measure.MeasureError(f"garbled line: {line}")
            trim, vctrl = int(fields[1]), float(fields[2])
            off[(trim, vctrl)] = dict(zip(
                ["up_off", "dn_off", "vth_p", "vth_n", "vbp", "vbn", "vpoff", "vnoff", "supply"],
                map(float, fields[3:])))
    return currents, off


def dc_figures(currents, off, vdd, sample, levels=True):
    """Figures of the DC sweeps, and of the off points too unless levels is false (never in a sample)."""
    figures = {}
    narrow, wide, fb_error, rows = [], [], 0.0, ["trim,vctrl_v,iup_ua,idn_ua,mismatch_pct"]
    icp = {}
    for trim in TRIMS:
        up, down = currents[(trim, 1)], currents[(trim, 2)]
        vctrl = np.round(up["time"], 4)
        if not np.array_equal(vctrl, np.round(down["time"], 4)):
            raise measure.MeasureError(f"up and down sweeps differ at trim {trim}")
        if np.any(up["iout"] <= 0) or np.any(down["iout"] >= 0):
            raise measure.MeasureError(f"a pump current has the wrong sign at trim {trim}")
        core = (vctrl >= NARROW[0] - 1e-9) & (vctrl <= NARROW[1] + 1e-9)
        narrow.append(measure.mismatch_pct(up["iout"][core], down["iout"][core]))
        wide.append(measure.mismatch_pct(up["iout"], down["iout"]))
        for side in (up, down):
            fb_error = max(fb_error, float(np.max(np.abs(side["fb"] - side["time"]))))
        for point, iup, idn in zip(vctrl, up["iout"], down["iout"]):
            share = measure.mismatch_pct([iup], [idn])
            rows.append(f"{trim},{point:.2f},{iup * 1e6:.4f},{-idn * 1e6:.4f},{share:.4f}")
        if not sample:
            middle = np.nonzero(np.isclose(vctrl, 0.85))[0]
            if middle.size != 1:
                raise measure.MeasureError("the sweep misses 0.85 V")
            icp[trim] = (up["iout"][middle[0]] - down["iout"][middle[0]]) / 2
    figures["mismatch_pct"] = max(narrow)
    if sample:
        return figures, icp, rows
    figures["mismatch_wide_pct"] = max(wide)
    figures["icp_ua"] = icp[3] * 1e6
    figures["icp_min_ua"] = icp[0] * 1e6
    figures["icp_max_ua"] = icp[7] * 1e6
    figures["fb_error_mv"] = fb_error * 1e3
    if not levels:
        return figures, icp, rows
    missing = [(trim, v) for trim in TRIMS for v in PULSE_VCTRL if (trim, v) not in off]
    if missing:
        raise measure.MeasureError(f"no off point at trim {missing[0][0]}, {missing[0][1]} V")
    figures["up_off_na"] = max(abs(point["up_off"]) for point in off.values()) * 1e9
    figures["dn_off_na"] = max(abs(point["dn_off"]) for point in off.values()) * 1e9
    margins = []
    for point in off.values():
        margins.append(abs(point["vth_p"]) - (vdd - point["vpoff"]))
        margins.append(point["vth_n"] - point["vnoff"])
    figures["off_margin_mv"] = min(margins) * 1e3
    figures["power_mw"] = -off[(3, 0.85)]["supply"] * vdd * 1e3
    return figures, icp, rows


def overdrives(off, vdd, trim):
    point = off[(trim, 0.85)]
    vbp = (vdd - point["vbp"]) - abs(point["vth_p"])
    vbn = point["vbn"] - point["vth_n"]
    if vbp <= 0 or vbn <= 0:
        raise measure.MeasureError(f"bias overdrive is not positive at trim {trim}")
    return vbp, vbn


def pulse_point(data, vdd, overdrive):
    time, running = data["time"], data["charge"] * CHARGE_FARADS
    result = {}
    (up_start, up_stop), (dn_start, dn_stop), (both_start, both_stop) = (
        window(UP_PERIOD), window(DOWN_PERIOD), window(BOTH_PERIOD))
    result["q_up"] = charge(time, running, up_start, up_stop)
    result["q_dn"] = charge(time, running, dn_start, dn_stop)
    result["q_net"] = charge(time, running, both_start, both_stop)
    result["q_net_before"] = charge(time, running, *window(BOTH_PERIOD - 1))
    if result["q_up"] <= 0 or result["q_dn"] >= 0:
        raise measure.MeasureError("pulse charge has the wrong sign")
    result["charge_mismatch"] = measure.mismatch_pct([result["q_up"]], [result["q_dn"]])
    result["ripple"] = abs(fundamental(time, running, both_start, PERIOD) * filter_impedance(1 / PERIOD))

    up_edge, dn_edge, both_edge = up_start + LEAD, dn_start + LEAD, both_start + LEAD
    result["up_feedthrough"] = edge_excursion(time, running, up_edge, 1e-9, -1)
    result["dn_feedthrough"] = edge_excursion(time, running, dn_edge, 1e-9, +1)
    low = edge_excursion(time, running, both_edge, 3e-9, -1)
    high = edge_excursion(time, running, both_edge, 3e-9, +1)
    result["doublet"] = low if abs(low) > abs(high) else high
    half = vdd / 2
    result["up_on_delay"] = settle_delay(time, data["up"], data["gp"], half, up_start, up_stop)
    result["dn_on_delay"] = settle_delay(time, data["dn"], data["gn"], half, dn_start, dn_stop)
    rises = measure.crossings(time, data["up"], half, +1)
    falls = measure.crossings(time, data["up"], half, -1)
    result["width"] = float(falls[0] - rises[0])
    result["vbp_dip"] = bias_dip(time, data["vbp"], up_start, up_edge, up_stop) / overdrive[0] * 100
    result["vbn_dip"] = bias_dip(time, data["vbn"], dn_start, dn_edge, dn_stop) / overdrive[1] * 100
    return result


def pulse_figures(folder, off, vdd):
    points = {}
    for trim, vctrl in PULSE_POINTS:
        data = spice.table(Path(folder) / f"pulses_{trim}_{vctrl:g}.txt", PULSE_COLUMNS)
        points[(trim, vctrl)] = pulse_point(data, vdd, overdrives(off, vdd, trim))
    return points


def powerup_figures(folder, icp):
    data = spice.table(Path(folder) / "powerup.txt", ["iout", "ctl"])
    time, balance = measure.period_mean(data["time"], data["iout"], PERIOD)
    if time[-1] < CAL_FALL + 2e-6:
        raise measure.MeasureError("the power-up run stops too early")
    before = float(np.interp(CAL_FALL - 10e-9, time, balance))
    after = (time >= CAL_FALL) & (time <= time[-1])
    return {
        "replica_settle_us": settle_time(time, balance, icp, SETTLE_SHARE, time[-1]) * 1e6,
        "cal_step_pct": float(np.max(np.abs(balance[after] - before))) / icp * 100,
        "balance_pct": abs(float(balance[-1])) / icp * 100,
    }


def pulse_summary(points, folder):
    """The pulse runs' figures over every point, and their table in pump_net_charge.csv."""
    figures = {}
    figures["charge_mismatch_pct"] = max(point["charge_mismatch"] for point in points.values())
    figures["vbp_dip_pct"] = max(point["vbp_dip"] for point in points.values())
    figures["vbn_dip_pct"] = max(point["vbn_dip"] for point in points.values())
    figures["up_feedthrough_fc"] = min(point["up_feedthrough"] for point in points.values()) * 1e15
    figures["dn_feedthrough_fc"] = max(point["dn_feedthrough"] for point in points.values()) * 1e15
    figures["doublet_fc"] = max((point["doublet"] for point in points.values()), key=abs) * 1e15
    figures["up_on_delay_ps"] = max(point["up_on_delay"] for point in points.values()) * 1e12
    figures["dn_on_delay_ps"] = max(point["dn_on_delay"] for point in points.values()) * 1e12
    figures["ripple_mv"] = max(point["ripple"] for point in points.values()) * 1e3
    figures["ripple_trim3_mv"] = max(points[(3, v)]["ripple"] for v in PULSE_VCTRL) * 1e3
    figures["pulse_width_ns"] = points[(3, 0.85)]["width"] * 1e9
    for vctrl in PULSE_VCTRL:
        figures[f"net_charge_fc_{vctrl:g}".replace(".", "p")] = points[(3, vctrl)]["q_net"] * 1e15

    table = ["trim,vctrl_v,q_up_fc,q_dn_fc,q_net_fc,q_net_before_fc,charge_mismatch_pct,ripple_mv,"
             "up_on_delay_ps,dn_on_delay_ps,vbp_dip_pct,vbn_dip_pct"]
    for (trim, vctrl), point in sorted(points.items()):
        table.append(f"{trim},{vctrl:.2f},{point['q_up'] * 1e15:.3f},{point['q_dn'] * 1e15:.3f},"
                     f"{point['q_net'] * 1e15:.3f},{point['q_net_before'] * 1e15:.3f},"
                     f"{point['charge_mismatch']:.3f},{point['ripple'] * 1e3:.3f},"
                     f"{point['up_on_delay'] * 1e12:.1f},{point['dn_on_delay'] * 1e12:.1f},"
                     f"{point['vbp_dip']:.3f},{point['vbn_dip']:.3f}")
    (Path(folder) / "pump_net_charge.csv").write_text("\n".join(table) + "\n")
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="Charge pump bench at the corner that signoff gives.",
                                     allow_abbrev=False)
    parser.add_argument("--mismatch-only", action="store_true",
                        help="only the DC sweeps and the power-up run, which give mismatch_pct")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    header, netlist, folder = spice.corner()
    if not os.environ.get("SIGNOFF_VDD"):
        raise spice.SimulationError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    scale = spice.step_scale()
    levels = not options.mismatch_only

    log = spice.run(deck_text("pump_dc.sp", header, netlist, sample, levels=levels), folder, "pump_dc")
    currents, off = read_dc(folder, log)
    figures, icp, rows = dc_figures(currents, off, vdd, sample, levels=levels)
    (Path(folder) / "pump_dc.csv").write_text("\n".join(rows) + "\n")

    if not sample:
        deck = deck_text("pump_tran.sp", header, netlist, pulses=not options.mismatch_only, scale=scale)
        spice.run(deck, folder, "pump_tran")
        powerup = powerup_figures(folder, icp[3])

        # The power-up run reads the balance in a transient, which a stalled or unstable replica loop can't fake.
        figures["mismatch_pct"] = max(figures["mismatch_pct"], powerup["balance_pct"])
        figures.update(powerup)
        if not options.mismatch_only:
            figures.update(pulse_summary(pulse_figures(folder, off, vdd), folder))

    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
