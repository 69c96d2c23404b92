import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)


def running(time, current):
    """Running charge of a current, as the bench's charge node holds it."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


def pulse(start, width, amplitude, stop=40e-9, points=4001):
    time = np.linspace(0, stop, points)
    return time, running(time, np.where((time >= start) & (time < start + width), amplitude, 0.0))


# charge

def test_charge_of_a_known_pulse():
    time, charge = pulse(10e-9, 2.5e-9, 17.5e-6)
    assert pump.charge(time, charge, 0, 40e-9) == pytest.approx(43.75e-15, rel=1e-3)


def test_charge_keeps_the_sign_of_a_down_pulse():
    time, charge = pulse(10e-9, 2.5e-9, -17.5e-6)
    assert pump.charge(time, charge, 0, 40e-9) == pytest.approx(-43.75e-15, rel=1e-3)


def test_charge_counts_only_its_window():
    time, charge = pulse(10e-9, 2.5e-9, 17.5e-6)
    charge = charge + 5e-15
    assert pump.charge(time, charge, 11e-9, 40e-9) == pytest.approx(17.5e-6 * 1.5e-9, rel=1e-3)
    assert pump.charge(time, charge, 20e-9, 40e-9) == pytest.approx(0.0, abs=1e-21)


def test_charge_between_written_points_is_interpolated():
    time = np.array([0.0, 10e-9, 40e-9])
    charge = np.array([0.0, 0.0, 30e-15])
    assert pump.charge(time, charge, 0, 20e-9) == pytest.approx(10e-15, rel=1e-9)


def test_charge_outside_the_waveform_fails():
    time, charge = pulse(10e-9, 2.5e-9, 17.5e-6)
    with pytest.raises(measure.MeasureError):
        pump.charge(time, charge, 0, 50e-9)


def test_charge_of_a_garbled_waveform_fails():
    time, charge = pulse(10e-9, 2.5e-9, 17.5e-6)
    charge[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.charge(time, charge, 0, 40e-9)


# ripple

PERIOD = 40e-9
OMEGA = 2 * np.pi / PERIOD


def test_fundamental_of_a_cosine():
    time = np.linspace(0, PERIOD, 4001)
    charge = 0.3e-6 * np.sin(OMEGA * time) / OMEGA
    assert pump.fundamental(time, charge, 0, PERIOD) == pytest.approx(0.3e-6, rel=1e-4)


def test_fundamental_of_a_sine_lags_by_a_quarter_period():
    time = np.linspace(0, PERIOD, 4001)
    charge = 0.3e-6 * (1 - np.cos(OMEGA * time)) / OMEGA
    assert pump.fundamental(time, charge, 0, PERIOD) == pytest.approx(-0.3e-6j, rel=1e-4)


def test_fundamental_of_a_pulse_matches_its_closed_form():
    # 17.5 uA for 2.5 ns from 10 ns: (2 / T) I (exp(-j w t1) - exp(-j w t0)) / (-j w)
    time, charge = pulse(10e-9, 2.5e-9, 17.5e-6, points=40001)
    exact = 2 / PERIOD * 17.5e-6 * (np.exp(-1j * OMEGA * 12.5e-9) - np.exp(-1j * OMEGA * 10e-9)) / (-1j * OMEGA)
    assert pump.fundamental(time, charge, 0, PERIOD) == pytest.approx(exact, rel=1e-3)


def test_fundamental_of_a_spike_does_not_hang_on_its_sampling():
    # 100 fC moves within 0.1 ns and the waveform has 1 ns steps elsewhere, as the pulse runs write it
    time = np.union1d(np.arange(0, 40.5e-9, 1e-9), [10.05e-9, 10.1e-9])
    charge = np.interp(time, [0, 10e-9, 10.1e-9, 40e-9], [0, 0, 100e-15, 100e-15])
    exact = 2 / PERIOD * 100e-15 * np.exp(-1j * OMEGA * 10.05e-9)
    assert pump.fundamental(time, charge, 0, PERIOD) == pytest.approx(exact, rel=5e-3)


def test_doublet_fundamental_grows_with_its_spacing():
    time = np.linspace(0, PERIOD, 40001)
    narrow = np.where((time > 10e-9) & (time < 10.5e-9), 1e-4, 0) - np.where((time > 12.5e-9) & (time < 13e-9), 1e-4, 0)
    wide = np.where((time > 10e-9) & (time < 10.5e-9), 1e-4, 0) - np.where((time > 20e-9) & (time < 20.5e-9), 1e-4, 0)
    assert abs(pump.fundamental(time, running(time, narrow), 0, PERIOD)) \
        < abs(pump.fundamental(time, running(time, wide), 0, PERIOD))


def test_fundamental_of_a_garbled_charge_fails():
    time = np.linspace(0, PERIOD, 401)
    charge = np.sin(OMEGA * time) * 1e-15
    charge[200] = np.inf
    with pytest.raises(measure.MeasureError):
        pump.fundamental(time, charge, 0, PERIOD)


def test_filter_impedance_at_25_mhz():
    # C2 alone would give 6.37 kohm, and R with C1 across it takes a little off
    assert abs(pump.filter_impedance(25e6)) == pytest.approx(6.2e3, rel=0.03)


# edges and bias

def test_edge_excursion_picks_the_asked_sign():
    time = np.linspace(0, 40e-9, 4001)
    current = (np.where((time > 10e-9) & (time < 10.2e-9), -2e-4, 0)
               + np.where((time > 10.4e-9) & (time < 10.5e-9), 1e-4, 0))
    charge = running(time, current) + 7e-15
    assert pump.edge_excursion(time, charge, 10e-9, 1e-9, -1) == pytest.approx(-40e-15, rel=0.02)
    assert pump.edge_excursion(time, charge, 10e-9, 1e-9, +1) == pytest.approx(0.0, abs=1e-18)


def test_settle_delay_of_an_exponential_gate():
    time = np.linspace(0, 40e-9, 40001)
    control = np.where((time >= 10e-9) & (time < 12.5e-9), 1.8, 0.0)
    gate = np.where(time < 10e-9, 1.0, 0.5 + 0.5 * np.exp(-(time - 10e-9) / 0.1e-9))
    # 10% of the swing is left after ln(10) time constants
    assert pump.settle_delay(time, control, gate, 0.9, 0, 40e-9) == pytest.approx(0.230e-9, abs=5e-12)


def test_settle_delay_needs_a_pulse():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError):
        pump.settle_delay(time, np.zeros_like(time), np.ones_like(time), 0.9, 0, 40e-9)


def test_bias_dip_is_measured_from_the_level_before_the_edge():
    time = np.linspace(0, 40e-9, 4001)
    bias = 0.5 + np.where((time > 10e-9) & (time < 13e-9), 0.006, 0) - np.where(time > 30e-9, 0.002, 0)
    assert pump.bias_dip(time, bias, 0, 10e-9, 25e-9) == pytest.approx(0.006, rel=1e-6)


# replica settling

def test_settle_time_of_an_exponential_balance():
    time = np.linspace(0, 10e-6, 10001)
    balance = 5e-6 * np.exp(-time / 1e-6)
    # 1% of 17.5 uA is 0.175 uA, reached after ln(5 / 0.175) = 3.35 us
    assert pump.settle_time(time, balance, 17.5e-6, 0.01, 10e-6) == pytest.approx(3.35e-6, rel=0.01)


def test_settle_time_of_a_negative_balance_is_the_same():
    time = np.linspace(0, 10e-6, 10001)
    balance = -5e-6 * np.exp(-time / 1e-6)
    assert pump.settle_time(time, balance, 17.5e-6, 0.01, 10e-6) == pytest.approx(3.35e-6, rel=0.01)


def test_settle_time_refuses_a_zero_reference():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        pump.settle_time(time, np.zeros_like(time), 0.0, 0.01, 1e-6)


# decks and logs

HIERARCHICAL = """.subckt chargepump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss
xcore up upb dn dnb trim2 trim1 trim0 trim2b trim1b trim0b vbp vbn vpoff vnoff out vdd vss cp_core
.ends chargepump
"""
FLAT = """.subckt chargepump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss
X0 out xcore_gp vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=3.8
.ends chargepump
"""


def cells(tmp_path, text=HIERARCHICAL):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_deck_takes_the_corner_after_its_title(tmp_path):
    text = pump.deck_text("pump_dc.sp", tmp_path / "header.spice", cells(tmp_path))
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert f'.include "{ROOT / "benches" / "pump_fixture.sp"}"' in text
    assert ".param sample=0" in text


def test_sample_deck_sets_its_parameter(tmp_path):
    text = pump.deck_text("pump_dc.sp", tmp_path / "h", cells(tmp_path), sample=True)
    assert ".param sample=1" in text and ".param sample=0" not in text


def test_inner_probes_follow_the_schematic_hierarchy(tmp_path):
    text = pump.deck_text("pump_tran.sp", tmp_path / "h", cells(tmp_path))
    assert "v(xpump.xcore.gp)" in text and "xcore_gp" not in text


def test_inner_probes_of_a_flat_extraction_join_the_path(tmp_path):
    text = pump.deck_text("pump_tran.sp", tmp_path / "h", cells(tmp_path, FLAT))
    assert "v(xpump.xcore_gp)" in text and "xpump.xcore.gp" not in text
    assert "v(xpump.vbp)" in text


def test_sample_deck_without_the_parameter_fails(tmp_path):
    with pytest.raises(Exception):
        pump.deck_text("pump_tran.sp", tmp_path / "h", tmp_path / "c", sample=True)


def test_garbled_off_point_fails(tmp_path):
    for trim in pump.TRIMS:
        for side in (1, 2):
            (tmp_path / f"dc_{trim}_{side}.txt").write_text("0.4 1e-5 0.4 -3e-4\n0.85 1e-5 0.85 -3e-4\n")
    with pytest.raises(measure.MeasureError):
        pump.read_dc(tmp_path, "off_point 3 0.85 1e-9 2e-9\n")


def test_steps_are_scaled_in_the_transient_deck(tmp_path):
    text = pump.deck_text("pump_tran.sp", tmp_path / "h", cells(tmp_path), scale=0.5)
    assert "set pulse_step = 5e-10" in text and "set powerup_step = 1e-08" in text
    assert ".param pulses=1" in text


def test_mismatch_only_decks_leave_out_the_pulses_and_levels(tmp_path):
    tran = pump.deck_text("pump_tran.sp", tmp_path / "h", cells(tmp_path), pulses=False)
    assert ".param pulses=0" in tran and "set pulse_step = 1e-09" in tran
    dc = pump.deck_text("pump_dc.sp", tmp_path / "h", cells(tmp_path), levels=False)
    assert ".param sample=0 levels=0" in dc


def test_a_sample_has_no_levels(tmp_path):
    assert ".param sample=1 levels=0" in pump.deck_text("pump_dc.sp", tmp_path / "h", cells(tmp_path), sample=True)


def test_a_deck_without_its_step_fails(tmp_path, monkeypatch):
    original = pump.ROOT
    (tmp_path / "benches").mkdir()
    text = (original / "benches" / "pump_tran.sp").read_text().replace("set pulse_step = 1e-9\n", "")
    (tmp_path / "benches" / "pump_tran.sp").write_text(text)
    monkeypatch.setattr(pump, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        pump.deck_text("pump_tran.sp", tmp_path / "h", cells(tmp_path), scale=0.5)


def sweeps(up_scale=1.0):
    """DC sweeps of every trim, the up side up_scale times the down side at 17.5 uA per unit of trim 3."""
    vctrl = np.round(np.arange(0.3, 1.4001, 0.05), 4)
    currents = {}
    for trim in pump.TRIMS:
        icp = 2.5e-6 * (4 + trim)
        currents[(trim, 1)] = {"time": vctrl, "iout": np.full(vctrl.size, icp * up_scale), "fb": vctrl,
                               "ivdd": np.zeros(vctrl.size)}
        currents[(trim, 2)] = {"time": vctrl, "iout": np.full(vctrl.size, -icp), "fb": vctrl,
                               "ivdd": np.zeros(vctrl.size)}
    return currents


def test_dc_figures_without_levels_give_the_mismatch_and_icp():
    figures, icp, _ = pump.dc_figures(sweeps(1.02), {}, 1.8, False, levels=False)
    assert figures["mismatch_pct"] == pytest.approx(measure.mismatch_pct([1.02], [-1.0]), rel=1e-9)
    assert icp[3] == pytest.approx(17.5e-6 * 1.01, rel=1e-9)
    assert "off_margin_mv" not in figures and "power_mw" not in figures


def test_dc_figures_with_levels_need_the_off_points():
    with pytest.raises(measure.MeasureError):
        pump.dc_figures(sweeps(), {}, 1.8, False)


def test_an_unknown_argument_fails():
    with pytest.raises(SystemExit):
        pump.arguments(["--mismatch"])
    assert pump.arguments(["--mismatch-only"]).mismatch_only
    assert not pump.arguments([]).mismatch_only
