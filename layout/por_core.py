#!/usr/bin/env python3
# ==============================================================================
# por_core.py  Layout of the delay core, written as GDS
# ==============================================================================
# Run as: python3 layout/por_core.py OUT.gds, with the klayout module and PDK_ROOT.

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
    "activ": (1, 0),    "gatpoly": (5, 0),   "cont": (6, 0),      "psd": (14, 0),
    "nwell": (31, 0),   "metal1": (8, 0),    "metal1_pin": (8, 2), "via1": (19, 0),
    "metal2": (10, 0),  "via2": (29, 0),     "metal3": (30, 0),   "via3": (49, 0),
    "metal4": (50, 0),  "via4": (66, 0),     "metal5": (67, 0),   "topvia1": (125, 0),
    "topmetal1": (126, 0),
}

# ------------------------------------------------------------------------------
# Unit geometry, um
# ------------------------------------------------------------------------------

GRID = 0.005
END = 0.34           # active end to gate: enclosure, contact and gate space
SHARED = 0.38        # shared diffusion between gates, wide enough for a contact
UNIT_W = 0.5         # mirror unit width
UNIT_L = 10.0        # mirror gate length
PITCH = 0.9          # mirror unit pitch
DUMMY_GAP = 1.0      # dummy to first unit, room for the gate contacts
REACH = 0.55         # gate extension to its contact row
NARROW_W = 0.15      # trigger NMOS width
NARROW_END = 0.45    # widened contact end to gate, poly to active space
TRIGGER_L = 10.0     # trigger NMOS gate length
MIM_SIZE = 40.8
MIM_PITCH = 42.0     # bottom plates abut, MIM space 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("por_core")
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


VIAS = [("via1", "metal1", "metal2"), ("via2", "metal2", "metal3"),
        ("via3", "metal3", "metal4"), ("via4", "metal4", "metal5")]


def via(x, y, low, high, size=0.5):
    """Via stack centred at (x, y) from metal number low to high, with pads."""
    half = size / 2
    for cut, below, above in VIAS[low - 1:high - 1]:
        box(below, x - half, y - half, x + half, y + half)
        box(above, x - half, y - half, x + half, y + half)
        cuts(cut, x - half + 0.06, y - half + 0.06, x + half - 0.06, y + half - 0.06, 0.19, 0.29)


