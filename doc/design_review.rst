Design review
=============

The plan was reviewed before design work by reviewers who were given only the specification and the plan.
They worked concrete cases by hand, and nothing was simulated. Each fault below was fixed in the plan before
any block was designed, and no limit of the specification was changed. The last column names the bench or
run that shows the fault is gone, and says so where that run is not built yet. The figures of the runs named
here are in the datasheet's results, which name the sign-off run they come from. The later sections hold the
reviews of the first lane and of the trained lane, with the repairs that followed them.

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
     - The DCO's two-level step (``prop_big``), measured by the characterisation at every corner. The
       ``model`` bench prints ``phase_pp_ui`` over 10\ :sup:`5` words after LOCKED at every corner, and the
       ``logic`` bench case ``prop_step_at_lock`` checks that ``prop_big`` falls on entry to LOCKED.
   * - R2
     - Frequency loop resolution. Counting the word clock against the reference resolves 667 ppm in 3 µs,
       so CDR_ACQ can start up to 967 ppm off and pull-in takes up to 9.3 µs.
     - costs a limit
     - Reference phase sampler time-stamps each reference edge with the eight ring phases and the divider
       state (31.25 ps), so the frequency loop exits within 100 ppm in 2 µs.
     - The ``model`` bench prints ``fll_residual_ppm`` at every corner at ±300 ppm, and the ``logic``
       bench runs 16 ring start phases against the reference and a case that starts the DCO 1000 ppm off.
       The phase sampler itself is not built, and the model stands in for it with an exact stamp.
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
     - The ``logic`` bench case with the ring stopped after reset ends in FAIL with status 12, and the
       ``model`` bench prints the lowest and highest word clock seen in training. The flow at 1.6 ns is not
       built yet (``signoff/pending``).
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
     - ``lane`` bench prints the crossing phase at the first and last compared symbol. They differ by
       0.065 UI at tt, over the 0.05 UI asked, which is open. ``make lane-shifts`` reruns tt with the pattern
       shifted by ±0.1 UI and with the complementary seed, all with zero errors (datasheet).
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
     - ``benches/slicer_aperture.sp`` and ``benches/clock_phases.sp``. ``make -j4 lane-r9`` reruns the
       lane at ss_hot and ss_cold with the data 5 ps early and late; its run on commit afe239c gave 0 errors
       in 270 bits in each of the four lanes, with sub-eyes of 58.8 to 65.8 mV (datasheet, Data moved 5 ps
       at the slow corners). The duty error of 2.5 to 6.3 ps stays open (``clock_phase_balance``).

Second review of the plan
-------------------------

Two more cases were found by reading the plan. Their rules are written into the description of the logic,
the model and the phase sampler in the datasheet.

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
     - The logic runs WAIT and CDR_REACQ before LOCKED. Every lock case of the ``logic`` bench checks that
       the logic's own PRBS checker is error-free from ``locked`` on, and the ``model`` bench takes
       ``lock_time_us`` by the new definition. The model does not hold the line level stored on the coupling
       capacitors, so the drift itself is not simulated (datasheet, link model).
   * - D2
     - A reference edge 40 ps after the ring edge that ends a word cycle reads ring phase 1 while the
       dividers still read 7, so the stamp is 250 ps early, or 1.75 ns late (4400 ppm over 400 ns) when the
       word count has already advanced. The frequency loop can exit on it and CDR_ACQ then times out. A
       model with ideal dividers never shows it.
     - costs a limit
     - Sample the divider state and word count twice, half a cycle apart, and let the ring phases select the
       settled copy. The model holds the divider and clock-tree delays.
     - Open. The ``logic`` bench runs 16 ring start phases against the reference, one every sixteenth of a
       word and the even ones 8 ps from a ring edge, but the model's stamp is exact and has no divider
       delays, so the fault cannot appear there. It needs the phase sampler in transistors (``signoff/pending``).

Review of the changed plan
--------------------------

