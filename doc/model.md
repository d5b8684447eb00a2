# Link model

The link model is a bit-by-bit C++ simulation of one Baize lane with the Verilated training logic (`rtl/baize_logic.sv`) in its loop. It takes every analog figure from a parameter file that `benches/characterise.py` writes from block simulations at one corner, so a model result belongs to that corner and to the schematic it was characterised from. You use it for what the transistor lane cannot afford: training from reset, lock time, the sampling phase over 10⁵ words, and a jitter tolerance estimate. It is built as `build/bin/baize_model` by `make build/bin/baize_model`. Its noise and jitter options with their defaults, what its benches assume and what it leaves out are given in the datasheet (`doc/datasheet.md`, Link model).

## How the link is modelled

### Received waveform

The far-end source sends PRBS7 from seed 0x55, two bits a symbol with the first as MSB, Gray mapped to the levels −3, −1, +1 and +3 (`src/source/prbs.h`). Symbol k starts at t_k = k × UI, where UI is 62.5 ps divided by 1 + ppm × 10⁻⁶, so a positive offset sends the data faster than the reference. The first symbol starts at time 0 and the source never stops.

The differential voltage at the slicer input pairs is the sum over every symbol sent so far of its level times the chain pulse of the present peaking and gain codes, taken at the time since that symbol's start edge. The pulse is the characterised response to one symbol of level +1 through source, channel, front end and ladder, interpolated linearly between its samples and zero outside them. When `peak` or `gain` changes, every past symbol is taken through the new pulse at once.

The start edge of symbol k is the instant t_k at which the far-end source begins to leave the previous level. The pulse's time origin is that instant. In the chain deck the source holds its level until `CHAIN_EDGE_PS` (10 ps) and then ramps linearly to the new level over `SOURCE_RAMP_PS` (25 ps, 0 to 100%, which is the 15 ps 20-80% edge of the far-end source). The characterisation subtracts `CHAIN_EDGE_PS` from the deck's time, so t = 0 of the pulse is the start of that ramp at the source voltage behind its 50 Ω, and the ramp's midpoint is at 12.5 ps. The channel delay is part of the pulse.

### Pulse at each peaking code

The characterisation gives the pulse of every gain code 0 to 31 at one peaking code, `chain_peak` (5), from transient decks of the whole chain. It also runs one small-signal deck of the same chain at gain code 8 that steps the peaking code through 0 to 7. The ratio R_p(f) = H_p(f)/H_5(f) of the differential response at the mid taps is the change that the CTLE makes from code 5 to code p. Its impulse response on the pulse grid is written as one line a code,

`chain_peaking_fir P K0 h0 h1 ... hN`

with unitless taps on the `chain_dt_ps` grid, the first of which has the integer index K0 (negative for taps before the source edge). Every code 0 to 7 must have its line, and the line of `chain_peak` is `chain_peaking_fir 5 0 1`. The model forms the pulse of peaking code P and gain code g as

pulse_(P,g)[n] = Σ_k h_k · pulse_g[n − K0 − k]

on the samples of `pulse_g`. The chain is built when the logic first sets a pair of codes and is kept for the rest of the run.

The ratio is taken every 1 GHz up to 128 GHz, with its 0 Hz value at 10 MHz, because the coupling capacitors block DC. The 1 GHz step puts the impulse response on a 1 ns circle of 1024 samples. Its slowest part, the pole that the code 5 zero near 2 GHz leaves in the ratio (80 ps), has decayed by e⁻¹² around that circle. The departure of the ratio from 1 is rolled off by a raised cosine from 64 to 128 GHz and is zero above, where the chain is more than 47 dB down at tt. The taps from 32 samples (31 ps) before to 767 samples (750 ps) after the source edge are kept, 800 a code. The sum of the magnitudes of the samples dropped from the circle bounds the truncation error as a fraction of the pulse's peak. At tt it is 0.65% at code 0 and 0.06 to 0.4% at the other codes, and the characterisation log prints it for each code.

The cascade was checked against transient chain decks at gain code 7 with `python3 benches/characterise.py --corner CORNER --peaking-check`. It prints, in mV, the largest difference of the pulses and the difference of the cursor and of h1 at the transient pulse's peak and 4 ps after it.

