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
