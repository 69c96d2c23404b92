#!/usr/bin/env python3
"""PFD lock-window flag: does pherr clear on the first in-phase cycle after a cycle that set it?

One run in the top level's surroundings (benches/pfd_flag.sp): two in-phase cycles, div 5 ns early,
five in phase, div 5 ns late and four in phase, with pherr read half a cycle after each ref edge.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
PERIOD = 40e-9
CYCLES = 13
STOP = 20e-9 + CYCLES * PERIOD
SET_CYCLES = (2, 8)
CLEAN_CYCLES = (0, 1)
AFTER_SET = (3, 4, 5, 6, 7, 9, 10, 11, 12)
MAX_STEP = 500e-12


def sample_peaks(time, node, sample, level, edges):
    """Highest level of node while sample is high, in each cycle that starts at one of edges."""
    peaks = []
    for start in edges:
        inside = (time >= start) & (time < start + PERIOD) & (sample > level)
        if not inside.any():
            raise measure.MeasureError(f"sample never rose in the cycle from {start * 1e9:.1f} ns")
        peaks.append(float(node[inside].max()))
    return np.array(peaks)


def flag_figures(data, vdd):
    """In-phase cycles after a set with pherr high, each cycle's flag and div error, and slave's peaks.

    data holds time, ref, div, pherr, slave and sample. The run must show pherr low before the first
    error and high after each 5 ns error, or it can't tell whether the flag clears.
    """
    time = data["time"]
    level = vdd / 2
    ref_edges = measure.crossings(time, data["ref"], level, +1)
    div_edges = measure.crossings(time, data["div"], level, +1)
    if ref_edges.size != CYCLES or div_edges.size != CYCLES:
        raise measure.MeasureError(f"{ref_edges.size} ref and {div_edges.size} div edges, not {CYCLES} each")
    errors = div_edges - ref_edges
    for cycle in SET_CYCLES:
        if abs(abs(errors[cycle]) - 5e-9) > 0.5e-9:
            raise measure.MeasureError(f"cycle {cycle}: div {errors[cycle] * 1e9:+.2f} ns from ref, not 5 ns")

    high = np.interp(ref_edges + PERIOD / 2, time, data["pherr"]) > level
    if high[list(CLEAN_CYCLES)].any():
        raise measure.MeasureError("pherr is high in the in-phase cycles before any error")
    if not high[list(SET_CYCLES)].all():
        raise measure.MeasureError("a 5 ns error did not set pherr, so the run can't show whether it clears")
    stuck = int(high[list(AFTER_SET)].sum())
    peaks = sample_peaks(time, data["slave"], data["sample"], level, ref_edges[list(AFTER_SET)])
    return stuck, high, errors, peaks


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    control = (".control\nset wr_singlescale\n"
               f"tran 20p {STOP:.6g} 0 {MAX_STEP * spice.step_scale():.6g}\n"
               "wrdata pfd_flag.txt v(ref) v(div) v(pherr) v(xdut.slave) v(xdut.sample)\nquit\n.endc\n")
    if "\n.end\n" not in body:
        raise spice.SimulationError(f"{DECK.name} has no .end line to put the run before")
    body = body.replace("\n.end\n", "\n" + control + ".end\n")
    spice.run(spice.preamble(title.lstrip("* "), header, netlist, top=False) + body, folder, "pfd_flag")

    data = spice.table(Path(folder) / "pfd_flag.txt", ["ref", "div", "pherr", "slave", "sample"])
    stuck, high, errors, peaks = flag_figures(data, vdd)
    for cycle, flag in enumerate(high):
        print(f"# cycle {cycle:2d}: div {errors[cycle] * 1e9:+.2f} ns, pherr {'high' if flag else 'low'} at mid-cycle")
    print(f"# slave's peak while sample is high, in-phase cycles after a set: {peaks.min():.3f} to {peaks.max():.3f} V")
    print(f"pherr_stuck_cycles = {stuck}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
