# cascode_bias layout from the kit's PCells, run as: klayout -zz -r layout/cascode_bias.py
import os

import pya

# rppd unit, as in spice/cascode_bias.spice
UNIT_W = "2u"
UNIT_L = "1.725u"
LENGTH = 1.725

# Both resistors are built from this one unit, so the ratio is 7/9 by count
# whatever the sheet and contact resistance.
PITCH = 2.2
ROW = "DBBTBBBTBBD"         # dummy, bottom and top units

# stubs and tracks
STUB_LEFT, STUB_RIGHT = 0.4, 1.6
HEAD = 0.43             # Metal1 head beyond the body
TRACK = 1.0             # two by two Via1 at each drop, for the 1.2 mA at fast_cold
GAP = 0.5

OUTPUT = "build/layout/cascode_bias.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cascode_bias")

LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def via_array(x1, y1, x2, y2):
    size, space, inset = 0.19, 0.29, 0.1
    pitch = size + space
    columns = int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect("Via1", x, y, x + size, y + size)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def column(position):
    return position * PITCH


# Metal2 tracks above and below the row, level 1 nearest
def top_track(level):
    bottom = LENGTH + HEAD + GAP + (level - 1) * (TRACK + GAP)
    return bottom, bottom + TRACK


def bottom_track(level):
    high = -HEAD - GAP - (level - 1) * (TRACK + GAP)
    return high - TRACK, high


# unit row
# The units stand side by side, all the same way up, at the tightest pitch
# whose pSD, EXTBlock and SalBlock still merge with the neighbour's (0.2 um of
# poly between bodies). The two top units sit at positions 3 and 7, so both
# resistors have their centroid at the middle of the row and a gradient along
# it moves them alike. A dummy shorted to gnd closes each end, so the outer
# units see the same neighbours as the inner ones.
for position in range(len(ROW)):
    place("rppd", {"w": UNIT_W, "l": UNIT_L}, column(position), 0)

# series chains, as (level, net, positions)
# vccb, XRtop1, mid, XRtop2 and cb on the top units, then cb down through
# the seven bottom units to gnd at position 1.
TOP_SIDE = [
    (1, "n6", [1, 2]),
    (1, "vccb", [3]),
    (1, "n4", [4, 5]),
    (1, "cb", [7, 8]),
    (2, "n2", [6, 9]),
]
BOTTOM_SIDE = [
    (1, "mid", [3, 7]),
    (1, "n1", [8, 9]),
    (2, "n5", [2, 4]),
    (2, "n3", [5, 6]),
]
tracks = {}
for side, nets in (("top", TOP_SIDE), ("bottom", BOTTOM_SIDE)):
    for level, net, positions in nets:
        low, high = top_track(level) if side == "top" else bottom_track(level)
        left, right = column(min(positions)) + STUB_LEFT, column(max(positions)) + STUB_RIGHT
        rect("Metal2", left, low, right, high)
        tracks[net] = (left, low, right, high)
        for position in positions:
            x = column(position)
            if side == "top":
                rect("Metal1", x + STUB_LEFT, LENGTH + 0.13, x + STUB_RIGHT, high)
            else:
                rect("Metal1", x + STUB_LEFT, low, x + STUB_RIGHT, -0.13)
            via_array(x + STUB_LEFT, low, x + STUB_RIGHT, high)

# substrate ties below and above the row, joined through the dummies
row_right = column(len(ROW) - 1) + 2.0
tie_bottom = bottom_track(2)[0] - GAP - 1.0
tie_top = top_track(2)[1] + GAP
for y in (tie_bottom, tie_top):
    place("ptap1", {"w": "%gu" % row_right, "l": "1u"}, 0, y)
for position in (0, len(ROW) - 1):
    x = column(position)
    rect("Metal1", x + STUB_LEFT, tie_bottom + 0.08, x + STUB_RIGHT, tie_top + 0.92)

# last bottom unit to gnd
rect("Metal1", column(1) + STUB_LEFT, tie_bottom + 0.08, column(1) + STUB_RIGHT, -0.13)

# ports
for net in ("vccb", "cb"):
    left, low, right, high = tracks[net]
    label("Metal2", net, (left + right) / 2, (low + high) / 2)
label("Metal1", "gnd", row_right / 2, tie_bottom + 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("cascode_bias: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
