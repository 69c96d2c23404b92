# PFD: lock-window delay and simulation cost

The lock window first delayed `ref` and `div` through fourteen `dlygate4sd3_1` cells each before two sampling `dfrtp_1` flip-flops and an `or2_1`. That made the PFD about 430 transistors, 224 of them in the two delay chains, and the whole-loop transient was too slow, because every transistor is evaluated at every time step. We replaced the window with a NOR of `up` and `dn` that discharges a 60 fF MIM cap through a `res_high_po` resistor, sampled by a small static flip-flop of our own clocked when `up` and `dn` are both high. The PFD is now 167 transistors (the window is 25 of them) and the reset path is unchanged. Note that the first try used 1 um long keepers in the master latch, and `pherr` never rose at tt because the keeper held the master node against the pass gate. A 4 um keeper fixed it. The window (schematic, `benches/pfd.py` with extra offsets) lies between 1.5 and 2.25 ns at tt, 2.5 and 3.0 ns at ss and 1.5 and 2.0 ns at ff.
