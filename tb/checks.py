"""Monitors and helpers shared by the controller's cocotb tests."""

import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

from tb.closure import STATES, closed_loop

ROOT = Path(__file__).resolve().parents[1]
TRIM_FILE = ROOT / "rtl/pll_ctrl_trim.svh"
REFERENCE_HZ = 25e6
TARGET_COUNT = 64
HANDOVER_CYCLES = 4

OUTPUTS = ("band", "trim", "ratio", "cal", "pfd_en", "pd", "sel_vco", "locked", "lol", "read_data")
WATCHED = ("pd", "cal", "band", "ratio")


def state_code(name):
    return STATES.index(name)


def known(handle):
    return handle.value.is_resolvable


def trim_table():
    """Band to trim, as the generated include file gives them."""
    table = {}
    for match in re.finditer(r"4'd(\d+):\s*band_trim\s*=\s*3'd(\d)", TRIM_FILE.read_text()):
        table[int(match.group(1))] = int(match.group(2))
    if sorted(table) != list(range(16)):
        raise RuntimeError(f"{TRIM_FILE} does not give 16 bands")
    return table


def preset_frequencies(parameters, temperature_c):
    """Frequency of every band at vref and the given temperature, interpolated as the model does."""
    result = {}
    for index, band in enumerate(parameters.bands):
        per_temperature = [np.interp(parameters.vref_v, parameters.vctrl_v, row)
                           for row in parameters.frequency_hz[index]]
        result[band] = float(np.interp(temperature_c, parameters.temperatures_c, per_temperature))
    return result


def band_position(parameters, temperature_c, ratio):
    """The two bands around the target at the preset, and where the target lies between them.

    The position is 0 at the slower band's frequency and 1 at the faster band's.
    """
    target = ratio * REFERENCE_HZ
    frequency = preset_frequencies(parameters, temperature_c)
    faster = [band for band in frequency if frequency[band] >= target]
    slower = [band for band in frequency if frequency[band] < target]
    if not faster or not slower:
        return None
    fast, slow = max(faster), min(slower)
    return fast, slow, (target - frequency[slow]) / (frequency[fast] - frequency[slow])


class Monitor:
    """Checks every reference cycle the rules that hold in every case.

    sel_vco is high only in LOCKED, locked follows LOCKED, no output is unknown out of reset, and
    pd, cal, band and ratio move only four or more cycles after sel_vco fell.
    """

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.violations = []
        self.gaps = []
        self.states = []
        self.locked_cycles = []
        self.codes = None
        self.selected_before = False
        self.low_since = None
        cocotb.start_soon(self.run())

    def fail(self, text):
        if len(self.violations) < 20:
            self.dut._log.error(f"cycle {self.cycle}: {text}")
        self.violations.append(f"cycle {self.cycle}: {text}")

    async def run(self):
        dut = self.dut
        state = None
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            if not known(dut.rst_n) or int(dut.rst_n.value) == 0:
                self.codes = None
                self.selected_before = False
                self.low_since = None
                state = None
                continue

            unknown = [name for name in OUTPUTS if name != "read_data" and not known(getattr(dut, name))]
            if unknown:
                self.fail(f"unknown outputs {unknown}")
                continue

            current = int(dut.state.value)
            if current != state:
                self.states.append((self.cycle, STATES[current] if current < len(STATES) else current))
                state = current
            selected = int(dut.sel_vco.value)
            locked = int(dut.locked.value)
            if selected and current != state_code("LOCKED"):
                self.fail(f"sel_vco high in {STATES[current]}")
            if locked != (current == state_code("LOCKED")):
                self.fail(f"locked is {locked} in {STATES[current]}")
            if locked:
                self.locked_cycles.append(self.cycle)

            codes = {name: int(getattr(dut, name).value) for name in WATCHED}
            if self.codes is not None and codes != self.codes:
                moved = [name for name in WATCHED if codes[name] != self.codes[name]]
                if selected:
                    self.fail(f"{moved} moved with sel_vco high")
                elif self.low_since is not None:
                    gap = self.cycle - self.low_since
                    self.gaps.append((gap, moved))
                    if gap < HANDOVER_CYCLES:
                        self.fail(f"{moved} moved {gap} cycles after sel_vco fell")
                    self.low_since = None
            self.codes = codes

            if selected:
                self.selected_before = True
                self.low_since = None
            elif self.selected_before:
                self.selected_before = False
                self.low_since = self.cycle


async def wait_for(dut, predicate, limit):
    """Cycles until predicate(dut) holds at a rising edge, or None after `limit` cycles."""
    for cycle in range(1, limit + 1):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if predicate(dut):
            return cycle
    return None


async def cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ref_clk)


class Running:
    """The loop model closed around the controller in the background, until finish()."""

    def __init__(self, dut, loop):
        self.stop = False
        self.last = None
        self.errors = []
        self.task = cocotb.start_soon(closed_loop(dut, loop, 10**9, self.watch))

    def watch(self, index, cycle, dut):
        self.last = cycle
        self.errors.append(cycle.lock_error_s)
        return self.stop

    async def finish(self):
        self.stop = True
        await self.task


class Forced:
    """A model whose pherr, vlo or vhi is forced high over chosen reference cycles.

    The cycles count from the call of force(), so a test can disturb the flags of a locked loop.
    """

    def __init__(self, loop):
        self.loop = loop
        self.cycle = 0
        self.forced = {"pherr": set(), "vlo": set(), "vhi": set()}

    def force(self, flag, first, length):
        self.forced[flag].update(range(self.cycle + first, self.cycle + first + length))

    def reference_cycle(self, controls):
        result = self.loop.reference_cycle(controls)
        for flag, marked in self.forced.items():
            if self.cycle in marked:
                setattr(result, flag, True)
        self.cycle += 1
        return result

    def reference_cycles(self, controls, count):
        return [self.reference_cycle(controls)]
