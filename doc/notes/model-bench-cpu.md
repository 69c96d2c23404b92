# Model bench: CPU time

The model bench is budgeted at about 240 CPU-seconds a corner, block simulations and the controller's runs together, because a `[[fault]]` on it reruns it at every corner. Its first form took 692, 878 and 692 CPU-s at tt, ss and ff, almost all of it in the oscillator, which was measured at 136 to 162 points a corner, each its own transient from the operating point with 13 to 22 ns of settling.

## How the oscillator is measured now

The oscillator's curves are nearly the same shape in every band. At a given temperature, f(vctrl)/f(vref) differs between bands 3 to 10 by 0.3% at 0.625 V, 0.5% at 1.075 V and 0.9% at 1.3 V, and most of that difference is a smooth trend with the band. So we measure every band at vref only, measure two bands over the whole vctrl range, and build the other curves from them:

| run | points | what it gives |
|---|---|---|
| preset scan | bands 0 to 12 at vref, at −40 and 125 °C | the search at both ramp starts, and each band's level |
| shape bands | the lowest and highest band any ratio can end on, at 0.4, 0.625, vref, 1.075 and 1.3 V, at −40, 27 and 125 °C | the relative curve, taken linearly in band between the two |
| middle temperature | the two shape bands at vref at 27 °C | every band at vref at 27 °C |

A swept band's curve is its own vref value times the relative curve. The relative curves use the shape bands' own vref points from the same run, because each point's time step follows its expected frequency, and the ring reads a few tenths of a percent higher with a finer step. The shape bands are found from the scan with a margin of one count instead of the usual 0.4, so that the later correction of the middle temperature can't move a band outside them. The bench then checks that every band the search can reach lies between them.

Every band at vref at 27 °C is the straight line between −40 and 125 °C, scaled by the ratio of measured to straight-line value of the two shape bands, linearly in band between them. That ratio is printed as `middle_preset_correction_pct` (0.42% at tt) and the bench fails above 1%.

Band 0 is scanned because it is the controller's reset code, which the model is asked for while the loop is off. Bands 13 to 15 are left out, because a search from the MSB reads them only when band 12 runs above 400 MHz. The bench runs the search on the scan with the wide margin and scans any band it could read that is missing, so a faster ring adds those bands rather than failing.

### Points

Each temperature runs in one ngspice process, and its first point is at vref. That point starts from the operating point with pd low and ring1 held apart, and settles for 16 ns. The mean levels of the ring supply (`vring`) and the mirror gate (`pbias`) over its window then become initial conditions for every later point in the process, through `alterparam` and one `reset`. Later points change the band and vctrl with `alter`, which needs no reset, and settle for 7 ns plus 24 ns for every volt they lie from vref (18 ns at 1.3 V). The ring's supply varies by only ±5 mV between bands at one vctrl, so a band step at vref starts within 0.8% and is within 0.1% after 5 ns. Each point is then measured over 5 cycles as before, and a point whose two half windows differ by more than 1.5% still fails. Both shape bands are measured twice at each end temperature, once in the scan and once at the start of their shape run, and the bench fails if the two readings differ by more than 0.5% (`oscillator_repeat_pct`, 0.22% at tt and 0.34% at ss and ff). Most of that difference is the time step, which in the scan follows a guessed frequency.

## Where the time goes

Profiling a copy of the 125 °C shape run at tt with `rusage` showed these costs:

| item | cost |
|---|---|
| `alterparam` and `reset` | 1.5 s a time, because the whole netlist is parsed and expanded again |
| operating point with the ring held apart | 0.45 to 0.8 s, about 500 Newton iterations of gmin stepping |
| transient | 4.8 Newton iterations a time point, 4.2 ms a time point with the machine loaded (3.3 ms when it was quieter) |
| ngspice start | 2.3 s to parse the kit and the cells |

The first form of the bench paid the reset on every point, over a third of its oscillator time.

We did not coarsen the time step. With a maximum step of 1/20 of a period, band 4 at vref (tt, 27 °C) read 667.9 MHz, against 671.3 MHz at 1/32 and 673.3 MHz at 1/39, so the step rule stays at 1/32.5 of the expected period.

## Accuracy

The shape model was tried on the full tuning grids of the earlier form of the bench (tt at 04:28, ss at 04:03 and ff at 04:11 UTC, schematic, `signoff sim`, 2026-12-22). We rebuilt each grid from its own vref column and two shape bands, then compared them at every lock point of every reachable band, ratio and temperature:

| | tt | ss | ff |
|---|---|---|---|
| frequency error of the rebuilt curve at the grid's lock points (worst) | 0.13% | 0.34% | 0.22% |
| lock vctrl (worst difference) | 4.9 mV | 10.1 mV | 10.1 mV |
| least phase margin, grid against rebuilt, trim table of 04:50 UTC | 50.99° against 50.99° | 43.19° against 43.89° | 56.32° against 56.82° |
| the same, trim table of 05:19 UTC | 50.84° against 50.86° | 43.64° against 43.93° | 57.84° against 57.84° |

The worst case at ss is band 3 at 125 °C and 1.04 V. The rebuilt curves are smoother than the grid where the curve is steepest (between 0.625 V and vref at −40 °C), and there they give up to 2.3% less gain, which is why the rebuilt margin at ss can be up to 0.7° higher. At tt the straight line between the ends missed the measured 27 °C preset by 0.13 to 0.35%. After the correction by the two shape bands it missed by 0.08% at most.

