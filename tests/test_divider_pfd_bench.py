import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


divider = bench("divider")
pfd = bench("pfd")


def clock_wave(time, period, delay=0.0):
    return 0.9 + 0.9 * np.sin(2 * np.pi * (time - delay) / period)


def divided_clock(ratio, frequency_ghz, outputs=6):
    period = 1e-9 / frequency_ghz
    time = np.arange(0, (outputs + 1) * ratio * period, period / 40)
    clock = clock_wave(time, period)
    output = clock_wave(time, ratio * period, delay=period / 4)
    return time, clock, output


# divider counts

def test_periods_count_the_input_cycles_of_each_output_period():
    time, clock, output = divided_clock(24, 1.6)
    found = divider.periods(time, clock, output, 1.8)
    assert found and all(cycles == 24 for _, _, cycles, _ in found)
    assert all(ghz == pytest.approx(1.6, rel=1e-3) for _, _, _, ghz in found if ghz is not None)


def test_a_wrong_count_is_not_right():
    time, clock, output = divided_clock(25, 0.3)
    held = divider.counted(divider.periods(time, clock, output, 1.8), 0.3)
    assert len(held) == divider.MEASURED_OUTPUTS
    assert divider.right(held, 9)
    assert not divider.right(held, 8)


def test_periods_at_another_frequency_are_not_counted():
    time, clock, output = divided_clock(24, 1.0)
    assert divider.counted(divider.periods(time, clock, output, 1.8), 2.0) == []


# pfd pulses

def test_pulses_give_start_and_width():
    time = np.linspace(0, 100e-9, 10001)
    value = np.where(((time > 10e-9) & (time < 12.5e-9)) | ((time > 50e-9) & (time < 53e-9)), 1.8, 0.0)
    found = pfd.pulses(time, value, 0.9)
    assert found.shape == (2, 2)
    assert found[:, 1] == pytest.approx([2.5e-9, 3e-9], abs=2e-11)


def test_lags_read_from_the_deck_and_a_deck_without_them_fails():
    assert pfd.lags("* deck\nforeach lag 0 0.1 -0.1 1\n") == ["0", "0.1", "-0.1", "1"]
    with pytest.raises(measure.MeasureError):
        pfd.lags("* deck with no sweep\n")
