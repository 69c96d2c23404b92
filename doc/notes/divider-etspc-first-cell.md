# Divider: E-TSPC first cell

The first landing built all four 2/3 cells in TSPC, although the specification asks for the first one in E-TSPC. We first kept TSPC because an E-TSPC flip-flop raises its output during the clock's low phase, half an input cycle early, and in the TSPC cell form that early edge reaches flip-flop B before the rising edge that should sample the old `q`. Seen at the rising edges, B would then compute `modout <= (q_old or q_new) and modin`, which is high for two cycles in each output period instead of one, so the cell would swallow for as long as `modin` is high.

## Fix

Flip-flop B's first stage also takes `sa`, the first-stage node of flip-flop A. `sa` rises at the start of the low phase in which `q` is about to rise early, two gate delays before `q` does, and it is pulled low again on the rising edge. So `q and not sa` is true during a low phase only when `q` was already high at the last rising edge, and B samples exactly the `q` that a TSPC flip-flop would. The next cell is clocked by the inverse of `q`, so it counts on the falling edge of `q`, which sits on the input's rising edge as before.

## Duty cycle of the next cell's clock

In divide-by-2 the E-TSPC `q` is low for only half an input cycle, so the second cell's clock is high for 250 ps at 2 GHz. We tried to widen it by driving the next cell from `not q or sa`, which stays high until the following rising edge. At ss and −40 °C this made things worse: at 2 GHz ratio 12 counted 29 and 28, and ratio 15 counted 49 in one long period, where the plain inverted `q` had only ratio 15 at 34 (schematic, `signoff sim build/config/divpfd.toml divider --corner ss --at temp=-40`, 2026-12-22). We went back to the plain inverted `q`.

## The remaining limit at 2 GHz

With the plain inverted `q`, ratio 15 at 2 GHz counts 34 at ss and −40 °C. The waveforms show that the first cell swallows correctly. The second cell swallows twice in one chain cycle because `mod2` from the third cell falls 0.79 ns after that cell's clock edge and arrives 40 ps after the second cell's next rising edge. This is the TSPC path between the second and third cells, and the TSPC first cell failed in the same way (32 and 36 counts at 2 GHz at ss). Every ratio counts right at 1.6 GHz at that crossing, which meets the specification's 1.6 GHz.
