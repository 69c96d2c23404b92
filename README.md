# osscpclk

osscpclk is a clock-generator PLL for SoC chips on SKY130. It makes 400 to 700 MHz from a 25 MHz reference, runs from 1.8 V ± 5% over −40 to 125 °C, and holds lock while the die drifts across that range. It is an integer-N charge-pump PLL with a banded ring oscillator. Its charge pump matches its up and down currents with a replica branch and a slow op-amp that steers a separate V_BiasP generator, after "A Low-Voltage PLL with a Current Mismatch Compensated Charge Pump" (Kim, Rhim, Kwon, Kim and Choi, International SoC Design Conference 2015, section II.B).

The analog core is hand-written SPICE on the kit's 1.8 V devices, one block a file in `cells/`. A SystemVerilog controller (`rtl/pll_ctrl.sv`) settles the bias, finds the band, loads the pump trim, closes the loop and watches it. An edge-by-edge Python model (`model/`) takes its parameters from block simulations at each corner, and cocotb runs the controller in Icarus around it for lock time, the temperature ramps and the failure cases.

## Block diagram

```
ref --> pfd --(up, dn)--> chargepump --> vctrl --+--> vco --(out)--> divider --(div)--> pfd, pll_ctrl
         |                  ^ trim, cal          +--> loopfilter (R, C1, C2, preset to vref while cal)
         +--(pherr)--> pll_ctrl                  +--> window --(vlo, vhi)--> pll_ctrl
vco outb, ref --> outbuf (glitch-free switch on sel_vco) --> clk_out into 500 fF
pll_ctrl --> band, trim, ratio, cal, pfd_en, pd, sel_vco          biasgen --> every block
```

| cell | function |
|---|---|
| `biasgen` | Beta multiplier with start-up. The pump's reference current is a voltage across a res_high_po matched to the filter's R, so Icp·R tracks over corners. Also gives `vref` for the preset and the window. |
| `pfd` | Two kit flip-flops with a reset delay of kit delay cells, an enable, and the `pherr` lock-window flag. |
| `chargepump` | Two-stack gate-switched pump with 3-bit trim, always-on replica, slow complementary op-amp, V_BiasP and VBN generators. While `cal` is high the op-amp's integrator is held at its operating point, so the replica loop is balanced before the loop closes. |
| `loopfilter` | R = 33 kΩ, C1 = 24 pF, C2 = 0.72 pF (1.0 pF on the whole vctrl node at tt), with transmission gates that preset vctrl and C1 to `vref` while `cal` is high. |
| `vco` | V-to-I into a four-stage pseudo-differential ring with cross-coupled latches, a 4-bit band code decoded to 15 graded thermometer units of MIM on every ring node, and a level restorer. The ring's NMOS are at twice the minimum length. `pd` is retimed to the ring's own edge by two kit flip-flops, so a running ring stops at the end of a high phase. |
| `divider` | Four 2/3 cells, the first E-TSPC and the rest TSPC, N = 16 + ratio. |
| `window` | Two comparators that flag vctrl below 0.4 V and above 1.3 V. |
| `outbuf` | Glitch-free switch between the VCO and the reference, and the driver into 500 fF. |
| `osscpclk` | Top level that wires the blocks (`cells/osscpclk.spice`). |

## Loop

