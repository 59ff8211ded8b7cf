# ----------------------------------------------------------------------------
# ap_core.py  drawn core from the kit's cells and straight wires
# ----------------------------------------------------------------------------
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ap_core.py

import os
import re
import pya

CELLS  = ["cells/ap_core.spice", "cells/ap_ota.spice", "cells/ap_cmfb.spice", "cells/ap_dac.spice"]
OUTPUT = os.environ.get("AP_CORE_GDS", "build/gds/ap_core.gds")
STDGDS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

ROW_LENGTH = 420.0      # um, longest device row
GAP        = 1.0        # um between devices in a row
PITCH      = 0.5        # um, Metal3 track and Metal4 trunk pitch

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
M3_TEXT, M4_TEXT = (30, 25), (50, 25)

# via positions on the kit cells' pins: (x, y, side), side "hi" to the channel above
STD_PINS = {
    "sg13g2_inv_1":  {"Y": (0.97, 2.4, "hi"), "A": (0.4675, 1.685, "lo")},
    "sg13g2_or2_1":  {"X": (1.975, 2.81, "hi"), "A": (0.96, 1.695, "lo"), "B": (0.96, 2.39, "hi")},
    "sg13g2_and2_1": {"X": (2.025, 2.65, "hi"), "A": (0.4425, 0.6825, "lo"), "B": (0.975, 1.6525, "hi")},
}
STD_ORDER = {"sg13g2_inv_1": "Y A", "sg13g2_or2_1": "X A B", "sg13g2_and2_1": "X A B"}


# ---------------------------------------------------------------- netlist
def number(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+\d.e]+)([fpnum]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1e6)


def read_subcircuits(paths):
    found, name = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name][1].append(words)
    return found


def flatten(subcircuits, name, nets, prefix, devices):
    ports, body = subcircuits[name]
    local = dict(zip(ports, nets))
    for words in body:
        if words[0][0] in "cC":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=") for word in words[1:] if "=" in word)
        model = nodes.pop()
        mapped = [local.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            flatten(subcircuits, model, mapped, prefix + words[0] + "/", devices)
        elif model not in ("sg13_lv_nmos", "sg13_lv_pmos", *STD_PINS):
            raise SystemExit(f"{prefix}{words[0]}: no layout for {model}")
        else:
            devices.append({"name": prefix + words[0], "model": model, "nets": mapped,
                            "w": number(values.get("w", "0")), "l": number(values.get("l", "0")),
                            "ng": int(values.get("ng", "1"))})


subcircuits = read_subcircuits(CELLS)
PORTS = subcircuits["ap_core"][0]
devices = []
flatten(subcircuits, "ap_core", PORTS, "", devices)


# ---------------------------------------------------------------- layout
layout = pya.Layout()
layout.read(STDGDS)
layout.technology_name = "sg13g2"
top = layout.create_cell("ap_core")


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def via(layer, x, y):
    x, y = snap(x), snap(y)
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def shapes_of(cell, layer):
    found = set()
    for shape in cell.begin_shapes_rec(layout.layer(*layer)).each():
        found.add(shape.shape().dbbox().transformed(shape.dtrans()))
    return sorted(found, key=lambda each: (each.left, each.bottom))


# ---------------------------------------------------------------- devices
def dummy_of(unit):
    rail = "vdda" if unit["model"].endswith("pmos") else "vssa"
    return dict(unit, name="dummy", nets=[rail] * 4)


def pcell(device):
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    params = {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])}
    return layout.create_cell(kind, "SG13_dev", params)


def place_mos(device, x, y, pins):
    """Place one transistor with its active at y; give its gate and terminal vias."""
    cell = pcell(device)
    left = cell.dbbox().left
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x - left), y)))
    drain, gate, source, _ = device["nets"]
    gates = [each.moved(x - left, y) for each in shapes_of(cell, POLY)]
    strips = [each.moved(x - left, y) for each in shapes_of(cell, M1)]

    # gate bar below the fingers, one contact
    floor = min(each.bottom for each in gates)
    centre = snap(gates[0].center().x)
    box(POLY, min(gates[0].left, centre - 0.15), floor - 0.45, max(gates[-1].right, centre + 0.15), floor + 0.01)
    box(CONT, centre - 0.08, floor - 0.33, centre + 0.08, floor - 0.17)
    box(M1, centre - 0.155, floor - 0.405, centre + 0.155, floor - 0.095)
    via(V1, centre, floor - 0.25)
    pins.append((gate, centre, floor - 0.25, "lo"))

    # source and drain strips alternate
    for index, strip in enumerate(strips):
        middle = snap(strip.center().x)
        box(M1, middle - 0.105, strip.top - 0.05, middle + 0.105, strip.top + 0.36)
        via(V1, middle, strip.top + 0.17)
        pins.append((source if index % 2 == 0 else drain, middle, strip.top + 0.17, "hi"))
    return cell.dbbox().width(), cell.dbbox().height()


