Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases through it and reported only faults that they could show.
A second reading of the plan later added two cases (12 and 13). Each row gives the failing case, its severity, the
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
     - Present: rows ``vco_top_at_preset`` and ``vco_bottom_at_preset`` on the oscillator bench. With its part:
       controller cases of the search at N = 16 and 28 on ff-cold and ss-hot tuning curves.
   * - 2
     - Keeping a band bit while the count exceeds 64 leaves the lock point 1.6 to 7.7% above target, so a
       one-step VERIFY tolerance rejects good bands and the ramp always runs on the low side of the preset.
     - high
     - A NEAREST step compares the next slower band. VERIFY allows half the largest step plus two counts. Each side
       of the preset must cover drift, half a step and one count (16%). Kvco floor 215 MHz/V, span 48% or more,
       step 6% or less.
     - Present: rows ``vco_headroom_low``, ``vco_headroom_high``, ``vco_span``, ``vco_step``, ``vco_gain_low``
       and ``vco_gain_high``. With its part: the ramp rows at every corner and a controller case with the target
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
     - Present: the output buffer bench (runts at random switching phases). With its part: controller cases that
       ``sel_vco`` is low outside LOCKED.
   * - 5
     - The count is read while the divided-clock counter may still step, so a read on a carry returns anything
       from 0 to 127.
     - medium
     - A done flag returns through two reference flip-flops and the count is held until read. A dead divided
       clock times out to a count of 0.
     - With its part: controller cases with the divided clock at random phase and stopped.
   * - 6
     - A beta multiplier's current goes as 1/(µR²), so at ss and 125 °C Icp·R rises by 1.35 to 1.45 while the
       zero and pole fall, which costs 5 to 10° of phase margin.
     - high
     - The pump's reference current is a voltage across a res_high_po matched to the filter's R, Kvco at the lock
       point is capped at 320 MHz/V, and the linear model uses each corner's measured R, C and Icp.
     - Present: the bias bench prints Icp·R at each corner, and row ``vco_gain_high``. With its part: the
       ``phase_margin`` row.
   * - 7
     - The gate-switched sources carry 0.5 to 1.3 pF of gate, so each edge moves more charge than a weak bias can
       restore within the reset pulse, which opens a dead zone and makes charge per pulse differ from Icp·t.
     - high
     - A low-impedance VBN generator, off levels clamped near threshold, MIM reservoirs on VBP and VBN, a reset
       delay of 2 to 3 ns, and a model that takes charge per pulse.
     - Present: row ``pump_charge_mismatch``. With their parts: the ``ref_spur`` and ``model_agreement`` rows.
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
     - Present: the output buffer bench raises ``pd`` and stops the VCO with it selected. With its part:
       controller cases of leaving LOCKED.
   * - 13
     - A binary capacitor bank makes the period linear in the band code, so the fractional step is largest at the
       fast end (6.2% with no spread at all). A corner spread above about 1.35 breaks the ramp budget at some
       ratios, and a ramp run only at N = 24 would not show it.
     - medium
     - Steps are derived from the linear period and the measured corner spread. Graded weights or wider cover on
       each side of the preset are the remedies. The ramps run at every ratio from 16 to 28.
     - Present: row ``vco_step`` on the oscillator bench. With its part: the ramp rows at every ratio.
