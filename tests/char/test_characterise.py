#!/usr/bin/env python3
# Characterisation measurement tests

import math
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise as c  # noqa: E402


def ramp_clock(period, delay, count, step=0.1e-12, rise=10e-12, vdd=0.7):
    """Trapezoid clock sampled at step: (times, values)."""
    times, values = [], []
    t = 0.0
    while t < count * period:
        phase = (t - delay) % period
        if phase < rise:
            v = vdd * phase / rise
        elif phase < period / 2:
            v = vdd
        elif phase < period / 2 + rise:
            v = vdd * (1 - (phase - period / 2) / rise)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        t += step
    return times, values


class Edges(unittest.TestCase):
    def test_crossing_of_a_line(self):
        times = [0.0, 1.0, 2.0]
        print("test: crossings of a line")
        self.assertAlmostEqual(c.crossings(times, [0.0, 1.0, 2.0], 0.25)[0], 0.25)
        self.assertEqual(c.crossings(times, [0.0, 1.0, 2.0], 0.25, rising=False), [])
        self.assertAlmostEqual(c.crossings(times, [2.0, 1.0, 0.0], 1.5, rising=False)[0], 0.5)

    def test_settled_period(self):
        print("test: settled period skips the first period")
        edges = [[10e-12 + k * 1e-12, 300e-12 + k * 1e-12, 550e-12 + k * 1e-12] for k in range(8)]
        self.assertAlmostEqual(c.settled_period(edges), 250e-12, delta=1e-16)
        with self.assertRaises(c.CharError):
            c.settled_period([[1e-12, 2e-12]] * 8)
        with self.assertRaises(c.CharError):
            c.settled_period([[0, 250e-12, 500e-12]] * 4 + [[0, 250e-12, 600e-12]] * 4)

    def test_phase_errors_both_orders(self):
        print("test: phase errors of a late and an early clock")
        period = 250e-12
        for late, early in ((3, 5), (5, 3)):
            edges = []
            for k in range(8):
                shift = 2e-12 if k == late else (-1e-12 if k == early else 0.0)
                edges.append([n * period + k * period / 8 + shift for n in range(6)])
            errors = c.phase_errors(edges, after=0.0)
            self.assertAlmostEqual(errors[late] * 1e12, 2.0, places=6)
            self.assertAlmostEqual(errors[early] * 1e12, -1.0, places=6)
            self.assertAlmostEqual(errors[0], 0.0, places=15)

    def test_phase_errors_from_waveforms(self):
        print("test: phase errors from sampled clocks")
        period = 250e-12
        edges = []
        for k in range(8):
            times, values = ramp_clock(period, k * period / 8 + (1.5e-12 if k == 6 else 0.0), 4)
            edges.append(c.crossings(times, values, 0.35))
        errors = c.phase_errors(edges, after=period)
        self.assertAlmostEqual(errors[6] * 1e12, 1.5, delta=0.01)
        self.assertAlmostEqual(errors[2] * 1e12, 0.0, delta=0.01)


class Chain(unittest.TestCase):
    def test_pulse_of_a_ramp_step(self):
        print("test: pulse from a step one UI apart")
        dt = 1e-12
        times = [k * dt for k in range(400)]
        step = [0.01 + 0.05 * min(1.0, max(0.0, (t - 20e-12) / 25e-12)) for t in times]
        pulse = c.pulse_from_step(times, step, 62.5e-12, 0.0, dt, 300)
        self.assertAlmostEqual(pulse[60], 0.05, places=9)
        self.assertAlmostEqual(pulse[10], 0.0, places=12)
        self.assertAlmostEqual(pulse[200], 0.0, places=9)
        self.assertAlmostEqual(sum(pulse) * dt, 0.05 * 62.5e-12, delta=1e-15)

    def test_compression(self):
        print("test: compression of the outer level")
        self.assertAlmostEqual(c.compression(0.3, 0.1), 0.0, places=12)
        ratio = 0.97
        expected = (1 - ratio) / (1 - ratio / 9)
        self.assertAlmostEqual(c.compression(3 * 0.1 * ratio, 0.1), expected, places=12)
        # the model's own curve gives back its c
        v3, cc = 0.15, 0.04
        outer = v3 * (1 - cc)
        inner = v3 / 3 * (1 - cc / 9)
        self.assertAlmostEqual(c.compression(outer, inner), cc, places=12)
        with self.assertRaises(c.CharError):
            c.compression(0.3, -0.1)
        with self.assertRaises(c.CharError):
            c.compression(0.3, 0.0)

    def test_sweep_compression(self):
        print("test: compression from a level sweep, in either sweep direction")
        v3, cc = 0.15, 0.04
        xs = [k * 0.01 for k in range(-28, 29)]
        ys = [(x / 0.2) * v3 * (1 - cc * (x / 0.2) ** 2) for x in xs]
        for order in (1, -1):
            found, outer = c.sweep_compression(xs[::order], ys[::order], 0.2 / 3)
            self.assertAlmostEqual(found, cc, places=9)
            self.assertAlmostEqual(outer, 2 * v3 * (1 - cc), places=9)
        with self.assertRaises(c.CharError):
            c.sweep_compression(xs[9:-9], ys[9:-9], 0.2 / 3)
        with self.assertRaises(c.CharError):
            c.sweep_compression(xs, ys, -0.05)
        with self.assertRaises(c.CharError):
            c.sweep_compression(xs[:4], ys[:4], 0.001)

    def test_sweep_even_order(self):
        print("test: even order from a level sweep, both signs and sweep directions")
        v3, cc = 0.15, 0.04
        xs = [k * 0.01 for k in range(-28, 29)]
        for even in (0.02, -0.01):
            ys = [0.3 + (x / 0.2) * v3 * (1 - cc * (x / 0.2) ** 2) + even * v3 * (x / 0.2) ** 2 for x in xs]
            for order in (1, -1):
                self.assertAlmostEqual(c.sweep_even_order(xs[::order], ys[::order], 0.2 / 3), even, places=9)
        ys = [(x / 0.2) * v3 for x in xs]
        self.assertAlmostEqual(c.sweep_even_order(xs, ys, 0.2 / 3), 0.0, places=12)
        with self.assertRaises(c.CharError):
            c.sweep_even_order(xs[9:-9], ys[9:-9], 0.2 / 3)
        with self.assertRaises(c.CharError):
            c.sweep_even_order(xs[:4], ys[:4], 0.001)

    def test_cubic_interpolation(self):
        print("test: cubic interpolation of a sweep")
        xs = [k * 0.1 for k in range(-5, 6)]
        ys = [x ** 3 - 2 * x for x in xs]
        self.assertAlmostEqual(c.cubic_at(xs, ys, 0.137), 0.137 ** 3 - 2 * 0.137, places=12)
        with self.assertRaises(c.CharError):
            c.cubic_at(xs, ys, 0.6)


