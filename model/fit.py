#!/usr/bin/env python3
# ==============================================================================
# fit.py  Model parameters from the block simulations
# ==============================================================================
"""Reads the figures that the decks in model/decks print, and writes the
parameters of model/por.sv as a parameter-list include.

Usage: fit.py --vdd VOLTS --out FILE LOG...  (VOLTS is the corner supply)
Prints the fitted parameters as figures. Exits non-zero on a missing,
repeated, garbled or implausible figure.
"""

import argparse
import math
import re
import sys

# design values that the fit scales or keeps
RATIO_NMOS = 10.0                        # NMOS mirror, 10 master units to one
C_DELAY_DRAWN = 4 * 40.8 * 40.8 * 1.5e-15  # four MIM units at 1.5 fF/um2
C_CLEAR_DRAWN = 16 * 16 * 1.5e-15          # clear timer MIM of por_out

# switch run: vcap from 0.6 to 0.15 of the supply
SWITCH_SPAN = math.log(0.6 / 0.15)

NEEDED = ["gen_low_v", "gen_low_ua", "gen_mid_v", "gen_mid_ua", "gen_high_v", "gen_high_ua",
          "charge_na", "cap_pf", "share_high", "share_low", "switch_us",
          "falling_v", "release_v", "assert_us", "release_us"]


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(texts):
    """The NEEDED figures from 'name = number' lines, each exactly once."""
    found = {name: [] for name in NEEDED}
    for text in texts:
        for line in text.splitlines():
            match = re.match(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$", line)
            if match and match.group(1) in found:
                found[match.group(1)].append(match.group(2))

    figures = {}
    for name, values in found.items():
        if not values:
            raise FitError(f"figure {name} is missing")
        if len(values) > 1:
            raise FitError(f"figure {name} is printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise FitError(f"figure {name} is not a number: '{values[0]}'")
        if not math.isfinite(value):
            raise FitError(f"figure {name} is not finite")
        figures[name] = value
    return figures


# ------------------------------------------------------------------------------
# Generator current against supply, as the model interpolates it
# ------------------------------------------------------------------------------

def generator_points(figures):
    points = sorted((figures[f"gen_{level}_v"], 1e-6 * figures[f"gen_{level}_ua"])
                    for level in ("low", "mid", "high"))
    supplies = [supply for supply, _ in points]
    if min(b - a for a, b in zip(supplies, supplies[1:])) < 0.01:
        raise FitError("generator supplies are not three distinct levels")
    if min(current for _, current in points) <= 0:
        raise FitError("generator current is not positive")
    return points


def generator_at(points, supply):
    """The parabola through the points, as model/por.sv evaluates it."""
    (v1, i1), (v2, i2), (v3, i3) = points
    slope_low = (i2 - i1) / (v2 - v1)
    slope_high = (i3 - i2) / (v3 - v2)
    curve = (slope_high - slope_low) / (v3 - v1)
    level = supply
    if curve > 0:
        level = max(level, 0.5 * (v1 + v2) - slope_low / (2 * curve))
    if level > v3:
        current = i3 + (slope_low + curve * (2 * v3 - v1 - v2)) * (level - v3)
    else:
        current = i1 + slope_low * (level - v1) + curve * (level - v1) * (level - v2)
    return max(current, 0.0)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def fit(figures, vdd):
    if not 0.5 < vdd < 2.0:
        raise FitError(f"corner supply {vdd} V out of range")

    for name in ("charge_na", "cap_pf", "switch_us", "assert_us", "release_us"):
        if figures[name] <= 0:
            raise FitError(f"figure {name} is not positive")
    if not 0 < figures["share_low"] < figures["share_high"] < 1:
        raise FitError("trigger shares are not 0 < low < high < 1")
    if figures["release_v"] <= figures["falling_v"]:
        raise FitError("release is not above the falling trip")

    points = generator_points(figures)
    charge = 1e-9 * figures["charge_na"]
    product = generator_at(points, vdd) / charge
    c_delay = 1e-12 * figures["cap_pf"]

    parameters = {
        "v_fall": figures["falling_v"],
        "v_hys": figures["release_v"] - figures["falling_v"],
        "t_assert": 1e-6 * figures["assert_us"],
        "t_release": 1e-6 * figures["release_us"],
        "gen_v1": points[0][0], "gen_i1": points[0][1],
        "gen_v2": points[1][0], "gen_i2": points[1][1],
        "gen_v3": points[2][0], "gen_i3": points[2][1],
        "ratio_nmos": RATIO_NMOS,
        "ratio_pmos": product / RATIO_NMOS,
        "c_delay": c_delay,
        "share_high": figures["share_high"],
        "share_low": figures["share_low"],
        "tau_switch": 1e-6 * figures["switch_us"] / SWITCH_SPAN,
        "c_clear": C_CLEAR_DRAWN * c_delay / C_DELAY_DRAWN,
    }
    return parameters, product


def include_text(parameters, corner):
    lines = [f"// por_parameters.svh  Fitted parameters of por.sv at {corner}"]
    names = list(parameters)
    for index, name in enumerate(names):
        comma = "," if index < len(names) - 1 else ""
        lines.append(f"    .{name:<11}({parameters[name]:.6e}){comma}")
    return "\n".join(lines) + "\n"


def summary(parameters, product):
    return {
        "fit_v_fall_v": parameters["v_fall"],
        "fit_v_hys_mv": 1e3 * parameters["v_hys"],
        "fit_t_assert_us": 1e6 * parameters["t_assert"],
        "fit_mirror_product": product,
        "fit_c_delay_pf": 1e12 * parameters["c_delay"],
        "fit_share_high": parameters["share_high"],
        "fit_share_low": parameters["share_low"],
        "fit_tau_switch_us": 1e6 * parameters["tau_switch"],
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="Fit the parameters of por.sv")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner", default="the corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("logs", nargs="+")
    options = parser.parse_args(arguments)

    try:
        texts = []
        for path in options.logs:
            try:
                with open(path) as handle:
                    texts.append(handle.read())
            except OSError as error:
                raise FitError(f"cannot read {path}: {error}")
        parameters, product = fit(read_figures(texts), options.vdd)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1

    with open(options.out, "w") as handle:
        handle.write(include_text(parameters, options.corner))
    for name, value in summary(parameters, product).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
