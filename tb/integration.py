"""Integration model: pll_ctrl in Icarus closed around the loop model, one scenario from the command line."""

import argparse
import json
import os
import random
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.triggers import First, ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.parameters import ParameterError, Parameters
from tb.closure import CLEAR, CONTROL, PERIOD_PS, RATIO, STATES, closed_loop, start, write_register

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SOURCE = ROOT / "rtl/pll_ctrl.sv"
TOP = "pll_ctrl"
PORTS = ("ref_clk", "rst_n", "div", "pherr", "vlo", "vhi", "address", "write_data", "write_enable", "read_data",
         "band", "trim", "ratio", "cal", "pfd_en", "pd", "sel_vco", "locked", "lol")
WATCHED = ("rst_n", "state", "count_ready", "locked", "sel_vco", "lol", "cal_fail", "ratio_error", "drift_live")
FLAGS = ("pherr", "vlo", "vhi")
WRITES = ("ratio", "write", "recalibrate", "power-down", "power-up", "bypass", "bypass-off", "clear")
ACTIONS = WRITES + FLAGS + ("ramp", "reset")
# the port takes writes once the reset synchroniser lets go, so the first write is sampled on edge 3
FIRST_WRITE = 3
RESET_CYCLES = 3


class ScenarioError(ValueError):
    pass


# Options

def band_table(name):
    path = Path(name)
    if path.suffix != ".json":
        path = CASES / f"bands_{name}.json"
    if not path.is_file():
        raise ScenarioError(f"band table {path} does not exist")
    try:
        return path.resolve(), Parameters.from_json(path)
    except (ParameterError, ValueError, KeyError, TypeError) as error:
        raise ScenarioError(f"band table {path}: {error}") from None


def number(text, kind=int):
    try:
        return kind(text, 0) if kind is int else kind(text)
    except ValueError:
        raise ScenarioError(f"{text!r} is not a number") from None


def parse_event(text, cycles, temperatures):
    """CYCLE:ACTION[=VALUE] as a dict, checked against the scenario."""
    where, _, action = text.partition(":")
    action, _, value = action.partition("=")
    cycle = number(where)
    if action not in ACTIONS:
        raise ScenarioError(f"event {text!r}: action must be one of {', '.join(ACTIONS)}")
    lowest = FIRST_WRITE if action in WRITES else 1
    if not lowest <= cycle <= cycles:
        raise ScenarioError(f"event {text!r}: cycle must lie from {lowest} to {cycles}")
    event = {"cycle": cycle, "action": action}
    if action == "ratio":
        event["value"] = number(value)
        if not 0 <= event["value"] <= 255:
            raise ScenarioError(f"event {text!r}: the register is 8 bits")
    elif action == "write":
        address, _, data = value.partition(",")
        event["address"], event["value"] = number(address), number(data)
        if not 0 <= event["address"] <= 7 or not 0 <= event["value"] <= 255:
            raise ScenarioError(f"event {text!r}: write=ADDRESS,VALUE with address 0 to 7 and value 0 to 255")
    elif action in FLAGS:
        event["length"] = number(value) if value else 4
        if event["length"] < 1:
            raise ScenarioError(f"event {text!r}: a flag is forced for one period or more")
    elif action == "ramp":
        event["stop_c"] = number(value, float)
        if not min(temperatures) <= event["stop_c"] <= max(temperatures):
            raise ScenarioError(f"event {text!r}: the band table covers {min(temperatures)} to {max(temperatures)} C")
    elif value:
        raise ScenarioError(f"event {text!r}: {action} takes no value")
    return event


