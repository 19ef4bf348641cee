import collections
import functools
import math
import os
import re
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", "vic_ota.gds")

WIDTH = 68.0
HEIGHT = 140.0
RAIL = 2.5
GRID = 0.5         # straps and resistor heads end on this grid
WIRE = 0.3         # Metal1 and Metal2 wiring
CUT = 0.19         # Via1
FINGER_GAP = 0.38  # poly pitch is l + 0.38 in the MOS PCells
FILL_MARGIN = 1.0
GATPOLY_NOFILL = (5, 23)
NO_METAL_FILL = (160, 0)


def sizes(instance):
    """The parameters of one device of the cell's netlist, in um or as counts."""
    with open(os.path.join(ROOT, "cells", "vic_ota.spice")) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0] == instance:
                found = re.findall(r"(\w+)=([\d.]+)u?\b", line.split(";")[0].split("$")[0])
                return {key: float(value) for key, value in found}
    raise RuntimeError(f"no {instance} in cells/vic_ota.spice")


PAIR = sizes("xma")
DEGENERATION = sizes("xra1")
RES_Y = 12.78      # lower end of the resistor bodies

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vic_ota")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal2.pin": (10, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def draw(name, box):
    top.shapes(layer[name]).insert(box)


# PCELLS
@functools.cache
def pcell(name, **parameters):
    given = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in parameters.items()}
    cell = layout.create_cell(name, "SG13_dev", given)
    if cell is None or cell.is_empty():
        raise RuntimeError(f"PCell {name} {given} drew nothing")
    return cell


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


# MOS
# Even diffusion columns go to a strap below the device, odd ones to a strap
# above it, and a poly bar above the upper strap joins the gate fingers.
# Mirror swaps the columns from left to right. low, high and gate are the
# schematic's nets on the lower strap, the upper strap and the gate, and a
# diode gets a Metal1 tie from the upper strap to the gate bar.
Mos = collections.namedtuple("Mos", "left right low high gate gate_left gate_right")


def mos(kind, w, l, ng, x, row, low, high, gate, mirror=False):
    finger = w / ng
    width = 0.3 + ng * (l + FINGER_GAP)
    bottom = row + 0.37
    place(pcell("nmosHV" if kind == "n" else "pmosHV", w=w, l=l, ng=ng),
          pya.DTrans(pya.DTrans.M90, x + width, bottom) if mirror else pya.DTrans(x, bottom))

    def box(x1, y1, x2, y2):
        if mirror:
            x1, x2 = width - x2, width - x1
        return pya.DBox(x + x1, bottom + y1, x + x2, bottom + y2)

    upper = -0.37 + math.ceil((finger + 0.74) / GRID - 1e-6) * GRID
    gate_y = upper + 1.0
    for column in range(ng + 1):
        left = 0.07 + column * (l + FINGER_GAP)
        draw("Metal1", box(left, -0.37, left + 0.16, 0) if column % 2 == 0 else box(left, finger, left + 0.16, upper))
    draw("Metal1", box(0.02, -0.52, width - 0.02, -0.22))
    draw("Metal1", box(0.02, upper - 0.15, width - 0.02, upper + 0.15))

    # GATE BAR
    first, last = 0.34, 0.34 + (ng - 1) * (l + FINGER_GAP) + l
    for index in range(ng):
        left = 0.34 + index * (l + FINGER_GAP)
        draw("GatPoly", box(left, finger + 0.18, left + l, gate_y - 0.15))
    if last - first < 0.8:
        middle = (first + last) / 2
        first, last = middle - 0.4, middle + 0.4
    draw("GatPoly", box(first, gate_y - 0.15, last, gate_y + 0.15))
    count = int((last - first - 0.14 + 0.18) / 0.34 + 1e-6)
    start = (first + last) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        left = start + index * 0.34
        draw("Cont", box(left, gate_y - 0.08, left + 0.16, gate_y + 0.08))
    bar = box(first, gate_y - 0.15, last, gate_y + 0.15)
    draw("Metal1", bar)
    if gate == high:
        draw("Metal1", box(last - 0.3, upper - 0.15, last, gate_y + 0.15))
    return Mos(x + 0.02, x + width - 0.02, row, bottom + upper, bottom + gate_y, bar.left, bar.right)


