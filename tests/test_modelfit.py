"""Model fit tests"""

import os
import re
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from spancal import modelfit  # noqa: E402

TEMPS = np.arange(-40.0, 101.0, 10.0)


class KitValues(unittest.TestCase):
    def test_same_as_verilog_a(self):
        print("modelfit: kit values against model/ref_model.va", flush=True)
        with open(os.path.join(ROOT, "model", "ref_model.va")) as handle:
            text = handle.read()
        defaults = {name: float(value) for name, value in
                    re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text)}
        self.assertEqual(defaults["eg"], modelfit.EG)
        self.assertEqual(defaults["xti"], modelfit.XTI)
        self.assertEqual(defaults["tc1"], modelfit.TC1)
        self.assertEqual(defaults["tc2"], modelfit.TC2)
        self.assertEqual(defaults["area_ratio"], modelfit.AREA_RATIO)
        for unit in ("r1", "r2", "r3", "r4"):
            self.assertEqual(defaults[f"{unit}_units"], getattr(modelfit, f"{unit.upper()}_UNITS"))


class Veb(unittest.TestCase):
    def test_recovers_known_values(self):
        print("modelfit: VEB fit of a known curve", flush=True)
        volts = modelfit.veb(TEMPS, 0.70, 1.0)
        veb_nom, exponent, rms = modelfit.fit_veb(TEMPS, volts)
        self.assertAlmostEqual(veb_nom, 0.70, places=9)
        self.assertAlmostEqual(exponent, 1.0, places=6)
        self.assertLess(rms, 1e-9)

    def test_falls_with_temperature(self):
        volts = modelfit.veb(TEMPS, 0.70, 1.0)
        self.assertTrue(np.all(np.diff(volts) < 0))
        self.assertAlmostEqual(float(volts[np.argmin(abs(TEMPS - 30))]), 0.70 - 0.0056, delta=1e-3)

    def test_exponent_sign(self):
        low = modelfit.fit_veb(TEMPS, modelfit.veb(TEMPS, 0.70, 0.2))[1]
        high = modelfit.fit_veb(TEMPS, modelfit.veb(TEMPS, 0.70, 2.0))[1]
        self.assertAlmostEqual(low, 0.2, places=6)
        self.assertAlmostEqual(high, 2.0, places=6)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            modelfit.fit_veb(TEMPS, np.full(TEMPS.size, np.nan))
        with self.assertRaises(ValueError):
            modelfit.fit_veb(TEMPS, np.ones(TEMPS.size - 1))
        with self.assertRaises(ValueError):
            modelfit.fit_veb([], [])


class Core(unittest.TestCase):
    def test_ratios(self):
        print("modelfit: core voltage from the resistor ratios", flush=True)
        q = (0.70, 1.0)
        core = modelfit.core_voltage([27.0, 28.0, 29.0], q, q)
        vt = modelfit.BOLTZMANN_OVER_Q * (27.0 + modelfit.CELSIUS_ZERO)
        expected = 15.0 * (0.70 / 28.0 + vt * np.log(24.0) / 5.0)
        self.assertAlmostEqual(float(core[0]), expected, places=9)

    def test_curvature_branch_sign(self):
        # a larger VEB3 draws current out of branch A through R4
        base = modelfit.core_voltage(TEMPS, (0.70, 1.0), (0.70, 1.0))
        higher = modelfit.core_voltage(TEMPS, (0.70, 1.0), (0.71, 1.0))
        self.assertTrue(np.allclose(base - higher, 3.0 * 0.01 * (TEMPS + 273.15) / 300.15, atol=1e-3))

    def test_mirror(self):
        core = np.linspace(0.60, 0.61, TEMPS.size)
        vbg = 1.006 * (1 + 12e-6 * (TEMPS - 27.0)) * core
        ratio, drift = modelfit.fit_mirror(TEMPS, vbg, core)
        self.assertAlmostEqual(ratio, 1.006, places=9)
        self.assertAlmostEqual(drift, 12e-6, places=12)


