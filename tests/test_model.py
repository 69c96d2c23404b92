import json
import math

import numpy as np
import pytest

from model import blocks, linear
from model.loop import PERIOD, Loop, _vctrl_at, step_response
from model.parameters import ParameterError, Parameters

R, C1, C2 = 33e3, 24e-12, 1e-12


def parameters(kvco=270e6, icp=17.5e-6, up_share=1.0, net=0.0, resistance=R):
    """Straight tuning curves, flat over temperature, and a pump of 2.5 uA a unit."""
    vctrl = [0.4, 0.625, 0.85, 1.075, 1.3]
    bands = list(range(16))
    table = []
    for band in bands:
        centre = 735e6 * 0.955 ** band
        gain = kvco * centre / 600e6
        row = [centre + gain * (level - 0.85) for level in vctrl]
        table.append([row, row, row])
    trims = [0, 3, 7]
    pump_v = [0.35, 0.85, 1.35]
    scale = icp / 17.5e-6
    up = [[2.5e-6 * (4 + trim) * scale * up_share for _ in pump_v] for trim in trims]
    down = [[2.5e-6 * (4 + trim) * scale for _ in pump_v] for trim in trims]
    return Parameters(
        temperatures_c=[-40.0, 27.0, 125.0], vctrl_v=vctrl, bands=bands, frequency_hz=table, trims=trims,
        pump_vctrl_v=pump_v, up_current_a=up, down_current_a=down, net_charge_c=[[net] * 3 for _ in trims],
        resistance_ohm=resistance, c1_f=C1, c2_f=C2, reset_pulse_s=2.5e-9, pherr_window_s=4.5e-9, vref_v=0.85,
        vlo_v=0.4, vhi_v=1.3, bias_settle_s=2e-6, replica_settle_s=5e-6, corner="tt", source="tests/test_model.py")


# filter

def test_filter_step_matches_circuit_equations():
    # constant current into R + C1 with C2 across: integrate the two node equations finely
    current, start_v2, start_v1, span = 20e-6, 0.9, 0.8, 50e-9
    tau = R * C1 * C2 / (C1 + C2)
    charge = C1 * start_v1 + C2 * start_v2
    v2, v1 = _vctrl_at(span, charge, start_v2 - start_v1, current, C1, C2, tau)
    a, b, steps = start_v2, start_v1, 200000
    dt = span / steps
    for _ in range(steps):
        flow = (a - b) / R
        a += (current - flow) / C2 * dt
        b += flow / C1 * dt
    assert v2 == pytest.approx(a, abs=2e-5)
    assert v1 == pytest.approx(b, abs=2e-5)
    assert C1 * v1 + C2 * v2 == pytest.approx(charge + current * span, rel=1e-12)


def test_filter_settles_to_shared_voltage_without_current():
    tau = R * C1 * C2 / (C1 + C2)
    v2, v1 = _vctrl_at(50 * tau, C1 * 0.5 + C2 * 1.5, 1.0, 0.0, C1, C2, tau)
    assert v2 == pytest.approx((C1 * 0.5 + C2 * 1.5) / (C1 + C2), abs=1e-9)
    assert v1 == pytest.approx(v2, abs=1e-9)


def test_whole_node_adds_every_block_on_vctrl():
    top = """* top
.subckt osscpclk ref vdd vss
xpump up upb dn dnb t2 t1 t0 ibn ibp cal vctrl vdd vss chargepump
xfilter vctrl cal vref vdd vss loopfilter
xvco vctrl b3 b2 b1 b0 pd ibn_vco out
+ outb vdd vss vco
xwindow vctrl pd ibn_cmp vref vlo vhi vdd vss window
xdivider out r3 r2 r1 r0 div vdd vss divider
cw_vctrl vctrl vss 30f
cw_out out vss 15f
.ends osscpclk
"""
    cells, wires = blocks.node_loads(top)
    assert sorted(cells) == ["chargepump", "loopfilter", "vco", "window"]
    assert wires == pytest.approx(30e-15)
    parts = {"chargepump": 209e-15, "vco": 21e-15, "window": 20e-15}
    assert blocks.whole_node(0.8e-12, parts, cells, wires) == pytest.approx(1.08e-12, rel=1e-9)

    # a block on vctrl that was not measured, or a measurement of a block that is not there, fails
    with pytest.raises(blocks.measure.MeasureError):
        blocks.whole_node(0.8e-12, {"chargepump": 209e-15, "vco": 21e-15}, cells, wires)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.whole_node(0.8e-12, parts | {"divider": 5e-15}, cells, wires)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.whole_node(0.8e-12, parts | {"vco": -21e-15}, cells, wires)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.node_loads(top.replace("cw_out out", "rbleed vctrl"))
    with pytest.raises(ValueError):
        blocks.node_loads(top.replace("30f", "thirty"))


