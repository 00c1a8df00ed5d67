#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Fit the model at one corner, compare with transistors
# ==============================================================================
"""Command of the sign-off bench `model`, run once per corner.

Runs the decks in model/decks and the power-up deck of bench/powerup.sp on
the corner's header and netlist, fits the model, runs it in Icarus on the
same 10 us ramp and prints the width error against the transistors.
Figures go to stdout, everything else to model.log in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_DECKS = ["bias", "core", "bod"]
RAMP = 1e-5
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures printed by the tools
# ------------------------------------------------------------------------------

def figures_of(text, needed, source):
    """'name = number' lines of text; every name in needed must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: '{value}'")
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return found


def width_error_pct(model_ms, transistor_ms):
    if transistor_ms <= 0 or model_ms <= 0:
        raise BenchError("a width is not positive")
    return 100.0 * abs(model_ms - transistor_ms) / transistor_ms


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log

    def command(self, arguments, name):
        self.log.write(f"---- {name}: {' '.join(arguments)}\n")
        self.log.flush()
        result = subprocess.run(arguments, cwd=self.folder, capture_output=True, text=True)
        self.log.write(result.stdout + result.stderr)
        self.log.flush()
        if result.returncode != 0:
            raise BenchError(f"{name} exited with {result.returncode}")
        return result.stdout

    def spice(self, deck_text, name):
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck_text)
        output = self.command(["ngspice", "-b", f"{name}.sp"], name)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(output)
        # ngspice exits 0 after a failed measure or a stopped transient
        for line in output.splitlines():
            if re.search(r"error|timestep too small", line, re.IGNORECASE):
                raise BenchError(f"{name}: {line.strip()}")
        return output


def fit_deck(name, header, netlist):
    with open(os.path.join(ROOT, "model", "decks", f"{name}.sp")) as handle:
        text = handle.read()
    text = text.replace(".include SIGNOFF_HEADER", f".include {header}")
    return text.replace(".include SIGNOFF_NETLIST", f".include {netlist}")


def powerup_deck(header, netlist):
    """bench/powerup.sp on the corner's header and netlist."""
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(os.path.join(ROOT, "bench", "powerup.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip() == ".include spice/por.spice":
            line = f".include {os.path.join(ROOT, 'spice', 'por.spice')}"
        elif line.strip() == ".include sg13g2_stdcell.spice":
            line = f".include {cells}"
        elif line.startswith(".param ramp="):
            line = f".param ramp={RAMP}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def spice_init(folder):
    """Signoff points ngspice at its own .spiceinit; without it, write one."""
    given = os.environ.get("SPICE_USERINIT_DIR", "")
    if given and os.path.isfile(os.path.join(given, ".spiceinit")):
        return
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")
    os.environ["SPICE_USERINIT_DIR"] = folder


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = os.environ["SIGNOFF_VDD"]
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
    except KeyError as error:
        print(f"model_bench.py: {error.args[0]} is not set", file=sys.stderr)
        return 2

    with open(os.path.join(folder, "model.log"), "w") as log:
        run = Run(folder, log)
        try:
            spice_init(folder)

            # block decks and the fit
            logs = []
            for name in FIT_DECKS:
                run.spice(fit_deck(name, header, netlist), f"fit_{name}")
                logs.append(f"fit_{name}.log")
            parameters = os.path.join(folder, "por_parameters.svh")
            fitted = run.command([sys.executable, os.path.join(ROOT, "model", "fit.py"),
                                  "--vdd", vdd, "--corner", corner, "--out", parameters] + logs, "fit")
            fitted = figures_of(fitted, [], "fit.py")

            # transistors on the 10 us ramp
            run.spice(powerup_deck(header, netlist), "powerup")
            measured = run.command([sys.executable, os.path.join(ROOT, "bench", "measure.py"),
                                    "powerup", "powerup.txt"], "measure")
            transistor_ms = figures_of(measured, ["width_ms"], "measure.py")["width_ms"]

            # model on the same ramp
            program = os.path.join(folder, "ramp_tb.vvp")
            run.command(["iverilog", "-g2012", "-DPARAMETERS", "-I", folder, "-o", program,
                         os.path.join(ROOT, "model", "por.sv"),
                         os.path.join(ROOT, "model", "ramp_tb.sv")], "iverilog")
            output = run.command(["vvp", "-n", program, f"+vdd={vdd}", f"+ramp={RAMP}"], "vvp")
            model = figures_of(output, ["width_ms", "releases", "unknowns"], "ramp_tb")
            if model["unknowns"] != 0 or model["releases"] != 1:
                raise BenchError(f"model: {model['releases']:g} releases, {model['unknowns']:g} unknown outputs")
            model_ms = model["width_ms"]

            error = width_error_pct(model_ms, transistor_ms)
        except (BenchError, OSError) as error:
            log.write(f"model_bench.py: {error}\n")
            print(f"model_bench.py: {error}", file=sys.stderr)
            return 1

    print(f"width_error_pct = {error:.6g}")
    print(f"model_width_ms = {model_ms:.6g}")
    print(f"transistor_width_ms = {transistor_ms:.6g}")
    for name, value in fitted.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
