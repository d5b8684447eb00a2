#!/usr/bin/env python3
"""Ring DCO band coverage and fine step."""

import argparse
import concurrent.futures
import math
import os
import re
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
SETTLE_PS = 1000
STEP_PERIODS = 16


def slowest_guess(band):
    """Return a frequency below every corner's band bottom, to size the run."""
    return 1.6e9 * 1.055 ** band
JOBS = int(os.environ.get("RING_JOBS", "4"))

# Even clocks carry four slicers, odd clocks one, each also eight flops
SLICER_CLK_F = 2.0
FLOP_CLK_F = 0.6
LOAD_EVEN_F = 4 * SLICER_CLK_F + 8 * FLOP_CLK_F
LOAD_ODD_F = 1 * SLICER_CLK_F + 8 * FLOP_CLK_F


# Solver settings for the operating point, tried in this order
OP_OPTIONS = ("rshunt=1e9 noopiter", "rshunt=1e9", "noopiter klu")
OP_FAILED = re.compile(r"solution failed|operating point could not|op failed", re.IGNORECASE)


class BenchError(Exception):
    pass


def log(message):
    print(f"ring: {message}", file=sys.stderr, flush=True)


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
        workdir = os.path.join(ROOT, "build", "benches", corner, "ring")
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
            for cell in ("ring_dco", "clk_buf"):
                stream.write(f".include {ROOT}/circuits/{cell}.sp\n")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as stream:
        stream.write(f"osdi {OSDI}\nset num_threads=1\n")
    return header, netlist, workdir


def level(bit):
    return "{vdd}" if bit else "0"


def code_source(name, before, after, t_switch):
    """Return a source for one control bit, stepping at t_switch when the bit changes."""
    if before == after:
        return f"V{name} {name} 0 {level(before)}\n"
    start, end = level(before), level(after)
    return (f"V{name} {name} 0 PWL(0 {start} {t_switch}p {start} "
            f"{t_switch + 5}p {end})\n")


