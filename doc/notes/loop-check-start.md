# Start of the ten-cycle check

The ten-cycle check must start in lock, so that its ring runs at 24 × 25 MHz from the first cycle and only the 1 ns phase error is left to correct. In the CI run of commit a52de5b it did not. The phase error drifted by −0.44, −3.7 and +0.62 ns over the ten cycles at tt, ss and ff, and the ff probe put the divider 1.97 ns early instead of 1 ns late. Both faults were in the bench. The blocks themselves run the ring in the whole loop exactly as on their own.

## Why the ring ran off

The bench took the lock vctrl from oscillator points that were measured under other conditions than the check gave the ring. We separated the causes at ss (125 °C, 1.71 V) on band 2 at 0.85 V, with the cells of commit 3f5c19d (the oscillator of that CI run), schematic, outside CI on 2026-12-22.

| run | ring frequency (MHz) | against the check's conditions |
|---|---|---|
| old oscillator points: pd released at 2 ns, 10 ps step, 20 to 45 ns | 617.7 | −2.1% |
| same, 120 to 200 ns | 633.5 | +0.5% |
| ring started split with pd low, as in the check, 10 ps step, 120 to 200 ns | 633.7 | +0.5% |
| same at 50 ps, the check's step then, 120 to 200 ns | 630.5 | |
| same at 33 ps, 80 to 120 ns | 632.0 | |

Three effects add up. The old points were read 20 to 45 ns after pd fell, while the ring supply was still 24 mV short of its final 1.508 V, and that alone read 2.5% slow. ngspice runs the ring at exactly the largest step, because the truncation error never binds, so the ring's frequency depends on that step: 10 ps and 50 ps differ by 0.5%, and 33 ps (50 steps a cycle) sits 0.25% under 5 ps. Finally the frequency creeps up by about 0.3% over the first 200 ns at a fixed vctrl. The bottom plates of the bank units that are switched off float, swing to −0.37 V, and the drain junctions of their switches clamp them until their mean has risen from 0.36 to 0.47 V. Taken together, the check's ring ran about 2% fast at the vctrl the old points gave, and the loop could only pull part of that back in ten cycles.

The ring's surroundings move it very little. At ss, on the oscillator of that CI run, replacing the inverter and diode stand-ins of the oscillator points with the real output buffer (sel_vco high, 500 fF, the reference running), the PFD on div and the pump and window on their bias lines changed the frequency by 0.06% or less in every 30 ns window up to 170 ns. The supplies are the same ideal sources in both, and so are the code drivers. The check now measures the rest in every run. With the PFD still off, its ring runs 691, 10 and 16 ppm faster than the oscillator points at the same vctrl, step and time at tt, ss and ff, and vctrl moves by 0.03 mV or less in the open loop, so neither the pump's off leakage nor the filter loads vctrl (`check_ring_offset_ppm`, `check_open_vctrl_drift_mv`).

We split the 691 ppm at tt on band 5 at 0.805 V, 20 to 45 ns. The real output buffer and PFD on the ring's outputs add 110 ppm. The real pump and window on the bias generator's outputs, in place of their diodes, add 620 ppm more, and the deck then runs at 600.02 MHz against the loop's 600.03 MHz. With the same pump and window fed from a second bias generator, the 620 ppm disappears, so it is the loading of the shared bias generator and not the extra blocks' effect on the time step (a uniformly shorter step of 31.4 ps adds only 128 ppm). We have not traced which output carries it. At 0.06% of a frequency that the loop sets anyway it is not a design fault, and in the check it leaves −68 ps after ten cycles.

## Why the ff probe misplaced the divider

The old bench first ran a probe of the whole loop with the reference at an arbitrary phase and the PFD enabled at 150 ns, and placed the reference 1 ns ahead of the first divider edge after 156 ns. From 150 ns the PFD compared that arbitrary reference with the divider, so the pump had already moved vctrl, and the ring's phase, by the time of the edge used for placement. In the check run the reference had moved and the pump did not act before that edge, so the edge came elsewhere: 2.97 ns earlier at ff, 0.06 ns earlier at tt and 0.10 ns later at ss. This was found by reading the probe against the CI figures, and it was not rerun, since the probe is gone.

## Fix in the bench

The oscillator points (`benches/loop_oscillator.sp`) now start the ring split with pd low and run at 33 ps, as the check does. The lock vctrl of the check comes from one point measured over the check's own ten cycles (80 to 490 ns), moved along the slope of two points 10 mV either side. The settling run keeps the table of short points, and starts at that table's own lock point.

The check (`benches/loop_check.sp`) is one run with no probe. The ring runs open loop for 60 ns. The control section then reads the divider period from 17 ring periods and the last divider edge, places the reference 1 ns ahead of the next divider edge at least 13 ns later, enables the PFD 10 ns before that reference edge, and resumes for 10.25 reference cycles. Nothing acts on the ring before the compared edge.

## Results

Schematic, `signoff sim build/config/loop.toml loop --corner C` on 2026-12-22 (a copy of `signoff/osscpclk.toml`), with the cells in the work tree at that time. The error after ten cycles was −0.44, −3.7 and +0.62 ns in the CI run of a52de5b.

| figure | tt | ss | ff |
|---|---|---|---|
| first error of the check (ns) | 0.974 | 0.958 | 1.002 |
| error after ten cycles (ps) | −68.4 | −12.4 | −30.3 |
| vctrl step for the first error (mV) | +6.67 | +6.08 | +7.36 |
| ring in the loop against the oscillator points (ppm) | 691 | 10 | 16 |
| periods not holding 24 ring cycles | 0 | 0 | 0 |
