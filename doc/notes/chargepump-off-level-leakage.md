# Charge pump: off level near threshold leaked

The switched gates were first parked on diode-connected lvt clamps about 0.3 V short of the on bias. At tt, trim 0 and vctrl 0.85 V the off NMOS sinks still drew 78 nA and the off PMOS sources 157 nA, which showed up as 0.8 to 1.7% of up/down mismatch in the DC sweep. The long current sources have a weak subthreshold slope (near 140 mV per decade from those two points), so 0.3 V is not enough. The NMOS off level is now a narrow lvt source follower 0.62 V below VBN and the PMOS off level an lvt diode 0.54 V above VBP (tt), each at 40 uA so that the gate charge dumped at every edge is absorbed. With both sides off the pump now leaks 0.1 to 4.8 nA net at trim 7 at tt, ss -40 C and ff at both ends, but 77 nA at ss and 125 C, where a standalone check of the PMOS clamp gave only 0.49 V of depth (pump bench, schematic). A deeper PMOS level (a 100 um clamp) removed that leak but made the pulse charge worse, see the pulse-charge note.
