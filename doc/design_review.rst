Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases through it and reported only faults that they could show.
A second reading of the plan later added two cases (12 and 13), and the review of the first landing added
cases 14 to 21, four from measured runs of the landed circuits and four from a reading of the revised plan. The
review of the controller, the model and the drawn pump added cases 22 to 31 from measured runs and hand runs of
that design, and a reading of the plan revised after it added cases 32 to 35. The review of the calibration,
oscillator and release work added cases 36 to 45, from a clean-clone CI run, a whole transistor loop at tt and a
reading of the oscillator's cell and notes. Each row gives the failing case, its severity, the
fix and the test or run that covers it. "Present" means the covering test runs in CI today; "with its part" means
the test comes with a part that is not built yet and stands on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search runs at the 0.85 V preset, but the range rows are set at 0.4 and 1.3 V. A ring whose
       fastest band reaches 700 MHz only above 0.85 V passes the range row at ss, 125 °C and fails calibration at
       N = 28. At ff, −40 °C, the slowest band at the preset reads 20% above 400 MHz at N = 16.
     - high
     - The end bands are budgeted at the preset: band 0 at 735 MHz or more and band 15 at 380 MHz or less at
       every corner and both temperature ends.
     - Present: rows ``vco_top_at_preset`` and ``vco_bottom_at_preset`` on the oscillator bench, and
       controller cases of the search at N = 16 and 28 on ff-cold and ss-hot tuning curves.
   * - 2
     - Keeping a band bit while the count exceeds 64 leaves the lock point 1.6 to 7.7% above target, so a
       one-step VERIFY tolerance rejects good bands and the ramp always runs on the low side of the preset.
     - high
     - A NEAREST step compares the next slower band. VERIFY allows half the largest step plus two counts. Each side
       of the preset must cover drift, half a step and one count (16%). Kvco floor 215 MHz/V, span 48% or more,
       step 6% or less.
     - Present: rows ``vco_headroom_low``, ``vco_headroom_high``, ``vco_span``, ``vco_step``, ``vco_gain_low``
       and ``vco_gain_high``, the ramp rows at every corner and a controller case with the target
       in the top quarter of a band.
   * - 3
     - Four pseudo-differential stages give the common mode an even loop, so a symmetric state can latch, and a
       noiseless transient released from a symmetric power-down state never starts.
     - high
     - ``pd`` forces a differential pattern, and the latches keep the common-mode loop gain under 1.
     - Present: row ``vco_startup`` (50 ns or less from ``pd`` release with no initial condition) at every corner
       and both temperature ends.
   * - 4
     - The output follows the VCO during the search and free-runs in FAIL, a mux switched at the reference edge
       leaves runts, and power-down removes the reference path.
     - high
     - ``outbuf`` is a glitch-free switch with each select retimed in its own clock's domain. The output is the
       reference outside LOCKED and in power-down.
     - Present: the output buffer bench (runts at random switching phases), and controller cases that
       ``sel_vco`` is low outside LOCKED.
   * - 5
     - The count is read while the divided-clock counter may still step, so a read on a carry returns anything
       from 0 to 127.
     - medium
     - A done flag returns through two reference flip-flops and the count is held until read. A dead divided
       clock times out to a count of 0.
     - Present: controller cases with the divided clock at random phase and stopped.
   * - 6
     - A beta multiplier's current goes as 1/(µR²), so at ss and 125 °C Icp·R rises by 1.35 to 1.45 while the
       zero and pole fall, which costs 5 to 10° of phase margin.
     - high
     - The pump's reference current is a voltage across a res_high_po matched to the filter's R, Kvco at the lock
       point is capped at 320 MHz/V, and the linear model uses each corner's measured R, C and Icp.
     - Present: the bias bench prints Icp·R at each corner, row ``vco_gain_high``, and the
       ``phase_margin`` row.
   * - 7
     - The gate-switched sources carry 0.5 to 1.3 pF of gate, so each edge moves more charge than a weak bias can
       restore within the reset pulse, which opens a dead zone and makes charge per pulse differ from Icp·t.
     - high
     - A low-impedance VBN generator, off levels clamped near threshold, MIM reservoirs on VBP and VBN, a reset
       delay of 2 to 3 ns, and a model that takes charge per pulse.
     - Present: row ``pump_charge_mismatch``. Rows ``ref_spur`` and ``model_agreement``.
   * - 8
     - At ss, −40 °C and 1.71 V a complementary pair of standard devices leaves a dead band near 0.55 to 0.6 V,
       so the replica loop opens and VBP runs to a rail.
     - high
     - The op-amp's PMOS half is pfet_01v8_lvt, and the pair must work from 0.3 to 1.4 V at that crossing.
     - Present: the ``mismatch`` row at −40 and 125 °C at every corner, with vctrl swept 0.3 to 1.4 V in the
       pump bench.
   * - 9
     - An overlap formula divided by the faster band is above 100% whenever the next band is slower, so it can't
       fail.
     - medium
     - Overlap is (f_k+1(1.3) − f_k(0.4)) / (f_k+1(1.3) − f_k+1(0.4)), band k+1 the slower.
     - Present: unit tests of the band-edge measurement with a known gap, both band orders and a garbled curve.
   * - 10
     - −95 dBc/Hz at 1 MHz gives 10 to 12 ps of VCO jitter, and with a high 1/f³ corner and low loop gain the
       total passes 15 ps.
     - medium
     - The ring with its V-to-I must reach −97 dBc/Hz at 1 MHz with the 1/f³ corner under 300 kHz, and the loop
       gain at typical stays at 0.9 of nominal or more.
     - With its part: the ``jitter`` row, whose estimate reports each source's share.
   * - 11
     - The 20 mismatch samples cost about 20 CPU minutes, so a 2-core machine needs about 70 minutes for the whole
       run, and a 4 µs loop run is longer than needed.
     - medium
     - The settling run lasts 3 µs after the PFD is enabled. The whole transistor loop took about 45 minutes a
       corner, so CI runs the specification's two-run form and the whole loop is a make target. The README gives
       the measured CI time.
     - Present: ``.ci/run`` prints each bench's time.
   * - 12
     - Power-down raises ``pd`` and drops ``sel_vco`` on one edge. ``pd`` stops the ring at once, so a VCO-side
       select retimed only by VCO-clocked flip-flops never clears and the output stays static. A ratio write
       changes the band while the VCO still drives the output.
     - high
     - ``pd`` clears the VCO-side select asynchronously, so the reference takes over. The controller drops
       ``sel_vco`` and waits four reference cycles before it changes ``pd``, ``cal``, band or ratio.
     - Present: the output buffer bench raises ``pd`` and stops the VCO with it selected, and
       controller cases of leaving LOCKED.
   * - 13
     - A binary capacitor bank makes the period linear in the band code, so the fractional step is largest at the
       fast end (6.2% with no spread at all). A corner spread above about 1.35 breaks the ramp budget at some
       ratios, and a ramp run only at N = 24 would not show it.
     - medium
     - Steps are derived from the linear period and the measured corner spread. Graded weights or wider cover on
       each side of the preset are the remedies. The ramps run at every ratio from 16 to 28.
     - Present: row ``vco_step`` on the oscillator bench, and the ramp rows at every ratio.
   * - 14
     - In lock both sides of the pump switch on together for the reset pulse, and vctrl fell by 22 to 48 mV for
       the whole pulse in every cycle of the first settling runs. Its 25 MHz component was 2.6 to 5.0 mV, about
       −29 dBc at tt with the measured gain, and the whole transistor loop at tt gave −30.5 dBc from the phase
       modulation of its edges.
     - high
     - The gate charge that the switched sources throw onto ``out`` cancels between the up and the down side, or
       shrinks at the source. The 25 MHz component of vctrl in lock stays under 1.5 mV at every corner.
     - The spur bench's ``ref_spur`` and ``ref_spur_stretch`` rows on the schematic pump, and later on the
       extracted one.
   * - 15
     - Single up and down pulses carried charges 6 to 12% apart, because VBP and VBN dipped by 2.3 to 6.8% of
       their overdrive at each edge, and the ss settling run held a static error of −350 ps.
     - high
     - The pump bench prints each contribution apart (bias dip, feedthrough, turn-on timing, off currents) and
       the largest is removed. The model takes the measured net charge per cycle.
     - Rows ``pump_charge_mismatch`` and ``lock`` at every corner.
   * - 16
     - The replica loop took up to 60 µs from power-up at ss and 125 °C, more than the whole 40 µs lock-time
       limit counted from reset.
     - high
     - The op-amp's integrator starts near its operating point while ``cal`` is high, and the model takes the
       replica's settling from a power-up run of the pump.
     - The pump bench's replica settling time at every corner, and row ``lock_time``.
   * - 17
     - Once the model measures its own blocks and the pump gets its own configuration, the bench minutes of the
       plan add up to about 9,000 CPU-seconds, over the 8,000 that keep a 2-core CI inside its limit.
     - high
     - Each bench sweeps only what it needs, and once the pump is drawn its benches run on the extracted netlist
       alone. Each landing records the measured CPU time of a clean-clone run and keeps 10% spare.
     - ``.ci/run`` prints each bench's CPU time and the total, and the README names that run.
   * - 18
     - Power-down or reset while locked raises ``pd`` and drops ``sel_vco`` together. The ring stops, so
       flip-flops clocked by the VCO never release the select and ``clk_out`` sits at a rail.
     - high
     - The controller drops ``sel_vco`` and waits four reference cycles before it raises ``pd``. An asynchronous
       reset can't wait, so the output buffer's ``pd`` path clears the VCO side by itself.
     - Rows ``outbuf_powerdown_clock`` and ``outbuf_powerdown_runts``, and controller cases of power-down and
       reset from LOCKED.
   * - 19
     - An off level near threshold left each source conducting 5 to 9% of its on current at ss, 1.71 V and
       vctrl 1.3 V. The replica matches only on currents, so the difference between the off currents flows all
       cycle, and 120 nA of it costs the whole 1.5 mV ripple budget and 270 ps of static phase error.
     - high
     - Off levels sit at least 170 mV beyond threshold at ff and 125 °C and track their sources. The pump bench
       prints each side's off current, and the spur bench finds its lock offset by nulling the net charge per
       cycle.
     - The pump bench's off currents at every corner, and rows ``static_phase_stretch`` and ``ref_spur``.
   * - 20
     - Equal steps of 6% cover 380 to 735 MHz only if the corner spread is 1.18 or less. Graded units are equal
       for one ratio of MIM to ring capacitance, so at ss and 125 °C the fastest steps widen to 8.3%, and the
       ramp at N = 27 and 28 then needs more cover than the band gives.
     - medium
     - The spread target is 1.18, the units are graded at the slow corner, and each side of the preset covers
       (1 + step/2 + 1/64)/(1 − drift) − 1 at the worst vref.
     - Rows ``vco_step``, ``vco_headroom_low`` and ``vco_headroom_high``, and the model's ramp rows at every
       ratio and corner.
   * - 21
     - The first band bank covered 221 to 1,397 MHz at tt and −40 °C, so its fast-end steps were 9 to 21% and
       Kvco at the lock point reached 448 MHz/V.
     - medium
     - The bank covers what the corners need, in graded thermometer units, and the speed this frees goes to ring
       devices at twice the minimum length.
     - The oscillator bench's rows at every corner and temperature end.
   * - 22
     - VERIFY allowed 3 counts of miss, which came from the planned 6% band step, while the oscillator bench
       measures steps of 10.5 to 12%. At ss, −40 °C and N = 21 band 4 counts 67.29 and band 5 60.07, so
       band 4 passes only when it happens to read 67. With ``div`` driven from that bench's own table and a random
       phase at each band change, 297 of 1,000 calibrations ended in FAIL in Icarus. Every lock case ran on
       parametric tables with 5.6% steps, and the model used one phase of ``div``, so neither saw it.
     - high
     - The tolerance is half the largest measured step plus two counts (5 counts at 12%), written into the
       controller by the trim table's generator from the oscillator bench. The case where calibration can't
       succeed moves so that it still can't.
     - Present: lock cases of the logic bench at every ratio from 16 to 28 on tables generated from the
       oscillator bench at each corner and temperature end, each over many phases of ``div`` from a fixed seed,
       with the failed calibrations printed; the model's lock time over several phases.
   * - 23
     - The reset was released asynchronously and ``pd`` was written only on a change of state. A release inside
       the recovery window of the first ``ref`` edge can move the state register and leave ``pd`` high, so the ring
       stays stopped through the search, every count is 0 and calibration ends in FAIL.
     - high
     - The reset asserts at once and releases through two ``ref`` flip-flops, and ``pd``, ``cal``, ``pfd_en`` and
       ``sel_vco`` are decoded from the state on every cycle.
     - Present: a logic-bench case that forces each of these outputs to its reset value for the first cycle after
       release and still reaches LOCKED. With its part: the flow's recovery and removal timing of the
       synchroniser.
   * - 24
     - The phase margin row uses the linear loop with a half-period delay. At the worst tt case (band 9, trim 6,
       N = 17, −40 °C) that gives 52.4°, while the sampled loop that the edge-by-edge model simulates gives
       62.9°. The trims were chosen for the largest least margin on the lower figure, which left the loop gain at
       tt and N = 24 at 0.87 times nominal.
     - medium
     - The row keeps the half-period figure as a bound. The sampled margin, with the reset pulse, the pump's
       turn-on and the divider as explicit delays, is printed beside it, and the trims are chosen for the loop
       gain nearest nominal at which the row still holds.
     - Present: ``pm_sampled_min_deg`` on the model bench at every corner, and a pytest that the linear twin's
       sampled step response matches the edge-by-edge model's within 1% of the step.
   * - 25
     - C2 was measured on the filter cell alone (0.80, 0.90 and 0.71 pF at tt, ss and ff), without the V-to-I
       gate, the top-level wire and the window, op-amp and pump on vctrl. With 0.2 pF more the model's own
       margin falls to 49.3° at tt and ss.
     - high
     - C2 is the capacitance of the whole vctrl node with every block attached, measured at each corner.
     - Present: the model bench's whole-node C2, and the row ``phase_margin`` at every corner.
   * - 26
     - The 1:15 header mirror's cascode drops into triode when hot, because the lvt diode's Vsg falls to 0.19 V
       at ff and 125 °C. The ring current runs at 22.4 times the V-to-I's at 0.4 V and 15.4 times at 1.3 V
       there, a loss of gain that explains most of the fall from 276 to 114 MHz/V between cold and hot at ff, the
       17.5% span and the 7.1% headroom.
     - high
     - The mirror holds its ratio within ±5% from 0.4 to 1.3 V at every corner and temperature end, for example
       with an amplifier that holds the diode's drain at the ring supply.
     - Present: the row ``vco_mirror_ratio`` on the oscillator bench, from ammeters in the mirror's drains, beside
       the span, headroom and gain rows. Not met: three amplifier-held mirrors were tried and none settles from
       the bench's operating point at the top of the range (``doc/notes/vco-mirror-amplifier-attempts.md``).
   * - 27
     - The header's output resistance (about 1.1 kΩ at tt) against the ring's 620 Ω passes vdd to the ring
       supply at 0.42 V/V at 1 MHz, about 300 MHz/V of supply pushing. No row looks at it.
     - high
     - Supply pushing at the lock point of the band nearest 600 MHz stays at 60 MHz/V or less at every corner
       and temperature end.
     - Present: the row ``vco_supply_pushing`` on the oscillator bench. Not met with the mirror as it is.
   * - 28
     - The oscillator's noise at 1 MHz is set by its control path (the mirror's diode, the bias generator, the
       header and the V-to-I's resistor), about −98.6 dBc/Hz with a flicker corner near 0.5 MHz in hand runs at
       tt. Charge kicks on the ring nodes can't see that path, so an estimate from kicks alone reads low.
     - high
     - The jitter estimate adds the control path's noise current through the measured df/dI to the ring's own
       noise through its impulse sensitivity function.
     - With its part: the jitter bench, which prints each path's share. The oscillator bench already prints the
       control path's phase noise and device shares at tt.
   * - 29
     - The same commit's sign-off took 21,519 CPU-seconds on one machine and 8,939 on another, so a budget in
       seconds passes or fails with the machine. 174 of the drawn pump's 325 extracted transistors are exact
       duplicates of another.
     - high
     - The budget is counted in units of a fixed reference run made in the same CI run, 100 units for the whole
       sign-off. Exact duplicates in the extraction are joined.
     - Present: ``.ci/run`` prints the reference runs, the sign-off's CPU in units and each bench's share, and
       the README names the run.
   * - 30
     - The pump bench's pulse runs took a 1 ns largest step. A 0.1 ns step moved the single-pulse mismatch
       from 13.5 to 11.1%, the ripple from 0.71 to 0.49 mV and the net charge from −2.65 to −1.73 fC (tt,
       −40 °C, 0.4 V, trim 3).
     - medium
     - Each transient whose figure is a small charge has its step set by a recorded run at half the step, where
       the figures move by under 2%.
     - Present: a make target that reruns a bench at half its step, with the pump and spur runs recorded in the
       notes.
   * - 31
     - Lock time was taken at the corner's own temperature, and the −40 and 125 °C lock runs were discarded.
     - low
     - Lock time is the longest over both temperature ends.
     - Present: ``lock_time`` at every corner.
   * - 32
     - An asynchronous reset or power-down from LOCKED raises ``pd`` at any point of the ring's cycle. The ring's
       forced pattern ends a high phase at once, while the output buffer clears its VCO side a few nanoseconds
       later, so a ``pd`` in the first 0.57 ns of a 0.83 ns high phase at 600 MHz leaves a runt. The output
       buffer bench stops its VCO source at one moment only.
     - high
     - ``pd`` is retimed to the VCO's own falling edge inside the VCO cell, and the output buffer's VCO side is
       cleared on that edge. The delayed asynchronous path serves a ring that has already stopped.
     - Present: the row ``vco_powerdown_runts`` of the power-down bench, which runs the VCO and the output buffer
       together and raises ``pd`` at seven phases of the lock band and three of band 0. The cell as it was gave
       no runt there either, because its weak forcing devices stretch the pulse in progress instead of cutting
       it.
   * - 33
     - Supply pushing measured from two static supply levels reads well under 1 MHz/V for a mirror held by an
       amplifier whose loop crosses unity near 1 MHz, while at 1 MHz that loop raises the header's impedance only
       about 1.4 times (about 240 MHz/V).
     - medium
     - The row is the small-signal transfer from vdd to the ring supply at 1 MHz times df/dV, with the static
       figure beside it, and the mirror's loop crosses unity at 7 MHz or higher.
     - Present: the rows ``vco_supply_pushing`` (with the static figure printed beside it) and ``vco_mirror_loop``.
   * - 34
     - With the control path alone at −98.6 dBc/Hz and a 0.5 MHz flicker corner, the total of −97 dBc/Hz and a
       corner under 300 kHz hold together only for one exact flicker-free ring.
     - medium
     - The control path has its own budget of −101 dBc/Hz at 1 MHz with its flicker corner under 300 kHz,
       which leaves the ring about −99 dBc/Hz.
     - Present: the rows ``vco_control_noise`` and ``vco_control_flicker_corner`` at tt, not met. With its
       part: the jitter bench's shares.
   * - 35
     - On the slowest machine seen (2.4 times) a 100-unit sign-off is about 8,400 s on 2 cores, against CI's
       7,200 s, and one reference run alone varies by 10%.
     - medium
     - The reference runs at the start and the end of CI and the faster run is the unit. The budget stays at
       100 units, which covers machines up to 1.7 times slower, and 75 units is the goal for the slowest.
     - Present: the two reference runs of ``.ci/run`` and its figure in units.
   * - 36
     - At the top of its range the ring drew about 1 mA at 1.64 to 1.77 V of ``vring``, so at 1.71 V the 1:15
       header sat in triode. No mirror holds a ratio across a device in triode, and the hot compression, the gain
       spread (112.7 to 415.5 MHz/V), the supply pushing (199 to 336 MHz/V) and most of the control path's noise
       all followed from it. The three amplifier-held mirrors tried before were all on that ring.
     - high
     - The oscillator is budgeted from its supply outward. The ring leaves at least 0.3 V between vdd and
       ``vring`` at 1.71 V at the V-to-I's largest current, and the feed is a long-channel mirror whose ratio is
       chosen for noise, with its offset current not referenced to vdd.
     - Present: the row ``vco_supply_headroom`` at every corner and both temperature ends, and the oscillator's
       rows that missed (``vco_mirror_ratio``, ``vco_supply_pushing``, ``vco_gain_low``, ``vco_gain_high``,
       ``vco_span``, ``vco_headroom_high``, ``vco_headroom_low``).
   * - 37
     - The headroom must be bought with ring speed. Band 0 needs 853 MHz at 1.3 V at ss and 125 °C, and the ring's
       stages alone on 1.41 V gave 746 MHz with 3 fF of wire per node and 651 MHz with 10 fF.
     - high
     - A ring-only row comes first, and each way of speeding the ring is checked against it before the feed is
       sized.
     - Present: the row ``vco_ring_only`` on the oscillator bench (band 0, ss, 125 °C, the ring's stages on a
       1.41 V bench supply with the floorplan's wire loads).
   * - 38
     - A long-channel mirror with a small ratio slews its gate more slowly, as L²(M + 1). Band 15 at 0.4 V at ss
       and −40 °C already took 44.4 ns to start against 50 ns, so the new feed could reach 55 to 77 ns.
     - high
     - The gate's slew is held under about 15 ns there or the gate is precharged at release, and the start-up
       row runs on the new feed first.
     - Present: the row ``vco_startup`` at every corner and both temperature ends.
   * - 39
     - The jitter estimate weighted the pump's whole non-flicker on-state noise by the duty, while the bias noise
       that the reservoirs and the op-amp filter below the reference frequency repeats from pulse to pulse and
       scales with the duty squared. The pump's share read 7.8 ps, more than twice what a split spectrum gives.
     - medium
     - The pump's on-state spectrum is split at its floor well above the reference. The floor scales with the
       duty and the excess at low offsets with the duty squared.
     - Present: the jitter bench, which prints both parts, and a pytest on a spectrum with a known split.
   * - 40
     - The CPU unit came from reference runs that were not reproduced, and a reference run alone does not cancel
       the machine. The same commit read 322 units on one machine and 249 on another.
     - medium
     - The reference runs as one copy on every core at once at the start and the end of CI, and the unit is the
       median of the faster batch. The budget is 165 units of that unit.
     - Present: the loaded reference batches of ``.ci/run`` and its figure in units, recorded in the README.
   * - 41
     - In a fractional mode a MASH 1-1-1 moves the divider edge by about ±2 VCO periods, wider than the lock
       window, so ``pherr`` flags often and the controller would never lock or would lose lock again and again.
     - high
     - In the fractional mode lock is judged by the ``div`` count and by the phase error left once the
       modulator's own phase is removed.
     - With its part: controller cases at fractions 0.25 and 0.5. The fractional mode is not scheduled.
   * - 42
     - A tenth of the pump's current for a narrow fractional loop can't come from the trim, a tenfold lower bias
       puts the sources in weak inversion, and the off-current budget then costs more phase error than the lock
       window holds.
     - high
     - The low current comes from separate small sources at the same gm/I, and the off-current budget scales
       with Icp.
     - With its part: the pump bench's off currents and pulse charge at that setting. The fractional mode is not
       scheduled.
   * - 43
     - Four stages in a row put the twist from stage 4 back to stage 1 across three stage pitches, and stage 4
       carries three band units against four, so the ring's nodes see unequal loads.
     - low
     - The ring is folded so that every link spans one pitch, stage 4 carries an always-off dummy unit, and each
       node's wire load is estimated from that floorplan.
     - Present: the per-node wire estimates in the oscillator cell. With its part: the drawn oscillator's
       extracted per-node loads.
   * - 44
     - The README and the pending list called six project rows (``vco_top_at_preset``, ``vco_span``,
       ``vco_headroom_high``, ``vco_headroom_low``, ``vco_gain_low``, ``vco_gain_high``) locked rows of the
       specification.
     - low
     - The documents call them the project's rows.
     - Present: the README and ``signoff/pending``.
   * - 45
     - ``make loop-whole`` ran the whole loop at tt to a 21.5 ps lock error and then exited with an error, because
       the loop bench's model and ten-cycle rows printed nothing in the whole run.
     - low
     - The whole run prints the rows it measures, and the target exits 0 when they are met.
     - Run: ``make loop-whole CORNER=tt``, recorded in the loop's notes.
   * - 46
     - Cold, the flag's slave keeper beat its pass gate, so ``pherr`` never cleared and CLOSE never locked.
     - high
     - A clocked NAND keeper on the slave.
     - Present: the row ``pfd_window_clears`` at −40, 27 and 125 °C.
