"""Seavane preamplifier layout"""

import math
import os

import klayout.db as db

from slice import box, label, layer, new_layout, pcell, place, write

CUT = 0.19
PADS = {"Metal1": 0.31}
PAD = 0.38
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def hline(cell, metal, x1, x2, y, width=0.3):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width=0.3):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, bottom, top):
    """Via stack with a pad on every metal from bottom to top."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for metal in levels:
        half = PADS.get(metal, PAD) / 2
        box(cell, metal, x - half, y - half, x + half, y + half)
    for metal in levels[:-1]:
        box(cell, CUTS[metal], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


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
        """Poly bar across the ends of some gates with a contact on each; returns the bar's centre y."""
        centres = [self.gate_x(i) for i in indices]
        edge = self.top + 0.18 if top else self.bottom - 0.58
        y = edge + 0.2
        x1 = min(min(self.gates[i][0] for i in indices), centres[0] - 0.15)
        x2 = max(max(self.gates[i][1] for i in indices), centres[-1] + 0.15)
        box(self.cell, "GatPoly", x1, edge, x2, edge + 0.4)
        for x in centres:
            box(self.cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

        # widen a lone contact's Metal1 to the minimum area
        margin = max(0.0, 0.4 - (centres[-1] - centres[0] + 0.26)) / 2
        box(self.cell, "Metal1", centres[0] - 0.13 - margin, y - 0.13, centres[-1] + 0.13 + margin, y + 0.13)
        return y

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
    short_p_w, short_n_w, short_l = 4.0, 1.0, 0.13
    common_w, common_l = 1.0, 0.13

    # set out the floorplan
    half = 20.4
    rail = 1.0
    segment_pitch = 1.4
    x_inp = 4.5
    x_out = 3.0
    x_pin_out = 5.0
    x_short_end = 5.2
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
    short_p = Device(cell, "pmos", short_p_w, short_l, 1, 0.0, short_n.top + 1.0)
    y_phi1sb = short_p.top + 1.2
    y_bar = short_n.gate_bar([0], top=False)
    vline(cell, "Metal1", 0.0, y_phi1s, y_bar, 0.26)
    via(cell, 0.0, y_phi1s, "Metal1", "Metal2")
    y_bar = short_p.gate_bar([0], top=True)
    vline(cell, "Metal1", 0.0, y_bar, y_phi1sb, 0.26)
    via(cell, 0.0, y_phi1sb, "Metal1", "Metal2")
    y_short = [(short_n.bottom + short_n.top) / 2, (short_p.bottom + short_p.top) / 2]
    for device, y in zip((short_n, short_p), y_short):
        for sign, strip in ((-1, 0), (1, 1)):
            x = device.strips[strip]
            box(cell, "Metal1", min(x, sign * 1.0), y - 0.13, max(x, sign * 1.0), y + 0.13)
            via(cell, sign * 1.0, y, "Metal1", "Metal2")
            hline(cell, "Metal2", sign * 1.0, sign * x_inp, y)

    # run each short's gate line past both spines to balance its coupling
    hline(cell, "Metal2", 0.0, x_short_end, y_phi1s)
    hline(cell, "Metal2", -x_short_end, 0.0, y_phi1sb)

    # tie the short's well to the VDD drop on the axis
    y_short_tap = y_phi1sb + 0.6
    place(cell, pcell(layout, "ntap1", w="2u", l="1u"), -1.0, y_short_tap)
    box(cell, "NWell", -1.3, short_p.bottom - 0.31, 1.3, y_short_tap + 1.24)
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

    # draw each load as four segments in series, the two loads mirrored
    y_load = y_pgate + 1.25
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
    pin("VBN", "Metal2", -half, y_vbn - 0.15, -half + 0.6, y_vbn + 0.15)
    pin("VDD", "Metal2", -half, top - rail, half, top)
    pin("VSS", "Metal1", -half, 0, half, rail)
    return cell, pins


if __name__ == "__main__":
    print("drawing preamp")
    layout = new_layout()
    cell, pins = draw_preamp(layout)
    box_um = cell.dbbox()
    print(f"preamp is {box_um.width():.2f} x {box_um.height():.2f} um with {len(pins)} ports")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    write(layout, cell, os.path.join(root, "build", "gds"))
