#!/usr/bin/env python3
"""Writes the datasheet from its template and the figures of one sign-off run."""

import argparse
import csv
import importlib.util
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CONFIG = "osscpclk"
CONFIGS = ["osscpclk", "chargepump"]
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

UNITS = {"us": "µs", "uA": "µA", "deg": "°", "um2": "µm²"}
# printed figures carry their unit in the name's ending, longest first
SUFFIXES = [("_dbc_hz", "dBc/Hz"), ("_mhz_per_v", "MHz/V"), ("_um2", "µm²"), ("_dbc", "dBc"), ("_mw", "mW"),
            ("_ps", "ps"), ("_ns", "ns"), ("_us", "µs"), ("_pct", "%"), ("_ghz", "GHz"), ("_mhz", "MHz"),
            ("_khz", "kHz"), ("_mv", "mV"), ("_v", "V"), ("_ua", "µA"), ("_cycles", "cycles"), ("_deg", "°"),
            ("_pf", "pF"), ("_ff", "fF")]


class DatasheetError(Exception):
    pass


# Formatting

def number(value):
    """Four significant digits below 1,000, whole numbers with separators above, and a true minus sign."""
    if not math.isfinite(value):
        raise DatasheetError(f"value {value} is not finite")
    if value == 0:
        return "0"
    text = f"{value:,.0f}" if abs(value) >= 1000 else f"{value:.4g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text.replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit or "")


def with_unit(text, unit):
    unit = unit_text(unit)
    if not unit:
        return text
    return f"{text}{unit}" if unit in ("%", "°") else f"{text} {unit}"


def printed_unit(name):
    return next((unit for suffix, unit in SUFFIXES if name.endswith(suffix)), "")


# Inputs of the run

def parse_value(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path, config, values=None):
    """values.csv of one configuration as (config, row) -> {where: value}; a garbled line fails."""
    values = {} if values is None else values
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line, record in enumerate(reader, start=2):
            if None in record.values() or not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}:{line}: short or empty line")
            name = record["row"].strip()
            row_config, _, row = name.rpartition(":") if ":" in name else (config, "", name)
            key = (row_config, row)
            where = record["where"].strip()
            if where in values.setdefault(key, {}):
                raise DatasheetError(f"{path}:{line}: {name} at {where} is given twice")
            values[key][where] = parse_value(record["value"], f"{path}:{line}")
    return values


def read_printed(spec_folder):
    """Every figure printed by the run's benches, as (bench.name, folder) -> value."""
    printed = {}
    spec_folder = Path(spec_folder)
    for log in sorted(spec_folder.glob("*/*/command.log")):
        bench, folder = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            found = PRINTED.match(line)
            if not found:
                continue
            key = (f"{bench}.{found.group(1)}", folder)
            value = parse_value(found.group(2), f"{log}: {found.group(1)}")
            if key in printed and printed[key] != value:
                raise DatasheetError(f"{log}: {found.group(1)} is printed twice with different values")
            printed[key] = value
    return printed


def read_config(path):
    """Corners and rows of one configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    corners, rows = [], {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(path.parents[1] / included)
        corners += more_corners
        rows |= more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


def read_verdicts(path):
    """Signoff's own verdict on each row, and each check's items, from a report.json."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    checks = report.get("checks", {})
    spec = checks.get("spec", {})
    verdicts = {item["name"]: "out of reach" if item["status"] == "fail" and item.get("may_stand") else item["status"]
                for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\w+), (.*?):", note)
        if found:
            verdicts[found.group(1)] = "pass" if found.group(2).startswith("met") else "fail"
    figures = {}
    for check in checks.values():
        for name, figure in check.get("figures", {}).items():
            figures[name] = figure["value"] if isinstance(figure, dict) else figure
    return verdicts, checks, figures


def load_area_estimate():
    spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "scripts" / "area_estimate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The run

