"""DC search tests"""

import os
import sys
import tempfile
import unittest
import unittest.mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dcsearch  # noqa: E402

CODES = np.arange(32)
STEP = 3e-3


def table(balance, step=STEP):
    """State 0 rises and state 1 falls with the code, crossing at balance."""
    vref = np.empty((3, 32))
    vref[0] = 0.6 + (CODES - balance) * step / 2
    vref[1] = 0.6 - (CODES - balance) * step / 2
    vref[2] = vref[0] + step / 2
    return vref


def write_comparator(folder, flip, vdd=1.8, held=0.6, first=-10e-3, last=10e-3, hold_step=0.0,
                     track_step=0.0, first_high=False):
    """Write a comparator run whose decisions turn high at strobe index flip."""
    time = np.arange(0, 102e-6, 10e-9)
    ramp = np.where(time < 5.5e-6, 0.0, np.interp(time, [5.5e-6, 101.5e-6], [first, last]))
    vref = held + ramp
    held_wave = np.full_like(time, held + hold_step)
    held_wave[time < 4e-6] = vref[time < 4e-6]
    strobes = 7e-6 + 2e-6 * np.arange(48)

    # the tracked capacitor keeps VREF from the opening, 0.5 us before each strobe
    tracked = vref.copy()
    for strobe in strobes:
        isolated = (time >= strobe - 0.5e-6) & (time < strobe + 0.5e-6)
        tracked[isolated] = np.interp(strobe - 0.5e-6, time, vref) + track_step
    cmp = np.zeros_like(time)
    if flip is not None:
        cmp[time >= strobes[flip] + 5e-9] = vdd
    if first_high:
        cmp[(time >= strobes[0] + 5e-9) & (time < strobes[1] + 5e-9)] = vdd
    with open(os.path.join(folder, "comparator.txt"), "w") as handle:
        for row in zip(time, vref, time, held_wave, time, tracked, time, cmp):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return strobes


class Search(unittest.TestCase):
    def test_balance_found(self):
        for balance, expected in ((19.3, 19), (19.7, 19), (4.2, 4), (27.9, 27)):
            code = dcsearch.search(table(balance))
            print(f"  balance {balance} gives code {code}", file=sys.stderr)
            self.assertEqual(code, expected)

    def test_threshold_moves_code(self):
        # a comparator threshold of two steps at VREF moves the result down by two codes
        self.assertEqual(dcsearch.search(table(19.3), threshold=2 * STEP), 17)
        self.assertEqual(dcsearch.search(table(19.3), threshold=-2 * STEP), 21)

    def test_range_ends(self):
        self.assertEqual(dcsearch.search(table(40.0)), 31)
        self.assertEqual(dcsearch.search(table(-5.0)), 0)


class TrimFigures(unittest.TestCase):
    def test_known_gain(self):
        vref = table(16.0)
        diff = np.zeros((3, 32))
        diff[0] = CODES * 0.23e-3
        step, step_in, gain = dcsearch.trim_figures(vref, diff)
        print(f"  step {step:.3f} mV, input {step_in:.3f} mV, G {gain:.2f}", file=sys.stderr)
        self.assertAlmostEqual(step, 1.5, places=9)
        self.assertAlmostEqual(step_in, 0.23, places=9)
        self.assertAlmostEqual(gain, 1.5 / 0.23, places=9)

    def test_wrong_sign_fails(self):
        vref = table(16.0)
        vref[0] = vref[0][::-1]
        diff = np.zeros((3, 32))
        diff[0] = CODES * 0.23e-3
        with self.assertRaises(SystemExit):
            dcsearch.trim_figures(vref, diff)


