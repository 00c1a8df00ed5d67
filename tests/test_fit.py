# ==============================================================================
# test_fit.py  Known-answer tests of the model fit and its bench
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")
FIT = os.path.join(ROOT, "model", "fit.py")


# ------------------------------------------------------------------------------
# Round figures with a hand-computed answer
# ------------------------------------------------------------------------------

def round_figures():
    """0.6 uA at 1.2 V, 6 nA out, 10 pF, VSPH 0.6 vdd: 1.2 ms of charge."""
    return {
        "gen_low_v": 1.0, "gen_low_ua": 0.4,
        "gen_mid_v": 1.2, "gen_mid_ua": 0.6,
        "gen_high_v": 1.4, "gen_high_ua": 0.9,
        "charge_na": 6.0, "cap_pf": 10.0,
        "share_high": 0.6, "share_low": 0.3,
        "switch_us": 0.1 * math.log(4.0),
        "falling_v": 0.90, "release_v": 0.95,
        "assert_us": 1.0, "release_us": 0.8,
    }


def as_log(figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def charge_time(parameters, vdd):
    current = fit.generator_at([(parameters["gen_v1"], parameters["gen_i1"]),
                                (parameters["gen_v2"], parameters["gen_i2"]),
                                (parameters["gen_v3"], parameters["gen_i3"])], vdd)
    current /= parameters["ratio_nmos"] * parameters["ratio_pmos"]
    return parameters["c_delay"] * parameters["share_high"] * vdd / current


class KnownAnswer(unittest.TestCase):
    def test_round_figures(self):
        parameters, product = fit.fit(round_figures(), 1.2)
        self.assertAlmostEqual(product, 100.0, places=6)
        self.assertAlmostEqual(parameters["ratio_pmos"], 10.0, places=6)
        self.assertAlmostEqual(parameters["c_delay"], 10e-12, delta=1e-15)
        self.assertAlmostEqual(parameters["tau_switch"], 0.1e-6, delta=1e-12)
        self.assertAlmostEqual(parameters["v_hys"], 0.05, places=9)
        self.assertAlmostEqual(parameters["t_assert"], 1.0e-6, delta=1e-12)
        self.assertAlmostEqual(charge_time(parameters, 1.2), 1.2e-3, delta=1e-6)

    def test_product_between_supplies(self):
        # parabola 0.4 + (v - 1) + 1.25 (v - 1)(v - 1.2) uA against 6 nA
        _, product = fit.fit(round_figures(), 1.1)
        self.assertAlmostEqual(product, 0.4875 / 0.006, places=4)
        _, product = fit.fit(round_figures(), 1.3)
        self.assertAlmostEqual(product, 0.7375 / 0.006, places=4)

    def test_extrapolation(self):
        points = fit.generator_points(round_figures())
        self.assertAlmostEqual(fit.generator_at(points, 0.9), 0.3375e-6, delta=1e-12)
        # held at the vertex (0.7 V) below it, so it never rises as the supply falls
        self.assertAlmostEqual(fit.generator_at(points, 0.3), 0.2875e-6, delta=1e-12)
        # slope 1.75 uA/V at 1.4 V above the highest point
        self.assertAlmostEqual(fit.generator_at(points, 1.5), 1.075e-6, delta=1e-12)

    def test_extrapolation_never_negative(self):
        figures = round_figures()
        figures.update({"gen_low_ua": 0.1, "gen_mid_ua": 0.5, "gen_high_ua": 0.9})
        points = fit.generator_points(figures)
        self.assertAlmostEqual(fit.generator_at(points, 0.97), 0.04e-6, delta=1e-12)
        self.assertEqual(fit.generator_at(points, 0.9), 0.0)
        self.assertEqual(fit.generator_at(points, 0.0), 0.0)

    def test_tt_log(self):
        # 10.1746 pF * 0.632633 * 1.2 V / 6.314 nA
        with open(os.path.join(CASES, "fit_tt.log")) as handle:
            parameters, product = fit.fit(fit.read_figures([handle.read()]), 1.2)
        self.assertAlmostEqual(product, 95.68, delta=0.05)
        self.assertAlmostEqual(charge_time(parameters, 1.2), 1.2233e-3, delta=2e-6)


class BothOrders(unittest.TestCase):
    def test_supplies_swapped(self):
        figures = round_figures()
        swapped = dict(figures)
        swapped.update({"gen_low_v": 1.4, "gen_low_ua": 0.9, "gen_high_v": 1.0, "gen_high_ua": 0.4})
        self.assertEqual(fit.fit(figures, 1.2), fit.fit(swapped, 1.2))

    def test_supplies_middle_swapped(self):
        figures = round_figures()
        swapped = dict(figures)
        swapped.update({"gen_low_v": 1.2, "gen_low_ua": 0.6, "gen_mid_v": 1.0, "gen_mid_ua": 0.4})
        self.assertEqual(fit.fit(figures, 1.1), fit.fit(swapped, 1.1))

    def test_trigger_shares_swapped(self):
        figures = round_figures()
        figures.update({"share_high": 0.3, "share_low": 0.6})
        with self.assertRaises(fit.FitError):
            fit.fit(figures, 1.2)

    def test_thresholds_swapped(self):
        figures = round_figures()
        figures.update({"falling_v": 0.95, "release_v": 0.90})
        with self.assertRaises(fit.FitError):
            fit.fit(figures, 1.2)

    def test_width_error_both_ways(self):
        self.assertAlmostEqual(model_bench.width_error_pct(1.1, 1.0), 10.0, places=9)
        self.assertAlmostEqual(model_bench.width_error_pct(0.9, 1.0), 10.0, places=9)
        self.assertAlmostEqual(model_bench.width_error_pct(1.0, 1.1), 100 * 0.1 / 1.1, places=9)


class BadInput(unittest.TestCase):
    def run_fit(self, *logs):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, FIT, "--vdd", "1.2", "--out",
                                     os.path.join(folder, "out.svh")] + list(logs),
                                    capture_output=True, text=True)
        return result

    def test_missing_figure(self):
        result = self.run_fit(os.path.join(CASES, "fit_missing.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("gen_mid_ua", result.stderr)

    def test_garbled_figure(self):
        result = self.run_fit(os.path.join(CASES, "fit_garbled.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cap_pf", result.stderr)

    def test_missing_file(self):
        result = self.run_fit(os.path.join(CASES, "no_such.log"))
        self.assertNotEqual(result.returncode, 0)

    def test_repeated_figure(self):
        result = self.run_fit(os.path.join(CASES, "fit_tt.log"), os.path.join(CASES, "fit_tt.log"))
        self.assertNotEqual(result.returncode, 0)

    def test_tt_log_passes(self):
        result = self.run_fit(os.path.join(CASES, "fit_tt.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("fit_mirror_product = 95.6", result.stdout)

    def test_bench_figures(self):
        with open(os.path.join(CASES, "ramp_tb_output.txt")) as handle:
            text = handle.read()
        figures = model_bench.figures_of(text, ["width_ms", "unknowns"], "case")
        self.assertAlmostEqual(figures["width_ms"], 1.22266)
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures_of(text.replace("width_ms", "widths"), ["width_ms"], "case")
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures_of(text.replace("1.22266", "1.2.2"), ["width_ms"], "case")


# ------------------------------------------------------------------------------
# The model in Icarus on the fitted round figures
# ------------------------------------------------------------------------------

@unittest.skipUnless(shutil.which("iverilog"), "iverilog is not installed")
class ModelWidth(unittest.TestCase):
    def model_width(self, supply):
        parameters, _ = fit.fit(round_figures(), 1.2)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "por_parameters.svh"), "w") as handle:
                handle.write(fit.include_text(parameters, "test"))
            program = os.path.join(folder, "ramp_tb.vvp")
            subprocess.run(["iverilog", "-g2012", "-DPARAMETERS", "-I", folder, "-o", program,
                            os.path.join(ROOT, "model", "por.sv"),
                            os.path.join(ROOT, "model", "ramp_tb.sv")], check=True)
            output = subprocess.run(["vvp", "-n", program, f"+vdd={supply}", "+ramp=1e-5"],
                                    capture_output=True, text=True, check=True).stdout
        figures = model_bench.figures_of(output, ["width_ms", "unknowns"], "ramp_tb")
        self.assertEqual(figures["unknowns"], 0)
        return parameters, figures["width_ms"]

    def test_width_at_a_fitted_supply(self):
        # 1.2 ms of charge plus the clear timer: 384 fF of MIM (scaled by
        # 10 pF over the drawn 9.99 pF) to 0.6 V at one unit of 0.6 uA / 10
        parameters, width = self.model_width(1.2)
        clear = parameters["c_clear"] * 0.6 / 0.06e-6
        self.assertAlmostEqual(width, 1e3 * (1.2e-3 + clear), delta=0.002)

    def test_width_between_supplies(self):
        # 0.4875 uA on the parabola at 1.1 V: 10 pF * 0.66 V / 4.875 nA
        parameters, width = self.model_width(1.1)
        clear = parameters["c_clear"] * 0.55 / 0.04875e-6
        self.assertAlmostEqual(width, 1e3 * (6.6e-12 / 4.875e-9 + clear), delta=0.002)


if __name__ == "__main__":
    unittest.main()
