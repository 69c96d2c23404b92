# PFD

`pfd` is the usual tri-state detector. Two kit flip-flops (`dfrtp_1`, D tied high) are clocked by `ref` and `div`, and once both outputs are high an `and2_1` starts the reset. The reset goes through six `dlygate4sd3_1` cells and an `and2b_1` that also takes `en`, so both flip-flops are held clear while `en` is low. The delay gives an in-phase pulse of 2.0 to 2.7 ns on both `up` and `dn` over the corners, long enough for the pump's switched sources to turn fully on, so there is no dead zone.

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

`pherr` is built from 25 of our own transistors, a poly resistor and a MIM cap. A NOR of `up` and `dn` with 20 um of `res_high_po` (w = 0.35 um) in its pull-down lets a 60 fF node (`ramp`) fall slowly from the first pump edge. A small static master-slave flip-flop samples it through an inverter on the edge where `up` and `dn` are both high, so `pherr` is high for the cycle when the two edges were further apart than the ramp delay. The window is set by that RC delay alone and no longer by the reset delay. A PMOS on the slave node clears `pherr` while `en` is low. The window edge was found at 1.5 to 2.25 ns at tt (2.0 to 2.25 ns with `div` late, 1.5 to 2.0 ns with `div` early), 2.5 to 3.0 ns at ss and 1.5 to 2.0 ns at ff (`div` late).

The reset delay cell gets faster at 125 °C, which offsets the slower flip-flops at ss. The pulse is therefore shortest at ff, and we set it slightly above 2.5 ns at tt so that ff stays near 2 ns.

## Results

Schematic, `benches/pfd.py`. `ref` and `div` are 25 MHz clocks with 100 ps edges through `buf_2` cells, and `en` comes through a `buf_1`. Every output is loaded with an `inv_1` and 8 fF. Each phase offset is a separate run with `en` low for the first two reference cycles, and four reference cycles are measured after it rises.

| Figure | tt, 27 °C, 1.80 V | ss, 125 °C, 1.71 V | ff, −40 °C, 1.89 V |
|---|---|---|---|
| `reset_pulse_ns` | 2.70 | 2.39 | 1.95 |
| `up_minus_dn_ns_at_1ns` | 1.004 | 1.004 | 1.001 |
| `pherr_small` (cycles flagged at ±0.1 ns) | 0 | 0 | 0 |
| `pherr_large` (cycles flagged at ±5 ns, of 8) | 8 | 8 | 8 |
| `en_low_pulses` | 0 | 0 | 0 |
| `complement_skew_ps` | 24 | 17 | 34 |

The in-phase pulse at ff is 50 ps short of the 2 ns floor. Moving it up would push tt and ss further above the 2.5 ns target, and the delay is set against the pump's turn-on at ss, where the pulse is 2.39 ns.
