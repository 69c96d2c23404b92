# VCO latches and the ring's common mode

Four stages make the ring's common mode an even loop, so it can latch with each stage's two outputs equal. The latch in each stage loads the common mode like a diode and the differential mode like a negative resistance, so the latches are sized to hold the common-mode loop gain under 1. With latches at half the size of the main inverters, the first ring's common mode had three fixed points (largest slope 15 at tt), and a ring started with no latch at all rests in that state from its first nanosecond.

## How it is checked

`common_mode_gain` in the ring's measurement module builds the common-mode half circuit from the cell's own lines: the ring is opened before stage 1, both inputs of stage 1 go to a swept source, and both outputs of every stage are one net. A DC sweep of the input from 0 to the ring supply in 1 mV steps gives stage 4's output. The check reads the largest slope of that transfer and the number of times it crosses the input (one fixed point passes). Stage 1's rail switches are on, as in a running ring.

## Results

Schematic, each corner's header from `signoff sim signoff/osscpclk.toml vco`, the ring on a bench supply. Each cell gives the largest loop gain over 0.9, 1.41 and 1.7 V, and every case has one fixed point.

| corner | first ring (2/0.3 µm lvt NMOS, 6/0.15 µm PMOS) | this ring (3.3/0.15 µm lvt NMOS, 11/0.15 µm PMOS) |
|---|---|---|
| ss, 125 °C | 0.71 | 0.60 |
| ss, −40 °C | 0.74 | 0.62 |
| tt, 27 °C | 0.66 | 0.53 |
| tt, −40 °C | 0.71 | 0.53 |
| tt, 125 °C | 0.64 | 0.51 |
| ff, −40 °C | 0.68 | 0.41 |
| ff, 125 °C | 0.54 | 0.40 |

The latch is as strong as the main pair. At ss the common-mode gain comes mostly from the lvt NMOS, because the regular PMOS sit near threshold at the middle of the swing, so the NMOS latch must match the NMOS main device. A latch at 0.85 of the main pair gives 1.15 at ss and 125 °C and 1.50 at ss and −40 °C, with three fixed points, although it would run the ring 8% faster. Shifting the latch's strength to its PMOS (2.0 µm NMOS, 9 µm PMOS in a 2.8/7.5 µm ring) also latched.

## Mismatch and start-up

We ran five mismatch samples at tt and 27 °C (the kit's mismatch switched on, seeds 1 to 5, one sample a run). The common-mode gain stayed between 0.47 and 0.68 with one fixed point (0.52 without mismatch), at 0.9 and 1.41 V. Held in power-down on a bench supply of 1.8 V and released with no initial condition, every sample started in the differential mode within 0.65 ns and reached its third rising edge at 1.92 to 1.94 ns. On the ring-only row's 1.41 V the samples ran at 1101.8 to 1114.4 MHz, against 1107.1 MHz without mismatch. These are scratch runs of the ring alone, schematic.

Start-up from power-down with no initial condition is the vco bench's start-up row, on the whole oscillator (see the note on the ring with the old feed).
