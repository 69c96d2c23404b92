# VCO bench: curve points had not settled when they were measured

The first oscillator bench released pd at the start of every curve point and measured from 17 ns on. With the reworked ring the frequency was still moving at the end of such a point. Band 0 at ss, 125 °C and 0.85 V ran at 164, 463, 634 and 709 MHz in its first cycles and was still rising through 885, 889 and 892 MHz at 30 ns (hand deck, schematic, 2026-12-22), so the steps between bands came out between 4.7 and 10.1% in no order. The mirror gate starts at vdd in power-down and the V-to-I current pulls it down through about 1.5 pF of header gate, and near the end the cascode limits the branch, so the last percent takes tens of ns.

The curve and lock decks now start every point from an operating point with `.ic` on ring1 and ring1b only, so the bias is settled and the ring starts within a cycle. They measure from 2.5 ns on. Start-up from power-down with no initial condition is measured on its own in the start-up deck.

## The 2.5 ns settle was too short

At the operating point the ring supply `vring` sits at 1.73 V, and once the ring runs it falls to about 1.53 V with a time constant of about 2 ns. Counting from 2.5 ns therefore read every point 0.2 to 2.9% high, most at 1.3 V and in the fast bands. Band 7 at 0.85 V (tt, −40 °C, hand deck, schematic, 2026-12-22) ran its first cycles at 560, 540, 532, 528 and 527 MHz and then held 526.2 to 526.3 MHz from 15 to 116 ns, where the old window read 530.7 MHz.

The curve deck now runs one transient for each vctrl and group of eight bands. Each run settles for 8 ns times the corner's period scale after its operating point, and each band step gets 1.5 periods more before its count starts. A band is held until four rising edges follow its settling, and the deck prints each point's window for `vco.py`. The bench fails a point whose two half-counts differ by more than 1%. Bands only go up within a run, so no unit switches off and every off unit keeps its bottom plate from the operating point. In a 116 ns hand run an off plate drifted from 0.90 to 0.99 V while the frequency held within 0.02%. With the settled points the drift at the lock band reads 6.424% from both temperature ends at tt, which are two separate runs.

The settled points read lower, and band 0 at the 0.85 V preset came out at 734.6 MHz at ss and 125 °C against the 735 MHz that the row asks (clean-clone CI run of commit 43bbfaa, schematic, 2026-12-22), where the old window had read 747.7 MHz. The fix is a bank with band 0 about 0.1% faster at ss. It is not made yet, and the row is listed as pending.
