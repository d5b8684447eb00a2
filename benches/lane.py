#!/usr/bin/env python3
# Transistor lane bench

import argparse
import bisect
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"
MODEL_WORDS_AFTER_LOCK = 2000
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import corner_env  # noqa: E402
import model as model_bench  # noqa: E402

LANE_CELLS = [
    "rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga",
    "tap_ladder", "slicer",
    "ring_dco", "clk_buf",
    "clk_div", "retimer", "des12_4g", "des12_2g",
]

# slicer order of the trim pins
SLICERS = [f"d{p}_{kind}" for p in range(4) for kind in ("lo", "mid", "hi", "mon")] + [f"e{p}" for p in range(4)]
TRIM_BITS = 7
FINE_BITS = 13

# register defaults
DEFAULTS = {"peak": 5, "gain": 8, "mon": 16, "trim": [0] * len(SLICERS)}

# timeline
NOMINAL_UI = 62.5e-12
T_EN = 50e-12
T_RST = 0.8e-9
T_START = 1.0e-9
LEAD_SYMBOLS = 8
COMPARE_SYMBOLS = 127
FLUSH_NS = 2.0
PASS1_SYMBOLS = 20
SEED = 0x55
MIN_BITS = 254

# Lock point from the edge slicers. Pass 1 sends alternating +3 and -3 from 0.4 ns, so every boundary is a
# symmetric transition, and then pairs of a PRBS7 level and its negative for the path delay, which end 0.2 ns
# before the stop so that their crossings are in the wave. The UI is 3.5% longer than four times the model's ring frequency (the logic trains the
# model's ring to 4 GHz), so the crossings sweep past the edge clocks by about 2.3 ps a symbol and cover a
# UI within the 36 alternating symbols while the lane's ring runs within 0.8% of the model's.
LOCK_OFFSET = 0.035
T_SWEEP = 0.4e-9
PASS1_EXTRA_S = 0.2e-9
PASS1_TAIL_S = 0.2e-9
PASS1_MIN_CROSSINGS = 8
PAIR_SKIP = 10
LOCK_WINDOW_UI = 0.25
LOCK_MIN_VOTES = 4
LOCK_MAX_MISSES = 0.1
LOCK_MAX_RESOLUTION_PS = 2.0
LOCK_READ_PERIODS = 0.75
# a quarter of the boundaries vote, so the 127-symbol window holds about 30 votes
PASS2_MIN_VOTES = 16

# Ring period fit over the settled part of the first pass. The divider loads on clk0 repeat every
# clk_word period, so the fit spans whole groups of 8 ring cycles.
SETTLE_S = 1.5e-9
FIT_GROUP = 8
FIT_GROUPS = 1

# Solver settings. Trapezoidal steps of up to 2 ps give the clock edges and taps of gear at 1 ps within
# 0.2 ps and 1 mV in about 60% of the time, and gear at 2 ps or more slows the ring numerically. Waveforms
# are written on a 1 ps grid by interpolation. The step cap sets nearly every step, so the truncation
# tolerances change nothing. The looser Newton tolerances save about 5% of the iterations and move the clock
# edges by 0.01 ps and the slicer inputs by 0.04 mV. They also let Newton settle the second pass's operating
# point at ss_cold, which failed at reltol 1e-3. Note that at tt they settle two retimer flops of the
# operating point the other way, which the first clock edges overwrite. Reltol 5e-3 moved the ring's fine
# bias by 2 mV at ff_cold.
# Trapezoidal steps of up to 3 ps cost 26% less than 2 ps (tt, 1186 against 1593 CPU s for the whole bench on the
# same codes and machine, outside sign-off) and moved the sub-eye by -0.6 mV and -0.007 UI and the clock phases by
# at most 0.09 ps. The lane's lock point moved by -0.15 ps on the gain-10 codes and by -1.5 ps on the gain-9 codes
# at tt, about one resolution of the vote balance. A pass that stalls at 3 ps runs again at 2 ps.
TRAN_STEP = 1e-12
TRAN_MAX_STEP = 3e-12
# Step limits that a stalled pass takes in turn, each from the same start. A pass that stalls at the last fails.
FALLBACK_STEPS = (2e-12, 1.5e-12)
FALLBACK_MAX_STEP = FALLBACK_STEPS[0]
# Corners whose lane takes a finer step from the start. At ff_cold the first pass stalled at 3 ps 0.11 ns in
# (Newton on ib_dco), as the ring and clock decks of the characterisation do, and in two clean-clone runs it
# stalled at 2 ps 1.095 ns in ("trouble with node iref", with and without the pin's pad capacitance); the same
# deck ran to its end at 1.5 ps, with gear integration and with reltol 1e-3 (design notes, Lane stalled on the
# reference pin at ff_cold), so ff_cold starts at 1.5 ps. The tt lanes end minutes before the ff_cold lane at
# 2 ps as well, so tt keeps that step; the slow corners take 3 ps, which leaves the machine freer meanwhile.
FIRST_STEP = {"ff_cold": 1.5e-12, "tt": 2e-12}
TIMESTEP_FAILED = re.compile(r"timestep too small", re.IGNORECASE)
SOLVER_OPTIONS = "method=trap reltol=3e-3 abstol=1e-10 vntol=1e-5"


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = BIN / name
    if not path.is_file():
        fail(f"{path} is missing; run make tools first")
    return str(path)


def run_tool(args, what):
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
    return parse_figures(result.stdout, what)


def parse_figures(text, what):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            value = float(match.group(2))
            if value != value:
                fail(f"{what} printed {match.group(1)} = nan")
            figures[match.group(1)] = value
    return figures


def need(figures, name, what):
    if name not in figures:
        fail(f"{what} printed no {name}")
    return figures[name]


def signed(phase):
    return phase - 1.0 if phase > 0.5 else phase


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def trim_bits(code):
    if not -(1 << (TRIM_BITS - 1)) <= code < (1 << (TRIM_BITS - 1)):
        raise ValueError(f"trim code {code} is outside the signed {TRIM_BITS}-bit range")
    return bits_of(code & ((1 << TRIM_BITS) - 1), TRIM_BITS)


def check_codes(codes):
    for name, width in (("band", 4), ("fine", FINE_BITS), ("peak", 3), ("gain", 5), ("mon", 5)):
        if name not in codes:
            fail(f"no {name} code")
        if not 0 <= codes[name] < (1 << width):
            fail(f"{name} code {codes[name]} does not fit {width} bits")
    trims = codes.get("trim")
    if not isinstance(trims, (list, tuple)) or len(trims) != len(SLICERS):
        fail(f"trim must hold {len(SLICERS)} signed codes")
    for code in trims:
        try:
            trim_bits(code)
        except ValueError as error:
            fail(str(error))


# Solver settings for the operating point, tried in this order. Gmin stepping fails at tt after some minutes
# before source stepping succeeds, so it is skipped first. The first Newton pass from zero can return nan at
# the cold corners, and the node shunt that cures it there stops tt.
OP_OPTIONS = ("gminsteps=0", "", "rshunt=1e9", "rshunt=1e9 noopiter")
OP_FAILED = re.compile(r"solution failed|operating point could not|op failed", re.IGNORECASE)

