# VCO

The VCO is a four-stage pseudo-differential inverter ring on its own supply node (`vring`), fed by a PMOS header that mirrors a V-to-I current 1 to 15. Each stage has two inverters and a latch of the same size between its two outputs, and the ring closes with a twist into stage 1. A 4-bit band code is decoded inside the cell into 15 thermometer units of MIM capacitance, graded so that the fractional steps between bands are near equal at ss and 125 °C, where the fast end of the range is in use. A higher code switches in more units and gives a lower frequency. A level restorer takes stage 4 to full-swing `out` and `outb`.

| Port | Direction | Description |
|---|---|---|
| `vctrl` | input | control voltage, 0.4 to 1.3 V, one lvt gate of 10/1 µm |
| `band3` to `band0` | input | band code, MSB first, 0/vdd, each bit into 2 (band0) to 15 (band3) kit gate inputs of the decoder |
| `pd` | input | power-down, high stops the ring and the V-to-I |
| `ibn` | input | about 10 µA from the bias generator into a stack of two lvt NMOS diodes of 4/1 µm |
| `out`, `outb` | output | complementary full-swing clock, `out` to the divider and `outb` to the output buffer |
| `vdd`, `vss` | supply | 1.8 V |

## Tuning

The V-to-I is an lvt NMOS of 10/1 µm with 40 squares of res_high_po in its source. Its current starts near 0.45 V cold and near 0.3 V hot, so an offset current keeps the ring running at the bottom of the range. The offset has two parts of about equal size at the preset. One is an lvt NMOS with its gate at vdd and 240 squares in its source, which is nearly flat over temperature. The other has its gate on `ibn`, two gate drops up, and 90 squares in its source, so it carries about one gate drop over its resistor and falls as the die warms. We started with the offset as a copy of `ibn`, which rose by half from −40 to 125 °C, and the drift at fixed band and vctrl came to 13% at tt.

The diode and the header are pfet_01v8_lvt of 40/0.35 µm, and the header is 15 of them. A PMOS cascode in the diode branch, biased one gate drop under `vring`, holds the diode's drain at the header's drain voltage, so the ratio holds over temperature and supply (see the note on the header mirror). The ring's NMOS are nfet_01v8_lvt at 0.3 µm, twice the minimum length, and its PMOS are pfet_01v8 at 0.15 µm, because PMOS at 0.3 µm left band 0 under 700 MHz at ss and 125 °C (see the note on the ring's device length). The first restorer inverters sit on `vring` too, so they switch at the middle of the ring's swing.

The common-mode loop of the ring is even, so the latches are as strong as the main inverters. The open-loop DC sweep of the common-mode half circuit that showed a largest loop gain of 0.55 was made on the first ring's sizes and has not been repeated for the present ones. Start-up from power-down with no initial condition is measured at every corner and temperature end.

## Bands

The decoder is 17 kit gates on vdd, and unit k is on for codes k and above. Each unit is a pair of MIM capacitors, one on each output of one stage, each switched to vss by an NMOS of about 0.03 µm per fF. Unit k sits on stage ((k − 1) mod 4) + 1, so every stage carries three or four units. The units grow from 2.8 to 5.3 µm square (about 21 to 67 fF a side at ss). Their sizes were first set for a constant ratio between bands, then scaled together to bring band 15 under 380 MHz at ff and band 0 over 735 MHz at ss.

Band 0 at the preset must reach 735 MHz at ss and band 15 must stay under 380 MHz at ff, at both temperature ends. Between those corners one band moves by a factor of 1.56 (band 0) to 1.86 (band 15), because the res_high_po, the MIM and the devices are all slow at ss and fast at ff. The bank therefore spans a ratio of 3.9 to 4.2 at ss, and its largest steps are 10 to 12% against the plan's 6%, which needs a spread of 1.18 or less. The attempts at the step and their figures are in the note on the band step.

## Power-down and start-up

While `pd` is high the V-to-I, the offsets and the cascode bias are switched off, the mirror gate and `vring` are pulled to vdd so the header carries no current, and each side of stage 1 is cut from its own pair of rails. A pull-down on `ring1` and a pull-up on `ring1b` then set the pattern 0/1, 1/0, 0/1, 1/0 down the ring, and `out` rests high. When `pd` falls, stage 1 sees inputs that disagree with its outputs, so the ring starts in the differential mode without any initial condition. The first cycles run from the charge on `vring` while the mirror gate comes down from vdd.

## Testbench

`benches/vco.py` runs three ngspice decks at the corner and temperature that signoff gives, all with `benches/vco_circuit.sp` included. The oscillator is fed by the bias generator, whose other outputs go into diodes like their blocks', and it is loaded by the whole divider at N = 24 (into a kit inverter for the PFD input) and by the whole output buffer with its 500 fF load. The band code and `pd` come through kit buffers, `vctrl` from a DC source, and the oscillator alone is on the supply `vvco` so that its current is measured apart. As at the top level, `pd` also powers the bias generator down, so the start-up includes the bias generator's own. Nets between blocks carry 10 to 30 fF.

