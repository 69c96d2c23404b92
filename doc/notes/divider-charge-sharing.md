# Divider: charge sharing in the TSPC input stage

The first netlist of the 2/3 cell put the clocked PMOS of each flip-flop's input stage at the supply end of the pull-up stack. At tt and 300 MHz with ratio 8 the chain counted 16 instead of 24, because the last cell never held its output low for the extra cycle. The waveforms showed why. The mod signal of that cell falls about 150 ps after the clock rises, and when its PMOS turned on, the precharged stack node dumped its charge into the input-stage node `sa` while the clock was high. That lifted `sa` far enough for the second stage to discharge and flip `q` one cycle early. We moved the clocked PMOS to the output end of the stack in both flip-flops, so `sa` is cut off from the stack whenever the clock is high, and the same run then counted 24 on every cycle (schematic, tt, debug deck with one divider at 312.5 MHz).
