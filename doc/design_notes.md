# Design notes

Each design failure met while building the lane is kept here with its symptom, its cause and the fix. Figures
name the run that made them and come from the schematic unless they say otherwise.

## Simulation cost of the lane

Symptom: a first estimate of the lane transient, with 0.5 ps steps, came to about 35 CPU minutes for each
pass. Cause: every BSIM-CMG device costs about 17 µs for each time point (a chain of 301 inverters, 1 ns at
0.5 ps steps, took 18.6 CPU s), and ngspice caps its internal step at the `.tran` print step. Fix: the lane
prints at 1 ps, which took the same chain to 11.5 CPU s, and every block was given a device budget.
