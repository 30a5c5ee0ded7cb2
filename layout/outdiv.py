import klayout.db as db

from devices import Canvas, command_line, mos, tap

EDGE = 0.6          # west edge to the first device
GAP = 0.4           # between devices in a row
TAP_W = 0.41
TAP_H = 1.0
PITCH = 0.5         # m2 tracks in a channel
LINK = 0.8          # m3 links between channels
RAIL = 0.6
STACK = 0.6         # between one band's supply rail and the next band's ground rail
STRAPS = 1.95       # rail straps on metal3 inside this distance from either side
PINS = ("ck", "s0", "s1", "out")


# subcircuits, each a pfet row and an nfet row of (name, w, l, drain, gate, source)

def flop(tag, d, qb, clk):
    a, x, y, b, c = (f"{tag}_{node}" for node in "axybc")
    p = [(f"{tag}_xp1", 0.64, 0.3, a, d, "vdda"), (f"{tag}_xp2", 0.64, 0.3, x, clk, a),
         (f"{tag}_xp3", 0.42, 0.3, y, clk, "vdda"), (f"{tag}_xp4", 0.64, 0.3, qb, y, "vdda")]
    n = [(f"{tag}_xn1", 0.42, 0.3, x, d, "vss"), (f"{tag}_xn2", 0.42, 0.3, y, x, b),
         (f"{tag}_xn3", 0.42, 0.3, b, clk, "vss"), (f"{tag}_xn5", 0.42, 0.3, c, y, "vss"),
         (f"{tag}_xn4", 0.42, 0.3, qb, clk, c)]
    return p, n


def xor(tag, a, a_b, b, y):
    p = [(f"{tag}_xpt", 0.42, 0.15, y, a, b), (f"{tag}_xpi", 0.42, 0.15, y, b, a)]
    n = [(f"{tag}_xnt", 0.42, 0.15, y, a_b, b), (f"{tag}_xni", 0.42, 0.15, y, b, a_b)]
    return p, n


def latch(tag, d, q, qb, en, en_b):
    keep_p, keep_n = f"{tag}_keep_p", f"{tag}_keep_n"
    p = [(f"{tag}_xpt", 1.26, 0.15, q, en_b, d), (f"{tag}_xpk2", 0.42, 0.15, q, en, keep_p),
         (f"{tag}_xpk1", 0.42, 0.15, keep_p, qb, "vdda"), (f"{tag}_xpi", 0.84, 0.15, qb, q, "vdda")]
    n = [(f"{tag}_xnt", 0.84, 0.15, q, en, d), (f"{tag}_xnk2", 0.42, 0.15, q, en_b, keep_n),
         (f"{tag}_xnk1", 0.42, 0.15, keep_n, qb, "vss"), (f"{tag}_xni", 0.42, 0.15, qb, q, "vss")]
    return p, n


def inv(tag, a, y):
    return [(f"{tag}_xp", 1.26, 0.15, y, a, "vdda")], [(f"{tag}_xn", 0.64, 0.15, y, a, "vss")]


def nand3(tag, a, b, c, y):
    mid_a, mid_b = f"{tag}_mid_a", f"{tag}_mid_b"
    p = [(f"{tag}_xpa", 0.64, 0.15, y, a, "vdda"), (f"{tag}_xpb", 0.42, 0.15, y, b, "vdda"),
         (f"{tag}_xpc", 0.42, 0.15, y, c, "vdda")]
    n = [(f"{tag}_xna", 0.84, 0.15, y, a, mid_a), (f"{tag}_xnb", 0.84, 0.15, mid_a, b, mid_b),
         (f"{tag}_xnc", 0.84, 0.15, mid_b, c, "vss")]
    return p, n


