# VCO feed: parking the ring supply low

The ring's off PMOS leak about 12 µA at ff and 125 °C with vdd across them, so the feed parks `vring` at vss in power-down instead of at vdd. Three leaks appeared on the way (operating point of the start-up deck with pd high, ff and 125 °C, schematic, scratch copies of the cell):

| state | supply current | cause |
|---|---|---|
| `vring` pulled to vss, cascode gate pulled to vdd as before | 533 µA | both first restorer inverters rest low on the low supply, both halves of the second stage high, and the weak cross-coupling fights them |
| with the cross-coupling's foot cut in power-down | 184 µA | the cascode gate at vdd forward-biases the replica's drain into its well, which sits on `vring` |
| with the cascode gate pulled low | 2.44 µA | the lvt header leaks 1.09 µA with its gate at vdd, and both drivers' PMOS are off |
| with a shared top switch over the drivers | 1.46 µA | the header, and the power-down inverter (0.32 µA) |

The mirror's sources now sit behind a 2 × 100/0.15 µm switch, which stacks with the off header. The final run reads 1.17 µA at ff and 125 °C (`signoff sim signoff/osscpclk.toml vco --corner ff`, schematic), against the plan's 1 µA; the remainder is the power-down inverters and kit gates of the cell, which were not itemised again. The forcing device on `ring1b` pulls to `vring` and not to vdd, so no ring node rises above the wells.
