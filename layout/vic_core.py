import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUTPUT = globals().get("output") or os.path.join(GDS, "vic_core.gds")

# PLAN
# The four cells stand in one row on a common VSS line, the conveyor and the
# OTA side by side on the left, the resistor between them and the mirror. Each
# cell brings its ports to Metal2 pins at its edges (the resistor to Metal1 on
# its heads). Every pin rises on its own Metal3 column in the gap beside its
# cell into a channel above the row, where each net has one Metal4 track. The
# core's pins sit on Metal2 at the top edge, above a Metal4 VDD bus.
CELLS = ["vic_ccii", "vic_ota", "vic_rconv", "vic_mirror"]
PITCH = 1.6          # Metal3 columns and Metal4 tracks
WIRE = 0.6
PAD = 0.8            # via pad on both metals, 2 x 2 cuts
MARGIN = 2.0         # cell edge to the nearest column
CHANNEL_GAP = 3.0    # tallest cell to the first track
BUS = 4.0            # Metal4 VDD bus

# Columns in each gap, the first one nearest the cell whose pins use it.
# Columns of a cell's right-edge pins go rightwards in order of falling pin
# height, so no stub crosses a column; left-edge pins go leftwards likewise.
GAPS = [
    ("left of vic_ccii", ["XS", "Y", "XF"]),
    ("vic_ccii to vic_ota", ["PDB", "Z", "IOFS", "IB", "PD"]),
    ("vic_ota to vic_rconv", ["OUT", "PDB", "IB", "INP", "PD"]),
    ("vic_rconv to vic_mirror", ["G", "OUT", "XD", "IB", "PD", "PDB"]),
]

