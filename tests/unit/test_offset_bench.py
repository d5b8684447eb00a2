#!/usr/bin/env python3
# Offset bench measurement tests

import math
import random
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_offset_bench: {'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures += 1


def raises(function, *args, **kwargs):
    try:
        function(*args, **kwargs)
    except offset.OffsetError:
        return True
    return False


NETLIST = """* cells for the tests
.subckt pair inp inn outp outn vdd vss
N1 outn inp tail vss nmos_lvt l=20n nfin=4
N2 outp inn tail vss nmos_lvt l=20n
+ nfin=4
Rt tail vss {1k*rscale}
.ends pair
.subckt top a b c d vdd vss
Xone a b c d vdd vss pair
Xtwo c d a b vdd vss pair
Np c vdd vdd vdd pmos_lvt l=20n nfin=1 $ load
.ends top
"""


def test_mismatch():
    print("test_offset_bench: mismatch on every device")
    cells = offset.read_subckts(NETLIST)
    check("continuation joined", any("nfin=4" in " ".join(t) for t in cells["pair"][1] if t[0] == "N2"))
    out = []
    name = offset.mismatched(cells, "top", "Xtop", 3, out)
    text = "\n".join(out)
    copies = offset.read_subckts(text)
    check("copy per instance", len(copies) == 3 and name in copies, str(sorted(copies)))
    devices = [t for _, elements in copies.values() for t in elements if t[0][0] == "N"]
    check("every device shifted", len(devices) == 5 and all(t[-1].startswith("delvtrand=") for t in devices))
    children = [t[-1] for t in copies[name][1] if t[0][0] == "X"]
    check("instances use their own copies", len(set(children)) == 2 and all(c in copies for c in children),
          str(children))
    first = next(t for t in copies[children[0]][1] if t[0] == "N1")
    expected = offset.threshold_shift(3, "Xtop.Xone.N1", 4)
    check("shift drawn from the device path", abs(float(first[-1].split("=")[1]) - expected) < 1e-8)
    again = []
    offset.mismatched(cells, "top", "Xtop", 3, again)
    other = []
    offset.mismatched(cells, "top", "Xtop", 4, other)
    check("same seed, same shifts", again == out)
    check("another seed, other shifts", other != out)

    # sigma of 20 mV for one fin over the square root of the fin count
    for fins, sigma in ((1, 0.020), (4, 0.010), (16, 0.005)):
        draws = [offset.threshold_shift(7, f"X{n}.N", fins) for n in range(4000)]
        measured = statistics.pstdev(draws)
        check(f"sigma at {fins} fins", abs(measured / sigma - 1) < 0.05, f"{measured * 1e3:.3f} mV")
        check(f"mean at {fins} fins", abs(statistics.fmean(draws)) < 4 * sigma / math.sqrt(4000))

    # missing or doubled settings
    bad = offset.read_subckts(".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n\n.ends c\n")
    check("device without nfin fails", raises(offset.mismatched, bad, "c", "Xc", 1, []))
    bad = offset.read_subckts(".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends c\n")
    check("device with delvtrand fails", raises(offset.mismatched, bad, "c", "Xc", 1, []))
    bad = offset.read_subckts(".subckt c a vss\nN1 a a vss vss nmos_lvt l=20n nfin=two\n.ends c\n")
    check("garbled nfin fails", raises(offset.mismatched, bad, "c", "Xc", 1, []))
    bad = offset.read_subckts(".subckt c a vss\nX1 a vss missing\n.ends c\n")
    check("undefined child fails", raises(offset.mismatched, bad, "c", "Xc", 1, []))
    check("subcircuit without .ends fails", raises(offset.read_subckts, ".subckt c a\nR1 a 0 1\n"))


def test_pins():
    print("test_offset_bench: trim pins")
    ports = ["inp", "inn", "clk"] + [f"trim{k}" for k in range(6)] + ["q", "qb", "vdd", "vss"]
    check("six trim pins", offset.trim_width(ports) == 6)
    check("seven trim pins", offset.trim_width(ports[:9] + ["trim6"] + ports[9:]) == 7)
    check("a gap fails", raises(offset.trim_width, [p for p in ports if p != "trim3"]))
    check("no trim fails", raises(offset.trim_width, ["inp", "inn", "clk"]))
    # the logic drives {!code[5], code[4:0]}
    check("middle code is trim zero", offset.pin_bits(32, 6) == 0)
    check("top code is +31", offset.pin_bits(63, 6) == 0b011111)
    check("bottom code is -32", offset.pin_bits(0, 6) == 0b100000)
    check("seven bits", offset.pin_bits(64, 7) == 0 and offset.pin_bits(0, 7) == 0b1000000)
    check("code outside fails", raises(offset.pin_bits, 64, 6))
    check("lane buses", offset.bus_width(["gain0", "gain1", "gain10", "gainx", "peak0"], "gain") == 3)


def test_search_known():
    print("test_offset_bench: search on a known slicer")

    # threshold -40 mV + 2.5 mV a code, input 0: the search ends on the last code below the input
    def ones(code):
        return offset.WINDOW if 0 > -40 + 2.5 * code else 0

    trials, code, failed = offset.trim_search(ones, 6)
    check("first trial at the middle", trials[0] == 32)
    check("last code under the input", code == 15 and not failed, f"code {code}")
    check("one trial a bit", len(trials) == 6)

    # a threshold that falls with the code runs away and saturates
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW if 0 > 40 - 2.5 * c else 0, 6)
    check("swapped trim sign saturates", failed and code in (0, 63), f"code {code}")

    # a tie of half the window counts as 0, and only a window beyond seven eighths fails at an end
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW // 2, 6)
    check("tie clears every bit", code == 0 and not failed, f"code {code}")
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW // 2 + 1, 6)
    check("one over half keeps every bit", code == 63 and not failed, f"code {code}")
    trials, code, failed = offset.trim_search(lambda c: 0, 6)
    check("all zeros fail at the bottom", code == 0 and failed, f"code {code}")
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW, 6)
    check("all ones fail at the top", code == 63 and failed, f"code {code}")
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW - offset.WINDOW // 8, 6)
    check("seven eighths at the top does not fail", code == 63 and not failed)
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW // 8, 6)
    check("one eighth at the bottom does not fail", code == 0 and not failed)
    trials, code, failed = offset.trim_search(lambda c: offset.WINDOW if c < 100 else 0, 7)
    check("seven-bit search", trials[0] == 64 and code == 99 and not failed, f"code {code}")


