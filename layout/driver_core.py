import collections
import json
import math
import os
import random
import re

import klayout.db as db

# SIZES
# Device sizes come from the block netlists, so a resized resistor is redrawn as it stands there.

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_sizes(block):
    sizes = {}
    for line in open(os.path.join("circuit", block + ".spice")):
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        name, *fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        sizes[name] = {key: (int(text) if key in ("Nx", "ng") else value(text) * 1e6)
                       for key, text in params.items() if key in ("Nx", "ng", "w", "l")}
    return sizes


SIZES = {}
for block in ("level_shift", "output_stage", "cascode_bias", "tail_dac"):
    SIZES.update(read_sizes(block))


def size(name):
    return SIZES[name]


# LAYERS AND CELLS

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("driver_core")

LAYER = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134,
         "V1": 19, "V2": 29, "V3": 49, "V4": 66, "TV1": 125, "TV2": 133,
         "CONT": 6, "POLY": 5}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIA_ABOVE = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}

# Cut size, space and margin to the metal edge. Via1 to Via4 keep the 0.29 array space and
# a 0.06 margin everywhere, which covers the endcap rule in both directions.
CUT = {"V1": (0.19, 0.29, 0.06), "V2": (0.19, 0.29, 0.06), "V3": (0.19, 0.29, 0.06),
       "V4": (0.19, 0.29, 0.06), "TV1": (0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 0.5),
       "CONT": (0.16, 0.18, 0.07)}

pcells = {}

# Path geometry and cut counts for layout/estimates.py, written beside the GDS
GEOMETRY = {"output": {}, "degeneration": [], "dac_units": [], "straps": {}, "arrays": {}}


