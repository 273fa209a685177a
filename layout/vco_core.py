# Oscillator core layout

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Cut, size, space, enclosure below and above, for each metal from its own cut
CUTS = {
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met2": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.2, 0.2, 0.085, 0.065),
    "met4": ("via3", 0.2, 0.2, 0.09, 0.065),
    "met5": ("via4", 0.8, 0.8, 0.19, 0.31),
}
SMALLEST = {"li": 0.33, "met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5, "met5": 2.0}
SD = 0.29  # source or drain strip between two gates
STRIP_PITCH, STRIP_WIDTH = 4.8, 0.5
SPINE = (3.0, 5.0)


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Boxes in um in the top cell, moved by an offset and snapped to the 5 nm grid."""

    def __init__(self, cell, trans=db.DCplxTrans()):
        self.cell, self.trans = cell, trans

    def placed(self, x, y):
        return Canvas(self.cell, self.trans * db.DCplxTrans(x, y))

    def box(self, layer, x1, y1, x2, y2):
        box = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).insert(box)

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def label(self, layer, text, x, y):
        point = self.point(x, y)
        self.cell.shapes(self.cell.layout().layer(*TEXT[layer])).insert(db.DText(text, snap(point.x), snap(point.y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts in a box, at least one."""
        pitch = size + space
        nx, ny = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1), max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left, bottom = (x1 + x2 - (nx - 1) * pitch - size) / 2, (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Pads from low to high metal over one box, with as many cuts as fit."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for level in levels:
            grow = max(0, SMALLEST[level] - (x2 - x1)) / 2, max(0, SMALLEST[level] - (y2 - y1)) / 2
            self.box(level, x1 - grow[0], y1 - grow[1], x2 + grow[0], y2 + grow[1])
        for level in levels[1:]:
            cut, size, space, below, above = CUTS[level]
            margin = max(below, above)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def wire(self, layer, width, *points):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via1(c, x, y):
    c.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(c, x, y):
    c.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def tap(c, x1, y1, x2, y2, kind="p"):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        middle = (y1 + y2) / 2
        c.cuts("licon", x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085, 0.17, 0.19)
        c.box("li", x1 + 0.04, middle - 0.085, x2 - 0.04, middle + 0.085)
        c.cuts("mcon", x1 + 0.12, middle - 0.085, x2 - 0.12, middle + 0.085, 0.17, 0.19)
        c.box("met1", x1 + 0.06, middle - 0.145, x2 - 0.06, middle + 0.145)
    else:
        middle = (x1 + x2) / 2
        c.cuts("licon", middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12, 0.17, 0.19)
        c.box("li", middle - 0.085, y1 + 0.04, middle + 0.085, y2 - 0.04)
        c.cuts("mcon", middle - 0.085, y1 + 0.12, middle + 0.085, y2 - 0.12, 0.17, 0.19)
        c.box("met1", middle - 0.145, y1 + 0.06, middle + 0.145, y2 - 0.06)


def ring(c, x1, y1, x2, y2, kind="p", width=0.41):
    """Tap ring around the box."""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    implant = "psdm" if kind == "p" else "nsdm"
    for left, bottom, right, top in sides:
        c.box("tap", left, bottom, right, top)
    for layer, inset in (("li", 0.04), ("met1", 0.06)):
        c.box(layer, outer[0] + inset, outer[1] + inset, outer[2] - inset, y1 - inset)
        c.box(layer, outer[0] + inset, y2 + inset, outer[2] - inset, outer[3] - inset)
        c.box(layer, outer[0] + inset, outer[1] + inset, x1 - inset, outer[3] - inset)
        c.box(layer, x2 + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset)
    c.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y1 + 0.125)
    c.box(implant, outer[0] - 0.125, y2 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    c.box(implant, outer[0] - 0.125, y1, x1 + 0.125, y2)
    c.box(implant, x2 - 0.125, y1, outer[2] + 0.125, y2)
    middle = width / 2
    for along in ((x1, y1 - middle, x2, y1 - middle), (x1, y2 + middle, x2, y2 + middle)):
        for layer in ("licon", "mcon"):
            c.cuts(layer, along[0], along[1] - 0.085, along[2], along[3] + 0.085, 0.17, 0.19)
    for along in ((x1 - middle, y1, x1 - middle, y2), (x2 + middle, y1, x2 + middle, y2)):
        for layer in ("licon", "mcon"):
            c.cuts(layer, along[0] - 0.085, along[1], along[2] + 0.085, along[3], 0.17, 0.19)


class Mos:
    """Gate fingers over one diffusion; strips run down and gate heads up, each to its net's met2 bus.

    A gate of None is a dummy with a raised head of its own, which the caller ties.
    Kind "var" draws the accumulation varactor: gates over n+ tap in nwell, contacts 0.25 um from the gate.
    """

    def __init__(self, c, w, l, gates, strips, buses, kind="n", lvt=False, bus_height=0.3, gate_buses=None):
        gate_buses = gate_buses or buses
        sd = 0.67 if kind == "var" else SD
        self.pitch = l + sd
        self.length = len(gates) * self.pitch + sd
        self.strip_x = [i * self.pitch + sd / 2 for i in range(len(strips))]
        self.gate_x = [i * self.pitch + sd + l / 2 for i in range(len(gates))]

        # Draw diffusion, implants and wells
        c.box("tap" if kind == "var" else "diff", 0, 0, self.length, w)
        c.box("psdm" if kind == "p" else "nsdm", -0.125, -0.125, self.length + 0.125, w + 0.125)
        if kind == "p":
            c.box("nwell", -0.18, -0.18, self.length + 0.18, w + 0.18)
        if kind == "var":
            c.box("nwell", -0.3, -0.5, self.length + 0.3, w + 0.8)
        if lvt:
            c.box("lvtn", -0.18, -0.18, self.length + 0.18, w + 0.18)

        # Contact the strips and drop them to their buses
        for x, net in zip(self.strip_x, strips):
            c.cuts("licon", x - 0.085, 0.12 if kind == "var" else 0.06, x + 0.085, w - (0.12 if kind == "var" else 0.06), 0.17, 0.17)
            c.box("li", x - 0.085, min(-0.03, w / 2 - 0.2), x + 0.085, max(w + 0.03, w / 2 + 0.2))
            top = max(w - 0.06, w / 2 + 0.145)
            bottom = min(0.06, w / 2 - 0.145)
            c.cuts("mcon", x - 0.085, bottom + 0.06, x + 0.085, top - 0.06, 0.17, 0.19)
            if net is None:
                c.box("met1", x - 0.115, bottom, x + 0.115, top)
                continue
            y = buses[net]
            c.box("met1", x - 0.115, min(bottom, y), x + 0.115, max(top, y))
            via1(c, x, y)

        # Join each run of like gates in one contacted bar
        bar = (w + 0.25, w + 0.58)
        end = -0.13
        runs = []
        for i, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        self.heads, self.dummies = [], []
        for net, first, last in runs:
            if net is None:
                for i in range(first, last + 1):
                    x = self.gate_x[i]
                    head = (bar[1] + 0.25, bar[1] + 0.58)
                    c.box("poly", x - l / 2, end, x + l / 2, head[1])
                    c.box("poly", x - 0.165, head[0], x + 0.165, head[1])
                    c.box("licon", x - 0.085, head[0] + 0.08, x + 0.085, head[1] - 0.08)
                    c.box("li", x - 0.115, head[0], x + 0.115, head[1])
                    c.box("mcon", x - 0.085, head[0] + 0.08, x + 0.085, head[1] - 0.08)
                    c.box("met1", x - 0.145, head[0] + 0.02, x + 0.145, head[1] - 0.02)
                    self.dummies.append((x, (head[0] + head[1]) / 2))
                continue
            left, right = self.gate_x[first] - l / 2, self.gate_x[last] + l / 2
            middle = (left + right) / 2
            for i in range(first, last + 1):
                c.box("poly", self.gate_x[i] - l / 2, end, self.gate_x[i] + l / 2, bar[0])
            left, right = min(left, middle - 0.165), max(right, middle + 0.165)
            c.box("poly", left, bar[0], right, bar[1])
            c.box("licon", middle - 0.085, bar[0] + 0.08, middle + 0.085, bar[1] - 0.08)
            c.box("li", middle - 0.115, bar[0], middle + 0.115, bar[1])
            c.box("mcon", middle - 0.085, bar[0] + 0.08, middle + 0.085, bar[1] - 0.08)
            self.heads.append((net, middle))
            y = gate_buses[net]
            c.box("met1", middle - 0.145, min(bar[0] + 0.02, y), middle + 0.145, max(bar[1] - 0.02, y))
            via1(c, middle, y)
        # Open the nitride over every poly contact in one box
        npc = [x for _, x in self.heads] + [x for x, _ in self.dummies]
        reach_y = [bar[0] - 0.02, bar[1] + 0.02] + [y + sign * 0.265 for _, y in self.dummies for sign in (-1, 1)]
        c.box("npc", min(npc) - 0.3, min(reach_y), max(npc) + 0.3, max(reach_y))

        # Run a met2 bus across the strips or heads of each net
        self.bus = {}
        for points, table, half in ((zip(self.strip_x, strips), buses, bus_height / 2), ([(x, n) for n, x in self.heads], gate_buses, 0.15)):
            reach = {}
            for x, net in points:
                if net is not None:
                    low, high = reach.get(net, (x, x))
                    reach[net] = (min(low, x), max(high, x))
            for net, (low, high) in reach.items():
                y = table[net]
                c.box("met2", low - 0.16, y - half, high + 0.16, y + half)
                self.bus[net, y] = (c.point(low - 0.16, y), c.point(high + 0.16, y))


def strip_rows(y1, y2):
    """Centres of the met4 strips on the cell-wide grid that fall inside a top plate from y1 to y2.

    Small plates take the one row nearest their middle from a grid three times finer, so none is left without via3.
    """
    pitch = STRIP_PITCH if y2 - y1 > 5.0 else STRIP_PITCH / 3
    first = int(y1 / pitch) - 1
    rows = [snap(k * pitch) for k in range(first, first + int((y2 - y1) / pitch) + 3)]
    rows = [y for y in rows if y - 0.1 >= y1 + 0.3 and y + 0.1 <= y2 - 0.3]
    if pitch < STRIP_PITCH:
        rows = [min(rows, key=lambda y: abs(y - (y1 + y2) / 2))]
    return rows


def mim(c, x, y, width, length):
    """capm over a bottom plate that the caller draws, via3 rows under the met4 strips that the caller draws.

    Strips sit on one grid for the whole cell, so a strip that crosses a neighbour plate lands on that plate's own row.
    """
    c.box("capm", x, y, x + width, y + length)
    for row in strip_rows(y, y + length):
        c.cuts("via3", x + 0.3, row - 0.1, x + width - 0.3, row + 0.1, 0.2, 0.2)


def resistor(c, x, y, length):
    """Vertical 0.35 um high-resistance poly body from y, with a 0.19 x 2.0 um contact slot at each end.

    Returns the centres of the bottom and top met1 heads.
    """
    c.box("poly", x - 0.175, y - 2.08, x + 0.175, y + length + 2.08)
    c.box("polyres", x - 0.175, y, x + 0.175, y + length)
    heads = []
    for start in (y - 2.0, y + length):
        c.box("licon", x - 0.095, start, x + 0.095, start + 2.0)
        c.box("li", x - 0.175, start - 0.08, x + 0.175, start + 2.08)
        c.cuts("mcon", x - 0.085, start + 0.06, x + 0.085, start + 1.94, 0.17, 0.19)
        c.box("met1", x - 0.145, start, x + 0.145, start + 2.0)
        heads.append((x, start + 1.0))
    return heads


def implant_resistors(c, x1, y1, x2, y2):
    for layer in ("rpm", "psdm", "npc"):
        c.box(layer, x1, y1, x2, y2)


class Channels:
    """One met3 spine a net at each cell edge, reached by met2 runs.

    No two runs on one side may share a height, which the blocks' own bus heights keep.
    """

    def __init__(self, c, edge, pitch=0.8):
        self.c, self.edge, self.pitch, self.spines = c, edge, pitch, {}

    def x(self, net, side):
        if (net, side) not in self.spines:
            count = sum(1 for key in self.spines if key[1] == side)
            self.spines[net, side] = [side * (self.edge + 0.6 + count * self.pitch), [], None]
        return self.spines[net, side][0]

    def join(self, net, side, x, y, width=0.3):
        spine = self.x(net, side)
        self.c.wire("met2", width, (x, y), (spine, y))
        self.c.box("met2", spine - 0.185, y - 0.15, spine + 0.185, y + 0.15)
        self.c.box("via2", spine - 0.1, y - 0.1, spine + 0.1, y + 0.1)
        self.spines[net, side][1].append(y)

    def finish(self):
        for (net, side), (x, heights, _) in self.spines.items():
            self.c.box("met3", x - 0.2, min(heights) - 0.3, x + 0.2, max(heights) + 0.3)


def logic_row(c, lanes, y0, ports):
    """Every logic device in one row: sources and drains on tracks below, gates on tracks above."""
    devices = [("p", 1, "en", "vdd", "enb")]
    devices += [("p", 1, f"tail{k}", "vdd", f"tailb{k}") for k in range(6)]
    devices += [("p", 1, f"band{k}", "vdd", f"bandb{k}") for k in range(5)]
    devices += [("n", 0.5, "en", "vss", "enb"), ("n", 1, "enb", "vss", "ibias"), ("n", 2, "en", "vss", "vdiv")]
    devices += [("n", 0.5, f"tail{k}", "vss", f"tailb{k}") for k in range(6)]
    devices += [("n", 1, f"tail{k}", "ibias", f"tg{k}") for k in range(6)]
    devices += [("n", 1, f"tailb{k}", "vss", f"tg{k}") for k in range(6)]
    devices += [("n", 0.5, f"band{k}", "vss", f"bandb{k}") for k in range(5)]
    below = ["vss", "vdd", "ibias", "vdiv", "enb"] + [f"tg{k}" for k in range(6)] + [f"tailb{k}" for k in range(6)] + [f"bandb{k}" for k in range(5)]
    above = ["en", "enb"] + [f"tail{k}" for k in range(6)] + [f"tailb{k}" for k in range(6)] + [f"band{k}" for k in range(5)]
    low = {net: -1.0 - 0.5 * i for i, net in enumerate(below)}
    high = {net: 3.4 + 0.5 * i for i, net in enumerate(above)}
    pitch, count_p = 1.6, sum(1 for d in devices if d[0] == "p")
    start = -(len(devices) * pitch + 3.0) / 2
    x = start

    # Tie the nwell and substrate at the start of each half, with spare ties every six devices
    well_start = x - 1.4
    tap(c, x - 1.0, -0.2, x - 0.59, 1.2, "n")
    c.box("met1", x - 0.94, low["vdd"], x - 0.65, 0.0)
    via1(c, x - 0.795, low["vdd"])
    for index, (kind, width, gate, source, drain) in enumerate(devices):
        if index == count_p:
            c.box("nwell", well_start, -0.6, x - 0.6, 1.6)
            x += 1.6
            tap(c, x - 1.0, -0.2, x - 0.59, 1.2, "p")
            c.box("met1", x - 0.94, low["vss"], x - 0.65, 0.0)
            via1(c, x - 0.795, low["vss"])
        Mos(c.placed(x, 0), width, 0.15, [gate], [source, drain], low, kind=kind, gate_buses=high)
        x += pitch
        if index % 6 == 5 and index != count_p - 1:
            tap(c, x - 0.5, -0.2, x - 0.09, 1.2, "n" if kind == "p" else "p")
            x += 1.0

    # Run every track across the cell, and jump nets found on both channels
    left, right = -lanes.edge, lanes.edge
    for table in (low, high):
        for net, y in table.items():
            c.box("met2", left, y - 0.15, right, y + 0.15)
    for i, net in enumerate(sorted(set(below) & set(above))):
        xj = start - 3.0 - 0.8 * i
        via2(c, xj, low[net])
        via2(c, xj, high[net])
        c.box("met3", xj - 0.15, low[net], xj + 0.15, high[net])
    for net in ports:
        if net in high:
            c.label("met2", net, start + 0.3, high[net])
    return low, high


def resistor_farm(c, x0, y0):
    """Divider resistors, bodies from one base line, heads on met2 tracks above and below."""
    bars = [(4.98, "vdd", "vb3"), (16.68, "vb2", "vb3"), (16.68, "vb2", "vb1"), (21.66, "vdiv", "vb1")]
    tops = sorted({top for _, top, _ in bars}, key=lambda net: [b[1] for b in bars].index(net))
    bottoms = sorted({bottom for _, _, bottom in bars}, key=lambda net: [b[2] for b in bars].index(net))
    high = {net: y0 + 21.66 + 2.08 + 0.8 + 0.5 * i for i, net in enumerate(tops)}
    low = {net: y0 - 2.08 - 0.8 - 0.5 * i for i, net in enumerate(bottoms)}
    for i, (length, top, bottom) in enumerate(bars):
        x = x0 + 0.85 * i
        (_, yb), (_, yt) = resistor(c, x, y0, length)
        c.box("met1", x - 0.145, low[bottom], x + 0.145, yb)
        via1(c, x, low[bottom])
        c.box("met1", x - 0.145, yt, x + 0.145, high[top])
        via1(c, x, high[top])
    implant_resistors(c, x0 - 0.7, y0 - 2.3, x0 + 0.85 * (len(bars) - 1) + 0.7, y0 + 21.66 + 2.3)
    return low, high, x0 + 0.85 * len(bars)


def tail_pattern(rows, per_row):
    """Gate net of every finger in the rows.

    Slots are taken in pairs mirrored through the array centre and dealt out to the bits in proportion,
    so every bit but the odd finger of tg0 shares the centroid. The slot at the end of row 0 is left
    for the diode, which sits at the start of that row.
    """
    units = {"ibias": 10, "tg0": 3, "tg1": 6, "tg2": 12, "tg3": 24, "tg4": 48, "tg5": 96}
    spare = ((0, per_row - 1), (rows - 1, 0))
    slots = [(r, i) for r in range(rows) for i in range(per_row)]
    pairs = [(slot, (rows - 1 - slot[0], per_row - 1 - slot[1])) for slot in slots]
    pairs = [pair for pair in pairs if pair[0] < pair[1] and pair != spare]
    pairs.sort(key=lambda pair: abs(pair[0][1] - (per_row - 1) / 2) + abs(pair[0][0] - (rows - 1) / 2))
    need = {net: count // 2 for net, count in units.items()}
    total = sum(need.values())
    credit, grid = dict.fromkeys(units, 0.0), {}
    for pair in pairs:
        for net in credit:
            credit[net] += need[net] / total
        net = max((net for net in credit if need[net] > 0), key=lambda net: credit[net])
        credit[net] -= 1
        need[net] -= 1
        for slot in pair:
            grid[slot] = net
    grid[spare[1]] = "tg0"
    return grid


def tail_dac(c, lanes, y0):
    """Tail mirror of 200 fingers of 6/1 in four rows inside a ptap ring: returns its top and tail bus heights."""
    rows, per_row, pitch, row_height = 4, 50, 1.29, 14.0
    grid = tail_pattern(rows, per_row)
    nets = ["ibias"] + [f"tg{k}" for k in range(6)]
    gate_buses = {net: 7.0 + 0.5 * i for i, net in enumerate(nets)}
    vss_gate = 7.0 + 0.5 * len(nets)
    buses = {"vss": -0.7, "tail": -1.5, "ibias": -2.3}
    length = 52 * pitch + SD
    x0 = -length / 2
    tails = []
    for r in range(rows):
        y = y0 + r * row_height
        if r == 0:
            gates = [None, "ibias"] + [grid[r, i] for i in range(per_row - 1)] + [None]
            strips = ["ibias", "ibias"] + ["vss" if i % 2 == 0 else "tail" for i in range(per_row)] + ["tail"]
        else:
            gates = [None] + [grid[r, i] for i in range(per_row)] + [None]
            strips = ["vss"] + ["vss" if i % 2 == 0 else "tail" for i in range(per_row + 1)] + ["vss"]
        rc = c.placed(x0, y)
        row = Mos(rc, 6, 1, gates, strips, buses, bus_height=0.6, gate_buses=gate_buses)
        tails.append(y + buses["tail"])

        # Tie the substrate between rows, since the ring alone leaves the middle rows too far from a tap
        if r < rows - 1:
            tap(rc, 0, 11.2, row.length, 11.61)

        # Tie each dummy gate to the strips on both its sides, so LVS drops it as shorted
        if r == 0:
            (xa, ya), (xb, yb) = row.dummies
            rc.box("met1", xa - 0.145, ya - 0.145, xa + 0.145, gate_buses["ibias"])
            via1(rc, xa, gate_buses["ibias"])
            rc.wire("met2", 0.3, (xa, gate_buses["ibias"]), (row.gate_x[1], gate_buses["ibias"]))
            edge = row.length + 0.45
            rc.wire("met1", 0.29, (xb, yb), (edge, yb), (edge, buses["tail"]))
            via1(rc, edge, buses["tail"])
            rc.wire("met2", 0.6, (edge, buses["tail"]), (row.strip_x[-1], buses["tail"]))
        else:
            for x, yd in row.dummies:
                rc.box("met1", x - 0.145, yd - 0.145, x + 0.145, vss_gate)
                via1(rc, x, vss_gate)
            rc.box("met2", row.dummies[0][0] - 0.16, vss_gate - 0.15, row.dummies[-1][0] + 0.16, vss_gate + 0.15)
            lanes.join("vss", -1, x0 + row.dummies[0][0], y + vss_gate)
        for (net, yb), (a, b) in row.bus.items():
            lanes.join(net, -1, a.x, a.y, 0.6 if (net, yb) in (("vss", -0.7), ("tail", -1.5), ("ibias", -2.3)) else 0.3)
    top = y0 + (rows - 1) * row_height + vss_gate + 0.6
    ring(c, x0 - 1.0, y0 - 3.0, x0 + length + 1.0, top)
    return top + 0.5, tails


def pair(c, lanes, y0):
    """Cross-coupled pair in a ptap ring.

    Units of two fingers around one drain alternate A B A B A B, which the axis mirrors onto B A B A B A,
    so each side sees the same drain and gate wiring. One dummy finger stands at each end.
    """
    gates = [None] + ["outn", "outn", "outp", "outp"] * 3 + [None]
    strips = ["tail", "tail"]
    for unit in range(6):
        strips += ["outp" if unit % 2 == 0 else "outn", "tail"]
    strips += ["tail"]
    buses = {"outp": -0.8, "outn": -1.6, "tail": -2.4}
    gate_buses = {"outn": 6.3, "outp": 7.1}
    length = 14 * (0.15 + SD) + SD
    x0 = -length / 2
    pc = c.placed(x0, y0)
    device = Mos(pc, 5, 0.15, gates, strips, buses, lvt=True, bus_height=0.5, gate_buses=gate_buses)
    inner = (x0 - 0.9, y0 - 3.1, x0 + length + 0.9, y0 + 7.8)

    # Tie each dummy gate to tail, which is also its source and drain, so LVS drops it as shorted
    for x, yd in device.dummies:
        edge = -0.45 if x < length / 2 else length + 0.45
        pc.wire("met1", 0.29, (x, yd), (edge, yd), (edge, buses["tail"]))
        via1(pc, edge, buses["tail"])
        pc.wire("met2", 0.5, (edge, buses["tail"]), (length / 2, buses["tail"]))
    ring(c, *inner)

    # Meet drains and opposite gates on met3 beside the pair, then rise to the tank
    joins = {}
    for side, net in ((-1, "outp"), (1, "outn")):
        xv = side * (length / 2 + 2.2)
        for y in (buses[net], gate_buses[net]):
            c.wire("met2", 0.5 if y < 0 else 0.3, (0, y0 + y), (xv, y0 + y))
            via2(c, xv, y0 + y)
        c.box("met3", xv - 0.5, y0 + buses[net] - 0.25, xv + 0.5, y0 + gate_buses[net] + 0.25)
        c.stack("met3", "met4", xv - 0.5, y0 + 1.0, xv + 0.5, y0 + 4.0)
        joins[net] = xv
    lanes.join("tail", -1, x0, y0 + buses["tail"], 0.5)
    return joins, inner


def varactors(c, lanes, y0):
    """Varactor groups, each under its coupling MIM, mirrored about the axis in two columns and two rows a side.

    The outer column sits 0.6 um higher than the inner one, so their buses pass each other at different heights.
    """
    sizes = {1: 15.2, 2: 13.9, 3: 15.2, 4: 13.9}
    counts = {1: 7, 2: 6, 3: 7, 4: 4}
    place = {1: (0, 1), 2: (1, 1), 3: (0, 0), 4: (1, 0)}
    row_height = 29.0
    tops = []
    for side, name in ((-1, "p"), (1, "n")):
        for group, (column, row) in place.items():
            size, count = sizes[group], counts[group]
            shift = 0.6 * column
            xi = SPINE[1] + 0.4 + column * 17.5
            yb = y0 + row * row_height + shift
            well = "vtune" if group < 4 else "vb2"
            bias = {1: "vb1", 2: "vb2", 3: "vb3", 4: "vb3"}[group]
            gate = f"vg{name}{group}"

            # Draw the fingers, taps to the well net below and gates to the bus above
            length = count * (0.25 + 0.67) + 0.67
            xo = side * xi if side > 0 else -xi - length
            array = Mos(c.placed(xo, yb), 9, 0.25, [gate] * count, [well] * (count + 1), {well: -0.7, gate: 10.3}, kind="var")
            (a, _), = [v for k, v in array.bus.items() if k[0] == well]
            lanes.join(well, side, a.x if side < 0 else _.x, yb - 0.7)

            # Hang the gate resistor beside the fingers, gate head on the gate bus
            # The body reaches down under the row below, so the gate node stays inside its group and only the quiet bias net leaves it.
            xr = side * (xi + 10.4)
            (_, low), (_, high) = resistor(c, xr, yb - 10.7, 20)
            implant_resistors(c, xr - 0.7, yb - 13.0, xr + 0.7, yb + 11.6)
            via1(c, xr, high)

            # Lift the upper row's bias run into the gap between the rows, clear of the lower row's plates
            bias_y = low if row == 0 else yb - 1.6 - 1.1 * column
            c.wire("met1", 0.29, (xr, low), (xr, bias_y))
            via1(c, xr, bias_y)
            lanes.join(bias, side, xr, bias_y)

            # Place the coupling capacitor above, its plate reached from the gate bus
            cap_y = yb + 10.3 + 0.9
            xc = side * xi if side > 0 else -xi - size
            c.box("met3", xc - 0.2, cap_y - 1.4, xc + size + 0.2, cap_y + size + 0.2)
            mim(c, xc, cap_y, size, size)
            for k in range(9):
                via2(c, side * (xi + 1.0 + k * 1.1), cap_y - 0.9)
            c.wire("met2", 0.3, (side * xi, cap_y - 0.9), (xr, cap_y - 0.9))
            tops.append((side, xc + 0.2, cap_y + 0.2, xc + size - 0.2, cap_y + size - 0.2))
    return tops, y0 + 2 * row_height + 2.0


def bank(c, lanes, y0):
    """Binary bank of 3.95 um units, mirrored about the axis, with each switch on the axis between its halves.

    Each bit's units share one bottom plate. Plates of different bits stand 1.2 um apart (capm.2b).
    """
    unit, gap, apart = 3.95, 0.84, 1.6
    rows = [4, 4, 4, 4, 3, 3, 2, 1]  # bit of each row, top row first
    layout = {4: [(r, col) for r in range(4) for col in range(4)], 3: [(r, col) for r in (4, 5) for col in range(4)],
              2: [(6, col) for col in range(4)], 1: [(7, 0), (7, 1)], 0: [(7, 3)]}
    row_y, y = {}, y0
    for r in range(7, -1, -1):
        row_y[r] = y
        y += unit + (gap if r > 0 and rows[r - 1] == rows[r] else apart)
    inner = 7.4
    column_x = [inner + col * (unit + gap) for col in range(4)]
    tops = []

    # Place the switches so that their bus heights fall inside their own bit's plates
    spot = {4: (0.0, row_y[3] + 3.5), 3: (0.0, row_y[5] + 4.5), 2: (0.0, row_y[6] + 1.2), 1: (-2.6, row_y[7] + 1.2), 0: (2.2, row_y[7] + 3.0)}
    heights = {}
    for bit, (xs, ys) in spot.items():
        nf = 2 ** bit
        strips = [("sp" if i % 2 == 0 else "sn") + str(bit) for i in range(nf + 1)]
        length = nf * (0.15 + SD) + SD
        sw = Mos(c.placed(xs - length / 2, ys), 6, 0.15, [f"band{bit}"] * nf, strips,
                 {f"sp{bit}": -0.6, f"sn{bit}": -1.2}, gate_buses={f"band{bit}": 7.0})
        heights[bit] = {"sp": ys - 0.6, "sn": ys - 1.2, "band": ys + 7.0}
        for (net, yb), (a, b) in sw.bus.items():
            if net.startswith("sn"):
                c.wire("met2", 0.3, (b.x, b.y), (inner + 3 * (unit + gap) + unit, b.y))
            elif net.startswith("sp"):
                c.wire("met2", 0.3, (a.x, a.y), (-(inner + 3 * (unit + gap) + unit), a.y))
            else:
                lanes.join(net, -1, a.x, a.y)

    # Tie the substrate on both sides of the switch column
    for side in (-1, 1):
        tap(c, side * 4.2, row_y[7], side * 4.61, row_y[0] + unit)

    # Lay the units over one plate a bit, with via2 at both plate ends on the switch node's bus
    for side, name in ((-1, "sp"), (1, "sn")):
        for bit, cells in layout.items():
            boxes = []
            for r, col in cells:
                x = column_x[col] if side > 0 else -column_x[col] - unit
                mim(c, x, row_y[r], unit, unit)
                boxes.append((x, row_y[r], x + unit, row_y[r] + unit))
                tops.append((side, x + 0.2, row_y[r] + 0.2, x + unit - 0.2, row_y[r] + unit - 0.2))
            left = min(b[0] for b in boxes) - 1.6
            right = max(b[2] for b in boxes) + 1.6
            bottom = min(b[1] for b in boxes) - 0.2
            top = max(b[3] for b in boxes) + 0.2
            c.box("met3", left, bottom, right, top)
            y = heights[bit][name]
            for x in (left + 0.6, right - 0.6):
                via2(c, x, y)

    # Hang each bias resistor as a hairpin of two 25 um bodies beside its half, feet on its own bus height,
    # which keeps the long resistors off the switch node and costs no met3 run along the cell
    outer = inner + 3 * (unit + gap) + unit + 1.6
    for side, name in ((-1, "sp"), (1, "sn")):
        strips = []
        for bit in range(5):
            y = heights[bit][name]
            near, far = side * (outer + 1.2 + 1.7 * bit), side * (outer + 1.2 + 1.7 * bit + 0.85)
            _, (_, bend) = resistor(c, near, y + 1.0, 25)
            resistor(c, far, y + 1.0, 25)
            c.box("met1", min(near, far) - 0.145, bend - 0.15, max(near, far) + 0.145, bend + 0.15)
            c.wire("met2", 0.3, (side * (outer - 1.6), y), (near, y))
            via1(c, near, y)
            via1(c, far, y)
            lanes.join(f"bandb{bit}", side, far, y)
            strips += [near, far]
        bottom = min(h[name] for h in heights.values())
        top = max(h[name] for h in heights.values())
        implant_resistors(c, min(strips) - 0.7, bottom - 1.3, max(strips) + 0.7, top + 1.0 + 25 + 2.3)
    return tops, row_y[0] + unit + 2.0


def fixed(c, y0):
    """Fixed tank capacitors: the pair with its top on outp to the left, the other to the right, a row lower.

    Each row's bottom plate runs across the axis to via3 under the other side's met4 spine, and the rows
    stand apart, so the two crossings never meet.
    """
    size, tops, pads = 9.1, [], []
    near = SPINE[1] + 0.4
    for row, side in ((1, -1), (0, 1)):
        y = y0 + row * (size + 2.4)
        for k in range(2):
            x = side * (near + k * (size + 0.84)) if side > 0 else -(near + k * (size + 0.84)) - size
            mim(c, x, y, size, size)
            tops.append((side, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2))
        far = near + 2 * size + 0.84 + 0.2
        c.box("met3", side * (near - 0.2), y - 0.2, side * far, y + size + 0.2)

        # Cross the axis on a 3 um strap only, because the own side's spine above it couples the two tank nodes
        middle = y + size / 2
        c.box("met3", -side * (SPINE[1] + 0.2), middle - 1.5, side * near, middle + 1.5)
        c.cuts("via3", min(-side * SPINE[0], -side * SPINE[1]), middle - 1.3, max(-side * SPINE[0], -side * SPINE[1]), middle + 1.3, 0.2, 0.2)
        pads.append((-side, min(-side * SPINE[0], -side * SPINE[1]), middle - 1.5, max(-side * SPINE[0], -side * SPINE[1]), middle + 1.5))
    return tops, pads, y0 + 2 * (size + 2.4)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    c = Canvas(top)
    lanes = Channels(c, 41.0)

    # Keep the logic and bias resistors at the bottom, far from the tank
    print("drawing logic and bias resistors")
    ports = ["en"] + [f"tail{k}" for k in range(6)] + [f"band{k}" for k in range(5)]
    low, high = logic_row(c, lanes, 0, ports)
    for net in ("vss", "vdd"):
        for side in (-1, 1):
            lanes.join(net, side, side * 41.0, low[net])
    for net in ("ibias", "vdiv") + tuple(f"tg{k}" for k in range(6)) + tuple(f"bandb{k}" for k in range(5)):
        lanes.join(net, -1, -41.0, low[net])
    for k in range(5):
        lanes.join(f"bandb{k}", 1, 41.0, low[f"bandb{k}"])
        lanes.join(f"band{k}", -1, -41.0, high[f"band{k}"])
    x0 = -30.0
    bottoms, tops, x1 = resistor_farm(c, x0, 20.0)
    for table in (bottoms, tops):
        for net, y in table.items():
            c.box("met2", x0 - 0.4, y - 0.15, x1, y + 0.15)
    for net, y in tops.items():
        lanes.join(net, -1, x0 - 0.4, y)
    for net, y in bottoms.items():
        lanes.join(net, -1, x0 - 0.4, y)

    # Stack the tail array and the pair on the axis, the tail joined by a wide met3 strap
    print("drawing tail array and pair")
    y, tails = tail_dac(c, lanes, max(tops.values()) + 6.0)
    y += 5.0
    joins, inner = pair(c, lanes, y)
    via1(c, inner[0] - 0.205, y + 2.0)
    lanes.join("vss", -1, inner[0] - 0.205, y + 2.0)
    c.box("met3", -1.5, tails[0] - 0.3, 1.5, y - 2.4 + 0.3)
    for height in tails + [y - 2.4]:
        for x in (-1.0, -0.5, 0.0, 0.5, 1.0):
            c.box("via2", x - 0.1, height - 0.1, x + 0.1, height + 0.1)
    tank_bottom = y + 1.0

    # Place the tank capacitors above the pair, closest to the coil last
    print("drawing varactors, bank and fixed capacitors")
    cap_tops, y = varactors(c, lanes, inner[3] + 3.0)
    bank_tops, y = bank(c, lanes, y + 1.0)
    fixed_tops, pads, y_top = fixed(c, y + 1.0)

    # Run each side's spine 3 um off the axis, under a met5 strip that reaches the coil at the top edge
    spine_inner, spine_outer = SPINE
    for side, net in ((-1, "outp"), (1, "outn")):
        c.box("met4", side * spine_inner, tank_bottom, side * spine_outer, y_top)

        # Bridge top plates by met4 strips over their via3 rows only
        # The extractor counts met4 over a bottom plate even through capm, edges included, so every strip adds to the plate's own node.
        for s, xa, ya, xb, yb in cap_tops + bank_tops + fixed_tops:
            if s == side:
                for row in strip_rows(ya - 0.2, yb + 0.2):
                    c.box("met4", min(xa, side * spine_inner), row - STRIP_WIDTH / 2, max(xb, side * spine_inner), row + STRIP_WIDTH / 2)
        for s, *box in pads:
            if s == side:
                c.box("met4", *box)
        xv = joins[net]
        c.box("met4", min(xv - 0.5, side * spine_inner), tank_bottom, max(xv + 0.5, side * spine_inner), tank_bottom + 3.0)
        c.box("met5", side * spine_inner, tank_bottom, side * (spine_outer + 1.0), y_top + 2.0)
        c.cuts("via4", min(side * (spine_inner + 0.2), side * (spine_outer - 0.2)), tank_bottom + 0.4,
               max(side * (spine_inner + 0.2), side * (spine_outer - 0.2)), y_top - 0.4, 0.8, 0.8)
        c.label("met5", net, side * (spine_inner + 1.5), y_top + 1.0)

    # Cross the shared bias nets under the logic row, then draw the spines
    for i, net in enumerate(("vtune", "vb2", "vb1", "vb3")):
        for side in (-1, 1):
            lanes.join(net, side, 0.0, -13.0 - 0.6 * i)
    lanes.finish()
    for net in ("ibias", "vtune", "vdd", "vss"):
        x, heights, _ = lanes.spines[net, -1]
        c.label("met3", net, x, min(heights))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py OUT.gds")
    build(sys.argv[1])
