# Training logic

The training logic (`rtl/baize_logic.sv`) brings the lane from reset to a locked, calibrated receiver and then delivers the 64-bit word. It is synthesisable SystemVerilog with one module a file under `rtl/`. The main logic runs on `clk_word` and is built for any word clock from 150 to 625 MHz, because the word clock follows the ring band during training. A small reference domain on `ref_clk` starts the ring, releases the dividers, divides the reference for the time-outs, takes the reference time stamp and watches the word clock. Every flip-flop has an asynchronous reset.

After reset the logic trains on its own. It searches the ring band, locks the ring to the reference through the time stamp, trims the offset of all 20 slicers, acquires the data phase, sets the VGA gain and the CTLE peaking on the monitor slicers, trims the offsets again, waits 100 ns, acquires the phase again, touches the gain up and asserts `locked`. A time-out or a saturated calibration ends training in FAIL with a status code.

The ports, the register map, and the states with their time-outs and status codes are given in the datasheet (`doc/datasheet.md`, Logic).

## Timing at the pins

These rules bind a model or bench that drives the logic.

- `dout` is captured on both edges of `clk_word`. The falling-edge capture is the earlier half of the word (symbols 0 to 15), and the rising-edge capture that follows it is the later half (symbols 16 to 31). `dout` must be stable around both edges, as the lane gives it by changing on the falling edge of `clk_1g`.
- `ref_phase` is captured on the falling edge of `ref_clk`, 4 ns after the rising edge that latched it, on every second reference period. It must therefore be stable from 2 ns after each rising edge of `ref_clk` until the next rising edge. The two captured copies are read in the word domain only after the synchronised tick that announces them, and each holds for 32 ns.
- `ref_phase` is read as a count that rises with the ring. At 4 GHz successive stamps 16 ns apart differ by 512. Band and fine codes must raise the ring frequency as they increase.
- All outputs except `dco_en`, `div_rst`, `fail` and `status` change on the rising edge of `clk_word`. `dco_en` and `div_rst` change on the rising edge of `ref_clk`. `fail` and `status` are also forced by the reference-domain watchdog.
- The decision on `prop_up` and `prop_dn` appears 2 word cycles after the rising-edge capture of the data it comes from (2.5 cycles after the falling-edge capture) and lasts one word.
- A register write takes effect on the rising edge where `reg_we` is high. Read data for an address shows on `reg_rdata` after the next rising edge.
- After a change of `gain` or `peak`, `dout` must show the new setting within 6 words. The gain and peaking windows start counting 8 words after each change.

## Reset and start-up

While `rst_n` is low, `dco_en` is low, `div_rst` is high, and every output holds its reset value (band 0, fine 4096, gain 8, peak 5, mon 16, trims 0, everything else 0). After `rst_n` rises, the reference domain leaves reset on the second rising edge of `ref_clk`. `dco_en` rises 4 reference edges later and `div_rst` falls 8 edges after that, 40 to 48 ns and 104 to 112 ns after `rst_n` rises. The lane must retime the release onto the ring clock, and that retiming is not built yet (datasheet, Parts not built yet).

The word domain is held in reset until `div_rst` falls, and it is released by a two-stage synchroniser on `clk_word`, so it leaves reset on the second rising edge of the word clock. You can apply `rst_n` with or without a running word clock.

The watchdog counts reference edges in which a word-clock divider (`clk_word` / 32) has not changed, from the release of `div_rst` on. After 64 such edges (512 ns) it asserts `fail` with status 12 until the next reset.

## Reference ticks and time-outs

The reference is divided in its own domain into a toggle that changes on every second rising edge of `ref_clk`. The toggle is synchronised to `clk_word` and each change is one reference tick of 16 ns. Every level of the toggle lasts 16 ns, so no tick is lost at a 150 MHz word clock. Every time-out counts ticks, never word cycles, and expires between one tick short of its count and its count.

## Training

The states run in the order of the datasheet's training sequence, each with its own time-out in ticks. The engines below act in those states.

### What each state expects of the lane

