#!/usr/bin/env python3
"""Ring DCO band coverage, fine and proportional steps, carry kick."""

import argparse
import collections
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.00, 1.00),
    "ss_hot": ("SS", 0.665, 125, 1.15, 1.15),
    "ss_cold": ("SS", 0.665, -40, 0.85, 1.15),
    "ff_cold": ("FF", 0.735, -40, 0.85, 0.85),
    # crossed corners, outside sign-off
    "ff_hot_lv": ("FF", 0.665, 125, 1.00, 1.00),
    "ss_hot_rc_low": ("SS", 0.665, 125, 0.85, 0.85),
    "ss_cold_rc_low": ("SS", 0.665, -40, 0.85, 0.85),
    "ff_cold_rc_high": ("FF", 0.735, -40, 1.15, 1.15),
}
BANDS = 16
FINE_BITS = 13
FINE_MAX = 8191
TARGET_GHZ = 4.0
MIN_FREQ_HZ = 1.5e9
HINT_MARGIN = 0.95

# Decks run one at a time, signoff runs benches and corners side by side
JOBS = 1

# Held runs
EN_PS = 20
TMAX_PS = 1.0
CODE_EDGE_PS = 20
CODE_OHMS = 100

# Rising clk0 edges are counted from en. A frequency is taken from the third edge on, where the ring is
# within 1 ppm of settled. A step between two runs that both start at en is the ratio from the second
# edge to the fourth, because the start-up of the first period is common to both runs and cancels.
SETTLED_EDGE = 2
RATIO_EDGE = 1
LAST_EDGE = 3
COVERAGE_EDGE = 4

# A chain holds one code from en and then switches the control bits to each later code in turn. After a
# switch the window waits `settle` periods of the code's hint and then runs from the next crossing of
# clk0 to clk3, which comes within an eighth of a period, over whole periods of that clock. Each slot
# gets CHAIN_SLACK periods past settle and window for that crossing and for the spread of the hint.
WAVE_CLOCKS = 4
CHAIN_SLACK = 0.225
CHAIN_GUARD_PS = 5
LONG_SCALE = 0.8

# Settle after a band switch, in periods at fine 0 and at full scale. At full scale a band switch
# reads up to 14 ppm low 1.5 periods after it and 5 ppm after 2.5 (band 7 to 9, tt).
SETTLE_LOW = 1.0
SETTLE_HIGH = 1.75
# A chain only places the band ends, which the coverage rows hold with hundreds of MHz to spare, so it runs
# at 2 ps. Against 1 ps that reads the lowest band end 30 to 90 ppm low and the highest 400 to 1250 ppm low
# at half the chain's CPU time. The held and step runs, which read steps of tens of ppm, keep TMAX_PS.
CHAIN_TMAX_PS = 2.0

# Full scale runs at least 1.25 times fine 0 in every band (1.36 in band 15 at ss_hot)
HIGH_HINT = 1.25

# Steps. A carry run ends CARRY_TAIL periods after its settle time, so that a rising edge follows it.
# A code next to one already run is sized from that run's frequency with VARIANT_MARGIN.
STEP_SETTLE_PS = 500
CARRY_TAIL = 1.05
VARIANT_MARGIN = 0.99
STEP_RELTOL = 1e-4
STEP_MATCH_PS = 0.02

# Even clocks carry four slicers, odd clocks one, each also eight flops
SLICER_CLK_F = 2.0
FLOP_CLK_F = 0.6
LOAD_EVEN_F = 4 * SLICER_CLK_F + 8 * FLOP_CLK_F
LOAD_ODD_F = 1 * SLICER_CLK_F + 8 * FLOP_CLK_F

# Solver settings for the operating point, tried in this order
OP_OPTIONS = ("rshunt=1e9 noopiter", "rshunt=1e9", "noopiter klu")
OP_FAILED = re.compile(r"solution failed|operating point could not|op failed", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^(error(?!: measure| from|: RHS|: &)|.*fatal)|simulation interrupted|aborted|doAnalyses",
                           re.IGNORECASE | re.MULTILINE)
