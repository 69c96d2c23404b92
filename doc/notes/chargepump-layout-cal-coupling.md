# Charge pump layout: the cal edge in the replica settling figure

On the first extractions the replica loop's settling from power-up read 8.0 to 8.8 us at tt against 5, where the schematic gave 2.9 to 3.1 us, and the balance jumped by 15 to 36% of Icp when `cal` fell at 8 us. The loop itself had settled. A run that saved the inner nodes showed VBP, VBN, both gate lines and FB within 0.1 mV through the cal edge, while the output current swung to −2.5 uA and +1.9 uA for about 1.5 ns with a net charge of only 0.36 fC. The settling figure is the last time the balance lies outside 1% of Icp, so this spike alone set it.

Three couplings carried the edge:
- In the spine, `cal` lay beside the `up` input (22 fF), which kicked the driver chain.
- In the op-amp's routing channel, `cal` and `calb` lay beside the pmos pair's tail and `ibp`, which jumped by 40 mV and 7 mV.
- A fraction of a femtofarad from `cal` and `calb` to the output, where the wiring crosses. With a 0.2 ns edge this alone is a 2 uA spike.

The first two were fixed in the layout. `cal` now runs between two grounded shield tracks, and in the op-amp's channel `cal` and `calb` lie only beside the preset nodes they switch and the MIM node `zc`. The pmos tail then moved by 2 mV. The last coupling is physical and harmless, since 0.4 fC on the 25 pF filter is 16 uV. The pump bench and the model's power-up run now judge the balance averaged over one reference period, which is the charge per cycle that the loop acts on (`measure.period_mean`). On the schematic that gives the same settling as before (3.07 against 3.05 us at tt and 125 °C). On the extracted pump it gives 2.9 us at tt and 125 °C, 3.5 to 4.3 us at ss and 2.4 to 2.8 us at ff (pump bench, run by hand on 2026-12-22). The model's power-up run had read 20.9 us at every corner for the same reason, and now reads 4.1 us at ss from the same waveform.
