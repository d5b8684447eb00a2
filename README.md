# Baize

Baize is a PAM4 receiver slice at 16 GBd (32 Gb/s), from the pad to a 64-bit word at 500 MHz, on ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. A linear CTLE and VGA drive a tap ladder that sets the three PAM4 thresholds by resistor ratio against a bank of 20 StrongARM slicers at quarter rate, clocked by eight phases of a 4 GHz ring DCO. Transistor retimers and two 1:2 stages bring the decisions to 1 GHz, and the training logic in SystemVerilog captures them on both edges of the 500 MHz word clock. The logic searches the ring band, locks the ring to a 125 MHz reference through a time stamp, trims every slicer, acquires the data phase, and sets the gain and the CTLE peaking on the monitor slicers at the sampling instant that its own phase loop holds. Every analog block is a hand-written SPICE subcircuit on the kit's transistors with ideal resistors and capacitors. A bit-by-bit C++ link model runs the Verilated logic against the blocks as they are characterised at each corner, and the whole transistor lane is then simulated in ngspice through a model of the package channel on the codes that the logic found, placed where its own edge slicers balance their early and late votes. The ring's 13-bit fine range holds the data rate while the die warms, cools or sees its supply move anywhere in the specified range after training, so the lane trains once. The reference phase sampler is not built yet, and the model stands in for it.

```
 far-end source      package channel        Baize
 PRBS7 PAM4 ─ 50 Ω ─ pad ─ RLGC ladder ─ pad ─ term ─ AC coupling ─ CTLE ─ VGA ─ tap ladder ─┬─ 12 data slicers ─┐
 400 mVppd   per side 150 fF  6 dB at 8 GHz 150 fF 2 × 50 Ω                                 ├─ 4 monitor slicers├─ retimers ─ 1:2 ─ 1:2 ─ dout[79:0] ─ logic ─ word[63:0]
                                                                                             └─ 4 edge slicers ──┘  (4 GHz)  (2 GHz) (1 GHz)    at 1 GHz           at 500 MHz
 125 MHz reference ─ time stamp (model only) ─────────────────────────────────────────────────────────────────────────────────► logic
                                         ring DCO (8 phases, 4 GHz) ─ clock buffers ─ clk0..clk7 ─ dividers ─ clk_1g, clk_word ◄── band, fine, prop from the logic
```

## Results

Lane figures come from the schematic (ideal R and C, 0.15 fF of wire load on every net) and model figures from the link model on parameters that the same bench characterised from the schematic at that corner. The datasheet names the run behind each figure and gives the rest. A short run proves no low error rate: the lane compares 270 bits.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors in the transistor lane, on the codes trained on the model | 0 in 270 | 0 in 270 | 0 in 270 | 0 in 270 | 0 in at least 254 |
| The same with every wire load doubled | (a) | 0 in 270 | 0 in 270 | (a) | printed |
| Codes trained on the model: band, fine, peaking, gain | 6, 2952, 3, 11 | 10, 3007, 3, 19 | 9, 2921, 3, 12 | 2, 2910, 3, 8 | |
| Smallest sub-eye height at the sampling instants (lane) | 72.7 mV | 70.2 mV | 66.6 mV | 71.3 mV | at least 25 mV at ss |
| Smallest sub-eye width about the sampling instants (lane) | 0.587 UI | 0.522 UI | 0.589 UI | 0.565 UI | at least 0.3 UI at ss |
| Model sub-eye height against the lane, signed | −0.08% | +5.08% | −3.68% | +3.72% | within 20% |
| The same with every wire load doubled | (a) | +4.97% | −2.53% | (a) | printed |
| Lane's data phase against the model loop's | −2.55 ps | −1.36 ps | −1.35 ps | −3.34 ps | within ±3 ps (plan) |
| Energy per bit (lane) | 0.182 pJ | 0.151 pJ | 0.183 pJ | 0.228 pJ | at most 1.0 pJ at tt |
| Lock time at ±300 ppm (model, noiseless) | 4.18 µs | 4.52 µs | 4.26 µs | 3.79 µs | at most 10 µs |
| First post-cursor at the loop's instants, of the cursor (model) | −4.4% | −2.4% | −6.0% | +0.9% | within 5% (plan) |
| Ring coverage (ring bench) | 1.92 to 7.73 GHz | 1.70 to 5.55 GHz | 1.60 to 6.32 GHz | 2.30 to 10.52 GHz | 3.6 to 4.4 GHz |
| Moves of the die's temperature and supply after training that leave 4 GHz out of reach (`ring_drift`) | 0 of 14 | 0 of 14 | 0 of 13 | 0 of 14 | 0 |
| Smallest margin of those moves with the kept band placed at its worst (`ring_drift`) | 8.12% | 13.55% | 12.38% | 4.51% | at least 0 |
| Trimmed slicer offset, largest of 30 seeds (offset bench) | 7.38 mV | 8.86 mV | 7.01 mV | 6.87 mV | at most 10 mV |
| Jitter tolerance at 20 MHz (model estimate, 0.5 ps rms RJ) | 0.406 UIpp | 0.194 UIpp | 0.344 UIpp | 0.356 UIpp | 0.2 UIpp (stretch) |
| Characterisation CPU of one bench (lane and model benches) | 245 to 248 s | 214 to 219 s | 256 to 266 s | 294 to 314 s | 250 s (CI budget) |
| Logic bench around the model | 0 failures in 46 cases | | | | 0 failures |

