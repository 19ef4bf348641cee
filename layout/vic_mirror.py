import os
import re
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", "vic_mirror.gds")

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

GATPOLY_NOFILL = (5, 23)
NO_METAL_FILL = (160, 0)
GATPOLY_NOFILL_MAX = 400.0   # GFil.i, largest side of a GatPoly:nofill shape
SLIT = 0.6
FILL_MARGIN = 1.0


def sizes(instance):
    """The parameters of one device of the cell's netlist, as the PCells take them."""
    with open(os.path.join(ROOT, "cells", "vic_mirror.spice")) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0] == instance:
                return dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
    raise RuntimeError(f"no {instance} in cells/vic_mirror.spice")


def microns(value):
    return float(value.rstrip("u"))


UNIT = sizes("xms1")
UNIT_RESISTOR = sizes("xrs1")
CASCODE = sizes("xmsc")
FINGER = microns(UNIT["w"]) / int(UNIT["ng"])   # height of the unit's Activ
CASCODE_FINGER = microns(CASCODE["w"]) / int(CASCODE["ng"])
STAGGER = 2.0         # shift between the two resistor lines of a band
END_SPACE = 1.18      # between the resistor ends of neighbouring blocks
CELL_WIDTH = 486.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vic_mirror")
variants = {}
verticals = []


