import os
from contextlib import contextmanager

import klayout.db as db

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NWELL, NSDM, PSDM, LVTN = (64, 20), (93, 44), (94, 20), (125, 44)
RPM, RESBODY = (86, 20), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

STRIP = 0.40
# magic keeps a standard-vt gate 0.415 um from lvtn, so a drain strip between the two kinds is wider
DRAIN_STRIP = 0.60
JUNCTION = 0.30
GRID = 0.005


def read_cell(name):
    devices = {}
    inside = False
    with open(os.path.join(root, "cells", name + ".sp")) as deck:
        for line in deck:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == name
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0].lower() == "x":
                params = dict(w.split("=") for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                devices[words[0].lower()] = {
                    "nodes": nodes[:-1],
                    "model": nodes[-1],
                    **{k: float(v) for k, v in params.items()},
                }
    return devices


tia = read_cell("tia_half")
gm = read_cell("balance_gm")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
shapes = {}


def snap(value):
    return round(value / GRID) * GRID


frames = [db.DCplxTrans()]


# shapes drawn inside a frame are mirrored in x if asked, turned by angle degrees and moved to (x, y)
@contextmanager
def frame(x, y, angle=0, mirror=False):
    frames.append(frames[-1] * db.DCplxTrans(1, angle, mirror, x, y))
    yield
    frames.pop()


def world(x, y):
    point = frames[-1] * db.DPoint(x, y)
    return point.x, point.y


def box(layer, x1, y1, x2, y2):
    placed = frames[-1] * db.DBox(x1, y1, x2, y2)
    x1, x2 = sorted((snap(placed.left), snap(placed.right)))
    y1, y2 = sorted((snap(placed.bottom), snap(placed.top)))
    shapes.setdefault(layer, db.Region()).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def cbox(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * pitch) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            cbox(layer, x0 + i * pitch, y0 + j * pitch, size, size)
    return x0, y0, columns, rows


def label(layer, x, y, text):
    info = LABEL[layer]
    x, y = world(x, y)
    index = layout.layer(info[0], info[1])
    top.shapes(index).insert(db.Text(text, db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))


# vias and wires

def cut_stack(x, y, cut, size, pads):
    cbox(cut, x, y, size, size)
    for layer, width, height in pads:
        cbox(layer, x, y, width, height)


def mcon(x, y):
    cut_stack(x, y, MCON, 0.17, ((LI, 0.17, 0.35), (MET1, 0.26, 0.32)))


def via1(x, y):
    cut_stack(x, y, VIA1, 0.15, ((MET1, 0.32, 0.32), (MET2, 0.32, 0.32)))


def via2(x, y):
    cut_stack(x, y, VIA2, 0.2, ((MET2, 0.37, 0.37), (MET3, 0.37, 0.37)))


def via3(x, y):
    cut_stack(x, y, VIA3, 0.2, ((MET3, 0.38, 0.38), (MET4, 0.38, 0.38)))


# risers closer than a via pitch share one pad on the bus
def bus_vias(y, places):
    places = sorted(places)
    groups = [[places[0]]]
    for x in places[1:]:
        if x - groups[-1][-1] < 0.5:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        cbox(MET1, (group[0] + group[-1]) / 2, y, group[-1] - group[0] + 0.32, 0.32)
        via1(group[0], y)
        if group[-1] - group[0] >= 0.32:
            via1(group[-1], y)


def vwire(layer, x, y1, y2, width=0.26):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hwire(layer, y, x1, x2, width=0.26):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def poly_contact(x, y):
    cbox(LICON, x, y, 0.17, 0.17)
    cbox(POLY, x, y, 0.27, 0.33)
    cbox(LI, x, y, 0.17, 0.35)
    cbox(NPC, x, y, 0.37, 0.37)


# devices

# one diffusion of contacted strips (s), bare junctions (j) and gates (g)
# strips of the nets in li_only keep met1 only at the named end ("top" or "bottom")
def finger_row(x0, y0, width, items, kind, li_only=None):
    li_only = li_only or {}
    x = x0
    placed = []
    for item in items:
        if item[0] == "g":
            placed.append({"kind": "g", "net": item[1], "x1": x, "x2": x + item[2], "x": x + item[2] / 2, "lvt": item[3]})
            x += item[2]
        else:
            size = {"s": item[2] if len(item) > 2 else STRIP, "j": item[1]}[item[0]]
            placed.append({"kind": item[0], "net": item[1] if item[0] == "s" else None, "x1": x, "x2": x + size, "x": x + size / 2})
            x += size
    box(DIFF, x0, y0, x, y0 + width)
    implant = NSDM if kind == "n" else PSDM
    box(implant, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    for i, strip in enumerate(placed):
        if strip["kind"] == "g":
            box(POLY, strip["x1"], y0, strip["x2"], y0 + width)
            if strip["lvt"]:
                box(LVTN, strip["x1"] - 0.18, y0 - 0.18, strip["x2"] + 0.18, y0 + width + 0.18)
            continue
        if 0 < i < len(placed) - 1 and placed[i - 1].get("lvt") and placed[i + 1].get("lvt"):
            box(LVTN, strip["x1"], y0 - 0.18, strip["x2"], y0 + width + 0.18)
        if strip["kind"] == "j":
            continue
        _, first, _, count = cuts(LICON, strip["x"] - 0.085, y0 + 0.12, strip["x"] + 0.085, y0 + width - 0.12, 0.17, 0.17)
        vwire(LI, strip["x"], first - 0.165, first + (count - 1) * 0.34 + 0.165, 0.17)
        low, high = y0 + 0.1, y0 + width - 0.1
        if li_only.get(strip["net"]) == "top":
            low = high - 0.9
        elif li_only.get(strip["net"]) == "bottom":
            high = low + 0.9
        cuts(MCON, strip["x"] - 0.085, low + 0.06, strip["x"] + 0.085, high - 0.06, 0.17, 0.19)
        middle = (low + high) / 2
        vwire(MET1, strip["x"], min(low, middle - 0.145), max(high, middle + 0.145))
    return placed, x


def tap_strip(x1, y1, x2, y2, kind):
    box(TAP, x1, y1, x2, y2)
    implant = PSDM if kind == "p" else NSDM
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 < y2 - y1:
        x = (x1 + x2) / 2
        _, first, _, count = cuts(LICON, x - 0.085, y1 + 0.12, x + 0.085, y2 - 0.12, 0.17, 0.17)
        low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
        vwire(LI, x, low, high, 0.17)
        _, first, _, count = cuts(MCON, x - 0.085, low, x + 0.085, high, 0.17, 0.19)
        vwire(MET1, x, first - 0.145, first + (count - 1) * 0.36 + 0.145)
    else:
        y = (y1 + y2) / 2
        first, _, count, _ = cuts(LICON, x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085, 0.17, 0.17)
        low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
        hwire(LI, y, low, high, 0.17)
        first, _, count, _ = cuts(MCON, low, y - 0.085, high, y + 0.085, 0.17, 0.19)
        hwire(MET1, y, first - 0.145, first + (count - 1) * 0.36 + 0.145)


# body from x to x + l along y, returns the world centres of both heads
def res_high_po(x, y, device):
    width, length = device["w"], device["l"]
    head = 2.08
    box(POLY, x - head, y - width / 2, x + length + head, y + width / 2)
    box(RESBODY, x, y - width / 2, x + length, y + width / 2)
    for layer, margin in ((RPM, 0.2), (NPC, 0.095), (PSDM, 0.2)):
        box(layer, x - head - margin, y - width / 2 - margin, x + length + head + margin, y + width / 2 + margin)
    heads = []
    for x1, x2 in ((x - 2.0, x), (x + length, x + length + 2.0)):
        slots = max(1, int((width - 0.7) / 0.71 + 1e-6) + 1)
        for i in range(slots):
            sy = y - (slots - 1) * 0.355 + i * 0.71
            box(LICON, x1, sy - 0.095, x2, sy + 0.095)
        box(LI, x1 - 0.08, y - width / 2, x2 + 0.08, y + width / 2)
        cuts(MCON, x1 + 0.05, y - width / 2 + 0.05, x2 - 0.05, y + width / 2 - 0.05, 0.17, 0.19)
        box(MET1, x1 - 0.03, y - width / 2 + 0.05, x2 + 0.03, y + width / 2 - 0.05)
        heads.append(world((x1 + x2) / 2, y))
    return heads


# an even number of equal segments on the grid, so both ends of a chain face up
def segments(length, longest):
    count = 2
    while length / count > longest or abs(length / count / GRID - round(length / count / GRID)) > 1e-6:
        count += 2
    return count


# upright segments joined in li, bodies ending at top; returns the two end heads
def res_chain(x0, top, device, pitch, longest=11.0):
    count = segments(device["l"], longest)
    part = dict(device, l=device["l"] / count)
    heads = []
    for i in range(count):
        with frame(x0 + i * pitch, top - part["l"], 90):
            heads.append(res_high_po(0, 0, part))
    for i in range(count - 1):
        y = top - part["l"] - 1.0 if i % 2 == 0 else top + 1.0
        box(LI, x0 + i * pitch, y - 1.08, x0 + (i + 1) * pitch, y + 1.08)
    return heads[0][1], heads[-1][1]


# capm corner at (x1, y1), met4 top plate, met3 bottom plate with a via2 row to met2 on one edge
def cap_mim(x1, y1, device, vias="top"):
    width, length = device["w"], device["l"]
    x2, y2 = x1 + width, y1 + length
    box(CAPM, x1, y1, x2, y2)
    box(MET4, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    cuts(VIA3, x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, 0.2, 0.6)
    row = y2 + 0.27 if vias == "top" else y1 - 0.27
    box(MET3, x1 - 0.14, min(y1 - 0.14, row - 0.23), x2 + 0.14, max(y2 + 0.14, row + 0.23))
    cuts(VIA2, x1, row - 0.1, x2, row + 0.1, 0.2, 0.4)
    hwire(MET2, row, x1 - 0.14, x2 + 0.14, 0.37)
    return row


# top plate tab to a met3 island at (x, y), which must keep 1.34 um from every capm
def mim_tab(x, y, top_edge_y):
    vwire(MET4, x, y, top_edge_y, 0.6)
    via3(x, y)
    via2(x, y)
    cbox(MET3, x, y, 0.5, 0.5)


# series devices named prefix1, prefix2, ..., ordered from the one whose source is start
def chain(devices, prefix, start):
    members = {name: d for name, d in devices.items() if name[len(prefix):].isdigit() and name.startswith(prefix)}
    order, node = [], start
    while members:
        name = next(n for n, d in members.items() if d["nodes"][2] == node)
        order.append(name)
        node = members.pop(name)["nodes"][0]
    return order, node


def stack_items(devices, names, gate):
    items = []
    for i, name in enumerate(names):
        if i:
            items.append(("j", JUNCTION))
        items.append(("g", gate, devices[name]["l"], False))
    return items


# fingers of one device from a source strip, each drain shared by two fingers
def finger_items(device, lvt=False):
    drain, gate, source = device["nodes"][:3]
    items = [("s", source)]
    for i in range(int(device.get("nf", 1))):
        items += [("g", gate, device["l"], lvt), ("s", drain if i % 2 == 0 else source)]
    return items


def row_width(items):
    return sum(item[1] if item[0] == "j" else item[2] if item[0] == "g" or len(item) > 2 else STRIP for item in items)


# margin runs the bar past the end gates, which short gates need around their contacts
def gate_bar(placed, edge, y, margin=0.0):
    gates = [p for p in placed if p["kind"] == "g"]
    for gate in gates:
        box(POLY, gate["x1"], edge, gate["x2"], y)
        cbox(LICON, gate["x"], y, 0.17, 0.17)
    x1, x2 = gates[0]["x1"] - margin, gates[-1]["x2"] + margin
    box(POLY, x1, y - 0.165, x2, y + 0.165)
    box(NPC, x1 - 0.1, y - 0.185, x2 + 0.1, y + 0.185)
    hwire(LI, y, x1, x2, 0.17)
    return x1, x2


def end_caps(placed, y0, width, top=True, bottom=True):
    for gate in placed:
        if gate["kind"] == "g":
            if top:
                box(POLY, gate["x1"], y0 + width, gate["x2"], y0 + width + 0.13)
            if bottom:
                box(POLY, gate["x1"], y0 - 0.13, gate["x2"], y0)


# tia halves: common source and cascode
# unit of two fingers: source | cs | drain | cascode | out | cascode | drain | cs | source

cs, cas, src = tia["xmcs"], tia["xmcas"], tia["xsrc"]
assert cs["nf"] == cas["nf"] and cs["w"] == cas["w"] and cs["nf"] % 4 == 0
half_net = {"A": {"in": "pd", "out": "tia_p", "drain": "drain_a"}, "B": {"in": "pdd", "out": "tia_n", "drain": "drain_b"}}
pattern = "ABBA" * (int(cs["nf"]) // 4)
finger_n = cs["w"] / cs["nf"]

items = [("s", "vss")]
for half in pattern:
    nets = half_net[half]
    items += [("g", nets["in"], cs["l"], True), ("s", nets["drain"], DRAIN_STRIP), ("g", "vcas", cas["l"], False),
              ("s", nets["out"]), ("g", "vcas", cas["l"], False), ("s", nets["drain"], DRAIN_STRIP),
              ("g", nets["in"], cs["l"], True), ("s", "vss")]
# out and drain strips carry li alone, to keep their coupling to each other and to the sources low
nrow, nrow_end = finger_row(0, 0, finger_n, items, "n", {net: "top" for net in ("tia_p", "tia_n", "drain_a", "drain_b")})
top_n = finger_n

# nmos gate contacts: inputs below, cascode bars above
# pd runs in met3 and pdd in met1 astride a grounded met2 track, and the pdd gates are contacted below pd,
# so that only their poly passes the pd contacts and their risers pass pd two levels away
bus_pd, bus_pdd = -0.75, -2.15
pdd_contact = -1.2
hwire(MET3, bus_pd, -0.2, nrow_end + 0.2, 0.4)
hwire(MET1, bus_pdd, -0.2, nrow_end + 0.2, 0.4)
for gate in nrow:
    if gate["kind"] != "g":
        continue
    if gate["net"] in ("pd", "pdd"):
        contact = -0.385 if gate["net"] == "pd" else pdd_contact
        box(POLY, gate["x1"], contact - 0.165, gate["x2"], top_n + 0.13)
        poly_contact(gate["x"], contact)
        mcon(gate["x"], contact)
        bus = bus_pd if gate["net"] == "pd" else bus_pdd
        vwire(MET1, gate["x"], bus, contact)
        if bus == bus_pd:
            via1(gate["x"], bus)
            via2(gate["x"], bus)
    else:
        box(POLY, gate["x1"], -0.13, gate["x2"], top_n + 0.22)
box(NPC, -0.1, -0.57, nrow_end + 0.1, -0.2)
box(NPC, -0.1, pdd_contact - 0.185, nrow_end + 0.1, pdd_contact + 0.185)
for strip in nrow:
    if strip["kind"] == "s" and strip["net"].startswith("tia"):
        box(POLY, strip["x1"] - cas["l"], top_n + 0.22, strip["x2"] + cas["l"], top_n + 0.55)
        cbox(LICON, strip["x"], top_n + 0.385, 0.17, 0.17)
box(NPC, -0.1, top_n + 0.2, nrow_end + 0.1, top_n + 0.57)
hwire(LI, top_n + 0.385, -0.6, nrow_end + 0.6, 0.17)

# nmos straps above the row
risers = {}
bus_y = {"drain_a": top_n + 1.1, "drain_b": top_n + 1.7, "vss": top_n + 2.35, "tia_p": top_n + 3.05, "tia_n": top_n + 4.45}
output_shield = top_n + 3.75
bus_width = {"drain_a": 0.4, "drain_b": 0.4, "vss": 0.5, "tia_p": 0.4, "tia_n": 0.4}
# tia_p runs in met3 and tia_n in met1 astride a grounded met2 track, so the risers of one half pass
# the other's bus two levels away
bus_layer = {"tia_p": MET3, "tia_n": MET1}
for net in ("drain_a", "drain_b", "vss"):
    hwire(MET2, bus_y[net], -0.8, nrow_end + 0.8, bus_width[net])
for strip in nrow:
    if strip["kind"] == "s":
        vwire(MET1, strip["x"], top_n - 0.2, bus_y[strip["net"]])
        if strip["net"] == "tia_p":
            via1(strip["x"], bus_y["tia_p"])
            via2(strip["x"], bus_y["tia_p"])
        elif strip["net"] != "tia_n":
            risers.setdefault(strip["net"], []).append(strip["x"])

# nmos substrate taps
for x1 in (-0.8, nrow_end + 0.4):
    tap_strip(x1, 0, x1 + 0.4, top_n, "p")
    vwire(MET1, x1 + 0.2, top_n - 0.2, bus_y["vss"])
    risers["vss"].append(x1 + 0.2)

# pmos sources, vbp bar above
finger_p = src["w"] / src["nf"]
assert src["nf"] % 4 == 0
bottom_p = top_n + 5.3
items = [("s", "vdd")]
for half in "ABBA" * (int(src["nf"]) // 4):
    out = half_net[half]["out"]
    items += [("g", "vbp", src["l"], False), ("s", out), ("g", "vbp", src["l"], False), ("s", "vdd")]
width_p = sum(STRIP if item[0] == "s" else item[2] for item in items)
x0_p = (nrow_end - width_p) / 2
prow, prow_end = finger_row(x0_p, bottom_p, finger_p, items, "p", {"tia_p": "bottom", "tia_n": "bottom"})
top_p = bottom_p + finger_p
for gate in prow:
    if gate["kind"] == "g":
        box(POLY, gate["x1"], bottom_p - 0.13, gate["x2"], top_p + 0.22)
box(POLY, x0_p + STRIP, top_p + 0.22, prow_end - STRIP, top_p + 0.55)
for strip in prow:
    if strip["kind"] == "s" and strip["net"] != "vdd":
        cbox(LICON, strip["x"], top_p + 0.385, 0.17, 0.17)
box(NPC, x0_p + 0.2, top_p + 0.2, prow_end - 0.2, top_p + 0.57)
hwire(LI, top_p + 0.385, x0_p - 0.6, prow_end + 0.6, 0.17)

tap_strip(x0_p - 0.3, top_p + 0.95, prow_end + 0.3, top_p + 1.35, "n")
vdd_p = top_p + 1.15
hwire(MET1, vdd_p, x0_p - 1.0, prow_end + 0.3, 0.5)
box(NWELL, x0_p - 0.5, bottom_p - 0.4, prow_end + 0.5, top_p + 1.6)
for strip in prow:
    if strip["kind"] == "s" and strip["net"] == "vdd":
        vwire(MET1, strip["x"], top_p - 0.2, vdd_p)
    elif strip["kind"] == "s" and strip["net"] == "tia_n":
        vwire(MET1, strip["x"], bus_y["tia_n"], bottom_p + 0.2)
    elif strip["kind"] == "s":
        via1(strip["x"], bottom_p + 0.3)
        via2(strip["x"], bottom_p + 0.3)
        vwire(MET3, strip["x"], bus_y["tia_p"], bottom_p + 0.3, 0.3)

for net, places in risers.items():
    bus_vias(bus_y[net], places)

# loads: rl rows outside, rf of each half folded into two rows whose heads face its clamps
# rows run rl_a, out_b, fb_b, fb_a, out_a, rl_b, so the halves mirror about the bank's middle
rl, rf = tia["xrl"], tia["xrf"]
pitch_r = rl["w"] + 0.8
right_r = prow_end - 0.2
rf_right = right_r - 3.6
fold = dict(rf, l=rf["l"] / 2)
rows_r = [("rl", "A"), ("out", "B"), ("fb", "B"), ("fb", "A"), ("out", "A"), ("rl", "B")]
bank_y = top_p + 2.6
load_top = bank_y + (len(rows_r) - 1) * pitch_r
row_y = {key: bank_y + i * pitch_r for i, key in enumerate(rows_r)}
heads = {}
for key, y in row_y.items():
    if key[0] == "rl":
        heads[key] = res_high_po(right_r - 2.08 - rl["l"], y, rl)
    else:
        heads[key] = res_high_po(rf_right - 2.08 - fold["l"], y, fold)
rf_left = rf_right - 4.16 - fold["l"]
bank_left = min(rf_left, right_r - 4.16 - rl["l"])
for half in "AB":
    x = heads["out", half][0][0]
    low, high = sorted((row_y["out", half], row_y["fb", half]))
    box(LI, x - 1.08, low, x + 1.08, high)
for layer in (RPM, PSDM):
    box(layer, rf_left - 0.2, bank_y - rl["w"] / 2 - 0.2, rf_right + 0.2, load_top + rl["w"] / 2 + 0.2)

# out heads to the output buses
out_x = {"tia_n": right_r + 0.7, "tia_p": right_r + 2.2}
for net, x in out_x.items():
    hwire(bus_layer[net], bus_y[net], x0_p - 0.2, x + 0.2, bus_width[net])
    vwire(MET2, x, bus_y[net] - 0.25, load_top + 0.5, 0.4)
    (via2 if net == "tia_p" else via1)(x, bus_y[net])
for (name, half), (left, right) in heads.items():
    if name != "fb":
        net = half_net[half]["out"]
        hwire(MET1, right[1], right[0], out_x[net] + 0.2, 0.3)
        via1(out_x[net], right[1])

# overload clamps between each rf's heads, diode gates contacted on the outer sides
clamp_up, clamp_down = tia["xclampup"], tia["xclampdown"]
clamp_x = rf_right + 2.5
for half, net in (("A", "fbp"), ("B", "fbn")):
    out_y, fb_y = row_y["out", half], row_y["fb", half]
    side = 1 if out_y > fb_y else -1
    middle = (out_y + fb_y) / 2
    out_strip, fb_strip = middle + side * 0.275, middle - side * 0.275
    for device, x, angle, mirror in ((clamp_up, clamp_x - 0.3, 90, False), (clamp_down, clamp_x + 0.3, 90, True)):
        if side > 0:
            angle, mirror = 270, not mirror
        gate_net = "out" if device["nodes"][1] == "out" else "fb"
        width = device["w"]
        with frame(x, middle + side * 0.475, angle, mirror):
            items = [("s", "out"), ("g", gate_net, device["l"], True), ("s", "fb")]
            placed, _ = finger_row(0, 0, width, items, "n")
            end_caps(placed, 0, width, top=False)
            gate = placed[1]
            pad = width + 0.385
            box(POLY, gate["x1"], width, gate["x2"], pad)
            poly_contact(gate["x"], pad)
            strip = placed[0] if gate_net == "out" else placed[2]
            box(LI, strip["x"] - 0.085, width / 2, strip["x"] + 0.085, pad + 0.085)
            box(LI, min(strip["x"], gate["x"]) - 0.085, pad - 0.175, max(strip["x"], gate["x"]) + 0.085, pad + 0.175)
    cbox(NSDM, clamp_x, middle, 2.85, 1.2)
    cbox(LVTN, clamp_x, middle, 2.96, 0.51)

    # each device has its own drops, because a strip bar across both would run beside the other net
    for x in (clamp_x - 1.07, clamp_x + 1.07):
        vwire(MET1, x, out_y, out_strip)
        vwire(MET1, x, fb_strip, fb_y)
    fb_head = heads["fb", half][1]
    hwire(MET1, fb_y, fb_head[0], clamp_x + 1.2, 0.3)
    label(MET1, fb_head[0], fb_y, net)

# output capacitors over the bank, mirrored about the centre line, bottom plates on the top guard
cl = tia["xcl"]
centre = nrow_end / 2
top_guard = load_top - pitch_r / 2
mim_y = top_guard - 0.27 - cl["l"]
for half, x1 in (("A", centre - 0.9 - cl["w"]), ("B", centre + 0.9)):
    cap_mim(x1, mim_y, cl)
    for x in (x1 + 1.0, x1 + cl["w"] - 1.0):
        via1(x, top_guard)
    net = half_net[half]["out"]
    tab_x = centre + (7.2 if half == "B" else -3.6)
    vwire(MET4, tab_x, bus_y[net], mim_y + 0.5, 0.6)
    via3(tab_x, bus_y[net])
    cbox(MET3, tab_x, bus_y[net], 0.5, 0.5)
    if net == "tia_n":
        via2(tab_x, bus_y[net])
        via1(tab_x, bus_y[net])

# supplies and bias ends
vss_x = x0_p - 1.25
hwire(MET2, bus_y["vss"], vss_x - 0.2, nrow_end + 0.8, bus_width["vss"])
out_guard = (out_x["tia_n"] + out_x["tia_p"]) / 2
hwire(MET2, output_shield, vss_x, out_guard + 0.25, 0.6)
vwire(MET2, out_guard, output_shield, load_top + 0.5, 0.5)

# grounded guards in met1 between the resistors, stopped short of the folds and the clamps
# the middle one carries the clamps' substrate tap instead of its own contacts past the folds
middle_gap = len(rows_r) // 2 - 1
for gap in range(len(rows_r) - 1):
    guard_y = bank_y + (gap + 0.5) * pitch_r
    folded = rows_r[gap][1] == rows_r[gap + 1][1] and rows_r[gap][0] != "rl" and rows_r[gap + 1][0] != "rl"
    left = rf_left + 2.5 if folded else bank_left - 2.0
    right = rf_right - 0.1 if folded else right_r - 0.1
    hwire(MET1, guard_y, vss_x - 0.16, right, 0.3)
    via1(vss_x, guard_y)
    hwire(LI, guard_y, left, right, 0.17)
    for x in (left + 0.5, (left + right) / 2, right - 0.4):
        if x < rf_right or gap != middle_gap:
            mcon(x, guard_y)

# clamps' substrate tap
guard_y = bank_y + (middle_gap + 0.5) * pitch_r
tap_strip(rf_right + 0.8, guard_y - 0.2, right_r - 0.1, guard_y + 0.2, "p")

# rl's vdd heads fed from a riser left of the capacitors' via rows
vdd_x = centre - 0.9 - cl["w"] - 0.8
vwire(MET2, vdd_x, vdd_p, heads["rl", "B"][0][1], 0.4)
via1(vdd_x, vdd_p)
for half in "AB":
    head = heads["rl", half][0]
    hwire(MET1, head[1], vdd_x, head[0], 0.4)
    via1(vdd_x, head[1])

hwire(LI, top_n + 0.385, -1.7, 0, 0.17)
mcon(-1.5, top_n + 0.385)
label(MET1, -1.5, top_n + 0.385, "vcas")
mcon(x0_p - 0.45, top_p + 0.385)
label(MET1, x0_p - 0.45, top_p + 0.385, "vbp")
label(MET1, x0_p - 0.6, vdd_p, "vdd")
label(MET2, vss_x, bus_y["vss"], "vss")
label(MET3, 0, bus_pd, "pd")
label(MET1, 0, bus_pdd, "pdd")
for net, x in out_x.items():
    label(MET2, x, bus_y[net], net)

# balance_gm: vbp stacks, one diffusion each, in the vdd well
bias, ncas = chain(gm, "xbias", "vdd")
tail_chain, tail = chain(gm, "xtail", "vdd")
source_a, mirror = chain(gm, "xsourcea", "vdd")
source_b, ota_out = chain(gm, "xsourceb", "vdd")
stack_rows = [
    [("s", tail)] + stack_items(gm, tail_chain[::-1], "vbp") + [("s", "vdd")] + stack_items(gm, bias, "vbp") + [("s", ncas)],
    [("s", "vdd")] + stack_items(gm, source_a, "vbp") + [("s", mirror)],
    [("s", "vdd")] + stack_items(gm, source_b, "vbp") + [("s", ota_out)],
]
finger_s = gm[bias[0]]["w"]
pitch_s = finger_s + 2.0
stack_x, stack_y = out_x["tia_p"] + 3.4, 2.6
stack_pins = {}
with frame(stack_x, stack_y):
    ends = []
    for k, items in enumerate(stack_rows):
        y0 = k * pitch_s
        placed, end = finger_row(0, y0, finger_s, items, "p")
        ends.append(end)
        end_caps(placed, y0, finger_s, bottom=False)
        gate_bar(placed, y0, y0 - 0.385)
        hwire(LI, y0 - 0.385, -0.55, placed[1]["x1"], 0.17)
        mcon(-0.4, y0 - 0.385)
        via1(-0.4, y0 - 0.385)
        tap_strip(-0.2, y0 + finger_s + 0.4, end + 0.2, y0 + finger_s + 0.8, "n")
        hwire(MET1, y0 + finger_s + 0.6, -1.3, end + 0.2, 0.4)
        via1(-1.1, y0 + finger_s + 0.6)
        for strip in placed:
            if strip["kind"] == "s" and strip["net"] == "vdd":
                vwire(MET1, strip["x"], y0 + finger_s - 0.2, y0 + finger_s + 0.6)
            elif strip["kind"] == "s":
                rise = y0 + (1.0 if strip is placed[0] else 2.0)
                via1(strip["x"], rise)
                stack_pins[strip["net"]] = (strip["x"], rise)
    width_stacks = max(ends)
    top_stacks = (len(stack_rows) - 1) * pitch_s + finger_s + 0.8
    vwire(MET2, -0.4, -0.385, (len(stack_rows) - 1) * pitch_s - 0.385, 0.32)
    vwire(MET2, -1.1, finger_s + 0.6, top_stacks - 0.2, 0.4)
    box(NWELL, -1.6, -0.9, width_stacks + 0.6, top_stacks + 0.3)
    stack_pins = {net: world(*place) for net, place in stack_pins.items()}

# balance_gm: sink pair upright, sharing one gate poly, cascodes below it
sink_a, sink_b = gm["xsinka"], gm["xsinkb"]
fold_a, fold_b = sink_a["nodes"][0], sink_b["nodes"][0]
sink_x, sink_y, sink_gap = stack_x + width_stacks + 1.9, 3.0, 1.5
length_k = sink_a["l"] + 2 * STRIP
for device, x in ((sink_a, sink_x + sink_a["w"]), (sink_b, sink_x + sink_a["w"] + sink_gap + sink_b["w"])):
    with frame(x, sink_y, 90):
        finger_row(0, 0, device["w"], [("s", device["nodes"][0]), ("g", mirror, device["l"], False), ("s", "vss")], "n")
sink_right = sink_x + sink_a["w"] + sink_gap + sink_b["w"]
box(POLY, sink_x - 0.13, sink_y + STRIP, sink_right + 0.13, sink_y + STRIP + sink_a["l"])
bridge_x = sink_x + sink_a["w"] + sink_gap / 2
mirror_y = stack_pins[mirror][1]
poly_contact(bridge_x, mirror_y)
mcon(bridge_x, mirror_y)
via1(bridge_x, mirror_y)
fold_y = sink_y + STRIP / 2

cas_a, cas_b = gm["xcasa"], gm["xcasb"]
cas_y = -0.6
with frame(sink_x + 0.6, cas_y):
    placed_a, _ = finger_row(0, 0, cas_a["w"], [("s", mirror), ("g", ncas, cas_a["l"], False), ("s", fold_a)], "n")
    end_caps(placed_a, 0, cas_a["w"], top=False)
    cas_pins = {"a_mirror": world(placed_a[0]["x"], 0), "a_gate": world(placed_a[1]["x"], 0), "a_fold": world(placed_a[2]["x"], 0)}
with frame(sink_right - 0.6, cas_y, 0):
    placed_b, _ = finger_row(-(2 * STRIP + cas_b["l"]), 0, cas_b["w"], [("s", fold_b), ("g", ncas, cas_b["l"], False), ("s", ota_out)], "n")
    end_caps(placed_b, 0, cas_b["w"], top=False)
    cas_pins.update({"b_fold": world(placed_b[0]["x"], 0), "b_gate": world(placed_b[1]["x"], 0), "b_out": world(placed_b[2]["x"], 0)})
cas_top = cas_y + cas_a["w"]
for side in "ab":
    x = cas_pins[side + "_gate"][0]
    box(POLY, x - 0.5, cas_top, x + 0.5, cas_top + 0.6)
    cbox(LICON, x, cas_top + 0.4, 0.17, 0.17)
    cbox(NPC, x, cas_top + 0.4, 0.37, 0.37)
    cbox(LI, x, cas_top + 0.4, 0.17, 0.35)
    mcon(x, cas_top + 0.4)
    via1(x, cas_top + 0.4)
    vwire(MET2, x, cas_top + 0.4, stack_pins[ncas][1], 0.32)
    fold = cas_pins[side + "_fold"][0]
    vwire(MET1, fold, cas_top - 0.2, fold_y)
ncas_y = stack_pins[ncas][1]
hwire(MET2, ncas_y, stack_pins[ncas][0], sink_right + 2.2, 0.32)

# casbias diode beside the sinks
casbias = gm["xcasbias"]
with frame(sink_right + 1.5 + casbias["w"], sink_y, 90):
    placed_c, _ = finger_row(0, 0, casbias["w"], [("s", ncas), ("g", ncas, casbias["l"], False), ("s", "vss")], "n")
    end_caps(placed_c, 0, casbias["w"])
    box(POLY, STRIP, -0.6, STRIP + casbias["l"], 0)
    gate_pad = world(STRIP + 0.3, -0.35)
bias_x = sink_right + 1.5 + casbias["w"] / 2
poly_contact(*gate_pad)
mcon(*gate_pad)
vwire(MET1, gate_pad[0], fold_y, gate_pad[1])
hwire(MET1, fold_y, bias_x, gate_pad[0])
via1(bias_x, fold_y)
vwire(MET2, bias_x, fold_y, ncas_y, 0.32)

# balance_gm: input pair in common centroid, in its own well tied to tail
inp, inn = gm["xinp"], gm["xinn"]
pair_net = {"A": (inp["nodes"][1], inp["nodes"][0]), "B": (inn["nodes"][1], inn["nodes"][0])}
assert inp["nf"] == inn["nf"] and inp["nf"] % 4 == 0
finger_i = inp["w"] / inp["nf"]
pair_x, pair_top = stack_x + 0.6, -5.6
pair_y = pair_top - finger_i
items = [("s", tail)]
for half in "ABBA" * (int(inp["nf"]) // 4):
    gate, drain = pair_net[half]
    items += [("g", gate, inp["l"], False), ("s", drain), ("g", gate, inp["l"], False), ("s", tail)]
pair, pair_end = finger_row(pair_x, pair_y, finger_i, items, "p")
for i, strip in enumerate(pair):
    if strip["kind"] == "s" and strip["net"] != tail:
        gate = pair[i - 1]
        top_side = gate["net"] == pair_net["A"][0]
        edge = pair_top if top_side else pair_y
        bar = edge + (0.385 if top_side else -0.385)
        for side_gate in (gate, pair[i + 1]):
            box(POLY, side_gate["x1"], edge, side_gate["x2"], bar)
        box(POLY, gate["x1"], bar - 0.165, pair[i + 1]["x2"], bar + 0.165)
        cbox(LICON, strip["x"], bar, 0.17, 0.17)
        box(POLY, gate["x1"], pair_y - 0.13, gate["x2"], pair_top + 0.13)
        box(POLY, pair[i + 1]["x1"], pair_y - 0.13, pair[i + 1]["x2"], pair_top + 0.13)
for y in (pair_top + 0.385, pair_y - 0.385):
    box(NPC, pair_x + 0.2, y - 0.185, pair_end - 0.2, y + 0.185)
    hwire(LI, y, pair_x - 0.6, pair_end + 0.6, 0.17)
pair_bus = {tail: pair_top + 1.0, fold_b: pair_top + 1.7, fold_a: pair_top + 2.4}
for net, y in pair_bus.items():
    reach = max(pair_end, cas_pins["a_fold"][0], cas_pins["b_fold"][0]) + 0.3
    hwire(MET2, y, pair_x - 0.8, pair_end + 0.2 if net == tail else reach, 0.4)
tap_strip(pair_x - 0.2, pair_y - 1.15, pair_end + 0.2, pair_y - 0.75, "n")
pair_risers = {}
for strip in pair:
    if strip["kind"] == "s":
        low = pair_y - 0.95 if strip["net"] == tail else pair_top - 0.2
        vwire(MET1, strip["x"], low, pair_bus[strip["net"]])
        pair_risers.setdefault(strip["net"], []).append(strip["x"])
for net, places in pair_risers.items():
    bus_vias(pair_bus[net], places)
box(NWELL, pair_x - 0.6, pair_y - 1.5, pair_end + 0.6, pair_top + 0.5)

# balance_gm: cascodes on pd and pdd, mirrored about the centre line
mcc, mdc, mrc, mrcd = gm["xmcc"], gm["xmdc"], gm["xmrc"], gm["xmrcd"]
mc, md, replica = gm["xmc"], gm["xmd"], gm["xreplica"]
for one, other in ((mcc, mdc), (mrc, mrcd)):
    assert (one["w"], one["l"], one["nf"]) == (other["w"], other["l"], other["nf"]) and one["nf"] % 2 == 0
assert md["nf"] == replica["nf"] == 1 and md["w"] == replica["w"]
hold, md_gate, dummy_gate = mc["nodes"][1], md["nodes"][1], replica["nodes"][1]
vcp, vcr = mcc["nodes"][1], mrc["nodes"][1]
mc_drain, md_drain, mr_drain = mcc["nodes"][2], mdc["nodes"][2], mrc["nodes"][2]
row_top = -3.55
collect_y = row_top + 0.35
drain_y, vcr_y, source_y, vcp_y, dummy_y = -8.4, -8.95, -9.5, -10.05, -10.6
md_gate_y = source_y


def strips(placed, net):
    return [p["x"] for p in placed if p["kind"] == "s" and p["net"] == net]


width_r, width_c = row_width(finger_items(mrc)), row_width(finger_items(mcc))
cascode_x = {"xmrc": centre - 0.7 - width_r, "xmcc": centre - 1.9 - width_r - width_c}
cascode_x["xmrcd"] = 2 * centre - cascode_x["xmrc"] - width_r
cascode_x["xmdc"] = 2 * centre - cascode_x["xmcc"] - width_c
rows, bottoms = {}, {}
for name, x0 in cascode_x.items():
    device = gm[name]
    finger = device["w"] / device["nf"]
    bottoms[name] = row_top - finger
    ends = {device["nodes"][0]: "top", device["nodes"][2]: "bottom"}
    rows[name], _ = finger_row(x0, bottoms[name], finger, finger_items(device), "p", ends)
    end_caps(rows[name], bottoms[name], finger, bottom=False)

# drains gathered above the row, one riser each to pd and pdd
for net, bus, names in (("pd", bus_pd, ("xmcc", "xmrc")), ("pdd", bus_pdd, ("xmdc", "xmrcd"))):
    drains = sorted(x for name in names for x in strips(rows[name], net))
    for x in drains:
        vwire(MET1, x, row_top - 0.2, collect_y)
        if bus == bus_pd:
            via1(x, collect_y)
    riser = min(drains, key=lambda x: abs(x - centre))
    if bus == bus_pd:
        hwire(MET2, collect_y, drains[0] - 0.16, drains[-1] + 0.16, 0.32)
        via2(riser, collect_y)
        vwire(MET3, riser, collect_y, bus, 0.3)
    else:
        hwire(MET1, collect_y, drains[0] - 0.13, drains[-1] + 0.13)
        vwire(MET1, riser, collect_y, bus)

# gates: one vcr bar under both range cascodes, vcp joined below the row
bar_r = bottoms["xmrc"] - 0.385
gate_bar(rows["xmrc"] + rows["xmrcd"], bottoms["xmrc"], bar_r, 0.1)
mcon(centre, bar_r)
via1(centre, vcr_y)
vwire(MET1, centre, vcr_y, bar_r)
drops = []
for name in ("xmcc", "xmdc"):
    bar = bottoms[name] - 0.385
    gate_bar(rows[name], bottoms[name], bar, 0.1)
    x = strips(rows[name], gm[name]["nodes"][0])[0]
    mcon(x, bar)
    vwire(MET1, x, vcp_y, bar)
    drops.append(x)
hwire(MET1, vcp_y, drops[0] - 0.13, drops[1] + 0.13)
via1(drops[1], vcp_y)

# cascode sources, the range cascodes' down over the range source
for name, y in (("xmcc", drain_y), ("xmdc", drain_y), ("xmrc", source_y), ("xmrcd", source_y)):
    xs = strips(rows[name], gm[name]["nodes"][2])
    for x in xs:
        vwire(MET1, x, bottoms[name] + 0.2, y)
        if name != "xmrcd":
            via1(x, y)
    if name == "xmrc":
        hwire(MET2, y, xs[0] - 0.16, xs[-1] + 0.16, 0.32)
    elif name == "xmrcd":
        hwire(MET1, y, xs[0] - 0.13, xs[-1] + 0.13)
mr_spine = strips(rows["xmrc"], mr_drain)[1]
vss_spine = strips(rows["xmrcd"], "vss")[1]
via1(vss_spine, source_y)

# mc beside its cascode
finger_c = mc["w"] / mc["nf"]
mc_x = cascode_x["xmcc"] - 0.6 - row_width(finger_items(mc))
mc_bottom = row_top - finger_c
mc_row, _ = finger_row(mc_x, mc_bottom, finger_c, finger_items(mc), "p")
end_caps(mc_row, mc_bottom, finger_c, bottom=False)
mc_bar = mc_bottom - 0.385
gate_bar(mc_row, mc_bottom, mc_bar, 0.1)
mc_drain_x = strips(mc_row, mc_drain)[0]
via1(mc_drain_x, drain_y)
hwire(MET2, drain_y, mc_drain_x - 0.16, strips(rows["xmcc"], mc_drain)[-1] + 0.16, 0.32)
mc_sources = strips(mc_row, mc["nodes"][2])
source_join = mc_bar - 0.45
for x in mc_sources:
    vwire(MET1, x, mc_bottom + 0.2, source_join)
hwire(MET1, source_join, mc_sources[0] - 0.13, mc_sources[-1] + 0.13)

# md and the replica beside md's cascode, gate contacts under the gates
md_x = cascode_x["xmdc"] + width_c + 0.6
md_bottom = row_top - md["w"]
md_row, md_end = finger_row(md_x, md_bottom, md["w"], finger_items(md)[::-1], "p")
rep_row, rep_end = finger_row(md_end + 0.6, md_bottom, replica["w"], finger_items(replica)[::-1], "p")
pad_y = md_bottom - 0.385
for placed in (md_row, rep_row):
    end_caps(placed, md_bottom, md["w"], bottom=False)
    gate = placed[1]
    box(POLY, gate["x1"], pad_y - 0.165, gate["x2"], md_bottom)
    poly_contact(gate["x"], pad_y)
    mcon(gate["x"], pad_y)
md_pad, rep_pad = md_row[1]["x"], rep_row[1]["x"]
md_drain_x, md_source_x = md_row[0]["x"], md_row[2]["x"]
rep_drain_x, rep_source_x = rep_row[0]["x"], rep_row[2]["x"]
vwire(MET1, md_drain_x, drain_y, md_bottom + 0.2)
via1(md_drain_x, drain_y)
hwire(MET2, drain_y, strips(rows["xmdc"], md_drain)[0] - 0.16, md_drain_x + 0.16, 0.32)
vwire(MET1, md_pad, md_gate_y, pad_y)
via1(md_pad, md_gate_y)
vwire(MET1, rep_drain_x, dummy_y, md_bottom + 0.2)
hwire(MET1, pad_y, rep_drain_x, rep_pad)
via1(rep_drain_x, dummy_y)
box(NWELL, mc_x - 0.4, mc_bottom - 0.3, rep_end + 0.4, row_top + 0.3)
box(PSDM, mc_x - 0.125, mc_bottom - 0.125, rep_end + 0.125, row_top + 0.125)

# balance_gm: range source on its side under the cascodes, gate bar on the left
mr = gm["xmr"]
finger_m = mr["w"] / mr["nf"]
items_m = finger_items(mr)
mr_top = -10.95
mr_bottom = mr_top - row_width(items_m)
mr_right = centre + finger_m / 2
with frame(mr_right, mr_bottom, 90):
    placed_m, _ = finger_row(0, 0, finger_m, items_m, "p")
    end_caps(placed_m, 0, finger_m, top=False)
    gate_bar(placed_m, finger_m, finger_m + 0.385, 0.1)
    mr_strips = [(world(p["x"], 0)[1], p["net"]) for p in placed_m if p["kind"] == "s"]
mr_bar = mr_right - finger_m - 0.385
mr_source_x = mr_right - 1.6
for y, net in mr_strips:
    via1(mr_spine if net == mr_drain else mr_source_x, y)
vwire(MET2, mr_spine, mr_strips[1][0], source_y, 0.32)
vwire(MET2, mr_source_x, mr_strips[0][0], mr_strips[-1][0], 0.32)
tap_strip(mr_right + 0.4, mr_bottom + 0.4, mr_right + 0.8, mr_top - 0.4, "n")
box(NWELL, mr_bar - 0.2, mr_bottom - 0.3, mr_right + 1.0, mc_bottom - 0.2)

# hold reaches mc and the range source through li, and leaves in met3
hwire(LI, mc_bar, mc_row[1]["x1"], mr_bar + 0.085, 0.17)
vwire(LI, mr_bar, mr_top - 0.5, mc_bar + 0.085, 0.17)
hold_tap = (mr_bar, vcp_y - 0.7)
mcon(*hold_tap)
via1(*hold_tap)
via2(*hold_tap)

# mc's degeneration under mc
rmc = gm["xrmc"]
rmc_top = -12.8
source_head, rmc_vdd = res_chain(mc_sources[0], rmc_top, rmc, 0.6)
for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.095)):
    box(layer, mc_sources[0] - 0.175 - margin, rmc_top - rmc["l"] / segments(rmc["l"], 11.0) - 2.08 - margin, rmc_vdd[0] + 0.175 + margin, rmc_top + 2.08 + margin)
vwire(MET1, source_head[0], source_head[1], source_join)

# bleed sink beside the range source, drains joined to the range source's drain spine
bleed = gm["xbleed"]
finger_b = bleed["w"] / bleed["nf"]
items_b = finger_items(bleed)
bleed_right = mr_bar - 0.2 - 0.34 - 0.3
with frame(bleed_right, mr_bottom, 90):
    placed_b, _ = finger_row(0, 0, finger_b, items_b, "n")
    end_caps(placed_b, 0, finger_b, top=False)
    gate_bar(placed_b, finger_b, finger_b + 0.385)
    bleed_strips = [(world(p["x"], 0)[1], p["net"]) for p in placed_b if p["kind"] == "s"]
bleed_bar = bleed_right - finger_b - 0.385
bleed_drain_x, bleed_vss_x = bleed_right - 0.7, bleed_right - finger_b + 0.7
for y, net in bleed_strips:
    via1(bleed_drain_x if net == mr_drain else bleed_vss_x, y)
bleed_top = mr_bottom + row_width(items_b)
junction_y = min((y for y, net in mr_strips if net == mr_drain and y > bleed_top), key=lambda y: y - bleed_top)
vwire(MET2, bleed_drain_x, bleed_strips[1][0], junction_y, 0.32)
hwire(MET2, junction_y, bleed_drain_x - 0.16, mr_spine, 0.32)
bleed_tap = bleed_bar - 0.65
tap_strip(bleed_tap - 0.2, mr_bottom, bleed_tap + 0.2, bleed_top, "p")

# accumulation capacitor right of the range source, in its own well on vss
cmr = gm["xcmr"]
finger_a = cmr["w"] / cmr["nf"]
cap_right = mr_right + 3.4 + finger_a
with frame(cap_right, mr_bottom, 90):
    placed_a, cap_length = finger_row(0, 0, finger_a, finger_items(cmr), "p")
    end_caps(placed_a, 0, finger_a, top=False)
    gate_bar(placed_a, finger_a, finger_a + 0.385, 0.1)
    cap_strips = [world(p["x"], 0)[1] for p in placed_a if p["kind"] == "s"]
cap_top = mr_bottom + cap_length
cap_bar = cap_right - finger_a - 0.385
strap_y = min((y for y, net in mr_strips if net == mr_drain), key=lambda y: abs(y - (mr_bottom + cap_top) / 2))
mcon(cap_bar, strap_y)
via1(cap_bar, strap_y)
via1(mr_right - 0.6, strap_y)
hwire(MET2, strap_y, mr_right - 0.76, cap_bar + 0.16, 0.32)
cap_tap = cap_right + 0.6
tap_strip(cap_tap - 0.2, mr_bottom, cap_tap + 0.2, cap_top, "n")
for y in cap_strips:
    hwire(MET1, y, cap_right - 0.2, cap_tap)
box(NWELL, cap_bar - 0.5, mr_bottom - 0.3, cap_tap + 0.5, cap_top + 0.3)

# md, replica and range source resistors, vdd heads on one line
rmd, rreplica, rmr = gm["xrmd"], gm["xrreplica"], gm["xrmr"]
bank_top = -13.8
md_head, md_vdd = res_chain(md_source_x, bank_top, rmd, 0.6)
rep_head, rep_vdd = res_chain(rep_source_x, bank_top, rreplica, 0.6)
vwire(MET1, md_source_x, md_head[1], md_bottom + 0.2)
vwire(MET1, rep_source_x, rep_head[1], md_bottom + 0.2)

# range source resistor laid flat, because two upright segments this wide reach the diffusion to the right
rmr_part = dict(rmr, l=rmr["l"] / 2)
rmr_x = rep_vdd[0] + rreplica["w"] / 2 + 0.52 + 2.08
rmr_upper = bank_top + 2.08 - rmr["w"] / 2
rmr_lower = rmr_upper - rmr["w"] - 0.9
rmr_vdd, rmr_join = res_high_po(rmr_x, rmr_upper, rmr_part)
rmr_source, _ = res_high_po(rmr_x, rmr_lower, rmr_part)
box(LI, rmr_join[0] - 1.08, rmr_lower, rmr_join[0] + 1.08, rmr_upper)
box(MET1, rmr_join[0] - 1.03, rmr_lower, rmr_join[0] + 1.03, rmr_upper)
bank_right = rmr_x + rmr_part["l"] + 2.08
bank_bottom = bank_top - max(d["l"] / segments(d["l"], 11.0) for d in (rmd, rreplica)) - 2.08
for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.095)):
    box(layer, md_source_x - 0.175 - margin, bank_bottom - margin, bank_right + margin, bank_top + 2.08 + margin)
vdd_bank_y = md_vdd[1]
for x in (mr_right + 0.6, md_vdd[0], rep_vdd[0], rmr_vdd[0]):
    via1(x, vdd_bank_y)
hwire(MET2, vdd_bank_y, mr_right + 0.44, rmr_vdd[0] + 0.16, 0.32)
mr_source_y = vdd_bank_y - 0.75
hwire(MET2, mr_source_y, mr_source_x - 0.16, rmr_source[0] + 0.16, 0.32)
vwire(MET2, rmr_source[0], mr_source_y + 0.16, rmr_source[1], 0.32)
via1(*rmr_source)

# md source capacitor below the flat resistor, its bottom plate on the range source's vdd riser
cms = gm["xcms"]
cms_x, cms_top = md_source_x - 0.5, rmr_lower - rmr["w"] / 2 - 1.5
cms_right, cms_bottom = cms_x + cms["w"], cms_top - cms["l"]
cms_tab = mr_source_y - 1.0
vwire(MET1, md_source_x, cms_tab, md_head[1])
via1(md_source_x, cms_tab)
mim_tab(md_source_x, cms_tab, cms_top - 0.3)
cms_row = cap_mim(cms_x, cms_bottom, cms, "bottom")
hwire(MET2, cms_row, mr_right + 0.44, cms_x, 0.37)
via1(mr_right + 0.6, cms_row)

# vdd guard on the bottom plate
# the top plate and its tab are ringed in met4 and floored in met3, because at fast every 0.1 fF
# from md's source to the substrate adds about 0.1 uA/V of supply sensitivity
box(MET3, cms_x - 0.9, cms_bottom - 0.9, cms_right + 0.9, cms_top + 0.9)
box(MET3, md_source_x - 1.25, cms_top, md_source_x + 1.25, cms_tab - 0.55)
box(MET4, cms_x - 0.8, cms_bottom - 0.8, cms_right + 0.8, cms_bottom - 0.3)
box(MET4, cms_x - 0.8, cms_bottom - 0.8, cms_x - 0.3, cms_top + 0.8)
box(MET4, cms_right + 0.3, cms_bottom - 0.8, cms_right + 0.8, cms_top + 0.8)
box(MET4, cms_x - 0.8, cms_top + 0.3, md_source_x - 0.7, cms_top + 0.8)
box(MET4, md_source_x + 0.7, cms_top + 0.3, cms_right + 0.8, cms_top + 0.8)
for side in (-1, 1):
    box(MET3, md_source_x + side * 0.55, cms_tab - 0.55, md_source_x + side * 0.85, cms_tab + 0.25)
    box(MET4, md_source_x + side * 0.7, cms_top + 0.3, md_source_x + side * 1.2, cms_tab)
for x in (cms_x - 0.55, cms_right + 0.55):
    for y in (cms_bottom - 0.55, cms_top + 0.55):
        via3(x, y)

# balance_gm: replica sink, one vbn copy over the others in parallel
replica_sinks = sorted(n for n in gm if n.startswith("xreplicasink"))
sinks_r = [n for n in replica_sinks if gm[n]["nodes"][0] == dummy_gate]
parallel = [n for n in replica_sinks if n not in sinks_r]
foot, vbn = gm[sinks_r[0]]["nodes"][2], gm[sinks_r[0]]["nodes"][1]
items = [("s", dummy_gate), ("g", vbn, gm[sinks_r[0]]["l"], False), ("s", foot)]
for i, name in enumerate(parallel):
    items += [("g", vbn, gm[name]["l"], False), ("s", "vss" if i % 2 == 0 else foot)]
finger_r = gm[sinks_r[0]]["w"]
rep_x, rep_top = stack_x + 1.6, -18.6
rep_bottom = rep_top - finger_r
rep, rep_end = finger_row(rep_x, rep_bottom, finger_r, items, "n")
end_caps(rep, rep_bottom, finger_r, bottom=False)
gate_bar(rep, rep_bottom, rep_bottom - 0.385)
foot_y = rep_top + 0.6
rep_vss = [p["x"] for p in rep if p["kind"] == "s" and p["net"] == "vss"]
feet = [p["x"] for p in rep if p["kind"] == "s" and p["net"] == foot]
for x in feet:
    vwire(MET1, x, rep_top - 0.2, foot_y)
    via1(x, foot_y)
hwire(MET2, foot_y, feet[0] - 0.16, feet[-1] + 0.16, 0.32)
vwire(MET1, rep[0]["x"], rep_top - 0.2, foot_y)
via1(rep[0]["x"], foot_y)
vwire(MET2, rep[0]["x"], foot_y, dummy_y, 0.32)
vss_low = rep_bottom - 0.85
for x in rep_vss:
    vwire(MET1, x, vss_low, rep_bottom + 0.2)
hwire(MET1, vss_low, rep_vss[0] - 0.13, rep_vss[-1] + 0.13)
vbn_pad = (feet[0], rep_bottom - 0.385)
mcon(*vbn_pad)

# freeze inverters and the hold switches, gates shared across the rows
inv_n, inv_p = gm["xfreezen"], gm["xfreezep"]
del_n, del_p = gm["xdelayn"], gm["xdelayp"]
sw_n, sw_p = gm["xswitchn"], gm["xswitchp"]
freeze, freeze_b, freeze_d = inv_n["nodes"][1], inv_n["nodes"][0], del_n["nodes"][0]
logic_x = rep_end + 2.1
p_bottom, n_top = -21.0, -23.0
inverters = [("s", freeze_b), ("g", freeze, inv_n["l"], False), ("s", "vdd", 0.8), ("g", freeze_b, del_n["l"], False), ("s", freeze_d)]
p_inv, p_end = finger_row(logic_x, p_bottom, inv_p["w"], inverters, "p")
inverters[2] = ("s", "vss", 0.8)
n_inv, _ = finger_row(logic_x, n_top - inv_n["w"], inv_n["w"], inverters, "n")
switch_x = p_end + 0.8
p_sw, sw_end = finger_row(switch_x, p_bottom, sw_p["w"], [("s", ota_out), ("g", sw_p["nodes"][1], sw_p["l"], False), ("s", hold)], "p")
n_sw, _ = finger_row(switch_x, n_top - sw_n["w"], sw_n["w"], [("s", ota_out), ("g", sw_n["nodes"][1], sw_n["l"], False), ("s", hold)], "n")
n_bottom = n_top - inv_n["w"]
top_pad, bottom_pad = p_bottom + inv_p["w"] + 0.385, n_bottom - 0.385
for gate_p, gate_n in ((p_inv[1], n_inv[1]), (p_inv[3], n_inv[3])):
    box(POLY, gate_p["x1"], n_bottom - 0.13, gate_p["x2"], p_bottom + inv_p["w"] + 0.13)
box(POLY, p_inv[1]["x1"], p_bottom + inv_p["w"], p_inv[1]["x2"], top_pad)
box(POLY, n_inv[3]["x1"], bottom_pad, n_inv[3]["x2"], n_bottom)
box(POLY, p_sw[1]["x1"], p_bottom - 0.13, p_sw[1]["x2"], top_pad)
box(POLY, n_sw[1]["x1"], bottom_pad, n_sw[1]["x2"], n_top + 0.13)
for x, y in ((p_inv[1]["x"], top_pad), (p_sw[1]["x"], top_pad), (n_inv[3]["x"], bottom_pad), (n_sw[1]["x"], bottom_pad)):
    poly_contact(x, y)
    mcon(x, y)
for column in (p_inv[0], p_inv[4], p_sw[0], p_sw[2]):
    vwire(MET1, column["x"], n_top - 0.2, p_bottom + 0.2)
freeze_b_y = n_bottom - 0.9
vwire(MET1, p_inv[0]["x"], freeze_b_y, n_top - 0.2)
via1(p_inv[0]["x"], freeze_b_y)
hwire(MET2, freeze_b_y, p_inv[0]["x"], n_sw[1]["x"], 0.32)
for x in (n_inv[3]["x"], n_sw[1]["x"]):
    via1(x, freeze_b_y)
    vwire(MET1, x, freeze_b_y, bottom_pad)
vwire(MET1, p_inv[4]["x"], p_bottom + inv_p["w"] - 0.2, top_pad)
hwire(MET1, top_pad, p_inv[4]["x"], p_sw[1]["x"])
tap_strip(logic_x - 0.2, top_pad + 0.5, sw_end + 0.2, top_pad + 0.9, "n")
logic_vdd = top_pad + 0.7
hwire(MET1, logic_vdd, logic_x - 0.2, sw_end + 0.2, 0.4)
vwire(MET1, p_inv[2]["x"], p_bottom + inv_p["w"] - 0.2, logic_vdd)
box(NWELL, logic_x - 0.5, p_bottom - 0.35, sw_end + 0.5, logic_vdd + 0.45)
tap_strip(logic_x - 0.2, freeze_b_y - 0.85, sw_end + 0.2, freeze_b_y - 0.45, "p")
logic_vss = freeze_b_y - 0.65
vwire(MET1, n_inv[2]["x"], logic_vss, n_bottom + 0.2)

# md gate filter in the right column, its ends at the bottom, under its capacitor
rfilter, cf = gm["xrfilter"], gm["xcfilter"]
count_f = segments(rfilter["l"], 15.0)
filter_right = sink_right + 3.5
filter_body = -22.0
with frame(filter_right, filter_body, 180):
    dummy_end, gate_end = res_chain(0, 0, rfilter, 0.6, 15.0)
filter_left = filter_right - 0.6 * (count_f - 1)
filter_top = filter_body + rfilter["l"] / count_f + 2.08
for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.095)):
    box(layer, filter_left - 0.175 - margin, filter_body - 2.08 - margin, filter_right + 0.175 + margin, filter_top + margin)
