# Feed attempt: offset from ibn and a PTAT part, mirror 1 to 4, first sizing

On the second ring of the ring's redesign, the first sizing of the feed put about 0.5 mA through the ring at the preset: mirror 2 and 8 × 30/1.5 µm lvt, V-to-I 40/1 µm with 23 squares, offset as Vgs / R on 28 squares and as a copy of ibn, both from filtered bias levels. The 1 to 4 ratio held within 1% everywhere (schematic, `signoff sim signoff/osscpclk.toml vco --corner tt,ss -j 3`), but the current was too low for the faster ring's band 0 and rose with temperature, which the new ring, faster hot at a fixed current, does not want:

| figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ss, 125 °C |
|---|---|---|---|---|
| `f_top_preset_mhz` | 598.7 | 677.1 | 498.0 | 575.1 |
| `drift_pct` | 20.9 | 20.8 | 22.8 | 23.1 |
| `span_min_pct` | 65.7 | 39.6 | 67.0 | 43.0 |
| `kvco_mhz_per_v` | 387.2 | 239.8 | 327.5 | 241.1 |
| `mirror_ratio_error_pct` | 0.31 | 1.63 | 0.55 | 0.78 |
| `supply_pushing_mhz_per_v` | 32.5 | 35.6 | 59.7 | 39.2 |
| `control_noise_dbc_hz` | -96.3 | -98.3 | | |

The ring's curve goes as I^0.87 cold and I^0.65 hot, so a current that rises when hot gives too much gain cold and too little span hot, and the undegenerated ibn copy carried 9 to 12% of the control noise. That led to the offsets of the next attempt, which fall with temperature and are degenerated.
