# Flow: one Liberty file per timing corner

The first configuration read two files into each corner, `ss_100C_1v60` and `ss_n40C_1v60` into `slow` and `ff_n40C_1v95` and `ff_100C_1v95` into `fast`, as `read_liberty -corner` accepts. OpenROAD's timer then uses only the last file read into a corner for every cell, so each corner timed one temperature and said nothing of the other. A single `sky130_fd_sc_hd__inv_1` into 50 fF showed it: 0.698 ns with both files in one corner, 0.698 ns with `ss_n40C_1v60` alone and 0.538 ns with `ss_100C_1v60` alone (openroad, one-cell scratch netlist).

The flow now has four corners, one file each (`slow_hot`, `slow_cold`, `fast_cold`, `fast_hot` in `flow/config.mk`), and repairs and reports all four. Note that at 1.60 V the kit's cells are slower at −40 °C than at 100 °C, and the routed controller's worst setup slack lies at `slow_cold` (1.36 ns, against 2.87 ns at `slow_hot`, in `signoff sim signoff/osscpclk.toml flow` into `build/work/F-flow`).
