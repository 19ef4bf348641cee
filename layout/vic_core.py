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
# cell brings its ports to Metal2 pins at its edges. Every pin rises on its
# own Metal3 column in the gap beside its cell into a channel above the row,
# where each net has one Metal4 track. The core's pins sit on Metal2 at the
# top edge, above a Metal4 VDD bus, except XN, XS and RGND, which sit on the
# resistor's heads.
CELLS = ["vic_ccii", "vic_ota", "vic_rconv", "vic_mirror"]
WIRE = 0.6
SPACE = 1.0          # between Metal3 columns and between Metal4 tracks
STRAP = 2.0          # the x node's feeds and the RGND return
PAD = 0.8            # via pad on both metals, 2 x 2 cuts
MARGIN = 2.0         # cell edge to the nearest column
CHANNEL_GAP = 3.0    # tallest cell to the first track
BUS = 4.0            # Metal4 VDD bus
PIN = 1.0            # side of the pins on the resistor's heads
CUT, CUT_SPACE, CUT_MARGIN = 0.19, 0.22, 0.05
ARRAY_SPACE = 0.29   # Vn.b1, one direction of an array over 3 x 3
WIDTH_OF = {"XN": STRAP}

# The gaps left of the conveyor and right of each cell but the mirror, each
# with the cell and the edge whose pins take columns there, the first column
# nearest the cell. Columns of right-edge pins go rightwards in order of
# falling pin height, so no stub crosses a column; left-edge pins go
# leftwards likewise. The mirror's XD reaches the resistor on a strap of its own.
GAPS = [
    ("vic_ccii", "left", ["XS", "Y", "XF"]),
    ("vic_ccii", "right", ["PDB", "Z", "IOFS", "IB", "PD"]),
    ("vic_ota", "right", ["OUT", "PDB", "IB", "INP", "PD"]),
    ("vic_mirror", "left", ["G", "OUT", "IB", "PD", "PDB"]),
]

# Each cell pin and the core net it joins.
NETS = {
    ("vic_ccii", "Y"): "VIN", ("vic_ccii", "XS"): "XS", ("vic_ccii", "XF"): "XN",
    ("vic_ccii", "Z"): "z", ("vic_ccii", "IOFS"): "IOUT", ("vic_ccii", "IB"): "IB_CCII",
    ("vic_ccii", "PD"): "PD", ("vic_ccii", "PDB"): "PDB",
    ("vic_ota", "INP"): "z", ("vic_ota", "OUT"): "GO", ("vic_ota", "IB"): "IB_OTA",
    ("vic_ota", "PD"): "PD", ("vic_ota", "PDB"): "PDB",
    ("vic_mirror", "G"): "GM", ("vic_mirror", "OUT"): "IOUT",
    ("vic_mirror", "IB"): "IB_MIR", ("vic_mirror", "PD"): "PD", ("vic_mirror", "PDB"): "PDB",
}
# Metal4 tracks from the bottom of the channel up. z has no core pin, and
# XN and XS have theirs on the resistor.
TRACKS = ["z", "XN", "XS", "VIN", "IOUT", "GO", "GM", "PD", "PDB", "IB_CCII", "IB_OTA", "IB_MIR"]
EDGE_PINS = [net for net in TRACKS if net not in ("z", "XN", "XS")]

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


def label(net, x, y):
    top.shapes(layer["Metal2.pin"]).insert(pya.DText(net, pya.DTrans(x, y)))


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


def cut_centres(low, high, space=CUT_SPACE):
    """Centres of as many cuts as fit between low and high with the end margin."""
    pitch = CUT + space
    count = int((high - low - 2 * CUT_MARGIN - CUT) / pitch + 1e-6) + 1
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


