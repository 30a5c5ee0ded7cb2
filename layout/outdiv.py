import os

import klayout.db as db

from devices import Canvas, command_line, down

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "outdiv.spice")

EDGE = 0.6          # west edge to the first device
GAP = 0.4           # between strips in a row
TAP_W = 0.41
TAP_H = 1.0
END = 0.29          # diffusion beyond the outer gates
INNER = 0.34        # diffusion between two gates, so that their heads keep 0.21 apart
HEAD = 0.27         # poly head under a gate contact
PITCH = 0.5         # m1 tracks in a channel
LINK = 0.8          # between links that cross a rail
RAIL = 0.6
STACK = 0.6         # between one band's supply rail and the next band's ground rail
STRAPS = 1.95       # rail straps on metal3 inside this distance from either side
PINS = ("ck", "en", "s0", "s1", "out")
SUPPLIES = ("vdda", "vss")


def devices():
    """Every transistor of the flat divider as name: (kind, w, l, drain, gate, source), the
    subcircuits' devices named instance_device."""
    circuits, current = {}, None
    with open(NETLIST) as stream:
        for line in stream:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                circuits[current][1].append(words)

    def flatten(name, nets, prefix):
        ports, lines = circuits[name]
        found = {}
        for words in lines:
            local = [w for w in words[1:] if "=" not in w]
            mapped = [nets.get(w, w if name == "outdiv" or w in SUPPLIES else f"{prefix}{w}") for w in local]
            if words[0].startswith("x") and local[-1].startswith("sky130_fd_pr__"):
                sizes = dict(w.split("=") for w in words[1:] if "=" in w)
                kind = "p" if "pfet" in local[-1] else "n"
                found[prefix + words[0]] = (kind, float(sizes["w"]), float(sizes["l"]), *mapped[:3])
            else:
                inner = dict(zip(circuits[local[-1]][0], mapped[:-1]))
                found.update(flatten(local[-1], inner, f"{prefix}{words[0]}_"))
        return found

    return flatten("outdiv", {}, "")


def enable(tag):
    p = [f"{tag}_{d}" for d in ("xpd", "xpl", "xpm", "xpmf", "xpmi", "xpn2", "xpn1", "xpsi", "xpsf", "xps", "xph", "xpq")]
    n = [f"{tag}_{d}" for d in ("xnd", "xnl", "xnm", "xnmf", "xnmi", "xnn2", "xnn1", "xns", "xnsf", "xnsi", "xnq", "xnh")]
    return p, n


def sync(tag):
    p = [f"{tag}_{d}" for d in ("xpm", "xpmf", "xpmi", "xpn2", "xpn1", "xps", "xpsf", "xpsi", "xpo2", "xpo1", "xpi")]
    n = [f"{tag}_{d}" for d in ("xnm", "xnmf", "xnmi", "xnn1", "xnn2", "xns", "xnsf", "xnsi", "xno2", "xno1", "xni")]
    return p, n


def pair(tag, p_names, n_names):
    return [f"{tag}_{d}" for d in p_names], [f"{tag}_{d}" for d in n_names]


# groups of a pfet row and an nfet row, devices west to east. neighbours of equal width that
# share a node are drawn on one diffusion
GROUPS = {
    "output": (["xpo4", "xpo2", "xpo1"], ["xno4", "xno2", "xno1"]),
    "path1": (["xpp1b", "xpp1a"], ["xnp1b", "xnp1a"]),
    "path2": pair("xpath2", ("xpb", "xpa"), ("xnb", "xna")),
    "path4": pair("xpath4", ("xpb", "xpa"), ("xnb", "xna")),
    "clock": (["xpck1", "xpck2", "xpck3"], ["xnck1", "xnck2", "xnck3"]),
    "counter0": (["xpc0c", "xpc0b", "xpc0a", "xpc0d", "xpc0o"],
                 ["xnc0a", "xnc0b", "xnc0c", "xnc0e", "xnc0d", "xnc0o"]),
    "qualifier": (["xpq1", "xpq2", "xpq3", "xpqc", "xpqb", "xpqa", "xpqd"],
                  ["xnq1", "xnq2", "xnq3", "xnqa", "xnqb", "xnqc", "xnqe", "xnqd"]),
    "retime": (["xparmed", "xretime_xpt", "xretime_xpk", "xretime_xpb", "xretime_xpq"],
               ["xnarmed", "xretime_xnt", "xretime_xnk", "xretime_xnb", "xretime_xnq"]),
    "enable1": enable("xenable1"),
    "enable2": enable("xenable2"),
    "enable4": enable("xenable4"),
    "counter1": (["xpc1c", "xpc1b", "xpc1a", "xpc1d", "xpc1o"],
                 ["xnc1a", "xnc1b", "xnc1c", "xnc1e", "xnc1d", "xnc1o"]),
    "count1_b": pair("xinvc1", ("xp",), ("xn",)),
    "en_b": pair("xinven", ("xp",), ("xn",)),
    "meta0": sync("xmeta0"),
    "meta1": sync("xmeta1"),
    "sample0": sync("xsample0"),
    "sample1": sync("xsample1"),
    "differ0": pair("xdiffer0", ("xpt", "xpi"), ("xnt", "xni")),
    "differ1": pair("xdiffer1", ("xpt", "xpi"), ("xnt", "xni")),
    "stable": pair("xstable", ("xpa", "xpb"), ("xna", "xnb")),
    "decode1": pair("xdecode1", ("xpa", "xpb"), ("xna", "xnb")),
    "decode2": pair("xdecode2", ("xpa", "xpb"), ("xna", "xnb")),
    "decode4": pair("xdecode4", ("xpa", "xpb"), ("xna", "xnb")),
}

