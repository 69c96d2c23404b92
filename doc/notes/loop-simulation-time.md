# Whole-loop run time

The first whole transistor loop at tt ran at about 40 ms a time step, so 3.4 us at a 20 ps step would have taken close to two hours. The rusage of a 30 ns run showed 1,520 steps, 4.2 Newton iterations a step and three quarters of the time in device evaluation, spread over about 1,040 transistors. The PFD alone held 428 of them, 224 in the two delay chains that timed the `pherr` sampling flip-flops.

We cut the PFD's lock-window delay to 25 transistors of our own, switched ngspice to its KLU solver (the 30 ns run went from 153 to 73 s, most of it in the operating point), raised the largest step to 50 ps and started the ring from an initial condition. The whole loop still needed about 1 s of CPU for each simulated ns at tt (7,430 steps for a 195 ns run, 18% of them rejected), so a 3 us settling run would take about 45 minutes a corner against the 30 minutes allowed.

CI therefore uses the specification's two-run form. The settling run keeps the bias generator, PFD, pump, filter and window as transistors and fits the oscillator and divider to the ring's own transistor curve at the same corner (about 6 minutes for 3 us). The check run puts every block on transistors for ten reference cycles from the lock point (about 15 minutes). The one whole run stays available as `make loop-whole`.

A first form of the check moved vctrl by the ring frequency that a probe measured with the PFD off. At ss its probe ran for over 30 minutes on 245 ns without finishing, and at tt and ff the correction landed 15 to 55 mV below the lock point, so we went back to the lock point of the ring alone, fed by the bias generator and loaded by the divider.
