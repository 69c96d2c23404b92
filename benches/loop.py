#!/usr/bin/env python3
"""Loop bench at N = 24 from preset codes: the two-run form with the model's step, or the whole loop in one run."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
REFERENCE_HZ = 25e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 8                      # N = 24
DIVIDE = 16 + RATIO
TRIM = 3                       # 17.5 uA
TARGET_HZ = REFERENCE_HZ * DIVIDE
PRESET_V = 0.85
CURVE_V = [0.4, 0.625, 0.85, 1.075, 1.3]
CLOSE_V = 0.01                 # lock point bracket, either side of the curve's guess
START_ERROR = 5e-9             # divider late at the first compared edge of the settling run
CHECK_ERROR = 1e-9             # divider late at the first compared edge of the check
SETTLE = 3e-6
WINDOW = 10                    # reference cycles judged at the end
CHECK_CYCLES = 10.25

# open-loop start of the check, and the ring points measured over the same stretch
HOLD = 60e-9
RING_SETTLE = 20e-9
RING_CYCLES = 18
SHORT = (20e-9, 45e-9)
LONG = (HOLD + 20e-9, HOLD + 20e-9 + CHECK_CYCLES * PERIOD)
ENABLE = 60e-9                 # PFD enable of the settling run

# blocks of the top level with a supply meter each in the check, by instance
METERED = {"bias": "xbias", "pfd": "xpfd", "pump": "xpump", "filter": "xfilter", "vco": "xvco",
           "divider": "xdivider", "window": "xwindow", "outbuf": "xoutbuf"}


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_params(prefix, value, width):
    return {f"{prefix}{bit}": level for bit, level in zip(reversed(range(width)), bits(value, width))}


def deck(name, header, netlist, top=False, **values):
    """A deck of this folder with some .param defaults replaced, behind the corner's preamble."""
    title, _, body = (BENCHES / f"{name}.sp").read_text().partition("\n")
    for key, value in values.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*?\s){key}=\S+", lambda found: f"{found.group(1)}{key}={value}", body)
        if count != 1:
            raise spice.SimulationError(f"{name}.sp has no .param {key}")
    return spice.preamble(title.lstrip("* "), header, netlist, top) + body


class Ring:
    """Ring frequencies at (band, vctrl) over a window, each point measured once."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.vdd = spice.supply_voltage(header)
        self.known = {}

    def __call__(self, band, volts, window=SHORT):
        return self.points(band, [volts], window)[0]

    def points(self, band, voltages, window=SHORT):
        wanted = [round(volts, 4) for volts in voltages]
        new = list(dict.fromkeys(volts for volts in wanted if (band, volts, window) not in self.known))
        if new:
            self.run(band, new, window)
        return [self.known[(band, volts, window)] for volts in wanted]

    def run(self, band, voltages, window):
        # The points of one call share an ngspice run, because parsing the deck costs nearly as much as a short
        # point. Each tran still starts from its own operating point with the ring split, but a later one can
        # reach it by another gmin path than a fresh run, which moved a point by about 1 ppm at tt.
        name = "_".join(["ring", str(band)] + [f"{volts:.4f}" for volts in voltages[::max(1, len(voltages) - 1)]]
                        + [f"{window[1] * 1e9:.0f}"])
        text = deck("loop_oscillator", self.header, self.netlist, vtune=f"{voltages[0]:.4f}", stop=f"{window[1]:.4g}",
                    **code_params("band", band, 4), **code_params("ratio", RATIO, 4))
        marker = "* further points at this band\n"
        further = "".join(f"alter vtune = {volts:.4f}\ntran $&step $&stop\nwrdata oscillator_{index}.txt v(vco_out)\n"
                          for index, volts in enumerate(voltages[1:], 1))
        if text.count(marker) != 1:
            raise spice.SimulationError("loop_oscillator.sp has no line for further points")
        text = text.replace(marker, marker + further)
        for old in self.folder.glob("oscillator_*.txt"):
            old.unlink()
        spice.run(text, self.folder, name)

        for index, volts in enumerate(voltages):
            data = spice.table(self.folder / f"oscillator_{index}.txt", ["out"])
            if data["time"][-1] < window[1] * (1 - 1e-6):
                raise spice.SimulationError(f"{name}: the run at {volts:.4f} V stopped at {data['time'][-1]:.4g} s")
            edges = measure.crossings(data["time"], data["out"], self.vdd / 2)
            edges = edges[(edges >= window[0]) & (edges <= window[1])]
            if edges.size < 4:
                raise spice.SimulationError(f"{name}: the ring gave {edges.size} edges at {volts:.4f} V in its window")
            self.known[(band, volts, window)] = measure.frequency(edges)


def lock_point(ring, band):
    """Oscillator table and its own lock point for the settling run, and the lock vctrl of the ring as it runs
    over the check's ten cycles."""
    curve = np.array(ring.points(band, CURVE_V))
    if np.any(np.diff(curve) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl: {curve}")
    if not curve[0] < TARGET_HZ < curve[-1]:
        raise spice.SimulationError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz within 0.4 to 1.3 V")

    # two close points, and the table with them in place of the curve point nearest the lock point
    guess = float(np.interp(TARGET_HZ, curve, CURVE_V))
    close = [round(guess - CLOSE_V, 4), round(guess + CLOSE_V, 4)]
    near = np.array(ring.points(band, close))
    nearest = int(np.argmin(np.abs(np.array(CURVE_V) - guess)))
    volts = np.array([v for index, v in enumerate(CURVE_V) if index != nearest] + close)
    hertz = np.array([f for index, f in enumerate(curve) if index != nearest] + list(near))
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(hertz) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl across its table: {hertz}")
    table_vctrl = float(np.interp(TARGET_HZ, hertz, volts))

    # The ring runs a little faster once its bank plates have settled, so the check's start comes from one
    # point measured over the check's own stretch, moved along the close points' slope.
    slope = (near[1] - near[0]) / (close[1] - close[0])
    late = ring(band, round(table_vctrl, 4), LONG)
    check_vctrl = round(round(table_vctrl, 4) + (TARGET_HZ - late) / slope, 4)
    return table_vctrl, check_vctrl, volts, hertz, (close, near)


def cycles_after(wave, vdd, start):
    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["div"], vdd / 2)
    reference = reference[reference > start]
    return reference, divided, measure.phase_errors(reference, divided)