cf_x = filter_right + 0.6 - cf["w"]
cf_y = filter_body - 2.08 + 2.0 + 0.6
cap_mim(cf_x, cf_y, cf)
cf_row = cf_y + cf["l"] + 0.27
gate_drop = filter_left - 0.5
vwire(MET1, gate_drop, gate_end[1], md_gate_y)
via1(gate_drop, md_gate_y)
hwire(MET1, gate_end[1], gate_drop, gate_end[0])
dummy_drop = filter_right + 0.45
vwire(MET2, dummy_drop, dummy_end[1], dummy_y, 0.32)
via1(dummy_drop, dummy_end[1])
hwire(MET1, dummy_end[1], dummy_end[0], dummy_drop)
hwire(MET2, md_gate_y, md_pad, gate_drop + 0.16, 0.32)
hwire(MET2, dummy_y, rep_drain_x, dummy_drop + 0.16, 0.32)
cf_tab = cf_x - 1.7
hwire(MET4, md_gate_y, cf_tab, cf_x + 0.5, 0.6)
via3(cf_tab, md_gate_y)
via2(cf_tab, md_gate_y)
cbox(MET3, cf_tab, md_gate_y, 0.5, 0.5)

# balance_gm: the mos gate fills the far column, under ch and the cascode gate capacitors
ch, chmos = gm["xch"], gm["xchmos"]
assert chmos["nf"] % 2 == 0
finger_h = chmos["w"] / chmos["nf"]
items_h = [("s", "vdd")]
for i in range(int(chmos["nf"]) // 2):
    items_h += [("g", hold, chmos["l"], False), ("s", "vdd")]
length_h = row_width(items_h)
far_x = sink_right + 8.3
ring_bottom = mr_bottom - 0.4
chmos_bottom = ring_bottom + 0.75
gap_h = 1.4
columns_h = [far_x + finger_h, far_x + 2 * finger_h + gap_h]
for x in columns_h:
    with frame(x, chmos_bottom, 90):
        placed_h, _ = finger_row(0, 0, finger_h, items_h, "p")
        strips_h = [world(p["x"], 0)[1] for p in placed_h if p["kind"] == "s"]
        gates_h = [(world(p["x1"], 0)[1], world(p["x2"], 0)[1]) for p in placed_h if p["kind"] == "g"]
for y1, y2 in gates_h:
    box(POLY, far_x - 0.13, y1, columns_h[1] + 0.13, y2)
gap_x = far_x + finger_h + gap_h / 2
box(NPC, gap_x - 0.4, gates_h[0][0], gap_x + 0.4, gates_h[-1][1])
for y1, y2 in gates_h:
    cuts(LICON, gap_x - 0.085, y1 + 0.2, gap_x + 0.085, y2 - 0.2, 0.17, 0.17)
    vwire(LI, gap_x, y1 + 0.12, y2 - 0.12, 0.17)
    mcon(gap_x, (y1 + y2) / 2)
    via1(gap_x, (y1 + y2) / 2)
tap_h = (far_x - 0.7, columns_h[1] + 0.7)
for x in tap_h:
    tap_strip(x - 0.2, chmos_bottom, x + 0.2, chmos_bottom + length_h, "n")
for y in strips_h:
    hwire(MET1, y, tap_h[0], tap_h[1])
chmos_top = chmos_bottom + length_h
box(NWELL, tap_h[0] - 0.4, chmos_bottom - 0.3, tap_h[1] + 0.4, chmos_top + 0.3)
vwire(MET2, gap_x, sum(gates_h[0]) / 2, sum(gates_h[-1]) / 2, 0.32)

# ch under the hold line, which passes above md's filter capacitor
hold_top = cf_y + cf["l"] + 1.8
ch_x = gap_x - ch["w"] / 2
ch_y = hold_top - 1.7 - ch["l"]
cap_mim(ch_x, ch_y, ch, "bottom")
for x in tap_h:
    via1(x, ch_y - 0.27)
mim_tab(gap_x, hold_top, ch_y + ch["l"] - 0.3)

# vcp and vcr capacitors above the hold line, their via rows clear of the hold riser
ccp, ccr = gm["xccp"], gm["xccr"]
cap_y = hold_top + 1.8
cp_x = gap_x + 0.75
cr_x = gap_x - 0.75 - ccr["w"]
ccp_row = cap_mim(cp_x, cap_y, ccp)
ccr_row = cap_mim(cr_x, cap_y, ccr)
via1(tap_h[1], ccp_row)
far_right = cp_x + ccp["w"] + 0.9

# balance_gm: cascode gate biases in one row over shared tracks, capacitors above
rcp, mcp, mcpsink = gm["xrcp"], gm["xmcp"], gm["xmcpsink"]
repsource, repinput, shift, shiftsink = gm["xrepsource"], gm["xrepinput"], gm["xshift"], gm["xshiftsink"]
vcp_top, vrep, vbp = mcp["nodes"][2], repsource["nodes"][0], repsource["nodes"][1]
track_names = ["vss", vcp, vbn, vcr, "vdd", vbp, vrep, vcp_top]
track_y = {net: chmos_top + 1.8 + 0.6 * i for i, net in enumerate(track_names)}
bias_y = track_y[vcp_top] + 1.8
pad_b = bias_y - 0.385
links = []


# short gates are contacted on a bar beside the diffusion, longer ones under each gate
def bias_device(x0, device, kind, lvt=False):
    finger = device["w"] / device["nf"]
    placed, end = finger_row(x0, bias_y, finger, finger_items(device, lvt), kind)
    end_caps(placed, bias_y, finger, bottom=False)
    for strip in placed:
        if strip["kind"] == "s":
            links.append((strip["x"], strip["net"], bias_y + 0.2))
    gates = [p for p in placed if p["kind"] == "g"]
    if gates[0]["x2"] - gates[0]["x1"] >= 0.5:
        for gate in gates:
            box(POLY, gate["x1"], pad_b, gate["x2"], bias_y)
            poly_contact(gate["x"], pad_b)
            mcon(gate["x"], pad_b)
            links.append((gate["x"], gate["net"], pad_b))
    else:
        x1, x2 = gate_bar(placed, bias_y, pad_b, 0.1)
        contact = end + 0.35 if kind == "n" else x0 - 0.35
        hwire(LI, pad_b, min(x1, contact), max(x2, contact), 0.17)
        mcon(contact, pad_b)
        links.append((contact, gates[0]["net"], pad_b))
    return placed, end


x = far_x + 0.2
tap_strip(x - 0.2, bias_y, x + 0.2, bias_y + 4.0, "p")
links.append((x, "vss", bias_y + 0.6))
_, x = bias_device(x + 0.6, mcpsink, "n")
_, x = bias_device(x + 0.8, repinput, "n", lvt=True)
_, x = bias_device(x + 0.9, shiftsink, "n")
well_a = x + 0.4
tap_strip(well_a + 0.6, bias_y, well_a + 1.0, bias_y + 4.0, "n")
links.append((well_a + 0.8, "vdd", bias_y + 0.6))
_, x = bias_device(well_a + 1.5, repsource, "p")
_, x = bias_device(x + 0.8, mcp, "p")
box(NWELL, well_a, pad_b - 0.3, x + 0.3, bias_y + repsource["w"] + 0.3)
well_b = x + 0.3 + 1.4
_, x = bias_device(well_b + 1.0, shift, "p")
tap_strip(x + 0.4, bias_y, x + 0.8, bias_y + 4.0, "n")
links.append((x + 0.6, vrep, bias_y + 0.6))
box(NWELL, well_b, pad_b - 0.3, x + 1.1, bias_y + shift["w"] / shift["nf"] + 0.3)
rcp_x = x + 2.0
with frame(rcp_x + 0.6 * (segments(rcp["l"], 11.0) - 1), bias_y + 2.08, 180):
    rcp_ends = res_chain(0, 0, rcp, 0.6)
    for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.095)):
        box(layer, -0.175 - margin, -rcp["l"] / segments(rcp["l"], 11.0) - 2.08 - margin, 0.6 * (segments(rcp["l"], 11.0) - 1) + 0.175 + margin, 2.08 + margin)
