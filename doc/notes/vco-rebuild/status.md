# Oscillator rebuild from its supply headroom

The first ring asked for nearly the whole supply at the top of its range, so its 1:15 header ran in triode at 1.71 V and no mirror could hold its ratio. The rebuild budgets the oscillator from `vring` outward: a ring fast enough to run band 0 at 853 MHz on 1.41 V, then a long-channel feed that keeps 0.3 V across itself. This folder records that work. The oscillator cell (`cells/vco.spice`) still holds the first ring and its feed, because the rebuilt feed does not yet hold the drift and the bands at every corner, and the loop's locked rows (ramps, phase margin) rest on both.

## Where it stands

| part | state | record |
|---|---|---|
| ring-only row (`vco_ring_only`) | on the oscillator bench, 666.9 MHz on the cell as it stands (ss, 125 °C) | this folder's ring-speed note |
| supply headroom row (`vco_supply_headroom`) | on the oscillator bench, 0.059 to 0.069 V at ss on the cell as it stands | |
| common-mode check | on the oscillator bench (`ring_common_mode_gain`, `ring_common_mode_points`), 0.68 to 0.71 with one fixed point at ss on the cell as it stands | latch-common-mode note |
| rebuilt ring | designed and measured on its own: 943.4 MHz at ss and 125 °C, 868.8 MHz at ss and −40 °C | ring-speed, ring-length, stage1-rails-op and bank-regrade notes |
| off units' plates held | designed on the rebuilt ring, creep under 25 ppm | off-unit-plates note |
| long-channel feed | in progress: ratio, pushing and headroom held, drift and the band ends not yet | feed notes, when written |

The figures of the cell as it stands come from `signoff sim signoff/osscpclk.toml vco --corner ss` on 2026-12-24 (schematic). The rebuilt ring's figures come from the runs named in each note.

## The rebuilt ring

| device | first ring | rebuilt ring |
|---|---|---|
| stage NMOS, main and latch | nfet_01v8_lvt 2/0.3 µm | nfet_01v8_lvt 3.3/0.15 µm |
| stage PMOS, main and latch | pfet_01v8 6/0.15 µm | pfet_01v8 11/0.15 µm |
| stage 1 power-down rails | four switched rails | two (pull-up of side a, 44 µm; pull-down of side b, 13.2 µm) |
| band units | 2.77 to 5.25 µm squares, 15 units | 4.07 to 7.02 µm squares, graded on a constant 0.79 mA, and a dummy unit on stage 4 sized like unit 10 |
| off plates | floating | pfet_01v8 0.42/0.15 µm across each MIM, gate on the enable, well on `vring` |
| ring-node wires | flat 3 fF | 10.9 to 12.4 fF from the folded floorplan |
