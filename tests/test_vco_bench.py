import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure, spice

SPEC = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parents[1] / "benches" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

CELL = """* other cells
.subckt vco_stage a b vring vss
xmna b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco_stage
.subckt vco vctrl band3 band2 band1 band0 pd ibn out outb vdd vss
xmoff pbias vdd offset vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xmoffgs pbias ibn offsetgs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xmvi pbias vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xmdiode mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xmheada vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=10
xmheadb vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=0.35 m=5 nf=2
xstage1 ring4 ring1 vring vss vco_stage
.ends vco
"""


def cell(old, new):
    assert old in CELL
    return CELL.replace(old, new)


# ammeters and the design ratio

def test_meters_go_in_every_drain_with_current_into_the_ring_positive():
    text, ring, vtoi, ratio = vco.metered_netlist(CELL)
    assert ring == ["v.xdut.vmeter_xmheada#branch", "v.xdut.vmeter_xmheadb#branch"]
    assert sorted(vtoi) == sorted(f"v.xdut.vmeter_{name}#branch" for name in ("xmoff", "xmoffgs", "xmvi"))
    lines = text.splitlines()
    assert "xmheada vmeter_xmheada_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=10" in lines
    assert "vmeter_xmheada vmeter_xmheada_drain vring 0" in lines
    assert "vmeter_xmvi pbias vmeter_xmvi_drain 0" in lines
    assert f"{vco.PROBE_SOURCE} 0 vring dc 0" in lines
    assert "xmna b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines


def test_design_ratio_counts_m_and_not_nf():
    assert vco.metered_netlist(CELL)[3] == pytest.approx((40 * 10 + 20 * 5) / 40)
    halved = cell("xmdiode mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35",
                  "xmdiode mirror pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2")
    assert vco.metered_netlist(halved)[3] == pytest.approx(500 / 80)


@pytest.mark.parametrize("old, new", [
    ("xmvi pbias", "xmvtoi pbias"),
    ("xmdiode mirror", "xmbias mirror"),
    ("xmheada vring", "xmheada vring_top"),
    ("xmheada vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=10",
     "xmheada vring pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35"),
    (".subckt vco vctrl", ".subckt vcox vctrl"),
])
def test_meters_refuse_a_cell_they_cannot_follow(old, new):
    with pytest.raises(spice.SimulationError):
        vco.metered_netlist(cell(old, new))


def test_no_header_is_refused():
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith(("xmhead", "+")))
    with pytest.raises(spice.SimulationError):
        vco.metered_netlist(text)


# deck settings

def test_compose_lines_keep_negative_values_apart(tmp_path, monkeypatch):
    (tmp_path / "test.sp").write_text("* title\n.control\nset name = 0\ncompose temps values 1\n.endc\n")
    monkeypatch.setattr(vco, "BENCHES", tmp_path)
    _, body = vco.deck("test.sp", {"name": "( a b )", "temps": [125, -40, -40]})
    assert "compose temps values 125 (-40) (-40)" in body
    assert "set name = ( a b )" in body
    with pytest.raises(spice.SimulationError):
        vco.deck("test.sp", {"missing": 1})


def test_points_carry_their_window_and_step():
    log = "point curve_1.3_0.txt 4 1.3 1.2E-08 1.7E-08 2.1E-11\npoint lock_0.7.txt 5 0.7 1e-8 2e-8\n"
    assert vco.held_points(log) == [("curve_1.3_0.txt", 4, 1.3, 1.2e-8, 1.7e-8, 2.1e-11)]
    assert vco.probe_step("probe lock_0.7.txt 2.5E-08 3.5E-08 3E-05\n", "lock_0.7.txt") == (2.5e-8, 3.5e-8, 3e-5)
    with pytest.raises(spice.SimulationError):
        vco.probe_step("", "lock_0.7.txt")
    log = "push lock_0.7.txt -1 1.75 4e-8 5e-8\npush lock_0.7.txt 1 1.85 6e-8 7e-8\n"
    assert vco.pushed_points(log, "lock_0.7.txt") == [("low", 1.75, 4e-8, 5e-8), ("high", 1.85, 6e-8, 7e-8)]
    with pytest.raises(spice.SimulationError):
        vco.pushed_points(log.splitlines()[0], "lock_0.7.txt")


# one point's table

def write_point(path, frequency=600e6, stop=20e-9, step=None, ring=(0.5e-3, 0.25e-3), vtoi=(30e-6, 20e-6)):
    step = step or 1 / frequency / 60
    time = np.arange(0, stop, step)
    out = np.where(np.mod(time * frequency + 0.25, 1) < 0.5, 1.8, 0.0)
    current = np.full(time.size, -1e-3)
    vring = 1.5 + 0.02 * np.sin(2 * np.pi * frequency * time)
    columns = [time, out, current, vring, *[np.full(time.size, value) for value in ring + vtoi]]
    np.savetxt(path, np.column_stack(columns))
    names = [f"ring{index}" for index in range(len(ring))], [f"vtoi{index}" for index in range(len(vtoi))]
    return names, step


def test_point_gives_frequency_and_metered_means(tmp_path):
    meters, step = write_point(tmp_path / "point.txt")
    values = vco.oscillation(tmp_path / "point.txt", 1.8, 2e-9, 19e-9, step, meters)
    assert values["frequency"] == pytest.approx(600e6, rel=1e-3)
    assert values["current"] == pytest.approx(1e-3)
    assert values["vring"] == pytest.approx(1.5, abs=1e-4)
    assert values["ring_current"] / values["vtoi_current"] == pytest.approx(15.0)


