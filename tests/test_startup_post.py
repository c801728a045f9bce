"""Start-up ready figure tests"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_post  # noqa: E402

TIME = np.arange(0, 40e-6, 0.1e-6)
VREF = 0.65 * (1 - np.exp(-TIME / 5e-6))


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


def ready(*edges):
    """A 1.8 V ready that toggles at the given times, starting low."""
    level = np.zeros_like(TIME)
    for edge in edges:
        level = np.where(TIME >= edge, 1.8 - level, level)
    return level


class ReadyFigures(unittest.TestCase):
    def test_clean_rise(self):
        edges, rise, at_rise = startup_post.ready_figures(TIME, ready(20.05e-6), VREF, 0.9)
        self.assertEqual(edges, 1)
        self.assertAlmostEqual(rise, 20.05e-6, delta=1e-12)
        self.assertAlmostEqual(at_rise, 0.65 * (1 - np.exp(-4.01)), delta=2e-4)
        say(f"clean rise at {rise * 1e6:.2f} us, VREF {at_rise:.4f} V")

    def test_chatter_counts_every_edge(self):
        edges, rise, at_rise = startup_post.ready_figures(
            TIME, ready(8.05e-6, 8.35e-6, 9.05e-6, 9.55e-6, 12.05e-6), VREF, 0.9)
        self.assertEqual(edges, 5)
        self.assertAlmostEqual(rise, 8.05e-6, delta=1e-12)
        self.assertLess(at_rise, 0.6)
        say(f"chatter gives {edges} edges, VREF {at_rise:.4f} V at the first rise")

    def test_no_rise(self):
        self.assertEqual(startup_post.ready_figures(TIME, 0.3 * VREF, VREF, 0.9), (0, None, None))
        say("a ready that stays low has no edges")

    def test_high_from_start_fails(self):
        with self.assertRaises(ValueError):
            startup_post.ready_figures(TIME, 1.8 - ready(10.05e-6, 12.05e-6), VREF, 0.9)
        say("a ready high from the start is rejected")

    def test_garbled_ready_fails(self):
        garbled = ready(20.05e-6)
        garbled[50] = np.nan
        with self.assertRaises(ValueError):
            startup_post.ready_figures(TIME, garbled, VREF, 0.9)
        with self.assertRaises(ValueError):
            startup_post.ready_figures(TIME, ready(20.05e-6)[:-1], VREF, 0.9)
        say("garbled ready waveforms rejected")

    def test_worst_adverse_count(self):
        for counts, worst in (([1, 3, 1, 0], 3), ([0, 1, 3, 1], 3), ([1, 1, 0, 1], 0),
                              ([0, 1, 1, 2], 2), ([2, 1, 1, 0], 2), ([1, 1, 1, 1], 1)):
            with self.subTest(counts):
                self.assertEqual(startup_post.worst_edges(counts), worst)
        say("worst adverse count in both orders")


if __name__ == "__main__":
    unittest.main()
