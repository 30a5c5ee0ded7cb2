import klayout.db as db

from devices import Canvas, command_line, mos, tap

PITCH = 1.3         # device column pitch
CENTER = 11.7       # mirror axis, from the outer column of either half
LEFT = 0.7          # outer column of the ref half
DRIVER = 25.0       # output driver, from LEFT

# n gates face p gates across the channel
YN = 3.75
YP = 9.6
TRACKS = [YN + 0.9 + 0.6 * k for k in range(8)]
T_HOLD, T_INV, T_IN, T_A_B, T_A, T_B, T_B_B, T_XN = TRACKS

# bus heights above the p diffusion and below the n diffusion
P_INNER, P_OUT, P_RAIL = 2.5, 3.1, 3.7
N_INNER, N_OUT, N_RAIL = 1.5, 2.1, 2.7


class Mirrored(Canvas):
    """A canvas whose local x runs to the left of its origin."""

    def at(self, dx, dy, flip=False):
        child = Mirrored(self.cell, self.layout, self.dx - dx, self.dy + dy, flip)
        child.merged = self.merged
        return child

    def box(self, name, x1, y1, x2, y2):
        super().box(name, -x1, y1, -x2, y2)


def bar(c, name, x1, x2, y, half=0.15):
    c.box(name, x1 - 0.16, y - half, x2 + 0.16, y + half)


def link(c, x1, x2, y):
    bar(c, "m2", min(x1, x2), max(x1, x2), y)


def strap(c, x, y1, y2):
    c.box("m1", x - 0.15, min(y1, y2), x + 0.15, max(y1, y2))


def riser(c, x, y1, y2, stops):
    c.box("m3", x - 0.25, min(y1, y2) - 0.25, x + 0.25, max(y1, y2) + 0.25)
    for y in stops:
        c.via2(x, y)


def column(c, k, pw, nw):
    """Places for a p device above an n device at column k, with the x of their gate strap
    and of their drain column."""
    x = k * PITCH
    p = n = None
    if pw:
        p = c.at(x, YP), pw
    if nw:
        n = c.at(x, YN, True), nw
    return x + 0.365, x + 0.58, p, n


def device(place, drain, source):
    canvas, width = place
    return mos(canvas, width, 0.15, 1, "n" if canvas.flip else "p", drain, source)