class Run:
    """Figures of one sign-off run of both configurations, from a checkout's build folder."""

    def __init__(self, root, extra=None, area=None):
        self.root = Path(root)
        self.values, self.configs, self.verdicts, self.checks, self.figures = {}, {}, {}, {}, {}
        for config in CONFIGS:
            folder = self.root / "build" / "signoff" / config
            read_values(folder / "spec" / "values.csv", config, self.values)
            self.configs[config] = read_config(self.root / "signoff" / f"{config}.toml")
            self.verdicts[config], self.checks[config], figures = read_verdicts(folder / "report.json")
            self.figures |= figures
        self.printed = read_printed(self.root / "build" / "signoff" / DEFAULT_CONFIG / "spec")
        if extra:
            self.add_extra(extra)
        self._area = area

    def add_extra(self, path):
        """Extra figures in the values.csv form; a row named BENCH.NAME is a printed figure at its folder."""
        extra = read_values(path, DEFAULT_CONFIG)
        for (config, row), places in extra.items():
            if "." in row:
                for folder, value in places.items():
                    self.printed[(row, folder)] = value
            else:
                for where, value in places.items():
                    if where in self.values.get((config, row), {}):
                        raise DatasheetError(f"{path}: {row} at {where} is in the run already")
                    self.values.setdefault((config, row), {})[where] = value

    def row(self, name):
        config, _, row = name.rpartition(":") if ":" in name else (DEFAULT_CONFIG, "", name)
        if config not in self.configs:
            raise DatasheetError(f"no configuration {config}")
        corners, rows = self.configs[config]
        if row not in rows:
            raise DatasheetError(f"{config} has no row {row}")
        return config, row, corners, rows[row]

    def row_values(self, name, corner):
        """Values of a row at one corner, every place that the row names being present."""
        config, row, corners, spec = self.row(name)
        expected = expected_places(spec, corners)
        if corner not in expected:
            return None
        places = self.values.get((config, row), {})
        missing = [where for where in expected[corner] if where not in places]
        if missing:
            raise DatasheetError(f"the run lacks {config}:{row} at {', '.join(missing)}")
        return [places[where] for where in expected[corner]]

    def verdict(self, name):
        config, row, _, _ = self.row(name)
        status = self.verdicts[config].get(row)
        if status is None:
            raise DatasheetError(f"the run's report gives no verdict on {config}:{row}")
        return status

    def printed_figure(self, name, folder):
        if (name, folder) not in self.printed:
            raise DatasheetError(f"the run lacks the printed figure {name} in {folder}")
        return self.printed[(name, folder)]

    def check_text(self, name):
        config, _, check = name.partition(":")
        if check not in self.checks.get(config, {}):
            raise DatasheetError(f"the run's report has no check {name}")
        entry = self.checks[config][check]
        texts = "; ".join(item["text"] for item in entry.get("items", []))
        if not texts:
            raise DatasheetError(f"the check {name} has no items")
        return texts if entry["status"] == "pass" else f"{entry['status']}: {texts}"

    def area(self):
        if self._area is None:
            self._area = area_of_run(self.root, self.figures)
        return self._area


def expected_places(spec, corners):
    """corner -> the 'where' entries that a row must have there."""
    named = spec.get("corners", corners)
    if "samples" in spec:
        typical = [corner for corner in named if corner == "tt"] or named[:1]
        return {corner: [f"{corner} sample {index}" for index in range(1, spec["samples"] + 1)] for corner in typical}
    temperatures = spec.get("at", {}).get("temp")
    if temperatures:
        return {corner: [f"{corner} temp={temperature}" for temperature in temperatures] for corner in named}
    return {corner: [corner] for corner in named}


def worst(values, minimum=None, maximum=None):
    """The worse of several values against the row's limit: the largest under a lone maximum, the smallest
    over a lone minimum, and the whole range against two limits."""
    if not values:
        raise DatasheetError("no values to choose from")
    if maximum is not None and minimum is None:
        return max(values), None
    if minimum is not None and maximum is None:
        return min(values), None
    if minimum is None and maximum is None:
        raise DatasheetError("a row with no limit")
    return min(values), max(values)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = with_unit(f"{number(spec['min'])} to {number(spec['max'])}", unit)
    elif "max" in spec:
        text = "≤ " + with_unit(number(spec["max"]), unit)
    elif "min" in spec:
        text = "≥ " + with_unit(number(spec["min"]), unit)
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst_text(values, spec):
    low, high = worst(values, spec.get("min"), spec.get("max"))
    if high is None or number(low) == number(high):
        return number(low)
    return f"{number(low)} to {number(high)}"


def verdict_text(status):
    return {"pass": "met", "fail": "not met", "out of reach": "not met, out of reach"}.get(status,
                                                                                       f"not decided ({status})")


# Area

def area_of_run(root, figures):
    """Drawn pump from the run's GDS, and the estimate of the other blocks from the run's netlists."""
    estimate = load_area_estimate()
    width, height = estimate.gds_area(Path(root) / "build" / "layout" / "chargepump.gds")
    drawn = figures.get("chargepump.area_um2")
    if drawn is None:
        raise DatasheetError("the run's report has no chargepump.area_um2")
    if abs(width * height - drawn) > 1e-3 * drawn:
        raise DatasheetError(f"the GDS box {width * height:.0f} um^2 is not the run's {drawn:.0f} um^2")
    try:
        sums, factor, areas = estimate.estimate(Path(root) / "cells", drawn)
    except estimate.AreaError as error:
        raise DatasheetError(f"area estimate: {error}") from error
    return {"width": width, "height": height, "factor": factor, "sums": sums, "areas": areas,
            "drawn": estimate.DRAWN}


