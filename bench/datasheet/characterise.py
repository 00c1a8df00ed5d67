#!/usr/bin/env python3
# ==============================================================================
# characterise.py  Datasheet runs of the power-on reset
# ==============================================================================
"""Usage: characterise.py [--jobs N] [--out DIR] TABLE ...

A run that stops or prints an error stops the whole target.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))

from measure import MeasureError, crossings, first, load, powerup, supply_up, trip  # noqa: E402

# a CMOS input reads below 30 % of its supply as low
LOW_SHARE = 0.3

# below this supply the output share is not judged
SUPPLY_FLOOR = 0.05

# the specification's lowest falling trip and lowest judged supply
TRIP_MIN = 0.78
JUDGED = 0.5

# a restarted reset is full at 90 % of the power-up width
FULL_SHARE = 0.9

LOCKED = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
CROSSED = ["ff_wcs_cold", "ff_wcs_hot"]

RAMPS = [1e-5, 1e-2]
OVERDRIVES_MV = [10, 20, 50, 100, 200, 300]
DIP_LEVELS = [0.0, 0.70]
DIP_LONGEST = 5e-6
DIP_SHORTEST = 1e-9
DIP_STEPS = 8
SUPPLIES = [1.08, 1.20, 1.32]
TEMPERATURES = [0, 27, 70]

# worst rows written to summary.txt: figure, whether the highest is worst,
# and the rows that count
WORST = {
    "loop": [("falling_v", False, {}), ("falling_v", True, {}), ("release_v", True, {}),
             ("hysteresis_mv", False, {})],
    "response": [("por_us", True, {})],
    "hold": [("hold_v", True, {})],
    "dips": [("below_us", True, {"low_v": 0.70}), ("glitch_ns", True, {})],
    "widths": [("width_ms", False, {}), ("width_ms", True, {})],
}

# dip timing: power-up has released at every corner by 2.5 ms
EDGE = 100e-9
DIP_EDGES = [100e-9, 1e-6]
START = 2.5e-3
RESTART_WINDOW = 2.8e-3
RESPONSE_HOLD = 100e-6


# ------------------------------------------------------------------------------
# Figures from waveform tables
# ------------------------------------------------------------------------------

def hold_level(data):
    """Lowest supply from which por_n stays below LOW_SHARE of the supply.

    Returns the supply at the last downward crossing of LOW_SHARE, the
    highest share seen below it and the supply there.  With no excursion
    above the share, the supply floor is returned.
    """
    time, supply, por = data["time"], data["v(vdd)"], data["v(por_n)"]
    if max(supply) < 2 * SUPPLY_FLOOR:
        raise MeasureError("supply never rises")
    stop = len(time)
    rises = crossings(time, por, [0.5 * value for value in supply], "rise", supply_up(data))
    if rises:
        stop = next(index for index, moment in enumerate(time) if moment >= rises[0])

    judged = [index for index in range(stop) if supply[index] >= SUPPLY_FLOOR]
    if not judged:
        raise MeasureError("no samples above the supply floor")
    above = [index for index in judged if por[index] > LOW_SHARE * supply[index]]
    if not above:
        return {"hold_v": SUPPLY_FLOOR, "peak_pct": 100.0 * max(por[i] / supply[i] for i in judged),
                "peak_v": SUPPLY_FLOOR}
    last = above[-1]
    if last + 1 >= stop:
        raise MeasureError("por_n is not low at the end of the window")
    before = por[last] - LOW_SHARE * supply[last]
    after = por[last + 1] - LOW_SHARE * supply[last + 1]
    share = before / (before - after)
    hold = supply[last] + share * (supply[last + 1] - supply[last])
    peak = max(above, key=lambda index: por[index] / supply[index])
    return {"hold_v": hold, "peak_pct": 100.0 * por[peak] / supply[peak], "peak_v": supply[peak]}


def power_up_width(data):
    time = data["time"]
    level = [0.5 * value for value in data["v(vdd)"]]
    crossing = first(crossings(time, data["v(bod_n)"], level, "fall", supply_up(data)), "power-up fall of bod_n")
    release = first(crossings(time, data["v(por_n)"], level, "rise", crossing), "power-up release")
    return crossing, release


def restart(data, start):
    """Outcome of a dip that begins at start: none, short, glitch or full.

    Only samples with the supply at 0.5 V or more are judged, and a stretch
    below 0.5 V counts as reset, so an output that falls with a collapsed
    supply and rises with it is a short reset.  A full width with por_n
    high for a while after the first assertion is a glitch.
    """
    time, supply, por = data["time"], data["v(vdd)"], data["v(por_n)"]
    crossing, release = power_up_width(data)
    full = release - crossing
    if release >= start:
        raise MeasureError("power-up release after the dip start")

    ends = crossings(time, supply, [TRIP_MIN] * len(time), "rise", start)
    if not ends:
        raise MeasureError("supply does not recover after the dip")
    end = ends[0]

    states = []
    for index, moment in enumerate(time):
        if moment < start:
            continue
        low = supply[index] < JUDGED or por[index] < 0.5 * supply[index]
        states.append((moment, low))
    if not any(low for _, low in states):
        return {"outcome": "none", "restart_pct": 0.0, "releases": 0, "glitch_ns": 0.0}
    if states[-1][1]:
        raise MeasureError("por_n not released after the dip")

    releases = [later[0] for earlier, later in zip(states, states[1:]) if earlier[1] and not later[1]]
    first_low = next(moment for moment, low in states if low)
    glitch = sum(later[0] - earlier[0] for earlier, later in zip(states, states[1:])
                 if not earlier[1] and first_low <= earlier[0] and later[0] <= releases[-1])
    width = releases[-1] - end
    if width < FULL_SHARE * full:
        outcome = "short"
    else:
        outcome = "full" if len(releases) == 1 else "glitch"
    return {"outcome": outcome, "restart_pct": 100.0 * width / full, "releases": len(releases),
            "glitch_ns": 1e9 * glitch}


def response(data, start, level):
    """Delays of bod_n and por_n after the supply falls through level."""
    time, supply = data["time"], data["v(vdd)"]
    half = [0.5 * value for value in supply]
    power_up_width(data)
    crossing = first(crossings(time, supply, [level] * len(time), "fall", start), "supply falling through the trip")
    detector = crossings(time, data["v(bod_n)"], half, "rise", crossing)
    output = crossings(time, data["v(por_n)"], half, "fall", crossing)
    return {"bod_us": 1e6 * (detector[0] - crossing) if detector else None,
            "por_us": 1e6 * (output[0] - crossing) if output else None}


# ------------------------------------------------------------------------------
# Searches and summaries
# ------------------------------------------------------------------------------

def bisect(probe, low, high, steps):
    """Shortest value in [low, high] for which probe holds, assuming one edge.

    Returns (value, trace), value None when probe fails at high and low when
    it already holds there.  trace lists every probed value and its result.
    """
    trace = [(high, probe(high))]
    if not trace[-1][1]:
        return None, trace
    trace.append((low, probe(low)))
    if trace[-1][1]:
        return low, trace
    for _ in range(steps):
        middle = 0.5 * (low + high)
        holds = probe(middle)
        trace.append((middle, holds))
        if holds:
            high = middle
        else:
            low = middle
    return high, trace


def worst(rows, key, highest=True):
    """Row with the highest (or lowest) value of key, rows without it skipped."""
    known = [row for row in rows if row.get(key) is not None]
    if not known:
        raise MeasureError(f"no row gives {key}")
    return (max if highest else min)(known, key=lambda row: row[key])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, out):
        self.out = out

    def run(self, deck, name, corner, params, temp=None, supply=None):
        folder = os.path.join(self.out, "runs", name)
        source = os.path.join(ROOT, "build", "blocks", corner)
        if not os.path.exists(os.path.join(source, "corner.inc")):
            raise MeasureError(f"{source}/corner.inc is missing (make build/blocks/{corner}/corner.inc)")
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        shutil.copy(os.path.join(source, ".spiceinit"), folder)
        with open(os.path.join(source, "corner.inc")) as handle:
            text = handle.read()
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
        if supply is not None:
            text = re.sub(r"^\.param vdd=.*$", f".param vdd={supply}", text, flags=re.M)
        with open(os.path.join(folder, "corner.inc"), "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, "params.inc"), "w") as handle:
            handle.write(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) + "\n")

        log = os.path.join(folder, "run.log")
        with open(log, "w") as handle:
            code = subprocess.call(["ngspice", "-b", os.path.join(HERE, deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if code != 0 or re.search(r"error|timestep too small", text, re.I):
            raise MeasureError(f"run {name} stopped, see {log}")
        table = os.path.join(folder, os.path.splitext(deck)[0] + ".txt")
        return load(table, ["v(vdd)", "v(bod_n)", "v(por_n)"])


def corner_supply(corner):
    with open(os.path.join(ROOT, "build", "blocks", corner, "corner.inc")) as handle:
        found = re.search(r"^\.param vdd=([0-9.]+)", handle.read(), re.M)
    if not found:
        raise MeasureError(f"no supply in the corner file of {corner}")
    return float(found.group(1))


def hold_rows(runner, pool):
    def one(corner, ramp):
        supply = corner_supply(corner)
        params = {"ramp": ramp, "step": ramp / 2000, "stop": ramp * 0.6 / supply + 20e-6}
        figures = hold_level(runner.run("ramp.sp", f"hold_{corner}_{ramp:g}", corner, params))
        return {"corner": corner, "ramp_s": ramp, **figures}
    return list(pool.map(lambda job: one(*job), [(c, r) for c in LOCKED + CROSSED for r in RAMPS]))


def loop_rows(runner, pool):
    def one(corner):
        figures = trip(runner.run("loop.sp", f"loop_{corner}", corner, {}))
        return {"corner": corner, **figures}
    return list(pool.map(one, LOCKED + CROSSED))


def response_rows(runner, pool, loops):
    trips = {row["corner"]: row["falling_v"] for row in loops}

    def one(corner, overdrive):
        level = trips[corner] - overdrive / 1000
        params = {"ramp": 1e-5, "start": START, "edge": EDGE, "low": level, "hold": RESPONSE_HOLD,
                  "stop": START + RESPONSE_HOLD + 2 * EDGE + 20e-6, "step": 1e-6}
        data = runner.run("dip.sp", f"response_{corner}_{overdrive}mV", corner, params)
        return {"corner": corner, "trip_v": trips[corner], "overdrive_mv": overdrive,
                **response(data, START, trips[corner])}
    jobs = [(c, o) for c in LOCKED + CROSSED for o in OVERDRIVES_MV]
    return list(pool.map(lambda job: one(*job), jobs))


def dip_rows(runner, pool):
    def one(corner, low, edge):
        def probe(hold):
            params = {"ramp": 1e-5, "start": START, "edge": edge, "low": low, "hold": hold,
                      "stop": START + 2 * edge + hold + RESTART_WINDOW, "step": 2e-6}
            name = f"dip_{corner}_{low:.2f}_{edge:g}_{hold:.4g}"
            figures = restart(runner.run("dip.sp", name, corner, params), START)
            outcomes.append(figures)
            return figures["outcome"] in ("full", "glitch")
        outcomes = []
        shortest, trace = bisect(probe, DIP_SHORTEST, DIP_LONGEST, DIP_STEPS)
        below = None
        if shortest is not None:
            # time below the specification's lowest trip, edges included
            below = shortest + 2 * edge * (TRIP_MIN - low) / (corner_supply(corner) - low)
        glitches = [figures["glitch_ns"] for figures in outcomes if figures["outcome"] == "glitch"]
        return {"corner": corner, "low_v": low, "edge_us": 1e6 * edge,
                "hold_us": None if shortest is None else 1e6 * shortest,
                "below_us": None if below is None else 1e6 * below,
                "runs": len(trace), "short": sum(figures["outcome"] == "short" for figures in outcomes),
                "glitch": len(glitches), "glitch_ns": max(glitches) if glitches else None}
    jobs = [(c, low, edge) for edge in DIP_EDGES for c in LOCKED + CROSSED for low in DIP_LEVELS]
    return list(pool.map(lambda job: one(*job), jobs))


def width_rows(runner, pool):
    def one(supply, temp, ramp):
        params = {"ramp": ramp, "step": 10e-6, "stop": ramp + 5e-3}
        data = runner.run("ramp.sp", f"width_{supply}_{temp}_{ramp:g}", "tt", params, temp=temp, supply=supply)
        figures = powerup(data)
        if not figures["sequence_ok"]:
            raise MeasureError(f"power-up sequence wrong at {supply} V, {temp} C, {ramp:g} s")
        return {"supply_v": supply, "temp_c": temp, "ramp_s": ramp, "width_ms": figures["width_ms"]}
    jobs = [(s, t, r) for r in RAMPS for t in TEMPERATURES for s in SUPPLIES]
    return list(pool.map(lambda job: one(*job), jobs))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell(value):
    if value is None:
        return "-"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write_table(path, rows):
    names = list(rows[0])
    cells = [[cell(row[name]) for name in names] for row in rows]
    widths = [max(len(name), *(len(line[i]) for line in cells)) for i, name in enumerate(names)]
    with open(path, "w") as handle:
        for line in [names] + cells:
            handle.write("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() + "\n")


def summarise(table, rows):
    """Worst row of each figure in WORST; a figure that no row gives is listed as such."""
    found = []
    for key, highest, only in WORST[table]:
        entry = {"table": table, "figure": key, "worst": "highest" if highest else "lowest"}
        counted = [row for row in rows if all(row.get(name) == value for name, value in only.items())]
        if all(row.get(key) is None for row in counted):
            found.append({**entry, "value": None, "at": "no row"})
            continue
        row = worst(counted, key, highest)
        found.append({**entry, "value": row[key],
                      "at": " ".join(f"{name}={cell(value)}" for name, value in row.items() if name != key)})
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet runs of the power-on reset")
    parser.add_argument("tables", nargs="+", choices=["hold", "loop", "response", "dips", "widths"])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "datasheet"))
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)
    runner = Runner(options.out)

    summary = []
    try:
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            loops = None
            for table in options.tables:
                if table == "hold":
                    rows = hold_rows(runner, pool)
                elif table == "loop":
                    rows = loops = loop_rows(runner, pool)
                elif table == "response":
                    rows = response_rows(runner, pool, loops or loop_rows(runner, pool))
                elif table == "dips":
                    rows = dip_rows(runner, pool)
                else:
                    rows = width_rows(runner, pool)
                path = os.path.join(options.out, f"{table}.txt")
                write_table(path, rows)
                print(f"---- {path}")
                with open(path) as handle:
                    print(handle.read(), end="")
                summary += summarise(table, rows)
        path = os.path.join(options.out, "summary.txt")
        write_table(path, summary)
        print(f"---- {path}")
        with open(path) as handle:
            print(handle.read(), end="")
    except MeasureError as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
