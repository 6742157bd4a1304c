# Stack core of spice/stack_core.sp, drawn from the kit's PCells.
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/stack_core.py [-rd out=FILE]

import math
import os

import pya

# SIZES
MOS_W, MOS_L, MOS_NG = "400u", "0.45u", "40"      # M1, M2, M3
REP_W, REP_L, REP_NG = "10u", "0.45u", "1"        # xrep
CREST_W, CREST_L = "2u", "0.45u"                  # xd3, one finger
C2_W, C2_L, C2B_L = 55.0, 42.0, 13.0              # cap_cmim, um: xc2 to vss, xc2b to vbat above it
C3_SIDE = 17.6                                    # cap_cmim, square, um
LADDER_W, LADDER_L = "1u", "15u"                  # xrl1..xrl3
RG1_W, RG1_L = "0.5u", "9.5u"
RG3_W, RG3_L = "0.5u", "10u"
RNR3_W, RNR3_L = "0.5u", "20u"

# PLACEMENT
ISO_SIDE = 3.0        # gate escape beside a device, inside its isolbox
CREST_ROOM = 4.0      # more on the right of M3's isolbox, for xd3 in M3's own p-well
CREST_X = 3.0         # xd3's active area from M3's, to the right
ISO_BELOW = 4.3       # source bus and p-well tie below a device
ISO_ABOVE = 1.0
MIM_GAP = 1.6         # between xc2 and xc2b: their lower plates, each 0.6 beyond its MIM, stay 0.4 apart
BUS_BELOW = (3.8, 1.3)  # source bus, below the active area
DRAIN_GAP = 0.6         # drain bus starts this far above the active area
STAGE_GAP = 2.5         # substrate N+ to the next isolbox's NWell
ISO_GAP = 3.0           # NWell to NWell between the isolboxes (NBL.c)

# STRIPS
# The strips are Metal1 over the device, and each takes Metal2 only near the bus it leaves by. Capacitance
# from drain to source across M3, a common-gate stage, gives its drain a negative conductance that grows
# with frequency. Full-length strips on three metals put 130 fF there and made the amplifier unstable.
# An inner strip carries 1 mA DC at its bus. The kit rates Metal1 at 0.36 mA up to 0.36 um wide and Metal2
# at 0.6 mA up to 0.3 um and 2 mA/um above, so Metal1 runs alone only where less than 0.36 mA is left.
EXIT = (0.75, 3.0)      # Metal2 width, and length into the active area from the bus
SPINE = (0.2, 6.5)      # Metal2 width, and reach from the bus edge of the active area