| State | Inputs used | Expected lane behaviour |
|---|---|---|
| RESET, BAND | `ref_phase` | ring running on `band` at fine 3200, stamps counting up with the ring |
| FLL | `ref_phase` | ring frequency follows `fine` within a few nanoseconds |
| OFFSET_CAL, OFFSET_RECAL | `dout` | input shorted, every slicer on the (2,2) taps, so a trimmed slicer reads 1 half of the time, and `dout` reflects a trim change within 5 words |
| CDR_ACQ, CDR_REACQ, LOCKED | `dout` | PRBS data, edge slicer p sampling between symbol s and s + 1 for s mod 4 = p |
| GAIN_CAL, GAIN_TOUCH | `dout` | PRBS data, `dout` reflects a gain or peaking change within 6 words, the monitor slicers at 2Δ + mon × Δ/16 |

### Band search

The search starts at band 0 and steps upward only, with the fine code at 3200. One band's fine range spans about 1.7 to 2.1:1 in frequency, and adjacent bands differ by at most about 7% at that code, so the kept band runs at 4 GHz between about fine 2500 and 3200. From there the fine range still holds about 1.4 times the frequency above and below, more than the ring's frequency at fixed codes moves by over the whole temperature and supply range, so the phase loop keeps the data rate while the die warms, cools or sees its supply move after training (datasheet, Clocking). After each band change it skips two stamps and then takes the difference between the next two, which lie wholly in the new band down to a 210 MHz word clock. At slower word clocks the difference can still include the previous band, which only makes the search step on. The first band whose difference reaches 512 (a 4 GHz ring, or 8 word cycles per tick) is kept. If band 15 falls short, training fails with code 2. A band takes 3 ticks (48 ns), so all 16 bands take 0.77 µs.

The stamp difference resolves 0.2% in one tick. Counting word cycles over a tick resolves only one cycle in 8, and a window long enough to tell adjacent bands about 5.5% apart would need more than the 1 µs budget for 16 bands. The word cycles in each measured tick are still counted, and the lowest and highest counts are kept in BAND_CYCLES beside the lowest and highest stamp differences.

### Frequency loop

Every tick the loop converts the stamp from Gray code, takes the difference modulo 2048 from the previous stamp and subtracts 512. It steps the integral register against that error by 2^FLL_LOOP[1:0] fine codes per quantum (4 by default). Because the code follows the accumulated phase of the stamp, the quantisation of each stamp never accumulates. The loop tracks until a block of 8 differences sums to within the tolerance (FLL_LOOP[7:4], 2 quanta by default). It then keeps running for 64 more ticks while it averages the code. If those 64 differences also sum to within the tolerance, the average code, with 6 fractional bits, is loaded into the integral register and the loop exits. The residual is then at most (tolerance + 1) / (64 × 512), about 92 ppm. Otherwise the loop goes back to tracking. The last window's sum is kept in FLL_ERROR.

### Offset calibration

All 20 slicers are trimmed at once in calibration mode. Each slicer gives 8 samples a word (data slicer j of phase p at bit 5s + j for s mod 4 = p, edge slicer p at bit 5s + 4). After 16 words of settling, a 7-step binary search sets one trim bit a window, in offset binary from trim 0. A slicer reading 1 in more than half of its samples keeps the trial bit, because a positive trim raises its threshold. Each step waits 6 words after the trim change and counts 16 words (first pass) or 8 words (second pass). A last window at the result marks a slicer as saturated if it reads 1 in more than 7/8 of its samples at +63, or in fewer than 1/8 at -64.

The first pass reports 195 words after it starts and the second 131 words. The time-out of 31 ticks cannot expire before 240 words, so it holds the search with 45 words to spare at the first pass.

### Phase detector and loop filter

The captured symbols are decided from the lo/mid/hi thermometer (000 is -3, 001 is -1, 011 is +1, 111 is +3, anything else is no decision). Only the transitions +3 to -3, -3 to +3, +1 to -1 and -1 to +1 vote, using the edge slicer after the old symbol. An edge sample equal to the new symbol's sign means the clock is late (up), and equal to the old symbol's sign means it is early (down). The boundary between words uses the last symbol of the previous word. The majority of the 32 votes drives `prop_up` or `prop_dn` for one word, or neither on a tie.

`prop_big` rises on entry to CDR_ACQ and CDR_REACQ and stays low for the rest of the state once it falls, and in GAIN_CAL, GAIN_TOUCH and LOCKED. The big step only pulls the phase in. In CDR_ACQ it falls at the end of the first lock-detect window that passes with it, so the integral has taken up the frequency offset of the data before the small step must hold the phase. In CDR_REACQ, which starts with the frequency acquired, it falls at the first word whose vote is opposite to the last untied one, which happens once the phase has crossed the lock point. A reversal is not used in CDR_ACQ because the votes are random while the phase is near half a UI, and an early fall there left the small step slipping against a 300 ppm offset while the windows passed (a false lock). In the model on the tt parameter set (844 ppm big and 188 ppm small step, about 4.5 words of loop latency) the big step swung the phase by about ±0.2 UI around the lock point, and the small step holds it within 0.06 to 0.07 UI peak to peak.

