# Jitter bench: time step of the kick transient

The jitter bench reads the ring's impulse sensitivity from 40 charge kicks of 0.4 fC in one transient, with an unkicked twin of the ring in the same deck. The shift of each kick is the change in the kicked ring's crossing times against the twin's, so the creep of the off band units' plates (`vco-off-unit-plates.md`) and most of the numerical error are common to both rings and drop out. The twin doubles the cost of every step, so the deck runs 100 steps a cycle where a jitter transient would take 200.

We checked that choice by running the same kick deck at 200 steps a cycle (hand run of `run_kicks` from `benches/jitter.py` into `build/work/J-step200`, tt, 27 °C, band 5, 0.8062 V, schematic with the extracted pump) and combining its ISF with the frozen `.noise` points of the bench's own run in `build/work/J-jitter-tt`.

| steps a cycle | ring's white term | ring's flicker term at 1 MHz | ring alone at 1 MHz | ring's flicker corner | CPU of the kick run |
|---|---|---|---|---|---|
| 100 | 1378 | 1098 | −105.04 dBc/Hz | 827 kHz | 104 to 146 s in three runs |
| 200 | 1275 | 1023 | −105.36 dBc/Hz | 833 kHz | 229 s |

The two runs differ by 0.3 dB at 1 MHz. Part of that is where the kicks land rather than the step itself. The finer step moves the waveform by 0.01 to 0.03 cycles against the same kick times, so the kicks sample the sharp ISF peaks at slightly different points. The ring is under 8% of the jitter variance, so the difference moves the jitter by under 0.3%.