for (hx, hy), net in zip(rcp_ends, ("vdd", vcp_top)):
    links.append((hx, net, hy))
bias_right = rcp_x + 0.6 * (segments(rcp["l"], 11.0) - 1) + 0.6

for x, net, y in links:
    vwire(MET1, x, track_y[net], y)
    via1(x, track_y[net])
for net in track_names:
    xs = [x for x, name, _ in links if name == net]
    hwire(MET2, track_y[net], min(xs) - 0.16, max(xs) + 0.16, 0.32)

ccr_drop = cr_x + 1.0
vwire(MET2, ccr_drop, ccr_row, track_y["vss"], 0.32)

ring_right = sink_right + 4.2

# hold: mc and the range source, the switch and the hold capacitance on one met3 line
hold_x = logic_x - 1.0
hold_y = n_top + 0.55
hold_run = hold_tap[1]
hold_turn = cf_tab - 1.1
hwire(MET3, hold_run, hold_tap[0] - 0.2, hold_turn + 0.2, 0.4)
vwire(MET3, hold_turn, hold_run, hold_top, 0.4)
hwire(MET3, hold_top, hold_turn - 0.2, gap_x, 0.4)
cbox(MET3, *hold_tap, 0.4, 0.4)
via2(hold_x, hold_y)
vwire(MET3, hold_x, hold_y, hold_run, 0.4)
hwire(MET2, hold_y, hold_x, p_sw[2]["x"] + 0.16, 0.32)
via1(p_sw[2]["x"], hold_y)
out_y = p_bottom - 0.5
out_column = stack_pins[tail][0] - 0.55
hwire(MET2, out_y, p_sw[0]["x"] - 0.16, out_column + 0.16, 0.32)
via1(p_sw[0]["x"], out_y)
via1(out_column, out_y)
out_line = -2.0
vwire(MET1, out_column, out_y, out_line)
via1(out_column, out_line)
hwire(MET2, out_line, out_column - 0.16, cas_pins["b_out"][0] + 0.16, 0.32)
via1(cas_pins["b_out"][0], out_line)
vwire(MET1, cas_pins["b_out"][0], out_line, cas_y + 0.2)

