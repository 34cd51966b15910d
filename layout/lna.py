"""thrax_lna: the cascode lna with its dc block, bias and enable, and the tank line to both mixers"""

import klayout.db as db

import kit
from kit import pin, rect, via_stack

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

DEVICES = {
    "lna_m1row": (NFET, {"w": 3, "l": 0.15, "nf": 42}),
    "lna_m2": (NFET, {"w": 4, "l": 0.15, "nf": 20}),
    "lna_m3": (NFET, {"w": 3, "l": 0.15, "nf": 6}),
    "lna_bias_off": (NFET, {"w": 2, "l": 0.15}),
    "lna_en_n": (NFET, {"w": 0.42, "l": 0.15}),
    "lna_en_p": (PFET, {"w": 1, "l": 0.15}),
    "lna_cas_off": (NFET, {"w": 1, "l": 0.15}),
    "lna_cas_on": (PFET, {"w": 4, "l": 0.15}),
    "lna_c30": (MIM, {"w": 30, "l": 30}),
    "lna_c22": (MIM, {"w": 22, "l": 22}),
    "lna_c12": (MIM, {"w": 12, "l": 12}),
    "lna_rbias": ("sky130_fd_pr__res_high_po_0p35", {"l": 75, "guard": 0}),
    "lna_rload": ("sky130_fd_pr__res_high_po_2p85", {"l": 3.2, "guard": 0}),
}

# finger pitch of the generators at l = 0.15
PITCH = 0.48

# device centres (um)
CIN = (19.0, 22.0)
CIN_STEP = (33.0, 31.5)
M1 = (86.0, 22.0)
CD = (84.0, 42.0)
RBIAS = (42.0, 75.0)
RBIAS_STEP = 2.5
M3 = (108.0, 12.0)
CIB = (112.0, 45.0)
BIAS_OFF = (116.0, 12.0)
EN_N = (132.0, 10.0)
EN_P = (132.0, 16.0)
CAS_OFF = (140.0, 10.0)
CAS_ON = (140.0, 20.0)
M2 = (160.0, 14.0)
CG2 = (158.0, 45.0)
RLOAD = (185.0, 20.0)

# m1: four rows of 40 fingers and a dummy finger at each end, rows sharing their guard rings
M1_NF = 42
M1_ROWS = 4
ROW_PITCH = 4.57

# m1's four rows, for the close-up of the core's picture
M1_VIEW = (72.0, 11.0, 100.0, 33.0)

# vertical wires (x from, x to)
G1_SPINE = (71.6, 72.6)
G1_RISER = (67.5, 72.6)
SRC_BUS = (73.2, 74.8)
D1_BUS = (97.3, 98.9)
VSS_PIN = (100.0, 102.0)
VSS_RISER = (104.0, 105.5)
IB_RISER = (125.3, 127.3)
EN_PIN = (128.6, 129.4)
VDDA_PIN = (145.0, 147.0)

# horizontal wires (y from, y to)
VSS_RAIL = (3.5, 5.5)
VDDA_RAIL = (24.5, 26.0)
SRC_TO_CD = (32.8, 35.4)
G1_TO_RBIAS = (71.3, 72.8)
IB_TO_RBIAS = (78.0, 79.5)
EN_B = (15.0, 15.6)
TANK = (13.5, 17.5)

TANK_WIDTH = 4.0
TRUNK_BEFORE_MIXERS = 12.0


def place(top, cells, name, x, y, rotation=0, mirror=False):
    top.insert(db.DCellInstArray(cells[name].cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))


def stripe_x(x, i, nf):
    return x + (i - nf / 2) * PITCH


def gate_x(x, f, nf):
    return x + (f - (nf - 1) / 2) * PITCH


def ring_tie(top, x1, y1, x2, y2):
    """contacts from a guard ring's li up to met1"""
    via_stack(top, "li", "met1", x1, y1, x2, y2)


def spare_contact(top, x, y1, y2):
    """an unused gate contact, widened to the least met1 area"""
    rect(top, "met1", x - 0.2, y1, x + 0.2, y2)


