"""Seavane slice array and assembly"""

import klayout.db as db

from part_latch import draw_latch
from part_preamp import draw_preamp
from slice import box, label, new_layout, pcell, place, write

# Array grid, in um
PITCH = 8.0
UNIT = 5.72
PLATE_MARGIN = 0.6
TOP_INSET = 0.34
STRAP_WIDTH = 2.0
ARRAY_X0 = 2.0
ARRAY_Y0 = 26.0
COLUMNS = 6
ROWS = 6
HALF_WIDTH = 58.0

# Group B units of the 4 x 4 core, (row, column) counted from the bottom and from x = 0.
# They take five of the core's sixteen edge sides, their share, so that both groups get
# the same strap fringe per unit. The centroid sits 0.1 pitch off centre in each axis,
# the least that five units allow.
GROUP_B = {(0, 1), (1, 0), (1, 3), (2, 1), (3, 3)}

# Buses along the bottom, lowest first
BUSES = ["G1P", "G1N", "G2P", "G2N", "VINP", "VINN", "REFP", "REFN"]
BUS_Y0 = 0.0
BUS_PITCH = 1.6
BUS_WIDTH = 0.8

# Switches of the N side, (name, width, group, gate, source), from the inside out
SWITCHES = [
    ("SNAI", 5.5, "a", "G1N", "VINN"),
    ("SNAR", 5.5, "a", "G2N", "REFN"),
    ("SNBI", 2.5, "b", "G1N", "VINN"),
    ("SNBR", 2.5, "b", "G2P", "REFP"),
]
SWITCH_X0 = 33.0
SWITCH_PITCH = 3.0
SWITCH_Y = 16.0
TAP_Y = (14.0, 14.8)
JOIN_Y = {"a": 22.4, "b": 23.5}
COLLECTOR_X = {"a": (47.6, 48.6), "b": (45.6, 46.6)}

SHIELD_Y = (24.5, 27.3)
STRAP_X = (51.0, 53.0)
SPINE_X = 14.0
LANDING_Y = 77.1
ROUTE_Y = 79.4
PREAMP_Y = 82.0
LATCH_GAP = 4.0
VDD_STRAP_X = (55.0, 57.0)

MIRROR = {"G1P": "G1N", "G1N": "G1P", "G2P": "G2N", "G2N": "G2P",
          "VINP": "VINN", "VINN": "VINP", "REFP": "REFN", "REFN": "REFP"}
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
STACK = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
         ("Metal5", "TopVia1"), ("TopMetal1", "TopVia2"), ("TopMetal2", None)]


def mirror_name(name, side):
    return name if side == "N" else MIRROR.get(name, name)


def sbox(cell, name, sign, x1, y1, x2, y2):
    box(cell, name, sign * x1, y1, sign * x2, y2)


def cuts(cell, via, x1, y1, x2, y2, inset=0.06):
    """Fill a rectangle with as many cuts as fit."""
    size, space = CUT[via], SPACE[via]
    x1, x2 = sorted((x1, x2))
    nx = max(1, int((x2 - x1 - 2 * inset + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * inset + space) / (size + space) + 1e-6))
    sx = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2
    sy = y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            box(cell, via, x, y, x + size, y + size)


def via_stack(cell, low, high, x1, y1, x2, y2):
    """Metals low..high over one rectangle, joined by cuts."""
    names = [m for m, _ in STACK]
    for metal, via in STACK[names.index(low):names.index(high) + 1]:
        box(cell, metal, x1, y1, x2, y2)
        if metal != high:
            cuts(cell, via, x1, y1, x2, y2)


def gate_contact(cell, sign, x, y):
    """Poly pad, contact and Metal1 below an nmos placed at (x, y)."""
    sbox(cell, "GatPoly", sign, x + 0.34, y - 0.40, x + 0.47, y - 0.18)
    sbox(cell, "GatPoly", sign, x + 0.255, y - 0.70, x + 0.555, y - 0.28)
    sbox(cell, "Cont", sign, x + 0.325, y - 0.57, x + 0.485, y - 0.41)
    sbox(cell, "Metal1", sign, x + 0.255, y - 0.64, x + 0.555, y - 0.34)


def column_x(column):
    """Left edge of a MIM in column k (0 next to the axis) on the N side."""
    return ARRAY_X0 + column * PITCH + (PITCH - UNIT) / 2


def row_y(row):
    return ARRAY_Y0 + row * PITCH + (PITCH - UNIT) / 2