def test_flat_deck_node_loads_skip_subcircuits_and_control():
    deck = """* settling run
.param vstart=0.85
xpump up upb dn dnb t2 t1 t0 ibn ibp cal vctrl vdut 0 chargepump
xfilter vctrl cal vref vdut 0 loopfilter
cw_vctrl vctrl 0 30f
cvco_gate vctrl 0 0.1p
bvco 0 phase i = v(vctrl)
.subckt load a b
cinside vctrl b 5p
.ends load
.control
let c = 1
.endc
"""
    cells, wires = blocks.node_loads(deck, top=None)
    assert sorted(cells) == ["chargepump", "loopfilter"]
    assert wires == pytest.approx(130e-15)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.node_loads(deck.replace("cw_vctrl vctrl 0 30f", "rleak vctrl 0 1meg"), top=None)


def test_capacitance_from_admittance():
    admittance = complex(1e-9, 2 * math.pi * 10e6 * 0.2e-12)
    assert blocks.capacitance(admittance) == pytest.approx(0.2e-12, rel=1e-9)
    assert blocks.capacitance(admittance, hertz=1e6) == pytest.approx(2e-12, rel=1e-9)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.capacitance(admittance.conjugate())
    with pytest.raises(blocks.measure.MeasureError):
        blocks.capacitance(complex(0, float("nan")))


def test_spice_numbers():
    assert blocks.spice_number("30f") == pytest.approx(30e-15)
    assert blocks.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        blocks.spice_number("{c}")


def test_turn_on_of_a_known_pulse():
    # up on for 3 ns from 10 ns, the current rising with a 0.3 ns delay and a 0.1 ns ramp; a short pulse
    # is left out
    time_s = np.linspace(0, 40e-9, 40001)
    switch = 1.8 * (((time_s > 10e-9) & (time_s < 13e-9)) | ((time_s > 30e-9) & (time_s < 30.5e-9)))
    current = 17e-6 * np.clip((time_s - 10.3e-9) / 0.1e-9, 0, 1) * (time_s < 13.4e-9)
    delay = blocks.turn_on(time_s, switch, current, 0.9, 17e-6)
    assert delay == pytest.approx(0.35e-9, abs=5e-12)
    assert blocks.turn_on(time_s, switch, -current, 0.9, -17e-6) == pytest.approx(delay)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.turn_on(time_s, switch, current, 0.9, -17e-6)


def test_filter_values_solve_from_admittance():
    def admittance(hertz):
        s = 2j * math.pi * hertz
        return s * C2 + 1 / (R + 1 / (s * C1))

    resistance, c1, c2 = blocks.solve_filter(1e3, admittance(1e3), 10e6, admittance(10e6))
    assert resistance == pytest.approx(R, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)


# linear twin

def test_phase_margin_by_hand():
    # at 1 MHz the loop gain of the nominal design is near 1; the margin is the zero's lead less the
    # pole's lag and the half-period delay, which gives about 60 degrees
    margin, crossover = linear.phase_margin(17.5e-6, 270e6, 24, R, C1, C2)
    cs = C1 * C2 / (C1 + C2)
    by_hand = math.degrees(math.atan(2 * math.pi * crossover * R * C1) - math.atan(2 * math.pi * crossover * R * cs)
                           - math.pi * crossover * PERIOD)
    gain = 17.5e-6 * 270e6 / 24 * abs(linear.filter_impedance(2j * math.pi * crossover, R, C1, C2)) \
        / (2 * math.pi * crossover)
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(by_hand, abs=1e-6)
    assert 0.9e6 < crossover < 1.1e6
    assert margin == pytest.approx(60.2, abs=0.5)


