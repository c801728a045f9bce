"""Offset share tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import offset_shares  # noqa: E402


class Groups(unittest.TestCase):
    def test_names(self):
        for name, group in (("mn1", "load"), ("rn2", "load"), ("mp2", "pair"), ("rs1", "source_resistors"),
                            ("msl2", "swap_switches"), ("r2d", "second_stage"), ("m2", "second_stage"),
                            ("mt", "tail_and_bias"), ("msink4a", "trim_dac"), ("cw1", "other")):
            self.assertEqual(offset_shares.group_of(name), group, name)


if __name__ == "__main__":
    unittest.main()
