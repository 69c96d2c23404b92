# Oscillator mirror, third attempt: a current conveyor

A PMOS common-gate conveyor held the diode's drain at the ring supply through an OTA and pushed the header gate with the error current (version K7, copies of the cell, schematic, transient runs from the oscillator bench's operating point, 2026-12-23). It held the ratio within 1.6% of 15 from 0.4 to 1.3 V at every corner and temperature end but ss at −40 °C, where the V-to-I asks more current at 1.3 V than the 1.71 V supply can pass (17.5). Its supply pushing at the lock point was 54 to 146 MHz/V against 60 (the cell reads 199 to 336). It failed on the bench's large-signal case and on noise: points at 1.3 V settled in 12 to 40 ns against the bench's ten cycles of band 0, the mirror loop had 20 to 79° of margin, and the noise on the ring supply was three to five times the cell's, about −83 dBc/Hz at 1 MHz from the control path alone with a 395 to 576 kHz flicker corner, from the bias chain and the OTA. The analysis and every figure are in the note on the amplifier-held mirrors.
