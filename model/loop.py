"""Edge-by-edge model of the loop: PFD, pump, filter, oscillator and divider between reference edges."""

import math
from dataclasses import dataclass, field

import numba
import numpy as np

from .parameters import ParameterError, Parameters

PERIOD = 40e-9
REFERENCE_HZ = 1 / PERIOD
MAX_EDGES = 8
# pump and phase integration pieces, short against the filter's 30 ns time constant
PUMP_PIECE = 2e-9
SIMPSON_PIECE = 2e-9
ON_LEVEL = 1e-6

# float state
TIME, VCTRL, VC1, PHASE, UP_START, DN_START, RESET_END, LAST_DIV, TEMPERATURE, RATE, STOP = range(11)
# integer state
UP_ON, DN_ON, UP_FLAGGED, DN_FLAGGED, RESET_PENDING, VLO, VHI = range(7)


class ModelError(RuntimeError):
    pass


@dataclass
class Cycle:
    div_rising_s: list
    div_period_s: float
    pherr: bool
    vlo: bool
    vhi: bool
    vctrl_v: float
    lock_error_s: float
    temperature_c: float = 0.0
    batch: list = field(default=None, repr=False)


@numba.njit(cache=False)
def _segment(x, xs):
    # index of the grid segment holding x, the end segments beyond the grid
    if x <= xs[0]:
        return 0
    if x >= xs[xs.size - 1]:
        return xs.size - 2
    return np.searchsorted(xs, x) - 1


@numba.njit(cache=False)
def _interp(x, xs, ys):
    k = _segment(x, xs)
    w = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] + w * (ys[k + 1] - ys[k])


