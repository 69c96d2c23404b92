# The faster ring on the old feed

The faster ring was run through the whole vco bench with the feed that was sized for the first ring (V-to-I, offset currents and the 1:15 lvt header). These figures only say where the two parts no longer fit; the range rows are judged again once the new feed is in.

## What the bench gives

Schematic, `signoff sim signoff/osscpclk.toml vco --corner C --at temp=T -j 1`, one run of 245 to 281 CPU-seconds each.

| figure | ss 125 °C | tt 125 °C | ff 125 °C | ff −40 °C | row |
|---|---|---|---|---|---|
| `f_top_preset_mhz` | 729.8 | 911.4 | 1142 | 1073 | 735 or more |
| `f_bottom_preset_mhz` | 185.8 | 261.6 | 370.5 | 315.7 | 380 or less |
| `step_max_pct` | 9.66 | 9.06 | 8.86 | 9.05 | 6 or less |
| `span_min_pct` | 42.5 | 34.0 | 26.5 | 46.6 | 48 or more |
| `headroom_high_pct` | 20.5 | 16.9 | 13.6 | 22.5 | 16 or more |
| `startup_ns` | 36.1 | 23.4 | 13.7 | 20.8 | 50 or less |
| `drift_pct` | 26.5 | 25.4 | 17.3 | 17.4 | 8 or less (plan) |
| `power_mw` | 1.66 | 2.24 | 3.31 | 2.45 | 3 at tt (plan) |
| `pd_current_ua` | 0.19 | 1.51 | 13.35 | 0.003 | 1 or less (plan) |

At ss, tt and −40 °C the bench stops before it prints anything: it sets the step of the other temperature end from this end's curves with 10% in hand, and with a drift of about 25% the run at 125 °C gets 43.9 (ss) and 44.3 (tt) steps a cycle against the 45 it needs. So start-up there was run on its own, with the bench's own start-up deck and its functions, on the curves that the stopped run had measured (the same method reproduces the 36.13 ns of ss at 125 °C).

| start-up, band 15 at 0.4 V | ss −40 °C | tt −40 °C |
|---|---|---|
| this ring | 51.0 ns | 33.4 ns |
| first ring | 44.4 ns (vco bench run of the first ring's cell) | 30.0 ns (the oscillator's design note) |

## Why

The drift is the feed's. At a fixed current the ring alone runs 2% slower to 9% faster at −40 °C than at 125 °C (ss, band 0, 0.73 to 1.5 mA on a bench supply), close to the first ring's 0 to 10% (0.31 to 0.52 mA). The header's ratio is what moves: in the bench's curve runs at 0.85 V the V-to-I gives 43.8 µA at 125 °C and 43.5 µA at −40 °C, but the header turns them into 0.80 and 0.65 mA (ratios 18.3 and 14.9, design 15), with `vring` at 1.20 and 1.28 V. The new feed is to be sized from this ring's frequency against current at both ends.

The start-up at ss and −40 °C misses by 1 ns. In both rings `vring` falls from vdd to about 0.9 V within 5 ns of release, while the mirror's gate takes about 25 ns to come down from vdd, and the ring runs only once the header delivers (scratch trace of the start-up deck with `vring` and the mirror gate saved). The faster ring needs more current for each megahertz, so the old V-to-I's current at 0.4 V gives band 15 105 MHz against the first ring's 150 MHz, and three cycles at the slower rate take the extra 6.5 ns. The new feed sets both the current at 0.4 V and the gate's slew, and the start-up row runs on it first.

The power-down current at ff and 125 °C is the ring's off PMOS with `vring` held at vdd: 12.5 µA for the ring alone on a bench supply (5.8 µA for the first ring, whose PMOS were 6 µm wide against 11), which only a lower `vring` in power-down removes.
