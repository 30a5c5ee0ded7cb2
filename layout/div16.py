import klayout.db as db

from devices import Canvas, command_line, mos, tap

PITCH = 1.3
LEFT = 0.7

# n gates face p gates across a channel of four metal2 rows
YN = 3.75
YP = 7.35
ROWS = [YN + 0.9 + 0.6 * k for k in range(4)]

# bus heights above the p diffusion and below the n diffusion
P_INNER, P_OUT, P_RAIL = 2.5, 3.1, 3.7
N_INNER, N_OUT, N_RAIL = 1.5, 2.1, 2.7

# toggle stage sizes: xp1 xp2 xn1 xp3 xn2 xn3 xp4 xn4 xn5 xpq xnq
FIRST = (0.15, dict(xp1=1.0, xp2=1.0, xn1=0.64, xp3=0.84, xn2=0.84, xn3=0.84,
                    xp4=1.0, xn4=0.84, xn5=0.84, xpq=1.26, xnq=0.64))
MIDDLE = (0.3, dict(xp1=0.64, xp2=0.64, xn1=0.42, xp3=0.42, xn2=0.42, xn3=0.42,
                    xp4=0.64, xn4=0.42, xn5=0.42, xpq=0.84, xnq=0.42))
LAST = (0.3, dict(xp1=0.64, xp2=0.64, xn1=0.42, xp3=0.42, xn2=0.84, xn3=0.84,
                  xp4=1.0, xn4=0.55, xn5=0.55, xpq=0.42, xnq=0.84))


def link(c, x1, x2, y):
    c.box("m2", min(x1, x2) - 0.16, y - 0.15, max(x1, x2) + 0.16, y + 0.15)


def strap(c, x, y1, y2):
    c.box("m1", x - 0.15, min(y1, y2), x + 0.15, max(y1, y2))


def riser(c, x, y1, y2, stops):
    c.box("m3", x - 0.25, min(y1, y2) - 0.25, x + 0.25, max(y1, y2) + 0.25)
    for y in stops:
        c.via2(x, y)


class Column:
    """A p device above an n device at column k, either one optional."""

    def __init__(self, c, k, l, pw, nw, p_buses=(P_OUT, P_RAIL), n_buses=(N_OUT, N_RAIL)):
        self.x = LEFT + k * PITCH
        self.gate = self.x + 0.29 + l / 2
        self.left = self.x + 0.15
        self.right = self.x + 0.43 + l
        if pw:
            mos(c.at(self.x, YP), pw, l, 1, "p", *p_buses)
        if nw:
            mos(c.at(self.x, YN, True), nw, l, 1, "n", *n_buses)


def inverter(c, k, pw, nw, row_in, row_out):
    col = Column(c, k, 0.15, pw, nw)
    strap(c, col.gate, YN + 0.23, YP - 0.23)
    c.via1(col.gate, row_in)
    stops = (YP + P_OUT, YN - N_OUT) if row_out is None else (YP + P_OUT, YN - N_OUT, row_out)
    riser(c, col.right, YP + P_OUT, YN - N_OUT, stops)
    return col


