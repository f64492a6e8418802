# ============================================================================
# thr_comp.py  layout of the threshold comparator
# ============================================================================

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("thr_comp")

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "nwell": (31, 0),
    "psd": (14, 0),
    "m1": (8, 0),      "via1": (19, 0),   "m2": (10, 0),     "via2": (29, 0),
    "m3": (30, 0),     "via3": (49, 0),   "m4": (50, 0),     "via4": (66, 0),
    "m5": (67, 0),     "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
KIT_METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
              "m5": "Metal5", "tm1": "TopMetal1"}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def snap(value):
    return round(value / 0.005) * 0.005


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def wire(layer, x1, y1, x2, y2, width=0.3):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom, upper, columns=1, rows=1, away=-1):
    levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    for lower, higher in zip(levels, levels[1:]):
        place(pcell("via_stack", b_layer=KIT_METALS[lower], t_layer=KIT_METALS[higher],
                    vn_columns=columns, vn_rows=rows), x, y)
    # A lone pad in the middle of a stack is under the minimum area, so it is
    # lengthened away from the device it sits on.
    for middle in levels[1:-1]:
        box(middle, x - 0.15, y - 0.1 * away, x + 0.15, y + 0.4 * away)


def label(layer, name, x, y, port=True):
    number = LAYERS[layer][0]
    if port:
        top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25 if port else 0)).insert(pya.DText(name, x, y))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def mos(kind, x, y, w, l, ng, flip=False):
    """One PCell with its gates joined on a contacted bar, the even diffusions on a
    metal1 bar and the odd ones on a metal2 strap. The gate bar is below the device,
    or above it when flipped."""
    finger = w / ng
    pitch = l + 0.38
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]
    middle = y + finger / 2

    def mirrored(y1, y2):
        return (2 * middle - y2, 2 * middle - y1) if flip else (y1, y2)

    # gate bar
    centre = (gates[0] + gates[-1] + l) / 2
    left = min(gates[0], centre - 0.15)
    right = max(gates[-1] + l, centre + 0.15)
    low, high = mirrored(y - 0.50, y - 0.10)
    box("poly", left, low, right, high)
    count = max(1, int((right - left + 0.04) / 0.36))
    span = (count - 1) * 0.36 + 0.16
    for i in range(count):
        start = centre - span / 2 + i * 0.36
        low, high = mirrored(y - 0.39, y - 0.23)
        box("cont", start, low, start + 0.16, high)
    low, high = mirrored(y - 0.41, y - 0.21)
    gate = (min(centre - span / 2 - 0.05, centre - 0.25), low,
            max(centre + span / 2 + 0.05, centre + 0.25), high)
    box("m1", *gate)

    # diffusion bar
    evens, odds = stripes[0::2], stripes[1::2]
    for s in evens:
        low, high = mirrored(y + finger - 0.1, y + finger + 0.40)
        box("m1", s - 0.08, low, s + 0.08, high)
    low, high = mirrored(y + finger + 0.25, y + finger + 0.55)
    bar = (evens[0] - 0.08, low, evens[-1] + 0.08, high)
    box("m1", *bar)

    # diffusion strap
    for d in odds:
        via(d, middle, "m1", "m2")
    strap = (odds[0] - 0.15, middle - 0.15, max(odds[-1] + 0.15, odds[0] + 0.35), middle + 0.15)
    box("m2", *strap)
    return {"gate": gate, "bar": bar, "strap": strap, "odds": odds, "evens": evens,
            "x": x, "right": x + ng * pitch + 0.30}


def gate_y(device):
    return (device["gate"][1] + device["gate"][3]) / 2


def strap_y(device):
    return (device["strap"][1] + device["strap"][3]) / 2


def gate_point(device, offset=0.15):
    return device["gate"][0] + offset, gate_y(device)


def strap_point(device, offset=0.25):
    return device["strap"][0] + offset, strap_y(device)


def bar_point(device, offset=0.0):
    return device["evens"][0] + offset, (device["bar"][1] + device["bar"][3]) / 2


