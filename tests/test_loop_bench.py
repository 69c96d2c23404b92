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