@numba.njit(cache=False)
def _interp_clamped(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[xs.size - 1]:
        return ys[xs.size - 1]
    return _interp(x, xs, ys)


@numba.njit(cache=False)
def _frequency(v, vgrid, curve):
    # Linear beyond the grid, from the end segments. A gap (nan) in the segment used gives nan, except
    # on a measured level, which a band measured only at the preset is asked for. The filter's closed
    # form returns the held preset with rounding, so "on" allows a microvolt.
    k = _segment(v, vgrid)
    if abs(v - vgrid[k]) < ON_LEVEL:
        return curve[k]
    if abs(v - vgrid[k + 1]) < ON_LEVEL:
        return curve[k + 1]
    return max(_interp(v, vgrid, curve), 0.0)


@numba.njit(cache=False)
def _vctrl_at(s, charge, d0, current, c1, c2, tau):
    # R in series with C1, C2 across, current into the top: total charge ramps, the difference settles.
    dinf = current * tau / c2
    d = dinf + (d0 - dinf) * math.exp(-s / tau)
    v2 = (charge + current * s + c1 * d) / (c1 + c2)
    return v2, v2 - d


@numba.njit(cache=False)
def _phase_integral(x, charge, d0, current, c1, c2, tau, vgrid, curve):
    if x <= 0.0:
        return 0.0
    pieces = 2 * max(1, int(math.ceil(x / SIMPSON_PIECE)))
    h = x / pieces
    total = 0.0
    for i in range(pieces + 1):
        v2, _ = _vctrl_at(i * h, charge, d0, current, c1, c2, tau)
        weight = 1.0 if i == 0 or i == pieces else (4.0 if i % 2 == 1 else 2.0)
        total += weight * _frequency(v2, vgrid, curve)
    return total * h / 3.0


@numba.njit(cache=False)
def _crossing(need, length, charge, d0, current, c1, c2, tau, vgrid, curve):
    # time within [0, length] where the phase integral reaches need, by safeguarded Newton
    low, high = 0.0, length
    v2, _ = _vctrl_at(0.0, charge, d0, current, c1, c2, tau)
    f0 = _frequency(v2, vgrid, curve)
    x = need / f0 if f0 > 0 else 0.5 * length
    if x <= low or x >= high:
        x = 0.5 * (low + high)
    for _ in range(60):
        value = _phase_integral(x, charge, d0, current, c1, c2, tau, vgrid, curve) - need
        if value > 0:
            high = x
        else:
            low = x
        v2, _ = _vctrl_at(x, charge, d0, current, c1, c2, tau)
        slope = _frequency(v2, vgrid, curve)
        step = value / slope if slope > 0 else 0.0
        trial = x - step
        if not (low < trial < high):
            trial = 0.5 * (low + high)
        if abs(trial - x) < 1e-16 or high - low < 1e-16:
            return trial
        x = trial
    return x


@numba.njit(cache=False)
def _run(fs, ist, controls, count, temps, vgrid, table, trims, pump_v, up, down, net, scalars,
         imbalance_t, imbalance_f, out_edges, out_count, out_float, out_flags, stop_early):
    resistance, c1, c2, reset_pulse, window, vref, vlo_v, vhi_v, bias_settle, replica_settle = scalars
    tau = resistance * c1 * c2 / (c1 + c2)
    pd, cal, pfd_en, band, trim, ratio = controls
    n_div = 16 + ratio
    nv = vgrid.size
    curve = np.empty(nv)
    up_row = np.empty(pump_v.size)
    down_row = np.empty(pump_v.size)
    net_row = np.empty(pump_v.size)

    # pump rows at this trim, linear between measured trims
    for j in range(pump_v.size):
        up_row[j] = _interp_clamped(float(trim), trims, up[:, j])
        down_row[j] = _interp_clamped(float(trim), trims, down[:, j])
        net_row[j] = _interp_clamped(float(trim), trims, net[:, j])

    done = 0
    for cycle in range(count):
        t0 = fs[TIME]
        last_before = fs[LAST_DIV] - t0
        first = math.nan
        temperature = fs[TEMPERATURE]
        for j in range(nv):
            curve[j] = _interp_clamped(temperature, temps, table[band, :, j])
        running = pd == 0 and t0 >= bias_settle
        pump_active = pfd_en == 1 and cal == 0 and pd == 0 and t0 >= bias_settle
        if cal == 1:
            fs[VCTRL] = vref
            fs[VC1] = vref
        if pfd_en == 0 or pd == 1:
            ist[UP_ON] = 0
            ist[DN_ON] = 0
            ist[RESET_PENDING] = 0
        edges = 0
        pherr = False

        # reference edge
        if pfd_en == 1 and pd == 0 and ist[UP_ON] == 0 and ist[RESET_PENDING] == 0:
            ist[UP_ON] = 1
            ist[UP_FLAGGED] = 0
            fs[UP_START] = 0.0
            if ist[DN_ON] == 1:
                ist[RESET_PENDING] = 1
                fs[RESET_END] = reset_pulse

        t = 0.0
        while True:
            stop = PERIOD
            if ist[RESET_PENDING] == 1 and fs[RESET_END] < stop:
                stop = fs[RESET_END]
            current = 0.0
            if pump_active and (ist[UP_ON] == 1 or ist[DN_ON] == 1):
                if stop > t + PUMP_PIECE:
                    stop = t + PUMP_PIECE
                v = fs[VCTRL]
                if ist[UP_ON] == 1:
                    gain = 1.0
                    if t0 + t < replica_settle and imbalance_t.size > 0:
                        gain += _interp_clamped(t0 + t, imbalance_t, imbalance_f)
                    current += gain * _interp_clamped(v, pump_v, up_row)
                if ist[DN_ON] == 1:
                    current -= _interp_clamped(v, pump_v, down_row)
            charge = c1 * fs[VC1] + c2 * fs[VCTRL]
            d0 = fs[VCTRL] - fs[VC1]
            length = stop - t
            crossed = False
            if running and length > 0:
                gained = _phase_integral(length, charge, d0, current, c1, c2, tau, vgrid, curve)
                if math.isnan(gained):
                    return done, 2
                if fs[PHASE] + gained >= n_div:
                    length = _crossing(n_div - fs[PHASE], length, charge, d0, current, c1, c2, tau, vgrid, curve)
                    crossed = True
                else:
                    fs[PHASE] += gained
            v2, v1 = _vctrl_at(length, charge, d0, current, c1, c2, tau)
            fs[VCTRL] = v2
            fs[VC1] = v1
            t += length
            if crossed:
                fs[PHASE] = 0.0
                if edges < MAX_EDGES:
                    out_edges[cycle, edges] = t
                edges += 1
                if edges == 1:
                    first = t
                fs[LAST_DIV] = t0 + t
                if pfd_en == 1 and ist[DN_ON] == 0 and ist[RESET_PENDING] == 0:
                    ist[DN_ON] = 1
                    ist[DN_FLAGGED] = 0
                    fs[DN_START] = t
                    if ist[UP_ON] == 1:
                        ist[RESET_PENDING] = 1
                        fs[RESET_END] = t + reset_pulse
                continue
            if ist[RESET_PENDING] == 1 and t >= fs[RESET_END]:
                # both pulses end; the flag looks at each pulse's width against the window
                if ist[UP_ON] == 1 and ist[UP_FLAGGED] == 0 and t - fs[UP_START] > window:
                    pherr = True
                if ist[DN_ON] == 1 and ist[DN_FLAGGED] == 0 and t - fs[DN_START] > window:
                    pherr = True
                ist[UP_ON] = 0
                ist[DN_ON] = 0
                ist[RESET_PENDING] = 0
                if pump_active:
                    # switching charge that the DC currents miss, at this vctrl
                    v = fs[VCTRL]
                    dc = (_interp_clamped(v, pump_v, up_row) - _interp_clamped(v, pump_v, down_row)) * reset_pulse
                    fs[VCTRL] += (_interp_clamped(v, pump_v, net_row) - dc) / c2
                continue
            if t >= PERIOD:
                break

        # pulses still high at the period's end
        if ist[UP_ON] == 1 and ist[UP_FLAGGED] == 0 and PERIOD - fs[UP_START] > window:
            pherr = True
            ist[UP_FLAGGED] = 1
        if ist[DN_ON] == 1 and ist[DN_FLAGGED] == 0 and PERIOD - fs[DN_START] > window:
            pherr = True
            ist[DN_FLAGGED] = 1
        fs[UP_START] -= PERIOD
        fs[DN_START] -= PERIOD
        fs[RESET_END] -= PERIOD
        if cal == 1:
            fs[VCTRL] = vref
            fs[VC1] = vref
        if pfd_en == 0 or pd == 1:
            pherr = False

        # nearest div edge to this period's reference edge
        error = math.nan
        if edges > 0 and first <= PERIOD / 2:
            error = first
        if last_before >= -PERIOD / 2 and (math.isnan(error) or -last_before < error):
            error = last_before
        out_count[cycle] = min(edges, MAX_EDGES)
        out_flags[cycle, 0] = pherr
        vlo = fs[VCTRL] < vlo_v
        vhi = fs[VCTRL] > vhi_v
        changed = (vlo != (ist[VLO] == 1)) or (vhi != (ist[VHI] == 1))
        ist[VLO] = 1 if vlo else 0
        ist[VHI] = 1 if vhi else 0
        out_flags[cycle, 1] = vlo
        out_flags[cycle, 2] = vhi
        f_end = _frequency(fs[VCTRL], vgrid, curve)
        out_float[cycle, 0] = n_div / f_end if running and f_end > 0 else 0.0
        out_float[cycle, 1] = fs[VCTRL]
        out_float[cycle, 2] = error
        out_float[cycle, 3] = fs[TEMPERATURE]
        fs[TIME] = t0 + PERIOD
        if fs[RATE] != 0.0:
            fs[TEMPERATURE] += fs[RATE] * PERIOD
            if (fs[RATE] > 0 and fs[TEMPERATURE] > fs[STOP]) or (fs[RATE] < 0 and fs[TEMPERATURE] < fs[STOP]):
                fs[TEMPERATURE] = fs[STOP]
                fs[RATE] = 0.0
        done += 1
        if stop_early and (pherr or changed):
            break
    return done, 0


class Loop:
    """The analog loop between reference edges, from time 0 at power-up."""

    def __init__(self, parameters, temperature_c, start_vctrl_v=None, divider_count=0.0):
        """divider_count is the divider's count at power-up in oscillator cycles, which sets the phase of
        div against the reference; it must lie in [0, 16) so that it is a phase at every ratio."""
        if not isinstance(parameters, Parameters):
            raise ParameterError("Loop needs a Parameters object")
        self.parameters = parameters
        p = parameters
        self._temps = np.array(p.temperatures_c, dtype=float)
        self._vgrid = np.array(p.vctrl_v, dtype=float)
        self._table = np.array([[[math.nan if value is None else value for value in row] for row in rows]
                                for rows in p.frequency_hz], dtype=float)
        self._trims = np.array(p.trims, dtype=float)
        self._pump_v = np.array(p.pump_vctrl_v, dtype=float)
        self._up = np.array(p.up_current_a, dtype=float)
        self._down = np.array(p.down_current_a, dtype=float)
        self._net = np.array(p.net_charge_c, dtype=float)
        self._scalars = np.array([p.resistance_ohm, p.c1_f, p.c2_f, p.reset_pulse_s, p.pherr_window_s, p.vref_v,
                                  p.vlo_v, p.vhi_v, p.bias_settle_s, p.replica_settle_s])
        pairs = np.array(p.replica_imbalance, dtype=float).reshape(-1, 2)
        self._imbalance_t = np.ascontiguousarray(pairs[:, 0])
        self._imbalance_f = np.ascontiguousarray(pairs[:, 1])
        self._state = np.zeros(11)
        self._flags = np.zeros(7, dtype=np.int64)
        start = p.vref_v if start_vctrl_v is None else float(start_vctrl_v)
        self._state[VCTRL] = start
        self._state[VC1] = start
        self._state[LAST_DIV] = -1.0
        if not 0.0 <= divider_count < 16.0:
            raise ParameterError(f"the divider's starting count {divider_count} lies outside 0 to 16")
        self._state[PHASE] = float(divider_count)
        self._state[TEMPERATURE] = float(temperature_c)
        self._state[STOP] = float(temperature_c)
        self._check_temperature(temperature_c)

    def _check_temperature(self, value):
        if not self._temps[0] - 1e-9 <= value <= self._temps[-1] + 1e-9:
            raise ParameterError(f"{value} C lies outside the measured {self._temps[0]} to {self._temps[-1]} C")

    @property
    def temperature_c(self):
        return float(self._state[TEMPERATURE])

    @temperature_c.setter
    def temperature_c(self, value):
        self._check_temperature(value)
        self._state[TEMPERATURE] = float(value)
        self._state[RATE] = 0.0

    @property
    def vctrl_v(self):
        return float(self._state[VCTRL])

    @property
    def time_s(self):
        return float(self._state[TIME])

    def ramp(self, stop_c, rate_c_per_s):
        """Move the temperature towards stop_c at the given rate, a step each reference period."""
        self._check_temperature(stop_c)
        if rate_c_per_s <= 0:
            raise ValueError("the ramp rate must be positive")
        self._state[STOP] = float(stop_c)
        self._state[RATE] = math.copysign(rate_c_per_s, stop_c - self.temperature_c)

    def place_divider(self, error_s, band, ratio):
        """Set the divider so that its next rising edge comes error_s after the next reference edge.

        A negative error puts that edge before the reference edge, with dn already pulsing, as in a
        PFD that was enabled before the edge. vctrl must be settled (C1 and C2 at one voltage).
        """
        hertz = self.frequency_hz(band, self.vctrl_v)
        if error_s >= 0:
            self._state[PHASE] = 16 + ratio - hertz * error_s
            self._state[LAST_DIV] = self.time_s - PERIOD
        else:
            self._state[PHASE] = -hertz * error_s
            self._state[LAST_DIV] = self.time_s + error_s
            self._flags[DN_ON] = 1
            self._flags[DN_FLAGGED] = 0
            self._state[DN_START] = error_s

    def frequency_hz(self, band, vctrl_v):
        """Oscillator frequency of a band at the present temperature."""
        index = self.parameters.band_index(band)
        curve = np.array([np.interp(self.temperature_c, self._temps, self._table[index, :, column])
                          for column in range(self._vgrid.size)])
        hertz = _frequency(float(vctrl_v), self._vgrid, curve)
        if math.isnan(hertz):
            raise ParameterError(f"band {band} was not measured near {vctrl_v:.3f} V")
        return float(hertz)

    def _codes(self, controls):
        try:
            codes = [int(controls[name]) for name in ("pd", "cal", "pfd_en", "band", "trim", "ratio")]
        except KeyError as missing:
            raise ModelError(f"controls lack {missing.args[0]}") from None
        pd, cal, pfd_en, band, trim, ratio = codes
        if pd not in (0, 1) or cal not in (0, 1) or pfd_en not in (0, 1):
            raise ModelError(f"pd, cal and pfd_en must be 0 or 1: {controls}")
        if not 0 <= band <= 15 or not 0 <= trim <= 7 or not 0 <= ratio <= 15:
            raise ModelError(f"band, trim or ratio out of range: {controls}")
        index = self.parameters.band_index(band)
        return np.array([pd, cal, pfd_en, index, trim, ratio], dtype=np.int64), band

    def reference_cycles(self, controls, count, stop_early=True):
        """Advance up to count reference periods with fixed controls.

        With stop_early, stop after the first period whose pherr is high or whose vlo or vhi differs
        from the period before.
        """
        codes, band = self._codes(controls)
        edges = np.zeros((count, MAX_EDGES))
        numbers = np.zeros(count, dtype=np.int64)
        floats = np.zeros((count, 4))
        flags = np.zeros((count, 3), dtype=np.bool_)
        done, status = _run(self._state, self._flags, codes, count, self._temps, self._vgrid, self._table,
                            self._trims, self._pump_v, self._up, self._down, self._net, self._scalars,
                            self._imbalance_t, self._imbalance_f, edges, numbers, floats, flags, stop_early)
        if status == 2:
            raise ParameterError(f"band {band} is needed at vctrl {self.vctrl_v:.3f} V, where it was not measured")
        cycles = []
        for index in range(done):
            cycles.append(Cycle(
                div_rising_s=[float(value) for value in edges[index, :numbers[index]]],
                div_period_s=float(floats[index, 0]),
                pherr=bool(flags[index, 0]),
                vlo=bool(flags[index, 1]),
                vhi=bool(flags[index, 2]),
                vctrl_v=float(floats[index, 1]),
                lock_error_s=float(floats[index, 2]),
                temperature_c=float(floats[index, 3]),
            ))
        return cycles

    def reference_cycle(self, controls):
        """Advance exactly one reference period of 40 ns from a rising edge of ref."""
        return self.reference_cycles(controls, 1, stop_early=False)[0]


def step_response(parameters, band, trim, ratio, start_vctrl_v, start_error_s, cycles, temperature_c=None):
    """Phase error at each reference edge after a phase step, div late positive, in seconds.

    The loop starts as the transistor settling run starts it: C1 and C2 both at start_vctrl_v, long after
    power-up, the PFD enabled, and the divider's first edge start_error_s after the first reference edge
    (before it when negative). Element 0 is the error at that first edge. temperature_c may be left out
    when the parameters hold one temperature, as those of the loop bench's own oscillator fit do.
    """
    if temperature_c is None:
        if len(parameters.temperatures_c) != 1:
            raise ParameterError("give temperature_c, since the parameters hold several temperatures")
        temperature_c = parameters.temperatures_c[0]
    loop = Loop(parameters, temperature_c, start_vctrl_v)
    loop._state[TIME] = max(parameters.bias_settle_s, parameters.replica_settle_s) + 1e-6
    loop.place_divider(start_error_s, band, ratio)
    codes = {"pd": 0, "cal": 0, "pfd_en": 1, "band": band, "trim": trim, "ratio": ratio}
    return np.array([cycle.lock_error_s for cycle in loop.reference_cycles(codes, cycles, stop_early=False)])
