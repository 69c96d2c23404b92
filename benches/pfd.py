#!/usr/bin/env python3
"""PFD testbench: pulse widths against phase offset, the lock-window flag and enable."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
PERIOD = 40e-9
ENABLE_AT = 70e-9
MEASURE_FROM = 85e-9
STOP = 260e-9
OUTPUTS = ("up", "upb", "dn", "dnb", "pherr")


def pulses(time, value, level):
    """Rising and falling crossings paired into (start, width) of each high pulse."""
    rises = measure.crossings(time, value, level, +1)
    falls = measure.crossings(time, value, level, -1)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0] - rise))
    return np.array(pairs).reshape(-1, 2)


def lags(text):
    """The lags of div behind ref, in ns as the deck spells them, from its foreach line."""
    found = re.search(r"(?m)^\s*foreach\s+lag\s+(.+)$", text)
    if not found:
        raise measure.MeasureError(f"{DECK.name} has no foreach over lag")
    return found.group(1).split()


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    spice.run(spice.preamble(title.lstrip("* "), header, netlist, top=False) + body, folder, "pfd")

    widths = {}
    pherr_highs = {}
    enable_low = 0
    skews = []
    for spelled in lags(text):
        lag = float(spelled)
        data = spice.table(Path(folder) / f"pfd_{spelled}.txt", ["ref", *OUTPUTS])
        time = data["time"]
        ref_edges = measure.crossings(time, data["ref"], vdd / 2, +1)
        cycles = ref_edges[(ref_edges >= MEASURE_FROM) & (ref_edges < STOP - PERIOD)]
        if cycles.size < 4:
            raise measure.MeasureError("too few reference cycles after enable")

        for side in ("up", "dn"):
            train = pulses(time, data[side], vdd / 2)
            enable_low += int(np.sum(train[:, 0] < ENABLE_AT)) if train.size else 0
            late = train[train[:, 0] >= MEASURE_FROM - 10e-9] if train.size else train
            if late.shape[0] < cycles.size:
                raise measure.MeasureError(f"{side} at {lag} ns: {late.shape[0]} pulses in {cycles.size} cycles")
            widths[lag, side] = late[:, 1]

            # each edge of the true output against the opposite edge of its complement
            true_edges = np.concatenate([measure.crossings(time, data[side], vdd / 2, d) for d in (+1, -1)])
            inverse = np.concatenate([measure.crossings(time, data[side + "b"], vdd / 2, d) for d in (-1, +1)])
            true_edges = np.sort(true_edges[true_edges >= MEASURE_FROM - 10e-9])
            inverse = np.sort(inverse[inverse >= MEASURE_FROM - 10e-9])
            if true_edges.size != inverse.size:
                raise measure.MeasureError(f"{side} and {side}b do not switch together at {lag} ns")
            skews.append(np.max(np.abs(true_edges - inverse)))

        # flag level half a cycle after each reference edge
        middle = np.interp(cycles + PERIOD / 2, time, data["pherr"])
        pherr_highs[lag] = int(np.sum(middle > vdd / 2))
        mean_up = widths[lag, "up"].mean() * 1e9
        mean_dn = widths[lag, "dn"].mean() * 1e9
        print(f"# div {lag:+.1f} ns: up {mean_up:.3f} ns, dn {mean_dn:.3f} ns, pherr high {pherr_highs[lag]} of {cycles.size}")

    in_phase = np.concatenate([widths[0.0, "up"], widths[0.0, "dn"]])
    print(f"reset_pulse_ns = {in_phase.mean() * 1e9:.4f}")
    print(f"up_minus_dn_ns_at_1ns = {(widths[1.0, 'up'].mean() - widths[1.0, 'dn'].mean()) * 1e9:.4f}")
    print(f"pherr_small = {pherr_highs[-0.1] + pherr_highs[0.1]}")
    print(f"pherr_large = {pherr_highs[-5.0] + pherr_highs[5.0]}")
    print(f"en_low_pulses = {enable_low}")
    print(f"complement_skew_ps = {max(skews) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
