# VCO feed: runts at power-down on the top band

The one run of the power-down bench on the rebuilt feed and the final ring (`signoff sim signoff/osscpclk.toml powerdown --corner tt`, schematic) read `pd_ring_runts` = 12 at tt and -40 °C: none on the lock band (narrowest pulse 41.7 to 42.3% of the period) and four at each of the three moments on band 0 at 888 MHz, where the narrowest pulse at `clk_out` is 38.4% of the period against the 40% that the count allows. The run at 125 °C stopped on the bench's own check of the pd moments (a gap of 0.28 of a period on the lock band), because the bench's table gives band 5 as the lock band and band 5 of the final ring runs at 505 MHz there, not near 600 MHz.

The pulses are short on every moment of band 0, not only around the stop, so the output's duty cycle is off before `pd` rises. Two causes are likely and neither was separated by a run: the ring supply now sits at 1.1 to 1.3 V at tt, so the restorer's first inverters, which run on it, drive the second stage with a high level 0.5 to 0.7 V under vdd; and the shared 8 µm top switch over the restorer's two drivers (`xmrtop`), added for the power-down leakage, sits in series with every rising edge of `out` and `outb`. The row stays failed until the duty cycle at `clk_out` is measured with the switch removed and with the restorer's second stage sized for the lower swing, and the bench's lock-band table is taken from the final ring.
