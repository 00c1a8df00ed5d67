#!/usr/bin/env python3
# ==============================================================================
# por_bod.py  Layout of the brown-out detector, written as GDS
# ==============================================================================
# Run as: python3 layout/por_bod.py OUT.gds, with the klayout module and PDK_ROOT.

import os
import sys

import klayout.db as db

# the kit's PCells; KLayout's own run loads them itself
if "SG13_dev" not in db.Library.library_names():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401,E402

# ------------------------------------------------------------------------------
# Layers, GDS numbers from the layer properties of the kit's KLayout technology
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),    "gatpoly": (5, 0),   "cont": (6, 0),      "psd": (14, 0),
    "nwell": (31, 0),   "metal1": (8, 0),    "metal1_pin": (8, 2), "via1": (19, 0),
    "metal2": (10, 0),  "metal2_pin": (10, 2), "via2": (29, 0),   "metal3": (30, 0),
    "via3": (49, 0),    "metal4": (50, 0),   "via4": (66, 0),     "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

GRID = 0.005
GAP = 0.64            # active to active between MOS PCells in a row
RHIGH_PITCH = 2.85    # rhigh columns, 2 um bodies, SalBlock 0.42 apart
RPPD_PITCH = 3.4      # rppd columns, 2.54 um serpentines
TRACK = 0.6           # Metal2 track pitch over the resistor heads
REACH = 0.55          # gate extension to its contact row

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("por_bod")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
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


VIAS = [("via1", "metal1", "metal2"), ("via2", "metal2", "metal3"),
        ("via3", "metal3", "metal4"), ("via4", "metal4", "metal5")]


def via(x, y, low, high, size=0.5):
    """Via stack centred at (x, y) from metal number low to high, with pads."""
    half = size / 2
    for cut, below, above in VIAS[low - 1:high - 1]:
        box(below, x - half, y - half, x + half, y + half)
        box(above, x - half, y - half, x + half, y + half)
        cuts(cut, x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06, 0.19, 0.29)


