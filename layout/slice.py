"""Seavane slice layout"""

import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# GDS layer numbers, datatype 0 draws
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "Vmim": 129, "TopVia2": 133, "TopMetal2": 134,
}
LABEL_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
PAD = 0.38


# Drawing primitives

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


_pcells = {}


def pcell(layout, name, **params):
    """One variant of a kit PCell for each parameter set, placed many times."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return _pcells[key]


def place(cell, child, x, y, sign=1, rotation=0):
    """Place a child at (sign * x, y), mirrored about x = 0 when sign is negative."""
    flip = sign < 0
    transform = db.DCplxTrans(1.0, rotation + (180 if flip else 0), flip, sign * x, y)
    return cell.insert(db.DCellInstArray(child.cell_index(), transform))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sbox(cell, name, sign, x1, y1, x2, y2):
    box(cell, name, sign * x1, y1, sign * x2, y2)


def hline(cell, metal, x1, x2, y, width=0.3):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=0.3):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def label(cell, metal, x, y, text):
    """Port label on a metal (datatype 25, which Magic and LVS read)."""
    cell.shapes(layer(cell.layout(), metal, LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(x, y)))


def cuts(cell, via_layer, x1, y1, x2, y2, inset=0.06):
    """Fill a rectangle with as many cuts as fit."""
    size, space = CUT[via_layer], SPACE[via_layer]
    x1, x2 = sorted((x1, x2))
    nx = max(1, int((x2 - x1 - 2 * inset + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * inset + space) / (size + space) + 1e-6))
    sx = x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2
    sy = y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            box(cell, via_layer, x, y, x + size, y + size)


def via(cell, x, y, low="Metal1", high="Metal2", width=None, height=None):
    """Pads on every metal from low to high, centred on (x, y), with cuts between them.
    With no width given, the pads are 0.38 um square and the Metal1 pad 0.31 um."""
    first, last = sorted((METALS.index(low), METALS.index(high)))
    half_x = (width or PAD) / 2
    half_y = (height or width or PAD) / 2
    for metal in METALS[first:last + 1]:
        if metal == "Metal1" and width is None:
            box(cell, metal, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        else:
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    for cut in VIAS[first:last]:
        cuts(cell, cut, x - half_x, y - half_y, x + half_x, y + half_y)


def contact(cell, x, y, width=0.26, height=0.26):
    """Contact on a poly pad that the caller draws, with its Metal1 landing."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def poly_bar(cell, gates, edge):
    """Poly bar across the ends of some gates, given as (left, right), with a contact on each;
    returns the bar's centre y."""
    centres = [(left + right) / 2 for left, right in gates]
    y = edge + 0.2
    x1 = min(min(left for left, _ in gates), centres[0] - 0.15)
    x2 = max(max(right for _, right in gates), centres[-1] + 0.15)
    box(cell, "GatPoly", x1, edge, x2, edge + 0.4)
    for x in centres:
        contact(cell, x, y)

    # widen a lone contact's Metal1 to the minimum area
    margin = max(0.0, 0.4 - (centres[-1] - centres[0] + 0.26)) / 2
    box(cell, "Metal1", centres[0] - 0.13 - margin, y - 0.13, centres[-1] + 0.13 + margin, y + 0.13)
    return y


def write(layout, cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell.name}.gds")
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    print(f"wrote {path}")


# Latch

LATCH_EDGE = 10.1
LATCH_TOP = 22.64
LATCH_PAD = 0.39
TWIST = 0.7
PHI3_Y = 19.0

# Input pair: 22 fingers of 2 um (ten units of two and a dummy at each end) from
# y = PAIR_Y; the drain straps above reach down to the fingers' top
PAIR_Y = 5.0
PAIR_FINGER = 2.0
PAIR_TOP = PAIR_Y + PAIR_FINGER

# Left ends of the devices of the N side, cross-coupled fingers first
CROSS_X = (0.73, 2.3)
PRECHARGE_X = 3.9
BUFFER_X = 5.3
HOLD_X = 6.5

# Input pair units from left to right, A is XMINP and B is XMINN. The order is
# antisymmetric about x = 0, which keeps the halves mirror images, and leaves the
# two centroids 0.35 um apart, the least that such an order allows.
LATCH_PAIR_UNITS = "ABBAABBAAB"


