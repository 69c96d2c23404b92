# Whole transistor loop in one run

The loop bench has a second form, selected with `OSSCPCLK_LOOP=whole` and run by `make loop-whole`, in which the top level with every block on transistors settles from the preset codes in one run. It uses the ten-cycle check's deck with the divider placed 5 ns late and 75 reference cycles (3 µs) in place of 10.25, so the ring starts at `check_vctrl_v` after the same 60 ns of open loop. This form used to print only its lock figures and power, and `signoff sim` then failed the model and ten-cycle rows as missing, so the target exited 1 after the whole simulation had run. It now prints every loop row from what this one run measures.

## What the whole run prints

| figure | how the whole run measures it |
|---|---|
| `lock_error_ps` | largest ref-to-div phase error over the last ten reference cycles |
| `freq_error_ppm` | `clk_out` edges from the tenth reference edge before the end, against 600 MHz |
| `settled_vctrl_v` | vctrl at the last reference edge |
| `check_count_errors` | ring cycles in each of the last ten complete divider periods, which lie in lock, against 24 |
| `check_vctrl_step_mv`, `check_correction` | vctrl from 2 ns before to 30 ns after the first compared reference edge, and whether it moved the way that cancels the 5 ns error |
| `check_ring_offset_ppm`, `check_open_vctrl_drift_mv` | the open-loop start, read as in the ten-cycle check |
| `power_mw`, `power_BLOCK_mw` | the supply and each block's meter over the last ten reference cycles |
| `step_error_pct` | largest per-cycle difference between the model's phase error and the run's, as a share of the first error |
| `step_c2_pf` | C2 that the model used |

The two check rows read their figures as they read the ten-cycle check's, but in this form the counted periods are the last ten of a 3 µs settle and the first correction answers a 5 ns error, not a 1 ns one.

The model starts with the run's first phase error at its own lock point (`preset_vctrl_v`), not at `check_vctrl_v`. Its oscillator is the table of short ring points, which gives 600 MHz at `preset_vctrl_v`, while the run's ring gives 600 MHz at `check_vctrl_v` because its bank plates have settled by then. Both therefore start at the target frequency. C2 is the top level's whole vctrl node. The bench takes the settling run's node from the model's block runs, removes that deck's 30 fF of wire and its 0.1 pF stand-in for the oscillator's gate, and adds the top level's wire and the oscillator's input capacitance. That capacitance is measured as the model bench measures it, by one oscillator point at vref at the corner's temperature.

## Run at tt

`make loop-whole CORNER=tt` ran once on 2026-12-23 in a clone of commit 7226902, with `benches/loop.py` as changed for this note and the pump drawn and extracted by `make layout`. Every other block is the schematic. The run exited 0 after 37.3 minutes of wall time at 100% of one core. The make command used 2,244 CPU-seconds (`/usr/bin/time`), 2,222 of them in the bench: 171 in the seven ring-point runs, 2,000 in the whole run and 45 in the model's block runs.

| figure | value | row and limit |
|---|---|---|
| `preset_band` | 5 | |
| `preset_vctrl_v` | 0.8065 | |
| `check_vctrl_v` | 0.8052 | |
| `start_error_ns` | 4.998 | |
| `lock_error_ps` | 21.51 | `lock_typical` and `lock`, 200 at most |
| `freq_error_ppm` | 53.7 | `lock_frequency_typical` and `lock_frequency`, 500 at most |
| `settled_vctrl_v` | 0.8027 | |
| `check_ring_offset_ppm` | 34 | |
| `check_open_vctrl_drift_mv` | 0.01 | |
| `check_count_errors` | 0 | `loop_check_count`, 0 at most |
| `check_vctrl_step_mv` | 40.750 | |
| `check_correction` | 1 | `loop_check_correction`, 1 at least |
| `power_mw` | 4.146 | `power`, 30 at most |
| `step_error_pct` | 6.68 | `model_agreement`, 20 at most |
| `step_c2_pf` | 0.998 | |

The blocks' power splits as 1.688 mW in the oscillator, 1.437 mW in the output buffer, 0.636 mW in the pump, 0.211 mW in the divider, 0.119 mW in the bias generator, 0.047 mW in the PFD, 0.008 mW in the window and 0.000 mW in the filter.

The largest difference between the model and the run lies at the thirteenth reference edge, in the undershoot, where the run reads −808 ps and the model −474 ps. Over the last ten cycles the run's error goes from −21.5 to −4.1 ps while the model's stays between +141 and +153 ps. We have not traced that difference. The run's vctrl settles 2.5 mV under `check_vctrl_v`, so at the end of the run its ring gives 600 MHz at a lower vctrl than over the check's stretch, and the model's table does not hold that.

The whole form was not run at ss or ff, and the two-run form was not run with this change. Its printed figures now come from the same helper functions as the whole form's, with the same names and formats, and pytest covers both.
