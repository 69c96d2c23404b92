import sys
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure

CARRIER = 600e6
REFERENCE = 25e6
GAIN = 270e6
RIPPLE = 2e-3


def uneven_time(stop, step, seed=3):
    """A time grid with steps between half and one and a half times the given step, as a simulator writes."""
    steps = step * (0.5 + np.random.default_rng(seed).random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def control(time, amplitude=RIPPLE, frequency=REFERENCE, level=0.72):
    # second harmonic and a small third so only the fundamental may be read
    angle = 2 * np.pi * frequency * time
    return level + amplitude * np.cos(angle + 0.4) + 1.5 * amplitude * np.cos(2 * angle) + 0.3 * amplitude * np.sin(3 * angle)


def carrier(time, amplitude=RIPPLE):
    """Oscillator output whose frequency follows the control: f = f0 + K (v - v0)."""
    index = GAIN * amplitude / REFERENCE
    return np.cos(2 * np.pi * CARRIER * time + index * np.sin(2 * np.pi * REFERENCE * time + 0.4))


# Fourier component

def test_ripple_amplitude_recovered():
    time = uneven_time(200e-9, 20e-12)
    assert measure.fourier_amplitude(time, control(time), REFERENCE, periods=4) == pytest.approx(RIPPLE, rel=0.01)


def test_ripple_amplitude_tracks_a_doubled_ripple():
    time = uneven_time(200e-9, 20e-12)
    single = measure.fourier_amplitude(time, control(time), REFERENCE)
    double = measure.fourier_amplitude(time, control(time, 2 * RIPPLE), REFERENCE)
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_ripple_at_another_frequency_is_not_read():
    time = uneven_time(200e-9, 20e-12)
    at_double = control(time, frequency=2 * REFERENCE)
    assert measure.fourier_amplitude(time, at_double, REFERENCE) < 0.01 * RIPPLE
    # the second harmonic of the 25 MHz ripple is 1.5 times the fundamental; 8 of its periods are 4 of the ripple's
    assert measure.fourier_amplitude(time, control(time), 2 * REFERENCE, periods=8) == pytest.approx(1.5 * RIPPLE, rel=0.01)


def test_only_the_last_periods_count():
    time = uneven_time(200e-9, 20e-12)
    value = control(time)
    value[time < 80e-9] += 0.05 * np.sin(2 * np.pi * REFERENCE * time[time < 80e-9])
    assert measure.fourier_amplitude(time, value, REFERENCE, periods=3) == pytest.approx(RIPPLE, rel=0.01)
    assert measure.fourier_amplitude(time, value, REFERENCE) > 2 * RIPPLE


def test_drift_is_taken_off_when_asked():
    time = uneven_time(200e-9, 20e-12)
    value = control(time) + 0.1 * time / 200e-9
    assert measure.fourier_amplitude(time, value, REFERENCE, detrend=True) == pytest.approx(RIPPLE, rel=0.01)
    assert measure.fourier_amplitude(time, value, REFERENCE) > 1.5 * RIPPLE


@pytest.mark.parametrize("time, value, frequency, periods", [
    ([], [], REFERENCE, None),
    (np.linspace(0, 80e-9, 4001), np.full(4000, 0.7), REFERENCE, None),
    (np.linspace(0, 80e-9, 4001)[::-1], np.full(4001, 0.7), REFERENCE, None),
    (np.linspace(0, 80e-9, 4001), np.r_[np.full(4000, 0.7), np.nan], REFERENCE, None),
    (np.linspace(0, 80e-9, 4001), np.full(4001, 0.7), 0.0, None),
    (np.linspace(0, 80e-9, 4001), np.full(4001, 0.7), REFERENCE, 3),
    (np.linspace(0, 30e-9, 4001), np.full(4001, 0.7), REFERENCE, None),
    (np.linspace(0, 80e-9, 11), np.full(11, 0.7), REFERENCE, None),
])
def test_fourier_refuses_garbled_input(time, value, frequency, periods):
    with pytest.raises(measure.MeasureError):
        measure.fourier_amplitude(time, value, frequency, periods)


# FM sideband

def test_sideband_of_known_ripple():
    # 270 MHz/V times 2 mV is 0.54 MHz of deviation, an index of 0.0216 at 25 MHz
    assert measure.fm_sideband_dbc(GAIN, RIPPLE, REFERENCE) == pytest.approx(20 * np.log10(0.0108), abs=1e-9)
    assert measure.fm_sideband_dbc(GAIN, 2 * RIPPLE, REFERENCE) - measure.fm_sideband_dbc(GAIN, RIPPLE, REFERENCE) \
        == pytest.approx(6.0206, abs=1e-3)


def test_sideband_matches_the_spectrum_of_the_carrier():
    time = uneven_time(160e-9, 4e-12)
    ripple = measure.fourier_amplitude(time, control(time), REFERENCE)
    # three reference periods hold whole periods of the carrier and of both sidebands
    upper = measure.fourier_amplitude(time, carrier(time), CARRIER + REFERENCE, periods=75)
    lower = measure.fourier_amplitude(time, carrier(time), CARRIER - REFERENCE, periods=69)
    centre = measure.fourier_amplitude(time, carrier(time), CARRIER, periods=72)
    figure = measure.fm_sideband_dbc(GAIN, ripple, REFERENCE)
    assert figure == pytest.approx(20 * np.log10(upper / centre), abs=0.2)
    assert figure == pytest.approx(20 * np.log10(lower / centre), abs=0.2)


@pytest.mark.parametrize("gain, amplitude, frequency", [
    (0.0, RIPPLE, REFERENCE), (GAIN, 0.0, REFERENCE), (GAIN, -RIPPLE, REFERENCE), (GAIN, RIPPLE, 0.0),
    (np.nan, RIPPLE, REFERENCE), (GAIN, 0.1, REFERENCE),
])
def test_sideband_refuses_bad_input(gain, amplitude, frequency):
    with pytest.raises(measure.MeasureError):
        measure.fm_sideband_dbc(gain, amplitude, frequency)


# opened replica loop

PUMP = """* pump
.subckt cp_opamp inp inm out ibp cal vdd vss
xm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cp_opamp
.subckt cp_vbiasp ctl ibn vbp vdd vss
xm2 vbp ctl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends cp_vbiasp
.subckt chargepump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss
xopamp out fb ctl ibp cal vdd vss cp_opamp
xvbiasp ctl ibn vbp vdd vss cp_vbiasp
cw_ctl ctl vss 3f
.ends chargepump
"""


def bench():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import spur
    return spur


def test_opened_pump_cuts_only_the_generator_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP)
    text, output = bench().open_pump(netlist)
    assert output == "ctl"
    lines = text.splitlines()
    assert lines[0].split()[1] == "chargepump_open" and lines[0].split()[-1] == "ctl_hold"
    assert "xvbiasp ctl_hold ibn vbp vdd vss cp_vbiasp" in lines
    assert "xopamp out fb ctl ibp cal vdd vss cp_opamp" in lines
    assert lines[-1] == ".ends chargepump_open"


