#!/usr/bin/env python3
"""Power-down of a running ring: the oscillator and the output buffer together, pd raised at many phases."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from osscpclk.measure import MeasureError, crossings  # noqa: E402
from osscpclk.spice import SimulationError, corner, preamble, run, subcircuits, supply_voltage  # noqa: E402
from osscpclk.spice import table, temperature as spice_temperature  # noqa: E402
from outbuf import pulses, pwl, runts  # noqa: E402

CELLS = ("vco", "biasgen", "divider", "outbuf")
PRESET = 0.85
REF_PERIOD = 40e-9
EDGE = 60e-12

# Band nearest 600 MHz at the preset, from the oscillator bench at each process and temperature end.
LOCK_BAND = {("tt", -40): 5, ("tt", 125): 5, ("ss", -40): 3, ("ss", 125): 2, ("ff", -40): 9, ("ff", 125): 9}
LOCK_WINDOW = (500e6, 720e6)
# Band 0 at the preset, for spreading its power-down moments over one period.
TOP_HZ = {("tt", -40): 946e6, ("tt", 125): 885e6, ("ss", -40): 798e6, ("ss", 125): 735e6,
          ("ff", -40): 1148e6, ("ff", 125): 1074e6}

# Moments of pd per band, each a fraction of a period later after a rising edge of outb than the one before.
LOCK_EVENTS = 7
TOP_EVENTS = 3
SPREAD = 1.0
# Longest allowed gap between the measured phases of the lock-band moments, as a share of the period.
PHASE_GAP = 0.2

FIRST_RELEASE = 0.5e-9
# The output buffer takes the VCO 10 to 18 ns after the first release.
FIRST_LOW = 30e-9
# After a short pd the ring restarts within 2 ns and the output buffer passes it again 5 to 8 ns after the release.
LOW = {"lock": 10e-9, "top": 11e-9}
HIGH = 4.5e-9
# The last pd is held long enough for the delayed clears of both cells, 10 to 18 ns in the output buffer.
LAST_HIGH = 20e-9
STEP = 40e-12
# A window opened at a given time waits up to this many nominal periods for the rising edge of outb.
WAIT = 1.3


def clear_of_reference(window, span):
    """Earliest window at or after the given one whose pd pulse holds no falling ref edge.

    Two falling ref edges in pd pulses in a row hand the output buffer to the reference, which the bench avoids.
    """
    first = FIRST_RELEASE + 1e-9 + EDGE / 2
    while True:
        index = np.floor((window - 0.5e-9 - first) / REF_PERIOD) + 1
        fall = first + index * REF_PERIOD
        if fall > window + span + 0.5e-9:
            return window
        window = fall + 0.5e-9


def schedule(lock_hz, top_hz):
    """Band, window opening, delay after the next rising edge of outb, and width of each pd pulse."""
    events = []
    window = FIRST_RELEASE + FIRST_LOW
    for band, count, hertz in (("lock", LOCK_EVENTS, lock_hz), ("top", TOP_EVENTS, top_hz)):
        for index in range(count):
            delay = SPREAD * index / count / hertz
            width = LAST_HIGH if band == "top" and index == count - 1 else HIGH
            window = clear_of_reference(window, WAIT / hertz + delay + width)
            events.append((band, window, delay, width))
            window += WAIT / hertz + delay + width + LOW[band]
    return events


def band_points(events, lock_band, lock_hz, vdd):
    """Band code sources: the lock band from the start, band 0 from the middle of the last lock-band pulse."""
    last_lock = max(index for index, event in enumerate(events) if event[0] == "lock")
    _, window, delay, width = events[last_lock]
    change = window + WAIT / lock_hz + delay + width / 2
    sources = []
    for bit in range(4):
        before = (lock_band >> bit) & 1
        points = [(0.0, before * vdd), (change, before * vdd), (change + EDGE, 0.0)]
        sources.append(pwl(points))
    return sources


def trigger(events, lock_hz, top_hz, vdd):
    """pd source: each pulse starts a set delay after the first rising edge of outb in its window.

    An event-driven flip-flop on outb samples the windows, one one-shot gives the delay and a second one the width,
    so the phase of each pd moment to the ring does not hang on how the ring restarted after the last one.
    """
    windows, steps = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, (band, window, _, _) in enumerate(events):
        close = window + WAIT / (lock_hz if band == "lock" else top_hz)
        windows += [(window, 0.0), (window + EDGE, vdd), (close, vdd), (close + EDGE, 0.0)]
        steps += [(window - 1e-9, max(index - 1, 0)), (window - 1e-9 + EDGE, index)]
    levels = " ".join(str(index) for index in range(len(events)))
    delays = " ".join(f"{max(event[2], 5e-12):.6e}" for event in events)
    widths = " ".join(f"{event[3]:.6e}" for event in events)
    return "\n".join([
        f"vpd_start pd_start 0 pwl(0 {vdd} {FIRST_RELEASE:.6e} {vdd} {FIRST_RELEASE + EDGE:.6e} 0)",
        f"vwindow window 0 {pwl(windows)}",
        f"vstep step 0 {pwl(steps)}",
        "atrigger_inputs [outb window] [outb_event window_event] trigger_adc",
        f".model trigger_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        "atrigger_flop window_event outb_event null null armed_event null trigger_flop",
        ".model trigger_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12 ic=0)",
        "atrigger_dac [armed_event] [armed] trigger_dac",
        f".model trigger_dac dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=20e-12 t_fall=20e-12)",
        "adelay armed step 0 delayed delay_shot",
        f".model delay_shot oneshot(cntl_array=[{levels}] pw_array=[{delays}] clk_trig={vdd / 2:.4g} "
        f"pos_edge_trig=true out_low=0 out_high={vdd:.4g} rise_time=1e-12 fall_time=1e-12 rise_delay=1e-12 "
        "fall_delay=1e-12 retrig=false)",
        "awidth delayed step 0 shot width_shot",
        f".model width_shot oneshot(cntl_array=[{levels}] pw_array=[{widths}] clk_trig={vdd / 2:.4g} "
        f"pos_edge_trig=false out_low=0 out_high={vdd:.4g} rise_time={EDGE} fall_time={EDGE} rise_delay=1e-12 "
        "fall_delay=1e-12 retrig=false)",
        "bpd pd_source 0 v = max(v(pd_start), v(shot))",
    ])


def deck(title, header, netlist, events, lock_band, lock_hz, top_hz, vdd, stop):
    bands = band_points(events, lock_band, lock_hz, vdd)
    ref = f"pulse({{vdd}} 0 {FIRST_RELEASE + 1e-9} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE} {REF_PERIOD})"
    return preamble(title, header, netlist, top=False) + f"""
