#!/usr/bin/env python3
"""Loop model at one corner: block simulations, phase margin, and the controller around the model in Icarus."""

import json
import os
import re
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, linear  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402
from osscpclk import measure, spice  # noqa: E402

TRIM_TABLE = ROOT / "rtl/pll_ctrl_trim.svh"
CONTROLLER = ROOT / "rtl/pll_ctrl.sv"
RATIOS = list(range(13))
# lock runs at each ratio and temperature, each from its own phase of div at reset
PHASES = 3
LOCK_LIMIT_CYCLES = 2500
# band 0 is the controller's reset code, and 13 to 15 lie below 400 MHz at tt and ss; the bench adds any
# other band the search can read
SCAN_BANDS = list(range(13))
# counts of room, each way, for the middle temperature's preset before it is measured
SHAPE_MARGIN = 1.0
REPEAT_LIMIT = 0.005


class BenchError(RuntimeError):
    pass


def trim_table():
    """Trim of each band from the controller's generated table."""
    if not TRIM_TABLE.is_file():
        raise BenchError(f"{TRIM_TABLE} does not exist")
    found = dict((int(band), int(trim)) for band, trim in
                 re.findall(r"4'd(\d+):\s*band_trim\s*=\s*3'd(\d+);", TRIM_TABLE.read_text()))
    if sorted(found) != list(range(16)):
        raise BenchError(f"{TRIM_TABLE} does not give a trim for every band")
    return found


