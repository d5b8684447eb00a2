#!/usr/bin/env python3
# Tap spacing under bias mismatch

import argparse
import math
import random
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner_env  # noqa: E402

BLOCKS = ["bias_gen", "tap_ladder"]
SIGMA_ONE_FIN_V = 0.020
SEEDS = 40
FIRST_SEED = 1

# Hold the VGA outputs near the front end's lowest output common mode (0.53 V at ss_hot), where the tap sinks
# have the least room.
VGA_CM_V = 0.54

DEVICE = re.compile(r"^(N\w*)\s", re.IGNORECASE)
FINS = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")
FIGURES = ["delta", "delta_p", "delta_n", "itap"]


class MismatchError(Exception):
    pass


def say(message):
    print(f"bias_mismatch: {message}", file=sys.stderr, flush=True)


def joined_lines(text):
    """Netlist lines with every continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_shift(seed, cell, device, fins):
    """Threshold shift of one device in volts, fixed by seed, cell and device name."""
    if fins < 1:
        raise MismatchError(f"{cell}.{device} has {fins} fins")
    draw = random.Random(f"{seed}/{cell}/{device.lower()}").gauss(0.0, 1.0)
    return draw * SIGMA_ONE_FIN_V / math.sqrt(fins)


def with_mismatch(text, cell, seed):
    """The cell's netlist with delvtrand on every transistor, and the shifts by device name."""
    lines = []
    shifts = {}
    for line in joined_lines(text):
        match = DEVICE.match(line)
        if match:
            device = match.group(1)
            if "delvtrand" in line.lower():
                raise MismatchError(f"{cell}.{device} already carries delvtrand")
            fins = FINS.search(line)
            if not fins:
                raise MismatchError(f"{cell}.{device} has no nfin")
            shifts[device] = device_shift(seed, cell, device, int(fins.group(1)))
            line = f"{line} delvtrand={shifts[device]:.6e}"
        lines.append(line)
    if not shifts:
        raise MismatchError(f"{cell} has no transistor")
    return "\n".join(lines) + "\n", shifts


def transistors(text, cell):
    """Name and fin count of every transistor of a cell's netlist."""
    found = []
    for line in joined_lines(text):
        match = DEVICE.match(line)
        if match:
            fins = FINS.search(line)
            if not fins:
                raise MismatchError(f"{cell}.{match.group(1)} has no nfin")
            found.append((match.group(1), int(fins.group(1))))
    if not found:
        raise MismatchError(f"{cell} has no transistor")
    return found


def with_shift(text, cell, device, shift):
    """The cell's netlist with one transistor's threshold shifted."""
    lines = []
    hits = 0
    for line in joined_lines(text):
        match = DEVICE.match(line)
        if match and match.group(1) == device:
            if "delvtrand" in line.lower():
                raise MismatchError(f"{cell}.{device} already carries delvtrand")
            line = f"{line} delvtrand={shift:.6e}"
            hits += 1
        lines.append(line)
    if hits != 1:
        raise MismatchError(f"{cell}.{device} found {hits} times")
    return "\n".join(lines) + "\n"


def share_pct(value, nominal):
    """Change of a figure against its nominal, in percent."""
    if not (math.isfinite(value) and math.isfinite(nominal)) or nominal <= 0:
        raise MismatchError(f"no share of {value} against {nominal}")
    return (value / nominal - 1.0) * 100.0


def root_sum_square(values):
    if not values:
        raise MismatchError("no shares to sum")
    for value in values:
        if not math.isfinite(value):
            raise MismatchError(f"a share is {value}")
    return math.sqrt(sum(value * value for value in values))


