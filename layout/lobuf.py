import kit

# devices of cells/thrax_lobuf.sp by column, from the axis outward: nfet w and fingers, pfet w and fingers.
# a nor is two columns, a with the signal gates and b with the gate at the outer pfet.
L = 0.15
COLUMNS = [
    ("inv3", 5, 2, 10, 2),
    ("inv2", 4, 1, 8, 2),
    ("nor1_a", 3.2, 1, 11.2, 2),
    ("nor1_b", 3.2, 1, 11.2, 2),
    ("nor0_a", 2.4, 1, 9.6, 2),
    ("nor0_b", 2.4, 1, 9.6, 2),
]

# gates of the b columns, p path and n path
B_GATES = {"nor0_b": ("hold", "vss"), "nor1_b": ("vss", "hold")}

# the p path is left of x = AXIS and the n path its mirror image
AXIS = 14.5
LINE = 1.0
LINE_W = 0.5
GATE_OUT = 0.2
COLUMN_GAP = 0.45

# channel between the rows, y = 0 at the nfet gate bars; every device hangs off it, so that the gate
# and drain wires stay short however tall the fingers are
TRACK_OUT = 0.6
TRACK_HOLD = 1.2
CHANNEL = 1.8

# top of the vdda pins: the tallest pfet finger, its gate bar below and its tap above
TOP = CHANNEL + max(wp / nfp for *_, wp, nfp in COLUMNS) + 0.47 + 0.525 + 0.75


