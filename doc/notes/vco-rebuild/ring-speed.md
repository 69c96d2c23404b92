# Oscillator ring made fast enough for a 0.3 V feed

The ring is four latched pseudo-differential stages on `vring`. Each stage has two inverters and a latch of the same size, with nfet_01v8_lvt of 3.3/0.15 µm and pfet_01v8 of 11/0.15 µm. Stage 1 has switches in two of its rails for power-down, each node carries a floorplan wire estimate of 10.9 to 12.4 fF, and the off band units' bottom plates are held (see the note on the off band units' plates). With the feed's 0.3 V of headroom at 1.71 V, the ring must give 853 MHz at band 0 on 1.41 V of `vring` (735 MHz at the preset and 16% above it). It gives 943 MHz at ss and 125 °C, and 869 MHz at ss and −40 °C.

## The ring-only row

`ring_only` in the ring's measurement module builds the ring from the cell's own lines: the four stages, every band unit (all off for band 0), the ring-node wire loads, stage 1's rail switches and forcing devices with `pd` low, and the whole level restorer, so that its first inverters drive their real next stage. `vring` is on a bench source and nothing of the feed is in the deck. The ring starts split by an initial condition on `ring1` and `ring1b`, runs trap at 50 steps a cycle, settles for 20 cycles and is counted over 20 more on the differential crossings of stage 4. A count whose halves differ by more than 0.2%, or a node that swings less than 60% of the supply, is refused. It returns the frequency and the bench source's current, which the vco bench prints as `ring_only_mhz` and `ring_only_current_ma`.

All figures below are schematic, at 1.41 V, band 0, under the headers that `signoff sim signoff/osscpclk.toml vco --corner C --at temp=T` writes (the final ring from its own vco bench runs, the variants from a scratch driver under the same headers). A run takes 3 to 12 CPU-seconds.

| corner | first ring | this ring | this ring's current |
|---|---|---|---|
| ss, 125 °C | 666.9 MHz | 943.4 MHz | 1.25 mA |
| ss, −40 °C | 655.0 MHz | 868.8 MHz | 1.00 mA |
| tt, 125 °C | 768.6 MHz | 1096 MHz | 1.51 mA |
| tt, −40 °C | 793.3 MHz | 1067 MHz | 1.24 mA |
| ff, 125 °C | 875.7 MHz | 1258 MHz | 1.82 mA |
| ff, −40 °C | 960.1 MHz | 1319 MHz | 1.56 mA |

The row is set at ss and 125 °C, but the new ring is slower cold than hot at a fixed supply, so ss and −40 °C is now its harder end. The same 853 MHz applies there, because the V-to-I's current at the preset is the same for every band and the headroom row holds at ss at both temperature ends. The 869 MHz there leaves 1.8%, which an extracted ring will not keep (see the end of this note).

## The review's figures reproduced

We repeated the review's scratch runs on the first ring (ss, 125 °C, 1.41 V, all units off, 5 ps step) before trusting them.

| case | review | here |
|---|---|---|
| cell as written, 3 fF of wire a node | 746 MHz | 668.4 MHz |
| the same with stage 1 on the rails, no switches | | 745.1 MHz |
| stage 1 on the rails, 10 fF a node | 651 MHz | 649.9 MHz |
| stage 1 on the rails, latch at half width | 977 MHz | 975.4 MHz |
| stage 1 on the rails, latch at half width, 10 fF | 826 MHz | 824.8 MHz |
| stage 1 on the rails, lvt PMOS at 0.35 µm | 537 MHz | 536.8 MHz |

Every review figure is met within 0.3% once stage 1 is tied to the rails, so the review's runs must have tied stage 1 to the rails. As written, those four switches cost the first ring 10% (668.4 against 745.1 MHz). The step of 5 ps and the bench's 50 steps a cycle agree within 0.2% (666.9 MHz at 50 steps).

## Each lever against the final ring