The fixes D1 and D2, and three choices made while the blocks were designed, changed the plan: the bias
currents are sourced from PMOS mirrors into each block (C3), the calibration switches sit once per tap pair in
the ladder (C4), and the dividers and deserialiser flops take a reset released after the ring runs (C5). The
changed plan was reviewed in the same way by a reviewer who was given only the specification and the changed
plan. Nothing was simulated in the review, and some of its figures rest on estimated path delays and switch
resistances, which the covering tests confirm or refute.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - Training time. The state time-outs sum to 7.0 µs. A 0.1 µs wait and a second CDR_ACQ with its full
       2 µs time-out make 9.1 µs, which leaves 0.9 µs for reset release, ring start and checker sync. The
       rerun needs only about 35 words (69 ns) to pull in 1 UI at a 1000 ppm step against 100 ppm of error.
     - costs a limit
     - The rerun of CDR_ACQ has its own 0.25 µs time-out and leaves early on lock detect, so the time-outs
       sum to 7.35 µs.
     - The ``model`` bench trains at +300 and −300 ppm. The ``logic`` bench holds every state that has a
       time-out to it from the model's environment and checks its fail code (cases ``fll_timeout``,
       ``offset_timeout``, ``cdr_timeout``, ``gain_timeout``, ``recal_timeout``, ``reacq_timeout`` and
       ``touch_timeout``). BAND cannot reach its time-out from any environment, because the search counts the
       same reference ticks and ends within 49 of its 62, so ``band_short`` checks its other exit.
   * - V2
     - ``lock_time_us`` taken at the start of the last error-free run can pass a sequence that ended in FAIL
       (clean data at 7.2 µs, lock detect never fires), and one noise error late in a run moves it past the
       limit although the loop locked.
     - costs a limit
     - Report the later of ``locked`` and the start of the last error-free run, from a noiseless model run,
       with ``locked`` high and ``fail`` low to the end. The error rate is reported apart as an estimate. A
       run with no such stretch fails.
     - The ``logic`` bench case ``lock_detect_stuck_off`` must not report a lock time, and
       ``build/bin/test_model`` checks the lock-time code with the two events in both orders and with
       truncated runs.
   * - V3
     - A second copy of the divider state taken half a cycle later only helps if every carry falls in a
       74 ps window at every corner. A 120 ps typical word-count path spreads from 77 to 212 ps across
       corners, so both copies can be caught mid-carry, and one 2 ns error in a 312.5 ns window is 6400 ppm.
     - blocks the lane
     - Latch the dividers on a reference pulse retimed onto the ring, take the second copy on ring phase 4,
       count words from that pulse or Gray-code every sampled count, and widen ``ref_phase`` to hold both
       copies.
     - Open, because the phase sampler is not built: a transistor bench of sampler, dividers and counter at
       ss_hot and ff_cold that steps the reference edge in 1 ps steps through ±70 ps of every carry.
   * - V4
     - If the tap current is a mirror of the fixed 20 µA ``iref``, Δ carries the whole ±15% resistor
       spread (42.5 mV at ss_cold, 57.5 mV at ss_hot, where the outer level exceeds the ±150 mV at which
       compression was budgeted).
     - costs a limit
     - The host's ``iref`` is specified as a bandgap voltage over a resistor of the tap type, so it scales as
       1/rscale and Δ = I·R holds. Every bench feeds 20 µA/rscale.
     - ``benches/ladder_taps.sp`` prints Δ at each corner (see the datasheet). The offset bench (not built)
       adds mismatch.
   * - V5
     - The hi, lo and monitor lines pass through a calibration switch loaded by four slicers and the mid
       and edge lines do not, so the outer thresholds sample later by the switch resistance times about
       6.65 fF (6.25 ps at 940 Ω). The width measured at the slicer inputs does not see it.
     - costs a limit
     - Matched always-on gates in the mid lines were built and measured, and not taken. The ladder bench
       measured only 0.85 to 0.88 ps of tap-to-slicer skew without them at tt, because a slicer input is
       about 0.2 fF, while the gates cost every pair 0.63 to 0.69 dB at 12 GHz and put the monitor pair at
       −3.39 dB (design notes, "Matched gates in the mid tap lines, not taken").
     - ``benches/ladder_taps.sp`` prints every pair's tap-to-slicer delay, its delay from the VGA output and
       its DC gain at the corner: a spread of 0.878 ps at tt, with −2.16, −1.78, −1.49 and −2.72 dB at
       12 GHz on the hi, mid, lo and monitor pairs.
   * - V6
     - The release of ``dco_en`` and the divider reset cannot come from logic that runs on ``clk_word``,
       which the held dividers no longer produce.
     - blocks the lane
     - ``dco_en`` and the divider reset are driven from the reference domain. The release is retimed onto
       the ring clock, and every logic flop has an asynchronous reset. In the lane deck the bench drives
       both, as the logic will.
     - ``make logic-reset`` (Icarus) resets the logic with ``clk_word`` absent until ``div_rst`` falls and
       finds no unknown output. ``dco_en`` and ``div_rst`` come from the logic's reference domain. The lane
       bench drives both from the deck, as the logic does, and two flip-flops in ``clk_div`` retime the release
       of ``div_rst`` onto ``clk0`` (T5 below).
   * - V7
     - A reset gate in every 4 GHz retimer loop slows clock-to-output at ss_hot against the 40 ps budget.
       Only loops with no data input (the dividers) can hold a stuck point.
     - minor
     - Only the dividers are reset. The retimer and 1:2 flops have no reset and are flushed by data within
       two cycles after the ring runs.
     - ``benches/retimer_margin.sp`` at ss_hot with slow decisions: at least 70.5 ps of setup and 78.1 ps of
       hold in every rank.

The review found the 100 ns wait of D1 sound: at ss_hot the coupling time constant is 26.5 ns, and a stored
±200 mV symbol leaves 4.6 mV at the input after 100 ns. It found no compliance fault in the bias mirrors at
0.665 V, and that case is rechecked by ``benches/frontend_op.sp``.

Review of the first lane
------------------------

