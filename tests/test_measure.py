"""Measurement tests"""

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from spancal.measure import (box_tc_ppm, drop_repeated_times, figure_line,  # noqa: E402
                             middlebrook, peak_to_peak, phase_margin,
                             read_wrdata, sar_search, settle_time,
                             sweep_spread, tilt_ppm, balance, rss)

CASES = os.path.join(os.path.dirname(__file__), "cases")
TWO_PI = 2 * math.pi


def say(name, value):
    print("  " + figure_line(name, value), file=sys.stderr, flush=True)


def case(name):
    return os.path.join(CASES, name)


class ReadWrdata(unittest.TestCase):
    def test_header_file(self):
        d = read_wrdata(case("wrdata_good.txt"), ["v(vref)", "i(vsup)"])
        np.testing.assert_array_equal(d["time"], [0, 1e-6, 2e-6, 3e-6])
        np.testing.assert_array_equal(d["v(vref)"], [0, 0.3, 0.595, 0.6001])
        np.testing.assert_array_equal(d["i(vsup)"],
                                      [-1e-7, -2.5e-6, -1.2e-6, -1.1e-6])
        d = read_wrdata(case("wrdata_good.txt"), ["V(VREF)", "I(VSUP)"])
        self.assertEqual(d["V(VREF)"][3], 0.6001)
        say("wrdata rows", len(d["time"]))

    def test_plain_file_with_blank_line(self):
        d = read_wrdata(case("wrdata_plain.txt"), ["v(vdd)", "v(ramp)"])
        np.testing.assert_array_equal(d["time"], [0, 5e-7, 1e-6])
        np.testing.assert_array_equal(d["v(ramp)"], [0, 1.0, 1.8])
        np.testing.assert_array_equal(d["v(vdd)"], [1.8, 1.8, 1.8])

    def test_bad_files_raise(self):
        names = ["v(vref)", "i(vsup)"]
        for name in ["wrdata_missing.txt", "wrdata_empty.txt",
                     "wrdata_garbled.txt", "wrdata_short.txt",
                     "wrdata_nan.txt", "wrdata_scale.txt"]:
            with self.subTest(name), self.assertRaises(ValueError):
                read_wrdata(case(name), names)
        for wrong in (["i(vsup)", "v(vref)"], ["v(vref)"],
                      ["v(vref)", "i(vsup)", "v(x)"]):
            with self.subTest(wrong), self.assertRaises(ValueError):
                read_wrdata(case("wrdata_good.txt"), wrong)
        say("bad wrdata files rejected", 9)


class BoxTc(unittest.TestCase):
    T = np.arange(-40.0, 126.0)                     # 1 degC steps, holds 27

    def test_parabola(self):
        v = 0.6 - 1e-6 * (self.T - 50) ** 2         # top 0.6 at 50, low at -40
        want = 0.0081 / ((0.6 - 1e-6 * 23 ** 2) * 165) * 1e6
        got = box_tc_ppm(self.T, v)
        self.assertAlmostEqual(got, want, delta=1e-9 * want)
        # the nominal taken at an end would give 82.94 or 82.25, not 81.89
        self.assertGreater(abs(want - 0.0081 / (0.5919 * 165) * 1e6), 0.5)
        order = np.random.default_rng(1).permutation(self.T.size)
        self.assertAlmostEqual(box_tc_ppm(self.T[order], v[order]), got, 12)
        say("box tc parabola ppm", got)

    def test_both_slopes_and_interpolated_nominal(self):
        up = box_tc_ppm(self.T, 0.6 + 1e-5 * (self.T - 27))
        down = box_tc_ppm(self.T, 0.6 - 1e-5 * (self.T - 27))
        self.assertAlmostEqual(up, 1e-5 / 0.6 * 1e6, 9)
        self.assertAlmostEqual(down, up, 9)
        got = box_tc_ppm([-40, 20, 30, 125], [0.59, 0.6, 0.61, 0.58])
        self.assertAlmostEqual(got, 0.03 / (0.607 * 165) * 1e6, 9)
        say("box tc line ppm", up)

    def test_bad_input_raises(self):
        for t, v, nom in [([0, 50], [0.6, 0.6], 27),
                          ([0, 27, 50], [0.6, 0.6], 27),
                          ([0, 27, 27, 50], [0.6] * 4, 27),
                          ([0, 27, 50], [0.6] * 3, 60),
                          ([0, 27, 50], [0.6, math.nan, 0.6], 27),
                          ([0, 27, 50], [0.6, -0.1, 0.6], 27)]:
            with self.subTest(t=t, v=v), self.assertRaises(ValueError):
                box_tc_ppm(t, v, nom)


