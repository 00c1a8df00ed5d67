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
END = 0.45           # active end to gate, room for a widened contact
SHARED = 0.38        # least diffusion between gates
COLUMN = 0.54        # least pitch of the Metal1 lines down to the channel
STRIP_GAP = 0.6      # active to active between strips
HEAD = 0.30          # gate contact head, poly
TRACK = 0.8          # channel track pitch, Metal2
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
# A cell is a column of PMOS strips over the channel and NMOS strips under it,
# both from one left edge, so that a gate or drain of one net on both sides
# meets in one Metal1 line across the channel. A strip is name, width, gates
# as (net, length), diffusions from the left; None is an inner node of a
# series stack, left without contact. Wide and parallel devices are drawn as
# fingers, which LVS merges.

MEMORY = [
    ("drp_p",  1.0, [("vdd", 0.5)],                                     ["drop", "vmem"]),
    ("mem_d",  2.0, [("vmem", 0.5)],                                    ["vmem", "vdd"]),
]

CELLS = [
    ("memory", [],
     [("drp_c",  0.5, [("drop_n", 0.13)],                               ["drop", "drp_s"]),
      ("drp_o",  2.0, [("drop", 0.13)],                                 ["vss", "por_n"])]),
    ("drn",
     [("drn_p",  0.3, [("drop", 0.13)],                                 ["drop_n", "vdd"])],
     [("drn_n",  0.3, [("drop", 0.13)],                                 ["drop_n", "vss"])]),
    ("hdn",
     [("hdn_p",  1.0, [("bod_n", 0.13), ("hold", 0.13)],                ["vdd", None, "hold_n"])],
     [("hdn_n",  0.5, [("bod_n", 0.13), ("hold", 0.13), ("hold", 0.13), ("drop", 0.13), ("drop", 0.13)],
       ["hold_n", "vss", "hold_n", "vss", "hold_n", "vss"])]),
    ("hld",
     [("hld_p",  1.0, [("clear", 0.13), ("hold_n", 0.13)],              ["vdd", None, "hold"])],
     [("hld_n",  0.5, [("clear", 0.13), ("hold_n", 0.13)],              ["hold", "vss", "hold"])]),
    ("clr",
     [("clr_p",  1.0, [("empty_sn", 0.13), ("bod_n", 0.13)],            ["vdd", None, "clear"])],
     [("clr_n",  0.5, [("empty_sn", 0.13), ("bod_n", 0.13), ("drop", 0.13)], ["clear", "vss", "clear", "vss"])]),
    ("emp2",
     [("emp_p2", 0.5, [("empty", 0.13)],                                ["empty_sn", "vdd"])],
     [("emp_n2", 0.3, [("empty", 0.13)],                                ["empty_sn", "vss"])]),
    ("emp1",
     [("emp_p1", 0.3, [("empty_n", 0.5)],                               ["empty", "vdd"])],
     [("emp_n1", 0.3, [("empty_n", 0.5)],                               ["empty", "vss"])]),
    ("dly",
     [("dly_p",  1.0, [("sch_n", 0.13), ("bod_b", 0.13)],               ["vdd", "empty_n", "vdd"])],
     [("dly_n",  0.5, [("sch_n", 0.13), ("bod_b", 0.13)],               ["empty_n", None, "dly_a"])]),
    ("bdb",
     [("bdb_p",  0.5, [("bod_n", 0.13)],                                ["bod_b", "vdd"])],
     [("bdb_n",  0.3, [("bod_n", 0.13)],                                ["bod_b", "vss"])]),
    ("drive",
     [("dis_p",  1.0, [("hold_n", 0.13)],                               ["dis", "vdd"])],
     [("dis_n",  0.5, [("hold_n", 0.13), ("hold_n", 0.13)],             ["dis", "vss", "wake"])]),
    ("rst",
     [("rst_p",  1.0, [("wake", 0.13), ("dis", 0.13), ("sch_n", 0.13)], ["vdd", None, None, "ready"])],
     [("rst_n",  0.5, [("wake", 0.13), ("dis", 0.13), ("sch_n", 0.13), ("wake", 0.13)],
       ["vss", "ready", "vss", "ready", "vss"])]),
    ("buf1",
     [("buf1_p", 1.0, [("ready", 0.13)],                                ["vdd", "ready_n"])],
     [("buf1_n", 0.5, [("ready", 0.13)],                                ["vss", "ready_n"])]),
    ("buf2",
     [("buf2_p", 2.0, [("ready_n", 0.13)] * 2,                          ["vdd", "por_n", "vdd"])],
     [("buf2_n", 2.0, [("ready_n", 0.13)] + [("wake", 0.13)] * 5,
       ["vss", "por_n", "vss", "por_n", "vss", "por_n", "vss"])]),
]

