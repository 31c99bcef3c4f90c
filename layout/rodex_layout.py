# ------------------------------------------------------------------------------
# rodex_layout.py  leaf block layouts from the SG13G2 generators
# ------------------------------------------------------------------------------
import math
import os
import re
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
METALS  = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS    = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL   = 25

# via size, space and metal enclosure, by lower metal
VIA_RULES = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05),
             4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def via_grid(level, width, height):
    """Columns and rows of cuts that a box of this size holds."""
    size, space, enclosure = VIA_RULES[level]
    pitch = size + space
    columns = max(1, int((width - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((height - 2 * enclosure - size) / pitch + 1e-6) + 1)
    return columns, rows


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
            size, space, _ = VIA_RULES[level]
            columns, rows = via_grid(level, x2 - x1, y2 - y1)
            left = snap((x1 + x2 - (columns - 1) * (size + space) - size) / 2)
            bottom = snap((y1 + y2 - (rows - 1) * (size + space) - size) / 2)
            for column in range(columns):
                for row in range(rows):
                    x = left + column * (size + space)
                    y = bottom + row * (size + space)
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


# ------------------------------------------------------------------------------
# rodex_input
# ------------------------------------------------------------------------------
# Two rows of npn13G2 Nx=2 lie along a horizontal differential axis, with a
# grounded dummy at each end. The upper row holds p, n, p, n, p, n and the
# lower row n, p, n, p, n, p, so each side has its centroid on the axis. The
# upper half is drawn once and flipped onto the lower with p and n exchanged,
# except that the stubs of a column are point-mirrored about its centre so
# that those of the two rows pass each other. The balun attaches at the left
# edge (bases and emit ports), interstage A at the right (collector spines),
# and the feed switch and decoupling sit below.
#
# Each half holds the emitter bus (Metal4) of one side next to the axis and
# the base bus (TopMetal1) of the other side outside it, so like buses of the
# two sides never run side by side. Odd columns take the base straight to the
# base bus of their own half and cross the axis with the emitter, and even
# columns the reverse. A crossing stub narrows where it passes under the
# other side's emitter bus. The emitter buses of the two sides are 4 um apart
# with a grounded Metal4 shield between them, crossing emitter stubs pass
# 1.4 um apart, the collector buses (Metal5) are 5.5 um apart and the
# TopMetal1 spines 10 um apart.
#
# Magic's resistive extraction joins all emitters of a side at the one that
# signoff labels first (lowest row, leftmost) and lumps the wiring from there
# to the rsil into one resistor. Each rsil therefore sits at the left end of
# its emitter bus, under the first dummy and next to those devices, turned so
# that both heads meet wide landings.
PITCH      = 8.55        # npn13G2 Nx=2 pSD width, devices abut on pSD
NX         = 2
CENTRE     = 0.925       # device origin to the middle of its emitters
COLUMNS    = 8           # a dummy at each end
ROW_Y      = 14.0        # device origin above the axis
SHIELD     = (-0.5, 0.5)
EMIT_BUS   = (2.0, 6.5)
BASE_BUS   = (9.5, 12.0)
NEAR_BUS   = (ROW_Y + 6.5, ROW_Y + 10.5)     # even columns
FAR_BUS    = (ROW_Y + 16.0, ROW_Y + 21.0)    # odd columns
TIE_Y      = (ROW_Y + 4.17, ROW_Y + 5.17)
EMIT_LEVEL = 4
BASE_LEVEL = 6
COL_LEVEL  = 5

# lanes against the device centre, for the upper device of a column
OUTER      = (2.1, 3.9)  # direct base; the crossing base takes its mirror
STUB       = 1.2         # half width of direct emitter and collector stubs
NARROW     = 1.2         # crossing stub width under the other side's bus
EMIT_NECK  = 1.8         # the same for a crossing emitter
EMIT_GAP   = 0.7         # crossing emitter stubs either side of the centre

RSIL_X     = 0.5         # turned a quarter, under the first dummy
RSIL_Y     = 1.0
EMIT_LAND  = 5.0         # right edge of the emitter bus landing on the rsil
LEFT       = -6.5
GND_X      = (-9.5, -8.0)
NEUT_X     = 58.5
SPINE      = {"n": (66.0, 69.0), "p": (79.0, 82.0)}
LOAD_X     = 73.0
SUPPLY_Y   = -52.0       # feed PMOS origin
TM1_MIN    = 1.7         # TopMetal1 least width (1.64) on the grid
STOP_X     = -11.0       # right end of the base stopper, left of the gnd spine
STOP_PITCH = 2.6         # between its stacked pieces

# ------------------------------------------------------------------------------
# Halves, shared with the cascode stages
# ------------------------------------------------------------------------------
def other(letter):
    return "n" if letter == "p" else "p"


def flipped(bus):
    return (-bus[1], -bus[0])


class Half:
    """Drawing in the coordinates of the upper half, flipped for the lower one."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign
        self.base = "p" if sign > 0 else "n"     # base bus and odd columns
        self.emit = other(self.base)            # emitter bus and even columns

    def metal(self, level, x1, y1, x2, y2):
        self.drawing.metal(level, x1, self.sign * y1, x2, self.sign * y2)

    def via(self, low, high, x1, y1, x2, y2):
        self.drawing.via(low, high, x1, self.sign * y1, x2, self.sign * y2)

    def label(self, level, x, y, text):
        self.drawing.label(level, x, self.sign * y, text)

    def place(self, name, params, x, y):
        return self.drawing.place(name, params, x, self.sign * y, mirror=self.sign < 0)


def rppd_placed(half, w, l, x, y):
    return resistor_placed(half, "rppd", w, l, x, y)


def resistor_placed(half, name, w, l, x, y):
    device = half.place(name, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    heads = device.boxes(METALS[1])
    heads.sort(key=lambda box: abs(box.center().y))
    return heads[0], heads[-1]


# ------------------------------------------------------------------------------
# Feed resistance
# ------------------------------------------------------------------------------
# Sheet resistance by metal level and cut resistance by lower metal level, in
# ohm, from the typical variant of the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech, its resist and contact lines)
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
CUT   = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}

# rsil sheet and head resistance of the kit's model card
# (libs.tech/ngspice/models/resistors_mod.lib, rshspec and rzspec)
RSIL_SHEET   = 7.0       # ohm/sq
RSIL_HEAD    = 4.5       # ohm um, each head
THERMAL_V    = 0.02585   # V at 27 C
UNIT_CURRENT = 0.25e-3   # A an emitter unit


def feed_drop(segments):
    """Drop per unit of a device's own current along (ohm, current share) segments."""
    return sum(ohms * share for ohms, share in segments)


def check_feeds(paths, bound):
    """Print each device's feed resistances and refuse any above the bound."""
    worst = 0.0
    for device in sorted(paths):
        drops = {feed: feed_drop(segments) for feed, segments in paths[device].items()}
        worst = max(worst, *drops.values())
        print(f"{device:9s} " + "  ".join(f"{feed} {value:5.2f}" for feed, value in drops.items()) + " ohm")
    print(f"worst feed {worst:.2f} ohm, bound {bound:.2f} ohm")
    if worst > bound:
        sys.exit(f"a feed of rodex_input exceeds {bound:.2f} ohm")


def strap(level, start, end, width, loads):
    """Segments of a strap from start to end, loads being the devices fed in along it."""
    toward = 1 if end > start else -1
    stops = sorted({start, end} | {p for p in loads if min(start, end) < p < max(start, end)})
    segments = []
    for low, high in zip(stops, stops[1:]):
        upstream = low if toward > 0 else high
        share = sum(count for p, count in loads.items() if toward * (upstream - p) >= -1e-6)
        segments.append((SHEET[level] * (high - low) / width, share))
    return segments


# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
def schematic_sizes():
    """w and l in um of every XR and XC of circuit/input.sp, and the pair's counts."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "input.sp")
    lines = []
    for line in open(path):
        line = line.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    defaults, sizes, devices = {}, {}, []
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0].lower() == ".subckt":
            defaults = params
        elif words[0][:2] in ("XR", "XC"):
            sizes[words[0]] = {key: micron(params[key], defaults) for key in ("w", "l")}
            sizes[words[0]]["model"] = [word for word in words if "=" not in word][-1]
        elif words[0].startswith("XQ"):
            devices.append((words[0], int(params["Nx"])))
    return sizes, devices


def micron(value, defaults):
    value = value.strip("{}")
    return float(defaults.get(value, value).rstrip("u"))


def rsil_ohms(w, l):
    return RSIL_SHEET * l / (w + 0.01) + 2 * RSIL_HEAD / w




# ------------------------------------------------------------------------------
# Drawing in half coordinates
# ------------------------------------------------------------------------------
def stack(half, low, high, x1, y1, x2, y2):
    """A via stack; returns the resistance of its cut arrays, lowest first."""
    drawing = half.drawing
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((half.sign * y1, half.sign * y2))
    drawing.via(low, high, x1, y1, x2, y2)
    box = pya.DBox(x1 + 0.01, y1 + 0.01, x2 - 0.01, y2 - 0.01).to_itype(drawing.layout.dbu)
    ohms = []
    for level in range(low, high):
        shapes = drawing.top.shapes(drawing.layout.layer(*VIAS[level]))
        ohms.append(CUT[level] / sum(1 for _ in shapes.each_overlapping(box)))
    return ohms


def wire(level, length, width):
    return SHEET[level] * abs(length) / width


class Column:
    """One column seen from the device of one half; lanes mirror about its centre."""

    def __init__(self, half, index):
        self.half = half
        self.centre = index * PITCH + CENTRE

    def lane(self, a, b):
        if self.half.sign > 0:
            return self.centre + a, self.centre + b
        return self.centre - b, self.centre - a


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
def pair_half(half, paths, landings):
    row = "upper" if half.sign > 0 else "lower"
    for index in range(COLUMNS):
        x = index * PITCH
        half.place("npn13G2", {"Nx": NX}, x, ROW_Y)
        if index in (0, COLUMNS - 1):
            pair_dummy(half, x + CENTRE)
            continue
        column = Column(half, index)
        crossing = index % 2 == 1
        name = f"{half.base if crossing else half.emit} {row} {index}"
        emitter_join(half, x)
        paths[name] = {"emitter": emitter_feed(column, crossing, name, landings),
                       "base": base_feed(column, not crossing, name, landings),
                       "collector": collector_feed(column, crossing, name, landings)}

    # substrate tie above the row, out to the gnd spine
    last = (COLUMNS - 1) * PITCH + 5.2
    bottom, top = sorted(half.sign * y for y in TIE_Y)
    ptap(half.drawing, GND_X[0], bottom, last, top)
    stack(half, 1, 2, GND_X[0] + 0.2, TIE_Y[0] + 0.1, GND_X[1], TIE_Y[1] - 0.1)


def pair_dummy(half, centre):
    stack(half, 1, 2, centre - 1.8, ROW_Y - 1.26, centre + 1.8, ROW_Y - 1.04)
    stack(half, 1, 2, centre - 1.8, ROW_Y + 1.02, centre + 1.8, ROW_Y + 1.46)
    half.metal(2, centre - 1.8, ROW_Y - 1.26, centre + 1.8, ROW_Y + 1.46)
    half.metal(1, centre - 0.5, ROW_Y + 1.46, centre + 0.5, TIE_Y[0] + 0.5)


def emitter_join(half, x):
    """Metal1 across both emitter stripes and a Via1 column between them.

    Magic puts the whole side's current through one stripe's vias, so the
    second stripe and the extra column cut that lump by 0.7 ohm. More columns
    would make the array break V1.b1.
    """
    half.metal(1, x - 0.35, ROW_Y - 0.785, x + 2.2, ROW_Y + 0.77)
    for bottom in (-0.72, -0.31, 0.1, 0.51):
        y1, y2 = sorted((half.sign * (ROW_Y + bottom), half.sign * (ROW_Y + bottom + 0.19)))
        half.drawing.box(VIAS[1], x + 0.83, y1, x + 1.02, y2)


def emitter_feed(column, crossing, name, landings):
    """Emitter stub to the bus of its side, in its own half or across the axis."""
    half, centre = column.half, column.centre
    bar = ROW_Y - 0.785
    middle = sum(EMIT_BUS) / 2
    if not crossing:
        x1, x2 = centre - STUB, centre + STUB
        half.metal(2, x1, EMIT_BUS[0], x2, ROW_Y)
        ohms = stack(half, 2, EMIT_LEVEL, x1, EMIT_BUS[0], x2, EMIT_BUS[1])
        landings["e", half.emit].append((centre, name))
        return [(wire(2, bar - middle, x2 - x1), 1)] + [(value, 1) for value in ohms]

    # crossing: from the bar, narrow under the other side's bus, across the axis
    neck = ROW_Y - 2.5
    start = column.lane(-1.85, -EMIT_GAP)
    wide = column.lane(-3.9, -EMIT_GAP)
    narrow = column.lane(-EMIT_GAP - EMIT_NECK, -EMIT_GAP)
    half.metal(2, start[0], neck, start[1], ROW_Y + 0.77)
    half.metal(2, wide[0], EMIT_BUS[1], wide[1], neck)
    half.metal(2, narrow[0], EMIT_BUS[0], narrow[1], EMIT_BUS[1])
    half.metal(2, wide[0], -EMIT_BUS[1], wide[1], EMIT_BUS[0])
    ohms = stack(half, 2, EMIT_LEVEL, wide[0], -EMIT_BUS[1], wide[1], -EMIT_BUS[0])
    landings["e", half.base].append((sum(wide) / 2, name))
    segments = [wire(2, bar - neck, start[1] - start[0]),
                wire(2, neck - EMIT_BUS[1], wide[1] - wide[0]),
                wire(2, EMIT_BUS[1] - EMIT_BUS[0], EMIT_NECK),
                wire(2, EMIT_BUS[0] + middle, wide[1] - wide[0])]
    return [(value, 1) for value in segments + ohms]


def base_feed(column, crossing, name, landings):
    """Base pad out to a lane, then up into the base bus of its own or the other half."""
    half, centre = column.half, column.centre
    lane = column.lane(-OUTER[1], -OUTER[0]) if crossing else column.lane(*OUTER)
    middle = sum(BASE_BUS) / 2
    half.metal(1, min(lane[0], centre - 1.9), ROW_Y - 1.5, max(lane[1], centre + 1.9), ROW_Y - 1.02)
    width = lane[1] - lane[0]
    if not crossing:
        pad = column.lane(EMIT_GAP, OUTER[1])
        half.metal(1, lane[0], BASE_BUS[0], lane[1], ROW_Y - 1.02)
        ohms = stack(half, 1, BASE_LEVEL, pad[0], BASE_BUS[0], pad[1], BASE_BUS[1])
        landings["b", half.base].append((sum(lane) / 2, name))
        return [(wire(1, ROW_Y - 1.5 - middle, width), 1)] + [(value, 1) for value in ohms]

    # crossing: Via1 at the pad, Metal2 across the axis, narrow under the other side's bus
    half.metal(1, lane[0], ROW_Y - 3.5, lane[1], ROW_Y - 1.02)
    ohms = stack(half, 1, 2, lane[0], ROW_Y - 3.5, lane[1], ROW_Y - 1.04)
    narrow = column.lane(-OUTER[1], -OUTER[1] + NARROW)
    half.metal(2, lane[0], -EMIT_BUS[0] + 0.5, lane[1], ROW_Y - 1.04)
    half.metal(2, narrow[0], -EMIT_BUS[1] - 0.5, narrow[1], -EMIT_BUS[0] + 0.5)
    half.metal(2, lane[0], -BASE_BUS[1], lane[1], -EMIT_BUS[1] - 0.5)
    pad = column.lane(-OUTER[1], -STUB - 0.25)
    half.metal(2, pad[0], -BASE_BUS[1], pad[1], -BASE_BUS[0])
    ohms += stack(half, 2, BASE_LEVEL, pad[0], -BASE_BUS[1], pad[1], -BASE_BUS[0])
    landings["b", half.emit].append((sum(lane) / 2, name))
    segments = [wire(2, ROW_Y - 2.3 + EMIT_BUS[0], width),
                wire(2, EMIT_BUS[1] - EMIT_BUS[0] + 1.0, NARROW),
                wire(2, middle - EMIT_BUS[1] - 0.5, width)]
    return [(value, 1) for value in ohms[:1] + segments + ohms[1:]]


def collector_feed(column, far, name, landings):
    """Collector pad and stub up to the near bus, or narrow under it to the far one."""
    half, centre = column.half, column.centre
    x1, x2 = centre - 1.85, centre + 1.85
    bus = FAR_BUS if far else NEAR_BUS
    half.metal(1, x1, ROW_Y + 1.02, x2, ROW_Y + 2.4)
    ohms = stack(half, 1, 2, x1, ROW_Y + 1.04, x2, ROW_Y + 2.4)
    x1, x2 = centre - STUB, centre + STUB
    half.metal(2, x1, ROW_Y + 2.0, x2, NEAR_BUS[0])
    segments = [wire(2, NEAR_BUS[0] - ROW_Y - 2.3, x2 - x1)]
    if far:
        half.metal(2, centre - NARROW / 2, NEAR_BUS[0], centre + NARROW / 2, NEAR_BUS[1])
        half.metal(2, x1, NEAR_BUS[1], x2, FAR_BUS[1])
        segments += [wire(2, NEAR_BUS[1] - NEAR_BUS[0], NARROW),
                     wire(2, sum(FAR_BUS) / 2 - NEAR_BUS[1], x2 - x1)]
    else:
        half.metal(2, x1, NEAR_BUS[0], x2, NEAR_BUS[1])
    ohms += stack(half, 2, COL_LEVEL, x1, bus[0], x2, bus[1])
    landings["c", half.sign, far].append((centre, name))
    return [(value, 1) for value in ohms[:1] + segments + ohms[1:]]


# ------------------------------------------------------------------------------
# Buses, spines, resistors
# ------------------------------------------------------------------------------
def feed_strap(paths, feed, level, loads, exit_x, width, tail):
    """Bus segments from every landing to the exit, then the shared tail."""
    counts = {}
    for x, _ in loads:
        counts[x] = counts.get(x, 0) + 1
    for x, name in loads:
        paths[name][feed] += strap(level, x, exit_x, width, counts) + tail


def buses(half, sizes, paths, landings):
    """Emitter bus onto its rsil, base bus out to the left edge, collector buses to the spines."""
    emitters = landings["e", half.emit]
    size = sizes[f"XRem{half.emit}"]
    right = max(x for x, _ in emitters) + 2.0
    half.metal(EMIT_LEVEL, RSIL_X + 0.6, EMIT_BUS[0], right, EMIT_BUS[1])

    # rsil turned so that each head meets a wide landing, emit head on the left
    cell = half.drawing.pcell("rsil", {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0})
    if half.sign > 0:
        turn = pya.DCplxTrans(1, 90, False, RSIL_X, RSIL_Y)
    else:
        turn = pya.DCplxTrans(1, 270, True, RSIL_X, -RSIL_Y)
    half.drawing.top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    inner, outer = sorted(Placed(half.drawing, cell, turn).boxes(METALS[1]), key=lambda box: -box.left)
    top = RSIL_Y + size["w"] - 0.02
    half.metal(1, inner.left, RSIL_Y + 0.02, EMIT_LAND, top)
    landing = stack(half, 1, EMIT_LEVEL, inner.right + 0.3, RSIL_Y + 0.02, EMIT_LAND, top)
    tail = [(value, len(emitters)) for value in reversed(landing)]
    feed_strap(paths, "emitter", EMIT_LEVEL, emitters, inner.right + 0.3,
               EMIT_BUS[1] - EMIT_BUS[0], tail)

    # emit head out to a plate at the left edge
    half.metal(1, LEFT, RSIL_Y + 0.02, outer.right, top)
    stack(half, 1, 3, LEFT, RSIL_Y + 0.02, outer.left - 0.3, top)
    half.label(1, LEFT + 1.0, sum(EMIT_BUS) / 2, f"emit_{half.emit}")

    # base bus, ending past the neutralisation damper, fed from the stopper
    bases = landings["b", half.base]
    half.metal(BASE_LEVEL, LEFT, BASE_BUS[0], NEUT_X + 3.5, BASE_BUS[1])
    input_stopper(half, [size for name, size in sizes.items() if re.fullmatch(f"XRb{half.base}\\d+", name)])
    feed_strap(paths, "base", BASE_LEVEL, bases, LEFT + 1.0, BASE_BUS[1] - BASE_BUS[0], [])

    # collector buses, each onto the spine of its side
    for far, letter, bus in ((False, half.emit, NEAR_BUS), (True, half.base, FAR_BUS)):
        collectors = landings["c", half.sign, far]
        spine = SPINE[letter]
        half.metal(COL_LEVEL, min(x for x, _ in collectors) - 1.85, bus[0], spine[1], bus[1])
        drop = stack(half, COL_LEVEL, 6, spine[0], bus[0], spine[1], bus[1])
        run = wire(6, sum(bus) / 2, spine[1] - spine[0])
        tail = [(value, len(collectors)) for value in drop + [run]]
        feed_strap(paths, "collector", COL_LEVEL, collectors, sum(spine) / 2,
                   bus[1] - bus[0], tail)


def input_stopper(half, pieces):
    """The base stopper, rppd pieces in parallel stacked left of the gnd spine.

    Every piece lies along x with its lower head on the port and its upper
    head on the base; a Metal2 strap joins each set at one end. The base
    strap lifts to TopMetal1, which runs on into the base bus over the gnd
    spine, and the port strap to the port plate at the left edge.
    """
    w, l = pieces[0]["w"], pieces[0]["l"]
    x = STOP_X - w
    middle = sum(BASE_BUS) / 2
    ports, bases = [], []
    for index in range(len(pieces)):
        y = middle + (index - (len(pieces) - 1) / 2) * STOP_PITCH - l / 2
        port, base = resistor_placed(half, "rppd", w, l, x, y)
        ports.append(port)
        bases.append(base)
    edge = lambda box: sorted((half.sign * box.bottom, half.sign * box.top))
    bottom, top = edge(ports[0])[0], edge(bases[-1])[1]
    for heads, strap in ((ports, (x + 0.02, x + 1.02)), (bases, (x + w - 1.02, x + w - 0.02))):
        for head in heads:
            y1, y2 = edge(head)
            half.via(1, 2, strap[0], y1, strap[1], y2)
        half.metal(2, strap[0], bottom, strap[1], top)
    half.via(2, BASE_LEVEL, x + w - 1.02 - TM1_MIN, BASE_BUS[0], x + w - 0.02, BASE_BUS[1])
    half.metal(BASE_LEVEL, x + w - 1.02 - TM1_MIN, BASE_BUS[0], LEFT, BASE_BUS[1])
    half.via(2, BASE_LEVEL, x - TM1_MIN, BASE_BUS[0], x + 1.02, BASE_BUS[1])
    half.label(BASE_LEVEL, x - TM1_MIN + 0.5, middle, f"base_{half.base}")


def spines(drawing):
    """Collector spines from the near bus of one half to the far bus of the other."""
    for letter, spine in SPINE.items():
        top, bottom = (FAR_BUS[1], -NEAR_BUS[1]) if letter == "p" else (NEAR_BUS[1], -FAR_BUS[1])
        drawing.metal(6, spine[0], bottom, spine[1], top)
        drawing.label(6, sum(spine) / 2, 0.0, f"col_{letter}")


def neutralisation(half, sizes):
    """Capacitor from the emitter-bus side's collector spine, damper onto this half's base bus."""
    letter = half.emit
    cap, damper = sizes[f"XCn{letter}"], sizes[f"XRn{letter}"]
    half.place("cmim", {"w": f"{cap['w']}u", "l": f"{cap['l']}u"}, NEUT_X, EMIT_BUS[0])
    plate = (NEUT_X + 0.24, EMIT_BUS[0] + 0.24, NEUT_X + cap["w"] - 0.24, EMIT_BUS[0] + cap["l"] - 0.24)
    bottom_plate = EMIT_BUS[0] + cap["l"] + 0.6
    device = half.place("rppd", {"w": f"{damper['w']}u", "l": f"{damper['l']}u", "b": 0},
                        NEUT_X + 0.8, bottom_plate + 0.64)
    low, high = (sorted(half.sign * y for y in (box.bottom, box.top)) for box in
                 sorted(device.boxes(METALS[1]), key=lambda box: abs(box.center().y)))
    x1, x2 = NEUT_X + 0.82, NEUT_X + 0.8 + damper["w"] - 0.02

    # lower head onto the bottom plate, upper head up into the base bus
    half.metal(1, x1, bottom_plate - 0.36, x2, low[1])
    stack(half, 1, 5, x1, bottom_plate - 0.36, x2, low[1])
    half.metal(1, x1, high[0], x2, BASE_BUS[1])
    stack(half, 1, BASE_LEVEL, x1, high[0] + 0.67, x2, BASE_BUS[1])
    half.metal(BASE_LEVEL, x1, high[0] + 0.67, max(x2, x1 + TM1_MIN), BASE_BUS[1])

    # top plate over the spines on TopMetal2
    spine = SPINE[letter]
    half.metal(7, plate[0], plate[1], spine[1], plate[3])
    stack(half, 6, 7, *plate)
    stack(half, 6, 7, spine[0], plate[1], spine[1], plate[3])


def load(drawing, sizes):
    """Collector load between the spines, across the axis."""
    size = sizes["XRload"]
    device = drawing.place(size["model"], {"w": f"{size['w']}u", "l": f"{size['l']}u", "b": 0},
                           LOAD_X, -size["l"] / 2)
    low, high = sorted(device.boxes(METALS[1]), key=lambda box: box.bottom)
    for letter, head, y1, y2 in (("n", high, high.bottom, high.top + 1.2),
                                 ("p", low, low.bottom - 1.2, low.top)):
        spine = SPINE[letter]
        drawing.metal(1, min(spine[0], head.left), y1, max(spine[1], head.right), y2)
        drawing.via(1, 6, spine[0], y1, spine[1], y2)


@block
def rodex_input():
    sizes, devices = schematic_sizes()
    drawing = Drawing("rodex_input")
    paths = {}
    landings = {key: [] for key in [(net, letter) for net in "eb" for letter in "pn"] +
                [("c", sign, far) for sign in (1, -1) for far in (False, True)]}
    halves = [Half(drawing, sign) for sign in (1, -1)]
    for half in halves:
        pair_half(half, paths, landings)
    for half in halves:
        buses(half, sizes, paths, landings)
        neutralisation(half, sizes)
    spines(drawing)
    load(drawing, sizes)

    # grounded shield between the emitter buses
    end = max(x for key in (("e", "p"), ("e", "n")) for x, _ in landings[key]) + 2.0
    drawing.metal(EMIT_LEVEL, GND_X[0], SHIELD[0], end, SHIELD[1])
    drawing.via(2, EMIT_LEVEL, GND_X[0], SHIELD[0], GND_X[1], SHIELD[1])

    supply(drawing, sizes)

    # every feed against a tenth of re plus the side's degeneration
    count = sum(1 for name, _ in devices if name.startswith("XQp"))
    current = UNIT_CURRENT * devices[0][1]
    size = sizes["XRemp"]
    check_feeds(paths, 0.1 * (THERMAL_V / current + count * rsil_ohms(size["w"], size["l"])))
    return drawing


# ------------------------------------------------------------------------------
# Supply feed and decoupling
# ------------------------------------------------------------------------------
def supply(drawing, sizes):
    """Feed switch, shunt and decoupling in a block under the pair."""
    left = GND_X[1] + 1.0
    right = left + 90.0
    top_y = SUPPLY_Y

    # feed PMOS, sources and bulk on vcc1
    source, drain, gate = mos_wired(drawing, "p", 800, 0.45, 80, left, top_y)
    drawing.place("ntap1", {"w": f"{snap(source.width())}u", "l": "1u"}, source.left, source.top + 0.5)
    drawing.box(NWELL, source.left - 0.7, top_y, source.right + 0.7, source.top + 1.9)
    drawing.metal(1, source.left, source.bottom, source.right, source.top + 1.0)
    drawing.metal(4, left, source.top + 0.3, right, source.top + 1.5)
    for x in range(2, 66, 8):
        drawing.via(1, 4, left + x, source.top + 0.3, left + x + 3, source.top + 1.4)
    drawing.label(4, right - 0.5, source.top + 0.9, "vcc1")

    # feed_gate along both gate bars
    drawing.metal(1, left, gate.bottom, left + 83.0, gate.top)
    drawing.label(1, left + 0.5, gate.center().y, "feed_gate")

    # series resistor from the drain bar to fed
    feed = sizes["XRfeed"]
    low, high = rppd(drawing, feed["w"], feed["l"], left + 68.0, drain.center().y + 0.3)
    drawing.metal(2, drain.right, drain.bottom, low.right, drain.top)
    drawing.via(1, 2, low.left + 0.1, low.bottom, low.right - 0.1, low.top)
    fed_y = (high.bottom - 0.15, high.top + 0.15)
    drawing.via(1, 3, high.left + 0.1, high.bottom, high.right - 0.1, high.top)
    drawing.metal(3, left + 36.0, fed_y[0], right, fed_y[1])
    drawing.label(3, right - 0.5, sum(fed_y) / 2, "fed")

    # shunt NMOS, drain on fed, source on its own tie
    s_bar, d_bar, g_bar = mos_wired(drawing, "n", 10, 0.45, 2, left + 81.0, top_y)
    drawing.via(2, 3, d_bar.left, d_bar.bottom, d_bar.right, d_bar.top)
    drawing.metal(3, d_bar.left, d_bar.bottom, d_bar.right, fed_y[1])
    ptap(drawing, left + 85.0, top_y, left + 87.0, top_y + 5.0)
    drawing.metal(1, s_bar.left, s_bar.bottom, left + 87.0, s_bar.top)
    drawing.metal(1, left + 85.1, top_y + 4.9, left + 86.9, s_bar.top)
    drawing.via(1, 2, left + 85.1, top_y + 0.2, left + 86.9, top_y + 2.0)

    # decoupling: tap and fed side by side under their dampers, vcc1 below
    rows = (top_y - 51.1, top_y - 97.6)
    islands = {}
    for name, column, row in (("XCtap", 0, 0), ("XCfed", 1, 0), ("XCvcc", 1, 1)):
        side = sizes[name]["w"]
        x = left + 0.6 + column * 45.4
        plate, top = cmim(drawing, side, x, rows[row])
        island = x + 1.0 if name != "XCvcc" else plate.right - 7.0
        y = plate.top + 0.6
        drawing.metal(6, island, plate.top - 2.0, island + 6.0, y + 2.8)
        drawing.via(1, 6, island, y, island + 6.0, y + 2.8)
        islands[name] = (island, y + 2.8)

        # bottom plate to a tie strip below it
        drawing.metal(5, plate.left, plate.bottom, plate.right, plate.bottom + 0.7)
        tie = plate.bottom - 2.6
        ptap(drawing, plate.left, tie, plate.right, tie + 1.4)
        for step in range(0, int(plate.width()) - 3, 12):
            drawing.via(1, 5, plate.left + step + 0.5, tie + 0.2, plate.left + step + 3.5, plate.bottom + 0.5)
        drawing.metal(1, plate.right + 3.9, tie, left - 2.5, tie + 1.4)

    # tap and fed dampers
    for name, damper in (("XCtap", "XRtapd"), ("XCfed", "XRfedd")):
        x, top = islands[name]
        size = sizes[damper]
        low, high = rppd(drawing, size["w"], size["l"], x, top_y - 9.0)
        drawing.metal(1, x + 0.2, top - 0.2, x + 5.8, low.top)
        if name == "XCtap":
            drawing.metal(1, left, high.bottom, high.right, high.top)
            drawing.label(1, left + 0.5, high.center().y, "tap")
        else:
            drawing.via(1, 3, high.left + 0.1, high.bottom, high.right - 0.1, high.top)
            drawing.metal(3, x, high.bottom, x + 3.0, fed_y[1])

    # vcc1 decoupling up the right edge
    x, top = islands["XCvcc"]
    drawing.metal(4, x, top - 1.0, right - 1.0, top)
    drawing.metal(4, right - 5.0, top - 1.0, right - 1.0, source.top + 1.5)

    # gnd spine up the left edge, from the lowest tie to the pair's strips
    tie = rows[0] - 3.2
    drawing.metal(2, left + 85.1, tie, left + 86.9, top_y + 2.0)
    drawing.via(1, 2, left + 85.1, tie, left + 86.9, tie + 1.4)
    drawing.metal(2, GND_X[0], rows[1] - 3.2, GND_X[1], TIE_Y[1])
    for row in rows:
        drawing.via(1, 2, GND_X[0], row - 3.2, GND_X[1], row - 1.8)
    drawing.label(2, sum(GND_X) / 2, rows[1] - 2.5, "gnd")


# ------------------------------------------------------------------------------
# rodex_gain and rodex_output
# ------------------------------------------------------------------------------
# Both cascode stages share one floor plan, sized from their schematics. Each
# half holds a common-emitter row and its cascode row outside it, with p and n
# columns alternating, and the lower half is the upper one flipped with p and
# n exchanged, so every column holds one device of each side. A cascode sits
# over the common-emitter device of its own side.
#
# The emitter current of a side meets its rppd on the axis at the middle of
# the rows, through wide Metal2 to Metal5 stacks with via arrays over their
# whole area. A device's own-side emitters run down to rail A next to the
# axis, the other side's up to rail B over the row, and rail B reaches the
# other half's rail A by a TopMetal1 bridge at the middle. The gnd port is
# labelled between the two rppd heads, where the stage current leaves. Bases
# take two stacked rails under the row, joined across the axis by TopMetal1
# spines left of the middle that carry the ports out to the interstage edge.
# Collectors take two stacked rails over the cascode row, joined by TopMetal1
# spines right of the middle whose feeds run to the next winding's edge.
#
# Rails and spines of opposite sides are drawn 1.4 um apart or more: 3.5 um
# between the base rails, the collector rails and the base spines, 4 um
# between the collector spines, 3 um between rail A and the other side's
# base rail and between the emitter bridges, 5 um or more between the two
# rails A, 2 um between the midpoint rails and between the left spines, and
# 1.4 um between rail B and the midpoint rail over it and between the
# emitter plates of neighbouring columns. Their coupling loads the
# interstage windings, and 0.6 um gave 24.6 fF between the gain stage's
# midpoints.
CIRCUIT      = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit")
EXTRACTION   = KIT + "/libs.tech/magic/ihp-sg13g2-extract.tech"
UNIT_CURRENT = 0.25e-3     # A an emitter unit
VT           = 0.02585     # V at 27 C
RPPD_SHEET   = 260.0       # ohm/sq, typical (ngspice/models/cornerRES.lib)
RPPD_HEAD    = 35.0        # ohm um a head (rzspec, ngspice/models/resistors_mod.lib)

RESISTOR_Y = 1.3           # rppd origin, gnd head toward the axis
RAIL_A_H   = 6.0           # emitter rail next to the axis, also the rppd head stack
RAIL_B_H   = 4.0           # emitter rail over the common-emitter row
BASE_H     = 2.1
COLLECT_H  = 3.0
BRIDGE     = (1.5, 11.5)   # emitter bridge, from the middle toward the half's own side
FOOT       = (-25.0, 11.5) # its takeoff over rail B, from the middle
BASE_X     = {"p": (-24.7, -20.7), "n": (-17.2, -13.2)}  # base spines from the middle
BASE_FOOT  = 10.0
COLLECT_X  = {"p": (14.0, 17.0), "n": (21.0, 24.0)}  # collector spines from the middle
COLLECT_FOOT = 20.0
LEFT_SPINES = {"mid_p": -2.2, "mid_n": -5.4, "casc": -8.0}
SPINE_W    = 1.2
GND_SPINE  = (-25.4, -23.4)
BLEED_X    = -0.5
CAP_GAP    = (1.2, 2.4)    # lane beside each decoupling capacitor


# ------------------------------------------------------------------------------
# Schematic and wiring data
# ------------------------------------------------------------------------------
def instances(path):
    """Each instance line of a SPICE file: nodes, model and parameters."""
    with open(path) as deck:
        text = re.sub(r"\n\+", " ", deck.read())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (plain[:-1], plain[-1], values)
    return found


def microns(value):
    return float(value.rstrip("u"))


def wiring():
    """Sheet resistance by metal and cut resistance by via level, in ohms.

    Read from the kit's Magic extraction rules, whose first set is typical:
    Metal1 110, Metal2 to Metal5 88, TopMetal1 18 mohm/sq; 9 ohm a cut from
    Via1 to Via4 and 2.2 ohm a TopVia1.
    """
    sheet, cut = {}, {}
    with open(EXTRACTION) as rules:
        for line in rules:
            words = line.split()
            if len(words) < 3:
                continue
            metal = re.fullmatch(r"\(allm(\d)\)/metal\d", words[1])
            via = re.fullmatch(r"via(\d)", words[1])
            if words[0] == "resist" and metal:
                sheet.setdefault(int(metal.group(1)), float(words[2]) / 1000)
            elif words[0] == "contact" and via:
                cut.setdefault(int(via.group(1)), float(words[2]) / 1000)
    return sheet, cut


SHEET, CUT = wiring()


# ------------------------------------------------------------------------------
# Feed resistance
# ------------------------------------------------------------------------------
# A path is a list of pieces (ohms, devices carried). Its figure is the drop
# per unit of the device's own current at equal device currents, so a piece
# counts once for every device whose current it carries.
def through(low, high, x1, y1, x2, y2):
    """Series resistance of the via arrays from metal low to metal high over a box."""
    return sum(CUT[level] / math.prod(via_grid(level, abs(x2 - x1), abs(y2 - y1)))
               for level in range(low, high))


def along(low, high, length, width):
    """Resistance of a strip of metals low to high stacked in parallel."""
    return abs(length) / width / sum(1 / SHEET[level] for level in range(low, high + 1))


def rail_shares(places, start, end, low, high, width):
    """Each place's share of a rail fed over the span start to end."""
    shares = {}
    for sign, beyond in ((1, [x for x in places if x > end]), (-1, [x for x in places if x < start])):
        edge = end if sign > 0 else start
        ordered = sorted(beyond, key=lambda x: abs(x - edge))
        total, last = 0.0, edge
        for index, x in enumerate(ordered):
            total += along(low, high, x - last, width) * (len(ordered) - index)
            shares[x], last = total, x
    return {x: shares.get(x, 0.0) for x in places}


def effective(path):
    return sum(ohms * carried for ohms, carried in path)


def report(name, paths, bound):
    """Print one line a device and stop before writing when a path is over its bound."""
    over = False
    for device, kinds in paths:
        figures = "  ".join(f"{kind} {effective(path):6.2f}" for kind, path in kinds.items())
        worst = max(effective(path) for path in kinds.values())
        over |= worst > bound
        print(f"{name}  {device:18s}  {figures} ohm  bound {bound:.1f}{'  OVER' if worst > bound else ''}")
    if over:
        sys.exit(f"{name}: a feed is over its bound of {bound:.1f} ohm")


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
class Stage:
    """Devices and heights of one cascode stage, read from its schematic."""

    def __init__(self, name, deck):
        self.name = name
        parts = instances(os.path.join(CIRCUIT, deck))
        rows = [[values for key, (_, _, values) in parts.items() if re.fullmatch(prefix + r"\d+", key)]
                for prefix in ("XQp", "XQn", "XQcp", "XQcn")]
        forms = {(len(row), *{values["Nx"] for values in row}) for row in rows}
        if len(forms) != 1 or len(next(iter(forms))) != 2:
            sys.exit(f"{deck}: the four npn13G2 rows must hold one count of one Nx")
        self.count, nx = forms.pop()
        self.nx = int(nx)
        size = {key: (microns(values["w"]), microns(values["l"])) for key, (_, _, values) in parts.items()
                if {"w", "l"} <= set(values)}
        self.degeneration = size["XRdp"]
        self.load = next(((model, size[key]) for key, (nodes, model, _) in parts.items()
                          if sorted(nodes[:2]) == ["col_n", "col_p"]), None)
        # a damper from each collector to vcc, drawn as a pair at the same place
        self.damper = side_pair(deck, "collector dampers", [
            (model, size[key]) for key, (nodes, model, _) in parts.items()
            if model in ("rppd", "rsil") and sorted(nodes[:2]) in (["col_p", "vcc"], ["col_n", "vcc"])])
        # an rsil in series with each side's bases, between the port and the devices
        self.stopper = side_pair(deck, "base stoppers", [
            size[key] for key, (nodes, model, _) in parts.items()
            if model == "rsil" and nodes[0] in ("base_p", "base_n")])
        # an rppd from vcc to the output balun's centre tap
        self.feed = next((size[key] for key, (nodes, model, _) in parts.items()
                          if model == "rppd" and nodes[:2] == ["vcc", "feed"]), None)
        self.decoupling = [size[key] for key in ("XCtap", "XCcasc", "XCvcc")]

        self.pitch = 4.85 + 1.85 * self.nx     # pSD width, rows abut on pSD
        self.columns = self.count + 2
        self.span = (self.origin(1) - 2.65, self.origin(self.count) + 1.85 * self.nx + 0.8)
        self.mid = snap((self.origin(1) + self.origin(self.count) + 1.85 * self.nx - 1.85) / 2)
        self.right = self.origin(self.columns - 1) + 1.85 * self.nx + 3.5

        # heights in the upper half
        w, l = self.degeneration
        bottom = math.ceil((RESISTOR_Y + l + 0.5) * 10) / 10
        self.rail_a = (bottom, bottom + RAIL_A_H)
        self.base_far = (self.rail_a[1] + 3.0, self.rail_a[1] + 3.0 + BASE_H)
        self.base_near = (self.base_far[1] + 3.5, self.base_far[1] + 3.5 + BASE_H)
        self.row_ce = self.base_near[1] + 1.8
        self.rail_b = (self.row_ce + 3.0, self.row_ce + 3.0 + RAIL_B_H)
        top = self.rail_b[1]
        self.tie = (top + 1.35, top + 2.35)
        self.mid_near = (top + 1.4, top + 2.2)
        self.mid_far = (top + 4.2, top + 5.0)
        self.row_cc = top + 7.25
        self.casc = (self.row_cc - 1.45, self.row_cc - 0.85)
        self.col_near = (self.row_cc + 2.4, self.row_cc + 2.4 + COLLECT_H)
        self.col_far = (self.col_near[1] + 3.5, self.col_near[1] + 3.5 + COLLECT_H)
        self.top = self.col_far[1]

        self.current = UNIT_CURRENT * self.nx
        self.bound = 0.1 * (VT / self.current + self.count * (RPPD_SHEET * l / w + 2 * RPPD_HEAD / w))

    def origin(self, column):
        return 3.35 + column * self.pitch

    def strip(self, column):
        """Left and right edge of the base strip."""
        x = self.origin(column)
        return x - 0.975, x + 1.85 * self.nx - 0.875

    def lanes(self, column):
        """Core, emitter plate, base pad, cascode base pad and midpoint stub of a column."""
        x = self.origin(column)
        core = (x - 0.925, x + 1.85 * self.nx - 0.925)
        plate = (x - 2.65, x + 1.85 * self.nx + 0.8)
        return core, plate, (x - 0.975, x + 0.5), (x - 0.975, x - 0.175), (x + 0.125, min(core[1], x + 1.125))


def side_pair(deck, what, found):
    """The one size of an optional element drawn once a side, or None."""
    if len(set(found)) > 1 or len(found) not in (0, 2):
        sys.exit(f"{deck}: the {what} must be one element on each side, of one size")
    return found[0] if found else None


def spine(name, width=SPINE_W):
    centre = LEFT_SPINES[name]
    return (centre - width / 2, centre + width / 2)


def side_bus(letter, near, far):
    """Rails of one side in block coordinates, upper half then lower half."""
    upper = near if letter == "p" else far
    lower = far if letter == "p" else near
    return upper, flipped(lower)


def dummy(half, stage, column, y, tie_y):
    """A dummy with every terminal on the tie strip."""
    left, right = stage.strip(column)
    half.via(1, 2, left, y - 1.26, right, y - 1.04)
    half.via(1, 2, left + 0.05, y + 1.02, right - 0.05, y + 1.46)
    half.metal(2, left, y - 1.26, right, y + 1.46)
    centre = (left + right) / 2
    if tie_y > y:
        half.metal(1, centre - 0.5, y + 1.46, centre + 0.5, tie_y + 0.5)
    else:
        half.metal(1, centre - 0.5, tie_y - 0.5, centre + 0.5, y - 1.26)


# ------------------------------------------------------------------------------
# One half
# ------------------------------------------------------------------------------
def cascode_half(half, stage, paths):
    s = stage
    own = half.base
    other_letter = other(own)
    row, row_cc = s.row_ce, s.row_cc
    places = {True: [], False: []}

    for column in range(s.columns):
        x = s.origin(column)
        half.place("npn13G2", {"Nx": s.nx}, x, row)
        half.place("npn13G2", {"Nx": s.nx}, x, row_cc)
        if column in (0, s.columns - 1):
            dummy(half, s, column, row, s.tie[0])
            dummy(half, s, column, row_cc, s.tie[1])
            continue

        near = column % 2 == 1
        core, plate, base, cascode_base, mid = s.lanes(column)
        if not near:
            base = s.strip(column)
        places[near].append(x)
        path = {"emitter": [], "base": [], "collector": []}

        # base, own side to the near rail and the other side under it to the far rail
        rail = s.base_near if near else s.base_far
        half.via(1, 2, base[0], row - 1.26, base[1], row - 1.04)
        half.metal(2, base[0], rail[0], base[1], row - 1.04)
        half.via(2, 5, base[0], rail[0], base[1], rail[1])
        path["base"] += [(through(1, 2, base[0], 0, base[1], 0.22), 1),
                         (along(2, 2, row - 1.15 - sum(rail) / 2, base[1] - base[0]), 1),
                         (through(2, 5, base[0], rail[0], base[1], rail[1]), 1)]

        # emitter plate, own side down to rail A past both base rails, other side up to rail B
        half.metal(2, plate[0], row - 0.785, plate[1], row + 0.77)
        if near:
            straps = [(plate[0], base[0] - 0.3), (base[1] + 0.3, plate[1])]
            for left, right in straps:
                half.metal(2, left, s.rail_a[1], right, row - 0.785)
            width = sum(right - left for left, right in straps)
            path["emitter"].append((along(2, 2, row - sum(s.rail_a) / 2, width), 1))
        else:
            half.metal(2, plate[0], row + 0.77, plate[1], s.rail_b[0])
            path["emitter"].append((along(2, 2, sum(s.rail_b) / 2 - row, plate[1] - plate[0]), 1))

        # midpoint, under rail B on Metal1, then up into the cascode emitter
        top = s.rail_b[1]
        half.metal(1, mid[0], row + 1.02, mid[1], top + 0.95)
        half.via(1, 2, mid[0], top + 0.35, mid[1], top + 0.95)
        half.metal(2, mid[0], top + 0.35, mid[1], row_cc - 0.6)
        bus = s.mid_near if near else s.mid_far
        half.via(2, 3, mid[0], bus[0] + 0.1, mid[1], bus[1] - 0.1)

        # cascode base
        half.via(1, 3, cascode_base[0], row_cc - 1.26, cascode_base[1], row_cc - 1.04)

        # collector, own side straight into the near rail, the other side under it to the far rail
        half.metal(1, core[0], row_cc + 1.02, core[1], row_cc + 1.8)
        if near:
            half.via(1, 2, core[0], row_cc + 1.02, core[1], row_cc + 1.8)
            half.metal(2, core[0], row_cc + 1.02, core[1], s.col_near[1])
            half.via(2, 5, core[0], s.col_near[0], core[1], s.col_near[1])
            path["collector"] += [(through(1, 2, core[0], row_cc + 1.02, core[1], row_cc + 1.8), 1),
                                  (along(2, 2, sum(s.col_near) / 2 - row_cc - 1.4, core[1] - core[0]), 1),
                                  (through(2, 5, core[0], s.col_near[0], core[1], s.col_near[1]), 1)]
        else:
            dip = (core[0], core[0] + 1.0)
            half.metal(1, dip[0], row_cc + 1.8, dip[1], s.col_far[1])
            half.via(1, 5, dip[0], s.col_far[0], dip[1], s.col_far[1])
            path["collector"] += [(along(1, 1, sum(s.col_far) / 2 - row_cc - 1.4, dip[1] - dip[0]), 1),
                                  (through(1, 5, dip[0], s.col_far[0], dip[1], s.col_far[1]), 1)]
        side = own if near else other_letter
        paths.append((f"{side} column {column} {'upper' if half.sign > 0 else 'lower'}", x, near, path))

    # stacked rails along the rows
    x1, x2 = s.span
    for rail in (s.rail_a, s.rail_b):
        half.via(2, 5, x1, rail[0], x2, rail[1])
    for rail in (s.base_near, s.base_far, s.col_near, s.col_far):
        half.metal(5, x1, rail[0], x2, rail[1])
    for bus, letter in ((s.mid_near, own), (s.mid_far, other_letter)):
        half.metal(3, spine(f"mid_{letter}")[0], bus[0], x2, bus[1])
    half.metal(3, spine("casc")[0], s.casc[0], x2, s.casc[1])

    # substrate tie between the rows
    half.place("ptap1", {"w": f"{snap(s.right - GND_SPINE[0])}u", "l": "1u"}, GND_SPINE[0], s.tie[0])

    # degeneration, gnd head toward the axis, far head under rail A
    w, l = s.degeneration
    _, emit = resistor_placed(half, "rppd", w, l, s.mid - w / 2, RESISTOR_Y)
    head = (emit.left, emit.right)
    half.metal(1, head[0], min(abs(emit.bottom), abs(emit.top)), head[1], s.rail_a[1])
    half.via(1, 2, head[0], s.rail_a[0], head[1], s.rail_a[1])
    stack = through(1, 5, head[0], s.rail_a[0], head[1], s.rail_a[1])

    # bridge from this half's rail B to the other half's rail A
    bridge = sorted(s.mid - half.sign * offset for offset in BRIDGE)
    foot = (max(x1, s.mid + FOOT[0]), s.mid + FOOT[1])
    half.via(5, 6, foot[0], s.rail_b[0], foot[1], s.rail_b[1])
    half.metal(6, bridge[0], -s.rail_a[1], bridge[1], s.rail_b[1])
    half.via(5, 6, bridge[0], -s.rail_a[1], bridge[1], -s.rail_a[0])
    crossing = [through(2, 6, foot[0], s.rail_b[0], foot[1], s.rail_b[1]),
                along(6, 6, sum(s.rail_b) / 2 + sum(s.rail_a) / 2, bridge[1] - bridge[0]),
                through(2, 6, bridge[0], s.rail_a[0], bridge[1], s.rail_a[1])]
    return places, head, stack, crossing, foot


# ------------------------------------------------------------------------------
# Spines, feeds and the collector element
# ------------------------------------------------------------------------------
def riders(paths, letter, near):
    """Places of one side's devices on one rail, the near rail of its own half."""
    return [x for device, x, on_near, _ in paths if device[0] == letter and on_near == near]


def base_spines(drawing, stage, paths):
    """Base rails joined across the axis left of the middle, ports at the left edge."""
    s = stage
    for letter, sign in (("p", 1), ("n", -1)):
        x1, x2 = (s.mid + offset for offset in BASE_X[letter])
        levels = {True: sign * sum(s.base_near) / 2, False: -sign * sum(s.base_far) / 2}
        drawing.metal(6, x1, min(levels.values()) - BASE_H / 2, x2, max(levels.values()) + BASE_H / 2)
        near, far = levels[True], levels[False]
        foot = (max(s.span[0], x1 - BASE_FOOT), x2)
        drawing.via(5, 6, foot[0], near - BASE_H / 2, foot[1], near + BASE_H / 2)
        drawing.via(5, 6, x1, far - BASE_H / 2, x2, far + BASE_H / 2)
        start = base_stopper(drawing, stage, near) if s.stopper else GND_SPINE[0]
        drawing.metal(6, start, near - BASE_H / 2, x2, near + BASE_H / 2)
        drawing.label(6, GND_SPINE[0] + 0.5, near, f"base_{letter}")

        landings = {True: through(5, 6, *foot, 0, BASE_H), False: through(5, 6, x1, 0, x2, BASE_H)}
        feed = along(6, 6, x2 - start, BASE_H)
        for device, place, on_near, path in paths:
            if device[0] != letter:
                continue
            ridden = riders(paths, letter, on_near)
            start = foot[0] if on_near else x1
            path["base"] += [(rail_shares(ridden, start, x2, 5, 5, BASE_H)[place], 1), (landings[on_near], len(ridden)),
                             (feed, s.count)]
            if not on_near:
                path["base"].append((along(6, 6, abs(near - far), x2 - x1), len(ridden)))


def base_stopper(drawing, stage, near):
    """An rsil turned across the base feed at the left edge; returns where the feed starts.

    The port plate on TopMetal1 runs from the edge to the resistor's outer head
    and the feed on from its inner head, each head lifted on a Metal5 pad
    with TopVia1 away from the body.
    """
    w, l = stage.stopper
    cell = drawing.pcell("rsil", {"w": f"{w}u", "l": f"{l}u", "b": 0})
    x = snap(GND_SPINE[1] + 2.83 + l)         # inner head's outer edge, less 0.07
    y = snap(near - w / 2)
    turn = pya.DCplxTrans(1, 90, False, x, y)
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    outer, inner = sorted(Placed(drawing, cell, turn).boxes(METALS[1]), key=lambda box: box.left)
    low, high = y + 0.02, y + w - 0.02
    for head, pad in ((outer, (outer.left - 1.6, outer.right)), (inner, (inner.left, inner.right + 1.7))):
        drawing.via(1, 5, head.left, low, head.right, high)
        drawing.metal(5, pad[0], low, pad[1], high)
    drawing.via(5, 6, outer.left - 1.6, near - BASE_H / 2, outer.left, near + BASE_H / 2)
    drawing.via(5, 6, inner.right, near - BASE_H / 2, inner.right + 1.7, near + BASE_H / 2)
    drawing.metal(6, GND_SPINE[0], near - BASE_H / 2, outer.right, near + BASE_H / 2)
    return inner.left


def collector_load(drawing, stage):
    """The element across the collectors at the right edge; returns the port's distance from the axis."""
    end = stage.right + 3.0
    if stage.damper is not None:
        return collector_dampers(drawing, stage, end)
    if stage.load is None:
        return end, 3.2
    model, (w, l) = stage.load
    x = end - 3.0
    if model == "rppd":
        low, high = rppd(drawing, w, l, x - (w - 3.0) / 2, -l / 2)
        for head, sign in ((high, 1), (low, -1)):
            inner, outer = sorted((abs(head.bottom), abs(head.top)))
            drawing.via(1, 5, head.left, sign * inner, head.right, sign * outer)
            drawing.metal(5, head.left, sign * inner, head.right, sign * 4.7)
            drawing.via(5, 6, x, sign * 3.2, end, sign * 4.7)
        return end, 3.2

    # top plate on TopMetal1 to col_p, bottom plate up to col_n
    plate, top = cmim_placed(drawing, w, l, x - 1.0, -l / 2)
    reach = snap(top.top + 1.64)
    drawing.metal(6, min(x, top.left), -reach, end, top.top)
    drawing.metal(5, plate.left, plate.top - 1.0, plate.right, reach + 1.5)
    drawing.via(5, 6, x, reach, end, reach + 1.5)
    return end, reach


def collector_dampers(drawing, stage, end):
    """One resistor from each collector port to vcc, the vcc heads joined on the axis.

    The upper resistor meets the port above the axis and the lower one the port
    under it; their inner heads join across the axis and reach vcc over a
    Metal3 line to the vcc island of the decoupling row (cascode_supply).
    """
    model, (w, l) = stage.damper
    x = end - 3.0 - (w - 3.0) / 2
    gap = 0.95                                # body start from the axis
    inner = []
    for sign in (1, -1):
        device = drawing.place(model, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, gap if sign > 0 else -gap - l)
        heads = sorted(device.boxes(METALS[1]), key=lambda box: abs(box.center().y))
        near, outer = heads[0], heads[-1]
        inner.append(near)
        inner_y, outer_y = sorted((abs(outer.bottom), abs(outer.top)))
        drawing.via(1, 5, outer.left, sign * inner_y, outer.right, sign * outer_y)
        drawing.metal(5, outer.left, min(sign * inner_y, sign * 4.7), outer.right, max(sign * inner_y, sign * 4.7))
        drawing.via(5, 6, end - 3.0, sign * 3.2, end, sign * 4.7)
    # inner heads, joined across the axis on Metal1 and up to Metal3
    reach = min(max(abs(box.bottom), abs(box.top)) for box in inner)
    left, right = inner[0].left, inner[0].right
    drawing.metal(1, left, -reach, right, reach)
    drawing.via(1, 3, left, -reach, right, reach)
    stage.damper_join = (left, reach)         # cascode_supply runs vcc to it
    return end, 3.2


def collector_spines(drawing, stage, paths, end, reach):
    """Collector rails joined right of the middle, fed to the right edge."""
    s = stage
    for letter, sign in (("p", 1), ("n", -1)):
        x1, x2 = (s.mid + offset for offset in COLLECT_X[letter])
        levels = {True: sign * sum(s.col_near) / 2, False: -sign * sum(s.col_far) / 2}
        drawing.metal(6, x1, min(levels.values()) - COLLECT_H / 2, x2, max(levels.values()) + COLLECT_H / 2)
        foot = (x2 - COLLECT_FOOT, x2) if letter == "p" else (x1, min(x1 + COLLECT_FOOT, s.span[1]))
        for y in levels.values():
            drawing.via(5, 6, foot[0], y - COLLECT_H / 2, foot[1], y + COLLECT_H / 2)

        # feed along the far rail to the edge, then in toward the axis
        far, port = levels[False], -sign * reach
        drawing.metal(6, x1, far - COLLECT_H / 2, end, far + COLLECT_H / 2)
        drawing.metal(6, end - 3.0, min(far, port), end, max(far, port))
        drawing.label(6, end - 1.5, port - sign * 0.5, f"col_{letter}")

        landing = through(5, 6, foot[0], 0, foot[1], COLLECT_H)
        feed = along(6, 6, end - x1 + abs(far - port), COLLECT_H)
        for device, place, on_near, path in paths:
            if device[0] != letter:
                continue
            ridden = riders(paths, letter, on_near)
            path["collector"] += [(rail_shares(ridden, *foot, 5, 5, COLLECT_H)[place], 1), (landing, len(ridden)),
                                  (feed, s.count)]
            if on_near:
                path["collector"].append((along(6, 6, abs(levels[True] - levels[False]), x2 - x1), len(ridden)))


def cascode_spines(drawing, stage):
    """Join the two halves' midpoints and casc on the left spines."""
    s = stage
    for name, centre in LEFT_SPINES.items():
        x1, x2 = centre - SPINE_W / 2, centre + SPINE_W / 2
        if name == "casc":
            rails = [s.casc, flipped(s.casc)]
        else:
            rails = side_bus(name[-1], s.mid_near, s.mid_far)
        for rail in rails:
            drawing.via(3, 4, x1, rail[0], x2, rail[1])
        top = max(rail[1] for rail in rails)
        bottom = min(rail[0] for rail in rails)
        drawing.metal(4, x1, bottom, x2, top)
        if name != "casc":
            drawing.label(4, centre, (top + bottom) / 2, name)


def ground_plate(drawing, stage):
    """gnd heads of both rppd joined across the axis, the port in their middle."""
    s = stage
    w, _ = s.degeneration
    x1, x2 = s.mid - w / 2 - 0.2, s.mid + w / 2 + 0.2
    reach = RESISTOR_Y - 0.13
    drawing.metal(1, x1, -reach, x2, reach)
    drawing.via(1, 5, x1 + 0.2, -(RESISTOR_Y - 0.5), x2 - 0.2, RESISTOR_Y - 0.5)
    drawing.label(1, s.mid, 0, "gnd")
    drawing.metal(1, GND_SPINE[0], -0.4, x1, 0.4)
    return along(1, 5, w / 4, 2 * reach)


def cascode_supply(drawing, stage):
    """Bleeders, decoupling, ties and the ports of the lower edge."""
    s = stage
    bleed_y = (-s.top - 2.8, -s.top - 5.4)
    cap_y = bleed_y[1] - 5.4 - max(l for _, l in s.decoupling)
    edge = cap_y - 4.1
    sides = [w for w, _ in s.decoupling]
    cap_x = [GND_SPINE[1] + 1.4]
    for side in sides[:-1]:
        cap_x.append(cap_x[-1] + side + CAP_GAP[1] + 1.2)

    # bleeders, left strip on the midpoint, right strip on gnd
    bars = []
    for letter, y in zip("pn", bleed_y):
        active, strips, gate = mos(drawing, "n", 0.3, 20, 1, BLEED_X, y)
        x1, x2 = spine(f"mid_{letter}")
        drawing.metal(1, x1, active.bottom, strips[0].right, active.top)
        drawing.via(1, 4, x1, active.bottom, x2, active.top)
        rails = side_bus(letter, s.mid_near, s.mid_far)
        drawing.metal(4, x1, active.bottom, x2, min(rail[0] for rail in rails))
        drawing.metal(1, strips[-1].left, active.bottom, BLEED_X + 22.0, active.top)
        bars.append(gate)
    ptap(drawing, BLEED_X + 21.5, bleed_y[1] - 1.0, BLEED_X + 23.5, bleed_y[0] + 1.3)
    drawing.via(1, 2, BLEED_X + 21.5, bleed_y[0] + 1.6, BLEED_X + 23.5, bleed_y[0] + 2.2)
    drawing.metal(2, GND_SPINE[0], bleed_y[0] + 1.6, BLEED_X + 23.5, bleed_y[0] + 2.2)
    drawing.metal(1, BLEED_X + 21.5, bleed_y[0] + 0.8, BLEED_X + 23.5, bleed_y[0] + 2.2)

    # pdh joins the gate bars and runs down the first gap
    gap = (cap_x[0] + sides[0] + CAP_GAP[0], cap_x[0] + sides[0] + CAP_GAP[1])
    for gate in bars:
        drawing.via(1, 3, gap[0], gate.bottom, gap[1], gate.top)
    drawing.metal(3, gap[0], edge, gap[1], bars[0].top)
    drawing.label(3, sum(gap) / 2, edge + 0.4, "pdh")

    # decoupling, top plates on islands over the upper edge
    islands = []
    plates = []
    for x, (w, l) in zip(cap_x, s.decoupling):
        plate, _ = cmim_placed(drawing, w, l, x, cap_y)
        plates.append(plate)
        y = plate.top + 0.6
        island = x + 2.0 if x == cap_x[0] else x + w - 4.0
        drawing.metal(6, island, plate.top - 2.0, island + 3.0, y + 2.8)
        drawing.via(3, 6, island, y, island + 3.0, y + 2.8)
        islands.append((island, y))

    # tap at the interstage edge
    x, y = islands[0]
    drawing.label(4, x + 1.5, y + 1.4, "tap")

    # casc from its spine over to its island, then down the second gap
    x, y = islands[1]
    x1, x2 = spine("casc")
    drawing.metal(4, x1, y, x + 3.0, y + 2.8)
    drawing.metal(4, x1, y, x2, -s.casc[0])
    gap = (cap_x[1] + sides[1] + CAP_GAP[0], cap_x[1] + sides[1] + CAP_GAP[1])
    drawing.metal(3, x, y, gap[1], y + 2.8)
    drawing.metal(3, gap[0], edge, gap[1], y + 2.8)
    drawing.label(3, sum(gap) / 2, edge + 0.4, "casc")

    # vcc up the right side to the collector dampers, along the axis to their join
    x, y = islands[2]
    if s.damper is not None:
        join, reach = s.damper_join
        drawing.metal(3, x, y, x + 3.0, reach)
        drawing.metal(3, join, -reach, x + 3.0, reach)

    # vcc down the right side
    right = (cap_x[2] + sides[2] + CAP_GAP[0], cap_x[2] + sides[2] + CAP_GAP[1])
    drawing.metal(3, x, y, right[1], y + 2.8)
    drawing.metal(3, right[0], edge, right[1], y + 2.8)
    drawing.label(3, sum(right) / 2, edge + 0.4, "vcc")

    # collector feed, an rppd from the vcc lane with its port at the lower edge
    if s.feed is not None:
        w, l = s.feed
        x = right[1] + 1.5
        low, high = rppd(drawing, w, l, x, edge + 3.0)
        drawing.via(1, 3, high.left, high.bottom, high.right, high.top)
        drawing.metal(3, right[0], high.bottom, high.right, high.top)
        drawing.via(1, 3, low.left, low.bottom, low.right, low.top)
        drawing.metal(3, low.right - 3.0, edge, low.right, low.top)
        drawing.label(3, low.right - 1.5, edge + 0.4, "feed")

    # bottom plates to the tie strip under the capacitors
    bottom = cap_y - 3.1
    drawing.metal(5, plates[0].left, plates[0].bottom, plates[-1].right, plates[0].bottom + 0.7)
    ptap(drawing, GND_SPINE[0], bottom, plates[-1].right, bottom + 1.4)
    for plate in plates:
        for x in range(1, int(plate.width()) - 1, 12):
            drawing.via(1, 5, plate.left + x, bottom + 0.2, plate.left + x + 3.0, plate.bottom + 0.5)

    # gnd spine joins every tie and the axis strip
    drawing.via(1, 2, GND_SPINE[0], bottom + 0.2, GND_SPINE[1], s.tie[1])


def cmim_placed(drawing, w, l, x, y):
    """A MIM capacitor of any shape; returns its Metal5 and TopMetal1 plates."""
    device = drawing.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return device.boxes(METALS[5])[0], device.boxes(METALS[6])[0]


def cascode_block(stage):
    drawing = Drawing(stage.name)
    paths, halves = [], {}
    for sign in (1, -1):
        half = Half(drawing, sign)
        halves[half.base] = cascode_half(half, stage, paths)
        half.label(2, stage.mid, sum(stage.rail_a) / 2, f"emit_{half.base}")
    base_spines(drawing, stage, paths)
    collector_spines(drawing, stage, paths, *collector_load(drawing, stage))
    cascode_spines(drawing, stage)
    spreading = ground_plate(drawing, stage)
    cascode_supply(drawing, stage)

    # emitters: rail A to the rppd, or rail B, a bridge and the other half's rail A
    for device, place, near, path in paths:
        places, head, stack, crossing, foot = halves["p" if device.endswith("upper") else "n"]
        ridden = places[near]
        if near:
            path["emitter"].append((rail_shares(ridden, *head, 2, 5, RAIL_A_H)[place], 1))
        else:
            path["emitter"].append((rail_shares(ridden, *foot, 2, 5, RAIL_B_H)[place], 1))
            path["emitter"] += [(ohms, len(ridden)) for ohms in crossing]
        path["emitter"] += [(stack, stage.count), (spreading, stage.count)]

    paths.sort(key=lambda one: (one[0][0], one[1]))
    report(stage.name, [(device, path) for device, _, _, path in paths], stage.bound)
    return drawing


@block
def rodex_gain():
    return cascode_block(Stage("rodex_gain", "gain.sp"))


@block
def rodex_output():
    return cascode_block(Stage("rodex_output", "output.sp"))


# ------------------------------------------------------------------------------
# rodex_bias
# ------------------------------------------------------------------------------
# Four reference columns sit in a row between two dummy columns. Each column
# holds its emitter switch at the bottom, as four rows of 25 fingers, the
# emitter copy above it and the npn13G2 on top. The control devices lie in
# one row above the reference, and the resistors and the kick capacitor in a
# row above a channel of Metal3 tracks, one a net. Terminals below the
# channel reach their track by a Metal4 drop, those above it on Metal5, so
# the two sets may cross. Pad pins leave at the west edge, stage lines at the
# north edge. The reference buses run on east of both rows, so the refcol
# and refbase drops, the divider legs and the north risers stand clear of the
# rows' own drops. Resistor sizes are read from circuit/bias.sp, so a retrim
# needs no edit here.
BIAS_UNITS  = 4          # reference columns
BIAS_PITCH  = 25.5       # column pitch
BIAS_ROWS   = 4          # switch rows a column
BIAS_ROW    = 11.8       # switch row pitch
BIAS_SW_Y   = 0.0        # lowest switch row, active bottom
BIAS_RE_Y   = BIAS_SW_Y + (BIAS_ROWS - 1) * BIAS_ROW + 12.0
BIAS_NPN_Y  = BIAS_RE_Y + 12.1
BIAS_DEV_Y  = BIAS_NPN_Y + 8.0
BIAS_WEST   = -3.0
BIAS_TRACKS = ["gnd", "vccb", "iref", "pd", "en", "pdf", "engate", "hold", "pdh",
               "feed_gate", "tap1", "tap2", "tap3", "tap3ref", "refcol", "refbase",
               "casc2", "casc3", "low2", "low3"]
BIAS_NORTH  = ["tap1", "tap2", "tap3", "casc2", "casc3", "feed_gate", "pdh"]
BIAS_PADS   = ["iref", "pd", "vccb"]
DROP        = 0.4        # drop width
BIAS_SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "bias.sp")


def bias_resistors(path=BIAS_SCHEMATIC):
    """Width and length in um of every resistor of circuit/bias.sp, by instance name."""
    sizes = {}
    with open(path) as schematic:
        for line in schematic:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("XR"):
                continue
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if not all(params.get(key, "").endswith("u") for key in ("w", "l")):
                raise ValueError(f"{path}: give {fields[0]} w and l in um")
            sizes[fields[0]] = (float(params["w"][:-1]), float(params["l"][:-1]))
    return sizes


class Channel:
    """Metal3 tracks, one a net, reached by drops kept apart from other nets."""

    def __init__(self, drawing, bottom):
        self.drawing = drawing
        self.y = {net: bottom + index * 1.3 for index, net in enumerate(BIAS_TRACKS)}
        self.top = bottom + len(BIAS_TRACKS) * 1.3
        self.span = {}
        self.drops = []

    def reach(self, net, x, y, width=DROP, level=4):
        """A drop on Metal(level) from a pad at (x, y) to the net's track."""
        track = self.y[net]
        low, high = sorted((y, track + 0.6))
        box = pya.DBox(x - width / 2, low, x + width / 2, high)
        landing = pya.DBox(x - width / 2, track, x + width / 2, track + 0.6)
        self.claim(net, (box if level == 4 else landing), 4)
        if level > 4:
            self.claim(net, box, level)
        self.drawing.metal(level, box.left, box.bottom, box.right, box.top)
        self.drawing.via(3, level, box.left, track, box.right, track + 0.6)
        left, right = self.span.get(net, (x, x))
        self.span[net] = (min(left, x - width / 2 - 0.3), max(right, x + width / 2 + 0.3))

    def clash(self, net, box, level):
        for other, taken, used in self.drops:
            near = used == level and box.enlarged(pya.DVector(0.25, 0.25)).overlaps(taken)
            if near and (other != net or not box.touches(taken)):
                return other, taken
        return None

    def claim(self, net, box, level):
        found = self.clash(net, box, level)
        if found and found[0] == net:
            # two landings of one net closer than the Metal4 space are bridged
            track = self.y[net]
            self.drawing.metal(level, min(box.left, found[1].left), track,
                               max(box.right, found[1].right), track + 0.6)
        elif found:
            raise ValueError(f"{net} drop at x={box.center().x} meets {found[0]} at {found[1]}")
        self.drops.append((net, box, level))

    def pad_on(self, net, x1, x2, y1, y2, up=5):
        """A pad on a Metal1 head from x1 toward x2, at the first place whose drop is clear."""
        step = 0.1 if x2 > x1 else -0.1
        for index in range(int(abs(x2 - x1) / 0.1) + 1):
            x = x1 + index * step
            track = self.y[net]
            landing = pya.DBox(x - DROP / 2, track, x + DROP / 2, track + 0.6)
            if not self.clash(net, landing, 4):
                self.pad(net, 1, x, y1, y2, up=up)
                return
        raise ValueError(f"no clear place for {net} between {x1} and {x2}")

    def pad(self, net, level, x, y1, y2, up=4):
        """A via stack between Metal(level) and Metal(up) over a pad, then its drop."""
        self.drawing.via(min(level, up), max(level, up), x - DROP / 2, y1, x + DROP / 2, y2)
        self.reach(net, x, (y1 + y2) / 2, level=up)

    def finish(self, north_top, north_x):
        """North risers from north_x, then every track over the span of its drops."""
        for index, net in enumerate(BIAS_NORTH):
            x = north_x + index * 2.0
            self.reach(net, x, north_top, width=0.6)
            self.drawing.label(4, x, north_top - 0.3, net)
        for net, (left, right) in self.span.items():
            y = self.y[net]
            if net in BIAS_PADS:
                left = BIAS_WEST
                self.drawing.label(3, BIAS_WEST + 0.3, y + 0.3, net)
            self.drawing.metal(3, left, y, right, y + 0.6)



def bias_device(drawing, channel, kind, w, l, ng, x, nets):
    """A control MOS at active left x, its gate and drain dropped to the channel.

    nets gives gate, drain and source; a gnd or vccb source joins the tie strip
    above. Returns the right edge of the active area.
    """
    gate_net, drain_net, source_net = nets
    tie_y = BIAS_DEV_Y + 11.14
    if w / ng >= 4.0 and ng > 1:
        source, drain, gate = mos_wired(drawing, kind, w, l, ng, x, BIAS_DEV_Y)
        active = pya.DBox(source.left - 0.07, BIAS_DEV_Y, source.right + 0.07, BIAS_DEV_Y + w / ng)
        channel.pad(drain_net, 2, drain.center().x, drain.bottom, drain.top)
        drawing.metal(1, source.left, source.bottom, source.right, tie_y + 0.5)
    else:
        active, strips, gate = mos(drawing, kind, w, l, ng, x, BIAS_DEV_Y)
        source, drain = strips[0], strips[1]
        top = active.top + 0.3
        channel.pad(drain_net, 1, drain.center().x, top, top + 0.6)
        drawing.metal(1, drain.left, drain.top, drain.right, top + 0.3)
        if source_net in ("gnd", "vccb"):
            drawing.metal(1, source.left, source.top, source.right, tie_y + 0.5)
        else:
            channel.pad(source_net, 1, source.center().x, top, top + 0.6)
            drawing.metal(1, source.left, source.top, source.right, top + 0.3)

    # gate pad to the left of the device
    pad = active.left - 0.9
    drawing.metal(1, pad - 0.2, gate.bottom, gate.left, gate.top)
    channel.pad(gate_net, 1, pad, active.bottom - 0.9, active.bottom - 0.24)
    return active.right


def bias_column(drawing, column, copy):
    """One reference column: switch rows, emitter copy (w, l), npn13G2 and tie strip."""
    x = column * BIAS_PITCH
    centre = x + 12.525
    dummy = column in (0, BIAS_UNITS + 1)
    ptap(drawing, x, BIAS_SW_Y - 3.8, x + 1.0, BIAS_NPN_Y + 3.8)
    drawing.place("npn13G2", {"Nx": 1}, centre, BIAS_NPN_Y)
    y = BIAS_NPN_Y

    # dummies, every terminal on gnd
    if dummy:
        drawing.via(1, 2, centre - 0.975, y - 1.26, centre + 0.975, y - 1.02)
        drawing.via(1, 2, centre - 0.925, y + 1.02, centre + 0.925, y + 1.46)
        drawing.metal(2, centre - 0.975, y - 1.26, centre + 0.975, y + 1.46)
        drawing.metal(1, x + 0.5, y - 1.26, centre - 0.975, y - 1.02)
        return

    # collector up to refcol, base down to refbase
    drawing.via(1, 2, centre - 0.925, y + 1.02, centre + 0.925, y + 1.46)
    drawing.metal(2, centre - 0.4, y + 1.02, centre + 0.4, y + 5.1)
    drawing.via(2, 3, centre - 0.4, y + 4.5, centre + 0.4, y + 5.1)
    drawing.metal(1, centre + 0.975, y - 1.26, centre + 2.6, y - 1.02)
    drawing.via(1, 2, centre + 1.7, y - 1.5, centre + 2.6, y - 0.8)
    drawing.metal(2, centre + 1.7, y - 4.6, centre + 2.6, y - 0.8)
    drawing.via(2, 3, centre + 1.7, y - 4.6, centre + 2.6, y - 4.0)

    # emitter copy, emitter on its upper head
    low, high = rppd(drawing, copy[0], copy[1], centre - copy[0] / 2, BIAS_RE_Y)
    drawing.via(1, 2, centre - 0.4, high.bottom, centre + 0.4, high.top)
    drawing.metal(2, centre - 0.3, high.bottom, centre + 0.3, y)
    drawing.via(1, 3, centre - 0.5, low.bottom, centre + 0.5, low.top)

    # emitter switch rows, drains on one Metal3 strap to the copy
    active_left = x + 2.0
    spine = active_left + 21.05 + 0.5
    for row in range(BIAS_ROWS):
        row_y = BIAS_SW_Y + row * BIAS_ROW
        source, drain, gate = mos_wired(drawing, "n", 250, 0.45, 25, active_left, row_y)
        drawing.via(2, 3, centre - 0.5, drain.bottom, centre + 0.5, drain.top)
        drawing.metal(1, x + 0.5, source.bottom, source.left, source.top)
        drawing.metal(1, gate.left, gate.bottom, spine + 0.6, gate.top)
        drawing.via(1, 2, spine, gate.bottom - 0.03, spine + 0.6, gate.top + 0.03)
    drawing.metal(3, centre - 0.5, BIAS_SW_Y + 4.0, centre + 0.5, low.top)
    drawing.metal(2, spine, BIAS_SW_Y - 2.6, spine + 0.6, gate.top + 0.03)
    drawing.via(2, 3, spine, BIAS_SW_Y - 2.6, spine + 0.6, BIAS_SW_Y - 2.0)
    drawing.box(TGO, active_left - 0.34, BIAS_SW_Y - 0.88, active_left + 21.39,
                BIAS_SW_Y + (BIAS_ROWS - 1) * BIAS_ROW + 10.52)


@block
def rodex_bias():
    sizes = bias_resistors()
    drawing = Drawing("rodex_bias")
    for column in range(BIAS_UNITS + 2):
        unit = 1 <= column <= BIAS_UNITS
        bias_column(drawing, column, sizes[f"XRe{column}"] if unit else None)
    last = (BIAS_UNITS + 1) * BIAS_PITCH
    y = BIAS_NPN_Y

    # gnd rail under the columns, engate bus above it
    drawing.metal(1, BIAS_WEST, BIAS_SW_Y - 4.0, last + 1.0, BIAS_SW_Y - 3.0)
    drawing.label(1, BIAS_WEST + 0.3, BIAS_SW_Y - 3.5, "gnd")
    drawing.metal(3, 2.5, BIAS_SW_Y - 2.6, BIAS_UNITS * BIAS_PITCH + 24.15, BIAS_SW_Y - 2.0)

    channel = Channel(drawing, BIAS_DEV_Y + 13.2)
    channel.reach("engate", 3.0, BIAS_SW_Y - 2.3)
    drawing.via(3, 4, 2.8, BIAS_SW_Y - 2.6, 3.2, BIAS_SW_Y - 2.0)

    # control row, NMOS then PMOS
    devices_n = [(40, 0.45, 4, ("en", "low2", "gnd")),
                 (40, 0.45, 4, ("en", "low3", "gnd")),
                 (40, 0.45, 4, ("pd", "en", "gnd")),
                 (20, 0.45, 2, ("en", "pdf", "gnd")),
                 (80, 0.45, 8, ("pdf", "engate", "gnd")),
                 (100, 0.45, 10, ("pdf", "iref", "gnd")),
                 (10, 0.45, 2, ("pdf", "tap1", "gnd")),
                 (10, 0.45, 2, ("pdf", "tap2", "gnd")),
                 (10, 0.45, 2, ("pdf", "tap3", "gnd")),
                 (4, 0.45, 1, ("en", "pdh", "gnd")),
                 (1.2, 0.9, 1, ("engate", "feed_gate", "gnd"))]
    devices_p = [(80, 0.45, 8, ("pd", "en", "vccb")),
                 (40, 0.45, 4, ("en", "pdf", "vccb")),
                 (160, 0.45, 16, ("pdf", "engate", "vccb")),
                 (160, 0.45, 16, ("en", "feed_gate", "vccb")),
                 (0.5, 0.45, 1, ("en", "hold", "vccb")),
                 (0.3, 80, 1, ("gnd", "pdh", "hold"))]
    tie_y = BIAS_DEV_Y + 11.14
    x = 5.0
    for w, l, ng, nets in devices_n:
        x = bias_device(drawing, channel, "n", w, l, ng, x, nets) + 3.0
    ptap(drawing, 0.0, tie_y, x - 1.0, tie_y + 1.0)
    drawing.metal(1, 0.07, y + 3.5, 0.93, tie_y + 0.5)
    channel.pad("gnd", 1, x - 1.5, tie_y + 0.2, tie_y + 0.8)
    well = x
    x += 2.0
    for w, l, ng, nets in devices_p:
        x = bias_device(drawing, channel, "p", w, l, ng, x, nets) + 3.0
    drawing.place("ntap1", {"w": f"{snap(x - well - 1.0)}u", "l": "1u"}, well + 0.5, tie_y)
    drawing.box(NWELL, well, BIAS_DEV_Y - 1.6, x - 0.5, tie_y + 1.3)
    channel.pad("vccb", 1, x - 43.0, tie_y + 0.2, tie_y + 0.8)
    east = x

    # resistor row above the channel
    row_y = channel.top + 3.0
    resistors = [("XRs3", "iref", "tap3ref"),
                 ("XRs1", "tap3ref", "refcol"),
                 ("XRbase", "iref", "refbase"),
                 ("XRb1", "refcol", "tap1"),
                 ("XRb2", "iref", "tap2"),
                 ("XRb3", "tap3ref", "tap3"),
                 ("XRu2", "vccb", "casc2"),
                 ("XRu3", "vccb", "casc3")]
    x = 6.0
    top = row_y
    for name, lower, upper in resistors:
        w, l = sizes[name]
        low, high = rppd(drawing, w, l, x, row_y)
        channel.pad_on(lower, x + 0.2, x + w / 2 - 0.5, low.bottom - 0.2, low.top)
        channel.pad_on(upper, x + w - 0.2, x + w / 2 + 0.5, high.bottom, high.top + 0.2)
        top = max(top, high.top + 0.8)
        x += w + 3.0

    # kick capacitor, pdf on the top plate
    plate, top_plate = cmim(drawing, 11.5, x + 0.6, row_y + 2.6)
    drawing.metal(5, plate.left + 1.0, row_y, plate.left + 2.0, plate.bottom)
    channel.reach("pdh", plate.left + 1.5, row_y + 0.5, level=5)
    pad_x = plate.right + 1.7
    drawing.metal(6, top_plate.right - 1.0, row_y + 3.4, pad_x + 1.0, row_y + 5.4)
    drawing.via(5, 6, pad_x - 1.0, row_y + 3.4, pad_x + 1.0, row_y + 5.4)
    channel.reach("pdf", pad_x, row_y + 4.4, level=5)
    x = pad_x + 4.0

    # pdh diodes beside it, one above the other, each with a tie strip above
    row = row_y + 1.0
    for index in range(2):
        active, strips, gate = mos(drawing, "n", 0.3, 20, 1, x, row)
        source, drain = strips
        pad_top = active.top + 0.3
        channel.pad("pdh", 1, drain.center().x, pad_top, pad_top + 0.6, up=5)
        drawing.metal(1, drain.left, drain.top, drain.right, pad_top + 0.3)
        drawing.metal(1, source.left, source.top, source.right, active.top + 1.64)
        drawing.metal(1, x - 1.1, gate.bottom, gate.left, gate.top)
        channel.pad("pdh", 1, x - 0.9, active.bottom - 0.9, active.bottom - 0.24, up=5)
        ptap(drawing, x - 1.5, active.top + 1.14, active.right + 1.5, active.top + 2.14)
        row = active.top + 3.8
    drawing.metal(1, active.right + 0.6, active.top + 1.4 - 3.5, active.right + 1.4, active.top + 1.64)
    channel.pad("gnd", 1, active.right + 1.0, active.top - 2.2, active.top - 1.6, up=5)
    east = max(east, active.right + 3.0, last)

    # reference buses out to their drops, east of both rows
    drawing.metal(3, BIAS_PITCH + 12.0, y + 4.5, east - 0.7, y + 5.1)
    drawing.metal(3, BIAS_PITCH + 13.0, y - 4.6, east + 0.3, y - 4.0)
    channel.pad("refcol", 3, east - 0.9, y + 4.5, y + 5.1)
    channel.pad("refbase", 3, east + 0.1, y - 4.6, y - 4.0)

    # cascode divider low legs, hung beside the columns
    for x, (name, upper, lower) in ((east + 2.5, ("XRl2", "casc2", "low2")),
                                    (east + 6.5, ("XRl3", "casc3", "low3"))):
        w, l = sizes[name]
        low, high = rppd(drawing, w, l, x, y - 5.0 - l)
        channel.pad(upper, 1, x + 0.2, high.bottom, high.top + 0.2)
        drawing.metal(1, low.left, low.bottom, x + w + 0.7, low.top)
        channel.pad(lower, 1, x + w + 0.5, low.bottom - 0.2, low.top)

    channel.finish(top, east + 10.5)
    return drawing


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
