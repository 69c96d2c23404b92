# Charge pump: preset switch stalled the whole loop's operating point

The integrator preset was first a single lvt NMOS switch from the capacitor to `pre`. The pump bench converged with it, but the loop bench's ten-cycle transistor check at ss (the whole loop started from `.ic` on vctrl and the ring) did not: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which had not finished when signoff stopped the loop bench at 40 minutes (`signoff sim signoff/osscpclk.toml loop --corner ss` in a copy of the project with the other blocks as committed, schematic, 2026-12-22). The settling run of the same bench had already given a lock error of 79 ps.

That operating point is marginal even with the first landing's pump, which also needed true gmin stepping. We cut the check deck down to its operating point and tried the switch in several forms, each with a 200 to 240 s limit:

| preset switch | operating point |
|---|---|
| none | converged (true gmin stepping) |
| lvt NMOS, 2/0.5 um | failed |
| standard NMOS, 2/0.5 um | failed |
| lvt NMOS, 0.5/2 um | failed |
| lvt NMOS with 50 kOhm in series | failed |
| lvt NMOS and lvt PMOS with a local inverter for `calb` | converged (true gmin stepping) |

The preset is now the full transmission gate. With it the same loop bench ran to the end, its check run's operating point converging by dynamic gmin stepping, with a lock error of 84 ps, a count error of 0 and the right sign of correction. We have not traced why one device type alone upsets the Newton steps, so a later change near the integrator should be checked against the loop bench's check run as well as the pump bench.
