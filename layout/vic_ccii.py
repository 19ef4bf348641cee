import math
import os
import sys
from collections import namedtuple

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", "vic_ccii.gds")

# DEVICE SIZES
# Read once from the schematic, so a change of size there moves the drawing
# with it. Values in um, ng 1 where the line has none.
def read_sizes(path):
    table = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        named = [word for word in words if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        size = {key: float(params[key].rstrip("u")) for key in ("w", "l") if key in params}
        size["ng"] = int(params.get("ng", 1))
        table[words[0]] = (named[-1], size)
    return table


SIZE = read_sizes(os.path.join(ROOT, "cells", "vic_ccii.spice"))

PITCH = 0.52            # placement and wiring grid
PAD = 0.145             # half size of a Via1 landing
WIDTH = 112.0
RAIL = 2.6
PORT = 1.04

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vic_ccii")

LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 25), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "tgo": (44, 0)}.items()}
METAL = {1: "metal1", 2: "metal2"}

metals = {}     # (net, level) -> Region, for the short check before writing
_pcells = {}

# a placed MOS: its gate node and its source and drain straps
Mos = namedtuple("Mos", "box gate source drain")
# a placed resistor: its two heads and its outline
Resistor = namedtuple("Resistor", "left right box")


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return _pcells[key]


def um(value):
    return f"{value:.3f}u"


def grid(value):
    return round(round(value / PITCH) * PITCH, 3)


def draw(name, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYER[name]).insert(shape)
    return shape


def metal(net, level, x1, y1, x2, y2):
    shape = draw(METAL[level], x1, y1, x2, y2)
    metals.setdefault((net, level), pya.Region()).insert(shape.to_itype(layout.dbu))
    return shape