def deck_text(header, cells, vga_cm):
    return "\n".join([
        "bias_gen and tap ladder operating point",
        f".include {header}",
        f".include {cells}",
        "",
        "* supply and host reference",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
        "",
        "* mirror, with the tap output sensed and the other outputs on input diodes",
        "Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd 0 bias_gen",
        "Vsense ib_tap ibias 0",
        "Nstub_ctle ib_ctle ib_ctle 0 0 nmos_lvt l=20n nfin=10",
        "Nstub_vga ib_vga ib_vga 0 0 nmos_lvt l=20n nfin=10",
        "Nstub_dco ib_dco ib_dco 0 0 nmos_lvt l=20n nfin=10",
        "",
        "* VGA outputs at rest, operating mode, monitor code 16",
        f"Vvp vp 0 {vga_cm}",
        f"Vvn vn 0 {vga_cm}",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "Xladder vp vn hip hin midp midn lop lon monp monn low low low low high low ibias vdd 0 tap_ladder",
        "",
        ".control",
        "op",
        "let delta_p = (v(vp) - v(midp))/2",
        "let delta_n = (v(vn) - v(midn))/2",
        "let delta = (delta_p + delta_n)/2",
        "let itap = i(vsense)",
        *(f'echo "{name} = $&{name}"' for name in FIGURES),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def parse(text, names):
    """Return the named values printed by the deck, failing on a missing, repeated or unreadable one."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in values:
                raise MismatchError(f"{name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{name} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise MismatchError(f"{name} is {value}")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MismatchError(f"missing from the run: {', '.join(missing)}")
    return values


def spread(values, expected):
    """Mean, sample sigma, sigma in percent of the mean, smallest and largest of the seeds' values."""
    if len(values) != expected:
        raise MismatchError(f"{len(values)} values for {expected} seeds")
    if expected < 2:
        raise MismatchError("a spread needs at least two seeds")
    for value in values:
        if not math.isfinite(value):
            raise MismatchError(f"a seed gave {value}")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise MismatchError(f"mean {mean} is not positive")
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "sigma_pct": sigma / mean * 100.0,
            "min": min(values), "max": max(values)}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cells_text(seed, blocks, shift=None):
    """The netlists of bias_gen and the tap ladder, with mismatch on the named blocks; seed None takes none.
    A shift (cell, device, volts) moves one transistor alone."""
    parts = []
    for cell in BLOCKS:
        text = (corner_env.ROOT / "circuits" / f"{cell}.sp").read_text()
        if seed is not None and cell in blocks:
            text, _ = with_mismatch(text, cell, seed)
        if shift is not None and shift[0] == cell:
            text = with_shift(text, cell, shift[1], shift[2])
        parts.append(text)
    return "\n".join(parts)


def run_point(workdir, header, name, cells, vga_cm):
    """One operating point of the deck around the given cells, and its figures."""
    (workdir / f"{name}_cells.sp").write_text(cells)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text(header, f"{name}_cells.sp", vga_cm))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MismatchError(f"{name}: ngspice exited with {result.returncode}, see {workdir}/{name}.log")
    try:
        return parse(log, FIGURES)
    except MismatchError as error:
        raise MismatchError(f"{name}: {error}, see {workdir}/{name}.log")


def run(args):
    env = corner_env.load(args.corner, BLOCKS, "bias_mismatch")
    blocks = args.blocks.split(",")
    for block in blocks:
        if block not in BLOCKS:
            raise MismatchError(f"unknown block {block}")
    start = child_cpu()

    # nominal point
    nominal = run_point(env.workdir, env.header, "nominal", cells_text(None, blocks), args.vga_cm)
    say(f"{args.corner}: nominal delta {nominal['delta'] * 1e3:.3f} mV, tap current "
        f"{nominal['itap'] * 1e6:.3f} uA")
    print(f"delta_nominal_mv = {nominal['delta'] * 1e3:.3f}")
    print(f"itap_nominal_ua = {nominal['itap'] * 1e6:.3f}")
    if args.shares:
        shares(env, blocks, nominal, args.vga_cm)
    else:
        seeds(env, blocks, args)
    print(f"cpu_s = {child_cpu() - start:.1f}")


def seeds(env, blocks, args):
    """One point per seed, and the spread of delta and the tap current over them."""
    points = []
    for seed in range(args.first_seed, args.first_seed + args.seeds):
        point = run_point(env.workdir, env.header, f"seed{seed:03d}", cells_text(seed, blocks), args.vga_cm)
        say(f"seed {seed}: delta {point['delta'] * 1e3:.3f} mV, tap current {point['itap'] * 1e6:.3f} uA")
        points.append(point)
    delta = spread([point["delta"] * 1e3 for point in points], args.seeds)
    itap = spread([point["itap"] * 1e6 for point in points], args.seeds)
    print(f"seeds = {args.seeds}")
    print(f"delta_mean_mv = {delta['mean']:.3f}")
    print(f"delta_sigma_mv = {delta['sigma']:.3f}")
    print(f"delta_sigma_pct = {delta['sigma_pct']:.2f}")
    print(f"delta_min_mv = {delta['min']:.3f}")
    print(f"delta_max_mv = {delta['max']:.3f}")
    print(f"itap_sigma_pct = {itap['sigma_pct']:.2f}")


def shares(env, blocks, nominal, vga_cm):
    """Each transistor shifted alone by its own sigma, its share of delta, and each block's root sum square."""
    for cell in blocks:
        text = (corner_env.ROOT / "circuits" / f"{cell}.sp").read_text()
        values = []
        for device, fins in transistors(text, cell):
            shift = SIGMA_ONE_FIN_V / math.sqrt(fins)
            point = run_point(env.workdir, env.header, f"share_{cell}_{device}",
                              cells_text(None, blocks, (cell, device, shift)), vga_cm)
            value = share_pct(point["delta"], nominal["delta"])
            values.append(value)
            print(f"share_{cell}_{device.lower()}_pct = {value:.3f}")
        print(f"share_{cell}_rss_pct = {root_sum_square(values):.2f}")


def main():
    parser = argparse.ArgumentParser(description="tap spacing of bias_gen and the tap ladder under mismatch")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--blocks", default=",".join(BLOCKS),
                        help="blocks that take mismatch, comma separated")
    parser.add_argument("--vga-cm", type=float, default=VGA_CM_V)
    parser.add_argument("--shares", action="store_true",
                        help="shift each transistor alone by its own sigma in place of the seeds")
    args = parser.parse_args()
    try:
        run(args)
    except MismatchError as error:
        say(str(error))
        sys.exit(1)


if __name__ == "__main__":
    main()