def test_search_parallel():
    print("test_offset_bench: search of four slicers at once")
    thresholds = {"lo": -31.0, "mid": 2.2, "hi": 90.0, "mon": -95.0}
    runs = []

    def decide(codes):
        runs.append(dict(codes))
        return {k: int(0 > thresholds[k] - 2.5 * 32 + 2.5 * c) for k, c in codes.items()}

    trials, codes, failed = offset.search_all(decide, list(thresholds), 6)
    for kind, th in thresholds.items():
        alone = offset.trim_search(lambda c: offset.WINDOW * int(0 > th - 80 + 2.5 * c), 6)
        check(f"{kind} as alone", (trials[kind], codes[kind], failed[kind]) == alone,
              f"{codes[kind]} {alone[1]}")
    check("saturated ends found", failed["hi"] and failed["mon"] and not failed["lo"] and not failed["mid"])
    check("check window only at the ends", len(runs) == 7)
    runs.clear()
    thresholds.update(hi=10.0, mon=-10.0)
    offset.search_all(decide, list(thresholds), 6)
    check("no check window inside the range", len(runs) == 6)


# width of the trim in rtl/offset_cal.sv
TRIM_BITS = 7
CODES = 1 << TRIM_BITS


def replay_rtl(tables, short=False):
    """Run rtl/offset_cal.sv on per-slicer tables of ones a word at each code; return trims and finals."""
    work = Path(tempfile.mkdtemp(prefix="offset_cal_"))
    try:
        (work / "table.hex").write_text("".join(f"{n:x}\n" for table in tables for n in table))
        build = subprocess.run(["iverilog", "-g2012", "-s", "offset_cal_replay", "-o", str(work / "replay.vvp"),
                                str(ROOT / "rtl" / "offset_cal.sv"), str(ROOT / "tests" / "unit" / "offset_cal_replay.sv")],
                               capture_output=True, text=True)
        if build.returncode:
            raise RuntimeError(build.stderr)
        args = ["vvp", "-n", str(work / "replay.vvp"), f"+table={work / 'table.hex'}"] + (["+short"] if short else [])
        output = subprocess.run(args, capture_output=True, text=True).stdout
    finally:
        shutil.rmtree(work)
    seen = {i: [] for i in range(20)}
    final = {}
    failed = None
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["trim"]:
            seen[int(fields[1])].append(int(fields[2]))
        elif fields[:1] == ["final"]:
            final[int(fields[1])] = int(fields[2])
            failed = bool(int(fields[3]))
    if len(final) != 20:
        raise RuntimeError(f"the replay ended without a result: {output[-300:]}")
    return seen, final, failed


