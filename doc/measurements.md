# Measurements

The lane figures are computed after ngspice by seven small tools in `build/bin`, built with `make tools` from `src/meas`. Each tool reads the waveform that the deck wrote with `wrdata` and prints its results as lines `name = number`. A tool that cannot measure what it was asked for (a missing file or column, an unreadable or non-finite value, a window that the waveform does not cover, too few crossings or bits) prints the reason on stderr and exits with a non-zero status, so you never get a figure from a partial input. Every tool describes its options with `--help`.

## Waveform files

Write the vectors from the `.control` block of the deck:

```
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(xlane.midp) v(xlane.midn) v(xlane.clk1) vdd#branch
```

The first line holds the vector names and the first column is time. Select a column by the name in that line. When the exact name is not found, case is ignored, `v(node)` matches `node` and `i(source)` matches `source#branch`, so `xlane.midp` finds `v(xlane.midp)` and `i(vdd)` finds `vdd#branch`. A differential signal is given either as one column or as a positive and a negative column, whose difference is taken sample by sample. Between samples the waveform is interpolated linearly.

Times and voltages on the command line are in seconds and volts and take SPICE scale suffixes (`62.5p`, `1.2n`, `5m`). Results carry their unit in the name (`_ps`, `_mv`, `_ui`).

## Symbol timing

The eye and crossing measurements use the sent symbols. The symbol file holds one level (-3, -1, 1 or 3) per line, or the lines of symbol index, level and further fields that `prbs_source --levels` writes. Lines that start with `#` are skipped. Symbol k leaves the source at `start + k·UI`, and a measurement delay `d` maps it to the sampling time

    t(k) = start + (k + 0.5)·UI + d

at the measured node. The delay therefore contains the channel and front-end delay plus the offset of the best sampling point from mid-symbol. With `--first` and `--count` you choose the symbols that are measured, which keeps the first symbols and the end of the pattern out of the figures.

## Sub-eye height and width

`eye_meas` measures the three PAM4 sub-eyes at the slicer inputs. Eye i separates levels i and i+1, counting the levels 0 to 3 upwards from -3.

| Eye | Option | Symbols above | Symbols below | Slicer pair |
|---|---|---|---|---|
| 0 | `--lower` | -1, +1, +3 | -3 | lo (1,3) |
| 1 | `--middle` | +1, +3 | -3, -1 | mid (2,2) |
| 2 | `--upper` | +3 | -3, -1, +1 | hi (3,1) |

At a delay d, every symbol of the window is sampled at t(k) and the opening is the lowest sample of the symbols above minus the highest sample of the symbols below. The delay is scanned over a range in steps of 0.25 ps (default range 0 to 16 UI, clipped to what the waveform covers). Because the symbol association moves with the delay, scanning the delay also scans the sampling phase.

| Figure | Definition |
|---|---|
| `height_mv` | Largest opening over the delay scan. A closed eye gives a negative height. |
| `best_delay_ps` | Delay of that opening. On a flat top the centre of the flat part is taken. |
| `width_ui` | Length of the contiguous delay span around the best delay over which the opening is positive, in UI. The edges are interpolated between scan steps, and the width is at most 1 UI. |
| `margin_mv` | At the best delay, the smallest distance of any sample from the threshold (`--threshold`, default 0). |
| `threshold_width_ui` | As `width_ui`, but the span over which no sample lies on the wrong side of the threshold. |
| `height_at_sample_mv` | Opening at the delay of a given sampling instant (`--sample-time`), nearest the best delay. |
| `sample_delay_ps` | That delay. |
| `sub_eye_height_mv` | Smallest `height_mv` of the three eyes. |
| `sub_eye_width_ui` | Smallest `width_ui` of the three eyes. |

With one eye the figures are printed under the names above. With all three, each eye's figures are prefixed `lower_`, `middle_` and `upper_`, followed by the two `sub_eye_` figures. By default each eye finds its own best delay. Pass `--delay` to measure every eye at one fixed delay, for example the best delay of the middle eye.

