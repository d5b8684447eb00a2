#!/usr/bin/env python3
# Sampling-phase margin scan of a lane run: the model's sub-eye and the transistor one against a common
# offset of every slicer's sampling instant

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"
RESULT_KEYS = ("corner", "ui_s", "start_s", "delay_s", "first", "count", "levels", "wave", "samples",
               "aperture_ps", "gain", "peak", "vdd", "errors", "bits")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
SPAN_PS = 30.0
STEP_PS = 1.0


def fail(message):
    sys.exit(f"plot_margin: {message}")


def figures_of(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_tool(args, what):
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
    return figures_of(result.stdout)


def read_samples(path):
    """[(symbol, offset_ps)] of a samples file; a garbled or empty file is refused."""
    samples = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path} line {number} is not 'symbol offset_ps'")
        try:
            samples.append((int(fields[0]), float(fields[1])))
        except ValueError:
            raise ValueError(f"{path} line {number} is not 'symbol offset_ps'")
    if not samples:
        raise ValueError(f"{path} holds no sampling instants")
    return samples


def shifted(samples, offset_ps):
    """The same sampling instants, offset_ps later."""
    return [(symbol, instant + offset_ps) for symbol, instant in samples]


def write_samples(path, samples):
    Path(path).write_text("".join(f"{symbol} {instant:.4f}\n" for symbol, instant in samples))


def offsets(span_ps, step_ps):
    count = int(round(span_ps / step_ps))
    return [k * step_ps for k in range(-count, count + 1)]


def transistor_height(result, offset_ps):
    """Smallest sub-eye of the lane's slicer-input waveform with every sampling instant offset_ps later."""
    found = run_tool([str(BIN / "slicer_eye"), "--file", result["wave"], "--levels", result["levels"],
                      "--start", f"{result['start_s']:.6e}", "--ui", f"{result['ui_s']:.6e}",
                      "--first", str(result["first"]), "--count", str(result["count"]),
                      "--delay", f"{result['delay_s']:.6e}", "--aperture", f"{result['aperture_ps'] + offset_ps:.4f}p",
                      "--level", f"{result['vdd'] / 2}"], "slicer_eye")
    if "sub_eye_height_mv" not in found:
        raise ValueError("slicer_eye printed no sub_eye_height_mv")
    return found["sub_eye_height_mv"]


def model_height(result, params, samples, offset_ps, folder):
    path = Path(folder) / "shifted_samples.txt"
    write_samples(path, shifted(samples, offset_ps))
    found = run_tool([str(BIN / "baize_model"), "eye", "--params", str(params), "--gain", str(result["gain"]),
                      "--peak", str(result["peak"]), "--levels", result["levels"],
                      "--ui-ps", f"{result['ui_s'] * 1e12:.6f}", "--samples", str(path)], "baize_model eye")
    if "sub_eye_height_mv" not in found:
        raise ValueError("baize_model eye printed no sub_eye_height_mv")
    return found["sub_eye_height_mv"]


def self_test():
    failures = 0

    def check(name, condition, detail=""):
        nonlocal failures
        print(f"plot_margin: {'ok  ' if condition else 'FAIL'} {name} {detail}")
        failures += not condition

    check("shift moves every instant later", shifted([(3, 10.0), (4, -2.5)], 4.0) == [(3, 14.0), (4, 1.5)])
    check("negative shift moves them earlier", shifted([(3, 10.0)], -12.5) == [(3, -2.5)])
    scan = offsets(3.0, 1.0)
    check("scan is symmetric about 0 in steps", scan == [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0], str(scan))
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "samples.txt"
        write_samples(path, [(8, 31.25), (9, 93.7)])
        check("samples round trip", read_samples(path) == [(8, 31.25), (9, 93.7)])
        for text, name in (("", "empty"), ("8 31.2 5\n", "three fields"), ("8 late\n", "no number")):
            path.write_text(text)
            try:
                read_samples(path)
                check(f"{name} samples file refused", False)
            except ValueError:
                check(f"{name} samples file refused", True)
    if failures:
        print(f"plot_margin: {failures} failed")
        return 1
    print("plot_margin: all passed")
    return 0


def main():
    parser = argparse.ArgumentParser(description="sampling-phase margin scan of a lane run")
    parser.add_argument("--run", help="lane run folder that holds lane_result.json")
    parser.add_argument("--out", help="image to write (default doc/img/margin_CORNER.png)")
    parser.add_argument("--name", help="name of the run in the title (default: the run folder's)")
    parser.add_argument("--self-test", action="store_true", help="test the scan's own steps and exit")
    args = parser.parse_args()
    if args.self_test:
        return self_test()
    if not args.run:
        fail("give --run, the folder of a lane run")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    result_path = run / "lane_result.json"
    if not result_path.is_file():
        fail(f"{result_path} is missing")
    result = json.loads(result_path.read_text())
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        fail(f"{result_path} holds no {', '.join(missing)}")
    params = run / f"model_params_{result['corner']}.txt"
    if not params.is_file():
        fail(f"{params} is missing")
    try:
        samples = read_samples(result["samples"])
        scan = offsets(SPAN_PS, STEP_PS)
        with tempfile.TemporaryDirectory() as scratch:
            model = [model_height(result, params, samples, offset, scratch) for offset in scan]
        lane = [transistor_height(result, offset) for offset in scan]
    except (OSError, ValueError) as error:
        fail(str(error))
    at_zero = scan.index(0.0)
    if abs(lane[at_zero] - result["sub_eye_height_mv"]) > 0.01:
        fail(f"the scan gives {lane[at_zero]:.3f} mV at no offset, the lane {result['sub_eye_height_mv']:.3f} mV")
    for offset, m, t in zip(scan, model, lane):
        print(f"offset_ps = {offset:+.1f}  model_mv = {m:.3f}  transistor_mv = {t:.3f}")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    axis.plot(scan, model, "-", color="tab:blue", label="model (parameters of the same corner)")
    axis.plot(scan, lane, "o", color="tab:red", markersize=3, label="transistor lane (schematic), same waveform")
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("offset of every slicer sampling instant from the lane's own, ps")
    axis.set_ylabel("smallest sub-eye height, mV")
    wire = f", wire_scale {result['wire_scale']:g}" if result.get("wire_scale", 1.0) != 1.0 else ""
    axis.set_title(f"Margin scan at {result['corner']}{wire}, run {args.name or result.get('run', run.name)}: "
                   f"{result['bits']:.0f} bits, {result['errors']:.0f} errors", fontsize=9)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    out = Path(args.out) if args.out else ROOT / "doc" / "img" / f"margin_{result['corner']}.png"
    figure.savefig(out)
    print(f"plot_margin: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
