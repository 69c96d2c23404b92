import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vco_smallsignal", ROOT / "benches" / "vco_smallsignal.py")
smallsignal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(smallsignal)

FREQUENCY = np.logspace(3, 9, 121)
LOCK = {"vctrl_v": 0.8, "band": 5, "vdd_v": 1.8, "ring_supply_v": 1.5, "ring_current_a": 7.3e-4,
        "ring_resistance_ohm": 630.0, "ring_capacitance_f": 2e-12}

CELL = """.subckt vco vctrl band3 band2 band1 band0 pd_request ibn out outb vdd vss
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvi mirror vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdiode mirror gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhead vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmamp gate mirror vring vss amplifier
xstage1 ring4b ring4 ring1 ring1b vring vss vring vss vring vss vco_stage
xunit1 ring1 ring1b on1 vss vco_unit w=2.77 l=2.77 ws=0.61
xretime pd_request outb pd vdd vss vco_pd_retime
cw_vring vring vss 5f
.ends vco
"""


def two_port(frequency, driver, source, load):
    """Both injection runs of a unilateral loop: the driver's transconductance, its and the load's admittance."""
    share = driver - source - load
    drive_voltage = (load - driver) / share
    load_voltage = drive_voltage + 1
    source_current = load / share
    return drive_voltage, load_voltage, source_current


def single_pole(gain, pole):
    """Admittances of a loop with DC gain `gain` and one pole at `pole`, all in the driver."""
    omega = 2 * np.pi * FREQUENCY
    source = 1e-5 * (1 + 1j * omega / (2 * np.pi * pole))
    return -gain * 1e-5, source, np.full_like(source, 1e-12)


# loop gain from the two injections

def test_loop_gain_recovered_exactly():
    omega = 2 * np.pi * FREQUENCY
    driver, source, load = -1e-3, 1e-5 + 1j * omega * 1e-12, 1e-6 + 1j * omega * 2e-13
    expected = -driver / (source + load)
    gain = smallsignal.loop_gain(*two_port(FREQUENCY, driver, source, load))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_loop_gain_positive_for_negative_feedback_and_negative_otherwise():
    assert smallsignal.loop_gain(*two_port(FREQUENCY, -1e-3, 1e-5, 1e-6)).real > 0
    assert smallsignal.loop_gain(*two_port(FREQUENCY, 1e-3, 1e-5, 1e-6)).real < 0


def test_unity_crossing_of_one_pole():
    gain = 100 / (1 + 1j * FREQUENCY / 1e5)
    crossing, margin = smallsignal.unity_crossing(FREQUENCY, gain)
    assert crossing == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90.6, abs=0.5)


def test_unity_crossing_of_two_poles():
    def gain(frequency):
        return 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 7.86e6))

    dense = np.logspace(6, 8, 200001)
    expected = dense[np.argmin(np.abs(np.abs(gain(dense)) - 1))]
    crossing, margin = smallsignal.unity_crossing(FREQUENCY, gain(FREQUENCY))
    assert crossing == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain(expected))), abs=1)
    assert 40 < margin < 55


def test_unity_crossing_from_the_injections():
    gain = smallsignal.loop_gain(*two_port(FREQUENCY, *single_pole(200, 5e4)))
    crossing, margin = smallsignal.unity_crossing(FREQUENCY, gain)
    assert crossing == pytest.approx(1e7, rel=0.02)
    assert margin == pytest.approx(90, abs=1)


