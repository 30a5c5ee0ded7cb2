import klayout.db as db

from devices import Canvas, command_line, mim, mos, res, tap

# pfet row, west to east: name, kind, w, l, fingers, drain, gate, source, well
# a tap is ("tap", well), a gap is a width in um, and FILL is the gap that puts the row's
# east end at the east edge
FILL = None
P_ROW = [
    ("tap", "vdda"),
    ("xenp", "p", 1.0, 0.15, 1, "en_b", "en", "vdda", "vdda"),
    ("xbias_on", "p", 1.0, 0.15, 1, "bias_top", "en_b", "vdda", "vdda"),
    ("xpbias_off", "p", 1.0, 0.15, 1, "pbias", "en", "vdda", "vdda"),
    ("xpbias", "p", 4.0, 2.0, 2, "pbias", "pbias", "vdda", "vdda"),
    ("tap", "vdda"),
    ("xlo_nand_p1", "p", 1.0, 0.15, 1, "lo_b", "en", "vdda", "vdda"),
    ("xlo_nand_p2", "p", 1.0, 0.15, 1, "lo_b", "lo_stage2", "vdda", "vdda"),
    ("xlo_out_p", "p", 1.0, 0.15, 1, "lo", "lo_b", "vdda", "vdda"),
    ("xhi_off", "p", 0.42, 0.15, 1, "hi_stage1", "en", "vdda", "vdda"),
    ("tap", "vdda"),
    ("xlo_tail", "p", 4.0, 2.0, 2, "lo_tail", "pbias", "vdda", "vdda"),
    ("tap", "vdda"),
    ("xlo_load", "p", 4.0, 2.0, 2, "lo_stage2", "pbias", "vdda", "vdda"),
    ("tap", "vdda"),
    ("xhi_nor_p1", "p", 2.0, 0.15, 1, "hi_nor", "en_b", "vdda", "vdda"),
    ("xhi_nor_p2", "p", 2.0, 0.15, 1, "hi", "hi_stage2", "hi_nor", "vdda"),
    ("xhi_inv_p", "p", 1.0, 0.15, 1, "hi_b", "hi", "vdda", "vdda"),
    ("tap", "vdda"),
    0.6,
    ("xhi_diode", "plvt", 2.0, 4.0, 1, "hi_diode", "hi_diode", "vdda", "vdda"),
    ("xhi_mirror", "plvt", 2.0, 4.0, 1, "hi_stage1", "hi_diode", "vdda", "vdda"),
    ("xhi_gain", "plvt", 4.0, 4.0, 1, "hi_stage2", "hi_stage1", "vdda", "vdda"),
    0.6,
    ("tap", "vdda"),
    ("xhi_sel_high", "p", 0.42, 0.15, 1, "hi_ref", "hi", "hi_tap_high", "vdda"),
    ("xhi_sel_low", "p", 0.42, 0.15, 1, "hi_ref", "hi_b", "hi_tap_low", "vdda"),
    ("tap", "vdda"),
    FILL,
    ("tap", "lo_tail"),
    ("xlo_ref", "p", 2.5, 0.35, 4, "lo_stage1", "lo_ref", "lo_tail", "lo_tail"),
    ("xlo_in", "p", 2.5, 0.35, 4, "lo_diode", "vctrl", "lo_tail", "lo_tail"),
    ("tap", "lo_tail"),
]