vvco vdd_vco 0 {{vdd}}
vbench vbench 0 {{vdd}}

* control voltage at the preset, codes, select and pd through kit buffers
vvctrl vctrl 0 {PRESET}
vband3 band3_source 0 {bands[3]}
vband2 band2_source 0 {bands[2]}
vband1 band1_source 0 {bands[1]}
vband0 band0_source 0 {bands[0]}
xband3 band3_source 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_1
xband2 band2_source 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_1
xband1 band1_source 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_1
xband0 band0_source 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_1
vratio3 ratio3 0 0
vratio2 ratio2 0 0
vratio1 ratio1 0 {{vdd}}
vratio0 ratio0 0 0
vsel sel_source 0 {{vdd}}
xsel sel_source 0 0 vbench vbench sel_vco sky130_fd_sc_hd__buf_1
vref ref_source 0 {ref}
xref ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_1
{trigger(events, lock_hz, top_hz, vdd)}
xpd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1

* bias generator kept on, so that every restart sees the running bias
xbias 0 ibn_cp ibp_opamp ibn ibn_cmp vref vbench 0 biasgen
xpump_bias ibn_cp ibn_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopamp_bias ibp_opamp ibp_opamp vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_bias ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vctrl band3 band2 band1 band0 pd ibn out outb vdd_vco 0 vco

* next stages: the divider at N = 24 into the PFD input, and the output buffer into 500 fF
xdivider out ratio3 ratio2 ratio1 ratio0 div vbench 0 divider
xpfd_input div 0 0 vbench vbench div_load sky130_fd_sc_hd__inv_1
xoutbuf outb ref sel_vco pd clk_out vbench 0 outbuf
cclk_out clk_out 0 500f

* wires between blocks
cw_out out 0 15f
cw_outb outb 0 20f
cw_ibn ibn 0 10f
cw_vctrl vctrl 0 30f
cw_div div 0 15f

