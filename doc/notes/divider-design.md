# Divider

`divider` divides the VCO clock by N = 16 + ratio (16 to 31, the product uses 16 to 28). It is the usual modular chain of four 2/3 cells in the form of Vaucher et al. Each cell divides its input by 2, and by 3 for one output period per chain cycle when its program bit and its mod input are both high. The first cell takes `ratio0` and the VCO clock, the last takes `ratio3` and has its mod input tied high, and `out` is the last cell's clock output, which rises once every N input cycles.

| Port | Direction | Description |
|---|---|---|
| `in` | input | VCO clock, full swing, 300 MHz to 1.6 GHz |
| `ratio3` to `ratio0` | input | ratio, MSB first, N = 16 + ratio |
| `out` | output | one rising edge per N input cycles, to the PFD and the controller's counter |
| `vdd`, `vss` | supply | 1.8 V |

## Cell

The second to fourth cells each have two edge-triggered TSPC flip-flops of nine transistors, clocked by the cell's input, with the logic merged into the first stage:

- flip-flop A holds the output phase, `q <= nor(q, modout and prog)`, so `q` toggles and stays low one extra cycle when both are high
- flip-flop B holds `modout <= q and modin`, which goes to the previous cell as its mod input

`q` goes through two inverters to the next cell's clock. A cell's mod output changes one clock-to-output after its own clock edge, and that clock edge is itself one clock-to-output and a buffer after the previous cell's input edge. This two-cell path must settle within one input period of the previous cell.

The first cell runs at the VCO's rate and is built from E-TSPC flip-flops. Their first two stages have no clocked device in series, so each is ratioed (the NMOS side is the stronger by three to four times) and faster than its TSPC counterpart. Flip-flop A raises `q` during the clock's low phase, half an input cycle early, and lowers it on the rising edge. Flip-flop B therefore also takes A's first-stage node `sa`, which is high just before such an early rise, so that it samples `q` as it was at the last rising edge. The next cell is clocked by the inverse of `q`, whose rising edge sits on the input's rising edge. Seen at the rising edges of the input, the cell gives the same `q` and `modout` as the TSPC cell. The note on the E-TSPC first cell has the reasoning.

| Cell | Flip-flops | Clock to the next cell | Keepers |
|---|---|---|---|
| first | E-TSPC | inverse of `q` | none |
| second | TSPC | `q` | none |
| third, fourth | TSPC | `q` | weak, on `sb`, `q`, `tb`, `mb` |

The third and fourth cells carry weak keepers on their dynamic nodes (see the note on the dynamic nodes of the slow cells), because their clock phases last several input cycles and the bare nodes drift at ff and 125 °C. The first two cells stay bare to keep the mod path fast.

We checked the logic with a cycle model before the transistor work. For every ratio and all 256 start states every output period after the first is exactly 16 + ratio input cycles, so no reset is needed. The transistor chain also starts counting from a supply ramp with no initial conditions, and in every run so far its first output edge came within seven input cycles of the first clock edge.

## Results

Schematic, `benches/divider.py` with `benches/divider.sp`, run as `signoff sim build/config/divpfd.toml divider -j 1 --corner C` (with `--at temp=T`, and `--at vdd=1.71` for the last column) on 2026-12-22, where `build/config/divpfd.toml` is a copy of `signoff/osscpclk.toml`. `in` is driven through a `buf_4` from a source with 50 ps edges and carries 10 fF of wire, and `out` is loaded with a `dfrtp_1` clock pin and 10 fF. The supplies ramp from 0 V in 10 ns with no initial conditions. One ngspice process runs one transient per ratio, in which the clock runs at 1.6 GHz, then 300 MHz, then 2 GHz (see the note on the testbench in one process). Two whole output periods are counted at each frequency, after the power-up period and the one after it, and a last transient at 600 MHz and ratio 8 gives the power.

| Figure | tt 27 °C | ss 125 °C | ff −40 °C | ss −40 °C | ff 125 °C | ff 125 °C, 1.71 V |
|---|---|---|---|---|---|---|
| `count_errors` (ratios 0, 8, 12, 15 at 300 MHz and 1.6 GHz) | 0 | 0 | 0 | 0 | 0 | 0 |
| `n24_count` (600 MHz) | 24 | 24 | 24 | 24 | 24 | 24 |
| `fmax_ok_ghz` (of 1.0, 1.25, 1.6, 2.0) | 2.0 | 2.0 | 2.0 | 1.6 | 2.0 | 2.0 |
| `power_mw` (600 MHz, ratio 8) | 0.210 | 0.175 | 0.251 | 0.152 | 0.287 | 0.216 |
| CPU time of the run (s) | 65 | 57 | 87 | 62 | 61 | 62 |

The supply is 1.80 V at tt, 1.71 V at ss and 1.89 V at ff unless the column says otherwise. The run at ff is the slowest because the solver needs about a quarter more iterations per time point there. The divider draws about twice the power it did with a TSPC first cell (0.111 mW at tt), because the ratioed stages conduct for part of each cycle, and it stays well inside its 0.6 mW budget.

At ss and −40 °C, ratio 15 counts 34 at 2 GHz on the path from the third cell to the second, which the TSPC first cell also missed. Only ratio 15 among the four ratios of the testbench exercises the first cell's extra cycle. Outside the testbench we ran the deck, as it was before the 10 fF on `in` was added, with ratios 1, 7 and 9 at ss and ff (2026-12-22), and they counted 17, 23 and 25 in every period at 1.6 GHz, 300 MHz and 2 GHz.
