import numpy as np
import pytest

from osscpclk import measure


def square(frequency, stop, delay=0.0, points_per_cycle=200, high=1.8):
    time = np.linspace(0, stop, int(stop * frequency * points_per_cycle) + 1)
    phase = (time - delay) * frequency
    return time, np.where(np.mod(phase, 1.0) < 0.5, high, 0.0)


def ramp_edges(period, count, start=0.0):
    return start + period * np.arange(count)


# crossings

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([1.25])
    assert measure.crossings(time, value, 1.5) == pytest.approx([1.75])


def test_crossing_direction_is_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 1.0, +1) == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, -1) == pytest.approx([2.5])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([], []),
])
def test_crossing_refuses_garbled_waveform(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


# frequency

def test_frequency_of_square_wave():
    time, value = square(600e6, 50e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(600e6, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_frequency_error_sign_and_scale():
    edges = ramp_edges(1 / 600.3e6, 100)
    assert measure.frequency_error_ppm(edges, 600e6) == pytest.approx(500, rel=1e-3)
    edges = ramp_edges(1 / 599.7e6, 100)
    assert measure.frequency_error_ppm(edges, 600e6) == pytest.approx(-500, rel=1e-3)


# phase error

def test_phase_error_sign_divider_late_is_positive():
    reference = ramp_edges(40e-9, 20)
    late = reference + 1e-9
    early = reference - 2e-9
    assert measure.phase_errors(reference, late) == pytest.approx(np.full(20, 1e-9))
    assert measure.phase_errors(reference, early) == pytest.approx(np.full(20, -2e-9))


def test_lock_error_takes_worst_of_last_cycles_in_either_order():
    reference = ramp_edges(40e-9, 30)
    offsets = np.zeros(30)
    offsets[5] = 3e-9          # before the window: ignored
    offsets[25] = 150e-12
    offsets[27] = -90e-12
    assert measure.lock_error(reference, reference + offsets) == pytest.approx(150e-12)
    offsets[25], offsets[27] = -90e-12, 150e-12
    assert measure.lock_error(reference, reference + offsets) == pytest.approx(150e-12)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ramp_edges(40e-9, 5), ramp_edges(40e-9, 5))


# mismatch

def test_mismatch_of_known_currents():
    up = np.array([17.5e-6, 17.5e-6])
    down = np.array([17.5e-6, 18.025e-6])
    assert measure.mismatch_pct(up, down) == pytest.approx(525 / 17762.5 * 100, rel=1e-6)


def test_mismatch_worst_point_in_both_orders():
    up = np.array([10e-6, 10e-6, 10e-6])
    down = np.array([10.1e-6, 10.4e-6, 9.8e-6])
    forward = measure.mismatch_pct(up, down)
    backward = measure.mismatch_pct(down[::-1], up[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.4 / 10.2 * 100, rel=1e-6)


def test_mismatch_ignores_current_sign_convention():
    assert measure.mismatch_pct([20e-6], [-20e-6]) == pytest.approx(0.0)


@pytest.mark.parametrize("up, down", [([], []), ([1e-6, 2e-6], [1e-6]), ([0.0], [0.0]), ([np.nan], [1e-6])])
def test_mismatch_refuses_bad_input(up, down):
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct(up, down)


# band edges

def test_overlap_of_known_bands():
    # band 0 spans 600..900 MHz, band 1 spans 450..700: overlap 100 of band 1's 250
    low = np.array([600.0, 450.0])
    high = np.array([900.0, 700.0])
    assert measure.band_overlap_pct(low, high) == pytest.approx(40.0)


def test_overlap_is_negative_for_a_gap():
    low = np.array([600.0, 400.0])
    high = np.array([900.0, 550.0])
    assert measure.band_overlap_pct(low, high) == pytest.approx(-50 / 150 * 100)


def test_overlap_same_in_either_band_order():
    low = np.array([700.0, 560.0, 450.0])
    high = np.array([1000.0, 800.0, 640.0])
    assert measure.band_overlap_pct(low, high) == pytest.approx(measure.band_overlap_pct(low[::-1], high[::-1]))
    # worst pair is the first: (800 - 700) / (800 - 560)
    assert measure.band_overlap_pct(low, high) == pytest.approx(100 / 240 * 100)


@pytest.mark.parametrize("low, high", [([500.0], [700.0]), ([500.0, 400.0], [700.0]), ([500.0, 400.0], [450.0, 600.0]),
                                       ([500.0, np.nan], [700.0, 600.0])])
def test_overlap_refuses_garbled_curves(low, high):
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct(low, high)


def test_slope_of_a_line_and_outside_range():
    x = np.array([0.4, 0.85, 1.3])
    y = np.array([500.0, 620.0, 740.0])
    assert measure.slope_at(x, y, 0.6) == pytest.approx(120 / 0.45)
    with pytest.raises(measure.MeasureError):
        measure.slope_at(x, y, 1.5)


def test_period_mean_of_a_steady_current():
    time = np.linspace(0, 400e-9, 401)
    grid, mean = measure.period_mean(time, np.full(time.size, 2e-6), 40e-9)
    assert grid[0] == pytest.approx(40e-9) and np.allclose(mean, 2e-6)


def test_period_mean_spreads_a_spike_over_one_period():
    # a 0.4 fC spike in 0.2 ns is 2 uA at its peak and 10 nA over a 40 ns period
    time = np.array([0, 100e-9, 100.1e-9, 100.2e-9, 100.3e-9, 400e-9])
    current = np.array([0, 0, 0, 4e-6, 0, 0])
    grid, mean = measure.period_mean(time, current, 40e-9)
    assert np.max(np.abs(mean)) == pytest.approx(0.4e-15 / 40e-9, rel=0.01)


def test_period_mean_needs_more_than_one_period():
    with pytest.raises(measure.MeasureError):
        measure.period_mean(np.array([0, 30e-9]), np.array([1.0, 1.0]), 40e-9)


# local slope

def test_local_slope_of_a_parabola_is_exact():
    x = np.array([0.4, 0.625, 0.78, 0.85, 1.075, 1.3])
    y = 3 * x ** 2 - 2 * x + 1
    assert measure.local_slope(x, y, 0.78) == pytest.approx(6 * 0.78 - 2, rel=1e-9)
    assert measure.local_slope(x, -y, 0.78) == pytest.approx(-(6 * 0.78 - 2), rel=1e-9)


def test_local_slope_uses_the_nearest_points():
    x = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    y = np.array([0.0, 1.0, 2.0, 3.0, 100.0])
    assert measure.local_slope(x, y, 1.2) == pytest.approx(1.0)


@pytest.mark.parametrize("x, y, x0", [
    ([0.0, 1.0], [0.0, 1.0], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3.0),
])
def test_local_slope_refuses_garbled_points(x, y, x0):
    with pytest.raises(measure.MeasureError):
        measure.local_slope(x, y, x0)


# ratio error

def test_ratio_error_picks_the_worst_either_side_in_both_orders():
    assert measure.ratio_error_pct([16.5, 15.0, 14.7], 15.0) == pytest.approx(10.0)
    assert measure.ratio_error_pct([14.7, 15.0, 16.5], 15.0) == pytest.approx(10.0)
    assert measure.ratio_error_pct([15.3, 12.0], 15.0) == pytest.approx(20.0)
    assert measure.ratio_error_pct([12.0, 15.3], 15.0) == pytest.approx(20.0)


@pytest.mark.parametrize("ratios, design", [([], 15.0), ([15.0, np.nan], 15.0), ([15.0], 0.0), ([15.0], -15.0)])
def test_ratio_error_refuses_garbled_input(ratios, design):
    with pytest.raises(measure.MeasureError):
        measure.ratio_error_pct(ratios, design)


# ring supply step

def ring_supply(resistance=400.0, capacitance=2e-12, current=20e-6, step_time=20.3e-9, stop=40e-9, frequency=600e6):
    """A ring supply with its cycle's ripple and an RC response to a current step, and the ring's output."""
    time = np.arange(0, stop, 1 / frequency / 50)
    ripple = 0.03 * np.sin(2 * np.pi * frequency * time) + 0.01 * np.cos(4 * np.pi * frequency * time)
    response = np.where(time > step_time, current * resistance * (1 - np.exp(-(time - step_time) / (resistance * capacitance))), 0)
    clock = np.where(np.mod(time * frequency + 0.01, 1) < 0.5, 1.8, 0.0)
    return time, 1.5 + ripple + response, clock


def test_supply_step_gives_conductance_and_capacitance():
    time, supply, clock = ring_supply()
    conductance, capacitance = measure.supply_step_response(time, supply, clock, 0.9, 20.3e-9, 20e-6)
    assert conductance == pytest.approx(1 / 400, rel=0.01)
    assert capacitance == pytest.approx(2e-12, rel=0.02)


def test_supply_step_tells_capacitance_from_resistance():
    time, supply, clock = ring_supply(resistance=800.0, capacitance=1e-12)
    conductance, capacitance = measure.supply_step_response(time, supply, clock, 0.9, 20.3e-9, 20e-6)
    assert conductance == pytest.approx(1 / 800, rel=0.01)
    assert capacitance == pytest.approx(1e-12, rel=0.02)


def test_supply_step_of_either_sign():
    time, supply, clock = ring_supply(current=-20e-6)
    assert measure.supply_step_response(time, supply, clock, 0.9, 20.3e-9, -20e-6) == pytest.approx((1 / 400, 2e-12), rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.supply_step_response(time, supply, clock, 0.9, 20.3e-9, 20e-6)


def test_supply_step_needs_cycles_on_both_sides():
    time, supply, clock = ring_supply(step_time=38e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_step_response(time, supply, clock, 0.9, 38e-9, 20e-6)
    time, supply, clock = ring_supply(step_time=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_step_response(time, supply, clock, 0.9, 1e-9, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.supply_step_response(time, supply, clock, 0.9, 20.3e-9, 0.0)


# controller's band search

def preset_table(at_target, step=0.06):
    return 600e6 * (1 + step) ** (at_target - np.arange(16))


@pytest.mark.parametrize("target_band, chosen", [(6.2, 6), (5.8, 6), (6.8, 7), (5.2, 5), (0.3, 0), (14.9, 15), (20, 15)])
def test_controller_band_keeps_the_nearer_neighbour(target_band, chosen):
    table = preset_table(target_band)
    assert measure.controller_band(lambda band: table[band], 600e6) == chosen


def test_controller_band_fails_on_an_uncounted_neighbour():
    table = preset_table(6.5)
    table[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.controller_band(lambda band: table[band], 600e6)
