# Charge pump layout: mirror diodes in another model bin than their units

The first extraction of the drawn pump lost the replica loop at tt and −40 °C. FB sat at 1.61 V for every vctrl, and the up/down mismatch read 6.4 to 8.4% against 0.13% on the schematic. The sources and sinks were drawn as unit devices (pfet 4.75/3.8 and nfet 2.2/6.5), while the VBP diode was drawn in 19 um fingers and the VBN diode in 8.8 um fingers, the widths of the schematic's devices. The kit's models are binned by width, so the mirrors' ratios moved with the finger width. The narrow sinks gave relatively less current, the replica's up side won, and even with the op-amp's output at its lowest the fixed 80 uA in the V_BiasP generator left VBP too low.

A first try joined all the parallel fingers of the extraction, which put the replica's eight base units (w = 38) in another bin than the core's four (w = 19). That gave 6.4% at −40 °C, so the long-channel devices are now simulated unit by unit (`scripts/merge_fingers.py`).

The fix is in the layout. Each diode is drawn in the finger width of the units it feeds, VBP's as 40 fingers of 4.75 um and VBN's as 40 fingers of 2.2 um, and the vpoff source as 16 fingers of 4.75 um. With that the extracted pump gave 0.13% at −40 °C and 0.22% at 125 °C at tt, and FB stayed within 2.3 and 4.8 mV of the output (pump bench, tt, run by hand on 2026-12-22).
