# VCO band step: three attempts at 6%

The row `vco_step` asks that the largest step between adjacent bands at the 0.85 V preset, between 380 and 735 MHz, be 6% or less. Band 0 must reach 735 MHz at the preset at the slow corner and band 15 must stay under 380 MHz at the fast corner, so the bank spans about 735/380 times the spread s of one band between those corners. With 16 bands the step is about (1.93 × s × 1.05)^(1/15) − 1, and 6% needs s of 1.18 or less. The first ring's spread was about 1.45, which gives 7.5%.

## Attempts

| # | change | spread of band 0 / band 15 at the preset | largest step | run |
|---|---|---|---|---|
| 1 | graded thermometer bank of 15 units, new ring, the first V-to-I (offset 5 × ibn, 30 squares) | 1.46 / 1.70 (ff −40 °C against ss 125 °C) | 5.4 to 8.7% at ss 125 °C, bank ratio 2.52, band 15 still over 380 MHz at ff | hand deck, ss 125 °C and ff −40 °C |
| 2 | offset half (vdd − Vgs)/R and half about Vgs/R, V-to-I of 40 squares, units made smaller | 1.54 / 1.84 (ff against ss, both temperature ends) | 10.1% at ss, 9.4% at ff, band 15 at 432 to 439 MHz at ff | `signoff sim build/config/vco.toml vco --corner ss` and `--corner ff` |
| 3 | bank scaled up by 1.35 in area and header 1 to 15, so that both ends at the preset are met | 1.56 / 1.86 (ff against ss, both temperature ends) | 12.2% at ss −40 °C, 11.7% at ss 125 °C, 10.6 to 10.7% at ff | the same two commands, final cell |

All runs are schematic, made on 2026-12-22. The figures of attempt 1 came from points measured 16 to 30 ns after pd fell, which had not fully settled (see the note on the bench's settling), so its steps carry an error of a few percent each. Its spread was measured at the same time on the same band and is good to about 2%.

## Analysis

The spread is set by the corners themselves. At ss the res_high_po is 14% high, the MIM is 11.5% high per area and 0.095 µm wider at each edge (about 15 to 19% in all for units of 5.3 down to 2.8 µm), and the devices are slow; at ff all three move the other way. A ring current derived from a resistor is lower at ss, which widens the spread instead of closing it. The only quantities that move against the process are threshold voltages and a beta multiplier's 1/µ, each by 10% or so, and the beta multiplier's current goes as 1/(µR²), so in the bias bench `ibn` came out 1.5 times higher at ff than at ss (9.3 against 6.1 µA at −40 °C, 13.9 against 9.0 µA at 125 °C). In attempt 1 the supply current alone differed by 1.33 between ff −40 °C and ss 125 °C at the same ring supply, and the MIM supplied the rest of the 1.70 on band 15. Attempt 2 made it worse, because its vdd-referred offset also follows the supply, 1.89 V at ff against 1.71 V at ss.

A spread of 1.18 needs a ring current that tracks the MIM, not only the transistors: for example a current set by a switched capacitor of the same MIM clocked from the reference, or a frequency-locked trim during the band search. Both change the architecture, and neither was tried. With the spread of 1.86 on band 15, the least step that a perfectly graded bank could give is about 9.4% (bank ratio 3.86 at ss and 125 °C). The measured largest steps are 1 to 3 points above that, because the units were graded on points that had not settled and were then scaled together. A regrade on settled points at ss and 125 °C should bring them near 9.4%, still over the row.
