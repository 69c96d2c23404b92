# Oscillator mirror: attempts at an amplifier-held ratio

The ring supply mirror (1 to 15, cascode biased by a replica one gate drop under `vring`) loses its ratio at the top of the range and when hot, passes the supply to the ring and sets the oscillator's noise. We tried two amplifier-held mirrors on copies of the cell and neither is in `cells/vco.spice` yet, because neither settles from the oscillator bench's operating point fast enough while staying stable and quiet. This note gives the figures so that the next attempt starts from them.

## The mirror as drawn

Hand transient runs of the oscillator bench's circuit with 0 V sources in the drains of `xmhead`, `xmvi`, `xmoff` and `xmoffgs` (schematic, 30 to 48 ns per point, averages over the second half) reproduce the design review's ratios of ring current to V-to-I current:

| corner, band | vctrl 0.4 V | vctrl 1.3 V | ring supply at 1.3 V |
|---|---|---|---|
| ss, −40 °C, band 3 | 13.99 | 12.57 | 1.641 V |
| ss, 125 °C, band 3 | 16.65 | 13.05 | 1.627 V |
| ff, −40 °C, band 9 | 16.63 | 14.37 | 1.725 V |
| ff, 125 °C, band 9 | 22.35 | 15.33 | 1.767 V |

`benches/vco_smallsignal.py` at the 600 MHz point of each lock band gives the small-signal figures below. The lock points come from two hand transient points each (vctrl 0.65 and 0.95 V, interpolated), with the ring's capacitance taken as 2 pF, so they stand until the oscillator bench supplies its own. Pushing is the supply gain at 1 MHz times the ring's df/dV between the same two points.

| corner | band | supply gain, 1 kHz and 1 MHz | df/dV | pushing | mirror loop | noise on `vring` at 1 MHz | flicker corner |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 6 | 0.227 | 866 MHz/V | 196 MHz/V | 85 MHz, 98° | 32.6 nV/√Hz, 63% from `xmdiode` | 538 kHz |
| tt, 125 °C | 5 | 0.430 | 555 MHz/V | 239 MHz/V | 48 MHz, 110° | 27.3 nV/√Hz, 64% from `xmdiode` | 158 kHz |
| ss, −40 °C | 3 | 0.240 | 1049 MHz/V | 252 MHz/V | 76 MHz, 98° | | |
| ss, 125 °C | 2 | 0.384 | 655 MHz/V | 252 MHz/V | 51 MHz, 101° | | |
| ff, −40 °C | 9 | 0.301 | 717 MHz/V | 215 MHz/V | 101 MHz, 99° | | |
| ff, 125 °C | 9 | 0.638 | 413 MHz/V | 263 MHz/V | 15 MHz, 145° | | |

The mirror loop of the cell as drawn is the diode connection through the cascode, broken at the gates of `xmdiode` and `xmhead`. The supply gain is flat from 1 kHz to 1 MHz, so it is the header's output resistance against the ring's and not a loop running out of gain.

## Headroom at the top of the range

At ss and −40 °C the V-to-I gives 65.9 µA at 1.3 V. A ratio of 15 asks 988 µA of the ring, and the ring's incremental resistance of 628 Ω puts that at 1.74 V, over the 1.71 V supply. No mirror can hold the ratio there, so the V-to-I's current at 1.3 V must come down by about a fifth at ss (about 780 µA of ring current, 1.61 V) whatever the mirror. The span of 48% still fits, because the ring then runs from about 1.36 V at 0.4 V to 1.61 V at 1.3 V.

## Amplifier on the common gate

The first form follows the plan: the V-to-I's drains go to the diode's drain, a res_high_po from that drain to `vring` carries no current when the two agree, and a symmetric OTA (NMOS pair, lvt PMOS loads, NMOS output mirror) senses the drain against `vring` and drives the gates of diode and header. In power-down the gate is pulled to vss, so the header holds `vring` at vdd and the amplifier starts from one side. The offset branch with its gate on vdd passes the supply straight into the ring current, so it was taken out and the Vgs/R branch carries the whole offset (58 squares).

