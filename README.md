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

The whole transistor loop takes about 45 minutes of CPU a corner for a 3 µs settle, over the 30 minutes a corner that CI allows, so the loop bench uses the specification's two-run form:

| run | what is transistors | what it shows | figures |
|---|---|---|---|
| settling | bias generator, PFD, pump, filter, window | 3 µs from a 5 ns phase error at N = 24, with the oscillator and divider fitted to the ring's own points on the chosen band at that corner | `lock_error_ps`, `freq_error_ppm` |
| check | every block, from the top level | ten reference cycles started in lock with the divider about 1 ns late: every period holds 24 ring cycles, and the first pulses move vctrl the way that cancels the error | `check_count_errors`, `check_correction`, `power_mw` |
| model | none | the loop model from the same state, with the pump and filter measured by the bench at that corner | `step_error_pct` |

## Controller

`rtl/pll_ctrl.sv` is clocked by the reference. Its active-low reset asserts at once and is released through two reference flip-flops, and `pd`, `cal`, `pfd_en` and `sel_vco` are decoded from the state on every cycle, so one flip-flop that misses the release can't leave the ring stopped. After reset it runs BIAS (100 cycles), SEARCH (four binary steps of 84 cycles from the MSB), NEAREST (the next slower band, keeping the count nearer 64), VERIFY, TRIM and CLOSE, and reports lock after 64 cycles with `pherr` low. Four cycles in a row with `pherr` high are a loss of lock, which returns the output to the reference. A calibration whose best count misses 64 by more than half the largest measured band step plus two counts (5 counts, from the 12.0% step at ss and −40 °C) parks in FAIL with `cal_fail` set and the output on the reference. Every exit from LOCKED passes through HANDOVER, which drops `sel_vco` four cycles before `pd`, `cal`, band, trim or ratio move. The counter of `div` runs in the `div` domain, with its window synchronised in and a done flag brought back through two reference flip-flops, and a stopped `div` times out to a count of 0.

The logic bench runs the controller in Icarus around the model. Besides the cases of each mode, it calibrates on the oscillator bench's own band tables at each corner and temperature end (`tests/cases/bands_measured_*.json`, generated by `tests/cases/make_measured_band_tables.py`), at every ratio from 16 to 28 and from 12 phases of `div` each, and prints the failed calibrations.

The register map and the testbench's cases are in `tb/README.md`. The reference clock port is `ref_clk`, because `ref` is a SystemVerilog keyword.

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

Every figure below comes from the clean-clone CI run of commit b05b139 on 2026-12-23 (`bash .ci/run` with an empty HOME, `signoff run signoff/osscpclk.toml` and `signoff run signoff/chargepump.toml`, whose tables are `build/signoff/*/spec/table.md` and `values.csv`). The charge pump is drawn, and every bench that holds it simulates its extracted layout (C only): figures marked extracted are the pump alone, and figures marked schematic and extracted pump are benches where the other blocks are the SPICE netlists. Figures marked schematic are transistor simulations of the SPICE netlists, and figures marked model come from the loop model with parameters from that corner's block simulations. Where a bench runs at −40 and 125 °C, a column gives the worse of the two.

