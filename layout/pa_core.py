# pa_core layout from the kit's PCells, run as: klayout -zz -r layout/pa_core.py
import os

import pya

# devices (PCell, w, l), as in spice/pa_core.spice
LOWER_NX = 2            # each of XQlower1..3
UPPER_NX = 6
DEVICES = {
    "XRcb": ("rsil", "8u", "10.1u"),    # each of XRcb1..4
    "XRst": ("rsil", "2u", "16u"),
    "XRdmp": ("rsil", "4u", "4u"),
    "XCcb": ("cmim", "20u", "34u"),     # each of XCcb1..4
    "XCst": ("cmim", "36u", "36u"),
    "XCcol": ("cmim", "2.6u", "2.6u"),
    "XCdec": ("cmim", "50u", "50u"),
    "XCdmp": ("cmim", "70u", "70u"),
}

# floorplan
PITCH = 30.0            # about 10 um between the emitters of neighbouring units, for heat
LOWER_PITCH = 9.05      # a 3.25 um plane finger between the three lower devices
PLANE_TOP = 2.9
PLANE_BOTTOM = -1.2
MARGIN_BOTTOM = -12.0   # outer plane edges reach down for the MIM returns
WIDE_SPACE = 0.6        # Mn.f space next to metal wider than 10 um
BUS = 1.0               # base comb on Metal3
COMB = 2.0              # collector comb on TopMetal1

OUTPUT = "build/layout/pa_core.gds"


def um(text):
    return float(text.rstrip("u"))


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pa_core")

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
    # Array spacing (V1.b1) is used everywhere, so large arrays need no second rule.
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


