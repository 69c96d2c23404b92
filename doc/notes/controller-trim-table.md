# Controller: per-band trim for phase margin

The pump trim of each band comes from `scripts/trim_table.py`, which writes `rtl/pll_ctrl_trim.svh`. The table in use is made with `--margin` from the model bench's parameter files of tt, ss and ff (`model_parameters.json` in each corner's run folder). For every band and every trim it takes the model's linear twin at each lock point the band has, over every ratio from 16 to 28 and every temperature of each corner, with the pump current, filter and oscillator gain that the bench measured there, and keeps the trim whose least phase margin is largest. The present table came from the clean-clone CI run of commit 203f7c7 on 2026-12-22 (schematic):

    cd CLONE && python3 scripts/trim_table.py --margin build/signoff/osscpclk/spec/model/*/model_parameters.json \
        --source "the model bench's parameters at tt, ss and ff, ..." --output rtl/pll_ctrl_trim.svh

Two earlier tables kept Icp × Kvco / N near 17.5 µA × 270 MHz/V / 24 at the worst of each band's points (the script's default mode, which reads the oscillator bench's `vco_bands.csv`). One was made from the tt points alone and gave band 3 trim 7, and the model bench then found 44.2° at ss (05:14 UTC). The next was made from all six points of the oscillator bench and gave band 7 trim 7, and the CI run of 203f7c7 found 45.0° at ss (band 7, N = 16). The reworked oscillator's gain at the lock point moves about 2 to 4 times within one band over corner and temperature (band 7 runs from 109 to 327 MHz/V), so no trim keeps the gain near nominal, and centring the gain in the log is the wrong aim anyway, because the margin falls faster above the nominal gain (the sampling delay) than below it. With the nominal filter the linear twin gives 62.8° at 0.8 times nominal, 62.3° at 1.0, 58.3° at 1.5, 53.0° at 2.0 and 47.5° at 2.5 times.

With the margin table the least margin over every band, corner, ratio and temperature in those parameter files is 51.1° (band 8, trim 6). The trims are lower at the fast bands (0 to 2), so the loop gain at tt and N = 24 is about 0.87 times nominal (band 5, trim 2), a little under the 0.9 that the jitter budget assumes.

The trim is read only by the controller's TRIM state, so a new table changes no other file. The logic bench checks that the trim in lock is the table's entry for the chosen band, whatever the table holds.