# nfet row, flipped so that the gates face the pfet row
N_ROW = [
    ("tap", "vss"),
    ("xlo_sel_high", "n", 0.42, 0.15, 1, "lo_ref", "lo", "lo_tap_high", "vss"),
    ("xlo_sel_low", "n", 0.42, 0.15, 1, "lo_ref", "lo_b", "lo_tap_low", "vss"),
    ("xlo_nand_n1", "n", 1.0, 0.15, 1, "lo_b", "lo_stage2", "lo_nand", "vss"),
    ("xlo_nand_n2", "n", 1.0, 0.15, 1, "lo_nand", "en", "vss", "vss"),
    ("xlo_out_n", "n", 0.5, 0.15, 1, "lo", "lo_b", "vss", "vss"),
    ("tap", "vss"),
    ("xenn", "n", 0.5, 0.15, 1, "en_b", "en", "vss", "vss"),
    ("xladder_off", "n", 2.0, 0.15, 2, "ladder_bottom", "en", "vss", "vss"),
    ("xnbias_off", "n", 0.42, 0.15, 1, "nbias", "en_b", "vss", "vss"),
    ("xnbias", "n", 2.0, 2.0, 1, "nbias", "nbias", "vss", "vss"),
    ("xpbias_leg", "n", 2.0, 2.0, 1, "pbias", "nbias", "vss", "vss"),
    ("tap", "vss"),
    ("xhi_rest", "n", 0.42, 0.15, 1, "hi_stage2", "en_b", "vss", "vss"),
    ("xhi_nor_n1", "n", 0.5, 0.15, 1, "hi", "en_b", "vss", "vss"),
    ("xhi_nor_n2", "n", 0.5, 0.15, 1, "hi", "hi_stage2", "vss", "vss"),
    ("xhi_inv_n", "n", 0.5, 0.15, 1, "hi_b", "hi", "vss", "vss"),
    ("tap", "vss"),
    FILL,
    ("xlo_diode", "n", 1.0, 2.0, 1, "lo_diode", "lo_diode", "vss", "vss"),
    ("xlo_mirror", "n", 1.0, 2.0, 1, "lo_stage1", "lo_diode", "vss", "vss"),
    ("xlo_gain", "n", 2.0, 2.0, 1, "lo_stage2", "lo_stage1", "vss", "vss"),
    ("xlo_off", "n", 0.42, 0.15, 1, "lo_stage1", "en_b", "vss", "vss"),
    ("xlo_rest", "n", 0.42, 0.15, 1, "lo_stage2", "en_b", "vss", "vss"),
    ("tap", "vss"),
    ("xhi_load", "n", 2.0, 2.0, 1, "hi_stage2", "nbias", "vss", "vss"),
    ("xhi_tail", "n", 2.0, 2.0, 1, "hi_tail", "nbias", "vss", "vss"),
    ("xhi_ref", "n", 2.0, 1.0, 1, "hi_stage1", "hi_ref", "hi_tail", "vss"),
    ("xhi_in", "n", 2.0, 1.0, 1, "hi_diode", "vctrl", "hi_tail", "vss"),
    ("tap", "vss"),
]

# mims: net of the top plate, side; the bottom plates are on vss
MIMS = [("lo_stage1", 8.0), ("lo_ref", 5.0), ("hi_ref", 5.0)]

EDGE = 0.6          # west edge to the first device
GAP = 0.6           # between devices in a row
TAP_W = 0.41
TAP_H = 1.0
PITCH = 0.5         # m2 tracks in a channel
LINK = 0.8          # m3 links between channels
RAIL = 0.6
LADDER_X = 2.0      # first ladder unit
LADDER_PITCH = 1.2
UNIT = 10.0
LADDER_Y = 1.0
BIAS_Y = 17.0       # first bias resistor, clear of the ladder's rpm
BIAS_X = 2.6        # keeps nbias's link west of the input column
BIAS_PITCH = 1.2
BIAS_L = 60.0
PINS = ("en", "lo", "hi")


def length(w, l, fingers):
    return 0.58 + fingers * l + (fingers - 1) * 0.28


def columns(l, fingers):
    gates = [0.29 + i * (l + 0.28) for i in range(fingers)]
    xs = [0.15] + [g + l + 0.14 for g in gates]
    return xs[0::2], xs[1::2], (gates[0] + gates[-1] + l) / 2


def place(row, end=None):
    """x of every item, its pins in the source and drain channel and in the gate channel,
    and the row's east end."""
    fill = 0.0
    if end is not None:
        fill = end - place(row)[3]
        assert fill >= 0.0, fill
    x = EDGE
    items, sd, gate = [], [], []
    for item in row:
        if item is FILL:
            x += fill
            continue
        if isinstance(item, float):
            x += item
            continue
        if item[0] == "tap":
            items.append((x, item))
            sd.append((item[1], x + TAP_W / 2))
            x += TAP_W + GAP
            continue
        name, kind, w, l, fingers, drain, g, source, well = item
        sources, drains, middle = columns(l, fingers)
        items.append((x, item))
        sd += [(source, x + s) for s in sources] + [(drain, x + d) for d in drains]
        gate.append((g, x + middle))
        x += length(w, l, fingers) + GAP
    return items, sd, gate, x - GAP


