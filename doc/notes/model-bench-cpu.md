# Model bench: CPU time over its budget

The model bench is budgeted at about 240 CPU-seconds a corner, block simulations and the controller's runs together, because a `[[fault]]` on it reruns it at every corner. It takes three times that. The runs below are the model bench through `signoff sim` on 2026-12-22 (tt at 04:29, ss at 03:53, ff at 04:04 UTC), schematic, two ngspice workers. The fault `filter_resistor_short` took 644 CPU-s at tt (04:12 UTC).

| corner | CPU total | block simulations | oscillator points | swept bands | controller and model in Icarus |
|---|---|---|---|---|---|
| tt | 692 s | 640 s | 144 | 8 | 53 s |
| ss | 878 s | 825 s | 162 | 10 | 53 s |
| ff | 692 s | 647 s | 136 | 8 | 46 s |

The model itself is cheap: 13 ratios, lock from reset at the corner's temperature and a 1 ms ramp each way (650,000 reference periods) take under a minute with the harness's batch mode, most of it Icarus and cocotb. The pump, PFD, filter, window and power-up runs take about 90 s. The rest is the oscillator.

## Why the oscillator costs so much

The reworked ring with its 15 graded units costs about 6 ms a time step, and a point needs about 25 steps a cycle. Its supply node settles slowly after any change (see the note on the oscillator's settling), so each point needs 13 to 22 ns of settling before five cycles can be measured, about 4 s a point. The tuning table needs every band at the preset where a search can start (16 bands at two or three temperatures) and the bands any ratio can end on at five vctrl levels and three temperatures.

## Attempts

1. One transient a temperature with the band or vctrl stepped every 6 to 10 ns: about 40 s a corner for the oscillator, but wrong by up to 5.5% (760 against 720 MHz).
2. Every point from its own release of pd: with the ring of 03:04 UTC, pbias starts from ground and a point needs 80 ns or more, well over 1,500 s a corner.
3. Every point from the operating point with pd low and an initial condition on the first stage (now): 13 to 22 ns of settling a point, 640 to 830 s of block simulations a corner.

Ways that remain: fit each point's settling to an exponential and stop after about 8 ns, which would roughly halve the oscillator's share; measure 0.4 and 1.3 V only for the bands whose vctrl leaves 0.625 to 1.075 V in a first pass of the model; or a ring whose supply node settles faster.
