# Oscillator mirror, first attempt: an amplifier on the common gate

A symmetric OTA compared the diode's drain with the ring supply and drove the common gate of the diode and the header (versions A, B, D and G, and version H with the OTA on a resistor, on copies of the cell at tt, schematic, 2026-12-23). With the supply-referred offset branch removed, the supply gain fell to 0.016 (version D), which with the cell's df/dV of 555 to 1,049 MHz/V would give about 9 to 17 MHz/V of pushing, and the ratio held at DC. It failed on speed and stability: at the plan's 7 MHz crossing with the amplifier's noise held under the diode's, the gate slews at 1 to 3 mV/ns, and from the oscillator bench's operating point version D still read a ratio of 15.7 to 17.2 against 10 after 40 ns. Version G, faster, crossed at 74 MHz with −16° and rang. The noise on the ring supply was 28 to 50 nV/√Hz against 27 to 33 for the cell as it stands, so the control-path noise and its flicker corner did not improve. The analysis and every figure are in the note on the amplifier-held mirrors.
