# VCO bench: metered mirror ratio and the ring at the lock point

The bench writes a copy of the netlist into its run folder (`cells_metered.spice`) with a 0 V source in the drain of every `xmhead*` device (ring current) and of `xmvi`, `xmoff` and `xmoffgs` (all the current into the mirror's input), and a current source from ground into `vring` that stays at 0 A except on the lock point. The design ratio is the headers' total W/L over the `xmdiode*` devices', with `m` counted. The kit's `w` is already the total over `nf` fingers, so `nf` is not counted again.

On the cell as committed, at ss and 125 °C, the ring ran at 16.6 times the V-to-I current at 0.4 V and 12.9 times at 1.3 V on the lock band (band 2), against the design ratio of 15, so `mirror_ratio_error_pct` read 14.7 (bench run outside signoff on the saved corner header, schematic, build/work/bench/head-ss-125). The design review's hand figures there were 16.7 and 13.2. The cascode under the mirror's diode leaves triode only at low current, so the ratio falls as vctrl rises. That is the fault the mirror's redesign removes.

The ring's incremental resistance, df/dV and df/dI come from the parabola through the lock band's three points nearest the lock point, against vctrl. Its capacitance on `vring` comes from a step of 5% of the ring current into `vring` after the lock point's count. Over the six cycles that follow, each cycle must balance the injected charge against G times the integral of the supply's change plus C times the change of the supply between the cycle's two rising edges of `out`. The supply is read at the same phase of every cycle, so its ripple cancels, and a least-squares fit gives G and C. C is the whole capacitance on `vring`, the header's drain and the MOS capacitor included. It read 1.52 pF at tt and −40 °C with a ring resistance of 579 Ω, a pole near 180 MHz, so the figure at 1 MHz barely depends on it.

Static pushing holds the same run at vdd − 50 mV and vdd + 50 mV in turn, each for the point's own settling of ten band-0 cycles and four more edges.
