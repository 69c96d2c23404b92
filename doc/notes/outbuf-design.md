# Output buffer

`outbuf` passes either the VCO clock or the 25 MHz reference to `clk_out` and drives the 500 fF load. The switch is the usual two-sided glitch-free form. Each side has two falling-edge kit flip-flops (`dfrtn_1`) clocked by its own clock, and a side may only enable once the other side's second flip-flop reads low. Each clock is gated by a `nand2_2` with its enable and the two gated clocks are merged in a `nand2_4`, so an enable only ever changes while its own clock is low and the merge never sees a partial pulse. Two inverters of our own drive the load: 4/9 um into 24/54 um (N/P), with fanouts of about 4 to 6.

| Port | Direction | Description |
|---|---|---|
| `vco` | input | VCO clock, full swing, up to about 750 MHz |
| `ref` | input | 25 MHz reference |
| `sel_vco` | input | high selects the VCO |
| `pd` | input | PLL power-down, high forces the reference |
| `out` | output | `clk_out`, rated into 500 fF |
| `vdd`, `vss` | supply | 1.8 V |

## Switching

When `sel_vco` rises, the reference side drops its enable on the second falling `ref` edge, and the VCO side then enables on its second falling `vco` edge. When `sel_vco` falls, the VCO side drops out within two VCO periods and the reference side enables on its second falling edge, so the first reference pulse appears two to three reference cycles after the select. Between the two, `out` sits low. The select is not retimed outside the block, and `sel_vco` can change at any phase of either clock.

## Power-down

`pd` acts in two ways. It is part of the VCO side's data input, so a running VCO clears its own enable on the next two falling edges, cleanly. It also clears both VCO-side flip-flops asynchronously after an RC delay (res_high_po of 200 squares into a 200 fF MIM capacitor, then two inverters), because a VCO that has already stopped would never clock them. Once the VCO side is clear the reference side enables as usual, so the SoC keeps a clock in power-down. The reference side has no reset and is never powered down.

The delay must be longer than the synchronous clear of the slowest running VCO (two periods plus clock-to-output). If the VCO stops high, `out` stays high for the delay and then falls, which is one long pulse and not a runt. Note that a VCO that slows down gradually, with a period longer than the delay, could still be cut mid-pulse by the reset.

A running ring stops on its own edge. The VCO cell passes `pd` on from the second rising edge of `outb` after it, so the ring finishes the high phase in progress and stops with `outb` low. The buffer's synchronous clear has then taken effect on that last falling edge or the one before, and the delayed reset only acts on a ring that was already stopped. `benches/powerdown.py` checks this with both cells and the divider, raising `pd` at moments spread over a period of the band nearest 600 MHz and of band 0, and counts runts against 40% of the ring's own period.

At power-up the flip-flops start in any state, and both sides can pass for a few cycles until the feedback clears them. Holding `pd` high through power-up avoids this because the VCO side is then held in reset.

## Results

Schematic, `benches/outbuf.py`, VCO at 600 MHz through a `clkbuf_4`, reference through a `buf_1`, 500 fF on `out`.

| Figure | tt, 27 °C, 1.80 V | ss, 125 °C, 1.71 V | ff, −40 °C, 1.89 V | Limit |
|---|---|---|---|---|
| `rise_ps` (20 to 80%) | 86.5 | 103.2 | 71.8 | under 150 |
| `fall_ps` (80 to 20%) | 71.4 | 92.8 | 55.8 | under 150 |
| `duty_pct` | 51.4 | 51.2 | 51.5 | 45 to 55 |
| `runts` (24 select edges) | 0 | 0 | 0 | 0 |
| `switch_ref_cycles` | 2.56 | 2.56 | 2.56 | |
| `pd_ref_cycles` | 2.28 | 2.28 | 2.27 | finite |
| `pd_runts` | 0 | 0 | 0 | 0 |
| `power_mw` | 1.43 | 1.31 | 1.57 | 1.5 at tt |

A runt is a pulse between mid-supply crossings shorter than 40% of the VCO period (667 ps), or a dip or bump that crosses 80% or 20% and recovers. The select edges are placed at twelve phases of each clock, and the power-down runs stop the VCO high and low at the moment `pd` rises. The narrowest output pulses in the switching runs were 848 ps high (tt) and 807 ps low (ff). With the VCO stopped high, `out` stayed high for 13.7 ns at tt, 17.5 ns at ss and 10.5 ns at ff before the reset took over.

A separate run at ff kept the VCO running for 10 ns after `pd` before stopping it high. The VCO side then cleared through its data input 2.5 ns after `pd`, ahead of the reset at 10.0 ns, and no runt was seen. The power-down moment sits at one phase of the reference only, so `pd_ref_cycles` is not a worst case. Another phase is expected to add up to one reference cycle.

Power includes the 0.97 mW that 500 fF takes at 600 MHz and 1.8 V. The ff figure is above the 1.5 mW budget, which is set at typical.
