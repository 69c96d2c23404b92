# VCO feed: the offset's filter

The bias generator's output carries about 4 pA/√Hz at 1 MHz on 7 µA (`.noise` of biasgen into the feed's stack, tt, -40 °C, schematic). An offset that copies it with gain passes that to the ring: the first feed with an unfiltered ibn copy read -85.5 dBc/Hz of control noise (scratch feed with the old ring as a modelled load, tt, -40 °C), 95% of it from the bias generator. The offset's gate now sits behind a 1000 µm res_high_po and about 6 pF of lvt gate (5 µs).

Three faults were met on the way. The filter capacitor was first written with gate and drain swapped (the kit's order is d g s b), which gives 27 fF instead of 6 pF; the first bench run on it read -84 dBc/Hz. The switch that shorts the filter at release was first an NMOS, which stops passing the 1.2 V of the bias stack with a 1.71 V gate, so the offset crept up for microseconds at ss and -40 °C; it is now a PMOS. And the bias generator's 10 µA needs about 0.7 µs to charge the filter once it has started, so the short 60 ns wake left most of the charge to the 5 µs filter; wake now lasts about 1.5 µs, and a scratch start-up at ss and -40 °C settled within 2 µs.
