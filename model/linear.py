"""Linear twin of the loop: open-loop gain and phase margin from the same parameters."""

import math

import numpy as np

from .parameters import ParameterError

PERIOD = 40e-9


def filter_impedance(s, resistance, c1, c2):
    """Impedance of R in series with C1, with C2 across both."""
    return (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))


def open_loop_gain(frequency_hz, icp_a, kvco_hz_per_v, divide, resistance, c1, c2, period=PERIOD):
    """Icp Kvco / (2 pi N) Z(s) / s with Kvco in rad/s/V, and the PFD's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    kvco = 2 * np.pi * kvco_hz_per_v
    return icp_a * kvco / (2 * np.pi * divide) * filter_impedance(s, resistance, c1, c2) / s * np.exp(-s * period / 2)


def unity_crossing(gain, low, high):
    """Frequency between low and high where |gain| falls through 1, by bisection on a log scale.

    |G| falls monotonically for this filter, so one crossing lies between the two ends.
    """
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(icp_a, kvco_hz_per_v, divide, resistance, c1, c2, period=PERIOD):
    """Phase margin in degrees and the unity-gain frequency in Hz."""
    for name, value in (("icp", icp_a), ("kvco", kvco_hz_per_v), ("N", divide), ("R", resistance), ("C1", c1), ("C2", c2)):
        if not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{name} must be positive and finite, not {value}")
    low, high = 1e2, 1e10
    if abs(open_loop_gain(high, icp_a, kvco_hz_per_v, divide, resistance, c1, c2, period)) >= 1:
        raise ParameterError("the loop gain does not fall under 1 below 10 GHz")
    crossover = unity_crossing(lambda hertz: open_loop_gain(hertz, icp_a, kvco_hz_per_v, divide, resistance, c1, c2,
                                                             period), low, high)
    gain = complex(open_loop_gain(crossover, icp_a, kvco_hz_per_v, divide, resistance, c1, c2, period))
    # unwrap: the delay alone can take the phase past -180 at a high crossover
    angle = -180 + math.degrees(math.atan(2 * math.pi * crossover * resistance * c1)) \
        - math.degrees(math.atan(2 * math.pi * crossover * resistance * c1 * c2 / (c1 + c2))) \
        - math.degrees(math.pi * crossover * period)
    if abs(((angle - math.degrees(math.atan2(gain.imag, gain.real))) + 180) % 360 - 180) > 1e-6:
        raise ParameterError("phase of the open-loop gain does not agree with its factors")
    return 180 + angle, crossover


def curve(parameters, band, temperature_c):
    """Tuning curve (vctrl, Hz) of one band at one temperature, linear between measured temperatures."""
    index = parameters.band_index(band)
    temps = np.array(parameters.temperatures_c, dtype=float)
    if not temps[0] - 1e-9 <= temperature_c <= temps[-1] + 1e-9:
        raise ParameterError(f"{temperature_c} C lies outside the measured temperatures")
    table = np.array([[np.nan if value is None else value for value in row]
                      for row in parameters.frequency_hz[index]], dtype=float)
    hertz = np.array([np.interp(temperature_c, temps, table[:, column]) for column in range(table.shape[1])])
    return np.array(parameters.vctrl_v, dtype=float), hertz


def lock_point(parameters, band, temperature_c, divide):
    """vctrl where the band runs at N times the reference, and the gain there in Hz/V."""
    volts, hertz = curve(parameters, band, temperature_c)
    target = divide / PERIOD
    keep = np.isfinite(hertz)
    volts, hertz = volts[keep], hertz[keep]
    if volts.size < 2 or np.any(np.diff(hertz) <= 0):
        raise ParameterError(f"band {band} has no rising curve at {temperature_c} C")
    if not hertz[0] <= target <= hertz[-1]:
        raise ParameterError(f"band {band} does not reach {target / 1e6:.0f} MHz at {temperature_c} C "
                             f"within {volts[0]} to {volts[-1]} V")
    index = min(max(int(np.searchsorted(hertz, target)), 1), hertz.size - 1)
    slope = (hertz[index] - hertz[index - 1]) / (volts[index] - volts[index - 1])
    vctrl = volts[index - 1] + (target - hertz[index - 1]) / slope
    return float(vctrl), float(slope)


def pump_current(parameters, trim, vctrl):
    """Mean of the up and down currents at a trim and vctrl, linear between measured trims."""
    trims = np.array(parameters.trims, dtype=float)
    volts = np.array(parameters.pump_vctrl_v, dtype=float)
    up = np.array([np.interp(vctrl, volts, row) for row in parameters.up_current_a])
    down = np.array([np.interp(vctrl, volts, row) for row in parameters.down_current_a])
    return float((np.interp(trim, trims, up) + np.interp(trim, trims, down)) / 2)


def band_margin(parameters, band, trim, ratio, temperature_c):
    """Phase margin in degrees at one band's lock point, with its gain and unity-gain frequency."""
    divide = 16 + ratio
    vctrl, kvco = lock_point(parameters, band, temperature_c, divide)
    icp = pump_current(parameters, trim, vctrl)
    margin, crossover = phase_margin(icp, kvco, divide, parameters.resistance_ohm, parameters.c1_f, parameters.c2_f)
    return {"band": band, "trim": trim, "ratio": ratio, "temperature_c": temperature_c, "vctrl_v": vctrl,
            "kvco_hz_per_v": kvco, "icp_a": icp, "margin_deg": margin, "crossover_hz": crossover}


