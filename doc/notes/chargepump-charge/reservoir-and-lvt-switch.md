# Pulse charge, first attempt: the down side's bias

At ss and −40 °C a single down pulse delivered 29.9 fC against the up pulse's 36.9 fC, because the transmission gate that passes VBN is barely on at 1.71 V. A wider switch changed nothing (29.9 fC). With lvt NMOS in that switch and the down trim gates, a doubled VBN reservoir (16 × 400/2 µm) and a 20 µm off-level follower, the mismatch at that corner fell to 10.9% and lay between 2.9 and 15.2% over the corners (pump bench, schematic, 2026-12-22), against 3%. The figures are in the note on the charge per pulse.