The integral register has 13 integer and 8 fractional bits. Each vote moves it by 2^CDR_LOOP[3:0] / 256 codes in acquisition (1/16 code by default) and 2^CDR_LOOP[7:4] / 256 codes while tracking (1/64 code). CDR_ACQ uses the acquisition step throughout, because the frequency offset of the data is still being taken up after `prop_big` falls. CDR_REACQ uses it only while `prop_big` is high and then the tracking step, because the frequency was acquired before and a larger step would only add wander after the pull-in. The integer part of the register drives `fine`, and a first-order sigma-delta on the fraction adds one code in the right share of word cycles. The CDR runs in CDR_ACQ, GAIN_CAL, CDR_REACQ, GAIN_TOUCH and LOCKED and holds in every other state.

### Lock detect

In CDR_ACQ and CDR_REACQ the votes are counted over windows of 16 × 2^CDR_LOOP[9:8] words (32 by default). A window passes when it holds at least 8 votes, the difference between up and down votes is at most a quarter of their sum, and the integral register moved by less than one code. In CDR_REACQ a window also passes when it and the window before it, taken together, hold at least 16 votes balanced within a quarter, and the integral moved by less than one code in each. Only a window taken wholly with the small step can end the state, and the first such passing window ends it. In CDR_ACQ the windows run from entry, and the first passing window only drops `prop_big`. In CDR_REACQ the windows restart when `prop_big` falls.

The pair of windows is needed because the small step's limit cycle can last about as long as one window. With the peaking adapted (code 3, gain 10 on the tt parameter set of the model) the phase at −300 ppm swung between 0.04 and 0.09 UI with a period of about 21 words, and single windows read 20/9, 19/10, 11/20 and 18/10 up and down votes in turn. No single window passed, and CDR_REACQ failed with code 11 even with a 0.5 µs time-out (model, `logic-bench` case `ref_phase_04`). The pair passed in the third window.

### Gain and peaking calibration

GAIN_CAL sets the VGA gain and the CTLE peaking code at the sampling instant that the CDR holds, with the monitor slicers as error slicers. The CDR keeps tracking with the small step, so the instant follows the pulse as the codes change. Each window waits 8 words after the last change (6 in the coarse gain windows) and then counts. A peaking window takes one more word to form its products before it decides. A symbol is +3 when the lo, mid and hi slicers all read 1, and its monitor bit m is 1 when it lies above the monitor threshold (2Δ + mon × Δ/16, 3Δ at mon 16).

The gain loop counts the monitor bits of all symbols. When the outer level sits on the monitor threshold, half of the +3 symbols and one eighth of all symbols lie above it. That fraction rises with the gain until the +1 level passes the upper data slicer, and ±1 symbols taken for ±3 cannot balance it. Above that gain the VGA compresses, and at high peaking the outer level can fall back toward the monitor threshold. On the model's ss_hot set at peaking 7 the fraction read 151 to 170 of 1024 from gain 25 to 29, against a balance at gain 11 (manual codes, +300 ppm, 6 mV noise). Every window therefore also counts the +3 symbols that follow a ±3 symbol, which are 1/8 of all symbols in PRBS7 when the decisions are right. When they exceed 3/16, the window counts as too high whatever the monitor reads. Wherever the fraction lay within 1/64 of one eighth, on every characterised set and at every peaking code, they stayed under 1.3 × 1/8 (at most 165 of 1024, at ss_hot and peaking 0), and in the false balance at ss_hot they read 212 to 279. A monitor that reads under 1/32 is not overruled, so that a dead monitor still takes the gain to 31 and fails. A gain window steps the gain by one code toward balance. Gain windows that settle the gain end at balance (the fraction within 1/64 of one eighth) or at the first change of direction, where they keep whichever of the last two codes was nearer balance. The gain fails with code 8 if it would pass 0 or 31.

