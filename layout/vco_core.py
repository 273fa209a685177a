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


def tap(c, x1, y1, x2, y2, kind="p", metal=True):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    c.box("tap", x1, y1, x2, y2)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along = x2 - x1 > y2 - y1
    middle = (y1 + y2) / 2 if along else (x1 + x2) / 2
    for layer, inset, half in (("licon", 0.12, 0.085), ("li", 0.04, 0.085), ("mcon", 0.12, 0.085), ("met1", 0.06, 0.145))[:4 if metal else 2]:
        box = (x1 + inset, middle - half, x2 - inset, middle + half) if along else (middle - half, y1 + inset, middle + half, y2 - inset)
        if layer in ("li", "met1"):
            c.box(layer, *box)
        else:
            c.cuts(layer, *box, 0.17, 0.19)


def tie(c, x, y1, y2, rail, kind="p"):
    """Tap column from y1 to y2, its met1 run on to a met2 rail."""
    tap(c, x - 0.205, y1, x + 0.205, y2, kind)
    c.box("met1", x - 0.145, min(rail, y1 + 0.06), x + 0.145, max(rail, y2 - 0.06))
    via1(c, x, rail)


def ring(c, lanes, x1, y1, x2, y2, tie_y, width=0.41):
    """Tap ring around the box, tied to the left vss lane at tie_y."""
    for layer, grow in (("tap", 0.0), ("li", -0.04), ("met1", -0.06), ("psdm", 0.125)):
        left, bottom, right, top = x1 - width - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow
        c.box(layer, left, bottom, right, y1 + grow)
        c.box(layer, left, y2 - grow, right, top)
        c.box(layer, left, y1 + grow, x1 + grow, y2 - grow)
        c.box(layer, x2 - grow, y1 + grow, right, y2 - grow)
    for layer in ("licon", "mcon"):
        for y in (y1 - width / 2, y2 + width / 2):
            c.cuts(layer, x1, y - 0.085, x2, y + 0.085, 0.17, 0.19)
        for x in (x1 - width / 2, x2 + width / 2):
            c.cuts(layer, x - 0.085, y1, x + 0.085, y2, 0.17, 0.19)
    via1(c, x1 - width / 2, tie_y)
    lanes.join("vss", -1, x1 - width / 2, tie_y)


class Mos:
    """Gate fingers over one diffusion; strips run down and gate heads up, each to its net's met2 bus.

    A gate of None is a dummy with a raised head of its own, which the caller ties.
    A strip width sd widens the strips for current, with a via1 array where each meets its bus; drops=2 puts two via1 on a narrow strip.
    With split, every gate gets its own contacted head, so no finger is fed along the poly bar of its neighbours.
    Kind "var" draws the accumulation varactor: gates over n+ tap in nwell, contacts 0.25 um from the gate.
    """

    def __init__(self, c, w, l, gates, strips, buses, kind="n", lvt=False, bus_height=0.3, gate_buses=None, sd=None, drops=1, split=False):
        gate_buses = gate_buses or buses
        wide = sd is not None
        sd = sd if wide else (0.67 if kind == "var" else SD)
        half = sd / 2 - 0.06 if wide else 0.085
        metal = sd / 2 - 0.03 if wide else 0.115
        margin = metal + 0.06 if wide else 0.16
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
            c.cuts("licon", x - half, 0.12 if kind == "var" else 0.06, x + half, w - (0.12 if kind == "var" else 0.06), 0.17, 0.17)
            c.box("li", x - half, min(-0.03, w / 2 - 0.2), x + half, max(w + 0.03, w / 2 + 0.2))
            top = max(w - 0.06, w / 2 + 0.145)
            bottom = min(0.06, w / 2 - 0.145)
            c.cuts("mcon", x - half, bottom + 0.06, x + half, top - 0.06, 0.17, 0.19)
            if net is None:
                c.box("met1", x - metal, bottom, x + metal, top)
                continue
            y = buses[net]
            if wide:
                c.box("met1", x - metal, min(bottom, y - bus_height / 2), x + metal, max(top, y + bus_height / 2))
                c.cuts("via1", x - metal + 0.085, y - bus_height / 2 + 0.085, x + metal - 0.085, y + bus_height / 2 - 0.085, 0.15, 0.17)
                continue
            c.box("met1", x - metal, min(bottom, y), x + metal, max(top, y))
            for offset in ((0.0,) if drops == 1 else (-0.16, 0.16)):
                via1(c, x, y + offset)

        # Join each run of like gates in one contacted bar, and raise each dummy to a head of its own
        bar = (w + 0.25, w + 0.58)
        runs = []
        for i, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == i - 1 and net and not split:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        self.heads, self.dummies = [], []
        for net, first, last in runs:
            left, right = self.gate_x[first] - l / 2, self.gate_x[last] + l / 2
            middle = (left + right) / 2
            low, high = bar if net else (bar[1] + 0.25, bar[1] + 0.58)
            for i in range(first, last + 1):
                c.box("poly", self.gate_x[i] - l / 2, -0.13, self.gate_x[i] + l / 2, low)
            c.box("poly", min(left, middle - 0.165), low, max(right, middle + 0.165), high)
            for layer, half, inset in (("licon", 0.085, 0.08), ("li", 0.115, 0.0), ("mcon", 0.085, 0.08)):
                c.box(layer, middle - half, low + inset, middle + half, high - inset)
            y = gate_buses[net] if net else (low + high) / 2
            c.box("met1", middle - 0.145, min(low + 0.02, y), middle + 0.145, max(high - 0.02, y))
            if net:
                self.heads.append((net, middle))
                via1(c, middle, y)
            else:
                self.dummies.append((middle, y))
        # Open the nitride over every poly contact in one box
        npc = [x for _, x in self.heads] + [x for x, _ in self.dummies]
        reach_y = [bar[0] - 0.02, bar[1] + 0.02] + [y + sign * 0.265 for _, y in self.dummies for sign in (-1, 1)]
        c.box("npc", min(npc) - 0.3, min(reach_y), max(npc) + 0.3, max(reach_y))

        # Run a met2 bus across the strips or heads of each net
        self.bus = {}
        for points, table, half, reach_x in ((zip(self.strip_x, strips), buses, bus_height / 2, margin), ([(x, n) for n, x in self.heads], gate_buses, 0.15, 0.16)):
            reach = {}
            for x, net in points:
                if net is not None:
                    low, high = reach.get(net, (x, x))
                    reach[net] = (min(low, x), max(high, x))
            for net, (low, high) in reach.items():
                y = table[net]
                c.box("met2", low - reach_x, y - half, high + reach_x, y + half)
                self.bus[net, y] = (c.point(low - reach_x, y), c.point(high + reach_x, y))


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
            self.spines[net, side] = [side * (self.edge + 0.6 + count * self.pitch), []]
        return self.spines[net, side][0]

    def join(self, net, side, x, y, width=0.3):
        spine = self.x(net, side)
        self.c.wire("met2", width, (x, y), (spine, y))
        self.c.box("met2", spine - 0.185, y - 0.15, spine + 0.185, y + 0.15)
        self.c.box("via2", spine - 0.1, y - 0.1, spine + 0.1, y + 0.1)
        self.spines[net, side][1].append(y)

    def finish(self):
        for (net, side), (x, heights) in self.spines.items():
            self.c.box("met3", x - 0.2, min(heights) - 0.3, x + 0.2, max(heights) + 0.3)