| deck | points | what it gives |
|---|---|---|
| `vco.sp` | all 16 bands at 0.4, 0.85 and 1.3 V | range, overlap, span, steps, the ends at the preset |
| `vco_lock.sp` | the lock band at 0.625 and 1.075 V and at its 600 MHz point; bands 0, the lock band and 15 at the preset at the other temperature end | gain and power at the lock point, drift |
| `vco_startup.sp` | pd high, then pd falling with band 15 at 0.4 V and band 0 at 1.3 V | power-down current, start-up |

The curve and lock points start from an operating point with `.ic` on `ring1` and `ring1b`, run with trap and a step of 1/50 of the shortest period expected at the corner, and are measured over four or more cycles from 2.5 ns on. The start-up deck has no initial condition. The lock band is the band nearest 600 MHz at the preset, and the gain is the slope between the two points around 600 MHz.

Drift needs both temperature ends, and each run sits at one of them. The lock deck therefore sets the other end with `option temp` and measures bands 0 and 15 and the lock band at the preset there, and `drift_pct` is the largest change of the three between −40 and 125 °C. Both runs of a corner print it, each from its own pair of points, and in the final runs the two agreed. Every measured point goes into `vco_bands.csv` (columns band, temp_c, vctrl_v, frequency_hz), which the trim-table script and the documents read.

## Results

Schematic, `signoff sim build/config/vco.toml vco --corner tt|ss|ff`, 2026-12-22, with the configuration's vco bench given the cells vco, biasgen, divider and outbuf.

| Figure | tt, −40 °C | tt, 125 °C | ss, −40 °C | ss, 125 °C | ff, −40 °C | ff, 125 °C | Limit |
|---|---|---|---|---|---|---|---|
| `fmin_mhz` | 205.5 | 228.3 | 149.9 | 162.7 | 300.7 | 322.6 | ≤ 400 |
| `fmax_mhz` | 1176 | 988.4 | 969.7 | 836.6 | 1398 | 1148 | ≥ 700 |
| `overlap_min_pct` | 80.7 | 63.2 | 77.0 | 67.5 | 77.3 | 47.6 | ≥ 15 |
| `f_top_preset_mhz` | 961.5 | 898.6 | 814.8 | 747.7 | 1164 | 1083 | ≥ 735 |
| `f_bottom_preset_mhz` | 261.2 | 263.4 | 196.0 | 193.8 | 357.8 | 360.4 | ≤ 380 |
| `span_min_pct` | 52.8 | 25.8 | 53.0 | 31.9 | 41.5 | 17.0 | ≥ 48 |
| `step_max_pct` | 10.9 | 10.3 | 12.2 | 11.7 | 10.6 | 10.7 | ≤ 6 |
| `lock_band` | 6 | 5 | 3 | 3 | 9 | 9 | |
| `kvco_mhz_per_v` | 358.7 | 201.3 | 420.5 | 229.1 | 295.1 | 109.1 | 215 to 320 |
| `headroom_high_pct` | 25.0 | 12.0 | 22.0 | 14.2 | 22.8 | 7.3 | ≥ 16 |
| `headroom_low_pct` | 21.3 | 13.3 | 23.1 | 15.7 | 15.8 | 10.3 | ≥ 16 |
| `startup_ns` | 30.0 | 20.7 | 43.9 | 29.7 | 19.5 | 12.8 | ≤ 50 |
| `drift_pct` | 6.5 | 6.5 | 8.2 | 8.2 | 6.9 | 6.9 | ≤ 8 (plan) |
| `power_mw` | 1.76 | 1.81 | 1.30 | 1.53 | 2.22 | 2.83 | 3 (plan) |
| `pd_current_ua` | 0.0002 | 0.80 | 0.0002 | 0.11 | 0.0015 | 6.9 | < 1 (plan) |
| CPU-seconds | 240 | 207 | 254 | 271 | 312 | 258 | about 120 |

The range, the overlap, both ends at the preset and the start-up are met everywhere. The tuning curves are too steep cold and too flat hot, so the span, the headroom on each side and the gain at the lock point miss at one temperature end or the other (see the note on the hot corners). The step is 10 to 12% against 6%, because one band moves by 1.56 to 1.86 between ss and ff (see the note on the band step). The drift is 8.2% at ss against the plan's 8%, the power-down current is 6.9 µA at ff and 125 °C against 1 µA (see the note on power-down), and the bench takes about twice its CPU budget (see the note on the bench's CPU time). The phase noise of the ring has not been estimated.

CPU is measured by `osscpclk.cpu` for each run, on this machine while other benches ran beside it.
