# Loop model

The loop model (`model/`) steps the PLL from edge to edge and takes every number it uses from block simulations that the model bench runs at the same corner. The controller runs in Icarus around it through cocotb, so lock time and the temperature ramps are judged with the real RTL and the analog blocks as measured.

## How it steps

Each reference period of 40 ns starts at a rising edge of ref. Inside a period the events are the ref edge, each rising edge of div and the end of the PFD's reset pulse. Between events the pump current is constant, so the filter (R in series with C1, C2 across) is updated in closed form: the total charge ramps with the current and the voltage across R settles with τ = R·C1·C2/(C1 + C2). The oscillator's phase is the integral of f(band, vctrl, T) over that vctrl trajectory (Simpson over 2 ns pieces), and div rises when the phase has counted N cycles since the last div edge. Long pump pulses are cut into 2 ns pieces, so that the current follows vctrl.

The PFD sets up at ref and dn at div, and clears both a reset pulse after the later of the two. The pump delivers its measured DC up and down currents while each side is on. At the end of each reset pulse it adds the switching charge that the DC currents miss: the measured net charge per in-phase cycle less (Iup − Idn) times the reset pulse. pherr is high for a period when a pulse that started in it stayed high longer than the window.

The oscillator's table covers −40, 27 and 125 °C and is interpolated linearly in temperature, so the ramps move it. The pump, PFD, filter and window are measured at the corner's own temperature only and stay there during a ramp.

Before the bias has settled the oscillator is stopped and the pump is off. Before the replica loop has settled the up current is scaled by the imbalance that the power-up run measured. The divider's count at power-up is a parameter of each run (`divider_count`, 0 to 16 oscillator cycles), so the phase of div against ref at reset can be varied.

## What the bench measures

| run | deck | what it gives |
|---|---|---|
| bias, filter, window | `model_bias.sp` | vref (operating point), R, C1 and C2 of the filter cell from its admittance at 1 kHz and 10 MHz, the window's rising thresholds from a slow vctrl ramp, and the window's input capacitance at 0.85 V and 10 MHz |
| pump DC | `model_pump.sp` | up and down currents at trims 0, 3 and 7 at 0.35, 0.85 and 1.35 V, replica loop at rest, biased by the bias generator, and the output's capacitance at 0.85 V and 10 MHz with both sides off at trim 3 |
| pump pulses | `model_pulse.sp` | net charge per cycle with ref and div in phase through the PFD, at the same trims and vctrl, and the in-phase reset pulse; the charge is restated for equal up and dn widths |
| lock window | `model_pulse.sp` | pherr at a ladder of phase errors from 1.25 to 3.5 ns either way, which gives the window, and the turn-on of each pump side (switch edge to half its DC current) on the pulses where that side is on alone |
| power-up | `model_pump.sp` | bias settling (vref and the oscillator's and window's currents within 2%) and the replica's settling (net current within 1% of the up current) from the start of a 1 µs supply ramp, with both pump sources on at trim 3 and cal high until the loop closes |
| divider | `model_divider.sp` | the delay from an input edge to div at N = 24, driven at 300 MHz by a kit buffer and loaded by two kit flip-flops |
| preset scan | `model_vco.sp` | bands 0 to 12 at vref at −40 and 125 °C, and any other band the search could read |
| shape bands | `model_vco.sp` | the lowest and highest band any ratio can end on, at 0.4, 0.625, vref, 1.075 and 1.3 V and at −40, 27 and 125 °C, from which the other bands' curves are built; the process at the corner's own temperature first measures the oscillator's input capacitance on vctrl at vref and 10 MHz |

The oscillator runs on the bias generator and drives the divider, as in the loop. The note on the bench's CPU time describes how its points are started, settled and checked, and how the other bands' curves are built from the two shape bands. Bands outside the searched set keep only their preset values, and the model raises if it is ever asked for anything else of them.

## C2 of the whole vctrl node

The filter's C2 acts with everything else on vctrl, so the model's C2 is the whole node's. The bench reads the cells on vctrl and the wire estimates on it from the subcircuit `osscpclk` in `cells/osscpclk.spice`, and adds each cell's measured capacitance to the filter cell's own C2. It fails if the top level puts a cell on vctrl that it does not measure, or holds an element there that is neither a cell nor a capacitor. Each capacitance is the imaginary part of the node's admittance at 10 MHz over ω. At that frequency the pump's off-state output, the V-to-I gate and the window's inputs behave as plain capacitors, and the filter's R-C1 branch adds 0.6 µS of the 68 µS that the whole node shows, so the filter solve separates C2 cleanly.