def scenario(arguments):
    path, parameters = band_table(arguments.bands)
    temperatures = parameters.temperatures_c
    if not 16 <= arguments.ratio <= 28:
        raise ScenarioError(f"N = {arguments.ratio} lies outside 16 to 28")
    temperature = arguments.temperature
    if temperature is None:
        temperature = temperatures[len(temperatures) // 2]
    if not min(temperatures) <= temperature <= max(temperatures):
        raise ScenarioError(f"{temperature} C lies outside the band table's "
                            f"{min(temperatures)} to {max(temperatures)} C")
    if arguments.cycles < 1:
        raise ScenarioError("the scenario needs one reference cycle or more")
    if arguments.ramp_rate <= 0:
        raise ScenarioError("the ramp rate must be positive")
    events = sorted((parse_event(text, arguments.cycles, temperatures) for text in arguments.at),
                    key=lambda event: event["cycle"])
    return {
        "bands": str(path),
        "ratio": arguments.ratio,
        "temperature_c": temperature,
        "cycles": arguments.cycles,
        "divider_count": 16.0 * random.Random(arguments.seed).random(),
        "ramp_rate_c_per_s": arguments.ramp_rate * 1e3,
        "events": events,
    }


# Scenario in the simulator

class Timeline:
    """Moves of the controller's outputs and state, by reference edge from the release of rst_n."""

    def __init__(self, dut, released_ps):
        self.dut = dut
        self.released_ps = released_ps
        self.entries = []
        self.seen = {}
        self.task = cocotb.start_soon(self.run())

    def cycle(self):
        first_edge = self.released_ps + PERIOD_PS // 2
        return max(0, (round(get_sim_time(unit="ps")) - first_edge) // PERIOD_PS + 1)

    def add(self, text, cycle=None):
        """An entry at the present time, or at the edge of `cycle` ahead of what that edge moved."""
        if cycle is None:
            time_ps, rank = round(get_sim_time(unit="ps")) - self.released_ps, 1
            cycle = self.cycle()
        else:
            time_ps, rank = PERIOD_PS // 2 + (cycle - 1) * PERIOD_PS, 0
        self.entries.append([cycle, time_ps / 1e6, rank, text])

    def value(self, name):
        return int(getattr(self.dut, name).value)

    async def run(self):
        moved = [getattr(self.dut, name).value_change for name in WATCHED]
        await ReadOnly()
        self.seen = {name: self.value(name) for name in WATCHED}
        while True:
            await First(*moved)
            await ReadOnly()
            self.observe()

    def observe(self):
        now = {name: self.value(name) for name in WATCHED}
        before, self.seen = self.seen, now
        dut = self.dut
        if now["rst_n"] != before["rst_n"]:
            self.add("rst_n released" if now["rst_n"] else "rst_n asserted")
        if now["state"] != before["state"]:
            name = STATES[now["state"]] if now["state"] < len(STATES) else str(now["state"])
            text = f"state {name}"
            if name == "VERIFY":
                text += f", band {self.value('band')} chosen, count {self.value('chosen_count')}"
            elif name in ("CLOSE", "FAIL"):
                text += f", band {self.value('band')}, trim {self.value('trim')}, N = {16 + self.value('ratio')}"
            self.add(text)
        if now["count_ready"] and not before["count_ready"]:
            self.add(f"band {self.value('band')} counts {self.value('measured_count')}")
        changes = {
            "locked": ("locked rises", "locked falls"),
            "sel_vco": ("output on the VCO", "output on the reference"),
            "lol": ("lol rises, loss of lock", "lol falls"),
            "cal_fail": ("cal_fail set", "cal_fail cleared"),
            "ratio_error": ("ratio_error set, write refused", "ratio_error cleared"),
        }
        for name, (rise, fall) in changes.items():
            if now[name] != before[name]:
                self.add(rise if now[name] else fall)
        if now["drift_live"] != before["drift_live"]:
            levels = [name for name in ("vlo", "vhi") if int(getattr(dut, f"{name}_seen").value)]
            self.add(f"drift warning ({', '.join(levels)})" if now["drift_live"] else "drift warning ends")


async def after_edge(timeline, edge):
    """Waits until the middle of the cycle that edge `edge` starts."""
    wait = timeline.released_ps + PERIOD_PS // 2 + (edge - 1) * PERIOD_PS + PERIOD_PS // 2
    wait -= round(get_sim_time(unit="ps"))
    if wait > 0:
        await Timer(wait, unit="ps")


async def play(dut, setup, model, timeline, ramp):
    # forced flags go in before the first write, because the model's period i follows edge i + 1
    for event in setup["events"]:
        if event["action"] in FLAGS:
            model.force(event["action"], event["cycle"] - 1, event["length"])
            timeline.add(f"{event['action']} forced high for {event['length']} periods", event["cycle"])

    control = 0
    if setup["ratio"] != 24:
        await write_register(dut, RATIO, setup["ratio"])
        timeline.add(f"write ratio = {setup['ratio']}", timeline.cycle())
    for event in setup["events"]:
        action, cycle = event["action"], event["cycle"]
        if action in WRITES:
            # a write is sampled on the second edge after it is driven
            await after_edge(timeline, cycle - 2)
            address, value = CONTROL, None
            if action == "ratio":
                address, value = RATIO, event["value"]
            elif action == "write":
                address, value = event["address"], event["value"]
            elif action == "clear":
                address, value = CLEAR, 0x07
            else:
                bits = {"power-down": (0x01, 0x01), "power-up": (0x01, 0), "bypass": (0x02, 0x02),
                        "bypass-off": (0x02, 0), "recalibrate": (0, 0)}[action]
                control = control & ~bits[0] | bits[1]
                value = control | (0x08 if action == "recalibrate" else 0)
            if address == CONTROL:
                control = value & 0x07
            await write_register(dut, address, value)
            if action == "ratio":
                text = f"write ratio = {value}"
            elif action == "write":
                text = f"write {value:#04x} to address {address}"
            else:
                text = f"write {action} ({value:#04x} to address {address})"
            # write_register returns just after the edge that sampled the write
            timeline.add(text, timeline.cycle())
        elif action == "ramp":
            await after_edge(timeline, cycle - 1)
            model.loop.ramp(event["stop_c"], setup["ramp_rate_c_per_s"])
            ramp["stop_c"] = event["stop_c"]
            timeline.add(f"ramp from {model.loop.temperature_c:g} to {event['stop_c']:g} C at "
                         f"{setup['ramp_rate_c_per_s'] / 1e3:g} C/ms", cycle)
        elif action == "reset":
            await after_edge(timeline, cycle)
            dut.rst_n.value = 0
            await Timer(RESET_CYCLES * PERIOD_PS, unit="ps")
            dut.rst_n.value = 1
            control = 0


@cocotb.test()
async def integration(dut):
    from model.loop import Loop
    from tb.checks import Forced, Monitor

    setup = json.loads(os.environ["INTEGRATION_SCENARIO"])
    parameters = Parameters.from_json(setup["bands"])
    model = Forced(Loop(parameters, setup["temperature_c"], divider_count=setup["divider_count"]))
    await start(dut)
    timeline = Timeline(dut, round(get_sim_time(unit="ps")))
    timeline.add(f"rst_n released, N = {setup['ratio']}, {setup['temperature_c']:g} C, "
                 f"divider count {setup['divider_count']:.3f}")
    monitor = Monitor(dut)
    ramp = {}
    events = cocotb.start_soon(play(dut, setup, model, timeline, ramp))
    last = {}

    def watch(index, cycle, dut):
        stop = ramp.get("stop_c")
        if stop is not None and abs(cycle.temperature_c - stop) < 1e-9:
            timeline.add(f"temperature reaches {stop:g} C")
            del ramp["stop_c"]
        last.update(vctrl_v=cycle.vctrl_v, lock_error_s=cycle.lock_error_s, temperature_c=cycle.temperature_c)
        return False

    ran = await closed_loop(dut, model, setup["cycles"], watch)
    await ReadOnly()
    monitor.check()
    events.cancel()
    state = int(dut.state.value)
    summary = (f"end: state {STATES[state] if state < len(STATES) else state}, band {int(dut.band.value)}, "
               f"trim {int(dut.trim.value)}, N = {16 + int(dut.ratio.value)}, locked {int(dut.locked.value)}, "
               f"vctrl {last['vctrl_v']:.3f} V, {last['temperature_c']:.1f} C")
    if int(dut.locked.value):
        summary += f", lock error {last['lock_error_s'] * 1e12:.1f} ps"
    timeline.add(summary)
    result = {"cycles": ran, "timeline": timeline.entries, "violations": monitor.violations}
    Path(os.environ["INTEGRATION_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


# Build and run

def icarus(vcd):
    """cocotb's Icarus runner, with the VCD of the port dump switched on when one is asked for."""
    from cocotb_tools.runner import Icarus

    class Runner(Icarus):
        def _test_command(self):
            # the runner turns every dump off (-none) unless it writes its own FST of the whole design
            commands = super()._test_command()
            return [["-vcd" if vcd and part == "-none" else part for part in command] for command in commands]

    return Runner()


def port_dump(path):
    ports = ", ".join(f"{TOP}.{name}" for name in PORTS)
    return (f"// written by tb/integration.py\n"
            f"module integration_dump;\n"
            f"  initial begin\n"
            f"    $dumpfile(\"{path}\");\n"
            f"    $dumpvars(0, {ports});\n"
            f"  end\n"
            f"endmodule\n")


def run(setup, folder, vcd=None):
    """Builds the controller and runs one scenario in folder; returns the simulation's result."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ScenarioError("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "integration.json"
    xml = folder / "results.xml"
    result.unlink(missing_ok=True)
    xml.unlink(missing_ok=True)
    sources = [SOURCE]
    build_args = []
    if vcd is not None:
        vcd.unlink(missing_ok=True)
        dump = folder / "integration_dump.v"
        dump.write_text(port_dump(vcd))
        sources.append(dump)
        build_args += ["-s", "integration_dump"]
    # the runner hands this process's sys.path to the simulator, whose working folder is `folder`,
    # so a relative entry for the project's root would not find tb there
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    runner = icarus(vcd is not None)
    try:
        runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     build_args=build_args, timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module="tb.integration", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(xml), seed=1, log_file=folder / "sim.log",
                    extra_env={"INTEGRATION_SCENARIO": json.dumps(setup), "INTEGRATION_RESULT": str(result)})
    except (RuntimeError, SystemExit) as error:
        raise ScenarioError(f"the simulation stopped: {error} (see {folder / 'sim.log'})") from None
    try:
        cases = list(ElementTree.parse(xml).iter("testcase"))
    except (OSError, ElementTree.ParseError) as error:
        raise ScenarioError(f"no results from the simulation: {error}") from None
    if len(cases) != 1 or any(case.find(tag) is not None for case in cases for tag in ("failure", "error")):
        raise ScenarioError(f"the scenario did not finish, see {folder / 'sim.log'}")
    if not result.is_file():
        raise ScenarioError(f"{result} was not written")
    if vcd is not None and not vcd.is_file():
        raise ScenarioError(f"{vcd} was not written")
    return json.loads(result.read_text())


def options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tb.integration",
                                     description="Run pll_ctrl around the loop model for one scenario.")
    parser.add_argument("--bands", default="typical",
                        help="band table: a name such as typical or measured_ss_cold, or a .json path")
    parser.add_argument("--ratio", type=int, default=24, help="N, from 16 to 28 (default 24)")
    parser.add_argument("--temperature", type=float, help="degrees C (default the table's middle temperature)")
    parser.add_argument("--cycles", type=int, default=1500, help="reference cycles after reset (default 1500)")
    parser.add_argument("--seed", type=int, default=1, help="draws the divider's count at power-up (default 1)")
    parser.add_argument("--at", action="append", default=[], metavar="CYCLE:ACTION[=VALUE]",
                        help=f"an event, repeatable; actions {', '.join(ACTIONS)}")
    parser.add_argument("--ramp-rate", type=float, default=165.0, help="C per ms for ramp events (default 165)")
    parser.add_argument("--vcd", type=Path, help="write the controller's ports to this VCD")
    parser.add_argument("--build", type=Path, default=ROOT / "build/integration", help="working folder")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = options(argv)
    try:
        setup = scenario(arguments)
        vcd = None if arguments.vcd is None else arguments.vcd.resolve()
        outcome = run(setup, arguments.build.resolve(), vcd)
    except ScenarioError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    print(f"{Path(setup['bands']).name}, N = {setup['ratio']}, {setup['temperature_c']:g} C, "
          f"{outcome['cycles']} cycles, seed {arguments.seed}")
    print(f"{'cycle':>7} {'us':>9}  event")
    for cycle, time_us, _, text in sorted(outcome["timeline"], key=lambda entry: entry[1:3]):
        print(f"{cycle:>7} {time_us:>9.3f}  {text}")
    if arguments.vcd is not None:
        print(f"ports written to {arguments.vcd}")
    if outcome["violations"]:
        for text in outcome["violations"]:
            print(f"monitor: {text}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