# RESISTORS
# The upper head is stretched onto the grid.
def head_y(l, y):
    return math.ceil((y + l + 0.28) / GRID - 1e-6) * GRID


def rppd(l, x, y):
    place(pcell("rppd", w=1.0, l=l, b=0), pya.DTrans(x, y))
    draw("Metal1", pya.DBox(x + 0.02, y + l + 0.13, x + 0.98, head_y(l, y) + 0.15))


# WIRING
# Metal2 runs vertically and lands on straps, gate bars and tracks through a
# Via1 at each stop. Metal1 tracks run along the channels between the device
# rows, and short Metal1 drops join straps to them. Runs reach half a width
# past their end points, so a Via1 at an end point is enclosed on every side.
def run(name, x1, y1, x2, y2):
    half = WIRE / 2
    draw(name, pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


def track(y, x1, x2):
    run("Metal1", x1, y, x2, y)


def drop(x, y1, y2):
    run("Metal1", x, y1, x, y2)


def column(x, *stops, end=None):
    run("Metal2", x, min(stops), x, max(stops) if end is None else end)
    for y in stops:
        draw("Via1", pya.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))


# RAILS
for name, y in (("VSS", RAIL / 2), ("VDD", HEIGHT - RAIL / 2)):
    draw("Metal2", pya.DBox(0, y - RAIL / 2, WIDTH, y + RAIL / 2))
    top.shapes(layer["Metal2.pin"]).insert(pya.DText(name, pya.DTrans(WIDTH / 2, y)))

# INPUT GROUP
# One n-well on VDD holds the degeneration resistors and the input pair. The
# pair is drawn as four single-finger islands in the order A B B A, mirrored
# about the centre, which LVS merges back into xma and xmbb. The resistors are
# xra1 xrb1 xrb2 xra2 between two dummies.
DEG_HEAD = head_y(DEGENERATION["l"], RES_Y)
DEG_X = [4.0 + 2.0 * k for k in range(6)]
place(pcell("ntap1", w=1.0, l=DEG_HEAD - 0.5 - 5.0), pya.DTrans(1.5, 5.0))
island = PAIR["w"] / PAIR["ng"]
a1, b1, b2, a2 = [mos("p", island, PAIR["l"], 1, x, 4.5, source, drain, gate, mirror=mirror)
                  for x, gate, source, drain, mirror in ((4.0, "INP", "sa", "fa", False), (6.5, "zref", "sb", "fb", False),
                                                         (9.0, "zref", "sb", "fb", True), (11.5, "INP", "sa", "fa", True))]
for x in DEG_X:
    rppd(DEGENERATION["l"], x, RES_Y)
draw("NWell", pya.DBox(0.5, 3.5, 16.5, DEG_HEAD + 1.0))

# FILL EXCLUSION
# Over the input pair and its degeneration resistors. The kit's filler keeps
# Activ and GatPoly tiles out of GatPoly:nofill, and metal tiles on every
# level out of NoMetFiller. Magic reads the nofill purposes of Activ and the
# metals as obstructions and loses the wiring capacitance over them, so those
# are not drawn.
keepout = pya.DBox(a1.left, a1.low, a2.right, a1.gate)
for x in DEG_X:
    keepout += pcell("rppd", w=1.0, l=DEGENERATION["l"], b=0).dbbox().moved(x, RES_Y)
keepout = keepout.enlarged(FILL_MARGIN, FILL_MARGIN)
for number in (GATPOLY_NOFILL, NO_METAL_FILL):
    top.shapes(layout.layer(*number)).insert(keepout)

# RZ AND THE Z REFERENCE RESISTOR
rppd(97.5, 19.0, 12.78)  # xrz1, INP to rz
rppd(97.5, 21.0, 12.78)  # xrz2, zz to rz
rppd(25.0, 23.0, 12.78)  # xrzr, VSS to szr

# SUBSTRATE TIES
place(pcell("ptap1", w=49.5, l=1.0), pya.DTrans(17.5, 1.8))
place(pcell("ptap1", w=42.0, l=1.0), pya.DTrans(25.0, 23.0))