def test_phase_margin_falls_when_pump_current_doubles():
    nominal, crossover = linear.phase_margin(17.5e-6, 270e6, 24, R, C1, C2)
    doubled, higher = linear.phase_margin(35e-6, 270e6, 24, R, C1, C2)
    assert higher > 1.7 * crossover
    assert nominal - doubled > 8


def test_phase_margin_falls_with_a_short_resistor():
    nominal, _ = linear.phase_margin(17.5e-6, 270e6, 24, R, C1, C2)
    short, _ = linear.phase_margin(17.5e-6, 270e6, 24, R / 10, C1, C2)
    assert nominal > 55 > 50 > short


def test_band_margin_uses_gain_at_lock_point():
    margin = linear.band_margin(parameters(), 4, 3, 8, 27.0)
    centre = 735e6 * 0.955 ** 4
    assert margin["kvco_hz_per_v"] == pytest.approx(270e6 * centre / 600e6, rel=1e-9)
    assert margin["vctrl_v"] == pytest.approx(0.85 + (600e6 - centre) / margin["kvco_hz_per_v"], rel=1e-9)
    assert margin["icp_a"] == pytest.approx(17.5e-6)


def test_lock_point_outside_band_fails():
    with pytest.raises(ParameterError):
        linear.lock_point(parameters(), 0, 27.0, 16)


# sampled loop

def test_sampled_gain_matches_the_aliased_continuous_gain():
    # the z-transform of the sampled loop is the sum of the continuous gain over every alias
    args = (17.5e-6, 270e6, 24, R, C1, C2)
    k = np.arange(-200000, 200001)
    for hertz in (0.3e6, 1e6, 7e6):
        for delay in (0.0, 3e-9, 45e-9):
            aliases = hertz + k / PERIOD
            continuous = linear.open_loop_gain(aliases, *args, period=0.0) * np.exp(-2j * np.pi * aliases * delay)
            assert linear.sampled_gain(hertz, *args, delay_s=delay) == pytest.approx(continuous.sum(), rel=1e-5)


def test_sampled_margin_lies_between_the_bound_and_the_continuous_loop():
    bound, _ = linear.phase_margin(17.5e-6, 270e6, 24, R, C1, C2)
    continuous, _ = linear.phase_margin(17.5e-6, 270e6, 24, R, C1, C2, period=0.0)
    sampled, crossover = linear.sampled_phase_margin(17.5e-6, 270e6, 24, R, C1, C2)
    assert bound + 3 < sampled < continuous
    assert 0.9e6 < crossover < 1.1e6
    # a whole period of delay is one more z^-1, which costs 360 degrees times fc T and leaves the gain
    late, same = linear.sampled_phase_margin(17.5e-6, 270e6, 24, R, C1, C2, delay_s=PERIOD)
    assert sampled - late == pytest.approx(360 * crossover * PERIOD, rel=1e-3)
    assert same == pytest.approx(crossover, rel=1e-9)
    # a short delay inside the period costs less than its continuous share, since the next edge still
    # sees most of the charge's step on C2
    delayed, _ = linear.sampled_phase_margin(17.5e-6, 270e6, 24, R, C1, C2, delay_s=4e-9)
    assert 0.3 < sampled - delayed < 360 * crossover * 4e-9
    doubled, _ = linear.sampled_phase_margin(35e-6, 270e6, 24, R, C1, C2)
    assert sampled - doubled > 5


def test_sampled_step_matches_the_edge_model():
    # A late divider's error is compared edge for edge. An early one's first dn pulse began before the
    # model's first reference edge and carries no charge there, so its errors are one edge behind.
    kvco = 270e6 * 735e6 * 0.955 ** 4 / 600e6
    for step in (1e-9, -1e-9):
        edge = step_response(parameters(), 4, 3, 8, lock_vctrl(), step, 150, temperature_c=27.0)
        twin = linear.sampled_step(17.5e-6, kvco, 24, R, C1, C2, step, 150)
        if step < 0:
            edge = edge[1:]
            twin = twin[:-1]
        assert np.max(np.abs(edge - twin)) < 0.01 * abs(step)
        assert abs(twin[3]) < 0.5 * abs(step)
        wrong = linear.sampled_step(35e-6, kvco, 24, R, C1, C2, step, 150)[:len(edge)]
        assert np.max(np.abs(edge - wrong)) > 0.05 * abs(step)


