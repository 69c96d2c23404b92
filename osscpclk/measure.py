"""Figures from simulated waveforms and sweeps: edges, phase error, frequency, mismatch and band edges."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, direction=+1):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time, value = _waveform(time, value)
    if direction not in (+1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a run of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two edges for a frequency")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges are not increasing")
    return (edges.size - 1) / span


def phase_errors(reference, divided):
    """For each reference edge, the nearest divided edge minus it (positive: the divider lags)."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasureError("no edges to compare")
    place = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1) if divided.size > 1 else np.zeros(reference.size, int)
    if divided.size > 1:
        before, after = divided[place - 1], divided[place]
        nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    else:
        nearest = np.full(reference.size, divided[0])
    return nearest - reference


def lock_error(reference, divided, cycles=10):
    """Largest phase-error magnitude over the last given number of reference cycles."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < cycles:
        raise MeasureError(f"only {reference.size} reference edges, {cycles} needed")
    errors = phase_errors(reference[-cycles:], divided)
    return float(np.max(np.abs(errors)))


def frequency_error_ppm(edges, target_hz):
    """Deviation of the mean frequency of the edges from the target, in ppm, signed."""
    if target_hz <= 0:
        raise MeasureError("target frequency must be positive")
    return (frequency(edges) / target_hz - 1.0) * 1e6


def mismatch_pct(up, down):
    """Largest |up - down| over the points, as a share of their mean at that point, in percent."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("up and down must be non-empty and of one shape")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("currents hold nan or inf")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise MeasureError("a point has no current on either side")
    return float(np.max(np.abs(up - down) / mean) * 100)


def band_overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, from each band's frequency at the bottom and top of the vctrl window.

    Bands are ordered by speed here, so either code order serves. For a faster band k and the next slower band
    k+1 the overlap is (f_k+1(top) - f_k(bottom)) / (f_k+1(top) - f_k+1(bottom)); a gap gives a negative figure.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("need the bottom and top frequency of two or more bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))) or np.any(f_low <= 0):
        raise MeasureError("band frequencies must be finite and positive")
    if np.any(f_high <= f_low):
        raise MeasureError("a band does not rise with vctrl")
    order = np.argsort(-(f_low + f_high))
    fast, slow = order[:-1], order[1:]
    overlap = (f_high[slow] - f_low[fast]) / (f_high[slow] - f_low[slow]) * 100
    return float(np.min(overlap))


def slope_at(x, y, x0):
    """Slope of a sampled curve at x0, from the two samples around it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("need two or more points with x increasing")
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0} lies outside {x[0]} to {x[-1]}")
    index = min(max(np.searchsorted(x, x0), 1), x.size - 1)
    return float((y[index] - y[index - 1]) / (x[index] - x[index - 1]))


def fourier_amplitude(time, value, frequency, periods=None, detrend=False):
    """Amplitude of the component of a sampled waveform at one frequency, over the last whole periods.

    The window ends at the last sample and spans the given number of periods, or as many as fit. Samples
    may be spaced unevenly, as a simulator writes them. With detrend, the straight line through the values
    at the two ends of the window is taken off first, so a slow drift does not read as a component.
    """
    time, value = _waveform(time, value)
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasureError("frequency must be finite and positive")
    period = 1.0 / frequency
    fit = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = fit
    if periods < 1 or periods > fit:
        raise MeasureError(f"the waveform holds {fit} whole periods at {frequency:g} Hz, {periods} asked")

    stop = time[-1]
    start = stop - periods * period
    inside = time > start
    span = np.concatenate([[start], time[inside]])
    level = np.concatenate([[np.interp(start, time, value)], value[inside]])
    if span.size < 8 * periods:
        raise MeasureError("too few samples a period for a Fourier component")
    if detrend:
        level = level - (level[0] + (level[-1] - level[0]) * (span - start) / (stop - start))

    angle = 2 * np.pi * frequency * span
    cosine = np.trapezoid(level * np.cos(angle), span)
    sine = np.trapezoid(level * np.sin(angle), span)
    return float(2 * np.hypot(cosine, sine) / (stop - start))


def fm_sideband_dbc(gain_hz_per_v, amplitude_v, modulation_hz):
    """First sideband of narrow-band FM from a sinusoidal ripple on the control, in dBc.

    A ripple of amplitude A at fm moves the carrier by K A, so the index is K A / fm and each
    sideband sits at half of it against the carrier.
    """
    values = np.array([gain_hz_per_v, amplitude_v, modulation_hz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("gain, ripple amplitude and modulation frequency must be finite and positive")
    index = gain_hz_per_v * amplitude_v / modulation_hz
    if index > 0.5:
        raise MeasureError(f"modulation index {index:.2f} is too large for the narrow-band figure")
    return float(20 * np.log10(index / 2))


def period_mean(time, current, period, step=1e-9):
    """The current averaged over one period up to each point of a uniform grid, as a loop sampling it sees it.

    A pump's balance is its charge per reference period. A capacitive spike of a fraction of a femtocoulomb,
    which an extracted layout couples into its output from the cal edge, reads as microamps in the
    instantaneous current and would pass for a loop that had not settled.
    """
    time, current = _waveform(time, current)
    steps = int(round(period / step))
    if steps < 1 or time[-1] - time[0] <= period:
        raise MeasureError("the waveform is shorter than one period")
    grid = np.arange(time[0], time[-1], step)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = np.interp(grid, time, charge)
    return grid[steps:], (charge[steps:] - charge[:-steps]) / period


def local_slope(x, y, x0):
    """Slope at x0 of the parabola through the three samples nearest x0."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("need three or more points with x increasing")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.isfinite(x0)):
        raise MeasureError("points hold nan or inf")
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0} lies outside {x[0]} to {x[-1]}")
    nearest = np.sort(np.argsort(np.abs(x - x0), kind="stable")[:3])
    coefficients = np.polyfit(x[nearest] - x0, y[nearest], 2)
    return float(coefficients[1])


