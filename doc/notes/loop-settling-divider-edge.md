# Divider edge of the settling run

In the settling run the divider is a phase integrator whose output a behavioural source turns into a clock, and a kit buffer squares it. That source was first a tanh of 50 times a sine, an edge of about 130 ps. ngspice does not refine the step on a behavioural source's output, so each edge landed wherever the 100 ps step put it, and the buffered edge scattered by 25 ps peak to peak against the phase integrator's own crossing. That scatter went straight into `lock_error_ps`.

The source is now a tanh of 4 times the sine, an edge of about 3 ns that the step resolves, and the buffer still gives a real edge to the PFD. In a 1 µs run at tt the scatter fell to 2.9 ps at 100 ps and 0.9 ps at 50 ps. The buffer's delay grew by about 90 ps, which the measured start error includes (5.31 ns at tt for a placed 5 ns).

We kept the 100 ps step. With the soft edge, 100 ps stays within 35 ps of a 50 ps run over the whole transient from 5 ns, while 200 ps strays by 120 ps and 400 ps locks the error to the step grid for several cycles. These runs were schematic, at tt, outside CI on 2026-12-22.
