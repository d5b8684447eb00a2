#!/usr/bin/env python3
# Block characterisation for the link model

import argparse
import cmath
import math
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner_env  # noqa: E402
import ring  # noqa: E402

CELLS = [
    "rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga",
    "tap_ladder", "slicer",
    "ring_dco", "clk_buf",
    "clk_div", "retimer", "des12_4g", "des12_2g",
]
CHANNEL = ROOT / "build" / "channel" / "channel_trace.sp"
CHAR_DIR = ROOT / "benches" / "char"

UI_PS = 62.5
TARGET_HZ = 4.0e9
BANDS = 16
# Each band runs from fine 0 to the band search's compare code, where training keeps the ring. A power law
# through fine 0 and full scale read the ring 3.5% slow at the trained code at tt, because the header
# compresses toward full scale, and the model takes the power of this pair on above it.
FINE_CODES = (0, 3200)
FINE_MAX = 8191
# Carry of the fine MSB, the largest one and the one a drift after training crosses; the band that holds 4 GHz
# runs about 9% above 4 GHz there, and its held run also clocks the slicer decks
CARRY_CODE = 4095
# Base current of the ring's summing node in fine LSB (36 fins of the 128 LSB base mirror)
RING_BASE_LSB = 4608
GAIN_CODES = range(32)
PEAK = 5
MON = 16
SLICERS = [f"d{p}_{kind}" for p in range(4) for kind in ("lo", "mid", "hi", "mon")] + [f"e{p}" for p in range(4)]

# tap pair of each slicer kind: (p tap, n tap, threshold in units of D)
PAIRS = {"lo": ("lop", "lon", -2), "mid": ("midp", "midn", 0), "hi": ("hip", "hin", 2),
         "mon": ("monp", "monn", 3), "edge": ("midp", "midn", 0)}

# ring decks
# A 4 ps step reads the frequency 0.03% under a 2 ps one at a third less CPU time.
RING_TMAX_PS = 4.0
RING_EN_PS = 20.0
RING_PERIODS = 2.4
STEP_TMAX_PS = 2.0
STEP_PERIODS_BEFORE = 2.5
STEP_SETTLE_PS = 250.0
STEP_WINDOW_PERIODS = 4
PROP_REFERENCE_LSB = 16

# Step limits at which each circuit, named by the first word of its deck's title, ran where it stalled with a
# coarser one in every run. The first ring deck stalled at 4 ps at tt and ss_cold and at 4 and 3 ps at ff_cold,
# and the phases deck runs at the ring's limit there, except at ff_cold, where it stalled 70 ps in at 2 ps.
# At ff_cold the latency deck stalled 0.36 ns in at 4 ps with either integration method and either reltol,
# and at 3 ps, and on the degenerated bias mirrors at 2.5 ps as well, so it runs at 2 ps from the start there.
# On the 13-bit ring the latency deck stalled at 4 ps at tt and ss_cold in every characterisation of a sign-off
# run and ran again at 3 ps, so it starts at 3 ps there. A deck that stalls all the same still runs finer.
CORNER_TMAX_PS = {"tt": {"ring": 3.0, "phases": 3.0, "deserialiser": 3.0},
                  "ss_cold": {"ring": 3.0, "phases": 3.0, "deserialiser": 3.0},
                  "ff_cold": {"ring": 2.0, "phases": 1.5, "deserialiser": 2.0}}

# Below 25 C the ring, carry and proportional step decks start from an operating point walked down from
# 125 C through 25 C, as the lane's is, which takes about 250 Newton iterations in three short decks where
# gmin stepping at -40 C took about 2000. The walk and the deck keep the node shunt that the cold corners
# needed. The two routes leave xdco.pfine apart by up to a few hundred microvolts, within reltol, which
# moves the ring frequency by up to a few hundred ppm. Each proportional step code walks on its own,
# because the later codes of one deck did not converge from the first code's walked point at ff_cold.
RING_WARM_BELOW_C = 0.0
# The small proportional step moves the summing node by about 15 uV at ff_cold, and Newton from a walked point
# stopped 1.2 uV from the gmin-stepped point at the default reltol, which moved that step by 16 ppm. At 1e-5
# it takes 12 iterations and lands within 3 nV of it.
PROP_RELTOL = "reltol=1e-5"

# The ring's first Newton pass does not converge, so its decks go to a short gmin stepping at once.
# That stepping returns nan at the cold corners, where the slower dynamic stepping with a node shunt works.
RING_RETRIES = ("noopiter gminsteps=10", "rshunt=1e9 noopiter", "rshunt=1e9", "")

# chain decks
CHAIN_DT_PS = UI_PS / 64
CHAIN_EDGE_PS = 10.0
CHAIN_SPAN_UI = 14
CHAIN_TMAX_PS = 2.0
SOURCE_CM = 0.35
SOURCE_OUTER = 0.4
SOURCE_RAMP_PS = 25.0
# Three levels need up to 0.19 V at the CTLE input, and 7 uA reaches 0.24 V at rscale 0.85.
SWEEP_UA = 7.0
SWEEP_STEP_UA = 0.25

# peaking decks
PEAK_CODES = range(8)
PEAKING_GAIN = 8
# The ratio of two peaking codes is sampled every 1 GHz, so its impulse response lives on a 1 ns circle of
# 1024 points of the pulse grid. Its slowest part is the code 5 zero near 2 GHz (80 ps), which has decayed
# to e^-12 around the circle.
PEAKING_POINTS = 1024
PEAKING_STEP_HZ = 1e12 / (PEAKING_POINTS * CHAIN_DT_PS)
# The ratio's departure from 1 is rolled off by a raised cosine from 64 to 128 GHz. The chain is 47 dB
# down at 64 GHz, so the roll-off only keeps the taps compact.
PEAKING_ROLL_HZ = 64e9
PEAKING_TOP_HZ = 128e9
# The coupling capacitors block DC, so the ratio at 0 Hz is taken at 10 MHz, where the CTLE is flat.
PEAKING_LOW_HZ = 10e6
# taps kept from 31 ps before to 750 ps after the source edge
PEAKING_FIRST_TAP = -32
PEAKING_TAPS = 800

# calibration mode: data left on the (2,2) taps while the far end sends PRBS7 at the highest gain code
CAL_RESIDUAL_LIMIT_MV = 2.0
CAL_SEND_GAIN = 31
CAL_SEND_SYMBOLS = 32
CAL_SEND_SEED = 0x55
CAL_TMAX_PS = 2.0

# slicer decks
CLOCK_ROOM_PS = 30.0
TRIM_BITS = 7
TRIM_CODE = 8
TRIM_TOP = (1 << (TRIM_BITS - 1)) - 1
TRIM_BOTTOM = -(1 << (TRIM_BITS - 1))
BISECT_MV = 40.0
BISECT_STEPS = 11
# the end codes reach about +-150 mV
RANGE_BISECT_MV = 250.0
RANGE_BISECT_STEPS = 13
APERTURE_OFFSETS_PS = [float(t) for t in range(-8, 15, 2)]
APERTURE_PULSE_MV = 2.0
APERTURE_RAMP_PS = 2.0
APERTURE_CONDITION_MV = 30.0
APERTURE_READ_PS = (6.0, 10.0, 14.0, 18.0, 22.0, 26.0)
LINEAR_LIMIT_V = 0.1
START_OF_EVALUATION = 0.9
NOISE_FMIN = 1e6
NOISE_FMAX = 1e12

# slicer kickback deck
# The chain at one gain code drives the ladder once with the 20 slicers switching on bench clocks and once
# with the held input loads of the chain decks, and each tap pair is read at the data slicers' instants.
# The two 16-symbol decks cost about 15 CPU s at tt. The step limit and solver settings are the lane's,
# whose taps the gains must match.
KICK_GAIN = PEAKING_GAIN
KICK_SYMBOLS = 16
KICK_SEED = 0x55
KICK_MIN_SAMPLES = 8
KICK_TMAX_PS = 2.0

# lane clock deck
# The ring, clock buffers, slicers, retimers, dividers and 1:2 stages are taken from the lane's own
# netlist, and the slicers decide a PRBS7 at four symbols a ring period on every tap pair.
# A 4 ps step puts the clocks within 0.5 ps of a 2 ps run at 60% of its CPU time. Where the ring decks
# stalled at 4 ps, the deck runs at the limit at which they ran.
LANE_CLOCK_CELLS = ("ring_dco", "clk_buf", "slicer", "clk_div", "retimer", "des12_4g", "des12_2g")
TAP_PAIRS = (("hip", "hin"), ("midp", "midn"), ("lop", "lon"), ("monp", "monn"))
DATA_SWING_V = 0.1
DATA_EDGE_PS = 15.0
RESET_LAG_PS = 20.0
LANE_CLOCK_TMAX_PS = 4.0
# At tt the 4 ps run stalls 0.35 ns in, after a minute and a half of CPU, and runs at 3 ps (212 against 304 CPU s
# at 2 ps, phases within 0.09 ps and the period within 0.1 ps of the 2 ps run), so the deck takes 3 ps from the
# start there. The stall detection still covers any other corner.
LANE_CLOCK_STALLS = {("tt", 1.0)}
LANE_CLOCK_STALL_TMAX_PS = 3.0
LANE_CLOCK_OPTIONS = "method=trap reltol=3e-3 abstol=1e-10 vntol=1e-5"
# Source and gmin stepping from zero failed at tt and ss_cold on the many latches that hold their state at
# DC, and at ff_cold they failed with the node shunt as well. As in the lane, the point is found at 125 C
# first, where Newton and source stepping take about 460 iterations, and walked down from there.
LANE_CLOCK_RETRIES = ("gminsteps=0", "rshunt=1e9 noopiter", "rshunt=1e9", "noopiter gminsteps=10")
WARM_TEMPS_C = (125.0, 25.0)
WARM_STOP_PS = 2.0
PHASE_SETTLE_PS = 200.0
PHASE_WORDS = 1
WORD_CYCLES = 8
DOUT_WIDTH = 80
DOUT_KINDS = ("lo", "mid", "hi", "mon", "edge")
NOMINAL_RING_PS = 250.0
REF_SAMPLER_BOUND_PS = 2000.0

# split clock decks
# The phases come from the ring, the clock buffers, the slicers, the divider held in reset and the retimer's
# local clock buffers, over the clk_word period from the third clk0 edge, as in the whole deck. Over four
# periods they moved by up to 0.15 ps at ss_hot with the data at the slicers, in both decks alike.
PHASE_CELLS = ("ring_dco", "clk_buf", "slicer", "clk_div")
PHASE_FIRST_EDGE = 2
PHASE_CYCLES = WORD_CYCLES
FLOP_INPUT_F = "0.5f"
# The latency deck's first clk0 edge comes 5/16 of a period in, where every clock is at a rail at time 0.
# div_rst falls before it, so the dividers start after the second edge, the second dout word carries cycles
# 3 to 6, and the deck stops a period after that word's clk_1g fall with about 100 ps to spare.
LATENCY_CELLS = ("clk_div", "retimer", "des12_4g", "des12_2g")
LATENCY_FIRST_EDGE = 5 / 16
LATENCY_RELEASE_PS = 2.0
LATENCY_SETUP_PS = 30.0
LATENCY_CYCLES = 10.25
# Newton and source stepping find the latency deck's point from zero at 25 C and above but not at -40 C.
LATENCY_WARM_TEMPS_C = (25.0,)
LATENCY_TMAX_PS = 4.0
# output resistance of the clock drivers and slicer latches that the latency deck's sources stand for
CLOCK_SOURCE_OHMS = 100
SLICER_OHMS = 1000
# agreement with the whole deck that clock-deck-check asks of the split decks
CHECK_PHASE_PS = 0.3
CHECK_LATENCY_PS = 2.0

OP_RETRIES = ("", "rshunt=1e9", "rshunt=1e9 noopiter")
# Source stepping alone finds the ring and chain points in a half to a sixth of the iterations of the
# settings above, so those decks try it first, with the node shunt only when the setting they would
# try first has it. The shunt's nanoamperes on the bias nodes move the ring frequency by about 200 ppm.
# The chain's level sweep runs in a deck of its own with the default: in the transient's deck its
# points scattered by up to 0.5 mV, within reltol, and the compression moved by 3e-4 at ff_cold.
SOURCE_STEPPING = "noopiter gminsteps=0"
SHUNT = "rshunt=1e9"
OP_FAILED = re.compile(r"solution failed|operating point could not|op failed", re.IGNORECASE)
OP_FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
TIMESTEP_FAILED = re.compile(r"timestep too small", re.IGNORECASE)
TRAN_LIMIT = re.compile(r"^\.tran \S+ (\S+) 0 ([0-9.]+)p$", re.MULTILINE)
FINEST_TMAX_PS = 1.0
# step limits that a stalled deck tries in turn: at tt and ss_cold the 4 ps ring decks and the lane clock deck stall,
# and 3 ps runs them in about 70% of the CPU time of 2 ps, with the clock phases within 0.1 ps of it. At ff_cold
# the phases deck stalled at 2 ps 70 ps in ("trouble with node iref"), and 1.5 ps ran it in 39 CPU s against 57.
FINER_TMAX_PS = (3.0, 2.0, 1.5, 1.0)
NGSPICE_ERROR = [r"(?im)^\s*error\b(?!: measure)", r"(?i)simulation interrupted", r"(?i)timestep too small",
                 r"(?i)aborted", r"(?i)transient solution failed", r"(?im)^.*fatal"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.MULTILINE)

# ngspice's own counts, printed by rusage at the end of every deck
COUNTS = {"iterations": "Total iterations", "tran_iterations": "Transient iterations",
          "timepoints": "Transient timepoints", "rejected": "Rejected timepoints"}


class CharError(Exception):
    pass


