"""Calibrate transient figure tests"""

import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import calibrate_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "calibrate")
VDD = 1.8
DONE = 100e-6
STEP = 10e-9


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


def power_up(sample_opens, track_opens, motions, end=140e-6, tau=0.5e-6, settle_tau=3e-6,
             code=0b01111, final=0.5993, late=0.0):
    """A calibration whose VREF moves by the given amount in the clock before each opening.

    Before each opening VREF decays exponentially onto final, scaled so that
    its change over the 0.5 us before the read point is the given motion, and
    the sample right at the opening carries a 5 mV kick that must not count.
    The switches open between two samples of the grid, close again 6.5 us
    (sample) or 1 us (track) later, and stay open after the last opening.
    After done VREF falls from final + 2 mV with settle_tau, and 'late' moves
    it once more between the read window and the check window.
    """
    time = np.arange(0.0, end + STEP / 2, STEP)
    vref = np.full(time.size, final)
    lead = calibrate_post.MOTION_LEAD + STEP / 2
    openings = sorted([(t, "sample") for t in sample_opens] + [(t, "track") for t in track_opens])
    previous = 12e-6
    for (opening, _), motion in zip(openings, motions):
        span = (time >= previous) & (time < opening)
        scale = motion / (math.exp(-lead / tau) - math.exp(-(lead + 0.5e-6) / tau))
        vref[span] = final + scale * np.exp(-(opening - time[span]) / tau)
        vref[np.argmin(np.abs(time - opening))] -= 5e-3
        previous = opening + STEP

    switches = {}
    for name, opens, gap in (("sample", sample_opens, 6.5e-6), ("track", track_opens, 1e-6)):
        high = (time >= 12e-6) & (time < max(opens))
        for opening in opens:
            high &= ~((time >= opening) & (time < opening + gap))
        switches[name] = np.where(high, VDD, 0.0)

    after = time >= DONE
    vref[after] = final + 2e-3 * np.exp(-(time[after] - DONE) / settle_tau)
    vref[time >= DONE + 22.5e-6] += late
    vref[time < 1e-6] = 0.0

    done = np.where(after, VDD, 0.0)
    bits = {f"code{4 - index}": np.full(time.size, VDD * (code >> (4 - index) & 1)) for index in range(5)}
    return {"time": time, "vref": vref, "done": done, "half": done.copy(),
            "isup": np.full(time.size, -31.3e-6), **switches, **bits}


SAMPLE_OPENS = [48.0e-6, 59.5e-6, 71.0e-6, 82.5e-6, 94.0e-6]
TRACK_OPENS = [53.5e-6, 65.0e-6, 76.5e-6, 88.0e-6, 99.5e-6]


class Windows(unittest.TestCase):
    def test_mean_of_a_ramp(self):
        say("window mean of a ramp between samples")
        time = np.array([0.0, 1.0, 3.0, 4.0])
        values = np.array([0.0, 1.0, 3.0, 4.0])
        self.assertAlmostEqual(calibrate_post.window_mean(time, values, 0.5, 2.5), 1.5)
        # trapezoids between the samples of the square
        self.assertAlmostEqual(calibrate_post.window_mean(time, values ** 2, 0.0, 4.0), 5.75, places=9)

    def test_window_outside_the_run(self):
        say("a window past the end of the run fails")
        time = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            calibrate_post.window_mean(time, time, 0.5, 1.2)
        with self.assertRaises(ValueError):
            calibrate_post.window_mean(time, time, 0.6, 0.5)

    def test_edges(self):
        say("falling edges only, interpolated")
        time = np.arange(8.0)
        values = np.array([0, 2, 2, 0, 0, 2, 1, 0], dtype=float)
        np.testing.assert_allclose(calibrate_post.falling_edges(time, values, 1.0), [2.5, 6.0])
        self.assertAlmostEqual(calibrate_post.rising_edge(time, np.array([0, 2, 0, 0, 1, 3, 3, 3.0]), 1.5), 4.25)
        with self.assertRaises(ValueError):
            calibrate_post.rising_edge(time, values, 1.0)