def twist_rows(cell, y_left_p, y_left_n, p_reach, n_reach):
    """Swap two Metal2 rows at x = 0, so that each net sees on one side what
    the other net sees on the other side. Reaches are the rows' outer ends."""
    y_mid = (y_left_p + y_left_n) / 2

    # cross the P net on Metal3
    hline(cell, "Metal2", p_reach[0], -TWIST, y_left_p)
    hline(cell, "Metal2", TWIST, p_reach[1], y_left_n)
    via(cell, -TWIST, y_left_p, "Metal2", "Metal3", LATCH_PAD)
    via(cell, TWIST, y_left_n, "Metal2", "Metal3", LATCH_PAD)
    for x, y in ((-TWIST, y_left_p), (TWIST, y_left_n)):
        box(cell, "Metal3", x - LATCH_PAD / 2, min(y, y_mid - 0.1), x + LATCH_PAD / 2, max(y, y_mid + 0.1))
    box(cell, "Metal3", -TWIST, y_mid - 0.1, TWIST, y_mid + 0.1)

    # cross the N net on Metal2
    hline(cell, "Metal2", n_reach[0], 0.15, y_left_n)
    box(cell, "Metal2", -0.15, y_left_p, 0.15, y_left_n)
    hline(cell, "Metal2", -0.15, n_reach[1], y_left_p)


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
        contact(cell, x, 1.79)
        via(cell, x, 1.79, width=LATCH_PAD)
    hline(cell, "Metal2", -8.6, 8.6, 1.79)

    # join the tail under the pair
    box(cell, "Metal1", -9.76, 2.6, 9.76, 2.9)

    # place the input pair with one dummy finger at each end
    place(cell, pcell(layout, "nmos", w=f"{22 * PAIR_FINGER:g}u", l="0.5u", ng=22), -9.83, PAIR_Y)

    def strip(k):
        return -9.68 + 0.88 * k

    def gate(k):
        return -9.49 + 0.88 * k, -8.99 + 0.88 * k

    for k in [0, 22] + list(range(1, 22, 2)):
        box(cell, "Metal1", strip(k) - 0.08, 2.6, strip(k) + 0.08, PAIR_Y)

    # tie the dummy gates to the tail
    for k, outer in ((0, 0), (21, 22)):
        left, right = gate(k)
        middle = (left + right) / 2
        box(cell, "GatPoly", left, 4.4, right, 4.82)
        contact(cell, middle, 4.61, 0.26, 0.36)
        box(cell, "Metal1", min(strip(outer) - 0.08, middle - 0.13), 4.48,
            max(strip(outer) + 0.08, middle + 0.13), 4.74)

    # join each unit's gates below and take its drain up
    ends = {}
    for unit, kind in enumerate(LATCH_PAIR_UNITS):
        x = strip(2 * unit + 2)

        # land A on the left and B on the right on the lower rows
        lower = (kind == "A") == (x < 0)
        box(cell, "GatPoly", gate(2 * unit + 1)[0], 4.4, gate(2 * unit + 2)[1], 4.82)
        contact(cell, x, 4.61, 0.26, 0.36)
        y_gate = 3.4 if lower else 4.1
        box(cell, "Metal1", x - 0.13, y_gate, x + 0.13, 4.79)
        via(cell, x, y_gate, width=LATCH_PAD)
        y_drain = 9.6 if lower else 10.3
        box(cell, "Metal1", x - 0.08, PAIR_TOP, x + 0.08, y_drain)
        via(cell, x, y_drain, width=LATCH_PAD)
        ends.setdefault(kind, []).append(x)

    # swap the gate rows and the drain rows at the centre
    reach = {kind: (min(xs) - LATCH_PAD / 2, max(xs) + LATCH_PAD / 2) for kind, xs in ends.items()}
    twist_rows(cell, 3.4, 4.1, reach["A"], reach["B"])
    twist_rows(cell, 9.6, 10.3, reach["A"], reach["B"])

    # drop the inputs straight to the bottom edge
    for name, x in (("INP", -5.0), ("INN", 5.0)):
        via(cell, x, 3.4, "Metal2", "Metal3", LATCH_PAD)
        box(cell, "Metal3", x - 0.1, 0, x + 0.1, 3.4)
        pin(name, "Metal3", x - 0.1, 0, x + 0.1, 3.4, x, 0.3)

    # place the equalizer between the pair drains
    place(cell, pcell(layout, "nmos", w="1u", l="0.13u", ng=1), -0.405, 10.9)
    box(cell, "GatPoly", -0.065, 11.9, 0.065, 12.2)
    box(cell, "GatPoly", -0.15, 12.2, 0.15, 12.5)
    contact(cell, 0, 12.35)
    via(cell, 0, 12.35, width=LATCH_PAD)
    hline(cell, "Metal2", -LATCH_EDGE, LATCH_EDGE, 12.35)
    pin("PHI3B", "Metal2", LATCH_EDGE - 0.6, 12.2, LATCH_EDGE, 12.5, LATCH_EDGE - 0.3, 12.35)

    # Cover every PMOS with one select implant, because the PCells' own pSD pieces
    # would sit closer together than pSD.b allows.
    box(cell, "pSD", -HOLD_X - 1.5, 16.3, HOLD_X + 1.5, 19.9)

    # run the precharge phase above the precharge PMOS
    hline(cell, "Metal2", -LATCH_EDGE, LATCH_EDGE, PHI3_Y)
    pin("PHI3", "Metal2", -LATCH_EDGE, PHI3_Y - 0.15, -LATCH_EDGE + 0.6, PHI3_Y + 0.15, -LATCH_EDGE + 0.3, PHI3_Y)

    # draw both halves and swap their outputs and decisions at the centre
    for side in (-1, 1):
        draw_latch_half(layout, cell, side)
    gate_reach, drain_reach = BUFFER_X + 0.15 + LATCH_PAD / 2, CROSS_X[1] + 1.03 + LATCH_PAD / 2
    twist_rows(cell, 15.3, 16.0, (-gate_reach, drain_reach), (-drain_reach, gate_reach))
    output_reach, gate_reach = HOLD_X + 1.17 + LATCH_PAD / 2, HOLD_X + 0.70 + LATCH_PAD / 2
    twist_rows(cell, 20.83, 20.13, (-output_reach, gate_reach), (-gate_reach, output_reach))

    # take the decisions up to the top edge
    for name, x in (("TB", -HOLD_X - 1.17), ("T", HOLD_X + 1.17)):
        via(cell, x, 20.83, "Metal1", "Metal3", LATCH_PAD)
        box(cell, "Metal3", x - 0.1, 20.83, x + 0.1, LATCH_TOP)
        pin(name, "Metal3", x - 0.1, 20.83, x + 0.1, LATCH_TOP, x, 22.3)

    return cell, pins