def place_tap(kind, x0, x1, y, pins):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{x1 - x0:.2f}u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x0), y)))
    rail = "vdda" if kind == "ntap1" else "vssa"
    for x in (x0 + 0.5, x1 - 0.5):
        via(V1, x, y + 0.5)
        pins.append((rail, x, y + 0.5, "lo"))


def cell_width(cell):
    return cell.dbbox_per_layer(layout.layer(189, 4)).width()


def place_standard(device, x, y, pins):
    cell = layout.cell(device["model"])
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    for pin, net in zip(STD_ORDER[device["model"]].split(), device["nets"]):
        px, py, side = STD_PINS[device["model"]][pin]
        via(V1, x + px, y + py)
        pins.append((net, x + px, y + py, side))
    return cell_width(cell)


# ---------------------------------------------------------------- rows
def rows_of(items, dummies=False):
    """Cut a list of devices into rows no longer than ROW_LENGTH; unit rows get a dummy at each end."""
    rows, row, length = [], [], 0.0
    for item in items:
        width = item["l"] * item["ng"] + 0.4 * item["ng"] + GAP
        if row and length + width > ROW_LENGTH:
            rows.append(row)
            row, length = [], 0.0
        row.append(item)
        length += width
    rows += [row] if row else []
    if dummies:
        rows = [[dummy_of(row[0])] + row + [dummy_of(row[-1])] for row in rows]
    return rows


def named(pattern):
    chosen = [device for device in devices if re.fullmatch(pattern, device["name"])]
    for device in chosen:
        device["placed"] = True
    return chosen


