# Baize datasheet

Baize is a PAM4 receiver slice for a host die that talks to an optical-engine chiplet across an organic package. It receives 16 GBd (32 Gb/s) from the bump and delivers 80 bits at 1 GHz to the logic, which forms a 64-bit word at 500 MHz. It is designed on ASAP7 low-threshold FinFETs (`nmos_lvt`, `pmos_lvt`) for 0.7 V ±5% from −40 to 125 °C. It is a pre-layout design on predictive models: every figure here comes from the schematic, with ideal resistors and capacitors that carry a ±15% spread and 0.15 fF of estimated wire load on every local net.

The front end is a linear chain that sets the three PAM4 thresholds against a 2-bit flash quantiser, after the receivers of García López, *High-Performance Transceiver Front-Ends in SiGe Technologies for 400 Gb/s Optical Links*, sections 5.3.1 and 5.3.2, and the quarter-rate slicer bank with an eye-monitor slicer of Yu, *Integrated Circuit Design for Silicon Photonics Interconnects*, section 3.2.2.

## Signal path

The line is terminated by 2 × 50 Ω to a centre tap held by 3 pF, so the line keeps the source's common mode. Series capacitors of 1 pF per side, returned through 20 kΩ to the CTLE's own bias `vcm`, couple the signal in. The CTLE is one source-degenerated pair with resistor loads and a 3-bit switched degeneration capacitor. The VGA has three resistor-loaded stages, with a 5-bit gain code on the first and a common-mode loop on the last, which holds its output near 0.81 vdd.

The VGA drives the tap ladder. On each side a string of 520 Ω resistors carries a 96 µA tap current, so tap k sits k·Δ below the VGA output with Δ near 50 mV. A slicer on tap k of the positive side and tap m of the negative side decides v_d > (k − m)·Δ. The data slicers take the pairs (3,1), (2,2) and (1,3) for thresholds of +2Δ, 0 and −2Δ, and the edge slicers take (2,2). The monitor pair has its own tap on the positive side, whose current is steered by a 5-bit code, so its threshold is 2Δ + code·Δ/16 (3Δ at code 16). In calibration mode (`cal_mode` asserted) the CTLE inputs are shorted behind the coupling capacitors, and transmission gates in the ladder move the hi, lo and monitor pairs onto (2,2).

Each of the 20 StrongARM slicers is followed by an SR latch and has a signed 6-bit offset trim. The trim pair beside the input pair is driven by two R-2R ladders, one on the code and one on its complement.

The host's `iref` must be a bandgap voltage over a resistor of the tap type, so that it scales as 1/rscale and Δ = I·R holds over the resistor corners. Every bench feeds 20 µA/rscale.

## Clocking

A four-stage pseudo-differential ring runs from a PMOS header current into a shared rail. Its 4-bit band code sets exact current ratios in switched mirror segments, and the 10-bit fine DAC and the two-level proportional step add to the base current ahead of the band mirrors, so that every band has the same fine span. While `dco_en` is low the first stage is cut off and ph0 is held low, so the ring starts from the enable edge. Eight level-restoring buffers give `clk0` to `clk7`, where `clk`k rises k/8 of a period after `clk0`.

Data phase p (0 to 3) uses `clk`(2p) for its lo, mid, hi and monitor slicers, and edge slicer p uses `clk`(2p+1), between data phases p and p+1. Symbol n is sampled by data phase n mod 4.

## Deserialiser

Static master-slave flops move the 20 slicer outputs onto `clk0` in three ranks. The first 1:2 stage runs at 2 GHz and the second at 1 GHz, built as two 20-bit halves. `clk_2g` comes from the falling edge of `clk0`, `clk_1g` toggles on the falling edge of `clk_2g`, and `clk_word` on the rising edge of `clk_1g`. `dout` changes on the falling edge of `clk_1g`, so each edge of `clk_word` sits about 500 ps from every `dout` change, and the logic captures `dout` on both edges of `clk_word`. Bit 5s + j of `dout` belongs to symbol s (0 to 15, in time order) and slicer j (0 lo, 1 mid, 2 hi, 3 monitor, 4 the edge after symbol s). The reset `rst` clears the dividers, and the data flops are flushed by data within two cycles.

## Ports

| Port | Dir | Description |
|---|---|---|
| `rxp`, `rxn` | in | line inputs, bump side of the pad |
| `iref` | in | 20 µA reference current from the host bias block, bandgap over a tap-type resistor |
| `dco_en` | in | ring enable from the logic, started by its rising edge |
| `rst` | in | divider reset, active high, released just after a `clk0` rising edge |
| `band[3:0]`, `fine[9:0]` | in | ring band and fine codes |
| `prop_up`, `prop_dn`, `prop_big` | in | proportional step of the phase loop, about 950 ppm with `prop_big` and 210 to 240 ppm without |
| `peak[2:0]`, `gain[4:0]`, `mon[4:0]` | in | CTLE peaking, VGA gain and monitor threshold codes |
| `trim_<slicer>[5:0]` | in | signed offset trim of each of the 20 slicers, two's complement |
| `cal_mode` | in | calibration mode: input short and every slicer on the (2,2) pair |
| `dout[79:0]` | out | 16 symbols of 5 slicer bits at 1 GHz, launched on the falling edge of `clk_1g` |
| `clk_1g`, `clk_word` | out | 1 GHz and 500 MHz clocks to the logic |
| `vdd`, `vss` | supply | 0.7 V ±5% |