# The track step reads VREF 10 ns before the switch opens, on a ramp of
# 0.21 mV/us, so it is checked to 5 uV rather than exactly.
class ComparatorFigures(unittest.TestCase):
    def test_known_threshold(self):
        with tempfile.TemporaryDirectory() as folder:
            strobes = write_comparator(folder, flip=30)
            hold_step, track_step, threshold = dcsearch.comparator_figures(folder, 1.8)
            ramp = np.interp(strobes - 0.5e-6, [5.5e-6, 101.5e-6], [-10e-3, 10e-3])
            expected = 0.5 * (ramp[29] + ramp[30])
            print(f"  threshold {threshold * 1e3:.3f} mV", file=sys.stderr)
            self.assertAlmostEqual(threshold, expected, places=6)
            self.assertGreater(threshold, 0)
            self.assertAlmostEqual(hold_step, 0.0, places=9)
            self.assertAlmostEqual(track_step, 0.0, delta=5e-6)

    def test_hold_step_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=30, hold_step=0.5e-3)
            hold_step, track_step, _ = dcsearch.comparator_figures(folder, 1.8)
            self.assertAlmostEqual(hold_step, 0.5e-3, places=9)
            self.assertAlmostEqual(track_step, 0.0, delta=5e-6)
            write_comparator(folder, flip=30, hold_step=-0.2e-3)
            hold_step, _, _ = dcsearch.comparator_figures(folder, 1.8)
            self.assertAlmostEqual(hold_step, -0.2e-3, places=9)

    def test_track_step_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=30, track_step=0.3e-3)
            hold_step, track_step, threshold = dcsearch.comparator_figures(folder, 1.8)
            self.assertAlmostEqual(track_step, 0.3e-3, delta=5e-6)
            self.assertAlmostEqual(hold_step, 0.0, places=9)
            write_comparator(folder, flip=30, track_step=-0.7e-3)
            _, track_step, shifted = dcsearch.comparator_figures(folder, 1.8)
            self.assertAlmostEqual(track_step, -0.7e-3, delta=5e-6)

            # the threshold is read on the capacitors, so it carries the track step
            self.assertAlmostEqual(threshold - shifted, 1.0e-3, places=9)

    def test_settling_strobes_are_skipped(self):
        print("  a high first decision while VREF settles is ignored", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=30)
            _, _, clean = dcsearch.comparator_figures(folder, 1.8)
            write_comparator(folder, flip=30, first_high=True)
            _, _, threshold = dcsearch.comparator_figures(folder, 1.8)
            self.assertEqual(threshold, clean)

    def test_flip_inside_settling_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=1)
            with self.assertRaises(SystemExit):
                dcsearch.comparator_figures(folder, 1.8)

    def test_early_flip_gives_negative_threshold(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=10)
            _, _, threshold = dcsearch.comparator_figures(folder, 1.8)
            self.assertLess(threshold, 0)

    def test_no_flip_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=None)
            with self.assertRaises(SystemExit):
                dcsearch.comparator_figures(folder, 1.8)

    def test_two_flips_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            strobes = write_comparator(folder, flip=20)
            path = os.path.join(folder, "comparator.txt")
            rows = np.loadtxt(path)
            low = (rows[:, 0] >= strobes[30]) & (rows[:, 0] < strobes[31])
            rows[low, 7] = 0.0
            np.savetxt(path, rows, fmt="%.9e")
            with self.assertRaises(SystemExit):
                dcsearch.comparator_figures(folder, 1.8)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                dcsearch.comparator_figures(folder, 1.8)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_comparator(folder, flip=30)
            path = os.path.join(folder, "comparator.txt")
            rows = np.loadtxt(path)
            np.savetxt(path, rows[:, :6], fmt="%.9e")
            with self.assertRaises(ValueError):
                dcsearch.comparator_figures(folder, 1.8)


class TrackSource(unittest.TestCase):
    def test_opens_one_clock_before_each_strobe(self):
        text = dcsearch.track_source(1.8).replace("\n+", "")
        values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
        time, level = np.array(values[0::2]), np.array(values[1::2])
        self.assertTrue(np.all(np.diff(time) > 0))
        self.assertEqual(level[0], 1.8)
        strobes = 7e-6 + 2e-6 * np.arange(48)
        self.assertTrue(np.all(np.interp(strobes - 10e-9, time, level) == 0.0))
        self.assertTrue(np.all(np.interp(strobes - 0.51e-6, time, level) == 1.8))
        self.assertTrue(np.all(np.interp(strobes + 0.49e-6, time, level) == 0.0))
        self.assertTrue(np.all(np.interp(strobes + 0.51e-6, time, level) == 1.8))
        self.assertEqual(np.interp(4e-6, time, level), 1.8)


class ParseTable(unittest.TestCase):
    def test_gap_fails(self):
        lines = [f"point {run} {code} 0.6 0.0" for run in range(3) for code in range(32) if code != 7]
        with self.assertRaises(SystemExit):
            dcsearch.parse_table("\n".join(lines))

    def test_garbled_line_fails(self):
        lines = [f"point {run} {code} 0.6 0.0" for run in range(3) for code in range(32)]
        lines[5] = "point 0 5 0.6"
        with self.assertRaises(SystemExit):
            dcsearch.parse_table("\n".join(lines))

    def test_complete_table(self):
        lines = [f"point {run} {code} {0.5 + code * 1e-3} {run * 1e-4}" for run in range(3) for code in range(32)]
        vref, diff = dcsearch.parse_table("\n".join(lines))
        self.assertAlmostEqual(vref[1, 31], 0.531)
        self.assertAlmostEqual(diff[2, 0], 2e-4)


if __name__ == "__main__":
    unittest.main()