The tap ladder shifts each pair's threshold to zero, so the threshold is normally 0. Note that the height and width do not depend on the threshold, while the margin and the threshold width do. At an outer eye the threshold width is smaller than the width, because the worst-case transitions into that eye are not symmetric about its centre.

```
eye_meas --file pass2_wave.txt --levels pass2_levels.txt --start 1.2n --ui 62.5p \
    --first 8 --count 127 \
    --lower v(xlane.lop) v(xlane.lon) --middle v(xlane.midp) v(xlane.midn) \
    --upper v(xlane.hip) v(xlane.hin)
```

## Sub-eyes at the sampling instants

`slicer_eye` takes each sub-eye where the lane's data slicers take it, so its threshold margin is negative whenever a decision is wrong. Data phase p samples on the rising edge of `clk`(2p), and a slicer decides a fixed time after its clock crosses mid-rail, the aperture offset from the slicer characterisation. For every symbol k of the window, the tool takes the rising crossing of `--level`, among the four data clocks, that is nearest the delayed symbol centre

    c(k) = start + (k + 0.5)·UI + d

and samples the three pair differences at that edge plus the aperture offset (`--aperture`). The delay d (`--delay`) is the path delay from the source to the slicer inputs, which the first pass of the lane measures with `crossing_phase`. Each eye is judged on its own pair about that pair's threshold, which the tap ladder puts at 0 on the pair difference (`--threshold`, default 0).

| Eye | Option | Default columns | Slicer decides |
|---|---|---|---|
| upper | `--upper` | `v(xlane.hip)`, `v(xlane.hin)` | v_d > +2Δ |
| middle | `--middle` | `v(xlane.midp)`, `v(xlane.midn)` | v_d > 0 |
| lower | `--lower` | `v(xlane.lop)`, `v(xlane.lon)` | v_d > −2Δ |

The clock of data phase p is given by `--phase0` to `--phase3` and defaults to `v(xlane.clk0)`, `v(xlane.clk2)`, `v(xlane.clk4)` and `v(xlane.clk6)`. The aperture offset is a time like every other, so you pass `--aperture 4.2p`. A value of a UI or more is refused, which catches a bare number in picoseconds.

| Figure | Definition |
|---|---|
| `upper_height_mv`, `middle_`, `lower_` | Lowest sample of the symbols above the eye minus the highest sample of the symbols below it, at the sampling instants. |
| `upper_margin_mv`, `middle_`, `lower_` | The smaller of lowest-above minus the threshold and the threshold minus highest-below. It is negative where a decision is wrong. |
| `upper_width_ui`, `middle_`, `lower_` | Span of a common offset, added to every sampling instant, around zero over which the margin stays positive, in UI. The edges are interpolated between steps of 0.25 ps (`--step`), and the width is at most 1 UI. A closed eye has no width. |
| `upper_wrong_decisions`, `middle_`, `lower_` | Samples on the wrong side of the threshold. A sample exactly on it closes the eye but is not counted. |
| `sub_eye_height_mv` | Smallest height of the three eyes. |
| `sub_eye_width_ui` | Smallest width of the three eyes. |
| `threshold_margin_mv` | Smallest margin of the three eyes. |
| `phase0_ui` to `phase3_ui` | Mean position of the sampling instants of each data phase after the delayed symbol start, start + k·UI + d, in UI. |
| `wrong_decisions` | Sum of the wrong decisions of the three eyes. |
| `symbols` | Symbols in the window, which must be at least 4. |

With `--samples-out FILE` the tool writes one line `k offset_ps` for every symbol of the window, where the offset runs from the symbol's start edge at the source, start + k·UI, to its sampling instant. It therefore holds the path delay plus the sampling phase. The model reads this file to take its eye at the same instants, and `scripts/plot_eye.py` marks the samples on the eye.

