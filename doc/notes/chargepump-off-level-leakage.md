# Charge pump: off level near threshold leaked

The switched gates were first parked on diode-connected lvt clamps about 0.3 V short of the on bias. At tt, trim 0 and vctrl 0.85 V the off NMOS sinks still drew 78 nA and the off PMOS sources 157 nA, which showed up as 0.8 to 1.7% of up/down mismatch in the DC sweep. The long current sources have a weak subthreshold slope (near 140 mV per decade from those two points), so 0.3 V is not enough.

The NMOS off level became an lvt source follower below VBN. The PMOS level stayed an lvt diode from vdd, which left 233 mV of margin and 53 nA of leakage at trim 3 at ss and 125 °C, while its margin at ff and −40 °C was 484 mV. That flat margin against a falling NMOS margin also split the charge per pulse between cold and hot (see the pulse-charge note), so the PMOS level is now an lvt follower above VBP, the mirror of the NMOS one. Both run at 40 uA so that the gate charge dumped at every edge is absorbed.

Margins beyond the source threshold and off currents at trim 3, vctrl 0.85 V (operating point of the bench circuit, schematic, 2026-12-22):

| corner | NMOS margin | PMOS margin | up off | down off |
|---|---|---|---|---|
| ss, −40 °C | 455 mV | 712 mV | 0.0 nA | 0.0 nA |
| ss, 125 °C | 234 mV | 442 mV | 0.9 nA | 3.5 nA |
| ff, −40 °C | 407 mV | 549 mV | 0.0 nA | 0.0 nA |
| ff, 125 °C | 187 mV | 285 mV | 21.9 nA | 9.1 nA |

The bench prints `up_off_na` and `dn_off_na` (the largest over trims 0, 3 and 7 and vctrl 0.4 to 1.3 V) and `off_margin_mv` at every corner.
