#!/usr/bin/env python3
"""Divider testbench: count input cycles per output cycle over ratio and input frequency."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
RATIOS = (0, 8, 12, 15)
ENDS_GHZ = (0.3, 1.6)
SWEEP_GHZ = (2.0, 1.6, 1.25, 1.0)
LOCK_RATIO = 8
SETTLE_OUTPUTS = 1
MEASURED_OUTPUTS = 2
LATENCY_CYCLES = 4


def simulate(header, netlist, folder, frequencies, name, lock=True):
    """One ngspice run of the deck with its three clock runs at the given frequencies (GHz)."""
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    for key, frequency in zip(("first", "second", "third"), frequencies):
        body, found = re.subn(rf"(?m)^set {key} = .*$", f"set {key} = {frequency}", body)
        if found != 1:
            raise measure.MeasureError(f"{DECK.name} does not set {key} once")
    if not lock:
        body = re.sub(r"(?m)^set lock$", "", body)
    spice.run(spice.preamble(title.lstrip("* "), header, netlist, top=False) + body, folder, name)


def periods(time, clock, output, vdd):
    """Input cycles and input frequency (GHz, None where it changes) of each output period after the settling ones."""
    inputs = measure.crossings(time, clock, vdd / 2, +1)
    outputs = measure.crossings(time, output, vdd / 2, +1)[SETTLE_OUTPUTS:]
    found = []
    for begin, end in zip(outputs[:-1], outputs[1:]):
        first, last = np.searchsorted(inputs, begin), np.searchsorted(inputs, end)

        # The input edges that made begin come a latency earlier, so they must be steady too.
        spacing = np.diff(inputs[max(first - LATENCY_CYCLES, 0):last])
        steady = first >= LATENCY_CYCLES and spacing.size > 0 and spacing.max() < 1.05 * spacing.min()
        found.append((begin, end, int(last - first), 1e-9 / spacing.mean() if steady else None))
    return found


def counted(found, frequency):
    """The first measured periods held at one input frequency, as (begin, end, cycles)."""
    held = [(begin, end, cycles) for begin, end, cycles, ghz in found
            if ghz is not None and abs(ghz / frequency - 1) < 0.02]
    return held[:MEASURED_OUTPUTS]


def right(periods_at, ratio):
    return len(periods_at) == MEASURED_OUTPUTS and all(cycles == 16 + ratio for _, _, cycles in periods_at)


def read(folder, name, vdd):
    data = spice.table(Path(folder) / f"{name}.txt", ["in", "out", "supply"])
    return data, periods(data["time"], data["in"], data["out"], vdd)


def judge(folder, frequencies, vdd):
    """Whether every ratio counts right, for each frequency of one run."""
    good = {frequency: True for frequency in frequencies}
    for ratio in RATIOS:
        _, found = read(folder, f"divider_{ratio}", vdd)
        for frequency in frequencies:
            held = counted(found, frequency)
            print(f"# {frequency} GHz ratio {ratio}: counts {[cycles for _, _, cycles in held]}")
            good[frequency] &= right(held, ratio)
    return good


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    frequencies = (1.6, 0.3, 2.0)
    simulate(header, netlist, folder, frequencies, "divider")
    good = judge(folder, frequencies, vdd)

    # count and supply at the lock point
    data, found = read(folder, "divider_lock", vdd)
    held = counted(found, 0.6)
    if len(held) < MEASURED_OUTPUTS:
        raise measure.MeasureError(f"{len(held)} output periods at ratio {LOCK_RATIO} and 600 MHz")
    begin, end = held[0][0], held[-1][1]
    window = (data["time"] >= begin) & (data["time"] <= end)
    power_mw = -np.trapezoid(data["supply"][window], data["time"][window]) / (end - begin) * vdd * 1e3
    values, number = np.unique([cycles for _, _, cycles in held], return_counts=True)

    # highest sweep frequency where every ratio counts right, the slower ones only when needed
    errors = sum(not good[frequency] for frequency in ENDS_GHZ)
    fmax = next((frequency for frequency in SWEEP_GHZ[:2] if good[frequency]), None)
    if fmax is None:
        slower = (SWEEP_GHZ[2], SWEEP_GHZ[3], SWEEP_GHZ[3])
        simulate(header, netlist, folder, slower, "divider_slower", lock=False)
        good = judge(folder, SWEEP_GHZ[2:], vdd)
        fmax = next((frequency for frequency in SWEEP_GHZ[2:] if good[frequency]), None)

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
