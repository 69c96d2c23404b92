#!/usr/bin/env python3
"""Writes the controller's per-band pump trim table and VERIFY's tolerance from the oscillator bench's points."""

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
# the oscillator bench's step row looks at band pairs with either band in this range at the preset
STEP_WINDOW_HZ = (380e6, 735e6)
COUNT_CYCLES = 64
SPARE_COUNTS = 2
NOMINAL_GAIN = 17.5e-6 * 270e6 / 24
# The phase margin row's limit, and the spare kept against the model's own scatter: the rebuilt tuning
# curves moved the least margin by up to 0.7 deg against a full grid.
MARGIN_LIMIT_DEG = 50.0
MARGIN_SPARE_DEG = 1.0
TYPICAL_C = 27.0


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


def own_temperature(points):
    """The points of the temperature a file was run at, which holds most of its points."""
    counts = defaultdict(int)
    for _, temperature, _, _ in points:
        counts[temperature] += 1
    own = max(counts, key=counts.get)
    return own, [point for point in points if point[1] == own]


def preset_step(points):
    """Largest step f(b) / f(b + 1) - 1 between adjacent bands at the preset, over the step window.

    points are one file's points at its own temperature, and every band must be there at the preset.
    """
    preset = {}
    for band, _, vctrl, frequency in points:
        if abs(vctrl - PRESET_V) < 1e-6:
            if not math.isfinite(frequency) or frequency <= 0:
                raise TableError(f"band {band} at the preset: frequency {frequency}")
            preset[band] = frequency
    missing = [band for band in BANDS if band not in preset]
    if missing:
        raise TableError(f"bands {missing} have no point at the {PRESET_V} V preset")
    steps = [preset[band] / preset[band + 1] - 1 for band in BANDS[:-1]
             if any(STEP_WINDOW_HZ[0] <= preset[other] <= STEP_WINDOW_HZ[1] for other in (band, band + 1))]
    if not steps:
        raise TableError("no band lies in the step window at the preset")
    if min(steps) <= 0:
        raise TableError("the bands do not fall in frequency with the code at the preset")
    return max(steps)


def miss_limit(step):
    """VERIFY's tolerance in counts: a miss of more than half the step in counts plus two fails."""
    if not math.isfinite(step) or not 0 < step < 1:
        raise TableError(f"band step {step} is not a fraction between 0 and 1")
    return math.floor(step / 2 * COUNT_CYCLES + SPARE_COUNTS + 1e-9)


def largest_step(arguments):
    """Largest preset step over the oscillator bench's files, and the file that holds it."""
    found = []
    for argument in arguments:
        _, points = own_temperature(read_points(argument))
        found.append((preset_step(points), argument))
    if not found:
        raise TableError("no oscillator table was given for the band step")
    return max(found)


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


def search_ends(parameters):
    """Ratio to the bands that the controller's search can end on at any of the corner's calibration
    temperatures (its own and both ends), as the model bench finds them for its phase margin row."""
    sys.path.insert(0, str(ROOT))
    from model import blocks

    if parameters.corner_temperature_c is None:
        raise TableError(f"the parameters of {parameters.corner} do not give the corner's temperature")
    column = parameters.vctrl_v.index(parameters.vref_v)
    ends = defaultdict(set)
    for temperature in sorted({parameters.corner_temperature_c, blocks.TEMPERATURES[0], blocks.TEMPERATURES[-1]}):
        index = parameters.temperatures_c.index(temperature)
        preset = {band: rows[index][column] for band, rows in zip(parameters.bands, parameters.frequency_hz)}
        for ratio in RATIOS:
            ends[ratio] |= blocks.reachable_bands(preset, ratio)
    return ends


def margin_rows(paths, spare=MARGIN_SPARE_DEG):
    """Per band, the trim whose loop gain lies nearest nominal at tt while the phase margin row's figure
    stays at MARGIN_LIMIT_DEG plus spare or more at every corner.

    Each input is the model bench's parameter file of one corner. As in the row, the margin is the
    model's linear twin with the half-period delay at the band's lock points, at every temperature, for
    the ratios whose search can end on the band. Nearness is the worst |ln(gain / nominal)| over those
    points at tt and 27 C, or over all of them when there are none there. A band that no search ends on
    is judged over every ratio with a lock point on it, and a band with no trim that holds the margin
    gets the trim with the largest least margin.
    """
    sys.path.insert(0, str(ROOT))
    from model import linear
    from model.parameters import Parameters, ParameterError

    corners = [Parameters.from_json(path) for path in paths]
    if sorted(parameters.corner for parameters in corners) != sorted({parameters.corner for parameters in corners}):
        raise TableError("two parameter files are of the same corner")
    ends = [search_ends(parameters) for parameters in corners]
    rows = []
    for band in BANDS:
        searched = any(band in bands for found in ends for bands in found.values())
        candidates = []
        for trim in TRIMS:
            points = []
            for parameters, found in zip(corners, ends):
                for ratio in RATIOS:
                    if searched and band not in found[ratio]:
                        continue
                    for temperature in parameters.temperatures_c:
                        try:
                            point = linear.band_margin(parameters, band, trim, ratio - 16, temperature)
                        except ParameterError as error:
                            if any(text in str(error) for text in ("does not reach", "no rising curve", "not measured")):
                                continue
                            raise
                        gain = point["icp_a"] * point["kvco_hz_per_v"] / ratio / NOMINAL_GAIN
                        typical = parameters.corner == "tt" and temperature == TYPICAL_C
                        points.append((point["margin_deg"], ratio, point["kvco_hz_per_v"], gain, typical))
            if points:
                candidates.append((trim, points))
        if not candidates:
            rows.append((band, 3, [], "no lock point at any corner", None))
            continue

        def least(points):
            return min(point[0] for point in points)

        def distance(points):
            typical = [point for point in points if point[4]] or points
            return max(abs(math.log(point[3])) for point in typical)

        holding = [(trim, points) for trim, points in candidates if least(points) >= MARGIN_LIMIT_DEG + spare]
        if holding:
            trim, points = min(holding, key=lambda item: (distance(item[1]), -least(item[1])))
            status = ""
        else:
            trim, points = max(candidates, key=lambda item: least(item[1]))
            status = f", under {MARGIN_LIMIT_DEG + spare:g} deg at every trim"
        typical = [point[3] for point in points if point[4]]
        gains = f"gain x{min(typical):.2f} to {max(typical):.2f} at tt" if typical else "no lock point at tt"
        kvcos = [point[2] / 1e6 for point in points]
        ratios = ratio_text([point[1] for point in points]) + ("" if searched else " (no search ends on it)")
        rows.append((band, trim, kvcos, f"{ratios}, {gains}{status}", least(points)))
        print(f"band {band:2d}  trim {trim}  least phase margin {least(points):5.1f} deg  {rows[-1][3]}")
    return rows