def say(message):
    print(f"char: {message}", file=sys.stderr, flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Waveform and edge tools

def read_columns(path, stop=None):
    """Return {name: [values]} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise CharError(f"{path.name} holds {max(0, len(lines) - 1)} samples")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise CharError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"{path.name} line {number} is garbled: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"{path.name} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise CharError(f"{path.name} goes back in its first column")
    if stop is not None and (not scale or scale[-1] < stop * 0.999):
        raise CharError(f"{path.name} stops at {scale[-1] if scale else 0:.4g}, short of {stop:.4g}")
    return columns


def column(columns, name, path="wave"):
    if name not in columns:
        raise CharError(f"{path} holds no {name}")
    return columns[name]


def crossings(times, values, level, rising=True):
    """Return the linearly interpolated crossings of level, rising or falling."""
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def settled_period(edges):
    """Return the mean period of the clocks, skipping each clock's first period.

    edges holds one list of rising edge times for each clock."""
    periods = [clock[2] - clock[1] for clock in edges if len(clock) >= 3]
    if len(periods) < max(1, len(edges) // 2):
        raise CharError(f"only {len(periods)} of {len(edges)} clocks ran two whole periods")
    period = sum(periods) / len(periods)
    if not period > 0 or max(periods) - min(periods) > 0.05 * period:
        raise CharError(f"clock periods disagree: {min(periods):.4g} to {max(periods):.4g}")
    return period


def phase_errors(edges, after, until=math.inf):
    """Return e_k = edge of clock k minus (clk0 edge + k/8 period), averaged over whole periods after a time.

    With until, only the clk0 periods that end by then are taken."""
    reference = [t for t in edges[0] if after <= t <= until]
    if len(reference) < 2:
        raise CharError(f"clk0 has {len(reference)} rising edges after the settle time")
    sums = [0.0] * len(edges)
    count = 0
    for start, end in zip(reference, reference[1:]):
        period = end - start
        row = []
        for k, clock in enumerate(edges):
            inside = [t for t in clock if start <= t < end]
            if len(inside) != 1:
                break
            row.append(inside[0] - start - k * period / len(edges))
        else:
            sums = [total + error for total, error in zip(sums, row)]
            count += 1
    if count == 0:
        raise CharError("no whole clk0 period holds exactly one edge of every clock")
    return [total / count for total in sums]


def interpolate(times, values, t):
    """Linear interpolation on a sorted grid, refusing to extrapolate."""
    if not times or t < times[0] or t > times[-1]:
        raise CharError(f"time {t:.4g} is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - t0) / (t1 - t0)


def cubic_at(xs, ys, x):
    """Four-point Lagrange interpolation on a sorted grid."""
    if x < xs[0] or x > xs[-1]:
        raise CharError(f"{x:.4g} is outside the swept range {xs[0]:.4g} to {xs[-1]:.4g}")
    index = max(1, min(len(xs) - 3, next(i for i in range(len(xs) - 1) if xs[i + 1] >= x)))
    points = range(index - 1, index + 3)
    total = 0.0
    for i in points:
        weight = 1.0
        for j in points:
            if j != i:
                weight *= (x - xs[j]) / (xs[i] - xs[j])
        total += weight * ys[i]
    return total


def pulse_from_step(times, step, ui, t0, dt, count):
    """Return count samples of step(t) - step(t - ui), from t0 at spacing dt, with the step's rest level removed."""
    rest = step[0]
    samples = []
    for n in range(count):
        t = t0 + n * dt
        late = interpolate(times, step, t) - rest
        early = interpolate(times, step, t - ui) - rest if t - ui >= times[0] else 0.0
        samples.append(late - early)
    return samples


def compression(outer, inner):
    """Return c of v*(1 - c*(v/v3)^2) that gives the measured outer against three times the inner level."""
    if inner == 0 or outer == 0 or (outer > 0) != (inner > 0):
        raise CharError(f"outer {outer:.4g} and inner {inner:.4g} levels do not share a sign")
    ratio = outer / (3 * inner)
    return (1 - ratio) / (1 - ratio / 9)


def sweep_compression(xs, ys, inner_in):
    """Return the compression and the outer level of a DC level sweep, at the inner input level inner_in."""
    if len(xs) != len(ys) or len(xs) < 8:
        raise CharError(f"the level sweep holds {min(len(xs), len(ys))} points")
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    xs = [xs[i] for i in order]
    ys = [ys[i] for i in order]

    # the cubic needs two sweep points beyond three levels on each side
    reach = min(-xs[0], xs[-1]) - 2 * (xs[-1] - xs[0]) / (len(xs) - 1)
    if not 0 < 3 * inner_in <= reach:
        raise CharError(f"three levels need {3 * inner_in:.3f} V and the level sweep reaches {reach:.3f} V")
    inner = cubic_at(xs, ys, inner_in) - cubic_at(xs, ys, -inner_in)
    outer = cubic_at(xs, ys, 3 * inner_in) - cubic_at(xs, ys, -3 * inner_in)
    return compression(outer, inner), outer


def sweep_even_order(xs, ys, inner_in):
    """Return e of v*(1 - c*(v/v3)^2) + e*v3*(v/v3)^2 from a DC level sweep at the inner input level inner_in.

    The even part at three levels, (y(3x) + y(-3x))/2 - y(0), is e times the uncompressed outer level v3."""
    compression_c, outer = sweep_compression(xs, ys, inner_in)
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    xs = [xs[i] for i in order]
    ys = [ys[i] for i in order]
    even = (cubic_at(xs, ys, 3 * inner_in) + cubic_at(xs, ys, -3 * inner_in)) / 2 - cubic_at(xs, ys, 0.0)
    return even * (1 - compression_c) / (outer / 2)


def power_law(codes, freqs):
    """Return (f0, base, alpha) of f = f0 * ((base + code) / (base + c0))**alpha through two characterised codes.

    The ring runs at a power of its summing current, which is the base plus the fine code."""
    (c0, c1), (f0, f1) = codes, freqs
    if not (f0 > 0 and f1 > f0 and c1 > c0 >= 0):
        raise CharError(f"ring frequencies {f0:.4g} and {f1:.4g} Hz at codes {c0} and {c1} do not rise")
    alpha = math.log(f1 / f0) / math.log((RING_BASE_LSB + c1) / (RING_BASE_LSB + c0))
    return f0, RING_BASE_LSB + c0, alpha


def segment(codes, freqs, code):
    """Return the (codes, freqs) pair of neighbouring characterised codes that holds code."""
    if len(codes) != len(freqs) or len(codes) < 2:
        raise CharError(f"{len(codes)} codes and {len(freqs)} frequencies do not make a ring band")
    upper = next((i for i in range(1, len(codes)) if code <= codes[i]), len(codes) - 1)
    return codes[upper - 1:upper + 1], freqs[upper - 1:upper + 1]


def frequency_at(codes, freqs, code):
    """Frequency at a fine code, on the power law of the summing current between the neighbouring codes."""
    pair, values = segment(codes, freqs, code)
    f0, current, alpha = power_law(pair, values)
    return f0 * ((RING_BASE_LSB + code) / current) ** alpha


def fine_slope_ppm(codes, freqs, code):
    """Frequency change per fine LSB at a code, in ppm of the frequency there."""
    pair, values = segment(codes, freqs, code)
    _, _, alpha = power_law(pair, values)
    return 1e6 * alpha / (RING_BASE_LSB + code)


def code_for(codes, freqs, target):
    """Fine code whose frequency is nearest target, or None when the band does not hold it."""
    if not freqs[0] <= target <= freqs[-1]:
        return None
    return min(range(codes[0], codes[-1] + 1), key=lambda code: abs(frequency_at(codes, freqs, code) - target))


def band_for(table, codes, target):
    """Band that the logic's band search keeps: the lowest whose frequency at the last characterised code,
    the compare code, reaches target."""
    for band in sorted(table):
        freqs = table[band]
        if freqs[0] <= target <= freqs[-1]:
            return band
    raise CharError(f"no band holds {target / 1e9:.3f} GHz")


def weight_peak(offsets, weights):
    """Offset of the largest weight, refined by a parabola through it and its neighbours."""
    if len(offsets) != len(weights) or len(offsets) < 3:
        raise CharError("the sensitivity sweep needs at least three points")
    peak = max(range(len(weights)), key=lambda i: weights[i])
    if weights[peak] <= 0:
        raise CharError("the slicer shows no positive sensitivity to the input pulse")
    if peak == 0 or peak == len(weights) - 1:
        raise CharError(f"the sensitivity peaks at the end of the sweep ({offsets[peak]:g} ps)")
    w0, w1, w2 = weights[peak - 1], weights[peak], weights[peak + 1]
    step = offsets[peak + 1] - offsets[peak]
    curvature = w0 - 2 * w1 + w2
    shift = 0.0 if curvature == 0 else 0.5 * (w0 - w2) / curvature
    return offsets[peak] + shift * step


def noise_bandwidth_weight(offsets_s, weights):
    """Return |W(f)/W(0)|^2 from the sampled sensitivity, read as a piecewise linear function.

    The sum of samples repeats at the sampling rate, so the triangle of the linear interpolation
    (sinc squared) is applied and the weight is zero above half the sampling rate."""
    total = sum(weights)
    if total <= 0:
        raise CharError("the sensitivity has no positive area")
    step = offsets_s[1] - offsets_s[0] if len(offsets_s) > 1 else 0.0

    def gain(f):
        if step and f > 0.5 / step:
            return 0.0
        spectrum = sum(w * cmath.exp(-2j * math.pi * f * t) for t, w in zip(offsets_s, weights))
        x = math.pi * f * step
        hold = 1.0 if x == 0 else (math.sin(x) / x) ** 2
        return abs(spectrum / total) ** 2 * hold ** 2
    return gain


def integrate_noise(freqs, density, gain):
    """Integrate a one-sided density (V/sqrt(Hz)) weighted by gain(f) over the sampled band, trapezoid in f."""
    if len(freqs) < 2 or len(freqs) != len(density):
        raise CharError("noise spectrum is missing or garbled")
    total = 0.0
    previous = None
    for f, v in zip(freqs, density):
        value = v * v * gain(f)
        if previous is not None:
            total += 0.5 * (value + previous[1]) * (f - previous[0])
        previous = (f, value)
    return math.sqrt(total)


def parse_subckts(paths):
    """Return {name: (ports, elements)} from SPICE files, elements as token lists with continuations joined."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text and not text.startswith("*"):
                lines.append(text)
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                current = (tokens[1], [t for t in tokens[2:] if "=" not in t], [])
            elif head == ".ends":
                if current:
                    subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(tokens)
    return subckts


def gate_fins(subckts, top, nets, skip=()):
    """Return {net: [nmos fins, pmos fins]} of the device gates on the given nets of top, skipping cells."""
    totals = {net: [0, 0] for net in nets}

    def walk(name, mapping, prefix):
        ports, elements = subckts[name]
        for tokens in elements:
            kind = tokens[0][0].upper()
            if kind == "N":
                gate = mapping.get(tokens[2], prefix + tokens[2])
                if gate in totals:
                    fins = next((int(t.split("=")[1]) for t in tokens if t.lower().startswith("nfin=")), None)
                    if fins is None:
                        raise CharError(f"{tokens[0]} in {name} has no nfin")
                    totals[gate][0 if tokens[5].startswith("nmos") else 1] += fins
            elif kind == "X":
                nodes = [t for t in tokens[1:] if "=" not in t]
                child = nodes[-1]
                if child in skip:
                    continue
                if child not in subckts:
                    raise CharError(f"subcircuit {child} of {name} is not defined")
                child_ports = subckts[child][0]
                if len(child_ports) != len(nodes) - 1:
                    raise CharError(f"{tokens[0]} in {name} has {len(nodes) - 1} nodes for {len(child_ports)} ports")
                inner = {port: mapping.get(node, prefix + node) for port, node in zip(child_ports, nodes[:-1])}
                walk(child, inner, f"{prefix}{tokens[0]}.")

    walk(top, {}, "")
    return totals


def lane_clock_loads():
    """Gate fins on clk0..clk7 in the lane, outside the clock buffer."""
    paths = sorted((ROOT / "circuits").glob("*.sp"))
    subckts = parse_subckts(paths)
    if "lane" not in subckts:
        raise CharError("circuits/lane.sp defines no lane")
    loads = gate_fins(subckts, "lane", [f"clk{k}" for k in range(8)], skip=("clk_buf",))
    return [tuple(loads[f"clk{k}"]) for k in range(8)]


# Simulation

class Runner:
    """Runs decks one at a time in the work folder and keeps their CPU time."""

    def __init__(self, env):
        self.env = env
        self.workdir = Path(env.workdir)
        self.cpu = 0.0
        self.decks = 0
        self.cpu_by_kind = {}
        self.cpu_by_deck = {}
        self.counts_by_kind = {}
        self.first_choice = {}
        self.trials = {}
        self.setting = None
        corner = getattr(env, "corner", None)
        self.limits = dict(CORNER_TMAX_PS.get(corner, {}))
        self.warm = {"converged": 0, "failed": 0}

    def attempts(self, retries, source_first):
        """Settings in the order to try them, each marked when it is the source stepping trial.

        A setting that rescued one deck is tried first on the next. The trial is dropped once it has
        failed twice and more often than it worked, as for the ring at ff_cold. Its record is kept for
        each list of settings, so the chain keeps its trial when the ring has dropped its own."""
        preferred = self.first_choice.get(retries)
        order = [preferred] + [r for r in retries if r != preferred] if preferred is not None else list(retries)
        plan = [(setting, False) for setting in order]
        if not source_first:
            return plan
        trial = f"{SHUNT} {SOURCE_STEPPING}" if SHUNT in order[0] else SOURCE_STEPPING
        worked, failed = self.trials.get((retries, trial), (0, 0))
        if failed >= 2 and failed > worked:
            return plan
        return [(trial, True)] + plan

    def ngspice(self, deck, stop_at_fallback):
        """Run a deck and return its exit code and output, which also goes to its log.

        When the operating point methods have failed, ngspice falls back to a transient from zero
        that can run for minutes and fail all the same, so with stop_at_fallback the run is ended
        there and the next setting is tried."""
        with tempfile.TemporaryFile("w+", errors="replace") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir, stdout=stream,
                                       stderr=subprocess.PIPE, text=True, errors="replace")
            errors = []
            for line in process.stderr:
                errors.append(line)
                if stop_at_fallback and OP_FALLBACK.search(line):
                    process.kill()
                    errors.append("char: operating point could not be found before the transient fallback\n")
                    break
            process.stderr.close()
            code = process.wait()
            stream.seek(0)
            output = stream.read() + "".join(errors)
        (self.workdir / f"{deck.stem}.log").write_text(output)
        return code, output

    def run_finer(self, name, deck, body, settings, circuit, code, output, start_from=None):
        """Run a stalled deck again at the next step limit of FINER_TMAX_PS, down to 1 ps, and return the last run.

        Newton fails on the ring's edges at 4 ps steps at some corners ("trouble with node" iref or
        dco_en, and no load on either node cures it), while 3 ps runs, and at ff_cold only 2 ps runs.
        The limit that ran is kept for the later decks of the same circuit (ring and carry decks share
        one), so each of them pays no stalled run. A deck that started from a nodeset starts from it
        again, so the rerun pays no operating point from zero."""
        found = TRAN_LIMIT.search(body)
        limit = float(found.group(2)) if found else FINEST_TMAX_PS
        while limit > FINEST_TMAX_PS:
            limit = next(finer for finer in FINER_TMAX_PS if finer < limit)
            say(f"{name}: transient stalled, running it and the later {circuit} decks with a {limit:g} ps step limit")
            self.limits[circuit] = limit
            body = with_limit(body, limit)
            text = body.replace("*OPTIONS*", f".options {settings}" if settings else "* default solver settings")
            if start_from:
                text = text.replace("\n.control", f"\n.include {start_from}\n.control", 1)
            deck.write_text(with_counts(text))
            code, output = self.ngspice(deck, stop_at_fallback=False)
            if not TIMESTEP_FAILED.search(output) or OP_FAILED.search(output):
                break
        return code, output

    def run(self, name, body, figures=(), waves=(), stop=None, options="", retries=OP_RETRIES, source_first=False,
            nodeset=None):
        """Run a deck, retrying a failed operating point, and return its printed figures.

        With a nodeset file the deck first tries Newton from it with the default settings, and goes on
        to its usual settings without it when that fails."""
        start = child_cpu()
        circuit = body.split(None, 1)[0]
        found = TRAN_LIMIT.search(body)
        if found and float(found.group(2)) > self.limits.get(circuit, math.inf):
            body = with_limit(body, self.limits[circuit])
        deck = self.workdir / f"{name}.sp"
        plan = [(retry, trial, None) for retry, trial in self.attempts(retries, source_first)]
        if nodeset:
            plan.insert(0, ("", False, nodeset))
        for index, (retry, trial, start_from) in enumerate(plan):
            last = index == len(plan) - 1
            settings = " ".join(part for part in (options, retry) if part)
            text = body.replace("*OPTIONS*", f".options {settings}" if settings else "* default solver settings")
            if start_from:
                text = text.replace("\n.control", f"\n.include {start_from}\n.control", 1)
            deck.write_text(with_counts(text))
            code, output = self.ngspice(deck, stop_at_fallback=not last)
            op_failed = bool(OP_FAILED.search(output))
            if start_from:
                self.warm["failed" if op_failed else "converged"] += 1
                if op_failed:
                    say(f"{name}: operating point failed from {start_from}, trying the usual settings")
                    continue
            if trial:
                worked, failed = self.trials.get((retries, retry), (0, 0))
                self.trials[(retries, retry)] = (worked, failed + 1) if op_failed else (worked + 1, failed)
            if not op_failed:
                self.setting = retry
            if code == 0 and not op_failed:
                if not trial and not start_from:
                    self.first_choice[retries] = retry
                break
            if TIMESTEP_FAILED.search(output) and not op_failed:
                code, output = self.run_finer(name, deck, body, settings, circuit, code, output, start_from)
                break
            if not op_failed:
                break
            if not last:
                say(f"{name}: operating point failed with '{settings or 'default'}' settings, trying the next")
        spent = child_cpu() - start
        self.cpu += spent
        self.decks += 1
        kind = deck_kind(name)
        self.cpu_by_kind[kind] = self.cpu_by_kind.get(kind, 0.0) + spent
        self.cpu_by_deck[name] = self.cpu_by_deck.get(name, 0.0) + spent
        counts = solver_counts(output)
        totals = self.counts_by_kind.setdefault(kind, dict.fromkeys(COUNTS, 0))
        for key, value in counts.items():
            totals[key] += value
        with open(self.workdir / "char_cost.txt", "a") as cost:
            cost.write(f"{name} {spent:.2f} " + " ".join(f"{key}={counts.get(key, -1)}" for key in COUNTS) + "\n")
        if code != 0:
            raise CharError(f"{name}: ngspice exited with {code}, see {name}.log")
        for pattern in NGSPICE_ERROR:
            found = re.search(pattern, output)
            if found:
                raise CharError(f"{name}: ngspice reported '{found.group(0).strip()}', see {name}.log")
        values = {}
        for key, value in FIGURE.findall(output):
            try:
                values[key] = float(value)
            except ValueError:
                continue
        for key in figures:
            if key not in values:
                raise CharError(f"{name}: {key} is missing, see {name}.log")
            if not math.isfinite(values[key]):
                raise CharError(f"{name}: {key} = {values[key]}")
        waves_read = {wave: read_columns(self.workdir / wave, stop) for wave in waves}
        return values, waves_read


def deck_kind(name):
    """Kind of a deck for its cost, from its name (chain_g07_sweep is chain_sweep, slicer_th_data_p is slicer_th)."""
    words = name.split("_")
    if words[0] == "chain":
        if words[1] == "peaking":
            return "chain_peaking"
        return "chain_sweep" if words[-1] == "sweep" else "chain"
    if words[0] == "slicer":
        return "_".join(words[:2])
    return words[0]


def write_nodeset(workdir, name):
    """Write the initial transient solution of a deck's log as nodesets and return the file name, or None."""
    voltages = ring.operating_point((Path(workdir) / f"{name}.log").read_text(errors="replace"))
    if not voltages:
        return None
    path = Path(workdir) / f"{name}_nodeset.sp"
    path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items()))
    return path.name


