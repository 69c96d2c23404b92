# VCO band step, second attempt: a split offset and smaller units

The offset current became half (vdd − Vgs)/R and half about Vgs/R, the V-to-I got 40 squares and the units were made smaller. The spread was 1.54 on band 0 and 1.84 on band 15 between ff and ss over both temperature ends, and the largest step read 10.1% at ss and 9.4% at ff, with band 15 at 432 to 439 MHz at ff (`signoff sim build/config/vco.toml vco --corner ss` and `--corner ff`, schematic, 2026-12-22). The vdd-referred offset follows the supply, 1.89 V at ff against 1.71 V at ss, which widened the spread. The analysis of all three attempts is in the note on the band step attempts.
