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

# DAC current through the tail path, and the units switched on, at codes 16 and 31
DAC_MA = {16: 15.2, 31: 18.3}
CODE_GROUPS = {16: ("m", "b4", "h"), 31: ("m", "b4", "b3", "b2", "b1", "b0", "h")}
DAC_VCE_MIN = 0.332        # lowest V_CE of a conducting unit, trim bench at slow_cold
COMPLIANCE_LOW = 0.25      # low end of the dac_compliance sweep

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


# SHEET SOLVER
# A metal shape is solved as a grid of squares, one node a square, with currents in mA and
# potentials in mV.

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
GDS_LAYER = {"Metal1": 8, "Via1": 19, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "TopMetal1": 126}


def shapes(name, datatype=0):
    return db.Region(top.begin_shapes_rec(layout.layer(GDS_LAYER[name], datatype)))


def raster(region, window, step):
    x1, y1, x2, y2 = window
    mask = np.zeros((int((x2 - x1) / step) + 1, int((y2 - y1) / step) + 1), bool)
    for polygon in region.merged().each():
        for box in polygon.decompose_trapezoids() if not polygon.is_box() else [polygon]:
            b = box.bbox().to_dtype(layout.dbu)
            i1, i2 = int(np.ceil((b.left - x1) / step - 0.5)), int(np.floor((b.right - x1) / step - 0.5))
            j1, j2 = int(np.ceil((b.bottom - y1) / step - 0.5)), int(np.floor((b.top - y1) / step - 0.5))
            mask[max(i1, 0):i2 + 1, max(j1, 0):j2 + 1] = True
    return mask


def solve_sheet(mask, grounded, injected, sheet_ohms):
    free = mask & ~grounded
    conductance = 1 / sheet_ohms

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

    # conjugate gradients, Jacobi-preconditioned
    degree = np.zeros(mask.shape)
    for axis in (0, 1):
        for shift in (1, -1):
            degree += conductance * (mask & np.roll(mask, shift, axis))
    degree = np.where(free, np.maximum(degree, conductance), 1.0)
    potential = np.zeros(mask.shape)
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
    return potential


# DAC RETURN
# The TopMetal1 mesh over the array is solved as a grid of 2 um squares, with the vss pin at
# 0 V, every unit's current entering at its own stack and the helper's pull-down on the left.

STEP = 2.0
x1, y1, x2, y2 = GEOMETRY["mesh"]["window"]
metal = shapes("TopMetal1") & db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
mask = raster(metal, (x1, y1, x2, y2), STEP)
nx, ny = mask.shape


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
grounded = np.zeros_like(mask)
grounded[pin] = True

injected = np.zeros((nx, ny))
units = GEOMETRY["dac_units"]
for unit in units:
    injected[cell(unit["x"], unit["y"])] += unit["ma"]
reference = cell(*GEOMETRY["reference_tie"])
injected[reference] += 0.2
injected[cell(*GEOMETRY["mesh"]["helper"])] += HELPER_MA
potential = solve_sheet(mask, grounded, injected, sheet("TopMetal1"))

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



# LINES WITH TAPS
# A narrow strip fed at one point, with current drawn at taps along it. Returns the drop at
# every tap and the strip's effective series resistance for the total current.

def line_drops(feed, taps, sheet_ohms, width):
    total = sum(current for _, current in taps)
    drops, effective = [0.0] * len(taps), 0.0
    for side in (-1, 1):
        ordered = sorted((k for k, (x, _) in enumerate(taps) if side * (x - feed) >= 0), key=lambda k: side * taps[k][0])
        position, carried, drop = feed, sum(taps[k][1] for k in ordered), 0.0
        for k in ordered:
            resistance = sheet_ohms * abs(taps[k][0] - position) / width
            drop += resistance * carried
            effective += resistance * carried ** 2
            drops[k] = drop
            position, carried = taps[k][0], carried - taps[k][1]
    return drops, effective / total ** 2


# DAC TAIL PATH
# Each unit's collector rises on Metal2 through a Via2 array to its row's 2 um Metal3 track,
# and each track reaches the Metal4 edge bus through a Via3 array. The edge bus, the header
# and the trunk are solved from the GDS as one Metal4 grid of 2 um squares, with the tail
# plate taken as one node at 0 V. A row's drop is taken at its farthest conducting unit.

