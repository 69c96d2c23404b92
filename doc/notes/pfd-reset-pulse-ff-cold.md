# PFD: reset pulse short at ff and −40 °C

With six `dlygate4sd3_1` cells in the reset path the in-phase pulse came out at 1.92 ns at ff and −40 °C, under the 2 ns floor of `pfd_reset_pulse_low`, while tt at 27 °C gave 2.65 ns (schematic, `signoff sim build/config/divpfd.toml pfd --corner ff --at temp=-40`, 2026-12-22, bench with `reltol=1e-4`). The 1.95 ns of the first testbench came from its looser time step (see the note on the time step of the PFD testbench).

The cause is the delay cell itself. We measured single cells in a chain at seven corner and temperature points (schematic, ngspice with signoff's start-up file, rising edge, ps):

| cell | tt 27 °C | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|
| `dlygate4sd3_1` | 379 | 366 | 384 | 242 | 298 | 271 | 300 |
| `dlygate4sd1_1` | 108 | 107 | 108 | 151 | 155 | 80 | 86 |
| `buf_1` | 53 | 55 | 56 | 75 | 72 | 42 | 46 |

The long-channel middle stage of `dlygate4sd3_1` is faster at ss than at tt, at both temperature ends, while the short-channel cells slow down at ss as usual. So the pulse is longest at tt and shortest at ff and −40 °C, and the slow corner sits in between. The earlier note put the effect down to temperature, but the table shows it is the ss corner of the long-channel devices.

We added one `dlygate4sd1_1` after the six long cells. Its delay moves the other way over process, so it lifts ff and ss more than tt. A second one was tried first and gave 2.98 ns at tt, too close to the 3 ns ceiling. We also gave every net of the chain a 1 fF wire load, which the first netlist lacked and which adds about 0.1 ns at tt. The results with one `dlygate4sd1_1` are in the results table of the PFD design note, and the pulse now lies between 2.08 ns (ff, −40 °C) and 2.91 ns (tt, 125 °C).

The margins to 2 and 3 ns are under 0.1 ns at both ends, because every kit delay cell spreads by a factor of about 1.35 between ff at −40 °C and tt at 125 °C, while the window allows 1.5. We tried to widen them with an RC stage in front of the chain: 14 kΩ of `res_xhigh_po` (w = 0.69 um, l = 4.4 um), whose resistance falls by about a quarter from −40 to 125 °C, into a 5 by 5 um MIM cap and a `buf_1`, followed by five `dlygate4sd3_1` cells. At ff and −40 °C the pulse rose to 2.32 ns. At tt and 125 °C the run stopped with `Error: 9.58795e+207, 2 out of range for ^` in the resistor's voltage-coefficient expression during gmin stepping of the operating point, so the bench failed. We went back to the chain of kit cells rather than hide that error with solver options.
