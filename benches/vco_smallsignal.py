"""Small-signal runs of the oscillator's control path at a lock point: supply transfer, mirror loop and noise."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "vco_smallsignal.sp"
LOCK_KEYS = ("vctrl_v", "band", "vdd_v", "ring_supply_v", "ring_current_a", "ring_resistance_ohm", "ring_capacitance_f")
PORTS = 11
# nets of the ring and the restorer, whose devices the copy leaves out
RING_NET = re.compile(r"^(ring\d+b?|level\d+b?|out|outb)$", re.I)
# the mirror loop is broken at the gates of these devices
MIRROR_GATES = ("xmdiode", "xmhead")
# the copy's DC point may sit this far from the ring supply of the transient lock point
SUPPLY_MATCH_V = 0.05
MOS_NOISE = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130\w*?(\.(?P<part>\w+))?$", re.I)
RESISTOR_NOISE = re.compile(r"^onoise_r\.(?P<path>.+)\.(rbody|rhead)(_(?P<part>\w+))?$", re.I)


def instance_nodes(tokens):
    """Node tokens of an element line: every token after the name up to the first parameter, less a subcircuit's name."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    if tokens[0].lower().startswith("x"):
        nodes = nodes[:-1]
    return nodes


def cell_copy(netlist_text, lock):
    """The oscillator cell as subcircuit vco_smallsignal, with the ring replaced by the lock point's R and C.

    The ring's incremental resistance carries the lock point's current at the lock point's ring supply,
    as a noiseless conductance and current. pd is held low and pdb at vdd inside the copy, and the
    gates of the mirror's diode and header move to net gate_load behind a 0 V source (vinject) and a
    current source (iinject) into the driving side, gate_drive, for the two injections of the loop gain.
    """
    cell = spice.subcircuits(netlist_text).get("vco")
    if cell is None:
        raise spice.SimulationError("the netlist has no subcircuit vco")
    lines = [line for line in cell.splitlines()]
    port_line = lines[0].split()
    if len(port_line) - 2 != PORTS:
        raise spice.SimulationError(f"the vco cell has {len(port_line) - 2} ports, not {PORTS}")

    kept, gates = [], set()
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", "+")):
            if tokens and tokens[0] == "+":
                raise spice.SimulationError("the vco cell has a continuation line, which the copy can't follow")
            continue
        if tokens[0].startswith("."):
            raise spice.SimulationError(f"the vco cell has a control line the copy can't follow: {line}")
        nodes = instance_nodes(tokens)
        if tokens[0].lower().startswith("xstage") or any(RING_NET.match(node) for node in nodes):
            continue
        if tokens[0].lower().startswith(MIRROR_GATES):
            if len(nodes) != 4:
                raise spice.SimulationError(f"{tokens[0]} is not a four-terminal transistor")
            gates.add(nodes[1])
        kept.append(tokens)
    names = {tokens[0].lower() for tokens in kept}
    if not any(name.startswith("xmdiode") for name in names) or not any(name.startswith("xmhead") for name in names):
        raise spice.SimulationError("the vco cell has no xmdiode or no xmhead device")
    if len(gates) != 1:
        raise spice.SimulationError(f"the mirror's diode and header gates sit on {len(gates)} nets, not one")
    gate = gates.pop()
    if "vring" not in {node for tokens in kept for node in instance_nodes(tokens)}:
        raise spice.SimulationError("the vco cell has no net vring")

    body = []
    for tokens in kept:
        count = len(instance_nodes(tokens))
        nodes = ["gate_drive" if node == gate else node for node in tokens[1:1 + count]]
        if tokens[0].lower().startswith(MIRROR_GATES):
            nodes[1] = "gate_load"
        body.append(" ".join([tokens[0]] + nodes + tokens[1 + count:]))

    conductance = 1 / lock["ring_resistance_ohm"]
    offset = lock["ring_current_a"] - lock["ring_supply_v"] * conductance
    body += [
        "* ring at its lock point, noiseless",
        f"gring vring vss vring vss {conductance:.6e}",
        f"iring vring vss dc {offset:.6e}",
        f"cring vring vss {lock['ring_capacitance_f']:.6e}",
        "* running, whatever drives pd inside the cell",
        "vforcepd pd vss 0",
        "vforcepdb pdb vdd 0",
        "* loop break",
        "vinject gate_load gate_drive dc 0 ac 0",
        "iinject 0 gate_drive dc 0 ac 0",
    ]
    header = " ".join([".subckt", "vco_smallsignal"] + port_line[2:])
    return "\n".join([header] + body + [".ends vco_smallsignal"]) + "\n"


