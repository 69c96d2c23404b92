#!/usr/bin/env python3
"""Joins the parallel fingers of each transistor in an extracted netlist into one device.

The extraction lists every finger and every MOS-capacitor stripe as its own transistor, about 1,100 in the
pump, which made its benches run five to eight times slower than the schematic's 185. Fingers that share
gate, bulk, type and length and join the same two diffusion nets are one device in the schematic too, so
their widths and junction areas and perimeters are added, up to 400 um a device: the kit's models have no bin
past the widest device of the schematic (a 400/2 MOS capacitor). Capacitors and resistors pass through unchanged.

Long-channel devices (the current sources, sinks and mirrors, 3 um and longer) stay as drawn. Joining them
moved the replica's units into another model bin than the core's (w=38 against w=19) and skewed the up/down
match by 6%, so they are simulated unit by unit, as they are on the die.

Exact duplicates (same four nets in the same order, same model and every size alike) are then written once with
m, and with the kit's mult so that a mismatch sample draws the group's spread and not one unit's. Unequal
fingers are never joined this way, because joining them moved the single-pulse charge match from 13.5 to 10.6%.
"""
import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
WIDEST = 400.0
LONGEST = 3.0


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def transistor(line):
    """Fields, names (instance, four nodes, model) and parameters of a kit transistor line, or None."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or not re.search(r"__[np]fet", line):
        return None
    names = [field for field in fields if "=" not in field]
    if len(names) != 6:
        raise ValueError(f"a transistor without four nodes: {line}")
    return fields, names, dict(field.split("=", 1) for field in fields if "=" in field)


def merge(text):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, groups = [], OrderedDict()
    for line in lines:
        parsed = transistor(line)
        if parsed is None:
            out.append(line)
            continue
        _, names, params = parsed
        _, drain, gate, source, bulk, model = names
        if value(params["l"]) >= LONGEST:
            out.append(line)
            continue
        key = [frozenset((drain, source)), gate, bulk, model, value(params["l"]), 0]
        while tuple(key) in groups and groups[tuple(key)]["params"]["w"] + value(params["w"]) > WIDEST + 1e-9:
            key[-1] += 1
        key = tuple(key)
        if key not in groups:
            groups[key] = {"line": len(out), "names": names, "params": {k: 0.0 for k in SUMMED}, "l": params["l"],
                           "count": 0}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            if name in params:
                group["params"][name] += value(params[name])
    for group in groups.values():
        sizes = " ".join(f"{name}={group['params'][name]:.6g}" for name in SUMMED)
        out[group["line"]] = f"{' '.join(group['names'])} {sizes} l={group['l']}"
    return "\n".join(out) + "\n", sum(g["count"] for g in groups.values()), len(groups)


def join_duplicates(text):
    """Writes each set of identical kit transistors once, with m and mult; returns the text, the transistors
    before and the instances after."""
    out, first = [], {}
    for line in text.splitlines():
        parsed = transistor(line)
        if parsed is None:
            out.append(line)
            continue
        fields, names, sizes = parsed
        params = {name.lower(): size for name, size in sizes.items()}
        count = value(params.pop("m", "1"))
        if value(params.pop("mult", str(count))) != count:
            raise ValueError(f"m and mult differ: {line}")
        key = (tuple(names[1:]), tuple(sorted((name, value(size)) for name, size in params.items())))
        if key in first:
            first[key]["count"] += count
            continue
        kept = [field for field in fields if field.split("=")[0].lower() not in ("m", "mult")]
        first[key] = {"line": len(out), "fields": kept, "count": count}
        out.append(None)
    for entry in first.values():
        multiple = f" m={entry['count']:g} mult={entry['count']:g}" if entry["count"] != 1 else ""
        out[entry["line"]] = " ".join(entry["fields"]) + multiple
    return "\n".join(out) + "\n", sum(entry["count"] for entry in first.values()), len(first)


def main(source, target):
    with open(source) as handle:
        text, before, after = merge(handle.read())
    text, transistors, instances = join_duplicates(text)
    with open(target, "w") as handle:
        handle.write(f"* {source} with the parallel fingers of each transistor joined and exact duplicates written "
                     "with m by scripts/merge_fingers.py\n")
        handle.write(text)
    print(f"{before} short-channel transistor fingers joined into {after} devices")
    print(f"{transistors:g} transistors written as {instances} instances, exact duplicates with m")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
