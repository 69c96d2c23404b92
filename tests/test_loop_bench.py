import importlib.util
import threading
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure, spice

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_counts_per_divider_period():
    ring = np.arange(0, 100) * 1.0 + 0.5
    divided = np.array([0.0, 24.0, 48.0, 71.0, 96.0])
    assert loop.ring_counts(ring, divided, 0.0) == [24, 24, 23, 25]
    assert loop.ring_counts(ring, divided, 30.0) == [23, 25]


def test_counts_refuse_missing_edges():
    with pytest.raises(measure.MeasureError):
        loop.ring_counts([], [0.0, 24.0], 0.0)
    with pytest.raises(measure.MeasureError):
        loop.ring_counts([1.0, 2.0], [0.0], 0.0)


def test_correction_sign_both_ways():
    assert loop.corrects(+8.6e-3, +0.94e-9) == 1
    assert loop.corrects(-13.9e-3, -1.97e-9) == 1
    assert loop.corrects(-5e-3, +1e-9) == 0
    assert loop.corrects(+5e-3, -1e-9) == 0
    assert loop.corrects(0.0, +1e-9) == 0
    with pytest.raises(measure.MeasureError):
        loop.corrects(float("nan"), 1e-9)


def test_step_error_picks_largest_difference_in_either_order():
    measured = np.array([5e-9, 3e-9, 1e-9, -0.5e-9])
    model = np.array([5e-9, 3.4e-9, 0.9e-9, -0.5e-9])
    assert loop.step_error_pct(model, measured, 5e-9) == pytest.approx(8.0)
    assert loop.step_error_pct(measured, model, 5e-9) == pytest.approx(8.0)
    assert loop.step_error_pct(model[::-1], measured[::-1], -5e-9) == pytest.approx(8.0)


