# CPU cuts in the output buffer, divider, PFD, bias and loop benches

We went through five benches looking for CPU that could go without moving a printed figure. One cut stays: the output buffer's steady run now stops at 120 ns in place of 160 ns. The other benches are unchanged, for the reasons below.

Every run was made on 2026-12-23 with `signoff sim signoff/osscpclk.toml BENCH --corner C --out build/work/cuts-BENCH-C-before` (or `-after`). All blocks are schematic, except that the loop bench simulates the pump's extracted layout (C only). Other benches ran on the machine at the same time, and an unchanged deck took 25 to 40% more CPU from one run to the next (the output buffer's switching deck took 105 and 148 CPU-seconds at tt). So the tables give time points beside CPU-seconds, and the hand comparisons were run back to back.

## Where the time goes

Nearly every transient in these benches runs at its largest step for almost all of its length, and three quarters of the analysis time is device evaluation (in the loop check, 248 of 323 s went to matrix load, and in the settling run 144 of 197 s). Parsing the kit and our cells costs well under a second a process: the bias bench's filter deck, one operating point and two AC points, took 0.24 CPU-seconds in all, and a loop ring point costs the same inside a shared process as alone (four points in 28 s, one point in 7 to 8 s). Joining processes, `alter` in place of `reset`, and save lists therefore had almost nothing to take. What is left is simulated time that no figure reads.

## Output buffer

The steady run reads its figures over the last 25 VCO periods before the stop. At ss and ff the buffer starts up on the reference, and the first VCO pulse reaches `out` at 65.8 ns (ss) and 65.5 ns (ff). With the stop at 120 ns the window starts at 78 ns, which is still a whole number of reference periods before the stop and still holds one reference rise and fall. The switching and power-down decks are unchanged.

| run at tt | before | after |
|---|---|---|
| steady, time points | 17,144 | 12,860 |
| steady, CPU-s | 23.79 | 23.77 |
| switching, CPU-s (same deck) | 105.31 | 147.79 |
| power-down high and low, CPU-s (same decks) | 11.82, 11.36 | 20.44, 21.09 |
| whole bench, CPU-s | 152.72 | 213.58 |

The after run met a heavier load, as the unchanged switching deck shows. Run by hand back to back at tt, the steady deck took 26.76 and 25.69 CPU-s at 160 ns and 19.10 and 21.55 CPU-s at 120 ns, so the cut saves about 6 CPU-s of the bench's 150 at each corner.

| figure | tt before | tt after | ff, 160 ns | ff after |
|---|---|---|---|---|
| `rise_ps` | 86.48 | 86.48 | 71.83 | 71.83 |
| `fall_ps` | 71.42 | 71.42 | 55.75 | 55.75 |
| `duty_pct` | 51.42 | 51.42 | 51.49 | 51.49 |
| `runts` | 0 | 0 | | 0 |
| `switch_ref_cycles` | 2.561 | 2.561 | | 2.559 |
| `pd_ref_cycles` | 2.275 | 2.275 | | 2.273 |
| `pd_runts` | 0 | 0 | | 0 |
| `power_mw` | 1.432 | 1.432 | 1.566 | 1.566 |

The ff after run is `build/work/cuts-outbuf-ff-after` (168.5 CPU-s). The ff 160 ns column is the old steady deck run by hand with a copy of the header and netlist that signoff writes at ff (the header differs in its title line only). The switching and power-down decks are the same in both versions. At ss we ran only the old steady deck by hand, in the same way, and read it once over its own window and once over the window of a 120 ns stop, since the steps before 120 ns are the same in both. Both gave 103.2 ps, 92.79 ps, 51.17% and 1.307 mW. Unrounded, the largest move was in that ss power, from 1.30694 to 1.30700 mW (0.005%).

We also tried the KLU solver on the steady and switching decks. It saved about 0.5 s of matrix solve time in 25 s, which is inside the spread of repeated runs, and it moved the power in its sixth digit, so we dropped it.

## Divider

