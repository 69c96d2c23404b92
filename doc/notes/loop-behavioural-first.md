# Loop closed on behavioural blocks first

Before any transistor loop ran, we closed the loop in `benches/loop_behavioural.sp`: an ideal phase accumulator for the VCO and divider (270 MHz/V at 600 MHz, N = 24), XSPICE flip-flops with a 2.5 ns reset for the PFD, an ideal 17.5 uA pump and the nominal R, C1 and C2. From a 5 ns starting error the phase error fell under 200 ps after about 1.6 us, overshot to −690 ps at 0.6 us, and was 32 ps over the last ten reference cycles of a 3.2 us run. That confirmed 3 us of settling for the whole-loop bench.

We then swapped in the transistor PFD, pump, filter and bias generator, keeping the behavioural VCO fitted to the oscillator bench's band 4 curve at tt (485 to 772 MHz over 0.4 to 1.3 V, about 360 MHz/V at the lock point). From the same 5 ns error it reached −469 ps at 0.4 us and 11 ps over the last ten cycles at 3.2 us, with vctrl settling at 0.813 V. Both runs are schematic, at tt, and outside CI.