def ring_counts(ring, divided, start):
    """Ring edges in each divider period that begins at or after start."""
    ring, divided = np.asarray(ring, dtype=float), np.asarray(divided, dtype=float)
    if ring.size == 0 or divided.size < 2:
        raise measure.MeasureError("no ring edges or fewer than two divider edges")
    return [int(np.count_nonzero((ring >= early) & (ring < late)))
            for early, late in zip(divided[:-1], divided[1:]) if early >= start]


def corrects(step, first_error):
    """1 when vctrl moved the way that cancels the first phase error (up for a late divider), else 0."""
    if not (np.isfinite(step) and np.isfinite(first_error)):
        raise measure.MeasureError("step or error is not finite")
    return int(np.sign(step) == np.sign(first_error) != 0)


def step_error_pct(model, measured, step):
    """Largest per-cycle difference between two phase-error sequences, as a share of the step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.ndim != 1 or model.size < 2:
        raise measure.MeasureError("the model and the run must give the same number of cycles, two or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))) or not np.isfinite(step) or step == 0:
        raise measure.MeasureError("phase errors or step are not finite and non-zero")
    return float(np.max(np.abs(model - measured)) / abs(step) * 100)


def supply_power(wave, vdd, start):
    window = wave["time"] >= start
    charge = -np.trapezoid(wave["supply"][window], wave["time"][window])
    return charge / (wave["time"][-1] - start) * vdd


def block_power(wave, vdd, start):
    """Mean power of each metered block from start to the end, from the current into its supply port."""
    window = wave["time"] >= start
    span = wave["time"][-1] - start
    return {block: np.trapezoid(wave[f"supply_{block}"][window], wave["time"][window]) / span * vdd
            for block in METERED}


def metered_top(text):
    """The top-level subcircuit as osscpclk_metered, with each block's vdd on a port of its own."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt osscpclk ")]
    end = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(start) != 1 or not end:
        raise spice.SimulationError("the top level holds no single osscpclk subcircuit")
    body = lines[start[0]:end[-1] + 1]

    # port list, with its continuation lines
    header = 1
    while header < len(body) and body[header].startswith("+"):
        header += 1
    ports = " ".join([body[0]] + [line[1:] for line in body[1:header]]).split()[2:]
    if ports.count("vdd") != 1:
        raise spice.SimulationError("the top level has no single vdd port")
    ports[ports.index("vdd"):ports.index("vdd") + 1] = [f"vdd_{block}" for block in METERED]

    result = [".subckt osscpclk_metered " + " ".join(ports)]
    seen = set()
    for line in body[header:]:
        fields = line.split()
        if fields and fields[0].lower() in METERED.values():
            block = next(name for name, instance in METERED.items() if instance == fields[0].lower())
            if fields.count("vdd") != 1:
                raise spice.SimulationError(f"{fields[0]} has no single vdd node")
            fields[fields.index("vdd")] = f"vdd_{block}"
            seen.add(block)
            line = " ".join(fields)
        elif "vdd" in fields:
            raise spice.SimulationError(f"vdd reaches an unmetered line of the top level: {line}")
        result.append(line)
    missing = set(METERED) - seen
    if missing:
        raise spice.SimulationError(f"no instance of {', '.join(sorted(missing))} in the top level")
    return "\n".join(result) + "\n"