def label(name, x, y):
    box("metal1_pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer["metal1_pin"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Series devices on one active strip
# ------------------------------------------------------------------------------

def gate_spans(left, lengths):
    """Gate spans from left, one diffusion share apart; and the last gate's end."""
    spans = []
    for length in lengths:
        spans.append((left, left + length))
        left += length + SHARED
    return spans, left - SHARED


def strip(x, y, width, lengths, tapped):
    """Active strip from (x, y) with gates of the given lengths, left to right.

    Contacts and a Metal1 pad go on the diffusions listed in tapped (0 is the
    left end). Returns the diffusion centres and the gate spans."""
    spans, right = gate_spans(x + END, lengths)
    right += END
    box("activ", x, y, right, y + width)
    centres = [x + 0.15] + [high + SHARED / 2 for _, high in spans[:-1]] + [right - 0.15]
    for index in tapped:
        contacts(centres[index] - 0.08, y + 0.07, centres[index] + 0.08, y + width - 0.07)
        pad(centres[index], y, width)
    return centres, spans


def pad(centre, y, width):
    count = max(1, int((width - 0.14 + 0.18 + 1e-6) // 0.34))
    bottom = snap(y + (width - count * 0.16 - (count - 1) * 0.18) / 2) - 0.05
    box("metal1", centre - 0.13, bottom, centre + 0.13, y + width - (bottom - y))


def narrow(x, y, lengths):
    """Minimum-width strip of series gates, contacted only at its two ends.

    The ends are widened to hold a contact. Returns the end centres and the
    gate spans."""
    spans, right = gate_spans(x + NARROW_END, lengths)
    right += NARROW_END
    box("activ", x, y, right, y + NARROW_W)
    ends = [x + 0.15, right - 0.15]
    for centre in ends:
        box("activ", centre - 0.15, y - 0.075, centre + 0.15, y + 0.225)
        contacts(centre - 0.08, y - 0.005, centre + 0.08, y + 0.155)
        box("metal1", centre - 0.13, y - 0.125, centre + 0.13, y + 0.275)
    return ends, spans


def gate(x1, x2, y1, y2, contact_low):
    """Gate poly with a row of contacts and a Metal1 strap at one end."""
    box("gatpoly", x1, y1, x2, y2)
    row = y1 + 0.09 if contact_low else y2 - 0.25
    contacts(x1 + 0.12, row, x2 - 0.12, row + 0.16)
    box("metal1", x1 + 0.07, row - 0.05, x2 - 0.07, row + 0.21)


def tap_rail(x1, x2, y, pmos_well):
    """Substrate tie (P+) or well tie (N+) rail, 0.5 um tall, with Metal1."""
    box("activ", x1, y, x2, y + 0.5)
    if not pmos_well:
        box("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.53)
    contacts(x1 + 0.07, y + 0.17, x2 - 0.07, y + 0.33)
    box("metal1", x1 + 0.02, y + 0.12, x2 - 0.02, y + 0.38)


# ------------------------------------------------------------------------------
# 10:1 mirror row: dummy, five masters, output, five masters, dummy
# ------------------------------------------------------------------------------

def mirror(x0, y0, gates, pmos):
    """Horizontal units stacked upwards from y0, sources on the left at x0.

    The eleven units share their gate poly, and the masters' drains and gates
    form one net on the right. Dummies get their own poly, and every one of
    their diffusions is tied to the rail. Returns the unit rows and the right
    edge."""
    rows = [y0] + [y0 + UNIT_W + DUMMY_GAP + index * PITCH for index in range(11)]
    rows.append(rows[-1] + UNIT_W + DUMMY_GAP)
    for index, y in enumerate(rows):
        dummy = index in (0, 12)
        centres, spans = strip(x0, y, UNIT_W, [UNIT_L] * gates,
                               range(gates + 1) if dummy else [0, gates])
    right = centres[-1] + 0.15

    # shared gates, contacts above and below the units
    low, high = rows[1] - REACH, rows[11] + UNIT_W + REACH
    for x1, x2 in spans:
        box("gatpoly", x1, low, x2, high)
        contacts(x1 + 0.25, low + 0.09, x2 - 0.25, low + 0.25)
        contacts(x1 + 0.25, high - 0.25, x2 - 0.25, high - 0.09)
    box("metal1", spans[0][0] + 0.2, low + 0.04, right - 0.02, low + 0.30)
    box("metal1", spans[0][0] + 0.2, high - 0.30, right - 0.02, high - 0.04)

    # dummies and tap rails
    for y, below in ((rows[0], True), (rows[12], False)):
        for x1, x2 in spans:
            if below:
                gate(x1, x2, y - REACH, y + UNIT_W + 0.18, True)
            else:
                gate(x1, x2, y - 0.18, y + UNIT_W + REACH, False)
        rail = y - 1.3 if below else y + UNIT_W + 0.8
        tap_rail(x0, right, rail, pmos)
        box("metal1", x0 + 0.02, min(rail, y) + 0.12, right - 0.02, max(rail, y) + 0.38)

    # sources to the rails, masters' drains to their gates
    box("metal1", x0 + 0.02, rows[0] - 1.18, x0 + 0.28, rows[12] + UNIT_W + 1.18)
    box("metal1", right - 0.28, low + 0.04, right - 0.02, rows[5] + 0.38)
    box("metal1", right - 0.28, rows[7] + 0.12, right - 0.02, high - 0.04)
    box("metal2", right - 0.28, rows[4] + 0.06, right - 0.02, rows[8] + 0.44)
    for y in (rows[4], rows[8]):
        cuts("via1", right - 0.245, y + 0.155, right - 0.055, y + 0.345, 0.19, 0.22)

    # output drain, out to the right
    box("metal1", right - 0.28, rows[6] + 0.12, right + 1.5, rows[6] + 0.38)

    if pmos:
        box("psd", x0 - 0.18, rows[0] - 0.6, right + 0.18, rows[12] + UNIT_W + 0.6)
    return rows, right


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

RIGHT = 60.0
TRUNK = RIGHT + 1.4
nmos_x = RIGHT - (2 * END + 4 * UNIT_L + 3 * SHARED)
pmos_x = RIGHT - (2 * END + 5 * UNIT_L + 4 * SHARED)

# NMOS mirror, output drain (pbias) up to the PMOS masters
nmos_rows, _ = mirror(nmos_x, 1.3, 4, False)
nmos_top = nmos_rows[12] + UNIT_W + 1.3
pmos_rows, _ = mirror(pmos_x, nmos_top + 1.0 + 1.54, 5, True)
pmos_top = pmos_rows[12] + UNIT_W + 1.3
pbias_y = nmos_rows[6] + 0.25
link_y = pmos_rows[1] + 0.25
via(TRUNK, pbias_y, 1, 2, 0.4)
box("metal2", TRUNK - 0.2, pbias_y - 0.2, TRUNK + 0.2, link_y + 0.2)
box("metal2", RIGHT - 0.28, link_y - 0.2, TRUNK + 0.2, link_y + 0.2)
cuts("via1", RIGHT - 0.245, link_y - 0.095, RIGHT - 0.055, link_y + 0.095, 0.19, 0.22)

# columns of the switch, the trigger's PMOS pair and its feedback PMOS
switch_x = RIGHT - (2 * END + 4.0 + SHARED)
pair_x = switch_x - 2.5 - (2 * END + 8.0 + SHARED)
feedback_x = pair_x - 2.5 - (2 * END + 1.3)

# PMOS band above the PMOS mirror, in its well
band_p = pmos_top + 0.8
top_p = band_p + 1.0 + REACH
hold_d, hold_g = strip(switch_x, band_p, 0.3, [1.0], [0, 1])
pup_d, pup_g = strip(pair_x, band_p, 1.0, [4.0, 4.0], [0, 1, 2])
pfb_d, pfb_g = strip(feedback_x, band_p, 1.0, [1.3], [0, 1])
for x1, x2 in hold_g + pup_g + pfb_g:
    gate(x1, x2, band_p - 0.18, top_p, False)
box("metal1", pup_g[0][0] + 0.07, top_p - 0.30, pup_g[1][1] - 0.07, top_p - 0.04)
box("psd", feedback_x - 0.3, band_p - 0.3, RIGHT + 0.3, band_p + 1.3)
box("nwell", pmos_x - 0.31, pmos_rows[0] - 1.54, RIGHT + 0.31, band_p + 2.0)

# NMOS band above the well: the switch, and left of it the trigger's rows,
# the feedback row lowest, the upper and lower rows sharing their gates
band_n = band_p + 3.8
switch_d, switch_g = strip(switch_x, band_n, 2.0, [2.0, 2.0], [0, 1, 2])
for x1, x2 in switch_g:
    gate(x1, x2, band_n - REACH, band_n + 2.18, True)
box("metal1", switch_g[0][0] + 0.07, band_n - 0.51, switch_g[1][1] - 0.07, band_n - 0.25)

row_right = switch_x - 2.5
nfb_x = row_right - (2 * NARROW_END + 3 * TRIGGER_L + 2 * SHARED)
pair_n_x = row_right - (2 * NARROW_END + 2 * TRIGGER_L + SHARED)
row_up, row_low = band_n + 0.9, band_n + 1.8
nfb_e, nfb_g = narrow(nfb_x, band_n, [TRIGGER_L] * 3)
nup_e, nup_g = narrow(pair_n_x, row_up, [TRIGGER_L] * 2)
nlow_e, _ = narrow(pair_n_x, row_low, [TRIGGER_L] * 2)
for x1, x2 in nfb_g:
    gate(x1, x2, band_n - REACH, band_n + NARROW_W + 0.18, True)
for x1, x2 in nup_g:
    gate(x1, x2, row_up - 0.18, row_low + NARROW_W + REACH, False)
box("metal1", nfb_g[0][0] + 0.07, band_n - 0.51, nfb_g[-1][1] - 0.07, band_n - 0.25)
box("metal1", nup_g[0][0] + 0.07, row_low + 0.40, nup_g[-1][1] - 0.07, row_low + 0.66)
rail_n = row_low + 1.2
tap_rail(nfb_x - 0.5, RIGHT, rail_n, False)

# ------------------------------------------------------------------------------
# Trigger and switch wiring
# ------------------------------------------------------------------------------

channel = band_p + 2.4

# supplies of both bands
box("metal1", hold_d[0] - 0.13, pmos_top - 0.38, hold_d[0] + 0.13, band_p + 0.28)
box("metal1", pup_d[2] - 0.13, pmos_top - 0.38, pup_d[2] + 0.13, band_p + 0.97)
box("metal1", switch_d[0] - 0.13, band_n + 1.98, switch_d[0] + 0.13, rail_n + 0.38)
box("metal1", nlow_e[0] - 0.13, row_low, nlow_e[0] + 0.13, rail_n + 0.38)
box("metal1", feedback_x - 1.0, band_p + 0.35, pfb_d[0] + 0.13, band_p + 0.65)
via(feedback_x - 0.8, band_p + 0.5, 1, 3, 0.4)
box("metal3", feedback_x - 1.0, band_p + 0.5, feedback_x - 0.6, rail_n + 0.25)
via(feedback_x - 0.8, rail_n + 0.25, 1, 3, 0.4)
via(nfb_e[0], pmos_top - 0.25, 1, 2, 0.4)
box("metal2", nfb_e[0] - 0.15, pmos_top - 0.25, nfb_e[0] + 0.15, band_n + 0.23)
cuts("via1", nfb_e[0] - 0.095, band_n - 0.02, nfb_e[0] + 0.095, band_n + 0.17, 0.19, 0.22)

# inner nodes of the stacks: phigh and nlow
for x in (pfb_d[1], pup_d[1]):
    cuts("via1", x - 0.095, band_p + 0.08, x + 0.095, band_p + 0.27, 0.19, 0.22)
box("metal2", pfb_d[1] - 0.15, band_p + 0.03, pup_d[1] + 0.15, band_p + 0.32)
box("metal1", nfb_e[1] - 0.13, band_n, nfb_e[1] + 0.13, row_low + 0.15)

# gates across the channel: dis, vcap and sch_n
dis_x = (hold_g[0][0] + hold_g[0][1]) / 2
vcap_x = (pup_g[0][0] + pup_g[0][1]) / 2
sch_x = (pfb_g[0][0] + pfb_g[0][1]) / 2
for x in (dis_x, sch_x):
    box("metal1", x - 0.15, top_p - 0.30, x + 0.15, band_n - 0.25)
box("metal1", vcap_x - 0.15, top_p - 0.30, vcap_x + 0.15, channel)

# sch_n: drains of the inner pairs to the feedback gates
cuts("via1", pup_d[0] - 0.095, band_p + 0.73, pup_d[0] + 0.095, band_p + 0.92, 0.19, 0.22)
box("metal2", pup_d[0] - 0.15, band_p + 0.68, pup_d[0] + 0.15, channel + 0.15)
box("metal2", sch_x - 0.2, channel - 0.15, pup_d[0] + 0.15, channel + 0.15)
via(sch_x, channel, 1, 2, 0.3)
for y in (band_n - 0.38, row_up + 0.075):
    cuts("via1", nup_e[0] - 0.095, y - 0.095, nup_e[0] + 0.095, y + 0.095, 0.19, 0.22)
box("metal2", nup_e[0] - 0.15, band_n - 0.53, nup_e[0] + 0.15, row_up + 0.225)

# mid: switch centre to the hold PMOS
box("metal1", hold_d[1] - 0.13, band_p + 0.02, hold_d[1] + 0.13, band_p + 0.6)
cuts("via1", hold_d[1] - 0.095, band_p + 0.33, hold_d[1] + 0.095, band_p + 0.52, 0.19, 0.22)
cuts("via1", switch_d[1] - 0.095, band_n + 0.08, switch_d[1] + 0.095, band_n + 0.27, 0.19, 0.22)
box("metal2", hold_d[1] - 0.15, band_p + 0.28, hold_d[1] + 0.15, channel + 0.15)
box("metal2", hold_d[1] - 0.15, channel - 0.15, switch_d[1] + 0.15, channel + 0.15)
box("metal2", switch_d[1] - 0.15, channel - 0.15, switch_d[1] + 0.15, band_n + 0.32)

# vcap: PMOS output, switch drain and trigger gates on one trunk
vcap_y = pmos_rows[6] + 0.25
via(TRUNK, vcap_y, 1, 2, 0.4)
box("metal1", switch_d[2] - 0.13, band_n + 0.8, TRUNK + 0.2, band_n + 1.2)
via(TRUNK, band_n + 1.0, 1, 2, 0.4)
via(vcap_x, channel, 1, 3, 0.4)
box("metal3", vcap_x - 0.2, channel - 0.2, TRUNK + 0.2, channel + 0.2)
via(TRUNK, channel, 2, 3, 0.4)
vcap_n = row_low + 0.53
cuts("via1", nup_g[-1][1] - 0.345, vcap_n - 0.095, nup_g[-1][1] - 0.155, vcap_n + 0.095, 0.19, 0.22)
box("metal2", nup_g[-1][1] - 0.4, vcap_n - 0.15, TRUNK + 0.2, vcap_n + 0.15)

# ------------------------------------------------------------------------------
# Delay capacitor, four MIM units in one block above the devices
# ------------------------------------------------------------------------------

stack_y = rail_n + 2.0
mim_y = stack_y + 3.0
mim = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % MIM_SIZE, "l": "%gu" % MIM_SIZE})
for column in range(2):
    for row in range(2):
        top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(column * MIM_PITCH, mim_y + row * MIM_PITCH))))