def via1(x, y):
    """One Via1 with a Metal1 pad for a 0.16 um strip and a Metal2 pad."""
    box("metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, x, y, metal="metal1"):
    box(metal + "_pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer[metal + "_pin"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def hline(name, x1, x2, y, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def tie(x1, y1, x2, y2, well):
    """Substrate tie (P+) or well tie (N+) with contacts and Metal1 over it."""
    box("activ", x1, y1, x2, y2)
    if not well:
        box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    box("metal1", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

class Device:
    """A kit PCell placed in the top cell, with its Metal1 pads and gates in
    top-cell coordinates, left to right."""

    def __init__(self, kind, x, y, flip=False, **params):
        cell = layout.create_cell(kind, "SG13_dev", {key: value for key, value in params.items()})
        trans = db.DCplxTrans(1, 0, flip, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.pads = self.shapes(cell, "metal1", trans)
        self.gates = self.shapes(cell, "gatpoly", trans)
        active = self.shapes(cell, "activ", trans)
        self.active = active[0] if active else None

    @staticmethod
    def shapes(cell, name, trans):
        region = db.Region(cell.begin_shapes_rec(layer[name]))
        region.merge()
        found = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
        return sorted(found, key=lambda item: (item.left, item.bottom))

    def strip(self, index):
        return self.pads[index].center().x


def mos(kind, x, y, w, l, ng=1, flip=False):
    return Device(kind, x, y, flip, w="%gu" % w, l="%gu" % l, ng=str(ng))


def gate_contact(gate, y_edge, up):
    """Poly from a gate's end to a contact row, with a Metal1 pad; the row's
    centre height. Gates under 0.36 um get a widened poly head."""
    sign = 1 if up else -1
    centre = gate.center().x
    half = max(gate.width() / 2, 0.18)
    box("gatpoly", centre - half, y_edge, centre + half, y_edge + sign * 0.62)
    row = y_edge + sign * 0.38
    contacts(centre - half + 0.07, row - 0.08, centre + half - 0.07, row + 0.08)
    pad = 0.13 if gate.width() < 1.0 else half - 0.02
    box("metal1", centre - pad, row - 0.13, centre + pad, row + 0.13)
    return row


def row_gates(devices, y_edge, up):
    """Gate contacts of a row of devices and one Metal1 strap along them."""
    gates = [gate for device in devices for gate in device.gates]
    row = 0
    for gate in gates:
        box("gatpoly", gate.left, y_edge, gate.right, y_edge + (REACH if up else -REACH))
        row = y_edge + (0.38 if up else -0.38)
        contacts(gate.left + 0.12, row - 0.08, gate.right - 0.12, row + 0.08)
    box("metal1", gates[0].left + 0.07, row - 0.13, gates[-1].right - 0.07, row + 0.13)
    return row


def dummy_to_rail(device, y_edge, rail_y, up):
    """A dummy's gates, sources and drains on one Metal1 plate to its rail."""
    for gate in device.gates:
        gate_contact(gate, y_edge, up)
    box("metal1", device.pads[0].left, y_edge - (0.1 if up else -0.1), device.pads[-1].right, rail_y)


# ------------------------------------------------------------------------------
# Resistor arrays: one Metal1 stub a head, links on Metal2 tracks
# ------------------------------------------------------------------------------

def tracks(links, first, step):
    """Greedy interval colouring: each link (x1, x2) gets the nearest free
    track. Returns the track heights in link order."""
    taken = []
    heights = []
    for x1, x2 in links:
        low, high = sorted((x1, x2))
        index = 0
        while any(index == used and not (high + 0.6 < a or low - 0.6 > b) for used, a, b in taken):
            index += 1
        taken.append((index, low, high))
        heights.append(first + index * step)
    return heights


def link(points, y_track):
    """Heads at (x, y) joined on one Metal2 track: Metal1 stubs and Via1s."""
    xs = [x for x, _ in points]
    for x, y in points:
        box("metal1", x - 0.13, y, x + 0.13, y_track)
        via1(x, y_track)
    hline("metal2", min(xs) - 0.15, max(xs) + 0.15, y_track)


# ------------------------------------------------------------------------------
# Floor plan, heights
# ------------------------------------------------------------------------------

RAIL = 2.0                      # vss rail along the bottom edge
FAR_TRACKS = 3
Y_NEAR = RAIL + 1.0 + TRACK * (FAR_TRACKS - 1) + 1.0 + 60.41
NEAR_TRACKS = 5
Y_SPECIAL = Y_NEAR + 0.45 + 1.0 + TRACK * NEAR_TRACKS + 0.4
Y_PAIR = Y_SPECIAL + 2.7        # pair row, active bottom
Y_PMOS = Y_PAIR + 16.0          # mirror row, active bottom
Y_VDD = Y_PMOS + 10.6           # vdd rail along the top edge, 2 um
TOP = Y_VDD + 2.3

LEFT = 3.0                      # first device column; vdd strap to its left
SMALL_X = 223.0                 # second stage and output
HZ_X = 275.5                    # hz stack from the MIM's top plate
BOD_X = 276.9                   # bod_n down the right edge
VSS_X = 278.5                   # vss up the right edge
WIDTH = 279.3

# ------------------------------------------------------------------------------
# NMOS pair: dummy, four wide units, the unit device, four wide units, dummy
# ------------------------------------------------------------------------------

x = LEFT
pair = []
for name in ["dummy", "m2a", "m2b", "m2c", "m2d", "m1", "m2e", "m2f", "m2g", "m2h", "dummy"]:
    if name == "dummy":
        device = mos("nmos", x, Y_PAIR, 10, 10)
    else:
        device = mos("nmos", x, Y_PAIR, 20, 10, 2)
    device.name = name
    pair.append(device)
    x = device.active.right + GAP
PAIR_RIGHT = pair[-1].active.right
units = pair[1:-1]
wide = [device for device in units if device.name != "m1"]
unit = pair[5]

# substrate tie above the row; dummies to it
RAIL_N = Y_PAIR + 11.0
tie(LEFT, RAIL_N, PAIR_RIGHT, RAIL_N + 0.6, False)
for device in (pair[0], pair[-1]):
    dummy_to_rail(device, Y_PAIR + 10.0, RAIL_N + 0.3, True)

# gates (tap) on one strap below the row
STRAP_N = row_gates(units, Y_PAIR, False)

# sources s1, s2 and drains pref over the row on Metal2; cmp up from the unit
S1_Y, S2_Y, PREF_Y, CMP_Y = Y_PAIR + 1.0, Y_PAIR + 3.0, Y_PAIR + 7.0, Y_PAIR + 9.0
for index in (0, 2):
    via1(unit.strip(index), S1_Y)
hline("metal2", unit.strip(0), unit.strip(2), S1_Y)
for device in wide:
    for index in (0, 2):
        via1(device.strip(index), S2_Y)
    via1(device.strip(1), PREF_Y)
hline("metal2", wide[0].strip(0), wide[-1].strip(2), S2_Y)
hline("metal2", wide[0].strip(1), wide[-1].strip(1), PREF_Y)
via1(unit.strip(1), CMP_Y)

# ------------------------------------------------------------------------------
# PMOS mirror: dummy, Xpd1, Xpo1, Xpo0, Xpd0, dummy (A B B A)
# ------------------------------------------------------------------------------

x = LEFT
mirror = []
for name in ["dummy", "pd1", "po1", "po0", "pd0", "dummy"]:
    if name == "dummy":
        device = mos("pmos", x, Y_PMOS, 10, 10)
    else:
        device = mos("pmos", x, Y_PMOS, 40, 10, 4)
    device.name = name
    mirror.append(device)
    x = device.active.right + GAP
pd1, po1, po0, pd0 = mirror[1:5]
MIRROR_RIGHT = mirror[-1].active.right

# well tie under the vdd rail; dummies and sources of the upper devices to it
tie(LEFT, Y_VDD + 0.4, WIDTH - 3.4, Y_VDD + 1.0, True)
box("metal1", 0, Y_VDD, WIDTH, Y_VDD + 2.0)
for device in (mirror[0], mirror[-1]):
    dummy_to_rail(device, Y_PMOS + 10.0, Y_VDD + 0.5, True)
for device in (pd1, po1):
    for index in (0, 2, 4):
        box("metal1", device.pads[index].left, Y_PMOS + 9.9, device.pads[index].right, Y_VDD + 0.5)

# gates (pref) on one strap below the row
STRAP_P = row_gates(mirror[1:5], Y_PMOS, False)

# inner nodes pd1 and po1, drains pref and cmp, on Metal2 over the row
PD1_Y, PO1_Y, PREF_P_Y, CMP_P_Y = Y_PMOS + 5.0, Y_PMOS + 7.0, Y_PMOS + 1.0, Y_PMOS + 3.0
for index in (1, 3):
    via1(pd1.strip(index), PD1_Y)
    via1(po1.strip(index), PO1_Y)
    via1(pd0.strip(index), PREF_P_Y)
    via1(po0.strip(index), CMP_P_Y)
for index in (0, 2, 4):
    via1(pd0.strip(index), PD1_Y)
    via1(po0.strip(index), PO1_Y)
hline("metal2", pd1.strip(1), pd0.strip(4), PD1_Y)
hline("metal2", po1.strip(1), po0.strip(4), PO1_Y)
hline("metal2", pd0.strip(1), pd0.strip(3), PREF_P_Y)
hline("metal2", po0.strip(1), po0.strip(3), CMP_P_Y)
box("nwell", LEFT - 0.5, Y_PMOS - 1.0, SMALL_X - 1.0, TOP)
box("psd", LEFT - 0.18, Y_PMOS - 0.3, MIRROR_RIGHT + 0.18, Y_PMOS + 10.3)

# ------------------------------------------------------------------------------
# Between the rows: cmp and pref on Metal1, to the second stage
# ------------------------------------------------------------------------------

CMP_LINE = Y_PAIR + 12.55
PREF_LINE = Y_PAIR + 13.45
CMP_X = po0.strip(1)
PREF_UP_X = wide[-1].strip(1)
PREF_DOWN_X = pd0.strip(1)

vline("metal2", unit.strip(1), CMP_Y, CMP_LINE)
via1(unit.strip(1), CMP_LINE)
vline("metal2", CMP_X, CMP_LINE, CMP_P_Y)
via1(CMP_X, CMP_LINE)
vline("metal2", PREF_UP_X, PREF_Y, PREF_LINE)
via1(PREF_UP_X, PREF_LINE)
vline("metal2", PREF_DOWN_X, PREF_LINE, PREF_P_Y)
via1(PREF_DOWN_X, PREF_LINE)
via1(PREF_DOWN_X, STRAP_P)

# ------------------------------------------------------------------------------
# rhigh divider: dummy, 38 interleaved units, Xrt23, Xrb0, Xrh, dummy
# ------------------------------------------------------------------------------

# Xrt0..Xrt22 rise to the right and Xrb15..Xrb1 fall to it, evenly mixed, so
# both groups share one centroid; the tap and dh units sit by the pair's unit.
order = []
upper, lower = 0, 15
for column in range(38):
    if (column + 1) * 23 / 38 > upper + 0.5 and upper < 23 or lower == 0:
        order.append("rt%d" % upper)
        upper += 1
    else:
        order.append("rb%d" % lower)
        lower -= 1
order = ["dummy"] + order + ["rt23", "rb0", "rh", "dummy"]
LENGTH = {"rt23": 60.0, "rh": 50.6}
chain = ["rt%d" % index for index in range(24)] + ["rb%d" % index for index in range(16)] + ["rh"]

rhigh = {}
for column, name in enumerate(order):
    length = LENGTH.get(name, 44.0)
    x = LEFT + column * RHIGH_PITCH
    device = Device("rhigh", x, Y_NEAR - length, w="2u", l="%gu" % length, b="0")
    device.name = name
    device.near = (x + 1.0, Y_NEAR + 0.28)
    device.far = (x + 1.0, Y_NEAR - length - 0.28)
    rhigh.setdefault(name, []).append(device)
RHIGH_RIGHT = LEFT + (len(order) - 1) * RHIGH_PITCH + 2.0

# links alternate far and near along the chain; vdd, tap, dh and vss at the ends
near, far = [], []
for index in range(len(chain) - 1):
    this, after = rhigh[chain[index]][0], rhigh[chain[index + 1]][0]
    (far if index % 2 == 0 else near).append((chain[index + 1], [this.far, after.far] if index % 2 == 0
                                                                 else [this.near, after.near]))
rt0, rh, rt23, rb0 = rhigh["rt0"][0], rhigh["rh"][0], rhigh["rt23"][0], rhigh["rb0"][0]
near = [item for item in near if item[0] != "rb0"]
near.append(("vdd", [(1.05, None), rt0.near]))

# ------------------------------------------------------------------------------
# rppd R1 and R2: dummy, 25 interleaved units, dummy; heads at the near end
# ------------------------------------------------------------------------------

RPPD_X = RHIGH_RIGHT + 6.4
rorder = []
first, second = 0, 16
for column in range(25):
    if (column + 1) * 8 / 25 > first + 0.5 and first < 8:
        rorder.append("ra%d" % first)
        first += 1
    else:
        rorder.append("rc%d" % second)
        second -= 1
rorder = ["dummy"] + rorder + ["dummy"]
rchain = ["ra%d" % index for index in range(8)] + ["rc%d" % index for index in range(17)]

rppd = {}
for column, name in enumerate(rorder):
    x = RPPD_X + column * RPPD_PITCH
    device = Device("rppd", x, Y_NEAR, True, w="0.5u", l="42u", b="3")
    device.name = name
    device.heads = [(x + 0.25, Y_NEAR + 0.29), (x + 2.29, Y_NEAR + 0.30)]
    rppd.setdefault(name, []).append(device)
RPPD_RIGHT = RPPD_X + (len(rorder) - 1) * RPPD_PITCH + 2.54

GAP_VSS = RHIGH_RIGHT + 1.0     # vss down the gap between the arrays
for index in range(len(rchain) - 1):
    this, after = rppd[rchain[index]][0], rppd[rchain[index + 1]][0]
    if rchain[index + 1] != "rc0":
        near.append((rchain[index + 1], [this.heads[1], after.heads[0]]))
near.append(("vss", [rppd["rc16"][0].heads[1], (GAP_VSS, None)]))
near.append(("vss", rppd["dummy"][0].heads + [(GAP_VSS, None)]))

# ------------------------------------------------------------------------------
# Tracks over the resistor heads
# ------------------------------------------------------------------------------

near_heights = tracks([(min(x for x, _ in points), max(x for x, _ in points)) for _, points in near],
                      Y_NEAR + 0.45 + 1.0, TRACK)
assert max(near_heights) < Y_SPECIAL - 0.5, "too many near tracks"
for (name, points), height in zip(near, near_heights):
    link([point for point in points if point[1] is not None], height)
    hline("metal2", min(x for x, _ in points) - 0.15, max(x for x, _ in points) + 0.15, height)
    for x, y in points:
        if y is None and name == "vss":
            via1(x, height)
    if name == "rh":
        DH_Y = height

far_heights = tracks([(min(x for x, _ in points), max(x for x, _ in points)) for _, points in far],
                     Y_NEAR - 60.41 - 1.0, -TRACK)
assert min(far_heights) > RAIL + 0.8, "too many far tracks"
for (name, points), height in zip(far, far_heights):
    link(points, height)

# vdd down the left edge to its track
vdd_track = near_heights[[name for name, _ in near].index("vdd")]
box("metal2", 0.3, vdd_track - 0.15, 1.8, Y_VDD + 1.0)
cuts("via1", 0.4, Y_VDD + 0.1, 1.7, Y_VDD + 0.9, 0.19, 0.22)

# vss of the divider's bottom unit, and the dummies
box("metal1", rh.far[0] - 0.13, RAIL, rh.far[0] + 0.13, rh.far[1])
box("metal1", 0, 0, WIDTH, RAIL)
left, right = rhigh["dummy"]
box("metal1", 2.1, RAIL, 2.4, left.near[1] + 0.13)
for y in (left.near[1], left.far[1]):
    box("metal1", 2.1, y - 0.13, left.near[0], y + 0.13)
box("metal1", GAP_VSS - 0.4, RAIL, GAP_VSS + 0.4, max(near_heights) + 0.2)
for y in (right.near[1], right.far[1]):
    box("metal1", right.near[0], y - 0.13, GAP_VSS, y + 0.13)
rdummy = rppd["dummy"][1]
box("metal1", rdummy.heads[0][0] - 0.23, Y_NEAR + 0.13, VSS_X, Y_NEAR + 0.45)

# ------------------------------------------------------------------------------
# Tap, s1 and s2 up to the pair
# ------------------------------------------------------------------------------

tap_x = (rt23.near[0] + rb0.near[0]) / 2
link([rt23.near, rb0.near], Y_SPECIAL)
vline("metal2", tap_x, Y_SPECIAL, STRAP_N)
via1(tap_x, STRAP_N)

s1_x = unit.strip(2)
s1_heads = [rppd["ra7"][0].heads[1], rppd["rc0"][0].heads[0]]
link(s1_heads, Y_SPECIAL)
hline("metal2", s1_x, max(x for x, _ in s1_heads), Y_SPECIAL)
vline("metal2", s1_x, Y_SPECIAL, S1_Y)
via1(s1_x, S1_Y)

s2_head = rppd["ra0"][0].heads[0]
S2_VIA = Y_PAIR - 2.0
box("metal1", s2_head[0] - 0.13, s2_head[1], s2_head[0] + 0.13, S2_VIA)
via1(s2_head[0], S2_VIA)
vline("metal2", s2_head[0], S2_VIA, S2_Y)

# ------------------------------------------------------------------------------
# Hysteresis switch in the gap, by the tap
# ------------------------------------------------------------------------------

BOD_LINE = Y_PAIR - 1.2
hys = mos("nmos", GAP_VSS + 1.4, Y_NEAR - 6.0, 4, 0.5)
tie(GAP_VSS - 0.4, Y_NEAR - 6.0, GAP_VSS + 0.4, Y_NEAR - 2.0, False)
box("metal1", GAP_VSS, hys.pads[0].bottom, hys.pads[0].right, hys.pads[0].top)
gate_row = gate_contact(hys.gates[0], hys.active.top + 0.18, True)
gate_x = hys.gates[0].center().x
box("metal1", gate_x - 0.13, gate_row, gate_x + 0.13, BOD_LINE + 0.15)
dh_x = hys.strip(1)
box("metal1", dh_x - 0.08, hys.active.top, dh_x + 0.08, DH_Y)
via1(dh_x, DH_Y)
hline("metal2", rhigh["rh"][0].near[0], dh_x + 0.15, DH_Y)

# bod_n from the right edge under the pair
hline("metal1", gate_x - 0.13, BOD_X + 0.15, BOD_LINE)
via1(BOD_X, BOD_LINE)

# ------------------------------------------------------------------------------
# Second stage, start-up hold and output
# ------------------------------------------------------------------------------

SMALL_VSS = Y_PAIR - 0.2
N_ROW = Y_PAIR + 1.0
P_TOP = Y_VDD - 1.1
tie(SMALL_X, SMALL_VSS + 0.1, WIDTH - 3.4, SMALL_VSS + 0.5, False)
box("metal1", SMALL_X, SMALL_VSS, WIDTH, SMALL_VSS + 0.6)
box("metal1", VSS_X - 0.75, 0, VSS_X + 0.75, SMALL_VSS + 0.6)

# channel tracks on Metal1, terminals up and down on Metal2
CHANNEL = {"nb": Y_PAIR + 7.0, "out2": Y_PAIR + 7.8, "hz": Y_PAIR + 8.6, "ob1": Y_PAIR + 9.4,
           "ob2": Y_PAIR + 10.2, "bod_n": Y_PAIR + 11.0, "cmp": CMP_LINE, "pref": PREF_LINE,
           "hzb": PREF_LINE + 0.8}
ends = {name: [] for name in CHANNEL}


def terminal(net, x, y):
    """A strip or gate pad at (x, y) to its channel track."""
    via1(x, y)
    vline("metal2", x, y, CHANNEL[net])
    via1(x, CHANNEL[net])
    ends[net].append(x)


def small(kind, x, w, l, gate, drain, source_rail=True):
    up = kind == "nmos"
    y = N_ROW if up else P_TOP - w
    device = mos(kind, x, y, w, l)
    edge = device.active.top + 0.18 if up else device.active.bottom - 0.18
    row = gate_contact(device.gates[0], edge, up)
    centre = device.gates[0].center().x
    if l < 1.0:
        # short gates: the pad steps left, clear of the drain's Metal2
        box("metal1", centre - 0.6, row - 0.13, centre, row + 0.13)
        gate_x = centre - 0.47
    else:
        gate_x = centre
    box("metal1", gate_x - 0.13, row - 0.2, gate_x + 0.13, row + 0.2)
    terminal(gate, gate_x, row)
    if drain:
        terminal(drain, device.strip(1), device.active.center().y)
    if source_rail:
        source = device.pads[0]
        rail = SMALL_VSS + 0.3 if up else Y_VDD + 0.5
        box("metal1", source.left, device.active.center().y, source.right, rail)
    return device


x = SMALL_X + 0.6
n3 = small("nmos", x, 1, 5, "nb", "nb")
n2 = small("nmos", n3.active.right + 1.2, 1, 5, "nb", "out2")
nz1 = small("nmos", n2.active.right + 1.2, 0.5, 10, "nb", None)
nz0 = small("nmos", nz1.active.right + GAP, 0.5, 10, "nb", "hz", source_rail=False)
box("metal1", nz1.pads[1].left, N_ROW, nz0.pads[0].right, N_ROW + 0.4)
nh = small("nmos", nz0.active.right + 1.2, 4, 0.5, "hz", "out2")
i1n = small("nmos", nh.active.right + 1.2, 0.3, 4, "out2", "ob1")
i2n = small("nmos", i1n.active.right + 1.2, 0.3, 0.13, "ob1", "ob2")
i3n = small("nmos", i2n.active.right + 1.2, 0.5, 0.13, "ob2", "bod_n")
hin = small("nmos", i3n.active.right + 1.2, 0.3, 0.5, "hz", "hzb")
assert hin.active.right + 1.0 < HZ_X, "output row runs into the hz stack"

p3 = small("pmos", x, 1, 1, "pref", "nb")
p2 = small("pmos", p3.active.right + 1.2, 1, 1, "cmp", "out2")
i1p = small("pmos", p2.active.right + 1.2, 0.3, 4, "out2", "ob1")
i2p = small("pmos", i1p.active.right + 1.2, 0.5, 0.13, "ob1", "ob2")
i3p = small("pmos", i2p.active.right + 1.2, 1, 0.13, "ob2", "bod_n")
hip = small("pmos", i3p.active.right + 1.2, 0.3, 0.5, "hz", "hzb")

# pull-down of pref: its far strip down to the vss rail under the NMOS row
ps = small("pmos", hip.active.right + 1.2, 1, 1, "hzb", "pref", source_rail=False)
ps_vss = ps.strip(0)
via1(ps_vss, ps.active.center().y)
vline("metal2", ps_vss, SMALL_VSS + 0.3, ps.active.center().y)
via1(ps_vss, SMALL_VSS + 0.3)
box("nwell", SMALL_X - 1.0, P_TOP - 2.5, WIDTH - 3.0, TOP)

# start-up hold MIM over the output row: bottom plate vdd, top plate hz
mim_x, mim_y = 262.0, Y_PAIR + 14.0
Device("cmim", mim_x, mim_y, w="8u", l="8u")
box("metal5", mim_x + 2.5, mim_y + 8.0, mim_x + 4.5, Y_VDD + 1.35)
via(mim_x + 3.5, Y_VDD + 1.0, 1, 5, 0.7)
box("topmetal1", mim_x + 6.0, mim_y + 3.0, HZ_X + 1.0, mim_y + 5.0)
box("topmetal1", HZ_X - 1.0, CHANNEL["hz"] - 1.0, HZ_X + 1.0, mim_y + 5.0)
via(HZ_X, CHANNEL["hz"], 1, 5, 0.7)
cuts("topvia1", HZ_X - 0.35, CHANNEL["hz"] - 0.35, HZ_X + 0.35, CHANNEL["hz"] + 0.35, 0.42, 0.42)

# channel tracks, with the lines from the pair and the mirror
extra = {"cmp": [CMP_X, unit.strip(1)], "pref": [PREF_DOWN_X, PREF_UP_X], "bod_n": [BOD_X], "hz": [HZ_X]}
for net, y in CHANNEL.items():
    xs = ends[net] + extra.get(net, [])
    hline("metal1", min(xs) - 0.15, max(xs) + 0.15, y)
vline("metal2", BOD_X, BOD_LINE, CHANNEL["bod_n"])
via1(BOD_X, CHANNEL["bod_n"])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

hline("metal2", BOD_X, WIDTH, Y_PAIR + 2.0)
label("bod_n", WIDTH - 0.2, Y_PAIR + 2.0, "metal2")
label("vdd", 1.0, Y_VDD + 1.0)
label("vss", 1.0, 1.0)

layout.write(sys.argv[1])
