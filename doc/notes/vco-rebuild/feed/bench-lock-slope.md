# VCO bench: the ring's gains from two points a few mV apart

At ff and 125 °C the lock point came out at 0.8431 V, 7 mV from the 0.85 V curve point, and the parabola through the three nearest points took its slope from their measurement error, so the bench stopped with "the ring's supply, current and frequency do not all rise with vctrl" (`signoff sim signoff/osscpclk.toml vco --corner ff`, schematic). `ring_at_lock` now leaves out curve points within 0.1 V of the lock point, and a test puts a point with a 2 MHz error 20 mV beside it.
