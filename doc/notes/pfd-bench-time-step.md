# PFD: time step of the testbench

When the PFD testbench moved to one ngspice process, the in-phase pulse at tt came out anywhere from 2.55 to 2.81 ns depending on the transient settings alone. We ran the deck with `div` in phase and measured the fourth pulse on `up` (schematic, tt, 27 °C):

| settings | pulse (ns) |
|---|---|
| trap, max step 200 ps | 2.81 |
| trap, max step 50 ps, as in the first testbench | 2.70 |
| gear, max step 200 ps | 2.55 |
| trap, `reltol=1e-4`, max step 1 ns | 2.67 |
| trap, `reltol=1e-4`, max step 200 ps | 2.644 |
| trap, `reltol=1e-5`, max step 200 ps | 2.644 |
| trap, `reltol=1e-4`, max step 10 ps | 2.646 |

Almost all of the spread is in the chain of `dlygate4sd3_1` cells, whose long-channel middle stage has slow edges that the default tolerance integrates loosely. The testbench now runs trap with `reltol=1e-4` and a 200 ps maximum step, which agrees with the 10 ps reference within 2 ps and takes about 35 CPU-seconds for all six phase offsets.