def shared(first, second):
    """Middle of the overlap of two terminals on one net, for a column they share."""
    return (max(first[0], second[0]) + min(first[2], second[2])) / 2


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# Every net that leaves a device row has one metal4 rail; each terminal rises
# on its own metal3 stub and drops a via onto its rail.
rail_span = {}
stubs = []


def to_rail(net, x, y, layer, away=-1):
    rail = RAILS[net]
    via(x, y, layer, "m3", away=away)
    wire("m3", x, y, x, rail)
    if abs(rail - y) < 0.3:
        box("m3", x - 0.15, (y + rail) / 2 - 0.25, x + 0.15, (y + rail) / 2 + 0.25)
    via(x, rail, "m3", "m4")
    rail_span.setdefault(net, []).append(x)
    stubs.append((net, x, min(y, rail), max(y, rail)))


def draw_rails():
    for net, xs in rail_span.items():
        wire("m4", min(xs), RAILS[net], max(xs), RAILS[net])

    # stubs must keep clear of each other, or share one column on one net
    clashes = []
    for i, (net, x, low, high) in enumerate(stubs):
        for other, x2, low2, high2 in stubs[i + 1:]:
            same_column = net == other and abs(x - x2) < 0.01
            if not same_column and abs(x - x2) < 0.55 and low < high2 + 0.5 and low2 < high + 0.5:
                clashes.append(f"{net} at x={x:.3f} and {other} at x={x2:.3f}")
    if clashes:
        raise ValueError("stubs collide: " + "; ".join(clashes))


def tie(device, x):
    """Dummy: gate bar, diffusion bar and strap joined on a metal1 post at x."""
    low = min(device["gate"][1], device["bar"][1])
    high = max(device["gate"][3], device["bar"][3])
    wire("m1", x, low + 0.15, x, high - 0.15)
    box("m1", min(x, device["gate"][0]), device["gate"][1], max(x, device["gate"][2]), device["gate"][3])
    box("m1", min(x, device["bar"][0]), device["bar"][1], max(x, device["bar"][2]), device["bar"][3])
    box("m2", min(x, device["strap"][0]) - 0.15, device["strap"][1], max(x, device["strap"][2]),
        device["strap"][3])
    via(x, strap_y(device), "m1", "m2")


def diode(device):
    """Gate bar onto the strap of the same device."""
    x = device["odds"][0]
    via(x, gate_y(device), "m1", "m2")
    wire("m2", x, gate_y(device), x, strap_y(device))


# ----------------------------------------------------------------------------
# Tail and bias row
# ----------------------------------------------------------------------------

TAIL_Y = 0.0
tail = mos("nmos", 5.77, TAIL_Y, 32, 0.5, 16)
bias_diode = mos("nmos", 22.45, TAIL_Y, 2, 0.5, 1)
bias_off = mos("nmos", 24.5, TAIL_Y, 0.5, 0.13, 1)
bias_switch = mos("nmos", 26.78, TAIL_Y, 2, 0.13, 1)

# nbias: tail gates, the diode, the pull-down and the switch
post = bias_diode["x"] - 0.55
box("m1", tail["gate"][2] - 0.1, tail["gate"][1], bias_diode["gate"][0] + 0.1, tail["gate"][3])
wire("m1", post, tail["gate"][1] + 0.1, post, bias_diode["bar"][3] - 0.15)
box("m1", post - 0.15, bias_diode["bar"][1], bias_switch["bar"][2], bias_diode["bar"][3])
wire("m1", bias_off["evens"][0], bias_off["bar"][1] + 0.15, bias_off["evens"][0], bias_diode["bar"][3] - 0.15, 0.16)

# ground rail under the row
VSS_Y = -1.3
for x in tail["odds"][::3] + bias_diode["odds"] + [bias_off["strap"][2] - 0.15]:
    wire("m2", x, VSS_Y, x, 1.0 if x < bias_off["x"] else 0.25)
wire("m2", -0.5, VSS_Y, 26.0, VSS_Y)
for x in (0.5, 9.0, 16.0, 25.0):
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, VSS_Y - 1.6)
    wire("m1", x, VSS_Y - 1.1, x, VSS_Y)
    via(x, VSS_Y, "m1", "m2")

# ----------------------------------------------------------------------------
# Input pair, common centroid between dummies
# ----------------------------------------------------------------------------

