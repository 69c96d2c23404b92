import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import spice
from osscpclk.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("vco_ring", Path(__file__).resolve().parents[1] / "benches" / "vco_ring.py")
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

CELL = """* other cells
.subckt vco_stage ina inb outa outb topa bota topb botb vring vss
xmna outa ina bota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco_stage
.subckt vco vctrl band3 band2 band1 band0 pd_request ibn out outb vdd vss
xmhead vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xmringup vring pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cw_vring vring vss 5f
xstage1 ring4b ring4 ring1 ring1b top1a vss vring bottom1b vring vss vco_stage
xstage2 ring1 ring1b ring2 ring2b vring vss vring vss vring vss vco_stage
xstage3 ring2 ring2b ring3 ring3b vring vss vring vss vring vss vco_stage
xstage4 ring3 ring3b ring4 ring4b vring vss vring vss vring vss vco_stage
cw_ring1 ring1 vss 9.5f
cw_ring4b ring4b vss 10.7f
xmtop1a top1a pd vring vring sky130_fd_pr__pfet_01v8 w=36 l=0.15
xmbottom1b bottom1b pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
xmforce1 ring1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xunit1 ring1 ring1b on1 vring vss vco_unit w=2.77 l=2.77 ws=0.61
xunit2 ring2 ring2b on2 vring vss vco_unit
+ w=2.9 l=2.9 ws=0.66
xunit16 ring4 ring4b vss vring vss vco_unit w=4.19 l=4.19 ws=1.31
xmr1n level1 ring4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xmr3n level2 level1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_level1 level1 vss 1f
cw_level2 level2 vss 2f
.ends vco
"""


def cell(old, new):
    assert old in CELL
    return CELL.replace(old, new)


def names(elements):
    return [line.split()[0] for line in elements]


# the ring's lines

def test_ring_keeps_its_own_lines_and_leaves_the_feed():
    elements, _ = ring.ring_lines(CELL)
    kept = names(elements)
    assert kept[:4] == ["xstage1", "xstage2", "xstage3", "xstage4"]
    for name in ("xmtop1a", "xmbottom1b", "xmforce1", "xunit1", "xunit2", "xunit16", "xmr1n", "xmr3n",
                 "cw_ring1", "cw_ring4b", "cw_level1"):
        assert name in kept
    for name in ("xmhead", "xmringup", "cw_vring"):
        assert name not in kept


def test_continued_unit_line_is_joined():
    elements, _ = ring.ring_lines(CELL)
    assert "xunit2 ring2 ring2b on2 vring vss vco_unit w=2.9 l=2.9 ws=0.66" in elements


def test_band_sets_the_enables_and_pd_runs_the_ring():
    _, ties = ring.ring_lines(CELL)
    assert ties["on1"] == "0" and ties["on2"] == "0"
    assert ties["pd"] == "0" and ties["pdb"] == "{vdd}" and ties["vss"] == "0"
    assert "vring" not in ties
    _, ties = ring.ring_lines(CELL, band=1)
    assert ties["on1"] == "{vdd}" and ties["on2"] == "0"


@pytest.mark.parametrize("old, new", [
    (".subckt vco vctrl", ".subckt vcox vctrl"),
    ("xmr1n level1 ring4 vss", "xmr1n level1 ibn vss"),
    ("xstage1 ", "xring1 "),
    ("xunit1 ring1", "xbank1 ring1"),
])
def test_a_ring_the_bench_cannot_follow_is_refused(old, new):
    text = cell(old, new)
    if new.startswith("xbank"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(("xunit", "+")))
    with pytest.raises(spice.SimulationError):
        ring.ring_lines(text)


def test_deck_puts_vring_on_its_bench_source_and_starts_split():
    deck = ring.ring_deck(CELL, 1.41, 20e-12, 40e-9, "ring_only.txt")
    lines = deck.splitlines()
    assert "vring_bench vring 0 1.41" in lines
    assert ".ic v(ring1)=0 v(ring1b)=1.41" in lines
    assert "tran 2e-11 4e-08 0 2e-11" in lines
    assert "vtie_on1 on1 0 0" in lines


# the frequency and current

def write_table(path, time, a, b, current):
    np.savetxt(path, np.column_stack([time, a, b, current]))
    return path


def ring_wave(tmp_path, hertz, current=-1e-3, supply=1.41, stop=60e-9):
    time = np.arange(0, stop, 1 / (hertz * 50))
    phase = 2 * np.pi * hertz * time
    a = supply / 2 * (1 + np.sin(phase))
    b = supply / 2 * (1 - np.sin(phase))
    return write_table(tmp_path / "ring_only.txt", time, a, b, np.full(time.size, current))


