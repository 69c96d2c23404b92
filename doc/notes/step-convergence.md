# Time steps of the pump and spur benches

The transients of the pump and spur benches, whose figures are rows, have their largest time steps set by a convergence run: the bench is run at its own steps and again with every largest step halved, and the step stands when no row's figure moves by 2% or more. `make halfstep BENCH=pump CORNER=tt` does this through `signoff sim`. It sets `OSSCPCLK_STEP_SCALE=0.5`, which both benches read and apply to every largest step they use, and prints each printed figure at both steps with its change. `BASE=FOLDER` compares against an earlier run at the bench's own steps instead of making one.

For a figure well away from zero the 2% is of the figure itself. A figure that is a small remainder is judged against 2% of its row's limit instead, because that is the size of change that could move a verdict: 1 ps for the static phase error (stretch limit 50 ps) and 0.06 points for the single-pulse charge mismatch (limit 3%). The net charge per cycle has no row, and we judge it against 2% of the single pulse it is left from (about 0.7 fC of 35 fC). The spur's dB figure is judged on the ripple amplitude behind it, where 2% is 0.17 dB.

## Pump bench

The pulse runs used to take each pulse's charge by summing the ammeter current over the points that ngspice wrote. The current spikes by about 100 fC within 1 ns of each edge and the deck runs gear, whose own charge is not a trapezoid sum of the written current. So the sum depended on where the points fell, and the figures did not settle as the step shrank. Hand runs of the pulse deck as it stood, trim 3, vctrl 0.4 V, tt and −40 °C, on the extracted pump, were made outside signoff with the same kit files and netlist, and at 1 ns they gave the bench's figures within 0.01. Their CPU was measured while the machine was busy and compares only within the table.

| largest step | single-pulse mismatch | ripple | net charge per cycle | CPU |
|---|---|---|---|---|
| 1 ns | 13.5% | 0.713 mV | −2.65 fC | 15 s |
| 0.5 ns | 13.4% | 0.715 mV | −2.65 fC | 12 s |
| 0.25 ns | 12.9% | 0.705 mV | −2.59 fC | 14 s |
| 0.1 ns | 11.1% | 0.485 mV | −1.73 fC | 19 s |
| 0.05 ns | 5.1% | 0.376 mV | −1.27 fC | 26 s |
| 0.025 ns | 2.3% | 0.275 mV | −0.06 fC | 33 s |
| 0.01 ns | 7.6% | 0.518 mV | −2.02 fC | 73 s |

No step gives a converged figure this way, and the deck's old claim that gear agreed within 0.25 fC between 1 and 0.2 ns was wrong. The deck now carries a current-controlled source that copies the ammeter current into 1 pF (`fcharge`, `ccharge` in `benches/pump_tran.sp`), so ngspice integrates the charge with its own method and the bench reads the charge, never the current. The ripple is the same first harmonic, integrated by parts from the charge. The same point with the charge node:

| run | single-pulse mismatch | ripple | net charge per cycle | CPU |
|---|---|---|---|---|
| 1 ns | 8.161% | 0.588 mV | −2.260 fC | 5.4 s |
| 0.5 ns | 8.158% | 0.589 mV | −2.258 fC | 6.3 s |
| 0.1 ns | 8.143% | 0.589 mV | −2.257 fC | 11.1 s |
| 1 ns, `reltol=1e-4 chgtol=1e-16` | 8.267% | 0.587 mV | −2.260 fC | 19.2 s |

These were hand runs with signoff's start-up file, one after the other. The tighter tolerances move the mismatch by 1.3% of itself at 3.5 times the CPU, so the deck keeps ngspice's defaults.

The bench itself at tt, both temperatures, from `make halfstep BENCH=pump CORNER=tt` (2026-12-23, folders `build/work/pump-halfstep-pump-tt-own` and `-half`, extracted pump with duplicates joined). The pulse runs take 1 ns and 0.5 ns, the power-up run 20 ns and 10 ns.

| figure | −40 °C, own / half | 125 °C, own / half | largest change |
|---|---|---|---|
| `charge_mismatch_pct` | 8.161 / 8.158 | 4.515 / 4.515 | 0.04% |
| `ripple_mv` | 0.7698 / 0.7702 | 0.8819 / 0.8828 | 0.10% |
| `net_charge_fc_0p4` | −2.260 / −2.258 | −1.782 / −1.782 | 0.09% |
| `doublet_fc` | −28.63 / −28.62 | 32.2 / 32.2 | 0.03% |
| `replica_settle_us` | 3.329 / 3.326 | 2.890 / 2.889 | 0.09% |
| `cal_step_pct` | 0.3099 / 0.3095 | 0.4611 / 0.4607 | 0.13% |
| `mismatch_pct` | 0.1286 / 0.1286 | 0.2222 / 0.2222 | 0 |

Every other printed figure is the same at both steps. Of the single points in `pump_net_charge.csv`, the largest move is trim 0 at −40 °C, 4.504 against 4.567% (1.4%). The bench took 68.1 CPU-seconds at its own steps and 71.5 at half, so 1 ns and 20 ns stand. The charge node costs no CPU that we could measure: on the extracted netlist before duplicates were joined, the transient deck at −40 °C took 27.0 s with it against 26.3 and 31.2 s in two runs without it.

The rows move with the new measurement, not with the step. At tt the single-pulse charge mismatch went from 13.49 to 8.161% (−40 °C) and from 11.83 to 4.515% (125 °C), the ripple from 0.9543 to 0.7698 mV and from 0.9688 to 0.8819 mV, and the net charge of the in-phase pair at trim 3 from −2.654 to −2.260 fC at 0.4 V (runs `build/work/pump-full-tt-before` and `build/work/pump-full-tt-integ`, 2026-12-23). The charge mismatch still misses its 3% row.

## Spur bench

The spur bench runs trap, for which a trapezoid sum of the written current is the simulator's own charge on every step but the short first step after a breakpoint, so its charges per cycle had no such error to speak of. With every largest step halved (the ring runs 30 to 15 ps, the warm start 500 to 250 ps, the held and free runs 200 to 100 ps), at tt on the extracted pump before duplicates were joined (`build/work/pump-spur-tt-before` and `build/work/pump-spur-tt-half-before`, 2026-12-23):

| figure | own step | half step | change |
|---|---|---|---|
| `spur_dbc` | −56.29 dBc | −56.20 dBc | 0.09 dB (1.0% of amplitude) |
| `static_phase_ps` | 31.9 ps | 32.0 ps | 0.1 ps |
| `ripple_mv` | 0.280 mV | 0.279 mV | 0.4% |
| `kvco_mhz_per_v` | 274.2 | 277.3 | 1.1% |
| `lock_vctrl_v` | 0.8120 V | 0.8093 V | 0.3% |
| `open_spur_dbc` | −49.43 dBc | −49.25 dBc | 0.18 dB (2.1% of amplitude) |
| `open_static_phase_ps` | 199.6 ps | 200.5 ps | 0.9 ps |
| `open_ripple_mv` | 0.615 mV | 0.621 mV | 1.0% |
| `held_left_fc` | −0.221 fC | −0.231 fC | 0.01 fC |
| `c1_drift_uv` | −1.28 µV | −1.38 µV | 0.1 µV (0.002 fC on C1) |

Both rows move under 2%, so the steps stand. The opened case, which has no row, moves its spur by 2.1% of the ripple amplitude, half from the oscillator's gain at the finer ring step and half from its ripple. The bench took 233.7 CPU-seconds at its own steps and 246.8 at half, in runs 25 minutes apart.