def shape(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    shape(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_row(x1, x2, y, pitch=0.6):
    count = max(1, int((x2 - x1 - 0.19) / pitch) + 1)
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        via1(start + index * pitch, y)


def vertical(net, x1, x2, y1, y2):
    shape(METAL1, x1, y1, x2, y2)
    verticals.append((net, min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)))


def label(name, box):
    top.shapes(layout.layer(*METAL2_TEXT)).insert(pya.DText(name, pya.DTrans(box.center().x, box.center().y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", dict(params))
    return variants[key]


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()), key=lambda box: box.left)


class Device:
    """A PCell placed with its Activ lower left corner at (x, y)."""

    def __init__(self, name, x, y, **params):
        self.cell = pcell(name, **params)
        activ = boxes(self.cell, ACTIV)[0]
        self.trans = pya.DTrans(x - activ.left, y - activ.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        self.activ = self.trans * activ
        self.columns = [self.trans * box for box in boxes(self.cell, METAL1)]
        self.fingers = [self.trans * box for box in boxes(self.cell, POLY)]

    def column(self, index):
        return self.columns[index].center().x


def mos(kind, x, y, w, l, ng):
    device = Device(kind, x, y, w=w, l=l, ng=ng)
    device.columns = [box for box in device.columns if box.height() >= device.activ.height() - 0.01]
    return device


def gate_bar(device, side, pad=False):
    """Joins the fingers by a poly bar beside the Activ and contacts it; returns the Metal1 over it."""
    near = device.activ.bottom - 0.18 if side == "below" else device.activ.top + 0.18
    bar = (device.activ.bottom - 0.9, device.activ.bottom - 0.5) if side == "below" else \
        (device.activ.top + 0.5, device.activ.top + 0.9)
    for finger in device.fingers:
        shape(POLY, finger.left, near, finger.right, bar[0] if side == "below" else bar[1])
    left, right = device.fingers[0].left, device.fingers[-1].right
    shape(POLY, left, bar[0], right, bar[1])
    middle = (bar[0] + bar[1]) / 2
    if pad:
        centre = (left + right) / 2
        shape(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
        metal = pya.DBox(centre - 0.13, middle - 0.13, centre + 0.13, middle + 0.13)
    else:
        count = int((right - left - 0.3) / 0.4) + 1
        start = (left + right) / 2 - (count - 1) * 0.2
        for index in range(count):
            x = start + index * 0.4
            shape(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        metal = pya.DBox(left, middle - 0.13, right, middle + 0.13)
    shape(METAL1, metal.left, metal.bottom, metal.right, metal.top)
    return metal


def strap(device, indices, y1, y2, reach=()):
    """Runs the given columns to a Metal1 strap between y1 and y2 and returns the strap."""
    for index in indices:
        column = device.columns[index]
        shape(METAL1, column.left, column.center().y, column.right, (y1 + y2) / 2)
    lefts = [device.columns[index].left for index in indices] + list(reach)
    rights = [device.columns[index].right for index in indices] + list(reach)
    box = pya.DBox(min(lefts), y1, max(rights), y2)
    shape(METAL1, box.left, box.bottom, box.right, box.top)
    return box


def drain_vias(device, indices, y1, y2):
    """Via1 from each given column to Metal2 between y1 and y2, which must lie over the Activ."""
    for index in indices:
        x = device.column(index)
        shape(METAL1, x - 0.13, y1, x + 0.13, y2)
        for y in ((y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25) if y2 - y1 >= 0.8 else ((y1 + y2) / 2,):
            via1(x, y)


def resistor(x, y, w, l):
    """A horizontal rppd with its body from x to x + l and from y to y + w; returns its left and right heads."""
    cell = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
    trans = pya.DTrans(1, False, x + l, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads = sorted((trans * box for box in boxes(cell, METAL1)), key=lambda box: box.left)
    return heads[0], heads[-1]


def ntap(x1, x2, y):
    cell = pcell("ntap1", w=f"{x2 - x1:.3f}u", l="1u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y)))
    return boxes(cell, METAL1)[0].moved(x1, y)


def ptap(x1, x2, y):
    cell = pcell("ptap1", w=f"{x2 - x1:.3f}u", l="1u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y)))
    return boxes(cell, METAL1)[0].moved(x1, y)


# VERTICAL PLAN
# From the VSS rail up: the pedestal resistor bank, the NMOS row over its
# substrate tie, the routing channel, the cascodes and small PMOS, the bias
# resistor band, the lower VDD line, then the array between its two resistor
# bands, and the VDD rail.
VSS_RAIL = (0.0, 3.0)
BANK_BOTTOM = 4.5
BANK_PITCH = 1.5
TIE_ROW = 14.8
NMOS_BOTTOM = 17.0
CHANNEL_BOTTOM = 22.5
TRACK_SPACE = 0.45
# sd and od each run between two VSS shields of their own width.
SHIELDS = ("VSS", "VSS 2", "VSS 3")
TRACK_WIDTHS = [("VSS", 0.6), ("od", 0.6), ("VSS 2", 0.6), ("sd", 0.6), ("VSS 3", 0.6), ("PDB", 1.0), ("PD", 1.0),
                ("IB", 1.0), ("ng", 0.5), ("pg", 0.5), ("gc", 0.5), ("r1", 0.5), ("sb", 0.5), ("na", 0.5),
                ("vc", 0.5), ("G", 0.6)]
tracks = {}
y = CHANNEL_BOTTOM
for net, width in TRACK_WIDTHS:
    tracks[net] = (y, y + width)
    y += width + TRACK_SPACE
PMOS_BOTTOM = tracks["G"][1] + 1.15     # clears the gate bars under the PMOS row
CASCODE_TOP = PMOS_BOTTOM + CASCODE_FINGER
XD_TRACK = (PMOS_BOTTOM + 1.7, PMOS_BOTTOM + 3.3)
OUT_TRACK = (CASCODE_TOP - 3.3, CASCODE_TOP - 1.7)
CASCODE_STRAP = (CASCODE_TOP + 0.425, CASCODE_TOP + 2.8)
SD_LINE = (CASCODE_TOP + 0.5, CASCODE_TOP + 1.3)
OD_LINE = (CASCODE_TOP + 1.9, CASCODE_TOP + 2.7)
LOWER_TAP = CASCODE_TOP + 3.5
LOWER_WELL = (PMOS_BOTTOM - 1.5, LOWER_TAP + 1.7)
BIAS_LINES = (LOWER_WELL[1] + 2.3, LOWER_WELL[1] + 4.3)      # centres of the two bias resistor lines
LOWER_VDD = (BIAS_LINES[1] + 1.5, BIAS_LINES[1] + 4.0)
BAND2_U = LOWER_VDD[1] + 1.5
BAND2_L = BAND2_U + 3.0
UPPER_WELL_BOTTOM = BAND2_L + 2.0 + 1.9
ROW2_TAP = UPPER_WELL_BOTTOM + 0.7
ROW2_STRAP = (ROW2_TAP + 1.25, ROW2_TAP + 2.0)
ROW2 = ROW2_STRAP[1] + 0.425
ROW1 = ROW2 + FINGER + 2.4
ROW1_STRAP = (ROW1 + FINGER + 0.425, ROW1 + FINGER + 1.225)
ROW1_TAP = ROW1_STRAP[1] + 0.5
UPPER_WELL_TOP = ROW1_TAP + 1.7
BAND1_L = UPPER_WELL_TOP + 1.9
BAND1_U = BAND1_L + 3.0
VDD_RAIL = (BAND1_U + 3.7, BAND1_U + 6.7)
CELL_HEIGHT = VDD_RAIL[1]

# LEFT EDGE
# The six signal pins sit on the left edge. sd and od come down from the
# array on Metal1 verticals near the edge, each between two VDD shields, and
# G comes down just inside them.
LEFT_SHIELDS = [(0.3, 0.6), (2.0, 2.3), (3.7, 4.0)]
SD_DOWN = (1.0, 1.6)
OD_DOWN = (2.7, 3.3)
G_DOWN = (4.5, 5.1)
channel = {net: [] for net in tracks}


def drop(net, x, y_from, width=0.26):
    """A Metal1 vertical from y_from into the channel track of net, with its Via1."""
    low, high = tracks[net]
    middle = (low + high) / 2
    y_end = middle - 0.2 if y_from > middle else middle + 0.2
    vertical(net, x - width / 2, x + width / 2, y_from, y_end)
    via1(x, middle)
    channel[net].append(x)


# MAIN ARRAY
# Two rows of ten columns, a dummy at each end of each row. MS is A and MO is
# B: ABBA ABBA over BAAB BAAB gives both the same centroid in x and y. A pair
# of columns spans its two staggered source resistors end to end.
ROW_PATTERNS = ("DABBAABBAD", "DBAABBAABD")
ARRAY_X = 7.0
DRAIN_NET = {"A": "sd", "B": "od"}
unit_resistor = pcell("rppd", w=UNIT_RESISTOR["w"], l=UNIT_RESISTOR["l"], b="0")
HEAD_REACH = max(box.center().y for box in boxes(unit_resistor, METAL1)) - microns(UNIT_RESISTOR["l"])
UNIT_PITCH = (STAGGER + unit_resistor.dbbox().height() + END_SPACE) / 2
rows = []
for row, pattern in enumerate(ROW_PATTERNS):
    y_activ = ROW1 if row == 0 else ROW2
    units = []
    for column, kind in enumerate(pattern):
        unit = mos("pmosHV", ARRAY_X + column * UNIT_PITCH, y_activ, w=UNIT["w"], l=UNIT["l"], ng=UNIT["ng"])
        unit.kind = kind
        units.append(unit)
    rows.append(units)
array_right = rows[0][-1].activ.right

# Each drain line runs nearer the gate bus in one row and nearer the source
# straps in the other, so sd and od see the gate alike.
NEAR_BUS, NEAR_STRAPS = (1.0, 2.6), (6.8, 8.4)
row_tracks = {0: {"sd": (ROW1 + NEAR_BUS[0], ROW1 + NEAR_BUS[1]), "od": (ROW1 + NEAR_STRAPS[0], ROW1 + NEAR_STRAPS[1])},
              1: {"od": (ROW2 + FINGER - NEAR_BUS[1], ROW2 + FINGER - NEAR_BUS[0]),
                  "sd": (ROW2 + FINGER - NEAR_STRAPS[1], ROW2 + FINGER - NEAR_STRAPS[0])}}

# GATE BUS
# Both rows turn their gate bars to the middle, where one Metal1 strip joins
# them and Metal2 over it carries G to the left edge.
gate_bars = {}
for row, units in enumerate(rows):
    for column, unit in enumerate(units):
        gate_bars[row, column] = gate_bar(unit, "below" if row == 0 else "above")
middle_low = gate_bars[1, 0].bottom
middle_high = gate_bars[0, 0].top
shape(METAL1, rows[0][1].activ.left, middle_low, rows[0][8].activ.right, middle_high)
for column in (0, 9):
    shape(METAL1, rows[0][column].activ.left, middle_low, rows[0][column].activ.right, middle_high)
g_bus = pya.DBox(0.0, middle_low + 0.03, rows[0][8].activ.right, middle_high - 0.03)
shape(METAL2, g_bus.left, g_bus.bottom, g_bus.right, g_bus.top)
via_row(rows[0][1].activ.left, rows[0][8].activ.right, g_bus.center().y)
g_x = sum(G_DOWN) / 2
via1(g_x, g_bus.center().y)
vertical("G", G_DOWN[0], G_DOWN[1], g_bus.top, tracks["G"][0] - 0.2)
via1(g_x, sum(tracks["G"]) / 2)
channel["G"].append(g_x)
g_pin = pya.DBox(0.0, g_bus.bottom, 1.2, g_bus.top)

# DRAIN TRACKS
for row, units in enumerate(rows):
    for net, (low, high) in row_tracks[row].items():
        x_end = SD_DOWN[0] if net == "sd" else OD_DOWN[0]
        shape(METAL2, x_end, low, array_right, high)
        via1((SD_DOWN if net == "sd" else OD_DOWN)[0] + 0.3, (low + high) / 2)
    for unit in units:
        if unit.kind != "D":
            drain_vias(unit, range(1, len(unit.columns), 2), *row_tracks[row][DRAIN_NET[unit.kind]])

# SOURCE STRAPS, TIES AND RESISTOR BANDS
# Each pair of columns shares a block of two resistor lines. The upper line
# of band 1 (lower of band 2) holds the resistor of the even column and is
# shifted left by STAGGER, so both source heads meet in the gap between the
# pair and every head reaches its own side without crossing a resistor body.
bands = {0: (BAND1_L, BAND1_U), 1: (BAND2_L, BAND2_U)}
array_resistors = []
straps = {0: ROW1_STRAP, 1: ROW2_STRAP}
tap_rows = {0: ROW1_TAP, 1: ROW2_TAP}
outer_vdd = {}
for row, units in enumerate(rows):
    inner_line, outer_line = bands[row]
    strap_low, strap_high = straps[row]
    tap_y = tap_rows[row]
    tap_boxes = [ntap(unit.activ.left, unit.activ.right, tap_y) for unit in units]
    outer = pya.DBox(ARRAY_X - 0.5, tap_y - 0.2, array_right + 6.7, tap_y + 1.2)
    shape(METAL2, outer.left, outer.bottom, outer.right, outer.top)
    outer_vdd[row] = outer
    for box in tap_boxes:
        via_row(box.left + 0.3, box.right - 0.3, box.center().y, pitch=1.0)
    for block in range(5):
        left_unit, right_unit = units[2 * block], units[2 * block + 1]
        heads_meet = (left_unit.activ.right + right_unit.activ.left) / 2
        gap = heads_meet + STAGGER / 2 + HEAD_REACH
        width, length = microns(UNIT_RESISTOR["w"]), microns(UNIT_RESISTOR["l"])
        outer_left, outer_right = resistor(gap - STAGGER, outer_line, width, length)
        inner_left, inner_right = resistor(gap, inner_line, width, length)
        array_resistors += [outer_left, outer_right, inner_left, inner_right]
        for unit, head in ((left_unit, outer_left), (right_unit, inner_left)):
            indices = range(len(unit.columns)) if unit.kind == "D" else range(0, len(unit.columns), 2)
            box = strap(unit, indices, strap_low, strap_high, reach=(head.left, head.right))
            vertical(f"ss {row} {units.index(unit)}", head.left, head.right, head.center().y, box.center().y)
        for head in (outer_right, inner_right):
            if row == 0:
                vertical("VDD", head.left, head.right, head.center().y, VDD_RAIL[0] + 1.9)
                via1(head.center().x, VDD_RAIL[0] + 0.7)
                via1(head.center().x, VDD_RAIL[0] + 1.5)
            else:
                vertical("VDD", head.left, head.right, head.center().y, LOWER_VDD[0] + 0.2)
                via1(head.center().x, LOWER_VDD[1] - 0.7)
                via1(head.center().x, LOWER_VDD[0] + 0.6)

    # dummy columns run to the strap and the gate bar, and the strap to the tie
    for column in (0, 9):
        unit = units[column]
        bar = gate_bars[row, column]
        for box in unit.columns:
            shape(METAL1, box.left, box.center().y, box.right, bar.center().y)
        tap = tap_boxes[column]
        shape(METAL1, unit.activ.left + 0.5, strap_low if row == 0 else tap.top - 0.1,
              unit.activ.right - 0.5, tap.bottom + 0.1 if row == 0 else strap_high)

# ARRAY WELL AND SUPPLY LINKS
array_well = pya.DBox(ARRAY_X - 1.3, UPPER_WELL_BOTTOM, array_right + 1.3, UPPER_WELL_TOP)
shape(NWELL, array_well.left, array_well.bottom, array_well.right, array_well.top)
shape(THICK_OXIDE, array_well.left, array_well.bottom, array_well.right, array_well.top)
shape(METAL2, ARRAY_X + 1.0, outer_vdd[0].bottom, ARRAY_X + 5.0, VDD_RAIL[1])
shape(METAL2, ARRAY_X + 1.0, LOWER_VDD[0], ARRAY_X + 5.0, outer_vdd[1].top)
shape(METAL2, array_right + 2.7, outer_vdd[1].bottom, array_right + 6.7, outer_vdd[0].top)

# LEFT VERTICALS FOR sd AND od
for net, (x1, x2) in (("sd", SD_DOWN), ("od", OD_DOWN)):
    vertical(net, x1, x2, sum(row_tracks[0][net]) / 2 + 0.3, tracks[net][0])
    via1((x1 + x2) / 2, sum(tracks[net]) / 2)
    channel[net].append((x1 + x2) / 2)
shield_top = max(sum(row_tracks[0][net]) / 2 + 0.3 for net in ("sd", "od"))
shield_bottom = min(tracks[net][0] for net in ("sd", "od"))
for x1, x2 in LEFT_SHIELDS:
    vertical("VDD", x1, x2, shield_bottom, shield_top)
    via1((x1 + x2) / 2, sum(LOWER_VDD) / 2)

# CASCODES
# MSC and MOC side by side in the same orientation, each with its source
# strap under both sd and od lines and its drains under both XD and OUT
# tracks, so that only the vias differ.
CASCODE_GAP = 4.0
cascodes = {"XD": mos("pmosHV", ARRAY_X + 1.0, PMOS_BOTTOM, w=CASCODE["w"], l=CASCODE["l"], ng=CASCODE["ng"])}
cascodes["OUT"] = mos("pmosHV", cascodes["XD"].activ.right + CASCODE_GAP, PMOS_BOTTOM,
                      w=CASCODE["w"], l=CASCODE["l"], ng=CASCODE["ng"])
cascode_right = cascodes["OUT"].activ.right
for net, line in (("XD", XD_TRACK), ("OUT", OUT_TRACK)):
    shape(METAL2, 0.0, line[0], cascode_right, line[1])
for net, line in (("sd", SD_LINE), ("od", OD_LINE)):
    x1 = (SD_DOWN if net == "sd" else OD_DOWN)[0]
    shape(METAL2, x1, line[0], cascode_right, line[1])
    via1(x1 + 0.3, sum(line) / 2)

# A VDD line between the OUT track and the sd line keeps IOUT off sd, as the
# sd line keeps XD off od.
shield_y = (OUT_TRACK[1] + SD_LINE[0]) / 2
shape(METAL2, LEFT_SHIELDS[0][0], shield_y - 0.3, cascode_right, shield_y + 0.3)
for x1, x2 in LEFT_SHIELDS:
    via1((x1 + x2) / 2, shield_y)
for drain, device in cascodes.items():
    source_line = SD_LINE if drain == "XD" else OD_LINE
    columns = len(device.columns)
    drain_vias(device, range(1, columns, 2), *(XD_TRACK if drain == "XD" else OUT_TRACK))
    box = strap(device, range(0, columns, 2), *CASCODE_STRAP)
    via_row(box.left + 0.5, box.right - 0.5, sum(source_line) / 2, pitch=1.38)
    bar = gate_bar(device, "below")
    drop("vc", device.activ.left + 1.0, bar.top)
cascode_tap = ntap(cascodes["XD"].activ.left, cascode_right, LOWER_TAP)
vertical("VDD", 20.0, 24.0, cascode_tap.center().y, LOWER_VDD[0] + 0.8)
for x in (20.6, 21.4, 22.2, 23.0, 23.8):
    via1(x, LOWER_VDD[0] + 0.4)

# BIAS RESISTOR BAND
# xrp1 and xrp2 form one staggered pair with their source heads on the right,
# and xrd0 and xrr another with theirs on the left. VDD heads go up into the
# lower VDD line and source heads down to the PMOS below.
RP_X = 104.0
RR_X = 346.0
lower_line, upper_line = BIAS_LINES
xrp2 = resistor(RP_X, lower_line - 0.25, 0.5, 200)
xrp1 = resistor(RP_X + STAGGER, upper_line - 0.25, 0.5, 200)
xrr = resistor(RR_X, lower_line - 0.5, 1, 83.6)
xrd0 = resistor(RR_X - STAGGER, upper_line - 0.5, 1, 78.4)
for head in (xrp2[0], xrp1[0], xrr[1], xrd0[1]):
    vertical("VDD", head.left, head.right, head.center().y, LOWER_VDD[0] + 0.9)
    via1(head.center().x, LOWER_VDD[0] + 0.5)
source_heads = {"p2": xrp2[1], "p1": xrp1[1], "s0": xrd0[0], "sr": xrr[0]}

# SMALL PMOS
# Gate bars face the channel. Sources go to a strap over the device, drains
# to Metal2 over the Activ and from its side down into the channel.
pmos_vdd = OD_LINE     # the PMOS VDD line continues the od line's height
pmos_taps = [(292.5, 303.5), (307.0, 343.0), (346.5, 434.0)]


def pmos_device(x, w, l, ng, gate, source, drain, drain_side, source_side=None, drain_y=None):
    device = mos("pmosHV", x, PMOS_BOTTOM, w=w, l=l, ng=ng)
    count = len(device.columns)
    bar = gate_bar(device, "below", pad=(count == 2))
    if count == 2:
        drop(gate, bar.center().x, bar.top)
        if source == "VDD":
            column = device.columns[0]
            shape(METAL1, column.left, column.center().y, column.right, LOWER_TAP + 0.5)
        else:
            drop(source, device.column(0), device.activ.center().y)
        drop(drain, device.column(1), device.activ.center().y)
        return device
    drop(gate, bar.left + 0.5 if drain_side == "right" else bar.right - 0.5, bar.top)
    strap_y = (device.activ.top + 0.425, device.activ.top + 1.225)
    sources = range(0, count, 2)
    if source == "VDD":
        box = strap(device, sources, *strap_y)
        shape(METAL1, box.left, box.center().y, box.right, LOWER_TAP + 0.5)
    elif source in source_heads:
        head = source_heads[source]
        box = strap(device, sources, *strap_y, reach=(head.left, head.right))
        vertical(source, head.left, head.right, head.center().y, box.center().y)
    else:
        side = device.activ.left - 1.0 if source_side == "left" else device.activ.right + 1.0
        box = strap(device, sources, *strap_y, reach=(side - 0.13, side + 0.13))
        drop(source, side, box.center().y)
    low = drain_y if drain_y is not None else device.activ.bottom + 1.5
    drain_vias(device, range(1, count, 2), low, low + 1.0)
    side = device.activ.right + 1.0 if drain_side == "right" else device.activ.left - 1.0
    shape(METAL2, min(side, device.column(1)) - 0.3, low, max(side, device.column(count - 2)) + 0.3, low + 1.0)
    via1(side, low + 0.5)
    drop(drain, side, low + 0.75)
    return device


pmos_device(294.0, "20u", "4u", "2", "pg", "p2", "ng", "left", drain_y=PMOS_BOTTOM + 4.0)  # xmp2
pmos_device(307.5, "20u", "4u", "2", "pg", "p1", "pg", "right")  # xmp1
pmos_device(320.5, "8u", "1u", "1", "vc", "sb", "vc", None)  # xmd1
pmos_device(325.0, "40u", "4u", "4", "G", "s0", "sb", "left")  # xmd0
pmos_device(347.0, "37.5u", "4u", "4", "G", "sr", "na", "right")  # xmr
pmos_device(368.5, "75u", "1u", "8", "r1", "VDD", "r1", "right")  # xmfr
pmos_device(383.5, "16u", "1u", "2", "gc", "gc", "r1", "right", source_side="left")  # xmcd
pmos_device(390.5, "64u", "1u", "8", "gc", "G", "VSS", "right", source_side="left")  # xmcl
pmos_device(405.5, "16u", "1u", "2", "gc", "vc", "VSS", "right", source_side="left")  # xmcv
pmos_device(412.0, "1u", "1u", "1", "PDB", "VDD", "pg", None)  # xpcp
pmos_device(416.0, "1u", "1u", "1", "PDB", "VDD", "vc", None)  # xpcv
pmos_device(420.0, "1u", "1u", "1", "PDB", "VDD", "gc", None)  # xpcg
pmos_device(424.0, "1u", "8u", "1", "sd", "VDD", "vc", None)  # xmvu
for x1, x2 in pmos_taps:
    box = ntap(x1, x2, LOWER_TAP)
    shape(METAL1, box.left, pmos_vdd[0], box.right, box.top)
    via_row(box.left + 0.3, box.right - 0.3, sum(pmos_vdd) / 2, pitch=1.0)
shape(METAL2, 292.0, pmos_vdd[0], 472.0, pmos_vdd[1])
shape(METAL2, 468.0, pmos_vdd[0], 472.0, LOWER_VDD[1])
lower_well = pya.DBox(6.5, LOWER_WELL[0], 435.5, LOWER_WELL[1])
shape(NWELL, lower_well.left, lower_well.bottom, lower_well.right, lower_well.top)
shape(THICK_OXIDE, lower_well.left, lower_well.bottom, lower_well.right, lower_well.top)
shape(METAL2, LEFT_SHIELDS[0][0] - 0.1, LOWER_VDD[0], CELL_WIDTH - 1.0, LOWER_VDD[1])

# PEDESTAL BANK AND SINKS
# Seven 390 um lines in a staircase, so that every left head reaches the VSS
# rail and every right head its NMOS above without crossing a body. Lines 0
# and 6 and their NMOS are dummies. The sd units sit outside the od units,
# and the reference unit in the middle.
BANK_X = 12.0
STEP = 11.0
SINKS = ("dummy", "xmks1", "xmko1", "xmkr", "xmko2", "xmks2", "dummy")
SINK_DRAIN = {"xmks1": "sd", "xmks2": "sd", "xmko1": "od", "xmko2": "od", "xmkr": "ng"}
sinks = []
for index, name in enumerate(SINKS):
    line_y = BANK_BOTTOM + (6 - index) * BANK_PITCH
    left, right = resistor(BANK_X + STEP * index, line_y, 0.5, 390)
    vertical("VSS", left.left, left.right, left.center().y, VSS_RAIL[0] + 0.3)
    via1(left.center().x, VSS_RAIL[0] + 0.8)
    via1(left.center().x, VSS_RAIL[0] + 1.6)
    sink = mos("nmosHV", right.center().x - 0.15, NMOS_BOTTOM, w="4u", l="8u", ng="1")
    vertical(f"sink {index}", right.left, right.right, right.center().y, NMOS_BOTTOM + 0.5)
    sinks.append(sink)
sink_bar_low, sink_bar_high = NMOS_BOTTOM + 4.5, NMOS_BOTTOM + 4.9
for index in range(1, 6):
    finger = sinks[index].fingers[0]
    shape(POLY, finger.left, NMOS_BOTTOM + 4.18, finger.right, sink_bar_high)
shape(POLY, sinks[1].fingers[0].left, sink_bar_low, sinks[5].fingers[0].right, sink_bar_high)
centre = sinks[3].fingers[0].center().x
shape(CONT, centre - 0.08, sink_bar_low + 0.12, centre + 0.08, sink_bar_low + 0.28)
drop("ng", centre, sink_bar_low + 0.07)
for index, name in enumerate(SINKS):
    sink = sinks[index]
    if name == "dummy":
        bar = gate_bar(sink, "above", pad=True)
        drain = sink.columns[1]
        shape(METAL1, bar.left, bar.bottom, drain.right, bar.top)
        shape(METAL1, drain.left, TIE_ROW + 0.5, drain.right, bar.top)
        shape(METAL1, sink.columns[0].left, NMOS_BOTTOM + 1.8, drain.right, NMOS_BOTTOM + 2.2)
    else:
        drop(SINK_DRAIN[name], sink.column(1), NMOS_BOTTOM + 2.0)

# OTHER NMOS
# Gates face the channel through a pad on the finger. Sources on VSS run down
# to the substrate tie under the row.
nmos_plan = [
    ("xmn1b", 20.0, "2u", "4u", "IB", "VSS", "n1a"),
    ("xmn1a", 26.0, "2u", "4u", "IB", "n1a", "pg"),
    ("xmnb", 34.0, "2u", "4u", "IB", "VSS", "IB"),
    ("xmn1d", 42.0, "2u", "4u", "IB", "VSS", "n1c"),
    ("xmn1c", 48.0, "2u", "4u", "IB", "n1c", "pg"),
    ("xmnk", 58.0, "2u", "16u", "IB", "VSS", "gc"),
    ("xmnf", 80.0, "0.5u", "16u", "IB", "VSS", "r1"),
    ("xmna", 104.0, "2u", "4u", "na", "VSS", "na"),
    ("xmnc", 112.0, "2u", "4u", "na", "VSS", "vc"),
    ("xncb", 122.0, "1u", "1u", "PD", "VSS", "IB"),
    ("xnca", 128.0, "1u", "1u", "PD", "VSS", "na"),
    ("xncg", 134.0, "1u", "1u", "PD", "VSS", "ng"),
]
nmos = {}
for name, x, w, l, gate, source, drain in nmos_plan:
    device = mos("nmosHV", x, NMOS_BOTTOM, w=w, l=l, ng="1")
    nmos[name] = device
    pad = gate_bar(device, "above", pad=True)
    drop(gate, pad.center().x, pad.center().y)
    for index, net in ((0, source), (1, drain)):
        column = device.columns[index]
        if net == "VSS":
            shape(METAL1, column.left, TIE_ROW + 0.5, column.right, column.center().y)
        elif net in ("n1a", "n1c"):
            shape(METAL1, column.left, NMOS_BOTTOM - 0.8, column.right, column.center().y)
        else:
            drop(net, column.center().x, device.activ.center().y)
for first, second in (("xmn1b", "xmn1a"), ("xmn1d", "xmn1c")):
    shape(METAL1, nmos[first].columns[1].left, NMOS_BOTTOM - 0.8, nmos[second].columns[0].right, NMOS_BOTTOM - 0.5)

# SUBSTRATE TIE AND VSS
tie_pieces = [(BANK_X + 1.0, sinks[0].activ.left - 0.6)]
for index in range(7):
    tie_pieces.append((sinks[index].activ.left + 0.9, sinks[index].activ.left + STEP - 0.6))
for x1, x2 in tie_pieces:
    box = ptap(x1, x2, TIE_ROW)
    via_row(box.left + 0.3, box.right - 0.3, box.center().y, pitch=1.0)
shape(METAL2, BANK_X + 1.0, TIE_ROW - 0.1, 482.0, TIE_ROW + 1.1)
shape(METAL2, 479.0, VSS_RAIL[1] - 0.5, 482.0, tracks[SHIELDS[-1]][1])
for net in SHIELDS:
    channel[net] += [LEFT_SHIELDS[0][0] + 0.3, 480.5]
nmos_box = pya.DBox(BANK_X, TIE_ROW - 0.3, 480.0, NMOS_BOTTOM + 5.2)
shape(THICK_OXIDE, nmos_box.left, nmos_box.bottom, nmos_box.right, nmos_box.top)

# CHANNEL TRACKS
pins = {"G": g_pin}
for net, (low, high) in tracks.items():
    xs = channel[net]
    if not xs:
        raise RuntimeError(f"error: channel track {net} has no connection")
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    if net in ("IB", "PD", "PDB"):
        x1 = 0.0
        pins[net] = pya.DBox(0.0, low, 1.2, high)
    shape(METAL2, x1, low, x2, high)
pins["XD"] = pya.DBox(0.0, XD_TRACK[0], 1.2, XD_TRACK[1])
pins["OUT"] = pya.DBox(0.0, OUT_TRACK[0], 1.2, OUT_TRACK[1])

# RAILS AND PINS
vss_rail = pya.DBox(0.0, VSS_RAIL[0], CELL_WIDTH, VSS_RAIL[1])
vdd_rail = pya.DBox(0.0, VDD_RAIL[0], CELL_WIDTH, VDD_RAIL[1])
for box in (vss_rail, vdd_rail):
    shape(METAL2, box.left, box.bottom, box.right, box.top)
label("VSS", vss_rail)
label("VDD", vdd_rail)
for name, box in pins.items():
    label(name, box)

# FILL EXCLUSION
# Over the MS and MO array and its source resistors. The kit's filler keeps
# Activ and GatPoly tiles out of GatPoly:nofill, and metal tiles on every
# level out of NoMetFiller. Magic reads the nofill purposes of Activ and the
# metals as obstructions and loses the wiring capacitance over them, so those
# are not drawn. GatPoly:nofill may be no longer than 400 um (GFil.i), so it
# is split at the array's centre, where the slit is too narrow for any tile.
keepout = pya.DBox()
for units in rows:
    for unit in units:
        keepout += unit.activ
for head in array_resistors:
    keepout += head
keepout = keepout.enlarged(FILL_MARGIN, FILL_MARGIN)
shape(NO_METAL_FILL, keepout.left, keepout.bottom, keepout.right, keepout.top)
pieces = 2 if keepout.width() > GATPOLY_NOFILL_MAX else 1
for piece in range(pieces):
    x1 = keepout.left + piece * (keepout.width() / pieces + SLIT / 2)
    x2 = keepout.left + (piece + 1) * keepout.width() / pieces - (SLIT / 2 if piece + 1 < pieces else 0)
    shape(GATPOLY_NOFILL, x1, keepout.bottom, x2, keepout.top)

# VERTICAL CLEARANCE
for index, (net, x1, x2, y1, y2) in enumerate(verticals):
    for other, u1, u2, v1, v2 in verticals[index + 1:]:
        if net == other:
            continue
        if x1 < u2 + 0.22 and u1 < x2 + 0.22 and y1 < v2 + 0.22 and v1 < y2 + 0.22:
            raise RuntimeError(f"error: Metal1 verticals of {net} and {other} meet near x = {x1:.2f}, y = {y1:.2f}")

bbox = top.dbbox()
if abs(bbox.left) > 1e-6 or abs(bbox.bottom) > 1e-6 or abs(bbox.right - CELL_WIDTH) > 1e-6 \
        or abs(bbox.top - CELL_HEIGHT) > 1e-6:
    raise RuntimeError(f"error: the cell's box is {bbox}, not 0,0 to {CELL_WIDTH},{CELL_HEIGHT}")
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
for name, box in pins.items():
    print(f"pin {name}: {box.center().x:.2f}, {box.center().y:.2f}")
