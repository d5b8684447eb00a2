#!/usr/bin/env python3
# Threshold margin with the trimmed slicer offset

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "baize_model"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
KINDS = ("lo", "mid", "hi")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
PPM = (300, -300)


def say(message):
    print(f"offset_margin: {message}", file=sys.stderr, flush=True)


def figures_of(text, what):
    figures = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        if number != number or number in (float("inf"), float("-inf")):
            raise ValueError(f"{what} printed {name} = {value}")
        figures[name] = number
    return figures


def need(figures, name, what):
    if name not in figures:
        raise ValueError(f"{what} printed no {name}")
    return figures[name]


def noise_of(params_text, what):
    """Slicer noise in mV rms from a model parameter file."""
    for line in params_text.splitlines():
        fields = line.split()
        if fields and fields[0] == "slicer_noise_mv_rms":
            if len(fields) != 2:
                raise ValueError(f"{what}: garbled slicer_noise_mv_rms line")
            value = float(fields[1])
            if not value > 0:
                raise ValueError(f"{what}: slicer noise {value} is not positive")
            return value
    raise ValueError(f"{what} holds no slicer_noise_mv_rms")


def smallest_margin(figures, what):
    """(kind, margin in mV) of the data slicer kind with the smallest threshold margin."""
    margins = [(need(figures, f"threshold_margin_{kind}_mv", what), kind) for kind in KINDS]
    margin, kind = min(margins)
    return kind, margin


def slicer_indices(kind):
    """The four phases' slicers of a data slicer kind, in the logic's numbering (i = 4p + j)."""
    return [4 * phase + KINDS.index(kind) for phase in range(4)]


def in_noise_units(margin_mv, noise_mv):
    """A margin in units of the noise's standard deviation."""
    if not noise_mv > 0:
        raise ValueError("the noise must be positive")
    return margin_mv / noise_mv


def run_model(params, ppm, extra=(), noise=None):
    args = [str(MODEL), "train", "--params", str(params), "--ppm", str(ppm), *extra]
    if noise is not None:
        args += ["--noise-mv", f"{noise:g}"]
    result = subprocess.run(args, capture_output=True, text=True)
    what = f"baize_model train --ppm {ppm}"
    if result.returncode != 0:
        raise ValueError(f"{what} exited {result.returncode}: {result.stderr.strip()}")
    return figures_of(result.stdout, what)


def corner_row(run_dir, corner):
    params = run_dir / "model" / corner / f"model_params_{corner}.txt"
    log = run_dir / "offset" / corner / "command.log"
    for path in (params, log):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    noise = noise_of(params.read_text(), str(params))
    offset = need(figures_of(log.read_text(), str(log)), "trimmed_max_mv", str(log))

    # smallest noiseless margin over both frequency offsets
    worst = None
    for ppm in PPM:
        figures = run_model(params, ppm)
        kind, margin = smallest_margin(figures, f"baize_model train --ppm {ppm}")
        if worst is None or margin < worst[2]:
            worst = (ppm, kind, margin)
    ppm, kind, margin = worst
    say(f"{corner}: smallest margin {margin:.2f} mV on the {kind} slicers at {ppm:+d} ppm")

    # the offset of either sign on that kind, noiseless and with the noise
    shifted = []
    for sign in (1, -1):
        extra = []
        for index in slicer_indices(kind):
            extra += ["--residual-offset-mv", f"{index}:{sign * offset:g}"]
        clean = run_model(params, ppm, extra)
        noisy = run_model(params, ppm, extra, noise)
        shifted.append((need(clean, f"threshold_margin_{kind}_mv", "baize_model train"),
                        need(noisy, "decision_errors", "baize_model train"),
                        need(noisy, "decision_bits", "baize_model train")))
    with_offset, errors, bits = min(shifted)
    return {"corner": corner, "kind": kind, "ppm": ppm, "margin": margin, "offset": offset, "noise": noise,
            "with_offset": with_offset, "left_sigma": in_noise_units(with_offset, noise), "errors": errors, "bits": bits}


