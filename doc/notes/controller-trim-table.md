# Controller: trim table and VERIFY's tolerance

`scripts/trim_table.py` writes `rtl/pll_ctrl_trim.svh`, which the controller includes. The file holds two things that come from measured runs: VERIFY's tolerance `MISS_LIMIT` and the pump trim of each band (`band_trim`). Its first lines name the runs of its inputs.

## VERIFY's tolerance

A calibration fails when its best count misses 64 by more than half the largest band step plus two counts. The step is the largest f(b)/f(b + 1) − 1 at the 0.85 V preset that the oscillator bench measures over the corners and temperature ends, over the band pairs with either band between 380 and 735 MHz, as in the bench's step row. The generator reads it from each `vco_bands.csv` at the file's own temperature, and the limit is the whole count at or under the allowed miss, since the count is an integer and a miss equal to the allowed one passes.

With the present bank the largest step is 12.02% (ss, −40 °C, bands 4 and 5), so half a step is 3.84 counts and the allowed miss 5.84, which gives `MISS_LIMIT = 5`. A miss of 6 fails. The other five tables give 10.51 to 11.46% and the same limit.

## Trims

The table in use is made with `--margin` from the model bench's parameter files of tt, ss and ff. For each band the generator takes the trims at which the phase margin row's figure holds at 51° or more at every corner, that is 50° and 1° of spare, and keeps the one whose loop gain Icp·Kvco/N lies nearest 17.5 µA × 270 MHz/V / 24. The spare covers the model's own scatter: the tuning curves that the bench rebuilds from two shape bands moved the least margin by up to 0.7° against a full grid (`doc/notes/model-bench-cpu.md`). As in the row, the margin is the linear twin's with the half-period delay, at every temperature, for the ratios whose search can end on the band at one of the corner's calibration temperatures. The generator finds those from the parameter file's presets with the model bench's own search (`model.blocks.reachable_bands`), which is why the file must give the corner's temperature. Nearness is the worst |ln(gain / nominal)| over those lock points at tt and 27 °C. A band that no search ends on is judged over every ratio with a lock point on it, and a band with no trim that holds 51° gets the trim with the largest least margin, marked in the table.

The present table was made from the model bench's runs of 2026-12-23 with the filter's C2 MIM at 18.4 × 18.4 µm, which puts the whole vctrl node at 1.0 pF at tt (schematic with the extracted pump):

    python3 scripts/trim_table.py --margin build/work/c2b-model-{tt,ss,ff}/spec/model/*/model_parameters.json \
        --oscillator build/work/vco-{tt,ss,ff}/spec/vco/*/vco_bands.csv --source "..."

Those runs used an earlier table, and the parameters do not depend on the table, so a bench run with this table gives the margins below.

| band | trim | least margin (deg) | gain at tt, 27 °C | what limits it |
|---|---|---|---|---|
| 0 to 2 | 3 | 51.4 to 52.0 | no lock point at tt | |
| 3 to 6 | 3 | 51.4 to 52.0 | 0.94 to 1.02 | |
| 7 | 3 | 50.9 | 0.96 to 1.03 | ff, N = 28, 125 °C; no trim holds 51° |
| 8 | 3 | 51.1 | 0.98 to 1.00 | |
| 9 | 5 | 50.4 | 1.27 to 1.30 | ff, N = 24, 125 °C, where its gain at lock falls to 74 MHz/V; no trim holds 51° |
| 10 | 3 | 51.5 | 1.03 | |
| 11 to 14 | 5 | 55.1 to 55.4 | no lock point at tt | |
| 15 | 3 | | | no lock point at any corner |

The loop gain at tt, 27 °C and N = 24 is 1.00 times nominal (band 5, trim 3, 60.2° there), inside the 0.9 to 1.3 that the jitter budget assumes.

With the filter's C2 MIM at 19.5 × 19.5 µm (whole node 1.08 pF at tt) the same rule gave 0.86 times nominal (band 5, trim 2), because trim 3 on bands 3 to 6 dropped the margin at ss and −40 °C to about 50.2° (`doc/notes/model-whole-node-c2.md`).

## Earlier tables

The first tables kept Icp·Kvco/N near nominal at the worst of each band's points, from the oscillator bench's tables (the script's default mode), and the model found 44.2° and then 45.0° at ss, because the oscillator's gain at the lock point moves 2 to 4 times within one band over corner and temperature. The table of the CI run of 203f7c7 took the trim with the largest least margin over every lock point of every corner, with C2 of the filter cell alone. Once C2 became the whole node's, that table gave 48.20° at tt and 48.12° at ss (`doc/notes/model-whole-node-c2.md`).

The trim is read only by the controller's TRIM state, so a new table changes no other file. The logic bench checks that the trim in lock is the table's entry for the chosen band, whatever the table holds.
