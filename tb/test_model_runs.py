"""Lock time and temperature ramps of the controller closed around the loop model at one corner."""

import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer
from cocotb.utils import get_sim_time

from model.loop import Loop
from model.parameters import Parameters
from tb.closure import RATIO, closed_loop, start, write_register

PERIOD = 40e-9
LOCK_LIMIT_CYCLES = 2500
RAMP_CYCLES = 25000
RAMP_RATE = 165e3
RAMP_BATCH = 1000
# the lock flag is seen once a batch, so a lock time reads up to this many cycles long
LOCK_BATCH = 8
# calibration runs with the loop open, as one div clock between code changes
OPEN_BATCH = 100
COLD, HOT = -40.0, 125.0
# the divider's count at power-up, which sets the phase of div at reset, is drawn from a fixed seed
SEED = 1


def settings():
    try:
        parameters = Parameters.from_json(os.environ["MODEL_PARAMETERS"])
        results = Path(os.environ["MODEL_RESULTS"])
        corner_temperature = float(os.environ["MODEL_TEMPERATURE"])
        ratios = [int(value) for value in os.environ["MODEL_RATIOS"].split(",")]
        phases = int(os.environ["MODEL_PHASES"])
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set") from None
    if phases < 1:
        raise RuntimeError(f"MODEL_PHASES is {phases}")
    return parameters, results, corner_temperature, ratios, phases


async def restart(dut, first):
    if first:
        await start(dut)
    else:
        dut.rst_n.value = 0
        await ClockCycles(dut.ref_clk, 2)
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
    return get_sim_time(unit="ns") * 1e-9


async def power_up_and_lock(dut, parameters, temperature, ratio, first, divider_count):
    """Fresh analog (power-up at reset) and controller, ratio written, run until the lock flag."""
    loop = Loop(parameters, temperature, divider_count=divider_count)
    released = await restart(dut, first)
    if ratio != 24:
        await write_register(dut, RATIO, ratio)

    def locked(index, cycle, dut):
        return bool(int(dut.locked.value))

    await closed_loop(dut, loop, LOCK_LIMIT_CYCLES, watch=locked, batch=LOCK_BATCH, open_batch=OPEN_BATCH)
    if not int(dut.locked.value):
        return loop, None
    return loop, get_sim_time(unit="ns") * 1e-9 - released


async def ramp(dut, loop, stop):
    record = {"lol_cycles": 0, "vctrl_min_v": loop.vctrl_v, "vctrl_max_v": loop.vctrl_v,
              "band": int(dut.band.value), "trim": int(dut.trim.value)}

    def watch(index, cycle, dut):
        periods = cycle.batch or [cycle]
        record["vctrl_min_v"] = min(record["vctrl_min_v"], min(period.vctrl_v for period in periods))
        record["vctrl_max_v"] = max(record["vctrl_max_v"], max(period.vctrl_v for period in periods))
        if int(dut.lol.value) or not int(dut.locked.value):
            record["lol_cycles"] += len(periods)
        return False

    loop.ramp(stop, RAMP_RATE)
    await closed_loop(dut, loop, RAMP_CYCLES, watch=watch, batch=RAMP_BATCH)
    if not math.isclose(loop.temperature_c, stop):
        raise RuntimeError(f"the ramp ended at {loop.temperature_c} C, not {stop} C")
    return record


@cocotb.test()
async def lock_and_ramps(dut):
    parameters, results, corner_temperature, ratios, phases = settings()
    starts = sorted({corner_temperature, COLD, HOT})
    draw = random.Random(SEED)
    lock_times, ramps = [], []
    first = True
    for ratio in ratios:
        for temperature in starts:
            for phase in range(phases):
                count = 16.0 * draw.random()
                loop, lock_time = await power_up_and_lock(dut, parameters, temperature, 16 + ratio, first, count)
                first = False
                lock_times.append({"ratio": ratio, "temperature_c": temperature, "divider_count": count,
                                   "lock_time_s": lock_time, "band": int(dut.band.value), "trim": int(dut.trim.value)})
                if phase or temperature not in (COLD, HOT):
                    continue

                # the first phase at each end goes on into its ramp
                stop = HOT if temperature == COLD else COLD
                if lock_time is None:
                    ramps.append({"ratio": ratio, "start_c": temperature, "locked": False})
                    continue
                record = await ramp(dut, loop, stop)
                ramps.append({"ratio": ratio, "start_c": temperature, "locked": True} | record)
                dut._log.info(f"N = {16 + ratio}, from {temperature:g} C: {record}")
    results.write_text(json.dumps({"lock": lock_times, "ramps": ramps}, indent=1) + "\n")
