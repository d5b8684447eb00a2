#!/usr/bin/env python3
# Training trace plot

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_s", "state", "band", "fine", "phase_error_ui")
TIME_SCALES = {"time_s": 1.0, "time_us": 1e-6}
SEQUENCE = ("RESET", "BAND", "FLL", "OFFSET_CAL", "CDR_ACQ", "GAIN_CAL", "LOCKED", "FAIL")


def fail(message):
    sys.exit(f"plot_training: {message}")


def number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"line {line}: {name} '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"line {line}: {name} is {text}")
    return value


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        fields = reader.fieldnames or []

        # time in seconds, or in microseconds as the model writes it
        time_column = next((name for name in TIME_SCALES if name in fields), "time_s")
        columns = (time_column,) + COLUMNS[1:]
        missing = [name for name in columns if name not in fields]
        if missing:
            fail(f"{path} has no column {', '.join(missing)}; columns are {', '.join(fields)}")

        trace = {name: [] for name in COLUMNS}
        for line, row in enumerate(reader, start=2):
            if any(row[name] is None or row[name] == "" for name in columns):
                fail(f"{path} line {line} is short")
            trace["time_s"].append(number(row[time_column], time_column, line) * TIME_SCALES[time_column])
            trace["state"].append(row["state"].strip())
            for name in COLUMNS[2:]:
                trace[name].append(number(row[name], name, line))
    if len(trace["time_s"]) < 2:
        fail(f"{path} holds fewer than two rows")
    if any(b < a for a, b in zip(trace["time_s"], trace["time_s"][1:])):
        fail(f"{path}: time runs backwards")
    return trace


def state_axis(states):
    """States as numbers, or names in training order with any others after them."""
    try:
        return [float(state) for state in states], None
    except ValueError:
        names = [name for name in SEQUENCE if name in states]
        names += sorted(set(states) - set(names))
        return [names.index(state) for state in states], names


def main():
    parser = argparse.ArgumentParser(description="training trace of a model run")
    parser.add_argument("trace", help="trace CSV with columns " + ",".join(COLUMNS) + " (or time_us)")
    parser.add_argument("--out", help="image to write (default beside the trace, .png)")
    parser.add_argument("--run", help="run name in the title (default the trace's folder and file name)")
    args = parser.parse_args()

    # read the trace
    path = Path(args.trace)
    if not path.is_file():
        fail(f"{path} is missing")
    print(f"plot_training: reading {path}")
    trace = read_trace(path)
    time_us = [t * 1e6 for t in trace["time_s"]]
    states, state_names = state_axis(trace["state"])

    # band, fine, phase error and state against time
    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True, dpi=80)
    axes[0].step(time_us, trace["band"], where="post")
    axes[0].set_ylabel("band")
    axes[1].step(time_us, trace["fine"], where="post")
    axes[1].set_ylabel("fine")
    axes[2].plot(time_us, trace["phase_error_ui"], linewidth=0.8)
    axes[2].axhline(0, color="grey", linewidth=0.5)
    axes[2].set_ylabel("phase error (UI)")
    axes[3].step(time_us, states, where="post")
    axes[3].set_ylabel("state")
    if state_names:
        axes[3].set_yticks(range(len(state_names)))
        axes[3].set_yticklabels(state_names, fontsize=7)
    axes[3].set_xlabel("time (µs)")
    for axis in axes:
        axis.grid(True, alpha=0.3)

    run = args.run or f"{path.resolve().parent.name}/{path.stem}"
    figure.suptitle(f"Training trace, run {run} (model)", fontsize=10)
    figure.tight_layout()
    out = Path(args.out) if args.out else path.with_suffix(".png")
    figure.savefig(out)
    print(f"plot_training: wrote {out}")


if __name__ == "__main__":
    main()
