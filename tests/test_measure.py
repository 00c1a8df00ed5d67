# ==============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import measure  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "bench", "measure.py")
CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def piecewise(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def table(step, stop, **signals):
    """Columns sampled every step; each signal is a function of time."""
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    data = {"time": time}
    for name, function in signals.items():
        data[f"v({name})" if not name.startswith("i_") else f"i({name[2:]})"] = [function(t) for t in time]
    return data


def write(data, path):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def ramp_supply(t):
    return piecewise([(0, 0), (10e-6, 1.2), (1, 1.2)], t)


def powerup_case(release=1.208e-3, low_share=0.0, second_pulse=False):
    def bod(t):
        return ramp_supply(t) if t < 8e-6 else 0.0

    def por(t):
        high = t >= release and not (second_pulse and 2.0e-3 <= t < 2.1e-3)
        return ramp_supply(t) if high else low_share * ramp_supply(t)

    return table(1e-6, 3e-3, vdd=ramp_supply, bod_n=bod, por_n=por)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

class PowerUp(unittest.TestCase):
    def test_width_from_crossing(self):
        # bod_n falls at 8 us, por_n rises at 1.208 ms: 1.2 ms
        figures = measure.powerup(powerup_case())
        self.assertAlmostEqual(figures["width_ms"], 1.2, delta=0.002)
        self.assertEqual(figures["sequence_ok"], 1)
        self.assertLess(figures["assert_pct"], 0.1)

    def test_assert_share(self):
        figures = measure.powerup(powerup_case(low_share=0.2))
        self.assertAlmostEqual(figures["assert_pct"], 20.0, delta=0.1)

    def test_second_reset_breaks_sequence(self):
        self.assertEqual(measure.powerup(powerup_case(second_pulse=True))["sequence_ok"], 0)

    def test_width_out_of_window_breaks_sequence(self):
        figures = measure.powerup(powerup_case(release=0.2e-3))
        self.assertAlmostEqual(figures["width_ms"], 0.192, delta=0.002)
        self.assertEqual(figures["sequence_ok"], 0)

    def test_no_release_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.powerup(powerup_case(release=5e-3))


class Trip(unittest.TestCase):
    def case(self, rising, falling):
        def supply(t):
            return piecewise([(0, 0), (2e-3, 1.32), (2.2e-3, 1.32), (4.2e-3, 0.5)], t)

        def bod(t):
            level = rising if t < 2.1e-3 else falling
            return supply(t) if supply(t) < level else 0.0

        return table(1e-6, 4.2e-3, vdd=supply, bod_n=bod)

    def test_thresholds(self):
        figures = measure.trip(self.case(0.95, 0.90))
        self.assertAlmostEqual(figures["release_v"], 0.95, delta=0.002)
        self.assertAlmostEqual(figures["falling_v"], 0.90, delta=0.002)
        self.assertAlmostEqual(figures["hysteresis_mv"], 50.0, delta=2.0)

    def test_reversed_hysteresis_is_negative(self):
        figures = measure.trip(self.case(0.90, 0.95))
        self.assertAlmostEqual(figures["hysteresis_mv"], -50.0, delta=2.0)


class Dip(unittest.TestCase):
    def case(self, second_release, glitch=False, bumps=(), low=0.7, fall=3.002e-3):
        def supply(t):
            return piecewise([(0, 0), (10e-6, 1.2), (3e-3, 1.2), (3.001e-3, low),
                              (3.005e-3, low), (3.006e-3, 1.2), (1, 1.2)], t)

        def bod(t):
            return supply(t) if t < 8e-6 or 3.0012e-3 <= t < 3.0058e-3 else 0.0

        def por(t):
            asserted = t < 1.208e-3 or fall <= t < second_release
            if glitch and 3.0024e-3 <= t < 3.0028e-3:
                asserted = False
            # part-way levels of por_n after the supply is back above 0.78 V
            for start, share in bumps:
                if start <= t < start + 0.4e-6:
                    return share * supply(t)
            return 0.0 if asserted else supply(t)

        data = table(0.2e-6, 5e-3, vdd=supply, bod_n=bod, por_n=por)
        data["v(level)"] = [low] * len(data["time"])
        return data

    def test_full_restart(self):
        # supply below 0.78 V from 3.00084 ms, por_n steps low between the
        # samples at 3.0018 and 3.0020 ms
        figures = measure.dip(self.case(second_release=4.2058e-3))
        self.assertAlmostEqual(figures["assert_us"], 1.1, delta=0.1)
        self.assertAlmostEqual(figures["width_ms"], 1.2, delta=0.002)
        self.assertAlmostEqual(figures["restart_pct"], 100.0, delta=0.3)
        self.assertEqual(figures["runt_free"], 1)

    def test_glitch_before_restart(self):
        # a 0.4 us release inside the dip is a runt, and the restarted
        # width is still taken up to the last release
        figures = measure.dip(self.case(second_release=4.2058e-3, glitch=True))
        self.assertEqual(figures["runt_free"], 0)
        self.assertAlmostEqual(figures["assert_us"], 1.1, delta=0.1)
        self.assertAlmostEqual(figures["width_ms"], 1.2, delta=0.002)

    def test_recovery_level(self):
        # supply back above 0.78 V at 3.00516 ms; por_n at 40 % of it later
        figures = measure.dip(self.case(second_release=4.2058e-3, bumps=[(3.0054e-3, 0.4)]))
        self.assertAlmostEqual(figures["recovery_assert_pct"], 40.0, delta=0.5)
        self.assertEqual(figures["runt_free"], 1)

    def test_recovery_level_worst_in_both_orders(self):
        early = measure.dip(self.case(4.2058e-3, bumps=[(3.0054e-3, 0.4), (3.2e-3, 0.2)]))
        late = measure.dip(self.case(4.2058e-3, bumps=[(3.0054e-3, 0.2), (3.2e-3, 0.4)]))
        self.assertAlmostEqual(early["recovery_assert_pct"], 40.0, delta=0.5)
        self.assertAlmostEqual(late["recovery_assert_pct"], 40.0, delta=0.5)

    def test_recovery_level_clean(self):
        figures = measure.dip(self.case(second_release=4.2058e-3))
        self.assertLess(figures["recovery_assert_pct"], 0.1)

    def test_deep_dip_counts_from_078(self):
        # 1.2 V to 0.3 V in 1 us from 3 ms: below 0.78 V at 3.000467 ms,
        # below the floor of 0.38 V only at 3.000911 ms; por_n steps low
        # between the samples at 3.0010 and 3.0012 ms
        figures = measure.dip(self.case(second_release=4.2058e-3, low=0.3, fall=3.0012e-3))
        self.assertAlmostEqual(figures["assert_us"], 0.633, delta=0.1)

    def test_width_from_supply_when_detector_stays_low(self):
        # bod_n never rises in the dip; the supply is back above 0.78 V at
        # 3.00516 ms and por_n releases 1.2 ms later
        data = self.case(second_release=4.20516e-3)
        data["v(bod_n)"] = [v if t < 8e-6 else 0.0 for t, v in zip(data["time"], data["v(vdd)"])]
        figures = measure.dip(data)
        self.assertAlmostEqual(figures["width_ms"], 1.2, delta=0.002)

    def test_asserted_before_078_counts_zero(self):
        # por_n low from 3.0002 ms, before the supply crosses 0.78 V at
        # 3.00084 ms: asserted at the crossing, not before it
        def por_early(t):
            return 0.0 if t < 1.208e-3 or 3.0002e-3 <= t < 4.2058e-3 else 1.2
        data = self.case(second_release=4.2058e-3)
        data["v(por_n)"] = [por_early(t) for t in data["time"]]
        figures = measure.dip(data)
        self.assertEqual(figures["assert_us"], 0.0)

    def test_runt_pulse(self):
        figures = measure.dip(self.case(second_release=3.0068e-3))
        self.assertEqual(figures["runt_free"], 0)
        self.assertLess(figures["restart_pct"], 1.0)


class Dips(unittest.TestCase):
    """Two dips, 3 ms apart, in windows that open 0.5 ms before each."""

    def case(self, asserts=(1.0e-6, 2.0e-6), bumps=(0.0, 0.0), judged=(1, 1), runt=False, released=True):
        lows = (0.3, 0.7)
        dips = (3e-3, 6e-3)

        def supply(t):
            points = [(0, 0), (10e-6, 1.2)]
            for at, low in zip(dips, lows):
                points += [(at, 1.2), (at + 1e-6, low), (at + 5e-6, low), (at + 6e-6, 1.2)]
            return piecewise(points + [(1, 1.2)], t)

        def crossing(at, low):
            # 1.2 V to low in 1 us: below 0.78 V after this long
            return at + 1e-6 * 0.42 / (1.2 - low)

        def bod(t):
            if t < 8e-6:
                return supply(t)
            return supply(t) if any(at + 1.2e-6 <= t < at + 5.8e-6 for at in dips) else 0.0

        def por(t):
            if t < 1.208e-3:
                return 0.0
            for index, (at, low) in enumerate(zip(dips, lows)):
                fall = crossing(at, low) + asserts[index]
                rise = at + 5.8e-6 + 1.2e-3
                if index == 0 and not released:
                    rise = at + 3.2e-3
                if runt and index == 1 and fall + 1e-6 <= t < fall + 1.4e-6:
                    return supply(t)
                if fall <= t < rise:
                    # part-way level once the supply is back
                    if at + 6.2e-6 <= t < at + 6.6e-6:
                        return bumps[index] * supply(t)
                    return 0.0
            return supply(t)

        data = table(0.1e-6, 8e-3, vdd=supply, bod_n=bod, por_n=por)
        time = data["time"]
        data["v(window)"] = [0 if t < 2.5e-3 else 1 if t < 5.5e-3 else 2 for t in time]
        data["v(level)"] = [lows[0] if t < 5.5e-3 else lows[1] for t in time]
        data["v(judged)"] = [judged[0] if t < 5.5e-3 else judged[1] for t in time]
        data["v(events)"] = [2] * len(time)
        return data

    def test_worst_assertion_in_both_orders(self):
        early = measure.dips(self.case(asserts=(1.0e-6, 2.0e-6)))
        late = measure.dips(self.case(asserts=(2.0e-6, 1.0e-6)))
        self.assertAlmostEqual(early["assert_us"], 2.0, delta=0.1)
        self.assertAlmostEqual(late["assert_us"], 2.0, delta=0.1)
        self.assertEqual(early["events"], 2)
        self.assertEqual(early["runt_free"], 1)

    def test_width_from_the_detector(self):
        # bod_n falls 5.8 us after each dip begins, por_n releases 1.2 ms later
        figures = measure.dips(self.case())
        self.assertAlmostEqual(figures["width_ms"], 1.2, delta=0.002)

    def test_worst_recovery_in_both_orders(self):
        first = measure.dips(self.case(bumps=(0.4, 0.2)))
        second = measure.dips(self.case(bumps=(0.2, 0.4)))
        self.assertAlmostEqual(first["recovery_assert_pct"], 40.0, delta=0.5)
        self.assertAlmostEqual(second["recovery_assert_pct"], 40.0, delta=0.5)

    def test_assertion_and_recovery_not_judged(self):
        figures = measure.dips(self.case(asserts=(1.0e-6, 2.0e-6), bumps=(0.2, 0.4), judged=(1, 0)))
        self.assertAlmostEqual(figures["recovery_assert_pct"], 20.0, delta=0.5)
        self.assertAlmostEqual(figures["assert_us"], 1.0, delta=0.1)

    def ignored_second_dip(self, judged):
        data = self.case(judged=judged)
        # por_n stays high through the second dip
        data["v(por_n)"] = [v if t < 5.5e-3 else data["v(vdd)"][index]
                            for index, (t, v) in enumerate(zip(data["time"], data["v(por_n)"]))]
        return data

    def test_ignored_dip_not_judged(self):
        figures = measure.dips(self.ignored_second_dip(judged=(1, 0)))
        self.assertEqual(figures["runt_free"], 1)
        self.assertAlmostEqual(figures["assert_us"], 1.0, delta=0.1)

    def test_ignored_dip_judged_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.dips(self.ignored_second_dip(judged=(1, 1)))

    def test_runt_in_the_second_dip(self):
        self.assertEqual(measure.dips(self.case(runt=True))["runt_free"], 0)

    def test_reset_still_held_at_the_next_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.dips(self.case(released=False))

    def test_missing_window_fails(self):
        data = self.case()
        data["v(events)"] = [3] * len(data["time"])
        with self.assertRaises(measure.MeasureError):
            measure.dips(data)


class MidDelayDip(unittest.TestCase):
    def case(self, release, reference=1.208e-3):
        # power-up fall of bod_n at 8 us, dip to 0.7 V from 0.4 to 0.402 ms
        def supply(t):
            return piecewise([(0, 0), (10e-6, 1.2), (0.4e-3, 1.2), (0.401e-3, 0.7),
                              (0.4012e-3, 0.7), (0.4022e-3, 1.2), (1, 1.2)], t)

        def bod(t):
            return supply(t) if t < 8e-6 or 0.4008e-3 <= t < 0.4025e-3 else 0.0

        def por(t):
            return supply(t) if t >= release else 0.0

        def ref(t):
            return ramp_supply(t) if t >= reference else 0.0

        data = table(0.2e-6, 3e-3, vdd=supply, bod_n=bod, por_n=por, ref_n=ref)
        data["v(level)"] = [0.7] * len(data["time"])
        return data

    def test_full_restart(self):
        # supply back above 0.78 V at 0.40206 ms; 1.1 ms after it of 1.2 ms
        figures = measure.middip(self.case(release=1.50206e-3))
        self.assertAlmostEqual(figures["width_ms"], 1.1, delta=0.002)
        self.assertAlmostEqual(figures["restart_pct"], 100 * 1.1 / 1.2, delta=0.2)

    def test_timer_from_the_capacitor(self):
        # release at the undipped time, as if the timer had counted from
        # the empty capacitor: about half the width follows the dip
        figures = measure.middip(self.case(release=0.81e-3, reference=0.81e-3))
        self.assertAlmostEqual(figures["restart_pct"], 100 * 0.408 / 0.802, delta=0.5)

    def test_release_before_dip_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.middip(self.case(release=0.3e-3))


class Ripple(unittest.TestCase):
    def case(self, first_low, second_low):
        def por(t):
            if 6.005e-3 <= t < 6.006e-3:
                return first_low
            if 6.012e-3 <= t < 6.013e-3:
                return second_low
            return 1.08

        return table(0.1e-6, 6.021e-3, vdd=lambda t: 1.08, por_n=por,
                     ripple=lambda t: 1.0 if t >= 6e-3 else 0.0)

    def test_lowest_in_both_orders(self):
        for first_low, second_low in ((0.54, 0.864), (0.864, 0.54)):
            figures = measure.ripple(self.case(first_low, second_low))
            self.assertAlmostEqual(figures["por_n_min_pct"], 50.0, delta=0.1)

    def test_short_window_fails(self):
        data = self.case(1.08, 1.08)
        cut = data["time"].index(next(t for t in data["time"] if t > 6.010e-3))
        short = {name: values[:cut] for name, values in data.items()}
        with self.assertRaises(measure.MeasureError):
            measure.ripple(short)


def iq_case(current, release=1.2e-3, opened=20e-6):
    """Supply ramp, switch released at opened, por_n released at release."""
    def dis(t):
        return ramp_supply(t) if t < opened else 0.0

    def por(t):
        return ramp_supply(t) if t >= release else 0.0

    data = table(1e-6, 1.8e-3, vdd=ramp_supply, dis=dis, por_n=por)
    data["i(vmeter)"] = [current(t) for t in data["time"]]
    return data


def pulses(base, *extra):
    """base plus (start, length, height) pulses, in A and s."""
    def current(t):
        return base + sum(height for start, length, height in extra if start <= t < start + length)
    return current


class SupplyCurrent(unittest.TestCase):
    def test_average_after_release(self):
        # 1 uA, with 3 uA over a fifth of the window: 1.4 uA
        figures = measure.iq(iq_case(pulses(1e-6, (1.4005e-3, 80e-6, 2e-6))))
        self.assertAlmostEqual(figures["supply_ua"], 1.4, delta=0.01)

    def test_rise_below_half_a_volt_is_no_release(self):
        # por_n follows the supply up to 0.3 V on the ramp; the window must
        # still start 100 us after the release at 1.2 ms
        data = iq_case(pulses(1e-6, (1.4005e-3, 80e-6, 2e-6)))
        data["v(por_n)"] = [supply if 0.15 < supply < 0.3 and t < 10e-6 else por
                            for t, supply, por in zip(data["time"], data["v(vdd)"], data["v(por_n)"])]
        self.assertAlmostEqual(measure.iq(data)["supply_ua"], 1.4, delta=0.01)


class DelayCurrent(unittest.TestCase):
    # 2 uA, with 50 uA before the switch opens at 20 us and just after the
    # release at 1.2 ms, both outside the delay
    OUTSIDE = ((12.5e-6, 6e-6, 48e-6), (1.2035e-3, 10e-6, 48e-6))

    def peak(self, *extra, **case):
        return measure.iq(iq_case(pulses(2e-6, *self.OUTSIDE, *extra), **case))["delay_peak_ua"]

    def test_known_pulse(self):
        # 10 uA more for 5 us: 7 uA over the worst 10 us
        self.assertAlmostEqual(self.peak((0.6005e-3, 5e-6, 10e-6)), 7.0, delta=0.02)

    def test_long_pulse_is_its_height(self):
        # 3 uA more for 40 us: 5 uA
        self.assertAlmostEqual(self.peak((0.6005e-3, 40e-6, 3e-6)), 5.0, delta=0.02)

    def test_flat(self):
        self.assertAlmostEqual(self.peak(), 2.0, delta=0.01)

    def test_worst_in_both_orders(self):
        # 7 uA from the short pulse against 6 uA from the long one
        short, long = (5e-6, 10e-6), (10e-6, 4e-6)
        early = self.peak((0.4005e-3, *short), (0.9005e-3, *long))
        late = self.peak((0.4005e-3, *long), (0.9005e-3, *short))
        self.assertAlmostEqual(early, 7.0, delta=0.02)
        self.assertAlmostEqual(late, 7.0, delta=0.02)

    def test_pulse_at_the_ends(self):
        # inside the delay just after the switch opens and just before release
        self.assertAlmostEqual(self.peak((23.5e-6, 5e-6, 10e-6)), 7.0, delta=0.02)
        self.assertAlmostEqual(self.peak((1.1925e-3, 5e-6, 10e-6)), 7.0, delta=0.02)

    def test_switch_never_opens_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.peak(opened=2e-3)

    def test_delay_shorter_than_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.peak(opened=1.195e-3)


class StartUp(unittest.TestCase):
    def test_share_of_settled(self):
        # current reaches 80 % at 20 us after the ramp
        def current(t):
            return -6e-7 * min(1.0, max(0.0, (t - 10e-6) / 25e-6))

        data = table(0.1e-6, 300e-6, ramp=lambda t: 10e-6)
        data["i(vmeter)"] = [current(t) for t in data["time"]]
        self.assertAlmostEqual(measure.startup(data)["settled_pct"], 80.0, delta=0.5)


def out_case(release=0.20055e-3, bumps=(), sch_fall=0.20005e-3, bod_release=0.10005e-3):
    """por_n low until release, with part-way levels (start, share) 1 us long."""
    def bod(t):
        return ramp_supply(t) if t < bod_release else 0.0

    def sch(t):
        return ramp_supply(t) if t < sch_fall else 0.0

    def por(t):
        for start, share in bumps:
            if start <= t < start + 1e-6:
                return share * ramp_supply(t)
        return ramp_supply(t) if t >= release else 0.0

    return table(0.1e-6, 0.25e-3, vdd=ramp_supply, bod_n=bod, sch_n=sch, por_n=por)


class OutputLogic(unittest.TestCase):
    def test_held_then_released(self):
        # sch_n falls at 200.05 us, por_n rises 500 ns later, both between samples
        figures = measure.out(out_case())
        self.assertLess(figures["assert_pct"], 0.1)
        self.assertEqual(figures["release_ok"], 1)
        self.assertAlmostEqual(figures["release_ns"], 500.0, delta=10.0)

    def test_assert_share(self):
        # supply passes 0.5 V at 4.17 us; a 20 % level at 30 us
        figures = measure.out(out_case(bumps=[(30e-6, 0.2)]))
        self.assertAlmostEqual(figures["assert_pct"], 20.0, delta=0.1)

    def test_assert_share_worst_in_both_orders(self):
        for bumps in ([(30e-6, 0.1), (60e-6, 0.25)], [(30e-6, 0.25), (60e-6, 0.1)]):
            self.assertAlmostEqual(measure.out(out_case(bumps=bumps))["assert_pct"], 25.0, delta=0.1)

    def test_level_after_bod_n_is_not_assertion(self):
        # por_n part-way up after bod_n falls and before sch_n falls
        figures = measure.out(out_case(bumps=[(150e-6, 0.4)]))
        self.assertLess(figures["assert_pct"], 0.1)
        self.assertEqual(figures["release_ok"], 1)

    def test_below_half_a_volt_is_not_judged(self):
        figures = measure.out(out_case(bumps=[(1e-6, 0.9)]))
        self.assertLess(figures["assert_pct"], 0.1)

    def test_release_before_sch_n_fails(self):
        figures = measure.out(out_case(release=0.15e-3))
        self.assertEqual(figures["release_ok"], 0)
        self.assertAlmostEqual(figures["assert_pct"], 0.0, delta=0.1)

    def test_release_with_bod_n_fails(self):
        figures = measure.out(out_case(release=0.1e-3))
        self.assertEqual(figures["release_ok"], 0)

    def test_no_release(self):
        figures = measure.out(out_case(release=1.0))
        self.assertEqual(figures["release_ok"], 0)
        self.assertNotIn("release_ns", figures)

    def test_runt_after_release_fails(self):
        figures = measure.out(out_case(bumps=[(0.22e-3, 0.0)]))
        self.assertEqual(figures["release_ok"], 0)

    def test_bod_n_never_released_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.out(out_case(bod_release=1.0))

    def test_sch_n_before_bod_n_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.out(out_case(sch_fall=0.05e-3))


def window_case(levels=(0.921, 0.906, 0.891), bumps=(), trip=0.887, release=0.925, hold=4e-3,
                ramps=3, ramp=10e-6):
    """Ramps to levels, the second after 10 us and the third after 1 ms at
    0 V, each held for hold; por_n at share * supply over (start, length)."""
    points, t = [(0.0, 0.0)], 0.0
    for number, level in enumerate(levels[:ramps]):
        if number:
            t += 100e-9
            points.append((t, 0.0))
            t += 10e-6 if number == 1 else 1e-3
            points.append((t, 0.0))
        t += ramp
        points.append((t, level))
        t += hold
        points.append((t, level))

    def supply(moment):
        return piecewise(points, moment)

    def por(moment):
        for start, share, length in bumps:
            if start <= moment < start + length:
                return share * supply(moment)
        return 0.0

    return table(1e-6, t, vdd=supply, por_n=por, trip=lambda moment: trip,
                 release=lambda moment: release)


class Window(unittest.TestCase):
    def test_held_low(self):
        self.assertLess(measure.hysteresis_window(window_case())["assert_pct"], 0.01)

    def test_known_share(self):
        # a 20 % level 1 ms into the second hold
        figures = measure.hysteresis_window(window_case(bumps=[(5.0e-3, 0.2, 50e-6)]))
        self.assertAlmostEqual(figures["assert_pct"], 20.0, delta=0.1)

    def test_release_reads_full(self):
        figures = measure.hysteresis_window(window_case(bumps=[(1.5e-3, 1.0, 2.5e-3)]))
        self.assertAlmostEqual(figures["assert_pct"], 100.0, delta=0.1)

    def test_worst_in_both_orders(self):
        for bumps in ([(2e-3, 0.1, 10e-6), (11e-3, 0.25, 10e-6)],
                      [(2e-3, 0.25, 10e-6), (11e-3, 0.1, 10e-6)]):
            figures = measure.hysteresis_window(window_case(bumps=bumps))
            self.assertAlmostEqual(figures["assert_pct"], 25.0, delta=0.1)

    def test_below_half_a_volt_is_not_judged(self):
        # por_n at the supply during the 10 us at 0 V and early on the first ramp
        figures = measure.hysteresis_window(window_case(bumps=[(1e-6, 1.0, 3e-6), (4.011e-3, 1.0, 8e-6)]))
        self.assertLess(figures["assert_pct"], 0.01)

    def test_level_above_the_release_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hysteresis_window(window_case(levels=(0.921, 0.93, 0.891)))

    def test_level_below_the_trip_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hysteresis_window(window_case(levels=(0.921, 0.906, 0.88)))

    def test_short_hold_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hysteresis_window(window_case(hold=3e-3))

    def test_missing_ramp_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hysteresis_window(window_case(ramps=2))

    def test_no_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.hysteresis_window(window_case(trip=0.0, release=0.0))


class Inputs(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "powerup.txt")
            data = powerup_case()
            data = {"time": data["time"], "v(vdd)": data["v(vdd)"],
                    "v(xdut.bod_n)": data["v(bod_n)"], "v(por_n)": data["v(por_n)"]}
            write(data, path)
            result = self.run_script("powerup", path)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("sequence_ok = 1", result.stdout)

    def test_missing_file(self):
        self.assertEqual(self.run_script("powerup", os.path.join(CASES, "absent.txt")).returncode, 1)

    def test_garbled_number(self):
        self.assertEqual(self.run_script("trip", os.path.join(CASES, "garbled_number.txt")).returncode, 1)

    def test_missing_column(self):
        result = self.run_script("powerup", os.path.join(CASES, "missing_column.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("lacks v(por_n)", result.stderr)

    def test_short_row(self):
        self.assertEqual(self.run_script("trip", os.path.join(CASES, "short_row.txt")).returncode, 1)

    def iq_file(self, folder, drop=None, garble=False):
        data = iq_case(pulses(2e-6))
        data = {"time": data["time"], "v(vdd)": data["v(vdd)"], "v(por_n)": data["v(por_n)"],
                "v(xdut.dis)": data["v(dis)"], "i(vmeter)": data["i(vmeter)"]}
        if drop:
            del data[drop]
        path = os.path.join(folder, "iq.txt")
        write(data, path)
        if garble:
            with open(path) as handle:
                lines = handle.readlines()
            lines[500] = lines[500].replace("e-06", "e-0x", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
        return path

    def test_iq_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("iq", self.iq_file(folder))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("delay_peak_ua = 2", result.stdout)

    def test_iq_missing_switch(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("iq", self.iq_file(folder, drop="v(xdut.dis)"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("lacks v(dis)", result.stderr)

    def test_iq_garbled_current(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("iq", self.iq_file(folder, garble=True))
            self.assertEqual(result.returncode, 1)
            self.assertIn("not a number", result.stderr)

    def round_trip_and_missing(self, bench, data, expected, column):
        """The bench's table read back with its figure, then without column."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, f"{bench}.txt")
            write(data, path)
            result = self.run_script(bench, path)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn(expected, result.stdout)
            del data[column]
            write(data, path)
            result = self.run_script(bench, path)
            self.assertEqual(result.returncode, 1)
            self.assertIn(f"lacks {column}", result.stderr)

    def test_dips_round_trip_and_missing_window(self):
        self.round_trip_and_missing("dips", Dips().case(), "events = 2", "v(window)")

    def test_window_round_trip_and_missing_release(self):
        data = window_case(bumps=[(5.0e-3, 0.2, 50e-6)])
        self.round_trip_and_missing("window", data, "assert_pct = 20", "v(release)")

    def out_file(self, folder, drop=None, garble=False):
        data = out_case()
        data = {"time": data["time"], "v(vdd)": data["v(vdd)"], "v(bod_n)": data["v(bod_n)"],
                "v(sch_n)": data["v(sch_n)"], "v(por_n)": data["v(por_n)"]}
        if drop:
            del data[drop]
        path = os.path.join(folder, "out.txt")
        write(data, path)
        if garble:
            with open(path) as handle:
                lines = handle.readlines()
            lines[300] = lines[300].replace("e-0", "e-o", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
        return path

    def test_out_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("out", self.out_file(folder))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("release_ok = 1", result.stdout)
            self.assertIn("release_ns = 5", result.stdout)

    def test_out_missing_trigger(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("out", self.out_file(folder, drop="v(sch_n)"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("lacks v(sch_n)", result.stderr)

    def test_out_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script("out", self.out_file(folder, garble=True))
            self.assertEqual(result.returncode, 1)
            self.assertIn("not a number", result.stderr)

    def test_unknown_bench(self):
        self.assertEqual(self.run_script("nobench", os.path.join(CASES, "short_row.txt")).returncode, 2)


if __name__ == "__main__":
    unittest.main()
