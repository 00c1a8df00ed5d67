# ==============================================================================
# test_characterise.py  Known-answer tests of the datasheet measurements
# ==============================================================================

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench", "datasheet"))
sys.path.insert(0, HERE)

import characterise  # noqa: E402
from characterise import MeasureError  # noqa: E402
from test_measure import piecewise, table, write  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def slow_supply(t):
    return piecewise([(0, 0), (10e-3, 1.2), (1, 1.2)], t)


def hold_case(bumps):
    """por_n on a 10 ms ramp, at half the supply inside each (low, high) supply band."""
    def por(t):
        supply = slow_supply(t)
        return 0.5 * supply if any(low <= supply < high for low, high in bumps) else 0.02 * supply
    return table(5e-6, 5e-3, vdd=slow_supply, bod_n=slow_supply, por_n=por)


def dip_case(release=1.2e-3, dip_start=2.5e-3, low=0.7, hold=1e-6, edge=0.1e-6, reset=None, runt=None):
    """Power-up at 10 us, a dip at dip_start and the reset that follows.

    reset is (fall, rise) of por_n after the dip, runt a second (fall, rise).
    """
    bottom = dip_start + edge
    up = bottom + hold

    def supply(t):
        return piecewise([(0, 0), (10e-6, 1.2), (dip_start, 1.2), (bottom, low), (up, low), (up + edge, 1.2),
                          (1, 1.2)], t)

    def bod(t):
        return supply(t) if t < 8e-6 or (reset and dip_start + 0.5e-6 <= t < up + 0.2e-6) else 0.0

    def por(t):
        if t < release:
            return 0.0
        for pulse in (reset, runt):
            if pulse and pulse[0] <= t < pulse[1]:
                return 0.0
        return supply(t)

    return table(0.1e-6, 5e-3, vdd=supply, bod_n=bod, por_n=por)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class HoldLevel(unittest.TestCase):
    def test_known_level(self):
        # por_n at half the supply between 0.30 and 0.40 V, low above
        figures = characterise.hold_level(hold_case([(0.30, 0.40)]))
        self.assertAlmostEqual(figures["hold_v"], 0.40, delta=0.003)
        self.assertAlmostEqual(figures["peak_pct"], 50.0, delta=0.5)

    def test_last_band_counts_in_either_order(self):
        # a high band at low supply and a lower one above it, and the reverse
        for bumps in ([(0.10, 0.20), (0.35, 0.45)], [(0.35, 0.45), (0.10, 0.20)]):
            figures = characterise.hold_level(hold_case(bumps))
            self.assertAlmostEqual(figures["hold_v"], 0.45, delta=0.003)

    def test_never_high(self):
        figures = characterise.hold_level(hold_case([]))
        self.assertEqual(figures["hold_v"], characterise.SUPPLY_FLOOR)

    def test_high_at_the_end_fails(self):
        with self.assertRaises(MeasureError):
            characterise.hold_level(hold_case([(0.30, 2.0)]))


class Restart(unittest.TestCase):
    def test_full_restart(self):
        # power-up width 1.192 ms; release 1.2 ms after the supply recovers
        data = dip_case(reset=(2.5003e-3, 2.5012e-3 + 1.2e-3))
        figures = characterise.restart(data, 2.5e-3)
        self.assertEqual(figures["outcome"], "full")
        self.assertAlmostEqual(figures["restart_pct"], 100.0, delta=1.0)

    def test_half_width_is_short(self):
        data = dip_case(reset=(2.5003e-3, 2.5012e-3 + 0.6e-3))
        figures = characterise.restart(data, 2.5e-3)
        self.assertEqual(figures["outcome"], "short")
        self.assertAlmostEqual(figures["restart_pct"], 50.3, delta=1.0)

    def test_release_before_reset_is_glitch(self):
        # por_n high for 80 us between a runt and the full reset
        data = dip_case(reset=(2.6e-3, 2.5012e-3 + 1.3e-3), runt=(2.5003e-3, 2.52e-3))
        figures = characterise.restart(data, 2.5e-3)
        self.assertEqual(figures["outcome"], "glitch")
        self.assertEqual(figures["releases"], 2)
        self.assertAlmostEqual(figures["glitch_ns"], 80000, delta=200)

    def test_ignored_dip(self):
        figures = characterise.restart(dip_case(), 2.5e-3)
        self.assertEqual(figures["outcome"], "none")

    def test_collapse_without_reset(self):
        # a dip to 0 V: por_n follows the supply down and up, so the reset
        # lasts only while the supply is below 0.5 V
        figures = characterise.restart(dip_case(low=0.0), 2.5e-3)
        self.assertEqual(figures["outcome"], "short")
        self.assertEqual(figures["releases"], 1)

    def test_glitch_on_recovery(self):
        # 1 us edges to 0 V: the supply is back at 0.5 V 0.417 us into the
        # rising edge at 2.502 ms, por_n follows it until 0.8 us, then a
        # full reset; a glitch of about 383 ns
        data = dip_case(low=0.0, edge=1e-6, reset=(2.502e-3 + 0.8e-6, 2.503e-3 + 1.2e-3))
        figures = characterise.restart(data, 2.5e-3)
        self.assertEqual(figures["outcome"], "glitch")
        self.assertEqual(figures["releases"], 2)
        self.assertAlmostEqual(figures["glitch_ns"], 383, delta=100)

    def test_no_release_fails(self):
        data = dip_case(reset=(2.5003e-3, 9e-3))
        with self.assertRaises(MeasureError):
            characterise.restart(data, 2.5e-3)