def via_array(box, low, high):
    """Every metal from `low` to `high` over the whole box, and as many cuts as fit."""
    metals = STACK[STACK.index(low):STACK.index(high) + 1]
    for name in metals:
        if name.startswith("Metal"):
            draw(name, box.left, box.bottom, box.right, box.top)
        else:
            for x, y in cut_grid(box):
                draw(name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def cut_grid(box):
    xs, ys = cut_centres(box.left, box.right), cut_centres(box.bottom, box.top)
    if len(xs) > 3 and len(ys) > 3:
        ys = cut_centres(box.bottom, box.top, ARRAY_SPACE)
    return [(x, y) for x in xs for y in ys]


def hwire(name, x1, x2, y, width=WIRE):
    draw(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=WIRE):
    draw(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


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
                metal = "Metal1" if info.layer == 8 else "Metal2"
                point = shape.dtext.trans.disp
                pad = pya.Region(cell.begin_shapes_rec(source.layer(info.layer, 0))).merged()
                around = [polygon.bbox().to_dtype(source.dbu) for polygon in pad.each()
                          if polygon.to_dtype(source.dbu).inside(point)]
                pins[shape.text.string] = (point.x, point.y, metal, around[0] if around else None)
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


def lanes(nets, start, step):
    """Centres of side-by-side wires from the edge at start, each as wide as its
    net needs, and the far edge of the last one."""
    centres, edge = {}, start
    for net in nets:
        width = WIDTH_OF.get(net, WIRE)
        centres[net] = edge + step * width / 2
        edge += step * (width + SPACE)
    return centres, edge - step * SPACE


# PLACEMENT
cells = {name: load(name) for name in CELLS}
gap_nets = [[NETS[(name, pin_name)] for pin_name in pin_names] for name, _, pin_names in GAPS]


def gap_width(gap):
    _, end = lanes(gap_nets[gap], 0.0, 1.0)
    return 2 * MARGIN + end


x = gap_width(0)
origin = {}
for index, name in enumerate(CELLS):
    cell, pins, box = cells[name]
    origin[name] = x
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + (gap_width(index + 1) if index + 1 < len(GAPS) else MARGIN)
WIDTH = x
TALLEST = max(box.height() for _, _, box in cells.values())
track_y, channel_top = lanes(TRACKS, TALLEST + CHANNEL_GAP, 1.0)
BUS_Y = channel_top + 1.0
PIN_Y = BUS_Y + BUS + 2.0
HEIGHT = PIN_Y + 1.0


def pin(name, pin_name):
    px, py, metal, box = cells[name][1][pin_name]
    return origin[name] + px, py, metal, box.moved(origin[name], 0) if box else None


# SIGNAL COLUMNS
columns = {}
for gap, (name, side, pin_names) in enumerate(GAPS):
    if side == "left":
        edge, step = origin[name] - MARGIN, -1.0
    else:
        edge, step = origin[name] + cells[name][2].width() + MARGIN, 1.0
    centres, _ = lanes(gap_nets[gap], edge, step)
    for pin_name in pin_names:
        net = NETS[(name, pin_name)]
        column, width = centres[net], WIDTH_OF.get(net, WIRE)
        px, py, _, _ = pin(name, pin_name)
        via(px, py, "Metal2", "Metal3")
        hwire("Metal3", min(px, column), max(px, column), py, width)
        vwire("Metal3", column, py, track_y[net], width)
        via_array(pya.DBox(column - width / 2, track_y[net] - width / 2, column + width / 2, track_y[net] + width / 2),
                  "Metal3", "Metal4")
        columns.setdefault(net, []).append(column)

# KELVIN HEAD
# x is sensed on the resistor's own TOP head. The head carries two groups of
# Via1: the left three columns take the current of the follower and the
# mirror from a wide strap, the last column alone rises to the XN pin. XS
# comes down on a line of its own to the pin beside it, so the join of XN and
# XS in the macro's top cell is the Kelvin point. BOT returns to the RGND pin
# on one short, wide Metal2 plate over all its Via1.
_, _, _, head = pin("vic_rconv", "TOP")
rconv_top = cells["vic_rconv"][2].height()
columns_x = cut_centres(head.left, head.right)
rows_y = cut_centres(head.bottom, head.top)
current_right = columns_x[-3] + CUT / 2 + CUT_MARGIN
sense_left = columns_x[-1] - CUT / 2 - CUT_MARGIN
for x in columns_x[:-2] + columns_x[-1:]:
    for y in rows_y:
        draw("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
landing = pya.DBox(current_right - STRAP, rconv_top + 0.6, current_right, rconv_top + 0.6 + STRAP)
draw("Metal2", landing.left, head.bottom, landing.right, landing.top)
via_array(landing, "Metal2", "Metal3")
feed_x = landing.center().x
vwire("Metal3", feed_x, landing.center().y, track_y["XN"], STRAP)
via_array(pya.DBox(landing.left, track_y["XN"] - STRAP / 2, landing.right, track_y["XN"] + STRAP / 2), "Metal3", "Metal4")
columns["XN"].append(feed_x)

xn_pin = pya.DBox(sense_left, landing.bottom, sense_left + PIN, landing.bottom + PIN)
draw("Metal2", sense_left, head.bottom, columns_x[-1] + CUT / 2 + CUT_MARGIN, xn_pin.bottom)
draw("Metal2", xn_pin.left, xn_pin.bottom, xn_pin.right, xn_pin.top)
label("XN", xn_pin.center().x, xn_pin.center().y)
xs_pin = xn_pin.moved(PIN + 0.6, 0)
draw("Metal2", xs_pin.left, xs_pin.bottom, xs_pin.right, xs_pin.top)
via(xs_pin.center().x, xs_pin.center().y, "Metal2", "Metal3")
vwire("Metal3", xs_pin.center().x, xs_pin.center().y, track_y["XS"])
via(xs_pin.center().x, track_y["XS"], "Metal3", "Metal4")
label("XS", xs_pin.center().x, xs_pin.center().y)
columns["XS"].append(xs_pin.center().x)

# The mirror's XD comes over on Metal4, above the Metal3 columns of the gap.
xd_x, xd_y, _, _ = pin("vic_mirror", "XD")
via(xd_x, xd_y, "Metal2", "Metal4")
draw("Metal4", landing.left, xd_y - STRAP / 2, xd_x + PAD / 2, xd_y + STRAP / 2)
via_array(pya.DBox(landing.left, xd_y - STRAP / 2, landing.right, xd_y + STRAP / 2), "Metal3", "Metal4")

_, _, _, bot = pin("vic_rconv", "BOT")
for x, y in cut_grid(bot):
    draw("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
draw("Metal2", bot.left, bot.bottom, bot.right, landing.top)
label("RGND", bot.center().x, (rconv_top + landing.top) / 2)

# TRACKS AND CORE PINS
# Each edge pin takes a column of its own from its track up to the top edge,
# over the mirror, clear of every cell's columns.
pin_x = origin["vic_mirror"] + 10.0
for net in TRACKS:
    if net in EDGE_PINS:
        pin_x += WIRE + SPACE
        vwire("Metal3", pin_x, track_y[net], PIN_Y)
        via(pin_x, track_y[net], "Metal3", "Metal4")
        via(pin_x, PIN_Y, "Metal2", "Metal3")
        draw("Metal2", pin_x - 0.5, PIN_Y - 0.5, pin_x + 0.5, HEIGHT)
        label(net, pin_x, PIN_Y)
        columns[net].append(pin_x)
    hwire("Metal4", min(columns[net]), max(columns[net]), track_y[net], WIDTH_OF.get(net, WIRE))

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
label("VDD", vdd_x, PIN_Y)
label("VSS", WIDTH / 2, 1.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {WIDTH:.2f} x {HEIGHT:.2f} um")
