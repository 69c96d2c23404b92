# VCO bench: curve points had not settled when they were measured

The first oscillator bench released pd at the start of every curve point and measured from 17 ns on. With the reworked ring the frequency was still moving at the end of such a point. Band 0 at ss, 125 °C and 0.85 V ran at 164, 463, 634 and 709 MHz in its first cycles and was still rising through 885, 889 and 892 MHz at 30 ns (hand deck, schematic, 2026-12-22), so the steps between bands came out between 4.7 and 10.1% in no order. The mirror gate starts at vdd in power-down and the V-to-I current pulls it down through about 1.5 pF of header gate, and near the end the cascode limits the branch, so the last percent takes tens of ns.

The curve and lock decks now start every point from an operating point with `.ic` on ring1 and ring1b only, so the bias is settled and the ring starts within a cycle. They measure from 2.5 ns on. Start-up from power-down with no initial condition is measured on its own in the start-up deck.
