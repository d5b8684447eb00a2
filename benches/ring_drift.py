#!/usr/bin/env python3
"""Ring DCO reach after training, with the die temperature and supply moved."""

import argparse
import os
import re
import sys

import ring

ROOT = ring.ROOT
TARGET_HZ = ring.TARGET_GHZ * 1e9

# Fine code at which the logic's band search compares (SEARCH in rtl/baize_logic.sv)
SEARCH_FINE = 3200

# The phase loop must still reach 4.0 GHz by this much on either side
REACH_PPM = 300

# The die keeps its process and its R and C, and moves over the stated range
MOVE_TEMPS = (-40, 0, 25, 125)
MOVE_VDDS = (0.665, 0.70, 0.735)

# Run hints, below the ring at every move, against the slowest guess and against the band's frequency at the
# search code where the die trained. The fine range and a move of 1.3 in each direction put fine 0 above 0.45
# and full scale above 0.75 of the trained frequency. The settling counts periods after the fine code steps
# from 0 to full scale.
LOW_HINT = 0.8
BOTTOM_HINT = 0.45
TOP_HINT = 0.75
FINE_SETTLE = 2.0
FINE_PERIODS = 1


class DriftError(Exception):
    pass


def log(message):
    print(f"ring_drift: {message}", file=sys.stderr, flush=True)


