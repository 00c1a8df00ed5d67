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
    "metal3": (30, 0),  "metal3_pin": (30, 2),
}

GRID = 0.005
WIRE = 0.4           # signal routes between blocks
STUB = 0.3           # port extensions, as wide as the blocks' port tracks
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
    def __init__(self, name):
        self.name = name
        self.source = db.Layout()
        self.source.read(os.path.join(folder, name + ".gds"))
        self.outline = self.source.top_cell().dbbox()

    def place(self, x, y, turned=False):
        cell = layout.create_cell(self.name)
        cell.copy_tree(self.source.top_cell())
        # Child cells are renamed per block, since two blocks may hold PCell
        # variants of one name.
        for number, index in enumerate(sorted(cell.called_cells())):
            child = layout.cell(index)
            child.name = "%s_%s_%d" % (self.name, child.name.split("$")[0], number)
        self.trans = db.DTrans(db.DTrans.R180 if turned else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = self.outline.transformed(self.trans)
        return self

    def local(self, name):
        """Port label position in the block's own coordinates."""
        for index in self.source.layer_indexes():
            for shape in self.source.top_cell().shapes(index).each(db.Shapes.STexts):
                if shape.dtext.string == name:
                    return shape.dtext.trans.disp.to_p()
        raise SystemExit(f"{self.name} has no port {name}")

    def port(self, name):
        point = self.trans * self.local(name)
        return point.x, point.y


# ------------------------------------------------------------------------------
# Floor plan: detector and core side by side, output logic over the detector
# with its ports at the routing channel, generator turned under the core with
# its nbias end at the core's NMOS master column
# ------------------------------------------------------------------------------

bod = Block("por_bod").place(0.0, 0.0)
CORE_X, CORE_Y = bod.box.right + 9.3, 14.0
core = Block("por_core").place(CORE_X, CORE_Y)
out = Block("por_out")
out.place(bod.box.right - out.outline.right, bod.box.top + 2.0 - out.outline.bottom)
master_x = core.port("nbias")[0]
bias = Block("por_bias")
bias.place(master_x + bias.local("nbias").x, CORE_Y - 1.6, turned=True)

blocks = [core, bod, bias, out]
left = min(block.box.left for block in blocks) - CLEAR
right = max(block.box.right for block in blocks) + CLEAR
bottom = min(block.box.bottom for block in blocks) - CLEAR
upper = max(block.box.top for block in blocks) + CLEAR

# routing channel left of the core
# The vss trunk runs on Metal1 beside the detector, then one Metal2 column a
# net. nbias is kept 2 um from dis, whose edges would otherwise couple about
# 5 fF into it.
EDGE = bod.box.right
VSS_TRUNK = EDGE + 0.9
VIA_X = EDGE + 0.6
COLUMN = {"nbias": EDGE + 2.2, "dis": EDGE + 4.2, "sch_n": EDGE + 5.2, "bod_n": EDGE + 6.2}
POR_X = EDGE + 7.2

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
vdd_roof = vdd_ring[3] - RING / 2
vss_floor = vss_ring[1] + RING / 2

# ------------------------------------------------------------------------------
# Block supplies
# ------------------------------------------------------------------------------

# detector: vss rail down on Metal1, vdd strap left on Metal2
x, y = bod.port("vss")
box("metal1", x - 0.5, vss_floor, x + 0.5, y)
x, y = bod.port("vdd")
horizontal("metal2", vdd_ring[0] + RING / 2, x, y - 0.5, 1.0)

# output logic: vss rail right to the trunk, which runs down to the ring;
# vdd rail up on Metal2, at its label and left of its MIMs
x, y = out.port("vss")
horizontal("metal1", out.box.right - 0.5, VSS_TRUNK, y, 0.3)
vertical("metal1", VSS_TRUNK, vss_floor, y, 1.0)
x, y = out.port("vdd")
for column in (out.box.left + 8.0, x):
    via(column, y, 1, 2, 0.4)
    vertical("metal2", column, y, vdd_roof, 1.0)

# core: vss strap left to the trunk; PMOS sources down on Metal2 to the ring,
# picking up the generator's vdd rail on the way
x, y = core.port("vss")
horizontal("metal1", VSS_TRUNK, x, CORE_Y + 3.0, 1.0)
vdd_x, vdd_y = core.port("vdd")
via(vdd_x, vdd_y, 1, 2, 0.4)
vertical("metal2", vdd_x, vdd_floor, vdd_y, 1.0)
via(vdd_x, bias.port("vdd")[1], 1, 2, 0.4)

# generator vss rail, turned to the top, up to the core's vss strap
x, y = core.port("vss")
box("metal1", x - 0.2, bias.port("vss")[1], x + 0.4, CORE_Y + 0.38)

# ------------------------------------------------------------------------------
# Signal routes: Metal2 columns in the channel, Metal3 across them
# ------------------------------------------------------------------------------

# nbias: generator end up to the core's master column, then on Metal3 under
# the generator to the channel
x, nbias_y = bias.port("nbias")
NBIAS_Y = CORE_Y + 4.0
vertical("metal2", master_x, nbias_y, NBIAS_Y)
via(master_x, NBIAS_Y, 1, 2, 0.4)
via(master_x, nbias_y, 2, 3)
horizontal("metal3", COLUMN["nbias"], master_x, nbias_y)
via(COLUMN["nbias"], nbias_y, 2, 3)

# dis and sch_n: up from the trigger's gate columns under the MIM, then left
# The vias sit on the core's gate columns 0.7 um either side of its Metal3
# vcap line.
DIS_Y, SCH_Y = CORE_Y + 35.34, CORE_Y + 33.94
DIS_CROSS, SCH_CROSS = CORE_Y + 51.0, CORE_Y + 50.0
for net, gate_y, cross in (("dis", DIS_Y, DIS_CROSS), ("sch_n", SCH_Y, SCH_CROSS)):
    x = core.port(net)[0]
    via(x, gate_y, 1, 3)
    vertical("metal3", x, gate_y, cross)
    horizontal("metal3", COLUMN[net], x, cross)
    via(COLUMN[net], cross, 2, 3)

# bod_n: from the detector's edge across the channel on Metal3
x, y = bod.port("bod_n")
horizontal("metal2", x, VIA_X, y, STUB)
via(VIA_X, y, 2, 3)
horizontal("metal3", VIA_X, COLUMN["bod_n"], y)
via(COLUMN["bod_n"], y, 2, 3)
bod_start = y

# columns up to the output logic's ports, then across to the ports on Metal3,
# since the ports' order need not follow the columns'
starts = {"nbias": nbias_y, "dis": DIS_CROSS, "sch_n": SCH_CROSS, "bod_n": bod_start}
for net, column in COLUMN.items():
    x, y = out.port(net)
    vertical("metal2", column, starts[net], y)
    via(column, y, 2, 3)
    horizontal("metal3", x, column, y, STUB)
    via(x, y, 2, 3)

# por_n: across the columns on Metal3 and up through the ring to its pin
x, y = out.port("por_n")
horizontal("metal2", x, VIA_X, y, STUB)
via(VIA_X, y, 2, 3)
horizontal("metal3", VIA_X, POR_X, y)
vertical("metal3", POR_X, y, vss_ring[3] + 1.0)
pin("por_n", "metal3", POR_X, vss_ring[3] + 1.0)

layout.write(sys.argv[1])
