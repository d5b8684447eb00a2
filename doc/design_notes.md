# Design notes

Each design failure met while building the lane is kept here with its symptom, its cause and the fix. Figures
name the run that made them and come from the schematic unless they say otherwise.

## Simulation cost of the lane

Symptom: a first estimate of the lane transient, with 0.5 ps steps, came to about 35 CPU minutes for each
pass. Cause: every BSIM-CMG device costs about 17 µs for each time point (a chain of 301 inverters, 1 ns at
0.5 ps steps, took 18.6 CPU s), and ngspice caps its internal step at the `.tran` print step. Fix: the lane
prints at 1 ps, which took the same chain to 11.5 CPU s, and every block was given a device budget.

## VGA level compression

Symptom: the first VGA compressed the outer PAM4 step by 5.5 to 7.3% at tt and 8.7 to 9.9% at ss_hot (`benches/vga_compression.sp`), and a DC sweep through CTLE, VGA and ladder at peak 7 and gain 11 showed the outer step at 0.89 of three inner steps. In a transient through the channel the two outer sub-eyes were about half the middle one. Cause: the output common mode must stay near 0.55 V for the ladder cascodes and the slicers, which leaves about 0.14 V across the last stage's loads, so the last pair steered about 60% of its tail current at the outer level, and the stage-2 PMOS bleeders changed current with their drain voltage. Fix: a small cross-coupled expansion pair in weak inversion on the outputs, more stage-3 degeneration (120 Ω), and a higher stage-2 load. The VGA now compresses 2.4 to 2.9% at tt, ss_cold and ff_cold over gain codes 6 to 20. At ss_hot it still compresses 8.4 to 10.1%, because stage 2 swings ±90 mV a side at 0.665 V and the expansion pair gives only a third of its correction at 125 °C. That is open (see `signoff/pending`).

## VGA compression at ss_hot, three attempts

Symptom: `benches/vga_compression.sp` gives 8.59 to 10.25% at ss_hot over gain codes 0 to 31 on commit 829681a, against the plan's 5%, and 1.94 to 3.15% at tt (schematic, outside sign-off). `benches/vga_ac.sp` gives −7.2 to +13.5 dB and at least 12.20 GHz at ss_hot.

Cause: a copy of the compression deck cut down to code 17 at ss_hot splits its 9.1% into 0.2% in stage 1, 6.5% in stage 2 and 1.7% in stage 3 with its expansion pair. Stage 2 follows its drain headroom and the share of its tail current that the signal takes, and its input pair's transconductance matters little.

Attempts (ss_hot first, schematic, outside sign-off):

1. A stronger expansion pair (260 fins a side on a 90-fin, 180 µA tail) gave 8.83 to 18.22%, worse, because the pair takes gain away and stage 2 must swing further (stage 2 9.2%, stage 3 −1.2%).
2. A degenerated stage 2 (two 500-fin tails with 60 Ω between them) gave 8.68 to 17.14%. Stage 2 moved only from 6.5 to 6.2%, and the VGA lost 2.2 dB. Single changes between attempts 2 and 3 (a half-density stage 2 bleeder, a diode-connected output pair, lower stage 1 bleeders, a larger stage 2 tail) gave no more than 5.9%.
3. More stage 2 current and headroom (tail 1000 to 1400 fins, bleeders 300 to 510 fins, loads 550 to 600 Ω, stage 1 bleeders 180 to 105 fins) gave 3.26 to 4.84% at ss_hot over codes 6 to 31, 1.90 to 3.52% at tt, 0.25 to 1.04% at ss_cold and −1.89 to −2.46% at ff_cold, with the narrowest bandwidth 12.12 GHz at tt and +12.1 dB at code 31 at ss_hot, and 0.41 mW more at tt. But the stage 2 tail then sits at 0.10 V at ss_hot, near triode, so its current follows the stage 1 common mode, and at code 0 the outer level expands by 11.7% at ss_cold. The stage 2 bleeder keeps only about 0.08 V at ss_hot.

The attempts were run on modified copies of `circuits/vga.sp`, none of which is in this release. Fix: none in this release. Attempt 3 meets 5% at the codes training reaches, but it expands at code 0, leaves no margin on the gain and bandwidth rows, and has not been run through the chain's compression at the trained code, the characterisation or the lane, so `vga_compression_ss_hot` stays in `signoff/pending`.

## Tap spacing followed the resistor corner