The first transistor lane was read as netlists and runs, and two findings were checked with short
simulations. Each repair below was made in the logic and model work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Eye figures at the best delay. At ss_hot the lane printed a 37.5 mV, 0.52 UI sub-eye while 20 of 286
       bits were wrong, because each eye was taken where it opens most, not where the slicers sample.
     - costs a limit
     - Each sub-eye is taken at the slicers' own sampling instants (clock crossing plus the aperture offset
       from the characterisation), about their own thresholds (``slicer_eye``).
     - The ``lane`` bench prints ``threshold_margin_mv`` and ``wrong_decisions``, and the model's eye for
       ``model_height_error_pct`` uses the same instants. ``build/bin/test_meas`` holds the tests of
       ``slicer_eye``.
   * - L2
     - Fine-code carry kick. At tt, band 8, stepping ``fine`` from 511 to 512 moved the ``clk0`` edges 4.9 ps
       for good, 16 times one LSB, because an off segment's drain floated to ``vdd`` and its charge was
       dumped into ``nsum`` when it turned on. The proportional step did the same in one direction.
     - costs a limit
     - Every off segment is steered to a node held near ``nsum``, and the keeper to ``vdd`` is gone.
     - The ``ring`` bench prints ``carry_phase_step_ps`` against a held run, and the characterisation
       gives the model its ``ring_carry_phase_step_ps`` at every corner.
   * - L3
     - ``bias_gen`` at ss_cold. With real loads it delivered 10.9% too little to the tap ladder and 7.5 to 8%
       too little to the CTLE, VGA and DCO, because neither mirror had matched drain voltages. Every block
       bench fed an ideal bias and hid it.
     - costs a limit
     - Both mirrors cascoded with fixed drain voltages. Every block bench and the characterisation are fed
       through ``bias_gen``.
     - ``benches/bias.py`` prints each output's error at a corner. Sign-off holds no row on it, so it
       runs outside sign-off; the datasheet gives its figures at the four corners.
   * - L4
     - Lane cost. 7 CPU s a bit and a 56-run ring search per corner, with benches starting their own pools
       beside sign-off's, left no room in CI for the model, offset, logic and flow benches.
     - blocks CI
     - Trapezoidal steps of at most 2 ps, the second pass started from the first pass's operating point,
       looser Newton tolerances, codes from the model instead of a search, one simulation at a time inside
       every bench, and cheaper ring and characterisation benches.
     - The ``lane`` bench prints ``cpu_s_per_bit`` at every corner and ``.ci/run`` prints its own time:
       55 minutes on commit 4d76fdb, with 3.6 to 4.3 CPU s a bit. The lane still costs more than 2 CPU s a
       bit (``signoff/pending``, design notes).

Review of the trained lane
--------------------------