| figure | limit | tt | ss | ff | from | bench |
|---|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.4 V | ≤ 400 MHz | 227.6 | 162.4 | 321.1 | schematic | vco |
| highest frequency, fastest band at 1.3 V | ≥ 700 MHz | 979.6 | 830.5 | 1,140 | schematic | vco |
| least overlap of adjacent bands | ≥ 15 % | 61.75 | 68.04 | 46.4 | schematic | vco |
| band 0 at the 0.85 V preset | ≥ 735 MHz (not met) | 884.9 | 734.1 | 1,072 | schematic | vco |
| band 15 at the 0.85 V preset | ≤ 380 MHz | 262.2 | 195.2 | 358.4 | schematic | vco |
| largest step between bands at the preset | ≤ 6 % (not met) | 10.93 | 12.04 | 10.5 | schematic | vco |
| least band span f(1.3 V)/f(0.4 V) − 1 | ≥ 48 % (not met) | 26.22 | 32.64 | 17.53 | schematic | vco |
| headroom above the preset, band nearest 600 MHz | ≥ 16 % (not met) | 11.27 | 13.78 | 7.10 | schematic | vco |
| headroom below the preset, band nearest 600 MHz | ≥ 16 % (not met) | 13.05 | 15.31 | 10.33 | schematic | vco |
| oscillator gain at the 600 MHz lock point, least | ≥ 215 MHz/V (not met) | 191.6 | 239.8 | 112.7 | schematic | vco |
| oscillator gain at the 600 MHz lock point, greatest | ≤ 320 MHz/V (not met) | 381.1 | 415.5 | 276.1 | schematic | vco |
| start-up from pd with no initial condition | ≤ 50 ns | 30.16 | 44.44 | 19.47 | schematic | vco |
| ring current over V-to-I current, error against 15 | ≤ 5 % (not met) | 27.86 | 17.82 | 49.95 | schematic | vco |
| supply pushing at 1 MHz, 600 MHz lock point | ≤ 60 MHz/V (not met) | 260.8 | 336.0 | 247.2 | schematic | vco |
| unity-gain frequency of the mirror's local loop | ≥ 7 MHz | 47.99 | 49.98 | 11.12 | schematic | vco |
| control-path phase noise at 1 MHz (estimate from `.noise`) | ≤ −101 dBc/Hz (not met) | −93.88 |  |  | schematic | vco |
| its flicker corner | ≤ 300 kHz (not met) | 619.7 |  |  | schematic | vco |
| runts when pd rises at many phases of the running ring | 0 | 0 | 0 | 0 | schematic | powerdown |
| up/down current mismatch, 0.4 to 1.3 V, trim 0, 3, 7 | ≤ 3 % | 0.222 | 0.257 | 0.213 | extracted | pump |
| the same in 20 mismatch samples at tt (worst) | ≤ 3 % | 1.85 |  |  | extracted | pump |
| the same in the drawn pump's own configuration | ≤ 3 % | 0.222 | 0.257 | 0.213 | extracted | pump (chargepump) |
| charge per up against per down pulse | ≤ 3 % (not met) | 8.16 | 7.37 | 9.39 | extracted | pump |
| 25 MHz ripple of the in-phase pulse pair, nominal filter | ≤ 1.5 mV | 0.882 | 0.895 | 1.376 | extracted | pump |
| off level beyond threshold | ≥ 170 mV | 202.7 | 223.3 | 182.0 | extracted | pump |
| replica loop settling from power-up, balance per reference period | ≤ 5 µs | 3.33 | 4.29 | 2.82 | extracted | pump |
| reference spur (stretch −35 dBc) | ≤ −32 dBc | −55.7 | −58.0 | −51.0 | schematic and extracted pump | spur |
| static phase error at zero net charge (stretch) | ≤ 50 ps | 31.2 | 2.2 | 23.8 | schematic and extracted pump | spur |
| least phase margin over bands, ratios and temperatures | ≥ 50° | 52.08 | 51.40 | 50.33 | model | model |
| the same for the sampled loop (printed beside the bound) | | 60.48 | 58.95 | 52.57 | model | model |
| C2, the whole vctrl node (pF) | | 0.998 | 1.090 | 0.910 | schematic and extracted pump | model |
| reset to lock flag, longest over N = 16 to 28, both temperature ends and three phases of `div` | ≤ 40 µs | 24.44 | 24.60 | 24.96 | model | model |
| cycles with loss of lock in the 165 °C ramps | 0 cycles | 0 | 0 | 0 | model | model |
| lowest vctrl in the ramps | ≥ 0.4 V | 0.731 | 0.665 | 0.649 | model | model |
| highest vctrl in the ramps | ≤ 1.3 V | 1.04 | 1.01 | 1.09 | model | model |
| lock error, last 10 cycles (settling run) | ≤ 200 ps | 24.15 | 121.8 | 4.57 | schematic and extracted pump | loop |
| frequency error, last 10 cycles (settling run) | ≤ 500 ppm | 10.6 | 92.6 | 2.9 | schematic and extracted pump | loop |
| model against transistors after the 5 ns step | ≤ 20 % | 5.21 | 5.54 | 4.25 | model, schematic and extracted pump | loop |
| ten-cycle check: periods not holding 24 ring cycles | 0 | 0 | 0 | 0 | schematic and extracted pump | loop |
| ten-cycle check: first vctrl step cancels the error | 1 | 1 | 1 | 1 | schematic and extracted pump | loop |
| supply power of the locked loop with the 500 fF load | ≤ 30 mW | 4.16 |  |  | schematic and extracted pump | loop |
| vref | 0.82 to 0.88 V | 0.845 to 0.846 | 0.832 to 0.840 | 0.853 to 0.869 | schematic | bias |
| Icp reference times filter R | 0.28 to 0.38 V | 0.329 to 0.332 | 0.326 | 0.332 to 0.342 | schematic | bias |
| in-phase PFD reset pulse | 2 to 3 ns | 2.86 | 2.65 | 2.08 | schematic | pfd |
| divider, highest input that counts right | ≥ 1.6 GHz | 2 | 2 | 2 | schematic | divider |
| output 20 to 80% rise into 500 fF | ≤ 150 ps | 86.48 | 103.2 | 71.83 | schematic | outbuf |
| output duty cycle | 45 to 55 % | 51.42 | 51.17 | 51.49 | schematic | outbuf |
| runts while switching | 0 | 0 | 0 | 0 | schematic | outbuf |
| controller cases failed (105 cases) | 0 | 0 |  |  | RTL and model | logic |
| calibrations failed on the oscillator bench's tables (of 936) | | 0 |  |  | RTL and model | logic |
| controller outputs unknown after reset | 0 | 0 |  |  | RTL | logic |

