import os

import klayout.db as db

from devices import LAYERS, PIN, TEXT, Canvas, command_line

LAYERS.update({"via4": (71, 44), "m5": (72, 20)})
METALS = {1: "m1", 2: "m2", 3: "m3", 4: "m4", 5: "m5"}
ORIENTATIONS = {"R0": db.DTrans.R0, "MY": db.DTrans.M90, "R270": db.DTrans.R270}

# ring's lower left corner. its pins are on the west edge, ck on the east edge
RING_X, RING_Y = 44.0, 64.0

# vctrl runs on one m3 line through the ring's fine-gate strip, from vwin to the north edge,
# between two vss lines
TRUNK_X = 44.75
GUARD = 0.9

# bank bits drop to the south edge on m3 tracks west of the ring, b0 nearest
BIT_TRACK = 42.0
BIT_PITCH = 1.0

# the row over the ring, and the clock path east of it: div16 at the ring's top, outdiv under
# it with its pins facing south, and outbuf under outdiv's output, turned so that its input
# faces north
NORTH_ROW = 158.0
EAST_X = 138.5
OUTDIV_X = 140.0
DIVIDER_GAP = 4.9
CK_FEED = 2.0       # ck's run under outdiv, this far below it

# supplies: m5 spines over the clock path, fed by m4 straps from stacks beside each block's rails
SPINES = {"vss": 147.0, "vdda": 165.0, "vcore": 170.0}
SPINE_WIDTH = 2.0
SPINE_BOTTOM = 2.0
STRAP = 1.0
LPF_DROP = 60.0

# south edge: the enable bus, and the logic's pins
EN_BUS_Y = 3.0
EN_PIN_X = 20.0



class Placed:
    """A drawn block read from its GDS, turned as asked and placed with its outline's lower
    left at (x, y). pins maps each label to its [(metal, box)] in the macro."""

    def __init__(self, macro, name, x, y, orientation="R0"):
        source = db.Layout()
        source.read(os.path.join(macro.folder, name + ".gds"))
        if len(source.top_cells()) != 1:
            raise SystemExit(f"elkdroopclock: {name}.gds has {len(source.top_cells())} top cells")
        turn = ORIENTATIONS[orientation]
        outline = turn * source.top_cell().dbbox()
        trans = db.DTrans(db.DVector(x - outline.left, y - outline.bottom)) * turn
        cell = macro.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        macro.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.name, self.box = name, trans * source.top_cell().dbbox()
        self.pins = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != TEXT:
                continue
            boxes = [shape.box for shape in source.top_cell().shapes(source.layer(info.layer, PIN)).each()]
            for shape in source.top_cell().shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp.to_p()
                hits = [box for box in boxes if box.contains(point)]
                if len(hits) != 1:
                    raise SystemExit(f"elkdroopclock: {name} label {shape.text.string} has {len(hits)} pin boxes")
                metal = info.layer - 67
                self.pins.setdefault(shape.text.string, []).append((metal, trans * hits[0].to_dtype(source.dbu)))

    def pin(self, name):
        """The one box of a pin, which must be unique."""
        found = self.pins.get(name, [])
        if len(found) != 1:
            raise SystemExit(f"elkdroopclock: {self.name} has {len(found)} pins {name}")
        return found[0][1]

    @staticmethod
    def size(macro, name, orientation="R0"):
        source = db.Layout()
        source.read(os.path.join(macro.folder, name + ".gds"))
        return ORIENTATIONS[orientation] * source.top_cell().dbbox()

    @staticmethod
    def local(macro, name, pin, orientation="R0"):
        """Centre of a pin with the block turned and placed at the origin, before placing it."""
        source = db.Layout()
        source.read(os.path.join(macro.folder, name + ".gds"))
        turn = ORIENTATIONS[orientation]
        outline = turn * source.top_cell().dbbox()
        trans = db.DTrans(db.DVector(-outline.left, -outline.bottom)) * turn
        for index in source.layer_indexes():
            if source.get_info(index).datatype != TEXT:
                continue
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text() and shape.text.string == pin:
                    return trans * shape.text.trans.disp.to_p().to_dtype(source.dbu)
        raise SystemExit(f"elkdroopclock: {name} has no pin {pin}")


