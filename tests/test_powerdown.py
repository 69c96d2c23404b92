import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


powerdown = bench("powerdown")
outbuf = bench("outbuf")


def clock(time, period, start=0.0, stop=np.inf, edge=40e-12):
    """Square clock with linear edges that starts rising at start and is held low from stop."""
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    level = np.where(phase < period / 2, rising, 1 - falling)
    level[(time < start) | (time >= stop)] = 0.0
    return VDD * level


def pulse_train(time, edges):
    """Logic level from (rise, fall) pairs with 40 ps edges."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level = np.maximum(level, np.clip((time - rise) / 40e-12, 0, 1) - np.clip((time - fall) / 40e-12, 0, 1))
    return VDD * level


def test_gap_of_known_phases_in_any_order():
    assert powerdown.largest_gap([0.1, 0.3, 0.6]) == pytest.approx(0.5)
    assert powerdown.largest_gap([0.6, 0.1, 0.3]) == pytest.approx(0.5)
    assert powerdown.largest_gap([0.95, 0.05]) == pytest.approx(0.9)
    assert powerdown.largest_gap([0.05, 0.95]) == pytest.approx(0.9)
    assert powerdown.largest_gap(np.arange(10) / 10 + 0.03) == pytest.approx(0.1)


def test_gap_needs_phases():
    with pytest.raises(MeasureError):
        powerdown.largest_gap([])


def test_runt_limit_follows_the_given_period():
    time = np.arange(0, 20e-9, 5e-12)
    fast = clock(time, 1e-9, start=1e-9)
    # 500 ps pulses are runts against 40% of 600 MHz, and clean against 40% of 1 GHz
    assert outbuf.runts(time, fast, VDD, 0.0) > 10
    assert outbuf.runts(time, fast, VDD, 0.0, 0.4e-9) == 0
    cut = fast.copy()
    cut[(time > 10.3e-9) & (time < 10.6e-9)] = 0.0
    assert outbuf.runts(time, cut, VDD, 0.0, 0.4e-9) == 1


def test_garbled_waveform_fails():
    time = np.arange(0, 5e-9, 5e-12)
    wave = clock(time, 1e-9)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        outbuf.runts(time, wave, VDD, 0.0, 0.4e-9)


def events_and_waves(cut_after=None):
    """Ring at 600 MHz stopped by three pd pulses at phases 0.1, 0.4 and 0.7, restarting after each."""
    period = 1 / 600e6
    time = np.arange(0, 100e-9, 5e-12)
    starts = [1e-9, 33e-9, 65e-9]
    rises = [start + 15 * period + phase * period for start, phase in zip(starts, (0.1, 0.4, 0.7))]
    falls = [rise + 6e-9 for rise in rises]
    outb = np.zeros_like(time)
    for start, rise in zip(starts, rises):
        stop = start + np.ceil((rise - start) / period + 1) * period
        outb = np.maximum(outb, clock(time, period, start, stop))
    clk_out = outb.copy()
    if cut_after is not None:
        rise = rises[cut_after]
        clk_out = np.maximum(clk_out, pulse_train(time, [(rise + 4e-9, rise + 4.2e-9)]))
    pd = pulse_train(time, [(-1e-9, 0.5e-9)] + list(zip(rises, falls)))
    events = [("lock", rise, fall) for rise, fall in zip(rises, falls)]
    return time, clk_out, outb, pd, events, period


def test_phases_and_clean_stops():
    time, clk_out, outb, pd, events, period = events_and_waves()
    results = powerdown.measure_events(time, clk_out, outb, pd, VDD, events)
    assert [result[3] for result in results] == [0, 0, 0]
    assert [result[4] for result in results] == pytest.approx([0.5] * 3, abs=0.03)
    assert [result[1] for result in results] == pytest.approx([period] * 3, rel=1e-3)
    assert [result[2] for result in results] == pytest.approx([0.1, 0.4, 0.7], abs=0.01)


def test_runt_after_one_stop_is_counted_there():
    time, clk_out, outb, pd, events, _ = events_and_waves(cut_after=1)
    results = powerdown.measure_events(time, clk_out, outb, pd, VDD, events)
    assert [result[3] for result in results] == [0, 1, 0]


def test_missing_pd_pulse_fails():
    time, clk_out, outb, pd, events, _ = events_and_waves()
    with pytest.raises(MeasureError):
        powerdown.measure_events(time, clk_out, outb, pd, VDD, events + [("lock", 98e-9, 99e-9)])


def test_stopped_ring_fails():
    time, clk_out, outb, pd, events, _ = events_and_waves()
    with pytest.raises(MeasureError):
        powerdown.measure_events(time, clk_out, np.zeros_like(outb), pd, VDD, events)


def test_schedule_spreads_each_band_over_its_period():
    events = powerdown.schedule(600e6, 1e9)
    lock = [event for event in events if event[0] == "lock"]
    top = [event for event in events if event[0] == "top"]
    assert len(lock) == powerdown.LOCK_EVENTS and len(top) == powerdown.TOP_EVENTS
    assert lock[-1][2] * 600e6 == pytest.approx(powerdown.SPREAD * (len(lock) - 1) / len(lock))
    assert top[-1][2] * 1e9 == pytest.approx(powerdown.SPREAD * (len(top) - 1) / len(top))
    assert all(later[1] > earlier[1] + earlier[2] + earlier[3] for earlier, later in zip(events, events[1:]))
    assert events[-1][3] == pytest.approx(powerdown.LAST_HIGH)


def test_pd_pulses_keep_clear_of_falling_ref_edges():
    first = powerdown.FIRST_RELEASE + 1e-9 + powerdown.EDGE / 2
    assert powerdown.clear_of_reference(first + 5e-9, 10e-9) == pytest.approx(first + 5e-9)
    assert powerdown.clear_of_reference(first - 5e-9, 10e-9) == pytest.approx(first + 0.5e-9)
    assert powerdown.clear_of_reference(first + 35e-9, 10e-9) == pytest.approx(first + 40.5e-9)
    for band, window, delay, width in powerdown.schedule(600e6, 1e9):
        end = window + powerdown.WAIT / 600e6 + delay + width
        falls = first + np.arange(20) * powerdown.REF_PERIOD
        assert not np.any((falls > window - 0.5e-9) & (falls < end + 0.5e-9))


def test_trigger_has_one_chain():
    events = powerdown.schedule(600e6, 1e9)
    text = powerdown.trigger(events, 600e6, 1e9, VDD)
    assert text.count(" oneshot(") == 2 and text.count(" d_dff(") == 1
    assert f"pw_array=[{' '.join(f'{event[3]:.6e}' for event in events)}]" in text