def header_field(text, name):
    """Return .temp or a .param of the corner header as a float."""
    if name == "temp":
        found = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    else:
        found = re.search(rf"^\s*\.param\b.*?\b{name}\s*=\s*\{{?([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DriftError(f"the corner header gives no {name}")
    return float(found.group(1))


def moved_header(text, temp, vdd):
    """Return the header text with the temperature and supply replaced, everything else kept."""
    header_field(text, "temp")
    header_field(text, "vdd")
    text = re.sub(r"^(\s*\.temp\s+)[-+0-9.eE]+\s*$", rf"\g<1>{temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(r"^(\s*\.param\b.*?\bvdd\s*=\s*\{?)[-+0-9.eE]+", rf"\g<1>{vdd:g}", text,
                  flags=re.MULTILINE | re.IGNORECASE)


def search_band(freqs, target=TARGET_HZ):
    """Return the first band, counting up from 0, whose frequency at the search code reaches target."""
    if not freqs:
        raise DriftError("no band frequencies")
    for band in sorted(freqs):
        if freqs[band] >= target:
            return band
    raise DriftError(f"no band reaches {target / 1e9:.3f} GHz at the search code")


def reach(low_hz, high_hz, target=TARGET_HZ, ppm=REACH_PPM):
    """Return the margin in percent by which [low, high] holds target +-ppm, negative when it misses."""
    if not (low_hz > 0 and high_hz > 0):
        raise DriftError(f"band ends {low_hz} and {high_hz} Hz are not frequencies")
    if high_hz <= low_hz:
        raise DriftError(f"band ends {low_hz / 1e9:.4f} and {high_hz / 1e9:.4f} GHz are swapped")
    below = 100.0 * (target * (1 - ppm * 1e-6) / low_hz - 1)
    above = 100.0 * (high_hz / (target * (1 + ppm * 1e-6)) - 1)
    return min(below, above)


def band_step(freqs):
    """Return the largest frequency ratio of adjacent bands at the search code."""
    if len(freqs) < 2 or sorted(freqs) != list(range(len(freqs))):
        raise DriftError("band frequencies need every band from 0 up")
    ratios = [freqs[band] / freqs[band - 1] for band in range(1, len(freqs))]
    if not all(ratio > 1 for ratio in ratios):
        raise DriftError("band frequencies do not rise with the band")
    return max(ratios)


def placed_reach(low_hz, high_hz, trained_hz, step, target=TARGET_HZ, ppm=REACH_PPM):
    """Return the margin in percent of the kept band placed at the worst point that the band search allows.

    The kept band runs anywhere from the target to one band step above it at the search code. A die that
    cools needs its band at the target there, and one that warms its band a whole step above it."""
    if not (trained_hz >= target):
        raise DriftError(f"trained band runs {trained_hz / 1e9:.4f} GHz, under the target")
    if not step > 1:
        raise DriftError(f"band step {step} is not a rise")
    reach(low_hz, high_hz, target, ppm)
    below = 100.0 * (target * (1 - ppm * 1e-6) / (low_hz * target * step / trained_hz) - 1)
    above = 100.0 * (high_hz * target / trained_hz / (target * (1 + ppm * 1e-6)) - 1)
    return min(below, above)


def summary(cases, placed=None):
    """Return the printed figures from {((trained temp, vdd), (moved temp, vdd)): (low_hz, high_hz)} and the
    margins of the same moves with the kept band placed at its worst."""
    if not cases:
        raise DriftError("no moved case was run")
    margins = {key: reach(*ends) for key, ends in cases.items()}
    worst = min(margins, key=margins.get)
    (start_temp, start_vdd), (temp, vdd) = worst
    figures = {"misses": sum(1 for margin in margins.values() if margin < 0), "moves": len(margins),
               "margin_min_pct": margins[worst], "worst_trained_temp_c": start_temp,
               "worst_trained_vdd_v": start_vdd, "worst_temp_c": temp, "worst_vdd_v": vdd}
    if placed is not None:
        if set(placed) != set(cases):
            raise DriftError("placed margins do not cover the moved cases")
        figures["placed_margin_min_pct"] = min(placed.values())
    return figures


def band_frequencies(header, netlist, workdir, fine, tag):
    """Return {band: frequency} at one fine code for every band: band 0 held from en sizes a chain over the rest."""
    first = ring.held_run(header, netlist, workdir, 0, fine, LOW_HINT * ring.slowest_guess(0),
                          last_edge=ring.COVERAGE_EDGE)
    freqs = {0: ring.frequency(first, ring.COVERAGE_EDGE)}
    scale = ring.HINT_MARGIN * freqs[0] / ring.slowest_guess(0)
    segments = [ring.Segment(f"b00_f{fine:04d}", ring.code_bits(0, fine), ring.VARIANT_MARGIN * freqs[0], 0,
                             ring.LAST_EDGE - ring.SETTLED_EDGE)]
    segments += [ring.Segment(f"b{band:02d}_f{fine:04d}", ring.code_bits(band, fine), scale * ring.slowest_guess(band),
                              ring.SETTLE_HIGH, 1) for band in range(1, ring.BANDS)]
    results = ring.run_chain(header, netlist, workdir, f"search_{tag}", segments)
    for band, result in zip(range(1, ring.BANDS), results[1:]):
        if "frequency" not in result:
            raise DriftError(f"{tag}: band {band} at fine {fine} gave no frequency")
        freqs[band] = result["frequency"]
    return freqs


def band_ends_at(header, netlist, workdir, band, trained_hz, tag):
    """Return (frequency at fine 0, at full scale) of one band, from one chain that steps the fine code.

    trained_hz is the band's frequency at the search code where the die trained, which sizes the run."""
    segments = [ring.Segment(f"b{band:02d}_f0000", ring.code_bits(band, 0), BOTTOM_HINT * trained_hz, 0,
                             ring.LAST_EDGE - ring.SETTLED_EDGE),
                ring.Segment(f"b{band:02d}_f{ring.FINE_MAX:04d}", ring.code_bits(band, ring.FINE_MAX),
                             TOP_HINT * trained_hz, FINE_SETTLE, FINE_PERIODS)]
    results = ring.run_chain(header, netlist, workdir, f"ends_{tag}", segments)
    if any("frequency" not in result for result in results):
        raise DriftError(f"{tag}: band {band} gave no frequency at one of its ends")
    low, high = results[0]["frequency"], results[1]["frequency"]
    log(f"{tag}: band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return low, high


def corner_folder(workdir, text, temp, vdd):
    """Return (header, folder) of the die moved to temp and vdd."""
    tag = f"t{temp:+g}_v{vdd:.3f}"
    folder = os.path.join(workdir, tag)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(f"osdi {ring.OSDI}\nset num_threads=1\n")
    moved = os.path.join(folder, "header.sp")
    with open(moved, "w") as stream:
        stream.write(moved_header(text, temp, vdd))
    return moved, folder, tag


def trainings(temp, vdd):
    """Return [(training point, moves)]: the corner's own point against the whole grid, and the slowest and
    fastest points of the grid against each other, because the frequency rises with temperature and supply."""
    grid = [(t, v) for t in MOVE_TEMPS for v in MOVE_VDDS]
    slowest, fastest = (min(MOVE_TEMPS), min(MOVE_VDDS)), (max(MOVE_TEMPS), max(MOVE_VDDS))
    plan = [((temp, vdd), grid)]
    for start, end in ((slowest, fastest), (fastest, slowest)):
        if start != (temp, vdd):
            plan.append((start, [end]))
    return plan


def run(header, netlist, workdir):
    text = open(header).read()
    temp, vdd = header_field(text, "temp"), header_field(text, "vdd")
    cases = {}
    placed = {}
    bands = {}
    for start, moves in trainings(temp, vdd):
        # search the band where the die trains
        if start == (temp, vdd):
            start_header, start_folder, start_tag = header, workdir, "own"
        else:
            start_header, start_folder, start_tag = corner_folder(workdir, text, *start)
        freqs = band_frequencies(start_header, netlist, start_folder, SEARCH_FINE, start_tag)
        band = search_band(freqs)
        trained_hz = freqs[band]
        step = band_step(freqs)
        bands[start] = band
        log(f"trained at {start[0]:g} C, {start[1]:g} V: band {band} at fine {SEARCH_FINE} runs "
            f"{freqs[band] / 1e9:.4f} GHz")

        # move the die and the supply, keeping the band
        for move in moves:
            moved, folder, tag = corner_folder(workdir, text, *move)
            ends = band_ends_at(moved, netlist, folder, band, trained_hz, f"{tag}_b{band:02d}")
            cases[(start, move)] = ends
            placed[(start, move)] = placed_reach(*ends, trained_hz, step)
            margin = reach(*ends)
            log(f"trained at {start[0]:g} C {start[1]:g} V, moved to {tag}: "
                f"{'reaches' if margin >= 0 else 'misses'} {ring.TARGET_GHZ} GHz +-{REACH_PPM} ppm by {margin:+.2f}%, "
                f"{placed[(start, move)]:+.2f}% with the band placed at its worst")
    return bands[(temp, vdd)], summary(cases, placed)


def self_test():
    """Check the figures on bands and ranges with known answers."""
    checks = 0

    def expect(condition, what):
        nonlocal checks
        checks += 1
        if not condition:
            raise AssertionError(what)
        print(f"ring_drift self-test: {what}: ok", flush=True)

    # band search
    expect(search_band({0: 3.0e9, 1: 3.9e9, 2: 4.1e9, 3: 4.6e9}) == 2, "first band at or above the target")
    expect(search_band({0: 4.0e9, 1: 4.5e9}) == 0, "a band exactly on the target is kept")
    for freqs in ({0: 3.0e9, 1: 3.5e9}, {}):
        try:
            search_band(freqs)
        except DriftError:
            expect(True, f"no band reaching the target fails ({len(freqs)} bands)")
        else:
            raise AssertionError("a search with no band reaching the target passed")

    # reach against a known range, both ends
    expect(abs(reach(3.6e9, 4.4e9) - min(100 * (3.9988e9 / 3.6e9 - 1), 100 * (4.4e9 / 4.0012e9 - 1))) < 1e-9,
           "margin of 3.6 to 4.4 GHz is the nearer end")
    expect(abs(reach(4.04e9, 4.4e9) - 100 * (3.9988e9 / 4.04e9 - 1)) < 1e-9 and reach(4.04e9, 4.4e9) < -1.0,
           "a band 1% above the target misses by about 1%")
    expect(reach(3.6e9, 3.99e9) < -0.2 and reach(3.6e9, 3.99e9) > -0.3, "a band 0.25% below the target misses")
    expect(reach(3.9e9, 4.0011e9) < 0 and reach(3.9e9, 4.0013e9) > 0, "300 ppm needed above the target")
    for low, high in ((4.4e9, 3.6e9), (0.0, 4.0e9), (float("nan"), 4.0e9)):
        try:
            reach(low, high)
        except DriftError:
            expect(True, f"ends {low} and {high} fail")
        else:
            raise AssertionError(f"ends {low} and {high} passed")

    # worst move, in both orders
    cases = {((25, 0.7), (25, 0.7)): (3.7e9, 4.1e9), ((25, 0.7), (125, 0.735)): (4.05e9, 4.5e9)}
    for ordered in (cases, dict(reversed(list(cases.items())))):
        figures = summary(ordered)
        expect(figures["misses"] == 1 and figures["worst_temp_c"] == 125 and figures["margin_min_pct"] < 0,
               f"worst move found with {list(ordered)[0]} first")
    try:
        summary({})
    except DriftError:
        expect(True, "no moved case fails")
    else:
        raise AssertionError("an empty run passed")

    # band step and the band placed at its worst
    expect(abs(band_step({0: 3.0e9, 1: 3.3e9, 2: 3.45e9}) - 1.1) < 1e-12, "largest band step found")
    expect(abs(band_step({0: 3.0e9, 1: 3.15e9, 2: 3.465e9}) - 1.1) < 1e-12, "largest band step found last")
    for freqs in ({0: 3.0e9}, {0: 3.0e9, 2: 3.3e9}, {0: 3.3e9, 1: 3.0e9}):
        try:
            band_step(freqs)
        except DriftError:
            expect(True, f"band frequencies {list(freqs.values())} fail")
        else:
            raise AssertionError(f"band frequencies {freqs} passed")
    cooling = placed_reach(3.0e9, 4.2e9, 4.2e9, 1.05)
    expect(abs(cooling - 100 * (4.0e9 / 4.0012e9 - 1)) < 1e-9, "a cooling die keeps only what a band at the target keeps")
    warming = placed_reach(3.6e9, 6.0e9, 4.0e9, 1.1)
    expect(abs(warming - 100 * (3.9988e9 / 3.96e9 - 1)) < 1e-9, "a warming die loses one band step at the bottom")
    expect(placed_reach(3.6e9, 6.0e9, 4.0e9, 1.2) < 0 < reach(3.6e9, 6.0e9),
           "a band that reaches as run can miss when placed a step higher")
    for args in ((3.0e9, 4.5e9, 3.9e9, 1.05), (3.0e9, 4.5e9, 4.1e9, 0.95), (4.5e9, 3.0e9, 4.1e9, 1.05)):
        try:
            placed_reach(*args)
        except DriftError:
            expect(True, f"placement {args} fails")
        else:
            raise AssertionError(f"placement {args} passed")
    placed_cases = {((25, 0.7), (25, 0.7)): 2.0, ((25, 0.7), (125, 0.735)): -1.0}
    for ordered in (placed_cases, dict(reversed(list(placed_cases.items())))):
        expect(summary(cases, ordered)["placed_margin_min_pct"] == -1.0,
               f"worst placed margin found with {list(ordered)[0]} first")
    try:
        summary(cases, {((25, 0.7), (25, 0.7)): 2.0})
    except DriftError:
        expect(True, "placed margins missing a move fail")
    else:
        raise AssertionError("placed margins missing a move passed")

    # training points
    plan = trainings(25, 0.7)
    expect([start for start, _ in plan] == [(25, 0.7), (-40, 0.665), (125, 0.735)] and len(plan[0][1]) == 12
           and plan[1][1] == [(125, 0.735)] and plan[2][1] == [(-40, 0.665)], "typical die trains at three points")
    expect(len(trainings(-40, 0.665)) == 2, "a die at the slowest point trains there once")

    # header moves keep the rest
    text = "* tt\n.include x/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.15\n"
    packed = moved_header("* tt\n.temp 25\n.param wire_scale=1 vdd={0.7} rscale=1\n", 125, 0.735)
    expect(header_field(packed, "vdd") == 0.735 and header_field(packed, "wire_scale") == 1,
           "supply moved on a shared .param line")
    moved = moved_header(text, -40, 0.665)
    expect(header_field(moved, "temp") == -40 and header_field(moved, "vdd") == 0.665
           and header_field(moved, "rscale") == 1.15 and "7nm_TT.pm" in moved, "header moved in temperature and supply")
    try:
        moved_header("* no corner\n.param vdd=0.7\n", 25, 0.7)
    except DriftError:
        expect(True, "a header without .temp fails")
    else:
        raise AssertionError("a header without .temp passed")

    # search code of the logic
    logic = open(os.path.join(ROOT, "rtl", "baize_logic.sv")).read()
    found = re.search(r"localparam\s+logic\s+\[\d+:0\]\s+SEARCH\s*=\s*\d+'d(\d+)\s*<<\s*8", logic)
    expect(found is not None and int(found.group(1)) == SEARCH_FINE, "search code matches the logic's band search")
    print(f"ring_drift self-test: {checks} checks passed")
    return 0


def main():
    parser = argparse.ArgumentParser(description="ring DCO reach after training with temperature and supply moved")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--self-test", action="store_true", help="check the measurement code only")
    args = parser.parse_args()
    if args.self_test:
        return self_test()
    try:
        header, netlist, workdir = ring.setup(args.corner)
        if not os.environ.get("SIGNOFF_DIR"):
            workdir = os.path.join(os.path.dirname(workdir), "ring_drift")
            os.makedirs(workdir, exist_ok=True)
            with open(os.path.join(workdir, ".spiceinit"), "w") as stream:
                stream.write(f"osdi {ring.OSDI}\nset num_threads=1\n")
        band, figures = run(header, netlist, workdir)
        print(f"band = {band}")
        print(f"moves = {figures['moves']}")
        print(f"misses = {figures['misses']}")
        print(f"margin_min_pct = {figures['margin_min_pct']:.3f}")
        print(f"placed_margin_min_pct = {figures['placed_margin_min_pct']:.3f}")
        print(f"worst_trained_temp_c = {figures['worst_trained_temp_c']:g}")
        print(f"worst_trained_vdd_v = {figures['worst_trained_vdd_v']:g}")
        print(f"worst_temp_c = {figures['worst_temp_c']:g}")
        print(f"worst_vdd_v = {figures['worst_vdd_v']:g}")
        print(f"cpu_s = {ring.CPU['seconds']:.0f}")
    except (DriftError, ring.BenchError, OSError) as error:
        print(f"ring_drift: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
