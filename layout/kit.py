"""sky130A layers, vias, pins and Magic's device generators for the core's layout scripts"""

import os
import subprocess
import tempfile

import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, spacing, enclosure by the metal below and by the metal above (um)
CUTS = {
    "mcon": (0.17, 0.19, 0.06, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}

MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}


def um(value):
    return int(round(value / DBU))


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    """a rectangle on a drawing layer, corners in um"""
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def wire(cell, name, points, width):
    """a path of straight segments with square ends, points in um"""
    path = db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
    cell.shapes(layer(cell.layout(), name)).insert(path)


def cut_array(cell, cut, x1, y1, x2, y2):
    """as many cuts as fit in a box of the cut layer's enclosures"""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """cuts from metal bottom to metal top over a box, with each metal grown to enclose its cuts"""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        size, _, enc_below, enc_above = CUTS[cut]
        grow = max(enc_below, enc_above)
        width = max(x2 - x1, size + 2 * grow)
        height = max(y2 - y1, size + 2 * grow)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        bx1, by1, bx2, by2 = cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2
        rect(cell, lower, bx1, by1, bx2, by2)
        rect(cell, upper, bx1, by1, bx2, by2)
        cut_array(cell, cut, bx1 + grow, by1 + grow, bx2 - grow, by2 - grow)


def pin(cell, name, metal, x1, y1, x2, y2):
    """a port: drawing, pin shape and label on one metal, in the cell's top"""
    box = rect(cell, metal, x1, y1, x2, y2)
    number, _ = LAYERS[metal]
    layout = cell.layout()
    cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def label(cell, name, metal, x, y):
    """a net name on a drawn metal, for probes that must survive extraction"""
    number, _ = LAYERS[metal]
    layout = cell.layout()
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.Text(name, db.Trans(um(x), um(y))))


MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def magic_devices(devices, folder):
    """draw kit devices with Magic's generators, one GDS each.

    devices maps a cell name to (generator, parameters), for example
    {"lna_m1": ("sky130_fd_pr__nfet_01v8", {"w": 3, "l": 0.15, "nf": 20})}.
    """
    os.makedirs(folder, exist_ok=True)
    script = []
    for name, (device, params) in devices.items():
        script.append(f"load {name}")
        script.append("box 0um 0um 0um 0um")
        script.append(f"set p [sky130::{device}_defaults]")
        for key, value in params.items():
            script.append(f"dict set p {key} {value}")
        script.append(f"sky130::{device}_draw $p")
        script.append(f"save {name}")
        script.append(f"gds write {name}.gds")
    script.append("quit -noprompt")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=folder, delete=False) as handle:
        handle.write("\n".join(script) + "\n")
        tcl = handle.name
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, tcl],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    os.unlink(tcl)
    missing = [name for name in devices if not os.path.exists(os.path.join(folder, f"{name}.gds"))]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"magic failed on {missing or 'its script'}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {name: os.path.join(folder, f"{name}.gds") for name in devices}


def import_cell(layout, gds, name):
    """copy the top cell of a GDS file into layout, under name"""
    source = db.Layout()
    source.read(gds)
    top = source.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(top)
    return target