def draw_inputs(top, cells):
    x, y = CIN
    dx, dy = CIN_STEP
    for i in range(2):
        for j in range(2):
            place(top, cells, "lna_c30", x + i * dx, y + j * dy)

    # bottom plates joined in met3, on to the m1 spine and up to rbias
    rect(top, "met3", x - 15.93, y - 15.2, x + dx + 15.93, y + dy + 15.2)
    rect(top, "met3", G1_RISER[0], 12.6, G1_RISER[1], G1_TO_RBIAS[1] + 0.2)

    # top plates: the left column on the rfin bar, the right column through tabs to a frame clear of the bottom contacts
    rect(top, "met4", 0.6, 4.3, 4.0, 71.0)
    rect(top, "met4", 0.6, 69.0, x + dx + 14.5, 71.0)
    rect(top, "met4", 0.6, 4.3, x + dx + 14.5, 6.5)
    rect(top, "met4", x + dx - 15.535, y + dy + 14.0, x + dx + 14.5, 69.5)
    rect(top, "met4", x + dx - 15.535, 6.0, x + dx + 14.5, y - 14.0)
    pin(top, "rfin", "met4", 0, 30.0, 2.6, 45.0)

    # cd: g1 on the top plate, src on the bottom plate
    cx, cy = CD
    place(top, cells, "lna_c12", cx, cy)
    rect(top, "met3", cx + 4.0, SRC_TO_CD[0] - 0.2, cx + 6.93, cy - 6.0)
    via_stack(top, "met2", "met3", cx + 4.2, SRC_TO_CD[0], cx + 6.73, SRC_TO_CD[1])
    rect(top, "met2", SRC_BUS[0], SRC_TO_CD[0], cx + 6.73, SRC_TO_CD[1])
    rect(top, "met4", G1_RISER[0] + 2.5, cy - 4.0, cx - 6.2, cy + 4.0)
    via_stack(top, "met3", "met4", G1_RISER[0] + 2.7, cy - 3.8, G1_RISER[1] - 0.2, cy + 3.8)

    # rbias: g1 at the right end of the lower half, ib at the right end of the upper half
    rx, ry = RBIAS
    place(top, cells, "lna_rbias", rx, ry, rotation=90)
    place(top, cells, "lna_rbias", rx, ry + RBIAS_STEP, rotation=90)
    end = rx + 37.445
    rect(top, "met1", rx - 39.55, ry - 0.125, rx - 38.5, ry + RBIAS_STEP + 0.125)
    rect(top, "met1", end + 0.85, G1_TO_RBIAS[0], end + 2.1, ry + 0.125)
    via_stack(top, "met1", "met3", end + 0.85, G1_TO_RBIAS[0], end + 2.85, G1_TO_RBIAS[1])
    rect(top, "met3", G1_RISER[0], G1_TO_RBIAS[0], end + 2.85, G1_TO_RBIAS[1])
    rect(top, "met1", end + 0.85, ry + RBIAS_STEP - 0.125, end + 2.1, IB_TO_RBIAS[1])
    via_stack(top, "met1", "met2", end + 0.85, IB_TO_RBIAS[0], end + 2.85, IB_TO_RBIAS[1])
    rect(top, "met2", end + 0.85, IB_TO_RBIAS[0], IB_RISER[1], IB_TO_RBIAS[1])


