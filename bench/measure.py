#!/usr/bin/env python3
# ==============================================================================
# measure.py  Figures of the reset benches from their waveforms
# ==============================================================================
"""Reads the table that a bench deck writes with wrdata and prints figures.

Usage: measure.py BENCH FILE, where BENCH is powerup, trip, dip, dips, middip,
ripple, iq, startup, out or window.  A relative FILE is taken in $SIGNOFF_DIR when that is set.
Exits non-zero on a missing, garbled or incomplete waveform.
"""

import os
import re
import sys

# reset release threshold on por_n, as a share of the supply
HALF = 0.5

# supply below which a dip must assert the reset within 5 us, in volts
DIP_FROM = 0.78

# the specification's window for a full reset, in seconds
WIDTH_MIN = 0.3e-3
WIDTH_MAX = 5e-3

# averaging window of the supply current during the delay, in seconds
DELAY_WINDOW = 10e-6

# ramps and shortest hold of the window bench
WINDOW_HOLDS = 3
WINDOW_HOLD = 4e-3


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def load(path, needed):
    """Columns of a wrdata table with a header line (wr_vecnames, wr_singlescale)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    # v(xdut.bod_n) is read as v(bod_n)
    names = [re.sub(r"\((?:\w+\.)+", "(", name.lower()) for name in lines[0]]
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


# ------------------------------------------------------------------------------
# Crossings and windows
# ------------------------------------------------------------------------------

def crossings(time, signal, level, edge, start=0.0):
    """Times where signal - level changes sign, rising or falling, after start."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before = signal[index - 1] - level[index - 1]
        after = signal[index] - level[index]
        if edge == "rise" and before < 0 <= after or edge == "fall" and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first(times, what):
    if not times:
        raise MeasureError(f"no {what}")
    return times[0]


