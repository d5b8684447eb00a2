#!/usr/bin/env python3
# Bias mirror error bench

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner_env  # noqa: E402

CELLS = ["bias_gen", "ctle", "vga", "tap_ladder", "ring_dco"]
OUTPUTS = ["ctle", "vga", "tap", "dco"]
NOMINAL_UA = 20.0
STEP = 0.1

# The fed current is read back through its own sense source, so it must match 20 uA/rscale to
# the solver's accuracy. The step run must move every output by the step within this fraction.
FED_TOLERANCE_PCT = 0.01
STEP_TOLERANCE = 0.25

LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def say(message):
    print(f"bias: {message}", file=sys.stderr, flush=True)


def deck_text(header, netlist):
    phases = " ".join(f"ph{k}" for k in range(8))
    lines = [
        "bias_gen outputs on their real loads",
        f".include {header}",
        f".include {netlist}",
        ".param step=0",
        "",
        "* supply and host reference",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref_host {20u/rscale*(1+step)}",
        "Vfed iref_host iref 0",
        "",
        "* mirror with a sense source in every output",
        "Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd 0 bias_gen",
    ]
    for name in OUTPUTS:
        lines.append(f"Vs_{name} ib_{name} load_{name} 0")
    lines += [
        "",
        "* codes low, ring held by dco_en",
        "Vlow low 0 0",
        "",
        "* loads as in the lane",
        "Xctle vcm vcm ctle_outp ctle_outn vcm low low low low load_ctle vdd 0 ctle",
        "Xvga ctle_outp ctle_outn vp vn low low low low low load_vga vdd 0 vga",
        "Xladder vp vn hip hin midp midn lop lon monp monn low low low low low low load_tap vdd 0",
        "+ tap_ladder",
        f"Xring low low low low low {' '.join('low' for _ in range(13))} low low low load_dco",
        f"+ {phases} vdd 0 ring_dco",
        "",
        "* Start from gmin stepping with a 1 Gohm node shunt, as the ring and lane decks do.",
        ".options rshunt=1e9 noopiter",
        "",
        ".control",
        "set noaskquit",
        "op",
        "let fed_ua = i(vfed)*1e6",
        'echo "fed_ua = $&fed_ua"',
        "let pin_v = v(iref)",
        'echo "pin_v = $&pin_v"',
    ]
    for name in OUTPUTS:
        lines += [f"let {name}_ua = i(vs_{name})*1e6", f'echo "{name}_ua = $&{name}_ua"',
                  f"let {name}_v = v(load_{name})", f'echo "{name}_v = $&{name}_v"']
    lines += [
        "alterparam step=" + str(STEP),
        "reset",
        "op",
        "let fed_ua = i(vfed)*1e6",
        'echo "step_fed_ua = $&fed_ua"',
    ]
    for name in OUTPUTS:
        lines += [f"let {name}_ua = i(vs_{name})*1e6", f'echo "step_{name}_ua = $&{name}_ua"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, names):
    """Return the named values printed by the deck, failing on a missing or unreadable one."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing from the run: {', '.join(missing)}")
    return values


def error_pct(current, nominal):
    return (current / nominal - 1.0) * 100.0


def worst(errors):
    """Return the error of largest magnitude, keeping its sign."""
    if not errors:
        raise BenchError("no errors to compare")
    return max(errors, key=abs)


def rscale_of(header):
    match = re.search(r"^\.param\s+rscale\s*=\s*([-+0-9.eE]+)", header.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"no rscale in {header}")
    return float(match.group(1))


def self_test():
    # pick the worst in both orders and both signs
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-1.0, 3.0]) == 3.0
    assert worst([3.0, -1.0]) == 3.0

    # known errors, sign included
    assert abs(error_pct(22.0, 20.0) - 10.0) < 1e-9
    assert abs(error_pct(18.0, 20.0) + 10.0) < 1e-9

    # missing and garbled values fail
    good = "a_ua = 1.5\nb_ua = 2\n"
    assert parse(good, ["a_ua", "b_ua"]) == {"a_ua": 1.5, "b_ua": 2.0}
    for bad in ("a_ua = 1.5\n", "a_ua = 1.5\nb_ua = nan\n", "a_ua = 1.5\nb_ua = x2\n"):
        try:
            parse(bad, ["a_ua", "b_ua"])
        except BenchError:
            continue
        raise AssertionError(f"parse accepted {bad!r}")
    say("self-test passed")


def run(env):
    deck = env.workdir / "bias.sp"
    deck.write_text(deck_text(env.header, env.netlist))
    say(f"operating points in {env.workdir}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env.workdir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (env.workdir / "bias.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {env.workdir}/bias.log")
    names = ["fed_ua", "pin_v", "step_fed_ua"]
    for name in OUTPUTS:
        names += [f"{name}_ua", f"{name}_v", f"step_{name}_ua"]
    values = parse(log, names)

    # fed current against 20 uA/rscale
    nominal = NOMINAL_UA / rscale_of(env.header)
    fed_error = error_pct(values["fed_ua"], nominal)
    if abs(fed_error) > FED_TOLERANCE_PCT:
        raise BenchError(f"fed current {values['fed_ua']:.4f} uA against {nominal:.4f} uA")

    # every output follows a step of the reference
    for name in OUTPUTS:
        moved = values[f"step_{name}_ua"] / values[f"{name}_ua"] - 1.0
        if abs(moved / STEP - 1.0) > STEP_TOLERANCE:
            raise BenchError(f"{name} moved {moved * 100:.2f}% for a {STEP * 100:.0f}% step")

    errors = {}
    for name in OUTPUTS:
        errors[name] = error_pct(values[f"{name}_ua"], nominal)
    print(f"fed_error_pct = {fed_error:.4f}")
    print(f"iref_pin_v = {values['pin_v']:.4f}")
    for name in OUTPUTS:
        print(f"{name}_error_pct = {errors[name]:.3f}")
        print(f"{name}_port_v = {values[f'{name}_v']:.4f}")
    print(f"worst_error_pct = {abs(worst(list(errors.values()))):.3f}")


def main():
    parser = argparse.ArgumentParser(description="bias_gen output errors on their real loads")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    args = parser.parse_args()
    self_test()
    env = corner_env.load(args.corner, CELLS, "bias")
    try:
        run(env)
    except BenchError as error:
        say(str(error))
        sys.exit(1)


if __name__ == "__main__":
    main()
