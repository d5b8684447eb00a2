#!/usr/bin/env python3
# Logic bench

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "baize_model"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def fail(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def figures_of(text, what):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if value != value or value in (float("inf"), float("-inf")):
                fail(f"{what} printed {match.group(1)} = {match.group(2)}")
            figures[match.group(1)] = value
    return figures


def run(args, what):
    result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"{what} exited {result.returncode}")
    return result.stdout


def need(figures, name, what):
    if name not in figures:
        fail(f"{what} printed no {name}")
    return figures[name]


def main():
    parser = argparse.ArgumentParser(description="closed-loop logic bench and reset test")
    parser.add_argument("--params", type=Path, default=PARAMS,
                        help="model parameter file (development only; the bench uses the committed tt set)")
    args = parser.parse_args()
    params = args.params.resolve()
    if not params.is_file():
        fail(f"{params} is missing")

    # Model with the Verilated logic
    say("building the model")
    run(["make", "-s", str(MODEL.relative_to(ROOT))], "make baize_model")

    # Closed-loop cases
    say("running the closed-loop cases")
    text = run([str(MODEL), "logic-bench", "--params", str(params)], "baize_model logic-bench")
    cases = figures_of(text, "baize_model logic-bench")
    for name, value in cases.items():
        if name.endswith("_pass") and value != 1:
            say(f"missed case: {name[:-5]}")
    failures = need(cases, "failures", "baize_model logic-bench")
    calfail = need(cases, "calfail_cases", "baize_model logic-bench")

    # Icarus reset test
    say("running the reset test")
    reset = figures_of(run(["make", "-s", "logic-reset"], "make logic-reset"), "make logic-reset")
    unknown = need(reset, "reset_unknown_outputs", "make logic-reset")

    print(f"cases = {need(cases, 'cases', 'baize_model logic-bench'):.0f}")
    print(f"failures = {failures:.0f}")
    print(f"calfail_cases = {calfail:.0f}")
    print(f"reset_unknown_outputs = {unknown:.0f}")


if __name__ == "__main__":
    main()
