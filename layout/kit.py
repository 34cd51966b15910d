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
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, spacing, enclosure by the metal below and by the metal above (um)
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.06, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}

MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# least side of a square via landing that meets the metal's minimum area
MIN_SIDE = {"met3": 0.5, "met4": 0.5, "met5": 1.6}


def um(value):
    return int(round(value / DBU))


def grid(value):
    """nearest point of the 5 nm manufacturing grid"""
    return round(value / 0.005) * 0.005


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
    """as many cuts as fit in a box of the cut layer's enclosures; returns the extent of the array"""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = grid((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """cuts from metal bottom to metal top over a box, with each metal grown to enclose its cuts"""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        size, _, enc_below, enc_above = CUTS[cut]
        grow = max(enc_below, enc_above)
        width = max(x2 - x1, size + 2 * grow, MIN_SIDE.get(upper, 0))
        height = max(y2 - y1, size + 2 * grow, MIN_SIDE.get(upper, 0))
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


# transistors drawn here: fingers upright, every source and drain contacted up to met1
SD_OUTER = 0.32
SD_INNER = 0.36
STRIP = 0.26
IMPLANT = {"nfet_01v8": "nsdm", "nfet_01v8_lvt": "nsdm", "pfet_01v8": "psdm"}


def contacts(cell, x1, y1, x2, y2, across):
    """licons over a box, li over them with its end enclosure on the long sides, mcons and met1 on top"""
    lx1, ly1, lx2, ly2 = cut_array(cell, "licon", x1, y1, x2, y2)
    if across:
        rect(cell, "li", lx1, ly1 - 0.08, lx2, ly2 + 0.08)
        return cut_array(cell, "mcon", lx1, max(y1, ly1 - 0.08), lx2, min(y2, ly2 + 0.08))
    rect(cell, "li", lx1 - 0.08, ly1, lx2 + 0.08, ly2)
    return cut_array(cell, "mcon", lx1 - 0.08, ly1, lx2 + 0.08, ly2)


def to_um(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def mos(layout, name, kind, w, l, nf=1, gate="top", tap=True, tie=()):
    """a transistor of nf fingers of w/nf, gate bar on one side and body tap on the other.

    Returns the cell and its met1 terminals in um (x1, y1, x2, y2): strips, the source and drain
    strips from left to right, the first being a source; gate, the gate bar; tap, the tap bar.
    The strips listed in tie are joined to the tap. gate="bottom" mirrors the device in y.
    """
    cell = layout.create_cell(name)
    finger = w / nf
    width = 2 * SD_OUTER + nf * l + (nf - 1) * SD_INNER

    rect(cell, "diff", 0, 0, width, finger)
    rect(cell, IMPLANT[kind], -0.125, -0.125, width + 0.125, finger + 0.125)
    if kind == "nfet_01v8_lvt":
        rect(cell, "lvtn", -0.18, -0.18, width + 0.18, finger + 0.18)

    # gates and their bar
    gates = [SD_OUTER + i * (l + SD_INNER) for i in range(nf)]
    for x in gates:
        rect(cell, "poly", x, -0.13, x + l, finger + 0.16)
    middle = (gates[0] + gates[-1] + l) / 2
    bar_x1, bar_x2 = min(gates[0], middle - 0.2), max(gates[-1] + l, middle + 0.2)
    rect(cell, "poly", bar_x1, finger + 0.16, bar_x2, finger + 0.49)
    rect(cell, "npc", bar_x1 - 0.05, finger + 0.14, bar_x2 + 0.05, finger + 0.51)
    x1, y1, x2, y2 = contacts(cell, bar_x1 + 0.05, finger + 0.24, bar_x2 - 0.05, finger + 0.41, across=False)
    gate_box = rect(cell, "met1", min(x1 - 0.06, middle - 0.2), y1 - 0.06, max(x2 + 0.06, middle + 0.2), y2 + 0.06)

    # sources and drains
    centres = [SD_OUTER / 2] + [x + l + SD_INNER / 2 for x in gates[:-1]] + [width - SD_OUTER / 2]
    strips = []
    for i, xc in enumerate(centres):
        contacts(cell, xc - 0.085, 0.06, xc + 0.085, finger - 0.06, across=True)
        strips.append(rect(cell, "met1", xc - STRIP / 2, -0.38 if i in tie else 0, xc + STRIP / 2, finger))

    # body tap
    tap_box = None
    if tap:
        rect(cell, "tap", 0, -0.75, width, -0.30)
        rect(cell, "psdm" if kind.startswith("nfet") else "nsdm", -0.125, -0.875, width + 0.125, -0.175)
        x1, y1, x2, y2 = contacts(cell, 0.12, -0.61, width - 0.12, -0.44, across=False)
        tap_box = rect(cell, "met1", x1 - 0.06, -0.67, x2 + 0.06, -0.38)
    if kind.startswith("pfet"):
        rect(cell, "nwell", -0.18, -0.93 if tap else -0.18, width + 0.18, finger + 0.18)

    if gate == "bottom":
        cell.transform(db.Trans(db.Trans.M0))
        mirror = lambda b: (b[0], -b[3], b[2], -b[1])  # noqa: E731
    else:
        mirror = lambda b: b  # noqa: E731
    return cell, {"strips": [mirror(to_um(b)) for b in strips], "gate": mirror(to_um(gate_box)),
                  "tap": mirror(to_um(tap_box)) if tap_box else None, "width": width, "finger": finger}


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    """an instance of child moved to (x, y) um, mirrored in x (x to -x) and in y before the move"""
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, um(x), um(y))))

    def moved(box):
        x1, y1, x2, y2 = box
        if mirror_x:
            x1, x2 = -x2, -x1
        if mirror_y:
            y1, y2 = -y2, -y1
        return (x1 + x, y1 + y, x2 + x, y2 + y)
    return moved


def via1(cell, x, y):
    """one via1 with met1 and met2 pads, centred on (x, y)"""
    via_stack(cell, "met1", "met2", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def pins(cell):
    """the ports of a drawn cell: name to a list of (metal, (x1, y1, x2, y2) um) from its pin shapes and labels"""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        number, _ = LAYERS[metal]
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(number, PIN_PURPOSE)).each() if shape.is_box()]
        for purpose in (LABEL_PURPOSE, PIN_PURPOSE, LAYERS[metal][1]):
            for shape in cell.shapes(layout.layer(number, purpose)).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
                for box in boxes:
                    if box.contains(point):
                        entry = (metal, (box.left, box.bottom, box.right, box.top))
                        if entry not in found.setdefault(shape.text_string, []):
                            found[shape.text_string].append(entry)
    return found