The loop is type II and third order: R = 33 kΩ in series with C1 = 24 pF, and C2 across them, with Icp = 2.5 µA × (4 + trim). C2 is the whole vctrl node, 1.0 pF at tt: a 0.72 pF MIM in the filter, and about 0.28 pF of the pump's output, the window's inputs, the V-to-I's gate and the top-level wire, which the model bench measures at each corner. The controller searches the band with vctrl held at the 0.85 V preset, keeps the band whose count of `div` over 64 reference cycles lies nearest 64, and loads the band's trim from a 16-entry table (`rtl/pll_ctrl_trim.svh`, written by `scripts/trim_table.py` from the model bench's parameters at tt, ss and ff). Each band gets the trim that puts Icp·Kvco/N nearest its nominal value at tt among the trims whose least phase margin over every corner, ratio and temperature is 51° or more (the row's 50° and 1° for the model's own scatter). The same generator writes VERIFY's tolerance from the oscillator bench's largest measured band step.

The whole transistor loop takes about 37 minutes of CPU at tt for a 3 µs settle (`make loop-whole`, `doc/notes/loop-whole-run.md`), more at the slower corners and over the 30 minutes a corner that CI allows, so the loop bench uses the specification's two-run form:

| run | what is transistors | what it shows | figures |
|---|---|---|---|
| settling | bias generator, PFD, pump, filter, window | 3 µs from a 5 ns phase error at N = 24, with the oscillator and divider fitted to the ring's own points on the chosen band at that corner | `lock_error_ps`, `freq_error_ppm` |
| check | every block, from the top level | ten reference cycles started in lock with the divider about 1 ns late: every period holds 24 ring cycles, and the first pulses move vctrl the way that cancels the error | `check_count_errors`, `check_correction`, `power_mw` |
| model | none | the loop model from the same state, with the pump and filter measured by the bench at that corner | `step_error_pct` |

## Controller

`rtl/pll_ctrl.sv` is clocked by the reference. Its active-low reset asserts at once and is released through two reference flip-flops, and `pd`, `cal`, `pfd_en` and `sel_vco` are decoded from the state on every cycle, so one flip-flop that misses the release can't leave the ring stopped. After reset it runs BIAS (100 cycles), SEARCH (four binary steps of 84 cycles from the MSB), NEAREST (the next slower band, keeping the count nearer 64), VERIFY, TRIM and CLOSE, and reports lock after 64 cycles with `pherr` low. Four cycles in a row with `pherr` high are a loss of lock, which returns the output to the reference. A calibration whose best count misses 64 by more than half the largest measured band step plus two counts (5 counts, from the 12.0% step at ss and −40 °C) parks in FAIL with `cal_fail` set and the output on the reference. Every exit from LOCKED passes through HANDOVER, which drops `sel_vco` four cycles before `pd`, `cal`, band, trim or ratio move. The counter of `div` runs in the `div` domain, with its window synchronised in and a done flag brought back through two reference flip-flops, and a stopped `div` times out to a count of 0.

The logic bench runs the controller in Icarus around the model. Besides the cases of each mode, it calibrates on the oscillator bench's own band tables at each corner and temperature end (`tests/cases/bands_measured_*.json`, generated by `tests/cases/make_measured_band_tables.py`), at every ratio from 16 to 28 and from 12 phases of `div` each, and prints the failed calibrations.

The register map and the testbench's cases are in `tb/README.md`. An SoC team can run the controller around the loop model for one scenario (reset, register writes, loss of lock, ramps) with `make integration`, which prints a time line of the states and status bits and can write the ports as a VCD. `doc/integration.md` describes its options, what it covers and how the controller connects to the macro, and `doc/datasheet.md` gives the pins, registers, modes and every figure. The reference clock port is `ref_clk`, because `ref` is a SystemVerilog keyword.

## Model

The model steps from edge to edge. Between edges it updates the filter's two capacitor voltages in closed form, integrates the oscillator's phase from its measured f(band, vctrl, T), and lets the divider count N cycles. The pump delivers its measured DC up and down currents while each side is on, plus the measured net charge of each in-phase pulse pair, and the PFD's measured reset pulse and lock window set `pherr`. Before the bias and the replica loop have settled (times from a power-up run) the oscillator is stopped and the pump is off or unbalanced. A linear twin of the same parameters, with the reference's half-period sampling delay, gives the phase margin that the row judges. Beside it the bench prints the margin of the sampled loop, with charge impulses at the reference edges through the filter's exact response and the reset pulse, the pump's turn-on and the divider as explicit delays; its step response matches the edge-by-edge model's within 1% of the step (pytest). C2 is the whole vctrl node, the filter's own C2 plus each block's measured capacitance on vctrl and the top-level wire. `doc/notes/model-design.md` lists every block simulation that the model bench runs.

| figure | definition |
|---|---|
| `model.pm_min_deg` | least phase margin of the linear twin over every band that any ratio from 16 to 28 can end on, at its lock point at each temperature, with its trim from the controller's table |
| `model.pm_sampled_min_deg` | the same least margin for the sampled loop, printed beside the bound |
| `model.lock_time_us` | reset released to the lock flag, with the controller in Icarus and the analog powering up at reset, the longest over N = 16 to 28 at −40 °C, 125 °C and the corner's own temperature, each from three phases of `div` drawn from a fixed seed |
| `model.ramp_lol_cycles` | reference cycles with loss of lock over 165 °C ramps in 1 ms, −40 to 125 °C and back, at every ratio, each from the band chosen at its start |
| `model.ramp_vctrl_min_v`, `ramp_vctrl_max_v` | extremes of vctrl over those ramps |
| `loop.step_error_pct` | largest difference between the model's and the transistor settling run's per-cycle phase error after the 5 ns step, as a share of the step |

During a ramp the oscillator's table moves with temperature, while the pump, PFD, filter and window stay as measured at the corner's own temperature.

## Spur bench

The spur bench holds the bias generator, PFD, pump, filter and window as transistors, with the oscillator's input as a MIM of its measured input capacitance. It finds the offset between `ref` and `div` at which the pump delivers no net charge per cycle at the 600 MHz lock point, lets the filter run free there, and takes the 25 MHz component A of vctrl. With the oscillator's gain Kvco, measured by the same bench on the chosen band, the spur is 20·log10(Kvco·A / (2 × 25 MHz)) dBc. The offset itself is the static phase error. The same figures with the op-amp's output cut and the V_BiasP generator's gate held at the level the closed loop gives at the 0.85 V preset show what the replica loop buys.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter figure is an estimate from simulated sensitivities and device noise, not a noise simulation. The `jitter` bench runs at tt. It finds the band that the controller keeps at the 0.85 V preset and the vctrl that gives 600 MHz on it, and adds five sources:

| source | how the bench gets it |
|---|---|
| the ring's own devices | 40 charge kicks of 0.4 fC at phases spread through one cycle, in one transient beside an unkicked twin ring, give the impulse sensitivity function of the ring nodes and the ring supply; `.noise` with the ring held at 16 points of one cycle gives each device's white and flicker noise into each node |
| the control path | the V-to-I and its resistor, the mirror's diode and header, and the bias generator's current, through the measured df/dI (they move the ring current itself, so no kick on a ring node shows them) |
| the pump | `.noise` of the pump at the lock point with both sides on and both off, at the trim that the controller's table gives at tt. The on-state spectrum is split at its floor above 50 MHz: the floor is new in every pulse and is weighted by the duty of the reset pulse, and the excess over it at low offsets, which the bias reservoirs and the op-amp hold from pulse to pulse, by the duty squared |
| the filter resistor | 4kTR of its measured value |
| the reference | an assumed 25 MHz crystal oscillator, −140 dBc/Hz at 10 kHz on a 1/f² slope and a −150 dBc/Hz floor |

The oscillator's noise is shaped by the loop's error transfer, and the pump's, resistor's and reference's by its low-pass transfer, both from the model's linear twin with the bench's own Icp, Kvco and filter. The output phase noise is integrated from 10 kHz to 12.5 MHz. `doc/notes/jitter-estimate.md` gives the method and the shares.

![Phase noise by source](doc/plots/phase_noise.png)

## Controller layout

`flow/run.sh` takes `rtl/pll_ctrl.sv` through the stock OpenROAD-flow-scripts flow on sky130hd (`flow/config.mk`, `flow/pll_ctrl.sdc`), reading the SystemVerilog with Yosys's built-in `read_slang` and the trim table from `rtl`. The kit's hd Liberty stops at 100 °C and has no 1.71 V file, so `ss_100C_1v60` and `ss_n40C_1v60` stand for the slow end and `ff_n40C_1v95` and `ff_100C_1v95` for the fast one. None of them reaches 125 °C. Each file is a timing corner of its own, because OpenROAD's timer uses only the last file read into a corner (`doc/notes/flow-liberty-corners.md`), so the flow repairs and reports four corners where the plan named two. At 1.60 V the cells are slower at −40 °C than at 100 °C.

The SDC applies a 5% derate (0.95 early, 1.05 late). `ref_clk` is 40 ns and `div` 10 ns, which covers the fastest ring that the band search can visit divided by 16 (about 86 MHz at ff and −40 °C). The plan asked for the two clocks as asynchronous groups, but a clock group cut every path between them, the count bus's bound included, so the SDC has none. Instead every crossing (the count window into the `div` domain, the done flag back, the count bus, and the synchronised reset into the `div` flops) keeps a bound of one `div` period without clock latency and no hold check (`doc/notes/flow-crossing-bounds.md`). The count bus is read without a synchroniser, because it stops one `div` period before the done flag rises and the flag takes two more reference edges to arrive. The register port has input and output delays against `ref_clk`, and the codes to the analog macro have output delays and a 30 fF load. The flow re-reads the SDC after the clock tree, so port budgets count from the registers' mean clock arrival.

The `flow` bench runs the flow once and prints the worst setup and hold slack over the four corners after routing and extraction, and the violations left by detailed routing.

## Charge pump layout

The pump is the one drawn block. `layout/chargepump.tcl`, a Magic script for this cell alone, places the kit's own device generators and draws every wire, and `make layout` runs it into `build/layout/chargepump.gds`. The cell is six regions in two columns with a spine of metal3 tracks between them: the switch drivers, the trim gates, the matched source and sink arrays and the bias generators on the right, and the op-amp and the bias reservoirs (MIMs over MOS capacitors) on the left, away from the drivers. The up sources of the core and the replica share one common-centroid array of 33 pfet 4.75/3.8 units, and the down sinks another of 33 nfet 2.2/6.5 units, each with dummies at its row ends. Every port is labelled on metal3 at the cell's bottom or top edge. `doc/notes/chargepump-layout.md` describes the floorplan and the order of the spine's tracks.

| figure | value | from |
|---|---|---|
| cell area (bounding box) | 117,802 µm² (351 × 336 µm) | layout |
| wiring capacitance, all nets | 9,933 fF | extracted layout |
| Magic and KLayout DRC | no violation | layout |
| netgen LVS | match | layout |

These come from the CI run named under Results (`signoff run signoff/chargepump.toml`, and the sum of the capacitors in its extraction). Most of the wiring capacitance lies between the bias reservoirs and their supplies. The switched gate lines carry 147 and 167 fF and the output 151 fF, against the schematic's estimates of 5 fF on each gate line and 20 fF on the output. The extraction is C only. `make layout` joins the fingers of each short-channel transistor in signoff's extraction (`scripts/merge_fingers.py`), because 1,078 separate fingers made the pump's benches five to eight times slower, and keeps the long-channel units apart, because their model bins set the replica's match. It then writes each set of exact duplicates (same nets, model and sizes) once with `m` and the kit's `mult`, which halves the pump's bench time with every figure the same. Every bench that holds the pump simulates this netlist, which signoff checks against the schematic.

![Charge pump layout](doc/plots/chargepump_layout.png)

The plot is drawn from the GDS by `scripts/layout_png.py` (`make layout-png`).

## Results

The latest clean-clone CI run is of commit 8a4973f on 2026-12-24 (`bash .ci/run` with an empty HOME on this 8-core machine, 26 minutes, exit 0). `signoff run signoff/chargepump.toml` gave SIGNOFF PASS, and `signoff run signoff/osscpclk.toml` SIGNOFF OPEN, with 59 of 73 specification items passed and faults PASS (3 of 3 caught). Every item that failed is in `signoff/pending`. The clone had no copy of the lock beside it, so its lock check read N/A there, and `signoff lock` in the work tree gave LOCK PASS. The new item is the PFD's row `pfd_window_clears`: after a 5 ns error sets `pherr`, no in-phase cycle keeps it high, at −40, 27 and 125 °C at every corner. It read 0 at all nine points in this run (schematic), where the PFD before 3e193d9 read 9 at tt and −40 °C and at ss and −40 and 27 °C (schematic, runs of 2026-12-24 in `doc/notes/pfd-flag-stuck-cold.md`). The PFD's change moved the loop's figures by little: the settling run's lock error reads 23.71, 123.7 and 4.17 ps in this run against 24.15, 121.8 and 4.57 in the run of 3fd58eb, and the spur −55.5, −58.0 and −50.8 dBc against −55.7, −58.0 and −51.0 (both schematic with the extracted pump). The oscillator rows `vco_ring_only` (666.9 MHz on 1.41 V at ss and 125 °C against 853 MHz) and `vco_supply_headroom` (0.059 to 0.145 V against 0.3 V) still miss on the cell as it stands (schematic, this run). The rebuilt ring that meets the first is recorded in `doc/notes/vco-rebuild/`, and it is not in the cell until its feed is finished.

The runs before, of commits 3fd58eb and 189fb1b on 2026-12-24, also ended with exit 0 (after 30 and 31 minutes), with SIGNOFF PASS for the pump's configuration and SIGNOFF OPEN for the whole design, 58 of 72 specification items passed and faults PASS (3 of 3 caught).

The run of commit d3f296c on 2026-12-23 also ended with exit 0: `signoff run signoff/chargepump.toml` gave SIGNOFF PASS, and `signoff run signoff/osscpclk.toml` SIGNOFF OPEN, with 58 of 70 specification items passed, lock PASS and faults PASS (3 of 3 caught, and the layout fault of the pump's own configuration caught too).

After the run of d3f296c, `signoff run --release` was run on both configurations in the same clean clone. The pump's configuration gave SIGNOFF PASS. The whole design gave SIGNOFF FAIL, on 12 rows of the oscillator and the pump. Six of them carry `out_of_reach` keys naming three recorded attempts each, which the release lets stand (`vco_step`, `vco_mirror_ratio`, `vco_supply_pushing`, `vco_control_noise`, `vco_control_flicker_corner`, `pump_charge_mismatch`). The other six (`vco_top_at_preset`, `vco_span`, `vco_headroom_high`, `vco_headroom_low`, `vco_gain_low`, `vco_gain_high`) are the project's own rows in `signoff/osscpclk.toml`, from the design review's first two cases, and they carry no such key. The release run's report was written over that of the CI run in the clone, and its failed rows read the same values as that CI run's log.

Every figure with its limit, corner and mark (schematic, extracted, model or estimate) is in `doc/datasheet.md`, which `scripts/datasheet.py` writes from the CI run of 8a4973f. The figures marked extracted are the drawn pump alone, and "schematic and extracted pump" marks benches where the other blocks are the SPICE netlists around the pump's extraction. The figures below are the ones a reviewer asks for first. A column gives the worse of the two temperature ends where a bench runs at both.

| figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.4 V | ≤ 400 MHz | 227.6 | 162.4 | 321.1 | schematic |
| highest frequency, fastest band at 1.3 V | ≥ 700 MHz | 979.6 | 830.5 | 1,140 | schematic |
| oscillator gain at the 600 MHz lock point | 215 to 320 MHz/V (not met) | 191.6 to 381.1 | 239.8 to 415.5 | 112.7 to 276.1 | schematic |
| least phase margin over bands, ratios and temperatures | ≥ 50° | 52.08 | 51.40 | 50.33 | model |
| reset to lock flag, longest | ≤ 40 µs | 24.44 | 24.60 | 24.96 | model |
| lock error, last 10 cycles (settling run) | ≤ 200 ps | 23.71 | 123.7 | 4.17 | schematic and extracted pump |
| reference spur | ≤ −32 dBc | −55.5 | −58.0 | −50.8 | schematic and extracted pump |
| up/down current mismatch, 0.4 to 1.3 V | ≤ 3% | 0.222 | 0.257 | 0.213 | extracted |
| charge per up against per down pulse | ≤ 3% (not met) | 8.16 | 7.37 | 9.39 | extracted |
| rms jitter, 10 kHz to 12.5 MHz, 600 MHz (CI run of 8a4973f) | ≤ 15 ps | 9.52 | | | estimate |
| supply power of the locked loop into 500 fF | ≤ 30 mW | 4.16 | | | schematic and extracted pump |
| controller: worst setup and hold slack after routing | ≥ 0 ns | 1.36, 0.105 | | | routed controller layout |
| controller: violations after detailed routing | 0 | 0 | | | routed controller layout |

The jitter figure is an estimate, not a noise simulation (see Jitter estimate), from the CI run of 8a4973f. Its shares of the variance are 70.0% from the oscillator's control path, 12.1% from the pump and its bias, 11.8% from the ring's own devices, 5.9% from the filter resistor and 0.22% from the assumed reference. The pump gives 3.3 ps: 2.5 ps from its on-state floor, new in every pulse and weighted by the 7.2% duty, 2.2 ps from the slow excess below it, weighted by the duty squared, and 0.2 ps from its off state. Weighting the whole on-state noise by the duty, as the run of d3f296c did, gave 7.8 ps and an estimate of 11.84 ps. The free-running oscillator's phase noise at 1 MHz from 600 MHz, by path, against the plan:

| path | estimate | plan |
|---|---|---|
| the ring's own devices (ISF and `.noise`) | −105.0 dBc/Hz | |
| the control path (df/dI) | −96.8 dBc/Hz | −101 dBc/Hz |
| both paths | −96.2 dBc/Hz | −97 dBc/Hz |

The ring's own flicker corner is 827 kHz, because its ISF has a mean of 0.087 against an rms of 0.23. The loop crosses unity at 1.05 MHz with 60.7° of margin in the jitter bench's linear twin (Icp 17.4 µA at trim 3, Kvco 287 MHz/V on band 5). The oscillator bench's own control-path row reads −93.9 dBc/Hz at −40 °C, the jitter bench's figure being at 27 °C.

The controller's routed block holds 996 cells (188 of them taps) in 8,399 µm² of standard-cell area, in a 124 × 124 µm core and a 140 × 140 µm die. Its worst setup slack is 1.36 ns at the slow corner at −40 °C, on the count bus's bound, and its worst hold slack 0.105 ns at the fast corner at −40 °C, on the reset's removal.

The loop's 4.16 mW at tt splits as 1.70 mW in the oscillator, 1.44 mW in the output buffer with its 500 fF load, 0.63 mW in the pump, 0.21 mW in the divider, 0.12 mW in the bias generator, 0.05 mW in the PFD and 0.01 mW in the window (ten-cycle check, each block's supply metered). The ten-cycle check starts in lock with the divider placed 0.97 to 1.01 ns late and ends its ten cycles within 12 to 57 ps.

The whole vctrl node holds the filter's own C2 (0.717 pF at tt) and the pump's output (0.209 pF), the V-to-I's gate (0.022 pF), the window (0.020 pF) and 0.030 pF of wire. With the trims chosen for nominal gain, the loop gain at tt, 27 °C and N = 24 is 1.00 times nominal (band 5, trim 3). The least phase margin lies on band 9 at ff and 125 °C, N = 24, where that band's gain at lock falls to 74 MHz/V. With the replica loop opened, the spur bench's static phase error grows from 31, 2 and 24 ps to 200, 173 and 130 ps at tt, ss and ff (run of b05b139), so the replica loop buys most of its value there.

The lock transient, the tuning curves and the phase noise by source are in `doc/plots/` (made by `scripts/plots.py` from the CI run of 3fd58eb), beside the layout plot.

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

## CI time

The sign-off's CPU is counted in units of a fixed reference run, a ring of 101 `sky130_fd_sc_hd__inv_1` (`benches/cpu_reference.sp`). A lone reference run does not cancel the machine, so `.ci/run` runs it under the sign-off's own load, one copy on every core at once, at its start and at its end, and the unit is the lower of the two batches' medians (`doc/notes/cpu-reference-unit.md`). The budget is 165 units and the goal beyond it 125.

In the clean-clone CI run of commit 8a4973f on this 8-core machine (2026-12-24, `bash .ci/run` with an empty HOME, exit 0 after 26 minutes) the batches' medians were 36.91 and 34.75 CPU-seconds, so the unit was 34.75. The sign-off of both configurations used 9,355 CPU-seconds, 269.2 units, in 1,426 s of wall time, so `cpu-budget` stays in `signoff/pending`. That is 869 CPU-seconds more than the run of 3fd58eb (8,486 CPU-seconds, 240.9 units at a unit of 35.23). Of the rise, 66 CPU-seconds are the PFD's new flag bench (nine runs of 6 to 10 CPU-seconds), which no cut elsewhere answers. The oscillator bench, whose cell and deck are the same as in the run of 3fd58eb, took 1,707 against 1,260 CPU-seconds, each of its six runs about a third longer, and the pump bench 650 against 543; the cause of that spread was not found, and no other work ran on the machine during this run. The benches whose simulations hold the changed PFD (loop, spur, model and jitter) took 1 to 6% more.

A second clean-clone CI run, of c7c364b on the same machine and day (exit 0 after 27 minutes, the same verdicts, 59 of 73 items and 3 of 3 faults), made after a one-line tidy of the flag bench and document changes, had batch medians of 36.49 and 46.06 CPU-seconds, so a unit of 36.49, and used 9,423 CPU-seconds, 258.2 units, in 1,454 s of wall time; the flag bench took 68 CPU-seconds there and the oscillator bench 1,619. The commit after it changes only documents.

The runs before, of 3fd58eb and 189fb1b (2026-12-24), used 8,486 and 9,431 CPU-seconds, 240.9 and 242.1 units, while a designer's simulations shared the machine.

| bench | CPU-seconds | units |
|---|---|---|
| loop (three corners) | 2,186 | 62.9 |
| oscillator (six runs) | 1,707 | 49.1 |
| model | 1,126 | 32.4 |
| power-down of the running ring (six runs) | 721 | 20.7 |
| pump, with its 20 samples | 650 | 18.7 |
| spur | 649 | 18.7 |
| output buffer | 473 | 13.6 |
| controller flow | 285 | 8.2 |
| filter fault (model at tt) | 273 | 7.9 |
| jitter | 261 | 7.5 |
| divider | 228 | 6.6 |
| the drawn pump's own configuration | 144 | 4.2 |
| PFD | 124 | 3.6 |
| bias, and its fault | 103, 89 | 3.0, 2.6 |
| PFD flag (nine runs) | 66 | 1.9 |
| controller, and its fault | 60, 50 | 1.7, 1.4 |

The longest single run is the loop bench at tt (786 CPU-seconds). On a 2-core machine of this speed the sign-off would need about 4,700 s, inside the 7,200 s that CI allows, and on a machine 2.4 times slower about 11,200 s, over it.

## Status

Every part of the specification is built. Every block is on transistors, the charge pump is drawn and signed off on its own (`signoff/chargepump.toml` ends SIGNOFF PASS), the controller is routed by the stock OpenROAD flow with positive slack at its four Liberty corners, the loop model, the jitter estimate, the datasheet and the integration model are in, and the loop locks on transistors with the extracted pump at every corner. The controller calibrates on the oscillator bench's own band tables at every ratio and from many phases of `div`, and the model's phase margin holds on the whole vctrl node with the loop gain at nominal at tt. What is still open is in `signoff/pending`, which `.ci/run` prints. The misses that matter most for the design are these.

- The oscillator's tuning curve is steep at −40 °C and flat at 125 °C, because the ring's 1:15 header mirror loses its ratio when hot: the bench's ammeters read 22.3 times the V-to-I current at 0.4 V and 15.2 at 1.3 V at ff and 125 °C. So its gain at the lock point runs from 113 to 416 MHz/V over corners and temperatures (budget 215 to 320), span and headroom miss at 125 °C, and band 0 at the preset misses 735 MHz at ss and 125 °C by 0.9 MHz. The same header passes the supply to the ring (199 to 336 MHz/V of pushing against 60) and its diode sets the control path's noise (−93.9 dBc/Hz at 1 MHz at tt and −40 °C against −101). Three amplifier-held mirrors were tried on copies of the cell, and none settles from the bench's operating point at the top of the range while staying stable and quiet (`doc/notes/vco-mirror-amplifier-attempts.md`, one record an attempt in `doc/notes/vco-mirror/`). The band step is 10.5 to 12% against 6%, out of reach with three attempts recorded (`doc/notes/vco-step/`). The cause is the ring's supply headroom: the first ring needs 1.47 to 1.59 V of `vring` at the lock point, so its feed has no room. A rebuilt ring that runs band 0 at 943 MHz on 1.41 V at ss and 125 °C, with the off units' plates held, is designed and recorded in `doc/notes/vco-rebuild/`, and a long-channel feed for it holds its ratio and pushing but not yet the drift and the band ends, so the cell is unchanged.
- The same gain spread sets the phase margin's floor. Band 9 holds 50.4° at ff and 125 °C, where its gain at lock is 74 MHz/V, and no single trim gives bands 7 and 9 the 1° of spare the trim table aims at.
- Single up and down pulses of the extracted pump differ by 4.5 to 9.4% in charge. The in-phase pair nets within 2.4 fC, so lock and the spur hold, but the single-pulse row misses, out of reach after the three attempts in `doc/notes/chargepump-charge/`.
- The sign-off takes 269.2 units of CPU against the plan's 165 (CI run of 8a4973f).
- The jitter estimate meets its 15 ps row, but the free-running oscillator reaches only −96.2 dBc/Hz at 1 MHz against the plan's −97, with the control path at −96.8 against −101 and the ring's own flicker corner at 827 kHz against 300 kHz. With its on-state noise split by its spectrum, the pump's share is 3.3 ps, inside its 6 ps budget.
- At the crossings of the specification's ranges (`doc/notes/crossings.md`), vref is 0.8185 V at ff devices with high R and C, and the oscillator's gain is 127 MHz/V at ss devices with low R and C and 92.5 MHz/V at ff with 1.71 V and 125 °C. The oscillator bench now counts its run lengths in the ring's own cycles and runs at every crossing.
- The layout script is long (about 1,900 lines), because each of the six regions places and wires its devices one by one, and the two-column floorplan still leaves empty corners in its 351 × 336 µm box.

## Running it

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT` with its standard-cell netlists, Liberty and Magic set-up, Magic 8.3, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11 with pip, GNU make and patch, and `signoff`, the project's sign-off command, which runs Magic, netgen and KLayout for DRC, LVS and extraction. The layout plot needs KLayout's Python module (`$PYTHON_EXE`). The Python packages (numpy, numba, cocotb and pytest) come from `requirements.txt`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every open item is closed its last line is SIGNOFF OPEN, with the open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, draws and extracts the pump, and runs the loop bench's two runs (settling run and ten-cycle transistor check, then the model's step comparison) at tt, printing each ngspice run's name as it starts and its CPU time as it ends (about 10 CPU-minutes) |
| `make layout` | draws the pump (`build/layout/chargepump.gds`) and writes the extracted netlist that the benches simulate |
| `make layout-png` | redraws `doc/plots/chargepump_layout.png` from the GDS |
| `make test` | installs the Python packages, draws and extracts the pump (its duplicate-joining test simulates the extraction) and runs the tests of the measurement code, the model and the generators (pytest) |
| `make signoff` | runs every bench at every corner and the planted faults through `signoff run signoff/osscpclk.toml` (after `make layout`) |
| `signoff run signoff/chargepump.toml` | DRC, LVS and extraction of the drawn pump, its mismatch row on the extracted netlist, and the layout fault |
| `make vco CORNER=ss` | one bench at one corner, for design work, with the same progress lines (also `pump`, `spur`, `model`, `loop`, `bias`, `pfd`, `pfd_flag`, `divider`, `outbuf`; `signoff sim signoff/osscpclk.toml jitter --corner tt` for the jitter bench) |
| `make logic` | the controller's cocotb cases and reset test, once |
| `make flow` | the controller through the stock OpenROAD flow in `build/flow` (about 4 CPU-minutes) |
| `make integration N=24 BANDS=typical` | the integration model: one scenario of the controller around the loop model, with its time line (`ARGS="--at 700:pherr=4 --vcd build/integration/ports.vcd"` adds events and a port dump; `doc/integration.md`) |
| `make datasheet DATASHEET_RUN=DIR LABEL="..."` | writes `doc/datasheet.md` from the sign-off folders under `DIR/build/signoff`, LABEL naming the run |
| `make halfstep BENCH=pump CORNER=tt` | reruns a bench at half its largest time steps and prints each figure at both steps with the change, outside CI (`BASE=FOLDER` compares with an earlier run) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`benches/crossings.toml`) |
| `make loop-whole CORNER=tt` | the whole transistor loop in one run from a 5 ns error, with the model's step from the same error, outside CI. It prints the lock, frequency, ring-count, correction, power and model-agreement rows and exits 0 when they are met (about 37 CPU-minutes at tt) |
| `make plots RUN=build/signoff/osscpclk LABEL="..."` | redraws the plots in `doc/plots` from a run's bench folders, LABEL naming the run |

CI runs `.ci/run`, which runs the tests, draws and extracts the pump, then runs `signoff run` on every configuration in `signoff/`, then prints the CPU time of the whole sign-off and of each bench, and the open items.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level |
| `layout/` | the Magic script that draws the charge pump |
| `rtl/` | the controller and its generated trim table |
| `model/` | the edge-by-edge loop model, its linear twin and the block simulations it takes its parameters from |
| `benches/` | the benches: plain ngspice decks and the Python scripts that run and measure them at the corner that signoff gives |
| `tb/` | the controller's cocotb harness, cases and reset test |
| `osscpclk/` | measurement code (edges, phase error, frequency, mismatch, band edges, spur) and the ngspice runner |
| `scripts/` | the trim-table generator, the plots, the layout plot, the joining of extracted fingers and the bench times |
| `tests/` | pytest cases, `tests/cases/` with the controller's case list and band tables, and `tests/faults/` with the planted faults |
| `flow/` | the controller's OpenROAD flow: script, `config.mk`, SDC and its report scripts |
| `signoff/` | the two sign-off configurations (the whole design, and the drawn pump alone), the locked limits (copies, never edited) and the open items |
| `doc/` | design review table, design notes, plots |

Design notes, one per failure met on the way with its cause and fix, are in `doc/notes/`. The review of the plan and the cases found later are in `doc/design_review.rst`.