The logic, the reference phase sampler and the C++ model are not built yet. Their ports (`ref_clk`, `reg_*`, `word[63:0]`, `locked`, `fail`, `status[3:0]`, `ref_phase`) are listed in the plan and are not part of this netlist.

## Parts not built yet

The logic, the reference phase sampler and the C++ model are planned and not built. These rules from the reviews bind them (`doc/design_review.rst`).

- The training sequence is RESET, BAND, FLL, OFFSET_CAL, CDR_ACQ, GAIN_CAL, OFFSET_CAL, a 100 ns wait, CDR_ACQ again with its own 0.25 µs time-out and an early exit on lock detect, then LOCKED (D1, V1).
- `lock_time_us` is the later of `locked` and the start of the last error-free run of words, from a noiseless model run, with `locked` high and `fail` low to the end. The error rate is reported apart, as an estimate (D1, V2).
- The reference phase sampler latches the divider state on a reference pulse retimed onto the ring, takes a second copy on ring phase 4, and reads only Gray-coded or pulse-referenced counts, so that an edge near a carry decodes to the right position (D2, V3).
- `dco_en` and the divider reset are driven from the reference domain, the release is retimed onto the ring clock, and every logic flip-flop has an asynchronous reset (V6).

## Register defaults

| Register | Default | Reason |
|---|---|---|
| `peak` | 5 | best sub-eyes through the package channel at tt in a scan of peak and gain |
| `gain` | 8 | puts the outer level near 3Δ, so every threshold sits inside its eye |
| `mon` | 16 | monitor threshold 3Δ |
| `trim` | 0 | untrimmed |

## Blocks

| Cell | File | Devices | Figures at tt (schematic) |
|---|---|---|---|
| `rx_pad`, `rx_term`, `ac_couple` | `circuits/rx_pad.sp`, `rx_term.sp`, `ac_couple.sp` | 0 | 150 fF a pin, 2 × 50 Ω with 3 pF, 1 pF into 20 kΩ |
| `bias_gen` | `circuits/bias_gen.sp` | 7 | four 20 µA outputs |
| `ctle` | `circuits/ctle.sp` | 17 | DC gain −5.2 dB, peaking 9.7 dB at 8 GHz at code 7 |
| `vga` | `circuits/vga.sp` | 36 | −5.0 to +18.6 dB, 12.1 GHz at code 31, compression 2.4 to 2.9% (codes 6 to 20) |
| `tap_ladder` | `circuits/tap_ladder.sp` | 57 | Δ 49.8 mV, −1.8 dB at 12 GHz on the mid pair |
| `slicer` | `circuits/slicer.sp` | 33 | 40 ps at 5 mV, aperture 4.2 ps, trim LSB 2.5 mV, range +78/−81 mV |
| `ring_dco` | `circuits/ring_dco.sp` | 101 | 2.34 to 5.77 GHz over 16 bands, fine step at most 120 ppm |
| `clk_buf` | `circuits/clk_buf.sp` | 72 | rail to rail, spacing error 0.33 ps with its bench loads |
| `retimer` | `circuits/retimer.sp` | 816 | setup at least 76 ps and hold at least 74 ps over three ranks |
| `des12_4g`, `des12_2g` | `circuits/des12_4g.sp`, `des12_2g.sp` | 482, 2 × 800 | bit order checked on 320 bits at every corner |
| `clk_div` | `circuits/clk_div.sp` | 80 | 500, 1000 and 2000 ps periods, 50% duty |

The block figures come from the decks under `benches/`, run with `benches/run_deck.sh benches/DECK.sp CORNER`.

## Results

The figures below come from the schematic, in the `lane` and `ring` benches of the sign-off run made for this release, at register defaults and with band and fine codes from `benches/ring_search.py`.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `lane.errors` | 0 | 20 | not run | not run |
| `lane.bits` | 286 | 286 | not run | not run |
| `lane.sub_eye_height_mv` | 63.55 | 37.45 | not run | not run |
| `lane.sub_eye_width_ui` | 0.596 | 0.517 | not run | not run |
| `lane.energy_pj_per_bit` | 0.175 | 0.145 | not run | not run |
| lane power (mW) | 5.66 | 4.68 | not run | not run |
| `lane.crossing_phase_first_ui`, `_last_ui` | 0.030, −0.035 | 0.057, −0.061 | not run | not run |
| `lane.dout_setup_ps`, `dout_hold_ps` | 491.2, 486.9 | 491.9, 487.9 | not run | not run |
| ring band and fine code | 8, 788 | 12, 974 | | |
| ring period in the lane (ps) | 247.13 | 248.19 | | |
| `ring.coverage_low_ghz` | 2.341 | 2.020 | 1.997 | 2.840 |
| `ring.coverage_high_ghz` | 5.773 | 4.497 | 5.074 | 7.445 |
| `ring.fine_step_max_ppm` | 115.3 | 108.9 | 115.2 | 130.3 |
| Δ from `benches/ladder_taps.sp` (mV) | 49.8 | 49.8 | 49.0 | not run |

