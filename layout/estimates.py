import collections
import json
import os
import re

import klayout.db as db
import numpy as np

GDS = os.path.join("build", "gds", "driver_core.gds")
GEOMETRY = json.load(open(os.path.join("build", "gds", "driver_core.json")))
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# Currents at code 31, where the tail and both supplies are at their highest
OUTPUT_MA = 18.3
DEVICE_MA = OUTPUT_MA / 2
TAIL_MA = 18.45
SUPPLY_MA = 40.0
FOLLOWER_MA = 7.2
FOLLOWER_RETURN_MA = 15.2
HELPER_MA = 0.8

CUT_NAMES = {"V1": "Via1", "V2": "Via2", "V3": "Via3", "V4": "Via4", "TV1": "TopVia1", "TV2": "TopVia2"}


# TECH LEF

def lef_layers(path):
    layers, name = {}, None
    for line in open(path):
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            name = words[1]
            layers[name] = {}
        elif name and words[:2] == ["RESISTANCE", "RPERSQ"]:
            layers[name]["sheet"] = float(words[2])
        elif name and words[:1] == ["RESISTANCE"] and not line.lstrip().startswith("#"):
            layers[name]["cut"] = float(words[1])
        elif name and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            layers[name]["limit"] = float(re.sub(r"[^0-9.]", "", words[2]))
    return layers


TECH = lef_layers(LEF)


def sheet(layer):
    return TECH[layer]["sheet"]


def via_stack(counts):
    return sum(TECH[CUT_NAMES[via]]["cut"] / n for via, n in counts.items())


def stack_text(counts):
    return ", ".join(f"{n} {CUT_NAMES[via]}" for via, n in counts.items())


def table(title, header, rows):
    print(f"\n{title}\n")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(str(cell) for cell in row) + " |")


def ohms(value):
    return f"{value:.3f} Ω"


# BACK-TERMINATION PATHS
# From the vcc pin on the axis along the strap to the resistor's centre, down its vcc stack,
# then (past the resistor) from its lower head through the Metal1 plate to the pin stack
# under its centre. The head current gathers along the plate from both sides of the stack.

paths = {}
for net in ("outn", "outp"):
    out = GEOMETRY["output"][net]
    plate_height = out["plate"][3] - out["plate"][1]
    spread = out["width"] / 2 - out["pin_width"] / 2
    paths[net] = {
        "vcc strap from the axis, TopMetal2": sheet("TopMetal2") * abs(out["centre"] - out["axis"]) / out["vcc_strap"],
        "vcc stack": via_stack(out["vcc_stack"]),
        "lower head into the pin stack, Metal1 plate": sheet("Metal1") * spread / (6 * plate_height),
        "pin stack to TopMetal1": via_stack(out["pin_stack"]),
    }
rows = [[element] + [ohms(paths[net][element]) for net in ("outn", "outp")] for element in paths["outn"]]
totals = {net: sum(paths[net].values()) for net in paths}
rows.append(["wire part of the whole path"] + [ohms(totals[net]) for net in ("outn", "outp")])
table("Back-termination paths (limit 0.05 Ω between the two)", ["element", "outn", "outp"], rows)
out = GEOMETRY["output"]["outp"]
print(f"\nvcc stack {stack_text(out['vcc_stack'])}; pin stack {stack_text(out['pin_stack'])}")
print(f"difference between the paths {abs(totals['outp'] - totals['outn']):.3f} Ω")


# DEGENERATION PATHS
# Each head is a ladder: Metal1 from the resistor's contact row, one rung a row of Via1, and on
# the upper head Metal2 on to the pair's emitter plate. The tail plate under the lower head
# stacks Metal2 to Metal5 and is taken as one node.

def rows_of(head):
    columns, count = head["cuts"]
    middle = (head["span"][0] + head["span"][1]) / 2
    return columns, [middle + (j - (count - 1) / 2) * 0.48 for j in range(count)]


