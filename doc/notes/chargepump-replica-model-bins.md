# Charge pump: replica drawn at twice the width did not match

The replica was first drawn with each device twice as wide as its core counterpart. At tt, trim 3 and vctrl 0.85 V the operating point gave 16.63 uA up and 15.72 uA down, a 5.6% mismatch with FB within 7 mV of out (about 1% of it was off-state leakage, see the off-level note). The kit's transistor models are binned by width, so a 48 um device is not twice a 24 um one. The replica now uses two instances of each core device, so the ratio is exact whatever the bin. The same operating point then gave 0.01 to 0.03% at trims 0 and 7 once the off-level leakage below was fixed (schematic).