One gain code can carry the fraction across the whole balance band, because most +3 symbols of PRBS7 lie closer together than one gain step. The gain then ends on the nearer of two codes, and the fraction in LOCKED stays well away from one eighth. On the model's ff_cold set at peaking code 3, gain 7 put 49 of 1024 symbols above the monitor and gain 8 put 221, so training kept gain 7 and LOCKED read a fraction of 0.047 (noise-free). At the loop's mean sampling instant and without noise, the median +3 sample lies 3 mV under the 150 mV monitor threshold at gain 7 and 8 mV over it at gain 8, so gain 7 is also the nearer code in millivolts.

The peaking loop takes the +3 symbols whose previous symbol (the one before in the word, or the last of the previous word) is +3 or −3. It sums (2m − 1) · sgn(d₋₁) over them, where d₋₁ is the previous symbol. A positive sum means h1 > 0 at the sampling instant (too little peaking), so the code goes up, and a negative sum takes it down. Because the sum weighs 3·h1 against the spread of the other ISI, its size does not measure h1 across codes. The code therefore steps by one with the sign of the sum until the sign reverses, keeps whichever of the last two codes gave the smaller sum (each divided by its count of symbols), and freezes. When the two sizes differ by no more than 2√(N₁ + N₂), which noise alone can give, the code of the negative sum (the higher code) is kept instead. Near the zero of h1 the two sums are of similar size, and on the model's tt set the comparison alone kept code 2 in 15 and code 3 in 15 of 30 runs with the slicer noise (`train --ppm 300`, seeds 1 to 30, commit 8d6151a), 3 gain codes apart. A sum within 2√N of zero over N counted symbols also freezes the code. If the sum asks to go past 0 or 7, the code freezes at that end, and STATUS bit 13 and TRAINED bit 12 are set. This does not fail training.

With slicer noise the sums of two neighbouring codes can be of similar size even when one code opens the eye clearly more, and the comparison at the reversal then picks either code. On the model's ss_hot set with its characterised 4.9 mV rms of slicer noise, training froze at code 4 in 11 of 30 runs (0 and ±300 ppm, seeds 1 to 10). Those runs locked with a sub-eye near 40 mV against 50 mV at code 3, and 9 of them had bit errors after lock (1 to 21 in 5000 words). Eight of the 11 froze on the noise guard, with code-4 sums of −17 to −20 over about 129 symbols, before code 3 was tried. The other three kept code 4 at the reversal. Noise-free training picks code 3 on that set at 0 and ±300 ppm.

GAIN_CAL runs these windows in turn:

| Stage | Window (words counted) | Rule | Ends |
|---|---|---|---|
| coarse gain | 4 | one gain code a window while the fraction is outside 3/32 to 5/32 or the +3 symbols after ±3 exceed 3/16, two codes below 1/32, from 1/4 on and while the +3 symbols after ±3 exceed 3/16 | when the fraction is inside, at the first change of direction, or after 2 windows in a pass that follows a peaking step |
| gain | 16 | gain loop | at balance, at a reversal or after 3 windows |
| peaking | 32 | peaking loop | when the code freezes, or with a peaking step and another coarse pass |
| last gain | 32 | gain loop | after 2 windows, with `done` |

