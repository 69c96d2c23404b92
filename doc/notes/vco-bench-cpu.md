# VCO bench over its CPU budget

The budget is about 120 CPU-seconds for each corner and temperature point. The bench measures 48 curve points, three lock-band points, drift points at the other temperature end, two start-ups and a power-down operating point, with the bias generator, the whole divider and the whole output buffer in the deck. It took 207 to 312 CPU-seconds a point in the final runs (`cpu_seconds.txt` of `signoff sim build/config/vco.toml vco --corner tt|ss|ff`, schematic, 2026-12-22, on this machine while other benches ran beside it).

Most of the time goes into device evaluation. A 7 ns point with about 650 time steps took 4.5 s of transient and 1.3 s of operating point (ngspice `rusage all`, tt, −40 °C), about 500 BSIM4 devices in all, of which the kit cells of the band decoder, the output buffer and the divider are more than half. We cut what did not change the measurement: KLU (the operating point went from 2.6 to 1.3 s), the divider ratio and the output buffer's select and reference as DC levels instead of through kit buffers, a 2.5 ns settle from an operating point instead of 17 ns from power-down, and a step of 1/50 of the shortest period expected at each corner. The figure is still about twice the budget. The next saving would be to load the ring with the first 2/3 cell and the output buffer's input flip-flops alone instead of the whole blocks.