# ota wiring
vwire(MET1, stack_pins[tail][0], pair_bus[tail], stack_pins[tail][1])
via1(stack_pins[tail][0], pair_bus[tail])
for side, net in (("a", fold_a), ("b", fold_b)):
    x = cas_pins[side + "_fold"][0]
    vwire(MET1, x, pair_bus[net], cas_y + 0.2)
    via1(x, pair_bus[net])
channel_out, channel_mirror = sink_x - 1.0, sink_x - 0.4
hwire(MET2, stack_pins[ota_out][1], stack_pins[ota_out][0], channel_out + 0.16, 0.32)
via1(channel_out, stack_pins[ota_out][1])
vwire(MET1, channel_out, out_line, stack_pins[ota_out][1])
via1(channel_out, out_line)
hwire(MET2, mirror_y, stack_pins[mirror][0], bridge_x, 0.32)
via1(channel_mirror, mirror_y)
vwire(MET1, channel_mirror, cas_y + 1.0, mirror_y)
hwire(MET1, cas_y + 1.0, channel_mirror, cas_pins["a_mirror"][0])

# cascode gates and vbn out to the bias row
vcp_column, vbn_column, vcr_column = far_x - 1.6, far_x - 2.1, far_x - 2.6
hwire(MET2, vcr_y, centre - 0.16, vcr_column + 0.16, 0.32)
vwire(MET2, vcr_column, vcr_y, track_y[vcr], 0.32)
hwire(MET2, vcp_y, drops[1] - 0.16, vcp_column + 0.16, 0.32)
vwire(MET2, vcp_column, vcp_y, track_y[vcp], 0.32)
vbn_y = ring_bottom - 1.3
vbn_rise = cf_row - 0.8
hwire(MET2, vbn_y, bleed_bar - 0.16, vbn_column + 0.16, 0.32)
vwire(LI, bleed_bar, vbn_y, mr_bottom + 0.5, 0.17)
mcon(bleed_bar, vbn_y)
via1(bleed_bar, vbn_y)
vwire(MET1, vbn_pad[0], vbn_y, vbn_pad[1])
via1(vbn_pad[0], vbn_y)
vwire(MET1, vbn_column, vbn_y, vbn_rise)
via1(vbn_column, vbn_y)
via1(vbn_column, vbn_rise)
vwire(MET2, vbn_column, vbn_rise, track_y[vbn], 0.32)
for net, x in ((vcr, vcr_column), (vcp, vcp_column), (vbn, vbn_column)):
    via1(x, track_y[net])
    hwire(MET2, track_y[net], x - 0.16, min(p for p, name, _ in links if name == net), 0.32)
