# Corner crossings

The sign-off corners pair slow devices with a hot die, low supply and high passives (ss, 1.71 V, 125 °C) and fast devices with a cold die, high supply and low passives (ff, 1.89 V, −40 °C). The specification's ranges also allow the crossings below, and each block's shortest testbench was run once at each of them outside CI. The configuration `benches/crossings.toml` includes `signoff/osscpclk.toml` and adds only these four corners, so every figure is judged by the same rows as in sign-off. It is kept out of `signoff/` because CI runs every configuration there.

| corner | devices | vdd | temperature | res and cap |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | −40 °C | high |
| `ff_hot` | ff | 1.71 V | 125 °C | low |
| `ss_low_rc` | ss | 1.71 V | 125 °C | low |
| `ff_high_rc` | ff | 1.89 V | −40 °C | high |

For the benches whose rows hold at both temperature ends (bias, pump, VCO and the PFD's flag bench `pfd_flag`), `ss_cold` repeats the −40 °C point of the sign-off ss corner, `ff_hot` differs from the 125 °C point of the ff corner by its supply alone, and `ss_low_rc` and `ff_high_rc` differ from the sign-off points by their passives alone. The PFD bench `pfd`, the divider and the output buffer run at the corner's own temperature in sign-off, so all four crossings are new for them.

Every figure here is schematic. Each run is one point at the corner's own temperature, which `--at` pins for the benches whose rows carry both temperature ends. The runs were made on 2026-12-22, one ngspice process each and two at a time, with this command for bench B and corner C at temperature T:

```
signoff sim benches/crossings.toml B --corner C --at temp=T -j 1 --out build/crossings/B-C
```

The pump bench also took `--samples 0`, since the mismatch samples run at the typical corner only. The printed output of each run is kept in `build/crossings/B-C.txt`, with its decks and waveforms in `build/crossings/B-C/spec`.

## Results

A figure in bold misses its row.

### Bias generator, loop filter and window (`bias`)

Run from 04:46 to 04:50 UTC on `cells/biasgen.spice`, `loopfilter.spice` and `window.spice` as last changed at 02:34 UTC.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `bias_vref_low` | `vref_v` | ≥ 0.82 V | 0.8395 | 0.8429 | 0.8576 | **0.8185** |
| `bias_vref_high` | `vref_v` | ≤ 0.88 V | 0.8395 | 0.8429 | 0.8576 | 0.8185 |
| `bias_icp_r_low` | `icp_r_product_v` | ≥ 0.28 V | 0.3256 | 0.3327 | 0.3420 | 0.3196 |
| `bias_icp_r_high` | `icp_r_product_v` | ≤ 0.38 V | 0.3256 | 0.3327 | 0.3420 | 0.3196 |
| `bias_startup` | `startup_us` | ≤ 2 µs | 0.289 | 0.071 | 0.099 | 0.268 |
| `bias_powerdown_current` | `pd_current_ua` | ≤ 1 µA | 0.0017 | 0.587 | 0.028 | 0.0019 |
| `window_low_threshold_low` | `vlo_rise_v` | ≥ 0.325 V | 0.385 | 0.386 | 0.392 | 0.376 |
| `window_low_threshold_high` | `vlo_fall_v` | ≤ 0.475 V | 0.404 | 0.408 | 0.415 | 0.393 |
| `window_high_threshold_low` | `vhi_fall_v` | ≥ 1.225 V | 1.270 | 1.284 | 1.299 | 1.239 |
| `window_high_threshold_high` | `vhi_rise_v` | ≤ 1.375 V | 1.293 | 1.296 | 1.324 | 1.262 |

### PFD (`pfd` and `pfd_flag`)

Run on 2026-12-24 on `cells/pfd.spice` with the clocked keeper in the flag's slave latch (the work tree that became commit 3e193d9, which adds `benches/pfd_flag.py`), the same command with `--samples 0` for both benches.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `pfd_reset_pulse_low` | `reset_pulse_ns` | ≥ 2 ns | 2.282 | 2.713 | 2.651 | 2.076 |
| `pfd_reset_pulse_high` | `reset_pulse_ns` | ≤ 3 ns | 2.282 | 2.713 | 2.651 | 2.076 |
| `pfd_gain` | `up_minus_dn_ns_at_1ns` | ≥ 0.9 ns | 1.005 | 1.003 | 1.002 | 1.002 |
| `pfd_window_quiet` | `pherr_small` | 0 | 0 | 0 | 0 | 0 |
| `pfd_window_flags` | `pherr_large` | ≥ 1 | 8 | 8 | 8 | 8 |
| `pfd_window_clears` | `pherr_stuck_cycles` | 0 | 0 | 0 | 0 | 0 |
| `pfd_disabled` | `en_low_pulses` | 0 | 0 | 0 | 0 | 0 |

With the slave latch as it was before that commit, `pherr_stuck_cycles` read **9** at `ss_cold` and 0 at the other three crossings (`doc/notes/pfd-flag-stuck-cold.md`).

### Divider (`divider`)

Run from 04:34 to 04:46 UTC on `cells/divider.spice` as changed at 03:21 UTC.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `divider_count` | `count_errors` | 0 | 0 | 0 | 0 | 0 |
| `divider_speed` | `fmax_ok_ghz` | ≥ 1.6 GHz | 1.6 | 2.0 | 2.0 | 2.0 |

### Output buffer (`outbuf`)

Run from 04:34 to 04:46 UTC on `cells/outbuf.spice` as last changed at 02:34 UTC.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `outbuf_runts` | `runts` | 0 | 0 | 0 | 0 | 0 |
| `outbuf_powerdown_runts` | `pd_runts` | 0 | 0 | 0 | 0 | 0 |
| `outbuf_powerdown_clock` | `pd_ref_cycles` | ≤ 4 cycles | 2.28 | 2.28 | 2.28 | 2.27 |
| `outbuf_rise` | `rise_ps` | ≤ 150 ps | 111.0 | 83.7 | 103.2 | 71.8 |
| `outbuf_fall` | `fall_ps` | ≤ 150 ps | 77.4 | 77.2 | 92.8 | 55.8 |
| `outbuf_duty_low` | `duty_pct` | ≥ 45% | 52.22 | 51.37 | 51.17 | 51.49 |
| `outbuf_duty_high` | `duty_pct` | ≤ 55% | 52.22 | 51.37 | 51.17 | 51.49 |

### Charge pump (`pump`)

Run from 05:37 to 05:40 UTC on `cells/chargepump.spice` as changed at 04:37:37 UTC and `benches/pump.py` as changed at 04:02:13 UTC.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `mismatch` | `mismatch_pct` | ≤ 3% | 0.168 | 0.118 | 0.026 | 0.038 |
| `pump_charge_mismatch` | `charge_mismatch_pct` | ≤ 3% | **10.88** | **3.44** | **15.22** | **8.31** |
| `pump_ripple` | `ripple_mv` | ≤ 1.5 mV | 0.540 | 1.095 | 0.777 | 0.634 |
| `pump_off_margin` | `off_margin_mv` | ≥ 170 mV | 454 | 189 | 234 | 408 |
| `pump_replica_settle` | `replica_settle_us` | ≤ 5 µs | 3.87 | 2.31 | 2.99 | 2.92 |

### VCO (`vco`)

Run from 11:37 to 11:46 UTC on 2026-12-23 with the oscillator bench that counts its run lengths in the ring's own cycles, on `cells/vco.spice` as committed in b05b139 except for the V-to-I resistor, which was 39 squares during these runs and was then set back to 40 (see the note on band 0 at the preset). The bench ran to its figures at every crossing, including `ff_hot` and `ff_high_rc`, where the earlier bench stopped. The control-path noise rows are judged at tt alone and have no figure here.

| row | figure | limit | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| `range_low` | `fmin_mhz` | ≤ 400 MHz | 150 | 298 | 231 | 205 |
| `range_high` | `fmax_mhz` | ≥ 700 MHz | 962 | 1045 | 849 | 1232 |
| `band_overlap` | `overlap_min_pct` | ≥ 15% | 78.2 | 39.9 | 56.3 | 71.7 |
| `vco_startup` | `startup_ns` | ≤ 50 ns | 44.4 | 14.2 | 22.5 | 26.4 |
| `vco_top_at_preset` | `f_top_preset_mhz` | ≥ 735 MHz | 801 | 992 | 792 | 1025 |
| `vco_bottom_at_preset` | `f_bottom_preset_mhz` | ≤ 380 MHz | 196 | 331 | 265 | 248 |
| `vco_headroom_high` | `headroom_high_pct` | ≥ 16% | 21.2 | **6.25** | **7.73** | 21.3 |
| `vco_headroom_low` | `headroom_low_pct` | ≥ 16% | 23.2 | **10.1** | **12.5** | 17.1 |
| `vco_span` | `span_min_pct` | ≥ 48% | 54.9 | **15.7** | **21.4** | **43.3** |
| `vco_step` | `step_max_pct` | ≤ 6% | **12** | **10.7** | **10.2** | **12.1** |
| `vco_gain_low` | `kvco_mhz_per_v` | ≥ 215 MHz/V | 423 | **92.5** | **127** | 268 |
| `vco_gain_high` | `kvco_mhz_per_v` | ≤ 320 MHz/V | **423** | 92.5 | 127 | 268 |
| `vco_mirror_ratio` | `mirror_ratio_error_pct` | ≤ 5% | **18.3** | **38.9** | **32.7** | **23.3** |
| `vco_supply_pushing` | `supply_pushing_mhz_per_v` | ≤ 60 MHz/V | **263** | **331** | **363** | **251** |
| `vco_mirror_loop` | `mirror_ugf_mhz` | ≥ 7 MHz | 76.7 | 10.1 | 15.4 | 105 |

### Supply headroom at fast devices, 1.71 V and 125 °C

The ring's feed is budgeted from the headroom between vdd and `vring`, and the crossing of fast devices with 1.71 V and 125 °C is one of the three points where it must hold 0.3 V. The oscillator bench was run there once more on 2026-12-24 (`signoff sim benches/crossings.toml vco --corner ff_hot --at temp=125 -j 1 --samples 0`, 180 CPU-s, schematic, the cell as committed in 72e850f, which is the first ring and feed). Its other figures lie within 1.5% of the run above, which had the V-to-I resistor at 39 squares (band overlap 39.3% against 39.9%, gain 92.0 against 92.5 MHz/V).

| row | figure | limit | `ff_hot` |
|---|---|---|---|
| `vco_supply_headroom` | `supply_headroom_v` | ≥ 0.3 V | **0.0745** |
| (no row at this corner) | `ring_only_mhz` | | 873 |
| (no row) | `ring_common_mode_gain`, fixed points | < 1, one | 0.48, 1 |

The first ring's header leaves 75 mV at its largest current there, with `vring` at 1.59 V at the lock point. The rebuilt ring and its feed (`doc/notes/vco-rebuild/`) have not been run at this crossing.

## Misses

Every miss below is schematic, from the runs above.

| block | row | crossing | figure | limit | on the pending list |
|---|---|---|---|---|---|
| bias generator | `bias_vref_low` | `ff_high_rc` | 0.8185 V | ≥ 0.82 V | no |
| charge pump | `pump_charge_mismatch` | `ss_cold` | 10.88% | ≤ 3% | yes |
| charge pump | `pump_charge_mismatch` | `ff_hot` | 3.44% | ≤ 3% | yes |
| charge pump | `pump_charge_mismatch` | `ss_low_rc` | 15.22% | ≤ 3% | yes |
| charge pump | `pump_charge_mismatch` | `ff_high_rc` | 8.31% | ≤ 3% | yes |
| VCO | `vco_step` | `ss_cold` | 12.2% | ≤ 6% | yes |
| VCO | `vco_gain_high` | `ss_cold` | 420.4 MHz/V | ≤ 320 MHz/V | yes |
| VCO | `vco_headroom_high` | `ss_low_rc` | 7.4% | ≥ 16% | yes |
| VCO | `vco_headroom_low` | `ss_low_rc` | 12.8% | ≥ 16% | yes |
| VCO | `vco_span` | `ss_low_rc` | 20.7% | ≥ 48% | yes |
| VCO | `vco_step` | `ss_low_rc` | 9.9% | ≤ 6% | yes |
| VCO | `vco_gain_low` | `ss_low_rc` | 121.7 MHz/V | ≥ 215 MHz/V | no |
| VCO | `vco_headroom_high`, `vco_headroom_low`, `vco_span`, `vco_gain_low` | `ff_hot` | 6.25%, 10.1%, 15.7%, 92.5 MHz/V | ≥ 16%, ≥ 16%, ≥ 48%, ≥ 215 MHz/V | yes, as at ff 125 °C |
| VCO | `vco_span` | `ff_high_rc` | 43.3% | ≥ 48% | yes |
| VCO | `vco_mirror_ratio`, `vco_supply_pushing`, `vco_step` | every crossing | see the table above | | yes |

Several rows were met with little to spare: the in-phase PFD pulse at `ff_high_rc` (2.078 ns against 2 ns), the divider at `ss_cold` (1.6 GHz, exactly the row's floor, because ratio 31 counted 34 at the next tested frequency of 2 GHz), the bias generator's power-down current at `ff_hot` (0.587 µA against 1 µA), the pump's off margin at `ff_hot` (189 mV against 170 mV), `vhi` falling at 1.239 V at `ff_high_rc` (1.225 V floor) and the VCO's start-up at `ss_cold` (43.9 ns against 50 ns).

## Analysis

At `ss_cold` the pump and VCO figures repeat those of the sign-off ss corner at −40 °C (for example `step_max_pct` 12.2% and `kvco_mhz_per_v` 420 MHz/V in the VCO design note), so those misses are the open rows already listed and are not analysed again here.

### vref at fast devices with high passives

`vref` is the Vgs of the beta multiplier's m1, carried to `vb` by the matched lvt level shift and follower and scaled by about 8/7. The beta multiplier's current goes as 1/R² of its res_high_po, so high passives lower the current and with it Vgs. Fast devices already have the lowest threshold of the process corners, and the sign-off ff corner pairs them with low passives, which raises the current and hides the effect. We checked this with an ngspice `.op` of `biasgen` alone, loaded by the testbench's diodes, on each run's own corner header (schematic, 2026-12-22, deck not kept):

| ff, 1.89 V, −40 °C | core current | `vn` (Vgs of m1) | `vb` | `vref` |
|---|---|---|---|---|
| res and cap low (sign-off ff) | 12.0 µA | 0.754 V | 0.741 V | 0.853 V |
| res and cap high (`ff_high_rc`) | 8.66 µA | 0.724 V | 0.710 V | 0.818 V |

A 28% lower current takes 30 mV off Vgs and 34 mV off `vref`, and the testbench's 0.8185 V agrees with the operating point. The same `.op` at ff with high passives, 1.89 V and 125 °C, a crossing that none of the four runs covers, gave 0.810 V. The Icp·R product rests on the same Vgs and reads 0.320 V, well inside its row, The window's thresholds are taken from `vref` (1.3 V is 26/17 of it), so they follow it down, which is why `vhi` falls at 1.239 V there.

### Charge per pulse in the pump

The pump's figures follow its devices and temperature, and the passives barely move them. `ss_low_rc` gives 15.22%, the same as ss at 125 °C with high passives in the pump's own note (15.2%), and `ff_high_rc` gives 8.31% against 7.6% at ff and −40 °C. `ff_hot` is the one crossing that changes the verdict, at 3.44% against 2.9% for ff at 125 °C and 1.89 V, so the lower supply costs about half a point there. The VBP dip (3.9 to 6.3% of overdrive at these crossings) is still the largest term, as that note describes.

### VCO tuning at slow devices with low passives

Against ss at 125 °C with high passives (in the VCO design note), low passives make the bands faster at the preset (band 0 at 798.9 against 747.7 MHz) and barely faster at 1.3 V (849.7 against 836.6 MHz). The top of each band therefore flattens further. On the lock band (band 5) the frequency rises 74 MHz from 0.4 to 0.85 V and 43 MHz from 0.85 to 1.3 V, the 600 MHz point moves up to 1.03 V, and the gain there is 121.7 MHz/V. This looks like the hot headroom limit of the header and V-to-I that the note on hot compression describes, reached sooner because the V-to-I's lower res_high_po asks for more current at the same `vctrl`. The supply current at 1.3 V was not compared, so that cause is not confirmed.

### VCO testbench at the fast crossings

The curve deck runs each band and `vctrl` for 2.5 ns plus 6.5 expected periods, with a step of 1/50 of the expected period. `benches/vco.py` scales the expected period by process alone, and for ff it takes the period at 1.89 V, −40 °C and low passives. At `ff_hot` band 1 at 1.3 V ran at 975 MHz, 1.7 times the expected period, and at `ff_high_rc` band 11 at 1.3 V ran at 452 MHz, 1.66 times the expected period. Both runs ended with three rising edges after 2.5 ns, one short of the four the measurement needs, so the testbench stopped with `3 rising edges after 2.5 ns`. The saved waveforms show the ring oscillating at full swing in both, so the stop comes from the run length and not from the ring. The step at those points was also only about 30 a cycle. The bench now takes every step and run length from periods measured in the same run, and in the rerun above it printed every figure at both crossings (`ff_hot` in 151 CPU-s).

## Not run

- The VCO's gain at `ff_hot` (92.5 MHz/V), the same hot compression of the mirror as at ff and 125 °C.
- `mismatch_samples`, whose 20 mismatch samples run at the typical corner only.
- The loop, spur, model and logic benches, which are not a block's shortest testbench, and the `[[fault]]` entries.
- Any crossing other than these four. The one further point in this note, ff with high passives at 125 °C, is a `biasgen` operating point and not a testbench run.
