"""Block parameters of the loop model at one corner, as measured by the model bench."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    temperatures_c: list
    vctrl_v: list
    bands: list
    frequency_hz: list
    trims: list
    pump_vctrl_v: list
    up_current_a: list
    down_current_a: list
    net_charge_c: list
    resistance_ohm: float
    c1_f: float
    c2_f: float
    reset_pulse_s: float
    pherr_window_s: float
    vref_v: float
    vlo_v: float
    vhi_v: float
    bias_settle_s: float
    replica_settle_s: float
    corner: str
    source: str
    # up/down imbalance of the pump before its replica loop settles, as [time_s, fraction] pairs from power-up
    replica_imbalance: list = field(default_factory=list)
    # the filter cell's own C2, when c2_f is the whole vctrl node's
    c2_filter_f: float = None
    # the slower pump side's turn-on and the divider's delay, for the sampled margin
    pump_turn_on_s: float = None
    divider_delay_s: float = None
    # the corner's own temperature, at which the pump, PFD, filter and window were measured
    corner_temperature_c: float = None

    OPTIONAL = ("replica_imbalance", "c2_filter_f", "pump_turn_on_s", "divider_delay_s", "corner_temperature_c")

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ParameterError on any missing, non-finite or inconsistent value."""
        def grid(name, values, minimum=2):
            if not isinstance(values, list) or len(values) < minimum:
                raise ParameterError(f"{name} needs {minimum} or more values")
            for value in values:
                number(name, value)
            if any(b <= a for a, b in zip(values, values[1:])):
                raise ParameterError(f"{name} must increase")

        def number(name, value, positive=False):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} holds {value!r}, not a finite number")
            if positive and value <= 0:
                raise ParameterError(f"{name} must be positive, not {value}")

        def table(name, values, shape):
            if len(shape) == 0:
                if values is not None:
                    number(name, values, positive=True)
                return
            if not isinstance(values, list) or len(values) != shape[0]:
                raise ParameterError(f"{name} must have {shape[0]} rows")
            for row in values:
                table(name, row, shape[1:])

        grid("temperatures_c", self.temperatures_c, 1)
        grid("vctrl_v", self.vctrl_v)
        if not self.bands or sorted(set(self.bands)) != list(self.bands) or not all(
                isinstance(band, int) and 0 <= band <= 15 for band in self.bands):
            raise ParameterError("bands must be distinct increasing codes 0 to 15")
        table("frequency_hz", self.frequency_hz, (len(self.bands), len(self.temperatures_c), len(self.vctrl_v)))
        for band, rows in zip(self.bands, self.frequency_hz):
            if all(value is None for row in rows for value in row):
                raise ParameterError(f"band {band} has no frequency")

        if not self.trims or sorted(set(self.trims)) != list(self.trims) or not all(
                isinstance(trim, int) and 0 <= trim <= 7 for trim in self.trims):
            raise ParameterError("trims must be distinct increasing codes 0 to 7")
        grid("pump_vctrl_v", self.pump_vctrl_v)
        shape = (len(self.trims), len(self.pump_vctrl_v))
        for name in ("up_current_a", "down_current_a"):
            table(name, getattr(self, name), shape)
            if any(value is None for row in getattr(self, name) for value in row):
                raise ParameterError(f"{name} has a gap")
        if not isinstance(self.net_charge_c, list) or len(self.net_charge_c) != shape[0] or any(
                not isinstance(row, list) or len(row) != shape[1] for row in self.net_charge_c):
            raise ParameterError(f"net_charge_c must be {shape[0]} rows of {shape[1]}")
        for row in self.net_charge_c:
            for value in row:
                number("net_charge_c", value)

        for name in ("resistance_ohm", "c1_f", "c2_f", "reset_pulse_s", "pherr_window_s", "vref_v", "vlo_v", "vhi_v",
                     "bias_settle_s", "replica_settle_s"):
            number(name, getattr(self, name), positive=name not in ("bias_settle_s", "replica_settle_s"))
        for name in ("bias_settle_s", "replica_settle_s"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} is negative")
        if not self.vlo_v < self.vref_v < self.vhi_v:
            raise ParameterError("the window thresholds must lie either side of vref")
        if not self.reset_pulse_s < self.pherr_window_s:
            raise ParameterError("the pherr window must be longer than the reset pulse")
        for name in ("corner", "source"):
            if not isinstance(getattr(self, name), str) or not getattr(self, name):
                raise ParameterError(f"{name} must be a non-empty text")
        if not isinstance(self.replica_imbalance, list):
            raise ParameterError("replica_imbalance must be a list of [time_s, fraction] pairs")
        for pair in self.replica_imbalance:
            if not isinstance(pair, list) or len(pair) != 2:
                raise ParameterError("replica_imbalance must be a list of [time_s, fraction] pairs")
            number("replica_imbalance", pair[0])
            number("replica_imbalance", pair[1])
        times = [pair[0] for pair in self.replica_imbalance]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ParameterError("replica_imbalance times must increase")
        for name in ("c2_filter_f", "pump_turn_on_s", "divider_delay_s"):
            if getattr(self, name) is not None:
                number(name, getattr(self, name), positive=True)
        if self.corner_temperature_c is not None:
            number("corner_temperature_c", self.corner_temperature_c)
        if self.c2_filter_f is not None and self.c2_filter_f > self.c2_f:
            raise ParameterError("the filter's own C2 can't exceed the whole node's")

    def band_index(self, band):
        if band not in self.bands:
            raise ParameterError(f"band {band} was not measured at {self.corner}")
        return self.bands.index(band)

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a JSON object")
        known = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in cls.OPTIONAL}
        missing = sorted(required - set(data))
        unknown = sorted(set(data) - known)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**data)
