# Pulse charge, second attempt: off levels that track their sources

The NMOS off level followed VBN while the PMOS level sat an lvt diode below vdd, so the down side's gate swing shrank with heat and the up side's did not, and the mismatch changed sign from cold to hot (up 9.5% strong at ss, −40 °C, down 16.5% strong at ff, 125 °C). The PMOS off level became an lvt follower above VBP at 40 µA, so both margins shrink together (285 mV at ff, 125 °C), and the up side's leakage at ss, 125 °C fell from 53 to 0.9 nA. The spread over corners narrowed but the single-pulse mismatch stayed at 2.9 to 15.2% on the schematic (pump bench, 2026-12-22) and reads 4.5 to 9.4% on the extracted pump with the converged charge measurement. The figures are in the note on the charge per pulse.