class Peaking(unittest.TestCase):
    def test_known_pulse_through_a_filter(self):
        print("test: a pulse through a filter with lead taps")
        out = c.apply_fir([0.0, 4.0, 8.0, 4.0, 0.0], -2, [0.25, 0.5, 0.25, 0.0, 1.0])
        self.assertEqual(out, [4.0, 6.0, 4.0, 5.0, 8.0])
        self.assertEqual(c.apply_fir([1.0, 2.0, 3.0], 1, [2.0]), [0.0, 2.0, 4.0])
        self.assertEqual(c.apply_fir([1.0, 2.0, 3.0], -1, [2.0]), [4.0, 6.0, 0.0])

    def first_order(self, pole, zero):
        bins = int(round(c.PEAKING_TOP_HZ / c.PEAKING_STEP_HZ))
        return [(1 + 1j * m * c.PEAKING_STEP_HZ / zero) / (1 + 1j * m * c.PEAKING_STEP_HZ / pole)
                for m in range(bins + 1)]

    def test_first_order_ratio(self):
        print("test: filter of a first-order ratio against its exponential tail, both ways round")
        dt = c.CHAIN_DT_PS * 1e-12
        for pole, zero in ((2e9, 4e9), (4e9, 2e9)):
            taps, dropped = c.peaking_fir(self.first_order(pole, zero))
            self.assertEqual(len(taps), c.PEAKING_TAPS)
            self.assertLess(dropped, 5e-3)
            self.assertAlmostEqual(sum(taps), 1.0, delta=2e-3)
            # the roll-off above 64 GHz blurs the first 50 ps of the tail by a few percent
            for n, within in ((50, 0.03), (100, 0.01), (200, 0.01)):
                tail = (1 - pole / zero) * 2 * math.pi * pole * dt * math.exp(-2 * math.pi * pole * n * dt)
                self.assertAlmostEqual(taps[n - c.PEAKING_FIRST_TAP], tail, delta=within * abs(tail))

    def test_unit_ratio_is_a_unit_tap(self):
        print("test: a unit ratio gives a unit tap at the source edge")
        taps, dropped = c.peaking_fir([1.0 + 0j] * 129)
        self.assertEqual(taps[-c.PEAKING_FIRST_TAP], 1.0)
        self.assertEqual(sum(abs(h) for h in taps), 1.0)
        self.assertEqual(dropped, 0.0)

    def test_bad_ratio_fails(self):
        print("test: a ratio that is not finite or too long fails")
        with self.assertRaises(c.CharError):
            c.peaking_fir([1.0 + 0j, complex(float("nan"), 0.0), 1.0 + 0j])
        with self.assertRaises(c.CharError):
            c.peaking_fir([1.0 + 0j] * (c.PEAKING_POINTS // 2 + 1))
        wave = {"frequency": [1e9, 2e9], "re": [1.0, 2.0], "im": [0.5, 0.0]}
        self.assertEqual(c.response(wave, "wave", 1e9, 1e9, 2), [1.0 + 0.5j, 2.0 + 0j])
        with self.assertRaises(c.CharError):
            c.response(wave, "wave", 1e9, 1e9, 3)
        with self.assertRaises(c.CharError):
            c.response(wave, "wave", 1e9, 2e9)
        with self.assertRaises(c.CharError):
            c.response({"frequency": [1e9, 2e9], "re": [1.0, 2.0]}, "wave", 1e9, 1e9)

    def test_peaking_deck_codes(self):
        print("test: the peaking deck sets each code's bits, least significant first")
        env = SimpleNamespace(vdd=0.7, header="header.sp", netlist="cells.sp")
        text, count = c.peaking_deck(env, 8)
        self.assertEqual(count, 128)
        blocks = text.split("alter vpeak0")[1:]
        self.assertEqual(len(blocks), 8)
        for code, block in enumerate(blocks):
            bits = [float(line.split("=")[1]) for line in ("alter vpeak0" + block).splitlines() if "alter" in line]
            self.assertEqual(bits, [0.7 if (code >> k) & 1 else 0.0 for k in range(3)])
            self.assertIn(f"wrdata chain_peaking_p{code}_band.txt re im", block)
        self.assertIn("ac lin 128 1e+09 1.28e+11", text)
        self.assertIn("Vsrcn srcn 0 DC 0.35 AC 0.5 180", text)
        self.assertIn("peak0 peak1 peak2", text)

    def test_pulse_difference_both_ways(self):
        print("test: cursor and h1 differences at the peak and 4 ps after it")
        direct = [max(0.0, 30.0 - abs(n - 100) * 0.5) for n in range(400)]
        later = list(direct)
        later[164] += 1.0
        found = c.pulse_difference(later, direct)
        self.assertAlmostEqual(found["max_diff_mv"], 1.0)
        self.assertAlmostEqual(found["cursor_mv"], 30.0)
        self.assertAlmostEqual(found["cursor_diff_mv"], 0.0)
        self.assertAlmostEqual(found["h1_diff_mv"], 1.0)
        self.assertAlmostEqual(found["h1_diff_late_mv"], 0.0)
        found = c.pulse_difference(direct, later)
        self.assertAlmostEqual(found["h1_diff_mv"], -1.0)
        # a pulse one sample later is lower at the peak and higher 4 ps after it
        shifted = [max(0.0, 30.0 - abs(n - 101) * 0.5) for n in range(400)]
        found = c.pulse_difference(shifted, direct)
        self.assertAlmostEqual(found["cursor_diff_mv"], -0.5)
        self.assertAlmostEqual(found["cursor_diff_late_mv"], 0.5)
        with self.assertRaises(c.CharError):
            c.pulse_difference(direct[:-1], direct)


class Calibration(unittest.TestCase):
    def test_cal_deck_modes(self):
        print("test: the calibration deck runs cal_mode low, then high, with the source sending")
        env = SimpleNamespace(vdd=0.7, header="header.sp", netlist="cells.sp")
        text, count = c.cal_deck(env, 8)
        self.assertEqual(count, 128)
        normal, cal = text.index("alter vcal dc = 0\n"), text.index("alter vcal dc = 0.7\n")
        self.assertLess(normal, cal)
        self.assertLess(normal, text.index("wrdata cal_normal_band.txt re im"))
        self.assertLess(text.index("wrdata cal_normal_band.txt re im"), cal)
        self.assertLess(cal, text.index("wrdata cal_cal_low.txt re im"))
        self.assertIn("Vsrcp srcp 0 DC 0.35 AC 0.5", text)
        self.assertIn("Vsrcn srcn 0 DC 0.35 AC 0.5 180", text)
        self.assertIn("peak2 cal ib_ctle", text)
        self.assertIn("ac lin 128 1e+09 1.28e+11", text)

    def test_cal_ratio(self):
        print("test: calibration ratio is cal over normal, bin by bin")
        self.assertEqual(c.cal_ratio([2.0 + 0j, 1j], [0.02 + 0j, 0.01j]), [0.01 + 0j, 0.01 + 0j])
        self.assertEqual(c.cal_ratio([1j], [-0.5 + 0j]), [0.5j])
        for normal, cal in (([1.0, 1.0], [0.1]), ([1.0, 0.0], [0.1, 0.1]), ([], [])):
            with self.assertRaises(c.CharError):
                c.cal_ratio(normal, cal)

    def test_cal_filter_of_a_first_order_residual(self):
        print("test: filter of a first-order residual rolls off to zero, with either sign")
        dt = c.CHAIN_DT_PS * 1e-12
        pole = 2e9
        bins = int(round(c.PEAKING_TOP_HZ / c.PEAKING_STEP_HZ))
        for scale in (0.01, -0.02):
            ratio = [scale / (1 + 1j * m * c.PEAKING_STEP_HZ / pole) for m in range(bins + 1)]
            taps, dropped = c.peaking_fir(ratio, beyond=0.0)
            self.assertLess(dropped, 5e-3 * abs(scale))
            self.assertAlmostEqual(sum(taps), scale, delta=2e-3 * abs(scale))
            for n in (50, 100, 200):
                tail = scale * 2 * math.pi * pole * dt * math.exp(-2 * math.pi * pole * n * dt)
                self.assertAlmostEqual(taps[n - c.PEAKING_FIRST_TAP], tail, delta=0.03 * abs(tail))
        taps, dropped = c.peaking_fir([0j] * (bins + 1), beyond=0.0)
        self.assertEqual(max(abs(h) for h in taps), 0.0)
        self.assertEqual(dropped, 0.0)

    def test_worst_case_peak(self):
        print("test: worst-case peak of a pulse, either sign, at the worse of two phases in both orders")
        step = int(round(c.UI_PS / c.CHAIN_DT_PS))
        pulse = [0.0] * (3 * step)
        pulse[10], pulse[10 + step], pulse[10 + 2 * step] = 1.0, -0.5, 0.25
        self.assertAlmostEqual(c.worst_case_peak_mv(pulse), 5.25)
        self.assertAlmostEqual(c.worst_case_peak_mv([-v for v in pulse]), 5.25)
        for first, second in ((1.0, 2.0), (2.0, 1.0)):
            two = [0.0] * (3 * step)
            two[10], two[20 + step] = first, second
            self.assertAlmostEqual(c.worst_case_peak_mv(two), 6.0)
        with self.assertRaises(c.CharError):
            c.worst_case_peak_mv(pulse[:step - 1])
        with self.assertRaises(c.CharError):
            c.worst_case_peak_mv(pulse[:-1] + [float("nan")])

    def test_cal_residual_at_the_largest_pulse(self):
        print("test: calibration residual at the gain of the largest pulse, in both orders")
        step = int(round(c.UI_PS / c.CHAIN_DT_PS))
        small = [0.0] * (2 * step)
        small[5] = 10.0
        large = [0.0] * (2 * step)
        large[5], large[5 + step] = 20.0, -10.0
        for pulses, gain in (({3: small, 7: large}, 7), ({3: large, 7: small}, 3)):
            residual, worst = c.cal_residual(pulses, 1, [0.01])
            self.assertEqual(worst, gain)
            self.assertAlmostEqual(residual, 3 * 0.01 * 30.0)
        residual, _ = c.cal_residual({0: large}, 0, [-0.5, 0.0])
        self.assertAlmostEqual(residual, 45.0)
        with self.assertRaises(c.CharError):
            c.cal_residual({}, 0, [0.01])

    def test_cal_sending_deck(self):
        print("test: the sending deck raises cal_mode and sends the pattern")
        env = SimpleNamespace(vdd=0.7, header="header.sp", netlist="cells.sp")
        text = c.cal_sending_deck(env, 31, [3, -3, 1], 500.0, "wave.txt")
        self.assertIn("Vcal cal 0 {vdd}\n", text)
        self.assertNotIn("Vcal cal 0 0\n", text)
        self.assertIn("gain0 gain1 gain2 gain3 gain4", text)
        self.assertEqual(sum(line.startswith("Vgain") and line.endswith("{vdd}") for line in text.splitlines()), 5)
        self.assertIn(f"{c.CHAIN_EDGE_PS + c.SOURCE_RAMP_PS:.3f}p {c.SOURCE_CM + c.SOURCE_OUTER / 2:.6f}", text)
        self.assertIn(".tran 1p 500.0p 0 2p", text)
        self.assertIn("wrdata wave.txt vd", text)

    def test_departure_from_the_idle_level(self):
        print("test: departure of the taps from their idle level, either sign, in both orders")
        for values, expected in (([1e-3, 1.2e-3, 0.7e-3], 0.3), ([1e-3, 0.7e-3, 1.2e-3], 0.3),
                                 ([1e-3, 1.25e-3, 0.9e-3], 0.25), ([-1e-3, -1.1e-3, -0.95e-3], 0.1)):
            self.assertAlmostEqual(c.departure_mv({"time": [0, 1, 2], "vd": values}, "wave"), expected)
        with self.assertRaises(c.CharError):
            c.departure_mv({"time": [0], "vd": [1e-3]}, "wave")
        with self.assertRaises(c.CharError):
            c.departure_mv({"time": [0, 1], "vx": [1e-3, 2e-3]}, "wave")

    def test_cal_sending_reads_its_wave(self):
        print("test: the sending deck's residual from its wave, and a short or missing wave fails")
        stop = (c.CHAIN_EDGE_PS + (c.CAL_SEND_SYMBOLS + c.CHAIN_SPAN_UI) * c.UI_PS) * 1e-12

        def residual(text):
            with tempfile.TemporaryDirectory() as folder:
                def fake_ngspice(deck, stop_at_fallback):
                    if text is not None:
                        (Path(folder) / "cal_send_g31.txt").write_text(text)
                    return 0, "done\n"
                runner = c.Runner(SimpleNamespace(workdir=folder, corner="tt", vdd=0.7, header="h.sp", netlist="n.sp"))
                runner.ngspice = fake_ngspice
                return c.cal_sending(runner)

        wave = f"time vd\n0 1.0e-3\n{stop / 2:.6e} 1.5e-3\n{stop:.6e} 0.9e-3\n"
        self.assertAlmostEqual(residual(wave), 0.5)
        with self.assertRaises(c.CharError):
            residual(f"time vd\n0 1.0e-3\n{stop / 2:.6e} 1.5e-3\n{stop / 1.5:.6e} 0.9e-3\n")
        with self.assertRaises(c.CharError):
            residual(None)
        with self.assertRaises(c.CharError):
            residual(wave.replace("1.5e-3", "1.5e-3x"))

    def wave_text(self, first_hz, step_hz, values):
        rows = [f"{first_hz + m * step_hz:.9e} {h.real:.12e} {h.imag:.12e}" for m, h in enumerate(values)]
        return "frequency re im\n" + "\n".join(rows) + "\n"

    def test_cal_transfer_reads_its_waves(self):
        print("test: calibration transfer from the deck's waves, and missing or garbled waves fail")
        bins = int(round(c.PEAKING_TOP_HZ / c.PEAKING_STEP_HZ))
        normal = [2.0 / (1 + 1j * m * c.PEAKING_STEP_HZ / 20e9) for m in range(1, bins + 1)]
        waves = {"cal_normal_low.txt": self.wave_text(c.PEAKING_LOW_HZ, c.PEAKING_LOW_HZ, [2.0 + 0j] * 3),
                 "cal_normal_band.txt": self.wave_text(c.PEAKING_STEP_HZ, c.PEAKING_STEP_HZ, normal),
                 "cal_cal_low.txt": self.wave_text(c.PEAKING_LOW_HZ, c.PEAKING_LOW_HZ, [-0.002 + 0j] * 3),
                 "cal_cal_band.txt": self.wave_text(c.PEAKING_STEP_HZ, c.PEAKING_STEP_HZ,
                                                    [-1e-3 * h for h in normal])}

        def transfer(files):
            with tempfile.TemporaryDirectory() as folder:
                def fake_ngspice(deck, stop_at_fallback):
                    for name, text in files.items():
                        (Path(folder) / name).write_text(text)
                    return 0, "done\n"
                env = SimpleNamespace(workdir=folder, corner="tt", vdd=0.7, header="header.sp", netlist="cells.sp")
                runner = c.Runner(env)
                runner.ngspice = fake_ngspice
                result = c.cal_transfer(runner)
                self.assertIn("cal_g08 ", (Path(folder) / "char_cost.txt").read_text())
                return result

        first, taps, ratio = transfer(waves)
        self.assertEqual(first, c.PEAKING_FIRST_TAP)
        self.assertEqual(len(ratio), bins + 1)
        for m in (0, 1, 8, bins):
            self.assertAlmostEqual(ratio[m], -1e-3 + 0j, delta=1e-12)
        self.assertAlmostEqual(sum(taps), -1e-3, delta=1e-5)
        for name in waves:
            with self.assertRaises(c.CharError):
                transfer({key: text for key, text in waves.items() if key != name})
        garbled = dict(waves, **{"cal_cal_band.txt": waves["cal_cal_band.txt"].replace("e-", "x-", 1)})
        with self.assertRaises(c.CharError):
            transfer(garbled)
        short = dict(waves, **{"cal_normal_band.txt": self.wave_text(c.PEAKING_STEP_HZ, c.PEAKING_STEP_HZ,
                                                                     normal[:-1])})
        with self.assertRaises(c.CharError):
            transfer(short)


class Ring(unittest.TestCase):
    def test_fine_slope_and_code(self):
        print("test: fine slope, code and band")
        codes = [0, 8191]
        base = c.RING_BASE_LSB
        alpha = 0.8
        freqs = [3.0e9, 3.0e9 * ((base + 8191) / base) ** alpha]
        middle = 3.0e9 * ((base + 3584) / base) ** alpha
        self.assertAlmostEqual(c.frequency_at(codes, freqs, 3584) / middle, 1.0, places=12)
        chord = freqs[0] + (freqs[1] - freqs[0]) * 3584 / 8191
        self.assertGreater(middle / chord - 1, 0.01)
        self.assertAlmostEqual(c.fine_slope_ppm(codes, freqs, 0), 1e6 * alpha / base, places=6)
        self.assertAlmostEqual(c.fine_slope_ppm(codes, freqs, 8191), 1e6 * alpha / (base + 8191), places=6)
        self.assertEqual(c.code_for(codes, freqs, 3.0e9), 0)
        self.assertEqual(c.code_for(codes, freqs, middle), 3584)
        self.assertIsNone(c.code_for(codes, freqs, 1.01 * freqs[1]))
        for bad in ([3.0e9, 3.0e9], [4.0e9, 3.0e9], [0.0, 3.0e9]):
            with self.assertRaises(c.CharError):
                c.frequency_at(codes, bad, 100)
        three = [0, 3584, 8191]
        bend = [3.0e9, 4.0e9, 4.8e9]
        low = math.log(4.0 / 3.0) / math.log((base + 3584) / base)
        high = math.log(4.8 / 4.0) / math.log((base + 8191) / (base + 3584))
        self.assertAlmostEqual(c.frequency_at(three, bend, 3584), 4.0e9, delta=1.0)
        self.assertAlmostEqual(c.frequency_at(three, bend, 1000) / (3.0e9 * ((base + 1000) / base) ** low), 1.0,
                               places=12)
        self.assertAlmostEqual(c.frequency_at(three, bend, 6000) / (4.0e9 * ((base + 6000) / (base + 3584)) ** high),
                               1.0, places=12)
        self.assertAlmostEqual(c.fine_slope_ppm(three, bend, 1000), 1e6 * low / (base + 1000), places=6)
        self.assertAlmostEqual(c.fine_slope_ppm(three, bend, 6000), 1e6 * high / (base + 6000), places=6)
        self.assertEqual(c.code_for(three, bend, 4.0e9), 3584)
        self.assertAlmostEqual(c.frequency_at([0, 3584], bend[:2], 8191) / (3.0e9 * ((base + 8191) / base) ** low), 1.0,
                               places=12)
        with self.assertRaises(c.CharError):
            c.frequency_at(three, bend[:2], 100)

    def test_band_for_both_orders(self):
        print("test: band holding 4 GHz, in both orders")
        a = {0: [3.5e9, 4.05e9], 1: [3.8e9, 4.3e9], 2: [4.4e9, 5e9]}
        b = {1: [3.8e9, 4.3e9], 0: [3.5e9, 4.05e9], 2: [4.4e9, 5e9]}
        self.assertEqual(c.band_for(a, [0, 3584], 4e9), 0)
        self.assertEqual(c.band_for(b, [0, 3584], 4e9), 0)
        above = {0: [3.0e9, 3.9e9], 1: [3.8e9, 4.3e9], 2: [3.9e9, 4.6e9]}
        self.assertEqual(c.band_for(dict(reversed(list(above.items()))), [0, 3584], 4e9), 1)
        with self.assertRaises(c.CharError):
            c.band_for({0: [1e9, 2e9]}, [0, 3584], 4e9)

    def test_carry_kick(self):
        print("test: carry kick against a frequency step")
        period, t_switch = 250e-12, 600e-12
        held = [n * period for n in range(12)]
        for kick, ppm in ((1.5e-12, 100.0), (-0.7e-12, -300.0)):
            stepped = [t if t < t_switch else t + kick - ppm * 1e-6 * (t - t_switch) for t in held]
            offset, fitted = c.kick_offset(held, stepped, t_switch, 250e-12)
            self.assertAlmostEqual(offset * 1e12, kick * 1e12, places=6)
            self.assertAlmostEqual(fitted, ppm, places=3)
        with self.assertRaises(c.CharError):
            c.kick_offset(held, held[:-1], t_switch, 250e-12)
        with self.assertRaises(c.CharError):
            c.kick_offset(held, [t + 1e-12 for t in held], t_switch, 250e-12)

    def test_gate_fins(self):
        print("test: gate fins on the clocks")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.sp"
            path.write_text(
                ".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=3\nNp y a vdd vdd pmos_lvt l=20n\n+ nfin=5\n"
                ".ends\n.subckt buf a y vdd vss\nXi a y vdd vss inv\n.ends\n"
                ".subckt top vdd vss\nX1 clk0 o1 vdd vss inv\nX2 clk1 o2 vdd vss inv\nX3 clk1 o3 vdd vss inv\n"
                "X4 clk0 o4 vdd vss buf\n.ends\n")
            subckts = c.parse_subckts([path])
            fins = c.gate_fins(subckts, "top", ["clk0", "clk1"])
            self.assertEqual(fins["clk0"], [6, 10])
            self.assertEqual(fins["clk1"], [6, 10])
            fins = c.gate_fins(subckts, "top", ["clk0", "clk1"], skip=("buf",))
            self.assertEqual(fins["clk0"], [3, 5])


def step_wave(times, transitions, vdd=0.7, edge=10e-12):
    """Logic level through the (time, level) transitions, with linear edges, sampled at times."""
    values = []
    for t in times:
        level = 0.0
        for start, bit in transitions:
            if t >= start + edge:
                level = vdd * bit
            elif t > start:
                before = level
                level = before + (vdd * bit - before) * (t - start) / edge
                break
            else:
                break
        values.append(level)
    return values


def ideal_rows(period, count, start=100e-12, shifts=None):
    shifts = shifts or [0.0] * 8
    return [[start + n * period + k * period / 8 + shifts[k] for k in range(8)] for n in range(count)]


def dout_for(table, first):
    return [table[first + c.dout_slicer(bit)[1]][c.dout_slicer(bit)[0]] for bit in range(c.DOUT_WIDTH)]


class LaneClocks(unittest.TestCase):
    def setUp(self):
        bits = c.prbs7(0x2B, 20 * 40)
        self.table = [{name: bits[(20 * n + k) % len(bits)] for k, name in enumerate(c.SLICERS)} for n in range(40)]

    def test_prbs7(self):
        print("test: PRBS7 repeats after 127 bits and refuses a zero seed")
        bits = c.prbs7(0x55, 254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)
        with self.assertRaises(c.CharError):
            c.prbs7(0, 10)

    def test_dout_bit_order(self):
        print("test: dout bit 5s + kind holds slicer kind of symbol s")
        self.assertEqual(c.dout_slicer(0), ("d0_lo", 0))
        self.assertEqual(c.dout_slicer(6), ("d1_mid", 0))
        self.assertEqual(c.dout_slicer(24), ("e0", 1))
        self.assertEqual(c.dout_slicer(79), ("e3", 3))

    def test_word_window(self):
        print("test: whole clk_word periods after a time")
        clk0 = [n * 250e-12 for n in range(20)]
        self.assertEqual(c.word_window(clk0, 260e-12, 1), (500e-12, 2500e-12))
        with self.assertRaises(c.CharError):
            c.word_window(clk0, 3000e-12, 1)

    def test_phase_errors_until(self):
        print("test: phase errors over a window leave out the periods after it")
        period = 250e-12
        edges = [[n * period + k * period / 8 + (2e-12 if k == 3 and n >= 8 else 0.0) for n in range(16)]
                 for k in range(8)]
        errors = c.phase_errors(edges, 0.0, 8 * period)
        self.assertAlmostEqual(errors[3], 0.0, places=15)
        errors = c.phase_errors(edges, 8 * period, 15 * period)
        self.assertAlmostEqual(errors[3] * 1e12, 2.0, places=6)

    def test_cycle_edges(self):
        print("test: sampling edges by cycle, an early clock kept in its own cycle, a missing edge refused")
        period = 250e-12
        rows = ideal_rows(period, 6, shifts=[0, 0, 0, 0, 0, 0, 0, 0])
        edges = [[row[k] for row in rows] for k in range(8)]
        edges[1] = [t - 12e-12 for t in edges[1]]
        found = c.cycle_edges(edges, period, 0.0)
        self.assertEqual(len(found), 5)
        self.assertAlmostEqual(found[2][1], rows[2][1] - 12e-12)
        edges[5] = edges[5][:3] + edges[5][4:]
        with self.assertRaises(c.CharError):
            c.cycle_edges(edges, period, 0.0)

    def test_decisions_from_waves(self):
        print("test: decisions read half a period after each slicer's own clock")
        period = 250e-12
        rows = ideal_rows(period, 4)
        times = [k * 1e-12 for k in range(1200)]
        outputs = {}
        for name in c.SLICERS:
            clock = c.sampling_clock(name)
            bits = [self.table[n][name] for n in range(4)]
            outputs[name] = step_wave(times, [(rows[n][clock] + 30e-12, bits[n]) for n in range(4)])
        table = c.decisions(times, outputs, rows, 0.7, period)
        self.assertEqual(table, self.table[:4])

        # a latch that follows the clock of the next phase is read wrong
        late = {name: step_wave(times, [(rows[n][c.sampling_clock(name)] + 160e-12, self.table[n][name])
                                       for n in range(4)]) for name in c.SLICERS}
        self.assertNotEqual(c.decisions(times, late, rows, 0.7, period), self.table[:4])

    def test_latency_known_answer(self):
        print("test: latency from the last sampling instant, in words with a known lag")
        period = 250e-12
        for shift7, lag in ((0.0, 2), (3e-12, 5), (-2e-12, 3)):
            rows = ideal_rows(period, 40, shifts=[0, 0, 0, 0, 0, 0, 0, shift7])
            words = []
            for first in (4, 8, 12):
                change = rows[first + 3][0] + (lag + 1) * period + 20e-12
                words.append({"fall": change - 20e-12, "word": dout_for(self.table, first), "change": change})
            latency, count, data = c.deser_latency(rows, self.table, words, period)
            expected = lag * period + period / 8 + 20e-12 - shift7
            self.assertAlmostEqual(latency * 1e12, expected * 1e12, places=6)
            self.assertAlmostEqual((data - latency) * 1e12, (period / 8 + shift7) * 1e12, places=6)
            self.assertEqual(count, 3)

    def test_latency_refuses_swapped_bits(self):
        print("test: a word with two slicers swapped, or out of step with its neighbours, is refused")
        period = 250e-12
        rows = ideal_rows(period, 40)
        word = dout_for(self.table, 6)
        self.assertEqual(c.match_word(word, self.table), 6)
        for a in (1, 4):
            b = next(k for k in range(a + 1, c.DOUT_WIDTH) if word[k] != word[a])
            swapped = list(word)
            swapped[a], swapped[b] = swapped[b], swapped[a]
            self.assertIsNone(c.match_word(swapped, self.table))
        with self.assertRaises(c.CharError):
            c.deser_latency(rows, self.table, [{"fall": 0.0, "word": [1 - x for x in word], "change": 3e-9}], period)
        words = [{"fall": 0.0, "word": dout_for(self.table, 4), "change": 3e-9},
                 {"fall": 0.0, "word": dout_for(self.table, 9), "change": 4e-9}]
        with self.assertRaises(c.CharError):
            c.deser_latency(rows, self.table, words, period)

    def test_dout_words(self):
        print("test: dout words after falling clk_1g edges, and a bit that crosses twice")
        period = 250e-12
        times = [k * 1e-12 for k in range(3000)]
        clk_1g = step_wave(times, [(0.0, 1), (500e-12, 0), (1000e-12, 1), (1500e-12, 0), (2000e-12, 1)])
        bits = [step_wave(times, [(0.0, 0), (520e-12, 1)]), step_wave(times, [(0.0, 1), (1530e-12, 0)]),
                step_wave(times, [(0.0, 1)])]
        words = c.dout_words(times, bits, clk_1g, 0.7, period, 100e-12)
        self.assertEqual([w["word"] for w in words], [[1, 1, 1], [1, 0, 1]])
        self.assertIsNone(words[0]["change"])
        self.assertAlmostEqual(words[1]["change"] * 1e12, 1535.0, places=6)
        bits[1] = step_wave(times, [(0.0, 1), (1530e-12, 0), (1560e-12, 1), (1600e-12, 0)])
        with self.assertRaises(c.CharError):
            c.dout_words(times, bits, clk_1g, 0.7, period, 100e-12)

    def test_lane_clock_circuit(self):
        print("test: the lane clock deck holds every clock and deserialiser cell of the lane and no chain cell")
        lines = c.lane_clock_circuit()
        cells = {line.split()[-1] for line in lines if line.startswith("X")}
        self.assertEqual(cells, set(c.LANE_CLOCK_CELLS))
        self.assertEqual(sum(line.split()[-1] == "slicer" for line in lines if line.startswith("X")), 20)
        self.assertFalse(any(" vss " in f" {line} " or "trim_d" in line for line in lines))
        self.assertFalse(any(line.split()[1] in ("vp", "vn", "ctle_outp", "ib_tap") for line in lines
                             if line.startswith("C")))


def logic_wave(times, transitions, vdd=0.7, edge=10e-12):
    """Logic level through sorted (time, bit) transitions, with linear edges, on a uniform grid."""
    values = []
    index, level, start, target = 0, vdd * transitions[0][1], None, None
    for t in times:
        while index + 1 < len(transitions) and transitions[index + 1][0] <= t:
            index += 1
            start, target = transitions[index][0], vdd * transitions[index][1]
            begin = level
        if start is not None and t < start + edge:
            level = begin + (target - begin) * (t - start) / edge
        elif start is not None:
            level = target
        values.append(level)
    return values


def lane_clock_waves(table, shifts, period=250e-12, first_edge=50e-12, stop=3000e-12):
    """Waves of a lane clock deck whose second dout word carries cycles 2 to 5 and changes 20 ps after clk_1g falls."""
    times = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    cycles = int(stop / period) + 1
    edges = [[first_edge + n * period + k * period / 8 + shifts[k] for n in range(cycles)] for k in range(8)]
    columns = {"time": times}
    for k in range(8):
        columns[f"v(clk{k})"] = logic_wave(times, [(0.0, 0)] + [x for t in edges[k] for x in ((t, 1), (t + period / 2, 0))])
    for name in c.SLICERS:
        clock = edges[c.sampling_clock(name)]
        columns[f"v(q_{name})"] = logic_wave(times, [(0.0, 0)] + [(clock[n] + 30e-12, table[n][name])
                                                                  for n in range(min(cycles, len(table)))])
    falls = [1040e-12, 2040e-12]
    columns["v(clk_1g)"] = logic_wave(times, [(0.0, 1), (falls[0], 0), (falls[0] + 500e-12, 1), (falls[1], 0),
                                              (falls[1] + 500e-12, 1)])
    early = [1 - x for x in dout_for(table, 0)]
    late = dout_for(table, 2)
    for bit in range(c.DOUT_WIDTH):
        columns[f"v(dout{bit})"] = logic_wave(times, [(0.0, 0), (falls[0] + 20e-12, early[bit]),
                                                      (falls[1] + 20e-12, late[bit])])
    return columns


class LaneClockWaves(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        bits = c.prbs7(0x3A, 20 * 16)
        cls.table = [{name: bits[(20 * n + k) % len(bits)] for k, name in enumerate(c.SLICERS)} for n in range(16)]
        cls.shifts = [0.0, 0.0, 0.0, 2e-12, 0.0, 0.0, -1.5e-12, 0.5e-12]
        cls.columns = lane_clock_waves(cls.table, cls.shifts)

    def test_known_answer(self):
        print("test: phases and latency of a synthetic lane clock deck")
        errors, deser = c.lane_clock_figures(self.columns, 0.7, 60e-12, "synthetic")
        for k in range(8):
            self.assertAlmostEqual(errors[k] * 1e12, self.shifts[k] * 1e12, delta=0.01)
        # change at 2065 ps, clk7 of cycle 5 crosses at 1523.75 ps plus its shift
        self.assertAlmostEqual(deser["latency"] * 1e12, 2065.0 - 1523.75 - 0.5, delta=0.05)
        self.assertAlmostEqual((deser["data_latency"] - deser["latency"]) * 1e12, 31.25 + 2.0, delta=0.05)
        self.assertEqual(deser["words"], 1)

    def test_swapped_dout_bits(self):
        print("test: two dout bits swapped leave no word that carries whole cycles")
        columns = dict(self.columns)
        word = dout_for(self.table, 2)
        other = next(k for k in range(2, c.DOUT_WIDTH) if word[k] != word[1])
        columns["v(dout1)"], columns[f"v(dout{other})"] = self.columns[f"v(dout{other})"], self.columns["v(dout1)"]
        with self.assertRaises(c.CharError):
            c.lane_clock_figures(columns, 0.7, 60e-12, "synthetic")

    def test_missing_and_garbled_waves(self):
        print("test: a missing column, a short wave and a glitching dout bit fail")
        columns = dict(self.columns)
        del columns["v(dout17)"]
        with self.assertRaises(c.CharError):
            c.lane_clock_figures(columns, 0.7, 60e-12, "synthetic")
        short = {name: values[:1800] for name, values in self.columns.items()}
        with self.assertRaises(c.CharError):
            c.lane_clock_figures(short, 0.7, 60e-12, "synthetic")
        columns = dict(self.columns)
        word = dout_for(self.table, 2)
        bit = next(k for k in range(c.DOUT_WIDTH) if word[k] == 1)
        times = self.columns["time"]
        columns[f"v(dout{bit})"] = logic_wave(times, [(0.0, 0), (1060e-12, 0), (2060e-12, 1), (2100e-12, 0),
                                                      (2140e-12, 1)])
        with self.assertRaises(c.CharError):
            c.lane_clock_figures(columns, 0.7, 60e-12, "synthetic")


def evaluate(expression, t):
    """Value of a B-source expression in time, as ngspice reads it."""
    return eval(expression.replace("tanh", "math.tanh").replace("floor", "math.floor"), {"math": math, "time": t})


def trapezoid(times, rise_mid, fall_mid, rise_ramp, fall_ramp, period, vdd=0.7):
    """Clock of linear 0-100% ramps through mid-rail at rise_mid and fall_mid of every period."""
    values = []
    for t in times:
        to_rise = (t - rise_mid + period / 2) % period - period / 2
        to_fall = (t - fall_mid + period / 2) % period - period / 2
        if abs(to_rise) < rise_ramp / 2:
            level = 0.5 + to_rise / rise_ramp
        elif abs(to_fall) < fall_ramp / 2:
            level = 0.5 - to_fall / fall_ramp
        else:
            level = float((t - rise_mid) % period < (fall_mid - rise_mid) % period)
        values.append(vdd * level)
    return values


class SplitClocks(unittest.TestCase):
    period = 250e-12

    def clock_columns(self, shifts, rise_ramp=16e-12, fall_ramp=12e-12, stop=1000e-12):
        times = [k * 0.25e-12 for k in range(int(stop / 0.25e-12) + 1)]
        columns = {"time": times}
        for k in range(8):
            rise = (k * self.period / 8 + shifts[k]) % self.period
            columns[f"v(clk{k})"] = trapezoid(times, rise, (rise + self.period / 2) % self.period, rise_ramp,
                                              fall_ramp, self.period)
        return columns

    def test_clock_front_of_the_retimer(self):
        print("test: the retimer's clock front holds its local buffers' first two stages and no flop")
        subckts = c.parse_subckts([c.ROOT / "circuits" / "retimer.sp"])
        clocks = [f"clk{k}" for k in range(8)]
        name, lines = c.clock_front(subckts, "retimer", clocks)
        self.assertEqual(name, "retimer_clock_front")
        self.assertEqual(lines[0], ".subckt retimer_clock_front " + " ".join(clocks) + " vdd vss")
        devices = [line.split() for line in lines if line.startswith("N")]
        self.assertEqual(len(devices), 32)
        self.assertEqual(sorted(d[2] for d in devices if d[2].startswith("clk")), sorted(clocks * 2))
        self.assertEqual(sorted(d[2] for d in devices if not d[2].startswith("clk")),
                         sorted([f"ckn{k}" for k in range(8)] * 2))
        self.assertFalse(any(line.startswith("X") for line in lines))
        self.assertIn("Cw_ckn0 ckn0 vss {0.15f*wire_scale}", lines)
        fins = {d[0]: d[-1] for d in devices}
        self.assertEqual((fins["Nbin3"], fins["Nbck0"], fins["Nbck1"]), ("nfin=4", "nfin=15", "nfin=1"))
        with self.assertRaises(c.CharError):
            c.clock_front(subckts, "retimer", ["clk0", "clk8"])
        with self.assertRaises(c.CharError):
            c.clock_front(subckts, "retimer", ["d0_lo"])
        with self.assertRaises(c.CharError):
            c.clock_front(subckts, "no_such_cell", clocks)

    def test_clock_outlines(self):
        print("test: clock outlines give each edge's place and ramp, and refuse a clock without both edges")
        shifts = [0.0, 1e-12, 0.0, -2e-12, 0.0, 0.0, 0.5e-12, 0.0]
        columns = self.clock_columns(shifts)
        start = 2 * self.period - self.period / 16
        outlines = c.clock_outlines(columns, 0.7, start, self.period, "synthetic")
        for k, outline in enumerate(outlines):
            rise = (k * self.period / 8 + shifts[k] - start) % self.period
            self.assertAlmostEqual(outline["rise"][0] * 1e12, rise * 1e12, delta=0.01)
            self.assertAlmostEqual(outline["fall"][0] * 1e12, ((rise + self.period / 2) % self.period) * 1e12,
                                   delta=0.01)
            self.assertAlmostEqual(outline["rise"][1] * 1e12, 16.0, delta=0.05)
            self.assertAlmostEqual(outline["fall"][1] * 1e12, 12.0, delta=0.05)
            self.assertAlmostEqual(outline["high"], 0.7)
            self.assertAlmostEqual(outline["low"], 0.0)
        stuck = dict(columns)
        stuck["v(clk5)"] = [0.7] * len(columns["time"])
        with self.assertRaises(c.CharError):
            c.clock_outlines(stuck, 0.7, start, self.period, "synthetic")
        with self.assertRaises(c.CharError):
            c.clock_outlines(columns, 0.7, 900e-12, self.period, "synthetic")
        missing = dict(columns)
        del missing["v(clk2)"]
        with self.assertRaises(c.CharError):
            c.clock_outlines(missing, 0.7, start, self.period, "synthetic")

    def test_clock_expression(self):
        print("test: a smooth clock crosses mid-rail where its outline puts it, in every period, either way up")
        start = 40e-12
        for rise, fall in ((30e-12, 155e-12), (150e-12, 25e-12)):
            outline = {"rise": (rise, 16e-12), "fall": (fall, 12e-12), "low": 0.0, "high": 0.7}
            expression = c.clock_expression(outline, self.period, start)
            times = [k * 0.1e-12 for k in range(12000)]
            values = [evaluate(expression, t) for t in times]
            ups = c.crossings(times, values, 0.35)
            downs = c.crossings(times, values, 0.35, rising=False)
            self.assertEqual((len(ups), len(downs)), (5, 5))
            for edges, mid in ((ups, rise), (downs, fall)):
                for t in edges:
                    cycles = (t - start - mid) / self.period
                    self.assertAlmostEqual((cycles - round(cycles)) * self.period * 1e12, 0.0, delta=0.01)
            # the 20-80% time of a tanh edge is that of the linear ramp
            lows = c.crossings(times, values, 0.14)
            highs = c.crossings(times, values, 0.56)
            self.assertAlmostEqual((highs[1] - lows[1]) * 1e12, 0.6 * 16.0, delta=0.02)
            self.assertAlmostEqual(max(values), 0.7, delta=1e-6)
            self.assertAlmostEqual(min(values), 0.0, delta=1e-6)
            jumps = max(abs(b - a) for a, b in zip(values, values[1:]))
            self.assertLess(jumps, 0.7 * 0.1e-12 / (0.6 * 12e-12))

    def test_decision_expression(self):
        print("test: a smooth latch output takes each bit its own delay after its instant")
        instants = [100e-12 + n * self.period for n in range(6)]
        bits = [1, 0, 0, 1, 1, 0]
        expression = c.decision_expression(instants, bits, 20e-12, 30e-12, 15e-12)
        times = [k * 0.1e-12 for k in range(16000)]
        values = [evaluate(expression, t) for t in times]
        self.assertAlmostEqual(values[0], 1.0, places=6)
        ups = c.crossings(times, values, 0.5)
        downs = c.crossings(times, values, 0.5, rising=False)
        self.assertEqual([round(t * 1e12, 2) for t in ups], [round((instants[3] + 20e-12) * 1e12, 2)])
        self.assertEqual([round(t * 1e12, 2) for t in downs],
                         [round((instants[1] + 30e-12) * 1e12, 2), round((instants[5] + 30e-12) * 1e12, 2)])
        for n, bit in enumerate(bits):
            self.assertAlmostEqual(evaluate(expression, instants[n] + 100e-12), bit, places=3)

    def test_output_timing(self):
        print("test: slicer output delays after their clocks, rising and falling apart, and no toggle fails")
        times = [k * 0.25e-12 for k in range(4001)]
        clock = [50e-12 + n * self.period for n in range(4)]
        transitions = [(0.0, 0), (clock[0] + 20e-12 - 5e-12, 1), (clock[2] + 28e-12 - 5e-12, 0)]
        q = logic_wave(times, transitions, edge=10e-12)
        other = logic_wave(times, [(0.0, 1), (clock[1] + 28e-12 - 5e-12, 0), (clock[3] + 20e-12 - 5e-12, 1)],
                           edge=10e-12)
        rise, fall, ramp = c.output_timing(times, [(q, clock), (other, clock)], 0.7)
        self.assertAlmostEqual(rise * 1e12, 20.0, delta=0.01)
        self.assertAlmostEqual(fall * 1e12, 28.0, delta=0.01)
        self.assertAlmostEqual(ramp * 1e12, 10.0, delta=0.05)
        with self.assertRaises(c.CharError):
            c.output_timing(times, [(q[:1500] + [0.7] * 2501, clock)], 0.7)
        with self.assertRaises(c.CharError):
            c.output_timing(times, [([0.0] * len(times), clock)], 0.7)

    def test_balanced_change_time(self):
        print("test: a dout word changes at the mean of its rising and its falling bits, whatever their share")
        period = 250e-12
        times = [k * 1e-12 for k in range(2000)]
        clk_1g = step_wave(times, [(0.0, 1), (500e-12, 0), (1000e-12, 1)])
        rising = [step_wave(times, [(0.0, 0), (520e-12, 1)])]
        falling = [step_wave(times, [(0.0, 1), (528e-12, 0)]) for _ in range(3)]
        words = c.dout_words(times, rising + falling, clk_1g, 0.7, period, 0.0)
        self.assertEqual(len(words), 1)
        self.assertIsNone(words[0]["change"])
        clk_1g = step_wave(times, [(0.0, 1), (200e-12, 0), (400e-12, 1), (500e-12, 0), (1000e-12, 1)])
        words = c.dout_words(times, rising + falling, clk_1g, 0.7, period, 0.0)
        self.assertAlmostEqual(words[1]["change"] * 1e12, 529.0, places=6)
        words = c.dout_words(times, rising * 3 + falling[:1], clk_1g, 0.7, period, 0.0)
        self.assertAlmostEqual(words[1]["change"] * 1e12, 529.0, places=6)


class SplitDecks(unittest.TestCase):
    def test_split_agreement_both_ways(self):
        print("test: the split decks agree within 0.3 ps and 2 ps, the worst phase kept with its sign")
        whole = ([0.0, -0.12, -0.02, -0.23, 0.04, -0.13, -0.02, -0.19], 507.65)
        for shift, expected in ((0.25, True), (-0.25, True), (0.35, False), (-0.35, False)):
            split = (list(whole[0]), 507.0)
            split[0][5] += shift
            split[0][2] -= shift / 2
            differences, worst, latency, agree = c.split_agreement(whole, split)
            self.assertAlmostEqual(worst, shift, places=9)
            self.assertAlmostEqual(differences[2], -shift / 2, places=9)
            self.assertAlmostEqual(latency, -0.65, places=9)
            self.assertEqual(agree, expected)
        for latency, expected in ((509.6, True), (505.7, True), (509.7, False), (505.6, False)):
            self.assertEqual(c.split_agreement(whole, (whole[0], latency))[3], expected)
        with self.assertRaises(c.CharError):
            c.split_agreement(whole, (whole[0][:7], 507.0))

    def test_deck_contents(self):
        print("test: the phases deck holds the clock pins and no 1:2 stage, the latency deck no ring or slicer")
        env = SimpleNamespace(header="h.spice", netlist="n.spice", vdd=0.7)
        phases = c.phase_deck(env, 6, 762, 0.467, 250.0, 2500.0, 4.0, "p.txt")
        cells = [line.split()[-1] for line in phases.splitlines() if line.startswith("X")]
        self.assertEqual(cells.count("slicer"), 20)
        self.assertEqual(sorted(set(cells)), ["bias_gen", "clk_buf", "clk_div", "retimer_clock_front", "ring_dco",
                                              "slicer"])
        self.assertTrue(phases.startswith("phases of the ring"))
        self.assertIn("Vrst rst_drv 0 {vdd}", phases)
        outline = {"rise": (30e-12, 16e-12), "fall": (155e-12, 12e-12), "low": 0.0, "high": 0.7}
        clocks = [c.clock_expression(outline, 250e-12, 0.0)] * 8
        outputs = {name: "1" for name in c.SLICERS}
        latency = c.latency_deck(env, clocks, outputs, 2e-12, 2.6e-9, 4.0, "l.txt", temperature=25.0)
        cells = [line.split()[-1] for line in latency.splitlines() if line.startswith("X")]
        self.assertEqual(sorted(cells), ["clk_div", "des12_2g", "des12_2g", "des12_4g", "retimer"])
        self.assertEqual(sum(line.startswith("Bclk") for line in latency.splitlines()), 8)
        self.assertEqual(sum(line.startswith("Bq_") for line in latency.splitlines()), 20)
        self.assertIn(".temp 25", latency)
        self.assertIn(".tran 2.0p 2600p 0 4.0p", latency)


class Slicer(unittest.TestCase):
    def test_weight_peak(self):
        print("test: sensitivity peak between samples")
        offsets = [float(t) for t in range(-8, 15, 2)]
        weights = [max(0.0, 10 - (t - 2.6) ** 2) for t in offsets]
        self.assertAlmostEqual(c.weight_peak(offsets, weights), 2.6, delta=0.3)
        mirrored = [max(0.0, 10 - (t - 1.4) ** 2) for t in offsets]
        self.assertAlmostEqual(c.weight_peak(offsets, mirrored), 1.4, delta=0.3)
        with self.assertRaises(c.CharError):
            c.weight_peak(offsets, [float(k) for k in range(len(offsets))])
        with self.assertRaises(c.CharError):
            c.weight_peak(offsets, [-1.0] * len(offsets))

    def test_noise_integral(self):
        print("test: flat noise over a known band")
        freqs = [k * 1e9 for k in range(101)]
        density = [2e-9] * len(freqs)
        self.assertAlmostEqual(c.integrate_noise(freqs, density, lambda f: 1.0), 2e-9 * math.sqrt(100e9), delta=1e-12)
        gain = c.noise_bandwidth_weight([0.0], [1.0])
        self.assertAlmostEqual(gain(1e10), 1.0)
        with self.assertRaises(c.CharError):
            c.integrate_noise([1.0], [1.0], lambda f: 1.0)


class Trim(unittest.TestCase):
    # thresholds of a trim with a 2.5 mV LSB about a 1.5 mV offset, compressed at the ends
    KNOWN = {"data_0": 1.5, "data_p": 21.5, "data_m": -18.5, "data_top": 151.5, "data_bottom": -153.5}

    def test_known_answer(self):
        print("test: trim LSB and ends of a known trim")
        figures = c.trim_figures(self.KNOWN)
        self.assertAlmostEqual(figures["trim_lsb_mv"], 2.5)
        self.assertAlmostEqual(figures["trim_top_mv"], 150.0)
        self.assertAlmostEqual(figures["trim_bottom_mv"], -155.0)

    def test_reversed_trim_keeps_its_sign(self):
        print("test: a trim that lowers the threshold keeps its sign, ends swapped with it")
        swapped = {"data_0": 1.5, "data_p": -18.5, "data_m": 21.5, "data_top": -153.5, "data_bottom": 151.5}
        figures = c.trim_figures(swapped)
        self.assertAlmostEqual(figures["trim_lsb_mv"], -2.5)
        self.assertAlmostEqual(figures["trim_top_mv"], -155.0)
        self.assertAlmostEqual(figures["trim_bottom_mv"], 150.0)

    def test_ends_against_the_lsb_fail(self):
        print("test: ends on the wrong sides or short of the LSB codes fail")
        for top, bottom in ((-153.5, 151.5), (151.5, 151.5), (15.0, -153.5), (151.5, -15.0)):
            with self.subTest(top=top, bottom=bottom), self.assertRaises(c.CharError):
                c.trim_figures({**self.KNOWN, "data_top": top, "data_bottom": bottom})

    def test_missing_and_garbled_thresholds_fail(self):
        print("test: missing, nan and flat trim thresholds fail")
        for name in self.KNOWN:
            with self.subTest(missing=name), self.assertRaises(c.CharError):
                c.trim_figures({k: v for k, v in self.KNOWN.items() if k != name})
        with self.assertRaises(c.CharError):
            c.trim_figures({**self.KNOWN, "data_top": float("nan")})
        with self.assertRaises(c.CharError):
            c.trim_figures({**self.KNOWN, "data_p": 1.5, "data_m": 1.5})

    def test_trim_pins(self):
        print("test: trim codes as seven two's complement bits")
        self.assertEqual(c.trim_lines(-64), [f"Vt{k} t{k} 0 {c.level(k == 6)}" for k in range(7)])
        self.assertEqual(c.trim_lines(63), [f"Vt{k} t{k} 0 {c.level(k != 6)}" for k in range(7)])
        self.assertEqual(c.trim_lines(-1), [f"Vt{k} t{k} 0 {c.level(1)}" for k in range(7)])
        for code in (64, -65):
            with self.assertRaises(c.CharError):
                c.trim_lines(code)
        instance = [line for line in c.slicer_bench(0.48, 8, 10.0, 250.0) if line.startswith("Xs ")][0]
        self.assertEqual(instance.split()[4:11], [f"t{k}" for k in range(7)])
        self.assertEqual(instance.split()[11], "q")


class SlicerKick(unittest.TestCase):
    def test_gain_of_a_known_line(self):
        print("test: gain of a pair against its reference, both signs")
        reference = [150.0, -50.0, 40.0, -140.0, 60.0, -160.0, 130.0, 20.0, -30.0, 145.0]
        self.assertAlmostEqual(c.sample_gain([0.93 * x + 4.0 for x in reference], reference), 0.93, places=9)
        self.assertAlmostEqual(c.sample_gain([-0.5 * x - 2.0 for x in reference], reference), -0.5, places=9)
        self.assertAlmostEqual(c.sample_gain(reference, [x / 2 for x in reference]), 2.0, places=9)

    def test_gain_refuses_bad_samples(self):
        print("test: short, unequal, flat and nan samples fail")
        reference = [float(k * k % 7) for k in range(10)]
        with self.assertRaises(c.CharError):
            c.sample_gain(reference[:5], reference[:5])
        with self.assertRaises(c.CharError):
            c.sample_gain(reference, reference[:-1])
        with self.assertRaises(c.CharError):
            c.sample_gain(reference, [3.0] * len(reference))
        with self.assertRaises(c.CharError):
            c.sample_gain(reference[:-1] + [math.nan], reference)

    def test_pair_fit(self):
        print("test: pair against the mid pair now and one UI earlier, both signs")
        now = [150.0, -50.0, 40.0, -140.0, 60.0, -160.0, 130.0, 20.0, -30.0, 145.0]
        earlier = [-20.0] + now[:-1]
        for gain, share in ((0.98, 0.025), (1.02, -0.01)):
            pair = [gain * (x + share * e) - 96.0 for x, e in zip(now, earlier)]
            found_gain, found_share = c.pair_fit(pair, now, earlier)
            self.assertAlmostEqual(found_gain, gain, places=9)
            self.assertAlmostEqual(found_share, share, places=9)
        self.assertEqual([round(v, 12) for v in c.pair_fit(now, now, earlier)], [1.0, 0.0])

    def test_pair_fit_refuses_bad_samples(self):
        print("test: short, unequal, nan and inseparable samples fail")
        now = [float(k * k % 7) for k in range(10)]
        earlier = [float(k % 3) for k in range(10)]
        with self.assertRaises(c.CharError):
            c.pair_fit(now[:5], now[:5], earlier[:5])
        with self.assertRaises(c.CharError):
            c.pair_fit(now, now, earlier[:-1])
        with self.assertRaises(c.CharError):
            c.pair_fit(now[:-1] + [math.nan], now, earlier)
        with self.assertRaises(c.CharError):
            c.pair_fit(now, now, [2 * x for x in now])

    def test_pair_samples(self):
        print("test: pair difference in mV between wave samples")
        wave = {"time": [0.0, 1e-12, 2e-12], "v(hip)": [0.50, 0.52, 0.56], "v(hin)": [0.50, 0.49, 0.47]}
        self.assertEqual([round(v, 9) for v in c.pair_samples(wave, "w", "hip", "hin", [0.5e-12, 2e-12])],
                         [15.0, 90.0])
        with self.assertRaises(c.CharError):
            c.pair_samples(wave, "w", "lop", "lon", [1e-12])

    def test_gray_levels(self):
        print("test: Gray levels with the first bit as MSB")
        self.assertEqual(c.gray_levels([0, 0, 0, 1, 1, 1, 1, 0]), [-3, -1, 1, 3])
        self.assertEqual(c.gray_levels([1, 0, 0, 1]), [3, -1])

    def test_pattern_source(self):
        print("test: pattern source levels, edges and return to zero")
        lines = c.pattern_source_lines([3, -1])
        p = lines[0].split("PWL(")[1].rstrip(")").split()
        n = lines[1].split("PWL(")[1].rstrip(")").split()
        corners = [(float(t.rstrip("p")), float(v)) for t, v in zip(p[0::2], p[1::2])]
        unit = c.SOURCE_OUTER / 3
        edge, ramp = c.CHAIN_EDGE_PS, c.SOURCE_RAMP_PS
        self.assertEqual(corners[1], (edge, c.SOURCE_CM))
        self.assertAlmostEqual(corners[2][0], edge + ramp)
        self.assertAlmostEqual(corners[2][1], c.SOURCE_CM + 1.5 * unit, places=6)
        self.assertAlmostEqual(corners[4][0], edge + c.UI_PS + ramp)
        self.assertAlmostEqual(corners[4][1], c.SOURCE_CM - 0.5 * unit, places=6)
        self.assertAlmostEqual(corners[-1][1], c.SOURCE_CM, places=6)
        self.assertAlmostEqual(float(n[5]), c.SOURCE_CM - 1.5 * unit, places=6)


class Files(unittest.TestCase):
    def test_waveform_checks(self):
        print("test: missing, garbled, short and nan waveforms")
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.txt"
            good.write_text(" time v(a)\n0 0\n1e-12 1\n2e-12 2\n")
            self.assertEqual(c.read_columns(good)["v(a)"], [0.0, 1.0, 2.0])
            with self.assertRaises(c.CharError):
                c.read_columns(good, stop=3e-12)
            with self.assertRaises(c.CharError):
                c.read_columns(Path(folder) / "missing.txt")
            bad = Path(folder) / "bad.txt"
            bad.write_text(" time v(a)\n0 0\n1e-12 x\n2e-12 2\n")
            with self.assertRaises(c.CharError):
                c.read_columns(bad)
            bad.write_text(" time v(a)\n0 0\n1e-12 nan\n2e-12 2\n")
            with self.assertRaises(c.CharError):
                c.read_columns(bad)

    def test_header_values(self):
        print("test: corner header values")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.sp"
            header.write_text(".temp -40\n.param vdd = 0.665 rscale=1.15\n.param cscale={1.15}\n")
            self.assertEqual(c.header_value(header, "temp"), -40.0)
            self.assertEqual(c.header_value(header, "vdd"), 0.665)
            self.assertEqual(c.header_value(header, "rscale"), 1.15)
            self.assertEqual(c.header_value(header, "cscale"), 1.15)
            with self.assertRaises(c.CharError):
                c.header_value(header, "wire_scale")

    def test_runner_refuses_missing_and_nan(self):
        print("test: a missing or nan figure fails the deck")
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n*OPTIONS*\n.control\nop\n" \
                   "let h = v(b)\necho \"half = $&h\"\nBODY\n.endc\n.end\n"
            values, _ = runner.run("ok", deck.replace("BODY", ""), figures=["half"])
            self.assertAlmostEqual(values["half"], 0.5)
            with self.assertRaises(c.CharError):
                runner.run("missing", deck.replace("BODY", ""), figures=["half", "third"])
            with self.assertRaises(c.CharError):
                runner.run("nan", deck.replace("BODY", "echo \"third = nan\""), figures=["third"])

    def test_runner_retry_order(self):
        print("test: source stepping first with the shunt of the next setting, dropped when it keeps failing")
        source, shunted = "noopiter gminsteps=0", "rshunt=1e9 noopiter gminsteps=0"
        works = {1: {"rshunt=1e9 b"}, 2: {shunted}, 3: {"rshunt=1e9 b"}, 4: {"rshunt=1e9 b"},
                 5: {source, shunted, "a", "rshunt=1e9 b"}}
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            setting = deck.read_text().split(".options ")[1].split("\n")[0]
            tried.append((int(deck.stem[-1]), setting, stop_at_fallback))
            if setting in works[int(deck.stem[-1])]:
                return 0, "x = 1\n"
            return 0, "Error: The operating point could not be simulated successfully.\n"
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            for deck in range(1, 6):
                runner.run(f"deck{deck}", "deck\n*OPTIONS*\n.end\n", figures=["x"], retries=("a", "rshunt=1e9 b"),
                           source_first=True)
            self.assertEqual(runner.setting, "rshunt=1e9 b")
        self.assertEqual([(d, s) for d, s, _ in tried],
                         [(1, source), (1, "a"), (1, "rshunt=1e9 b"), (2, shunted), (3, shunted), (3, "rshunt=1e9 b"),
                          (4, shunted), (4, "rshunt=1e9 b"), (5, "rshunt=1e9 b")])
        self.assertEqual([stop for _, _, stop in tried], [True, True, False, True, True, True, True, True, True])
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            tried.clear()
            with self.assertRaises(c.CharError):
                runner.run("deck2", "deck\n*OPTIONS*\n.end\n", figures=["x"], retries=("a", "c"))
            self.assertEqual(tried, [(2, "a", True), (2, "c", False)])
    def test_trial_record_for_each_setting_list(self):
        print("test: the ring dropping its source stepping trial leaves the chain's")
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            setting = deck.read_text().split(".options ")[1].split("\n")[0]
            tried.append((deck.stem, setting))
            if deck.stem.startswith("ring") and setting == "noopiter gminsteps=0":
                return 0, "Error: The operating point could not be simulated successfully.\n"
            return 0, "x = 1\n"
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            for name, retries in (("ring1", ("a",)), ("ring2", ("a",)), ("ring3", ("a",)), ("chain1", ("b",))):
                runner.run(name, "deck\n*OPTIONS*\n.end\n", figures=["x"], retries=retries, source_first=True)
        source = "noopiter gminsteps=0"
        self.assertEqual(tried, [("ring1", source), ("ring1", "a"), ("ring2", source), ("ring2", "a"),
                                 ("ring3", "a"), ("chain1", source)])

    def test_warm_start(self):
        print("test: a deck starts from its neighbour's operating point and goes on cold when that fails")
        log = ("Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
               "----                                   -------\nvdd                                        0.7\n"
               "xvga.tail                             0.123456\nvdd#branch                            -1e-3\n\n")
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            text = deck.read_text()
            tried.append((deck.stem, ".include chain_g00_nodeset.sp" in text, "noopiter" in text))
            if deck.stem == "chain_g02" and "nodeset" in text:
                return 0, "Error: The operating point could not be simulated successfully.\n"
            return 0, "x = 1\n"
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "empty.log").write_text("Error: no such vector\n")
            self.assertIsNone(c.write_nodeset(folder, "empty"))
            with self.assertRaises(OSError):
                c.write_nodeset(folder, "missing")
            (Path(folder) / "chain_g00.log").write_text(log)
            nodeset = c.write_nodeset(folder, "chain_g00")
            self.assertEqual(nodeset, "chain_g00_nodeset.sp")
            self.assertEqual((Path(folder) / nodeset).read_text(),
                             ".nodeset v(vdd)=0.7\n.nodeset v(xvga.tail)=0.123456\n")
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            deck = "chain\n*OPTIONS*\n.tran 1p 10p 0 2p\n.control\nrun\n.endc\n.end\n"
            runner.run("chain_g01", deck, figures=["x"], source_first=True, nodeset=nodeset)
            runner.run("chain_g02", deck, figures=["x"], source_first=True, nodeset=nodeset)
            self.assertEqual(runner.warm, {"converged": 1, "failed": 1})
        self.assertEqual(tried, [("chain_g01", True, False), ("chain_g02", True, False), ("chain_g02", False, True)])

    def test_runner_refines_a_stalled_transient(self):
        print("test: a stalled deck runs again at the next finer step, and later decks of its circuit start there")
        stall_above = {"ring": 2.0, "chain": 0.5}
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            text = deck.read_text()
            limit = float(c.TRAN_LIMIT.search(text).group(2))
            tried.append((deck.stem, limit))
            if limit > stall_above[text.split()[0]]:
                return 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-9: trouble with node \"iref\"\n"
            return 0, "x = 1\n"
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            ring = "ring at band 0\n*OPTIONS*\n.tran 2.0p 900p 0 4.0p\n.control\nrun\n.endc\n.end\n"
            carry = ring.replace(".tran 2.0p 900p 0 4.0p", ".tran 1.0p 1800p 0 2.0p")
            chain = "chain at gain 3\n*OPTIONS*\n.tran 0.9765625p 947.5p 0 2.0p\n.control\nrun\n.endc\n.end\n"
            runner.run("ring_b00_f0000", ring, figures=["x"], retries=("",))
            runner.run("ring_b00_f1023", ring, figures=["x"], retries=("",))
            runner.run("carry_held", carry, figures=["x"], retries=("",))
            with self.assertRaises(c.CharError):
                runner.run("chain_g03", chain, figures=["x"], retries=("",))
        self.assertEqual(tried, [("ring_b00_f0000", 4.0), ("ring_b00_f0000", 3.0), ("ring_b00_f0000", 2.0),
                                 ("ring_b00_f1023", 2.0), ("carry_held", 2.0), ("chain_g03", 2.0),
                                 ("chain_g03", 1.5), ("chain_g03", 1.0)])

    def test_stalled_deck_keeps_its_nodeset(self):
        print("test: a stalled deck that started from a nodeset starts from it again at the finer step")
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            text = deck.read_text()
            limit = float(c.TRAN_LIMIT.search(text).group(2))
            tried.append((limit, ".include warm_nodeset.sp\n.control" in text))
            if limit > 3.0:
                return 1, "doAnalyses: TRAN:  Timestep too small; time = 3.6e-10: trouble with node \"iref\"\n"
            return 0, "x = 1\n"
        with tempfile.TemporaryDirectory() as folder:
            runner = c.Runner(SimpleNamespace(workdir=folder))
            runner.ngspice = fake_ngspice
            deck = "ring with the lane's clock loads\n*OPTIONS*\n.tran 2.0p 2858p 0 4.0p\n.control\nrun\n.endc\n.end\n"
            runner.run("clocks_lane", deck, figures=["x"], retries=("gminsteps=0",), nodeset="warm_nodeset.sp")
        self.assertEqual(tried, [(4.0, True), (3.0, True)])

    def test_corner_step_limit(self):
        print("test: ring decks start at the corner's step limit, other circuits at their own")
        tried = []

        def fake_ngspice(deck, stop_at_fallback):
            tried.append((deck.stem, float(c.TRAN_LIMIT.search(deck.read_text()).group(2))))
            return 0, "x = 1\n"
        ring = "ring at band 0\n*OPTIONS*\n.tran 2.0p 900p 0 4.0p\n.control\nrun\n.endc\n.end\n"
        latency = ring.replace("ring at band 0", "deserialiser latency")
        for corner, limit, latency_limit in (("ff_cold", 2.0, 2.0), ("tt", 3.0, 3.0), ("ss_hot", 4.0, 4.0)):
            tried.clear()
            with tempfile.TemporaryDirectory() as folder:
                runner = c.Runner(SimpleNamespace(workdir=folder, corner=corner))
                runner.ngspice = fake_ngspice
                runner.run("ring_b00_f0000", ring, figures=["x"], retries=("",))
                runner.run("clocks_latency", latency, figures=["x"], retries=("",))
            self.assertEqual(tried, [("ring_b00_f0000", limit), ("clocks_latency", latency_limit)])

    def test_step_limit_and_kind(self):
        print("test: step limit of a .tran line and the cost kind of a deck")
        self.assertEqual(c.with_limit(".tran 2.0p 1049p 0 4.0p\nrun\n", 2.0), ".tran 1p 1049p 0 2p\nrun\n")
        self.assertEqual(c.with_limit(".tran 0.9765625p 947.5000p 0 2.0p", 1.0), ".tran 0.5p 947.5000p 0 1p")
        self.assertEqual(c.with_limit("tran 0.5p 130p", 1.0), "tran 0.5p 130p")
        for name, kind in (("ring_b03_f1023", "ring"), ("carry_step", "carry"), ("chain_g07", "chain"),
                           ("chain_g07_sweep", "chain_sweep"), ("slicer_th_data_p", "slicer_th"),
                           ("slicer_aperture_minus", "slicer_aperture"), ("ladder_op", "ladder")):
            self.assertEqual(c.deck_kind(name), kind)
        output = "Total iterations = 120\nTransient iterations = 100\nTransient timepoints = 40\n"
        self.assertEqual(c.solver_counts(output), {"iterations": 120, "tran_iterations": 100, "timepoints": 40})
        self.assertEqual(c.solver_counts("no counts"), {})
        self.assertEqual(c.with_counts("x\n.control\nrun\n.endc\n.end\n"), "x\n.control\nrun\nrusage all\n.endc\n.end\n")

if __name__ == "__main__":
    unittest.main(verbosity=1)
