"""Monitors and helpers shared by the controller's cocotb tests."""

import functools
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tb.closure import STATES, closed_loop

ROOT = Path(__file__).resolve().parents[1]
TRIM_FILE = ROOT / "rtl/pll_ctrl_trim.svh"
REFERENCE_HZ = 25e6
TARGET_COUNT = 64
HANDOVER_CYCLES = 4

PERIOD_PS = 40000
LOCK_CYCLES = 64
LOSS_CYCLES = 4
# pherr of period k is sampled at edge k + 1 and decides at edge k + 3
SYNC_EDGES = 3

OUTPUTS = ("band", "trim", "ratio", "cal", "pfd_en", "pd", "sel_vco", "locked", "lol", "read_data")
WATCHED = ("pd", "cal", "pfd_en", "band", "trim", "ratio")
SEEN = ("band", "trim", "ratio", "cal", "pfd_en", "pd", "sel_vco", "locked", "lol", "state")


def state_code(name):
    return STATES.index(name)


def known(handle):
    return handle.value.is_resolvable


@functools.cache
def trim_table():
    """Band to trim, as the generated include file gives them, read once for the whole simulation."""
    table = {}
    for match in re.finditer(r"4'd(\d+):\s*band_trim\s*=\s*3'd(\d)", TRIM_FILE.read_text()):
        table[int(match.group(1))] = int(match.group(2))
    if sorted(table) != list(range(16)):
        raise RuntimeError(f"{TRIM_FILE} does not give 16 bands")
    return table


