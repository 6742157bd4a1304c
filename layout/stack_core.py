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
RS3_W, RS3_L = "10u", "0.77u"                     # xrs3, rppd, upright
LADDER_W, LADDER_L = "1u", "15u"                  # xrl1..xrl3
RG1_W, RG1_L = "0.5u", "9.5u"
RG3_W, RG3_L = "0.5u", "10u"
RNR3_W, RNR3_L = "0.5u", "20u"
M2_CREST_W = "3u"                                 # xd2, one finger
CLAMP3_W, CLAMP3_NG = "160u", "16"                # xc31, xc32
CLAMP2_W, CLAMP2_NG = "60u", "6"                  # xc21, xc22
SENSOR_W, SENSOR_L = "8u", "0.45u"                # xs3, xs2
M1_SENSOR_W = "2u"                                # xs1
UPPER_SIDE, LOWER_SIDE = 5.7, 9.2                 # cap_cmim, square, um: xct1..xct3 and xcb1..xcb3
DIVIDER_W, UPPER_L, LOWER_L = "0.5u", "48u", "18.7u"   # rhigh: xrt1..xrt3 and xrb1..xrb3

# PLACEMENT
ISO_SIDE = 3.0        # gate escape beside a device, inside its isolbox
CREST_ROOM = 4.0      # more on the right of an upper isolbox, for its crest device in the p-well
CREST_X = 3.0         # a crest device's active area from its stage's, to the right
ISO_BELOW = 4.3       # source bus and p-well tie below a device
ISO_ABOVE = 1.4       # room for the clamps' gate bars
MIM_GAP = 1.8         # between xc2 and xc2b: their lower plates, each 0.6 beyond its MIM and both wider
                      # than 10 um along a 56 um run, stay 0.6 apart (M5.f)
BUS_BELOW = (3.8, 1.3)  # source bus, below the active area
DRAIN_GAP = 0.6         # drain bus starts this far above the active area
STAGE_GAP = 2.5         # substrate N+ to the next isolbox's NWell
ISO_GAP = 3.0           # NWell to NWell between the isolboxes (NBL.c)
CLAMP_GAP = 1.6         # active to active between the diodes in a p-well
CLAMP_DROP = 0.3        # a clamp's active area starts this far below its stage's
SENSOR_TAP = 0.6        # a sensor's n+ tap from its active area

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
    "Via4": (66, 0), "TopVia1": (125, 0), "ThickGateOx": (44, 0), "pSD": (14, 0), "NWell": (31, 0),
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


