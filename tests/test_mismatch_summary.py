"""Mismatch summary tests"""

import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch_summary  # noqa: E402

FOLDER = os.path.join(os.path.dirname(__file__), "cases", "mismatch")


def run_report(rows, failures, expected):
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        misses = mismatch_summary.report(rows, failures, expected)
    return misses, text.getvalue()


class Summary(unittest.TestCase):
    def test_reads_good_and_failed_samples(self):
        print("  seven samples: four good, a garbled, a missing and an incomplete one", file=sys.stderr)
        rows, failures = mismatch_summary.summary(FOLDER, 7)
        self.assertEqual([sample for sample, _ in rows], [1, 2, 3, 7])
        reasons = dict(failures)
        self.assertIn("unreadable vref_cal_mv", reasons[4])
        self.assertEqual(reasons[5], "no command.log")
        self.assertIn("missing vref_cal_mv", reasons[6])

    def test_sigma_window_and_ends(self):
        print("  sigma, samples outside the window and codes at the range ends", file=sys.stderr)
        rows, failures = mismatch_summary.summary(FOLDER, 7)
        misses, text = run_report(rows, failures, 7)
        self.assertEqual(misses, 2 + 3)
        self.assertIn("| calibrated VREF, sigma | 11.35 mV |", text)
        self.assertIn("| codes at a range end (0 or 31) | 2 |", text)
        self.assertIn("| outside: sample 3 | 613.50 mV at code 31 |", text)
        self.assertIn("| outside: sample 7 | 586.50 mV at code 0 |", text)
        self.assertIn("| samples with figures | 4 of 7 |", text)
        self.assertIn("| comparator threshold on the two capacitors, sigma | 1.44 mV |", text)

    def test_worst_in_both_orders(self):
        print("  the worst sample is found in either order and on either side", file=sys.stderr)
        high = (1, {"code": 15, "vref_cal_mv": 604.0, "vref_uncal_mv": 600.0, "comparator_offset_mv": 0})
        low = (2, {"code": 17, "vref_cal_mv": 595.0, "vref_uncal_mv": 600.0, "comparator_offset_mv": 0})
        for rows in ([high, low], [low, high]):
            _, text = run_report(rows, [], 2)
            self.assertIn("| worst sample | 2, 595.00 mV at code 17 |", text)

    def test_too_few_samples_fail(self):
        print("  a set with fewer than two good samples must fail", file=sys.stderr)
        rows, failures = mismatch_summary.summary(FOLDER, 1)
        with self.assertRaises(SystemExit):
            run_report(rows, failures, 1)


if __name__ == "__main__":
    unittest.main()