@pytest.mark.parametrize("hertz", [853e6, 426.5e6])
def test_known_frequency_and_current(tmp_path, hertz):
    result = ring.ring_oscillation(ring_wave(tmp_path, hertz), 1.41, 10e-9, 1 / (hertz * 50))
    assert result["frequency"] == pytest.approx(hertz, rel=1e-4)
    assert result["current"] == pytest.approx(1e-3, rel=1e-6)
    assert result["steps"] == pytest.approx(50, rel=1e-3)


def test_current_drawn_from_the_source_is_positive(tmp_path):
    result = ring.ring_oscillation(ring_wave(tmp_path, 853e6, current=+2e-4), 1.41, 10e-9, 1 / (853e6 * 50))
    assert result["current"] == pytest.approx(-2e-4, rel=1e-6)


def test_ring_that_does_not_swing_is_refused(tmp_path):
    path = ring_wave(tmp_path, 853e6, supply=0.5)
    with pytest.raises(MeasureError):
        ring.ring_oscillation(path, 1.41, 10e-9, 1 / (853e6 * 50))


def test_ring_that_drifts_is_refused(tmp_path):
    time = np.arange(0, 60e-9, 20e-12)
    phase = 2 * np.pi * (800e6 * time + 0.5 * 2e15 * time ** 2)
    path = write_table(tmp_path / "ring_only.txt", time, 0.7 * (1 + np.sin(phase)), 0.7 * (1 - np.sin(phase)),
                       np.full(time.size, -1e-3))
    with pytest.raises(MeasureError):
        ring.ring_oscillation(path, 1.41, 10e-9, 20e-12)


def test_too_few_edges_are_refused(tmp_path):
    path = ring_wave(tmp_path, 100e6)
    with pytest.raises(MeasureError):
        ring.ring_oscillation(path, 1.41, 10e-9, 1 / (100e6 * 50))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring.ring_oscillation(tmp_path / "none.txt", 1.41, 10e-9, 20e-12)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2\n1e-12 oops 0.2\n")
    with pytest.raises((ValueError, spice.SimulationError)):
        ring.ring_oscillation(garbled, 1.41, 10e-9, 20e-12)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        ring.ring_oscillation(short, 1.41, 10e-9, 20e-12)


# the common mode

def test_common_mode_deck_opens_the_loop_before_stage_1():
    lines = ring.common_mode_deck(CELL, 1.41, "common_mode.txt").splitlines()
    assert "xstage1 cm_in cm_in cm1 cm1 top1a vss vring bottom1b vring vss vco_stage" in lines
    assert "xstage3 cm2 cm2 cm3 cm3 vring vss vring vss vring vss vco_stage" in lines
    assert "xmr1n level1 cm4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in lines
    assert "wrdata common_mode.txt v(cm4)" in lines


def test_common_mode_deck_needs_ring_nets_on_stage_1():
    with pytest.raises(spice.SimulationError):
        ring.common_mode_deck(cell("xstage1 ring4b ring4 ", "xstage1 ring4b vss "), 1.41, "common_mode.txt")


def logistic(swept, gain, supply=1.4):
    # slope gain at the middle, where the output meets the input
    return supply / (1 + np.exp(-4 * gain / supply * (swept - supply / 2)))


@pytest.mark.parametrize("gain, points", [(0.6, 1), (3.0, 3)])
def test_loop_gain_and_fixed_points(gain, points):
    swept = np.linspace(0, 1.4, 1401)
    largest, found = ring.loop_slopes(swept, logistic(swept, gain))
    assert largest == pytest.approx(gain, rel=1e-3)
    assert found == points


@pytest.mark.parametrize("swept, output", [
    (np.linspace(0, 1.4, 5), np.linspace(0, 1.4, 5)),
    (np.linspace(1.4, 0, 100), np.linspace(0, 1.4, 100)),
    (np.linspace(0, 1.4, 100), np.full(100, np.nan)),
    (np.linspace(0, 1.4, 100), np.linspace(0, 1.4, 99)),
])
def test_garbled_sweep_is_refused(swept, output):
    with pytest.raises(MeasureError):
        ring.loop_slopes(swept, output)


def test_a_short_run_still_gives_its_rough_frequency(tmp_path):
    path = ring_wave(tmp_path, 100e6)
    assert ring.rough_frequency(path, 10e-9) == pytest.approx(100e6, rel=1e-3)


def test_a_ring_at_rest_gives_no_rough_frequency(tmp_path):
    time = np.arange(0, 40e-9, 20e-12)
    path = write_table(tmp_path / "ring_only.txt", time, np.full(time.size, 1.41), np.zeros(time.size),
                       np.full(time.size, -1e-6))
    with pytest.raises(MeasureError):
        ring.rough_frequency(path, 10e-9)
