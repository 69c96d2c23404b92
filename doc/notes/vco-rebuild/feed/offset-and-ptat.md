# Feed attempt: Vgs / R offset with a PTAT share, mirror 1 to 4

On the second ring of the ring's redesign (stages of 3/0.15 and 9/0.15 µm, the first unit grading), the mirror was 2 and 8 × 48/1.5 µm lvt (1 to 4) with the diode-side cascode, and the offset was Vgs / R from the two drops of a 16/1 µm bias stack (`xmoff`, 13/2 µm, 4.2 squares) plus the difference of two drops over 4 squares (`xmoffptat`, 80/1 µm), each gate behind its own 5 µs filter. The V-to-I was 2 × 48/1 µm with 12.5 squares. The mix was chosen with a fit of the ring's frequency against its current from the earlier runs, so that the preset current at ss held band 0 at 735 MHz at both ends and the span held hot.

Schematic, `signoff sim signoff/osscpclk.toml vco --corner tt,ss,ff -j 3`:

| figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ss, 125 °C | ff, -40 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| `f_top_preset_mhz` | 956.8 | 826.5 | 828.7 | 723.3 | 1129 | 954.8 |
| `f_bottom_preset_mhz` | 339.2 | 310.1 | 265.4 | 244.3 | 443.1 | 397.2 |
| `span_min_pct` | 48.3 | 47.7 | 43.4 | 48.0 | 48.2 | 44.9 |
| `mirror_ratio_error_pct` | 1.64 | 1.83 | 5.61 | 4.28 | 0.55 | 3.86 |
| `supply_pushing_mhz_per_v` | 43.6 | 38.5 | 127 | 52.5 | 26.3 | 29.4 |
| `supply_headroom_v` | 0.344 | 0.503 | 0.236 | 0.387 | 0.467 | 0.615 |
| `control_noise_dbc_hz` | -100.8 | -100.6 | | | | |

It missed because the ring current at ss and -40 °C was too high for the supply. At the lock point `vring` sat 0.32 V under vdd, the header was near triode and the replica, which then ran on a fixed copy of ibn, left the diode's drain 38 mV under `vring`, so the ratio moved with vdd (127 MHz/V of pushing) and fell to 3.8 at 1.3 V, which cut the span there to 43%. The offset device `xmoff` also ran near triode under a mirror gate of 0.7 V and passed vdd into the current. The band 15 misses at ff come from the spread of the current between ss and ff (1.27 at a fixed temperature), which the bank of that ring could not cover. The replica now runs on a copy of the diode's current and the mirror is 1 to 3.