def measure_blocks(corner, temperature):
    bias, currents = blocks.in_parallel(lambda: blocks.bias_filter_window(corner),
                                        lambda: blocks.pump_currents(corner))
    vref = bias["vref_v"]
    cold, middle, hot = blocks.TEMPERATURES
    calibrations = sorted({temperature, cold, hot})

    # the bands a search can read, at the preset at both ends, where the ramps start
    def scan_at_ends(bands):
        return blocks.oscillator_points(corner, [(band, at, vref) for at in (cold, hot) for band in bands], vref)

    charge, threshold, power, scan, divider = blocks.in_parallel(
        lambda: blocks.pump_charge(corner, currents),
        lambda: blocks.pherr_threshold(corner, vref),
        lambda: blocks.power_up(corner, currents, vref),
        lambda: scan_at_ends(SCAN_BANDS),
        lambda: blocks.divider_delay(corner),
    )
    window = threshold + charge["reset_pulse_s"]
    turn_on = blocks.pump_turn_on(corner, currents, vref)
    while True:
        ends = {(band, at): hertz for (band, at, _), hertz in scan.items()}
        scanned = sorted({band for band, _ in ends})
        rough = dict(ends)
        share = (middle - cold) / (hot - cold)
        rough.update({(band, middle): ends[band, cold] + share * (ends[band, hot] - ends[band, cold])
                      for band in scanned})
        wide, visited = set(), set()
        for at in calibrations:
            preset = {band: rough[band, at] for band in scanned}
            for ratio in RATIOS:
                try:
                    wide |= blocks.reachable_bands(preset, 16 + ratio, margin=SHAPE_MARGIN, visited=visited)
                except KeyError:
                    visited.update(range(16))
        missing = sorted(visited - set(scanned))
        if not missing:
            break
        print(f"# the search can read bands {missing} too, so they are scanned as well")
        scan.update(scan_at_ends(missing))

    # two shape bands around every band a ratio can end on, with room for the middle's interpolation
    edges = blocks.shape_bands(min(wide), max(wide))
    shape_points = []
    known = {}
    for at in blocks.TEMPERATURES:
        # every run starts at vref, which at the ends repeats the scanned points
        shape_points += [(band, at, vref) for band in edges]
        shape_points += [(band, at, level) for level in sorted(blocks.GRID_VCTRL, reverse=True) for band in edges]
        nearest = min((cold, hot), key=lambda other: abs(other - at))
        known.update({(band, at): ends[band, nearest] for band in edges})
    shape, vco_c = blocks.oscillator_points(corner, shape_points, vref, known, probe=temperature)
    repeat = max(abs(shape[band, at, vref] / ends[band, at] - 1) for band in edges for at in (cold, hot))
    if repeat > REPEAT_LIMIT:
        raise BenchError(f"the shape bands at vref read up to {repeat * 100:.2f}% apart in the scan and the repeat")
    between, interpolation = blocks.preset_between(ends, {band: shape[band, middle, vref] for band in edges},
                                                   middle)
    presets = dict(ends)
    presets.update({(band, middle): hertz for band, hertz in between.items()})

    # bands that any ratio can end on, from the search on the preset at each calibration temperature
    reachable = {}
    for at in calibrations:
        preset = {band: presets[band, at] for band in scanned}
        for ratio in RATIOS:
            reachable[ratio, at] = blocks.reachable_bands(preset, 16 + ratio)
    swept = sorted(set().union(*reachable.values()))
    levels = sorted(list(blocks.GRID_VCTRL) + [vref])
    table = blocks.tuning_table(presets, shape, swept, list(blocks.TEMPERATURES), levels, vref, scanned)

    # C2 of the whole vctrl node as the top level wires it
    cells, wires = blocks.node_loads(blocks.TOP_LEVEL.read_text())
    unknown = sorted(set(cells) - blocks.VCTRL_CELLS)
    if unknown:
        raise BenchError(f"the top level puts {unknown} on vctrl, whose capacitance the bench does not measure")
    parts = {"chargepump": currents["output_c_f"], "vco": vco_c, "window": bias["window_c_f"]}
    c2 = blocks.whole_node(bias["c2_f"], {cell: parts[cell] for cell in cells if cell != "loopfilter"}, cells, wires)

    parameters = Parameters(
        temperatures_c=list(blocks.TEMPERATURES), vctrl_v=levels, bands=scanned, frequency_hz=table,
        trims=currents["trims"], pump_vctrl_v=currents["pump_vctrl_v"], up_current_a=currents["up_current_a"],
        down_current_a=currents["down_current_a"], net_charge_c=charge["net_charge_c"],
        resistance_ohm=bias["resistance_ohm"], c1_f=bias["c1_f"], c2_f=c2, c2_filter_f=bias["c2_f"],
        reset_pulse_s=charge["reset_pulse_s"], pherr_window_s=window, vref_v=vref, vlo_v=bias["vlo_v"],
        vhi_v=bias["vhi_v"], bias_settle_s=power["bias_settle_s"], replica_settle_s=power["replica_settle_s"],
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        source=f"benches/model.py at {os.environ.get('SIGNOFF_CORNER', 'unknown')}, schematic",
        replica_imbalance=power["replica_imbalance"], pump_turn_on_s=turn_on, divider_delay_s=divider,
        corner_temperature_c=temperature,
    )
    notes = {"swept_bands": len(swept), "shape_bands": edges, "oscillator_points": len(scan) + len(shape),
             "interpolation_pct": interpolation * 100, "repeat_pct": repeat * 100,
             "replica_settled": power["replica_settled"], "wires_f": wires,
             "parts_f": {cell: parts[cell] for cell in cells if cell != "loopfilter"}}
    return parameters, reachable, notes


def loop_delay(parameters):
    """Delay of each cycle's charge after its reference edge in the sampled loop.

    The charge is placed at the end of its pulse pair, after the reset pulse, the slower side's turn-on
    and the divider's delay, the latest that it can act.
    """
    return parameters.reset_pulse_s + parameters.pump_turn_on_s + parameters.divider_delay_s


