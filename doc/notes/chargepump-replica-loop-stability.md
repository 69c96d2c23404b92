# Charge pump: replica loop oscillated

The first replica loop had the op-amp output driving M_NBias directly with 3 pF of compensation on the op-amp output. In the tt transient of the pump bench FB swung between 0.1 and 1.7 V and the up current wandered between 10 and 20 uA. An AC loop-gain run (loop broken at the op-amp's FB input, tt, trim 3, up on, vctrl 0.85 V) showed 95 dB of DC gain, unity gain at 14 MHz and no phase margin. The cause is that FB is a high-impedance node between two long current sources, so the replica alone adds a gain of about 300 and a pole near 1 MHz, and no practical capacitor on the op-amp output makes that node dominant. We now let the op-amp drive a series 320 kOhm res_high_po and a 78 um MIM square (about 12 pF) to ground, an integrator with a zero near 40 kHz. FB carries a 100 um MIM square, and M_NBias carries only 13 to 19 uA of the 93 to 99 uA VBP current, with the rest from a fixed mirror of ibn. The same loop-gain deck then gave unity gain between 94 kHz and 1.0 MHz with 53 to 79 degrees of margin at nine points over tt, ss and ff at -40 and 125 C, trims 0 and 7 and vctrl 0.3 to 1.3 V (schematic).
