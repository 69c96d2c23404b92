# Whole-loop run time

The first whole transistor loop at tt ran at about 40 ms a time step, so 3.4 us at a 20 ps step would have taken close to two hours. The rusage of a 30 ns run showed 1,520 steps, 4.2 Newton iterations a step and three quarters of the time in device evaluation, spread over about 1,040 transistors. The PFD alone held 428 of them, 280 in the two 14-cell delay chains that time the `pherr` sampling flip-flops.

We cut the PFD's lock-window delay to a few transistors of our own, raised the largest step to 50 ps (33 steps a VCO cycle, with trap), and shortened the time before the PFD is enabled from 400 to 150 ns. The ring starts from an initial condition on `ring1` and `ring1b`, so it needs no power-down release inside the loop run.