def deck_text(header, netlist, band, fine, fine_after=None, periods=6,
              t_switch=None, prop=(0, 0, 0), freq_hint=None):
    """Return a deck that runs the ring on one code, or steps fine once."""
    fine_after = fine if fine_after is None else fine_after
    t_settle = SETTLE_PS
    slowest = MIN_FREQ_HZ if freq_hint is None else 0.9 * freq_hint
    t_window = int(1e12 / slowest) * (periods + 2)
    fine_run = t_switch is not None
    t_stop = (t_switch or 0) + t_settle + t_window
    text = ["ring run\n", f".include {header}\n", f".include {netlist}\n"]
    text.append("Vdd vdd 0 {vdd}\nVhalf half 0 {vdd/2}\n")
    text.append("Ven en 0 PWL(0 0 200p 0 220p {vdd})\n")
    text.append("Ibias vdd ibias {20u/rscale}\n")
    for bit in range(4):
        text.append(code_source(f"band{bit}", (band >> bit) & 1, (band >> bit) & 1, 0))
    for bit in range(10):
        text.append(code_source(f"fine{bit}", (fine >> bit) & 1,
                                (fine_after >> bit) & 1, t_switch or 0))
    for name, value in zip(("prop_up", "prop_dn", "prop_big"), prop):
        text.append(code_source(name, value, value, 0))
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
    if fine_run:
        text.append(".options reltol=1e-4\n")
        text.append(f".tran 0.25p {t_stop}p 0 0.5p\n")
    else:
        text.append(f".tran 0.5p {t_stop}p 0 1p\n")
    text.append(".control\nrun\n")
    windows = [("a", t_settle)]
    if t_switch is not None:
        windows.append(("b", t_switch + t_settle))
    for name, start in windows:
        text.append(f"meas tran t0{name} when v(clk0)=v(half) rise=1 from={start}p\n")
        text.append(f"meas tran t1{name} when v(clk0)=v(half) rise={periods + 1} from={start}p\n")
        text.append(f"let f{name} = {periods}/(t1{name}-t0{name})\n")
        text.append(f"echo \"freq_{name} = $&f{name}\"\n")
    text.append("meas tran vlow min v(clk0) from=%dp\n" % t_settle)
    text.append("meas tran vhigh max v(clk0) from=%dp\n" % t_settle)
    text.append("echo \"swing = $&vlow $&vhigh\"\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def run_deck(workdir, name, text):
    """Run one deck and return its figures, raising BenchError on any failure."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    # retry a failed operating point with the other solver settings, in a fixed order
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
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    if re.search(r"^(error(?!: measure| from|: RHS|: &)|.*fatal)|simulation interrupted|aborted|doAnalyses", output,
                 re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice reported an error, see {name}.log")
    figures = {}
    for key, value in re.findall(r"^(freq_[ab]) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        figures[key] = float(value)
    swing = re.search(r"^swing = ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if "freq_a" not in figures or swing is None:
        raise BenchError(f"{name}: frequency measure missing, the ring does not oscillate "
                         f"(see {name}.log)")
    low, high = float(swing.group(1)), float(swing.group(2))
    if high - low < 0.5 * (high if high > 0 else 1.0):
        raise BenchError(f"{name}: clk0 swings only {low:.3f} to {high:.3f} V")
    for key, value in figures.items():
        if not (value > 0 and math.isfinite(value)):
            raise BenchError(f"{name}: {key} = {value} is not a frequency")
    return figures


def run_many(workdir, jobs):
    """Run (name, text) decks on a bounded pool and return their figures by name."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
        futures = {pool.submit(run_deck, workdir, name, text): name for name, text in jobs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name] = future.result()
            log(f"{name} done")
    return results


def band_ends(header, netlist, workdir):
    """Return {band: (f_low, f_high)} in Hz, fine at 0 and at full scale."""
    jobs = []
    for band in range(BANDS):
        for fine in (0, FINE_MAX):
            jobs.append((f"band{band:02d}_fine{fine:04d}",
                         deck_text(header, netlist, band, fine,
                                   freq_hint=slowest_guess(band) / 0.9)))
    try:
        results = run_many(workdir, jobs)
    except BenchError as error:
        log(f"{error}; running every band again with the long window")
        jobs = [(name + "_long", deck_text(header, netlist, int(name[4:6]), int(name[-4:])))
                for name, _ in jobs]
        results = {name[:-5]: figures for name, figures in run_many(workdir, jobs).items()}
    ends = {}
    for band in range(BANDS):
        low = results[f"band{band:02d}_fine0000"]["freq_a"]
        high = results[f"band{band:02d}_fine{FINE_MAX:04d}"]["freq_a"]
        if high <= low:
            raise BenchError(f"band {band}: fine code does not raise the frequency "
                             f"({low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
        ends[band] = (low, high)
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


def step_window(freq, periods):
    return SETTLE_PS + int(1e12 / (0.9 * freq)) * (periods + 2)


def fine_steps(header, netlist, workdir, ends, target):
    """Return [(label, ppm)] for one-LSB steps measured in place."""
    band = target_band(ends, target)
    low, high = ends[band]
    code = round(FINE_MAX * (target - low) / (high - low))
    code = min(max(code, 0), FINE_MAX - 1)
    points = [(f"b{band}_operating", band, code), (f"b{band}_carry", band, 511),
              (f"b{band}_bottom", band, 0), (f"b{band}_top", band, FINE_MAX - 1),
              ("b0_bottom", 0, 0), (f"b{BANDS - 1}_top", BANDS - 1, FINE_MAX - 1)]
    jobs = []
    for label, step_band, step_code in points:
        freq = ends[step_band][0]
        jobs.append((f"step_{label}_{step_code}",
                     deck_text(header, netlist, step_band, step_code, step_code + 1,
                               periods=STEP_PERIODS,
                               t_switch=step_window(freq, STEP_PERIODS),
                               freq_hint=freq)))
    results = run_many(workdir, jobs)
    steps = []
    for label, step_band, step_code in points:
        figures = results[f"step_{label}_{step_code}"]
        if "freq_b" not in figures:
            raise BenchError(f"step {label}: second frequency measure missing")
        ppm = 1e6 * (figures["freq_b"] / figures["freq_a"] - 1)
        steps.append((f"band {step_band} code {step_code} to {step_code + 1}", ppm))
    return steps


def main():
    parser = argparse.ArgumentParser(description="ring DCO coverage bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--no-steps", action="store_true", help="skip the fine step runs")
    args = parser.parse_args()
    try:
        header, netlist, workdir = setup(args.corner)
        log(f"running {BANDS} bands at fine 0 and {FINE_MAX} in {workdir}")
        ends = band_ends(header, netlist, workdir)
        for band in range(BANDS):
            low, high = ends[band]
            log(f"band {band:2d}: {low / 1e9:.4f} .. {high / 1e9:.4f} GHz")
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
            steps = fine_steps(header, netlist, workdir, ends, target)
            for label, ppm in steps:
                log(f"fine step {label}: {ppm:.1f} ppm")
            print(f"fine_step_max_ppm = {max(ppm for _, ppm in steps):.1f}")
            print(f"fine_step_min_ppm = {min(ppm for _, ppm in steps):.1f}")
        print(f"bands = {len(ends)}")
    except (BenchError, OSError) as error:
        print(f"ring: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