def ladder(entry, rows, columns, width, exit_resistance=None):
    # Nodes: 0 entry, 1..n Metal1 at each row, n+1..2n Metal2 at each row (upper head only).
    n = len(rows)
    upper = exit_resistance is not None
    size = 1 + n + (n if upper else 0)
    conductance = np.zeros((size, size))

    def link(a, b, resistance):
        g = 1 / resistance
        conductance[a, a] += g
        if b is not None:
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

    order = sorted(range(n), key=lambda k: abs(rows[k] - entry))
    previous, position = 0, entry
    for k in order:
        link(previous, 1 + k, max(sheet("Metal1") * abs(rows[k] - position) / width, 1e-9))
        previous, position = 1 + k, rows[k]
    rung = TECH["Via1"]["cut"] / columns
    for k in range(n):
        link(1 + k, 1 + n + k if upper else None, rung)
    if upper:
        for a, b in zip(order, order[1:]):
            link(1 + n + a, 1 + n + b, sheet("Metal2") * abs(rows[b] - rows[a]) / width)
        link(1 + n + order[-1], None, exit_resistance)
    current = np.zeros(size)
    current[0] = 1.0
    return np.linalg.solve(conductance, current)[0]


degeneration = []
for device in GEOMETRY["degeneration"]:
    upper, lower = device["upper"], device["lower"]
    columns, rows = rows_of(upper)
    run = (sheet("Metal2") * (upper["span"][1] - rows[-1]) / device["width"]
           + sheet("Metal2") * (upper["exit"] - upper["span"][1]) / device["plate_width"])
    upper_ohms = ladder(upper["entry"], rows, columns, device["width"], run)
    columns_low, rows_low = rows_of(lower)
    lower_ohms = ladder(lower["entry"], rows_low, columns_low, device["width"])
    degeneration.append((device, upper_ohms, lower_ohms))
rows = []
axis = GEOMETRY["output"]["outp"]["axis"]
for device, upper_ohms, lower_ohms in sorted(degeneration, key=lambda item: item[0]["x"]):
    columns, count = device["upper"]["cuts"]
    columns_low, count_low = device["lower"]["cuts"]
    side = "bn" if device["x"] > axis else "bp"
    place = "inner" if abs(device["x"] - axis) < 20 else "outer"
    rows.append([f"{side} side, {place}", f"{columns * count} Via1", ohms(upper_ohms),
                 f"{columns_low * count_low} Via1", ohms(lower_ohms), ohms(upper_ohms + lower_ohms)])
table("Degeneration paths, emitter plate to tail plate (limit 0.2 Ω each)",
      ["device", "upper head", "upper head and emitter run", "lower head", "lower head alone", "path"], rows)


# DAC RETURN
# The TopMetal1 mesh over the array is solved as a grid of 2 um squares, with the vss pin at
# 0 V, every unit's current entering at its own stack and the helper's pull-down on the left.

STEP = 2.0
x1, y1, x2, y2 = GEOMETRY["mesh"]["window"]
layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
metal = db.Region(top.begin_shapes_rec(layout.layer(126, 0))) & db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
nx, ny = int((x2 - x1) / STEP) + 1, int((y2 - y1) / STEP) + 1
mask = np.zeros((nx, ny), bool)
for polygon in metal.merged().each():
    for box in polygon.decompose_trapezoids() if not polygon.is_box() else [polygon]:
        b = box.bbox().to_dtype(layout.dbu)
        i1, i2 = int(np.ceil((b.left - x1) / STEP - 0.5)), int(np.floor((b.right - x1) / STEP - 0.5))
        j1, j2 = int(np.ceil((b.bottom - y1) / STEP - 0.5)), int(np.floor((b.top - y1) / STEP - 0.5))
        mask[max(i1, 0):i2 + 1, max(j1, 0):j2 + 1] = True


def cell(x, y):
    i, j = int((x - x1) / STEP), int((y - y1) / STEP)
    if not mask[i, j]:
        found = np.argwhere(mask)
        i, j = found[np.argmin((found[:, 0] - i) ** 2 + (found[:, 1] - j) ** 2)]
    return int(i), int(j)