class RunDeck(unittest.TestCase):
    DECK = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb $&vb\"\n.endc\n.end\n"

    def test_relative_folder(self):
        print("dcsearch: a deck in a folder given relative to the working folder", flush=True)
        with tempfile.TemporaryDirectory() as top:
            here = os.getcwd()
            os.chdir(top)
            try:
                os.makedirs("runs/one")
                log = dcsearch.run_deck("runs/one", "divider", self.DECK, announce=False)
            finally:
                os.chdir(here)
        self.assertRegex(log, r"vb 0\.75")

    def test_failed_deck_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                dcsearch.run_deck(folder, "broken", "broken\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", announce=False)


def sar_log(balance, threshold=0.0, bits=None, drop=None, garble=False):
    """Echo lines of the search on operating points, for states crossing at balance."""
    lines, code = [], 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        state0 = 0.6 + (trial - balance) * STEP / 2
        state1 = 0.6 - (trial - balance) * STEP / 2
        if bit != drop:
            lines.append(f"trial {bit} {state0:.6g} {state1:.6g}")
        if state1 - state0 > threshold:
            code = trial
    lines.append(f"held {0.6 + (code + 0.5 - balance) * STEP / 2:.6g}")
    levels = bits if bits is not None else [1.8 * (code >> bit & 1) for bit in range(4, -1, -1)]
    lines.append("bits " + " ".join(f"{level:g}" for level in levels))
    if garble:
        lines[1] = "trial 3 0.59x 0.61"
    return "\n".join(lines), code


class ParseSar(unittest.TestCase):
    def test_replays_the_decisions(self):
        for balance, expected in ((19.3, 19), (4.7, 4), (0.2, 0), (31.6, 31)):
            log, code = sar_log(balance)
            found, held = dcsearch.parse_sar(log, 1.8)
            print(f"  balance {balance} gives code {found:05b}", file=sys.stderr)
            self.assertEqual(found, expected)
            self.assertEqual(found, code)
            self.assertAlmostEqual(held, 0.6 + (code + 0.5 - balance) * STEP / 2, places=6)

    def test_threshold_moves_the_code(self):
        log, code = sar_log(19.3, threshold=2 * STEP)
        self.assertEqual(code, 17)
        self.assertEqual(dcsearch.parse_sar(log, 1.8, threshold=2 * STEP)[0], 17)

    def test_sources_that_disagree_fail(self):
        log, _ = sar_log(19.3, bits=[1.8, 0, 0, 1.8, 0])
        with self.assertRaises(SystemExit):
            dcsearch.parse_sar(log, 1.8)

    def test_missing_or_garbled_trial_fails(self):
        for log, _ in (sar_log(19.3, drop=2), sar_log(19.3, garble=True), ("", 0)):
            with self.assertRaises(SystemExit):
                dcsearch.parse_sar(log, 1.8)


def end_log(low=0.554, high=0.646, middle=0.600, drop=None, garble=False):
    """Echo lines of the state-0 points after a search, at codes 0, 16 and 31."""
    lines = []
    for code, vref, diff in ((0, low, -3.3e-3), (16, middle, 0.4e-3), (31, high, 3.8e-3)):
        if code != drop:
            lines.append(f"point 0 {code} {vref:.6g} {diff:.6g}")
    if garble:
        lines[0] = "point 0 0 0.55x -0.0033"
    return "\n".join(lines)


class EndPoints(unittest.TestCase):
    def test_known_step_and_gain(self):
        points = dcsearch.parse_end_points("trial 4 0.5 0.6\n" + end_log())
        step, step_in, gain = dcsearch.end_figures(points)
        print(f"  ends give step {step:.3f} mV, input {step_in:.4f} mV, G {gain:.2f}", file=sys.stderr)
        self.assertAlmostEqual(step, 92 / 31, places=6)
        self.assertAlmostEqual(step_in, 7.1 / 31, places=6)
        self.assertAlmostEqual(gain, 92 / 7.1, places=6)
        self.assertAlmostEqual(points[16][0], 0.600, places=9)

    def test_swapped_ends_fail(self):
        with self.assertRaises(SystemExit):
            dcsearch.end_figures(dcsearch.parse_end_points(end_log(low=0.646, high=0.554)))

    def test_missing_or_garbled_point_fails(self):
        for log in (end_log(drop=16), end_log(drop=31), end_log(garble=True), "", "point 1 0 0.5 0.1"):
            with self.assertRaises(SystemExit):
                dcsearch.parse_end_points(log)

    def test_search_deck_runs_its_tail(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}):
            text = dcsearch.search_text("x", 1.8, threshold=1.5e-3, tail=dcsearch.end_point_lines(1.8))
        self.assertIn("if above le 0.0015", text)
        self.assertLess(text.index('echo "bits'), text.index('echo "point 0 0 '))
        self.assertEqual(text.count("echo \"point 0 "), 3)