(a) Sign-off runs the doubled-wire lane at the slow corners only, and `make wire2-lanes` was not run on the 13-bit ring.

Every other figure above comes from the sign-off run of a clean-clone `.ci/run` on commit d062b92, which ended SIGNOFF OPEN with all three planted faults caught. It took 34 min 54 s and 11,148 CPU s on this eight-core machine (spec group 1501 s, faults 505 s), with one lane of `make crossed-lanes` running beside it for its first 10 minutes. Every bench characterises the blocks in its own run folder and reads nothing that another bench or an earlier run wrote. The characterisation takes the clock phases and the deserialiser latency from two smaller decks, and the model takes each tap pair's gain at the slicers' instants, with the kickback of the 20 slicers, and its own share of the previous symbol, so that its sub-eye lies on both sides of the lane's. The logic adapts the CTLE peaking at the sampling instant that its own phase loop holds, its gain calibration is bounded from every start, and the lane is placed where its own edge slicers balance their early and late votes. Offset calibration isolates the slicers from the data in calibration mode and trims each slicer with 7 bits, and the offset bench runs 30 mismatch seeds of the whole chain at every corner. The phase sampler and the OpenROAD flow of the logic are not built yet. `signoff/pending` lists every open row with its reason.

## Quick start

On a fresh machine, from the top of the repository:

```
make deps     # Debian packages (GoogleTest, FFTW) and matplotlib for the plots
make test     # builds everything, runs the unit tests and checks, then signoff run and signoff/pending
make lane     # characterisation, training on the model and the transistor lane at the typical corner
```

`make lane CORNER=ss_hot` runs another corner (`tt`, `ss_hot`, `ss_cold`, `ff_cold`), and `make -j2 wire2-lanes` runs the lane with every wire load doubled at tt and ff_cold, the two corners where sign-off does not. `python3 benches/model.py --corner tt` runs the characterisation and the model alone, and `python3 benches/logic.py` the closed-loop logic bench and the reset test. `make -j4 clock-deck-check` compares the characterisation's split clock decks with the whole lane clock deck at the four corners. `make lane-shifts` reruns tt with the pattern moved by ±0.1 UI and with the complementary seed. `make benches CORNER=tt` runs every block deck under `benches/`. `make model-params-tt` regenerates the committed tt parameter set of the logic bench, and `make model-jtol-sweep` sweeps the jitter tolerance of the model. `python3 benches/ring_drift.py --corner tt` keeps the band that training finds and moves the die over the whole temperature and supply range, and `make -j4 ring-steps` measures the ring's fine, proportional and carry steps at the four corners, which sign-off leaves out. `make -j8 crossed-corners` runs the block decks and the ring, drift and bias benches at the crossings of process, temperature, supply and R and C that the specification's ranges allow, and `make -j4 crossed-lanes` the whole lane at the four crossings, both outside CI. `make plots` redraws the committed plots, and `make training-plot` the training trace alone.

## Tools

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT` with its BSIM-CMG OSDI model, Verilator, Icarus Verilog, Yosys, g++, make, python3, GoogleTest and FFTW, and the sign-off command `signoff`. `.ci/run` installs the Debian packages and checks that the rest is on the PATH. `signoff run signoff/baize.toml` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. What is not met yet, with its reason, is listed in `signoff/pending`, and `make test` prints that list after the run.

## Documents

- `doc/datasheet.md`: ports, blocks, the logic's registers and training sequence, what the model assumes, results and the definition of every figure.
- `doc/logic.md`: timing at the logic's pins and the rules of each training engine.
- `doc/model.md`: the link model's equations, commands and tests.
- `doc/measurements.md`: the measurement tools of the lane bench.
- `doc/design_review.rst`: the reviews of the plan and of the first lane, with the run that covers each fault.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