# Temperatures of the warm start, hottest first. From zero the whole lane converges at 125 C with the TT, SS
# and FF models, but with the SS and FF models at 25 C and -40 C it fails or needs gmin stepping for many minutes.
# Each cooler step starts from the one before as a nodeset, and pass 1 starts from the last, so the point it
# finds is still a solution of the corner's own deck.
WARM_TEMPS = (125.0, 25.0)
# Source stepping from zero at 125 C, then the same with the node shunt. Which of them converges depends on
# the corner and on the trained codes (at tt the plain one failed on fine code 772 and worked on 773), and
# every failure went on to the transient fallback and failed there too, so a setting that is not the last is
# stopped at that fallback.
WARM_FIRST = ("gminsteps=0", "rshunt=1e9 gminsteps=0")
WARM_STOP = 2 * TRAN_STEP

# Newton alone from a warm point, with the transient operating point switched off as well, so a miss costs
# seconds rather than the ten minutes of source stepping and optran.
NEWTON_ONLY = "optran 1 0 0 0 1n 0"

# At -40 C some stack nodes of the dividers and the StrongARM tails float at DC on leakage alone, and on some
# codes Newton wanders there within tolerance without converging. The node shunt (under 1 nA) gives them a
# path, and the same shunt then stays on through both passes.
SHUNT = "rshunt=1e9"


def simulate(workdir, stem, env, codes, source, stop, t_rst, outputs, starts=(), max_step=TRAN_MAX_STEP):
    """Runs the deck from each start in turn, then from zero on OP_OPTIONS; returns CPU s, log, options and the
    step limit that ran.

    A transient that stalls runs again from the same start at the next finer limit of FALLBACK_STEPS."""
    cpu = 0.0
    attempts = list(starts)
    attempts += [(options, None, f"'{options or 'default'}' settings", False) for options in OP_OPTIONS]
    for attempt in attempts:
        options, guess, name, newton_only = attempt
        deck = write_deck(workdir, stem, env, codes, source, stop, t_rst, outputs, options, guess,
                          newton_only=newton_only, max_step=max_step)
        status, spent, text = run_ngspice_once(deck, workdir)
        cpu += spent
        if status == 0 or not OP_FAILED.search(text):
            break
        say(f"{stem}: operating point failed from {name}, trying the next")
    finer = [limit for limit in FALLBACK_STEPS if limit < max_step * (1 - 1e-9)]
    if TIMESTEP_FAILED.search(text) and not OP_FAILED.search(text) and finer:
        say(f"{stem}: the transient stalled at a {max_step * 1e12:g} ps step limit after {cpu:.1f} CPU s, "
            f"running it again at {finer[0] * 1e12:g} ps")
        more, text, options, ran = simulate(workdir, stem, env, codes, source, stop, t_rst, outputs, [attempt],
                                            finer[0])
        return cpu + more, text, options, ran
    check_run(deck, workdir, status, text, outputs, stop)
    say(f"{stem}: operating point from {name}, {cpu:.1f} CPU s with the transient at a {max_step * 1e12:g} ps "
        "step limit")
    return cpu, text, options, max_step


def analysis_temperature(text):
    """Temperature that ngspice reports for its analysis, or None."""
    found = re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", text)
    return float(found[-1]) if found else None


def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        fail(f"{Path(header).name} gives no .temp")
    return float(found[-1])


def warm_temperatures(corner_temp):
    return [temp for temp in WARM_TEMPS if temp > corner_temp + 0.5]


def warm_start(workdir, env, codes, source, t_rst, corner_temp):
    """Node voltages for pass 1, solved at falling temperatures down to the corner's; None if a step fails."""
    temps = warm_temperatures(corner_temp)
    guess = None
    cpu = 0.0
    for temp in temps:
        stem = f"warm_{temp:g}c"
        settings = ("",) if guess else WARM_FIRST
        for index, options in enumerate(settings):
            deck = write_deck(workdir, stem, env, codes, source, WARM_STOP, t_rst, {}, options, guess, temp,
                              newton_only=guess is not None)
            last = index == len(settings) - 1
            status, spent, text = run_ngspice_once(deck, workdir, stop_at_fallback=not last)
            cpu += spent
            found = operating_point(text)
            if status == 0 and not OP_FAILED.search(text) and found and all(v == v for v in found.values()):
                break
            if not last:
                say(f"warm start: no operating point at {temp:g} C from '{options}' after {spent:.1f} CPU s, "
                    "trying the next")

        # check that the override took
        ran_at = analysis_temperature(text)
        if status == 0 and ran_at is None:
            fail(f"{deck.name} ran with no analysis temperature in its log")
        if ran_at is not None and abs(ran_at - temp) > 1e-6:
            fail(f"{deck.name} ran at {ran_at:g} C instead of {temp:g} C")

        point = operating_point(text)
        if status != 0 or OP_FAILED.search(text) or not point or any(v != v for v in point.values()):
            say(f"warm start: no operating point at {temp:g} C after {cpu:.1f} CPU s")
            return None, cpu, None
        say(f"warm start: operating point at {temp:g} C, {cpu:.1f} CPU s so far")
        guess = point
    name = f"the operating point at {temps[-1]:g} C" if temps else None
    return guess, cpu, name


def operating_point(text):
    """Node voltages of the initial transient solution that ngspice prints in batch mode."""
    voltages = {}
    lines = iter(text.splitlines())
    for line in lines:
        if line.strip() == "Initial Transient Solution":
            break
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or fields[0] in ("Node", "----"):
            if voltages:
                break
            continue
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            voltages[fields[0]] = value
    return voltages


def last_time(path):
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        lines = handle.read().decode(errors="replace").strip().splitlines()
    try:
        return float(lines[-1].split()[0])
    except (IndexError, ValueError):
        fail(f"{path.name} ends in a line that is not a sample")


def run_ngspice_once(deck, workdir, stop_at_fallback=False):
    """Runs a deck and returns its status, CPU s and log.

    With stop_at_fallback the run is ended where ngspice gives up its stepping and falls back to a
    transient from zero, which in the lane has only ever failed, after minutes."""
    log = workdir / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=subprocess.PIPE,
                                   text=True, errors="replace")
        errors = []
        for line in process.stderr:
            errors.append(line)
            if stop_at_fallback and characterise.OP_FALLBACK.search(line):
                process.kill()
                errors.append("lane: stopped at the transient fallback, the operating point could not be found\n")
                break
        process.stderr.close()
        status = process.wait()
    with open(log, "a") as out:
        out.write("".join(errors))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, cpu, log.read_text(errors="replace")


def check_run(deck, workdir, status, text, outputs, stop):
    log = workdir / (deck.stem + ".log")
    if status != 0:
        fail(f"ngspice exited {status} on {deck.name}; see {log}")
    for pattern in (r"(?im)^\s*error\b", r"(?i)simulation interrupted", r"(?i)timestep too small",
                    r"(?i)aborted", r"(?i)transient solution failed"):
        if re.search(pattern, text):
            fail(f"ngspice reported '{re.search(pattern, text).group(0).strip()}' on {deck.name}; see {log}")

    # every waveform file must reach the stop time
    for name in outputs:
        path = workdir / name
        if not path.is_file():
            fail(f"ngspice wrote no {name}; see {log}")
        if last_time(path) < stop * 0.999:
            fail(f"{name} stops at {last_time(path) * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns; see {log}")


