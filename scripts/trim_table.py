#!/usr/bin/env python3
"""Writes the controller's per-band pump trim table from the oscillator bench's tuning points."""

import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "rtl/pll_ctrl_trim.svh"

REFERENCE_HZ = 25e6
RATIOS = range(16, 29)
BANDS = range(16)
TRIMS = range(8)
PRESET_V = 0.85
UNIT_CURRENT_A = 2.5e-6
NOMINAL_GAIN = 17.5e-6 * 270e6 / 24


class TableError(RuntimeError):
    pass


def pump_current(trim):
    return UNIT_CURRENT_A * (4 + trim)


def read_points(argument):
    """Points (band, temp_c, vctrl_v, frequency_hz) of one CSV.

    A file of the reworked bench has columns band,temp_c,vctrl_v,frequency_hz. A vco_curves.csv of
    the earlier bench (band,vctrl,mhz) holds one temperature, which is given after an @.
    """
    path, _, temperature = argument.partition("@")
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path} has no rows")
    columns = set(rows[0])
    points = []
    try:
        if {"band", "temp_c", "vctrl_v", "frequency_hz"} <= columns:
            for row in rows:
                points.append((int(row["band"]), float(row["temp_c"]), float(row["vctrl_v"]),
                               float(row["frequency_hz"])))
        elif {"band", "vctrl", "mhz"} <= columns:
            if not temperature:
                raise TableError(f"{path} holds one temperature: give it as {path}@TEMP")
            for row in rows:
                points.append((int(row["band"]), float(temperature), float(row["vctrl"]),
                               float(row["mhz"]) * 1e6))
        else:
            raise TableError(f"{path}: unknown columns {sorted(columns)}")
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    return points


def curves(points):
    """(band, temp_c) to sorted lists of vctrl and frequency."""
    grouped = defaultdict(dict)
    for band, temperature, vctrl, frequency in points:
        if not math.isfinite(frequency) or frequency <= 0:
            raise TableError(f"band {band} at {temperature} C, {vctrl} V: frequency {frequency}")
        grouped[band, temperature][vctrl] = frequency
    result = {}
    for key, curve in grouped.items():
        vctrl = sorted(curve)
        frequency = [curve[v] for v in vctrl]
        if len(vctrl) < 3:
            raise TableError(f"band {key[0]} at {key[1]} C has {len(vctrl)} points, 3 are needed")
        if any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise TableError(f"band {key[0]} at {key[1]} C does not rise with vctrl")
        result[key] = (vctrl, frequency)
    temperatures = sorted({temperature for _, temperature in result})
    missing = [(band, t) for band in BANDS for t in temperatures if (band, t) not in result]
    if missing:
        raise TableError(f"bands missing: {missing}")
    return result, temperatures


def quadratic(vctrl, frequency, at):
    """Frequency and slope at `at` from the parabola through the three points nearest it."""
    nearest = sorted(range(len(vctrl)), key=lambda i: abs(vctrl[i] - at))[:3]
    nearest.sort()
    x = [vctrl[i] for i in nearest]
    y = [frequency[i] for i in nearest]
    value = slope = 0.0
    for i in range(3):
        others = [x[j] for j in range(3) if j != i]
        denominator = (x[i] - others[0]) * (x[i] - others[1])
        value += y[i] * (at - others[0]) * (at - others[1]) / denominator
        slope += y[i] * ((at - others[0]) + (at - others[1])) / denominator
    return value, slope


