# Model: a preset-only band asked at a rounded preset

Bands outside the set that any ratio can end on are measured at vref only, and the model answers for them only on that level. In the CI run of commit 772acc7 (2026-12-22) the planted fault `filter_resistor_short` made the model bench stop at ff: during BIAS, with `cal` high, the filter's closed form returned the held preset rounded a little off vref, and band 0, the reset code, had no value there. The row then had no value at ff, so the fault was not counted as caught.

## Fix

A vctrl within 1 µV of a measured level now takes that level's value. With it the faulted model bench at ff gives a phase margin of 4.98° (`signoff sim signoff/osscpclk.toml model --corner ff` on a patched copy, schematic, 2026-12-22). Runs without the fault are unchanged, because a fully measured band interpolates to the same value there.