def test_point_with_coarse_steps_fails(tmp_path):
    meters, step = write_point(tmp_path / "point.txt", step=1 / 600e6 / 60)
    with pytest.raises(spice.SimulationError):
        vco.oscillation(tmp_path / "point.txt", 1.8, 2e-9, 19e-9, 1 / 600e6 / 40, meters)


def test_point_with_missing_columns_fails(tmp_path):
    meters, step = write_point(tmp_path / "point.txt", ring=(0.5e-3,))
    with pytest.raises(spice.SimulationError):
        vco.oscillation(tmp_path / "point.txt", 1.8, 2e-9, 19e-9, step, (meters[0] + ["extra"], meters[1]))


# ring at the lock point

def lock_points(resistance=600.0, gain=800e6):
    """Ring points along vctrl with I = 1 mA + 1 mA/V (vctrl - 0.8), V = 1.5 + R (I - 1 mA), f = 600 MHz + gain (V - 1.5)."""
    points = {}
    for vctrl in (0.4, 0.625, 0.78, 0.85, 1.075, 1.3):
        current = 1e-3 + 1e-3 * (vctrl - 0.8)
        supply = 1.5 + resistance * (current - 1e-3)
        points[vctrl] = {"ring_current": current, "vring": supply, "frequency": 600e6 + gain * (supply - 1.5)}
    return points


def test_ring_gains_at_lock():
    ring = vco.ring_at_lock(lock_points(), 0.78)
    assert ring["resistance"] == pytest.approx(600.0)
    assert ring["df_dv"] == pytest.approx(800e6)
    assert ring["df_di"] == pytest.approx(800e6 * 600.0)
    assert vco.ring_at_lock(lock_points(resistance=300.0), 0.78)["resistance"] == pytest.approx(300.0)


def test_ring_falling_with_vctrl_fails():
    with pytest.raises(spice.SimulationError):
        vco.ring_at_lock(lock_points(gain=-800e6), 0.78)


# control path noise

def test_control_noise_known_answer():
    # df/dI of 1e12 Hz/A and 2e-24 A^2/Hz give 1e24 * 2e-24 / 2e12 = 1e-12, -120 dBc/Hz
    assert vco.control_noise_dbc_hz(1e12, 2e-24) == pytest.approx(-120.0)
    assert vco.control_noise_dbc_hz(2e12, 2e-24) == pytest.approx(-120.0 + 20 * np.log10(2))
    with pytest.raises(measure.MeasureError):
        vco.control_noise_dbc_hz(1e12, -1e-24)


def test_largest_shares_in_both_orders():
    expected = [("xmdiode", 0.5), ("xmvi", 0.3), ("xroff", 0.1)]
    assert vco.largest_shares({"xmvi": 0.3, "xmdiode": 0.5, "xmhead": 0.05, "xroff": 0.1}) == expected
    assert vco.largest_shares({"xroff": 0.1, "xmhead": 0.05, "xmdiode": 0.5, "xmvi": 0.3}) == expected
    with pytest.raises(measure.MeasureError):
        vco.largest_shares({})


def fake_small_signal(noise):
    result = {"supply_gain_1mhz": 0.05, "supply_gain_low": 0.01, "mirror_ugf_mhz": 9.0, "mirror_pm_deg": 60.0}
    if noise:
        result |= {"ring_noise_a2_per_hz": 2e-24, "flicker_corner_hz": 2e5, "shares": {"xmdiode": 0.6, "xmvi": 0.4}}
    return result


def test_small_signal_figures_from_a_fake():
    ring = {"df_dv": 800e6, "df_di": 1e12, "resistance": 600.0}
    figures, shares = vco.small_signal_figures(fake_small_signal(True), ring, True)
    assert figures["supply_pushing_mhz_per_v"] == pytest.approx(40.0)
    assert figures["control_noise_dbc_hz"] == pytest.approx(-120.0)
    assert figures["control_flicker_corner_khz"] == pytest.approx(200.0)
    assert shares == [("xmdiode", 0.6), ("xmvi", 0.4)]
    figures, shares = vco.small_signal_figures(fake_small_signal(False), ring, False)
    assert "control_noise_dbc_hz" not in figures and shares == []


def test_small_signal_result_missing_a_figure_fails():
    ring = {"df_dv": 800e6, "df_di": 1e12, "resistance": 600.0}
    with pytest.raises(spice.SimulationError):
        vco.small_signal_figures(fake_small_signal(False), ring, True)


def test_supply_headroom_takes_the_highest_ring_supply():
    points = [{"vring": 1.2}, {"vring": 1.45}, {"vring": 0.9}]
    assert vco.supply_headroom(points, 1.71) == pytest.approx(0.26, rel=1e-9, abs=0)
    assert vco.supply_headroom(points[::-1], 1.71) == pytest.approx(0.26, rel=1e-9, abs=0)
    assert vco.supply_headroom([{"vring": 1.41}], 1.71) == pytest.approx(0.30, rel=1e-9, abs=0)


@pytest.mark.parametrize("points, vdd", [([], 1.8), ([{"vring": float("nan")}], 1.8), ([{"vring": -0.1}], 1.8),
                                         ([{"vring": 1.0}], 0.0)])
def test_supply_headroom_refuses_missing_or_garbled_points(points, vdd):
    with pytest.raises(measure.MeasureError):
        vco.supply_headroom(points, vdd)


def test_supply_headroom_needs_the_ring_supply():
    with pytest.raises(KeyError):
        vco.supply_headroom([{"current": 1e-3}], 1.8)
