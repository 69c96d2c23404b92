# VCO feed

The ring takes its current from a long-channel PMOS mirror, 1 to 3, whose input is the sum of a degenerated V-to-I on `vctrl` and an offset current of Vgs / R. The feed was budgeted from the ring supply outward: at the largest current that the V-to-I gives at 1.3 V, `vring` must sit 0.3 V or more under vdd at 1.71 V, and within that drop the mirror must hold its ratio, reject the supply and stay quiet.

## Mirror

The diode and header are pfet_01v8_lvt at L = 1.5 µm, two and six units of 72 µm, all on one source node. Long channels give the header its own output resistance, and the diode's density (about 2 to 3 µA per square at the lock point) keeps the gate drive near 0.3 V over threshold, which sets the noise. A ratio of 3 and not 15 follows from the noise: a 1:M mirror delivers (1 + M) times its header's noise current, and its inputs add M times theirs.

The header must leave triode only where it has room. At ss and 1.3 V it sits in triode with 0.3 V across it, so the diode's drain is held at the header's drain by a cascode (`xmcascode`) whose gate is one replica drop under `vring`. The replica (`xmreplica`) carries a 1/48 copy of the diode current (`xmcopy`, `xmcopydiode`, `xmsink`), so its density follows the cascode's at every current, and it runs at 1.25 times that density. The diode's drain then sits about 8 mV under `vring`. The sign matters: with the drain above `vring`, a header near triode sees a ratio that grows as its drop shrinks, and the feed latches with the header fully on (seen in a scratch run of the first sizing, ratio 11 instead of 4 with 30 mV across the header). Where `vring` is low (at ff and at the bottom of the range) the cascode drops into triode, the diode then sits at its own gate drop, and the long channel keeps the ratio within about 4%.

| device | size | why |
|---|---|---|
| `xmdiode`, `xmhead` | 2 and 6 × 72/1.5 µm lvt | ratio 3, density for noise, gate drive that leaves `pbias` at 0.7 V or more at ss and -40 °C |
| `xmcascode` | 2 × 30/0.35 µm lvt | saturated with the diode at the header's drop |
| `xmreplica` | 1/0.35 µm lvt | 1.25 times the cascode's density on a 1/48 copy |
| `xmmirrorsw` | 2 × 100/0.15 µm | cuts the mirror's sources in power-down, about 15 mV at the top of the range |

## Input currents

| device | size | current at the preset, tt | why |
|---|---|---|---|
| `xmvi`, `xrvi` | 2 × 58/1 µm lvt, 10.2 squares | about 60 µA | wide, so its gate drop stays near threshold and its drain fits under `pbias` at 1.3 V |
| `xmoff`, `xroff` | 56/2 µm lvt, 4.7 squares | about 200 µA | Vgs / R from the two drops of the bias stack, falling by about a quarter from -40 to 125 °C |
| `xmbias`, `xmstack` | 16/1 µm lvt | ibn, about 8 µA | wide, so that the two drops sit near threshold and carry their fall with temperature into the offset |

The offset is not referenced to vdd. Its gate sits behind a filter (`xrquiet`, 1000 µm of res_high_po at 0.35 µm, and about 6 pF of lvt gate, 5 µs), because the bias generator's current carries about 4 pA/√Hz at 1 MHz (`.noise` of biasgen alone, tt, -40 °C) and the offset passes it on to the ring nine times over. Without it the control path read -85 dBc/Hz in a scratch run.

The offset falls with temperature because the new ring runs faster hot at a fixed current (2% slower to 9% faster cold than hot between 0.73 and 1.5 mA, band 0, ss) and its curve flattens hot (f goes as I^0.87 cold and I^0.6 hot at ss). A falling offset raises the V-to-I's share of the current when hot, which keeps the span, at the cost of current at the preset when hot.

## Power-down and start-up

In power-down the mirror gate is pulled to vdd, the mirror's sources are cut, the cascode gate goes low and `vring` is pulled to vss by a weak long device (0.42/8 µm), so that the ring, whose off PMOS leak about 12 µA at ff and 125 °C with vdd across them, holds no supply. The pull-down is slow on purpose: a pd of a few ns leaves `vring` near its running level and the ring restarts at once. With `vring` low the forcing device on `ring1b` pulls to `vring` and not to vdd, since the ring PMOS wells sit on `vring`, and the restorer's weak cross-coupling loses its foot and its drivers their top (`xmrfoot`, `xmrtop`), because both halves of its second stage then rest high.

Release takes three one-shots from the retimed request (`pd_feed`), each an RC of res_high_po and MIM into a kit gate:

| signal | width at tt | action |
|---|---|---|
| `hold` | about 4 ns | keeps the ring's `pd` high, so the ring starts from its forced pattern on a supply that is already up |
| `boost` | about 8 ns | sinks the mirror gate, so the header charges `vring` at once |
| `wake` | about 1.5 µs | shorts the offset filter and keeps a small current in the mirror while the bias generator starts and its 10 µA charges the filter |