# top plates joined, vcap down to the trunk
plate = MIM_SIZE - 0.24
box("topmetal1", plate - 0.2, mim_y + 18.0, MIM_PITCH + 0.44, mim_y + 22.0)
box("topmetal1", plate - 0.2, mim_y + MIM_PITCH + 18.0, MIM_PITCH + 0.44, mim_y + MIM_PITCH + 22.0)
box("topmetal1", MIM_PITCH + 18.0, mim_y + plate - 0.2, MIM_PITCH + 22.0, mim_y + MIM_PITCH + 0.44)
box("metal2", TRUNK - 0.2, vcap_y - 0.2, TRUNK + 0.2, stack_y + 0.2)
via(TRUNK, stack_y, 2, 5, 0.7)
box("topmetal1", TRUNK - 1.0, stack_y - 1.0, TRUNK + 1.0, mim_y + 1.0)
cuts("topvia1", TRUNK - 0.35, stack_y - 0.35, TRUNK + 0.35, stack_y + 0.35, 0.42, 0.42)

# bottom plates to vss
ground_x = feedback_x + 2.0
via(ground_x, rail_n + 0.25, 1, 5, 0.7)
box("metal5", ground_x - 0.35, rail_n - 0.1, ground_x + 0.35, mim_y)

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------

# vss strap on the left joins both NMOS rails and the trigger's rail
strap_x = pmos_x - 2.5
box("metal1", strap_x, nmos_rows[0] - 1.18, strap_x + 1.0, rail_n + 0.38)
for y in (nmos_rows[0] - 1.3, nmos_rows[12] + UNIT_W + 0.8):
    box("metal1", strap_x, y + 0.12, nmos_x + 0.1, y + 0.38)
box("metal1", strap_x, rail_n + 0.12, feedback_x - 2.9, rail_n + 0.38)

label("vss", strap_x + 0.5, nmos_rows[6])
label("vdd", pmos_x + 0.15, pmos_rows[6] + 0.25)
label("nbias", RIGHT - 0.15, nmos_rows[9] + 0.25)
label("dis", dis_x, channel)
label("vcap", switch_d[2], band_n + 1.0)
label("sch_n", sch_x, channel - 0.5)

layout.write(sys.argv[1])