# FOLDING SINKS AND CASCODES
xmsa = mos("n", 10.0, 4.0, 5, 25.0, 4.0, "VSS", "fa", "IB")
xmca = mos("n", 8.0, 1.0, 2, 49.5, 4.0, "fa", "ua", "vcn")
xmcb = mos("n", 8.0, 1.0, 2, 54.0, 4.0, "fb", "OUT", "vcn")
xmsb = mos("n", 10.0, 4.0, 5, 25.0, 11.5, "VSS", "fb", "IB")

# WINDOW CLAMP AND POWER-DOWN PULL-DOWNS
xmclr = mos("n", 16.0, 1.0, 2, 49.5, 11.5, "zl", "vcl", "vcl")
xmcl = mos("n", 8.0, 1.0, 1, 54.0, 11.5, "zz", "VDD", "vcl")
xsn2 = mos("n", 1.0, 0.5, 1, 57.5, 11.5, "VSS", "INP", "PD")
xsn3 = mos("n", 1.0, 0.5, 1, 60.0, 11.5, "VSS", "zref", "PD")
xsn4 = mos("n", 1.0, 0.5, 1, 62.5, 11.5, "VSS", "vcl", "PD")

# BIAS SINKS AND REFERENCES
xmb, xmn1, xmn2, xmn3 = [mos("n", 2.0, 4.0, 1, x, 25.0, "VSS", drain, "IB")
                         for x, drain in ((25.0, "IB"), (31.0, "pb"), (37.0, "vcp"), (43.0, "vct"))]
xmzl = mos("n", 2.0, 4.0, 1, 49.0, 25.0, "VSS", "zl", "zl")
xmzr = mos("n", 2.0, 4.0, 1, 55.0, 25.0, "szr", "zref", "zref")
xsn1 = mos("n", 1.0, 0.5, 1, 61.0, 25.0, "VSS", "vcn", "PD")
xmncb = mos("n", 1.0, 8.0, 1, 25.0, 31.0, "VSS", "vcn", "vcn")
xmzh = mos("n", 2.0, 12.0, 1, 35.0, 31.0, "VSS", "zh", "zh")
xmnch = mos("n", 1.0, 16.0, 1, 49.0, 31.0, "VSS", "vch", "IB")

# UPPER CLAMP
# Each PMOS sits in its own n-well, tied to its source (zh, zz).
place(pcell("ntap1", w=1.0, l=8.0), pya.DTrans(25.5, 39.37))
xmchr = mos("p", 8.0, 1.0, 1, 27.5, 39.0, "zh", "vch", "vch")
draw("NWell", pya.DBox(24.8, 38.6, 29.9, 47.99))
place(pcell("ntap1", w=1.0, l=8.0), pya.DTrans(34.5, 39.37))
xmch = mos("p", 8.0, 1.0, 1, 36.5, 39.0, "zz", "VSS", "vch")
draw("NWell", pya.DBox(33.8, 38.6, 38.9, 47.99))

# PMOS BAND
place(pcell("ntap1", w=40.5, l=1.0), pya.DTrans(25.5, 75.0))
xmpcl = mos("p", 1.0, 2.0, 1, 31.5, 77.0, "VDD", "vcl", "pb")
xmpcb = mos("p", 3.0, 6.0, 1, 44.0, 77.0, "VDD", "vcp", "vcp")
xsp1, xsp2, xsp3, xsp4 = [mos("p", 1.0, 0.5, 1, x, 77.0, "VDD", drain, "PDB")
                          for x, drain in ((52.0, "pb"), (54.5, "vcp"), (57.0, "vct"), (59.5, "ua"))]
xmpb, xmpn, xmpz, xmpzh, xmpct = [mos("p", 4.0, 2.0, 1, x, 84.5, "VDD", drain, gate)
                                  for x, drain, gate in ((25.5, "pb", "pb"), (41.0, "vcn", "pb"), (45.0, "zref", "pb"),
                                                         (53.0, "zh", "pb"), (57.0, "vct", "vct"))]
