#!/usr/bin/env python3
# Channel loss plot
# Generates doc/img/channel_loss.png from the loss table that channel_gen writes
# (make plot-channel).

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    table = sys.argv[1] if len(sys.argv) > 1 else "build/channel/channel_loss.csv"
    image = sys.argv[2] if len(sys.argv) > 2 else "doc/img/channel_loss.png"

    # Read the loss table
    print(f"plot_channel: reading {table}")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plot_channel: {table} is empty")
    frequency = [float(row["frequency_ghz"]) for row in rows]
    line = [float(row["line_db"]) for row in rows]
    ladder = [float(row["ladder_db"]) for row in rows]
    trace_only = [float(row["trace_only_db"]) for row in rows]

    # Draw the curves
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency, line, label="line equations, with pads", linewidth=2)
    axes.plot(frequency, ladder, "--", label="ladder, with pads")
    axes.plot(frequency, trace_only, ":", label="trace alone")
    axes.axvline(8.0, color="grey", linewidth=0.8)
    axes.axhline(-6.0, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Package trace, 100 ohm differential terminations")
    axes.set_xlim(0, max(frequency))
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()

    # Save the image
    figure.savefig(image)
    print(f"plot_channel: wrote {image}")


if __name__ == "__main__":
    main()
