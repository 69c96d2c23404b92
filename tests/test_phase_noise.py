from functools import partial

import numpy as np
import pytest

from osscpclk import phase_noise as pn
from osscpclk.measure import MeasureError

# pytest's default absolute tolerance of 1e-12 would pass any noise power or jitter in SI units
approx = partial(pytest.approx, rel=1e-6, abs=0.0)

PERIOD = 1e-9
OFFSETS = np.logspace(3, 8, 51)


def twin_crossings(shifts, kick_times, cycles=60, kinds=4):
    """Crossings of a reference ring and of a kicked copy whose edges move by shifts (s) at each kick."""
    reference, kicked = [], []
    for kind in range(kinds):
        edges = (np.arange(cycles) + kind / kinds) * PERIOD
        moved = edges.copy()
        for time, shift in zip(kick_times, shifts):
            moved[edges > time] += shift
        reference.append(edges)
        kicked.append(moved)
    return reference, kicked


# kicks

def test_kick_shifts_known_answer_and_sign():
    kick_times = (np.array([5, 9, 13]) + 0.3) * PERIOD
    delays = np.array([2e-12, -1e-12, 0.5e-12])
    reference, kicked = twin_crossings(delays, kick_times)
    shifts = pn.kick_phase_shifts(reference, kicked, kick_times, PERIOD, 2, 17 * PERIOD)
    # a later edge is a phase lag
    assert shifts == approx(-2 * np.pi * delays / PERIOD, rel=1e-9)


def test_kick_shifts_too_close_or_too_large_fail():
    kick_times = np.array([5.3, 7.3]) * PERIOD
    reference, kicked = twin_crossings([1e-12, 1e-12], kick_times)
    with pytest.raises(MeasureError):
        pn.kick_phase_shifts(reference, kicked, kick_times, PERIOD, 2, 12 * PERIOD)
    kick_times = np.array([5.3, 9.3]) * PERIOD
    reference, kicked = twin_crossings([0.3 * PERIOD, 0], kick_times)
    with pytest.raises(MeasureError):
        pn.kick_phase_shifts(reference, kicked, kick_times, PERIOD, 2, 13 * PERIOD)


def test_kick_shifts_missing_crossings_fail():
    kick_times = np.array([5.3]) * PERIOD
    reference, kicked = twin_crossings([1e-12], kick_times)
    with pytest.raises(MeasureError):
        pn.kick_phase_shifts(reference, kicked[:-1], kick_times, PERIOD, 2, 9 * PERIOD)
    kicked[0] = kicked[0][:10]
    with pytest.raises(MeasureError):
        pn.kick_phase_shifts(reference, kicked, kick_times, PERIOD, 2, 9 * PERIOD)


def test_kick_phases():
    edges = np.arange(10) * PERIOD + 0.1 * PERIOD
    phases = pn.kick_phases(edges, np.array([2.35, 5.9]) * PERIOD, PERIOD)
    assert phases == approx([0.25, 0.8])
    with pytest.raises(MeasureError):
        pn.kick_phases(edges, np.array([0.05]) * PERIOD, PERIOD)


def test_sinusoidal_isf_rms_and_mean():
    phases = np.arange(32) / 32
    values = 0.2 + np.cos(2 * np.pi * phases)
    rms, mean = pn.isf_figures(phases, values / 50e-15, 50e-15)
    assert mean == approx(0.2, abs=1e-3)
    assert rms == approx(np.sqrt(0.2 ** 2 + 0.5), rel=0.01)


def test_isf_in_any_order_and_bad_samples():
    phases = np.arange(8) / 8
    values = np.sin(2 * np.pi * phases)
    order = np.array([3, 7, 0, 5, 1, 6, 2, 4])
    assert pn.periodic_interpolation(phases[order], values[order], [0.0625]) == approx(
        (values[0] + values[1]) / 2)
    with pytest.raises(MeasureError):
        pn.periodic_interpolation(np.array([0.1, 0.1, 0.5, 0.7]), np.ones(4), [0.2])
    with pytest.raises(MeasureError):
        pn.periodic_interpolation(np.array([0.1, 0.3, 0.5, 1.2]), np.ones(4), [0.2])
    with pytest.raises(MeasureError):
        pn.periodic_interpolation(phases, np.full(8, np.nan), [0.2])


# ring noise from device noise

def test_device_sensitivity_adds_signed_terms():
    psd = {"ring1": 4e-24, "vring": 4e-24}
    sensitivity = {"ring1": 3e12, "vring": 1e12}
    value = pn.device_sensitivity(psd, sensitivity, {"ring1": 1, "vring": -1})
    assert value == approx(2e-12 * (3e12 - 1e12))
    flipped = pn.device_sensitivity(psd, sensitivity, {"ring1": 1, "vring": 1})
    assert flipped == approx(2e-12 * 4e12)
    with pytest.raises(MeasureError):
        pn.device_sensitivity({"ring2": 1e-24}, sensitivity, {"ring1": 1, "vring": -1})
    with pytest.raises(MeasureError):
        pn.device_sensitivity({"ring1": -1e-24}, sensitivity, {"ring1": 1, "vring": -1})


