"""Threshold crossing tests"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from spancal.measure import crossings  # noqa: E402


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


class Crossings(unittest.TestCase):
    def test_clean_step(self):
        times, signs = crossings([0, 4e-6, 6e-6, 10e-6], [0, 0, 1.8, 1.8], 0.9)
        self.assertEqual(list(signs), [1])
        self.assertAlmostEqual(times[0], 5e-6, delta=1e-15)
        times, signs = crossings([0, 4e-6, 6e-6, 10e-6], [0, 0, 1.8, 1.8], 0.45)
        self.assertAlmostEqual(times[0], 4.5e-6, delta=1e-15)
        say(f"clean step: one rise at {times[0] * 1e6:.2f} us")

    def test_chatter(self):
        time = np.arange(12) * 1e-6
        ready = np.array([0, 0, 1.8, 1.8, 0, 1.8, 0, 0, 1.8, 1.8, 1.8, 1.8])
        times, signs = crossings(time, ready, 0.9)
        self.assertEqual(list(signs), [1, -1, 1, -1, 1])
        np.testing.assert_allclose(times, [1.5e-6, 3.5e-6, 4.5e-6, 5.5e-6, 7.5e-6], atol=1e-15)
        times, signs = crossings(time, 1.8 - ready, 0.9)
        self.assertEqual(list(signs), [-1, 1, -1, 1, -1])
        say(f"chattering step: {len(times)} edges, the last at {times[-1] * 1e6:.2f} us")

    def test_sample_on_threshold(self):
        times, signs = crossings([0, 1, 2], [0, 0.9, 1.8], 0.9)
        self.assertEqual((list(times), list(signs)), ([1.0], [1]))
        times, signs = crossings([0, 1, 2], [1.8, 0.9, 0], 0.9)
        self.assertEqual((list(times), list(signs)), ([1.0], [-1]))
        times, signs = crossings([0, 1, 2, 3], [0, 0.6, 0.9, 0.9], 0.9)
        self.assertEqual((list(times), list(signs)), ([2.0], [1]))
        say("samples on the threshold count as above it")

    def test_no_crossing_fails(self):
        for values in ([0, 0.1, 0.89, 0.2], [1.8, 1.0, 0.9, 1.7]):
            with self.subTest(values), self.assertRaises(ValueError):
                crossings([0, 1, 2, 3], values, 0.9)
        say("a waveform that never crosses is rejected")

    def test_garbled_input_fails(self):
        cases = [([0, 1, 2], [0, float("nan"), 1.8], 0.9),
                 ([0, 1, 2], [0, 1.8], 0.9),
                 ([0, 2, 1], [0, 1.8, 1.8], 0.9),
                 ([0, 1, 1], [0, 1.8, 1.8], 0.9),
                 ([0, 1, 2], ["0", "x", "1.8"], 0.9),
                 ([], [], 0.9),
                 ([0, 1, 2], [0, 1.8, 1.8], "half"),
                 ([0, 1, 2], [0, 1.8, 1.8], float("inf"))]
        for time, values, threshold in cases:
            with self.subTest(time=time, values=values, threshold=threshold), self.assertRaises(ValueError):
                crossings(time, values, threshold)
        say(f"{len(cases)} garbled inputs rejected")


if __name__ == "__main__":
    unittest.main()
