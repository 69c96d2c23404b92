#!/usr/bin/env python3
"""Whole transistor loop at N = 24 from preset codes, vctrl near lock and a 5 ns starting phase error."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

REFERENCE_HZ = 25e6
RATIO = 8                      # N = 24
TRIM = 3                       # 17.5 uA
TARGET_HZ = REFERENCE_HZ * (16 + RATIO)
START_ERROR = 5e-9             # divider late at the first compared edge
ENABLE_AT = 150e-9             # PFD held off while the ring and divider start
SETTLE = 2.5e-6
STEP = 50e-12                  # largest step, 33 a VCO cycle
WINDOW = 10                    # reference cycles judged at the end
PRESET_V = 0.85


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_drivers(codes):
    """DC code levels through kit buffers, as the controller's flip-flops would drive them."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v{name}_src {name}_src 0 {{{level}*vdd}}")
        lines.append(f"x{name}_buf {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def oscillator(header, netlist, folder, name, points):
    """Frequency of the oscillator alone, loaded as in the loop, at each (band, vctrl) point."""
    deck = spice.preamble(f"osscpclk oscillator points for the loop bench ({name})", header, netlist, top=False)
    deck += f"""
.param vtune={PRESET_V} b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vtune vctrl 0 {{vtune}}
ivco vdd ibn 10u
{code_drivers({"band3": "b3", "band2": "b2", "band1": "b1", "band0": "b0"})}
vpd pd_src 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
xvco vctrl band3 band2 band1 band0 pd ibn out outb vdd 0 vco
xload_out out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_2
xload_outb outb 0 0 vdd vdd outb_load sky130_fd_sc_hd__inv_2
cw_out out 0 15f
cw_outb outb 0 20f
.options method=trap
.tran 10p 45n
.control
set wr_singlescale
"""
    for index, (band, volts) in enumerate(points):
        b3, b2, b1, b0 = bits(band, 4)
        deck += f"alterparam b3={b3}\nalterparam b2={b2}\nalterparam b1={b1}\nalterparam b0={b0}\n"
        deck += f"alterparam vtune={volts}\nreset\nrun\nwrdata {name}_{index}.txt v(out)\ndestroy all\n"
    deck += "quit\n.endc\n.end\n"
    spice.run(deck, folder, name)

    frequencies = []
    for index, _ in enumerate(points):
        data = spice.table(folder / f"{name}_{index}.txt", ["out"])
        keep = data["time"] > 20e-9
        edges = measure.crossings(data["time"][keep], data["out"][keep], 0.5 * float(os.environ["SIGNOFF_VDD"]))
        frequencies.append(measure.frequency(edges))
    return np.array(frequencies)


def loop_deck(header, netlist, band, vctrl, reference_delay, stop, name):
    codes = {f"band{bit}": level for bit, level in zip((3, 2, 1, 0), bits(band, 4))}
    codes |= {f"trim{bit}": level for bit, level in zip((2, 1, 0), bits(TRIM, 3))}
    codes |= {f"ratio{bit}": level for bit, level in zip((3, 2, 1, 0), bits(RATIO, 4))}
    codes |= {"cal": 0, "pd": 0, "sel_vco": 1}
    period = 1 / REFERENCE_HZ
    deck = spice.preamble(f"osscpclk whole loop, {name}", header, netlist)
    deck += f"""
vdut vdut 0 {{vdd}}
vbench vbench 0 {{vdd}}

* reference through a 50 ohm source and the SoC's clock buffer
vref_src ref_src 0 pulse(0 {{vdd}} {reference_delay} 100p 100p {period / 2 - 100e-12} {period})
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* controller outputs held at preset codes
{code_drivers(codes)}
ven_src pfd_en_src 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 100e-12} {{vdd}})
xen_buf pfd_en_src 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_1

xdut ref band3 band2 band1 band0 trim2 trim1 trim0 ratio3 ratio2 ratio1 ratio0
+ cal pfd_en pd sel_vco clk_out div pherr vlo vhi vdut 0 osscpclk

* loads: the stated output load and the controller's flip-flops
cload clk_out 0 500f
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

.ic v(xdut.vctrl)={vctrl:.4f} {filter_ic(vctrl)} {ring_ic()}
.options method=trap klu
.tran {STEP} {stop}
.control
save v(ref) v(div) v(clk_out) v(xdut.vctrl) i(vdut)
run
set wr_singlescale
wrdata {name}.txt v(ref) v(div) v(clk_out) v(xdut.vctrl) i(vdut)
rusage all
quit
.endc
.end
"""
    return deck


def filter_ic(vctrl):
    return f"v(xdut.xfilter.{FILTER_C1_NODE})={vctrl:.4f}"


def ring_ic():
    return " ".join(f"v(xdut.xvco.{node})={level}" for node, level in RING_IC.items())


# inner nets the initial conditions reach
FILTER_C1_NODE = "nc1"
RING_IC = {"ring1": 0.0, "ring1b": 1.0}


def main():
    header, netlist, folder = spice.corner()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band nearest the target at the preset, as the controller's search leaves it
    preset = oscillator(header, netlist, folder, "search", [(band, PRESET_V) for band in range(16)])
    band = int(np.argmin(np.abs(preset - TARGET_HZ)))

    # vctrl for the target on that band
    volts = [0.6, 0.85, 1.1]
    curve = oscillator(header, netlist, folder, "lockpoint", [(band, value) for value in volts])
    if np.any(np.diff(curve) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl: {curve}")
    vctrl = float(np.interp(TARGET_HZ, curve, volts))
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")

    # where the divider's edges fall before the PFD is enabled
    probe_stop = ENABLE_AT + 100e-9
    spice.run(loop_deck(header, netlist, band, vctrl, 0.0, probe_stop, "probe"), folder, "probe")
    probe = spice.table(folder / "probe.txt", ["ref", "div", "clk_out", "vctrl", "supply"])
    divided = measure.crossings(probe["time"], probe["div"], vdd / 2)
    later = divided[divided > ENABLE_AT + START_ERROR + 5e-9]
    if later.size == 0:
        raise spice.SimulationError("the divider gave no edge after the enable")
    reference_edge = later[0] - START_ERROR

    # source delay that puts the buffered reference edge there
    lag = measure.crossings(probe["time"], probe["ref"], vdd / 2)[0]
    delay = (reference_edge - lag) % (1 / REFERENCE_HZ)

    stop = ENABLE_AT + SETTLE
    spice.run(loop_deck(header, netlist, band, vctrl, delay, stop, "loop"), folder, "loop")
    wave = spice.table(folder / "loop.txt", ["ref", "div", "clk_out", "vctrl", "supply"])

    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["div"], vdd / 2)
    reference = reference[reference > ENABLE_AT]
    errors = measure.phase_errors(reference, divided)
    start = reference[-WINDOW]
    output = measure.crossings(wave["time"], wave["clk_out"], vdd / 2)
    output = output[output >= start]
    window = wave["time"] >= start
    power = -np.trapezoid(wave["supply"][window], wave["time"][window]) / (wave["time"][-1] - start) * vdd

    np.savetxt(folder / "loop_cycles.csv", np.column_stack([reference - ENABLE_AT, errors,
               np.interp(reference, wave["time"], wave["vctrl"])]), delimiter=",",
               header="time_s,phase_error_s,vctrl_v", comments="")

    print(f"start_error_ns = {errors[0] * 1e9:.3f}")
    print(f"lock_error_ps = {measure.lock_error(reference, divided, WINDOW) * 1e12:.2f}")
    print(f"freq_error_ppm = {abs(measure.frequency_error_ppm(output, TARGET_HZ)):.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_final_v = {wave['vctrl'][-1]:.4f}")


if __name__ == "__main__":
    main()
