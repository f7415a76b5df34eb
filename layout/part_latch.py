"""Seavane latch layout"""

from slice import box, db, label, new_layout, pcell, place, write, METALS, VIAS

LATCH_EDGE = 10.1
LATCH_TOP = 22.64
PAD = 0.39
ROW = 0.3
TWIST = 0.7

# Left ends of the devices of the N side, cross-coupled fingers first
CROSS_X = (0.73, 2.3)
PRECHARGE_X = 3.9
BUFFER_X = 5.3
HOLD_X = 6.5

# Input pair units from left to right, A is XMINP and B is XMINN. The order is
# antisymmetric about x = 0, which keeps the halves mirror images, and leaves the
# two centroids 0.35 um apart, the least that such an order allows.
LATCH_PAIR_UNITS = "ABBAABBAAB"


def vias_at(cell, x, y, low="Metal1", high="Metal2"):
    """Square pads on every metal from low to high, one cut between each pair."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for cut in VIAS[first:last]:
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(cell, x, y):
    """Contact on a poly pad that the caller draws, with its Metal1 landing."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def metal2_row(cell, x1, x2, y):
    box(cell, "Metal2", x1, y - ROW / 2, x2, y + ROW / 2)


def twist_rows(cell, y_left_p, y_left_n, p_reach, n_reach):
    """Swap two Metal2 rows at x = 0, so that each net sees on one side what
    the other net sees on the other side. Reaches are the rows' outer ends."""
    y_mid = (y_left_p + y_left_n) / 2

    # cross the P net on Metal3
    metal2_row(cell, p_reach[0], -TWIST, y_left_p)
    metal2_row(cell, TWIST, p_reach[1], y_left_n)
    vias_at(cell, -TWIST, y_left_p, "Metal2", "Metal3")
    vias_at(cell, TWIST, y_left_n, "Metal2", "Metal3")
    for x, y in ((-TWIST, y_left_p), (TWIST, y_left_n)):
        box(cell, "Metal3", x - PAD / 2, min(y, y_mid - 0.1), x + PAD / 2, max(y, y_mid + 0.1))
    box(cell, "Metal3", -TWIST, y_mid - 0.1, TWIST, y_mid + 0.1)

    # cross the N net on Metal2
    metal2_row(cell, n_reach[0], ROW / 2, y_left_n)
    box(cell, "Metal2", -ROW / 2, y_left_p, ROW / 2, y_left_n)
    metal2_row(cell, -ROW / 2, n_reach[1], y_left_p)


