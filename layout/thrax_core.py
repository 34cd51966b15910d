"""draws thrax_lna, thrax_lobuf and thrax_mixer, each as its own GDS, and places them as thrax_core"""

import argparse
import importlib
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

import lna  # noqa: E402
import lobuf  # noqa: E402
import mixer  # noqa: E402

# block origins in the core (um); the lna sits at the origin, each lo buffer right under its mixer on one axis
MIXER_I = (230.0, 120.0)
MIXER_Q = (230.0, 20.0)
LOBUF_BELOW = lobuf.TOP + 2.2
LOBUF_I = (MIXER_I[0] + mixer.AXIS - lobuf.AXIS, MIXER_I[1] - LOBUF_BELOW)
LOBUF_Q = (MIXER_Q[0] + mixer.AXIS - lobuf.AXIS, MIXER_Q[1] - LOBUF_BELOW)

# core nets on the blocks' ports, labelled in the top cell
LNA_NETS = {"rfin": "rfin", "src": "src", "d1": "d1", "s2": "s2", "out": "rf", "ib": "ib", "en": "en"}
MIXER_I_NETS = {"lo_p": "loi_p", "lo_n": "loi_n", "bb_p": "bbi_p", "bb_n": "bbi_n"}
MIXER_Q_NETS = {"lo_p": "loq_p", "lo_n": "loq_n", "bb_p": "bbq_p", "bb_n": "bbq_n"}
LOBUF_I_NETS = {"lo_in_p": "lo_ip", "lo_in_n": "lo_in"}
LOBUF_Q_NETS = {"lo_in_p": "lo_qp", "lo_in_n": "lo_qn"}

# supply trunks on met5 left and right of the mixers; the lna's supplies drop below it, vss to a floor that
# runs to the vss trunk
TRUNK_X = {"vdda": 226.0, "vss": 266.0}
TRUNK_W = 4.0
BRANCH_W = 1.6
LNA_DROP = {"vdda": -5.0, "vss": -10.0}
HOLD_X = 272.0

# pins of the mixer cell that its neighbours draw up to, in its own coordinates
MIXER_RF_P = mixer.RF_P
MIXER_LO_P = mixer.LO_P
MIXER_LO_N = mixer.LO_N


def shifted(point, origin, to=(0.0, 0.0)):
    return (point[0] + origin[0] - to[0], point[1] + origin[1] - to[1])


def block(name, folder, **ends):
    module = importlib.import_module(name.removeprefix("thrax_"))
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = module.draw(layout, os.path.join(folder, "devices"), **ends)
    cell.name = name
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/layout")
    parser.add_argument("--only", help="draw this block alone")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)

    # the lna draws the tank line to the rf pin of both mixers, and each lo buffer its lines to the gates of its quad
    ends = {
        "thrax_lna": {"tank_ends": [shifted(MIXER_RF_P, MIXER_I), shifted(MIXER_RF_P, MIXER_Q)]},
        "thrax_mixer": {},
        "thrax_lobuf": {"gate_ends": [shifted(MIXER_LO_P, MIXER_I, LOBUF_I), shifted(MIXER_LO_N, MIXER_I, LOBUF_I)]},
    }
    names = [args.only] if args.only else list(ends)
    gds = {name: block(name, args.folder, **ends[name]) for name in names}
    if args.only:
        return

    core = db.Layout()
    core.dbu = kit.DBU
    top = core.create_cell("thrax_core")
    cells = {name: kit.import_cell(core, path, name) for name, path in gds.items()}
    blocks = (("thrax_lna", (0.0, 0.0), LNA_NETS), ("thrax_mixer", MIXER_I, MIXER_I_NETS),
              ("thrax_mixer", MIXER_Q, MIXER_Q_NETS), ("thrax_lobuf", LOBUF_I, LOBUF_I_NETS),
              ("thrax_lobuf", LOBUF_Q, LOBUF_Q_NETS))
    reach = {"vdda": [], "vss": [], "hold": []}
    for name, origin, nets in blocks:
        kit.place(top, cells[name], *origin)
        ports = kit.pins(cells[name])
        for port, net in nets.items():
            metal, box = ports[port][0]
            kit.pin(top, net, metal, *shifted_box(box, origin))

        # supplies go up to met5 and across to their trunk; the lna's leave its bottom edge on their own metal
        for port, net in (("vdda", "vdda"), ("vss", "vss"), ("rf_n", "vdda"), ("hold", "hold")):
            for metal, box in ports.get(port, []):
                x1, y1, x2, y2 = shifted_box(box, origin)
                if net == "hold":
                    reach["hold"].append(kit.centre((x1, y1, x2, y2)))
                    continue
                if name == "thrax_lna":
                    if y1 > cells[name].dbbox().bottom + 0.01:
                        raise SystemExit(f"the lna's {port} pin at {box} is not on its bottom edge")
                    y = LNA_DROP[net]
                    kit.rect(top, metal, x1, y - BRANCH_W / 2, x2, y1)
                    y1, y2 = y - BRANCH_W / 2, y + BRANCH_W / 2
                if metal != "met5":
                    kit.via_stack(top, metal, "met5", x1, y1, x2, y2)
                x, y = kit.centre((x1, y1, x2, y2))
                reach[net].append((x, y))
                kit.wire(top, "met5", [(x, y), (TRUNK_X[net], y)], BRANCH_W)

    # trunks, joined under the core
    for net in ("vdda", "vss"):
        ys = [y for _, y in reach[net]]
        x = TRUNK_X[net]
        kit.wire(top, "met5", [(x, min(ys)), (x, max(ys))], TRUNK_W)
        kit.pin(top, net, "met5", x - TRUNK_W / 2, max(ys) - TRUNK_W / 2, x + TRUNK_W / 2, max(ys) + TRUNK_W / 2)

    # hold of both buffers on met4, out to the right of the blocks
    for x, y in reach["hold"]:
        kit.wire(top, "met4", [(x, y), (HOLD_X, y)], 0.5)
    ys = [y for _, y in reach["hold"]]
    kit.wire(top, "met4", [(HOLD_X, min(ys)), (HOLD_X, max(ys))], 1.0)
    kit.pin(top, "hold", "met4", HOLD_X - 0.5, max(ys) - 0.5, HOLD_X + 0.5, max(ys) + 0.5)

    path = os.path.join(args.folder, "thrax_core.gds")
    core.write(path)
    here = os.path.dirname(os.path.abspath(__file__))
    picture(path, os.path.join(here, "thrax_core.png"))

    # close-ups: the i quad with its lo buffer and lines, and the ends of m1's rows with their dummies
    quad = (MIXER_I[0] - 3.0, LOBUF_I[1] - 16.0, MIXER_I[0] + 32.0, MIXER_I[1] + 22.0)
    picture(path, os.path.join(here, "thrax_core_quad.png"), quad, 600, 700)
    picture(path, os.path.join(here, "thrax_lna_m1.png"), lna.M1_VIEW, 900, 700)


def shifted_box(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def picture(gds, png, box=None, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
