#!/usr/bin/env python3
# ==============================================================================
# records.py  Model records too long for CI: ramps, dip depth and length
# ==============================================================================
"""Runs model/ramp_tb.sv in Icarus over supply ramps from 1 us to 1 s and
over dips of several depths and lengths, and writes the tables.

Usage: records.py OUTPUT [CORNER=PARAMETERS.svh ...]
The tt defaults of model/por.sv always run; each CORNER=FILE pair adds a
column set with that fit. Exits non-zero when a run fails or prints no
figure.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from model_bench import BenchError, figures_of  # noqa: E402

RAMPS = [1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1, 1.0]
DEPTHS = [0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85]   # and just under the trip
LENGTHS = [0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6]
DIP_START = 3e-3
DEPTH_LENGTH = 5e-6
LENGTH_LOW = 0.70
LENGTH_EDGE = 0.1e-6
DEPTH_EDGE = 1e-6


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def compile_model(folder, name, parameters):
    program = os.path.join(folder, f"ramp_tb_{name}.vvp")
    command = ["iverilog", "-g2012", "-o", program]
    if parameters:
        include = os.path.join(folder, f"include_{name}")
        os.makedirs(include, exist_ok=True)
        with open(parameters) as source, open(os.path.join(include, "por_parameters.svh"), "w") as copy:
            copy.write(source.read())
        command += ["-DPARAMETERS", "-I", include]
    command += [os.path.join(ROOT, "model", "por.sv"), os.path.join(ROOT, "model", "ramp_tb.sv")]
    subprocess.run(command, check=True)
    return program


def run(program, **plusargs):
    arguments = ["vvp", "-n", program] + [f"+{name}={value:g}" for name, value in plusargs.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(arguments)} exited with {result.returncode}")
    needed = ["width_ms", "unknowns"] + (["dip_asserted"] if "dip_len" in plusargs else [])
    figures = figures_of("\n".join(line for line in result.stdout.splitlines()
                                   if not line.startswith(("model/", "ramp_tb:"))),
                         needed, "ramp_tb")
    if figures["unknowns"] != 0:
        raise BenchError(f"{' '.join(arguments)}: unknown por_n")
    return figures


def parameter_of(parameters, name):
    """A parameter's value from a fit's include file, else its default in por.sv."""
    if not parameters:
        with open(os.path.join(ROOT, "model", "por.sv")) as handle:
            for line in handle:
                match = re.match(rf"\s*parameter real {name}\s*=\s*([-+.e0-9]+)", line)
                if match:
                    return float(match.group(1))
        raise BenchError(f"por.sv has no parameter {name}")
    with open(parameters) as handle:
        for line in handle:
            fields = line.replace("(", " ").replace(")", " ").replace(",", " ").split()
            if fields and fields[0] == f".{name}":
                return float(fields[1])
    raise BenchError(f"{parameters} has no {name}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def dip_cells(figures):
    if figures.get("dip_asserted", 0) != 1:
        return ["no", "-", "-"]
    return ["yes", f"{figures['dip_assert_us']:.3f}", f"{figures['dip_width_ms']:.4f}"]


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = [title, ""]
    for row in [header] + rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


def records(folder, sets):
    """sets: (name, parameter file or None, supply, falling trip)."""
    tables = []

    rows = []
    programs = {name: compile_model(folder, name, parameters) for name, parameters, _, _ in sets}
    for ramp in RAMPS:
        row = [f"{ramp:g}"]
        for name, _, supply, _ in sets:
            row.append(f"{run(programs[name], vdd=supply, ramp=ramp, tail=10e-3)['width_ms']:.4f}")
        rows.append(row)
    tables.append(table("Reset width (ms) against supply ramp (s), from bod_n falling to por_n rising",
                        ["ramp_s"] + [f"{name}" for name, _, _, _ in sets], rows))

    for name, _, supply, falling in sets:
        rows = []
        for depth in [depth for depth in DEPTHS if depth < falling - 0.005] + [round(falling - 0.005, 3)]:
            figures = run(programs[name], vdd=supply, ramp=1e-5, dip_start=DIP_START,
                          dip_len=DEPTH_LENGTH, dip_low=depth, dip_edge=DEPTH_EDGE)
            rows.append([f"{depth:.3f}"] + dip_cells(figures))
        tables.append(table(f"Dip of 5 us at the bottom, 1 us edges, against depth ({name}, "
                            f"supply {supply:g} V, falling trip {falling:.3f} V)",
                            ["low_v", "asserted", "assert_us", "width_ms"], rows))

        rows = []
        for length in LENGTHS:
            figures = run(programs[name], vdd=supply, ramp=1e-5, dip_start=DIP_START,
                          dip_len=length, dip_low=LENGTH_LOW, dip_edge=LENGTH_EDGE)
            rows.append([f"{1e6 * length:g}"] + dip_cells(figures))
        tables.append(table(f"Dip to 0.70 V, 0.1 us edges, against time at the bottom ({name})",
                            ["length_us", "asserted", "assert_us", "width_ms"], rows))
    return "\n".join(tables)


def main(arguments):
    if not arguments:
        print("usage: records.py OUTPUT [CORNER=PARAMETERS.svh ...]", file=sys.stderr)
        return 2
    output = arguments[0]
    folder = os.path.dirname(os.path.abspath(output))
    os.makedirs(folder, exist_ok=True)
    supplies = {"tt": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_hot": 1.32, "fast_cold": 1.32}

    try:
        sets = [("tt", None, 1.2, parameter_of(None, "v_fall"))]
        for pair in arguments[1:]:
            name, _, parameters = pair.partition("=")
            if name not in supplies or not parameters:
                raise BenchError(f"bad set '{pair}'")
            sets.append((f"{name}_fit", parameters, supplies[name],
                         parameter_of(parameters, "v_fall")))
        text = records(folder, sets)
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    with open(output, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