def save_cycles(folder, wave, reference, errors, start):
    np.savetxt(folder / "loop_cycles.csv", np.column_stack([reference - start, errors,
               np.interp(reference, wave["time"], wave["vctrl"])]), delimiter=",",
               header="time_s,phase_error_s,vctrl_v", comments="")


def settling_run(header, netlist, folder, vctrl, volts, hertz):
    """Transistor bias, PFD, pump, filter and window around the fitted oscillator and divider, from a 5 ns error."""
    first = ENABLE + 10e-9
    # divider phase in cycles, so that its first edge after the enable lags the reference by the start error
    phase = 0.25 - (first + START_ERROR) * TARGET_HZ / DIVIDE
    table = {f"v{index + 1}": f"{v:.4f}" for index, v in enumerate(volts)}
    table |= {f"f{index + 1}": f"{f:.6e}" for index, f in enumerate(hertz)}
    text = deck("loop_settle", header, netlist, vstart=f"{vctrl:.4f}", phase0=f"{phase:.6f}",
                refdelay=f"{first % PERIOD - 150e-12:.4g}", enable=f"{ENABLE:.4g}", stop=f"{ENABLE + SETTLE:.4g}",
                divide=DIVIDE, **code_params("trim", TRIM, 3), **table)
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(text, folder, "settle")
    return spice.table(folder / "settle.txt", ["ref", "div", "vctrl", "phase", "supply"])


def check_run(header, netlist, folder, band, vctrl, lead, cycles, name):
    """Every block on transistors from the top level: the ring runs open loop, then the reference is placed
    lead ahead of a divider edge and the loop closes for the given number of reference cycles."""
    text = deck("loop_check", header, netlist, top=True, vstart=f"{vctrl:.4f}", lead=f"{lead:.4g}",
                hold=f"{HOLD:.4g}", settle=f"{RING_SETTLE:.4g}", ringcycles=RING_CYCLES, divide=DIVIDE,
                cycles=cycles, **code_params("band", band, 4), **code_params("ratio", RATIO, 4),
                **code_params("trim", TRIM, 3))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "osscpclk_metered.spice").write_text(metered_top((BENCHES.parent / "cells" / "osscpclk.spice").read_text()))
    title, _, body = text.partition("\n")
    log = spice.run(f'{title}\n.include "osscpclk_metered.spice"\n{body}', folder, name)
    found = re.search(r"(?m)^compared_edge_s\s*=\s*(\S+)", log)
    if not found:
        raise spice.SimulationError(f"{name}: the deck placed no compared edge")
    wave = spice.table(folder / "check.txt", ["ref", "div", "clk_out", "vco", "vctrl", "supply"]
                       + [f"supply_{block}" for block in METERED])
    return wave, float(found.group(1))