def test_cyclostationary_terms():
    rates = np.array([1.0, -1.0, 3.0, 1.0])
    white, flicker = pn.cyclostationary_terms(rates, rates)
    assert white == approx(3.0)
    assert flicker == approx(1.0)
    with pytest.raises(MeasureError):
        pn.cyclostationary_terms(rates, rates[:3])


def test_hajimiri_white_phase_noise():
    # Gamma_rms 0.5, q_max 100 fC, 1e-23 A^2/Hz at 1 MHz
    term = (0.5 / 100e-15) ** 2 * 1e-23
    ssb = pn.ring_phase_noise(np.array([1e6, 2e6]), term, 0.0, 1e6)
    expected = 0.5 ** 2 * 1e-23 / (2 * (100e-15) ** 2 * (2 * np.pi * 1e6) ** 2)
    assert ssb[0] == approx(expected)
    assert ssb[1] == approx(expected / 4)


def test_flicker_corner_of_ring():
    white = pn.ring_phase_noise(OFFSETS, 1.0, 0.0, 1e6)
    total = pn.ring_phase_noise(OFFSETS, 1.0, 0.3, 1e6)
    assert pn.flicker_corner(OFFSETS, total, white) == approx(3e5, rel=5e-3)
    with pytest.raises(MeasureError):
        pn.flicker_corner(OFFSETS, white, white)


def test_frequency_noise_through_df_di():
    ssb = pn.frequency_noise(np.array([1e6]), 5e11, 1e-22)
    assert ssb[0] == approx((5e11) ** 2 * 1e-22 / (2 * 1e12))
    with pytest.raises(MeasureError):
        pn.frequency_noise(np.array([1e6]), 5e11, -1e-22)
    with pytest.raises(MeasureError):
        pn.frequency_noise(np.array([1e6, 1e5]), 5e11, 1e-22)


# pump, resistor, reference and loop

def pump_spectrum(floor=3e-24, excess_at_dc=2e-23):
    """A white floor plus a low-offset excess that falls as 1/f^4 above 100 kHz, and that excess alone."""
    excess = excess_at_dc / (1 + (OFFSETS / 1e5) ** 4)
    return floor + excess, excess


def test_split_at_floor_known_parts():
    total, excess = pump_spectrum()
    floor, found = pn.split_at_floor(OFFSETS, total, 50e6)
    assert floor == approx(3e-24, rel=1e-9)
    assert found == approx(excess, rel=1e-6, abs=1e-33)
    assert found[0] == approx(2e-23, rel=1e-3)
    floor, found = pn.split_at_floor(OFFSETS, 2 * total, 50e6)
    assert floor == approx(6e-24, rel=1e-9)
    assert found == approx(2 * excess, rel=1e-6, abs=1e-33)


def test_split_at_floor_needs_a_flat_floor():
    total, _ = pump_spectrum()
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, total, 2e8)
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, total, 1e8)
    rising = 3e-24 * (1 + (OFFSETS / 3e7) ** 2)
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, rising, 50e6)
    uneven = total + 1e-23
    uneven[OFFSETS >= 50e6] = 3e-24 * np.array([1.0, 1.4, 1.0, 1.4])
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, uneven, 50e6)
    dipped = total.copy()
    dipped[5] = 1e-24
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, dipped, 50e6)


def test_split_at_floor_bad_values_fail():
    total, _ = pump_spectrum()
    for index, value in ((4, np.nan), (4, np.inf), (4, -1e-24), (-1, np.nan), (-1, -3e-24)):
        bad = total.copy()
        bad[index] = value
        with pytest.raises(MeasureError):
            pn.split_at_floor(OFFSETS, bad, 50e6)
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, total[:-1], 50e6)
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, np.zeros(OFFSETS.size), 50e6)
    with pytest.raises(MeasureError):
        pn.split_at_floor(OFFSETS, total, np.nan)


