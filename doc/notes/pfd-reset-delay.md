# PFD: reset delay against corners

The first reset path had four dlygate4sd3_1 cells and gave an in-phase pulse of 1.89 ns at tt, below the 2 to 3 ns window. With six cells the in-phase pulse is 2.67 ns at tt, 2.39 ns at ss (125 °C, 1.71 V) and 1.96 ns at ff (−40 °C, 1.89 V) (schematic, one PFD with div 1 ns late). Note that ss is shorter than tt. The long-channel middle stage of dlygate4sd3_1 is faster at ss than at tt, which more than cancels the slower flip-flops and gates there (see the note on the short reset pulse at ff and −40 °C, which also corrects an earlier reading of this as a temperature effect). We kept tt above the 2.5 ns target so that ff stays near 2 ns, because the whole path moves by only about 0.7 ns over the three corners. A pair of long-channel inverters of our own was tried for the lock-window delay and spread by 2.4 times between ff and ss. The window now has an RC delay of its own, which spreads less (see the note on the lock-window delay).