def miss_limit():
    """VERIFY's tolerance in counts, from wherever the RTL declares it (once)."""
    found = []
    for path in (TRIM_FILE, ROOT / "rtl/pll_ctrl.sv"):
        found += re.findall(r"localparam\s+logic\s*\[7:0\]\s*MISS_LIMIT\s*=\s*8'd(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise RuntimeError(f"MISS_LIMIT is declared {len(found)} times in the RTL, not once")
    return int(found[0])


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
    """Checks the rules that hold in every case, waking only when a watched signal moves.

    sel_vco is high only in LOCKED, no output is unknown out of reset, and pd, cal, pfd_en, band, trim
    and ratio move only four or more cycles after sel_vco fell. The lock flag is checked against the
    pherr input as counted here: it must rise on the 64th edge in CLOSE whose synchronised pherr is low
    and fall on the 4th in LOCKED whose synchronised pherr is high, and on no other edge except into
    HANDOVER.
    """

    def __init__(self, dut):
        self.dut = dut
        self.violations = []
        self.gaps = []
        self.first_edge_ps = None
        self.pherr_runs = []
        self.pherr_level = 0
        self.clear()
        self.task = cocotb.start_soon(self.run())

    def clear(self):
        self.state = None
        self.entered = None
        self.codes = None
        self.selected = 0
        self.locked = 0
        self.fell_at = None
        self.reported = set()

    @property
    def cycle(self):
        """Rising edges of ref_clk since the monitor started."""
        if self.first_edge_ps is None:
            return 0
        return 1 + (round(get_sim_time(unit="ps")) - self.first_edge_ps) // PERIOD_PS

    def fail(self, text):
        if len(self.violations) < 20:
            self.dut._log.error(f"cycle {self.cycle}: {text}")
        self.violations.append(f"cycle {self.cycle}: {text}")

    async def run(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        self.first_edge_ps = round(get_sim_time(unit="ps"))
        moved = [getattr(dut, name).value_change for name in (*SEEN, "pherr", "rst_n")]
        await ReadOnly()
        self.observe()
        while True:
            await First(*moved)
            await ReadOnly()
            self.observe()

    # pherr as the controller samples it
    def period_of(self, time_ps):
        """The reference period whose middle comes first at or after time_ps (edge k starts period k)."""
        return 1 + -(-(time_ps - self.first_edge_ps - PERIOD_PS // 2) // PERIOD_PS)

    def note_pherr(self, time_ps):
        level = int(self.dut.pherr.value) if known(self.dut.pherr) else 0
        if level == self.pherr_level:
            return
        self.pherr_level = level
        period = self.period_of(time_ps)
        if level:
            self.pherr_runs.append([period, None])
        elif self.pherr_runs and self.pherr_runs[-1][1] is None:
            self.pherr_runs[-1][1] = period

    def high_periods(self, first, last):
        """Periods from first to last, inclusive, in which pherr was high, as [start, stop) ranges."""
        found = []
        for start, stop in reversed(self.pherr_runs):
            stop = last + 1 if stop is None else stop
            if stop <= first:
                break
            low, high = max(start, first), min(stop, last + 1)
            if low < high:
                found.append((low, high))
        return found[::-1]

    def lock_edge(self, entered, settled):
        """The edge that ends 64 edges in CLOSE with pherr low, CLOSE entered at edge `entered`.

        Only periods up to `settled` are looked at, so a later edge is a bound that can still move out.
        """
        edge = entered + LOCK_CYCLES
        while True:
            ranges = self.high_periods(edge - LOCK_CYCLES - SYNC_EDGES + 1, min(edge - SYNC_EDGES, settled))
            if not ranges:
                return edge
            edge = ranges[-1][1] - 1 + SYNC_EDGES + LOCK_CYCLES

    def loss_edge(self, entered, settled):
        """The edge that ends 4 edges in LOCKED with pherr high, from periods up to `settled`, or None."""
        for start, stop in self.high_periods(entered + 1 - SYNC_EDGES, settled):
            if stop - start >= LOSS_CYCLES:
                return start + LOSS_CYCLES - 1 + SYNC_EDGES
        return None

    def observe(self):
        dut = self.dut
        now = round(get_sim_time(unit="ps"))
        self.note_pherr(now)
        if not known(dut.rst_n) or int(dut.rst_n.value) == 0:
            self.clear()
            return
        unknown = [name for name in OUTPUTS if name != "read_data" and not known(getattr(dut, name))]
        if unknown:
            self.fail(f"unknown outputs {unknown}")
            return

        offset = now - self.first_edge_ps
        edge = 1 + offset // PERIOD_PS
        on_edge = offset % PERIOD_PS == 0
        # pherr of a period is driven just after its edge
        settled = edge - 1 if on_edge else edge
        state = int(dut.state.value)
        selected = int(dut.sel_vco.value)
        locked = int(dut.locked.value)
        codes = {name: int(getattr(dut, name).value) for name in WATCHED}
        name = STATES[state] if state < len(STATES) else str(state)

        if selected and state != state_code("LOCKED"):
            self.fail(f"sel_vco high in {name}")
        if locked != (state == state_code("LOCKED")):
            self.fail(f"locked is {locked} in {name}")
        if self.selected and not selected:
            self.fell_at = edge
        if self.codes is not None and codes != self.codes:
            moved = [key for key in WATCHED if codes[key] != self.codes[key]]
            if selected:
                self.fail(f"{moved} moved with sel_vco high")
            elif self.fell_at is not None:
                gap = edge - self.fell_at
                self.gaps.append((gap, moved))
                if gap < HANDOVER_CYCLES:
                    self.fail(f"{moved} moved {gap} cycles after sel_vco fell")
                self.fell_at = None

        # the lock flag against the counted cycles
        before, entered = self.state, self.entered
        if before is not None and on_edge:
            if locked and not self.locked:
                expected = self.lock_edge(entered, settled) if before == state_code("CLOSE") else None
                if expected != edge:
                    self.fail(f"locked rose at edge {edge} from {STATES[before]} entered at edge {entered}, "
                              f"where 64 quiet edges in CLOSE end at {expected}")
            if self.locked and not locked and state != state_code("HANDOVER"):
                expected = self.loss_edge(entered, settled) if before == state_code("LOCKED") else None
                if expected != edge:
                    self.fail(f"locked fell at edge {edge}, where 4 edges of pherr in LOCKED end at {expected}")
        # a lock or a loss that was due at this edge or before and did not come
        if before == state and entered is not None:
            if state == state_code("CLOSE") and ("lock", entered) not in self.reported:
                due = self.lock_edge(entered, settled)
                if due <= edge:
                    self.reported.add(("lock", entered))
                    self.fail(f"no lock at edge {due}, 64 quiet edges after CLOSE was entered at {entered}")
            if state == state_code("LOCKED") and ("loss", entered) not in self.reported:
                due = self.loss_edge(entered, settled)
                if due is not None and due <= edge:
                    self.reported.add(("loss", entered))
                    self.fail(f"no loss of lock at edge {due}, 4 edges of pherr after LOCKED at {entered}")

        if state != self.state:
            self.entered = edge
        self.state = state
        self.codes = codes
        self.selected = selected
        self.locked = locked

    def check(self):
        """One last look at the present values, for a case that ends between two changes."""
        self.observe()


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

    def __init__(self, dut, loop, batch=1, open_batch=1):
        self.stop = False
        self.last = None
        self.errors = []
        self.task = cocotb.start_soon(closed_loop(dut, loop, 10**9, self.watch, batch, open_batch))

    def watch(self, index, cycle, dut):
        self.last = cycle
        self.errors.append(cycle.lock_error_s)
        return self.stop

    async def finish(self):
        self.stop = True
        await self.task
        # an open-loop batch ends in the read-only phase of an edge, where nothing can be driven
        await Timer(1, unit="ps")


class Forced:
    """A model whose pherr, vlo or vhi is forced high over chosen reference cycles.

    The cycles count from the call of force(), so a test can disturb the flags of a locked loop. force()
    returns the index of the first forced cycle, and driven_ps gives the reference edge at which each
    forced cycle began.
    """

    def __init__(self, loop):
        self.loop = loop
        self.cycle = 0
        self.forced = {"pherr": set(), "vlo": set(), "vhi": set()}
        self.driven_ps = {}

    def force(self, flag, first, length):
        self.forced[flag].update(range(self.cycle + first, self.cycle + first + length))
        return self.cycle + first

    def reference_cycle(self, controls):
        result = self.loop.reference_cycle(controls)
        for flag, marked in self.forced.items():
            if self.cycle in marked:
                setattr(result, flag, True)
                self.driven_ps[self.cycle] = round(get_sim_time(unit="ps"))
        self.cycle += 1
        return result

    def reference_cycles(self, controls, count):
        return [self.reference_cycle(controls)]