def test_step_error_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct([1e-9, 2e-9], [1e-9], 5e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct([1e-9, float("nan")], [1e-9, 2e-9], 5e-9)
    with pytest.raises(measure.MeasureError):
        loop.step_error_pct([1e-9, 2e-9], [1e-9, 2e-9], 0.0)


def test_deck_sets_params_and_refuses_unknown_ones(tmp_path, monkeypatch):
    (tmp_path / "sample.sp").write_text("* sample deck\n.param band3=0 vtune=0.85\n.param stop=45n\nvtune vctrl 0 {vtune}\n.end\n")
    monkeypatch.setattr(loop, "BENCHES", tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    text = loop.deck("sample", header, tmp_path / "cells.spice", vtune="0.9012", stop="505n")
    assert ".param band3=0 vtune=0.9012" in text
    assert ".param stop=505n" in text
    assert "{vtune}" in text
    with pytest.raises(spice.SimulationError):
        loop.deck("sample", header, tmp_path / "cells.spice", vctrl="0.9")


def test_settling_and_check_run_at_once_in_their_own_folders(tmp_path, monkeypatch):
    # each worker waits for the other, so a serial run breaks the barrier
    meeting = threading.Barrier(2, timeout=10)
    folders = {}

    def settle(header, netlist, folder, band, vctrl, volts, hertz):
        folders["settle"] = folder
        meeting.wait()
        return [("lock_error_ps", "12.50")]

    def check(header, netlist, folder, band, vctrl, lead, cycles, name):
        folders["check"] = folder
        meeting.wait()
        return {"time": np.zeros(2)}, 1.5e-7

    monkeypatch.setattr(loop, "settle_and_model", settle)
    monkeypatch.setattr(loop, "check_run", check)
    figures, wave, compared = loop.settle_and_check("header", "netlist", tmp_path, 5, 0.81, 0.80, [0.4], [5e8])
    assert figures == [("lock_error_ps", "12.50")] and compared == 1.5e-7
    assert folders["settle"] == tmp_path and folders["check"] == tmp_path / "check"


def test_a_failed_worker_fails_the_bench(tmp_path, monkeypatch):
    def settle(*args):
        raise spice.SimulationError("settle: ngspice exit 1")

    monkeypatch.setattr(loop, "settle_and_model", settle)
    monkeypatch.setattr(loop, "check_run", lambda *args: ({"time": np.zeros(2)}, 0.0))
    with pytest.raises(spice.SimulationError):
        loop.settle_and_check("header", "netlist", tmp_path, 5, 0.81, 0.80, [0.4], [5e8])


# whole run

FIRST = 95e-9
CYCLES = 20
CHECK_VCTRL = 0.81
CLOSE = [0.80, 0.82]
NEAR = [599.7e6, 600.9e6]


def whole_wave(errors, ring_ratio=24, output_hz=600.3e6, step_v=5e-3, vdd=1.8):
    """A whole run whose divider lags each reference edge by the given errors, with its ring locked to the
    divider, an output of its own frequency, vctrl stepping across the first edge and known supply currents."""
    time = np.arange(0, FIRST + CYCLES * loop.PERIOD + 5e-9, 10e-12)
    reference = FIRST + np.arange(CYCLES + 1) * loop.PERIOD
    divided = reference + np.asarray(errors)
    knots = np.concatenate([divided[0] - np.arange(4, 0, -1) * loop.PERIOD, divided, [divided[-1] + loop.PERIOD]])
    phase = np.interp(time, knots, np.arange(knots.size) - 4.0)
    locked = reference[CYCLES - loop.WINDOW]

    wave = {"time": time,
            "ref": vdd / 2 * (1 + np.sin(2 * np.pi * (time - FIRST) / loop.PERIOD)),
            "div": vdd / 2 * (1 + np.sin(2 * np.pi * phase)),
            "vco": vdd / 2 * (1 + np.sin(2 * np.pi * (ring_ratio * phase + 0.25))),
            "clk_out": vdd / 2 * (1 + np.sin(2 * np.pi * output_hz * time)),
            "vctrl": np.interp(time, [0, loop.HOLD, FIRST - 2e-9, FIRST + 10e-9, FIRST + 40e-9, locked, time[-1]],
                               CHECK_VCTRL + np.array([0, 2e-4, 2e-4, 2e-4 + step_v, 2e-4 + step_v, 2.3e-3, 2.3e-3]))}
    for index, block in enumerate(loop.METERED):
        wave[f"supply_{block}"] = np.where(time >= locked, (index + 1) * 1e-4, 1e-3)
    wave["supply"] = -sum(wave[f"supply_{block}"] for block in loop.METERED)
    return wave, divided[0]


def lock_errors():
    errors = 5e-9 * np.exp(-np.arange(CYCLES + 1) / 2.0)
    errors[-loop.WINDOW:] = 20e-12
    errors[-4] = -35e-12
    return errors


def test_whole_run_figures_from_a_known_run():
    wave, compared = whole_wave(lock_errors())
    figures, reference, errors = loop.whole_figures(wave, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)
    figures = dict(figures)
    assert reference[0] == pytest.approx(FIRST, abs=1e-12)
    assert errors[0] == pytest.approx(5e-9, abs=1e-12)
    assert figures["start_error_ns"] == "5.000"
    # a divider edge on the bend of its phase reads a few fs off on the 10 ps grid
    assert float(figures["lock_error_ps"]) == pytest.approx(35.0, abs=0.02)
    assert figures["freq_error_ppm"] == "500.0"
    assert figures["settled_vctrl_v"] == "0.8123"
    assert figures["check_ring_offset_ppm"] == "-500"
    assert figures["check_open_vctrl_drift_mv"] == "0.20"
    assert figures["check_count_errors"] == "0"
    assert figures["check_vctrl_step_mv"] == "5.000"
    assert figures["check_correction"] == "1"
    # the supply is read from the tenth reference edge before the end, where the currents change
    assert float(figures["power_mw"]) == pytest.approx(36e-4 * 1.8 * 1e3, rel=2e-3)
    assert float(figures["power_vco_mw"]) == pytest.approx(5e-4 * 1.8 * 1e3, rel=2e-3)
    assert float(figures["power_outbuf_mw"]) == pytest.approx(8e-4 * 1.8 * 1e3, rel=2e-3)


def test_whole_run_catches_a_halved_ring_and_a_wrong_correction():
    wave, compared = whole_wave(lock_errors(), ring_ratio=12, step_v=-5e-3)
    figures = dict(loop.whole_figures(wave, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)[0])
    assert figures["check_count_errors"] == str(loop.WINDOW)
    assert figures["check_vctrl_step_mv"] == "-5.000"
    assert figures["check_correction"] == "0"


def test_whole_run_with_an_early_divider():
    errors = -lock_errors()
    wave, compared = whole_wave(errors, output_hz=599.7e6, step_v=-5e-3)
    figures = dict(loop.whole_figures(wave, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)[0])
    assert figures["start_error_ns"] == "-5.000"
    assert float(figures["lock_error_ps"]) == pytest.approx(35.0, abs=0.02)
    assert figures["freq_error_ppm"] == "500.0"
    assert figures["check_correction"] == "1"


def test_whole_run_refuses_a_short_or_garbled_run():
    wave, compared = whole_wave(lock_errors())
    short = {name: values[wave["time"] < FIRST + 8 * loop.PERIOD] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError):
        loop.whole_figures(short, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)
    wave["vco"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.whole_figures(wave, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)
    wave, compared = whole_wave(lock_errors())
    wave["div"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        loop.whole_figures(wave, 1.8, compared, CHECK_VCTRL, CLOSE, NEAR)


SETTLE_NODE = """* settling run
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal vctrl vdut 0 chargepump
xfilter vctrl cal vref vdut 0 loopfilter
xwindow vctrl pd ibn_cmp vref vlo vhi vdut 0 window
cw_vctrl vctrl 0 30f
cvco_gate vctrl 0 0.1p
"""

TOP_NODE = """* top level
.subckt osscpclk vctrl vdd vss
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp cal vctrl vdd vss chargepump
xfilter vctrl cal vref vdd vss loopfilter
xvco vctrl band3 band2 band1 band0 pd ibn_vco vco_out vco_outb vdd vss vco
xwindow vctrl pd ibn_cmp vref vlo vhi vdd vss window
cw_vctrl vctrl vss 45f
.ends osscpclk
"""


def test_top_level_c2_swaps_the_settling_run_stand_ins():
    # 1.2 pF less the run's 130 fF of wire and stand-in, plus 45 fF of wire and 22 fF of oscillator input
    assert loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE, 22e-15) == pytest.approx(1.137e-12, rel=1e-9)
    assert loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE, 60e-15) == pytest.approx(1.175e-12, rel=1e-9)


def test_top_level_c2_refuses_other_cells_and_bad_values():
    with pytest.raises(measure.MeasureError):
        loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE.replace("xvco vctrl", "xvco vtune"), 22e-15)
    with pytest.raises(measure.MeasureError):
        loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE.replace(".ends", "xdivider vctrl a b divider\n.ends"), 22e-15)
    with pytest.raises(measure.MeasureError):
        loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE, -22e-15)
    with pytest.raises(measure.MeasureError):
        loop.top_level_c2(1.2e-12, SETTLE_NODE, TOP_NODE, float("nan"))
    with pytest.raises(spice.SimulationError):
        loop.top_level_c2(1.2e-12, SETTLE_NODE, "* no top level\n", 22e-15)


