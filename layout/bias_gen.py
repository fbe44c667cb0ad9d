# bias_gen layout from the kit's PCells, run as: klayout -zz -r layout/bias_gen.py
import os

import pya

OUTPUT = "build/layout/bias_gen.gds"

# floorplan
PITCH = 7.2             # reference row, 0.5 um between the PCells' pSD edges
BALLAST_Y = -5.8        # rsil ballasts below the row, 0.31 um from its pSD (EXTB.c)
PLANE_TOP = -7.5
PLANE_BOTTOM = -12.0
MIM_Y = 12.0
RIGHT = 101.0           # plane and gnd reach under the standing resistor

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias_gen")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def via_array(name, x1, y1, x2, y2):
    size, space, inset = (0.42, 0.42, 0.45) if name == "TopVia1" else (0.19, 0.29, 0.1)
    pitch = size + space
    columns = int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1
    assert columns > 0 and rows > 0, (name, x1, y1, x2, y2)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low="Metal1", high="Metal3"):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        via_array(VIAS[level], x1, y1, x2, y2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Metal1 and Metal2 stitched by Via1
def plane(left, right, bottom, top):
    rect("Metal1", left, bottom, right, top)
    rect("Metal2", left, bottom, right, top)
    for i in range(int((right - left - 1.0) / 1.0)):
        for j in range(int((top - bottom - 0.9) / 1.0) + 1):
            vx, vy = left + 0.6 + i * 1.0, bottom + 0.6 + j * 1.0
            rect("Via1", vx, vy, vx + 0.19, vy + 0.19)


# reference row
# Eight Nx = 1 references in one row, every one the same way up, with a dummy
# at each end, so that each reference has a transistor on both sides and the
# same ballast below it. The dummies' collector, base and emitter go to gnd.
# Above the row the surroundings differ: XRfeed stands over the first
# reference, XRiso over the third, and the refbase stack between the fourth
# and fifth.
columns = [k * PITCH for k in range(10)]
dummies = [columns[0], columns[-1]]
references = columns[1:-1]
for x in columns:
    place("npn13G2", {"Nx": 1}, x, 0)

# Each column, dummies included, has the same 9.4 ohm rsil right under its
# emitter, so the ballasts and their heads match from end to end.
for x in columns:
    place("rsil", {"w": "2u", "l": "1.4u"}, x - 1.0, BALLAST_Y)
    rect("Metal1", x - 0.98, BALLAST_Y + 1.47, x + 0.98, BALLAST_Y + 1.9)
    via_array("Via1", x - 0.9, BALLAST_Y + 1.47, x + 0.9, BALLAST_Y + 1.9)
    rect("Metal1", x - 0.98, PLANE_TOP, x + 0.98, BALLAST_Y - 0.07)

# emitter straps down to the ballast heads
for x in columns:
    rect("Metal2", x - 0.6, BALLAST_Y + 1.4, x + 0.6, -0.785)

# bases joined on Metal1, collectors on Metal1 and Metal2
first, last = references[0], references[-1]
rect("Metal1", first - 0.975, -1.5, last + 0.975, -1.02)
rect("Metal1", first - 0.925, 1.01, last + 0.925, 1.85)
via_array("Via1", first - 0.925, 1.05, last + 0.925, 1.85)
label("Metal1", "refbase", first, -1.26)

# refbase leaves the middle of the row on Metal4
middle = (references[3] + references[4]) / 2
stack(middle - 1.0, -1.5, middle + 1.0, -1.02, high="Metal4")
rect("Metal4", middle - 0.5, -1.5, middle + 0.5, 7.0)

# dummies tied to gnd beside their outer edge
for x, side in [(dummies[0], -1), (dummies[1], 1)]:
    strap = x + side * 2.6
    rect("Metal1", min(strap, x) - 0.35, 1.01, max(strap, x) + 0.35, 1.25)
    rect("Metal1", min(strap, x) - 0.35, -1.26, max(strap, x) + 0.35, -1.02)
    rect("Metal1", min(strap, x + side * 0.9), BALLAST_Y + 1.47, max(strap, x + side * 0.9), BALLAST_Y + 1.9)
    rect("Metal1", strap - 0.35, PLANE_TOP, strap + 0.35, 1.25)

# cascode beside the row
# It stands one pitch past the last dummy, the same way up as the references,
# and its emitter strip takes refmid from a Metal2 bar over the collectors.
CASCODE = columns[-1] + PITCH
cascode_right = CASCODE + 1.85 * 7 + 0.925
place("npn13G2", {"Nx": 8}, CASCODE, 0)
rect("Metal2", first - 0.925, 1.05, cascode_right, 1.85)
rect("Metal2", CASCODE - 0.925, 0.77, cascode_right, 1.05)
label("Metal2", "refmid", CASCODE, 1.45)

# cascode collector up to TopMetal1, the ref port
rect("Metal1", CASCODE - 0.925, 1.02, cascode_right, 3.2)
stack(CASCODE + 4.0, 2.1, CASCODE + 10.0, 3.2, high="Metal2")
stack(CASCODE + 4.0, 2.1, CASCODE + 10.0, 4.5, low="Metal2", high="TopMetal1")
label("Metal3", "ref", CASCODE + 7.0, 3.3)

# cascode base down to Metal3, the cb port
rect("Metal1", CASCODE + 5.0, -3.5, CASCODE + 8.0, -1.02)
stack(CASCODE + 5.0, -3.5, CASCODE + 8.0, -2.3)
label("Metal3", "cb", CASCODE + 6.5, -2.9)

# helper follower beside the cascode
HELPER = CASCODE + 20.15
place("npn13G2", {"Nx": 1}, HELPER, 0)

# ref to the helper base, on Metal3 around the helper's left side
rect("Metal3", CASCODE + 10.0, 3.0, HELPER - 2.2, 4.5)
rect("Metal3", HELPER - 3.7, -3.5, HELPER - 2.2, 4.5)
rect("Metal3", HELPER - 3.7, -3.5, HELPER + 0.9, -2.3)
rect("Metal1", HELPER - 0.9, -3.5, HELPER + 0.9, -1.02)
stack(HELPER - 0.9, -3.5, HELPER + 0.9, -2.3)

# helper collector to its 1.5 kohm resistor from vccb
place("rppd", {"w": "2u", "l": "11u"}, HELPER - 1.0, 5.0)
rect("Metal1", HELPER - 0.6, 1.01, HELPER + 0.6, 4.87)
label("Metal1", "helper", HELPER, 3.0)
stack(HELPER - 0.98, 16.13, HELPER + 0.98, 17.4)
label("Metal3", "vccb", HELPER, 16.8)

# bias spine on Metal3 right of the helper
SPINE = HELPER + 3.35
rect("Metal2", HELPER - 0.925, -0.785, SPINE + 1.5, 0.77)
stack(SPINE, -0.785, SPINE + 1.5, 0.77, low="Metal2")
rect("Metal3", SPINE, -0.785, SPINE + 1.5, 35.0)
label("Metal3", "bias", SPINE + 0.75, 5.0)

# 5.2 kohm standing resistor from the plane up to the top of the spine
STANDING = SPINE + 2.5
place("rppd", {"w": "2u", "l": "40u"}, STANDING, -6.5)
rect("Metal1", STANDING + 0.02, PLANE_TOP, STANDING + 1.98, -6.63)
stack(STANDING + 0.02, 33.63, STANDING + 1.98, 35.0)
rect("Metal3", SPINE, 33.63, STANDING + 1.98, 35.0)

# bias track over the channel, from the spine to the feed
TRACK = (9.2, 10.2)
rect("Metal3", 22.0, TRACK[0], SPINE + 1.5, TRACK[1])

# mirror compensation, 490 ohm and its 0.6 pF across it
COMP = CASCODE + 1.0
place("rppd", {"w": "2u", "l": "3.5u"}, COMP, 5.0)
rect("Metal1", COMP + 0.02, 8.63, COMP + 1.98, TRACK[1])
stack(COMP + 0.02, TRACK[0], COMP + 1.98, TRACK[1])
stack(COMP + 0.02, 4.4, COMP + 1.98, 4.87, high="Metal4")
rect("Metal4", middle - 0.5, 6.0, COMP + 1.98, 7.0)
rect("Metal4", COMP + 0.02, 4.4, COMP + 1.98, 7.0)

RCOMP_X = CASCODE - 4.0
place("cmim", {"w": "20u", "l": "20u"}, RCOMP_X, MIM_Y)
rect("Metal4", RCOMP_X + 8.0, 6.0, RCOMP_X + 12.0, MIM_Y - 0.6)
stack(RCOMP_X + 8.0, 8.8, RCOMP_X + 12.0, MIM_Y - 0.6, low="Metal4", high="Metal5")
rect("Metal4", COMP + 1.98, 6.0, RCOMP_X + 12.0, 7.0)
rect("TopMetal1", RCOMP_X + 18.0, MIM_Y + 8.0, SPINE - 2.6, MIM_Y + 11.0)
stack(SPINE - 5.7, MIM_Y + 8.0, SPINE - 2.6, MIM_Y + 11.0, low="Metal3", high="TopMetal1")
rect("Metal3", SPINE - 5.7, MIM_Y + 8.0, SPINE + 1.5, MIM_Y + 11.0)

# dominant pole, 1.4 pF from ref to gnd
COMP_CAP = 34.0
place("cmim", {"w": "30u", "l": "30u"}, COMP_CAP, MIM_Y)
rect("TopMetal1", COMP_CAP + 24.0, 2.1, CASCODE + 10.0, 4.5)
rect("TopMetal1", COMP_CAP + 24.0, 2.1, COMP_CAP + 28.0, MIM_Y + 1.5)

# feed: 63 ohm isolation, 1.4 pF bypass and 100 ohm to base
BYPASS = 0.0
place("cmim", {"w": "30u", "l": "30u"}, BYPASS, MIM_Y)
ISO = 22.0
place("rppd", {"w": "4u", "l": "0.7u"}, ISO, 7.0)
rect("Metal1", ISO + 0.02, 7.83, ISO + 3.98, TRACK[1])
stack(ISO + 0.02, TRACK[0], ISO + 3.98, TRACK[1])
rect("Metal1", ISO + 0.02, 4.2, ISO + 3.98, 6.87)
FEED = 4.0
place("rppd", {"w": "4u", "l": "1.3u"}, FEED, 5.5)
rect("Metal1", FEED + 0.02, 4.2, FEED + 3.98, 5.37)
rect("Metal1", FEED + 0.02, 4.2, ISO + 3.98, 5.0)
label("Metal1", "rfgnd", 18.0, 4.6)
stack(12.0, 4.2, 16.0, 7.0, high="TopMetal1")
rect("TopMetal1", 12.0, 4.2, 16.0, MIM_Y + 1.5)
rect("Metal1", FEED + 0.02, 6.93, FEED + 3.98, 9.5)
stack(FEED + 0.02, 8.3, FEED + 3.98, 9.5)
label("Metal3", "base", FEED + 2.0, 8.9)

# ground plane under the ballasts, with a substrate tap under every column
plane(-6.0, RIGHT, PLANE_BOTTOM, PLANE_TOP)
for x in columns + [CASCODE + 1.85 * 2, CASCODE + 1.85 * 5, HELPER]:
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, -10.5)
label("Metal2", "gnd", 0.0, -9.75)

# gnd up the left edge to the bottom plates of the two MIMs to gnd
stack(-6.0, PLANE_BOTTOM, -4.5, MIM_Y + 2.0, low="Metal2", high="Metal5")
rect("Metal5", -6.0, MIM_Y, BYPASS, MIM_Y + 2.0)
rect("Metal5", BYPASS + 30.0, MIM_Y, COMP_CAP, MIM_Y + 30.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("bias_gen: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
