# VCO ring at twice the minimum length was too slow at ss and 125 °C

We wanted every ring device at twice the minimum length for flicker noise. With the PMOS at 0.3 µm the ring could not reach the 735 MHz that band 0 needs at the preset at ss and 125 °C, even with the band units shrunk to 1 µm squares. The ring supply then sat at 1.56 to 1.66 V, close to the 1.71 V supply, so more current bought little frequency.

We compared ring devices on a hand deck (schematic, 2026-12-22) with the first V-to-I, the bias generator, the divider and the output buffer as loads, band 0 with the units at their smallest, 20 ns after pd falls:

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

The last row is the ring we kept. The NMOS is at twice the minimum length and the PMOS stays at the minimum. At 0.2 µm the lvt NMOS kept the ring supply 30 to 50 mV lower than nfet_01v8 at about the same current, which matters at 1.71 V. The phase noise of this ring against the −97 dBc/Hz target has not been estimated yet.
