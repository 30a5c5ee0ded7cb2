import klayout.db as db

from devices import Canvas, command_line, down, gate_vias, mim, mos, tap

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


if __name__ == "__main__":
    command_line("ring", draw)