# long devices, 10 um gates drawn upright under one poly plate a group, in
# series from strip to strip; a strip is width, top net, bottom net
LONG = {
    "drop": [("vdd",   [(0.15, "drop",   "drp_r1"), (0.15, "drp_r2", "drp_r1"),
                        (0.15, "drp_r2", "drp_r3"), (0.15, "vss",    "drp_r3")]),
             ("nbias", [(0.15, "vss",    "drp_s")])],
    "delay": [("nbias", [(0.5,  "dly_a",  "dly_i1"), (0.5,  "dly_i2", "dly_i1"),
                         (0.5,  "dly_i2", "dly_i3"), (0.5,  "vss",    "dly_i3")])],
}
LONG_L = 10.0

# MIMs: name, side, top plate, bottom plate, placed at the cell named; those
# on vdd go over the PMOS row, those on vss under the NMOS row
MIMS = [
    ("mem_c",  20.0, "vmem",    "vss", "memory"),
    ("hdn_c",   4.0, "hold_n",  "vss", "drive"),
    ("hld_c",   8.0, "hold",    "vdd", "hld"),
    ("dly_c",  16.0, "empty_n", "vdd", "dly"),
    ("wake_c", 12.0, "wake",    "vdd", "rst"),
]

# channel tracks from the top; nets on one track keep apart along it, and an
# empty entry leaves a spare track between its neighbours
# por_n runs alone on the lowest track. Beside sch_n its release edge
# coupled back into the trigger's output and the release chattered.
TRACKS = [
    ["vdd", "hold", "empty", "ready"],
    ["vmem", "clear", "bod_b", "ready_n"],
    ["empty_sn", "wake"],
    ["hold_n"],
    ["empty_n", "dis"],
    ["bod_n"],
    ["drop", "dly_a"],
    ["drp_s", "sch_n"],
    ["drop_n"],
    ["nbias"],
    [],
    ["por_n"],
]
PORTS = ["nbias", "bod_n", "sch_n", "dis", "por_n"]


def plan(x, lengths):
    """Gate spans of a strip from x, and its right end.

    Every diffusion keeps COLUMN from its gates' centres, contacted or not, so
    that strips of equal gate lengths line up across the channel."""
    left = x + max(END, COLUMN + 0.15 - lengths[0] / 2)
    spans = []
    for index, length in enumerate(lengths):
        spans.append((left, left + length))
        if index + 1 < len(lengths):
            left += length + max(SHARED, 2 * COLUMN - min(length, lengths[index + 1]))
    right = spans[-1][1] + max(END, COLUMN + 0.15 - lengths[-1] / 2)
    return spans, right


terminals = []   # x, y at the device, net, side ("p" or "n"), to its rail


def device(x, row, width, gates, diffusions, pmos):
    """One strip at x. PMOS hang from row upwards with heads below, NMOS
    hang from row downwards with heads above. Returns the right end."""
    spans, right = plan(x, [length for _, length in gates])
    y1, y2 = (row, row + width) if pmos else (row - width, row)
    box("activ", x, y1, right, y2)
    side = "p" if pmos else "n"

    # diffusions: supply to the rail, others to the channel
    centres = [x + 0.15] + [(spans[index][1] + spans[index + 1][0]) / 2
                            for index in range(len(spans) - 1)] + [right - 0.15]
    for centre, net in zip(centres, diffusions):
        if net is None:
            continue
        contacts(centre - 0.08, y1 + 0.07, centre + 0.08, y2 - 0.07)
        pad = (y1 + 0.02, y2 - 0.02)
        box("metal1", centre - 0.13, pad[0], centre + 0.13, pad[1])
        rail = net in ("vdd", "vss")
        terminals.append((centre, pad[1] if pmos == rail else pad[0], net, side, rail))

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
        terminals.append((centre, head[0] + 0.02 if pmos else head[1] - 0.02, net, side, False))
    return right


