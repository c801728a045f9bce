"""Netlist look-up tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from spancal.netlist import input_device, read_subckts, resistor_chain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ReadSubckts(unittest.TestCase):
    def test_quoted_parameters_and_continuation(self):
        subckts = read_subckts(case("netlist_schematic.spice"))
        name, nets, model = subckts["ref_opamp"][0]
        self.assertEqual((name, nets, model), ("xmp1", ["d1", "g1", "s1", "tail"], "sky130_fd_pr__pfet_01v8_lvt"))

    def test_stray_continuation_fails(self):
        with self.assertRaises(ValueError):
            read_subckts("+ W=1\n.subckt a b\n.ends\n")


class InputDevice(unittest.TestCase):
    def test_schematic_names_the_opamp_instance(self):
        print("netlist: input device in the schematic")
        self.assertEqual(input_device(case("netlist_schematic.spice")), ["xa.xmp1"])

    def test_extracted_halves_in_either_orientation(self):
        print("netlist: input device halves in the extracted core")
        self.assertEqual(input_device(case("netlist_extracted.spice")), ["x0", "x2"])
        self.assertEqual(input_device(case("netlist_extracted.spice"), side=2), ["x1"])

    def test_missing_core_fails(self):
        with self.assertRaises(ValueError):
            input_device(".subckt other a\n.ends\n")


class ResistorChain(unittest.TestCase):
    def test_schematic_walked_in_series_order(self):
        print("netlist: R2b chain in the schematic")
        self.assertEqual(resistor_chain(case("netlist_schematic.spice"), "tapb", "vss"),
                         ["xr2bb_1", "xr2bb_2"])

    def test_extracted_walk_takes_the_branch_to_the_end(self):
        print("netlist: R2b chain walked in the extracted core")
        self.assertEqual(resistor_chain(case("netlist_extracted.spice"), "tapb", "vss"),
                         ["x6.x0", "x3.x0"])
        self.assertEqual(resistor_chain(case("netlist_extracted.spice"), "tapb", "vb"),
                         ["x5.x0", "x4.x0"])

    def test_no_chain_fails(self):
        with self.assertRaises(ValueError):
            resistor_chain(case("netlist_extracted.spice"), "tapb", "vdd")


if __name__ == "__main__":
    unittest.main()