def test_pump_parts_duty_scaling():
    parts = pn.pump_current_parts(1e-24, 4e-24, 2e-27, 8e-27, 0.1)
    assert parts["white"] == approx(1e-25)
    assert parts["slow"] == approx(4e-26)
    assert parts["off"] == approx(2e-27 * 0.9 + 8e-27 * 0.81)
    swapped = pn.pump_current_parts(4e-24, 1e-24, 8e-27, 2e-27, 0.1)
    assert swapped["white"] == approx(4e-25)
    assert swapped["slow"] == approx(1e-26)
    assert swapped["off"] == approx(8e-27 * 0.9 + 2e-27 * 0.81)
    with pytest.raises(MeasureError):
        pn.pump_current_parts(1e-24, 0, 0, 0, 1.2)
    with pytest.raises(MeasureError):
        pn.pump_current_parts(np.nan, 0, 0, 0, 0.1)
    with pytest.raises(MeasureError):
        pn.pump_current_parts(1e-24, np.array([1e-24, -1e-24]), 0, 0, 0.1)
    with pytest.raises(MeasureError):
        pn.pump_current_parts(1e-24, np.array([]), 0, 0, 0.1)


def test_pump_split_spectrum_through_the_duty():
    # the floor scales with d and the excess with d^2, so at d = 0.05 the low offsets lose 20 times the excess
    total, excess = pump_spectrum()
    parts = pn.pump_current_parts(*pn.split_at_floor(OFFSETS, total, 50e6), 0.0, 0.0, 0.05)
    psd = sum(parts.values())
    assert psd[0] == approx(3e-24 * 0.05 + excess[0] * 0.0025, rel=1e-6)
    assert psd[-1] == approx(3e-24 * 0.05, rel=1e-6)


def test_resistor_noise_and_transfer():
    assert pn.resistor_psd(1e3, 26.85) == approx(4 * 1.380649e-23 * 300 * 1e3)
    transfer = pn.resistor_transfer(np.array([1.0, 1e12]), 33e3, 24e-12, 1e-12)
    assert abs(transfer[0]) == approx(24 / 25, rel=1e-6)
    assert abs(transfer[1]) == approx(1 / (2 * np.pi * 1e12 * 33e3 * 1e-12), rel=1e-3)
    with pytest.raises(MeasureError):
        pn.resistor_transfer(np.array([1.0]), -1, 24e-12, 1e-12)


def test_reference_noise_levels():
    ssb = pn.reference_phase_noise(np.array([1e4, 1e8]), -140, -150)
    assert pn.dbc(ssb) == approx([-140, -150], abs=0.01)
    with pytest.raises(MeasureError):
        pn.reference_phase_noise(np.array([1e4]), -150, -140)


def test_loop_shaping_limits():
    gain = np.array([1e6, 1e-6])
    error, closed = pn.loop_shaping(gain)
    assert abs(error[0]) < 1e-5 and abs(error[1]) == approx(1)
    assert abs(closed[0]) == approx(1) and abs(closed[1]) < 1e-5
    # the reference is N^2 in band and shaped away above
    assert abs(closed[0] * 24) ** 2 == approx(576, rel=1e-5)
    with pytest.raises(MeasureError):
        pn.loop_shaping(np.array([-1.0]))


# integration

def test_white_phase_noise_integral():
    ssb = np.full(OFFSETS.size, 1e-12)
    phase = pn.integrated_phase(OFFSETS, ssb, 1e4, 1e7)
    assert phase == approx(np.sqrt(2 * 1e-12 * (1e7 - 1e4)), rel=1e-9)


def test_one_over_f_squared_integral_and_jitter():
    ssb = 1e-10 * (1e6 / OFFSETS) ** 2
    phase = pn.integrated_phase(OFFSETS, ssb, 1e4, 1.25e7)
    expected = np.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 1.25e7))
    assert phase == approx(expected, rel=1e-6)
    jitter = pn.rms_jitter(OFFSETS, ssb, 1e4, 1.25e7, 600e6)
    assert jitter == approx(expected / (2 * np.pi * 600e6), rel=1e-6)


def test_integration_bad_inputs_fail():
    ssb = np.full(OFFSETS.size, 1e-12)
    with pytest.raises(MeasureError):
        pn.integrated_phase(OFFSETS, ssb, 10, 1e7)
    with pytest.raises(MeasureError):
        pn.integrated_phase(OFFSETS, ssb[:-1], 1e4, 1e7)
    bad = ssb.copy()
    bad[3] = 0
    with pytest.raises(MeasureError):
        pn.integrated_phase(OFFSETS, bad, 1e4, 1e7)
    with pytest.raises(MeasureError):
        pn.integrated_phase(OFFSETS[::-1], ssb, 1e4, 1e7)


def test_variance_shares_in_either_order():
    ssb = np.full(OFFSETS.size, 1e-12)
    shares = pn.variance_shares({"a": ssb, "b": 3 * ssb}, OFFSETS, 1e4, 1e7)
    assert shares == approx({"a": 25.0, "b": 75.0})
    shares = pn.variance_shares({"b": 3 * ssb, "a": ssb}, OFFSETS, 1e4, 1e7)
    assert shares == approx({"a": 25.0, "b": 75.0})
    with pytest.raises(MeasureError):
        pn.variance_shares({}, OFFSETS, 1e4, 1e7)