def stack(x1, y1, x2, y2, low="Metal1", high="TopMetal1"):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        via_array(VIAS[level], x1, y1, x2, y2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def device(name, x, y):
    pcell, w, l = DEVICES[name]
    place(pcell, {"w": w, "l": l}, x, y)


def size(name):
    return um(DEVICES[name][1]), um(DEVICES[name][2])


# Metal1 and Metal2 stitched by Via1
def plane(left, right, bottom, top):
    rect("Metal1", left, bottom, right, top)
    rect("Metal2", left, bottom, right, top)
    for i in range(int((right - left - 1.0) / 1.0)):
        for j in range(int((top - bottom - 0.9) / 1.0) + 1):
            vx, vy = left + 0.6 + i * 1.0, bottom + 0.6 + j * 1.0
            rect("Via1", vx, vy, vx + 0.19, vy + 0.19)


# npn13G2 strips, collector and base on Metal1, emitter on Metal2
def emitter_right(nx):
    return 1.85 * (nx - 1) + 0.925


def center(nx):
    return (emitter_right(nx) - 0.925) / 2


def pwell_right(nx):
    return emitter_right(nx) + 2.425    # pSD edge of the PCell


# Each unit has three lower devices in a row and the upper device centred over
# the middle one. Offsets are from the unit's first lower device.
lowers = [i * LOWER_PITCH for i in range(3)]
lower_right = emitter_right(LOWER_NX)
row_strip = lowers[-1] + lower_right + 0.05
row_pwell = lowers[-1] + pwell_right(LOWER_NX)
unit_center = lowers[1] + center(LOWER_NX)
upper_x = unit_center - center(UPPER_NX)
upper_right = upper_x + emitter_right(UPPER_NX)
upper_strip = upper_right + 0.05
upper_pwell = upper_x + pwell_right(UPPER_NX)
units = [i * PITCH for i in range(4)]

# The substrate tap between units keeps pSD.b (0.31 um) to both rows.
tap_w = min(3.0, int((PITCH - row_pwell - 3.35 - 2 * 0.34) * 10) / 10)
assert tap_w >= 1.0, "no room for the substrate tap between units: raise PITCH"

# The upper base resistor stands in the gap beside its upper device, centred
# between the pSD edges of the two units (EXTB.c wants 0.31 um), and the upper
# device is raised until the resistor fits between the cb bus and its base strip.
rcb_w, rcb_l = size("XRcb")
rcb_x = (upper_pwell + PITCH + upper_x - 3.35 - rcb_w) / 2
assert rcb_x - 0.2 - upper_pwell >= 0.31, "XRcb is too wide for the gap between units: raise PITCH"
cb_bottom = PLANE_TOP + 0.6
cb_top = cb_bottom + 1.5
rcb_y = cb_top + 0.07                   # bottom head on the cb bus
UPPER = rcb_y + rcb_l + 1.33            # top head meets the upper base strip
tap = PLANE_TOP - PLANE_BOTTOM - 0.6

# The cb bypass MIMs hang below the cb bus, each centred under its resistor.
# The top plate lands on Metal5 over the bus, and the bottom plate ends the
# wide-metal space below that landing.
ccb_w, ccb_l = size("XCcb")
ccb_x = rcb_x + rcb_w / 2 - ccb_w / 2
island_bottom = cb_top - 2.2
ccb_y = island_bottom - WIDE_SPACE - 0.6 - ccb_l

# cascode units
# Metal is sized for 3 mA mean per unit from the maximum current densities of the
# SG13G2 process specification (2.15, 105 C): Metal1 1 mA/um, Metal2 to Metal5
# 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via up to Via4 and 1.4 mA a TopVia1.
# Inner nets carry the schematic's names so that benches can probe the extracted core.
for unit, x in enumerate(units, 1):
    for lower in lowers:
        place("npn13G2", {"Nx": LOWER_NX}, x + lower, 0)
    place("npn13G2", {"Nx": UPPER_NX}, x + upper_x, UPPER)

    # lower collectors to the upper emitter
    # A Metal2 bar joins the three collectors, and the riser to the upper emitter
    # stands on the bar over the middle device. The riser is slotted down its
    # middle because at full width it counts as wide metal (M2.f), which would
    # need 0.6 um to the lower emitter strap.
    for lower in lowers:
        via_array("Via1", x + lower - 0.8, 1.02, x + lower + lower_right - 0.1, 1.46)
    rect("Metal2", x - 0.925, 1.02, x + lowers[-1] + lower_right, 2.0)
    rect("Metal2", x + upper_x - 0.925, 1.02, x + unit_center - 0.3, UPPER + 0.77)
    rect("Metal2", x + unit_center + 0.3, 1.02, x + upper_right, UPPER + 0.77)
    rect("Metal2", x + upper_x - 0.925, UPPER - 1.5, x + upper_right, UPPER + 0.77)
    label("Metal2", "xunit%d.mid" % unit, x + unit_center - 2.0, 4.0)

    # upper base through its own resistor to the cb bus
    device("XRcb", x + rcb_x, rcb_y)
    rect("Metal1", x + upper_strip - 0.3, UPPER - 1.26, x + rcb_x + rcb_w - 0.02, UPPER - 1.0)
    rect("Metal1", x + upper_strip + 0.2, UPPER - 1.26, x + rcb_x + rcb_w - 0.02, UPPER + 0.3)
    stack(x + rcb_x + 0.02, cb_bottom, x + rcb_x + rcb_w - 0.02, cb_top, high="Metal3")
    label("Metal1", "cb%d" % unit, x + upper_strip + 1.0, UPPER)

    # cb bypass right under the resistor's cb head
    # Series inductance between the bypass and the upper base lowers Rollett K,
    # so each unit has its own MIM. The top plate drops straight onto the head
    # and the bottom plate onto the plane finger below it.
    device("XCcb", x + ccb_x, ccb_y)
    via_array("Via4", x + ccb_x + 0.6, cb_bottom, x + ccb_x + ccb_w - 0.6, cb_top)
    stack(x + ccb_x + 0.6, island_bottom, x + ccb_x + ccb_w - 0.6, cb_top, low="Metal5")
    rect("TopMetal1", x + ccb_x + 0.6, ccb_y + ccb_l - 1.0, x + ccb_x + ccb_w - 0.6, island_bottom)
    stack(x + row_strip + 1.3, PLANE_BOTTOM + 0.2, x + PITCH - 2.3, ccb_y + ccb_l + 0.3, low="Metal2", high="Metal5")

    # upper collector, widened on Metal1 and stacked up at the centre
    rect("Metal1", x + upper_x - 0.925, UPPER + 1.02, x + upper_right, UPPER + 2.8)
    stack(x + unit_center - 2.0, UPPER + 1.6, x + unit_center + 2.0, UPPER + 3.4)

    # lower bases down to Metal3
    for lower in lowers:
        base_x = x + lower + center(LOWER_NX)
        rect("Metal1", base_x - 1.0, -2.6, base_x + 1.0, -1.02)
        stack(base_x - 1.0, -2.6, base_x + 1.0, -1.6, high="Metal3")

# ground plane between and beside the units
for x in [units[0] - PITCH] + units:
    left, right = x + row_strip + 1.0, x + PITCH - 0.975 - 1.0
    bottom = PLANE_BOTTOM if units[0] < x < units[3] else MARGIN_BOTTOM
    plane(left, right, bottom, PLANE_TOP)
    place("ptap1", {"w": "%.1fu" % tap_w, "l": "%.2fu" % min(tap, 3.0)}, (left + right) / 2 - tap_w / 2, PLANE_BOTTOM + 0.3)
label("Metal2", "gnd", units[0] - PITCH + row_strip + 2.0, 0.0)

# plane fingers between the lower devices of a unit, kept below the mid bar
for x in units:
    for lower in lowers[1:]:
        left, right = x + lower - LOWER_PITCH + lower_right + 0.05 + 1.0, x + lower - 0.975 - 1.0
        plane(left, right, PLANE_BOTTOM, 0.77)

# emitter straps into the plane on both sides of each unit and across its inner fingers
for x in units:
    rect("Metal2", x - 2.5, -0.785, x + lowers[-1] + lower_right + 1.6, 0.77)

# cb bus over every unit, so each mid node sees the same load
stack(-1.5, cb_bottom, units[3] + ccb_x + ccb_w - 0.6, cb_top, low="Metal3", high="Metal4")
label("Metal3", "cb", -1.0, (cb_top + cb_bottom) / 2)

# base comb on Metal3 below the ground plane, fed at the centre
half = BUS / 2
centers = [x + unit_center for x in units]
middle = (centers[0] + centers[3]) / 2
rect("Metal3", units[0] + center(LOWER_NX) - 1.0, -2.6, units[3] + lowers[-1] + center(LOWER_NX) + 1.0, -2.6 + BUS)
rect("Metal3", middle - half, -7.0, middle + half, -2.6)
stack(middle - 1.0, -7.0, middle + 1.0, -5.5, high="Metal3")
label("Metal3", "base", middle, -6.0)

# collector comb on TopMetal1 over the unit stacks, fed at the centre
comb_top = UPPER + 1.6 + COMB
rect("TopMetal1", centers[0] - 2.0, UPPER + 1.6, centers[3] + 2.0, comb_top)
root_top = comb_top + 5.0
rect("TopMetal1", middle - COMB / 2, comb_top, middle + COMB / 2, root_top)
label("TopMetal1", "col", middle, root_top - 0.5)

# collector trim MIM beside the root
ccol_w, ccol_l = size("XCcol")
ccol_x, ccol_y = middle + COMB / 2 + 2.0, comb_top + 2.0
device("XCcol", ccol_x, ccol_y)
rect("TopMetal1", middle, ccol_y + 0.2, ccol_x + 1.0, ccol_y + 2.2)

# base stabilising shunt below the base root
rst_w, rst_l = size("XRst")
rst_x, rst_y = middle - rst_w / 2, -6.8 - 0.33 - rst_l
device("XRst", rst_x, rst_y)
stack(rst_x - 0.5, rst_y - 2.5, rst_x + rst_w + 0.5, rst_y - 0.07, high="Metal4")
label("Metal1", "bst", middle, rst_y - 1.0)

# bst runs on Metal4 under the cb bypass plates and comes up below them
bst_top = ccb_y - 0.6 - 2.5
bst_bottom = bst_top - 2.5
rect("Metal4", rst_x - 0.5, bst_bottom, rst_x + rst_w + 0.5, rst_y - 0.07)
stack(rst_x - 0.5, bst_bottom, rst_x + rst_w + 0.5, bst_top, low="Metal4")
cst_w, cst_l = size("XCst")
cst_x, cst_y = units[0] - 13.4, bst_top + 0.5 - cst_l
device("XCst", cst_x, cst_y)
rect("TopMetal1", cst_x + cst_w - 2.0, bst_bottom, rst_x + rst_w + 0.5, bst_top)

# Cst return up the left edge into the ground plane
left_plane = units[0] - PITCH + row_strip + 1.0
stack(left_plane + 0.3, MARGIN_BOTTOM + 0.2, units[0] - 2.5, PLANE_TOP - 0.2, low="Metal2", high="Metal5")
rect("Metal5", cst_x - 0.6, cst_y + cst_l, units[0] - 3.0, MARGIN_BOTTOM + 0.2)

# right plane edge up to the last cb bypass plate
right_plane = units[3] + row_strip + 1.0
stack(right_plane + 0.3, MARGIN_BOTTOM + 0.2, units[3] + PITCH - 2.5, PLANE_BOTTOM - 0.5, low="Metal2", high="Metal5")

# vcc decoupling beside the last cb bypass, bottom plates abutting
cdec_w, cdec_l = size("XCdec")
cdec_x, cdec_y = units[3] + ccb_x + ccb_w + 1.2, cb_top - 26.0
device("XCdec", cdec_x, cdec_y)
rect("Metal5", cdec_x - 1.2, cdec_y, cdec_x, ccb_y + ccb_l)

# Ccol return to the decoupling bottom plate
rect("Metal5", ccol_x + ccol_w - 0.5, ccol_y, cdec_x + 2.5, ccol_y + 3.0)

# damped decoupling above, its damping resistor at its right corner
cdmp_w, cdmp_l = size("XCdmp")
rdmp_w, rdmp_l = size("XRdmp")
cdec_top = cdec_y + cdec_l
cdmp_x, cdmp_y = cdec_x + 8.0 - cdmp_w, cdec_top + rdmp_l + 6.5
device("XCdmp", cdmp_x, cdmp_y)
rect("TopMetal1", cdec_x + 1.0, cdec_top - 1.0, cdec_x + 6.0, cdmp_y + 1.0)
rdmp_x, rdmp_y = cdmp_x + cdmp_w + 3.0, cdmp_y - rdmp_l - 2.5
device("XRdmp", rdmp_x, rdmp_y)
stack(rdmp_x + 0.02, rdmp_y - 2.5, rdmp_x + rdmp_w - 0.02, rdmp_y - 0.07, high="Metal5")
rect("Metal5", rdmp_x - 1.0, cdec_top - 0.5, rdmp_x + rdmp_w + 1.0, rdmp_y - 0.07)
stack(rdmp_x + 0.02, rdmp_y + rdmp_l + 0.07, rdmp_x + rdmp_w - 0.02, cdmp_y, high="Metal5")
rect("Metal5", cdmp_x + cdmp_w - 1.0, cdmp_y - 1.5, rdmp_x + rdmp_w - 0.02, cdmp_y)
label("Metal5", "dmp", rdmp_x + rdmp_w / 2, cdmp_y - 0.7)

# output clamp, diodevdd_2kv from rfout to vcc
esd_x, esd_y = cdec_x + cdec_w + 5.0, cdec_y
place("esd", {"model": "diodevdd_2kv"}, esd_x, esd_y)
label("Metal2", "rfout", esd_x - 0.3, esd_y + 18.5)
stack(esd_x + 7.5, esd_y + 5.0, esd_x + 10.8, esd_y + 32.0, low="Metal2")
rect("TopMetal1", cdec_x + cdec_w - 2.0, esd_y + 28.0, esd_x + 10.8, esd_y + 32.0)
label("TopMetal1", "vcc", esd_x + 9.0, esd_y + 30.0)
rect("Metal1", esd_x, esd_y - 3.0, esd_x + 9.72, esd_y + 1.0)
stack(esd_x, esd_y - 3.0, esd_x + 9.72, esd_y - 0.2, high="Metal5")
rect("Metal5", cdec_x + cdec_w - 2.0, esd_y - 3.0, esd_x + 9.72, esd_y - 0.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("pa_core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
