# VCO band units regraded for the faster ring

The faster ring's own capacitance is larger, so the first grading (units of 2.77 to 5.25 µm) moved it less. On a bench supply of 1.25 V at ss and 125 °C, band 0 over band 15 fell from 3.89 on the first ring to 2.90 on the widened ring (3/0.15 µm NMOS, 9/0.15 µm PMOS), and the vco bench on the old feed put band 15 at the preset at 457 MHz at ff and −40 °C and 520 MHz at ff and 125 °C, against 380 MHz (schematic, indicative, because the feed is the old one).

We scaled the MIMs up and graded them again, with the switches unchanged. A first grading on a fixed 1.26 V of `vring` gave steps of 8.5 to 9.8% there, but 9.7 to 13.4% in the vco bench, because the feed holds the ring's current nearly constant at the preset and `vring` then falls by 33 mV from band 0 to band 4. So the units are graded on a constant current of 0.79 mA, the old feed's current at the preset at ss and 125 °C, which reproduces the bench's band 0 and band 15 within 0.6% and its `vring` within 5 mV (scratch, the ring fed from a bench current source with 0.5 pF on `vring`, 50 steps a cycle). Three rounds, each scaling every unit by the ratio of the wanted step to its measured step, gave 9.50 to 9.71% per step and 3.94 from band 0 to band 15.

The units now run from 4.07 to 7.02 µm. The units of stage 1 no longer stand out on a constant current, so the sizes grow almost steadily along the code (unit 5 is a little smaller than unit 4). The largest switch is now about 0.02 µm per fF of its MIM, which keeps its on-resistance times the MIM near 30 ps, small against band 15's period. The dummy unit is sized like unit 10.

| figure, vco bench on the old feed | first ring | this ring | row |
|---|---|---|---|
| step_max_pct, ss 125 °C | 11.7 | 9.66 | 6 |
| step_max_pct, ff −40 °C | 10.6 | 9.05 | 6 |
| f_bottom_preset_mhz, ff −40 °C | 357.8 | 315.7 | 380 or less |
| f_bottom_preset_mhz, ff 125 °C | 360.4 | 370.5 | 380 or less |
| f_top_preset_mhz, ss 125 °C | 747.7 | 729.8 | 735 or more |

The first ring's figures are those of the oscillator's design note. This ring's are from `signoff sim signoff/osscpclk.toml vco --corner C --at temp=T` on this cell (schematic). Band 0 at the preset at ss and 125 °C misses by 0.7% on the old feed, whose current at the preset was set for the first ring. The range rows are judged again once the new feed is in.