The in-phase reset pulse is 2.08 ns at ff and 2.86 ns at tt, and the duty cycle 51.2 to 51.5%. The power row is the whole transistor loop of the ten-cycle check, with the 500 fF output load, at tt.

The same run gives these figures beside the bound and the rows. The pump bench now integrates each pulse's charge on a node of its own, because the old sum of the written ammeter current did not converge with the time step (`doc/notes/step-convergence.md`), and halving its steps moves no figure by more than 0.13% at tt. That moved the single-pulse charge match at tt from 13.5 and 11.8% (−40 and 125 °C) to 8.2 and 4.5%, which still misses the 3% row. With the replica loop opened (the op-amp's output cut and the V_BiasP generator's gate held at the level the closed loop gives at the 0.85 V preset), the spur is −48.7, −54.9 and −47.9 dBc and the static phase error 199.6, 172.6 and 129.9 ps at tt, ss and ff, against −55.5, −57.9 and −51.0 dBc and 33.1, 0.3 and 24.8 ps with it closed, so the replica loop buys most of its value in the static phase error. The drawn pump's exact duplicate transistors are joined with `m` and the kit's `mult` (`doc/notes/cpu-extracted-duplicates.md`), so a mismatch sample now draws one set of N units where it drew N units apart. The 20 samples' worst case moved from 1.52 to 1.85% with those new draws.

The whole vctrl node holds the filter's own C2 (0.717 pF at tt) and the pump's output (0.209 pF), the V-to-I's gate (0.022 pF), the window (0.020 pF) and 0.030 pF of wire. The loop bench's model now takes C2 of the settling run's own node (1.076 pF at tt, with that deck's 0.1 pF estimate of the oscillator's gate), which brought its step agreement from 7.7 to 8.4% to 4.2 to 5.5%. With the trims chosen for nominal gain, the loop gain at tt, 27 °C and N = 24 is 1.00 times nominal (band 5, trim 3). The least phase margin lies on band 9 at ff and 125 °C, N = 24, where that band's gain at lock falls to 74 MHz/V.

The ten-cycle transistor check starts in lock, with the divider placed 0.96 to 0.99 ns late, and ends the ten cycles within 15 to 70 ps (same run). Its vctrl and the divider's phase come from the ring as it runs in the whole loop, measured over the check's own ten cycles. On the extracted pump the whole loop's operating point at tt needed starting values for the pump's bias levels (`benches/loop_check.sp`).

The lock transient and the tuning curves are in `doc/plots/` (made by `scripts/plots.py` from the same CI run), beside the layout plot.

![Lock transient](doc/plots/lock_transient.png)

![Tuning curves](doc/plots/tuning_curves.png)

## CI time

The sign-off's CPU is counted in units of a fixed reference run, a ring of 101 `sky130_fd_sc_hd__inv_1` (`benches/cpu_reference.sp`), which `.ci/run` makes at its start and at its end, taking the faster as the unit. In the clean-clone CI run of commit b05b139 on this 8-core machine (2026-12-23) the reference runs took 29.78 and 30.71 CPU-seconds, and the sign-off of both configurations used 6,664 CPU-seconds, 223.8 units, in 1,083 s of wall time for the osscpclk configuration. The plan's budget is 100 units, so `cpu-budget` stays in `signoff/pending`, with three attempts in `doc/notes/cpu-budget-attempts.md`.

| bench | CPU-seconds | units |
|---|---|---|
| loop (three corners) | 1,753 | 58.9 |
| oscillator (six runs) | 1,024 | 34.4 |
| model | 825 | 27.7 |
| power-down of the running ring (six runs) | 667 | 22.4 |
| pump, with its 20 samples | 488 | 16.4 |
| spur | 444 | 14.9 |
| output buffer | 436 | 14.6 |
| filter fault (model at tt) | 244 | 8.2 |
| divider | 186 | 6.2 |
| the drawn pump's own configuration | 130 | 4.4 |
| PFD | 94 | 3.1 |
| bias, and its fault | 78, 80 | 2.6, 2.7 |
| controller, and its fault | 44, 43 | 1.5, 1.5 |

The longest single run is the loop bench at ff (666 CPU-seconds). On a 2-core machine of this speed the sign-off would need about 3,300 s, inside the 7,200 s that CI allows, and on a machine 2.4 times slower about 8,000 s, over it. The commit after b05b139 changes the pending list, this README, the crossings note and the form of the band step's `out_of_reach` key (the three attempt records as files, since signoff reads the key as file names), and was not run through CI again.

## Status

