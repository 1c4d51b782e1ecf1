# ota_fc layout

import os
import sys

import klayout.db as db

# the shared output helpers; klayout runs the script from the project's root
sys.path.insert(0, "scripts")
from layout_output import save_picture, write_cell  # noqa: E402

# write elsewhere with klayout -rd output=PATH
OUTPUT = globals().get("output", "build/layout/ota_fc.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota_fc")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickox": (44, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

PORTS = ["inp", "inn", "outp", "outn", "vcmc", "vbcm", "ibias", "pd", "pdb", "avdd", "vss"]
# Each half of the circuit keeps a quiet net between its differential partners, in every
# channel and among the trunks, to keep the cross-coupling off the folding and output nodes.
TRUNK_ORDER = ["loadn", "outn", "foldn", "inp", "vss", "avdd", "tail", "inn", "foldp", "outp", "loadp",
               "vbp", "ibias", "pd", "vcmc", "pdb", "vbcm", "vbpc", "vbnc"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4
UNIT_GAP = 0.8
RING_WIDTH = 0.6
RING_MARGIN = 1.0
VIA = 0.19


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(grid(left), grid(bottom), grid(right), grid(top_edge)))


def square(name, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    box(name, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(x, y):
    square("via1", x, y, VIA / 2)
    square("metal1", x, y, VIA / 2 + 0.01, VIA / 2 + 0.05)
    square("metal2", x, y, VIA / 2 + 0.05, TRACK_WIDTH / 2)


def via2(x, y):
    square("via2", x, y, VIA / 2)
    square("metal2", x, y, VIA / 2 + 0.05, TRACK_WIDTH / 2)
    square("metal3", x, y, TRUNK_WIDTH / 2, VIA / 2 + 0.05)


# make each device variant once
variants = {}


def variant(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in variants:
        params = {"w": f"{width * fingers:.2f}u", "l": f"{length:.2f}u", "ng": str(fingers)}
        cell = layout.create_cell("pmosHV" if kind == "p" else "nmosHV", "SG13_dev", params)

        def shapes(name):
            return sorted((item.shape().dbox.transformed(item.dtrans())
                           for item in cell.begin_shapes_rec(layer[name]) if item.shape().is_box()),
                          key=lambda shape: shape.left)
        strips = shapes("metal1")
        gates = shapes("poly")
        active = db.DBox()
        for shape in shapes("activ"):
            active += shape
        assert len(strips) == fingers + 1 and len(gates) == fingers, (key, len(strips), len(gates))
        variants[key] = (cell, strips, gates, active)
    return variants[key]


def unit(kind, width, length, nets, gate):
    return {"kind": kind, "w": width, "l": length, "nets": nets, "gate": gate}


def dummy(kind, width, length, rail):
    return unit(kind, width, length, [rail, rail], rail)


# list rows bottom to top, in three regions
N, P = "n", "p"
VSS, AVDD, TAIL = "vss", "avdd", "tail"

nmos_rows = [
    [unit(N, 0.3, 0.45, [net, VSS], "pd") for net in
     ("ibias", "vbnc", "vbcm", "vcmc", "foldn", "foldp", "outn", "outp", "tail")],
    "tap",
    [dummy(N, 1, 4, VSS),
     unit(N, 1, 4, [VSS, "ibias", VSS], "ibias"), unit(N, 1, 4, ["vbp", VSS], "ibias"),
     unit(N, 1, 4, [VSS, "vbpc"], "ibias"), unit(N, 1, 4, [VSS, "ibias", VSS], "ibias"),
     dummy(N, 1, 4, VSS),
     unit(N, 1, 2, ["vbcm", VSS], "vbcm"), unit(N, 0.7, 8, ["vbnc", VSS], "vbnc")],
]
sink = {"1": unit(N, 1, 2, [VSS, "foldn", VSS], "vcmc"), "2": unit(N, 1, 2, [VSS, "foldp", VSS], "vcmc")}
for pattern in ("1221", "2112"):
    nmos_rows.append([dummy(N, 1, 2, VSS)] + [dict(sink[digit]) for digit in pattern] + [dummy(N, 1, 2, VSS)])
nmos_rows.append([dummy(N, 6, 1, VSS),
                  unit(N, 6, 1, ["foldn", "outn"], "vbnc"), unit(N, 6, 1, ["foldp", "outp"], "vbnc"),
                  unit(N, 6, 1, ["outp", "foldp"], "vbnc"), unit(N, 6, 1, ["outn", "foldn"], "vbnc"),
                  dummy(N, 6, 1, VSS)])

# interleave the input pair over two rows, in a well of its own on the tail
# With seven units a device, each has four units in one row and three in the
# other, so the two centroids coincide along the rows and lie a seventh of the
# row pitch apart across them.
# Its dummies sit on the tail too, the well's own net, so LVS drops them as shorted.
pair = {"a": unit(P, 10, 0.5, [TAIL, "foldn", TAIL], "inp"), "b": unit(P, 10, 0.5, [TAIL, "foldp", TAIL], "inn")}
pair_rows = [[dummy(P, 10, 0.5, TAIL)] + [dict(pair[letter]) for letter in pattern] + [dummy(P, 10, 0.5, TAIL)]
             for pattern in ("abababa", "bababab")]

pmos_unit = {"pref": unit(P, 4, 2, ["vbp", AVDD], "vbp"), "pnc": unit(P, 4, 2, ["vbnc", AVDD], "vbp"),
             "pcm": unit(P, 4, 2, [AVDD, "vbcm", AVDD], "vbp"),
             "1": unit(P, 4, 2, [AVDD, "loadn", AVDD], "vbp"), "2": unit(P, 4, 2, [AVDD, "loadp", AVDD], "vbp")}
tail_row = [dummy(P, 4, 2, AVDD)] + [unit(P, 4, 2, [AVDD, TAIL, AVDD], "vbp") for _ in range(6)] + [dummy(P, 4, 2, AVDD)]
pmos_rows = [
    [dict(item) for item in tail_row],
    [dict(item) for item in tail_row],
    "tap",
    [dict(pmos_unit["pref"]), dummy(P, 4, 2, AVDD)]
    + [dict(pmos_unit[name]) for name in ("1", "2", "2", "1")]
    + [dummy(P, 4, 2, AVDD), dict(pmos_unit["pcm"]), dict(pmos_unit["pnc"])],
    [dummy(P, 5, 0.5, AVDD),
     unit(P, 5, 0.5, ["loadn", "outn"], "vbpc"), unit(P, 5, 0.5, ["loadp", "outp"], "vbpc"),
     unit(P, 5, 0.5, ["outp", "loadp"], "vbpc"), unit(P, 5, 0.5, ["outn", "loadn"], "vbpc"),
     dummy(P, 5, 0.5, AVDD),
     unit(P, 1, 3, ["vbpc", AVDD], "vbpc")],
    [unit(P, 0.3, 0.4, [net, AVDD], "pdb") for net in ("vbp", "vbpc", "loadn", "loadp")],
]

REGIONS = [
    {"name": "nmos", "rows": nmos_rows, "tap": "p", "net": VSS},
    {"name": "pair", "rows": pair_rows, "tap": "n", "net": TAIL},
    {"name": "pmos", "rows": pmos_rows, "tap": "n", "net": AVDD},
]
# Wells on different nets must be 1.8 um apart (NW.b1).
REGION_GAP = 3.5

tracks = {net: [] for net in TRUNK_ORDER}


def channel(nets, first_y, step):
    order = [net for net in TRUNK_ORDER if net in nets]
    return {net: first_y + step * index for index, net in enumerate(order)}


def draw_track(net, y, xs):
    box("metal2", min(xs) - 0.2, y - TRACK_WIDTH / 2, trunk_x[net] + 0.2, y + TRACK_WIDTH / 2)
    tracks[net].append(y)


# place one row
def place_row(row, y):
    cursor = 0.0
    for item in row:
        cell, strips, gates, active = variant(item["kind"], item["w"], item["l"], len(item["nets"]) - 1)
        shift = db.DVector(grid(cursor - active.left), grid(y - active.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        item["strips"] = [strip.moved(shift) for strip in strips]
        item["gates"] = [gate.moved(shift) for gate in gates]
        item["active"] = active.moved(shift)
        cursor = item["active"].right + UNIT_GAP
    return cursor - UNIT_GAP


# strap the gates and drop a stub to the gate channel
def draw_gate(item, track_y):
    gates = item["gates"]
    bar_top = item["active"].bottom - 0.18
    bar_bottom = bar_top - 0.32
    box("poly", gates[0].left, bar_bottom, gates[-1].right, bar_top)
    x = grid((gates[0].left + gates[0].right) / 2)
    y = (bar_top + bar_bottom) / 2
    square("cont", x, y, 0.08)
    square("metal1", x, y, 0.08, 0.13)
    box("metal1", x - 0.08, track_y, x + 0.08, y)
    via1(x, track_y)
    return x


# raise source and drain stubs to the row channel
def draw_strips(item, track):
    xs = {}
    for net, strip in zip(item["nets"], item["strips"]):
        x = grid(strip.center().x)
        box("metal1", strip.left, strip.top, strip.right, track[net])
        via1(x, track[net])
        xs.setdefault(net, []).append(x)
    return xs


# draw a tap strip with one row of contacts
def draw_tap(side, kind, horizontal, inset):
    box("activ", side.left, side.bottom, side.right, side.top)
    box("metal1", side.left, side.bottom, side.right, side.top)
    if kind == "p":
        box("psd", side.left - 0.1, side.bottom - 0.1, side.right + 0.1, side.top + 0.1)
    pitch = 0.4
    length = side.width() if horizontal else side.height()
    start = 0.25 + inset
    for step in range(int((length - 2 * start) / pitch) + 1):
        offset = start + step * pitch
        if horizontal:
            square("cont", side.left + offset, side.center().y, 0.08)
        else:
            square("cont", side.center().x, side.bottom + offset, 0.08)


# draw a guard ring of taps
def draw_ring(outer, kind):
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    draw_tap(db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), kind, True, 0)
    draw_tap(db.DBox(outer.left, inner.top, outer.right, outer.top), kind, True, 0)
    draw_tap(db.DBox(outer.left, inner.bottom, inner.left, inner.top), kind, False, 0.2)
    draw_tap(db.DBox(inner.right, inner.bottom, outer.right, inner.top), kind, False, 0.2)


def channel_nets(row):
    gate_nets = {item["gate"] for item in row}
    strip_nets = {net for item in row for net in item["nets"]}
    return gate_nets, strip_nets


# place rows and size their channels before the trunks
# A tap strip crosses the NMOS and PMOS regions, because their middle rows would
# otherwise lie more than 20 um from a tie (LU.a, LU.b).
print("placing rows")
y = 0.0
layout_plan = []
right_edge = 0.0
for region in REGIONS:
    region_bottom = y
    y += RING_WIDTH + RING_MARGIN
    region["taps"] = []
    for row in region["rows"]:
        if row == "tap":
            region["taps"].append(y + 0.2)
            y += RING_WIDTH + 0.6
            continue
        gate_nets, strip_nets = channel_nets(row)
        gate_first = y + TRACK_WIDTH / 2
        y = gate_first + (len(gate_nets) - 1) * TRACK_PITCH + 1.0
        width = place_row(row, y)
        right_edge = max(right_edge, width)
        row_top = max(item["active"].top for item in row)
        strip_first = row_top + 0.18 + 0.5
        y = strip_first + (len(strip_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.4
        layout_plan.append((row, gate_first, strip_first, gate_nets, strip_nets))
    y += RING_MARGIN - 0.4 + RING_WIDTH
    region["bottom"], region["top"] = region_bottom, y
    y += REGION_GAP

ring_right = right_edge + RING_MARGIN + RING_WIDTH
trunk_x = {net: grid(ring_right + 1.5 + index * TRUNK_PITCH) for index, net in enumerate(TRUNK_ORDER)}

# route the channels
print("routing channels")
for row, gate_first, strip_first, gate_nets, strip_nets in layout_plan:
    gate_track = channel(gate_nets, gate_first + (len(gate_nets) - 1) * TRACK_PITCH, -TRACK_PITCH)
    strip_track = channel(strip_nets, strip_first, TRACK_PITCH)
    gate_xs, strip_xs = {}, {}
    for item in row:
        gate_xs.setdefault(item["gate"], []).append(draw_gate(item, gate_track[item["gate"]]))
        for net, xs in draw_strips(item, strip_track).items():
            strip_xs.setdefault(net, []).extend(xs)
    for net, xs in gate_xs.items():
        draw_track(net, gate_track[net], xs)
    for net, xs in strip_xs.items():
        draw_track(net, strip_track[net], xs)

# draw guard rings, wells and their straps to the trunks
print("drawing guard rings")
for region in REGIONS:
    outer = db.DBox(-RING_MARGIN - RING_WIDTH, region["bottom"], ring_right, region["top"])
    draw_ring(outer, region["tap"])
    for bottom in region["taps"]:
        draw_tap(db.DBox(outer.left, bottom, outer.right, bottom + RING_WIDTH), region["tap"], True, RING_WIDTH)
    if region["tap"] == "n":
        # thick-oxide well ties need 0.62 um of well around them (NW.e1)
        well = outer.enlarged(0.7, 0.7)
        box("nwell", well.left, well.bottom, well.right, well.top)
    strap_y = grid(outer.bottom + RING_WIDTH / 2)
    x = grid(outer.right - RING_WIDTH / 2)
    square("via1", x, strap_y, VIA / 2)
    net = region["net"]
    box("metal2", x - 0.2, strap_y - TRACK_WIDTH / 2, trunk_x[net] + 0.2, strap_y + TRACK_WIDTH / 2)
    tracks[net].append(strap_y)

# draw trunks and port labels on metal3
print("drawing trunks")
for net in TRUNK_ORDER:
    levels = tracks[net]
    x = trunk_x[net]
    bottom, top_edge = min(levels) - 0.3, max(levels) + 0.3
    if net in PORTS:
        top_edge = max(top_edge, REGIONS[-1]["top"] + 1.0)
    box("metal3", x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top_edge)
    for level in levels:
        via2(x, level)
    if net in PORTS:
        box("metal3_pin", x - TRUNK_WIDTH / 2, top_edge - 0.6, x + TRUNK_WIDTH / 2, top_edge)
        top.shapes(layer["metal3_text"]).insert(db.DText(net, db.DTrans(db.DVector(x, grid(top_edge - 0.3)))))

# cover the whole core with thick oxide
extent = top.dbbox()
box("thickox", extent.left - 0.5, extent.bottom - 0.5, extent.right + 0.5, extent.top + 0.5)

write_cell(layout, top, OUTPUT, f", {len(variants)} device variants")

# render a picture with klayout -rd image=PATH
if "image" in globals():
    save_picture(OUTPUT, image, 480, 800)