The bias generator takes over 50 ns to start at ss and -40 °C and then about 0.7 µs to charge the filter, so the ring runs slow for the first µs at band 15 and 0.4 V and settles by about 2 µs (scratch start-up run to 3 µs, ss, -40 °C, schematic), inside the controller's 4 µs BIAS state.

## Testbench changes

`benches/vco.py` prints `supply_headroom_v`, the least vdd - `vring` over every band and vctrl point of the run. The curve and lock decks hold `vring` 0.4 V under vdd for their operating point, since a stopped ring draws less than a running one and would otherwise leave the header in triode at the start of every run. The start-up deck guesses the retimer's flip-flops high for the power-down operating point (see the note on the power-down operating point). The ring's gains at the lock point leave out curve points within 0.1 V of it (see the note on the lock-point slope). `benches/vco_smallsignal.py` holds `pd_feed` low as well as `pd`; the loop it breaks at the gates of diode and header is the diode's own connection, so its unity crossing is the mirror's pole.

## Results

Schematic, `signoff sim signoff/osscpclk.toml vco --corner tt,ss,ff -j 3`, on the final ring of the ring's redesign with this feed.

| figure | tt, -40 °C | tt, 125 °C | ss, -40 °C | ss, 125 °C | ff, -40 °C | ff, 125 °C | limit |
|---|---|---|---|---|---|---|---|
| `f_top_preset_mhz` | 825.1 | 742.8 | 712.9 | 649.8 | 982.3 | 861.7 | ≥ 735 |
| `f_bottom_preset_mhz` | 216.1 | 208.2 | 168.2 | 163.0 | 286.5 | 270.1 | ≤ 380 |
| `fmin_mhz`, `fmax_mhz` | 173, 1007 | 166, 882 | 136, 865 | 130, 775 | 229, 1189 | 217, 1012 | ≤ 400, ≥ 700 |
| `overlap_min_pct` | 79.1 | 79.2 | 75.7 | 77.7 | 81.3 | 80.1 | ≥ 15 |
| `span_min_pct` | 50.9 | 46.6 | 48.4 | 48.1 | 49.6 | 43.5 | ≥ 48 |
| `headroom_high_pct` | 23.5 | 20.6 | 22.9 | 20.6 | 22.6 | 19.2 | ≥ 16 |
| `headroom_low_pct` | 19.7 | 20.2 | 18.9 | 20.1 | 19.9 | 19.5 | ≥ 16 |
| `kvco_mhz_per_v` | 334 | 270 | 307 | 276 | 318 | 267 | 215 to 320 |
| `mirror_ratio_error_pct` | 0.44 | 2.32 | 2.39 | 0.87 | 0.49 | 4.40 | ≤ 5 |
| `supply_pushing_mhz_per_v` | 20.6 | 23.2 | 55.5 | 24.6 | 19.3 | 20.3 | ≤ 60 |
| `supply_pushing_static_mhz_per_v` | 11.4 | 13.8 | 42.5 | 15.8 | 12.6 | 20.2 | |
| `mirror_ugf_mhz` | 65.1 | 44.9 | 61.6 | 42.4 | 62.6 | 45.2 | ≥ 7 |
| `control_noise_dbc_hz` | -101.4 | -102.1 | | | | | ≤ -101 |
| `control_flicker_corner_khz` | 34.0 | 18.0 | | | | | ≤ 300 |
| `startup_ns` | 24.7 | 31.3 | 39.3 | 49.0 | 17.3 | 22.3 | ≤ 50 |
| `supply_headroom_v` | 0.421 | 0.573 | 0.303 | 0.449 | 0.546 | 0.690 | ≥ 0.3 at ss (plan) |
| `drift_pct` | 9.9 | 10.0 | 8.8 | 8.8 | 12.1 | 12.2 | ≤ 8 (plan) |
| `power_mw` | 2.22 | 2.23 | 2.09 | 1.80 | 2.76 | 2.65 | about 3 (plan) |
| `pd_current_ua` | 0.0003 | 0.21 | 0.0002 | 0.044 | 0.0005 | 1.17 | ≤ 1 at ff, 125 °C (plan) |
| `step_max_pct` | 9.5 | 9.3 | 11.7 | 10.4 | 8.8 | 8.4 | ≤ 6 (out of reach) |
| CPU-seconds | 236 | 240 | 253 | 259 | 273 | 247 | |

The largest noise shares at 1 MHz are `xmdiode` (50 to 52%), `xmhead` (18%) and `xroff` (9%). The rows missed are the top band at the preset at ss (713 and 650 MHz), the span at tt and ff when hot (46.6 and 43.5%) and the gain at tt and -40 °C (334 MHz/V); the attempts are recorded under `doc/notes/vco-feed/`. The drift and the power-down current at ff and 125 °C miss the plan's figures. The CPU figures come from three runs at a time on a shared machine and are about 5 to 15% above those of the cell before the feed was rebuilt.

Not run: the crossing of fast devices with 1.71 V and 125 °C (`--corner ff --at vdd=1.71`) for the supply headroom, the mismatch of the mirror, and the loop, spur, model and jitter benches on the new cell.
