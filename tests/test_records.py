# ==============================================================================
# test_records.py  Tests of the model record tables
# ==============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import records  # noqa: E402
from model_bench import BenchError, figures_of  # noqa: E402

CASES = os.path.join(HERE, "cases")


class Records(unittest.TestCase):
    def test_parameter_from_fit(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "por_parameters.svh")
            with open(path, "w") as handle:
                handle.write("// fit\n    .v_fall     (9.479700e-01),\n    .v_hys      (4.156300e-02)\n")
            self.assertAlmostEqual(records.parameter_of(path, "v_fall"), 0.94797)
            self.assertAlmostEqual(records.parameter_of(path, "v_hys"), 0.041563)
            with self.assertRaises(BenchError):
                records.parameter_of(path, "c_delay")

    def test_parameter_default(self):
        self.assertGreater(records.parameter_of(None, "v_fall"), 0.78)
        self.assertLess(records.parameter_of(None, "v_fall"), 1.0)
        with self.assertRaises(BenchError):
            records.parameter_of(None, "no_such")

    def test_dip_cells(self):
        self.assertEqual(records.dip_cells({"dip_asserted": 1, "dip_assert_us": 1.2804,
                                            "dip_width_ms": 1.22162}),
                         ["yes", "1.280", "1.2216"])
        self.assertEqual(records.dip_cells({"dip_asserted": 0}), ["no", "-", "-"])

    def test_table(self):
        text = records.table("Title", ["a", "bb"], [["1", "2"], ["333", "4"]])
        self.assertEqual(text, "Title\n\n  a  bb\n  1   2\n333   4\n")

    def test_dip_run_needs_its_figures(self):
        with open(os.path.join(CASES, "ramp_tb_output.txt")) as handle:
            text = handle.read()
        with self.assertRaises(BenchError):
            figures_of(text, ["width_ms", "unknowns", "dip_asserted"], "case")


if __name__ == "__main__":
    unittest.main()
