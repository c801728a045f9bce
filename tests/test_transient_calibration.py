"""Transient calibration record tests"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import transient_calibration  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "transient")


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


def read(path):
    with open(path) as handle:
        return handle.read()


class Decks(unittest.TestCase):
    def test_bench_without_its_ip(self):
        say("calibrate bench stimulus without title, IP and load")
        text = transient_calibration.bench_stimulus(read(os.path.join(ROOT, "benches", "calibrate.sp")), "/project")
        self.assertNotIn("xdut", text)
        self.assertNotIn("xcload", text)
        self.assertNotIn("$ROOT", text)
        self.assertNotIn("cside", text)
        self.assertIn('sim_args=["/project/build/rtl/ref_cal_cosim.vvp"]', text)
        self.assertIn("wrdata calibrate_hold.txt", text)
        self.assertFalse(text.startswith("spancal"))

    def test_bench_missing_a_line_fails(self):
        text = read(os.path.join(ROOT, "benches", "calibrate.sp"))
        for line in ("xcload vref", ".include $ROOT/spice/ref_analog.sp"):
            with self.subTest(line), self.assertRaises(ValueError):
                transient_calibration.bench_stimulus(text.replace(line, "* " + line))
        with self.assertRaises(ValueError):
            transient_calibration.bench_stimulus(text.replace("set num_threads=1\n", ""))

    def test_dut_lines_in_order(self):
        lines = transient_calibration.dut_lines()
        self.assertTrue(lines[0].startswith("xdut vdd 0 vref swap sample track strobe"))
        self.assertTrue(lines[1].startswith("xcload vref 0 sky130_fd_pr__cap_mim_m3_1"))

    def test_devices_of_every_leaf(self):
        say("first and last MOS of every leaf, and the MP1 fingers")
        devices = transient_calibration.die_devices(read(os.path.join(CASES, "netlist.spice")),
                                                    read(os.path.join(ROOT, "spice", "ref_analog.sp")))
        self.assertEqual(devices, [
            "@m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xcore.x5.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xtrim.xmcopy1.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xtrim.xmsink0.msky130_fd_pr__nfet_01v8[delvto]",
            "@m.xdut.xstart.xms.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xstart.xms.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xhold.xmns.msky130_fd_pr__nfet_01v8[delvto]",
            "@m.xdut.xhold.xmpt.msky130_fd_pr__pfet_01v8[delvto]",
            "@m.xdut.xcmp.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xcmp.xmnr2.msky130_fd_pr__nfet_01v8[delvto]",
            "@m.xdut.xcore.x2.msky130_fd_pr__pfet_01v8_lvt[delvto]",
            "@m.xdut.xcore.x4.msky130_fd_pr__pfet_01v8_lvt[delvto]",
        ])

    def test_missing_leaf_fails(self):
        text = read(os.path.join(CASES, "netlist.spice")).replace(".subckt ref_hold", ".subckt ref_held")
        with self.assertRaises(ValueError):
            transient_calibration.die_devices(text, read(os.path.join(ROOT, "spice", "ref_analog.sp")))


class Draws(unittest.TestCase):
    LOG = "Circuit: x\ndelvto 1 -0.00213\ndelvto 0 0.00145\nnoise line\ndelvto 2 3.1e-05\n"

    def test_shifts_in_device_order(self):
        self.assertEqual(transient_calibration.read_shifts(self.LOG, 3), [0.00145, -0.00213, 3.1e-05])

    def test_missing_or_garbled_shifts_fail(self):
        say("a missing or garbled threshold shift fails")
        with self.assertRaises(ValueError):
            transient_calibration.read_shifts(self.LOG, 4)
        with self.assertRaises(ValueError):
            transient_calibration.read_shifts(self.LOG + "delvto 3 oops\n", 4)
        with self.assertRaises(ValueError):
            transient_calibration.read_shifts("", 1)

    def test_same_die(self):
        say("same die only when every draw agrees and mismatch is on")
        shifts = [0.00145, -0.00213, 3.1e-05]
        self.assertTrue(transient_calibration.same_die(shifts, list(shifts)))
        self.assertFalse(transient_calibration.same_die(shifts, [0.00145, -0.00213, 3.2e-05]))
        self.assertFalse(transient_calibration.same_die(shifts, [-0.00213, 0.00145, 3.1e-05]))
        self.assertFalse(transient_calibration.same_die(shifts, shifts[:2]))
        self.assertFalse(transient_calibration.same_die([0.0, 0.0], [0.0, 0.0]))
        self.assertFalse(transient_calibration.same_die([], []))


def trials(balance, threshold=0.0, step=3e-3):
    """The trials of a search in which state 1 minus state 0 falls by two steps a code through balance."""
    found = []
    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        state0 = 0.6 + step * (trial - balance)
        state1 = 0.6 - step * (trial - balance)
        found.append((bit, state0, state1))
        if state1 - state0 > threshold:
            code = trial
    return found


class Margin(unittest.TestCase):
    def test_closest_decision(self):
        code, margin = transient_calibration.decision_margin(trials(15.75), 0.0, 3e-3)
        say(f"balance at 15.75: code {code}, closest decision {margin:.3f} codes")
        self.assertEqual(code, 15)
        self.assertAlmostEqual(margin, 0.25, places=9)

        # a threshold of 0.2 step moves the balance to 15.65, so trial 16 is 0.35 codes away
        code, margin = transient_calibration.decision_margin(trials(15.75, 0.6e-3), 0.6e-3, 3e-3)
        self.assertEqual(code, 15)
        self.assertAlmostEqual(margin, 0.35, places=9)

        # balance at 9.9: trials 16, 8, 12, 10, 9 give 6.1, 1.9, 2.1, 0.1 and 0.9 codes
        code, margin = transient_calibration.decision_margin(trials(9.9), 0.0, 3e-3)
        self.assertEqual(code, 9)
        self.assertAlmostEqual(margin, 0.1, places=9)

    def test_bad_step_fails(self):
        with self.assertRaises(ValueError):
            transient_calibration.decision_margin(trials(15.75), 0.0, 0.0)
        with self.assertRaises(ValueError):
            transient_calibration.decision_margin([], 0.0, 3e-3)

    def test_codes_match(self):
        say("same code, or one code apart only near a decision")
        self.assertTrue(transient_calibration.codes_match(15, 15, 2.0))
        self.assertTrue(transient_calibration.codes_match(9, 10, 0.1))
        self.assertTrue(transient_calibration.codes_match(10, 9, 0.1))
        self.assertFalse(transient_calibration.codes_match(9, 10, 0.3))
        self.assertFalse(transient_calibration.codes_match(9, 11, 0.1))


class Summary(unittest.TestCase):
    def test_agreeing_samples(self):
        lines, bad = transient_calibration.summary(os.path.join(CASES, "agree"), 3)
        say(lines[3])
        self.assertEqual(bad, 0)
        self.assertEqual(len(lines), 5)
        self.assertIn("| 2 | 01001 | 01010 | 0.080 | 0.60010 | 0.60112 | 98.25 | 0.180 | 12 | one code apart", lines[3])

    def test_disagreeing_or_missing_samples_fail(self):
        say("a sample that disagrees, and one that never ran, count as bad")
        lines, bad = transient_calibration.summary(os.path.join(CASES, "disagree"), 2)
        self.assertEqual(bad, 1)
        self.assertIn("disagree", lines[3])
        lines, bad = transient_calibration.summary(os.path.join(CASES, "disagree"), 3)
        self.assertEqual(bad, 2)
        self.assertIn("failed", lines[4])

    def test_figures(self):
        self.assertEqual(transient_calibration.read_figures("code = 15\nx: y\nvref_v = 0.6\n"),
                         {"code": 15.0, "vref_v": 0.6})
        for text in ("code = abc\n", "code = nan\n"):
            with self.subTest(text), self.assertRaises(ValueError):
                transient_calibration.read_figures(text)


if __name__ == "__main__":
    unittest.main()
