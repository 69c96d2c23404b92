# Spur bench

The spur bench (`benches/spur.py` with the decks `spur_ring.sp` and `spur_pump.sp`) puts the PFD, the pump, the filter, the window and the oscillator's input together at the 600 MHz lock point of each corner. It finds the offset between `ref` and `div` at which the pump delivers no net charge per reference cycle, lets the filter run free at that offset, and reads the 25 MHz component of vctrl. With the oscillator's gain, measured on the same corner, that gives the reference spur. It also gives the static phase error, and both again with the replica loop opened.

## How a run goes

The oscillator comes first, as transistors, fed by the bias generator and loaded by the divider at N = 24 as in the loop. One run steps through all 16 bands at the 0.85 V preset, 5.5 ns a band after a 45 ns start, and the band is then picked by the controller's rule (binary search from the MSB, then the nearer of the two neighbours). A second run steps vctrl through 0.77, 0.83, 0.87 and 0.93 V on that band. The pair that brackets 600 MHz gives the lock vctrl by interpolation and the gain as its slope. Before the first run the bench reads the capacitance of the oscillator's vctrl input at 25 MHz by an AC analysis, with the ring biased.

The pump runs hold the bias generator, PFD, pump, filter and window as transistors, with trim 3 and `cal` low. `ref` and `div` come from PWL sources through 50 Ω and `clkbuf_4` cells, loaded by the controller's flip-flops. The oscillator's input is a MIM capacitor of the measured input capacitance (about 21 fF), because the ring itself would set a 600 MHz time step and make each run about three times as long. vctrl is held at the lock point by a source through 10 Ω, which serves as the ammeter.

| step | cycles (closed, opened) | what happens |
|---|---|---|
| warm start | 24, none | pump pulsing at zero offset with the default charge tolerance; every pump node is read at the end and used as the initial condition of the next run |
| settle | 3, 4 | zero offset, vctrl held |
| slope | 2 | offset +200 ps, so the charge per cycle against offset gives the slope (about Icp) |
| refine | 3 | `div` moved to the zero the slope gives; the charge still delivered in the last cycle corrects the zero once more |
| free | 2 + 2 | hold opened, `div` at the corrected zero; the last two whole cycles give the ripple |

The run stops twice inside ngspice (`stop when`, `alter`, `resume`) to move the `div` edges, so the pump never restarts from its idle state. The charge of a cycle is counted from a quarter period before its reference edge, where the pump is quiet. The bench recomputes the charges from the written current and fails if they do not give the zero and slope that the run used.

The figures are:

| figure | meaning |
|---|---|
| `spur_dbc` | 20 log10(Kvco A25 / (2 × 25 MHz)), the FM sideband of a sinusoidal ripple of amplitude A25 |
| `ripple_mv` | A25, the 25 MHz component of vctrl over the last two cycles, with the straight line through the window's ends taken off |
| `static_phase_ps`, `static_phase_sign` | mean of `div` minus `ref` at the PFD inputs in the free cycles, as a magnitude, and +1 where `div` is late |
| `kvco_mhz_per_v`, `lock_vctrl_v`, `band` | the oscillator's gain, lock point and band at this corner |
| `open_*` | the same with the replica loop opened |
| `held_left_fc`, `held_drift_fc`, `c1_drift_uv` | checks: the charge left in the last refine cycle before the correction, its change from the cycle before, and the drift of C1 per free cycle (24 pF times 1 µV is 0.024 fC) |

For the opened case the bench writes a copy of the pump from the netlist that signoff gives, in which the op-amp output is cut from the V_BiasP generator's gate and a new port drives that gate. A bench source holds it at the op-amp's output with the loop closed, `out` at the 0.85 V preset and the pump idle, read by an operating point at the same corner. The op-amp then drives only its integrator. The difference between the two cases is what the replica loop buys at that corner (see the reference paper on a low-voltage PLL with a current-mismatch-compensated charge pump, section III).

## Numerical settings

The net charge per cycle is a few tenths of a femtocoulomb left over from a doublet that moves 10 to 40 fC in and out of vctrl within 3 ns of each reference edge. At ngspice's default charge tolerance (10 fC) that remainder is not resolved. In exploratory held runs at tt on the pump as it stood early on 2026-12-22, the first cycle's charge came out at −2.5 fC with gear, −0.6 fC with trap at a 200 ps maximum step and +2.4 fC with trap at 400 ps, against +0.4 fC with `reltol=1e-4` and `chgtol=1e-16`, and with trap the held current rang at up to 300 µA between the edges. With the tight tolerances the current between edges is 42 nA and trap and gear agree within 0.06 fC a cycle (4 ps of offset). The runs below, of the bench deck at tt on the pump as it stood at about 03:40 UTC, show that `chgtol=1e-16` alone is enough (schematic):