def groups():
    clock = ([("xpck1", 1.26, 0.15, "ck_b", "ck", "vdda"), ("xpck2", 1.68, 0.15, "clk", "ck_b", "vdda")],
             [("xnck1", 0.64, 0.15, "ck_b", "ck", "vss"), ("xnck2", 0.84, 0.15, "clk", "ck_b", "vss")])
    counter = ([("xpc0c", 0.84, 0.15, "c0_y", "clk", "vdda"), ("xpc0b", 1.0, 0.15, "c0_x", "clk", "c0_a"),
                ("xpc0a", 1.0, 0.15, "c0_a", "toggle0", "vdda"), ("xpc0d", 1.68, 0.15, "toggle0", "c0_y", "vdda"),
                ("xpc0o", 1.68, 0.15, "count0", "toggle0", "vdda")],
               [("xnc0c", 0.84, 0.15, "c0_b", "clk", "vss"), ("xnc0b", 0.84, 0.15, "c0_y", "c0_x", "c0_b"),
                ("xnc0a", 0.64, 0.15, "c0_x", "toggle0", "vss"), ("xnc0d", 0.84, 0.15, "toggle0", "clk", "c0_c"),
                ("xnc0e", 0.84, 0.15, "c0_c", "c0_y", "vss"), ("xnc0o", 0.84, 0.15, "count0", "toggle0", "vss")])
    second = ([("xpc1c", 0.84, 0.15, "c1_y", "count0", "vdda"), ("xpc1b", 1.0, 0.15, "c1_x", "count0", "c1_a"),
               ("xpc1a", 1.0, 0.15, "c1_a", "toggle1", "vdda"), ("xpc1d", 1.0, 0.15, "toggle1", "c1_y", "vdda")],
              [("xnc1c", 0.84, 0.15, "c1_b", "count0", "vss"), ("xnc1b", 0.84, 0.15, "c1_y", "c1_x", "c1_b"),
               ("xnc1a", 0.64, 0.15, "c1_x", "toggle1", "vss"), ("xnc1d", 0.84, 0.15, "toggle1", "count0", "c1_c"),
               ("xnc1e", 0.84, 0.15, "c1_c", "c1_y", "vss")])
    second_out = ([("xpc1o", 3.0, 0.15, "count1", "toggle1", "vdda")],
                  [("xnc1o", 1.5, 0.15, "count1", "toggle1", "vss")])
    path1 = ([("xpp1b", 0.42, 0.15, "path1", "enable1", "vdda"), ("xpp1a", 1.6, 0.15, "path1", "ck", "vdda")],
             [("xnp1b", 0.84, 0.15, "mid1", "enable1", "vss"), ("xnp1a", 0.84, 0.15, "path1", "ck", "mid1")])
    output = ([("xpo1", 2.2, 0.15, "out", "path1", "vdda"), ("xpo2", 1.0, 0.15, "out", "path2", "vdda"),
               ("xpo4", 1.0, 0.15, "out", "path4", "vdda")],
              [("xno1", 1.26, 0.15, "out", "path1", "mid2"), ("xno2", 1.26, 0.15, "mid2", "path2", "mid4"),
               ("xno4", 1.26, 0.15, "mid4", "path4", "vss")])
    decode = ([("xpe1a", 1.26, 0.15, "enable1_m", "code1", "vdda"), ("xpe1b", 1.26, 0.15, "enable1", "code0", "enable1_m")],
              [("xne1a", 0.42, 0.15, "enable1", "code1", "vss"), ("xne1b", 0.42, 0.15, "enable1", "code0", "vss")])
    ready = ([("xprd3", 1.26, 0.15, "ready", "count1", "ready_2"), ("xprd2", 1.26, 0.15, "ready_2", "unstable1", "ready_1"),
              ("xprd1", 1.26, 0.15, "ready_1", "unstable0", "vdda")],
             [("xnrd3", 0.42, 0.15, "ready", "count1", "vss"), ("xnrd2", 0.42, 0.15, "ready", "unstable1", "vss"),
              ("xnrd1", 0.42, 0.15, "ready", "unstable0", "vss")])
    arm = ([("xparm1", 0.42, 0.15, "arm_b", "toggle0", "vdda"), ("xparm2", 0.42, 0.15, "arm_b", "ready", "vdda")],
           [("xnarm1", 0.84, 0.15, "arm_b", "toggle0", "arm_m"), ("xnarm2", 0.84, 0.15, "arm_m", "ready", "vss")])
    window = ([("xpw1", 3.0, 0.15, "load", "ck", "load_1"), ("xpw2", 3.0, 0.15, "load_1", "arm_b", "vdda")],
              [("xnw1", 0.84, 0.15, "load", "ck", "vss"), ("xnw2", 0.42, 0.15, "load", "arm_b", "vss")])
    return {
        "clock": clock, "counter": counter, "second": second, "second_out": second_out,
        "path1": path1, "output": output, "decode": decode, "ready": ready, "arm": arm, "window": window,
        "load": inv("xinvload", "load", "load_b"),
        "path2": nand3("xpath2", "count0", "code1_b", "code0", "path2"),
        "path4": nand3("xpath4", "count1", "code1", "code0_b", "path4"),
        "code0": latch("xcode0", "meta0", "code0", "code0_b", "load", "load_b"),
        "code1": latch("xcode1", "meta1", "code1", "code1_b", "load", "load_b"),
        "meta0": flop("xmeta0", "s0", "meta0_b", "count1"),
        "meta1": flop("xmeta1", "s1", "meta1_b", "count1"),
        "invmeta0": inv("xinvmeta0", "meta0_b", "meta0"),
        "invmeta1": inv("xinvmeta1", "meta1_b", "meta1"),
        "sample0": flop("xsample0", "meta0_b", "sample0", "count1"),
        "sample1": flop("xsample1", "meta1_b", "sample1", "count1"),
        "differ0": xor("xdiffer0", "meta0", "meta0_b", "sample0", "unstable0"),
        "differ1": xor("xdiffer1", "meta1", "meta1_b", "sample1", "unstable1"),
    }


