# fe_caps layout

import os
import sys

import klayout.db as db

# the shared output helpers; klayout runs the script from the project's root
sys.path.insert(0, "scripts")
from layout_output import save_picture, write_cell  # noqa: E402

# write elsewhere with klayout -rd output=PATH
OUTPUT = globals().get("output", "build/layout/fe_caps.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fe_caps")
trim = layout.create_cell("fe_caps_trim")

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN_LAYERS = {"metal1": 8, "metal2": 10, "metal3": 30, "topmetal1": 126, "topmetal2": 134}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
for name, number in PIN_LAYERS.items():
    layer[name + "_pin"], layer[name + "_text"] = layout.layer(number, 2), layout.layer(number, 25)

BIG = 12.86
TRIM = 1.3
TRIM_BITS = 7
RIM = 0.6            # Metal5 plate round the MIM (MIM.c)
GRID_STEP = 0.005

# common-centroid array of the big units, row 0 at the bottom
# A Latin square: each capacitor sits once in every row and column, all four
# centroids lie on the array centre, and a mirror left to right swaps p and n.
# Every row holds an xp pair and an xn pair that meet at the middle channel.
PATTERN = ["Ap Rp Rn An", "Rn An Ap Rp", "Rp Ap An Rn", "An Rn Rp Ap"]
TOP_NET = {"Ap": "xp", "Rp": "xp", "An": "xn", "Rn": "xn"}
BOTTOM_NET = {"Ap": "fbp", "An": "fbn", "Rp": "rbot", "Rn": "rbot"}
# MIM edge to MIM edge between the columns (dummy, four units, dummy) and between rows
# Magic counts the fringe of a TopMetal1 edge onto lower metal out to 8 um, so
# 8.5 um between rows keeps every fbn plate that far from every xp plate.
BIG_GAPS_X = [2.0, 2.0, 14.0, 2.0, 2.0]
BIG_GAP_Y = 8.5
# bottom-plate tracks on Metal3 under the rows, inside the top plates, and trunks under the dummy columns
FB_TRACK, RBOT_TRACK = 4.0, 8.86
BIG_TRUNKS = {"fbp": 2.0, "rbot": 4.0, "fbn": 6.0}

# trim arrays, 7 rows of 19 places, the INN array the INP array mirrored below it
TRIM_ROWS, TRIM_COLS = 7, 19
TRIM_PITCH_X = 3.3
CHANNEL = 4.7          # plate to plate below each row, for one Metal2 track a group
TRIM_PITCH_Y = TRIM + 2 * RIM + CHANNEL
PLATE_GAP = TRIM_PITCH_X - TRIM - 2 * RIM   # round every trim plate, to a plate or the shield
STRIP_OVER = RIM + PLATE_GAP + 0.1          # TopMetal1 over a trim MIM, across the plate and its gap
PAD_OVER = 0.17        # TopMetal1 over a dummy MIM, for the 1.64 um of TM1.a
DUMMY_SPACE = STRIP_OVER + 1.64 + PAD_OVER  # MIM to MIM from a row's end unit to its dummy, for TM1.b
TOP_SHIELD = 1.0       # Metal5 shield above the top row
TRACK_PITCH = 0.55
TRACK_WIDTH = 0.25
TRUNK_PITCH = 1.2
AXIS_GAP = 8.0        # keeps the inp and inn strips apart
TRIM_TRUNK_GAP = 8.5  # keeps the trunks out of the fringe of the strips

TAP_WIDTH = 1.0
TIE = 3.05     # MIM edge to the via stack of a dummy's tie
EXIT = 2.5     # ports reach this far past the substrate ring


def grid(value):
    return round(value / GRID_STEP) * GRID_STEP


def box(name, left, bottom, right, top_edge, cell=top):
    cell.shapes(layer[name]).insert(db.DBox(grid(left), grid(bottom), grid(right), grid(top_edge)))


def square(name, x, y, half, cell=top):
    box(name, x - half, y - half, x + half, y + half, cell)


def via_stack(x, y, cell):
    for level in range(1, 5):
        square(f"via{level}", x, y, 0.095, cell)
    for level in range(1, 6):
        square(f"metal{level}", x, y, 0.25, cell)


def side_box(mim, direction, inner, outer, half):
    """A box beside a MIM, from inner to outer um past its edge in direction."""
    dx, dy = direction
    if dx:
        edge, middle = (mim.right if dx > 0 else mim.left), mim.center().y
        a, b = edge + dx * inner, edge + dx * outer
        return min(a, b), middle - half, max(a, b), middle + half
    edge, middle = (mim.top if dy > 0 else mim.bottom), mim.center().x
    a, b = edge + dy * inner, edge + dy * outer
    return middle - half, min(a, b), middle + half, max(a, b)