class Response(unittest.TestCase):
    def test_known_delays(self):
        # supply falls through 0.95 V at 2.50005 ms; bod_n at 2.5005 ms,
        # por_n at 2.5003 ms
        data = dip_case(reset=(2.5003e-3, 2.5012e-3 + 1.2e-3))
        figures = characterise.response(data, 2.5e-3, 0.95)
        self.assertAlmostEqual(figures["bod_us"], 0.45, delta=0.1)
        self.assertAlmostEqual(figures["por_us"], 0.25, delta=0.1)

    def test_no_response(self):
        figures = characterise.response(dip_case(), 2.5e-3, 0.95)
        self.assertIsNone(figures["bod_us"])
        self.assertIsNone(figures["por_us"])


class Bisect(unittest.TestCase):
    def test_known_edge(self):
        value, trace = characterise.bisect(lambda x: x >= 1.37, 0.0, 5.0, 10)
        self.assertAlmostEqual(value, 1.37, delta=5.0 / 2 ** 10)
        self.assertEqual(len(trace), 12)

    def test_never_holds(self):
        value, _ = characterise.bisect(lambda x: False, 0.0, 5.0, 4)
        self.assertIsNone(value)

    def test_holds_at_low(self):
        value, _ = characterise.bisect(lambda x: True, 0.5, 5.0, 4)
        self.assertEqual(value, 0.5)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        rows = [{"corner": "a", "value": 0.3}, {"corner": "b", "value": 0.6}]
        for order in (rows, rows[::-1]):
            self.assertEqual(characterise.worst(order, "value")["corner"], "b")
            self.assertEqual(characterise.worst(order, "value", highest=False)["corner"], "a")

    def test_missing_values_skipped(self):
        rows = [{"corner": "a", "value": None}, {"corner": "b", "value": 0.6}]
        self.assertEqual(characterise.worst(rows, "value", highest=False)["corner"], "b")
        with self.assertRaises(MeasureError):
            characterise.worst([{"value": None}], "value")


class Summary(unittest.TestCase):
    def test_worst_dip_of_one_depth(self):
        rows = [{"corner": "a", "low_v": 0.0, "below_us": 1.4, "glitch_ns": None},
                {"corner": "b", "low_v": 0.70, "below_us": 0.6, "glitch_ns": None},
                {"corner": "c", "low_v": 0.70, "below_us": 1.3, "glitch_ns": None}]
        for order in (rows, rows[::-1]):
            found = characterise.summarise("dips", order)
            self.assertEqual(found[0]["value"], 1.3)
            self.assertIn("corner=c", found[0]["at"])
            self.assertEqual(found[1]["at"], "no row")


class Inputs(unittest.TestCase):
    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            characterise.load(os.path.join(CASES, "garbled_number.txt"), ["v(vdd)"])

    def test_missing_column_fails(self):
        data = hold_case([])
        del data["v(por_n)"]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ramp.txt")
            write(data, path)
            with self.assertRaises(MeasureError):
                characterise.load(path, ["v(vdd)", "v(bod_n)", "v(por_n)"])

    def test_flat_supply_fails(self):
        data = hold_case([])
        data["v(vdd)"] = [0.0] * len(data["time"])
        with self.assertRaises(MeasureError):
            characterise.hold_level(data)


if __name__ == "__main__":
    unittest.main()
