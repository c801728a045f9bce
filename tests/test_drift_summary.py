"""Drift summary tests"""

import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import drift_summary  # noqa: E402
from mismatch_summary import summary  # noqa: E402

FOLDER = os.path.join(os.path.dirname(__file__), "cases", "drift")
NAMES = drift_summary.FIGURES + drift_summary.STATE_FIGURES


def run_report(rows, failures, expected, states=True):
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        misses = drift_summary.report(rows, failures, expected, states)
    return misses, text.getvalue()


def sample(number, tc):
    return (number, {"code": 15, "vref_27_v": 0.6, "tc_ppm": tc, "tilt_ppm": tc,
                     "tc_state1_ppm": tc, "tc_mean_ppm": tc, "tilt_mean_ppm": tc,
                     "difference_drift_mv": 0.5})


class Summary(unittest.TestCase):
    def test_reads_good_and_failed_samples(self):
        print("  six samples: three good, a garbled, a missing and an incomplete one", file=sys.stderr)
        rows, failures = summary(FOLDER, 6, NAMES)
        self.assertEqual([number for number, _ in rows], [1, 2, 6])
        reasons = dict(failures)
        self.assertIn("unreadable tc_ppm", reasons[3])
        self.assertEqual(reasons[4], "no command.log")
        self.assertIn("missing tilt_ppm", reasons[5])

    def test_statistics_and_limit(self):
        print("  sigma, worst and the sample over 35 ppm/C", file=sys.stderr)
        rows, failures = summary(FOLDER, 6, NAMES)
        misses, text = run_report(rows, failures, 6)
        self.assertEqual(misses, 1 + 3)
        self.assertIn("| TC, mean and sigma | 24.17, 15.31 ppm/C |", text)
        self.assertIn("| TC, worst | 41.50 ppm/C (sample 2) |", text)
        self.assertIn("| tilt, mean and sigma | +15.92, 24.25 ppm/C |", text)
        self.assertIn("| over the limit: sample 2 | 41.50 ppm/C |", text)
        self.assertIn("| TC of the mean of both states, range | 11.50 to 33.20 ppm/C |", text)
        self.assertIn("| drift of the state difference, range | 0.260 to 1.130 mV |", text)
        self.assertIn("| 2 | 10001 | 594.10 mV | 41.50 ppm/C | +40.25 ppm/C | 33.20 ppm/C | 1.130 mV |", text)

    def test_worst_in_both_orders(self):
        print("  the worst sample is found in either order", file=sys.stderr)
        for rows in ([sample(1, 30.0), sample(2, 12.0)], [sample(2, 12.0), sample(1, 30.0)]):
            misses, text = run_report(rows, [], 2)
            self.assertEqual(misses, 0)
            self.assertIn("| TC, worst | 30.00 ppm/C (sample 1) |", text)

    def test_just_over_the_limit_counts(self):
        misses, _ = run_report([sample(1, 35.0), sample(2, 35.01)], [], 2, states=False)
        self.assertEqual(misses, 1)

    def test_too_few_samples_fail(self):
        rows, failures = summary(FOLDER, 1, NAMES)
        with self.assertRaises(SystemExit):
            run_report(rows, failures, 1)


if __name__ == "__main__":
    unittest.main()
