import argparse
import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "areaid_le": (81, 60),
}
PIN, TEXT = 16, 5
MERGED = ("nwell", "nsdm", "psdm", "lvtn")

# bank rows from the top: name, mim side, switch width, switch fingers
ROWS = [("b5", 13.565, 4.705, 8), ("b4", 9.545, 4.705, 4), ("fix", 6.5, None, 0),
        ("b3", 6.705, 4.705, 2), ("b2", 4.73, 4.705, 1), ("b1", 3.36, 2.355, 1), ("b0", 2.39, 1.175, 1)]
# fine slices: mim side, native switch width
LEGS = {"b5": (3.41, 5.61), "b4": (2.41, 2.86), "fix": (2.73, 4.37), "b3": (1.66, 1.38), "b2": (1.13, 0.66)}

PITCH = 29.5        # slice pitch
MIM_X = 5.6         # left edge of the bank's mims in a slice
SWITCH_X = 1.3      # bank switches, left of the mims
TRUNK_X = 0.505     # vss tap column
LEG_GAP = 1.6       # bank mim to leg mim
EDGE = -2.5         # ports on the left edge
Y0 = 2.5            # inverter rows start here, the bank below 0
TRACK = 0.9         # ring line pitch
REGULAR_X = 3.04    # regular pull-up, right of the lvt one


def nm(value):
    return int(round(value * 200)) * 5


def down(value):
    return math.floor(value * 200 + 1e-6) / 200


