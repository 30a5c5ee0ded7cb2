import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "areaid_le": (81, 60),
    "rpm": (86, 20), "polyres": (66, 13),
}
PIN, TEXT = 16, 5
MERGED = ("nwell", "nsdm", "psdm", "lvtn")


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


def res(c, x, y, width, length, vertical=True):
    """res_high_po body of the given width and length between two 2.08 um heads, poly from
    (x, y). length is the drawn polyres length, which Magic extracts as l. Returns the two
    heads' metal1 pads, the one at (x, y) first. Units of 0.69 um side by side go at a pitch
    of 1.2 um, where their rpm merges and their npc keeps its spacing."""
    total = length + 4.16

    def put(name, a1, b1, a2, b2):
        if vertical:
            c.box(name, x + b1, y + a1, x + b2, y + a2)
        else:
            c.box(name, x + a1, y + b1, x + a2, y + b2)

    put("poly", 0, 0, total, width)
    put("polyres", 2.08, 0, total - 2.08, width)
    put("psdm", -0.11, -0.11, total + 0.11, width + 0.11)
    put("npc", -0.095, -0.095, total + 0.095, width + 0.095)
    side = max(0.2, down((1.27 - width) / 2 + 0.0049))
    put("rpm", -0.2, -side, total + 0.2, width + side)

    # 0.19 x 2.0 slots at each end, reaching the polyres edge
    middle = width / 2
    pads = []
    for start in (0.0, total - 2.16):
        put("licon", start + 0.08, middle - 0.095, start + 2.08, middle + 0.095)
        put("li", start, middle - 0.175, start + 2.16, middle + 0.175)
        a1, a2 = start + 0.08, start + 2.08
        if vertical:
            c.cuts("mcon", x + middle - 0.085, y + a1, x + middle + 0.085, y + a2, 0.17, 0.19)
            pad = (x + middle - 0.145, y + start + 0.035, x + middle + 0.145, y + start + 2.125)
        else:
            c.cuts("mcon", x + a1, y + middle - 0.085, x + a2, y + middle + 0.085, 0.17, 0.19)
            pad = (x + start + 0.035, y + middle - 0.145, x + start + 2.125, y + middle + 0.145)
        c.box("m1", *pad)
        pads.append(pad)
    return pads


def picture(gds, png, width=1000, height=1000):
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def command_line(name, draw):
    """BLOCK.py GDS [--png PNG]: draws the block, prints its outline and pictures it."""
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    _, top = draw(args.gds)
    bbox = top.dbbox()
    print(f"{name}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
    if args.png:
        picture(args.gds, args.png)
