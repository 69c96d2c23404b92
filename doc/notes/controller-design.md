# Controller

`pll_ctrl` (`rtl/pll_ctrl.sv`) brings the loop up from reset and then watches it. It runs on the 25 MHz reference with an active-low reset that asserts at once and is released through two reference flip-flops, so no flip-flop sees the release inside its recovery window. Its only other clock is `div`, which clocks the small counter used by the band search. The register map and the state codes are in `tb/README.md`.

| Port | Direction | Description |
|---|---|---|
| `ref_clk` | input | 25 MHz reference, the analog macro's `ref` (renamed because `ref` is a SystemVerilog keyword) |
| `rst_n` | input | reset, active low, asserted asynchronously and released through two flip-flops |
| `div` | input | divided VCO clock, clocks the band counter |
| `pherr` | input | PFD lock-window flag, through two flip-flops |
| `vlo`, `vhi` | input | window comparators, through two flip-flops each |
| `address[2:0]`, `write_data[7:0]`, `write_enable` | input | register port |
| `read_data[7:0]` | output | register port, combinational on `address` |
| `band[3:0]`, `trim[2:0]`, `ratio[3:0]`, `cal`, `pfd_en`, `pd`, `sel_vco` | output | codes to the analog macro from flip-flops. `pd`, `cal`, `pfd_en` and `sel_vco` are decoded from the next state on every edge, so a flip-flop that misses one edge is put right on the next |
| `locked` | output | high in LOCKED |
| `lol` | output | high for every cycle from a loss of lock until the relock |

## Sequence

After reset the controller sits in OFF for one cycle with `pd` and `cal` high, and then starts a calibration because the power-down bit resets low. BIAS holds the pump and PFD off for 100 cycles (4 µs) while the bias settles, with `cal` high so that vctrl sits at the 0.85 V preset.

SEARCH then finds the band with four binary steps from the MSB. Each step sets a band bit, waits 8 cycles for the ring and divider, counts `div` over 64 reference cycles and keeps the bit if the count exceeds 64. A count of 64 means the VCO runs at exactly N × 25 MHz, and a higher band code means a lower frequency, so the search ends on the slowest band that is still too fast. NEAREST then counts the next slower band and keeps whichever count lies nearer 64. For example, at N = 24 on the typical band table band 5 runs at 602 MHz at the preset and counts 64 or 65, depending on the phase of `div`. When it counts 64 the search rejects it and ends on band 4 (67.8), and NEAREST counts band 5 again and takes it. When it counts 65 the search keeps it, and NEAREST finds band 6 further off (60.8).

VERIFY fails the calibration when the kept count misses 64 by more than half the largest band step plus two counts. The step is the largest that the oscillator bench measures (12.02% at ss and −40 °C, 3.84 counts), so a miss of 6 fails and a miss of 5 passes. `scripts/trim_table.py` writes that limit as `MISS_LIMIT` into `rtl/pll_ctrl_trim.svh` with the trims (see controller-verify-tolerance.md). A failed calibration sets `cal_fail` and parks in FAIL, with `cal` high, the PFD off and the output on the reference. FAIL is left only by a ratio write, a recalibration, power-down or reset. A good one goes through TRIM, which loads the pump trim of the chosen band from the generated table (`rtl/pll_ctrl_trim.svh`, see the note on the trim table), and into CLOSE, where `cal` falls and the PFD is enabled.

CLOSE declares lock after 64 consecutive cycles with `pherr` low and moves to LOCKED, where `sel_vco` rises. Four consecutive cycles with `pherr` high are a loss of lock: the controller returns to CLOSE with `sel_vco` low, raises `lol` and the sticky flag, and locks again after the next 64 quiet cycles. The loop stays closed through a loss of lock.

## Leaving LOCKED

Power-down, an accepted ratio write and recalibration all go through HANDOVER. Its first edge drops `sel_vco`, and `pd`, `cal`, `band` and `ratio` hold for four more cycles, so the output buffer has moved to the reference before the VCO stops or changes. The controller goes through HANDOVER from every state, not only LOCKED, because `sel_vco` may have fallen only a cycle earlier on a loss of lock. The ratio register is applied to the `ratio` output only on entry to BIAS, including a write that lands on that same edge, so a write during a calibration or in OFF does not move the divider under a count. An asynchronous reset can't wait, and the output buffer's own `pd` path covers that case.

## Counter

The window is a reference-domain level, high for exactly 64 cycles. In the `div` domain it goes through two flip-flops, and the counter counts the `div` edges at which the synchronised window is high, so the count is 64 × f(div)/25 MHz rounded either way. When the synchronised window falls the count freezes and `done_div` rises, and it stays high until the next window clears it. `done_div` comes back through two reference flip-flops, and the count is read only after that flag is high, so the read never meets a count that is still stepping.

A done flag counts only if it was seen low during the present measurement. A flag left high by the previous window and a `div` that stops between windows therefore end in the timeout, 12 cycles after the window, with a count of 0. A `div` that never toggles gives 0 at every step, so the search ends in FAIL and never hangs. Each step takes at most 84 cycles, and at 25 MHz `div` the done flag arrives about 5 cycles after the window, so a step takes about 77.

The count is a multi-bit value that crosses from `div` to `ref_clk` without a synchroniser. It is safe because it is read only once the two-flip-flop done flag shows it has been still for at least two reference cycles, so the flow must treat `ref_clk` and `div` as asynchronous clocks.

## Lock time

The budget is 100 + 420 + 2 + 100 + 64 = 686 cycles (27.4 µs) against the specification's 40 µs from reset. In the logic bench (model around the RTL in Icarus, `signoff sim signoff/osscpclk.toml logic` on 2026-12-23) the loop locked 552 to 623 cycles after reset was released on the oscillator bench's own band tables, over every ratio from 16 to 28 and 12 phases of `div` each.

## Results

The same run passed all 105 cases, with 0 of 936 calibrations failed, and found no unknown output in the reset test, in 51 CPU-seconds. The bench can't see metastability: a copy of the RTL with the done flag taken from one flip-flop passed every case when this was last tried (2026-12-22). The synchronisers on `pherr`, `vlo`, `vhi`, the window, the done flag and the reset are therefore not covered by simulation, and the flow's constraints must declare `ref_clk` and `div` asynchronous and time the reset synchroniser for recovery and removal.
