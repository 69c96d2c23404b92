# Charge pump: doublet on vctrl in lock

In lock the PFD turns both sides of the pump on together for its reset pulse of about 2.5 ns. In the first landing's settling runs vctrl fell by 36 mV at tt, 22 mV at ss and 48 mV at ff for the whole of that pulse and came back after it. Its 25 MHz component was 2.6 to 5.0 mV, about −29 to −35 dBc with each corner's oscillator gain, while the plan allows 1.5 mV (about −40 dBc at 320 MHz/V).

## Cause

The pump bench's in-phase train (up and down pulsing together at 25 MHz, `out` held by an ammeter) shows where the charge goes. At tt, trim 3 and 0.85 V the running charge into `out` stepped by −100 fC at the up side's on edge and by +68 fC at the down side's, and both steps came back at the off edges (exploratory runs of the bench circuit, schematic, 2026-12-22). These are the drain's share of the channel charge and the gate-drain overlap of the long sources, which grows roughly as the square root of W·L³·I/µ. The PMOS sources (L 4.8 um) carried about 1.5 times the NMOS sinks' share, so a net −35 fC sat on `out` for the whole pulse. Its 25 MHz current of 0.77 uA gives 4.8 mV through the nominal filter (33 kOhm, 24 pF, 1 pF), in line with the loop runs. The two sides' timing was a smaller term.

## Fix

The PMOS sources of the core and the replica were shrunk in W and L together, which keeps their overdrive and cuts their drain charge as the square of the scale. The same exploratory runs gave, for the 25 MHz ripple at tt, trim 3, 0.85 V:

| PMOS scale (L) | ripple |
|---|---|
| 1.00 (4.8 um) | 4.77 mV |
| 0.86 | 1.33 mV |
| 0.82 | 0.46 mV |
| 0.79 (3.8 um) | 0.29 mV |
| 0.75 | 1.06 mV |

We kept L = 3.8 um. The gate area of the up side fell to 0.62 of what it was, so its random mismatch grows by about 1.27. The 20-sample row still holds (see the figures below).

## Result

The pump bench now prints `ripple_mv`, the largest 25 MHz component over its in-phase points turned into mV through the nominal filter, and `doublet_fc`, the largest excursion of the running charge during the in-phase pulse. With the shorter sources, at trims 0, 3 and 7 and vctrl 0.4 to 1.3 V (`signoff sim signoff/osscpclk.toml pump --corner C --samples 0 --at temp=T`, schematic, 2026-12-22):

| corner | `ripple_mv` | at trim 3 | `doublet_fc` |
|---|---|---|---|
| tt, −40 °C | 0.49 | 0.42 | −37.8 |
| tt, 125 °C | 0.97 | 0.97 | −32.3 |
| ss, −40 °C | 0.54 | 0.51 | −36.8 |
| ss, 125 °C | 0.77 | 0.77 | −35.2 |
| ff, −40 °C | 0.55 | 0.42 | −35.8 |
| ff, 125 °C | 1.29 | 1.16 | 31.1 |

The doublet's peak stays near 35 fC because the two sides' edges are a few hundred picoseconds apart, but the charge held over the pulse cancels, and the ripple stays under 1.5 mV at every corner.

The spur bench judges the reference spur on its own circuit, so these figures are the pump's share only.