def test_search_against_rtl():
    print("test_offset_bench: search against rtl/offset_cal.sv in Icarus")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        check("Icarus is on the PATH", False)
        return
    generator = random.Random(11)
    cases = []
    # random answers, monotone slicers, slicers stuck at either end and ties
    for _ in range(3):
        cases.append([[generator.randint(0, 8) for _ in range(CODES)] for _ in range(20)])
    monotone = []
    for i in range(20):
        edge = generator.randint(-4, CODES + 4)
        monotone.append([8 if c >= edge else (4 if c == edge - 1 else 0) for c in range(CODES)])
    cases.append(monotone)
    cases.append([[8] * CODES, [0] * CODES, [4] * CODES, [7] * CODES, [1] * CODES] * 4)
    for short in (False, True):
        window = 64 if short else 128
        per_word = window // 8
        for number, tables in enumerate(cases):
            seen, final, rtl_failed = replay_rtl(tables, short)
            agree = True
            any_failed = False
            for i, table in enumerate(tables):
                trials, code, failed = offset.trim_search(lambda c: per_word * table[c], TRIM_BITS, window)
                any_failed |= failed
                if seen[i][:TRIM_BITS - 1] != trials[1:] or final[i] != code:
                    agree = False
                    print(f"test_offset_bench: slicer {i} RTL {seen[i]} {final[i]}, bench {trials} {code}")
            check(f"case {number} in {window}-decision windows, every trial and final code", agree)
            check(f"case {number} in {window}-decision windows, fail", rtl_failed == any_failed,
                  f"RTL {rtl_failed}, bench {any_failed}")


def test_bisect():
    print("test_offset_bench: bisection")
    calls = []

    def comparator(thresholds, sign=1):
        def decide(values):
            calls.append(values)
            return {k: int(sign * (v - thresholds[k]) > 0) for k, v in values.items()}
        return decide

    found = offset.bisect(comparator({"a": 3.3, "b": -41.7}), {"a": (-128, 128), "b": (-128, 128)}, 10)
    check("known thresholds", abs(found["a"] - 3.3) <= 0.125 and abs(found["b"] + 41.7) <= 0.125, str(found))
    check("no end probe when both ends moved", len(calls) == 10)
    found = offset.bisect(comparator({"a": 3.3}, sign=-1), {"a": (-128, 128)}, 10)
    check("swapped sign caught", found["a"] is None)
    found = offset.bisect(comparator({"a": 200.0}), {"a": (-128, 128)}, 10)
    check("threshold above the bracket caught", found["a"] is None)
    found = offset.bisect(comparator({"a": -200.0}), {"a": (-128, 128)}, 10)
    check("threshold below the bracket caught", found["a"] is None)
    found = offset.bisect(comparator({"a": 127.99}), {"a": (-128, 128)}, 10)
    check("threshold near an end kept", found["a"] is not None and abs(found["a"] - 127.99) <= 0.125)
    check("empty bracket fails", raises(offset.bisect, comparator({"a": 0}), {"a": (1, 1)}, 3))