class Macro:
    def __init__(self, folder):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("elkdroopclock")
        self.c = Canvas(self.top, self.layout)

    def box(self, metal, x1, y1, x2, y2):
        self.c.box(METALS[metal], min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def hwire(self, metal, x1, x2, y, width):
        self.box(metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, metal, x, y1, y2, width):
        self.box(metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, low, high):
        """Vias from metal low up to metal high at (x, y), each with its landing pads."""
        for level in range(low, high):
            if level == 1:
                self.c.via1(x, y)
            elif level == 2:
                self.c.via2(x, y)
            elif level == 3:
                self.c.via3(x, y)
            else:
                self.c.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
                self.c.box("m4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
                self.c.box("m5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)

    def pin(self, name, metal, x1, y1, x2, y2):
        self.c.label(name, METALS[metal], x1, y1, x2, y2)


PIN_KINDS = {name: ("OUTPUT", "SIGNAL") for name in ("clk_out", "ref_clk", "div_clk", "div4", "lo", "hi")}
PIN_KINDS.update({"vctrl": ("INOUT", "ANALOG"), "vdda": ("INOUT", "POWER"), "vcore": ("INOUT", "POWER"),
                  "vss": ("INOUT", "GROUND")})


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def stub(m, pin, x, metal=2, width=0.3):
    """A wire from the middle of a pin's edge out to x, on the pin's own metal."""
    _, y = centre(pin)
    inside = pin.left + 0.2 if x < pin.left else pin.right - 0.2
    m.hwire(metal, inside, x, y, width)
    return y


def draw(path):
    m = Macro(os.path.dirname(path) or ".")

    # placement: the ring, vwin under it, the filter, detector and receiver over it, the bias
    # at the north-west corner, and the clock path at the ring's tap
    ring = Placed(m, "ring", RING_X, RING_Y)
    _, ck_y = centre(ring.pin("ck"))
    vwin = Placed(m, "vwin", 46.5, 6.0, "MY")
    lpf = Placed(m, "lpf", 46.5, NORTH_ROW, "MY")
    xor_pd = Placed(m, "xor_pd", 93.8, NORTH_ROW, "MY")
    ref_rx = Placed(m, "ref_rx", 124.5, NORTH_ROW + 3.0, "MY")
    bias = Placed(m, "bias", 1.0, ring.pin("vbp").bottom - 0.7)
    div16 = Placed(m, "div16", EAST_X, ring.box.top + 0.75 - Placed.size(m, "div16").height())
    outdiv = Placed(m, "outdiv", OUTDIV_X, div16.box.bottom - DIVIDER_GAP - Placed.size(m, "outdiv").height())
    odiv_x, _ = centre(outdiv.pin("out"))
    turned = Placed.size(m, "outbuf", "R270")
    outbuf = Placed(m, "outbuf", odiv_x - Placed.local(m, "outbuf", "in", "R270").x,
                    outdiv.box.bottom - CK_FEED - 1.0 - turned.height(), "R270")
    blocks = [ring, vwin, lpf, xor_pd, ref_rx, bias, div16, outdiv, outbuf]
    outline = db.DBox()
    for block in blocks:
        outline += block.box
    north = outline.top + 3.0
    # the logic's tracks pass east of outdiv's vss feed where outdiv is the widest block
    edge = max(outline.right, outdiv.box.right + 0.6)
    tracks = {net: edge + 1.0 + k for k, net in enumerate(("div_clk", "hold", "ref_clk", "div4"))}
    east = tracks["div4"] + 1.0
    gap = {"div": ring.box.top + 1.2, "hold": ring.box.top + 2.4, "ref_clk": ring.box.top + 3.6}

    # vctrl, from vwin through the ring's strip and past the lpf's output to the north edge,
    # between two vss lines
    _, low = centre(vwin.pin("vctrl"))
    m.vwire(3, TRUNK_X, low, north - 0.25, 0.5)
    for pin in (vwin.pin("vctrl"), lpf.pin("out")):
        y = stub(m, pin, TRUNK_X)
        m.via(TRUNK_X, y, 2, 3)
    m.pin("vctrl", 3, TRUNK_X - 0.25, north - 0.5, TRUNK_X + 0.25, north)
    for side in (-1, 1):
        m.vwire(3, TRUNK_X + side * GUARD, low - 1.0, north - 1.5, 0.3)
    m.hwire(3, TRUNK_X - GUARD, TRUNK_X + GUARD, low - 1.0, 0.3)

    # bank bits, west to their tracks and down to the south edge
    for k in range(6):
        x = BIT_TRACK - k * BIT_PITCH
        y = stub(m, ring.pin(f"b{k}"), x)
        m.via(x, y, 2, 3)
        m.vwire(3, x, 0.25, y, 0.3)
        m.pin(f"b{k}", 3, x - 0.15, 0.0, x + 0.15, 0.5)

    # bias to the ring, and its enable from the south edge with vwin's and outdiv's
    stub(m, bias.pin("vbp"), ring.pin("vbp").left + 0.2)
    en = bias.pin("en")
    x = (en.left + en.right) / 2
    m.box(1, en.left, en.bottom - 1.0, en.right, en.bottom + 0.3)
    m.via(x, en.bottom - 0.7, 1, 3)
    m.vwire(3, x, EN_BUS_Y, en.bottom - 0.7, 0.5)
    m.via(x, EN_BUS_Y, 2, 3)
    vwin_en = vwin.pin("en")
    x_vwin, _ = centre(vwin_en)
    m.vwire(3, x_vwin, EN_BUS_Y, vwin_en.bottom + 0.2, 0.5)
    m.via(x_vwin, EN_BUS_Y, 2, 3)
    x_outdiv, _ = centre(outdiv.pin("en"))
    m.vwire(3, x_outdiv, EN_BUS_Y, outdiv.pin("en").bottom + 0.2, 0.5)
    m.via(x_outdiv, EN_BUS_Y, 2, 3)
    m.hwire(2, x, x_outdiv, EN_BUS_Y, 0.3)
    m.vwire(3, EN_PIN_X, 0.25, EN_BUS_Y, 0.5)
    m.via(EN_PIN_X, EN_BUS_Y, 2, 3)
    m.pin("en", 3, EN_PIN_X - 0.25, 0.0, EN_PIN_X + 0.25, 0.5)
    for name in ("lo", "hi"):
        pin = vwin.pin(name)
        x, _ = centre(pin)
        m.vwire(3, x, 0.25, pin.bottom + 0.2, 0.5)
        m.pin(name, 3, x - 0.25, 0.0, x + 0.25, 0.5)

    # detector to filter
    pd_out, lpf_in = xor_pd.pin("out"), lpf.pin("in")
    x, (_, y) = (lpf.box.right + xor_pd.box.left) / 2, centre(lpf_in)
    m.hwire(2, lpf_in.right - 0.2, x, y, 0.3)
    m.box(2, x - 0.185, y - 0.15, x + 0.185, y + 0.4)
    m.via(x, y + 0.4, 2, 3)
    m.vwire(3, x, y + 0.4, stub(m, pd_out, x, metal=3, width=0.5), 0.5)

    # receiver to detector, and on to the logic through the gap over the ring
    ref, rx_out = xor_pd.pin("ref"), ref_rx.pin("out")
    _, y = centre(ref)
    x = (ref.right + rx_out.left) / 2
    m.box(2, ref.right - 0.3, y - 0.15, rx_out.left + 0.3, y + 0.15)
    m.via(x, y, 2, 3)
    m.vwire(3, x, gap["ref_clk"], y, 0.5)
    m.via(x, gap["ref_clk"], 2, 3)
    m.hwire(2, x, tracks["ref_clk"], gap["ref_clk"], 0.3)

    # reference pad to the north edge
    rx_in = ref_rx.pin("ref_in" if "ref_in" in ref_rx.pins else "in")
    x = rx_in.right + 0.8
    y = stub(m, rx_in, x, metal=1, width=0.3)
    m.via(x, y, 1, 3)
    m.vwire(3, x, y, north - 0.25, 0.5)
    m.pin("ref_in", 3, x - 0.25, north - 0.5, x + 0.25, north)

    # hold from the logic
    hold = xor_pd.pin("hold")
    x, _ = centre(hold)
    m.vwire(3, x, gap["hold"], hold.bottom + 0.2, 0.5)
    m.via(x, gap["hold"], 2, 3)
    m.hwire(2, x, tracks["hold"], gap["hold"], 0.3)

    # ring tap to the dividers: up the channel east of the ring to div16, and down it and under
    # outdiv to its pin
    tap = ring.pin("ck")
    ck_x = tap.right + 0.6
    div16_ck, outdiv_ck = div16.pin("ck"), outdiv.pin("ck")
    feed = outdiv.box.bottom - CK_FEED
    m.box(3, tap.left, tap.bottom, ck_x + 0.25, tap.top)
    m.vwire(3, ck_x, feed, centre(div16_ck)[1], 0.5)
    y = centre(div16_ck)[1]
    m.via(ck_x, y, 2, 3)
    m.hwire(2, ck_x, div16_ck.left + 0.2, y, 0.3)
    x, _ = centre(outdiv_ck)
    m.via(ck_x, feed, 2, 3)
    m.hwire(2, ck_x, x, feed, 0.3)
    m.via(x, feed, 2, 3)
    m.vwire(3, x, feed, outdiv_ck.bottom + 0.2, 0.5)

    # outdiv to outbuf, and outbuf to the south edge
    odiv, buf_in, buf_out = outdiv.pin("out"), outbuf.pin("in"), outbuf.pin("out")
    x, _ = centre(buf_in)
    y = buf_in.top + 0.4
    m.box(2, buf_in.left, buf_in.top - 0.2, buf_in.right, y + 0.14)
    m.via(x, y, 2, 3)
    m.vwire(3, x, y, odiv.bottom + 0.2, 0.5)
    x, _ = centre(buf_out)
    m.vwire(3, x, 0.25, buf_out.bottom + 0.2, 0.5)
    m.pin("clk_out", 3, x - 0.25, 0.0, x + 0.25, 0.5)

    # output divider selects from the south edge, east of outbuf
    for k, name in enumerate(("s0", "s1")):
        pin = outdiv.pin(name)
        x, _ = centre(pin)
        drop = max(x, outbuf.box.right + 1.0 + k * 1.0)
        y = outdiv.box.bottom - 0.8 + k * 0.0
        m.vwire(3, x, y, pin.bottom + 0.2, 0.5)
        m.hwire(3, x, drop, y, 0.5)
        m.vwire(3, drop, 0.25, y, 0.5)
        m.pin(name, 3, drop - 0.25, 0.0, drop + 0.25, 0.5)

    # divider outputs: div to the detector through the gap, both to the logic
    div, div4 = div16.pin("div"), div16.pin("div4")
    y = stub(m, div, tracks["div_clk"])
    m.via(tracks["div_clk"], y, 2, 3)
    m.vwire(3, tracks["div_clk"], y, gap["div"], 0.5)
    m.via(tracks["div_clk"], gap["div"], 2, 3)
    fb = xor_pd.pin("fb")
    x, _ = centre(fb)
    m.hwire(2, x, tracks["div_clk"], gap["div"], 0.3)
    m.via(x, gap["div"], 2, 3)
    m.vwire(3, x, gap["div"], fb.bottom + 0.2, 0.5)
    x, _ = centre(div4)
    y = div4.bottom - 1.5
    m.vwire(3, x, y, div4.bottom + 0.2, 0.5)
    m.via(x, y, 2, 3)
    m.hwire(2, x, tracks["div4"], y, 0.3)
    m.via(tracks["div4"], y, 2, 3)
    for net, x in tracks.items():
        top = {"div_clk": gap["div"], "hold": gap["hold"], "ref_clk": gap["ref_clk"], "div4": y}[net]
        m.vwire(3, x, 0.25, top, 0.5)
        m.via(x, top, 2, 3)
        m.pin(net, 3, x - 0.25, 0.0, x + 0.25, 0.5)

    # supplies
    def strap(net, x, y, width=STRAP):
        """A stack from m2 at (x, y) up to an m4 strap that runs to its spine."""
        m.via(x, y, 2, 4)
        m.hwire(4, x, SPINES[net], y, width)
        m.via(SPINES[net], y, 4, 5)

    def rail(pin):
        return centre(pin)[1]

    x = ring.box.right - 0.6
    strap("vss", x, rail(ring.pin("vss")))
    strap("vcore", x, rail(ring.pin("vcore")))
    y = outbuf.box.bottom - 1.6
    for net in ("vss", "vcore"):
        pin = outbuf.pin(net)
        x, _ = centre(pin)
        m.box(2, pin.left, y, pin.right, pin.bottom + 0.2)
        strap(net, x, y)
    x = div16.box.left - 0.5
    for net in ("vss", "vdda"):
        y = stub(m, div16.pin(net), x, width=0.5)
        strap(net, x, y)
    x = vwin.box.right + 0.6
    for net in ("vss", "vdda"):
        y = stub(m, vwin.pin(net), x, width=0.5)
        strap(net, x, y)

    # outdiv's rails run the cell's width, labelled at its west end, and are fed at its east end
    # outdiv's rails run the cell's width in pairs 1.2 um apart, so vss is fed from the east end
    # and vdda from the west end, on narrow straps
    for net, x, end in (("vss", outdiv.box.right + 0.6, outdiv.box.right), ("vdda", outdiv.box.left - 0.8, outdiv.box.left)):
        for _, pin in outdiv.pins[net]:
            _, y = centre(pin)
            m.hwire(2, end + (0.3 if x < end else -0.3), x, y, 0.5)
            m.via(x, y, 2, 4)
            m.hwire(4, x, SPINES[net], y, 0.5)
            m.via(SPINES[net], y, 4, 5)

    # the north row's vss bus, over the gap routes, with drops from each block and the guards
    bias_vss = bias.pin("vss")
    bus = rail(bias_vss)
    x = TRUNK_X - GUARD - 0.25
    m.hwire(2, bias.box.right - 0.3, x, bus, 0.5)
    m.via(x, bus, 2, 4)
    m.hwire(4, x, SPINES["vss"], bus, STRAP)
    m.via(SPINES["vss"], bus, 4, 5)
    m.via(TRUNK_X + GUARD, bus, 3, 4)
    lpf_vss = lpf.pin("vss")
    for x in (LPF_DROP, lpf_vss.right - 10.0):
        m.via(x, rail(lpf_vss), 1, 2)
        m.vwire(2, x, bus, rail(lpf_vss), 0.3)
        m.via(x, bus, 2, 4)
    xor_vss = xor_pd.pin("vss")
    x = xor_pd.box.left + 16.0
    m.vwire(2, x, bus, rail(xor_vss), 0.3)
    m.via(x, bus, 2, 4)
    rx_vss = ref_rx.pin("vss")
    x, y = rx_vss.right - 1.6, rx_vss.bottom + 0.4
    m.via(x, y, 1, 3)
    m.vwire(3, x, bus, y, 0.5)
    m.via(x, bus, 3, 4)

    # the north row's vdda bus over the row, fed from the bias and joined by the row
    top = max(lpf.box.top, xor_pd.box.top, ref_rx.box.top) + 2.0
    bias_vdda = bias.pin("vdda")
    x = bias.box.right + 1.0
    y = rail(bias_vdda)
    m.hwire(2, bias.box.right - 0.3, x, y, 0.5)
    m.via(x, y, 2, 4)
    m.vwire(4, x, y, top, STRAP)
    m.hwire(4, x, SPINES["vdda"], top, STRAP)
    m.via(SPINES["vdda"], top, 4, 5)
    xor_vdda = xor_pd.pin("vdda")
    x = xor_pd.box.left + 16.0
    m.vwire(2, x, rail(xor_vdda), top, 0.3)
    m.via(x, top, 2, 4)
    rx_vdda = ref_rx.pin("vdda")
    x, y = rx_vdda.right - 2.6, rail(rx_vdda)
    m.via(x, y, 1, 3)
    m.vwire(3, x, y, top, 0.5)
    m.via(x, top, 3, 4)

    # spines and their pins at the north edge
    for net, x in SPINES.items():
        m.vwire(5, x, SPINE_BOTTOM, north - 1.0, SPINE_WIDTH)
        m.pin(net, 5, x - SPINE_WIDTH / 2, north - 2.0, x + SPINE_WIDTH / 2, north)

    m.c.finish()
    m.layout.write(path)
    abstract(m, os.path.splitext(path)[0] + ".lef", east, north)
    return m.layout, m.top


def abstract(m, path, width, height):
    """The macro's LEF: every pin on its metal, the rest of each metal under an obstruction."""
    names = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
    dbu = m.layout.dbu
    pins, cuts = {}, {layer: db.Region() for layer in names}
    for layer in names:
        number = LAYERS[layer][0]
        boxes = [shape.box for shape in m.top.shapes(m.layout.layer(number, PIN)).each()]
        for shape in m.top.shapes(m.layout.layer(number, TEXT)).each():
            point = shape.text.trans.disp.to_p()
            box = next(box for box in boxes if box.contains(point))
            pins.setdefault(shape.text.string, []).append((layer, box.to_dtype(dbu)))
            cuts[layer].insert(box)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO elkdroopclock",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN elkdroopclock 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for name in sorted(pins):
        direction, use = PIN_KINDS.get(name, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in pins[name]:
            lines += [f"      LAYER {names[layer]} ;",
                      f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, name in names.items():
        metal = db.Region(m.top.begin_shapes_rec(m.layout.layer(*LAYERS[layer])))
        if metal.is_empty():
            continue
        blocked = (db.Region(metal.bbox()) - cuts[layer]).merged()
        lines.append(f"    LAYER {name} ;")
        for polygon in blocked.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox().to_dtype(dbu)
                lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    lines += ["  END", "END elkdroopclock", "", "END LIBRARY"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    command_line("elkdroopclock", draw)
