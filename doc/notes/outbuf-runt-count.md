# Outbuf runt count

The first switching run of `benches/outbuf.py` at tt counted 1082 runts, although the narrowest output pulses in that run were 848 ps high and 814 ps low, well above the 667 ps limit (40% of the 600 MHz period).
The partial-pulse test counted every downward crossing of 80% inside a high pulse (and every upward crossing of 20% inside a low pulse), and each clean pulse has exactly one such crossing on its own closing edge.
The test now counts, for each pulse between mid-supply crossings, how far the number of settling crossings (80% upward for a high pulse, 20% downward for a low pulse) is from one.
A dip or bump that recovers adds a crossing and a pulse that never settles has none, so both still count.
Recounting the saved waveforms of the same run (`switching.dat` and both power-down runs at tt) gave 0 runts.

The first ff run then reported 51 runts and 4 in power-down, again with no narrow pulse in the waveform (narrowest 849 ps high, 807 ps low).
At ff the output falls from 80% to 20% in about 60 ps, which can be less than one 40 ps step, so the 20% crossing fell between the last sample before the mid-supply crossing and the first one after it, outside the slice that was searched.
The slice now takes one sample beyond each end of the pulse, and the saved ff and ss waveforms recount to 0 and 0.