def draw_m1(top, cells):
    x, y0 = M1
    rows = [y0 + (k - (M1_ROWS - 1) / 2) * ROW_PITCH for k in range(M1_ROWS)]
    for y in rows:
        place(top, cells, "lna_m1row", x, y)

        # sources on the lower strap, drains on the upper
        for i in range(M1_NF + 1):
            sx = stripe_x(x, i, M1_NF)
            if i % 2 or i in (0, M1_NF):
                via_stack(top, "met1", "met2", sx - 0.115, y - 1.4, sx + 0.115, y - 0.1)
            else:
                via_stack(top, "met1", "met2", sx - 0.115, y + 0.1, sx + 0.115, y + 1.4)
        rect(top, "met2", SRC_BUS[0], y - 1.4, stripe_x(x, M1_NF, M1_NF) + 0.16, y - 0.1)
        rect(top, "met2", stripe_x(x, 2, M1_NF) - 0.16, y + 0.1, D1_BUS[1], y + 1.4)

        # gate bars to the spine; the lower bar passes under the dummy's contact
        rect(top, "met1", G1_SPINE[0], y + 1.66, gate_x(x, M1_NF - 3, M1_NF) + 0.145, y + 1.89)
        rect(top, "met1", G1_SPINE[0], y - 2.45, gate_x(x, M1_NF - 2, M1_NF) + 0.145, y - 2.1)
        for f in range(2, M1_NF - 1, 2):
            gx = gate_x(x, f, M1_NF)
            rect(top, "met1", gx - 0.145, y - 2.1, gx + 0.145, y - 1.66)

        # dummy fingers: gate, drain and source on src
        left, right = stripe_x(x, 0, M1_NF), stripe_x(x, M1_NF, M1_NF)
        first, last = gate_x(x, 0, M1_NF), gate_x(x, M1_NF - 1, M1_NF)
        rect(top, "met1", left - 0.115, y - 1.89, first + 0.145, y - 1.66)
        rect(top, "met1", left - 0.115, y - 1.89, left + 0.115, y - 1.5)
        rect(top, "met1", last - 0.145, y + 1.66, right + 0.115, y + 1.89)
        rect(top, "met1", right - 0.115, y + 1.5, right + 0.115, y + 1.89)

    # guard rings to the vss rail
    bottom_ring, top_ring = rows[0] - 2.37, rows[-1] + 2.37
    ring = stripe_x(x, M1_NF, M1_NF) + 0.57
    ring_tie(top, ring - 0.085, bottom_ring, ring + 0.085, top_ring)
    rect(top, "met1", ring - 0.145, VSS_RAIL[0], ring + 0.145, bottom_ring)

    # g1 spine up to met3, src and d1 buses down to their pins
    rect(top, "met1", G1_SPINE[0], bottom_ring - 0.1, G1_SPINE[1], top_ring)
    via_stack(top, "met1", "met3", G1_SPINE[0], bottom_ring, G1_SPINE[1], top_ring - 0.2)
    rect(top, "met2", SRC_BUS[0], 0, SRC_BUS[1], SRC_TO_CD[1])
    rect(top, "met2", D1_BUS[0], 0, D1_BUS[1], rows[-1] + 1.4)
    pin(top, "src", "met2", SRC_BUS[0], 0, SRC_BUS[1], 1.5)
    pin(top, "d1", "met2", D1_BUS[0], 0, D1_BUS[1], 1.5)


def stripes_to_straps(top, x, y, nf, reach):
    # odd stripes up to the upper met2 strap, even ones down to the lower
    for i in range(nf + 1):
        sx = stripe_x(x, i, nf)
        if i % 2:
            via_stack(top, "met1", "met2", sx - 0.115, y + 0.1, sx + 0.115, y + reach)
        else:
            via_stack(top, "met1", "met2", sx - 0.115, y - reach, sx + 0.115, y - 0.1)