The trained lane was read as netlists, waveforms and model runs: the tt lane and model of a clean-clone
sign-off run on commit 4d76fdb, and model runs on the committed tt parameter set. Rows P1 to P4 come from a
review of the plan change that answers T1. That reviewer was given only the specification and the changed
plan and worked the cases by hand and with a rough pulse model of its own. The repairs were made in the logic,
the model, the characterisation, the circuits and the lane bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - Lock point against the eye. Trained at 0 ppm on the tt set, the model's sub-eye at the loop's own
       instants was 34.5 mV against about 60 mV at the best fixed delay 15 ps earlier, because the first
       post-cursor there was −7.7 mV against a 52 mV cursor (peaking 5, gain 7). At ss_hot the outer
       threshold sat 2.6 mV inside its eye, and the jitter tolerance estimate was 0 at ss_hot and ss_cold.
     - costs margin
     - GAIN_CAL adapts the CTLE peaking at the loop's own instant, with the monitor slicers as error slicers
       (P1 to P3). The model holds the chain's pulse at every peaking code. Most of the remaining gap came
       from the uneven clock phases, so every phase now drives equal local buffers in the retimer and the
       divider (design notes, Clock phases with the retimer and divider on the phases).
     - The ``model`` bench prints ``h1_pct``, ``sub_eye_height_mv``, ``best_delay_height_mv`` and
       ``jtol_20mhz_uipp`` at every corner. On commit 6140ab5 (model, outside sign-off) the sub-eye at the
       loop's instants lies 12.2% under the best fixed delay's at tt, 10.4% at ss_hot, 0.7% at ss_cold and
       0.7% at ff_cold.
   * - T2
     - Lane phase chosen by the bench. The second pass put the (2,2) tap crossings on the mid-rail crossing of
       ``clk1``, while a loop balances the votes of all four edge slicers at their own instants.
     - costs a limit
     - The first pass sweeps alternating ±3 symbols past the edge clocks and reads the transistor edge
       slicers' decisions, counted as the phase detector counts them, and finds their balance instant. The
       second pass is placed there. On the unbalanced clocks the ss_hot lane then missed ``model_agreement``
       (21.58% against 20%). On the balanced clocks the four lanes read 11.3 to 14.9%, and 7.7 to 19.8% with
       doubled wires (sign-off run on commit b7d52e2).
     - The ``lane`` bench prints ``lock_instant_ps`` with its resolution, ``edge_vote_balance`` over the
       compared window, ``data_phase0_ps`` beside the model's and ``lock_phase_error_ps``. Its tests place a
       boundary between known votes and catch swapped or one-sided votes.
   * - T3
     - Model clock phases. The characterisation put ``clk1`` to ``clk7`` 3.2 to 13.0 ps early against
       ``clk0`` at tt, while the lane's first pass put them between −7.0 and +2.6 ps, because the clock
       buffers drove static gate loads.
     - costs a limit
     - The clock phases come from a deck of the lane's own ring, buffers, slicers, retimer, dividers and 1:2
       stages, switching on data (``clocks_lane``). It costs 224 to 375 CPU s a corner (characterisation runs on
       commit 8d6151a, outside sign-off). With the retimer
       and divider behind equal local buffers the phases lie within 0.16 ps of their place at every corner.
     - The ``lane`` bench prints ``clock_phase_model_error_ps``, the largest difference between its first
       pass and the parameter file.
   * - T4
     - Deserialiser latency typed in as 16 ring periods.
     - costs a limit
     - ``clocks_lane`` carries each slicer decision to ``dout`` and gives the latency at the corner (498 ps at
       tt, 2 ring cycles in the model).
     - The parameter file names the deck, and ``tests/char/test_characterise.py`` checks the estimator on a
       synthetic deck with a known latency.
   * - T5
     - Divider reset placed by the bench 20 ps after a ``clk0`` edge.
     - blocks the lane (no real start)
     - Two static flip-flops on ``clk0`` in ``clk_div`` release the dividers' reset. Assertion stays
       asynchronous, so the dividers also clear while the ring is stopped.
     - The lane releases ``div_rst`` at a fixed 0.8 ns through 100 Ω with a 20 ps edge. ``benches/div_reset.sp``
       sweeps the release across a ``clk0`` period, near the first flop's decision point included, and
       checks that every start lies within one period.
   * - T6
     - Ring top at ss_hot. The top band reached 4.501 GHz at ss_hot and 4.358 GHz with doubled wire loads.
     - costs margin
     - Every band carries about 20% more ring current (band mirror 30 to 36 fins, with the band2 ratio kept).
     - The ``ring`` bench at every corner with single and doubled wire loads (``wire2_ring_high``).
   * - T7
     - Rows V1 (every state held to its time-out) and V5 (matched dummy switches in the mid tap lines) were
       never built.
     - costs margin
     - V1 built in the ``logic`` bench. V5 built, measured and not taken, because the skew it removes is
       under 0.9 ps and the gates cost 0.65 dB at 12 GHz (row V5 above).
     - ``logic`` bench cases ``*_timeout``. ``benches/ladder_taps.sp`` prints every pair's delay.
   * - P1
     - Gain loop on decided +3 samples only. 6 to 9.5 dB high, true ±1 symbols are decided ±3 and the count
       balances with every ±1 wrong, and 4.5 dB low nothing moves.
     - blocks the lane from a far start
     - The gain loop drives the fraction of all symbols above +3Δ to one eighth, which rises with gain from
       any start, with coarse 4-word windows outside 3/32 to 5/32.
     - ``logic`` bench cases ``gain_start_0`` and ``gain_start_31`` (GAIN_SET and a restart) must lock at the
       gain of the reset start within one code.
   * - P2
     - Peaking dead band. A dead band that holds h1 within 5% at tt lets the slow corner stop at 15%, and one
       that serves the slow corner limit-cycles at tt.
     - costs a limit
     - Step with the sign of the sum until it reverses, keep the code of the smaller sum, freeze. The dead band
       (2√N) is a noise guard only.
     - The ``model`` bench prints ``h1_pct`` at every corner. ``logic`` bench case ``peak_pinned`` locks with
       STATUS bit 13 set.
   * - P3
     - LOCKED not at the trained gain, because the second offset pass retrims the monitor and a last peaking
       step leaves a cursor change untaken.
     - costs margin
     - GAIN_CAL ends on two gain windows and lets the gain settle between peaking steps, and GAIN_TOUCH moves
       the gain by at most two codes after CDR_REACQ.
     - The ``model`` bench prints ``monitor_fraction`` in LOCKED at every corner.
   * - P4
     - Lane at the model's phase. Any model error in the delay from clock pin to sampling instant moves the
       lane's sample by the same amount.
     - costs a limit
     - The lock point is found from the lane's own edge decisions, the second pass is placed there, and the
       model's phase is printed beside it (T2).
     - As T2.

Review of the peaking tie rule and the clock distribution
----------------------------------------------------------

