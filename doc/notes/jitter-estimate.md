# Jitter estimate: the oscillator's and the pump's noise are over their budgets

The jitter bench (`benches/jitter.py`) gives 11.84 ps rms from 10 kHz to 12.5 MHz at 600 MHz, tt and 27 °C, against the specification's 15 ps. The figure is an estimate and not a noise transient, because ngspice has no periodic noise analysis and its devices are silent in a transient. The run is `signoff sim signoff/osscpclk.toml jitter --corner tt --out build/work/J-jitter-tt` of 2026-12-23 on the uncommitted tree (schematic, with the extracted pump). It took 199 CPU-seconds, and two earlier runs of the same bench gave the same figures in 216 and 271 CPU-seconds.

## How the bench gets there

The bench finds the band the controller keeps at the 0.85 V preset (band 5) and the vctrl that gives 600 MHz on it (0.8062 V), and then adds five sources.

- The ring's own devices act through the ISF. 40 kicks of 0.4 fC (0.42% of ring3's q_max of 96 fC) at spread phases give the phase shift per charge of ring3 (24 kicks), ring1 (12) and the ring supply (4). Ring2 and ring4 share ring3's ISF shifted to their own edges, and each b node its a node's shifted by half a cycle. `.noise` with every ring node and the ring supply held at 16 points of one cycle gives each device's noise current into each held node. White noise takes the mean square of the device's ISF times its noise over the cycle, and flicker noise the square of its mean (Hajimiri and Lee).
- The control path (V-to-I and its resistor, the mirror, the bias current) is the oscillator bench's small-signal run at this lock point, through df/dI = 455 MHz/mA.
- The pump's output noise comes from `.noise` with both sides on and with both off, at the lock vctrl and trim 3. White noise is weighted by the duty of the 2.86 ns reset pulse (7.2%), flicker by the duty squared, because flicker noise is one slow noise sampled by every pulse. The static phase error is left out of the duty.
- The filter resistor gives 4kTR of its measured 33.0 kΩ.
- The reference is assumed to be a 25 MHz crystal oscillator with −140 dBc/Hz at 10 kHz on a 1/f² slope and a −150 dBc/Hz floor.

The loop is the model's linear twin with the measured Icp (17.4 µA), Kvco (287 MHz/V), R, C1 and the whole node's C2 (0.92 pF). It crosses unity at 1.05 MHz with 60.7° of margin.

## Results against the plan's budgets

| figure | estimate | plan |
|---|---|---|
| ring's own devices, free-running at 1 MHz | −105.0 dBc/Hz | about −99 dBc/Hz |
| control path at 1 MHz | −96.8 dBc/Hz | −101 dBc/Hz |
| both paths at 1 MHz | −96.2 dBc/Hz | −97 dBc/Hz |
| ring's flicker corner | 827 kHz | under 300 kHz |
| jitter from the oscillator (ring 3.3 ps, control path 8.0 ps) | 8.6 ps | 8 ps |
| jitter from the pump and its bias | 7.8 ps | 6 ps |
| jitter from the filter resistor | 2.3 ps | 3 ps |
| jitter from the reference | 0.45 ps | |
| total | 11.84 ps | 10.4 ps, 15 ps limit |

The control path sets the oscillator's noise. This confirms the design review's finding that kicks on the ring nodes alone would read 9 dB low. The ring's flicker corner is high because its ISF has a mean of 0.087 against an rms of 0.23, since the rising and falling edges are unequal. The stage NMOS carry most of the flicker, led by stage 1 (`ring_devices.csv` in the run folder). Above 1 MHz the pump's on-state noise is about as large as the oscillator's. Its white part includes the bias generators' noise, and some of that noise is filtered below the reference frequency by the bias reservoirs. Such noise would scale with the duty squared, so the weighting by the duty overstates it.

Nothing in the circuits was changed for this note. The control path's budget is the oscillator bench's own row and stays open there.