def group(row, column):
    return "b" if (row - 1, column - 1) in GROUP_B else "a"


def draw_array(cell, side):
    """One side's 6 x 6 units, the dummy ring, top plates and bottom tracks."""
    layout = cell.layout()
    unit = pcell(layout, "cmim", w="5.72u", l="5.72u")
    sign = 1 if side == "N" else -1
    inner, outer = column_x(0), column_x(COLUMNS - 1) + UNIT
    bottom, top = row_y(0), row_y(ROWS - 1) + UNIT

    # Place the units, mirrored on the P side
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column_x(column)
            if side == "N":
                place(cell, unit, x, row_y(row))
            else:
                place(cell, unit, -x, row_y(row), mirror=True, rotation=180)

    # Join both plates of the dummy ring into VSS rings
    m5 = PLATE_MARGIN
    sbox(cell, "Metal5", sign, inner - m5, bottom - m5, outer + m5, bottom + UNIT + m5)
    sbox(cell, "Metal5", sign, inner - m5, top - UNIT - m5, outer + m5, top + m5)
    sbox(cell, "Metal5", sign, inner - m5, bottom - m5, inner + UNIT + m5, top + m5)
    sbox(cell, "Metal5", sign, outer - UNIT - m5, bottom - m5, outer + m5, top + m5)
    t = TOP_INSET
    sbox(cell, "TopMetal1", sign, inner + t, bottom + t, outer - t, bottom + UNIT - t)
    sbox(cell, "TopMetal1", sign, inner + t, top - UNIT + t, outer - t, top - t)
    sbox(cell, "TopMetal1", sign, inner + t, bottom + t, inner + UNIT - t, top - t)
    sbox(cell, "TopMetal1", sign, outer - UNIT + t, bottom + t, outer - t, top - t)

    # Tie the ring to the shield band, bottom plates directly and top plates at the outer corner
    for column in range(COLUMNS):
        x = column_x(column)
        for i in range(12):
            cx = x + 0.3 + i * 0.45
            sbox(cell, "Via4", sign, cx, bottom - 0.39, cx + 0.19, bottom - 0.2)
    sbox(cell, "TopMetal1", sign, outer - UNIT + t, bottom + t, STRAP_X[1], bottom + 3.4)
    sbox(cell, "Metal5", sign, STRAP_X[0] + 0.2, SHIELD_Y[0] + 1.5, STRAP_X[1] - 0.2, bottom + 1.8)
    cx = (STRAP_X[0] + STRAP_X[1]) / 2
    sbox(cell, "TopVia1", sign, cx - 0.21, bottom + 1.06, cx + 0.21, bottom + 1.48)
    for i in range(3):
        for j in range(2):
            vx = STRAP_X[0] + 0.4 + i * 0.45
            vy = SHIELD_Y[0] + 1.7 + j * 0.45
            sbox(cell, "Via4", sign, vx, vy, vx + 0.19, vy + 0.19)

    # Strap the core top plates across the middle of every gap
    half = STRAP_WIDTH / 2
    for row in range(1, ROWS - 1):
        y = row_y(row) + UNIT / 2
        sbox(cell, "TopMetal1", sign, column_x(1) + t, y - half, column_x(COLUMNS - 2) + UNIT - t, y + half)
    for column in range(1, COLUMNS - 1):
        x = column_x(column) + UNIT / 2
        sbox(cell, "TopMetal1", sign, x - half, row_y(1) + t, x + half, row_y(ROWS - 2) + UNIT - t)

    # Run group A tracks below each core row and group B tracks above it.
    # Each track stays under its row's plate margins, so no top strap sees it through a gap
    # and each group's wiring capacitance follows its unit count.
    collector_end = COLLECTOR_X["a"][1] + 0.1
    for row in range(1, ROWS - 1):
        y = row_y(row)
        tracks = {"a": (y - 0.55, y - 0.05), "b": (y + UNIT + 0.05, y + UNIT + 0.55)}
        for name, (y1, y2) in tracks.items():
            sbox(cell, "Metal4", sign, column_x(1) - 0.1, y1, collector_end, y2)
            y1, y2 = (y1 - 0.45, y2) if name == "a" else (y1, y2 + 0.45)
            cx1, cx2 = COLLECTOR_X[name]
            sbox(cell, "Metal4", sign, cx1, y1, cx2, y2)
            box_x = sorted((sign * cx1, sign * cx2))
            cuts(cell, "Via3", box_x[0], y1, box_x[1], y2)
        for column in range(1, COLUMNS - 1):
            x = column_x(column)
            name = group(row, column)
            vy = y - 0.39 if name == "a" else y + UNIT + 0.2
            for i in range(12):
                cx = x + 0.3 + i * 0.45
                sbox(cell, "Via4", sign, cx, vy, cx + 0.19, vy + 0.19)

    # Drop the collectors to the switch joins
    for name, (x1, x2) in COLLECTOR_X.items():
        y_top = row_y(ROWS - 2) - 0.05 if name == "a" else row_y(ROWS - 2) + UNIT + 1.0
        sbox(cell, "Metal3", sign, x1, JOIN_Y[name] - 0.4, x2, y_top)

    # Lift the top plate over the ring on TopMetal2, because the ring's TopMetal1 closes around the core
    x = SPINE_X
    spine_bottom = row_y(ROWS - 2) + UNIT - t - 2.4
    sbox(cell, "TopVia2", sign, x - 0.45, spine_bottom + 0.5, x + 0.45, spine_bottom + 1.4)
    sbox(cell, "TopMetal2", sign, x - 1.0, spine_bottom, x + 1.0, LANDING_Y - 0.5)
    sbox(cell, "TopMetal1", sign, x - 1.2, LANDING_Y - 2.5, x + 1.2, LANDING_Y + 1.9)
    sbox(cell, "TopVia2", sign, x - 0.45, LANDING_Y - 1.9, x + 0.45, LANDING_Y - 1.0)
    sbox(cell, "TopVia1", sign, x - 0.21, LANDING_Y + 0.5, x + 0.21, LANDING_Y + 0.92)
    sbox(cell, "Metal5", sign, x - 0.7, LANDING_Y, x + 0.7, LANDING_Y + 1.5)
    sbox(cell, "Metal4", sign, x - 0.7, LANDING_Y, x + 0.7, LANDING_Y + 1.5)
    landing = sorted((sign * (x - 0.7), sign * (x + 0.7)))
    cuts(cell, "Via4", landing[0], LANDING_Y, landing[1], LANDING_Y + 1.5)
    return db.DBox(landing[0], LANDING_Y, landing[1], LANDING_Y + 1.5)