def draw_bias(top, cells):
    # m3: vss on the lower strap, ib on the upper, gates to a spine on the right
    x, y = M3
    nf = 6
    place(top, cells, "lna_m3", x, y)
    stripes_to_straps(top, x, y, nf, 1.4)
    spine = stripe_x(x, nf, nf) + 1.06
    rect(top, "met1", gate_x(x, 1, nf) - 0.145, y + 1.66, spine + 0.4, y + 1.89)
    rect(top, "met1", gate_x(x, 0, nf) - 0.145, y - 1.89, spine + 0.4, y - 1.66)
    rect(top, "met1", spine, y - 1.89, spine + 0.4, y + 1.89)
    via_stack(top, "met1", "met2", spine, y + 0.1, spine + 0.4, y + 1.4)
    rect(top, "met2", stripe_x(x, 1, nf) - 0.16, y + 0.1, IB_RISER[1], y + 1.4)
    rect(top, "met2", VSS_RISER[0], y - 1.4, stripe_x(x, nf, nf) + 0.16, y - 0.1)
    ring_tie(top, x - 1.6, y - 2.37, x + 1.6, y - 2.2)
    rect(top, "met1", x - 1.0, VSS_RAIL[0], x + 1.0, y - 2.14)

    # vss up to the bottom plate of cib, which is mirrored to bring its top plate out on the right
    rect(top, "met2", VSS_RISER[0], VSS_RAIL[0], VSS_RISER[1], 33.0)
    via_stack(top, "met1", "met2", VSS_RISER[0], VSS_RAIL[0], VSS_RISER[1], VSS_RAIL[1])
    cx, cy = CIB
    place(top, cells, "lna_c22", cx, cy, rotation=180, mirror=True)
    rect(top, "met3", VSS_RISER[0] - 3.0, 30.5, VSS_RISER[1] + 0.5, cy - 10.8)
    via_stack(top, "met2", "met3", VSS_RISER[0], 30.7, VSS_RISER[1], 33.0)

    # ib: its pin, and a met3 riser to the top plate of cib and on to rbias
    rect(top, "met2", IB_RISER[0], 0, IB_RISER[1], y + 1.4)
    pin(top, "ib", "met2", IB_RISER[0], 0, IB_RISER[1], 1.5)
    via_stack(top, "met2", "met3", IB_RISER[0], y + 0.1, IB_RISER[1], y + 1.4)
    rect(top, "met3", IB_RISER[0], y + 0.1, IB_RISER[1], IB_TO_RBIAS[1])
    via_stack(top, "met2", "met3", IB_RISER[0], IB_TO_RBIAS[0], IB_RISER[1], IB_TO_RBIAS[1])
    rect(top, "met4", cx + 11.0, cy - 5.0, IB_RISER[1], cy + 5.0)
    via_stack(top, "met3", "met4", IB_RISER[0], cy - 5.0, IB_RISER[1], cy + 5.0)

    # bias_off: drain on ib, source on vss, gate on en_b
    bx, by = BIAS_OFF
    place(top, cells, "lna_bias_off", bx, by)
    rect(top, "met1", spine, by - 0.2, bx - 0.105, by + 0.2)
    rect(top, "met1", bx + 0.105, by - 0.2, bx + 2.0, by + 0.2)
    rect(top, "met1", bx + 1.5, VSS_RAIL[0], bx + 2.0, by + 0.2)
    ring_tie(top, bx - 0.5, by - 1.87, bx + 0.5, by - 1.7)
    spare_contact(top, bx, by - 1.39, by - 1.16)
    rect(top, "met1", bx - 0.2, VSS_RAIL[0], bx + 0.2, by - 1.64)
    rect(top, "met1", bx - 0.145, by + 1.16, bx + 0.145, EN_B[1])
    via_stack(top, "met1", "met2", bx - 0.3, EN_B[0], bx + 0.3, EN_B[1])
    rect(top, "met2", bx - 0.3, EN_B[0], EN_N[0] + 2.0, EN_B[1])


