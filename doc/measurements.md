# Measurements

The lane figures are computed after ngspice by six small tools in `build/bin`, built with `make tools` from `src/meas`. Each tool reads the waveform that the deck wrote with `wrdata` and prints its results as lines `name = number`. A tool that cannot measure what it was asked for (a missing file or column, an unreadable or non-finite value, a window that the waveform does not cover, too few crossings or bits) prints the reason on stderr and exits with a non-zero status, so you never get a figure from a partial input. Every tool describes its options with `--help`.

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

The sent bits come from a file (`--bits`, as `prbs_source` writes it) or from a PRBS7 seed (`--seed`, with `--sent-bits`, default 254). The generator is the x^7 + x^6 + 1 Fibonacci LFSR whose output is the MSB of its state, so the first seven bits are the seed, MSB first, exactly as in `prbs_source`. Every bit offset between the received and the sent stream is tried, including offsets where a word boundary falls inside the pattern. Of the offsets that compare at least `--min-bits` bits (default 254), the one with the fewest errors is kept, and among equals the one that compares more bits. The tool fails when no offset compares enough bits.

| Figure | Definition |
|---|---|
| `errors` | Bit errors over the compared bits. A symbol with a code error counts at least one error. |
| `bits` | Bits compared. |
| `code_errors` | Compared symbols with a thermometer violation. |
| `offset_bits` | Index of the received bit that lines up with sent bit 0. It is negative when the capture starts inside the pattern. |
| `first_symbol`, `last_symbol` | First and last received symbol compared, counted from the first word. |
| `words` | Words read. |

With `--skip-symbols K` you exclude the first K received symbols from the comparison, for example words captured before the lane has settled.

## Tests

`make unit` runs `build/bin/test_meas`. It builds PAM4, clock, bus and supply waveforms whose figures have closed-form answers, writes them in the `wrdata` format, and checks both the library and the tool binaries against those answers, including the failures on a missing file, a missing column and a garbled row. It also reads `tests/fixtures/wrdata_rc.txt`, a file written by ngspice, to confirm the format.
