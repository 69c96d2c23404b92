"""Cases of the controller closed around the loop model, one cocotb test for each entry of the case list."""

import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, ReadWrite, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import Loop
from model.parameters import Parameters
from tb import case_list as listing
from tb.checks import (
    ROOT,
    TARGET_COUNT,
    Forced,
    Monitor,
    Running,
    band_position,
    cycles,
    miss_limit,
    preset_frequencies,
    state_code,
    trim_table,
    wait_for,
)
from tb.closure import (
    CLEAR,
    CODES,
    CONTROL,
    FLAGS,
    MANUAL,
    PERIOD_NS,
    PERIOD_PS,
    RATIO,
    STATES,
    STATUS,
    closed_loop,
    read_register,
    start,
    write_register,
)

CASES = Path(os.environ.get("LOGIC_CASES", ROOT / "tests/cases/logic_cases.toml"))
REFERENCE_HZ = 25e6
LOCK_LIMIT = 1000
HOLD_CYCLES = 300
CALIBRATION_CYCLES = 1 + 100 + 5 * 84 + 2
# edges from the first cycle of pherr to lol: the four cycles, then the two synchronising flip-flops
LOSS_EDGES = 4 + 2
# periods of an open loop run as one batch, and of a closed loop with pherr low
OPEN_BATCH = 16
CLOSED_BATCH = 64


def case_list():
    return listing.read(CASES)


def band_table(case):
    return Parameters.from_json(CASES.parent / case["bands"])


def state_name(dut):
    code = int(dut.state.value)
    return STATES[code] if code < len(STATES) else str(code)


def is_locked(dut):
    return int(dut.locked.value) == 1


class Case:
    """Problems found in one case, and figures for the bench."""

    def __init__(self, dut, entry):
        self.dut = dut
        self.name = entry["name"]
        self.problems = []
        self.figures = {"lock_cycles": []}

    def check(self, condition, text):
        if not condition:
            self.dut._log.error(text)
            self.problems.append(text)
        return condition

    async def lock(self, limit=LOCK_LIMIT, what="lock", spent=0):
        """Waits for lock, `spent` cycles after the event that lock time counts from."""
        taken = await wait_for(self.dut, is_locked, limit - spent)
        if self.check(taken is not None, f"no {what} within {limit} cycles, state {state_name(self.dut)}"):
            taken += spent
            self.figures["lock_cycles"].append(taken)
            self.dut._log.info(f"{what} after {taken} cycles ({taken * 0.04:.1f} us)")
        return taken

    def finish(self, monitor=None):
        if monitor is not None:
            monitor.check()
            self.problems += monitor.violations
        with open(f"case_{self.name}.json", "w") as handle:
            json.dump({**self.figures, "problems": self.problems}, handle, indent=1)
        assert not self.problems, f"{len(self.problems)} problems, first: {self.problems[0]}"


def nearest_bands(parameters, temperature_c, ratio):
    """Bands whose preset frequency lies within one count of the nearest band's."""
    target = ratio * REFERENCE_HZ
    frequency = preset_frequencies(parameters, temperature_c)
    miss = {band: abs(frequency[band] / target - 1) for band in frequency}
    best = min(miss.values())
    return sorted(band for band in miss if miss[band] <= best + 1.0 / TARGET_COUNT)


async def check_locked_codes(case, parameters, temperature_c, ratio, position=None):
    dut = case.dut
    band = int(dut.band.value)
    trim = int(dut.trim.value)
    case.check(int(dut.ratio.value) == ratio - 16, f"ratio code {int(dut.ratio.value)} for N = {ratio}")
    case.check(trim == trim_table()[band], f"trim {trim} on band {band}, table gives {trim_table()[band]}")
    allowed = nearest_bands(parameters, temperature_c, ratio)
    if position is not None:
        found = band_position(parameters, temperature_c, ratio)
        if case.check(found is not None, f"N = {ratio} lies outside the band table"):
            fast, slow, where = found
            dut._log.info(f"target at {where:.2f} of the step from band {slow} to band {fast}")
            if position == "top":
                case.check(where >= 0.75, f"premise: target at {where:.2f} of the step, not in the top quarter")
                allowed = [fast]
            else:
                case.check(where <= 0.25, f"premise: target at {where:.2f} of the step, not in the bottom quarter")
                allowed = [slow]
    case.check(band in allowed, f"band {band} chosen for N = {ratio}, nearest {allowed}")
    status = await read_register(dut, STATUS)
    case.check(not status & 0x20, "cal_fail set after a good calibration")