def pack(spans, fixed=()):
    """Left-edge packing of net spans into tracks, fixed nets each on a track of its own
    first. Returns net -> track index."""
    tracks, order = {}, []
    for net in fixed:
        tracks[net] = len(order)
        order.append([spans[net]])
    for net in sorted((n for n in spans if n not in fixed), key=lambda n: spans[n][0]):
        low, high = spans[net]
        for index, used in enumerate(order):
            if index < len(fixed):
                continue
            if all(high + 0.6 < a or low - 0.6 > b for a, b in used):
                used.append((low, high))
                tracks[net] = index
                break
        else:
            tracks[net] = len(order)
            order.append([(low, high)])
    return tracks, len(order)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vwin")
    c = Canvas(top, layout)

    ladder_end = LADDER_X + 57 * LADDER_PITCH + 0.69
    width = max(ladder_end, BIAS_X + BIAS_L + 4.16) + EDGE
    p_items, p_sd, p_gate, p_end = place(P_ROW, width - EDGE)
    n_items, n_sd, n_gate, n_end = place(N_ROW, width - EDGE)

    # xlo_in and xhi_in close the rows, so that vctrl is one metal1 column between their
    # gates. No track or link may come within 1.6 um of it, because most gate nets swing
    # rail to rail at a toggle and every fF on vctrl loads the filter.
    column_x = next(x for net, x in n_gate if net == "vctrl")
    quiet = column_x - 1.6
    p_gate = [(net, x) for net, x in p_gate if net != "vctrl"]
    n_gate = [(net, x) for net, x in n_gate if net != "vctrl"]

    # ladder nodes: unit k joins unit k + 1 at their top heads for odd k
    def ladder_node(k, at_top):
        x = LADDER_X + (k - 1) * LADDER_PITCH + 0.345 + LADDER_PITCH / 2
        return x, LADDER_Y + (UNIT + 3.08 if at_top else 1.08)

    res_nodes = {
        "ladder_bottom": (LADDER_X + 0.345, LADDER_Y + 1.08),
        "lo_tap_low": ladder_node(14, False),
        "lo_tap_high": ladder_node(15, True),
        "hi_tap_low": ladder_node(43, True),
        "hi_tap_high": ladder_node(44, False),
        "vdda": (LADDER_X + 57 * LADDER_PITCH + 0.345, LADDER_Y + 1.08),
        "bias_top": (BIAS_X + 0.6, BIAS_Y + 0.175),
        "nbias": (BIAS_X + BIAS_L + 4.16 - 0.6, BIAS_Y + 4 * BIAS_PITCH + 0.175),
    }

    # mims along the top over the pins of their nets, east first. Each is moved west in
    # steps of 0.1 um until its link and drop clear the links already placed.
    links = {net: x for net, (x, _) in res_nodes.items()}
    taken = list(links.values())
    pins = p_sd + p_gate + n_gate + n_sd
    mims, right = [], width - EDGE
    for net, side in sorted(MIMS, key=lambda m: -centre(pins, m[0])):
        start = min(centre(pins, net) - side / 2, right - side)
        for step in range(40):
            x = round(start - 0.1 * step, 3)
            if all(abs(t - u) >= LINK for t in taken for u in (x - 1.65, x + side / 2)):
                break
        else:
            raise AssertionError(net)
        mims.append((net, x, side))
        taken += [x - 1.65, x + side / 2]
        right = x - 1.9 - 1.5
    assert right >= EDGE

    # a top plate's link stands 1.65 um west of its capm, because other metal3 must keep
    # 1.34 um from a capm
    for net, x, side in mims:
        links[net] = x - 1.65
    drops = [x + side / 2 for _, x, side in mims]

    # other links in free places near their pins
    channels = {"p": p_sd, "gp": p_gate, "gn": n_gate, "n": n_sd}
    where = {}
    for channel, pins in channels.items():
        for net, x in pins:
            where.setdefault(net, {}).setdefault(channel, []).append(x)
    candidates = [0.8 + LINK * i for i in range(int((quiet - 1.1) / LINK))]
    for net in sorted(where):
        if net in links or (len(where[net]) < 2 and net not in PINS):
            continue
        xs = [x for pins in where[net].values() for x in pins]
        goal = sum(xs) / len(xs)
        for x in sorted(candidates, key=lambda x: abs(x - goal)):
            if all(abs(x - t) >= LINK for t in taken):
                links[net] = round(x, 3)
                taken.append(x)
                break

    # track spans in each channel
    plans = {}
    for channel, pins in channels.items():
        spans = {}
        for net, x in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in links:
            if net in spans or (net == "vdda" and channel == "p"):
                x = links[net]
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x) - 0.3, max(high, x) + 0.3)
        fixed = {"p": ("vdda",), "n": ("vss",)}.get(channel, ())
        for net in fixed:
            spans[net] = (0.0, width)
        spans = {net: (a - 0.2, b + 0.2) for net, (a, b) in spans.items()}
        if channel in ("gp", "gn"):
            assert all(b < quiet for _, b in spans.values()), channel
        plans[channel] = (spans, *pack(spans, fixed))

    # heights, south to north
    n_w = max(item[2] for _, item in n_items if item[0] != "tap")
    p_w = max(item[2] for _, item in p_items if item[0] != "tap")
    n_base = BIAS_Y + 4 * BIAS_PITCH + 0.35 + 1.4
    n_track = {net: n_base + (RAIL / 2 if i == 0 else 0.45 + i * PITCH)
               for net, i in plans["n"][1].items()}
    n_top = max(n_track.values()) + 0.8 + n_w
    gn_base = n_top + 0.9
    gn_track = {net: gn_base + i * PITCH for net, i in plans["gn"][1].items()}
    gp_base = max(gn_track.values()) + PITCH
    gp_track = {net: gp_base + i * PITCH for net, i in plans["gp"][1].items()}
    p_bottom = max(gp_track.values()) + 1.0
    p_base = p_bottom + p_w + 0.8
    _, _, p_count = plans["p"]
    p_track = {net: p_base + (p_count - 1 - i) * PITCH + (0.2 if i == 0 else 0)
               for net, i in plans["p"][1].items()}
    p_top = max(p_track.values()) + RAIL / 2
    mim_y = p_top + 1.6
    tracks = {"p": p_track, "gp": gp_track, "gn": gn_track, "n": n_track}

    # channel tracks
    for channel, (spans, _, _) in plans.items():
        for net, (low, high) in spans.items():
            y = tracks[channel][net]
            half = RAIL / 2 if net in ("vdda", "vss") else 0.15
            c.box("m2", max(low, 0.0), y - half, min(high, width), y + half)
    c.label("vdda", "m2", 0.0, p_track["vdda"] - RAIL / 2, 0.5, p_track["vdda"] + RAIL / 2)
    c.label("vss", "m2", 0.0, n_track["vss"] - RAIL / 2, 0.5, n_track["vss"] + RAIL / 2)

    # pfet row
    for x, item in p_items:
        if item[0] == "tap":
            net = item[1]
            tap(c, "n", x, p_bottom, x + TAP_W, p_bottom + TAP_H)
            column(c, x + TAP_W / 2, p_bottom + 0.2, p_track[net])
            continue
        name, kind, w, l, fingers, drain, gate, source, well = item
        device = mos(c.at(x, p_bottom), w, l, fingers, kind,
                     p_track[drain] - p_bottom, p_track[source] - p_bottom)
        if gate == "vctrl":
            assert x + device["gate"][0] + 0.13 <= column_x <= x + device["gate"][2] - 0.13
            continue
        gx = x + (device["gate"][0] + device["gate"][2]) / 2
        column(c, gx, p_bottom - 0.23, gp_track[gate])
    wells(c, p_items, p_bottom, p_w)

    # nfet row, tops aligned
    for x, item in n_items:
        if item[0] == "tap":
            tap(c, "p", x, n_top - TAP_H, x + TAP_W, n_top)
            column(c, x + TAP_W / 2, n_top - 0.2, n_track[item[1]])
            continue
        name, kind, w, l, fingers, drain, gate, source, well = item
        device = mos(c.at(x, n_top, True), w, l, fingers, kind,
                     n_top - n_track[drain], n_top - n_track[source])
        if gate == "vctrl":
            continue
        gx = x + (device["gate"][0] + device["gate"][2]) / 2
        column(c, gx, n_top + 0.23, gn_track[gate])

    # vctrl column and pin
    pin_y = round((n_top + p_bottom) / 2, 3)
    c.box("m1", column_x - 0.13, n_top + 0.3, column_x + 0.13, p_bottom - 0.3)
    c.via1(column_x, pin_y)
    c.box("m2", column_x, pin_y - 0.15, width, pin_y + 0.15)
    c.label("vctrl", "m2", width - 0.5, pin_y - 0.15, width, pin_y + 0.15)

    # ladder: 58 units in a row, joined head to head
    pads = []
    for k in range(58):
        pads.append(res(c, LADDER_X + k * LADDER_PITCH, LADDER_Y, 0.69, UNIT))
    for k in range(57):
        head = 1 if k % 2 == 0 else 0
        a, b = pads[k][head], pads[k + 1][head]
        y = (a[1] + a[3]) / 2
        c.box("m1", a[0], y - 0.3, b[2], y + 0.3)

    # bias resistors, five rows in series from the west end of the first
    rows = []
    for i in range(5):
        rows.append(res(c, BIAS_X, BIAS_Y + i * BIAS_PITCH, 0.35, BIAS_L, vertical=False))
    for i in range(4):
        head = 1 if i % 2 == 0 else 0
        a, b = rows[i][head], rows[i + 1][head]
        x = (a[0] + a[2]) / 2
        c.box("m1", x - 0.3, a[1], x + 0.3, b[3])

    # resistor nodes up to their links
    for net, (x, y) in res_nodes.items():
        c.via1(x, y)
        c.via2(x, y)

    # mims, their top plates reached from the west and their bottom plates dropped to vss
    for (net, x, side), drop in zip(mims, drops):
        mim(c, x, mim_y, side, 1, x - 1.9)
        c.via3(x - 1.65, mim_y + side - 0.39)
        c.box("m3", drop - 0.15, n_track["vss"], drop + 0.15, mim_y)
        c.via2(drop, n_track["vss"])

    # links
    for net, x in links.items():
        ys = [tracks[channel][net] for channel in tracks if net in tracks[channel]]
        if net in res_nodes:
            ys.append(res_nodes[net][1])
        for name, mx, side in mims:
            if name == net:
                ys.append(mim_y + side - 0.39)
        if net in PINS:
            ys.append(0.25)
        low, high = min(ys), max(ys)
        c.box("m3", x - 0.15, low, x + 0.15, high)
        for channel in tracks:
            if net in tracks[channel]:
                c.via2(x, tracks[channel][net])
        if net in PINS:
            c.label(net, "m3", x - 0.25, 0.0, x + 0.25, 0.5)

    c.finish()
    layout.write(path)
    return layout, top


def centre(pins, net):
    xs = [x for name, x in pins if name == net]
    return sum(xs) / len(xs)


def column(c, x, start, track):
    c.box("m1", x - 0.13, min(start, track), x + 0.13, max(start, track))
    c.via1(x, track)


def wells(c, items, bottom, tallest):
    runs = []
    for x, item in items:
        well = item[1] if item[0] == "tap" else item[8]
        right = x + (TAP_W if item[0] == "tap" else length(item[2], item[3], item[4]))
        if runs and runs[-1][0] == well:
            runs[-1][2] = right
        else:
            runs.append([well, x, right])
    for _, left, right in runs:
        c.box("nwell", left - 0.4, bottom - 0.4, right + 0.4, bottom + tallest + 0.4)


if __name__ == "__main__":
    command_line("vwin", draw)
