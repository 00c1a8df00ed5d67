#!/usr/bin/env python3
# ==============================================================================
# plots.py  Pictures of the datasheet
# ==============================================================================
# Run by make plots, which installs matplotlib into build/pylib first and
# makes the runs read here.

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from measure import load  # noqa: E402

DOC = os.path.join(ROOT, "doc")
BUILD = os.path.join(ROOT, "build")

# runs read here
POWERUP = os.path.join(BUILD, "plots", "powerup", "spec")
LOOPS = os.path.join(BUILD, "datasheet", "runs", "loop_{}", "loop.txt")
DIP = os.path.join(BUILD, "datasheet", "runs", "dip_tt_0.70_1e-06_5e-06", "dip.txt")
WIDTHS = os.path.join(BUILD, "datasheet", "widths.txt")
CORE = os.path.join(BUILD, "gds", "por_core.gds")

SHOWN = ["slow_hot", "tt", "fast_cold"]
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red", "slow_hot": "tab:orange",
           "fast_cold": "tab:green", "ff_wcs_cold": "tab:olive"}
RAMPS = {"1e-05": "10 us ramp", "0.01": "10 ms ramp"}

SIZE = (7.0, 3.6)
DPI = 90


def save(figure, name):
    figure.tight_layout()
    path = os.path.join(DOC, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


# ------------------------------------------------------------------------------
# Power-up at three corners, both ramps
# ------------------------------------------------------------------------------

def powerup():
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (ramp, title) in zip(axes, RAMPS.items()):
        for corner in SHOWN:
            data = load(os.path.join(POWERUP, "powerup", f"{corner}_ramp_{ramp}", "powerup.txt"),
                        ["v(vdd)", "v(por_n)"])
            time = [1e3 * moment for moment in data["time"]]
            axis.plot(time, data["v(vdd)"], color=COLOURS[corner], linestyle=":", linewidth=1)
            axis.plot(time, data["v(por_n)"], color=COLOURS[corner], linewidth=1.2, label=f"por_n, {corner}")
        axis.set_title(f"{title} (dotted: vdd)", fontsize=9)
        axis.set_xlabel("time (ms)")
        axis.set_ylabel("voltage (V)")
        axis.set_xlim(0, 13 if ramp == "0.01" else 3)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="center right")
    save(figure, "plot_powerup.png")


# ------------------------------------------------------------------------------
# Detector hysteresis in the whole reset
# ------------------------------------------------------------------------------

def hysteresis():
    figure, axis = plt.subplots(figsize=(5.0, 3.6))
    for corner in SHOWN + ["ff_wcs_cold"]:
        data = load(LOOPS.format(corner), ["v(vdd)", "v(bod_n)"])
        turn = data["v(vdd)"].index(max(data["v(vdd)"]))
        rising = slice(0, turn), "solid", "rising"
        falling = slice(turn, None), "dashed", "falling"
        for part, style, label in (rising, falling):
            axis.plot(data["v(vdd)"][part], data["v(bod_n)"][part], color=COLOURS[corner], linestyle=style,
                      linewidth=1.2, label=f"{corner}, {label}")
    axis.set_xlim(0.75, 1.05)
    axis.set_title("detector in the whole reset, 2 ms ramps", fontsize=9)
    axis.set_xlabel("supply vdd (V)")
    axis.set_ylabel("bod_n (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "plot_hysteresis.png")


# ------------------------------------------------------------------------------
# Width against corner and ramp, and against supply and temperature
# ------------------------------------------------------------------------------

def widths():
    found = {}
    with open(os.path.join(POWERUP, "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "reset_width":
                corner, ramp = row["where"].split(" ramp=")
                found[corner, ramp] = float(row["value"])
    missing = [(c, r) for c in CORNERS for r in RAMPS if (c, r) not in found]
    if missing:
        raise SystemExit(f"plots.py: no reset width for {missing}")

    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    places = range(len(CORNERS))
    for shift, (ramp, title) in zip((-0.15, 0.15), RAMPS.items()):
        axes[0].bar([place + shift for place in places], [found[c, ramp] for c in CORNERS], width=0.3,
                    label=title)
    axes[0].set_xticks(list(places), CORNERS, fontsize=7, rotation=20)
    axes[0].set_ylabel("reset width (ms)")
    axes[0].set_ylim(0, 2.6)
    axes[0].set_title("extracted core, by corner", fontsize=9)
    axes[0].legend(fontsize=7, loc="upper left", ncol=2)
    axes[0].grid(alpha=0.3, axis="y")

    with open(WIDTHS) as handle:
        rows = [line.split() for line in handle if line.strip()]
    names = rows[0]
    table = [dict(zip(names, map(float, row))) for row in rows[1:]]
    for temp, colour in zip(sorted({row["temp_c"] for row in table}), ("tab:blue", "tab:green", "tab:red")):
        for ramp, style in ((1e-5, "solid"), (1e-2, "dashed")):
            points = sorted((row["supply_v"], row["width_ms"]) for row in table
                            if row["temp_c"] == temp and row["ramp_s"] == ramp)
            axes[1].plot(*zip(*points), color=colour, linestyle=style, marker="o", markersize=3,
                         label=f"{temp:.0f} C, {RAMPS['1e-05' if ramp == 1e-5 else '0.01']}")
    axes[1].set_xlabel("supply vdd (V)")
    axes[1].set_ylabel("reset width (ms)")
    axes[1].set_title("schematic, tt MOS and passives", fontsize=9)
    axes[1].legend(fontsize=6)
    axes[1].grid(alpha=0.3)
    save(figure, "plot_width.png")


# ------------------------------------------------------------------------------
# A 5 us dip to 0.70 V and the restarted reset
# ------------------------------------------------------------------------------

def dip():
    data = load(DIP, ["v(vdd)", "v(bod_n)", "v(por_n)"])
    start = 2.5e-3
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    views = ((axes[0], 1e3, "time from the dip (ms)", (-0.2, 1.7)),
             (axes[1], 1e6, "time from the dip (us)", (-2, 12)))
    for axis, scale, label, limits in views:
        time = [scale * (moment - start) for moment in data["time"]]
        axis.plot(time, data["v(vdd)"], color="black", linewidth=1, label="vdd")
        axis.plot(time, data["v(bod_n)"], color="tab:orange", linewidth=1, label="bod_n")
        axis.plot(time, data["v(por_n)"], color="tab:blue", linewidth=1.2, label="por_n")
        axis.set_xlim(*limits)
        axis.set_xlabel(label)
        axis.set_ylabel("voltage (V)")
        axis.grid(alpha=0.3)
    axes[0].set_title("tt, 5 us dip to 0.70 V, restarted reset", fontsize=9)
    axes[1].set_title("tt, the dip with 1 us edges", fontsize=9)
    axes[1].legend(fontsize=7)
    save(figure, "plot_dip.png")


# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

def layout():
    from plot import draw
    draw(CORE, os.path.join(DOC, "por_core_layout.png"))


if __name__ == "__main__":
    powerup()
    hysteresis()
    widths()
    dip()
    layout()