| settings | zero-charge offset at the source | ripple |
|---|---|---|
| trap, `chgtol=1e-16` | 59.6 ps | 0.355 mV |
| trap, `chgtol=1e-16`, `reltol=1e-4` | 61.3 ps | 0.353 mV |

`chgtol=1e-15` was 25 to 40% faster and moved the charge by up to 0.1 fC (7 ps), so the bench keeps `1e-16` for every measured cycle and uses the default only in the warm start, whose job is to settle the replica loop.

Halving every largest step at tt on the extracted pump moved the spur by 0.09 dB and the static phase error by 0.1 ps, so the steps of 30 ps (ring), 500 ps (warm start) and 200 ps (held and free runs) stand (`doc/notes/step-convergence.md`).

The replica loop needs 12 to 15 reference cycles after the pump starts to pulse before the charge per cycle settles within 0.05 fC, against four or five cycles for the bias reservoirs. That is why the closed case starts from the warm run's node levels. A residual net charge matters for the ripple as much as the doublet does, because each femtocoulomb left per cycle lands on C2 and leaks into C1 through R, which by our estimate adds about 0.35 mV at 25 MHz. The refine step keeps it under 0.15 fC, and `c1_drift_uv` shows what is left in the free cycles. vctrl itself drifts for a few cycles after the hold opens while the ripple's mean settles across R, so the bench reads the drift on C1.

## Results

Schematic figures, from `signoff sim build/config/spur.toml spur --corner C` (the project's configuration with the `spur` stanza added) between 04:20 and 04:32 UTC on 2026-12-22, with the blocks as they stood in the work tree then (the oscillator as edited at 04:13, the pump as edited at 03:23). Both blocks were being reworked at the time, and the oscillator's band and gain moved from run to run during the day.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| band, its frequency at the preset | | 5, 609.9 MHz | 2, 615.0 MHz | 9, 581.5 MHz |
| lock vctrl | | 0.812 V | 0.789 V | 0.916 V |
| oscillator gain at the lock point | | 273.4 MHz/V | 229.5 MHz/V | 269.8 MHz/V |
| oscillator input capacitance | | 21.4 fF | 21.0 fF | 21.6 fF |
| 25 MHz ripple on vctrl | | 0.342 mV | 0.243 mV | 0.629 mV |
| reference spur | −32 dBc, stretch −35 dBc | −54.6 dBc | −59.0 dBc | −49.4 dBc |
| static phase error (`div` late at every corner) | stretch 50 ps | 43.5 ps | 18.4 ps | 30.9 ps |
| opened loop: ripple | | 0.575 mV | 0.193 mV | 0.792 mV |
| opened loop: spur | | −50.0 dBc | −61.1 dBc | −47.4 dBc |
| opened loop: static phase error (`div` late) | | 195.1 ps | 172.1 ps | 128.8 ps |
| op-amp output, loop closed, out at the preset | | 0.605 V | 0.567 V | 0.634 V |
| charge slope against offset | | 14.8 µA | 12.4 µA | 18.3 µA |
| bench CPU | about 150 s | 137 s | 142 s | 181 s |

Every row is met at the three corners, the two stretch rows too. The replica loop cuts the static phase error by a factor of 4.5, 9.4 and 4.2 at tt, ss and ff. It lowers the ripple at tt and ff, and at ss the two cases are within 0.05 mV of each other, where the ripple is the doublet's alone.

The closed static phase error still carries some of the replica loop's slow settling, since its integrator creeps on for microseconds. With 10, 12, 16 and 24 warm cycles it came out at 47.9, 44.5, 41.3 and 43.5 ps at tt, at 48.5, 27.5 and 18.4 ps at ss with 10, 16 and 24, and at 27.7 and 30.9 ps at ff with 16 and 24. The oscillator was edited between some of these runs, which moved the lock point by up to 18 mV, so the spread mixes both causes. We read the closed figures as good to about 5 ps at tt and ff and about 10 ps at ss. The ripple moved by under 0.04 mV over the same runs.

## Limits

The bench runs at each corner's own temperature only, since the rows have no `at`. The figures are on the schematic pump and move to the extracted one once it is drawn. The run does not include the ring's own kick-back on vctrl at 600 MHz and its harmonics, which is far above the reference and does not reach the 25 MHz figure. The whole bench took 137 to 181 CPU-seconds a corner on this machine with all eight cores busy, a quarter to a third of it in the two oscillator runs, so ff is over the 150 s aim. The band run could be cut to the bands on the search's path, or the warm start shortened at the cost of the settling above.
