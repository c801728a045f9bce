"""PDK mismatch coefficient tests"""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from spancal import kit  # noqa: E402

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


PNP_BODY = """.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
.ends"""
MIM_BODY = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
.ends"""
CONSTANTS.update({"sw_mm_bf": 0.05, "sw_mm_is": 0.02, "sw_mm_cmim": 4e-3, "sw_cap_mim_ca": 2e-15})


def say(text):
    print("  " + text, file=sys.stderr, flush=True)


class KitSigma(unittest.TestCase):
    def test_lvt_form(self):
        sigma = kit.mos_sigma(LVT_BODY, CONSTANTS, 4.0, 1.0)
        say(f"lvt form, W = 4, L = 1: {sigma * 1e3:.4f} mV")
        self.assertAlmostEqual(sigma, 1e-2 / 2, places=12)

    def test_factor_inside_threshold(self):
        # the short nfet carries its draw inside swx_vth, scaled by the width factor
        sigma = kit.mos_sigma(SHORT_BODY, CONSTANTS, 0.5, 8.0)
        self.assertAlmostEqual(sigma, 4e-3 / 2 * (0.035 * 7 / 0.5 + 0.965), places=12)

    def test_resistor(self):
        sigmas = kit.resistor_sigmas(RES_BODY, CONSTANTS, 4.0, 25.0)
        say(f"resistor W = 4, L = 25: body {sigmas['rbody']:.4%}, head {sigmas['rhead']:.4%}")
        self.assertAlmostEqual(sigmas["rbody"], 2e-2 / 10, places=12)
        self.assertAlmostEqual(sigmas["rhead"], 6e-2 / 2, places=12)

    def test_missing_delvto_fails(self):
        with self.assertRaises(SystemExit):
            kit.mos_sigma(RES_BODY, CONSTANTS, 1.0, 1.0)

    def test_globals(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "models_global.spice")
        with open(path, "w") as handle:
            handle.write(".param\n+ sw_mm_vth0_x = 5.456e-03 ;  note\n+ sw_mm_cmim = 4.7e-3\n")
        self.assertEqual(kit.read_globals(path), {"sw_mm_vth0_x": 5.456e-3, "sw_mm_cmim": 4.7e-3})
        with open(path, "w") as handle:
            handle.write(".param\n+ sw_tox = 1\n")
        with self.assertRaises(SystemExit):
            kit.read_globals(path)


    def test_pnp(self):
        sigmas = kit.pnp_sigmas(PNP_BODY, CONSTANTS)
        say(f"pnp: is {sigmas['is']:.4%}, beta {sigmas['bf']:.4%}")
        self.assertAlmostEqual(sigmas["is"], 0.13 * 0.02, places=12)
        self.assertAlmostEqual(sigmas["bf"], 0.45 * 0.05, places=12)
        with self.assertRaises(SystemExit):
            kit.pnp_sigmas(LVT_BODY, CONSTANTS)

    def test_mim(self):
        sigma = kit.mim_sigma(MIM_BODY, CONSTANTS, 25.0, 16.0)
        say(f"mim 25 x 16: {sigma:.4%}")
        self.assertAlmostEqual(sigma, 4e-3 / 20, places=12)
        with self.assertRaises(SystemExit):
            kit.mim_sigma(PNP_BODY, CONSTANTS, 25.0, 16.0)


if __name__ == "__main__":
    unittest.main()
