# Baize datasheet

Baize is a PAM4 receiver slice for a host die that talks to an optical-engine chiplet across an organic package. It receives 16 GBd (32 Gb/s) from the bump and delivers 80 bits at 1 GHz to its training logic, which forms a 64-bit word at 500 MHz. It is designed on ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) for 0.7 V ±5% from −40 to 125 °C. It is a pre-layout design on predictive models. The transistor figures here come from the schematic, with ideal resistors and capacitors that carry a ±15% spread and 0.15 fF of estimated wire load on every local net, and the link model takes its figures from block simulations of that schematic.

The front end is a linear chain that sets the three PAM4 thresholds against a 2-bit flash quantiser, after the receivers of García López, *High-Performance Transceiver Front-Ends in SiGe Technologies for 400 Gb/s Optical Links*, sections 5.3.1 and 5.3.2, and the quarter-rate slicer bank with an eye-monitor slicer of Yu, *Integrated Circuit Design for Silicon Photonics Interconnects*, section 3.2.2.

The analog lane, the training logic and a bit-by-bit link model that runs the logic against the characterised blocks are built. The reference phase sampler is not, and the model stands in for it.

## Signal path

The line is terminated by 2 × 50 Ω to a centre tap held by 3 pF, so the line keeps the source's common mode. Series capacitors of 1 pF per side, returned through 20 kΩ to the CTLE's own bias `vcm`, couple the signal in. The CTLE is one source-degenerated pair with resistor loads and a 3-bit switched degeneration capacitor. The VGA has three resistor-loaded stages, with a 5-bit gain code on the first and a common-mode loop on the last, which holds its output near 0.81 vdd.

The VGA drives the tap ladder. On each side a string of 520 Ω resistors carries a 96 µA tap current, so tap k sits k·Δ below the VGA output with Δ near 50 mV. A slicer on tap k of the positive side and tap m of the negative side decides v_d > (k − m)·Δ. The data slicers take the pairs (3,1), (2,2) and (1,3) for thresholds of +2Δ, 0 and −2Δ, and the edge slicers take (2,2). The monitor pair has its own tap on the positive side, whose current is steered by a 5-bit code, so its threshold is 2Δ + code·Δ/16 (3Δ at code 16). In calibration mode (`cal_mode` asserted) series PMOS gates between the coupling capacitors and the CTLE input pair open, and hold gates tie the pair's gates to `vcm`, so the line stays isolated while the far end sends (80 dB at ss_hot and over 120 dB at the other corners from 1 to 8 GHz, small signal). Transmission gates in the ladder move the hi, lo and monitor pairs onto (2,2), so every slicer is trimmed at its working common mode with the chain's offset included.

Each of the 20 StrongARM slicers is followed by an SR latch and has a signed 7-bit offset trim. The 4-fin trim pair beside the 4-fin input pair is driven by two R-2R ladders, one on the code and one on its complement, in steps of about 2.4 mV over about ±150 mV (Blocks below).

The host's `iref` must be a bandgap voltage over a resistor of the tap type, so that it scales as 1/rscale and Δ = I·R holds over the resistor corners. `bias_gen` copies it to the CTLE, VGA, tap ladder and DCO through two mirrors, both cascoded with fixed drain voltages. Every block deck that needs a bias, the characterisation and the lane bench feed 20 µA/rscale into the `iref` of `bias_gen` only, so each block is biased as in the lane.

## Clocking

A four-stage pseudo-differential ring runs from a PMOS header current into a shared rail. Its 4-bit band code sets exact current ratios in switched mirror segments, and the 13-bit fine DAC and the two-level proportional step add to the base current ahead of the band mirrors, so that every band has the same fine span. The base is 4608 fine LSB of 39 nA, so a band spans 2.78:1 in summing current, about 1.7 to 2.1:1 in frequency, and the fine step is 11.6 to 217 ppm over the range (ring bench). The band search compares at fine 3200 and keeps the first band that reaches 4 GHz there, so the trained code lies between about 2500 and 3200. From there the fine range holds 4 GHz while the die moves anywhere from −40 to 125 °C and 0.665 to 0.735 V after training, although the ring's frequency at fixed codes moves by up to about 1.3:1 at full scale and 1.4:1 at fine 0 over that range (`ring_drift` below), so the lane need not train again when the die warms or its supply moves. The phase loop's integral follows such a drift at up to about 370 ppm/µs (1/64 code a word at the top of the fine range), far faster than the die's temperature moves, but a supply step faster than that is not tracked. While `dco_en` is low the first stage is cut off and ph0 is held low, so the ring starts from the enable edge. Eight level-restoring buffers give `clk0` to `clk7`, where `clk`k rises k/8 of a period after `clk0`.

Data phase p (0 to 3) uses `clk`(2p) for its lo, mid, hi and monitor slicers, and edge slicer p uses `clk`(2p+1), between data phases p and p+1. Symbol n is sampled by data phase n mod 4.

## Deserialiser

Static master-slave flops move the 20 slicer outputs onto `clk0` in three ranks. The first 1:2 stage runs at 2 GHz and the second at 1 GHz, built as two 20-bit halves. `clk_2g` comes from the falling edge of `clk0`, `clk_1g` toggles on the falling edge of `clk_2g`, and `clk_word` on the rising edge of `clk_1g`. `dout` changes on the falling edge of `clk_1g`, so each edge of `clk_word` sits about 500 ps from every `dout` change, and the logic captures `dout` on both edges of `clk_word`. Bit 5s + j of `dout` belongs to symbol s (0 to 15, in time order) and slicer j (0 lo, 1 mid, 2 hi, 3 monitor, 4 the edge after symbol s). The reset `rst` clears the dividers, and the data flops are flushed by data within two cycles.

## Logic

The training logic (`rtl/baize_logic.sv`, module `baize_logic`) brings the lane from reset to a locked, calibrated receiver and then delivers the 64-bit word. It is synthesisable SystemVerilog that runs on `clk_word` between 150 and 625 MHz, because the word clock follows the ring band during training. A small reference domain on `ref_clk` starts the ring, releases the dividers, times the states and watches the word clock. The timing at its pins, reset and start-up, and the rules of each training engine are described in `doc/logic.md`.

### Logic ports

