"""Phase noise and jitter of the loop from simulated sensitivities and device noise (an estimate, not a noise transient)."""

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23


def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is empty or holds nan or inf")
    if positive and np.any(values <= 0):
        raise MeasureError(f"{name} must be positive")
    return values


def _offsets(frequency):
    frequency = _finite("the offset frequencies", frequency, positive=True)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the offset frequencies must rise")
    return frequency


# impulse sensitivity from charge kicks

def kick_phases(edges, kick_times, period):
    """Phase in [0, 1) of each kick after the last reference edge before it."""
    edges = _finite("the reference edges", edges)
    kick_times = _finite("the kick times", kick_times)
    if not np.isfinite(period) or period <= 0:
        raise MeasureError("the period must be positive")
    before = np.searchsorted(edges, kick_times) - 1
    if np.any(before < 0):
        raise MeasureError("a kick lies before the first reference edge")
    return np.mod((kick_times - edges[before]) / period, 1.0)


def kick_phase_shifts(reference, kicked, kick_times, period, settle, end):
    """Phase shift in radians that each kick leaves, from the crossings of a kicked ring and its unkicked twin.

    reference and kicked hold one array of crossing times for each kind of crossing (node and direction),
    matched in order. Each kick's level is the mean offset from settle periods after it to the next kick (to
    end for the last), and the level before the first kick is taken over the two periods before it. The shift
    is positive when the kicked ring's edges come earlier.
    """
    if len(reference) != len(kicked) or not reference:
        raise MeasureError("the kicked and the reference ring need the same kinds of crossing")
    kick_times = _finite("the kick times", kick_times)
    if not np.isfinite(period) or period <= 0 or not np.isfinite(settle) or settle <= 0:
        raise MeasureError("the period and the settling must be positive")
    stops = np.concatenate([kick_times[1:], [end]])
    if np.any(stops - kick_times < (settle + 1) * period):
        raise MeasureError("a kick leaves less than a period after its settling before the next")
    starts = np.concatenate([[kick_times[0] - 2 * period], kick_times + settle * period])
    ends = np.concatenate([[kick_times[0]], stops])
    levels = np.zeros((len(reference), starts.size))
    for index, (ours, theirs) in enumerate(zip(reference, kicked)):
        ours, theirs = np.asarray(ours, dtype=float), np.asarray(theirs, dtype=float)
        count = min(ours.size, theirs.size)
        if count < 2 or abs(ours.size - theirs.size) > 1:
            raise MeasureError(f"crossing kind {index}: {ours.size} reference and {theirs.size} kicked crossings")
        ours, offset = ours[:count], theirs[:count] - ours[:count]
        if np.any(np.abs(offset) > period / 4):
            raise MeasureError("the kicked ring moved by more than a quarter period, so the kicks are too large")
        for window, (start, stop) in enumerate(zip(starts, ends)):
            inside = (ours > start) & (ours < stop)
            if not np.any(inside):
                raise MeasureError(f"crossing kind {index} has no crossing in the window of kick {window}")
            levels[index, window] = offset[inside].mean()
    return -np.diff(levels, axis=1).mean(axis=0) / period * 2 * np.pi


def periodic_interpolation(phases, values, grid):
    """Values sampled at phases in [0, 1), linear between samples and around the cycle's end."""
    phases = _finite("the phases", phases)
    values = _finite("the sensitivities", values)
    grid = _finite("the grid", grid)
    if phases.shape != values.shape or phases.size < 4:
        raise MeasureError("need four or more samples, one value for each phase")
    if np.any((phases < 0) | (phases >= 1)):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("two samples share a phase")
    return np.interp(np.mod(grid, 1.0), phases, values, period=1.0)


def isf_figures(phases, sensitivity, charge_max):
    """rms and mean of the normalised ISF, sensitivity times q_max, over one cycle."""
    if not np.isfinite(charge_max) or charge_max <= 0:
        raise MeasureError("q_max must be positive")
    grid = (np.arange(1024) + 0.5) / 1024
    gamma = periodic_interpolation(phases, sensitivity, grid) * charge_max
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# sources through the ring's sensitivities

def device_sensitivity(psd_by_node, sensitivity_by_node, sign_by_node):
    """Phase rate per unit noise of one device at one bias point: sum of sign * sqrt(PSD) * d(phase)/d(charge).

    psd_by_node holds the device's noise current PSD (A^2/Hz) into each held node, and sign_by_node the
    direction of that current, +1 or -1, fixed by the device's terminals.
    """
    if not psd_by_node:
        raise MeasureError("the device reaches no held node")
    total = 0.0
    for node, psd in psd_by_node.items():
        if node not in sensitivity_by_node or node not in sign_by_node:
            raise MeasureError(f"no sensitivity or sign for node {node}")
        if not np.isfinite(psd) or psd < 0:
            raise MeasureError(f"noise PSD {psd} into {node} is not a power")
        if sign_by_node[node] not in (1, -1):
            raise MeasureError(f"sign {sign_by_node[node]} of {node} is not +1 or -1")
        total += sign_by_node[node] * np.sqrt(psd) * sensitivity_by_node[node]
    return float(total)