def write_source(workdir, stem, ui, start, shift, symbols, seed):
    pwl = workdir / f"{stem}_source.sp"
    bits = workdir / f"{stem}_bits.txt"
    levels = workdir / f"{stem}_levels.txt"
    repeat = -(-symbols // 127)
    run_tool([tool("prbs_source"), "--seed", str(seed), "--symbols", "127", "--repeat", str(repeat),
              "--rate", f"{1e-9 / ui:.9f}", "--start", f"{start:.6e}", "--shift", f"{shift:.6f}",
              "--out", str(pwl), "--bits", str(bits), "--levels", str(levels)], "prbs_source")
    for path in (pwl, bits, levels):
        if not path.is_file():
            fail(f"prbs_source wrote no {path.name}")
    return pwl, bits, levels


def control_sources(codes, vdd, t_rst):
    lines = []

    # register codes as static levels
    for name, width in (("band", 4), ("fine", FINE_BITS), ("peak", 3), ("gain", 5), ("mon", 5)):
        for k, bit in enumerate(bits_of(codes[name], width)):
            lines.append(f"V{name}{k} {name}{k} 0 {vdd if bit else 0}")
    for name in ("prop_up", "prop_dn", "prop_big", "cal_mode", "trim_zero"):
        lines.append(f"V{name} {name} 0 0")
    lines.append(f"Vtrim_one trim_one 0 {vdd}")

    # enable and reset with real edges
    lines.append(f"Ven en_src 0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 20e-12:.4e} {vdd})")
    lines.append("Ren en_src dco_en 100")
    lines.append(f"Vrst rst_src 0 PWL(0 {vdd} {t_rst:.4e} {vdd} {t_rst + 20e-12:.4e} 0)")
    lines.append("Rrst rst_src div_rst 100")
    return lines


def write_deck(workdir, stem, env, codes, source, stop, t_rst, outputs, op_options="", nodesets=None,
               temperature=None, newton_only=False, max_step=TRAN_MAX_STEP):
    deck = workdir / f"{stem}.sp"
    vdd = env.vdd
    guess = []
    if nodesets:
        start = workdir / f"{stem}_nodeset.sp"
        start.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodesets.items()))
        guess = [f".include {start}"]
    # the last .temp wins, so an override follows the corner header
    override = [f".temp {temperature:g}"] if temperature is not None else []
    lines = [
        f"Baize transistor lane, {stem}",
        f".include {env.header}",
        *override,
        f".include {env.netlist}",
        f".include {ROOT / 'circuits' / 'lane.sp'}",
        f".include {ROOT / 'build' / 'channel' / 'channel_trace.sp'}",
        f".include {source}",
        "",
        "* supplies",
        f"Vdd vdd 0 {vdd}",
        f"Vbench vbench 0 {vdd}",
        "* host reference: a bandgap voltage over a resistor of the tap type, with the pin's pad capacitance",
        "Iref vbench iref {20u/rscale}",
        "Cpin_iref iref 0 150f",
        "",
        "* far-end source, pads and channel",
        "Rsrcp srcp txp 50",
        "Rsrcn srcn txn 50",
        "Ctxp txp 0 150f",
        "Ctxn txn 0 150f",
        "Xchannel txp txn rxp rxn channel_trace",
        "",
        "* logic-side controls",
        *control_sources(codes, vdd, t_rst),
        "",
        "* lane",
        "Xlane " + " ".join(lane_ports(codes)) + " lane",
        "",
        "* capture load on dout",
        *[f"Cdout{k} dout{k} 0 0.5f" for k in range(80)],
        "",
        f".options {SOLVER_OPTIONS}",
        f".options {op_options}" if op_options else "* default operating point settings",
        *guess,
        f".tran {TRAN_STEP:.4e} {stop:.4e} 0 {max_step:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *([NEWTON_ONLY] if newton_only else []),
        "run",
    ]
    for name, vectors in outputs.items():
        lines.append("linearize " + " ".join(vectors))
        lines.append(f"wrdata {name} " + " ".join(vectors))
        lines.append("setplot tran1")
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    return deck


def lane_ports(codes):
    ports = ["vdd", "0", "rxp", "rxn", "iref", "dco_en", "div_rst"]
    ports += [f"band{k}" for k in range(4)] + [f"fine{k}" for k in range(FINE_BITS)]
    ports += ["prop_up", "prop_dn", "prop_big"]
    ports += [f"peak{k}" for k in range(3)] + [f"gain{k}" for k in range(5)] + [f"mon{k}" for k in range(5)]
    for code in codes["trim"]:
        ports += ["trim_one" if bit else "trim_zero" for bit in trim_bits(code)]
    ports += ["cal_mode"]
    ports += [f"dout{k}" for k in range(80)]
    ports += ["clk_1g", "clk_word"]
    return ports


def rising_crossings(wave, column, level, after=0.0, falling=False):
    """Linearly interpolated rising (or falling) crossings of a level in a wrdata file."""
    times = []
    with open(wave) as handle:
        names = handle.readline().split()
        if column not in names:
            fail(f"{Path(wave).name} holds no {column}")
        index = names.index(column)
        previous = None
        for line in handle:
            fields = line.split()
            try:
                time, value = float(fields[0]), float(fields[index])
            except (IndexError, ValueError):
                fail(f"{Path(wave).name} holds a line that is not a sample: {line.strip()[:60]}")
            crossed = previous[1] > level >= value if falling and previous else \
                previous and previous[1] < level <= value
            if previous and time > after and crossed:
                times.append(previous[0] + (level - previous[1]) * (time - previous[0]) / (value - previous[1]))
            previous = (time, value)
    return times


def fit_period(times, group=1):
    """Mean period of edge times over whole groups of cycles, and the rms deviation from that grid.

    Each estimate spans a whole number of groups, so a period wobble that repeats every group cancels, which a
    least-squares slope over a few groups does not do. The estimates from every starting edge are averaged.
    """
    span = (len(times) - 1) // group * group
    if span < 2:
        raise ValueError(f"{len(times)} edges are too few for a period over groups of {group}")
    estimates = [(times[k + span] - times[k]) / span for k in range(len(times) - span)]
    period = sum(estimates) / len(estimates)
    if not period > 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("edge times do not increase")
    mean_index = (len(times) - 1) / 2
    mean_time = sum(times) / len(times)
    residual = [t - (mean_time + (k - mean_index) * period) for k, t in enumerate(times)]
    return period, (sum(r * r for r in residual) / len(times)) ** 0.5