Besides the common failures, the tool fails when a symbol has no data-clock rising edge within half a UI of its centre (a clock that stops, too short a waveform, or a clock column that holds the complement), when two symbols would take one edge, and when successive symbols are not taken by successive data phases, which means that the clock columns are out of order.

```
slicer_eye --file pass2_wave.txt --levels pass2_levels.txt --start 1.2n --ui 62.5p \
    --first 8 --count 127 --delay 70p --aperture 4.2p --level 0.35 \
    --samples-out pass2_samples.txt
```

Note that `eye_meas` takes each eye at the delay where it opens most, so its figures bound what the slicers see from above. A lane whose sampling phase sits off the eye centre can pass them while bits are wrong.

## Crossing phase

`crossing_phase` places the data crossings against a clock, which is how the lane puts them on the edge clocks. The crossings of the differential data through its threshold (default 0) are found by interpolation. With a symbol file only the symmetric transitions count (+3 to -3, -3 to +3, +1 to -1 and -1 to +1), because they cross at mid-UI whatever the surrounding pattern. Each boundary between two such symbols takes the crossing nearest to its expected time `start + (k+1)·UI + delay`. When `--delay` is not given, the delay is found first: a coarse scan picks the delay at which most symmetric transitions have a crossing within a quarter UI and fewest same-sign pairs have one, and the mean offset of the matched crossings then refines it. Without a symbol file every crossing in the time window counts.

The phase of a crossing is its time after the last rising clock edge (the clock crossing `--level`, normally vdd/2) divided by that clock period. With N slots per period (`--slots`, default the clock period over the UI, rounded) the phase is multiplied by N and wrapped into [0, 1), so it becomes a fraction of one UI for a 4 GHz edge clock and 16 GBd data.

| Figure | Definition |
|---|---|
| `phase` | Circular mean of the crossing phases, in [0, 1). Phases on both sides of 0 average to 0. |
| `first_phase`, `last_phase` | Phase of the first and of the last counted crossing. |
| `phase_spread` | Peak-to-peak deviation of the phases from the mean. |
| `crossings` | Number of crossings counted. |
| `slots` | Slots per clock period used. |
| `clock_period_ps` | Mean period of the clock over the file. |
| `clock_edge_ps` | Rising clock edge before the first counted crossing. |
| `delay_ps` | Delay from the symbol boundary at the source to the symmetric crossings (with a symbol file). |

## Lock point of the lane

The lane bench places its second pass where a bang-bang loop with the lane's own edge slicers would hold it. It finds that point from the decisions of the transistor edge slicers in the first pass, so a delay from clock pin to sampling instant that the model gets wrong does not move the lane's samples.

The first pass sends alternating +3 and -3 from 0.4 ns and then 20 symbols in pairs, each a PRBS7 level followed by its negative (levels 10 to 19 of the pattern, past the runs at its start). The pairs end 0.2 ns before the pass stops at 4.28 ns, and the UI is 3.5% longer than 62.5 ps. Because the logic trains the model's ring to 4 GHz, 62.5 ps is four times the ring frequency that the model predicts, and the crossings therefore move against the edge clocks by 3.5% of a UI a symbol plus the lane ring's own error. Every boundary of the alternating part is a symmetric transition, so each one gives a vote, and its 36 symbols sweep more than a UI while the lane's ring runs within 0.8% of the model's. Every pair is a symmetric transition between random neighbours, like the symmetric transitions of the PRBS7 pattern, and the 20 pair symbols hold about 12 of them where 20 PRBS7 symbols hold 3. The bench takes the path delay from those crossings only (`crossing_phase --first 36 --count 20` for the mean, and the median below), because the alternating symbols cross at other times than the symmetric transitions of a random pattern.

