import os
import re
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", "vic_rconv.gds")


def sizes(instance):
    """w, l and b of one resistor of the cell's netlist, as the PCell takes them."""
    with open(os.path.join(ROOT, "cells", "vic_rconv.spice")) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0] == instance:
                return dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
    raise RuntimeError(f"no {instance} in cells/vic_rconv.spice")


SEGMENT = sizes("xr1")
COLUMNS = 10       # eight segments between two dummies
POLY_SPACE = 1.0
PITCH = float(SEGMENT["w"].rstrip("u")) + POLY_SPACE
RING_GAP = 1.0     # array bounding box to the inner edge of the tie ring
RING_WIDTH = 1.0
ACTIV_GAP = 0.4    # side bars to the top and bottom bars, so the pSD gap clears pSD.b
M1_SPACE = 0.22    # M1.e beside the 1 um ring
FILL_MARGIN = 1.0
GATPOLY_NOFILL = (5, 23)
NO_METAL_FILL = (160, 0)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vic_rconv")
metal1 = layout.layer(8, 0)
metal1_text = layout.layer(8, 25)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def metal(x1, y1, x2, y2):
    top.shapes(metal1).insert(pya.DBox(x1, y1, x2, y2))


def label(name, box):
    top.shapes(metal1_text).insert(pya.DText(name, pya.DTrans(box.center().x, box.center().y)))


def head(column, box):
    return box.moved(column * PITCH, 0)


# SEGMENTS AND DUMMIES
# One PCell variant for all ten columns, all in R0, so every segment sees the
# same neighbours and the same etch. Columns 0 and 9 are the dummies.
segment = layout.create_cell("rppd", "SG13_dev", {key: SEGMENT[key] for key in ("w", "l", "b")})
heads = [polygon.bbox().to_dtype(layout.dbu) for polygon in pya.Region(segment.begin_shapes_rec(metal1)).merged().each()]
bottom_head, top_head = sorted(heads, key=lambda box: box.bottom)
for column in range(COLUMNS):
    place(segment, column * PITCH, 0)
array = segment.dbbox()
array.right += (COLUMNS - 1) * PITCH

# TIE RING
inner = array.enlarged(RING_GAP, RING_GAP)
outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
bar_width = f"{RING_WIDTH:.3f}u"
side_height = outer.height() - 2 * (RING_WIDTH + ACTIV_GAP)
across = layout.create_cell("ptap1", "SG13_dev", {"w": f"{outer.width():.3f}u", "l": bar_width})
side = layout.create_cell("ptap1", "SG13_dev", {"w": bar_width, "l": f"{side_height:.3f}u"})
place(across, outer.left, outer.bottom)
place(across, outer.left, inner.top)
place(side, outer.left, outer.bottom + RING_WIDTH + ACTIV_GAP)
place(side, inner.right, outer.bottom + RING_WIDTH + ACTIV_GAP)
ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
top.shapes(metal1).insert(ring)

# SERIES STRAPS
# TOP enters at the top of column 1; straps alternate bottom (1-2, 3-4, 5-6,
# 7-8) and top (2-3, 4-5, 6-7), so BOT leaves at the top of column 8.
for column in (1, 3, 5, 7):
    left, right = head(column, bottom_head), head(column + 1, bottom_head)
    metal(left.left, left.bottom, right.right, right.top)
for column in (2, 4, 6):
    left, right = head(column, top_head), head(column + 1, top_head)
    metal(left.left, left.bottom, right.right, right.top)

# DUMMIES TO THE RING
for box in (bottom_head, top_head):
    metal(inner.left, box.bottom, box.right, box.top)
    far = head(COLUMNS - 1, box)
    metal(far.left, far.bottom, inner.right, far.top)

# TERMINAL PADS
# TOP and BOT grow up to the ring, so the core can land a current path and a
# separate sense tap on TOP, and a wide return on BOT.
terminals = {}
for name, column in (("TOP", 1), ("BOT", 8)):
    box = head(column, top_head)
    metal(box.left, box.bottom, box.right, inner.top - M1_SPACE)
    terminals[name] = pya.DBox(box.left, box.bottom, box.right, inner.top - M1_SPACE)

# FILL EXCLUSION
# The kit's filler keeps Activ and GatPoly tiles out of GatPoly:nofill, and
# metal tiles on every level out of NoMetFiller. Magic reads the nofill
# purposes of Activ and the metals as obstructions and loses the wiring
# capacitance over them, so those are not drawn.
keepout = array.enlarged(FILL_MARGIN, FILL_MARGIN)
for number in (GATPOLY_NOFILL, NO_METAL_FILL):
    top.shapes(layout.layer(*number)).insert(keepout)

# PORTS
label("TOP", terminals["TOP"])
label("BOT", terminals["BOT"])
label("VSS", pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom))

# ORIGIN AT THE LOWER LEFT CORNER
corner = top.bbox()
top.transform(pya.Trans(-corner.left, -corner.bottom))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
