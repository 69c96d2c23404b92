# Flow: clock groups removed the crossing bounds

The controller's crossings were first written as asynchronous clock groups between `ref_clk` and `div`, with a `set_max_delay -ignore_clock_latency` of one `div` period on the count bus. On the synthesised netlist the timer then found no path at all from `div` to `ref_clk` or back, because a clock group cuts every path between its clocks and outranks the bound (OpenSTA at ss and −40 °C, `report_checks -from [get_clocks div] -to [get_clocks ref_clk]`). The count bus, which is read without a synchroniser, would have gone through the flow untimed.

`flow/pll_ctrl.sdc` now has no clock groups. Every crossing (the window into `window_div[0]`, the done flag into `done_sync[0]`, the count bus into the reference domain and the synchronised reset into the `div` flops) keeps a bound of one `div` period without clock latency, and drops its hold check. A crossing that none of these names is still timed as a plain `ref_clk` to `div` path. The count bus is the tightest path of the routed block, 1.36 ns of slack at `slow_cold`.
