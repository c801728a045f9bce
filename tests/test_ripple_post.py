"""Ripple post-processing tests"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ripple_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 50e-9


def square(time, start=2e-6, period=PERIOD):
    """0 to 1 square of the bench, 1 ns edges, from start."""
    half = period / 2
    phase = np.mod(time - start, period)
    level = np.interp(phase, [0, 1e-9, half, half + 1e-9, period], [0, 1, 1, 0, 0])
    return np.where(time < start, 0.0, level)


def square_time(stop=16e-6, start=2e-6, period=PERIOD):
    """Sample times on every corner of the square, plus a coarse lead-in."""
    half = period / 2
    corners = start + np.arange(round((stop - start) / period))[:, None] * period + [0, 1e-9, half, half + 1e-9]
    return np.concatenate([np.linspace(0, start, 20, endpoint=False), corners.ravel(), [stop]])


def write_run(folder, shift, swing=0.4e-3, supply=0.1, late=None):
    """Write ripple.txt: VREF with the square shifted by shift, the quiet copy at 0.6 V.
    late, if given, replaces the shift from the last window's start on."""
    time = square_time()
    level = square(time)
    offset = np.where(time < 2e-6, 0.0, shift)
    if late is not None:
        offset = np.where(time >= ripple_post.MEAN_START, late, offset)
    vref = 0.6 + offset + swing * (level - 0.5) * (time >= 2e-6)
    vdd = 1.8 + supply * level
    quiet = np.full_like(time, 0.6)
    with open(os.path.join(folder, "ripple.txt"), "w") as handle:
        for row in zip(time, vref, time, vdd, time, quiet):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_main(folder):
    """Run the post script on folder and return its printed figures."""
    old = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    out = io.StringIO()
    try:
        with contextlib.redirect_stdout(out):
            ripple_post.main()
    finally:
        if old is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = old
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


class WindowMean(unittest.TestCase):
    def test_square_on_offset(self):
        time = square_time()
        wave = 0.5993 + 0.8e-3 * (square(time) - 0.5)
        got = ripple_post.window_mean(time, wave, 12e-6, 16e-6)
        self.assertAlmostEqual(got, 0.5993, delta=1e-12)
        print(f"  square on 0.5993 V averages to {got:.9f} V", file=sys.stderr)

    def test_unequal_halves(self):
        time = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
        wave = np.array([1.0, 1.0, 4.0, 4.0])
        self.assertAlmostEqual(ripple_post.window_mean(time, wave, 0.0, 4.0), 3.25, delta=1e-8)
        self.assertAlmostEqual(ripple_post.window_mean(time, wave, 0.5, 2.0), 3.0, delta=1e-8)

    def test_bad_windows_raise(self):
        time = square_time()
        wave = square(time)
        for start, stop in ((12e-6, 17e-6), (-1e-6, 5e-6), (13e-6, 12e-6)):
            with self.subTest(start=start), self.assertRaises(ValueError):
                ripple_post.window_mean(time, wave, start, stop)
        with self.assertRaises(ValueError):
            ripple_post.window_mean(time[::-1], wave, 12e-6, 16e-6)


class MeanShift(unittest.TestCase):
    def test_sign_and_size(self):
        time = square_time()
        quiet = np.full_like(time, 0.6)
        for shift in (-0.5e-3, 0.3e-3):
            with_square = 0.6 + shift + 0.8e-3 * (square(time) - 0.5)
            got = ripple_post.mean_shift(time, with_square, quiet, 12e-6, 16e-6)
            self.assertAlmostEqual(got, shift, delta=1e-12)
            back = ripple_post.mean_shift(time, quiet, with_square, 12e-6, 16e-6)
            self.assertAlmostEqual(back, -shift, delta=1e-12)
            print(f"  shift {shift * 1e3:+.2f} mV read as {got * 1e3:+.6f} mV", file=sys.stderr)

    def test_slow_square_whole_periods(self):
        period = 400e-9
        time = square_time(period=period)
        quiet = np.full_like(time, 0.6)
        with_square = 0.6 - 0.2e-3 + 3e-3 * (square(time, period=period) - 0.5)
        got = ripple_post.mean_shift(time, with_square, quiet, ripple_post.MEAN_START, ripple_post.STOP)
        self.assertAlmostEqual(got, -0.2e-3, delta=1e-12)
        early = ripple_post.mean_shift(time, with_square, quiet, ripple_post.EARLY_START, ripple_post.MEAN_START)
        self.assertAlmostEqual(early, -0.2e-3, delta=1e-12)
        print(f"  2.5 MHz square, shift read as {got * 1e3:+.6f} mV", file=sys.stderr)


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_shift_both_signs(self):
        for shift, pp in ((-0.5e-3, 0.4), (0.3e-3, 0.9)):
            write_run(self.folder, shift, swing=pp * 1e-3)
            figures = run_main(self.folder)
            self.assertAlmostEqual(figures["vref_shift_mv"], shift * 1e3, delta=1e-6)
            self.assertAlmostEqual(figures["vref_shift_abs_mv"], abs(shift) * 1e3, delta=1e-6)
            self.assertAlmostEqual(figures["vref_pp_mv"], pp, delta=1e-6)
            self.assertAlmostEqual(figures["vdd_pp_mv"], 100, delta=1e-6)
            print(f"  main reads {figures['vref_shift_mv']:+.4f} mV", file=sys.stderr)

    def test_unsettled_run_fails(self):
        write_run(self.folder, -0.5e-3, late=-0.3e-3)
        with self.assertRaises(SystemExit):
            run_main(self.folder)

    def test_missing_square_fails(self):
        write_run(self.folder, -0.5e-3, supply=0.05)
        with self.assertRaises(SystemExit):
            run_main(self.folder)

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaises(ValueError):
            run_main(self.folder)
        for name in ("ripple_garbled.txt", "ripple_two_vectors.txt"):
            shutil.copy(os.path.join(CASES, name), os.path.join(self.folder, "ripple.txt"))
            with self.subTest(name), self.assertRaises(ValueError):
                run_main(self.folder)


if __name__ == "__main__":
    unittest.main()