Each row changes one thing in the final ring. The common-mode figure is the largest loop gain of the opened common-mode half circuit over ss and ff at both temperature ends and tt at 27 °C, at 0.9 and 1.41 V (see the note on the latch's common mode).

| change | ss 125 °C | ss −40 °C | current, ss 125 °C | common-mode gain |
|---|---|---|---|---|
| none (final) | 943.4 MHz | 868.8 MHz | 1.25 mA | 0.62 |
| NMOS at 0.3 µm, 6.6 µm wide | 762.5 MHz | 713.0 MHz | 1.41 mA | 0.74 |
| NMOS at 0.2 µm, 4.4 µm wide | 890.8 MHz | 829.5 MHz | 1.31 mA | 0.70 |
| latch at 0.85 of the main pair | 1022.8 MHz | 929.3 MHz | 1.22 mA | 1.50, three fixed points |
| PMOS 9 µm in place of 11 | 936.1 MHz | 838.6 MHz | 1.13 mA | 0.62 |
| all widths 1.5 times | 1057.4 MHz | 983.5 MHz | 1.89 mA | 0.63 |
| stage 1 with four switched rails | 914.9 MHz | 837.3 MHz | 1.22 mA | 0.62 |
| stage 1 with no rail switches | 977.4 MHz | 905.1 MHz | 1.28 mA | 0.62 |
| no plate holds (plates floating) | 979.1 MHz | 899.6 MHz | 1.25 mA | 0.62 |
| band-unit switches 0.7 times as wide | 955.8 MHz | 881.2 MHz | 1.25 mA | 0.62 |
| flat 3 fF of wire a node | 1050.4 MHz | 978.9 MHz | 1.25 mA | 0.62 |

The NMOS length is the lever that matters. At twice the minimum length the ring reaches only 763 MHz with 6.6 µm of NMOS, and 0.2 µm misses −40 °C. A weaker latch is the cheapest speed in the table, but the common mode then latches at ss (three fixed points), so the latch stays as strong as the main pair. Width buys little: 1.5 times every device gives 12% for 51% more current, because the wires and the off units are a fixed load. The PMOS are wider than a balanced inverter needs, because the rising edge is the slow one at ss and −40 °C (20 to 80% in 100 ps against 75 ps for the falling edge, with 9 µm PMOS on 3 µm NMOS).

Stage 1's switches now cut only the two rails that fight the forced pattern, and the switches are twice the width that they feed. That costs 3.5% against no switches, where the first arrangement cost 10%. Keeping the latch on the same switched rails as its side's main devices matters for power-down (see the note on stage 1's rails).

## Noise and power

The plan asks for twice the minimum length where speed allows. It does not allow it here, and the NMOS at 0.15 µm have 0.50 µm² of gate each against 0.60 µm² in the first ring, so their flicker noise per device is about 20% higher at the same current. The ring also carries twice the current of the first ring at the same supply, which lowers its white phase noise.

The jitter bench at tt puts both rings at the lock band's 600 MHz point on the old feed (`signoff sim signoff/osscpclk.toml jitter --corner tt`, estimate, schematic with the extracted pump). The two runs came from clones a few commits apart, whose jitter benches differ only in the pump's part, so only the ring's figures are compared here.

| figure | first ring | this ring |
|---|---|---|
| ring's own devices at 1 MHz | −105.0 dBc/Hz | −107.2 dBc/Hz |
| ring's flicker corner | 827 kHz | 339 kHz |
| flicker share of the ring's noise at 1 MHz | 44% | 22% |
| ISF mean, ISF rms | 0.087, 0.23 | 0.147, 0.31 |
| stage NMOS, stage PMOS share at 1 MHz | 70%, 25% | 53%, 45% |

So the shorter NMOS did not cost phase noise at the lock point: the ring is 2.2 dB quieter and its flicker corner fell to 339 kHz, still over the plan's 300 kHz. The larger current per cycle lowers the white part, and the NMOS carry less of the flicker. The ISF's mean grew, so the rising and falling edges are less alike at tt, and that is where the flicker corner can be bought back. The runs took 209 (first ring) and 224 CPU-seconds.

At 1.41 V the ring draws 1.25 mA at ss and 125 °C (1.76 mW), where the first ring drew 0.53 mA at 667 MHz. At the lock point the whole oscillator took 2.24 mW at tt and 125 °C and 3.31 mW at ff and 125 °C on the old feed, against the plan's 3 mW at tt (vco bench, indicative, see the note on the ring with the old feed).

## Wire loads

The ring is drawn folded, with stages 1 and 2 above stages 4 and 3, so that every link between stages, the twist from stage 4 to stage 1 included, spans one stage pitch. A stage block is about 7.5 µm wide and 11 µm tall (PMOS as two fingers of 5.5 µm, NMOS as two of 1.65 µm), and its four band units stand in a column beside it, a side's MIMs above each other with 1.2 µm between bottom plates. The pitch is then 24.8 µm across (the block and a column of 7.02 µm MIMs) and 28.2 µm down (the tallest column). Stage 4 carries the dummy unit, so every column holds four units.

Each node's load is its run through its stage, a met4 spine past its four top plates, and a met2 link of one pitch to the next stage's gates. The capacitances per length come from Magic's `sky130A.tech` (its extract section, aF/µm² and aF/µm): li1 over active 55.3 and 40.7 a side, met1 25.78 and 40.57 with a sidewall of 44 at 0.25 µm offset, met2 17.5 and 37.76 with 50 at 0.3 µm, met4 8.42 and 36.68, poly 106.13 and 55.27. The two links of a stage run 2 µm apart in antiphase, so their coupling counts twice.

| net | in its stage | past its units | link | other | estimate with 20% |
|---|---|---|---|---|---|
| ring1, ring1b | 2.81 fF | 2.41 fF | 3.65 fF (across) | 0.21 fF (forcing drains) | 10.9 fF |
| ring2, ring2b | 2.81 fF | 2.52 fF | 4.07 fF (down) | | 11.3 fF |
| ring3, ring3b | 2.81 fF | 2.58 fF | 3.65 fF (across) | | 10.9 fF |
| ring4, ring4b | 2.81 fF | 2.52 fF | 4.07 fF (down, twist) | 0.92 fF (restorer inputs) | 12.4 fF |

The 20% is for contacts, vias and fringes to the devices that the hand estimate leaves out. The estimate is a floor rather than a forecast: an extracted ring runs at 0.45 to 0.8 of its bare schematic, and on the flat 3 fF of the first ring this ring reads 11% faster than on the floorplan's loads. So the 10% margin at ss and 125 °C and the 1.8% at ss and −40 °C are what the layout has to keep, and the drawn ring's extraction, not this estimate, decides the row.