# bands south to north. the divide by 4 gate and its enable flop sit beside count1 in the north
# band, and the output gate lies west of the select pins, where the macro puts outbuf
BANDS = [
    ["path2", "clock", "path1", "output", "counter0", "qualifier", "retime", "enable1", "enable2"],
    ["path4", "enable4", "decode1", "decode2", "decode4", "counter1", "count1_b", "en_b", "meta0", "differ0", "sample0",
     "meta1", "differ1", "sample1", "stable"],
]


class Strip:
    """Devices on one diffusion: regions[k] lies west of gates[k], and regions[-1] east of the last."""

    def __init__(self, name, device):
        kind, w, l, drain, gate, source = device
        self.w, self.regions, self.gates = w, [source, drain], [(name, gate, l)]

    def join(self, name, device):
        kind, w, l, drain, gate, source = device
        if w != self.w:
            return False
        if len(self.gates) == 1 and self.regions[0] in (drain, source) and self.regions[1] not in (drain, source):
            self.regions.reverse()
        if self.regions[-1] == source:
            self.regions.append(drain)
        elif self.regions[-1] == drain:
            self.regions.append(source)
        else:
            return False
        self.gates.append((name, gate, l))
        return True

    def layout(self, x, used):
        """x of each region's centre and gate's left edge, which regions take a contact, and the
        east end. A region between two gates on a net seen nowhere else takes none."""
        regions, gates, contacted = [], [], []
        at = x
        for k, net in enumerate(self.regions):
            outer = k in (0, len(self.regions) - 1)
            contacted.append(outer or used[net] > 2)
            width = END if outer else INNER
            if outer and k == 0:
                regions.append(at + 0.15)
                at += width
            elif outer:
                regions.append(at + END - 0.15)
                at += width
            else:
                regions.append(at + width / 2)
                at += width
            if k < len(self.gates):
                gates.append(at)
                at += self.gates[k][2]
        return regions, gates, contacted, at


def strips_of(names, found):
    strips = []
    for name in names:
        if not strips or not strips[-1].join(name, found[name]):
            strips.append(Strip(name, found[name]))
    return strips


def place(band, found, used):
    """Strips and taps of both rows with their x, each group starting with a tap in each row at a
    common x, and the east end."""
    rows = {"p": [], "n": []}
    x = EDGE
    for group in band:
        ends = []
        for kind, names in zip("pn", GROUPS[group]):
            at = x
            rows[kind].append((at, None))
            at += TAP_W + GAP
            for strip in strips_of(names, found):
                regions, gates, contacted, end = strip.layout(at, used)
                rows[kind].append((at, (strip, regions, gates, contacted, end)))
                at = end + GAP
            ends.append(at)
        x = max(ends)
    return rows, x - GAP


def pins_of(row):
    """Contacted source and drain pins (net, x) and gate pins (net, x) of a placed row."""
    sd, gate = [], []
    for x, item in row:
        if item is None:
            continue
        strip, regions, gates, contacted, _ = item
        sd += [(net, at) for net, at, keep in zip(strip.regions, regions, contacted) if keep]
        gate += [(net, at + l / 2) for (_, net, l), at in zip(strip.gates, gates)]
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


def li_column(c, x, start, track):
    c.box("li", x - 0.085, min(start, track - 0.165), x + 0.085, max(start, track + 0.165))
    c.box("mcon", x - 0.085, track - 0.085, x + 0.085, track + 0.085)


