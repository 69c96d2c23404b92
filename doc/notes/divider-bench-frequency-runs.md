# Divider: testbench in one process

The first divider testbench started a new ngspice process for every ratio and input frequency, each from a supply ramp, and took about 160 CPU-seconds per corner. Most of the simulated cycles went into the power-up period, the skipped period and margins, which were paid again for every frequency. The testbench now runs one transient per ratio in one process, and the VCO clock steps through three runs of whole cycles: 1.6 GHz with the power-up period, then 300 MHz, then 2 GHz. Each run is three pulse sources in series, each with its own cycle count. Two whole output periods are counted in each run, and the 2 GHz run comes last so that a miscount there can't spill into the others.

In the first version of the script, the first period at 300 MHz of ratio 0 counted 15 at tt. That was a measurement fault, not a miscount. The divider's latency from an input edge to `out` is more than one input cycle at 1.6 GHz and less than one at 300 MHz, so an output period that begins just after the frequency step loses a cycle although every input edge inside it is 300 MHz. The script now takes an output period at a frequency only if the four input edges before it are also steady at that frequency.

Note that the divider counts depend on the solver's tolerances. With `reltol=2e-3` and `trtol=14` together, ratio 15 at 300 MHz counted 34 at tt in the earlier testbench, while either setting alone, the defaults and smaller maximum steps counted 31. The testbench keeps trap with the default tolerances.