def active_width(pcell, params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    return max(box.right for box in boxes(cell, "Activ"))


def to_top(x, y):
    """A via stack from Metal1 to TopMetal1 centred at (x, y)."""
    stack(x - 0.5, y - 0.5, x + 0.5, y + 0.5, "Metal1", "Metal5")
    rect("Metal5", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    cuts("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)


# DIODES IN A P-WELL

def crest(stage, width):
    """A one-finger diode from a stage's drain to its gate, right of the device in its p-well. Its source
    strip runs down to the gate's escape on Metal1, and its gate is contacted above the active area and
    joined to its drain, which rises on Metal2 to the drain plate. Returns its active area's right edge."""
    x = snap(stage["x0"] + stage["width"] + CREST_X)
    y = snap(stage["y0"] + 1.0)
    cell = place("nmosHV", {"w": width, "l": CREST_L, "ng": "1"}, x, y)
    poly = boxes(cell, "GatPoly")[0]
    source, drain = boxes(cell, "Metal1")
    top = max(box.top for box in boxes(cell, "Activ"))
    rect("GatPoly", x + poly.left, y + poly.top - 0.1, x + poly.right, y + top + 1.0)
    middle = x + poly.center().x
    rect("Cont", middle - 0.08, y + top + 0.72, middle + 0.08, y + top + 0.88)
    pad_right = x + drain.right + 0.29
    rect("Metal1", middle - 0.15, y + top + 0.55, pad_right, y + top + 1.05)
    rect("Metal1", x + drain.left, y + top - 0.1, x + drain.right, y + top + 0.6)
    cuts("Via1", pad_right - 0.29, y + top + 0.65, pad_right - 0.05, y + top + 0.95)
    rect("ThickGateOx", x - 0.27, y - 0.52, x + drain.right + 0.34, y + top + 1.3)
    rect("Metal2", pad_right - 0.5, y + top + 0.55, pad_right, stage["drain_low"] + 1.0)
    rect("Metal2", stage["right"] - 0.5, stage["drain_low"], pad_right, stage["drain_low"] + 1.0)
    rect("Metal1", x + source.left, stage["gate_y"] - 0.15, x + source.right, y + 0.5)
    rect("Metal1", stage["gate_right"] - 0.1, stage["gate_y"] - 0.15, x + source.right, stage["gate_y"] + 0.15)
    return x + max(box.right for box in boxes(cell, "Activ"))


def clamp(stage, x, width, count):
    """A diode-connected nmosHV in a stage's p-well, its active area from x. The fingers meet in a poly
    bar above the active area, which the drain strips join on Metal1, and the source strips run down to
    a Metal1 bus level with the stage's gate escape. Returns the bar, the bus and the right edge."""
    y = snap(stage["y0"] - CLAMP_DROP)
    cell = place("nmosHV", {"w": width, "l": CREST_L, "ng": count}, x, y)
    active = boxes(cell, "Activ")[0]
    top, right = y + active.top, x + active.right
    strips = boxes(cell, "Metal1")
    fingers = boxes(cell, "GatPoly")
    for finger in fingers:
        rect("GatPoly", x + finger.left, top, x + finger.right, top + 1.0)
        middle = x + finger.center().x
        rect("Cont", middle - 0.08, top + 0.72, middle + 0.08, top + 0.88)
    rect("GatPoly", x + fingers[0].left, top + 0.6, x + fingers[-1].right, top + 1.0)
    bar = pya.DBox(x + fingers[0].center().x - 0.15, top + 0.55, x + fingers[-1].center().x + 0.15, top + 1.05)
    bus = pya.DBox(x + strips[0].left, stage["gate_y"] - 0.15, x + strips[-1].right, stage["gate_y"] + 0.15)
    for box in (bar, bus):
        rect("Metal1", box.left, box.bottom, box.right, box.top)
    for number, strip in enumerate(strips):
        if number % 2:
            rect("Metal1", x + strip.left, top - 0.1, x + strip.right, bar.bottom + 0.05)
        else:
            rect("Metal1", x + strip.left, bus.top - 0.05, x + strip.right, y + 0.1)
    rect("ThickGateOx", x - 0.27, y - 0.52, right + 0.27, top + 1.3)
    return {"bar": bar, "bus": bus, "right": right}


def clamps(stage, left, width, count):
    """Two clamps in series right of a crest device: the nearer from the middle node to the gate, whose
    bus joins the gate's escape, the farther from the drain to the middle node. The middle node climbs
    between them on Metal2, and the drain reaches the farther bar on a Metal3 strap from the drain plate.
    The strap runs over the isolbox's ring rather than the p-well, which is the stage's source.
    Returns the right edge and the strap's bottom and top."""
    near = clamp(stage, snap(left + CLAMP_GAP), width, count)
    far = clamp(stage, snap(near["right"] + CLAMP_GAP), width, count)
    # The stage's body tie carries on under the diodes, since N+ in a p-well may lie at most 20 um
    # from a tie (LU.b).
    low = stage["source"][0]
    tap(stage["x0"] + stage["width"], low + 0.8, far["right"], low + 1.58)
    rect("Metal1", left - 1.0, stage["gate_y"] - 0.15, near["bus"].left + 0.1, stage["gate_y"] + 0.15)
    middle = (near["right"] + far["bus"].left) / 2
    rect("Metal1", near["bar"].right - 0.1, near["bar"].bottom, middle + 0.25, near["bar"].top)
    rect("Metal1", middle - 0.25, far["bus"].bottom, far["bus"].left + 0.1, far["bus"].top)
    rect("Metal2", middle - 0.25, far["bus"].bottom, middle + 0.25, near["bar"].top)
    cuts("Via1", middle - 0.2, near["bar"].bottom + 0.05, middle + 0.2, near["bar"].top - 0.05)
    cuts("Via1", middle - 0.2, far["bus"].bottom + 0.005, middle + 0.2, far["bus"].top - 0.005)
    bar = far["bar"]
    strap = (stage["y0"] + stage["height"] + ISO_ABOVE + 0.05, stage["y0"] + stage["height"] + ISO_ABOVE + 1.0)
    stack(bar.right - 2.0, bar.bottom, bar.right, bar.top, "Metal1", "Metal3")
    rect("Metal3", bar.right - 2.0, bar.bottom, bar.right, strap[1])
    rect("Metal3", stage["right"] - 0.5, strap[0], bar.right, strap[1])
    return far["right"], strap


# SENSING

def resistor(kind, width, length, x, y):
    """A resistor lying along x, its body's lower left corner at (x, y). Returns its left and right pads."""
    across = float(width[:-1])
    transform = pya.DCplxTrans(1, 270, False, x, y + across)
    cell = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length})
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return sorted((transform * box for box in boxes(cell, "Metal1")), key=lambda box: box.left)


def sensor(x, y, width=SENSOR_W, reach=None):
    """An upright pmosHV from (x, y) in an n-well of its own, its source on the left strip joined on
    Metal1 to an n+ tap left of it. The gate is contacted below the active area and the drain is padded
    above, each with a Via1, at reach above y when given, so that a narrower sensor's pad lines up with
    the others'. Returns the tap's Metal1, the gate and drain pads and the n-well's sides."""
    cell = place("pmosHV", {"w": width, "l": SENSOR_L, "ng": "1"}, x, y)
    source, drain = boxes(cell, "Metal1")
    poly = boxes(cell, "GatPoly")[0]
    width = max(box.right for box in boxes(cell, "Activ"))
    height = max(box.top for box in boxes(cell, "Activ"))
    tap_left, tap_right = x - SENSOR_TAP - 0.78, x - SENSOR_TAP
    rect("Activ", tap_left, y, tap_right, y + height)
    cuts("Cont", tap_left + 0.24, y + 0.2, tap_right - 0.24, y + height - 0.2)
    tap = pya.DBox(tap_left + 0.14, y + 0.14, x + source.right, y + height - 0.14)
    rect("Metal1", tap.left, tap.bottom, tap.right, tap.top)
    rect("NWell", tap_left - 0.62, y - 0.62, x + width + 0.62, y + height + 0.62)
    rect("ThickGateOx", tap_left - 0.62, y - 1.3, x + width + 0.62, y + height + 0.62)
    rect("GatPoly", x + poly.left, y - 1.0, x + poly.right, y + poly.bottom + 0.1)
    middle = x + poly.center().x
    rect("Cont", middle - 0.08, y - 0.88, middle + 0.08, y - 0.72)
    gate = pya.DBox(middle - 0.25, y - 1.05, middle + 0.25, y - 0.55)
    rect("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    cuts("Via1", gate.left + 0.05, gate.bottom + 0.05, gate.right - 0.05, gate.top - 0.05)
    top = y + (height if reach is None else reach)
    pad = pya.DBox(x + drain.left, top + 0.3, x + drain.right + 0.2, top + 0.8)
    rect("Metal1", x + drain.left, y + height - 0.1, x + drain.right, pad.top)
    rect("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    cuts("Via1", pad.left + 0.05, pad.bottom + 0.05, pad.right - 0.05, pad.top - 0.05)
    return {"tap": tap, "gate": gate, "drain": pad, "left": tap_left - 0.62, "right": x + width + 0.62}


# STACK
# The isolboxes of M2 and M3 are wider on the right for the crest device and the two clamps.

clamp3_width = active_width("nmosHV", {"w": CLAMP3_W, "l": CREST_L, "ng": CLAMP3_NG})
clamp2_width = active_width("nmosHV", {"w": CLAMP2_W, "l": CREST_L, "ng": CLAMP2_NG})
m1 = device(0.0, 0.0, "left")
y2 = snap(m1["y0"] + m1["height"] + STAGE_GAP + 1.05 + ISO_BELOW)
m2 = device(0.0, y2, "left")
iso2 = isolbox(m2, CREST_ROOM + 2 * (CLAMP_GAP + clamp2_width))
y3 = snap(iso2["outer_top"] + ISO_GAP + 1.05 + ISO_BELOW)
m3 = device(0.0, y3, "right")
iso3 = isolbox(m3, CREST_ROOM + 2 * (CLAMP_GAP + clamp3_width))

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

# CREST DEVICES AND CLAMPS
# xd3 and xd2 sit right of M3 and M2 in their p-wells, so their bulks are d2 and d1 like the stages',
# and each stage's two clamps follow its crest device.

clamp3_right, strap3 = clamps(m3, crest(m3, CREST_W), CLAMP3_W, CLAMP3_NG)
clamp2_right, strap2 = clamps(m2, crest(m2, M2_CREST_W), CLAMP2_W, CLAMP2_NG)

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

# GATE 3: ESCAPE, C3, RESISTORS
# g3 leaves M3's gate on Metal4 for xrg3 and xrs3. xc3 sits over M3's crest device and clamps, and its
# lower plate meets M2's vbat riser. xrs3 stands right of it above M3's isolbox and reaches the upper
# plate on TopMetal1 over the riser.

gate3_x = m3["gate_right"] - 0.5
stack(gate3_x - 0.5, m3["gate_y"] - 0.5, gate3_x + 0.5, m3["gate_y"] + 0.5, "Metal1", "Metal4")

c3_left = gate3_x + 1.8
c3_bottom = m3["gate_y"] - 0.6
mim(C3_SIDE, C3_SIDE, c3_left, c3_bottom)

rs3_x = snap(c3_left + C3_SIDE + 4.0)
rs3_y = snap(iso3["outer_top"] + 2.6)                 # its g3 stack clears M3's Metal3 drain strap
rs3 = place("rppd", {"w": RS3_W, "l": RS3_L}, rs3_x, rs3_y)
rs3_low, rs3_high = [box.moved(pya.DVector(rs3_x, rs3_y)) for box in sorted(boxes(rs3, "Metal1"), key=lambda box: box.bottom)]
g3_riser = rs3_low.center().x
stack(g3_riser - 0.5, rs3_low.bottom - 1.2, g3_riser + 0.5, rs3_low.top, "Metal1", "Metal4")
rect("Metal4", g3_riser - 0.5, m3["gate_y"] - 0.25, g3_riser + 0.5, rs3_low.top)
rect("Metal1", rs3_high.left, rs3_high.bottom, rs3_high.right, rs3_high.top + 1.2)
plate3 = (rs3_high.center().x, rs3_high.top + 0.7)
to_top(*plate3)
rect("TopMetal1", c3_left + C3_SIDE - 1.0, c3_bottom + C3_SIDE - 3.0, plate3[0] + 0.9, plate3[1] + 0.9)

rg3_x = iso3["outer_right"] + 1.5
rg3_y = m3["gate_y"] + 0.2
rg3 = place("rppd", {"w": RG3_W, "l": RG3_L}, rg3_x, rg3_y)
rg3_pads = [box.moved(pya.DVector(rg3_x, rg3_y)) for box in sorted(boxes(rg3, "Metal1"), key=lambda box: box.bottom)]
rect("Metal4", gate3_x, m3["gate_y"] - 0.25, rg3_pads[0].right, m3["gate_y"] + 0.25)
stack(rg3_pads[0].left, m3["gate_y"] - 0.5, rg3_pads[0].right, rg3_pads[0].top, "Metal1", "Metal4")

# SWING SENSING
# A column right of M3's isolbox holds each drain's divider at the drain's own height, with the three
# sensors in a row between the d2 and d3 dividers. Each tap is where the two resistors meet, over its
# capacitors' top plates. The upper resistors lie along the stack from under their drain plates: d3's
# above M3's isolbox, d2's between the isolboxes and d1's between M1 and M2's isolbox.

tap_x = rg3_x + 3.0
spine = (tap_x + 19.4, tap_x + 21.4)                         # vss, Metal3 and Metal4
upper_l = float(UPPER_L[:-1])
lines = {                                                    # middle of each divider's resistors
    "d3": snap(c3_bottom + C3_SIDE + 1.6),
    "d2": snap((iso2["outer_top"] + iso3["outer_bottom"]) / 2),
    "d1": snap((m1["y0"] + m1["height"] + 0.52 + iso2["outer_bottom"]) / 2),
}
straps = {"d3": strap3, "d2": strap2, "d1": (m1["drain_low"] - 1.1, m1["drain_low"] - 0.3)}
upper_plates, drain_ends = {}, {}
for node, middle in lines.items():
    drain_end, upper_end = resistor("rhigh", DIVIDER_W, UPPER_L, tap_x - 0.9 - upper_l, middle - 0.25)
    lower_end, vss_end = resistor("rhigh", DIVIDER_W, LOWER_L, tap_x + 0.9, middle - 0.25)

    # drain end, up to the drain's plate on Metal2
    rect("Metal1", drain_end.left - 0.05, middle - 0.3, drain_end.right + 0.05, middle + 0.3)
    cuts("Via1", drain_end.left, middle - 0.25, drain_end.right, middle + 0.25)
    rect("Metal2", drain_end.left - 0.1, middle - 0.35, drain_end.right + 0.1, middle + 0.35)
    drain_ends[node] = drain_end

    # tap, and the capacitors below it with their top plates joined on TopMetal1
    rect("Metal1", upper_end.left, middle - 0.5, lower_end.right, middle + 0.5)
    to_top(tap_x, middle)
    cap_top = middle - 1.6
    upper_x, lower_x = tap_x + 0.2, tap_x + 0.2 + UPPER_SIDE + 1.5
    mim(UPPER_SIDE, UPPER_SIDE, upper_x, cap_top - UPPER_SIDE)
    mim(LOWER_SIDE, LOWER_SIDE, lower_x, cap_top - LOWER_SIDE)
    rect("TopMetal1", tap_x - 0.9, cap_top - 2.0, tap_x + 0.9, middle)
    rect("TopMetal1", upper_x + UPPER_SIDE - 1.0, cap_top - 3.0, lower_x + 1.0, cap_top - 1.0)
    upper_plates[node] = cap_top - UPPER_SIDE

    # drain to the upper capacitor's lower plate, from the left
    low, high = straps[node]
    rect("Metal3", m1["right"] - 0.5, low, tap_x - 0.1, high)
    rect("Metal5", tap_x - 1.2, low, upper_x, high)
    stack(tap_x - 1.2, low, tap_x - 0.1, high, "Metal3", "Metal5")

    # vss to the lower resistor and the lower capacitor's lower plate
    stack(vss_end.left - 0.3, middle - 0.5, spine[0] + 1.1, middle + 0.5, "Metal1", "Metal4")
    rect("Metal5", lower_x + LOWER_SIDE, cap_top - 2.0, spine[1] - 0.2, cap_top - 1.0)
    stack(spine[0] + 0.2, cap_top - 2.0, spine[1] - 0.2, cap_top - 1.0, "Metal4", "Metal5")

# d3's resistor ends above its plate, and d1's strap leaves its plate downward
drain_end = drain_ends["d3"]
rect("Metal2", drain_end.left - 0.1, m3["drain_low"] + 1.0, drain_end.right + 0.1, lines["d3"] + 0.35)
rect("Metal3", m1["right"] - 0.5, straps["d1"][0], m1["right"] + 1.3, m1["drain_low"] + 0.5)

# vss rises on the column's right from M1's source bus
for name in ("Metal2", "Metal3"):
    rect(name, m1["left"], m1["source"][0], spine[1], m1["source"][1])
cuts("Via2", m1["right"] + 0.2, m1["source"][0] + 0.1, spine[1] - 0.1, m1["source"][1] - 0.1)
for name in ("Metal3", "Metal4"):
    rect(name, spine[0], m1["source"][0], spine[1], lines["d3"] + 0.5)
cuts("Via3", spine[0] + 0.1, m1["source"][0] + 0.1, spine[1] - 0.1, m1["source"][1] - 0.1)

# SENSORS
# From left: xs3, xs2 and xs1. Each sensor's gate runs right on Metal2 to the next one's tap, which is
# the same node, and xs1's to the vss spine. t3 comes down from the capacitors on TopMetal1, t2 from its
# tap on Metal2 and t1 up the column's left side on Metal2 and across on Metal3.

sensor_y = snap(lines["d2"] + 3.6)
sensors = [sensor(snap(tap_x + 2.2 + 5.95 * number), sensor_y) for number in range(2)]
sensors.append(sensor(snap(tap_x + 2.2 + 5.95 * 2), sensor_y, M1_SENSOR_W, reach=sensors[0]["drain"].bottom - 0.3 - sensor_y))
link = (sensor_y - 1.0, sensor_y - 0.6)
for number, one in enumerate(sensors):
    end = sensors[number + 1]["tap"].left + 0.5 if number < 2 else spine[0] + 0.6
    rect("Metal2", one["gate"].left, link[0], end, link[1])
    if number < 2:
        tap = sensors[number + 1]["tap"]
        rect("Metal2", tap.left, link[0], tap.left + 0.5, sensor_y + 1.2)
        cuts("Via1", tap.left + 0.05, sensor_y + 0.3, tap.left + 0.45, sensor_y + 1.15)
cuts("Via2", spine[0] + 0.1, link[0] + 0.05, spine[0] + 0.55, link[1] - 0.05)

tap = sensors[0]["tap"]
to_top(tap.center().x, sensor_y + 4.0)
rect("TopMetal1", tap.center().x - 0.9, sensor_y + 4.0, tap.center().x + 0.9, upper_plates["d3"] + 1.0)

t2_x = (sensors[0]["right"] + sensors[1]["left"]) / 2
rect("Metal2", tap_x - 0.2, lines["d2"], tap_x + 0.2, lines["d2"] + 1.6)
rect("Metal2", tap_x - 0.2, lines["d2"] + 1.2, t2_x + 0.2, lines["d2"] + 1.6)
rect("Metal2", t2_x - 0.2, lines["d2"] + 1.2, t2_x + 0.2, link[1])

t1_x = (sensors[1]["right"] + sensors[2]["left"]) / 2
riser = (tap_x - 1.6, tap_x - 1.2)
rect("Metal2", riser[0], lines["d1"] - 0.2, tap_x, lines["d1"] + 0.2)
rect("Metal2", riser[0], lines["d1"] - 0.2, riser[1], lines["d2"] + 2.2)
rect("Metal3", riser[0], lines["d2"] + 1.8, t1_x + 0.2, lines["d2"] + 2.2)
cuts("Via2", riser[0], lines["d2"] + 1.8, riser[1], lines["d2"] + 2.2)
rect("Metal2", t1_x - 0.2, lines["d2"] + 1.8, t1_x + 0.2, link[1])
cuts("Via2", t1_x - 0.2, lines["d2"] + 1.8, t1_x + 0.2, lines["d2"] + 2.2)

sns = (sensors[0]["drain"].bottom, sensors[0]["drain"].top)
rect("Metal2", sensors[0]["drain"].left, sns[0], spine[1] + 1.0, sns[1])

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
label("Metal2", "sns", spine[1] + 0.5, (sns[0] + sns[1]) / 2)

# Inner nets are named too, so that the isolboxes' ties can be read back from the GDS.
label("Metal3", "d1", 16.0, (m1["drain_low"] + m2["source"][0]) / 2)
label("Metal3", "d2", 16.0, (m2["drain_low"] + m3["source"][0]) / 2)
label("Metal1", "nr3", nr3_pad.center().x, nr3_pad.center().y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"stack_core: isolbox w={iso2['width']:g}u l={iso2['length']:g}u, "
      f"cell {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {OUT}")