The deck writes the latch outputs of every slicer (`q_d`p`_lo`, `_mid`, `_hi` and `q_e`p). Each decision is read 0.75 ring periods after its clock's mid-rail rise, where the retimer's first rank takes it. Data phase p belongs to `clk`(2p) and edge slicer p to `clk`(2p+1), so in time order the decisions run D0, E0, D1, E1, ..., and the bench fails when that order breaks. Each edge decision between two data codes is counted as `rtl/phase_detector.sv` counts it: only +-3 to -+3 and +-1 to -+1 vote, and the vote is late when the edge bit equals the new symbol's mid bit.

For every vote the bench finds the zero crossing of the mid pair difference between the two data clock rises, nearest the edge clock, and takes the offset u from the edge clock's mid-rail rise to that crossing. A slicer that samples a time a after its clock votes late exactly when u < a. Among the votes with u within a quarter UI of the characterised aperture offset (`slicer_aperture_offset_ps`), the bench takes the span of a that misclassifies fewest votes. The balance instant is the middle of that span and the resolution is half its length. The alternating part moves about 2.3 ps a symbol at tt, and because the four edge clocks sit at different offsets the votes do not fall on one even grid, so the resolution comes to about 1.5 ps. The run prints its own. The bench fails when fewer than 4 votes of either kind lie in the window, when the best span reaches either end of the votes (one-sided votes, or early and late swapped), when more than 10% of the votes disagree with the best span, or when the resolution is above 2 ps.

The bench also takes the median delay of the pair crossings: each symmetric boundary takes the zero crossing of the mid pair nearest its time with the mean delay, and at least 8 crossings are needed. A loop balances its counts of early and late votes, not the mean of the crossing times, so the lock point of the edge slicers would put the median symmetric crossing at the rise of `clk1` plus the balance instant plus the mean offset of the four edge clocks from the quarter grid on `clk1` (`lock_placement_ps`). That offset is the mean of e(2p+1) − e(1) over p, with e(k) the clock phase errors of the first pass (edge k minus the `clk0` edge minus k/8 of the period, averaged over whole periods after 1.5 ns).

The second pass does not sample there yet. Placed at that point, the ss_hot lane sampled about 4 ps earlier in its eye than with the mean pair crossing on the rise of `clk1`, and the model's sub-eye at the lane's instants read 21.6% over the lane's, against the 20% of `model_agreement` (design notes, "Lane at its own lock point, not taken"). The second pass therefore places the mean delay of the pair crossings on the rise of `clk1`, and the bench prints the balance point, the votes of the compared window and the model's phase beside it.

| Figure | Definition |
|---|---|
| `lock_instant_ps` | Balance instant of the edge votes after the edge clock's mid-rail rise, first pass. |
| `lock_resolution_ps` | Half the span of instants that misclassify fewest votes. |
| `lock_votes_early`, `lock_votes_late` | Votes in the window of the first pass. |
| `lock_votes_missed` | Votes on the wrong side of the balance instant. |
| `lock_placement_ps` | Instant after the `clk1` rise at which the edge slicers' balance point would place the median symmetric crossing. The second pass places the mean pair crossing at 0. |
| `pass1_delay_ps`, `pass1_median_delay_ps` | Mean and median delay from the source boundary to the symmetric pair crossings. |
| `pass1_crossings` | Symmetric pair crossings in the median. |
| `edge_vote_balance` | (early − late) / (early + late) of the edge votes over the compared window of the second pass, from the edge bits of the captured words. It is positive when the edge slicers sample early. |
| `edge_votes_early`, `edge_votes_late` | The two counts. |
| `data_phase0_ps` | Mean over the compared window of the sampling instant of data phase 0 (the mid-rail rise of `clk0` plus `slicer_aperture_offset_ps`) minus the start of the far-end source's edge of the symbol it decides, from `slicer_eye`'s `phase0_ui`, the path delay and the pattern shift. |
| `model_data_phase0_ps` | The same instant from `baize_model train` (see `doc/model.md`). The bench fails when the model does not print it. |
| `lock_phase_error_ps` | `data_phase0_ps` − `model_data_phase0_ps`. |
| `clock_phase1_ps` to `clock_phase7_ps` | Clock phase errors e(k) of the first pass. |
| `clock_phase_model_error_ps` | Largest absolute difference over `clk1` to `clk7` between e(k) and `clock_phase_error_ps` of the parameter file. |

