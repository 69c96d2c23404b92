# Outbuf power-down reset delay

The asynchronous clear of the VCO-side flip-flops is delayed by an RC (res_high_po into a 200 fF MIM capacitor) so that a VCO that is still running clears its enable through the synchronous path first.
With the first resistor (w = 0.35 um, l = 35 um) the tt power-down run with the VCO held high showed `out` high for only 7.6 ns after `pd` rose, which is about half of what we had estimated from the resistor's nominal sheet value.
Two periods of a 400 MHz VCO already take 5 ns, and the ff corner shortens the RC further, so a VCO that stopped a few cycles after `pd` could have had a high pulse cut by the reset.
The resistor was doubled to l = 70 um.
In the rerun the held-high output lasted 13.7 ns at tt, 17.5 ns at ss and 10.5 ns at ff before the reset took over (`benches/outbuf.py`, power-down run, schematic).