async def hold_lock(case, running, count=HOLD_CYCLES):
    dut = case.dut
    for _ in range(count):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if not case.check(is_locked(dut) and not int(dut.lol.value), f"lock not held, state {state_name(dut)}"):
            return
    error = running.last.lock_error_s if running.last is not None else math.nan
    case.check(math.isfinite(error) and abs(error) < 2e-9, f"lock error {error} s at the end of the hold")


async def clear_and_check(case, bits, address, mask, what):
    await write_register(case.dut, CLEAR, bits)
    value = await read_register(case.dut, address)
    case.check(not value & mask, f"{what} not cleared, register {address} reads {value:#x}")


class Session:
    """What a case in lock works with: its band table, the model and the background loop."""

    def __init__(self, parameters, model, monitor, running):
        self.parameters = parameters
        self.model = model
        self.monitor = monitor
        self.running = running


def in_lock(wrap=False):
    """Runs a case body once the loop has locked from reset, at the case's ratio (24 by default).

    With wrap, the model is a Forced one, so the body can force pherr, vlo or vhi.
    """
    def decorate(body):
        async def run(dut, entry):
            case = Case(dut, entry)
            parameters = band_table(entry)
            loop = Loop(parameters, entry["temperature_c"])
            model = Forced(loop) if wrap else loop
            await start(dut)
            monitor = Monitor(dut)
            session = Session(parameters, model, monitor, Running(dut, model))
            ratio = entry.get("ratio", 24)
            if ratio != 24:
                await write_register(dut, RATIO, ratio)
            await case.lock(spent=monitor.cycle)
            if is_locked(dut):
                await body(dut, entry, case, session)
            await session.running.finish()
            case.finish(monitor)
        return run
    return decorate


# Lock at a ratio on one band table

@in_lock()
async def lock_case(dut, entry, case, session):
    await check_locked_codes(case, session.parameters, entry["temperature_c"], entry["ratio"], entry.get("position"))
    await hold_lock(case, session.running)


# Leaving LOCKED by a register write

@in_lock()
async def handover_case(dut, entry, case, session):
    parameters, monitor, running = session.parameters, session.monitor, session.running
    action = entry["action"]
    await hold_lock(case, running, 100)
    gaps = len(monitor.gaps)
    if action == "power_down":
        await write_register(dut, CONTROL, 0x01)
        off = await wait_for(dut, lambda d: int(d.state.value) == state_code("OFF"), 20)
        case.check(off is not None, f"not OFF after power-down, state {state_name(dut)}")
        case.check(int(dut.pd.value) == 1 and int(dut.sel_vco.value) == 0, "pd low or sel_vco high in OFF")
        await cycles(dut, 50)
        await write_register(dut, CONTROL, 0x00)
        await case.lock(what="relock after power-up")
    elif action == "ratio_write":
        await write_register(dut, RATIO, entry["new_ratio"])
        await case.lock(what="relock at the new ratio")
        if is_locked(dut):
            await check_locked_codes(case, parameters, entry["temperature_c"], entry["new_ratio"])
    elif action == "recalibrate":
        await write_register(dut, CONTROL, 0x08)
        bias = await wait_for(dut, lambda d: int(d.state.value) == state_code("BIAS"), 20)
        case.check(bias is not None, f"recalibration did not start, state {state_name(dut)}")
        await case.lock(what="relock after recalibration")
    else:
        raise RuntimeError(f"unknown action {action}")
    moved = monitor.gaps[gaps:]
    dut._log.info(f"cycles from sel_vco falling to the first code change: {moved}")
    case.check(bool(moved), "no code moved after sel_vco fell")
    case.check(all(gap >= 4 for gap, _ in moved), f"codes moved early: {moved}")
    if is_locked(dut):
        await hold_lock(case, running, 100)


# Asynchronous reset from LOCKED