| Corner | Code | Largest difference | Cursor (at peak, +4 ps) | h1 (at peak, +4 ps) | Transient cursor, h1 |
|---|---|---|---|---|---|
| tt | 0 | 0.40 | +0.38, +0.37 | −0.32, −0.32 | 30.9, 7.39 |
| tt | 3 | 0.30 | +0.30, +0.29 | −0.19, −0.19 | 42.7, −2.00 |
| tt | 7 | 0.27 | −0.27, −0.27 | +0.20, +0.21 | 60.2, −12.42 |
| ss_hot | 0 | 0.08 | +0.01, +0.01 | −0.08, −0.08 | 20.8, 5.35 |
| ss_hot | 3 | 0.03 | +0.03, +0.03 | −0.02, −0.02 | 30.3, −1.42 |
| ss_hot | 7 | 0.04 | +0.00, +0.00 | +0.03, +0.03 | 40.8, −5.21 |

Filters taken at gain code 7 give the same differences at tt within 0.001 mV, so the ratio does not depend on the gain code, and the truncation is the same at both corners. The larger difference at tt therefore lies between the small-signal ratio and the transient decks, whose +1 step is a large signal for the CTLE at tt. It is about 1% of the cursor, against a cursor change of 6 to 9% a peaking code.

The VGA compression is applied to that sum as v × (1 − c × (v/v3)²), with c from `chain_compression` of the gain code. The model takes v3 as three times the sum of the pulse sampled once a UI at its largest sample, which is the settled level of a long run of +3 at the cursor. The inner levels shrink by c/9 under the same law, which the characterisation accounts for when it derives c. The chain is not symmetric, so an even-order term e × v3 × (v/v3)² is added to the compressed value, with e from `chain_even_order` of the gain code. It lifts both outer levels by e × v3 and both inner levels by a ninth of that, which narrows the lo eye and widens the hi eye by up to about 1 mV. The characterisation takes e from the same DC level sweep as c: the even part of the sweep at three levels, (y(3x) + y(−3x))/2 − y(0), divided by the uncompressed outer level. At tt it is 1.1% at gain code 9 and below 0.1% from code 22 up.

### Slicers

Each of the 20 slicers decides on the waveform of its own tap pair. The pulse is taken on the mid pair, and the lo and hi pairs hang at other depths of the ladder's strings, so each pair k sees v_k = compress(s(t) + d_k × s(t − 62.5 ps)), where s is the sum of the pulses before compression and d_k is the pair's share of the waveform one UI earlier (`slicer_pair_post_cursor`, 0 for the mid pair). A slicer decides whether g_k × v_k plus its own noise sample exceeds its threshold, where g_k is its pair's gain at the sampling instant (`slicer_sample_gain`). The monitor slicers take the hi pair, because they share its taps, and the edge slicers take the mid pair. The thresholds are −2D, 0 and +2D for the lo, mid and hi slicers and 2D + mon × D/16 for the monitor slicer, where D is `delta_mv`. The edge slicers use 0. Every slicer adds its own offset, which is the sum of its systematic offset from the file, an optional seeded mismatch and an optional offset given for one run, and it adds the threshold shift of its signed 7-bit trim code. Within ±8 codes the shift is code × `slicer_trim_lsb_mv`, and beyond them it runs straight to `slicer_trim_top_mv` at +63 or `slicer_trim_bottom_mv` at −64, the shifts that the characterisation measures at the end codes, so a slicer saturates the model's trim where it saturates the circuit's. In calibration mode (`cal_mode` asserted) every slicer sits on the (2,2) tap pair, its threshold is 0 plus offset and trim, and every pair's waveform is what the open input gates still pass (see Calibration mode). The noise is an independent Gaussian sample for each decision.