xmpzl = mos("p", 3.0, 2.0, 1, 49.0, 84.5, "VDD", "zl", "pb")
xmpt = mos("p", 16.0, 2.0, 4, 29.5, 84.5, "VDD", "nt", "pb")
xmptc = mos("p", 16.0, 1.0, 4, 61.0, 84.5, "nt", "ts", "vcp")
place(pcell("ntap1", w=40.5, l=1.0), pya.DTrans(25.5, 92.5))
xmta = mos("p", 40.0, 1.0, 4, 25.5, 94.5, "VDD", "ta", "ua")
xmtb = mos("p", 40.0, 1.0, 4, 32.5, 94.5, "VDD", "tb", "ua")
xmtca = mos("p", 40.0, 0.5, 4, 40.0, 94.5, "ta", "ua", "vct")
xmtcb = mos("p", 40.0, 0.5, 4, 45.0, 94.5, "tb", "OUT", "vct")
xsp0 = mos("p", 2.0, 0.5, 1, 50.5, 94.5, "VDD", "OUT", "PDB")
draw("NWell", pya.DBox(24.8, 74.3, 67.5, 107.5))

# CZ
# Two MIMs stacked with their bottom plates joined on Metal5 at the left and
# their top plates joined on TopMetal1 at the right, over a Metal5 island
# that takes zz down to Metal2. The bottom plates reach the VSS rail through
# a stack at the lower edge.
for y in (0.8, 73.2):
    place(pcell("cmim", w=66.0, l=66.0), pya.DTrans(0.8, y))
draw("Metal5", pya.DBox(2.0, 67.0, 6.0, 73.0))
draw("TopMetal1", pya.DBox(62.0, 66.0, 65.0, 74.0))
to_top = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
place(to_top, pya.DTrans(63.5, 70.0))
to_plate = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
place(to_plate, pya.DTrans(34.0, 1.25))

# THICK GATE OXIDE
draw("ThickGateOx", pya.DBox(0.3, 0.8, WIDTH - 0.3, HEIGHT - 0.8))

# PORTS
PORTS = {"PD": 13.0, "INP": 19.0, "IB": 27.0, "PDB": 80.0, "OUT": 100.0}
EDGE = WIDTH - 0.5  # x of the pin centres
for name, y in PORTS.items():
    draw("Metal2", pya.DBox(WIDTH - 1.0, y - 0.5, WIDTH, y + 0.5))
    top.shapes(layer["Metal2.pin"]).insert(pya.DText(name, pya.DTrans(EDGE, y)))

# VSS
for x in range(25):
    column(18.5 + 2 * x, 2.2)  # lower ptap to the rail
column(30.0, 2.2, xmsa.low, xmsb.low, 23.5)
column(40.0, 2.2, xmsa.low, xmsb.low, 23.5)
column(23.5, 2.2, 12.5)
track(xsn2.low, xsn2.left + 0.15, 64.5)
drop(64.5, 2.2, xsn2.low)
track(xmb.low, xmb.left + 0.15, xmzl.right - 0.15)
for x in (27.0, 39.0, 52.0, 61.6):
    drop(x, 23.5, xmb.low)
track(xmncb.low, xmncb.left + 0.15, xmnch.right - 0.15)
column(28.0, xmb.low, xmncb.low)
column(37.6, xmzh.low, xmch.high)

# VDD
# The dummies of the resistor array are shorted onto VDD, the far one by a
# strap beside the array, which keeps metal off the resistor bodies.
drop(2.0, DEG_HEAD - 0.7, 138.2)
track(138.2, 2.0, 15.75)
for x in (2.0, 4.5, 7.0, 9.5, 12.0, 14.5):
    column(x, 138.2)
track(12.5, 2.0, 4.5)
drop(4.5, DEG_HEAD - 0.2, 138.2)
drop(15.75, 12.5, 138.2)
track(12.5, 14.5, 15.75)
track(DEG_HEAD - 0.2, 14.5, 15.75)
for device in (xmpcl, xmpcb, xsp1, xsp2, xsp3, xsp4):
    drop(device.left + 0.15, 75.5, device.low)
for device in (xmta, xmtb, xsp0):
    drop(device.left + 0.15, 93.0, device.low)
