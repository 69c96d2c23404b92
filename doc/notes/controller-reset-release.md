# Controller: reset release and the mode outputs

The reset was released asynchronously, and `pd`, `cal` and `pfd_en` were written only when the state changed. The design review showed what a release inside the recovery window at the first `ref` edge can do. If the state flip-flop moves to BIAS and `pd` misses the edge, nothing writes `pd` again. The ring then stays stopped through SEARCH, every count is 0, and the calibration ends in FAIL (shown by forcing `pd` for that one edge).

Now `rst_n` clears a two-flip-flop synchroniser at once, and everything else is reset by its output, so the release reaches every flip-flop on a `ref_clk` edge. `pd`, `cal`, `pfd_en` and `sel_vco` are decoded from the next state on every edge. HANDOVER keeps `cal` and `pfd_en` as they were, because they must not move until four cycles after `sel_vco` falls. The logic bench's `late_outputs` cases put those outputs back to their old values for one cycle, just after the first edge after release and just after the edges into CLOSE and LOCKED, and the loop must still lock. On a copy of the RTL with the old writes on state changes, both cases failed (the first ended in FAIL, as in the review), and on the present RTL both pass (model, Icarus, 2026-12-23).

The synchroniser exposed a second fault. A ratio write on the edge that leaves OFF was stored, but BIAS loaded the old ratio, and the write did not restart the calibration because OFF and HANDOVER ignore restarts. The testbench's first write after release lands on exactly that edge, and with the old loading the lock case at N = 16 calibrated at N = 24 (ratio code 8, band 5 on the typical table). A write on the last edge of HANDOVER meets the same path. BIAS now takes the written value when a valid ratio write falls on its entry edge. The register port is held in reset for the two edges of the synchroniser, so a write sampled on those is lost, and `tb/closure.py` waits for the release before it writes.

Force and release through cocotb crashed Icarus 13 once the forced signal moved again with the monitor's value-change callbacks on it. The cases therefore deposit the old value just after the edge, which a flip-flop that missed its edge also holds until the next one.