def supply_ties(top, nfet, pfet, n_extra, p_extra):
    # an nfet's source and ring to the vss rail and a pfet's to vdda; the extras follow the taller devices' rings
    nx, ny = nfet
    px, py = pfet
    rect(top, "met1", nx - 2.0, ny - 0.15, nx - 0.105, ny + 0.15)
    rect(top, "met1", nx - 2.0, VSS_RAIL[0], nx - 1.6, ny + 0.15)
    ring_tie(top, nx - 0.5, ny - 1.08 - n_extra, nx + 0.5, ny - 0.91 - n_extra)
    spare_contact(top, nx, ny - 0.6 - n_extra, ny - 0.37 - n_extra)
    rect(top, "met1", nx - 0.5, VSS_RAIL[0], nx + 0.5, ny - 0.85 - n_extra)
    rect(top, "met1", px - 2.5, py - 0.15, px - 0.105, py + 0.15)
    rect(top, "met1", px - 2.5, py - 0.15, px - 2.1, VDDA_RAIL[1])
    via_stack(top, "met1", "met2", px - 2.5, VDDA_RAIL[0], px - 2.1, VDDA_RAIL[1])
    ring_tie(top, px - 0.5, py + 1.245 + p_extra, px + 0.5, py + 1.415 + p_extra)
    spare_contact(top, px, py + 0.705 + p_extra, py + 0.935 + p_extra)
    rect(top, "met1", px - 0.2, py + 1.2 + p_extra, px + 0.2, VDDA_RAIL[1])
    via_stack(top, "met1", "met2", px - 0.2, VDDA_RAIL[0], px + 0.2, VDDA_RAIL[1])


def draw_enable(top, cells):
    nx, ny = EN_N
    px, py = EN_P
    place(top, cells, "lna_en_n", nx, ny)
    place(top, cells, "lna_en_p", px, py)

    # en to both gates, and down to its pin
    rect(top, "met1", nx - 0.145, ny + 0.37, nx + 0.145, py - 0.705)
    rect(top, "met1", EN_PIN[0], 12.8, nx, 13.1)
    via_stack(top, "met1", "met2", EN_PIN[0], 12.6, EN_PIN[1], 13.3)
    rect(top, "met2", EN_PIN[0], 0, EN_PIN[1], 13.3)
    pin(top, "en", "met2", EN_PIN[0], 0, EN_PIN[1], 1.5)

    # en_b from both drains, on to bias_off and the cascode switches
    rect(top, "met1", nx + 0.105, ny - 0.15, nx + 2.0, ny + 0.15)
    rect(top, "met1", px + 0.105, py - 0.15, px + 2.0, py + 0.15)
    rect(top, "met1", nx + 1.6, ny - 0.15, nx + 2.0, py + 0.15)
    via_stack(top, "met1", "met2", nx + 1.6, EN_B[0], nx + 2.0, EN_B[1])
    rect(top, "met1", nx + 1.6, 13.0, CAS_OFF[0], 13.3)

    # sources and guard rings
    supply_ties(top, (nx, ny), (px, py), 0.0, 0.0)

    # cascode gate switches: g2 to vdda when on, to vss when off
    ox, oy = CAS_OFF
    cx, cy = CAS_ON
    place(top, cells, "lna_cas_off", ox, oy)
    place(top, cells, "lna_cas_on", cx, cy)
    rect(top, "met1", ox - 0.145, oy + 0.66, ox + 0.145, cy - 2.205)
    rect(top, "met1", ox + 0.105, oy - 0.15, ox + 2.5, oy + 0.15)
    rect(top, "met1", cx + 0.105, cy - 0.15, cx + 2.5, cy + 0.15)
    rect(top, "met1", ox + 2.1, oy - 0.15, ox + 2.5, CG2[1] + 5.0)
    rect(top, "met1", ox + 2.1, cy - 0.15, M2[0] - 5.8, cy + 0.15)
    supply_ties(top, (ox, oy), (cx, cy), 0.29, 1.5)


