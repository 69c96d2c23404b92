# Charge pump: replica loop start-up

The replica loop's op-amp drives a 320 kOhm and 12 pF integrator from a 0.8 uA tail, so from power-up it slewed the capacitor for tens of microseconds. The first landing needed up to 60 us at ss and 125 °C before the up and down currents balanced, more than the 40 us that lock time allows from reset.

## Fix

While `cal` is high (BIAS to TRIM) a transmission gate holds the integrator capacitor at `pre`, the gate of a quarter-size copy of M_NBias and its degeneration fed 4 uA from the op-amp's bias. The op-amp then works into the zero resistor alone, which makes the loop proportional with a gain near 1000 and the same crossover as before, so it balances within a few microseconds with no slewing. When `cal` falls the switch opens, the capacitor starts within about 10 mV of its final voltage, and the integrator takes over without a step in the balance.

## Result

The bench's power-up run ramps the supply and the bias currents over 1 us with `cal` high and both sides on, so the ammeter on `out` reads the up/down balance directly, and drops `cal` at 8 us. In the chip the PFD holds both sides off during calibration, which changes no DC level in the replica loop. `replica_settle_us` is the last time the balance lies outside 1% of Icp from its value at the end of the run, and `cal_step_pct` the largest move of the balance after `cal` falls.

From `signoff sim signoff/osscpclk.toml pump --corner C --samples 0 --at temp=T` (schematic, 2026-12-22):

| corner | `replica_settle_us` | `cal_step_pct` |
|---|---|---|
| tt, −40 °C / 125 °C | 2.91 / 3.05 | 0.34 / 0.26 |
| ss, −40 °C / 125 °C | 3.87 / 3.68 | 0.33 / 0.18 |
| ff, −40 °C / 125 °C | 2.37 / 2.11 | 0.46 / 0.30 |

So the replica is balanced well inside the 4 us of BIAS at every corner, and the bench's power-up run is 11 us instead of the 60 us wait that the first landing's bench needed.