def read_columns(path):
    """A wrdata file written with wr_vecnames: names of the first line to columns, complex vectors joined."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path} is missing or empty")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise spice.SimulationError(f"{path.name} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 1:
        raise spice.SimulationError(f"{path.name} does not hold one column for each of its {len(names)} names")
    columns = {"frequency": data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def at_frequency(frequency, values, hertz):
    found = np.flatnonzero(np.abs(frequency / hertz - 1) < 1e-6)
    if found.size != 1:
        raise spice.SimulationError(f"the sweep has no point at {hertz:g} Hz")
    return values[found[0]]


def loop_gain(drive_voltage, load_voltage, source_current):
    """Loop gain from a voltage and a current injection at one break (Middlebrook's double injection).

    drive_voltage and load_voltage are the break's two sides in the voltage run, with the 0 V source's
    plus terminal on the load side. source_current is the current through that source, plus to minus,
    in the current run, with 1 A injected into the driving side. Negative feedback gives a positive T.
    """
    voltage_gain = -drive_voltage / load_voltage
    current_gain = -(1 + source_current) / source_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unity_crossing(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain that falls through 1 once."""
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise spice.SimulationError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise spice.SimulationError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    after = below[0]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise spice.SimulationError(f"the loop gain's phase is {np.degrees(phase[0]):.0f} deg at {frequency[0]:g} Hz, so its feedback is positive")
    log_f = np.log(frequency[after - 1:after + 1])
    log_m = np.log(magnitude[after - 1:after + 1])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing = np.exp(log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[after - 1] + share * (phase[after] - phase[after - 1])
    return crossing, 180 + np.degrees(phase_at)


def device_name(path):
    """A noise source's instance path as the share's name: the cell's own instances, biasgen.x or bench.x."""
    parts = path.lower().split(".")
    if parts[0] == "xdut" and len(parts) > 1:
        return parts[1]
    if parts[0] == "xbias" and len(parts) > 1:
        return f"biasgen.{parts[1]}"
    return f"bench.{parts[0]}"


def noise_sources(columns):
    """Each device's total and flicker noise power at the output (V^2/Hz per frequency), by device_name."""
    total, flicker = {}, {}
    for name, values in columns.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        match = MOS_NOISE.match(name) or RESISTOR_NOISE.match(name)
        if not match:
            raise spice.SimulationError(f"noise vector {name} is of no known device")
        device = device_name(match.group("path"))
        part = match.group("part")
        power = np.real(values) ** 2
        if part is None:
            total[device] = total.get(device, 0) + power
        elif part == "1overf":
            flicker[device] = flicker.get(device, 0) + power
    if not total:
        raise spice.SimulationError("the noise run lists no device")
    return total, flicker


def flicker_corner(frequency, flicker, white):
    """Highest frequency at which the flicker power falls through the white power."""
    above = flicker > white
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not above[0] or falls.size == 0 or above[-1]:
        raise spice.SimulationError("flicker and white noise cross outside the sweep")
    index = falls[-1]
    ratio = np.log(flicker[index:index + 2] / white[index:index + 2])
    share = ratio[0] / (ratio[0] - ratio[1])
    log_f = np.log(frequency[index:index + 2])
    return float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))


def noise_figures(columns, resistance):
    frequency = columns["frequency"]
    if "onoise_spectrum" not in columns:
        raise spice.SimulationError("the noise run has no onoise_spectrum")
    output = np.real(columns["onoise_spectrum"]) ** 2
    total, flicker = noise_sources(columns)
    summed = sum(total.values())
    mismatch = np.max(np.abs(summed / output - 1))
    if mismatch > 0.01:
        raise spice.SimulationError(f"the devices' noise sums to the output's within {mismatch * 100:.1f}%, not 1%")
    flicker_sum = sum(flicker.values())
    white_sum = summed - flicker_sum
    at_1mhz = at_frequency(frequency, output, 1e6)
    shares = {device: float(at_frequency(frequency, power, 1e6) / at_1mhz) for device, power in total.items()}
    return {
        "ring_noise_v2_per_hz": float(at_1mhz),
        "ring_noise_a2_per_hz": float(at_1mhz / resistance ** 2),
        "flicker_corner_hz": flicker_corner(frequency, flicker_sum, white_sum),
        "shares": dict(sorted(shares.items(), key=lambda item: -item[1])),
    }