def draw_latch(layout):
    cell = layout.create_cell("latch")
    pins = {}

    def pin(name, metal, x1, y1, x2, y2, x, y):
        pins[name] = (metal, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        label(cell, metal, x, y, name)

    # draw the rails and their ties
    box(cell, "Metal1", -LATCH_EDGE, 0, LATCH_EDGE, 0.8)
    place(cell, pcell(layout, "ptap1", w="19.6u", l="0.78u"), -9.8, 0.03)
    box(cell, "Metal1", -LATCH_EDGE, 21.4, LATCH_EDGE, 22.4)
    place(cell, pcell(layout, "ntap1", w="19.6u", l="1u"), -9.8, 21.4)
    box(cell, "NWell", -LATCH_EDGE, 16.29, LATCH_EDGE, LATCH_TOP)
    pin("VSS", "Metal1", -LATCH_EDGE, 0, LATCH_EDGE, 0.8, 0, 0.4)
    pin("VDD", "Metal1", -LATCH_EDGE, 21.4, LATCH_EDGE, 22.4, 0, 21.9)

    # turn the tail so that its source faces the ground rail
    place(cell, pcell(layout, "nmos", w="3u", l="0.5u", ng=1), 1.5, 1.2, rotation=90)
    box(cell, "Metal1", -1.5, 0.8, 1.5, 1.43)
    box(cell, "Metal1", -1.5, 2.15, 1.5, 2.9)
    box(cell, "GatPoly", -2.15, 1.54, 2.15, 2.04)
    for x in (-1.95, 1.95):
        box(cell, "Cont", x - 0.08, 1.71, x + 0.08, 1.87)
        vias_at(cell, x, 1.79)
    metal2_row(cell, -8.6, 8.6, 1.79)

    # join the tail under the pair
    box(cell, "Metal1", -9.76, 2.6, 9.76, 2.9)

    # place the input pair with one dummy finger at each end
    place(cell, pcell(layout, "nmos", w="88u", l="0.5u", ng=22), -9.83, 5.0)

    def strip(k):
        return -9.68 + 0.88 * k

    def gate(k):
        return -9.49 + 0.88 * k, -8.99 + 0.88 * k

    for k in [0, 22] + list(range(1, 22, 2)):
        box(cell, "Metal1", strip(k) - 0.08, 2.6, strip(k) + 0.08, 5.0)

    # tie the dummy gates to the tail
    for k, outer in ((0, 0), (21, 22)):
        left, right = gate(k)
        middle = (left + right) / 2
        box(cell, "GatPoly", left, 4.4, right, 4.82)
        poly_contact(cell, middle, 4.61)
        box(cell, "Metal1", min(strip(outer) - 0.08, middle - 0.13), 4.48, max(strip(outer) + 0.08, middle + 0.13), 4.74)

    # join each unit's gates below and take its drain up
    ends = {}
    for unit, kind in enumerate(LATCH_PAIR_UNITS):
        x = strip(2 * unit + 2)

        # land A on the left and B on the right on the lower rows
        lower = (kind == "A") == (x < 0)
        box(cell, "GatPoly", gate(2 * unit + 1)[0], 4.4, gate(2 * unit + 2)[1], 4.82)
        poly_contact(cell, x, 4.61)
        y_gate = 3.4 if lower else 4.1
        box(cell, "Metal1", x - 0.13, y_gate, x + 0.13, 4.79)
        vias_at(cell, x, y_gate)
        y_drain = 9.6 if lower else 10.3
        box(cell, "Metal1", x - 0.08, 9.0, x + 0.08, y_drain)
        vias_at(cell, x, y_drain)
        ends.setdefault(kind, []).append(x)

    # swap the gate rows and the drain rows at the centre
    reach = {kind: (min(xs) - PAD / 2, max(xs) + PAD / 2) for kind, xs in ends.items()}
    twist_rows(cell, 3.4, 4.1, reach["A"], reach["B"])
    twist_rows(cell, 9.6, 10.3, reach["A"], reach["B"])

    # drop the inputs straight to the bottom edge
    for name, x in (("INP", -5.0), ("INN", 5.0)):
        vias_at(cell, x, 3.4, "Metal2", "Metal3")
        box(cell, "Metal3", x - 0.1, 0, x + 0.1, 3.4)
        pin(name, "Metal3", x - 0.1, 0, x + 0.1, 3.4, x, 0.3)

    # place the equalizer between the pair drains
    place(cell, pcell(layout, "nmos", w="1u", l="0.13u", ng=1), -0.405, 10.9)
    box(cell, "GatPoly", -0.065, 11.9, 0.065, 12.2)
    box(cell, "GatPoly", -0.15, 12.2, 0.15, 12.5)
    box(cell, "Cont", -0.08, 12.27, 0.08, 12.43)
    vias_at(cell, 0, 12.35)
    metal2_row(cell, -LATCH_EDGE, LATCH_EDGE, 12.35)
    pin("PHI3B", "Metal2", LATCH_EDGE - 0.6, 12.2, LATCH_EDGE, 12.5, LATCH_EDGE - 0.3, 12.35)

    # Cover every PMOS with one select implant, because the PCells' own pSD pieces
    # would sit closer together than pSD.b allows.
    box(cell, "pSD", -HOLD_X - 1.5, 16.3, HOLD_X + 1.5, 19.9)

    # run the precharge phase above the PMOS
    metal2_row(cell, -LATCH_EDGE, LATCH_EDGE, 17.5)
    pin("PHI3", "Metal2", -LATCH_EDGE, 17.35, -LATCH_EDGE + 0.6, 17.65, -LATCH_EDGE + 0.3, 17.5)

    # draw both halves and swap their outputs and decisions at the centre
    for side in (-1, 1):
        draw_half(layout, cell, side)
    gate_reach, drain_reach = BUFFER_X + 0.15 + PAD / 2, CROSS_X[1] + 1.03 + PAD / 2
    twist_rows(cell, 15.3, 16.0, (-gate_reach, drain_reach), (-drain_reach, gate_reach))
    output_reach, gate_reach = HOLD_X + 1.17 + PAD / 2, HOLD_X + 0.70 + PAD / 2
    twist_rows(cell, 20.83, 20.13, (-output_reach, gate_reach), (-gate_reach, output_reach))

    # take the decisions up to the top edge
    for name, x in (("TB", -HOLD_X - 1.17), ("T", HOLD_X + 1.17)):
        vias_at(cell, x, 20.83, "Metal1", "Metal3")
        box(cell, "Metal3", x - 0.1, 20.83, x + 0.1, LATCH_TOP)
        pin(name, "Metal3", x - 0.1, 20.83, x + 0.1, LATCH_TOP, x, 22.3)

    return cell, pins


def draw_half(layout, cell, s):
    """One half of the regenerative stage, drawn for the N side (s = 1) and
    mirrored about x = 0 for the P side (s = -1)."""

    def at(child, x, y):
        place(cell, child, s * x, y, mirror=s < 0, rotation=180 if s < 0 else 0)

    def rect(name, x1, y1, x2, y2):
        box(cell, name, s * x1, y1, s * x2, y2)

    def contact(x, y):
        poly_contact(cell, s * x, y)

    def vias(x, y, low="Metal1", high="Metal2"):
        vias_at(cell, s * x, y, low, high)

    # Interleave the cross-coupled fingers, this side's inverter inside and the
    # other side's outside, each finger an NMOS under a PMOS on one poly.
    for x, drain_row, gate_row in ((CROSS_X[0], 15.3, 16.0), (CROSS_X[1], 16.0, 15.3)):
        at(pcell(layout, "nmos", w="4u", l="0.5u", ng=1), x, 10.9)
        at(pcell(layout, "pmos", w="2u", l="0.5u", ng=1), x, 16.6)
        source, gate, drain = x + 0.15, x + 0.34, x + 1.03
        rect("GatPoly", gate, 14.9, gate + 0.5, 16.6)
        rect("GatPoly", x, 15.15, gate + 0.5, 15.45)
        contact(source, 15.3)
        rect("Metal1", source - 0.13, min(15.12, gate_row), source + 0.13, max(15.48, gate_row))
        vias(source, gate_row)
        rect("Metal1", drain - 0.08, 14.9, drain + 0.08, 16.6)
        vias(drain, drain_row)
        rect("Metal1", source - 0.08, 18.6, source + 0.08, 21.4)

    # take the sources down, the inner one onto the pair drain below it
    inner, outer = CROSS_X[0] + 0.15, CROSS_X[1] + 0.15
    rect("Metal1", inner - 0.08, 9.0, inner + 0.08, 10.9)
    rect("Metal1", outer - 0.08, 10.3, outer + 0.08, 10.9)
    vias(outer, 10.3)

    # join the equalizer to the inner source
    rect("Metal1", 0.175, 11.2, inner + 0.08, 11.6)

    # add the output precharge
    x = PRECHARGE_X
    at(pcell(layout, "pmos", w="0.5u", l="0.13u", ng=1), x, 16.6)
    rect("Metal1", x + 0.07, 17.1, x + 0.23, 21.4)
    rect("Metal1", x + 0.58, 15.3, x + 0.74, 16.6)
    vias(x + 0.66, 15.3)
    rect("GatPoly", x + 0.34, 17.1, x + 0.47, 17.35)
    rect("GatPoly", x + 0.34, 17.35, x + 0.81, 17.65)
    rect("Cont", x + 0.58, 17.42, x + 0.74, 17.58)
    vias(x + 0.66, 17.5)

    # add the output buffer
    x = BUFFER_X
    at(pcell(layout, "nmos", w="1u", l="0.13u", ng=1), x, 13.9)
    at(pcell(layout, "pmos", w="0.5u", l="0.13u", ng=1), x, 16.6)
    rect("GatPoly", x + 0.34, 14.9, x + 0.47, 16.6)
    rect("GatPoly", x, 15.15, x + 0.47, 15.45)
    rect("Cont", x + 0.07, 15.22, x + 0.23, 15.38)
    vias(x + 0.15, 15.3)
    rect("Metal1", x + 0.58, 13.9, x + 0.74, 17.1)
    rect("Metal1", x + 0.07, 13.5, x + 0.23, 13.9)
    rect("Metal1", x + 0.07, 17.1, x + 0.23, 21.4)

    # add the SR hold stage, parallel NMOS under series PMOS
    x = HOLD_X
    at(pcell(layout, "nmos", w="1.2u", l="0.13u", ng=2), x, 14.3)
    at(pcell(layout, "pmos", w="6u", l="0.13u", ng=2), x, 16.6)
    rect("GatPoly", x + 0.34, 14.9, x + 0.47, 16.6)
    rect("GatPoly", x + 0.85, 14.9, x + 0.98, 16.6)
    rect("GatPoly", x, 15.15, x + 0.47, 15.45)
    contact(x + 0.15, 15.3)
    rect("Metal1", BUFFER_X + 0.58, 15.2, x + 0.28, 15.4)
    rect("Metal1", x + 0.58, 14.9, x + 0.74, 15.9)
    rect("Metal1", x + 0.58, 15.7, x + 1.25, 15.9)
    rect("Metal1", x + 1.09, 15.7, x + 1.25, 16.6)
    rect("Metal1", x + 0.07, 13.5, x + 0.23, 14.3)
    rect("Metal1", x + 1.09, 13.5, x + 1.25, 14.3)
    rect("Metal1", x + 0.07, 19.6, x + 0.23, 21.4)
    rect("Metal1", x + 1.09, 19.6, x + 1.25, 20.83)
    rect("GatPoly", x + 0.85, 19.6, x + 0.98, 19.98)
    rect("GatPoly", x + 0.55, 19.98, x + 0.98, 20.28)
    rect("Cont", x + 0.62, 20.05, x + 0.78, 20.21)
    vias(x + 0.70, 20.13)

    # tie the local ground down to the rail
    rect("Metal1", BUFFER_X, 13.1, 9.4, 13.5)
    at(pcell(layout, "ptap1", w="0.78u", l="0.78u"), x + 1.6, 12.9)
    vias(9.2, 13.3, "Metal1", "Metal3")
    vias(9.2, 0.4, "Metal1", "Metal3")
    rect("Metal3", 9.1, 0.4, 9.3, 13.3)

    # bring the precharge phase down to the tail gate
    vias(8.4, 1.79, "Metal2", "Metal3")
    vias(8.4, 17.5, "Metal2", "Metal3")
    rect("Metal3", 8.3, 1.79, 8.5, 17.5)


if __name__ == "__main__":
    layout = new_layout()
    cell, pins = draw_latch(layout)
    write(layout, cell, "build/gds")
    for name, (metal, area) in sorted(pins.items()):
        print(f"{name:6s} {metal:7s} {area}")