def via(net, x, y):
    draw("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in (1, 2):
        metal(net, level, x - PAD, y - PAD, x + PAD, y + PAD)


def wire(net, level, *points, width=0.2):
    # Straight runs through the points; "via" drops a Via1 at the last point
    # and changes level.
    half = width / 2
    here = None
    for point in points:
        if point == "via":
            via(net, *here)
            level = 3 - level
            continue
        if here is not None:
            if here[0] != point[0] and here[1] != point[1]:
                raise ValueError(f"{net}: {here} to {point} is not straight")
            metal(net, level, min(here[0], point[0]) - half, min(here[1], point[1]) - half,
                  max(here[0], point[0]) + half, max(here[1], point[1]) + half)
        here = point


def frame(x, y, sign=1):
    # a drawing function in a device's own coordinates: poly where net is None
    def rect(net, u1, v1, u2, v2, level=1):
        x1, y1, x2, y2 = x + u1, y + sign * v1, x + u2, y + sign * v2
        return metal(net, level, x1, y1, x2, y2) if net else draw("poly", x1, y1, x2, y2)
    return rect


def contact(x, y):
    draw("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(name, level, shape):
    layer = LAYER[METAL[level] + "_pin"]
    top.shapes(layer).insert(shape)
    top.shapes(layer).insert(pya.DText(name, pya.DTrans(shape.center().x, shape.center().y)))


def place(cell, x, y, rotation=0, mirror=False):
    trans = pya.DTrans(rotation, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def node(strap, x=None):
    # the grid point on a strap nearest x (its middle by default)
    x = strap.center().x if x is None else x
    return grid(min(max(x, strap.left + PAD), strap.right - PAD)), round(strap.center().y, 3)


def leftmost(strap):
    # the leftmost grid point on which a landing stays within the strap
    return round(math.ceil((strap.left + PAD) / PITCH - 1e-6) * PITCH, 3), round(strap.center().y, 3)


def between(left, right):
    # a grid x midway between two device outlines
    return grid((left.right + right.left) / 2)


# MOS DEVICE WITH ITS STRAPS
# The PCell leaves fingers and alternate columns unwired. Even columns are the
# source and run to a strap on the source side, odd columns run to a drain
# strap on the other side, and the gate fingers are joined by a poly bar with
# one contact beyond the right end of the device. With flip the source side
# is up.
def mos(kind, w, l, ng, x, y, source, drain, gate, flip=False, gate_side="source"):
    width = w / ng
    step = l + 0.38
    active = ng * step + 0.30
    sign = -1 if flip else 1
    rect = frame(x, y, sign)
    bbox = place(pcell(kind + "HV", w=um(w), l=um(l), ng=ng), x, y, 0, flip)

    # GATE BAR AND CONTACT
    bar = (-0.48, -0.18) if gate_side == "source" else (width + 0.18, width + 0.48)
    centre_v = sum(bar) / 2
    centre_u = active + 0.30
    rect(None, 0.34, bar[0], centre_u + 0.15, bar[1])
    for finger in range(ng):
        left = 0.34 + finger * step
        rect(None, left, min(bar[0], -0.18), left + l, max(bar[1], width + 0.18))
    contact(x + centre_u, y + sign * centre_v)
    grid_u = math.ceil(centre_u / PITCH) * PITCH
    grid_v = -PITCH if gate_side == "source" else math.ceil((width + 0.33) / PITCH) * PITCH
    rect(gate, min(centre_u - 0.13, grid_u - PAD), min(centre_v - 0.13, grid_v - PAD),
         max(centre_u + 0.13, grid_u + PAD), max(centre_v + 0.13, grid_v + PAD))

    # SOURCE AND DRAIN STRAPS
    source_v = (grid_v - 2 * PITCH) if gate_side == "source" else -PITCH
    drain_v = (grid_v + 2 * PITCH) if gate_side == "drain" else math.ceil((width + 0.4) / PITCH) * PITCH
    straps = []
    for parity, net, strap_v in ((0, source, source_v), (1, drain, drain_v)):
        columns = [0.07 + k * step for k in range(ng + 1) if k % 2 == parity]
        for u in columns:
            rect(net, u, min(0, strap_v), u + 0.16, max(width, strap_v))
        u1, u2 = columns[0], columns[-1] + 0.16
        if math.floor((u2 - PAD) / PITCH + 1e-6) * PITCH < u1 + PAD - 1e-6:
            snap = grid((u1 + u2) / 2)
            u1, u2 = min(u1, snap - PAD), max(u2, snap + PAD)
        straps.append(rect(net, u1, strap_v - PAD, u2, strap_v + PAD))
    return Mos(bbox, (grid(x + grid_u), grid(y + sign * grid_v)), *straps)


# INPUT PAIR
# One diffusion of 18 fingers, 12 um each: a dummy finger at each end and the
# two-finger units of xm1 (A) and xm2 (B) in the order A B B A A B B A, so both
# devices share one centroid. The sources and the dummies sit on ts; sources
# and gates leave upward, drains downward.
def pair(x, y):
    width, step, fingers = 12.0, 2.38, 18
    units = "ABBAABBA"
    bbox = place(pcell("pmosHV", w=um(width * fingers), l="2u", ng=fingers), x, y, 0, True)
    rect = frame(x, y, -1)
    column = lambda k: 0.07 + k * step
    lines = {"Y": -2 * PITCH, "XS": -3 * PITCH, "o1": 25 * PITCH, "o1b": 26 * PITCH}
    strap = -4 * PITCH

    # GATES
    for j, unit in enumerate(units, start=1):
        net = "Y" if unit == "A" else "XS"
        rect(None, 0.34 + (2 * j - 1) * step, -0.48, 0.34 + 2 * j * step + 2.0, -0.18)
        u = column(2 * j) + 0.08
        contact(x + u, y + 0.33)
        rect(net, u - PAD, lines[net] - PAD, u + PAD, -0.20)
        via(net, x + u, y - lines[net])
    for finger in (0, fingers - 1):
        u = 0.34 + finger * step + 1.0
        rect(None, u - 1.0, -0.48, u + 1.0, -0.18)
        contact(x + u, y + 0.33)
        rect("ts", u - 0.13, strap, u + 0.13, -0.20)

    # SOURCES AND DRAINS
    for k in range(fingers + 1):
        u = column(k)
        if k % 2 == 1 or k in (0, fingers):
            rect("ts", u, strap, u + 0.16, width)
        else:
            net = "o1" if units[k // 2 - 1] == "A" else "o1b"
            rect(net, u, 0, u + 0.16, lines[net] + PAD)
            via(net, x + u + 0.08, y - lines[net])
    rect("ts", column(0), strap - PAD, column(fingers) + 0.16, strap + PAD)
    for net, v in lines.items():
        rect(net, 0, v - PAD, column(fingers) + 0.23, v + PAD, level=2)
    return bbox


# FOLLOWER COPIES
# xmpd (A), xmpc (B) and xmpo (C) as six single-finger islands A B C C B A at
# one pitch, with a dummy island at each end on VDD. One poly bar gates all six
# from nd. Sources leave upward to their degeneration resistors, drains downward.
def copies(x, y):
    width, pitch = 5.0, 7 * PITCH
    order = "ABCCBA"
    source = {"A": "sdd", "B": "sdc", "C": "sdo"}
    drain = {"A": "nd", "B": "nq", "C": "IOFS"}
    up = {"sdd": -2 * PITCH, "sdc": -3 * PITCH, "sdo": -4 * PITCH}
    down = {"nd": 12 * PITCH, "nq": 13 * PITCH, "IOFS": 14 * PITCH}
    cell = pcell("pmosHV", w="5u", l="2u", ng=1)
    rect = frame(x, y, -1)
    outline = pya.DBox()
    for island in range(8):
        base = island * pitch
        outline += place(cell, x + base, y, 0, True)
        if island in (0, 7):
            rect(None, base + 0.34, -0.48, base + 2.34, -0.18)
            contact(x + base + 1.34, y + 0.33)
            rect("VDD", base + 0.07, -0.67, base + 2.61, -0.20)
            rect("VDD", base + 0.07, -0.67, base + 0.23, width)
            rect("VDD", base + 2.45, -0.67, base + 2.61, width)
            continue
        kind = order[island - 1]
        s, d = source[kind], drain[kind]
        rect(s, base + 0.07, up[s] - PAD, base + 0.23, width)
        via(s, x + base + 0.15, y - up[s])
        rect(d, base + 2.45, 0, base + 2.61, down[d] + PAD)
        via(d, x + base + 2.53, y - down[d])
        if island >= 2:
            contact(x + base + 0.15, y - width - 0.33)
            rect("nd", base + 0.15 - PAD, width + 0.20, base + 0.15 + PAD, down["nd"] + PAD)
            via("nd", x + base + 0.15, y - down["nd"])
    rect(None, pitch + 0.34, width + 0.18, 6 * pitch + 2.34, width + 0.48)
    for net, v in list(up.items()) + list(down.items()):
        rect(net, pitch, v - PAD, 6 * pitch + 2.68, v + PAD, level=2)
    return outline


# POLY RESISTOR, LYING ALONG X
def resistor(w, l, x, y, left, right):
    cell = pcell("rppd", w=um(w), l=um(l), b=0)
    trans = pya.DTrans(3, False, x, y + w)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    heads = sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans)
                    for polygon in pya.Region(cell.begin_shapes_rec(LAYER["metal1"])).merged().each()),
                   key=lambda box: box.left)
    for head, net in zip(heads, (left, right)):
        metal(net, 1, head.left, head.bottom, head.right, head.top)
    return Resistor(*heads, cell.dbbox().transformed(trans))


# VIA STACK FROM METAL2 UP TO METAL5
def stack(net, x, y):
    for name in ("via2", "via3", "via4"):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                draw(name, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
    for name in ("metal3", "metal4"):
        draw(name, x - 0.40, y - 0.40, x + 0.40, y + 0.40)
    metal(net, 2, x - 0.40, y - 0.40, x + 0.40, y + 0.40)
    return x, y


# MILLER CAPACITOR
# The plates are Metal5 (nc) and TopMetal1 (o2). Each reaches Metal2 through a
# via stack on the right of the capacitor: the bottom plate through a Metal5
# tab near its lower corner, the top plate through a TopMetal1 tab at height
# high and a Metal5 island.
def miller(width, length, x, y, high):
    place(pcell("cmim", w=um(width), l=um(length)), x, y)
    stack_x = math.ceil((x + width + 2.0) / PITCH) * PITCH
    low = grid(y + 2.0)
    if not low + 2.0 <= high <= y + length - 2.0:
        raise RuntimeError(f"the top plate's tab at {high} leaves the capacitor or meets the bottom plate's")
    draw("metal5", x + width, low - 0.6, stack_x + 0.6, low + 0.6)
    draw("topmetal1", x + width - 1.0, high - 1.0, stack_x + 1.0, high + 1.0)
    draw("topvia1", stack_x - 0.21, high - 0.21, stack_x + 0.21, high + 0.21)
    draw("metal5", stack_x - 0.6, high - 0.6, stack_x + 0.6, high + 0.6)
    return stack("nc", stack_x, low), stack("o2", stack_x, high)


def tap(kind, x, y, length):
    cell = pcell(kind, w=um(length), l="1u")
    place(cell, x, y)
    metal("VDD" if kind == "ntap1" else "VSS", 1, x + 0.23, y + 0.03, x + length - 0.23, y + 0.97)
    return cell.dbbox().moved(x, y)


def row(x, y, devices, gap=1.04, **common):
    # Each device is (name, source, drain, gate) with its size from the
    # schematic; a dummy takes the size of the device it stands beside.
    placed = []
    for name, *nets in devices:
        model, size = SIZE[name]
        kind = "pmos" if model.endswith("pmos") else "nmos"
        placed.append(mos(kind, size["w"], size["l"], size["ng"], x, y, *nets, **common))
        x = math.ceil((placed[-1].box.right + gap + 0.6) / PITCH) * PITCH
    return placed


# FLOORPLAN
# From the bottom: VSS rail, Miller capacitor beside its nulling resistors and
# the NMOS rows, the PMOS rows in one n-well, the copies' source resistors, and
# the VDD rail. Every tie is a strip 1 um high.
bottom_tie = tap("ptap1", 1.04, 0.78, WIDTH - 2.08)
for k in range(int((WIDTH - 4.0) / 2.08) + 1):
    via("VSS", 2.08 + k * 2.08, 1.30)

# The capacitor may rise above the NMOS rows, over the lower well tie, but its
# top plate's tab stays at the height where o2 runs east over the follower.
upper_tie_y = 29.12
cap = SIZE["xcc"][1]
nc_stack, o2_stack = miller(cap["w"], cap["l"], 1.56, 4.68, grid(upper_tie_y - 1.5))
lower_x = math.ceil((nc_stack[0] + 1.0 + 2.0) / PITCH) * PITCH
nulling = SIZE["xrc1"][1]
rc1 = resistor(nulling["w"], nulling["l"], lower_x + 0.52, 4.16, "nc", "nr1")
rc2 = resistor(nulling["w"], nulling["l"], lower_x + 0.52, 6.24, "o1", "nr1")
lower_length = WIDTH - 1.04 - lower_x
lower_tie = tap("ptap1", lower_x, 8.32, lower_length)

bias_row = row(lower_x + 0.52, 11.96, [
    ("xsn1", "VSS", "vcn", "PD"),
    ("xsn4", "VSS", "nq", "PD"),
    ("xmb", "VSS", "IB", "IB"),
    ("xmn1", "VSS", "pb", "IB"),
    ("xmn2", "VSS", "vcp", "IB"),
    ("xmnd", "VSS", "nq", "nq"),
    ("xmnc", "VSS", "nz", "nq"),
    ("xmncc", "nz", "Z", "vcn"),
    ("xmncb", "VSS", "vcn", "vcn"),
    ("xmx3", "VSS", "ks", "ks"),
    ("xmx4", "VSS", "nxa", "ks"),
    ("xmx7", "VSS", "IOFS", "ks"),
])
xsn1, xsn4, xmb, xmn1, xmn2, xmnd, xmnc, xmncc, xmncb, xmx3, xmx4, xmx7 = bias_row

# FOLLOWER, LOADS AND GAIN DEVICE
# o2 is the follower loop's most sensitive node, so the follower, the gain
# device and the top plate of xcc sit together at the left. The two units of
# xm5 stand either side of xm3 and xm4, all equal islands at one pitch between
# two dummies on VSS, so xm5 shares the loads' centroid.
signal_y = 18.72
xmf, xmx2, xsn3, xsn2 = row(lower_x + 0.52, signal_y, [
    ("xmf", "XF", "nd", "o2"),
    ("xmx2", "ks", "XF", "o1"),
    ("xsn3", "VSS", "o2", "PD"),
    ("xsn2", "VSS", "o1", "PD"),
])
loads = row(math.ceil((xsn2.box.right + 1.0) / PITCH) * PITCH, signal_y, [
    ("xm3", "VSS", "VSS", "VSS"),
    ("xm5a", "VSS", "o2", "o1"),
    ("xm3", "VSS", "o1", "o1b"),
    ("xm4", "VSS", "o1b", "o1b"),
    ("xm5b", "VSS", "o2", "o1"),
    ("xm3", "VSS", "VSS", "VSS"),
], gate_side="drain")
dummy1, xm5a, xm3, xm4, xm5b, dummy2 = loads

# FOLLOWER GATE FLOOR
# The clamp, its level device and the replica of xmf sit right of the loads.
xmlc, xmls, xmlr = row(math.ceil((dummy2.box.right + 1.6) / PITCH) * PITCH, signal_y, [
    ("xmlc", "o2", "VDD", "fl"),
    ("xmls", "fr", "fl", "fl"),
    ("xmlr", "VSS", "fr", "fr"),
], gate_side="drain")
upper_tie = tap("ptap1", lower_x, upper_tie_y, lower_length)

# PMOS ROWS
well_bottom = 31.72
well_tie = tap("ntap1", 1.04, well_bottom + 0.78, WIDTH - 2.08)
pair_y = 50.44
input_pair = pair(2.08, pair_y)
first_row = row(math.ceil((input_pair.right + 1.0) / PITCH) * PITCH, pair_y - 4.16, [
    ("xm6c", "n6", "o2", "vcp"),
    ("xm6", "VDD", "n6", "pb"),
    ("xmptc", "nt", "ts", "vcp"),
    ("xmpt", "VDD", "nt", "pb"),
], flip=True)
xm6c, xm6, xmptc, xmpt = first_row
xmlp, = row(math.ceil((xmpt.box.right + 1.6) / PITCH) * PITCH, pair_y - 4.16, [
    ("xmlp", "VDD", "fl", "pb"),
], flip=True)
upper_y = 62.4
copies_box = copies(2.08, upper_y)
upper_row = row(math.ceil((copies_box.right + 1.0) / PITCH) * PITCH, upper_y - 8 * PITCH, [
    ("xmpb", "VDD", "pb", "pb"),
    ("xmpn", "VDD", "vcn", "pb"),
    ("xmpr", "VDD", "nrf", "pb"),
    ("xmprc", "nrf", "Z", "vcp"),
    ("xmpcb", "VDD", "vcp", "vcp"),
    ("xmx5", "VDD", "nxa", "nxa"),
    ("xmx6", "VDD", "Z", "nxa"),
    ("xsp1", "VDD", "pb", "PDB"),
    ("xsp2", "VDD", "vcp", "PDB"),
    ("xsp4", "VDD", "nd", "PDB"),
    ("xsp5", "VDD", "nxa", "PDB"),
], flip=True)
xmpb, xmpn, xmpr, xmprc, xmpcb, xmx5, xmx6, xsp1, xsp2, xsp4, xsp5 = upper_row
# The n-well reaches 0.78 um beyond each tie, because NW.e1 asks 0.62 um
# around a tie under thick oxide, not the 0.24 um that ntap1 draws.
upper_well_tie = tap("ntap1", 1.04, upper_y + 6 * PITCH, WIDTH - 2.08)
well_top = upper_well_tie.top - 0.24 + 0.78

# DEGENERATION RESISTORS
# xrdd, xrdc and xrdo side by side between two dummies on VDD, with their
# source heads on the left, next to the copies.
resistor_y = well_top + 2.6
source_resistor = SIZE["xrdd"][1]
degeneration = [resistor(source_resistor["w"], source_resistor["l"], 2.6, resistor_y + k * 3 * PITCH, net, "VDD")
                for k, net in enumerate(("VDD", "sdd", "sdc", "sdo", "VDD"))]
height = math.ceil((resistor_y + 4 * 3 * PITCH + 0.5 + 1.0 + RAIL) / PITCH) * PITCH

# WELLS AND THICK OXIDE
draw("nwell", 0.26, well_bottom, WIDTH - 0.26, well_top)
draw("tgo", 0.26, well_bottom, WIDTH - 0.26, well_top)
draw("tgo", lower_x - 0.52, 9.88, WIDTH - 0.52, 28.7)

# RAILS AND PORTS
rails = {"VSS": metal("VSS", 2, 0, 0, WIDTH, RAIL), "VDD": metal("VDD", 2, 0, height - RAIL, WIDTH, height)}
ports = {"Y": (0, 49.92), "XS": (0, 53.56), "PDB": (1, 58.24), "Z": (1, 44.2), "IOFS": (1, 38.48),
         "XF": (0, 31.2), "IB": (1, 16.64), "PD": (1, 12.48)}
for name, (side, y) in ports.items():
    x = 0 if side == 0 else WIDTH - PORT
    label(name, 2, metal(name, 2, x, y - PORT / 2, x + PORT, y + PORT / 2))
for name, box in rails.items():
    label(name, 2, box)

# WIRING
# Every net is drawn as straight runs on the 0.52 um grid. Tracks are Metal1 in
# the channels between the rows and Metal2 over the bias row and across the
# left PMOS row. A net crosses a device row or a tie on Metal2.
F = {"nq": 15.08, "vcn": 16.12, "ks": 16.64, "VSS": 17.68}  # between the bias and follower rows
D = {"o1": 30.68, "nd": 31.2, "o2": 31.72}                   # between the substrate and well ties
# Under the first PMOS row, ts takes the highest track clear of the row's
# drain straps, o1b the one below it, and Z runs lowest.
first_floor = min(device.drain.bottom for device in first_row)
ts_track = math.floor((first_floor - 0.18 - 0.1) / PITCH) * PITCH
E = {"Z": 34.32, "o1b": round(ts_track - PITCH, 3), "ts": round(ts_track, 3)}
if E["o1b"] < E["Z"] + PITCH:
    raise RuntimeError(f"channel E has no room for o1b and ts under the first PMOS row ({first_floor})")
B = {"VDD": 48.36, "pb": 48.88, "vcp": 49.4, "Z": 49.92, "nxa": 50.44, "nd": 50.96, "nq": 51.48,
     "IOFS": 52.0, "vcn": 52.52}                             # between the PMOS rows
# From channel B each net climbs at its own x to its Metal2 track over the
# left PMOS row, the higher track further right, so no track crosses a climb.
TOP = {"pb": 53.04, "vcn": 53.56, "IOFS": 55.12, "nq": 55.64, "nd": 56.16}
CLIMB = {"pb": 46.28, "vcn": 46.8, "IOFS": 47.32, "nq": 47.84, "nd": 48.36}
GATES = 58.76       # Metal2 over the gate landings of the upper PMOS row
COPIES = 26.6       # east end of the copies' drain lines


def jog(net, point, y):
    # Via1 at a landing, Metal2 straight up or down to a Metal1 track, Via1
    via(net, *point)
    wire(net, 2, point, (point[0], y), "via")


def diode(net, device):
    gate_x, gate_y = device.gate
    strap = device.drain
    metal(net, 1, strap.left, min(strap.bottom, gate_y - PAD), gate_x + PAD, max(strap.top, gate_y + PAD))


def gates(net, *devices):
    for device in devices:
        via(net, *device.gate)
    wire(net, 2, devices[0].gate, devices[-1].gate)


# VSS
# The substrate ties meet a Metal1 spine at the right edge.
VSS_SPINE = WIDTH - 2.08
PIN_X = WIDTH - PORT / 2
wire("VSS", 1, (VSS_SPINE, bottom_tie.center().y), (VSS_SPINE, upper_tie.center().y), width=0.6)
for device in bias_row:
    if device is not xmncc:
        metal("VSS", 1, device.source.left, lower_tie.center().y, device.source.right, device.source.bottom)
wire("VSS", 1, (node(xsn3.source)[0], F["VSS"]), (VSS_SPINE, F["VSS"]))
for device in (xsn3, xsn2):
    metal("VSS", 1, device.source.left, device.source.bottom, device.source.right, F["VSS"])
for device in loads:
    metal("VSS", 1, device.source.left, F["VSS"], device.source.right, device.source.top)
for device in (dummy1, dummy2):
    metal("VSS", 1, device.drain.left, device.gate[1] - PAD, device.gate[0] + PAD, upper_tie.center().y)

# VDD
# The well ties meet a Metal1 spine at the left edge, the upper PMOS sources
# rise to the upper tie, and the upper tie reaches the rail through the
# resistor heads. The first PMOS row has its own track in channel B.
wire("VDD", 1, (1.56, well_tie.center().y), (1.56, upper_well_tie.center().y), width=0.6)
for device in upper_row:
    if device is not xmprc:
        wire("VDD", 1, node(device.source), (node(device.source)[0], upper_well_tie.center().y))
for x in (2.6, 28.6):
    wire("VDD", 1, (x, 62.84), (x, upper_well_tie.center().y))
# The spine on the right runs over the resistors' VDD heads.
VDD_SPINE = grid(degeneration[0].right.center().x)
vdd_drop = leftmost(xm6.source)
wire("VDD", 1, vdd_drop, (vdd_drop[0], B["VDD"]), (node(xmpt.source)[0], B["VDD"]), node(xmpt.source))
jog("VDD", (vdd_drop[0], well_tie.center().y), B["VDD"])
wire("VDD", 1, (VDD_SPINE, upper_well_tie.center().y), (VDD_SPINE, 79.56), width=0.6)
first, last = degeneration[0][0], degeneration[4][0]
metal("VDD", 1, first.left, upper_well_tie.center().y, first.right, first.top)
metal("VDD", 1, last.left, last.bottom, last.right, 79.7)
for x in (last.center().x, VDD_SPINE):
    for y in (78.52, 79.56):
        via("VDD", x, y)

# INPUTS
wire("Y", 2, (0.52, 49.92), (2.08, 49.92), (2.08, pair_y + 2 * PITCH))
wire("XS", 2, (0.52, 53.56), (2.08, 53.56), (2.08, pair_y + 3 * PITCH))

# XF
# Over the capacitor, down beside the NMOS rows to the follower's source, and
# across the follower to the pull-down drain.
wire("XF", 2, (0.52, 31.2), (30.68, 31.2), (30.68, 17.16), "via", node(xmf.source))
wire("XF", 1, node(xmx2.drain), (37.96, 27.04), "via", (30.68, 27.04))

# o2
# Metal1 over the follower group from the top plate's stack, one track in
# channel D to xm5, and up to xm6c.
via("o2", *o2_stack)
wire("o2", 1, o2_stack, (o2_stack[0], 28.08), (47.32, 28.08), "via", (47.32, D["o2"]), "via",
     (node(xm5a.drain)[0], D["o2"]), "via", node(xm5a.drain), "via")
wire("o2", 1, xmf.gate, (xmf.gate[0], 28.08))
wire("o2", 1, node(xsn3.drain), (42.64, 28.08))
jog("o2", node(xm6c.drain, 51.48), D["o2"])
jog("o2", node(xm5b.drain), D["o2"])

# o1
# From the nulling resistor up the left of the NMOS rows, over the follower
# group, and up beside the input pair to its drain line. A branch along
# channel D reaches the loads.
wire("o1", 1, (rc2[0].left, 6.76), (32.24, 6.76), "via", (32.24, 26.0), (46.28, 26.0),
     (46.28, pair_y - 25 * PITCH), (input_pair.right - 1.04, pair_y - 25 * PITCH))
wire("o1", 1, xmx2.gate, (xmx2.gate[0], 26.0), "via")
wire("o1", 1, node(xsn2.drain), (45.76, 26.0), "via")
# xm5a's gate meets xm3's drain column, and xm5b's gate drops from the end
# of the channel D branch.
o1_drop = grid((xm5a.gate[0] + xm3.drain.left) / 2)
jog("o1", (o1_drop, xm5a.gate[1]), D["o1"])
wire("o1", 1, (xm5b.gate[0], D["o1"]), (46.28, D["o1"]), "via")
jog("o1", xm5b.gate, D["o1"])
wire("o1", 1, xm5a.gate, (xm3.drain.left + 0.08, xm5a.gate[1]))

# o1b
wire("o1b", 2, (input_pair.right - 1.04, pair_y - 26 * PITCH), (45.24, pair_y - 26 * PITCH), (45.24, E["o1b"]), "via",
     (69.16, E["o1b"]))
jog("o1b", (69.16, 27.56), E["o1b"])
wire("o1b", 1, xm3.gate, xm4.gate)
diode("o1b", xm4)

# ts, n6 AND nt
wire("ts", 1, (44.99, pair_y + 4 * PITCH), (45.76, pair_y + 4 * PITCH), (45.76, E["ts"]),
     (node(xmptc.drain)[0], E["ts"]), node(xmptc.drain))
# Each cascode's source strap steps down between the devices to the drain
# strap of its current source.
for cascode, source, net in ((xm6c, xm6, "n6"), (xmptc, xmpt, "nt")):
    step = between(cascode.box, source.box)
    wire(net, 1, node(cascode.source), (step, node(cascode.source)[1]), (step, node(source.drain)[1]),
         leftmost(source.drain))

# nc AND nr1
via("nc", *nc_stack)
wire("nc", 1, nc_stack, (nc_stack[0], 4.68), (rc1[0].center().x, 4.68))
wire("nr1", 1, (rc1[1].center().x, 4.68), (rc2[1].center().x, 6.76))

# IB, PD AND PDB
diode("IB", xmb)
gates("IB", xmb, xmn1, xmn2)
wire("IB", 1, xmn2.gate, (57.2, 13.0), "via", (PIN_X - 1.04, 13.0), (PIN_X - 1.04, 16.64), (PIN_X, 16.64))
wire("PD", 2, (PIN_X, 12.48), (33.8, 12.48))
for device in (xsn1, xsn4, xsn3, xsn2):
    wire("PD", 2, (device.gate[0], 12.48), device.gate, "via")
gates("PDB", xsp1, xsp2, xsp4, xsp5)
wire("PDB", 2, xsp5.gate, (PIN_X, GATES))

# ks AND nz
diode("ks", xmx3)
gates("ks", xmx3, xmx4, xmx7)
wire("ks", 1, node(xmx2.source), (37.96, F["ks"]), (node(xmx3.drain)[0], F["ks"]), node(xmx3.drain))
wire("nz", 1, node(xmnc.drain), (71.24, 14.56), (71.24, 10.4), node(xmncc.source))

# nq
# Channel F joins the power-down switch to the Z mirror, where the net rises.
diode("nq", xmnd)
gates("nq", xmnd, xmnc)
wire("nq", 1, node(xsn4.drain), (36.4, F["nq"]), (63.96, F["nq"]))
wire("nq", 1, node(xmnd.drain), (63.44, F["nq"]))
jog("nq", (63.96, F["nq"]), B["nq"])
wire("nq", 1, (63.96, B["nq"]), (CLIMB["nq"], B["nq"]), "via", (CLIMB["nq"], TOP["nq"]), (COPIES, TOP["nq"]))

# vcn
diode("vcn", xmncb)
gates("vcn", xmncc, xmncb)
wire("vcn", 1, node(xsn1.drain), (33.28, F["vcn"]), (85.8, F["vcn"]))
wire("vcn", 1, node(xmncb.drain), (84.24, F["vcn"]))
jog("vcn", (85.8, F["vcn"]), B["vcn"])
wire("vcn", 1, (85.8, B["vcn"]), (CLIMB["vcn"], B["vcn"]), "via", (CLIMB["vcn"], TOP["vcn"]),
     node(xmpn.drain), "via")

# nd
# Up from the follower's drain, along channel D, and up beside the input pair
# to the copies. xsp4 joins in channel B.
wire("nd", 1, node(xmf.drain), (33.28, 27.56), "via", (33.28, D["nd"]), "via", (CLIMB["nd"], D["nd"]), "via",
     (CLIMB["nd"], TOP["nd"]), (COPIES, TOP["nd"]))
via("nd", CLIMB["nd"], B["nd"])
wire("nd", 1, (CLIMB["nd"], B["nd"]), (78.0, B["nd"]))
jog("nd", node(xsp4.drain), B["nd"])

# pb
diode("pb", xmpb)
gates("pb", xmpb, xmpn, xmpr)
for point in (node(xmn1.drain), xm6.gate, xmpt.gate, node(xsp1.drain)):
    jog("pb", point, B["pb"])
wire("pb", 1, (xmpt.gate[0], B["pb"]), (CLIMB["pb"], B["pb"]), "via", (CLIMB["pb"], TOP["pb"]), (34.84, TOP["pb"]),
     node(xmpb.drain), "via")

# vcp
diode("vcp", xmpcb)
gates("vcp", xmprc, xmpcb)
vcp_drops = [node(xmn2.drain), xm6c.gate, xmptc.gate, node(xmpcb.drain), node(xsp2.drain)]
for point in vcp_drops:
    jog("vcp", point, B["vcp"])
wire("vcp", 1, (min(x for x, _ in vcp_drops), B["vcp"]), (max(x for x, _ in vcp_drops), B["vcp"]))

# Z
jog("Z", node(xmncc.drain), E["Z"])
# Z reaches its pin from channel B, past the end of the first PMOS row.
wire("Z", 1, (73.84, E["Z"]), (90.96, E["Z"]), "via", (90.96, B["Z"]), "via", (49.4, B["Z"]))
wire("Z", 1, (90.96, B["Z"]), (PIN_X - 2.08, B["Z"]), "via", (PIN_X - 2.08, 44.2), (PIN_X, 44.2))
for device in (xmprc, xmx6):
    jog("Z", node(device.drain), B["Z"])

# nxa
diode("nxa", xmx5)
gates("nxa", xmx5, xmx6)
for point in (node(xmx4.drain), node(xmx5.drain), node(xsp5.drain)):
    jog("nxa", point, B["nxa"])
wire("nxa", 1, (node(xmx4.drain)[0], B["nxa"]), (62.92, B["nxa"]))

# IOFS
jog("IOFS", node(xmx7.drain), B["IOFS"])
iofs_x = node(xmx7.drain)[0]
wire("IOFS", 1, (iofs_x, B["IOFS"]), (CLIMB["IOFS"], B["IOFS"]), "via", (CLIMB["IOFS"], TOP["IOFS"]),
     (COPIES, TOP["IOFS"]))
# The run to the pin drops to Metal1 past the tail source, so fl can climb
# across it.
iofs_step = max(iofs_x, grid(xmpt.box.right + PITCH))
wire("IOFS", 2, (iofs_x, 38.48), (iofs_step, 38.48), "via", (PIN_X - 1.04, 38.48), "via", (PIN_X, 38.48))

# nrf
wire("nrf", 1, node(xmpr.drain), (46.8, 55.64), (46.8, 59.8), node(xmprc.source))

# FLOOR ON o2
# o2 continues along channel D to the clamp, which takes VDD from the well
# tie. fl climbs on Metal2 between the nxa and IOFS drops to xmlp.
clamp_source = node(xmlc.source, xmlc.source.left + PAD + PITCH / 2)
clamp_drain = node(xmlc.drain, xmlc.drain.left + PAD + PITCH / 2)
wire("o2", 1, (node(xm5a.drain)[0], D["o2"]), (clamp_source[0], D["o2"]), "via", clamp_source, "via")
via("VDD", *clamp_drain)
wire("VDD", 2, clamp_drain, (clamp_drain[0], well_tie.center().y), "via")
diode("fl", xmls)
wire("fl", 1, node(xmls.drain), (xmlc.gate[0], node(xmls.drain)[1]), xmlc.gate)
wire("fl", 1, xmlc.gate, (xmlc.gate[0], 27.04), (node(xmlp.drain)[0], 27.04), "via", node(xmlp.drain), "via")
diode("fr", xmlr)
fr_x = grid((xmls.box.right + xmlr.box.left) / 2)
wire("fr", 1, node(xmls.source), (fr_x, node(xmls.source)[1]), (fr_x, node(xmlr.drain)[1]), node(xmlr.drain))
metal("VSS", 1, xmlr.source.left, F["VSS"], xmlr.source.right, xmlr.source.top)
jog("pb", xmlp.gate, B["pb"])
wire("pb", 1, (xmpt.gate[0], B["pb"]), (xmlp.gate[0], B["pb"]))
wire("VDD", 1, (node(xmpt.source)[0], B["VDD"]), (node(xmlp.source)[0], B["VDD"]), node(xmlp.source))

# SOURCE RESISTORS TO THE COPIES
# Each source head steps out to its own Metal2 drop at the left edge, the
# innermost for the highest line, so that no line crosses another's drop.
for k, (net, x) in enumerate((("sdd", 0.52), ("sdc", 1.04), ("sdo", 1.56)), start=1):
    head = degeneration[k][0]
    y = grid(head.center().y)
    line = upper_y + (k + 1) * PITCH
    wire(net, 1, (head.right - PAD, y), (x, y), "via", (x, line), (5.72, line))

# SHORT CHECK
# KLayout ends with status 0 on sys.exit("..."), so a failure raises instead.
for level in (1, 2):
    drawn = [(net, region.merged()) for (net, on), region in metals.items() if on == level]
    for k, (net, region) in enumerate(drawn):
        for other, rest in drawn[k + 1:]:
            if not region.interacting(rest).is_empty():
                raise RuntimeError(f"{net} touches {other} on Metal{level}")

# FILL EXCLUSION
# Chip fill stays off the matched arrays: the input pair, the loads with the
# gain device, and the follower diode with its copies and their resistors.
# Magic reads the kit's nofill purposes of Activ and of the metals as
# obstructions: Activ (1/23) replaces the poly of every gate and resistor, and
# the metal ones hide wiring capacitance from extraction. GatPoly (5/23), which
# the kit's filler also keeps Activ tiles out of, and NoMetFiller (160/0), which
# it honours on every metal, stand in for them, as in the other cells.
NOFILL = [(5, 23), (160, 0)]
arrays = [input_pair, dummy1.box + dummy2.box, copies_box + degeneration[0].box + degeneration[-1].box]
for box in arrays:
    grown = box.enlarged(1.0, 1.0)
    for number, datatype in NOFILL:
        top.shapes(layout.layer(number, datatype)).insert(grown)

# MERGE AND WRITE
for name in ("metal1", "metal2"):
    merged = pya.Region(top.shapes(LAYER[name])).merged()
    top.shapes(LAYER[name]).clear()
    top.shapes(LAYER[name]).insert(merged)
outline = top.dbbox()
if outline != pya.DBox(0, 0, WIDTH, height):
    raise RuntimeError(f"outline {outline} is not the rails' 0, 0 to {WIDTH}, {height}")
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {outline.width():.2f} x {outline.height():.2f} um")