The peaking tie rule and the local clock buffers were reviewed after they were built. The reviewer was given
only the specification, the plan and a description of the two changes, and worked the cases by hand and with a
Gaussian model of the votes of its own. The figures in the last column name the run that covers each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - Uneven straddle. With h1 at +3.6% of the cursor on the lower code and −6.0% on the higher, the expected
       sums (+83 and −113 of 128 at 6 mV of noise) differ by less than 2√(N₁ + N₂), so the tie keeps the
       code outside the ±5% of the h1 budget.
     - costs margin
     - Not taken. With the votes' own variance, N − s²/N, in place of N, the tt straddle of the logic bench
       (−100 of 128 against +77 of 131) lies at the edge of the band (23 against 23.3 counts), which would
       bring the coin toss back at tt. A second, longer measurement of both codes would serve, at about
       0.26 µs of training. On the current sets the straddles are even.
     - ``model.h1_pct`` at every corner: −4.70% at tt, −3.30% at ss_hot, +2.56% at ss_cold and +0.37% at
       ff_cold (``benches/model.py --dev-params`` on commit 6140ab5, model).
   * - C2
     - The coin toss moves to the edge of the tie band, at a lower-code h1 near +3.5%.
     - costs margin
     - Not taken, as C1.
     - 30 seeds with the characterised noise at every corner ended on one code each (tt and ss_hot code 3,
       ss_cold code 2, ff_cold code 3; ``baize_model train --seed 1..30 --noise-mv`` on commit 6140ab5, model).
       Doubled wire loads were not run.
   * - C3
     - A tie taken on the way down steps back one code after the gain was balanced on the lower code, which
       needs 2 to 3 gain codes.
     - costs margin
     - GAIN_CAL already ends on two gain windows, and the touch-up moves the gain by up to two codes more.
     - ``model.monitor_fraction`` in LOCKED reads 0.173 at tt, up from 0.092 before the tie rule, against one
       eighth (``gain_step`` in ``signoff/pending``). The tt lane on the new codes gives the margin (design
       notes).
   * - C4
     - Each peaking sum is taken 1 to 2 gain codes from balance, which shrinks it into the dead band.
     - costs margin
     - Between peaking windows the gain runs until it balances or reverses, for up to four windows, as built
       before this change.
     - The same noisy runs as C2, which reverse at every corner (no quiet stop at tt, trace of the logic bench
       in the design notes).
   * - C5
     - The deserialiser latency at ss_hot (537.4 ps) passes the model's rounding point, so the model counts
       3 ring cycles where it counted 2. A capture that close to a ring edge would break the 40 ps rule.
     - costs margin
     - None needed in the circuit. The count is the model's rounding, and the lane's captures keep their
       margins. The model's loop latency stays a whole number of cycles (design notes, Model latency close
       to a whole cycle at ss_hot).
     - Retimer bench over 400 transfers: smallest setup 74.2 ps and hold 74.2 ps at tt, 66.6 and 79.1 ps at
       ss_hot, 72.8 and 75.5 ps at ff_cold with doubled wires (``benches/run_deck.sh
       benches/retimer_margin.sp C`` on commit 839bd22, schematic). The lanes at four corners gave 0 errors.
   * - C6
     - The local retimer clocks of a 1-flop and a 24-flop phase differ by a gate delay or more, which takes
       setup from cross-phase transfers.
     - costs margin
     - None needed. The retimer bench takes the capture edge at the flops' own clock, so the skew is in its
       figures.
     - As C5.
   * - C7
     - The balance inverters toggle at 4 GHz and load the ring phases.
     - cosmetic
     - The balance load went down from 66 to 20 fin pairs. The idle divider inverters add 2 fins a phase.
     - ``lane.energy_pj_per_bit`` at tt (0.176 pJ, lane on commit 8d6151a) and the ``ring`` bench's
       ``wire2_ring_high`` row in the sign-off run.

Review of the adapted lane
--------------------------

