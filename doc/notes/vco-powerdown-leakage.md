# VCO power-down current

The first ring drew 8.4 µA in power-down at ff and 125 °C, from the subthreshold leakage of its minimum-length ring held static on vdd. The reworked cell met two further leaks on the way, and one remains.

The first came from splitting stage 1 off its rails. With one pair of switched rails shared by both sides of stage 1, the forced outputs (ring1 low, ring1b high) found a path from ring1b through the inverter of one side, the shared rail and the latch of the other side into ring1. It drew 87 µA at tt and −40 °C and 203 µA at tt and 125 °C (`signoff sim build/config/vco.toml vco --corner tt`, schematic, 2026-12-22). Each side of stage 1 now has its own pair of rail switches, and the same run then read 0.24 nA at −40 °C.

The second came from holding the mirror gate at vss in power-down, which starts the ring at once on release. The off lvt cascode in the mirror branch still leaked 11.4 µA into that gate at ff and 125 °C (operating point of the start-up deck with pd high, schematic). The mirror gate is now held at vdd, as in the first ring, and the first start-up takes 12 to 19 ns instead of 5 to 10 ns.

What remains is the leakage of the ring's lvt NMOS at 0.3 µm held on vdd: 6.9 µA at ff and 125 °C, 0.45 µA at ss and 125 °C, and a few nA at −40 °C (`signoff sim build/config/vco.toml vco --corner ff` and `--corner ss`, schematic, 2026-12-22). The ring's supply node must stay at vdd in power-down because the 560 µm lvt header would leak far more with a drain voltage across it, and regular-threshold NMOS in the ring would cost the supply headroom that the hot corners lack (see the note on the ring's device length). The budget of 1 µA is not met at ff and 125 °C.