class Tilt(unittest.TestCase):
    T = np.arange(-40.0, 101.0, 5.0)

    def test_line_both_signs(self):
        up = tilt_ppm(self.T, 0.6 + 2e-5 * (self.T - 27))
        down = tilt_ppm(self.T, 0.6 - 2e-5 * (self.T - 27))
        self.assertAlmostEqual(up, 2e-5 / 0.6 * 1e6, 9)
        self.assertAlmostEqual(down, -up, 9)
        say("tilt of a line ppm", up)

    def test_bow_has_no_tilt_and_order_does_not_matter(self):
        # a bow symmetric about the middle of the range leaves the ends equal
        bow = 0.6 - 1e-7 * (self.T - 30) ** 2
        self.assertAlmostEqual(tilt_ppm(self.T, bow), 0.0, 9)
        line = 0.6 + 1e-5 * (self.T - 27)
        order = np.random.default_rng(2).permutation(self.T.size)
        self.assertAlmostEqual(tilt_ppm(self.T[order], line[order]), tilt_ppm(self.T, line), 12)

    def test_nominal_interpolated(self):
        got = tilt_ppm([-40, 20, 30, 100], [0.59, 0.6, 0.61, 0.62])
        self.assertAlmostEqual(got, 0.03 / (0.607 * 140) * 1e6, 9)

    def test_bad_input_raises(self):
        for t, v, nom in [([0, 50], [0.6], 27),
                          ([27], [0.6], 27),
                          ([0, 27, 27, 50], [0.6] * 4, 27),
                          ([0, 27, 50], [0.6] * 3, 60),
                          ([0, 27, 50], [0.6, math.nan, 0.6], 27),
                          ([0, 27, 50], [0.6, -0.1, 0.6], 27)]:
            with self.subTest(t=t, v=v), self.assertRaises(ValueError):
                tilt_ppm(t, v, nom)