def draw_cascode(top, cells):
    # m2: s2 on the lower strap, out on the upper, gates to a spine on the left
    x, y = M2
    nf = 20
    place(top, cells, "lna_m2", x, y)
    stripes_to_straps(top, x, y, nf, 1.9)
    spine = x - 6.4
    rect(top, "met1", spine, y + 2.16, gate_x(x, nf - 1, nf) + 0.145, y + 2.39)
    rect(top, "met1", spine, y - 2.39, gate_x(x, nf - 2, nf) + 0.145, y - 2.16)
    rect(top, "met1", spine, y - 2.39, spine + 0.6, CAS_ON[1] + 0.15)
    rect(top, "met2", x - 8.5, y - 1.9, stripe_x(x, nf, nf) + 0.16, y - 0.1)
    rect(top, "met2", x - 8.5, 0, x - 7.0, y - 0.1)
    pin(top, "s2", "met2", x - 8.5, 0, x - 7.0, 1.5)
    rect(top, "met2", stripe_x(x, 1, nf) - 0.16, y + 0.1, x + 8.0, y + 1.9)
    via_stack(top, "met2", "met4", x + 6.0, y + 0.1, x + 8.0, y + 1.9)

    # guard ring to the vss rail and up to the bottom plate of cg2
    ring = stripe_x(x, nf, nf) + 0.57
    ring_tie(top, ring - 0.085, y - 2.87, ring + 0.085, y + 2.87)
    rect(top, "met1", ring - 0.145, VSS_RAIL[0], ring + 0.145, 33.0)
    cx, cy = CG2
    place(top, cells, "lna_c22", cx, cy)
    rect(top, "met3", cx + 8.0, 30.0, cx + 11.93, cy - 10.8)
    via_stack(top, "met1", "met3", cx + 8.2, 30.2, cx + 11.7, 33.0)
    rect(top, "met1", ring - 0.145, 30.2, cx + 11.7, 33.0)

    # g2 on the top plate of cg2
    gx = CAS_OFF[0] + 2.1
    rect(top, "met4", gx, cy - 5.0, cx - 11.0, cy + 5.0)
    via_stack(top, "met1", "met4", gx, cy - 5.0, gx + 2.5, cy + 5.0)

    # load resistor from vdda to out
    rx, ry = RLOAD
    place(top, cells, "lna_rload", rx, ry)
    via_stack(top, "met1", "met4", rx - 1.4, ry - 3.6, rx + 1.4, TANK[1])
    rect(top, "met1", rx - 1.4, ry + 1.575, rx + 1.4, VDDA_RAIL[1])
    via_stack(top, "met1", "met2", rx - 1.4, VDDA_RAIL[0], rx + 1.4, VDDA_RAIL[1])


def draw_tank(top, tank_ends):
    """met4 from the drain of m2 to the rf pins of both mixers, each end a 2 um square on its point"""
    trunk = min(x for x, _ in tank_ends) - TRUNK_BEFORE_MIXERS
    half = TANK_WIDTH / 2
    ys = [y for _, y in tank_ends]
    rect(top, "met4", M2[0] + 6.0, TANK[0], trunk + half, TANK[1])
    rect(top, "met4", trunk - half, min(TANK[0], min(ys) - half), trunk + half, max(TANK[1], max(ys) + half))
    for x, y in tank_ends:
        rect(top, "met4", trunk, y - half, x - 1.0, y + half)
        rect(top, "met4", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    pin(top, "out", "met4", trunk - half, TANK[0], trunk + half, TANK[1])


def draw(layout, folder, tank_ends):
    gds = kit.magic_devices(DEVICES, folder)
    cells = {name: kit.import_cell(layout, path, name) for name, path in gds.items()}
    top = layout.create_cell("thrax_lna")

    draw_inputs(top, cells)
    draw_m1(top, cells)
    draw_bias(top, cells)
    draw_enable(top, cells)
    draw_cascode(top, cells)
    draw_tank(top, tank_ends)

    # supply rails and their pins
    rect(top, "met1", SRC_BUS[1] + 1.0, VSS_RAIL[0], RLOAD[0] + 4.0, VSS_RAIL[1])
    pin(top, "vss", "met1", VSS_PIN[0], 0, VSS_PIN[1], VSS_RAIL[1])
    rect(top, "met2", EN_P[0] - 2.5, VDDA_RAIL[0], RLOAD[0] + 1.4, VDDA_RAIL[1])
    rect(top, "met3", VDDA_PIN[0], 0, VDDA_PIN[1], VDDA_RAIL[1])
    via_stack(top, "met2", "met3", VDDA_PIN[0], VDDA_RAIL[0], VDDA_PIN[1], VDDA_RAIL[1])
    pin(top, "vdda", "met3", VDDA_PIN[0], 0, VDDA_PIN[1], 1.5)
    return top