class Canvas:
    def __init__(self, cell, layout, dx=0.0, dy=0.0, flip=False):
        self.cell, self.layout, self.dx, self.dy, self.flip = cell, layout, dx, dy, flip
        self.merged = {name: db.Region() for name in MERGED}

    def at(self, dx, dy, flip=False):
        child = Canvas(self.cell, self.layout, self.dx + dx, self.dy + dy, flip)
        child.merged = self.merged
        return child

    def box(self, name, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y1, -y2
        shape = db.Box(nm(self.dx + min(x1, x2)), nm(self.dy + min(y1, y2)),
                       nm(self.dx + max(x1, x2)), nm(self.dy + max(y1, y2)))
        if name in self.merged:
            self.merged[name].insert(shape)
        else:
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(shape)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = x1 + down((x2 - x1 - (nx - 1) * pitch - size) / 2)
        y0 = y1 + down((y2 - y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def finish(self):
        for name, region in self.merged.items():
            closed = region.merged().sized(nm(0.19)).sized(-nm(0.19))
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(closed)

    def label(self, text, metal, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        self.box(metal, x1, y1, x2, y2)
        box = db.Box(nm(self.dx + x1), nm(self.dy + y1), nm(self.dx + x2), nm(self.dy + y2))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(box)
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(box.center())))


def mos(c, w, l, nf, kind, near, far, drain_near=True):
    """Fingers along x, diffusion from (0, 0), gate bar below and source/drain buses above.
    Returns the drain and source columns and the gate bar's m1."""
    outer, inner = 0.29, 0.28
    length = 2 * outer + nf * l + (nf - 1) * inner
    c.box("diff", 0, 0, length, w)
    c.box("psdm" if kind.startswith("p") else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if kind.endswith("lvt") or kind == "nvt":
        c.box("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)
    gates = [outer + i * (l + inner) for i in range(nf)]

    # thick oxide, its tip implant and the native marker over each gate
    if kind == "nvt":
        c.box("hvi", -0.185, -0.735, length + 0.185, w + 0.315)
        c.box("hvntm", -0.185, -0.185, length + 0.185, w + 0.185)
        for x in gates:
            c.box("areaid_le", x - 0.1, -0.1, x + l + 0.1, w + 0.1)

    for x in gates:
        c.box("poly", x, -0.55, x + l, w + 0.13)

    # gate bar
    left, right = gates[0], gates[-1] + l
    if right - left < 0.6:
        middle = down((left + right) / 2)
        left, right = middle - 0.3, middle + 0.3
    c.box("poly", left, -0.55, right, -0.2)
    x1, _, x2, _ = c.cuts("licon", left + 0.06, -0.46, right - 0.06, -0.29, 0.17, 0.17)
    c.box("npc", x1 - 0.1, -0.56, x2 + 0.1, -0.19)
    c.box("li", x1 - 0.04, -0.54, x2 + 0.04, -0.21)
    m1, _, m2, _ = c.cuts("mcon", x1, -0.46, x2, -0.29, 0.17, 0.19)
    gate = (m1 - 0.06, -0.52, m2 + 0.06, -0.23)
    c.box("m1", *gate)

    # source and drain columns
    count = int((w - 0.29) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    y0 = down((w - span) / 2)
    drains, sources = [], []
    for j in range(nf + 1):
        x = 0.15 if j == 0 else gates[j - 1] + l + 0.14
        c.cuts("licon", x - 0.085, y0, x + 0.085, y0 + span, 0.17, 0.17)
        c.box("li", x - 0.085, y0 - 0.08, x + 0.085, y0 + span + 0.08)
        _, b1, _, b2 = c.cuts("mcon", x - 0.085, y0, x + 0.085, y0 + span, 0.17, 0.19)
        drain = j % 2 == 1
        (drains if drain else sources).append(x)
        bus = near if drain == drain_near else far
        c.box("m1", x - 0.13, b1 - 0.06, x + 0.13, max(b2 + 0.06, bus + 0.16) if bus is not None else b2 + 0.06)
        if bus is not None:
            c.via1(x, bus)

    # buses
    for bus, columns in ((near, drains if drain_near else sources), (far, sources if drain_near else drains)):
        if bus is not None and columns:
            c.box("m2", min(columns) - 0.16, bus - 0.15, max(columns) + 0.16, bus + 0.15)
    return {"drains": drains, "sources": sources, "gate": gate, "length": length}


def tap(c, kind, x1, y1, x2, y2):
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    a1, b1, a2, b2 = c.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    if x2 - x1 > y2 - y1:
        c.box("li", a1 - 0.08, b1, a2 + 0.08, b2)
        m = c.cuts("mcon", a1, b1, a2, b2, 0.17, 0.19)
        c.box("m1", m[0] - 0.06, m[1] - 0.03, m[2] + 0.06, m[3] + 0.03)
    else:
        c.box("li", a1, b1 - 0.08, a2, b2 + 0.08)
        m = c.cuts("mcon", a1, b1, a2, b2, 0.17, 0.19)
        c.box("m1", m[0] - 0.03, m[1] - 0.06, m[2] + 0.03, m[3] + 0.06)


def mim(c, x, y, side, stripes=1, reach=None):
    c.box("capm", x, y, x + side, y + side)
    c.box("m3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    if side < 2.0:
        c.box("m4", x, y, x + side, y + side)
        c.cuts("via3", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14, 0.2, 0.3)
        return

    # Magic counts metal4 over capm, and above all its edges, as wire capacitance to the
    # bottom plate, although the top plate shields it. The top plate is therefore reached by
    # as few stripes as the routing needs, from a spine beside the mim.
    for i in range(stripes):
        stripe = y + side - (0.14, 3.15)[i]
        c.box("m4", x if reach is None else reach, stripe - 0.5, x + side, stripe)
        c.cuts("via3", x + 0.14, stripe - 0.35, x + side - 0.14, stripe - 0.15, 0.2, 0.4)


def gate_vias(c, gate, y):
    x1, _, x2, _ = gate
    count = max(1, int((x2 - x1 - 0.32) / 0.6) + 1)
    start = x1 + 0.16 + down((x2 - x1 - 0.32 - (count - 1) * 0.6) / 2)
    for i in range(count):
        c.via1(start + i * 0.6, y)


def bank_row(c, name, side, top, width, fingers):
    """One row of a slice: the mim with its switch on the left and, on the base and bits 2
    to 5, the fine leg on the right. top is the mim's top edge. Returns the height of the
    bit's gate line and the leg's gate via (x, y), or None for either."""
    mim(c, MIM_X, top - side, side, 1, MIM_X - 1.3)
    leg_x = MIM_X + side + LEG_GAP

    # plate tab and the wire to it
    c.box("m3", MIM_X - 0.9, top - 1.0, MIM_X, top - 0.5)
    c.via2(MIM_X - 0.6, top - 0.75)
    plate_end = leg_x + 0.25 if name in LEGS else MIM_X - 0.6
    if width is None:
        c.box("m2", TRUNK_X - 0.16, top - 0.9, plate_end + 0.185, top - 0.6)
        c.via1(TRUNK_X, top - 0.75)
        gate_y = None
    else:
        bottom = top - 1.25 - width
        switch = mos(c.at(SWITCH_X, bottom), width, 0.15, fingers, "n", width + 0.5, width + 1.1)
        c.box("m2", SWITCH_X + min(switch["drains"]) - 0.16, top - 0.9, plate_end + 0.185, top - 0.6)
        c.box("m2", TRUNK_X - 0.16, top - 0.3, SWITCH_X + max(switch["sources"]), top)
        c.via1(TRUNK_X, top - 0.15)
        gate_y = bottom - 0.375
        gate_vias(c.at(SWITCH_X, bottom), switch["gate"], -0.375)

    if name not in LEGS:
        return gate_y, None
    gate_x, leg_gate_y = leg(c.at(leg_x, top), *LEGS[name])
    return gate_y, (leg_x + gate_x, top + leg_gate_y)


def leg(c, side, width):
    """The clip leg of one fine slice, local to its mim's left edge and the row's top. The
    plate wire arrives on m2 at y = -0.75 and the node on the bank mim's m4 stripe at
    y = -0.39. Returns the gate via, where the vctrl line runs."""
    top = -1.3
    mim(c, 0.0, top - side, side)

    # plate tab on the bit's plate wire
    c.box("m3", 0.0, top + 0.14, 0.5, -0.5)
    c.via2(0.25, -0.75)

    # The vias up to the island and the node stand right of the switch, because metal3
    # must keep 1.34 um from any capm that it does not surround.
    x, bottom, pads = side + 0.25, top - width, side + 1.65
    switch = mos(c.at(x, bottom), width, 0.7, 1, "nvt", -0.39 - bottom, -1.69 - bottom)
    gate_vias(c.at(x, bottom), switch["gate"], -0.375)

    # node: bank stripe to the drain
    c.box("m4", -LEG_GAP - 0.5, -0.64, pads + 0.25, -0.14)
    c.box("m2", x + switch["drains"][0], -0.52, pads, -0.26)
    c.via2(pads, -0.39)
    c.via3(pads, -0.39)

    # island: source to the mim's top plate
    c.box("m2", x + switch["sources"][0], -1.82, pads, -1.56)
    c.via2(pads, -1.69)
    c.via3(pads, -1.69)
    c.box("m4", side - 0.5, top - 0.64, pads + 0.25, top - 0.14)

    x1, _, x2, _ = switch["gate"]
    return x + (x1 + x2) / 2, bottom - 0.375


def inverter(c, x, inputs, output):
    """One stage around its output strap at x. inputs and output are track heights."""
    left = x - 4.0
    pl = mos(c.at(left, Y0 + 10.7), 3.335, 0.35, 3, "plvt", 4.5, 5.1)
    # odd fingers put the regular device's vr columns between the header's vias
    pr = mos(c.at(left + REGULAR_X, Y0 + 10.7), 4.0, 0.3, 11, "p", 4.5, 5.1, drain_near=False)
    n = mos(c.at(left, Y0 + 3.25, True), 2.0, 0.3, 8, "nlvt", 2.5, 3.1)
    c.box("m2", left + pl["drains"][0], Y0 + 15.05, left + REGULAR_X + pr["sources"][-1], Y0 + 15.35)
    c.box("m2", left + pl["sources"][0], Y0 + 15.65, left + REGULAR_X + pr["drains"][-1], Y0 + 15.95)
    c.box("m1", left + pl["gate"][0], Y0 + 10.18, left + REGULAR_X + pr["gate"][2], Y0 + 10.47)
    c.box("m2", left + n["drains"][0], Y0 + 0.6, x + 0.185, Y0 + 0.9)

    # output strap down to the spine
    c.box("m3", x - 0.25, Y0 + 0.5, x + 0.25, Y0 + 15.45)
    c.via2(x, Y0 + 0.75)
    c.via2(x, Y0 + 15.2)
    c.via2(x, output)
    c.via3(x, Y0 + 0.75)

    # input straps across the ring lines
    for strap in (left + 0.8, left + 3.7):
        c.box("m1", strap - 0.15, Y0 + 3.48, strap + 0.15, Y0 + 10.47)
        c.via1(strap, inputs)
    return left, left + REGULAR_X + pr["length"]


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    c = Canvas(top, layout)

    # bank rows, three identical slices
    tops, gate_lines, leg_gates = {}, {}, []
    y = 0.0
    for name, side, width, fingers in ROWS:
        tops[name] = y
        for k in range(3):
            gate_y, leg_gate = bank_row(c.at(k * PITCH, 0), name, side, y, width, fingers)
        if gate_y is not None:
            gate_lines[name] = gate_y
        if leg_gate is not None:
            leg_gates.append(leg_gate)
        gap = 1.5 if width is None else max(1.5, 2.2 + width - side)
        y -= side + gap
    bottom = y + 1.5 - 1.2
    right = 3 * PITCH + 1.0

    for k in range(4):
        tap(c.at(k * PITCH, 0), "p", TRUNK_X - 0.205, bottom, TRUNK_X + 0.205, Y0 - 0.1)
    for k in range(3):
        x0 = k * PITCH
        c.box("m4", x0 + MIM_X - 1.3, tops["b0"] - 0.64, x0 + MIM_X - 0.5, Y0 + 1.0)
        c.box("m4", x0 + MIM_X - 1.3, Y0 + 0.5, x0 + MIM_X + 1.0, Y0 + 1.0)

    # control lines, ports on the left edge
    for name, gate_y in gate_lines.items():
        c.label(name, "m2", EDGE, gate_y - 0.15, EDGE + 0.5, gate_y + 0.15)
        c.box("m2", EDGE, gate_y - 0.15, 2 * PITCH + SWITCH_X + 4.0, gate_y + 0.15)
    for x, line in leg_gates:
        c.box("m2", -2.0, line - 0.15, 2 * PITCH + x + 0.2, line + 0.15)
        c.via2(-1.75, line)
    lines = [line for _, line in leg_gates]
    c.label("vctrl", "m3", -2.0, min(lines) - 0.25, -1.5, max(lines) + 0.25)

    # ground rail and substrate taps under the inverters
    tap(c, "p", TRUNK_X - 0.205, Y0 - 0.1, right, Y0 + 0.31)
    c.label("vss", "m2", EDGE, Y0, EDGE + 0.5, Y0 + 0.3)
    c.box("m2", EDGE, Y0, right, Y0 + 0.3)
    for x in (1.2, *(k * PITCH + offset for k in range(3) for offset in (TRUNK_X, 15.0, 25.0)), 3 * PITCH + TRUNK_X):
        c.via1(x, Y0 + 0.15)

    # ring lines between vss shields
    tracks = [Y0 + 4.3 + TRACK * i for i in range(7)]
    nodes = {"n1": tracks[1], "n2": tracks[3], "n3": tracks[5]}
    line_left, line_right = 1.7, 2 * PITCH + MIM_X + 0.75 - 4.0 + REGULAR_X + 6.68 + 0.5
    for i, line in enumerate(tracks):
        c.box("m2", line_left, line - 0.15, line_right, line + 0.15)
        if i % 2 == 0:
            c.via1(1.2, line)
            c.box("m2", 1.04, line - 0.15, line_left, line + 0.15)
    c.box("m1", 1.05, Y0 + 0.0, 1.35, tracks[-1] + 0.15)

    # stages
    spans = []
    for k, (node, previous) in enumerate((("n1", "n3"), ("n2", "n1"), ("n3", "n2"))):
        spans.append(inverter(c, k * PITCH + MIM_X + 0.75, nodes[previous], nodes[node]))

    # header, its drain on the rail shared with the stages' sources
    header_left = (spans[0][0] + spans[2][1]) / 2 - 23.35
    header_left = down(header_left)
    head = mos(c.at(header_left, Y0 + 26.9, True), 10.0, 0.3, 80, "p", 10.5, 11.1, drain_near=False)
    c.box("m2", spans[0][0], Y0 + 15.65, spans[2][1], Y0 + 15.95)
    gate_vias(c.at(header_left, Y0 + 26.9, True), head["gate"], -0.375)
    c.label("vbp", "m2", EDGE, Y0 + 27.125, EDGE + 0.5, Y0 + 27.425)
    c.box("m2", EDGE, Y0 + 27.125, header_left + head["gate"][2], Y0 + 27.425)

    # tap buffer
    buffer = spans[2][1] + 3.3
    tp1 = mos(c.at(buffer, Y0 + 10.7), 3.0, 0.15, 1, "p", 3.5, 5.7)
    tn1 = mos(c.at(buffer, Y0 + 3.25, True), 1.5, 0.15, 1, "n", 2.0, 3.1)
    tp2 = mos(c.at(buffer + 2.2, Y0 + 10.7), 4.0, 0.15, 2, "p", 4.5, 5.7)
    tn2 = mos(c.at(buffer + 2.2, Y0 + 3.25, True), 2.0, 0.15, 2, "n", 2.5, 3.1)
    first, second = buffer + 1.2, buffer + 3.9
    c.box("m2", buffer + tp1["drains"][0], Y0 + 14.05, first + 0.185, Y0 + 14.35)
    c.box("m2", buffer + tn1["drains"][0], Y0 + 1.1, first + 0.185, Y0 + 1.4)
    c.box("m3", first - 0.25, Y0 + 1.0, first + 0.25, Y0 + 14.45)
    c.via2(first, Y0 + 14.2)
    c.via2(first, Y0 + 1.25)
    gate = buffer + 0.365
    c.box("m1", gate - 0.15, Y0 + 3.48, gate + 0.15, Y0 + 10.47)
    c.box("m2", line_right, nodes["n3"] - 0.15, gate + 0.16, nodes["n3"] + 0.15)
    c.via1(gate, nodes["n3"])
    gate2 = buffer + 2.2 + (tp2["gate"][0] + tp2["gate"][2]) / 2
    gate2 = down(gate2)
    c.box("m1", gate2 - 0.15, Y0 + 3.48, gate2 + 0.15, Y0 + 10.47)
    c.via2(first, Y0 + 7.0)
    c.box("m2", first, Y0 + 6.85, gate2, Y0 + 7.15)
    c.via1(gate2, Y0 + 7.0)
    c.box("m2", buffer + tp2["drains"][0], Y0 + 15.05, second + 0.185, Y0 + 15.35)
    c.box("m2", buffer + 2.2 + tn2["drains"][0], Y0 + 0.6, second + 0.185, Y0 + 0.9)
    c.box("m3", second - 0.25, Y0 + 0.5, second + 0.25, Y0 + 15.45)
    c.via2(second, Y0 + 15.2)
    c.via2(second, Y0 + 0.75)
    c.box("m3", second, Y0 + 6.75, right, Y0 + 7.25)
    c.label("ck", "m3", right - 0.5, Y0 + 6.75, right, Y0 + 7.25)

    # supply rail, n-well and its taps
    c.box("m2", EDGE, Y0 + 16.25, right, Y0 + 16.55)
    c.label("vcore", "m2", EDGE, Y0 + 16.25, EDGE + 0.5, Y0 + 16.55)
    tap(c, "n", 0.3, Y0 + 27.9, right, Y0 + 28.31)
    for strap in (header_left - 1.2, header_left + head["length"] + 1.2):
        strap = down(strap)
        c.box("m1", strap - 0.15, Y0 + 16.25, strap + 0.15, Y0 + 28.2)
        c.via1(strap, Y0 + 16.4)
    c.box("nwell", 0.0, Y0 + 10.4, right + 0.3, Y0 + 28.5)

    # well taps beside the stages, tied up to the supply rail on m3
    for x in (*(k * PITCH + offset for k in range(3) for offset in (1.3, 13.5)), buffer + 5.5):
        tap(c, "n", x, Y0 + 10.7, x + 0.41, Y0 + 14.7)
        c.via1(x + 0.205, Y0 + 14.5)
        c.via2(x + 0.205, Y0 + 14.5)
        c.box("m3", x - 0.045, Y0 + 14.25, x + 0.455, Y0 + 16.65)
        c.via2(x + 0.205, Y0 + 16.4)

    c.finish()
    layout.write(path)
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    layout, top = draw(args.gds)
    bbox = top.dbbox()
    print(f"ring: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
    if args.png:
        picture(args.gds, args.png)


def picture(gds, png):
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


if __name__ == "__main__":
    main()