The chained starts were compared with points run to 70 ns from their own operating point, with no supply initial condition, and measured from 40 to 70 ns (tt, copies of the bench's deck, 05:00 UTC). Band 3 at 27 °C read 652.9, 798.0 and 855.7 MHz at 0.625, 1.075 and 1.3 V in the bench, against 653.4, 798.0 and 855.1 MHz fully settled, so within 0.07%.

## Attempts

All runs are at tt, schematic, through `signoff sim build/config/model.toml model --corner tt` on 2026-12-22, with the CPU time from `python3 -m osscpclk.cpu`. The machine was shared, with a load average of 7 to 12 on its 8 cores, and a time point of the oscillator's transient cost 3.3 ms in a quiet moment and 4.2 to 5.6 ms under load, so the figures below vary by tens of seconds from run to run.

| run (UTC) | change | oscillator points | CPU total (blocks) |
|---|---|---|---|
| 04:29 | first form: 16 bands at 3 temperatures, 8 bands at 5 levels and 3 temperatures | 144 | 692 s (640 s) |
| 04:42 | shape bands, scan of 16 bands at the two ends, supply initial condition from the point before (one reset a point) | 58 | 290 s (241 s) |
| 04:49 | `alter` instead of a reset, scan of bands 1 to 12 | 52 | failed: the model was asked for band 0 at reset |
| 04:52 | scan of bands 0 to 12 | 54 | 319 s (264 s) |
| 04:56 | settling by distance from vref, pherr ladder from 1.25 to 3.5 ns, the pulse runs in one process | 54 | 297 s (246 s) |
| 05:11 | both shape bands repeated at vref at the ends, so that the relative curves come from one run | 56 | 275 s (223 s) |
| 05:20 | the same bench, with the trim table of 05:19 | 56 | 287 s (240 s) |

In the 04:56 run the five oscillator processes took 190 s, the pump pulses 22 s, the pherr ladder 25 s, and the bias, pump DC and power-up runs 10 s. The controller and model in Icarus took 51 s.

Phase margin fell from 58.7° to 51.0° between the 04:42 and 04:52 runs because the controller's trim table changed at 04:50 (band 3 took trim 7). The grid of the 04:28 run gives 50.99° with that table. The table changed again at 05:19, and the runs below use it.

## Present figures

Schematic, `signoff sim build/config/model.toml model --corner X`, 2026-12-22, with the bench as it stands and the trim table of 05:19 (tt started at 05:20, ss at 05:24 and ff at 05:29 UTC):

| figure | tt | ss | ff |
|---|---|---|---|
| `pm_min_deg` | 50.75 (band 7, trim 7, N = 20) | 45.01 (band 7, trim 7, N = 16) | 54.00 (band 9, trim 7, N = 24) |
| `lock_time_us` | 24.00 | 24.64 | 23.72 |
| `ramp_lol_cycles` | 0 | 0 | 0 |
| `ramp_vctrl_min_v`, `ramp_vctrl_max_v` | 0.732, 1.033 | 0.665, 1.158 | 0.683, 1.092 |
| oscillator points | 56 | 56 | 62 |
| CPU total (blocks) | 287 s (240 s) | 324 s (264 s) | 398 s (350 s) |

The budget of about 250 CPU-s is not met. At ff the bank runs fast enough that the search reads bands 13 to 15 for N = 16 to 18, so the bench scanned them in two more processes, each with its own start, reset and first point. The phase margin misses at ss. The full grid of the 04:03 run gives 43.64° with the same trim table, so the miss does not come from the reduced sweep. At ff the least margin is band 9 at 125 °C, which locks at 1.09 V, where the ring's curve has flattened to 74 MHz/V between 1.075 and 1.3 V. The full grid measured the same two levels, so it would see the same segment.

The fault `filter_resistor_short`, applied with `patch -p1` to a copy of the project and run the same way at tt (05:16 UTC, trim table of 04:50), measured R = 3.64 kΩ and gave `pm_min_deg` = 7.22, so `phase_margin` fails as it must. That run took 284 CPU-s.

Ways that remain: take the supply levels for the end temperatures' shape runs from the scan's log, which saves two repeat points and two resets (about 10 s), merge the pherr ladder into the pulse process (one ngspice start, about 2 s), and choose the scanned bands from band 8's place at each corner, so that ff scans 6 to 15 in the first pass rather than adding them in a second.

## With the whole-node C2, the sampled margin and the lock phases

The bench now also reads three capacitances on vctrl (an ac point each in the bias, pump DC and one oscillator process), the pump's turn-on from the lock window's run, and the divider's delay from a run of its own (about 6 CPU-s). The lock runs cover both temperature ends and three phases of div at each ratio, 117 runs at tt and 78 at ss and ff, where one run a ratio was made before. Calibration now runs with the loop open as one div clock between code changes, so the controller's runs in Icarus took about 20 CPU-s in all instead of 51.

| figure | tt | ss | ff |
|---|---|---|---|
| CPU total (blocks) | 237 s (215 s) | 241 s (221 s) | 331 s (310 s) |
| oscillator points | 56 | 56 | 62 |

These are the runs of `build/work/model-model-CORNER` on 2026-12-23 (schematic with the extracted pump). A tt run of the bench before these changes took 235 CPU-s in its blocks alone (`build/work/model-tt`, whose controller runs did not start because cocotb was not installed). The machine was shared with other runs, which moves such figures by tens of seconds.
