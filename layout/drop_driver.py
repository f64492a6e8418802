# ============================================================================
# drop_driver.py  layout of the tapered dropper gate driver
# ============================================================================

import pya

# ----------------------------------------------------------------------------
# Layers (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":  (1, 0),  "GatPoly": (5, 0),  "Cont":   (6, 0),
    "Metal1": (8, 0),  "Via1":    (19, 0), "Metal2": (10, 0),
    "NWell":  (31, 0),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# NMOS row below, PMOS row above, the gates of each stage joined by one poly plate in
# the channel between them. Drains meet on a Metal2 bus over the plate.
PITCH       = 0.51
STRIP0      = 0.15
FINGER      = 1.50
STAGE1_X    = 1.00
STAGE2_X    = 4.40
PMOS_Y      = 2.50

PLATE       = (1.68, 2.32)     # poly between the rows, 0.18 past each active
STRAP       = (1.75, 2.25)     # Metal1 over the plate
BUS         = (1.85, 2.15)     # Metal2 drain bus
TAP_PTAP_Y  = -1.15            # pSD 0.3 from the NMOS gates (pSD.j)
TAP_NTAP_Y  = 4.45             # ntap1 row over the PMOS
ROW_LEFT    = 0.00
ROW_RIGHT   = 13.00

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("drop_driver")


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


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def label(name, text, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2, purpose=2)
    top.shapes(layer(name, 25)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def transistor(kind, fingers, x, y, rail):
    """One PCell: sources run out to the rail on Metal1, drains rise to the bus on Metal2."""
    place(kind, {"w": "%gu" % (fingers * FINGER), "l": "0.13u", "ng": fingers}, x, y)
    for strip in range(fingers + 1):
        centre = x + STRIP0 + strip * PITCH
        if strip % 2:
            box("Metal1", centre - 0.105, y, centre + 0.105, y + FINGER)
            cuts("Via1", centre - 0.095, y + 0.05, centre + 0.095, y + FINGER - 0.05, 0.19, 0.22)
            box("Metal2", centre - 0.145, min(y, BUS[0]), centre + 0.145, max(y + FINGER, BUS[1]))
        elif rail < y:
            box("Metal1", centre - 0.08, rail, centre + 0.08, y)
        else:
            box("Metal1", centre - 0.08, y + FINGER, centre + 0.08, rail)


def gate_plate(x1, x2):
    box("GatPoly", x1, PLATE[0], x2, PLATE[1])
    box("Metal1", x1, STRAP[0], x2, STRAP[1])
    cuts("Cont", x1 + 0.07, 1.92, x2 - 0.07, 2.08, 0.16, 0.18)


def gate_end(x, fingers):
    return x + STRIP0 + 0.19 + (fingers - 1) * PITCH + 0.13

# ----------------------------------------------------------------------------
# Stage 1 (xn1, xp1), from the input
# ----------------------------------------------------------------------------

transistor("nmos", 2, STAGE1_X, 0, TAP_PTAP_Y + 0.78)
transistor("pmos", 4, STAGE1_X, PMOS_Y, TAP_NTAP_Y)
gate_plate(STAGE1_X - 0.90, gate_end(STAGE1_X, 4))

# ----------------------------------------------------------------------------
# Stage 2 (xn2, xp2), into the dropper gate
# ----------------------------------------------------------------------------

transistor("nmos", 8, STAGE2_X, 0, TAP_PTAP_Y + 0.78)
transistor("pmos", 16, STAGE2_X, PMOS_Y, TAP_NTAP_Y)
gate_plate(STAGE2_X - 0.90, gate_end(STAGE2_X, 16))

# ----------------------------------------------------------------------------
# Drain buses
# ----------------------------------------------------------------------------

# mid lands on the stage 2 plate in the gap between the stages
box("Metal2", STAGE1_X + 0.515, BUS[0], STAGE2_X - 0.50, BUS[1])
cuts("Via1", STAGE2_X - 0.80, BUS[0], STAGE2_X - 0.50, BUS[1], 0.19, 0.22)

box("Metal2", STAGE2_X + 0.515, BUS[0], STAGE2_X + STRIP0 + 15 * PITCH + 0.145, BUS[1])

# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------

place("ptap1", {"w": "%gu" % (ROW_RIGHT - ROW_LEFT), "l": "0.78u"}, ROW_LEFT, TAP_PTAP_Y)
box("Metal1", ROW_LEFT, TAP_PTAP_Y, ROW_RIGHT, TAP_PTAP_Y + 0.78)

place("ntap1", {"w": "%gu" % (ROW_RIGHT - ROW_LEFT), "l": "1u"}, ROW_LEFT, TAP_NTAP_Y)
box("Metal1", ROW_LEFT, TAP_NTAP_Y, ROW_RIGHT, TAP_NTAP_Y + 1.0)
box("NWell", ROW_LEFT - 0.24, PMOS_Y - 0.31, ROW_RIGHT + 0.24, TAP_NTAP_Y + 1.24)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

label("Metal1", "vss", ROW_LEFT, TAP_PTAP_Y, ROW_RIGHT, TAP_PTAP_Y + 0.78)
label("Metal1", "vdd", ROW_LEFT, TAP_NTAP_Y, ROW_RIGHT, TAP_NTAP_Y + 1.0)
label("Metal1", "in", STAGE1_X - 0.90, STRAP[0], STAGE1_X - 0.30, STRAP[1])
label("Metal2", "out", STAGE2_X + 7.20, BUS[0], STAGE2_X + 7.90, BUS[1])

layout.write(output)