One peaking code moves the balance by two to three gain codes (the model's tt set trained gain 8 at code 4, 10 at code 3 and 12 at code 2, and the ss_hot set 15 at code 4 and 17 at code 3), so the gain settles before the next peaking decision. After each peaking step a coarse pass takes most of that move in short windows, and the gain windows then settle the last code. From 1/4 on every +3 symbol lies above the monitor and the fraction no longer follows the gain (at peaking 7 on the tt set it read 208 to 288 of 1024 from gain 31 down to 8), so the coarse pass takes two codes a window wherever it reads 1/4 or more, and wherever the +3 symbols after ±3 exceed 3/16. The last gain window before a peaking window keeps its code instead of stepping, because the peaking window must run on a gain that a window has judged. A peaking window on an unjudged gain put 208 of 1024 symbols above the monitor on the ss_hot set, and training kept code 4 with a sub-eye of 42.6 mV, against 52.3 mV at code 3 (model, noise-free, 0 ppm). When the reversal goes back to the previous peaking code, the gain goes back to the code at which that peaking window was taken.

A coarse window may count a word taken at the previous gain, which only delays the next step, because every step of a pass goes the same way. The first coarse window after a peaking step waits the full 8 words, because a word from the previous peaking code lies near balance and could end the pass early. A coarse pass also ends at its first change of direction, because one gain code can carry the fraction across the whole band from 3/32 to 5/32 (49 and 221 of 1024 at gains 7 and 8 on the ff_cold set), and the pass would otherwise step between the two codes for ever.

### Time bound of GAIN_CAL

Every stage of GAIN_CAL ends after a bounded number of windows, so the state ends within a bound from any start and any monitor. A coarse pass steps one way only, so the first pass takes at most 31 steps and a last window. A window with too many +3 symbols after ±3 counts as too high, which is a direction like any other, so the count of windows does not change with that rule. The peaking code steps one way until it freezes, so at most 7 steps and 8 windows. The window lengths in word cycles are the settling wait, the count, one word for the products of a peaking window and one for the decision.

| Window | Words |
|---|---|
| coarse | 6 + 4 + 1 = 11, or 13 for the first window after a peaking step |
| gain | 8 + 16 + 1 = 25 |
| peaking | 8 + 32 + 1 + 1 = 42 |
| last gain | 8 + 32 + 1 = 41 |

The longest path starts at one end of the gain range and one end of the peaking range.

| Part | Windows | Words |
|---|---|---|
| first coarse pass | 32 | 352 |
| gain windows | 3 | 75 |
| peaking windows | 8 | 336 |
| after each of 7 peaking steps, 2 coarse and 3 gain windows | 35 | 693 |
| last gain windows | 2 | 82 |
| entry and `done` | | 2 |
| total | 80 | 1540 |

At −300 ppm a word lasts 2.0006 ns, so 1540 words take 3.081 µs. The time-out of 196 ticks expires no earlier than 195 ticks (3.120 µs), which leaves 1.3% for the word clock. The time-outs of all states then add up to 607 ticks (9.71 µs).

Before this bound the first gain stage had no cap, a coarse pass could step between two codes without end, and up to four gain windows followed each peaking step, against a time-out of 125 ticks. From GAIN_SET 31 and PEAK 7 training then ended with code 7 after 2.0 µs (model, tt set, +300 ppm, 5.03 mV noise, seeds 2 and 3). In the model's `logic-bench` on the tt set, GAIN_CAL now takes 1.07 to 1.11 µs from gain 8 and peaking 5 at ±300 ppm, 1.04 µs from gain 0, 1.36 µs from gain 31, and 1.75 and 1.15 µs from gain 31 with peaking 7 and 0. Over all 256 starts of GAIN_SET and PEAK, each at +300 ppm with seeds 1 and 2 and at −300 ppm with seeds 1 and 3 (5.03 mV noise), it took at most 896 words, and all 1024 runs locked on peaking code 3 with gain 9 or 10. The same scan with 6 mV of noise locked every run without errors on the ss_hot, ss_cold, ff_cold doubled-wire and tt doubled-wire sets, with at most 899 words in GAIN_CAL. Every run ended within two gain codes of the codes trained from reset, except 41 runs at ss_cold that kept peaking code 3 (gain 10 or 11) instead of 2. Training from reset keeps code 3 in a similar share there (2 of 40 runs, seeds 1 to 20 at ±300 ppm), because the sums of codes 2 and 3 lie within the noise of each other and the tie rule keeps the code of negative sum.

Before the count of +3 symbols took part, training from GAIN_SET 25 to 31 with PEAK 7 on the ss_hot set ended in 26 of those 1024 runs on peaking 7 at gain 19 to 23, one more run did so from PEAK 6, and all 27 had bit errors after lock. In a traced run (GAIN_SET 31, PEAK 7, +300 ppm, seed 2) the coarse pass ended at gain 29 on 160 of 1024, and the peaking window at gain 27 read 155 of 1024 above the monitor and a sum of −5 over 251 symbols taken for +3 after ±3, where PRBS7 has 128. The sum lay within its noise guard, so the code froze at 7.

The second offset pass moves the monitor's trim after the gain is set. GAIN_TOUCH therefore runs after CDR_REACQ with the gain loop alone, in windows of 16 words. It stops at balance, at a reversal or after its second step, so the gain moves by at most two codes, and fails with code 14 if the gain would pass 0 or 31. When its last window changes the gain, it waits 8 more words before it ends, so that the first words after `locked` rises already come from the final gain. Without that wait a step on the last window gave one word error after lock (model, `logic-bench` case `peak_pinned`, whose eye is small). GAIN_TOUCH takes at most 62 words (124 ns at 500 MHz) against its time-out of 13 ticks.

Both codes start from GAIN_SET and PEAK whenever the sequencer is in RESET. CONTROL bit 4 puts GAIN_SET on `gain` and bit 10 puts PEAK on `peak` while training continues. Under manual gain every gain window counts as balanced and the calibration holds its own gain at GAIN_SET, so GAIN_CAL and GAIN_TOUCH end without a gain step. Under manual peaking every peaking window ends as quiet, the calibration holds its own code at PEAK, and STATUS bit 13 and TRAINED bit 12 stay clear. TRAINED therefore reads the codes on the pins while a manual bit is set and the codes that the calibration found otherwise. Before the calibration read the manual bits, its gain loop stepped against a fraction that the fixed gain could not move and failed with code 8 (model, GAIN_SET 9 and CONTROL 0x11, tt set), and under manual peaking TRAINED read a code that was never applied.

Manual gain also holds the peaking code at PEAK, as manual peaking does, because the peaking sums are taken with the monitor at 3Δ, which sits at the median of the +3 samples only at the gain that balances each code. With the peaking loop left running at a fixed gain, the model's tt set with GAIN_SET 9 kept code 2 instead of 3 in 10 of 10 runs (±300 ppm, seeds 1 to 5, 5.03 mV noise, commit 81d669f), with a sub-eye of 60 mV against 70 mV and word errors after lock in 5 of the 10 runs. Write PEAK with GAIN_SET when you set the manual gain bit.

### Word and PRBS

`word` holds the 32 symbols in time order, symbol s Gray-coded into `word[63-2s]` (mid slicer) and `word[62-2s]` (lo xor hi), which gives 00 for -3, 01 for -1, 11 for +1 and 10 for +3. A new word arrives on every rising edge of `clk_word`. `word_valid` is high on every word except in calibration mode and during WAIT.

The PRBS7 checker predicts every bit from the 6th and 7th bits before it (b[n] = b[n-6] xor b[n-7]), across word boundaries, so it needs no seed. One line error gives three mismatches. The saturating error and bit counters are cleared on entry to LOCKED and count every valid word while `locked` is high. In loopback (CONTROL bit 7) the checker reads the internal PRBS7 generator instead and counts all the time. CONTROL bit 9 flips one bit of the generator's next word, which must add exactly 3 errors.

## Checks

| Command | What it runs | Result |
|---|---|---|
| `make logic-lint` | `verilator --lint-only -Wall` and `iverilog -g2012` on `rtl/` | no warnings, two waivers (the monitor bits are unused in the phase detector, and the edge bits in the gain calibration) |
| `make logic-reset` | Icarus reset test: reset from power-up with the word clock stopped until `div_rst` falls, reset with both clocks running, and reset with a word clock that never starts | `reset_unknown_outputs = 0`, and `fail` with status 12 when the word clock never starts |
| `make logic-reset-bad` | the same test on a copy of `rtl/` whose read-data register has lost its reset (`tests/logic/reset_bad.patch`) | `reset_unknown_outputs = 16`, so the test fails as it must |
| `make logic-selfcheck` | Icarus bench of the logic around a behavioural lane (ideal ring with 16 bands 5.5% apart whose frequency follows the 0.75th power of the summing current over the 13-bit fine range, ramped PAM4 PRBS7 levels, random slicer offsets up to 120 mV, 1 mV slicer noise) | PRBS loopback, lock, error-free PRBS, trims within 5 mV and TRAINED equal to the codes on the pins in four training cases, and a slicer offset of 170 mV of each sign that ends in FAIL with code 5 at trim -64 or +63 |
| `make logic-synth` | Yosys `read_slang` and `synth` | statistics in `build/rtl/synth.log` |

The reset test exits non-zero when any output bit was ever X or Z after reset was asserted, and `make logic-reset` fails with it. The self-check is a behavioural bench, not the model. In its run on commit 17c529c, training locked 3.6 to 4.0 µs after `rst_n` fell in the cases at nominal rate, ±300 ppm and a 156 MHz word clock at band 0, and the frequency loop left the ring 6.6 to 9.7 ppm from 4 GHz. The behavioural lane has no peaking, and its peaking sum stayed within the noise guard, so the code stayed at 5 and TRAINED read back the gain and peaking codes on the pins. The closed-loop bench around the C++ model is described in `doc/model.md`.
