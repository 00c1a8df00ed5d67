#!/usr/bin/env python3
# ==============================================================================
# por_out.py  Layout of the output logic, written as GDS
# ==============================================================================
# Run as: python3 layout/por_out.py OUT.gds, with the klayout module and PDK_ROOT.

import os
import sys

import klayout.db as db

# the kit's PCells, for the MIM units; KLayout's own run loads them itself
if "SG13_dev" not in db.Library.library_names():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401,E402

# ------------------------------------------------------------------------------
# Layers, GDS numbers from the layer properties of the kit's KLayout technology
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0),    "gatpoly": (5, 0),   "cont": (6, 0),       "psd": (14, 0),
    "nwell": (31, 0),   "metal1": (8, 0),    "metal1_pin": (8, 2), "via1": (19, 0),
    "metal2": (10, 0),  "metal2_pin": (10, 2), "via2": (29, 0),    "metal3": (30, 0),
    "via3": (49, 0),    "metal4": (50, 0),   "via4": (66, 0),      "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

GRID = 0.005
END = 0.34           # active end to gate: enclosure, contact and gate space
NARROW_END = 0.45    # widened contact end to gate, poly to active space
SHARED = 0.38        # least diffusion between gates
COLUMN = 0.54        # least pitch of the Metal1 lines down to the channel
STRIP_GAP = 0.6      # active to active between strips
HEAD = 0.30          # gate contact head, poly
TRACK = 0.6          # channel track pitch, Metal2
MIM_GAP = 2.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("por_out")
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


