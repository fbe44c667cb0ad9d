# current_multiplier layout from the kit's PCells, run as: klayout -zz -r layout/current_multiplier.py
import os

import pya

SINK_UNITS = 4          # XMn1
MIRROR_UNITS = 31       # XMp2

# one unit of each device, as in spice/current_multiplier.spice
NMOS = {"w": "40u", "l": "4u", "ng": "4"}
PMOS = {"w": "40u", "l": "2u", "ng": "4"}
NMOS_WIDTH = 17.82      # Activ of one unit
PMOS_WIDTH = 9.82
HEIGHT = 10.0           # finger width
NMOS_PITCH = NMOS_WIDTH + 1.2
PMOS_PITCH = PMOS_WIDTH + 1.2
ROW_PITCH = 17.0

OUTPUT = "build/layout/current_multiplier.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("current_multiplier")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


def cut_array(name, x1, y1, x2, y2, size, space, inset):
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


def via_array(name, x1, y1, x2, y2):
    cut_array(name, x1, y1, x2, y2, 0.19, 0.29, 0.05)


def stack(x1, y1, x2, y2, low="Metal1", high="Metal4"):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        via_array(VIAS[level], x1, y1, x2, y2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Source and drain strips of a four-finger unit, from its Activ edge: sources
# at both ends and in the middle, drains between them.
def strips(width):
    step = (width - 0.3) / 4
    return [0.15 + i * step for i in range(5)]


# units of a row as (device, x), centred on x = 0, a dummy at each end
def row(devices, pitch, width):
    x0 = -((len(devices) + 1) * pitch + width) / 2
    return [(device, x0 + i * pitch) for i, device in enumerate(["dummy"] + devices + ["dummy"])]


# Every unit is placed in the same orientation, and the single unit of each
# mirror stands amid its multiples, so that a gradient along the row moves both
# sides alike. The shorted dummies give the end units the same neighbours as
# the inner ones.
sink = ["XMn1"] * (SINK_UNITS // 2) + ["XMn2"] + ["XMn1"] * (SINK_UNITS - SINK_UNITS // 2)

# XMp1 in the middle of the lower pmos row, the rest of XMp2 in the upper row.
# Two rows keep the block short, at the cost of XMp1 sitting about 9 um below
# the centroid of XMp2.
# The lower row takes an even number of XMp2 units, so that XMp1 stands in
# its middle, and the upper row the rest.
beside = 2 * (MIRROR_UNITS // 4)
mirror_low = ["XMp2"] * (beside // 2) + ["XMp1"] + ["XMp2"] * (beside // 2)
mirror_high = ["XMp2"] * (MIRROR_UNITS - beside)
NMOS_Y = 0.0
PMOS_Y = [NMOS_Y + ROW_PITCH + 2.0, NMOS_Y + 2 * ROW_PITCH + 2.0]

# Rows are drawn alike from their Activ bottom y: a tap and a Metal1 rail
# below, every source strip down to the rail, a poly gate bar and a Metal1
# gate strap above, and a Metal2 riser on every drain. The diode units' risers
# stop on the gate strap, the others' go on up to a Metal3 bus.
TAP = (-2.6, -1.6)
RAIL = (-2.7, -1.3)
GATE_POLY = (HEIGHT + 0.10, HEIGHT + 0.70)
GATE_STRAP = (HEIGHT + 0.25, HEIGHT + 0.55)
BUS = (HEIGHT + 1.3, HEIGHT + 2.5)


def draw_row(units, pitch, width, pcell, params, y, diode, nwell):
    ends = (units[0][1], units[-1][1] + width)
    inner = [(device, x) for device, x in units if device != "dummy"]
    gate_left, gate_right = inner[0][1], inner[-1][1] + width

    # thick oxide over the whole row, so that the units' own boxes merge (TGO.e)
    side, end = (0.62, 0.62) if nwell else (0.27, 0.52)
    rect("ThickGateOx", ends[0] - side, y - end, ends[1] + side, y + HEIGHT + end)

    # tap and rail
    tap = "ntap1" if nwell else "ptap1"
    place(tap, {"w": "%.2fu" % (ends[1] - ends[0]), "l": "1u"}, ends[0], y + TAP[0])
    rect("Metal1", ends[0] - 1.0, y + RAIL[0], ends[1] + 1.0, y + RAIL[1])

    for device, x in units:
        place(pcell, params, x, y)
        centres = [x + offset for offset in strips(width)]
        fingers = [(centres[i] + 0.19, centres[i + 1] - 0.19) for i in range(4)]

        if device == "dummy":
            # gates, sources and drains all on the rail, so LVS drops it
            rect("GatPoly", fingers[0][0], y - 0.80, fingers[-1][1], y - 0.10)
            for left, right in fingers:
                cut_array("Cont", left, y - 0.66, right, y - 0.34, 0.16, 0.18, 0.08)
            rect("Metal1", x, y + RAIL[0], x + width, y - 0.35)
            for centre in centres:
                rect("Metal1", centre - 0.08, y - 0.5, centre + 0.08, y)
            continue

        for centre in centres[0::2]:
            rect("Metal1", centre - 0.15, y + RAIL[1] - 0.1, centre + 0.15, y)

        rect("GatPoly", fingers[0][0], y + GATE_POLY[0], fingers[-1][1], y + GATE_POLY[1])
        for left, right in fingers:
            cut_array("Cont", left, y + GATE_POLY[0] + 0.1, right, y + GATE_POLY[1] - 0.1, 0.16, 0.18, 0.07)

        for centre in centres[1::2]:
            rect("Metal1", centre - 0.145, y, centre + 0.145, y + HEIGHT)
            via_array("Via1", centre - 0.145, y, centre + 0.145, y + HEIGHT)
            if device == diode:
                rect("Metal2", centre - 0.2, y, centre + 0.2, y + GATE_STRAP[1])
                via_array("Via1", centre - 0.145, y + GATE_STRAP[0], centre + 0.145, y + GATE_STRAP[1])
            else:
                rect("Metal2", centre - 0.2, y, centre + 0.2, y + BUS[1])
                via_array("Via2", centre - 0.2, y + BUS[0], centre + 0.2, y + BUS[1])

    rect("Metal1", gate_left, y + GATE_STRAP[0], gate_right, y + GATE_STRAP[1])
    return ends, (gate_left, gate_right)


# nmos sink, XMn1 the diode on iref
nmos_units = row(sink, NMOS_PITCH, NMOS_WIDTH)
nmos_ends, nmos_gates = draw_row(nmos_units, NMOS_PITCH, NMOS_WIDTH, "nmosHV", NMOS, NMOS_Y, "XMn1", False)
label("Metal1", "gnd", nmos_ends[0], NMOS_Y + (RAIL[0] + RAIL[1]) / 2)
label("Metal1", "iref", nmos_gates[0] + 1.0, NMOS_Y + (GATE_STRAP[0] + GATE_STRAP[1]) / 2)

# pmos mirror, XMp1 the diode on pgate
pmos_ends = []
for devices, y in zip([mirror_low, mirror_high], PMOS_Y):
    units = row(devices, PMOS_PITCH, PMOS_WIDTH)
    ends, gates = draw_row(units, PMOS_PITCH, PMOS_WIDTH, "pmosHV", PMOS, y, "XMp1", True)
    pmos_ends.append(ends)
    rect("Metal3", gates[0], y + BUS[0], ends[1] + 2.0, y + BUS[1])
left = min(ends[0] for ends in pmos_ends) - 1.0
right = max(ends[1] for ends in pmos_ends) + 1.0
rect("NWell", left - 1.0, PMOS_Y[0] + TAP[0] - 1.0, right + 1.0, PMOS_Y[1] + HEIGHT + 1.0)

# vccb rails run out to the longer row's ends and joined there
for ends, y in zip(pmos_ends, PMOS_Y):
    rect("Metal1", left - 1.0, y + RAIL[0], right + 1.0, y + RAIL[1])
for x in (left - 1.0, right - 0.5):
    rect("Metal1", x, PMOS_Y[0] + RAIL[0], x + 1.5, PMOS_Y[1] + RAIL[1])
label("Metal1", "vccb", left - 0.5, PMOS_Y[0] + (RAIL[0] + RAIL[1]) / 2)

# out buses joined beyond the right dummies, the shorter row's bus run out
# to the longer row's end
out_x = right + 1.0
for ends, y in zip(pmos_ends, PMOS_Y):
    rect("Metal3", ends[1], y + BUS[0], out_x, y + BUS[1])
rect("Metal3", out_x - 1.0, PMOS_Y[0] + BUS[0], out_x, PMOS_Y[1] + BUS[1])
label("Metal3", "out", out_x - 0.5, PMOS_Y[1] + BUS[1] - 0.5)

# pgate: the sink's XMn2 bus up a Metal4 trunk to both pmos gate straps, in
# the gap left of XMp1
diode_x = [x for device, x in row(mirror_low, PMOS_PITCH, PMOS_WIDTH) if device == "XMp1"][0]
trunk = diode_x - (PMOS_PITCH - PMOS_WIDTH) / 2
output_x = [x for device, x in nmos_units if device == "XMn2"][0]
rect("Metal3", min(trunk - 0.5, output_x + 4.0), NMOS_Y + BUS[0], max(trunk + 0.5, output_x + NMOS_WIDTH - 4.0), NMOS_Y + BUS[1])
via_array("Via3", trunk - 0.5, NMOS_Y + BUS[0], trunk + 0.5, NMOS_Y + BUS[1])
for y in PMOS_Y:
    stack(trunk - 0.4, y + GATE_STRAP[0], trunk + 0.4, y + GATE_STRAP[1])
rect("Metal4", trunk - 0.5, NMOS_Y + BUS[0], trunk + 0.5, PMOS_Y[1] + GATE_STRAP[1])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("current_multiplier: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
