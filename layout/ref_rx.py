import klayout.db as db

from devices import Canvas, command_line, mos, tap

WEST, EAST = 0.0, 5.2    # block edges, in on the west and out on the east
TOP = 7.55               # vdda rail along the north edge, vss along the south edge
NMOS_Y = 2.1             # top of the nmos diffusions, drawn flipped
PMOS_Y = 3.5             # bottom of the pmos diffusions
STACK_X = 0.8            # both schmitt stacks
FEEDBACK_P_X = 2.36      # xp3
FEEDBACK_N_X = 2.9       # xn3, offset from xp3 so the vss and vdda risers pass each other
OUTPUT_X = 3.9           # output inverter


def column(x0, device, index):
    return x0 + sorted(device["sources"] + device["drains"])[index]


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ref_rx")
    c = Canvas(top, layout)

    # pmos row: stack (vdda, p1, sx), feedback (p1, vss), output (vdda, out)
    stack_p = mos(c.at(STACK_X, PMOS_Y), 3.0, 0.15, 2, "p", None, None)
    feedback_p = mos(c.at(FEEDBACK_P_X, PMOS_Y), 0.5, 0.15, 1, "p", None, None)
    output_p = mos(c.at(OUTPUT_X, PMOS_Y), 2.0, 0.15, 1, "p", None, None)

    # nmos row: stack (vss, n1, sx), feedback (n1, vdda), output (vss, out)
    stack_n = mos(c.at(STACK_X, NMOS_Y, True), 1.2, 0.15, 2, "n", None, None)
    feedback_n = mos(c.at(FEEDBACK_N_X, NMOS_Y, True), 0.42, 0.15, 1, "n", None, None)
    output_n = mos(c.at(OUTPUT_X, NMOS_Y, True), 1.0, 0.15, 1, "n", None, None)

    # rails with their taps
    rail_vss = (0.0, 0.56)
    rail_vdda = (TOP - 0.64, TOP - 0.12)
    tap(c, "p", WEST + 0.2, 0.125, EAST - 0.2, 0.535)
    tap(c, "n", WEST + 0.2, TOP - 0.6, EAST - 0.2, TOP - 0.19)
    c.label("vss", "m1", WEST, rail_vss[0], EAST, rail_vss[1])
    c.label("vdda", "m1", WEST, rail_vdda[0], EAST, rail_vdda[1])
    c.box("nwell", WEST, PMOS_Y - 0.5, EAST, TOP)

    # supply columns straight onto the rails
    for x in (column(STACK_X, stack_p, 0), column(OUTPUT_X, output_p, 0)):
        c.box("m1", x - 0.13, PMOS_Y + 0.2, x + 0.13, rail_vdda[1])
    for x in (column(STACK_X, stack_n, 0), column(OUTPUT_X, output_n, 0)):
        c.box("m1", x - 0.13, rail_vss[0], x + 0.13, NMOS_Y - 0.2)

    # p1 above the pmos row, n1 below the nmos row
    p1_left, p1_right = column(STACK_X, stack_p, 1), column(FEEDBACK_P_X, feedback_p, 0)
    p1_y = PMOS_Y + 2.9
    c.box("m1", p1_left - 0.13, p1_y, p1_right + 0.13, p1_y + 0.3)
    c.box("m1", p1_left - 0.13, PMOS_Y + 2.6, p1_left + 0.13, p1_y + 0.3)
    c.box("m1", p1_right - 0.13, PMOS_Y + 0.2, p1_right + 0.13, p1_y + 0.3)
    n1_left, n1_right = column(STACK_X, stack_n, 1), column(FEEDBACK_N_X, feedback_n, 0)
    n1_y = rail_vss[1] + 0.14
    c.box("m1", n1_left - 0.13, n1_y, n1_right + 0.13, n1_y + 0.28)
    c.box("m1", n1_left - 0.13, n1_y, n1_left + 0.13, NMOS_Y - 0.4)
    c.box("m1", n1_right - 0.13, n1_y, n1_right + 0.13, NMOS_Y - 0.1)

    # feedback risers to the far rails on m2
    x = column(FEEDBACK_P_X, feedback_p, 1)
    c.via1(x, PMOS_Y + 0.25)
    c.box("m2", x - 0.16, 0.28, x + 0.16, PMOS_Y + 0.25)
    c.via1(x, 0.28)
    x = column(FEEDBACK_N_X, feedback_n, 1)
    c.via1(x, NMOS_Y - 0.21)
    c.box("m2", x - 0.16, NMOS_Y - 0.21, x + 0.16, rail_vdda[0] + 0.24)
    c.via1(x, rail_vdda[0] + 0.24)

    # input to both stack gates
    gate_p = stack_p["gate"]
    c.box("m1", STACK_X + gate_p[0], NMOS_Y + 0.23, STACK_X + gate_p[2], PMOS_Y - 0.23)
    c.label("in", "m1", WEST, NMOS_Y + 0.55, STACK_X + gate_p[2], NMOS_Y + 0.85)

    # sx from both stacks to the feedback and output gates
    sx = column(STACK_X, stack_p, 2)
    c.via1(sx, PMOS_Y + 0.6)
    c.via1(sx, NMOS_Y - 0.6)
    c.via1(sx, NMOS_Y + 0.375)
    c.box("m2", sx - 0.16, NMOS_Y - 0.6, sx + 0.16, PMOS_Y + 0.6)
    right = OUTPUT_X + output_n["gate"][2]
    c.box("m1", sx - 0.13, NMOS_Y + 0.23, right, NMOS_Y + 0.52)
    for x0, device in ((FEEDBACK_P_X, feedback_p), (OUTPUT_X, output_p)):
        x1, _, x2, _ = device["gate"]
        c.box("m1", x0 + x1, NMOS_Y + 0.23, x0 + x2, PMOS_Y - 0.23)

    # output to the east edge on m2
    x = column(OUTPUT_X, output_p, 1)
    c.via1(x, PMOS_Y + 0.6)
    c.via1(x, NMOS_Y - 0.6)
    c.box("m2", x - 0.16, NMOS_Y - 0.6, x + 0.16, PMOS_Y + 0.6)
    c.label("out", "m2", x - 0.16, NMOS_Y + 0.55, EAST, NMOS_Y + 0.85)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("ref_rx", draw)
