#!/usr/bin/env python3
# Lane bench helpers

import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_lane_bench: {'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures += 1


def write_wave(path, period, stop, vdd=0.7, chirp_until=0.0, wobble=0.0):
    """clk0 as a clipped sine sampled every picosecond, slow during the chirp, with a wobble on its phase."""
    lines = ["time v(xlane.clk0) v(xlane.clk1)"]
    phase = 0.0
    step = 1e-12
    time = 0.0
    while time <= stop:
        value = vdd / 2 + 0.6 * vdd * math.sin(2 * math.pi * phase)
        value = min(vdd, max(0.0, value))
        lines.append(f"{time:.6e} {value:.6e} 0")
        slow = 1.1 if time < chirp_until else 1.0
        phase += step / (period * slow) * (1 + wobble * math.sin(2 * math.pi * time / (8 * period)))
        time += step
    path.write_text("\n".join(lines) + "\n")

def write_lane_wave(path, instant, swap=False, stop=5.0e-9, clock_errors=None):
    """Clocks, slicer inputs and latch outputs of a lane whose edge slicers decide `instant` after their clock.

    The data alternate between +3 and -3 with crossings 4% slower than a quarter ring period, so they sweep
    past the edge clocks. With swap the edge latches hold the complement.
    """
    period = 247e-12
    ui = period / 4 * 1.04
    first = 0.4e-9
    errors = clock_errors or [0.0] * 8
    step = 1e-12
    vdd = 0.7

    def rises(k):
        return [0.1e-9 + k * period / 8 + errors[k] + n * period for n in range(int(stop / period) + 2)]

    def clock(k, t):
        for edge in rises(k):
            if edge - 5e-12 <= t < edge + period / 2 + 5e-12:
                up = min(1.0, (t - edge + 5e-12) / 10e-12)
                down = min(1.0, (edge + period / 2 + 5e-12 - t) / 10e-12)
                return vdd * min(up, down)
        return 0.0

    def difference(t):
        if t < first:
            return -0.1
        b = int((t - first) / ui + 0.5)
        crossing = first + b * ui
        sign_after = 1 if b % 2 == 0 else -1
        return max(-0.1, min(0.1, sign_after * 0.01e12 * (t - crossing))) if abs(t - crossing) < ui / 2 else \
            (0.1 * sign_after if t > crossing else -0.1 * sign_after)

    def latch(k, t, complement):
        held = 0
        for edge in rises(k):
            if edge + 15e-12 > t:
                break
            held = int(difference(edge + instant) > 0)
        return vdd * (held ^ complement)

    names = ["time"] + lane.clock_vectors() + lane.decision_vectors() + ["v(xlane.midp)", "v(xlane.midn)"]
    lines = [" ".join(names)]
    t = 0.0
    while t <= stop:
        row = [clock(k, t) for k in range(8)]
        for p in range(4):
            row += [latch(2 * p, t, 0)] * 3
        for p in range(4):
            row.append(latch(2 * p + 1, t, int(swap)))
        d = difference(t)
        row += [0.35 + d / 2, 0.35 - d / 2]
        lines.append(f"{t:.6e} " + " ".join(f"{v:.6e}" for v in row))
        t += step
    path.write_text("\n".join(lines) + "\n")
    return period, ui


def lock_tests(work):
    # votes of the phase detector on hand codes
    plus3, minus3, plus1, minus1 = (1, 1, 1), (0, 0, 0), (1, 1, 0), (1, 0, 0)
    cases = [((plus3, 0, minus3), "late"), ((plus3, 1, minus3), "early"), ((minus1, 1, plus1), "late"),
             ((plus1, 1, minus1), "early"), ((plus3, 0, minus1), None), ((plus1, 1, plus3), None),
             ((minus3, 1, minus3), None)]
    for (previous, edge, current), expected in cases:
        found = lane.phase_vote(previous, edge, current)
        check(f"vote {previous} {edge} {current}", found == expected, str(found))
    for bad in (((1, 2, 1), 0, minus3), (plus3, 2, minus3), ((1, 1), 0, minus3)):
        try:
            lane.phase_vote(*bad)
            check(f"garbled vote {bad} fails", False)
        except ValueError:
            check(f"garbled vote {bad} fails", True)

    # votes over captured words: 32 alternating outer symbols, the first 10 boundaries late, then early
    slots = []
    for s in range(32):
        code = plus3 if s % 2 == 0 else minus3
        after = minus3 if s % 2 == 0 else plus3
        edge = after[1] if s < 10 else code[1]
        slots.append("".join(str(b) for b in code) + "0" + str(edge))
    words = ["".join(slots[:16]), "".join(slots[16:])]
    early, late = lane.word_votes(words, 0, 31)
    check("word votes", (early, late) == (21, 10), f"{early} early, {late} late")
    check("vote balance", abs(lane.vote_balance(early, late) - 11 / 31) < 1e-12)
    early, late = lane.word_votes(words, 5, 20)
    check("word votes in a window", (early, late) == (10, 5), f"{early} early, {late} late")
    for name, call in (("short word", lambda: lane.word_votes([words[0][:79], words[1]], 0, 31)),
                       ("garbled word", lambda: lane.word_votes([words[0][:40] + "x" + words[0][41:]], 0, 15)),
                       ("window past the words", lambda: lane.word_votes(words, 0, 32)),
                       ("no votes", lambda: lane.vote_balance(0, 0)),
                       ("too few votes", lambda: lane.vote_balance(9, 6, 16))):
        try:
            call()
            check(f"{name} fails", False)
        except ValueError:
            check(f"{name} fails", True)

    # balance point on votes with a known boundary
    votes = [((u - 15) * 1e-12, u - 15 < 3.4, u % 4) for u in range(31)]
    instant, resolution, early, late, misses = lane.balance_point(votes, 20e-12)
    check("balance point", abs(instant - 3.5e-12) < 1e-15 and abs(resolution - 0.5e-12) < 1e-15,
          f"{instant * 1e12:.3f} +- {resolution * 1e12:.3f} ps")
    check("balance counts", (early, late, misses) == (12, 19, 0), f"{early} {late} {misses}")
    noisy = [(u, not late if abs(u - 10e-12) < 1e-15 else late, p) for u, late, p in votes]
    instant, _, _, _, misses = lane.balance_point(noisy, 20e-12)
    check("one stray vote", misses == 1 and abs(instant - 3.5e-12) < 1e-15, f"{instant * 1e12:.3f} ps")
    shifted = [((u - 5) * 1e-12, u - 5 < 20.4, u % 4) for u in range(41)]
    instant, _, _, _, _ = lane.balance_point(shifted, 16e-12, 18e-12)
    check("window about the expected instant", abs(instant - 20.5e-12) < 1e-15, f"{instant * 1e12:.3f} ps")
    try:
        lane.balance_point(shifted, 16e-12)
        check("window about zero misses a late instant", False)
    except ValueError:
        check("window about zero misses a late instant", True)
    swapped = [(u, not late, p) for u, late, p in votes]
    few = [v for v in votes if v[0] > 0]
    late_only = [(u, True, p) for u, _, p in votes]
    for name, bad in (("swapped votes", swapped), ("too few early votes", few), ("one-sided votes", late_only)):
        try:
            lane.balance_point(bad, 20e-12)
            check(f"{name} fail", False)
        except ValueError:
            check(f"{name} fail", True)

    # lock point from transistor-like waves, two instants and uneven clocks
    for instant, errors in ((4.3e-12, None), (-2.2e-12, [0, 1.5e-12, -3e-12, -1e-12, 2e-12, 0.5e-12, 0, 1.2e-12])):
        wave = work / "lock.txt"
        period, ui = write_lane_wave(wave, instant, clock_errors=errors)
        found = lane.lock_point(wave, 0.7, period, 0.3e-9, ui)
        check(f"lock instant {instant * 1e12:g} ps",
              abs(found["instant"] - instant) <= found["resolution"] + 0.05e-12 and found["resolution"] < 1.5e-12
              and found["misses"] == 0, f"{found['instant'] * 1e12:.3f} +- {found['resolution'] * 1e12:.3f} ps, "
              f"{found['early']} early, {found['late']} late")
    # median delay of the symmetric crossings: symbol 0 is -3 and boundary b crosses at 0.4 ns + b UI
    wave = work / "lock.txt"
    period, ui = write_lane_wave(wave, 1e-12)
    levels = [-3 if k % 2 == 0 else 3 for k in range(60)]
    for true_delay in (50e-12, 71.3e-12):
        start = 0.4e-9 - ui - true_delay
        found, count = lane.median_delay(wave, levels, start, ui, 20, 20, true_delay + 8e-12)
        check(f"median delay {true_delay * 1e12:g} ps", abs(found - true_delay) < 0.01e-12 and count == 19,
              f"{found * 1e12:.3f} ps from {count}")
    uneven = [level if k % 4 else -level for k, level in enumerate(levels)]
    try:
        lane.median_delay(wave, uneven, 0.4e-9 - ui - 50e-12, ui, 20, 12, 50e-12)
        check("too few symmetric crossings fail", False)
    except ValueError:
        check("too few symmetric crossings fail", True)
    try:
        lane.median_delay(work / "chirp.txt", levels, 0.4e-9 - ui - 50e-12, ui, 20, 20, 50e-12)
        check("median delay without the mid pair fails", False)
    except SystemExit:
        check("median delay without the mid pair fails", True)

    wave = work / "lock_swapped.txt"
    period, ui = write_lane_wave(wave, 4.3e-12, swap=True)
    try:
        lane.lock_point(wave, 0.7, period, 0.3e-9, ui)
        check("complement edge latches fail", False)
    except SystemExit:
        check("complement edge latches fail", True)
    lines = wave.read_text().splitlines()
    lines[0] = lines[0].replace("v(xlane.q_e2)", "v(xlane.q_x2)")
    wave.write_text("\n".join(lines) + "\n")
    try:
        lane.lock_point(wave, 0.7, period, 0.3e-9, ui)
        check("missing edge latch fails", False)
    except SystemExit:
        check("missing edge latch fails", True)

    # mean edge clock offset on the grid of clk1
    errors = [0.0, 1.0, -6.0, 2.0, -5.0, 3.0, -7.0, 6.0]
    check("edge offsets", abs(lane.edge_offsets(errors) - 2.0) < 1e-12, str(lane.edge_offsets(errors)))

    # largest clock phase difference, the worst early and late, in both orders
    model = [0.0, -3.0, -5.0, -6.0, -8.0, -9.0, -11.0, -13.0]
    for worst, lane_phases in ((4.5, [0.0, -3.0, -0.5, -6.0, -8.0, -9.0, -11.0, -13.0]),
                               (4.5, [0.0, -3.0, -5.0, -6.0, -8.0, -9.0, -11.0, -8.5]),
                               (2.0, [0.0, -5.0, -5.0, -6.0, -8.0, -9.0, -11.0, -12.0]),
                               (2.0, [0.0, -2.0, -5.0, -6.0, -8.0, -9.0, -13.0, -13.0])):
        found = lane.worst_phase_difference(lane_phases, model)
        check(f"clock phase difference {worst}", abs(found - worst) < 1e-12, f"{found}")
    check("clk0 left out", lane.worst_phase_difference([9.0] + model[1:], model) == 0.0)
    try:
        lane.worst_phase_difference(model[:7], model)
        check("seven phases fail", False)
    except ValueError:
        check("seven phases fail", True)

    # duty errors, long and short high times, the worst in both orders
    period = 250e-12
    rises = [[k * period for k in range(6)], [k * period + 31e-12 for k in range(6)]]
    falls = [[k * period + 130e-12 for k in range(6)], [k * period + 31e-12 + 120e-12 for k in range(6)]]
    found = lane.duty_errors(rises, falls, 0.0)
    check("duty errors", abs(found[0] - 5e-12) < 1e-18 and abs(found[1] + 5e-12) < 1e-18, str(found))
    swapped = lane.duty_errors(falls, rises, 0.0)
    check("swapped edges turn the sign", abs(swapped[0] + 5e-12) < 1e-18, str(swapped))
    for values in ((5.0, -7.0), (-7.0, 5.0), (7.0, -5.0), (-5.0, 7.0)):
        check(f"largest magnitude of {values}", lane.largest_magnitude(list(values)) == 7.0)
    try:
        lane.largest_magnitude([])
        check("largest magnitude of nothing fails", False)
    except ValueError:
        check("largest magnitude of nothing fails", True)
    late = lane.duty_errors([rises[0]], [falls[0]], 2.6 * period)
    check("duty after a time", abs(late[0] - 5e-12) < 1e-18, str(late))
    for name, up, down in (("no falls fail", rises, [[], []]), ("no rises fail", [[], []], falls),
                           ("missing clock fails", rises, falls[:1]), ("two falls fail", rises[:1],
                            [sorted(falls[0] + [k * period + 200e-12 for k in range(6)])])):
        try:
            lane.duty_errors(up, down, 0.0)
            check(name, False)
        except ValueError:
            check(name, True)

    # falling crossings of a sampled clock
    wave = work / "duty.txt"
    write_wave(wave, 250e-12, 2e-9)
    ups = lane.rising_crossings(wave, "v(xlane.clk0)", 0.35)
    downs = lane.rising_crossings(wave, "v(xlane.clk0)", 0.35, falling=True)
    duty = lane.duty_errors([ups], [downs], 0.0)
    check("sine clock duty near zero", abs(duty[0]) < 0.5e-12, str(duty))
    check("falls sit half a period after rises", abs(downs[0] - ups[0] - 125e-12) < 1e-12 or
          abs(ups[0] - downs[0] - 125e-12) < 1e-12, f"{ups[0]} {downs[0]}")

    # clock phases from the parameter file
    params = work / "params.txt"
    params.write_text("corner tt\nclock_phase_error_ps 0 -3.1 -5 -6 -8 -9 -11 -13\n")
    check("phase list", lane.parameter_list(params, "clock_phase_error_ps", 8)[1] == -3.1)
    for name, text in (("missing phase list", "corner tt\n"),
                       ("short phase list", "clock_phase_error_ps 0 -3 -5 -6 -8 -9 -11\n"),
                       ("garbled phase list", "clock_phase_error_ps 0 -3 x -6 -8 -9 -11 -13\n"),
                       ("nan phase", "clock_phase_error_ps 0 -3 nan -6 -8 -9 -11 -13\n")):
        params.write_text(text)
        try:
            lane.parameter_list(params, "clock_phase_error_ps", 8)
            check(f"{name} fails", False)
        except SystemExit:
            check(f"{name} fails", True)

    # pass-1 source: alternating outer levels, then the PRBS symbols
    check("sweep levels", lane.sweep_levels(5, [3, 1, -1, 1], 7) == [3, -3, 3, -3, 3, 3, -3, 1, -1, -1, 1, 1])
    try:
        lane.sweep_levels(5, [3, 1], 5)
        check("too few PRBS levels fail", False)
    except ValueError:
        check("too few PRBS levels fail", True)
    source, levels = lane.write_sweep_source(work, "sweep", 64e-12, 1e-9, [3, 1, -1, 1, -3, 3, -3, 3, -3])
    rows = [line.split() for line in levels.read_text().splitlines() if not line.startswith("#")]
    check("sweep level file", [int(row[1]) for row in rows] == [3, 1, -1, 1, -3, 3, -3, 3, -3], str(rows))
    check("sweep starts", abs(float(rows[5][2]) - (1e-9 + 5 * 64e-12)) < 1e-18)
    positive, negative = source.read_text().split("Vsrcn")
    check("sweep source", "Vsrcp srcp 0 PWL(" in positive and negative.startswith(" srcn 0 PWL(")
          and "1.345e-09 0.55" in positive and "1.345e-09 0.15" in negative
          and "1.281e-09 0.15" in positive and "1.281e-09 0.55" in negative)


def main():
    work = Path(tempfile.mkdtemp(prefix="test_lane_bench_"))
    print(f"test_lane_bench: waves in {work}")

    # known period after a slow start
    wave = work / "chirp.txt"
    write_wave(wave, 247.3e-12, 4.2e-9, chirp_until=1.2e-9)
    period, residual, cycles = lane.ring_period(wave, 0.7, 1.5e-9)
    check("settled period", abs(period - 247.3e-12) < 0.02e-12, f"{period * 1e12:.4f} ps over {cycles} cycles")
    check("whole groups of 8", cycles % 8 == 0 and cycles >= 8, f"{cycles} cycles")

    # the start-up chirp must be left out
    everything, _ = lane.fit_period(lane.rising_crossings(wave, "v(xlane.clk0)", 0.35))
    check("chirp moves a fit over everything", everything > 247.4e-12, f"{everything * 1e12:.4f} ps")

    # twice the period is not mistaken for half
    slow = work / "slow.txt"
    write_wave(slow, 494.6e-12, 6.5e-9)
    period, _, _ = lane.ring_period(slow, 0.7, 1.5e-9)
    check("doubled period", abs(period - 494.6e-12) < 0.05e-12, f"{period * 1e12:.4f} ps")

    # a wobble that repeats every 8 cycles averages out
    wobbly = work / "wobble.txt"
    write_wave(wobbly, 250.0e-12, 4.3e-9, wobble=0.004)
    period, residual, _ = lane.ring_period(wobbly, 0.7, 1.5e-9)
    check("wobble averages out", abs(period - 250.0e-12) < 0.03e-12 and residual > 0.05e-12,
          f"{period * 1e12:.4f} ps, residual {residual * 1e12:.3f} ps")

    # least squares against hand values, in both orders
    check("fit of exact edges", abs(lane.fit_period([0.0, 2.0, 4.0, 6.0])[0] - 2.0) < 1e-12)
    for edges in ([3.0, 2.0, 1.0], [1.0, 1.0, 1.0]):
        try:
            lane.fit_period(edges)
            check(f"edges {edges} refused", False)
        except ValueError:
            check(f"edges {edges} refused", True)
    try:
        lane.fit_period([1.0, 2.0])
        check("two edges refused", False)
    except ValueError:
        check("two edges refused", True)

    # too short a wave and a missing column must fail
    short = work / "short.txt"
    write_wave(short, 247.3e-12, 2.5e-9)
    for name, call in (("too few settled cycles", lambda: lane.ring_period(short, 0.7, 1.5e-9)),
                       ("missing column", lambda: lane.rising_crossings(short, "v(xlane.clk9)", 0.35))):
        try:
            call()
            check(f"{name} fails", False)
        except SystemExit:
            check(f"{name} fails", True)

    # operating point from a batch log
    log = "\n".join(["Initial Transient Solution", "--------------------------", "",
                     "Node                                   Voltage",
                     "----                                   -------",
                     "vdd                                        0.7",
                     "xlane.clk1                         9.97937e-07",
                     "vdd#branch                         -0.00760202", "",
                     " Reference value :  0.00000e+00"])
    point = lane.operating_point(log)
    check("operating point nodes", point == {"vdd": 0.7, "xlane.clk1": 9.97937e-07}, str(point))
    check("no operating point in a log without one", lane.operating_point("Circuit: x\n") == {})

    # analysis temperature from a batch log
    check("analysis at -40 C",
          lane.analysis_temperature("x\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n") == -40.0)
    check("no analysis temperature in a log without one", lane.analysis_temperature("Circuit: x\n") is None)

    # corner temperature from the header, the last .temp winning
    header = work / "header.spice"
    header.write_text("* ss_cold\n.temp 25\n.TEMP -40\n.param vdd=0.665\n")
    check("header temperature", lane.corner_temperature(header) == -40.0)
    bare = work / "bare.spice"
    bare.write_text("* no temperature\n.param vdd=0.7\n")
    try:
        lane.corner_temperature(bare)
        check("header without .temp fails", False)
    except SystemExit:
        check("header without .temp fails", True)

    # warm steps lie above the corner, hottest first
    for corner_temp, steps in ((-40.0, [125.0, 25.0]), (25.0, [125.0]), (125.0, []), (0.0, [125.0, 25.0])):
        found = lane.warm_temperatures(corner_temp)
        check(f"warm steps for {corner_temp:g} C", found == steps, str(found))

    # the override follows the corner header and nothing else moves
    netlist = work / "cells.spice"
    netlist.write_text("* cells\n")
    env = lane.corner_env.CornerEnv("ss_cold", 0.665, 1.0, header, netlist, work)
    codes = {"band": 11, "fine": 619, "peak": 5, "gain": 7, "mon": 16, "trim": [0] * 20}
    plain = lane.write_deck(work, "plain", env, codes, work / "source.sp", 2e-12, 0.8e-9, {}).read_text()
    warm = lane.write_deck(work, "warm", env, codes, work / "source.sp", 2e-12, 0.8e-9, {}, "gminsteps=0",
                           {"xlane.ib_tap": 0.25}, 25.0).read_text().splitlines()
    check("override after the header", warm[1:4] == [f".include {header}", ".temp 25", f".include {netlist}"],
          str(warm[1:4]))
    check("no override without a temperature", ".temp" not in plain)
    check("nodeset included", f".include {work / 'warm_nodeset.sp'}" in warm)
    check("nodeset values", (work / "warm_nodeset.sp").read_text() == ".nodeset v(xlane.ib_tap)=0.25\n")

    # warm start on canned logs: each step seeds the next, a failed step gives no start, a wrong temperature fails
    def solved(temp, level):
        return (f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\nInitial Transient Solution\n"
                f"Node Voltage\n---- -------\nvdd 0.665\nxlane.ib_tap {level}\n\n")

    stops = []

    def stub(logs):
        seen = []
        stops.clear()

        def run(deck, workdir, stop_at_fallback=False):
            seen.append(deck.read_text())
            stops.append(stop_at_fallback)
            return logs[len(seen) - 1]
        return run, seen

    real_run = lane.run_ngspice_once
    try:
        lane.run_ngspice_once, seen = stub([(0, 30.0, solved(125, 0.21)), (0, 10.0, solved(25, 0.24))])
        point, cpu, name = lane.warm_start(work, env, codes, work / "source.sp", 0.8e-9, -40.0)
        check("warm start ends at 25 C", point == {"vdd": 0.665, "xlane.ib_tap": 0.24} and cpu == 40.0
              and name == "the operating point at 25 C", f"{point} {cpu} {name}")
        check("first step from zero", ".temp 125" in seen[0] and "_nodeset.sp" not in seen[0]
              and ".options gminsteps=0" in seen[0] and "optran" not in seen[0])
        check("second step seeded by the first", ".temp 25" in seen[1] and "warm_25c_nodeset.sp" in seen[1])
        check("second step by Newton alone", f"{lane.NEWTON_ONLY}\nrun" in seen[1])
        check("the plain setting stops at the fallback, the Newton step does not", stops == [True, False], str(stops))

        # the plain stepping fails, so the shunted one follows and runs to its end
        stopped = "Note: Transient op started\nlane: stopped at the transient fallback\n"
        lane.run_ngspice_once, seen = stub([(-9, 40.0, "Doing analysis at TEMP = 125.000000\n" + stopped),
                                            (0, 30.0, solved(125, 0.22)), (0, 10.0, solved(25, 0.25))])
        point, cpu, name = lane.warm_start(work, env, codes, work / "source.sp", 0.8e-9, -40.0)
        check("shunted setting after a stopped plain one", point == {"vdd": 0.665, "xlane.ib_tap": 0.25}
              and cpu == 80.0 and ".options gminsteps=0" in seen[0]
              and ".options rshunt=1e9 gminsteps=0" in seen[1], f"{point} {cpu}")
        check("only the first setting stops at the fallback", stops == [True, False, False], str(stops))

        failed = "Note: Starting source stepping\nWarning: source stepping failed\nError: op failed\n"
        lane.run_ngspice_once, _ = stub([(0, 30.0, solved(125, 0.21)),
                                         (1, 90.0, "Doing analysis at TEMP = 25.000000\n" + failed)])
        point, cpu, name = lane.warm_start(work, env, codes, work / "source.sp", 0.8e-9, -40.0)
        check("failed step gives no start", point is None and cpu == 120.0, f"{point} {cpu}")

        lane.run_ngspice_once, _ = stub([(0, 30.0, solved(-40, 0.21))])
        try:
            lane.warm_start(work, env, codes, work / "source.sp", 0.8e-9, -40.0)
            check("override that did not take fails", False)
        except SystemExit:
            check("override that did not take fails", True)

        lane.run_ngspice_once, seen = stub([])
        point, cpu, name = lane.warm_start(work, env, codes, work / "source.sp", 0.8e-9, 125.0)
        check("no warm step at 125 C", point is None and not seen and cpu == 0.0)

        # a pass that stalls at the step limit runs again from the same start at the fallback limit
        real_check = lane.check_run
        lane.check_run = lambda *args: None
        try:
            stalled = solved(-40, 0.21) + "doAnalyses: TRAN:  Timestep too small; trouble with node \"dco_en\"\n"
            lane.run_ngspice_once, seen = stub([(1, 50.0, stalled), (0, 70.0, solved(-40, 0.21))])
            start = [("rshunt=1e9", {"xlane.ib_tap": 0.21}, "the warm point", True)]
            cpu, _, options, ran = lane.simulate(work, "pass1", env, codes, work / "source.sp", 2e-9, 0.8e-9, {},
                                                 start)
            limits = [re.search(r"^\.tran \S+ \S+ 0 (\S+)$", deck, re.MULTILINE).group(1) for deck in seen]
            check("stalled pass runs again at the fallback limit",
                  limits == [f"{lane.TRAN_MAX_STEP:.4e}", f"{lane.FALLBACK_MAX_STEP:.4e}"]
                  and lane.FALLBACK_MAX_STEP < lane.TRAN_MAX_STEP and cpu == 120.0
                  and ran == lane.FALLBACK_MAX_STEP, f"{limits} {cpu} {ran}")
            check("the rerun keeps its start", options == "rshunt=1e9" and all(
                  "pass1_nodeset.sp" in deck and ".options rshunt=1e9" in deck for deck in seen))

            # a pass that starts at 2 ps and stalls there goes on at 1.5 ps
            lane.run_ngspice_once, seen = stub([(1, 40.0, stalled), (0, 90.0, solved(-40, 0.21))])
            cpu, _, options, ran = lane.simulate(work, "pass1", env, codes, work / "source.sp", 2e-9, 0.8e-9, {},
                                                 start, 2e-12)
            limits = [re.search(r"^\.tran \S+ \S+ 0 (\S+)$", deck, re.MULTILINE).group(1) for deck in seen]
            check("a stall at 2 ps runs again at 1.5 ps",
                  limits == [f"{2e-12:.4e}", f"{1.5e-12:.4e}"] and cpu == 130.0 and ran == 1.5e-12,
                  f"{limits} {cpu} {ran}")

            lane.run_ngspice_once, seen = stub([(1, 50.0, stalled), (1, 60.0, stalled), (1, 70.0, stalled)])
            try:
                lane.check_run = real_check
                lane.simulate(work, "pass1", env, codes, work / "source.sp", 2e-9, 0.8e-9, {}, start)
                check("a stall at the finest limit fails", False)
            except SystemExit:
                check("a stall at the finest limit fails", len(seen) == 3, f"{len(seen)} runs")
        finally:
            lane.check_run = real_check
    finally:
        lane.run_ngspice_once = real_run

    # a run that falls back to the transient operating point is ended there
    tools = work / "fake_bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit: fake'\necho 'Note: Transient op started' >&2\nexec sleep 30\n")
    fake.chmod(0o755)
    deck = work / "fallback.sp"
    deck.write_text("fallback\n.end\n")
    path = lane.os.environ["PATH"]
    lane.os.environ["PATH"] = f"{tools}:{path}"
    try:
        status, cpu, text = lane.run_ngspice_once(deck, work, stop_at_fallback=True)
    finally:
        lane.os.environ["PATH"] = path
    check("run stopped at the fallback", status != 0 and "stopped at the transient fallback" in text
          and "Circuit: fake" in text and cpu < 5.0, f"status {status}")

    # trim codes to pins, bit 0 first, in slicer order
    # later lock time of the offset trainings
    no_lock = lane.model_bench.NO_LOCK_STATUS
    one_way = {300.0: (0, {"lock_time_us": 4.2}), -300.0: (0, {"lock_time_us": 3.9})}
    other_way = {300.0: (0, {"lock_time_us": 3.9}), -300.0: (0, {"lock_time_us": 4.2})}
    check("later lock time, +300 ppm later", lane.later_lock_time(one_way) == 4.2)
    check("later lock time, -300 ppm later", lane.later_lock_time(other_way) == 4.2)
    unlocked = {300.0: (no_lock, {"end_us": 204.0, "lock_time_us": 1.0}), -300.0: (0, {"lock_time_us": 3.9})}
    check("a training without lock counts as its end", lane.later_lock_time(unlocked) == 204.0)
    for name, runs in (("no lock time", {300.0: (0, {"locked": 1.0})}),
                       ("no end of a run without lock", {300.0: (no_lock, {"lock_time_us": 3.0})}),
                       ("a crashed training", {300.0: (1, {"lock_time_us": 3.0})}),
                       ("no training", {})):
        try:
            lane.later_lock_time(runs)
            check(f"{name} refused", False)
        except ValueError as error:
            check(f"{name} refused", True, str(error))

    # signed model error
    check("optimistic model is positive", abs(lane.signed_error_pct(72.0, 64.0) - 12.5) < 1e-9)
    check("pessimistic model is negative", abs(lane.signed_error_pct(56.0, 64.0) + 12.5) < 1e-9)
    check("error against a negative eye", abs(lane.signed_error_pct(-2.0, -4.0) - 50.0) < 1e-9)
    try:
        lane.signed_error_pct(1.0, 0.0)
        check("zero transistor figure refused", False)
    except ValueError:
        check("zero transistor figure refused", True)

    check("trim -64", lane.trim_bits(-64) == [0, 0, 0, 0, 0, 0, 1])
    check("trim +63", lane.trim_bits(63) == [1, 1, 1, 1, 1, 1, 0])
    check("trim +5", lane.trim_bits(5) == [1, 0, 1, 0, 0, 0, 0])
    check("trim -1", lane.trim_bits(-1) == [1] * 7)
    for code in (64, -65):
        try:
            lane.trim_bits(code)
            check(f"trim {code} refused", False)
        except ValueError:
            check(f"trim {code} refused", True)
    trims = [0] * 20
    trims[1], trims[19] = 3, -2
    ports = lane.lane_ports({"trim": trims})
    first = ports.index("cal_mode") - 140
    pins = ports[first:first + 140]
    check("trim of d0_mid", pins[7:14] == ["trim_one", "trim_one"] + ["trim_zero"] * 5, str(pins[7:14]))
    check("trim of e3", pins[133:140] == ["trim_zero"] + ["trim_one"] * 6, str(pins[133:140]))
    check("other trims zero", pins[:7] == ["trim_zero"] * 7 and pins[14:133] == ["trim_zero"] * 119)

    lock_tests(work)

    print(f"test_lane_bench: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