def lock_point(vctrl, frequency, target):
    """vctrl where the curve reaches target, or None outside the measured range."""
    if not frequency[0] <= target <= frequency[-1]:
        return None
    low, high = vctrl[0], vctrl[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if quadratic(vctrl, frequency, middle)[0] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def operating_points(table, temperatures):
    """Band to (ratio, temp_c, Kvco in Hz/V) of every ratio whose search picks that band.

    A band that no ratio picks gets the points of its own frequency at the preset, with ratio None
    where that frequency lies outside 16 to 28 times the reference.
    """
    chosen = defaultdict(list)
    for temperature in temperatures:
        preset = {band: quadratic(*table[band, temperature], PRESET_V)[0] for band in BANDS}
        for ratio in RATIOS:
            target = ratio * REFERENCE_HZ
            band = min(BANDS, key=lambda b: abs(preset[b] / target - 1))
            vctrl, frequency = table[band, temperature]
            point = lock_point(vctrl, frequency, target)
            if point is None:
                continue
            chosen[band].append((ratio, temperature, quadratic(vctrl, frequency, point)[1], True))
    for band in BANDS:
        if chosen[band]:
            continue
        # a band no ratio picks is trimmed for its own frequency at the preset
        for temperature in temperatures:
            frequency, slope = quadratic(*table[band, temperature], PRESET_V)
            ratio = min(max(frequency / REFERENCE_HZ, RATIOS[0]), RATIOS[-1])
            chosen[band].append((ratio, temperature, slope, False))
    return chosen


def best_trim(points):
    """Trim whose worst gain error over the points is least, with that error as a ratio."""
    def worst(trim):
        return max(abs(math.log(pump_current(trim) * kvco / ratio / NOMINAL_GAIN))
                   for ratio, _, kvco, _ in points)
    trim = min(TRIMS, key=worst)
    return trim, math.exp(worst(trim))


def margin_rows(paths):
    """Per band, the trim whose least phase margin over every corner, ratio and temperature is largest.

    Each input is the model bench's parameter file of one corner. The margin comes from the model's
    linear twin at each lock point the band has, with the pump current, filter and gain measured there.
    """
    sys.path.insert(0, str(ROOT))
    from model import linear
    from model.parameters import Parameters, ParameterError

    corners = [Parameters.from_json(path) for path in paths]
    rows = []
    for band in BANDS:
        best = None
        for trim in TRIMS:
            margins = []
            for parameters in corners:
                for ratio in RATIOS:
                    for temperature in parameters.temperatures_c:
                        try:
                            point = linear.band_margin(parameters, band, trim, ratio - 16, temperature)
                        except ParameterError:
                            continue
                        margins.append((point["margin_deg"], ratio, point["kvco_hz_per_v"]))
            if margins and (best is None or min(margins)[0] > best[1]):
                best = (trim, min(margins)[0], margins)
        if best is None:
            rows.append((band, 3, [], "no lock point at any corner", None))
            continue
        trim, least, margins = best
        kvcos = [kvco / 1e6 for _, _, kvco in margins]
        rows.append((band, trim, kvcos, ratio_text([ratio for _, ratio, _ in margins]), least))
        print(f"band {band:2d}  trim {trim}  least phase margin {least:5.1f} deg  {rows[-1][3]}")
    return rows


def render(table_rows, inputs, source, margin=False):
    if margin:
        rule = ["// Each trim gives the band the largest least phase margin over every corner, ratio and temperature.",
                "// band, trim, Kvco at lock in MHz/V, ratios with a lock point on the band, least phase margin in deg"]
    else:
        rule = ["// Each trim keeps Icp x Kvco / N near 17.5 uA x 270 MHz/V / 24 for the ratios that pick the band.",
                "// band, trim, Kvco at lock in MHz/V, ratios that pick the band, worst gain against nominal"]
    lines = [
        f"// Generated by scripts/trim_table.py from {source}. Do not edit.",
        f"// Inputs: {', '.join(inputs)}",
        *rule,
        "function automatic logic [2:0] band_trim(input logic [3:0] code);",
        "  case (code)",
    ]
    for band, trim, kvcos, ratios, spread in table_rows:
        if kvcos:
            note = f"{min(kvcos):.0f} to {max(kvcos):.0f}, {ratios}, " + (f"{spread:.1f}" if margin else f"x{spread:.2f}")
        else:
            note = ratios
        lines.append(f"    4'd{band}:{' ' if band < 10 else ''} band_trim = 3'd{trim};  // {note}")
    lines += [
        "    default: band_trim = 3'd3;",
        "  endcase",
        "endfunction",
    ]
    return "\n".join(lines) + "\n"


def ratio_text(ratios):
    whole = sorted({round(r) for r in ratios})
    if len(whole) == 1:
        return f"N {whole[0]}"
    return f"N {whole[0]} to {whole[-1]}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", nargs="+", help="vco_bands.csv, or vco_curves.csv@TEMP_C, or with --margin model_parameters.json")
    parser.add_argument("--margin", action="store_true",
                        help="inputs are the model bench's parameter files; pick each trim for the largest least phase margin")
    parser.add_argument("--source", required=True, help="the run that made the inputs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    if arguments.margin:
        rows = margin_rows(arguments.inputs)
        arguments.output.write_text(render(rows, arguments.inputs, arguments.source, margin=True))
        print(f"wrote {arguments.output}")
        return

    # Each input is one corner and temperature, so its curves are kept apart from the others'.
    points = []
    for index, argument in enumerate(arguments.inputs):
        found = read_points(argument)
        counts = defaultdict(int)
        for _, temperature, _, _ in found:
            counts[temperature] += 1
        own = max(counts, key=counts.get)
        points += [(band, (index, own), vctrl, frequency) for band, temperature, vctrl, frequency in found
                   if temperature == own]
    table, temperatures = curves(points)
    chosen = operating_points(table, temperatures)

    rows = []
    for band in BANDS:
        trim, spread = best_trim(chosen[band])
        kvcos = [kvco / 1e6 for _, _, kvco, _ in chosen[band]]
        picked = [ratio for ratio, _, _, by_search in chosen[band] if by_search]
        ratios = ratio_text(picked) if picked else "none, trimmed at the preset"
        rows.append((band, trim, kvcos, ratios, spread))
        print(f"band {band:2d}  trim {trim}  Kvco {min(kvcos):5.0f} to {max(kvcos):5.0f} MHz/V  "
              f"{rows[-1][3]}, worst gain x{spread:.2f}")

    arguments.output.write_text(render(rows, arguments.inputs, arguments.source))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        sys.exit(1)