In the second pass the edge votes are counted over the boundaries between the first and the last compared symbol (`first_symbol` and `last_symbol` of `prbs_check`), with the edge bit of a symbol's slot taken as the edge after it. A word that is not 80 bits of 0 and 1 or a window outside the captured words fails, and so does a window with fewer than 16 votes (a 127-symbol window holds about 30).

## Frequency

`freq_meas` finds the rising crossings of `--level` in one column and averages the period over the last K cycles (`--cycles`), that is the time from crossing n−K to the last crossing n, divided by K. It fails when fewer than K+1 crossings exist. It prints `period_ps`, `freq_ghz` and `cycles`.

## Energy per bit

`energy_meas` integrates the supply current over a time window (trapezoidal, with the window ends interpolated) and multiplies by the supply voltage. The sign convention of the column must be stated, because ngspice gives the current through a voltage source as negative while the source delivers power:

| Flag | Use for |
|---|---|
| `--source-sign` | The current through the supply source as ngspice writes it, `i(vdd)` or `vdd#branch`. |
| `--load-sign` | A current that is positive while the supply delivers power. |

A negative mean power is reported as an error, because it means that the flag does not match the column.

| Figure | Definition |
|---|---|
| `energy_pj_per_bit` | Energy in the window divided by `--bits`. |
| `power_mw` | Mean power in the window. |
| `energy_pj` | Energy in the window. |
| `window_ps` | Window length. |

To get the lane figure, choose a window that holds exactly the compared symbols and pass twice their count as the bits.

## Bus capture

`dout_capture` samples an N-bit bus on the edges of a clock and writes one word per line, bit 0 first. The bit columns are named by a pattern with one `%d` (`v(dout%d)`). The clock and the bus are both sliced at `--level` (normally vdd/2), on the rising, falling or both edges (`--edges`, default both), optionally only inside `--from` and `--to`.

For every capture edge and every bit, setup is the time from the last crossing of the bit to the edge, and hold is the time from the edge to the next crossing of the bit. Only crossings between the neighbouring capture edges count, so a bit that does not change there sets no constraint. The first and the last edge use the spacing to their one neighbour.

| Figure | Definition |
|---|---|
| `setup_margin_ps` | Smallest setup over every bit and edge. |
| `hold_margin_ps` | Smallest hold over every bit and edge. |
| `setup_bit`, `setup_edge_ps` | Bit and edge time of the smallest setup. |
| `hold_bit`, `hold_edge_ps` | Bit and edge time of the smallest hold. |
| `words` | Capture edges used, one word each. |
| `first_edge_ps`, `last_edge_ps` | First and last capture edge. |

When no bit changes between any two capture edges the margins are undefined and the tool fails after it has written the words.

## PRBS check

`prbs_check` decodes the captured 80-bit words and compares them with the sent bits. Bit `5·s + j` of a word belongs to symbol s (0 to 15, in time order) and slicer j:

| j | Slicer | Threshold |
|---|---|---|
| 0 | lo | -2Δ |
| 1 | mid | 0 |
| 2 | hi | +2Δ |
| 3 | mon | about +3Δ, not decoded |
| 4 | edge | not decoded |

The level of a symbol is the number of ones among lo, mid and hi. Only 000, 100, 110 and 111 are valid thermometer codes. Any other code is a code error and is still decoded by its count of ones. The level is Gray-decoded to two bits, the first being the MSB:

| Level | Symbol | Bits |
|---|---|---|
| 0 | -3 | 00 |
| 1 | -1 | 01 |
| 2 | +1 | 11 |
| 3 | +3 | 10 |

