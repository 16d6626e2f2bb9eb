# Attenuator layout

import os
import pya

OUT = "build/layout/atten.gds"
UNIT = 11.8
PITCH = 14.0
HALF_ROWS, HALF_COLS = 8, 11

# Pairs of units for each column pair x and -x, each pair point-symmetric about the centre
PLAN = {
    1: [("p1", 1), ("n1", 1), ("p6", 14)],
    2: [("n8", 16)],
    3: [("p8", 16)],
    4: [("p2", 2), ("n2", 2), ("n8", 12)],
    5: [("n7", 16)],
    6: [("p8", 12), ("p7", 4), ("n0", 1)],
    7: [("n6", 14), ("n7", 2), ("p0", 1)],
    8: [("p5", 10), ("n3", 5), ("n7", 2)],
    9: [("p7", 16)],
    10: [("n5", 10), ("p4", 7)],
    11: [("n4", 7), ("p3", 5), ("p0", 5)],
}
# The odd groups put three units on the centre row with zero column sum.
TRIANGLES = {"p1": [1, 2, -3], "n1": [-1, -2, 3], "p2": [4, 5, -9], "n2": [-4, -5, 9]}
CENTRE_DUMMIES = [2, 5, 8]
SIZES = {0: 12, 1: 5, 2: 7, 3: 10, 4: 14, 5: 20, 6: 28, 7: 40, 8: 56}