def area_field(area, key):
    if key == "factor":
        return f"{area['factor']:.2f}"
    if key in ("width", "height"):
        return f"{area[key]:.0f} µm"
    if key == "analog_total":
        return with_unit(number(round(sum(area["areas"].values()), -3)), "um2")
    if key in area["areas"]:
        return with_unit(number(area["areas"][key]), "um2")
    if key.endswith("_devices") and key[:-8] in area["sums"]:
        return with_unit(number(area["sums"][key[:-8]]), "um2")
    raise DatasheetError(f"no area field {key}")


def area_table(area):
    lines = []
    for block, value in area["areas"].items():
        source = "drawn, bounding box" if block == area["drawn"] else "estimate"
        lines.append(f"| `{block}` | {round(area['sums'][block]):,} | {round(value):,} | {source} |")
    return "\n".join(lines)


# Template

def row_line(run, arguments):
    parts = [part.strip() for part in arguments.split("|")]
    if len(parts) != 3 or not all(parts):
        raise DatasheetError(f"row needs NAME | words | mark, not {arguments!r}")
    name, words, mark = parts
    _, _, corners, spec = run.row(name)
    cells = []
    for corner in corners:
        values = run.row_values(name, corner)
        cells.append("" if values is None else worst_text(values, spec))
    if not any(cells):
        raise DatasheetError(f"{name} has no value at any corner")
    return f"| {words} | {limit_text(spec)} | " + " | ".join(cells) + f" | {verdict_text(run.verdict(name))} | {mark} |"


def fill(template, run, label):
    named = set()

    def replace(found):
        text = found.group(1).strip()
        word, _, arguments = text.partition(" ")
        arguments = arguments.strip()
        if word == "label" and not arguments:
            return label
        if word == "row":
            line = row_line(run, arguments)
            config, row, _, _ = run.row(arguments.split("|")[0].strip())
            named.add((config, row))
            return line
        if word == "value":
            name, corner = arguments.split()
            values = run.row_values(name, corner)
            if values is None:
                raise DatasheetError(f"{name} has no value at {corner}")
            spec = run.row(name)[3]
            return with_unit(worst_text(values, spec), spec.get("unit", ""))
        if word == "figure":
            name, folder = arguments.split()
            return with_unit(number(run.printed_figure(name, folder)), printed_unit(name))
        if word == "difference":
            first, second, folder = arguments.split()
            unit = printed_unit(first)
            if printed_unit(second) != unit:
                raise DatasheetError(f"{first} and {second} are not in one unit")
            value = run.printed_figure(first, folder) - run.printed_figure(second, folder)
            return with_unit(number(round(value, 9)), unit)
        if word == "check":
            return run.check_text(arguments)
        if word == "area_table" and not arguments:
            return area_table(run.area())
        if word == "area":
            return area_field(run.area(), arguments)
        raise DatasheetError(f"unknown placeholder {{{{{text}}}}}")

    try:
        body = PLACEHOLDER.sub(replace, template)
    except ValueError as error:
        raise DatasheetError(f"a placeholder has the wrong number of arguments: {error}") from error
    if "{{" in body or "}}" in body:
        raise DatasheetError("an unclosed placeholder is left in the template")
    left_out = [f"{config}:{row}" for config, (_, rows) in run.configs.items() for row in rows
                if (config, row) not in named]
    if left_out:
        raise DatasheetError(f"the template leaves out the rows {', '.join(left_out)}")
    return body


def generate(template_path, run, label, generator="scripts/datasheet.py"):
    template_path = Path(template_path)
    name = template_path.resolve()
    name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else template_path.name
    if not label.strip():
        raise DatasheetError("the run needs a label")
    body = fill(template_path.read_text(), run, label)
    header = (f"<!-- Generated by {generator} from {name} and the sign-off figures of {label}. "
              f"Edit the template and rerun the generator. -->\n")
    return header + body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="checkout whose build/ holds both configurations' sign-off")
    parser.add_argument("--label", required=True, help="the run, in words, as the datasheet names it")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.template.md"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--extra", help="more figures in the values.csv form, for trying a template out")
    arguments = parser.parse_args()

    # Extra figures are not from the run, so they never go into the committed datasheet.
    out = Path(arguments.out).resolve()
    if arguments.extra and out == (ROOT / "doc" / "datasheet.md").resolve():
        raise DatasheetError("--extra figures can't be written to doc/datasheet.md, give another --out")
    run = Run(arguments.run, extra=arguments.extra)
    text = generate(arguments.template, run, arguments.label)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
