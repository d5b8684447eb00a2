#!/usr/bin/env python3
# Slicer offset bench

import argparse
import math
import random
import re
import resource
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise as char  # noqa: E402
import corner_env  # noqa: E402

CELLS = ["rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga", "tap_ladder", "slicer"]
CHAIN_CELLS = ("rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga", "tap_ladder")
LANE = ROOT / "circuits" / "lane.sp"

SEEDS = range(1, 31)
SIGMA_ONE_FIN_V = 0.020

# register codes: the logic's reset values, at which the first offset pass runs
PEAK = 5
GAIN = 8
MON = 16

# phase 0's slicers and their thresholds in units of Delta; the monitor sits at 2 Delta + MON x Delta/16
PHASE = 0
KINDS = {"lo": -2.0, "mid": 0.0, "hi": 2.0, "mon": 2.0 + MON / 16}

# far end at 0 V differential, 50 ohm a side
SOURCE_CM = 0.35
SOURCE_OHMS = 50
# stand-in for the ring's bias input on the bias_gen output that the bench leaves open
BIAS_STANDIN = "{15k*rscale}"

# slicer decks: one rising edge of a 4 GHz bench clock shaped like clk0 at tt (24 ps from 0 to 100%)
PERIOD_PS = 250.0
CLOCK_RAMP_PS = 24.0
CLOCK_AT_PS = 30.0
CLOCK_OHMS = 100
STOP_PS = CLOCK_AT_PS + 0.45 * PERIOD_PS
# A decision that has not settled by the falling clock edge is read again where the first retimer rank
# captures it, six ring phases after the slicer's own edge.
RETIMER_STOP_PS = CLOCK_AT_PS + 6 * PERIOD_PS / 8
HELD_AT_PS = CLOCK_AT_PS - CLOCK_RAMP_PS / 2 - 2
# 2 ps puts a threshold within 0.02 mV of that at 0.5 ps steps, at 40% of the CPU time
TMAX_PS = 2.0
TAP_OHMS = char.SLICER_OHMS

# bisections in mV: 1 mV untrimmed, 0.25 mV trimmed and wide
UNTRIMMED_SPAN_MV = 128.0
UNTRIMMED_STEPS = 8
TRIMMED_BELOW_MV = 5.0
TRIMMED_ABOVE_MV = 3.0
TRIMMED_STEPS = 5
WIDE_SPAN_MV = 256.0
WIDE_STEPS = 11

# decisions a step of the first pass
WINDOW = 128

# The latch's held state moves the next threshold by up to 2 mV, so every threshold is taken after a 1
# and after a 0. A threshold after a 1 at or above the one after a 0 makes a noiseless window alternate
# between them, which the logic's majority reads as 0, so the search decides after a 1 alone.
PRIORS = (1, 0)
HYSTERESIS_TOLERANCE_MV = 0.5
# the threshold after a 0 is bisected below the one after a 1, to 0.5 mV untrimmed and 0.25 mV trimmed
AFTER_ZERO_BELOW_MV = 3.25
AFTER_ZERO_ABOVE_MV = 0.75
AFTER_ZERO_STEPS = {"untrimmed": 3, "trimmed": 4}


class OffsetError(Exception):
    pass


