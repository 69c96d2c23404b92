#!/usr/bin/env python3
"""Area estimate of the analog blocks from their device areas, scaled by the drawn pump's layout factor."""

import argparse
import ast
import operator
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["biasgen", "pfd", "chargepump", "loopfilter", "vco", "divider", "window", "outbuf"]
DRAWN = "chargepump"

# Each transistor gets a source and a drain strip of this length beside its gate, the same 0.29 um that the
# cells' ad and as assume.
DIFFUSION_UM = 0.29

LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_(high|xhigh)_po(_[0-9p]+)?$")
STANDARD_CELL = re.compile(r"^sky130_fd_sc_hd__\w+$")

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(Exception):
    pass


# Netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_assignments(tokens):
    """Positional tokens and key=value pairs of one line."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, values = [], {}
    for token in joined.split():
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
        elif values:
            raise AreaError(f"a node after a parameter: {joined}")
        else:
            positional.append(token)
    return positional, values


def read_subcircuits(texts):
    """Every .subckt of the given netlists, as name -> (defaults, element lines)."""
    subcircuits = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise AreaError(f"nested .subckt {line}")
                positional, defaults = split_assignments(line.split()[1:])
                current = positional[0].lower()
                subcircuits[current] = (defaults, [])
            elif word == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(line)
    return subcircuits


def evaluate(text, parameters):
    """A plain number or a {expression} over the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return float(text)
    except ValueError:
        pass

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return evaluate(parameters[node.id.lower()], parameters)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"can't evaluate {text!r}")

    try:
        return walk(ast.parse(text, mode="eval"))
    except SyntaxError as error:
        raise AreaError(f"can't evaluate {text!r}") from error


def cell_sizes(lef_text):
    """Footprint of every standard cell in a LEF, in um^2."""
    sizes = {}
    for name, width, height in re.findall(r"MACRO\s+(\S+)(?:(?!MACRO).)*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text,
                                          re.S):
        sizes[name.lower()] = float(width) * float(height)
    return sizes


# Device areas

def device_area(model, values, parameters, cells):
    """Area of one kit device or standard cell, times its m."""
    def number(key, default=None):
        if key not in values:
            if default is None:
                raise AreaError(f"{model} without {key}")
            return default
        value = evaluate(values[key], parameters)
        if not value > 0:
            raise AreaError(f"{model} with {key} = {value}")
        return value

    if "nf" in values and number("nf") != 1:
        raise AreaError(f"{model} with nf is not estimated")
    multiple = number("m", 1.0) * number("mult", 1.0)
    if TRANSISTOR.match(model):
        return multiple * number("w") * (number("l") + 2 * DIFFUSION_UM)
    if MIM.match(model) or RESISTOR.match(model):
        return multiple * number("w") * number("l")
    if STANDARD_CELL.match(model):
        if model not in cells:
            raise AreaError(f"no footprint for {model} in the standard-cell LEF")
        return multiple * cells[model]
    raise AreaError(f"unknown device {model}")


def block_area(name, subcircuits, cells, parameters=None):
    """Sum of the device areas under one subcircuit, through its hierarchy."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    defaults, elements = subcircuits[name]
    scope = dict(defaults) | (parameters or {})
    total = 0.0
    for line in elements:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "c":
            continue  # wire estimates, no device
        if kind != "x":
            raise AreaError(f"unexpected element in {name}: {line}")
        positional, values = split_assignments(tokens)
        model = positional[-1].lower()
        if model in subcircuits:
            multiple = evaluate(values.pop("m", "1"), scope)
            total += multiple * block_area(model, subcircuits, cells,
                                           {key: str(evaluate(value, scope)) for key, value in values.items()})
        else:
            total += device_area(model, values, scope, cells)
    return total


def layout_factor(drawn_area, device_sum):
    if not (drawn_area > 0 and device_sum > 0):
        raise AreaError(f"drawn area {drawn_area} and device sum {device_sum} must both be positive")
    return drawn_area / device_sum


def gds_area(gds):
    """Bounding box of the GDS's top cell in um^2, read through KLayout's Python."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise AreaError("PYTHON_EXE is not set, so KLayout's Python can't read the GDS")
    if not Path(gds).is_file():
        raise AreaError(f"{gds} is missing")
    code = ("import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
            "tops = layout.top_cells()\nassert len(tops) == 1, 'one top cell'\nbox = tops[0].dbbox()\n"
            "print(box.width(), box.height())")
    result = subprocess.run([python, "-c", code, str(gds)], capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"KLayout could not read {gds}: {result.stderr.strip()}")
    width, height = (float(value) for value in result.stdout.split())
    return width, height


def estimate(cells_folder, drawn_area, lef=None, blocks=BLOCKS, drawn=DRAWN):
    """Device sum, and estimated area, of every block; the drawn block keeps its drawn area."""
    lef = Path(lef or Path(os.environ.get("PDK_ROOT", "")) / LEF)
    if not lef.is_file():
        raise AreaError(f"standard-cell LEF {lef} is missing")
    cells = cell_sizes(lef.read_text())
    texts = [path.read_text() for path in sorted(Path(cells_folder).glob("*.spice"))]
    if not texts:
        raise AreaError(f"no netlists in {cells_folder}")
    subcircuits = read_subcircuits(texts)
    sums = {block: block_area(block, subcircuits, cells) for block in blocks}
    factor = layout_factor(drawn_area, sums[drawn])
    areas = {block: drawn_area if block == drawn else sums[block] * factor for block in blocks}
    return sums, factor, areas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--gds", default=str(ROOT / "build/layout/chargepump.gds"))
    arguments = parser.parse_args()

    width, height = gds_area(arguments.gds)
    sums, factor, areas = estimate(arguments.cells, width * height)
    print(f"drawn {DRAWN}: {width:.1f} x {height:.1f} um, {width * height:.0f} um^2")
    print(f"layout factor: {factor:.3f}")
    print("block,device_sum_um2,area_um2")
    for block in BLOCKS:
        print(f"{block},{sums[block]:.0f},{areas[block]:.0f}")
    print(f"total,{sum(sums.values()):.0f},{sum(areas.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print(f"area estimate: {error}", file=sys.stderr)
        sys.exit(1)