class Figures(unittest.TestCase):
    def test_known_motion_in_both_orders(self):
        motions = [0.05e-3, 0.21e-3, 0.12e-3, 0.08e-3, 0.02e-3, 0.04e-3, 0.03e-3, 0.06e-3, 0.01e-3, 0.30e-3]
        found = calibrate_post.calibration_figures(power_up(SAMPLE_OPENS, TRACK_OPENS, motions))
        say(f"motion {found['vref_motion_mv']:.3f} mV, sample {found['sample_motion_mv']:.3f}, "
            f"track {found['track_motion_mv']:.3f}")
        self.assertAlmostEqual(found["sample_motion_mv"], 0.12, delta=0.005)
        self.assertAlmostEqual(found["track_motion_mv"], 0.30, delta=0.005)
        self.assertAlmostEqual(found["vref_motion_mv"], 0.30, delta=0.005)

        found = calibrate_post.calibration_figures(power_up(SAMPLE_OPENS, TRACK_OPENS, motions[::-1]))
        self.assertAlmostEqual(found["sample_motion_mv"], 0.30, delta=0.005)
        self.assertAlmostEqual(found["track_motion_mv"], 0.12, delta=0.005)
        self.assertAlmostEqual(found["vref_motion_mv"], 0.30, delta=0.005)

    def test_read_after_done(self):
        found = calibrate_post.calibration_figures(power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10))
        say(f"done {found['done_us']:.2f} us, VREF {found['vref_v']:.5f} V, change {found['vref_change_mv']:.4f} mV")
        # mean of 2 mV exp(-t / 3 us) over 15 to 20 us after done
        expected = 0.5993 + 2e-3 * 3e-6 * (math.exp(-5) - math.exp(-20 / 3)) / 5e-6
        self.assertAlmostEqual(found["vref_v"], expected, delta=2e-7)
        self.assertAlmostEqual(found["done_us"], 100.0, delta=0.01)
        self.assertLess(found["vref_change_mv"], 0.02)
        self.assertAlmostEqual(found["idd_ua"], 31.3, delta=1e-6)
        self.assertEqual(found["code"], 15)
        self.assertEqual(found["half"], 1)
        self.assertAlmostEqual(found["settle_us"], 100.0, delta=0.01)

        found = calibrate_post.calibration_figures(
            power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10, code=0b10010, late=0.25e-3))
        self.assertAlmostEqual(found["vref_change_mv"], 0.25, delta=0.01)
        self.assertEqual(found["code"], 18)

    def test_slow_vref_sets_the_settle_time(self):
        found = calibrate_post.calibration_figures(
            power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10, settle_tau=4e-6))
        # 2 mV exp(-t / 4 us) falls to 1 % of 0.6 V at 4 us ln(2 / 6) after done, so done sets it
        self.assertAlmostEqual(found["settle_us"], 100.0, delta=0.01)
        wave = power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10, settle_tau=4e-6)
        wave["vref"][wave["time"] >= DONE] += 10e-3 * np.exp(-(wave["time"][wave["time"] >= DONE] - DONE) / 4e-6)
        found = calibrate_post.calibration_figures(wave)
        # 12 mV exp(-t / 4 us) enters the band of 1 % about its mean over 15 to 20 us after done
        read = 0.5993 + 12e-3 * 4 / 5 * (math.exp(-15 / 4) - math.exp(-5))
        expected = 100.0 + 4 * math.log(12e-3 / (0.01 * read + read - 0.5993))
        say(f"settle {found['settle_us']:.3f} us with 12 mV left at done, expected {expected:.3f} us")
        self.assertAlmostEqual(found["settle_us"], expected, delta=0.02)

    def test_wrong_opening_counts_fail(self):
        say("a missing or extra opening before done fails")
        with self.assertRaises(ValueError):
            calibrate_post.calibration_figures(power_up(SAMPLE_OPENS[:4], TRACK_OPENS, [0.1e-3] * 9))
        with self.assertRaises(ValueError):
            calibrate_post.calibration_figures(
                power_up(SAMPLE_OPENS, sorted(TRACK_OPENS + [70e-6]), [0.1e-3] * 11))

    def test_short_run_and_no_done_fail(self):
        say("a run that ends before the check window, and done that never rises, fail")
        with self.assertRaises(ValueError):
            calibrate_post.calibration_figures(power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10, end=125e-6))
        wave = power_up(SAMPLE_OPENS, TRACK_OPENS, [0.1e-3] * 10)
        wave["done"][:] = 0.0
        with self.assertRaises(ValueError):
            calibrate_post.calibration_figures(wave)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def copy(self, main, hold):
        shutil.copy(os.path.join(CASES, main), os.path.join(self.folder, "calibrate.txt"))
        if hold:
            shutil.copy(os.path.join(CASES, hold), os.path.join(self.folder, "calibrate_hold.txt"))

    def test_both_files_joined(self):
        say("both files read on one time scale, repeated times dropped")
        self.copy("main_good.txt", "hold_good.txt")
        wave = calibrate_post.read_waves(self.folder)
        np.testing.assert_array_equal(wave["time"], [0, 1e-6, 2e-6, 3e-6])
        np.testing.assert_array_equal(wave["track"], [0, 1.8, 1.8, 0])
        np.testing.assert_array_equal(wave["vref"], [0, 0.3, 0.61, 0.6])

    def test_bad_pairs_fail(self):
        say("a missing, garbled or misaligned hold file fails")
        for hold in (None, "hold_garbled.txt", "hold_shifted.txt"):
            with self.subTest(hold):
                self.copy("main_good.txt", hold)
                with self.assertRaises(ValueError):
                    calibrate_post.read_waves(self.folder)


if __name__ == "__main__":
    unittest.main()
