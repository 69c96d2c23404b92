# Feed attempt: mirror 1 to 3 on the final ring

This is the feed in the cell (see the note on the feed): mirror 2 and 6 × 72/1.5 µm lvt, replica on a copy of the diode current, offset `xmoff` 56/2 µm on 4.7 squares behind a 5 µs filter, V-to-I 2 × 58/1 µm on 10.2 squares, on the final ring of the ring's redesign (stages of 3.3/0.15 and 11/0.15 µm, units of 4.07 to 7.02 µm). The sizes came from a fit of the ring's frequency against its current over the earlier runs, weighted so that the supply headroom at ss and -40 °C came first.

Schematic, `signoff sim signoff/osscpclk.toml vco --corner tt,ss,ff -j 3`; the rows this attempt misses:

| figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ss, 125 °C | ff, -40 °C | ff, 125 °C | limit |
|---|---|---|---|---|---|---|---|
| `f_top_preset_mhz` | 825.1 | 742.8 | 712.9 | 649.8 | 982.3 | 861.7 | ≥ 735 |
| `span_min_pct` | 50.9 | 46.6 | 48.4 | 48.1 | 49.6 | 43.5 | ≥ 48 |
| `kvco_mhz_per_v` | 334 | 270 | 307 | 276 | 318 | 267 | ≤ 320 |
| `supply_headroom_v` | 0.421 | 0.573 | 0.303 | 0.449 | 0.546 | 0.690 | ≥ 0.3 at ss |

The supply headroom, the ratio, the pushing, the noise and the bottom band are met. At ss and -40 °C the headroom caps the current at 1.3 V near 0.86 mA, and the high side of the lock band needs 16% above the preset, so the preset current cannot exceed about 0.7 mA, which puts band 0 at 713 MHz. When hot the ring's curve flattens (f as I^0.6 at ss and 125 °C against I^0.87 cold), so the span asks the V-to-I for a larger share of the current hot than the gain limit allows it cold, and the offset that falls with temperature to give that share also takes band 0 at ss and 125 °C down to 650 MHz. The fit found no mix of the available offsets (Vgs / R from the bias stack, a PTAT part, a copy of ibn) and V-to-I that meets the top band at ss, the span hot and the gain cold together with 0.3 V of headroom; relaxing the headroom to about 0.2 V at ss and -40 °C met those rows in the fit but failed the pushing and the ratio there in the run of the first attempt recorded here. A ring some 10% faster at ss and -40 °C on the same supply, or a curve that flattens less when hot, would leave room for all of them.
