#!/usr/bin/env python3
"""Closed loop at N = 24 from preset codes, in the two runs of the specification or as one whole transistor run.

OSSCPCLK_LOOP=whole selects the one whole run, which takes about 45 minutes a corner (make loop-whole).
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from osscpclk import measure, spice  # noqa: E402

REFERENCE_HZ = 25e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 8                      # N = 24
DIVIDE = 16 + RATIO
TRIM = 3                       # 17.5 uA
TARGET_HZ = REFERENCE_HZ * DIVIDE
PRESET_V = 0.85
CURVE_V = [0.4, 0.625, 0.85, 1.075, 1.3]
START_ERROR = 5e-9             # divider late at the first compared edge
CHECK_ERROR = 1e-9             # divider late at the start of the transistor check, as far as the probe places it
SETTLE = 3e-6
WINDOW = 10                    # reference cycles judged at the end
STEP = 50e-12                  # largest step, 33 a VCO cycle

# inner nets the initial conditions reach
FILTER_C1_NODE = "nc1"
RING_IC = {"ring1": 0.0, "ring1b": 1.0}


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_drivers(codes):
    """DC code levels through kit buffers, as the controller's flip-flops would drive them."""
    lines = []
    for name, level in codes.items():
        lines.append(f"v{name}_src {name}_src 0 {{{level}*vdd}}")
        lines.append(f"x{name}_buf {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def reference_source(delay):
    return f"""* reference through a 50 ohm source and the SoC's clock buffer
vref_src ref_src 0 pulse(0 {{vdd}} {delay} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rref_src ref_src ref_in 50
xref_buf ref_in 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4"""


def enable_source(at):
    return f"""ven_src pfd_en_src 0 pwl(0 0 {at} 0 {at + 100e-12} {{vdd}})
xen_buf pfd_en_src 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_1"""


def oscillator(header, netlist, folder, name, points):
    """Frequency of the oscillator, fed by the bias generator and loaded by the divider as in the loop, at each (band, vctrl)."""
    codes = {"band3": "b3", "band2": "b2", "band1": "b1", "band0": "b0", "bias_pd": 0}
    codes |= {f"ratio{bit}": level for bit, level in zip((3, 2, 1, 0), bits(RATIO, 4))}
    deck = spice.preamble(f"osscpclk oscillator points for the loop bench ({name})", header, netlist, top=False)
    deck += f"""
.param vtune={PRESET_V} b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
vtune vctrl 0 {{vtune}}
{code_drivers(codes)}
vpd pd_src 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0)
xpd_buf pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

xbias bias_pd ibn_cp ibp_opamp ibn ibn_cmp vref vdd 0 biasgen
xvco vctrl band3 band2 band1 band0 pd ibn out outb vdd 0 vco
xdivider out ratio3 ratio2 ratio1 ratio0 div vdd 0 divider

* the other blocks' bias diodes, and the output buffer's input as a kit inverter
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_outb outb 0 0 vdd vdd outb_load sky130_fd_sc_hd__inv_2
xload_div div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_1
cw_out out 0 15f
cw_outb outb 0 20f
.options method=trap klu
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
        edges = measure.crossings(data["time"][keep], data["out"][keep], 0.5 * spice.supply_voltage(header))
        frequencies.append(measure.frequency(edges))
    return np.array(frequencies)


def settling_deck(header, netlist, volts, hertz, vctrl, stop):
    """Transistor bias, PFD, pump, filter and window around an oscillator and divider fitted to the oscillator bench."""
    table = ", ".join(f"{level:.4f}, {frequency:.6e}" for level, frequency in zip(volts, hertz))
    enable = 60e-9
    first = enable + 10e-9
    # divider phase in cycles, so that its first edge after the enable lags the reference by the start error
    phase = 0.25 - (first + START_ERROR) * TARGET_HZ / DIVIDE
    codes = {f"trim{bit}": level for bit, level in zip((2, 1, 0), bits(TRIM, 3))} | {"cal": 0, "pd": 0}
    deck = spice.preamble("osscpclk loop settling run, fitted oscillator and divider", header, netlist, top=False)
    deck += f"""
vdut vdut 0 {{vdd}}
vbench vbench 0 {{vdd}}

{reference_source(first % PERIOD - 150e-12)}

{code_drivers(codes)}
{enable_source(enable)}

xbias pd ibn_cp ibp_opamp ibn_vco ibn_cmp vref vdut 0 biasgen
xpfd ref div pfd_en up upb dn dnb pherr vdut 0 pfd
xpump up upb dn dnb trim2 trim1 trim0 ibn_cp ibp_opamp vctrl vdut 0 chargepump
xfilter vctrl cal vref vdut 0 loopfilter
xwindow vctrl pd ibn_cmp vref vlo vhi vdut 0 window
cw_up up 0 10f
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_vctrl vctrl 0 30f
cw_div div 0 15f
cw_ref ref 0 20f
cw_vref vref 0 15f

* oscillator and divider fitted to this corner's oscillator bench: phase in divider cycles
* The oscillator's bias diode stands in for its share of ibn_vco, and 0.1 pF for its V-to-I gate.
xvco_bias ibn_vco ibn_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvco_gate vctrl 0 0.1p
bvco 0 phase i = pwl(v(vctrl), {table}) / {DIVIDE}
cphase phase 0 1
bdivider divider_raw 0 v = {{vdd}} * (0.5 + 0.5 * tanh(50 * sin(2 * pi * (v(phase) - 0.25))))
xdivider_buf divider_raw 0 0 vbench vbench div sky130_fd_sc_hd__buf_2

* loads: the controller's flip-flops
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

.ic v(vctrl)={vctrl:.4f} v(xfilter.{FILTER_C1_NODE})={vctrl:.4f} v(phase)={phase:.6f}
.options method=trap klu
.tran 100p {stop}
.control
save v(ref) v(div) v(vctrl) v(phase)
run
set wr_singlescale
wrdata settle.txt v(ref) v(div) v(vctrl) v(phase)
rusage all
quit
.endc
.end
"""
    return deck, enable


def whole_deck(header, netlist, band, vctrl, reference_delay, enable, stop, name):
    """Every block as transistors, from the top level."""
    codes = {f"band{bit}": level for bit, level in zip((3, 2, 1, 0), bits(band, 4))}
    codes |= {f"trim{bit}": level for bit, level in zip((2, 1, 0), bits(TRIM, 3))}
    codes |= {f"ratio{bit}": level for bit, level in zip((3, 2, 1, 0), bits(RATIO, 4))}
    codes |= {"cal": 0, "pd": 0, "sel_vco": 1}
    ring = " ".join(f"v(xdut.xvco.{node})={level}" for node, level in RING_IC.items())
    deck = spice.preamble(f"osscpclk whole transistor loop ({name})", header, netlist)
    deck += f"""
vdut vdut 0 {{vdd}}
vbench vbench 0 {{vdd}}

{reference_source(reference_delay)}

* controller outputs held at preset codes
{code_drivers(codes)}
{enable_source(enable)}

xdut ref band3 band2 band1 band0 trim2 trim1 trim0 ratio3 ratio2 ratio1 ratio0
+ cal pfd_en pd sel_vco clk_out div pherr vlo vhi vdut 0 osscpclk

* loads: the stated output load and the controller's flip-flops
cload clk_out 0 500f
xdiv_load div pherr vbench 0 0 vbench vbench div_q sky130_fd_sc_hd__dfrtp_1
xlo_load ref vlo vbench 0 0 vbench vbench lo_q sky130_fd_sc_hd__dfrtp_1
xhi_load ref vhi vbench 0 0 vbench vbench hi_q sky130_fd_sc_hd__dfrtp_1

.ic v(xdut.vctrl)={vctrl:.4f} v(xdut.xfilter.{FILTER_C1_NODE})={vctrl:.4f} {ring}
.options method=trap klu
.tran {STEP} {stop}
.control
save v(ref) v(div) v(clk_out) v(xdut.vco_out) v(xdut.vctrl) i(vdut)
run
set wr_singlescale
wrdata {name}.txt v(ref) v(div) v(clk_out) v(xdut.vco_out) v(xdut.vctrl) i(vdut)
rusage all
quit
.endc
.end
"""
    return deck


def whole_run(header, netlist, folder, band, vctrl, start_error, enable, length, name):
    """Whole transistor loop with the reference placed start_error ahead of the divider's first edge after the enable."""
    vdd = spice.supply_voltage(header)
    columns = ["ref", "div", "clk_out", "vco", "vctrl", "supply"]
    spice.run(whole_deck(header, netlist, band, vctrl, 0.0, enable, enable + 45e-9, f"{name}_probe"), folder, f"{name}_probe")
    probe = spice.table(folder / f"{name}_probe.txt", columns)
    divided = measure.crossings(probe["time"], probe["div"], vdd / 2)
    later = divided[divided > enable + start_error + 5e-9]
    if later.size == 0:
        raise spice.SimulationError("the divider gave no edge after the enable")
    lag = measure.crossings(probe["time"], probe["ref"], vdd / 2)[0]
    delay = (later[0] - start_error - lag) % PERIOD

    spice.run(whole_deck(header, netlist, band, vctrl, delay, enable, enable + length, name), folder, name)
    return spice.table(folder / f"{name}.txt", columns)


def cycles_after(wave, vdd, enable):
    reference = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["div"], vdd / 2)
    reference = reference[reference > enable]
    return reference, divided, measure.phase_errors(reference, divided)