def test_model_of_the_whole_run_takes_the_top_level_node(tmp_path, monkeypatch):
    from model import blocks
    import model.loop

    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    top = tmp_path / "osscpclk.spice"
    top.write_text(TOP_NODE)
    asked = {}

    def step_response(parameters, band, trim, ratio, vctrl, first, cycles):
        asked.update(c2=parameters.c2_f, vctrl=vctrl, first=first, cycles=cycles)
        return np.zeros(cycles)

    def oscillator_points(corner, points, vref, known=None, probe=None):
        asked.update(points=points, probe=probe)
        return {points[0]: 6e8}, 22e-15

    monkeypatch.setattr(blocks, "Corner", lambda *args, **kwargs: None)
    monkeypatch.setattr(blocks, "step_blocks", lambda corner, deck: {"c2_f": 1.2e-12, "vref_v": 0.85})
    monkeypatch.setattr(blocks, "step_parameters", lambda fields, *args: type("P", (), fields))
    monkeypatch.setattr(blocks, "oscillator_points", oscillator_points)
    monkeypatch.setattr(blocks, "TOP_LEVEL", top)
    monkeypatch.setattr(loop, "BENCHES", tmp_path)
    monkeypatch.setattr(model.loop, "step_response", step_response)
    (tmp_path / "loop_settle.sp").write_text(SETTLE_NODE)

    errors = np.array([5.1e-9, 3e-9, 1e-9])
    _, c2 = loop.model_step(header, tmp_path / "cells.spice", tmp_path, 5, [0.4, 1.3], [4e8, 8e8], 0.8063, errors,
                            top=True)
    assert c2 == pytest.approx(1.137e-12, rel=1e-9)
    assert asked == {"c2": c2, "vctrl": 0.8063, "first": 5.1e-9, "cycles": 3, "points": [(5, 27.0, 0.85)],
                     "probe": 27.0}
    _, c2 = loop.model_step(header, tmp_path / "cells.spice", tmp_path, 5, [0.4, 1.3], [4e8, 8e8], 0.8063, errors)
    assert c2 == 1.2e-12


def test_whole_loop_prints_the_run_before_the_model_and_fails_with_it(tmp_path, monkeypatch, capsys):
    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=1.8\n")
    wave, compared = whole_wave(lock_errors())
    asked = {}

    def model_step(header, netlist, folder, band, volts, hertz, vctrl, errors, top=False):
        asked.update(vctrl=vctrl, top=top)
        return errors + 0.1e-9, 1.137e-12

    monkeypatch.setattr(loop, "check_run", lambda *args: (wave, compared))
    monkeypatch.setattr(loop, "model_step", model_step)
    loop.whole_loop(header, "netlist", tmp_path, 5, 0.8063, CHECK_VCTRL, [0.4], [5e8], CLOSE, NEAR)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["step_error_pct"] == "2.00"
    assert printed["step_c2_pf"] == "1.137"
    assert float(printed["lock_error_ps"]) == pytest.approx(35.0, abs=0.02)
    assert asked == {"vctrl": 0.8063, "top": True}
    assert (tmp_path / "model_cycles.csv").is_file() and (tmp_path / "loop_cycles.csv").is_file()

    def failed(*args, **kwargs):
        raise spice.SimulationError("model: ngspice exit 1")

    monkeypatch.setattr(loop, "model_step", failed)
    with pytest.raises(spice.SimulationError):
        loop.whole_loop(header, "netlist", tmp_path, 5, 0.8063, CHECK_VCTRL, [0.4], [5e8], CLOSE, NEAR)
    assert "check_correction = 1" in capsys.readouterr().out
