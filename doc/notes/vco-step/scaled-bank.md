# VCO band step, third attempt: a larger bank and a 1 to 15 header

The bank was scaled up by 1.35 in area and the header set to 1 to 15, so that both ends at the preset are met. The spread was 1.56 on band 0 and 1.86 on band 15, and the largest step read 12.2% at ss −40 °C, 11.7% at ss 125 °C and 10.6 to 10.7% at ff (the same two commands, final cell, schematic, 2026-12-22). With a spread of 1.86 a perfectly graded bank could give no less than about 9.4%, against the 6% row, which needs a spread of 1.18. Only a ring current that tracks the MIM would reach it. The analysis is in the note on the band step attempts.
