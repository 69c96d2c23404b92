#!/usr/bin/env python3
"""Reference spur and static phase error of the pump in lock, with the replica loop closed and opened."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

REFERENCE_HZ = 25e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 8                      # N = 24
TARGET_HZ = REFERENCE_HZ * (16 + RATIO)
TRIM = 3                       # 17.5 uA
PRESET_V = 0.85

# oscillator staircases: the ring starts at the pd release, then each step holds one band or vctrl
RING_RELEASE = 3e-9
RING_START = 45e-9             # margin for the ring and its header mirror to settle after the pd release
BAND_SETTLE = 1.5e-9
BAND_COUNT = 4e-9
TUNE_SETTLE = 8e-9
TUNE_COUNT = 6e-9
TUNE_POINTS = (-0.08, -0.02, 0.02, 0.08)
RING_STEP = 30e-12

# pump runs: clocks start after the PFD enable
ENABLE = 10e-9
FIRST_EDGE = 20e-9
EDGE = 100e-12
WARM_CYCLES = 24
WARM_STEP = 500e-12
CLOSED_SETTLE = 3              # from the warm start
OPEN_SETTLE = 4                # the bias reservoirs, with no replica loop
STEP_OFFSET = 200e-12
REFINE = 3                     # cycles at the first zero before the correction
RELEASE = 2                    # cycles for the free filter and the pump to settle after the hold opens
WINDOW = 2
PUMP_STEP = 200e-12

HOLD_PORT = "ctl_hold"
FILTER_C1 = "nc1"


def largest_step(step):
    """A run's largest time step times the benches' step scale."""
    return step * spice.step_scale()


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def staircase(steps):
    """PWL text holding each level for its time, with 0.5 ns ramps between them."""
    points = [(0.0, steps[0][0])]
    time = 0.0
    for (level, hold), (previous, _) in zip(steps, [steps[0]] + steps[:-1]):
        if level != previous:
            points += [(time, previous), (time + 0.5e-9, level)]
        time += hold
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")", time


def compose(name, header, netlist, control="", **values):
    """A deck of this folder behind the corner's preamble, with some .param defaults replaced and control added."""
    title, _, body = (BENCHES / f"{name}.sp").read_text().partition("\n")
    for key, value in values.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*?\s){key}=\S+", rf"\g<1>{key}={value}", body)
        if count != 1:
            raise spice.SimulationError(f"{name}.sp has no .param {key}")
    if control:
        body = body.rstrip()
        if not body.endswith(".end"):
            raise spice.SimulationError(f"{name}.sp does not end with .end")
        body = body[:-4] + control + "\n.end\n"
    return spice.preamble(title.lstrip("* "), header, netlist, top=False) + body


# Oscillator

def oscillator_steps(header, netlist, folder, name, points, settle, count):
    """Ring frequency at each (band, vctrl), one after the other in one run, counted over the end of each step.

    Also gives the capacitance of the oscillator's vctrl input at 25 MHz, at the first vctrl.
    """
    vdd = spice.supply_voltage(header)
    holds = [RING_START + settle + count] + [settle + count] * (len(points) - 1)
    tune, stop = staircase([(volts, hold) for (_, volts), hold in zip(points, holds)])
    sources = [f"vtune vctrl 0 dc {points[0][1]} ac 1 {tune}",
               f"vpd_src pd_src 0 pwl(0 0 1n 0 1.1n {vdd:g} {RING_RELEASE - 0.1e-9:.4g} {vdd:g} {RING_RELEASE:.4g} 0)"]
    for index, bit in enumerate((3, 2, 1, 0)):
        levels, _ = staircase([(vdd * bits(band, 4)[index], hold) for (band, _), hold in zip(points, holds)])
        sources.append(f"vband{bit}_src band{bit}_src 0 {levels}")
    (folder / "ring_steps.spice").write_text("\n".join(sources) + "\n")
    (folder / f"{name}_steps.spice").write_text("\n".join(sources) + "\n")
    ratio = {f"ratio{bit}": level for bit, level in zip((3, 2, 1, 0), bits(RATIO, 4))}
    deck = compose("spur_ring", header, netlist, stop=f"{stop:.6g}", step=f"{largest_step(RING_STEP):.6g}", **ratio)
    log = spice.run(deck, folder, name)
    operating_point(log, name)

    data = spice.table(folder / "ring.txt", ["out"])
    edges = measure.crossings(data["time"], data["out"], vdd / 2)
    frequencies = []
    for end in np.cumsum(holds):
        inside = edges[(edges > end - count) & (edges <= end)]
        # A step with under two edges runs slower than 1/count, far below 600 MHz, and is marked unknown.
        frequencies.append(measure.frequency(inside) if inside.size >= 2 else np.nan)
    found = re.search(r"input_capacitance = (\S+)", log)
    if not found or not 0 < float(found.group(1)) < 1e-12:
        raise spice.SimulationError(f"{name}: no input capacitance of the oscillator: {found and found.group(1)}")
    return np.array(frequencies), float(found.group(1))


