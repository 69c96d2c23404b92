# VCO ring supply mirror drifted with temperature

The band edges of the first ring moved far more with temperature than the V-to-I current did. At ss with band 15 and vctrl at 0.4 V the header gave 347 µA at −40 °C and 444 µA at 125 °C, although the V-to-I branch carried 45.3 and 46.0 µA (hand deck, schematic). The header (pfet_01v8_lvt, L = 0.5 µm, ratio 11) sits about 0.4 V under vdd, while its diode sat at its own gate drop, 0.75 V at −40 °C and 0.55 V at 125 °C, so channel-length modulation cut the ratio to 7.7 cold and 9.6 hot. A longer header did not settle within the start-up budget. We added a PMOS cascode in the diode branch whose gate sits one gate drop under the ring supply, which holds the diode's drain at the ring supply. After the fix band 15 at the 0.85 V preset read 210.9 MHz at −40 °C and 212.4 MHz at 125 °C at ss (benches/vco.py, ss, schematic, with the V-to-I resistor then at 24 squares).

The cascode does not hold the ratio at the top of the range or when hot. Hand runs with ammeters in the mirror's drains read 14.0 to 12.6 from 0.4 to 1.3 V at ss and −40 °C and 22.4 to 15.3 at ff and 125 °C (schematic, band 3 and band 9), because the lvt diode's gate drop falls under vdd − vring when hot and the header is in triode at the top. The amplifier-held mirrors tried since, and why neither is in the cell yet, are in the note on the amplifier attempts.
