# Jitter estimate: the oscillator's noise is over its budget

The jitter bench (`benches/jitter.py`) gives 9.52 ps rms from 10 kHz to 12.5 MHz at 600 MHz, tt and 27 °C, against the specification's 15 ps. The figure is an estimate and not a noise transient, because ngspice has no periodic noise analysis and its devices are silent in a transient. The run is `signoff sim signoff/osscpclk.toml jitter --corner tt` on commit 7226902 with the pump split below added and not yet committed (schematic, with the extracted pump, tt). It took 230 CPU-seconds. A run of the same command on 7226902 before the split took 227 CPU-seconds and gave the earlier figures again, 11.84 ps with the pump at 43.1% of the variance (7.8 ps).

## How the bench gets there

The bench finds the band the controller keeps at the 0.85 V preset (band 5) and the vctrl that gives 600 MHz on it (0.8062 V), and then adds five sources.

- The ring's own devices act through the ISF. 40 kicks of 0.4 fC (0.42% of ring3's q_max of 96 fC) at spread phases give the phase shift per charge of ring3 (24 kicks), ring1 (12) and the ring supply (4). Ring2 and ring4 share ring3's ISF shifted to their own edges, and each b node its a node's shifted by half a cycle. `.noise` with every ring node and the ring supply held at 16 points of one cycle gives each device's noise current into each held node. White noise takes the mean square of the device's ISF times its noise over the cycle, and flicker noise the square of its mean (Hajimiri and Lee).
- The control path (V-to-I and its resistor, the mirror, the bias current) is the oscillator bench's small-signal run at this lock point, through df/dI = 455 MHz/mA.
- The pump's output noise comes from `.noise` with both sides on and with both off, at the lock vctrl and trim 3, weighted by the duty of the 2.86 ns reset pulse (7.2%) as the next section describes. The static phase error is left out of the duty.
- The filter resistor gives 4kTR of its measured 33.0 kΩ.
- The reference is assumed to be a 25 MHz crystal oscillator with −140 dBc/Hz at 10 kHz on a 1/f² slope and a −150 dBc/Hz floor.

The loop is the model's linear twin with the measured Icp (17.4 µA), Kvco (287 MHz/V), R, C1 and the whole node's C2 (0.92 pF). It crosses unity at 1.05 MHz with 60.7° of margin.

## The pump's noise, split at its floor

The pump is on for the reset pulse only, so its on-state noise reaches the loop through a train of short windows. How much of it passes depends on how fast the noise changes. Noise that is white up to well above the reference frequency is new in every pulse, and its mean PSD at the loop's offsets is the duty d times its on-state PSD. Noise that changes slowly against the reference period is the same in neighbouring pulses, so the pulses sample one slow current, and its mean PSD is d² times its on-state PSD. Flicker noise is of the second kind, and so is the bias noise that the reservoirs and the op-amp filter below the reference frequency.

The bench therefore splits the pump's on-state output spectrum, flicker included, at its floor. The floor is the mean of the spectrum from 50 MHz (twice the reference frequency) up, and it is taken as white and weighted by d. The excess over that floor at every lower offset is taken as slow and weighted by d². The split fails the bench when the spectrum has fewer than two points from 50 MHz up, when those points are not within 10% of their mean, or when a lower offset falls more than 10% under the floor, because in each case the spectrum has no white floor to split at.

In this run the floor is 2.64 pA/√Hz (6.97 × 10⁻²⁴ A²/Hz). Flicker leads the excess up to about 160 kHz, and the rest of it forms a hump near 0.8 MHz, where the whole spectrum is 1.52 × 10⁻²² A²/Hz, 22 times the floor. About a dozen nfets of the extracted netlist share most of that hump, and we have not traced them to the schematic. As an example of the weighting at 0.8 MHz, the earlier treatment put all non-flicker noise at d and gave 9.1 × 10⁻²⁴ A²/Hz. The split gives 5.0 × 10⁻²⁵ for the floor and 7.4 × 10⁻²⁵ for the excess, 1.24 × 10⁻²⁴ A²/Hz in all, which is 7.3 times less.

The off-state noise keeps its split by device noise type, white at 1 − d and flicker at (1 − d)². Its spectrum rises with frequency from about 4 MHz up, so it has no floor above the reference to split at. Since 1 − d and (1 − d)² differ by 7%, the choice moves its part by less than 0.01 ps.

The bench prints each part of the pump's jitter (estimate, schematic with the extracted pump, tt):

| figure | value |
|---|---|
| `pump_floor_pa_rt_hz`, the on-state floor | 2.64 pA/√Hz |
| `pump_white_ps`, the floor at d | 2.49 ps |
| `pump_slow_ps`, the on-state excess at d² | 2.18 ps |
| `pump_off_ps`, the off-state noise | 0.21 ps |
| `pump_ps`, the pump as a whole | 3.31 ps |

The three parts add in power to the whole within 0.1%. The small difference comes from the integral, which takes the curve between two offsets as a power law, and a sum of power laws is not one. Each part is integrated over the offsets that just cover the band, because the slow part is zero at some of the floor's offsets and the integral takes logarithms. The split takes the pump from 7.8 ps to 3.3 ps and the total from 11.84 ps to 9.52 ps, and the figures that do not depend on the pump are unchanged.

## Results against the plan's budgets

These are the figures of the run above, an estimate from the schematic with the extracted pump at tt. A source's jitter is the total times the square root of its share of the integrated variance.

| figure | estimate | plan |
|---|---|---|
| ring's own devices, free-running at 1 MHz | −105.0 dBc/Hz | about −99 dBc/Hz |
| control path at 1 MHz | −96.8 dBc/Hz | −101 dBc/Hz |
| both paths at 1 MHz | −96.2 dBc/Hz | −97 dBc/Hz |
| ring's flicker corner | 827 kHz | under 300 kHz |
| jitter from the oscillator (ring 3.3 ps, control path 8.0 ps) | 8.6 ps | 8 ps |
| jitter from the pump and its bias | 3.3 ps | 6 ps |
| jitter from the filter resistor | 2.3 ps | 3 ps |
| jitter from the reference | 0.45 ps | |
| total | 9.52 ps | 10.4 ps, 15 ps limit |

The shares of the variance are 70.0% for the control path, 12.1% for the pump, 11.7% for the ring, 5.9% for the resistor and 0.2% for the reference.

The control path sets the oscillator's noise. This confirms the design review's finding that kicks on the ring nodes alone would read 9 dB low. The ring's flicker corner is high because its ISF has a mean of 0.087 against an rms of 0.23, since the rising and falling edges are unequal. The stage NMOS carry most of the flicker, led by stage 1 (`ring_devices.csv` in the run folder). With the pump's noise split, the oscillator is the one source over its share, and it holds 82% of the variance.

Nothing in the circuits was changed for this note. The control path's budget is the oscillator bench's own row and stays open there. The bench ran at tt only, because the specification states jitter at typical.