def cyclostationary_terms(white_rates, flicker_rates):
    """White term mean(psi^2) and flicker term mean(psi)^2 over a cycle's bias points.

    The white rates hold sqrt of the white PSD times the sensitivity at each point, so their mean square is
    Gamma_rms_eff^2 i^2 / q_max^2. The flicker rates take the flicker PSD at one frequency, and since a
    flicker source is one slow noise modulated by the cycle, only its mean (Gamma_dc_eff) acts.
    """
    white = _finite("the white rates", white_rates)
    flicker = _finite("the flicker rates", flicker_rates)
    if white.shape != flicker.shape or white.ndim != 1:
        raise MeasureError("white and flicker rates need one value a bias point")
    return float(np.mean(white ** 2)), float(np.mean(flicker) ** 2)


def ring_phase_noise(frequency, white_term, flicker_term, flicker_hz, exponent=1.0):
    """Single-sideband L(f) from the white term and the flicker term taken at flicker_hz, 1/f^exponent."""
    frequency = _offsets(frequency)
    if not (np.isfinite(white_term) and white_term >= 0 and np.isfinite(flicker_term) and flicker_term >= 0):
        raise MeasureError("the noise terms must be finite and not negative")
    if not np.isfinite(flicker_hz) or flicker_hz <= 0 or not np.isfinite(exponent):
        raise MeasureError("the flicker reference frequency must be positive")
    omega = 2 * np.pi * frequency
    return (white_term + flicker_term * (flicker_hz / frequency) ** exponent) / (2 * omega ** 2)


def frequency_noise(frequency, hertz_per_amp, current_psd):
    """L(f) of a noise current on the ring's supply current through df/dI: (df/dI)^2 S_i / (2 f^2)."""
    frequency = _offsets(frequency)
    current_psd = _finite("the current PSD", current_psd)
    if np.any(current_psd < 0) or current_psd.shape not in ((), frequency.shape):
        raise MeasureError("the current PSD must be one power, or one for each offset")
    if not np.isfinite(hertz_per_amp):
        raise MeasureError("df/dI must be finite")
    return hertz_per_amp ** 2 * current_psd / (2 * frequency ** 2)


def flicker_corner(frequency, total, white):
    """Offset where the total L(f) is twice its white (1/f^2) part, by log interpolation."""
    frequency = _offsets(frequency)
    total = _finite("the total", total, positive=True)
    white = _finite("the white part", white, positive=True)
    if total.shape != frequency.shape or white.shape != frequency.shape:
        raise MeasureError("one value a frequency is needed")
    ratio = np.log(total / white / 2)
    above = ratio > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not above[0] or above[-1] or falls.size == 0:
        raise MeasureError("the flicker corner lies outside the offsets")
    index = falls[-1]
    share = ratio[index] / (ratio[index] - ratio[index + 1])
    log_f = np.log(frequency[index:index + 2])
    return float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))


# pump, resistor and reference

def split_at_floor(frequency, total, split_hz, flatness=0.1):
    """White floor of a noise PSD, the mean of its points at split_hz and above, and its excess over that floor.

    The points that set the floor must lie within flatness of their mean, and no point below split_hz may fall
    further than that under it, since either would mean the spectrum has no white floor there. The excess is
    clipped at zero inside that tolerance.
    """
    frequency = _offsets(frequency)
    total = _finite("the noise PSD", total)
    if total.shape != frequency.shape:
        raise MeasureError("one PSD value a frequency is needed")
    if np.any(total < 0):
        raise MeasureError("the noise PSD must not be negative")
    if not np.isfinite(split_hz) or split_hz <= 0 or not np.isfinite(flatness) or not 0 < flatness < 1:
        raise MeasureError("the split frequency and the flatness must be positive")
    above = frequency >= split_hz
    if np.count_nonzero(above) < 2:
        raise MeasureError(f"the spectrum has fewer than two points at {split_hz:g} Hz or above")
    floor = float(np.mean(total[above]))
    if not floor > 0:
        raise MeasureError("the spectrum's floor is zero")
    if np.any(np.abs(total[above] / floor - 1) > flatness):
        raise MeasureError(f"the spectrum is not flat from {split_hz:g} Hz up, so it has no white floor there")
    under = np.flatnonzero(~above & (total < floor * (1 - flatness)))
    if under.size:
        raise MeasureError(f"the spectrum falls under its floor at {frequency[under[0]]:g} Hz")
    return floor, np.maximum(total - floor, 0.0)