def logic_row(c, lanes, ports):
    """Every logic device in one row: sources and drains on tracks below, gates on tracks above."""
    devices = [("p", 1, f"band{k}", "vdd", f"bandb{k}") for k in range(5)]
    devices += [("n", 2, "ibias", "vss", "vdiv")] * 4
    devices += [("n", 0.5, f"band{k}", "vss", f"bandb{k}") for k in range(5)]
    below = ["vss", "vdd", "vdiv"] + [f"bandb{k}" for k in range(5)]
    above = ["en", "ibias"] + [f"tail{k}" for k in range(6)] + [f"band{k}" for k in range(5)]
    low = {net: -1.0 - 0.5 * i for i, net in enumerate(below)}
    high = {net: 3.4 + 0.5 * i for i, net in enumerate(above)}
    pitch, count_p = 1.6, sum(1 for d in devices if d[0] == "p")
    start = -(len(devices) * pitch + 3.0) / 2
    x = start

    # Tie the nwell and substrate at the start of each half, with spare ties every six devices
    well_start = x - 1.4
    tie(c, x - 0.795, -0.2, 1.2, low["vdd"], "n")
    for index, (kind, width, gate, source, drain) in enumerate(devices):
        if index == count_p:
            c.box("nwell", well_start, -0.6, x - 0.6, 1.6)
            x += 1.6
            tie(c, x - 0.795, -0.2, 1.2, low["vss"])
        Mos(c.placed(x, 0), width, 0.15, [gate], [source, drain], low, kind=kind, gate_buses=high)
        x += pitch
        if index % 6 == 5 and index != count_p - 1:
            tap(c, x - 0.5, -0.2, x - 0.09, 1.2, "n" if kind == "p" else "p")
            x += 1.0

    # Run every track across the cell, and take the rails, inputs and bank biases to the lanes
    for y in [*low.values(), *high.values()]:
        c.box("met2", -lanes.edge, y - 0.15, lanes.edge, y + 0.15)
    for net in ports:
        c.label("met2", net, start + 0.3, high[net])
    left = ["vss", "vdd", "vdiv", "en", "ibias"] + [f"tail{k}" for k in range(6)] + [f"{name}{k}" for k in range(5) for name in ("bandb", "band")]
    right = ["vss", "vdd", "en"] + [f"bandb{k}" for k in range(5)]
    for side, nets in ((-1, left), (1, right)):
        for net in nets:
            lanes.join(net, side, side * lanes.edge, low[net] if net in low else high[net])


