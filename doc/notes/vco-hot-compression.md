# VCO tuning curve flattens at 125 °C

At 125 °C every band tunes over much less than it does at −40 °C. In the final runs (`signoff sim build/config/vco.toml vco --corner tt|ss|ff`, schematic, 2026-12-22) the least span f(1.3 V)/f(0.4 V) − 1 is 41 to 53% at −40 °C and 17 to 32% at 125 °C, and the gain at the lock point falls from 295 to 421 MHz/V cold to 109 to 229 MHz/V hot. The rows `vco_span`, `vco_headroom_*` and `vco_gain_*` miss on one side or the other.

Two things add up. The ring's frequency is sublinear in its current, because its supply node rises with the current. Between 0.4 and 1.3 V on the lock band (band 3) at ss the supply current rose by a factor of 1.93 cold and 1.69 hot while the frequency rose by 1.59 and 1.35, so f goes about as I^0.70 cold and I^0.58 hot. Hot, the ring also needs more supply for the same current, so at the top of the range the header and the V-to-I run short of headroom: at ss and 125 °C the current at 1.3 V was 0.96 to 1.07 mA, no more than at −40 °C, although the V-to-I asks for more.

The offset current was moved from a copy of ibn, which rose by half from −40 to 125 °C, to half (vdd − Vgs)/R and half about Vgs/R. Together with the later changes to the bank and the header, at tt that took the drift at fixed band and vctrl from 13.4 to 6.5% and the least span at 125 °C from 23 to 26%, and moved the gain at 125 °C from 222 to 201 MHz/V and at −40 °C from 461 to 359 MHz/V. A stronger Vgs/R share would trade the remaining difference between cold and hot gain against drift, and it cannot recover the headroom at the top. The remedies left are in the ring: a lower ring supply for the same current (a weaker latch, after the common-mode check is redone, or wider NMOS), or a current-starved ring whose swing is set apart from its current.
