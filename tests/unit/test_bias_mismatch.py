#!/usr/bin/env python3
# Bias mismatch script

import math
import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bias_mismatch as mismatch  # noqa: E402
import corner_env  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_bias_mismatch: {'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures += 1


def raises(function, *args):
    try:
        function(*args)
    except mismatch.MismatchError:
        return True
    return False


# Stand-ins with known taps: delta_p 50 mV, delta_n 40 mV, so delta 45 mV, and 20 uA into the ladder
STAND_INS = """
.subckt bias_gen iref ib0 ib1 ib2 ib3 vdd vss
Riref iref vss 10k
Iout vdd ib2 20u
.ends bias_gen
.subckt tap_ladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ibias vdd vss
Vtapp vp midp 0.1
Vtapn vn midn 0.08
Rload ibias vss 10k
.ends tap_ladder
"""


def test_shifts():
    # sigma 20 mV over the square root of the fins, drawn afresh for every seed
    for fins, expected in ((4, 10e-3), (1024, 0.625e-3)):
        shifts = [mismatch.device_shift(seed, "cell", "Nmir", fins) for seed in range(4000)]
        sigma = statistics.pstdev(shifts)
        check(f"sigma at {fins} fins", abs(sigma / expected - 1) < 0.05, f"{sigma * 1e3:.4f} mV")
        check(f"mean at {fins} fins", abs(statistics.fmean(shifts)) < 0.1 * expected)

    # fixed by seed, cell and device, and different between devices
    first = mismatch.device_shift(7, "bias_gen", "Nref", 16)
    check("same seed, same shift", first == mismatch.device_shift(7, "bias_gen", "Nref", 16))
    check("other device, other shift", first != mismatch.device_shift(7, "bias_gen", "Nturn", 16))
    check("other cell, other shift", first != mismatch.device_shift(7, "tap_ladder", "Nref", 16))
    check("zero fins fail", raises(mismatch.device_shift, 1, "cell", "Nmir", 0))


def test_netlist():
    text = ("* cell\n.subckt cell a b vdd vss\nNa a b vss vss nmos_lvt l=20n\n+ nfin=4\n"
            "Rb a b {1k*rscale}\nCw_a a vss {0.15f*wire_scale}\nNp b a vdd vdd pmos_lvt l=20n nfin=16\n.ends cell\n")
    shifted, shifts = mismatch.with_mismatch(text, "cell", 3)
    lines = shifted.splitlines()
    device_lines = [line for line in lines if line.startswith("N")]
    check("every transistor shifted", len(device_lines) == 2 and all("delvtrand=" in line for line in device_lines))
    check("continuation joined", any(line.startswith("Na ") and "nfin=4" in line for line in lines))
    check("passives untouched", "Rb a b {1k*rscale}" in lines and "Cw_a a vss {0.15f*wire_scale}" in lines)
    expected = mismatch.device_shift(3, "cell", "Np", 16)
    check("shift written as drawn", f"delvtrand={expected:.6e}" in shifted and shifts["Np"] == expected)
    check("no fins fail", raises(mismatch.with_mismatch, "Nx a b c d nmos_lvt l=20n\n", "cell", 1))
    check("second delvtrand fails",
          raises(mismatch.with_mismatch, "Nx a b c d nmos_lvt nfin=2 delvtrand=0.01\n", "cell", 1))
    check("no transistor fails", raises(mismatch.with_mismatch, "Ra a b 1k\n", "cell", 1))


def test_shares():
    text = ("Na a b vss vss nmos_lvt l=20n\n+ nfin=4\nRb a b 1k\nNp b a vdd vdd pmos_lvt l=20n nfin=16\n")
    check("transistors", mismatch.transistors(text, "cell") == [("Na", 4), ("Np", 16)])
    check("transistors without fins fail", raises(mismatch.transistors, "Nx a b c d nmos_lvt\n", "cell"))
    check("no transistor fails", raises(mismatch.transistors, "Ra a b 1k\n", "cell"))

    # one device shifted, the other left alone
    shifted = mismatch.with_shift(text, "cell", "Np", 5e-3)
    lines = shifted.splitlines()
    check("one device shifted", [line for line in lines if "delvtrand" in line] ==
          ["Np b a vdd vdd pmos_lvt l=20n nfin=16 delvtrand=5.000000e-03"])
    check("missing device fails", raises(mismatch.with_shift, text, "cell", "Nq", 5e-3))

    # shares in percent with their sign, summed in both orders
    check("share up", math.isclose(mismatch.share_pct(51.0, 50.0), 2.0))
    check("share down", math.isclose(mismatch.share_pct(49.0, 50.0), -2.0))
    check("share of no nominal fails", raises(mismatch.share_pct, 1.0, 0.0))
    check("share of nan fails", raises(mismatch.share_pct, float("nan"), 50.0))
    check("root sum square", math.isclose(mismatch.root_sum_square([3.0, -4.0]), 5.0)
          and math.isclose(mismatch.root_sum_square([-4.0, 3.0]), 5.0))
    check("no shares fail", raises(mismatch.root_sum_square, []))
    check("nan share fails", raises(mismatch.root_sum_square, [1.0, float("nan")]))


def test_parse():
    good = "delta = 0.05\nitap = 2e-05\n"
    check("parse", mismatch.parse(good, ["delta", "itap"]) == {"delta": 0.05, "itap": 2e-05})
    for bad in ("delta = 0.05\n", "delta = 0.05\nitap = nan\n", "delta = 0.05\nitap = x2\n",
                "delta = 0.05\nitap = 1\nitap = 2\n", ""):
        check(f"parse rejects {bad!r}", raises(mismatch.parse, bad, ["delta", "itap"]))


def test_spread():
    # known figures, in both orders
    for values in ([48.0, 50.0, 52.0], [52.0, 50.0, 48.0]):
        figures = mismatch.spread(values, 3)
        check(f"spread of {values}",
              math.isclose(figures["mean"], 50.0) and math.isclose(figures["sigma"], 2.0)
              and math.isclose(figures["sigma_pct"], 4.0) and figures["min"] == 48.0 and figures["max"] == 52.0,
              str(figures))
    check("wrong count fails", raises(mismatch.spread, [48.0, 50.0], 3))
    check("one seed fails", raises(mismatch.spread, [48.0], 1))
    check("nan fails", raises(mismatch.spread, [48.0, float("nan"), 52.0], 3))
    check("no mean fails", raises(mismatch.spread, [-1.0, 1.0], 2))


def test_deck():
    # the deck's own measurement on stand-ins with known taps and current
    with tempfile.TemporaryDirectory() as folder:
        workdir = Path(folder)
        corner_env.write_spiceinit(workdir)
        header = workdir / "header.sp"
        header.write_text(f".include {corner_env.pdk_root()}/asap7/models/ngspice/7nm_TT.pm\n"
                          ".temp 25\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n.param wire_scale=1\n")
        point = mismatch.run_point(workdir, header, "known", STAND_INS, 0.54)
        check("delta of the stand-ins", abs(point["delta"] - 0.045) < 1e-9, f"{point['delta']}")
        check("delta_p and delta_n", abs(point["delta_p"] - 0.05) < 1e-9 and abs(point["delta_n"] - 0.04) < 1e-9)
        check("tap current", abs(point["itap"] - 20e-6) < 1e-12, f"{point['itap']}")

        # a deck that cannot run fails
        broken = STAND_INS.replace(".subckt tap_ladder", ".subckt other_ladder")
        check("missing cell fails", raises(mismatch.run_point, workdir, header, "broken", broken, 0.54))


def main():
    test_shifts()
    test_netlist()
    test_shares()
    test_parse()
    test_spread()
    test_deck()
    if failures:
        print(f"test_bias_mismatch: {failures} failed")
        sys.exit(1)
    print("test_bias_mismatch: all passed")


if __name__ == "__main__":
    main()
