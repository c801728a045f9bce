"""Offset share tests"""

import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "records"))
import offset_shares  # noqa: E402

# subckts in the kit's own form, with round numbers
LVT_BODY = """.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+ swx_nrds = {361*nf/w+1489}
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
+ delvto = {(sw_vth0_p+sw_vth0_p_mc)*(0.005*8/l+0.995)+sw_mm_vth0_p*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends"""
SHORT_BODY = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_n+sw_mm_vth0_n*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_n_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.035*7/w+0.965)}
.ends"""
RES_BODY = """.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
.model rhead_model r
+ rsh = {rhead_ps*sw_poly_head_res*(1+sw_mm_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
.model rbody_model r
+ rsh = {sw_rs*(1+sw_mm_body*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends"""
CONSTANTS = {"sw_mm_vth0_p": 1e-2, "sw_mm_vth0_n": 4e-3, "sw_mm_head": 6e-2, "sw_mm_body": 2e-2}


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


class Balance(unittest.TestCase):
    def test_crossing(self):
        codes = np.arange(32)
        for centre in (12.25, 3.9, 27.6):
            found = offset_shares.balance(0.6 + (codes - centre) * 1e-3, 0.6 - (codes - centre) * 2e-3, codes)
            say(f"crossing at {centre} found at {found:.4f}")
            self.assertAlmostEqual(found, centre, places=9)

    def test_two_codes_extrapolate(self):
        # a shifted device can move the crossing outside the two codes
        found = offset_shares.balance([0.600, 0.603], [0.590, 0.587], [15, 16])
        self.assertAlmostEqual(found, 15 - 10 / 6, places=9)

    def test_wrong_sign_fails(self):
        codes = np.arange(32)
        with self.assertRaises(ValueError):
            offset_shares.balance(0.6 - codes * 1e-3, 0.6 + codes * 1e-3, codes)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            offset_shares.balance([0.6], [0.6], [3])
        with self.assertRaises(ValueError):
            offset_shares.balance([0.6, np.nan], [0.6, 0.5], [3, 4])


class KitSigma(unittest.TestCase):
    def test_lvt_form(self):
        sigma = offset_shares.mos_sigma(LVT_BODY, CONSTANTS, 4.0, 1.0)
        say(f"lvt form, W = 4, L = 1: {sigma * 1e3:.4f} mV")
        self.assertAlmostEqual(sigma, 1e-2 / 2, places=12)

    def test_factor_inside_threshold(self):
        # the short nfet carries its draw inside swx_vth, scaled by the width factor
        sigma = offset_shares.mos_sigma(SHORT_BODY, CONSTANTS, 0.5, 8.0)
        self.assertAlmostEqual(sigma, 4e-3 / 2 * (0.035 * 7 / 0.5 + 0.965), places=12)

    def test_resistor(self):
        sigmas = offset_shares.resistor_sigmas(RES_BODY, CONSTANTS, 4.0, 25.0)
        say(f"resistor W = 4, L = 25: body {sigmas['rbody']:.4%}, head {sigmas['rhead']:.4%}")
        self.assertAlmostEqual(sigmas["rbody"], 2e-2 / 10, places=12)
        self.assertAlmostEqual(sigmas["rhead"], 6e-2 / 2, places=12)

    def test_missing_delvto_fails(self):
        with self.assertRaises(SystemExit):
            offset_shares.mos_sigma(RES_BODY, CONSTANTS, 1.0, 1.0)

    def test_globals(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "models_global.spice")
        with open(path, "w") as handle:
            handle.write(".param\n+ sw_mm_vth0_x = 5.456e-03 ;  note\n+ sw_mm_cmim = 4.7e-3\n")
        self.assertEqual(offset_shares.read_globals(path), {"sw_mm_vth0_x": 5.456e-3, "sw_mm_cmim": 4.7e-3})
        with open(path, "w") as handle:
            handle.write(".param\n+ sw_tox = 1\n")
        with self.assertRaises(SystemExit):
            offset_shares.read_globals(path)


class Groups(unittest.TestCase):
    def test_names(self):
        for name, group in (("mn1", "load"), ("rn2", "load"), ("mp2", "pair"), ("rs1", "source_resistors"),
                            ("msl2", "swap_switches"), ("r2d", "second_stage"), ("m2", "second_stage"),
                            ("mt", "tail_and_bias"), ("msink4a", "trim_dac"), ("cw1", "other")):
            self.assertEqual(offset_shares.group_of(name), group, name)


if __name__ == "__main__":
    unittest.main()
