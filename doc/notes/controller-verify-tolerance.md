# Controller: VERIFY's tolerance against the measured band step

VERIFY fails a calibration whose kept count misses 64 by more than half the largest band step plus two counts. The RTL had 3 counts, worked out from the 6% step of the oscillator's budget, while the oscillator bench measures steps of 10.5 to 12% (schematic, signoff sim at tt, ss and ff on 2026-12-23). The design review found the gap at ss and −40 °C with N = 21. There band 4 counts 67.29 at 0.85 V and band 5 counts 60.07, so band 4 is the nearer and passes only when it reads 67. With `div` driven at f(band)/21 from that bench's table and a random phase at every band change, 297 of 1,000 calibrations ended in FAIL (Icarus). The logic bench did not see it, because all its lock cases ran on parametric tables with 5.6% steps.

The tolerance is now 5 counts: half of 12.02% of 64 (3.84) plus two, rounded down. `scripts/trim_table.py` works it out from the oscillator bench's tables and declares it as `MISS_LIMIT` in `rtl/pll_ctrl_trim.svh`, so the RTL no longer carries its own. The failed-calibration case moved with it. Its table's band 0 now runs at 600 MHz at 0.85 V, 596 MHz at vref, which counts 54.5 at N = 28, a miss of 9.5 against 5.

The logic bench now also locks on the oscillator bench's own tables, one for each of tt, ss and ff at −40 and 125 °C, at every ratio from 16 to 28, each from reset at 12 phases of `div` (`tb/README.md` describes the cases). These tables carry the pump and bias of the parametric family, so the search counts at 0.835 V at ss, where band 4 counts 66.77 at N = 21 and no longer sits near the old limit. The closest case at the old tolerance is ss, 125 °C, N = 20, where band 4 counts 67.36 and fails when it reads 68.

| run (model, RTL in Icarus, 2026-12-23) | calibrations | failed | lock after (cycles) |
|---|---|---|---|
| logic bench, tolerance 5 (`signoff sim signoff/osscpclk.toml logic`) | 936 | 0 | 552 to 623 |
| the same cases on a copy with the tolerance set back to 3 | 936 | 2 | |

Both failures at 3 were at ss, 125 °C and N = 20. The whole bench passed its 105 cases, and it took 51 CPU-seconds.