for tab, net, device in ((cp_x + ccp["w"] - 3.0, vcp, ccp), (cr_x + 2.0, vcr, ccr)):
    mim_tab(tab, track_y[net], cap_y + device["l"] - 0.3)
    hwire(MET2, track_y[net], min(p for p, name, _ in links if name == net), tab, 0.32)

# supplies
vdd_y = vbn_y + 0.65
left_vdd = x0_p - 2.0
column_vdd = sw_end + 0.75
hwire(MET1, vdd_p, left_vdd - 0.13, x0_p - 1.0, 0.5)
vwire(MET1, left_vdd, vdd_y, vdd_p)
via1(left_vdd, vdd_y)
hwire(MET2, vdd_y, left_vdd - 0.16, column_vdd + 0.16, 0.32)
hwire(MET1, logic_vdd, sw_end, column_vdd, 0.4)
vwire(MET1, column_vdd, vdd_y, logic_vdd)
via1(column_vdd, vdd_y)
vwire(MET1, mr_right + 0.6, vdd_y, mr_top - 0.4)
via1(mr_right + 0.6, vdd_y)
via1(rmc_vdd[0], rmc_vdd[1])
via1(left_vdd, rmc_vdd[1])
hwire(MET2, rmc_vdd[1], left_vdd - 0.16, rmc_vdd[0] + 0.16, 0.32)
hwire(MET1, vdd_p, prow_end + 0.3, stack_x - 1.1, 0.5)
via1(stack_x - 1.1, vdd_p)
vwire(MET2, stack_x - 1.1, vdd_p, finger_s + 0.6 + stack_y, 0.4)