The gains are below 1 because the slicers disturb their own taps. When a clock rises, the input pairs of its four data slicers start to draw current and pull the two taps of each pair toward each other (kickback), and the ladder has not recovered by the aperture offset. The chain pulse is taken with the slicer inputs held, so it does not contain this. The characterisation therefore runs the chain at gain code 8 with 16 PRBS7 symbols twice, once with the 20 slicers switching on eight bench clocks shaped like `clk0` and once with the held input loads of the chain decks. The clocks place every data slicer's instant (the clock's mid-rail rise plus `slicer_aperture_offset_ps`) at the pulse's largest sample. At those instants the held deck gives each pair's fit to the held mid pair, a_k × (mid(t) + d_k × mid(t − 62.5 ps)) plus an offset, and the switching deck gives the least-squares slope of the pair against its own held samples. The gain g_k is that slope times a_k, and every offset is dropped. At tt the switching decks scale every pair by 0.93 to 0.94 with about 1 mV rms left, the hi pair adds 1.6% and the lo pair takes away 1.1% of the waveform one UI earlier, and with doubled wires at ss_hot the hi pair's share grows to 2.5%.

### Calibration mode

In calibration mode the series gates at the CTLE input are open and the pair's gates are held at `vcm`, while the far end keeps sending. What still reaches the mid taps is the chain pulse through one more filter,

`chain_cal_fir K0 h0 h1 ... hN`

on the `chain_dt_ps` grid, with K0 as in the peaking filters. The characterisation takes it from one small-signal deck of the whole chain at gain code 8 and peaking code 5 (`cal_g08`), with the source and channel of the chain decks, run with `cal_mode` low and then high. The ratio of the two differential responses at the mid taps becomes taps as for the peaking filters, except that the ratio rolls off to 0 instead of 1 from 64 to 128 GHz. The isolation sits ahead of the CTLE, so the model applies the filter after the present code's peaking filter, at every gain code. Every slicer then sees the levels sent through that pulse, summed as in normal operation but without compression. Only the logic bench's `cal_input_zero` case replaces it by 0, as a perfect isolation would. The line is required, and a filter whose taps sum in magnitude to more than 4 is refused as garbled (the shunted input of the earlier front end came to 2.4).

The characterisation also measures what the line leaves on the taps with the far end sending. A transient deck of the whole chain at gain code 31 with `cal_mode` high (`cal_send_g31`) sends the first 32 PRBS7 symbols of seed 0x55 from the source of the chain decks, and `cal_residual_mv` is the largest departure of the mid-tap difference from its value at the operating point, where the source is idle. It must be at most 2 mV. The `model` and `lane` benches print it (`model.cal_residual_mv`, `lane.cal_residual_mv`). The log prints beside it the small-signal worst case through the model's filter: three times the largest sum of the magnitudes of the calibration-mode pulse sampled once a UI, over every sampling phase, at the gain code whose pulse has the largest magnitude sum.

The figures below come from the schematic, through `python3 benches/lane.py --corner C` at tt and ss_hot and `python3 benches/characterise.py --corner C` at ss_cold and ff_cold, on commit 71d64cc.

| Corner | `cal_residual_mv` | Small-signal worst case (mV) | Calibration mode against normal, 1 to 8 GHz (dB) | CPU s of `cal_g08`, `cal_send_g31` |
|---|---|---|---|---|
| tt | 0.0020 | 0.00036 | −125.4 | 1.1, 2.9 |
| ss_hot | 0.136 | 0.055 | −80.4 | 1.0, 4.3 |
| ss_cold | 0.000013 | 0.000002 | −169.6 | 1.6, 4.3 |
| ff_cold | 0.00038 | 0.000001 | −174.7 | 0.8, 2.2 |

The open series gates leak by subthreshold conduction, which grows steeply as the outer side of a coupling capacitor swings toward `vdd`, so at ss_hot the residual with the source sending is 2.5 times the small-signal bound. The model, which takes the small-signal filter, therefore shows less than the schematic there. Both lie below a tenth of a trim LSB at every corner.

### Ring and sampling clocks