Every block is on transistors, the charge pump is drawn and signed off on its own (`signoff/chargepump.toml` ends SIGNOFF PASS), the controller and the loop model are built, and the loop locks on transistors with the extracted pump at every corner. The controller calibrates on the oscillator bench's own band tables at every ratio and from many phases of `div`, and the model's phase margin holds on the whole vctrl node with the loop gain at nominal at tt. What is still open is in `signoff/pending`, which `.ci/run` prints. The misses that matter most for the design are these.

- The oscillator's tuning curve is steep at −40 °C and flat at 125 °C, because the ring's 1:15 header mirror loses its ratio when hot: the bench's ammeters read 22.3 times the V-to-I current at 0.4 V and 15.2 at 1.3 V at ff and 125 °C. So its gain at the lock point runs from 113 to 416 MHz/V over corners and temperatures (budget 215 to 320), span and headroom miss at 125 °C, and band 0 at the preset misses 735 MHz at ss and 125 °C by 0.9 MHz. The same header passes the supply to the ring (199 to 336 MHz/V of pushing against 60) and its diode sets the control path's noise (−93.9 dBc/Hz at 1 MHz at tt and −40 °C against −101). Three amplifier-held mirrors were tried on copies of the cell, and none settles from the bench's operating point at the top of the range while staying stable and quiet (`doc/notes/vco-mirror-amplifier-attempts.md`). The band step is 10.5 to 12% against 6%, out of reach with three attempts recorded (`doc/notes/vco-step/`).
- The same gain spread sets the phase margin's floor. Band 9 holds 50.4° at ff and 125 °C, where its gain at lock is 74 MHz/V, and no single trim gives bands 7 and 9 the 1° of spare the trim table aims at.
- Single up and down pulses of the extracted pump differ by 4.5 to 9.4% in charge. The in-phase pair nets within 2.4 fC, so lock and the spur hold, but the single-pulse row misses.
- The sign-off takes 213 units of CPU against the plan's 100.
- At the crossings of the specification's ranges (`doc/notes/crossings.md`), vref is 0.8185 V at ff devices with high R and C, and the oscillator's gain is 127 MHz/V at ss devices with low R and C and 92.5 MHz/V at ff with 1.71 V and 125 °C. The oscillator bench now counts its run lengths in the ring's own cycles and runs at every crossing.
- The jitter estimate, the controller's OpenROAD flow and the datasheet are not built yet.
- The layout script is long (about 1,900 lines), because each of the six regions places and wires its devices one by one, and the two-column floorplan still leaves empty corners in its 351 × 336 µm box.

## Running it

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT` with its standard-cell netlists and its Magic set-up, Magic 8.3, Icarus Verilog 13 (`iverilog`, `vvp`), Python 3.11 with pip, GNU make and patch, and `signoff`, the project's sign-off command, which runs Magic, netgen and KLayout for DRC, LVS and extraction. The layout plot needs KLayout's Python module (`$PYTHON_EXE`). The Python packages (numpy, numba, cocotb and pytest) come from `requirements.txt`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every open item is closed its last line is SIGNOFF OPEN, with the open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages, draws and extracts the pump, and runs the loop bench's two runs (settling run and ten-cycle transistor check, then the model's step comparison) at tt |
| `make layout` | draws the pump (`build/layout/chargepump.gds`) and writes the extracted netlist that the benches simulate |
| `make layout-png` | redraws `doc/plots/chargepump_layout.png` from the GDS |
| `make test` | installs the Python packages, draws and extracts the pump (its duplicate-joining test simulates the extraction) and runs the tests of the measurement code, the model and the generators (pytest) |
| `make signoff` | runs every bench at every corner and the planted faults through `signoff run signoff/osscpclk.toml` (after `make layout`) |
| `signoff run signoff/chargepump.toml` | DRC, LVS and extraction of the drawn pump, its mismatch row on the extracted netlist, and the layout fault |
| `make vco CORNER=ss` | one bench at one corner, for design work (also `pump`, `spur`, `model`, `loop`, `bias`, `pfd`, `divider`, `outbuf`) |
| `make logic` | the controller's cocotb cases and reset test, once |
| `make halfstep BENCH=pump CORNER=tt` | reruns a bench at half its largest time steps and prints each figure at both steps with the change, outside CI (`BASE=FOLDER` compares with an earlier run) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`benches/crossings.toml`) |
| `make loop-whole CORNER=tt` | the whole transistor loop in one run from a 5 ns error, outside CI (not run since the loop bench was reworked) |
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
| `signoff/` | the two sign-off configurations (the whole design, and the drawn pump alone), the locked limits (copies, never edited) and the open items |
| `doc/` | design review table, design notes, plots |

Design notes, one per failure met on the way with its cause and fix, are in `doc/notes/`. The review of the plan and the cases found later are in `doc/design_review.rst`.