def supply_power(wave, vdd, start):
    window = wave["time"] >= start
    charge = -np.trapezoid(wave["supply"][window], wave["time"][window])
    return charge / (wave["time"][-1] - start) * vdd


def main():
    header, netlist, folder = spice.corner()
    vdd = spice.supply_voltage(header)
    whole = os.environ.get("OSSCPCLK_LOOP", "") == "whole"

    # band search at the preset as the controller runs it: binary from the MSB, then the nearer of two neighbours
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if oscillator(header, netlist, folder, f"search{trial}", [(trial, PRESET_V)])[0] > TARGET_HZ:
            band = trial
    pair = [band, min(band + 1, 15)]
    preset = oscillator(header, netlist, folder, "nearest", [(code, PRESET_V) for code in pair])
    band = pair[int(np.argmin(np.abs(preset - TARGET_HZ)))]
    curve = oscillator(header, netlist, folder, "curve", [(band, volts) for volts in CURVE_V])
    if np.any(np.diff(curve) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl: {curve}")
    if not curve[0] < TARGET_HZ < curve[-1]:
        raise spice.SimulationError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz within 0.4 to 1.3 V")

    # two close points around the lock point, which the ten-cycle check starts from
    guess = float(np.interp(TARGET_HZ, curve, CURVE_V))
    close = [round(guess - 0.02, 4), round(guess + 0.02, 4)]
    near = oscillator(header, netlist, folder, "near", [(band, volts) for volts in close])
    volts, keep = np.unique(np.array(CURVE_V + close), return_index=True)
    hertz = np.concatenate([curve, near])[keep]
    if np.any(np.diff(hertz) <= 0):
        raise spice.SimulationError(f"band {band} does not rise with vctrl near the lock point: {hertz}")
    vctrl = float(np.interp(TARGET_HZ, hertz, volts))
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")

    if whole:
        # one run, every block as transistors, from a 5 ns error
        enable = 150e-9
        wave = whole_run(header, netlist, folder, band, vctrl, START_ERROR, enable, SETTLE, "whole")
        reference, divided, errors = cycles_after(wave, vdd, enable)
        output = measure.crossings(wave["time"], wave["clk_out"], vdd / 2)
        output = output[output >= reference[-WINDOW]]
        np.savetxt(folder / "loop_cycles.csv", np.column_stack([reference - enable, errors,
                   np.interp(reference, wave["time"], wave["vctrl"])]), delimiter=",",
                   header="time_s,phase_error_s,vctrl_v", comments="")
        print(f"start_error_ns = {errors[0] * 1e9:.3f}")
        print(f"lock_error_ps = {measure.lock_error(reference, divided, WINDOW) * 1e12:.2f}")
        print(f"freq_error_ppm = {abs(measure.frequency_error_ppm(output, TARGET_HZ)):.1f}")
        print(f"power_mw = {supply_power(wave, vdd, reference[-WINDOW]) * 1e3:.3f}")
        return

    # settling run: transistor loop around the fitted oscillator and divider
    deck, enable = settling_deck(header, netlist, volts, hertz, vctrl, 60e-9 + SETTLE)
    spice.run(deck, folder, "settle")
    wave = spice.table(folder / "settle.txt", ["ref", "div", "vctrl", "phase"])
    reference, divided, errors = cycles_after(wave, vdd, enable)
    window = divided[divided >= reference[-WINDOW] - PERIOD / 2]
    np.savetxt(folder / "loop_cycles.csv", np.column_stack([reference - enable, errors,
               np.interp(reference, wave["time"], wave["vctrl"])]), delimiter=",",
               header="time_s,phase_error_s,vctrl_v", comments="")
    settled_vctrl = float(np.interp(reference[-1], wave["time"], wave["vctrl"]))
    print(f"start_error_ns = {errors[0] * 1e9:.3f}")
    print(f"lock_error_ps = {measure.lock_error(reference, divided, WINDOW) * 1e12:.2f}")
    print(f"freq_error_ppm = {abs(measure.frequency_error_ppm(window, REFERENCE_HZ)):.1f}")
    print(f"settled_vctrl_v = {settled_vctrl:.4f}")

    # transistor check: ten reference cycles from the lock point, with the divider 1 ns late
    enable = 150e-9
    wave = whole_run(header, netlist, folder, band, vctrl, CHECK_ERROR, enable, (WINDOW + 0.5) * PERIOD, "check")
    reference, divided, errors = cycles_after(wave, vdd, enable)
    ring = measure.crossings(wave["time"], wave["vco"], vdd / 2)
    counts = [np.count_nonzero((ring >= early) & (ring < late)) for early, late in zip(divided[:-1], divided[1:])
              if early >= reference[0] - PERIOD / 2]
    if len(counts) < WINDOW - 1:
        raise spice.SimulationError(f"only {len(counts)} divider periods in the transistor check")

    # vctrl must move the way that cancels the first error (up for a late divider) once the charge has shared over C1 and C2
    step = np.interp(reference[0] + 30e-9, wave["time"], wave["vctrl"]) - np.interp(reference[0] - 2e-9, wave["time"], wave["vctrl"])
    print(f"check_start_error_ns = {errors[0] * 1e9:.3f}")
    print(f"check_end_error_ps = {errors[-1] * 1e12:.1f}")
    print(f"check_count_errors = {sum(count != DIVIDE for count in counts)}")
    print(f"check_vctrl_step_mv = {step * 1e3:.3f}")
    print(f"check_correction = {int(np.sign(step) == np.sign(errors[0]) != 0)}")
    print(f"power_mw = {supply_power(wave, vdd, reference[0]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
