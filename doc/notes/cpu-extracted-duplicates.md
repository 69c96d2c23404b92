# Extracted pump: exact duplicates written once with m

After its fingers are joined, the drawn pump's extraction still lists 325 transistors, and 174 of them repeat another line exactly: the same drain, gate, source and bulk nets in the same order, the same model and every size alike. Most are the long-channel units of the source and sink arrays (for example 16 pfet 4.75/3.8 units from vdd to vbp with vbp on the gate), plus the 400 µm pieces of the MOS reservoirs. `scripts/merge_fingers.py` now writes each such set once, as the first line of the set with `m=N` added. These are X lines of the kit's own devices, so ngspice applies `m` inside the kit's subcircuit, which the operating-point test confirms. The pump's netlist drops from 325 to 151 transistor instances.

We also write the kit's `mult=N` on the same line. The kit divides each device's mismatch draw by the square root of `mult`, so a joined set of N units draws the spread of N units in a mismatch sample and not that of one unit. Without it a sample would give the set N times the variance it has on the die.

Only exact duplicates are joined. When unequal fingers were joined into one device, the single-pulse charge match moved from 13.5 to 10.6%, so that is a change of the circuit and not a saving. A line that differs in any net, its order or any size (for example the same unit with `as=0` at a row end) stays on its own.

## Checks

`tests/test_merge_fingers.py` takes signoff's own extraction of the drawn pump (`build/extracted/chargepump.spice`, which `make test` draws first through `make layout`), joins it both ways and runs one ngspice operating point of each form side by side at tt, once with the up side on and once with the down side on. Every node voltage agrees within 1 µV and the supply and output currents within 10 ppm. In a run of that test the node voltages differed by at most 50 pV and the supply current by 2 ppb.

In a copy of the working tree at commit 58bbff1 with this change, `make layout` wrote the joined netlist and `signoff run signoff/chargepump.toml --only lvs,pex` passed LVS and pex, with the wiring capacitance unchanged at 9,933 fF.

## Pump bench before and after

`signoff sim signoff/osscpclk.toml pump --corner tt --samples 0`, in two copies of the working tree at commit 58bbff1 that differ only in `scripts/merge_fingers.py` and the netlist it wrote. The runs were made on 2026-12-23 while other benches ran on the machine. The before run is `build/work/cpu-pump-tt-before` and the after run is `build/work/cpu-pump-tt`, each in its own copy.

CPU-seconds, from each folder's `run_seconds.txt` and `cpu_seconds.txt`:

| deck | −40 °C before | −40 °C after | 125 °C before | 125 °C after |
|---|---|---|---|---|
| `pump_dc` | 62.24 | 29.68 | 38.41 | 17.39 |
| `pump_tran` | 29.64 | 14.02 | 22.64 | 11.95 |
| whole bench | 92.27 | 43.98 | 61.45 | 29.71 |

Every figure that the bench prints is the same to the digits printed:

| figure | −40 °C before | −40 °C after | 125 °C before | 125 °C after |
|---|---|---|---|---|
| `mismatch_pct` | 0.1286 | 0.1286 | 0.2222 | 0.2222 |
| `mismatch_wide_pct` | 0.02035 | 0.02035 | 0.2228 | 0.2228 |
| `icp_ua` | 17.32 | 17.32 | 17.71 | 17.71 |
| `icp_min_ua` | 9.895 | 9.895 | 10.12 | 10.12 |
| `icp_max_ua` | 27.21 | 27.21 | 27.83 | 27.83 |
| `fb_error_mv` | 2.268 | 2.268 | 4.75 | 4.75 |
| `up_off_na` | 2.299e-05 | 2.299e-05 | 7.762 | 7.762 |
| `dn_off_na` | 0.001407 | 0.001407 | 10.95 | 10.95 |
| `off_margin_mv` | 422.3 | 422.3 | 202.7 | 202.7 |
| `power_mw` | 0.5933 | 0.5933 | 0.6061 | 0.6061 |
| `charge_mismatch_pct` | 13.49 | 13.49 | 11.83 | 11.83 |
| `vbp_dip_pct` | 6.296 | 6.296 | 4.316 | 4.316 |
| `vbn_dip_pct` | 2.461 | 2.461 | 1.459 | 1.459 |
| `up_feedthrough_fc` | −104.6 | −104.6 | −104.9 | −104.9 |
| `dn_feedthrough_fc` | 98.89 | 98.89 | 110.8 | 110.8 |
| `doublet_fc` | −29.4 | −29.4 | 31.6 | 31.6 |
| `up_on_delay_ps` | 239.8 | 239.8 | 296.9 | 296.9 |
| `dn_on_delay_ps` | 272.4 | 272.4 | 360.7 | 360.7 |
| `ripple_mv` | 0.9543 | 0.9543 | 0.9688 | 0.9688 |
| `ripple_trim3_mv` | 0.7404 | 0.7404 | 0.8778 | 0.8778 |
| `pulse_width_ns` | 2.419 | 2.419 | 2.454 | 2.454 |
| `net_charge_fc_0p4` | −2.654 | −2.654 | −1.938 | −1.938 |
| `net_charge_fc_0p85` | −2.078 | −2.078 | −1.457 | −1.457 |
| `net_charge_fc_1p3` | −2.213 | −2.213 | −1.399 | −1.399 |
| `replica_settle_us` | 3.329 | 3.329 | 2.89 | 2.89 |
| `cal_step_pct` | 0.3099 | 0.3099 | 0.4611 | 0.4611 |
| `balance_pct` | 0.1286 | 0.1286 | 0.2222 | 0.2222 |

The 20 mismatch samples were not run. Because a joined set now makes one draw where it made N, the samples are other draws of the same spread, so their worst case will differ from the last CI run's 1.52% by the spread between draws, not by a change of the circuit.