dbu = layout.dbu
plate_bottom = GEOMETRY["degeneration"][0]["lower"]["span"][0]
tail_seed = db.Region(db.DBox(axis - 0.1, plate_bottom + 0.1, axis + 0.1, plate_bottom + 0.3).to_itype(dbu))
tail_metal = shapes("Metal4").merged().interacting(tail_seed)
tail_cuts = shapes("Via3") & tail_metal
riser_cuts = shapes("Via2")
tracks = [polygon for polygon in shapes("Metal3").merged().interacting(tail_cuts).each()
          if polygon.bbox().to_dtype(dbu).top < plate_bottom]
tracks.sort(key=lambda polygon: polygon.bbox().bottom)

tail_rows = []
for polygon in tracks:
    track = db.Region(polygon)
    box = polygon.bbox().to_dtype(dbu)
    landing = (track & tail_metal).bbox().to_dtype(dbu)
    in_track = riser_cuts & track
    risers = []
    for cluster in in_track.sized(int(0.3 / dbu)).merged().each():
        risers.append({"x": cluster.bbox().to_dtype(dbu).center().x, "cuts": in_track.interacting(db.Region(cluster)).count(),
                       "units": []})
    tail_rows.append({"box": box, "landing": landing, "via3": (tail_cuts & track).count(),
                      "risers": sorted(risers, key=lambda riser: riser["x"])})

# A unit's riser is the nearest one left of its vss stack, on the first track above the stack.
for unit in GEOMETRY["dac_units"]:
    row = min((row for row in tail_rows if row["box"].bottom > unit["y"]), key=lambda row: row["box"].bottom)
    riser = max((riser for riser in row["risers"] if riser["x"] < unit["x"]), key=lambda riser: riser["x"])
    riser["units"].append(unit)
assert all(len(riser["units"]) == 1 for row in tail_rows for riser in row["risers"])

window = tail_metal.bbox().to_dtype(dbu)
window = (window.left, window.bottom, window.right, window.top)
bus_mask = raster(tail_metal, window, STEP)
centre_y = window[1] + STEP * (np.arange(bus_mask.shape[1]) + 0.5)
plate = bus_mask & (centre_y >= plate_bottom)[None, :]
landings = []
for row in tail_rows:
    landing = row["landing"]
    cells = raster(db.Region(landing.to_itype(dbu)), window, STEP) & bus_mask
    landings.append(cells / cells.sum())

# bus resistance matrix, landing to landing, one solve a row
transfer = np.zeros((len(tail_rows), len(tail_rows)))
for i, source in enumerate(landings):
    field = solve_sheet(bus_mask, plate, source, sheet("Metal4"))
    transfer[:, i] = [np.sum(field * landing) for landing in landings]

drops = {}
for code, groups_on in CODE_GROUPS.items():
    share = DAC_MA[code] / sum(unit["ma"] for unit in GEOMETRY["dac_units"] if unit["group"] in groups_on)
    row_ma = []
    for row in tail_rows:
        taps = [(riser["x"], share * sum(unit["ma"] for unit in riser["units"] if unit["group"] in groups_on))
                for riser in row["risers"]]
        along, _ = line_drops(row["landing"].left, taps, sheet("Metal3"), row["box"].height())
        row["worst", code] = max(drop + current * TECH["Via2"]["cut"] / riser["cuts"]
                                 for drop, (_, current), riser in zip(along, taps, row["risers"]) if current > 0)
        row_ma.append(sum(current for _, current in taps))
    bus_mv = transfer @ np.array(row_ma)
    for row, current, bus in zip(tail_rows, row_ma, bus_mv):
        row["worst", code] += current * TECH["Via3"]["cut"] / row["via3"] + bus
        row["ma", code] = current
    drops[code] = max(row["worst", code] for row in tail_rows)

rows = []
for k, row in enumerate(tail_rows):
    track_ohms = sheet("Metal3") * (row["landing"].left - row["risers"][0]["x"]) / row["box"].height()
    rows.append([k + 1, len(row["risers"]), f"{row['ma', 31]:.2f} mA", ohms(track_ohms),
                 ohms(TECH["Via3"]["cut"] / row["via3"]), ohms(transfer[k, k]),
                 f"{row['worst', 16]:.1f} mV", f"{row['worst', 31]:.1f} mV"])
table("DAC tail path, collector track to tail plate",
      ["row", "units", "current at code 31", "track, farthest unit to the bus", "Via3 array", "edge bus to tail plate, row alone",
       "drop at code 16", "drop at code 31"], rows)
