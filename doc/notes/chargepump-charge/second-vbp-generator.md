# Pulse charge, third attempt: a second V_BiasP generator

The VBP dip during a pulse, 4 to 6% of the replica device's overdrive against the plan's 1%, is the largest term left. A second `cp_vbiasp` in parallel halved the generator's output resistance, but it made the up side stronger at every corner and did not narrow the spread between corners (pump bench, schematic, 2026-12-22), so it was not kept. Holding the dip under 1% needs a reservoir or generator four to six times stiffer on VBP, and the two sides' charges also move by about 2 fC each with the other side's pulse through the shared generators, which we have not traced. The in-phase pulse pair, which sets lock and the spur, nets within 2.4 fC at every corner. The figures are in the note on the charge per pulse.