track(xmpb.low, xmpb.left + 0.15, xmpct.right - 0.15)
column(25.9, 75.5, xmpb.low, 93.0, end=HEIGHT - 1.0)
track(xmcl.high, xmcl.right - 0.15, 65.7)
column(65.7, xmcl.high, 75.5, 93.0, end=HEIGHT - 1.0)

# INPUT PAIR AND DEGENERATION
# Islands B B are joined across their gap, the A islands below the pair (sa)
# and over the lower channel (INP, fa).
track(b1.low, b1.right, b2.left)
track(b1.high, b1.right, b2.left)
track(b1.gate, b1.gate_right, b2.gate_left)
track(3.6, 4.45, 12.75)
drop(4.45, 3.6, a1.low)
drop(12.75, 3.6, a2.low)
column(12.5, a2.low, 12.5)
column(10.5, b2.low, 12.5)

# SERIES STRAPS
track(DEG_HEAD - 0.2, 8.5, 10.5)
track(DEG_HEAD + 0.8, 6.5, 12.5)
drop(6.5, DEG_HEAD - 0.2, DEG_HEAD + 0.8)
drop(12.5, DEG_HEAD - 0.2, DEG_HEAD + 0.8)
track(110.8, 19.5, 21.5)

# LOWER CHANNEL
# Metal1 tracks from the input group along the gap between the first two NMOS rows.
channel = {"zz": 8.55, "INP": 9.15, "fa": 9.75, "fb": 10.35, "zref": 10.95, "ts": 11.55, "ua": 10.95}

# INP
for island in (a1, a2):
    drop((island.gate_left + island.gate_right) / 2, island.gate, channel["INP"])
track(channel["INP"], a1.gate_left + 0.15, 24.5)
column(19.5, channel["INP"], 12.5)
column(24.5, channel["INP"], 22.35)
track(22.35, 24.5, 58.1)
column(58.1, xsn2.high, PORTS["INP"], 22.35)
track(PORTS["INP"], 58.1, EDGE)
column(EDGE, PORTS["INP"])

# FA
column(5.5, a1.high, channel["fa"])
column(11.7, a2.high, channel["fa"])
track(channel["fa"], 5.5, 25.8)
column(25.8, xmsa.high, channel["fa"])
track(xmsa.high, xmsa.right - 0.15, 47.95)
drop(47.95, xmca.low, xmsa.high)
track(xmca.low, 47.95, xmca.left + 0.15)

# FB
column(6.9, b1.high, channel["fb"])
track(channel["fb"], 6.9, 26.6)
column(26.6, channel["fb"], xmsb.high)
column(46.9, 3.3, xmsb.high)
track(3.3, 46.9, 55.5)
drop(55.5, 3.3, xmcb.low)

# ZREF
column(9.9, b2.gate, channel["zref"])
track(channel["zref"], 9.9, 25.2)
column(25.2, channel["zref"], 21.2)
track(21.2, 25.2, 46.3)
column(46.3, 21.2, 40.6, xmpz.high)
track(40.6, 46.3, 59.4)
track(xsn3.high, 59.4, xsn3.left)
column(59.4, xsn3.high, xmzr.high, 40.6)

# TS
# Up beside the resistor array and over the top of Rz to xmptc.
track(12.5, 6.5, 8.5)
drop(7.5, channel["ts"], 12.5)
track(channel["ts"], 7.5, 17.6)
column(17.6, channel["ts"], 112.0)
track(112.0, 17.6, 64.0)
column(64.0, xmptc.high, 112.0)

# ZZ
# Rz and xmcl join the clamp pair's track, which climbs to the capacitor stack.
column(21.5, channel["zz"], 12.5)
track(channel["zz"], 21.5, 44.0)
column(44.0, channel["zz"], 37.8)
column(55.2, xmcl.low, 37.8)
drop(35.15, 37.8, 39.65)
track(xmch.low, 35.15, xmch.left)
track(37.8, 35.15, 63.5)
column(63.5, 37.8, end=70.0)

# ZH AND VCH
drop(26.1, 36.0, 39.65)
track(xmchr.low, 26.1, xmchr.left)
track(36.0, 26.1, 54.3)
drop(46.65, xmzh.gate, 36.0)
column(54.3, 36.0, xmpzh.high)
track(xmchr.gate, xmchr.gate_left + 0.15, 49.5)
column(49.5, xmnch.high, xmchr.gate)