def search_band(table):
    """The band that the controller's search keeps at the preset."""
    try:
        return measure.controller_band(lambda band: table[band], TARGET_HZ)
    except measure.MeasureError as error:
        raise spice.SimulationError(f"{error}: {table / 1e6}") from None


def lock_point(header, netlist, folder):
    """Band, lock vctrl and gain at 600 MHz, from the oscillator as transistors.

    Four vctrl steps around the preset bracket 600 MHz. The gain is the slope of the bracketing pair, which
    is one of the close pair around the preset wherever the lock point lies within 20 mV of it.
    """
    table, input_capacitance = oscillator_steps(header, netlist, folder, "bands",
                                                [(band, PRESET_V) for band in range(16)], BAND_SETTLE, BAND_COUNT)
    band = search_band(table)
    volts = [PRESET_V + step for step in TUNE_POINTS]
    hertz, _ = oscillator_steps(header, netlist, folder, "tune", [(band, level) for level in volts], TUNE_SETTLE,
                                TUNE_COUNT)
    if np.any(np.isnan(hertz)) or np.any(np.diff(hertz) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl over {volts}: {hertz / 1e6} MHz")
    above = np.nonzero(hertz > TARGET_HZ)[0]
    if above.size == 0 or above[0] == 0:
        raise spice.SimulationError(f"band {band} does not reach 600 MHz within {volts[0]} to {volts[-1]} V: {hertz / 1e6}")
    upper = above[0]
    gain = (hertz[upper] - hertz[upper - 1]) / (volts[upper] - volts[upper - 1])
    vctrl = volts[upper - 1] + (TARGET_HZ - hertz[upper - 1]) / gain
    return band, vctrl, gain, table, input_capacitance


# Pump

def open_pump(netlist):
    """The pump's text with the op-amp output cut from the V_BiasP generator's gate, which a new last port drives.

    Also gives the op-amp's output node.
    """
    cells = spice.subcircuits(Path(netlist).read_text())
    if "chargepump" not in cells:
        raise spice.SimulationError(f"{netlist} holds no chargepump")
    lines = re.sub(r"\n\+", " ", cells["chargepump"]).splitlines()

    if any(line.split()[-1].lower().startswith("cp_opamp") for line in lines[1:-1] if line.split()):
        output = cut_generator_gate(cells, lines)
    else:
        output = cut_flat_gates(lines)
    header = lines[0].split()
    lines[0] = " ".join([header[0], "chargepump_open"] + header[2:] + [HOLD_PORT])
    lines[-1] = ".ends chargepump_open"
    return "\n".join(lines) + "\n", output


def cut_generator_gate(cells, lines):
    """In the schematic pump's lines, the V_BiasP generator instance's op-amp output moves to the port."""
    def instance(kind):
        found = []
        for number, line in enumerate(lines):
            names = [field for field in line.split() if "=" not in field]
            if names and names[0].lower().startswith("x") and kind in names[-1].lower():
                found.append((number, names))
        if len(found) != 1:
            raise spice.SimulationError(f"the pump holds {len(found)} {kind} instances, not one")
        return found[0]

    _, opamp = instance("opamp")
    ports = cells[opamp[-1].lower()].split("\n", 1)[0].split()[2:]
    if "out" not in ports or len(ports) != len(opamp) - 2:
        raise spice.SimulationError(f"the op-amp {opamp[-1]} has no port out, or its instance does not match")
    output = opamp[1 + ports.index("out")]
    number, generator = instance("vbiasp")
    if output not in generator[1:-1]:
        raise spice.SimulationError(f"the op-amp output {output} does not reach the V_BiasP generator")
    lines[number] = " ".join(HOLD_PORT if field == output else field for field in lines[number].split())
    return output


def cut_flat_gates(lines):
    """In an extracted pump's lines, which are flat, the gates on the op-amp's output net ctl move to the port."""
    output = "ctl"
    cut = 0
    for number, line in enumerate(lines[1:-1], start=1):
        names = [field for field in line.split() if "=" not in field]
        if len(names) == 6 and names[0].lower().startswith("x") and "fet" in names[-1].lower() and names[2] == output:
            names[2] = HOLD_PORT
            lines[number] = " ".join(names + [field for field in line.split() if "=" in field])
            cut += 1
    if cut == 0:
        raise spice.SimulationError(f"no gate of the extracted pump is on the op-amp output {output}")
    return output


def pump_nodes(netlist):
    """Every node inside the pump instance, by its flattened name."""
    cells = spice.subcircuits(Path(netlist).read_text())
    found = []

    def walk(cell, prefix):
        lines = re.sub(r"\n\+", " ", cells[cell]).splitlines()
        ports = {field for field in lines[0].split()[2:] if "=" not in field}
        nodes = set()
        for line in lines[1:-1]:
            fields = [field.lower() for field in line.split() if "=" not in field]
            if not fields:
                continue
            if fields[0].startswith("x"):
                nodes.update(fields[1:-1])
                if fields[-1] in cells:
                    walk(fields[-1], f"{prefix}.{fields[0]}")
            elif fields[0][0] in "rc":
                nodes.update(fields[1:3])
        found.extend(f"{prefix}.{node}" for node in sorted(nodes - ports - {"0"}))

    walk("chargepump", "xpump")
    return found


def warm_start(header, netlist, folder, vctrl, input_capacitance):
    """Every pump node a quarter period before a reference edge, after WARM_CYCLES of pulsing into the held vctrl.

    The replica loop takes about 15 cycles to settle once the pump pulses, so a cheaper run at the default
    charge tolerance settles it, and the measured run starts from its last state.
    """
    nodes = pump_nodes(netlist)
    vectors = " ".join(f"v({node})" for node in nodes)
    control = "\n".join([".control", f"save {vectors}", "run", "set wr_singlescale", f"wrdata warm.txt {vectors}",
                         "quit", ".endc"])
    deck = pump_deck(header, netlist, folder, "warm", vctrl, input_capacitance, [0.0] * WARM_CYCLES, control,
                     step=WARM_STEP)
    log = spice.run(default_tolerance(deck, "warm"), folder, "warm")
    operating_point(log, "warm")
    data = spice.table(folder / "warm.txt", nodes)
    return {node: float(data[node][-1]) for node in nodes}


def operating_point(log, name):
    # Source stepping is ngspice's last try at an operating point, and it goes on from a failed one
    # with whatever it has.
    if re.search(r"source stepping failed", log, re.I):
        raise spice.SimulationError(f"{name}: no operating point")


def clock_points(offsets, vdd):
    """PWL points of a 25 MHz clock whose rising edge k comes offsets[k] after the reference's.

    An offset may be the name of a control variable, which then stands for each of that cycle's times.
    """
    points = [("0", 0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD
        for moment, level in ((rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)):
            text = f"{moment + offset:.6e}" if isinstance(offset, float) else f"$&{offset}{len(points)}"
            points.append((text, level, moment))
    return points


def clock(name, vdd, offsets):
    points = " ".join(f"{text} {level:g}" for text, level, _ in clock_points(offsets, vdd))
    return f"v{name}_src {name}_src 0 pwl({points})"


def pump_deck(header, netlist, folder, name, vctrl, input_capacitance, offsets, control, step=None,
              opened=None, start=None):
    """The pump deck with its clocks, pump instance and start levels written beside it.

    opened: the op-amp level that drives the V_BiasP gate of the opened pump. start: pump node levels at t = 0.
    """
    vdd = spice.supply_voltage(header)
    pump = "xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal vctrl vdut 0 chargepump"
    lines = [clock("ref", vdd, [0.0] * len(offsets)), clock("div", vdd, offsets)]
    if opened is None:
        lines.append(pump)
    else:
        lines += ["* The replica loop is opened: a bench source holds the V_BiasP gate at the op-amp's closed-loop",
                  "* level with out at the preset, and the op-amp output drives only its integrator.",
                  '.include "chargepump_open.spice"', pump.replace("chargepump", f"{HOLD_PORT} chargepump_open"),
                  f"v{HOLD_PORT} {HOLD_PORT} 0 {opened:.5f}"]
    levels = [f"v({node})={level:.6f}" for node, level in (start or {}).items()]
    lines += [".ic " + " ".join(levels[index:index + 8]) for index in range(0, len(levels), 8)]
    (folder / "pump_sources.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{name}_sources.spice").write_text("\n".join(lines) + "\n")
    return compose("spur_pump", header, netlist, control, vlock=f"{vctrl:.5f}", vco_input=f"{input_capacitance:.4e}",
                   stop=f"{cycle_start(len(offsets)):.6e}", step=f"{largest_step(step or PUMP_STEP):.6g}")


def default_tolerance(deck, name):
    deck, count = re.subn(r"(?m)^(\.options\b.*) chgtol=\S+", r"\1", deck)
    if count != 1:
        raise spice.SimulationError(f"{name}: the deck does not set its charge tolerance once")
    return deck


def cycle_start(cycle):
    """A quarter period before a reference edge, where the pump is quiet."""
    return FIRST_EDGE + (cycle - 0.25) * PERIOD


def lock_case(header, netlist, folder, name, vctrl, input_capacitance, settle, opened=None, probe=None, start=None):
    """One run: the zero-charge offset into the held vctrl, then the filter free at that offset.

    The pump settles at a trial offset of zero and the next two cycles step the offset by STEP_OFFSET. The run
    stops there, places div at the zero that the slope gives, holds it for REFINE cycles so that the pump settles
    at its new pulse widths, and corrects the zero once more by the charge it then still delivers. It then opens
    the hold and goes on for the ripple. With a probe, the op-amp output is first read with the pump idle and out
    at the preset.
    """
    vdd = spice.supply_voltage(header)
    trial = [0.0] * settle + [STEP_OFFSET] * 2
    refined, release = settle + 2, settle + 2 + REFINE
    cycles = release + RELEASE + WINDOW
    stop = cycle_start(cycles)

    def edges(offsets):
        return "alter @vdiv_src[pwl] = [ " + " ".join(f"{text} {level:g}" for text, level, _ in
                                                     clock_points(offsets, vdd)) + " ]"

    def placed(variable, first, last):
        points = clock_points(trial + [variable] * (cycles - len(trial)), vdd)
        return [f"let {text[2:]} = {moment:.6e} + {variable}" for text, _, moment in points
                if text.startswith("$&") and cycle_start(first) <= moment < cycle_start(last) + PERIOD]

    def integral(label, cycle):
        return f"meas tran {label} integ i(vhold) from={cycle_start(cycle):.6e} to={cycle_start(cycle + 1):.6e}"

    control = [".control"]
    if probe:
        control += [f"alter vhold dc = {PRESET_V}", "op", f"let level = v({probe})", 'echo "opamp_level = $&level"',
                    f"alter vhold dc = {vctrl:.5f}"]
    control += [f"save i(vhold) v(vctrl) v(ref) v(div) v(xfilter.{FILTER_C1})", f"stop when time = {cycle_start(refined):.6e}",
                f"stop when time = {cycle_start(release):.6e}", "run",
                integral("previous", settle - 2), integral("base", settle - 1), integral("first", settle),
                integral("second", settle + 1), "let drift = base - previous",
                f"let slope = ((first + second) / 2 - (base + 1.5 * drift)) / {STEP_OFFSET}",
                "let trial = -base / slope", *placed("trial", refined, cycles),
                edges(trial + ["trial"] * (cycles - len(trial))), "resume",
                integral("settling", release - 2), integral("left", release - 1), "let zero = trial - left / slope",
                'echo "null = $&trial $&slope $&zero"', *placed("zero", release, cycles),
                edges(trial + ["trial"] * REFINE + ["zero"] * (cycles - release)),
                "alter rhold resistance = 1e12", "resume", "set wr_singlescale",
                f"wrdata {name}.txt i(vhold) v(vctrl) v(ref) v(div) v(xfilter.{FILTER_C1})", "quit", ".endc"]
    deck = pump_deck(header, netlist, folder, name, vctrl, input_capacitance, trial + [0.0] * (cycles - len(trial)),
                     "\n".join(control), opened=opened, start=start)
    log = spice.run(deck, folder, name)
    operating_point(log, name)
    found = re.search(r"null = (\S+) (\S+) (\S+)", log)
    if not found:
        raise spice.SimulationError(f"{name}: the run did not place the zero-charge offset")
    trial_zero, slope, zero = (float(value) for value in found.groups())
    result = {"zero": zero, "slope": slope}
    if probe:
        found = re.search(r"opamp_level = (\S+)", log)
        if not found:
            raise spice.SimulationError(f"{name}: the op-amp level was not printed")
        result["level"] = float(found.group(1))

    # held part: the charges again from the written current, as a check of what the run used
    data = spice.table(folder / f"{name}.txt", ["current", "vctrl", "ref", "div", "c1"])
    time = data["time"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (data["current"][1:] + data["current"][:-1]) / 2)])
    charges = np.diff(np.interp([cycle_start(cycle) for cycle in range(release + 1)], time, charge))
    base, drift = charges[settle - 1], charges[settle - 1] - charges[settle - 2]
    check = (np.mean(charges[settle:settle + 2]) - (base + 1.5 * drift)) / STEP_OFFSET
    if slope <= 0 or abs(check / slope - 1) > 0.02 or abs(trial_zero + base / check) > 1e-12 \
            or abs(zero - (trial_zero - charges[release - 1] / check)) > 1e-12:
        raise spice.SimulationError(f"{name}: charges {charges} do not give the zero {zero:.4g} s and slope {slope:.4g} A")
    if abs(zero) > 5e-9:
        raise spice.SimulationError(f"{name}: the zero-charge offset {zero * 1e9:.2f} ns is out of reach")
    result["drift"] = charges[release - 1] - charges[release - 2]
    result["left"] = charges[release - 1]

    # free part: the ripple over the last whole periods, and the offset at the PFD inputs
    free = time >= cycle_start(release)
    ripple = measure.fourier_amplitude(time[free], data["vctrl"][free], REFERENCE_HZ, periods=WINDOW, detrend=True)
    reference = measure.crossings(time, data["ref"], vdd / 2)
    divided = measure.crossings(time, data["div"], vdd / 2)
    reference = reference[reference > stop - WINDOW * PERIOD]
    result["ripple"] = ripple
    result["static"] = float(np.mean(measure.phase_errors(reference, divided)))
    # C1 holds the net charge per cycle; vctrl itself settles into its ripple for a few cycles after the hold opens
    ends = [stop - index * PERIOD for index in range(WINDOW, -1, -1)]
    result["c1_drift"] = float(np.mean(np.diff(np.interp(ends, time, data["c1"]))))
    return result


def report(prefix, gain, case):
    print(f"{prefix}spur_dbc = {measure.fm_sideband_dbc(gain, case['ripple'], REFERENCE_HZ):.2f}")
    print(f"{prefix}static_phase_ps = {abs(case['static']) * 1e12:.1f}")
    print(f"{prefix}static_phase_sign = {1 if case['static'] >= 0 else -1}")
    print(f"{prefix}ripple_mv = {case['ripple'] * 1e3:.3f}")
    print(f"{prefix}c1_drift_uv = {case['c1_drift'] * 1e6:.2f}")


def main():
    header, netlist, folder = spice.corner()
    largest_step(PUMP_STEP)
    started = child_cpu()

    band, vctrl, gain, table, input_capacitance = lock_point(header, netlist, folder)
    print(f"band = {band}")
    print(f"band_preset_mhz = {table[band] / 1e6:.1f}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vco_input_ff = {input_capacitance * 1e15:.2f}")
    oscillator_cpu = child_cpu() - started

    # replica loop closed
    open_text, output = open_pump(netlist)
    start = warm_start(header, netlist, folder, vctrl, input_capacitance)
    closed = lock_case(header, netlist, folder, "closed", vctrl, input_capacitance, CLOSED_SETTLE,
                       probe=f"xpump.{output}", start=start)
    print(f"opamp_preset_v = {closed['level']:.4f}")
    print(f"charge_slope_ua = {closed['slope'] * 1e6:.2f}")
    print(f"held_drift_fc = {closed['drift'] * 1e15:.3f}")
    print(f"held_left_fc = {closed['left'] * 1e15:.3f}")
    report("", gain, closed)

    # replica loop opened, the V_BiasP gate held at the op-amp's level with out at the preset
    (folder / "chargepump_open.spice").write_text(
        f"* pump with its op-amp output cut from the V_BiasP gate, made by benches/spur.py from {netlist}\n" + open_text)
    opened = lock_case(header, netlist, folder, "open", vctrl, input_capacitance, OPEN_SETTLE, opened=closed["level"])
    print(f"open_held_drift_fc = {opened['drift'] * 1e15:.3f}")
    print(f"open_held_left_fc = {opened['left'] * 1e15:.3f}")
    report("open_", gain, opened)

    print(f"oscillator_cpu_s = {oscillator_cpu:.1f}")
    print(f"cpu_s = {child_cpu() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        sys.exit(1)