OUT = globals().get("out") or "build/gds/stack_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("stack_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
    "Via4": (66, 0), "TopVia1": (125, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
CUT_SIZE = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
            "TopVia1": (0.42, 0.42), "Cont": (0.16, 0.20)}
ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42, "Cont": 0.07}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(name, x1, y1, x2, y2):
    """An array of cuts centred in the box, which must already hold the enclosure."""
    size, space = CUT_SIZE[name]
    pitch = size + space
    columns = max(1, math.floor((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, math.floor((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lowest, highest):
    """Metal on every layer from lowest to highest over the box, joined by cut arrays."""
    names = METALS[METALS.index(lowest):METALS.index(highest) + 1]
    for name in names:
        rect(name, x1, y1, x2, y2)
    for name in names[:-1]:
        cut, inset = CUTS[name], ENCLOSURE[CUTS[name]]
        if cut == "TopVia1":
            inset = 0.42
        cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def place(pcell, params, x, y, rotation=0):
    """One PCell of SG13_dev, its origin at (x, y). Returns the cell."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


def boxes(cell, name):
    """The merged shapes of one layer of a placed cell, in its own coordinates, left to right."""
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def tap(x1, y1, x2, y2):
    """A p+ tap with a row of contacts under Metal1. Drawn rather than the kit's ptap1, which the kit's
    LVS deck takes for a resistor that the schematic does not hold."""
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("Metal1", x1 + 0.14, y1 + 0.14, x2 - 0.14, y2 - 0.14)
    cuts("Cont", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


# DEVICE WITH ITS BUSES

def device(x0, y0, escape):
    """A stacked nmosHV with its gate comb, source bus below and drain bus above. Returns its geometry."""
    cell = place("nmosHV", {"w": MOS_W, "l": MOS_L, "ng": MOS_NG}, x0, y0)
    active = boxes(cell, "Activ")
    width = max(box.right for box in active)
    height = max(box.top for box in active)
    strips = [box.center().x for box in boxes(cell, "Metal1")]
    fingers = boxes(cell, "GatPoly")
    source_low, source_high = y0 - BUS_BELOW[0], y0 - BUS_BELOW[1]
    drain_low = y0 + height + DRAIN_GAP

    # gate comb below the active area
    for finger in fingers:
        rect("GatPoly", x0 + finger.left, y0 - 1.0, x0 + finger.right, y0 + finger.bottom)
    rect("GatPoly", x0 + fingers[0].left, y0 - 1.0, x0 + fingers[-1].right, y0 - 0.6)
    for finger in fingers:
        middle = x0 + finger.center().x
        rect("Cont", middle - 0.08, y0 - 0.88, middle + 0.08, y0 - 0.72)
    gate_left = x0 - 2.0 if escape == "left" else x0 + fingers[0].left
    gate_right = x0 + width + 2.0 if escape == "right" else x0 + fingers[-1].right
    rect("Metal1", gate_left, y0 - 0.95, gate_right, y0 - 0.65)
    rect("ThickGateOx", x0 - 0.27, y0 - 1.3, x0 + width + 0.27, y0 + height + 0.52)

    # strips, sources down and drains up
    for number, middle in enumerate(strips):
        x = x0 + middle
        if number % 2 == 0:
            edge, outer, inward = y0, source_high - 0.2, 1.0
        else:
            edge, outer, inward = y0 + height, drain_low + 0.2, -1.0
        exit_end = edge + inward * EXIT[1]
        spine_end = edge + inward * SPINE[1]
        rect("Metal2", x - EXIT[0] / 2, outer, x + EXIT[0] / 2, exit_end)
        rect("Metal1", x - 0.145, edge, x + 0.145, exit_end)
        rect("Metal2", x - SPINE[0] / 2, exit_end - inward * 0.3, x + SPINE[0] / 2, spine_end)
        rect("Metal1", x - 0.105, exit_end, x + 0.105, spine_end)
        low, high = sorted((edge, spine_end))
        cuts("Via1", x - 0.095, low + 0.05, x + 0.095, high - 0.05)

    # body tie under the source bus, Activ from source_low + 0.8
    tap(x0, source_low + 0.8, x0 + width, source_low + 1.58)
    cuts("Via1", x0 + 0.3, source_low + 0.94, x0 + width - 0.3, source_low + 1.44)

    left, right = x0 - 0.2, x0 + width + 0.2
    for name in ("Metal2", "Metal3"):
        rect(name, left, source_low, right, source_high)
    cuts("Via2", left + 0.1, source_low + 0.1, right - 0.1, source_high - 0.1)
    return {"x0": x0, "y0": y0, "width": width, "height": height, "left": left, "right": right,
            "source": (source_low, source_high), "drain_low": drain_low, "gate_y": y0 - 0.8,
            "gate_left": gate_left, "gate_right": gate_right}


def isolbox(stage, room=0.0):
    """The kit's isolbox around a device, `room` wider on the right. Returns its outline and the four
    sides of its contact ring."""
    inner_left = stage["x0"] - ISO_SIDE
    inner_right = stage["x0"] + stage["width"] + ISO_SIDE + room
    inner_bottom = stage["y0"] - ISO_BELOW
    inner_top = stage["y0"] + stage["height"] + ISO_ABOVE
    length = snap(inner_right - inner_left + 2.1)
    width = snap(inner_top - inner_bottom + 2.1)
    cell = place("isolbox", {"l": f"{length:g}u", "w": f"{width:g}u", "cont_ring": "O"}, inner_left, inner_bottom)
    pieces = [shape.dbbox().moved(pya.DVector(inner_left, inner_bottom)) for shape in cell.each_shape(layer["Metal1"])]
    across = sorted((box for box in pieces if box.width() > box.height()), key=lambda box: box.bottom)
    along = sorted((box for box in pieces if box.height() > box.width()), key=lambda box: box.left)
    return {"length": length, "width": width, "outer_bottom": inner_bottom - 1.05, "outer_top": inner_top + 1.05,
            "outer_left": inner_left - 1.05, "outer_right": inner_right + 1.05,
            "lower": across[0], "upper": across[-1], "left": along[0], "right": along[-1]}


def plate(stage, low, high):
    """A drain bus on Metal2 and Metal3, across the device."""
    for name in ("Metal2", "Metal3"):
        rect(name, stage["left"], low, stage["right"], high)
    cuts("Via2", stage["left"] + 0.15, low + 0.15, stage["right"] - 0.15, high - 0.15)


def mim(width, height, x, y):
    """A cap_cmim with its MIM's lower left corner at (x, y)."""
    place("cmim", {"w": f"{width:g}u", "l": f"{height:g}u"}, x, y)


# STACK

m1 = device(0.0, 0.0, "left")
y2 = snap(m1["y0"] + m1["height"] + STAGE_GAP + 1.05 + ISO_BELOW)
m2 = device(0.0, y2, "left")
iso2 = isolbox(m2)
y3 = snap(iso2["outer_top"] + ISO_GAP + 1.05 + ISO_BELOW)
m3 = device(0.0, y3, "right")
iso3 = isolbox(m3, CREST_ROOM)

# M3'S RING RESISTOR, LEFT OF ITS ISOLBOX

rnr3_x = iso3["outer_left"] - 1.5 - 0.7
rnr3_y = iso3["lower"].center().y + 1.0 + 0.28
rnr3 = place("rppd", {"w": RNR3_W, "l": RNR3_L}, rnr3_x, rnr3_y)
rnr3_pads = [box.moved(pya.DVector(rnr3_x, rnr3_y)) for box in sorted(boxes(rnr3, "Metal1"), key=lambda box: box.bottom)]
nr3_pad, d3_pad = rnr3_pads

plate(m1, m1["drain_low"], m2["source"][0])                  # d1
plate(m2, m2["drain_low"], m3["source"][0])                  # d2
d3_top = d3_pad.top + 0.5
plate(m3, m3["drain_low"], d3_top)                           # d3

# CREST DEVICE
# xd3 sits right of M3 in M3's p-well, so its bulk is d2 like M3's. Its source strip runs down to g3's
# escape on Metal1; its gate is contacted above the active area and joined to its drain, which rises on
# Metal2 to the d3 plate.
crest_x = snap(m3["x0"] + m3["width"] + CREST_X)
crest_y = snap(m3["y0"] + 1.0)
crest = place("nmosHV", {"w": CREST_W, "l": CREST_L, "ng": "1"}, crest_x, crest_y)
crest_poly = boxes(crest, "GatPoly")[0]
crest_source, crest_drain = boxes(crest, "Metal1")
crest_top = max(box.top for box in boxes(crest, "Activ"))
rect("GatPoly", crest_x + crest_poly.left, crest_y + crest_poly.top - 0.1, crest_x + crest_poly.right, crest_y + crest_top + 1.0)
gate_middle = crest_x + crest_poly.center().x
rect("Cont", gate_middle - 0.08, crest_y + crest_top + 0.72, gate_middle + 0.08, crest_y + crest_top + 0.88)
pad_right = crest_x + crest_drain.right + 0.29
rect("Metal1", gate_middle - 0.15, crest_y + crest_top + 0.55, pad_right, crest_y + crest_top + 1.05)
rect("Metal1", crest_x + crest_drain.left, crest_y + crest_top - 0.1, crest_x + crest_drain.right, crest_y + crest_top + 0.6)
cuts("Via1", pad_right - 0.29, crest_y + crest_top + 0.65, pad_right - 0.05, crest_y + crest_top + 0.95)
rect("ThickGateOx", crest_x - 0.27, crest_y - 0.52, crest_x + crest_drain.right + 0.34, crest_y + crest_top + 1.3)
rect("Metal2", pad_right - 0.5, crest_y + crest_top + 0.55, pad_right, m3["drain_low"] + 1.0)
rect("Metal2", m3["right"] - 0.5, m3["drain_low"], pad_right, m3["drain_low"] + 1.0)
rect("Metal1", crest_x + crest_source.left, m3["gate_y"] - 0.15, crest_x + crest_source.right, crest_y + 0.5)
rect("Metal1", m3["gate_right"] - 0.1, m3["gate_y"] - 0.15, crest_x + crest_source.right, m3["gate_y"] + 0.15)

# d3 reaches the resistor on Metal2
rect("Metal2", d3_pad.left, d3_pad.bottom, m3["left"] + 1.0, d3_pad.top)
cuts("Via1", d3_pad.left + 0.05, d3_pad.bottom + 0.05, d3_pad.right - 0.05, d3_pad.top - 0.05)

# nr3 strap from the resistor's lower pad to the ring's left side
rect("Metal1", nr3_pad.left, nr3_pad.bottom, iso3["left"].right, nr3_pad.top)

# M2'S RING TO VBAT, UP THE RIGHT SIDE

riser_left = iso2["right"].left
riser_right = iso2["outer_right"] + 1.5
tie_y = m2["y0"] + m2["height"] / 2
stack(riser_left, tie_y - 2.0, riser_right, tie_y + 2.0, "Metal1", "Metal5")

# vss bus runs left under xc2, which sits left of M2's gate
c2_right = -7.2
c2_left = c2_right - C2_W
vss_left = c2_left - 0.8
for name in ("Metal2", "Metal3"):
    rect(name, vss_left, m1["source"][0], m1["left"], m1["source"][1])

# GATE 1 AND ITS RESISTOR

rg1_x, rg1_y = -3.05, m1["source"][0] - 1.0 - float(RG1_L[:-1])
rg1 = place("rppd", {"w": RG1_W, "l": RG1_L}, rg1_x, rg1_y)
rg1_pads = sorted(boxes(rg1, "Metal1"), key=lambda box: box.bottom)
rect("Metal1", -2.8, rg1_y + rg1_pads[1].bottom, -2.3, m1["gate_y"] + 0.15)
rect("Metal1", -2.8, m1["gate_y"] - 0.15, m1["gate_left"] + 0.3, m1["gate_y"] + 0.15)
vg1_y = rg1_y + rg1_pads[0].center().y
label("Metal1", "g1", -2.55, m1["gate_y"] - 1.5)
label("Metal1", "vg1", rg1_x + rg1_pads[0].center().x, vg1_y)

# GATE 2: ESCAPE, C2, LADDER, REPLICA

stack(m2["gate_left"], m2["gate_y"] - 0.5, m2["gate_left"] + 1.0, m2["gate_y"] + 0.5, "Metal1", "Metal4")

c2_bottom = m1["source"][1] + 0.2
mim(C2_W, C2_L, c2_left, c2_bottom)
stack(c2_left + 0.2, m1["source"][0] + 0.3, c2_right - 0.2, m1["source"][1] - 0.1, "Metal3", "Metal5")
island = -5.4
stack(island - 0.5, m2["gate_y"] - 0.5, island + 0.5, m2["gate_y"] + 0.5, "Metal4", "Metal5")
cuts("TopVia1", island - 0.21, m2["gate_y"] - 0.21, island + 0.21, m2["gate_y"] + 0.21)
rect("TopMetal1", c2_right - 1.0, m2["gate_y"] - 0.9, island + 0.9, m2["gate_y"] + 0.9)

# xc2b sits above xc2. Its upper plate joins xc2's on TopMetal1 and its lower plate rises to the vbat rail.
c2b_bottom = c2_bottom + C2_L + MIM_GAP
mim(C2_W, C2B_L, c2_left, c2b_bottom)
middle = (c2_left + c2_right) / 2
rect("TopMetal1", middle - 3.0, c2_bottom + C2_L - 1.0, middle + 3.0, c2b_bottom + 1.0)

# xrl1, xrl2, xrl3 from left to right: vbat at the foot of xrl1, g2 across the heads of xrl1 and xrl2,
# l1 across the feet of xrl2 and xrl3, and the replica on the head of xrl3
ladder_x = [vss_left - 9.0 + 2.0 * number for number in range(3)]
ladder_y = m2["gate_y"] - 0.2 - float(LADDER_L[:-1])
pads = []
for x in ladder_x:
    cell = place("rppd", {"w": LADDER_W, "l": LADDER_L}, x, ladder_y)
    ends = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    pads.append([box.moved(pya.DVector(x, ladder_y)) for box in ends])
for one, other, end in ((0, 1, 1), (1, 2, 0)):                  # g2, l1
    a, b = pads[one][end], pads[other][end]
    rect("Metal1", a.left, a.bottom, b.right, a.top)
g2_pad = pads[1][1]
stack(g2_pad.left, g2_pad.bottom, g2_pad.right, g2_pad.top, "Metal1", "Metal4")
rect("Metal4", g2_pad.left, m2["gate_y"] - 0.25, m2["gate_left"] + 0.5, m2["gate_y"] + 0.25)

# replica above the ladder's last unit, gate tied to drain at its foot
rep_x, rep_y = ladder_x[2], pads[2][1].top + 1.8
rep = place("nmosHV", {"w": REP_W, "l": REP_L, "ng": REP_NG}, rep_x, rep_y)
rep_poly = boxes(rep, "GatPoly")[0]
rep_strips = boxes(rep, "Metal1")
rep_height = max(box.top for box in boxes(rep, "Activ"))
rect("GatPoly", rep_x + rep_poly.left, rep_y - 0.75, rep_x + rep_poly.right, rep_y + rep_poly.bottom)
rect("Cont", rep_x + rep_poly.center().x - 0.08, rep_y - 0.63, rep_x + rep_poly.center().x + 0.08, rep_y - 0.47)
rect("Metal1", rep_x + rep_strips[0].left, rep_y - 0.7, rep_x + rep_poly.center().x + 0.13, rep_y - 0.4)
rect("Metal1", rep_x + rep_strips[0].left, rep_y - 0.7, rep_x + rep_strips[0].right, rep_y + 1.0)
rect("Metal1", pads[2][1].left, pads[2][1].bottom, pads[2][1].right, rep_y - 0.4)
rect("ThickGateOx", rep_x - 0.27, rep_y - 1.0, rep_x + 1.4, rep_y + rep_height + 0.52)
tap(rep_x + 2.0, rep_y, rep_x + 2.78, rep_y + rep_height)
source = rep_strips[-1]
rect("Metal2", rep_x + source.left - 0.05, rep_y + 0.5, vss_left + 1.5, rep_y + rep_height - 0.5)
middle = rep_x + source.center().x
rect("Metal1", middle - 0.155, rep_y, middle + 0.155, rep_y + rep_height)
cuts("Via1", middle - 0.095, rep_y + 0.6, middle + 0.095, rep_y + rep_height - 0.6)
cuts("Via1", rep_x + 2.0 + 0.24, rep_y + 0.6, rep_x + 2.0 + 0.54, rep_y + rep_height - 0.6)
stack(vss_left + 0.3, rep_y + 0.5, vss_left + 1.5, rep_y + rep_height - 0.5, "Metal2", "Metal5")

# GATE 3: ESCAPE, C3, RESISTOR

gate3_x = m3["gate_right"] - 0.5
stack(gate3_x - 0.5, m3["gate_y"] - 0.5, gate3_x + 0.5, m3["gate_y"] + 0.5, "Metal1", "Metal5")
rect("Metal5", gate3_x - 0.7, m3["gate_y"] - 0.7, gate3_x + 0.7, m3["gate_y"] + 0.7)
cuts("TopVia1", gate3_x - 0.21, m3["gate_y"] - 0.21, gate3_x + 0.21, m3["gate_y"] + 0.21)

# xc3 sits right of M3's isolbox, and its lower plate reaches vbat along the top
c3_left = max(riser_right, iso3["outer_right"] + 1.5) + 0.3
c3_bottom = m3["gate_y"] - C3_SIDE / 2
mim(C3_SIDE, C3_SIDE, c3_left, c3_bottom)
rect("TopMetal1", gate3_x - 0.9, m3["gate_y"] - 0.9, c3_left + 1.0, m3["gate_y"] + 0.9)

rg3_x = c3_left + C3_SIDE + 2.5
rg3_y = m3["gate_y"] + 0.2
rg3 = place("rppd", {"w": RG3_W, "l": RG3_L}, rg3_x, rg3_y)
rg3_pads = [box.moved(pya.DVector(rg3_x, rg3_y)) for box in sorted(boxes(rg3, "Metal1"), key=lambda box: box.bottom)]
rect("Metal4", gate3_x, m3["gate_y"] - 0.25, rg3_pads[0].right, m3["gate_y"] + 0.25)
stack(rg3_pads[0].left, m3["gate_y"] - 0.5, rg3_pads[0].right, rg3_pads[0].top, "Metal1", "Metal4")

# VBAT ALONG THE TOP

vbat_y = max(c2b_bottom + C2B_L + 0.6, c3_bottom + C3_SIDE + 0.6, rg3_pads[1].top, d3_top) + 1.5
vbat_left, vbat_right = ladder_x[0] - 0.5, rg3_x + 1.5
rect("Metal5", vbat_left, vbat_y, vbat_right, vbat_y + 2.0)
rect("Metal5", riser_left, tie_y, riser_right, vbat_y + 2.0)
foot = pads[0][0]
rect("Metal2", foot.left + 0.2, foot.bottom, foot.right - 0.2, vbat_y + 1.0)
cuts("Via1", foot.left + 0.25, foot.bottom + 0.05, foot.right - 0.25, foot.top - 0.05)
stack(foot.left + 0.2, vbat_y, foot.right - 0.2, vbat_y + 2.0, "Metal2", "Metal5")
pad = rg3_pads[1]
rect("Metal2", pad.left, pad.bottom, pad.right, vbat_y + 1.0)
cuts("Via1", pad.left + 0.05, pad.bottom + 0.05, pad.right - 0.05, pad.top - 0.05)
stack(pad.left, vbat_y, pad.right, vbat_y + 2.0, "Metal2", "Metal5")
rect("Metal5", c3_left - 0.6, c3_bottom + C3_SIDE, c3_left + 1.5, vbat_y + 2.0)
rect("Metal5", c2_left - 0.6, c2b_bottom + C2B_L, c2_right + 0.6, vbat_y + 2.0)

# PORTS

label("Metal3", "vss", 16.0, (m1["source"][0] + m1["source"][1]) / 2)
label("Metal3", "d3", 16.0, (m3["drain_low"] + d3_top) / 2)
label("Metal5", "vbat", 0.0, vbat_y + 1.0)

# Inner nets are named too, so that the isolboxes' ties can be read back from the GDS.
label("Metal3", "d1", 16.0, (m1["drain_low"] + m2["source"][0]) / 2)
label("Metal3", "d2", 16.0, (m2["drain_low"] + m3["source"][0]) / 2)
label("Metal1", "nr3", nr3_pad.center().x, nr3_pad.center().y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"stack_core: isolbox w={iso2['width']:g}u l={iso2['length']:g}u, "
      f"cell {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUT}")