The lane with its peaking adapted at the loop's own lock point was read as netlists, logs and model runs: a
clean-clone sign-off run and model runs on the committed tt parameter set with register writes through the
logic's own port. Rows U3 and U4 use channels built from the tt pulse p(t) as (1 − a)·p(t) + a·p(t − 62.5 ps),
which keeps the DC gain and sets the loss at 8 GHz to 4 or 8 dB.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U1
     - GAIN_CAL past its time-out from a documented start. With PEAK = 7 and GAIN_SET = 31 written and
       training restarted, GAIN_CAL ended in FAIL with status 7 after 2.0 µs at tt (+300 ppm, 5.03 mV of
       noise, seeds 2 and 3). The first gain stage had no cap and a coarse pass no exit at a change of
       direction, so no finite bound existed.
     - blocks the lane from a register start
     - GAIN_CAL is bounded by construction. A coarse pass of at most two 4-word windows runs after each
       peaking step, coarse steps take two codes below 1/32 and from 1/4 on, a coarse pass ends at its first
       change of direction, at most three gain windows precede each peaking window, and a reversal back to
       the previous peaking code restores that code's gain. A window with more than 3/16 of all symbols
       decided +3 after ±3 counts as too high, which ends a false balance of the compressed chain at high
       peaking (found at ss_hot from the same start). The worst path is 1540 words (3.08 µs at −300 ppm),
       the GAIN_CAL time-out is 196 ticks, and the time-outs add up to 9.71 µs.
     - ``logic`` bench cases ``peak_7_gain_31`` and ``peak_0_gain_31`` (each prints its time in GAIN_CAL),
       ``gain_timeout`` from the same start with a threefold reference, and ``monitor_balanced``. The
       reviewer's runs lock after 1.86 and 1.83 µs in GAIN_CAL, and a scan of all 256 starts of GAIN_SET and
       PEAK at ±300 ppm (1024 runs a set) locks every run without error on the tt, ss_hot and ss_cold sets
       and the tt and ff_cold sets with doubled wires, with at most 899 words in GAIN_CAL (``baize_model
       train --write``, commit 5858cfa, model, design notes).
   * - U2
     - Manual gain and peaking left their loops running. With GAIN_SET = 9 and CONTROL = 0x11 training ended
       in FAIL with status 8 after 0.22 µs, and with PEAK = 3 and CONTROL = 0x401 TRAINED reported peaking
       code 0, which was never applied.
     - blocks the lane in a documented mode
     - ``gain_cal`` takes CONTROL bits 4 and 10. Under manual gain every gain window counts as balanced and
       the gain is held at GAIN_SET. Under manual peaking every peaking window ends quiet, the code is held at
       PEAK and the end bit stays clear. Under manual gain alone the peaking loop still judges its codes at
       the fixed gain, so the datasheet advises setting both bits (``manual_gain_peaking`` in
       ``signoff/pending``).
     - ``logic`` bench cases ``gain_manual`` (locks, TRAINED gain 9) and ``peak_manual`` (locks, TRAINED
       peaking 3, bit 12 clear), commit 5858cfa, model.
   * - U3
     - Peaking step too coarse on a 4 dB channel. Held at each code, h1 reads +5.29% of the cursor at code 1
       and −6.28% at code 2, and training ends on code 2 in 13 of 16 runs with the sub-eye at the loop's
       instants 16.5% under the best fixed delay's.
     - costs margin off the specification's channel
     - A finer peaking step at the low end of the range, once the specification stands.
     - Not built. ``review_u3`` in ``signoff/pending``.
   * - U4
     - Tie rule on an uneven straddle. On an 8 dB channel h1 is +0.70% at code 4 and −3.96% at code 5, and the
       tie kept code 5 in 4 of 48 trainings, giving away 13.6 mV.
     - costs margin
     - On a tie, both codes measured again with longer windows, inside the time bound of U1, once the
       specification stands.
     - Not built. ``review_u4`` in ``signoff/pending``.
   * - U5
     - Benches shared results and kept deck runs. The model and lane benches of a corner took one
       characterisation from a folder outside their own, a bench that waited on it ran another bench's
       doubled-wire characterisation meanwhile, and every characterisation deck run was kept by a hash of its
       inputs and taken back by later benches and by the planted faults' runs.
     - blocks CI (project rule)
     - Every bench characterises in its own run folder and keeps nothing for a later run. The time went back
       into cheaper decks: the clock phases and the deserialiser latency from two smaller decks, ring decks
       started at their step limit and walked down from 125 °C at the cold corners, rows ordered longest
       bench first, and the doubled-wire lock time read from the lane bench at the slow corners, so the
       model bench runs at single wire loads only.
     - Clean-clone ``.ci/run`` on commit 18e9a14: 34 min 24 s and 11,052 CPU s on eight cores, SIGNOFF OPEN,
       three planted faults caught. ``char_cpu_s`` reads 209 to 250 CPU s at tt, ss_hot and ss_cold and 282
       to 317 at ff_cold (``char_cpu`` and ``ci_cpu`` in ``signoff/pending``).
   * - U6
     - Model one-sided. At the lane's own instants the model's sub-eye was larger than the lane's at all
       eight lanes of a sign-off run, by 8.0 to 18.7%, never smaller. Read from the lane's waveform, the
       ladder's pair differences shrink just after each clock edge and follow the symbol being sampled.
     - costs a limit (model agreement) and the margin of every model estimate
     - Two kickback decks in the characterisation give each tap pair its gain at the slicers' instants
       (0.92 to 0.96, the slicers' kickback onto their taps) and its own share of the previous symbol, the
       level sweep gives the chain's even order, and the model takes every decision and sub-eye on its own
       pair. Three attempts are recorded in the design notes. The dynamic compression of large transitions is
       not modelled yet.
     - The lane prints ``model_height_bias_pct``: −0.62% at tt, +3.54% at ss_hot, −2.93% at ss_cold, +2.61%
       at ff_cold, +9.47% and +1.19% at ss_hot and ss_cold with doubled wires (clean-clone sign-off run on
       commit 18e9a14, model against schematic).
   * - U7
     - Lane placement leans early. The second pass is placed at the balance point of the edge votes on
       alternating ±3 symbols, and in the compared PRBS window the votes lean early at most lanes, so a loop
       on the lane's own slicers would sit about 2 ps later than the lane is judged.
     - cosmetic for the rows
     - None needed before the specification stands. The datasheet states the bias with each lane's vote
       balance.
     - ``lane.edge_vote_balance`` +0.03 to +0.52 at five lanes and −0.33 at tt, and ``lane.lock_phase_error_ps``
       −1.67 to −2.53 ps (clean-clone sign-off run on commit 18e9a14, schematic).

Review of the offset calibration and phase-sampler plan
-------------------------------------------------------

The plan for the offset bench and the reference phase sampler was reviewed against the built circuits before
either was designed. O1 to O3 and the offset half of O5 were built with the offset bench. O4 and the sampler
half of O5 belong to the reference phase sampler, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - O1
     - Calibration mode left the data on the slicers. The 500 Ω short across the CTLE inputs sat behind the
       1 pF coupling capacitors, so with the far end sending the (2,2) taps still carried 0.69 of the signal
       at 1 GHz and 0.87 at 4 GHz at tt, and the trim search trimmed on data. The model put 0 V on the
       slicers in calibration mode, so no bench could see it.
     - blocks the lane on silicon
     - Series PMOS gates (48 fins) between the coupling capacitors and the CTLE pair open in calibration
       mode, and hold gates (32 fins) tie the pair's gates to ``vcm``. The short is gone. Closed, the gates
       move the front end's gain by −0.02 to −0.04 dB at 100 MHz and −0.05 to +0.07 dB at 8 GHz. The model
       passes the data through the characterised calibration-mode filter (``chain_cal_fir``) in place of 0 V.
     - ``model.cal_residual_mv`` and ``lane.cal_residual_mv`` at every corner and wire scale (0.034, 0.134, 0.00001 and 0.0002 mV at tt, ss_hot, ss_cold and ff_cold, clean-clone sign-off run on commit e219d4a, schematic), the
       ``logic`` bench cases ``cal_input_zero`` and ``cal_data_on`` (trims within one code), and the isolation
       of 80 dB at ss_hot and over 120 dB elsewhere from 1 to 8 GHz (small-signal calibration deck, design
       notes).
   * - O2
     - Δ followed the bias mirrors. ``bias_gen`` copied ``iref`` through 4-fin PMOS mirrors, so Δ spread
       with σ 15 to 28% over 40 seeds, and on a few dies in a hundred 3Δ lay above the chain's range or
       under 100 mV.
     - costs a limit on part of the dies
     - Every ``bias_gen`` mirror device sits on a 0.1 V source resistor, with 128-fin NMOS and 64-fin PMOS
       mirrors, and the ladder's reference and sinks run at 0.25 µA a fin, with every sink and monitor unit on its own cascode.
     - ``offset.delta_sigma_pct`` at every corner (4.66, 4.10, 4.77 and 4.98% over the bench's 30 seeds, clean-clone sign-off run on commit e219d4a, schematic; 2.67 to 3.36% with mismatch on ``bias_gen`` and the ladder alone) and ``make bias-mismatch`` (40 seeds). σ(Δ) ≤ 3% is not met (``delta_spread`` in ``signoff/pending``, with three attempts in the design notes).
   * - O3
     - The trim range covered 3.1 to 3.45σ of the whole untrimmed offset (21.8 to 27.0 mV σ from the slicer
       and the chain, ladder and bias at its taps), so 1 to 3% of dies saturated a trim.
     - costs margin (yield)
     - The trim gained a seventh bit with a 4-fin trim pair, so its LSB stays at 2.2 to 2.5 mV and its range
       reaches ±130 to ±150 mV. Smaller offsets could not reach 4σ, because at ff_cold the chain's part alone
       is 19.8 mV σ. The logic, registers, lane netlist and model follow the seventh bit.
     - ``offset.trim_range_sigma_ratio`` at every corner (5.86, 6.62, 5.74 and 4.95 at tt, ss_hot, ss_cold and ff_cold, 6.80 and 5.85 at ss_hot and ss_cold with doubled wires, clean-clone sign-off run on commit e219d4a, schematic) and ``offset.trimmed_max_mv`` (7.38, 8.86, 7.01 and 6.87 mV, 8.11 and 6.60 mV with doubled wires, against 10 mV, with no trim saturated).
   * - O4
     - Phase sampler copies at the ends of the divider ripple, so about one stamp in eight at ss_hot would be
       a whole word off and the frequency loop would exit about 1,500 ppm off.
     - blocks the lane at ss_hot
     - Resample the divider and word-count state into one register on a ring phase clear of the ripple and
       choose between the copies by the fine code.
     - Not built (``ref_phase_sampler`` and ``review_o4`` in ``signoff/pending``).
   * - O5
     - Neither new bench fitted its CPU budget as planned (about 1,200 CPU s for 30 seeds of transient
       offset decks).
     - blocks CI
     - The offset bench takes two operating points of the whole chain and ladder a seed and short slicer
       decks for each threshold and for the logic's search, which a replay of ``rtl/offset_cal.sv`` in
       Icarus checks decision by decision.
     - ``offset.cpu_s`` at every corner and wire scale (181.8 to 230.4 CPU s, clean-clone sign-off run on commit e219d4a, schematic), and the CPU time of ``.ci/run``.

Review of the ring tracking range
---------------------------------

The widening of the fine DAC to 13 bits on a 5888 LSB base, with the band search at fine 3584, was reviewed
before it was built. The reviewer was given the specification and the change alone and worked its cases by
hand and with short calculations. Nothing was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - A ±25% ramp at 500 ppm/µs outruns the integral, which moves 366 to 1221 ppm/µs, and −25% needs
       more range than the top of a band at alpha 0.66.
     - costs a limit (the logic bench row)
     - The drift cases ramp by ±20% at 250 ppm/µs. The datasheet states the slew and that a faster
       supply step is not tracked.
     - Logic bench cases ``dco_drift_plus20pct`` and ``dco_drift_minus20pct``.
   * - D2
     - A fixed count of LSB makes the proportional steps shrink in ppm as the code rises, the small step
       94 to 312 ppm over the range at ss_hot.
     - costs margin
     - Not fixed. The big step grew to 9 LSB for CDR_REACQ (design notes).
     - ``ring.prop_big_ppm`` and ``prop_small_ppm`` at the operating code (``make ring-steps``), ``ring_prop_step``
       in ``signoff/pending``.
   * - D3
     - Binary upper bits give a carry DNL of about 0.5·√N LSB under mismatch, 45 LSB at 4095/4096.
     - costs margin on part of the dies
     - Not fixed. The ring has no mismatch bench.
     - ``ring_fine_dnl`` in ``signoff/pending``.
   * - D4
     - ``nrep`` was not resized and the ``pfine`` pole falls 7.5 times, so the large carries kick.
     - costs margin
     - ``nrep`` at 96 fins, matched near fine 3100, and the fine reference at 20 µA into 512 fins. The kick
       of the 4095 carry is characterised and applied in the model.
     - ``ring.carry_phase_step_ps`` over the 511 and 4095 carries (``make ring-steps``), and
       ``ring_carry_phase_step_ps`` in every characterisation of sign-off.
   * - D5
     - The frequency loop's 24-bit code sum wraps for every code from 1024 up.
     - blocks the lane
     - The sum has 27 bits and the loop's step and limit 21-bit codes.
     - Every logic bench case trains through it.
   * - D6
     - Training only at the corner's own point never moves a fast die from the slowest to the fastest point.
     - costs margin
     - ``ring_drift`` also trains at the slowest and fastest points of the grid and moves each to the other.
     - ``ring_drift.misses`` (row ``drift_reach``) at every corner.
   * - D7
     - The CPU budget leaves the 30-minute aim only at tight packing on eight cores.
     - costs margin
     - None beyond keeping the benches one simulation at a time.
     - ``.ci/run`` prints its wall and CPU time.

Review of the ring base and band search code
--------------------------------------------

The base current of 4608 LSB and the band search at fine 3200 were reviewed after the ring and drift
benches had run on them, because the change came from a failing crossed corner. The reviewer was given the
specification and the change alone and worked its cases by hand and with short calculations. Nothing was
simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - A fast die trained at −40 °C and 0.665 V with its band 7% above 4 GHz at fine 3200 and moved to
       125 °C and 0.735 V runs 4.11 GHz at fine 0, taking a power of 0.7 and the 1.39:1 drift at fine 0
       of the old base.
     - blocks the lane (claimed)
     - None. The drift bench trains at that point and moves it there on the transistor ring, and with the
       band placed a whole step high it keeps 5.20% at ff_cold and 3.98% at FF, −40 °C with R and C
       high. The ring's power at the low codes is nearer 0.75.
     - ``ring_drift.placed_margin_min_pct`` (row ``drift_reach_placed``) at every corner, and
       ``make crossed-corners``.
   * - E2
     - Under mismatch the binary carries at 2048, 3072 and 4096, which the landing window and a drift
       cross, can step by about 1 to 1.8% in frequency, and a negative step reverses the loop's slope.
     - costs margin
     - None yet. Unary upper segments are not built, and the ring has no mismatch bench.
     - Listed as ``ring_fine_dnl`` in ``signoff/pending``.
   * - E3
     - After a drift takes the code to the bottom of the band the big step grows to about 1400 to 1700 ppm
       and the small one to about 250 to 310 ppm, and after a cooling move the big step falls to about
       600 ppm.
     - costs margin
     - None yet. The steps are fixed counts of fine LSB.
     - Listed as ``ring_prop_step`` in ``signoff/pending``, and the logic bench's drift cases.
   * - E4
     - One fine LSB is 152 to 174 ppm at fine 0 in every band on the 4608 LSB base, and the kept band
       lands between about 2500 and 3200, not 2600.
     - costs margin
     - The landing window is corrected in the documents. The fine step stays over the plan's budget.
     - Listed as ``ring_fine_step`` in ``signoff/pending``.
   * - E5
     - A reference 60% slow (1.6 GHz) may be reached at a slow corner, and no case covers a reference that
       no band reaches.
     - costs a case
     - None. The logic bench runs on the tt parameters, where band 0 runs 1.92 GHz at fine 0. Band 15
       short of the target ends the search with status 2.
     - Logic bench cases ``fll_timeout`` and ``band_short``.
