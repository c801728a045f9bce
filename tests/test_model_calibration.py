"""Model calibration record tests"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import model_calibration  # noqa: E402


def wave(code, done_at=100e-6, final=0.6003):
    """A run whose code bits settle to code and whose done rises at done_at."""
    time = np.linspace(0.0, model_calibration.RUN_TIME, 1301)
    result = {"time": time, "vref": np.where(time >= model_calibration.FINAL_FROM, final, 0.55),
              "done": np.where(time >= done_at, 1.8, 0.0)}
    for index, name in enumerate(model_calibration.BITS):
        result[name] = np.full(time.size, 1.8 if code >> (4 - index) & 1 else 0.0)
    return result


class Parameters(unittest.TestCase):
    def test_reads_fitted_line(self):
        print("model_calibration: fitted parameters from a log", flush=True)
        text = "dcsearch: running x\nmodel: fitted tnom=27 gain=12.93 vos=-5.7e-05 line=0.00065\nmax_error_mv = 0.66\n"
        parameters = model_calibration.fitted_parameters(text)
        self.assertEqual(parameters["gain"], 12.93)
        self.assertEqual(parameters["vos"], -5.7e-05)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            model_calibration.fitted_parameters("max_error_mv = 0.66\n")
        with self.assertRaises(ValueError):
            model_calibration.fitted_parameters("model: fitted gain=abc vos=0\n")
        with self.assertRaises(ValueError):
            model_calibration.fitted_parameters("model: fitted tnom=27\n")


class Outcome(unittest.TestCase):
    def test_code_and_done(self):
        print("model_calibration: outcome of a run", flush=True)
        done, code, final, done_time = model_calibration.outcome(wave(0b01101))
        self.assertTrue(done)
        self.assertEqual(code, 0b01101)
        self.assertAlmostEqual(final, 0.6003, places=9)
        self.assertAlmostEqual(done_time, 100e-6, delta=0.2e-6)

    def test_bit_order(self):
        self.assertEqual(model_calibration.outcome(wave(0b10000))[1], 16)
        self.assertEqual(model_calibration.outcome(wave(0b00001))[1], 1)

    def test_not_done(self):
        done, _, _, done_time = model_calibration.outcome(wave(15, done_at=1.0))
        self.assertFalse(done)
        self.assertTrue(np.isnan(done_time))


class Draws(unittest.TestCase):
    def test_seeded(self):
        print("model_calibration: seeded draws", flush=True)
        first = model_calibration.draws(2000, 7)
        second = model_calibration.draws(2000, 7)
        self.assertTrue(np.array_equal(first[0], second[0]))
        self.assertAlmostEqual(np.std(first[0]), model_calibration.OPAMP_SIGMA, delta=0.05e-3)
        self.assertAlmostEqual(np.std(first[1]), model_calibration.COMPARATOR_SIGMA, delta=0.3e-3)
        self.assertAlmostEqual(np.std(first[2]), model_calibration.LEVEL_SIGMA, delta=0.2e-3)
        self.assertLess(abs(np.corrcoef(first[1], first[2])[0, 1]), 0.1)

    def test_prefix_does_not_depend_on_count(self):
        short = model_calibration.draws(20, 7)
        long = model_calibration.draws(1000, 7)
        self.assertTrue(np.array_equal(short[0], long[0][:20]))
        self.assertTrue(np.array_equal(short[1], long[1][:20]))
        self.assertTrue(np.array_equal(short[2], long[2][:20]))


class Summary(unittest.TestCase):
    PARAMETERS = {"gain": 12.9}

    def record(self, finals, levels):
        results = [(True, 15, final, 100e-6) for final in finals]
        zeros = np.zeros(len(finals))
        lines, failed = model_calibration.summary(zeros, zeros, np.array(levels), results, self.PARAMETERS)
        self.assertEqual(failed, 0)
        return "\n".join(lines)

    def test_level_adds_to_vref(self):
        print("model_calibration: the level that does not flip adds to VREF", flush=True)
        text = self.record([0.600, 0.600, 0.600, 0.600], [2e-3, -2e-3, 2e-3, -2e-3])
        self.assertIn("sigma 2.000 mV, min 598.00 mV, max 602.00 mV, with the level", text)
        self.assertIn("without that level mean 600.00 mV, sigma 0.000 mV", text)

    def test_level_moves_a_sample_outside(self):
        # the first is outside only with its level, the second only without
        text = self.record([0.611, 0.5875], [2e-3, 1e-3])
        self.assertIn("outside 0.588 to 0.612 V: 1 [0]", text)
        text = self.record([0.5875, 0.611], [1e-3, 2e-3])
        self.assertIn("outside 0.588 to 0.612 V: 1 [1]", text)


if __name__ == "__main__":
    unittest.main()
