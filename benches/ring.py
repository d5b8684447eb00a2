#!/usr/bin/env python3
"""Ring DCO band coverage, fine and proportional steps, carry kick."""

import argparse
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
}
BANDS = 16
FINE_MAX = 1023
TARGET_GHZ = 4.0
MIN_FREQ_HZ = 1.5e9
HINT_MARGIN = 0.95

# Decks run one at a time, signoff runs benches and corners side by side
JOBS = 1

# Frequency decks
EN_PS = 200
SETTLE_PERIODS = 2.0
PERIODS = 3
PAIR_PERIODS = 6
TMAX_PS = 1.0

# Step decks
STEP_SETTLE_PS = 500
STEP_TMAX_PS = 1.0
STEP_MATCH_PS = 0.02
CODE_EDGE_PS = 20
CODE_OHMS = 100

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


class BenchError(Exception):
    pass


def log(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


def slowest_guess(band):
    """Return a frequency below every corner's band bottom, to size the run."""
    return 1.6e9 * 1.055 ** band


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


def level(bit):
    return "{vdd}" if bit else "0"


def code_source(name, before, after, t_switch=None):
    """Return a driver for one control bit, through the output resistance of a logic gate.

    With t_switch given the bit gets a PWL even when it holds its level, so a held run takes
    exactly the time steps of the run that steps it."""
    lines = [f"R{name} {name}_drv {name} {CODE_OHMS}\n"]
    if t_switch is None:
        lines.append(f"V{name} {name}_drv 0 {level(before)}\n")
    else:
        start, end = level(before), level(after)
        lines.append(f"V{name} {name}_drv 0 PWL(0 {start} {t_switch}p {start} "
                     f"{t_switch + CODE_EDGE_PS}p {end})\n")
    return "".join(lines)


def circuit_text(header, netlist, codes):
    """Return the common part of every deck: supplies, control bits, DCO, buffers and loads.

    codes maps every control bit name to a (before, after) pair."""
    text = ["ring run\n", f".include {header}\n", f".include {netlist}\n"]
    text.append("Vdd vdd 0 {vdd}\nVhalf half 0 {vdd/2}\n")
    text.append(f"Ven en_drv 0 PWL(0 0 {EN_PS}p 0 {EN_PS + CODE_EDGE_PS}p {{vdd}})\n")
    text.append(f"Ren en_drv en {CODE_OHMS}\n")
    # host reference through the bias mirrors, as in the lane, with the other outputs on stand-in loads
    text.append("Vbench vbench 0 {vdd}\nIref vbench iref {20u/rscale}\n")
    text.append("Xbias iref ib_ctle ib_vga ib_tap ibias vdd 0 bias_gen\n")
    text.append("".join(f"Rib_{name} ib_{name} 0 {{15k*rscale}}\n" for name in ("ctle", "vga", "tap")))
    for name, (before, after) in codes.items():
        text.append(code_source(name, before, after))
    phases = " ".join(f"ph{k}" for k in range(8))
    clocks = " ".join(f"clk{k}" for k in range(8))
    fines = " ".join(f"fine{k}" for k in range(10))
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


def code_bits(band, fine, fine_after=None, prop=(0, 0, 0), prop_after=None):
    """Return {bit name: (before, after)} for a code, or for a step between two codes."""
    fine_after = fine if fine_after is None else fine_after
    prop_after = prop if prop_after is None else prop_after
    bits = {}
    for bit in range(4):
        bits[f"band{bit}"] = ((band >> bit) & 1, (band >> bit) & 1)
    for bit in range(10):
        bits[f"fine{bit}"] = ((fine >> bit) & 1, (fine_after >> bit) & 1)
    for name, before, after in zip(("prop_up", "prop_dn", "prop_big"), prop, prop_after):
        bits[name] = (before, after)
    return bits


def settle_ps(freq_hint):
    """Return the start of the frequency window: the ring settles within 1 ppm two periods after en."""
    slowest = MIN_FREQ_HZ if freq_hint is None else freq_hint
    return EN_PS + CODE_EDGE_PS + round(1e12 * SETTLE_PERIODS / slowest)


def deck_text(header, netlist, band, fine, periods=PERIODS, freq_hint=None, prop=(0, 0, 0)):
    """Return a deck that runs the ring on one code and prints its frequency as freq_a.

    freq_hint must not exceed the ring frequency, or the window holds too few periods."""
    slowest = MIN_FREQ_HZ if freq_hint is None else freq_hint
    t_settle = settle_ps(freq_hint)
    t_stop = t_settle + round(1e12 * (periods + 1.2) / slowest)
    text = [circuit_text(header, netlist, code_bits(band, fine, prop=prop))]
    text.append(f".tran {TMAX_PS / 2}p {t_stop}p 0 {TMAX_PS}p\n")
    text.append(".control\nrun\n")
    text.append(f"meas tran t0a when v(clk0)=v(half) rise=1 from={t_settle}p\n")
    text.append(f"meas tran t1a when v(clk0)=v(half) rise={periods + 1} from={t_settle}p\n")
    text.append(f"let freq_a = {periods}/(t1a-t0a)\n")

    # Print twelve digits: the six of echo quantise the frequency in steps of about 2.6 ppm.
    text.append("set numdgt=12\nprint freq_a\n")
    text.append(f"meas tran vlow min v(clk0) from={t_settle}p\n")
    text.append(f"meas tran vhigh max v(clk0) from={t_settle}p\n")
    text.append("echo \"swing = $&vlow $&vhigh\"\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def step_deck_text(header, netlist, band, fine, fine_after, prop=(0, 0, 0), prop_after=None,
                   name="step", freq_hint=None):
    """Return a deck that steps the code once the ring has settled and writes clk0 to name.data.

    A held run is the same deck with fine_after equal to fine and prop_after equal to prop."""
    slowest = MIN_FREQ_HZ if freq_hint is None else freq_hint
    t_switch = settle_ps(freq_hint)
    bits = code_bits(band, fine, fine_after, prop, prop_after)
    stepped = {key: value for key, value in bits.items() if key.startswith(("fine", "prop"))}
    static = {key: value for key, value in bits.items() if key not in stepped}
    text = [circuit_text(header, netlist, static)]
    for key, (before, after) in stepped.items():
        text.append(code_source(key, before, after, t_switch))
    t_stop = t_switch + STEP_SETTLE_PS + round(1e12 * 1.5 / slowest)
    text.append(".options reltol=1e-4\n")
    text.append(f".tran {STEP_TMAX_PS / 2}p {t_stop}p 0 {STEP_TMAX_PS}p\n")
    text.append(".control\nrun\n")
    text.append("let d = v(clk0) - v(half)\n")
    text.append(f"wrdata {name}.data d\n")
    text.append(f"meas tran vlow min v(clk0) from={t_switch}p\n")
    text.append(f"meas tran vhigh max v(clk0) from={t_switch}p\n")
    text.append("echo \"swing = $&vlow $&vhigh\"\n")
    text.append(".endc\n.end\n")
    return "".join(text)


CPU = {"seconds": 0.0, "decks": 0}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(workdir, name, text):
    """Run one deck, retrying a failed operating point, and return its output."""
    path = os.path.join(workdir, f"{name}.sp")
    start = child_cpu()
    for options in OP_OPTIONS:
        with open(path, "w") as stream:
            stream.write(text.replace(".options rshunt=1e9 noopiter\n", f".options {options}\n"))
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                                capture_output=True, text=True, timeout=3600)
        output = result.stdout + result.stderr
        with open(os.path.join(workdir, f"{name}.log"), "w") as stream:
            stream.write(output)
        if result.returncode == 0 or not OP_FAILED.search(output):
            break
        log(f"{name}: operating point failed with '{options}', trying the next settings")
    CPU["seconds"] += child_cpu() - start
    CPU["decks"] += 1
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


