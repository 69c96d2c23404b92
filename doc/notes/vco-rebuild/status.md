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
| long-channel feed | in progress: gain, span of the lock band, start-up and power-down held, drift and the band ends not yet | the table below |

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

## The feed so far

The feed under design is a 1:4 mirror of pfet_01v8_lvt at 1.5 µm (diode 2 × 48 µm, header 8 × 48 µm) with a cascode on the diode side, a V-to-I of nfet_01v8_lvt 2 × 48/1 µm over 12.5 squares of res_high_po, an offset current from filtered copies of the bias generator's levels (one part falling and one rising with temperature), and a one-shot at release that pulls the mirror gate down while the ring keeps its forced pattern. Its best full run so far is below (`signoff sim signoff/osscpclk.toml vco` at each corner on 2026-12-24, schematic, on an earlier version of the rebuilt ring with the first band units). It is not in the cell.

| row | limit | worst figure | corner |
|---|---|---|---|
| `vco_gain_low`, `vco_gain_high` | 215 to 320 MHz/V | 266.9 to 301 | every corner met |
| `vco_headroom_high`, `vco_headroom_low` | ≥ 16% | 18.83, 18.06 | every corner met |
| `vco_startup` | ≤ 50 ns | 27.81 ns | ss, −40 °C, met |
| power-down current | ≤ 1 µA (plan) | 0.986 µA | ff, 125 °C, met |
| `vco_mirror_loop` | ≥ 7 MHz | 36.3 MHz | ss, 125 °C, met |
| `vco_control_noise` | ≤ −101 dBc/Hz | −100.6 | tt, missed by 0.4 dB |
| `vco_control_flicker_corner` | ≤ 300 kHz | 31.1 kHz | tt, met |
| `vco_supply_headroom` | ≥ 0.3 V | 0.236 V | ss, −40 °C, missed |
| `vco_mirror_ratio` | ≤ 5% | 5.61% | ss, −40 °C, missed |
| `vco_supply_pushing` | ≤ 60 MHz/V | 127 MHz/V | ss, −40 °C, missed |
| `vco_span` | ≥ 48% | 43.4% | ss, −40 °C, missed |
| `vco_top_at_preset` | ≥ 735 MHz | 723.3 MHz | ss, 125 °C, missed |
| `vco_bottom_at_preset` | ≤ 380 MHz | 443.1 MHz | ff, −40 °C, missed (the first band units) |
| drift at fixed band and vctrl | ≤ 8% (plan) | 15.4% | ff |

The drift decides whether this feed can go in. The loop's temperature ramps, which are locked rows of the specification, need each side of the preset to cover the drift, half a band step and one count, so a drift of 12.7 to 15.4% against 18 to 21% of headroom on each side would leave the ramps at ff with almost nothing. The misses at ss and −40 °C come from the ring supply reaching 1.40 V at the top of the range there, where the rebuilt ring is slowest. The next step is the offset current's temperature mix, and then the band units regraded on the final ring (see the bank-regrade note), and only then the tables, the trims and the loop's rows on the whole oscillator.

## The feed on the final ring

After the run above, the feed was moved to a 1:3 mirror and run once on the final ring (`signoff sim signoff/osscpclk.toml vco --corner tt,ss,ff`, 2026-12-24, schematic, a copy of the cell that is not committed). Every oscillator row passed there except these: band 0 at the preset (649.8 to 712.9 MHz at ss against 735), the span (43.5% at ff and 125 °C against 48) and the high gain limit (334 MHz/V at tt and −40 °C against 320). Drift was 8.8 to 12.2% and the power-down current 1.17 µA at ff and 125 °C. The headroom of 0.3 V at ss and −40 °C caps the ring's current near 0.86 mA, which is where band 0 falls short, so the ring needs about 10% more speed cold on the same supply. The power-down bench at tt then counted 12 runts on band 0, from the lower ring supply or a driver switch added for power-down, not yet separated. The feed's design and its three attempts are in `feed/`, and they describe that uncommitted copy of the cell.
