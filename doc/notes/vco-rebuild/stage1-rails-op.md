# VCO stage 1: a latch left on its rails made power-down bistable

To take stage 1's latch out of the switched path, we first put every latch device on `vring` and `vss` directly and switched only the main devices' rails. In power-down stage 1 was then a full cross-coupled latch, and only the 0.5 µm forcing devices pushed it towards the pattern. The operating point at ff and −40 °C with `vring` at vdd found the latch balanced in the middle (every ring node at 0.56 to 1.11 V, 4 mA from the ring supply), and the ring reached the pattern only 1.5 ns into the transient. The vco bench reads the power-down current from that operating point, so it would have read milliamps.

The fix keeps each latch device on the rail of its own side's main device, as before, and switches only the rails that disagree with the pattern: the pull-ups of side a (`top1a`) and the pull-downs of side b (`bottom1b`). In power-down `ring1` can then only be pulled low and `ring1b` only high, so the pattern is the only DC solution. The operating point found it at ss, tt and ff and at both temperature ends, with the ring supply at vdd (scratch runs of the ring on a bench supply, schematic). Those two switches cost the ring 3.5% against none (see the note on the ring's speed).
