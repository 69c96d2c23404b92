# VCO band 0 at the preset, slow and hot

Band 0 reads 734.1 to 734.6 MHz at the 0.85 V preset at ss and 125 °C, under the 735 MHz that the band search needs to reach 700 MHz with its count tolerance (oscillator bench, schematic). The ring runs out of supply headroom there, so the frequency follows its current only weakly at the fast end.

We tried shortening the V-to-I's resistor from 40 to 39 squares, which raises the V-to-I's current by about 2.5%. Band 0 then read 736.0 MHz at ss and 125 °C, only 0.26% more, which shows how flat the curve is at that corner (`signoff sim signoff/osscpclk.toml vco --corner ss`, build/work/lead-vco-ss, schematic). The gain at the lock point rose from 414.6 to 422.6 MHz/V at ss and −40 °C, where it already missed its 320 MHz/V. With the trim table and the logic bench's band tables generated again from those runs, the logic bench chose the second-nearest band in 7 of 936 calibrations (band 4 for band 5 at N = 26 on the tt cold table, and one case on the ss cold table), where two bands lie within a count of the same distance from 64. So the resistor was set back to 40 squares and the row stays open. A mirror that holds its ratio when hot is the real remedy (see the note on the amplifier attempts).
