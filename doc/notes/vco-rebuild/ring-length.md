# VCO ring devices at the minimum length

The plan asks for ring devices at twice the minimum length where speed allows, for flicker noise. Speed does not allow it: every ring device is now at 0.15 µm, the NMOS as nfet_01v8_lvt of 3.3 µm and the PMOS as pfet_01v8 of 11 µm.

## PMOS, first ring

With the PMOS at 0.3 µm the first ring could not reach the 735 MHz that band 0 needs at the preset at ss and 125 °C, even with the band units shrunk to 1 µm squares. The ring supply then sat at 1.56 to 1.66 V, close to the 1.71 V supply, so more current bought little frequency. We compared ring devices on a hand deck (schematic, 2026-12-22) with the first V-to-I, the bias generator, the divider and the output buffer as loads, band 0 with the units at their smallest, 20 ns after pd falls:

| NMOS | PMOS | W (N/P, µm) | ss 125 °C, 0.85 V | ss 125 °C, 1.3 V | ff −40 °C, 0.85 V |
|---|---|---|---|---|---|
| nfet_01v8, 0.15 µm | pfet_01v8, 0.15 µm | 2/6 | 1077 MHz | 1267 MHz | 1538 MHz |
| nfet_01v8, 0.3 µm | pfet_01v8, 0.3 µm | 3/9 | 474 MHz | 521 MHz | 669 MHz |
| nfet_01v8_lvt, 0.3 µm | pfet_01v8_lvt, 0.35 µm | 2/6 | 605 MHz | 671 MHz | 946 MHz |
| nfet_01v8_lvt, 0.3 µm | pfet_01v8_lvt, 0.35 µm | 2/4 | 664 MHz | 705 MHz | 1057 MHz |
| nfet_01v8_lvt, 0.25 µm | pfet_01v8, 0.25 µm | 2/6 | 682 MHz | 726 MHz | 985 MHz |
| nfet_01v8, 0.2 µm | pfet_01v8, 0.2 µm | 2/6 | 818 MHz | 889 MHz | 1171 MHz |
| nfet_01v8_lvt, 0.3 µm | pfet_01v8, 0.2 µm | 3/6 | 730 MHz | 821 MHz | 981 MHz |
| nfet_01v8_lvt, 0.3 µm | pfet_01v8, 0.15 µm | 2/6 | 894 MHz | 1008 MHz | 1309 MHz |

The last row was the first ring, with the NMOS at twice the minimum length.

## NMOS, with the feed's headroom

With 0.3 V left for the feed, band 0 must reach 853 MHz on 1.41 V of `vring` at ss at both temperature ends (see the note on the ring's speed). On that ring-only row, with the final ring's floorplan wires, plate holds and PMOS of 11/0.15 µm (schematic, scratch runs under the vco bench's ss headers):

| NMOS (lvt) | gate area | ss 125 °C | ss −40 °C | current, ss 125 °C |
|---|---|---|---|---|
| 6.6/0.3 µm | 1.98 µm² | 762.5 MHz | 713.0 MHz | 1.41 mA |
| 4.4/0.2 µm | 0.88 µm² | 890.8 MHz | 829.5 MHz | 1.31 mA |
| 3.3/0.15 µm (kept) | 0.50 µm² | 943.4 MHz | 868.8 MHz | 1.25 mA |

At 0.3 µm the NMOS's own gate and drain load outgrow the current they add. On an earlier version of the ring (9 µm PMOS, the first unit grading, 9 to 10 fF of wire a node) 3/0.3 µm gave 687.0 MHz and 6/0.3 µm 757.9 MHz at ss and 125 °C, 4.5/0.2 µm gave 918.7 and 843.4 MHz for 1.21 mA and 3.6/0.18 µm gave 924.1 and 853.4 MHz for 1.11 mA, against 956.5 and 878.5 MHz for 1.08 mA at 3/0.15 µm, so a longer NMOS buys its larger gate with both speed and current, and 0.2 µm misses the cold end. Regular nfet_01v8 at 0.15 µm was slower cold than lvt: on that version, 4.2 µm of it gave 830.1 MHz at ss and −40 °C where 3 µm of lvt gave 878.5 MHz on 5% less current.

## What the shorter NMOS costs

Each NMOS has 0.50 µm² of gate against 0.60 µm² in the first ring, so its flicker noise current at the same bias is about 20% higher. On the jitter bench at tt (estimate, schematic, the lock band's 600 MHz point on the old feed), the ring's own devices gave −107.2 dBc/Hz at 1 MHz and a flicker corner of 339 kHz, against −105.0 dBc/Hz and 827 kHz for the first ring. The larger current per cycle lowers the white part and the stage NMOS carry 53% of the ring's noise at 1 MHz against 70%, so the length costs less than the current buys. The ring's flicker corner is still over the plan's 300 kHz, and its ISF mean of 0.15 (against 0.09) shows where it can be lowered: the rising and falling edges at tt.