def test_decision():
    print("test_offset_bench: decisions read from the deck")
    check("q high is 1", offset.decision({"d": 0.69}, "d", 0.7) == 1)
    check("q low is 0", offset.decision({"d": -0.69}, "d", 0.7) == 0)
    check("undecided fails", raises(offset.decision, {"d": 0.2}, "d", 0.7))
    check("missing fails", raises(offset.decision, {}, "d", 0.7))
    check("not finite fails", raises(offset.decision, {"d": float("nan")}, "d", 0.7))
    check("garbled fails", raises(offset.decision, {"d": "0.69x"}, "d", 0.7))


class StubRunner:
    def __init__(self, answer):
        self.answer = answer
        self.workdir = Path(tempfile.mkdtemp(prefix="offset_stub_"))
        self.decks = []
        self.nodesets = []

    def run(self, name, body, figures=(), source_first=False, nodeset=None):
        self.decks.append(body)
        self.nodesets.append(nodeset)
        (self.workdir / f"{name}.log").write_text("Initial Transient Solution\n\nNode  Voltage\n----  -------\n"
                                                  "x_a.om  0.7\nvdd  0.7\n\n")
        return self.answer(body), {}


def test_slicer_runs():
    print("test_offset_bench: slicer decks")
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    ports = ["inp", "inn", "clk"] + [f"trim{k}" for k in range(7)] + ["q", "qb", "vdd", "vss"]

    def good(body):
        values = {}
        for label in re.findall(r"^\* (\w+)$", body, re.MULTILINE):
            high = float(re.search(rf"^Vtp_{label} \S+ 0 (\S+)", body, re.MULTILINE).group(1))
            low = float(re.search(rf"^Vtn_{label} \S+ 0 (\S+)", body, re.MULTILINE).group(1))
            prior = 1 if re.search(rf"v\(q_{label}\)=0\.7 ", body) else 0
            values[f"start_{label}"] = 0.7 if prior else -0.7
            values[f"decision_{label}"] = 0.7 if high - low > 0.004 else -0.7
        return values

    runner = StubRunner(good)
    group = offset.Slicers(runner, env, ports, 7, "copies.sp", {"a": "slicer_a", "b": "slicer_b"}, "t")
    decided = group.decide({"a": (520.0, 5.0, 64, 1), "b": (520.0, 3.0, 0, 0)})
    check("decisions from the deck", decided == {"a": 1, "b": 0}, str(decided))
    deck = runner.decks[-1]
    check("seven trim pins driven", "Vtrim_a6 trim_a6 0 0" in deck and "Vtrim_b6 trim_b6 0 {vdd}" in deck)
    check("instance on its copy", re.search(r"^X_a inp_a inn_a clk_a trim_a0 .* q_a qb_a vdd 0 slicer_a$", deck,
                                            re.MULTILINE) is not None)
    check("held states", ".ic v(q_a)=0.7 v(qb_a)=0" in deck and ".ic v(q_b)=0 v(qb_b)=0.7" in deck)
    check("inputs about the common mode", "Vtp_a tp_a 0 0.522500000" in deck and "Vtn_a tn_a 0 0.517500000" in deck)

    # a run with the trims of the one before starts from its operating point
    group.decide({"a": (520.0, 4.0, 64, 1), "b": (520.0, 3.5, 0, 0)})
    group.decide({"a": (520.0, 4.0, 65, 1), "b": (520.0, 3.5, 0, 0)})
    check("warm start on the same trims only", runner.nodesets[-3:] == [None, "slicer_t_00_nodeset.sp", None],
          str(runner.nodesets))
    check("nodeset written", "v(x_a.om)=0.7" in (runner.workdir / "slicer_t_00_nodeset.sp").read_text())

    runner.answer = lambda body: {**good(body), "start_a": -0.7}
    check("a latch that lost its held state fails", raises(group.decide, {"a": (520.0, 5.0, 64, 1),
                                                                          "b": (520.0, 3.0, 0, 0)}))
    runner.answer = lambda body: {k: v for k, v in good(body).items() if k != "decision_b"}
    check("a missing decision fails", raises(group.decide, {"a": (520.0, 5.0, 64, 1), "b": (520.0, 3.0, 0, 0)}))
    runner.answer = lambda body: {**good(body), "decision_a": 0.01}
    check("an undecided slicer fails", raises(group.decide, {"a": (520.0, 5.0, 64, 1), "b": (520.0, 3.0, 0, 0)}))
    runner.answer = lambda body: {**good(body), **({} if " 217.5p 0 2p" in body else {"decision_a": -0.2})}
    decided = group.decide({"a": (520.0, 5.0, 64, 1), "b": (520.0, 3.0, 0, 0)})
    check("a late decision read at the retimer", decided == {"a": 1, "b": 0} and " 142.5p 0 2p" in runner.decks[-2]
          and " 217.5p 0 2p" in runner.decks[-1], str(decided))
    check("an unknown slicer port fails",
          raises(offset.slicer_deck, env, ports + ["bias"], 7, "t", "c.sp", {"a": ("s", 500.0, 0.0, 64, 1)}))


