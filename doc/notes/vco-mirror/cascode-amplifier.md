# Oscillator mirror, second attempt: an amplifier on the cascode

The same OTA drove the cascode's gate, so that the diode's drain followed the ring supply while the diode connection still settled in a few ns (versions E and F, copies of the cell at tt, 27 °C, schematic, 2026-12-23). The ratio read 15.5 to 18.6 (E) and 18.3 to 20.8 (F) against 15, with the drain 4 to 130 mV off the ring supply, and the noise on the ring supply was 61 nV/√Hz, about twice the cell's, mostly the amplifier's. It needs the diode's source-gate drop to exceed vdd minus the ring supply by the cascode's drop, about 0.55 V at ff and 125 °C at 0.4 V, and a diode narrow enough for that runs out of gate drive at ss and −40 °C at 1.3 V. So it fails the ratio hot and the noise everywhere. The analysis and every figure are in the note on the amplifier-held mirrors.
