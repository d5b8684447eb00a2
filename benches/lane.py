#!/usr/bin/env python3
# Transistor lane bench

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"
sys.path.insert(0, str(ROOT / "benches"))

import corner_env  # noqa: E402
import ring_search  # noqa: E402

LANE_CELLS = [
    "rx_pad", "rx_term", "ac_couple", "bias_gen", "ctle", "vga",
    "tap_ladder", "slicer",
    "ring_dco", "clk_buf",
    "clk_div", "retimer", "des12_4g", "des12_2g",
]

# register defaults and timeline
DEFAULTS = {"peak": 5, "gain": 8, "mon": 16}
T_EN = 50e-12
T_RST = 0.8e-9
T_START = 1.0e-9
LEAD_SYMBOLS = 8
COMPARE_SYMBOLS = 127
FLUSH_NS = 2.0
PASS1_SYMBOLS = 24
SEED = 0x55
MIN_BITS = 254


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"lane: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = BIN / name
    if not path.is_file():
        fail(f"{path} is missing; run make tools first")
    return str(path)


def run_tool(args, what):
    result = subprocess.run(args, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{what} failed: {result.stderr.strip() or result.stdout.strip()}")
    return parse_figures(result.stdout, what)


def parse_figures(text, what):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            value = float(match.group(2))
            if value != value:
                fail(f"{what} printed {match.group(1)} = nan")
            figures[match.group(1)] = value
    return figures


def need(figures, name, what):
    if name not in figures:
        fail(f"{what} printed no {name}")
    return figures[name]


def signed(phase):
    return phase - 1.0 if phase > 0.5 else phase


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


# Solver settings for the operating point, tried in this order. The first Newton pass from zero can return
# nan at the cold corners, and the node shunt that cures it there stops tt.
OP_OPTIONS = ("", "rshunt=1e9", "rshunt=1e9 noopiter")
OP_FAILED = re.compile(r"solution failed|operating point could not|op failed", re.IGNORECASE)


def simulate(workdir, stem, env, codes, source, stop, t_rst, outputs):
    cpu = 0.0
    for options in OP_OPTIONS:
        deck = write_deck(workdir, stem, env, codes, source, stop, t_rst, outputs, options)
        status, spent, text = run_ngspice_once(deck, workdir)
        cpu += spent
        if status == 0 or not OP_FAILED.search(text):
            break
        say(f"{stem}: operating point failed with '{options or 'default'}' settings, trying the next")
    check_run(deck, workdir, status, text, outputs, stop)
    return cpu


def last_time(path):
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        lines = handle.read().decode(errors="replace").strip().splitlines()
    try:
        return float(lines[-1].split()[0])
    except (IndexError, ValueError):
        fail(f"{path.name} ends in a line that is not a sample")


def run_ngspice_once(deck, workdir):
    log = workdir / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, cpu, log.read_text(errors="replace")


def check_run(deck, workdir, status, text, outputs, stop):
    log = workdir / (deck.stem + ".log")
    if status != 0:
        fail(f"ngspice exited {status} on {deck.name}; see {log}")
    for pattern in (r"(?im)^\s*error\b", r"(?i)simulation interrupted", r"(?i)timestep too small",
                    r"(?i)aborted", r"(?i)transient solution failed"):
        if re.search(pattern, text):
            fail(f"ngspice reported '{re.search(pattern, text).group(0).strip()}' on {deck.name}; see {log}")

    # every waveform file must reach the stop time
    for name in outputs:
        path = workdir / name
        if not path.is_file():
            fail(f"ngspice wrote no {name}; see {log}")
        if last_time(path) < stop * 0.999:
            fail(f"{name} stops at {last_time(path) * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns; see {log}")


def write_source(workdir, stem, ui, start, shift, symbols, seed):
    pwl = workdir / f"{stem}_source.sp"
    bits = workdir / f"{stem}_bits.txt"
    levels = workdir / f"{stem}_levels.txt"
    repeat = -(-symbols // 127)
    run_tool([tool("prbs_source"), "--seed", str(seed), "--symbols", "127", "--repeat", str(repeat),
              "--rate", f"{1e-9 / ui:.9f}", "--start", f"{start:.6e}", "--shift", f"{shift:.6f}",
              "--out", str(pwl), "--bits", str(bits), "--levels", str(levels)], "prbs_source")
    for path in (pwl, bits, levels):
        if not path.is_file():
            fail(f"prbs_source wrote no {path.name}")
    return pwl, bits, levels


def control_sources(codes, vdd, t_rst):
    lines = []

    # register codes as static levels
    for name, width in (("band", 4), ("fine", 10), ("peak", 3), ("gain", 5), ("mon", 5)):
        for k, bit in enumerate(bits_of(codes[name], width)):
            lines.append(f"V{name}{k} {name}{k} 0 {vdd if bit else 0}")
    for name in ("prop_up", "prop_dn", "prop_big", "cal_mode", "trim_zero"):
        lines.append(f"V{name} {name} 0 0")

    # enable and reset with real edges
    lines.append(f"Ven en_src 0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 20e-12:.4e} {vdd})")
    lines.append("Ren en_src dco_en 100")
    lines.append(f"Vrst rst_src 0 PWL(0 {vdd} {t_rst:.4e} {vdd} {t_rst + 20e-12:.4e} 0)")
    lines.append("Rrst rst_src rst 100")
    return lines


def write_deck(workdir, stem, env, codes, source, stop, t_rst, outputs, op_options=""):
    deck = workdir / f"{stem}.sp"
    vdd = env.vdd
    lines = [
        f"Baize transistor lane, {stem}",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {ROOT / 'circuits' / 'lane.sp'}",
        f".include {ROOT / 'build' / 'channel' / 'channel_trace.sp'}",
        f".include {source}",
        "",
        "* supplies",
        f"Vdd vdd 0 {vdd}",
        f"Vbench vbench 0 {vdd}",
        "* host reference: a bandgap voltage over a resistor of the tap type",
        "Iref vbench iref {20u/rscale}",
        "",
        "* far-end source, pads and channel",
        "Rsrcp srcp txp 50",
        "Rsrcn srcn txn 50",
        "Ctxp txp 0 150f",
        "Ctxn txn 0 150f",
        "Xchannel txp txn rxp rxn channel_trace",
        "",
        "* logic-side controls",
        *control_sources(codes, vdd, t_rst),
        "",
        "* lane",
        "Xlane " + " ".join(lane_ports()) + " lane",
        "",
        "* capture load on dout",
        *[f"Cdout{k} dout{k} 0 0.5f" for k in range(80)],
        "",
        ".options method=gear reltol=1e-3",
        f".options {op_options}" if op_options else "* default operating point settings",
        f".tran 1p {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    for name, vectors in outputs.items():
        lines.append("linearize " + " ".join(vectors))
        lines.append(f"wrdata {name} " + " ".join(vectors))
        lines.append("setplot tran1")
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    return deck


def lane_ports():
    ports = ["vdd", "0", "rxp", "rxn", "iref", "dco_en", "rst"]
    ports += [f"band{k}" for k in range(4)] + [f"fine{k}" for k in range(10)]
    ports += ["prop_up", "prop_dn", "prop_big"]
    ports += [f"peak{k}" for k in range(3)] + [f"gain{k}" for k in range(5)] + [f"mon{k}" for k in range(5)]
    ports += ["trim_zero"] * 120
    ports += ["cal_mode"]
    ports += [f"dout{k}" for k in range(80)]
    ports += ["clk_1g", "clk_word"]
    return ports


def clk0_rise_after(wave, vdd, after):
    with open(wave) as handle:
        names = handle.readline().split()
        if "v(xlane.clk0)" not in names:
            fail(f"{wave.name} holds no v(xlane.clk0)")
        column = names.index("v(xlane.clk0)")
        previous = None
        for line in handle:
            fields = line.split()
            time, value = float(fields[0]), float(fields[column])
            if previous and time > after and previous[1] < vdd / 2 <= value:
                return previous[0] + (vdd / 2 - previous[1]) * (time - previous[0]) / (value - previous[1])
            previous = (time, value)
    fail(f"clk0 has no rising edge after {after * 1e9:.2f} ns in {wave.name}")


def tap_vectors():
    return [f"v(xlane.{name})" for name in
            ("hip", "hin", "midp", "midn", "lop", "lon")]


def clock_vectors():
    return [f"v(xlane.clk{k})" for k in range(8)]


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--shift", type=float, default=0.0, help="extra pattern shift in UI")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=SEED, help="PRBS7 seed, 1 to 127")
    parser.add_argument("--tag", default="", help="name of the run folder outside signoff")
    args = parser.parse_args()
    if not 1 <= args.seed <= 127:
        fail(f"seed {args.seed} is not a 7-bit non-zero state")

    env = corner_env.load(args.corner, LANE_CELLS, "lane" + (f"/{args.tag}" if args.tag else ""))
    workdir = env.workdir
    say(f"corner {env.corner}, vdd {env.vdd} V, wire_scale {env.wire_scale}, in {workdir}")

    # ring codes from a search on the ring cells (stand-in for the logic's band search)
    band, fine, freq_hz = ring_search.search(4.0e9, args.corner)
    freq = freq_hz / 1e9
    say(f"ring search: band {band}, fine {fine}, {freq:.4f} GHz")
    codes = {"band": band, "fine": fine, **DEFAULTS}
    cpu_total = 0.0

    # pass 1: ring period and crossing phase
    ui1 = 0.25e-9 / freq
    source, bits, levels = write_source(workdir, "pass1", ui1, T_START, 0.0, PASS1_SYMBOLS, args.seed)
    stop1 = T_START + PASS1_SYMBOLS * ui1 + 0.2e-9
    outputs1 = {"pass1_wave.txt": clock_vectors() + tap_vectors()}
    say("pass 1: ring period and crossing phase")
    cpu_total += simulate(workdir, "pass1", env, codes, source, stop1, T_RST, outputs1)
    wave1 = workdir / "pass1_wave.txt"
    ring = run_tool([tool("freq_meas"), "--file", str(wave1), "--column", "v(xlane.clk0)",
                     "--level", f"{env.vdd / 2}", "--cycles", "8"], "freq_meas")
    period = need(ring, "period_ps", "freq_meas") * 1e-12
    ui2 = period / 4
    cross = run_tool([tool("crossing_phase"), "--file", str(wave1), "--pos", "v(xlane.midp)",
                      "--neg", "v(xlane.midn)", "--clock", "v(xlane.clk1)", "--level", f"{env.vdd / 2}",
                      "--levels", str(levels), "--start", f"{T_START:.6e}", "--ui", f"{ui1:.6e}"],
                     "crossing_phase")
    print(f"ring_period_ps = {period * 1e12:.3f}")
    print(f"pass1_delay_ps = {need(cross, 'delay_ps', 'crossing_phase'):.2f}")

    # pass 2: the pattern at four times the ring frequency, crossings on the edge clocks
    delay = need(cross, "delay_ps", "crossing_phase") * 1e-12
    edge = need(cross, "clock_edge_ps", "crossing_phase") * 1e-12
    start = edge - delay
    while start < T_START:
        start += ui2
    symbols = LEAD_SYMBOLS + COMPARE_SYMBOLS
    source, bits, levels = write_source(workdir, "pass2", ui2, start, args.shift, symbols + 64, args.seed)
    stop2 = start + symbols * ui2 + FLUSH_NS * 1e-9
    # release the deserialiser reset just after a clk0 rising edge, as the retimed release does
    t_rst = clk0_rise_after(wave1, env.vdd, 0.7e-9) + 20e-12
    outputs2 = {
        "pass2_wave.txt": clock_vectors() + tap_vectors() + ["vdd#branch"],
        "pass2_dout.txt": [f"v(dout{k})" for k in range(80)] + ["v(clk_word)", "v(clk_1g)"],
    }
    say(f"pass 2: {symbols} symbols at {1e-9 / ui2:.4f} GBd from {start * 1e9:.4f} ns, reset released at "
        f"{t_rst * 1e9:.4f} ns")
    cpu_pass2 = simulate(workdir, "pass2", env, codes, source, stop2, t_rst, outputs2)
    cpu_total += cpu_pass2
    wave2 = workdir / "pass2_wave.txt"
    dout2 = workdir / "pass2_dout.txt"

    # decode and compare
    words = workdir / "pass2_words.txt"
    capture = run_tool([tool("dout_capture"), "--file", str(dout2), "--pattern", "v(dout%d)", "--width", "80",
                        "--clock", "v(clk_word)", "--level", f"{env.vdd / 2}", "--edges", "both",
                        "--out", str(words)], "dout_capture")
    check = run_tool([tool("prbs_check"), "--words", str(words), "--bits", str(bits),
                      "--min-bits", str(MIN_BITS)], "prbs_check")
    errors = need(check, "errors", "prbs_check")
    compared = need(check, "bits", "prbs_check")
    if compared < MIN_BITS:
        fail(f"only {compared:.0f} bits compared, fewer than {MIN_BITS}")

    # eyes at the slicer inputs
    first = LEAD_SYMBOLS
    eye = run_tool([tool("eye_meas"), "--file", str(wave2),
                    "--upper", "v(xlane.hip)", "v(xlane.hin)",
                    "--middle", "v(xlane.midp)", "v(xlane.midn)",
                    "--lower", "v(xlane.lop)", "v(xlane.lon)",
                    "--levels", str(levels), "--start", f"{start:.6e}", "--ui", f"{ui2:.6e}",
                    "--first", str(first), "--count", str(COMPARE_SYMBOLS)], "eye_meas")

    # energy over the compared window
    t0 = start + first * ui2 + delay
    t1 = t0 + COMPARE_SYMBOLS * ui2
    energy = run_tool([tool("energy_meas"), "--file", str(wave2), "--column", "vdd#branch",
                       "--source-sign", "--vdd", f"{env.vdd}", "--from", f"{t0:.6e}", "--to", f"{t1:.6e}",
                       "--bits", str(2 * COMPARE_SYMBOLS)], "energy_meas")

    # crossing phase at the first and last compared symbol
    ends = run_tool([tool("crossing_phase"), "--file", str(wave2), "--pos", "v(xlane.midp)",
                     "--neg", "v(xlane.midn)", "--clock", "v(xlane.clk1)", "--level", f"{env.vdd / 2}",
                     "--levels", str(levels), "--start", f"{start:.6e}", "--ui", f"{ui2:.6e}",
                     "--first", str(first), "--count", str(COMPARE_SYMBOLS)], "crossing_phase")

    print(f"errors = {errors:.0f}")
    print(f"bits = {compared:.0f}")
    print(f"sub_eye_height_mv = {need(eye, 'sub_eye_height_mv', 'eye_meas'):.3f}")
    print(f"sub_eye_width_ui = {need(eye, 'sub_eye_width_ui', 'eye_meas'):.4f}")
    print(f"energy_pj_per_bit = {need(energy, 'energy_pj_per_bit', 'energy_meas'):.4f}")
    print(f"power_mw = {need(energy, 'power_mw', 'energy_meas'):.3f}")
    print(f"crossing_phase_first_ui = {signed(need(ends, 'first_phase', 'crossing_phase')):.4f}")
    print(f"crossing_phase_last_ui = {signed(need(ends, 'last_phase', 'crossing_phase')):.4f}")
    print(f"dout_setup_ps = {need(capture, 'setup_margin_ps', 'dout_capture'):.2f}")
    print(f"dout_hold_ps = {need(capture, 'hold_margin_ps', 'dout_capture'):.2f}")
    print(f"cpu_s_per_bit = {cpu_pass2 / compared:.3f}")
    print(f"cpu_s_total = {cpu_total:.1f}")
    print(f"ring_band = {band}")
    print(f"ring_fine = {fine}")

    # record the alignment for the eye plot
    (workdir / "lane_result.json").write_text(json.dumps({
        "corner": env.corner, "wire_scale": env.wire_scale, "ui_s": ui2, "start_s": start,
        "delay_s": delay, "first": first, "count": COMPARE_SYMBOLS, "levels": str(levels),
        "wave": str(wave2), "errors": errors, "bits": compared,
        "sub_eye_height_mv": eye["sub_eye_height_mv"], "sub_eye_width_ui": eye["sub_eye_width_ui"],
    }, indent=1))


if __name__ == "__main__":
    main()
