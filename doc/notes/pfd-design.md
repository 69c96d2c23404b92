# PFD

`pfd` is the usual tri-state detector. Two kit flip-flops (`dfrtp_1`, D tied high) are clocked by `ref` and `div`, and once both outputs are high an `and2_1` starts the reset. The reset goes through six `dlygate4sd3_1` cells, one `dlygate4sd1_1` and an `and2b_1` that also takes `en`, so both flip-flops are held clear while `en` is low. The delay gives an in-phase pulse of 2.08 to 2.91 ns on both `up` and `dn` over the corners and temperature ends, long enough for the pump's switched sources to turn fully on at ss, so there is no dead zone.

| Port | Direction | Description |
|---|---|---|
| `ref`, `div` | input | reference and divided clock, rising edges compared |
| `en` | input | high enables, low holds both flip-flops in reset |
| `up`, `upb` | output | pump up switch drive, complementary |
| `dn`, `dnb` | output | pump down switch drive, complementary |
| `pherr` | output | high for a cycle after a phase error beyond the lock window |
| `vdd`, `vss` | supply | 1.8 V |

## Pump drive

Each flip-flop output goes to a small splitter of our own transistors. The true output passes through two inverters, and the complement through a pass gate and one inverter, so both paths have about the same delay. A weak cross-coupled inverter pair between the two outputs pulls the crossings together. The skew between an edge of `up` and the opposite edge of `upb` is the `complement_skew_ps` figure below. Every output is rated for about 10 fF (a kit `inv_1` input and wire).

## Lock window

`pherr` is built from 28 of our own transistors, a poly resistor and a MIM cap. A NOR of `up` and `dn` with 20 um of `res_high_po` (w = 0.35 um) in its pull-down lets a 60 fF node (`ramp`) fall slowly from the first pump edge. A small static master-slave flip-flop samples it through an inverter on the edge where `up` and `dn` are both high (`sample`), so `pherr` is high for the cycle when the two edges were further apart than the ramp delay, and low again after the next cycle whose edges are closer. The window is set by that RC delay alone and not by the reset delay. The master holds its level with a 4 um keeper that `late` overrides through a minimum pass gate. The slave's keeper is a clocked NAND of `pherr` and `en`: it lets go of the slave while `sample` is high, so the pass gate writes the slave without a fight, and it pulls the slave high, which clears `pherr`, while `en` is low. The window edge was found at 1.5 to 2.25 ns at tt (2.0 to 2.25 ns with `div` late, 1.5 to 2.0 ns with `div` early), 2.5 to 3.0 ns at ss and 1.5 to 2.0 ns at ff (`div` late).

## Reset delay

The long-channel `dlygate4sd3_1` is faster at ss than at tt, while `dlygate4sd1_1`, the gates and the flip-flops are slower there, so mixing the two keeps the pulse inside the window. The pulse is longest at tt and 125 °C and shortest at ff and −40 °C, and the two ends are less than 0.1 ns inside the limits (see the note on the short reset pulse at ff and −40 °C).

## Results

Schematic, `benches/pfd.py` with `benches/pfd.sp`, run as `signoff sim signoff/osscpclk.toml pfd --corner C --at temp=T --at vdd=V -j 1 --samples 0` on 2026-12-24, on the cell with the clocked slave keeper (the work tree that became commit 3e193d9). `ref` and `div` are 25 MHz clocks with 100 ps edges through `buf_2` cells, and `en` comes through a `buf_1`. Every output is loaded with an `inv_1` and 8 fF. One ngspice process runs the six phase offsets (`div` 5 ns and 0.1 ns early and late, in phase, and 1 ns late) with `alterparam` and `reset`. `ref`, `div` and `en` carry 10 fF of wire each. `en` is low for the first two reference cycles, and four cycles are measured after it rises. The run takes 33 to 38 CPU-seconds per corner.

The flag bench, `benches/pfd_flag.py` with `benches/pfd_flag.sp`, puts the PFD in the top level's surroundings: `ref` through 50 ohm and a `clkbuf_2`, `div` through a `buf_1`, the top level's wire on `ref`, `div` and the four pump lines, the pump's two driver stages on each pump line, and 5 fF on `pherr`. `pfd_en` rises at 12 ns with the PFD cleared. Two cycles in phase are followed by one with `div` 5 ns early, five in phase, one 5 ns late and four in phase, and `pherr_stuck_cycles` counts the nine in-phase cycles after the errors whose `pherr` is still high half a cycle after the `ref` edge. The run fails if the two errors do not set the flag. It ran with `signoff sim signoff/osscpclk.toml pfd_flag -j 8` at the nine points of its row on the same day, 6 to 10 CPU-seconds a point.

| Figure | tt 27 °C | tt −40 °C | tt 125 °C | ss −40 °C | ss 125 °C | ff −40 °C | ff 125 °C | ff 125 °C, 1.71 V |
|---|---|---|---|---|---|---|---|---|
| `reset_pulse_ns` | 2.866 | 2.788 | 2.912 | 2.282 | 2.651 | 2.072 | 2.297 | 2.713 |
| `up_minus_dn_ns_at_1ns` | 1.003 | 1.003 | 1.003 | 1.005 | 1.002 | 1.003 | 1.004 | 1.003 |
| `pherr_small` (cycles flagged at ±0.1 ns) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `pherr_large` (cycles flagged at ±5 ns, of 8) | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| `pherr_stuck_cycles` (flag bench, of 9) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 (`ff_hot` crossing) |
| `en_low_pulses` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `complement_skew_ps` | 20.9 | 27.0 | 11.5 | 30.7 | 17.0 | 27.2 | 15.0 | 12.8 |

The supply is 1.80 V at tt, 1.71 V at ss and 1.89 V at ff unless the column says otherwise. The rows of the specification are judged at tt 27 °C, ss 125 °C and ff −40 °C, and the other columns are the temperature ends of each corner. The flag's row is judged at −40, 27 and 125 °C at each corner, and it also read 0 at ss 27 °C and ff 27 °C. The last column's flag figure is the `ff_hot` crossing (ff, 1.71 V, 125 °C, low R and C, `doc/notes/crossings.md`).