def with_limit(text, limit):
    """Deck text with the step limit of its .tran line set to limit ps."""
    return TRAN_LIMIT.sub(lambda m: f".tran {limit / 2:g}p {m.group(1)} 0 {limit:g}p", text)


def with_counts(text):
    """Deck text with rusage before the end of its control block."""
    head, found, tail = text.rpartition("\n.endc")
    return f"{head}\nrusage all{found}{tail}" if found else text


def solver_counts(output):
    """ngspice's iteration and time point counts of a deck.

    Decks that reset their circuit in a loop report the last pass only."""
    counts = {}
    for key, label in COUNTS.items():
        values = re.findall(rf"^{label} = (\d+)", output, re.MULTILINE)
        if values:
            counts[key] = sum(int(value) for value in values)
    return counts


def includes(env, cells=True):
    lines = [f".include {env.header}"]
    if cells:
        lines.append(f".include {env.netlist}")
    return lines


def bias_lines(consumers):
    """Host reference into bias_gen, with a stand-in load on each output that the deck leaves open."""
    lines = ["* host reference through the bias mirrors",
             "Vbench vbench 0 {vdd}",
             "Iref vbench iref {20u/rscale}",
             "Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd 0 bias_gen"]
    for name in ("ctle", "vga", "tap", "dco"):
        if name not in consumers:
            lines.append(f"Rib_{name} ib_{name} 0 {{15k*rscale}}")
    return lines


def level(bit):
    return "{vdd}" if bit else "0"


def static_bits(prefix, code, width):
    return [f"V{prefix}{k} {prefix}{k} 0 {level((code >> k) & 1)}" for k in range(width)]


def ring_lines(loads, codes, t_switch=None):
    """Ring DCO, clock buffers and the lane's clock loads as idle inverters of the same gate fins."""
    lines = ["* ring enable with a real edge",
             f"Ven en_drv 0 PWL(0 0 {RING_EN_PS}p 0 {RING_EN_PS + ring.CODE_EDGE_PS}p {{vdd}})",
             f"Ren en_drv en {ring.CODE_OHMS}",
             "* ring codes"]
    for name, levels in codes.items():
        times = None if t_switch is None else [t_switch]
        lines.append(ring.code_source(name, levels, times).rstrip("\n"))
    phases = " ".join(f"ph{k}" for k in range(8))
    clocks = " ".join(f"clk{k}" for k in range(8))
    fines = " ".join(f"fine{k}" for k in range(ring.FINE_BITS))
    lines += [f"Xdco en band0 band1 band2 band3 {fines} prop_up prop_dn prop_big ib_dco {phases} vdd 0 ring_dco",
              f"Xbuf {phases} {clocks} vdd 0 clk_buf",
              "* lane clock loads"]
    for k, (nfins, pfins) in enumerate(loads):
        if nfins:
            lines.append(f"Nload{k} ld{k} clk{k} 0 0 nmos_lvt l=20n nfin={nfins}")
        if pfins:
            lines.append(f"Npload{k} ld{k} clk{k} vdd vdd pmos_lvt l=20n nfin={pfins}")
        lines.append(f"Cw_ph{k} ph{k} 0 {{0.15f*wire_scale}}")
        lines.append(f"Cw_clk{k} clk{k} 0 {{0.15f*wire_scale}}")
    return lines


def code_steps(band, fine, fine_after=None, prop=(0, 0, 0)):
    """Return {bit name: (before, after)} for a ring code, or for a step between two fine codes."""
    before = ring.code_bits(band, fine, prop)
    after = ring.code_bits(band, fine if fine_after is None else fine_after, prop)
    return {name: (before[name], after[name]) for name in before}


def ring_deck(env, loads, band, fine, stop_ps, tmax_ps, wave, fine_after=None, t_switch=None, temperature=None,
              prop=(0, 0, 0)):
    codes = code_steps(band, fine, fine_after, prop)
    override = [f".temp {temperature:g}"] if temperature is not None else []
    lines = [f"ring at band {band} fine {fine}", *includes(env), *override, "Vdd vdd 0 {vdd}", *bias_lines(("dco",)),
             *ring_lines(loads, codes, t_switch), "*OPTIONS*",
             f".tran {tmax_ps / 2}p {stop_ps}p 0 {tmax_ps}p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {wave} " + " ".join(f"v(clk{k})" for k in range(8)),
             ".endc", ".end", ""]
    return "\n".join(lines)


def ring_start(runner, loads, band, fine, name, prop=(0, 0, 0)):
    """Nodeset for a ring deck below 25 C, its operating point walked down from 125 C through 25 C with the
    node shunt, or None at 25 C and above."""
    if header_value(runner.env.header, "temp") > RING_WARM_BELOW_C:
        return None
    return warm_start(runner, name, lambda temp, stop, wave: ring_deck(
        runner.env, loads, band, fine, stop, RING_TMAX_PS, wave, temperature=temp, prop=prop),
        options=SHUNT, retries=RING_RETRIES, source_first=True)


def clock_edges(columns, vdd, wave):
    times = column(columns, "time", wave)
    return [crossings(times, column(columns, f"v(clk{k})", wave), vdd / 2) for k in range(8)]


def ring_frequencies(runner, loads):
    """Return {band: [frequency at each fine code]}, one deck a code, each from its own operating point."""
    env = runner.env
    table = {}
    previous = None
    for band in range(BANDS):
        freqs = []
        for fine in FINE_CODES:
            guess = previous[len(freqs)] if previous else (freqs[0] if freqs else ring.slowest_guess(0) * 0.8)
            period_ps = 1e12 / guess
            name = f"ring_b{band:02d}_f{fine:04d}"
            nodeset = ring_start(runner, loads, band, fine, name)
            for attempt in (1, 2):
                # The deck stops on a whole picosecond, and its wave is read to that same stop.
                stop = round(RING_EN_PS + RING_PERIODS * attempt * period_ps * 1.15 + 60)
                text = ring_deck(env, loads, band, fine, stop, RING_TMAX_PS, f"{name}.txt")
                _, waves = runner.run(name, text, waves=[f"{name}.txt"], stop=stop * 1e-12, retries=RING_RETRIES,
                                      source_first=True, nodeset=nodeset, options=SHUNT if nodeset else "")
                try:
                    period = settled_period(clock_edges(waves[f"{name}.txt"], env.vdd, name))
                    break
                except CharError as error:
                    if attempt == 2:
                        raise CharError(f"{name}: {error}")
                    say(f"{name}: {error}, running again twice as long")
            freqs.append(1.0 / period)
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise CharError(f"band {band}: the fine code does not raise the frequency "
                            + " ".join(f"{f / 1e9:.4f}" for f in freqs))
        table[band] = freqs
        previous = freqs
        say(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in freqs) + " GHz")
    return table


def carry_kick(runner, loads, band, code, freq):
    """Held run at code and a run stepping to code + 1: carry kick on clk0, and the held run's clk0 edges."""
    env = runner.env
    period_ps = 1e12 / freq
    t_switch = round(RING_EN_PS + STEP_PERIODS_BEFORE * period_ps)
    stop = round(t_switch + STEP_SETTLE_PS + STEP_WINDOW_PERIODS * period_ps)
    results = {}
    retries, source_first = RING_RETRIES, True
    nodeset = ring_start(runner, loads, band, code, "carry")
    options = "reltol=1e-4" + (f" {SHUNT}" if nodeset else "")
    for label, after in (("held", code), ("step", code + 1)):
        name = f"carry_{label}"
        text = ring_deck(env, loads, band, code, stop, STEP_TMAX_PS, f"{name}.txt", fine_after=after,
                         t_switch=t_switch)
        _, waves = runner.run(name, text, waves=[f"{name}.txt"], stop=stop * 1e-12, options=options,
                              retries=retries, source_first=source_first, nodeset=nodeset)
        results[label] = clock_edges(waves[f"{name}.txt"], env.vdd, name)

        # the stepped run takes the held run's setting, so both start from the same operating point
        retries, source_first = (runner.setting,), False
    held, stepped = results["held"][0], results["step"][0]
    count = min(len(held), len(stepped))
    offset, ppm = kick_offset(held[:count], stepped[:count], t_switch * 1e-12, STEP_SETTLE_PS * 1e-12)
    return {"offset": offset, "ppm": ppm}, held


def kick_offset(held, stepped, t_switch, settle):
    """Phase step of the stepped clk0 edges against the held ones, taken back to the switch.

    A line fitted to the shifts of the settled edges separates the lasting phase step (its value at
    the switch, positive is late) from the frequency step (its slope, returned in ppm)."""
    if len(held) != len(stepped):
        raise CharError(f"held and stepped runs have {len(held)} and {len(stepped)} clk0 edges")
    for t_held, t_step in zip(held, stepped):
        if t_held < t_switch and abs(t_step - t_held) > 0.02e-12:
            raise CharError(f"held and stepped runs differ by {(t_step - t_held) * 1e12:.3f} ps before the step")
    window = [(a, b - a) for a, b in zip(held, stepped) if a >= t_switch + settle]
    if len(window) < 3:
        raise CharError(f"only {len(window)} clk0 edges after the step settles")
    mean_t = sum(t for t, _ in window) / len(window)
    mean_s = sum(s for _, s in window) / len(window)
    slope = sum((t - mean_t) * (s - mean_s) for t, s in window) / sum((t - mean_t) ** 2 for t, _ in window)
    return mean_s + slope * (t_switch - mean_t), -1e6 * slope


def prop_steps(runner, loads, band, fine, ppm_per_lsb):
    """Proportional steps in ppm, from the summing node's response to each step against a fine step.

    Each code is an operating point deck of its own, so that below 25 C each starts from its own walked point."""
    env = runner.env
    codes = [("base", fine, (0, 0, 0)), ("ref", fine + PROP_REFERENCE_LSB, (0, 0, 0)),
             ("small", fine, (1, 0, 0)), ("big", fine, (1, 0, 1))]
    nsum = {}
    for label, code, prop in codes:
        name = f"prop_{label}"
        lines = ["ring summing node", *includes(env), "Vdd vdd 0 {vdd}", *bias_lines(("dco",)),
                 *ring_lines(loads, code_steps(band, code, prop=prop)), "*OPTIONS*", ".control", "set numdgt=12",
                 "op", "let nsum = v(xdco.nsum)", "print nsum", ".endc", ".end", ""]
        nodeset = ring_start(runner, loads, band, code, name, prop)
        values, _ = runner.run(name, "\n".join(lines), figures=["nsum"], retries=RING_RETRIES, nodeset=nodeset,
                               options=f"{SHUNT} {PROP_RELTOL}" if nodeset else "")
        nsum[label] = values["nsum"]
    moves = {label: nsum[label] - nsum["base"] for label in nsum}
    if moves["ref"] == 0:
        raise CharError("prop_steps: a fine step does not move the summing node")
    per_lsb = moves["ref"] / PROP_REFERENCE_LSB
    return (moves["big"] / per_lsb * ppm_per_lsb, moves["small"] / per_lsb * ppm_per_lsb)


# Lane clocks and deserialiser

def prbs7(seed, count):
    """PRBS7 bits (x^7 + x^6 + 1) from a non-zero 7-bit state."""
    state = seed & 0x7F
    if state == 0:
        raise CharError("a PRBS7 seed must be a non-zero 7-bit state")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def data_lines(name, p, n, cm, ui_ps, stop_ps, seed):
    """Differential PRBS7 on one tap pair with real edges, through about the ladder's own resistance."""
    bits = prbs7(seed, int(stop_ps / ui_ps) + 2)
    half = DATA_SWING_V / 2
    sides = {p: [(0.0, bits[0])], n: [(0.0, bits[0])]}
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            for points in sides.values():
                points += [(k * ui_ps, bits[k - 1]), (k * ui_ps + DATA_EDGE_PS, bits[k])]
    lines = []
    for net, sign in ((p, 1), (n, -1)):
        corners = " ".join(f"{t:.3f}p {cm + sign * (half if bit else -half) / 2:.6f}" for t, bit in sides[net])
        lines += [f"V{name}_{net} {net}_drv 0 PWL({corners})", f"R{name}_{net} {net}_drv {net} {{1k*rscale}}"]
    return lines


def lane_clock_circuit(cells=LANE_CLOCK_CELLS):
    """Lines of the lane's instances of the given cells and their wire loads, at top level.

    The trim pins are tied to one net at code 0, and vss becomes the ground node."""
    subckts = parse_subckts([ROOT / "circuits" / "lane.sp"])
    if "lane" not in subckts:
        raise CharError("circuits/lane.sp defines no lane")
    _, elements = subckts["lane"]
    kept, nets, found = [], set(), set()
    for tokens in elements:
        if tokens[0][0].upper() != "X":
            continue
        nodes = [t for t in tokens[1:] if "=" not in t]
        if nodes[-1] in cells:
            kept.append(tokens)
            nets.update(nodes[:-1])
            found.add(nodes[-1])
    if found != set(cells):
        raise CharError("the lane holds no " + ", ".join(sorted(set(cells) - found)))
    kept += [tokens for tokens in elements if tokens[0][0].upper() == "C" and tokens[1] in nets]

    def rename(token):
        if token == "vss":
            return "0"
        return "trim_zero" if token.startswith("trim_") else token
    return [" ".join(rename(token) for token in tokens) for tokens in kept]