class Rss(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(rss([3.0, -4.0]), 5.0, places=12)
        self.assertEqual(rss([]), 0.0)


class Balance(unittest.TestCase):
    def test_crossing(self):
        codes = np.arange(32)
        for centre in (12.25, 3.9, 27.6):
            found = balance(0.6 + (codes - centre) * 1e-3, 0.6 - (codes - centre) * 2e-3, codes)
            say(f"crossing at {centre} found at", found)
            self.assertAlmostEqual(found, centre, places=9)

    def test_two_codes_extrapolate(self):
        # a shifted device can move the crossing outside the two codes
        found = balance([0.600, 0.603], [0.590, 0.587], [15, 16])
        self.assertAlmostEqual(found, 15 - 10 / 6, places=9)

    def test_wrong_sign_fails(self):
        codes = np.arange(32)
        with self.assertRaises(ValueError):
            balance(0.6 - codes * 1e-3, 0.6 + codes * 1e-3, codes)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            balance([0.6], [0.6], [3])
        with self.assertRaises(ValueError):
            balance([0.6, np.nan], [0.6, 0.5], [3, 4])


class SettleTime(unittest.TestCase):
    t = np.arange(9.0)
    over = [0, 0.5, 1.005, 0.95, 1.0, 1.04, 1.0, 1.002, 0.999]
    under = [0, 0.5, 1.005, 0.95, 1.0, 0.96, 1.0, 1.002, 0.999]

    def test_overshoot_and_undershoot(self):
        # last leaves the 1 % band at t=5; the band edge is reached 3/4 on;
        # a 2 % band gives 5.5, the wrong edge 6.25, the first entry 1.97
        for v, tol, want in [(self.over, 0.01, 5.75),
                             (self.under, 0.01, 5.75),
                             (self.over, 0.02, 5.5)]:
            self.assertAlmostEqual(settle_time(self.t, v, 1.0, tol), want)
        self.assertAlmostEqual(
            settle_time([0, 1, 2, 3, 4], [0, -0.3, -0.52, -0.5, -0.5], -0.5,
                        0.02), 2.5)
        say("settle overshoot", settle_time(self.t, self.over, 1.0, 0.01))

    def test_start(self):
        self.assertEqual(settle_time(self.t, self.over, 1.0, 0.01, 6.5), 6.5)
        self.assertAlmostEqual(
            settle_time(self.t, self.over, 1.0, 0.01, 5.5), 5.75)
        self.assertAlmostEqual(
            settle_time(self.t, self.over, 1.0, 0.01, 2.0), 5.75)

    def test_exponential(self):
        t = np.linspace(0, 10e-6, 10001)
        got = settle_time(t, 0.6 * (1 - np.exp(-t / 1e-6)), 0.6, 1e-3)
        self.assertAlmostEqual(got, 1e-6 * math.log(1000), delta=1e-11)
        say("settle exponential s", got)

    def test_bad_input_raises(self):
        for t, v in [(self.t, self.over[:-1] + [1.5]), ([], []),
                     ([0, 1, 2], [1, 1]), ([0, 2, 1], [1, 1, 1]),
                     ([0, 1, 2], [1, math.inf, 1])]:
            with self.subTest(v=v), self.assertRaises(ValueError):
                settle_time(t, v, 1.0, 0.01)


class PeakToPeak(unittest.TestCase):
    t = np.arange(11.0)
    v = np.array([100, -100, 0.1, 0.5, 0.2, 0.3, 0.0, 0.4, -50, 50, 7])

    def test_window_ignores_outside(self):
        self.assertAlmostEqual(peak_to_peak(self.t, self.v, 2, 7), 0.5)
        flipped = self.v.copy()
        flipped[2:8] = flipped[2:8][::-1]           # min now before max
        self.assertAlmostEqual(peak_to_peak(self.t, flipped, 2, 7), 0.5)
        say("peak to peak", peak_to_peak(self.t, self.v, 2, 7))

    def test_interpolated_edges(self):
        # -49.95 at t=1.5 and -24.8 at t=7.5 join the window
        self.assertAlmostEqual(peak_to_peak(self.t, self.v, 1.5, 7.5), 50.45)
        self.assertAlmostEqual(peak_to_peak(self.t, self.v, 2.5, 7.5), 25.3)

    def test_bad_input_raises(self):
        for a, b in [(2.2, 2.8), (2.5, 3.5), (7, 2), (-1, 5), (5, 11)]:
            with self.subTest(window=(a, b)), self.assertRaises(ValueError):
                peak_to_peak(self.t, self.v, a, b)
        with self.assertRaises(ValueError):
            peak_to_peak([0, 1, 2], [0, math.nan, 1], 0, 2)


class SweepSpread(unittest.TestCase):
    temps = np.arange(-40.0, 101.0, 5.0)
    up = 0.6 + 1e-3 * ((temps - 27) / 70) ** 2

    def test_down_sweep_read_in_either_order(self):
        down = self.up.copy()
        down[3] += 30e-6
        down[20] -= 70e-6
        self.assertAlmostEqual(sweep_spread(self.temps, self.up, self.temps[::-1], down[::-1]), 70e-6)
        self.assertAlmostEqual(sweep_spread(self.temps[::-1], down[::-1], self.temps, self.up), 70e-6)
        say("sweep spread", sweep_spread(self.temps, self.up, self.temps, down))

    def test_equal_sweeps(self):
        self.assertEqual(sweep_spread(self.temps, self.up, self.temps, self.up), 0.0)

    def test_bad_input_raises(self):
        with self.assertRaises(ValueError):
            sweep_spread(self.temps, self.up, self.temps[:-1], self.up[:-1])
        with self.assertRaises(ValueError):
            sweep_spread(self.temps, self.up, self.temps + 1, self.up)
        with self.assertRaises(ValueError):
            sweep_spread(self.temps, self.up[:-1], self.temps, self.up)
        nan = self.up.copy()
        nan[4] = math.nan
        with self.assertRaises(ValueError):
            sweep_spread(self.temps, self.up, self.temps, nan)


class RepeatedTimes(unittest.TestCase):
    def test_last_of_each_repeat_is_kept(self):
        wave = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "vref": np.array([0.1, 0.2, 0.3, 0.4, 0.5])}
        kept = drop_repeated_times(wave)
        self.assertEqual(list(kept["time"]), [0.0, 1.0, 2.0])
        self.assertEqual(list(kept["vref"]), [0.1, 0.4, 0.5])
        say("repeated times", len(wave["time"]) - len(kept["time"]))

    def test_plain_wave_unchanged(self):
        wave = {"time": np.array([0.0, 1.0, 2.0]), "vref": np.array([0.3, 0.1, 0.2])}
        self.assertEqual(list(drop_repeated_times(wave)["vref"]), [0.3, 0.1, 0.2])

    def test_backwards_or_bad_time_raises(self):
        with self.assertRaises(ValueError):
            drop_repeated_times({"time": np.array([0.0, 2.0, 1.0]), "vref": np.zeros(3)})
        with self.assertRaises(ValueError):
            drop_repeated_times({"time": np.array([0.0, math.nan, 1.0]), "vref": np.zeros(3)})


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


