Design review
=============

The plan was reviewed before design work by reviewers who were given only the specification and the plan.
They worked concrete cases by hand, and nothing was simulated. Each fault below was fixed in the plan before
any block was designed, and no limit of the specification was changed. The last column names the bench or
run that shows the fault is gone. Several of those runs come only with the logic and the C++ model, which are
not built yet, and say so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Bang-bang dither. A proportional step held for one 2 ns word moves the phase by the step times 32 UI.
       With 5 words of loop latency the limit cycle is 11 steps wide, 0.35 UIpp at 1000 ppm, against a
       0.1 UIpp budget and a 0.3 UI sub-eye.
     - costs a limit
     - Two-level step, about 1000 ppm in CDR_ACQ and at most 250 ppm in LOCKED (0.088 UIpp at 5 words).
       Latency target 3 words. Jitter tolerance becomes slew-limited, about 0.07 UIpp at 20 MHz.
     - Built now: the DCO's two-level step (``prop_big``), measured by the ring bench. Comes with the model
       and logic (not built): sampling phase peak to peak over 10\ :sup:`5` words after LOCKED at tt and
       ss_hot, and a logic bench case that the step changes on entry to LOCKED.
   * - R2
     - Frequency loop resolution. Counting the word clock against the reference resolves 667 ppm in 3 µs,
       so CDR_ACQ can start up to 967 ppm off and pull-in takes up to 9.3 µs.
     - costs a limit
     - Reference phase sampler time-stamps each reference edge with the eight ring phases and the divider
       state (31.25 ps), so the frequency loop exits within 100 ppm in 2 µs.
     - Comes with the model, logic and phase sampler (not built): frequency-loop residual at exit at every
       corner, ±300 ppm, 16 reference start phases, and a logic case that starts the DCO 1000 ppm off.
   * - R3
     - Band plan. The needed span is 2.32 to 7.79 GHz-equivalent at tt. A top of 7.7 GHz gives 4.35 GHz at
       ss_hot, and eight bands give a 233 ppm fine step.
     - costs a limit
     - 16 bands over 2.2 to 8.2 GHz-equivalent with a 10-bit fine DAC (LSB at most 130 ppm).
     - ``ring`` bench at every corner and at ``wire_scale`` 2: coverage ends and the largest fine step.
   * - R4
     - The word clock moves with the band (181 MHz to 1.34 GHz across bands and corners), so reference
       pulses are lost, the logic misses timing and a dead ring stops every time-out.
     - blocks the lane at an extreme corner
     - Band search upward only, logic closed at 1.6 ns, reference divided by two before its synchroniser,
       time-outs in reference edges, and a reference-domain watchdog.
     - Comes with the logic and flow (not built): a logic case with the ring stopped after reset ends in FAIL
       with the no-clock status, and the flow closes at 1.6 ns.
   * - R5
     - Offset calibration at the wrong bias. With the tap current off, slicers are trimmed 100 mV above their
       working common mode, and 16-fin tap sinks leave 6 to 8 mV sigma on the outer thresholds.
     - costs a limit
     - Trim at the operating bias with the CTLE inputs shorted and every slicer switched to the (2,2) pair.
       Tap sinks sized for sigma(epsilon) at most 1.4%. A second offset pass after gain calibration.
     - Built now: the input short in ``ctle`` and the calibration switches in ``tap_ladder``. Comes with the
       ``offset`` bench (not built): 30 seeds, trimmed in calibration mode and measured in operating mode.
   * - R6
     - Lane start and sampling phase. A first symbol stored on the coupling capacitors leaves about 100 mV
       of baseline, a symmetric ring can sit at its metastable point, and the path delay moves the sampling
       phase by ±0.3 UI across corners.
     - blocks the lane
     - Source at 0 V differential until the ring runs, ring started by ``dco_en``, and two passes in the lane
       deck (ring period and crossing phase, then the pattern at four times that frequency).
     - ``lane`` bench prints the crossing phase at the first and last compared symbol. ``make lane-shifts``
       reruns tt with the pattern shifted by ±0.1 UI and with the complementary seed.
   * - R7
     - One retiming rank cannot take 20 slicers, because the sample phases span 218.75 ps and a slicer
       answers in 40 to 110 ps.
     - blocks the lane
     - Ranked retiming with at least 40 ps of setup and hold at every transfer.
     - ``benches/retimer_margin.sp`` with slow (110 ps) and fast (40 ps) decisions, at each corner.
   * - R8
     - ``dout`` launched on the ``clk_1g`` edge that also moves ``clk_word`` leaves about zero margin at the
       logic.
     - blocks the lane
     - Every boundary launches on the edge opposite to its capture, and ``dout`` changes on the falling edge
       of ``clk_1g``.
     - ``lane`` bench prints the ``dout`` setup and hold margins at the logic's capture. Flow slack on the
       ``dout`` paths comes with the flow (not built).
   * - R9
     - At the 0.3 UI floor the sampler needs 24.25 ps of the 18.75 ps, so the row can pass while sampling
       fails.
     - costs a limit
     - Design target 0.40 UI at the slow corners, aperture at most 5 ps, phase spacing and duty error at
       most 1.5 ps each.
     - ``benches/slicer_aperture.sp`` and ``benches/clock_phases.sp``. The rerun of the lane at the slow
       corners with the data 5 ps early and late is not built yet.

Second review of the plan
-------------------------

Two more cases were found by reading the plan. Both concern parts that are not built yet, so their rules are
written into the description of those parts in the datasheet and each case is a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The second OFFSET_CAL shorts the CTLE inputs for 0.5 µs (8000 UI). With the fine code held, half an
       LSB (62 ppm) drifts the phase by 0.5 UI, the coupling capacitors hold the line level of that instant
       for about 100 ns, and LOCKED follows at once with a 250 ppm step that needs 125 ns to recover
       0.5 UI. ``locked`` and ``word_valid`` are asserted over wrong data while a lock time taken at
       ``locked`` still passes.
     - costs a limit
     - After the second OFFSET_CAL, wait 100 ns and rerun CDR_ACQ before LOCKED. ``lock_time_us`` is taken
       at the first word of an error-free run that lasts to the end of the run.
     - Not built yet (logic and model): a logic bench case that checks the PRBS checker is error-free from
       ``locked`` on, and the model's lock time by the new definition.
   * - D2
     - A reference edge 40 ps after the ring edge that ends a word cycle reads ring phase 1 while the
       dividers still read 7, so the stamp is 250 ps early, or 1.75 ns late (4400 ppm over 400 ns) when the
       word count has already advanced. The frequency loop can exit on it and CDR_ACQ then times out. A
       model with ideal dividers never shows it.
     - costs a limit
     - Sample the divider state and word count twice, half a cycle apart, and let the ring phases select the
       settled copy. The model holds the divider and clock-tree delays.
     - Not built yet (phase sampler, logic and model): the logic bench sweeps the reference phase over 16
       positions per ring period, including positions within 50 ps of each carry.