def channels_of(rows):
    p_sd, p_gate = pins_of(rows["p"])
    n_sd, n_gate = pins_of(rows["n"])
    p_sd += [("vdda", x + TAP_W / 2) for x, item in rows["p"] if item is None]
    n_sd += [("vss", x + TAP_W / 2) for x, item in rows["n"] if item is None]
    return {"p": p_sd, "gp": p_gate, "gn": n_gate, "n": n_sd}


def choose_links(bands, width):
    """One link for every net seen in two channels or in two bands, and for each pin, near the
    middle of its pins. A link inside one band is a metal2 line, one that crosses a rail is on
    metal3 with metal2 pads, and links keep apart only where their bands overlap."""
    where = {}
    for index, channels in enumerate(bands):
        for channel, pins in channels.items():
            for net, x in pins:
                where.setdefault(net, {}).setdefault((index, channel), []).append(x)
    candidates = [STRAPS + 0.2 * i for i in range(int((width - 2 * STRAPS) / 0.2) + 1)]
    links, taken = {}, []
    for net in sorted(where, key=lambda net: -sum(len(xs) for xs in where[net].values())):
        if net in SUPPLIES or (len(where[net]) < 2 and net not in PINS):
            continue
        reach = [index for index, _ in where[net]]
        low, high = (0 if net in PINS else min(reach)), max(reach)
        wide = net in PINS or low != high
        xs = [x for pins in where[net].values() for x in pins]
        goal = sum(xs) / len(xs)
        for x in sorted(candidates, key=lambda x: abs(x - goal)):
            if all(abs(x - t) >= (LINK if wide or other else PITCH + 0.1) or b < low or a > high
                   for t, a, b, other in taken):
                links[net] = round(x, 3)
                taken.append((x, low, high, wide))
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


def widest(row):
    return max(item[0].w for _, item in row if item is not None)


def heights(rows, plans, base):
    """Track heights of one band from its ground rail at base, south to north."""
    n_w, p_w = widest(rows["n"]), widest(rows["p"])
    n_track = {net: base + (RAIL / 2 if i == 0 else 0.45 + i * PITCH) for net, i in plans["n"][1].items()}
    n_top = max(n_track.values()) + 0.8 + n_w
    gn_base = n_top + 0.9
    gn_track = {net: gn_base + i * PITCH for net, i in plans["gn"][1].items()}
    gp_base = max(gn_track.values()) + PITCH + 0.1
    gp_track = {net: gp_base + i * PITCH for net, i in plans["gp"][1].items()}
    p_bottom = max(gp_track.values()) + 1.0
    p_base = p_bottom + p_w + 0.8
    p_count = plans["p"][2]
    p_track = {net: p_base + (p_count - 1 - i) * PITCH + (0.2 if i == 0 else 0)
               for net, i in plans["p"][1].items()}
    return {"p": p_track, "gp": gp_track, "gn": gn_track, "n": n_track}, n_top, p_bottom


