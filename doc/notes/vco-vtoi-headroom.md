# VCO V-to-I ran out of headroom

The first V-to-I fed a pfet_01v8 diode of W/L = 4/0.5, whose gate drop of about 1.35 V left the NMOS drain at 0.45 V. Above vctrl = 1.0 V the degenerated NMOS went into triode, and the branch current rose only from 76 to 79 µA between 1.0 and 1.3 V at tt (DC sweep, hand deck, schematic), which flattened the top of every band. A pfet_01v8_lvt diode at W/L = 80/0.5 drops about 0.6 V, keeps the NMOS saturated up to 1.3 V at 1.71 V, and the same device type in the header keeps the mirror matched.
