# Model: phase margin under 50° once C2 is the whole vctrl node

The model took C2 from the filter cell alone (0.801, 0.899 and 0.708 pF at tt, ss and ff). Measured with every block on vctrl, the node holds 1.082, 1.184 and 0.984 pF, mostly because the pump's output adds 0.21 pF (the drains of its sources and sinks and 151 fF of extracted wiring), and the V-to-I gate, the window and the top-level wire add another 0.07 pF. C1/C2 falls from 30 to 22 and the filter's pole at tt moves from 6.2 to 4.7 MHz.

With the trim table of the CI run of 203f7c7, the model bench then gave `pm_min_deg` = 48.20° at tt (band 9, trim 6, N = 17, −40 °C) and 48.12° at ss (band 7, trim 4, N = 16, −40 °C), against 52.43° at tt with the filter's C2 (`signoff sim` at tt at 05:16 UTC and at ss at 05:21 UTC on 2026-12-23, schematic with the extracted pump; their folders were later reused for the runs below).

We re-chose the trims for the row (`doc/notes/controller-trim-table.md`). The bench now gives 50.60° at tt, 51.17° at ss and 50.04° at ff (`build/work/model-model-CORNER`, 2026-12-23), so the row holds, but band 9 holds it at ff by 0.04°. No single trim gives band 7 or band 9 51°, because their gain at the lock point moves about 3 to 4 times over corners and temperatures (114 to 327 MHz/V on band 7, 74 to 276 MHz/V on band 9), and a band's trim can't follow that. The loop gain at tt and N = 24 stays at 0.86 times nominal.

Two changes outside the model would restore the spare. Computed with the linear twin on the same parameter files (not simulated), a whole node 0.2 pF smaller at tt, scaled with the MIM at the other corners, lets every band hold 51° and puts the loop gain at tt and N = 24 at 1.00 times nominal (band 5, trim 3). That is the filter cell's C2 MIM at about 0.60 pF instead of 0.80 pF. Narrowing the oscillator's gain spread, as the design review asks of the header mirror, would do the same from the other side.

## Fix

We sized the filter's C2 MIM so that the whole node holds the 1.0 pF that the loop was designed for at tt: 18.4 × 18.4 µm in place of 19.5 × 19.5 µm (`cells/loopfilter.spice`). The model bench measures the whole node at 0.998, 1.090 and 0.910 pF at tt, ss and ff (`signoff sim signoff/osscpclk.toml model --corner CORNER --out build/work/c2b-model-CORNER`, 2026-12-23, schematic with the extracted pump). The trim table was then generated again from those runs' parameter files. In the generator's linear twin every band holds 50.4° or more at every corner, and the loop gain at tt, 27 °C and N = 24 is 1.00 times nominal (band 5, trim 3, 60.2° there). Bands 7 and 9 stay under the generator's 51° (50.9 and 50.4°), since no trim gets them there.

A smaller MIM gives more margin. At 16.8 × 16.8 µm (whole node 0.884, 0.963 and 0.809 pF, runs `build/work/c2-model-CORNER` of the same day) every band held 51.1°, but the in-phase pulse pair's 25 MHz ripple through that node reached 1.555 mV at ff and 125 °C against the pump's 1.5 mV budget (pump bench at ff with the nominal filter's C2 set to 0.88 pF, `build/work/c2-pump-ff`). We kept the pump's budget and the 1.0 pF node.
