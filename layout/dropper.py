# ============================================================================
# dropper.py  layout of the quick dropper NMOS
# ============================================================================

import pya

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0),
}

# via: size, space in arrays, enclosure by the metal below and above
VIAS = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

STACK = ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

# ----------------------------------------------------------------------------
# Device and floorplan
# ----------------------------------------------------------------------------

FINGERS    = 26      # as the schematic, 2 um each
PITCH      = 0.51    # PCell finger pitch
STRIP0     = 0.15    # centre of the first source strip
ACTIVE_TOP = 2.00
DEVICE_END = 13.56

# The straps are bands of Metal2 to TopMetal1 across the device, sized for 30 mA (the
# dropper draws 31 mA at 1.2 V at fast_hot). TopMetal1 is the narrowest path at 15 mA/um
# (SG13G2 Process Specification, section 2.15, JMAXM6), so 3 um carries 45 mA. Every via
# level below it holds 168 cuts at 0.4 mA (JMAXVIA1 to JMAXVIA4), TopVia1 45 cuts at
# 1.4 mA (JMAXTVIA1). The finger strips, with 78 drain contacts at 0.3 mA (JMAXCNT) and
# 65 drain Via1 cuts, hold about 23 mA of average current. They carry more only for the
# few ns of a hop, so their average stays far below that.
DRAIN_BAND  = (2.25, 5.25)
SOURCE_BAND = (-3.25, -0.25)

GATE_BAR_TOP    = (2.18, 2.48)     # poly bars join the finger ends
GATE_BAR_BOTTOM = (-0.48, -0.18)
GATE_BUS_TOP    = (2.20, 2.46)
GATE_BUS_BOTTOM = (-0.46, -0.20)
GATE_SIDES      = ((-0.45, -0.15), (13.71, 14.01))

TAP_Y = -1.90

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dropper")


def layer(name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


def box(name, x1, y1, x2, y2, purpose=0):
    top.shapes(layer(name, purpose)).insert(pya.DBox(x1, y1, x2, y2))


def cuts(name, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside the given box."""
    columns = int((x2 - x1 + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 + space) / (size + space) + 1e-6)
    x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
    y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(name, x, y, x + size, y + size)


def band(x1, y1, x2, y2):
    """Metal2 to TopMetal1, with full via arrays at every level."""
    for name in STACK:
        if name in VIAS:
            size, space, below, above = VIAS[name]
            margin = max(below, above)
            cuts(name, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
        else:
            box(name, x1, y1, x2, y2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(name, text, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2, purpose=2)
    top.shapes(layer(name, 25)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

# ----------------------------------------------------------------------------
# Transistor
# ----------------------------------------------------------------------------

place("nmos", {"w": "52u", "l": "0.13u", "ng": FINGERS}, 0, 0)

# ----------------------------------------------------------------------------
# Gate comb, fed from both ends
# ----------------------------------------------------------------------------

first_gate = STRIP0 + 0.19
last_gate = STRIP0 + 0.19 + (FINGERS - 1) * PITCH + 0.13
left, right = GATE_SIDES[0][0], GATE_SIDES[1][1]

for (bar_low, bar_high), (bus_low, bus_high) in ((GATE_BAR_TOP, GATE_BUS_TOP),
                                                 (GATE_BAR_BOTTOM, GATE_BUS_BOTTOM)):
    box("GatPoly", first_gate, bar_low, last_gate, bar_high)
    cuts("Cont", first_gate + 0.07, bar_low + 0.07, last_gate - 0.07, bar_high - 0.07, 0.16, 0.18)
    box("Metal1", left, bus_low, right, bus_high)

for side_left, side_right in GATE_SIDES:
    box("Metal1", side_left, GATE_BUS_BOTTOM[0], side_right, GATE_BUS_TOP[1])

# ----------------------------------------------------------------------------
# Source and drain strips
# ----------------------------------------------------------------------------

# Each strip is widened to hold a column of Via1 and carries a Metal2 finger to its band.
for strip in range(FINGERS + 1):
    centre = STRIP0 + strip * PITCH
    box("Metal1", centre - 0.105, 0, centre + 0.105, ACTIVE_TOP)
    cuts("Via1", centre - 0.095, 0.05, centre + 0.095, ACTIVE_TOP - 0.05, 0.19, 0.22)
    if strip % 2:
        box("Metal2", centre - 0.145, 0, centre + 0.145, DRAIN_BAND[0])
    else:
        box("Metal2", centre - 0.145, SOURCE_BAND[1], centre + 0.145, ACTIVE_TOP)

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

band(0, DRAIN_BAND[0], DEVICE_END, DRAIN_BAND[1])
band(0, SOURCE_BAND[0], DEVICE_END, SOURCE_BAND[1])

# ----------------------------------------------------------------------------
# Substrate tie under the source strap
# ----------------------------------------------------------------------------

place("ptap1", {"w": "13u", "l": "0.78u"}, 0.28, TAP_Y)
box("Metal1", 0.28, TAP_Y, 13.28, TAP_Y + 0.78)
cuts("Via1", 0.33, TAP_Y + 0.05, 13.23, TAP_Y + 0.73, 0.19, 0.29)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

label("TopMetal1", "vddint", 0, DRAIN_BAND[0], DEVICE_END, DRAIN_BAND[1])
label("TopMetal1", "vss", 0, SOURCE_BAND[0], DEVICE_END, SOURCE_BAND[1])
label("Metal1", "gate", GATE_SIDES[0][0], GATE_BUS_BOTTOM[0], GATE_SIDES[0][1], GATE_BUS_TOP[1])

layout.write(output)