# sampled loop

def _filter_terms(resistance, c1, c2):
    """Z(s)/s = (1/s^2 + b/s - b/(s + 1/tau)) / Ct, from R in series with C1 and C2 across."""
    total = c1 + c2
    tau = resistance * c1 * c2 / total
    return total, tau, resistance * c1 - tau


def sampled_gain(frequency_hz, icp_a, kvco_hz_per_v, divide, resistance, c1, c2, delay_s=0.0, period=PERIOD):
    """Open-loop gain of the sampled loop at z = exp(j w T).

    Each reference edge puts a charge Icp times the phase error into the filter, delay_s after the edge,
    and the divider's edge time is read at the following reference edges. The gain is the z-transform of
    the divider's timing response to one such charge, taken in closed form from the filter's
    partial fractions.
    """
    for name, value in (("icp", icp_a), ("kvco", kvco_hz_per_v), ("N", divide), ("R", resistance), ("C1", c1),
                        ("C2", c2)):
        if not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{name} must be positive and finite, not {value}")
    if not math.isfinite(delay_s) or delay_s < 0:
        raise ParameterError(f"the loop delay must be zero or positive, not {delay_s}")
    total, tau, lead = _filter_terms(resistance, c1, c2)
    whole, part = divmod(delay_s, period)
    rest = period - part
    inverse = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) * period)
    decay = math.exp(-period / tau)
    response = (period * inverse / (1 - inverse) ** 2 + (rest + lead) / (1 - inverse)
                - lead * math.exp(-rest / tau) / (1 - decay * inverse)) / total
    scale = icp_a * kvco_hz_per_v * period / divide
    return scale * inverse ** (whole + 1) * response


def sampled_phase_margin(icp_a, kvco_hz_per_v, divide, resistance, c1, c2, delay_s=0.0, period=PERIOD):
    """Phase margin in degrees of the sampled loop, and its unity-gain frequency in Hz."""
    args = (icp_a, kvco_hz_per_v, divide, resistance, c1, c2, delay_s, period)
    nyquist = 0.5 / period
    low, high = 1e2, nyquist * (1 - 1e-9)
    if abs(sampled_gain(low, *args)) <= 1:
        raise ParameterError("the sampled loop gain is under 1 at 100 Hz")
    if abs(sampled_gain(high, *args)) >= 1:
        raise ParameterError("the sampled loop gain does not fall under 1 below half the reference frequency")
    crossover = unity_crossing(lambda hertz: sampled_gain(hertz, *args), low, high)
    # unwrap from well below the zero, where the phase is that of a double integrator
    grid = np.geomspace(1e2, crossover, 2000)
    phase = np.unwrap(np.angle(sampled_gain(grid, *args)))
    phase -= round((phase[0] + math.pi) / (2 * math.pi)) * 2 * math.pi
    return 180 + math.degrees(phase[-1]), crossover


def sampled_step(icp_a, kvco_hz_per_v, divide, resistance, c1, c2, step_s, cycles, delay_s=0.0, period=PERIOD):
    """Phase error at each reference edge after a phase step of the divider, from the sampled recursion."""
    total, tau, lead = _filter_terms(resistance, c1, c2)
    scale = icp_a * kvco_hz_per_v * period / divide

    def response(t):
        t = np.maximum(t, 0.0)
        return scale * (t + lead - lead * np.exp(-t / tau)) / total

    errors = np.zeros(cycles)
    for n in range(cycles):
        earlier = np.arange(n)
        errors[n] = step_s - np.sum(response((n - earlier) * period - delay_s) * errors[:n])
    return errors


def sampled_band_margin(parameters, band, trim, ratio, temperature_c, delay_s):
    """band_margin for the sampled loop with an explicit delay."""
    divide = 16 + ratio
    vctrl, kvco = lock_point(parameters, band, temperature_c, divide)
    icp = pump_current(parameters, trim, vctrl)
    margin, crossover = sampled_phase_margin(icp, kvco, divide, parameters.resistance_ohm, parameters.c1_f,
                                             parameters.c2_f, delay_s)
    return {"band": band, "trim": trim, "ratio": ratio, "temperature_c": temperature_c, "vctrl_v": vctrl,
            "kvco_hz_per_v": kvco, "icp_a": icp, "margin_deg": margin, "crossover_hz": crossover}