def via1(x, y):
    box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cuts("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.22)


VIAS = [("via1", "metal1", "metal2"), ("via2", "metal2", "metal3"),
        ("via3", "metal3", "metal4"), ("via4", "metal4", "metal5")]


def stack(x, y, low, high, size=0.7):
    """Via stack centred at (x, y) from metal number low to high, with pads."""
    half = size / 2
    for cut, below, above in VIAS[low - 1:high - 1]:
        box(below, x - half, y - half, x + half, y + half)
        box(above, x - half, y - half, x + half, y + half)
        cuts(cut, x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06, 0.19, 0.29)


def label(name, x, y, metal="metal1"):
    pin = metal + "_pin"
    box(pin, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer[pin]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def tap_rail(x1, x2, y, pmos_well):
    """Substrate tie (P+) or well tie (N+) rail, 0.5 um tall, with Metal1."""
    box("activ", x1, y, x2, y + 0.5)
    if not pmos_well:
        box("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.53)
    contacts(x1 + 0.07, y + 0.17, x2 - 0.07, y + 0.33)
    box("metal1", x1 + 0.02, y + 0.12, x2 - 0.02, y + 0.38)


# ------------------------------------------------------------------------------
# Devices: one active strip each, series and parallel gates sharing diffusion
# ------------------------------------------------------------------------------
# name, width, gates as (net, length), diffusions from the left; None is an
# inner node of a series stack, left without contact

PMOS = [
    ("bdb_p",  0.5, [("bod_n", 0.13)],                                  ["bod_b", "vdd"]),
    ("dly_p",  1.0, [("sch_n", 0.13), ("bod_b", 0.13)],                 ["empty_n", "vdd", "empty_n"]),
    ("emp_p1", 0.3, [("empty_n", 0.5)],                                 ["empty", "vdd"]),
    ("emp_p2", 0.5, [("empty", 0.13)],                                  ["empty_sn", "vdd"]),
    ("clr_p",  1.0, [("empty_sn", 0.13), ("bod_n", 0.13)],              ["vdd", None, "clear"]),
    ("hld_p",  1.0, [("clear", 0.13), ("hold_n", 0.13)],                ["vdd", None, "hold"]),
    ("hdn_p",  1.0, [("bod_n", 0.13), ("hold", 0.13)],                  ["vdd", None, "hold_n"]),
    ("dis_p",  1.0, [("hold_n", 0.13)],                                 ["dis", "vdd"]),
    ("rst_p",  1.0, [("wake", 0.13), ("dis", 0.13), ("sch_n", 0.13)],   ["vdd", None, None, "ready"]),
    ("buf1_p", 1.0, [("ready", 0.13)],                                  ["ready_n", "vdd"]),
    ("buf2_p", 4.0, [("ready_n", 0.13)],                                ["por_n", "vdd"]),
    ("drn_p",  0.3, [("drop", 0.13)],                                   ["drop_n", "vdd"]),
]

# in their own well, at vmem
MEMORY = [
    ("mem_d",  2.0, [("vmem", 0.5)],                                    ["vdd", "vmem"]),
    ("drp_p",  1.0, [("vdd", 0.5)],                                     ["drop", "vmem"]),
]

# Xbuf2_w is drawn as four fingers of 2.5 um, which LVS merges into its 10 um
NMOS = [
    ("drp_r",  0.15, [("vdd", 10.0)] * 4,                               ["drop", None, None, None, "vss"]),
    ("drp_s",  0.15, [("nbias", 10.0)],                                 ["drp_s", "vss"]),
    ("drp_c",  0.5, [("drop_n", 0.13)],                                 ["drop", "drp_s"]),
    ("drn_n",  0.3, [("drop", 0.13)],                                   ["drop_n", "vss"]),
    ("drp_o",  2.0, [("drop", 0.13)],                                   ["por_n", "vss"]),
    ("bdb_n",  0.3, [("bod_n", 0.13)],                                  ["bod_b", "vss"]),
    ("dly_n",  0.5, [("sch_n", 0.13), ("bod_b", 0.13)] + [("nbias", 10.0)] * 4,
     ["empty_n", None, None, None, None, None, "vss"]),
    ("emp_n1", 0.3, [("empty_n", 0.5)],                                 ["empty", "vss"]),
    ("emp_n2", 0.3, [("empty", 0.13)],                                  ["empty_sn", "vss"]),
    ("clr_n",  0.5, [("empty_sn", 0.13), ("bod_n", 0.13), ("drop", 0.13)], ["clear", "vss", "clear", "vss"]),
    ("hld_n",  0.5, [("clear", 0.13), ("hold_n", 0.13)],                ["hold", "vss", "hold"]),
    ("hdn_n1", 0.5, [("bod_n", 0.13)],                                  ["hold_n", "vss"]),
    ("hdn_n2", 1.0, [("hold", 0.13), ("drop", 0.13)],                   ["hold_n", "vss", "hold_n"]),
    ("dis_n",  0.5, [("hold_n", 0.13)],                                 ["dis", "vss"]),
    ("wake_n", 0.5, [("hold_n", 0.13)],                                 ["wake", "vss"]),
    ("rst_n0", 1.0, [("wake", 0.13)],                                   ["ready", "vss"]),
    ("rst_n1", 0.5, [("dis", 0.13), ("sch_n", 0.13)],                   ["ready", "vss", "ready"]),
    ("buf1_n", 0.5, [("ready", 0.13)],                                  ["ready_n", "vss"]),
    ("buf2_n", 2.0, [("ready_n", 0.13)],                                ["por_n", "vss"]),
    ("buf2_w", 2.5, [("wake", 0.13)] * 4,                               ["por_n", "vss", "por_n", "vss", "por_n"]),
]

# MIMs: name, side, top plate, bottom plate
MIMS = [
    ("dly_c",  16.0, "empty_n", "vdd"),
    ("wake_c", 12.0, "wake",    "vdd"),
    ("hld_c",   8.0, "hold",    "vdd"),
    ("hdn_c",   4.0, "hold_n",  "vss"),
    ("mem_c",  20.0, "vmem",    "vss"),
]

# channel tracks from the top
TRACKS = ["vdd", "vmem", "drop", "drop_n", "bod_b", "bod_n", "sch_n", "empty_n", "empty",
          "empty_sn", "clear", "hold", "hold_n", "dis", "wake", "ready", "ready_n", "por_n",
          "drp_s", "nbias"]
PORTS = ["nbias", "bod_n", "sch_n", "dis", "por_n"]


def plan(x, gates, diffusions, narrow):
    """Gate spans of a strip from x, and its right end.

    Contacted diffusions keep COLUMN from every gate's centre, so that every
    terminal can run to the channel on Metal1 beside its neighbours."""
    lengths = [length for _, length in gates]
    end = NARROW_END if narrow else END
    left = x + max(end, COLUMN + 0.15 - lengths[0] / 2)
    spans = []
    for index, length in enumerate(lengths):
        spans.append((left, left + length))
        if index + 1 < len(lengths):
            following = lengths[index + 1]
            if diffusions[index + 1] is None:
                shared = max(SHARED, COLUMN - (length + following) / 2)
            else:
                shared = max(SHARED, 2 * COLUMN - min(length, following))
            left += length + shared
    right = spans[-1][1] + max(end, COLUMN + 0.15 - lengths[-1] / 2)
    return spans, right


terminals = []   # (x, y at the device, net, to its rail)


def device(x, row, width, gates, diffusions, pmos):
    """One strip at x. PMOS hang from row upwards with heads below, NMOS
    hang from row downwards with heads above. Returns the right end."""
    narrow = width < 0.3
    spans, right = plan(x, gates, diffusions, narrow)
    y1, y2 = (row, row + width) if pmos else (row - width, row)
    box("activ", x, y1, right, y2)

    # diffusions: supply to the rail, others to the channel
    centres = [x + 0.15] + [(spans[index][1] + spans[index + 1][0]) / 2
                            for index in range(len(spans) - 1)] + [right - 0.15]
    for centre, net in zip(centres, diffusions):
        if net is None:
            continue
        if narrow:
            low = row - 0.30
            box("activ", centre - 0.15, low, centre + 0.15, row)
            contacts(centre - 0.08, low + 0.07, centre + 0.08, row - 0.07)
            pad = (low + 0.02, row - 0.02)
        else:
            contacts(centre - 0.08, y1 + 0.07, centre + 0.08, y2 - 0.07)
            pad = (y1 + 0.02, y2 - 0.02)
        box("metal1", centre - 0.13, pad[0], centre + 0.13, pad[1])
        rail = net in ("vdd", "vss")
        terminals.append((centre, pad[1] if pmos == rail else pad[0], net, rail))

    # gates, contact heads on the channel side
    for (x1, x2), (net, _) in zip(spans, gates):
        centre = (x1 + x2) / 2
        half = max(x2 - x1, HEAD) / 2
        if pmos:
            box("gatpoly", x1, row - 0.55, x2, y2 + 0.18)
            head = (row - 0.55, row - 0.25)
        else:
            box("gatpoly", x1, y1 - 0.18, x2, row + 0.55)
            head = (row + 0.25, row + 0.55)
        box("gatpoly", centre - half, head[0], centre + half, head[1])
        contacts(centre - 0.08, head[0] + 0.07, centre + 0.08, head[1] - 0.07)
        box("metal1", centre - 0.13, head[0] + 0.02, centre + 0.13, head[1] - 0.02)
        terminals.append((centre, head[0] + 0.02 if pmos else head[1] - 0.02, net, False))
    return right


# ------------------------------------------------------------------------------
# Floor plan: PMOS row over the channel on the left, NMOS row under it on the
# right, MIMs in a row at the bottom; vdd along the top and left edges, vss
# along the bottom of the devices
# ------------------------------------------------------------------------------

COLUMN_X = 0.0               # vdd column, Metal1
pmos_row = 0.0
rail_vdd = pmos_row + 4.0 + 0.8
first_track = pmos_row - 1.3
track_y = {net: first_track - index * TRACK for index, net in enumerate(TRACKS)}
nmos_row = track_y[TRACKS[-1]] - 1.3
rail_vss = nmos_row - 2.5 - 1.2

# PMOS at vdd, then the vmem well
x = 2.5
well_left = x - 1.0
for name, width, gates, diffusions in PMOS:
    x = device(x, pmos_row, width, gates, diffusions, True) + STRIP_GAP
well_right = x - STRIP_GAP + 1.0
box("psd", well_left + 0.82, pmos_row - 0.3, well_right - 0.82, pmos_row + 4.3)
box("nwell", well_left, pmos_row - 1.0, well_right, rail_vdd + 0.81)
tap_rail(well_left + 0.5, well_right - 0.5, rail_vdd, True)

memory_left = well_right + 2.0
x = memory_left + 1.0
for name, width, gates, diffusions in MEMORY:
    x = device(x, pmos_row, width, gates, diffusions, True) + STRIP_GAP

box("psd", memory_left + 0.82, pmos_row - 0.3, x - STRIP_GAP + 0.18, pmos_row + 2.3)

# vmem well tie, outside the P+ implant
x += 0.2
box("activ", x, pmos_row, x + 0.3, pmos_row + 0.5)
contacts(x + 0.07, pmos_row + 0.07, x + 0.23, pmos_row + 0.43)
box("metal1", x + 0.02, pmos_row + 0.02, x + 0.28, pmos_row + 0.48)
terminals.append((x + 0.15, pmos_row + 0.02, "vmem", False))
memory_right = x + 0.3 + 1.0
box("nwell", memory_left, pmos_row - 1.0, memory_right, pmos_row + 3.0)

# NMOS
x = memory_right + 2.0
nmos_left = x
for name, width, gates, diffusions in NMOS:
    x = device(x, nmos_row, width, gates, diffusions, False) + STRIP_GAP
devices_right = x

# ------------------------------------------------------------------------------
# MIMs below the vss rail, tops aligned
# ------------------------------------------------------------------------------

mim_top = rail_vss - 1.5
x = 2.0
plates = []
for name, side, plate, bottom in MIMS:
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % side, "l": "%gu" % side})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, mim_top - side))))
    plates.append((x, side, plate, bottom))
    x += side + MIM_GAP