The ring phase φ counts ring cycles from the moment the ring starts. Its frequency follows a power of the summing current I = B + fine, where B is `ring_base_lsb`: between two neighbouring codes c₀ and c₁ of `ring_fine_codes` the present band runs at f(c₀) × (I/(B + c₀))^α with α = ln(f(c₁)/f(c₀)) / ln((B + c₁)/(B + c₀)), taken from its `ring_band` line. Above the last code of `ring_fine_codes` (the band search's compare code in the characterised sets) the power of the last pair goes on. That is multiplied by 1 + s × 10⁻⁶ × (prop_up − prop_dn), where s is `ring_prop_big_ppm` while `prop_big` is asserted and `ring_prop_small_ppm` otherwise. The frequency changes only when the logic changes a code, so φ is integrated exactly between logic evaluations. Each time `fine` crosses between 4095 and 4096, the carry of its most significant bit, every later edge moves by `ring_carry_phase_step_ps` (later for an upward step and earlier for a downward one).

Clock k rises when φ reaches n + k/8, moved by `clock_phase_error_ps[k]` and by a Gaussian random jitter drawn for that edge. A slicer samples `slicer_aperture_offset_ps` after its clock edge. Data phase p uses clock 2p and edge slicer p uses clock 2p + 1. When the model scores a sample it assigns it to the symbol whose centre (start edge plus the time of the pulse's largest sample) is nearest.

The ring runs only while `dco_en` is asserted, and it starts a fixed delay after `dco_en` rises. That delay is the `--ref-phase-ps` option, because it sets where the reference edges fall against the ring phases and the divider carries. With `--ring-stop-after-reset` the ring stops for good 1 µs after `rst_n` is released.

### Deserialiser and clocks to the logic

The dividers start on the first `clk0` rising edge after `div_rst` falls. From there `clk_1g` toggles every two ring cycles, `clk_word` toggles on each rising edge of `clk_1g`, and `dout` changes on each falling edge of `clk_1g`. Every `clk_word` edge therefore sits two ring cycles (500 ps at 4 GHz) from a `dout` change. Each `dout` carries four whole ring cycles of decisions, bit 5s + j holding symbol s (0 to 15 in time order) and slicer j (lo, mid, hi, monitor, and the edge after the symbol). The group is the latest one whose last sampling instant lies `deser_latency_ps` or more before the change. The latency is converted to whole ring cycles at the nominal 250 ps, because the retimers are clocked by the ring, so the delay in time follows the ring frequency during band search.

### Reference phase sampler

`ref_clk` runs at exactly 125 MHz with its first rising edge at 4 ns. At each rising edge the sampler takes gray(floor(8φ) mod 2048). The new stamp appears `ref_sampler_delay_ps` after the edge and is held until the next rising edge. Between the edge and that delay the model presents the old and new stamps XORed together, so that a logic that reads the stamp before it settles sees a wrong value.

### Logic

The logic is evaluated at every edge of `clk_word` and of `ref_clk` and at the release of `rst_n`, in time order, with `dout` and `ref_phase` as they are at that instant. Every output that it changes acts on the model from that instant. Before training the model drives `rst_n` high and then low, so that every flip-flop sees the falling edge of its asynchronous reset, and it releases the reset at 20 ns.

## Running the model

Every subcommand prints `name = number` lines on stdout and its progress on stderr. It exits with status 1 when a run fails or a figure is missing, and with 2 on a usage error. A parameter file with a missing, repeated, unknown or garbled key is an error.

### train

```
build/bin/baize_model train --params tests/cases/model_params_tt.txt --ppm 300 --trace build/model/train.csv
```

This trains the lane from reset and then runs for `--words-after-lock` words (10⁵ by default) after `locked` rises. Other options are `--seed`, `--rj-ps`, `--noise-mv`, `--mismatch-mv`, `--ref-phase-ps`, `--dco-offset-ppm` (a fixed error of the whole ring table), `--dco-drift-ppm D` with `--dco-drift-rate-ppm-per-us R` (from the first entry into LOCKED the ring's frequency at fixed codes ramps by R ppm a microsecond until it has moved by D ppm, and then holds, as when the die warms or the supply moves after training; D and R take the same sign, and the run is lengthened to cover the ramp and 20 µs more), `--slicer-offset-mv INDEX:MV` (repeatable), `--write ADDR:VALUE` (repeatable, register writes one a word from 0.5 µs on, in the order given), `--ring-stop-after-reset` and `--trace`, which writes one CSV line at each reference edge with the time, state, band, fine code, ring frequency error against 32 times the reference, and the last sampling phase.

| Figure | Meaning |
|---|---|
| `lock_time_us` | Later of the last rise of `locked` and the first word of the error-free run of words that lasts to the end of the run. It is printed only if `locked` stays high and `fail` stays low to the end. A training that never locks runs on to the end of the 20 µs window even after FAIL, prints no lock time, and exits with status 3. The `model` bench then prints the end of that run (`end_us`) as `lock_time_us`, a bound the lock time cannot beat, and no other figure. |
| `locked`, `fail`, `status` | Outputs of the logic at the end of the run |
| `band`, `fine`, `peak`, `gain`, `mon`, `trim0` to `trim19` | Codes at the end of the run |
| `gain_cal_us`, `gain_cal_words` | Time and word-clock cycles of the last visit to GAIN_CAL, from the status the logic drives, up to the next state or FAIL |
| `trained_gain`, `trained_peak`, `trained_peak_at_end` | TRAINED as last read through the register port (bits 4:0, 10:8 and 12) |
| `fll_residual_ppm` | Ring frequency against 32 times the reference, without the proportional step, averaged from the exit of FLL until the end of the next state or 1 µs, because the fine code dithers through its sigma-delta |
| `word_clock_min_mhz`, `word_clock_max_mhz` | Slowest and fastest `clk_word` period seen from the divider release until `locked` rises |
| `phase_pp_ui` | Peak-to-peak sampling phase of data phase 0 against the centre of the symbol it samples, over every word after `locked` rises |
| `phase_pp_settled_ui` | The same after the first 1000 words |
| `sub_eye_height_lo_mv`, `_mid_mv`, `_hi_mv`, `sub_eye_height_mv` | Sub-eye heights of the noiseless waveform at the data slicers' own sampling instants after lock, each on its own pair's waveform and through its gain, and their minimum |
| `threshold_margin_lo_mv`, `_mid_mv`, `_hi_mv`, `threshold_margin_mv` | Smallest distance of the noiseless samples of each slicer's own pair after lock, through the pair's gain, from each data slicer's own threshold (with its offset and trim), on the side of the symbol sent, and their minimum. A negative margin means decision errors. |
| `errors`, `bits` | Errors in the logic's `word` output against PRBS7 after `locked` rises, and bits compared |
| `decision_errors`, `decision_bits` | Errors of the data slicers' own decisions against the symbols sent, after lock |
| `checker_errors`, `checker_bits` | The logic's own PRBS checker, read through its registers |
| `h1_pct` | First post-cursor as a signed percentage of the cursor at the loop's own instants. Each data phase's sampling instant is averaged over the samples after lock, as an offset from the start edge of the symbol it decides. The pulse at the final peaking and gain codes is sampled there (cursor) and one UI later (h1), both are averaged over the four phases, and the figure is 100 × h1 / cursor. |
| `best_delay_height_mv`, `best_delay_ps` | Smallest sub-eye of the noiseless waveform at the best fixed delay, and that delay from each symbol's start edge. The final pulse, with its compression, is sampled at one delay after the start of every symbol of the repeating PRBS7 pattern (127 symbols, the pattern of `sub_eye_height_mv`). The delay steps by `chain_dt_ps` over half a UI either side of the pulse's largest sample, and the delay that gives the largest smallest sub-eye, each sub-eye on its own pair's waveform and through its gain, is taken. |
| `monitor_fraction` | Fraction of all data samples in LOCKED whose monitor slicer decided above its threshold (+3 Δ at `mon` 16), from the slicers' own decisions with offset, trim and noise |
| `dco_drift_ppm` | Drift of the ring's frequency at fixed codes reached by the end of the run (`--dco-drift-ppm`) |
| `data_phase0_ps` | Mean over the samples after lock of the instant at which data phase 0 samples (the rising edge of `clk0` with its phase error and jitter, plus `slicer_aperture_offset_ps`) minus the start edge of the symbol that it decides (see Received waveform) |

A word is error-free when each of its bits equals the XOR of the bits six and seven places before it in the stream of words.

### eye

```
build/bin/baize_model eye --params FILE --gain G --peak P --levels LEVELS --ui-ps U --samples SAMPLES
```

This gives the model's sub-eye heights for a pattern that `build/bin/prbs_source --levels` wrote. Each line of the samples file holds a symbol index and a time offset in ps from that symbol's start edge at the source. The model evaluates the waveform of the whole pattern at each listed instant through the pulse of peaking code P (`chain_peak` by default) and gain code G. A sub-eye height is taken on the waveform of that sub-eye's own tap pair (see Slicers): the lowest sample of the symbols above that threshold minus the highest sample of the symbols below it, times the pair's gain. The symbol spacing in the levels file must match `--ui-ps` within 1%. The command prints `samples`, `sub_eye_height_lo_mv`, `sub_eye_height_mid_mv`, `sub_eye_height_hi_mv` and `sub_eye_height_mv`.

### logic-bench

```
build/bin/baize_model logic-bench --params tests/cases/model_params_tt.txt
```

This runs the closed-loop cases below, each from reset and each to 2000 words after `locked` rises (`--words-after-lock` changes that). A case that does not end as expected counts in `failures` and is named on stderr. It prints `NAME_pass` for every case, with its lock time, frequency-loop residual, time in GAIN_CAL (`NAME_gain_cal_us`, `NAME_gain_cal_words`) and checker counts where it has them, then `cases`, `failures` and `calfail_cases`.

| Case | Run | Expected end |
|---|---|---|
| `lock_plus300`, `lock_minus300` | data at +300 and −300 ppm | lock time at most 10 µs, no errors in the words and in the logic's checker from `locked` on, FLL residual within 100 ppm |
| `dco_offset_1000ppm` | ring table 1000 ppm fast | FLL residual within 100 ppm and a clean lock within 10 µs |
| `ref_phase_00` to `ref_phase_15` | ring start delayed by 125 ps × k, minus or plus 8 ps for even k, at ±300 ppm in turn | FLL residual within 100 ppm and a clean lock within 10 µs |
| `offset_wide_trimmed` | +0.75 and −0.75 times the smaller trim end on slicers 5 (`d1_mid`) and 17 (`e1`), at +300 ppm | a clean lock, both trims beyond ±32 codes and each slicer within two LSB of 0 |
| `offset_data_slicer` | +1.5 times the larger trim end on slicer 5 (`d1_mid`) | `fail` with the offset-saturated status (5) and slicer 5 at trim −64, counted in `calfail_cases` |
| `offset_edge_slicer` | −1.5 times the larger trim end on slicer 17 (`e1`) | the same, with slicer 17 at trim +63 |
| `ring_stopped` | ring stopped 1 µs after reset | `fail` with the no-clock status (12) |
| `lock_detect_stuck_off` | +300 ppm with the logic's `locked` held low by the model | no lock time (review V2) |
| `prop_step_at_lock` | +300 ppm | `prop_big` asserted before lock and never while locked |
| `gain_start_0`, `gain_start_31` | GAIN_SET written to 0 or 31, then a restart through CONTROL bit 0 | a clean lock at the gain of `lock_plus300` within one code |
| `peak_pinned` | a copy of the pulse one UI late, without noise, sized to leave h1 at 8% of the cursor at peaking 7 from the h1 of a noise-free training held at peaking 7 (`peak_pinned_held_h1_pct`, `peak_pinned_post_cursor`) | a clean lock with peaking code 7 and STATUS bit 13 set |
| `peak_7_gain_31`, `peak_0_gain_31` | GAIN_SET written to 31 and PEAK to 7 or 0, then a restart, at +300 ppm | a clean lock, with the time in GAIN_CAL printed |
| `peak_manual` | PEAK written to 3 with the manual peaking bit | a clean lock at peaking 3, with TRAINED reading the gain on the pins, peaking code 3 and bit 12 clear |
| `gain_manual` | GAIN_SET and PEAK written to the codes that `lock_minus300` trained (`gain_manual_set`, `gain_manual_peak_set`) with the manual gain bit, at −300 ppm | a clean lock on those codes, with TRAINED reading them and bit 12 clear |
| `band_short` | reference twice too fast from reset | `fail` with status 2 |
| `fll_timeout` | reference 60% slow from reset, under band 0 at fine 0 | `fail` with status 3 |
| `offset_timeout`, `recal_timeout`, `touch_timeout` | reference three times too fast from the entry to OFFSET_CAL, OFFSET_RECAL or GAIN_TOUCH (with a dead monitor in GAIN_TOUCH) | `fail` with status 4, 9 or 13 |
| `cdr_timeout`, `reacq_timeout` | data stops at the entry to CDR_ACQ or CDR_REACQ | `fail` with status 6 or 11 |
| `gain_timeout` | reference three times too fast from GAIN_CAL, from GAIN_SET 31 and PEAK 7, the longest start of the tt set | `fail` with status 7 |
| `gain_saturated` | the monitor never fires from GAIN_CAL | `fail` with status 8 |
| `cal_input_zero` | offsets spread by a 10 mV rms seeded mismatch, and no input in calibration mode, at +300 ppm | a clean lock within 10 µs with an FLL residual within 100 ppm |
| `cal_data_on` | the same with the data through `chain_cal_fir` in calibration mode | the same, with every trim within one code of the trims of `cal_input_zero` (`cal_data_on_trim_apart_max`) |
| `monitor_balanced` | from GAIN_SET 31, a monitor that fires on a random eighth of the symbols from GAIN_CAL on, at +300 ppm | no `fail` and a gain of at most 17, because from gain 18 up more than 3/16 of the symbols are +3 after ±3 at every peaking code |
| `dco_drift_plus20pct`, `dco_drift_minus20pct` | trained at 0 ppm, then the ring's frequency at fixed codes ramped by +20% or −20% at 250 ppm/µs from LOCKED on, and held for 20 µs | `locked` never falls, no errors in the words and in the logic's checker, and the fine code ends more than 256 codes from either end |

Every case runs with the characterised slicer noise (`slicer_noise_mv_rms`) unless the table says otherwise, because without noise the peaking sums of PRBS7 can tie between two neighbouring codes. A reference far off stands for a state held to its time-out, because every training engine ends within a bounded number of words at a locked word clock while the time-outs count reference ticks. BAND cannot reach its time-out from any environment, because the search counts the same ticks and ends within 49 of its 62. The ring start delays cover a 2 ns word, so the reference edges fall at every position of the word cycle, and eight of them fall within 8 ps of a `clk0` edge, next to a divider carry.

### jtol

```
build/bin/baize_model jtol --params FILE --freq-mhz 20 --rj-ps 0.5 --ppm 300
```

This estimates the largest sinusoidal jitter on the data that gives no error. Each trial trains from reset, switches the jitter on when `locked` rises, and counts the data decisions and the logic's words over `--bits` bits (2 × 10⁵ by default). A trial passes when no decision and no word is wrong and the lane is still locked. The amplitude rises in steps of 0.1 UIpp until a trial fails and is then bisected to 0.01 UIpp. `--sweep` repeats this at 1, 2, 5, 10, 20, 50 and 100 MHz, and `make model-jtol-sweep` runs that sweep on the tt parameter set. The result is an estimate for the stated jitter, noise and bit count. It proves no error rate.

## Benches

`benches/model.py` characterises every block at the corner through `benches/characterise.py`, trains at +300 and −300 ppm and runs the jitter tolerance estimate. It prints the worse of the two runs for each figure, and fails when the characterisation, a run or a figure fails.

| Figure | Meaning |
|---|---|
| `lock_time_us` | larger of the two lock times, with `lock_time_plus300_us` and `lock_time_minus300_us` |
| `sub_eye_height_mv`, `threshold_margin_mv` | smaller of the two |
| `fll_residual_ppm` | the residual of larger magnitude |
| `phase_pp_ui`, `phase_pp_settled_ui` | larger of the two |
| `word_clock_min_mhz`, `word_clock_max_mhz` | extremes over both runs |
| `errors_after_lock`, `bits_after_lock` | worst count of word errors and the smaller count of bits |
| `h1_pct` | the value of larger magnitude |
| `best_delay_height_mv` | smaller of the two |
| `monitor_fraction` | the value farther from one eighth, where the gain loop puts it |
| `data_phase0_ps` | mean of the two, with `data_phase0_plus300_ps` and `data_phase0_minus300_ps` |
| `jtol_20mhz_uipp`, `rj_ps_rms`, `noise_mv_rms`, `jtol_bits`, `jtol_ppm` | jitter tolerance estimate and what it assumes |

You can run it outside signoff with `python3 benches/model.py --corner tt`. For work on the model alone, `--dev-params FILE` skips the characterisation, and such a run belongs to that file, not to a corner.

`benches/logic.py` builds the model, runs `logic-bench` on the committed tt parameter set `tests/cases/model_params_tt.txt` and the Icarus reset test (`make logic-reset`), and prints `cases`, `failures`, `calfail_cases` and `reset_unknown_outputs`.

The lane bench also runs the model. It takes its codes from a training run at 0 ppm and compares the model's sub-eye with the transistors' at the same sampling instants (datasheet, How the lane runs).

## Tests

`build/bin/test_model` (GoogleTest, part of `make unit`) checks the model against known answers on the synthetic parameter file `tests/cases/model_params_synthetic.txt`. It checks that the waveform of one symbol equals the pulse and scales with level and gain code, the pulse of each peaking code through its filter (a scale, a delay of one sample and a two-tap filter with a lead tap), the compression at the outer level, the even order at both outer levels and an inner level, the ring phase through the reference stamps after a known time at 4.1 GHz, the ring frequency as a power of the summing current between each pair of characterised codes, where a straight line would miss, the drift's ramp, hold and word count, a drift of mixed signs refused, the word clock following the drift, the Gray code of the stamp, the threshold of every slicer kind, the trim code at which a calibration-mode decision flips, the trim shift at the LSB codes and at both ends with unequal ends and with a reversed trim, the trim ends' signs and reach against the LSB, the `dout` bit of every slicer, the sub-eye heights of a four-symbol pattern sampled at listed instants with unit and with distinct pair gains, the pair and gain that each slicer kind takes, that each sub-eye takes its own pair's samples, a pair's share of the earlier waveform, the word checks, and the lock time with the two events in both orders and with truncated runs. A locked run on a known pulse checks `h1_pct` of both signs, `data_phase0_ps`, `monitor_fraction` and the sub-eye at the best fixed delay at peaking codes 5 and 0, and the best delay is checked on pulses that move it before and after the pulse's largest sample. In calibration mode it checks the pulse through `chain_cal_fir` (a scale with a delay, a flipped sign, the gain code and the peaking filter ahead of it), that a slicer decides both ways on half the data against a zero threshold and never on a 1% residual 5 mV from its threshold, and that `cal_input_zero` removes the data. `trims_apart` is checked with trims one and two codes apart in both orders and of both signs. It also checks that a missing, repeated, unknown or garbled key in the parameter file is refused (with a `chain_peaking_fir` line of each kind, out of range, and a `chain_peak` line other than `0 1`, and a `chain_cal_fir` line that is missing, repeated, garbled, without taps or passing more than the chain), and so is a garbled or missing levels or samples file.

`tests/char/test_characterise.py` (part of `make checks`) checks the filter of a first-order ratio against its exponential tail with the pole and zero both ways round, a unit ratio, a known pulse through a filter with lead taps, the cursor and h1 differences of a pulse changed one UI after its peak and of a pulse one sample later, and that a ratio that is not finite, too long or garbled fails. It checks the even order of a level sweep of either sign in both sweep directions. For the kickback deck it checks the gain of a known line of either sign, the fit of a pair to the mid pair now and one UI earlier with shares of either sign, and that short, unequal, nan or inseparable samples fail for it, the pair difference between wave samples, the Gray levels, the pattern source's corners, and that short, unequal, flat or nan samples fail. For calibration mode it checks the order of the deck's two modes, the ratio of cal over normal and its refusal of unequal, empty or zero responses, the filter of a first-order residual of either sign against its exponential tail and its sum, a zero ratio, the worst-case peak of a pulse of either sign and at the worse of two phases in both orders, the residual at the gain of the larger pulse in both orders, and the whole transfer from known waves, with each wave missing in turn, a garbled wave and a short one failing. For the sending deck it checks that `cal_mode` is raised at gain code 31 with the pattern on the source, the departure from the idle level of either sign and in both orders, and the residual from a known wave, with a wave that is short, missing or garbled failing.