def draw_latch_half(layout, cell, s):
    """One half of the regenerative stage, drawn for the N side (s = 1) and
    mirrored about x = 0 for the P side (s = -1)."""

    # Interleave the cross-coupled fingers, this side's inverter inside and the
    # other side's outside, each finger an NMOS under a PMOS on one poly.
    for x, drain_row, gate_row in ((CROSS_X[0], 15.3, 16.0), (CROSS_X[1], 16.0, 15.3)):
        place(cell, pcell(layout, "nmos", w="4u", l="0.5u", ng=1), x, 10.9, s)
        place(cell, pcell(layout, "pmos", w="2u", l="0.5u", ng=1), x, 16.6, s)
        source, gate, drain = x + 0.15, x + 0.34, x + 1.03
        sbox(cell, "GatPoly", s, gate, 14.9, gate + 0.5, 16.6)
        sbox(cell, "GatPoly", s, x, 15.15, gate + 0.5, 15.45)
        contact(cell, s * source, 15.3, 0.26, 0.36)
        sbox(cell, "Metal1", s, source - 0.13, min(15.12, gate_row), source + 0.13, max(15.48, gate_row))
        via(cell, s * source, gate_row, width=LATCH_PAD)
        sbox(cell, "Metal1", s, drain - 0.08, 14.9, drain + 0.08, 16.6)
        via(cell, s * drain, drain_row, width=LATCH_PAD)
        sbox(cell, "Metal1", s, source - 0.08, 18.6, source + 0.08, 21.4)

    # take the sources down, the inner one onto the pair drain below it
    inner, outer = CROSS_X[0] + 0.15, CROSS_X[1] + 0.15
    sbox(cell, "Metal1", s, inner - 0.08, PAIR_TOP, inner + 0.08, 10.9)
    sbox(cell, "Metal1", s, outer - 0.08, 10.3, outer + 0.08, 10.9)
    via(cell, s * outer, 10.3, width=LATCH_PAD)

    # join the equalizer to the inner source
    sbox(cell, "Metal1", s, 0.175, 11.2, inner + 0.08, 11.6)

    # add the output precharge
    x = PRECHARGE_X
    place(cell, pcell(layout, "pmos", w="1u", l="0.13u", ng=1), x, 17.6, s)
    sbox(cell, "Metal1", s, x + 0.07, 18.6, x + 0.23, 21.4)
    sbox(cell, "Metal1", s, x + 0.58, 15.3, x + 0.74, 17.6)
    via(cell, s * (x + 0.66), 15.3, width=LATCH_PAD)
    sbox(cell, "GatPoly", s, x + 0.34, 18.6, x + 0.47, PHI3_Y - 0.15)
    sbox(cell, "GatPoly", s, x + 0.34, PHI3_Y - 0.15, x + 0.81, PHI3_Y + 0.15)
    contact(cell, s * (x + 0.66), PHI3_Y)
    via(cell, s * (x + 0.66), PHI3_Y, width=LATCH_PAD)

    # add the output buffer
    x = BUFFER_X
    place(cell, pcell(layout, "nmos", w="1u", l="0.13u", ng=1), x, 13.9, s)
    place(cell, pcell(layout, "pmos", w="0.5u", l="0.13u", ng=1), x, 16.6, s)
    sbox(cell, "GatPoly", s, x + 0.34, 14.9, x + 0.47, 16.6)
    sbox(cell, "GatPoly", s, x, 15.15, x + 0.47, 15.45)
    contact(cell, s * (x + 0.15), 15.3)
    via(cell, s * (x + 0.15), 15.3, width=LATCH_PAD)
    sbox(cell, "Metal1", s, x + 0.58, 13.9, x + 0.74, 17.1)
    sbox(cell, "Metal1", s, x + 0.07, 13.5, x + 0.23, 13.9)
    sbox(cell, "Metal1", s, x + 0.07, 17.1, x + 0.23, 21.4)

    # add the SR hold stage, parallel NMOS under series PMOS
    x = HOLD_X
    place(cell, pcell(layout, "nmos", w="1.2u", l="0.13u", ng=2), x, 14.3, s)
    place(cell, pcell(layout, "pmos", w="6u", l="0.13u", ng=2), x, 16.6, s)
    sbox(cell, "GatPoly", s, x + 0.34, 14.9, x + 0.47, 16.6)
    sbox(cell, "GatPoly", s, x + 0.85, 14.9, x + 0.98, 16.6)
    sbox(cell, "GatPoly", s, x, 15.15, x + 0.47, 15.45)
    contact(cell, s * (x + 0.15), 15.3, 0.26, 0.36)
    sbox(cell, "Metal1", s, BUFFER_X + 0.58, 15.2, x + 0.28, 15.4)
    sbox(cell, "Metal1", s, x + 0.58, 14.9, x + 0.74, 15.9)
    sbox(cell, "Metal1", s, x + 0.58, 15.7, x + 1.25, 15.9)
    sbox(cell, "Metal1", s, x + 1.09, 15.7, x + 1.25, 16.6)
    sbox(cell, "Metal1", s, x + 0.07, 13.5, x + 0.23, 14.3)
    sbox(cell, "Metal1", s, x + 1.09, 13.5, x + 1.25, 14.3)
    sbox(cell, "Metal1", s, x + 0.07, 19.6, x + 0.23, 21.4)
    sbox(cell, "Metal1", s, x + 1.09, 19.6, x + 1.25, 20.83)
    sbox(cell, "GatPoly", s, x + 0.85, 19.6, x + 0.98, 19.98)
    sbox(cell, "GatPoly", s, x + 0.55, 19.98, x + 0.98, 20.28)
    contact(cell, s * (x + 0.70), 20.13)
    via(cell, s * (x + 0.70), 20.13, width=LATCH_PAD)

    # tie the local ground down to the rail
    sbox(cell, "Metal1", s, BUFFER_X, 13.1, 9.4, 13.5)
    place(cell, pcell(layout, "ptap1", w="0.78u", l="0.78u"), x + 1.6, 12.9, s)
    via(cell, s * 9.2, 13.3, "Metal1", "Metal3", LATCH_PAD)
    via(cell, s * 9.2, 0.4, "Metal1", "Metal3", LATCH_PAD)
    sbox(cell, "Metal3", s, 9.1, 0.4, 9.3, 13.3)

    # bring the precharge phase down to the tail gate
    via(cell, s * 8.4, 1.79, "Metal2", "Metal3", LATCH_PAD)
    via(cell, s * 8.4, PHI3_Y, "Metal2", "Metal3", LATCH_PAD)
    sbox(cell, "Metal3", s, 8.3, 1.79, 8.5, PHI3_Y)


# Preamplifier