def ratio_error_pct(ratios, design):
    """Largest |ratio / design - 1| over the points, in percent."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasureError("ratios must be a non-empty list of finite numbers")
    if not np.isfinite(design) or design <= 0:
        raise MeasureError("the design ratio must be finite and positive")
    return float(np.max(np.abs(ratios / design - 1)) * 100)


def supply_step_response(time, supply, clock, level, step_time, step_current):
    """Conductance and capacitance of a ring's supply node from its response to a current step.

    Each cycle of the clock, from one rising crossing of level to the next, must balance the charge that the
    step puts in, I * (time in the cycle after the step), against G times the integral of the supply's change
    from its mean over the last whole cycle before the step, plus C times the change of the supply between the
    cycle's two edges. The supply is read at the same phase of every cycle, so its ripple cancels from that
    change, and G and C come from a least-squares fit over the cycles that follow the step.
    """
    time, supply = _waveform(time, supply)
    _, clock = _waveform(time, clock)
    if not (np.isfinite(step_current) and step_current != 0):
        raise MeasureError("the step current must be finite and non-zero")
    edges = crossings(time, clock, level, +1)
    before = edges[edges <= step_time]
    after = edges[edges > step_time]
    if before.size < 2:
        raise MeasureError("need a whole cycle before the step")
    if after.size < 4:
        raise MeasureError(f"only {after.size} rising edges after the step, 4 needed")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (supply[1:] + supply[:-1]) / 2)])
    cycles = np.concatenate([before[-2:], after])
    integral = np.diff(np.interp(cycles, time, area))
    baseline = integral[0] / (cycles[1] - cycles[0])

    cycles = cycles[1:]
    integral = integral[1:] - baseline * np.diff(cycles)
    change = np.diff(np.interp(cycles, time, supply))
    injected = step_current * (cycles[1:] - np.maximum(cycles[:-1], step_time))
    (conductance, capacitance), *_ = np.linalg.lstsq(np.column_stack([integral, change]), injected, rcond=None)
    if not (conductance > 0 and capacitance > 0):
        raise MeasureError(f"the step gives G = {conductance:.3g} S and C = {capacitance:.3g} F, not both positive")
    return float(conductance), float(capacitance)


def controller_band(at_preset, target_hz):
    """Band that the controller's search keeps: binary from the MSB at the preset, then the nearer of two neighbours.

    at_preset(band) gives a band's frequency at the preset. A band too slow to count (nan) is below the target,
    so it only fails the search where it must be compared.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        if at_preset(band | bit) > target_hz:
            band |= bit
    pair = sorted({band, min(band + 1, 15)})
    distances = [abs(at_preset(code) - target_hz) for code in pair]
    if np.any(np.isnan(distances)):
        raise MeasureError(f"bands {pair} ran too slow to count at the preset")
    return pair[int(np.argmin(distances))]
