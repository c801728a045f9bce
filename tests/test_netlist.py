"""Netlist look-up tests"""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from spancal.netlist import core_paths, input_device, read_instances, read_subckts, resistor_chain, schematic_devices  # noqa: E402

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


class DeviceMap(unittest.TestCase):
    schematic = case("netlist_map_schematic.spice")
    extracted = case("netlist_map_extracted.spice")

    def test_sizes_read(self):
        name, nets, model, params = read_instances(self.schematic)["ref_core"][0]
        self.assertEqual((name, params["w"], params["l"], params["nf"]), ("xma", 18.0, 20.0, 3.0))

    def test_schematic_devices(self):
        print("netlist: schematic devices with chains, repeats and op-amp nets", file=sys.stderr)
        devices = {name: (nets, members) for name, _, nets, _, members in schematic_devices(self.schematic)}
        self.assertEqual(devices["xq2"][1], ["xq2_1", "xq2_2"])
        self.assertEqual(devices["xr2aa"], ([("va",), ("tapa",)], ["xr2aa_1", "xr2aa_2"]))
        self.assertEqual(devices["xa.xmp1"][0], [("xa_d1",), ("xa_g1",), ("s1", "xa_s1"), ("xa_tail",)])
        self.assertEqual(devices["xa.xmb1"][0][1], ("gate", "xa_bias"))

    def test_schematic_paths_kept(self):
        found = core_paths(self.schematic, self.schematic)
        self.assertEqual(found["xma"], ["xma"])
        self.assertEqual(found["xa.xrs1"], ["xa.xrs1"])
        self.assertEqual(found["xq2"], ["xq2_1", "xq2_2"])

    def test_extracted_fingers_found(self):
        print("netlist: fingers, bars and repeats found in the extracted core", file=sys.stderr)
        found = core_paths(self.extracted, self.schematic)
        self.assertEqual(found["xma"], ["x0", "x2", "x4"])
        self.assertEqual(found["xmb"], ["x1", "x3", "x5"])
        self.assertEqual(found["xr2aa"], ["x7.x0", "x8.x0"])
        self.assertEqual(found["xq1"], ["x9"])
        self.assertEqual(found["xq2"], ["x10", "x11"])
        self.assertEqual(found["xa.xmp1"], ["x13", "x14"])
        self.assertEqual(found["xa.xrs1"], ["x15.x0"])
        self.assertEqual(found["xa.xmb1"], ["x16"])

    def test_missing_finger_fails(self):
        with self.assertRaises(ValueError):
            core_paths(self.extracted.replace("X4 va gate", "X4 vx gate"), self.schematic)

    def test_missing_bar_or_repeat_fails(self):
        with self.assertRaises(ValueError):
            core_paths(self.extracted.replace("X8 net_3 tapa", "X8 net_3 tapx"), self.schematic)
        with self.assertRaises(ValueError):
            core_paths(self.extracted.replace("X11 vss vss ve2", "X11 vss vss vss"), self.schematic)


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