def bus_y(name):
    k = BUSES.index(name)
    return BUS_Y0 + k * BUS_PITCH, BUS_Y0 + k * BUS_PITCH + BUS_WIDTH


def bus_tap(cell, x1, x2, name):
    """Via2 from a Metal3 line onto its bus."""
    y1, y2 = bus_y(name)
    cuts(cell, "Via2", min(x1, x2), y1, max(x1, x2), y2)


def draw_switches(cell, side):
    layout = cell.layout()
    sign = 1 if side == "N" else -1

    for index, (name, width, part, gate, source) in enumerate(SWITCHES):
        gate, source = mirror_name(gate, side), mirror_name(source, side)
        device = pcell(layout, "nmos", w=f"{width}u", l="0.13u", ng="1")
        x0 = SWITCH_X0 + index * SWITCH_PITCH
        y0 = SWITCH_Y

        # Place the device and its gate contact, mirrored on the P side
        if side == "N":
            place(cell, device, x0, y0)
        else:
            place(cell, device, -x0, y0, mirror=True, rotation=180)
        gate_contact(cell, sign, x0, y0)
        sbox(cell, "Via1", sign, x0 + 0.31, y0 - 0.585, x0 + 0.5, y0 - 0.395)
        sbox(cell, "Metal2", sign, x0 - 1.0, y0 - 0.64, x0 + 0.555, y0 - 0.34)
        sbox(cell, "Via2", sign, x0 - 0.945, y0 - 0.585, x0 - 0.755, y0 - 0.395)

        # Drop the gate line to its bus
        gate_low = bus_y(gate)[0]
        sbox(cell, "Metal3", sign, x0 - 1.0, gate_low, x0 - 0.7, y0 - 0.34)
        bus_tap(cell, sign * (x0 - 1.0), sign * (x0 - 0.7), gate)

        # Stack the source and drain strips up to Metal3
        for x1, x2 in [(x0 + 0.005, x0 + 0.295), (x0 + 0.515, x0 + 0.805)]:
            sbox(cell, "Metal1", sign, x1, y0, x2, y0 + width)
            sbox(cell, "Metal2", sign, x1 + 0.025, y0, x2 - 0.025, y0 + width)
            for j in range(int((width - 0.1) / 0.48) + 1):
                vy = y0 + 0.08 + j * 0.48
                if vy + 0.19 > y0 + width - 0.05:
                    break
                sbox(cell, "Via1", sign, x1 + 0.05, vy, x1 + 0.24, vy + 0.19)
                sbox(cell, "Via2", sign, x1 + 0.05, vy, x1 + 0.24, vy + 0.19)
        source_low = bus_y(source)[0]
        sbox(cell, "Metal3", sign, x0 + 0.03, source_low, x0 + 0.27, y0 + width)
        bus_tap(cell, sign * (x0 + 0.03), sign * (x0 + 0.27), source)

        # Lift the drain to its group's join
        join = JOIN_Y[part]
        sbox(cell, "Metal3", sign, x0 + 0.54, y0, x0 + 0.78, join + 0.4)
        for vy in (join - 0.3, join + 0.11):
            sbox(cell, "Via2", sign, x0 + 0.565, vy, x0 + 0.755, vy + 0.19)

    # Join the drains to the collectors
    for part, join in JOIN_Y.items():
        xs = [SWITCH_X0 + i * SWITCH_PITCH for i, s in enumerate(SWITCHES) if s[2] == part]
        cx1, cx2 = COLLECTOR_X[part]
        sbox(cell, "Metal2", sign, min(xs) + 0.5, join - 0.4, cx2, join + 0.4)
        x1, x2 = sorted((sign * cx1, sign * cx2))
        cuts(cell, "Via2", x1, join - 0.4, x2, join + 0.4)

    # Tie the substrate under the switches
    tap = pcell(layout, "ptap1", w="14u", l="0.6u")
    x_tap = SWITCH_X0 - 2.0
    if side == "N":
        place(cell, tap, x_tap, TAP_Y[0] + 0.1)
    else:
        place(cell, tap, -x_tap, TAP_Y[0] + 0.1, mirror=True, rotation=180)
    for i in range(28):
        vx = x_tap + 0.2 + i * 0.48
        sbox(cell, "Via1", sign, vx, TAP_Y[0] + 0.305, vx + 0.19, TAP_Y[0] + 0.495)


