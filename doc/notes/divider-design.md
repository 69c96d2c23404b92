# Divider

`divider` divides the VCO clock by N = 16 + ratio (16 to 31, the product uses 16 to 28). It is the usual modular chain of four 2/3 cells in the form of Vaucher et al. Each cell divides its input by 2, and by 3 for one output period per chain cycle when its program bit and its mod input are both high. The first cell takes `ratio0` and the VCO clock, the last takes `ratio3` and has its mod input tied high, and `out` is the last cell's clock output, which rises once every N input cycles.

| Port | Direction | Description |
|---|---|---|
| `in` | input | VCO clock, full swing, 300 MHz to 1.6 GHz |
| `ratio3` to `ratio0` | input | ratio, MSB first, N = 16 + ratio |
| `out` | output | one rising edge per N input cycles, to the PFD and the controller's counter |
| `vdd`, `vss` | supply | 1.8 V |

## Cell

Each cell has two edge-triggered TSPC flip-flops of nine transistors, clocked by the cell's input, with the logic merged into the first stage:

- flip-flop A holds the output phase, `q <= nor(q, modout and prog)`, so `q` toggles and stays low one extra cycle when both are high
- flip-flop B holds `modout <= q and modin`, which goes to the previous cell as its mod input

`q` goes through two inverters to the next cell's clock. A cell's mod output changes one clock-to-output after its own clock edge, and that clock edge is itself one clock-to-output and a buffer after the previous cell's input edge. This two-cell path must settle within one input period of the previous cell, so it is the tightest path between the first two cells. At 2 GHz and ss, ratio 15 counted 32 at 125 °C and 36 at −40 °C, while ratios 0, 8 and 12 counted right.

The third and fourth cells also carry weak keepers on their dynamic nodes (see `divider-keepers.md`), because their clock phases last several input cycles and the bare nodes drift at ff and 125 °C. The first two cells stay bare to keep the mod path fast.

We checked the logic with a cycle model before the transistor work. For every ratio and all 256 start states every output period after the first is exactly 16 + ratio input cycles, so no reset is needed. The transistor chain also starts counting from a supply ramp with no initial conditions.

The first cell is TSPC like the others. An E-TSPC flip-flop raises its output during the clock's low phase, about half an input cycle early, and in this cell form that early edge would reach flip-flop B in the same cycle and would halve the time left for the mod path from the second cell. The TSPC cell reaches 1.6 GHz at ss with 125 °C, so we kept it.

## Results

Schematic, `benches/divider.py`. `in` is driven through a `buf_4` from a source with 50 ps edges, and `out` is loaded with a `dfrtp_1` clock pin and 10 fF. The supplies ramp from 0 V in 10 ns with no initial conditions, the first output cycle is skipped and the next four are counted.

| Figure | tt 27 °C | ss 125 °C | ff −40 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|---|---|
| `count_errors` (ratios 0, 8, 12, 15 at 300 MHz and 1.6 GHz) | 0 | 0 | 0 | 0 | 0 |
| `n24_count` (600 MHz) | 24 | 24 | 24 | 24 | 24 |
| `fmax_ok_ghz` (of 1.0, 1.25, 1.6, 2.0) | 2.0 | 1.6 | 2.0 | 1.6 | 2.0 |
| `power_mw` (600 MHz, ratio 8) | 0.111 | 0.104 | 0.123 | 0.099 | 0.139 |

The supply is 1.80 V at tt, 1.71 V at ss and 1.89 V at ff.

Only ratio 15 among the four ratios exercises the first cell's extra cycle, so the odd ratios of the product range (17 to 27) rest on that one case.