def stage(c, k, sizes, ck_from):
    """TSPC toggle stage in six columns from column k. ck arrives on the top row from x ck_from,
    q leaves on the top row from the returned x."""
    l, w = sizes

    # qb keeps two rows away from ck, which kicked it up on every clock edge and slowed its fall
    r_qb, r_x, r_y, r_ck = ROWS
    top, bottom = YP - 0.23, YN + 0.23

    # xp1 over xn1, both gated by qb
    c0 = Column(c, k, l, w["xp1"], w["xn1"], (P_INNER, P_RAIL), (N_OUT, N_RAIL))
    strap(c, c0.gate, bottom, top)
    c.via1(c0.gate, r_qb)
    riser(c, c0.right, YN - N_OUT, r_x, (YN - N_OUT, r_x))

    # xp2 over xn3, both clocked
    c1 = Column(c, k + 1, l, w["xp2"], w["xn3"], (P_OUT, P_INNER), (N_INNER, N_RAIL))
    strap(c, c1.gate, bottom, top)
    c.via1(c1.gate, r_ck)
    riser(c, c1.right, YP + P_OUT, r_x, (YP + P_OUT, r_x))
    link(c, c0.right, c1.left, YP + P_INNER)

    # xp3 over xn2, y on both drains
    c2 = Column(c, k + 2, l, w["xp3"], w["xn2"], (P_OUT, P_RAIL), (N_OUT, N_INNER))
    strap(c, c2.gate, top, r_ck)
    c.via1(c2.gate, r_ck)
    strap(c, c2.gate, bottom, r_x)
    c.via1(c2.gate, r_x)
    riser(c, c2.right, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, r_y))
    link(c, c1.right, c2.left, YN - N_INNER)
    link(c, c0.right, c2.gate, r_x)

    # xp4 over xn5, both gated by y
    c3 = Column(c, k + 3, l, w["xp4"], w["xn5"], (P_OUT, P_RAIL), (N_INNER, N_RAIL))
    strap(c, c3.gate, bottom, top)
    c.via1(c3.gate, r_y)
    riser(c, c3.right, YP + P_OUT, r_qb, (YP + P_OUT, r_qb))
    link(c, c2.right, c3.gate, r_y)

    # xn4 alone, clocked
    c4 = Column(c, k + 4, l, None, w["xn4"], n_buses=(N_OUT, N_INNER))
    strap(c, c4.gate, bottom, r_ck)
    c.via1(c4.gate, r_ck)
    riser(c, c4.right, YN - N_OUT, r_qb, (YN - N_OUT, r_qb))
    link(c, c3.right, c4.left, YN - N_INNER)
    link(c, ck_from, c4.gate, r_ck)

    # output inverter
    c5 = Column(c, k + 5, l, w["xpq"], w["xnq"])
    strap(c, c5.gate, bottom, top)
    c.via1(c5.gate, r_qb)
    riser(c, c5.right, YP + P_OUT, YN - N_OUT, (YP + P_OUT, YN - N_OUT, r_ck))
    link(c, c0.gate, c5.gate, r_qb)
    return c5.right


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("div16")
    c = Canvas(top, layout)
    r_low, r_mid, r_qb, r_top = ROWS

    # input buffer
    buffer_in = inverter(c, 0, 0.84, 0.42, r_low, r_mid)
    buffer_out = inverter(c, 1, 1.68, 0.84, r_mid, r_top)
    link(c, buffer_in.right, buffer_out.gate, r_mid)
    c.box("m2", 0, r_low - 0.15, buffer_in.gate, r_low + 0.15)
    c.label("ck", "m2", 0, r_low - 0.15, 0.5, r_low + 0.15)

    # first two stages
    q1 = stage(c, 2, FIRST, buffer_out.right)
    q2 = stage(c, 8, MIDDLE, q1)

    # div4 driver between stages 2 and 3, so that q2 runs straight on
    mid4 = inverter(c, 14, 0.84, 0.42, r_top, r_mid)
    out4 = inverter(c, 15, 1.68, 0.84, r_mid, None)
    link(c, mid4.right, out4.gate, r_mid)
    riser(c, out4.right, 0.25, YN - N_OUT, ())
    c.label("div4", "m3", out4.right - 0.25, 0, out4.right + 0.25, 0.5)

    # last two stages
    q3 = stage(c, 16, MIDDLE, q2)
    q4 = stage(c, 22, LAST, q3)

    # output driver, div on the east edge
    mid = inverter(c, 28, 0.42, 0.84, r_top, r_mid)
    out = inverter(c, 29, 1.4, 0.84, r_mid, r_qb)
    link(c, q4, mid.gate, r_top)
    link(c, mid.right, out.gate, r_mid)
    right = out.right + 1.0
    c.box("m2", out.right, r_qb - 0.15, right, r_qb + 0.15)
    c.label("div", "m2", right - 0.5, r_qb - 0.15, right, r_qb + 0.15)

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
    command_line("div16", draw)
