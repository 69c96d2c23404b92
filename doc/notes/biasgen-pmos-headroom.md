# Bias generator: pfet_01v8 mirrors left no headroom for the Vgs/R follower

The first biasgen used pfet_01v8 (W=4, L=2) for every PMOS mirror. Its operating point at tt (deck /work/dev/bias/t/bop.sp) put the core PMOS gate at 0.53 V and the Vgs/R diode at 0.49 V, so mf sat in triode with its source at 0.48 V instead of near the 0.74 V of m1's Vgs, and vref came out at 0.61 V. A separate sweep showed that pfet_01v8 at W/L = 4/2 needs a Vsg of 1.28 V for 5 uA at tt and 1.37 V at ss, -40 C, which leaves about 0.3 V at 1.71 V. Every PMOS mirror in biasgen is now pfet_01v8_lvt (0.66 V at tt, 0.84 V at ss, -40 C for the same current). The same deck then put the Vgs/R diode at 0.91 V, vb at 0.72 V and vref at 0.85 V at tt (schematic).