| Port | Dir | Clock | Description |
|---|---|---|---|
| `clk_word` | in | | word clock, ring / 8, runs only once the dividers are released |
| `ref_clk` | in | | 125 MHz reference |
| `rst_n` | in | async | reset, active low |
| `reg_addr[5:0]`, `reg_wdata[15:0]`, `reg_we` | in | `clk_word` | register write port, written on the rising edge while `reg_we` is high |
| `reg_rdata[15:0]` | out | `clk_word` | read data of `reg_addr`, one cycle after the address |
| `dout[79:0]` | in | both `clk_word` edges | 16 symbols of 5 slicer bits from the deserialiser |
| `ref_phase[10:0]` | in | `ref_clk` | reference time stamp, Gray code of ring eighth-periods modulo 2048 |
| `word[63:0]`, `word_valid` | out | `clk_word` | decoded word, first symbol in `word[63:62]` |
| `locked`, `fail`, `status[3:0]` | out | `clk_word` | sequencer state (the watchdog drives `fail` and `status` without a word clock) |
| `dco_en` | out | `ref_clk` | ring enable |
| `div_rst` | out | `ref_clk` | divider reset, active high (the lane's `rst`) |
| `band[3:0]`, `fine[12:0]` | out | `clk_word` | ring band and fine codes |
| `prop_up`, `prop_dn`, `prop_big` | out | `clk_word` | proportional step of the DCO and its size |
| `peak[2:0]`, `gain[4:0]`, `mon_level[4:0]` | out | `clk_word` | CTLE peaking, VGA gain, monitor threshold |
| `trim[139:0]` | out | `clk_word` | signed 7-bit trim of slicer i in `trim[7i+6:7i]` |
| `cal_mode` | out | `clk_word` | calibration mode (input isolated and held at `vcm`, every slicer on the (2,2) taps) |

Slicer i is data slicer j of phase p for i = 4p + j (j: 0 lo, 1 mid, 2 hi, 3 monitor) and edge slicer p for i = 16 + p, which is the order of the trim pins of the lane.

### Register map

Every register is 16 bits. Unlisted addresses and bits read 0, and writes to read-only registers are ignored.

| Address | Name | Access | Bits | Default |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start training (write 1, reads 0), 1 halt in RESET, 2 manual band, 3 manual fine (also holds `prop_up` and `prop_dn` low), 4 manual gain (the gain calibration holds its code at GAIN_SET and takes no gain step, and the peaking loop holds its code at PEAK), 5 manual trims, 6 force `cal_mode`, 7 PRBS loopback, 8 clear PRBS counters (write 1), 9 inject a PRBS error (write 1), 10 manual peaking (the peaking loop holds its code at PEAK and ends each peaking window, and STATUS bit 13 stays clear) | 0 |
| 0x01 | STATUS | ro | 3:0 state, 7:4 fail code, 8 fail, 9 locked, 10 watchdog fail, 11 last lock-detect window passed, 12 `prop_big`, 13 peaking code held at an end of its range | |
| 0x02 | BAND_SET | rw | 3:0 band in manual mode | 0 |
| 0x03 | FINE_SET | rw | 12:0 fine code in manual mode | 4096 |
| 0x04 | GAIN_SET | rw | 4:0 gain in manual mode and start of the gain calibration | 8 |
| 0x05 | PEAK | rw | 2:0 CTLE peaking in manual mode and start of the peaking adaptation | 5 |
| 0x06 | MON | rw | 4:0 monitor threshold | 16 |
| 0x07 | CDR_LOOP | rw | 3:0 integral step exponent in acquisition, 7:4 integral step exponent while tracking, 9:8 lock-detect window (16 × 2^n words) | 4, 2, 1 |
| 0x08 | FLL_LOOP | rw | 1:0 frequency-loop gain exponent (codes per quantum), 7:4 tolerance in quanta | 2, 2 |
| 0x09 | BAND | ro | 3:0 `band` | |
| 0x0a | FINE | ro | 12:0 `fine` | |
| 0x0b | GAIN | ro | 4:0 `gain` | |
| 0x0c | ANALOG | ro | 4:0 `mon_level`, 10:8 `peak`, 12 `cal_mode`, 13 `prop_up`, 14 `prop_dn`, 15 `prop_big` | |
| 0x0d | INTEGRAL | ro | integral register bits 20:5 (fine code with 3 fractional bits) | |
| 0x0e | BAND_CYCLES | ro | 7:0 lowest, 15:8 highest word-cycle count in a 16 ns tick seen in band search | |
| 0x0f | BAND_STAMP_LOW | ro | 10:0 lowest stamp difference seen in band search | |
| 0x10 | BAND_STAMP_HIGH | ro | 10:0 highest stamp difference seen in band search | |
| 0x11 | FLL_ERROR | ro | signed sum of the stamp errors over the last 64-tick window of the frequency loop | |
| 0x12 | PRBS_ERRORS | ro | saturating PRBS error count | |
| 0x13 | PRBS_BITS_LOW | ro | bits checked, 15:0 | |
| 0x14 | PRBS_BITS_HIGH | ro | bits checked, 31:16 (saturating) | |
| 0x15 | TRAINED | ro | 4:0 gain, 10:8 peaking code, 12 peaking code held at an end of its range. These are the codes the calibration found, or the register's code while its manual bit is set. | |
| 0x20 + i | TRIM_i | rw / ro | 6:0 trim of slicer i in manual mode (rw), 14:8 present trim of slicer i (ro), for i = 0 to 19 | 0 |

Writing 1 to CONTROL bit 0 restarts training from RESET at any time, and CONTROL bit 1 holds the sequencer in RESET. A manual bit replaces the trained value at the output and leaves the sequencer running. Under manual gain or peaking the calibration holds its own code at the register, so TRAINED reads the code applied. The peaking sums need the gain loop's balance, so manual gain holds the peaking code at PEAK as well, and you write PEAK with GAIN_SET. For a bench at fixed codes, set the manual bits you need and halt the sequencer.

The defaults are the reset values of the logic (peak 5, gain 8, mon 16, trims 0). Peak 5 gave the best sub-eyes at the best fixed delay through the package channel at tt in a scan of peak and gain on the schematic, and the peaking adaptation starts there. Gain 8 puts the outer level near 3Δ, so every threshold sits inside its eye, and the gain calibration starts there. Mon 16 sets the monitor threshold to 3Δ, and the trims start untrimmed. The lane bench does not run on these values but on the codes that the logic trains on the model (see How the lane runs).

### Training sequence

After reset the logic trains on its own. It searches the ring band, locks the ring to the reference through the time stamp, trims the offset of all 20 slicers, acquires the data phase, sets the VGA gain and the CTLE peaking on the monitor slicers, trims the offsets again, waits, acquires the phase again, touches the gain up and asserts `locked`. Every time-out counts reference ticks of 16 ns.

| State | Code | What it does | Leaves to | Time-out (ticks) | Fail code on time-out |
|---|---|---|---|---|---|
| RESET | 0 | loads fine 3200, band 0 and the gain preset, waits 2 ticks | BAND (unless halted) | | |
| BAND | 1 | band search at fine 3200 | FLL | 62 (0.99 µs) | 1 |
| FLL | 2 | frequency loop on the time stamp | OFFSET_CAL | 125 (2.0 µs) | 3 |
| OFFSET_CAL | 3 | offset trim, 16-word windows, `cal_mode` high | CDR_ACQ | 31 (0.50 µs) | 4 |
| CDR_ACQ | 4 | phase acquisition, `prop_big` high until a lock-detect window passes | GAIN_CAL on lock detect | 125 (2.0 µs) | 6 |
| GAIN_CAL | 5 | gain and CTLE peaking calibration on the monitor slicers, CDR tracking with the small step | OFFSET_RECAL | 196 (3.14 µs) | 7 |
| OFFSET_RECAL | 6 | offset trim again, 8-word windows, `cal_mode` high | WAIT | 31 (0.50 µs) | 9 |
| WAIT | 7 | CDR held, coupling capacitors settle | CDR_REACQ after 8 ticks (112 to 128 ns) | | |
| CDR_REACQ | 8 | phase acquisition again, `prop_big` high until the votes first reverse | GAIN_TOUCH on lock detect | 16 (0.26 µs) | 11 |
| GAIN_TOUCH | 11 | gain touch-up of at most two codes, CDR tracking with the small step | LOCKED | 13 (0.21 µs) | 13 |
| LOCKED | 9 | CDR tracking with the small step, PRBS counting | | | |
| FAIL | 10 | everything held, CDR stopped | | | |

The time-outs add up to 9.71 µs (607 ticks). While `fail` is low, `status` carries the state code, and while `fail` is high it carries the fail code.

| Fail code | Cause |
|---|---|
| 1 | band search time-out |
| 2 | band 15 does not reach the target at fine 3200 |
| 3 | frequency loop time-out |
| 4 | offset calibration time-out |
| 5 | offset calibration saturated (a slicer one-sided at trim +63 or -64) |
| 6 | phase acquisition time-out |
| 7 | gain and peaking calibration time-out |
| 8 | gain calibration saturated (it would pass gain 0 or 31) |
| 9 | second offset calibration time-out |
| 10 | second offset calibration saturated |
| 11 | second phase acquisition time-out |
| 12 | word clock stopped (watchdog) |
| 13 | gain touch-up time-out |
| 14 | gain touch-up saturated (it would pass gain 0 or 31) |

GAIN_CAL sets the gain and the peaking at the sampling instant that the phase loop holds. The gain loop steps the VGA one code a window until one eighth of all symbols lie above the monitor threshold (+3Δ), which is where the outer level sits on that threshold, and keeps the nearer of two codes at a reversal. A window in which more than 3/16 of all symbols are decided +3 after a ±3 symbol counts as too high whatever the monitor reads, unless the monitor reads under 1/32, because at high peaking and high gain the VGA compresses and the fraction above the monitor can fall back near one eighth far above balance while the +1 level already crosses the upper data slicer. The monitor slicers then serve as error slicers. Over the symbols decided +3 whose previous symbol was ±3, the peaking loop sums the sign of the monitor error times the sign of the previous symbol, which is the sign of the first post-cursor h1 at the loop's instant. The peaking code steps with that sign until the sign reverses, keeps the code of the smaller sum (the higher code when the two sums lie within the noise of each other) and freezes. After each peaking step the gain settles again in short coarse windows and at most three gain windows, and a reversal back to the previous code restores the gain at which that code was judged, so GAIN_CAL ends within 1540 words from any start (`doc/logic.md`, Time bound of GAIN_CAL). GAIN_CAL ends on two gain windows, and GAIN_TOUCH moves the gain by at most two codes after the last phase acquisition. A peaking code held at 0 or 7 sets STATUS bit 13 and does not fail training. One gain code moves the outer level by about 7%, which is more than the spread of the +3 samples of PRBS7 at some corners, so the fraction in LOCKED can stay away from one eighth (0.047 at ff_cold, `doc/logic.md`).

## Lane ports

| Port | Dir | Description |
|---|---|---|
| `rxp`, `rxn` | in | line inputs, bump side of the pad |
| `iref` | in | 20 µA reference current from the host bias block, bandgap over a tap-type resistor |
| `dco_en` | in | ring enable from the logic, started by its rising edge |
| `div_rst` | in | divider reset from the reference domain, active high, asynchronous; its release is retimed onto `clk0` by two flip-flops in `clk_div` |
| `band[3:0]`, `fine[12:0]` | in | ring band and fine codes |
| `prop_up`, `prop_dn`, `prop_big` | in | proportional step of the phase loop, about 950 ppm with `prop_big` and 210 to 240 ppm without |
| `peak[2:0]`, `gain[4:0]`, `mon[4:0]` | in | CTLE peaking, VGA gain and monitor threshold codes |
| `trim_<slicer>[6:0]` | in | signed offset trim of each of the 20 slicers, two's complement |
| `cal_mode` | in | calibration mode: input gates open, CTLE gates held at `vcm`, every slicer on the (2,2) pair |
| `dout[79:0]` | out | 16 symbols of 5 slicer bits at 1 GHz, launched on the falling edge of `clk_1g` |
| `clk_1g`, `clk_word` | out | 1 GHz and 500 MHz clocks to the logic |
| `vdd`, `vss` | supply | 0.7 V ±5% |

The logic drives the control inputs of the lane. Its `div_rst` drives the lane's `div_rst`, `mon_level` drives `mon`, and `trim[7i+6:7i]` drives the trim pins of slicer i. The logic and the reference phase sampler are not part of this netlist.

## Link model

The link model (`build/bin/baize_model`) is a bit-by-bit simulation of one lane around the Verilated logic. At each corner it is fed by block simulations of that corner, which `benches/characterise.py` runs through the sign-off header and netlist and writes into a parameter file, so a model figure belongs to that corner and to the schematic. Its equations and commands are given in `doc/model.md`.

The chain's pulse is taken in transient decks at every gain code at peaking code 5. A small-signal deck of the whole chain gives the ratio of every other peaking code's response to code 5, which becomes a filter on the pulse grid, so the model holds the pulse at every peaking and gain code. Against transient decks at peaking 0, 3 and 7 (gain 7) that cascade differs by at most 0.40 mV at tt and 0.08 mV at ss_hot, about 1% of the cursor (`python3 benches/characterise.py --corner tt --peaking-check`, schematic). The clock phase errors come from a deck that holds the ring, the clock buffers, the 20 slicers switching on a PRBS7 at each tap pair, the divider held in reset and the input stages of the retimer's local clock buffers (`clocks_phases`), and the deserialiser latency from a deck of the retimer, divider and both 1:2 stages driven by clocks and decisions shaped like those of the first deck (`clocks_latency`). Against one deck that holds all of these (`make clock-deck-check`, commit 51a3c4c, schematic) the phases agree within 0.044 ps and the latency within 0.13 ps at the four corners, at about half the CPU time. Two decks of the chain and ladder at gain 8, one with the 20 slicers switching on bench clocks and one with their inputs held, give each tap pair its gain at the slicers' instants against the held mid pair (0.92 to 0.96, the kickback of the slicers onto their taps) and its own share of the previous symbol (`slicer_sample_gain`, `slicer_pair_post_cursor`), and the model takes every decision and sub-eye on its own pair.

### What the model assumes

The model adds no noise or jitter unless you ask for it. Every figure it assumes is an option and is printed with the results.

| Option | Printed as | Default | Meaning |
|---|---|---|---|
| `--rj-ps` | `rj_ps_rms` | 0 | rms random jitter of every clock edge, independent from edge to edge |
| `--noise-mv` | `noise_mv_rms` | 0 (`train`), `slicer_noise_mv_rms` of the parameter file (`jtol`) | rms input-referred noise of every decision |
| `--mismatch-mv` | `mismatch_mv_rms` | 0 | rms random offset added to every slicer once a run |
| `--seed` | `seed` | 1 | seed of the jitter, noise and mismatch draws |

The `model` bench trains without noise or jitter, because the lock time must come from a noiseless run. Its jitter tolerance estimate assumes 0.5 ps rms of edge jitter and the slicer noise of the parameter file, at +300 ppm.

### What the model leaves out

- Memory of the coupling capacitors. Calibration mode passes the data through the characterised calibration-mode filter (`chain_cal_fir`) at once, and the input returns to the full data waveform at once when it ends, so the line level stored during OFFSET_CAL (review D1) is not modelled.
- Phase noise that accumulates in the ring. The random jitter is white from edge to edge.
- Delays of the dividers and the clock tree, and metastability of the phase sampler. The stamp is exact, so the carry fault of review D2 cannot appear in the model.
- Settling of the DCO current. A code change moves the frequency at once. Only the 4095/4096 carry gives a phase kick.
- The ring above fine 3200. Each band is characterised at fine 0 and at the band search's compare code, where training keeps the ring, and the power of the summing current between them goes on above it. The header compresses toward full scale, so above that code the model runs the ring fast (about 6% at full scale in band 4 at tt against a characterisation at 0, 3584 and 8191 on the 5888 LSB base; not measured on this base). Only a drift after training takes the code there, and the reach of the transistor ring is checked by `ring_drift`.
- Slicer dynamics. Each decision is taken on its pair's waveform at one instant, with no hysteresis, metastability or decision time. The kickback onto the taps enters as one gain a pair at the sampling instant, and its offset part (+6.7 mV on lo, +2.0 on mid and −3.2 mV on hi against the held deck at tt) is left out.
- Dynamic compression of large transitions. The compression is quasi-static, from a level sweep, and a +3 after a −3 reads about 10% under it in transient at tt.
- Baseline wander and any tail of the pulse beyond its last characterised sample.
- Jitter of the reference and of the far-end source, apart from the sinusoidal jitter of `jtol`.

## Parts not built yet

The reference phase sampler is not built. It must latch the divider state on a reference pulse retimed onto the ring, take a second copy on ring phase 4, and read only Gray-coded or pulse-referenced counts, so that an edge near a carry decodes to the right position (review rows D2 and V3 in `doc/design_review.rst`). The model stands in for it with an exact stamp, the Gray-coded count of ring eighth-periods modulo 2048, valid 2 ns after each `ref_clk` edge. Review rows D2 and V3 therefore stay open.

The stock OpenROAD flow of the logic on the asap7 platform at a 1.6 ns word clock is not built.

The rest of the review rules D1, V1, V2 and V6 are built. The logic runs the second OFFSET_CAL, a wait of at least 100 ns and a second CDR_ACQ with its own 0.25 µs time-out (16 ticks) and an early exit on lock detect (states 6 to 8 above). The `model` bench takes `lock_time_us` as the later of `locked` and the start of the last error-free run, from a noiseless model run (`model.lock_time_us` below). `dco_en` and `div_rst` come from the logic's reference domain, and every flip-flop of the logic has an asynchronous reset (`doc/logic.md`).

## Blocks

| Cell | File | Devices | Figures at tt (schematic) |
|---|---|---|---|
| `rx_pad`, `rx_term`, `ac_couple` | `circuits/rx_pad.sp`, `rx_term.sp`, `ac_couple.sp` | 0 | 150 fF a pin, 2 × 50 Ω with 3 pF, 1 pF into 20 kΩ |
| `bias_gen` | `circuits/bias_gen.sp` | 16 and 10 resistors | every output within 0.20% at tt and 1.32% at ss_hot (`benches/bias.py`), tap current σ 3.00% over 40 mismatch seeds (`benches/bias_mismatch.py`) |
| `ctle` | `circuits/ctle.sp` | 17 | DC gain −5.2 dB, peaking 9.7 dB at 8 GHz at code 7 |
| `vga` | `circuits/vga.sp` | 36 | −5.0 to +18.6 dB, 12.1 GHz at code 31, compression 2.4 to 2.9% (codes 6 to 20) |
| `tap_ladder` | `circuits/tap_ladder.sp` | 61 | Δ 49.5 mV, σ(Δ) 1.7% over 40 mismatch seeds (`benches/bias_mismatch.py`), monitor step 0.985 Δ at code 16, −1.9 dB at 12 GHz on the mid pair, tap-to-slicer delays within 0.87 ps |
| `slicer` | `circuits/slicer.sp` | 35 | 39.5 ps at 5 mV, aperture 4.0 ps, trim LSB 2.4 mV, range +152/−154 mV |
| `ring_dco` | `circuits/ring_dco.sp` | 177 transistors | 1.92 to 7.73 GHz over 16 bands, 13-bit fine DAC on a 4608 LSB base, fine step 21.8 to 193.8 ppm |
| `clk_buf` | `circuits/clk_buf.sp` | 72 | rail to rail, spacing error 0.33 ps with its bench loads |
| `retimer` | `circuits/retimer.sp` | 816 | setup at least 76 ps and hold at least 74 ps over three ranks |
| `des12_4g`, `des12_2g` | `circuits/des12_4g.sp`, `des12_2g.sp` | 482, 2 × 800 | bit order checked on 320 bits at every corner |
| `clk_div` | `circuits/clk_div.sp` | 128 | 500, 1000 and 2000 ps periods, 50% duty, dividers start 1.58 to 2.57 `clk0` periods after `div_rst` falls (`benches/div_reset.sp`) |

The block figures come from the decks under `benches/`, run with `benches/run_deck.sh benches/DECK.sp CORNER`. The `bias_gen` figures come from `python3 benches/bias.py --corner CORNER`, which loads each output with the block it biases and prints the error of each output at the corner.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit d062b92 (34 min 54 s, 11,148 CPU s, SIGNOFF OPEN, with one lane of `make crossed-lanes` running beside it for its first 10 minutes), whose `signoff run signoff/baize.toml` ran every bench at every corner, unless a paragraph names another run. Every bench characterised the blocks in its own run folder. Lane figures come from the schematic, and model figures from the link model on parameters that the same bench characterised from the schematic at that corner. A short run proves no low error rate: the lane compares 270 bits, and an error rate from the model is an estimate with the noise and jitter it states.

### Transistor lane

Each lane characterised the blocks at its corner, trained the logic on the model with the data at the ring's own rate and ran on the codes the logic found. The second pass places the pattern at the lock point of the lane's own edge slicers, found from the first pass's edge votes with alternating ±3 symbols. The tt lanes step at up to 2 ps, the ff_cold lanes at up to 1.5 ps and the ss_hot and ss_cold lanes at up to 3 ps (How the lane runs).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| codes: band, fine, peak, gain | 6, 2952, 3, 11 | 10, 3007, 3, 19 | 9, 2921, 3, 12 | 2, 2910, 3, 8 |
| `lane.errors` in `lane.bits` | 0 in 270 | 0 in 270 | 0 in 270 | 0 in 270 |
| `lane.sub_eye_height_mv` | 72.73 | 70.24 | 66.58 | 71.32 |
| `lane.sub_eye_width_ui` | 0.587 | 0.522 | 0.589 | 0.565 |
| `lane.threshold_margin_mv` | 30.49 | 24.64 | 33.20 | 33.70 |
| `lane.sampling_phase0_ui` to `3_ui` | 0.471, 0.470, 0.471, 0.470 | 0.479, 0.479, 0.479, 0.478 | 0.488, 0.488, 0.489, 0.488 | 0.468, 0.468, 0.469, 0.468 |
| `lane.best_delay_height_mv`, `best_delay_width_ui` | 80.27, 0.659 | 74.59, 0.585 | 79.43, 0.676 | 78.23, 0.653 |
| `lane.model_sub_eye_height_mv` | 72.68 | 73.80 | 64.13 | 73.97 |
| `lane.model_height_bias_pct` | −0.08 | +5.08 | −3.68 | +3.72 |
| `lane.energy_pj_per_bit` | 0.182 | 0.151 | 0.183 | 0.228 |
| `lane.crossing_drift_ui` | 0.022 | 0.038 | 0.044 | 0.036 |
| `lane.dout_setup_ps`, `dout_hold_ps` | 495.4, 491.1 | 493.3, 489.4 | 494.2, 490.0 | 496.1, 491.7 |
| `lane.lock_instant_ps` ± `lock_resolution_ps` | 4.13 ± 0.75 | 3.49 ± 0.93 | 5.16 ± 0.82 | 3.36 ± 1.22 |
| `lane.lock_placement_ps` | 4.10 | 3.46 | 5.13 | 3.31 |
| `lane.edge_vote_balance` (early, late) | +0.64 (27, 6) | −0.15 (14, 19) | −0.27 (12, 21) | +0.76 (29, 4) |
| `lane.data_phase0_ps`, `model_data_phase0_ps` | 119.45, 122.00 | 125.15, 126.51 | 119.01, 120.36 | 116.02, 119.36 |
| `lane.lock_phase_error_ps` | −2.55 | −1.36 | −1.35 | −3.34 |
| `lane.clock_phase_model_error_ps` | 0.09 | 0.34 | 0.07 | 0.03 |
| `lane.phase_spacing_error_ps`, `duty_error_ps` | 0.13, 3.99 | 0.21, 2.55 | 0.13, 2.67 | 0.08, 6.19 |
| `lane.model_lock_time_us`, `model_train_time_us` | 4.181, 3.860 | 4.519, 4.328 | 4.262, 4.006 | 3.794, 3.738 |
| `lane.char_cpu_s` | 244.6 | 218.8 | 266.0 | 314.0 |
| `lane.cpu_s_per_bit`, `cpu_s_pass1` | 2.38, 254 | 1.62, 200 | 1.79, 225 | 2.91, 330 |

Sign-off runs the lane with every wire load doubled (`at = {wire_scale = 2.0}`) at the slow corners, where the margin rows stand. The same run gave:

| Figure | ss_hot | ss_cold |
|---|---|---|
| codes: band, fine, peak, gain | 11, 2908, 4, 17 | 10, 2710, 3, 12 |
| `lane.errors` in `lane.bits` | 0 in 270 | 0 in 270 |
| `lane.sub_eye_height_mv` | 60.98 | 68.56 |
| `lane.sub_eye_width_ui` | 0.482 | 0.575 |
| `lane.threshold_margin_mv` | 23.77 | 34.04 |
| `lane.sampling_phase0_ui` to `3_ui` | 0.471, 0.471, 0.471, 0.470 | 0.486, 0.485, 0.486, 0.485 |
| `lane.best_delay_height_mv`, `best_delay_width_ui` | 62.51, 0.536 | 78.93, 0.664 |
| `lane.model_sub_eye_height_mv` | 64.01 | 66.83 |
| `lane.model_height_bias_pct` | +4.97 | −2.53 |
| `lane.energy_pj_per_bit` | 0.152 | 0.185 |
| `lane.crossing_drift_ui` | 0.012 | 0.021 |
| `lane.dout_setup_ps`, `dout_hold_ps` | 489.4, 490.4 | 491.4, 490.7 |
| `lane.lock_instant_ps` ± `lock_resolution_ps` | 5.68 ± 0.89 | 7.37 ± 0.97 |
| `lane.lock_placement_ps` | 5.66 | 7.32 |
| `lane.edge_vote_balance` (early, late) | +0.03 (17, 16) | −0.52 (8, 25) |
| `lane.data_phase0_ps`, `model_data_phase0_ps` | 125.72, 127.20 | 119.55, 121.22 |
| `lane.lock_phase_error_ps` | −1.48 | −1.67 |
| `lane.clock_phase_model_error_ps` | 0.28 | 0.04 |
| `lane.phase_spacing_error_ps`, `duty_error_ps` | 0.20, 2.76 | 0.17, 2.79 |
| `lane.model_lock_time_us`, `model_train_time_us` | 4.096, 3.840 | 4.425, 4.364 |
| `lane.char_cpu_s` | 213.5 | 262.2 |
| `lane.cpu_s_per_bit`, `cpu_s_pass1` | 1.61, 188 | 1.69, 198 |

Every lane found its operating point and gave 0 errors in 270 bits. The model's sub−eye at the lane's own instants lies within −3.68% and +5.08% of the lane's. The ss_hot lane at single wires, on gain 19, is the furthest from the lane, as in the earlier runs, where the chain compressed its outer samples in motion more than its quasi-static compression says; that cause was not checked again in this run. The clocks lie within 0.21 ps of their places, but each is high 2.5 to 6.2 ps longer than half a period (`clock_phase_balance` in `signoff/pending`), which the slicers and retimers, clocked on rising edges only, do not see.

The lane is placed at the balance point of its edge votes on alternating ±3 symbols, and its data phase 0 lies 1.35 to 3.34 ps before the model loop's at every lane (`lane.lock_phase_error_ps`), outside the ±3 ps of the plan at ff_cold (`lane_lock_phase` in `signoff/pending`), where it read 1.36 ps on the 5888 LSB base and ss_cold read 4.61 ps. Over the PRBS window that the lane compares, the edge votes lean early at tt and ff_cold (27 early against 6 late and 29 against 4) and late or balanced at the slow corners, so a loop on the lane's own slicers would not sit exactly where the lane is judged. The sub-eye widths of 0.48 to 0.59 UI leave room for that, and every lane gave 0 errors. `doc/img/eye_tt.png` shows the sub-eyes of the tt lane of `python3 benches/lane.py --corner tt` on the tree of commit f4a098d, on the 5888 LSB base, not redrawn on this release, outside sign-off (schematic, 0 errors in 270 bits, 72.24 mV smallest sub-eye), drawn by `scripts/plot_eye.py --corner tt`. `doc/img/margin_ss_hot.png` is the sampling-phase margin scan of the ss_hot lane of the sign-off run on commit 9976297, on the model before the pair gains, and has not been redrawn.

### Link model

The `model` bench trains at +300 and −300 ppm without noise or jitter, at single wire loads. The lane benches print the same lock time on their own characterisation, doubled wires included (`lane.model_lock_time_us`). The jitter tolerance is an estimate with 0.5 ps rms of random jitter on every clock edge and the slicer noise of the parameter file, over 2 × 10⁵ bits a trial at +300 ppm.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `model.lock_time_us` (worse of ±300 ppm) | 4.181 | 4.519 | 4.262 | 3.794 |
| `model.fll_residual_ppm` | +0.3 | +4.2 | +4.7 | −4.9 |
| `model.phase_pp_ui` over 10⁵ words after LOCKED | 0.051 | 0.055 | 0.059 | 0.074 |
| `model.sub_eye_height_mv` (at the loop's instants) | 69.36 | 69.92 | 63.34 | 73.82 |
| `model.best_delay_height_mv` | 80.21 | 77.00 | 76.37 | 74.59 |
| `model.h1_pct` | −4.37 | −2.38 | −6.02 | +0.85 |
| `model.monitor_fraction` in LOCKED | 0.134 | 0.171 | 0.115 | 0.069 |
| `model.threshold_margin_mv` | 29.01 | 26.17 | 31.43 | 36.79 |
| `model.word_clock_min_mhz`, `_max_mhz` | 366.1, 512.2 | 315.4, 508.1 | 307.0, 513.2 | 457.3, 516.6 |
| `model.errors_after_lock` in `bits_after_lock` | 0 in 6 399 993 | 0 in 6 399 993 | 0 in 6 399 993 | 0 in 6 399 993 |
| `model.jtol_20mhz_uipp` (stretch) | 0.406 | 0.194 | 0.344 | 0.356 |
| `model.noise_mv_rms` (slicer noise assumed) | 6.06 | 7.63 | 5.30 | 4.66 |
| `model.char_cpu_s` | 248.1 | 218.0 | 256.0 | 293.9 |

The model's sub-eye at the loop's instants lies 13.5% under the best fixed delay's at tt, 9.2% at ss_hot, 17.1% at ss_cold and 1.0% at ff_cold, inside the 15% of the plan's sampling-point budget except at ss_cold. The first post−cursor lies within −4.37% and +0.85% of the cursor at tt, ss_hot and ff_cold, and reads −6.02% at ss_cold, outside the plan's 5%, where the noiseless training keeps peaking code 3 on an uneven straddle (`h1_ss_cold` in `signoff/pending`). The lane at ss_cold on those codes gave 0 errors with a 66.6 mV sub-eye. The jitter tolerance misses the stretch row of 0.2 UIpp at ss_hot with 0.194 UIpp (`jtol_20mhz_ss_hot` in `signoff/pending`), where it read 0.319 UIpp on the 5888 LSB base and 0.169 UIpp before the 13-bit ring, and meets it at the other corners. The cause of these swings was not looked into. The training trace `doc/img/training_tt.png` comes from `make training-plot`, a noiseless model run on the committed tt parameter set at +300 ppm, which locked at 4.09 µs on band 4, fine 3343, on the 5888 LSB base, and has not been redrawn on this release.

### Logic

The `logic` bench ran 46 closed-loop cases around the model on `tests/cases/model_params_tt.txt` with no failure (same run), the two drift cases among them, which ramp the ring by +20% and −20% at 250 ppm/µs in LOCKED and keep `locked` high with no word error in 26.2 Mbit each, both calibration-failure cases ended in FAIL with status 5, every state with a reachable time-out ended in FAIL with its own fail code, and the Icarus reset test found no unknown output. The starts from GAIN_SET 31 with PEAK 7 and with PEAK 0 locked on the codes of the reset start (peaking 3, gain 11) after 1.61 and 1.07 µs in GAIN_CAL, manual gain and manual peaking locked with TRAINED reading the codes applied and bit 12 clear, and the pinned case locked with STATUS bit 13 set on a post-cursor sized from the set's own h1 at peaking 7. A scan of all 256 starts of GAIN_SET and PEAK at ±300 ppm with slicer noise locked every run without error on the tt, ss_hot and ss_cold sets and the tt and ff_cold sets with doubled wires, with at most 899 words in GAIN_CAL (design notes, GAIN_CAL froze the peaking at 7 in a false gain balance at ss_hot, model, commit 5858cfa).

### Slicer offset

The `offset` bench puts a threshold offset of 20 mV/√fins (`delvtrand`) on every device of the chain from the pads, `bias_gen`, the tap ladder and one phase's four slicers with their trim DACs, for 30 fixed seeds. For each seed it takes an operating point of the chain and ladder in calibration mode and in operating mode, finds each slicer's own threshold, runs the logic's trim search (its decisions are checked against `rtl/offset_cal.sv` in Icarus) and judges every trimmed threshold in operating mode against (k − m)·Δ of its own seed. Each threshold is the worse of the two that follow a held 1 and a held 0 of the slicer's latch (`offset.hysteresis_*`). The bench runs at the logic's reset codes (peaking 5, gain 8, mon 16), so the second offset pass at the trained gain is not covered.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, doubled wires | ss_cold, doubled wires |
|---|---|---|---|---|---|---|
| `offset.samples` | 30 | 30 | 30 | 30 | 30 | 30 |
| `offset.untrimmed_max_mv` | 70.30 | 63.70 | 68.57 | 76.84 | 61.70 | 67.57 |
| `offset.trimmed_max_mv` | 7.38 | 8.86 | 7.01 | 6.87 | 8.11 | 6.60 |
| trimmed max on lo, mid, hi, monitor (mV) | 3.79, 3.92, 5.54, 7.38 | 3.71, 4.57, 5.67, 8.86 | 2.96, 3.56, 4.75, 7.01 | 2.94, 3.40, 4.45, 6.87 | 4.09, 4.36, 5.35, 8.11 | 2.96, 3.06, 4.22, 6.60 |
| `offset.untrimmed_sigma_mv` (slicer, chain) | 24.62 (18.80, 15.37) | 21.84 (19.40, 9.25) | 23.06 (17.87, 13.87) | 29.53 (18.65, 22.74) | 21.41 (18.92, 9.25) | 22.76 (17.61, 13.87) |
| `offset.trim_range_mv`, `trim_range_sigma_ratio` | 144.2, 5.86 | 144.5, 6.62 | 132.2, 5.74 | 146.2, 4.95 | 145.5, 6.80 | 133.2, 5.85 |
| `offset.delta_mean_mv`, `delta_sigma_pct` | 50.20, 4.66 | 50.42, 4.10 | 49.04, 4.77 | 50.35, 4.98 | 50.42, 4.10 | 49.04, 4.77 |
| `offset.delta_min_mv` to `delta_max_mv` | 45.74 to 54.46 | 46.57 to 54.21 | 44.53 to 53.22 | 45.58 to 54.89 | 46.57 to 54.21 | 44.53 to 53.22 |
| `offset.hysteresis_min_mv` to `max_mv` | 0.375 to 1.375 | 1.125 to 2.625 | 0.125 to 0.375 | 0.125 to 0.625 | 0.625 to 1.625 | −0.125 to 1.375 |
| `offset.trims_saturated` | 0 | 0 | 0 | 0 | 0 | 0 |
| `offset.cpu_s` | 187.3 | 207.9 | 230.4 | 198.1 | 181.8 | 223.2 |

The monitor slicer holds the largest trimmed offset at every corner, because its threshold also carries the monitor DAC's step error and the latch memory. The trim covers 4.95 to 6.80 times the untrimmed σ, and no trim saturated. The spread of Δ over the bench's seeds (4.10 to 4.98%) is over the plan's 3% (`delta_spread` in `signoff/pending`).

The margin of the data thresholds with that offset comes from the model. `make offset-margin` takes each corner's parameter file from the model bench and the largest trimmed offset from the offset bench of one sign-off run, finds the data slicer kind with the smallest noiseless threshold margin over the ±300 ppm trainings, and trains again with the offset added to all four slicers of that kind after calibration (`--residual-offset-mv`), of either sign, once without noise and once with the slicer noise of the parameter file. The table gives the worse sign. It comes from the model on the sign-off run on commit e219d4a. The offset on all four slicers of the worst kind at once, in the adverse sign, is a worst case, and the decision errors are an estimate over 6.4 × 10⁶ decisions with Gaussian noise and no jitter.

| Corner | Smallest threshold margin (mV) | Slicers | Trimmed offset (mV) | Noise (mV rms) | Margin with the offset (mV) | Margin left (noise sigma) | Decision errors with noise |
|---|---|---|---|---|---|---|---|
offset_margin: tt: smallest margin 28.86 mV on the lo slicers at +300 ppm
| tt | 28.86 | lo at +300 ppm | 7.38 | 6.03 | 21.48 | 3.56 | 2 in 6399936 |
offset_margin: ss_hot: smallest margin 26.33 mV on the lo slicers at +300 ppm
| ss_hot | 26.33 | lo at +300 ppm | 8.86 | 7.64 | 17.47 | 2.29 | 252 in 6399936 |
offset_margin: ss_cold: smallest margin 31.52 mV on the lo slicers at -300 ppm
| ss_cold | 31.52 | lo at -300 ppm | 7.01 | 5.29 | 24.51 | 4.63 | 0 in 6399936 |
offset_margin: ff_cold: smallest margin 36.81 mV on the hi slicers at -300 ppm
| ff_cold | 36.81 | hi at -300 ppm | 6.87 | 4.64 | 29.94 | 6.46 | 0 in 6399936 |

With the noise at ss_hot (7.64 mV rms, up from 6.29 before the trim pair grew to 4 fins) the margin left is 2.29σ and the model makes 252 wrong decisions in 6.4 × 10⁶ with that offset (`offset_noise_margin` in `signoff/pending`).

### Ring and bias

The ring bench takes its bias through `bias_gen`. The figures below come from `python3 benches/ring.py --corner C` on the circuits of this release (schematic, outside CI, the tt, ss_hot and ss_cold runs of `make crossed-corners`), and the doubled-wire coverage from the clean-clone sign-off run on commit d062b92. Sign-off runs the ring bench for its coverage rows only, and `make -j4 ring-steps` gives the steps and carries at the four corners.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `ring.coverage_low_ghz`, `coverage_high_ghz` | 1.921, 7.731 | 1.699, 5.554 | 1.602, 6.321 | 2.300, 10.520 |
| the same with wire loads doubled | 1.855, 7.482 | 1.643, 5.379 | 1.548, 6.118 | 2.217, 10.182 |
| `ring.band_overlap_min` | 0.888 | 0.854 | 0.842 | 0.895 |
| `ring.fine_step_max_ppm`, `_min_ppm` | 193.8, 21.8 | 184.7, 13.5 | 191.7, 11.6 | 216.5, 32.5 |
| `ring.carry_phase_step_ps`, `carry_phase_kick_ps` | −1.42, 1.51 | 1.71, 2.39 | 2.56, 4.08 | −1.23, −1.23 |
| `ring.prop_big_ppm`, `prop_small_ppm` | 898.2, 165.4 | 618.7, 112.6 | 858.2, 156.0 | 1016.4, 182.7 |

The largest fine step lies at the bottom of band 0 and the smallest at the top of band 15, where the header compresses. The carry figures are the larger of the 511 and 4095 carries. Run outside sign-off on an earlier release, `benches/bias.py` gave a worst output error of 0.45% at tt, 0.55% at ss_hot, 1.97% at ss_cold and 0.56% at ff_cold (`bias.worst_error_pct`), and 3.36% over 24 crossed points of process, supply, temperature and R. On the release before this one the base was 5888 LSB and the band search compared at fine 3584, with fine steps of 140.5 to 166.4 ppm at most and big proportional steps of 563.8 to 915.9 ppm.

### Ring after training

`ring_drift` keeps the band that the search finds and moves the die over the whole temperature and supply range. It also places the kept band at the worst point that the search allows: at 4.0 GHz at the search code for a die that cools, and one band step above that for a die that warms, because the search keeps the first band that reaches 4 GHz and the next band down lies up to one step under it (clean-clone sign-off run on commit d062b92, schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `ring_drift.band` at the corner | 6 | 10 | 9 | 2 |
| `ring_drift.misses` of `moves` | 0 of 14 | 0 of 14 | 0 of 13 | 0 of 14 |
| `ring_drift.margin_min_pct` | 8.79 | 14.31 | 15.03 | 7.98 |
| `ring_drift.placed_margin_min_pct` | 8.12 | 13.55 | 12.38 | 4.51 |
| worst case, trained at and moved to | 125 °C 0.735 V to −40 °C 0.665 V | 125 °C 0.735 V to −40 °C 0.665 V | 125 °C 0.735 V to −40 °C 0.665 V | −40 °C 0.665 V to 125 °C 0.735 V |
| `ring_drift.cpu_s` | 211 | 228 | 165 | 207 |

On the release before the 13-bit fine DAC the same bench found 8, 5, 9 and 8 misses, by up to 16.6, 10.9, 6.9 and 19.0% (design notes, Ring out of range after training when the die warms or the supply moves). On the release before the 4608 LSB base it found none at the locked corners, but the band placed at its worst missed by 0.96% at ff_cold, and the bench missed once at FF, −40 °C with R and C high (design notes, Ring out of range at the fast corner with R and C high).

### Crossed corners

`make -j8 crossed-corners` runs every block deck under `benches/`, the ring bench, the drift bench and the bias bench at tt, at the two slow corners, and at the crossings that the specification's ranges allow: fast transistors at 0.665 V and 125 °C (`ff_hot_lv`), slow transistors at 125 °C and at −40 °C with R and C 15% low (`ss_hot_rc_low`, `ss_cold_rc_low`), and fast transistors at −40 °C with R and C 15% high (`ff_cold_rc_high`), outside CI. `make -j4 crossed-lanes` runs the whole lane, trained on the model at the crossing, at the four crossings. The table gives the figures that bear on the plan's budgets, from the schematic, and `scripts/crossed_summary.py` prints every figure. The block decks and the bias bench ran on commit d749b54 (119 runs). The ring, drift and clock phase decks, which the ring's base current and band search code change, ran again on the circuits of this release (21 runs).

| Block figure | tt | ss_hot | ss_cold | ff_hot_lv | ss_hot_rc_low | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| Bias: largest output error (%) | 0.20 | 1.32 | 0.12 | 2.06 | 1.04 | 0.12 | 0.12 |
| Front end: smallest tail, bleed and cascode margin (mV) | 75.3 | 20.0 | 41.1 | 48.6 | 1.1 | 41.1 | 120.5 |
| Front end: VGA output common mode (V) | 0.567 | 0.532 | 0.540 | 0.532 | 0.532 | 0.540 | 0.596 |
| Front end: gain at 8 GHz, peaking 4, gain codes 0 and 31 (dB) | −3.6, 19.2 | −6.4, 13.6 | −3.7, 17.1 | −5.9, 16.3 | −10.2, 7.4 | −4.9, 16.0 | 1.8, 27.4 |
| CTLE: DC gain, peaking at code 7 (dB) | −5.3, 9.8 | −6.0, 9.3 | −5.2, 8.9 | −5.7, 9.5 | −6.3, 6.9 | −5.2, 8.0 | −4.2, 11.9 |
| CTLE: level compression at code 7 (%) | 2.0 | 1.4 | 0.6 | 2.7 | deck stops | 0.6 | 2.5 |
| VGA: gain at codes 0 and 31 (dB) | −5.1, 18.6 | −7.2, 13.5 | −4.8, 16.7 | −6.9, 16.2 | −8.4, 9.6 | −4.8, 16.7 | −2.5, 24.7 |
| VGA: −3 dB bandwidth at code 31 (GHz) | 12.1 | 12.2 | 14.6 | 12.6 | 16.9 | 14.6 | 9.4 |
| VGA: level compression, smallest and largest over codes (%) | 1.9 to 3.1 | 8.6 to 10.3 | −2.1 to 2.1 | 9.5 to 11.3 | 8.7 to 17.5 | −2.1 to 2.1 | −3.1 to −2.5 |
| Tap ladder: Δ (mV), tap-to-slicer delay spread (ps) | 49.7, 0.87 | 50.3, 1.09 | 48.7, 0.95 | 51.4, 0.88 | 49.5, 1.10 | 48.7, 0.95 | 49.9, 0.72 |
| Slicer: resolution time at 5 mV (ps) | 39.5 | 57.1 | 50.9 | 37.6 | 50.2 | 45.0 | 31.4 |
| Slicer: aperture (ps) | 3.97 | 4.46 | 4.19 | 3.75 | 4.47 | 4.24 | 3.52 |
| Slicer: trim LSB (mV), trim range (mV) | 2.41, +152/−154 | 2.33, +147/−149 | 2.19, +138/−140 | 2.32, +146/−149 | 2.28, +144/−146 | 2.12, +134/−135 | 2.60, +164/−166 |
| Retimer: smallest setup, hold over three ranks (ps) | 74.2, 74.2 | 66.6, 79.1 | 70.2, 76.7 | 75.2, 73.6 | 66.6, 79.1 | 70.2, 76.7 | 79.3, 70.9 |
| Dividers: 2 GHz and 1 GHz periods (ps), reset state | 500, 1000, held | 500, 1000, held | 500, 1000, held | 500, 1000, held | 500, 1000, held | 500, 1000, held | 500, 1000, held |
| Divider reset: failures in 15 release instants | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Deserialiser: bit errors in bits checked, smallest setup and hold of the 1:2 stages (ps) | 0 in 320, 128, 114 | 0 in 320, 129, 110 | 0 in 320, 127, 113 | 0 in 320, 128, 114 | 0 in 320, 129, 110 | 0 in 320, 127, 113 | 0 in 320, 127, 117 |
| Clock buffers with the deck's own loads: spacing, duty error (ps) | 6.66, 1.77 | 10.53, 2.13 | 8.93, 0.90 | 5.30, 1.99 | 10.21, 4.15 | 8.90, 0.66 | 4.06, 4.63 |
| Ring: coverage (GHz) | 1.92 to 7.73 | 1.70 to 5.55 | 1.60 to 6.32 | 2.39 to 8.27 | 2.30 to 6.63 | 1.87 to 7.32 | 1.65 to 8.34 |
| Ring: smallest band overlap (of a band), largest fine step (ppm) | 0.888, 193.8 | 0.854, 184.7 | 0.842, 191.7 | 0.871, 195.7 | 0.825, 178.0 | 0.843, 194.1 | 0.895, 224.6 |
| Ring: proportional steps, big and small (ppm) | 898, 165 | 619, 113 | 858, 156 | 822, 149 | 667, 122 | 810, 149 | 1052, 184 |
| Ring after training: misses, smallest margin as run (%) | 0, 8.79 | 0, 14.31 | 0, 15.03 | 0, 4.35 | 0, 12.43 | 0, 12.43 | 0, 8.88 |
| Ring after training: smallest margin with the band placed at its worst (%) | 8.13 | 13.55 | 12.38 | 2.61 | 8.90 | 8.90 | 3.89 |

The last row comes from runs of the drift bench on the same circuit in a scratch copy that set the search code from the environment (design notes, Ring out of range at the fast corner with R and C high). Every run ended without error but one: the chain compression deck holds gain code 11, which at `ss_hot_rc_low` does not bring the VGA output to its 150 mV outer level within its ±0.3 V drive (`crossed_summary: 132 runs read, 1 failed` over the 133 runs on commit d749b54). On the new tt code the clock phase deck first found no operating point at ss_cold and `ss_cold_rc_low`, and it now takes a 100 MΩ node shunt (design notes, Clock phase deck at −40 °C on the new code). On the ring before this release, the drift bench missed once at `ff_cold_rc_high`, by 0.007%, and a die placed at the worst point of its band missed by up to 3.63% there and by 0.96% at ff_cold. The base current and the band search code were changed for it, and sign-off now holds the placed margin at every corner (`drift_reach_placed`).

The lanes at the crossings train on the model at the crossing and carry PRBS7 through the channel (`make -j4 crossed-lanes` on commit b90ad41, whose circuits are those of this release, schematic, outside CI, 3 ps steps with the lane's fallbacks, 39 min 21 s and 5,568 CPU s for the four). Every lane gave 0 errors in 270 bits. The lane at `ff_hot_lv` keeps the least threshold margin, because the VGA compresses most there, and its data phase lies 3.49 ps before the model loop's, outside the plan's ±3 ps. A 270-bit run proves no low error rate.

| Lane figure | ff_hot_lv | ss_hot_rc_low | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| codes trained on the model: band, fine, peaking, gain | 3, 2786, 4, 18 | 4, 3079, 4, 29 | 6, 3001, 3, 14 | 7, 2934, 3, 2 |
| `lane.errors` in `lane.bits` | 0 in 270 | 0 in 270 | 0 in 270 | 0 in 270 |
| `lane.sub_eye_height_mv`, `sub_eye_width_ui` | 65.13, 0.488 | 71.41, 0.614 | 72.60, 0.583 | 57.53, 0.511 |
| `lane.threshold_margin_mv` | 14.85 | 24.92 | 31.20 | 27.89 |
| `lane.model_height_bias_pct` | +9.43 | +7.33 | −0.15 | +0.91 |
| `lane.lock_phase_error_ps` | −3.49 | −2.69 | −2.48 | −1.44 |
| `lane.model_lock_time_us` | 4.01 | 4.12 | 4.14 | 4.26 |
| `lane.energy_pj_per_bit` | 0.182 | 0.195 | 0.184 | 0.178 |
| On the ring before this release (commit 7edba95): errors in bits, sub-eye height (mV), width (UI), threshold margin (mV) | 0 in 270, 64.20, 0.504, 13.13 | 0 in 270, 72.64, 0.615, 25.09 | 0 in 270, 72.79, 0.582, 31.10 | 0 in 270, 57.70, 0.513, 28.09 |

The locked corners stay as they are. What misses a plan budget at a crossing, not mended: the VGA's level compression (9.5 to 11.3% at `ff_hot_lv` and 8.7 to 17.5% at `ss_hot_rc_low`, against 5% at ±150 mV, and 8.6 to 10.3% at ss_hot itself, `vga_compression_ss_hot`), which leaves the `ff_hot_lv` lane 14.9 mV of threshold margin, the lane's data phase there (3.49 ps before the model loop's, against ±3 ps), the VGA's top gain (9.6 dB at code 31 at `ss_hot_rc_low`, against the plan's +12 dB, where training keeps gain 29) and its bandwidth (9.4 GHz at code 31 at `ff_cold_rc_high`, against 12 GHz), the front end's smallest saturation margin (1.1 mV on the VGA's second-stage bleed device at `ss_hot_rc_low`), and the largest fine step (224.6 ppm at `ff_cold_rc_high`, against 130 ppm, `ring_fine_step`). The clock buffer deck carries its own loads, not the lane's balanced ones, so its spacing error is not the lane's. All of it is listed as `crossed_corners` in `signoff/pending`.

### Margins at single and doubled wire loads

With every local wire load doubled (`wire_scale` 2.0), which stands in for layout on this kit, the margins move as below. Each cell gives single / doubled. The single-wire figures and the doubled-wire ones at ss_hot and ss_cold come from the sign-off run on commit 18e9a14, and the ring figures of both wire scales from the same run. The doubled-wire lanes at tt and ff_cold come from `make wire2-lanes`, outside CI, on commit 18e9a14 (tt) and on commit 1ffa361 (ff_cold), which differs from it only in the read check of the ring waves (design notes, Ring deck read short of its own stop). The slicer and retimer figures come from `make wire2-margins` (block decks at both wire scales, schematic, outside CI, on the circuits of this release). The trimmed offset has no figure, because the offset bench is not built.

| Margin, single / doubled wire loads | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bit errors in 270 (lane) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Smallest sub-eye height at the sampling instants (mV, lane) | 71.8 / 75.2 | 70.3 / 68.5 | 66.5 / 65.5 | 73.9 / 74.9 |
| Smallest sub-eye width (UI, lane) | 0.607 / 0.585 | 0.520 / 0.537 | 0.613 / 0.593 | 0.581 / 0.598 |
| Threshold margin (mV, lane) | 30.6 / 33.4 | 25.3 / 28.6 | 32.5 / 24.0 | 33.9 / 30.3 |
| Model sub-eye against the lane (%, signed) | −0.62 / +0.64 | +3.54 / +9.47 | −2.93 / +1.19 | +2.61 / +2.99 |
| Ring coverage, low end (GHz, ring bench) | 2.64 / 2.55 | 2.25 / 2.18 | 2.25 / 2.17 | 3.23 / 3.11 |
| Ring coverage, high end (GHz, ring bench) | 6.35 / 6.14 | 4.83 / 4.68 | 5.51 / 5.33 | 8.26 / 7.99 |
| Largest fine step (ppm, ring bench) | 112.2 / 112.3 | 106.1 / 106.3 | 111.2 / 111.4 | 126.0 / 126.6 |
| Clock phase spacing error (ps, lane) | 0.15 / 0.15 | 0.28 / 0.26 | 0.20 / 0.22 | 0.05 / 0.07 |
| Clock duty error (ps, lane) | 3.99 / 4.24 | 2.48 / 2.74 | 2.68 / 2.81 | 6.22 / 6.31 |
| Slicer resolution time at 5 mV (ps, slicer deck) | 40.1 / 44.1 | 57.8 / 63.5 | 51.5 / 56.5 | 28.5 / 31.4 |
| Retimer smallest setup (ps, retimer deck) | 74.2 / 64.7 | 66.6 / 52.7 | 70.2 / 57.9 | 79.3 / 72.8 |
| Retimer smallest hold (ps, retimer deck) | 74.2 / 80.8 | 79.1 / 87.9 | 76.7 / 85.1 | 70.9 / 75.5 |
| `dout` setup to `clk_word` (ps, lane) | 496.4 / 494.1 | 493.5 / 491.0 | 495.4 / 492.8 | 497.4 / 496.1 |
| `dout` hold after `clk_word` (ps, lane) | 492.2 / 493.0 | 489.6 / 492.0 | 491.3 / 492.6 | 493.0 / 493.7 |
| Lock time at ±300 ppm (µs, model on the bench's own characterisation) | 3.86 / 4.28 | 4.66 / 4.54 | 4.26 / 4.24 | 3.83 / 3.77 |
| Energy per bit (pJ, lane) | 0.176 / 0.179 | 0.144 / 0.147 | 0.177 / 0.179 | 0.221 / 0.224 |

With doubled wires every lane still gave 0 errors, the sub-eyes moved by −1.8 to +3.4 mV and −0.022 to +0.017 UI (the trained codes moved as well: gain 11 at tt, 19 and 15 at ss_hot and ss_cold, 9 at ff_cold), the ring's range shrank by 3 to 4%, the retimer's smallest setup fell by 6.5 to 13.9 ps, to 52.7 ps at ss_hot, still over the 40 ps of the plan, and the slicer resolution time rose by 10%. The energy per bit at tt with doubled wires is 0.179 pJ. No `wire2_*` row is missed; `wire2_offset_trimmed` has no figure.

### Data moved 5 ps at the slow corners

`make -j4 lane-r9` reruns the lane at ss_hot and ss_cold with the pattern moved 5 ps (0.08 UI) early and late from the lock point of the lane's own edge slicers, on the codes trained at the corner (review R9). Its run on commit afe239c (schematic, outside CI, 3 ps steps) gave:

| Run | status | `lane.errors` in `lane.bits` | sub-eye height | sub-eye width | threshold margin |
|---|---|---|---|---|---|
| ss_hot, data 5 ps early | 0 | 0 in 270 | 58.76 mV | 0.531 UI | 28.22 mV |
| ss_hot, data 5 ps late | 0 | 0 in 270 | 64.21 mV | 0.537 UI | 29.18 mV |
| ss_cold, data 5 ps early | 0 | 0 in 270 | 65.79 mV | 0.541 UI | 29.12 mV |
| ss_cold, data 5 ps late | 0 | 0 in 270 | 59.09 mV | 0.556 UI | 25.73 mV |

Every run gave 0 errors in 270 bits, the smallest sub-eye at least 58.8 mV and 0.531 UI and the threshold margin at least 25.7 mV. A 270-bit run proves no low error rate.

### Earlier runs at tt

`make lane-shifts` reruns the lane at tt with the pattern moved by +0.1 UI and by −0.1 UI from the edge clocks, and with the complementary seed (0x2A against 0x55). The runs below were made on the previous release, at the register defaults with band and fine codes from a search on the ring cells, with the sub-eyes at their best delay. They have not been repeated on this release.

| Run | `lane.errors` | `lane.bits` | sub-eye height | sub-eye width | first and last crossing phase |
|---|---|---|---|---|---|
| pattern +0.1 UI | 0 | 286 | 61.95 mV | 0.594 UI | 0.131, 0.052 UI |
| pattern −0.1 UI | 0 | 286 | 63.24 mV | 0.599 UI | −0.069, −0.132 UI |
| seed 0x2A | 0 | 294 | 62.87 mV | 0.595 UI | −0.031, −0.100 UI |

## Figures

The benches print these figures. The measurement tools behind the lane figures are described in `doc/measurements.md`.

### Lane bench

| Figure | Definition |
|---|---|
| `lane.errors` | Bit errors between the decoded `dout` and the sent PRBS7 after the best alignment, thermometer violations included. |
| `lane.bits` | Bits compared, at least 254 (127 symbols). |
| `lane.sub_eye_height_mv` | Smallest of the three sub-eye heights at the slicer inputs, taken at the slicers' own sampling instants over the 127 compared symbols. A sampling instant is the rising mid-rail crossing of the symbol's data clock plus the slicer aperture offset from the characterisation. Each eye is taken on its own tap pair (hi, mid, lo) as the lowest sample of the symbols above it minus the highest sample of the symbols below it. |
| `lane.sub_eye_width_ui` | Smallest of the three widths, each the span of a common offset added to every sampling instant, around zero, over which every sample stays on the right side of its pair's own threshold. |
| `lane.threshold_margin_mv` | Smallest distance of any sample from its slicer's threshold, on the side of the symbol sent. It is negative where a decision is wrong. |
| `lane.wrong_decisions` | Samples on the wrong side of their slicer's threshold, over the three eyes. |
| `lane.sampling_phase0_ui` to `lane.sampling_phase3_ui` | Mean position of each data phase's sampling instants in the UI after the delayed symbol start. |
| `lane.best_delay_height_mv`, `lane.best_delay_width_ui` | The same eyes from `eye_meas`, each at the sampling delay where it opens most. These bound what the slicers see from above. |
| `lane.energy_pj_per_bit` | Energy drawn from `vdd` while the compared symbols pass the slicer inputs, divided by the bits compared. Every block of the lane is on `vdd`, the ring and clock buffers included. The host's `iref` is not. |
| `lane.power_mw` | Mean power drawn from `vdd` in the same window. |
| `lane.crossing_phase_first_ui`, `lane.crossing_phase_last_ui` | Phase of the first and last counted (2,2) crossing of the compared window after the rising edge of `clk1`, in UI, from −0.5 to 0.5. |
| `lane.crossing_drift_ui` | Last minus first crossing phase of the compared window, from −0.5 to 0.5 UI. |
| `lane.dout_setup_ps`, `lane.dout_hold_ps` | Smallest time from a `dout` change to the next `clk_word` edge, and from a `clk_word` edge to the next `dout` change. |
| `lane.ring_period_ps` | Ring period measured in the first pass. |
| `lane.model_sub_eye_height_mv` | The model's smallest sub-eye for the same pattern, gain code and sampling instants, from `baize_model eye` on the samples that `slicer_eye` wrote. |
| `lane.model_height_error_pct` | \|model − transistors\| / \|transistors\| × 100, from `lane.model_sub_eye_height_mv` and `lane.sub_eye_height_mv`. |
| `lane.model_height_bias_pct` | (model − transistors) / \|transistors\| × 100, the signed form of `lane.model_height_error_pct`. It is positive when the model is optimistic. |
| `lane.model_lock_time_us` | The later lock time of the model bench's two trainings (+300 and −300 ppm, noiseless, 10⁵ words after `locked` rises) on the lane bench's own characterisation, by the rule of `model.lock_time_us`. A training that never locks counts as the end of its window. |
| `lane.model_train_time_us` | Lock time of the model run that found the codes (0 ppm, 2000 words after `locked` rises). |
| `lane.char_cpu_s` | CPU seconds of the bench's own characterisation, simulator runs and wave reading included. |
| `lane.code_band`, `code_fine`, `code_peak`, `code_gain`, `code_mon`, `trim_max_abs` | Codes that the logic found on the model at the corner with the data at the ring's own rate (0 ppm), and the largest trim magnitude of the 20 slicers. The lane runs on these codes. |
| `lane.cpu_s_per_bit` | CPU seconds of the second pass divided by the bits compared. |
| `lane.cpu_s_pass1` | CPU seconds of the first pass. |
| `lane.lock_instant_ps`, `lane.lock_resolution_ps` | Instant after the edge clocks' mid-rail rise at which the first pass's edge votes balance, and half the span of instants that misclassify fewest votes. |
| `lane.edge_vote_balance` | (early − late) / (early + late) of the edge votes over the compared window of the second pass, from the edge bits of the captured words, counted as the phase detector counts them. It is positive when the edge slicers sample early. |
| `lane.data_phase0_ps`, `lane.model_data_phase0_ps`, `lane.lock_phase_error_ps` | Sampling instant of data phase 0 after the start of the source edge of the symbol it decides, in the lane and in the model's training run, and their difference. |
| `lane.clock_phase_model_error_ps` | Largest difference over `clk1` to `clk7` between the first pass's clock phase errors and the parameter file's. |
| `lane.phase_spacing_error_ps` | Largest distance of `clk1` to `clk7` from their place `clk0` + k/8 of a period, averaged over the first pass's whole `clk0` periods after 1.5 ns. |
| `lane.duty_error_ps` | Largest mean high time minus half a period over the eight clocks, over the same periods. |

### Model bench

`benches/model.py` characterises the blocks at the corner, trains the logic on the model without noise or jitter at +300 and −300 ppm for 10⁵ words after `locked` rises, and runs the jitter tolerance estimate. Each figure is the worse of the two training runs.

| Figure | Definition |
|---|---|
| `model.lock_time_us` | The later of the last rise of `locked` and the first word of the error-free run of words that lasts to the end of the run, with `locked` high and `fail` low to the end. A run without such a stretch fails the bench. |
| `model.sub_eye_height_mv`, `model.threshold_margin_mv` | Smallest sub-eye of the noiseless waveform at the data slicers' own sampling instants after lock, and the smallest distance of those samples from their slicer's threshold (with its offset and trim) on the side of the symbol sent. |
| `model.fll_residual_ppm` | Ring frequency against 32 times the reference after the frequency loop exits, without the proportional step, the residual of larger magnitude. |
| `model.phase_pp_ui`, `model.phase_pp_settled_ui` | Peak-to-peak sampling phase of data phase 0 against the centre of its symbol over every word after `locked` rises, and the same after the first 1000 words. |
| `model.word_clock_min_mhz`, `model.word_clock_max_mhz` | Slowest and fastest `clk_word` seen from the divider release until `locked` rises, over both runs. |
| `model.errors_after_lock`, `model.bits_after_lock` | Errors in the logic's `word` output against PRBS7 after `locked` rises, and the bits compared. |
| `model.jtol_20mhz_uipp` | Largest sinusoidal jitter at 20 MHz on data at +300 ppm that gives no wrong decision and no wrong word in 2 × 10⁵ bits a trial. It is an estimate and proves no error rate. |
| `model.rj_ps_rms`, `model.noise_mv_rms` | Edge jitter and slicer noise that the estimate assumed. |
| `model.h1_pct` | First post-cursor as a signed percentage of the cursor at the loop's own instants after lock, the larger magnitude of the two runs. |
| `model.best_delay_height_mv` | Smallest sub-eye at the best fixed delay of the same pulse, noiseless, over the same pattern, the smaller of the two runs. |
| `model.monitor_fraction` | Fraction of all symbols above the monitor threshold in LOCKED, the one farther from one eighth. |
| `model.data_phase0_ps` | Sampling instant of data phase 0 after the start of the source edge of the symbol it decides, the mean of the two runs. |
| `model.char_cpu_s` | CPU seconds of the bench's own characterisation, simulator runs and wave reading included. |
| `model.cal_residual_mv`, `lane.cal_residual_mv` | Largest excursion of the (2,2) tap pair from its idle level in calibration mode with the far end sending 32 PRBS7 symbols, at gain code 31, from the characterisation's calibration deck. |

### Logic bench

`benches/logic.py` runs the closed-loop cases of `baize_model logic-bench` on the tt parameter set `tests/cases/model_params_tt.txt` and the Icarus reset test (`make logic-reset`). The cases are listed in `doc/model.md`.

| Figure | Definition |
|---|---|
| `logic.cases` | Closed-loop cases run. |
| `logic.failures` | Cases that did not end as expected. |
| `logic.calfail_cases` | Calibration-failure cases that ended in FAIL with the offset-saturated status (5), as they must. |
| `logic.reset_unknown_outputs` | Output bits that were X or Z at any time after reset was asserted in the reset test. |

### Bias bench

| Figure | Definition |
|---|---|
| `bias.ctle_error_pct`, `bias.vga_error_pct`, `bias.tap_error_pct`, `bias.dco_error_pct` | Error of each `bias_gen` output against 20 µA/rscale, in percent, with the output loaded by the block it biases. |
| `bias.worst_error_pct` | Largest magnitude of the four errors. |

The bench fails when an output does not follow a 10% step of the reference current.

### Ring bench

| Figure | Definition |
|---|---|
| `ring.coverage_low_ghz`, `ring.coverage_high_ghz` | Ends of the contiguous frequency range, across bands at their lowest and highest fine codes, that holds 4.0 GHz. |
| `ring.fine_step_max_ppm`, `ring.fine_step_min_ppm` | Largest and smallest fine step, measured in the band that holds 4 GHz at its operating code and at the 511 to 512 and 4095 to 4096 carries, at the bottom of band 0 and at the top of band 15. |
| `ring.carry_phase_step_ps`, `ring.carry_phase_kick_ps` | Lasting phase step and largest edge shift of `clk0` after the 511 to 512 and the 4095 to 4096 carries, against a held run, the larger of the two in magnitude. |

### Ring drift bench

`python3 benches/ring_drift.py --corner C` searches the band as the logic does, at fine 3200 from band 0 upward, with the die at the corner. It keeps that band and runs the ring at fine 0 and 8191 with the die moved to every point of −40, 0, 25 and 125 °C by 0.665, 0.70 and 0.735 V, with the corner's process and its R and C kept. It also searches the band with the die at the slowest point of that grid (−40 °C, 0.665 V) and moves it to the fastest (125 °C, 0.735 V), and the other way round, because the ring's frequency rises with temperature and with supply.

| Figure | Definition |
|---|---|
| `ring_drift.band` | Band that the search keeps with the die at the corner. |
| `ring_drift.moves`, `ring_drift.misses` | Moves run, and moves after which 4.0 GHz ±300 ppm lies outside the kept band's range from fine 0 to 8191. The row `drift_reach` holds `misses` at 0. |
| `ring_drift.margin_min_pct` | Smallest margin over the moves, in percent of the frequency, by which the band's range holds 4.0 GHz ±300 ppm, negative for a miss, with the training point and the move that gave it (`worst_trained_temp_c`, `worst_trained_vdd_v`, `worst_temp_c`, `worst_vdd_v`). |
| `ring_drift.placed_margin_min_pct` | The same smallest margin with the kept band scaled to the worst place that the search allows: its frequency at the search code set to 4.0 GHz for the fine 8191 end, and to 4.0 GHz times the largest ratio of adjacent bands at the search code for the fine 0 end. The row `drift_reach_placed` holds it at 0 or more. |

## How the lane runs

The lane bench first characterises every block at the corner with `benches/characterise.py`. It then trains the logic on the model at that corner, with the data at the ring's own rate (0 ppm), and runs the transistor lane on the codes that the logic found: band, fine, peak, gain, mon and all 20 trims. `prop_up`, `prop_dn`, `prop_big` and `cal_mode` are held low.

The lane deck runs twice. Both passes hold the source at 0 V differential through the operating point and until the pattern starts, because a first symbol stored on the coupling capacitors would take about 100 ns to decay. The ring is started by `dco_en` at 50 ps. Both passes use trapezoidal integration with steps of at most 2 ps at tt, 1.5 ps at ff_cold and 3 ps at the other corners, and write their waveforms on a 1 ps grid. A pass that stalls runs again from the same start at 2 ps and then at 1.5 ps, and the second pass takes the step at which the first ran. At ff_cold 3 ps stalls and 2 ps stalled on the reference pin in two runs (design notes, Lane stalled on the reference pin at ff_cold), and at tt the 3 ps step moved the lane's lock point by about one resolution of the vote balance (design notes, Time of a clean-clone CI run, second round).

The first pass starts from an operating point solved in steps. The lane deck is solved at 125 °C from zero, then at 25 °C by Newton from that point, and the first pass takes the 25 °C point as its nodeset at the corner's own temperature. At −40 °C some stack and tail nodes hold their level on leakage alone, and Newton from zero does not settle them. Where Newton from the warm point fails, both passes run with a 1 GΩ shunt on every node, and the bench log says which start was used.

The first pass finds the ring period and the lock point of the lane's own edge slicers. It sends alternating +3 and −3 from 0.4 ns and then 20 symbols in pairs, each a PRBS7 level followed by its negative, at a UI 3.5% longer than a quarter of the model's ring period, and runs to 4.28 ns. The crossings of the alternating part therefore sweep more than a UI past the edge clocks. The bench reads every slicer's latch 0.75 ring periods after its clock, counts the edge votes as the logic's phase detector counts them (symmetric transitions only), and takes the instant after the edge clock at which early and late votes balance, with its resolution. The pairs give about 12 symmetric crossings between random neighbours, whose median delay from the source places the pattern. The period is the mean over whole groups of eight rising edges of `clk0` after 1.5 ns, because the divider loads on `clk0` repeat every `clk_word` period. The first pass also gives the clock phase errors of the lane, which the bench compares with the parameter file.

The second pass starts from the first pass's operating point. It sends 8 lead-in symbols, the 127 compared symbols and more, at four times the measured ring frequency, shifted so that the median crossing of the pairs sits at the balance instant of the edge votes (`lane.lock_placement_ps` after the mean edge clock). Both passes drop `div_rst` at a fixed 0.8 ns through 100 Ω with a 20 ps edge, and the two flip-flops in `clk_div` release the dividers on a later `clk0` edge. The bench counts the edge votes of the compared window from the edge bits of the captured words (`lane.edge_vote_balance`). After the second pass the bench runs `baize_model eye` on the sampling instants that `slicer_eye` wrote, which gives the model's sub-eye for `lane.model_height_error_pct` and `lane.model_height_bias_pct`. Before the first pass the bench also trains the logic on the model at +300 and −300 ppm, as the model bench does, for `lane.model_lock_time_us`.