def strip(c, kind, item, sd_track, gate_track):
    """One diffusion from y = 0 up, gate heads below it, contacts to their tracks on li."""
    strip, regions, gates, contacted, end = item
    x0 = regions[0] - 0.15
    w = strip.w
    c.box("diff", x0, 0, end, w)
    c.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, -0.125, end + 0.125, w + 0.125)

    # gates with their heads, one npc over the heads
    for (_, net, l), x in zip(strip.gates, gates):
        middle = x + l / 2
        half = max(HEAD, l) / 2
        c.box("poly", x, -0.2, x + l, w + 0.13)
        c.box("poly", middle - half, -0.55, middle + half, -0.2)
        c.box("licon", middle - 0.085, -0.46, middle + 0.085, -0.29)
        li_column(c, middle, -0.21, gate_track[net])
    c.box("npc", gates[0] + strip.gates[0][2] / 2 - 0.185, -0.56,
          gates[-1] + strip.gates[-1][2] / 2 + 0.185, -0.19)

    # source and drain contacts
    count = int((w - 0.29) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    y0 = down((w - span) / 2)
    for net, x, keep in zip(strip.regions, regions, contacted):
        if not keep:
            continue
        c.cuts("licon", x - 0.085, y0, x + 0.085, y0 + span, 0.17, 0.17)
        li_column(c, x, y0 - 0.08, sd_track[net])


def tap_column(c, kind, x, y1, y2, rail):
    c.box("tap", x, y1, x + TAP_W, y2)
    c.box("psdm" if kind == "p" else "nsdm", x - 0.125, y1 - 0.125, x + TAP_W + 0.125, y2 + 0.125)
    middle = x + TAP_W / 2
    c.cuts("licon", middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12, 0.17, 0.17)
    near = y2 - 0.04 if rail > y2 else y1 + 0.04
    li_column(c, middle, near, rail)
    c.box("li", middle - 0.085, y1 + 0.04, middle + 0.085, y2 - 0.04)


def draw_band(c, rows, end, plans, tracks, n_top, p_bottom, width):
    p_track, gp_track, gn_track, n_track = (tracks[k] for k in ("p", "gp", "gn", "n"))

    # m1 tracks, and the rails doubled on m2
    for channel, (spans, _, _) in plans.items():
        for net, (low, high) in spans.items():
            y = tracks[channel][net]
            half = RAIL / 2 if net in SUPPLIES else 0.15
            c.box("m1", max(low, 0.0), y - half, min(high, width), y + half)
            if net in SUPPLIES:
                c.box("m2", 0.0, y - half, width, y + half)
                c.cuts("via", 0.3, y - 0.075, width - 0.3, y + 0.075, 0.15, 0.45)
    c.label("vdda", "m2", 0.0, p_track["vdda"] - RAIL / 2, 0.5, p_track["vdda"] + RAIL / 2)
    c.label("vss", "m2", 0.0, n_track["vss"] - RAIL / 2, 0.5, n_track["vss"] + RAIL / 2)

    # pfet row with its taps, one well over the row
    p_w = widest(rows["p"])
    for x, item in rows["p"]:
        if item is None:
            tap_column(c, "n", x, p_bottom, p_bottom + TAP_H, p_track["vdda"])
            continue
        strip(c.at(0, p_bottom), "p", item, {n: y - p_bottom for n, y in p_track.items()},
              {n: y - p_bottom for n, y in gp_track.items()})
    c.box("nwell", EDGE - 0.4, p_bottom - 0.4, end + 0.4, p_bottom + p_w + 0.4)

    # nfet row, tops aligned and gates facing the pfets
    for x, item in rows["n"]:
        if item is None:
            tap_column(c, "p", x, n_top - TAP_H, n_top, n_track["vss"])
            continue
        strip(c.at(0, n_top, True), "n", item, {n: n_top - y for n, y in n_track.items()},
              {n: n_top - y for n, y in gn_track.items()})


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("outdiv")
    c = Canvas(top, layout)

    found = devices()
    placed_names = [name for band in BANDS for group in band for names in GROUPS[group] for name in names]
    missing = set(found) ^ set(placed_names)
    if missing or len(placed_names) != len(set(placed_names)):
        raise SystemExit(f"outdiv: devices not placed once: {sorted(missing)}")
    used = {}
    for kind, w, l, drain, gate, source in found.values():
        for net in (drain, gate, source):
            used[net] = used.get(net, 0) + 1

    placed = [place(band, found, used) for band in BANDS]
    width = max(end for _, end in placed) + EDGE
    channels = [channels_of(rows) for rows, _ in placed]
    links = choose_links(channels, width)

    # bands stacked from the south edge
    base = 0.0
    bands = []
    for (rows, end), band_channels in zip(placed, channels):
        plans = plan(band_channels, links, width)
        tracks, n_top, p_bottom = heights(rows, plans, base)
        draw_band(c, rows, end, plans, tracks, n_top, p_bottom, width)
        bands.append(tracks)
        base = tracks["p"]["vdda"] + RAIL / 2 + STACK

    # rails joined on metal3 at both sides
    grounds = [tracks["n"]["vss"] for tracks in bands]
    supplies = [tracks["p"]["vdda"] for tracks in bands]
    for x, ys in ((0.3, grounds), (width - 1.1, grounds), (1.1, supplies), (width - 0.3, supplies)):
        c.box("m3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
        for y in ys:
            c.via2(x, y)

    # links on metal2 inside a band, on metal3 where they cross a rail, the pins dropped to the
    # south edge
    for net, x in links.items():
        reach = [(index, tracks[channel][net]) for index, tracks in enumerate(bands)
                 for channel in tracks if net in tracks[channel]]
        ys = [y for _, y in reach]
        local = net not in PINS and len({index for index, _ in reach}) == 1
        if net in PINS:
            ys.append(0.25)
        c.box("m2" if local else "m3", x - 0.15, min(ys), x + 0.15, max(ys))
        for y in ys:
            if y != 0.25:
                c.via1(x, y)
                if not local:
                    c.via2(x, y)
        if net in PINS:
            c.box("m3", x - 0.25, 0.0, x + 0.25, min(y for y in ys if y != 0.25))
            c.label(net, "m3", x - 0.25, 0.0, x + 0.25, 0.5)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("outdiv", draw)
