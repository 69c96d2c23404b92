"""Closes pll_ctrl around the loop model in a cocotb run."""

from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

PERIOD_NS = 40
PERIOD_PS = PERIOD_NS * 1000
CONTROLS = ("pd", "cal", "pfd_en", "band", "trim", "ratio")

# Register addresses, as in tb/README.md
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
    Clock(dut.ref_clk, PERIOD_NS, unit="ns", impl="gpi").start(start_high=False)
    await ClockCycles(dut.ref_clk, 2)
    await Timer(PERIOD_NS // 2, unit="ns")
    dut.rst_n.value = 1


async def write_register(dut, address, value):
    """One write cycle, driven away from the rising edge of ref_clk."""
    # the port ignores writes until the reset synchroniser has let go, two edges after rst_n rose
    while True:
        await RisingEdge(dut.ref_clk)
        await Timer(PERIOD_NS // 4, unit="ns")
        if int(dut.reset_n.value):
            break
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

    def carry(self, cycle):
        """The div fall that the last period of a batch leaves for the next."""
        falls = [picoseconds(rise + cycle.div_period_s / 2) - PERIOD_PS for rise in cycle.div_rising_s]
        falls = [fall for fall in falls if fall >= 0]
        if falls:
            self.fall_ps = max(1, min(falls))
        elif int(self.dut.div.value):
            self.fall_ps = 1

    async def open(self, loop, codes, limit):
        """Periods with the loop open (cal high) and fixed codes, as one free-running div clock.

        The batch ends at the first reference edge that moves a code, or after `limit` periods, and the
        model is then advanced over the periods the clock ran. Returns the periods and whether the run
        now stands at the next edge, which it doesn't when the first period is driven alone (div running
        with no edge in it, or a batch of one).
        """
        first = loop.reference_cycle(codes)
        stopped = first.div_period_s == 0 and not first.div_rising_s
        if stopped:
            # the model starts the oscillator once the bias has settled
            left = (loop.parameters.bias_settle_s - loop.time_s) / (PERIOD_PS * 1e-12)
            limit = min(limit, 1 + max(0, int(left)))
        if limit < 2 or not (stopped or first.div_rising_s):
            await self.period(first)
            return [first], False
        start_ps = round(get_sim_time(unit="ps"))

        await Timer(1, unit="ps")
        now = 1
        self.dut.pherr.value = int(bool(first.pherr))
        self.dut.vlo.value = int(bool(first.vlo))
        self.dut.vhi.value = int(bool(first.vhi))
        clock = None
        if self.fall_ps is not None and (stopped or self.fall_ps < picoseconds(first.div_rising_s[0])):
            if self.fall_ps > now:
                await Timer(self.fall_ps - now, unit="ps")
                now = self.fall_ps
            self.dut.div.value = 0
        self.fall_ps = None
        if not stopped:
            rise = picoseconds(first.div_rising_s[0])
            if rise > now:
                await Timer(rise - now, unit="ps")
                now = rise
            period = 2 * max(1, round(first.div_period_s * 1e12 / 2))
            clock = Clock(self.dut.div, period, unit="ps", impl="gpi")
            clock.start(start_high=True)

        moved = [getattr(self.dut, name).value_change for name in CONTROLS]
        end = Timer(limit * PERIOD_PS - 2 - now, unit="ps")
        if await First(end, *moved) is end:
            await RisingEdge(self.dut.ref_clk)
        if clock is not None:
            clock.stop()
        elapsed = round(get_sim_time(unit="ps")) - start_ps
        if elapsed % PERIOD_PS:
            raise RuntimeError(f"a code moved {elapsed} ps into an open-loop batch, off a reference edge")
        periods = [first]
        if elapsed // PERIOD_PS > 1:
            periods += loop.reference_cycles(codes, elapsed // PERIOD_PS - 1, stop_early=False)
        if stopped and any(cycle.div_rising_s for cycle in periods):
            raise RuntimeError("the model started div inside a batch that held it stopped")
        self.carry(periods[-1])
        await ReadOnly()
        return periods, True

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
            clock = Clock(self.dut.div, period, unit="ps", impl="gpi")
            clock.start(start_high=False)
        else:
            self.dut.div.value = 0
        # one timer to just short of the last edge, so the simulator runs the batch without waking Python
        await Timer(len(cycles) * PERIOD_PS - 2, unit="ps")
        await RisingEdge(self.dut.ref_clk)
        if clock is not None:
            clock.stop()
        self.fall_ps = 1


async def closed_loop(dut, loop, cycles, watch=None, batch=1, open_batch=1):
    """Runs pll_ctrl around `loop` for `cycles` reference periods and returns how many ran.

    With batch above 1, periods in which the loop is closed (cal and pd low), the codes have not
    changed and the last period had pherr low are handed to the model up to `batch` at a time.
    Register writes made during such a run reach the model at the end of the batch, so a test that
    writes registers while the loop runs keeps batch at 1.

    With open_batch above 1, periods with cal high, pd low and the codes of the period before run as
    one free-running div clock of up to `open_batch` periods, cut short at the edge that moves a code.
    Register writes are safe there, but an asynchronous reset inside such a batch stops the run.
    """
    drive = _Drive(dut)
    done = 0
    last_codes = None
    last_pherr = True
    at_edge = False
    while done < cycles:
        if not at_edge:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
        at_edge = False
        codes = controls(dut)

        if open_batch > 1 and codes == last_codes and codes["cal"] and not codes["pd"]:
            periods, at_edge = await drive.open(loop, codes, min(open_batch, cycles - done))
        else:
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
