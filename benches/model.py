#!/usr/bin/env python3
# Link model bench

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "baize_model"
sys.path.insert(0, str(ROOT / "benches"))

import corner_env  # noqa: E402

CELLS = [
    "rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga",
    "tap_ladder", "slicer",
    "ring_dco", "clk_buf",
    "clk_div", "retimer", "des12_4g", "des12_2g",
]

PPM = (300.0, -300.0)
WORDS_AFTER_LOCK = 100000

# The gain loop drives the fraction of all symbols above +3 Delta to this.
MONITOR_TARGET = 1 / 8

# Random jitter of every clock edge assumed by the jitter tolerance estimate. The slicer noise comes from
# the parameter file.
RJ_PS_RMS = 0.5
JTOL_MHZ = 20.0
JTOL_BITS = 200000
JTOL_PPM = 300.0

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def fail(message):
    print(f"model: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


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


def need(figures, name, what):
    if name not in figures:
        fail(f"{what} printed no {name}")
    return figures[name]


# exit status of baize_model train for a training that never locks
NO_LOCK_STATUS = 3


def run_model(args, what, no_lock_allowed=False):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(MODEL)] + args, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(result.stderr)
    if result.returncode == NO_LOCK_STATUS and no_lock_allowed:
        say(f"{what}: no lock")
    elif result.returncode != 0:
        fail(f"{what} exited {result.returncode}")
    say(f"{what}: {after.ru_utime - before.ru_utime:.1f} CPU s")
    return figures_of(result.stdout, what)


def parameters(env, development):
    """Parameter file of the corner and the CPU seconds of its characterisation (None for a development run)."""
    if development:
        path = Path(development).resolve()
        say(f"development run on {path}, not characterised at the corner")
        if not path.is_file():
            fail(f"{path} is missing")
        return path, None
    import characterise  # noqa: E402
    try:
        path, cpu = characterise.run_in_own_folder(env)
    except Exception as error:  # noqa: BLE001
        fail(f"characterisation failed: {error}")
    if not path.is_file():
        fail(f"the characterisation wrote no parameter file at {path}")
    say(f"characterisation: {cpu:.1f} CPU s")
    return path, cpu


