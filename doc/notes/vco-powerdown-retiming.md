# VCO power-down retiming

The design review expected that `pd` raised at a random moment of the running ring would end a high phase of `outb` early, while the output buffer still passed the VCO, and so leave a runt at `clk_out` in about one reset in three. The first version of `benches/powerdown.py` ran the cell as it was before the retimer (stage 1 forced as soon as `pd` rose), with 14 moments of `pd` spread over a period of the band nearest 600 MHz and of band 0. It found no runt at ff and −40 °C, tt and 125 °C, and ff and 125 °C, and the final bench on that cell found none at tt and 125 °C or ss and 125 °C either (narrowest pulse 47.6% of the period). A `pd` during a high phase of `outb` lets that phase end on time, because stage 1 already sits low then. A `pd` during a low phase stretches the next high phase to 1.2 to 1.5 ns instead of cutting it, because the 0.5 um pulls of the forced pattern are slow. So the old cell met the row in these runs, but only because its forcing devices happen to be weak.

The cell now retimes `pd` itself (`vco_pd_retime`). Two kit flip-flops on the rising edge of `outb`, cleared at once when the request falls, pass `pd` on from the second rising edge after the request. Stage 1 is then forced while its outputs already sit at the forced levels, so the ring finishes the high phase in progress and stops with `outb` low on the next falling edge. The output buffer's own flip-flops clear on that falling edge or the one before. The second flip-flop gives the first a whole period to settle. The release stays immediate, because the request clears both flip-flops and gates the delayed path directly. A ring that is not running never clocks the flip-flops, so an RC as long as the output buffer's delayed reset (res_high_po of 200 squares into 200 fF) forces the pattern 10 to 18 ns after the request.

With the retimer, `benches/powerdown.py` (7 moments on the lock band and 3 on band 0, schematic, run by hand on the corner headers) read 0 runts at ss and 125 °C, tt and −40 °C, and ff and −40 °C, where band 0 runs at 1146 MHz. The narrowest pulse at `clk_out` was 46.5% of the ring's period (tt and −40 °C). The last high phase before the stop is 46% to 48% of the period, a few percent shorter than a running one. The release now passes the reset of the flip-flops and the AND gate, and the start-up deck's slowest case (band 15 at 0.4 V, ss and −40 °C) went from 43.9 to 44.4 ns.

Because the ring now stops on its own edge, the time from the stop to the next release varies by up to a period, and the restart after a short `pd` then varies by a third of a period. A schedule of fixed `pd` times gave phases with a gap of 0.34 to 0.47 of a period. The bench therefore starts each `pd` pulse a set delay after a rising edge of `outb`, with an event-driven flip-flop and two one-shots in the bench, and it checks that the measured phases leave no gap over 0.2 of a period.
