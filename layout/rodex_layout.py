# ------------------------------------------------------------------------------
# rodex_layout.py  leaf block layouts from the SG13G2 generators
# ------------------------------------------------------------------------------
import math
import os
import sys

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [KIT + "/libs.tech/klayout/python",
                KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
TGO     = (44, 0)
METALS  = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS    = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABEL   = 25

# via size, space and metal enclosure, by lower metal
VIA_RULES = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05),
             4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def metal(self, level, x1, y1, x2, y2):
        self.box(METALS[level], x1, y1, x2, y2)

    def via(self, low, high, x1, y1, x2, y2):
        """Metal on every level from low to high over the box, with via arrays between."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(low, high):
            size, space, enclosure = VIA_RULES[level]
            pitch = size + space
            columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
            rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
            left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
            bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
            for column in range(columns):
                for row in range(rows):
                    x = left + column * pitch
                    y = bottom + row * pitch
                    self.box(VIAS[level], x, y, x + size, y + size)

    def label(self, level, x, y, text):
        index = self.layout.layer(METALS[level][0], LABEL)
        self.top.shapes(index).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, name, params, x, y, mirror=False):
        """Place a kit device; mirror flips it about its own x axis."""
        cell = self.pcell(name, params)
        transform = pya.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return Placed(self, cell, transform)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


class Placed:
    """A placed device, with its shapes read back in block coordinates."""

    def __init__(self, drawing, cell, transform):
        self.drawing = drawing
        self.cell = cell
        self.transform = transform

    def boxes(self, layer):
        index = self.drawing.layout.find_layer(*layer)
        if index is None:
            return []
        region = pya.Region(self.cell.begin_shapes_rec(index))
        dbu = self.drawing.layout.dbu
        found = [box.to_dtype(dbu).transformed(self.transform) for box in
                 (polygon.bbox() for polygon in region.merged().each())]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.cell.dbbox().transformed(self.transform)


# ------------------------------------------------------------------------------
# Devices with their wiring
# ------------------------------------------------------------------------------
def mos(drawing, kind, w, l, ng, x, y):
    """An HV MOS with a gate bar under its fingers.

    The generator draws the source and drain strips but no gate contact, so a
    poly bar with contacts joins the fingers below the active area. Strips are
    returned left to right; even ones are sources and odd ones drains.
    """
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    device = drawing.place(name, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    active = device.boxes(ACTIV)[0]
    gates = device.boxes(GATPOLY)
    strips = device.boxes(METALS[1])

    # gate bar
    top = active.bottom - 0.18
    drawing.box(GATPOLY, gates[0].left, top - 0.34, gates[-1].right, top)
    for gate in gates:
        count = max(1, int((gate.width() - 0.16 - 0.14) / 0.34) + 1)
        left = (gate.left + gate.right - (count - 1) * 0.34 - 0.16) / 2
        for index in range(count):
            drawing.box(CONT, left + index * 0.34, top - 0.27, left + index * 0.34 + 0.16, top - 0.11)
    gate_bar = pya.DBox(gates[0].left, top - 0.32, gates[-1].right, top - 0.06)
    drawing.metal(1, gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)
    drawing.box(TGO, active.left - 0.34, top - 0.7, active.right + 0.34, active.bottom)
    if kind == "p":
        drawing.box(NWELL, active.left - 0.62, top - 0.7, active.right + 0.62, active.bottom)
    return active, strips, gate_bar


def mos_wired(drawing, kind, w, l, ng, x, y):
    """A MOS whose sources join on a Metal1 bar above and drains on a Metal2 bar across.

    Returns the source bar (Metal1), drain bar (Metal2) and gate bar (Metal1).
    """
    active, strips, gate_bar = mos(drawing, kind, w, l, ng, x, y)
    sources = strips[0::2]
    drains = strips[1::2]
    source_bar = pya.DBox(strips[0].left, active.top + 0.24, strips[-1].right, active.top + 0.64)
    drawing.metal(1, source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)
    for strip in sources:
        drawing.metal(1, strip.left, strip.top, strip.right, source_bar.top)
    middle = (active.bottom + active.top) / 2
    height = min(2.0, active.height() - 0.4)
    drain_bar = pya.DBox(strips[0].left, middle - height / 2, strips[-1].right, middle + height / 2)
    drawing.metal(2, drain_bar.left, drain_bar.bottom, drain_bar.right, drain_bar.top)
    for strip in drains:
        centre = (strip.left + strip.right) / 2
        drawing.via(1, 2, centre - 0.15, drain_bar.bottom, centre + 0.15, drain_bar.top)
    return source_bar, drain_bar, gate_bar


def ptap(drawing, x1, y1, x2, y2):
    """A substrate tie over the box, Metal1 on top."""
    return drawing.place("ptap1", {"w": f"{snap(x2 - x1)}u", "l": f"{snap(y2 - y1)}u"}, x1, y1)


def rppd(drawing, w, l, x, y):
    """An rppd body from (x, y); returns its lower and upper Metal1 heads."""
    device = drawing.place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    heads = device.boxes(METALS[1])
    return heads[0], heads[-1]


def cmim(drawing, side, x, y):
    """A MIM capacitor from (x, y); returns its Metal5 plate and TopMetal1 plate."""
    device = drawing.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return device.boxes(METALS[5])[0], device.boxes(METALS[6])[0]


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
BLOCKS = {}


def block(function):
    BLOCKS[function.__name__] = function
    return function


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BLOCKS:
        sys.exit(f"usage: rodex_layout.py BLOCK [OUT.gds], with BLOCK one of {', '.join(BLOCKS)}")
    name = sys.argv[1]
    path = sys.argv[2] if len(sys.argv) > 2 else f"build/gds/{name}.gds"
    drawing = BLOCKS[name]()
    drawing.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