The sent bits come from a file (`--bits`, as `prbs_source` writes it) or from a PRBS7 seed (`--seed`, with `--sent-bits`, default 254). The generator is the x^7 + x^6 + 1 Fibonacci LFSR whose output is the MSB of its state, so the first seven bits are the seed, MSB first. It is the same code as in `prbs_source` (`src/source/prbs.h`), and so is the Gray map. Every bit offset between the received and the sent stream is tried, including offsets where a word boundary falls inside the pattern. Of the offsets that compare at least `--min-bits` bits (default 254), the one with the fewest errors is kept, and among equals the one that compares more bits. The tool fails when no offset compares enough bits.

| Figure | Definition |
|---|---|
| `errors` | Bit errors over the compared bits. A symbol with a code error counts at least one error. |
| `bits` | Bits compared. |
| `code_errors` | Compared symbols with a thermometer violation. |
| `offset_bits` | Index of the received bit that lines up with sent bit 0. It is negative when the capture starts inside the pattern. |
| `first_symbol`, `last_symbol` | First and last received symbol compared, counted from the first word. |
| `words` | Words read. |

With `--skip-symbols K` you exclude the first K received symbols from the comparison, for example words captured before the lane has settled.

## Slicer offset

The `offset` bench (`benches/offset.py`) measures the offset of one phase's four slicers (lo, mid, hi and the monitor) over 30 fixed mismatch seeds, before and after the trim that the logic finds. Each seed gets a copy of every block of the chain and of the four slicers with `delvtrand` on every device, drawn from a normal distribution of 20 mV divided by the square root of the device's fin count. The draw of a device depends only on the seed and the device's instance path, so a device added to one block moves no other device's offset. The chain is wired from the instance lines of `circuits/lane.sp`, so it follows the lane generator, and the calibration control is every net on a block port named `cal`.

Each seed runs a chain deck in each mode and a series of slicer decks:

| Deck | What it holds | What it gives |
|---|---|---|
| chain | pads, termination, coupling, `bias_gen`, CTLE, VGA, tap ladder and all 20 slicers (clocks low, trims 0), the far end at 0 V differential through 50 Ω, `iref` from a current source, peak 5, gain 8 and mon 16 | the operating point in operating or in calibration mode: each slicer's input and common mode, and Δ |
| slicer | the four slicers of the seed, or the same four twice, each with its own bench clock, input sources through 1 kΩ and trim pins | one decision of each slicer after a held latch state |

The codes are the logic's reset values, which the first offset pass runs at. The first seed finds each mode's operating point from zero, and every later seed starts Newton from the first seed's node voltages of the same mode, which takes about 7 iterations where the start from zero takes about 600 at ss_cold. Δ is the mean of (vp − midp)/2 and (vn − midn)/2 in operating mode. A slicer deck runs one rising edge of a 4 GHz clock with a 24 ps ramp and reads the decision from q − qb just before the clock falls (142.5 ps). A decision is 1 when q ends more than vdd/2 above qb and 0 when it ends more than vdd/2 below. A deck with a slicer still between the two runs again to 217.5 ps, where the first retimer rank captures the slicer six ring phases after its edge, and a slicer still undecided there fails the bench. Every input is a differential voltage about the common mode that the chain deck gave for that slicer and mode.

A slicer's held latch state moves its next threshold by 0.1 to 2.1 mV, so every threshold is bisected twice, with the latch held at 1 and at 0 by `.ic` on q and qb before the clock edge. The bench checks that each slicer still holds that state 2 ps before the clock starts to rise. The threshold after a 0 is bisected over 4 mV about the one after a 1, from 3.25 mV below to 0.75 mV above. Every run of a bisection after its first starts Newton from the first run's operating point, because the trims do not move within it.

The measurements of a seed are:

1. The own threshold θ(0) of each slicer at trim zero and its operating common mode, by bisection over ±128 mV to 1 mV after a 1 and to 0.5 mV after a 0.
2. The trim search of `rtl/offset_cal.sv` at the slicer's calibration-mode input and common mode. The search sets the MSB of its code, keeps a bit when more than half of a window's decisions are 1, and goes on to the next bit. A noiseless deck decides alike on every sample, so a window holds all ones or none. A window at an input between the thresholds after a 1 and after a 0 alternates and holds exactly half ones, which the logic reads as 0. The majority of a window is therefore the decision after a held 1, as long as the threshold after a 1 is not below the one after a 0, which the bench checks on every slicer (within 0.5 mV). The check window after the last bit can fail only at either end of the range, so it is run only there.
3. The threshold θ(c) at the found code c in operating mode, by bisection from 5 mV below to 3 mV above the calibration-mode input to 0.25 mV after a 1 and after a 0. A threshold outside its bracket is bisected again over ±256 mV.

Each threshold is then referred to the tops of the tap strings and judged against (k − m)·Δ of its own seed:

    error = θ − v_op − (k − m)·Δ

where v_op is the slicer's input in operating mode with the far end at 0 V, and k − m is −2, 0, +2 and 3 for lo, mid, hi and the monitor at code 16. The untrimmed error takes θ(0), the trimmed error θ(c), each after a 1 and after a 0.

The trim's reach comes from the same bisections on three slicers without mismatch at the lowest trim code, zero and the highest (−32, 0 and +31 for six bits), at the mean common mode of the mid pair. The smaller of the two one-sided reaches counts.

| Figure | Definition |
|---|---|
| `samples` | Seeds simulated. |
| `trimmed_max_mv` | Largest trimmed error by size, over every seed, slicer and held state. |
| `trimmed_max_lo_mv`, `_mid_`, `_hi_`, `_mon_` | The same for one slicer kind. |
| `untrimmed_max_mv` | Largest untrimmed error by size. |
| `untrimmed_sigma_mv` | Standard deviation of the untrimmed error, taken at the middle of the two held states. |
| `slicer_sigma_mv` | Standard deviation of the slicers' own threshold at trim zero. |
| `chain_sigma_mv` | Standard deviation of the mid pair's calibration-mode input (chain, ladder and bias). |
| `trim_range_mv` | Smaller one-sided reach of the trim. |
| `trim_range_sigma_ratio` | `trim_range_mv` over `untrimmed_sigma_mv`. |
| `delta_mean_mv`, `delta_sigma_pct`, `delta_min_mv`, `delta_max_mv` | Spread of Δ over the seeds. |
| `hysteresis_min_mv`, `hysteresis_max_mv` | Threshold after a 1 less the one after a 0, at the found codes. |
| `trims_saturated` | Searches that the logic would end in FAIL. |
| `cpu_s` | CPU time of the bench and its simulations. |

The bench leaves out the kickback of the other slicers onto the taps and the impedance of the tap switches (every slicer deck drives its slicer through 1 kΩ in both modes), the slicer noise, and the second offset pass at the trained gain, which moves the chain's part of the offset with the gain code. The trims are searched and judged at gain 8 only.

The bench fails on an operating point or a decision that ngspice does not give, an undecided slicer, a latch that lost its held state, a threshold outside ±256 mV and a lane port of the chain that it does not drive. For a quick look, `python3 benches/offset.py --corner tt --seeds 4` runs the first four seeds in `build/offset/tt`.

## Plots

`scripts/plot_eye.py` draws the three sub-eyes of a lane run, folded over two UI from the delayed start of the first compared symbol. It reads the run's `lane_result.json` (`--run DIR`, default `build/lane/CORNER` with `--corner`, default tt) and the waveform it names, and titles the plot with the corner, the run name, the bits compared and the errors from that file. The run name is the `run` or `tag` entry of the file when there is one and otherwise the run folder under `build`. When the run folder holds `pass2_samples.txt`, or the file names a samples file under `samples`, the slicer samples are marked on each eye. The image goes to `doc/img/eye_CORNER.png` unless you give `--out`.