FLAT_PUMP = """* pump, extracted
.subckt chargepump up upb dn dnb trim2 trim1 trim0 ibn ibp cal out vdd vss
X0 ctl xopamp_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
X1 vbp ctl xvbiasp_sdeg vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
Cw0 ctl vss 1e-15
.ends chargepump
"""


def test_opened_flat_pump_cuts_the_gates_on_the_opamp_output(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_PUMP)
    text, output = bench().open_pump(netlist)
    assert output == "ctl"
    lines = text.splitlines()
    assert lines[0].split()[-1] == "ctl_hold"
    assert lines[2].startswith("X1 vbp ctl_hold xvbiasp_sdeg vss")
    assert lines[1].startswith("X0 ctl xopamp_d1") and lines[3].startswith("Cw0 ctl vss")


def test_opened_flat_pump_needs_a_gate_on_ctl(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_PUMP.replace("X1 vbp ctl ", "X1 vbp other "))
    with pytest.raises(RuntimeError):
        bench().open_pump(netlist)


@pytest.mark.parametrize("change", [
    ("xvbiasp ctl ibn", "xvbiasp other ibn"),
    ("xopamp out fb ctl ibp cal vdd vss cp_opamp\n", ""),
    (".subckt chargepump ", ".subckt chargepump_old "),
    ("inp inm out ibp", "inp inm drive ibp"),
])
def test_opened_pump_refuses_a_netlist_it_can_not_cut(tmp_path, change):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP.replace(*change))
    with pytest.raises(RuntimeError):
        bench().open_pump(netlist)


# band search

def bands(at_target, step=0.06):
    """Frequencies at the preset of 16 bands falling by a fixed ratio, band at_target running at 600 MHz."""
    return 600e6 * (1 + step) ** (at_target - np.arange(16))


@pytest.mark.parametrize("shift, chosen", [(0.2, 6), (-0.2, 6), (0.8, 7), (-0.8, 5)])
def test_band_search_keeps_the_nearer_neighbour(shift, chosen):
    # shift moves the target between bands 6 and its neighbours, so either side may be the nearer
    assert bench().search_band(bands(6 + shift)) == chosen


def test_band_search_refuses_an_uncounted_band_it_must_compare():
    table = bands(6.5)
    table[7] = np.nan
    with pytest.raises(RuntimeError):
        bench().search_band(table)
    table = bands(6.5)
    table[12:] = np.nan
    assert bench().search_band(table) in (6, 7)


# largest steps

@pytest.mark.parametrize("text, step", [(None, 200e-12), ("1", 200e-12), ("0.5", 100e-12)])
def test_largest_step_follows_the_scale(monkeypatch, text, step):
    if text is None:
        monkeypatch.delenv("OSSCPCLK_STEP_SCALE", raising=False)
    else:
        monkeypatch.setenv("OSSCPCLK_STEP_SCALE", text)
    assert bench().largest_step(200e-12) == pytest.approx(step, rel=1e-12)
