# VCO power-down current

The first ring drew 8.4 µA in power-down at ff and 125 °C, from the subthreshold leakage of its minimum-length ring held static on vdd. The reworked cell met two further leaks on the way, and one remains.

The first came from splitting stage 1 off its rails. With one pair of switched rails shared by both sides of stage 1, the forced outputs (ring1 low, ring1b high) found a path from ring1b through the inverter of one side, the shared rail and the latch of the other side into ring1. It drew 87 µA at tt and −40 °C and 203 µA at tt and 125 °C (`signoff sim build/config/vco.toml vco --corner tt`, schematic, 2026-12-22). Each side of stage 1 now has its own pair of rail switches, and the same run then read 0.24 nA at −40 °C.

The second came from holding the mirror gate at vss in power-down, which starts the ring at once on release. The off lvt cascode in the mirror branch still leaked 11.4 µA into that gate at ff and 125 °C (operating point of the start-up deck with pd high, schematic). The mirror gate is now held at vdd, as in the first ring, and the first start-up takes 12 to 19 ns instead of 5 to 10 ns.

What remains is 6.9 µA at ff and 125 °C, 0.45 µA at ss and 125 °C, and a few nA at −40 °C (`signoff sim build/config/vco.toml vco --corner ff` and `--corner ss`, schematic, 2026-12-22). We first took it for the ring's lvt NMOS. A listing of every device's current at the power-down operating point (start-up deck with pd high, ff and 125 °C, schematic, by hand) shows that it is the ring's regular PMOS instead, 6 um at 0.15 um. In stages 2 to 4 the main and latch PMOS of the low side are off with 1.89 V across them, and each leaks 0.82 µA into its low output, 4.9 µA in all. The rest is the level restorer's off PMOS (0.51 µA in the `outb` driver, 0.32, 0.17 and 0.12 µA in the inner inverters) and stage 1's off top switch on the low side (0.68 µA into the forcing pull-down).

Four power-down states were tried on copies of the cell with the retimer in place (7.21 µA at ff and 125 °C as it stood then, operating point as above):

| state | supply current at ff and 125 °C |
|---|---|
| ring supply left floating (no pull-up) | 7.15 µA, the supply settles 6 mV under vdd because the off 600 um lvt header leaks about 30 µA once it has any drain voltage |
| ring supply pulled to vss | 919 µA, the header's leakage |
| a 40 um regular NMOS foot under the high sides of stages 2 to 4, off in power-down | 7.21 µA, no change, because the leak is not in the NMOS |
| a 12 um regular PMOS top switch over the low side of stages 2 to 4, off in power-down, as stage 1 has | 2.47 µA |

The last state leaves the restorer's off PMOS (1.1 µA), stage 1's top switch (0.68 µA) and the power-down inverter (0.5 µA with a 4 um pull-up, now 2 um). Under 1 µA needs top switches over the low sides of stages 2 to 4 (or both sides, with the high side held by a pull-up as in stage 1), a switched supply for the restorer's drivers, and a longer or narrower top switch in stage 1. Each of these sits in the ring's or the restorer's current path and changes the ring's speed, so they are left to the ring's own design, and the budget of 1 µA is not met at ff and 125 °C. The cell as it now stands reads 7.02 µA there, up from 6.87 µA by the retimer's kit cells and its 2 um power-down inverter.