# bands south to north, each a pfet row over an nfet row, groups west to east
# the counter bits sit at the west end one over the other, the select flops at the east end, and a
# number leaves that much room before the next group
BANDS = [
    ["counter", "clock", "path1", "output", "path2", "meta0", "meta1"],
    ["second", "second_out", "arm", "window", "load", "code0", "code1", "ready", "invmeta0", "invmeta1"],
    ["path4", "decode", 8.0, "sample0", "differ0", "differ1", "sample1"],
]


def length(l):
    return 0.58 + l


def place(band):
    """x of every device in both rows, each group starting with a tap in each row at a common x,
    and the east end."""
    found = groups()
    rows = {"p": [], "n": []}
    x = EDGE
    for name in band:
        if not isinstance(name, str):
            x += name
            continue
        ends = []
        for kind, devices in zip("pn", found[name]):
            at = x
            rows[kind].append((at, ("tap",)))
            at += TAP_W + GAP
            for device in devices:
                rows[kind].append((at, device))
                at += length(device[2]) + GAP
            ends.append(at)
        x = max(ends)
    return rows, x - GAP


def pins_of(row):
    """Source and drain pins (net, x) and gate pins (net, x) of a placed row."""
    sd, gate = [], []
    for x, item in row:
        if item == ("tap",):
            continue
        name, w, l, drain, g, source = item
        sd += [(source, x + 0.15), (drain, x + 0.29 + l + 0.14)]
        gate.append((g, x + 0.29 + l / 2))
    return sd, gate


def pack(spans, fixed):
    """Left-edge packing of net spans into tracks, the fixed net on a track of its own first.
    Returns net -> track index and the number of tracks."""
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


def column(c, x, start, track):
    c.box("m1", x - 0.13, min(start, track), x + 0.13, max(start, track))
    c.via1(x, track)


def channels_of(rows):
    p_sd, p_gate = pins_of(rows["p"])
    n_sd, n_gate = pins_of(rows["n"])
    p_sd += [("vdda", x + TAP_W / 2) for x, item in rows["p"] if item == ("tap",)]
    n_sd += [("vss", x + TAP_W / 2) for x, item in rows["n"] if item == ("tap",)]
    return {"p": p_sd, "gp": p_gate, "gn": n_gate, "n": n_sd}


def choose_links(bands, width):
    """One metal3 link for every net seen in two channels or in two bands, and for each pin,
    near the middle of its pins. Links share an x only where their bands do not overlap."""
    where = {}
    for index, channels in enumerate(bands):
        for channel, pins in channels.items():
            for net, x in pins:
                where.setdefault(net, {}).setdefault((index, channel), []).append(x)
    candidates = [STRAPS + LINK * i for i in range(int((width - 2 * STRAPS) / LINK) + 1)]
    links, taken = {}, []
    for net in sorted(where, key=lambda net: -sum(len(xs) for xs in where[net].values())):
        if net in ("vdda", "vss") or (len(where[net]) < 2 and net not in PINS):
            continue
        reach = [index for index, _ in where[net]]
        low, high = (0 if net in PINS else min(reach)), max(reach)
        xs = [x for pins in where[net].values() for x in pins]
        goal = sum(xs) / len(xs)
        for x in sorted(candidates, key=lambda x: abs(x - goal)):
            if all(abs(x - t) >= LINK or b < low or a > high for t, a, b in taken):
                links[net] = round(x, 3)
                taken.append((x, low, high))
                break
        else:
            raise AssertionError(net)
    return links


def plan(channels, links, width):
    plans = {}
    for channel, pins in channels.items():
        spans = {}
        for net, x in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in links.items():
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, x) - 0.3, max(high, x) + 0.3)
        fixed = {"p": ("vdda",), "n": ("vss",)}.get(channel, ())
        for net in fixed:
            spans[net] = (0.0, width)
        spans = {net: (a - 0.2, b + 0.2) for net, (a, b) in spans.items()}
        plans[channel] = (spans, *pack(spans, fixed))
    return plans


