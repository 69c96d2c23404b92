"""Closes pll_ctrl around the loop model in a cocotb run."""

from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

PERIOD_NS = 40
PERIOD_PS = PERIOD_NS * 1000
CONTROLS = ("pd", "cal", "pfd_en", "band", "trim", "ratio")

# Register addresses, as in the header of rtl/pll_ctrl.sv
CONTROL = 0
RATIO = 1
MANUAL = 2
CLEAR = 3
STATUS = 4
CODES = 5
FLAGS = 6
COUNT = 7

STATES = ("OFF", "BIAS", "SEARCH", "NEAREST", "VERIFY", "TRIM", "CLOSE", "LOCKED", "FAIL", "HANDOVER")


def controls(dut):
    """The codes that the controller drives to the analog macro, as integers."""
    return {name: int(getattr(dut, name).value) for name in CONTROLS}


async def start(dut):
    dut.rst_n.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.write_enable.value = 0
    dut.div.value = 0
    dut.pherr.value = 0
    dut.vlo.value = 0
    dut.vhi.value = 0
    Clock(dut.ref_clk, PERIOD_NS, unit="ns").start(start_high=False)
    await ClockCycles(dut.ref_clk, 2)
    await Timer(PERIOD_NS // 2, unit="ns")
    dut.rst_n.value = 1


async def write_register(dut, address, value):
    """One write cycle, driven away from the rising edge of ref_clk."""
    await RisingEdge(dut.ref_clk)
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.address.value = address
    dut.write_data.value = value
    dut.write_enable.value = 1
    await RisingEdge(dut.ref_clk)
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.write_enable.value = 0
    dut.write_data.value = 0


async def read_register(dut, address):
    await RisingEdge(dut.ref_clk)
    await Timer(PERIOD_NS // 4, unit="ns")
    dut.address.value = address
    await Timer(1, unit="ns")
    return int(dut.read_data.value)


def picoseconds(seconds):
    return max(1, round(seconds * 1e12))


class _Drive:
    """Div edges and window levels of one period, with a div fall carried into the next."""

    def __init__(self, dut):
        self.dut = dut
        self.fall_ps = 1 if int(dut.div.value) else None

    async def period(self, cycle):
        events = []
        if self.fall_ps is not None:
            events.append((self.fall_ps, 0))
            self.fall_ps = None
        for rise in cycle.div_rising_s:
            events.append((picoseconds(rise), 1))
            events.append((picoseconds(rise + cycle.div_period_s / 2), 0))
        carried = [time for time, level in events if time >= PERIOD_PS]
        if carried:
            self.fall_ps = max(1, min(carried) - PERIOD_PS)
        events = sorted((time, level) for time, level in events if time < PERIOD_PS)

        # levels first, at the first step after the edge
        await Timer(1, unit="ps")
        now = 1
        self.dut.pherr.value = int(bool(cycle.pherr))
        self.dut.vlo.value = int(bool(cycle.vlo))
        self.dut.vhi.value = int(bool(cycle.vhi))
        for time, level in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            self.dut.div.value = level

    async def bulk(self, cycles):
        """Periods with pherr low and steady window levels, div as a free-running clock."""
        first = cycles[0]
        await Timer(1, unit="ps")
        self.dut.pherr.value = 0
        self.dut.vlo.value = int(bool(first.vlo))
        self.dut.vhi.value = int(bool(first.vhi))
        clock = None
        if first.div_period_s > 0:
            period = 2 * max(1, round(first.div_period_s * 1e12 / 2))
            clock = Clock(self.dut.div, period, unit="ps")
            clock.start(start_high=False)
        else:
            self.dut.div.value = 0
        # one timer to just short of the last edge, so the simulator runs the batch without waking Python
        await Timer(len(cycles) * PERIOD_PS - 2, unit="ps")
        await RisingEdge(self.dut.ref_clk)
        if clock is not None:
            clock.stop()
        self.fall_ps = 1


async def closed_loop(dut, loop, cycles, watch=None, batch=1):
    """Runs pll_ctrl around `loop` for `cycles` reference periods and returns how many ran.

    With batch above 1, periods in which the loop is closed (cal and pd low), the codes have not
    changed and the last period had pherr low are handed to the model up to `batch` at a time.
    Register writes made during such a run reach the model at the end of the batch, so a test that
    writes registers while the loop runs keeps batch at 1.
    """
    drive = _Drive(dut)
    done = 0
    last_codes = None
    last_pherr = True
    while done < cycles:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        codes = controls(dut)

        count = 1
        if batch > 1 and codes == last_codes and not last_pherr and not codes["cal"] and not codes["pd"]:
            count = min(batch, cycles - done)
        if count > 1:
            periods = loop.reference_cycles(codes, count)
        else:
            periods = [loop.reference_cycle(codes)]
        if not periods:
            raise RuntimeError("the model returned no period")

        if len(periods) > 1:
            await drive.bulk(periods[:-1])
        await drive.period(periods[-1])
        done += len(periods)
        last_codes = codes
        last = periods[-1]
        last_pherr = bool(last.pherr)

        if watch is not None:
            if len(periods) > 1:
                last.batch = periods
            if watch(done - 1, last, dut):
                break
    return done
