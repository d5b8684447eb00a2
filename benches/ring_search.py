#!/usr/bin/env python3
"""Ring DCO band and fine code search."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ring  # noqa: E402

MAX_ROUNDS = 8


def measure(header, netlist, workdir, points):
    """Return {(band, fine): freq_hz} for a batch of codes."""
    jobs = [(f"search_b{band:02d}_f{fine:04d}", ring.deck_text(header, netlist, band, fine))
            for band, fine in points]
    results = ring.run_many(workdir, jobs)
    return {(band, fine): results[f"search_b{band:02d}_f{fine:04d}"]["freq_a"]
            for band, fine in points}


def search(target_hz=4.0e9, corner=None):
    """Return (band, fine, freq_hz) closest to target_hz at the corner."""
    header, netlist, workdir = ring.setup(corner)
    batch = max(1, ring.JOBS)

    # Step bands upward until a band top reaches the target
    chosen = None
    tops = {}
    for first in range(0, ring.BANDS, batch):
        bands = list(range(first, min(first + batch, ring.BANDS)))
        found = measure(header, netlist, workdir, [(b, ring.FINE_MAX) for b in bands])
        for band in bands:
            tops[band] = found[(band, ring.FINE_MAX)]
            ring.log(f"band {band} top {tops[band] / 1e9:.4f} GHz")
            if chosen is None and tops[band] >= target_hz:
                chosen = band
        if chosen is not None:
            break
    if chosen is None:
        band = ring.BANDS - 1
        return band, ring.FINE_MAX, tops[band]

    # Narrow the fine code, several probes a round
    low, high = 0, ring.FINE_MAX
    best = (abs(tops[chosen] - target_hz), ring.FINE_MAX, tops[chosen])
    for _ in range(MAX_ROUNDS):
        if high - low <= 1:
            break
        probes = sorted({low + (high - low) * (k + 1) // (batch + 1) for k in range(batch)})
        probes = [p for p in probes if low < p < high] or [(low + high) // 2]
        found = measure(header, netlist, workdir, [(chosen, p) for p in probes])
        for probe in probes:
            freq = found[(chosen, probe)]
            ring.log(f"band {chosen} fine {probe}: {freq / 1e9:.5f} GHz")
            best = min(best, (abs(freq - target_hz), probe, freq))
        below = [p for p in probes if found[(chosen, p)] < target_hz]
        above = [p for p in probes if found[(chosen, p)] >= target_hz]
        if below:
            low = max(below)
        if above:
            high = min(above)
    return chosen, best[1], best[2]


def main():
    parser = argparse.ArgumentParser(description="ring DCO code search")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--target-ghz", type=float, default=4.0)
    args = parser.parse_args()
    try:
        band, fine, freq = search(args.target_ghz * 1e9, args.corner)
    except (ring.BenchError, OSError) as error:
        print(f"ring_search: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"freq_ghz = {freq / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