pin = cell(*GEOMETRY["mesh"]["pin"])

# only the metal joined to the pin
joined = np.zeros_like(mask)
joined[pin] = True
queue = collections.deque([pin])
while queue:
    i, j = queue.popleft()
    for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
        if 0 <= a < nx and 0 <= b < ny and mask[a, b] and not joined[a, b]:
            joined[a, b] = True
            queue.append((a, b))
mask = joined
free = mask.copy()
free[pin] = False
conductance = 1 / sheet("TopMetal1")


def laplacian(v):
    result = np.zeros_like(v)
    for axis in (0, 1):
        for shift in (1, -1):
            neighbour = np.roll(v, shift, axis)
            both = mask & np.roll(mask, shift, axis)
            edge = np.zeros_like(mask)
            if axis == 0:
                edge[0 if shift == 1 else -1, :] = True
            else:
                edge[:, 0 if shift == 1 else -1] = True
            both &= ~edge
            result += np.where(both, conductance * (v - neighbour), 0.0)
    return np.where(free, result, 0.0)


injected = np.zeros((nx, ny))
units = GEOMETRY["dac_units"]
for unit in units:
    injected[cell(unit["x"], unit["y"])] += unit["ma"]
reference = cell(*GEOMETRY["reference_tie"])
injected[reference] += 0.2
injected[cell(*GEOMETRY["mesh"]["helper"])] += HELPER_MA

# conjugate gradients, Jacobi-preconditioned
degree = np.zeros((nx, ny))
for axis in (0, 1):
    for shift in (1, -1):
        degree += conductance * (mask & np.roll(mask, shift, axis))
degree = np.where(free, np.maximum(degree, conductance), 1.0)
potential = np.zeros((nx, ny))
residual = np.where(free, injected, 0.0)
z = residual / degree
direction = z.copy()
rz = np.sum(residual * z)
for _ in range(20000):
    product = laplacian(direction)
    alpha = rz / np.sum(direction * product)
    potential += alpha * direction
    residual -= alpha * product
    if np.sqrt(np.sum(residual ** 2)) < 1e-10 * np.sqrt(np.sum(injected ** 2)):
        break
    z = residual / degree
    rz_next = np.sum(residual * z)
    direction = z + (rz_next / rz) * direction
    rz = rz_next

reference_uv = potential[reference] * 1000
groups = collections.defaultdict(list)
for unit in units:
    groups[unit["group"]].append(potential[cell(unit["x"], unit["y"])] * 1000)
names = {"m": "floor (m)", "h": "half unit"}
rows = []
for group in ("m", "b4", "b3", "b2", "b1", "b0", "h"):
    values = np.array(groups[group])
    rows.append([names.get(group, group), len(values), f"{np.mean(values) - reference_uv:+.0f} µV",
                 f"{np.max(values) - np.min(values):.0f} µV"])
table("DAC return, mean vss potential of each group against the reference (limit 0.5 mV)",
      ["group", "units", "mean against the reference", "spread inside the group"], rows)
total_ma = sum(unit["ma"] for unit in units) + 0.2 + HELPER_MA
print(f"\nreference tie at {reference_uv:.0f} µV above the vss pin, {total_ma:.2f} mA into the mesh")


# CURRENT DENSITY

row_ma = collections.Counter()
for unit in units:
    row_ma[round(unit["y"], 1)] += unit["ma"]