def typical_gain(parameters, trims, divide=24, temperature=TYPICAL_C):
    """Loop gain against nominal at one ratio, on the band whose preset lies nearest N times the reference."""
    sys.path.insert(0, str(ROOT))
    from model import linear

    target = divide * REFERENCE_HZ
    column = parameters.vctrl_v.index(parameters.vref_v)
    presets = {}
    for band in parameters.bands:
        hertz = linear.curve(parameters, band, temperature)[1][column]
        if math.isfinite(hertz):
            presets[band] = hertz
    band = min(presets, key=lambda code: abs(presets[code] - target))
    point = linear.band_margin(parameters, band, trims[band], divide - 16, temperature)
    return band, point["icp_a"] * point["kvco_hz_per_v"] / divide / NOMINAL_GAIN, point["margin_deg"]


def render(table_rows, inputs, source, step, margin=False):
    if margin:
        rule = [f"// Each trim puts Icp x Kvco / N nearest 17.5 uA x 270 MHz/V / 24 at tt and {TYPICAL_C:g} C among the trims",
                f"// whose least phase margin over every corner, ratio and temperature is {MARGIN_LIMIT_DEG + MARGIN_SPARE_DEG:g} deg or more.",
                "// band, trim, Kvco at lock in MHz/V, ratios whose search ends on the band, least phase margin in deg,",
                "// loop gain against nominal at tt"]
    else:
        rule = ["// Each trim keeps Icp x Kvco / N near 17.5 uA x 270 MHz/V / 24 for the ratios that pick the band.",
                "// band, trim, Kvco at lock in MHz/V, ratios that pick the band, worst gain against nominal"]
    largest, where = step
    limit = miss_limit(largest)
    lines = [
        f"// Generated by scripts/trim_table.py from {source}. Do not edit.",
        f"// Inputs: {', '.join(inputs)}",
        "",
        f"// A best count more than half the largest band step ({largest * 100:.2f}% in {where},",
        f"// {largest / 2 * COUNT_CYCLES:.2f} counts) plus {SPARE_COUNTS} counts away from {COUNT_CYCLES} fails VERIFY.",
        f"localparam logic [7:0] MISS_LIMIT = 8'd{limit};",
        "",
        *rule,
        "function automatic logic [2:0] band_trim(input logic [3:0] code);",
        "  case (code)",
    ]
    for band, trim, kvcos, ratios, spread in table_rows:
        if kvcos:
            if margin:
                first, _, rest = ratios.partition(", ")
                note = f"{min(kvcos):.0f} to {max(kvcos):.0f}, {first}, {spread:.1f}, {rest}"
            else:
                note = f"{min(kvcos):.0f} to {max(kvcos):.0f}, {ratios}, x{spread:.2f}"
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
    parser.add_argument("--oscillator", nargs="+", default=None,
                        help="the oscillator bench's vco_bands.csv for the band step (the inputs themselves without --margin)")
    parser.add_argument("--source", required=True, help="the runs that made the inputs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    if arguments.oscillator is None:
        if arguments.margin:
            raise TableError("--margin needs the oscillator bench's tables under --oscillator for the band step")
        arguments.oscillator = arguments.inputs
    largest, where = largest_step(arguments.oscillator)
    step = (largest, f"{Path(where.partition('@')[0]).parent.name}")
    print(f"largest band step {largest * 100:.2f}% ({where}), MISS_LIMIT {miss_limit(largest)}")
    inputs = list(arguments.inputs) + [path for path in arguments.oscillator if path not in arguments.inputs]

    if arguments.margin:
        rows = margin_rows(arguments.inputs)
        sys.path.insert(0, str(ROOT))
        from model.parameters import Parameters
        for path in arguments.inputs:
            parameters = Parameters.from_json(path)
            if parameters.corner == "tt":
                band, gain, margin = typical_gain(parameters, {row[0]: row[1] for row in rows})
                print(f"loop gain at tt, {TYPICAL_C:g} C and N = 24: x{gain:.3f} of nominal on band {band}, "
                      f"phase margin {margin:.2f} deg")
        arguments.output.write_text(render(rows, inputs, arguments.source, step, margin=True))
        print(f"wrote {arguments.output}")
        return

    # Each input is one corner and temperature, so its curves are kept apart from the others'.
    points = []
    for index, argument in enumerate(arguments.inputs):
        own, found = own_temperature(read_points(argument))
        points += [(band, (index, own), vctrl, frequency) for band, _, vctrl, frequency in found]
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

    arguments.output.write_text(render(rows, inputs, arguments.source, step))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        sys.exit(1)