Symptom: `benches/ladder_taps.sp` gave Δ of 42.0 mV at ss_cold and 56.6 mV at ss_hot against 49.8 mV at tt. Cause: Δ is the tap current times the tap resistor, and the tap current was mirrored from a fixed 20 µA. Fix: the host reference is a bandgap voltage over a resistor of the tap type, so every bench now feeds `iref` (and each block's `ibias`) with 20 µA/rscale, and Δ no longer follows `rscale`.

## Slicer loads in the first front-end transient

Symptom: the first transient of channel, CTLE, VGA and ladder showed outer sub-eyes of 1 to 30 mV. Cause: the bench loaded each tap with 8 to 16 fF for the slicers, but a 4-fin StrongARM input is about 0.2 fF. Fix: 1 fF a tap in that bench. The sub-eyes then opened to 55 to 80 mV at tt.

## Register defaults for the lane

Symptom: at the block-level defaults (peak 4, gain 8), and at peak 7 with gain 9 to 11, the outer thresholds at ±2Δ sat outside the outer sub-eyes (margins of −3 to −27 mV) although the eyes were 40 to 60 mV tall. Cause: the outer level stood above 3Δ, which the gain loop would correct but the lane holds at register defaults. Fix: a scan of peak and gain through channel and front end at tt chose peak 5 and gain 8, which gave sub-eyes of 63 to 68 mV with every threshold at least 26 mV inside its eye. These are the register defaults.

## Long instance lines lost their supply

Symptom: every `dout` of the deserialiser sat near 0.05 V. Cause: on an instance line of more than 100 nodes, ngspice 45 replaces a node that matches a `.param` name (`vdd`) past the 100th node with `{vdd}`, which becomes a new floating net. Fix: the second 1:2 stage is two 20-bit halves of 64 nodes, and the lane subcircuit lists `vdd` and `vss` first.

## Slicer hysteresis

Symptom: a slow input ramp flipped the slicer 17 mV apart in the two directions. Cause: with the StrongARM outputs on the upper NMOS of each SR NAND, their load depended on the held state. Fix: the outputs drive the lower NMOS of each NAND. A ramp now flips within 1 mV both ways.

## Slicer trim spread

Symptom: the trim LSB ranged from 1.84 to 3.26 mV over corners. Cause: the trim-pair gates followed vdd while the input common mode did not. Fix: the trim gates take 72% of their bias from the inputs. The LSB now spans 2.31 to 2.66 mV.

## Ladder bandwidth

Symptom: the mid tap was −2.75 dB at 12 GHz with 20 clocked slicers. Cause: 192-fin sinks, PMOS steering switches at the string bottom and tap signal coupling into the mirror gate. Fix: 96-fin sinks behind cascodes, NMOS steering with complement bits and 100 fF on the mirror gate. The mid tap is now −1.78 dB at 12 GHz.

## Package trace impedance

Symptom: with the outer inductance set to Z0 times an 80 ps delay, |Zc| at 8 GHz was 56 to 58 Ω and the ladder needed 34 sections. Cause: the skin branches add internal inductance. Fix: the outer L and C are fitted so that |Zc| is 50 Ω and the delay 60 ps at 8 GHz, which needs 17 sections.

## Deserialiser start

Symptom: the operating point failed with dynamic flops in the 4 GHz retimer ranks. Cause: largely inverters written with three terminals, which left a floating body node. Fix: every device has four terminals and the retimer uses static flops, at a cost of 400 devices. Dynamic flops were not tried again.

## Operating point of the ring at the cold and slow corners

Symptom: the ring bench and the lane's ring search stopped at ss_cold (band 1 at fine 0, band 3 and band 5 at fine 1023), at ff_cold (band 4 at fine 613) and at ss_hot (band 4 at fine 1023) with "Transient solution failed" and every node voltage, `vdd` included, at nan. The benches had carried a `.nodeset` on the buffer latches to help the cold corners, and it caused the same failure at other codes. Cause: the first Newton pass of the operating point, started from zero, returned nan at those codes, and ngspice does not recover from a nan. The MOS capacitors with drain, source and body on one rail that loaded the odd clocks also left singular internal nodes. Fix: the `.nodeset` is gone, the dummy loads are idle inverters, and the ring and lane decks set `.options noopiter rshunt=1e9`, so the operating point starts from gmin stepping with a 1 GΩ shunt (under 1 nA) on every node. Every failing deck then converged, at the same frequency within 0.03%.

## Clock phase spacing in the lane

Symptom: in the first whole lane at tt the eight clock edges were 25 to 38 ps apart against 30.9 ps, so the phase spacing error was about 7 ps against a 1.5 ps budget, although `benches/clock_phases.sp` gave 0.33 ps. Cause: the retimer and dividers load the phases very unevenly (130 fins of gate on `clk0` against 6 on `clk1`, `clk5` and `clk7`), and the clock bench loaded every phase alike. It is open: the lane still closes at tt with 0.6 UI of sub-eye width, and the fix (per-phase balance loads or a stronger last stage) is listed in `signoff/pending`.

## Clock buffer and ring rework not yet in the lane

A rework of `clk_buf` and `ring_dco` was simulated on the ring and clock-phase benches and is not in this release, because it has not been run in the whole lane. It loaded every phase in `benches/clock_phases.sp` with its real lane load (slicer and retimer gates fin for fin), gave every clock a dummy gate load up to the load of `clk0` (105 NMOS and 89 PMOS fins), raised the last driver to 20/20 fins with a 4N/6P middle stage and a 12N/2P input stage, cut the latch keepers to 1 fin, lowered the ring node capacitors from 2 fF to 1.6 fF and raised the base current mirror from 59 to 63 fins. With the bias at 20 µA/rscale it gave a phase spacing error of 0.08 ps and a duty error of 0.12 ps at tt (1.51 ps at ss_cold and 1.82 ps at ss_hot), coverage from 2.55 to 6.15 GHz at tt, 2.22 to 4.84 GHz at ss_hot, 2.23 to 5.50 GHz at ss_cold and 3.06 to 7.78 GHz at ff_cold, and a fine step of at most 117.6 ppm. Its band overlap fell to 0.28 of a band at ss_hot. Those runs are recorded here only, and they were not repeated on the released netlist.

## Operating point of the whole lane at the cold corners

Symptom: at ss_cold and ff_cold the whole lane deck finds no operating point. With default settings Newton, gmin stepping, source stepping and the transient operating point all fail (the last after about ten CPU minutes), and the 1 GΩ node shunt and gmin stepping with the shunt fail too. With doubled wire loads ss_cold converged with the default settings. Cause: not found. The ring alone converges at both corners with gmin stepping, so the failure needs the rest of the lane. It is open and listed in `signoff/pending`. A power-up ramp of `vdd` would give a trivial operating point, but the coupling capacitors would then take about 100 ns to reach their bias, so the fix must be found in the circuits or the solver settings.

## Band search resolution
Symptom: counting word cycles over a window of reference ticks resolves one cycle, about 3% over 64 ns, while the bands are about 5.5% apart at tt (2.34 to 5.77 GHz over 16 bands, fine span near 12%). A band missed by 3% leaves the next band up to 8.6% high, beyond the fine range of about −6%, and a window long enough for 16 bands does not fit the 1 µs budget (64 ns plus a settle tick makes 1.28 µs). Cause: the 2 ns counting quantum. Fix: band search compares the difference of two time stamps 16 ns apart (0.2%) against 512, skipping two stamps after each band change, so 16 bands take 0.77 µs. Word-cycle counts are kept in BAND_CYCLES.

## Reading the time stamp after a synchronised edge
Symptom, found by analysis of the logic: reading `ref_phase` on `clk_word` two to three cycles after a synchronised reference edge stays inside the 2 to 8 ns stable window only above about 385 MHz, or 500 MHz if the synchroniser resolves a cycle late. Cause: synchroniser latency counted in word cycles against a fixed 6 ns window. Fix: the reference domain captures the stamp on the falling edge of `ref_clk` (4 ns in) on every second edge, in two alternating copies held 32 ns each, and the word domain reads the copy named by the synchronised toggle. This is safe down to a 125 MHz word clock.

## Icarus elaboration of the logic
Symptom: `iverilog -g2012` rejected variable indices into packed 2-D arrays in `offset_cal` and warned about constant selects inside `always_comb`. Verilator had accepted both forms. Fix: unpacked arrays, and functions in continuous assignments.

## Known-bad reset case
Symptom: the first run of the reset test on a copy with one reset removed counted 7 unknown bits instead of 16. Cause: the test ran the word clock before the first reset, so the register without reset had already loaded partly known data. Fix: the test starts with the word clock stopped, as in the real start, and the count is 16.

## Eye figures at the best delay
Symptom: in the sign-off run of the last release at ss_hot the lane printed a 37.5 mV, 0.52 UI sub-eye while 20 of 286 bits were wrong. Cause: `eye_meas` takes each sub-eye at the sampling delay where it opens most, not where the slicers sample, so its figures bound the slicers' view from above. Fix: `slicer_eye` takes each eye at the data clocks' rising mid-rail crossings plus the slicer aperture offset, about each pair's own threshold, and prints the smallest threshold margin and the count of wrong decisions. On 21 symbols of the first pass of a tt lane run (schematic), `eye_meas` gave 68.7 mV and 0.729 UI, and `slicer_eye` gave 39.4 mV, 0.607 UI and a 16.1 mV threshold margin with no wrong decision.

## Data phase 0 samples late in the lane
Symptom: on the same first pass, `slicer_eye` put data phase 0 at 0.769 UI after the delayed symbol start against 0.639 to 0.657 UI for phases 1 to 3. Cause: the rising edge of `clk0` comes 5.5 to 7.7 ps late against the even phases (`clk2`, `clk4` and `clk6` sit 7.61, 5.51 and 7.66 ps early measured from `clk0`, period 246.84 ps), the uneven phase loading of "Clock phase spacing in the lane". Fix: none yet; it stays open with that entry.

## Frequency-loop residual read at one instant
Symptom: on a development parameter set the model read the residual at FLL exit as −306 ppm, with `fine` toggling between 124 and 128. Cause: the fine code is driven through a sigma-delta, so a single instant shows one dither code. Fix: the model averages the ring frequency without the proportional step from FLL exit until the next state ends (at most 1 µs). The same run then read −11.3 ppm, and the tt set −7.2 ppm.

## Entry transient in the sampling phase
Symptom: the sampling phase peak to peak after LOCKED read 0.171 UI on a development set against 0.074 UI after the first 1000 words. Cause: LOCKED begins at an extreme of the large-step limit cycle. Fix: `phase_pp_ui` keeps its definition (every word after LOCKED), and `phase_pp_settled_ui` is printed beside it.

## CDR lock point against the eye
Symptom: the model's sub-eye at the slicers' own instants is 33.5 mV at tt, while at the best fixed delay it is 68.7 mV. Cause: the edge-slicer loop places data phase 0 about 4 ps after the pulse peak, about 19 ps after the best fixed point, because the edge samples sit half a UI from the data samples and the pulse is not symmetric. With every clock phase error set to zero it was still 29.7 mV, so the phase errors are not the main cause. Fix: not made.

## Asynchronous reset in Verilator
Symptom: a first stand-in logic left `fine` at 0 instead of 512 in the model. Cause: `rst_n` already low at time 0 gives no falling edge, so `negedge rst_n` never fires. Fix: the model drives `rst_n` high and then low before training.

## Characterisation cost
Symptom: a ring frequency deck cost 26 CPU s at a 1 ps step, and its operating point alone 2.3 s. Cause: Newton does not converge on the ring and buffers, and ngspice falls back to about 1,180 gmin iterations. A full `.nodeset` from a solved neighbour made it worse (1,586 iterations). Switching codes within one run was tried and rejected, because the fine-DAC bias settles over about 1 ns (0.4% frequency drift after a 0 to 1023 step at band 8). Fix: `noopiter gminsteps=10` (554 iterations), one code a deck, a 4 ps maximum step (0.03% under a 2 ps step), and fine codes 0 and 1023 only. At tt the whole characterisation costs 274 CPU s. At ss_cold that stepping returns nan, and the dynamic stepping with a 1 GΩ shunt raises it to 430 CPU s.

## Slicer noise from .noise
Symptom: 76 mV rms input-referred noise. Cause: at the clock-high metastable point the input moves op − om with a gain of only 0.025, because the input pair is in triode. With the clock at 0.35 V or above the DC state collapses the same way. Fix: the clock is held where the outputs fall to 0.9 vdd (0.307 V at tt), the density is weighted by the sampling function's |W(f)|², and the weight's repeat above half the sweep's sampling rate is dropped (without that it read 22 mV). Result: 4.1 mV rms at tt. It is still a static stand-in for a clocked circuit.

## Aperture sweep memory
Symptom: the sensitivity alternated ±33 mV from the fourth cycle on. Cause: each measured cycle followed a different previous decision. Fix: a +30 mV conditioning cycle before every measured cycle. The peak is then 1.26 ps after the mid-rail crossing at tt.

## Clock phase errors with the lane's loads
With the lane's gate fins on each clock, `clk1` to `clk7` sit −3 to −13 ps from their ideal place at tt, and down to −16 ps at ss_hot (characterisation of the model). This confirms the open clock phase balance entry.

## Second phase acquisition timed out with the big step
Symptom: in the closed-loop logic bench on the tt parameter set (model), `ref_phase_03` (ring started 375 ps after `dco_en`, +300 ppm) ended in FAIL with code 11. In CDR_REACQ the phase swung between about −0.07 and +0.20 UI and no lock-detect window passed within the 0.25 µs time-out. Cause: `prop_big` stayed high for the whole state, and with an 844 ppm step and about 4.5 words of loop latency the bang-bang limit cycle is about ±0.2 UI. Fix: `prop_big` falls at the first reversal of the votes in CDR_REACQ, after which the loop takes the tracking integral step and the lock-detect windows restart. CDR_REACQ then took 72 to 152 ns in the bench cases, and `ref_phase_03` locked at 3.39 µs with a 10.7 mV smallest threshold margin and no errors (model).

## Lock declared with the phase still moving
Symptom: `ref_phase_04` (508 ps, −300 ppm, model) ended with 124 word errors after `locked`, and a run at 492 ps showed `locked` rising about 0.15 UI from the settled phase with a lo margin of −1.23 mV. Cause: the lock-detect windows ran with the big step, whose ±0.2 UI swing can leave up and down votes balanced while the phase is far from its settled point. Fix: only a window taken wholly with the small step can end CDR_ACQ or CDR_REACQ. Every bench case then shows a sampling phase of 0.056 to 0.0625 UI peak to peak from lock on.

## Gain calibration ended one code too high
Symptom: `ref_phase_06` (742 ps, −300 ppm, model) ended gain calibration at gain 9, where the hi threshold margin is −3.12 mV, with 126 decision errors after `locked`. Cause: GAIN_CAL began straight after CDR_ACQ locked with the big step, so the phase was still swinging while the monitor fraction was counted, and off-centre +3 samples read low. Fix: the acquisition change above. With the phase settled, every case reads a monitor fraction of 188/259 at gain 8 and about 141/258 at gain 7, and stops at gain 7. The gain loop was not changed.

## False lock in CDR_ACQ after an early gear shift
Symptom: a first version dropped `prop_big` at the first vote reversal in CDR_ACQ as well. `ref_phase_08` (1008 ps, −300 ppm, model) then ended in FAIL with code 11, with the integral near the reference frequency while the data ran at −300 ppm. Cause: on entry the phase was near half a UI, where the votes are random, so a reversal came within 16 ns, and the 188 ppm small step cannot hold a 300 ppm offset. Fix: in CDR_ACQ `prop_big` falls only at the end of the first lock-detect window that passes with the big step. The reversal rule is kept for CDR_REACQ only. The logic bench then ended with `failures = 0`.

## Bias mirror at the cold slow corner
Symptom: with every output on its own input stage, `bias_gen` delivered 10.9% too little to the tap ladder and 7.5 to 8.0% too little to the CTLE, VGA and DCO at ss_cold, and up to 5.0% too much at ff_cold (`benches/bias.py`, schematic). Over crossed corners it was 18.5% high at FF, 0.735 V, 125 °C and R +15%. Δ fell to about 43.7 mV at ss_cold, while the block benches fed ideal currents and hid the error. Cause: neither mirror had matched drain voltages. The NMOS reference diode sat at 0.380 V while the turn-around drain sat at 0.259 V, and the PMOS diode had 0.406 V across it while the tap output had 0.282 V. Fix: both mirrors are cascoded and their mirror devices run at fixed drain voltages. A 5 kΩ·rscale resistor between `iref` and the NMOS mirror gate sets the NMOS devices near 0.1 V, and a separate bias leg with a 6 kΩ·rscale resistor sets the PMOS cascode gate, so the PMOS mirror devices run near 0.15 V whatever the port voltage. The largest error is now 1.97% at ss_cold (tap), 0.55% at ss_hot, 0.45% at tt and 0.56% at ff_cold, and 3.36% over 24 crossed points of process, supply, temperature and R. The cost is 9 more devices, 24 µA more bias current at tt, and an `iref` pin 0.03 V higher at ss_cold.

| Attempt | tt | ss_hot | ss_cold | ff_cold | other |
|---|---|---|---|---|---|
| PMOS shift resistor inside the reference leg, 16-fin mirrors | +1.3% | +3.4% | −1.0% | +1.0% | |
| Same, with a 7.5 kΩ shift | | +3.0% | tap moved only 8.4% for a 10% step | | |
| Separate PMOS cascode bias leg, 8-fin PMOS mirrors | +1.2% | +2.4% | −1.25% | | crossed worst +4.3% (FF, 0.735 V, 125 °C) |
| Series resistor in the turn cascode drain, stacked cascodes, or a 6 kΩ shift | | 1.4 to 2.4% | | | crossed worst 3.3 to 4.2% |
| Final: 4-fin PMOS mirrors with 32-fin cascodes | 0.45% | 0.55% | 1.97% | 0.56% | crossed worst 3.36% |

What is left comes from the cascodes' drain-induced barrier lowering: the reference cascode drains sit on the mirror gates, while the output cascode drains sit at 0.23 to 0.40 V.

## Block benches fed an ideal bias
Symptom: `ladder_taps` and `clock_phases` fed their block an ideal current (`clock_phases` at 20 µA without 1/rscale), and the compression decks fed the ladder an ideal current, so the mirror error of `bias_gen` never reached a block figure. Fix: every block deck now takes 20 µA/rscale into `bias_gen` only, uses the lane's outputs, and loads each unused output with a 10-fin NMOS diode (`bias_stub` in `benches/fixtures.inc`). With the new mirror, Δ is 49.78 mV at tt and 48.12 mV at ss_cold (49.84 and 49.04 mV with the ideal bias), and VGA compression at ss_cold is 1.64 to 2.16% over codes 6 to 31. The VGA output in `ctle_ac`, `vga_ac`, `frontend_ac`, `frontend_op` and `frontend_cm_step` is still loaded by ideal 100 µA sinks in place of the ladder.

## Bench decks that repeated their fixtures
Symptom: `benches/retimer_margin.sp` (2,173 lines) and `benches/deser_order.sp` (1,712 lines) wrote the clock driver, data drivers, loads and measurement code out again for every phase, bit and net. Fix: the drivers and loads are subcircuits in `benches/fixtures.inc`, and the measurements are loops over net lists, which leaves 179 and 394 lines. Both decks give the same figures as before, to the last printed digit, at tt and ss_hot. Note that a list value such as `0_lo` in an ngspice `set` list is read as the number 0, so the lists hold whole net names.

## Ring through bias_gen stalls at ff_cold with a 4 ps step limit
Symptom: the characterisation's first ring deck at ff_cold (band 0, fine 0, ring fed through `bias_gen`) stopped at 0.27 ns with "Timestep too small", with the cascoded `bias_gen` and with the earlier one alike, under several solver settings (node shunt 10 MΩ to 1 GΩ, gmin 1e-10, reltol 1e-4, gear). Cause: not found; it follows the 4 ps step limit, and the same deck runs with a 1 ps limit. Fix: the characterisation runs a stalled transient once more with a 1 ps limit.

## Fine-code carry kick of the ring DCO
Symptom: at tt, band 8, with the ring bench loads, stepping `fine` from 511 to 512 moved the `clk0` edges by −7.27, −5.58, −4.79 and −4.45 ps against a run held at 511, where one LSB accounts for about −0.03 ps a period. The carry from 255 to 256 moved them −3.81, −3.18, −2.91 and −2.81 ps. A `prop_big` step added −1.04 ps (up) and +0.40 ps (down) beyond its frequency ramp. Cause: an idle fine segment's drain floated to `vdd`, and its charge went into `nsum` when its bit turned on. `fu3`, held at `vdd` by a keeper, and `fv2` did the same on the proportional step. Fix: every idle segment now steers its current into `nrep`, a replica diode of `nsum` (48 fins with 130 µA from `pbase`), and the big proportional steps are gated by NAND gates, so no node floats. Attempts, each the settled step at 511 to 512, tt, band 8:

| Attempt | Settled step |
|---|---|
| Idle switches driven by a minimum inverter | +2.0 ps |
| Inverters sized at one fin per eight switch fins | +1.6 ps |
| Switches cut to one fin per 16 LSB | +0.79 ps |
| Idle-switch inverters with a low trip point | +0.73 ps |
| Two local inverters per bit, first to the idle switch, second to the `nsum` switch | −0.41 ps |
| The same, first inverter with a weak pull-down, second with a weak pull-up | +0.08 ps |

A probe on the `nsum` switches showed why the first four fell short. The NMOS switches of the falling bits open early in their gate edge, because their source sits near 0.31 V, while the rising bit closes late, and its current went to `nrep` in between, a net −0.41 fC. With the skewed drivers, the rising bit's drain holds its current from the moment the falling bits open. The steps are now 0.00, +0.13, −0.04, −0.14 ps at 511 to 512 and +0.05, −0.05, −0.11, −0.15 ps at 255 to 256, and the proportional kicks are +0.05 ps (up) and −0.05 ps (down). In the ring bench the settled carry step is −0.09 ps at tt, +0.16 ps at ss_hot, +0.26 ps at ss_cold and −0.10 ps at ff_cold, and the first-edge kick ranges from +0.14 to +0.59 ps, depending on where the step falls against the ring edge. The DAC top is 400 to 1600 ppm lower because the narrower switches drop more, and `ring_dco` grew from 101 to 156 devices.

## Fine-step measurement read negative
Symptom: the ring bench printed a fine step of −10 ppm at ss_hot and −42 ppm with doubled wires, and 58.6 ppm at the tt carry where its neighbours read about 100 ppm. Cause: the measurement, not the DAC. One run compared the frequency before a step with the frequency 1 ns after it, while the kick of the old DAC was still recovering, and `echo` printed the frequency with six digits, a 2.6 ppm quantum. On the old circuit, at ss_hot with doubled wires, band 12, 511 to 512 read −2.7 ppm in the single-run measurement and +91.0 ppm from two held runs. Fix: every fine and proportional step is the ratio of two held runs with the same window (six periods, twelve printed digits). At tt, band 8, 511 to 512, that gave 103.9 ppm, against 103.6 ppm from a 4 ns fit at 0.5 ps steps.

## Cost of the ring bench
Symptom: the ring bench started four ngspice runs of its own beside sign-off's and took 1762 CPU s at tt. Cause: a 1 ns settle, eight-period windows sized from a guess far below each band, and step runs at 0.25 ps steps. Fix: runs go one at a time, each window starts two periods after `en` (within 1 ppm of settled), sized from the bottom of the band below, band ends are measured over three periods at a 1 ps maximum step (2 ps read the frequency 257 ppm low), and step runs are compared with held runs at 1 ps steps, whose edge shifts agreed with 0.5 ps within 0.005 ps. The bench then took 844 CPU s at tt, 930 at ss_hot, 939 at ss_cold and 820 at ff_cold, on a loaded machine. The ring bench now also takes its bias through `bias_gen`, as the lane does.

## Simulation cost of the lane, second round
Symptom: the lane cost 7 CPU s a bit at tt, too slow for CI. Cause: a profile of 0.15 ns of the lane spent 68% of its time loading the transistor models (about 20 µs per device per Newton iteration, 3.3 iterations a time point) and 12% in the sparse solver. Each pass also spent about 380 CPU s on its operating point. Fix: trapezoidal integration with steps of at most 2 ps, the second pass started from the first pass's operating point, and the first pass without gmin stepping (122 s against 380 s). Attempts on a 3.5 ns copy of the deck at tt (release circuits, CPU s on a loaded machine):

| Setting | CPU s | Against gear at 1 ps |
|---|---|---|
| gear, 1 ps, default operating point | 1103 | reference |
| gear, 5 ps | failed | "Timestep too small" at node `iref` at 35 ps |
| gear, 1 ps, KLU | stopped | operating point failed with singular matrices |
| gear, 2 ps | 870 | clocks moved 4 ps, eye +0.8 mV and −0.014 UI |
| gear, 3 ps | 778 | clocks moved 8 ps, eye +1.1 mV and −0.023 UI |
| gear, 1 ps, saved operating point | 724 | identical |
| the same with abstol 1e-10, vntol 1e-5 | 704 | identical within 0.06 mV |
| trap, 2 ps, saved operating point | 446 | clocks within 0.2 ps, taps 0.11 mV rms, eye −0.05 mV |
| trap, 3 ps | 298 | clocks moved 2.5 ps, eye +0.4 mV and −0.008 UI |
| trap, 4 ps | 283 | clocks moved 5.6 ps, eye +0.85 mV and −0.012 UI |
| trap, 10 ps, trtol 1 | stopped | 75 ps simulated in 5 minutes |

KLU was 11% faster on the transient but failed the operating point and refuses nodesets. The full tt lane at trap 2 ps gave 0 errors in 286 bits, 63.67 mV, 0.5954 UI (best delay) and 0.1747 pJ a bit at 4.73 CPU s a bit, against 63.55 mV, 0.596 UI and 0.175 pJ at 7.0 s a bit before (release codes, loaded machine). Trap at 3 ps gave 3.56 s a bit with 63.44 mV and 0.5928 UI. Both miss the 2 CPU s a bit of review L4, which stays open. Cheaper flops in the retimer and 1:2 stages (a 6-transistor latch with a weak keeper would remove about 720 of the 3,900 devices, about 18% of the time) were not tried.

## Phase drift of the lane pattern
Symptom: the crossing phase drifted 0.065 UI over the 127 compared symbols at tt. Cause: the period came from the last eight `clk0` cycles of a 2.7 ns first pass, which still held the ring's start-up (periods 246.6 to 247.4 ps from 0.6 to 1.3 ns). Fix: the period is the mean over whole groups of eight cycles after 1.5 ns (the divider loads repeat every `clk_word` period, which biases a least-squares slope over one group), and the first pass runs to 4.08 ns. The drift fell to −0.043 UI at tt and −0.075 UI at ss_hot (−0.118 before), still over the 0.02 UI asked. What is left comes from the ring slowing during pass 2 (247.10 to 247.27 ps in 8-cycle groups at tt from 0.3 to 8 ns), which a first pass of 4 ns does not see. A first pass to 7 ns, fitting two groups from 2.3 ns, would cost about 450 CPU s more and was not run.

## Band search passed the target at ss_cold
Symptom: the model bench at ss_cold ended in FAIL with code 3. Band search chose band 12, whose bottom (4.009 GHz) lies above the 4 GHz target, and the frequency loop stopped at fine 0, 2127 ppm fast (model, parameters characterised at ss_cold). Cause: the search kept the first band whose frequency at fine 512 reached the target. Band 11 reaches only 3.96 GHz at fine 512, and with adjacent bands overlapping by a third of a band a search at mid-range can step past the target. Fix: the search compares at fine 768, which is safe for any overlap of at least a quarter of a band. At ss_cold the logic then chose band 11 and fine 622 and locked at 3.42 µs, and at tt, ss_hot and ff_cold it chose bands 9, 13 and 5 with fine codes near 265 to 485.

## Operating point of the whole lane at ss_cold on the trained codes
Symptom: in the sign-off run of `.ci/run` on commit 013fef8, the first pass of the lane at ss_cold failed its operating point with gminsteps 0, with the default settings and with the 1 GΩ node shunt, and converged with gmin stepping and the shunt (`rshunt=1e9 noopiter`). The lane then gave 0 errors in 286 bits. At ff_cold every setting still failed. Cause: not found. The lane now runs on the codes that the logic trains on the model (band 11, fine 619, gain 7 and trims of −1 to 0 at ss_cold) instead of the register defaults and a searched band, and the released lane had failed at ss_cold with every setting. Fix: none for ff_cold, which stays open. The failed attempts make the first pass at ss_cold cost 1678 CPU s against about 570 s at tt and ss_hot.

## Warm start of the lane operating point
Symptom: the first pass of the whole lane failed every operating-point setting at ff_cold, and at ss_cold it converged only with gmin stepping and the 1 GΩ node shunt after 1678 CPU s of attempts. Solved from zero at 25 °C, the deck with the SS or FF models failed as well. Newton and source stepping failed, and then the transient operating point stopped with "Timestep too small" at `iref` (154 CPU s with SS, 231 with FF). Going straight from a 125 °C point to −40 °C also failed Newton and source stepping. Cause: at low temperature some nodes hold their DC level on leakage alone, and Newton from zero does not settle them. At 125 °C the leakage is large enough. Fix: the lane solves its operating point at 125 °C from zero (`gminsteps=0`, source stepping) and then at 25 °C by Newton from that point. Pass 1 then starts from the 25 °C point at the corner's own temperature. Every step checks in its log that it ran at its own temperature. Operating-point-only decks (2 ps transient), CPU s on a busy machine:

| Corner, wires | Codes (band, fine, gain) | 125 °C | 25 °C | −40 °C | Sum |
|---|---|---|---|---|---|
| tt, ×1 | 9, 266, 7 | 38.0 | 13.3 | | 51.3 (68.9 solved directly) |
| ss_cold, ×1 | 11, 619, 7 | 42.1 | 11.6 | 16.6 | 70.3 |
| ss_cold, ×2 | 11, 619, 7 | 30.9 | 10.9 | 17.7 | 59.5 |
| ff_cold, ×1 | 5, 285, 5 | 44.2 | 12.7 | 9.6 | 66.5 |
| ff_cold, ×2 | 5, 285, 5 | 41.6 | 9.3 | 12.7 | 63.6 |

In the whole lane the first pass now costs 498 CPU s at ss_cold and 560 at ff_cold, of which about 50 s is the warm start. Both lanes gave 0 errors in 286 bits (schematic, `lane.py` outside sign-off at ff_cold). At tt the warm start finds the directly solved point within 0.14 mV on every node, except the decisions held in three slicers and their first retimer latches. The direct solve left those at or near their metastable point, and the first clock edges overwrite them.

## Floating nodes at −40 °C
Symptom: on the codes trained at ss_cold with doubled wires (band 12, fine 351, gain 8), Newton at −40 °C did not converge from the 25 °C point in 14 CPU s. It also failed with `itl1=400` (29 s), with `pivtol=1e-20` (11 s), and from a −10 °C point that had itself converged from 25 °C (11 s). Default settings from the same point went through dynamic and true gmin stepping without success. In the last iterations the StrongARM tails (0.43 to 0.46 V), the NAND stack nodes of the ring and slicer latches (about 21 mV) and the divider stack nodes `xdiv1.qs` and `xdiv2.qs` (0.64 V) wandered inside their tolerance. Cause: with the 1 GΩ node shunt Newton converged in 11 CPU s, and the tails moved by about 90 mV while `xdiv2.qs` and `xdiv2.mxs` fell to 3 mV. Their conductance to the rest of the deck at −40 °C is therefore far below 1 nS. Newton without the shunt failed again even from the shunted point. Fix: if Newton from the warm point fails, both passes run with the node shunt, which carries under 1 nA at any node. That lane then gave 0 errors in 286 bits, a 38.35 mV and 0.414 UI sub-eye and 479 CPU s for its first pass (schematic, outside sign-off). It is open: a deck without the shunt would need a DC path on those nodes in the circuits, which was not tried. With the looser Newton tolerances of the fourth cost round (vntol 1e-5, abstol 1e-10), that lane found its operating point without the shunt in the sign-off run on commit 4d76fdb, but the nodes still float at DC, and no DC path was added.

## Lane at ff_cold with doubled wires
Symptom: the logic did not lock on the model characterised at ff_cold with doubled wires. At 0 ppm it went FAIL with status 11 after CDR_REACQ at 3.28 µs, on band 5 and fine 605, so the lane has no codes and no transistor run there. Cause: not investigated. Fix: none yet. It is listed as `lane_ff_cold_wire2` in `signoff/pending`. After the characterisation's stalled decks were fixed, the sign-off run on commit 4d76fdb trained there at 0 ppm (band 5, fine 604) and the lane gave 0 errors in 286 bits, a 50.23 mV and 0.512 UI sub-eye and 15.6% model error, while the model bench did not lock at −300 ppm (23.28 µs, its time-out). The cause of that miss was not investigated.

## Simulation cost of the lane, third round
Symptom: the lane still cost about 4.9 CPU s a compared bit at tt (`signoff sim` of the lane at tt, with its doubled-wire run and three other simulations on the machine: 4.915 s a bit, 559 s for the first pass, 1965 s in all). Cause: the cost is close to proportional to the devices evaluated at each time point, and 2,898 of the lane's 3,992 devices are in the retimer and the 1:2 stages. Attempt: the 52 static flops of the 4 GHz retimer (16 devices each) were replaced by dynamic master-slave flops (a transmission gate and an inverter twice, 8 devices), which the plan allows at 4 GHz, with lighter local clock inverters. The lane fell to 3,592 devices. At tt it still gave 0 errors in 286 bits, with a 41.87 mV and 0.488 UI sub-eye at the sampling instants (39.73 mV and 0.437 UI before, because `clk0` and `clk6` carry less load), 18.39 mV of threshold margin, 0.1755 pJ a bit and 10.6% model error. It cost 5.92 CPU s a bit and 538 s for the first pass, on a machine with four to six other simulations. Why it failed: the cost did not fall with the device count. The time points and Newton iterations of the two runs were not compared, so which of them grew is not known, and the machine's load differed between the runs. The dynamic retimer was not taken, and review L4's 2 CPU s a bit stays open in `signoff/pending` after three recorded attempts (solver and step settings, the saved operating point, fewer devices).

## Cost of the ring bench, second round
Symptom: the ring bench took about 850 CPU s a corner (1049 s at tt beside another run on a loaded machine), and sign-off runs it twelve times, at four corners with single and doubled wire loads and with the planted fault `ring_band_msb_stuck`. Cause: a profile of a tt run (931 CPU s, 48 decks, 111 ns simulated at a 1 ps step) gave 34% to the three-period windows of the 32 band decks and their slack, 20% to the settle after `en`, 19% to the six-period windows of the 12 frequency-step decks, 14% to 48 operating points of about 2.8 CPU s of gmin stepping each, 8% to the 200 ps before `en` and 6% to the four carry runs. Fix: `en` rises at 20 ps instead of 200 ps. Band 0 at fine 0 and band 15 at full scale still run held. The other 30 band ends come from three sweeps that hold the fine code and switch the band bits: one at fine 0 over bands 1 to 15, and two at full scale over the odd and over the even bands, so that `band0` and with it `nsum` hold still. Every deck writes `clk0`, and each crossing is placed on a cubic through the four samples around it. The stepped carry runs start from their held run's operating point, and the carry frequency steps reuse the held carry runs. The version in the sign-off run of commit 0c8fb3f took 481 to 569 CPU s a corner on a fully loaded machine. Coverage, overlap and the carry figures kept every printed digit at tt, ss_cold and tt with doubled wires, and the steps moved by at most 2 ppm, against an assumed noise of ±2 ppm for steps and ±5 ppm for band ends. A later version, which takes the steps over two periods, caches held runs and runs only the coverage ends to a fifth edge, took 389 CPU s at tt in `signoff sim` and is the one in use.

## Stalled ring decks at ff_cold
Symptom: at ff_cold the characterisation logged `ring_b00_f0000: transient stalled, running this and later decks with a 1.0 ps step limit`. Every later deck, chain and carry decks included, then ran at 1 ps, and the characterisation took 756 and 722 CPU s in sign-off against 284 at tt. Cause: at a 4 ps limit ngspice stops with "Timestep too small" at node `iref`, at 1.674 ns in `ring_b00_f0000` and at 0.478 ns in `ring_b08_f1023`, while `ring_b00_f1023` and `ring_b08_f0000` run. `iref` is fed by the ideal reference current and has no capacitance of its own, only the gate charge of the `bias_gen` cascodes, and it holds within 1 nV up to the stall. Gear integration stalls there as well, and `itl4=40` gives the same iteration count. A 0.15 fF load on `iref` removes the stall with the same frequency (0.00 ppm) and iteration count, and a 2 ps limit runs both decks. Fix: a stalled deck runs again at half its step limit, down to 1 ps, and the later decks of the same circuit (ring and carry) start at the limit that ran, while chain and slicer decks keep their own. The decks were not changed, so the first ring deck still pays one stalled run. Note that `iref`, a port of the lane that the benches drive from an ideal reference current, carries no wire load in the characterisation, the ring bench or the lane bench. Against the run at 1 ps, the ff_cold band ends moved by +12 to −944 ppm (about −240 ppm at the 4 GHz band), chain pulses by up to 2.5 mV (1.3% of the peak), the carry kick from 0.075 to 0.116 ps and the phase errors by up to 0.17 ps (schematic, `characterise.py --corner ff_cold`). The model's sub-eye at the sampling instants of the ff_cold lane of the sign-off run on commit 0c8fb3f, at that run's gain code, moved from 57.53 to 56.36 mV with the new parameters, against 48.33 mV in transistors, so the model error there would fall from 19.0% to 16.6% if the logic trained to the same codes (the lane was not rerun).

## Cost of the characterisation, second round
Symptom: sign-off characterises 20 times, at 262 to 756 CPU s each. Cause: the ring, carry and chain decks found their operating points by gmin stepping, at every corner each level sweep solved its first point from zero (about 600 of its 740 to 850 Newton iterations), and at the cold corners each chain deck solved its operating point by gmin stepping (about 590 iterations against 80 at tt), because the chain lost its source-stepping trial through failures it shared with the ring. Fix: ring, carry and chain decks try source stepping alone first, and a run that reaches ngspice's transient fallback for its operating point is stopped there unless it is the last setting. Each chain deck starts from the previous gain code's operating point and each level sweep, in a deck of its own, from its own gain code's, with the usual settings as fallback. The sweep spans ±7 µA on the same points, and the source-stepping trial keeps a record for each list of settings. Newton then takes about 5 iterations for a chain deck. Every parameter at tt and ss_cold stayed within 0.0001 mV. Runs of `characterise.py` outside sign-off on a busy machine (schematic):

| Corner | CPU s before | CPU s after | Newton iterations before | after |
|---|---|---|---|---|
| tt | 289.3 | 225.4 | 149479 | 128754 |
| ss_cold | 416.7 | 326.6 | 200207 | 163171 |
| ff_cold | 761.8 | 436.0 | 304977 | 202686 |

At ff_cold the cut also includes the step fix above. The ring operating points remain the largest cost at the cold corners (60.6k of the 76k operating-point iterations at ff_cold). A nodeset from the neighbouring code did not converge there, as the ring bench found, and ring windows already end within 0.1 period of the last clock's third edge.

## Cost of the ring bench, third round
Symptom: the ring bench took 469 CPU s at tt and 480 s with doubled wires in one `signoff sim` on a loaded machine, and CI runs it at four corners, with doubled wires and for a planted fault. Cause: a profile of that version, with ngspice's own counts from `rusage all` in every deck (tt, run beside one other bench, 344 CPU s):

| Deck kind | Decks | Operating point CPU s | Transient CPU s | Of which in measuring windows | Time points |
|---|---|---|---|---|---|
| band 0 at fine 0 | 1 | 2.7 | 19.0 | 8.5 | 2867 |
| band sweep at fine 0 | 1 | 2.3 | 76.9 | 25.8 | 12584 |
| band 15 at full scale | 1 | 2.5 | 5.3 | 3.2 | 862 |
| band sweeps at full scale | 2 | 4.5 | 77.4 | 23.6 | 13910 |
| steps at the operating code | 6 | 12.9 | 43.7 | 22.7 | 5856 |
| carries | 6 | 11.6 | 61.5 | 32.9 | 7744 |
| fine steps at the band ends | 2 | 5.0 | 18.5 | 9.7 | 2318 |
| total | 19 | 41.7 | 302.2 | 126.4 | 46141 |

ff_cold gave the same picture (60 s of operating points, 348 s of transient, 140 s of it in windows). Fix: the band sweeps became chains, which hold one code from `en` and then switch the band bits to each later code. A chain writes `clk0` to `clk3`, and the window of a band starts at the first crossing of any of them after the settle, which comes within an eighth of a period instead of half a period. A band slot shrank from 2.6 to 2.225 periods of its hint at fine 0 (settle 1 period) and from 3.1 to 2.975 at full scale (settle 1.75 periods). The chain at fine 0 starts from fine 1 in band 0, whose edges serve the band 0 fine step, and the odd chain at full scale starts from band 15 at the coverage window, so the two held runs of those codes are gone. Carry runs end 1.05 periods after their settle time instead of 1.5, and a code next to one already run is sized from its measured frequency. The bench now runs 17 decks with 8% fewer time points and 9% fewer iterations:

| Corner | Before, CPU s | After, CPU s | Time points | Iterations |
|---|---|---|---|---|
| tt (`signoff sim`) | 469 | 273 | 46141 to 42597 | 163604 to 149358 |
| tt, doubled wires (`signoff sim`) | 480 | 292 | 47328 to 43667 | not counted before |
| tt, both versions side by side | 344 | 361 | as above | as above |
| ss_cold | 479 | 393 | 51200 to 47149 | 181697 to 165940 |
| ff_cold | 405 | 314 | 40853 to 37803 | 156449 to 143325 |

The CPU seconds come from a machine with a load of about 7 on 8 cores and move by more than the saving, so the counts are the measure. Every printed figure kept every digit at ss_cold, ff_cold and tt with doubled wires. At tt the operating code moved from 253 to 252, because the full-scale end of band 9 read 4 ppm higher (4.295580 against 4.295562 GHz), and the proportional steps moved by 0.6 ppm at most. ss_hot was not run with this version. Attempts that were dropped (tt, schematic):

| Attempt | Result |
|---|---|
| One chain through the proportional, fine and carry codes of the target band | After each switch the frequency relaxes with a time constant of about 1.15 periods from 5% of the step (`prop_big_dn`), and from 900 ppm after a jump of 256 fine codes. `pfine` drives about 1,100 fins of gate from 2.5 µA, so a charge kick on it decays slowly. A held run settles within 1.5 periods of `en`, so the steps stay held runs. |
| Band 0 switched at full scale | 1300 ppm off one period after the switch, so the odd and even bands keep separate chains |
| Source stepping for the operating point (`gminsteps=0`) | 0.3 to 0.7 CPU s against about 3 s of gmin stepping at tt and ss_hot, but it failed at 11 of 18 codes at ff_cold and 3 of 18 at ss_cold (6 to 10 CPU s a failure), and it moved band 15 at full scale by −9.8 ppm at tt (coverage_high 5.7791 GHz). `pfine` differed by 0.4 µV between the two operating points, inside the solver's tolerance, and a held run inherits it. |
| Nodeset from the operating point of a neighbouring code | Still ends in gmin stepping (1451 iterations against 1452 from zero). A nodeset from the same code converges in 35 iterations. |
| Maximum step of 2 ps in the steps at the operating code | Frequencies 233 to 263 ppm low and the proportional steps moved by up to 12.8 ppm |

Note that the two operating points put band 15 at full scale 10 ppm apart, so the full-scale band ends carry an operating-point uncertainty of that size, more than the ±5 ppm of noise assumed for band ends. The planted fault `ring_band_msb_stuck` still reads coverage_low_ghz = 3.7089 at tt (limit 3.6). Its bands 8 to 15 at fine 0 miss their slots in the fine 0 chain, sized from the faulty band 0, and run again in a chain with long slots (285 CPU s in all).

## Second pass of the lane on whole words, not taken
Symptom: at tt the second pass of the lane simulated 11.70 ns (6,846 time points, 26,806 iterations, 1,521 CPU s on a loaded machine), 62% of the lane bench. Cause: the dividers are released after 0.7 ns and the pattern starts after 1.0 ns, although the ring is settled from its second cycle (0.34 ns). The 127-symbol window also begins mid-word, so its last word is captured a word late, and the pass then runs a fixed 2 ns more. Attempt: the dividers were released 20 ps after the first `clk0` rise that begins two cycles within 1% of the fitted period, the window became 8 whole words (128 symbols, 256 bits) from the first whole word after the dividers start, and the pass stopped two ring cycles after the `clk0` rise before the last capture edge. Word m holds the symbols sampled from `clk0` cycle 4m+1 after the dividers start and is captured on the `clk_word` edge after cycle 4m+8. Only those words were compared, against the window's own sent bits, because the PRBS7 bit stream repeats every 127 bits and the 8 words also matched 127 bits later. With 8 lead symbols each symbol was sampled by the next data phase, and the tt sub-eye rose from 39.73 to 43.19 mV, because the smallest sub-eye depends on which phase samples which symbol by about 3 mV. With 11 lead symbols the tt pass took 10.06 ns, 5,991 time points, 23,384 iterations and 1,079 CPU s on a lighter load, with 0 errors in 256 bits, a 39.89 mV and 0.436 UI sub-eye, 18.59 mV threshold margin and 9.92% model error (schematic, outside sign-off). Why it failed: in the sign-off run of a clean-clone `.ci/run` on commit 47b9a16, which also had the looser Newton tolerances below, the second pass at tt stopped at 0.12 ns with a time point that Newton did not solve in 303 iterations, while the lanes at ss_hot, ss_cold and ff_cold and at tt and ss_hot with doubled wires gave 0 errors in 256 bits at 3.6 to 4.4 CPU s a bit. At ss_hot the sub-eye fell from 35.83 to 34.94 mV while the model's rose from 41.67 to 42.21 mV on the same instants, so `lane.model_height_error_pct` read 20.80% against the 20% of `model_agreement` (24.20% with doubled wires, 15.00% before). The eye over any 32-symbol quarter of that window was larger than over the whole, so it is not a start-up effect. The window holds every PRBS7 context once, but contexts 8 to 11 are sampled by other data phases than in the 127-symbol window, and at ss_hot the lane loses about 1 mV on one of those pairs where the model does not, which says that the model's agreement at ss_hot is marginal rather than that either window is wrong. The first passes, which start their pattern at 1 ns, ran at every corner with the looser tolerances, so the early pattern start is the likely cause of the stop at tt, which was not investigated further. The second pass went back to the 127-symbol window and its 1 ns start.

## Simulation cost of the lane, fourth round
Symptom: the lane still cost about 5 CPU s a compared bit at tt, and the Newton iterations and tolerances had not been measured with trapezoidal integration. Cause: on a 3 ns copy of the tt pass-2 deck (the sign-off run's pass-1 operating point, trap with a 2 ps cap), ngspice took 1,684 time points and 6,595 Newton iterations, 3.92 a point against a floor of 2. The cap sets 1,500 of the points, and the other 184 follow the 60 corners of the PWL sources, after each of which ngspice cuts the step to a tenth. No truncation setting changed a point, and the iterations hardly follow the tolerances, because Newton converges quadratically from the last point (BSIM-CMG has no limiting and OSDI devices add no convergence test). Attempts (transistor lane, 3 ns at tt, differences at 94 clock edges and 55 sampling instants, CPU s at a load of 6 to 8, where a repeated reference took 404 and 388 s):

| Setting | Points | Iterations | CPU s | Clock edges, max | Slicer inputs, max / rms |
|---|---|---|---|---|---|
| reltol 1e-3 (earlier setting) | 1684 | 6595 | 404 | reference | reference |
| reltol 2e-3 | 1684 | 6459 (−2.1%) | 388 | 0.003 ps | 0.012 / 0.001 mV |
| reltol 3e-3 | 1684 | 6386 (−3.2%) | 391 | 0.005 ps | 0.035 / 0.004 mV |
| reltol 5e-3 | 1684 | 6303 (−4.4%) | 372 | 0.004 ps | 0.012 / 0.004 mV |
| vntol 1e-5 | 1684 | 6534 (−0.9%) | 383 | 0.003 ps | 0.006 / 0.001 mV |
| abstol 1e-10, vntol 1e-5 | 1684 | 6468 (−1.9%) | 395 | 0.007 ps | 0.005 / 0.001 mV |
| reltol 3e-3, abstol 1e-10, vntol 1e-5 | 1684 | 6266 (−5.0%) | 372 | 0.005 ps | 0.027 / 0.004 mV |
| reltol 5e-3, abstol 1e-10, vntol 1e-5 | 1684 | 6171 (−6.4%) | 271 | 0.016 ps | 0.053 / 0.009 mV |
| reltol 1e-2, abstol 1e-10, vntol 1e-4 | 1684 | 5890 (−10.7%) | 347 | 0.049 ps | 0.48 / 0.073 mV |
| chgtol 1e-13, or trtol 20 | 1684 | 6595 | 400, 398 | identical | identical |
| chgtol 1e-15 | 1686 | 6601 | 288 | 0.087 ps | 0.114 / 0.021 mV |
| minbreak 30 ps | 1522 (−9.6%) | not counted | 369 | 0.18 ps | 0.78 / 0.16 mV, and the run aborted at its stop time |

The supply current's mean moved by at most 0.025%. Fix: the lane runs at reltol 3e-3, abstol 1e-10 and vntol 1e-5. The whole tt pass 2 of the earlier 11.7 ns timeline (both settings side by side) took 25,582 iterations against 26,803 (−4.6%) and 1184 CPU s against 1259 (4.14 against 4.40 s a bit). The clock edges stayed within 0.010 ps and the slicer inputs within 0.039 mV. Both runs gave 0 errors in 286 bits, and the sub-eye at the sampling instants went from 39.716 to 39.723 mV at 0.4371 UI, with 0.1766 pJ a bit in both. The warm start and the pass-1 Newton converged at tt, ss_cold, ff_cold and ss_hot, within 0.72 mV of the earlier point at the cold corners. At tt two retimer flops settled the other way, which moved the first 0.6 ns of clock edges by up to 0.10 ps and the pass-1 ring period by 0.0003 ps. Reltol 5e-3 was not taken, because it moved the ring's fine bias by 2 mV at ff_cold. At ss_cold, on the codes of that run, the second pass at reltol 1e-3 failed its operating point from the first pass's point (354 CPU s) and from zero with every fallback (120 to 451 s each), and with the new tolerances Newton converged in 4 iterations. That lane gave 0 errors in 286 bits, a 36.58 mV and 0.431 UI sub-eye and 4.62 CPU s a bit for its second pass. Review L4's 2 CPU s a bit stays open. The tolerances cannot reach it, and the remaining levers are fewer time points (16 of every 56 source corners join flat segments at the same level, about 3% of the points) or fewer devices. Doubled wires and the second pass at ss_hot and ff_cold were not run with the new setting before the sign-off run. In the sign-off run on commit 4d76fdb every lane, at four corners with single and doubled wires, gave 0 errors in 286 bits at 3.6 to 4.3 CPU s a bit, with sub-eyes within 0.6 mV of the run on commit 0c8fb3f at tt, ss_hot and tt and ss_hot with doubled wires.

## One-point AC sweep reads as a failed run

Symptom: the first run of the peaking deck (`chain_peaking_g08`, tt, commit 54e4504) failed with "chain_peaking_p0_low.txt holds 1 samples". Cause: the 0 Hz stand-in was swept as `ac lin 2 10meg 20meg`, and ngspice wrote only its first point, while `read_columns` refuses a file of fewer than two samples, as it must for a crashed run. Fix: the stand-in is swept as `ac lin 3 10meg 30meg` and only its first point (10 MHz) is used. `response()` now checks every frequency of both files against the grid it expects.

## Peaking filter smeared before the source edge with a 64 GHz band

Symptom: with the ratio H_p/H_5 taken to 64 GHz and its departure from 1 rolled off from 32 GHz, the code 0 filter at tt had taps of up to 0.059 in the 32 samples before the source edge, and the samples dropped outside -32..767 summed to 1.5% in magnitude (ad-hoc script on build/peaktest/tt, tt). Cause: at code 0 the ratio is still 0.33 at 32 to 64 GHz (the degeneration is not bypassed), so the roll-off cut a large step out of the spectrum, and its ringing spread over tens of samples both ways. Fix: the AC sweep runs to 128 GHz (128 points a code, 0.3 s more) and the roll-off starts at 64 GHz, where the chain is 47 dB down. The dropped sum is then 0.65% at code 0 and 0.06 to 0.4% at the other codes. A whole-band ratio to 512 GHz without roll-off was also tried: it gave no better truncation (5.3% dropped at code 0), because the ratio stays far from 1 up to Nyquist.

## Slow tail of the peaking switch nodes on the 1 ns circle

Symptom: the samples of the code 0 filter far from the edge (512 to 768 and -256 to -64) sit at a nearly constant -2.7e-5 a sample instead of decaying (tt). Cause: the 20 kΩ resistors that give the floating switch nodes of the peaking capacitors a DC path add a pole and zero below 1 GHz, whose time constant (about 0.5 ns) folds around the 1 ns circle of the 1 GHz frequency step. Fix: none needed. Its effect on a pulse is under 0.02 mV (2.7e-5 times the sum of the pulse samples), and the error study below includes it.

## Cascade against transient chain decks is 1% of the cursor at tt

Symptom: `python3 benches/characterise.py --corner tt --peaking-check` (gain 7, commit 54e4504) gives a largest pulse difference of 0.40, 0.30 and 0.27 mV at peaking codes 0, 3 and 7, with cursor differences of +0.38, +0.30 and -0.27 mV against transient cursors of 30.9, 42.7 and 60.2 mV. At ss_hot the same figures are 0.08, 0.03 and 0.04 mV. Cause: not the truncation and not the gain code. Filters taken from an AC deck at gain 7 give the same differences within 0.001 mV, and the truncation is the same at both corners. What remains is the difference between the small-signal ratio and the transient decks, whose +1 step (133 mV at the source) is a larger signal for the CTLE at tt, where its gain is highest. Fix: none. The difference is a tenth of the cursor change of one peaking code (6 to 9%).

## Each ac command solves its own operating point

Symptom: the first peaking deck without a nodeset took 6.4 CPU s, 7604 operating point iterations for 16 `ac` commands (tt). Cause: ngspice solves a new operating point for every `ac`, and the deck then started from the default settings. Fix: the deck runs with the chain decks' settings and the source stepping trial, from the operating point of the gain 8 transient deck (`chain_g08_nodeset.sp`). In the characterisation it then takes 80 iterations and 0.8 CPU s; standalone, without the nodeset, 1.1 to 1.7 CPU s.

## Coarse gain band stopped on the plateau at one quarter

Symptom: from GAIN_SET 31 the first gain loop with a coarse band of 1/16 to 1/4 of all symbols left its coarse windows at gain 21 and walked down from there one 16-word window a code. GAIN_CAL took 1.97 µs against its 2.0 µs time-out (model `logic-bench` case `gain_start_31`, tt set of commit 3be926d, peaking not yet in the model). Cause: between gain 21 and 31 every +3 symbol lies above +3Δ and no ±1 symbol does yet, so the fraction of all symbols above the monitor sits at one quarter over ten codes. Fix: the coarse band is 3/32 to 5/32. From gain 31, GAIN_CAL then took 1.50 µs (same case, tt set of commit 54e4504).

## One gain window between peaking steps left the gain two codes short

Symptom: with one gain window between peaking windows, training on the tt set of commit 54e4504 ended on peaking 2, gain 12, h1_pct +7.0 at 0 and −300 ppm, against h1_pct −2.6 and a sub-eye of 64.9 mV at code 3 (peaking forced through the PEAK override, model, `logic-bench`). Cause: one peaking code moves the cursor by two gain codes there (gain 8 at code 4, 10 at code 3, 12 at code 2), and a gain window moves one code. The peaking decision at code 3 was taken with the gain still one code low, where the monitor threshold is not at the median of the +3 symbols. Fix: between peaking windows the gain loop runs until balance or a reversal, at most three 16-word windows.

## Noise-free peaking sums saturate on PRBS7

Symptom: noise-free at −300 ppm training still froze at code 2 (h1_pct +7.0) while 0 ppm froze at code 3 (h1_pct −2.6). The peaking sums were −130/130, −125/131, −108/130 and +110/128 at codes 5, 4, 3 and 2 (0 ppm) and −113/129 against +112/128 at codes 3 and 2 (−300 ppm), so the choice of the smaller magnitude was a tie decided by one or two symbols (model, `train`, tt set of commit 54e4504, `$display` added to a scratch copy of `gain_cal.sv`). Cause: without noise the other ISI of PRBS7 at the +3 level takes few values, all within 3·|h1| of the threshold at codes 2 and 3, so both sums are nearly ±N. Fix: the logic bench runs with the characterised slicer noise (4.1 mV rms). In 90 `train` runs (0 and ±300 ppm, seeds 1 to 5, reference phases 0, 500 and 1250 ps, noise 0 and 4.1 mV) training froze at code 3 every time after the later changes. Note that `train` takes the codes for the lane without noise, so at another corner a tie can still pick the neighbouring code. Dithering the monitor threshold in the peaking windows would break the tie in the logic and was not tried.

## CDR_REACQ failed on a limit cycle as long as a window

Symptom: with the peaking adapted (code 3, gain 10), `logic-bench` cases `ref_phase_04` and `ref_phase_11` ended in FAIL with code 11. Their lock-detect windows read 20/9, 19/10, 11/20, 18/10, 9/18, 19/10 and 10/18 up and down votes, the integral moving 28 to 60 LSB of its 256 limit, while the phase swung between 0.04 and 0.09 UI with a period of about 21 words (model, −300 ppm). With a 0.5 µs time-out `ref_phase_04` still failed. Cause: a 32-word window takes one and a half cycles of the limit cycle, so each window reads a third out of balance while the phase holds. Fix: in CDR_REACQ a window also passes when it and the window before it together hold at least 16 votes balanced within a quarter, with the integral quiet in both. The time-out stays at 16 ticks. All 37 cases pass.

## Last touch-up step gave a word error after lock

Symptom: with an extra post-cursor of 0.225, 0.235 and 0.25 of the pulse (sub-eye about 12 to 22 mV), `peak_pinned` ended with 1 word error after lock, while 0.22, 0.23, 0.24 and 0.26 had none (model, noise-free, +300 ppm). Cause: when the touch-up's last window changed the gain, `done` rose in the same word and LOCKED began while the words in flight still came from the old gain. Fix: a touch-up that ends on a change waits 8 words before `done`. All of 0.22 to 0.26 then pass.

## Pinned peaking case has a narrow window

Symptom: the case that holds the peaking code at 7 needs an extra post-cursor of at least 0.22 of the pulse, while with the characterised noise a post-cursor of 0.22 already gave 2 word errors and 0.24 gave 24 (sub-eye 14.6 mV). Cause: code 7 over-equalises the tt chain (h1_pct −17.7 at gain 5), so the post-cursor must exceed that and leaves a small eye. Fix: the case runs noise-free at a post-cursor of 0.24, which passes with margin from 0.22 to 0.26.

## Gain time-out out of reach with short windows

Symptom: once the gain windows were shortened to 4 and 16 words, the case that held GAIN_CAL to its time-out (monitor firing on 20% of the samples at random, from GAIN_SET 31) ended in FAIL with code 8 instead of 7, after 31 windows in 1.55 µs. Cause: every stage of GAIN_CAL ends within a bounded number of words, under the time-out at a locked word clock. Fix: the offset, gain, second offset and touch-up time-out cases run with the reference three times too fast from the entry to their state, so the ticks outrun the words, which is a reference far off as the logic sees it. The band search counts ticks itself, so its time-out stays out of reach from any environment (it ends after at most 49 ticks against 62).

## Monitor fraction at ff_cold stays at 0.047 after the touch-up

Symptom: on the ff_cold set the lane locked at peaking 3, gain 7 with `monitor_fraction = 0.0467` in LOCKED, far outside the 1/64 dead band around one eighth (model, `train --ppm 0 --words-after-lock 20000`, noise-free, ff_cold set characterised on commit c1ae096). With the characterised noise (3.48 mV rms, seeds 1 to 3, 0 and ±300 ppm) it read 0.061 to 0.088.

Cause: not a logic fault. One gain code carries the fraction across the whole band. A `$display` in a scratch copy of `gain_cal.sv` and `baize_logic.sv` gave these window counts (monitor bits per 1024 symbols) at peaking 3:

| Window | gain 7 | gain 8 |
|---|---|---|
| last gain (GAIN_CAL, 32 words) | 46, 49 | 221 |
| GAIN_TOUCH (16 words, scaled) | 44 | 224 |

Both stages stepped to 8, saw the reversal and kept 7, the nearer code (|49 − 128| = 79 against |221 − 128| = 93). The fraction in LOCKED equals the logic's own count, so the model figure and the logic count the same bits. The monitor trims stayed at 0 through OFFSET_RECAL (all four monitors), and the chain compression at gains 7 and 8 is +0.013 and +0.039, which is too small to matter. A scratch program on `model/link.cpp` gave the noise-free +3 samples at the loop's mean instant of phase 0 (122.2 ps): median 147.3 mV at gain 7 and 157.8 mV at gain 8 against the 150.1 mV monitor threshold, and 19% and 88% of the +3 symbols above it. One gain code is about 10 mV (7%) there, more than the spread of most +3 samples of PRBS7, so no code can reach the dead band. Gain 7 is also the nearer code in millivolts (2.8 against 7.7 mV). The same holds at ss_hot (gain 17 reads 0.105, gain 18 reads 0.20). Fix: none in the logic or the figure. doc/logic.md now says that the fraction in LOCKED can stay away from one eighth for this reason.

## Peaking window taken on a gain that no window had judged

Symptom: noise-free, ss_hot trained peaking 4, gain 15 at 0 and +300 ppm (sub-eye 42.6 mV, h1_pct −2.4) but peaking 3, gain 17 at −300 ppm (sub-eye 52.7 mV, h1_pct +0.7) (model, `train`, ss_hot set, commit c1ae096). With the characterised noise (4.9 mV rms) most code-4 runs showed errors after lock (up to 21 in 5000 words).

Cause: after the step from code 4 to code 3, the gain windows read 4, 22 and 106 of 1024 at gains 15, 16 and 17 and stepped to 18 in the third window. That was the cap of three windows, so the peaking window ran at gain 18, which no window had judged and which put 208 of 1024 symbols above the monitor. Its sum read +38 of 128 against −34 of 130 at code 4, and the reversal kept code 4. At −300 ppm, gain 17 read 112 (inside the band), so the peaking window ran there and kept code 3. A move of two gain codes that ends on a reversal needs four windows: one at the old gain, one at each new code, and one beyond.

Fix: four gain windows between peaking steps (commit b0d1422, `rtl/gain_cal.sv`). Noise-free ss_hot then trains peaking 3, gain 17 at 0 and ±300 ppm (sub-eye 52.3 to 52.7 mV). tt, ss_cold and ff_cold train the same codes as before. The cap is not reached on the tt set, so the GAIN_CAL times of the logic bench are unchanged (499 to 752 words). `python3 benches/logic.py`: 37 cases, failures = 0, reset_unknown_outputs = 0. `make logic-lint` clean, `make logic-selfcheck` failures = 0. tests/faults/logic_edge_bit_index.patch still applies and gives failures = 24.

## With noise, ss_hot training still picks code 4 in a third of the runs

Symptom: with the characterised noise (4.8968 mV rms), 0 and ±300 ppm and seeds 1 to 10 (30 runs, `train --words-after-lock 5000`), training froze at code 4 in 10 runs before the fix and 11 runs after it. Nine of the 11 code-4 runs ended with errors after lock (the model's `errors` figure, 1 to 21 in 5000 words). Every code-3 run was error-free. The other three corners trained the same code with and without noise (below).

Cause: two mechanisms, from the scratch `$display` (model, ss_hot, after b0d1422).

- The noise guard freezes code 4 (8 of the 11 code-4 runs: 0 ppm seeds 1 and 4, +300 ppm seeds 1, 4, 7 and 9, −300 ppm seeds 6 and 10). The code-4 window summed −17 to −20 of about 129, inside 2√N (22.7), so the code never tried 3. Noise-free the same window summed −34.
- The magnitude comparison at the reversal is a coin toss (the other 3 runs). With noise the code-4 sums read −18 to −30 of about 130 and the code-3 sums +12 to +37 of about 128. At −300 ppm seed 3 the sums were −25/133 and +26/128 and the reversal kept code 4. At 0 ppm seed 2 and +300 ppm seed 2 the gain at code 3 ended on 18 by a reversal (154 against 88 at 17), the peaking window then read 163 to 179 and +30 to +37, and code 4 was kept.

The sum weighs h1 against the spread of the other ISI and the noise, so with noise the two codes give sums of similar size although code 3 opens the sub-eye by 10 mV. Dithering the monitor threshold would only make the noise-free training behave like the noisy one, which here picks the worse code more often, so it was not built.

A narrower guard or longer peaking windows would only move runs from the first mechanism to the second, because with noise the expected sums of the two codes are of similar size (about −20 and +20 of 129). Proposed fix, not built: at a reversal, compare the two codes by an eye measure instead of the sum. Move the monitor to just above the hi threshold (for example mon 4, 2.25Δ) for one window at each code and count the +3 decisions whose monitor bit is 0, which are the +3 symbols within Δ/4 of the hi slicer. The code with fewer of them has the larger upper sub-eye. That needs the gain calibration to drive the monitor level, a second pair of windows after each reversal (about 80 words) and its own bench cases, so it was not attempted in this block.

## Peaking code with and without noise

`train`, 0 and ±300 ppm, noise-free and with the parameter file's slicer_noise_mv_rms at seeds 1 to 3, after b0d1422 (model):

| Corner | noise-free | with noise (9 runs) |
|---|---|---|
| tt | 3 at every rate | 3 in 9 |
| ss_hot | 3 at every rate | 3 in 4, 4 in 5 |
| ss_cold | 2 at every rate | 2 in 9 |
| ff_cold | 3 at every rate | 3 in 9 |

Before b0d1422 the noise-free ss_hot runs gave 4 at 0 and +300 ppm and 3 at −300 ppm.

ss_cold freezes at code 2 with h1_pct +4.1. Its noise-free sums were −129/129 at code 3 (saturated) and +96/130 at code 2, so the reversal kept code 2. Whether code 3 opens a larger sub-eye there was not checked.

## GAIN_CAL time after b0d1422

From the entry to GAIN_CAL to OFFSET_RECAL, counted in word cycles by the scratch `$display` (model, noise-free, 0 and ±300 ppm): tt 499, ss_hot 462 to 501, ss_cold 538, ff_cold 404. That is at most 1.1 µs at a 500 MHz word clock against the 2.0 µs time-out. On the tt set of the logic bench the cap of four is never reached, so every case takes the same number of words as before (499 to 752).

## Lane lock point from a PRBS-first sweep, not taken

Symptom: the first version of the lock-point pass 1 sent its 20 PRBS7 symbols from 1.0 ns and alternating +3 and -3 after them, at a UI 3% longer than 62.5 ps, and at tt (schematic, `benches/lane.py --corner tt --tag lock` on commit 4dfbf7f, outside sign-off) it failed with 3 early and 11 late edge votes within a quarter UI of the edge clocks. Cause: the crossings arrive only 86 ps after the source (pass-1 `delay_ps`), but the alternating part began at 2.29 ns and the last readable decision lies 0.75 ring periods before the 4.28 ns stop, so only 16 alternating votes were taken. The lane's ring ran at 249.40 ps on the trained codes (band 9, fine 266), 0.24% fast of the model's 250 ps, so those votes swept from −35 to +3 ps about their clocks, 0.6 UI, and the balance instant near +2 ps sat at the end of the sweep. Fix: the alternating part starts at 0.4 ns and the PRBS7 symbols follow it, ending 0.2 ns before the stop, and the UI is 3.5% long. The 36 alternating symbols then sweep about 1.0 UI at tt (votes from −35.7 to +26.2 ps), which gave a balance instant of 3.14 ± 1.62 ps from 8 early and 13 late votes in the window, with no vote on the wrong side (commit d77c9c2).

## Lane placed on a delay from three PRBS crossings

Symptom: with the lock instant from the edge votes (3.14 ± 1.62 ps at tt, schematic, `benches/lane.py --corner tt --tag lock` on commit d77c9c2, outside sign-off), the second pass counted 26 early and 9 late edge votes over its compared window (`edge_vote_balance` 0.486), so the edge slicers sampled before most crossings. Cause: the placement used the mean delay of the first pass's 20 PRBS7 symbols, which hold only 3 symmetric transitions (`crossing_phase` `crossings = 3`). Over the 32 symmetric transitions of the second pass, taken from its waveform, the crossings came a mean 1.5 ps and a median 2.4 ps later than that delay put them (spread −5.0 to +7.7 ps). With the edge instant of the first pass, those crossings predict 22 early and 10 late votes, close to the 26 and 9 counted from `dout`, so the edge instant was right and the delay was not. Fix: the 20 delay symbols became pairs of a PRBS7 level and its negative (levels 10 to 19), which give about 12 symmetric transitions between random neighbours, and the placement takes their median delay, because a loop balances counts and not mean times.

## Lane lock point leaves the edge votes a little late

Symptom: with the placement on the median delay of the pair crossings, the second pass counted 14 early and 21 late edge votes at tt (`edge_vote_balance` −0.200) and 13 early and 22 late at ss_hot (−0.257), schematic, `benches/lane.py --corner tt --tag lock2` and `--corner ss_hot --tag lock2` on commit ab5378c, outside sign-off. The pass-1 balance instants were 3.14 ± 1.62 ps at tt and 3.67 ± 0.73 ps at ss_hot, with no vote on the wrong side. Cause: not found. About 3.5 surplus late votes of 35 at a vote density of about 2.5 a ps over the pass-2 crossing spread put the placement about 1.4 ps early, within the tt resolution but twice the ss_hot one. Candidates are the pass-1 UI, 3.7% longer than the pass-2 UI, which changes the spread of the pair crossings, the 12 pair crossings against the 32 of the compared window, and the slope of the ±1 crossings against the alternating ±3 ones that set the balance instant. Fix: none yet. A second figure from the pass-2 latch outputs (the same vote offsets taken on the compared window) would show which.

## Model agreement at ss_hot on the lane's own lock point

Symptom: at ss_hot (commit ab5378c, schematic, outside sign-off) the lane's sub-eye at the sampling instants was 30.35 mV and 0.354 UI with 0 errors in 294 bits, and the model's at the same instants 36.46 mV, so `model_height_error_pct` read 20.12% against the 20% of `model_agreement`. Before the lock point the crossings sat on `clk1`. The lock point puts them 4.07 ps after the `clk1` rise, so every data phase samples about 4 ps earlier in its eye (`sampling_phase0_ui` 0.449). Cause: the earlier samples. The old placement with the same characterisation, codes (band 13, fine 483, peak 5, gain 14) and model, run from a copy of commit ab5378c with the lane bench of commit 3be926d, gave 35.96 mV, 0.357 UI and 17.18 mV of threshold margin against the model's 41.68 mV (15.93%), with data phase 0 at 0.535 UI after the delayed symbol start against 0.449 UI. So at ss_hot the loop's own lock point costs 5.6 mV of sub-eye and 7.3 mV of threshold margin, while the model's eye loses 5.2 mV, so the relative error grows because the lane's eye is smaller. At tt the same change gained 1.3 mV (41.06 against 39.72 mV). Fix: none. Review row T1 (adapting the peaking at the loop's instant) is the planned answer, and `model_agreement` stays open at ss_hot.

## Clock phases from static gate loads

Symptom: the characterisation put `clk1` to `clk7` 3.2 to 13.0 ps early against `clk0` at tt (held carry deck, `clock_phase_error_ps 0 -5.96 -13.03 -3.23 -10.03 -5.99 -13.01 -6.07`), while the first pass of the transistor lane at tt put them at 0, +1.13, -7.09, +2.50, -5.37, +1.16, -7.09, +1.07 ps (pass 1 only, band 9 fine 266 from the committed tt set, averaged over the clk_word period from 1584 to 3579 ps). At ss_cold the held carry deck gave 0, -5.48, -12.32, -2.99, -9.69, -5.47, -12.31, -5.49 ps and the lane's first pass 0, +0.29, -7.36, +1.85, -5.49, +0.31, -7.29, +0.33 ps (band 11 fine 618, 1602 to 3596 ps). Cause: the held deck loads each clock buffer with one idle inverter holding all the gate fins of that clock (`lane_clock_loads()`, 105/89 fins on `clk0`). An idle inverter's output swings with the clock, so its Miller charge and its share between NMOS and PMOS do not match the StrongARM tails and precharge devices, the retimers' pass gates and local complements and the divider's input stage. The data that the slicers see is not the cause: over the same pass, a clk_word period with data at the slicers and one with the pattern ended moved the phases by at most 0.14 ps. Fix: a new deck (`lane_clocks`) takes the ring, clock buffers, the 20 slicers, the retimer, the divider and both 1:2 stages from the lane's own netlist and drives them as in the lane, with a PRBS7 on each tap pair and the dividers released just after the first `clk0` edge. At tt with a 2 ps step limit it puts every phase within 0.13 ps of the lane's first pass. As committed (4 ps, the operating point walked down from 125 C) it puts them within 0.43 ps at tt and 0.37 ps at ss_cold, and within 0.12 ps at ff_cold, where it runs at 2 ps (lane's first pass at band 5 fine 287: 0, +1.47, -5.40, +2.48, -4.13, +1.48, -5.43, +1.36 ps). At ss_hot it puts them within 0.24 ps (lane's first pass at band 13 fine 483: 0, +0.84, -9.62, +2.84, -7.23, +0.87, -9.56, +0.90 ps).

## Slicer clock pins as gate loads

Symptom: with the slicers replaced by idle inverters of their clock-pin fins and the retimer inputs driven by sources, the deck put the odd clocks 1.5 to 1.7 ps earlier than the deck with real slicers (tt, 4 ps step, 61 CPU s for 2.8 ns against 143 CPU s). Cause: the same idle-inverter load, now only on the slicer pins. Fix: none; the deck keeps the 20 real slicers, which the latency needs anyway to mark the sampling instants.

## Step limit of the lane clock deck

Symptom: a 4 ps step limit moved the phases by up to 0.49 ps against a 2 ps run of the same deck (tt), and the node shunt that the operating point needed at tt moved them by another 0.2 ps. Cause: the ring and buffer edges are integrated with fewer points. Fix: the deck stays at 4 ps, which costs about 60% of a 2 ps run. Without the shunt it lies 0.43 ps or less from the lane at tt (characterisation run on commit f40d23f).

## Deserialiser latency was a structural bound

Symptom: `deser_latency_ps` was typed in as 16 ring periods (4000 ps), so the model put each dout word 16 ring cycles after its last sample. Cause: no deck carried a sample through the retimers and 1:2 stages. Fix: the lane clock deck reads every slicer's decision half a period after its own clock, finds the four whole cycles that each dout word carries, and takes the time from the last sampling instant of those cycles (`clk7` of the last cycle) to the mean crossing of the dout bits that changed. At tt it is 498.3 ps (537.9 ps from the last data-phase instant), so the model takes 2 whole ring cycles instead of 16. The model converts the latency at the nominal 250 ps and rounds up after taking away an eighth of a period, so 498 ps lies 33 ps inside the count of 2 cycles. With the tt set of `tests/cases/model_params_tt.txt` edited to these phases and this latency, `baize_model train --ppm 300` locked at 3.33 µs (3.46 µs before) with a 40.2 mV sub-eye (34.7 mV before) and no errors, and `logic-bench` ran 24 cases with no failure.

## Operating point of the lane clock deck

Symptom: at tt, source stepping without the node shunt found the deck's operating point in one run (a trial deck) and failed in the characterisation run on a deck that differed by 1 uV of tap common mode, and gmin stepping failed after it. The two failed attempts cost about 90 CPU s at tt before dynamic gmin stepping with the node shunt converged (417 CPU s for the deck in all). At ss_hot source stepping with the shunt failed and dynamic gmin stepping with it converged, and at ff_cold both failed with the shunt. Cause: several hundred latches, flops and SR latches hold a state at DC while the ring is stopped, so the operating point is one of many and Newton wanders. Fix: as in the lane, the deck first finds its point at 125 C with Newton and source stepping (gminsteps=0, 334 iterations and 19 CPU s with the TT models, 463 iterations with the FF models), walks it down through 25 C below that, and starts the corner's deck from it as a nodeset (11 Newton iterations at tt). At ss_hot, which is at 125 C already, Newton and source stepping found the point in 416 iterations. The node shunt is no longer needed at any corner, and at tt it had moved the clock edges by about 0.2 ps.

## Step limit of the lane clock deck at ff_cold

Symptom: at ff_cold the deck stalled with a 4 ps step limit and ran again at 2 ps, 482 CPU s in all. Cause: the ring decks stall at 4 ps at ff_cold for the same reason (Newton at iref). Fix: the deck's title starts with the ring's, so it takes the 2 ps limit that the ring decks settled on and pays no stalled run.

## Cost of the lane clock deck

Symptom: in the characterisation runs on commit f40d23f the deck costs 131.6 CPU s at tt (19.2 s of it the operating point at 125 C), 183.2 CPU s at ss_cold, 164.5 CPU s at ss_hot and 219.3 CPU s at ff_cold (2 ps step limit). The whole characterisation went from 130.9 to 270.8 CPU s at tt and from 220.8 to 413.2 CPU s at ss_cold, where 15% was allowed (eight benches shared the eight cores, and the other deck kinds moved by up to 50% between runs of the same code). Cause: the deck holds 3866 transistors (retimer 816, 1:2 stages 482 and 2 x 800, slicers 660, ring and buffers 228, dividers 80) for 2.6 ns. Device evaluation takes 82% of the time, at about 4 Newton iterations a time point. The length is set twice over: the phases need one whole clk_word period (8 ring cycles) after the dividers start, and the first dout word that carries real decisions is the second one after the release, about 2.25 ns after it. Dropping the 1:2 stages would leave no dout word, and slicers replaced by their clock-pin gate fins moved the odd clocks by 1.5 to 1.7 ps. Fix: not found. The 4 ps step, the release of the dividers at the first clk0 edge and the warm operating point took the deck from 385 CPU s (5 ns at 2 ps) to 132 CPU s at tt. The cost stays open.

## Model latency close to a whole cycle at ss_hot

Symptom: the deserialiser latency is 498.3 ps at tt, 512.7 ps at ss_cold, 481.7 ps at ff_cold and 523.7 ps at ss_hot, and the model rounds it to whole ring cycles at the nominal 250 ps after taking away an eighth of a period, so the count of 2 cycles changes to 3 above 531.25 ps. At ss_hot the latency lies 8 ps inside the count. Cause: the real dout changes about 20 ps after the falling edge of clk_1g, which itself comes half a ring period after a clk0 rising edge plus the divider delay, while the model changes dout on a clk0 rising edge. Fix: none in the characterisation. The characterisation prints how far inside its count the latency lies.

## Divider reset synchroniser and the lane's warm start

Symptom: with the two synchroniser flops of `clk_div` clocked by a local clock pair of their own (a 2-fin inverter from `clk0` and a 2-fin inverter back), the whole-lane warm start at 125 °C failed at tt (codes band 9, fine 266, gain 7): source stepping failed after 137.6 CPU s and every node came out nan. Pass 1 then found its own point from zero at 25 °C by source stepping, so it cost 557.5 CPU s against 480 in the sign-off run on commit 4d76fdb (`python3 benches/lane.py --corner tt` on commit d5299cf). Cause: not found. The operating point itself is well defined (in that pass 1 every synchroniser node sits within a few µV of a rail, apart from the stack nodes between two off PMOS), so the trouble is in the path of the source stepping. The same 125 °C warm-start deck converged in 49.6 CPU s with the divider before the change. It still failed with the toggles' reset tied straight to `div_rst` (flops and clock pair kept), and with the flops removed and the clock pair kept. With the flops on `clk` and the divider's own `clk_n` and no clock pair it converged in 43.9 CPU s. Dropped attempt: the flops on `clk` and `clk_n` (commit 309fc82). With that circuit the logic trained to fine 265 at tt, the warm start at 125 °C failed again (119.7 CPU s) and pass 1 from zero failed its source stepping as well, so the lane was stopped in gmin stepping and the change reverted (commit 2ef6247). At ss_cold the same circuit found the warm start at 125 °C and 25 °C in 32.4 CPU s. Not fixed: the lane at tt finds pass 1 from zero, about 80 CPU s more than the warm start would cost, and the warm start at 125 °C is fragile to small changes of circuit and codes.

## Edge count of the reset bench near the decision point

Symptom: the first version of `benches/div_reset.sp` counted the `clk0` rising edges from the release of `div_rst` to the edge that launches the dividers' reset, and read one edge instead of two for releases 0 to 11 ps after the `clk0` crossing at tt. Cause: the first flop samples on its own clock, which trails the `clk0` crossing by an inverter and the time its pass gates take to close, so a release up to about 12 ps after the crossing is still taken by that edge. Fix: the bench prints the start of the dividers (the first `clk_2g` rise) in `clk0` periods after the release and the launch delay of the reset from its `clk0` edge. Every case must start 1 to 3 periods after its release, all fifteen starts must lie within one period (a lost or extra cycle spans more), and every launch delay must agree within 1 ps.

## Operating point of the reset bench at ss_cold

Symptom: the reset bench, with fifteen dividers each loaded by the gate load of both 1:2 stages as MOS capacitors (drain, source and body on one rail, as `benches/div_check.sp` does), found no operating point at ss_cold: dynamic gmin, true gmin and source stepping all failed, with singular-matrix warnings on the load devices. With each load made an idle inverter the warnings moved to a clock driver node and the operating point still failed. Cause: at -40 °C the stack nodes between two off PMOS in the toggles and synchroniser flops float at DC on leakage alone, as in the lane (`lane_operating_point`), and fifteen dividers hold 150 of them. Fix: idle-inverter loads and `rshunt=1e9` (under 1 nA a node). Dynamic gmin stepping then found the point, and the bench gave 0 fails at ss_cold (commit f6f2dc5).

## Hierarchical names in an ngspice loop

Symptom: in a `foreach k` loop, `v(xcase$k.clk0)` expanded to `v(xcase)` and `echo release$k_ok` to `release`. Cause: ngspice reads the dot and the underscore as part of the variable's name. Fix: `{$k}`, as in `v(xcase{$k}.clk0)`.

## Deserialiser bench after the synchroniser

Symptom: `benches/deser_order.sp` releases `rst` at 555 to 565 ps and expects the dividers to start on the `clk0` falling edge near 640 ps, which the synchroniser delays by two `clk0` periods. Fix: the bench releases at 55 to 65 ps. With the first version of the synchroniser it gave 0 errors in 320 bits from symbol 0, `dout` setup and hold of 498.88 and 491.88 ps (`benches/run_deck.sh benches/deser_order.sp tt`).

## Threshold margin of the lane at ss_cold after the synchroniser

Symptom: the lane at ss_cold with the synchroniser (`python3 benches/lane.py --corner ss_cold` on commit f6f2dc5) gave 0 errors in 294 bits, but a 34.06 mV and 0.364 UI sub-eye and a 5.29 mV threshold margin, against 36.59 mV, 0.431 UI and 12.46 mV in the sign-off run on commit 4d76fdb. Cause: not separated. The logic trained gain 7 on the model where the sign-off run trained gain 8 (band 11 and fine 618 in both), and the synchroniser adds 4 + 4 fins of gate to `clk0`, which moves the characterised clock phases. The gain code at ss_cold already flipped between 7 and 8 from run to run (`jtol_20mhz_stretch`). Fix: none yet. A lane at ss_cold on gain 8 with the synchroniser would tell the two apart.

## Top of the ring band plan at ss_hot

Symptom: the top band of the ring reached 4.501 GHz at ss_hot and 4.358 GHz with every wire load doubled (sign-off run on commit 4d76fdb), against 4.4 GHz for `ring_high` and `wire2_ring_high`, with `band_overlap_min` at 0.333 there. Cause: the ring runs out of frequency, not the mirrors out of headroom. At ss_hot with doubled wires (held runs of the ring bench deck with a 0 V probe in the header, schematic) the header carried 28.0 µA at band 0, fine 0 and 97.5 µA at band 15, fine 1023 (3.48:1, against 4.18:1 from the fin ratios), while the frequency rose only from 1.958 to 4.358 GHz (2.23:1). `vrp` rose from 0.320 to 0.469 V over that range and I/(f·vrp) stayed at 45 to 48 fF, so each cycle takes more charge as the ring speeds up. The header kept 0.2 V of drain voltage at the top band. The band steps shrink toward the top as the fine span does, so every overlap but one had room: about 0.50 at the band0 steps, 0.41 to 0.44 at the band1 and band2 steps and 0.333 at band 7 to 8. Fix: every band gets more ring current. `Nmir` went from 30 to 36 fins and `Nmir_b2` from 13 to 16 with it (band2 ratio 1.433 to 1.444), and the band0 step from 1.095 to 1.105 (`Nsum_b0` 9 to 10 fins). The ring then spans 2.64 to 6.35 GHz at tt, 2.25 to 4.83 GHz at ss_hot (2.18 to 4.68 GHz with doubled wires), 2.25 to 5.51 GHz at ss_cold and 3.23 to 8.26 GHz at ff_cold (ring bench, schematic, commit 6203199), with band overlaps of at least 0.419, 0.374, 0.356 and 0.439. At tt the header carries 36.8 µA at band 0, fine 0 and 134.7 µA at band 15, fine 1023, against 31.5 and 115.7 µA before (held runs with a header probe, schematic).

The band2 ratio has a window of about 1%. A lower ratio brings band 7 down against band 8 at ss_hot, and a higher one widens the band2 steps (bands 3 to 4 and 11 to 12) at ss_cold. With `Nmir` at 35 and `Nmir_b2` at 15 (ratio 1.429) the overlap at band 7 to 8 read 0.324 at ss_hot with single and with doubled wires (ring bench, schematic), against 0.380 with 34 and 15 fins (ratio 1.441, band runs of the ring bench only). Note that `Nmir` alone must never change, because it sets the band2 ratio with `Nmir_b2`. A first try with `Nmir` at 34 and `Nmir_b2` still at 13 (ratio 1.382) gave 0.283 at band 7 to 8 and 0.70 at bands 3 to 4 at ff_cold (band runs of the ring bench only).

Attempt, not taken: spread the overlap evenly by raising every band bit (`Nsum_b0` 11, `Npref` 64 with `Npref_b1` 14, `Nmir` 32 with `Nmir_b2` 16, `Nphead_b3` 25). In the band runs of the ring bench with doubled wires at ss_hot the top rose to 4.556 GHz with every overlap at least 0.351, but at ss_cold the band2 steps overlapped by only 0.267 and 0.271 and the band0 steps by 0.317 to 0.330. Why it failed: the band steps do not scale with the fine span in the same way at every corner. For the same 106/95 ratio the band0 step read 1.062 at ss_hot with doubled wires and 1.075 at ss_cold and ff_cold, while the fine span of band 0 read 1.108, 1.113 and 1.127. ss_cold therefore bounds band bits 0 to 2 and ss_hot bounds band bit 3, and the earlier ratios were already close to both bounds.

## Proportional step at the operating code

Symptom: after the band change the proportional steps at the ring bench's operating code read 676.0 ppm (big) and 149.6 ppm (small) at ss_hot with doubled wires and 681.5 and 150.9 ppm with single wires, under the 697.4 and 154.4 ppm of the sign-off run on commit 4d76fdb, with `Nmir` at 35 fins. Cause: the step is 9 or 2 fine LSB against 7552 LSB of base plus the fine code, times the ring's frequency-to-current slope at 4 GHz, which is about 0.61 at ss_hot. The slope belongs to the ring at that frequency and did not change, so the operating code moved the step most (band 12, fine 510 and band 11, fine 583 against band 13, fine 466 before, where the same bench read 697.4 ppm). Across the fine range the big step at ss_hot runs from about 730 to 640 ppm. Fix: with `Nmir` at 36 the operating code at ss_hot fell to 409 in band 11, and the steps read 703.4 and 155.7 ppm. At ff_cold they read 1043.0 and 230.9 ppm on fine 236 in band 3, against 1034.0 and 228.8 ppm before. The ratio of the largest to the smallest step over the four corners stays 1.48, so a band plan can move both ends of that range together but cannot narrow it.

## Operating points of the ring decks at the cold corners

Symptom: at ff_cold the ring bench on the new sizes logged `held_b03_f0237_p000: operating point failed from 'rshunt=1e9 noopiter'` with single and with doubled wires, and a held run at band 0, fine 0 with the earlier sizes did the same (exploration deck built from the ring bench's functions). At ss_cold every deck of both ring bench runs found its operating point with the first setting, and at ss_hot the characterisation's ring decks found theirs from a neighbouring deck (63 converged, 0 failed). Cause: the one described under "Operating point of the ring at the cold and slow corners", which the band change did not touch. Fix: none needed. The next setting converged each time, at a cost of a few CPU seconds.

## Steps read against a held run on another operating point

Symptom: at tt with doubled wires the ring bench read the steps at band 7, fine 540 as +795.4 and −855.5 ppm (big) and +153.1 and −212.3 ppm (small), and the fine step there as 60.7 ppm, where the carries at 511 and 255 in the same band read 99.9 and 103.3 ppm. An earlier run at tt with `Nmir` at 35 fins did the same at band 7, fine 422 (+827.1 and −877.2, +164.6 and −213.0 ppm). Cause: the held run at the operating code failed dynamic gmin stepping and took true gmin stepping (2710 operating-point iterations against about 1100 for the other held runs), and ended with `xbias.pgate` 0.16 mV and `xdco.pbase` 0.14 mV under the points of the other runs. Every step is read against that run, so each one carries the same offset of −30 to −38 ppm, and the mean magnitudes of the up and down steps (825 and 183 ppm) are the steps. Fix: none yet. A held step run could start from the base run's operating point, as the carry runs do, but a nodeset from a neighbouring code did not converge in an earlier attempt, so that was not tried here. `ring.prop_small_ppm` printed 153.1 ppm in that run.

## Tap-to-slicer delay of the mid pair

Symptom: review row V5 expected the outer pairs to sample about 6.25 ps later than the mid pair, because their
operating transmission gates (16-fin PMOS, 4-fin NMOS, about 760 Ω at tt) and calibration loads sit in their
lines and the mid line had none. Measured with the ladder bench on the committed circuit (commit 255e578 bench,
`benches/run_deck.sh benches/ladder_taps.sp tt`, schematic), the tap-to-slicer delay of the hi, lo and monitor
pairs is only 0.85 to 0.88 ps at tt (1.08 to 1.10 ps at ss_hot, 0.87 to 0.96 ps at ss_cold) and that of the mid
pair 0. The delay from the VGA output to the slicer inputs, which sets where each pair samples, is 6.90 ps (hi),
6.01 ps (mid), 6.10 ps (lo) and 8.29 ps (monitor) at tt. Cause: a 4-fin StrongARM input is about 0.2 fF, so a
gate's own channel and junction capacitance is most of its load, and the string positions and tap loads (the
p cascode and Rmon branch on tp3, two operating gates on tn1) set the pair delays more than the gate does.
Fix: matched gates in the mid lines (8-fin NMOS and 32-fin PMOS always on, twice the operating gate for the
eight slicers on each line, with a held-off 4 + 4-fin calibration load), and the calibration taps moved to the
internal string node. The tap-to-slicer delays of the four pairs then agree within 0.026 ps at tt, 0.046 ps
at ss_hot and 0.110 ps at ss_cold (commit dd38c8d), with every threshold within 0.01 mV of its old value and
Δ, read through the mid slicer inputs, 0.07 to 0.10 mV higher because of the gate's drop under the slicers'
input leakage.

## Tap bandwidth after the mid dummy gates

Symptom: with the mid dummy gates (commit dd38c8d), the 12 GHz gain from the VGA output fell by 0.63 to 0.69 dB
on every pair at tt (hi −2.16 to −2.79 dB, mid −1.78 to −2.47 dB, lo −1.49 to −2.14 dB, monitor −2.72 to
−3.39 dB), and the monitor pair no longer meets 12 GHz at tt and ss_hot (−3.42 dB). Against its own DC gain
(−0.29 dB at tt, −0.32 dB at ss_hot, from the DC print added in commit 0616ef0) the monitor pair is −3.10 dB at
12 GHz at tt and −3.11 dB at ss_hot. The chain pulse of the characterisation at tt (peaking 5,
`python3 benches/characterise.py --corner tt`) lost 2.8% of its peak (52.31 to 50.87 mV at gain 7, 56.78 to
55.22 mV at gain 8) and peaks 3.9 ps later. The VGA-to-slicer delays rose by 1.1 to 2.7 ps, so the mid pair,
which holds the edge slicers, now samples 0.69 ps after the hi pair and 1.38 ps after the lo pair, where before
it sampled 0.89 ps before the hi pair and 0.09 ps before the lo pair. Cause: the 40-fin gate's channel
capacitance sits on the string's middle node, and every tap hangs from the same string. Fix: none taken. AC
runs of the tap ladder with its 20 slicers (clocks held low, not committed) showed that a monitor cascode of
16 fins instead of 32 wins back 0.32 dB on the monitor pair and 8 fins 0.50 dB, and 1 + 1-fin calibration
gates 0.06 dB. The 16-fin cascode was dropped, because the operating points of the ladder bench showed the
monitor threshold at code 31 fall by 1.9 mV at tt and 5.0 mV at ss_hot and ss_cold, and the threshold at code
16 by 0.5 to 1 mV, as the cascode runs out of headroom.

## Dummy gate of the operating size

Symptom: a mid dummy of the operating gate's own size (4 + 16 fins, 2 + 2-fin calibration load) gave a mid
tap-to-slicer delay of 0.89 ps against 0.57 to 0.80 ps on the other sides with the clocks held low, and 1.69 ps
against 0.96 to 1.22 ps with them held high (AC runs, not committed), and still cost 0.3 dB of 12 GHz gain on
every pair. Cause: the mid lines carry eight slicers each and the other lines four, so the same gate is not
matched. Dropped in favour of the double gate.

## Matched gates in the mid tap lines, not taken

Symptom: the matched mid-line gates above (commit dd38c8d) brought the four pairs' tap-to-slicer delays within 0.03 ps at tt, but took 0.63 to 0.69 dB of 12 GHz gain from every pair and left the monitor pair at −3.39 dB at tt and −3.42 dB at ss_hot against the 12 GHz budget, while the mid pair, which holds the edge slicers, moved from 0.89 ps before the hi pair to 0.69 ps after it in the delay from the VGA output. Cause: review row V5 had estimated 6.25 ps of tap-to-slicer skew, and the ladder bench measured 0.85 to 0.88 ps without the gates (1.08 to 1.10 ps at ss_hot, 0.87 to 0.96 ps at ss_cold), because a 4-fin StrongARM input is only about 0.2 fF and the string positions and tap loads set the pair delays more than the operating gates do. Fix: the gates were reverted, and the ladder bench keeps the print of every pair's tap-to-slicer delay, its VGA-to-slicer delay and its DC gain (`benches/run_deck.sh benches/ladder_taps.sp tt`: tap-to-slicer spread 0.878 ps, VGA-to-slicer delays 6.90, 6.01, 6.10 and 8.29 ps on the hi, mid, lo and monitor pairs).

## Lane at its own lock point, not taken

Symptom: with the second pass placed at the balance point of the lane's own edge slicers (first attempt, commit ab5378c), the ss_hot lane on the codes trained with every repair of this round (band 11, fine 425, peak 5, gain 14) gave 0 errors in 270 bits and a 29.58 mV, 0.348 UI sub-eye, but the model's sub-eye at the lane's instants read 35.96 mV, 21.58% over it, against the 20% of `model_agreement` (`python3 benches/lane.py --corner ss_hot --tag early` on commit 6642a53's tree, schematic). The same placement at ss_cold gave 0 errors in 270 bits, a 49.97 mV and 0.461 UI sub-eye and 15.16% (band 9, fine 578, peak 2, gain 13), and the lock point itself was found to ±0.78 ps at ss_hot and ±0.84 ps at ss_cold, with the lane's data phase 0 1.26 and 1.61 ps before the model's and the lane's clock phases within 0.34 and 0.53 ps of the characterised ones. In the compared window of both runs the edge votes read 13 early against 20 late (`edge_vote_balance` −0.21), so the second pass lands about 1.4 ps off the balance point, and moving it there would sample still earlier. Cause: at the loop's own instant the ss_hot lane samples about 4 ps earlier in its eye than with the crossings on `clk1`, where the eye closes faster in transistors than in the model. The same trade was seen on the earlier codes (peak 5, gain 14, band 13), where the placement moved the agreement from 15.93% to 20.12% (commit ab5378c, outside sign-off). Fix: the second pass keeps the `clk1` placement, and the lane prints its own balance point (`lane.lock_instant_ps`, `lane.lock_placement_ps`), the votes of its compared window and the model's phase beside its own. The model's agreement near the edge of the ss_hot eye is the open cause (`lane_lock_point` in `signoff/pending`).

## Lane clock deck drove the old reset port

Symptom: after the divider reset synchroniser was merged, every characterisation stopped with "no dout word carries the decisions of four whole cycles" (tt, ss_hot, ss_cold and ff_cold, `python3 benches/lane.py` outside sign-off). Cause: the lane clock deck drove a net `rst`, while the lane netlist it copies had renamed the divider's reset port to `div_rst`, so the dividers never left reset. Fix: the deck drops `div_rst` with the ring enable and counts from the second `clk0` rise, where the synchroniser releases the dividers. The tt characterisation then gave phase errors within 0.14 ps of the lane's first pass and a latency of 497.1 ps (sign-off run on commit ba54c34).

## Frequency-loop residual taken at a restart

Symptom: on the tt set characterised with the raised band current, the logic bench cases `gain_start_0`, `gain_start_31` and `peak_manual` failed with "frequency loop exited -265609 ppm off". Cause: those cases restart training through CONTROL bit 0 at 0.5 µs. With the 4 GHz band now band 6 instead of 9, the band search ends earlier and the restart fell in FLL, and the model took the move from FLL to RESET as the loop's exit and averaged the ring at band 0. Fix: only a move from FLL into OFFSET_CAL opens the residual window. A model test runs the same script with and without a restart out of FLL and checks the residual against the band 8 frequency; it fails on the earlier rule. The logic bench then ended with 37 cases and no failure.

## Warm start of the lane after the reset synchroniser

Symptom: in the sign-off run on commit ba54c34 the lane at ff_cold with doubled wires found no warm start at 125 °C (source stepping failed after 168 CPU s), and its first pass then failed every operating-point setting at −40 °C, so that lane gave no figures. At tt the warm start had failed the same way since the synchroniser was added, and the first pass found its point from zero at 25 °C for about 200 CPU s more. Cause: the source stepping from zero at 125 °C does not get through the synchroniser's flops, as in "Divider reset synchroniser and the lane's warm start". Attempts on the same ff_cold codes (band 3, fine 555, peak 3, gain 8, warm-start decks only): `gminsteps=0` failed after 165.5 CPU s, `rshunt=1e9` converged at 125 °C and 25 °C in 190.2 CPU s, and `rshunt=1e9 gminsteps=0` in 47.8 CPU s. Fix: the warm start at 125 °C tries the shunted source stepping when the plain one fails. The shunt only shapes the guess, because the first pass solves its own point at the corner's temperature without it first. With it, the lane at ff_cold with doubled wires gave 0 errors in 270 bits, a 67.69 mV and 0.519 UI sub-eye and 9.52% model error, and the tt lane 0 errors in 270 bits and a 72.53 mV sub-eye, within 0.04 mV of the sign-off run, with 160.8 CPU s of warm start against about 420 s for a first pass from zero (`python3 benches/lane.py` outside sign-off, schematic).

## Time of a clean-clone CI run

Symptom: the clean-clone `.ci/run` on commit ba54c34 took 65 min 17 s on eight cores, against the 60 minutes the project keeps (spec group 2653 s, planted faults 1168 s). The spec group is bound by CPU: eight benches ran on eight cores, the lanes for 1446 to 2038 s, the model benches for 283 to 615 s and the ring benches for 166 to 252 s. Cause: three costs that bought nothing. The model and lane benches of one corner each ran the same characterisation, so every corner and wire scale paid it twice (243 to 522 CPU s each time). At tt the lane clock deck stalled at its 4 ps step limit and ran again at 2 ps from a cold operating point (412.6 CPU s for the deck). And the tt lane's warm start at 125 °C spent about 90 CPU s in ngspice's transient fallback of the plain source stepping before the shunted setting, which finds the point, was tried. Fix: `benches/char_share.py` lets the benches of one corner and wire scale share one characterisation: the first takes a file lock and writes it into a folder named by a hash of the circuits, benches, model sources and corner, and the others wait on the lock and read it (tested by `tests/unit/test_char_share.py`). The lane clock deck runs at 2 ps from the start at tt, as it does at ff_cold, and a stalled deck that runs again keeps its nodeset (tt: 243.5 against 412.6 CPU s, with every phase within 0.054 ps of the stalled run). The warm start leaves a setting once ngspice reports its transient fallback, when another setting is left to try (tt warm start 106 against 195 CPU s). All figures are from `python3 benches/model.py` and `python3 benches/lane.py` at tt outside sign-off on the commits named in `git log`. The saving in a whole CI run was estimated at 3300 to 3600 of about 20000 CPU s. The clean-clone run on commit b7d52e2 then took 85 min 29 s (spec group 3536 s, faults 1435 s) on a machine where the lane clock deck at tt ran 356 s of transient, against 243.5 CPU s for the whole deck on the machine of the ba54c34 run, and where the same deck on the circuits before the clock rework also ran 355 s, so the two runs were not made on machines of the same speed and the saving is not shown by them.

## Time of a clean-clone CI run, second round

Symptom: the clean-clone `.ci/run` of commit 20dedb0 on the machine that lands the work took 5877 s, and on this machine 91 min 1 s for commit 5721367 (spec group 3616 s, planted faults 1688 s), against 60 minutes. Cause, read from signoff's run order (`/opt/signoff/signoff/checks/spec.py` starts the runs of the rows in the order of the rows, eight at a time) and from the bench logs: the single-wire lanes and the ring benches take the eight cores first; the single-wire model benches follow and wait on the characterisation that the lanes hold; the doubled-wire lanes start only after them and each then characterised its corner before its two passes, so the spec group was ring bench + characterisation + characterisation + lane, about 250 + 650 + 650 + 2000 s at ff_cold. In the faults group each planted fault gets two of the eight cores (`/opt/signoff/signoff/checks/project.py`, `_check_in`), and the slicer fault runs the model bench at four corners two at a time, each a whole characterisation, because the cache key covered every circuit. Fix, in four parts:

- A single-wire bench of a sign-off run that finds its characterisation held by another bench runs the doubled-wire one of its corner meanwhile (`char_share.doubled_env`: the same header with `wire_scale` 2.0, in a folder of its own, published under the key that the doubled-wire bench computes). Tested by `tests/unit/test_char_share.py`.
- `benches/deck_cache.py` keeps every deck run of the characterisation that ngspice ends by itself, under a hash of the deck text, the files it includes, the subcircuits it instantiates (and those they instantiate), the start-up file, the ngspice binary and the compiled BSIM-CMG. A change to one cell reruns only the decks that hold it. With the slicer fault's patch on a copy of the tree and the cache of an unpatched run, the tt characterisation took 101 of its 110 simulator runs from the cache and cost 269 CPU s (the lane clock deck, which holds the slicers as clock loads, 249 s of it), and lock_time failed as before (21.998 us). Tested by `tests/unit/test_deck_cache.py`, with a resistor divider simulated, kept, taken back and simulated again after a cell change.
- Ring and lane clock decks that stall at 4 ps now try 3 ps before 2 ps. At tt the clock deck took 212 CPU s at 3 ps against 304 at 2 ps, with the phase errors within 0.09 ps and the period within 0.1 ps of the 2 ps run; the tt and ss_cold ring decks run at 3 ps. At ff_cold the ring decks and the clock deck stall at 3 ps as well (clock deck after 153 CPU s) and stay at 2 ps. Tried on the ff_cold ring deck at 3 ps, all stalled: `xmu` 0.3, 0.2 and 0.1, `trtol=1`, gear, and a 1 GOhm shunt (already on); `chgtol=1e-16` ran (947 time points against 1133 at 2 ps) but did not stop the lane's stall. Against the characterisation at 2 ps the tt band table moved by at most 0.17% (mean 0.055%), the clock phases by at most 0.08 ps and the deserialiser latency by 0.8 ps, and training at tt moved from gain 10 to gain 9 (monitor fraction 0.173 to 0.075, model sub-eye 74.3 to 70.9 mV, jtol estimate 0.425 to 0.281 UIpp), the sensitivity listed as `gain_step`.
- The lane steps at up to 3 ps (trapezoidal), and a pass that stalls runs again at 2 ps, the second pass at the step at which the first ran. At tt on the same codes and machine the whole bench took 1186 CPU s against 1593 at 2 ps, with 0 errors in 270 bits in both, the sub-eye 68.77 mV and 0.569 UI against 69.37 mV and 0.576 UI, the lane's lock point -0.15 ps from the 2 ps run (lock_phase_error -2.91 against -2.76 ps), the model error 12.38 against 12.18% and the clock phases within 0.09 ps (`benches/lane.py --corner tt` with the step limit set, outside sign-off, commit 20dedb0 circuits). The first clean-clone run of these changes (commit 48c7f42) stopped after 1 min 55 s in `check-char`: `tests/char/test_characterise.py` still expected a stalled deck to halve its step (4 to 2 ps, not 4 to 3 to 2), and one test built a runner with no cell netlist, which the deck cache read. Fix: the tests follow the step ladder, and a runner without a netlist keeps no deck run (commit 74d53bf). The ff_cold lane stalled at 3 ps (on `ib_dco`, 0.11 ns in) and starts at 2 ps. A 0.6 ns copy of the ff_cold first pass stalled at 3 ps with gear, `xmu=0.3`, a 1 GOhm node shunt, 100 fF or 1 MOhm on `iref` and a 200 ps enable ramp, each reporting trouble at `iref`, and ran at 2.5 ps in 59 CPU s against 61 s at 2 ps, so ff_cold stays at 2 ps.

Result: the clean-clone `.ci/run` on commit 74d53bf took 53 min 22 s on this machine with nothing else running (spec group 2475 s, planted faults 615 s), against 91 min 1 s for commit 5721367. Every doubled-wire lane took its characterisation from the single-wire model bench of its corner, and the slicer fault took 100 or 101 of its 109 to 111 simulator runs a corner from the deck cache. The longest chain was the ff_cold ring bench (286 s), the doubled-wire ff_cold characterisation run ahead (632 CPU s) and the doubled-wire ff_cold lane at 2 ps (1526 CPU s). In that run the tt lane, at 3 ps on the gain-9 codes, put its data phase 0 3.03 ps before the model loop's, against the ±3 ps of the plan, with 30 early against 3 late edge votes in the compared window; the same lane on the same codes at 2 ps gave −1.55 ps (12 early, 21 late), 65.42 against 65.59 mV and 0.542 against 0.535 UI (`benches/lane.py --corner tt` with the step limit set and that run's parameter file, outside sign-off). The lock point therefore moves by about one resolution of the vote balance (0.6 to 1.4 ps) with the step. The tt lanes end minutes before the doubled-wire ff_cold lane at either step, so tt keeps 2 ps and only the slow corners take 3 ps.

## Block decks at the crossed corners

Symptom: the first run of `make crossed-corners` (every block deck and the ring bench at tt, ss_hot, ss_cold, FF at 0.665 V and 125 °C, SS at 125 °C and −40 °C with R and C 15% low, and FF at −40 °C with R and C 15% high, on commit 74d53bf) ended 7 of 98 runs with ngspice errors: `clock_phases`, `deser_order` and `div_check` at ss_cold and at SS, −40 °C with R and C low, where dynamic gmin, true gmin and source stepping all failed with singular matrices on the clock buffer and divider nodes, and `vga_ac` at FF, −40 °C with R and C high, where the operating point failed with singular matrices at the CTLE's calibration switch. Cause: as in the lane and the reset bench, stack and latch nodes hold their level on leakage alone at −40 °C, and these decks had no path for them; the lane itself runs at ss_cold from its warm start. Fix: the four decks take `.options rshunt=1e9` (under 1 nA a node), as `div_reset` does, and were run again at all seven corners. `benches/run_deck.sh` now gives a run at another wire scale a folder of its own, so that both wire scales of one deck can run side by side. During the reruns two make processes started the same `deser_order` runs in one folder; those runs were stopped and run again alone, and the other runs that both could have started are the same deck at the same corner, so their figures could not differ.

The block figures at the crossings are in the datasheet (Crossed corners). Against the plan's budgets, the VGA compresses 9.5 to 11.2% at FF, 0.665 V, 125 °C and 8.9 to 17.8% at SS, 125 °C with R and C low (8.6 to 10.3% at ss_hot, `vga_compression_ss_hot`), the VGA reaches only 9.6 dB at code 31 there (plan: +12 dB) and has 9.4 GHz of bandwidth at code 31 at FF, −40 °C with R and C high (plan: 12 GHz), the VGA's second-stage bleed device keeps 0.8 mV of saturation margin at SS, 125 °C with R and C low, the ring's band overlap falls to 0.257 of a band there against a third, and the largest fine step is 130.4 ppm at FF, −40 °C with R and C high against 130 ppm. None of them was mended; they are listed in `signoff/pending` (`crossed_corners`).

## Clock phases with the retimer and divider on the phases

Symptom: in the first pass of the lane (sign-off run on commit ba54c34) `clk1` to `clk7` sat −7.3 to +2.2 ps from their ideal place at tt and −10.0 to +2.3 ps at ss_hot, against the 1.5 ps of the plan. The model took the same phases from the lane clock deck, so it agreed with the lane, but at ss_hot its sub-eye at the loop's own instants was 31.3 mV against 55.9 mV at the best fixed delay. With the same ss_hot parameter set edited to put every phase error at zero, `baize_model train` gave 71.7 mV against 79.9 mV, so the uneven phases, and not the peaking or the loop, cost most of that eye. Cause: the retimer flops and the divider hung directly on the phases. `clk0` carried 24 flops, a 12-fin local complement and the divider input, `clk2` and `clk6` four flops each, and the odd phases one flop and a 66-fin balance inverter sized for the slicer pins alone. Fix: every phase now drives one 4-fin input stage of a local clock buffer in the retimer, whose second stage is sized for the flops behind it and whose third stage makes their complement. The divider's synchroniser and toggles take their clock from a 2-fin input buffer in `clk_div`, and `clk_buf` puts the same 2-fin inverter, idle, on the seven other phases. The odd balance loads drop to 20 fin pairs, set with the lane clock deck at tt, because the retimer no longer differs between phases. The lane clock deck of the characterisation now puts every phase within 0.16 ps of its ideal place at all four corners (`python3 benches/model.py --corner C` on commit 8d6151a, schematic), and the lanes' first passes put them within 0.14 ps at tt, ss_cold and ff_cold and within 0.33 ps at ss_hot (`python3 benches/lane.py --corner C`, same commit). The retimer's flops now clock two stages after the phase, and at tt its smallest setup margin over the three ranks is 74.2 ps (83.8, 74.2 and 77.1 ps) and its smallest hold margin 74.2 ps (91.3, 108.9 and 74.2 ps) over 400 transfers (`benches/run_deck.sh benches/retimer_margin.sp tt` on commit 839bd22, which now takes the capture edge at the flops' own clock). The deserialiser latency grew by about 10 ps (507.5 ps at tt, 537.4 ps at ss_hot), so the model now counts 3 ring cycles at ss_hot.

## Peaking choice between codes 2 and 3 at tt decided by the noise

Symptom: `python3 benches/logic.py` on 8d6151a gave failures = 3. `gain_start_0` and `gain_start_31` trained peaking 3, gain 9, against peaking 2, gain 12 in `lock_plus300`. In 30 noisy `train` runs on the tt set (`baize_model train --params build/model/tt/model_params_tt.txt --ppm 300 --seed 1..30 --noise-mv 5.0269`), training kept code 2 in 15 runs and code 3 in 15.

Cause: every one of these runs stepped 5, 4, 3, 2 and stopped on a reversal, with no quiet stop and no pin. The last two peaking windows (sum of N votes, from a trace print in a scratch copy of `rtl/gain_cal.sv` that was not committed) were as follows.

| Case | code 3 (gain) | code 2 (gain) | kept |
|---|---|---|---|
| lock_plus300 | −100/128 (10) | +77/131 (11) | 2 |
| lock_minus300 | −84/130 (10) | +64/128 (11) | 2 |
| gain_start_0 | −77/131 (10) | +76/128 (11) | 3 |
| gain_start_31 | −75/129 (9) | +82/128 (11) | 3 |

At 30 train seeds the code-3 sums read −74 to −100 and the code-2 sums +76 to +98. The two sizes differ by less than 2√(N₁ + N₂) ≈ 32, which the noise of the votes alone can give, so the comparison of the weighed magnitudes is a coin toss. h1 itself is −4.7% of the cursor at code 3 and +4.9% at code 2, which is a tie as well. One peaking code moves the balanced gain by 2 to 3 codes, so the gain_start cases missed by 3 codes. Longer windows would not settle this, because the expected sizes of the two sums are this close. The GAIN_CAL time-out of 2.0 µs also leaves little room (1.50 µs from gain 31 before).

Fix (commit 66af326, `rtl/gain_cal.sv`): in the WEIGH word the loop also forms (|s₁| − |s₂|)² and compares it with 4 (N₁ + N₂). When the sizes differ by no more than that, a reversal keeps the code of the negative sum (the higher of the two codes). Otherwise it keeps the smaller weighed magnitude as before. The step rule, quiet stop, pin, STATUS bit 13, the two last gain windows and the touch-up are unchanged, and no window was added.

The side of the tie was chosen by measurement. A scratch build that kept the lower code instead gave code 2 in 30 of 30 tt runs (mean sub-eye 66.1 mV) and 27 code 2 against 3 code 3 at ss_hot with 4 runs with errors after lock. Keeping the code of the negative sum gave code 3 in 30 of 30 tt runs (mean sub-eye 71.3 mV) and 30 of 30 at ss_hot with one error run (below). ss_cold (code 2) and ff_cold (code 3) trained the same code in 30 of 30 runs with either side.

## Pinned peaking fixture no longer pins on the new tt set

Symptom: `peak_pinned` reached code 7, gain 5 but STATUS bit 13 stayed low.

Cause: the premise of the fixture holds only barely. The chain's own h1 at code 7 at the loop's instants is −20.34% of the cursor on the new set (−17.7% on the old one), so the post-cursor of 0.24 leaves h1 at about +3.7%. The code-7 window summed +15 of 129 (noise-free), inside the 2√N guard of 22.7, so the quiet stop froze code 7 before the pin rule was reached. The logic is right, because a sum inside the guard does not ask for a code past 7. A fixed post-cursor cannot serve every set: at ss_hot code 7 has h1 −11.9%, and 0.24 there gave 1022 word errors after lock, while at tt 0.24 is too small and 0.34 gave 186 word errors (logic-bench with the post-cursor taken from an environment variable in a scratch build of 8d6151a: tt passes from 0.26 to 0.32).

Fix (commit 6140ab5, `model/main.cpp`): the logic bench first runs a noise-free training held at peaking 7 through PEAK and the manual peaking bit, takes its h1, and sets the post-cursor to 0.08 minus that h1, so the case leaves h1 at about 8% of the cursor at code 7 on any set. The bench prints `peak_pinned_held_h1_pct` and `peak_pinned_post_cursor`. The judge is unchanged. Derived values and results (logic-bench on each set): tt −19.61% held, 0.2761, pass (code-7 sum +46/128, pin); ss_hot −11.09%, 0.1909, pass; ss_cold −19.70%, 0.2770, pass; ff_cold −21.07%, 0.2907, pass.

## Peaking at ss_hot with the characterised noise

Symptom: training at ss_hot with the characterised slicer noise froze at peaking code 4 in 11 of 30 model runs, 9 of them with errors after lock (an earlier ss_hot set, design notes above). Cause: see "With noise, ss_hot training still picks code 4 in a third of the runs". Result on the balanced clocks and the tie rule: `baize_model train --params build/model/ss_hot/model_params_ss_hot.txt --ppm 300 --seed N --noise-mv 6.295` for seeds 1 to 30 (commit 6140ab5, model) kept code 3 in 30 of 30 runs. One run (seed 18) made one decision error 116 us after lock in 6.4 million bits on the settled codes (peak 3, gain 17), with a 25.9 mV hi threshold margin against 6.29 mV rms of noise (4.1 sigma). That is an estimate of the model with that noise and no jitter, not a training fault. The open item `peaking_noise_ss_hot` is closed.

## Lane at its own lock point on the balanced clocks

Symptom: before the clock buffers were balanced, the ss_hot lane placed at the balance point of its own edge slicers read 21.58% of `model_agreement` ("Lane at its own lock point, not taken"). Result: with every phase within 0.33 ps of its place, the second pass is placed at the balance point of the lane's edge slicers (commit 1d7244c), and the lanes at the four corners gave the figures below (`python3 benches/lane.py --corner C` on commit 8d6151a, schematic, outside sign-off, 270 compared bits each). The tt codes came from the training before the tie rule (peak 2, gain 11).

| Corner | errors | sub-eye mV / UI | model error % | lock phase error ps | clock phase model error ps | edge votes early / late |
|---|---|---|---|---|---|---|
| tt | 0 | 56.28 / 0.491 | 16.18 | −2.45 | 0.03 | 20 / 13 |
| ss_hot | 0 | 67.48 / 0.538 | 13.85 | −1.65 | 0.46 | 15 / 18 |
| ss_cold | 0 | 64.07 / 0.548 | 14.88 | −1.55 | 0.07 | 14 / 19 |
| ff_cold | 0 | 69.09 / 0.539 | 11.31 | −2.02 | 0.05 | 19 / 14 |

With the tie rule the tt training moved to peak 3, gain 10, and the tt lane on those codes gave 0 errors in 270 bits, a 69.37 mV and 0.576 UI sub-eye, 33.51 mV of threshold margin, 12.18% model error, a lock phase error of −2.76 ps and a clock phase model error of 0.02 ps (`python3 benches/lane.py --corner tt` on commit 4ca93a4, schematic, outside sign-off). Its compared window counted 28 early against 5 late edge votes (`edge_vote_balance` 0.697), against −0.15 to +0.21 at the other corners, so at tt on peak 3 the edge clocks of the second pass sample before most crossings of its own window. The cause is not found. The first pass's balance instant (4.41 ± 1.10 ps) comes from alternating ±3 symbols, whose crossings differ from those of the PRBS7 window when the peaking changes the pulse. The ss_hot sub-eye went from 35.96 mV (crossings on `clk1`, unbalanced clocks) to 67.48 mV. Every lane's data phase 0 lies 1.5 to 2.5 ps before the model loop's, inside the ±3 ps of the plan.

## Duty cycle of the lane clocks

Symptom: with the phases balanced, every clock in the lane's first pass is high longer than half a period, by 1.9 to 2.7 ps at ss_hot and ss_cold and by 5.5 to 6.2 ps at ff_cold (`lane.duty_error_ps`, read again from the pass-1 waveforms of `python3 benches/lane.py --corner C` on commit 8d6151a). Cause: not found yet. The even and odd phases differ by about 0.6 ps, so the slicer and balance loads are not the cause, and the error grows at the fast corner, where the edges are fastest. Fix: none yet. The data slicers and retimers use only the rising edges, and the row stays in `signoff/pending` (`clock_phase_balance`).

## Duty error of the clock buffers, cause and three attempts

Symptom: as above, `lane.duty_error_ps` reads 3.99 ps at tt and 6.22 ps at ff_cold against 1.5 ps. A block deck of `bias_gen`, `ring_dco` and `clk_buf` with the clock loads as capacitors (12.8 fF on the even clocks, 6.8 fF on the odd ones), at band 8 and fine 553, gives 1.23 ps at tt, 2.31 ps at ff_cold, −2.88 ps at ss_hot and −0.86 ps at ss_cold on commit 829681a (schematic, run outside sign-off), 3 to 5 ps under the lane at every corner. The lane's own clock-pin loads were not put into that deck, so the offset between the two is not explained.

Cause: the ring is balanced and the buffer's input stage reads it at the wrong level. A ring node swings from 0 to the header node `vrp` (0.42 V at tt) with a slow rise and a fast fall, so each phase crosses its complement at 0.185 V (tt) and 0.177 V (ff_cold), under its mid-swing. Read at that crossing every phase has 0.00 ± 0.01 ps of duty error, and at its mid-swing 3.24 ps (tt) and 3.39 ps (ff_cold). The 6/3-fin input inverter with its 2-fin cross-coupled pair switches above the crossing, so its output comes out 4.17 ps long at tt and 4.86 ps at ff_cold. The middle stage and the driver, whose pull-ups are slower than their pull-downs, take back 2.9 ps of it at tt but only 1.1 ps at ff_cold, which is why the error grows at the fast corner. The slicer loads only set the 0.8 ps between even and odd clocks.

Attempts (block deck above, tt and ff_cold first, schematic, outside sign-off):

1. Input inverter resized to lower its trip point. At 8/2 fins the first stage is squared (0.49 ps) but the clocks come out 2.22 ps short at tt, and at 8/3 fins they read 0.78 ps at tt but 1.97 ps at ff_cold. The input PMOS never turns off under a 0.42 V swing, so the trip point moves about 3 ps a fin, and the larger input slows the ring by 2.5%.
2. Cross-coupled pair from 2 to 4 fins, so that the input stage flips where the phase crosses its complement. The first stage is within 0.6 to 0.7 ps at both corners, but the driver's own imbalance is then exposed, −1.90 ps at tt and −0.35 ps at ff_cold.
3. Attempt 2 with a balanced driver of 12/13 fins and a 4/4 middle stage. The block deck gives 0.96, 0.80, 0.69 and 1.06 ps at tt, ss_hot, ss_cold and ff_cold (1.10, 1.01, 0.80 and 1.14 ps with doubled wires), halves the phase spacing error of that deck, raises the buffer current by 18 to 30% and the ring's frequency by 0.6 to 1.1% at the same code. With the stronger pair the block deck found no operating point at ff_cold from its nodeset and started from a supply ramp instead.

The block deck and the measurement script behind these figures are not in this release. Fix: none in this release. Attempt 3 meets the limit in the block deck at every corner, but it has not been run in the whole lane or the characterisation, whose ff_cold operating points are already the hardest to find, and the block deck misses the lane's figure by 3 to 5 ps, so the row stays in `signoff/pending` (`clock_phase_balance`).

## Warm start of the lane at tt on the balanced clocks

Symptom: since the divider reset synchroniser, the plain source stepping of the lane's warm start at 125 °C failed at tt, and the shunted setting after it found the point. Result: with the divider's own input buffer (commit a7b5e51) the plain setting finds the point at tt in 46.1 CPU s, and the first pass starts from it (`python3 benches/lane.py --corner tt` on commit 8d6151a, outside sign-off). The cause of the earlier failure was not isolated, and the shunted setting stays behind it for the other corners and wire scales.

## Logic bench stopped by a broken logic

Symptom: in the clean-clone `.ci/run` on commit b7d52e2 the planted fault `logic_edge_bit_index` was not caught. With the fault, `baize_model logic-bench` stopped with "the training held at peaking code 7 gave no h1 there" and exited 1, so the logic bench gave no figure and sign-off counted an error, not a row that went from pass to fail. Cause: the post-cursor of the pinned peaking case is sized from a training held at peaking code 7 before the cases run, and with the edge bits taken from the wrong index that training never locks. Fix: a held training that gives no h1 now fails the `peak_pinned` case with that reason, and the other cases run. On a copy with the fault's patch, `python3 benches/logic.py` then counted 22 failures in 37 cases, and without it 0.

## GAIN_CAL past its time-out from GAIN_SET 31 and PEAK 7

Symptom: with GAIN_SET 31 and PEAK 7 written and training restarted, training ended in FAIL with status 7 after `gain_cal_us = 1.9994` (1000 words) at seeds 2 and 3 (`baize_model train --params tests/cases/model_params_tt.txt --ppm 300 --seed N --noise-mv 5.03 --write 5:7 --write 4:31 --write 0:1`, the RTL of commit dbf9c8c in the model of commit 428d15b). Over seeds 1 to 10, 7 runs failed this way and 3 locked after 933 to 997 words. Over all 256 starts of GAIN_SET and PEAK (`--write 4:G --write 5:P --write 0:1`, +300 ppm seeds 1 and 2, −300 ppm seeds 1 and 3, 1024 runs), the RTL of dbf9c8c failed with status 7 at (31, 7) +300 ppm seed 2 and (30, 7) −300 ppm seed 1, and 4 runs locked on peaking 2 at gain 11.

Cause: GAIN_CAL had no bound below its time-out. The first gain stage after the coarse windows had no cap, a coarse pass had no exit at a change of direction (one gain code carries the fraction from 49 to 221 of 1024 at ff_cold, so a coarse pass there would step between two codes without end), and up to four 25-word gain windows followed each of up to 7 peaking steps. A `$display` of every decision in a scratch copy of the `rtl/gain_cal.sv` of dbf9c8c (not committed, seed 2 of the command above) showed the path: at peaking 7 the 4-word windows read 208 to 304 of 1024 from gain 31 down to 7, because every +3 symbol lies above the monitor there, so the coarse stage walked 31 → 5 one code per 11-word window (27 windows, 297 words). Two gain windows followed, then peaking 7 → 6 → 5 → 4 → 3 → 2 with 2, 2, 3, 3 and 4 gain windows after the steps, the reversal back to code 3 at gain 11 (two codes above that code's balance, LAST_GAIN's first window read 247), and the time-out came in the last gain windows.

Fix (8b406cc): after every peaking step a coarse pass of at most two 4-word windows, the first of which settles 8 words; two-code coarse steps below 1/32 and from 1/4 on; every coarse pass ends at its first change of direction; at most three gain windows before each peaking window, the last of which keeps its code instead of stepping onto a gain no window has judged; a reversal back to the previous peaking code also restores the gain at which that code's window was taken. The bound is 1540 words (80 windows), 3.081 µs at −300 ppm, and GAIN_TICKS is 196 (expires no earlier than 3.120 µs). The derivation is in `doc/logic.md`, "Time bound of GAIN_CAL". The time-outs add up to 607 ticks, 9.71 µs.

Results (commit 8b406cc, model): the same command locks at seeds 2 and 3 after `gain_cal_words` 929 and 915 (1.857 and 1.830 µs), lock times 5.143 and 5.273 µs, peak 3, gain 10 and 9, 0 errors in 100000 words. Seeds 1 to 10 all lock, 890 to 979 words in GAIN_CAL, lock 5.08 to 5.29 µs. The start scan (same 1024 runs, `--words-after-lock 2000`) locked every run on peaking 3 at gain 9 or 10, with at most 962 words in GAIN_CAL and a lock time of at most 5.27 µs. A scratch build whose `gain_cal.sv` printed every decision confirmed the window lengths (11, 13, 25, 42 and 41 words). The `gain_saturated` case gives the entry and exit overhead: 13 coarse windows and 145 words, so 2 words.

## Manual gain failed with GAIN_SATURATED

Symptom: with GAIN_SET 9 and CONTROL 0x11, training ended in FAIL with status 8 after `gain_cal_us = 0.2239` (`train --ppm 300 --seed 1 --noise-mv 5.03 --write 4:9 --write 0:0x11`, RTL of dbf9c8c). The logic-bench case `gain_manual` on the RTL of dbf9c8c missed with "no lasting lock", status 8 after 0.2241 µs (`baize_model logic-bench`, model of 81d669f with the RTL of dbf9c8c).

Cause: `gain_cal` had no input for CONTROL bit 4, so it stepped its own gain against a fraction that the fixed analog gain could not move, down to 0.

Fix (81d669f): under manual gain every gain and coarse window counts as balanced, and the calibration holds its own gain at GAIN_SET. The same command then locked (lock time 154.16 µs by the model's rule, see the next entry). `logic-bench` case `gain_manual` (−300 ppm, GAIN_SET from `lock_minus300`, 9) passes: lock 3.9746 µs, gain 9, TRAINED gain 9 (8b406cc).

## Manual peaking reported a code never applied

Symptom: with PEAK 3 and CONTROL 0x401 training locked, but TRAINED read `trained_peak = 0` with `trained_peak_at_end = 1` (`train --ppm 300 --seed 1 --noise-mv 5.03 --write 5:3 --write 0:0x401 --words-after-lock 2000`, model of 428d15b with the RTL of dbf9c8c). Cause: the peaking loop walked its own code to 0 against sums that the fixed analog code could not change, and pinned there. Fix (81d669f): under manual peaking every peaking window ends quiet, the calibration holds its own code at PEAK and the end bit is held clear. Result: `trained_peak = 3`, `trained_peak_at_end = 0`, lock 3.8017 µs, 0 errors in 100000 words (same command with 100000 words, binary of 81d669f). The `peak_manual` case now checks TRAINED's peaking field and bit 12, and passes (lock 3.5745 µs, 198 words in GAIN_CAL, 8b406cc).

## Manual gain leaves the peaking loop judging at a fixed gain

Symptom: with GAIN_SET 9 and CONTROL 0x11, training kept peaking code 2 in 10 of 10 runs (±300 ppm, seeds 1 to 5, `--words-after-lock 20000`, binary of 81d669f), sub-eye 59.9 to 60.3 mV against 70 mV at code 3, and 5 of the 10 runs had 1 to 3 word errors after lock (lock time by the model's rule up to 43.6 µs). With PEAK 3 and CONTROL 0x411 the same runs locked on code 3, 70.2 to 70.6 mV, 0 errors, lock 3.43 to 3.56 µs.

Cause: the peaking sums are taken with the monitor at 3Δ, which sits at the median of the +3 samples only at the gain that balances each code. Gain 9 balances code 3 on the tt set, so the walk 5 → 4 → 3 → 2 saw code 2's sum at a gain two codes short, and the magnitude comparison kept code 2.

Fix: manual gain holds the peaking code at PEAK as well, as manual peaking does. The committed tt set regenerated on the pair gains of the model trains gain 11, and on it the `gain_manual` case, with GAIN_SET 11 and the manual gain bit alone, missed with 1762 word errors in 127993 bits after lock before this change, and locks on peaking 3 and gain 11 without errors after it, with PEAK written to 3 (`python3 benches/logic.py`, commit 1f6366f).

## gain_timeout case no longer reached its time-out

Symptom: with GAIN_TICKS at 196, the old `gain_timeout` case (reference three times too fast from GAIN_CAL, monitor firing on a random 20%, GAIN_SET 31) missed with "ended with status 9, not 7": GAIN_CAL ended with `done` after 388 words and OFFSET_RECAL then timed out (scratch build of the RTL of 8b406cc with the model of f87fd5d, `baize_model logic-bench`). Cause: with the gain windows capped, a random monitor ends GAIN_CAL within a few hundred words (any 4-word window inside 3/32 to 5/32 ends the coarse pass), well inside 196 ticks at a threefold reference. Fix (8b406cc): the case starts from GAIN_SET 31 and PEAK 7, the longest real start (901 words), with the reference three times too fast. It ends in FAIL with status 7 after 526 words.

## GAIN_CAL froze the peaking at 7 in a false gain balance at ss_hot

Symptom: from GAIN_SET 31 and PEAK 7 on the ss_hot set, training ended GAIN_CAL after 234 to 245 words on peaking code 7 with gain 22 or 23, `trained_peak_at_end = 0`, h1 of −10.4 to −10.8% of the cursor, and 15,966 to 64,322 bit errors in the 2000 words after lock (`baize_model train --params model_params_ss_hot.txt --ppm ±300 --seed 1|2 --noise-mv 6.0 --write 5:7 --write 4:31 --write 0:1 --words-after-lock 2000`, RTL of 6d3b600, on the ss_hot parameter file of `python3 benches/characterise.py --corner ss_hot` on commit 6d3b600). Training from reset on the same set locks on peaking 3 with gain 17. Over all 256 starts of GAIN_SET and PEAK on that set (+300 ppm seeds 1 and 2, −300 ppm seeds 1 and 3, 1024 runs), 27 runs ended this way, on peaking 7 at gain 19 to 23: every run from GAIN_SET 25 to 31 with PEAK 7 but two (26 runs), and one from GAIN_SET 30 with PEAK 6.

Cause: the monitor fraction does not rise with the gain over the whole range at high peaking. With both codes held by the manual bits (CONTROL 0x411, +300 ppm, seed 2, 6 mV, scratch build of 6d3b600 printing the first peaking window), the ss_hot set at peaking 7 read these counts of 1024 symbols:

| Gain | 11 | 15 | 20 | 23 | 25 | 27 | 29 | 31 |
|---|---|---|---|---|---|---|---|---|
| above the monitor | 145 | 238 | 260 | 218 | 170 | 151 | 160 | 200 |
| +3 after ±3 | 135 | 160 | 243 | 302 | 279 | 245 | 234 | 223 |

The fraction reaches 1/4 at gain 17 and then falls back to 151 to 170 from gain 25 to 29 as the VGA compresses, while the +3 decisions after ±3 grow to twice the 128 of PRBS7 because the +1 level crosses the upper data slicer. The trace of the failing run (seed 2, +300 ppm, scratch build of 6d3b600) showed the path: the coarse pass read 184 and 192 at gains 31 and 30 and ended at gain 29 on 160, inside 3/32 to 5/32. The three gain windows read 166, 164 and 146 at gains 29, 28 and 27, and the last kept gain 27 at its cap. The peaking window at gain 27 read 155 of 1024 above the monitor and a sum of −5 over 251 symbols, inside the noise guard (25 against 1004), so the code froze at 7 as a quiet stop. The two last gain windows and the touch-up then took the gain down to 23, too little to leave the false balance.

The rule "take a peaking window only after a gain window inside 3/32 to 5/32 or a reversal" would not have caught this, because the windows before the peaking window read 160 and 146 and the peaking window itself 155, all inside 3/32 to 5/32. After the fix below, a scratch build that printed every gain stage that ended at its cap while still stepping one way found none in the 420 runs of the start scan.

Fix (7d0f22a, 305448d): every gain window (coarse, gain, last gain, touch-up) also scales the count of +3 decisions that follow a ±3 decision, which the peaking loop already kept, to 1024 symbols. Above 192 (3/16 of all symbols) the window counts as too high whatever the monitor reads, the coarse pass steps two codes, and at a reversal that code is never kept. The count overrules the monitor only while the monitor reads 32 or more (1/32), so that a dead monitor still takes the gain to 31 and fails with code 8 (`gain_saturated`). At 7d0f22a the gate was 3/32, and `monitor_balanced` then showed that one noisy 4-word window under 3/32 ended the coarse pass at gain 27 and left the gain at 21. Where the fraction lay within 1/64 of one eighth, on every set and every peaking code of the manual-code grid above, the count stayed at or under 165 of 1024 (ss_hot, peaking 0), and in the false balance (gains 25 to 29 at peaking 7) it read 212 to 279. The window counts do not change, so the bound stays at 1540 words and the GAIN_CAL time-out at 196 ticks. The time-outs still add up to 607 ticks (9.71 µs).

Results (commit 5858cfa, model): the command of the symptom locks at seed 2, +300 ppm, on peaking 3 and gain 17 after 827 words in GAIN_CAL with 0 errors. Seeds 1 and 2 at ±300 ppm lock on peaking 3, gain 17, after 813 to 838 words. The 1024-run scan of all 256 starts locks every run without errors at every set:

| Set | Noise (mV) | Clean locks | Codes (peak/gain, runs) | Largest `gain_cal_words` | Latest `locked_rise_us` |
|---|---|---|---|---|---|
| tt | 5.03 | 1024 | 3/9 800, 3/10 224 | 896 | 5.16 |
| ss_hot | 6.0 | 1024 | 3/16 262, 3/17 762 | 877 | 5.70 |
| ss_cold | 6.0 | 1024 | 2/12 161, 2/13 822, 3/10 21, 3/11 20 | 899 | 5.50 |
| ff_cold, doubled wires | 6.0 | 1024 | 3/7 1012, 3/8 12 | 780 | 4.86 |
| tt, doubled wires | 6.0 | 1024 | 3/9 97, 3/10 927 | 863 | 5.59 |

Before, the ss_hot set gave 997 clean locks of 1024 with at most 852 words. Noise-free, the 21 starts of the scan below at ±300 ppm seed 1 lock without errors within one gain code of the reset codes at every set after the fix, and before it the start (31, 7) at ss_hot ended on peaking 7, gain 22 with 15,681 and 63,998 errors.

The `logic-bench` case `monitor_balanced` (tt set, +300 ppm) starts from GAIN_SET 31 with a monitor that fires on a random eighth of the symbols from GAIN_CAL on, and must end without `fail` at a gain of at most 17. It passes after the fix with gain 9 and peaking 6 after 363 words in GAIN_CAL, and with the `gain_cal.sv` of 6d3b600 it ends in FAIL with status 8 at gain 31. Every other case prints the same figures as before except `peak_7_gain_31` (874 words in GAIN_CAL against 901) and `peak_0_gain_31` (573 against 609, gain 9 against 10). `python3 benches/logic.py` gives 41 cases and 0 failures, `make -s unit checks`, `make logic-reset` and `make logic-lint` pass, and a copy with `tests/faults/logic_edge_bit_index.patch` gives 24 failures.

The corner sets are the parameter files of `python3 benches/characterise.py --corner ss_hot` and `--corner ss_cold` on commit 6d3b600 and of `make wire2-lanes` (tt and ff_cold with doubled wires) on commit dbf9c8c, run with 6.0 mV of slicer noise; none of them is committed. At ss_cold the choice between peaking codes 2 and 3 follows the noise in about 4% of runs from any start, reset included (2 of 40 reset runs, 41 of the 1024-run scan), by the tie rule, and every such run locks without errors with a sub-eye of 64.1 to 67.0 mV against 73.0 to 73.3 mV at code 2.

## Cost of the characterisation, third round

Symptom: with every model and lane bench characterising its own corner in its own folder, the characterisation runs about 14 times in a CI run, and it cost 223 to 395 CPU s a corner (`python3 benches/characterise.py --corner C` on commit dbf9c8c), against the 250 CPU s that the CI budget leaves it. The whole lane clock deck took 122 to 189 CPU s of that. Cause: the deck holds 3866 transistors for 2.6 ns, and the phases need only the ring, the clock buffers and what loads them, while the latency needs only the retimer and the 1:2 stages. Fix: the phases and the latency come from two smaller decks, the ring decks start at the step limit at which they ran, and at the cold corners the ring, carry and proportional step decks walk their operating points down from 125 °C. The whole deck stays in `benches/characterise.py` for `make clock-deck-check`, which runs both at the four corners and fails when a phase differs by more than 0.3 ps or the latency by more than 2 ps. The figures below are from runs made four at a time on a machine shared with lane runs, so a deck's CPU time moves by about 10% from run to run.

### CPU seconds of the whole characterisation

| Corner | wire scale | before (dbf9c8c) | split decks (586ace0, fdbd993) | ring walk (see below) | final |
|---|---|---|---|---|---|
| tt | 1.0 | 271.5 | 196.6 | | 194.1 |
| ss_hot | 1.0 | 223.0 | 183.4 | | 183.2 |
| ss_cold | 1.0 | 318.6 | 214.7 | 204.1 | 211.0 |
| ff_cold | 1.0 | 394.5 | 295.1 | 258.1 | 248.9 |
| ss_hot | 2.0 | 216.8 | 171.1 | | 167.9 |
| ss_cold | 2.0 | 302.0 | 212.8 | | 193.6 |

Before: an export of commit dbf9c8c in `/tmp/clock_base`, `python3 benches/characterise.py --corner C` (and `WIRE_SCALE=2.0` for the doubled wires). Split decks: the worktree at 586ace0 for tt and ss_hot, and at fdbd993 for the rest (fdbd993 only adds the ff_cold step limit of the latency deck). Ring walk: the working tree of 51a3c4c with the proportional step deck still walked as one deck, run from a copy in `/tmp/clock_walk`. Final: commit a20e2e8 in the worktree (the last commit, 8a18005, changes a comment only), the four corners side by side and then the two doubled-wire runs side by side. The same runs under `/usr/bin/time -v` took 195.2, 184.3, 212.4 and 250.4 s of user and system time at tt, ss_hot, ss_cold and ff_cold, and 169.1 and 195.1 s with doubled wires.

The figures move by about 10% with the load on the machine. At ff_cold the latency deck took 71.5 s in one run and 82.0 s in the next with the same 4416 Newton iterations, and ss_hot took 165.4 s on commit 86b84b9 against 183.2 s on a20e2e8 with the same decks. ff_cold therefore meets 250 s with no margin against that spread, and the attempts to widen the margin are recorded below.

The CPU seconds by deck kind before were (clocks is the whole lane clock deck and its warm start):

| Corner | ring | prop | carry | chain | chain_sweep | clocks | other |
|---|---|---|---|---|---|---|---|
| tt | 57.9 | 2.2 | 12.0 | 26.1 | 6.3 | 154.1 | 13.0 |
| ss_hot | 45.0 | 1.5 | 8.8 | 28.6 | 4.5 | 121.8 | 12.5 |
| ss_cold | 83.9 | 7.2 | 13.4 | 27.3 | 8.0 | 166.0 | 12.9 |
| ff_cold | 124.9 | 18.1 | 12.8 | 27.4 | 10.4 | 189.3 | 11.4 |

and in the final runs (clocks is now the phases and latency decks and their warm starts):

| Corner | ring | prop | carry | chain | chain_sweep | clocks | other |
|---|---|---|---|---|---|---|---|
| tt | 55.6 | 2.4 | 9.0 | 21.3 | 5.2 | 88.7 | 11.9 |
| ss_hot | 52.0 | 1.6 | 10.0 | 21.7 | 3.6 | 82.1 | 12.3 |
| ss_cold | 66.6 | 1.5 | 9.0 | 22.2 | 7.0 | 92.6 | 12.1 |
| ff_cold | 67.2 | 1.8 | 8.7 | 21.0 | 7.3 | 131.9 | 11.0 |

The ss_hot ring and carry decks, which no change touched, took 52.0 and 10.0 s against 45.0 and 8.8 s before, which shows the spread from the load.

### Split clock decks

The phases deck (`clocks_phases`) holds the ring, the clock buffers, the 20 slicers with a PRBS7 on every tap pair, `clk_div` held in reset and the first two stages of each of the retimer's local clock buffers (`clock_front()`, 32 devices), with a 0.5 fF flop input on every slicer output. It measures the phases over the clk_word period from the third clk0 edge, as the whole deck does. The latency deck (`clocks_latency`) holds the retimer, `clk_div` and both 1:2 stages with their lane wire loads. Its clocks are B sources with tanh edges that repeat the rising and falling edge of every clock from the last period of the phases deck (place, 20-80% time and levels), through 100 Ω. Its slicer decisions are B sources with the slicers' own delays and ramps from the phases deck, through 1 kΩ. Both decks find their operating point as the whole deck does (walked down from 125 °C), except that the latency deck starts at 25 °C, where Newton and source stepping find its point from zero.

#### Comparison with the whole deck

`make -j4 clock-deck-check` on commit 51a3c4c (`python3 benches/characterise.py --corner C --clock-deck-check` at each corner, run side by side). Differences are split minus whole. The check fails if a phase differs by more than 0.3 ps or the latency by more than 2 ps.

| Corner | band, fine | clk1 to clk7, split minus whole (ps) | latency, whole (ps) | latency difference (ps) | whole deck CPU s | phases deck CPU s | latency deck CPU s |
|---|---|---|---|---|---|---|---|
| tt | 6, 762 | −0.001, −0.000, −0.001, −0.000, −0.001, −0.001, −0.001 | 507.65 | +0.10 | 145.2 | 26.2 | 61.2 |
| ss_hot | 11, 433 | −0.002, +0.002, −0.006, +0.001, +0.001, +0.002, −0.006 | 536.50 | +0.07 | 109.6 | 20.2 | 62.8 |
| ss_cold | 9, 569 | −0.019, −0.016, −0.018, −0.008, −0.022, −0.013, −0.009 | 519.26 | −0.01 | 152.1 | 26.3 | 55.8 |
| ff_cold | 3, 236 | +0.004, −0.000, −0.044, +0.013, −0.011, +0.004, −0.019 | 488.32 | −0.13 | 177.7 | 46.4 | 86.5 |

clk0 is the reference and differs by 0 at every corner. The CPU seconds include each deck's warm start. The whole deck's CPU covers its 125 °C (and 25 °C) operating point decks, and at ff_cold the phases deck's figure includes a stalled start at 2 ps, which commit a20e2e8 no longer pays. All four corners pass (`clock_check_pass = 1`, make exit 0). The figures are in `build/clock-deck-check/C.txt` of the worktree.

### Design-notes entries

#### Sampled clock edges as PWL sources

Symptom: the first latency deck, with every clock replayed as a PWL of the phases deck's own samples, cost 218.6 CPU s at tt for 1.85 ns (4013 time points), against 129.5 s for 2.84 ns of the whole deck. Cause: every PWL corner is a breakpoint, and ngspice restarts at first order with a step a tenth of the gap after each one. Fix: linear ramps cut it to 112.4 s (1769 points), and smooth tanh steps in B sources, which set no breakpoints, to 61.3 s (679 points). Command: `/tmp/dev_split.py tt` (development driver on the ring figures of the before run, outside the repo), working tree between dbf9c8c and 5d8a268.

#### First dout word changed from the operating point

Symptom: with the dividers released after clk0 edge 2, the first dout word carried cycles 0 to 3 and was matched, but its latency read 505.1 ps at tt against 508.3 ps from the whole deck. Cause: the operating point left every dout bit at 0 in the latency deck (and at 1 in the whole deck), so all 27 changed bits rose. A rising dout bit crosses 20.0 ps after the clk_1g fall and a falling one 23.8 ps after it at tt, so the latency depends on the share of each, and the whole deck's figure (15 rising, 30 falling bits) carries that dependence too. Fix: a word's change time is now the mean of its rising bits' mean crossing and its falling bits' mean crossing, in both decks, and the latency deck measures the second dout word, which changes from the first. This moves the whole deck's latency by −0.65 ps at tt, −0.90 ps at ss_hot, −0.84 ps at ss_cold and −0.48 ps at ff_cold (the before runs' waves read again with `lane_clock_figures()`). Commit 5d8a268.

#### Four-period phase window

Symptom: over four clk0 periods the phases deck put `clk5` 0.15 ps from the whole deck's phase at ss_hot. Cause: the window, not the deck. The whole deck's own waves over the same four periods gave the same phases within 0.01 ps; cycle to cycle the data at the slicers moves the phases by up to about 0.2 ps. Fix: the phases deck measures the same clk_word period (8 periods) as the whole deck. Command: `/tmp/dev_split.py ss_hot` and `/tmp/phase_windows.py` on the before run's waves.

#### Phases deck stalls at 2 ps at ff_cold

Symptom: at ff_cold the phases deck stopped 70 ps in at a 2 ps step limit ("trouble with node iref"), with the default reltol as well. Cause: the ring's Newton trouble at its enable edge, as in the ring decks. Fix: `FINER_TMAX_PS` gains 1.5 ps, which runs the deck in 38.8 s (2010 time points) against 57.9 s at 1 ps, with the phases within 0.045 ps of the whole deck (commit 5d8a268). Since commit a20e2e8 the deck has a step limit of its own in `CORNER_TMAX_PS` and starts at 1.5 ps at ff_cold, so it no longer pays the stalled start (about 2 s).

#### Latency deck stalls at 4 and 3 ps at ff_cold

Symptom: at ff_cold the latency deck stopped at 362.03 ps at a 4 ps step limit ("trouble with node div_rst", timestep 5e-24) with trap and with gear, with reltol 3e-3 and 1e-3, and with or without the node shunt, and also stalled at 3 ps. Cause: not found. The time is just after the synchroniser releases the dividers. Fix: the deck starts at 2.5 ps at ff_cold (`CORNER_TMAX_PS`), where it ran in 83.4 s with its latency 0.45 ps from the 2 ps run and 0.14 ps from the whole deck. Note that the whole deck also stalled at 4 ps at ff_cold, which the design notes put down to the ring. Commit fdbd993.

#### Ring decks start at their corner's step limit

Symptom: the first ring deck of every run stalled at 4 ps at tt and ss_cold and at 4 and 3 ps at ff_cold before the ring decks went on at 3 ps (2 ps at ff_cold), which cost 5 to 12 CPU s a run. Fix: `CORNER_TMAX_PS` starts them there. At ss_cold the first deck to stall had been `ring_b00_f1023`, so `ring_b00_f0000` ran at 4 ps before and runs at 3 ps now, which moves its frequency by +875 ppm (2.242884 to 2.244847 GHz, band 0, far from the 4 GHz band). No other ring entry moved at tt, ss_hot or ss_cold in the runs on 586ace0 and fdbd993. Commit 586ace0.

#### Ring operating points walked down from 125 °C

Symptom: at ff_cold every ring deck spent about 2000 Newton iterations in dynamic gmin stepping with the node shunt (58,010 operating-point iterations, about half of the ring's 124.9 s), and a nodeset from the neighbouring fine code failed and fell back to gmin stepping (2116 iterations for `ring_b05_f1023`). Fix: below 25 °C each ring, carry and proportional step deck finds its point at 125 °C with source stepping (about 230 iterations), at 25 °C from that (12), and at the corner from that (11), with the node shunt throughout, as the cold corners used before. The ring took 57.2 s at ff_cold and 55.7 s at ss_cold. The frequencies move because the two routes leave `xdco.pfine` (a high-impedance node of the fine DAC) apart by up to a few hundred microvolts, inside reltol: 84 µV and +68 ppm for `ring_b05_f1023` at ff_cold. Commit 51a3c4c, and dd7e338 and 5164a93 for the proportional steps.

Against the before runs, the final ring tables moved as follows (`/tmp/cmp_params.py`, outside the repo, on the parameter files of the before and final runs). No chosen band or fine code changed (tt band 6 fine 762, ss_hot 11/433, ss_cold 9/569, ff_cold 3/236).

| Corner | band 0 fine 0 | band 0 fine 1023 | other entries | cause |
|---|---|---|---|---|
| tt, ss_hot | 0 | 0 | 0 | no change of route |
| ss_cold | +876 ppm | 0 | −1 to +51 ppm (mean size 4.6) | 3 ps instead of 4 ps for b00_f0000, walked points |
| ff_cold | 0 | −285 ppm | −6 to +97 ppm (mean size 38.8), fine 1023 entries +43 to +97 | b00_f1023 now shunted as every other deck, walked points |
| ss_cold, wire 2.0 | 0 | 0 | up to 39 ppm | walked points |

The fine step at ff_cold is 109 ppm a code at 512, so every moved entry except band 0 stays within one code.

#### Proportional steps from one walked point

Symptom: with the four codes of `prop_steps` in one deck, starting from the walked point of the base code, the operating point failed at ff_cold and the deck went back to the usual settings (20.9 s against 18.1 s before). Cause: after `reset` and `alter`, the later codes start from the base code's nodeset, and the op did not converge. Fix: each code is an operating-point deck of its own with its own walk. With the default reltol the small step then read 203 ppm at ff_cold against 219 ppm before (commit dd7e338), because Newton from a walked point stops about 1.2 µV from the gmin-stepped point and the small step moves the summing node by only 15 µV. At reltol 1e-5 (commit 5164a93) Newton takes 12 iterations and lands within 3 nV of the gmin-stepped point, and the final runs give 985 and 219 ppm at ff_cold and 795 and 177 ppm at ss_cold, as before (within 0.15 ppm). The proportional steps cost 1.8 s at ff_cold against 18.1 s.

#### Chain step limit, not taken

A 4 ps step limit in the chain decks moved the pulses by up to 5.78 mV (peak 1.41 mV) at tt, and 3 ps by up to 2.83 mV (peak 0.74 mV), against 2 ps. The chain took 13.0 and 17.6 CPU s against 25.4 s. Both were rejected, because the pulses feed every eye of the model. Command: `CHAIN_TMAX=4 SWEEP_STEP=0.5 python3 /tmp/dev_chain.py tt` and `CHAIN_TMAX=3`, working tree of fdbd993.

#### Level sweep step, not taken

A 0.5 µA step in the chain's level sweep (29 points against 57) moved the compression by up to 0.0026 (0.26 points of percent) at tt and saved 1.0 CPU s. Rejected. Command: `SWEEP_STEP=0.5 python3 /tmp/dev_chain.py tt`.

#### Latency deck at 8 ps, not taken

At tt the latency deck at an 8 ps step limit stalled and ran again at 3 ps, 100.2 CPU s against 61.3 s at 4 ps. Command: `LATENCY_TMAX=8 python3 /tmp/dev_split.py tt` (a temporary hook, not committed).

### Parameter changes, before against final

Largest change of each parameter that moved (`/tmp/cmp_params.py`). Every other parameter (delta, pulses, compression, peaking filters, trim LSB, offsets, carry kick) is unchanged to the printed digits.

| Corner | clock_phase_error_ps | deser_latency_ps | prop steps (ppm) | aperture (ps) | noise (mV) | ring table |
|---|---|---|---|---|---|---|
| tt | 0.001 | −0.6 | 0 | 0 | 0 | 0 |
| ss_hot | 0.006 | −0.8 | 0 | 0 | 0 | 0 |
| ss_cold | 0.022 | −0.9 | 0.01 | 0.002 | 0.0008 | see above |
| ff_cold | 0.044 | −0.6 | 0.15 | 0.008 | 0.0014 | see above |
| ss_hot, wire 2.0 | 0.005 | −1.1 | 0 | 0 | 0 | 0 |
| ss_cold, wire 2.0 | 0.001 | −1.3 | 1.88 (big step) | 0.006 | 0.0009 | up to 39 ppm |

The latency changes are mostly the balanced change time. On the before runs' waves the whole deck reads 507.65, 536.50, 519.26 and 488.32 ps with it at the four corners, and 560.04 and 539.46 ps at ss_hot and ss_cold with doubled wires, against final split figures of 507.7, 536.6, 519.2, 488.2, 559.9 and 539.1 ps. At ff_cold the carry kick moved by 0.0001 ps. The aperture and noise move with the slicer clock, whose period and ramp come from the walked carry run.

### Attempts to widen the margin at ff_cold

- Chain step limit of 4 ps and 3 ps: pulses moved by up to 5.78 and 2.83 mV (above). Rejected.
- Level sweep at 0.5 µA: compression moved by 0.0026 (above). Rejected.
- Latency deck at 4 ps at ff_cold with gear, with reltol 1e-3, with the node shunt, and with trap and `xmu=0.4`: every one stalled, at 362.03 ps (298 ps with `xmu=0.4`), and a stalled start costs about 35 s. The deck stays at 2.5 ps (83 s). Command: `ngspice -b` on copies of the ff_cold deck in `/tmp/scr_lat` and `/tmp/scr_lat2`.
- Phases deck at 2 ps at ff_cold with gear: stalled 69.5 ps in ("trouble with node dco_en"), as trap did. It stays at 1.5 ps. Command: `ngspice -b` in `/tmp/scr_ph`.
- Ring decks at 3 ps at ff_cold from the walked point: `ring_b00_f0000` stalled at 137.5 ps and `ring_b05_f1023` at 122.5 ps, and with `xmu=0.4` at 365.5 ps. They stay at 2 ps. Command: `ngspice -b` in `/tmp/scr_r3`.
- Ring deck from the neighbouring fine code's operating point as a nodeset, with the shunt: Newton failed and dynamic gmin stepping took 2116 iterations, no fewer than from zero. Command: `ngspice -b` in `/tmp/scr_ring`.

## Model sub-eye one-sided against the lane

Symptom: at the lane's own instants the model's sub-eye was larger than the lane's at all eight lanes of the sign-off run on commit 9976297, by 8.0 to 18.7%, never smaller. Cause: three effects of the slicers and the ladder that the chain pulse, taken with the slicer inputs held and on the mid pair, does not carry: the kickback of the switching slicers onto their own taps just after the clock edge, a different share of the previous symbol on the hi and lo pairs than on the mid pair, and an even-order part of the chain's compression. Fix: two kickback decks in the characterisation give each pair its gain at the slicers' instants and its share of the previous symbol, the level sweep gives the even order, and the model takes every decision and sub-eye on its own pair (`doc/model.md`). The lane prints the signed error as `lane.model_height_bias_pct`. The three attempts follow, each with its figures; lane figures are from the schematic and model figures from `baize_model eye` at the lane's own instants on the parameter file that the same lane run characterised.

### Baseline

Command: `python3 benches/lane.py --corner tt` on commit dbf9c8c .
Codes band 6, fine 763, peak 3, gain 9. The lane gave 0 errors in 270 bits and a 65.423 mV sub-eye
(schematic), the same as the sign-off figure. The model step of that run failed, because `baize_model` was rebuilt with a new required key while the run
was in its second pass. The model figure was therefore taken with the same `eye` call on the run's own parameter file with `slicer_sample_gain 1 1 1` appended,
which is the unchanged model: 72.982 mV, bias +11.55% (the datasheet's tt figure is 11.55% too).

Per eye (lane from the pass-2 waveform at the instants of `pass2_samples.txt`, model from `eye`):

| Eye | Lane, own pair (mV) | Lane, mid pair (mV) | Model (mV) |
|---|---|---|---|
| lo | 65.42 | 67.59 | 72.98 |
| mid | 76.46 | 76.46 | 80.82 |
| hi | 72.41 | 70.80 | 74.70 |

What the waveforms of that run show (development scripts outside the repository, not benches):

- Slope of each pair's samples at the pass-2 instants against the model's waveform at the same instants:
  lo 0.931, mid 0.919, hi 0.902. Taken 4 to 6 ps before the clock edge instead, the slopes are 0.978,
  0.965, 0.941, so most of the deficit appears between the data clock's edge and the aperture offset
  (2.44 ps).
- Pass 1 (clock sweeping past the data): the slope of the mid pair against the model, binned by the time
  since the last data-clock rise, is 0.92 from 2 to 6 ps after the rise, 0.977 at 14 ps and about 0.96
  from 40 ps on, with a second dip to 0.934 at 32 to 34 ps, where the edge clocks rise. The slicers
  therefore shrink their own taps' difference as they start to evaluate (kickback).
- The residuals at the instants have an even-order shape on all three pairs (+0.9, −1.0, −0.6, +0.8 mV at
  −3, −1, +1, +3), which lowers the lo eye and raises the hi eye against the model. The chain's own DC
  level sweep at gain 9 has an even part of +0.21 mV at 49 mV and +1.25 mV at 123 mV of odd output, which
  the model's cubic compression leaves out.

### Attempt 1, gain of each tap pair at its slicers' instants

Symptom: the model's sub-eye is 11.6% over the lane's at tt, and the pair slopes at the instants are 0.90
to 0.93.

Cause: kickback of the switching slicers onto the ladder taps. The chain pulse is taken with the slicer
inputs held (`slicer_input_loads`), so the model cannot see it.

Fix: a new deck pair in `benches/characterise.py` (`slicer_kick`, kind `slicer_kick`). The chain at gain
code 8 sends 16 PRBS7 symbols through the ladder twice, once with the 20 slicers switching on eight bench
clocks shaped like `clk0` (the 0-100% ramp of the held ring run, 23.9 ps at tt) and once with the held input
loads. Every data slicer's instant is the clock's mid-rail rise plus the aperture offset, placed at the
pulse's largest sample. The gain of each pair is the least-squares slope of the switching deck's samples
against the held deck's, with the offset fitted and dropped. The model multiplies v by its pair's gain in
every decision, in the sub-eye heights, in the threshold margins and in the best-delay eye (new key
`slicer_sample_gain LO MID HI`; the monitor takes the hi gain and the edge slicers the mid gain).

A first version fitted the switching deck against the model's own waveform of the same pattern. That gave
0.880, 0.870, 0.852 at tt with 5 to 8 mV of residual, because the held chain itself compresses the large
transitions (+3 after −3 reads 173 mV against the model's 192 mV) while its settled levels agree within 2%.
Those samples are not at the eye's edges, so a slope against the model overstates the eye's loss. Against
the held deck the fit leaves 0.8 to 1.1 mV rms: 0.9323, 0.9354, 0.9316 at tt, 0.9344, 0.9402, 0.9321 at
ss_hot. The two decks cost 14.7 CPU s at tt (`make model-params-tt`, characterisation log).

Figures:

- Offline on the baseline run (same waveform, codes and instants, parameter file with the tt gains):
  model 68.041 mV (lo 68.04, mid 75.60, hi 69.59) against 65.423 mV, bias +4.00%.
- `python3 benches/lane.py --corner tt` on commit ff2c555 (folder kept as build/lane/tt_a1): the model now
  trains gain 11 instead of 9 (band 6, fine 763, peak 3), because its monitor sees the same 7% less signal.
  Lane 71.995 mV, 0 errors in 270 bits (schematic), model 74.577 mV at the lane's instants, bias +3.59%.
  Per eye, lane (own pair) against model: lo 71.99 / 74.58, mid 88.43 / 87.80, hi 79.81 / 76.50.
- `python3 benches/lane.py --corner ss_hot` on commit ff2c555: codes band 11,
  fine 433, peak 3, gain 18 (17 at sign-off). Lane 68.686 mV, 0 errors in 270 bits (schematic), model
  73.211 mV, bias +6.59% (+13.87% at sign-off on gain 17). Per eye, lane against model: lo 68.69 / 73.21,
  mid 91.04 / 91.08, hi 72.87 / 74.43.

Why it is not the whole answer: the mid eye now agrees within 1% at both corners, but the lo eye stays 3.6
to 6.6% over the lane's, and it is the smallest eye in every run. The lane's lo eye is also 1.3 to 2.5 mV
smaller on its own pair than on the mid pair at the same instants, while the hi eye is 1.6 to 1.7 mV larger
on its own pair at tt and 1.3 mV smaller at ss_hot.

Commit: ff2c555 (model, characterisation, tests, regenerated `tests/cases/model_params_tt.txt`).

### Attempt 2, even order of the chain

Symptom: after attempt 1 the lo eye, the smallest in every run, is still 3.6% (tt) and 6.6% (ss_hot) over
the lane's, while the mid eye agrees within 1%. The residuals of all three pairs at the instants have an
even-order shape, and the lo eye on the lo pair is smaller than on the mid pair.

Cause: the chain is not symmetric. Its DC level sweep (the chain decks' own `chain_gNN_sweep`) has an even
part of 1.1% of the outer level at gain 8 and 9 at tt, falling below 0.1% from gain 22. The model's
compression is odd only, so it misses a term that lifts both outer levels and narrows the lo eye while it
widens the hi eye.

Fix: `sweep_even_order` in `benches/characterise.py` takes e from the same sweep, (y(3x) + y(−3x))/2 − y(0)
over the uncompressed outer level, and writes `chain_even_order G e` for every gain code. The model adds
e × v3 × (v/v3)² after the compression. No new deck, so no CPU.

Figures:

- Offline on the three earlier runs' own waveforms, codes and instants (attempt 2 binary, parameter files
  of those runs with `chain_even_order` computed from their own sweep files), model against lane:
  baseline run 67.050 against 65.423 mV (+2.49%; lo 67.05, mid 75.62, hi 70.58),
  tt_a1 73.559 against 71.995 mV (+2.17%; lo 73.56, mid 87.82, hi 77.52),
  ss_hot_a1 72.022 against 68.686 mV (+4.86%; lo 72.02, mid 91.09, hi 75.64).
  Even order alone, without the pair gains, gives 71.919 mV on the baseline run (+9.93%).
- `python3 benches/lane.py --corner tt` on commit e33334e: the same codes and
  lane as attempt 1 (gain 11, 71.995 mV, 0 errors in 270 bits, schematic), model 73.559 mV, bias +2.17%.
- `WIRE_SCALE=2.0 python3 benches/lane.py --corner ss_hot` on commit e33334e:
  codes band 12, fine 290, peak 3, gain 18. Lane 68.024 mV, 0 errors in 270 bits (schematic), model
  76.071 mV, bias +11.83% (+18.70% at sign-off). Per eye, lane against model: lo 72.10 / 76.07, mid
  95.29 / 95.19, hi 68.02 / 79.51. This fails the ±10% target.

Why it failed: with doubled wires the hi eye is the lane's smallest, 5.2 mV smaller on the hi pair than on
the mid pair at the same instants, and the even-order term widens the model's hi eye, so here it costs
1.6% (on the same run's waveforms a development script gives +6.38% with the pair gains and
post-cursors of attempt 3 below but without the even order, against +8.03% with it). The even order helps
wherever the lo eye is the smallest.

Commit: e33334e (model, characterisation, tests, regenerated `tests/cases/model_params_tt.txt`, model guide).

### Attempt 3, each pair's own post-cursor

Symptom: at the lane's instants the hi and lo pairs do not follow the mid pair with one scale. Fitted as
pair = a × mid + offset + c × (previous symbol's level), the hi pair has c = +0.72 mV a level unit in the
baseline run, +0.79 in tt_a1, +1.02 in ss_hot_a1 and +1.27 in ss_hot_wire2, and the lo pair −0.45 to −0.54.
The next symbol's coefficient is below 0.05 mV. The held kick deck, with no slicer switching, gives the
same signs and sizes (hi +0.76 to +0.91, lo −0.32 to −0.55 at gain 8), so it is the ladder's own response.

Cause: the hi pair is taken from `tp3`, three resistors down the p string and loaded by the monitor tap
through `Rmon`, against `tn1`, which carries both the hi and the monitor slicers. The lo pair is the mirror
image without the monitor load. Each pair therefore keeps a different share of the previous symbol than the
mid pair, on which the model's pulse is taken.

Fix: the held kick deck's pairs are fitted as a × (mid(t) + d × mid(t − 62.5 ps)) + offset at the data
slicers' instants (`pair_fit`, least squares with three terms). `slicer_pair_post_cursor LO MID HI` holds d,
and `slicer_sample_gain` becomes the switching-against-held slope times a. The model forms each pair's
waveform as compress(s(t) + d × s(t − 62.5 ps)) from the uncompressed sum s, so every decision, sub-eye and
margin is taken on its own pair. No new deck. Values at tt: gains 0.9439, 0.9354, 0.9188 and d −0.0106, 0,
+0.0158; at ss_hot with doubled wires 0.9585, 0.9474, 0.9211 and −0.0105, 0, +0.0254.

Figures:

- Offline on the earlier runs' waveforms, codes and instants (attempt 3 binary, each run's own parameter
  file with the gains and shares from its own kick decks, even order from its own sweeps), model against
  lane: ss_hot_wire2 73.492 against 68.024 mV (+8.04%; lo 76.34, mid 95.19, hi 73.49), tt_a1 71.525
  against 71.995 mV (−0.65%), ss_hot_a1 70.810 against 68.686 mV (+3.09%).
- `WIRE_SCALE=2.0 python3 benches/lane.py --corner ss_hot` on commit 49a9f9c:
  the model now trains gain 19 (band 12, fine 289, peak 3). Lane 68.503 mV, 0 errors in 270 bits
  (schematic), model 74.991 mV, bias +9.47%. Per eye, lane against model: lo 72.77 / 78.44, mid
  101.08 / 101.01, hi 68.50 / 74.99. The same `eye` call with every `chain_even_order` set to 0 gives
  73.888 mV (+7.86%), so at this lane the even order still costs 1.6%.
- `python3 benches/lane.py --corner tt` on commit 49a9f9c: codes band 6, fine 762,
  peak 3, gain 11. Lane 71.823 mV, 0 errors in 270 bits (schematic), model 71.380 mV, bias −0.62%. Per
  eye, lane against model: lo 71.82 / 71.38, mid 88.29 / 87.60, hi 79.76 / 80.01. The characterisation took
  250.2 CPU s, 12.2 of them in the two kickback decks.

- `python3 benches/lane.py --corner ss_hot` on commit 1bdb94b, whose model and characterisation are those of
  49a9f9c: codes band 11, fine 433, peak 3, gain 19. Lane 70.337 mV, 0 errors
  in 270 bits (schematic), model 72.828 mV, bias +3.54%. Per eye, lane against model: lo 70.34 / 72.83,
  mid 96.78 / 97.06, hi 73.72 / 80.38.
- `python3 benches/lane.py --corner ss_cold` on commit 1bdb94b: codes band 9,
  fine 569, peak 3, gain 12. Lane 66.558 mV, 0 errors in 270 bits (schematic), model 64.644 mV, bias
  −2.88%. Per eye, lane against model: lo 66.56 / 64.64, mid 76.64 / 75.15, hi 71.70 / 71.48. Its
  characterisation took 318.3 CPU s.

- `python3 benches/lane.py --corner ff_cold` on commit 1bdb94b: codes band 3,
  fine 236, peak 3, gain 8. Lane 73.869 mV, 0 errors in 270 bits (schematic), model 75.793 mV, bias
  +2.60%. Per eye, lane against model: lo 81.51 / 80.03, mid 75.41 / 84.27, hi 73.87 / 75.79. Its
  characterisation took 435.4 CPU s.
- `WIRE_SCALE=2.0 python3 benches/lane.py --corner tt` on commit 1bdb94b: codes
  band 7, fine 545, peak 3, gain 11. Lane 75.183 mV, 0 errors in 270 bits (schematic), model 75.662 mV,
  bias +0.64%. Per eye, lane against model: lo 75.18 / 75.66, mid 92.40 / 92.65, hi 78.49 / 83.18.

Commit: 49a9f9c (model, characterisation, tests, regenerated `tests/cases/model_params_tt.txt`, model guide),
and 1bdb94b (a test line wrapped, nothing else).

Summary of `model_height_bias_pct` (model minus lane over lane, %). "Sign-off" is the run on commit 9976297, every other figure from a run named above.

| Lane | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| tt | +11.55 (baseline run) | +3.59 | +2.17 | −0.62 |
| ss_hot | +13.87 (sign-off) | +6.59 | +4.86 (offline) | +3.54 |
| ss_hot, doubled wires | +18.70 (sign-off) | not run | +11.83 | +9.47 |
| ss_cold | +14.54 (sign-off) | not run | not run | −2.88 |
| ff_cold | +11.31 (sign-off) | not run | not run | +2.60 |
| tt, doubled wires | +12.14 (sign-off) | not run | not run | +0.64 |

Every lane run on attempt 3 lies within ±10%, and the bias now takes both signs, but ss_hot with doubled wires sits at +9.47%. There the error lies in the mid pair's large samples: on the mid pair alone at the same instants the lane's lo and hi sub-eyes are 71.28 and 73.98 mV against the model's 78.25 and 82.16 mV, while the mid sub-eye agrees (101.08 against 101.01 mV). At gain 19 the chain compresses its ±3 samples in motion more than the quasi-static compression of the DC sweep says. A compression taken from a transient of large transitions, at the gain codes that the loop reaches, is the next step. The even order costs 1.6% at that lane and gains 1.4% at tt, because it narrows the lo eye and widens the hi eye. The kickback decks also move each pair's offset at the instants (+6.7 mV on lo, +2.0 on mid and −3.2 on hi against the held deck at tt), which the model leaves out.

## Benches that shared a characterisation

Symptom: the model and lane benches of a corner took one characterisation from a folder outside their own run folder, a bench that waited on it ran the doubled-wire characterisation of its corner for another bench, and every characterisation deck run was kept by a hash of its inputs and taken back by later benches and by the planted faults' runs. The slicer fault took 100 of its 110 deck runs a corner from the spec group's runs, so no row of a planted fault came from its own simulations. Cause: the sharing was built to bring a clean-clone CI run under 60 minutes when each corner was characterised at 330 to 630 CPU s. Fix: the shared folder, its file lock and the deck cache were removed with their tests. Every bench characterises in its own run folder and prints the CPU time of it (`char_cpu_s`), and the doubled-wire lock time comes from the lane bench's own ±300 ppm trainings (`lane.model_lock_time_us`), so the model bench runs at single wire loads only. The time went back into cheaper decks (Cost of the characterisation, third round). Result: the clean-clone `.ci/run` on commit 18e9a14 took 34 min 24 s and 11,052 CPU s on this eight-core machine with nothing else running (spec group 1371 s, faults 592 s), against 11,000 CPU s aimed at. It ran 14 characterisations (the four model benches, the six lanes and the slicer fault's four model benches), at 209 to 257 CPU s at tt, ss_hot and ss_cold and 282 to 317 CPU s at ff_cold in the spec group, and 297 and 332 CPU s at ss_cold and ff_cold in the faults group. The ff_cold characterisation took 249 CPU s with four characterisations on the machine (`python3 benches/characterise.py --corner ff_cold` on commit a20e2e8), so its figure follows the load of eight benches at once.

## Ring deck read short of its own stop

Symptom: the doubled-wire lane at ff_cold of `make wire2-lanes` on commit 18e9a14 stopped in its characterisation with "ring_b13_f1023.txt stops at 4.8e-10, short of 4.805e-10". Cause: the ring and carry decks wrote their `.tran` stop rounded to a whole picosecond, but the wave was read against the unrounded stop, so a stop that rounded down by more than a thousandth of the run was taken for a run that ended early. The deck ran to its end. Fix: the stop is rounded once, and the deck and the read use the same value. The deck text does not change, so no figure moves.

## Cost of the ring bench chains

Symptom: each ring bench took 150 to 200 CPU s, and the twelve ring runs of a clean-clone CI run (eight in the spec group, four in the ring fault) about 2,050 of its 11,052 to 11,564 CPU s. Cause: the three chain decks, which switch through every band at fine 0 and full scale, took 90 to 110 CPU s of it at the 1 ps step limit of the held runs, although they only place the band ends, which the coverage rows hold with hundreds of MHz to spare. Fix: the chains run at a 2 ps step limit (`CHAIN_TMAX_PS`), and the held and step runs keep 1 ps. Result (`signoff sim signoff/baize.toml ring --corner C`, schematic, one corner at a time on commit 78fa77f with the change, against the clean-clone CI run on commit 78fa77f): the bench takes 114 to 139 CPU s against 153 to 199, the lowest band end reads 32 to 92 ppm lower and the highest 406 to 1,235 ppm lower (1,235 ppm at 8.25 GHz at ff_cold), and the band overlap moves by at most 0.001. The fine code that holds 4 GHz moves by up to 3 codes with the band table, so the held-run figures at that code move with it (at tt the large proportional step reads +791.5 and −822.2 ppm against +809.6 and −809.4, and the smallest fine step 71.8 against 65.9 ppm). No row moves past a limit.

## Slicer trim range against the whole offset

Symptom: the 6-bit trim reached +78/−81 mV at tt and ±72 to ±87 mV over the corners, while the whole untrimmed offset at a slicer is 21.8 to 27.0 mV σ. That offset is the slicer's own (18.4 mV σ at tt from the input pair, the trim pair and the cross devices) together with the chain's, the ladder's and the bias's at the (2,2) taps (14.7, 11.6, 14.7 and 19.8 mV σ at tt, ss_hot, ss_cold and ff_cold). The range covered only 3.1 to 3.45σ, so 1 to 3% of dies would saturate a trim. Cause: the trim was sized against the input pair's 14 mV σ alone.

Fix: a wider trim. Smaller offsets cannot reach the plan's 4σ. At ff_cold the chain part alone is 19.8 mV σ, whose 4σ of 79 mV already fills the old range, so no input or cross device size would do, and larger input devices would also load the taps and raise the kickback. The trim gained a seventh bit instead, and the signal path is left alone. The sizes are:

| Part | Before | Now | Reason |
|---|---|---|---|
| Trim pair | 2 fins | 4 fins | 0.85 of the input pair's gain per gate mV at tt (0.45 before), so the same gate swing moves the threshold twice as far |
| R-2R ladders and bit inverters | 6 bits | 7 bits, same 480 kΩ and 240 kΩ | the gate step halves to 3.0 mV differential a code at 0.7 V, so the LSB stays near 2.4 mV |
| Attenuator, gate capacitors | 1.76 MΩ, 2 × 1.54 MΩ, 2 fF | unchanged | the gate swing stays ±195 mV differential, where the trim pair is still near linear, and the gates settle with a 1.3 ns time constant |
| Input pair, cross devices, tail | 4, 4 and 3, 10 fins | unchanged | no change to the tap load, the kickback or the clock load |

A 2-fin pair with twice the gate swing would drive one trim gate toward its threshold and compress the range, so that was not tried.

The trim decks of the characterisation (`python3 benches/characterise.py --corner C`, decks `slicer_th_data_*` at the mid pair's common mode, on commit 300eedc) and the block deck (`benches/run_deck.sh benches/slicer_trim.sp C` at 0.48 V, on the same commit) give, from the schematic:

| Corner | LSB between codes ±8 (mV) | Range at codes −64 and +63 (mV) | Block deck: mean LSB, steps at the two ends (mV) | Block deck: range (mV) | Own σ (mV) | Chain, ladder and bias σ (mV) | Whole σ (mV) | Range over whole σ |
|---|---|---|---|---|---|---|---|---|
| tt | 2.33 | −145.5 / +142.5 | 2.41, 2.32, 2.32 | −154.1 / +152.0 | 21.6 | 14.7 | 26.2 | 5.4 |
| ss_hot | 2.22 | −141.7 / +139.9 | 2.33, 2.32, 2.26 | −149.1 / +147.1 | 23.8 | 11.6 | 26.4 | 5.3 |
| ss_cold | 2.16 | −132.3 / +130.9 | 2.19, 2.04, 2.04 | −139.6 / +138.2 | 21.3 | 14.7 | 25.9 | 5.1 |
| ff_cold | 2.49 | −150.0 / +148.1 | 2.50, 2.38, 2.41 | −159.8 / +157.8 | 20.9 | 19.8 | 28.8 | 5.1 |

The ratio takes the smaller end of the characterisation's range. The chain, ladder and bias figures are those of the review's Monte Carlo, and the own σ comes from the block deck, which shifts the threshold of one input device, one trim device, one cross NMOS and one cross PMOS by 10 mV (`delvtrand`) and sums pairs of each at 20 mV/√fins. Its sensitivities at tt are 1.00, 0.85, 0.76 and 0.14 mV per mV. On the 6-bit slicer the same deck gives 1.00, 0.45, 0.64 and 0.13, which is 19.2 mV σ against the review's 18.4. The bigger trim pair adds its own mismatch (12.1 mV σ for the pair against 9.0) and takes a larger share of the tail current, which raises the cross NMOS's weight, so the slicer's own offset grew by about 2.4 mV σ. The range still covers 5.1σ or more at every corner, and the chain part could grow to 24.8 mV σ at ss_cold and 25.7 to 30.6 mV σ at the other corners, at least 10 mV σ more than now, before the ratio falls to 4. The offset bench, which is not built, will measure the ratio over its seeds.

What it costs, from the schematic at tt: the resolution time at 5 mV is 39.5 ps against 40.1 ps (`slicer_timing.sp`), the slicer draws 8.56 µW against 8.34 µW, and the input-referred noise of the characterisation rose from 5.03 to 6.03 mV rms, because the trim pair now adds almost as much channel noise as the input pair (7.66, 5.30 and 4.64 mV rms at ss_hot, ss_cold and ff_cold against 6.29, 4.48 and 4.00 at the last sign-off). The two end-code decks add 3.5 CPU s to the characterisation at tt (the `slicer_th` decks took 8.6 s against 5.1 s), and the whole characterisation took 230.4 CPU s against 241.2 s for commit fb856d8 run beside it, which lies inside the spread from the load. The logic's search takes one more window, so the first offset pass reports 195 words after entry against 172 and the second 131 against 116, inside the 31-tick time-out (240 words at the earliest). The mean step, the step at the centre and the steps at both ends are under 3 mV at every corner, the largest being the mean step of 2.50 mV at ff_cold. The steps in between were not measured one by one.

The step grows from the centre outward (2.21 mV at the centre and 2.41 mV on average at tt) and falls a little toward the ends, because a trim device that takes more gate voltage also takes more of the shared tail current. The model therefore keeps the LSB measured between codes ±8 inside that span and runs straight to the measured ends beyond it (`slicer_trim_bottom_mv`, `slicer_trim_top_mv`), so a slicer saturates in the model where it saturates in the circuit.

Result, from the schematic at tt on commit 300eedc: the lane (`python3 benches/lane.py --corner tt`) gave 0 errors in 270 bits, a smallest sub-eye of 72.24 mV and a width of 0.607 UI (71.8 mV and 0.607 UI at the last sign-off), with the model 0.69% under it, on trims of at most 1 code. The model bench (`signoff sim signoff/baize.toml model --corner tt`) locked in 3.974 µs against 3.861 µs at the last sign-off, and its jitter tolerance estimate fell from 0.419 to 0.394 UIpp with the higher noise. The logic bench on the regenerated `tests/cases/model_params_tt.txt` ran 42 cases without a failure, among them `offset_wide_trimmed`, which trims ±107 mV with codes past ±32, and the two saturation cases, which end at trim −64 and +63. The lanes at ss_hot, ss_cold and ff_cold and the doubled-wire runs were not run with the new slicer.

## Calibration mode left the data on the slicers

Symptom: with the far end sending, the (2,2) taps carried 0.68 of the normal signal at 1 GHz and 0.87 at 8 GHz in calibration mode at tt, and 0.82 and 0.90 at ss_hot (the `cal_g08` deck of the characterisation run on the CTLE of commit fb856d8, schematic). The offset search then trimmed on data. Given that transfer as its `chain_cal_fir`, the model's `logic-bench` case `cal_data_on` ended with trims up to 10 codes (tt) and 15 codes (ss_hot) from those of `cal_input_zero`, and 25 and 30 of the 43 cases missed, most with word errors after lock. Cause: the calibration short was about 500 Ω across the CTLE inputs behind the 1 pF coupling capacitors, whose reactance lies far below it at the data's frequencies. The model set the slicer input to 0 in calibration mode, so no bench saw it. Fix: 48-fin PMOS series gates between the coupling capacitors and the CTLE pair open in calibration mode, and 32-fin PMOS hold gates tie the pair's gates to `vcm`. The short is gone. The hold gates already place 0.5 to 0.8 kΩ between the two gates through `vcm`, which the series gates' leak sees, so a shunt between them would add nothing. The model takes the characterised calibration-mode filter in place of 0 (`doc/model.md`, Calibration mode).

Result (schematic, commit 71d64cc unless named): calibration mode against normal at the mid taps is 125.4 dB down at tt, 80.4 at ss_hot, 169.6 at ss_cold and 174.7 at ff_cold, flat from 1 to 8 GHz, and `benches/frontend_ac.sp` gives 86.8 dB at 100 MHz and 80.3 dB at 8 GHz at ss_hot. `cal_residual_mv` is 0.0020, 0.136, 0.000013 and 0.00038 mV at the four corners (`doc/model.md`). Closed, the gates move the front end's gain at gain code 8 by −0.02 to −0.04 dB at 100 MHz and by −0.045 to +0.073 dB at 8 GHz over peaking codes 0, 4 and 7, and the rise of peaking code 4 by +0.075 to +0.095 dB (`benches/run_deck.sh benches/frontend_ac.sp C` at every corner against commit fb856d8). The CTLE driven from ideal sources (`benches/ctle_ac.sp`) now has its −3 dB point at 104 to 156 GHz at code 0, against 242 to 267 GHz, because the series gates' pole is now inside the deck. The lanes (`python3 benches/lane.py --corner C`) gave 0 errors in 270 bits at tt and ss_hot, with sub-eyes of 70.65 mV and 0.607 UI at tt (codes 6, 763, 3, 11) and 69.83 mV and 0.543 UI at ss_hot (codes 11, 434, 3, 18), `lane.model_height_bias_pct` −0.52% and +3.65%, against 71.82 mV, 0.607 UI, −0.62% and 70.34 mV, 0.520 UI, +3.54% in the sign-off run on commit 18e9a14 (tt codes 6, 762, 3, 11, ss_hot codes 11, 433, 3, 19). The logic bench on the tt set with its new filter ran 43 cases without a miss, and every trim of `cal_data_on` equals that of `cal_input_zero`. The cold corners' lanes and the doubled-wire lanes were not run.

## Leak of the open series gates at ss_hot

Symptom: with 8-fin hold gates, a small-signal deck put calibration mode 68 dB below normal at ss_hot, but a transient at gain 31 with the source stepping from +3 to −3 put ±0.23 mV between the pair's gates against ±200 mV on the outer side (−59 dB), and ±0.55 mV on the mid taps. At tt the gates saw ±2 µV. Cause: an open series gate leaks by subthreshold conduction, and at ss_hot the outer side of a coupling capacitor swings up to 0.654 V against the gate's 0.665 V, so the leak grows steeply on the high swing, which a small-signal deck does not see. Fix: the hold gates went from 8 to 32 fins, which left ±57 µV on the gates and ±0.14 mV on the taps with no change in the closed response (within 0.03 dB up to 24 GHz). `cal_residual_mv` comes from a transient with the source sending PRBS7 rather than from the small-signal filter. At ss_hot it is 2.5 times the small-signal bound through the model's filter (0.136 against 0.055 mV), so the model shows less residual than the schematic there. These runs were single decks built from the characterisation's functions outside the repository, on the circuits of commits 8377894 and 11fdb92.

## Slicer threshold follows the held latch state

Symptom: in the first slicer decks of the offset bench (commit 25ec20d, tt, schematic) the slicer without mismatch decided 1 from 1.50 mV after a held 1 and from 0.65 mV after a held 0, and the clock-low operating point of seed 1 held q high on the lo slicer and low on the other three, so a threshold taken from one decision after the operating point mixed the two. Cause: the SR latch's held state still reaches the next decision, about 1 mV where it was 17 mV before the latch outputs moved to the lower NMOS. At the trimmed codes of the sign-off corners the threshold after a 1 lies 0.38 to 1.13 mV above the one after a 0 at tt, 0.88 to 2.13 mV at ss_hot and 0.13 to 0.38 mV at ss_cold and ff_cold (`offset.hysteresis_min_mv` and `_max_mv`, commit 7179913), and −0.13 mV at worst with doubled wires, within the 0.25 mV of the bisection. Fix: none in the slicer. The offset bench holds the latch state with `.ic`, bisects both thresholds and judges the worse. Because the threshold after a 1 is the higher, a noiseless calibration window between the two alternates and holds exactly half ones, which the logic counts as 0, so the search's majority is the decision after a 1, and the bench checks that order on every slicer.

## Trimmed slicer offset over 10 mV

Symptom: over 30 seeds the largest trimmed offset is 9.25 mV at tt, 10.80 mV at ss_hot, 11.19 mV at ss_cold and 15.27 mV at ff_cold against the specification's 10 mV, and 9.80 and 10.47 mV with doubled wires at ss_hot and ss_cold. Every worst case is a monitor slicer (seed 29 at ss_hot and ss_cold, seed 4 at ff_cold). Run: `signoff sim signoff/baize.toml offset --corner C --out build/signoff/offset_sim_C`, schematic, commit 7179913.

| Corner | Trimmed max (mV) | lo, mid, hi, mon | Untrimmed max, σ (mV) | Trim reach (mV), reach over σ | Slicer σ, chain σ (mV) | Δ mean (mV), σ, range | Saturated trims |
|---|---|---|---|---|---|---|---|
| tt | 9.25 | 3.12, 4.31, 6.26, 9.25 | 70.4, 24.1 | 76.5, 3.18 | 17.0, 16.5 | 52.3, 22.2%, 29.9 to 76.7 | 0 |
| ss_hot | 10.80 | 3.84, 4.87, 6.07, 10.80 | 56.7, 20.3 | 74.3, 3.65 | 17.3, 9.8 | 50.8, 15.5%, 35.3 to 67.0 | 0 |
| ss_cold | 11.19 | 2.66, 3.21, 5.31, 11.19 | 69.1, 22.6 | 68.8, 3.04 | 16.3, 14.8 | 49.8, 20.2%, 29.4 to 68.6 | 0 |
| ff_cold | 15.27 | 2.95, 4.03, 5.45, 15.27 | 95.0, 30.3 | 78.0, 2.58 | 17.0, 24.7 | 53.7, 28.3%, 25.1 to 86.1 | 2 |

Cause: every trimmed threshold sits low, and the monitor lowest. The logic's search ends on the last code whose threshold lies under the calibration input, so a trimmed threshold sits 0 to 1 LSB (about 2.4 mV) under it. The threshold after a held 0 lies up to 2.1 mV lower again. Together they put the mean trimmed error of the data slicers at −0.5 to −4.4 mV. The monitor's tap step, read from the chain decks as (mid input − monitor input) − Δp − Δn, is 0.95 to 0.96 Δ on average and 0.89 Δ at worst, on dies whose tap common mode sits about 130 mV under the mean (331 mV against 440 mV at ss_cold on seed 29), so the monitor's threshold falls up to 6 mV short of 3Δ before the search's half LSB. At ff_cold the untrimmed offset (σ 30.3 mV, with the chain's 24.7 mV) passes the trim's 78 mV reach on seed 4, whose lo and monitor trims end at +31 and would end calibration in FAIL. The trim reach covers 2.6 to 3.7σ of the untrimmed offset against the 4σ of the plan, and Δ spreads 15 to 28% against 3%, as review rows O2 and O3 found. Fix: none in this work, which changes no circuit or logic. Candidates are a search that ends half an LSB up, a monitor step that holds Δ at a low tap common mode (or a monitor trimmed on its own pair), the larger `bias_gen` mirrors of review O2 for Δ and the tap common mode, and the wider trim of review O3. The row stays in `signoff/pending`.

## Cost of the offset bench

Symptom: the first offset bench at tt took 308.6 CPU s against its 300 (commit 98fc0df), and at ss_cold it took 18 CPU s a seed, about 540 in all (commit 9007496, stopped after six seeds). Cause: 33 slicer decks a seed, each finding its clock-low operating point by source stepping, and a chain deck that failed source stepping at ss_cold and took 11 to 17 CPU s of gmin stepping (607 iterations on about 2,500 nodes). A tighter tolerance (reltol 1e-5) did not converge at all. Fix: the untrimmed bisection stops at 1 mV and the ones after a 0 start near the threshold after a 1, each run of a bisection after its first starts Newton from that first run's operating point, and the chain runs one deck a mode with every seed after the first started from the first seed's node voltages (about 7 iterations, 0.4 CPU s). The two starts give the mid pair's input 0.05 mV apart on seed 2 at ss_cold, which is the operating point's own tolerance. Result (commit 7179913): 226 to 238 CPU s at every corner and wire scale, with up to eight simulations on the machine.

## Tap spacing spread from the bias mirrors

Symptom: under mismatch (`delvtrand` on every device of `bias_gen` and `tap_ladder`, 20 mV/√fins, seeds 1 to 40) Δ had a σ of 15.85% at tt, 11.08% at ss_hot, 14.84% at ss_cold and 20.44% at ff_cold, and ranged from 31.2 to 76.6 mV at ff_cold (`python3 benches/bias_mismatch.py --corner C` on commit 805196e, schematic). The gain loop sets the outer level to 3Δ, so on some dies 3Δ would lie above the chain's top at gain 31 or under 100 mV. Cause: `bias_gen` copied `iref` through undegenerated mirrors, 16-fin NMOS and 4-fin PMOS. With the mismatch on `bias_gen` alone Δ had a σ of 16.03%, 11.15%, 15.02% and 20.73%.

Fix: every mirror device now sits over a 0.1 V source resistor of the tap type (5 kΩ·rscale), the NMOS mirrors have 128 fins and the PMOS mirrors 64 fins with 128-fin cascodes, and the PMOS cascode bias resistor drops 0.22 V, so that the PMOS mirror devices keep about 0.12 V of Vsd under their source resistors. The low-voltage cascodes are kept. The fin counts are the most that those cascodes allow at 125 °C, where the mirror's Vgs must cover the Vds of both mirror and cascode.

Result (commit f0290e0, schematic):

| Corner | σ(Δ) before | σ(Δ) after | Δ after, mV | `bias_gen` alone after | Worst output error before / after (`benches/bias.py`) |
|---|---|---|---|---|---|
| tt | 15.85% | 3.82% | 46.76 to 54.33 | 2.87% | 0.45% / 0.20% |
| ss_hot | 11.08% | 3.33% | 47.41 to 54.12 | 2.45% | 0.55% / 1.32% |
| ss_cold | 14.84% | 3.92% | 45.79 to 53.35 | 2.98% | 1.97% / 0.21% |
| ff_cold | 20.44% | 4.07% | 46.66 to 54.67 | 3.07% | 0.56% / 0.10% |

The `iref` pin sits at 0.40 V at tt and 0.45 V at ss_cold (0.37 and 0.41 V before). At ss_cold the turn-around cascode keeps 0.089 V and the tap cascode 0.055 V. On this commit `python3 benches/lane.py --corner tt` gave 0 errors in 270 bits, a 72.4 mV and 0.604 UI sub-eye on codes band 6, fine 771, peak 3, gain 11, and a model bias of +0.24%. At ff_cold it gave 0 errors in 270 bits, a 77.3 mV and 0.615 UI sub-eye on codes band 3, fine 258, peak 3, gain 9, and a model bias of +2.61%, with 452.8 CPU s of characterisation beside another lane on a shared machine. The ring bench and the lanes at ss_hot and ss_cold were not rerun on this commit.

σ(Δ) ≤ 3% is not met. Part of what is left comes from the ladder itself. Over 400 seeds (`--seeds 400 --blocks tap_ladder` on commit a19e13e) the ladder alone gives 3.14%, 2.81%, 3.22% and 3.32% at tt, ss_hot, ss_cold and ff_cold, so `bias_gen` cannot meet the plan's 3% on its own. The ladder's 20-fin reference over 0.1 V is the largest part of that.

A version with 1024-fin mirrors met more of it, and was dropped because the ff_cold characterisation could not find its operating point. Its references ran each cascode as a diode and took the mirror gate 0.085 V (NMOS) or 0.09 V (PMOS) past the cascode gate, on a resistor fed by a 1/16 copy, so that every mirror device ran near that Vds at every corner whatever its Vgs. On commit a19e13e it gave σ(Δ) of 2.90%, 2.59%, 2.98% and 3.07% (`bias_gen` alone 0.85%, 0.73%, 0.90% and 0.90%), a worst output error of 0.23%, 0.95%, 0.54% and 0.40%, ring coverage of 2.628 to 6.330 GHz at tt (2.539 to 6.123 GHz with doubled wires, `signoff sim signoff/baize.toml ring --corner tt`), and 0 errors in 270 bits at tt, ss_hot and ss_cold (sub-eyes 72.0, 71.2 and 66.8 mV, `python3 benches/lane.py --corner C`). At ff_cold the clocks deck of the characterisation failed: Newton from the 25 °C warm start did not converge, and the fallbacks that start from zero fail on that deck with any `bias_gen`. With the `bias_gen` nodes set to their −40 °C values the same deck converged at once. In a deck of `bias_gen` alone, Newton from the solution 65 to 165 K away failed on 4 of 8 such steps, and the 16 and 4-fin mirrors on none of the 6 tried, because the 1024-fin devices run at 20 nA a fin, deep in weak inversion, where their node voltages move 40 to 70 mV between 25 °C and −40 °C. With fewer PMOS fins the steps still failed in other places.

Two other versions failed. 400-fin mirrors with source resistors in the low-voltage cascodes gave +4.48% at ss_hot, because the PMOS reference cascode kept only 0.016 V and the NMOS one 0.035 V at 125 °C. In the same test the fin counts kept here pass the six steps that the characterisation takes (only a direct step from 125 °C to −40 °C at FF fails). Fin counts of 64/32, 128/32 and 64/64 (NMOS/PMOS) gave σ(Δ) of 4.53%, 4.31% and 4.06% at tt, against 3.82% for 128/64.

## Monitor step short of Δ

Symptom: the monitor slicer held the largest trimmed offset at every corner of the offset bench, 9.25 to 15.27 mV (commit 7179913, see "Trimmed slicer offset over 10 mV"). Its tap step, read from the chain decks as the hi pair's input less the monitor pair's, was 0.95 to 0.96 Δ on average and 0.89 Δ at worst. On this branch's base (commit 2b57638, with the larger `bias_gen` mirrors) it was still 0.973 Δ on average, 0.933 Δ at worst and 2.1% σ over the first 15 seeds at ss_cold. The block deck (`benches/run_deck.sh benches/ladder_taps.sp tt`) gave a step of 0.980 Δ at code 16 and a mean DAC step of 0.958 Δ/16 from code 0 to 31.

Cause: the monitor units reached their own cascode `Ncasm` through 6 µA-a-fin switches, and the cascode gate sat at 0.93 vdd. At the typical tap common mode (VGA outputs at 0.58 V, tt) the monitor tap is 0.38 V at code 16, so `Ncasm` ran in triode with 38 mV across it, the 8-fin switch of the 48 µA unit dropped another 62 mV, and the unit's drain sat at 0.283 V against 0.333 V at the n sink. The unit then lost current to drain-induced barrier lowering and, at a low common mode, to its own saturation. The units and the n sink also ran their cascodes at different currents (48 against 96 µA at code 16), so their drains never matched. A second, smaller part is outside the ladder: about 0.3 µA flows out of the four monitor slicers' inputs into the monitor tap, and the hi and monitor gates carry different slicer currents, which together take about 1.3% off the step in the chain decks.

Fix: every sink and unit has its own cascode at 3 µA a fin, the density of the n sink's, and the steering switches sit above these cascodes, between a unit's cascode drain and tp3 or the monitor tap. Every sink drain therefore sits at the same voltage whichever way its unit is steered and however far the monitor tap lies under tp3. The cascode gate moved to 0.8 vdd, which leaves about 0.15 V across each sink and gives the cascodes room at a low tap common mode. The switches went to 2 µA a fin (14 mV at 48 µA with the monitor tap at 0.23 V).

| Part | Before | Now | Reason |
|---|---|---|---|
| Cascodes | `Ncasn`, `Ncasp`, `Ncasm`, 32 fins each, above the switches | `Ncasn` 32 fins, one cascode a unit (1 to 16 fins) and one for the fixed unit, below the switches | every sink drain at one voltage, set by one gate at one density |
| Cascode gate | 0.93 vdd (50 kΩ, 650 kΩ) | 0.8 vdd (140 kΩ, 560 kΩ) | the monitor cascode stays in saturation down to a monitor tap near 0.3 V |
| Switches | 1 to 8 fins | 3 to 24 fins | the switch drop must not take the cascode's room |

Result, from the schematic on commit 2bc4a92, which also holds the larger sinks of the next entry. The offset bench (`python3 benches/offset.py --corner C`, 30 seeds, single wire loads, and with `WIRE_SCALE=2` for the doubled wires) gives:

| Corner | Trimmed max (mV) | lo, mid, hi, mon | Worst seed | Before (commit 7179913) | Monitor step over Δ: mean, σ, lowest | Δ σ over the seeds | Saturated trims |
|---|---|---|---|---|---|---|---|
| tt | 7.56 | 3.44, 3.85, 5.30, 7.56 | mon, 29 | 9.25 | 0.985, 1.2%, 0.962 | 2.42% | 0 |
| ss_hot | 8.94 | 4.34, 4.58, 5.57, 8.94 | mon, 15 | 10.80 | 0.980, 1.1%, 0.948 | 2.25% | 0 |
| ss_cold | 6.91 | 1.97, 3.56, 4.60, 6.91 | mon, 29 | 11.19 | 0.982, 1.2%, 0.957 | 2.50% | 0 |
| ff_cold | 8.42 | 3.19, 3.58, 4.89, 8.42 | mon, 21 | 15.27 | 0.986, 1.2%, 0.961 | 2.56% | 0 |
| ss_hot, doubled wires | 7.72 | 3.59, 4.35, 5.60, 7.72 | mon, 29 | 9.80 | | | 0 |
| ss_cold, doubled wires | 6.56 | 2.22, 3.12, 4.93, 6.56 | mon, 21 | 10.47 | | | 0 |

The monitor step is read from the chain decks as the hi pair's input less the monitor pair's, over Δ. The "before" column predates the larger `bias_gen` mirrors and the 7-bit trim as well, so not all of the gain is the ladder's. Of the 1.4 to 2.0% that the step still falls short on average, about 1.3% comes from the slicers' input currents (the chain voltages at ss_hot give −0.5% between the two pairs' gates, −0.6% of current into the monitor tap and −0.2% between `Ncell4` and the string mean). The worst seeds are now set by the slicer. On seed 15 at ss_hot the monitor step accounts for only −1.38 of the −8.94 mV, and the hi slicer of the same seed, which has no step error, is at −5.42 mV. What remains is the search's last code under the input, the threshold after a held 0 (up to 2.6 mV at ss_hot) and the monitor pair's common mode, which at code 16 sits Δ/2 under the (2,2) pair's, so the slicer's own offset moves a little between calibration and operating mode.

The block deck (`benches/run_deck.sh benches/ladder_taps.sp tt`, commit 2bc4a92) gives a step of 0.985 Δ at code 16 against 0.980 before, and a mean DAC step from code 0 to 31 of 0.975 Δ/16 against 0.958. With the VGA outputs 120 mV lower (mid taps at 0.36 V) the step is 0.981 Δ at code 16 and 0.978 Δ at code 31 (new figures `ladder_low_cm_mon16_step_ratio` and `ladder_low_cm_mon31_step_ratio`), and at ss_hot 0.982 Δ, with 0.974 and 0.967 Δ at the low common mode. The same deck without the 20 slicers gives 0.9994 Δ at the typical common mode, so what is left there is the slicers' input current. The cost is bandwidth at the string bottom. The switches' drains and the units' cascode drains on tp3 and the monitor tap take the 12 GHz gain of the hi pair from −2.17 to −2.44 dB, of the monitor pair from −2.72 to −3.09 dB and of the mid pair from −1.79 to −1.95 dB. The tap-to-slicer delays stay within 0.87 ps (0.88 before), and the VGA-output-to-slicer delays within 2.44 ps (2.27 before). The ladder takes 147.9 µW at tt against 148.4 µW.

The lane (`python3 benches/lane.py --corner tt`, commit 2bc4a92, schematic) gave 0 errors in 270 bits, a smallest sub-eye of 71.69 mV and 0.590 UI against 72.24 mV and 0.607 UI on the 7-bit trim (commit 300eedc), with codes 7, 210, 3 and 11, trims of at most 1 code and the model 0.84% under it. The width is 0.017 UI less, which was not traced. The lower 12 GHz gain of the outer pairs is the likely cause. At ss_cold the lane gave 0 errors in 270 bits, 66.64 mV and 0.591 UI against 66.5 mV and 0.613 UI at the last sign-off, with codes 9, 519, 3 and 12, trims of at most 1 code and the model 3.14% under it. The lanes at ss_hot and ff_cold and the doubled-wire lanes were not run.

Two versions failed, both in a development deck of `bias_gen` and the ladder with the VGA outputs as sources (schematic, tt). The unit cascodes with the old gate and old switches changed nothing (step 0.9939 Δ at a mid tap of 0.48 V and 0.9576 Δ at 0.29 V, against 0.9948 and 0.9605 before), because the switch drop still put the monitor unit's cascode in triode. A gate at 0.74 or 0.70 vdd, with the larger switches, gave no more step at a low common mode (0.9735 and 0.9741 Δ at 0.29 V against 0.9741 at 0.8 vdd) and took 1.1% and 2.3% off Δ, with 0.11 and 0.085 V left across the sinks.

## Tap spacing spread from the ladder reference

Symptom: with the larger `bias_gen` mirrors σ(Δ) was 2.90%, 2.59%, 2.98% and 3.07% at tt, ss_hot, ss_cold and ff_cold over 40 seeds (`python3 benches/bias_mismatch.py --corner C`, commit a19e13e, schematic), over the plan's 3% at ff_cold. Cause: the ladder's reference `Nref`, 20 fins at 1 µA a fin over 0.1 V, moved Δ by about 3% for one σ of its threshold (4.5 mV at 20 fins). Near weak inversion each millivolt of threshold still moves the current by about 0.7% through the 0.1 V degeneration. Fix: the reference and every sink and unit now run at 0.25 µA a fin with the same resistors (`Nref` 80 fins, `Nsinkn` 384, the fixed unit 12, `Ncell0` to `Ncell4` 12 to 192). The ratio holds because all of them share one density. The extra drain capacitance sits under the cascodes, which keep it off the string bottoms. Each side's sink now has 384 fins, so each string's own scale error is about 0.8% σ against 1.4% at 96 fins.

A linear sensitivity run (the development deck, each device moved alone by its own σ, tt) gives the ladder's share of σ(Δ) as 2.39% at 0.5 µA a fin (`Nref` 2.27%) and 1.72% at 0.25 µA a fin (`Nref` 1.64%), and the monitor step's spread as 1.29% and 0.94% of Δ (`Ncell4` 1.12% and 0.81%, `Nsinkn` 0.53% and 0.38%).

Result (`python3 benches/bias_mismatch.py --corner C`, commit 2bc4a92, schematic; before is commit a19e13e):

| Corner | σ(Δ), 40 seeds, before | after | Δ after (mV) | Ladder alone, before / after | σ(Δ), 400 seeds, before / after |
|---|---|---|---|---|---|
| tt | 2.90% | 1.69% | 48.09 to 51.79 | 2.83% / 1.52% | 3.24% / 1.88% |
| ss_hot | 2.59% | 1.47% | 48.68 to 51.96 | 2.53% / 1.34% | 2.89% / not run |
| ss_cold | 2.98% | 1.73% | 46.98 to 50.66 | 2.90% / 1.55% | 3.32% / not run |
| ff_cold | 3.07% | 1.80% | 48.01 to 51.95 | 2.99% / 1.61% | 3.43% / 2.00% |

The nominal Δ is 49.20, 49.66, 48.09 and 49.20 mV (49.31, 49.62, 48.37 and 49.33 before). The `iref` pin of the ladder (`ibias`) sits 44 mV lower at tt (0.313 V), which leaves the `bias_gen` output more room. `python3 benches/bias.py --corner C`, which loads `bias_gen` with the ladder, gives a tap output error of −0.17%, +0.93%, −0.50% and −0.36% at the four corners, against −0.23%, +0.79%, −0.54% and −0.40% before. The offset bench's own Δ spread over its 30 seeds is larger (2.25 to 2.56%, table above), and that difference has not been traced.

The figures above were taken with the 1024-fin `bias_gen` of commit a19e13e, which was dropped for its ff_cold operating point (Tap spacing spread from the bias mirrors). With the kept `bias_gen` (128 and 64-fin mirrors over 0.1 V) and this ladder together, σ(Δ) over 40 seeds is 3.13% at tt, 2.67% at ss_hot, 3.20% at ss_cold and 3.36% at ff_cold (`python3 benches/bias_mismatch.py --corner C` on commit bba6119, schematic), so the plan's 3% is met at ss_hot only. What is left is the `bias_gen` tap output against its reference (3.00% at tt alone). Three versions of `bias_gen` are recorded in the entry above: 400-fin mirrors in the low-voltage cascodes (+4.48% output error at ss_hot), 1024-fin mirrors with shifted gates (σ(Δ) 0.85 to 0.90% from `bias_gen`, no operating point at ff_cold) and the kept 128/64-fin mirrors. A fourth, with the wide devices on the tap leg and its reference only and a warm-start step between 25 °C and −40 °C in the characterisation, was not tried.

## Lane stalled on the reference pin at ff_cold

Symptom: in the clean-clone `.ci/run` on commit e219d4a (38 min 0 s, 12,015 CPU s, SIGNOFF FAIL) the ff_cold lane stopped in its first pass with "Timestep too small ... trouble with node iref" at 1.095 ns, so `prbs_corners`, `prbs_bits` and `model_agreement` had no value at ff_cold. Every other lane gave 0 errors in 270 bits, and the ff_cold characterisation's latency deck stalled at 2.5 ps and ran again at 2 ps (about 100 CPU s lost in each ff_cold characterisation). Cause: the bench drove the `iref` pin from an ideal current source with no capacitance, and with the degenerated `bias_gen` and the cascoded ladder that node alone held up Newton at ff_cold. Fix: the lane bench gives the pin the same 150 fF pad capacitance as the signal pads, and the ff_cold latency deck runs at 2 ps from the start. The first pass of that run's ff_cold deck with the pin capacitance ran to its end (270 CPU s, ngspice by hand on the run's deck); the same deck at a 1.5 ps step limit without it also ran (321 CPU s). The clean-clone `.ci/run` on commit 589c127 (32 min 38 s, 10,539 CPU s, SIGNOFF FAIL) showed that the pin capacitance did not cure it: the ff_cold lane stalled again at 1.095 ns, "trouble with node iref", on that run's codes (band 3, fine 258, gain 8, peak 3), which differ from the codes of the deck run by hand. Second fix: that run's first-pass deck, run to 1.5 ns by ngspice outside sign-off, stalled at 1.095 ns at a 2 ps step limit (107 CPU s) and reached the end at 1.5 ps (119 CPU s), with gear integration at 2 ps (104 CPU s) and with reltol 1e-3 at 2 ps (104 CPU s). The ff_cold lane now starts at 1.5 ps, which changes no solver setting of the other corners, and a pass that stalls goes on through the limits 2 and 1.5 ps from the same start, so a stall at 2 ps no longer ends a lane.

## Jitter tolerance at ss_hot fell with the 7-bit trim

Symptom: `model.jtol_20mhz_uipp` reads 0.169 UIpp at ss_hot in the clean-clone sign-off run on commit d86f39f, against the 0.2 UIpp of the stretch row, where it read 0.306 before the trim gained its seventh bit. tt, ss_cold and ff_cold read 0.375 to 0.425 UIpp. Cause: the 4-fin trim pair raised the characterised slicer noise by about 20%, to 7.64 mV rms at ss_hot, and with 26.33 mV of threshold margin (3.45 times the noise) the noise alone makes wrong decisions within the 200,000 bits of a trial, so any added jitter fails it. Fix: none yet. A 3-fin trim pair with a larger gate swing was not tried. The row is listed in `signoff/pending` (`jtol_20mhz_ss_hot`).

## Sampling point at ss_cold outside its budget

Symptom: in the same run the model's sub-eye at the loop's instants lies 16.9% under the best fixed delay's at ss_cold (63.47 against 76.37 mV), against the 15% of the plan's sampling-point budget. It read 9.4% in the run on commit 18e9a14. Cause: not found. The training keeps peaking code 3 at ss_cold, where h1 reads −6.00% of the cursor, and the best fixed delay rose from 69.46 to 76.37 mV between the two runs while the loop's own sub-eye stayed within 0.6 mV. Fix: none yet. The ss_cold lane gave 0 errors in 270 bits with a 66.8 mV sub-eye, and the item is listed in `signoff/pending` (`sampling_point_ss_cold`).

## Ring out of range after training when the die warms or the supply moves

Symptom: the band is searched once in training, and from CDR_ACQ on only the integral moves `fine` inside the kept band. `benches/ring_drift.py` repeats the band search at the corner (first band that reaches 4.0 GHz at fine 768), keeps that band and moves the die over −40, 0, 25 and 125 °C and 0.665, 0.70 and 0.735 V, and it also trains at the slowest and at the fastest point of that grid and moves each to the other. The kept band missed 4.0 GHz ±300 ppm between fine 0 and 1023 after 8 of 14 moves at tt, 5 of 14 at ss_hot, 9 of 13 at ss_cold and 8 of 14 at ff_cold, by up to 16.6, 10.9, 6.9 and 19.0% (schematic, run outside sign-off on the release before the fix). A typical die trained at 25 °C missed at 125 °C and 0.70 V by 0.87% and at 25 °C and 0.665 V by 1.93%, and a fast die trained at −40 °C and 0.735 V missed at 0 °C by 0.75%. On the model with the tt parameters, a ±20% ramp of the ring's fixed-code frequency at 250 ppm/µs during LOCKED pinned `fine` at 0 after +7.7% and at 1023 after −2.3%, and 8.2 and 11.6 of 26.2 Mbit were wrong while `locked` stayed high. Cause: at fixed codes the ring's frequency moves by about 1.28:1 (FF), 1.22:1 (TT) and 1.17:1 (SS) over the stated temperature and supply range (band 6, fine 512, held runs of the ring bench deck at each grid point), because at a fixed header current a lower threshold voltage lowers the ring's swing and the header and DAC mirrors follow the supply through their output resistance. One band's fine range spanned only 1.135:1 in current, about 1.10:1 in frequency, and no bench moved the die after training.

Fix: the fine DAC grew from 10 to 13 bits of the same 39 nA LSB, and the base current fell from 7552 to 5888 LSB (46 fins of the base mirror), so one band spans 5888 to 14079 LSB of summing current. The band search compares at fine 3584, which leaves the trained code between about 2700 and 3584, and the CDR integral and the frequency loop carry 13 integer bits. The idle replica `nrep` grew to 96 fins so that it sits within ±1.5 mV of `nsum` near fine 3100 on the odd bands, and the fine reference runs at 20 µA into 512 fins, so its pole holds under eight times the gate load. With that ring `benches/ring_drift.py` finds no move that misses at any corner, with the smallest margin 7.4% at tt, 9.8% at ss_hot, 6.6% at ss_cold and 5.1% at ff_cold (schematic, run outside sign-off on the working tree of this change), each worst case a die trained at one end of the temperature and supply range and moved to the other. On the model, the logic bench's cases that ramp the ring by +20% and −20% at 250 ppm/µs during LOCKED keep `locked` high with no word error in 26.2 Mbit, and the fine code moves from about 3340 to 1343 and 6545 (`python3 benches/logic.py` on the tt parameters characterised on this ring, model).

## Frequency loop sum on the wider fine code

Symptom: found in review before the logic was built. The frequency loop averages 64 codes with 8 fractional bits in a 24-bit sum, which wraps for every code from 1024 up, and every trained code of the 13-bit range lies above that. Cause: the sum was sized for 10-bit codes. Fix: the sum has 27 bits, and the loop's step and limit carry 21-bit codes. Every case of the logic bench trains through it.

## Second phase acquisition at ref_phase_10 with the smaller big step

Symptom: on the tt parameters characterised on the 13-bit ring, the logic bench case `ref_phase_10` (ring start 1242 ps late, −300 ppm) ended in FAIL with status 11, CDR_REACQ timed out, where the other 15 ring start phases locked. Cause: at the new operating code (about 9000 LSB of summing current against about 8300 before) the 9 LSB of the big proportional step read 673.5 ppm at tt against 844 ppm before, and the pull-in of CDR_REACQ ran out of its 0.25 µs. With the parameter file's big step set to 823 and 900 ppm, and the small step at 150 or 180 ppm, every case passed, while 673.5 ppm failed with either small step. Fix: the big step grew from 7 to 9 fins, 11 LSB with the small step, about 820 ppm at tt.

## Carry runs of the ring bench sized from the band bottom

Symptom: at ff_cold the ring bench's run held at fine 4096 stopped with "clk0 swings only 0.473 to 0.741 V". Cause: the carry runs were sized from the frequency at the band bottom, and with the 13-bit range the 4095 carry runs about 1.4 times faster, so the run switched too late to see a whole swing before its stop. Fix: each carry run is sized from the frequency at its own code. `HIGH_HINT` went from 1.05 to 1.25 and `slowest_guess` from 1.6 to 1.35 GHz at band 0, because full scale now runs 1.36 to 1.9 times above fine 0 and fine 0 about 17% under the old bottom.

## Carry kick of the fine MSB

Symptom: the ring bench reads the phase step of the 4095 to 4096 carry as +1.12, +2.13, +3.48 and +0.73 ps (kick +1.76, +2.70, +4.73 and +1.41 ps) at tt, ss_hot, ss_cold and ff_cold, against about −0.8 ps at the 511 carry and +0.12 ps at 3071 at tt. Cause: `nrep` matches `nsum` only near fine 3100, and at 4095 it sits 16 to 19 mV under it, so the 8191 fins that change sides see different drain voltages, and the large switches hand over with some overlap. A replica matched at 4095 with a doubled buffer pull-up on bits 10 to 12 gave +0.27 ps there at tt, but moves the in-window carries. Fix: none in the circuit. The characterisation takes the kick at the 4095 carry, the one that a drift after training crosses, and the model applies it there.

## Repeated time points in the ring bench's waves

Symptom: the drift bench's first chain over 16 bands stopped with a division by zero in the crossing cubic. Cause: ngspice wrote a breakpoint twice, and the cubic through four samples needs distinct times. Fix: the ring bench reads a repeated time point once, with a self-test.

## Model ring 3.5% slow at the trained code

Symptom: in the clean-clone `.ci/run` on the first commit of the 13-bit ring, the tt lane stopped in its first pass with "lock point found only to 2.23 ps". The model had trained the ring to 4 GHz at band 5, fine 3044, but the lane's ring ran at 4.141 GHz there, so the first pass's UI, 3.5% longer than a quarter of the model's period, swept past the edge clocks by about 7% of a UI a symbol instead of 3.5%, and the edge votes lay about 4 ps apart. Cause: the characterisation took each band at fine 0 and 8191 and the model ran a power of the summing current through them, but the header compresses toward full scale, so that power read the ring 3.5% slow at the trained code (band 4 at 3584: 3.95 GHz on the two-point power law against 4.079 GHz characterised). Fix: each band is characterised at fine 0 and 3584, the band search's compare code, which is where training keeps the ring, and the model takes the power of that pair on above it. The characterisation also takes the band that the logic keeps (the lowest whose frequency at 3584 reaches 4 GHz) for its clock, carry and step decks, instead of the band whose span holds 4 GHz nearest its middle. A third code at 8191 would have cost 16 more ring decks a characterisation, about 350 CPU s a CI run.

## CPU time of the first CI run on the 13-bit ring

Symptom: that clean-clone `.ci/run` took 41 min 2 s and 13,348 CPU s on eight cores, over the 13,000 CPU s of the project, with the tt lane stopped early. Cause: `ring_drift` added 212 to 275 CPU s a corner, each ring bench run took 140 to 177 CPU s over 17 decks, and the characterisation at ff_cold rose to 330 to 359 CPU s. Fix: sign-off runs the ring bench for its coverage rows only (`--no-steps`, 5 decks), and `make ring-steps` runs the steps and carries at the four corners outside CI. The drift bench settles two periods after the fine step and times one.

## Latency deck stalls on the 13-bit ring

Symptom: in the clean-clone sign-off run on commit f4a098d every characterisation at tt and ss_cold logged "clocks_latency: transient stalled, running it and the later deserialiser decks with a 3 ps step limit", and the clock decks cost 212 to 216 CPU s at tt against 99 s in the run before. Cause: not found; the deck runs on the band that the logic keeps (band 4, fine about 3340 at tt) since the characterisation takes that band. Fix: the latency deck starts at 3 ps at tt and ss_cold. The clean-clone run on commit 850089f gave the same lane and model figures with each characterisation at 214 to 314 CPU s, and the whole run took 39 min 37 s and 13,411 CPU s (`ci_time` in `signoff/pending`).

## Ring out of range at the fast corner with R and C high

Symptom: in `make crossed-corners` on commit d749b54 (schematic, outside CI), `benches/ring_drift.py` at FF, −40 °C, 0.735 V with R and C 15% high found one miss in 14 moves. A die trained at 125 °C and 0.735 V kept band 2, whose full scale at −40 °C and 0.665 V ran 4.0009 GHz, 0.007% short of 4.0 GHz + 300 ppm. The locked corners and the other crossings kept 2.8 to 9.3%. Cause: the band search keeps the first band that reaches 4 GHz at the compare code, so that band can run anywhere from 4 GHz to one band step (up to 6.9% at the compare code) above it there, and each run's margin depends on where the corner's bands happen to fall. With each run's kept band scaled to the worst place the search allows (4.0 GHz at the compare code for a die that cools, one band step above it for one that warms, in a scratch script over the bench's logs), the 5888 LSB base with the compare code at 3584 missed by 3.63% at that crossing, by 3.22% at FF, 125 °C, 0.665 V and by 0.96% at the locked ff_cold, all on the cooling side, with 1.5 to 2.2% left on the warming side. The band's span of 2.39:1 in summing current fell about 2.5% short of the drift at FF plus one band step, and the bench had only the placement of each run.

Attempts, each with scratch copies of the bench that set the compare code from the environment (schematic, outside CI):

| Base (LSB) | Compare code | Worst-placed margin over the eight corners | Where |
|---|---|---|---|
| 5888 | 3584 | −3.63% | FF, −40 °C, R and C high, cooling |
| 5248 | 3072 | −0.05% | ff_cold, warming |
| 5248 | 3328 | −0.34% | FF, 125 °C, 0.665 V, cooling |
| 5248 | 3200 | +0.65% (the three FF corners and tt only) | FF, 125 °C, 0.665 V, cooling |
| 4608 | 3072 | +2.75% (the two FF crossings only) | FF, −40 °C, R and C high, warming |
| 4608 | 3200 | +2.61% | FF, 125 °C, 0.665 V, cooling |

Fix: the base fell to 4608 LSB (36 fins), so a band spans 4608 to 12799 LSB (2.78:1), and the band search compares at fine 3200. `nrep` went to 84 fins for `nsum`'s density at fine 3100. Over the eight corners the runs keep 4.35 to 15.0% and the worst-placed bands 2.61 to 13.55% (FF, 125 °C, 0.665 V the smallest, and 4.51% at ff_cold). The drift bench now prints the worst-placed margin (`ring_drift.placed_margin_min_pct`), and sign-off holds it at zero or more (`drift_reach_placed`). The cost is a larger fine step in ppm (193.8 ppm at the bottom of band 0 at tt against 147.5, ring bench) and larger proportional steps. The logic bench's `fll_timeout` case had its reference 50% slow, which band 0 now reaches at fine 0 (1.92 GHz at tt), so that case's reference is now 60% slow.

## Chain compression deck short of its level at SS, 125 °C, R and C low

Symptom: `benches/ctle_compression.sp` stopped at SS, 125 °C with R and C 15% low in `make crossed-corners` ("measure chain_in when: out of interval"). Cause: the deck holds gain code 11, where the CTLE and VGA together have about −7.4 dB there, so a drive of ±0.3 V at the CTLE input does not bring the VGA output to its 150 mV outer level. Training keeps gain 29 there, and the lane at that crossing carries the data (Crossed corners in the datasheet). Not mended: the deck's fixed code is a bench setting, and the chain's compression at the trained code is the VGA compression that is already listed.

## Clock phase deck at −40 °C on the new code

Symptom: after the deck moved to the new tt code (band 6, fine 2952), `benches/clock_phases.sp` found no operating point at ss_cold and at SS, −40 °C with R and C low ("trouble with node iref"), with its 1 GΩ node shunt. Dynamic and true gmin stepping and source stepping all failed. Cause: as before, stack and latch nodes of the buffers hold their level on leakage alone at −40 °C. A larger gmin step count, gear integration and source stepping alone did not converge. Fix: the shunt is 100 MΩ, under 10 nA a node. It moves the tt frequency from 4.013 to 4.006 GHz and the spacing and duty errors by under 0.02 ps, and every corner of `make crossed-corners` runs.
