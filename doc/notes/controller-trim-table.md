# Controller: per-band trim against the reworked oscillator

The pump trim of each band comes from `scripts/trim_table.py`, which writes `rtl/pll_ctrl_trim.svh`. Each input file is one corner and temperature of the oscillator bench (`vco_bands.csv`, band, temp_c, vctrl_v, frequency_hz). For every ratio from 16 to 28 and every input, it finds the band whose frequency at the 0.85 V preset lies nearest N × 25 MHz (the band the search picks), the vctrl where that band reaches the target, and the oscillator gain there from a parabola through the three nearest points. Each band then gets the trim whose Icp × Kvco / N, with Icp = 2.5 µA × (4 + trim), lies nearest 17.5 µA × 270 MHz/V / 24 in the worst of its points. A band that no ratio picks is trimmed for its own frequency at the preset.

The present table was made from all six points of the oscillator bench (tt, ss and ff, each at −40 and 125 °C, schematic) in the sign-off run of commit 3937a9c on 2026-12-22, run in a clean clone:

    cd CLONE && python3 scripts/trim_table.py build/signoff/osscpclk/spec/vco/*/vco_bands.csv \
        --source "the oscillator bench at tt, ss and ff, each at -40 and 125 C, ..." \
        --output rtl/pll_ctrl_trim.svh

A first table from the tt points alone gave band 3 trim 7, which at ss is picked by N = 22 with a higher gain, and the model bench then found 44.2° of phase margin at ss (schematic, 2026-12-22 05:14 UTC). Taking every corner into each band's worst case is what the table now does.

One trim per band still can't hold the loop gain, because the reworked oscillator's gain at the lock point changes by about 2 times over temperature and corner within one band (for example band 7, 120 to 300 MHz/V). The worst gain against nominal over the points of a band is 1.3 to 1.8 times, against the 0.9 to 1.3 times budgeted at tt and N = 24 (osscpclk architecture, section Loop). The cause is the oscillator's tuning curve, whose slope falls at 125 °C as the ring supply runs out of headroom (see the oscillator notes), not the table.

The trim is read only by the controller's TRIM state, so a new table changes no other file. The logic bench checks that the trim in lock is the table's entry for the chosen band, whatever the table holds.
