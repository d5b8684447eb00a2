#!/usr/bin/env python3
# Lane eye plot

import argparse
import bisect
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PAIRS = (("upper", "hip", "hin"), ("middle", "midp", "midn"), ("lower", "lop", "lon"))
RESULT_KEYS = ("corner", "ui_s", "start_s", "delay_s", "first", "count", "wave", "errors", "bits")
SAMPLES_NAME = "pass2_samples.txt"


def fail(message):
    sys.exit(f"plot_eye: {message}")


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                row = [float(x) for x in line.split()]
            except ValueError:
                fail(f"{path} line {number} is not a row of numbers")
            if len(row) != len(names):
                fail(f"{path} line {number} holds {len(row)} values, expected {len(names)}")
            rows.append(row)
    if not rows:
        fail(f"{path} holds no samples")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def read_samples(path):
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                samples.append((int(fields[0]), float(fields[1]) * 1e-12))
            except (IndexError, ValueError):
                fail(f"{path} line {number} is not 'symbol offset_ps'")
    if not samples:
        fail(f"{path} holds no sampling instants")
    return samples


def column(wave, name, path):
    if name not in wave:
        fail(f"{path} holds no {name}")
    return wave[name]


def value_at(time, values, t):
    if not time[0] <= t <= time[-1]:
        return None
    high = min(bisect.bisect_right(time, t), len(time) - 1)
    low = high - 1
    span = time[high] - time[low]
    share = (t - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def run_name(run, result):
    for key in ("run", "tag"):
        if result.get(key):
            return str(result[key])
    try:
        return str(run.resolve().relative_to(ROOT / "build"))
    except ValueError:
        return run.resolve().name


def main():
    parser = argparse.ArgumentParser(description="eye plot of a lane run")
    parser.add_argument("--corner", default="tt", help="run folder build/lane/CORNER when --run is not given")
    parser.add_argument("--run", help="run folder that holds lane_result.json")
    parser.add_argument("--out", help="image to write (default doc/img/eye_CORNER.png)")
    args = parser.parse_args()

    # load the run
    run = Path(args.run) if args.run else ROOT / "build" / "lane" / args.corner
    result_path = run / "lane_result.json"
    if not result_path.is_file():
        fail(f"{result_path} is missing; run make lane CORNER={args.corner} first")
    print(f"plot_eye: reading {result_path}")
    result = json.loads(result_path.read_text())
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        fail(f"{result_path} holds no {', '.join(missing)}")
    wave_path = Path(result["wave"])
    print(f"plot_eye: reading {wave_path}")
    wave = read_wave(wave_path)
    time = column(wave, "time", wave_path)
    ui = result["ui_s"]
    t0 = result["start_s"] + result["delay_s"] + result["first"] * ui
    t1 = t0 + result["count"] * ui

    # slicer sampling instants, when slicer_eye wrote them
    samples_path = Path(result["samples"]) if result.get("samples") else run / SAMPLES_NAME
    samples = read_samples(samples_path) if samples_path.is_file() else []
    if samples:
        print(f"plot_eye: reading {samples_path}")

    # fold three sub-eyes over two UI
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True, dpi=80)
    for axis, (name, pos, neg) in zip(axes, PAIRS):
        p = column(wave, f"v(xlane.{pos})", wave_path)
        n = column(wave, f"v(xlane.{neg})", wave_path)
        xs, ys = [], []
        for k, t in enumerate(time):
            if t0 <= t < t1:
                xs.append(((t - t0) / ui) % 2.0)
                ys.append((p[k] - n[k]) * 1e3)
        axis.plot(xs, ys, ",", color="tab:blue", alpha=0.4)

        # mark each slicer sample on its own pair
        marks_x, marks_y = [], []
        for symbol, offset in samples:
            t = result["start_s"] + symbol * ui + offset
            vp, vn = value_at(time, p, t), value_at(time, n, t)
            if vp is not None and vn is not None:
                marks_x.append(((t - t0) / ui) % 2.0)
                marks_y.append((vp - vn) * 1e3)
        if marks_x:
            axis.plot(marks_x, marks_y, "x", color="tab:red", markersize=3, label="slicer samples")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"{name} sub-eye")
        axis.set_xlabel("UI")
    axes[0].set_ylabel("slicer input, mV differential")
    if samples:
        axes[0].legend(loc="lower left", fontsize=7)
    wire = f", wire_scale {result['wire_scale']:g}" if result.get("wire_scale", 1.0) != 1.0 else ""
    figure.suptitle(f"Transistor lane at {result['corner']}{wire}, run {run_name(run, result)}: "
                    f"{result['bits']:.0f} bits compared, {result['errors']:.0f} errors (schematic)", fontsize=10)
    figure.tight_layout()
    out = Path(args.out) if args.out else ROOT / "doc" / "img" / f"eye_{result['corner']}.png"
    figure.savefig(out)
    print(f"plot_eye: wrote {out}")


if __name__ == "__main__":
    main()
