# Divider: dynamic nodes of the slow cells

With four identical bare TSPC cells the first ff run at 125 °C counted 11, 4, 1 and 16 input cycles per output at 300 MHz and ratio 0, while every other case at that corner counted right (schematic, `benches/divider.py`, ff 125 °C). In a debug run of the same case the last cell's `q` sat between 0.3 and 1.5 V for 45% of the time and its stage-2 node `sb` for 25%. The last cell's clock phases last four input cycles (13 ns at 300 MHz), and at ff and 125 °C the floating nodes leak across the next gate's threshold within that time, so the cell passes spurious edges to `out`. We gave the slow cells weak keepers (W/L = 0.42/0.5): an inverter from `qb` back to `q`, one from `modout` back to `mb`, and pull-up PMOS devices on `sb` and `tb` gated by the stage output. A first version with full inverters on `sb` and `tb` stopped the last cell with `q` stuck high, because the keeper's NMOS fought the precharge. With the pull-up-only version the debug run counts 16 on every cycle, and the last cell's `q` spends 0.2% of the time between 0.3 and 1.5 V. With keepers in the second to fourth cells, ratio 15 then counted 32 at 1.6 GHz, ss and 125 °C, most likely because the keepers load the second cell, whose mod output must reach the first cell within about one input period. So only the third and fourth cells have keepers, and the first two, whose phases last at most two input cycles, stay bare.