right_edge = max(x, devices_right) + 1.0
mim_low = mim_top - max(side for _, side, _, _ in MIMS) - 0.6

# ------------------------------------------------------------------------------
# Rails and the vdd column
# ------------------------------------------------------------------------------

box("metal1", COLUMN_X, mim_low - 2.2, COLUMN_X + 1.0, rail_vdd + 0.38)
box("metal1", COLUMN_X, rail_vdd + 0.12, right_edge, rail_vdd + 0.38)
tap_rail(2.0, right_edge, rail_vss, False)

# ------------------------------------------------------------------------------
# Terminals to the rails and the channel
# ------------------------------------------------------------------------------

reach = {net: [] for net in TRACKS}
for x, y, net, rail in terminals:
    if net == "vdd" and rail:
        box("metal1", x - 0.13, y, x + 0.13, rail_vdd + 0.38)
    elif net == "vss":
        box("metal1", x - 0.13, rail_vss + 0.12, x + 0.13, y)
    else:
        target = track_y[net]
        box("metal1", x - 0.13, y, x + 0.13, target)
        via1(x, target)
        reach[net].append(x)

# vdd track from the column
via1(COLUMN_X + 0.5, track_y["vdd"])
reach["vdd"].append(COLUMN_X + 0.5)

# ------------------------------------------------------------------------------
# MIM plates: tops up to the channel on TopMetal1, bottoms to vdd and vss
# ------------------------------------------------------------------------------

