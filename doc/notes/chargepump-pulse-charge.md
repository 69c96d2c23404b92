# Charge pump: charge per pulse misses 3% at the corners

The DC currents match within 0.5% at every corner and in both mismatch samples, but the charge of a single 2.5 ns up pulse and a single 2.5 ns down pulse (pump bench, three pulses at 25 MHz, the last one integrated over a whole period) differ by 4.9% at tt, 9.7 to 11.9% at ss and ff at -40 and 125 C, and 7.6% and 5.3% in the two mismatch samples (schematic). The spec row allows 3%.

We see three causes. First, every on edge takes the gate charge of the switched sources (317 um2 of PMOS gate and 157 um2 of NMOS gate at trim 7) from VBP or VBN. The reservoirs (a 70 um MIM square over 6400 um2 of MOS gate on each bias) hold the dip to 4.8 to 6.8% of the overdrive on VBP and 2.3 to 3.9% on VBN, but the dip lasts the whole pulse, and when pulses repeat the average gate current also pulls each generator down by Q f / gm, which no reservoir removes. Second, each transmission gate starts to conduct when its control crosses the level it passes plus a threshold. The up side passes a low VBP and a high off level while the down side passes a mid-level VBN and a low off level, so the two sides gain or lose time in opposite ways as the thresholds move with corner and temperature. Third, off-state leakage adds to one pulse and subtracts from the other. At ss and 125 C the PMOS sources leak 77 nA with both sides off, and twice that over a 40 ns period is the whole 6 fC gap at trim 7.

Three changes helped. A two-stage local driver on each control line brought ss at -40 C from 14.6% to 10%. A narrower NMOS off-level follower (0.55 to 0.67 V below VBN) cut the hot leakage tail after each down pulse and brought ff at 125 C from 24% to 12%. A deeper PMOS off level removed the ss 125 C leak but raised ss 125 C to 15% and ff 125 C to 21.7%, so it was not kept. The next steps are smaller switched sources, a stiffer bias generator, or switches that never pass mid-rail levels, and each of them trades against the 0.6% random mismatch or the 1.3 mW budget.
