# Window: vhi hysteresis collapsed at ff, 125 C

The high comparator first had pfet_01v8_lvt loads of W=1, L=1 with a cross pair 1.5 to 2 times the diodes. Its hysteresis was 10 to 54 mV at four corners but only 3 to 11 mV at ff, 125 C (deck /work/dev/bias/t/win.sp, ideal vref and 2 uA). The device report showed a pfet_01v8_lvt threshold of 0.08 V there, so the diodes ran at a Vsg of 0.24 V and the latched cross device sat 26 mV from vdd, out of saturation, and could not carry its share of the current. The loads are now W=0.5, L=3, which raises their Vsg at the same current, with a cross ratio of 4/3. The same deck then gave 15 to 29 mV of hysteresis on vhi at all five corners, and the vlo side (nfet loads) stayed at 20 to 26 mV (schematic).
