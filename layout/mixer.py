import kit

# devices of cells/thrax_mixer.sp
SW_W = 10
SW_L = 0.15
SW_NF = 2
CB_W = 22
CB_L = 22

# the quad is mirrored about x = AXIS, which swaps lo_p with lo_n and bb_p with bb_n
AXIS = 14.5
GAP = 3.0
SPINE = 1.0
SPINE_W = 0.5
RING_N_X = 13.5
CAP_GAP = 2.0

# crossing stubs of the bottom row, the only place where the two lo nets part from symmetry
STUB_LO_N = 2.0
STUB_LO_P = 1.4

# pins that the neighbours draw up to
RF_P = (1.0, 28.2)
LO_P = (AXIS - SPINE, 0.25)
LO_N = (AXIS + SPINE, 0.25)


def draw(layout, folder):
    cell = layout.create_cell("thrax_mixer")
    switch, term = kit.mos(layout, "mix_sw", "nfet_01v8_lvt", SW_W, SW_L, SW_NF, gate="top")
    width, finger = term["width"], term["finger"]
    bottom = kit.grid(finger + 3.1)
    top = bottom + 1.5
    inner = GAP / 2
    bb_x = inner + width + 1.0

    # quad: ring_p on the top row, ring_n on the bottom row, bb_p on the left column
    quad = {
        "sw1": kit.place(cell, switch, AXIS - inner - width, top),
        "sw2": kit.place(cell, switch, AXIS + inner + width, top, mirror_x=True),
        "sw3": kit.place(cell, switch, AXIS - inner - width, bottom, mirror_y=True),
        "sw4": kit.place(cell, switch, AXIS + inner + width, bottom, mirror_x=True, mirror_y=True),
    }
    sources = {name: [kit.centre(move(box))[0] for box in term["strips"][0::2]] for name, move in quad.items()}
    drains = {name: [kit.centre(move(box))[0] for box in term["strips"][1::2]] for name, move in quad.items()}
    gates = {name: move(term["gate"]) for name, move in quad.items()}

    # body ties of all four, one met1 bar between the rows
    taps = quad["sw1"](term["tap"]), quad["sw3"](term["tap"])
    kit.rect(cell, "met1", AXIS - bb_x - 5.2, min(tap[1] for tap in taps),
             AXIS + bb_x + 5.2, max(tap[3] for tap in taps))
    for side in (-1, 1):
        x = AXIS + side * (bb_x + 4.2)
        kit.via_stack(cell, "met1", "met4", x - 0.75, bottom, x + 0.75, top)
        kit.pin(cell, "vss", "met4", x - 0.75, bottom, x + 0.75, top)

    # baseband: two met2 tracks a row joined by a met3 column outside the quad
    for side, pair in ((-1, ("sw1", "sw3")), (1, ("sw2", "sw4"))):
        x = AXIS + side * bb_x
        ys = []
        for name, row_y, sign in ((pair[0], top, 1), (pair[1], bottom, -1)):
            for offset in (0.2, 0.8):
                y = row_y + sign * kit.grid(offset * finger)
                ys.append(y)
                for source in sources[name]:
                    kit.via1(cell, source, y)
                far = min(sources[name], key=lambda source: abs(source - AXIS))
                kit.wire(cell, "met2", [(x, y), (far, y)], 0.3)
                kit.via_stack(cell, "met2", "met3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        kit.wire(cell, "met3", [(x, min(ys)), (x, max(ys))], 0.5)
        kit.pin(cell, "bb_p" if side < 0 else "bb_n", "met3", x - 0.25, top, x + 0.25, top + 2)

    # rings across the gap on met2
    ring_p_y, ring_n_y = top + kit.grid(finger / 2), bottom - kit.grid(finger / 2)
    for names, y, reach in ((("sw1", "sw2"), ring_p_y, 0), (("sw3", "sw4"), ring_n_y, RING_N_X)):
        xs = drains[names[0]] + drains[names[1]]
        for x in xs:
            kit.via1(cell, x, y)
        kit.wire(cell, "met2", [(min(xs + [AXIS - reach]), y), (max(xs + [AXIS + reach]), y)], 0.3)

    # dc blocks, each centred on the axis: cb_p over the quad, cb_n above it
    cap = kit.import_cell(layout, kit.magic_devices(
        {"mix_cb": ("sky130_fd_pr__cap_mim_m3_1", {"w": CB_W, "l": CB_L})}, folder)["mix_cb"], "mix_cb")
    bottom_plate = cap.dbbox_per_layer(kit.layer(layout, "met3"))
    top_plate = max((shape.dbbox() for shape in cap.shapes(kit.layer(layout, "met4")).each()),
                    key=lambda box: box.area())
    cb_p_y = top + finger + 2.5 - bottom_plate.bottom
    cb_n_y = cb_p_y + bottom_plate.height() + CAP_GAP
    kit.place(cell, cap, AXIS, cb_p_y)
    kit.place(cell, cap, AXIS, cb_n_y)

    # ring_p rises between the lo spines to cb_p
    kit.via_stack(cell, "met2", "met3", AXIS - 0.1, ring_p_y - 0.1, AXIS + 0.1, ring_p_y + 0.1)
    kit.wire(cell, "met3", [(AXIS, ring_p_y), (AXIS, cb_p_y + bottom_plate.bottom + 0.5)], 0.5)

    # ring_n rises on both sides, outside cb_p, to cb_n
    for side in (-1, 1):
        x = AXIS + side * RING_N_X
        kit.via_stack(cell, "met2", "met3", x - 0.1, ring_n_y - 0.1, x + 0.1, ring_n_y + 0.1)
        kit.wire(cell, "met3", [(x, ring_n_y), (x, cb_n_y), (AXIS + side * (bottom_plate.right - 0.5), cb_n_y)], 0.5)

    # rf_p from the tank end, rf_n to the top edge
    kit.wire(cell, "met4", [RF_P, (AXIS + top_plate.left + 0.5, RF_P[1])], 1.0)
    kit.pin(cell, "rf_p", "met4", RF_P[0] - 1, RF_P[1] - 1, RF_P[0] + 1, RF_P[1] + 1)
    rf_n_x = AXIS + top_plate.center().x
    rf_n_top = cb_n_y + bottom_plate.top + 1.0
    kit.rect(cell, "met4", rf_n_x - 1.5, cb_n_y, rf_n_x + 1.5, rf_n_top)
    kit.pin(cell, "rf_n", "met4", rf_n_x - 1.5, rf_n_top - 1, rf_n_x + 1.5, rf_n_top)

    # lo spines up the gap; each gate reaches its spine through a met2 stub
    stub_top = kit.centre(gates["sw1"])[1]
    for pin, x in (("lo_p", LO_P[0]), ("lo_n", LO_N[0])):
        kit.rect(cell, "met3", x - SPINE_W / 2, 0, x + SPINE_W / 2, stub_top + 0.25)
        kit.pin(cell, pin, "met3", x - SPINE_W / 2, 0, x + SPINE_W / 2, 2 * LO_P[1])
    for name, spine, y in (("sw1", LO_P[0], None), ("sw2", LO_N[0], None),
                           ("sw3", LO_N[0], STUB_LO_N), ("sw4", LO_P[0], STUB_LO_P)):
        gx, gy = kit.centre(gates[name])
        kit.via1(cell, gx, gy)
        path = [(gx, gy), (spine, gy)] if y is None else [(gx, gy), (gx, y), (spine, y)]
        kit.wire(cell, "met2", path, 0.3)
        kit.via_stack(cell, "met2", "met3", spine - 0.1, path[-1][1] - 0.1, spine + 0.1, path[-1][1] + 0.1)
    return cell