def check_lock(lock):
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise spice.SimulationError(f"the lock point has no {', '.join(missing)}")
    values = {key: float(lock[key]) for key in LOCK_KEYS}
    bad = [key for key, value in values.items() if not np.isfinite(value)]
    bad += [key for key in ("vdd_v", "ring_supply_v", "ring_current_a", "ring_resistance_ohm") if values[key] <= 0]
    if values["ring_capacitance_f"] < 0:
        bad.append("ring_capacitance_f")
    if int(values["band"]) != values["band"] or not 0 <= values["band"] <= 15:
        bad.append("band")
    if bad:
        raise spice.SimulationError(f"the lock point's {', '.join(sorted(set(bad)))} is not usable")
    values["band"] = int(values["band"])
    return values


def small_signal(header, netlist, folder, lock, noise=False):
    """Supply transfer, mirror loop and, with noise, the ring current noise at a lock point of the oscillator.

    lock holds vctrl_v, band, vdd_v, ring_supply_v, ring_current_a, ring_resistance_ohm (incremental) and
    ring_capacitance_f, as the bench measured them in transient. The ring current noise is the noise of
    the ring supply over the ring's incremental resistance squared, so that it goes with df/dI at constant
    ring resistance. Shares are each device's part of that noise at 1 MHz.
    """
    lock = check_lock(lock)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_smallsignal_cell.spice").write_text(cell_copy(Path(netlist).read_text(), lock))

    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = body.replace('.include "vco_smallsignal_cell.spice"', f'.include "{folder.resolve() / "vco_smallsignal_cell.spice"}"')
    body, count = re.subn(r"(?m)^\.param supply=.*$", f".param supply={lock['vdd_v']:.6g} vc={lock['vctrl_v']:.6g} band={lock['band']}", body)
    body, count_noise = re.subn(r"(?m)^set noise = .*$", f"set noise = {1 if noise else 0}", body)
    if count != 1 or count_noise != 1:
        raise spice.SimulationError(f"{DECK.name} has no .param supply line or no set noise line")
    for stale in ("operating.txt", "supply.txt", "loop_voltage.txt", "loop_current.txt", "noise.txt"):
        (folder / stale).unlink(missing_ok=True)
    spice.run(spice.preamble(title.lstrip("* "), header, netlist, top=False) + body, folder, "vco_smallsignal")

    operating = read_columns(folder / "operating.txt")
    ring_supply = float(np.real(operating["v(xdut.vring)"][0]))
    if abs(ring_supply - lock["ring_supply_v"]) > SUPPLY_MATCH_V:
        raise spice.SimulationError(
            f"the copy's ring supply sits at {ring_supply:.3f} V against {lock['ring_supply_v']:.3f} V at the lock point")

    supply = read_columns(folder / "supply.txt")
    transfer = supply["v(xdut.vring)"]
    voltage = read_columns(folder / "loop_voltage.txt")
    current = read_columns(folder / "loop_current.txt")
    if voltage["frequency"].shape != current["frequency"].shape or np.any(voltage["frequency"] != current["frequency"]):
        raise spice.SimulationError("the two injection runs have different frequencies")
    gain = loop_gain(voltage["v(xdut.gate_drive)"], voltage["v(xdut.gate_load)"], current["i(v.xdut.vinject)"])
    crossing, margin = unity_crossing(voltage["frequency"], gain)
    result = {
        "supply_gain_1mhz": float(abs(at_frequency(supply["frequency"], transfer, 1e6))),
        "supply_gain_low": float(abs(at_frequency(supply["frequency"], transfer, 1e3))),
        "mirror_ugf_mhz": float(crossing / 1e6),
        "mirror_pm_deg": float(margin),
        "op_ring_supply_v": ring_supply,
    }
    if noise:
        result.update(noise_figures(read_columns(folder / "noise.txt"), lock["ring_resistance_ohm"]))
    return result
