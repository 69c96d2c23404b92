import importlib.util
from pathlib import Path

import numpy as np
import pytest

from osscpclk import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench_power", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

TOP = (ROOT / "cells" / "osscpclk.spice").read_text()


def test_metered_top_gives_each_block_its_own_supply_port():
    text = loop.metered_top(TOP)
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "osscpclk_metered"]
    assert "vdd" not in header
    assert header[-9:] == [f"vdd_{block}" for block in loop.METERED] + ["vss"]
    for block, instance in loop.METERED.items():
        line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
        assert f" vdd_{block} " in line
    assert " vdd " not in text
    wires = [line for line in TOP.splitlines() if line.startswith("cw_")]
    assert wires and all(line in text.splitlines() for line in wires)


def test_metered_top_refuses_an_unmetered_supply_and_a_missing_block():
    with pytest.raises(spice.SimulationError, match="unmetered"):
        loop.metered_top(TOP.replace(".ends osscpclk", "cw_vdd vdd vss 10f\n.ends osscpclk"))
    with pytest.raises(spice.SimulationError, match="window"):
        loop.metered_top("\n".join(line for line in TOP.splitlines() if not line.startswith("xwindow")))
    with pytest.raises(spice.SimulationError):
        loop.metered_top("* nothing here\n")


def test_block_power_from_known_currents():
    time = np.linspace(0, 100e-9, 1001)
    wave = {"time": time}
    for index, block in enumerate(loop.METERED):
        wave[f"supply_{block}"] = np.full_like(time, (index + 1) * 1e-4)
    # a pulse of 1 mA for the last 10 ns adds 0.1 mA on average over the 50 ns from the start
    wave["supply_vco"] = np.where(time >= 90e-9, 1e-3, 0.0)
    power = loop.block_power(wave, 1.8, 50e-9)
    assert power["bias"] == pytest.approx(1e-4 * 1.8, rel=1e-6)
    assert power["outbuf"] == pytest.approx(8e-4 * 1.8, rel=1e-6)
    assert power["vco"] == pytest.approx(0.2e-3 * 1.8, rel=0.02)
    wave["supply_pfd"] = -wave["supply_pfd"]
    assert loop.block_power(wave, 1.8, 50e-9)["pfd"] < 0