far_vdd = vcr_column - 0.9
top_vdd = stack_y + 2 * pitch_s + finger_s + 0.6
hwire(MET1, top_vdd, stack_x + width_stacks, far_vdd + 0.13, 0.4)
vwire(MET1, far_vdd, cf_row, top_vdd)
hwire(MET2, cf_row, cf_x, far_vdd + 0.16, 0.37)
via1(far_vdd, cf_row)
hwire(MET1, strips_h[-1], far_vdd, tap_h[0])
via1(far_vdd, track_y["vdd"])
hwire(MET2, track_y["vdd"], far_vdd - 0.16, min(p for p, name, _ in links if name == "vdd"), 0.32)

# vbp over the top of the stacks to the bias row
vbp_x = stack_x - 0.4
vbp_y = top_vdd + 1.0
far_vbp = far_vdd + 0.5
vwire(MET2, vbp_x, stack_y + 2 * pitch_s - 0.385, vbp_y, 0.32)
hwire(MET2, vbp_y, vbp_x - 0.16, ring_right - 0.6 + 0.16, 0.32)
via1(ring_right - 0.6, vbp_y)
hwire(MET1, vbp_y, ring_right - 0.6, far_vbp)
via1(far_vbp, vbp_y)
vwire(MET2, far_vbp, track_y[vbp], vbp_y, 0.32)
hwire(MET2, track_y[vbp], far_vbp - 0.16, min(p for p, name, _ in links if name == vbp), 0.32)