FOUND = {}


def run_deck(workdir, name, text):
    """Run one frequency deck and return its figures, raising BenchError on any failure.

    A deck identical to one already run in this bench is not run again."""
    if (workdir, text) in FOUND:
        log(f"{name}: same deck as {FOUND[workdir, text][0]}, not run again")
        return dict(FOUND[workdir, text][1])
    output = run_ngspice(workdir, name, text)
    figures = {}
    for key, value in re.findall(r"^(freq_[ab]) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        figures[key] = float(value)
    if "freq_a" not in figures:
        raise BenchError(f"{name}: frequency measure missing, the window holds too few periods "
                         f"or the ring does not oscillate (see {name}.log)")
    for key, value in figures.items():
        if not (value > 0 and math.isfinite(value)):
            raise BenchError(f"{name}: {key} = {value} is not a frequency")
    FOUND[workdir, text] = (name, dict(figures))
    return figures


def run_many(workdir, jobs):
    """Run (name, text) frequency decks one after another and return their figures by name."""
    results = {}
    for name, text in jobs:
        results[name] = run_deck(workdir, name, text)
        log(f"{name} done")
    return results


def rising_edges(samples):
    """Return the rising zero crossings of [(t, v)], interpolated linearly."""
    edges = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < 0 <= v1 and t1 > t0:
            edges.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    return edges


def read_wave(path):
    """Return [(t, v)] from a wrdata file, raising BenchError on a missing or garbled one."""
    if not os.path.isfile(path):
        raise BenchError(f"{os.path.basename(path)} is missing")
    samples = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                t, v = float(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise BenchError(f"{os.path.basename(path)} line {number} is garbled: {line.strip()}")
            if not (math.isfinite(t) and math.isfinite(v)):
                raise BenchError(f"{os.path.basename(path)} line {number} is not finite")
            if samples and t < samples[-1][0]:
                raise BenchError(f"{os.path.basename(path)} line {number} goes back in time")
            samples.append((t, v))
    if len(samples) < 100:
        raise BenchError(f"{os.path.basename(path)} holds only {len(samples)} samples")
    return samples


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


def step_runs(header, netlist, workdir, band, fine, steps, prop=(0, 0, 0), freq_hint=None):
    """Run one held deck and one deck for each step, and return their figures by label.

    Every step starts from band, fine and prop; steps is [(label, fine_after, prop_after)]."""
    freq_hint = slowest_guess(band) if freq_hint is None else freq_hint
    tag = f"b{band:02d}_f{fine:04d}_p{''.join(str(bit) for bit in prop)}"
    held_name = f"held_{tag}"
    run_ngspice(workdir, held_name, step_deck_text(header, netlist, band, fine, fine, prop, prop,
                                                   name=held_name, freq_hint=freq_hint))
    held = rising_edges(read_wave(os.path.join(workdir, f"{held_name}.data")))
    t_switch = settle_ps(freq_hint) * 1e-12
    results = {}
    for label, fine_after, prop_after in steps:
        name = f"step_{tag}_{label}"
        run_ngspice(workdir, name, step_deck_text(header, netlist, band, fine, fine_after, prop,
                                                  prop_after, name=name, freq_hint=freq_hint))
        stepped = rising_edges(read_wave(os.path.join(workdir, f"{name}.data")))
        results[label] = step_figures(held, stepped, t_switch)
        shifts = " ".join(f"{shift * 1e12:+.2f}" for _, shift in results[label]["edges"])
        log(f"band {band} fine {fine} prop {prop}, {label}: clk0 edge shifts {shifts} ps")
    return results


def carry_phase_step(header, netlist, workdir, band, code, freq_hint=None):
    """Return the clk0 edge figures of step_figures when fine steps from code to code + 1.

    freq_hint, a frequency at or below the band's, sizes the runs."""
    if not 0 <= code < FINE_MAX:
        raise BenchError(f"carry code {code} is outside 0 to {FINE_MAX - 1}")
    return step_runs(header, netlist, workdir, band, code, [("up", code + 1, (0, 0, 0))],
                     freq_hint=freq_hint)["up"]


def frequency_steps(header, netlist, workdir, band, fine, prop, steps, freq_hint):
    """Return {label: ppm} for codes held against a base code, each run on its own.

    Every run has the same window, so the time step error of the window cancels in the ratio."""
    runs = [("base", fine, prop)] + list(steps)
    found = {}
    for label, run_fine, run_prop in runs:
        name = f"freq_b{band:02d}_f{run_fine:04d}_p{''.join(str(bit) for bit in run_prop)}"
        figures = run_deck(workdir, name, deck_text(header, netlist, band, run_fine,
                                                    periods=PAIR_PERIODS, freq_hint=freq_hint,
                                                    prop=run_prop))
        found[label] = figures["freq_a"]
    ppm = {label: 1e6 * (found[label] / found["base"] - 1) for label, _, _ in steps}
    for label, value in ppm.items():
        log(f"band {band} fine {fine} prop {prop}, {label}: {value:+.1f} ppm")
    return ppm


def larger(values):
    """Return the value of larger magnitude, keeping its sign."""
    if not values:
        raise BenchError("no value to compare")
    return max(values, key=abs)


def band_ends(header, netlist, workdir):
    """Return {band: (f_low, f_high)} in Hz, fine at 0 and at full scale.

    Bands run upward, and each run is sized from the band bottom below it. A run whose window
    proved too short is repeated with the long window."""
    ends = {}
    hint = slowest_guess(0)
    for band in range(BANDS):
        found = []
        for fine in (0, FINE_MAX):
            name = f"band{band:02d}_fine{fine:04d}"

            # The fine step runs at the bottom of band 0 and the top of band 15 reuse these two.
            periods = PAIR_PERIODS if (band, fine) in ((0, 0), (BANDS - 1, FINE_MAX)) else PERIODS
            try:
                figures = run_deck(workdir, name, deck_text(header, netlist, band, fine, periods,
                                                            freq_hint=hint))
            except BenchError as error:
                log(f"{error}; running {name} again with the long window")
                figures = run_deck(workdir, name + "_long", deck_text(header, netlist, band, fine))
            found.append(figures["freq_a"])
            hint = found[0]
        low, high = found
        if high <= low:
            raise BenchError(f"band {band}: fine code does not raise the frequency "
                             f"({low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
        ends[band] = (low, high)
        hint = low * HINT_MARGIN
    return ends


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


def run_steps(header, netlist, workdir, ends, target):
    """Return (ppm by label, phase figures by label) for the steps of the bench."""
    band = target_band(ends, target)
    code = operating_code(ends, band, target)
    hint = ends[band][0]
    off, up_big, dn_big = (0, 0, 0), (1, 0, 1), (0, 1, 1)
    ppm = {}
    ppm.update(frequency_steps(header, netlist, workdir, band, code, off,
                               [("fine_operating", code + 1, off), ("prop_big_up", code, up_big),
                                ("prop_big_dn", code, dn_big), ("prop_small_up", code, (1, 0, 0)),
                                ("prop_small_dn", code, (0, 1, 0))], hint))
    for step_band, fine, label, step_hint in (
            (band, 511, "fine_carry_511", hint), (band, 255, "fine_carry_255", hint),
            (0, 0, "fine_band0_bottom", slowest_guess(0)),
            (BANDS - 1, FINE_MAX - 1, "fine_band15_top", ends[BANDS - 1][0])):
        ppm.update(frequency_steps(header, netlist, workdir, step_band, fine, off,
                                   [(label, fine + 1, off)], step_hint))
    phase = {}
    for fine, label in ((511, "carry_511"), (255, "carry_255")):
        phase[label] = carry_phase_step(header, netlist, workdir, band, fine, hint)
    return ppm, phase


def step_summary(ppm, phase):
    """Return the printed figures from the step results, ppm and ps."""
    for label in ("fine_carry_511", "fine_carry_255", "prop_big_up", "prop_big_dn", "prop_small_up",
                  "prop_small_dn"):
        if label not in ppm:
            raise BenchError(f"frequency step {label} is missing")
    for label in ("carry_511", "carry_255"):
        if label not in phase:
            raise BenchError(f"phase step {label} is missing")
    fine = [value for label, value in ppm.items() if label.startswith("fine_")]
    carries = [phase["carry_511"], phase["carry_255"]]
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

    # a step that delays the edges by 3 ps, settles to 1 ps and then runs 100 ppm fast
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
    early = step_figures(stepped, held, t_switch, settle=500e-12)
    check("swapped runs flip the sign (ps)", early["step"] * 1e12, -figures["step"] * 1e12, 1e-3)

    # the larger magnitude wins in either order, with its sign
    check("larger of -5 and 3", larger([-5.0, 3.0]), -5.0, 0)
    check("larger of 3 and -5", larger([3.0, -5.0]), -5.0, 0)
    check("larger of 2 and -1", larger([2.0, -1.0]), 2.0, 0)
    check("larger of -1 and 2", larger([-1.0, 2.0]), 2.0, 0)

    # worst steps in either order
    ppm = {"fine_carry_511": 120.0, "fine_carry_255": -10.0, "prop_big_up": 1000.0,
           "prop_big_dn": -990.0, "prop_small_up": 230.0, "prop_small_dn": -225.0}
    phase = {"carry_511": {"kick": 0.4e-12, "step": -0.1e-12, "after": 500e-12},
             "carry_255": {"kick": -0.6e-12, "step": 0.05e-12, "after": 500e-12}}
    for name, order in (("in order", list(ppm)), ("reversed", list(ppm)[::-1])):
        summary = step_summary({label: ppm[label] for label in order}, phase)
        check(f"fine step max {name}", summary["fine_step_max_ppm"], 120.0, 0)
        check(f"fine step min {name}", summary["fine_step_min_ppm"], -10.0, 0)
        check(f"carry step {name}", summary["carry_phase_step_ps"], -0.1, 1e-9)
        check(f"carry kick {name}", summary["carry_phase_kick_ps"], -0.6, 1e-9)
        check(f"prop big {name}", summary["prop_big_ppm"], 1000.0, 0)
        check(f"prop big down {name}", summary["prop_big_dn_ppm"], -990.0, 0)
    del ppm["fine_carry_255"]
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
                       ("short wave", "0 0.1\n1e-12 0.2\n")):
        with open(bad, "w") as stream:
            stream.write(body)
        expect_error(name, read_wave, bad)
    os.remove(bad)
    expect_error("edge count mismatch", step_figures, held, stepped[:-1], t_switch)
    moved = [t + (1e-12 if t < t_switch else 0.0) for t in stepped]
    expect_error("runs differ before the step", step_figures, held, moved, t_switch)
    expect_error("runs end before the step settles", step_figures, held[:6], stepped[:6], t_switch)
    expect_error("larger of nothing", larger, [])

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
        ends = band_ends(header, netlist, workdir)
        for band in range(BANDS):
            low, high = ends[band]
            log(f"band {band:2d}: {low / 1e9:.4f} .. {high / 1e9:.4f} GHz")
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
        if not args.no_steps:
            log(f"stepping the codes against held runs, {CPU['decks']} decks so far")
            summary = step_summary(*run_steps(header, netlist, workdir, ends, target))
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
