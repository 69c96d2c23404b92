# VCO bench: run lengths and steps counted in the ring's own cycles

The oscillator bench set its time steps and run lengths from a period scale per process (1.35 at tt, 1.6 at ss, 1.0 at ff), taken at the fast end of each corner. At the crossing of ff with 1.71 V and 125 °C the ring ran 1.7 times slower than that scale assumed, so the curve runs ended with three rising edges where four are counted, and the bench stopped before it printed a figure (see the note on corner crossings). The same happened at ff with high passives.

The decks now take every step and length from periods measured in the same run. `vco.sp` starts with a short run of band 0 at 1.3 V, the fastest point, at a 25 ps step, and takes its period from six rising edges. Its first cycles run fast while the ring supply falls, so it reads a little short and errs towards finer steps (1.2005 ns against 1.204 ns settled at ss and 125 °C). The curve runs go from 1.3 V down to 0.4 V, so band 0 at the previous vctrl sets the step of the next run's first band, and band 7 sets it for bands 8 to 15. Each run settles for ten cycles of band 0 at its own vctrl, because the ring supply's time constant follows the ring's resistance as band 0's period does. `vco_lock.sp` and `vco_startup.sp` get their periods from the tuning curves, with 5% in hand on the lock band and 10% at the other temperature end. `vco.py` fails any counted point with fewer than 45 steps a cycle.

Note that ngspice's `compose NAME values 125 -40 -40` reads the last three words as one sum (5), so negative values are written in parentheses. Vectors made with `let` during a transient belong to its plot and vanish with `destroy all`, so the measured periods are made before the first run.

With HEAD's cell at ss and 125 °C (bench run outside signoff on the saved corner header, schematic, build/work/bench/head-ss-125) every figure stayed within the bench's settling tolerance of the earlier run (band 0 at the preset 734.2 against 734.6 MHz, step 11.43 against 11.46%, drift 8.05 against 7.98%).