@in_lock()
async def reset_case(dut, entry, case, session):
    running = session.running
    await hold_lock(case, running, 100)
    await RisingEdge(dut.ref_clk)
    await Timer(13, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    values = {name: int(getattr(dut, name).value) for name in ("sel_vco", "pd", "cal", "pfd_en", "locked", "lol")}
    case.check(values == {"sel_vco": 0, "pd": 1, "cal": 1, "pfd_en": 0, "locked": 0, "lol": 0},
               f"outputs under reset {values}")
    await cycles(dut, 3)
    await Timer(7, unit="ns")
    dut.rst_n.value = 1
    await case.lock(what="relock after reset")
    if is_locked(dut):
        await hold_lock(case, running, 100)


# Calibration that can't succeed

async def fail_case(dut, entry):
    case = Case(dut, entry)
    parameters = band_table(entry)
    frequency = preset_frequencies(parameters, entry["temperature_c"])
    reach = max(frequency.values()) / (entry["ratio"] * REFERENCE_HZ) * TARGET_COUNT
    case.check(reach < TARGET_COUNT - miss_limit() - 1,
               f"premise: the fastest band counts {reach:.1f}, so the search can succeed")
    loop = Loop(parameters, entry["temperature_c"])
    await start(dut)
    monitor = Monitor(dut)
    running = Running(dut, loop)
    await write_register(dut, RATIO, entry["ratio"])
    failed = await wait_for(dut, lambda d: int(d.state.value) == state_code("FAIL"), LOCK_LIMIT)
    if case.check(failed is not None, f"no FAIL within {LOCK_LIMIT} cycles, state {state_name(dut)}"):
        dut._log.info(f"FAIL after {failed} cycles")
        status = await read_register(dut, STATUS)
        case.check(bool(status & 0x20), "cal_fail not set in FAIL")
        for _ in range(200):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            values = {name: int(getattr(dut, name).value) for name in ("sel_vco", "pfd_en", "cal", "pd")}
            if not case.check(values == {"sel_vco": 0, "pfd_en": 0, "cal": 1, "pd": 0}, f"FAIL drives {values}"):
                break
        await write_register(dut, RATIO, entry["recover_ratio"])
        await case.lock(what="lock after FAIL and a new ratio")
        if is_locked(dut):
            status = await read_register(dut, STATUS)
            case.check(not status & 0x20, "cal_fail still set after a good calibration")
            await check_locked_codes(case, parameters, entry["temperature_c"], entry["recover_ratio"])
    await running.finish()
    case.finish(monitor)


# Refused ratio writes

@in_lock()
async def refused_ratio_case(dut, entry, case, session):
    running = session.running
    for value in entry["values"]:
        await write_register(dut, RATIO, value)
        status = await read_register(dut, STATUS)
        ratio = await read_register(dut, RATIO)
        case.check(bool(status & 0x40), f"ratio_error not set by a write of {value}")
        case.check(ratio == 24, f"ratio reads {ratio} after a refused write of {value}")
        case.check(is_locked(dut) and int(dut.ratio.value) == 8, f"a refused write of {value} moved the loop")
        await clear_and_check(case, 0x04, STATUS, 0x40, "ratio_error")
    await hold_lock(case, running, 50)


# Loss of lock and relock

@in_lock(wrap=True)
async def loss_case(dut, entry, case, session):
    model, running = session.model, session.running
    await hold_lock(case, running, 100)

    # bursts shorter than the loss count, between low cycles, must not add up
    for burst in entry["short_bursts"]:
        model.force("pherr", 0, burst)
        await cycles(dut, burst + 2)
    await cycles(dut, 4)
    case.check(is_locked(dut) and not int(dut.lol.value), "short pherr bursts counted as loss of lock")
    flags = await read_register(dut, FLAGS)
    case.check(not flags & 0x01, "sticky loss of lock set by short bursts")

    # a burst of exactly the loss count, and lol on exactly its edge
    burst = entry["loss_burst"]
    first = model.force("pherr", 0, burst)
    lost = await wait_for(dut, lambda d: int(d.lol.value) == 1, burst + LOSS_EDGES + 4)
    if case.check(lost is not None, f"a burst of {burst} cycles of pherr did not give loss of lock"):
        began = model.driven_ps.get(first)
        edges = None if began is None else (round(get_sim_time(unit="ps")) - began) / PERIOD_PS
        case.check(edges == LOSS_EDGES, f"lol rose {edges} edges after pherr rose, not {LOSS_EDGES}")
        taken = 0
        while not is_locked(dut) and taken < 300:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            taken += 1
            if is_locked(dut):
                break
            case.check(int(dut.sel_vco.value) == 0, "sel_vco high while lock is lost")
            if not case.check(int(dut.lol.value) == 1, "lol low while lock is lost"):
                break
        case.check(is_locked(dut), "no relock after the burst")
        case.check(int(dut.lol.value) == 0, "lol high after relock")
        dut._log.info(f"relock {taken} cycles after loss")
        flags = await read_register(dut, FLAGS)
        case.check(bool(flags & 0x01), "sticky loss of lock not set")
        await clear_and_check(case, 0x01, FLAGS, 0x01, "sticky loss of lock")
        await hold_lock(case, running, 100)


# Drift warning

@in_lock(wrap=True)
async def drift_case(dut, entry, case, session):
    model, running = session.model, session.running
    flags = await read_register(dut, FLAGS)
    case.check(not flags & 0x06, f"drift flags {flags:#x} in a quiet lock")

    model.force("vhi", 0, 1)
    await cycles(dut, 6)
    flags = await read_register(dut, FLAGS)
    case.check(flags & 0x06 == 0x04, f"one cycle of vhi gives flags {flags:#x}, not sticky alone")

    model.force("vlo", 0, 12)
    await cycles(dut, 5)
    flags = await read_register(dut, FLAGS)
    case.check(flags & 0x0e == 0x0e, f"vlo held high gives flags {flags:#x}, not vlo, live and sticky")
    await cycles(dut, 12)
    flags = await read_register(dut, FLAGS)
    case.check(flags & 0x06 == 0x04, f"after vlo falls flags are {flags:#x}, not sticky alone")
    await clear_and_check(case, 0x02, FLAGS, 0x06, "drift warning")
    case.check(is_locked(dut), "the drift warning moved the loop")
    await hold_lock(case, running, 50)


# Bypass and manual codes

@in_lock()
async def bypass_case(dut, entry, case, session):
    running = session.running
    await write_register(dut, CONTROL, 0x02)
    off = await wait_for(dut, lambda d: int(d.sel_vco.value) == 0, 3)
    case.check(off is not None, "sel_vco still high with bypass set")
    for _ in range(50):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if not case.check(is_locked(dut) and int(dut.sel_vco.value) == 0, "bypass did not hold the reference"):
            break
    await write_register(dut, CONTROL, 0x00)
    back = await wait_for(dut, lambda d: int(d.sel_vco.value) == 1, 3)
    case.check(back is not None, "sel_vco did not return after bypass")
    await hold_lock(case, running, 50)


@in_lock()
async def manual_case(dut, entry, case, session):
    running = session.running
    band = int(dut.band.value)
    trim = entry["trim"]
    await write_register(dut, MANUAL, (trim << 4) | band)
    await write_register(dut, CONTROL, 0x04 | 0x08)
    seen = []
    taken = await wait_for(dut, lambda d: seen.append(int(d.state.value)) or is_locked(d), LOCK_LIMIT)
    case.check(taken is not None, "no relock on manual codes")
    case.check(state_code("SEARCH") not in seen, "a manual calibration ran the search")
    codes = await read_register(dut, CODES)
    case.check(codes == (trim << 4) | band, f"codes {codes:#x}, manual {(trim << 4) | band:#x}")
    await write_register(dut, CONTROL, 0x00)
    await hold_lock(case, running, 50)


# Temperature ramp in lock, with the model advanced in batches

@in_lock()
async def ramp_case(dut, entry, case, session):
    loop, running = session.model, session.running
    await running.finish()
    total = entry["cycles"]
    start_c, stop_c = entry["temperature_c"], entry["stop_c"]
    seen = {"batches": 0, "longest": 0, "lost": 0}

    def watch(index, cycle, dut):
        size = len(cycle.batch) if cycle.batch is not None else 1
        seen["batches"] += 1
        seen["longest"] = max(seen["longest"], size)
        if not int(dut.locked.value) or int(dut.lol.value):
            seen["lost"] += 1
        loop.temperature_c = start_c + (stop_c - start_c) * min(1.0, (index + 1) / total)
        return False

    ran = await closed_loop(dut, loop, total, watch, batch=entry["batch"])
    dut._log.info(f"{ran} cycles in {seen['batches']} steps, longest batch {seen['longest']}")
    case.check(ran == total, f"{ran} cycles run of {total}")
    case.check(seen["longest"] > 1, "no period was batched")
    case.check(seen["lost"] == 0, f"lock lost in {seen['lost']} steps of the ramp")
    case.check(abs(loop.temperature_c - stop_c) < 1e-6, f"ramp ended at {loop.temperature_c} C")
    flags = await read_register(dut, FLAGS)
    case.check(not flags & 0x01, "sticky loss of lock set during the ramp")
    session.running = Running(dut, loop)
    await hold_lock(case, session.running, 100)


# Calibrations at many phases of div on one band table and ratio

async def release_after_reset(dut):
    dut.rst_n.value = 0
    await RisingEdge(dut.ref_clk)
    await RisingEdge(dut.ref_clk)
    await Timer(PERIOD_NS // 2, unit="ns")
    dut.rst_n.value = 1


async def calibrations_case(dut, entry):
    """Reset to LOCKED once for each drawn phase of div, and the first one also holds lock."""
    case = Case(dut, entry)
    parameters = band_table(entry)
    temperature, ratio = entry["temperature_c"], entry["ratio"]
    rng = random.Random(entry["seed"])
    phases = [rng.uniform(0.0, 16.0) for _ in range(entry["phases"])]
    case.figures.update(calibrations=0, calibration_failures=0, failed_phases=[])
    monitor = None

    for index, phase in enumerate(phases):
        if monitor is None:
            await start(dut)
            monitor = Monitor(dut)
        else:
            await release_after_reset(dut)
        released_ps = round(get_sim_time(unit="ps"))
        problems, violations = len(case.problems), len(monitor.violations)
        running = Running(dut, Loop(parameters, temperature, divider_count=phase), CLOSED_BATCH, OPEN_BATCH)
        if ratio != 24:
            await write_register(dut, RATIO, ratio)

        # lock within the limit, counted in edges from the release
        last_edge_ps = released_ps + PERIOD_PS // 2 + (LOCK_LIMIT - 1) * PERIOD_PS
        wait = last_edge_ps + 1 - round(get_sim_time(unit="ps"))
        await First(dut.locked.rising_edge, Timer(wait, unit="ps"))
        await ReadOnly()
        what = f"phase {index} (divider count {phase:.3f})"
        if case.check(is_locked(dut), f"{what}: no lock within {LOCK_LIMIT} cycles, state {state_name(dut)}"):
            taken = (round(get_sim_time(unit="ps")) - released_ps - PERIOD_PS // 2) // PERIOD_PS + 1
            case.figures["lock_cycles"].append(taken)
            await check_locked_codes(case, parameters, temperature, ratio)
            if index == 0:
                await First(dut.locked.falling_edge, dut.lol.rising_edge, Timer(HOLD_CYCLES * PERIOD_NS, unit="ns"))
                await ReadOnly()
                case.check(is_locked(dut) and not int(dut.lol.value), f"{what}: lock not held, state {state_name(dut)}")
                error = running.last.lock_error_s if running.last is not None else math.nan
                case.check(math.isfinite(error) and abs(error) < 2e-9, f"{what}: lock error {error} s after the hold")
        await Timer(1, unit="ns")
        await running.finish()

        case.figures["calibrations"] += 1
        if len(case.problems) > problems or len(monitor.violations) > violations:
            case.figures["calibration_failures"] += 1
            case.figures["failed_phases"].append(round(phase, 6))
            dut._log.error(f"{what} failed")
    dut._log.info(f"{case.figures['calibrations']} calibrations, {case.figures['calibration_failures']} failed, "
                  f"lock after {min(case.figures['lock_cycles'], default=0)} to "
                  f"{max(case.figures['lock_cycles'], default=0)} cycles")
    case.finish(monitor)


# Mode outputs that miss an edge

async def late_flip_flop(dut, name, value):
    """Puts one output back to value just after the next rising edge of ref_clk, as a flip-flop that missed it.

    The value is deposited and not forced, because a force and release of a signal that the monitor watches
    crashes Icarus 13 at its next change. Returns the output's value in the middle of that cycle.
    """
    handle = getattr(dut, name)
    await RisingEdge(dut.ref_clk)
    await ReadWrite()
    handle.value = value
    await Timer(PERIOD_NS // 2, unit="ns")
    return int(handle.value)


async def late_outputs_case(dut, entry):
    """pd, cal, pfd_en and sel_vco each miss the first edge that should move them, and the loop still locks.

    With release, all four keep their reset values for the first cycle after the synchroniser lets go.
    With close, cal and pfd_en miss the edge into CLOSE and sel_vco the edge into LOCKED.
    """
    case = Case(dut, entry)
    parameters = band_table(entry)
    loop = Loop(parameters, entry["temperature_c"])
    await start(dut)
    monitor = Monitor(dut)
    running = Running(dut, loop)
    if entry["when"] == "release":
        while not int(dut.reset_n.value):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
        await force_and_check(case, {"pd": 1, "cal": 1, "pfd_en": 0, "sel_vco": 0})
    else:
        close = await wait_for(dut, lambda d: int(d.next_state.value) == state_code("CLOSE"), LOCK_LIMIT)
        if case.check(close is not None, f"CLOSE not reached, state {state_name(dut)}"):
            await force_and_check(case, {"cal": 1, "pfd_en": 0})
        locked = await wait_for(dut, lambda d: int(d.next_state.value) == state_code("LOCKED"), LOCK_LIMIT)
        if case.check(locked is not None, f"LOCKED not reached, state {state_name(dut)}"):
            await force_and_check(case, {"sel_vco": 0})
    await case.lock(spent=monitor.cycle)
    if is_locked(dut):
        await hold_lock(case, running, 100)
        case.check(int(dut.sel_vco.value) == 1, "sel_vco low in a held lock")
    await running.finish()
    case.finish(monitor)


async def force_and_check(case, values):
    """Every output of values misses the next edge, and each shows its decoded value again one edge later."""
    dut = case.dut
    tasks = {name: cocotb.start_soon(late_flip_flop(dut, name, value)) for name, value in values.items()}
    for name, task in tasks.items():
        held = await task
        case.check(held == values[name], f"{name} read {held} while forced to {values[name]}")
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    state = int(dut.state.value)
    decoded = {"pd": int(state == state_code("OFF")),
               "cal": int(state not in (state_code("CLOSE"), state_code("LOCKED"))),
               "pfd_en": int(state in (state_code("CLOSE"), state_code("LOCKED"))),
               "sel_vco": int(state == state_code("LOCKED"))}
    for name in values:
        case.check(int(getattr(dut, name).value) == decoded[name],
                   f"{name} is {int(getattr(dut, name).value)} in {state_name(dut)} an edge after it was released")


# Count of div against ref, without the model

class DivSource:
    def __init__(self, dut):
        self.dut = dut
        self.clock = None
        self.frequency = 0.0

    async def run(self, frequency, delay_ps):
        self.stop(0)
        await Timer(max(1, delay_ps), unit="ps")
        period = 2 * round(1e12 / frequency / 2)
        self.frequency = 1e12 / period
        self.clock = Clock(self.dut.div, period, unit="ps")
        self.clock.start(start_high=False)

    def stop(self, level):
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        self.dut.div.value = level
        self.frequency = 0.0


def count_range(frequency):
    exact = frequency / REFERENCE_HZ * TARGET_COUNT
    return math.floor(exact - 1e-9), math.ceil(exact + 1e-9)


async def next_count(dut, limit):
    """The count latched at the next count_ready, or None."""
    for _ in range(limit):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.count_ready.value):
            return int(dut.measured_count.value)
    return None


async def count_random_case(dut, entry):
    case = Case(dut, entry)
    rng = random.Random(entry["seed"])
    low, high = entry["div_mhz"]
    source = DivSource(dut)
    await start(dut)
    monitor = Monitor(dut)
    await source.run(rng.uniform(low, high) * 1e6, rng.randrange(40000))
    counted = 0
    while counted < entry["counts"]:
        frequency = source.frequency
        count = await next_count(dut, 200)
        if not case.check(count is not None, f"no count within 200 cycles, state {state_name(dut)}"):
            break
        first, last = count_range(frequency)
        case.check(first <= count <= last, f"count {count} at {frequency / 1e6:.4f} MHz, expected {first} to {last}")
        counted += 1
        await Timer(1, unit="ns")
        await source.run(rng.uniform(low, high) * 1e6, rng.randrange(40000))
        await cycles(dut, 3)
        await ReadOnly()
        ended = int(dut.state.value) in (state_code("FAIL"), state_code("CLOSE"), state_code("LOCKED"))
        await Timer(1, unit="ns")
        if ended:
            await write_register(dut, CONTROL, 0x08)
    dut._log.info(f"{counted} counts checked")
    await Timer(1, unit="ns")
    source.stop(0)
    case.finish(monitor)


async def count_stopped_case(dut, entry):
    case = Case(dut, entry)
    source = DivSource(dut)
    await start(dut)
    monitor = Monitor(dut)

    # div stopped low, then high, for a whole calibration
    for level in (0, 1):
        await Timer(1, unit="ns")
        source.stop(level)
        if level:
            await write_register(dut, CONTROL, 0x08)
        counts = []
        failed = None
        for cycle in range(CALIBRATION_CYCLES + 20):
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            if int(dut.count_ready.value):
                counts.append(int(dut.measured_count.value))
            if int(dut.state.value) == state_code("FAIL"):
                failed = cycle
                break
        case.check(failed is not None, f"div stopped {level}: no FAIL within {CALIBRATION_CYCLES + 20} cycles")
        case.check(counts == [0] * 5, f"div stopped {level}: counts {counts}")
        status = await read_register(dut, STATUS)
        case.check(bool(status & 0x20), f"div stopped {level}: cal_fail not set")

    # div stops in the middle of the second window and starts again for the third, then stops
    # for good before the fourth
    frequency = entry["div_mhz"] * 1e6
    await source.run(frequency, 12345)
    await write_register(dut, CONTROL, 0x08)
    first = await next_count(dut, 300)
    low, high = count_range(source.frequency)
    case.check(first is not None and low <= first <= high, f"first count {first}, expected {low} to {high}")
    await cycles(dut, 8 + 32)
    await Timer(1, unit="ns")
    source.stop(1)
    second = await next_count(dut, 100)
    case.check(second == 0, f"count {second} with div stopped inside the window")
    await Timer(3, unit="ns")
    await source.run(frequency, 777)
    third = await next_count(dut, 100)
    case.check(third is not None and low <= third <= high, f"count {third} after div restarts, expected {low} to {high}")

    # div stops between two windows, leaving its done flag high
    await Timer(1, unit="ns")
    source.stop(0)
    fourth = await next_count(dut, 100)
    case.check(fourth == 0, f"count {fourth} with div stopped before the window")
    case.finish(monitor)


KINDS = {
    "lock": lock_case,
    "handover": handover_case,
    "reset": reset_case,
    "fail": fail_case,
    "refused_ratio": refused_ratio_case,
    "loss": loss_case,
    "drift": drift_case,
    "bypass": bypass_case,
    "manual": manual_case,
    "ramp": ramp_case,
    "count_random": count_random_case,
    "count_stopped": count_stopped_case,
    "calibrations": calibrations_case,
    "late_outputs": late_outputs_case,
}


def register(entry):
    async def case(dut):
        dut._log.info(f"case {entry['name']} ({entry['kind']})")
        await KINDS[entry["kind"]](dut, entry)

    case.__name__ = case.__qualname__ = entry["name"]
    return cocotb.test()(case)


for _entry in case_list():
    if _entry["kind"] not in KINDS:
        raise RuntimeError(f"case {_entry['name']} has unknown kind {_entry['kind']}")
    globals()[_entry["name"]] = register(_entry)