def point_values(**changes):
    values = {"delta_p": 49.0, "delta_n": 51.0}
    for kind in offset.KINDS:
        for mode in ("op", "cal"):
            values[f"vs_{mode}_{kind}"] = 1.0
            values[f"cm_{mode}_{kind}"] = 520.0
    values.update(changes)
    return values


def test_operating_point():
    print("test_offset_bench: operating points")
    point = offset.operating_point(point_values(), offset.KINDS)
    check("Delta is the mean of both strings", point["delta"] == 50.0)
    check("missing figure fails", raises(offset.operating_point,
                                         {k: v for k, v in point_values().items() if k != "vs_cal_hi"}, offset.KINDS))
    check("garbled figure fails", raises(offset.operating_point, point_values(cm_op_lo=float("inf")), offset.KINDS))
    check("text figure fails", raises(offset.operating_point, point_values(cm_op_lo="0.5"), offset.KINDS))
    check("Delta of zero fails", raises(offset.operating_point, point_values(delta_p=-1.0, delta_n=1.0),
                                        offset.KINDS))


def test_errors():
    print("test_offset_bench: threshold errors")
    # hi slicer: own threshold 1 mV, input -100 mV at zero signal, Delta 50 mV: 1 mV high
    check("hi known answer", offset.threshold_error(1.0, -100.0, 2, 50.0) == 1.0)
    check("lo known answer", offset.threshold_error(-2.0, 96.0, -2, 50.0) == 2.0)
    check("mon known answer", offset.threshold_error(0.5, -147.0, 3, 50.0) == -2.5)
    check("the input counts against the threshold", offset.threshold_error(0.0, 5.0, 0, 50.0) == -5.0)
    check("unit counts Delta", offset.threshold_error(0.0, -100.0, 2, 25.0) == 50.0)
    check("mon target", offset.KINDS["mon"] == 3.0 and offset.KINDS["lo"] == -2.0 and offset.KINDS["hi"] == 2.0)