def resistor_farm(c, lanes, x0, y0):
    """Divider resistors, bodies from one base line, heads on met2 tracks above and below: returns the top track."""
    bars = [(4.98, "vdd", "vb3"), (16.68, "vb2", "vb3"), (16.68, "vb2", "vb1"), (21.66, "vdiv", "vb1")]
    high = {net: y0 + 21.66 + 2.08 + 0.8 + 0.5 * i for i, net in enumerate(dict.fromkeys(b[1] for b in bars))}
    low = {net: y0 - 2.08 - 0.8 - 0.5 * i for i, net in enumerate(dict.fromkeys(b[2] for b in bars))}
    for i, (length, top, bottom) in enumerate(bars):
        x = x0 + 0.85 * i
        for (_, y), track in zip(resistor(c, x, y0, length), (low[bottom], high[top])):
            c.box("met1", x - 0.145, y, x + 0.145, track)
            via1(c, x, track)
    implant_resistors(c, x0 - 0.7, y0 - 2.3, x0 + 0.85 * (len(bars) - 1) + 0.7, y0 + 21.66 + 2.3)

    # Run the tracks out to the left lanes
    for table in (high, low):
        for net, y in table.items():
            c.box("met2", x0 - 0.4, y - 0.15, x0 + 0.85 * len(bars), y + 0.15)
            lanes.join(net, -1, x0 - 0.4, y)
    return max(high.values())


# m1 and mf appear in row 0 only, m0 and ibias in row 1 only, so each two share a height
SEGMENTS = [f"mh{j}" for j in range(1, 8)]
ARRAY_BUSES = {"vss": -0.9, **{net: -1.7 - 0.8 * i for i, net in enumerate(SEGMENTS)}, "m2": -7.3, "m1": -8.1, "m0": -8.1, "mf": -8.9, "ibias": -8.9}
ROW_PITCH = 31.9  # room under row 1 for its ten buses
SWITCH_BUSES = {"tail": -1.05, "tsum": -5.25, "drain": -9.45}
STRAPS = dict.fromkeys(SEGMENTS, 0.8)  # met3 width for a segment's 1.2 mA, 0.6 um for the rest


def tail_pattern(slots=16):
    """Drain net of each two-finger slot in two rows, None for the dummy slot.

    Slots are taken in pairs mirrored through the array centre and dealt out to bit 2 and the seven segments in proportion,
    nearest the centre first and from alternate halves at each step out, so no segment crowds one half of a row.
    The pair nearest the centre holds bit 1 and the dummy, and bit 0 stands alone at the end of row 1.
    """
    def order(pair):
        j = pair[0][1]
        step = int(abs(j - (slots - 1) / 2))
        return step, (j < slots / 2) != (step % 2 == 0)

    pairs = sorted(([(0, j), (1, slots - 1 - j)] for j in range(slots)), key=order)
    grid = {pairs[0][0]: "m1", pairs[0][1]: None}
    weight = {"m2": 1} | dict.fromkeys(SEGMENTS, 2)
    need, credit = dict(weight), dict.fromkeys(weight, 0.0)
    for pair in pairs[1:]:
        for net in credit:
            credit[net] += weight[net] / sum(weight.values())
        net = max((net for net in credit if need[net] > 0), key=lambda net: credit[net])
        credit[net] -= 1
        need[net] -= 1
        for slot in pair:
            grid[slot] = net
    return grid