# ------------------------------------------------------------------------------
# Floor plan: PMOS row over the channel, NMOS row under it, cells from the
# supply memory on the left to the output buffer at the ports on the right;
# the MIMs on vdd over the rows, those on vss and the long devices under
# them; vdd along the top and left edges, vss under the NMOS row
# ------------------------------------------------------------------------------

COLUMN_X = 0.0               # vdd column, Metal1
pmos_row = 0.0
rail_vdd = pmos_row + 2.0 + 0.8
first_track = pmos_row - 1.3
track_y = {}
for index, entry in enumerate(TRACKS):
    for net in entry:
        track_y[net] = first_track - index * TRACK
nmos_row = first_track - (len(TRACKS) - 1) * TRACK - 1.3
rail_vss = nmos_row - 2.0 - 1.2

# supply memory in its own well at vmem, with its tie
memory_left = 1.5
x = memory_left + 1.0
for name, width, gates, diffusions in MEMORY:
    x = device(x, pmos_row, width, gates, diffusions, True) + STRIP_GAP
box("psd", memory_left + 0.82, pmos_row - 0.3, x - STRIP_GAP + 0.18, pmos_row + 2.3)
x += 0.2
box("activ", x, pmos_row, x + 0.3, pmos_row + 0.5)
contacts(x + 0.07, pmos_row + 0.07, x + 0.23, pmos_row + 0.43)
box("metal1", x + 0.02, pmos_row + 0.02, x + 0.28, pmos_row + 0.48)
terminals.append((x + 0.15, pmos_row + 0.02, "vmem", "p", False))
memory_right = x + 0.3 + 1.0
box("nwell", memory_left, pmos_row - 1.0, memory_right, pmos_row + 3.0)

# cells, each from the right end of the one before
x = memory_left + 1.0
cell_span = {}
well_left = None
for name, pmos, nmos in CELLS:
    if pmos and well_left is None:
        x = max(x, memory_right + 2.0 + 1.0)
        well_left = x - 1.0
    left = x
    right_p = right_n = x
    for strip in pmos:
        right_p = device(right_p, pmos_row, *strip[1:], True) + STRIP_GAP
    for strip in nmos:
        right_n = device(right_n, nmos_row, *strip[1:], False) + STRIP_GAP
    if pmos:
        last_pmos = right_p
    x = max(right_p, right_n)
    cell_span[name] = (left, x - STRIP_GAP)
devices_right = x
well_right = last_pmos - STRIP_GAP + 1.0
box("psd", well_left + 0.82, pmos_row - 0.3, well_right - 0.82, pmos_row + 2.3)
box("nwell", well_left, pmos_row - 1.0, well_right, rail_vdd + 0.81)
tap_rail(well_left + 0.5, well_right - 0.5, rail_vdd, True)

# ------------------------------------------------------------------------------
# Long devices and MIMs, each over or under the cells it serves
# ------------------------------------------------------------------------------

mim_top = rail_vss - 1.5
long_top = rail_vss - 1.2
long_bottom = long_top - LONG_L - 2 * END
risers = []      # x, y, net: Metal1 up to Metal3 there, Metal3 up to the track