To check the sum we ran the whole top level once by hand at tt (schematic with the extracted pump, `osscpclk` with every block and the loop check's drivers and loads, cal and pfd_en low, vctrl forced to 0.85 V by a source with an ac drive, bench folder of `build/work/model-tt` as inputs). The node read 68.57 µS at 10 MHz, which after the filter's own R-C1 branch is 1.0816 pF, against 1.0817 pF from the sum of the parts below. That run cost 35 CPU-s, nearly all in expanding the whole top level, against about 4 CPU-s for the three small ac runs that the bench adds to decks it already runs, so the bench keeps the sum.

The table gives the parts with the filter's C2 MIM at 19.5 × 19.5 µm (`build/work/model-model-CORNER`, 2026-12-23), when the hand run was made. The MIM is now 18.4 × 18.4 µm, and the CI run of commit 0a15555 measured the filter cell's C2 at 0.717, 0.805 and 0.633 pF and the whole node at 0.998, 1.090 and 0.910 pF at tt, ss and ff (`doc/notes/model-whole-node-c2.md`).

| part on vctrl (pF) | tt | ss | ff |
|---|---|---|---|
| filter cell's C2 (`c2_filter_pf`) | 0.801 | 0.899 | 0.708 |
| pump output, both sides off | 0.209 | 0.213 | 0.205 |
| oscillator (V-to-I gate) | 0.022 | 0.021 | 0.022 |
| window inputs | 0.020 | 0.021 | 0.020 |
| top-level wire estimate | 0.030 | 0.030 | 0.030 |
| whole node (`c2_pf`) | 1.082 | 1.184 | 0.984 |

The V-to-I gate reads about 22 fF rather than the 0.1 pF that the planning figure assumed, because its source follows the gate through the degeneration resistor, which bootstraps most of Cgs. The pump's output is the largest addition: the drains of the up sources and down sinks sit on vctrl, with about 151 fF of extracted wiring.

## Phase margin, bound and sampled

`pm_min_deg` is the least phase margin of the linear twin (`model/linear.py`) over every band that any ratio can end on, at its lock point at each temperature, with the trim from the controller's table. The twin is the continuous loop Icp·Kvco·Z(s)/(N·s) with the PFD's half-period delay e^(−sT/2), which is a bound: it puts every cycle's charge half a period late.

`pm_sampled_min_deg` is the margin of the sampled loop over the same bands, ratios and temperatures. Each reference edge puts a charge Icp times the phase error into the filter, and the divider's edge time is read at the next edges. With Z(s)/s split into partial fractions, (1/s² + b/s − b/(s + 1/τ))/(C1 + C2) with b = R·C1 − τ, the z-transform of the divider's timing response is closed in form, and we take the margin of that gain on the unit circle. The charge is placed after an explicit delay, the sum of the reset pulse, the slower pump side's turn-on and the divider's delay (`loop_delay_ns`). The turn-on is read on the lock window's run, whose steps reach 1 ns between edges. At tt it reads 0.363 ns, close to the 361 ps that the pump bench gives for the slower side, and an error of 0.2 ns in it would move the sampled margin by under 0.1°. For a small error the net charge flows at the start of the pulse pair, so putting it at the end errs towards a lower figure. At tt that delay is 4.25 ns and costs under a degree, because the next edge still sees most of the charge's step on C2, while a whole period of delay costs exactly 360°·fc·T.

The sampled gain was checked against the sum of the continuous gain over its aliases, and its step response against the edge-by-edge model (`tests/test_model.py`). For a 1 ns step either way at nominal gain the two agree edge by edge within 0.4% of the step. A 5 ns step differs by 1.8% in the first edges, because the ring speeds up within the long up pulse before div arrives. With an early div the model's first error repeats once, since the dn pulse that began before the first edge carries no charge there, so that comparison is shifted by one edge. At the nominal design (R = 33 kΩ, C1 = 24 pF, C2 = 1 pF, 17.5 µA, 270 MHz/V, N = 24) the bound gives 60.2°, the sampled loop 66.0° with no delay and 65.2° with 4 ns, and the continuous loop with no delay 67.4°.

## Lock time

Lock time is taken from power-up at reset to the lock flag, with a fresh model and controller for each run. Every ratio from 16 to 28 is run at −40 °C, at 125 °C and at the corner's own temperature, each from three phases of div at reset (divider counts drawn from a fixed seed), so a tt run makes 117 lock runs and ss and ff make 78. The first run at each end temperature goes on into its ramp. A run that does not lock within 2,500 cycles counts as 100 µs, and the bench prints each such run. Calibration with the loop open runs as one div clock between code changes (`open_batch` of `tb/closure.py`), which is why the lock runs at every phase cost less than the single phase did before.

## Figures

| figure | meaning |
|---|---|
| `pm_min_deg` | least margin of the linear twin with the half-period delay, as above; `pm_band`, `pm_trim`, `pm_ratio` and `pm_temp_c` name the case |
| `pm_sampled_min_deg` | least margin of the sampled loop with the explicit delays; `pm_sampled_band`, `pm_sampled_ratio` and `pm_sampled_temp_c` name the case |
| `loop_delay_ns` | reset pulse plus `pump_turn_on_ns` plus `divider_delay_ns` |
| `c2_pf`, `c2_filter_pf` | C2 of the whole vctrl node and of the filter cell alone, with each other part printed as `c2_CELL_pf` and `c2_wires_pf` |
| `lock_time_us` | reset released to the lock flag, longest over the lock runs; `lock_ratio` and `lock_temp_c` name the case, `lock_runs` and `lock_failed_runs` count them |
| `ramp_lol_cycles` | reference cycles with lol high or the lock flag low, over ramps from −40 to 125 °C and from 125 to −40 °C in 1 ms at every ratio, each from the band chosen at its start |
| `ramp_vctrl_min_v`, `ramp_vctrl_max_v` | extremes of vctrl over those ramps |

## Results

Schematic with the extracted pump, from the clean-clone CI run of commit 0a15555 on 2026-12-23 (`bash .ci/run`), with the filter's C2 MIM sized for a 1.0 pF node at tt and the trim table made from the model bench's parameters of that circuit (`doc/notes/controller-trim-table.md`).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| `pm_min_deg` | 50 or more | 51.75 (band 9, trim 5, N = 17, −40 °C) | 51.43 (band 0, trim 3, N = 28, −40 °C) | 50.38 (band 9, trim 5, N = 24, 125 °C) |
| `pm_sampled_min_deg` | printed | 60.26 (band 9, N = 17, −40 °C) | 58.97 (band 0, N = 28, −40 °C) | 52.63 (band 9, N = 24, 125 °C) |
| `loop_delay_ns` | | 4.249 | 5.087 | 3.215 |
| `c2_pf` (`c2_filter_pf`) | | 0.998 (0.717) | 1.090 (0.805) | 0.910 (0.633) |
| `lock_time_us` | 40 or less | 24.44 (N = 19, 125 °C) | 24.68 (N = 28, 125 °C) | 24.96 (N = 26, 125 °C) |
| `lock_runs` (`lock_failed_runs`) | | 117 (0) | 78 (0) | 78 (0) |
| `ramp_lol_cycles` | 0 | 0 | 0 | 0 |
| `ramp_vctrl_min_v`, `ramp_vctrl_max_v` | 0.4 to 1.3 | 0.732, 1.033 | 0.665, 1.012 | 0.644, 1.091 |
| CPU-s, total (blocks) | | 290 (261) | 308 (286) | 397 (374) |

The sampled margin lies 7 to 9° above the bound at tt and ss, where the worst case is a high gain and a high crossover, and only 2.3° above it at ff, where the worst case is band 9 at 125 °C with 74 MHz/V and a crossover low enough that the zero, not the delay, sets the margin.

With the filter resistor drawn ten times short (the fault `filter_resistor_short`, applied with `patch -p1` to a copy of the tree and run the same way at tt into `build/work/model-fault-tt` of that copy) the bench measured R = 3.641 kΩ and gave `pm_min_deg` = 6.25 (band 5, N = 26, 125 °C), so `phase_margin_typical` fails as it must. That run took 247 CPU-s.

## For the loop bench

`model.blocks.step_blocks(corner, deck)` runs the subset that a step comparison needs (the pump at trim 3 with its in-phase charge and the reset pulse, the filter, vref, the window thresholds and the lock window, about 60 CPU-s at tt) and `model.blocks.step_parameters(...)` adds the loop bench's own oscillator fit to make a `Parameters`. Its C2 is that of the compared deck's own vctrl node: the filter cell's C2, the pump's output and the window's input measured here, and the deck's own capacitors on vctrl (1.076 pF at tt for the loop bench's settling run). `model.loop.step_response(...)` then gives the phase error at each reference edge after a phase step, started as the transistor settling run starts it. At tt, with a straight 270 MHz/V curve through 600 MHz at 0.85 V, a 5 ns step reads 4.89, 3.96, 2.99, 2.14 ns on the first four edges and settles to 41 ps, the offset that the measured switching charge leaves.