# input pair as A B B A
pair_a, pair_b = named(r"xota/xpa\d+"), named(r"xota/xpb\d+")
pair = pair_a[: len(pair_a) // 2] + pair_b + pair_a[len(pair_a) // 2:]

# mirror units as a checkerboard of two rows, each side's copies in the middle
mirror_a, mirror_b = named(r"xota/xnda\d+"), named(r"xota/xndb\d+")
copies = named(r"xota/(xnmir[pn]|xncm[ab])")
split = len(mirror_a) // 2
first = [unit for both in zip(mirror_a[:split], mirror_b[:split]) for unit in both]
second = [unit for both in zip(mirror_b[split:], mirror_a[split:]) for unit in both]
mirror = [first[:split] + copies[0::2] + first[split:], second[:split] + copies[1::2] + second[split:]]

# ladder units: segments, R-2R legs and terminator
ladder = named(r"xdac/(xseg\d+|xlad\d[ab]|xser\d+|xterm[ab])")

rest = [device for device in devices if not device.get("placed")]
standard = [device for device in rest if device["model"].startswith("sg13g2_")]
nmos = [device for device in rest if device["model"] == "sg13_lv_nmos"]
pmos = [device for device in rest if device["model"] == "sg13_lv_pmos"]

rows = []
line, width = [], 0.0
for device in standard:
    width += cell_width(layout.cell(device["model"]))
    if width > ROW_LENGTH:
        rows.append(("standard", line))
        line, width = [], cell_width(layout.cell(device["model"]))
    line.append(device)
rows.append(("standard", line))
rows += [("nmos", row) for row in rows_of(nmos)]
rows += [("nmos", [dummy_of(row[0])] + row + [dummy_of(row[-1])]) for row in mirror]
rows += [("pmos", row) for row in rows_of(ladder, dummies=True)]
rows += [("pmos", row) for row in rows_of(pmos)]
rows += [("pmos", row) for row in rows_of(pair, dummies=True)]


# ---------------------------------------------------------------- placement
# Each row has a channel below it for gates and taps, and one above for sources
# and drains. A row body is drawn first at y = 0 and its pins shifted later.
channels = []     # [({net: track y}, [(net, x, via y, track y)])]
y = 0.0
for kind, row in rows:
    pins, x = [], 2.0
    body = layout.create_cell("body")
    saved, top = top, body
    if kind == "standard":
        for device in row:
            x += place_standard(device, x, 0.0, pins)
        for rail, ry, side, net in (("VDD", 3.78, "hi", "vddd"), ("VSS", 0.0, "lo", "vssa")):
            box(M1, 0.5, ry - 0.22, 2.0, ry + 0.22)
            box(M1, x, ry - 0.22, x + 1.5, ry + 0.22)
            via(V1, 1.0, ry)
            pins.append((net, 1.0, ry, side))
        height, floor = 4.0, -0.3
    else:
        active = 3.0
        tallest = 0.0
        for device in row:
            width, height = place_mos(device, x, active, pins)
            tallest = max(tallest, height)
            x += width + GAP
        place_tap("ntap1" if kind == "pmos" else "ptap1", 0.5, x + 1.0, 0.5, pins)
        if kind == "pmos":
            box(NWELL, 0.0, 0.0, x + 1.5, active + tallest + 0.2)
        height, floor = active + tallest + 0.6, 0.0
    top = saved

    # channel below the row, then the row, then the channel above
    below = sorted({net for net, _, _, side in pins if side == "lo"})
    above = sorted({net for net, _, _, side in pins if side == "hi"})
    lower = y
    row_y = lower + PITCH * (len(below) + 1) - floor + 0.5
    upper = row_y + height + 0.5
    top.insert(pya.DCellInstArray(body.cell_index(), pya.DTrans(0, snap(row_y))))
    for bottom, nets, side in ((lower, below, "lo"), (upper, above, "hi")):
        tracks = {net: snap(bottom + PITCH * (index + 1)) for index, net in enumerate(nets)}
        stubs = [(net, px, snap(row_y + py), tracks[net]) for net, px, py, s in pins if s == side]
        channels.append((tracks, stubs))
    y = upper + PITCH * (len(above) + 1) + 1.0
top.flatten(1, True)


# ---------------------------------------------------------------- wiring
# Metal2 stubs run from a terminal's via to its own net's Metal3 track.
# Nets in more than one channel are joined by a Metal4 trunk, one column each.
spans = {}
for tracks, stubs in channels:
    for net, x, start, track in stubs:
        x = snap(x)
        box(M2, x - 0.11, min(start, track) - 0.145, x + 0.11, max(start, track) + 0.145)
        via(V2, x, track)
        spans.setdefault(net, {"x": [], "y": set()})["x"].append(x)
    for net, track in tracks.items():
        spans[net]["y"].add(track)

columns = {}      # column x: [(bottom, top)]
trunks = {}
for net in sorted(spans, key=lambda net: -(max(spans[net]["y"]) - min(spans[net]["y"]))):
    low, high = min(spans[net]["y"]), max(spans[net]["y"])
    if low == high:
        continue
    wanted = round(sum(spans[net]["x"]) / len(spans[net]["x"]) / PITCH)
    for step in range(10000):
        column = snap((wanted + (step + 1) // 2 * (1 if step % 2 else -1)) * PITCH)
        if column > 0 and all(high < bottom - 1.0 or low > ceiling + 1.0 for bottom, ceiling in columns.get(column, [])):
            break
    columns.setdefault(column, []).append((low, high))
    trunks[net] = column
    box(M4, column - 0.11, low - 0.145, column + 0.11, high + 0.145)

for tracks, stubs in channels:
    for net, track in tracks.items():
        xs = [x for name, x, _, _ in stubs if name == net] + ([trunks[net]] if net in trunks else [])
        box(M3, min(xs) - 0.3, track - 0.11, max(max(xs) + 0.3, min(xs) + 0.7), track + 0.11)
        if net in trunks:
            via(V3, trunks[net], track)

# ---------------------------------------------------------------- labels
# The core's own inner nets are labelled too, so that a bench can probe them
# even in an extraction that does not match the schematic.
inner = sorted(net for net in spans if "/" not in net and net not in PORTS)
unused = [net for net in PORTS if net not in spans]
for net in PORTS + inner:
    if net in trunks:
        y = (min(spans[net]["y"]) + max(spans[net]["y"])) / 2
        top.shapes(layout.layer(*M4_TEXT)).insert(pya.DText(net, trunks[net], snap(y)))
    elif net in spans:
        y, x = min(spans[net]["y"]), snap(min(spans[net]["x"]))
        top.shapes(layout.layer(*M3_TEXT)).insert(pya.DText(net, x, y))
    else:
        # a port that no device uses still gets a labelled piece of metal
        x = -1.0 - PITCH * unused.index(net)
        box(M4, x - 0.11, 0.0, x + 0.11, 2.0)
        top.shapes(layout.layer(*M4_TEXT)).insert(pya.DText(net, x, 1.0))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
top.write(OUTPUT, options)
print(f"{OUTPUT}: {len(devices)} devices in {len(rows)} rows, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
