#!/usr/bin/env python3
# ==============================================================================
# por.py  Layout of the power-on reset top level, written as GDS
# ==============================================================================
# Run as: python3 layout/por.py OUT.gds, with the klayout module; the drawn
# blocks are read from OUT's folder.

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers, GDS numbers from the layer properties of the kit's KLayout technology
# ------------------------------------------------------------------------------

LAYERS = {
    "metal1": (8, 0),   "metal1_pin": (8, 2),  "via1": (19, 0),
    "metal2": (10, 0),  "metal2_pin": (10, 2), "via2": (29, 0),
    "metal3": (30, 0),  "metal3_pin": (30, 2), "boundary": (189, 0),
}

GRID = 0.005
WIRE = 0.4           # signal routes between blocks
RING = 2.0           # supply ring width
RING_GAP = 1.0       # vdd ring to vss ring
CLEAR = 4.0          # blocks to the vdd ring

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("por")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
folder = os.path.dirname(os.path.abspath(sys.argv[1]))


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred."""
    def positions(low, high):
        count = max(1, int((high - low + space + 1e-6) // (size + space)))
        start = snap((low + high - count * size - (count - 1) * space) / 2)
        return [start + index * (size + space) for index in range(count)]
    for x in positions(x1, x2):
        for y in positions(y1, y2):
            box(name, x, y, x + size, y + size)


VIAS = [("via1", "metal1", "metal2"), ("via2", "metal2", "metal3")]


def via(x, y, low, high, size=0.5):
    """Via stack centred at (x, y) from metal number low to high, with pads."""
    half = size / 2
    for cut, below, above in VIAS[low - 1:high - 1]:
        box(below, x - half, y - half, x + half, y + half)
        box(above, x - half, y - half, x + half, y + half)
        cuts(cut, x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06, 0.19, 0.29)


def horizontal(name, x1, x2, y, width=WIRE):
    box(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vertical(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def pin(name, metal, x, y):
    box(metal + "_pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer[metal + "_pin"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Blocks, each read from its GDS and placed with its own origin at (x, y)
# ------------------------------------------------------------------------------

class Block:
    def __init__(self, name, x, y, outline):
        self.name, self.x, self.y = name, x, y
        self.ports = {}
        path = os.path.join(folder, name + ".gds")
        if not os.path.exists(path):
            # estimated outline until the block is drawn
            self.box = db.DBox(x, y, x + outline[0], y + outline[1])
            box("boundary", self.box.left, self.box.bottom, self.box.right, self.box.top)
            return
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        # child cells renamed per block, since two blocks may hold PCells of one name
        for index in cell.called_cells():
            child = layout.cell(index)
            child.name = name + "_" + child.name.split("$")[0]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.box = cell.dbbox().moved(db.DVector(x, y))
        for index in source.layer_indexes():
            for shape in source.top_cell().shapes(index).each(db.Shapes.STexts):
                position = shape.dtext.trans.disp
                self.ports[shape.dtext.string] = (x + position.x, y + position.y)

    def port(self, name, fallback):
        return self.ports.get(name, fallback)


# ------------------------------------------------------------------------------
# Floor plan: detector left of the core, generator under the core's MIM beside
# the NMOS mirror master, output logic right of the core at the trigger
# ------------------------------------------------------------------------------

CORE_X, CORE_Y = 130.0, 0.0
core = Block("por_core", CORE_X, CORE_Y, None)
bod = Block("por_bod", 0.0, 0.0, (124.0, 121.0))
bias = Block("por_bias", CORE_X + 64.0, CORE_Y + 1.0, (16.0, 19.0))
out = Block("por_out", CORE_X + 86.0, CORE_Y, (38.0, 40.0))

blocks = [core, bod, bias, out]
left = min(block.box.left for block in blocks) - CLEAR
right = max(block.box.right for block in blocks) + CLEAR
bottom = min(block.box.bottom for block in blocks) - CLEAR
upper = max(block.box.top for block in blocks) + CLEAR

# ------------------------------------------------------------------------------
# Supply ring: vdd on Metal2 inside, vss on Metal1 outside
# ------------------------------------------------------------------------------

vdd_ring = (left - RING, bottom - RING, right + RING, upper + RING)
vss_ring = tuple(value + sign * (RING + RING_GAP) for value, sign in zip(vdd_ring, (-1, -1, 1, 1)))


def ring(metal, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y1 + RING)
    box(metal, x1, y2 - RING, x2, y2)
    box(metal, x1, y1, x1 + RING, y2)
    box(metal, x2 - RING, y1, x2, y2)


ring("metal2", *vdd_ring)
ring("metal1", *vss_ring)
pin("vdd", "metal2", vdd_ring[0] + RING / 2, (vdd_ring[1] + vdd_ring[3]) / 2)
pin("vss", "metal1", vss_ring[0] + RING / 2, (vss_ring[1] + vss_ring[3]) / 2)
vdd_floor = vdd_ring[1] + RING / 2
vss_floor = vss_ring[1] + RING / 2

# core supplies: vss strap down on Metal1, PMOS sources down on Metal2
vss_x, vss_y = core.port("vss", None)
box("metal1", vss_x - 0.5, vss_floor, vss_x + 0.5, vss_y)
vdd_x, vdd_y = core.port("vdd", None)
via(vdd_x, vdd_y, 1, 2, 0.4)
vertical("metal2", vdd_x, vdd_floor, vdd_y, 1.0)

# ------------------------------------------------------------------------------
# Signal routes between blocks
# ------------------------------------------------------------------------------

# nbias: the core's master column, on Metal2 under the core's mirror trunk
NBIAS_Y = CORE_Y + 4.0
master_x = core.port("nbias", None)[0]
via(master_x, NBIAS_Y, 1, 2, 0.4)
horizontal("metal2", master_x, out.box.left + 1.0, NBIAS_Y)

# dis and sch_n: from the trigger's gate columns out to the right on Metal3
DIS_Y = CORE_Y + 35.34
SCH_Y = CORE_Y + 33.94
dis_x = core.port("dis", None)[0]
sch_x = core.port("sch_n", None)[0]
via(dis_x, DIS_Y, 1, 3)
via(sch_x, SCH_Y, 1, 3)
horizontal("metal3", dis_x, out.box.left + 1.0, DIS_Y)
horizontal("metal3", sch_x, out.box.left + 1.0, SCH_Y)

layout.write(sys.argv[1])