# vss ring, with the shield between the tia inputs
ring_left = x0_p - 2.6
ring_top = max(region.bbox().top for region in shapes.values()) / 1000 + 0.6
vwire(MET2, vss_x, bus_y["vss"], ring_top, 0.4)
shield_y = (bus_pd + bus_pdd) / 2
hwire(MET2, shield_y, ring_left, nrow_end + 0.2, 0.7)
hwire(MET2, bus_y["vss"], ring_left - 0.2, vss_x, bus_width["vss"])
vwire(MET2, ring_left, ring_bottom, bus_y["vss"], 0.4)
hwire(MET2, ring_bottom, ring_left - 0.2, far_right + 0.2, 0.4)
vwire(MET2, far_right, ring_bottom, ring_top, 0.4)
vwire(MET2, ring_right, cf_row + 0.9, ring_top, 0.4)
hwire(MET2, ring_top, vss_x, far_right + 0.2, 0.37)
hwire(MET2, track_y["vss"], max(p for p, name, _ in links if name == "vss"), far_right, 0.32)
for x in (n_inv[2]["x"], rep_vss[-1]):
    low = logic_vss if x == n_inv[2]["x"] else vss_low
    vwire(MET1, x, ring_bottom, low)
    via1(x, ring_bottom)
vwire(MET2, vss_spine, ring_bottom, source_y, 0.32)
vwire(MET2, bleed_vss_x, ring_bottom, bleed_strips[-1][0], 0.32)
vwire(MET1, bleed_tap, ring_bottom, bleed_top - 0.2)
via1(bleed_tap, ring_bottom)
vwire(MET1, cap_tap, ring_bottom, mr_bottom + 0.5)
via1(cap_tap, ring_bottom)

