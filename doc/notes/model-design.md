# Loop model

The loop model (`model/`) steps the PLL from edge to edge and takes every number it uses from block simulations that the model bench runs at the same corner. The controller runs in Icarus around it through cocotb, so lock time and the temperature ramps are judged with the real RTL and the analog blocks as measured.

## How it steps

Each reference period of 40 ns starts at a rising edge of ref. Inside a period the events are the ref edge, each rising edge of div and the end of the PFD's reset pulse. Between events the pump current is constant, so the filter (R in series with C1, C2 across) is updated in closed form: the total charge ramps with the current and the voltage across R settles with τ = R·C1·C2/(C1 + C2). The oscillator's phase is the integral of f(band, vctrl, T) over that vctrl trajectory (Simpson over 2 ns pieces), and div rises when the phase has counted N cycles since the last div edge. Long pump pulses are cut into 2 ns pieces, so that the current follows vctrl.

The PFD sets up at ref and dn at div, and clears both a reset pulse after the later of the two. The pump delivers its measured DC up and down currents while each side is on. At the end of each reset pulse it adds the switching charge that the DC currents miss: the measured net charge per in-phase cycle less (Iup − Idn) times the reset pulse. pherr is high for a period when a pulse that started in it stayed high longer than the window.

The oscillator's table covers −40, 27 and 125 °C and is interpolated linearly in temperature, so the ramps move it. The pump, PFD, filter and window are measured at the corner's own temperature only and stay there during a ramp.

Before the bias has settled the oscillator is stopped and the pump is off. Before the replica loop has settled the up current is scaled by the imbalance that the power-up run measured.

## What the bench measures

| run | deck | what it gives |
|---|---|---|
| bias, filter, window | `model_bias.sp` | vref (operating point), R, C1 and C2 from the filter's admittance at 1 kHz and 10 MHz, the window's rising thresholds from a slow vctrl ramp |
| pump DC | `model_pump.sp` | up and down currents at trims 0, 3 and 7 at 0.35, 0.85 and 1.35 V, replica loop at rest, biased by the bias generator |
| pump pulses | `model_pulse.sp` | net charge per cycle with ref and div in phase through the PFD, at the same trims and vctrl, and the in-phase reset pulse; the charge is restated for equal up and dn widths |
| lock window | `model_pulse.sp` | pherr at a ladder of phase errors from 1 to 4 ns either way, which gives the window |
| power-up | `model_pump.sp` | bias settling (vref and the oscillator's and window's currents within 2%) and the replica's settling (net current within 1% of the up current) from the start of a 1 µs supply ramp, with both pump sources on at trim 3 and cal high until the loop closes |
| preset scan | `model_vco.sp` | bands 0 to 12 at vref at −40 and 125 °C, and any other band the search could read |
| shape bands | `model_vco.sp` | the lowest and highest band any ratio can end on, at 0.4, 0.625, vref, 1.075 and 1.3 V and at −40, 27 and 125 °C, from which the other bands' curves are built |

The oscillator runs on the bias generator and drives the divider, as in the loop. The note on the bench's CPU time describes how its points are started, settled and checked, and how the other bands' curves are built from the two shape bands. Bands outside the searched set keep only their preset values, and the model raises if it is ever asked for anything else of them.

## Figures

| figure | meaning |
|---|---|
| `pm_min_deg` | least phase margin of the linear twin (`model/linear.py`) over every band any ratio can end on, at its lock point at each temperature, with the trim from the controller's table; `pm_band`, `pm_trim`, `pm_ratio` name the case |
| `lock_time_us` | reset released to the lock flag, longest over N = 16 to 28, at the corner's temperature, the analog powering up at reset |
| `ramp_lol_cycles` | reference cycles with lol high or the lock flag low, over ramps from −40 to 125 °C and from 125 to −40 °C in 1 ms at every ratio, each from the band chosen at its start |
| `ramp_vctrl_min_v`, `ramp_vctrl_max_v` | extremes of vctrl over those ramps |

## Results

Schematic, model bench through `signoff sim` on 2026-12-22 (tt at 05:20, ss at 05:24, ff at 05:29 UTC), with the trim table made from every corner of the oscillator bench.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| `pm_min_deg` | 50 or more | 50.75 (band 7, trim 7, N = 20) | 45.01 (band 7, trim 7, N = 16), missed | 54.00 (band 9, trim 7, N = 24) |
| `lock_time_us` | 40 or less | 24.00 | 24.64 | 23.72 |
| `ramp_lol_cycles` | 0 | 0 | 0 | 0 |
| `ramp_vctrl_min_v` | 0.4 or more | 0.732 | 0.665 | 0.683 |
| `ramp_vctrl_max_v` | 1.3 or less | 1.033 | 1.158 | 1.092 |

The margin misses at ss because the oscillator's gain at the lock point moves by about 2 times within one band over corner and temperature, so the one trim that a band gets leaves the loop gain between about 0.55 and 1.8 times nominal (see the note on the trim table).

With the filter resistor drawn ten times short (the fault `filter_resistor_short`, 3.64 kΩ measured) the least phase margin at tt falls to 7°.

## For the loop bench

`model.blocks.step_blocks(corner)` runs the subset that a step comparison needs (the pump at trim 3 with its in-phase charge and the reset pulse, the filter, vref, the window thresholds and the lock window, about 60 CPU-s at tt) and `model.blocks.step_parameters(...)` adds the loop bench's own oscillator fit to make a `Parameters`. `model.loop.step_response(...)` then gives the phase error at each reference edge after a phase step, started as the transistor settling run starts it. At tt, with a straight 270 MHz/V curve through 600 MHz at 0.85 V, a 5 ns step reads 4.89, 3.96, 2.99, 2.14 ns on the first four edges and settles to 41 ps, the offset that the measured switching charge leaves.