.option method=trap
.tran {STEP} {stop:.6e} 0 {STEP}
.control
run
wrdata powerdown.dat v(clk_out) v(outb) v(pd)
.endc
.end
"""


def measure_events(time, clk_out, outb, pd, vdd, events):
    """Phase of each pd rise to the ring, and the runts at clk_out around it."""
    rises = crossings(time, pd, vdd / 2, +1)
    falls = crossings(time, pd, vdd / 2, -1)
    if rises.size != len(events) or falls.size < len(events):
        raise MeasureError(f"pd rose {rises.size} and fell {falls.size} times, {len(events)} pulses driven")
    ring_rises = crossings(time, outb, vdd / 2, +1)
    results = []
    for index, (event, rise) in enumerate(zip(events, rises)):
        band = event[0]
        start = falls[index]
        before = ring_rises[(ring_rises > start) & (ring_rises < rise)]
        if before.size < 6:
            raise MeasureError(f"the ring made {before.size} cycles before pd rose at {rise * 1e9:.4g} ns")
        # A restart at ss and 125 C still speeds up by about 3% a cycle after five cycles, so the last period serves.
        period = float(before[-1] - before[-2])
        if np.ptp(np.diff(before[-4:])) > 0.1 * period:
            raise MeasureError(f"the ring had not settled before pd rose at {rise * 1e9:.4g} ns")
        phase = (rise - before[-1]) / period
        recent = (time > rise - 4 * period) & (time < rise)
        shown = crossings(time[recent], clk_out[recent], vdd / 2, +1)
        if shown.size < 3:
            raise MeasureError(f"clk_out did not carry the ring before pd rose at {rise * 1e9:.4g} ns")
        end = falls[index + 1] if index + 1 < falls.size else time[-1]
        window = (time >= rise - 3 * period) & (time <= end)
        count = runts(time[window], clk_out[window], vdd, rise - 2 * period, 0.4 * period)
        widths = [last - first for first, last, _ in pulses(time[window], clk_out[window], vdd)
                  if first >= rise - 2 * period]
        if not widths:
            raise MeasureError(f"clk_out made no pulse after pd rose at {rise * 1e9:.4g} ns")
        results.append((band, period, phase, count, min(widths) / period))
    return results


def largest_gap(phases):
    """Largest gap between phases on the unit circle."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size == 0:
        raise MeasureError("no phases")
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 1.0]]))))


def main():
    header, netlist, folder = corner()
    vdd = supply_voltage(header)
    temperature = spice_temperature(header)
    process = os.environ.get("SIGNOFF_PROCESS", "")
    key = (process, temperature)
    if key not in LOCK_BAND:
        raise SimulationError(f"no lock band for process '{process}' at {temperature:g} C")
    missing = [cell for cell in CELLS if cell not in subcircuits(Path(netlist).read_text())]
    if missing:
        raise SimulationError(f"the bench's netlist has no {', '.join(missing)}")

    events = schedule(600e6, TOP_HZ[key])
    _, window, delay, width = events[-1]
    stop = window + WAIT / TOP_HZ[key] + delay + width + 2e-9
    text = deck("power-down of the running ring into the output buffer", header, netlist, events,
                LOCK_BAND[key], 600e6, TOP_HZ[key], vdd, stop)
    run(text, folder, "powerdown")
    data = table(folder / "powerdown.dat", ["clk_out", "outb", "pd"])
    results = measure_events(data["time"], data["clk_out"], data["outb"], data["pd"], vdd, events)

    for band, period, phase, count, narrowest in results:
        print(f"# {band} band, {1e-6 / period:.1f} MHz, pd {phase:.3f} of a period after outb rose: "
              f"{count} runts, narrowest pulse {narrowest * 100:.1f}% of the period")
    lock = [result for result in results if result[0] == "lock"]
    lock_hz = 1 / np.mean([result[1] for result in lock])
    if not LOCK_WINDOW[0] <= lock_hz <= LOCK_WINDOW[1]:
        raise MeasureError(f"band {LOCK_BAND[key]} ran at {lock_hz / 1e6:.1f} MHz, not near 600 MHz")
    gap = largest_gap([result[2] for result in lock])
    if gap > PHASE_GAP:
        raise MeasureError(f"the pd moments left a gap of {gap:.2f} of a period on the lock band")
    print(f"pd_ring_runts = {sum(result[3] for result in results)}")
    print(f"pd_ring_lock_mhz = {lock_hz / 1e6:.4g}")
    print(f"pd_ring_top_mhz = {1e-6 / np.mean([result[1] for result in results if result[0] == 'top']):.4g}")
    print(f"pd_ring_phase_gap = {gap:.3f}")
    print(f"pd_ring_narrowest_pct = {min(result[4] for result in results) * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"powerdown bench: {error}", file=sys.stderr)
        sys.exit(1)