def corner_temperature(header):
    found = re.search(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise spice.SimulationError(f"{header} sets no temperature")
    return float(found.group(1))


def top_level_c2(settle_c2, settle_deck, top_level, oscillator_c):
    """C2 of the top level's vctrl node from the settling run's: its own wires and stand-ins out, the top
    level's wires and the oscillator's measured input in."""
    from model import blocks

    settle_cells, settle_wires = blocks.node_loads(settle_deck, top=None)
    cells, wires = blocks.node_loads(top_level)
    if set(settle_cells) - set(cells) or sorted(set(cells) - set(settle_cells)) != ["vco"]:
        raise measure.MeasureError(f"the top level puts {sorted(cells)} on vctrl against the settling run's "
                                   f"{sorted(settle_cells)}, and only the oscillator's input is measured here")
    if not (np.isfinite(oscillator_c) and oscillator_c > 0 and np.isfinite(settle_c2) and settle_c2 > settle_wires):
        raise measure.MeasureError(f"capacitances on vctrl {settle_c2}, {oscillator_c} must be positive")
    return float(settle_c2 - settle_wires + wires + oscillator_c)


def model_step(header, netlist, folder, band, volts, hertz, vctrl, errors, top=False):
    """The loop model at this corner from the same start, with its pump and filter measured here. C2 is the
    settling run's vctrl node, or with top set the top level's, whose oscillator input is measured too."""
    from model import blocks
    from model.loop import step_response

    vdd = spice.supply_voltage(header)
    corner = blocks.Corner(header, netlist, folder / "model", vdd, workers=1)
    settle = (BENCHES / "loop_settle.sp").read_text()
    fields = blocks.step_blocks(corner, settle)
    temperature = corner_temperature(header)
    node = "the settling run's vctrl node"
    if top:
        vref = fields["vref_v"]
        _, oscillator_c = blocks.oscillator_points(corner, [(band, temperature, vref)], vref, probe=temperature)
        fields["c2_f"] = top_level_c2(fields["c2_f"], settle, blocks.TOP_LEVEL.read_text(), oscillator_c)
        node = "the top level's vctrl node"
    name = os.environ.get("SIGNOFF_CORNER", Path(header).stem)
    parameters = blocks.step_parameters(fields, band, temperature, list(volts), list(hertz), name,
                                        f"loop bench: pump, filter and PFD benches, C2 of {node}, oscillator fit")
    return step_response(parameters, band, TRIM, RATIO, vctrl, float(errors[0]), len(errors)), parameters.c2_f


def settle_and_model(header, netlist, folder, band, vctrl, volts, hertz):
    """Settling run from the 5 ns error, then the model from the same start; returns the figures to print."""
    vdd = spice.supply_voltage(header)
    wave = settling_run(header, netlist, folder / "settle", vctrl, volts, hertz)
    reference, divided, errors = cycles_after(wave, vdd, ENABLE)
    window = divided[divided >= reference[-WINDOW] - PERIOD / 2]
    save_cycles(folder, wave, reference, errors, ENABLE)
    figures = [("start_error_ns", f"{errors[0] * 1e9:.3f}"),
               ("lock_error_ps", f"{measure.lock_error(reference, divided, WINDOW) * 1e12:.2f}"),
               ("freq_error_ppm", f"{abs(measure.frequency_error_ppm(window, REFERENCE_HZ)):.1f}"),
               ("settled_vctrl_v", f"{np.interp(reference[-1], wave['time'], wave['vctrl']):.4f}")]

    predicted, c2 = model_step(header, netlist, folder, band, volts, hertz, vctrl, errors)
    np.savetxt(folder / "model_cycles.csv", np.column_stack([reference - ENABLE, errors, predicted]), delimiter=",",
               header="time_s,phase_error_s,model_phase_error_s", comments="")
    figures.append(("step_error_pct", f"{step_error_pct(predicted, errors, errors[0]):.2f}"))
    figures.append(("step_c2_pf", f"{c2 * 1e12:.3f}"))
    return figures


def settle_and_check(header, netlist, folder, band, vctrl, check_vctrl, volts, hertz):
    """The settling run (with the model after it) and the ten-cycle check from the lock point with the divider
    1 ns late, as two workers at once."""
    # They share nothing past the ring points, so each gets its own ngspice process and folder.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle_and_model, header, netlist, folder, band, vctrl, volts, hertz)
        checking = pool.submit(check_run, header, netlist, folder / "check", band, check_vctrl, CHECK_ERROR,
                               CHECK_CYCLES, "check")
        figures = settling.result()
        wave, compared = checking.result()
    return figures, wave, compared


def open_loop(wave, edges, check_vctrl, close, near):
    """Ring offset against the oscillator deck and vctrl drift over the open-loop start of a top-level run."""
    # The open-loop start runs the ring in the whole loop as the oscillator deck ran it over the same stretch,
    # so the two agree unless supply, bias, vctrl loading or the ring's loads differ between them.
    opened = edges[(edges >= SHORT[0]) & (edges <= SHORT[1])]
    alone = np.interp(check_vctrl, close, near)
    drift = np.interp(HOLD, wave["time"], wave["vctrl"]) - check_vctrl
    return [("check_ring_offset_ppm", f"{measure.frequency_error_ppm(opened, alone):.0f}"),
            ("check_open_vctrl_drift_mv", f"{drift * 1e3:.2f}")]


def first_correction(wave, first_edge, first_error):
    """vctrl's step across the first compared reference edge, and whether it cancels the first error."""
    # The step is read once the charge has shared over C1 and C2.
    step = (np.interp(first_edge + 30e-9, wave["time"], wave["vctrl"])
            - np.interp(first_edge - 2e-9, wave["time"], wave["vctrl"]))
    return [("check_vctrl_step_mv", f"{step * 1e3:.3f}"), ("check_correction", f"{corrects(step, first_error)}")]


def power_figures(wave, vdd, start):
    figures = [("power_mw", f"{supply_power(wave, vdd, start) * 1e3:.3f}")]
    blocks = block_power(wave, vdd, start)
    return figures + [(f"power_{block}_mw", f"{power * 1e3:.3f}") for block, power in blocks.items()]


def whole_figures(wave, vdd, compared, check_vctrl, close, near):
    """Figures of the whole transistor loop from the divider's first compared edge: lock over the last ten
    reference cycles, ring counts over the last ten divider periods, the first correction, and supply power
    in lock. Returns them with the phase error at each reference edge."""
    reference, divided, errors = cycles_after(wave, vdd, compared - PERIOD / 2)
    if reference.size <= WINDOW:
        raise measure.MeasureError(f"only {reference.size} reference edges after the compared edge")
    locked = reference[-WINDOW]
    edges = measure.crossings(wave["time"], wave["vco"], vdd / 2)
    output = measure.crossings(wave["time"], wave["clk_out"], vdd / 2)
    counts = ring_counts(edges, divided, reference[0] - PERIOD / 2)[-WINDOW:]
    if len(counts) < WINDOW:
        raise measure.MeasureError(f"only {len(counts)} divider periods after the compared edge")

    figures = [("start_error_ns", f"{errors[0] * 1e9:.3f}"),
               ("lock_error_ps", f"{measure.lock_error(reference, divided, WINDOW) * 1e12:.2f}"),
               ("freq_error_ppm", f"{abs(measure.frequency_error_ppm(output[output >= locked], TARGET_HZ)):.1f}"),
               ("settled_vctrl_v", f"{np.interp(reference[-1], wave['time'], wave['vctrl']):.4f}")]
    figures += open_loop(wave, edges, check_vctrl, close, near)
    figures.append(("check_count_errors", f"{sum(count != DIVIDE for count in counts)}"))
    figures += first_correction(wave, reference[0], errors[0])
    return figures + power_figures(wave, vdd, locked), reference, errors


def whole_loop(header, netlist, folder, band, vctrl, check_vctrl, volts, hertz, close, near):
    """Every block on transistors in one run from the check's lock point with the divider 5 ns late, then the
    model from the same phase error at its own lock point."""
    vdd = spice.supply_voltage(header)
    wave, compared = check_run(header, netlist, folder, band, check_vctrl, START_ERROR, SETTLE / PERIOD, "whole")
    figures, reference, errors = whole_figures(wave, vdd, compared, check_vctrl, close, near)
    save_cycles(folder, wave, reference, errors, reference[0])
    for name, text in figures:
        print(f"{name} = {text}", flush=True)

    # The model's oscillator is the short points' table, which gives the target at vctrl, while the ring of the
    # whole run gives it at check_vctrl. Both therefore start at the target frequency with the same error.
    predicted, c2 = model_step(header, netlist, folder, band, volts, hertz, vctrl, errors, top=True)
    np.savetxt(folder / "model_cycles.csv", np.column_stack([reference - reference[0], errors, predicted]),
               delimiter=",", header="time_s,phase_error_s,model_phase_error_s", comments="")
    print(f"step_error_pct = {step_error_pct(predicted, errors, errors[0]):.2f}")
    print(f"step_c2_pf = {c2 * 1e12:.3f}")


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    ring = Ring(header, netlist, folder)

    band = measure.controller_band(lambda code: ring(code, PRESET_V), TARGET_HZ)
    vctrl, check_vctrl, volts, hertz, (close, near) = lock_point(ring, band)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"check_vctrl_v = {check_vctrl:.4f}")

    if os.environ.get("OSSCPCLK_LOOP", "") == "whole":
        whole_loop(header, netlist, folder, band, vctrl, check_vctrl, volts, hertz, close, near)
        return

    figures, wave, compared = settle_and_check(header, netlist, folder, band, vctrl, check_vctrl, volts, hertz)
    for name, text in figures:
        print(f"{name} = {text}")

    # ten-cycle check
    edges = measure.crossings(wave["time"], wave["vco"], vdd / 2)
    reference, divided, errors = cycles_after(wave, vdd, compared - PERIOD / 2)
    counts = ring_counts(edges, divided, reference[0] - PERIOD / 2)
    if len(counts) < WINDOW:
        raise spice.SimulationError(f"only {len(counts)} divider periods in the transistor check")
    check = open_loop(wave, edges, check_vctrl, close, near)
    check += [("check_start_error_ns", f"{errors[0] * 1e9:.3f}"), ("check_end_error_ps", f"{errors[-1] * 1e12:.1f}"),
              ("check_count_errors", f"{sum(count != DIVIDE for count in counts)}")]
    check += first_correction(wave, reference[0], errors[0])
    for name, text in check + power_figures(wave, vdd, reference[0]):
        print(f"{name} = {text}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