def pump_current_parts(white_on, slow_on, white_off, flicker_off, duty):
    """Mean output noise PSD of a pump that is on for a share duty of each reference period, in three parts.

    The on-state white part is new in every pulse, so it scales with the duty. The on-state slow part (flicker
    and the bias noise that the reservoirs and op-amp filter below the reference frequency) is one noise that
    neighbouring pulses share, so it scales with the duty squared. The off-state part takes the complements.
    """
    for name, value in (("white_on", white_on), ("slow_on", slow_on), ("white_off", white_off),
                        ("flicker_off", flicker_off)):
        value = np.asarray(value, dtype=float)
        if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value < 0):
            raise MeasureError(f"{name} must be a finite power")
    if not np.isfinite(duty) or not 0 < duty < 1:
        raise MeasureError(f"duty {duty} must lie between 0 and 1")
    return {
        "white": np.asarray(white_on, dtype=float) * duty,
        "slow": np.asarray(slow_on, dtype=float) * duty ** 2,
        "off": np.asarray(white_off, dtype=float) * (1 - duty) + np.asarray(flicker_off, dtype=float) * (1 - duty) ** 2,
    }


def resistor_transfer(frequency, resistance, c1, c2):
    """vctrl per volt of noise in series with R, for R + C1 with C2 across, driven by a current source."""
    for name, value in (("R", resistance), ("C1", c1), ("C2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive")
    s = 2j * np.pi * _offsets(frequency)
    return c1 / (c1 + c2 + s * resistance * c1 * c2)


def resistor_psd(resistance, temperature_c):
    """Thermal noise voltage 4kTR of a resistor (V^2/Hz)."""
    if not np.isfinite(resistance) or resistance <= 0 or not np.isfinite(temperature_c) or temperature_c < -273.15:
        raise MeasureError("the resistor and temperature must be physical")
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def reference_phase_noise(frequency, at_10k_dbc, floor_dbc):
    """L(f) of a reference with a 1/f^2 part through the given level at 10 kHz and a white floor."""
    frequency = _offsets(frequency)
    if not (np.isfinite(at_10k_dbc) and np.isfinite(floor_dbc)) or at_10k_dbc <= floor_dbc:
        raise MeasureError("the 10 kHz level must lie above the floor")
    floor = 10 ** (floor_dbc / 10)
    return floor + (10 ** (at_10k_dbc / 10) - floor) * (1e4 / frequency) ** 2


def loop_shaping(gain):
    """Error transfer 1/(1+G) and closed-loop transfer G/(1+G) of an open-loop gain."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size == 0 or not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is empty or not finite")
    if np.any(np.abs(1 + gain) == 0):
        raise MeasureError("the loop gain reaches -1")
    return 1 / (1 + gain), gain / (1 + gain)


# integration

def integrated_phase(frequency, ssb, low, high):
    """phi_rms in radians, sqrt(2 * integral of L(f) from low to high), each segment a power law."""
    frequency = _offsets(frequency)
    ssb = _finite("L(f)", ssb, positive=True)
    if ssb.shape != frequency.shape:
        raise MeasureError("one L(f) value a frequency is needed")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-12):
        raise MeasureError(f"the offsets {frequency[0]:g} to {frequency[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    log_f, log_l = np.log(frequency), np.log(ssb)
    edges = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    values = np.exp(np.interp(np.log(edges), log_f, log_l))
    total = 0.0
    for (f0, f1), (l0, l1) in zip(zip(edges[:-1], edges[1:]), zip(values[:-1], values[1:])):
        slope = np.log(l1 / l0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += l0 * f0 * np.log(f1 / f0)
        else:
            total += l0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(2 * total))


def rms_jitter(frequency, ssb, low, high, carrier_hz):
    """rms jitter in seconds of a carrier with single-sideband L(f), integrated from low to high."""
    if not np.isfinite(carrier_hz) or carrier_hz <= 0:
        raise MeasureError("the carrier frequency must be positive")
    return integrated_phase(frequency, ssb, low, high) / (2 * np.pi * carrier_hz)


def variance_shares(curves, frequency, low, high):
    """Each source's share of the integrated phase variance in percent, for curves that add in power."""
    if not curves:
        raise MeasureError("no noise source")
    variance = {name: integrated_phase(frequency, values, low, high) ** 2 for name, values in curves.items()}
    total = sum(variance.values())
    return {name: 100 * value / total for name, value in variance.items()}


def dbc(value):
    value = _finite("L(f)", value, positive=True)
    return 10 * np.log10(value)
