# Oscillator: the off band units' plates

Each band unit is a pair of MIMs whose top plates sit on a ring node and whose bottom plates are switched to vss. In every unit a minimum pfet_01v8 (0.42/0.15 µm) now ties each bottom plate to its own top plate. Its gate is the unit's enable and its well is `vring`, so it is on while the unit is off and off while the unit is on. An off plate then sits at its ring node's mean (0.5 to 0.7 V) and swings with the node between about 0.04 V and the top of the ring supply, so the off switch never conducts and no device sees more than `vring`. Only a twentieth of the node's swing lies across the PMOS, because the plate follows its node through the MIM, so the device needs no particular resistance and its capacitance is the whole cost.

Before this hold, an off plate had no DC path but the off switch. Plates that started low swung to about −0.47 V, the switch conducted a little on every negative peak, and the plates climbed for hundreds of nanoseconds while the ring crept.

## Creep before and after

Runs of the loop bench's oscillator deck (as the loop bench writes it, 33 ps step, 490 ns) with the cells of the vco bench's runs, the ring frequency taken over 20 to 45 ns and over 80 to 490 ns. The tt runs are without signoff's start-up file and the ss runs with it, as in the first measurement. Schematic, 68 to 133 CPU-seconds a run. The faster ring is on the old feed, so it runs at other frequencies at the same band and vctrl.

| ring | corner, band, vctrl | 20 to 45 ns | 80 to 490 ns | creep |
|---|---|---|---|---|
| first ring, plates floating | tt, 27 °C, band 5, 0.8063 V | 599.950 MHz | 600.303 MHz | +589 ppm |
| this ring, plates held | tt, 27 °C, band 5, 0.8063 V | 553.584 MHz | 553.582 MHz | −3 ppm |
| first ring, plates floating | ss, 125 °C, 1.71 V, band 0, 0.85 V | 732.732 MHz | 733.908 MHz | +1,605 ppm |
| this ring, plates held | ss, 125 °C, 1.71 V, band 0, 0.85 V | 728.180 MHz | 728.195 MHz | +21 ppm |

The first ring's figures agree with the earlier hand runs (+623 and +1,616 ppm).

## Settling

We started one unit's plates at −0.4 and 1.3 V on the ring alone (bench supply, schematic) and followed the plate's mean over each cycle.

| corner, band, `vring` | plate mean, start to settled | time constant |
|---|---|---|
| ss, 125 °C, band 0, 1.41 V (unit 13) | 0.42 to 0.72 V, swing 0.04 to 1.43 V | about 4 ns |
| ss, −40 °C, band 14, 1.2 V (unit 15) | 0.30 to 0.55 V, swing 0.04 to 1.20 V | about 18 ns |

The slow case is the cold end at a low ring supply, where the PMOS turns on only near the top of the swing. There the ring runs at 109 MHz, and a plate started 0.7 V off its level moved the ring by 368 ppm between 20 and 100 ns. In the vco bench's own runs the plates start from the operating point, much nearer their level.

## What a hold costs, and the ones we did not keep

On the ring-only row (band 0 on 1.41 V, see the note on the ring's speed), the final ring runs at 943.4 MHz at ss and 125 °C and 868.8 MHz at ss and −40 °C with the holds, and at 979.1 and 899.6 MHz with the plates floating, so the holds cost 3.6%. They add no power-down leakage (the ring alone drew 10.46 µA at ff and 125 °C with `vring` at vdd, with and without them, on an earlier version of the ring).

We compared holds on an earlier version of the ring (2.8/0.15 µm NMOS, 6/0.15 µm PMOS, ss and 125 °C, band 0 on 1.41 V, scratch runs, schematic). The ideal resistor and source are a model of what a bias could give, not a design.

| hold on every off plate | band 0 | against floating | plate within 20 mV of its level, ss, −40 °C, band 14, 1.15 V |
|---|---|---|---|
| none, plates floating | 942.1 MHz | | |
| ideal 100 kΩ to an ideal 0.705 V | 958.7 MHz | +1.8% | |
| res_high_po of 0.35 × 100 µm to the same 0.705 V | 849.2 MHz | −9.9% | |
| 2 fF more on every plate, no hold | 844.1 MHz | −10.4% | |
| nfet_01v8 0.42/0.15 µm across the MIM, gate on the inverted enable | 886.0 MHz | −6.0% | under 11 ns |
| nfet_01v8 0.42/0.5 µm, the same | 831.5 MHz | −11.7% | |
| pfet_01v8 0.42/0.15 µm across the MIM, well at vdd | 899.2 MHz | −4.6% | about 55 ns |
| pfet_01v8 0.42/0.15 µm across the MIM, well at `vring` (kept) | 895.3 MHz | −5.0% | about 30 ns |

A hold near the middle of the swing gains a little by reverse-biasing the switch's junction, but every real hold costs more than that in its own capacitance, because an off unit loads its node with almost exactly its bottom plate's parasitic (2 fF more on every plate cost 10%). A res_high_po high enough to leave the swing alone puts half its body's capacitance on the plate in the kit's model. The NMOS hold settles fastest but needs an inverter in every unit and costs 1% more than the PMOS, which the ring's 1.8% of margin at ss and −40 °C can't spare. The PMOS with its well at vdd costs 0.4% less but settled about twice as slowly as with its well at `vring`.

On the rebuilt ring this hold brings the creep under 25 ppm where it was 0.06 to 0.16%, so the loop bench would not need to wait for the plates. The open item `vco-off-unit-plates` stays until the rebuilt ring is in the oscillator cell.