def main():
    parser = argparse.ArgumentParser(description="link model bench")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--dev-params", metavar="FILE",
                        help="skip the characterisation and use this parameter file (development only)")
    args = parser.parse_args()

    env = corner_env.load(args.corner, CELLS, "model")
    say(f"corner {env.corner}, vdd {env.vdd} V, wire_scale {env.wire_scale}, in {env.workdir}")
    params, char_cpu = parameters(env, args.dev_params)
    say(f"parameters from {params}")
    if char_cpu is not None:
        print(f"char_cpu_s = {char_cpu:.1f}")

    if not MODEL.is_file():
        say("building the model")
        if subprocess.run(["make", "-s", str(MODEL.relative_to(ROOT))], cwd=ROOT).returncode != 0:
            fail("make baize_model failed")

    # Training at both signs of the data offset, noiseless
    runs = {}
    for ppm in PPM:
        say(f"training at {ppm:+.0f} ppm")
        runs[ppm] = run_model(["train", "--params", str(params), "--ppm", f"{ppm}",
                               "--words-after-lock", str(WORDS_AFTER_LOCK),
                               "--trace", str(env.workdir / f"train_{ppm:+.0f}ppm.csv")], f"train {ppm:+.0f} ppm",
                               no_lock_allowed=True)

    # A training that never locks has no lock time. The model keeps it running to the end of its window,
    # so the lock time is printed as that end, a bound it cannot beat, and the other figures, which need a
    # lock, are not printed.
    unlocked = [ppm for ppm in PPM if "lock_time_us" not in runs[ppm]]
    if unlocked:
        for ppm in unlocked:
            end = need(runs[ppm], "end_us", f"train {ppm:+.0f} ppm")
            say(f"train {ppm:+.0f} ppm: no lock within {end:.3f} us (fail {runs[ppm].get('fail', float('nan')):.0f}, "
                f"status {runs[ppm].get('status', float('nan')):.0f})")
            runs[ppm]["lock_time_us"] = end
        print(f"lock_time_us = {max(runs[ppm]['lock_time_us'] for ppm in PPM):.4f}")
        print(f"unlocked_runs = {len(unlocked)}")
        return

    def worst(name, pick):
        return pick(need(runs[ppm], name, f"train {ppm:+.0f} ppm") for ppm in PPM)

    residuals = [need(runs[ppm], "fll_residual_ppm", f"train {ppm:+.0f} ppm") for ppm in PPM]
    figures = [
        ("lock_time_us", worst("lock_time_us", max), "{:.4f}"),
        ("lock_time_plus300_us", runs[300.0]["lock_time_us"], "{:.4f}"),
        ("lock_time_minus300_us", runs[-300.0]["lock_time_us"], "{:.4f}"),
        ("sub_eye_height_mv", worst("sub_eye_height_mv", min), "{:.3f}"),
        ("threshold_margin_mv", worst("threshold_margin_mv", min), "{:.3f}"),
        ("fll_residual_ppm", max(residuals, key=abs), "{:.1f}"),
        ("phase_pp_ui", worst("phase_pp_ui", max), "{:.4f}"),
        ("phase_pp_settled_ui", worst("phase_pp_settled_ui", max), "{:.4f}"),
        ("word_clock_min_mhz", worst("word_clock_min_mhz", min), "{:.2f}"),
        ("word_clock_max_mhz", worst("word_clock_max_mhz", max), "{:.2f}"),
        ("errors_after_lock", worst("errors", max), "{:.0f}"),
        ("bits_after_lock", worst("bits", min), "{:.0f}"),
    ]

    # Pulse at the final codes against the loop's own instants
    h1 = [need(runs[ppm], "h1_pct", f"train {ppm:+.0f} ppm") for ppm in PPM]
    monitor = [need(runs[ppm], "monitor_fraction", f"train {ppm:+.0f} ppm") for ppm in PPM]
    phase0 = {ppm: need(runs[ppm], "data_phase0_ps", f"train {ppm:+.0f} ppm") for ppm in PPM}
    figures += [
        ("h1_pct", max(h1, key=abs), "{:.3f}"),
        ("best_delay_height_mv", worst("best_delay_height_mv", min), "{:.3f}"),
        ("monitor_fraction", max(monitor, key=lambda value: abs(value - MONITOR_TARGET)), "{:.5f}"),
        ("data_phase0_ps", sum(phase0.values()) / len(phase0), "{:.3f}"),
        ("data_phase0_plus300_ps", phase0[300.0], "{:.3f}"),
        ("data_phase0_minus300_ps", phase0[-300.0], "{:.3f}"),
    ]

    # Jitter tolerance estimate
    say(f"jitter tolerance at {JTOL_MHZ:g} MHz")
    jtol = run_model(["jtol", "--params", str(params), "--freq-mhz", f"{JTOL_MHZ}", "--bits", str(JTOL_BITS),
                      "--rj-ps", f"{RJ_PS_RMS}", "--ppm", f"{JTOL_PPM}"], "jtol")
    figures += [
        ("jtol_20mhz_uipp", need(jtol, f"jtol_{JTOL_MHZ:g}mhz_uipp", "jtol"), "{:.3f}"),
        ("rj_ps_rms", need(jtol, "rj_ps_rms", "jtol"), "{:.3f}"),
        ("noise_mv_rms", need(jtol, "noise_mv_rms", "jtol"), "{:.3f}"),
        ("jtol_bits", need(jtol, "jtol_bits", "jtol"), "{:.0f}"),
        ("jtol_ppm", need(jtol, "ppm", "jtol"), "{:.0f}"),
    ]

    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")


if __name__ == "__main__":
    main()