PAIR_Y = 3.9
PAIR_PITCH = 4.42
pair = [mos("nmos", i * PAIR_PITCH, PAIR_Y, 8, 0.5, 4, flip=True) for i in range(6)]
dummy_left, in2_a, in1_a, in1_b, in2_b, dummy_right = pair

# tail plate joins the pair's sources to the tail drains
box("m1", in2_a["bar"][0], tail["bar"][1], in2_b["bar"][2], in2_a["bar"][3])

for device, x in ((dummy_left, -0.5), (dummy_right, dummy_right["right"] + 0.45)):
    tie(device, x)
    wire("m2", x, VSS_Y, x, strap_y(device))

# ----------------------------------------------------------------------------
# Loads and mirrors, common centroid between dummies
# ----------------------------------------------------------------------------

# sizes as in the schematic; each load and mirror device is drawn as two equal units
LOAD = {"w": 4, "l": 0.13, "ng": 2}
MIRROR = {"w": 4, "l": 0.13, "ng": 2}
NOR_P = {"w": 2, "ng": 1}
INV = {"w": 2, "ng": 1}


def unit_width(l, ng):
    return ng * (l + 0.38) + 0.30


LOAD_Y = 10.5
load_pitch = unit_width(LOAD["l"], LOAD["ng"] // 2) + 0.64
load_x = (pair[-1]["right"] - 9 * load_pitch - unit_width(LOAD["l"], LOAD["ng"] // 2)) / 2
loads = [mos("pmos", load_x + i * load_pitch, LOAD_Y, LOAD["w"] / 2, LOAD["l"], LOAD["ng"] // 2)
         for i in range(10)]
load_dummy_left, ld1_a, ld2_a, mp1_a, mp2_a, mp2_b, mp1_b, ld2_b, ld1_b, load_dummy_right = loads
LOAD_END = loads[-1]["right"]

# idle pull-ups left of the loads, where the x1 and x2 rails end
off1 = mos("pmos", load_x - 3.93, LOAD_Y, 0.5, 0.13, 1)
off2 = mos("pmos", load_x - 2.43, LOAD_Y, 0.5, 0.13, 1)

# logic PMOS right of the loads
# The bias switch is flipped, so that its gate bar is on top, clear of the ibias
# and nbias columns that rise from below.
LOGIC_X = LOAD_END + 1.0
logic_x = [LOGIC_X + i * 1.5 for i in range(6)]
invp = mos("pmos", logic_x[0], LOAD_Y, INV["w"], 0.13, INV["ng"])
norp2 = mos("pmos", logic_x[1], LOAD_Y, NOR_P["w"], 0.13, NOR_P["ng"])
off5 = mos("pmos", logic_x[2], LOAD_Y, 0.5, 0.13, 1)
norp1 = mos("pmos", logic_x[3], LOAD_Y, NOR_P["w"], 0.13, NOR_P["ng"])
armp = mos("pmos", logic_x[4], LOAD_Y, 1, 0.13, 1)
bias_switch_p = mos("pmos", logic_x[5], LOAD_Y, 2, 0.13, 1, flip=True)

# supply line over the PMOS row
# The line stops at the inverter, because further on it would short the nor1 bar
# and the gate bar of the bias switch. The PMOS beyond take vdd from the line at 13.6.
VDD_Y = 12.9
box("m1", -2.2, VDD_Y - 0.15, invp["bar"][2], VDD_Y + 0.15)
for device in (off1, off2):
    wire("m1", device["evens"][0], device["bar"][1] + 0.15, device["evens"][0], VDD_Y, 0.16)
for device, x in ((load_dummy_left, load_x - 0.45), (load_dummy_right, LOAD_END + 0.45)):
    tie(device, x)
place(pcell("ntap1", w="1u", l="1u"), -2.2, LOAD_Y + 0.5)
wire("m1", -1.7, LOAD_Y + 1.0, -1.7, VDD_Y)
NTAP_X = bias_switch_p["right"] + 0.7
place(pcell("ntap1", w="1u", l="1u"), NTAP_X, LOAD_Y + 0.5)
wire("m1", NTAP_X + 0.5, LOAD_Y + 1.0, NTAP_X + 0.5, 13.6)
wire("m1", NTAP_X + 0.5, 13.6, invp["evens"][0], 13.6)
wire("m1", invp["evens"][0], 13.6, invp["evens"][0], VDD_Y)
for device in (off5, norp1, armp):
    wire("m1", device["evens"][0], device["bar"][1] + 0.15, device["evens"][0], 13.6, 0.16)
box("nwell", -2.8, LOAD_Y - 0.6, NTAP_X + 1.6, VDD_Y + 0.4)

# one implant over the load row, the gaps between units are under the pSD space
box("psd", loads[0]["x"] - 0.18, LOAD_Y - 0.30, LOAD_END + 0.18, LOAD_Y + 2.30)

# nor1 between the series PMOS
x1, y1 = strap_point(norp1)
x2, y2 = bar_point(norp2, 0.05)
wire("m2", x1, y1, x1, 12.2)
wire("m2", x1, 12.2, x2, 12.2)
wire("m2", x2, 12.2, x2, y2)
via(x2, y2, "m1", "m2")

# NMOS mirror under the middle of the load row
MIRROR_Y = 14.6
mirror_pitch = unit_width(MIRROR["l"], MIRROR["ng"] // 2) + 0.67
mirror_x = (load_x + LOAD_END - 5 * mirror_pitch - unit_width(MIRROR["l"], MIRROR["ng"] // 2)) / 2
mirror = [mos("nmos", mirror_x + i * mirror_pitch, MIRROR_Y, MIRROR["w"] / 2, MIRROR["l"],
              MIRROR["ng"] // 2) for i in range(6)]
mirror_dummy_left, mn1_a, mn2_a, mn2_b, mn1_b, mirror_dummy_right = mirror

# idle pull-downs beside the mirror, to keep y and out1 short
off3 = mos("nmos", mirror_x - 2.0, MIRROR_Y, 0.5, 0.13, 1)
off4 = mos("nmos", mirror[-1]["right"] + 1.1, MIRROR_Y, 0.5, 0.13, 1)

# inverter, NOR and arm NMOS straight above their PMOS partners
invn = mos("nmos", logic_x[0], MIRROR_Y, INV["w"], 0.13, INV["ng"])
norn1 = mos("nmos", logic_x[1], MIRROR_Y, 2, 0.13, 1)
norn2 = mos("nmos", logic_x[3], MIRROR_Y, 1, 0.13, 1)
armn = mos("nmos", logic_x[4], MIRROR_Y, 0.5, 0.13, 1)

# ground line over the NMOS row, tied down to the rail under the tail
GND_Y = 17.0
box("m1", -1.65, GND_Y - 0.15, armn["right"] + 0.3, GND_Y + 0.15)
for device in (off3, off4, invn, norn1, norn2, armn):
    wire("m1", device["evens"][0], device["bar"][1] + 0.15, device["evens"][0], GND_Y, 0.16)
for device, x in ((mirror_dummy_left, mirror_x - 0.5), (mirror_dummy_right, mirror[-1]["right"] + 0.45)):
    tie(device, x)
    wire("m1", x, device["bar"][1], x, GND_Y)
for x in (1.0, 10.0, 19.0, armn["right"] - 0.5):
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, GND_Y + 0.6)
    wire("m1", x, GND_Y, x, GND_Y + 1.0)
via(-1.5, GND_Y, "m1", "m3")
wire("m3", -1.5, VSS_Y, -1.5, GND_Y)
via(-1.5, VSS_Y, "m2", "m3")
wire("m2", -1.5, VSS_Y, -0.5, VSS_Y)

for device in (ld1_a, ld1_b, ld2_a, ld2_b, mn1_a, mn1_b):
    diode(device)

# ----------------------------------------------------------------------------
# VREF filter
# ----------------------------------------------------------------------------

# The resistor lies along the bottom edge, the capacitor right of the core.
RREF = 38.9
CREF = 25.8
RREF_Y = -4.4
top.insert(pya.DCellInstArray(pcell("rppd", w="0.5u", l=f"{RREF}u", b="0").cell_index(),
                              pya.DTrans(pya.DTrans.R270, pya.DVector(-0.3, RREF_Y + 0.5))))
inn_end = (-0.3 - 0.28, RREF_Y + 0.25)
innf_end = (-0.3 + RREF + 0.28, RREF_Y + 0.25)
CREF_X = NTAP_X + 3.6
CREF_Y = -3.0
place(pcell("cmim", w=f"{CREF}u", l=f"{CREF}u"), CREF_X, CREF_Y)

# ----------------------------------------------------------------------------
# Rails and stubs
# ----------------------------------------------------------------------------

# Rails that swing against each other are kept apart by a quiet one (innf, arm, armb).
# out1 runs over the mirror between its gate bars and its straps, off the y gate bars.
RAILS = {"x2": 5.6, "inp": 6.5, "innf": 7.4, "x1": 8.3, "arm": 9.2,
         "y": 12.4, "armb": 13.3, "out1": 14.85, "above": 15.1,
         "armb_low": -2.6}


# input pair and the load gates below the PMOS row
to_rail("inp", in1_a["gate"][0] + 2.14, gate_y(in1_a), "m1", away=+1)
to_rail("inp", in1_b["gate"][2] - 2.14, gate_y(in1_b), "m1", away=+1)
to_rail("innf", in2_a["gate"][0] + 0.24, gate_y(in2_a), "m1", away=+1)
to_rail("innf", in2_b["gate"][0] + 0.26, gate_y(in2_b), "m1", away=+1)
to_rail("x2", in2_a["strap"][0] + 0.15, strap_y(in2_a), "m2")
to_rail("x2", in2_b["strap"][2] - 0.2, strap_y(in2_b), "m2")
for pair_unit, load in ((in1_a, mp1_a), (in1_b, mp1_b)):
    column = shared(pair_unit["strap"], load["gate"])
    to_rail("x1", column, strap_y(pair_unit), "m2")
    to_rail("x1", column, gate_y(load), "m1")
for device in (mp2_a, mp2_b):
    to_rail("x2", *gate_point(device, 0.25), "m1")
for device, net in ((ld1_a, "x1"), (ld1_b, "x1"), (ld2_a, "x2"), (ld2_b, "x2")):
    to_rail(net, device["odds"][0], device["strap"][1] - 0.5, "m2")

# load drains and the NMOS mirror above the PMOS row
for load, mirror_unit in ((mp2_a, mn2_a), (mp2_b, mn2_b)):
    column = shared(load["strap"], mirror_unit["gate"])
    to_rail("y", column, strap_y(load), "m2")
    to_rail("y", column, gate_y(mirror_unit), "m1")
    box("m2", mirror_unit["strap"][2] - 0.1, mirror_unit["strap"][1], mirror_unit["strap"][2] + 0.3,
        mirror_unit["strap"][3])
    to_rail("out1", mirror_unit["strap"][2] + 0.155, strap_y(mirror_unit), "m2")
to_rail("y", mn1_a["gate"][0] - 0.03, gate_y(mn1_a), "m1")
to_rail("y", mn1_b["gate"][0] - 0.03, gate_y(mn1_b), "m1")
for device in (mp1_a, mp1_b):
    to_rail("out1", device["strap"][2] - 0.15, strap_y(device), "m2")

# logic
for device, gate, drain in ((off1, "arm", "x1"), (off2, "arm", "x2"), (invp, "x2", None),
                            (off5, "arm", None), (armp, None, "armb"), (off3, "armb", "y"),
                            (off4, "armb", "out1"), (invn, "out1", None), (armn, None, "armb"),
                            (norn2, None, "above")):
    if gate:
        to_rail(gate, *gate_point(device, 0.05), "m1")
    if drain:
        to_rail(drain, *strap_point(device, 0.40), "m2")

# armb drops to the NOR gates on one column through both rows
column = gate_point(norp1, 0.05)[0]
for device in (norp1, norn2):
    to_rail("armb", column, gate_y(device), "m1")

# above from the output side of the NOR
for device in (norp2, norn1):
    box("m2", device["strap"][0], device["strap"][1], device["strap"][2] + 0.65, device["strap"][3])
    to_rail("above", device["strap"][2] + 0.5, strap_y(device), "m2")

# out2 needs no rail, because the gates of norp2 and norn1 share one column through
# both rows. The inverter and off5 drains reach that column on metal2, clear of the NOR straps.
column = gate_point(norp2, 0.05)[0]
box("m2", invp["strap"][2] - 0.3, off5["strap"][1], off5["strap"][2], off5["strap"][3])
for device, link in ((invp, strap_y(off5)), (invn, norn1["strap"][1] - 0.5)):
    x = device["strap"][2] - 0.15
    wire("m2", x, strap_y(device), x, link)
    wire("m2", x, link, column, link)
    via(column, link, "m2", "m3")
for device in (norp2, norn1):
    via(column, gate_y(device), "m1", "m3")
low, high = gate_y(norp2), norn1["strap"][1] - 0.5
wire("m3", column, low, column, high)
stubs.append(("out2", column, low, high))

# bias switches, armb through a rail of its own under the tail
arm_column = shared(bias_switch["gate"], armp["gate"])
for device in (bias_switch, armp, armn):
    to_rail("arm", arm_column, gate_y(device), "m1")
to_rail("armb", *gate_point(bias_switch_p, 0.05), "m1")
to_rail("armb_low", *gate_point(bias_off, 0.05), "m1")
JUMP_X = NTAP_X + 2.2
wire("m3", JUMP_X, RAILS["armb_low"], JUMP_X, RAILS["armb"])
for net in ("armb", "armb_low"):
    via(JUMP_X, RAILS[net], "m3", "m4")
    rail_span[net].append(JUMP_X)
stubs.append(("armb", JUMP_X, RAILS["armb_low"], RAILS["armb"]))

# ibias and nbias rise to the PMOS switch, each on a column of its own
nbias_x, nbias_top = bar_point(bias_switch_p)
ibias_x, ibias_top = strap_point(bias_switch_p, 0.40)
box("m1", bias_switch["bar"][2] - 0.1, bias_switch["bar"][1], nbias_x + 0.15, bias_switch["bar"][3])
box("m2", bias_switch["strap"][2] - 0.1, bias_switch["strap"][1], ibias_x + 0.15, bias_switch["strap"][3])
for net, x, low, high, layer in (("nbias", nbias_x, bar_point(bias_switch)[1], nbias_top, "m1"),
                                 ("ibias", ibias_x, strap_y(bias_switch), ibias_top, "m2")):
    via(x, low, layer, "m3", away=+1)
    via(x, high, layer, "m3")
    wire("m3", x, low, x, high)
    stubs.append((net, x, low, high))

# innf to the resistor and the capacitor's top plate
x, y = innf_end
via(x, y, "m1", "m3")
wire("m3", x, y, x, RAILS["innf"])
via(x, RAILS["innf"], "m3", "m4")
rail_span["innf"].append(x)
stubs.append(("innf", x, y, RAILS["innf"]))
landing = (CREF_X - 1.5, RAILS["innf"])
box("tm1", landing[0] - 0.82, landing[1] - 0.82, CREF_X + 4.0, landing[1] + 0.82)
via(*landing, "m5", "tm1")
via(*landing, "m4", "m5", 2, 2)
rail_span["innf"].append(landing[0])

# capacitor's bottom plate to ground
x = CREF_X - 0.3
via(x, CREF_Y + 1.0, "m4", "m5", 2, 2)
wire("m4", x, CREF_Y + 1.0, x, VSS_Y)
via(x, VSS_Y, "m2", "m4")
wire("m2", 26.0, VSS_Y, x, VSS_Y)

draw_rails()

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

label("m4", "inp", min(rail_span["inp"]), RAILS["inp"])
label("m4", "arm", max(rail_span["arm"]), RAILS["arm"])
label("m4", "above", max(rail_span["above"]), RAILS["above"])
label("m1", "inn", *inn_end)
label("m2", "ibias", *strap_point(bias_switch, 0.25))
label("m1", "vdd", 0.0, VDD_Y)
label("m2", "vss", 26.0, VSS_Y)
label("m4", "innf", landing[0], RAILS["innf"], port=False)

layout.write(output)
