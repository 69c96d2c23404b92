# Bias generator: vref divider unbalanced the vref amplifier

We first made vref as vb times 8/7 with a 155 kOhm feedback divider (eight w=1 units) on the output of the five-transistor amplifier. At tt the divider's 5 uA had to come through the output PMOS, which unbalanced the input pair by a third of its 13 uA tail. vfb settled 48 mV below vb and vref read 0.785 V instead of 0.84 V (deck /work/dev/bias/t/bop.sp, schematic). The divider is now eight w=0.35 units of 200 um, about 1.6 MOhm, so its 0.5 uA leaves an offset near 6 mV that is nearly the same at every corner. A short trim segment in the top leg takes it out, and vref then measured 0.832 to 0.869 V over the five corners in benches/bias.py.
