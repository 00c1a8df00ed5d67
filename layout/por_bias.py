#!/usr/bin/env python3
# ==============================================================================
# por_bias.py  Layout of the current generator, written as GDS
# ==============================================================================
# Run as: python3 layout/por_bias.py OUT.gds, with the klayout module.

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers, GDS numbers from the layer properties of the kit's KLayout technology
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),    "gatpoly": (5, 0),   "cont": (6, 0),       "psd": (14, 0),
    "nwell": (31, 0),   "metal1": (8, 0),    "metal1_pin": (8, 2), "via1": (19, 0),
    "metal2": (10, 0),  "metal2_pin": (10, 2),
}

# ------------------------------------------------------------------------------
# Unit geometry, um
# ------------------------------------------------------------------------------

GRID = 0.005
END = 0.34           # active end to gate: enclosure, contact and gate space
SHARED = 0.38        # shared diffusion between gates, wide enough for a contact
REACH = 0.55         # gate extension to its contact row
LOAD_W = 1.0         # supply-fed PMOS unit
LOAD_L = 9.4
DUMMY_L = 1.0
DIODE_W = 4.0        # upper NMOS diode
DIODE_L = 10.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("por_bias")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(name, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred."""
    def positions(low, high):
        count = max(1, int((high - low + space + 1e-6) // (size + space)))
        start = snap((low + high - count * size - (count - 1) * space) / 2)
        return [start + index * (size + space) for index in range(count)]
    for x in positions(x1, x2):
        for y in positions(y1, y2):
            box(name, x, y, x + size, y + size)


def contacts(x1, y1, x2, y2):
    cuts("cont", x1, y1, x2, y2, 0.16, 0.18)


def via1(x, y):
    box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cuts("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)


def label(name, x, y, metal="metal1"):
    pin = metal + "_pin"
    box(pin, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer[pin]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Series devices on one active strip
# ------------------------------------------------------------------------------

def strip(x, y, width, lengths, tapped):
    """Active strip from (x, y) with gates of the given lengths, left to right.

    Contacts and a Metal1 pad go on the diffusions listed in tapped (0 is the
    left end). Returns the diffusion centres and the gate spans."""
    spans, left = [], x + END
    for length in lengths:
        spans.append((left, left + length))
        left += length + SHARED
    right = left - SHARED + END
    box("activ", x, y, right, y + width)
    centres = [x + 0.15] + [high + SHARED / 2 for _, high in spans[:-1]] + [right - 0.15]
    for index in tapped:
        contacts(centres[index] - 0.08, y + 0.07, centres[index] + 0.08, y + width - 0.07)
        box("metal1", centres[index] - 0.13, y + 0.02, centres[index] + 0.13, y + width - 0.02)
    return centres, spans


def gate(x1, x2, y1, y2, contact_low):
    """Gate poly with a row of contacts and a Metal1 strap at one end."""
    box("gatpoly", x1, y1, x2, y2)
    row = y1 + 0.09 if contact_low else y2 - 0.25
    contacts(x1 + 0.12, row, x2 - 0.12, row + 0.16)
    box("metal1", x1 + 0.07, row - 0.05, x2 - 0.07, row + 0.21)
    return row + 0.08


def tap_rail(x1, x2, y, pmos_well):
    """Substrate tie (P+) or well tie (N+) rail, 0.5 um tall, with Metal1."""
    box("activ", x1, y, x2, y + 0.5)
    if not pmos_well:
        box("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.53)
    contacts(x1 + 0.07, y + 0.17, x2 - 0.07, y + 0.33)
    box("metal1", x1 + 0.02, y + 0.12, x2 - 0.02, y + 0.38)


# ------------------------------------------------------------------------------
# Floor plan: vss rail, NMOS diode, PMOS row in its well, vdd rail
# ------------------------------------------------------------------------------

LEFT = 1.0
load_y = 8.0
load_lengths = [DUMMY_L] + [LOAD_L] * 5 + [DUMMY_L]
load_c, load_g = strip(LEFT, load_y, LOAD_W, load_lengths, [0, 1, 6, 7])
right = load_c[-1] + 0.15
width = right + 1.0
rail_vdd = load_y + LOAD_W + 1.5

tap_rail(0.0, width, 0.0, False)
tap_rail(0.0, width, rail_vdd, True)
box("psd", LEFT - 0.18, load_y - 0.3, right + 0.18, load_y + LOAD_W + 0.3)
box("nwell", -0.31, load_y - 1.2, width + 0.31, rail_vdd + 0.81)

# ------------------------------------------------------------------------------
# PMOS units: gates to vss below, dummies shorted above
# ------------------------------------------------------------------------------

for x1, x2 in load_g[1:-1]:
    gate(x1, x2, load_y - REACH, load_y + LOAD_W + 0.18, True)
strap_y = load_y - REACH + 0.17
box("metal1", load_g[1][0] + 0.07, strap_y - 0.13, load_g[-2][1] - 0.07, strap_y + 0.13)
ground_x = load_g[3][0] + 1.0
box("metal1", ground_x, 0.12, ground_x + 1.0, strap_y + 0.13)

for x1, x2 in (load_g[0], load_g[-1]):
    dummy_y = gate(x1, x2, load_y - 0.18, load_y + LOAD_W + REACH, False)

# The left dummy is shorted to stack, gate too, so that LVS drops it; with its
# gate at vdd it would count as a sixth device.
box("metal1", load_c[0] - 0.13, load_y + 0.02, load_c[0] + 0.13, dummy_y + 0.13)
box("metal1", load_c[0] - 0.13, dummy_y - 0.13, load_g[0][1] - 0.07, dummy_y + 0.13)

# supply end and the right dummy's diffusions on one strap
box("metal1", load_c[6] - 0.13, load_y + 0.02, right - 0.02, rail_vdd + 0.38)

# ------------------------------------------------------------------------------
# Upper NMOS diode: source nbias at the left edge, gate and drain to stack
# ------------------------------------------------------------------------------

diode_y = 1.3
diode_c, diode_g = strip(LEFT, diode_y, DIODE_W, [DIODE_L], [0, 1])
(gate_x1, gate_x2), = diode_g
gate_y = gate(gate_x1, gate_x2, diode_y - 0.18, diode_y + DIODE_W + REACH, False)
box("metal1", gate_x2 - 1.0, gate_y - 0.13, diode_c[1] + 0.13, gate_y + 0.13)
box("metal1", diode_c[1] - 0.13, diode_y + 0.02, diode_c[1] + 0.13, gate_y + 0.13)

# stack: PMOS end and the left dummy's diffusions down to the diode's drain
stack_y = load_y + LOAD_W / 2
for x in (load_c[0], load_c[1]):
    via1(x, stack_y)
box("metal2", load_c[0] - 0.15, stack_y - 0.15, diode_c[1] + 0.15, stack_y + 0.15)
box("metal2", diode_c[1] - 0.15, diode_y + 2.0 - 0.15, diode_c[1] + 0.15, stack_y + 0.15)
via1(diode_c[1], diode_y + 2.0)

# nbias out on Metal2 to the left edge
nbias_y = diode_y + DIODE_W / 2
via1(diode_c[0], nbias_y)
box("metal2", -0.3, nbias_y - 0.2, diode_c[0] + 0.15, nbias_y + 0.2)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("vss", width / 2, 0.25)
label("vdd", width / 2, rail_vdd + 0.25)
label("nbias", -0.1, nbias_y, "metal2")

layout.write(sys.argv[1])