def test_sampled_margin_refuses_bad_values():
    with pytest.raises(ParameterError):
        linear.sampled_phase_margin(17.5e-6, 270e6, 24, R, C1, C2, delay_s=-1e-9)
    with pytest.raises(ParameterError):
        linear.sampled_phase_margin(17.5e-6, float("nan"), 24, R, C1, C2)
    with pytest.raises(ParameterError):
        linear.sampled_phase_margin(0.0, 270e6, 24, R, C1, C2)


# loop model

def test_step_response_settles_both_ways():
    for start in (5e-9, -5e-9):
        errors = step_response(parameters(), 4, 3, 8, lock_vctrl(), start, 120, temperature_c=27.0)
        # a late divider's first edge comes a little early, since the up pulse already speeds the ring
        assert errors[0] == pytest.approx(start, abs=0.15e-9)
        assert abs(errors[0]) <= abs(start) + 1e-15
        assert abs(errors[-1]) < 20e-12
        assert np.sign(errors[3]) == np.sign(start) or abs(errors[3]) < abs(start)


def test_step_response_speeds_up_with_pump_current():
    slow = step_response(parameters(), 4, 0, 8, lock_vctrl(), 5e-9, 40, temperature_c=27.0)
    fast = step_response(parameters(), 4, 7, 8, lock_vctrl(), 5e-9, 40, temperature_c=27.0)
    assert np.argmax(np.abs(fast) < 0.5e-9) < np.argmax(np.abs(slow) < 0.5e-9)


def test_pump_mismatch_gives_static_error_of_its_sign():
    # up 2% strong: the loop settles with div early, so that the longer dn pulse balances the charge
    net = 0.02 * 17.5e-6 * 2.5e-9
    errors = step_response(parameters(up_share=1.02, net=net), 4, 3, 8, lock_vctrl(), 1e-9, 400, temperature_c=27.0)
    expected = -0.02 * 2.5e-9
    assert errors[-1] == pytest.approx(expected, rel=0.1)


def test_switching_charge_shifts_lock_point():
    # net charge per cycle q must be cancelled by a phase error of -q / Icp
    q = 20e-18
    errors = step_response(parameters(net=q), 4, 3, 8, lock_vctrl(), 0.5e-9, 400, temperature_c=27.0)
    assert errors[-1] == pytest.approx(-q / 17.5e-6, rel=0.05)


def test_frequency_follows_the_band_table():
    loop = Loop(parameters(), 27.0)
    assert loop.frequency_hz(4, 0.85) == pytest.approx(735e6 * 0.955 ** 4)
    assert loop.frequency_hz(5, 0.85) < loop.frequency_hz(4, 0.85)


def test_loop_locks_from_the_preset_and_flags_pherr_only_while_off():
    loop = Loop(parameters(), 27.0)
    codes = {"pd": 0, "cal": 1, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8}
    for _ in range(120):
        cycle = loop.reference_cycle(codes)
        assert not cycle.pherr
    assert cycle.vctrl_v == pytest.approx(0.85)
    assert cycle.div_period_s == pytest.approx(24 / (735e6 * 0.955 ** 4))
    codes |= {"cal": 0, "pfd_en": 1}
    flags = [loop.reference_cycle(codes).pherr for _ in range(300)]
    assert any(flags[:20]) and not any(flags[-100:])
    cycle = loop.reference_cycle(codes)
    assert abs(cycle.lock_error_s) < 1e-12
    assert cycle.vctrl_v == pytest.approx(lock_vctrl(), abs=1e-4)
    assert len(cycle.div_rising_s) == 1


def test_vco_waits_for_the_bias():
    loop = Loop(parameters(), 27.0)
    codes = {"pd": 0, "cal": 1, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8}
    early = [loop.reference_cycle(codes) for _ in range(50)]
    assert all(not cycle.div_rising_s and cycle.div_period_s == 0 for cycle in early)
    late = [loop.reference_cycle(codes) for _ in range(10)]
    assert all(cycle.div_rising_s for cycle in late[1:])


def test_window_flags_follow_vctrl():
    loop = Loop(parameters(), 27.0, start_vctrl_v=0.35)
    cycle = loop.reference_cycle({"pd": 1, "cal": 0, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8})
    assert cycle.vlo and not cycle.vhi
    loop = Loop(parameters(), 27.0, start_vctrl_v=1.35)
    cycle = loop.reference_cycle({"pd": 1, "cal": 0, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8})
    assert cycle.vhi and not cycle.vlo


