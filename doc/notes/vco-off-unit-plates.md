# Oscillator: the off band units' floating plates

A band unit that is switched off leaves its two MIM bottom plates on the drain of an off nfet, so nothing sets their level except that switch and its junction. Each plate follows its ring node through the MIM with about 1.4 V of swing. The ring starts with its first stage split by an initial condition, so some plates start low and swing down to about −0.47 V, where the off switch conducts a little on every negative peak. Those plates then climb slowly (their lowest point was −0.37 V after 490 ns at tt), and the ring speeds up as they do. The loop bench measures one ring point over the check's own 490 ns for that reason.

We tried a weak bias that holds each off plate near vss, and it moved the oscillator the wrong way, so `cells/vco.spice` is unchanged and the 490 ns point stays.

## What we ran

Hand runs of the loop bench's oscillator deck (`benches/loop_oscillator.sp` as the bench writes it, 33 ps step, 490 ns), with the bias modelled by an ideal resistor from each bottom plate of every unit to vss or to the ring supply. The resistor is only a quick model of a bias device and not a design. The tt runs use the cells of the loop bench's run at tt of 2026-12-23 without signoff's start-up file. The ss runs use the header and cells of the oscillator bench's run at ss and 125 °C (`build/work/vco-ss`), band 0 at the 0.85 V preset, with the start-up file. The ring frequency is taken over the loop bench's two windows, 20 to 45 ns and 80 to 490 ns.

| bias on every off plate | corner, band, vctrl | 20 to 45 ns (MHz) | 80 to 490 ns (MHz) | creep |
|---|---|---|---|---|
| none (as drawn) | tt, 27 °C, band 5, 0.8063 V | 600.001 | 600.375 | +623 ppm |
| 300 kΩ to vss | tt, 27 °C, band 5, 0.8063 V | 592.568 | 592.572 | +5 ppm |
| 100 kΩ to vss | tt, 27 °C, band 5, 0.8063 V | 581.277 | 581.264 | −21 ppm |
| 1 MΩ to the ring supply | tt, 27 °C, band 5, 0.8063 V | 598.508 | 598.379 | −216 ppm |
| none (as drawn) | ss, 125 °C, 1.71 V, band 0, 0.85 V | 733.849 | 735.035 | +1,616 ppm |
| 1 MΩ to vss | ss, 125 °C, 1.71 V, band 0, 0.85 V | 727.089 | 726.101 | −1,359 ppm |
| 1 MΩ to the ring supply | ss, 125 °C, 1.71 V, band 0, 0.85 V | 744.918 | 744.805 | −151 ppm |

## Why a bias near vss fails

Held near vss, a plate swings 0.5 to 0.6 V below ground on every cycle, and the off switch then clamps each negative peak. That clamp removes the creep once the bias is strong enough (300 kΩ and below), but it costs the ring 1.2 to 3.1% at band 5, and at 1 MΩ (ss, band 0) the creep is still there with the other sign. At ss and 125 °C, band 0 at the preset fell from 733.8 to 727.1 MHz, while the oscillator bench's row asks for 735 MHz and already misses it there by 0.4 MHz.

A bias to the ring supply keeps the plates above ground, so the switch never conducts, and band 0 at ss rose to 744.9 MHz. But those plates then reach 2.2 V (2.9 V in the first 20 ns), more than a 1.8 V nfet's drain should see with its gate at vss, and band 5 at tt still crept by −216 ppm. We did not take it further. A bias at about the middle of the ring's swing would keep the switch off without that stress, but the cell has no such level today. Note also that any bias leaves the plates a linear settling with a time constant of the bias resistance times the unit's MIM (15 to 55 fF). Dropping the 490 ns point needs that well under the 20 ns before the short window, which means about 100 kΩ or less, and that is the load that cost band 5 3.1%.

The open item `vco-off-unit-plates` in `signoff/pending` stays as it was.