def test_worst_and_spread():
    print("test_offset_bench: worst and spread")
    check("worst, negative last", offset.worst([3.0, 4.0, -5.0]) == -5.0)
    check("worst, negative first", offset.worst([-5.0, 4.0, 3.0]) == -5.0)
    check("worst, positive", offset.worst([-4.0, 6.0, 5.9]) == 6.0 and offset.worst([5.9, 6.0, -4.0]) == 6.0)
    check("worst of nothing fails", raises(offset.worst, []))
    mean, sigma, low, high = offset.spread([1.0, 2.0, 3.0, 4.0])
    check("spread known answer", mean == 2.5 and abs(sigma - 1.2909944) < 1e-6 and (low, high) == (1.0, 4.0))
    check("spread of one fails", raises(offset.spread, [1.0]))
    check("spread of nan fails", raises(offset.spread, [1.0, float("nan")]))


def seed_result(delta, trimmed, untrimmed, failed=False):
    slicers = {}
    for n, kind in enumerate(offset.KINDS):
        slicers[kind] = {"own": [n, n - 1.0], "chain": 2.0 * n, "code": n, "failed": failed and n == 0,
                         "hysteresis": 1.0 + n / 10, "untrimmed": untrimmed[n], "trimmed": trimmed[n]}
    return {"delta": delta, "cm_mid": 520.0, "slicers": slicers}


def test_summary():
    print("test_offset_bench: summary over seeds")
    first = seed_result(50.0, [[1.0, 0.5], [-2.0, -2.5], [3.0, 2.0], [0.0, -0.5]],
                        [[10.0, 9.0], [-20.0, -21.0], [30.0, 29.0], [0.0, -1.0]])
    second = seed_result(45.0, [[0.1, -0.2], [4.0, 4.5], [-6.0, -7.5], [1.0, 0.5]],
                         [[5.0, 4.0], [-5.0, -6.0], [15.0, 14.0], [-40.0, -41.0]], failed=True)
    for order in ((first, second), (second, first)):
        figures = offset.summary(list(order), 80.0)
        check("samples", figures["samples"] == 2)
        check("trimmed worst over both held states", figures["trimmed_max_mv"] == 7.5)
        check("untrimmed worst", figures["untrimmed_max_mv"] == 41.0)
        check("per kind", figures["trimmed_max_hi_mv"] == 7.5 and figures["trimmed_max_mid_mv"] == 4.5
              and figures["trimmed_max_lo_mv"] == 1.0)
        centres = [9.5, -20.5, 29.5, -0.5, 4.5, -5.5, 14.5, -40.5]
        check("untrimmed sigma of the centres", abs(figures["untrimmed_sigma_mv"] - statistics.stdev(centres)) < 1e-9)
        check("trim ratio", abs(figures["trim_range_sigma_ratio"] * figures["untrimmed_sigma_mv"] - 80.0) < 1e-9)
        check("Delta spread", figures["delta_min_mv"] == 45.0 and figures["delta_max_mv"] == 50.0
              and abs(figures["delta_sigma_pct"] - 100 * statistics.stdev([50.0, 45.0]) / 47.5) < 1e-9)
        check("saturated trims counted", figures["trims_saturated"] == 1)
        check("hysteresis range", figures["hysteresis_min_mv"] == 1.0 and abs(figures["hysteresis_max_mv"] - 1.3) < 1e-9)