# tie a dummy's plates together and down to the substrate ring
def tie(mim, direction, cell=top):
    box("metal5", *side_box(mim, direction, 0, TIE + 0.55, 0.82), cell)
    box("topmetal1", *side_box(mim, direction, -0.5, 2.24, 0.82), cell)
    box("topvia1", *side_box(mim, direction, 1.4, 1.82, 0.21), cell)
    spot = db.DBox(*side_box(mim, direction, TIE - 0.25, TIE + 0.25, 0.25)).center()
    via_stack(spot.x, spot.y, cell)


# draw a p+ substrate tap strip with one row of contacts
def tap(left, bottom, right, top_edge):
    box("activ", left, bottom, right, top_edge)
    box("metal1", left, bottom, right, top_edge)
    box("psd", left - 0.1, bottom - 0.1, right + 0.1, top_edge + 0.1)
    horizontal = right - left > top_edge - bottom
    length = (right - left) if horizontal else (top_edge - bottom)
    for step in range(int((length - 0.5) / 0.4) + 1):
        offset = 0.25 + step * 0.4
        if horizontal:
            square("cont", left + offset, (bottom + top_edge) / 2, 0.08)
        else:
            square("cont", (left + right) / 2, bottom + offset, 0.08)


# label a port on the end of its wire
def port(net, name, x, y, half_x, half_y):
    box(name + "_pin", x - half_x, y - half_y, x + half_x, y + half_y)
    top.shapes(layer[name + "_text"]).insert(db.DText(net, db.DTrans(db.DVector(grid(x), grid(y)))))


# make each unit variant once
print("making the MIM units")
big_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{BIG}u", "l": f"{BIG}u"})
trim_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{TRIM}u", "l": f"{TRIM}u"})


def place(cell, unit, x, y):
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))
    size = BIG if unit is big_cell else TRIM
    return db.DBox(grid(x), grid(y), grid(x) + size, grid(y) + size)


# big array: dummy ring, then four rows of four units
print("placing the C_A and C_R array")
cols_x, rows_y = [0.0], [0.0]
for gap in BIG_GAPS_X:
    cols_x.append(cols_x[-1] + BIG + gap)
for _ in range(5):
    rows_y.append(rows_y[-1] + BIG + BIG_GAP_Y)
centres = {name: [] for name in TOP_NET}
units = {}
for j in range(6):
    for i in range(6):
        mim = place(top, big_cell, cols_x[i], rows_y[j])
        if i in (0, 5) or j in (0, 5):
            tie(mim, (-1, 0) if i == 0 else (1, 0) if i == 5 else (0, -1) if j == 0 else (0, 1))
            continue
        name = PATTERN[j - 1].split()[i - 1]
        units[(i, j)] = (name, mim)
        centres[name].append(mim.center())

# bottom plates: a via stack from each plate to its Metal3 track under the row
# Each feedback track leaves on the side of its own pair, so it passes only
# plates whose top is its own side's input. The Metal2 trunks under the dummy
# columns are joined by Metal3 buses under the bottom dummy row.
def drop(x, y):
    for level in (3, 4):
        square(f"via{level}", x, y, 0.095)
    square("metal4", x, y, 0.25)


def track(left, right, y, ends):
    box("metal3", left - 0.3, y - 0.25, right + 0.3, y + 0.25)
    for x in ends:
        square("via2", x, y, 0.095)


print("routing the C_A and C_R array")
mirror_x = cols_x[0] + cols_x[5] + BIG
trunk_x = {("left", net): cols_x[0] + offset for net, offset in BIG_TRUNKS.items()}
trunk_x.update({("right", {"fbp": "fbn", "fbn": "fbp"}.get(net, net)): mirror_x - x for (_, net), x in trunk_x.items()})
ring_bottom, ring_top = rows_y[0] - TIE, rows_y[5] + BIG + TIE
for j in range(1, 5):
    fb_y, rbot_y = rows_y[j] + FB_TRACK, rows_y[j] + RBOT_TRACK
    rbot_ends = [trunk_x[("left", "rbot")], trunk_x[("right", "rbot")]]
    track(rbot_ends[0], rbot_ends[1], rbot_y, rbot_ends)
    for i in range(1, 5):
        name, mim = units[(i, j)]
        net, x = BOTTOM_NET[name], mim.center().x
        if net == "rbot":
            drop(x, rbot_y)
            continue
        drop(x, fb_y)
        end = trunk_x[("left" if i <= 2 else "right", net)]
        track(min(x, end), max(x, end), fb_y, [end])