def draw(layout, folder, gate_ends):
    cell = layout.create_cell("thrax_lobuf")
    devices = {}
    for name, wn, nfn, wp, nfp in COLUMNS:
        devices[name] = (
            kit.mos(layout, f"lob_{name}_n", "nfet_01v8", wn, L, nfn, gate="top", tie=tuple(range(0, nfn + 1, 2))),
            kit.mos(layout, f"lob_{name}_p", "pfet_01v8", wp, L, nfp, gate="bottom",
                    tie=() if name.endswith("_a") else tuple(range(0, nfp + 1, 2))))

    # columns from the axis outward, the first drain strips of a column's two devices one above the other;
    # the last inverter's sit under the lo line
    place = {}
    drain_u = LINE
    for name, *_ in COLUMNS:
        pair = [term for _, term in devices[name]]
        offsets = [term["width"] - kit.centre(term["strips"][1])[0] for term in pair]
        if place:
            drain_u = edge + COLUMN_GAP + max(offsets)
        inners = [drain_u - offset for offset in offsets]
        edge = max(inner + term["width"] for inner, term in zip(inners, pair)) + GATE_OUT
        place[name] = (inners, edge)
    outer = edge + 0.3

    # rows: each nfet's gate bar ends at the channel, each pfet's starts at its top
    n_origin = {name: -devices[name][0][1]["gate"][3] for name in place}
    p_origin = {name: CHANNEL - devices[name][1][1]["gate"][1] for name in place}
    vss_y = min(n_origin.values()) - 0.525
    vdda_y = max(p_origin.values()) + 0.525

    for side in (-1, 1):
        x = lambda u: AXIS + side * u  # noqa: E731
        terms = {}
        for name, (inners, gate_u) in place.items():
            pair = []
            for (device, term), inner, row_y in zip(devices[name], inners, (n_origin[name], p_origin[name])):
                move = kit.place(cell, device, x(inner + term["width"]), row_y, mirror_x=side > 0)
                pair.append({key: [move(b) for b in term[key]] if key == "strips" else move(term[key])
                             for key in ("strips", "gate", "tap")})
            n, p = terms[name] = pair

            # taps down and up to the rails
            kit.rect(cell, "met1", n["tap"][0], vss_y - 0.145, n["tap"][2], n["tap"][3])
            kit.rect(cell, "met1", p["tap"][0], p["tap"][1], p["tap"][2], vdda_y + 0.145)

            # gate column outside the devices
            gx = x(gate_u)
            for bar in (n["gate"], p["gate"]):
                kit.rect(cell, "met1", min(bar[0], gx - 0.13), bar[1], max(bar[2], gx + 0.13), bar[3])
            kit.rect(cell, "met1", gx - 0.13, n["gate"][1], gx + 0.13, p["gate"][3])

        # points on the drain (1) or source (0) strips, at their ends next to the channel or away from it
        def ends(device, which, row, away=False):
            points = []
            for strip in device["strips"][which::2]:
                upper = (row == "n") != away
                points.append((kit.centre(strip)[0], strip[3] - 0.16 if upper else strip[1] + 0.16))
            return points

        def join(points):
            for point in points:
                kit.via1(cell, *point)
            if len(points) > 1:
                kit.wire(cell, "met2", sorted(points), 0.3)

        # nors: parallel nfet drains and the series pfets' middle on met2, gates of the b column
        for stage in ("nor0", "nor1"):
            (na, pa), (nb, pb) = terms[f"{stage}_a"], terms[f"{stage}_b"]
            join(ends(na, 1, "n") + ends(nb, 1, "n"))
            join(ends(pb, 1, "p", away=True) + ends(pa, 0, "p", away=True))

            # a tied gate gets the hold stack's pads as well, so that both paths' nets see the same metal
            gx = x(place[f"{stage}_b"][1])
            tied = B_GATES[f"{stage}_b"][0 if side < 0 else 1] == "vss"
            if tied:
                source = nb["strips"][0]
                kit.rect(cell, "met1", source[0], source[3] - 0.1, source[2], nb["gate"][1] + 0.1)
            kit.via_stack(cell, "met1", "met3" if tied else "met4", gx - 0.075, TRACK_HOLD - 0.075,
                          gx + 0.075, TRACK_HOLD + 0.075)

        # drains across the channel and out to the next stage's gate column
        stages = ["nor0_a", "nor1_a", "inv2", "inv3"]
        for here, there in zip(stages, stages[1:]):
            n, p = terms[here]
            n_ends, p_ends = ends(n, 1, "n"), ends(p, 1, "p")
            join(n_ends)
            join(p_ends)
            kit.wire(cell, "met2", [n_ends[0], p_ends[0]], 0.3)
            gx = x(place[there][1])
            kit.wire(cell, "met2", [(n_ends[0][0], TRACK_OUT), (gx, TRACK_OUT)], 0.3)
            kit.via1(cell, gx, TRACK_OUT)

        # lo line from the last inverter's drains up to the quad's gate end
        n, p = terms["inv3"]
        lx = x(LINE)
        n_ends, p_ends = ends(n, 1, "n"), ends(p, 1, "p")
        for points in (n_ends, p_ends):
            if len(points) > 1:
                join(points)
        for _, y in (n_ends[0], p_ends[0]):
            kit.via_stack(cell, "met1", "met3", lx - 0.075, y - 0.075, lx + 0.075, y + 0.075)
        end = gate_ends[0 if side < 0 else 1]
        path = [(lx, n_ends[0][1]), (lx, end[1]), end]
        kit.wire(cell, "met3", [point for i, point in enumerate(path) if i == 0 or point != path[i - 1]], LINE_W)
        kit.pin(cell, "lo_out_p" if side < 0 else "lo_out_n", "met3",
                end[0] - LINE_W / 2, end[1] - LINE_W / 2, end[0] + LINE_W / 2, end[1] + LINE_W / 2)

        # lo input to the outer edge, on the output track's level, which ends inside the first nor
        gx = x(place["nor0_a"][1])
        kit.via1(cell, gx, TRACK_OUT)
        edge = x(outer + 1.5)
        kit.wire(cell, "met2", [(gx, TRACK_OUT), (edge, TRACK_OUT)], 0.3)
        kit.pin(cell, "lo_in_p" if side < 0 else "lo_in_n", "met2", min(edge, edge - side), TRACK_OUT - 0.15,
                max(edge, edge - side), TRACK_OUT + 0.15)

        # supplies up to met4 at the outer ends of the rails
        for name, y in (("vss", vss_y), ("vdda", vdda_y)):
            kit.via_stack(cell, "met1", "met4", x(outer + 0.75) - 0.75, y - 0.75, x(outer + 0.75) + 0.75, y + 0.75)
            kit.pin(cell, name, "met4", x(outer + 0.75) - 0.75, y - 0.75, x(outer + 0.75) + 0.75, y + 0.75)

    # rails and one nwell over the pfets
    kit.rect(cell, "met1", AXIS - outer - 1.5, vss_y - 0.145, AXIS + outer + 1.5, vss_y + 0.145)
    kit.rect(cell, "met1", AXIS - outer - 1.5, vdda_y - 0.145, AXIS + outer + 1.5, vdda_y + 0.145)
    kit.rect(cell, "nwell", AXIS - outer - 0.18, CHANNEL + 0.29, AXIS + outer + 0.18, vdda_y + 0.405)

    # hold across both paths on met4
    hold_u = place["nor0_b"][1]
    kit.wire(cell, "met4", [(AXIS - hold_u, TRACK_HOLD), (AXIS + hold_u, TRACK_HOLD)], 0.5)
    kit.pin(cell, "hold", "met4", AXIS - 0.5, TRACK_HOLD - 0.25, AXIS + 0.5, TRACK_HOLD + 0.25)
    return cell