def value_at(time, signal, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (when - time[index - 1]) / span
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    raise MeasureError(f"waveform ends before {when:g} s")


def window(time, signal, start, stop):
    picked = [value for moment, value in zip(time, signal) if start <= moment <= stop]
    if not picked:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return picked


def average(time, signal, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"average window {start:g} to {stop:g} s outside the waveform")

    def at(index, moment):
        span = time[index] - time[index - 1]
        share = 0.0 if span == 0 else (moment - time[index - 1]) / span
        return signal[index - 1] + share * (signal[index] - signal[index - 1])

    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            area += 0.5 * (at(index, left) + at(index, right)) * (right - left)
    return area / (stop - start)


def halves(data, name):
    return [HALF * supply for supply in data["v(vdd)"]], data[name]


def supply_up(data):
    """First time the supply passes 0.5 V, below which nothing is judged."""
    time = data["time"]
    return first(crossings(time, data["v(vdd)"], [0.5] * len(time), "rise"), "supply crossing 0.5 V")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def powerup(data):
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, bod = halves(data, "v(bod_n)")

    start = supply_up(data)
    crossing = first(crossings(time, bod, level, "fall", start), "fall of bod_n")
    rises = crossings(time, por, level, "rise", start)
    falls = crossings(time, por, level, "fall", start)
    release = first(rises, "release of por_n")
    width = release - crossing

    # assertion from 0.5 V up to 1 us before the release edge
    shares = [p / v for p, v in zip(window(time, por, start, release - 1e-6),
                                    window(time, data["v(vdd)"], start, release - 1e-6))]
    assert_pct = 100.0 * max(shares)

    asserted_at_start = value_at(time, por, start) < HALF * 0.5
    held = not falls and por[-1] > HALF * data["v(vdd)"][-1]
    sequence_ok = int(asserted_at_start and len(rises) == 1 and held
                      and WIDTH_MIN <= width <= WIDTH_MAX)
    return {"width_ms": width * 1e3, "assert_pct": assert_pct, "sequence_ok": sequence_ok}


def trip(data):
    time = data["time"]
    level, bod = halves(data, "v(bod_n)")
    release_time = first(crossings(time, bod, level, "fall", supply_up(data)), "fall of bod_n on the rising supply")
    falling_time = first(crossings(time, bod, level, "rise", release_time), "rise of bod_n on the falling supply")
    release = value_at(time, data["v(vdd)"], release_time)
    falling = value_at(time, data["v(vdd)"], falling_time)
    return {"falling_v": falling, "release_v": release, "hysteresis_mv": 1e3 * (release - falling)}


def judge_dip(data, released, floor, end=None):
    """Figures of one dip that begins after released, with the reset high.

    Pulses of por_n that fall at end or later belong to the next dip."""
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, bod = halves(data, "v(bod_n)")
    supply = data["v(vdd)"]
    stop = time[-1] if end is None else end

    below = first([t for t in crossings(time, supply, [floor] * len(time), "fall", released) if t < stop],
                  "supply dip")
    dip_from = first(crossings(time, supply, [DIP_FROM] * len(time), "fall", released), "supply below 0.78 V")
    pulses = []
    for fall in crossings(time, por, level, "fall", released):
        if fall >= stop:
            break
        rise = crossings(time, por, level, "rise", fall)
        pulses.append((fall, rise[0] if rise else None))
    runt_free = int(all(rise is not None and rise - fall >= WIDTH_MIN for fall, rise in pulses))

    figures = {"runt_free": runt_free}
    if pulses:
        # width up to the last release, from the last recovery of bod_n
        # before it, so that a runt before the detector asserts still leaves
        # the restarted width measurable. A dip too fast for the detector
        # leaves bod_n low, and the width then runs from the supply's return.
        rise = pulses[-1][1]
        if rise is None or rise >= stop:
            raise MeasureError("no release after the dip")
        level_back = max(0.5, floor)
        back = first(crossings(time, supply, [level_back] * len(time), "rise", below), "end of the supply dip")
        recovery = [t for t in crossings(time, bod, level, "fall", below) if t < rise]
        width = rise - max(recovery + [back])

        # highest por_n once the supply is back above 0.5 V and the dip's
        # floor, up to 1 us before the release
        shares = [p / v for p, v in zip(window(time, por, back, rise - 1e-6),
                                        window(time, supply, back, rise - 1e-6))]
        # a reset already asserted when the supply crosses 0.78 V counts as 0
        asserted = [max(down, dip_from) for down, up in pulses if up is None or up > dip_from]
        if not asserted:
            raise MeasureError("no reset asserted after the supply fell below 0.78 V")
        figures.update({"assert_us": 1e6 * (asserted[0] - dip_from), "width_s": width,
                        "recovery_assert_pct": 100.0 * max(shares)})
    return figures


def dip(data):
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, bod = halves(data, "v(bod_n)")

    first_fall = first(crossings(time, bod, level, "fall", supply_up(data)), "power-up fall of bod_n")
    first_release = first(crossings(time, por, level, "rise", first_fall), "power-up release")
    first_width = first_release - first_fall

    judged = judge_dip(data, first_release, data["v(level)"][0] + 0.08)
    figures = {"runt_free": judged["runt_free"]}
    if "width_s" in judged:
        figures.update({"assert_us": judged["assert_us"], "width_ms": 1e3 * judged["width_s"],
                        "restart_pct": 100.0 * judged["width_s"] / first_width,
                        "recovery_assert_pct": judged["recovery_assert_pct"]})
    return figures


def dips(data):
    """Worst figures over a run of dips, each in its own window.

    A window begins where v(window) steps to the dip's number, 0.5 ms before
    the dip, and holds the dip's floor in v(level) and in v(judged) whether
    its assertion and recovery count. Every dip counts for runts."""
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    count = int(round(data["v(events)"][0]))
    starts = []
    for number in range(1, count + 1):
        starts.append(first(crossings(time, data["v(window)"], [number - 0.5] * len(time), "rise"),
                            f"window of dip {number}"))
    if count < 1 or time[-1] <= starts[-1]:
        raise MeasureError("no dip window")

    runt_free, asserts, recoveries, widths = 1, [], [], []
    for number, start in enumerate(starts, start=1):
        end = starts[number] if number < count else None
        if value_at(time, por, start) < value_at(time, level, start):
            raise MeasureError(f"reset not released before dip {number}")
        # the floor and flag settle 1 ns after the window's edge
        floor = value_at(time, data["v(level)"], start + 1e-6) + 0.08
        figures = judge_dip(data, start, floor, end)
        runt_free = min(runt_free, figures["runt_free"])
        if "width_s" in figures:
            widths.append(figures["width_s"])

        # a dip that is not judged may pass without a reset, never with a runt
        if value_at(time, data["v(judged)"], start + 1e-6) > 0.5:
            if "assert_us" not in figures:
                raise MeasureError(f"no reset after dip {number}")
            asserts.append(figures["assert_us"])
            recoveries.append(figures["recovery_assert_pct"])
    if not asserts:
        raise MeasureError("no judged dip")
    figures = {"events": count, "runt_free": runt_free, "assert_us": max(asserts),
               "recovery_assert_pct": max(recoveries)}
    if widths:
        figures["width_ms"] = 1e3 * min(widths)
    return figures


def middip(data):
    """Width after a dip in the delay, against an undipped copy of the reset.

    Both copies see the same ramp and are identical up to the dip, so the
    power-up width of the copy starts at the fall of the dipped one's bod_n.
    """
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, bod = halves(data, "v(bod_n)")
    _, ref = halves(data, "v(ref_n)")
    supply = data["v(vdd)"]
    floor = [data["v(level)"][0] + 0.08] * len(time)

    start = supply_up(data)
    crossing = first(crossings(time, bod, level, "fall", start), "power-up fall of bod_n")
    full = first(crossings(time, ref, level, "rise", crossing), "release of the undipped reset") - crossing

    below = first(crossings(time, supply, floor, "fall", crossing), "supply dip")
    end = first(crossings(time, supply, floor, "rise", below), "end of the supply dip")
    rises = crossings(time, por, level, "rise", start)
    if rises and rises[0] < end:
        raise MeasureError("por_n released before the end of the dip")
    release = first(rises, "release after the dip")
    return {"width_ms": 1e3 * (release - end), "restart_pct": 100.0 * (release - end) / full}


def ripple(data):
    time = data["time"]
    start = first(crossings(time, data["v(ripple)"], [0.5] * len(time), "rise"), "start of ripple")
    por = window(time, data["v(por_n)"], start, time[-1])
    supply = window(time, data["v(vdd)"], start, time[-1])
    if time[-1] - start < 20e-6 * 0.99:
        raise MeasureError("ripple window shorter than 20 us")
    return {"por_n_min_pct": 100.0 * min(p / v for p, v in zip(por, supply))}


def peak_average(time, signal, start, stop, span):
    """Highest average over any span-long window inside [start, stop].

    Every window that starts or ends at a sample is tried. Between two of
    them the average is quadratic in the start, so a peak there can read a
    little low."""
    if stop - start < span or time[0] > start or time[-1] < stop:
        raise MeasureError(f"no {span:g} s window between {start:g} and {stop:g} s in the waveform")
    lefts = [start, stop - span] + [moment - shift for moment in time for shift in (0.0, span)
                                    if start <= moment - shift <= stop - span]
    return max(average(time, signal, left, left + span) for left in lefts)


def iq(data):
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, dis = halves(data, "v(dis)")
    current = data["i(vmeter)"]

    # por_n can follow the supply up below 0.5 V, which is no release
    release = first(crossings(time, por, level, "rise", supply_up(data)), "release of por_n")
    start, stop = release + 100e-6, release + 500e-6

    # the delay, from the last opening of the switch before the release
    opened = [moment for moment in crossings(time, dis, level, "fall", supply_up(data)) if moment < release]
    if not opened:
        raise MeasureError("no fall of dis before the release of por_n")
    delay_peak = peak_average(time, current, opened[-1], release, DELAY_WINDOW)
    return {"supply_ua": 1e6 * average(time, current, start, stop), "delay_peak_ua": 1e6 * delay_peak}


def startup(data):
    time = data["time"]
    ramp = data["v(ramp)"][0]
    current = [abs(value) for value in data["i(vmeter)"]]
    early = value_at(time, current, ramp + 20e-6)
    settled = value_at(time, current, time[-1])
    if settled <= 0:
        raise MeasureError("generator current is zero at the end")
    return {"settled_pct": 100.0 * early / settled}


def out(data):
    """Output logic alone: por_n held while bod_n is asserted, then released
    only once sch_n falls."""
    time = data["time"]
    level, por = halves(data, "v(por_n)")
    _, bod = halves(data, "v(bod_n)")
    _, sch = halves(data, "v(sch_n)")

    start = supply_up(data)
    released = first(crossings(time, bod, level, "fall", start), "release of bod_n")
    shares = [p / v for p, v in zip(window(time, por, start, released),
                                    window(time, data["v(vdd)"], start, released))]
    figures = {"assert_pct": 100.0 * max(shares)}

    # por_n low from 0.5 V until sch_n falls, then one rise that holds
    sch_fall = first(crossings(time, sch, level, "fall", released), "fall of sch_n after bod_n")
    rises = crossings(time, por, level, "rise", start)
    falls = crossings(time, por, level, "fall", sch_fall)
    low_at_start = value_at(time, por, start) < HALF * 0.5
    early = [moment for moment in rises if moment < sch_fall]
    late = [moment for moment in rises if moment >= sch_fall]
    held = not falls and por[-1] > level[-1]
    figures["release_ok"] = int(low_at_start and not early and len(late) == 1 and held)
    if late:
        figures["release_ns"] = 1e9 * (late[0] - sch_fall)
    return figures


def hysteresis_window(data):
    """Highest por_n on ramps that stop between the falling trip and the
    release, which v(trip) and v(release) hold.

    Each hold runs from the supply's rise through 0.5 V to its next fall
    through 0.5 V, or to the end, and must sit inside the window."""
    time = data["time"]
    supply = data["v(vdd)"]
    por = data["v(por_n)"]
    trip, release = data["v(trip)"][-1], data["v(release)"][-1]
    if not 0.5 < trip < release:
        raise MeasureError(f"no window between a trip of {trip:g} V and a release of {release:g} V")

    half = [0.5] * len(time)
    ups = crossings(time, supply, half, "rise")
    downs = crossings(time, supply, half, "fall")
    if len(ups) != WINDOW_HOLDS:
        raise MeasureError(f"{len(ups)} ramps through 0.5 V, {WINDOW_HOLDS} expected")
    for up in ups:
        ends = [moment for moment in downs if moment > up]
        end = ends[0] if ends else time[-1]
        if end - up < WINDOW_HOLD * 0.99:
            raise MeasureError(f"supply held {1e3 * (end - up):.3f} ms from {1e3 * up:.3f} ms, "
                               f"{1e3 * WINDOW_HOLD:g} ms expected")
        level = value_at(time, supply, end - 1e-6)
        if not trip < level < release:
            raise MeasureError(f"supply at {level:g} V before {1e3 * end:.3f} ms, "
                               f"outside the window of {trip:g} to {release:g} V")

    # every sample with the supply at 0.5 V or above
    shares = [p / v for p, v in zip(por, supply) if v >= 0.5]
    return {"assert_pct": 100.0 * max(shares)}


BENCHES = {
    "powerup": (powerup, ["v(vdd)", "v(bod_n)", "v(por_n)"]),
    "trip": (trip, ["v(vdd)", "v(bod_n)"]),
    "dip": (dip, ["v(vdd)", "v(bod_n)", "v(por_n)", "v(level)"]),
    "dips": (dips, ["v(vdd)", "v(bod_n)", "v(por_n)", "v(window)", "v(level)", "v(judged)", "v(events)"]),
    "middip": (middip, ["v(vdd)", "v(bod_n)", "v(por_n)", "v(ref_n)", "v(level)"]),
    "ripple": (ripple, ["v(vdd)", "v(por_n)", "v(ripple)"]),
    "iq": (iq, ["v(vdd)", "v(por_n)", "v(dis)", "i(vmeter)"]),
    "startup": (startup, ["v(ramp)", "i(vmeter)"]),
    "out": (out, ["v(vdd)", "v(bod_n)", "v(sch_n)", "v(por_n)"]),
    "window": (hysteresis_window, ["v(vdd)", "v(por_n)", "v(trip)", "v(release)"]),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} FILE", file=sys.stderr)
        return 2
    bench, path = arguments
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), path)
    function, needed = BENCHES[bench]
    try:
        figures = function(load(path, needed))
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
