# VCO

The VCO is a four-stage pseudo-differential inverter ring on its own supply node (`vring`), fed by a PMOS header that mirrors a V-to-I current 1 to 12. Each stage has two main inverters and a latch of the same size between its two outputs, and the ring closes with a twist into stage 1. Every ring node carries a 4-bit binary bank of MIM capacitors (unit about 9.3 fF) switched to ground by NMOS switches, so a higher band code adds capacitance and lowers the frequency. A level restorer takes stage 4 to full-swing `out` and `outb`.

| Port | Direction | Description |
|---|---|---|
| `vctrl` | input | control voltage, 0.4 to 1.3 V, one lvt gate of 10/1 µm |
| `band3` to `band0` | input | band code, MSB first, 0/vdd, each bit drives 8 switch gates of 8, 4, 2 or 1 µm |
| `pd` | input | power-down, high stops the ring and the V-to-I |
| `ibn` | input | 10 µA from the bias generator into an NMOS diode of 4/1 µm |
| `out`, `outb` | output | complementary full-swing clock |
| `vdd`, `vss` | supply | 1.8 V |

## Tuning

The V-to-I is an lvt NMOS of 10/1 µm with about 10 kΩ of res_high_po in its source, in parallel with 5 × `ibn` as an offset, so the ring still runs with the NMOS off at vctrl = 0.4 V. The diode and header are pfet_01v8_lvt at W/L = 80/0.5 µm, and the header is 12 such devices. A PMOS cascode in the diode branch, biased one gate drop under `vring`, keeps the diode's drain at the same voltage as the header's drain, so the ratio holds over temperature and supply (see vco-header-mirror.md). The ring devices are at 0.15 µm because 0.3 µm left band 0 under 600 MHz at tt. The ring runs at about 1.3 to 1.6 V on `vring`, and the first restorer inverters sit on `vring` too, so they switch at the middle of the ring swing.

The common-mode loop of the ring is even, so the latches are as strong as the main inverters. An open-loop DC sweep of the common-mode half circuit gives a largest loop gain of 0.55 or less at every corner (see vco-latch-common-mode.md).

## Power-down and start-up

While `pd` is high, the V-to-I and the cascode bias are switched off, `vring` is pulled to vdd so the header carries no current, and stage 1 is cut from both rails. A pull-down on `ring1` and a pull-up on `ring1b` then set the pattern 0/1, 1/0, 0/1, 1/0 down the ring, and `out` rests high. When `pd` falls, stage 1 sees inputs that disagree with its outputs, so the ring starts in the differential mode without any initial condition. The first cycles run from the charge on `vring`, and the frequency settles within about 15 ns as the mirror gate comes down from vdd.

## Results

Schematic, `benches/vco.py`, `out` and `outb` each into an `inv_2` and 10 fF, bands through `buf_1`, `ibn` from a 10 µA source. The startup figure is the worse of band 15 at 0.4 V and band 0 at 1.3 V.

| Figure | tt, 27 °C | tt, −40 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C | Limit |
|---|---|---|---|---|---|---|---|
| `fmin_mhz` | 228 | 221 | 182 | 184 | 287 | 315 | ≤ 400 |
| `fmax_mhz` | 1309 | 1397 | 1118 | 996 | 1645 | 1434 | ≥ 700 |
| `overlap_min_pct` | 71.6 | 72.8 | 60.3 | 56.4 | 80 | 67.1 | ≥ 15 |
| `span_min_pct` | 57.8 | 66.3 | 44.4 | 36.1 | 71.2 | 41.3 | ≥ 48 |
| `step_max_pct` | 12.9 | 13.9 | 18.6 | 20.5 | 9.46 | 8.83 | ≤ 6 |
| `f_top_preset_mhz` | 1058 | 1096 | 958 | 874 | 1264 | 1202 | ≥ 735 |
| `f_bottom_preset_mhz` | 284 | 285 | 226 | 222 | 366 | 375 | ≤ 380 |
| `lock_band` | 4 | 4 | 3 | 2 | 7 | 7 |  |
| `kvco_mhz_per_v` | 363 | 448 | 304 | 327 | 384 | 269 | 215 to 320 |
| `headroom_high_pct` | 25.7 | 29.3 | 16.6 | 13.7 | 34.5 | 21.2 | ≥ 16 |
| `headroom_low_pct` | 21.1 | 23.5 | 24.7 | 19.8 | 22.8 | 15.9 | ≥ 16 |
| `startup_ns` | 25.4 | 27.4 | 31.4 | 27.1 | 22.7 | 14.9 | ≤ 50 |
| `power_mw` | 1.82 | 1.81 | 1.57 | 1.62 | 2.07 | 2.39 | about 3 |

In power-down the block draws 7 nA at tt, 0.13 µA at ss and 125 °C and 8.4 µA at ff and 125 °C, which is the subthreshold leakage of the 0.15 µm ring held static on vdd. At a fixed band and vctrl the frequency moves by at most 3.4% from −40 to 27 °C at tt, and by at most 8.8% at ss and 4.9% at ff from −40 to 125 °C at the preset, with up to 12.8% on band 0 at 1.3 V. The duty cycle of `out` at the lock point is 48.5 to 49.1%.

The step between adjacent bands can't reach 6% with a binary bank. The period is linear in the code, so the step at band k is about a / (1 + a·k) with a the unit's share of the period, and covering 380 to 735 MHz at the preset over the corner spread takes a ratio of 3.2 to 4.2 between band 0 and band 15, which puts 9 to 21% at the fast end of the window. Graded weights or a fifth bit would fix this. The span and the gain at the lock point also trade against each other, because the tuning curve is S-shaped: flat below the NMOS threshold near 0.5 V and compressed at the top where `vring` approaches vdd at 1.71 V.
