# Loop bench run time

The first whole transistor loop at tt ran at about 40 ms a time step, so 3.4 us at a 20 ps step would have taken close to two hours. The rusage of a 30 ns run showed 1,520 steps, 4.2 Newton iterations a step and three quarters of the time in device evaluation, spread over about 1,040 transistors. The PFD alone held 428 of them, 224 in the two delay chains that timed the `pherr` sampling flip-flops.

We cut the PFD's lock-window delay to 25 transistors of our own, switched ngspice to its KLU solver (the 30 ns run went from 153 to 73 s, most of it in the operating point), raised the largest step to 50 ps and started the ring from an initial condition. The whole loop still needed about 1 s of CPU for each simulated ns at tt, so a 3 us settling run would take about 45 minutes a corner against the 30 minutes allowed. CI therefore uses the specification's two-run form, and the one whole run stays available as `make loop-whole`.

In the CI run of commit a52de5b the loop bench took 4,435 s over the three corners, 1,678 s at the longest. Most of it went to the check's probe, a second whole-loop run of 195 ns that only read the divider's phase, and to 150 ns of open loop before the check's ten cycles.

## Present form

The check is now one run. Its control section stops the open loop at 60 ns, places the reference from the divider's measured phase and resumes, so the probe is gone and the loop closes 73 to 113 ns after the start. Its largest step is 33 ps, 50 steps a 600 MHz cycle, which the ring needs (at 50 ps it ran 0.5% slow at ss). Every oscillator point runs at the same step from the same start, and the search reuses points it has already measured.

CPU seconds of `signoff sim build/config/loop.toml loop --corner C` on 2026-12-22, schematic, from `/usr/bin/time` around the command. Two corners ran at once on a machine loaded by other work, so the figures are likely high. The split comes from the run logs and the files' times.

| part | tt | ss | ff |
|---|---|---|---|
| oscillator points (11 of 45 ns, one of 490 ns) | 140 | 171 | 141 |
| settling run, 3 us at 100 ps | 204 | 176 | 213 |
| model blocks (pump, filter, PFD) and step response | 37 | 30 | 78 |
| ten-cycle check | 350 | 287 | 404 |
| whole bench | 728 | 660 | 830 |

This is still over the 500 s a corner we aimed at. The check alone is 16,700 to 18,200 steps at about 20 ms each, set by the ring's 33 ps over ten reference cycles, and the settling run is 34,000 to 34,500 steps at 5 to 6 ms. Neither can shrink without weakening what it shows. A 200 ps step in the settling run strays by 120 ps from a 50 ps run during the transient (see loop-settling-divider-edge.md).