class LoopGain(unittest.TestCase):
    f = np.logspace(0, 8, 8001)

    def test_middlebrook_recovers_t(self):
        self.assertAlmostEqual(middlebrook([3.0], [5.0])[0], 1.4)
        t = two_pole(self.f, 1000, TWO_PI * 100, TWO_PI * 1e5)
        r = 0.1 * (1 + 1j * self.f / 1e4)           # Zs/Zl at the break point
        tv, ti = t * (1 + r) + r, t * (1 + 1 / r) + 1 / r
        np.testing.assert_allclose(middlebrook(tv, ti), t, rtol=1e-9)
        for a, b in [([1, 2], [1]), ([1, math.nan], [1, 1]), ([-1], [-1])]:
            with self.subTest(a=a, b=b), self.assertRaises(ValueError):
                middlebrook(a, b)
        say("middlebrook T(3, 5)", middlebrook([3.0], [5.0])[0].real)

    def test_two_pole(self):
        a0, p1, p2 = 1000, TWO_PI * 100, TWO_PI * 1e5
        # |T| = 1: x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, x = w^2
        a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
        wu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        want = 180 - math.degrees(math.atan(wu / p1) + math.atan(wu / p2))
        pm, fu = phase_margin(self.f, two_pole(self.f, a0, p1, p2))
        self.assertAlmostEqual(pm, want, delta=1e-4)          # 51.90 deg
        self.assertAlmostEqual(fu, wu / TWO_PI, delta=1e-5 * fu)
        say("two-pole pm deg", pm)

    def test_one_pole_and_unwrapped_three_pole(self):
        p = TWO_PI * 10
        pm, fu = phase_margin(self.f, 1000 / (1 + 2j * np.pi * self.f / p))
        want = 180 - math.degrees(math.atan(math.sqrt(1e6 - 1)))
        self.assertAlmostEqual(pm, want, delta=1e-4)          # 90.06 deg
        self.assertAlmostEqual(fu, 10 * math.sqrt(1e6 - 1), delta=1e-5 * fu)
        # three poles: the phase at unity is -232.7 deg, so PM is -52.7 deg
        t = 100 / (1 + 2j * np.pi * self.f / (TWO_PI * 1e3)) ** 3
        x = math.sqrt(100 ** (2 / 3) - 1)
        pm, fu = phase_margin(self.f, t)
        self.assertAlmostEqual(pm, 180 - 3 * math.degrees(math.atan(x)),
                               delta=1e-4)
        say("three-pole pm deg", pm)

    def test_first_of_two_crossings(self):
        lf = np.linspace(0, 6, 601)
        mag = 10 ** np.interp(lf, [0, 3, 4, 5, 6], [2, -1, 1, -1, -2])
        f = 10 ** lf           # |T| falls through 1 at 1e2, again at 10^4.5
        # phase falling (PM 110 then 60) and rising (PM 70 then 120)
        for slope, p0, want in [(-20, -30, 110.0), (20, -150, 70.0)]:
            t = mag * np.exp(1j * np.radians(p0 + slope * lf))
            pm, fu = phase_margin(f, t)
            self.assertAlmostEqual(pm, want, delta=1e-6)
            self.assertAlmostEqual(fu, 100.0, delta=1e-6)
        say("first crossing pm deg", pm)

    def test_bad_input_raises(self):
        f = self.f
        rises = 10 ** np.interp(np.log10(f), [0, 4, 8], [-1, 1, -1]) + 0j
        one = 1e3 / (1 + 1j * f)
        for ff, t in [(f, 0.5 / (1 + 1j * f)), (f, rises),
                      (f, np.full(f.size, 1e3 + 0j)),
                      (f[:-1], one), (f[::-1], one),
                      ([1, 2, 3], [10, math.nan, 0.1])]:
            with self.assertRaises(ValueError):
                phase_margin(ff, t)


class SarAndFigures(unittest.TestCase):
    def test_sar_threshold_every_code(self):
        for n in range(32):
            self.assertEqual(sar_search(lambda c: c <= n), n)
        calls = []
        sar_search(lambda c: calls.append(c) or c <= 19)
        self.assertEqual(calls, [16, 24, 20, 18, 19])         # MSB first
        self.assertEqual(sar_search(lambda c: c <= 5, bits=3), 5)
        self.assertEqual(sar_search(lambda c: True, bits=3), 7)
        say("sar code for 19", sar_search(lambda c: c <= 19))

    def test_sar_offset_both_polarities(self):
        # trim lowers a +13.7 mV offset 1 mV a code, or raises a -13.7 mV one
        self.assertEqual(sar_search(lambda c: 13.7e-3 - 1e-3 * c >= 0), 13)
        self.assertEqual(sar_search(lambda c: -13.7e-3 + 1e-3 * c <= 0), 13)
        with self.assertRaises(ValueError):
            sar_search(lambda c: True, bits=0)

    def test_figure_line(self):
        self.assertEqual(figure_line("vref", 0.6001234567), "vref = 0.600123")
        self.assertEqual(figure_line("ibias", np.float64(1.5e-7)),
                         "ibias = 1.5e-07")
        for bad in (math.nan, math.inf, None, "x"):
            with self.subTest(bad), self.assertRaises(ValueError):
                figure_line("v", bad)


if __name__ == "__main__":
    unittest.main(verbosity=2)
