# ============================================================================
# thr_string.py  layout of the compensated threshold string
# ============================================================================

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("thr_string")

LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "m1": (8, 0),
    "via1": (19, 0),   "m2": (10, 0),     "via2": (29, 0),   "m3": (30, 0),
    "via3": (49, 0),   "m4": (50, 0),     "via4": (66, 0),   "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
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


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def wire(layer, x1, y1, x2, y2, width=0.3):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom, upper, columns=1, rows=1):
    levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    for lower, higher in zip(levels, levels[1:]):
        place(pcell("via_stack", b_layer=KIT_METALS[lower], t_layer=KIT_METALS[higher],
                    vn_columns=columns, vn_rows=rows), x, y)


def label(layer, name, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, x, y))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def nmos(x, y, w, l, ng):
    """Switch with its gate contacted below, source bar above and drain on metal2."""
    finger = w / ng
    pitch = l + 0.38
    place(pcell("nmos", w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    stripes = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + k * pitch for k in range(ng)]

    # gate bar
    middle = (gates[0] + gates[-1] + l) / 2
    left = min(gates[0], middle - 0.15)
    right = max(gates[-1] + l, middle + 0.15)
    box("poly", left, y - 0.50, right, y - 0.10)
    count = max(1, int((right - left + 0.04) / 0.36))
    span = (count - 1) * 0.36 + 0.16
    for i in range(count):
        start = middle - span / 2 + i * 0.36
        box("cont", start, y - 0.39, start + 0.16, y - 0.23)
    gate = (min(middle - span / 2 - 0.05, middle - 0.25), y - 0.41,
            max(middle + span / 2 + 0.05, middle + 0.25), y - 0.21)
    box("m1", *gate)

    # source bar
    sources, drains = stripes[0::2], stripes[1::2]
    for s in sources:
        box("m1", s - 0.08, y + finger, s + 0.08, y + finger + 0.40)
    source = (sources[0] - 0.08, y + finger + 0.25, sources[-1] + 0.08, y + finger + 0.55)
    box("m1", *source)

    # drain strap
    for d in drains:
        via(d, y + finger / 2, "m1", "m2")
    drain = (drains[0] - 0.15, y + finger / 2 - 0.15,
             max(drains[-1] + 0.15, drains[0] + 0.35), y + finger / 2 + 0.15)
    box("m2", *drain)
    return {"gate": gate, "source": source, "drain": drain}


def mim(x, y, side):
    """Unit MIM with both plates brought out on metal4 at the side facing the lanes."""
    width = 8.43
    place(pcell("cmim", w=f"{width}u", l=f"{width}u"), x, y)
    edge = x + width + 0.3 if side > 0 else x - 0.3
    landing = x + width + 1.5 if side > 0 else x - 1.5
    via(edge, y + 2.0, "m4", "m5", 2, 2)
    box("tm1", min(landing, x + width / 2), y + 3.5, max(landing, x + width / 2), y + 5.14)
    box("tm1", landing - 0.82, y + 3.5, landing + 0.82, y + 5.14)
    via(landing, y + 4.32, "m5", "tm1")
    via(landing, y + 4.32, "m4", "m5", 2, 2)
    return {"bottom": (edge, y + 2.0), "top": (landing, y + 4.32)}


def dummy_mim(x, y, side):
    width = 8.43
    place(pcell("cmim", w=f"{width}u", l=f"{width}u"), x, y)
    # top plate onto its own bottom plate, outside the MIM
    landing = x + width + 1.45 if side > 0 else x - 1.45
    box("tm1", x + width / 2, y + 3.4, landing, y + 5.04)
    box("m5", landing - side * 1.15, y + 3.0, landing + side * 1.15, y + 5.44)
    via(landing, y + 4.22, "m5", "tm1")
    edge = x - 0.3 if side > 0 else x + width + 0.3
    via(edge, y + 2.0, "m4", "m5", 2, 2)
    return (edge, y + 2.0)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

UNIT = 109.5
PITCH = 1.5
LEGS = {0: 8, 1: 4, 2: 2, 3: 1}

# Binary interleave, so every leg has its centroid in the middle of the row.
ORDER = [None, 0, 1, 0, 2, 0, 1, 0, 3, 0, 1, 0, 2, 0, 1, 0, None]


def bar_x(i):
    return i * PITCH


def node(leg, k):
    if k == 0:
        return "out"
    if k == LEGS[leg]:
        return f"leg{leg}"
    return f"leg{leg}_{k}"


# Units of each leg in row order, each with its upper and lower node.
# Unit k runs from node k to node k+1; even units have node k at the bottom.
units = []
count = {leg: 0 for leg in LEGS}
for position, leg in enumerate(ORDER):
    if leg is None:
        continue
    k = count[leg]
    count[leg] += 1
    upper, lower = node(leg, k), node(leg, k + 1)
    bottom, top_end = (upper, lower) if k % 2 == 0 else (lower, upper)
    units.append({"leg": leg, "k": k, "position": position, "upper": upper, "lower": lower,
                  "bottom": bottom, "top": top_end})

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

for position, leg in enumerate(ORDER):
    place(pcell("rppd", w="0.5u", l=f"{UNIT}u", b="0"), bar_x(position), 0)
place(pcell("rppd", w="0.5u", l="11.68u", b="0"), bar_x(-1), 0)
place(pcell("rppd", w="0.5u", l="25.5u", b="0"), bar_x(-2), 0)

# ----------------------------------------------------------------------------
# Lanes and tracks
# ----------------------------------------------------------------------------

# Each net of the string runs on a metal2 track along one end of the row and,
# where it reaches MIMs, on a metal3 lane beside the row.
LEFT_LANES = ["out", "leg0_1", "leg0_2", "leg0_3", "leg0_4", "leg0_5", "leg0_6", "leg0_7",
              "leg0", "vddint", "foot", "vss"]
RIGHT_LANES = ["out", "leg3", "leg2_1", "leg2", "leg1_1", "leg1_2", "leg1_3", "leg1", "vss"]
LANE_PITCH = 0.8
lane_x = {}
for i, net in enumerate(LEFT_LANES):
    lane_x[("left", net)] = bar_x(-2) - 1.5 - i * LANE_PITCH
for i, net in enumerate(RIGHT_LANES):
    lane_x[("right", net)] = bar_x(len(ORDER)) + 1.0 + i * LANE_PITCH
LEFT_END = lane_x[("left", LEFT_LANES[-1])]
RIGHT_END = lane_x[("right", RIGHT_LANES[-1])]

BOTTOM_TRACKS = [["out"], ["leg0_2", "leg1_2"], ["leg0_4", "leg2"], ["leg0_6", "leg1"],
                 ["leg0"], ["vss"]]
TOP_TRACKS = [["leg0_1", "leg2_1"], ["leg0_3", "leg3"], ["leg0_5"], ["leg0_7"], ["leg1_1"],
              ["leg1_3"], ["vss"]]


def track_y(end, net):
    tracks = BOTTOM_TRACKS if end == "bottom" else TOP_TRACKS
    index = [i for i, nets in enumerate(tracks) if net in nets][0]
    return -1.2 - 0.7 * index if end == "bottom" else UNIT + 1.2 + 0.7 * index


track_points = {}
lane_points = {}


def on_track(end, net, x):
    track_points.setdefault((end, net), []).append(x)


def on_lane(side, net, y):
    lane_points.setdefault((side, net), []).append(y)


def stub(side, net, x, y):
    lane = lane_x[(side, net)]
    wire("m4", x, y, lane, y)
    via(lane, y, "m3", "m4")
    on_lane(side, net, y)


# bar ends onto their tracks
ends = {"bottom": {"vss": [0, len(ORDER) - 1], "out": [-1, -2]},
        "top": {"vss": [0, len(ORDER) - 1]}}
for unit in units:
    ends["bottom"].setdefault(unit["bottom"], []).append(unit["position"])
    ends["top"].setdefault(unit["top"], []).append(unit["position"])

for end, nets in ends.items():
    pad_y = -0.28 if end == "bottom" else UNIT + 0.28
    for net, positions in nets.items():
        y = track_y(end, net)
        for position in positions:
            x = bar_x(position) + 0.25
            wire("m1", x, pad_y, x, y)
            via(x, y, "m1", "m2")
            on_track(end, net, x)
        for side in ("left", "right"):
            if (side, net) in lane_x:
                on_track(end, net, lane_x[(side, net)])
                via(lane_x[(side, net)], y, "m2", "m3")
                on_lane(side, net, y)

# ----------------------------------------------------------------------------
# Unit MIMs, leg0 on the left, the other legs on the right
# ----------------------------------------------------------------------------

ROW = 11.0
left_mim_x = LEFT_END - 1.0 - 10.76
right_mim_x = RIGHT_END + 1.0 + 10.76 - 8.43
left_rows = [None] + sorted([u for u in units if u["leg"] == 0], key=lambda u: u["k"]) + [None]
right_rows = ([None] + sorted([u for u in units if u["leg"] != 0], key=lambda u: (-u["leg"], u["k"]))
              + [None, None])

for side, rows, x in (("left", left_rows, left_mim_x), ("right", right_rows, right_mim_x)):
    outward = -1 if side == "left" else +1
    for row, unit in enumerate(rows):
        y = row * ROW + 0.6
        if unit is None:
            stub(side, "vss", *dummy_mim(x, y, outward))
            continue
        plates = mim(x, y, -outward)
        stub(side, unit["upper"], *plates["top"])
        stub(side, unit["lower"], *plates["bottom"])

# ----------------------------------------------------------------------------
# Top and base resistors, their MIMs
# ----------------------------------------------------------------------------

# vddint leaves the top of the top resistor, foot the top of the base resistor
for position, net, length in ((-1, "vddint", 11.68), (-2, "foot", 25.5)):
    x = bar_x(position) + 0.25
    y = length + 0.88
    wire("m1", x, length + 0.28, x, y)
    via(x, y, "m1", "m2")
    wire("m2", x, y, lane_x[("left", net)], y)
    via(lane_x[("left", net)], y, "m2", "m3")
    on_lane("left", net, y)

CTOP = 25.8
CBASE = 14.05
ctop_x = left_mim_x - 2.0
ctop_y = -CTOP - 15.0
cbase_x = ctop_x + CTOP + 2.4
cbase_y = -CBASE - 15.0
place(pcell("cmim", w=f"{CTOP}u", l=f"{CTOP}u"), ctop_x, ctop_y)
place(pcell("cmim", w=f"{CBASE}u", l=f"{CBASE}u"), cbase_x, cbase_y)


def top_plate(x, y, size):
    """Top plate out through a landing 2 um above the MIM; returns the metal4 point."""
    landing = (x + 4.82, y + size + 2.0)
    box("tm1", x + 4.0, y + size - 2.0, x + 5.64, landing[1])
    via(*landing, "m5", "tm1")
    via(*landing, "m4", "m5", 2, 2)
    return landing


# ctop: vddint on the top plate, out on the bottom plate
vddint_tap = top_plate(ctop_x, ctop_y, CTOP)
stub("left", "vddint", *vddint_tap)
x = ctop_x + CTOP + 0.3
via(x, ctop_y + 2.0, "m4", "m5", 2, 2)
wire("m4", x, ctop_y + 2.0, x, ctop_y - 2.0)
stub("left", "out", x, ctop_y - 2.0)

# cbase: out on the top plate, foot on the bottom plate
stub("left", "out", *top_plate(cbase_x, cbase_y, CBASE))
x = cbase_x - 0.3
via(x, cbase_y + 2.0, "m4", "m5", 2, 2)
wire("m4", x, cbase_y + 2.0, x, ctop_y - 4.0)
stub("left", "foot", x, ctop_y - 4.0)

# ----------------------------------------------------------------------------
# Switches at the ground end
# ----------------------------------------------------------------------------

SWITCH_Y = -9.0
FOOT_Y = -6.0
LEG3_Y = SWITCH_Y - 1.6
VSS_Y = SWITCH_Y - 2.6

# Drains sit right of the leg0 nets that share their tracks.
switches = {
    "arm": nmos(4.5, SWITCH_Y, 10, 0.13, 5),
    "code3": nmos(10.0, SWITCH_Y, 4, 0.13, 2),
    "code2": nmos(15.0, SWITCH_Y, 2, 0.13, 1),
    "code1": nmos(20.5, SWITCH_Y, 1, 0.13, 1),
    "code0": nmos(22.5, SWITCH_Y, 0.5, 0.13, 1),
}

# foot joins every source bar, the arm switch's included
foot_xs = []
for name, switch in switches.items():
    x = (switch["source"][0] + switch["source"][2]) / 2
    wire("m1", x, switch["source"][3] - 0.15, x, FOOT_Y)
    via(x, FOOT_Y, "m1", "m2")
    foot_xs.append(x)
wire("m2", lane_x[("left", "foot")], FOOT_Y, max(foot_xs), FOOT_Y)
via(lane_x[("left", "foot")], FOOT_Y, "m2", "m3")
on_lane("left", "foot", FOOT_Y)

# leg ends onto the drains
for leg in (0, 1, 2):
    drain = switches[f"code{leg}"]["drain"]
    x = drain[0] + 0.15
    y = track_y("bottom", f"leg{leg}")
    via(x, (drain[1] + drain[3]) / 2, "m2", "m3")
    wire("m3", x, (drain[1] + drain[3]) / 2, x, y)
    via(x, y, "m2", "m3")
    on_track("bottom", f"leg{leg}", x)

drain = switches["code3"]["drain"]
x = (drain[0] + drain[2]) / 2
via(x, (drain[1] + drain[3]) / 2, "m2", "m4")
box("m3", x - 0.2, (drain[1] + drain[3]) / 2 - 0.2, x + 0.2, (drain[1] + drain[3]) / 2 + 0.2)
wire("m4", x, (drain[1] + drain[3]) / 2, x, LEG3_Y)
stub("right", "leg3", x, LEG3_Y)

# arm switch to ground, with substrate ties along the switch row
drain = switches["arm"]["drain"]
x = drain[0] + 0.15
wire("m2", x, (drain[1] + drain[3]) / 2, x, VSS_Y)
via(x, VSS_Y, "m1", "m2")
wire("m1", 2.5, VSS_Y, 21.5, VSS_Y, 0.5)
for x in (2.0, 20.5):
    place(pcell("ptap1", w="1u", l="1u"), x, VSS_Y - 0.5)

# dummy bars to ground
wire("m1", bar_x(0) + 0.25, track_y("bottom", "vss"), bar_x(0) + 0.25, VSS_Y)
wire("m1", bar_x(0) + 0.25, VSS_Y, 2.5, VSS_Y, 0.5)

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

for (end, net), xs in track_points.items():
    wire("m2", min(xs), track_y(end, net), max(xs), track_y(end, net))
for (side, net), ys in lane_points.items():
    wire("m3", lane_x[(side, net)], min(ys), lane_x[(side, net)], max(ys))

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for name, switch in switches.items():
    gate = switch["gate"]
    label("m1", name, (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)
label("m1", "vss", 3.0, VSS_Y)
label("m2", "out", bar_x(3), track_y("bottom", "out"))
label("m4", "vddint", *vddint_tap)

layout.write(output)