def ring_period(wave, vdd, settle):
    edges = rising_crossings(wave, "v(xlane.clk0)", vdd / 2, settle)
    if len(edges) < FIT_GROUPS * FIT_GROUP + 1:
        fail(f"clk0 has {len(edges)} rising edges after {settle * 1e9:.2f} ns, fewer than "
             f"{FIT_GROUPS * FIT_GROUP + 1}")

    # a skipped or doubled edge would show as a period far from the median
    steps = sorted(b - a for a, b in zip(edges, edges[1:]))
    median = steps[len(steps) // 2]
    if steps[0] < 0.8 * median or steps[-1] > 1.2 * median:
        fail(f"clk0 periods run from {steps[0] * 1e12:.2f} to {steps[-1] * 1e12:.2f} ps after the ring settles")
    period, residual = fit_period(edges, FIT_GROUP)
    return period, residual, (len(edges) - 1) // FIT_GROUP * FIT_GROUP


def tap_vectors():
    return [f"v(xlane.{name})" for name in
            ("hip", "hin", "midp", "midn", "lop", "lon")]


def clock_vectors():
    return [f"v(xlane.clk{k})" for k in range(8)]


def decision_vectors():
    data = [f"v(xlane.q_d{p}_{kind})" for p in range(4) for kind in ("lo", "mid", "hi")]
    return data + [f"v(xlane.q_e{p})" for p in range(4)]


def read_columns(wave, columns):
    """Time and the named columns of a wrdata file, refusing a garbled row, nan or time going back."""
    with open(wave) as handle:
        names = handle.readline().split()
        for column in columns:
            if column not in names:
                fail(f"{Path(wave).name} holds no {column}")
        index = [names.index(column) for column in columns]
        times = []
        values = [[] for _ in columns]
        for line in handle:
            fields = line.split()
            try:
                time = float(fields[0])
                row = [float(fields[k]) for k in index]
            except (IndexError, ValueError):
                fail(f"{Path(wave).name} holds a line that is not a sample: {line.strip()[:60]}")
            if time != time or any(value != value for value in row):
                fail(f"{Path(wave).name} holds nan at {fields[0]}")
            if times and time <= times[-1]:
                fail(f"{Path(wave).name}: time does not increase at {fields[0]}")
            times.append(time)
            for column, value in zip(values, row):
                column.append(value)
    if len(times) < 2:
        fail(f"{Path(wave).name} holds fewer than two samples")
    return times, dict(zip(columns, values))


def crossings_of(times, values, level, rising=True, falling=False, after=-1.0):
    found = []
    for k in range(1, len(times)):
        low, high = values[k - 1], values[k]
        if times[k] <= after:
            continue
        if (rising and low < level <= high) or (falling and low >= level > high):
            found.append(times[k - 1] + (level - low) * (times[k] - times[k - 1]) / (high - low))
    return found


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:.4e} s lies outside the waveform")
    k = bisect.bisect_left(times, time)
    if times[k] == time:
        return values[k]
    share = (time - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def slicer_decisions(times, columns, vdd, period, after):
    """Data codes (lo, mid, hi) and edge bits in time order, each latch read where the retimer takes it."""
    events = []
    for p in range(4):
        for kind, clock in (("data", 2 * p), ("edge", 2 * p + 1)):
            for edge in crossings_of(times, columns[f"v(xlane.clk{clock})"], vdd / 2, after=after):
                read = edge + LOCK_READ_PERIODS * period
                if read > times[-1]:
                    break
                if kind == "data":
                    names = [f"v(xlane.q_d{p}_{level})" for level in ("lo", "mid", "hi")]
                    decision = tuple(int(value_at(times, columns[name], read) > vdd / 2) for name in names)
                else:
                    decision = int(value_at(times, columns[f"v(xlane.q_e{p})"], read) > vdd / 2)
                events.append((edge, kind, p, decision))
    events.sort()
    return events


def outer(code):
    return code in ((0, 0, 0), (1, 1, 1))


def inner(code):
    return code in ((1, 0, 0), (1, 1, 0))


def phase_vote(previous, edge, current):
    """Vote of rtl/phase_detector.sv on codes (lo, mid, hi) and the edge bit between them, or None."""
    for code in (previous, current):
        if len(code) != 3 or any(bit not in (0, 1) for bit in code):
            raise ValueError(f"code {code} is not three bits")
    if edge not in (0, 1):
        raise ValueError(f"edge bit {edge} is not a bit")
    symmetric = previous[1] != current[1] and (
        (outer(previous) and outer(current)) or (inner(previous) and inner(current)))
    if not symmetric:
        return None
    return "late" if edge == current[1] else "early"


def lock_votes(events, times, difference):
    """Votes of the edge slicers, each with its crossing time minus its edge clock's mid-rail rise."""
    votes = []
    mismatched = 0
    for previous, edge, current in zip(events, events[1:], events[2:]):
        if edge[1] != "edge":
            continue

        # every edge slicer sits between its data phase and the next
        if previous[1] != "data" or current[1] != "data" or previous[2] != edge[2] or current[2] != (edge[2] + 1) % 4:
            raise ValueError(f"slicer order broken at {edge[0] * 1e9:.4f} ns: {previous[1:3]} {edge[1:3]} "
                             f"{current[1:3]}")
        vote = phase_vote(previous[3], edge[3], current[3])
        if vote is None:
            continue

        # crossing between the two data samples nearest the edge clock
        k0 = bisect.bisect_left(times, previous[0])
        k1 = bisect.bisect_right(times, current[0])
        inside = crossings_of(times[k0:k1], difference[k0:k1], 0.0, rising=True, falling=True)
        if not inside:
            mismatched += 1
            continue
        crossing = min(inside, key=lambda t: abs(t - edge[0]))
        votes.append((crossing - edge[0], vote == "late", edge[2]))
    return votes, mismatched


def balance_point(votes, window, center=0.0):
    """Edge sampling instant after the clock at which early and late votes balance.

    A vote is late when the slicer samples after the crossing, that is when the crossing comes less than the
    instant after the clock. The instant is the middle of the span that misclassifies fewest votes, and the
    resolution is half that span. Returns instant, resolution, early, late and misclassified votes.
    """
    near = sorted((offset, late) for offset, late, _ in votes if abs(offset - center) < window)
    late_count = sum(1 for _, late in near if late)
    early_count = len(near) - late_count
    if late_count < LOCK_MIN_VOTES or early_count < LOCK_MIN_VOTES:
        raise ValueError(f"{early_count} early and {late_count} late votes near the edge clocks, fewer than "
                         f"{LOCK_MIN_VOTES} of each")

    # misclassified votes in each gap, gap g lying just above vote g - 1
    misses = [late_count]
    for _, late in near:
        misses.append(misses[-1] - 1 if late else misses[-1] + 1)
    fewest = min(misses)
    gaps = [g for g, count in enumerate(misses) if count == fewest]
    if gaps[0] == 0 or gaps[-1] == len(near):
        raise ValueError("the votes do not turn from late to early across the edge clocks; "
                         "they are one-sided or swapped")
    if fewest > LOCK_MAX_MISSES * len(near):
        raise ValueError(f"{fewest} of {len(near)} votes disagree with the best balance point")
    low = near[gaps[0] - 1][0]
    high = near[gaps[-1]][0]
    return (low + high) / 2, (high - low) / 2, early_count, late_count, fewest


def lock_point(wave, vdd, period, after, ui, center=0.0):
    """Balance point of the edge slicers' votes in pass 1, in seconds after their clocks' mid-rail rise.

    Only crossings within a quarter UI of the expected instant (the characterised aperture offset) count, which
    keeps out the votes taken where the data slicers sample near a crossing.
    """
    names = clock_vectors() + decision_vectors() + ["v(xlane.midp)", "v(xlane.midn)"]
    times, columns = read_columns(wave, names)
    difference = [p - n for p, n in zip(columns["v(xlane.midp)"], columns["v(xlane.midn)"])]
    events = slicer_decisions(times, columns, vdd, period, after)
    try:
        votes, mismatched = lock_votes(events, times, difference)
        instant, resolution, early, late, misses = balance_point(votes, LOCK_WINDOW_UI * ui, center)
    except ValueError as error:
        fail(f"lock point: {error}")
    if resolution > LOCK_MAX_RESOLUTION_PS * 1e-12:
        fail(f"lock point found only to {resolution * 1e12:.2f} ps")
    return {"instant": instant, "resolution": resolution, "early": early, "late": late, "misses": misses,
            "votes": len(votes), "mismatched": mismatched}


def word_votes(words, first, last):
    """Early and late votes of the phase detector over received symbols first to last of the captured words."""
    codes, edges = [], []
    for number, word in enumerate(words):
        if len(word) != 80 or set(word) - {"0", "1"}:
            raise ValueError(f"word {number} is not 80 bits")
        for slot in range(16):
            bits = [int(c) for c in word[5 * slot:5 * slot + 5]]
            codes.append(tuple(bits[:3]))
            edges.append(bits[4])
    if not 0 <= first < last < len(codes):
        raise ValueError(f"symbols {first} to {last} lie outside the {len(codes)} received")
    early = late = 0
    for s in range(first + 1, last + 1):
        vote = phase_vote(codes[s - 1], edges[s - 1], codes[s])
        early += vote == "early"
        late += vote == "late"
    return early, late


def vote_balance(early, late, least=1):
    if early < 0 or late < 0 or early + late < max(least, 1):
        raise ValueError(f"{early} early and {late} late votes, fewer than {max(least, 1)}")
    return (early - late) / (early + late)


def edge_offsets(errors):
    """Mean offset of the edge clocks from the quarter grid on clk1, from the clock phase errors."""
    return sum(errors[2 * p + 1] - errors[1] for p in range(4)) / 4


def parameter_list(path, key, count):
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == key:
            if len(fields) != count + 1:
                fail(f"{Path(path).name}: {key} holds {len(fields) - 1} values, not {count}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                fail(f"{Path(path).name}: {key} holds a value that is not a number")
            if any(value != value for value in values):
                fail(f"{Path(path).name}: {key} holds nan")
            return values
    fail(f"{Path(path).name} holds no {key}")


def largest_magnitude(values):
    """Largest absolute value of a non-empty list."""
    if not values:
        raise ValueError("no value to compare")
    return max(abs(value) for value in values)


def duty_errors(rises, falls, after):
    """High time minus half the period of each clock, averaged over its whole periods after a time.

    rises and falls hold one list of edge times a clock."""
    errors = []
    for index, (up, down) in enumerate(zip(rises, falls)):
        up = [t for t in up if t >= after]
        total, count = 0.0, 0
        for start, end in zip(up, up[1:]):
            inside = [t for t in down if start < t < end]
            if len(inside) != 1:
                raise ValueError(f"clock {index} has {len(inside)} falling edges in a period")
            total += inside[0] - start - (end - start) / 2
            count += 1
        if count == 0:
            raise ValueError(f"clock {index} has no whole period after {after * 1e12:.0f} ps")
        errors.append(total / count)
    if len(errors) != len(rises) or len(rises) != len(falls) or not errors:
        raise ValueError("every clock needs its rising and falling edges")
    return errors


def worst_phase_difference(lane_errors, model_errors):
    """Largest absolute difference over clk1 to clk7, in the unit given."""
    if len(lane_errors) != 8 or len(model_errors) != 8:
        raise ValueError("eight clock phases are needed")
    return max(abs(lane_errors[k] - model_errors[k]) for k in range(1, 8))


def sweep_levels(alternating, prbs_levels, count):
    """Alternating outer levels, then pairs of a PRBS7 level and its negative.

    Every pair is a symmetric transition between random neighbours, so the pairs give the path delay of the
    symmetric transitions of a random pattern from many more crossings than PRBS7 symbols would.
    """
    pairs = [level * sign for level in prbs_levels for sign in (1, -1)][:count]
    if len(pairs) < count:
        raise ValueError(f"{len(prbs_levels)} PRBS7 levels make fewer than {count} symbols")
    return [3 if k % 2 == 0 else -3 for k in range(alternating)] + pairs


def median_delay(wave, levels, start, ui, first, count, delay):
    """Median delay from the source boundary to the crossing over the symmetric transitions of a window.

    Each boundary takes the zero crossing of the mid pair nearest its expected time with the mean delay.
    """
    times, columns = read_columns(wave, ["v(xlane.midp)", "v(xlane.midn)"])
    difference = [p - n for p, n in zip(columns["v(xlane.midp)"], columns["v(xlane.midn)"])]
    delays = []
    for k in range(first, first + count - 1):
        if levels[k] != -levels[k + 1]:
            continue
        boundary = start + (k + 1) * ui
        expected = boundary + delay
        k0 = bisect.bisect_left(times, expected - ui / 2)
        k1 = bisect.bisect_right(times, expected + ui / 2)
        found = crossings_of(times[k0:k1], difference[k0:k1], 0.0, rising=True, falling=True)
        if not found:
            raise ValueError(f"no crossing within half a UI of {expected * 1e9:.4f} ns")
        delays.append(min(found, key=lambda t: abs(t - expected)) - boundary)
    if len(delays) < PASS1_MIN_CROSSINGS:
        raise ValueError(f"{len(delays)} symmetric crossings, fewer than {PASS1_MIN_CROSSINGS}")
    delays.sort()
    middle = len(delays) // 2
    return delays[middle] if len(delays) % 2 else (delays[middle - 1] + delays[middle]) / 2, len(delays)


def write_sweep_source(workdir, stem, ui, start, levels):
    """Pass-1 source on the given levels, with the edges and levels of prbs_source."""
    common, outer_volts, ramp = 0.35, 0.4, 25e-12
    positive = [(0.0, common)]
    negative = [(0.0, common)]
    previous = 0.0
    rows = ["# symbol level start_s centre_s"]
    for k, level in enumerate(levels):
        now = outer_volts * level / 3
        t = start + k * ui
        positive += [(t, common + previous / 2), (t + ramp, common + now / 2)]
        negative += [(t, common - previous / 2), (t + ramp, common - now / 2)]
        previous = now
        rows.append(f"{k} {level} {t:.12g} {t + ramp / 2 + ui / 2:.12g}")

    pwl = workdir / f"{stem}_source.sp"
    text = [f"* pass-1 source, {len(levels)} symbols, UI {ui:.6e} s"]
    for name, node, points in (("Vsrcp", "srcp", positive), ("Vsrcn", "srcn", negative)):
        corners = [f"{t:.12g} {v:.6g}" for t, v in points]
        lines = ["+ " + " ".join(corners[k:k + 4]) for k in range(0, len(corners), 4)]
        text += [f"{name} {node} 0 PWL(", *lines[:-1], lines[-1] + ")"]
    pwl.write_text("\n".join(text) + "\n")
    level_file = workdir / f"{stem}_levels.txt"
    level_file.write_text("\n".join(rows) + "\n")
    return pwl, level_file


def parameter(path, key):
    """One value of the model parameter file."""
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == key:
            if len(fields) != 2:
                fail(f"{path.name}: {key} holds {len(fields) - 1} values, not one")
            try:
                return float(fields[1])
            except ValueError:
                fail(f"{path.name}: {key} = {fields[1]} is not a number")
    fail(f"{path.name} holds no {key}")


def trained_codes(params, workdir):
    """Codes that the logic finds on the model at the corner, with the data at the ring's own rate."""
    say("training the logic on the model at the corner")
    trace = workdir / "model_train.csv"
    found = run_tool([tool("baize_model"), "train", "--params", str(params), "--ppm", "0",
                      "--words-after-lock", str(MODEL_WORDS_AFTER_LOCK), "--trace", str(trace)],
                     "baize_model train")
    if need(found, "locked", "baize_model train") != 1 or need(found, "fail", "baize_model train") != 0:
        fail(f"the logic did not lock on the model (fail {found.get('fail')}, status {found.get('status')})")
    codes = {name: int(need(found, name, "baize_model train")) for name in ("band", "fine", "peak", "gain", "mon")}
    codes["trim"] = [int(need(found, f"trim{k}", "baize_model train")) for k in range(len(SLICERS))]
    return codes, found


def later_lock_time(runs):
    """Later lock time over {ppm: (exit status, figures)} of the offset trainings, in us.

    A training that never locks counts as the end of its window, a bound it cannot beat."""
    if not runs:
        raise ValueError("no training to read")
    times = []
    for ppm, (status, found) in runs.items():
        what = f"baize_model train {ppm:+.0f} ppm"
        key = "end_us" if status == model_bench.NO_LOCK_STATUS else "lock_time_us"
        if status not in (0, model_bench.NO_LOCK_STATUS):
            raise ValueError(f"{what} exited {status}")
        if key not in found:
            raise ValueError(f"{what} printed no {key}")
        times.append(found[key])
    return max(times)


def offset_lock_time(params, workdir):
    """Later lock time of the model bench's trainings at both signs of the data offset, in us."""
    runs = {}
    for ppm in model_bench.PPM:
        say(f"training the logic on the model at {ppm:+.0f} ppm")
        result = subprocess.run([tool("baize_model"), "train", "--params", str(params), "--ppm", f"{ppm}",
                                 "--words-after-lock", str(model_bench.WORDS_AFTER_LOCK),
                                 "--trace", str(workdir / f"model_train_{ppm:+.0f}ppm.csv")],
                                capture_output=True, text=True)
        what = f"baize_model train {ppm:+.0f} ppm"
        if result.returncode not in (0, model_bench.NO_LOCK_STATUS):
            fail(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
        runs[ppm] = (result.returncode, parse_figures(result.stdout, what))
        if result.returncode == model_bench.NO_LOCK_STATUS:
            say(f"{what}: no lock")
    try:
        return later_lock_time(runs)
    except ValueError as error:
        fail(str(error))


def signed_error_pct(model, lane):
    """(model - lane) / |lane| in percent, positive where the model is optimistic."""
    if lane == 0:
        raise ValueError("the transistor figure is exactly 0, so no relative error can be formed")
    return 100 * (model - lane) / abs(lane)


def pass1_source(workdir, seed):
    """Pass-1 source swept against the model's ring, its symbol file and its stop time."""
    ui = NOMINAL_UI * (1 + LOCK_OFFSET)
    # long enough for the fit with a ring 10% slow
    fit_end = SETTLE_S + (FIT_GROUPS * FIT_GROUP + 1) * 4 * NOMINAL_UI * 1.1
    stop = fit_end + 0.1e-9 + PASS1_EXTRA_S
    # the pairs skip the PRBS7 start, whose runs of one level would repeat the alternating contexts
    _, _, prbs = write_source(workdir, "pass1_prbs", ui, T_SWEEP, 0.0, PAIR_SKIP + PASS1_SYMBOLS // 2, seed)
    prbs_levels = [int(line.split()[1]) for line in prbs.read_text().splitlines()
                   if line.strip() and not line.startswith("#")][PAIR_SKIP:]
    alternating = int((stop - PASS1_TAIL_S - PASS1_SYMBOLS * ui - T_SWEEP) / ui)
    try:
        levels = sweep_levels(alternating, prbs_levels, PASS1_SYMBOLS)
    except ValueError as error:
        fail(f"pass-1 source: {error}")
    source, levels = write_sweep_source(workdir, "pass1", ui, T_SWEEP, levels)
    return source, levels, ui, stop, alternating


def run_lane(env, codes, shift=0.0, seed=SEED, aperture_ps=None):
    """Both passes of the lane on the given register codes; returns the figures by name."""
    check_codes(codes)
    if aperture_ps is None:
        fail("no slicer aperture offset was given for the lock point and the sampling instants")
    workdir = env.workdir
    figures = {}
    cpu_total = 0.0

    # pass 1: ring period, crossing delay and the edge slicers' votes on a swept pattern
    source, levels, ui1, stop1, alternating = pass1_source(workdir, seed)
    outputs1 = {"pass1_wave.txt": clock_vectors() + tap_vectors() + decision_vectors()}
    say(f"pass 1: ring period, crossing delay and lock point, {stop1 * 1e9:.2f} ns at {ui1 * 1e12:.3f} ps a symbol")
    corner_temp = corner_temperature(env.header)
    warm_point, cpu_warm, warm_name = warm_start(workdir, env, codes, source, T_RST, corner_temp)
    starts = []
    if warm_point:
        starts = [("", warm_point, warm_name, True), (SHUNT, warm_point, f"{warm_name} with the node shunt", True)]
    step1 = FIRST_STEP.get(env.corner, TRAN_MAX_STEP)
    cpu_pass1, text, options1, step1 = simulate(workdir, "pass1", env, codes, source, stop1, T_RST, outputs1,
                                                starts, step1)
    cpu_pass1 += cpu_warm
    cpu_total += cpu_pass1
    ran_at = analysis_temperature(text)
    if ran_at is None or abs(ran_at - corner_temp) > 1e-6:
        fail(f"pass 1 ran at {ran_at} C, not at the corner's {corner_temp:g} C")
    start_point = operating_point(text)
    if not start_point:
        say("pass 1: no operating point in the log, so pass 2 finds its own")
    wave1 = workdir / "pass1_wave.txt"
    period, residual, cycles = ring_period(wave1, env.vdd, SETTLE_S)
    ui2 = period / 4
    cross = run_tool([tool("crossing_phase"), "--file", str(wave1), "--pos", "v(xlane.midp)",
                      "--neg", "v(xlane.midn)", "--clock", "v(xlane.clk1)", "--level", f"{env.vdd / 2}",
                      "--levels", str(levels), "--start", f"{T_SWEEP:.6e}", "--ui", f"{ui1:.6e}",
                      "--first", str(alternating), "--count", str(PASS1_SYMBOLS)], "crossing_phase")
    figures["ring_period_ps"] = period * 1e12
    figures["ring_fit_cycles"] = cycles
    figures["ring_fit_residual_ps"] = residual * 1e12
    figures["pass1_delay_ps"] = need(cross, "delay_ps", "crossing_phase")

    # clock phases against the model's
    try:
        edges = [rising_crossings(wave1, name, env.vdd / 2) for name in clock_vectors()]
        phases = characterise.phase_errors(edges, SETTLE_S)
        falls = [rising_crossings(wave1, name, env.vdd / 2, falling=True) for name in clock_vectors()]
        duty = duty_errors(edges, falls, SETTLE_S)
    except (characterise.CharError, ValueError) as error:
        fail(f"pass 1 clock phases: {error}")
    figures["clock_phases_ps"] = [e * 1e12 for e in phases]
    figures["phase_spacing_error_ps"] = largest_magnitude(phases[1:]) * 1e12
    figures["duty_error_ps"] = largest_magnitude(duty) * 1e12

    # edge slicers' balance point, and the quarter grid on clk1 moved to the mean edge instant
    lock = lock_point(wave1, env.vdd, period, T_SWEEP, ui1, aperture_ps * 1e-12)
    placement = lock["instant"] + edge_offsets(phases)
    figures.update({
        "lock_instant_ps": lock["instant"] * 1e12, "lock_resolution_ps": lock["resolution"] * 1e12,
        "lock_votes_early": lock["early"], "lock_votes_late": lock["late"], "lock_votes_missed": lock["misses"],
        "lock_placement_ps": placement * 1e12,
    })
    say(f"pass 1: edge votes balance {lock['instant'] * 1e12:.2f} +- {lock['resolution'] * 1e12:.2f} ps after "
        f"their clocks ({lock['early']} early, {lock['late']} late, {lock['misses']} off, "
        f"{lock['mismatched']} without a crossing)")

    # median crossing of the symmetric transitions, which is where the votes of a random pattern balance
    delay = need(cross, "delay_ps", "crossing_phase") * 1e-12
    sent = [int(line.split()[1]) for line in levels.read_text().splitlines() if not line.startswith("#")]
    try:
        median, crossings = median_delay(wave1, sent, T_SWEEP, ui1, alternating, PASS1_SYMBOLS, delay)
    except ValueError as error:
        fail(f"pass 1 median delay: {error}")
    figures["pass1_median_delay_ps"] = median * 1e12
    figures["pass1_crossings"] = crossings

    # pass 2: the pattern at four times the ring frequency, median crossings at the edge slicers' balance point
    edge = need(cross, "clock_edge_ps", "crossing_phase") * 1e-12
    # the first-pass edge lies late in the pass, so whole UIs are taken off to start at T_START
    start = T_START + (edge - median + placement - T_START) % ui2
    symbols = LEAD_SYMBOLS + COMPARE_SYMBOLS
    source, bits, levels = write_source(workdir, "pass2", ui2, start, shift, symbols + 64, seed)
    stop2 = start + symbols * ui2 + FLUSH_NS * 1e-9
    # release the divider reset at a fixed instant, which the dividers' own synchroniser retimes onto clk0
    t_rst = T_RST
    outputs2 = {
        "pass2_wave.txt": clock_vectors() + tap_vectors() + ["vdd#branch"],
        "pass2_dout.txt": [f"v(dout{k})" for k in range(80)] + ["v(clk_word)", "v(clk_1g)"],
    }
    say(f"pass 2: {symbols} symbols at {1e-9 / ui2:.4f} GBd from {start * 1e9:.4f} ns, reset released at "
        f"{t_rst * 1e9:.4f} ns")
    starts = [(options1, start_point, "the first pass's operating point", False)] if start_point else []
    # at the step limit at which the first pass ran, so a stall is paid once
    cpu_pass2, _, _, _ = simulate(workdir, "pass2", env, codes, source, stop2, t_rst, outputs2, starts, step1)
    cpu_total += cpu_pass2
    wave2 = workdir / "pass2_wave.txt"
    dout2 = workdir / "pass2_dout.txt"

    # decode and compare
    words = workdir / "pass2_words.txt"
    capture = run_tool([tool("dout_capture"), "--file", str(dout2), "--pattern", "v(dout%d)", "--width", "80",
                        "--clock", "v(clk_word)", "--level", f"{env.vdd / 2}", "--edges", "both",
                        "--out", str(words)], "dout_capture")
    check = run_tool([tool("prbs_check"), "--words", str(words), "--bits", str(bits),
                      "--min-bits", str(MIN_BITS)], "prbs_check")
    errors = need(check, "errors", "prbs_check")
    compared = need(check, "bits", "prbs_check")
    if compared < MIN_BITS:
        fail(f"only {compared:.0f} bits compared, fewer than {MIN_BITS}")

    # edge votes over the compared window, counted as the phase detector counts them
    try:
        early, late = word_votes(words.read_text().split(), int(need(check, "first_symbol", "prbs_check")),
                                 int(need(check, "last_symbol", "prbs_check")))
        balance = vote_balance(early, late, PASS2_MIN_VOTES)
    except ValueError as error:
        fail(f"edge votes of pass 2: {error}")

    # sent symbols that were compared, which must hold the whole window
    offset = need(check, "offset_bits", "prbs_check")
    sent_first = need(check, "first_symbol", "prbs_check") - offset / 2
    sent_last = need(check, "last_symbol", "prbs_check") - offset / 2
    first = LEAD_SYMBOLS
    if sent_first > first or sent_last < first + COMPARE_SYMBOLS - 1:
        fail(f"sent symbols {sent_first:g} to {sent_last:g} were compared, short of the window "
             f"{first} to {first + COMPARE_SYMBOLS - 1}")

    # eyes at the slicer inputs
    eye = run_tool([tool("eye_meas"), "--file", str(wave2),
                    "--upper", "v(xlane.hip)", "v(xlane.hin)",
                    "--middle", "v(xlane.midp)", "v(xlane.midn)",
                    "--lower", "v(xlane.lop)", "v(xlane.lon)",
                    "--levels", str(levels), "--start", f"{start:.6e}", "--ui", f"{ui2:.6e}",
                    "--first", str(first), "--count", str(COMPARE_SYMBOLS)], "eye_meas")

    # eyes at the slicers' own sampling instants, about their own thresholds
    samples = workdir / "pass2_samples.txt"
    sampled = run_tool([tool("slicer_eye"), "--file", str(wave2),
                        "--levels", str(levels), "--start", f"{start:.6e}", "--ui", f"{ui2:.6e}",
                        "--first", str(first), "--count", str(COMPARE_SYMBOLS), "--delay", f"{delay:.6e}",
                        "--aperture", f"{aperture_ps:.4f}p", "--level", f"{env.vdd / 2}",
                        "--samples-out", str(samples)], "slicer_eye")
    if not samples.is_file():
        fail("slicer_eye wrote no sample file")

    # energy over the compared symbols at the slicer inputs
    t0 = start + sent_first * ui2 + delay
    t1 = start + (sent_last + 1) * ui2 + delay
    energy = run_tool([tool("energy_meas"), "--file", str(wave2), "--column", "vdd#branch",
                       "--source-sign", "--vdd", f"{env.vdd}", "--from", f"{t0:.6e}", "--to", f"{t1:.6e}",
                       "--bits", f"{compared:.0f}"], "energy_meas")

    # crossing phase at the first and last compared symbol
    ends = run_tool([tool("crossing_phase"), "--file", str(wave2), "--pos", "v(xlane.midp)",
                     "--neg", "v(xlane.midn)", "--clock", "v(xlane.clk1)", "--level", f"{env.vdd / 2}",
                     "--levels", str(levels), "--start", f"{start:.6e}", "--ui", f"{ui2:.6e}",
                     "--first", str(first), "--count", str(COMPARE_SYMBOLS)], "crossing_phase")
    phase_first = signed(need(ends, "first_phase", "crossing_phase"))
    phase_last = signed(need(ends, "last_phase", "crossing_phase"))

    figures.update({
        "errors": errors,
        "bits": compared,
        "sub_eye_height_mv": need(sampled, "sub_eye_height_mv", "slicer_eye"),
        "sub_eye_width_ui": need(sampled, "sub_eye_width_ui", "slicer_eye"),
        "threshold_margin_mv": need(sampled, "threshold_margin_mv", "slicer_eye"),
        "wrong_decisions": need(sampled, "wrong_decisions", "slicer_eye"),
        **{f"sampling_phase{p}_ui": need(sampled, f"phase{p}_ui", "slicer_eye") for p in range(4)},
        "best_delay_height_mv": need(eye, "sub_eye_height_mv", "eye_meas"),
        "best_delay_width_ui": need(eye, "sub_eye_width_ui", "eye_meas"),
        "energy_pj_per_bit": need(energy, "energy_pj_per_bit", "energy_meas"),
        "power_mw": need(energy, "power_mw", "energy_meas"),
        "edge_vote_balance": balance,
        "edge_votes_early": early,
        "edge_votes_late": late,
        "data_phase0_ps": (need(sampled, "phase0_ui", "slicer_eye") * ui2 + delay - shift * ui2) * 1e12,
        "crossing_phase_first_ui": phase_first,
        "crossing_phase_last_ui": phase_last,
        "crossing_drift_ui": signed((phase_last - phase_first) % 1.0),
        "dout_setup_ps": need(capture, "setup_margin_ps", "dout_capture"),
        "dout_hold_ps": need(capture, "hold_margin_ps", "dout_capture"),
        "cpu_s_per_bit": cpu_pass2 / compared,
        "cpu_s_pass1": cpu_pass1,
        "cpu_s_total": cpu_total,
    })

    # alignment for the eye plot
    (workdir / "lane_result.json").write_text(json.dumps({
        "corner": env.corner, "wire_scale": env.wire_scale, "ui_s": ui2, "start_s": start,
        "delay_s": delay, "first": first, "count": COMPARE_SYMBOLS, "levels": str(levels),
        "wave": str(wave2), "samples": str(samples), "run": workdir.name, "errors": errors, "bits": compared,
        "sub_eye_height_mv": figures["sub_eye_height_mv"], "sub_eye_width_ui": figures["sub_eye_width_ui"],
        "aperture_ps": aperture_ps, "gain": codes["gain"], "peak": codes["peak"], "vdd": env.vdd,
    }, indent=1))
    figures["levels_file"] = levels
    figures["samples_file"] = samples
    figures["ui_s"] = ui2
    return figures


FORMATS = [
    ("ring_period_ps", "{:.3f}"), ("ring_fit_cycles", "{:.0f}"), ("ring_fit_residual_ps", "{:.3f}"),
    ("pass1_delay_ps", "{:.2f}"), ("errors", "{:.0f}"), ("bits", "{:.0f}"), ("sub_eye_height_mv", "{:.3f}"),
    ("sub_eye_width_ui", "{:.4f}"), ("threshold_margin_mv", "{:.3f}"), ("wrong_decisions", "{:.0f}"),
    ("sampling_phase0_ui", "{:.4f}"), ("sampling_phase1_ui", "{:.4f}"), ("sampling_phase2_ui", "{:.4f}"),
    ("sampling_phase3_ui", "{:.4f}"), ("best_delay_height_mv", "{:.3f}"), ("best_delay_width_ui", "{:.4f}"),
    ("energy_pj_per_bit", "{:.4f}"), ("power_mw", "{:.3f}"),
    ("crossing_phase_first_ui", "{:.4f}"), ("crossing_phase_last_ui", "{:.4f}"), ("crossing_drift_ui", "{:.4f}"),
    ("dout_setup_ps", "{:.2f}"), ("dout_hold_ps", "{:.2f}"), ("cpu_s_per_bit", "{:.3f}"), ("cpu_s_pass1", "{:.1f}"),
    ("cpu_s_total", "{:.1f}"),
    ("lock_instant_ps", "{:.2f}"), ("lock_resolution_ps", "{:.2f}"), ("lock_votes_early", "{:.0f}"),
    ("lock_votes_late", "{:.0f}"), ("lock_votes_missed", "{:.0f}"), ("lock_placement_ps", "{:.2f}"),
    ("pass1_median_delay_ps", "{:.2f}"), ("pass1_crossings", "{:.0f}"),
    ("edge_vote_balance", "{:.4f}"), ("edge_votes_early", "{:.0f}"), ("edge_votes_late", "{:.0f}"),
    ("data_phase0_ps", "{:.2f}"), ("phase_spacing_error_ps", "{:.2f}"), ("duty_error_ps", "{:.2f}"),
]


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--shift", type=float, default=0.0, help="extra pattern shift in UI")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=SEED, help="PRBS7 seed, 1 to 127")
    parser.add_argument("--tag", default="", help="name of the run folder outside signoff")
    args = parser.parse_args()
    if not 1 <= args.seed <= 127:
        fail(f"seed {args.seed} is not a 7-bit non-zero state")

    env = corner_env.load(args.corner, LANE_CELLS, "lane" + (f"/{args.tag}" if args.tag else ""))
    say(f"corner {env.corner}, vdd {env.vdd} V, wire_scale {env.wire_scale}, in {env.workdir}")

    # characterise the blocks at the corner and train the logic on the model
    try:
        params, char_cpu = characterise.run_in_own_folder(env)
    except Exception as error:  # noqa: BLE001
        fail(f"characterisation failed: {error}")
    say(f"characterisation: {char_cpu:.1f} CPU s")
    codes, trained = trained_codes(params, env.workdir)
    lock_time = offset_lock_time(params, env.workdir)
    say("model codes: band {band}, fine {fine}, peak {peak}, gain {gain}, mon {mon}, trims ".format(**codes)
        + " ".join(str(code) for code in codes["trim"]))
    model_phase0 = need(trained, "data_phase0_ps", "baize_model train")
    model_phases = parameter_list(params, "clock_phase_error_ps", 8)

    figures = run_lane(env, codes, args.shift, args.seed, parameter(params, "slicer_aperture_offset_ps"))

    # model against transistors on the same pattern, codes and sampling instants
    model = run_tool([tool("baize_model"), "eye", "--params", str(params), "--gain", str(codes["gain"]),
                      "--peak", str(codes["peak"]),
                      "--levels", str(figures["levels_file"]), "--ui-ps", f"{figures['ui_s'] * 1e12:.6f}",
                      "--samples", str(figures["samples_file"])], "baize_model eye")
    model_height = need(model, "sub_eye_height_mv", "baize_model eye")
    lane_height = figures["sub_eye_height_mv"]
    if lane_height == 0:
        fail("the transistor sub-eye is exactly 0 mV, so no relative error can be formed")

    for name, form in FORMATS:
        print(f"{name} = {form.format(figures[name])}")
    print(f"model_sub_eye_height_mv = {model_height:.3f}")
    bias = signed_error_pct(model_height, lane_height)
    print(f"model_height_error_pct = {abs(bias):.2f}")
    print(f"model_height_bias_pct = {bias:.2f}")
    print(f"model_lock_time_us = {lock_time:.4f}")
    print(f"model_train_time_us = {need(trained, 'lock_time_us', 'baize_model train'):.4f}")
    print(f"char_cpu_s = {char_cpu:.1f}")
    print(f"model_data_phase0_ps = {model_phase0:.2f}")
    print(f"lock_phase_error_ps = {figures['data_phase0_ps'] - model_phase0:.2f}")
    lane_phases = figures["clock_phases_ps"]
    print("clock_phase_model_error_ps = {:.2f}".format(worst_phase_difference(lane_phases, model_phases)))
    for k in range(1, 8):
        print(f"clock_phase{k}_ps = {lane_phases[k]:.2f}")
    for name in ("band", "fine", "peak", "gain", "mon"):
        print(f"code_{name} = {codes[name]}")
    print(f"trim_max_abs = {max(abs(code) for code in codes['trim'])}")

if __name__ == "__main__":
    main()