class Power(unittest.TestCase):
    def test_known_law(self):
        print("modelfit: power law fit", flush=True)
        kelvins = TEMPS + 273.15
        values = 12.9 * (kelvins / 300.15) ** -0.13
        nominal, exponent = modelfit.fit_power(TEMPS, values)
        self.assertAlmostEqual(nominal, 12.9, places=9)
        self.assertAlmostEqual(exponent, -0.13, places=9)

    def test_negative_fails(self):
        with self.assertRaises(ValueError):
            modelfit.fit_power(TEMPS, -np.ones(TEMPS.size))


class Trim(unittest.TestCase):
    def table(self, step=3e-3, step_in=0.236e-3, half=0.48):
        codes = np.arange(32)
        vref = np.empty((3, 32))
        vref[0] = 0.6 + step * (codes - 15.5)
        vref[1] = 0.6 - step * (codes - 15.5)
        vref[2] = vref[0] + half * step
        diff = np.tile(step_in * (codes - 15.5), (3, 1))
        return vref, diff

    def test_known_table(self):
        print("modelfit: trim figures of a known table", flush=True)
        step_in, half = modelfit.trim_figures(*self.table())
        self.assertAlmostEqual(step_in, 0.236e-3, places=12)
        self.assertAlmostEqual(half, 0.48, places=9)

    def test_wrong_way_fails(self):
        vref, diff = self.table()
        with self.assertRaises(ValueError):
            modelfit.trim_figures(vref, -diff)

    def test_short_table_fails(self):
        vref, diff = self.table()
        with self.assertRaises(ValueError):
            modelfit.trim_figures(vref[:2], diff[:2])
        vref[1, 3] = np.nan
        with self.assertRaises(ValueError):
            modelfit.trim_figures(vref, diff)


class GainOffset(unittest.TestCase):
    def test_known_gain_and_offset(self):
        print("modelfit: G and offset from two held codes", flush=True)
        step_in, offset = 0.236e-3, -57e-6
        gain = 12.9 * ((TEMPS + 273.15) / 300.15) ** -0.13
        near = gain * (offset + step_in * (16 - 15.5))
        far = gain * (offset + step_in * (0 - 15.5))
        found, found_offset = modelfit.gain_and_offset(near, far, 16, 0, step_in)
        self.assertTrue(np.allclose(found, gain, rtol=1e-12))
        self.assertAlmostEqual(found_offset, offset, places=12)

        # codes given the other way round
        found, found_offset = modelfit.gain_and_offset(far, near, 0, 16, step_in)
        self.assertTrue(np.allclose(found, gain, rtol=1e-12))
        self.assertAlmostEqual(found_offset, offset, places=6)

    def test_swapped_states_fail(self):
        near = np.full(TEMPS.size, 1e-3)
        far = np.full(TEMPS.size, -48e-3)
        with self.assertRaises(ValueError):
            modelfit.gain_and_offset(far, near, 16, 0, 0.236e-3)

    def test_swap_split(self):
        odd, mean = modelfit.swap_split([0.61, 0.62, 0.63], [0.59, 0.58, 0.57])
        self.assertTrue(np.allclose(odd, [0.01, 0.02, 0.03]))
        self.assertTrue(np.allclose(mean, [0.6, 0.6, 0.6]))


class Errors(unittest.TestCase):
    def test_worst_either_order(self):
        print("modelfit: worst error over curves", flush=True)
        ours = {"a": [0.6, 0.6, 0.6], "b": [0.6, 0.6, 0.6]}
        theirs = {"a": [0.6, 0.6011, 0.6], "b": [0.6, 0.6, 0.5992]}
        error, key, index = modelfit.errors(ours, theirs)
        self.assertAlmostEqual(error, 1.1e-3, places=9)
        self.assertEqual((key, index), ("a", 1))
        theirs = {"a": [0.6, 0.6, 0.5992], "b": [0.6, 0.6011, 0.6]}
        error, key, index = modelfit.errors(ours, theirs)
        self.assertEqual((key, index), ("b", 1))

    def test_missing_curve_fails(self):
        with self.assertRaises(ValueError):
            modelfit.errors({"a": [0.6, 0.6, 0.6]}, {"b": [0.6, 0.6, 0.6]})
        with self.assertRaises(ValueError):
            modelfit.errors({"a": [0.6, 0.6, 0.6]}, {"a": [0.6, 0.6]})


if __name__ == "__main__":
    unittest.main()
