"""Datasheet plot tests"""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import plot_common  # noqa: E402
import plot_curvature  # noqa: E402
import plot_mismatch  # noqa: E402
import plot_noise  # noqa: E402
import plot_psrr  # noqa: E402
import record_curvature  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PLOTS = os.path.join(CASES, "plots")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Common(unittest.TestCase):
    def test_interpolation_in_log_frequency(self):
        print("plots: 20 dB a decade read between two decades", file=sys.stderr)
        self.assertAlmostEqual(plot_common.log_interp([1e3, 1e5], [0.0, 40.0], 1e4), 20.0, places=9)
        self.assertAlmostEqual(plot_common.log_interp([1e3, 1e5], [40.0, 0.0], 1e4 * 10 ** 0.5), 10.0, places=9)

    def test_interpolation_outside_or_unordered_fails(self):
        with self.assertRaises(ValueError):
            plot_common.log_interp([1e3, 1e5], [0.0, 40.0], 2e5)
        with self.assertRaises(ValueError):
            plot_common.log_interp([1e5, 1e3], [0.0, 40.0], 1e4)

    def test_source_of_each_netlist(self):
        print("plots: schematic and extracted core told apart", file=sys.stderr)
        self.assertEqual(plot_common.core_source(os.path.join(CASES, "netlist_schematic.spice")), "schematic")
        self.assertEqual(plot_common.core_source(os.path.join(CASES, "netlist_extracted.spice")), "extracted core")
        with self.assertRaises(ValueError):
            plot_common.common_source([os.path.join(CASES, "netlist_schematic.spice"),
                                       os.path.join(CASES, "netlist_extracted.spice")])
        with self.assertRaises(ValueError):
            plot_common.core_source(os.path.join(CASES, "no_such.spice"))

    def test_printed_figure_once(self):
        log = os.path.join(PLOTS, "psrr", "good", "run.log")
        self.assertEqual(plot_common.printed_figure(log, "psrr_10k_db"), 53.0103)
        with self.assertRaises(ValueError):
            plot_common.printed_figure(log, "psrr_1k_db")


