# Model bench: the oscillator's slow settling sets its cost

The model bench first measured the tuning table cheaply, with one transient a temperature in which the band code (or vctrl) stepped through its values and each step was measured after a few cycles. The values came out wrong by several percent.

## What we saw

Schematic, tt, −40 °C, band 2 at vref (0.842 V), runs of 2026-12-22 in `build/signoff/model.sim.model/spec/model/tt`:

| how the point was reached | frequency |
|---|---|
| band stepped from 0 to 1 to 2 at vref, 6 ns a band, mean of the last cycles | 760 MHz |
| vctrl stepped 0.4, 0.625, vref, 10 ns a level, last cycles at vref | 713 MHz, still rising |
| its own release of pd at vref, cycles from 25 ns to 80 ns | 720 MHz, flat to 0.1% |

After pd falls the ring takes about 12 ns to reach full swing and then settles with a time constant of about 2.5 ns (548, 634, 675, 695, 706, 712, 715, 717, 718, 720 MHz cycle by cycle). A step of vctrl or of the band moves the ring's supply node, which is fed by the V-to-I mirror and loaded by the ring and its bank, and that node settles just as slowly. A step of vctrl downward slews for longer still (at tt, 27 °C, band 4, a step from 1.3 to 1.075 V left the ring at 758 MHz for 8 ns).

## Fix

Every oscillator point now runs as its own transient. Started from pd release, the reworked ring of 03:04 UTC spent its first 30 ns with pbias climbing from ground (pd now pulls pbias down), so a point needed 80 ns or more. The bench therefore starts each point from the operating point with pd low and the first ring stage held apart by an initial condition (`.ic` on ring1 and ring1b), which starts the ring at once with its bias near its final level. Band 8 at −40 °C then settles within about 12 ns (370, 370, 370 MHz at 0.4 V from 13 ns on). The bench measures that settling time itself on band 8 at both temperature ends, measures every point after 1.2 times it plus 2 ns, and fails a point whose two half windows differ by more than 1.5% (single cycles wander by up to 0.8% at ss, −40 °C, and an unsettled point moves by several percent).

The settling probe on band 8 has since gone. Each process now settles its first point at vref for 16 ns and starts every later point from that point's ring-supply and mirror-gate levels (see the note on the bench's CPU time), and the oscillator's points are still most of the bench's CPU time.

The slow supply node is also a pole of the oscillator seen from vctrl, near 60 MHz (2.5 ns), which costs under 1° at the 1 MHz crossover. The linear twin leaves it out.
