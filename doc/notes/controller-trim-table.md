# Controller: per-band trim against the present oscillator

The pump trim of each band comes from `scripts/trim_table.py`, which writes `rtl/pll_ctrl_trim.svh`. For every ratio from 16 to 28 and every temperature in its input, it finds the band whose frequency at the 0.85 V preset lies nearest N × 25 MHz (the band the search picks), the vctrl where that band reaches the target, and the oscillator gain there from a parabola through the three nearest points. Each band then gets the trim whose Icp × Kvco / N, with Icp = 2.5 µA × (4 + trim), lies nearest 17.5 µA × 270 MHz/V / 24 in the worst of its points. A band that no ratio picks is trimmed for its own frequency at the preset.

The present table was made from the oscillator bench's tuning points at tt, −40 and 125 °C (schematic, the vco bench's run folders of 2026-12-22 02:38 UTC, `vco_curves.csv` at both temperatures):

    python3 scripts/trim_table.py build/signoff/osscpclk/spec/vco/tt_temp_-40/vco_curves.csv@-40 \
        build/signoff/osscpclk/spec/vco/tt_temp_125/vco_curves.csv@125 \
        --source "the vco bench at tt (schematic, run of 2026-12-22 02:38 UTC)"

With that oscillator one trim per band can't hold the loop gain. At N = 24 the search picks band 4, whose gain at 600 MHz is 444 MHz/V at −40 °C and 272 MHz/V at 125 °C, so the best trim (1, 12.5 µA) gives 1.17 times the nominal gain cold and 0.72 times hot, against the 0.9 to 1.3 times budgeted at tt and N = 24 (osscpclk architecture, section Loop). Over every ratio the gain runs from 0.72 to 1.33 times nominal. The cause is the oscillator, not the table: the present band bank gives a Kvco that changes by 1.6 times over temperature at the lock point, against the 215 to 320 MHz/V budgeted at every corner and temperature end.

The table must be made again from the reworked oscillator bench, whose `vco_bands.csv` (band, temp_c, vctrl_v, frequency_hz) the script reads as it is:

    python3 scripts/trim_table.py RUN/vco_bands.csv --source "the vco bench at tt (RUN, date)"

The trim is read only by the controller's TRIM state, so a new table changes no other file. The logic bench checks that the trim in lock is the table's entry for the chosen band, whatever the table holds.
