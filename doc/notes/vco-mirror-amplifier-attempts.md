# Oscillator mirror: attempts at an amplifier-held ratio

The ring supply mirror (1 to 15, cascode biased by a replica one gate drop under `vring`) loses its ratio at the top of the range and when hot, passes the supply to the ring and sets the oscillator's noise. We tried three amplifier-held mirrors on copies of the cell and none is in `cells/vco.spice` yet, because none settles from the oscillator bench's operating point fast enough at the top of the range while staying stable and quiet. This note gives the figures so that the next attempt starts from them.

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

## The bench's operating point

The operating point that the oscillator bench starts from is not a static ring. With `ring1` held at 0 and `ring1b` at vdd, stages 2 to 4 settle to a pattern that stage 1 disagrees with, so stage 1 drives against the held nodes. In the present cell at tt, 27 °C, band 0 and 1.3 V the oscillator draws 0.74 mA at the operating point, with `vring` at 1.76 V (one `tran` step of the bench's circuit, scratch deck). An amplifier-held mirror therefore starts balanced, at about the right current, but with the ring supply some 0.1 V higher than in the running ring and the header in deep triode (40 to 60 mV across it).

This sets the hard case. In triode the header's current goes as Vov·Vds, so taking Vds from 40 to 160 mV at about the same current needs Vov to fall by three quarters, which at tt and 1.3 V is a gate step of 0.55 to 0.65 V. The charge for it, L²·Cox·ΔI/(K·Vds), does not depend on the header's width, and for L = 0.35 µm it comes to about 0.3 pC, or 60 µA for 5 ns. The mirror only sees the 10% difference of current between the two states, so its loop gain must be high exactly where the diode's own gm is lowest: in deep triode the diode's gm is 12 to 13 times lower than in saturation at ff, 125 °C and 0.4 V.

## Amplifier on the resistor, large signal

Version H put a symmetric OTA (2.5 µA tail, NMOS pair, outputs mirrored 1 to 2) on the common gate of a 15 × 6/0.35 µm header, with 16 squares of res_high_po from the diode's drain to `vring`. From the operating point at tt, 27 °C, band 0, the gate moved at 3 mV/ns and the ratio read 31.2 at 0.4 V after 40 ns. The diode sits in deep triode next to a header that holds `vring` near vdd, so its drain can rise above `vring` by no more than the header's own drop (33 mV here), whatever the resistor. The error the amplifier sees is bounded by that drop, and a slew booster with a threshold would never fire.

## Conveyor mirror

Version K senses the error as a current. The V-to-I (`xmvi`, and `xmoff` with its gate on `ibn` and 150 squares) sinks from the diode's drain. A PMOS common-gate conveyor (`xmconvey`, lvt 8/0.5 µm) takes a further 20 µA from the same node into an lvt NMOS diode, which is `xmoffgs` in its new role, so every current into the mirror's input still passes the three metered drains. A symmetric OTA (5 µA tail, 5 × 5 µm MIM on its output) compares the diode's drain with `vring` and drives the conveyor's gate, so the drain is held at `vring` through a low impedance and to within the OTA's offset. The conveyor's current is mirrored k to a PMOS diode and B to a PMOS that pushes the header gate against a fixed NMOS pull of k·B·20 µA from `stack`. The gate is the dominant node, and an excess of diode current pushes it without a tail-current limit. The header is 15 × 8/0.35 µm lvt, the diode one unit, `xrvi` 60 squares. In power-down the gate is held at vss, so the header carries the ring supply to vdd and the ring starts at full current.

Transient runs of the oscillator bench's circuit with ammeters in the mirror's drains, from the bench's operating point and `.ic`, band 3, 40 ns, schematic (scratch decks). Settling is the time after which every period of `out` lies within 1% of the mean of the last six, and the ratio is the mean over the last 10 ns.

| corner | ratio, 0.4 V | ratio, 1.3 V | settling, 0.4 V | settling, 1.3 V | gate at 1.3 V |
|---|---|---|---|---|---|
| tt, −40 °C | 15.02 | 14.91 | 14.4 ns | 25.2 ns | 1.04 V |
| tt, 27 °C | 15.01 | 14.96 | 12.3 ns | 23.2 ns | 1.09 V |
| tt, 125 °C | 14.98 | 14.76 | 12.6 ns | 23.2 ns | 1.20 V |
| ss, −40 °C | 15.04 | 17.47 | 16.7 ns | (header out of headroom) | 0.28 V |
| ss, 125 °C | 14.99 | 14.78 | 17.2 ns | 40.0 ns | 0.89 V |
| ff, −40 °C | 15.01 | 14.94 | 14.8 ns | 11.6 ns | 1.22 V |
| ff, 125 °C | 14.99 | 14.81 | 10.2 ns | 15.3 ns | 1.37 V |

These figures are for k·B = 2 (K7). The ratio holds within 1.6% of 15 from 0.4 to 1.3 V at every corner and temperature end but one, against 22.4 to 15.3 at ff and 125 °C in the present cell. At ss and −40 °C the V-to-I still asks 50 µA at 1.3 V, the pull device runs out of headroom with the gate at 0.28 V, and the ratio reads 17.5, so the V-to-I must come down there as the note on the headroom says. The points at 0.4 V settle in 10 to 17 ns, about the bench's ten cycles of band 0. The points at 1.3 V settle in 12 to 40 ns, and the first 9 ns after the operating point show no change at all while the gate climbs through deep triode.

The gain k·B trades the two ends against each other. At tt and 27 °C, k·B = 0.5 settled in 13.2 ns at 0.4 V and 22.9 ns at 1.3 V, k·B = 2 in 12.3 and 23.2 ns, and k·B = 4 took the 1.3 V point to 20.2 ns but oscillated at 0.4 V (periods of `out` between 425 and 637 MHz). Without the 50 fF on the OTA's output the regulation loop oscillated at 0.4 V.

The small-signal module at each corner's 600 MHz point, with the lock band of the present cell and the point extrapolated from 0.65 and 0.95 V (vctrl 0.97 to 1.58 V), gives the figures below. They compare versions, since the lock bands and points were not measured by the oscillator bench.

| corner | band | supply gain, 1 MHz | df/dV | pushing | mirror loop | noise on `vring`, 1 MHz | flicker corner |
|---|---|---|---|---|---|---|---|
| tt, −40 °C | 6 | 0.079 | 952 MHz/V | 75 MHz/V | 189 MHz, 25° | 106 nV/√Hz | 576 kHz |
| tt, 125 °C | 5 | 0.173 | 596 MHz/V | 103 MHz/V | 104 MHz, 43° | 158 nV/√Hz | 395 kHz |
| ss, 125 °C | 2 | 0.177 | 685 MHz/V | 122 MHz/V | 105 MHz, 39° | | |
| ff, −40 °C | 9 | 0.067 | 806 MHz/V | 54 MHz/V | 215 MHz, 20° | | |
| ff, 125 °C | 9 | 0.309 | 470 MHz/V | 146 MHz/V | 47 MHz, 79° | | |

At k·B = 0.5, without the capacitor on the OTA's output, the same loop crossed at 35 MHz with 85° (tt, 27 °C, band 5, 0.8 V, ring taken as 620 Ω). At k·B = 2 it crosses too high where the diode is in saturation, which is the spread of the diode's gm again. The supply gain is two to four times lower than the present cell's, but it is not the 0.016 of version D, because the conveyor's current and the pull both come from `ibn`, which moves with vdd. The noise on `vring` is three to five times the present cell's. The largest shares at 1 MHz are the bias generator's `xm1` (13 to 19%), the regulation OTA's NMOS output mirror (`xmoutn` and `xmfoldn`, 18 to 25%) and its pair, with the diode at 7% or less, so this noise follows the bias chain and the amplifier, not the mirror's ratio. At 600 MHz it is about −83 dBc/Hz at 1 MHz from the control path alone.

## What is left

The conveyor holds the ratio at DC over every corner, so the accuracy problem is solved in principle. What fails is the bench's large-signal case at the top of the range. A mirror that senses the diode's current has a loop gain that follows the diode's gm, which is an order of magnitude lower in deep triode than in saturation, so a gain that settles the 1.3 V points in 10 ns makes the 0.4 V points at ff and 125 °C oscillate. We see three ways on:

- the oscillator bench starts each point from a running ring, for example with the operating point taken with the ring started and the mirror settled, so that the gate does not cross deep triode at every point;
- a loop gain that rises as the header's drop falls, for example a second push path enabled by a comparator on vdd − `vring`, which needs its own check at every corner;
- the conveyor's current and pull taken from a resistor-defined current instead of `ibn`, and the OTA's output mirrors made longer, for the supply gain and the noise.

The cell, the band units and the rows are as they were.