out = GEOMETRY["output"]["outp"]
plate_height = out["plate"][3] - out["plate"][1]
collector_length = abs(out["collectors"][0][1] - out["collectors"][0][0])
resistor_span = sorted([out["centre"] - out["width"] / 2, out["centre"] + out["width"] / 2])
beyond = max(max(0.0, resistor_span[0] - min(c)) + max(0.0, max(c) - resistor_span[1]) for c in out["collectors"])
straps = GEOMETRY["straps"]
currents = {
    "vcc strap": SUPPLY_MA,
    "vss, DAC mesh column and pin link": total_ma,
    "vss, followers' own branch": FOLLOWER_RETURN_MA,
    "tail trunk, header and edge bus": TAIL_MA,
    "tail track, each row": max(row_ma.values()),
    "tail plate, each half": DEVICE_MA,
    "pair collector and cascode emitter plate": OUTPUT_MA,
    "pair emitter plate": DEVICE_MA,
    "follower collector plate": FOLLOWER_MA,
    "follower emitter to bias resistor": FOLLOWER_MA,
}
limits = {"Metal2 to Metal5": TECH["Metal2"]["limit"]}
rows = []
for name, (layer, width) in straps.items():
    limit = limits.get(layer) or TECH[layer]["limit"]
    rows.append([name, layer, f"{width:.1f} µm", f"{currents[name]:.2f} mA", f"{currents[name] / width:.2f} mA/µm",
                 f"{limit:g} mA/µm"])
rows.append(["output plate, into each collector", "Metal1", f"{collector_length:.1f} µm", f"{DEVICE_MA:.2f} mA",
             f"{DEVICE_MA / collector_length:.2f} mA/µm", f"{TECH['Metal1']['limit']:g} mA/µm"])
along = DEVICE_MA * beyond / collector_length
rows.append(["output plate, along it past the resistor's ends", "Metal1", f"{plate_height:.2f} µm", f"{along:.2f} mA",
             f"{along / plate_height:.2f} mA/µm", f"{TECH['Metal1']['limit']:g} mA/µm"])
rows.append(["back-termination lower head", "Metal1", f"{out['width']:.1f} µm", f"{OUTPUT_MA:.2f} mA",
             f"{OUTPUT_MA / out['width']:.2f} mA/µm", f"{TECH['Metal1']['limit']:g} mA/µm"])
table("Current density of the straps", ["strap", "layer", "width", "current", "density", "limit"], rows)


def capacity(counts):
    return min(n * TECH[CUT_NAMES[via]]["limit"] for via, n in counts.items())


arrays = GEOMETRY["arrays"]
device = GEOMETRY["degeneration"][0]
rows = [
    ["back-termination vcc stack", stack_text(out["vcc_stack"]), f"{OUTPUT_MA:.2f} mA", f"{capacity(out['vcc_stack']):.1f} mA"],
    ["output pin stack", stack_text(out["pin_stack"]), f"{OUTPUT_MA:.2f} mA", f"{capacity(out['pin_stack']):.1f} mA"],
    ["degeneration upper head", f"{np.prod(device['upper']['cuts'])} Via1", f"{DEVICE_MA:.2f} mA",
     f"{np.prod(device['upper']['cuts']) * TECH['Via1']['limit']:.1f} mA"],
    ["degeneration lower head", f"{np.prod(device['lower']['cuts'])} Via1", f"{DEVICE_MA:.2f} mA",
     f"{np.prod(device['lower']['cuts']) * TECH['Via1']['limit']:.1f} mA"],
    ["pair collector strip, a device", f"{arrays['pair collector strip']} Via1, Via2, Via3", f"{DEVICE_MA:.2f} mA",
     f"{arrays['pair collector strip'] * TECH['Via1']['limit']:.1f} mA"],
    ["follower collector strip, a device", f"{arrays['follower collector strip']} Via1, Via2, Via3", f"{FOLLOWER_MA / 2:.2f} mA",
     f"{arrays['follower collector strip'] * TECH['Via1']['limit']:.1f} mA"],
    ["tail track to edge bus, each row", f"{arrays['tail track to edge bus']} Via3", f"{max(row_ma.values()):.2f} mA",
     f"{arrays['tail track to edge bus'] * TECH['Via3']['limit']:.1f} mA"],
    ["DAC unit vss stack", stack_text(arrays["DAC unit vss stack"]), "0.20 mA", f"{capacity(arrays['DAC unit vss stack']):.1f} mA"],
]
table("Current through the via arrays", ["via array", "cuts", "current", "capacity"], rows)