def lane_clock_deck(env, band, fine, cm, period_ps, t_release_ps, stop_ps, tmax_ps, wave, temperature=None):
    codes = code_steps(band, fine)
    # the last .temp wins, so an override follows the corner header
    override = [f".temp {temperature:g}"] if temperature is not None else []
    # The title starts with the ring's, so the deck takes the step limit at which the ring decks ran.
    lines = [f"ring with the lane's clock loads at band {band} fine {fine}", *includes(env), *override,
             "Vdd vdd 0 {vdd}",
             *bias_lines(("dco",)),
             "* ring enable and divider reset with real edges",
             f"Ven en_drv 0 PWL(0 0 {RING_EN_PS}p 0 {RING_EN_PS + ring.CODE_EDGE_PS}p {{vdd}})",
             f"Ren en_drv dco_en {ring.CODE_OHMS}",
             f"Vrst rst_drv 0 PWL(0 {{vdd}} {t_release_ps:.3f}p {{vdd}} {t_release_ps + ring.CODE_EDGE_PS:.3f}p 0)",
             f"Rrst rst_drv div_rst {ring.CODE_OHMS}",
             "* ring codes and slicer trims"]
    for name, levels in codes.items():
        lines.append(ring.code_source(name, levels).rstrip("\n"))
    lines += ["Vtrim trim_zero 0 0", "* tap pairs"]
    for k, (p, n) in enumerate(TAP_PAIRS):
        lines += data_lines(f"tap{k}", p, n, cm, period_ps / 4, stop_ps, 0x55 + 17 * k)
    lines += ["* lane clocks, slicers and deserialiser", *lane_clock_circuit(),
              "* capture load on dout", *[f"Cdout{k} dout{k} 0 0.5f" for k in range(DOUT_WIDTH)]]
    vectors = ([f"v(clk{k})" for k in range(8)] + [f"v(q_{name})" for name in SLICERS]
               + [f"v(dout{k})" for k in range(DOUT_WIDTH)] + ["v(clk_1g)", "v(clk_word)"])
    lines += ["*OPTIONS*", f".tran {tmax_ps / 2}p {stop_ps:.0f}p 0 {tmax_ps}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def word_window(clk0, after, words):
    """First and last clk0 rising edge of the first whole clk_word periods after a time."""
    index = next((i for i, t in enumerate(clk0) if t >= after), None)
    if index is None or index + words * WORD_CYCLES >= len(clk0):
        raise CharError(f"clk0 holds no {words} whole clk_word periods after {after * 1e12:.0f} ps")
    return clk0[index], clk0[index + words * WORD_CYCLES]


def cycle_edges(edges, period, after):
    """Sampling edge of every clock in every whole clk0 cycle after a time, as rows of eight times.

    Clock k belongs to the cycle of the clk0 edge that it follows by less than a period, with a
    sixteenth of a period of slack for clocks that run early."""
    rows = []
    slack = period / 16
    starts = [t for t in edges[0] if t >= after]
    for start, end in zip(starts, starts[1:]):
        row = [start]
        for k, clock in enumerate(edges[1:], 1):
            inside = [t for t in clock if start - slack <= t < end - slack]
            if len(inside) != 1:
                raise CharError(f"clk{k} has {len(inside)} rising edges in the clk0 cycle at {start * 1e12:.0f} ps")
            row.append(inside[0])
        rows.append(row)
    if not rows:
        raise CharError(f"clk0 has no whole cycle after {after * 1e12:.0f} ps")
    return rows


def sampling_clock(name):
    """Clock index of a slicer: 2p for data phase p and 2p + 1 for its edge slicer."""
    if name.startswith("e"):
        return 2 * int(name[1]) + 1
    return 2 * int(name[1])


def decisions(times, outputs, rows, vdd, period):
    """Decision of every slicer in every cycle, read from its latch output half a period after its clock."""
    table = []
    for row in rows:
        bits = {}
        for name, values in outputs.items():
            t = row[sampling_clock(name)] + period / 2
            if t > times[-1]:
                return table
            bits[name] = int(interpolate(times, values, t) > vdd / 2)
        table.append(bits)
    return table


def dout_words(times, bits, clk_1g, vdd, period, after):
    """dout after each falling clk_1g edge, with the change time of the bits that changed.

    The word is read one ring period after the falling edge. The change time is the mean of the rising
    bits' mean crossing and the falling bits' mean crossing, so the share of each does not move it."""
    falls = [t for t in crossings(times, clk_1g, vdd / 2, rising=False) if t > after]
    words = []
    previous = None
    for fall in falls:
        read = fall + period
        if read > times[-1]:
            break
        word = [int(interpolate(times, values, read) > vdd / 2) for values in bits]
        changes = {0: [], 1: []}
        if previous is not None:
            for k, values in enumerate(bits):
                if word[k] != previous[k]:
                    found = [t for t in crossings(times, values, vdd / 2, rising=bool(word[k]))
                             if fall - period / 2 < t <= read]
                    if len(found) != 1:
                        raise CharError(f"dout{k} crosses {len(found)} times after the clk_1g fall at "
                                        f"{fall * 1e12:.0f} ps")
                    changes[word[k]].append(found[0])
        means = [sum(found) / len(found) for found in changes.values() if found]
        words.append({"fall": fall, "word": word, "change": sum(means) / len(means) if means else None})
        previous = word
    return words


def dout_slicer(bit):
    """Slicer and symbol of a dout bit: bit 5s + kind holds slicer kind of symbol s (phase s mod 4)."""
    symbol, kind = divmod(bit, len(DOUT_KINDS))
    phase = symbol % 4
    name = f"e{phase}" if DOUT_KINDS[kind] == "edge" else f"d{phase}_{DOUT_KINDS[kind]}"
    return name, symbol // 4


def match_word(word, table):
    """Cycle of the first of the four cycles that a dout word carries, or None when no cycle fits alone.

    One wrong bit is accepted, for a slicer that resolved late, if every other start is 16 bits off."""
    scores = []
    for first in range(len(table) - 3):
        wrong = 0
        for bit, value in enumerate(word):
            name, cycle = dout_slicer(bit)
            wrong += table[first + cycle][name] != value
        scores.append((wrong, first))
    if not scores:
        return None
    scores.sort()
    if scores[0][0] > 1 or (len(scores) > 1 and scores[1][0] < 16):
        return None
    return scores[0][1]


def deser_latency(rows, table, words, period):
    """Delay from the last sampling instant of the four cycles that a dout word carries to its change.

    Returns the mean delay over the matched words, their count and the delay from the last data-phase
    instant. Every matched word must carry cycles a whole number of words apart."""
    found = []
    for entry in words:
        if entry["change"] is None:
            continue
        first = match_word(entry["word"], table)
        if first is None:
            continue
        last = rows[first + 3]
        found.append((first, entry["change"] - last[7], entry["change"] - last[6], entry["change"]))
    if not found:
        raise CharError("no dout word carries the decisions of four whole cycles")
    for (first_a, _, _, change_a), (first_b, _, _, change_b) in zip(found, found[1:]):
        cycles = round((change_b - change_a) / period)
        if first_b - first_a != cycles:
            raise CharError(f"dout words {cycles} cycles apart carry cycles {first_b - first_a} apart")
    count = len(found)
    return sum(f[1] for f in found) / count, count, sum(f[2] for f in found) / count


def lane_clocks(runner, band, fine, freq, cm, held_clk0):
    """Clock phase errors over whole clk_word periods and the deserialiser latency, in s, from one lane clock deck.

    held_clk0 holds the clk0 rising edges of the held carry run, which place the divider reset."""
    env = runner.env
    period_ps = 1e12 / freq

    # Drop div_rst with the ring enable. The synchroniser in clk_div takes it on the first clk0 rise and
    # releases the dividers just after the second, which is where the figures count from.
    if len(held_clk0) < 2:
        raise CharError("the held carry run has fewer than two clk0 rising edges")
    t_release = RING_EN_PS
    t_rst = held_clk0[1] * 1e12 + RESET_LAG_PS
    stop = t_rst + PHASE_SETTLE_PS + (PHASE_WORDS * WORD_CYCLES + 1.25) * period_ps

    nodeset = warm_start(runner, "clocks", lambda temp, stop, wave: lane_clock_deck(
        env, band, fine, cm, period_ps, t_release, stop, LANE_CLOCK_TMAX_PS, wave, temperature=temp))

    name = "clocks_lane"
    tmax = LANE_CLOCK_STALL_TMAX_PS if (env.corner, env.wire_scale) in LANE_CLOCK_STALLS else LANE_CLOCK_TMAX_PS
    text = lane_clock_deck(env, band, fine, cm, period_ps, t_release, stop, tmax, f"{name}.txt")
    _, waves = runner.run(name, text, waves=[f"{name}.txt"], stop=stop * 1e-12, options=LANE_CLOCK_OPTIONS,
                          retries=LANE_CLOCK_RETRIES, nodeset=nodeset)
    return lane_clock_figures(waves[f"{name}.txt"], env.vdd, t_rst * 1e-12, name)


def warm_start(runner, prefix, deck, temps=WARM_TEMPS_C, options=LANE_CLOCK_OPTIONS, retries=LANE_CLOCK_RETRIES,
               source_first=False):
    """Nodeset file for a deck at the corner, its operating point walked down from the hot end as the lane's
    is, or None at the hot end. deck(temperature, stop in ps, wave) gives the deck's text."""
    nodeset = None
    for temp in [t for t in temps if t > header_value(runner.env.header, "temp") + 0.5]:
        warm = f"{prefix}_warm_{temp:g}c"
        runner.run(warm, deck(temp, WARM_STOP_PS, f"{warm}.txt"), options=options, retries=retries,
                   source_first=source_first and nodeset is None, nodeset=nodeset)
        nodeset = write_nodeset(runner.workdir, warm)
        if nodeset is None:
            raise CharError(f"{warm}: the log holds no operating point")
    return nodeset


def lane_clock_figures(columns, vdd, t_rst, name):
    """Phase errors and deserialiser latency, in s, from the waves of a lane clock deck."""
    times = column(columns, "time", name)
    edges = clock_edges(columns, vdd, name)

    # phases over whole clk_word periods after the dividers settle
    start, end = word_window(edges[0], t_rst + PHASE_SETTLE_PS * 1e-12, PHASE_WORDS)
    errors = phase_errors(edges, start, end)
    period = (end - start) / (PHASE_WORDS * WORD_CYCLES)

    return errors, latency_figures(columns, vdd, edges, period, t_rst, name)


def latency_figures(columns, vdd, edges, period, after, name):
    """Deserialiser latency, in s, from the decisions of every whole cycle after a time and the dout words."""
    times = column(columns, "time", name)
    rows = cycle_edges(edges, period, after)
    outputs = {slicer: column(columns, f"v(q_{slicer})", name) for slicer in SLICERS}
    table = decisions(times, outputs, rows, vdd, period)
    bits = [column(columns, f"v(dout{k})", name) for k in range(DOUT_WIDTH)]
    words = dout_words(times, bits, column(columns, "v(clk_1g)", name), vdd, period, after)
    latency, count, data_latency = deser_latency(rows, table, words, period)
    return {"latency": latency, "words": count, "data_latency": data_latency, "period": period}


# Split clock decks

def clock_front(subckts, cell, clocks):
    """Subcircuit of the devices of a cell whose gates sit on its clock ports, and of the devices they drive.

    Returns the subcircuit's name and lines. Devices are taken from the top of the cell only, with the
    wire loads on their nets, so a local clock buffer comes with its second stage as its load."""
    if cell not in subckts:
        raise CharError(f"subcircuit {cell} is not defined")
    ports, elements = subckts[cell]
    missing = [clock for clock in clocks if clock not in ports]
    if missing:
        raise CharError(f"{cell} has no port " + ", ".join(missing))
    devices = [tokens for tokens in elements if tokens[0][0].upper() == "N"]
    first = [tokens for tokens in devices if tokens[2] in clocks]
    if len(first) < 2 * len(clocks):
        raise CharError(f"{cell} has {len(first)} devices on {len(clocks)} clock ports")
    outputs = {net for tokens in first for net in (tokens[1], tokens[3])} - {"vdd", "vss", *clocks}
    second = [tokens for tokens in devices if tokens[2] in outputs]
    nets = {net for tokens in first + second for net in tokens[1:4]}
    loads = [tokens for tokens in elements if tokens[0][0].upper() == "C" and tokens[1] in nets - set(clocks)]
    name = f"{cell}_clock_front"
    lines = [f".subckt {name} {' '.join(clocks)} vdd vss",
             *(" ".join(tokens) for tokens in first + second + loads), f".ends {name}"]
    return name, lines


def phase_deck(env, band, fine, cm, period_ps, stop_ps, tmax_ps, wave, temperature=None):
    """Ring, clock buffers, the 20 slicers, the divider and the retimer's local clock buffers of the lane."""
    codes = code_steps(band, fine)
    override = [f".temp {temperature:g}"] if temperature is not None else []
    front, front_lines = clock_front(parse_subckts([ROOT / "circuits" / "retimer.sp"]), "retimer",
                                     [f"clk{k}" for k in range(8)])
    clocks = " ".join(f"clk{k}" for k in range(8))
    lines = [f"phases of the ring with the lane's clock pins at band {band} fine {fine}", *includes(env), *override,
             "Vdd vdd 0 {vdd}",
             *bias_lines(("dco",)),
             "* ring enable with a real edge, dividers held in reset",
             f"Ven en_drv 0 PWL(0 0 {RING_EN_PS}p 0 {RING_EN_PS + ring.CODE_EDGE_PS}p {{vdd}})",
             f"Ren en_drv dco_en {ring.CODE_OHMS}",
             "Vrst rst_drv 0 {vdd}",
             f"Rrst rst_drv div_rst {ring.CODE_OHMS}",
             "* ring codes and slicer trims"]
    for name, levels in codes.items():
        lines.append(ring.code_source(name, levels).rstrip("\n"))
    lines += ["Vtrim trim_zero 0 0", "* tap pairs"]
    for k, (p, n) in enumerate(TAP_PAIRS):
        lines += data_lines(f"tap{k}", p, n, cm, period_ps / 4, stop_ps, 0x55 + 17 * k)
    lines += ["* lane clocks, slicers and divider", *lane_clock_circuit(PHASE_CELLS),
              "* retimer local clock buffers", *front_lines, f"Xretimer_clocks {clocks} vdd 0 {front}",
              "* retimer inputs on the slicer outputs",
              *[f"Cflop_{name} q_{name} 0 {FLOP_INPUT_F}" for name in SLICERS]]
    vectors = [f"v(clk{k})" for k in range(8)] + [f"v(q_{name})" for name in SLICERS]
    lines += ["*OPTIONS*", f".tran {tmax_ps / 2}p {stop_ps:.0f}p 0 {tmax_ps}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def clock_outlines(columns, vdd, start, period, name):
    """Rising and falling edge of every clock in the period from start, as linear ramps.

    Each clock gives {"rise": (mid-rail time from start, 0-100% ramp), "fall": (the same), "low": V,
    "high": V}, the ramps taken from the 20-80% times and the levels from the period's extremes."""
    times = column(columns, "time", name)
    if times[-1] < start + period or times[0] > start:
        raise CharError(f"{name} does not cover the period from {start * 1e12:.0f} ps")
    outlines = []
    for k in range(8):
        values = column(columns, f"v(clk{k})", name)
        inside = [(t, v) for t, v in zip(times, values) if start <= t <= start + period]
        ts, vs = [t for t, _ in inside], [v for _, v in inside]
        outline = {"low": min(vs), "high": max(vs)}
        for label, rising in (("rise", True), ("fall", False)):
            mids = crossings(ts, vs, vdd / 2, rising)
            if len(mids) != 1:
                raise CharError(f"clk{k} has {len(mids)} {label} edges in the period from {start * 1e12:.0f} ps")
            low = [t for t in crossings(ts, vs, 0.2 * vdd, rising) if abs(t - mids[0]) < period / 4]
            high = [t for t in crossings(ts, vs, 0.8 * vdd, rising) if abs(t - mids[0]) < period / 4]
            if len(low) != 1 or len(high) != 1:
                raise CharError(f"clk{k} {label} edge from {start * 1e12:.0f} ps is not whole in the period")
            outline[label] = (mids[0] - start, abs(high[0] - low[0]) / 0.6)
        outlines.append(outline)
    return outlines


def smooth_step(t, mid, ramp):
    """Expression of a tanh step through 0.5 at mid whose 20-80% time is that of a linear 0-100% ramp."""
    tau = 0.6 * ramp / (2 * math.atanh(0.6))
    return f"0.5*(1+tanh(({t}-({mid:.6e}))/{tau:.6e}))"


def clock_expression(outline, period, start):
    """Expression in time of a clock that repeats an outline every period from start, with smooth edges.

    Every PWL corner would be a time point, and a deck with the sampled edges as PWL sources ran four
    times slower, so the edges are tanh steps of the outline's ramps, summed over the neighbouring
    periods so that the clock is continuous where the phase wraps."""
    phase = f"(time-{start:.6e}-{period:.6e}*floor((time-{start:.6e})/{period:.6e}))"
    (rise, rise_ramp), (fall, fall_ramp) = outline["rise"], outline["fall"]
    terms = []
    for m in (-1, 0, 1):
        terms.append("+" + smooth_step(phase, rise + m * period, rise_ramp))
        terms.append("-" + smooth_step(phase, fall + m * period, fall_ramp))
    base = "1" if rise > fall else "0"
    return f"{outline['low']:.6g}+{outline['high'] - outline['low']:.6g}*({base}{''.join(terms)})"


def output_timing(times, outputs, vdd):
    """Mean delay of the outputs' rising and of their falling mid-rail crossings after the last edge of their
    clocks, and their mean 0-100% ramp, from (values, clock edges) pairs."""
    delays = {True: [], False: []}
    ramps = []
    for values, clock in outputs:
        for rising in (True, False):
            low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
            starts = crossings(times, values, low, rising)
            ends = crossings(times, values, high, rising)
            for t in crossings(times, values, vdd / 2, rising):
                before = [edge for edge in clock if edge < t]
                if before:
                    delays[rising].append(t - before[-1])
                begin = [x for x in starts if x < t]
                finish = [x for x in ends if x > t]
                if begin and finish:
                    ramps.append((finish[0] - begin[-1]) / 0.6)
    if not delays[True] or not delays[False] or not ramps:
        raise CharError("the slicer outputs do not both rise and fall after a clock edge")
    return (sum(delays[True]) / len(delays[True]), sum(delays[False]) / len(delays[False]),
            sum(ramps) / len(ramps))


def decision_expression(instants, bits, rise, fall, ramp):
    """Expression in time, in units of vdd, of a latch output that takes bit n a delay after instant n."""
    terms = [str(bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            step = smooth_step("time", instants[n] + (rise if bits[n] else fall), ramp)
            terms.append(("+" if bits[n] else "-") + step)
    return "".join(terms)


def latency_deck(env, clocks, outputs, t_release, stop, tmax_ps, wave, temperature=None):
    """Retimer, divider and 1:2 stages of the lane, driven by the lane's clock shapes and slicer decisions."""
    override = [f".temp {temperature:g}"] if temperature is not None else []
    lines = ["deserialiser latency from the lane's clocks", *includes(env), *override, "Vdd vdd 0 {vdd}",
             "* divider reset with a real edge",
             f"Vrst rst_drv 0 PWL(0 {{vdd}} {t_release * 1e12:.3f}p {{vdd}} "
             f"{t_release * 1e12 + ring.CODE_EDGE_PS:.3f}p 0)",
             f"Rrst rst_drv div_rst {ring.CODE_OHMS}",
             "* lane clocks as the phases deck gave them, through the clock driver's output resistance"]
    for k, expression in enumerate(clocks):
        lines += [f"Bclk{k} clk{k}_drv 0 V = {expression}", f"Rclk{k} clk{k}_drv clk{k} {CLOCK_SOURCE_OHMS}"]
    lines.append("* slicer decisions with the slicers' own delay and edges")
    for name, expression in outputs.items():
        lines += [f"Bq_{name} q_{name}_drv 0 V = {env.vdd:g}*({expression})",
                  f"Rq_{name} q_{name}_drv q_{name} {SLICER_OHMS}"]
    lines += ["* retimer, dividers and 1:2 stages", *lane_clock_circuit(LATENCY_CELLS),
              "* capture load on dout", *[f"Cdout{k} dout{k} 0 0.5f" for k in range(DOUT_WIDTH)]]
    vectors = ([f"v(clk{k})" for k in range(8)] + [f"v(q_{name})" for name in SLICERS]
               + [f"v(dout{k})" for k in range(DOUT_WIDTH)] + ["v(clk_1g)"])
    lines += ["*OPTIONS*", f".tran {tmax_ps / 2}p {stop * 1e12:.0f}p 0 {tmax_ps}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def split_clocks(runner, band, fine, freq, cm, held_clk0):
    """Clock phase errors from the phases deck and the deserialiser latency from the latency deck, in s."""
    env = runner.env
    period_ps = 1e12 / freq

    # phases over whole clk0 periods once the ring has settled
    if len(held_clk0) < 2:
        raise CharError("the held carry run has fewer than two clk0 rising edges")
    last = PHASE_FIRST_EDGE + PHASE_CYCLES
    stop = held_clk0[1] * 1e12 + (last - 0.5) * period_ps
    name = "clocks_phases"
    nodeset = warm_start(runner, name, lambda temp, stop_ps, wave: phase_deck(
        env, band, fine, cm, period_ps, stop_ps, LANE_CLOCK_TMAX_PS, wave, temperature=temp))
    text = phase_deck(env, band, fine, cm, period_ps, stop, LANE_CLOCK_TMAX_PS, f"{name}.txt")
    _, waves = runner.run(name, text, waves=[f"{name}.txt"], stop=stop * 1e-12, options=LANE_CLOCK_OPTIONS,
                          retries=LANE_CLOCK_RETRIES, nodeset=nodeset)
    columns = waves[f"{name}.txt"]
    edges = clock_edges(columns, env.vdd, name)
    if len(edges[0]) <= last:
        raise CharError(f"{name}: clk0 has {len(edges[0])} rising edges, not {last + 1}")
    start, end = edges[0][PHASE_FIRST_EDGE], edges[0][last]
    errors = phase_errors(edges, start, end)
    period = (end - start) / PHASE_CYCLES

    # clock edges of the last whole period, from midway between the clk7 and clk0 edges, and slicer delays
    outlines = clock_outlines(columns, env.vdd, edges[0][last - 1] - period / 16, period, name)
    times = column(columns, "time", name)
    rise, fall, ramp = output_timing(times, [(column(columns, f"v(q_{slicer})", name), edges[sampling_clock(slicer)])
                                             for slicer in SLICERS], env.vdd)

    # Latency deck. The clocks run from the start with clk0's first edge where the others are at their rails,
    # and div_rst falls before that edge, so the dividers start after the second edge as in the lane. The
    # second dout word is then the first with a word before it to change from.
    first = LATENCY_FIRST_EDGE * period
    cycles = math.ceil(LATENCY_CYCLES) + 1
    clocks = [clock_expression(outline, period, first - period / 16) for outline in outlines]
    rising = [first - period / 16 + outline["rise"][0] for outline in outlines]
    outputs = {}
    for index, slicer in enumerate(SLICERS):
        bits = prbs7(index + 1, cycles)
        instants = [rising[sampling_clock(slicer)] + n * period for n in range(cycles)]
        outputs[slicer] = decision_expression(instants, bits, rise, fall, ramp)
    t_release = LATENCY_RELEASE_PS * 1e-12
    if t_release + ring.CODE_EDGE_PS * 1e-12 > rising[0] - LATENCY_SETUP_PS * 1e-12:
        raise CharError("div_rst would fall too close to the first clk0 edge of the latency deck")
    stop = rising[0] + LATENCY_CYCLES * period
    name = "clocks_latency"
    nodeset = warm_start(runner, name, lambda temp, stop_ps, wave: latency_deck(
        env, clocks, outputs, t_release, stop_ps * 1e-12, LATENCY_TMAX_PS, wave, temperature=temp),
        temps=LATENCY_WARM_TEMPS_C)
    text = latency_deck(env, clocks, outputs, t_release, stop, LATENCY_TMAX_PS, f"{name}.txt")
    _, waves = runner.run(name, text, waves=[f"{name}.txt"], stop=stop, options=LANE_CLOCK_OPTIONS,
                          retries=LANE_CLOCK_RETRIES, nodeset=nodeset)
    columns = waves[f"{name}.txt"]
    deser = latency_figures(columns, env.vdd, clock_edges(columns, env.vdd, name), period, 0.0, name)
    say(f"phases deck: slicer outputs {rise * 1e12:.1f} ps rising and {fall * 1e12:.1f} ps falling after their "
        f"clocks, {ramp * 1e12:.1f} ps ramps; latency deck released at {t_release * 1e12:.0f} ps")
    return errors, deser


# Chain

def source_lines(level_units, ac=False):
    """Far-end source holding 0 V differential through the operating point, then a step of the given level.

    With ac the source holds its common mode and carries 1 V differential for a small-signal analysis."""
    unit = SOURCE_OUTER / 3
    high = level_units * unit / 2
    edge, ramp = CHAIN_EDGE_PS, SOURCE_RAMP_PS
    if ac:
        drive = [f"Vsrcp srcp 0 DC {SOURCE_CM} AC 0.5", f"Vsrcn srcn 0 DC {SOURCE_CM} AC 0.5 180"]
    else:
        drive = [f"Vsrcp srcp 0 PWL(0 {SOURCE_CM} {edge}p {SOURCE_CM} {edge + ramp}p {SOURCE_CM + high:.6g})",
                 f"Vsrcn srcn 0 PWL(0 {SOURCE_CM} {edge}p {SOURCE_CM} {edge + ramp}p {SOURCE_CM - high:.6g})"]
    return [*drive,
            "Rsrcp srcp txp 50", "Rsrcn srcn txn 50", "Ctxp txp 0 150f", "Ctxn txn 0 150f",
            "Xchannel txp txn rxp rxn channel_trace"]


def front_end_lines(gain, slicer_loads, peak=PEAK):
    lines = ["* pads, termination and coupling",
             "Xpad rxp rxn vdd 0 rx_pad",
             "Xterm rxp rxn vdd 0 rx_term",
             "Xcouple rxp rxn ctle_inp ctle_inn vcm vdd 0 ac_couple",
             *bias_lines(("ctle", "vga", "tap")),
             "* register codes",
             *static_bits("peak", peak, 3), *static_bits("gain", gain, 5), *static_bits("mon", MON, 5),
             "Vcal cal 0 0",
             "* gain chain and ladder",
             "Xctle ctle_inp ctle_inn ctle_outp ctle_outn vcm peak0 peak1 peak2 cal ib_ctle vdd 0 ctle",
             "Xvga ctle_outp ctle_outn vp vn gain0 gain1 gain2 gain3 gain4 ib_vga vdd 0 vga",
             "Xladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ib_tap vdd 0 tap_ladder"]
    for net in ("ctle_inp", "ctle_inn", "ctle_outp", "ctle_outn", "vcm", "vp", "vn", "hip", "hin", "midp", "midn",
                "lop", "lon", "monp", "monn", "ib_ctle", "ib_vga", "ib_tap", "ib_dco"):
        lines.append(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}")
    lines += slicer_loads
    return lines


def slicer_input_loads():
    """Input stages of the 20 slicers, merged by tap pair."""
    counts = {"lo": 4, "mid": 8, "hi": 4, "mon": 4}
    lines = [f".include {CHAR_DIR / 'slicer_inputs.sp'}", "* slicer inputs, merged by tap pair"]
    for kind, count in counts.items():
        p, n, _ = PAIRS[kind]
        lines.append(f"Xin_{kind} {p} {n} vdd 0 slicer_inputs count={count}")
    return lines


def real_slicers():
    lines = ["* the 20 slicers at trim 0, clocks low", "Vclk clk 0 0"]
    for name in SLICERS:
        kind = "edge" if name.startswith("e") else name.split("_")[1]
        p, n, _ = PAIRS[kind]
        lines.append(f"Xs_{name} {p} {n} clk {tied_trim()} q_{name} qb_{name} vdd 0 slicer")
        lines.append(f"Cq_{name} q_{name} 0 0.5f")
        lines.append(f"Cqb_{name} qb_{name} 0 0.5f")
    return lines


def chain_deck(env, gain, peak=PEAK, name=None):
    """Step response deck and level sweep deck of the chain at a gain code."""
    name = name or f"chain_g{gain:02d}"
    span = CHAIN_EDGE_PS + (CHAIN_SPAN_UI + 1) * UI_PS
    title = f"chain at gain {gain}" if peak == PEAK else f"chain at gain {gain} peak {peak}"
    circuit = [title, *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
               *source_lines(1), *front_end_lines(gain, slicer_input_loads(), peak),
               "* static drive for the level sweep, idle in the transient",
               "Isweep ctle_inn ctle_inp 0",
               "*OPTIONS*"]
    step = [*circuit,
            f".tran {CHAIN_DT_PS}p {span:.4f}p 0 {CHAIN_TMAX_PS}p",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "linearize v(midp) v(midn) v(ctle_inp) v(ctle_inn)",
            "let vd = v(midp) - v(midn)", "let vx = v(ctle_inp) - v(ctle_inn)",
            f"wrdata {name}_tran.txt vd vx",
            ".endc", ".end", ""]
    sweep = [*circuit,
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc Isweep {-SWEEP_UA}u {SWEEP_UA}u {SWEEP_STEP_UA}u",
             "let vd = v(midp) - v(midn)", "let vx = v(ctle_inp) - v(ctle_inn)",
             f"wrdata {name}_dc.txt vx vd",
             ".endc", ".end", ""]
    return "\n".join(step), "\n".join(sweep), span * 1e-12


def peaking_deck(env, gain):
    """Small-signal deck of the whole chain at a gain code, stepping the peaking code through every value."""
    lines = [f"chain peaking at gain {gain}", *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
             *source_lines(0, ac=True), *front_end_lines(gain, slicer_input_loads(), PEAK_CODES[0]),
             "*OPTIONS*", ".control", "set wr_singlescale", "set wr_vecnames"]
    count = int(round(PEAKING_TOP_HZ / PEAKING_STEP_HZ))
    for peak in PEAK_CODES:
        lines += [f"alter vpeak{k} dc = {env.vdd if (peak >> k) & 1 else 0}" for k in range(3)]
        # three points, because a one-line file reads as a failed run
        for label, sweep in (("low", f"ac lin 3 {PEAKING_LOW_HZ:g} {3 * PEAKING_LOW_HZ:g}"),
                             ("band", f"ac lin {count} {PEAKING_STEP_HZ:.9g} {count * PEAKING_STEP_HZ:.9g}")):
            lines += [sweep, "let hd = v(midp) - v(midn)", "let re = real(hd)", "let im = imag(hd)",
                      f"wrdata chain_peaking_p{peak}_{label}.txt re im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), count


def response(columns, name, first_hz, step_hz, count=None):
    """Complex response from a wrdata file of re and im columns, at first_hz and every step_hz after it."""
    re_part, im_part = column(columns, "re", name), column(columns, "im", name)
    if count is not None and len(re_part) != count:
        raise CharError(f"{name} holds {len(re_part)} frequencies, not {count}")
    for m, hz in enumerate(column(columns, "frequency", name)):
        if abs(hz - (first_hz + m * step_hz)) > 1e-6 * (first_hz + m * step_hz):
            raise CharError(f"{name} holds {hz:.6g} Hz where {first_hz + m * step_hz:.6g} Hz belongs")
    return [complex(a, b) for a, b in zip(re_part, im_part)]


def peaking_fir(ratio, points=PEAKING_POINTS, step_hz=PEAKING_STEP_HZ, roll_hz=PEAKING_ROLL_HZ,
                first=PEAKING_FIRST_TAP, taps=PEAKING_TAPS, beyond=1.0):
    """Impulse response on the pulse grid of a ratio given at every bin from 0 Hz up, as (taps, dropped).

    The ratio rolls off to beyond above its last bin. dropped is the sum of the magnitudes of the samples on
    the circle outside the kept taps, which bounds the pulse error of the truncation relative to the pulse's
    peak."""
    top = len(ratio) - 1
    if top < 1 or 2 * top >= points:
        raise CharError(f"a ratio of {len(ratio)} bins does not fit a {points}-point circle")
    if not all(math.isfinite(r.real) and math.isfinite(r.imag) for r in ratio):
        raise CharError("the peaking ratio is not finite")
    roll = roll_hz / step_hz
    excess = []
    for m, r in enumerate(ratio):
        weight = 1.0 if m <= roll else 0.5 * (1 + math.cos(math.pi * (m - roll) / (top - roll)))
        excess.append(weight * (r - beyond))
    turns = [cmath.exp(2j * math.pi * k / points) for k in range(points)]
    full = []
    for n in range(points):
        total = excess[0].real + 2 * sum((excess[m] * turns[(m * n) % points]).real for m in range(1, top + 1))
        full.append(total / points + (beyond if n == 0 else 0.0))
    kept = [full[n % points] for n in range(first, first + taps)]
    dropped = sum(abs(full[n % points]) for n in range(first + taps, first + points))
    return kept, dropped


def apply_fir(pulse, first, taps):
    """pulse[n] through a filter whose tap k sits at sample first + k, on the pulse's own samples."""
    out = []
    for n in range(len(pulse)):
        total = 0.0
        for k, h in enumerate(taps):
            source = n - first - k
            if 0 <= source < len(pulse):
                total += h * pulse[source]
        out.append(total)
    return out


def peaking(runner, gain=PEAKING_GAIN):
    """Filter from the chain pulse at PEAK to each peaking code, from the AC ratio of the whole chain."""
    nodeset = f"chain_g{gain:02d}_nodeset.sp"
    text, count = peaking_deck(runner.env, gain)
    files = [f"chain_peaking_p{peak}_{label}.txt" for peak in PEAK_CODES for label in ("low", "band")]
    _, waves = runner.run(f"chain_peaking_g{gain:02d}", text, waves=files, options="method=gear reltol=1e-3",
                          source_first=True, nodeset=nodeset if (runner.workdir / nodeset).is_file() else None)
    responses = {}
    for peak in PEAK_CODES:
        low = response(waves[f"chain_peaking_p{peak}_low.txt"], f"chain_peaking_p{peak}_low.txt",
                       PEAKING_LOW_HZ, PEAKING_LOW_HZ)
        band = response(waves[f"chain_peaking_p{peak}_band.txt"], f"chain_peaking_p{peak}_band.txt",
                        PEAKING_STEP_HZ, PEAKING_STEP_HZ, count)
        responses[peak] = low[:1] + band
    reference = responses[PEAK]
    if any(abs(h) == 0 for h in reference):
        raise CharError(f"chain_peaking: the response at peak {PEAK} is zero at some frequency")
    firs = {PEAK: (0, [1.0])}
    for peak in PEAK_CODES:
        if peak == PEAK:
            continue
        ratio = [h / r for h, r in zip(responses[peak], reference)]
        taps, dropped = peaking_fir(ratio)
        firs[peak] = (PEAKING_FIRST_TAP, taps)
        say(f"peak {peak}: ratio to peak {PEAK} {abs(ratio[0]):.4f} at {PEAKING_LOW_HZ / 1e6:g} MHz, "
            f"{abs(ratio[8]):.3f} at 8 GHz, taps sum {sum(taps):.4f}, dropped {dropped:.2e}")
    return firs


# Calibration mode

def cal_deck(env, gain):
    """Small-signal deck of the whole chain at a gain code, with the source sending, cal_mode low and then high."""
    lines = [f"calibration mode chain at gain {gain}", *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
             *source_lines(0, ac=True), *front_end_lines(gain, slicer_input_loads()),
             "*OPTIONS*", ".control", "set wr_singlescale", "set wr_vecnames"]
    count = int(round(PEAKING_TOP_HZ / PEAKING_STEP_HZ))
    for mode, level in (("normal", 0), ("cal", env.vdd)):
        lines.append(f"alter vcal dc = {level}")
        for label, sweep in (("low", f"ac lin 3 {PEAKING_LOW_HZ:g} {3 * PEAKING_LOW_HZ:g}"),
                             ("band", f"ac lin {count} {PEAKING_STEP_HZ:.9g} {count * PEAKING_STEP_HZ:.9g}")):
            lines += [sweep, "let hd = v(midp) - v(midn)", "let re = real(hd)", "let im = imag(hd)",
                      f"wrdata cal_{mode}_{label}.txt re im"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), count


def cal_ratio(normal, cal):
    """Calibration-mode response over the normal one, bin by bin."""
    if len(normal) != len(cal) or not normal:
        raise CharError(f"calibration ratio of {len(cal)} over {len(normal)} bins")
    if any(abs(h) == 0 for h in normal):
        raise CharError("the normal response is zero at some frequency")
    return [h / r for h, r in zip(cal, normal)]


def cal_transfer(runner, gain=PEAKING_GAIN):
    """Filter from the chain pulse to the calibration-mode pulse at the mid taps, as (first, taps, ratio).

    The isolation sits ahead of the CTLE, so the ratio holds at every peaking and gain code."""
    nodeset = f"chain_g{gain:02d}_nodeset.sp"
    text, count = cal_deck(runner.env, gain)
    files = [f"cal_{mode}_{label}.txt" for mode in ("normal", "cal") for label in ("low", "band")]
    _, waves = runner.run(f"cal_g{gain:02d}", text, waves=files, options="method=gear reltol=1e-3",
                          source_first=True, nodeset=nodeset if (runner.workdir / nodeset).is_file() else None)
    responses = {}
    for mode in ("normal", "cal"):
        low = response(waves[f"cal_{mode}_low.txt"], f"cal_{mode}_low.txt", PEAKING_LOW_HZ, PEAKING_LOW_HZ)
        band = response(waves[f"cal_{mode}_band.txt"], f"cal_{mode}_band.txt", PEAKING_STEP_HZ, PEAKING_STEP_HZ,
                        count)
        responses[mode] = low[:1] + band
    ratio = cal_ratio(responses["normal"], responses["cal"])
    taps, dropped = peaking_fir(ratio, beyond=0.0)
    say("calibration mode against normal at the mid taps: "
        + ", ".join(f"{20 * math.log10(max(abs(ratio[m]), 1e-30)):.1f} dB at {m} GHz" for m in (1, 4, 8))
        + f", dropped {dropped:.2e}")
    return PEAKING_FIRST_TAP, taps, ratio


def cal_sending_deck(env, gain, levels, stop_ps, wave):
    """Transient deck of the whole chain in calibration mode with the far end sending the levels."""
    front = [line.replace("Vcal cal 0 0", "Vcal cal 0 {vdd}") for line in front_end_lines(gain, slicer_input_loads())]
    if "Vcal cal 0 {vdd}" not in front:
        raise CharError("the front end has no cal_mode source to raise")
    lines = [f"calibration mode chain sending at gain {gain}", *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
             *pattern_source_lines(levels), *front,
             "*OPTIONS*", f".tran {CAL_TMAX_PS / 2:g}p {stop_ps:.1f}p 0 {CAL_TMAX_PS:g}p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "linearize v(midp) v(midn)", "let vd = v(midp) - v(midn)", f"wrdata {wave} vd",
             ".endc", ".end", ""]
    return "\n".join(lines)


def departure_mv(columns, name):
    """Largest departure in mV of vd from its first sample, the operating point with the source idle."""
    values = column(columns, "vd", name)
    if len(values) < 2:
        raise CharError(f"{name} holds no waveform after the operating point")
    return 1e3 * max(abs(v - values[0]) for v in values)


def cal_sending(runner, gain=CAL_SEND_GAIN):
    """Residual in mV at the mid taps in calibration mode while the far end sends PRBS7."""
    levels = gray_levels(prbs7(CAL_SEND_SEED, 2 * CAL_SEND_SYMBOLS))
    stop = CHAIN_EDGE_PS + (CAL_SEND_SYMBOLS + CHAIN_SPAN_UI) * UI_PS
    name = f"cal_send_g{gain:02d}"
    _, waves = runner.run(name, cal_sending_deck(runner.env, gain, levels, stop, f"{name}.txt"),
                          waves=[f"{name}.txt"], stop=stop * 1e-12, options="method=gear reltol=1e-3",
                          source_first=True)
    return departure_mv(waves[f"{name}.txt"], name)


def worst_case_peak_mv(pulse):
    """Largest |v| in mV that PAM4 levels of at most 3 can make through a pulse on the chain grid."""
    step = int(round(UI_PS / CHAIN_DT_PS))
    if len(pulse) < step or not all(math.isfinite(v) for v in pulse):
        raise CharError(f"a pulse of {len(pulse)} samples has no worst-case peak")
    return 3.0 * max(sum(abs(v) for v in pulse[phase::step]) for phase in range(step))


def cal_residual(pulses, first, taps):
    """Worst-case residual in mV at the mid taps in calibration mode, at the gain code of the largest pulse,
    as (residual, gain)."""
    if not pulses:
        raise CharError("no chain pulse for the calibration residual")
    gain = max(sorted(pulses), key=lambda g: sum(abs(v) for v in pulses[g]))
    return worst_case_peak_mv(apply_fir(pulses[gain], first, taps)), gain


def chain_pulse(tran, name, count):
    """Pulse in mV on the chain grid from a chain deck's step response, time 0 at the source edge."""
    shifted = [t - CHAIN_EDGE_PS * 1e-12 for t in column(tran, "time", name)]
    pulse = pulse_from_step(shifted, column(tran, "vd", name), UI_PS * 1e-12, 0.0, CHAIN_DT_PS * 1e-12, count)
    return [1e3 * v for v in pulse]


def chain(runner):
    """Pulse response, outer-level compression and even order at each gain code."""
    env = runner.env
    if not CHANNEL.is_file():
        raise CharError(f"{CHANNEL} is missing; run make channel first")
    count = int(round(CHAIN_SPAN_UI * UI_PS / CHAIN_DT_PS))
    pulses, compressions, evens = {}, {}, {}
    nodeset = None
    for gain in GAIN_CODES:
        name = f"chain_g{gain:02d}"
        text, sweep_text, stop = chain_deck(env, gain)
        _, waves = runner.run(name, text, waves=[f"{name}_tran.txt"], stop=stop, options="method=gear reltol=1e-3",
                              source_first=True, nodeset=nodeset)

        # Start the level sweep and the next gain code from this operating point. Newton then takes
        # about five iterations, where gmin stepping from zero takes about 600 at the cold corners.
        nodeset = write_nodeset(runner.workdir, name)
        _, sweeps = runner.run(f"{name}_sweep", sweep_text, waves=[f"{name}_dc.txt"], options="method=gear reltol=1e-3",
                               nodeset=nodeset)
        tran = waves[f"{name}_tran.txt"]
        drive = column(tran, "vx", name)
        shifted = [t - CHAIN_EDGE_PS * 1e-12 for t in column(tran, "time", name)]
        pulses[gain] = chain_pulse(tran, name, count)

        # the CTLE input of a held +1 level, taken over the last UI before the sweep
        tail = [x for t, x in zip(shifted, drive) if t >= (CHAIN_SPAN_UI - 1) * UI_PS * 1e-12]
        inner_in = sum(tail) / len(tail) - drive[0]
        sweep = sweeps[f"{name}_dc.txt"]
        xs = column(sweep, "vx", name)
        ys = column(sweep, "vd", name)
        try:
            compressions[gain], outer = sweep_compression(xs, ys, inner_in)
            evens[gain] = sweep_even_order(xs, ys, inner_in)
        except CharError as error:
            raise CharError(f"{name}: {error}")
        peak = max(pulses[gain])
        if peak <= 0:
            raise CharError(f"{name}: the pulse has no positive peak")
        say(f"gain {gain}: pulse peak {peak:.2f} mV, outer level {outer / 2 * 1e3:.1f} mV, "
            f"compression {compressions[gain] * 100:.2f}%, even order {evens[gain] * 100:+.2f}%")
    return pulses, compressions, evens


def sample_at(pulse, t_ps):
    """Pulse on the chain grid at a time, linear between samples."""
    x = t_ps / CHAIN_DT_PS
    index = int(math.floor(x))
    if index < 0 or index + 1 >= len(pulse):
        raise CharError(f"{t_ps:.2f} ps is outside the pulse")
    return pulse[index] + (x - index) * (pulse[index + 1] - pulse[index])


def pulse_difference(cascade, direct, late_ps=4.0):
    """Largest difference of two pulses and the differences of cursor and h1 at the direct pulse's peak and
    late_ps after it, all in mV, with the direct pulse's own cursor and h1 at its peak."""
    if len(cascade) != len(direct):
        raise CharError(f"pulses of {len(cascade)} and {len(direct)} samples")
    peak_ps = max(range(len(direct)), key=lambda n: direct[n]) * CHAIN_DT_PS
    figures = {"max_diff_mv": max(abs(a - b) for a, b in zip(cascade, direct)),
               "cursor_mv": sample_at(direct, peak_ps), "h1_mv": sample_at(direct, peak_ps + UI_PS)}
    for label, t in (("", peak_ps), ("_late", peak_ps + late_ps)):
        figures[f"cursor_diff{label}_mv"] = sample_at(cascade, t) - sample_at(direct, t)
        figures[f"h1_diff{label}_mv"] = sample_at(cascade, t + UI_PS) - sample_at(direct, t + UI_PS)
    return figures


def peaking_check(runner, gain=7, peaks=(0, 3, 7)):
    """Pulses of the cascade against transient chain decks at other peaking codes, as printed figures."""
    env = runner.env
    if not CHANNEL.is_file():
        raise CharError(f"{CHANNEL} is missing; run make channel first")
    count = int(round(CHAIN_SPAN_UI * UI_PS / CHAIN_DT_PS))
    direct = {}
    nodeset = None
    for peak in (PEAK, *peaks):
        name = f"chain_check_g{gain:02d}_p{peak}"
        text, _, stop = chain_deck(env, gain, peak, name)
        _, waves = runner.run(name, text, waves=[f"{name}_tran.txt"], stop=stop, options="method=gear reltol=1e-3",
                              source_first=True, nodeset=nodeset)
        nodeset = write_nodeset(runner.workdir, name)
        direct[peak] = chain_pulse(waves[f"{name}_tran.txt"], name, count)
        say(f"peak {peak}: transient pulse peak {max(direct[peak]):.2f} mV")
    firs = peaking(runner)
    figures = {}
    for peak in peaks:
        first, taps = firs[peak]
        cascade = apply_fir(direct[PEAK], first, taps)
        for key, value in pulse_difference(cascade, direct[peak]).items():
            figures[f"p{peak}_{key}"] = value
    return figures


def ladder_point(runner):
    """Tap spacing and every tap pair's threshold, from the operating point in the lane's wiring."""
    env = runner.env
    lines = ["ladder operating point", *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
             *source_lines(0), *front_end_lines(8, real_slicers()), "*OPTIONS*", ".control", "op",
             "let dp = (v(vp) - v(midp))/2", "let dn = (v(vn) - v(midn))/2", "let delta = (dp + dn)/2",
             'echo "delta = $&delta"']
    for kind, (p, n, _) in PAIRS.items():
        lines += [f"let th_{kind} = (v(midp) - v(midn)) - (v({p}) - v({n}))",
                  f"let cm_{kind} = (v({p}) + v({n}))/2",
                  f'echo "th_{kind} = $&th_{kind}"', f'echo "cm_{kind} = $&cm_{kind}"']
    lines += [".endc", ".end", ""]
    keys = ["delta"] + [f"{prefix}_{kind}" for kind in PAIRS for prefix in ("th", "cm")]
    values, _ = runner.run("ladder_op", "\n".join(lines), figures=keys)
    return values


# Slicer

def slicer_clock(period_ps, ramp_ps, first_ps):
    high = period_ps / 2 - ramp_ps
    return [f"Vclk clk_drv 0 PULSE(0 {{vdd}} {first_ps - ramp_ps / 2:.3f}p {ramp_ps:.3f}p {ramp_ps:.3f}p "
            f"{high:.3f}p {period_ps:.3f}p)",
            "Rclk clk_drv clk 100"]


def trim_lines(code):
    if not TRIM_BOTTOM <= code <= TRIM_TOP:
        raise CharError(f"trim code {code} is outside the signed {TRIM_BITS}-bit range")
    bits = code & ((1 << TRIM_BITS) - 1)
    return [f"Vt{k} t{k} 0 {level((bits >> k) & 1)}" for k in range(TRIM_BITS)]


def trim_pins():
    return " ".join(f"t{k}" for k in range(TRIM_BITS))


def tied_trim():
    return " ".join(["0"] * TRIM_BITS)


def slicer_bench(cm, code, ramp_ps, period_ps, extra=()):
    return ["Vdd vdd 0 {vdd}", *slicer_clock(period_ps, ramp_ps, CLOCK_ROOM_PS),
            *trim_lines(code),
            f".param vcm={cm:.6f} vin=0",
            *extra,
            "Rtapp tapp inp 1k", "Rtapn tapn inn 1k",
            f"Xs inp inn clk {trim_pins()} q qb vdd 0 slicer",
            "Cq q 0 {1f*cscale}", "Cqb qb 0 {1f*cscale}",
            "Cw_inp inp 0 {0.15f*wire_scale}", "Cw_inn inn 0 {0.15f*wire_scale}"]


def thresholds(runner, cases, ramp_ps, period_ps):
    """Bisect the DC input at which the slicer flips, for each (label, common mode, trim code)."""
    env = runner.env
    stop = CLOCK_ROOM_PS + 0.4 * period_ps
    results = {}
    for label, cm, code in cases:
        span, steps = (BISECT_MV, BISECT_STEPS) if abs(code) <= TRIM_CODE else (RANGE_BISECT_MV, RANGE_BISECT_STEPS)
        extra = ["Vinp tapp 0 {vcm+vin/2}", "Vinn tapn 0 {vcm-vin/2}"]
        lines = [f"slicer threshold {label}", *includes(env), *slicer_bench(cm, code, ramp_ps, period_ps, extra),
                 "*OPTIONS*", ".control",
                 f"let lo = {-span / 1000}", f"let hi = {span / 1000}",
                 "let bad = 0", "let n = 0",
                 f"while n < {steps}",
                 "  let mid = (lo + hi)/2", "  alterparam vin = $&mid", "  reset",
                 f"  tran 0.5p {stop:.1f}p",
                 "  let last = length(time) - 1",
                 "  let decision = v(xs.op)[last] - v(xs.om)[last]",
                 f"  if abs(decision) < {0.5 * env.vdd}", "    let bad = 1", "  end",
                 "  if decision > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
                 "  destroy", "  let n = n + 1", "end",
                 "let th = (lo + hi)/2*1000",
                 f"if (hi > {0.999 * span / 1000}) or (lo < {-0.999 * span / 1000}) or (bad > 0)",
                 '  echo "threshold outside the range or no decision"', "else", '  echo "threshold = $&th"', "end",
                 ".endc", ".end", ""]
        values, _ = runner.run(f"slicer_th_{label}", "\n".join(lines), figures=["threshold"])
        results[label] = values["threshold"]
    return results


def trim_figures(th):
    """Trim LSB between codes -TRIM_CODE and +TRIM_CODE, and the shifts at the end codes about code 0.

    The sign is kept as measured, so a trim that lowers the threshold reaches the model. The ends must
    still lie on the sides that the LSB gives, beyond the codes that measured it."""
    names = ("data_0", "data_p", "data_m", "data_top", "data_bottom")
    if any(name not in th for name in names):
        raise CharError("the trim needs the thresholds " + ", ".join(name for name in names if name not in th))
    if any(not math.isfinite(th[name]) for name in names):
        raise CharError("a trim threshold is not a number")
    lsb = (th["data_p"] - th["data_m"]) / (2 * TRIM_CODE)
    top = th["data_top"] - th["data_0"]
    bottom = th["data_bottom"] - th["data_0"]
    if lsb == 0:
        raise CharError("the trim does not move the threshold")
    if not (top / lsb > TRIM_CODE and bottom / lsb < -TRIM_CODE):
        raise CharError(f"the trim ends ({bottom:+.2f}, {top:+.2f} mV) do not follow its LSB ({lsb:+.3f} mV)")
    return {"trim_lsb_mv": lsb, "trim_top_mv": top, "trim_bottom_mv": bottom}


def aperture_pwl(offset_v, pulse_v, period_ps):
    """Differential input for the aperture runs as (ps, V) corners.

    Even cycles hold a large positive input so that every measured cycle follows the same decision.
    Odd cycles hold the slicer's threshold and carry one narrow pulse at the next offset."""
    points = [(0.0, offset_v + APERTURE_CONDITION_MV / 1000)]
    for k, offset in enumerate(APERTURE_OFFSETS_PS):
        measured = CLOCK_ROOM_PS + (2 * k + 1) * period_ps
        conditioned = measured + period_ps
        change = measured - period_ps / 4
        points += [(change, offset_v + APERTURE_CONDITION_MV / 1000), (change + APERTURE_RAMP_PS, offset_v)]
        centre = measured + offset
        points += [(centre - APERTURE_RAMP_PS, offset_v), (centre, offset_v + pulse_v),
                   (centre + APERTURE_RAMP_PS, offset_v)]
        change = conditioned - period_ps / 4
        points += [(change, offset_v), (change + APERTURE_RAMP_PS, offset_v + APERTURE_CONDITION_MV / 1000)]
    return points


def aperture(runner, cm, offset_v, ramp_ps, period_ps):
    """Sensitivity to a narrow pulse at each offset from the clock's mid-rail crossing."""
    env = runner.env
    count = len(APERTURE_OFFSETS_PS)
    stop = CLOCK_ROOM_PS + 2 * count * period_ps
    runs = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        points = aperture_pwl(offset_v, sign * APERTURE_PULSE_MV / 1000, period_ps)
        extra = [f"Vcm cmsrc 0 {{vcm}}",
                 f"Vinp tapp cmsrc PWL({' '.join(f'{t:.3f}p {v / 2:.6g}' for t, v in points)})",
                 f"Vinn tapn cmsrc PWL({' '.join(f'{t:.3f}p {-v / 2:.6g}' for t, v in points)})"]
        name = f"slicer_aperture_{label}"
        lines = [f"slicer aperture {label}", *includes(env),
                 *slicer_bench(cm, 0, ramp_ps, period_ps, extra), "*OPTIONS*",
                 f".tran 0.5p {stop:.1f}p 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
                 "let d = v(xs.op) - v(xs.om)",
                 f"wrdata {name}.txt d v(clk)", ".endc", ".end", ""]
        _, waves = runner.run(name, "\n".join(lines), waves=[f"{name}.txt"], stop=stop * 1e-12)
        runs[label] = waves[f"{name}.txt"]

    # the clock's own mid-rail crossings set the reference instants
    plus, minus = runs["plus"], runs["minus"]
    times = column(plus, "time")
    edges = crossings(times, column(plus, "v(clk)"), env.vdd / 2)
    if len(edges) < 2 * count:
        raise CharError(f"slicer aperture: {len(edges)} clock edges for {count} pulses")
    best = None
    for read in APERTURE_READ_PS:
        weights = []
        largest = 0.0
        for k in range(count):
            t = edges[2 * k + 1] + read * 1e-12
            a = interpolate(times, column(plus, "d"), t)
            b = interpolate(column(minus, "time"), column(minus, "d"), t)
            largest = max(largest, abs(a), abs(b))
            weights.append((a - b) / 2)
        if largest < LINEAR_LIMIT_V:
            best = (read, weights)
    if best is None:
        raise CharError("slicer aperture: the latch leaves its linear range before the first read instant")
    read, weights = best
    peak = weight_peak(APERTURE_OFFSETS_PS, weights)
    # offsets were placed against the nominal crossing; correct by the measured one
    shift_ps = (edges[0] - CLOCK_ROOM_PS * 1e-12) * 1e12
    return peak - shift_ps, [t - shift_ps for t in APERTURE_OFFSETS_PS], weights, read


def slicer_noise(runner, cm, offset_v, gain):
    """Input-referred noise at the start of evaluation, weighted by the sampling function.

    The clock is held at the DC level that lets the outputs fall to 0.9 vdd with the input at the
    threshold, so the input pair is saturated and the latch has not yet taken over."""
    env = runner.env
    start = START_OF_EVALUATION * env.vdd
    lines = ["slicer noise", *includes(env), "Vdd vdd 0 {vdd}", "Vclk clk 0 0",
             *trim_lines(0),
             f"Vin tapp tapn DC {offset_v:.6g} AC 1",
             f"Vcm tapn 0 {cm:.6f}",
             "Rtapp tapp inp 1k", "Rtapn tapn inn 1k",
             f"Xs inp inn clk {trim_pins()} q qb vdd 0 slicer",
             "Cq q 0 {1f*cscale}", "Cqb qb 0 {1f*cscale}",
             "Cw_inp inp 0 {0.15f*wire_scale}", "Cw_inn inn 0 {0.15f*wire_scale}",
             "*OPTIONS*", ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc Vclk 0 {env.vdd} 0.005",
             "let clk_start = -1",
             f"meas dc clk_start when v(xs.op)={start:.4f} fall=1",
             'echo "clk_start = $&clk_start"',
             "alter Vclk dc = $&clk_start", "op",
             "let split = v(xs.op) - v(xs.om)", "let outputs = v(xs.op)",
             'echo "split = $&split"', 'echo "outputs = $&outputs"',
             f"noise v(xs.op, xs.om) Vin dec 10 {NOISE_FMIN:g} {NOISE_FMAX:g}",
             "setplot noise1", "wrdata slicer_noise.txt inoise_spectrum", ".endc", ".end", ""]
    values, waves = runner.run("slicer_noise", "\n".join(lines), figures=["clk_start", "split", "outputs"],
                               waves=["slicer_noise.txt"], options="sparse")
    if not 0 < values["clk_start"] < env.vdd:
        raise CharError(f"slicer noise: the outputs never fall to {start:.3f} V")
    if abs(values["split"]) > 0.01 or abs(values["outputs"] - start) > 0.05 * env.vdd:
        raise CharError(f"slicer noise: not at the start of evaluation (op - om {values['split']:.4f} V, "
                        f"op {values['outputs']:.3f} V)")
    spectrum = waves["slicer_noise.txt"]
    freqs = column(spectrum, "frequency", "slicer_noise.txt")
    density = column(spectrum, "inoise_spectrum", "slicer_noise.txt")
    say(f"slicer noise density {density[0] * 1e9:.1f} nV/rtHz at {freqs[0]:g} Hz, clock held at "
        f"{values['clk_start']:.3f} V")
    return integrate_noise(freqs, density, gain)


# Slicer kickback

def gray_levels(bits):
    """PAM4 levels of bit pairs, first bit as MSB, Gray mapped as the far-end source maps them."""
    table = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    return [table[(bits[2 * k], bits[2 * k + 1])] for k in range(len(bits) // 2)]


def pattern_source_lines(levels):
    """Far-end source sending the levels one UI each from CHAIN_EDGE_PS, then back to 0 V differential."""
    unit = SOURCE_OUTER / 3
    corners = {1: [(0.0, 0)], -1: [(0.0, 0)]}
    previous = 0
    for k, level in enumerate([*levels, 0]):
        t = CHAIN_EDGE_PS + k * UI_PS
        for sign, points in corners.items():
            points += [(t, sign * previous), (t + SOURCE_RAMP_PS, sign * level)]
        previous = level
    drive = []
    for name, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{t:.3f}p {SOURCE_CM + units * unit / 2:.6f}" for t, units in corners[sign])
        drive.append(f"Vsrc{name} src{name} 0 PWL({text})")
    return [*drive, "Rsrcp srcp txp 50", "Rsrcn srcn txn 50", "Ctxp txp 0 150f", "Ctxn txn 0 150f",
            "Xchannel txp txn rxp rxn channel_trace"]


def clocked_slicers(first_ps, ramp_ps):
    """The 20 slicers at trim 0 on the lane's eight clock phases, from bench clocks shaped like clk0."""
    period = 4 * UI_PS
    high = period / 2 - ramp_ps
    lines = ["* bench clocks, phase k an eighth of a period after phase k - 1"]
    for k in range(8):
        start = first_ps + k * period / 8 - ramp_ps / 2
        lines += [f"Vclk{k} clk{k}_drv 0 PULSE(0 {{vdd}} {start:.3f}p {ramp_ps:.3f}p {ramp_ps:.3f}p {high:.3f}p "
                  f"{period:.3f}p)", f"Rclk{k} clk{k}_drv clk{k} 100"]
    lines.append("* the 20 slicers at trim 0, data phase p on clk(2p) and edge p on clk(2p + 1)")
    for name in SLICERS:
        kind = "edge" if name.startswith("e") else name.split("_")[1]
        p, n, _ = PAIRS[kind]
        clock = 2 * int(name[1]) + (1 if kind == "edge" else 0)
        lines += [f"Xs_{name} {p} {n} clk{clock} {tied_trim()} q_{name} qb_{name} vdd 0 slicer",
                  f"Cq_{name} q_{name} 0 0.5f", f"Cqb_{name} qb_{name} 0 0.5f"]
    return lines


def kick_deck(env, gain, levels, loads, stop_ps, wave):
    vectors = [f"v({net})" for pair in TAP_PAIRS[:3] for net in pair]
    if any(line.startswith("Vclk") for line in loads):
        vectors += [f"v(clk{k})" for k in range(0, 8, 2)]
    lines = [f"chain with slicer loads at gain {gain}", *includes(env), f".include {CHANNEL}", "Vdd vdd 0 {vdd}",
             *pattern_source_lines(levels), *front_end_lines(gain, loads),
             "*OPTIONS*", f".tran {KICK_TMAX_PS / 2:g}p {stop_ps:.1f}p 0 {KICK_TMAX_PS:g}p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "linearize " + " ".join(vectors), f"wrdata {wave} " + " ".join(vectors),
             ".endc", ".end", ""]
    return "\n".join(lines)


def sample_gain(pair_mv, reference_mv, min_samples=KICK_MIN_SAMPLES):
    """Least-squares slope of a tap pair's samples against reference samples at the same instants.

    The offset is fitted as well and dropped, because it moves the threshold and not the eye."""
    if len(pair_mv) != len(reference_mv):
        raise CharError(f"{len(pair_mv)} pair samples against {len(reference_mv)} reference samples")
    if len(pair_mv) < min_samples:
        raise CharError(f"{len(pair_mv)} samples, fewer than {min_samples}")
    if not all(math.isfinite(v) for v in (*pair_mv, *reference_mv)):
        raise CharError("a sample is not finite")
    count = len(pair_mv)
    mean_x = sum(reference_mv) / count
    mean_y = sum(pair_mv) / count
    spread = sum((x - mean_x) ** 2 for x in reference_mv)
    if spread <= 0:
        raise CharError("the reference samples do not vary")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(reference_mv, pair_mv)) / spread


def pair_fit(pair_mv, now_mv, earlier_mv, min_samples=KICK_MIN_SAMPLES):
    """Return (a, d) of the least-squares fit pair = a*(now + d*earlier) + offset.

    now and earlier are the mid pair's samples at the same instants and one UI before them, so d is the
    share of the waveform one UI earlier that the pair adds to the mid pair's."""
    rows = list(zip(now_mv, earlier_mv, pair_mv))
    if not len(pair_mv) == len(now_mv) == len(earlier_mv):
        raise CharError(f"{len(pair_mv)}, {len(now_mv)} and {len(earlier_mv)} samples do not match")
    if len(rows) < min_samples:
        raise CharError(f"{len(rows)} samples, fewer than {min_samples}")
    if not all(math.isfinite(v) for row in rows for v in row):
        raise CharError("a sample is not finite")

    # normal equations of y = b0*now + b1*earlier + b2, solved by elimination with pivoting
    columns = [[row[0] for row in rows], [row[1] for row in rows], [1.0] * len(rows)]
    ys = [row[2] for row in rows]
    matrix = [[sum(u * v for u, v in zip(ci, cj)) for cj in columns] + [sum(u * y for u, y in zip(ci, ys))]
              for ci in columns]
    for k in range(3):
        pivot = max(range(k, 3), key=lambda i: abs(matrix[i][k]))
        if abs(matrix[pivot][k]) < 1e-12 * max(1.0, abs(matrix[0][0])):
            raise CharError("the mid pair's samples do not separate the two terms")
        matrix[k], matrix[pivot] = matrix[pivot], matrix[k]
        for i in range(3):
            if i != k:
                factor = matrix[i][k] / matrix[k][k]
                matrix[i] = [a - factor * b for a, b in zip(matrix[i], matrix[k])]
    b0, b1 = matrix[0][3] / matrix[0][0], matrix[1][3] / matrix[1][1]
    if b0 == 0:
        raise CharError("the pair does not follow the mid pair")
    return b0, b1 / b0


def pair_samples(wave, name, p, n, instants):
    times = column(wave, "time", name)
    pos, neg = column(wave, f"v({p})", name), column(wave, f"v({n})", name)
    return [1e3 * (interpolate(times, pos, t) - interpolate(times, neg, t)) for t in instants]


def slicer_kick(runner, peak_ps, aperture_ps, ramp_ps):
    """Gain and post-cursor share of the lo, mid and hi tap pairs at the data slicers' instants.

    The gain is the pair with the 20 slicers switching against the same pair under the held slicer input
    loads, times the held pair against the held mid pair, on which the chain pulse is taken. The share is
    that of the held mid pair one UI earlier in the held pair."""
    env = runner.env
    levels = gray_levels(prbs7(KICK_SEED, 2 * KICK_SYMBOLS))

    # data phase 0 decides symbol 0 at the pulse's largest sample
    first = CHAIN_EDGE_PS + peak_ps - aperture_ps
    stop = first + KICK_SYMBOLS * UI_PS
    waves = {}
    for name, loads in (("slicer_kick", clocked_slicers(first, ramp_ps)), ("slicer_kick_held", slicer_input_loads())):
        _, read = runner.run(name, kick_deck(env, KICK_GAIN, levels, loads, stop, f"{name}.txt"),
                             waves=[f"{name}.txt"], stop=stop * 1e-12, options=LANE_CLOCK_OPTIONS)
        waves[name] = read[f"{name}.txt"]

    # instants of the switching deck's data clocks, one a symbol
    clocked = waves["slicer_kick"]
    times = column(clocked, "time", "slicer_kick.txt")
    edges = sorted(t for k in range(0, 8, 2)
                   for t in crossings(times, column(clocked, f"v(clk{k})", "slicer_kick.txt"), env.vdd / 2))
    instants = [t + aperture_ps * 1e-12 for t in edges if t + aperture_ps * 1e-12 < (stop - UI_PS / 2) * 1e-12]
    if len(instants) != KICK_SYMBOLS:
        raise CharError(f"slicer_kick: {len(instants)} data clock edges for {KICK_SYMBOLS} symbols")

    held_wave = waves["slicer_kick_held"]
    now = pair_samples(held_wave, "slicer_kick_held.txt", "midp", "midn", instants)
    earlier = pair_samples(held_wave, "slicer_kick_held.txt", "midp", "midn", [t - UI_PS * 1e-12 for t in instants])
    gains, shares = [], []
    for p, n in TAP_PAIRS[2::-1]:
        switching = pair_samples(clocked, "slicer_kick.txt", p, n, instants)
        held = pair_samples(held_wave, "slicer_kick_held.txt", p, n, instants)
        static, share = pair_fit(held, now, earlier)
        gains.append(sample_gain(switching, held) * static)
        shares.append(share)
    return gains, shares


# Parameter file

def write_parameters(path, env, figures):
    lines = [f"# Model parameters at {env.corner}, from block simulations of this run (schematic)"]
    put = lines.append
    put(f"corner {env.corner}")
    for key in ("vdd_v", "temp_c", "rscale", "cscale", "wire_scale"):
        put(f"{key} {figures[key]:g}")
    put("# ring frequencies in Hz, lane clock loads, one deck a code from its own operating point")
    put("ring_fine_codes " + " ".join(str(code) for code in FINE_CODES))
    put("# summing-node base current in fine LSB, a fin ratio of the ring's mirrors")
    put(f"ring_base_lsb {RING_BASE_LSB}")
    for band in range(BANDS):
        put(f"ring_band {band} " + " ".join(f"{f:.6e}" for f in figures["ring"][band]))
    put("# proportional steps from the summing node against a 16 LSB fine step, at the 4 GHz band")
    put(f"ring_prop_big_ppm {figures['prop_big']:.2f}")
    put(f"ring_prop_small_ppm {figures['prop_small']:.2f}")
    put("# stepped minus held clk0 edges, positive is late")
    put(f"ring_carry_phase_step_ps {figures['carry']:.4f}")
    put("# clocks_phases deck: ring, buffers, slicers, divider and retimer clock buffers of the lane, switching")
    put("# clk k edge minus (clk0 edge + k/8 period), over whole clk_word periods")
    put("clock_phase_error_ps " + " ".join(f"{e:.4f}" for e in figures["phase_errors"]))
    put("# clocks_latency deck: last sampling instant of a dout word to the mean of its rising and falling bits")
    put(f"deser_latency_ps {figures['deser_latency']:.1f}")
    put(f"delta_mv {figures['delta_mv']:.4f}")
    put(f"chain_peak {PEAK}")
    put(f"chain_dt_ps {CHAIN_DT_PS:.7g}")
    for gain in GAIN_CODES:
        put(f"chain_pulse {gain} 0 " + " ".join(f"{v:.4f}" for v in figures["pulses"][gain]))
    put("# quasi-static, from a level sweep at the CTLE input")
    for gain in GAIN_CODES:
        put(f"chain_compression {gain} {figures['compression'][gain]:.5f}")
    put("# even part at three levels over the uncompressed outer level, from the same sweep")
    for gain in GAIN_CODES:
        put(f"chain_even_order {gain} {figures['even_order'][gain]:.5f}")
    put(f"# peaking code P against chain_peak as taps on the chain_dt_ps grid from sample K0, from the AC ratio "
        f"at gain {PEAKING_GAIN}")
    for peak in PEAK_CODES:
        first, taps = figures["peaking"][peak]
        put(f"chain_peaking_fir {peak} {first} " + " ".join(f"{h:.6g}" for h in taps))
    put(f"# calibration mode against chain_peak, same grid, from the AC ratio at gain {PEAKING_GAIN} with the source "
        f"sending")
    first, taps = figures["cal_fir"]
    put(f"chain_cal_fir {first} " + " ".join(f"{h:.6g}" for h in taps))
    put(f"slicer_aperture_offset_ps {figures['aperture_ps']:.3f}")
    put(f"# trim LSB between codes {-TRIM_CODE} and {TRIM_CODE}, and the shifts at codes {TRIM_BOTTOM} and {TRIM_TOP}")
    put(f"slicer_trim_lsb_mv {figures['trim_lsb_mv']:.4f}")
    put(f"slicer_trim_bottom_mv {figures['trim_bottom_mv']:.3f}")
    put(f"slicer_trim_top_mv {figures['trim_top_mv']:.3f}")
    put("# one measurement per pair kind, the same circuit on the same tap pair gives the same offset")
    put("slicer_offset_mv " + " ".join(f"{o:.4f}" for o in figures["offsets"]))
    put(f"slicer_noise_mv_rms {figures['noise_mv']:.4f}")
    put(f"# lo, mid and hi pairs at the data slicers' instants against the held mid pair, 20 slicers switching, "
        f"gain {KICK_GAIN}")
    put("slicer_sample_gain " + " ".join(f"{g:.4f}" for g in figures["sample_gains"]))
    put("slicer_pair_post_cursor " + " ".join(f"{d:.5f}" for d in figures["pair_post_cursors"]))
    put("# planned bound of the reference phase sampler, which is not built yet; not a simulation")
    put(f"ref_sampler_delay_ps {REF_SAMPLER_BOUND_PS:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def header_value(header, name):
    """Value of .temp or of a .param in the corner header."""
    text = Path(header).read_text()
    if name == "temp":
        found = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    else:
        found = re.search(rf"^\s*\.param\b.*?\b{name}\s*=\s*\{{?([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharError(f"the corner header gives no {name}")
    return float(found.group(1))


def run(env, out=None):
    """Characterise every block at the corner and return the path of the parameter file."""
    runner = Runner(env)
    figures = {"vdd_v": header_value(env.header, "vdd"), "temp_c": header_value(env.header, "temp"),
               "rscale": header_value(env.header, "rscale"), "cscale": header_value(env.header, "cscale"),
               "wire_scale": header_value(env.header, "wire_scale")}

    # ring
    loads = lane_clock_loads()
    say("lane clock loads (nmos, pmos fins): " + " ".join(f"{n}/{p}" for n, p in loads))
    table = ring_frequencies(runner, loads)
    figures["ring"] = table
    say(f"band tops: {table[0][-1] / 1e9:.3f} to {table[BANDS - 1][-1] / 1e9:.3f} GHz, "
        f"bottoms {table[0][0] / 1e9:.3f} to {table[BANDS - 1][0] / 1e9:.3f} GHz")
    band = band_for(table, list(FINE_CODES), TARGET_HZ)
    operating = code_for(list(FINE_CODES), table[band], TARGET_HZ)
    ppm = fine_slope_ppm(list(FINE_CODES), table[band], operating)
    big, small = prop_steps(runner, loads, band, operating, ppm)
    figures["prop_big"], figures["prop_small"] = big, small
    say(f"band {band} holds 4 GHz at fine {operating}, fine step {ppm:.1f} ppm there, "
        f"prop steps {big:.0f} and {small:.0f} ppm")
    carry, held_clk0 = carry_kick(runner, loads, band, CARRY_CODE,
                                  frequency_at(list(FINE_CODES), table[band], CARRY_CODE))
    figures["carry"] = carry["offset"] * 1e12
    say(f"carry kick {figures['carry']:+.3f} ps")

    # bench clock for the slicer decks, shaped like the lane's clk0
    period_ps = 1e12 / frequency_at(list(FINE_CODES), table[band], CARRY_CODE)
    ramp_ps = clock_ramp_ps(runner, "carry_held.txt", env.vdd)

    # ladder and chain
    point = ladder_point(runner)
    figures["delta_mv"] = point["delta"] * 1e3
    say(f"D = {figures['delta_mv']:.2f} mV")
    pulses, comp, even = chain(runner)
    figures["pulses"], figures["compression"], figures["even_order"] = pulses, comp, even
    say(f"compression {min(comp.values()) * 100:.2f} to {max(comp.values()) * 100:.2f}% over gain 0 to 31")
    figures["peaking"] = peaking(runner)

    # calibration mode with the far end sending
    first, taps, _ = cal_transfer(runner)
    figures["cal_fir"] = (first, taps)
    bound, worst_gain = cal_residual(pulses, first, taps)
    residual = cal_sending(runner)
    say(f"calibration mode residual at the mid taps: {residual:.4g} mV with {CAL_SEND_SYMBOLS} PRBS7 symbols sent "
        f"at gain {CAL_SEND_GAIN}, {bound:.4g} mV small-signal worst case at gain {worst_gain}")
    if residual > CAL_RESIDUAL_LIMIT_MV:
        say(f"the calibration residual is over {CAL_RESIDUAL_LIMIT_MV:g} mV")
    print(f"cal_residual_mv = {residual:.4g}", flush=True)

    # lane clocks and deserialiser at the code that holds 4 GHz
    fine = code_for(list(FINE_CODES), table[band], TARGET_HZ)
    errors, deser = split_clocks(runner, band, fine, frequency_at(list(FINE_CODES), table[band], fine),
                                 point["cm_mid"], held_clk0)
    figures["phase_errors"] = [e * 1e12 for e in errors]
    figures["deser_latency"] = deser["latency"] * 1e12
    say(f"lane clocks at band {band} fine {fine}: phase errors "
        + " ".join(f"{e:+.2f}" for e in figures["phase_errors"]) + " ps")
    cycles = figures["deser_latency"] / NOMINAL_RING_PS - 1 / 8
    say(f"deserialiser latency {figures['deser_latency']:.1f} ps from the last sampling instant of a dout word, "
        f"{deser['data_latency'] * 1e12:.1f} ps from its last data phase (dout words matched: {deser['words']}), "
        f"which the model counts as {math.ceil(cycles)} ring cycles with "
        f"{(math.ceil(cycles) - cycles) * NOMINAL_RING_PS:.0f} ps to spare")

    # slicer
    cm_data, cm_mon = point["cm_mid"], point["cm_mon"]
    th = thresholds(runner, [("data_0", cm_data, 0), ("data_p", cm_data, TRIM_CODE),
                             ("data_m", cm_data, -TRIM_CODE), ("data_top", cm_data, TRIM_TOP),
                             ("data_bottom", cm_data, TRIM_BOTTOM), ("mon_0", cm_mon, 0)], ramp_ps, period_ps)
    figures.update(trim_figures(th))
    if figures["trim_lsb_mv"] <= 0:
        say("a positive trim code lowers the threshold")
    say(f"trim range {figures['trim_bottom_mv']:+.2f} to {figures['trim_top_mv']:+.2f} mV about code 0, "
        f"LSB {figures['trim_lsb_mv']:.3f} mV between codes {-TRIM_CODE} and {TRIM_CODE}")
    offsets = []
    for name in SLICERS:
        kind = "edge" if name.startswith("e") else name.split("_")[1]
        own = th["mon_0"] if kind == "mon" else th["data_0"]
        ladder_error = point[f"th_{kind}"] * 1e3 - PAIRS[kind][2] * figures["delta_mv"]
        offsets.append(own + ladder_error)
    figures["offsets"] = offsets
    say(f"trim LSB {figures['trim_lsb_mv']:.3f} mV, offsets at trim 0: "
        + " ".join(f"{kind} {offsets[SLICERS.index(name)]:+.2f}" for kind, name in
                   (("lo", "d0_lo"), ("mid", "d0_mid"), ("hi", "d0_hi"), ("mon", "d0_mon"), ("edge", "e0")))
        + " mV")
    peak, offsets_ps, weights, read = aperture(runner, cm_data, th["data_0"] / 1e3, ramp_ps, period_ps)
    figures["aperture_ps"] = peak
    say(f"aperture offset {peak:.2f} ps (read {read:g} ps after the crossing)")
    pulse = pulses[KICK_GAIN]
    figures["sample_gains"], figures["pair_post_cursors"] = slicer_kick(
        runner, max(range(len(pulse)), key=lambda n: abs(pulse[n])) * CHAIN_DT_PS, peak, ramp_ps)
    say("tap pairs at the slicers' instants against the held mid pair: "
        + ", ".join(f"{kind} gain {g:.4f} post-cursor {d:+.4f}" for kind, g, d in
                    zip(("lo", "mid", "hi"), figures["sample_gains"], figures["pair_post_cursors"])))
    gain = noise_bandwidth_weight([t * 1e-12 for t in offsets_ps], weights)
    figures["noise_mv"] = slicer_noise(runner, cm_data, th["data_0"] / 1e3, gain) * 1e3
    say(f"noise {figures['noise_mv']:.3f} mV rms, weighted by the sampling function")

    path = Path(out) if out else Path(env.workdir) / f"model_params_{env.corner}.txt"
    write_parameters(path, env, figures)
    say("CPU s by deck kind: " + ", ".join(f"{kind} {cpu:.1f}" for kind, cpu in runner.cpu_by_kind.items()))
    for kind, counts in runner.counts_by_kind.items():
        say(f"{kind}: {runner.cpu_by_kind[kind]:.1f} CPU s, {counts['iterations'] - counts['tran_iterations']} "
            f"operating point and {counts['tran_iterations']} transient iterations, {counts['timepoints']} time points, "
            f"{counts['rejected']} rejected")
    if any(runner.warm.values()):
        say(f"operating points from a neighbouring deck: {runner.warm['converged']} converged, "
            f"{runner.warm['failed']} failed")
    say(f"{runner.decks} decks, {runner.cpu:.1f} CPU s, parameters in {path}")
    return path


def run_in_own_folder(env):
    """Characterise in the bench's own folder and return the parameter file and the CPU seconds it took.

    The time counts the simulator runs and the Python that reads their waves."""
    before_self = resource.getrusage(resource.RUSAGE_SELF)
    before = child_cpu()
    path = run(env)
    after_self = resource.getrusage(resource.RUSAGE_SELF)
    own = (after_self.ru_utime - before_self.ru_utime) + (after_self.ru_stime - before_self.ru_stime)
    return Path(path), child_cpu() - before + own


def clock_ramp_ps(runner, wave, vdd):
    """0-100% ramp of a linear edge with clk0's 20-80% rise time in the held ring run."""
    columns = read_columns(Path(runner.workdir) / wave)
    times = column(columns, "time", wave)
    values = column(columns, "v(clk0)", wave)
    lows = crossings(times, values, 0.2 * vdd)
    highs = crossings(times, values, 0.8 * vdd)
    rises = []
    for t in lows[1:]:
        later = [h for h in highs if h > t]
        if later:
            rises.append(later[0] - t)
    if not rises:
        raise CharError(f"{wave}: no whole rising edge of clk0")
    return sum(rises) / len(rises) / 0.6 * 1e12



def clock_deck_check(runner):
    """Phase errors, latency and CPU seconds of the whole lane clock deck and of the split decks, as figures."""
    env = runner.env
    loads = lane_clock_loads()
    table = ring_frequencies(runner, loads)
    band = band_for(table, list(FINE_CODES), TARGET_HZ)
    _, held_clk0 = carry_kick(runner, loads, band, CARRY_CODE, frequency_at(list(FINE_CODES), table[band], CARRY_CODE))
    point = ladder_point(runner)
    fine = code_for(list(FINE_CODES), table[band], TARGET_HZ)
    freq = frequency_at(list(FINE_CODES), table[band], fine)

    results = {}
    for label, measure in (("whole", lane_clocks), ("split", split_clocks)):
        errors, deser = measure(runner, band, fine, freq, point["cm_mid"], held_clk0)
        results[label] = ([e * 1e12 for e in errors], deser["latency"] * 1e12)
        say(f"{label}: phase errors " + " ".join(f"{e:+.3f}" for e in results[label][0])
            + f" ps, latency {results[label][1]:.2f} ps")

    figures = {"band": band, "fine": fine}
    differences, worst, latency_diff, agree = split_agreement(results["whole"], results["split"])
    for k, difference in enumerate(differences):
        figures[f"phase_diff_ps_{k}"] = difference
    figures["worst_phase_diff_ps"] = worst
    figures["latency_diff_ps"] = latency_diff
    figures["whole_latency_ps"] = results["whole"][1]
    figures["cpu_whole_s"] = sum(cpu for name, cpu in runner.cpu_by_deck.items()
                                 if name == "clocks_lane" or name.startswith("clocks_warm"))
    figures["cpu_phases_s"] = sum(cpu for name, cpu in runner.cpu_by_deck.items() if name.startswith("clocks_phases"))
    figures["cpu_latency_s"] = runner.cpu_by_deck["clocks_latency"]
    figures["clock_check_pass"] = int(agree)
    return figures


def split_agreement(whole, split):
    """Phase differences, the largest of them by size, and the latency difference of the split decks against
    the whole deck, each given as (phase errors in ps, latency in ps), and whether they agree."""
    if len(whole[0]) != 8 or len(split[0]) != 8:
        raise CharError("a clock deck gave no phase error for some clock")
    differences = [b - a for a, b in zip(whole[0], split[0])]
    worst = max(differences, key=abs)
    latency = split[1] - whole[1]
    return differences, worst, latency, abs(worst) <= CHECK_PHASE_PS and abs(latency) <= CHECK_LATENCY_PS


def main():
    parser = argparse.ArgumentParser(description="block characterisation for the link model")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--peaking-check", action="store_true",
                        help="compare the peaking filters with transient chain decks at gain 7 instead")
    parser.add_argument("--clock-deck-check", action="store_true",
                        help="compare the split clock decks with the whole lane clock deck instead")
    args = parser.parse_args()
    if args.clock_deck_check:
        env = corner_env.load(args.corner, CELLS, "clock_check")
        (Path(env.workdir) / "char_cost.txt").unlink(missing_ok=True)
        runner = Runner(env)
        try:
            figures = clock_deck_check(runner)
        except (CharError, ring.BenchError, OSError) as error:
            say(f"FAILED: {error}")
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        if not figures["clock_check_pass"]:
            say(f"FAILED: the split decks are more than {CHECK_PHASE_PS} ps in a phase or {CHECK_LATENCY_PS} ps "
                "in latency from the whole deck")
            return 1
        return 0
    if args.peaking_check:
        env = corner_env.load(args.corner, CELLS, "peaking_check")
        runner = Runner(env)
        try:
            figures = peaking_check(runner)
        except (CharError, OSError) as error:
            say(f"FAILED: {error}")
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        say("CPU s by deck kind: " + ", ".join(f"{kind} {cpu:.1f}" for kind, cpu in runner.cpu_by_kind.items()))
        return 0
    env = corner_env.load(args.corner, CELLS, "char")
    try:
        path = run(env, args.out)
    except (CharError, ring.BenchError, OSError) as error:
        say(f"FAILED: {error}")
        return 1
    print(f"char_parameters = 1")
    say(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
