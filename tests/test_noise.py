"""Noise bench tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class DeviceTerms(unittest.TestCase):
    def test_pair_and_every_tap_unit(self):
        print("noise: device terms of a flat core")
        with open(os.path.join(CASES, "netlist_taps.spice")) as handle:
            lines = noise.device_terms(handle.read()).splitlines()
        pair = [line for line in lines if "onoise.m." in line]
        taps = [line for line in lines if "onoise_r." in line]
        self.assertEqual(len(pair), 2)
        self.assertIn("xdut.xcore.x0.msky130_fd_pr__pfet_01v8_lvt", pair[0])
        self.assertIn("xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt", pair[1])
        # six tap units, not R4 from va
        self.assertEqual(sorted(line.split("xcore.")[1].split(".")[0] for line in taps),
                         ["x2", "x3", "x4", "x5", "x6", "x7"])

    def test_missing_chain_fails(self):
        with open(os.path.join(CASES, "netlist_extracted.spice")) as handle:
            text = handle.read()
        with self.assertRaises(ValueError):
            noise.device_terms(text)


if __name__ == "__main__":
    unittest.main()
