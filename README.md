# Baize

Baize is a PAM4 receiver slice at 16 GBd (32 Gb/s), from the pad to an 80-bit word at 1 GHz, on ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. A linear CTLE and VGA drive a tap ladder that sets the three PAM4 thresholds by resistor ratio against a bank of 20 StrongARM slicers at quarter rate, clocked by eight phases of a 4 GHz ring DCO. Transistor retimers and two 1:2 stages bring the decisions to 1 GHz. The logic that trains the lane, the reference phase sampler and the C++ link model are not built yet. Every block is a hand-written SPICE subcircuit on the kit's transistors with ideal resistors and capacitors, and the whole lane is simulated in ngspice through a model of the package channel.

```
 far-end source      package channel        Baize
 PRBS7 PAM4 ─ 50 Ω ─ pad ─ RLGC ladder ─ pad ─ term ─ AC coupling ─ CTLE ─ VGA ─ tap ladder ─┬─ 12 data slicers ─┐
 400 mVppd   per side 150 fF  6 dB at 8 GHz 150 fF 2 × 50 Ω                                 ├─ 4 monitor slicers├─ retimers ─ 1:2 ─ 1:2 ─ dout[79:0] at 1 GHz
                                                                                             └─ 4 edge slicers ──┘  (4 GHz)  (2 GHz) (1 GHz)
                                         ring DCO (8 phases, 4 GHz) ─ clock buffers ─ clk0..clk7 ─ dividers ─ clk_1g, clk_word
```

## Results

All figures come from the schematic (ideal R and C, 0.15 fF of wire load on every net), in the run of `signoff run signoff/baize.toml` made for this release (`lane` and `ring` benches). A short run proves no low error rate: the lane compares 286 bits at each corner where it runs.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Bit errors (`lane.errors`) | 0 | 20 | not run | not run | 0 |
| Bits compared (`lane.bits`) | 286 | 286 | not run | not run | at least 254 |
| Smallest sub-eye height (`lane.sub_eye_height_mv`) | 63.6 mV | 37.5 mV | not run | not run | at least 25 mV at ss |
| Smallest sub-eye width (`lane.sub_eye_width_ui`) | 0.596 UI | 0.517 UI | not run | not run | at least 0.3 UI at ss |
| Energy per bit (`lane.energy_pj_per_bit`) | 0.175 pJ | 0.145 pJ | not run | not run | at most 1.0 pJ at tt |
| Lane CPU time (`lane.cpu_s_per_bit`) | 7.0 s a bit | 5.8 s a bit | | | |
| Ring coverage (`ring.coverage_low_ghz` to `coverage_high_ghz`) | 2.34 to 5.77 GHz | 2.02 to 4.50 GHz | 2.00 to 5.07 GHz | 2.84 to 7.45 GHz | 3.6 to 4.4 GHz |

The lane does not run at ss_cold and ff_cold, because the whole lane finds no operating point there, and it gives errors at ss_hot, where it is held at the register defaults with no gain loop. Both are open in `signoff/pending`. The CPU time was taken with eleven lanes sharing eight cores.

## Quick start

On a fresh machine, from the top of the repository:

```
make lane     # the transistor lane at the typical corner, printing its figures
make test     # builds everything, runs the unit tests and checks, then signoff run and signoff/pending
```

`make lane CORNER=ss_hot` runs another corner (`tt`, `ss_hot`, `ss_cold`, `ff_cold`). `make lane-shifts` reruns tt with the pattern moved by ±0.1 UI and with the complementary seed. `make benches CORNER=tt` runs every block deck under `benches/`. `make plots` redraws the committed plots (it needs matplotlib, which `make deps` installs).

## Tools

The project needs ngspice 45, the ASAP7 kit under `$PDK_ROOT` with its BSIM-CMG OSDI model, g++, make, python3 and the sign-off command `signoff`. `signoff run signoff/baize.toml` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. What is not met yet, with its reason, is listed in `signoff/pending`, and `make test` prints that list after the run.

## Documents

- `doc/datasheet.md`: ports, blocks, register defaults, results and the definition of every figure.
- `doc/measurements.md`: the measurement tools of the lane bench.
- `doc/design_review.rst`: the review of the plan and of its changes, with the run that covers each fault.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
