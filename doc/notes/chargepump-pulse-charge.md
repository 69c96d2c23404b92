# Charge pump: charge per pulse

The DC currents of the two sides match within 0.5% at every corner, but a single 2.5 ns up pulse and a single 2.5 ns down pulse carried charges 4.6 to 11.9% apart in the first landing, against the 3% of `pump_charge_mismatch`. At ss that mismatch left the loop a standing phase offset of about −350 ps.

## How the bench splits it

The pump bench pulses both sides together at 25 MHz from the operating point with `cal` low, as in lock, then drops one down pulse and later one up pulse, and integrates the ammeter current over those periods and over the last in-phase period before them. It prints each contribution apart:

| figure | meaning |
|---|---|
| `vbp_dip_pct`, `vbn_dip_pct` | largest move of VBP or VBN during the pulse from its level just before, as a share of the replica device's overdrive |
| `up_feedthrough_fc`, `dn_feedthrough_fc` | running charge at its extreme within 1 ns of the on edge, the gate charge thrown onto `out` |
| `up_on_delay_ps`, `dn_on_delay_ps` | from the control's half swing to the switched gate within 10% of its on level |
| `up_off_na`, `dn_off_na` | each side's leakage with both sides off (operating point, 0.4 to 1.3 V) |
| `off_margin_mv` | least distance of either off level beyond the source's threshold |

The pulse figures come from a few hundred nanoseconds of pulsing, so VBP and VBN still carry part of the average shift that the gate charge drawn every cycle gives them. In lock the replica loop, which sees the same biases, removes that average over a few microseconds, so the single-pulse figure is the harder test.

## What we found and changed

Three contributions stood out in the exploratory runs (bench circuit, schematic, trim 3, 0.85 V, seventh pulse of each train, 2026-12-22).

First, at ss and −40 °C the down side delivered 29.9 fC against 36.9 fC for the up side. The standard transmission gate that passes VBN (near 0.8 V at 1.71 V) is barely on there, so the sink gates crept up for the whole pulse, and the charge they took from VBN dipped it. Widening the switch from 30 to 100 um changed nothing (29.9 fC), because the faster gate drew its charge from VBN sooner. An ideal 10 nF on VBN gave 33.3 fC, and with an lvt switch on top 36.6 fC (0.9%). We made the switch's NMOS and the down trim gates' NMOS lvt, doubled the VBN reservoir's MOS gate to 16 × 400/2 um, and widened the NMOS off-level follower from 10 to 20 um for a smaller swing. At 40 um the swing was smaller still, but the off level sat only 152 mV below threshold at ff and 125 °C.

Second, at ss and 125 °C the up sources leaked 53 nA at trim 3 with both sides off (PMOS off level 233 mV beyond threshold), which adds about 2 fC to every up window and takes it from every down window.

Third, the two off levels moved apart with temperature. The NMOS level follows VBN, so its margin fell from 455 mV at ss, −40 °C to 187 mV at ff, 125 °C, while the PMOS level was an lvt diode from vdd whose margin stayed near 330 to 480 mV. The down side's gate swing therefore shrank with heat and the up side's did not, and the mismatch changed sign between cold and hot (up 9.5% strong at ss, −40 °C, down 16.5% strong at ff, 125 °C, in the bench). The PMOS off level is now an lvt follower above VBP at 40 uA, so both margins shrink together. Its margin is 285 mV at ff, 125 °C and 442 mV at ss, 125 °C, where the up leakage fell to 0.9 nA.

Doubling the VBP generator (a second `cp_vbiasp`) made the up side stronger at every corner and did not narrow the spread between corners, so it was not kept.

## Result

Both sides pulse for seven periods, then the down side skips period 7 and the up side period 9, so the single pulses start from the biases' pulsing level rather than from rest. Trims 0, 3 and 7 at 0.85 V and trim 3 at 0.4 and 1.3 V (`signoff sim signoff/osscpclk.toml pump --corner C --samples 0 --at temp=T`, schematic, 2026-12-22):

| corner | `charge_mismatch_pct` | net charge per cycle, trim 3 | `vbp_dip_pct` | `vbn_dip_pct` | on delay up / down |
|---|---|---|---|---|---|
| tt, −40 °C | 8.7 | −0.92 to −0.41 fC | 6.0 | 2.2 | 204 / 231 ps |
| tt, 125 °C | 13.4 | −1.65 to −1.35 fC | 4.2 | 1.3 | 279 / 291 ps |
| ss, −40 °C | 10.9 | −0.88 to −0.15 fC | 6.3 | 2.2 | 263 / 313 ps |
| ss, 125 °C | 15.2 | −1.76 to −1.34 fC | 4.5 | 1.3 | 310 / 346 ps |
| ff, −40 °C | 7.6 | −0.59 to −0.31 fC | 5.8 | 2.1 | 162 / 168 ps |
| ff, 125 °C | 2.9 | −0.15 to 0.14 fC | 4.0 | 1.2 | 233 / 222 ps |

These figures were taken by summing the ammeter current over the points that ngspice wrote, a method that does not converge with the step. The bench now reads a charge node that ngspice integrates itself. On the extracted pump at tt that moved the row from 13.49 to 8.16% at −40 °C and from 11.83 to 4.52% at 125 °C (`doc/notes/step-convergence.md`). The schematic figures above were not rerun.

The charge of the in-phase pulse pair, which sets the loop's standing offset, is within 1.8 fC at every corner (about 100 ps at 17.5 uA). The whole settling run of the loop bench at ss, with this pump and the other blocks as committed, ended at 84 ps against 351 ps with the first landing's pump in the same copy (`signoff sim signoff/osscpclk.toml loop --corner ss` in a copy of the project at its last commit with the new pump, schematic, 2026-12-22).

A lone pulse still differs from its partner by 3 to 15%, with the down side the larger at every corner but ff and 125 °C. The two sides' charges depend on whether the other side pulses in the same period by about 2 fC each, so some of the gap is one side's edges moving the other side's bias through the shared generators, which we have not traced. The VBP dip, at 4 to 6% of overdrive against the plan's 1%, is still the largest single term. `pump_charge_mismatch` stays open.