def test_chain_deck():
    print("test_offset_bench: chain deck from the lane")
    cells = offset.read_subckts("\n".join((ROOT / "circuits" / f"{c}.sp").read_text() for c in offset.CELLS))
    lane = offset.Lane(offset.read_subckts(offset.LANE.read_text()))
    env = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    copies = {name: f"{cell}_copy" for name, (_, cell) in lane.instances.items()
              if cell in offset.CHAIN_CELLS or name in lane.slicers.values()}
    deck = offset.chain_deck(env, lane, cells, "copies.sp", copies, 1, "op")
    cal_deck = offset.chain_deck(env, lane, cells, "copies.sp", copies, 1, "cal")
    check("one mode a deck", ".param cal_level=0" in deck and ".param cal_level=1" in cal_deck)
    check("voltages kept for the next seed", "print all > chain_s01_cal_voltages.txt" in cal_deck)
    check("unknown mode fails", raises(offset.chain_deck, env, lane, cells, "copies.sp", copies, 1, "test"))
    cal = sorted({n for name in lane.instances for p, n in lane.nets(name, cells).items() if p == "cal"})
    check("calibration nets from the cal ports", cal == ["cal_mode"] and "Vcal_cal_mode cal_mode 0 {cal_level*vdd}"
          in deck, str(cal))
    check("twenty slicers", len(re.findall(r"^Xs_\S+ .* slicer(_copy)?$", deck, re.MULTILINE)) == 20)
    check("phase 0 on copies", all(re.search(rf"^{name} .* slicer_copy$", deck, re.MULTILINE)
                                   for name in lane.slicers.values()))
    check("open bias output loaded", re.search(r"^Rstandin_ib_dco ib_dco 0 ", deck, re.MULTILINE) is not None)
    check("gain code", "Vgain3 gain3 0 {vdd}" in deck and "Vgain0 gain0 0 0" in deck)
    check("monitor code", "Vmon4 mon4 0 {vdd}" in deck)
    check("every pair read in both modes", all(f"vs_{m}_{k} = $&vs_{m}_{k}" in d
                                               for m, d in (("op", deck), ("cal", cal_deck)) for k in offset.KINDS))
    check("Delta read in operating mode", "delta_p = $&delta_p" in deck and "delta_p" not in cal_deck)

    # a chain port the bench does not know must stop the deck
    text = offset.LANE.read_text().replace("cal_mode ib_ctle", "cal_mode cal_hold ib_ctle", 1)
    text = text.replace(".subckt lane vdd vss", ".subckt lane vdd vss cal_hold", 1)
    ctle = (ROOT / "circuits" / "ctle.sp").read_text().replace("peak2 cal ibias", "peak2 cal hold ibias", 1)
    changed = offset.read_subckts("\n".join([(ROOT / "circuits" / f"{c}.sp").read_text()
                                             for c in offset.CELLS if c != "ctle"] + [ctle]))
    lane = offset.Lane(offset.read_subckts(text))
    check("an undriven lane port fails", raises(offset.chain_deck, env, lane, changed, "copies.sp", copies, 1, "op"))

    # node voltages of one seed as the next seed's start
    work = Path(tempfile.mkdtemp(prefix="offset_nodeset_"))
    (work / "v.txt").write_text("cal_mode = 0.000000e+00\nxctle.srcp = 2.5e-01\nvdd#branch = -1.0e-03\n")
    name = offset.nodeset_from(work / "v.txt", work / "n.sp")
    check("nodesets of the nodes only", (work / name).read_text() ==
          ".nodeset v(cal_mode)=0\n.nodeset v(xctle.srcp)=0.25\n")
    (work / "v.txt").write_text("xctle.srcp = 2.5e-0x\n")
    check("garbled voltage fails", raises(offset.nodeset_from, work / "v.txt", work / "n.sp"))
    (work / "v.txt").write_text("\n")
    check("no voltage fails", raises(offset.nodeset_from, work / "v.txt", work / "n.sp"))
    check("missing file fails", raises(offset.nodeset_from, work / "none.txt", work / "n.sp"))


def main():
    for test in (test_mismatch, test_pins, test_search_known, test_search_parallel, test_search_against_rtl,
                 test_bisect, test_decision, test_slicer_runs, test_operating_point, test_errors,
                 test_worst_and_spread, test_summary, test_chain_deck):
        try:
            test()
        except Exception as error:
            check(f"{test.__name__} ran", False, f"{type(error).__name__}: {error}")
    print(f"test_offset_bench: {failures} failures")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
