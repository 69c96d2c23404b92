#!/usr/bin/env python3
"""Divider testbench: count input cycles per output cycle over ratio and input frequency."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

RATIOS = (0, 8, 12, 15)
SWEEP_GHZ = (2.0, 1.6, 1.25, 1.0)
SETTLE_OUTPUTS = 1
MEASURED_OUTPUTS = 4


def deck(header, netlist, frequency_ghz, ratio):
    period = 1e-9 / frequency_ghz
    stop = 25e-9 + (SETTLE_OUTPUTS + MEASURED_OUTPUTS + 1.5) * (16 + ratio) * period
    pins = " ".join("vdd_divider" if (ratio >> bit) & 1 else "vss" for bit in (3, 2, 1, 0))
    lines = [
        spice.preamble(f"divider at {frequency_ghz} GHz, ratio {ratio}", header, netlist, top=False),
        # supplies ramp up from zero so the chain starts from whatever state it falls into
        "vsupply vdd_divider 0 pwl(0 0 10n {vdd})",
        "vbench vdd_bench 0 pwl(0 0 10n {vdd})",
        "vzero vss 0 0",
        f"vclock source 0 pulse(0 {{vdd}} 20n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
        "xdriver source vss vss vdd_bench vdd_bench in sky130_fd_sc_hd__buf_4",
        f"xdut in {pins} out vdd_divider vss divider",
        # next stage: a flip-flop clock pin plus wire
        "xload out vss vss vss vss vdd_bench vdd_bench load_q sky130_fd_sc_hd__dfrtp_1",
        "cload out 0 10f",
        ".option method=trap",
        ".control",
        f"tran {period / 50:.4g} {stop:.4g} 0 {period / 40:.4g}",
        f"wrdata divider_{frequency_ghz}_{ratio}.txt v(in) v(out) i(vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def counts(time, clock, output, vdd):
    inputs = measure.crossings(time, clock, vdd / 2, +1)
    outputs = measure.crossings(time, output, vdd / 2, +1)[SETTLE_OUTPUTS:]
    if outputs.size < MEASURED_OUTPUTS + 1:
        return outputs, np.array([])
    outputs = outputs[: MEASURED_OUTPUTS + 1]
    return outputs, np.diff(np.searchsorted(inputs, outputs))


def case(header, netlist, folder, frequency, ratios, vdd):
    """Counts of each ratio at one input frequency, and the supply current, one deck a ratio."""
    results = {}
    for ratio in ratios:
        name = f"divider_{frequency}_{ratio}"
        spice.run(deck(header, netlist, frequency, ratio), folder, name)
        data = spice.table(Path(folder) / f"{name}.txt", ["in", "out", "supply"])
        edges, seen = counts(data["time"], data["in"], data["out"], vdd)
        results[ratio] = (edges, seen, data["time"], data["supply"])
        print(f"# {frequency} GHz ratio {ratio}: counts {seen.tolist()}")
    return results


def right(seen, ratio):
    return seen.size == MEASURED_OUTPUTS and bool(np.all(seen == 16 + ratio))


def main():
    header, netlist, folder = spice.corner()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # every ratio at both ends of the range
    errors = 0
    for frequency in (0.3, 1.6):
        results = case(header, netlist, folder, frequency, RATIOS, vdd)
        errors += sum(not right(results[ratio][1], ratio) for ratio in RATIOS)
        if frequency == 1.6:
            top = results

    # count and supply at the lock point
    edges, seen, time, supply = case(header, netlist, folder, 0.6, (8,), vdd)[8]
    if seen.size == 0:
        raise measure.MeasureError("no output cycles at ratio 8 and 600 MHz")
    values, number = np.unique(seen, return_counts=True)
    window = (time >= edges[0]) & (time <= edges[-1])
    power_mw = -np.trapezoid(supply[window], time[window]) / (edges[-1] - edges[0]) * vdd * 1e3

    # highest sweep frequency where all ratios count right
    fmax = None
    for frequency in SWEEP_GHZ:
        results = top if frequency == 1.6 else case(header, netlist, folder, frequency, RATIOS, vdd)
        if all(right(results[ratio][1], ratio) for ratio in RATIOS):
            fmax = frequency
            break

    print(f"count_errors = {errors}")
    print(f"n24_count = {int(values[np.argmax(number)])}")
    print(f"power_mw = {power_mw:.4f}")
    if fmax is None:
        print("no sweep frequency counts right at every ratio", file=sys.stderr)
        return 1
    print(f"fmax_ok_ghz = {fmax}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