# VCN
track(xmca.gate, 42.3, 61.6)
column(42.3, xmca.gate, 37.0, xmpn.high)
column(61.6, xmca.gate, xsn1.high)
column(30.0, xmncb.gate, 37.0)
track(37.0, 30.0, 42.3)

# VCP, VCT AND PB
# Straight up from the bias sinks to the PMOS band.
column(41.3, xmn2.high, xmpcb.gate)
track(xmpcb.gate, 41.3, 62.0)
column(55.1, xsp2.high, xmpcb.gate)
column(62.0, xmpcb.gate, xmptc.gate)
column(45.3, xmn3.high, xmtca.gate)
track(xmtca.gate, xmtca.gate_left + 0.15, 57.6)
column(57.6, xsp3.high, xmpct.high, xmtca.gate)
column(33.0, xmn1.high, xmpcl.gate, xmpb.gate)
track(xmpb.gate, xmpb.gate_left + 0.15, xmpzh.gate_right - 0.15)
drop((xmpzl.gate_left + xmpzl.gate_right) / 2, xmpzl.gate, xmpb.gate)
column(52.85, xsp1.high, xmpb.gate)

# ZL AND VCL
column(50.3, xmzl.high, xmpzl.high)
track(xmclr.low, 53.3, xmclr.left + 0.15)
column(53.3, xmclr.low, xmzl.high)
track(xmclr.gate, xmclr.gate_left + 0.15, 62.8)
column(62.8, xsn4.high, xmclr.gate, 52.0)
track(52.0, 36.0, 62.8)
track(xmpcl.high, xmpcl.right - 0.15, 36.0)
column(36.0, 52.0, xmpcl.high)

# SZR
track(38.3, 23.5, 24.5)
column(24.5, 30.0, 38.3)
track(30.0, 24.5, 58.4)
column(58.4, xmzr.low, 30.0)

# UA
column(50.9, xmca.high, channel["ua"])
track(channel["ua"], 50.9, 60.1)
column(60.1, channel["ua"], xsp4.high, 108.0)
track(108.0, 37.6, 60.1)
drop(37.6, xmta.gate, 108.0)
track(xmta.gate, xmta.gate_left + 0.15, xmtb.gate_right - 0.15)
column(40.3, xmtca.high, 108.0)

# NT, TA AND TB
column(38.9, 83.3, xmpt.high)
track(83.3, 38.9, 61.5)
drop(61.5, 83.3, xmptc.low)
column(28.6, xmta.high, 109.2)
track(109.2, 28.6, 42.9)
column(42.9, xmtca.low, 109.2)
column(35.5, xmtb.high, 109.8)
track(109.8, 35.5, 46.9)
column(46.9, xmtcb.low, 109.8)

# OUT
column(56.6, xmcb.high, PORTS["OUT"])
drop(52.2, xsp0.high, xmtcb.high)
track(xsp0.high, xsp0.right - 0.15, 52.2)
track(xmtcb.high, xmtcb.right - 0.15, 52.2)
track(PORTS["OUT"], 52.2, EDGE)
column(EDGE, PORTS["OUT"])

# IB
for device in (xmsa, xmsb):
    track(device.gate, device.gate_right - 0.15, 48.35)
track(xmb.gate, xmb.gate_left + 0.15, 48.35)
track(xmnch.gate, 48.35, EDGE)
column(48.35, xmsa.gate, xmsb.gate, xmb.gate, xmnch.gate)
column(EDGE, xmnch.gate, end=PORTS["IB"])

# PD AND PDB
track(xsn2.gate, xsn2.gate_left + 0.15, EDGE)
drop(EDGE, PORTS["PD"], xsn2.gate)
column(EDGE, PORTS["PD"])
track(xsn1.gate, xsn1.gate_left + 0.15, 65.0)
column(65.0, xsn2.gate, xsn1.gate)
track(xsp1.gate, 51.3, EDGE)
column(EDGE, PORTS["PDB"])
column(51.3, xsp1.gate, xsp0.gate)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um, origin ({bbox.left:.2f}, {bbox.bottom:.2f})")