# Switch widths and fingers of cells/atten.sp
SWITCHES = {1: ("2u", 1), 2: ("2.8u", 1), 3: ("4u", 1), 4: ("5.6u", 1), 5: ("8u", 1),
            6: ("11.2u", 2), 7: ("16u", 2), 8: ("22.4u", 3)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("atten")
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, lower pad, upper pad
CUT_SIZES = {"Via1": (0.19, 0.4, 0.4), "Via2": (0.19, 0.4, 0.4), "Via3": (0.19, 0.4, 0.4),
             "Via4": (0.19, 0.4, 1.0), "TopVia1": (0.42, 1.0, 1.7), "TopVia2": (0.9, 1.9, 2.0)}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, x1, y1, x2, y2, width):
    """A straight route, horizontal or vertical, with square ends that cover its end points."""
    h = width / 2
    rect(name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def stack(x, y, lower, upper):
    """Vias from one metal to another at one point, with pads on the metals between."""
    for cut in CUTS[METALS.index(lower):METALS.index(upper)]:
        size, below, above = CUT_SIZES[cut]
        square(cut, x, y, size)
        square(METALS[CUTS.index(cut)], x, y, below)
        square(METALS[CUTS.index(cut) + 1], x, y, above)


def pin(name, text, x1, y1, x2, y2):
    rect(name, x1, y1, x2, y2)
    top.shapes(layer(name, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layer(name, 2)).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"the kit's PCell {name} did not load; set KLAYOUT_PATH")
    return cell


# Assign units to the grid
def spread(entries, slots):
    """Interleave the nets of a column pair over its slots in proportion to their counts."""
    total = sum(count for _, count in entries)
    given = {net: 0 for net, _ in entries}
    order = []
    for step in range(total):
        net = max(entries, key=lambda entry: entry[1] * (step + 1) / total - given[entry[0]])[0]
        given[net] += 1
        order.append(net)
    return dict(zip(slots, order))


grid = {}
for column, entries in PLAN.items():
    triangle = any(column in map(abs, cells) for cells in TRIANGLES.values())
    rows = [y for y in range(-HALF_ROWS, HALF_ROWS + 1) if not (triangle and y == 0)]
    for y, net in spread(entries, rows).items():
        grid[column, y] = grid[-column, -y] = net
for net, columns in TRIANGLES.items():
    for column in columns:
        grid[column, 0] = net
for y in range(1, HALF_ROWS + 1):
    grid[0, y] = grid[0, -y] = "dummy" if y in CENTRE_DUMMIES else "n0"
grid[0, 0] = "dummy"

# Check the counts and the common centroid
for side in "pn":
    for group, size in SIZES.items():
        cells = [key for key, net in grid.items() if net == f"{side}{group}"]
        assert len(cells) == size, (side, group, len(cells))
        assert sum(x for x, _ in cells) == 0 and sum(y for _, y in cells) == 0, (side, group)
assert len(grid) == (2 * HALF_ROWS + 1) * (2 * HALF_COLS + 1)
print(f"atten: {sum(net != 'dummy' for net in grid.values())} units, centroids checked")

# Set the floorplan
ARRAY_X = 40.0
DEVICE_Y = 11.0
ARRAY_Y = DEVICE_Y + 96.0
RING_C, RING_R = HALF_COLS + 1, HALF_ROWS + 1


def unit_x(column):
    return ARRAY_X + (column + RING_C) * PITCH


def unit_y(row):
    return ARRAY_Y + (row + RING_R) * PITCH


def slot_x(column, slot):
    return unit_x(column) + 1.9 + 4.0 * slot


ARRAY_TOP = unit_y(RING_R) + UNIT


def p_bus_y(group):
    return ARRAY_Y - 9.0 - 4.0 * group


def n_low_bus_y(group):
    return ARRAY_Y - 45.0 - 4.0 * group


def n_top_bus_y(group):
    return ARRAY_TOP + 11.0 + 4.0 * group


DUMMY_LOW_Y = ARRAY_Y - 5.0
DUMMY_TOP_Y = ARRAY_TOP + 5.0
INP_X = unit_x(-RING_C) - 5.0
INN_X = unit_x(RING_C) + UNIT + 5.0
RISER_X = INN_X + 9.0
SLICE_X = ARRAY_X + 20.0
SLICE_W = 40.0

# Place the units and the dummy ring
unit = pcell("cmim", w="11.8u", l="11.8u")
for column in range(-RING_C, RING_C + 1):
    for row in range(-RING_R, RING_R + 1):
        place(unit, unit_x(column), unit_y(row))

# Join the dummy ring's bottom plates
for column in range(-RING_C, RING_C):
    for row in (-RING_R, RING_R):
        rect("Metal5", unit_x(column) + 12.0, unit_y(row) + 5.0, unit_x(column + 1), unit_y(row) + 7.0)
for row in range(-RING_R, RING_R):
    for column in (-RING_C, RING_C):
        rect("Metal5", unit_x(column) + 5.0, unit_y(row) + 12.0, unit_x(column) + 7.0, unit_y(row + 1))

# Run the port lines on narrow Metal3, far below the plates of the other side
for row in range(-HALF_ROWS, HALF_ROWS + 1):
    base = unit_y(row)
    wire("Metal3", INP_X, base + 1.9, unit_x(HALF_COLS) + 12.0, base + 1.9, 0.5)
    wire("Metal3", unit_x(-HALF_COLS), base + 9.9, INN_X, base + 9.9, 0.5)
    stack(INP_X, base + 1.9, "Metal3", "Metal5")
    stack(INN_X, base + 9.9, "Metal3", "Metal5")
pin("Metal5", "inp", INP_X - 1.0, unit_y(-HALF_ROWS), INP_X + 1.0, unit_y(HALF_ROWS) + UNIT)
pin("Metal5", "inn", INN_X - 1.0, unit_y(-HALF_ROWS), INN_X + 1.0, unit_y(HALF_ROWS) + UNIT)
for (column, row), net in grid.items():
    if net != "dummy":
        y = unit_y(row) + (1.9 if net[0] == "p" else 9.9)
        for step in range(4):
            stack(unit_x(column) + 3.0 + 1.9 * step, y, "Metal3", "Metal5")

# Route the top plates on TopMetal2, P nets out at the bottom and N nets at the top
bus_ends = {}
ring_slot = {}
for column in range(-HALF_COLS, HALF_COLS + 1):
    nets = sorted({net for (x, _), net in grid.items() if x == column})
    down = [net for net in nets if net[0] != "n"]
    up = [net for net in nets if net[0] == "n"]
    slots = dict(zip(down, [0, 1, 2])) | dict(zip(up, [2, 1, 0]))
    assert len(set(slots.values())) == len(nets), (column, nets)
    ring_slot[column, -RING_R] = min({0, 1, 2} - {slots[net] for net in down})
    ring_slot[column, RING_R] = min({0, 1, 2} - {slots[net] for net in up})
    for net, slot in slots.items():
        x = slot_x(column, slot)
        rows = [y for (c, y), n in grid.items() if c == column and n == net]
        for row in rows:
            square("TopVia2", x, unit_y(row) + 5.9, 0.9)
        if net == "dummy":
            end = DUMMY_LOW_Y
        elif net[0] == "p":
            end = p_bus_y(int(net[1]))
        else:
            end = n_top_bus_y(int(net[1]))
        start = unit_y(max(rows) if net[0] != "n" else min(rows)) + 5.9
        wire("TopMetal2", x, start, x, end, 2.0)
        square("TopVia2", x, end, 0.9)
        bus_ends.setdefault(net, []).append(x)

# Tie the inner dummies to the ring, top plates on their track and bottom plates on a spine
spine = unit_x(0) + 5.9
wire("Metal2", spine, unit_y(-RING_R) + 5.9, spine, unit_y(max(CENTRE_DUMMIES)) + 5.9, 0.6)
for row in [-RING_R, 0] + [sign * y for y in CENTRE_DUMMIES for sign in (1, -1)]:
    stack(spine, unit_y(row) + 5.9, "Metal2", "Metal5")

# Tie the ring's top plates to the dummy buses
for (column, row), slot in ring_slot.items():
    x = slot_x(column, slot)
    end = DUMMY_LOW_Y if row < 0 else DUMMY_TOP_Y
    wire("TopMetal2", x, unit_y(row) + 5.9, x, end, 2.0)
    square("TopVia2", x, unit_y(row) + 5.9, 0.9)
    square("TopVia2", x, end, 0.9)
for column in (-RING_C, RING_C):
    x = slot_x(column, 1)
    wire("TopMetal2", x, DUMMY_LOW_Y, x, DUMMY_TOP_Y, 2.0)
    for row in range(-RING_R, RING_R + 1):
        square("TopVia2", x, unit_y(row) + 5.9, 0.9)
    for y in (DUMMY_LOW_Y, DUMMY_TOP_Y):
        square("TopVia2", x, y, 0.9)
for y in (DUMMY_LOW_Y, DUMMY_TOP_Y):
    wire("TopMetal1", slot_x(-RING_C, 1), y, slot_x(RING_C, 1), y, 2.0)

# Short the ring's bottom plates to its top plates
corner = unit_x(-RING_C) + 9.0
rect("Metal5", corner - 1.0, DUMMY_LOW_Y, corner + 1.0, unit_y(-RING_R))

# Draw the switch slices
NMOS, PMOS = {}, {}


def mos(kind, x, y, width, fingers):
    """One kit MOS with its gate strap and its source and drain bars; returns the stub points."""
    cache = NMOS if kind == "nmos" else PMOS
    key = (width, fingers)
    if key not in cache:
        cache[key] = pcell(kind, w=width, l="0.13u", ng=fingers)
    place(cache[key], x, y)
    finger = round(float(width[:-1]) / fingers / 0.005) * 0.005
    active = 0.3 + 0.51 * fingers
    for k in range(fingers):
        rect("GatPoly", x + 0.34 + 0.51 * k, y + finger, x + 0.47 + 0.51 * k, y + finger + 0.62)
    rect("GatPoly", x - 0.78, y + finger + 0.30, x + 0.47 + 0.51 * (fingers - 1), y + finger + 0.62)
    square("Cont", x - 0.54, y + finger + 0.46, 0.16)
    square("Metal1", x - 0.54, y + finger + 0.46, 0.32)
    for k in range(0, fingers + 1):
        left = x + 0.07 + 0.51 * k
        if k % 2:
            rect("Metal1", left, y + finger, left + 0.16, y + finger + 1.25)
        else:
            rect("Metal1", left, y - 1.25, left + 0.16, y)
    rect("Metal1", x + 0.5, y + finger + 0.85, x + active + 0.45, y + finger + 1.25)
    rect("Metal1", x - 0.35, y - 1.25, x + 0.23 + 0.51 * 2 * (fingers // 2), y - 0.85)
    if kind == "pmos":
        rect("pSD", x - 0.95, y - 0.3, x + active + 0.18, y + finger + 0.8)
    gate = (x - 0.54, y + finger + 0.46)
    drain = (x + active + 0.25, y + finger + 1.05)
    source = (x - 0.15, y - 1.05)
    for point in (gate, drain, source):
        square("Via1", *point, 0.19)
        square("Metal2", *point, 0.4)
    return gate, drain, source


def stub(point, y):
    """A Metal2 stub from a device terminal to a Metal3 line or rail."""
    wire("Metal2", point[0], point[1], point[0], y, 0.4)
    stack(point[0], y, "Metal2", "Metal3")


RAILS = {"vss": -5.0, "vdd": -6.0, "sp": -7.0, "vcm": -8.0, "sn": -9.0}
LINES = {"plate_p": 10.5, "plate_n": 11.5, "idle": 12.5, "active": 13.5, "t": 14.5}
rail_left, rail_right = SLICE_X - 16.0, SLICE_X + 8 * SLICE_W + 6.0
for name, offset in RAILS.items():
    y = DEVICE_Y + offset
    wire("Metal3", rail_left, y, rail_right, y, 0.5)
    pin("Metal3", name, rail_left - 0.25, y - 0.25, rail_left + 1.75, y + 0.25)
ptap = pcell("ptap1", w="27u", l="0.6u")
ntap = pcell("ntap1", w="1u", l="1u")

for group in range(1, 9):
    left = SLICE_X + SLICE_W * (group - 1)
    y0 = DEVICE_Y
    line = {name: y0 + offset for name, offset in LINES.items()}
    rail = {name: y0 + offset for name, offset in RAILS.items()}
    width, fingers = SWITCHES[group]

    # Place the steering switches
    sum_p = mos("nmos", left + 2.0, y0, width, fingers)
    common_p = mos("nmos", left + 7.0, y0, width, fingers)
    common_n = mos("nmos", left + 12.0, y0, width, fingers)
    sum_n = mos("nmos", left + 17.0, y0, width, fingers)

    # Place the gate drivers and their ties
    invert_n = mos("nmos", left + 22.0, y0, "0.5u", 1)
    buffer_n = mos("nmos", left + 25.0, y0, "0.5u", 1)
    invert_p = mos("pmos", left + 31.0, y0, "1u", 1)
    buffer_p = mos("pmos", left + 34.0, y0, "1u", 1)
    rect("NWell", left + 29.2, y0 - 1.6, left + 37.6, y0 + 2.0)
    place(ntap, left + 35.9, y0 - 0.2)
    square("Metal1", left + 36.4, y0 + 0.3, 0.4)
    stack(left + 36.4, y0 + 0.3, "Metal1", "Metal2")
    stub((left + 36.4, y0 + 0.3), rail["vdd"])
    place(ptap, left + 0.5, y0 - 3.0)
    square("Metal1", left + 0.9, y0 - 2.7, 0.4)
    stack(left + 0.9, y0 - 2.7, "Metal1", "Metal2")
    stub((left + 0.9, y0 - 2.7), rail["vss"])

    # Draw the slice lines
    wire("Metal3", left + 1.0, line["plate_p"], left + 10.0, line["plate_p"], 0.5)
    wire("Metal3", left + 11.0, line["plate_n"], left + 20.0, line["plate_n"], 0.5)
    wire("Metal3", left + 0.5, line["idle"], left + 38.0, line["idle"], 0.5)
    wire("Metal3", left + 0.5, line["active"], left + 38.0, line["active"], 0.5)
    wire("Metal3", left + 20.5, line["t"], left + 39.0, line["t"], 0.5)

    # Connect the devices
    for device, gate, drain, source in [(sum_p, "active", "plate_p", "sp"), (common_p, "idle", "plate_p", "vcm"),
                                        (common_n, "idle", "plate_n", "vcm"), (sum_n, "active", "plate_n", "sn"),
                                        (invert_n, "t", "idle", "vss"), (buffer_n, "idle", "active", "vss"),
                                        (invert_p, "t", "idle", "vdd"), (buffer_p, "idle", "active", "vdd")]:
        stub(device[0], line[gate])
        stub(device[1], line[drain])
        stub(device[2], rail[source])

    # Bring the line in from its pin
    wire("Metal4", left + 39.0, 0.5, left + 39.0, line["t"], 0.6)
    stack(left + 39.0, line["t"], "Metal3", "Metal4")
    pin("Metal4", f"t{group}", left + 38.7, 0.5, left + 39.3, 2.5)

    # Drop the plates from the buses
    for side, x, bus in (("p", left + 4.5, p_bus_y(group)), ("n", left + 14.5, n_low_bus_y(group))):
        wire("Metal4", x, bus, x, line[f"plate_{side}"], 0.6)
        stack(x, line[f"plate_{side}"], "Metal3", "Metal4")
        stack(x, bus, "Metal4", "TopMetal1")
        bus_ends.setdefault(f"{side}{group}-low", []).append(x)

# Drop the summing nodes and the ring to their rails
drops = {"p0": (SLICE_X - 6.0, p_bus_y(0), "sp"), "n0": (SLICE_X + 8 * SLICE_W + 3.0, n_low_bus_y(0), "sn"),
         "dummy": (corner, DUMMY_LOW_Y, "vss")}
for net, (x, bus, rail_name) in drops.items():
    wire("Metal4", x, bus, x, DEVICE_Y + RAILS[rail_name], 0.6)
    stack(x, DEVICE_Y + RAILS[rail_name], "Metal3", "Metal4")
    stack(x, bus, "Metal4", "TopMetal1")
    bus_ends.setdefault(f"{net}-low", []).append(x)

# Draw the buses on TopMetal1
for group in range(9):
    xs = bus_ends[f"p{group}"] + bus_ends[f"p{group}-low"]
    wire("TopMetal1", min(xs), p_bus_y(group), max(xs), p_bus_y(group), 2.0)
    riser = RISER_X + 4.0 * group
    xs = bus_ends[f"n{group}"] + [riser]
    wire("TopMetal1", min(xs), n_top_bus_y(group), riser, n_top_bus_y(group), 2.0)
    xs = bus_ends[f"n{group}-low"] + [riser]
    wire("TopMetal1", min(xs), n_low_bus_y(group), riser, n_low_bus_y(group), 2.0)
    wire("TopMetal2", riser, n_low_bus_y(group), riser, n_top_bus_y(group), 2.0)
    square("TopVia2", riser, n_low_bus_y(group), 0.9)
    square("TopVia2", riser, n_top_bus_y(group), 0.9)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print(f"atten: wrote {OUT}, {box.width():.1f} x {box.height():.1f} um")