def test_unity_crossing_refuses_what_it_cannot_decide():
    with pytest.raises(spice.SimulationError):
        smallsignal.unity_crossing(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e5))
    with pytest.raises(spice.SimulationError):
        smallsignal.unity_crossing(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(spice.SimulationError):
        smallsignal.unity_crossing(FREQUENCY, -100 / (1 + 1j * FREQUENCY / 1e5))


# flicker corner

def test_flicker_corner_of_known_spectrum():
    white = np.full(FREQUENCY.size, 4e-16)
    flicker = 4e-16 * 2.5e5 / FREQUENCY
    assert smallsignal.flicker_corner(FREQUENCY, flicker, white) == pytest.approx(2.5e5, rel=0.01)
    assert smallsignal.flicker_corner(FREQUENCY, 2 * flicker, white) == pytest.approx(5e5, rel=0.01)


def test_flicker_corner_outside_the_sweep_fails():
    white = np.full(FREQUENCY.size, 4e-16)
    with pytest.raises(spice.SimulationError):
        smallsignal.flicker_corner(FREQUENCY, 4e-16 * 1e2 / FREQUENCY, white)
    with pytest.raises(spice.SimulationError):
        smallsignal.flicker_corner(FREQUENCY, 4e-16 * 1e10 / FREQUENCY, white)


# noise shares

def noise_columns(diode=3e-8, resistor=1e-8):
    frequency = np.logspace(1, 9, 81)
    flicker = diode * np.sqrt(1e5 / frequency)
    total = np.sqrt(diode ** 2 + flicker ** 2)
    return {
        "frequency": frequency,
        "inoise_spectrum": total,
        "onoise_spectrum": np.sqrt(total ** 2 + resistor ** 2),
        "onoise.m.xdut.xmdiode.msky130_fd_pr__pfet_01v8_lvt": total,
        "onoise.m.xdut.xmdiode.msky130_fd_pr__pfet_01v8_lvt.1overf": flicker,
        "onoise.m.xdut.xmdiode.msky130_fd_pr__pfet_01v8_lvt.id": np.full(frequency.size, diode),
        "onoise_r.xbias.xrs.rbody": np.full(frequency.size, resistor),
        "onoise_r.xbias.xrs.rbody_thermal": np.full(frequency.size, resistor),
        "onoise_r.xbias.xrs.rbody_1overf": np.zeros(frequency.size),
    }


def test_noise_shares_and_corner():
    figures = smallsignal.noise_figures(noise_columns(), 500.0)
    diode = 9e-16 * (1 + 0.1)
    assert figures["shares"]["xmdiode"] == pytest.approx(diode / (diode + 1e-16), rel=1e-6)
    assert figures["shares"]["biasgen.xrs"] == pytest.approx(1e-16 / (diode + 1e-16), rel=1e-6)
    assert sum(figures["shares"].values()) == pytest.approx(1, abs=1e-9)
    assert figures["ring_noise_a2_per_hz"] == pytest.approx((diode + 1e-16) / 500 ** 2, rel=1e-6)
    assert figures["flicker_corner_hz"] == pytest.approx(1e5 * 9e-16 / (9e-16 + 1e-16), rel=0.02)


def test_noise_shares_follow_the_larger_source_in_either_order():
    first = smallsignal.noise_figures(noise_columns(diode=3e-8, resistor=1e-8), 500.0)["shares"]
    second = smallsignal.noise_figures(noise_columns(diode=1e-8, resistor=3e-8), 500.0)["shares"]
    assert max(first, key=first.get) == "xmdiode"
    assert max(second, key=second.get) == "biasgen.xrs"


def test_noise_with_a_missing_source_or_an_unknown_vector_fails():
    columns = noise_columns()
    del columns["onoise_r.xbias.xrs.rbody"]
    with pytest.raises(spice.SimulationError):
        smallsignal.noise_figures(columns, 500.0)
    columns = noise_columns()
    columns["onoise_q.xdut.xq1"] = columns["onoise_spectrum"]
    with pytest.raises(spice.SimulationError):
        smallsignal.noise_figures(columns, 500.0)


def test_device_names():
    assert smallsignal.device_name("xdut.xmdiode") == "xmdiode"
    assert smallsignal.device_name("xdut.xd1.x0") == "xd1"
    assert smallsignal.device_name("xbias.xm1") == "biasgen.xm1"
    assert smallsignal.device_name("xpump_bias") == "bench.xpump_bias"


# cell copy

def test_cell_copy_replaces_the_ring_and_breaks_the_mirror_gates():
    copy = smallsignal.cell_copy(CELL, LOCK)
    lines = {line.split()[0]: line.split() for line in copy.splitlines() if line and not line.startswith(("*", "."))}
    assert copy.startswith(".subckt vco_smallsignal vctrl band3 band2 band1 band0 pd_request ibn out outb vdd vss")
    assert not any(name.startswith(("xstage", "xunit", "xretime")) for name in lines)
    assert lines["xmdiode"][2] == "gate_load" and lines["xmhead"][2] == "gate_load"
    assert lines["xmamp"][1] == "gate_drive"
    assert float(lines["gring"][5]) == pytest.approx(1 / 630, rel=1e-5)
    assert float(lines["iring"][4]) == pytest.approx(7.3e-4 - 1.5 / 630, rel=1e-5)
    assert lines["vinject"][1:3] == ["gate_load", "gate_drive"]
    assert lines["vforcepd"][1:4] == ["pd", "vss", "0"]


def test_cell_copy_refuses_a_cell_it_cannot_follow():
    with pytest.raises(spice.SimulationError):
        smallsignal.cell_copy(CELL.replace("xmdiode mirror gate", "xmdiode mirror other"), LOCK)
    with pytest.raises(spice.SimulationError):
        smallsignal.cell_copy(CELL.replace(" outb vdd vss\n", " outb vdd\n", 1), LOCK)
    with pytest.raises(spice.SimulationError):
        smallsignal.cell_copy(CELL.replace(".subckt vco ", ".subckt vco_other "), LOCK)


def test_lock_point_checked():
    for key in ("ring_resistance_ohm", "band"):
        broken = dict(LOCK)
        del broken[key]
        with pytest.raises(spice.SimulationError):
            smallsignal.check_lock(broken)
    with pytest.raises(spice.SimulationError):
        smallsignal.check_lock(dict(LOCK, ring_resistance_ohm=-630.0))
    with pytest.raises(spice.SimulationError):
        smallsignal.check_lock(dict(LOCK, band=16))
    assert smallsignal.check_lock(LOCK)["band"] == 5


# wrdata files

def test_read_columns_joins_complex_vectors(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" frequency v(xdut.vring) v(xdut.vring)\n 1e3 0.3 0.01\n 1e6 0.2 -0.1\n")
    columns = smallsignal.read_columns(path)
    assert columns["v(xdut.vring)"][1] == pytest.approx(0.2 - 0.1j)
    assert smallsignal.at_frequency(columns["frequency"], columns["v(xdut.vring)"], 1e6) == pytest.approx(0.2 - 0.1j)
    with pytest.raises(spice.SimulationError):
        smallsignal.at_frequency(columns["frequency"], columns["v(xdut.vring)"], 1e5)


def test_read_columns_refuses_garbled_or_missing_files(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" frequency v(xdut.vring) v(xdut.vring)\n 1e3 0.3\n")
    with pytest.raises(spice.SimulationError):
        smallsignal.read_columns(path)
    path.write_text(" frequency v(xdut.vring)\n 1e3 nonsense\n")
    with pytest.raises(spice.SimulationError):
        smallsignal.read_columns(path)
    with pytest.raises(spice.SimulationError):
        smallsignal.read_columns(tmp_path / "absent.txt")