top_track = rows_y[4] + RBOT_TRACK + 0.3
for index, net in enumerate(BIG_TRUNKS):
    bus_y = rows_y[0] + 2.5 + 3.0 * index
    track(trunk_x[("left", net)], trunk_x[("right", net)], bus_y, [trunk_x[("left", net)], trunk_x[("right", net)]])
    for side in ("left", "right"):
        x = trunk_x[(side, net)]
        bottom = ring_bottom - EXIT if side == "left" else bus_y - 0.3
        box("metal2", x - 0.3, bottom, x + 0.3, top_track)
    port(net, "metal2", trunk_x[("left", net)], ring_bottom - EXIT + 0.3, 0.3, 0.3)

# top plates: TopMetal1 bridges join each pair, and stubs reach the two
# TopMetal2 trunks in the middle channel
middle = (cols_x[2] + BIG + cols_x[3]) / 2
top_trunk = {"xp": middle - 2.0, "xn": middle + 2.0}
stub_low = None
for j in range(1, 5):
    row = PATTERN[j - 1].split()
    mid = rows_y[j] + BIG / 2
    box("topmetal1", cols_x[1] + BIG - 0.5, mid - 1.0, cols_x[2] + 0.5, mid + 1.0)
    box("topmetal1", cols_x[3] + BIG - 0.5, mid - 1.0, cols_x[4] + 0.5, mid + 1.0)
    left, right = TOP_NET[row[1]], TOP_NET[row[2]]
    # a stub that must pass under the other trunk sits above or below the row middle
    shift = 0.0 if left == "xp" else 2.5 if j % 4 == 2 else -2.5
    left_y, right_y = mid + shift, mid - shift
    box("topmetal1", cols_x[2] + BIG - 0.5, left_y - 1.0, top_trunk[left] + 1.0, left_y + 1.0)
    box("topmetal1", top_trunk[right] - 1.0, right_y - 1.0, cols_x[3] + 0.5, right_y + 1.0)
    square("topvia2", top_trunk[left], left_y, 0.45)
    square("topvia2", top_trunk[right], right_y, 0.45)
    stub_low = min(left_y, right_y) if stub_low is None else min(stub_low, left_y, right_y)
for net, x in top_trunk.items():
    box("topmetal2", x - 1.0, stub_low - 1.0, x + 1.0, ring_top + EXIT)
    port(net, "topmetal2", x, ring_top + EXIT - 0.5, 1.0, 0.5)