def test_batch_stops_after_pherr():
    loop = Loop(parameters(), 27.0, start_vctrl_v=0.7)
    loop.reference_cycles({"pd": 0, "cal": 0, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8}, 100)
    cycles = loop.reference_cycles({"pd": 0, "cal": 0, "pfd_en": 1, "band": 4, "trim": 3, "ratio": 8}, 50)
    assert len(cycles) < 50 and cycles[-1].pherr and not any(cycle.pherr for cycle in cycles[:-1])


def test_ramp_moves_temperature_per_period():
    loop = Loop(parameters(), -40.0)
    loop.ramp(125.0, 165e3)
    cycles = loop.reference_cycles({"pd": 0, "cal": 1, "pfd_en": 0, "band": 4, "trim": 3, "ratio": 8}, 30000,
                                   stop_early=False)
    assert cycles[12499].temperature_c == pytest.approx(-40 + 165 * 0.5, abs=0.01)
    assert cycles[-1].temperature_c == 125.0


def test_unmeasured_band_raises():
    data = parameters()
    data.bands = list(range(15))
    data.frequency_hz = data.frequency_hz[:15]
    loop = Loop(data, 27.0)
    with pytest.raises(ParameterError):
        loop.reference_cycle({"pd": 0, "cal": 1, "pfd_en": 0, "band": 15, "trim": 3, "ratio": 8})


# deck and waveform helpers

def test_named_instances_follow_the_cell_ports():
    ports = blocks.cell_ports(".subckt pump up dn trim2\n+ cal out vdd vss\nm1 a b c d n\n.ends pump\n")
    assert ports["pump"] == ["up", "dn", "trim2", "cal", "out", "vdd", "vss"]
    line = "xp pump vss=0 out=vctrl up=u dn=d trim2=t cal?=c vdd=vdd"
    assert blocks.expand(line, ports, "deck") == "xp u d t c vctrl vdd 0 pump"
    older = blocks.cell_ports(".subckt pump up dn trim2 out vdd vss\n.ends pump\n")
    assert blocks.expand(line, older, "deck") == "xp u d t vctrl vdd 0 pump"


def test_named_instance_with_an_open_port_fails():
    ports = blocks.cell_ports(".subckt pump up dn cal out vdd vss\n.ends pump\n")
    with pytest.raises(Exception, match="open"):
        blocks.expand("xp pump up=u dn=d out=o vdd=vdd vss=0", ports, "deck")


