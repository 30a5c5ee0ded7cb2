import klayout.db as db

from devices import Canvas, command_line, mim, res, tap

UNIT = 41.5         # res_high_po_0p69 length, one unit
WIDTH = 0.69
RES_X = 0.3         # west end of the resistor poly
ROW_Y = 1.8         # lowest resistor row
ROW_PITCH = 1.2     # lets the rpm of neighbouring rows merge while npc keeps its spacing
MIM_Y = 1.0         # bottom edge of both capm plates
C1, C2 = 18.8, 10.8
STACK = 0.6         # via stacks at the edges, 1.34 um clear of any capm
EAST = 46.3


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lpf")
    c = Canvas(top, layout)
    stack_west, stack_east = STACK, EAST - 0.7

    # resistor rows, in -> r1 -> mid -> r2a -> m2a -> r2b -> m2b -> r2c -> out
    rows = [res(c, RES_X, ROW_Y + k * ROW_PITCH, WIDTH, UNIT, vertical=False) for k in range(4)]
    for lower, upper, end in ((0, 1, 0), (1, 2, 1), (2, 3, 0)):
        a, b = rows[lower][end], rows[upper][end]
        c.box("m1", a[0], a[1], a[2], b[3])
    mid_y = (rows[0][0][1] + rows[1][0][3]) / 2
    in_y = (rows[0][1][1] + rows[0][1][3]) / 2
    out_y = (rows[3][1][1] + rows[3][1][3]) / 2

    # bottom plate and vss rail
    c1_x = stack_west + 0.25 + 1.45
    c2_x = stack_east - 0.25 - 1.45 - C2
    c.box("m3", c1_x - 0.14, 0.05, c2_x + C2 + 0.14, MIM_Y + C1 + 0.14)
    tap(c, "p", 0.3, 0.1, EAST - 0.3, 0.51)
    c.label("vss", "m1", 0.0, 0.0, EAST, 0.6)
    x = c1_x + 0.5
    while x < c2_x + C2 - 0.4:
        c.via1(x, 0.3)
        c.via2(x, 0.3)
        x += 2.0

    # c1 on mid, reached from the west stack
    mim(c, c1_x, MIM_Y, C1, 1, stack_west - 0.25)
    stripe_y = MIM_Y + C1 - 0.39
    c.via3(stack_west, stripe_y)
    c.via2(stack_west, stripe_y)
    c.box("m2", stack_west - 0.15, mid_y, stack_west + 0.15, stripe_y)
    c.via1(stack_west, mid_y)

    # c2 on out, its stripe carried east to the east stack
    mim(c, c2_x, MIM_Y, C2)
    stripe_y = MIM_Y + C2 - 0.39
    c.box("m4", c2_x + C2, stripe_y - 0.25, stack_east + 0.25, stripe_y + 0.25)
    c.via3(stack_east, stripe_y)
    c.via2(stack_east, stripe_y)
    c.box("m2", stack_east - 0.15, out_y, stack_east + 0.15, stripe_y)
    c.via1(stack_east, out_y)
    c.box("m2", stack_east, stripe_y - 0.15, EAST, stripe_y + 0.15)
    c.label("out", "m2", EAST - 0.5, stripe_y - 0.15, EAST, stripe_y + 0.15)

    # in from the west edge under the plate to the east end of r1
    c.box("m2", 0.0, 1.0, stack_east + 0.15, 1.3)
    c.box("m2", stack_east - 0.15, 1.0, stack_east + 0.15, in_y)
    c.via1(stack_east, in_y)
    c.label("in", "m2", 0.0, 1.0, 0.5, 1.3)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("lpf", draw)