def draw_floor(cell):
    """Buses, the VSS strip and shield, and the edge straps."""
    w = HALF_WIDTH
    for name in BUSES:
        y1, y2 = bus_y(name)
        box(cell, "Metal2", -w, y1, w, y2)
        label(cell, "Metal2", -w + 0.5, (y1 + y2) / 2, name)
    box(cell, "Metal2", -w, TAP_Y[0], w, TAP_Y[1])
    box(cell, "Metal4", -STRAP_X[1], SHIELD_Y[0], STRAP_X[1], SHIELD_Y[1])
    for sign in (-1, 1):
        sbox(cell, "Metal3", sign, STRAP_X[0], TAP_Y[0], STRAP_X[1], SHIELD_Y[1])
        x = sorted((sign * STRAP_X[0], sign * STRAP_X[1]))
        cuts(cell, "Via2", x[0], TAP_Y[0], x[1], TAP_Y[1])
        cuts(cell, "Via3", x[0], SHIELD_Y[0], x[1], SHIELD_Y[1])
    label(cell, "Metal2", -w + 0.5, sum(TAP_Y) / 2, "VSS")


def draw_capdac(cell):
    """Array and switches of both sides; returns the top-plate landings."""
    draw_floor(cell)
    landings = {}
    for side in ("P", "N"):
        landings["TOP" + side] = draw_array(cell, side)
        draw_switches(cell, side)
    return landings


def shifted(pins, dy):
    return {name: (metal, shape.moved(db.DVector(0, dy))) for name, (metal, shape) in pins.items()}


def stack_between(cell, first, second, x1, y1, x2, y2):
    order = [m for m, _ in STACK]
    low, high = sorted((first, second), key=order.index)
    via_stack(cell, low, high, x1, y1, x2, y2)


def route_top_plate(cell, landing, pin):
    """Landing pad of a top plate up to a preamp input at its bottom edge."""
    metal, shape = pin
    x = shape.center().x
    y1, y2 = ROUTE_Y, ROUTE_Y + 0.8
    box(cell, "Metal4", landing.left, landing.top - 0.5, landing.right, y2)
    box(cell, "Metal4", min(landing.left, x - 0.4), y1, max(landing.right, x + 0.4), y2)
    stack_between(cell, "Metal4", metal, x - 0.4, y1, x + 0.4, y2)
    box(cell, metal, shape.left, y1, shape.right, shape.bottom + 0.1)