def test_settled_frequency_of_a_known_clock():
    time_s = np.linspace(0, 40e-9, 40001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 612.5e6 * time_s)
    assert blocks.settled_frequency(time_s, wave, 0.9, 20e-9, 40e-9) == pytest.approx(612.5e6, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_clock():
    time_s = np.linspace(0, 40e-9, 40001)
    phase = 500e6 * time_s + 0.5 * 100e6 / 40e-9 * time_s ** 2
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    with pytest.raises(blocks.measure.MeasureError, match="settling"):
        blocks.settled_frequency(time_s, wave, 0.9, 20e-9, 40e-9)


def test_pulse_widths_of_known_pulses():
    time_s = np.linspace(0, 100e-9, 100001)
    wave = ((time_s > 10e-9) & (time_s < 12.5e-9)) | ((time_s > 50e-9) & (time_s < 53e-9))
    widths = blocks.pulse_widths(time_s, wave * 1.8, 0.9, 20e-9)
    assert widths == pytest.approx([3e-9], abs=2e-12)


# tuning table from the preset scan and two shape bands

def separable(band, temperature, level):
    """A bank whose curves share one shape, bowed in temperature, with a slope that grows with the band."""
    preset = 735e6 * 0.955 ** band * (1 - 4e-4 * (temperature - 27) + 5e-7 * (temperature - 27) ** 2)
    return preset * (1 + (0.3 + 0.004 * band) * (level - 0.85))


def test_middle_preset_follows_the_measured_shape_bands():
    ends = {(band, at): separable(band, at, 0.85) for band in range(16) for at in (-40.0, 125.0)}
    measured = {band: separable(band, 27.0, 0.85) for band in (3, 10)}
    between, correction = blocks.preset_between(ends, measured, 27.0)
    straight = ends[6, -40.0] + (67 / 165) * (ends[6, 125.0] - ends[6, -40.0])
    assert between[6] == pytest.approx(separable(6, 27.0, 0.85), rel=1e-9)
    assert between[6] != pytest.approx(straight, rel=1e-3)
    assert between[15] == pytest.approx(separable(15, 27.0, 0.85), rel=1e-9)
    # the bow at 27 C is 5e-7 (67 * 98) below the line, the same share for every band
    assert correction == pytest.approx(5e-7 * 67 * 98 / (separable(0, 27.0, 0.85) / 735e6 + 5e-7 * 67 * 98), rel=1e-6)


def test_middle_preset_far_off_the_line_fails():
    ends = {(band, at): separable(band, at, 0.85) for band in range(16) for at in (-40.0, 125.0)}
    measured = {3: separable(3, 27.0, 0.85) * 1.02, 10: separable(10, 27.0, 0.85)}
    with pytest.raises(blocks.measure.MeasureError, match="straight line"):
        blocks.preset_between(ends, measured, 27.0)


def test_tuning_table_rebuilds_curves_between_the_shape_bands():
    temperatures, levels = [-40.0, 27.0, 125.0], [0.4, 0.625, 0.85, 1.075, 1.3]
    preset = {(band, at): separable(band, at, 0.85) for band in range(16) for at in temperatures}
    shape = {(band, at, level): separable(band, at, level) for band in (3, 10) for at in temperatures
             for level in levels}
    table = blocks.tuning_table(preset, shape, [4, 6, 9], temperatures, levels, 0.85)
    assert table[6][2][0] == pytest.approx(separable(6, 125.0, 0.4), rel=1e-9)
    assert table[9][0][4] == pytest.approx(separable(9, -40.0, 1.3), rel=1e-9)
    assert table[5][1] == [None, None, separable(5, 27.0, 0.85), None, None]
    # a run that reads 0.3% high throughout leaves the relative curves as they were
    offset = blocks.tuning_table(preset, {key: value * 1.003 for key, value in shape.items()}, [4, 6, 9],
                                 temperatures, levels, 0.85)
    assert offset[6][2][0] == pytest.approx(table[6][2][0], rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        blocks.tuning_table(preset, shape, [2, 6], temperatures, levels, 0.85)
    with pytest.raises(KeyError):
        blocks.tuning_table(preset, {key: value for key, value in shape.items() if key[2] != 1.3}, [6],
                            temperatures, levels, 0.85)


# band search

def test_reachable_bands_follow_the_search():
    preset = {band: 735e6 * 0.955 ** band for band in range(16)}
    for ratio in range(13):
        target = (16 + ratio) * 25e6
        nearest = min(range(16), key=lambda band: abs(preset[band] - target))
        assert nearest in blocks.reachable_bands(preset, 16 + ratio)
    # a bank like the ring at tt, 27 C: the search starts at band 8, and with band 12 under 400 MHz it
    # never reads 13 to 15
    ring = dict(enumerate(value * 1e6 for value in (914, 835, 777, 724, 673, 610, 563, 520, 481, 434, 399, 368,
                                                     340, 306, 281, 259)))
    visited = set()
    for ratio in range(13):
        blocks.reachable_bands(ring, 16 + ratio, visited=visited)
    assert {8, 4, 12} <= visited
    assert visited.isdisjoint({0, 13, 14, 15})
    # a target exactly between two bands may end on either
    between = math.sqrt(preset[6] * preset[7])
    assert blocks.reachable_bands({**preset}, round(between / 25e6)) <= {5, 6, 7, 8}


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    again = Parameters.from_json(path)
    assert again == parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c1_f"),
    lambda data: data.update(c2_f="1p"),
    lambda data: data.update(resistance_ohm=-33e3),
    lambda data: data.update(extra=1),
    lambda data: data["up_current_a"].pop(),
    lambda data: data["frequency_hz"][0][0].pop(),
    lambda data: data.update(vctrl_v=[0.4, 0.3, 0.85, 1.075, 1.3]),
    lambda data: data.update(vlo_v=0.9),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.from_json(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().to_json(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ParameterError):
        Parameters.from_json(path)


# helpers

def lock_vctrl():
    centre = 735e6 * 0.955 ** 4
    return 0.85 + (600e6 - centre) / (270e6 * centre / 600e6)
