"""Reset test: no output of pll_ctrl may be unknown (X or Z) once reset is asserted."""

import json

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from tb.closure import PERIOD_NS

OUTPUTS = ("band", "trim", "ratio", "cal", "pfd_en", "pd", "sel_vco", "locked", "lol", "read_data")
RUN_CYCLES = 1500


class Count:
    def __init__(self, dut):
        self.dut = dut
        self.unknown = 0
        self.checks = 0

    def outputs(self, when, names=OUTPUTS):
        for name in names:
            handle = getattr(self.dut, name)
            self.checks += 1
            if not handle.value.is_resolvable:
                self.unknown += 1
                if self.unknown <= 20:
                    self.dut._log.error(f"{when}: {name} = {handle.value}")


@cocotb.test()
async def reset_outputs(dut):
    count = Count(dut)

    # analog inputs and the register port undriven, so they read as Z
    dut.rst_n.value = 0
    Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=False)
    await Timer(1, unit="ns")
    count.outputs("reset at time 0", OUTPUTS[:-1])
    await ClockCycles(dut.ref_clk, 3)
    await ReadOnly()
    count.outputs("reset, three clocks, inputs undriven", OUTPUTS[:-1])

    # read back every register under reset
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.write_enable.value = 0
    dut.write_data.value = 0
    for address in range(8):
        dut.address.value = address
        await Timer(PERIOD_NS, unit="ns")
        count.outputs(f"reset, address {address}", ("read_data",))

    # release with the inputs driven, div running, and watch a calibration
    dut.pherr.value = 0
    dut.vlo.value = 0
    dut.vhi.value = 0
    Clock(dut.div, 38462, unit="ps").start(start_high=False)
    await RisingEdge(dut.ref_clk)
    await Timer(PERIOD_NS // 2, unit="ns")
    dut.rst_n.value = 1
    for cycle in range(RUN_CYCLES):
        await RisingEdge(dut.ref_clk)
        await Timer(PERIOD_NS // 4, unit="ns")
        dut.address.value = cycle % 8
        await Timer(1, unit="ns")
        count.outputs(f"cycle {cycle} after reset")

    # reset again in the middle of a cycle, with everything running
    await Timer(7, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    count.outputs("second reset")
    await ClockCycles(dut.ref_clk, 2)
    await ReadOnly()
    count.outputs("second reset, two clocks")

    with open("reset_unknown_outputs.json", "w") as handle:
        json.dump({"unknown": count.unknown, "checks": count.checks}, handle)
    dut._log.info(f"{count.unknown} unknown of {count.checks} output checks")
    assert count.unknown == 0, f"{count.unknown} unknown outputs"