def route_between(cell, lower, upper, y_mid):
    """Top-edge pin of one cell to the bottom-edge pin of the cell above."""
    (low_metal, low_shape), (up_metal, up_shape) = lower, upper
    order = [m for m, _ in STACK]
    common = max(low_metal, up_metal, key=order.index)
    half = 0.4
    for metal, shape in (lower, upper):
        x = shape.center().x
        box(cell, metal, shape.left, min(shape.top, y_mid - half), shape.right, max(shape.bottom, y_mid + half))
        stack_between(cell, metal, common, x - half, y_mid - half, x + half, y_mid + half)
    x1, x2 = sorted((low_shape.center().x, up_shape.center().x))
    box(cell, common, x1 - half, y_mid - half, x2 + half, y_mid + half)


def route_side(cell, name, pin, edge):
    """Side pin straight out to the slice edge, labelled there."""
    metal, shape = pin
    if shape.center().x < 0:
        box(cell, metal, -edge, shape.bottom, shape.right, shape.top)
        label(cell, metal, -edge + 0.3, shape.center().y, name)
    else:
        box(cell, metal, shape.left, shape.bottom, edge, shape.top)
        label(cell, metal, edge - 0.3, shape.center().y, name)


def route_rail(cell, pin, strap):
    """Full-width rail out to the Metal5 straps on both sides."""
    metal, shape = pin
    for sign in (-1, 1):
        x1, x2 = sorted((sign * strap[0], sign * strap[1]))
        box(cell, metal, min(shape.left, x1), shape.bottom, max(shape.right, x2), shape.top)
        stack_between(cell, metal, "Metal5", x1 + 0.2, shape.bottom, x2 - 0.2, shape.top)


def draw_slice(layout):
    cell = layout.create_cell("slice_p3")
    landings = draw_capdac(cell)
    preamp, preamp_pins = draw_preamp(layout)
    latch, latch_pins = draw_latch(layout)

    # Stack the preamp above the array and the latch above the preamp
    y_preamp = PREAMP_Y - preamp.dbbox().bottom
    place(cell, preamp, 0, y_preamp)
    y_latch = y_preamp + preamp.dbbox().top + LATCH_GAP - latch.dbbox().bottom
    place(cell, latch, 0, y_latch)
    pre = shifted(preamp_pins, y_preamp)
    lat = shifted(latch_pins, y_latch)

    # Route the top plates and the preamp outputs as mirror images
    route_top_plate(cell, landings["TOPP"], pre["INP"])
    route_top_plate(cell, landings["TOPN"], pre["INN"])
    y_mid = y_preamp + preamp.dbbox().top + LATCH_GAP / 2
    route_between(cell, pre["OUTN"], lat["INP"], y_mid)
    route_between(cell, pre["OUTP"], lat["INN"], y_mid)

    # Bring the phases and the bias out to the sides
    edge = HALF_WIDTH
    for name in ("PHI1", "PHI1B", "PHI1S", "PHI1SB", "VBN"):
        route_side(cell, name, pre[name], edge)
    for name in ("PHI3", "PHI3B"):
        route_side(cell, name, lat[name], edge)

    # Join the supply rails on Metal5 straps at both sides
    rails = {"VSS": [pre["VSS"], lat["VSS"]], "VDD": [pre["VDD"], lat["VDD"]]}
    reach = {}
    for name, strap in (("VSS", STRAP_X), ("VDD", VDD_STRAP_X)):
        ys = [shape.center().y for _, shape in rails[name]]
        low = SHIELD_Y[0] if name == "VSS" else min(ys) - 1.0
        reach[name] = max(ys) + 1.0
        for sign in (-1, 1):
            sbox(cell, "Metal5", sign, strap[0], low, strap[1], reach[name])
        for pin in rails[name]:
            route_rail(cell, pin, strap)
    label(cell, "Metal5", -sum(VDD_STRAP_X) / 2, reach["VDD"] - 1.0, "VDD")

    # Land the VSS straps on the shield band, short of the ring tie's own cuts
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (STRAP_X[0] + 0.1), sign * (STRAP_X[1] - 0.1)))
        cuts(cell, "Via4", x1, SHIELD_Y[0], x2, SHIELD_Y[0] + 1.4)

    # Bring the decisions out at the top
    top = y_latch + latch.dbbox().top
    for name in ("T", "TB"):
        metal, shape = lat[name]
        box(cell, metal, shape.left, shape.bottom, shape.right, top + 1.0)
        label(cell, metal, shape.center().x, top + 0.6, name)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write(layout, draw_slice(layout), "build/gds")
