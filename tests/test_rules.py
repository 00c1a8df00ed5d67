# ==============================================================================
# test_rules.py  Known-answer tests of the layout rule script
# ==============================================================================

import glob
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import rules  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "layout", "rules.py")
CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Cases: rectangles in um, one a line, with the expected violation counts
# ------------------------------------------------------------------------------

def read_case(path):
    expected, shapes = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "expect" and len(words) == 3:
                expected[words[1]] = int(words[2])
            elif words[0] in rules.LAYERS and len(words) == 5:
                shapes.append((words[0], [float(word) for word in words[1:]]))
            else:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
    if not expected or not shapes:
        raise ValueError(f"{path} has no expectation or no shape")
    return expected, shapes


def write_gds(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


class Cases(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def gds(self, shapes, name="case.gds"):
        path = os.path.join(self.folder.name, name)
        write_gds(shapes, path)
        return path

    def test_cases(self):
        paths = sorted(glob.glob(os.path.join(CASES, "rules_*.txt")))
        self.assertGreater(len(paths), 30)
        for path in paths:
            with self.subTest(case=os.path.basename(path)):
                expected, shapes = read_case(path)
                layout, cell = rules.load(self.gds(shapes))
                found = [rule for rule, _ in rules.check(layout, cell)]
                for rule, count in expected.items():
                    self.assertEqual(found.count(rule), count, f"{rule} in {path}")
                others = [rule for rule in found if rule not in expected]
                self.assertEqual(others, [], f"unexpected violations in {path}")

    def test_exit_codes(self):
        _, clean = read_case(os.path.join(CASES, "rules_m2_space_over.txt"))
        _, faulty = read_case(os.path.join(CASES, "rules_m2_space_under.txt"))
        result = run_script(self.gds(clean, "clean.gds"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("rules PASS", result.stdout)
        result = run_script(self.gds(faulty, "faulty.gds"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("M2.e", result.stdout)
        self.assertIn("space 0.235 um", result.stdout)
        self.assertIn("rules FAIL", result.stdout.splitlines()[-1])


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

class BadInput(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def assert_refused(self, *arguments):
        result = run_script(*arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertNotIn("PASS", result.stdout)

    def test_missing_file(self):
        self.assert_refused(os.path.join(self.folder.name, "missing.gds"))

    def test_garbled_file(self):
        self.assert_refused(os.path.join(CASES, "garbled_layout.txt"))

    def test_truncated_file(self):
        path = os.path.join(self.folder.name, "whole.gds")
        write_gds([("metal1", [0, 0, 1, 1])] * 1, path)
        with open(path, "rb") as handle:
            data = handle.read()
        cut = os.path.join(self.folder.name, "cut.gds")
        with open(cut, "wb") as handle:
            handle.write(data[: len(data) // 2])
        self.assert_refused(cut)

    def test_empty_cell(self):
        layout = db.Layout()
        layout.create_cell("empty")
        path = os.path.join(self.folder.name, "empty.gds")
        layout.write(path)
        self.assert_refused(path)

    def test_unknown_cell(self):
        path = os.path.join(self.folder.name, "one.gds")
        write_gds([("metal1", [0, 0, 1, 1])], path)
        self.assert_refused(path, "nocell")


# ------------------------------------------------------------------------------
# Layer numbers against the kit's layer properties
# ------------------------------------------------------------------------------

class LayerMap(unittest.TestCase):

    def test_layers_match_kit(self):
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "klayout", "tech", "sg13g2.lyp")
        with open(path) as handle:
            text = handle.read()
        names = {"activ": "Activ", "cont": "Cont", "psd": "pSD", "nwell": "NWell",
                 "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
                 "metal5": "Metal5", "topmetal2": "TopMetal2"}
        for key, name in names.items():
            found = re.search(rf"<name>{name}\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text)
            self.assertIsNotNone(found, name)
            self.assertEqual(tuple(int(number) for number in found.groups()), rules.LAYERS[key], key)


if __name__ == "__main__":
    unittest.main()