def say(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


def own_cpu():
    mine = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return mine.ru_utime + mine.ru_stime + children.ru_utime + children.ru_stime


# Netlists

def read_subckts(text):
    """Return {name: (header tokens, element token lists)} with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise OffsetError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise OffsetError(f"subcircuit {current[0]} has no .ends")
            if len(tokens) < 2:
                raise OffsetError("a .subckt line has no name")
            current = (tokens[1], tokens, [])
        elif head == ".ends":
            if current is None:
                raise OffsetError(".ends outside a subcircuit")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(tokens)
    if current is not None:
        raise OffsetError(f"subcircuit {current[0]} has no .ends")
    return subckts


def ports_of(subckts, cell):
    if cell not in subckts:
        raise OffsetError(f"subcircuit {cell} is not defined")
    return [t for t in subckts[cell][0][2:] if "=" not in t]


def instance_nodes(tokens):
    """Nodes and cell of an X line."""
    words = [t for t in tokens[1:] if "=" not in t]
    if len(words) < 2:
        raise OffsetError(f"{tokens[0]} names no nodes")
    return words[:-1], words[-1]


def fins_of(tokens):
    found = [t.split("=", 1)[1] for t in tokens[1:] if t.lower().startswith("nfin=")]
    if len(found) != 1:
        raise OffsetError(f"{tokens[0]} has {len(found)} nfin settings")
    try:
        fins = float(found[0])
    except ValueError:
        raise OffsetError(f"{tokens[0]} has nfin={found[0]}")
    if fins < 1 or fins != int(fins):
        raise OffsetError(f"{tokens[0]} has nfin={found[0]}")
    return int(fins)


def threshold_shift(seed, path, fins):
    """delvtrand of one device in volts, drawn from its own stream so that other devices do not move it."""
    return random.Random(f"offset {seed} {path}").gauss(0.0, SIGMA_ONE_FIN_V / math.sqrt(fins))


def mismatched(subckts, cell, path, seed, out):
    """Write a copy of cell with delvtrand on every device into out and return its name.

    Each instance below it gets a copy of its own, named after its path."""
    header, elements = subckts[cell]
    name = f"{cell}_s{seed:02d}_{re.sub(r'[^a-z0-9]', '_', path.lower())}"
    body = []
    for tokens in elements:
        kind = tokens[0][0].upper()
        if kind == "N":
            if any(t.lower().startswith("delvtrand=") for t in tokens):
                raise OffsetError(f"{tokens[0]} in {cell} already sets delvtrand")
            shift = threshold_shift(seed, f"{path}.{tokens[0]}", fins_of(tokens))
            body.append(" ".join(tokens + [f"delvtrand={shift:.6e}"]))
        elif kind == "X":
            nodes, child = instance_nodes(tokens)
            if child not in subckts:
                raise OffsetError(f"{tokens[0]} in {cell} uses {child}, which is not defined")
            copy = mismatched(subckts, child, f"{path}.{tokens[0]}", seed, out)
            params = [t for t in tokens[1:] if "=" in t]
            body.append(" ".join([tokens[0]] + nodes + [copy] + params))
        else:
            body.append(" ".join(tokens))
    out.append(" ".join([".subckt", name] + header[2:]))
    out.extend(body)
    out.append(f".ends {name}")
    return name


def trim_width(ports):
    """Number of trim pins, which must be trim0 up to trim<width-1>."""
    bits = sorted(int(m.group(1)) for m in (re.fullmatch(r"trim(\d+)", p) for p in ports) if m)
    if not bits or bits != list(range(len(bits))):
        raise OffsetError(f"slicer trim pins are {bits}, not trim0 upward")
    return len(bits)


def pin_bits(code, width):
    """Trim pins of the logic's search code, which counts from 0 with the untrimmed slicer at the middle."""
    if not 0 <= code < 1 << width:
        raise OffsetError(f"trim code {code} outside {width} bits")
    return code ^ (1 << (width - 1))


def bus_width(ports, prefix):
    return sum(1 for p in ports if re.fullmatch(rf"{prefix}\d+", p))


# Trim search of the logic

def search_step(code, step, ones, window=WINDOW):
    """Code after the window of trial bit step: the bit stays when more than half the decisions are 1."""
    if ones <= window // 2:
        code &= ~(1 << step)
    if step:
        code |= 1 << (step - 1)
    return code


def saturated(code, ones, width, window=WINDOW):
    top = (1 << width) - 1
    return (code == top and ones > window - window // 8) or (code == 0 and ones < window // 8)


def trim_search(count, width, window=WINDOW):
    """Trial codes, final code and failure of the logic's search, with count(code) the ones of a window."""
    code = 1 << (width - 1)
    trials = []
    for step in range(width - 1, -1, -1):
        trials.append(code)
        code = search_step(code, step, count(code), window)
    return trials, code, saturated(code, count(code), width, window)


def search_all(decide, kinds, width):
    """The search on every slicer at once, with decide({kind: code}) -> {kind: 0 or 1}.

    A noiseless deck decides alike on every sample, so a window holds all ones or none. The check
    window can only fail at either end of the range, so it is run there alone."""
    codes = {kind: 1 << (width - 1) for kind in kinds}
    trials = {kind: [] for kind in kinds}
    for step in range(width - 1, -1, -1):
        decisions = decide(dict(codes))
        for kind in kinds:
            trials[kind].append(codes[kind])
            codes[kind] = search_step(codes[kind], step, WINDOW * decisions[kind])
    failed = dict.fromkeys(kinds, False)
    ends = [kind for kind in kinds if codes[kind] in (0, (1 << width) - 1)]
    if ends:
        decisions = decide(dict(codes))
        for kind in ends:
            failed[kind] = saturated(codes[kind], WINDOW * decisions[kind], width)
    return trials, codes, failed


# Bisection

def bisect(decide, brackets, steps):
    """Input where every slicer's decision turns from 0 to 1, with decide({kind: volts}) -> {kind: 0 or 1}.

    Returns {kind: threshold or None}. An end that no step decided is decided once at the end, and a
    threshold outside its bracket gives None."""
    low = {kind: b[0] for kind, b in brackets.items()}
    high = {kind: b[1] for kind, b in brackets.items()}
    for kind, (a, b) in brackets.items():
        if not a < b:
            raise OffsetError(f"{kind}: empty bracket {a} to {b}")
    for _ in range(steps):
        mids = {kind: (low[kind] + high[kind]) / 2 for kind in brackets}
        decisions = decide(mids)
        for kind in brackets:
            if decisions[kind]:
                high[kind] = mids[kind]
            else:
                low[kind] = mids[kind]
    ends = {}
    for kind, (a, b) in brackets.items():
        if low[kind] == a:
            ends[kind] = (a, 0)
        elif high[kind] == b:
            ends[kind] = (b, 1)
    result = {kind: (low[kind] + high[kind]) / 2 for kind in brackets}
    if ends:
        probe = {kind: (low[kind] + high[kind]) / 2 for kind in brackets}
        probe.update({kind: value for kind, (value, _) in ends.items()})
        decisions = decide(probe)
        for kind, (_, expected) in ends.items():
            if decisions[kind] != expected:
                result[kind] = None
    return result


def decision(values, key, vdd, settled=True):
    """1 when q ends above qb by half the supply, 0 when below; anything else is an error, or None
    where the decision may still be settling."""
    if key not in values:
        raise OffsetError(f"{key} is missing")
    value = values[key]
    if not isinstance(value, float) or not math.isfinite(value):
        raise OffsetError(f"{key} = {value}")
    if value > 0.5 * vdd:
        return 1
    if value < -0.5 * vdd:
        return 0
    if not settled:
        return None
    raise OffsetError(f"{key} = {value:.4f} V: the slicer has not decided")


# Operating points

def operating_point(values, kinds):
    """Slicer inputs in both modes and Delta, in mV, from the figures of the chain deck."""
    point = {}
    for key in ["delta_p", "delta_n"] + [f"{what}_{mode}_{kind}" for kind in kinds for mode in ("op", "cal")
                                         for what in ("vs", "cm")]:
        value = values.get(key)
        if not isinstance(value, float) or not math.isfinite(value):
            raise OffsetError(f"chain deck: {key} is {'missing' if value is None else value}")
        point[key] = value
    point["delta"] = (point["delta_p"] + point["delta_n"]) / 2
    if not point["delta"] > 0:
        raise OffsetError(f"chain deck: Delta is {point['delta']:.3f} mV")
    return point


def threshold_error(threshold_mv, input_mv, units, delta_mv):
    """Signed error of a slicer's threshold at the tap string tops against (k-m) Delta.

    The slicer takes 1 when its input plus the signal at the string tops passes its own threshold, so
    the threshold at the string tops is its own threshold less its input at zero signal."""
    return threshold_mv - input_mv - units * delta_mv


def worst(values):
    """The value of largest size, with its sign."""
    if not values:
        raise OffsetError("no values to pick a worst from")
    return max(values, key=abs)


def spread(values):
    """Mean, standard deviation, smallest and largest of at least two values."""
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise OffsetError(f"cannot take the spread of {values}")
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


# Decks

class Lane:
    """Chain and slicer instances of the lane, with the ports they reach."""

    def __init__(self, subckts):
        if "lane" not in subckts:
            raise OffsetError(f"{LANE} defines no lane")
        self.ports = ports_of(subckts, "lane")
        self.instances = {}
        for tokens in subckts["lane"][1]:
            if tokens[0][0].upper() != "X":
                continue
            nodes, cell = instance_nodes(tokens)
            if cell in CHAIN_CELLS or cell == "slicer":
                self.instances[tokens[0]] = (nodes, cell)
        for cell in CHAIN_CELLS:
            if sum(1 for _, c in self.instances.values() if c == cell) != 1:
                raise OffsetError(f"the lane holds no single {cell}")
        self.slicers = {kind: f"Xs_d{PHASE}_{kind}" for kind in KINDS}
        for name in self.slicers.values():
            if name not in self.instances:
                raise OffsetError(f"the lane holds no {name}")

    def of(self, cell):
        return next(name for name, (_, c) in self.instances.items() if c == cell)

    def nets(self, name, cells):
        nodes, cell = self.instances[name]
        ports = ports_of(cells, cell)
        if len(ports) != len(nodes):
            raise OffsetError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        return dict(zip(ports, nodes))


def chain_deck(env, lane, cells, copies_file, copies, seed, mode):
    """Operating point of the chain, ladder and slicers in operating mode ("op") or calibration mode ("cal"),
    which also writes every node voltage for the next seed's start."""
    if mode not in ("op", "cal"):
        raise OffsetError(f"unknown mode {mode}")
    ladder = lane.nets(lane.of("tap_ladder"), cells)
    for port in ("vp", "vn", "midp", "midn"):
        if port not in ladder:
            raise OffsetError(f"tap_ladder has no {port} port")
    used = {}
    for name in lane.instances:
        for port, net in lane.nets(name, cells).items():
            used.setdefault(net, set()).add((name, port))

    # calibration control from the blocks' own cal ports
    cal_nets = sorted({net for net, where in used.items() for _, port in where if port == "cal"})
    if not cal_nets:
        raise OffsetError("no chain block has a cal port")
    clocks = sorted({net for net, where in used.items() for name, port in where
                     if port == "clk" and lane.instances[name][1] == "slicer"})
    trims = sorted({net for net, where in used.items() for name, port in where
                    if re.fullmatch(r"trim\d+", port) and lane.instances[name][1] == "slicer"})

    lines = [f"offset chain seed {seed} {mode}", *char.includes(env), f".include {copies_file}",
             f".param cal_level={int(mode == 'cal')}", "Vdd vdd 0 {vdd}",
             "* far end at 0 V differential",
             f"Vsrcp srcp 0 {SOURCE_CM}", f"Vsrcn srcn 0 {SOURCE_CM}",
             f"Rsrcp srcp rxp {SOURCE_OHMS}", f"Rsrcn srcn rxn {SOURCE_OHMS}",
             "* host reference", "Vbench vbench 0 {vdd}", "Iref vbench iref {20u/rscale}",
             "* register codes, clocks low and trims at zero",
             *char.static_bits("peak", PEAK, bus_width(lane.ports, "peak")),
             *char.static_bits("gain", GAIN, bus_width(lane.ports, "gain")),
             *char.static_bits("mon", MON, bus_width(lane.ports, "mon"))]
    lines += [f"Vcal_{net} {net} 0 {{cal_level*vdd}}" for net in cal_nets]
    lines += [f"Vhold_{net} {net} 0 0" for net in clocks + trims]
    driven = {"vdd", "vss", "rxp", "rxn", "iref", *cal_nets, *clocks, *trims}
    driven |= {p for p in lane.ports if re.fullmatch(r"(peak|gain|mon)\d+", p)}
    for net in used:
        if net in lane.ports and net not in driven:
            raise OffsetError(f"lane port {net} reaches the chain and the bench does not drive it")
    bias = lane.of("bias_gen")
    for port, net in lane.nets(bias, cells).items():
        if net not in lane.ports and len(used[net]) == 1:
            lines.append(f"Rstandin_{net} {net} 0 {BIAS_STANDIN}")

    lines.append("* chain, ladder and slicers as the lane connects them")
    for name, (nodes, cell) in lane.instances.items():
        renamed = copies.get(name, cell)
        lines.append(" ".join([name] + ["0" if n == "vss" else n for n in nodes] + [renamed]))

    lines += ["*OPTIONS*", ".control", "op", f"print all > {chain_voltages(seed, mode)}"]
    if mode == "op":
        lines += [f"let delta_p = 500*(v({ladder['vp']}) - v({ladder['midp']}))",
                  f"let delta_n = 500*(v({ladder['vn']}) - v({ladder['midn']}))",
                  'echo "delta_p = $&delta_p"', 'echo "delta_n = $&delta_n"']
    for kind, name in lane.slicers.items():
        pins = lane.nets(name, cells)
        p, n = pins["inp"], pins["inn"]
        lines += [f"let vs_{mode}_{kind} = 1000*(v({p}) - v({n}))",
                  f"let cm_{mode}_{kind} = 500*(v({p}) + v({n}))",
                  f'echo "vs_{mode}_{kind} = $&vs_{mode}_{kind}"', f'echo "cm_{mode}_{kind} = $&cm_{mode}_{kind}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chain_voltages(seed, mode):
    return f"chain_s{seed:02d}_{mode}_voltages.txt"


def nodeset_from(voltages, path):
    """Write the node voltages that print all wrote as nodesets, and return the file's name."""
    if not Path(voltages).is_file():
        raise OffsetError(f"{Path(voltages).name} is missing")
    lines = []
    for line in Path(voltages).read_text(errors="replace").splitlines():
        found = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if not found or "#" in found.group(1):
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise OffsetError(f"{Path(voltages).name}: garbled line {line.strip()[:60]}")
        if not math.isfinite(value):
            raise OffsetError(f"{Path(voltages).name}: {found.group(1)} = {value}")
        lines.append(f".nodeset v({found.group(1)})={value:.9g}")
    if not lines:
        raise OffsetError(f"{Path(voltages).name} holds no node voltage")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path).name


def slicer_deck(env, slicer_ports, width, title, copies_file, settings, stop_ps=STOP_PS):
    """One decision of each slicer, each on its own clock, inputs and trim pins, from a held latch state.

    settings: {label: (cell, common mode mV, input mV, search code, previous decision)}."""
    lines = [title, *char.includes(env, cells=False), f".include {copies_file}", "Vdd vdd 0 {vdd}"]
    high = PERIOD_PS / 2 - CLOCK_RAMP_PS
    for label, (cell, cm_mv, vin_mv, code, prior) in settings.items():
        pins = pin_bits(code, width)
        nets = {"inp": f"inp_{label}", "inn": f"inn_{label}", "clk": f"clk_{label}", "q": f"q_{label}",
                "qb": f"qb_{label}", "vdd": "vdd", "vss": "0"}
        nets.update({f"trim{k}": f"trim_{label}{k}" for k in range(width)})
        missing = [p for p in slicer_ports if p not in nets]
        if missing:
            raise OffsetError(f"the bench does not drive slicer ports {missing}")
        lines += [f"* {label}",
                  f"Vclk_{label} clkd_{label} 0 PULSE(0 {{vdd}} {CLOCK_AT_PS - CLOCK_RAMP_PS / 2:.3f}p "
                  f"{CLOCK_RAMP_PS:.3f}p {CLOCK_RAMP_PS:.3f}p {high:.3f}p {PERIOD_PS:.3f}p)",
                  f"Rclk_{label} clkd_{label} clk_{label} {CLOCK_OHMS}",
                  f"Vtp_{label} tp_{label} 0 {(cm_mv + vin_mv / 2) / 1000:.9f}",
                  f"Vtn_{label} tn_{label} 0 {(cm_mv - vin_mv / 2) / 1000:.9f}",
                  f"Rtp_{label} tp_{label} inp_{label} {TAP_OHMS}",
                  f"Rtn_{label} tn_{label} inn_{label} {TAP_OHMS}",
                  *[f"Vtrim_{label}{k} trim_{label}{k} 0 {char.level((pins >> k) & 1)}" for k in range(width)],
                  " ".join([f"X_{label}"] + [nets[p] for p in slicer_ports] + [cell]),
                  f"Cq_{label} q_{label} 0 {{1f*cscale}}", f"Cqb_{label} qb_{label} 0 {{1f*cscale}}",
                  f"Cw_inp_{label} inp_{label} 0 {{0.15f*wire_scale}}",
                  f"Cw_inn_{label} inn_{label} 0 {{0.15f*wire_scale}}",
                  f".ic v(q_{label})={env.vdd * prior:g} v(qb_{label})={env.vdd * (1 - prior):g}"]
    lines += ["*OPTIONS*", f".tran {TMAX_PS / 2:g}p {stop_ps:g}p 0 {TMAX_PS:g}p", ".control", "run",
              "let last = length(time) - 1"]
    for label in settings:
        lines += [f"let held_{label} = v(q_{label}) - v(qb_{label})",
                  f"meas tran start_{label} find held_{label} at={HELD_AT_PS:g}p",
                  f"let decision_{label} = held_{label}[last]",
                  f'echo "decision_{label} = $&decision_{label}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Slicers:
    """Decision runs of a group of slicers.

    A run with the trims of the one before starts Newton from that run's operating point. Once a
    trim bit has moved, that start falls back to gmin stepping (about 700 iterations), so a cold run
    takes source stepping (about 75)."""

    def __init__(self, runner, env, slicer_ports, width, copies_file, cells, prefix):
        self.runner, self.env = runner, env
        self.ports, self.width = slicer_ports, width
        self.copies_file, self.cells, self.prefix = copies_file, cells, prefix
        self.count = 0
        self.nodeset = None
        self.codes = None

    def decide(self, settings):
        """{label: (common mode mV, input mV, search code, previous decision)} -> {label: 0 or 1}"""
        name = f"slicer_{self.prefix}_{self.count:02d}"
        self.count += 1
        full = {label: (self.cells[label], *setting) for label, setting in settings.items()}
        deck = slicer_deck(self.env, self.ports, self.width, f"slicer decisions {self.prefix} run {self.count}",
                           self.copies_file, full)
        keys = [f"{what}_{label}" for label in settings for what in ("start", "decision")]
        codes = {label: setting[2:] for label, setting in settings.items()}
        if codes != self.codes:
            self.nodeset, self.codes = None, codes
        values, _ = self.runner.run(name, deck, figures=keys, source_first=True, nodeset=self.nodeset)
        if self.nodeset is None:
            self.nodeset = char.write_nodeset(self.runner.workdir, name)
        for label, setting in settings.items():
            if decision(values, f"start_{label}", self.env.vdd) != setting[3]:
                raise OffsetError(f"{name}: {label} did not start from its held decision {setting[3]}")
        decided = {label: decision(values, f"decision_{label}", self.env.vdd, settled=False) for label in settings}
        if None in decided.values():
            late = [label for label, value in decided.items() if value is None]
            say(f"{name}: {', '.join(late)} still deciding at {STOP_PS:g} ps, reading again at {RETIMER_STOP_PS:g} ps")
            deck = slicer_deck(self.env, self.ports, self.width, f"slicer decisions {self.prefix} run {self.count} late",
                               self.copies_file, full, RETIMER_STOP_PS)
            values, _ = self.runner.run(f"{name}_late", deck, figures=keys, source_first=True, nodeset=self.nodeset)
            decided = {label: decision(values, f"decision_{label}", self.env.vdd) for label in settings}
        return decided


def thresholds(group, fixed, brackets, steps):
    """Thresholds in mV, with fixed {label: (common mode mV, code, previous decision)}, widened once where
    the bracket missed."""
    def decide(vin):
        return group.decide({k: (cm, vin[k], code, prior) for k, (cm, code, prior) in fixed.items()})

    found = bisect(decide, brackets, steps)
    missed = [label for label, value in found.items() if value is None]
    if missed:
        say(f"{group.prefix}: {', '.join(missed)} outside the first bracket, widening to +-{WIDE_SPAN_MV:g} mV")
        wide = {label: (-WIDE_SPAN_MV, WIDE_SPAN_MV) for label in fixed}
        again = bisect(decide, wide, WIDE_STEPS)
        for kind in missed:
            if again[kind] is None:
                raise OffsetError(f"{group.prefix} {kind}: threshold outside +-{WIDE_SPAN_MV:g} mV")
            found[kind] = again[kind]
    return found


def both_thresholds(group, fixed, brackets, steps, zero_steps):
    """Thresholds after a 1 and after a 0 of every kind, with fixed {kind: (common mode mV, code)}.

    The threshold after a 0 is sought close below the one after a 1."""
    after_one = thresholds(group, {f"{kind}1": (cm, code, 1) for kind, (cm, code) in fixed.items()},
                           {f"{kind}1": bracket for kind, bracket in brackets.items()}, steps)
    after_zero = thresholds(group, {f"{kind}0": (cm, code, 0) for kind, (cm, code) in fixed.items()},
                            {f"{kind}0": (after_one[f"{kind}1"] - AFTER_ZERO_BELOW_MV,
                                          after_one[f"{kind}1"] + AFTER_ZERO_ABOVE_MV) for kind in fixed},
                            zero_steps)
    return {**after_one, **after_zero}


def seed_run(runner, env, lane, cells, slicer_ports, width, seed, starts):
    """Every figure of one seed, per slicer kind.

    starts holds a nodeset of each mode's operating point, which the first seed writes for the others:
    at ss_cold the chain takes 11 to 17 CPU s from zero and under 0.5 s from another seed's point."""
    copies, text = {}, []
    for name, (_, cell) in lane.instances.items():
        if cell in CHAIN_CELLS or name in lane.slicers.values():
            copies[name] = mismatched(cells, cell, name, seed, text)
    copies_file = f"cells_s{seed:02d}.sp"
    (runner.workdir / copies_file).write_text("\n".join(text) + "\n")

    # operating points in both modes
    values = {}
    for mode in ("op", "cal"):
        found, _ = runner.run(f"chain_s{seed:02d}_{mode}", chain_deck(env, lane, cells, copies_file, copies, seed, mode),
                              source_first=True, nodeset=starts.get(mode))
        values.update(found)
        if mode not in starts:
            starts[mode] = nodeset_from(runner.workdir / chain_voltages(seed, mode),
                                        runner.workdir / f"chain_{mode}_nodeset.sp")
    point = operating_point(values, KINDS)
    delta = point["delta"]

    labels = {f"{kind}{prior}": (kind, prior) for kind in KINDS for prior in PRIORS}
    group = Slicers(runner, env, slicer_ports, width, copies_file,
                    {label: copies[lane.slicers[kind]] for label, (kind, _) in labels.items()}, f"s{seed:02d}")
    zero = 1 << (width - 1)

    # own thresholds at trim zero in operating mode
    untrimmed = both_thresholds(group, {kind: (point[f"cm_op_{kind}"], zero) for kind in KINDS},
                                dict.fromkeys(KINDS, (-UNTRIMMED_SPAN_MV, UNTRIMMED_SPAN_MV)), UNTRIMMED_STEPS,
                                AFTER_ZERO_STEPS["untrimmed"])

    # trim search in calibration mode
    def search_decide(trial):
        decided = group.decide({f"{k}1": (point[f"cm_cal_{k}"], point[f"vs_cal_{k}"], trial[k], 1) for k in KINDS})
        return {k: decided[f"{k}1"] for k in KINDS}

    _, codes, failed = search_all(search_decide, list(KINDS), width)

    # trimmed thresholds in operating mode
    trimmed = both_thresholds(group, {kind: (point[f"cm_op_{kind}"], codes[kind]) for kind in KINDS},
                              {kind: (point[f"vs_cal_{kind}"] - TRIMMED_BELOW_MV,
                                      point[f"vs_cal_{kind}"] + TRIMMED_ABOVE_MV) for kind in KINDS}, TRIMMED_STEPS,
                              AFTER_ZERO_STEPS["trimmed"])

    result = {"delta": delta, "cm_mid": point["cm_op_mid"], "slicers": {}}
    for kind, units in KINDS.items():
        vs_op = point[f"vs_op_{kind}"]
        hysteresis = trimmed[f"{kind}1"] - trimmed[f"{kind}0"]
        if hysteresis < -HYSTERESIS_TOLERANCE_MV:
            raise OffsetError(f"seed {seed} {kind}: the threshold after a 0 lies {-hysteresis:.2f} mV above the one "
                              "after a 1, so a noiseless window holds its state and the search's majority is not "
                              "the decision after a 1")
        result["slicers"][kind] = {
            "own": [untrimmed[f"{kind}{prior}"] for prior in PRIORS], "chain": point[f"vs_cal_{kind}"],
            "code": codes[kind] - zero, "failed": failed[kind], "hysteresis": hysteresis,
            "placed": trimmed[f"{kind}1"] - point[f"vs_cal_{kind}"],
            "untrimmed": [threshold_error(untrimmed[f"{kind}{prior}"], vs_op, units, delta) for prior in PRIORS],
            "trimmed": [threshold_error(trimmed[f"{kind}{prior}"], vs_op, units, delta) for prior in PRIORS]}
    return result


def trim_range(runner, env, cells, slicer_ports, width, cm_mv):
    """Smaller one-sided reach of the trim in mV, on the slicer without mismatch at the given common mode."""
    zero, top = 1 << (width - 1), (1 << width) - 1
    codes = {"low": 0, "zero": zero, "high": top}
    group = Slicers(runner, env, slicer_ports, width, env.netlist, dict.fromkeys(codes, "slicer"), "range")
    found = thresholds(group, {label: (cm_mv, code, 1) for label, code in codes.items()},
                       dict.fromkeys(codes, (-WIDE_SPAN_MV, WIDE_SPAN_MV)), WIDE_STEPS)
    say(f"trim at the ends: {found['low']:+.2f} mV at code {-zero}, {found['zero']:+.2f} at 0, "
        f"{found['high']:+.2f} at {top - zero}")
    return min(found["high"] - found["zero"], found["zero"] - found["low"])


def summary(results, reach_mv):
    """Figures of every seed taken together."""
    slicers = [s for r in results for s in r["slicers"].values()]
    centres = [statistics.fmean(s["untrimmed"]) for s in slicers]
    deltas = [r["delta"] for r in results]
    _, untrimmed_sigma, _, _ = spread(centres)
    delta_mean, delta_sigma, delta_min, delta_max = spread(deltas)
    hysteresis = [s["hysteresis"] for s in slicers]
    figures = {"samples": len(results),
               "untrimmed_max_mv": abs(worst([e for s in slicers for e in s["untrimmed"]])),
               "untrimmed_sigma_mv": untrimmed_sigma,
               "trimmed_max_mv": abs(worst([e for s in slicers for e in s["trimmed"]])),
               "trim_range_mv": reach_mv,
               "trim_range_sigma_ratio": reach_mv / untrimmed_sigma,
               "slicer_sigma_mv": spread([statistics.fmean(s["own"]) for s in slicers])[1],
               "chain_sigma_mv": spread([r["slicers"]["mid"]["chain"] for r in results])[1],
               "delta_mean_mv": delta_mean,
               "delta_sigma_pct": 100 * delta_sigma / delta_mean,
               "delta_min_mv": delta_min,
               "delta_max_mv": delta_max,
               "hysteresis_min_mv": min(hysteresis),
               "hysteresis_max_mv": max(hysteresis),
               "trims_saturated": sum(s["failed"] for s in slicers)}
    for kind in KINDS:
        figures[f"trimmed_max_{kind}_mv"] = abs(worst([e for r in results for e in r["slicers"][kind]["trimmed"]]))
    return figures


def run(env, seeds=SEEDS):
    start = own_cpu()
    cells = read_subckts(Path(env.netlist).read_text())
    lane = Lane(read_subckts(LANE.read_text()))
    slicer_ports = ports_of(cells, "slicer")
    width = trim_width(slicer_ports)
    for cell in CHAIN_CELLS:
        ports_of(cells, cell)
    runner = char.Runner(env)
    say(f"{len(seeds)} seeds at {env.corner}, wire scale {env.wire_scale:g}, {width}-bit trim, in {env.workdir}")

    results = []
    starts = {}
    for seed in seeds:
        result = seed_run(runner, env, lane, cells, slicer_ports, width, seed, starts)
        results.append(result)
        say(f"seed {seed}: Delta {result['delta']:.2f} mV, "
            + ", ".join(f"{kind} {worst(s['untrimmed']):+.2f} / {worst(s['trimmed']):+.2f} mV at trim {s['code']:+d}"
                        + (" (saturated)" if s["failed"] else "") for kind, s in result["slicers"].items())
            + f", {own_cpu() - start:.0f} CPU s so far")

    mid_cm = statistics.fmean(r["cm_mid"] for r in results)
    figures = summary(results, trim_range(runner, env, cells, slicer_ports, width, mid_cm))
    worst_trimmed = max(((seed, kind, worst(s["trimmed"])) for seed, r in zip(seeds, results)
                         for kind, s in r["slicers"].items()), key=lambda t: abs(t[2]))
    placed = [s["placed"] for r in results for s in r["slicers"].values()]
    say(f"trimmed thresholds after a 1 lie {min(placed):+.2f} to {max(placed):+.2f} mV from the calibration input")
    say(f"largest trimmed error {worst_trimmed[2]:+.2f} mV on {worst_trimmed[1]} of seed {worst_trimmed[0]}")
    figures["cpu_s"] = own_cpu() - start
    say(f"{runner.decks} decks, {figures['cpu_s']:.0f} CPU s")
    return figures


def main():
    parser = argparse.ArgumentParser(description="slicer offset before and after trim over mismatch seeds")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run only the first seeds, for a quick look")
    args = parser.parse_args()
    if not 2 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 2 to {len(SEEDS)}")
    env = corner_env.load(args.corner, CELLS, "offset")
    try:
        figures = run(env, SEEDS[:args.seeds])
    except (OffsetError, char.CharError) as error:
        say(str(error))
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