def via2_rows(c, x1, y1, x2, y2):
    c.cuts("via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.2)


def tail_array(c, lanes, y0, straps):
    """Unit mirror of 63 fingers of 18/1 in two rows, floor and diode at the left: returns the tap heights and extent."""
    grid = tail_pattern()
    pitch = 1 + SD
    gate_bus, vss_gate = 19.8, 20.4
    row_y = (y0, y0 + ROW_PITCH)
    x_row = (-(17 * pitch + SD / 2), -(18 * pitch + SD / 2))
    nets_in_row = []
    for r in range(2):
        gates, strips = [None], ["vss"]
        if r == 1:
            gates += ["ibias"]
            strips = ["m0", "m0"]
        strips += ["vss"]
        for j in range(16):
            net = grid[r, j]
            gates += ["ibias", "ibias"] if net else [None, None]
            strips += [net or "vss", "vss"]
        gates += [None]
        strips += ["vss"]
        y = row_y[r]
        rc = c.placed(x_row[r], y)
        row = Mos(rc, 18, 1, gates, strips, ARRAY_BUSES, bus_height=0.64, gate_buses={"ibias": gate_bus}, drops=2)

        # Widen the vss bus up to the diffusion, since it returns the whole row's current
        rc.box("met2", -0.2, ARRAY_BUSES["vss"] - 0.32, row.length + 0.2, -0.25)

        # Tie the dummies to vss, and the one beside bit 0 to m0, so LVS drops every one as shorted
        dummies = row.dummies
        if r == 1:
            (xa, ya), dummies = dummies[0], dummies[1:]
            rc.wire("met1", 0.29, (xa, ya), (-0.45, ya), (-0.45, ARRAY_BUSES["m0"]))
            via1(rc, -0.45, ARRAY_BUSES["m0"] - 0.16)
            via1(rc, -0.45, ARRAY_BUSES["m0"] + 0.16)
        for x, yd in dummies:
            rc.box("met1", x - 0.145, yd - 0.145, x + 0.145, vss_gate)
            via1(rc, x, vss_gate)
        rc.box("met2", dummies[0][0] - 0.16, vss_gate - 0.15, dummies[-1][0] + 0.16, vss_gate + 0.15)
        lanes.join("vss", -1, x_row[r] + dummies[0][0], y + vss_gate)

        # Join the supply and bias buses to the lanes
        for (net, yb), (a, b) in row.bus.items():
            if net == "vss":
                lanes.join(net, -1, a.x, a.y, 0.64)
                lanes.join(net, 1, b.x, b.y, 0.64)
            elif net == "ibias":
                lanes.join(net, -1, a.x, a.y)
        nets_in_row.append({net: (a.x, b.x) for (net, _), (a, b) in row.bus.items() if net.startswith("m")})

    # Draw the floor beside row 0 and the diode beside row 1, on the rows' own bus heights
    floor_x = x_row[0] - 1.5 - (3 * pitch + SD)
    floor = Mos(c.placed(floor_x, row_y[0]), 20, 1, ["ibias"] * 3, ["vss", "mf", "vss", "mf"], ARRAY_BUSES,
                bus_height=0.64, gate_buses={"ibias": 21.2}, drops=2)
    diode_x = x_row[1] - 1.5 - (pitch + SD)
    diode = Mos(c.placed(diode_x, row_y[1]), 6, 1, ["ibias"], ["vss", "ibias"], ARRAY_BUSES,
                bus_height=0.64, gate_buses={"ibias": gate_bus}, drops=2)
    for device in (floor, diode):
        for (net, yb), (a, b) in device.bus.items():
            if net == "ibias" and yb != gate_bus:
                lanes.join(net, -1, a.x, a.y)
    nets_in_row[0]["mf"] = (floor.bus["mf", ARRAY_BUSES["mf"]][0].x, floor.bus["mf", ARRAY_BUSES["mf"]][1].x)

    # Reach each bus from its met3 strap, then run the strap up to its switch
    for net, (xs, top, width) in straps.items():
        bottom = None
        for r in range(2):
            if net not in nets_in_row[r]:
                continue
            low, high = nets_in_row[r][net]
            y = row_y[r] + ARRAY_BUSES[net]
            c.box("met2", min(low, xs - width / 2 - 0.1), y - 0.32, max(high, xs + width / 2 + 0.1), y + 0.32)
            via2_rows(c, xs - width / 2, y - 0.32, xs + width / 2, y + 0.32)
            bottom = y - 0.32 if bottom is None else bottom
        c.box("met3", xs - width / 2, bottom, xs + width / 2, top)
        via2_rows(c, xs - width / 2, top - 1.8, xs + width / 2, top)
    return [y + 21.7 for y in row_y], (floor_x - 1.0, x_row[0] + 44.15 + 1.0)


# Heights above the switch row for its gate buses, the driver rows and their buses
SWITCH_GATES = {"s": 21.3, "vdd": 21.3, "en": 22.3}
DRIVER_RAILS = {"vss": 23.5, "tailb": 24.0, "vdd": 46.8, "s_top": 47.3, "tailb_top": 48.3}
DRIVER_GATES = {"tailb": 34.1, "tail": 34.6}
DECODER_GATES = {"n": 29.6, "p": 39.6}  # tail3 to tail5 a step of 0.5 um up from each, one bus for each row's heads
NMOS_BASE, PMOS_TOP, SWITCH_TOP = 24.8, 46.0, 49.2
ENABLE_MIDDLE = 21.5  # leaves the tail capacitor room between the enable switch and the right lanes

# Decoder gate of each segment as fingers on one diffusion: input bits, then strip nets with None inside a stack
DECODER = {
    1: (([5, 4, 3], ["vss", "hb", "vss", "hb"]), ([5, 4, 3], ["hb", None, None, "vdd"])),
    2: (([5, 4], ["vss", "hb", "vss"]), ([5, 4], ["hb", None, "vdd"])),
    3: (([5, 4, 3], ["vss", "hb", None, "vss"]), ([4, 5, 5, 3], ["vdd", None, "hb", None, "vdd"])),
    4: (([5], ["hb", "vss"]), ([5], ["hb", "vdd"])),
    5: (([4, 5, 5, 3], ["vss", None, "hb", None, "vss"]), ([5, 4, 3], ["vdd", "hb", None, "vdd"])),
    6: (([5, 4], ["hb", None, "vss"]), ([5, 4], ["vdd", "hb", "vdd"])),
    7: (([5, 4, 3], ["hb", None, None, "vss"]), ([5, 4, 3], ["vdd", "hb", "vdd", "hb"])),
}
DECODER_NFET = {1: 1, 2: 1, 3: 2, 4: 1, 5: 2, 6: 2, 7: 3}  # width of every nfet finger, each pfet finger is 1 um
DECODER_SD = 0.5  # strips wide enough to keep the poly heads of unlike neighbours apart


# Drain, switch gate, first-stage output and switch fingers of bits 0 to 2, then of the segments
GROUPS = [(f"m{k}", f"s{k}", f"tailb{k}", 1) for k in range(3)] + [(f"mh{j}", f"sh{j}", f"hb{j}", 2) for j in range(1, 8)]


def first_stage(gate):
    """The bit's inverter or the segment's decoder gate, n and p parts as (width, gate nets, strip nets, strip width)."""
    if not gate.startswith("sh"):
        return [(1, [f"tail{gate[1:]}"], [f"tailb{gate[1:]}", rail], SD) for rail in ("vss", "vdd")]
    j = int(gate[2:])
    return [(width, [f"tail{b}" for b in bits], [f"hb{j}" if s == "hb" else s for s in strips], DECODER_SD)
            for (bits, strips), width in zip(DECODER[j], (DECODER_NFET[j], 1))]


def stage_length(part):
    return len(part[1]) * (0.15 + part[3]) + part[3]


def tail_switches(c, lanes, y0):
    """Floor cascode, the series switch of each bit and segment, and the enable switch in one row.

    Returns the strap of each drain net, the tail band, the row's extent and the place of each switch.
    Each column is as wide as the drivers above its switch, and the row is placed so that the enable switch
    stands at ENABLE_MIDDLE.
    """
    sd = 1.0  # wide strips, so each met1 strip and its via1 array carry two fingers' current
    length = lambda count: count * (0.15 + sd) + sd
    buses = SWITCH_BUSES | dict.fromkeys(["mf"] + [group[0] for group in GROUPS], SWITCH_BUSES["drain"])

    # Set out the row from the left, then move it so that the enable switch lands on its place
    x, columns = length(1) + 1.0, []
    for drain, gate, _, count in GROUPS:
        columns.append(x)
        drivers = 1.075 + 1.435 + max(stage_length(part) for part in first_stage(gate)) + 0.55
        x += max(length(count), drivers)
    enable_x = x + 0.9
    shift = ENABLE_MIDDLE - (enable_x + length(10) / 2)
    if shift - 1.0 < -lanes.edge:
        raise ValueError("the tail switch row reaches into the lanes")
    enable_x += shift
    columns = [a + shift for a in columns]

    devices = [(shift, 13.3, ["vdd"], ["tsum", "mf"], False)]
    for (drain, gate, _, count), switch_x in zip(GROUPS, columns):
        strips = ["tsum", drain] if count == 1 else ["tsum", drain, "tsum"]
        devices.append((switch_x, 4.0 * (2 ** int(drain[1:]) if count == 1 else 8) / count, [gate] * count, strips, True))
    devices.append((enable_x, 20, ["en"] * 10, ["tsum", "tail"] * 5 + ["tsum"], False))

    straps, ends = {}, {}
    for x, w, gates, strips, split in devices:
        gate_buses = {net: SWITCH_GATES["s" if net.startswith("s") else net] for net in gates}
        device = Mos(c.placed(x, y0), w, 0.15, gates, strips, buses, bus_height=1.8, gate_buses=gate_buses, sd=sd, split=split)
        for (net, yb), (a, b) in device.bus.items():
            if net in gate_buses and yb == gate_buses[net]:
                if net == "en":
                    lanes.join(net, 1, b.x, b.y)
                elif net == "vdd":
                    lanes.join(net, -1, a.x, a.y)
            elif net.startswith("m"):
                straps[net] = ((a.x + b.x) / 2, y0 + buses[net] + 0.9, STRAPS.get(net, 0.6))
            else:
                low, high = ends.get(net, (a.x, b.x))
                ends[net] = (min(low, a.x), max(high, b.x))

    # Lay met3 over the tail and tsum buses, with via2 along their whole length
    for net in ("tail", "tsum"):
        low, high = ends[net]
        y = y0 + buses[net]
        c.box("met2", low, y - 0.9, high, y + 0.9)
        c.box("met3", low, y - 0.9, high, y + 0.9)
        via2_rows(c, low, y - 0.9, high, y + 0.9)
    band = (ends["tail"][0], ends["tail"][1], y0 + buses["tail"])
    return straps, band, (shift - 1.0, enable_x + length(10) + 1.0), columns


def tail_drivers(c, lanes, y0, columns):
    """Two stages a switch above it: nfets in one row, pfets mirrored in the row above.

    Each pfet stands over the nfet of its own stage, so the gate heads of both meet on the gate buses
    between the rows. The inverter that drives the switch sits over the switch's first gate head, and
    the first stage beside it is an inverter of the bit or the segment's decoder gate. The decoder
    gates' heads reach the input buses from their own row only, since their nfet and pfet fingers differ.
    """
    spans = {}

    def reach(net, x, y, half):
        y = round(y, 3)
        low, high = spans.get((net, y), (x, x))
        spans[net, y] = (min(low, x - half), max(high, x + half))

    def device(x, canvas, kind, w, l, gates, strips, buses, heights, sd=SD):
        length = len(gates) * (l + sd) + sd
        mos = Mos(canvas(x - length / 2), w, l, gates, strips, buses, kind=kind, gate_buses=heights, sd=None if sd == SD else sd)
        for (net, _), (a, b) in mos.bus.items():
            reach(net, a.x, a.y, 0)
            reach(net, b.x, b.y, 0)
        return x - length / 2, x + length / 2, w

    # Canvas, base and direction of each row, the pfet row mirrored
    rows = {"n": (lambda x: c.placed(x, y0 + NMOS_BASE), NMOS_BASE, 1),
            "p": (lambda x: Canvas(c.cell, c.trans * db.DCplxTrans(1.0, 0.0, True, x, y0 + PMOS_TOP)), PMOS_TOP, -1)}
    blocks = []
    for (_, gate, middle, _), switch_x in zip(GROUPS, columns):
        rails = {"n": {"vss": DRIVER_RAILS["vss"], middle: DRIVER_RAILS["tailb"], gate: SWITCH_GATES["s"]},
                 "p": {"vdd": DRIVER_RAILS["vdd"], middle: DRIVER_RAILS["tailb_top"], gate: DRIVER_RAILS["s_top"]}}
        if gate.startswith("sh"):
            inputs = {kind: {f"tail{k}": DECODER_GATES[kind] + 0.5 * (k - 3) for k in range(3, 6)} for kind in "np"}
        else:
            inputs = dict.fromkeys("np", {f"tail{gate[1:]}": DRIVER_GATES["tail"] + 0.5 * int(gate[1:])})

        # Land the nfet output strip of the switch's inverter on the switch's first gate head, so the two share one via,
        # and stand the first stage beside it, its output riser just right of it
        centre_s = switch_x + 1.075 + 0.395
        wp = 4 if gate.startswith("sh") else max(1, 2 ** int(gate[1:]) // 2)
        stage = first_stage(gate)
        span = max(stage_length(part) for part in stage)
        centre_1 = centre_s + 0.54 + 0.5 + span / 2
        parts = []
        for kind, implant, rail, (w, l), (w1, gates, strips, sd) in zip("np", ("nsdm", "psdm"), ("vss", "vdd"), ((0.42, 0.5), (wp, 0.15)), stage):
            canvas, base, sign = rows[kind]
            buses = {net: sign * (y - base) for net, y in rails[kind].items()}
            heights = {net: sign * (y - base) for net, y in {middle: DRIVER_GATES["tailb"], **inputs[kind]}.items()}
            row = [device(centre_s, canvas, kind, w, l, [middle], [gate, rail], buses, heights),
                   device(centre_1, canvas, kind, w1, 0.15, gates, strips, buses, heights, sd)]

            # Cover the row with one implant, since the gaps between its devices are below the implant spacing
            canvas(0).box(implant, min(part[0] for part in row) - 0.125, -0.125, max(part[1] for part in row) + 0.125, max(part[2] for part in row) + 0.125)
            parts += row
        blocks.append((min(part[0] for part in parts), max(part[1] for part in parts)))

        # Rise on met3 from each output's lower bus to its upper one, clear of the via1 on the strips
        risers = ((centre_s + 0.35, gate, (SWITCH_GATES["s"], DRIVER_RAILS["s_top"])),
                  (centre_1 + span / 2 + 0.085, middle, (DRIVER_RAILS["tailb"], DRIVER_GATES["tailb"], DRIVER_RAILS["tailb_top"])))
        for x, net, heights in risers:
            for height in heights:
                via2(c, x, y0 + height)
                reach(net, x, y0 + height, 0.185)
            c.box("met3", x - 0.2, y0 + heights[0] - 0.25, x + 0.2, y0 + heights[-1] + 0.25)

    # Tie the nfets to the substrate and the pfets to one nwell, with a tap in every gap between blocks
    taps = [blocks[0][0] - 0.705] + [(a[1] + b[0]) / 2 for a, b in zip(blocks, blocks[1:])] + [blocks[-1][1] + 0.705]
    for x in taps:
        tie(c, x, y0 + NMOS_BASE, y0 + NMOS_BASE + 2.0, y0 + DRIVER_RAILS["vss"])
        tie(c, x, y0 + PMOS_TOP - 2.0, y0 + PMOS_TOP, y0 + DRIVER_RAILS["vdd"], "n")
    c.box("nwell", taps[0] - 0.4, y0 + PMOS_TOP - 8.18, taps[-1] + 0.4, y0 + PMOS_TOP + 0.18)

    # Run the rails and every local bus across its reach, and take the rails and inputs to the lanes
    for (net, y), (low, high) in spans.items():
        if net in ("vss", "vdd"):
            low, high = taps[0] - 0.3, taps[-1] + 0.3
        c.box("met2", low, y - 0.15, high, y + 0.15)
        if net in ("vss", "vdd") or net.startswith("tail") and not net.startswith("tailb"):
            lanes.join(net, -1, low, y)


def tail_dac(c, lanes, y0):
    """Tail DAC in one ptap ring: unit array below, switch row and drivers above: returns its top and the tail band."""
    array_y = y0 + 9.8
    switch_y = array_y + ROW_PITCH + 33.1
    straps, band, (left, right), columns = tail_switches(c, lanes, switch_y)
    tail_drivers(c, lanes, switch_y, columns)
    taps, (array_left, array_right) = tail_array(c, lanes, array_y, straps)
    left, right = min(left, array_left), max(right, array_right)

    # Tie the substrate above each row of units, since the ring alone leaves the rows too far from a tap
    for y in taps:
        tap(c, left + 0.8, y, right - 0.8, y + 0.41)

    # Tie it again just under each row and under the switches, in li only, because their strips cross it on met1
    for y in (array_y - 0.8, array_y + ROW_PITCH - 0.8, switch_y - 1.1):
        tap(c, left + 0.8, y, right - 0.8, y + 0.41, metal=False)
    ring(c, lanes, left, y0, right, switch_y + SWITCH_TOP, switch_y + 10.0)
    return switch_y + SWITCH_TOP + 0.8, band


def pair_tail(c, y, band):
    """Strap of the pair's tail bus down to the enable switch, sized for the 10 mA of the top code.

    The met2 under the pair's bus is widened to 0.85 um for two rows of via2, 36 cuts in all.
    The strap turns towards the axis only above the DAC ring, clear of the drivers' met3 risers.
    """
    x1, x2, yb = band
    middle = (x1 + x2) / 2
    c.box("met2", -3.6, y - 3.0, 3.6, y - 2.15)
    c.box("met3", -3.6, y - 3.0, 3.6, y - 2.15)
    via2_rows(c, -3.6, y - 3.0, 3.6, y - 2.15)
    c.box("met3", middle - 1.5, yb, middle + 1.5, y - 3.0)
    c.box("met3", min(-1.5, middle - 1.5), y - 6.0, max(1.5, middle + 1.5), y - 3.0)


def tail_cap(c, lanes, y, band):
    """Tail capacitor of 15.8 x 15.8 um in the empty top right of the DAC ring, beside the strap's riser.

    The capm stands 1.4 um off the strap, since Magic keeps unrelated met3 1.34 um from a MIM (capm.11).
    The top plate is fed from met4 laid over the strap, so the second-harmonic current reaches the pair
    on two metals, and the bottom plate runs over to the right vss lane.
    """
    size = 15.8
    middle = (band[0] + band[1]) / 2
    x = middle + 1.5 + 1.4
    top = y - 6.0 - 1.4
    bottom = top - size

    # Draw the bottom plate out to the lane, and widen the lane down to the array's vss bus
    spine = lanes.x("vss", 1)
    below = max(h for h in lanes.spines["vss", 1][1] if h < bottom)
    c.box("met3", x - 0.2, bottom - 0.2, spine + 0.2, top + 0.2)
    c.box("met3", spine - 1.0, below - 0.3, spine + 0.2, bottom)
    lanes.join("vss", 1, spine, (bottom + top) / 2)
    mim(c, x, bottom, size, size)

    # Double the strap on met4 from the pair's tail bus down past the plate, with via3 kept off the corner
    left = min(-1.5, middle - 1.5)
    c.box("met4", left, y - 6.0, middle + 1.5, y - 3.0)
    c.box("met4", middle - 1.5, bottom - 0.2, middle + 1.5, y - 3.0)
    c.cuts("via3", left + 0.1, y - 5.9, middle + 1.4, y - 3.1, 0.2, 0.2)
    c.cuts("via3", middle - 1.4, bottom - 0.1, middle + 1.4, y - 6.3, 0.2, 0.2)

    # Feed the top plate with 1 um strips, wider than the tank's, for the tail current
    for row in strip_rows(bottom, top):
        c.box("met4", middle - 1.5, row - 0.5, x + size - 0.2, row + 0.5)


def pair(c, lanes, y0):
    """Cross-coupled pair in a ptap ring.

    Units of two fingers around one drain alternate A B A B A B, which the axis mirrors onto B A B A B A,
    so each side sees the same drain and gate wiring. One dummy finger stands at each end.
    """
    gates = [None] + ["outn", "outn", "outp", "outp"] * 3 + [None]
    strips = ["tail", "tail"] + ["outp", "tail", "outn", "tail"] * 3 + ["tail"]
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
    ring(c, lanes, *inner, y0 + 2.0)

    # Meet drains and opposite gates on met3 beside the pair, then rise to the tank
    joins = {}
    for side, net in ((-1, "outp"), (1, "outn")):
        xv = side * (length / 2 + 2.2)
        for y in (buses[net], gate_buses[net]):
            c.wire("met2", 0.5 if y < 0 else 0.3, (0, y0 + y), (xv, y0 + y))
            via2(c, xv, y0 + y)
        c.box("met3", xv - 0.5, y0 + buses[net] - 0.25, xv + 0.5, y0 + gate_buses[net] + 0.25)
        c.box("met4", xv - 0.5, y0 + 1.0, xv + 0.5, y0 + 4.0)
        c.cuts("via3", xv - 0.41, y0 + 1.09, xv + 0.41, y0 + 3.91, 0.2, 0.2)
        joins[net] = xv
    return joins, inner


def varactors(c, lanes, y0):
    """Varactor groups, each under its coupling MIM, mirrored about the axis in two columns and two rows a side.

    The outer column sits 0.6 um higher than the inner one, so their buses pass each other at different heights.
    """
    # Plate size, finger count, column, row and bias net of each group
    groups = {1: (15.2, 7, 0, 1, "vb1"), 2: (13.9, 6, 1, 1, "vb2"), 3: (15.2, 7, 0, 0, "vb3"), 4: (13.9, 4, 1, 0, "vb3")}
    row_height = 29.0
    tops = []
    for side, name in ((-1, "p"), (1, "n")):
        for group, (size, count, column, row, bias) in groups.items():
            shift = 0.6 * column
            xi = SPINE[1] + 0.4 + column * 17.5
            yb = y0 + row * row_height + shift
            well = "vtune" if group < 4 else "vb2"
            gate = f"vg{name}{group}"

            # Draw the fingers, taps to the well net below and gates to the bus above
            length = count * (0.25 + 0.67) + 0.67
            xo = side * xi if side > 0 else -xi - length
            array = Mos(c.placed(xo, yb), 9, 0.25, [gate] * count, [well] * (count + 1), {well: -0.7, gate: 10.3}, kind="var")
            a, b = array.bus[well, -0.7]
            lanes.join(well, side, (a if side < 0 else b).x, yb - 0.7)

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
    edge = column_x[3] + unit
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
        heights[bit] = {"sp": ys - 0.6, "sn": ys - 1.2}
        for (net, yb), (a, b) in sw.bus.items():
            if net.startswith("sn"):
                c.wire("met2", 0.3, (b.x, b.y), (edge, b.y))
            elif net.startswith("sp"):
                c.wire("met2", 0.3, (a.x, a.y), (-edge, a.y))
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
    outer = edge + 1.6
    for side, name in ((-1, "sp"), (1, "sn")):
        strips = []
        for bit in range(5):
            y = heights[bit][name]
            near, far = side * (outer + 1.2 + 1.7 * bit), side * (outer + 1.2 + 1.7 * bit + 0.85)
            _, (_, bend) = resistor(c, near, y + 1.0, 25)
            resistor(c, far, y + 1.0, 25)
            c.box("met1", min(near, far) - 0.145, bend - 0.15, max(near, far) + 0.145, bend + 0.15)
            c.wire("met2", 0.3, (side * edge, y), (near, y))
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
        low, high = sorted((-side * SPINE[0], -side * SPINE[1]))
        c.cuts("via3", low, middle - 1.3, high, middle + 1.3, 0.2, 0.2)
        pads.append((-side, low, middle - 1.5, high, middle + 1.5))
    return tops, pads, y0 + 2 * (size + 2.4)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    c = Canvas(top)
    lanes = Channels(c, 41.0)

    # Keep the logic and bias resistors at the bottom, far from the tank
    print("drawing logic and bias resistors")
    logic_row(c, lanes, ["en"] + [f"tail{k}" for k in range(6)] + [f"band{k}" for k in range(5)])
    farm_top = resistor_farm(c, lanes, -30.0, 20.0)

    # Stack the tail DAC and the pair on the axis, the tail joined by a wide met3 strap
    print("drawing tail DAC and pair")
    y, band = tail_dac(c, lanes, farm_top + 6.0)
    y += 6.0
    joins, inner = pair(c, lanes, y)
    pair_tail(c, y, band)
    tail_cap(c, lanes, y, band)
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
        low, high = sorted((side * (spine_inner + 0.2), side * (spine_outer - 0.2)))
        c.cuts("via4", low, tank_bottom + 0.4, high, y_top - 0.4, 0.8, 0.8)
        c.label("met5", net, side * (spine_inner + 1.5), y_top + 1.0)

    # Cross the shared bias nets under the logic row, then draw the spines
    for i, net in enumerate(("vtune", "vb2", "vb1", "vb3")):
        for side in (-1, 1):
            lanes.join(net, side, 0.0, -13.0 - 0.6 * i)
    lanes.finish()
    for net in ("ibias", "vtune", "vdd", "vss"):
        x, heights = lanes.spines[net, -1]
        c.label("met3", net, x, min(heights))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py OUT.gds")
    build(sys.argv[1])