No change. The bench took 60.03 CPU-s at tt. We tried stopping the 2 GHz run of each ratio, and the 600 MHz lock run, one input cycle after the second whole output period that the script counts. The deck measured the first output edge that comes four input cycles or more into the run, stopped the clock two output periods and one input cycle later, and the script repeated the deck at full length if that measure failed. Every figure and every count held (`count_errors` 0, `n24_count` 24, `power_mw` 0.2097 at tt and 0.2505 at ff, `fmax_ok_ghz` 2), but the CPU did not fall:

| | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| time points, four ratio runs | 33,057 | 31,591 | 35,464 | 33,631 |
| time points, lock run | 3,471 | 3,038 | 3,698 | 3,232 |
| CPU-s | 60.03 | 60.36 | 101.56 | 107.06 |

The ff before run is the old deck run by hand in `build/work/cuts-divider-ff-before`, with the header and netlist that signoff wrote for `build/work/cuts-divider-ff-after`. Stopping the 1.6 GHz and 300 MHz runs early as well would have needed the next run's pulse source moved with `alter` before it starts. A pulse source altered before its delay has passed gets no breakpoints at its corners, so its 50 ps edges would be sampled at up to 500 ps. We saw this in a hand deck, and the loop check's PFD enable edge, altered the same way, has no time point at its corners either. The enable comes 10 ns before the compared edge, so no figure of the check depends on it. Note also that a transient left paused at a `stop` made the next one in the same process slower: a first version that left each ratio's run paused took 83.6 and 71.9 CPU-s at tt in two bench runs, and 91.0 against 64.4 CPU-s by hand beside the old deck. Any later use of early stops must let each transient run to its end.

## PFD

No change. The bench took 33.22 CPU-s at tt (`reset_pulse_ns` 2.8641, `up_minus_dn_ns_at_1ns` 1.0032, `pherr_small` 0, `pherr_large` 8, `en_low_pulses` 0, `complement_skew_ps` 20.93). Each of the six phase offsets runs 260 ns, and the script reads pulses up to 253.5 ns, where the last pulses of the +5 ns offset end. The first 70 ns, with `en` low, are what `en_low_pulses` reads. A save list gave byte-identical outputs and 10.6 against 11.0 CPU-s for two offsets, inside the spread. KLU took 35.6 against 34.0 CPU-s for all six.

## Bias

No change. The bench took 14.11 and 13.82 CPU-s at tt, −40 and 125 °C. The window ramp (5.1 s), the 1 ms slow start (3.9 s), the start-up run (3.2 s) and the preset from the top rail (1.4 s) each run at their largest step over a stimulus that a figure reads. The figures are printed to six significant digits, so no change of step or run length could keep them. A save list on the window run wrote the same bytes in 4.90 against 4.83 CPU-s.

## Loop

No change. The bench took 710.1 CPU-s at tt (`build/work/cuts-loop-tt-before`, extracted pump) with these parts:

| part | CPU-s | time points |
|---|---|---|
| ring points (four runs of one point, one of four points, one of two, one 490 ns point) | 145.7 | |
| settling run, 3 µs | 200.1 | 34,258 |
| model's pump, filter and PFD runs | 33.8 | |
| ten-cycle check | 325.6 | 17,189 |

Its figures were `preset_band` 5, `preset_vctrl_v` 0.8063, `check_vctrl_v` 0.805, `start_error_ns` 5.305, `lock_error_ps` 25.29, `freq_error_ppm` 15.9, `settled_vctrl_v` 0.8064, `step_error_pct` 8.38, `check_ring_offset_ppm` 678, `check_open_vctrl_drift_mv` 0.01, `check_start_error_ns` 0.976, `check_end_error_ps` −71.6, `check_count_errors` 0, `check_vctrl_step_mv` 6.521, `check_correction` 1 and `power_mw` 4.121.

The check runs at its 33 ps step for nearly all of its points, and its operating point costs about 10 s. The settling run sits at its 100 ps step throughout, and the 30 ns after its last reference edge are 1% of it. The check closes the loop at a divider edge 13 to 53 ns after its 60 ns open-loop hold, and a shorter wait would close it from another state, which moves its figures. The model's runs belong to the model bench's decks. We found nothing here that could go without moving a figure, so the bench was run once.