print(f"\nVia2 under each riser {tail_rows[0]['risers'][0]['cuts']} cuts, Via3 under each landing {tail_rows[0]['via3']} cuts")
for code in CODE_GROUPS:
    vce = DAC_VCE_MIN - drops[code] / 1000
    verdict = "above" if vce > COMPLIANCE_LOW else "below"
    print(f"code {code}: {DAC_MA[code]:.1f} mA, worst drop {drops[code]:.1f} mV, DAC V_CE at slow_cold "
          f"{DAC_VCE_MIN:.3f} V - {drops[code] / 1000:.3f} V = {vce:.3f} V, {verdict} {COMPLIANCE_LOW:.2f} V")


# BASE BARS
# The output pair's bases and the followers' bases each hang on a 0.24 um Metal1 bar along
# the base rails of their devices. The pair's bar is fed through a row of Via1 from the
# follower emitters and the followers' bar from the input pin, and every emitter draws an
# equal share of the base current at its own base contact.

def emitters(instance):
    cell = layout.cell(instance.cell_index)
    return sorted((instance.dcplx_trans * shape.dbbox()).center().x for shape in cell.shapes(layout.layer(33, 0)).each())


def base_rail(instance):
    cell = layout.cell(instance.cell_index)
    return instance.dcplx_trans * min((shape.dbbox() for shape in cell.shapes(layout.layer(GDS_LAYER["Metal1"], 0)).each()),
                                      key=lambda box: box.bottom)


transistors = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("npn13G2")]
# the pair sits straight above its degeneration resistors
row_y = min(instance.dcplx_trans.disp.y for instance in transistors for device in GEOMETRY["degeneration"]
            if base_rail(instance).left < device["x"] < base_rail(instance).right
            and instance.dcplx_trans.disp.y > device["upper"]["span"][1])
row_devices = [instance for instance in transistors if abs(instance.dcplx_trans.disp.y - row_y) < 1e-6]
rail = base_rail(row_devices[0])
band = db.Region(db.DBox(top.dbbox().left, rail.bottom, top.dbbox().right, rail.top).to_itype(dbu))
top_cuts = db.Region(top.shapes(layout.layer(GDS_LAYER["Via1"], 0)))
pins = [text for text in top.shapes(layout.layer(GDS_LAYER["Metal1"], 25)).each() if text.is_text()]

bars = []
for polygon in (shapes("Metal1") & band).merged().each():
    box = polygon.bbox().to_dtype(dbu)
    on_bar = [instance for instance in row_devices if box.contains(base_rail(instance).center())]
    if not on_bar:
        continue
    rails = db.Region()
    for instance in on_bar:
        rails.insert(base_rail(instance).to_itype(dbu))
    feed_cuts = (top_cuts & db.Region(polygon)).not_interacting(rails)
    if feed_cuts.count():
        feed = feed_cuts.bbox().to_dtype(dbu).center().x
        feed_ohms = TECH["Via1"]["cut"] / feed_cuts.count()
        feed_text = f"{feed_cuts.count()} Via1"
    else:
        pin = next(text for text in pins if box.contains(text.dtext.position()))
        feed, feed_ohms, feed_text = pin.dtext.position().x, 0.0, f"pin {pin.dtext.string}"
    taps = [(x, 1.0) for instance in on_bar for x in emitters(instance)]
    tap_drops, effective = line_drops(feed, taps, sheet("Metal1"), box.height())
    device_ohms = []
    for instance in sorted(on_bar, key=lambda instance: abs(emitters(instance)[0] - feed)):
        members = [k for k, (x, _) in enumerate(taps) if x in emitters(instance)]
        device_ohms.append(np.mean([tap_drops[k] for k in members]) / len(taps))
    if feed_ohms:
        name = "output pair, " + ("bn" if box.center().x > axis else "bp")
    else:
        name = "followers, " + feed_text.split()[-1]
    bars.append({"name": name, "x": box.center().x, "length": box.width(), "width": box.height(),
                 "feed": feed_text, "feed_ohms": feed_ohms, "near": device_ohms[0], "far": device_ohms[-1],
                 "effective": effective + feed_ohms})

rows = []
for bar in sorted(bars, key=lambda bar: bar["x"]):
    rows.append([bar["name"], f"{bar['length']:.2f} µm", ohms(sheet("Metal1") * bar["length"] / bar["width"]),
                 f"{bar['feed']}, {ohms(bar['feed_ohms'])}" if bar["feed_ohms"] else bar["feed"], ohms(bar["near"]), ohms(bar["far"]), ohms(bar["effective"])])
table(f"Base bars, Metal1 {bars[0]['width']:.2f} µm (bar drop at each device for the bar's whole current)",
      ["bar", "length", "end to end", "feed", "nearer device", "farther device", "series at the bases, with the feed"], rows)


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