def heights(rows, plans, base):
    """Track heights of one band from its ground rail at base, south to north."""
    n_w = max(item[1] for _, item in rows["n"] if item != ("tap",))
    p_w = max(item[1] for _, item in rows["p"] if item != ("tap",))
    n_track = {net: base + (RAIL / 2 if i == 0 else 0.45 + i * PITCH) for net, i in plans["n"][1].items()}
    n_top = max(n_track.values()) + 0.8 + n_w
    gn_base = n_top + 0.9
    gn_track = {net: gn_base + i * PITCH for net, i in plans["gn"][1].items()}
    gp_base = max(gn_track.values()) + PITCH
    gp_track = {net: gp_base + i * PITCH for net, i in plans["gp"][1].items()}
    p_bottom = max(gp_track.values()) + 1.0
    p_base = p_bottom + p_w + 0.8
    p_count = plans["p"][2]
    p_track = {net: p_base + (p_count - 1 - i) * PITCH + (0.2 if i == 0 else 0)
               for net, i in plans["p"][1].items()}
    return {"p": p_track, "gp": gp_track, "gn": gn_track, "n": n_track}, n_top, p_bottom, p_w


def draw_band(c, rows, end, plans, tracks, n_top, p_bottom, p_w, width):
    p_track, gp_track, gn_track, n_track = (tracks[k] for k in ("p", "gp", "gn", "n"))

    # channel tracks and the rails
    for channel, (spans, _, _) in plans.items():
        for net, (low, high) in spans.items():
            y = tracks[channel][net]
            half = RAIL / 2 if net in ("vdda", "vss") else 0.15
            c.box("m2", max(low, 0.0), y - half, min(high, width), y + half)
    c.label("vdda", "m2", 0.0, p_track["vdda"] - RAIL / 2, 0.5, p_track["vdda"] + RAIL / 2)
    c.label("vss", "m2", 0.0, n_track["vss"] - RAIL / 2, 0.5, n_track["vss"] + RAIL / 2)

    # pfet row with its taps, one well over the row
    for x, item in rows["p"]:
        if item == ("tap",):
            tap(c, "n", x, p_bottom, x + TAP_W, p_bottom + TAP_H)
            column(c, x + TAP_W / 2, p_bottom + 0.2, p_track["vdda"])
            continue
        name, w, l, drain, gate, source = item
        device = mos(c.at(x, p_bottom), w, l, 1, "p", p_track[drain] - p_bottom, p_track[source] - p_bottom)
        column(c, x + (device["gate"][0] + device["gate"][2]) / 2, p_bottom - 0.23, gp_track[gate])
    c.box("nwell", EDGE - 0.4, p_bottom - 0.4, end + 0.4, p_bottom + p_w + 0.4)

    # nfet row, tops aligned and gates facing the pfets
    for x, item in rows["n"]:
        if item == ("tap",):
            tap(c, "p", x, n_top - TAP_H, x + TAP_W, n_top)
            column(c, x + TAP_W / 2, n_top - 0.2, n_track["vss"])
            continue
        name, w, l, drain, gate, source = item
        device = mos(c.at(x, n_top, True), w, l, 1, "n", n_top - n_track[drain], n_top - n_track[source])
        column(c, x + (device["gate"][0] + device["gate"][2]) / 2, n_top + 0.23, gn_track[gate])


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("outdiv")
    c = Canvas(top, layout)

    placed = [place(band) for band in BANDS]
    width = max(end for _, end in placed) + EDGE
    channels = [channels_of(rows) for rows, _ in placed]
    links = choose_links(channels, width)

    # bands stacked from the south edge
    base = 0.0
    bands = []
    for (rows, end), band_channels in zip(placed, channels):
        plans = plan(band_channels, links, width)
        tracks, n_top, p_bottom, p_w = heights(rows, plans, base)
        draw_band(c, rows, end, plans, tracks, n_top, p_bottom, p_w, width)
        bands.append(tracks)
        base = tracks["p"]["vdda"] + RAIL / 2 + STACK

    # rails joined on metal3 at both sides
    grounds = [tracks["n"]["vss"] for tracks in bands]
    supplies = [tracks["p"]["vdda"] for tracks in bands]
    for x, ys in ((0.3, grounds), (width - 1.1, grounds), (1.1, supplies), (width - 0.3, supplies)):
        c.box("m3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
        for y in ys:
            c.via2(x, y)

    # links, the pins dropped to the south edge
    for net, x in links.items():
        ys = [tracks[channel][net] for tracks in bands for channel in tracks if net in tracks[channel]]
        if net in PINS:
            ys.append(0.25)
        c.box("m3", x - 0.15, min(ys), x + 0.15, max(ys))
        for y in ys:
            if y != 0.25:
                c.via2(x, y)
        if net in PINS:
            c.label(net, "m3", x - 0.25, 0.0, x + 0.25, 0.5)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("outdiv", draw)