def place(name, params, x, y, trans=db.DTrans.R0):
    params = {key: (f"{val:g}u" if isinstance(val, float) else val) for key, val in params.items()}
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(trans, db.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYER[layer], 0)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, mx=None, my=None):
    side, space, margin = CUT[layer]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    x1 += margin if mx is None else mx
    x2 -= margin if mx is None else mx
    y1 += margin if my is None else my
    y2 -= margin if my is None else my
    nx = max(1, int((x2 - x1 + space) / (side + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (side + space) + 1e-6))
    ox = round((x1 + x2 - nx * side - (nx - 1) * space) / 2 / 0.005) * 0.005
    oy = round((y1 + y2 - ny * side - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x = round(ox + i * (side + space), 3)
            y = round(oy + j * (side + space), 3)
            rect(layer, x, y, x + side, y + side)
    return nx, ny


def stack(x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    counts = {}
    for metal in levels[:-1]:
        nx, ny = cuts(VIA_ABOVE[metal], x1, y1, x2, y2)
        counts[VIA_ABOVE[metal]] = nx * ny
    return counts


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))


def gate_strap(x, top, fingers, length, left):
    # The MOS PCells draw no gate contact, so a poly bar above the fingers joins the gates
    # and carries one contact a finger up to a Metal1 strap that starts at left.
    pitch = length + 0.38
    for i in range(fingers):
        centre = x + 0.34 + pitch * i + length / 2
        rect("CONT", centre - 0.08, top + 0.26, centre + 0.08, top + 0.42)
    right = x + 0.34 + pitch * (fingers - 1) + length
    rect("POLY", x + 0.34, top + 0.18, right, top + 0.5)
    rect("M1", left, top + 0.22, right + 0.05, top + 0.52)


def mirrored(side):
    # The left half of the output column is drawn as the mirror image of the right half.
    def draw(layer, x1, y1, x2, y2):
        rect(layer, AXIS + side * x1, y1, AXIS + side * x2, y2)

    def draw_cuts(layer, x1, y1, x2, y2, mx=None, my=None):
        return cuts(layer, AXIS + side * x1, y1, AXIS + side * x2, y2, mx, my)

    def draw_stack(x1, y1, x2, y2, low, high):
        return stack(AXIS + side * x1, y1, AXIS + side * x2, y2, low, high)

    def draw_place(name, params, x, y, trans=db.DTrans.R0):
        flip = db.DTrans.M90 if side < 0 else db.DTrans.R0
        place(name, params, AXIS + side * x, y, flip * trans)

    return draw, draw_cuts, draw_stack, draw_place


# DAC ARRAY
# One unit cell: the Nx=8 device, its emitter resistor to the right in the same orientation,
# its own 16 um switch slice and a vss stack to the TopMetal1 plane. LVS merges the slices of
# one bit into the schematic's single switch.

CELL_W = 29.0
CELL_H = 22.0
COLUMNS = 12
ROWS = 12
X0 = 0.0
Y0 = 0.0
TAIL_TRACK = (5.2, 7.2)
# The sparsest nets lie next to the tail and bias tracks, whose capacitance the helper loop sees.
GATE_NETS = ["code0", "code1", "code2", "code3", "code4", "vdd"]
SOURCE_NETS = ["sb1", "sb2", "sb3", "sb4", "sm"]
BIAS_TRACK = (-5.4, -5.0)


def gate_track(net):
    k = GATE_NETS.index(net)
    return 7.6 + 0.8 * k, 8.0 + 0.8 * k


def source_track(net):
    k = SOURCE_NETS.index(net)
    return -6.2 - 0.8 * k, -5.8 - 0.8 * k


def cell_origin(row, column):
    return X0 + column * CELL_W, Y0 + row * CELL_H


def vss_tie(x, y):
    GEOMETRY["arrays"]["DAC unit vss stack"] = stack(x + 1.8, y - 4.6, x + 3.6, y - 2.8, "M1", "TM1")
    place("ptap1", {}, x + 2.2, y - 2.2)


def switch(x, y, width, gate_net, drain_y):
    # One finger, Activ x..x+0.81 centred on y, mirrored so that the drain faces the resistor
    # on the left and the source the vss stack on the right. Every finger is a separate
    # device in the extracted netlist.
    place("nmos", {"w": width, "l": 0.13, "ng": "1"}, x + 0.81, y - width / 2, db.DTrans.M90)
    high = y + width / 2
    rect("M1", x + 0.02, drain_y - 0.25, x + 0.28, drain_y + 0.25)
    cuts("V1", x + 0.02, drain_y - 0.25, x + 0.28, drain_y + 0.25, mx=0.035)
    rect("M2", x + 0.02, drain_y - 0.25, x + 0.8, drain_y + 0.25)
    rect("M1", x + 0.58, y - 4.6, x + 3.6, y - 1.0)
    vss_tie(x, y)
    rect("POLY", x + 0.34, high + 0.18, x + 0.98, high + 0.5)
    rect("CONT", x + 0.58, high + 0.26, x + 0.74, high + 0.42)
    rect("M1", x + 0.43, high + 0.22, x + 0.89, high + 0.52)
    rect("V1", x + 0.565, high + 0.275, x + 0.755, high + 0.465)
    rect("M2", x + 0.43, high + 0.22, x + 0.89, high + 0.52)
    g1, g2 = gate_track(gate_net)
    rect("M2", x + 0.5, min(high + 0.22, y + g1), x + 0.8, max(high + 0.52, y + g2))
    cuts("V2", x + 0.5, y + g1, x + 0.8, y + g2, mx=0.055, my=0.105)


def group_of(gate_net, nx):
    if gate_net == "vdd":
        return "m" if nx == 8 else "h"
    return "b" + gate_net[-1]


def unit(row, column, nx, res_w, width, gate_net, source_net, dummy=False):
    ox, oy = cell_origin(row, column)
    emitter_end = 0.925 + 1.85 * (nx - 1)
    centre = 1.85 * (nx - 1) / 2
    place("npn13G2", {"Nx": nx}, ox, oy)
    cuts("V1", ox - 0.9, oy + 1.02, ox + emitter_end - 0.025, oy + 1.46, my=0.05)
    cuts("V1", ox + centre - 0.9, oy - 1.26, ox + centre + 0.9, oy - 1.02, my=0.025)
    if dummy:
        # Every terminal on vss, so LVS drops the dummy. It has no resistor and no switch:
        # the extraction keeps both as devices, and their neighbours are 8 um or more away.
        rect("M2", ox - 0.925, oy - 4.6, ox + 24.6, oy + 1.46)
        rect("M1", ox + 22.8, oy - 4.6, ox + 24.6, oy - 1.0)
        vss_tie(ox + 21.0, oy)
        return
    place("rppd", {"w": res_w, "l": size("xrm_0")["l"]}, ox + 17.5, oy)
    length = size("xrm_0")["l"]
    rect("M2", ox + emitter_end - 0.5, oy - 0.785, ox + 17.5 + res_w - 0.02, oy + 0.77)
    cuts("V1", ox + 17.52, oy - 0.43, ox + 17.5 + res_w - 0.02, oy - 0.13, my=0.055)
    cuts("V1", ox + 17.52, oy + length + 0.13, ox + 17.5 + res_w - 0.02, oy + length + 0.43, my=0.055)
    rect("M2", ox + 17.52, oy + length + 0.08, ox + 21.785, oy + length + 0.48)
    switch(ox + 21.0, oy, width, gate_net, oy + length + 0.28)
    GEOMETRY["dac_units"].append({"group": group_of(gate_net, nx), "x": ox + 23.7, "y": oy - 3.7,
                                  "ma": 0.2 * nx / 8})
    rect("M2", ox - 0.925, oy + 1.02, ox + emitter_end, oy + 1.46)
    rect("M2", ox + centre - 1.0, oy + 1.02, ox + centre + 1.0, oy + TAIL_TRACK[1])
    cuts("V2", ox + centre - 1.0, oy + TAIL_TRACK[0], ox + centre + 1.0, oy + TAIL_TRACK[1])
    rect("M2", ox + centre - 0.9, oy - 1.26, ox + centre + 0.9, oy - 1.04)
    rect("M2", ox + centre - 0.4, oy + BIAS_TRACK[0], ox + centre + 0.4, oy - 1.04)
    cuts("V2", ox + centre - 0.4, oy + BIAS_TRACK[0], ox + centre + 0.4, oy + BIAS_TRACK[1], my=0.105)
    if source_net:
        s1, s2 = source_track(source_net)
        rect("M2", ox + 20.2, oy + s1, ox + 20.5, oy + length + 0.48)
        cuts("V2", ox + 20.2, oy + s1, ox + 20.5, oy + s2, mx=0.055, my=0.105)


# COMMON-CENTROID MAP
# Slots pair up through the array centre and each pair goes to one group, so every group's
# centroid is the array centre. Which pair goes where is then searched so that each bit
# covers the rows and columns evenly, keeps its units apart and sits at the array's mean
# distance from the centre. Filling by distance alone had left bits 3 and 4 in the two
# centre rows.

REFERENCE_CELLS = {(5, 5), (5, 6), (6, 5), (6, 6)}
inner = [(r, c) for r in range(1, ROWS - 1) for c in range(1, COLUMNS - 1) if (r, c) not in REFERENCE_CELLS]
orbits = sorted({tuple(sorted([(r, c), (ROWS - 1 - r, COLUMNS - 1 - c)])) for r, c in inner},
                key=lambda pair: ((pair[0][0] - 5.5) ** 2 + (pair[0][1] - 5.5) ** 2, pair))
GROUP_PAIRS = {"b4": 8, "b3": 4, "b2": 2, "b1": 1, "m": 29, "odd": 1, "spare": 2}
WEIGHT = {"b4": 1.0, "b3": 1.0, "b2": 1.0, "b1": 1.0, "m": 0.2}


def radius(cell):
    return ((cell[0] - 5.5) ** 2 + (cell[1] - 5.5) ** 2) ** 0.5


MEAN_RADIUS = sum(map(radius, inner)) / len(inner)
ROW_SLOTS = collections.Counter(r for r, _ in inner)
COLUMN_SLOTS = collections.Counter(c for _, c in inner)


def spread_cost(labels):
    cost = 0.0
    for group, weight in WEIGHT.items():
        cells = [cell for orbit, label in zip(rest, labels) if label == group for cell in orbit]
        share = len(cells) / len(inner)
        rows = collections.Counter(r for r, _ in cells)
        columns = collections.Counter(c for _, c in cells)
        cost += weight * sum((rows[r] - share * n) ** 2 for r, n in ROW_SLOTS.items())
        cost += weight * sum((columns[c] - share * n) ** 2 for c, n in COLUMN_SLOTS.items())
        cost += weight * 60 * (sum(map(radius, cells)) / len(cells) - MEAN_RADIUS) ** 2
        if group != "m":
            cost += 2 * sum(1 for a in cells for b in cells if a < b and max(abs(a[0] - b[0]), abs(a[1] - b[1])) == 1)
    return cost


b0_half = orbits[0]
rest = orbits[1:]
labels = [group for group, count in GROUP_PAIRS.items() for _ in range(count)]
search = random.Random(1)
cost = spread_cost(labels)
for step in range(6000):
    i, j = search.sample(range(len(labels)), 2)
    if labels[i] == labels[j]:
        continue
    labels[i], labels[j] = labels[j], labels[i]
    trial = spread_cost(labels)
    if trial <= cost or search.random() < math.exp((cost - trial) / max(0.02, 3.0 * (1 - step / 5000))):
        cost = trial
    else:
        labels[i], labels[j] = labels[j], labels[i]

placement = {b0_half[0]: "b0", b0_half[1]: "h"}
for orbit, group in zip(rest, labels):
    if group == "odd":
        placement[orbit[0]], placement[orbit[1]] = "m", "dummy"
    elif group == "spare":
        placement[orbit[0]] = placement[orbit[1]] = "dummy"
    else:
        placement[orbit[0]] = placement[orbit[1]] = group

GROUP_NETS = {"m": ("vdd", "sm"), "b4": ("code4", "sb4"), "b3": ("code3", "sb3"),
              "b2": ("code2", "sb2"), "b1": ("code1", "sb1"), "b0": ("code0", None), "h": ("vdd", None)}

unit_w = size("xqm_0")["Nx"]
for row in range(ROWS):
    for column in range(COLUMNS):
        if (row, column) in REFERENCE_CELLS:
            continue
        group = placement.get((row, column), "dummy")
        if group == "dummy":
            unit(row, column, unit_w, size("xrm_0")["w"], size("xmb0")["w"], None, None, dummy=True)
        elif group == "h":
            unit(row, column, size("xqh")["Nx"], size("xrh")["w"], size("xmh")["w"], "vdd", None)
        else:
            gate_net, source_net = GROUP_NETS[group]
            unit(row, column, unit_w, size("xrm_0")["w"], size("xmb0")["w"], gate_net, source_net)

if os.environ.get("DAC_MAP"):
    for row in reversed(range(ROWS)):
        print(" ".join(f"{placement.get((row, column), 'ref' if (row, column) in REFERENCE_CELLS else 'dummy'):>5}"
                       for column in range(COLUMNS)))

# ROW TRACKS AND EDGE BUSES

LEFT_BUS = ["bias"] + SOURCE_NETS + GATE_NETS
bus_x = {net: X0 - 5.35 - 1.2 * k for k, net in enumerate(LEFT_BUS)}
ARRAY_LEFT = bus_x[LEFT_BUS[-1]] - 1.0
ARRAY_RIGHT = X0 + (COLUMNS - 1) * CELL_W + 24.6
TAIL_BUS = (ARRAY_RIGHT + 2.0, ARRAY_RIGHT + 12.0)     # 10 um of Metal4 for 18.3 mA
ARRAY_BOTTOM = Y0 - 10.0
ARRAY_TOP = Y0 + (ROWS - 1) * CELL_H + 12.4

# Each row carries a track only for the nets of its own units, and only as far as the last of them.
users = collections.defaultdict(list)
for (row, column), group in placement.items():
    if group != "dummy":
        users[row, "tail"].append(column)
        users[row, "bias"].append(column)
        for net in GROUP_NETS[group]:
            if net:
                users[row, net].append(column)
for row, column in REFERENCE_CELLS:
    users[row, "bias"].append(column)
    users[row, "vdd"].append(column)

tracks = {"bias": BIAS_TRACK}
tracks.update({net: gate_track(net) for net in GATE_NETS})
tracks.update({net: source_track(net) for net in SOURCE_NETS})
bus_top = {}
for row in range(ROWS):
    _, oy = cell_origin(row, 0)
    if users[row, "tail"]:
        start = cell_origin(row, min(users[row, "tail"]))[0] - 0.925
        rect("M3", start, oy + TAIL_TRACK[0], TAIL_BUS[1], oy + TAIL_TRACK[1])
        nx, ny = cuts("V3", TAIL_BUS[0], oy + TAIL_TRACK[0], TAIL_BUS[1], oy + TAIL_TRACK[1])
        GEOMETRY["arrays"]["tail track to edge bus"] = nx * ny
    for net, (t1, t2) in tracks.items():
        if not users[row, net]:
            continue
        end = cell_origin(row, max(users[row, net]))[0] + 24.6
        rect("M3", ARRAY_LEFT, oy + t1, end, oy + t2)
        cuts("V3", bus_x[net] - 0.3, oy + t1, bus_x[net] + 0.3, oy + t2, mx=0.205, my=0.105)
        bus_top[net] = oy + t2

for net, x in bus_x.items():
    rect("M4", x - 0.3, ARRAY_BOTTOM - 6.0, x + 0.3, bus_top[net])
    if net.startswith("code") or net == "vdd":
        label("M4", net, x, ARRAY_BOTTOM - 5.0)

# TopMetal1 vss mesh over the array, the DAC's own return. A plain plane would need slits
# (TopMetal1 wider than 30 um), so each row has a 16 um stripe, joined by 8 um columns.
MESH_COLUMNS = [ARRAY_LEFT, X0 + 3 * CELL_W + 8.0, X0 + 8 * CELL_W + 8.0, ARRAY_RIGHT - 8.0]
for row in range(ROWS):
    _, oy = cell_origin(row, 0)
    rect("TM1", ARRAY_LEFT, oy - 8.0, ARRAY_RIGHT, oy + 8.0)
for x in MESH_COLUMNS:
    rect("TM1", x, ARRAY_BOTTOM, x + 8.0, ARRAY_TOP)
rect("M4", TAIL_BUS[0], ARRAY_BOTTOM, TAIL_BUS[1], ARRAY_TOP + 10.0)

# REFERENCE
# Eight Nx=1 units in the upper centre cells, their 4x4 resistor network, the reference
# switch, the collector resistor and the start-up device in the lower centre cells. refc stays
# inside these two cells and only ibias runs in from the array edge.

rx, ry6 = cell_origin(6, 5)
_, ry5 = cell_origin(5, 5)
REF_PITCH = 7.1
ref_end = 7 * REF_PITCH
for i in range(8):
    place("npn13G2", {"Nx": 1}, rx + REF_PITCH * i, ry6)
rect("M1", rx - 0.925, ry6 + 1.01, rx + ref_end + 0.925, ry6 + 1.25)
rect("M1", rx - 0.975, ry6 - 1.26, rx + ref_end + 0.975, ry6 - 1.02)
rect("M2", rx - 0.925, ry6 - 0.785, rx + ref_end + 0.925, ry6 + 0.77)
place("ptap1", {}, rx + ref_end + 0.3, ry6 - 4.45)
stack(rx + ref_end - 0.2, ry6 - 4.6, rx + ref_end + 1.6, ry6 - 2.8, "M1", "TM1")

# bias from the reference bases
cuts("V1", rx + 24.05, ry6 - 1.26, rx + 24.95, ry6 - 1.02, my=0.025)
rect("M2", rx + 24.05, ry6 - 1.26, rx + 24.95, ry6 - 1.04)
rect("M2", rx + 24.1, ry6 + BIAS_TRACK[0], rx + 24.9, ry6 - 1.04)
cuts("V2", rx + 24.1, ry6 + BIAS_TRACK[0], rx + 24.9, ry6 + BIAS_TRACK[1], my=0.105)

# er down to the network
stack(rx + 10.0, ry6 - 0.7, rx + 11.0, ry6 + 0.7, "M2", "M4")
rect("M4", rx + 10.0, ry5 - 0.2, rx + 11.0, ry6 + 0.7)

# refc down to the collector resistor
cuts("V1", rx + 38.0, ry6 + 1.01, rx + 39.0, ry6 + 1.25, my=0.025)
rect("M2", rx + 38.0, ry6 + 1.01, rx + 39.0, ry6 + 2.2)
stack(rx + 38.0, ry6 + 1.4, rx + 39.0, ry6 + 2.2, "M2", "M4")
rect("M4", rx + 38.0, ry5 + 2.5, rx + 39.0, ry6 + 2.2)
rect("M4", rx + 38.0, ry5 + 2.5, rx + 41.73, ry5 + 3.48)

# resistor network: four strings of four, two strings a sub-row
res = size("xrr_0_0")
er_line = (ry5 - 0.2, ry5 + 0.3)
sr_line = (ry5 - 1.2, ry5 - 0.7)
rect("M3", rx - 3.0, er_line[0], rx + 24.0, er_line[1])
rect("M3", rx - 3.0, sr_line[0], rx + 26.8, sr_line[1])
for string in range(4):
    base_y = ry5 + 1.0 if string < 2 else ry5 - 3.3
    heads = {"bottom": (base_y - 0.43, base_y - 0.13), "top": (base_y + res["l"] + 0.13, base_y + res["l"] + 0.43)}
    for j in range(4):
        x0 = rx - 3.0 + 3.0 * (4 * (string % 2) + j)
        place("rppd", {"w": res["w"], "l": res["l"]}, x0, base_y)
        if j < 3:
            h1, h2 = heads["top" if j % 2 == 0 else "bottom"]
            rect("M1", x0 + 0.02, h1, x0 + 3.0 + res["w"] - 0.02, h2)
    for j, line in ((0, er_line), (3, sr_line)):
        x0 = rx - 3.0 + 3.0 * (4 * (string % 2) + j)
        h1, h2 = heads["bottom"]
        cuts("V1", x0 + 0.5, h1, x0 + 1.5, h2, my=0.055)
        rect("M2", x0 + 0.5, min(h1, line[0]), x0 + 1.5, max(h2, line[1]))
        cuts("V2", x0 + 0.5, line[0], x0 + 1.5, line[1])
cuts("V3", rx + 10.0, er_line[0], rx + 11.0, er_line[1])

# reference switch, always on
switch(rx + 26.0, ry5, size("xmr")["w"], "vdd", ry5 - 0.95)
GEOMETRY["reference_tie"] = [rx + 26.0 + 2.7, ry5 - 3.7]
rect("M2", rx + 26.5, sr_line[0], rx + 26.8, sr_line[1])
rect("M2", rx + 26.535, ry5 - 1.2, rx + 26.8, ry5 - 0.7)
cuts("V2", rx + 26.5, sr_line[0], rx + 26.8, sr_line[1], mx=0.055)

# collector resistor, turned so that its refc end faces the start-up device
rk = size("xrk")
place("rppd", {"w": rk["w"], "l": rk["l"]}, rx + 32.0, ry5 + 3.5, db.DTrans.R270)
plus_x = rx + 32.0 - 0.43
minus_x = rx + 32.0 + rk["l"] + 0.13
stack(minus_x, ry5 + 2.52, minus_x + 0.3, ry5 + 3.48, "M1", "M4")
stack(plus_x, ry5 + 2.52, plus_x + 0.3, ry5 + 3.48, "M1", "M5")

# start-up device: drain and gate on refc, sources on bias
# Drawn with two fingers where the schematic has four: LVS compares the merged width, and
# every drawn finger is a separate device in the extracted netlist.
st = dict(size("xmstart"), ng=2)
sx, sy = rx + 44.5, ry5 - 2.5
place("nmos", {"w": st["w"], "l": st["l"], "ng": str(st["ng"])}, sx, sy)
finger = st["w"] / st["ng"]
pitch = st["l"] + 0.38
for i in range(st["ng"] + 1):
    strip = sx + 0.07 + pitch * i
    if i % 2:
        rect("M1", strip, sy + finger - 0.1, strip + 0.16, sy + finger + 0.52)
    else:
        rect("M1", strip, sy - 0.6, strip + 0.16, sy + 0.1)
gate_strap(sx, sy + finger, st["ng"], st["l"], sx + 0.3)
rect("M1", minus_x, sy + finger + 0.22, sx + 0.3, sy + finger + 0.52)
rect("M1", minus_x, ry5 + 2.52, minus_x + 0.3, sy + finger + 0.52)
rect("M1", sx + 0.07, sy - 0.6, sx + 0.07 + pitch * st["ng"] + 0.16, sy - 0.35)
cuts("V1", sx + 0.5, sy - 0.6, sx + 1.4, sy - 0.35, my=0.03)
rect("M2", sx + 0.5, sy - 0.6, sx + 1.4, sy - 0.35)
rect("M2", sx + 0.6, ry5 + BIAS_TRACK[0], sx + 1.3, sy - 0.35)
cuts("V2", sx + 0.6, ry5 + BIAS_TRACK[0], sx + 1.3, ry5 + BIAS_TRACK[1], my=0.105)

# BASE HELPER
# The follower, its pull-down and the gate network sit left of the edge buses on the ibias
# entry. The ibias run is Metal5 along the lower reference row.

hx = ARRAY_LEFT - 14.0
hy = ry5 - 4.0
hp = dict(size("xmhelp"), ng=4)                        # four 15 um fingers for the schematic's twelve
hfinger = hp["w"] / hp["ng"]
hpitch = hp["l"] + 0.38
place("nmos", {"w": hp["w"], "l": hp["l"], "ng": str(hp["ng"])}, hx, hy)
hend = hx + hpitch * hp["ng"] + 0.3
for i in range(hp["ng"] + 1):
    strip = hx + 0.07 + hpitch * i
    if i % 2:
        rect("M1", strip - 0.05, hy + 1.0, strip + 0.21, hy + hfinger - 0.5)
        cuts("V1", strip - 0.05, hy + 1.0, strip + 0.21, hy + hfinger - 0.5, mx=0.035)
        rect("M2", strip - 0.05, hy + 1.0, strip + 0.21, hy + hfinger + 1.2)
    else:
        rect("M1", strip, hy - 0.6, strip + 0.16, hy + 0.1)
gate_strap(hx, hy + hfinger, hp["ng"], hp["l"], hx - 2.0)
# vdd joins the drains where the row has no Metal3 track
rect("M2", hx, hy + 5.7, bus_x["vdd"] + 0.3, hy + 6.2)
stack(bus_x["vdd"] - 0.3, hy + 5.7, bus_x["vdd"] + 0.3, hy + 6.2, "M2", "M4")
rect("M1", hx + 0.07, hy - 0.6, hend, hy - 0.35)
rect("M1", hend - 0.3, hy - 2.2, hend + 1.0, hy - 0.1)
cuts("V1", hend - 0.3, hy - 0.6, hend + 1.0, hy - 0.1)
rect("M2", hend - 0.3, hy - 0.6, bus_x["bias"] + 0.3, hy - 0.1)
stack(bus_x["bias"] - 0.3, hy - 0.6, bus_x["bias"] + 0.3, hy - 0.1, "M2", "M4")
# The tie under xrpull is 24.5 um from the far ends of the 15 um fingers; a second tie beside
# their upper half, taken up to the TopMetal1 vss mesh clear of the vdd and ibias runs, keeps
# every part of the helper's N+ active within 20 um of a tie (LU.b).
place("ptap1", {}, hend + 1.2, hy + 10.0)
stack(hend + 1.0, hy + 8.5, hend + 3.0, hy + 11.0, "M1", "TM1")
rect("TM1", hend + 1.0, hy + 8.5, ARRAY_LEFT + 1.0, hy + 11.0)

# ibias: gate of the follower, the zero resistor and the long run to xrk
ibias_y = (ry5 + 2.55, ry5 + 3.45)
stack(hx - 2.0, hy + hfinger + 0.22, hx - 0.4, ibias_y[1], "M1", "M5")
rect("M5", hx - 40.0, ibias_y[0], plus_x + 0.3, ibias_y[1])
label("M5", "ibias", hx - 39.0, (ibias_y[0] + ibias_y[1]) / 2)

rp = size("xrpull")
place("rppd", {"w": rp["w"], "l": rp["l"]}, hend + 2.0, hy - 8.0)
rect("M1", hend + 2.02, hy - 2.2, hend + 2.0 + rp["w"] - 0.02, hy - 8.0 + rp["l"] + 0.43)
rect("M1", hend - 0.3, hy - 2.2, hend + 2.0 + rp["w"] - 0.02, hy - 1.5)
stack(hend + 1.0, hy - 12.5, hend + 2.0 + rp["w"] + 1.5, hy - 8.43, "M1", "TM1")
rect("M1", hend + 2.02, hy - 8.43, hend + 2.0 + rp["w"] - 0.02, hy - 8.13)
rect("TM1", hend + 1.0, hy - 12.5, ARRAY_LEFT + 1.0, hy - 8.43)
place("ptap1", {}, hend + 1.2, hy - 10.0)

rz = size("xrzero")
zx, zy = hx - 8.0, hy - 2.0
place("rppd", {"w": rz["w"], "l": rz["l"]}, zx, zy)
stack(zx + 0.02, zy + rz["l"] + 0.13, zx + rz["w"] - 0.02, ibias_y[1], "M1", "M5")
cg = size("xcgate")
cx0, cy0 = hx - 16.0 - cg["w"], hy - 12.0 - cg["l"]
place("cmim", {"w": cg["w"], "l": cg["l"]}, cx0, cy0)
rect("M1", zx + 0.02, zy - 0.43, zx + rz["w"] - 0.02, zy - 2.5)
stack(zx - 0.5, zy - 4.5, zx + rz["w"] + 0.5, zy - 2.5, "M1", "TM1")
rect("TM1", zx - 0.5, cy0 + cg["l"] - 4.0, zx + rz["w"] + 0.5, zy - 2.5)
rect("TM1", cx0 + 2.0, cy0 + cg["l"] - 4.0, zx + rz["w"] + 0.5, cy0 + cg["l"] - 2.0)
rect("M5", cx0 - 0.6, cy0 - 6.0, cx0 + cg["w"] + 0.6, cy0 - 0.6)
stack(cx0 + 2.0, cy0 - 5.0, cx0 + cg["w"] - 2.0, cy0 - 2.0, "M5", "TM1")
rect("TM1", cx0 + 2.0, cy0 - 5.0, ARRAY_LEFT + 1.0, cy0 - 2.0)


# OUTPUT COLUMN
# Right half drawn once and mirrored about the axis: followers, input pair, cascodes. The right
# half is the bn side, whose cascodes drive outp.

AXIS = X0 + 5.5 * CELL_W + (24.6 - 3.35) / 2
HEADER = (ARRAY_TOP + 4.0, ARRAY_TOP + 14.0)          # tail, 10 um of Metal4
rect("M4", AXIS - 5.0, HEADER[0], TAIL_BUS[1], HEADER[1])
FOLLOWER_VSS = (ARRAY_TOP + 18.0, ARRAY_TOP + 22.0)    # followers' own return, TopMetal1
Y_COL = ARRAY_TOP + 30.0
Y_TAIL = (Y_COL + 12.6, Y_COL + 16.2)                 # meets the peaking capacitors' Metal5 plates
Y_R = Y_COL + 17.6
Y_P = Y_R + 5.7
Y_C = Y_P + 9.0
TERM = size("xrtermp")
# The back-termination sits just clear of the cascodes' substrate rings, so the output node
# is one short Metal1 plate from the cascode collectors to the resistor head.
Y_T = Y_C + 5.2
Y_VCC = (Y_T + TERM["l"] + 0.13, Y_T + TERM["l"] + 10.13)   # TopMetal2, 40 mA
PIN_X = 80.0
PIN_STACK = 10.0                                       # output pin stack width
DEG_HEAD_TOP = Y_P - 1.26 - 0.62                       # wide-metal space below the pair's base bar


def ring_right(nx):
    return 1.5 + 1.85 * nx


PAIR_X = (4.0, 4.0 + 3.35 + ring_right(size("xqinp1")["Nx"]) + 1.0)
CASC_X = (4.0, 4.0 + 3.35 + ring_right(size("xqcascp1")["Nx"]) + 1.0)
VCASC_X = CASC_X[1] + ring_right(size("xqcascp1")["Nx"]) + 0.5
FOLLOWER_X = (56.0, 69.25)

pair = size("xqinp1")["Nx"]
casc = size("xqcascp1")["Nx"]
follower = size("xqp1")["Nx"]
deg = size("xrdegp1")
peak = size("xcpeakp1")
bias_res = size("xrbp")


def emitter_end(nx):
    return 0.925 + 1.85 * (nx - 1)


def collector_plate(draw, draw_cuts, a, y, nx, top):
    # Collector up through Metal2 and Metal3 strips to a Metal4 plate.
    end = emitter_end(nx)
    nx_cuts, _ = draw_cuts("V1", a - 0.9, y + 1.02, a + end - 0.025, y + 1.46, my=0.05)
    for metal, via in (("M2", "V2"), ("M3", "V3")):
        draw(metal, a - 0.925, y + 1.02, a + end, y + 1.46)
        draw_cuts(via, a - 0.9, y + 1.02, a + end - 0.025, y + 1.46, my=0.05)
    draw("M4", a - 0.925, y + 1.02, a + end, top)
    return nx_cuts


def emitter_plate(draw, draw_cuts, a, y, nx, bottom):
    end = emitter_end(nx)
    draw("M3", a - 0.925, y - 0.785, a + end, y + 0.77)
    draw_cuts("V2", a - 0.925, y - 0.785, a + end, y + 0.77)
    draw_cuts("V3", a - 0.925, y - 0.785, a + end, y + 0.4)
    # Stops 0.62 below the collector plate, the wide-metal space of Metal4.
    draw("M4", a - 0.925, bottom, a + end, y + 0.4)


for side in (1, -1):
    draw, draw_cuts, draw_stack, draw_place = mirrored(side)

    # cascodes: emitters down to the pair collectors
    for a in CASC_X:
        draw_place("npn13G2", {"Nx": casc}, a, Y_C)
        emitter_plate(draw, draw_cuts, a, Y_C, casc, Y_P + 1.02)
    draw("M4", PAIR_X[0] - 0.925, Y_P + 1.02, PAIR_X[1] + emitter_end(pair), Y_C + 0.4)
    draw("M1", CASC_X[0] - 0.975, Y_C - 1.26, VCASC_X + 2.0, Y_C - 1.02)
    draw_stack(VCASC_X, Y_C - 1.6, VCASC_X + 2.0, Y_C + 0.4, "M1", "M5")

    # Output node: the collectors and the back-termination's lower head share one Metal1
    # plate. No strip of it runs beside the emitter plates, which cost 16 fF to the emitter
    # node when the collectors were lifted to Metal4 there.
    out_left = CASC_X[0] - 0.925
    out_right = CASC_X[1] + emitter_end(casc)
    term_x = (out_left + out_right - TERM["w"]) / 2
    draw("M1", out_left, Y_C + 1.02, out_right, Y_T - 0.13)
    draw_place("rppd", {"w": TERM["w"], "l": TERM["l"]}, term_x, Y_T)
    vcc_stack = draw_stack(term_x + 0.02, Y_VCC[0], term_x + TERM["w"] - 0.02, Y_VCC[0] + 2.4, "M1", "TM2")

    # output pin on TopMetal1 straight under the resistor's centre
    centre = term_x + TERM["w"] / 2
    pin_stack = draw_stack(centre - PIN_STACK / 2, Y_C + 1.02, centre + PIN_STACK / 2, Y_T - 0.13, "M1", "TM1")
    net = "outp" if side > 0 else "outn"
    top.shapes(layout.layer(LAYER["TM1"], 25)).insert(db.DText(net, AXIS + side * centre, (Y_C + Y_T) / 2))
    GEOMETRY["output"][net] = {
        "axis": AXIS, "centre": AXIS + side * centre, "pin": AXIS + side * centre, "width": TERM["w"],
        "vcc_strap": Y_VCC[1] - Y_VCC[0], "vcc_stack": vcc_stack, "pin_stack": pin_stack, "pin_width": PIN_STACK,
        "plate": [AXIS + side * out_left, Y_C + 1.02, AXIS + side * out_right, Y_T - 0.13],
        "collectors": [[AXIS + side * (a - 0.925), AXIS + side * (a + emitter_end(casc))] for a in CASC_X]}

    # input pair: each device's emitter goes down on Metal2 straight onto its resistor
    for a in PAIR_X:
        draw_place("npn13G2", {"Nx": pair}, a, Y_P)
        GEOMETRY["arrays"]["pair collector strip"] = collector_plate(draw, draw_cuts, a, Y_P, pair, Y_C + 0.4)
        x0 = a - 1.7
        draw_place("rppd", {"w": deg["w"], "l": deg["l"]}, x0, Y_R, db.DTrans.M0)
        draw("M1", x0 + 0.02, Y_R + 0.13, x0 + deg["w"] - 0.02, DEG_HEAD_TOP)
        upper = draw_cuts("V1", x0 + 0.02, Y_R + 0.13, x0 + deg["w"] - 0.02, DEG_HEAD_TOP)
        draw("M2", x0 + 0.02, Y_R + 0.13, x0 + deg["w"] - 0.02, DEG_HEAD_TOP)
        draw("M2", a - 0.925, Y_R + 0.13, a + emitter_end(pair), Y_P - 0.785)
        draw("M1", x0 + 0.02, Y_TAIL[0], x0 + deg["w"] - 0.02, Y_R - 1.4)
        lower = draw_cuts("V1", x0 + 0.02, Y_TAIL[0], x0 + deg["w"] - 0.02, Y_R - 1.4)
        GEOMETRY["degeneration"].append({
            "x": AXIS + side * (x0 + deg["w"] / 2), "width": deg["w"] - 0.04, "plate_width": emitter_end(pair) + 0.925,
            "upper": {"cuts": upper, "span": [Y_R + 0.13, DEG_HEAD_TOP], "entry": Y_R + 0.28, "exit": Y_P - 0.785},
            "lower": {"cuts": lower, "span": [Y_TAIL[0], Y_R - 1.4], "entry": Y_R - 1.55}})
        # peaking capacitor below, its top plate taken up to the emitter head on TopMetal1
        px = x0 + (deg["w"] - peak["w"]) / 2
        draw_place("cmim", {"w": peak["w"], "l": peak["l"]}, px, Y_COL)
        draw("M5", px - 0.6, Y_COL + peak["l"], px + peak["w"] + 0.6, Y_TAIL[1])
        draw_stack(px + 1.0, Y_R + 0.13, px + 3.0, Y_R + 2.3, "M2", "TM1")
        draw("TM1", px + 1.0, Y_COL + 2.0, px + 3.0, Y_R + 2.3)
    draw("M1", PAIR_X[0] - 0.975, Y_P - 1.26, 52.5, Y_P - 1.02)

    # followers: collectors to vcc, emitters to the pair bases and the bias resistor
    for a in FOLLOWER_X:
        draw_place("npn13G2", {"Nx": follower}, a, Y_P)
        GEOMETRY["arrays"]["follower collector strip"] = collector_plate(draw, draw_cuts, a, Y_P, follower, Y_VCC[0] + 2.4)
    draw("M4", FOLLOWER_X[0] - 0.925, Y_P + 1.02, FOLLOWER_X[1] + emitter_end(follower), Y_VCC[0] + 2.4)
    draw_stack(FOLLOWER_X[0] - 0.925, Y_VCC[0], FOLLOWER_X[1] + emitter_end(follower), Y_VCC[0] + 2.4, "M4", "TM2")
    draw("M2", 50.8, Y_P - 0.785, FOLLOWER_X[1] + emitter_end(follower), Y_P + 0.77)
    draw("M2", 50.8, Y_P - 1.26, 52.5, Y_P + 0.77)
    draw_cuts("V1", 50.8, Y_P - 1.26, 52.5, Y_P - 1.02, my=0.025)
    draw("M1", FOLLOWER_X[0] - 0.975, Y_P - 1.26, PIN_X, Y_P - 1.02)
    y_rb = Y_P - 6.0
    draw_place("rppd", {"w": bias_res["w"], "l": bias_res["l"]}, 57.0, y_rb, db.DTrans.M0)
    draw("M2", 57.0, y_rb + 0.13, 67.0, Y_P - 0.785)
    draw("M1", 57.02, y_rb + 0.13, 66.98, y_rb + 2.3)
    draw_cuts("V1", 57.02, y_rb + 0.13, 66.98, y_rb + 2.3)
    rb_low = y_rb - bias_res["l"] - 0.43
    draw_stack(57.02, rb_low - 2.2, 66.98, rb_low, "M1", "TM1")
    draw("TM1", 57.02, FOLLOWER_VSS[0], 66.98, rb_low)
    draw_place("ptap1", {}, 68.0, rb_low - 1.5)
    draw("M1", 66.9, rb_low - 1.5, 68.7, rb_low - 0.7)


# TAIL, SUPPLIES AND INPUT PINS

label("M1", "pp", AXIS - PIN_X + 0.5, Y_P - 1.14)
label("M1", "pn", AXIS + PIN_X - 0.5, Y_P - 1.14)

stack(AXIS - 47.0, Y_TAIL[0], AXIS + 47.0, Y_TAIL[1], "M2", "M5")
rect("M4", AXIS - 5.0, HEADER[0], AXIS + 5.0, Y_TAIL[1])       # tail trunk, 10 um
bleed = size("xrbleed")
bx = AXIS + 23.5
place("rppd", {"w": bleed["w"], "l": bleed["l"]}, bx, Y_TAIL[0] - 0.5, db.DTrans.M0)
rect("M1", bx + 0.02, Y_TAIL[0] - 0.37, bx + bleed["w"] - 0.02, Y_TAIL[1])
cuts("V1", bx + 0.02, Y_TAIL[0], bx + bleed["w"] - 0.02, Y_TAIL[1], mx=0.025)
bleed_low = Y_TAIL[0] - 0.5 - bleed["l"] - 0.13
rect("M1", bx + 0.02, FOLLOWER_VSS[1], bx + bleed["w"] - 0.02, bleed_low)
stack(bx - 0.4, FOLLOWER_VSS[0], bx + bleed["w"] + 0.4, FOLLOWER_VSS[1], "M1", "TM1")

# followers' return: its own TopMetal1 strap, joined to the DAC plane only at the vss pin
CB_X = AXIS + 90.0
STAR_X = MESH_COLUMNS[1]
rect("TM1", STAR_X, FOLLOWER_VSS[0], CB_X + 50.0, FOLLOWER_VSS[1])
rect("TM1", STAR_X, cell_origin(ROWS - 1, 0)[1], STAR_X + 8.0, FOLLOWER_VSS[1])
label("TM1", "vss", STAR_X + 4.0, ARRAY_TOP + 8.0)
GEOMETRY["mesh"] = {"window": [ARRAY_LEFT, ARRAY_BOTTOM, ARRAY_RIGHT, ARRAY_TOP + 8.0],
                    "pin": [STAR_X + 4.0, ARRAY_TOP + 8.0], "helper": [ARRAY_LEFT + 0.5, hy - 10.5]}

# vcc strap, TopMetal2 over the whole core
rect("TM2", AXIS - PIN_X, Y_VCC[0], CB_X + 64.0, Y_VCC[1])
# The vcc pin sits on the axis, so both back-termination paths start at the same point.
label("TM2", "vcc", AXIS, (Y_VCC[0] + Y_VCC[1]) / 2)

# vcasc across the column to the cascode bias
rect("M5", AXIS - VCASC_X - 2.0, Y_C - 1.6, CB_X - 3.0, Y_C + 0.4)

# CASCODE BIAS
# The decoupling capacitor sits under the vcasc strap, its vcc plate taken up beside it.

dec = size("xcdecouple")
CB_Y = Y_C + 5.0 - dec["l"]
place("cmim", {"w": dec["w"], "l": dec["l"]}, CB_X, CB_Y)
stack(CB_X - 5.0, Y_C - 1.6, CB_X - 3.0, Y_C + 0.4, "M5", "TM1")
rect("TM1", CB_X - 5.0, Y_C - 1.6, CB_X + 4.0, Y_C + 0.4)
rect("M5", CB_X + 2.0, Y_C + 5.6, CB_X + 14.0, Y_C + 10.0)
stack(CB_X + 2.0, Y_C + 7.0, CB_X + 14.0, Y_C + 10.0, "M5", "TM2")
rect("TM2", CB_X + 2.0, Y_C + 7.0, CB_X + 14.0, Y_VCC[1])

ytop = Y_VCC[0] - 4.0
bottoms = {}
for name, x in (("xrtop", 42.0), ("xrbottom", 45.0), ("xrfeed", 48.0)):
    r = size(name)
    base = ytop - 0.43 - r["l"]
    place("rppd", {"w": r["w"], "l": r["l"]}, CB_X + x, base)
    bottoms[name] = (CB_X + x, base - 0.43, r["w"])
x_top, _, w_top = bottoms["xrtop"]
stack(x_top - 0.1, ytop - 0.3, x_top + w_top + 0.1, ytop + 2.6, "M1", "TM2")
rect("TM2", x_top - 0.1, ytop, x_top + w_top + 0.1, Y_VCC[1])
x_bot, y_bot, w_bot = bottoms["xrbottom"]
x_feed, y_feed, w_feed = bottoms["xrfeed"]
rect("M1", x_bot + 0.02, ytop - 0.3, x_feed + w_feed - 0.02, ytop)
_, y_top_low, _ = bottoms["xrtop"]
rect("M1", x_top + 0.02, y_bot, x_top + w_top - 0.02, y_top_low + 0.3)
rect("M1", x_top + 0.02, y_bot, x_bot + w_bot - 0.02, y_bot + 0.3)
stack(x_top + 0.02, y_bot - 2.5, x_top + w_top - 0.02, y_bot, "M1", "TM1")
rect("TM1", CB_X + 20.0, Y_C + 2.0, x_top + w_top - 0.02, Y_C + 4.0)
rect("TM1", x_top + 0.02, Y_C + 2.0, x_top + w_top - 0.02, y_bot)
rect("M1", x_feed + 0.02, y_feed - 2.2, x_feed + w_feed - 0.02, y_feed + 0.3)
stack(x_feed + 0.02, y_feed - 2.2, x_feed + w_feed - 0.02, y_feed, "M1", "TM1")
rect("TM1", x_feed + 0.02, FOLLOWER_VSS[0], x_feed + w_feed - 0.02, y_feed)

dx, dy = CB_X + 56.0, ytop - 3.0
place("npn13G2", {"Nx": size("xqdiode")["Nx"]}, dx, dy)
rect("M1", dx + 0.925, dy - 1.26, dx + 4.0, dy + 1.25)
rect("M1", dx + 0.5, dy + 1.01, dx + 1.0, dy + 1.25)
rect("M1", dx + 0.5, dy - 1.26, dx + 1.0, dy - 1.02)
stack(dx + 4.0, dy - 1.26, dx + 6.5, dy + 1.25, "M1", "TM2")
rect("TM2", dx + 4.0, dy, dx + 6.5, Y_VCC[1])
rect("M2", x_feed - 1.0, dy - 0.785, dx + 0.925, dy + 0.77)
rect("M2", x_feed - 1.0, dy - 0.785, x_feed + 0.5, ytop)
cuts("V1", x_feed - 1.0, ytop - 0.3, x_feed + 0.5, ytop, my=0.055)

GEOMETRY["straps"] = {
    "vcc strap": ["TopMetal2", Y_VCC[1] - Y_VCC[0]],
    "vss, DAC mesh column and pin link": ["TopMetal1", 8.0],
    "vss, followers' own branch": ["TopMetal1", FOLLOWER_VSS[1] - FOLLOWER_VSS[0]],
    "tail trunk, header and edge bus": ["Metal4", min(10.0, HEADER[1] - HEADER[0], TAIL_BUS[1] - TAIL_BUS[0])],
    "tail track, each row": ["Metal3", TAIL_TRACK[1] - TAIL_TRACK[0]],
    "tail plate, each half": ["Metal2 to Metal5", 4 * (Y_TAIL[1] - Y_TAIL[0])],
    "pair collector and cascode emitter plate": ["Metal4", PAIR_X[1] - PAIR_X[0] + emitter_end(pair) + 0.925],
    "pair emitter plate": ["Metal2", emitter_end(pair) + 0.925],
    "follower collector plate": ["Metal4", FOLLOWER_X[1] - FOLLOWER_X[0] + emitter_end(follower) + 0.925],
    "follower emitter to bias resistor": ["Metal2", 10.0],
}

layout.write(os.path.join("build", "gds", "driver_core.gds"))
with open(os.path.join("build", "gds", "driver_core.json"), "w") as out:
    json.dump(GEOMETRY, out, indent=1)
