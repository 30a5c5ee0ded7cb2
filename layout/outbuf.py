import klayout.db as db

from devices import Canvas, command_line, down, mos, tap

# finger width and count of each stage's p and n device
# n fingers are 1.2 um or wider, because narrow nfets lose drive per um and the kit scales their
# threshold mismatch up steeply below that
STAGES = [((2.7, 1), (1.2, 1)), ((1.6, 3), (1.2, 2)), ((1.875, 4), (1.4, 2)), ((2.125, 8), (1.625, 4))]

LEFT = 0.7          # first stage's diffusion
GAP = 0.3           # diffusion space between stages, with the riser in it
RISER = 0.25        # riser centre past a stage's diffusion

# n diffusion tops at YN and p diffusion bottoms at YP, gates facing across the channel
YN = 3.6
YP = 5.6
TRACK = YN + 1.0

# bus heights above the p diffusion and below the n diffusion
P_OUT, P_RAIL = 2.65, 3.25
N_OUT, N_RAIL = 2.15, 2.75


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("outbuf")
    c = Canvas(top, layout)

    # stages, each driving the next stage's gate strap along the track
    x = LEFT
    previous = None
    for (pw, pf), (nw, nf) in STAGES:
        p = mos(c.at(x, YP), pw, 0.15, pf, "p", P_OUT, P_RAIL)
        n = mos(c.at(x, YN, True), nw, 0.15, nf, "n", N_OUT, N_RAIL)
        gate = x + down((p["gate"][0] + p["gate"][2] + n["gate"][0] + n["gate"][2]) / 4)
        c.box("m1", gate - 0.15, YN + 0.23, gate + 0.15, YP - 0.23)
        c.via1(gate, TRACK)
        if previous is None:
            c.box("m2", 0, TRACK - 0.15, gate, TRACK + 0.15)
        else:
            c.box("m2", previous, TRACK - 0.15, gate, TRACK + 0.15)

        # drain buses run on to a metal3 riser beside the stage
        length = max(p["length"], n["length"])
        riser = x + length + RISER
        c.box("m2", x + max(p["drains"]) - 0.16, YP + P_OUT - 0.15, riser + 0.185, YP + P_OUT + 0.15)
        c.box("m2", x + max(n["drains"]) - 0.16, YN - N_OUT - 0.15, riser + 0.185, YN - N_OUT + 0.15)
        c.box("m3", riser - 0.25, YN - N_OUT - 0.25, riser + 0.25, YP + P_OUT + 0.25)
        for y in (YP + P_OUT, YN - N_OUT, TRACK):
            c.via2(riser, y)
        previous = riser
        x += length + GAP

    right = previous + 0.25
    c.label("in", "m2", 0, TRACK - 0.15, 0.5, TRACK + 0.15)
    c.label("out", "m3", right - 0.5, TRACK - 0.25, right, TRACK + 0.25)

    # ground rail with the substrate taps under it
    rail = YN - N_RAIL
    tap(c, "p", 0.3, 0.15, right - 0.3, 0.56)
    c.box("m2", 0, 0, right, rail + 0.2)
    c.label("vss", "m2", 0, 0, 0.5, rail + 0.2)

    # core rail with the well taps over it
    rail = YP + P_RAIL
    tap(c, "n", 0.3, rail + 0.4, right - 0.3, rail + 0.81)
    c.box("m2", 0, rail - 0.15, right, rail + 0.85)
    c.label("vcore", "m2", 0, rail - 0.15, 0.5, rail + 0.85)
    c.box("nwell", 0, YP - 0.35, right, rail + 1.0)
    for k in range(int((right - 1.0) / 1.0) + 1):
        c.via1(0.6 + k, rail + 0.605)
        c.via1(0.6 + k, 0.355)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("outbuf", draw)