# Each cell pin and the core net it joins.
NETS = {
    ("vic_ccii", "Y"): "VIN", ("vic_ccii", "XS"): "XS", ("vic_ccii", "XF"): "XN",
    ("vic_ccii", "Z"): "z", ("vic_ccii", "IOFS"): "IOUT", ("vic_ccii", "IB"): "IB_CCII",
    ("vic_ccii", "PD"): "PD", ("vic_ccii", "PDB"): "PDB",
    ("vic_ota", "INP"): "z", ("vic_ota", "OUT"): "GO", ("vic_ota", "IB"): "IB_OTA",
    ("vic_ota", "PD"): "PD", ("vic_ota", "PDB"): "PDB",
    ("vic_rconv", "TOP"): "XN", ("vic_rconv", "BOT"): "RGND",
    ("vic_mirror", "G"): "GM", ("vic_mirror", "XD"): "XN", ("vic_mirror", "OUT"): "IOUT",
    ("vic_mirror", "IB"): "IB_MIR", ("vic_mirror", "PD"): "PD", ("vic_mirror", "PDB"): "PDB",
}
# Metal4 tracks from the bottom of the channel up; z has no core pin.
TRACKS = ["z", "XN", "XS", "VIN", "IOUT", "GO", "GM", "RGND", "PD", "PDB", "IB_CCII", "IB_OTA", "IB_MIR"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vic_core")
LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "Metal2.pin": (10, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def draw(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, low, high):
    """Pads and 2 x 2 cuts from metal `low` up to metal `high` at (x, y)."""
    metals = STACK[STACK.index(low):STACK.index(high) + 1]
    for name in metals:
        if name.startswith("Metal"):
            draw(name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        else:
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    draw(name, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def hwire(name, x1, x2, y):
    draw(name, x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)


def vwire(name, x, y1, y2):
    draw(name, x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2)


def load(name):
    """Copies a drawn cell into the core, without its labels, and returns it with its pins."""
    source = pya.Layout()
    source.read(os.path.join(GDS, f"{name}.gds"))
    cell = source.cell(name)
    if cell is None or cell.is_empty():
        raise RuntimeError(f"{name}.gds holds no cell {name}")
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text() and info.datatype == 25:
                pins[shape.text.string] = (shape.dtext.x, shape.dtext.y, "Metal1" if info.layer == 8 else "Metal2")
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    # The core's own labels name its nets; the cells' labels would join
    # unrelated nets of the same name (IB, PD) in the flat extraction.
    for child in [copy] + [layout.cell(i) for i in copy.called_cells()]:
        for index in layout.layer_indexes():
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)
    return copy, pins, cell.dbbox()


# PLACEMENT
cells = {name: load(name) for name in CELLS}
x = MARGIN + len(GAPS[0][1]) * PITCH + MARGIN
origin = {}
for index, name in enumerate(CELLS):
    cell, pins, box = cells[name]
    origin[name] = x
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    gap = GAPS[index + 1][1] if index + 1 < len(GAPS) else []
    x += box.width() + (2 * MARGIN + len(gap) * PITCH if gap else MARGIN)
WIDTH = x
TALLEST = max(box.height() for _, _, box in cells.values())
track_y = {net: TALLEST + CHANNEL_GAP + i * PITCH for i, net in enumerate(TRACKS)}
BUS_Y = TALLEST + CHANNEL_GAP + len(TRACKS) * PITCH + 1.0
PIN_Y = BUS_Y + BUS + 2.0
HEIGHT = PIN_Y + 1.0


def pin(name, pin_name):
    px, py, metal = cells[name][1][pin_name]
    return origin[name] + px, py, metal


# SIGNAL COLUMNS
# gap 0 lies left of the conveyor, gap i right of cell i - 1.
columns = {}
for gap, (_, pin_names) in enumerate(GAPS):
    if gap == 0:
        name, edge, step = "vic_ccii", origin["vic_ccii"] - MARGIN, -PITCH
    elif gap < 3:
        name = CELLS[gap - 1]
        edge, step = origin[name] + cells[name][2].width() + MARGIN, PITCH
    else:
        name, edge, step = "vic_mirror", origin["vic_mirror"] - MARGIN, -PITCH
    for k, pin_name in enumerate(pin_names):
        column = edge + k * step
        px, py, _ = pin(name, pin_name)
        net = NETS[(name, pin_name)]
        via(px, py, "Metal2", "Metal3")
        hwire("Metal3", min(px, column), max(px, column), py)
        vwire("Metal3", column, py, track_y[net])
        via(column, track_y[net], "Metal3", "Metal4")
        columns.setdefault(net, []).append(column)

# The resistor's heads take their column straight up from Metal1.
for pin_name in ("TOP", "BOT"):
    px, py, _ = pin("vic_rconv", pin_name)
    net = NETS[("vic_rconv", pin_name)]
    via(px, py, "Metal1", "Metal3")
    vwire("Metal3", px, py, track_y[net])
    via(px, track_y[net], "Metal3", "Metal4")
    columns.setdefault(net, []).append(px)

# TRACKS AND CORE PINS
# Each core pin takes a column of its own from its track up to the top edge,
# over the mirror, clear of every cell's columns.
pin_x = origin["vic_mirror"] + 10.0
for net in TRACKS:
    if net != "z":
        pin_x += PITCH
        vwire("Metal3", pin_x, track_y[net], PIN_Y)
        via(pin_x, track_y[net], "Metal3", "Metal4")
        via(pin_x, PIN_Y, "Metal2", "Metal3")
        draw("Metal2", pin_x - 0.5, PIN_Y - 0.5, pin_x + 0.5, HEIGHT)
        top.shapes(layer["Metal2.pin"]).insert(pya.DText(net, pya.DTrans(pin_x, PIN_Y)))
        columns[net].append(pin_x)
    hwire("Metal4", min(columns[net]), max(columns[net]), track_y[net])

# CG
# The capacitor lies over the mirror, whose cells use Metal2 and below. Its
# top plate rises on TopMetal1 to the GM track, its bottom plate on Metal5 to
# the VDD bus.
CG_SIDE = 56.0
cg_x, cg_y = origin["vic_mirror"] + 60.0, 50.0
cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{CG_SIDE:g}u", "l": f"{CG_SIDE:g}u"})
if cmim is None or cmim.is_empty():
    raise RuntimeError("the cmim PCell drew nothing")
top.insert(pya.DCellInstArray(cmim.cell_index(), pya.DTrans(cg_x, cg_y)))
strap_x = cg_x + 3.0
gm_y = track_y["GM"]
draw("TopMetal1", strap_x - 1.0, cg_y + CG_SIDE - 2.0, strap_x + 1.0, gm_y + 1.0)
draw("TopVia1", strap_x - 0.21, gm_y - 0.21, strap_x + 0.21, gm_y + 0.21)
via(strap_x, gm_y, "Metal4", "Metal5")
columns["GM"].append(strap_x)
hwire("Metal4", min(columns["GM"]), max(columns["GM"]), gm_y)
plate_x = cg_x + CG_SIDE - 3.0
draw("Metal5", plate_x - 1.0, cg_y + CG_SIDE - 2.0, plate_x + 1.0, BUS_Y + BUS / 2 + 0.5)

# SUPPLIES
# VSS: one Metal2 line under the row joins every cell's VSS rail; the
# resistor's tie ring is Metal1, reached through Via1. VDD: columns rise from
# each cell's rail to the bus, and the VDD pin sits at the bus's right end.
draw("Metal2", 0, 0, WIDTH, 2.4)
rconv_left = origin["vic_rconv"]
for k in range(4):
    via(rconv_left + 10.0 + 4.0 * k, 0.6, "Metal1", "Metal2")
draw("Metal4", 0, BUS_Y, WIDTH, BUS_Y + BUS)
via(plate_x, BUS_Y + BUS / 2, "Metal4", "Metal5")
for name in ("vic_ccii", "vic_ota", "vic_mirror"):
    cell, pins, box = cells[name]
    rail_y = pins["VDD"][1]
    for fraction in (0.25, 0.5, 0.75):
        column = origin[name] + fraction * box.width()
        via(column, rail_y, "Metal2", "Metal3")
        draw("Metal3", column - 1.0, rail_y, column + 1.0, BUS_Y + BUS / 2)
        via(column, BUS_Y + BUS / 2, "Metal3", "Metal4")
vdd_x = WIDTH - 4.0
draw("Metal3", vdd_x - 1.0, BUS_Y + BUS / 2, vdd_x + 1.0, PIN_Y)
via(vdd_x, BUS_Y + BUS / 2, "Metal3", "Metal4")
via(vdd_x, PIN_Y, "Metal2", "Metal3")
draw("Metal2", vdd_x - 1.0, PIN_Y - 0.5, vdd_x + 1.0, HEIGHT)
top.shapes(layer["Metal2.pin"]).insert(pya.DText("VDD", pya.DTrans(vdd_x, PIN_Y)))
top.shapes(layer["Metal2.pin"]).insert(pya.DText("VSS", pya.DTrans(WIDTH / 2, 1.2)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {WIDTH:.2f} x {HEIGHT:.2f} um")
