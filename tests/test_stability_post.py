"""Loop figure tests"""

import contextlib
import io
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability_post  # noqa: E402

FREQUENCY = np.logspace(1, 9, 161)


def two_pole(gain, unity, margin):
    """Loop gain with a dominant pole and a second pole placed for the given margin."""
    second = unity * np.tan(np.radians(margin))
    dominant = unity * np.hypot(1, unity / second) / gain
    return gain / ((1 + 1j * FREQUENCY / dominant) * (1 + 1j * FREQUENCY / second))


def figures(loops):
    with contextlib.redirect_stdout(io.StringIO()):
        lines = stability_post.loop_figures(loops)
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


class LoopFigures(unittest.TestCase):
    def cases(self, margins, gains=(80, 80, 80, 80)):
        keys = [(0, 0), (0, 31), (1, 0), (1, 31)]
        return {key: (FREQUENCY, two_pole(gain, 130e3, margin))
                for key, margin, gain in zip(keys, margins, gains)}

    def test_worst_margin_of_each_state(self):
        print("  two-pole loops, worst margin per state in both orders", file=sys.stderr)
        found = figures(self.cases((50, 60, 70, 55)))
        self.assertAlmostEqual(found["pm_state0_deg"], 50, delta=1.5)
        self.assertAlmostEqual(found["pm_state1_deg"], 55, delta=1.5)
        found = figures(self.cases((60, 50, 55, 70)))
        self.assertAlmostEqual(found["pm_state0_deg"], 50, delta=1.5)
        self.assertAlmostEqual(found["pm_state1_deg"], 55, delta=1.5)
        self.assertAlmostEqual(found["ugf_state0_code0_khz"], 130, delta=3)

    def test_lowest_gain_at_10_hz(self):
        print("  lowest loop gain at 10 Hz in both orders", file=sys.stderr)
        self.assertAlmostEqual(figures(self.cases((55,) * 4, (80, 40, 90, 85)))["loop_gain_10hz"], 40, delta=1)
        self.assertAlmostEqual(figures(self.cases((55,) * 4, (90, 85, 80, 40)))["loop_gain_10hz"], 40, delta=1)

    def test_positive_loop_gives_no_margin(self):
        print("  a loop of the wrong sign leaves its state without a margin", file=sys.stderr)
        loops = self.cases((55,) * 4)
        loops[0, 31] = (FREQUENCY, -loops[0, 31][1] / 1000)
        found = figures(loops)
        self.assertNotIn("pm_state0_deg", found)
        self.assertIn("pm_state1_deg", found)
        self.assertLess(found["loop_gain_10hz"], 0)

    def test_loop_below_unity_gives_no_margin(self):
        print("  a loop below unity at 10 Hz leaves its state without a margin", file=sys.stderr)
        loops = self.cases((55,) * 4)
        loops[1, 0] = (FREQUENCY, loops[1, 0][1] / 1000)
        found = figures(loops)
        self.assertNotIn("pm_state1_deg", found)
        self.assertIn("pm_state0_deg", found)
        self.assertAlmostEqual(found["loop_gain_10hz"], 0.08, delta=0.01)

    def test_garbled_loop_fails(self):
        print("  a loop with a non-finite point must raise", file=sys.stderr)
        loops = self.cases((55,) * 4)
        broken = loops[0, 0][1].copy()
        broken[40] = np.nan
        loops[0, 0] = (FREQUENCY, broken)
        with self.assertRaises(ValueError):
            figures(loops)


if __name__ == "__main__":
    unittest.main()