With every wire load doubled the ring covers 2.26 to 5.58 GHz at tt, 1.95 to 4.35 GHz at ss_hot (under the 4.4 GHz of the stretch row), 1.93 to 4.91 GHz at ss_cold and 2.74 to 7.20 GHz at ff_cold. The lane with doubled wire loads did not converge at ff_cold, and its other figures are in the sign-off report of the run. The largest fine step at ff_cold, 130.3 ppm, is just over the 130 ppm of the plan.

The lane at ss_cold and ff_cold finds no operating point (`doc/design_notes.md`), and at ss_hot the outer thresholds sit off the outer levels because the gain is held at its default. Those rows stay open in `signoff/pending`.

### Recorded runs at tt

`make lane-shifts` reruns the lane at tt with the pattern moved by +0.1 UI and by −0.1 UI from the edge clocks, and with the complementary seed (0x2A against 0x55).

| Run | `lane.errors` | `lane.bits` | sub-eye height | sub-eye width | first and last crossing phase |
|---|---|---|---|---|---|
| pattern +0.1 UI | 0 | 286 | 61.95 mV | 0.594 UI | 0.131, 0.052 UI |
| pattern −0.1 UI | 0 | 286 | 63.24 mV | 0.599 UI | −0.069, −0.132 UI |
| seed 0x2A | 0 | 294 | 62.87 mV | 0.595 UI | −0.031, −0.100 UI |

These runs were made from the schematic in the same release, each as one lane run at tt. The crossing phase drifts by 0.06 to 0.08 UI from the first to the last compared symbol in every run (0.065 UI in the sign-off run at tt), more than the 0.05 UI that the review asked for, because the pattern rate comes from a ring period averaged over eight cycles of the first pass. That drift is open in `signoff/pending`.

## Figures

The lane bench prints these figures. The measurement tools behind them are described in `doc/measurements.md`.

| Figure | Definition |
|---|---|
| `lane.errors` | Bit errors between the decoded `dout` and the sent PRBS7 after the best alignment, thermometer violations included. |
| `lane.bits` | Bits compared, at least 254 (127 symbols). |
| `lane.sub_eye_height_mv` | Smallest of the three sub-eye heights at the slicer inputs. Each eye is taken on its own tap pair (hi, mid, lo) as the lowest sample of the symbols above it minus the highest sample of the symbols below it, at the sampling delay where that opening is largest, over the 127 compared symbols. |
| `lane.sub_eye_width_ui` | Smallest of the three widths, each the span of sampling delay around the best delay over which that eye is open. |
| `lane.energy_pj_per_bit` | Energy drawn from `vdd` over the window of the compared symbols at the slicer inputs, divided by the bits compared. Every block of the lane is on `vdd`, the ring and clock buffers included. The host's `iref` is not. |
| `lane.crossing_phase_first_ui`, `lane.crossing_phase_last_ui` | Phase of the first and last counted (2,2) crossing of the compared window after the rising edge of `clk1`, in UI, from −0.5 to 0.5. |
| `lane.dout_setup_ps`, `lane.dout_hold_ps` | Smallest time from a `dout` change to the next `clk_word` edge, and from a `clk_word` edge to the next `dout` change. |
| `lane.cpu_s_per_bit` | CPU seconds of the second pass divided by the bits compared. |
| `ring.coverage_low_ghz`, `ring.coverage_high_ghz` | Ends of the contiguous frequency range, across bands at their lowest and highest fine codes, that holds 4.0 GHz. |
| `ring.fine_step_max_ppm` | Largest fine step, measured at the operating code, the 511 to 512 carry and both ends of the band that holds 4 GHz, and at the ends of bands 0 and 15. |

## How the lane runs

The lane deck runs twice. Both passes hold the source at 0 V differential through the operating point and until the pattern starts, because a first symbol stored on the coupling capacitors would take about 100 ns to decay. The ring is started by `dco_en` at 50 ps. The first pass sends 24 symbols at four times the frequency that the ring search found and measures the ring period at `clk0` and the delay from the source to the (2,2) crossings. The second pass sends 8 lead-in symbols, the 127 compared symbols and more, at four times the measured ring frequency, shifted so that the crossings sit on the rising edges of `clk1`, as a phase loop would place them. It releases `rst` 20 ps after a `clk0` rising edge. The band and fine codes come from `benches/ring_search.py`, a search on the ring cells at the corner that stands in for the logic's band search until the logic and model exist.
