# VCO bench over its CPU budget

The budget is about 120 CPU-seconds for each corner and temperature point. The bench measures 48 curve points, three lock-band points, drift points at the other temperature end, two start-ups and a power-down operating point, with the bias generator, the whole divider and the whole output buffer in the deck.

Most of the time goes into device evaluation. A 7 ns point with about 650 time steps took 4.5 s of transient and 1.3 s of operating point (ngspice `rusage all`, tt, −40 °C, on the earlier machine), about 500 BSIM4 devices in all, of which the kit cells of the band decoder, the output buffer and the divider are more than half. We cut what did not change the measurement: KLU (the operating point went from 2.6 to 1.3 s), the divider ratio and the output buffer's select and reference as DC levels instead of through kit buffers, and a step of 1/50 of the shortest period expected at each corner.

On the present machine a transient point costs 17 to 20 ms and a process spends 6 to 12 s parsing the kit and the cells. The curves now run in six processes, one for each vctrl and group of eight bands, with the band code changed by `alter` at a `stop` and each band held only until four settled edges are counted (see the note on settling). The start-up deck stops once the third full-swing edge has passed. At tt and −40 °C the bench went from 703 to 522 CPU-seconds and at ff and −40 °C from 776 to 630 (`signoff sim`, schematic, 2026-12-22, with other runs on the machine). The lock deck got dearer (56 to 86 s), because its points now settle. Bands within a run share the first band's time step, up to 1.75 times finer than their own, which reads at most 0.08% higher.