SOLVER_COUNTS = (("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                 ("iterations", "Total iterations"), ("tran_iterations", "Transient iterations"),
                 ("analysis_s", "Total analysis time (seconds)"), ("tran_s", "Transient analysis time"))

Segment = collections.namedtuple("Segment", "label bits hint settle periods")


class BenchError(Exception):
    pass


def log(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


def slowest_guess(band):
    """Return a frequency below every corner's band bottom, to size the run."""
    return 1.35e9 * 1.055 ** band


def setup(corner=None):
    """Return (header, netlist, workdir) from signoff or from a corner name."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if header and netlist and workdir:
        header = os.path.abspath(header)
        netlist = os.path.abspath(netlist)
        workdir = os.path.abspath(workdir)
    else:
        corner = corner or "tt"
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        process, vdd, temp, rscale, cscale = CORNERS[corner]
        wire_scale = os.environ.get("WIRE_SCALE", "1.0")
        folder = corner if float(wire_scale) == 1.0 else f"{corner}_wire{float(wire_scale):g}"
        workdir = os.path.join(ROOT, "build", "benches", folder, "ring")
        os.makedirs(workdir, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        header = os.path.join(workdir, "header.sp")
        with open(header, "w") as stream:
            stream.write(f"* {corner}\n")
            stream.write(f".include {pdk}/asap7/models/ngspice/7nm_{process}.pm\n")
            stream.write(".option seed=1\n")
            stream.write(f".temp {temp}\n.param vdd={vdd}\n.param rscale={rscale}\n")
            stream.write(f".param cscale={cscale}\n.param wire_scale={wire_scale}\n")
        netlist = os.path.join(workdir, "cells.sp")
        with open(netlist, "w") as stream:
            for cell in ("bias_gen", "ring_dco", "clk_buf"):
                stream.write(f".include {ROOT}/circuits/{cell}.sp\n")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as stream:
        stream.write(f"osdi {OSDI}\nset num_threads=1\n")
    return header, netlist, workdir


def header_wire_scale(header):
    """Return the wire_scale parameter of the corner header."""
    with open(header) as stream:
        found = re.search(r"^\s*\.param\b.*?\bwire_scale\s*=\s*\{?([-+0-9.eE]+)", stream.read(),
                          re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError("the corner header gives no wire_scale")
    return float(found.group(1))


def level(bit):
    return "{vdd}" if bit else "0"


def code_source(name, levels, times=None):
    """Return a driver for one control bit, through the output resistance of a logic gate.

    levels[0] holds from the start and levels[k] from times[k - 1] ps on. With times given the bit
    gets a PWL even where it holds its level, so a held run takes exactly the time steps of the run
    that steps it."""
    lines = [f"R{name} {name}_drv {name} {CODE_OHMS}\n"]
    if times is None:
        lines.append(f"V{name} {name}_drv 0 {level(levels[0])}\n")
    else:
        points = [f"0 {level(levels[0])}"]
        for t, before, after in zip(times, levels, levels[1:]):
            points.append(f"{t}p {level(before)} {t + CODE_EDGE_PS}p {level(after)}")
        lines.append(f"V{name} {name}_drv 0 PWL({' '.join(points)})\n")
    return "".join(lines)


def circuit_text(header, netlist, sources):
    """Return the common part of every deck: supplies, control bits, DCO, buffers and loads."""
    text = ["ring run\n", f".include {header}\n", f".include {netlist}\n"]
    text.append("Vdd vdd 0 {vdd}\nVhalf half 0 {vdd/2}\n")
    text.append(f"Ven en_drv 0 PWL(0 0 {EN_PS}p 0 {EN_PS + CODE_EDGE_PS}p {{vdd}})\n")
    text.append(f"Ren en_drv en {CODE_OHMS}\n")
    # host reference through the bias mirrors, as in the lane, with the other outputs on stand-in loads
    text.append("Vbench vbench 0 {vdd}\nIref vbench iref {20u/rscale}\n")
    text.append("Xbias iref ib_ctle ib_vga ib_tap ibias vdd 0 bias_gen\n")
    text.append("".join(f"Rib_{name} ib_{name} 0 {{15k*rscale}}\n" for name in ("ctle", "vga", "tap")))
    text.append(sources)
    phases = " ".join(f"ph{k}" for k in range(8))
    clocks = " ".join(f"clk{k}" for k in range(8))
    fines = " ".join(f"fine{k}" for k in range(FINE_BITS))
    text.append(f"Xdco en band0 band1 band2 band3 {fines} prop_up prop_dn prop_big "
                f"ibias {phases} vdd 0 ring_dco\n")
    text.append(f"Xbuf {phases} {clocks} vdd 0 clk_buf\n")
    for k in range(8):
        load = LOAD_EVEN_F if k % 2 == 0 else LOAD_ODD_F
        text.append(f"Cload{k} clk{k} 0 {load}f\n")
        text.append(f"Cw_ph{k} ph{k} 0 {{0.15f*wire_scale}}\n")
        text.append(f"Cw_clk{k} clk{k} 0 {{0.15f*wire_scale}}\n")
    # The first Newton pass of the operating point returned nan at some codes of the cold and slow
    # corners, so the solver goes straight to gmin stepping, with a 1 Gohm shunt (under 1 nA) on every node.
    text.append(".options rshunt=1e9 noopiter\n")
    return "".join(text)


def code_bits(band, fine, prop=(0, 0, 0)):
    """Return {bit name: level} for a code."""
    bits = {}
    for bit in range(4):
        bits[f"band{bit}"] = (band >> bit) & 1
    for bit in range(FINE_BITS):
        bits[f"fine{bit}"] = (fine >> bit) & 1
    for name, value in zip(("prop_up", "prop_dn", "prop_big"), prop):
        bits[name] = value
    return bits


def wave_control(name, swing_from):
    """Return the control block that writes the first WAVE_CLOCKS clocks to name.data and checks the
    swing of clk0."""
    text = [".control\nrun\n"]
    for k in range(WAVE_CLOCKS):
        text.append(f"let d{k} = v(clk{k}) - v(half)\n")
    text.append(f"wrdata {name}.data {' '.join(f'd{k}' for k in range(WAVE_CLOCKS))}\n")
    text.append(f"meas tran vlow min v(clk0) from={swing_from}p\n")
    text.append(f"meas tran vhigh max v(clk0) from={swing_from}p\n")
    text.append("echo \"swing = $&vlow $&vhigh\"\n")
    text.append("rusage all\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def held_stop_ps(hint, last_edge=LAST_EDGE):
    """Return the end of a run held from en, half a period past its last edge when the ring runs at hint."""
    return EN_PS + CODE_EDGE_PS + round(1e12 * (last_edge + 0.5) / hint)


def chain_times(segments):
    """Return (switch times, end of the run) in ps for a chain sized from the hints of its segments."""
    switches = []
    t = held_stop_ps(segments[0].hint, SETTLED_EDGE + segments[0].periods)
    for segment in segments[1:]:
        switches.append(t)
        t += (CODE_EDGE_PS + round(1e12 * (segment.settle + segment.periods + CHAIN_SLACK) / segment.hint)
              + CHAIN_GUARD_PS)
    return switches, t


def chain_deck_text(header, netlist, segments, name, reltol=None):
    """Return a deck that runs the codes of segments in turn and writes the clocks to name.data."""
    switches, t_stop = chain_times(segments)
    sources = []
    for key in segments[0].bits:
        levels = [segment.bits[key] for segment in segments]
        sources.append(code_source(key, levels, switches if len(set(levels)) > 1 else None))
    text = [circuit_text(header, netlist, "".join(sources))]
    if reltol is not None:
        text.append(f".options reltol={reltol}\n")
    text.append(f".tran {CHAIN_TMAX_PS / 2}p {t_stop}p 0 {CHAIN_TMAX_PS}p\n")
    text.append(wave_control(name, EN_PS + CODE_EDGE_PS + round(1e12 / segments[0].hint)))
    return "".join(text)


def settle_ps(freq_hint):
    """Return the time of the step in a step run: two periods after en at freq_hint."""
    slowest = MIN_FREQ_HZ if freq_hint is None else freq_hint
    return EN_PS + CODE_EDGE_PS + round(1e12 * 2.0 / slowest)


def step_deck_text(header, netlist, band, fine, fine_after, prop=(0, 0, 0), prop_after=None,
                   name="step", freq_hint=None, stop_ps=None):
    """Return a deck that steps the code once the ring has settled and writes clk0 to name.data.

    A held run is the same deck with fine_after equal to fine and prop_after equal to prop. stop_ps
    ends a held run early, which leaves its time steps up to there unchanged."""
    slowest = MIN_FREQ_HZ if freq_hint is None else freq_hint
    prop_after = prop if prop_after is None else prop_after
    t_switch = settle_ps(freq_hint)
    before = code_bits(band, fine, prop)
    after = code_bits(band, fine_after, prop_after)
    sources = []
    for key in before:
        if key.startswith(("fine", "prop")):
            sources.append(code_source(key, (before[key], after[key]), (t_switch,)))
        else:
            sources.append(code_source(key, (before[key],)))
    text = [circuit_text(header, netlist, "".join(sources))]
    t_stop = t_switch + STEP_SETTLE_PS + round(1e12 * CARRY_TAIL / slowest) if stop_ps is None else stop_ps
    text.append(f".options reltol={STEP_RELTOL}\n")
    text.append(f".tran {TMAX_PS / 2}p {t_stop}p 0 {TMAX_PS}p\n")
    text.append(wave_control(name, t_switch))
    return "".join(text)


CPU = {"seconds": 0.0, "decks": 0}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def operating_point(output):
    """Return {node: volts} from the initial transient solution that ngspice prints in batch mode."""
    voltages = {}
    lines = iter(output.splitlines())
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


def solver_counts(output):
    """Return {name: value} of the solver counts that rusage prints, nan where one is missing."""
    counts = {}
    for key, label in SOLVER_COUNTS:
        found = re.search(rf"^{re.escape(label)} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        counts[key] = float(found.group(1)) if found else float("nan")
    return counts


def run_ngspice(workdir, name, text, nodeset=None):
    """Run one deck, retrying a failed operating point, and return its output.

    nodeset holds the node voltages of a run whose circuit is the same until its first step. The
    operating point then starts with Newton from them, which converges at once where gmin stepping
    takes about 2.8 CPU s. A nodeset from a neighbouring code does not converge and costs more."""
    path = os.path.join(workdir, f"{name}.sp")
    attempts = [(option, None) for option in OP_OPTIONS]
    if nodeset:
        guess = os.path.join(workdir, f"{name}_nodeset.sp")
        with open(guess, "w") as stream:
            stream.write("".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodeset.items()))
        attempts.insert(0, ("rshunt=1e9", guess))
    start = child_cpu()
    for options, guess in attempts:
        deck = text.replace(".options rshunt=1e9 noopiter\n", f".options {options}\n")
        if guess:
            deck = deck.replace(".tran ", f".include {guess}\n.tran ", 1)
        with open(path, "w") as stream:
            stream.write(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                                capture_output=True, text=True, timeout=3600)
        output = result.stdout + result.stderr
        with open(os.path.join(workdir, f"{name}.log"), "w") as stream:
            stream.write(output)
        if result.returncode == 0 or not OP_FAILED.search(output):
            break
        start_from = "the held run's operating point" if guess else f"'{options}'"
        log(f"{name}: operating point failed from {start_from}, trying the next settings")
    seconds = child_cpu() - start
    CPU["seconds"] += seconds
    CPU["decks"] += 1
    counts = solver_counts(output)
    log(f"{name}: {seconds:.1f} CPU s, operating point {counts['analysis_s'] - counts['tran_s']:.1f} s, "
        f"{counts['points']:.0f} time points ({counts['rejected']:.0f} rejected), "
        f"{counts['tran_iterations']:.0f} transient and "
        f"{counts['iterations'] - counts['tran_iterations']:.0f} operating point iterations")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    if NGSPICE_ERROR.search(output):
        raise BenchError(f"{name}: ngspice reported an error, see {name}.log")
    swing = re.search(r"^swing = ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if swing is None:
        raise BenchError(f"{name}: clk0 swing missing, the ring does not oscillate (see {name}.log)")
    low, high = float(swing.group(1)), float(swing.group(2))
    if not (math.isfinite(low) and math.isfinite(high)) or high - low < 0.5 * (high if high > 0 else 1.0):
        raise BenchError(f"{name}: clk0 swings only {low:.3f} to {high:.3f} V")
    return output


def run_waves(workdir, name, text, nodeset=None):
    """Run one deck and return (clock samples, ngspice output), raising BenchError on any failure."""
    output = run_ngspice(workdir, name, text, nodeset)
    return read_waves(os.path.join(workdir, f"{name}.data")), output


def cubic_root(points, t0, t1):
    """Return the zero in [t0, t1] of the cubic through four (t, v) points, by bisection."""
    def value(t):
        total = 0.0
        for j, (tj, vj) in enumerate(points):
            term = vj
            for k, (tk, _) in enumerate(points):
                if k != j:
                    term *= (t - tk) / (tj - tk)
            total += term
        return total

    low, high = t0, t1
    rising = value(t1) > value(t0)
    for _ in range(48):
        middle = 0.5 * (low + high)
        if (value(middle) < 0) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def crossings(samples):
    """Return [(t, rising)] for the zero crossings of [(t, v)].

    Each crossing lies on the cubic through the two samples either side of it, which removes most
    of the error of a straight line through a curved edge on a 1 ps grid. The first and last
    intervals fall back to a straight line."""
    found = []
    for i in range(len(samples) - 1):
        (t0, v0), (t1, v1) = samples[i], samples[i + 1]
        rising = v0 < 0 <= v1
        if not (rising or v0 >= 0 > v1) or t1 <= t0:
            continue
        if 0 < i < len(samples) - 2:
            t = cubic_root(samples[i - 1:i + 3], t0, t1)
        else:
            t = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        found.append((t, rising))
    return found


def rising_edges(samples):
    """Return the rising zero crossings of [(t, v)]."""
    return [t for t, rising in crossings(samples) if rising]


def read_waves(path):
    """Return one [(t, v)] for each (t, v) column pair of a wrdata file, raising BenchError on a missing
    or garbled one."""
    if not os.path.isfile(path):
        raise BenchError(f"{os.path.basename(path)} is missing")
    waves = None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) % 2 or (waves is not None and len(fields) != 2 * len(waves)):
                    raise ValueError
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{os.path.basename(path)} line {number} is garbled: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{os.path.basename(path)} line {number} is not finite")
            if waves is None:
                waves = [[] for _ in range(len(fields) // 2)]
            for samples, t, v in zip(waves, values[0::2], values[1::2]):
                if samples and t < samples[-1][0]:
                    raise BenchError(f"{os.path.basename(path)} line {number} goes back in time")
                # ngspice can write a breakpoint twice, and the crossing cubic needs distinct times
                if samples and t == samples[-1][0]:
                    samples[-1] = (t, v)
                    continue
                samples.append((t, v))
    if waves is None or len(waves[0]) < 100:
        raise BenchError(f"{os.path.basename(path)} holds only {len(waves[0]) if waves else 0} samples")
    return waves


def read_wave(path):
    """Return the first wave of a wrdata file."""
    return read_waves(path)[0]


def settled_edges(edges, name, before=None, last_edge=LAST_EDGE):
    """Return the rising clk0 edges after en, raising BenchError when they end before last_edge.

    before, in seconds, drops the edges from then on."""
    t_en = (EN_PS + CODE_EDGE_PS) * 1e-12
    edges = [t for t in edges if t > t_en and (before is None or t < before)]
    if len(edges) <= last_edge:
        raise BenchError(f"{name}: {len(edges)} rising clk0 edges after en, where {last_edge + 1} are needed")
    return edges


def frequency(edges, last_edge=LAST_EDGE):
    """Return the settled frequency of a held run from its rising edges after en."""
    return (last_edge - SETTLED_EDGE) / (edges[last_edge] - edges[SETTLED_EDGE])


def ratio_ppm(base, other):
    """Return the frequency of one held run against another in ppm, from their rising edges after en."""
    return 1e6 * ((base[LAST_EDGE] - base[RATIO_EDGE]) / (other[LAST_EDGE] - other[RATIO_EDGE]) - 1)


def window_frequency(times, t_settle, t_close, periods):
    """Return the frequency over whole periods from the first crossing at or after t_settle, of any clock,
    or None when no such window closes before t_close.

    times holds the crossing times of each clock, both directions, so a period runs to the second
    crossing after the first."""
    best = None
    for marks in times:
        start = next((index for index, t in enumerate(marks) if t >= t_settle), None)
        if start is None or start + 2 * periods >= len(marks):
            continue
        if marks[start + 2 * periods] < t_close and (best is None or marks[start] < best[0]):
            best = (marks[start], marks[start + 2 * periods])
    if best is None:
        return None
    return periods / (best[1] - best[0])


def measure_chain(waves, segments, switches, t_stop, name):
    """Return one dict for each segment of a chain: 'frequency' where its window closed in time, and
    'edges' (rising clk0 edges from en) for the first."""
    times = []
    for samples in waves:
        times.append([t for t, _ in crossings(samples)])
    rising = rising_edges(waves[0])
    closes = [t * 1e-12 for t in switches + [t_stop]]
    results = [{} for _ in segments]
    first = segments[0]
    try:
        edges = settled_edges(rising, f"{name} {first.label}", closes[0], SETTLED_EDGE + first.periods)
        results[0] = {"frequency": frequency(edges, SETTLED_EDGE + first.periods), "edges": edges}
    except BenchError as error:
        log(str(error))
    for index, segment in enumerate(segments[1:], 1):
        t_switch = closes[index - 1]
        t_settle = t_switch + CODE_EDGE_PS * 1e-12 + segment.settle / segment.hint
        found = window_frequency(times, t_settle, closes[index] - CHAIN_GUARD_PS * 1e-12, segment.periods)
        if found is None:
            log(f"{name} {segment.label}: no window of {segment.periods} periods before the next switch")
            continue
        results[index]["frequency"] = found
    return results


def step_figures(held, stepped, t_switch, settle=STEP_SETTLE_PS * 1e-12, match=STEP_MATCH_PS * 1e-12):
    """Compare the clk0 edges of a stepped run with a held one.

    Returns a dict of times in seconds: 'edges' [(t, shift)] after the switch, where shift is
    the stepped edge time minus the held one (negative is early); 'kick', the largest shift up
    to the settled edge, which is the first edge after the step unless the step rings; 'step',
    the shift of the edge nearest t_switch + settle, and 'after', its time from the switch."""
    if len(held) != len(stepped) or len(held) < 4:
        raise BenchError(f"held and stepped runs have {len(held)} and {len(stepped)} clk0 edges")
    for t_held, t_step in zip(held, stepped):
        if t_held < t_switch and abs(t_step - t_held) > match:
            raise BenchError(f"held and stepped runs differ by {(t_step - t_held) * 1e12:.3f} ps "
                             f"at {t_held * 1e12:.1f} ps, before the step")
    edges = [(t_held, t_step - t_held) for t_held, t_step in zip(held, stepped) if t_held > t_switch]
    if not edges or edges[-1][0] < t_switch + settle:
        raise BenchError(f"the runs end {(edges[-1][0] - t_switch) * 1e12 if edges else 0:.0f} ps "
                         f"after the step, before it settles")
    nearest = min(edges, key=lambda edge: abs(edge[0] - t_switch - settle))
    early = [shift for t, shift in edges if t <= nearest[0]]
    return {"edges": edges, "kick": larger(early), "step": nearest[1],
            "after": nearest[0] - t_switch}


def band_of(segment):
    return sum(segment.bits[f"band{bit}"] << bit for bit in range(4))


def run_chain(header, netlist, workdir, name, segments, reltol=None):
    """Run a chain and return its measure_chain results.

    Segments whose window closed too late run again in a second chain with long slots, after the first
    segment."""
    switches, t_stop = chain_times(segments)
    waves, _ = run_waves(workdir, name, chain_deck_text(header, netlist, segments, name, reltol))
    results = measure_chain(waves, segments, switches, t_stop, name)
    missing = [index for index, result in enumerate(results) if "frequency" not in result]
    if missing:
        log(f"{name}: no window for {[segments[index].label for index in missing]}, "
            f"running them again with long slots")
        keep = sorted({0} | set(missing))
        slow = [segments[index]._replace(hint=min(LONG_SCALE * segments[index].hint,
                                                  slowest_guess(band_of(segments[index]))))
                for index in keep]
        name += "_long"
        switches, t_stop = chain_times(slow)
        waves, _ = run_waves(workdir, name, chain_deck_text(header, netlist, slow, name, reltol))
        again = measure_chain(waves, slow, switches, t_stop, name)
        for index, result in zip(keep, again):
            if index in missing:
                results[index] = result
    for segment, result in zip(segments, results):
        value = result.get("frequency")
        if value is None:
            raise BenchError(f"{name} {segment.label}: no settled window of clk0")
        if not (value > 0 and math.isfinite(value)):
            raise BenchError(f"{name} {segment.label}: {value} is not a frequency")
    return results


def step_ppm(base, other):
    return 1e6 * (other / base - 1)


def held_run(header, netlist, workdir, band, fine, hint, prop=(0, 0, 0), last_edge=LAST_EDGE):
    """Run one code held from en and return its rising clk0 edges after en."""
    name = f"held_b{band:02d}_f{fine:04d}_p{''.join(str(bit) for bit in prop)}"
    segment = Segment(name, code_bits(band, fine, prop), hint, 0, last_edge - SETTLED_EDGE)
    return run_chain(header, netlist, workdir, name, [segment])[0]["edges"]


def band_ends(header, netlist, workdir):
    """Return ({band: (f_low, f_high)} in Hz at fine 0 and full scale, {label: ppm} of the fine steps
    at the bottom of band 0 and the top of band 15).

    Band 0 at fine 0 runs alone, to size the other runs. The chain at fine 0 starts from fine 1 in
    band 0, whose first edges are those of a held run, and the chain at full scale over the odd bands
    starts from band 15. The odd and the even bands at full scale run in two chains, so that band0
    and with it nsum hold still."""
    bottom = held_run(header, netlist, workdir, 0, 0, slowest_guess(0), last_edge=COVERAGE_EDGE)
    low = {0: frequency(bottom, COVERAGE_EDGE)}
    scale = HINT_MARGIN * low[0] / slowest_guess(0)
    segments = [Segment("b00_f0001", code_bits(0, 1), VARIANT_MARGIN * low[0], 0, LAST_EDGE - SETTLED_EDGE)]
    segments += [Segment(f"b{band:02d}_f0000", code_bits(band, 0), scale * slowest_guess(band), SETTLE_LOW, 1)
                 for band in range(1, BANDS)]
    results = run_chain(header, netlist, workdir, "chain_f0000", segments)
    for band, result in zip(range(1, BANDS), results[1:]):
        low[band] = result["frequency"]
    ppm = {"fine_band0_bottom": ratio_ppm(bottom, results[0]["edges"])}

    top = BANDS - 1
    high = {}
    for parity, first, last_edge in ((1, top, COVERAGE_EDGE), (0, 0, LAST_EDGE)):
        bands = [first] + [band for band in range(top) if band % 2 == parity and band != first]
        segments = [Segment(f"b{first:02d}_f{FINE_MAX:04d}", code_bits(first, FINE_MAX), HIGH_HINT * low[first], 0,
                            last_edge - SETTLED_EDGE)]
        segments += [Segment(f"b{band:02d}_f{FINE_MAX:04d}", code_bits(band, FINE_MAX), HIGH_HINT * low[band],
                             SETTLE_HIGH, 1) for band in bands[1:]]
        results = run_chain(header, netlist, workdir, f"chain_f{FINE_MAX:04d}_b{first:02d}", segments)
        for band, result in zip(bands, results):
            high[band] = result["frequency"]
        if first == top:
            top_edges = results[0]["edges"]
    below = held_run(header, netlist, workdir, top, FINE_MAX - 1, VARIANT_MARGIN * high[top])
    ppm["fine_band15_top"] = ratio_ppm(below, top_edges)

    ends = {}
    for band in range(BANDS):
        if high[band] <= low[band]:
            raise BenchError(f"band {band}: fine code does not raise the frequency "
                             f"({low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz)")
        ends[band] = (low[band], high[band])
    for label, value in ppm.items():
        log(f"{label}: {value:+.1f} ppm")
    return ends, ppm


def coverage(ends, target):
    """Return the contiguous covered range that holds target, else the nearest one."""
    spans = sorted(ends.values())
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high, True
    low, high = min(merged, key=lambda span: min(abs(math.log(span[0] / target)),
                                                  abs(math.log(span[1] / target))))
    return low, high, False


def target_band(ends, target):
    """Return the band whose fine range holds target nearest its middle (log scale)."""
    best = None
    for band, (low, high) in ends.items():
        distance = abs(math.log(target / math.sqrt(low * high)))
        if not low <= target <= high:
            distance += 10.0
        if best is None or distance < best[0]:
            best = (distance, band)
    return best[1]


def operating_code(ends, band, target):
    low, high = ends[band]
    code = round(FINE_MAX * (target - low) / (high - low))
    return min(max(code, 0), FINE_MAX - 1)


def code_hint(ends, band, fine):
    """Return a frequency below the ring at a code, from the band ends."""
    low, high = ends[band]
    return HINT_MARGIN * (low + (high - low) * fine / FINE_MAX)


def larger(values):
    """Return the value of larger magnitude, keeping its sign."""
    if not values:
        raise BenchError("no value to compare")
    return max(values, key=abs)


def step_summary(ppm, phase):
    """Return the printed figures from the step results, ppm and ps."""
    for label in ("fine_carry_511", "fine_carry_4095", "prop_big_up", "prop_big_dn", "prop_small_up",
                  "prop_small_dn"):
        if label not in ppm:
            raise BenchError(f"frequency step {label} is missing")
    for label in ("carry_511", "carry_4095"):
        if label not in phase:
            raise BenchError(f"phase step {label} is missing")
    fine = [value for label, value in ppm.items() if label.startswith("fine_")]
    carries = [phase["carry_511"], phase["carry_4095"]]
    return {
        "fine_step_max_ppm": max(fine),
        "fine_step_min_ppm": min(fine),
        "carry_phase_step_ps": 1e12 * larger([figures["step"] for figures in carries]),
        "carry_phase_kick_ps": 1e12 * larger([figures["kick"] for figures in carries]),
        "prop_big_ppm": ppm["prop_big_up"],
        "prop_big_dn_ppm": ppm["prop_big_dn"],
        "prop_small_ppm": ppm["prop_small_up"],
        "prop_small_dn_ppm": ppm["prop_small_dn"],
    }


def frequency_steps(header, netlist, workdir, band, fine, prop, steps, hint):
    """Return {label: ppm} for codes held against a base code, each run on its own.

    steps is [(label, fine, prop)]. The other codes run until just past their last edge, sized from
    the base code, which leaves their time steps up to there as in the base run."""
    base = held_run(header, netlist, workdir, band, fine, hint, prop)
    near = VARIANT_MARGIN * frequency(base)
    ppm = {}
    for label, run_fine, run_prop in steps:
        ppm[label] = ratio_ppm(base, held_run(header, netlist, workdir, band, run_fine, near, run_prop))
        log(f"band {band} fine {fine} prop {prop}, {label}: {ppm[label]:+.1f} ppm")
    return ppm


def carry_steps(header, netlist, workdir, band, code, hint):
    """Return (ppm, phase figures) for fine stepping from code to code + 1 in one band.

    The phase figures compare a run stepped at settle_ps(hint) with a run held at code. The
    frequency step is the held run against one held at code + 1 with the same PWL drivers and
    tolerance, so the held run serves both."""
    if not 0 <= code < FINE_MAX:
        raise BenchError(f"carry code {code} is outside 0 to {FINE_MAX - 1}")
    tag = f"b{band:02d}_f{code:04d}_p000"
    t_switch = settle_ps(hint)
    held_name = f"held_{tag}"
    waves, output = run_waves(workdir, held_name, step_deck_text(header, netlist, band, code, code,
                                                                 name=held_name, freq_hint=hint))
    held = rising_edges(waves[0])
    nodeset = operating_point(output)
    if not nodeset:
        log(f"{held_name}: no operating point in the log, so the stepped run finds its own")
    name = f"step_{tag}_up"
    waves, _ = run_waves(workdir, name, step_deck_text(header, netlist, band, code, code + 1,
                                                       name=name, freq_hint=hint), nodeset)
    phase = step_figures(held, rising_edges(waves[0]), t_switch * 1e-12)
    shifts = " ".join(f"{shift * 1e12:+.2f}" for _, shift in phase["edges"])
    log(f"band {band} fine {code}, up: clk0 edge shifts {shifts} ps")

    above_name = f"held_b{band:02d}_f{code + 1:04d}_p000"
    held = settled_edges(held, held_name)
    stop = held_stop_ps(VARIANT_MARGIN * frequency(held))
    waves, _ = run_waves(workdir, above_name,
                         step_deck_text(header, netlist, band, code + 1, code + 1, name=above_name,
                                        freq_hint=hint, stop_ps=stop))
    ppm = ratio_ppm(held, settled_edges(rising_edges(waves[0]), above_name))
    log(f"band {band} fine {code}, fine_carry_{code}: {ppm:+.1f} ppm")
    return ppm, phase


def run_steps(header, netlist, workdir, ends, target):
    """Return (ppm by label, phase figures by label) for the steps in the target band."""
    band = target_band(ends, target)
    code = operating_code(ends, band, target)
    off, up_big, dn_big = (0, 0, 0), (1, 0, 1), (0, 1, 1)
    ppm = frequency_steps(header, netlist, workdir, band, code, off,
                          [("fine_operating", code + 1, off), ("prop_big_up", code, up_big),
                           ("prop_big_dn", code, dn_big), ("prop_small_up", code, (1, 0, 0)),
                           ("prop_small_dn", code, (0, 1, 0))], code_hint(ends, band, code))
    log(f"operating code done, {CPU['decks']} decks, {CPU['seconds']:.0f} CPU s")
    phase = {}
    # Size each carry from its own code, because the 4095 carry runs about 1.4 times the band bottom and a
    # run sized from the bottom switches too late to see a whole clk0 swing before its early stop.
    for fine in (511, 4095):
        ppm[f"fine_carry_{fine}"], phase[f"carry_{fine}"] = carry_steps(header, netlist, workdir, band, fine,
                                                                        code_hint(ends, band, fine))
    log(f"carries done, {CPU['decks']} decks, {CPU['seconds']:.0f} CPU s")
    return ppm, phase


def chain_wave(segments, freqs, disturb_periods=0.0, disturb=0.03, step_ps=1.0):
    """Return (waves, switches, t_stop) of sine clocks for a chain, clock k lagging clk0 by k/8 of a
    period, with each switch first running disturb fast for disturb_periods of the new code."""
    switches, t_stop = chain_times(segments)
    t_en = (EN_PS + CODE_EDGE_PS) * 1e-12
    waves = [[] for _ in range(WAVE_CLOCKS)]
    phase, t_last, index = -0.5 * math.pi, t_en, 0
    for n in range(int(t_stop / step_ps) + 1):
        t = n * step_ps * 1e-12
        if t > t_en:
            while index < len(switches) and t > (switches[index] + CODE_EDGE_PS) * 1e-12:
                index += 1
            f = freqs[index]
            if index > 0 and t - (switches[index - 1] + CODE_EDGE_PS) * 1e-12 < disturb_periods / f:
                f *= 1 + disturb
            phase += 2 * math.pi * f * (t - t_last)
            t_last = t
        for k, samples in enumerate(waves):
            samples.append((t, math.sin(phase - 2 * math.pi * k / 8)))
    return waves, switches, t_stop


def self_test():
    """Check the measurement code on signals with known answers."""
    failures = []

    def check(name, got, want, tolerance):
        if not abs(got - want) <= tolerance:
            failures.append(f"{name}: {got!r}, expected {want!r}")
        log(f"self-test {name}: {got:.6g} (expected {want:.6g})")

    def expect_error(name, function, *args):
        try:
            function(*args)
        except BenchError as error:
            log(f"self-test {name}: rejected ({error})")
            return
        failures.append(f"{name}: accepted a bad input")

    # rising crossings of a triangle, falling ones ignored
    period = 250e-12
    samples = []
    for n in range(4000):
        t = n * 0.5e-12
        phase = (t % period) / period
        samples.append((t, (4 * phase - 1) if phase < 0.5 else (3 - 4 * phase)))
    edges = rising_edges(samples)
    check("rising edge count", len(edges), 8, 0)
    check("first rising edge (ps)", edges[0] * 1e12, 62.5, 1e-6)
    check("edge spacing (ps)", (edges[1] - edges[0]) * 1e12, 250.0, 1e-6)

    # crossings of a curved edge on a 1 ps grid, where a straight line is 1 fs off
    period = 250.3e-12
    samples = [(n * 1e-12, math.sin(2 * math.pi * n * 1e-12 / period) - 0.3) for n in range(2000)]
    marks = crossings(samples)
    first = math.asin(0.3) / (2 * math.pi)
    want = sorted([(k + first) * period for k in range(8)] + [(k + 0.5 - first) * period for k in range(8)])
    check("crossing count", len(marks), 16, 0)
    check("crossings alternate", sum(a[1] != b[1] for a, b in zip(marks, marks[1:])), 15, 0)
    check("worst crossing error (fs)", 1e15 * max(abs(t - w) for (t, _), w in zip(marks, want)), 0.0, 0.05)
    check("first crossing rises", float(marks[0][1]), 1.0, 0)

    # frequency from the third to the fourth edge after en, step ratio from the second
    t_en = (EN_PS + CODE_EDGE_PS) * 1e-12
    base = [t_en + 0.3 * period] + [t_en + (k + 0.2) * period for k in range(1, 6)]
    fast = [t_en + 0.3 * period] + [t_en + (k + 0.2) * period / (1 + 100e-6) for k in range(1, 6)]
    check("held frequency (GHz)", frequency(settled_edges(base, "base")) / 1e9, 1e3 / 250.3, 1e-9)
    check("coverage end frequency (GHz)", frequency(settled_edges(base, "base", last_edge=COVERAGE_EDGE),
                                                    COVERAGE_EDGE) / 1e9, 1e3 / 250.3, 1e-9)
    check("step of 100 ppm", ratio_ppm(base, fast), 100.0, 1e-6)
    check("step swapped", ratio_ppm(fast, base), 1e6 / (1 + 100e-6) - 1e6, 1e-6)
    expect_error("edges end before the window", settled_edges, base[:LAST_EDGE], "short")
    expect_error("edges before en left out", settled_edges, [10e-12, 30e-12] + base[:LAST_EDGE], "early")
    expect_error("edges after a switch dropped", settled_edges, base, "cut", base[2] + 1e-12)

    # chain slots from the hints
    bits = code_bits(0, 0)
    switches, t_stop = chain_times([Segment("a", bits, 2e9, 0, 2), Segment("b", bits, 2e9, 1.0, 1)])
    check("first switch (ps)", switches[0], EN_PS + CODE_EDGE_PS + 2250, 0)
    check("chain end (ps)", t_stop, switches[0] + CODE_EDGE_PS + 1112 + CHAIN_GUARD_PS, 0)

    # chains: each code after its switch, with a fast first stretch the settle must pass
    freqs = [3.0e9, 3.2e9, 3.4e9, 3.1e9]
    segments = [Segment("a", bits, 0.97 * freqs[0], 0, 2)]
    segments += [Segment(label, bits, 0.97 * f, 1.0, periods)
                 for label, f, periods in (("b", freqs[1], 1), ("c", freqs[2], 2), ("d", freqs[3], 1))]
    waves, switches, t_stop = chain_wave(segments, freqs, disturb_periods=0.9)
    results = measure_chain(waves, segments, switches, t_stop, "chain")
    check("chain codes found", sum("frequency" in result for result in results), 4, 0)
    check("chain worst error (ppm)",
          max(abs(1e6 * (result["frequency"] / f - 1)) for result, f in zip(results, freqs)), 0.0, 0.05)
    check("first code edges from en", len(results[0]["edges"]), COVERAGE_EDGE + 1, 0)
    fast = [segments[0], segments[1], segments[2]._replace(hint=1.6 * freqs[2]), segments[3]]
    waves, switches, t_stop = chain_wave(fast, freqs)
    results = measure_chain(waves, fast, switches, t_stop, "chain")
    check("chain leaves out a code sized too fast", float("frequency" in results[2]), 0.0, 0)
    check("chain keeps the others", sum("frequency" in result for result in results), 3, 0)
    fast = [segments[0]._replace(hint=1.6 * freqs[0])] + segments[1:]
    waves, switches, t_stop = chain_wave(fast, freqs)
    check("chain leaves out a first code sized too fast",
          float("frequency" in measure_chain(waves, fast, switches, t_stop, "chain")[0]), 0.0, 0)

    # the window starts at the first crossing of any clock after the settle, in either order
    early = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    late = [1.5, 2.4, 3.5, 4.6, 5.5, 6.6]
    for name, times in (("in order", [early, late]), ("reversed", [late, early])):
        check(f"earliest window {name}", window_frequency(times, 1.2, 10.0, 2), 2 / (5.5 - 1.5), 1e-12)
    check("window closes too late", float(window_frequency([early], 1.2, 5.5, 2) is None), 1.0, 0)
    check("window past the last crossing", float(window_frequency([early], 5.5, 10.0, 1) is None), 1.0, 0)

    # solver counts from rusage, nan where one is missing
    counts = solver_counts("Total iterations = 120\nTransient iterations = 100\nTransient timepoints = 40\n")
    check("transient time points", counts["points"], 40, 0)
    check("operating point iterations", counts["iterations"] - counts["tran_iterations"], 20, 0)
    check("missing count is nan", float(math.isnan(counts["rejected"])), 1.0, 0)

    # band drivers
    check("chain driver", float(code_source("band1", (0, 1, 0), (100, 300)).endswith(
        "PWL(0 0 100p 0 120p {vdd} 300p {vdd} 320p 0)\n")), 1.0, 0)
    check("held driver keeps its PWL", float("PWL(0 {vdd} 50p {vdd} 70p {vdd})" in
                                             code_source("fine0", (1, 1), (50,))), 1.0, 0)

    # a step that delays the edges by 3 ps, settles to 1 ps and then runs 100 ppm fast
    period = 250e-12
    held = [k * period for k in range(40)]
    t_switch = 1.01e-9
    stepped = []
    for t in held:
        shift = 0.0
        if t > t_switch:
            shift = 1e-12 + 2e-12 * math.exp(-(t - t_switch) / 200e-12) - 100e-6 * (t - t_switch)
        stepped.append(t + shift)
    figures = step_figures(held, stepped, t_switch, settle=500e-12)
    check("kick on the first edge (ps)", figures["kick"] * 1e12, 1 + 2 * math.exp(-1.2) - 0.024, 1e-6)
    check("settled step (ps)", figures["step"] * 1e12, 1 + 2 * math.exp(-2.45) - 0.049, 1e-6)
    check("settled edge time (ps)", figures["after"] * 1e12, 490.0, 1e-6)
    check("edges after the step", len(figures["edges"]), 35, 0)
    swapped = step_figures(stepped, held, t_switch, settle=500e-12)
    check("swapped runs flip the sign (ps)", swapped["step"] * 1e12, -figures["step"] * 1e12, 1e-3)

    # the larger magnitude wins in either order, with its sign
    check("larger of -5 and 3", larger([-5.0, 3.0]), -5.0, 0)
    check("larger of 3 and -5", larger([3.0, -5.0]), -5.0, 0)
    check("larger of 2 and -1", larger([2.0, -1.0]), 2.0, 0)
    check("larger of -1 and 2", larger([-1.0, 2.0]), 2.0, 0)

    # worst steps in either order
    ppm = {"fine_carry_511": 120.0, "fine_carry_4095": -10.0, "prop_big_up": 1000.0,
           "prop_big_dn": -990.0, "prop_small_up": 230.0, "prop_small_dn": -225.0}
    phase = {"carry_511": {"kick": 0.4e-12, "step": -0.1e-12, "after": 500e-12},
             "carry_4095": {"kick": -0.6e-12, "step": 0.05e-12, "after": 500e-12}}
    for name, order in (("in order", list(ppm)), ("reversed", list(ppm)[::-1])):
        summary = step_summary({label: ppm[label] for label in order}, phase)
        check(f"fine step max {name}", summary["fine_step_max_ppm"], 120.0, 0)
        check(f"fine step min {name}", summary["fine_step_min_ppm"], -10.0, 0)
        check(f"carry step {name}", summary["carry_phase_step_ps"], -0.1, 1e-9)
        check(f"carry kick {name}", summary["carry_phase_kick_ps"], -0.6, 1e-9)
        check(f"prop big {name}", summary["prop_big_ppm"], 1000.0, 0)
        check(f"prop big down {name}", summary["prop_big_dn_ppm"], -990.0, 0)
    del ppm["fine_carry_4095"]
    expect_error("missing carry step", step_summary, ppm, phase)

    # coverage holds the target, or reports the nearest span
    ends = {0: (2.0e9, 2.5e9), 1: (2.4e9, 3.0e9), 2: (3.5e9, 4.2e9), 3: (4.1e9, 4.6e9)}
    low, high, holds = coverage(ends, 4.0e9)
    check("coverage low (GHz)", low / 1e9, 3.5, 1e-9)
    check("coverage high (GHz)", high / 1e9, 4.6, 1e-9)
    low, high, holds = coverage(ends, 3.2e9)
    check("nearest span holds the target", float(holds), 0.0, 0)

    # missing, garbled and mismatched inputs
    expect_error("missing wave", read_wave, "/nonexistent/ring_wave.data")
    bad = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"ring_selftest_{os.getpid()}.data")
    for name, body in (("garbled wave", "0 0.1\n1e-12 zz\n"), ("nan wave", "0 0.1\n1e-12 nan\n"),
                       ("short wave", "0 0.1\n1e-12 0.2\n"), ("odd column count", "0 0.1 0\n1e-12 0.2 1e-12\n"),
                       ("row of another width", "0 0.1 0 0.2\n1e-12 0.2\n")):
        with open(bad, "w") as stream:
            stream.write(body)
        expect_error(name, read_wave, bad)
    with open(bad, "w") as stream:
        stream.write("".join(f"{n}e-12 {n} {n}e-12 {-n}\n" for n in range(120)))
    waves = read_waves(bad)
    check("wave pairs read", len(waves), 2, 0)
    check("second wave value", waves[1][5][1], -5.0, 0)
    with open(bad, "w") as stream:
        stream.write("".join(f"{t}e-12 {t - 60.5}\n" for t in list(range(61)) + [60] + list(range(61, 120))))
    repeated = read_wave(bad)
    check("repeated time point read once", len(repeated), 120, 0)
    check("crossing across a repeated time point (ps)", 1e12 * rising_edges(repeated)[0], 60.5, 1e-6)
    os.remove(bad)
    expect_error("edge count mismatch", step_figures, held, stepped[:-1], t_switch)
    moved = [t + (1e-12 if t < t_switch else 0.0) for t in stepped]
    expect_error("runs differ before the step", step_figures, held, moved, t_switch)
    expect_error("runs end before the step settles", step_figures, held[:6], stepped[:6], t_switch)
    expect_error("larger of nothing", larger, [])
    for body, scale in ((".param wire_scale=2.0\n", 2.0), (".param vdd=0.7 wire_scale={1}\n", 1.0)):
        with open(bad, "w") as stream:
            stream.write(body)
        check(f"wire scale of '{body.strip()}'", header_wire_scale(bad), scale, 0)
    with open(bad, "w") as stream:
        stream.write(".param vdd=0.7\n")
    expect_error("header without wire_scale", header_wire_scale, bad)
    os.remove(bad)

    if failures:
        for failure in failures:
            print(f"ring: self-test FAILED: {failure}", file=sys.stderr)
        return 1
    log("self-test passed")
    return 0


def main():
    parser = argparse.ArgumentParser(description="ring DCO coverage bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--no-steps", action="store_true", help="skip the step runs")
    parser.add_argument("--self-test", action="store_true", help="check the measurement code only")
    args = parser.parse_args()
    if args.self_test:
        return self_test()
    try:
        header, netlist, workdir = setup(args.corner)
        log(f"running {BANDS} bands at fine 0 and {FINE_MAX} in {workdir}")
        ends, band_ppm = band_ends(header, netlist, workdir)
        for band in range(BANDS):
            low, high = ends[band]
            log(f"band {band:2d}: {low / 1e9:.6f} .. {high / 1e9:.6f} GHz")
        log(f"{CPU['decks']} band decks, {CPU['seconds']:.0f} CPU s")
        target = TARGET_GHZ * 1e9
        span = coverage(ends, target)
        if not span[2]:
            log(f"no band holds {TARGET_GHZ} GHz, reporting the nearest covered range")
        print(f"coverage_low_ghz = {span[0] / 1e9:.4f}")
        print(f"coverage_high_ghz = {span[1] / 1e9:.4f}")
        overlap = min((ends[b][1] - ends[b + 1][0]) / (ends[b + 1][1] - ends[b + 1][0])
                      for b in range(BANDS - 1))
        print(f"band_overlap_min = {overlap:.3f}")
        # The rows at doubled wire loads hold the coverage only, so the steps run at single wire loads.
        wire_scale = header_wire_scale(header)
        if wire_scale != 1.0:
            log(f"wire_scale {wire_scale:g}: coverage only, the steps are measured at single wire loads")
        if not args.no_steps and wire_scale == 1.0:
            log(f"stepping the codes against held runs, {CPU['decks']} decks so far")
            ppm, phase = run_steps(header, netlist, workdir, ends, target)
            ppm.update(band_ppm)
            summary = step_summary(ppm, phase)
            for name, value in summary.items():
                print(f"{name} = {value:.{2 if name.endswith('_ps') else 1}f}")
        print(f"bands = {len(ends)}")
        log(f"{CPU['decks']} decks, {CPU['seconds']:.0f} CPU s")
    except (BenchError, OSError) as error:
        print(f"ring: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