def half(c, own_out, own_comp, other_out, other_comp):
    """Input gate, its complement and half of the xnor core, drawn from the outer column
    inward. The other half is this one mirrored, with the roles of its tracks swapped."""
    top, bottom = YP - 0.23, YN + 0.23

    # input inverter
    gate, drain, p, n = column(c, 0, 1.0, 0.5)
    device(p, P_OUT, P_RAIL)
    device(n, N_OUT, N_RAIL)
    strap(c, gate, bottom, top)
    c.via1(gate, T_IN)
    riser(c, drain, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, T_INV))
    link(c, drain, PITCH + 0.365, T_INV)

    # nor with hold
    gate, drain, p, n = column(c, 1, 2.0, 0.5)
    device(p, P_INNER, P_RAIL)
    device(n, N_OUT, N_RAIL)
    strap(c, gate, bottom, top)
    c.via1(gate, T_INV)
    link(c, drain, 2 * PITCH + 0.15, YP + P_INNER)
    link(c, drain, 2 * PITCH + 0.58, YN - N_OUT)
    hold_x = drain

    gate, drain, p, n = column(c, 2, 2.0, 0.5)
    device(p, P_OUT, P_INNER)
    device(n, N_OUT, N_RAIL)
    strap(c, gate, bottom, top)
    c.via1(gate, T_HOLD)
    riser(c, drain, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, own_out))
    out_x = drain

    # hold comes up from the south edge
    riser(c, hold_x, 0.25, T_HOLD, (T_HOLD,))
    link(c, hold_x, gate, T_HOLD)

    # complement
    gate, drain, p, n = column(c, 3, 1.0, 0.5)
    device(p, P_OUT, P_RAIL)
    device(n, N_OUT, N_RAIL)
    strap(c, gate, bottom, top)
    c.via1(gate, own_out)
    riser(c, drain, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, own_comp))
    comp_x = drain

    # xnor core, rail device of each pair outermost
    gates = []
    for k, nw in ((5, None), (6, 1.0), (7, 1.0), (8, None)):
        gate, drain, p, n = column(c, k, 1.5, nw)
        gates.append(gate)
        outer = k in (5, 7)
        device(p, P_INNER if outer else P_OUT, P_RAIL if outer else P_INNER)
        if n:
            device(n, N_OUT if k == 6 else N_INNER, N_INNER if k == 6 else N_RAIL)
            strap(c, gate, bottom, top)
    link(c, 5 * PITCH + 0.58, 6 * PITCH + 0.15, YP + P_INNER)
    link(c, 7 * PITCH + 0.58, 8 * PITCH + 0.15, YP + P_INNER)
    link(c, 6 * PITCH + 0.15, 7 * PITCH + 0.58, YN - N_INNER)

    # xnor node, joined to the other half at the axis
    xn_x = 6 * PITCH + 0.58
    link(c, xn_x, CENTER, YP + P_OUT)
    link(c, xn_x, CENTER, YN - N_OUT)
    riser(c, xn_x, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, T_XN))

    # core gates
    strap(c, gates[0], own_comp, top)
    strap(c, gates[3], other_out, top)
    for x, y in zip(gates, (own_comp, other_comp, own_out, other_out)):
        c.via1(x, y)

    # own nets run across the axis to the gates of the mirrored half
    mirror = 2 * CENTER
    link(c, comp_x, mirror - gates[1], own_comp)
    c.via1(mirror - gates[1], own_comp)
    link(c, out_x, mirror - gates[3], own_out)
    c.via1(mirror - gates[3], own_out)
    return hold_x


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xor_pd")
    c = Canvas(top, layout)

    # the fb half is the ref half mirrored, so both inputs see the same devices and wires
    ref_half = c.at(LEFT, 0)
    fb_half = Mirrored(top, layout, LEFT + 2 * CENTER, 0)
    fb_half.merged = c.merged
    hold_x = half(ref_half, T_A, T_A_B, T_B, T_B_B)
    half(fb_half, T_B, T_B_B, T_A, T_A_B)

    # output driver, 7.5 um p in four fingers and 1.8 um n in two
    x = LEFT + DRIVER
    mos(c.at(x, YP), 1.875, 0.15, 4, "p", P_OUT, P_RAIL)
    mos(c.at(x, YN, True), 0.9, 0.15, 2, "n", N_OUT, N_RAIL)
    strap(c, x + 0.58, YN + 0.23, YP - 0.23)
    c.via1(x + 0.58, T_XN)
    # xn runs over both halves, so that it couples into both sides alike
    link(c, LEFT + 0.365, x + 0.58, T_XN)
    out_x = x + 0.58
    riser(c, out_x, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT))
    right = x + 3.6
    c.box("m3", out_x, T_A - 0.25, right, T_A + 0.25)
    c.label("out", "m3", right - 0.5, T_A - 0.25, right, T_A + 0.25)

    # inputs
    c.box("m2", 0, T_IN - 0.15, LEFT + 0.365, T_IN + 0.15)
    c.label("ref", "m2", 0, T_IN - 0.15, 0.5, T_IN + 0.15)
    c.label("hold", "m3", LEFT + hold_x - 0.25, 0, LEFT + hold_x + 0.25, 0.5)
    fb_x = LEFT + 2 * CENTER + 0.7
    riser(c, fb_x, 0.25, T_IN, (T_IN,))
    link(c, fb_x, LEFT + 2 * CENTER - 0.365, T_IN)
    c.label("fb", "m3", fb_x - 0.25, 0, fb_x + 0.25, 0.5)

    # hold gate of the fb half tied to ground
    c.via2(LEFT + 2 * CENTER - hold_x, YN - N_RAIL)

    # ground rail with the substrate taps under it
    rail = YN - N_RAIL
    tap(c, "p", 0.3, rail - 0.8, right - 0.3, rail - 0.39)
    c.box("m2", 0, rail - 0.85, right, rail + 0.2)
    c.label("vss", "m2", 0, rail - 0.85, 0.5, rail + 0.2)

    # supply rail with the well taps over it
    rail = YP + P_RAIL
    tap(c, "n", 0.3, rail + 0.4, right - 0.3, rail + 0.81)
    c.box("m2", 0, rail - 0.15, right, rail + 0.85)
    c.label("vdda", "m2", 0, rail - 0.15, 0.5, rail + 0.85)
    c.box("nwell", 0, YP - 0.35, right, rail + 1.0)
    for k in range(int((right - 1.0) / 1.0) + 1):
        c.via1(0.6 + k, rail + 0.605)
        c.via1(0.6 + k, YN - N_RAIL - 0.595)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("xor_pd", draw)