def margins(parameters, reachable, trims, sampled=False):
    """Least phase margin over every reachable band, at its lock point at each temperature where it has one.

    With sampled, the margin is the sampled loop's with the explicit delays.
    """
    worst = None
    for (ratio, _), bands in sorted(reachable.items()):
        for band in sorted(bands):
            for temperature in parameters.temperatures_c:
                try:
                    if sampled:
                        margin = linear.sampled_band_margin(parameters, band, trims[band], ratio, temperature,
                                                            loop_delay(parameters))
                    else:
                        margin = linear.band_margin(parameters, band, trims[band], ratio, temperature)
                except ParameterError as error:
                    if "does not reach" in str(error) or "no rising curve" in str(error):
                        continue
                    raise
                if worst is None or margin["margin_deg"] < worst["margin_deg"]:
                    worst = margin
    if worst is None:
        raise BenchError("no reachable band has a lock point")
    return worst


def closed_loop_runs(parameters_path, folder, temperature):
    """lock_and_ramps of tb/test_model_runs.py in Icarus; returns its results."""
    for path in (CONTROLLER, TRIM_TABLE, ROOT / "tb/closure.py"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist, so the controller can't run around the model")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    results = folder / "model_runs.json"
    results.unlink(missing_ok=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner = get_runner("icarus")
    runner.build(sources=[CONTROLLER], includes=[ROOT / "rtl"], hdl_toplevel="pll_ctrl",
                 build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    xml = runner.test(test_module="tb.test_model_runs", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                      test_dir=folder, results_xml=str(folder / "model_runs.xml"), seed=1,
                      extra_env={"MODEL_PARAMETERS": str(parameters_path), "MODEL_RESULTS": str(results),
                                 "MODEL_TEMPERATURE": f"{temperature:g}",
                                 "MODEL_RATIOS": ",".join(str(ratio) for ratio in RATIOS),
                                 "MODEL_PHASES": str(PHASES)},
                      log_file=folder / "model_runs.log")
    tree = ElementTree.parse(xml)
    cases = list(tree.iter("testcase"))
    if not cases or any(case.find("failure") is not None or case.find("error") is not None for case in cases):
        raise BenchError(f"the cocotb run failed, see {folder / 'model_runs.log'}")
    if not results.is_file():
        raise BenchError(f"{results} was not written")
    return json.loads(results.read_text())


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    header, netlist, folder = spice.corner()
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else spice.supply_voltage(header)
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if temperature not in blocks.TEMPERATURES:
        raise BenchError(f"the corner's {temperature:g} C is not among the measured temperatures")
    corner = blocks.Corner(header, netlist, folder, vdd)
    trims = trim_table()

    parameters, reachable, notes = measure_blocks(corner, temperature)
    path = folder / "model_parameters.json"
    parameters.to_json(path)
    block_cpu = cpu_seconds()

    worst = margins(parameters, reachable, trims)
    sampled = margins(parameters, reachable, trims, sampled=True)
    print(f"pm_min_deg = {worst['margin_deg']:.2f}")
    print(f"pm_band = {worst['band']}")
    print(f"pm_trim = {worst['trim']}")
    print(f"pm_ratio = {16 + worst['ratio']}")
    print(f"pm_temp_c = {worst['temperature_c']:g}")
    print(f"pm_kvco_mhz_per_v = {worst['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"pm_sampled_min_deg = {sampled['margin_deg']:.2f}")
    print(f"pm_sampled_band = {sampled['band']}")
    print(f"pm_sampled_ratio = {16 + sampled['ratio']}")
    print(f"pm_sampled_temp_c = {sampled['temperature_c']:g}")
    print(f"loop_delay_ns = {loop_delay(parameters) * 1e9:.3f}")
    print(f"pump_turn_on_ns = {parameters.pump_turn_on_s * 1e9:.3f}")
    print(f"divider_delay_ns = {parameters.divider_delay_s * 1e9:.3f}")
    print(f"r_kohm = {parameters.resistance_ohm / 1e3:.3f}")
    print(f"c1_pf = {parameters.c1_f * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2_f * 1e12:.3f}")
    print(f"c2_filter_pf = {parameters.c2_filter_f * 1e12:.3f}")
    for cell, farads in sorted(notes["parts_f"].items()):
        print(f"c2_{cell}_pf = {farads * 1e12:.4f}")
    print(f"c2_wires_pf = {notes['wires_f'] * 1e12:.4f}")
    print(f"reset_pulse_ns = {parameters.reset_pulse_s * 1e9:.3f}")
    print(f"pherr_window_ns = {parameters.pherr_window_s * 1e9:.3f}")
    print(f"bias_settle_us = {parameters.bias_settle_s * 1e6:.3f}")
    print(f"replica_settle_us = {parameters.replica_settle_s * 1e6:.3f}")
    print(f"swept_bands = {notes['swept_bands']}")
    print(f"shape_band_low = {notes['shape_bands'][0]}")
    print(f"shape_band_high = {notes['shape_bands'][1]}")
    print(f"middle_preset_correction_pct = {notes['interpolation_pct']:.3f}")
    print(f"oscillator_repeat_pct = {notes['repeat_pct']:.3f}")
    print(f"oscillator_points = {notes['oscillator_points']}")
    if not notes["replica_settled"]:
        print(f"# the replica loop had not settled by the end of the {blocks.POWER_UP * 1e6:.0f} us power-up run")
    sys.stdout.flush()

    runs = closed_loop_runs(path, folder, temperature)
    chosen = {(entry["ratio"], entry["start_c"]): entry.get("band") for entry in runs["ramps"]}
    for entry in runs["lock"]:
        if entry["lock_time_s"] is not None:
            chosen[entry["ratio"], entry["temperature_c"]] = entry["band"]
    for (ratio, calibration), band in chosen.items():
        if band is not None and band not in reachable[ratio, calibration]:
            raise BenchError(f"the controller chose band {band} for N = {16 + ratio} at {calibration:g} C, "
                             f"outside the bands the phase margin covers ({sorted(reachable[ratio, calibration])})")

    # every ratio at every start temperature, each at several phases of div
    starts = sorted({temperature, *blocks.TEMPERATURES[::2]})
    runs_per = {}
    for entry in runs["lock"]:
        key = (entry["ratio"], entry["temperature_c"])
        runs_per[key] = runs_per.get(key, 0) + 1
    expected = {(ratio, at): PHASES for ratio in RATIOS for at in starts}
    if runs_per != expected:
        raise BenchError(f"the lock runs cover {sorted(runs_per.items())}, not {PHASES} phases at every ratio "
                         f"and start temperature")
    limit = blocks.PERIOD * LOCK_LIMIT_CYCLES
    unlocked = [entry for entry in runs["lock"] if entry["lock_time_s"] is None]
    for entry in unlocked:
        print(f"# N = {16 + entry['ratio']} at {entry['temperature_c']:g} C from a divider count of "
              f"{entry['divider_count']:.2f} did not lock within {limit * 1e6:.0f} us")
    longest = max(runs["lock"], key=lambda entry: limit if entry["lock_time_s"] is None else entry["lock_time_s"])
    lock_time = limit if longest["lock_time_s"] is None else longest["lock_time_s"]
    print(f"lock_runs = {len(runs['lock'])}")
    print(f"lock_failed_runs = {len(unlocked)}")
    print(f"lock_ratio = {16 + longest['ratio']}")
    print(f"lock_temp_c = {longest['temperature_c']:g}")
    print(f"lock_time_us = {lock_time * 1e6:.3f}")

    ramps = runs["ramps"]
    if len(ramps) != 2 * len(RATIOS):
        raise BenchError(f"{len(ramps)} ramps, not {2 * len(RATIOS)}")
    lost = 0
    low, high = [], []
    for entry in ramps:
        if not entry["locked"]:
            print(f"# N = {16 + entry['ratio']} did not lock at {entry['start_c']:g} C, so its ramp counts as lost")
            lost += 25000
            continue
        lost += entry["lol_cycles"]
        low.append(entry["vctrl_min_v"])
        high.append(entry["vctrl_max_v"])
    if not low:
        raise BenchError("no ramp ran")
    print(f"ramp_lol_cycles = {lost}")
    print(f"ramp_vctrl_min_v = {min(low):.4f}")
    print(f"ramp_vctrl_max_v = {max(high):.4f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
