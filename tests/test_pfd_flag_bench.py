import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pfd_flag_bench", ROOT / "benches" / "pfd_flag.py")
flag = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flag)

VDD = 1.8
EDGE = 0.1e-9


def square(time, rises, width):
    """A clock high for width after each rise, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - width) / EDGE, 0, 1)
        wave = np.maximum(wave, VDD * (up - down))
    return wave


def sequence(stuck):
    """The bench's sequence, with pherr set by each 5 ns error and cleared by the next in-phase cycle unless stuck."""
    time = np.arange(0, flag.STOP, 20e-12)
    ref_rises = 20e-9 + flag.PERIOD * np.arange(flag.CYCLES)
    div_rises = ref_rises.copy()
    div_rises[2] -= 5e-9
    div_rises[8] += 5e-9
    # sample is high for 2 ns from the later of the two edges
    later = np.maximum(ref_rises, div_rises)
    sample = square(time, later, 2e-9)
    pherr = np.zeros_like(time)
    for cycle in flag.SET_CYCLES:
        end = flag.STOP if stuck else later[cycle + 1] + 1e-9
        pherr[(time >= later[cycle] + 1e-9) & (time < end)] = VDD
    slave = VDD - pherr
    return {"time": time, "ref": square(time, ref_rises, flag.PERIOD / 2), "div": square(time, div_rises, flag.PERIOD / 2),
            "pherr": pherr, "slave": slave, "sample": sample}


def test_a_flag_that_clears_leaves_no_stuck_cycle():
    stuck, high, errors, peaks = flag.flag_figures(sequence(stuck=False), VDD)
    assert stuck == 0
    assert list(np.nonzero(high)[0]) == list(flag.SET_CYCLES)
    assert errors[2] == pytest.approx(-5e-9, abs=1e-11) and errors[8] == pytest.approx(5e-9, abs=1e-11)
    assert peaks.min() == pytest.approx(VDD)


def test_a_flag_that_never_clears_counts_every_in_phase_cycle_after_it():
    stuck, _, _, peaks = flag.flag_figures(sequence(stuck=True), VDD)
    assert stuck == len(flag.AFTER_SET)
    assert peaks.max() == pytest.approx(0)


def test_a_run_whose_errors_never_set_the_flag_is_not_a_pass():
    data = sequence(stuck=False)
    data["pherr"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        flag.flag_figures(data, VDD)
