# Bias bench: trapezoidal integration rang on the ammeters in power-down

The first run of benches/bias.py at tt used `.option method=trap` and read 0.5 uA on ibn_vco and 1.9 uA on ibn_cmp with pd high, and a pd_release_us of 9.9 us. The node voltages showed biasgen fully off (vp at vdd, vn at 0 V), and the currents in the 0 V ammeters flipped sign from one time point to the next. This was trapezoidal ringing on the nodes that the pd clamps pull hard to a rail, and not a real current. The bench now runs its transients with Gear, and the same deck read a power-down current of 2.5 nA and a release time of 0.15 us at tt (schematic).