class Psrr(unittest.TestCase):
    def test_first_order_rejection(self):
        print("plots: PSRR of a first-order roll-off at 10 kHz", file=sys.stderr)
        freq, rejection, at_limit = plot_psrr.load_corner(os.path.join(PLOTS, "psrr", "good"))
        self.assertEqual(freq.size, 81)
        self.assertAlmostEqual(at_limit, 60 - 10 * np.log10(5), places=6)
        self.assertAlmostEqual(rejection[0], 60 - 10 * np.log10(1.0004), places=6)

    def test_bad_runs_fail(self):
        print("plots: PSRR runs that disagree, stop short or are garbled", file=sys.stderr)
        for name in ("disagree", "short", "garbled", "missing"):
            with self.subTest(name), self.assertRaises(ValueError):
                plot_psrr.load_corner(os.path.join(PLOTS, "psrr", name))

    def test_script_writes_no_plot_of_a_garbled_run(self):
        print("plots: plot_psrr exits non-zero on a garbled corner", file=sys.stderr)
        with tempfile.TemporaryDirectory() as folder:
            png = os.path.join(folder, "psrr.png")
            result = subprocess.run([sys.executable, os.path.join(TOOLS, "plot_psrr.py"),
                                     os.path.join(PLOTS, "psrr"), png, "--corners", "good", "garbled"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("garbled", result.stderr)
            self.assertFalse(os.path.exists(png))


class Noise(unittest.TestCase):
    def test_density_in_microvolts(self):
        print("plots: noise density with a 1 kHz corner, read at 10 kHz", file=sys.stderr)
        folder = os.path.join(PLOTS, "noise", "tt_temp_100")
        freq, density, at_limit = plot_noise.load_run(folder)
        self.assertAlmostEqual(at_limit, 0.7 * np.sqrt(1.1), places=5)
        self.assertAlmostEqual(density[-1], 0.7 * np.sqrt(1.001), places=6)
        self.assertEqual(plot_noise.run_label(folder), "tt, 100 C")

    def test_printed_half_fails(self):
        print("plots: a run that printed half the density fails", file=sys.stderr)
        with self.assertRaises(ValueError):
            plot_noise.load_run(os.path.join(PLOTS, "noise", "ff_hot_temp_27"))

    def test_missing_spectrum_fails(self):
        with self.assertRaises(ValueError):
            plot_noise.load_run(os.path.join(PLOTS, "psrr", "good"))


class Curvature(unittest.TestCase):
    record = os.path.join(PLOTS, "curvature")

    def test_box_tc_of_both_sweeps(self):
        print("plots: box TC of a bow with R4 and a slope without", file=sys.stderr)
        with_r4, without_r4, rebalanced = plot_curvature.load_corner(self.record, "tt")
        self.assertAlmostEqual(with_r4[2], 12.6786, places=3)
        self.assertAlmostEqual(without_r4[2], 1e-4 * 140 / 0.62 / 140 * 1e6, places=3)
        self.assertGreater(without_r4[1][0], without_r4[1][-1])

        # the rebalanced bow falls 1.5 mV from its top at 30 C to -40 C
        top = 0.6015 - 1.5e-3 * (3 / 70) ** 2
        self.assertAlmostEqual(rebalanced[2], 1.5e-3 / (top * 140) * 1e6, places=3)

    def test_bad_corners_fail(self):
        print("plots: a short sweep, a missing sweep and a TC printed twice as large fail", file=sys.stderr)
        for corner in ("ss_cold", "ff_hot", "sf_hot", "no_corner"):
            with self.subTest(corner), self.assertRaises(ValueError):
                plot_curvature.load_corner(self.record, corner)


class Rebalance(unittest.TestCase):
    def test_every_segment_of_r1_scaled(self):
        print("plots: R1 scaled in every segment, body and head", file=sys.stderr)
        lines = record_curvature.scale_lines(case("netlist_curvature.spice"), 0.93).splitlines()
        self.assertEqual(len(lines), 5 * 2 * 2)
        self.assertEqual(lines[0], "let scaled = @r.xdut.xcore.x23.x0.rhead[resistance] * 0.93")
        self.assertEqual(lines[1], "alter @r.xdut.xcore.x23.x0.rhead[resistance] = $&scaled")
        segments = [line.split("xcore.")[1].split(".x0.")[0] for line in lines[0::4]]
        self.assertEqual(segments, ["x23", "x22", "x21", "x20", "x19"])

    def test_short_r1_fails(self):
        text = case("netlist_curvature.spice").replace("X21 net_42", "* X21 net_42")
        with self.assertRaises(ValueError):
            record_curvature.scale_lines(text, 0.93)

    def test_secant_step(self):
        # tilt falls 2 ppm/C per 1 % of R1, so zero lies at 0.95 from either order of tries
        self.assertAlmostEqual(record_curvature.next_scale([1.0, 0.97], [10.0, 4.0]), 0.95, places=12)
        self.assertAlmostEqual(record_curvature.next_scale([0.97, 1.0], [4.0, 10.0]), 0.95, places=12)
        self.assertAlmostEqual(record_curvature.next_scale([0.9, 0.94], [-10.0, -2.0]), 0.95, places=12)
        with self.assertRaises(ValueError):
            record_curvature.next_scale([1.0, 0.9], [3.0, 3.0])


class OpenR4(unittest.TestCase):
    def test_every_segment_of_both_chains(self):
        print("plots: R4A and R4B opened in every segment", file=sys.stderr)
        lines = record_curvature.open_lines(case("netlist_curvature.spice")).splitlines()
        self.assertEqual(len(lines), 2 * 5 * 2)
        segments = [line.split("xcore.")[1].split(".x0.")[0] for line in lines[0::2]]
        self.assertEqual(segments, ["x6", "x7", "x8", "x9", "x10", "x11", "x12", "x13", "x14", "x15"])
        self.assertTrue(all(line.endswith("[resistance] = 1e+15") for line in lines))
        self.assertEqual({line.split(".x0.")[1].split("[")[0] for line in lines}, {"rhead", "rbody"})

    def test_short_or_missing_chain_fails(self):
        with self.assertRaises(ValueError):
            record_curvature.open_lines(case("netlist_taps.spice"))
        with self.assertRaises(ValueError):
            record_curvature.open_lines(case("netlist_extracted.spice"))

    def test_walk_through_the_taps_fails(self):
        print("plots: a chain of ten segments, through both taps, is refused", file=sys.stderr)
        text = case("netlist_curvature.spice").replace("X17 vref vss vss", "* X17 vref vss vss")
        with self.assertRaises(ValueError):
            record_curvature.open_lines(text)

    def test_header_supply_and_code(self):
        header = case(os.path.join("plots", "noise", "tt_temp_100", "header.spice"))
        self.assertEqual(record_curvature.header_vdd(header), 1.8)
        self.assertEqual(record_curvature.header_vdd(header.replace("1.8", "1.62")), 1.62)
        with self.assertRaises(ValueError):
            record_curvature.header_vdd(header + ".param vdd=1.98\n")
        with self.assertRaises(ValueError):
            record_curvature.header_vdd(header.replace(".param vdd=1.8", ""))
        self.assertEqual(record_curvature.printed_code("code = 15\ntc_ppm = 12\n"), 15)
        with self.assertRaises(ValueError):
            record_curvature.printed_code("code = 15.5\n")


class Mismatch(unittest.TestCase):
    folder = os.path.join(CASES, "mismatch")

    def test_samples_with_figures(self):
        print("plots: histogram values of the good samples only", file=sys.stderr)
        calibrated, uncalibrated, good, failures = plot_mismatch.load(self.folder, 7, max_failed=3)
        self.assertEqual(good, [1, 2, 3, 7])
        self.assertEqual(list(calibrated), [601.0, 595.0, 613.5, 586.5])
        self.assertEqual(list(uncalibrated), [605.0, 590.0, 640.0, 560.0])
        self.assertEqual([sample for sample, _ in failures], [4, 5, 6])
        edges = plot_mismatch.bin_edges(calibrated, uncalibrated)
        self.assertLessEqual(edges[0], 560.0)
        self.assertGreaterEqual(edges[-1], 640.0)
        self.assertTrue(np.allclose(np.diff(edges), 1.0))

    def test_failed_samples_fail(self):
        print("plots: failed samples beyond the allowance fail", file=sys.stderr)
        with self.assertRaises(SystemExit):
            plot_mismatch.load(self.folder, 7)
        with self.assertRaises(SystemExit):
            plot_mismatch.load(os.path.join(CASES, "no_such_folder"), 3, max_failed=3)


if __name__ == "__main__":
    unittest.main()