def long_group(x, groups):
    """Upright strips from x under one poly plate a group. Returns the right end."""
    for gate_net, strips in groups:
        plate_left = x - 0.3
        for width, top_net, bottom_net in strips:
            centre = x + max(width, 0.3) / 2
            box("activ", centre - width / 2, long_bottom, centre + width / 2, long_top)
            for end_net, y in ((top_net, long_top - 0.15), (bottom_net, long_bottom + 0.15)):
                box("activ", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
                contacts(centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
                box("metal1", centre - 0.13, y - 0.13, centre + 0.13, y + 0.13)
                ends.append((centre, y, end_net))
            x = centre + max(width, 0.3) / 2 + 0.7
        plate_right = x - 0.7 + 0.3
        gate_low, gate_high = long_bottom + END, long_top - END
        box("gatpoly", plate_left, gate_low, plate_right, gate_high)
        middle = (gate_low + gate_high) / 2
        if gate_net == "vdd":
            box("gatpoly", plate_left - 0.6, middle - 0.15, plate_left, middle + 0.15)
            contacts(plate_left - 0.53, middle - 0.08, plate_left - 0.37, middle + 0.08)
            box("metal1", COLUMN_X, middle - 0.13, plate_left - 0.32, middle + 0.13)
        else:
            box("gatpoly", plate_right, middle - 0.15, plate_right + 0.6, middle + 0.15)
            contacts(plate_right + 0.37, middle - 0.08, plate_right + 0.53, middle + 0.08)
            box("metal1", plate_right + 0.32, middle - 0.13, plate_right + 0.58, middle + 0.13)
            risers.append((plate_right + 0.45, middle, gate_net))
        x += 0.6
    return x + 0.4


ends = []
drop_right = long_group(2.0, LONG["drop"])


def place_mim(x, y, name, side, plate, bottom, under):
    """MIM with its lower left corner at (x, y), tapped nearest its cell."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % side, "l": "%gu" % side})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    tap = min(max(sum(cell_span[under]) / 2, x + 1.0), x + side - 1.0)
    plates.append((x, y, side, plate, bottom, tap))
    return x + side + MIM_GAP


# vss plates and the delay's long devices under the NMOS row
plates = []
x = drop_right + 0.6
for name, side, plate, bottom, under in MIMS:
    if bottom == "vss":
        x = place_mim(max(x, sum(cell_span[under]) / 2 - side / 2), mim_top - side, name, side, plate, bottom, under)
bottom_right = long_group(max(x, cell_span["dly"][0]), LONG["delay"])

# vdd plates over the PMOS row
mim_floor = rail_vdd + 1.5
x = 2.0
for name, side, plate, bottom, under in MIMS:
    if bottom == "vdd":
        x = place_mim(max(x, sum(cell_span[under]) / 2 - side / 2), mim_floor, name, side, plate, bottom, under)
right_edge = max(x - MIM_GAP, bottom_right, devices_right) + 1.0

# ------------------------------------------------------------------------------
# Rails and the vdd column
# ------------------------------------------------------------------------------

box("metal1", COLUMN_X, long_bottom, COLUMN_X + 1.0, rail_vdd + 0.38)
box("metal1", COLUMN_X, rail_vdd - 0.1, right_edge, rail_vdd + 0.6)
tap_rail(2.0, right_edge, rail_vss, False)
box("metal1", 2.02, rail_vss - 0.1, right_edge - 0.02, rail_vss + 0.6)

# ------------------------------------------------------------------------------
# Long devices: series links along the ends, vss up to the rail
# ------------------------------------------------------------------------------

links = {}
for x, y, net in ends:
    if net == "vss":
        box("metal1", x - 0.13, y, x + 0.13, rail_vss + 0.38)
    elif net in track_y:
        risers.append((x, y, net))
    else:
        links.setdefault((net, y), []).append(x)
for (net, y), columns in links.items():
    if len(columns) != 2:
        raise SystemExit(f"long device node {net} has {len(columns)} ends")
    box("metal1", min(columns) - 0.13, y - 0.13, max(columns) + 0.13, y + 0.13)

# ------------------------------------------------------------------------------
# Terminals to the rails and the channel
# ------------------------------------------------------------------------------

reach = {net: [] for net in track_y}
columns = {}
for x, y, net, side, rail in terminals:
    if rail and side == "p":
        box("metal1", x - 0.13, y, x + 0.13, rail_vdd + 0.38)
    elif rail:
        box("metal1", x - 0.13, rail_vss + 0.12, x + 0.13, y)
    else:
        columns.setdefault((net, round(x, 3)), []).append(y)

# A drain or gate of one net on both sides at one x is a single line across
# the channel, tied to the net's track on the way.
lines = []
for (net, x), heights in sorted(columns.items()):
    low, high = min(heights), max(heights)
    if net in track_y:
        low, high = min(low, track_y[net]), max(high, track_y[net])
        via1(x, track_y[net])
        reach[net].append(x)
    elif len(heights) < 2 or sum(1 for key in columns if key[0] == net) > 1:
        raise SystemExit(f"net {net} at x {x} needs a track")
    box("metal1", x - 0.13, low, x + 0.13, high)
    lines.append((x, low, high, net))

clashes = [(first, second) for index, first in enumerate(lines) for second in lines[index + 1:]
           if first[3] != second[3] and abs(first[0] - second[0]) < 0.47
           and first[1] < second[2] + 0.33 and second[1] < first[2] + 0.33]
if clashes:
    raise SystemExit("Metal1 lines too close: " + "; ".join(
        f"{a[3]} and {b[3]} at x {a[0]:.2f}" for a, b in clashes))

# vdd track from the column
via1(COLUMN_X + 0.5, track_y["vdd"])
reach["vdd"].append(COLUMN_X + 0.5)

# long devices up to their tracks on Metal3
for x, y, net in risers:
    via1(x, y)
    box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cuts("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, 0.19, 0.29)
    target = track_y[net]
    box("metal3", x - 0.15, y - 0.15, x + 0.15, target + 0.15)
    box("metal2", x - 0.15, target - 0.15, x + 0.15, target + 0.15)
    cuts("via2", x - 0.095, target - 0.095, x + 0.095, target + 0.095, 0.19, 0.29)
    reach[net].append(x)

# ------------------------------------------------------------------------------
# MIM plates: tops up to the channel on TopMetal1, bottoms to vdd and vss
# ------------------------------------------------------------------------------

for x, y, side, plate, bottom, tap in plates:
    target = track_y[plate]
    box("metal2", tap - 0.15, target - 0.15, tap + 0.15, target + 0.15)
    cuts("via2", tap - 0.095, target - 0.095, tap + 0.095, target + 0.095, 0.19, 0.29)
    stack(tap, target, 3, 5, 0.7)
    box("metal5", tap - 0.45, target - 0.45, tap + 0.45, target + 0.45)
    cuts("topvia1", tap - 0.21, target - 0.21, tap + 0.21, target + 0.21, 0.42, 0.42)
    box("topmetal1", tap - 1.0, y + side / 2, tap + 1.0, target + (1.0 if y < target else -1.0))
    reach[plate].append(tap)
    rail = rail_vdd if bottom == "vdd" else rail_vss
    box("metal5", x - 0.6, rail + 0.25, x + side + 0.6, y + (0.0 if bottom == "vdd" else side))
    for index in range(int(side // 3) + 1):
        stack(x + 0.6 + index * (side - 1.2) / max(1, int(side // 3)), rail + 0.25, 1, 5, 0.7)

# ------------------------------------------------------------------------------
# Channel tracks; signal ports out to the right edge
# ------------------------------------------------------------------------------

spans = {}
for net in track_y:
    if not reach[net]:
        raise SystemExit(f"track {net} has no terminal")
    high = right_edge if net in PORTS else max(reach[net]) + 0.15
    spans[net] = (min(reach[net]) - 0.15, high)
    y = track_y[net]
    box("metal2", spans[net][0], y - 0.15, high, y + 0.15)
    if net in PORTS:
        label(net, right_edge - 0.2, y, "metal2")
for entry in TRACKS:
    ordered = sorted(spans[net] for net in entry)
    for first, second in zip(ordered, ordered[1:]):
        if second[0] - first[1] < 0.5:
            raise SystemExit(f"nets on track {entry} overlap")

label("vdd", right_edge / 2, rail_vdd + 0.25)
label("vss", right_edge / 2, rail_vss + 0.25)

layout.write(sys.argv[1])
