"""draws thrax_lna, thrax_lobuf and thrax_mixer, each as its own GDS, and places them as thrax_core"""

import argparse
import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# block origins in the core (um); the lna sits at the origin
MIXER_I = (230.0, 120.0)
MIXER_Q = (230.0, 20.0)
LOBUF_I = (330.0, 120.0)
LOBUF_Q = (330.0, 20.0)

# pins of the mixer cell that its neighbours draw up to, in its own coordinates
MIXER_RF_P = (1.0, 35.0)
MIXER_LO_P = (79.0, 40.0)
MIXER_LO_N = (79.0, 30.0)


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
    for name, origin in (("thrax_lna", (0.0, 0.0)), ("thrax_mixer", MIXER_I), ("thrax_mixer", MIXER_Q),
                         ("thrax_lobuf", LOBUF_I), ("thrax_lobuf", LOBUF_Q)):
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(kit.um(origin[0]), kit.um(origin[1]))))
    core.write(os.path.join(args.folder, "thrax_core.gds"))


if __name__ == "__main__":
    main()