# trim array, drawn once in local coordinates and placed twice
# The places pair up through the array centre, so every group of two or more
# units has its centroid there; group 0 takes the centre itself. The six
# spare places at row ends and the end of every row are dummies.
print("placing the trim arrays")
centre = ((TRIM_ROWS - 1) // 2, (TRIM_COLS - 1) // 2)
spare = {(0, 0), (0, TRIM_COLS - 1), (centre[0], 0)}
spare |= {(TRIM_ROWS - 1 - r, TRIM_COLS - 1 - c) for r, c in spare}


def trim_x(c):
    return c * TRIM_PITCH_X


def trim_y(r):
    return r * TRIM_PITCH_Y + CHANNEL + RIM


# group 6 nearest the row, for the shortest stubs on the most units
def track_y(r, group):
    return r * TRIM_PITCH_Y + 0.5 + group * TRACK_PITCH


def distance(place):
    return (trim_x(place[1]) - trim_x(centre[1])) ** 2 + (trim_y(place[0]) - trim_y(centre[0])) ** 2


pairs = sorted(((r, c) for r in range(TRIM_ROWS) for c in range(TRIM_COLS)
                if (r, c) < centre and (r, c) not in spare), key=lambda place: (distance(place), place))
assert len(pairs) == 2 ** (TRIM_BITS - 1) - 1, len(pairs)
# the ruler sequence spreads the groups: pair n goes to the group of its lowest set bit
group_of = {centre: 0}
for index, (r, c) in enumerate(pairs):
    number = index + 1
    group = TRIM_BITS - 1 - ((number & -number).bit_length() - 1)
    group_of[(r, c)] = group_of[(TRIM_ROWS - 1 - r, TRIM_COLS - 1 - c)] = group

# Each row of a trim array has one inp strip on TopMetal1. Magic counts the
# fringe from a plate edge up to the strip only as far as the next Metal5
# edge, so every trim plate has Metal5 PLATE_GAP away on all four sides and
# its strip covers that gap. The Metal5 is a neighbour's plate, a dummy block
# or the vss shield over the channel. Every unit then gains the same wiring,
# which keeps the groups binary.
rows = [[c for c in range(TRIM_COLS) if (r, c) in group_of] for r in range(TRIM_ROWS)]
sheet_right = max(trim_x(row[-1]) for row in rows) + TRIM + STRIP_OVER
trim_trunk_x = [sheet_right + TRIM_TRUNK_GAP + 0.3 + group * TRUNK_PITCH for group in range(TRIM_BITS)]
trim_top = trim_y(TRIM_ROWS - 1) + TRIM + RIM + PLATE_GAP + TOP_SHIELD
frame = (trim_x(0) - DUMMY_SPACE - TRIM - RIM, trim_x(TRIM_COLS - 1) + TRIM + DUMMY_SPACE + TRIM + RIM)
shield_right = trim_trunk_x[0] - 1.0
trim_centres = {group: [] for group in range(TRIM_BITS)}
for r, row in enumerate(rows):
    y = trim_y(r)
    box("topmetal1", trim_x(row[0]) - STRIP_OVER, y - STRIP_OVER, trim_x(row[-1]) + TRIM + STRIP_OVER,
        y + TRIM + STRIP_OVER, trim)
    spans = {}
    for c in row:
        mim = place(trim, trim_cell, trim_x(c), y)
        group = group_of[(r, c)]
        trim_centres[group].append(mim.center())
        # via stack under the plate's rim, Metal3 stub down to the group's Metal2 track
        x, track = mim.center().x, track_y(r, group)
        for level in (3, 4):
            square(f"via{level}", x, y - 0.3, 0.095, trim)
        square("metal4", x, y - 0.3, 0.25, trim)
        box("metal3", x - 0.15, track - 0.2, x + 0.15, y - 0.1, trim)
        square("via2", x, track, 0.095, trim)
        spans.setdefault(group, []).append(x)
    for group, xs in spans.items():
        track = track_y(r, group)
        box("metal2", min(xs) - 0.3, track - TRACK_WIDTH / 2, trim_trunk_x[group] + 0.3, track + TRACK_WIDTH / 2, trim)
        square("via2", trim_trunk_x[group], track, 0.095, trim)

    # shield the channel below the row
    box("metal5", frame[0], r * TRIM_PITCH_Y + PLATE_GAP, shield_right, y - RIM - PLATE_GAP, trim)
    for x in (frame[0] + 0.5, frame[0] + 1.5):
        square("via4", x, r * TRIM_PITCH_Y + CHANNEL / 2, 0.095, trim)

    # place the dummies at each end clear of the strip's TopMetal1 space
    # Their Metal5 reaches to PLATE_GAP from the end unit, as a neighbour's plate would.
    left_dummies = [trim_x(c) - DUMMY_SPACE - TRIM for c in range(row[0] + 1)]
    right_dummies = [trim_x(c) + TRIM + DUMMY_SPACE for c in range(row[-1], TRIM_COLS)]
    blocks = {-1: (frame[0], trim_x(row[0]) - RIM - PLATE_GAP), 1: (trim_x(row[-1]) + TRIM + RIM + PLATE_GAP, frame[1])}
    for side, dummies in ((-1, left_dummies), (1, right_dummies)):
        for x in dummies:
            place(trim, trim_cell, x, y)
        box("metal5", blocks[side][0], y - RIM, blocks[side][1], y + TRIM + RIM, trim)
        box("topmetal1", min(dummies) - PAD_OVER, y - PAD_OVER, max(dummies) + TRIM + PAD_OVER,
            y + TRIM + PAD_OVER, trim)
        outer = min(dummies) if side < 0 else max(dummies)
        tie(db.DBox(outer, y, outer + TRIM, y + TRIM), (side, 0), trim)

# shield the top row as the others, and join the shields at the dummy columns
top_row = trim_y(TRIM_ROWS - 1) + TRIM + RIM
box("metal5", frame[0], top_row + PLATE_GAP, shield_right, trim_top, trim)
for x in (frame[0] + 0.5, frame[0] + 1.5):
    square("via4", x, (top_row + PLATE_GAP + trim_top) / 2, 0.095, trim)
for edge in (frame[0], frame[1] - TRIM - 2 * RIM):
    box("metal5", edge, PLATE_GAP, edge + TRIM + 2 * RIM, trim_top, trim)

# lay a vss plane on Metal4 under the array, round the plates and 0.21 um clear of the via stacks
# The tracks and stubs below it would otherwise see the strips over the gaps between plates.
plane = db.Region(db.DBox(frame[0], 0, shield_right, trim_top).to_itype(layout.dbu))
for points in trim_centres.values():
    for point in points:
        bottom = point.y - TRIM / 2
        plate = db.DBox(point.x - TRIM / 2 - RIM, bottom - RIM, point.x + TRIM / 2 + RIM, bottom + TRIM + RIM)
        stack = db.DBox(point.x - 0.46, bottom - 0.76, point.x + 0.46, bottom + 0.16)
        plane -= db.Region(plate.to_itype(layout.dbu)) + db.Region(stack.to_itype(layout.dbu))
trim.shapes(layer["metal4"]).insert(plane)
for x in trim_trunk_x:
    box("metal3", x - 0.3, 0.3, x + 0.3, trim_top, trim)
# inp joins the strips and leaves over the centre column
spine = (trim_x(centre[1]) + TRIM / 2 - 1.0, trim_x(centre[1]) + TRIM / 2 + 1.0)
box("topmetal1", spine[0], trim_y(0) - STRIP_OVER, spine[1], trim_top, trim)

# place INP above the axis and INN mirrored below it
axis = (rows_y[0] + rows_y[5] + BIG) / 2
trim_dx = cols_x[5] + BIG + 2 * TIE + TAP_WIDTH - frame[0] - RIM
placements = {"p": db.DTrans(db.DVector(grid(trim_dx), grid(axis + AXIS_GAP / 2))),
              "n": db.DTrans(db.DTrans.M0, db.DVector(grid(trim_dx), grid(axis - AXIS_GAP / 2)))}
for side, trans in placements.items():
    top.insert(db.DCellInstArray(trim.cell_index(), trans))
    # carry the trunks and the spine past the ring and label them
    outward = 1 if side == "p" else -1
    edge = trans * db.DPoint(0, trim_top)
    end = (ring_top if side == "p" else ring_bottom) + outward * EXIT
    for group, x in enumerate(trim_trunk_x):
        box("metal3", trim_dx + x - 0.3, min(edge.y, end), trim_dx + x + 0.3, max(edge.y, end))
        port(f"t{side}{group}", "metal3", trim_dx + x, end - outward * 0.3, 0.3, 0.3)
    box("topmetal1", trim_dx + spine[0], min(edge.y, end), trim_dx + spine[1], max(edge.y, end))
    port(f"in{side}", "topmetal1", trim_dx + sum(spine) / 2, end - outward * 0.5, 1.0, 0.5)

# substrate ring on vss, with bars under the ties between the arrays and right of the trim
print("drawing the substrate ring")
ring_left = cols_x[0] - TIE
bars = [cols_x[5] + BIG + TIE + TAP_WIDTH / 2, trim_dx + frame[1] - RIM + TIE]
ring_right = trim_dx + trim_trunk_x[-1] + 1.5
half = TAP_WIDTH / 2
tap(ring_left - half, ring_bottom - half, ring_right + half, ring_bottom + half)
tap(ring_left - half, ring_top - half, ring_right + half, ring_top + half)
for x, width in [(ring_left, TAP_WIDTH), (bars[0], 2 * TAP_WIDTH), (bars[1], TAP_WIDTH), (ring_right, TAP_WIDTH)]:
    tap(x - width / 2, ring_bottom + half, x + width / 2, ring_top - half)
port("vss", "metal1", ring_left, axis, half, half)


# the centroids of paired groups agree to one grid step
def centroid(points):
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def check_pair(name, first, second):
    a, b = centroid(first), centroid(second)
    print(f"centroids {name}: ({a.x:.4f}, {a.y:.4f}) and ({b.x:.4f}, {b.y:.4f})")
    if abs(a.x - b.x) > GRID_STEP or abs(a.y - b.y) > GRID_STEP:
        raise RuntimeError(f"the centroids of {name} differ by ({a.x - b.x:.4f}, {a.y - b.y:.4f}) um")


check_pair("Ap against An", centres["Ap"], centres["An"])
check_pair("Rp against Rn", centres["Rp"], centres["Rn"])
check_pair("C_A against C_R", centres["Ap"] + centres["An"], centres["Rp"] + centres["Rn"])
flip = db.DTrans(db.DTrans.M0, db.DVector(0, 2 * axis))
for group in range(TRIM_BITS):
    inp = [placements["p"] * point for point in trim_centres[group]]
    inn = [flip * placements["n"] * point for point in trim_centres[group]]
    assert len(inp) == 2 ** group, (group, len(inp))
    check_pair(f"INP group {group} against INN group {group} mirrored", inp, inn)
    if group:
        check_pair(f"INP group {group} against INP group 0", inp, [placements["p"] * trim_centres[0][0]])

write_cell(layout, top, OUTPUT, "")

# render a picture with klayout -rd image=PATH
if "image" in globals():
    save_picture(OUTPUT, image, 800, 500)