class Device:
    """A kit transistor with its Activ centred on x and its bottom edge at y."""

    def __init__(self, cell, kind, width, length, fingers, x, y):
        layout = cell.layout()
        child = pcell(layout, kind, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=fingers)
        active = child.dbbox_per_layer(layer(layout, "Activ"))
        origin = x - active.width() / 2 - active.left
        place(cell, child, origin, y)
        strips = {round(s.dbbox().center().x, 3) for s in child.shapes(layer(layout, "Metal1")).each()}
        gates = {(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                 for s in child.shapes(layer(layout, "GatPoly")).each()}
        self.cell = cell
        self.strips = [origin + s for s in sorted(strips)]
        self.gates = [(origin + a, origin + b) for a, b in sorted(gates)]
        self.bottom = y
        self.top = y + width / fingers
        self.left = x - active.width() / 2
        self.right = x + active.width() / 2

    def gate_x(self, index):
        return (self.gates[index][0] + self.gates[index][1]) / 2

    def gate_bar(self, indices, top=True):
        """Poly bar across the ends of some gates, above or below the device."""
        edge = self.top + 0.18 if top else self.bottom - 0.58
        return poly_bar(self.cell, [self.gates[i] for i in indices], edge)

    def tie_gate(self, gate, strips, top=True):
        """Tie a dummy gate to its own source and drain strips."""
        y = self.gate_bar([gate], top)
        box(self.cell, "Metal1", self.strips[strips[0]] - 0.08, y - 0.13, self.strips[strips[1]] + 0.08, y + 0.13)
        for index in strips:
            self.extend(index, y + 0.13 if top else y - 0.13)

    def strap(self, indices, y, x1=None, x2=None, metal="Metal2"):
        """Vias on some source or drain strips and a strap across them at y."""
        xs = [self.strips[i] for i in indices]
        for x in xs:
            via(self.cell, x, y, "Metal1", metal)
        ends = xs + [x for x in (x1, x2) if x is not None]
        if max(ends) > min(ends):
            hline(self.cell, metal, min(ends), max(ends), y, PAD)

    def extend(self, index, y):
        """Run a source or drain strip on Metal1 out to y."""
        x = self.strips[index]
        box(self.cell, "Metal1", x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def resistor(cell, kind, length, x, y):
    """Straight poly resistor with its body from y to y + length; returns its two head centres."""
    child = pcell(cell.layout(), kind, w="0.5u", l=f"{length:.3f}u", b=0)
    place(cell, child, x - 0.25, y)
    return (x, y - 0.28), (x, y + length + 0.28)


def draw_preamp(layout):
    cell = layout.create_cell("preamp")
    pins = {}

    # size the devices as in spice/preamp.sp
    pair_w, pair_l, pair_fingers = 30.0, 0.2, 4
    neutral_w, neutral_l, neutral_fingers = 15.0, 0.13, 2
    tail_w, tail_l, tail_units = 4.0, 2.0, 6
    bleed_w, bleed_l, bleed_units = 3.0, 2.0, 4
    load_l, load_segments = 53.8, 4
    series_l = 7.7
    high_l, high_segments = 180.0, 12
    switch_p_w, switch_p_l, switch_p_fingers = 24.0, 0.13, 4
    switch_n_w, switch_n_l = 2.0, 0.13
    short_p_w, short_p_fingers, short_n_w, short_l = 16.0, 4, 4.0, 0.13
    common_w, common_l = 1.0, 0.13
    equaliser_w, equaliser_l, equaliser_fingers = 12.0, 0.13, 2

    # set out the floorplan
    half = 20.4
    rail = 1.0
    segment_pitch = 1.4
    x_inp = 4.5
    x_out = 3.0
    x_pin_out = 5.0
    x_short_end = 5.2
    x_short_p = 0.83
    x_neutral = 6.6
    x_series = 5.55
    x_switch_n = 6.95
    x_switch_p = 10.3
    x_high = 15.75
    x_phi1, x_phi1b, x_phi1s, x_vdd = 16.6, 17.4, 18.2, 19.0
    x_vss = 19.85
    x_common = 12.6
    x_cross, x_cross_outer, x_jog = 0.35, 0.9, 1.5
    y_phi1s = 1.6

    # tie the bottom rail to the substrate
    box(cell, "Metal1", -half, 0, half, rail)
    place(cell, pcell(layout, "ptap1", w=f"{2 * half - 1:.3f}u", l="0.6u"), -half + 0.5, 0.2)

    # centre the top-plate short on the axis
    short_n = Device(cell, "nmos", short_n_w, short_l, 1, 0.0, y_phi1s + 1.0)
    y_bar = short_n.gate_bar([0], top=False)
    vline(cell, "Metal1", 0.0, y_phi1s, y_bar, 0.26)
    via(cell, 0.0, y_phi1s, "Metal1", "Metal2")
    y = (short_n.bottom + short_n.top) / 2
    y_short = [y]
    for sign, strip in ((-1, 0), (1, 1)):
        x = short_n.strips[strip]
        box(cell, "Metal1", min(x, sign * 1.0), y - 0.13, max(x, sign * 1.0), y + 0.13)
        via(cell, sign * 1.0, y, "Metal1", "Metal2")
        hline(cell, "Metal2", sign * 1.0, sign * x_inp, y)

    # Split the PMOS into two halves of two fingers, INP outside on the left and INN outside
    # on the right, so that the halves are mirror images with the nets swapped. One four-finger
    # device would give one input three strips and the other two.
    y_short_p = short_n.top + 1.0
    short_left, short_right = (
        Device(cell, "pmos", short_p_w / 2, short_l, short_p_fingers // 2, sign * x_short_p, y_short_p)
        for sign in (-1, 1))
    y_phi1sb = short_right.top + 1.2
    y_bar = poly_bar(cell, short_left.gates + short_right.gates, short_right.top + 0.18)
    vline(cell, "Metal1", 0.0, y_bar, y_phi1sb, 0.26)
    via(cell, 0.0, y_phi1sb, "Metal1", "Metal2")

    # strap each input's outer strips to its spine
    y = (short_right.bottom + short_right.top) / 2
    y_short.append(y)
    short_left.strap([0, 2], y, x1=-x_inp)
    short_right.strap([0, 2], y, x2=x_inp)

    # Cross to each input's middle strip in the other half through a twist, which keeps the
    # halves mirror images. Keep the twist in the lower half of the device, because drawn next
    # to the PHI1SB bar it left INN 0.03 fF more on PHI1SB than INP.
    y_low, y_high = y - 1.35, y - 0.65
    short_left.strap([0], y_low)
    short_left.strap([1], y_high)
    short_right.strap([1], y_high)
    short_right.strap([2], y_low)
    twist_rows(cell, y_low, y_high, (short_left.strips[0] - PAD / 2, short_right.strips[1] + PAD / 2),
               (short_left.strips[1] - PAD / 2, short_right.strips[2] + PAD / 2))

    # Run each short's gate line past both spines. PHI1S goes on to the mirror of its feed,
    # because in the slice it passes 3 um above the top-plate route of each side.
    hline(cell, "Metal2", 0.0, x_phi1s, y_phi1s)
    hline(cell, "Metal2", -x_short_end, 0.0, y_phi1sb)

    # tie the short's well to the VDD drop on the axis
    y_short_tap = y_phi1sb + 0.6
    place(cell, pcell(layout, "ntap1", w="2u", l="1u"), -1.0, y_short_tap)
    box(cell, "NWell", short_left.left - 0.31, y_short_p - 0.31, short_right.right + 0.31, y_short_tap + 1.24)
    via(cell, 0.0, y_short_tap + 0.5, "Metal1", "Metal4")

    # lay the input pair out in two cross-coupled rows, A (XM1) and B (XM2)
    y_row1 = y_short_tap + 2.0
    row1 = Device(cell, "nmos", pair_w, pair_l, pair_fingers, 0.0, y_row1)
    y_t1 = row1.top + 0.9
    y_t2 = y_t1 + 0.75
    y_mid = (y_t1 + y_t2) / 2
    y_row2 = y_t2 + 1.15
    row2 = Device(cell, "nmos", pair_w, pair_l, pair_fingers, 0.0, y_row2)
    y_a1 = row1.gate_bar([0, 1], top=True)
    y_b1 = row1.gate_bar([2, 3], top=True)
    y_b2 = row2.gate_bar([0, 1], top=False)
    y_a2 = row2.gate_bar([2, 3], top=False)

    # cross INP under INN between the rows
    hline(cell, "Metal2", -x_jog, x_cross_outer, y_t1)
    hline(cell, "Metal2", -x_cross_outer, x_jog, y_t2)
    vline(cell, "Metal2", -x_jog, y_t1 - 0.15, y_mid + 0.15)
    vline(cell, "Metal2", x_jog, y_mid - 0.15, y_t2 + 0.15)
    for x, y1, y2 in ((-x_cross, y_a1, y_t1), (x_cross_outer, y_t1, y_a2),
                      (x_cross, y_b1, y_t2), (-x_cross_outer, y_t2, y_b2)):
        vline(cell, "Metal1", x, y1, y2, 0.26)
        via(cell, x, y1 if y1 in (y_t1, y_t2) else y2, "Metal1", "Metal2")

    # add a VSS dummy at each end of both rows
    y_mid_tap = row2.top + 1.2
    for row, outward in ((row1, -1), (row2, 1)):
        for sign in (-1, 1):
            dummy_x = sign * (row.right + 0.3 + (pair_l + 0.68) / 2)
            dummy = Device(cell, "nmos", pair_w / pair_fingers, pair_l, 1, dummy_x, row.bottom)
            dummy.tie_gate(0, (0, 1), top=outward > 0)
            for strip in (0, 1):
                dummy.extend(strip, y_mid_tap if outward > 0 else rail)

    # join the pair's sources and bring its drains out
    y_tail_row1 = y_row1 + 1.0
    y_tail_row2 = (row2.bottom + row2.top) / 2
    row1.strap([0, 2, 4], y_tail_row1)
    row2.strap([0, 2, 4], y_tail_row2)
    via(cell, 0.0, y_tail_row1, "Metal2", "Metal3")
    via(cell, 0.0, y_tail_row2, "Metal2", "Metal3")
    y_drain_row1 = (row1.bottom + row1.top) / 2
    row1.strap([1], y_drain_row1, x1=-x_out)
    row1.strap([3], y_drain_row1, x2=x_out)

    # place the Miller neutralisation beside the upper row
    y_cross_p, y_cross_n = y_tail_row2 - 1.25, y_tail_row2 + 1.25
    neutral = {}
    for sign in (-1, 1):
        neutral[sign] = Device(cell, "nmos", neutral_w, neutral_l, neutral_fingers, sign * x_neutral, y_row2)
        y_bar = neutral[sign].gate_bar([0, 1], top=False)
        vline(cell, "Metal1", sign * x_neutral, y_mid, y_bar, 0.26)
        via(cell, sign * x_neutral, y_mid, "Metal1", "Metal2")
        hline(cell, "Metal2", sign * x_neutral, sign * x_jog, y_mid)
    row2.strap([1], y_cross_p, x2=x_out)
    neutral[-1].strap([0, 1, 2], y_cross_p, x2=row2.strips[1])
    row2.strap([3], y_cross_n, x1=-x_out)
    neutral[1].strap([0, 1, 2], y_cross_n, x1=row2.strips[3])
    for sign, y in ((-1, y_drain_row1), (-1, y_cross_n), (1, y_drain_row1), (1, y_cross_p)):
        via(cell, sign * x_out, y, "Metal2", "Metal3")

    # run the input spines up from the pins
    for sign in (-1, 1):
        vline(cell, "Metal3", sign * x_inp, 0, y_mid)
        for y in y_short + [y_mid]:
            via(cell, sign * x_inp, y, "Metal2", "Metal3")

    # place the feedback resistors, switches and the switches' wells
    y_switch = y_row1 + 0.6
    y_fb, y_fb_out = y_switch + 0.4, y_switch + 1.6
    y_vdd_tap = y_switch + switch_p_w / switch_p_fingers / 2
    for sign in (-1, 1):
        low, high = resistor(cell, "rppd", series_l, sign * x_series, y_mid - series_l - 0.28)
        via(cell, high[0], high[1], "Metal1", "Metal2")
        box(cell, "Metal1", low[0] - 0.13, low[1], low[0] + 0.13, y_fb)
        via(cell, low[0], y_fb, "Metal1", "Metal2")

        switch_n = Device(cell, "nmos", switch_n_w, switch_n_l, 1, sign * x_switch_n, y_switch)
        switch_p = Device(cell, "pmos", switch_p_w, switch_p_l, switch_p_fingers, sign * x_switch_p, y_switch)
        outer, inner = (0, 1) if sign < 0 else (1, 0)
        switch_n.strap([inner], y_fb)
        switch_n.strap([outer], y_fb_out)
        switch_p.strap([1, 3], y_fb)
        switch_p.strap([0, 2, 4], y_fb_out)
        hline(cell, "Metal2", switch_p.strips[2], low[0], y_fb, PAD)
        hline(cell, "Metal2", switch_p.strips[2], sign * x_out, y_fb_out, PAD)
        via(cell, sign * x_out, y_fb_out, "Metal2", "Metal3")

        y_bar = switch_n.gate_bar([0], top=False)
        via(cell, switch_n.gate_x(0), y_bar, "Metal1", "Metal2")
        hline(cell, "Metal2", sign * x_phi1, switch_n.gate_x(0), y_bar)
        via(cell, sign * x_phi1, y_bar, "Metal2", "Metal3")
        y_bar = switch_p.gate_bar(range(switch_p_fingers), top=True)
        x_gate = switch_p.gate_x(0 if sign < 0 else switch_p_fingers - 1)
        via(cell, x_gate, y_bar, "Metal1", "Metal2")
        hline(cell, "Metal2", sign * x_phi1b, x_gate, y_bar)
        via(cell, sign * x_phi1b, y_bar, "Metal2", "Metal3")

        outer_edge = switch_p.left if sign < 0 else switch_p.right
        inner_edge = switch_p.right if sign < 0 else switch_p.left
        x_tap = outer_edge + sign * 1.6
        place(cell, pcell(layout, "ntap1", w="1u", l=f"{switch_p.top - switch_p.bottom:.3f}u"), x_tap - 0.5, y_switch)
        via(cell, x_tap, y_vdd_tap, "Metal1", "Metal2")
        hline(cell, "Metal2", x_tap, sign * x_vdd, y_vdd_tap)
        via(cell, sign * x_vdd, y_vdd_tap, "Metal2", "Metal3")
        box(cell, "NWell", inner_edge - sign * 0.31, switch_p.bottom - 0.31, x_tap + sign * 0.74, switch_p.top + 0.31)

    # tie the middle band to the substrate and to the bottom rail
    box(cell, "Metal1", -half, y_mid_tap, half, y_mid_tap + rail)
    place(cell, pcell(layout, "ptap1", w=f"{2 * half - 1:.3f}u", l="0.6u"), -half + 0.5, y_mid_tap + 0.2)
    for sign in (-1, 1):
        vline(cell, "Metal1", sign * x_vss, 0, y_mid_tap + rail, 0.5)

    # draw six tail units with a dummy at each end
    y_tail = y_mid_tap + 1.8
    tail = Device(cell, "nmos", tail_w * (tail_units + 2), tail_l, tail_units + 2, 0.0, y_tail)
    tail_strips = list(range(2, tail_units + 1, 2))
    for strip in [0] + list(range(1, tail_units + 2, 2)) + [tail_units + 2]:
        tail.extend(strip, y_mid_tap + rail)
    tail.tie_gate(0, (0, 1), top=False)
    tail.tie_gate(tail_units + 1, (tail_units + 1, tail_units + 2), top=False)
    y_vbn_bar = tail.gate_bar(range(1, tail_units + 1), top=True)
    y_vbn = y_vbn_bar + 0.6
    x_vbn = tail.gate_x(1)
    via(cell, x_vbn, y_vbn_bar, "Metal1", "Metal2")
    vline(cell, "Metal2", x_vbn, y_vbn_bar, y_vbn)
    hline(cell, "Metal2", -half, x_vbn, y_vbn)
    y_tail_strap = y_tail + 0.8
    tail.strap(tail_strips, y_tail_strap, x1=-x_high)
    via(cell, 0.0, y_tail_strap, "Metal2", "Metal3")
    vline(cell, "Metal3", 0.0, y_tail_row1, y_tail_strap)

    # place the common-mode switch at the tail's right end
    common = Device(cell, "nmos", common_w, common_l, 1, x_common, y_tail + 0.3)
    common.strap([0], y_tail_strap, x1=tail.strips[tail_strips[-1]])
    y_bar = common.gate_bar([0], top=False)
    via(cell, common.gate_x(0), y_bar, "Metal1", "Metal2")
    hline(cell, "Metal2", common.gate_x(0), x_phi1, y_bar)
    via(cell, x_phi1, y_bar, "Metal2", "Metal3")
    x_pgate = common.strips[1]
    common.extend(1, y_tail_strap + 0.9)
    via(cell, x_pgate, y_tail_strap + 0.9, "Metal1", "Metal3")

    # bring the phases in from the sides and down to the switches
    y_phi = {"PHI1": y_vbn + 1.0, "PHI1B": y_vbn + 1.8, "PHI1S": y_vbn + 2.6, "PHI1SB": y_vbn + 3.4}
    for name, x, y_end in (("PHI1", x_phi1, y_switch - 0.6), ("PHI1B", x_phi1b, y_switch + 6.0)):
        hline(cell, "Metal2", -half, x, y_phi[name])
        for sign in (-1, 1):
            via(cell, sign * x, y_phi[name], "Metal2", "Metal3")
            vline(cell, "Metal3", sign * x, y_end, y_phi[name])
    for name, sign, y_end in (("PHI1S", -1, y_phi1s), ("PHI1SB", 1, y_phi1sb)):
        hline(cell, "Metal2", sign * half, sign * x_phi1s, y_phi[name])
        via(cell, sign * x_phi1s, y_phi[name], "Metal2", "Metal3")
        vline(cell, "Metal3", sign * x_phi1s, y_end, y_phi[name])
        via(cell, sign * x_phi1s, y_end, "Metal2", "Metal3")
        hline(cell, "Metal2", sign * x_phi1s, 0.0, y_end)

    # draw the bleed PMOS with a dummy at each end, in one well with its tap
    y_bleed_tap = y_phi["PHI1SB"] + 0.7
    bleed = Device(cell, "pmos", bleed_w * (bleed_units + 2), bleed_l, bleed_units + 2, 0.0, y_bleed_tap + 1.6)
    tap_width = bleed.right - bleed.left
    place(cell, pcell(layout, "ntap1", w=f"{tap_width:.3f}u", l="1u"), bleed.left, y_bleed_tap)
    box(cell, "NWell", bleed.left - 0.31, y_bleed_tap - 0.24, bleed.right + 0.31, bleed.top + 0.31)
    for strip in (0, 1, 3, 5, 6):
        bleed.extend(strip, y_bleed_tap + 0.5)
    bleed.tie_gate(0, (0, 1), top=True)
    bleed.tie_gate(5, (5, 6), top=True)
    y_pgate_bar = bleed.gate_bar([1, 2, 3, 4], top=True)
    y_bleed_vdd = bleed.bottom + 0.6
    y_bleed_out = bleed.top - 0.8
    bleed.strap([0, 1, 3, 5, 6], y_bleed_vdd)
    bleed.strap([2], y_bleed_out, x1=-x_out)
    bleed.strap([4], y_bleed_out, x2=x_out)
    for sign in (-1, 1):
        via(cell, sign * x_out, y_bleed_out, "Metal2", "Metal3")

    # join pgate from the bleed gates to the switch and the resistor
    y_pgate = y_pgate_bar + 0.75
    x_pgate_bar = bleed.gate_x(4)
    via(cell, x_pgate_bar, y_pgate_bar, "Metal1", "Metal2")
    vline(cell, "Metal2", x_pgate_bar, y_pgate_bar, y_pgate)
    hline(cell, "Metal2", x_pgate_bar, x_high, y_pgate)
    via(cell, x_pgate, y_pgate, "Metal2", "Metal3")
    vline(cell, "Metal3", x_pgate, y_tail_strap + 0.9, y_pgate)

    # Put each equaliser half under its output spine with the middle strip on the output, and
    # join their outer strips across the axis as EQM.
    y_phi4 = y_pgate + 1.6
    equaliser = {sign: Device(cell, "nmos", equaliser_w, equaliser_l, equaliser_fingers, sign * x_out, y_phi4 + 0.38)
                 for sign in (-1, 1)}
    y_eqm = equaliser[1].top - 0.4
    for sign, device in equaliser.items():
        device.gate_bar([0, 1], top=False)
        via(cell, sign * x_out, y_phi4, "Metal1", "Metal2")
        via(cell, sign * x_out, (device.bottom + device.top) / 2, "Metal1", "Metal3")
    equaliser[-1].strap([0, 2], y_eqm, x2=equaliser[1].strips[2])
    equaliser[1].strap([0, 2], y_eqm)
    hline(cell, "Metal2", -half, half, y_phi4)

    # The upper ends of the equaliser halves lie more than 20 um above the middle band's tie,
    # which LU.b does not allow for any part of an NMOS: tie the substrate beside them with a
    # strip out to the VSS drop at each side, level with their centre
    x_eq_tap = 4.6
    y_eq_tap = (equaliser[1].bottom + equaliser[1].top) / 2 - 0.3
    for sign in (-1, 1):
        place(cell, pcell(layout, "ptap1", w=f"{x_vss - x_eq_tap:.3f}u", l="0.6u"), x_eq_tap, y_eq_tap, sign)
        vline(cell, "Metal1", sign * x_vss, y_mid_tap, y_eq_tap + 0.6, 0.5)

    # Turn the EQM pull-up so that its strips cross the axis and it is its own mirror image
    y_pull_tap = y_phi4 + 0.3
    y_pull = y_pull_tap + 2.0
    place(cell, pcell(layout, "ntap1", w="1u", l="1u"), -0.5, y_pull_tap)
    place(cell, pcell(layout, "pmos", w="0.5u", l="0.13u", ng=1), 0.25, y_pull, rotation=90)
    box(cell, "NWell", -1.0, y_pull_tap - 0.3, 1.0, y_pull + 1.2)
    vline(cell, "Metal1", 0.0, y_pull_tap + 0.9, y_pull + 0.2, 0.26)
    via(cell, 0.0, y_pull_tap + 0.5, "Metal1", "Metal4")
    vline(cell, "Metal1", 0.0, y_pull + 0.66, y_eqm, 0.26)
    via(cell, 0.0, y_eqm, "Metal1", "Metal2")
    box(cell, "GatPoly", -1.3, y_pull + 0.34, 1.3, y_pull + 0.47)
    for sign in (-1, 1):
        sbox(cell, "GatPoly", sign, 1.0, y_pull + 0.255, 1.3, y_pull + 0.555)
        contact(cell, sign * 1.15, y_pull + 0.405)
        vline(cell, "Metal1", sign * 1.15, y_phi4, y_pull + 0.405, 0.26)
        via(cell, sign * 1.15, y_phi4, "Metal1", "Metal2")

    # draw each load as four segments in series, the two loads mirrored
    y_load = equaliser[1].top + 1.25
    load_length = load_l / load_segments
    high_length = high_l / high_segments
    top = math.ceil((y_load + max(load_length, high_length) + 1.75) * 10) / 10
    y_vdd = top - rail / 2
    for sign in (-1, 1):
        heads = [resistor(cell, "rppd", load_length, sign * (1.6 + k * segment_pitch), y_load)
                 for k in range(load_segments)]
        for k in range(load_segments - 1):
            a, b = heads[k][k % 2], heads[k + 1][k % 2]
            box(cell, "Metal1", min(a[0], b[0]) - 0.23, a[1] - 0.15, max(a[0], b[0]) + 0.23, a[1] + 0.15)
        output = heads[0][1]
        via(cell, output[0], output[1], "Metal1", "Metal2")
        hline(cell, "Metal2", output[0], sign * x_out, output[1])
        via(cell, sign * x_out, output[1], "Metal2", "Metal3")
        supply = heads[-1][1]
        box(cell, "Metal1", supply[0] - 0.23, supply[1], supply[0] + 0.23, y_vdd)

    # draw the rhigh as six segments a side, joined below the loads
    chain = {}
    for sign in (-1, 1):
        chain[sign] = [resistor(cell, "rhigh", high_length, sign * (x_high - k * segment_pitch), y_load)
                       for k in range(high_segments // 2)]
        for k in range(high_segments // 2 - 1):
            a, b = chain[sign][k][1 - k % 2], chain[sign][k + 1][1 - k % 2]
            box(cell, "Metal1", min(a[0], b[0]) - 0.23, a[1] - 0.13, max(a[0], b[0]) + 0.23, a[1] + 0.13)
        inner = chain[sign][-1][0]
        via(cell, inner[0], inner[1], "Metal1", "Metal2")
    hline(cell, "Metal2", -chain[1][-1][0][0], chain[1][-1][0][0], chain[1][-1][0][1])
    start, end = chain[-1][0][0], chain[1][0][0]
    via(cell, start[0], start[1], "Metal1", "Metal3")
    vline(cell, "Metal3", start[0], y_tail_strap, start[1])
    via(cell, start[0], y_tail_strap, "Metal2", "Metal3")
    via(cell, end[0], end[1], "Metal1", "Metal3")
    vline(cell, "Metal3", end[0], y_pgate, end[1])
    via(cell, end[0], y_pgate, "Metal2", "Metal3")

    # run the output spines up and over to the latch inputs
    y_jog_out = top - 1.9
    for sign in (-1, 1):
        vline(cell, "Metal3", sign * x_out, y_fb_out, y_jog_out)
        via(cell, sign * x_out, y_jog_out, "Metal2", "Metal3")
        hline(cell, "Metal2", sign * x_out, sign * x_pin_out, y_jog_out)
        via(cell, sign * x_pin_out, y_jog_out, "Metal2", "Metal3")
        vline(cell, "Metal3", sign * x_pin_out, y_jog_out, top)

    # draw the VDD rail and its drops
    box(cell, "Metal1", -half, top - rail, half, top)
    box(cell, "Metal2", -half, top - rail, half, top)
    for sign in (-1, 1):
        via(cell, sign * x_vdd, y_vdd, "Metal1", "Metal3")
        vline(cell, "Metal3", sign * x_vdd, y_vdd_tap, y_vdd)
    via(cell, 0.0, y_vdd, "Metal1", "Metal4")
    via(cell, 0.0, y_bleed_vdd, "Metal2", "Metal4")
    vline(cell, "Metal4", 0.0, y_short_tap + 0.5, y_vdd, 0.6)

    # label the ports
    def pin(name, metal, x1, y1, x2, y2):
        area = db.DBox(x1, y1, x2, y2)
        pins[name] = (metal, area)
        label(cell, metal, area.center().x, area.center().y, name)

    pin("INP", "Metal3", -x_inp - 0.15, 0, -x_inp + 0.15, 0.6)
    pin("INN", "Metal3", x_inp - 0.15, 0, x_inp + 0.15, 0.6)
    pin("OUTN", "Metal3", -x_pin_out - 0.15, top - 0.6, -x_pin_out + 0.15, top)
    pin("OUTP", "Metal3", x_pin_out - 0.15, top - 0.6, x_pin_out + 0.15, top)
    for name in ("PHI1", "PHI1B", "PHI1S"):
        pin(name, "Metal2", -half, y_phi[name] - 0.15, -half + 0.6, y_phi[name] + 0.15)
    pin("PHI1SB", "Metal2", half - 0.6, y_phi["PHI1SB"] - 0.15, half, y_phi["PHI1SB"] + 0.15)
    pin("PHI4", "Metal2", -half, y_phi4 - 0.15, -half + 0.6, y_phi4 + 0.15)
    pin("VBN", "Metal2", -half, y_vbn - 0.15, -half + 0.6, y_vbn + 0.15)
    pin("VDD", "Metal2", -half, top - rail, half, top)
    pin("VSS", "Metal1", -half, 0, half, rail)
    return cell, pins


# Capacitor array and switches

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


def mirror_name(name, side):
    return name if side == "N" else MIRROR.get(name, name)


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
            place(cell, unit, column_x(column), row_y(row), sign)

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
            cuts(cell, "Via3", sign * cx1, y1, sign * cx2, y2)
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
    cuts(cell, "Via4", sign * (x - 0.7), LANDING_Y, sign * (x + 0.7), LANDING_Y + 1.5)
    landing = sorted((sign * (x - 0.7), sign * (x + 0.7)))
    return db.DBox(landing[0], LANDING_Y, landing[1], LANDING_Y + 1.5)


def bus_y(name):
    k = BUSES.index(name)
    return BUS_Y0 + k * BUS_PITCH, BUS_Y0 + k * BUS_PITCH + BUS_WIDTH


def bus_tap(cell, x1, x2, name):
    """Via2 from a Metal3 line onto its bus."""
    y1, y2 = bus_y(name)
    cuts(cell, "Via2", x1, y1, x2, y2)


def draw_switches(cell, side):
    layout = cell.layout()
    sign = 1 if side == "N" else -1

    for index, (name, width, part, gate, source) in enumerate(SWITCHES):
        gate, source = mirror_name(gate, side), mirror_name(source, side)
        device = pcell(layout, "nmos", w=f"{width}u", l="0.13u", ng="1")
        x0 = SWITCH_X0 + index * SWITCH_PITCH
        y0 = SWITCH_Y

        # Place the device and its gate contact, mirrored on the P side
        place(cell, device, x0, y0, sign)
        sbox(cell, "GatPoly", sign, x0 + 0.34, y0 - 0.40, x0 + 0.47, y0 - 0.18)
        sbox(cell, "GatPoly", sign, x0 + 0.255, y0 - 0.70, x0 + 0.555, y0 - 0.28)
        contact(cell, sign * (x0 + 0.405), y0 - 0.49, 0.3, 0.3)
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
        cuts(cell, "Via2", sign * cx1, join - 0.4, sign * cx2, join + 0.4)

    # Tie the substrate under the switches
    x_tap = SWITCH_X0 - 2.0
    place(cell, pcell(layout, "ptap1", w="14u", l="0.6u"), x_tap, TAP_Y[0] + 0.1, sign)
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
        cuts(cell, "Via2", sign * STRAP_X[0], TAP_Y[0], sign * STRAP_X[1], TAP_Y[1])
        cuts(cell, "Via3", sign * STRAP_X[0], SHIELD_Y[0], sign * STRAP_X[1], SHIELD_Y[1])
    label(cell, "Metal2", -w + 0.5, sum(TAP_Y) / 2, "VSS")


# Slice assembly

def shifted(pins, dy):
    return {name: (metal, shape.moved(db.DVector(0, dy))) for name, (metal, shape) in pins.items()}


def route_top_plate(cell, landing, pin):
    """Landing pad of a top plate up to a preamp input at its bottom edge."""
    metal, shape = pin
    x = shape.center().x
    y1, y2 = ROUTE_Y, ROUTE_Y + 0.8
    box(cell, "Metal4", landing.left, landing.top - 0.5, landing.right, y2)
    box(cell, "Metal4", min(landing.left, x - 0.4), y1, max(landing.right, x + 0.4), y2)
    via(cell, x, (y1 + y2) / 2, "Metal4", metal, 0.8, 0.8)
    box(cell, metal, shape.left, y1, shape.right, shape.bottom + 0.1)


def route_between(cell, lower, upper, y_mid):
    """Top-edge pin of one cell to the bottom-edge pin of the cell above."""
    (low_metal, low_shape), (up_metal, up_shape) = lower, upper
    common = max(low_metal, up_metal, key=METALS.index)
    half = 0.4
    for metal, shape in (lower, upper):
        x = shape.center().x
        box(cell, metal, shape.left, min(shape.top, y_mid - half), shape.right, max(shape.bottom, y_mid + half))
        via(cell, x, y_mid, metal, common, 2 * half)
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
        via(cell, (x1 + x2) / 2, shape.center().y, metal, "Metal5", x2 - x1 - 0.4, shape.height())


def draw_slice(layout):
    cell = layout.create_cell("slice_p3")

    # Draw the array and the switches of both sides
    draw_floor(cell)
    landings = {}
    for side in ("P", "N"):
        print(f"drawing the {side} array and its switches")
        landings["TOP" + side] = draw_array(cell, side)
        draw_switches(cell, side)
    print("drawing the preamp")
    preamp, preamp_pins = draw_preamp(layout)
    print("drawing the latch")
    latch, latch_pins = draw_latch(layout)

    # Stack the preamp above the array and the latch above the preamp
    print("assembling slice_p3")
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
    for name in ("PHI1", "PHI1B", "PHI1S", "PHI1SB", "PHI4", "VBN"):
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
        cuts(cell, "Via4", sign * (STRAP_X[0] + 0.1), SHIELD_Y[0], sign * (STRAP_X[1] - 0.1), SHIELD_Y[0] + 1.4)

    # Bring the decisions out at the top
    top = y_latch + latch.dbbox().top
    for name in ("T", "TB"):
        metal, shape = lat[name]
        box(cell, metal, shape.left, shape.bottom, shape.right, top + 1.0)
        label(cell, metal, shape.center().x, top + 0.6, name)
    return cell


def main(folder="build/gds"):
    layout = new_layout()
    draw_slice(layout)
    for name in ("latch", "preamp", "slice_p3"):
        cell = layout.cell(name)
        size = cell.dbbox()
        print(f"{name} is {size.width():.2f} x {size.height():.2f} um")
        write(layout, cell, folder)


if __name__ == "__main__":
    main(*sys.argv[1:2])