`scripts/plot_training.py TRACE` draws band, fine code, phase error and state against time from a training trace of the model. The CSV must hold the columns `time_s` (or `time_us`), `state`, `band`, `fine` and `phase_error_ui`, and the script fails on a missing column or a value that is not a finite number. States may be numbers or names. The plot is titled with the run (`--run NAME`, default the trace's folder and file name) and written beside the trace unless you give `--out`.

Both scripts need matplotlib.

## Tests

`make unit` builds and runs the unit tests, which use GoogleTest (package `libgtest-dev`). Each test binary finds the tools beside itself in `build/bin` and writes its scratch files under `build/unit`.

| Binary | Tests | Covers |
|---|---|---|
| `test_meas` | 26 | waveform and symbol files, `eye_meas`, `slicer_eye`, `crossing_phase`, `freq_meas`, `energy_meas`, `dout_capture`, `prbs_check` and number parsing |
| `test_source` | 6 | PRBS7 period and first bits, Gray map, source pattern and PWL, `prbs_source` files and arguments |
| `test_channel` | 5 | line model against closed forms, loss branches, the designed trace, `channel_gen` output, tool arguments |
| `test_offset_bench.py` | 143 | delvtrand on every device and its sigma at 1, 4 and 16 fins, trim pins of 6 and 7 bits, the trim search on known slicers and against `rtl/offset_cal.sv` in Icarus, bisection, decisions, slicer and chain decks, threshold errors, worst and spread |
| `test_lane_bench.py` | 91 | ring period fit, operating point and temperature logs, warm start, trim pins, phase detector votes on codes and captured words, the balance point on known votes and on synthetic lane waves, the median delay, clock phase differences and the pass-1 source |

The measurement tests build PAM4, clock, bus and supply waveforms whose figures have closed-form answers, write them in the `wrdata` format, and check both the library and the tool binaries against those answers, including the failures on a missing file, a missing column and a garbled row. They also read `tests/fixtures/wrdata_rc.txt`, a file written by ngspice, to confirm the format.

The `slicer_eye` tests repeat a 17-symbol cycle that holds every ordered pair of levels. Because 17 is prime to 4, every data phase meets every transition, so with the four phases sampling at different known positions the heights, margins, widths and phases have closed forms. The tests take unequal eyes in both orders, sample on a ramp where `eye_meas` still reports an open eye, reverse a pair, change the aperture and the clock level, give a complement clock and clocks out of order, and stop the clocks inside the window.

The lock-point tests count votes on hand codes and on two captured words whose early and late counts are known, find a boundary placed between two votes to the middle of that gap, and catch swapped, one-sided and too few votes. They also build lane waves whose edge latches decide a known time after uneven clocks, on a pattern that sweeps past them, and find that time within the printed resolution, while complemented edge latches and a missing latch column fail. The clock phase difference is checked with the worst phase early and late, at both ends of the list.

The offset tests replay `rtl/offset_cal.sv` in Icarus (`tests/unit/offset_cal_replay.sv`) on tables that give each of the 20 slicers a count of ones for every trim code: random tables, monotone slicers, slicers stuck at either end and ties of exactly half a window, in windows of 128 and 64 decisions. Every trial code, every final code and the fail output must equal those of the bench's copy of the search. The search on a known slicer must end on the last code below its input, and a trim of the wrong sign must run to an end and fail. Bisections must find known thresholds within their resolution and catch a comparator of the wrong sign and a threshold outside the bracket. The deck tests read decisions, operating points and held states from stub outputs, and fail on a missing, undecided, garbled or non-finite value and on a slicer port or lane port that the bench does not drive.

`make checks` runs `channel_check`, which simulates the channel in ngspice and compares its pulse response with an inverse FFT of the line-equation S21. The transform uses FFTW (package `libfftw3-dev`).