The small-signal figures are from copies of the cell at tt and 27 °C, band 5, vctrl 0.8 V (0.9 V for G), with the ring modelled as 620 Ω through an assumed lock point, so they compare versions and are not the lock point's own.

| version | diode and header | R | gate | supply gain | loop | noise on `vring` | largest shares |
|---|---|---|---|---|---|---|---|
| A | 40/0.7 µm, 1 to 10 | 19 kΩ | none added | 0.081 | 39 MHz, 58° | 50 nV/√Hz | amplifier 70% |
| B | 10/1 µm, 1 to 10 | 48 kΩ | 3.4 pF added | 0.077 | 16 MHz, 54° | 28 nV/√Hz | `xmdiode` 24%, amplifier 34%, the bias generator's `xm1` 10% |
| D | as B, offset from Vgs/R alone | 48 kΩ | 3.4 pF added | 0.016 | 18 MHz, 50° | 31 nV/√Hz | `xmdiode` 18%, bias generator 40% |
| G | as D, input filter on `vring` | 48 kΩ | none added (0.6 pF of header) | 0.017 | 74 MHz, −16° | 31 nV/√Hz | |

The supply rejection works once the vdd-referred offset is gone (0.016 against 0.227 to 0.638 today). Stability and speed do not. With the gate's capacitance C_G, the diode's gm and the resistor R, the loop crosses unity near Gm·gm·R/(2π·C_G), and the drain node adds a pole at 1/(2π·R·C_D), about 35 MHz for R = 48 kΩ and C_D of 60 to 80 fF (the pair's gate, the V-to-I's drains, the resistor's own capacitance). Version G crossed at 74 MHz and rang. Two relations set the trade:

- the amplifier's white noise against the diode's is about 2F/(2π·f_u·C_G·R), with f_u the crossing and F near 2 for the pair and its mirrors, so a quiet amplifier needs a large R or a large gate capacitance;
- the slew rate over the crossing is about 4π/((gm/I)·gm·R) volts, with gm/I of each input device, so a large gm·R makes the gate slow.

With the plan's 7 MHz crossing and the noise held under the diode's, the gate slews at 1 to 3 mV/ns. Started from the oscillator bench's operating point, where the ring draws less than when it runs, version D still read a ratio of 15.7 to 17.2 (design 10) after 40 ns, with the diode's drain 57 to 170 mV above `vring` (transient, tt, 27 °C, band 5, vctrl 0.7 to 1.1 V). The oscillator bench waits about ten cycles of band 0 (about 15 ns) before it counts a point, so this mirror would give unsettled points or fail the bench's settling check.

## Amplifier on the cascode

The second form keeps the diode connection through the cascode, which settles in a few ns, and lets the same OTA drive the cascode's gate so that the diode's drain follows `vring` (versions E and F). It has no slow node, but it needs the diode's Vsg to exceed vdd − vring by the cascode's drop. At ff and 125 °C at 0.4 V that is about 0.55 V (estimated from the ring's resistance at a ratio of 15) against the lvt diode's 0.19 V that the design review measured, and a diode narrow enough to reach it needs more gate drive than the 1.71 V supply gives at ss and −40 °C at 1.3 V, where the V-to-I's drain (the cascode's drain) must also stay above about 0.85 V. In transient at tt and 27 °C the ratio read 15.5 to 18.6 (E) and 18.3 to 20.8 (F) against 15, with the drain 4 to 130 mV off `vring`, and its noise on `vring` was 61 nV/√Hz (E), mostly the amplifier's, which reaches the ring through the diode's output conductance.

## What is left

The common-gate form is the one that covers the whole range. It needs a class-AB output (slew that does not follow the quiescent gm), a gate of about 2 to 3 pF and R of about 40 to 50 kΩ with the drain node under 50 fF, or the oscillator bench must start each point from a settled mirror. The V-to-I needs about a fifth less current at 1.3 V at ss, and its offset must not follow vdd. The cell, the band units and the rows are as they were.
