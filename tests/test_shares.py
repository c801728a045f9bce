"""Share record tests"""

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import shares  # noqa: E402

TEMPS = np.arange(-40.0, 101.0, 10.0)


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


class Groups(unittest.TestCase):
    def test_names(self):
        for name, group in (("xa.xmp1", "opamp_pair"), ("xa.xmn2", "opamp_load"), ("xa.xrn1", "opamp_load"),
                            ("xma", "ab_mirror"), ("xmb_2", "ab_mirror"), ("xmo", "out_mirror"), ("xmo_1", "out_mirror"),
                            ("xmm", "master_and_c"), ("xq2", "q2"), ("xr2ba", "r2"), ("xr4b", "r4"),
                            ("xtrim.xmsink4a", "trim_dac"), ("xcmp.xm1", "comparator"), ("xhold.xch", "hold_pair"),
                            ("xa.xrs2", "opamp_sources"), ("xa.xrx", "opamp_second"), ("xa.xmsl1", "swap_switches"), ("xro", "out_filter")):
            self.assertEqual(shares.group_of(name), group, name)

    def test_unknown_fails(self):
        with self.assertRaises(SystemExit):
            shares.group_of("xnew")


class Lines(unittest.TestCase):
    def test_each_move_has_its_inverse(self):
        on, off = shares.scale_lines("@r.x.rbody[resistance]", 0.01)
        self.assertEqual(on[0], "let moved = @r.x.rbody[resistance] * 1.01")
        self.assertEqual(off[0], "let moved = @r.x.rbody[resistance] / 1.01")
        on, off = shares.add_lines("@m.x.m[delvto]", 5.7e-4)
        self.assertEqual((on[0], off[0]), ("let moved = @m.x.m[delvto] + 0.00057", "let moved = @m.x.m[delvto] - 0.00057"))
        on, off = shares.model_lines("xdut.q:model", "ise", -0.02)
        self.assertEqual(on[1], "altermod xdut.q:model ise = $&moved")
        self.assertIn("* 0.98", on[0])
        self.assertIn("/ 0.98", off[0])


class Smooth(unittest.TestCase):
    def test_smooth_change_passes(self):
        shares.smooth("line", 1e-5 * TEMPS + 2e-8 * TEMPS ** 2)

    def test_jump_fails(self):
        change = 1e-5 * TEMPS
        change[5:] += 40e-6
        with self.assertRaises(SystemExit):
            shares.smooth("jump", change)


class Predict(unittest.TestCase):
    def test_one_tilt_folds_into_box(self):
        print("  one tilt of 10 ppm/C per sigma: TC is 10 |x| ppm/C", file=sys.stderr)
        base = {"temps": TEMPS, "calibrated": np.full(TEMPS.size, 0.6), "step": np.zeros(TEMPS.size)}
        change = 10e-6 * 0.6 * (TEMPS - 27)
        tc, level = shares.predict(base, [change], draws=20000, seed=3)
        say(f"mean {np.mean(tc):.3f}, sigma {np.std(tc):.3f} ppm/C")
        self.assertAlmostEqual(np.mean(tc), 10 * math.sqrt(2 / math.pi), delta=0.1)
        self.assertAlmostEqual(np.std(tc), 10 * math.sqrt(1 - 2 / math.pi), delta=0.1)
        self.assertAlmostEqual(np.std(level), 0.0, places=12)

    def test_step_residual_sets_the_level(self):
        # a flat step of 3 mV with a uniform residual of one step gives 3 / sqrt(12) mV
        base = {"temps": TEMPS, "calibrated": np.full(TEMPS.size, 0.6), "step": np.full(TEMPS.size, 3e-3)}
        tc, level = shares.predict(base, [np.zeros(TEMPS.size)], draws=20000, seed=4)
        self.assertAlmostEqual(np.std(level), 3e-3 / math.sqrt(12), delta=2e-5)
        self.assertAlmostEqual(np.max(tc), 0.0, places=9)


if __name__ == "__main__":
    unittest.main()
