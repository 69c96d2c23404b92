# VCO band step, first attempt: a graded thermometer bank

The binary bank was replaced by 15 graded thermometer units on a new ring, with the first V-to-I (offset 5 × ibn, 30 squares). The spread of one band between ff at −40 °C and ss at 125 °C was 1.46 on band 0 and 1.70 on band 15 at the preset, and the largest step read 5.4 to 8.7% at ss and 125 °C with a bank ratio of 2.52, while band 15 stayed over 380 MHz at ff (hand deck, ss 125 °C and ff −40 °C, schematic, 2026-12-22). The points were counted 16 to 30 ns after pd fell and had not fully settled, so each step carries an error of a few percent. The analysis of all three attempts is in the note on the band step attempts.
