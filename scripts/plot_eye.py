#!/usr/bin/env python3
# Lane eye plot
#
# Generates doc/img/eye_tt.png from the run folder of `make lane` (build/lane/tt).

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PAIRS = (("upper", "hip", "hin"), ("middle", "midp", "midn"), ("lower", "lop", "lon"))


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        sys.exit(f"plot_eye: {path} holds no samples")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="eye plot of a lane run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "eye_tt.png"))
    args = parser.parse_args()

    # load the run
    run = ROOT / "build" / "lane" / args.corner
    result_path = run / "lane_result.json"
    if not result_path.is_file():
        sys.exit(f"plot_eye: {result_path} is missing; run make lane CORNER={args.corner} first")
    result = json.loads(result_path.read_text())
    wave = read_wave(result["wave"])
    time = wave["time"]
    ui = result["ui_s"]
    t0 = result["start_s"] + result["delay_s"] + result["first"] * ui
    t1 = t0 + result["count"] * ui

    # fold three sub-eyes over two UI
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=80)
    for axis, (name, pos, neg) in zip(axes, PAIRS):
        p = wave[f"v(xlane.{pos})"]
        n = wave[f"v(xlane.{neg})"]
        xs, ys = [], []
        for k, t in enumerate(time):
            if t0 <= t < t1:
                xs.append(((t - t0) / ui) % 2.0)
                ys.append((p[k] - n[k]) * 1e3)
        axis.plot(xs, ys, ",", color="tab:blue", alpha=0.4)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"{name} sub-eye")
        axis.set_xlabel("UI")
    axes[0].set_ylabel("slicer input, mV differential")
    figure.suptitle(f"Transistor lane at {result['corner']}, {result['bits']:.0f} bits, "
                    f"{result['errors']:.0f} errors (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_eye: wrote {args.out}")


if __name__ == "__main__":
    main()