def self_test():
    failures = 0

    def check(label, value, expected, tolerance=1e-9):
        nonlocal failures
        good = abs(value - expected) <= tolerance
        failures += not good
        print(f"offset_margin: {'ok  ' if good else 'FAIL'} {label}: {value} (expected {expected})", flush=True)

    def refused(label, call):
        nonlocal failures
        try:
            call()
        except (ValueError, KeyError):
            print(f"offset_margin: ok   {label} refused", flush=True)
            return
        failures += 1
        print(f"offset_margin: FAIL {label} accepted", flush=True)

    text = "threshold_margin_lo_mv = 29.4\nthreshold_margin_mid_mv = 38.6\nthreshold_margin_hi_mv = 35.2\n"
    check("smallest margin", smallest_margin(figures_of(text, "t"), "t")[1], 29.4)
    check("smallest margin kind lo", float(smallest_margin(figures_of(text, "t"), "t")[0] == "lo"), 1.0)
    swapped = "threshold_margin_lo_mv = 35.2\nthreshold_margin_mid_mv = 38.6\nthreshold_margin_hi_mv = 29.4\n"
    check("smallest margin kind hi in the other order",
          float(smallest_margin(figures_of(swapped, "t"), "t")[0] == "hi"), 1.0)
    check("hi slicers", float(slicer_indices("hi") == [2, 6, 10, 14]), 1.0)
    check("mid slicers", float(slicer_indices("mid") == [1, 5, 9, 13]), 1.0)
    check("margin in noise units", in_noise_units(20.0, 5.0), 4.0)
    check("negative margin in noise units", in_noise_units(-2.5, 5.0), -0.5)
    refused("a zero noise for the units", lambda: in_noise_units(20.0, 0.0))
    check("noise from a file", noise_of("delta_mv 50\nslicer_noise_mv_rms 6.03\n", "t"), 6.03)
    refused("a missing margin", lambda: smallest_margin(figures_of("threshold_margin_lo_mv = 1\n", "t"), "t"))
    refused("a nan figure", lambda: figures_of("threshold_margin_lo_mv = nan\n", "t"))
    refused("a file without noise", lambda: noise_of("delta_mv 50\n", "t"))
    refused("a garbled noise line", lambda: noise_of("slicer_noise_mv_rms 6 7\n", "t"))
    refused("a zero noise", lambda: noise_of("slicer_noise_mv_rms 0\n", "t"))
    refused("a missing run folder", lambda: corner_row(Path("/nonexistent"), "tt"))
    if failures:
        sys.exit(f"offset_margin: {failures} self-test checks failed")
    print("offset_margin: self-test passed", flush=True)


def main():
    parser = argparse.ArgumentParser(description="threshold margin with the trimmed slicer offset, model")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "baize" / "spec",
                        help="spec folder of a sign-off run with the model and offset benches")
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args()
    if args.self_test:
        self_test()
        return
    if not MODEL.is_file():
        sys.exit(f"offset_margin: {MODEL} is missing; run make all")
    print("| Corner | Smallest threshold margin (mV) | Slicers | Trimmed offset (mV) | Noise (mV rms) "
          "| Margin with the offset (mV) | Margin left (noise sigma) | Decision errors with noise |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        try:
            row = corner_row(args.run, corner)
        except ValueError as error:
            sys.exit(f"offset_margin: {corner}: {error}")
        print(f"| {corner} | {row['margin']:.2f} | {row['kind']} at {row['ppm']:+d} ppm | {row['offset']:.2f} "
              f"| {row['noise']:.2f} | {row['with_offset']:.2f} | {row['left_sigma']:.2f} "
              f"| {row['errors']:.0f} in {row['bits']:.0f} |", flush=True)


if __name__ == "__main__":
    main()
