import klayout.db as db

from devices import Canvas, command_line, gate_vias, mim, mos, res, tap

WIDTH = 40.28       # set by the mim and its plate
P_TOP = 2.35        # top of the pfet diffusions, flipped so their buses face the vdda rail
N_BOTTOM = 3.1      # bottom of the nfet diffusion, its gate on the same line as the pfets'
RAIL = 0.5
MIM_SIDE = 40.0


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    c = Canvas(top, layout)
    en_y = P_TOP + 0.375
    vbp_y = P_TOP - 1.5
    drain_y = N_BOTTOM + 2.5
    vss_y = N_BOTTOM + 3.1
    mim_bottom = vss_y + RAIL / 2 + 0.15

    # rails
    c.box("m2", 0.0, 0.0, WIDTH, RAIL)
    c.label("vdda", "m2", 0.0, 0.0, RAIL, RAIL)
    c.box("m2", 0.0, vss_y - RAIL / 2, WIDTH, vss_y + RAIL / 2)
    c.label("vss", "m2", 0.0, vss_y - RAIL / 2, RAIL, vss_y + RAIL / 2)

    # enable trunk from the south edge
    c.label("en", "m1", 0.2, 0.0, 0.5, RAIL)
    c.box("m1", 0.2, 0.0, 0.5, en_y + 0.16)
    c.via1(0.35, en_y)

    # n-well tap
    tap(c, "n", 1.0, P_TOP - 1.0, 1.41, P_TOP)
    c.box("m1", 1.075, 0.09, 1.335, P_TOP - 0.2)
    c.via1(1.205, RAIL / 2)

    # pull-up and diode, sources on the vdda rail and drains on the vbp line
    pullup_x, diode_x = 2.0, 3.4
    pullup = mos(c.at(pullup_x, P_TOP, True), 1.0, 0.15, 1, "p", 1.5, P_TOP - RAIL / 2)
    diode = mos(c.at(diode_x, P_TOP, True), 0.42, 0.3, 1, "p", 1.5, P_TOP - RAIL / 2)
    gate_vias(c.at(pullup_x, P_TOP, True), pullup["gate"], -0.375)

    # diode, gate to drain
    c.box("m1", diode_x + diode["drains"][0] - 0.28, P_TOP - 0.1, diode_x + diode["drains"][0] + 0.13, P_TOP + 0.52)

    # n-well over the tap and both pfets
    c.box("nwell", 0.82, P_TOP - 1.18, diode_x + diode["length"] + 0.18, P_TOP + 0.18)

    # switch, its source on the vss rail
    switch_x = 5.2
    switch = mos(c.at(switch_x, N_BOTTOM), 2.0, 0.15, 1, "n", 2.5, 3.1)
    gate_vias(c.at(switch_x, N_BOTTOM), switch["gate"], -0.375)
    c.box("m2", 0.35, en_y - 0.15, switch_x + (switch["gate"][0] + switch["gate"][2]) / 2, en_y + 0.15)

    # substrate tap beside the switch
    tap(c, "p", 6.4, N_BOTTOM, 6.81, N_BOTTOM + 2.0)
    c.box("m1", 6.475, N_BOTTOM + 0.2, 6.735, vss_y + 0.16)
    c.via1(6.605, vss_y)

    # resistor between its heads, vbp at the east end
    pads = res(c, 7.7, drain_y - 0.345, 0.69, 3.5, vertical=False)
    bottom_x, top_x = pads[0][0] + 0.4, pads[1][2] - 0.3
    c.via1(bottom_x, drain_y)
    c.box("m2", switch_x + switch["drains"][0] - 0.16, drain_y - 0.15, bottom_x + 0.16, drain_y + 0.15)
    c.via1(top_x, drain_y)

    # vbp: pfet drains, resistor and the mim's top plate, out on the east edge
    c.box("m2", pullup_x + pullup["drains"][0] - 0.16, vbp_y - 0.15, WIDTH, vbp_y + 0.15)
    c.box("m2", top_x - 0.15, vbp_y - 0.15, top_x + 0.15, drain_y + 0.15)
    c.label("vbp", "m2", WIDTH - RAIL, vbp_y - 0.15, WIDTH, vbp_y + 0.15)

    # decoupling, flipped so its top-plate stripe faces the devices
    mim(c.at(0.14, mim_bottom + MIM_SIDE, True), 0.0, 0.0, MIM_SIDE)
    c.box("m3", 0.0, vss_y - RAIL / 2, WIDTH, mim_bottom)
    for x in (2.0, 8.0, 12.0, 18.0, 24.0, 30.0, 36.0, 39.5):
        c.via2(x, vss_y)

    # The island keeps more than 1.34 um from the capm, which Magic asks of metal3 that does
    # not surround it, and metal4 climbs from it to the stripe.
    island_y = N_BOTTOM + 1.5
    c.via2(top_x, island_y)
    c.via3(top_x, island_y)
    c.box("m4", top_x - 0.25, island_y - 0.25, top_x + 0.25, mim_bottom + 0.64)

    c.finish()
    layout.write(path)
    return layout, top


if __name__ == "__main__":
    command_line("bias", draw)