tap_x = sink_right + 0.4
tap_strip(tap_x, sink_y, tap_x + 0.4, sink_y + length_k, "p")
vss_top = sink_y + length_k - STRIP / 2
hwire(MET1, vss_top, sink_x, ring_right, 0.3)
via1(ring_right, vss_top)
vwire(MET1, tap_x + 0.2, sink_y + 0.1, vss_top)
with frame(sink_right + 1.5 + casbias["w"], sink_y, 90):
    casbias_vss = world(casbias["l"] + 1.5 * STRIP, casbias["w"] / 2)
hwire(MET1, casbias_vss[1], casbias_vss[0] - 0.5, ring_right, 0.26)
via1(ring_right, casbias_vss[1])

# bias and port ends
mcon(prow_end + 0.45, top_p + 0.385)
vwire(MET1, prow_end + 0.45, top_p - 1.2, top_p + 0.385)
hwire(MET1, top_p - 1.2, prow_end + 0.45, stack_x - 0.4)
via1(stack_x - 0.4, top_p - 1.2)
for y, net in ((pair_top + 0.385, "lpp"), (pair_y - 0.385, "lpn")):
    mcon(pair_x - 0.45, y)
    label(MET1, pair_x - 0.45, y, net)
label(MET1, p_inv[1]["x"], top_pad, "freeze")
label(MET1, *vbn_pad, "vbn")

# write
for (number, datatype), region in shapes.items():
    top.shapes(layout.layer(number, datatype)).insert(region.merged())
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "core.gds"))