strap_y = mim_low - 1.2
for x, side, plate, bottom in plates:
    centre = x + side / 2
    target = track_y[plate]
    box("metal2", centre - 0.15, target - 0.15, centre + 0.15, target + 0.15)
    cuts("via2", centre - 0.095, target - 0.095, centre + 0.095, target + 0.095, 0.19, 0.29)
    stack(centre, target, 3, 5, 0.7)
    box("metal5", centre - 0.45, target - 0.45, centre + 0.45, target + 0.45)
    cuts("topvia1", centre - 0.21, target - 0.21, centre + 0.21, target + 0.21, 0.42, 0.42)
    box("topmetal1", centre - 1.0, mim_top - side / 2, centre + 1.0, target + 1.0)
    reach[plate].append(centre)
    if bottom == "vdd":
        box("metal5", x - 0.6, strap_y - 0.5, x + side + 0.6, mim_top - side)
    else:
        box("metal5", x - 0.6, mim_top, x + side + 0.6, rail_vss + 0.25)
        for index in range(int(side // 3) + 1):
            stack(x + 0.6 + index * (side - 1.2) / max(1, int(side // 3)), rail_vss + 0.25, 1, 5, 0.7)
vdd_plates = [entry for entry in plates if entry[3] == "vdd"]
strap_right = vdd_plates[-1][0] + vdd_plates[-1][1] + 0.6
box("metal5", COLUMN_X, strap_y - 0.5, strap_right, strap_y + 0.5)
stack(COLUMN_X + 0.5, strap_y, 1, 5, 0.7)

# ------------------------------------------------------------------------------
# Channel tracks; signal ports out to the right edge
# ------------------------------------------------------------------------------

for net in TRACKS:
    if not reach[net]:
        raise SystemExit(f"track {net} has no terminal")
    high = right_edge if net in PORTS else max(reach[net]) + 0.15
    y = track_y[net]
    box("metal2", min(reach[net]) - 0.15, y - 0.15, high, y + 0.15)
    if net in PORTS:
        label(net, right_edge - 0.2, y, "metal2")

label("vdd", right_edge / 2, rail_vdd + 0.25)
label("vss", right_edge / 2, rail_vss + 0.25)

layout.write(sys.argv[1])
