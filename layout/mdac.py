# One half's MDAC on the kit's PCells and standard cells, written to one GDS
import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed PCell module to <temp>/<name>_pre.py and
# removes it after loading; two drawings started at once in the shared /tmp remove each
# other's files (a fault build beside the main build). Each drawing gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="mdac-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

STDCELL_GDS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

layout = pya.Layout()
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0),
    "nwell": (31, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "extblock": (111, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
PORTS = {}   # cell: net: (metal, x, y) of the labelled end


# drawing primitives, in um
def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, x1, y1, x2, y2, width=0.2):
    """Straight wire, horizontal or vertical, with square ends half a width past its points."""
    h = width / 2
    box(cell, name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(cell, x, y, bottom, top):
    """Via stack from metal bottom to metal top, with pads that meet every minimum area."""
    x, y = snap(x), snap(y)
    lo, hi = METALS.index(bottom), METALS.index(top)
    for i in range(lo, hi):
        lower, upper = METALS[i], METALS[i + 1]
        if upper == "tm1":
            box(cell, "tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box(cell, "m5", x - 0.41, y - 0.41, x + 0.41, y + 0.41)
            box(cell, "tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            continue
        box(cell, "v%d" % (i + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (lower, upper):
            box(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def label(cell, name, text, x, y):
    cell.shapes(layout.layer(LAYERS[name][0], 25)).insert(pya.DText(text, x, y))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s refused %s" % (name, params))
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


# transistors: a PCell with its gate bar and straps, terminals lifted to Metal3
class Device:
    """A MOS PCell wrapped with a gate bar below it and source and drain straps on Metal2.

    Each terminal ends in a Metal3 pad; gate, source and drain pads sit at distinct x, so that
    straight Metal3 wires can leave all three in the same direction.
    """

    cache = {}

    def __init__(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in Device.cache:
            Device.cache[key] = self.build(kind, w, l, ng)
        self.cell, self.terminals, self.extent = Device.cache[key]

    @staticmethod
    def build(kind, w, l, ng):
        device = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        name = "%s_w%g_l%g_ng%d" % (kind, w, l, ng)
        cell = layout.create_cell(name.replace(".", "p"))
        place(cell, device, 0, 0)
        shapes = {}
        for key in ("m1", "poly", "activ"):
            boxes = {(round(b.left, 3), round(b.right, 3)): b for b in
                     (shape.dbbox() for shape in device.shapes(layer[key]).each())}
            shapes[key] = sorted(boxes.values(), key=lambda b: b.left)
        stripes = shapes["m1"]
        fingers = shapes["poly"]
        height = max(b.top for b in shapes["activ"])
        centres = [b.center().x for b in stripes]
        sources, drains = centres[0::2], centres[1::2]
        left, right = centres[0], centres[-1]

        # gate bar under the channel
        gates = [b.center().x for b in fingers]
        box(cell, "poly", min(fingers[0].left, gates[0] - 0.15), -0.58,
            max(fingers[-1].right, gates[-1] + 0.15), -0.18)
        for finger, x in zip(fingers, gates):
            if finger.bottom > -0.18:
                box(cell, "poly", finger.left, -0.18, finger.right, finger.bottom)
            box(cell, "poly", x - 0.15, -0.58, x + 0.15, -0.18)
            box(cell, "cont", x - 0.08, -0.51, x + 0.08, -0.35)
        gate_x = left - 1.2
        box(cell, "m1", gate_x - 0.19, -0.58, gates[-1] + 0.15, -0.28)
        via(cell, gate_x, -0.43, "m1", "m3")

        # source strap through the middle, drain strap above it
        source_y = max(height / 2, 0.21)
        drain_y = max(source_y + 0.59, height - 0.3)
        for x in sources:
            box(cell, "v1", x - 0.095, source_y - 0.095, x + 0.095, source_y + 0.095)
            box(cell, "m1", x - 0.105, source_y - 0.225, x + 0.105, source_y + 0.225)
        for x in drains:
            box(cell, "m1", x - 0.08, height - 0.1, x + 0.08, drain_y + 0.145)
            box(cell, "v1", x - 0.095, drain_y - 0.095, x + 0.095, drain_y + 0.095)
            box(cell, "m1", x - 0.105, drain_y - 0.145, x + 0.105, drain_y + 0.145)
        source_x, drain_x = left - 0.6, right + 0.6
        box(cell, "m2", source_x - 0.19, source_y - 0.19, sources[-1] + 0.145, source_y + 0.19)
        box(cell, "m2", drains[0] - 0.145, drain_y - 0.19, drain_x + 0.19, drain_y + 0.19)
        via(cell, source_x, source_y, "m2", "m3")
        via(cell, drain_x, drain_y, "m2", "m3")
        terminals = {"g": (gate_x, -0.43), "s": (source_x, source_y), "d": (drain_x, drain_y)}
        extent = pya.DBox(gate_x - 0.4, -0.7, drain_x + 0.4, drain_y + 0.4)
        return cell, terminals, extent


class Tap:
    """A substrate or well tap lifted to a Metal3 pad."""

    def __init__(self, kind):
        key = (kind,)
        if key not in Device.cache:
            tap = pcell(kind, w="1u", l="1u")
            cell = layout.create_cell(kind + "_lifted")
            place(cell, tap, 0, 0)
            via(cell, 0.5, 0.5, "m1", "m3")
            Device.cache[key] = (cell, {"b": (0.5, 0.5)}, pya.DBox(-0.3, -0.3, 1.3, 1.3))
        self.cell, self.terminals, self.extent = Device.cache[key]


class Resistor:
    """An rppd cut into an even number of upright segments in series, both ends at the bottom.

    The kit's LVS merges series segments, so a long resistor fits a row of short devices.
    """

    def __init__(self, w, length, segments):
        key = ("rppd", w, length, segments)
        if key not in Device.cache:
            pieces = [snap(length / segments)] * (segments - 1)
            pieces.append(round(length - sum(pieces), 3))
            cell = layout.create_cell("rppd_w%g_l%g_s%d" % (w, length, segments))
            pitch = w + 1.2
            for i, piece in enumerate(pieces):
                place(cell, pcell("rppd", w="%gu" % w, l="%gu" % piece, b=0), i * pitch, 0)
            top = max(pieces)
            for i in range(segments - 1):
                x = i * pitch
                if i % 2 == 0:
                    box(cell, "m1", x + 0.02, pieces[i] + 0.13, x + pitch + w - 0.02, pieces[i] + 0.43)
                    if pieces[i + 1] != pieces[i]:
                        box(cell, "m1", x + pitch + 0.02, min(pieces[i], pieces[i + 1]) + 0.13,
                            x + pitch + w - 0.02, max(pieces[i], pieces[i + 1]) + 0.43)
                else:
                    box(cell, "m1", x + 0.02, -0.43, x + pitch + w - 0.02, -0.13)
            ends = {"a": (w / 2, -0.28), "b": ((segments - 1) * pitch + w / 2, -0.28)}
            for x, y in ends.values():
                via(cell, x, y, "m1", "m3")
            extent = pya.DBox(-0.4, -0.7, (segments - 1) * pitch + w + 0.4, top + 0.8)
            Device.cache[key] = (cell, ends, extent)
        self.cell, self.terminals, self.extent = Device.cache[key]


class Row:
    """Devices in a row facing a channel of Metal4 tracks; Metal3 wires join each pad to its track."""

    def __init__(self, cell):
        self.cell = cell
        self.pads = []         # (net, x, y)
        self.gates = []        # the gate pads among them
        self.bodies = []       # placed extents, for wells and taps

    def add(self, part, x, y, nets, flip=False, mirror=False):
        """Place part with its lower-left extent at (x, y); flip turns it upside down, pads facing
        down, and mirror turns it left for right."""
        trans = pya.DTrans(2 if mirror else 0, flip != mirror, 0, 0)
        extent = trans * part.extent
        trans = pya.DTrans(x - extent.left, y - extent.bottom) * trans
        self.cell.insert(pya.DCellInstArray(part.cell.cell_index(), trans))
        for terminal, net in nets.items():
            point = trans * pya.DPoint(*part.terminals[terminal])
            self.pads.append((net, point.x, point.y))
            if terminal == "g":
                self.gates.append((net, point.x, point.y))
        placed = trans * extent
        self.bodies.append((part, placed))
        return placed


class Channel:
    """Horizontal Metal4 tracks, one a net, each running from the cell's left edge, where its port
    is labelled, to its last via. A net named again is a shield on vss tied at the left edge."""

    def __init__(self, cell, nets, bottom, left, pitch=0.6):
        self.cell, self.left = cell, left
        self.y, self.shields = {}, []
        for i, net in enumerate(nets):
            y = bottom + 0.3 + i * pitch
            if net in self.y:
                self.shields.append(y)
            else:
                self.y[net] = y
        self.reach = {net: left for net in self.y}
        self.start = {}
        self.top = bottom + 0.3 + (len(nets) - 1) * pitch + 0.3

    def use(self, net, x):
        self.reach[net] = max(self.reach[net], x)
        self.start[net] = min(self.start.get(net, x), x)

    def join(self, pads, metal="m3"):
        """Metal3 from pads below the tracks; pads above use Metal5, so the two sets never meet."""
        for net, x, y in pads:
            track = self.y[net]
            self.use(net, x)
            if metal == "m5":
                via(self.cell, x, y, "m3", "m5")
            wire(self.cell, metal, x, y, x, track)
            via(self.cell, x, track, "m4", metal) if metal == "m5" else via(self.cell, x, track, "m3", "m4")

    def cap(self, w, x, top, bottom):
        """A cap_cmim over the tracks at x: bottom plate down to its track, top plate through an island."""
        low, high = sorted((self.y[top], self.y[bottom]))
        y = (low + high) / 2 - w / 2
        assert high - low <= w - 2.4, "tracks %s and %s too far apart for a %g um cap" % (top, bottom, w)
        place(self.cell, pcell("cmim", w="%gu" % w, l="%gu" % w), x, y)
        via(self.cell, x + w / 2, self.y[bottom], "m4", "m5")
        self.use(bottom, x + w / 2)
        island = x + w + 0.6 + 0.21 + 0.41
        track = self.y[top]
        box(self.cell, "tm1", x + w - 2.5, track - 0.82, island + 0.82, track + 0.82)
        via(self.cell, island, track, "m4", "tm1")
        self.use(top, island)
        return island + 0.82

    def label(self, ports):
        """Draw the tracks, which are as wide as the via pads so that two vias side by side leave
        no notch, and label the ports. A port's track starts at the left edge, any other track
        at its first via."""
        for net, y in self.y.items():
            start = self.left if net in ports else self.start.get(net, self.left)
            if net == "vss" and self.shields:
                start = self.left - 0.7
            wire(self.cell, "m4", start, y, self.reach[net], y, 0.38)
        end = max(self.reach.values())
        tie = self.left - 0.5
        for y in self.shields:
            wire(self.cell, "m4", self.left - 0.7, y, end, y, 0.38)
            via(self.cell, tie, y, "m3", "m4")
        if self.shields:
            ties = self.shields + [self.y["vss"]]
            wire(self.cell, "m3", tie, min(ties), tie, max(ties))
            via(self.cell, tie, self.y["vss"], "m3", "m4")
        for net in ports:
            label(self.cell, "m4", net, self.left + 0.1, self.y[net])
            PORTS.setdefault(self.cell.name, {})[net] = ("m4", self.left, self.y[net])


def well(cell, placed, margin=0.6):
    """NWell over placed extents."""
    area = pya.DBox()
    for body in placed:
        area += body
    box(cell, "nwell", area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)


# capacitor array
HALF, QUARTER = 7.02, 4.95
CHANNEL = 3.6          # bottom-plate wires between columns, on Metal4
PLATE = HALF + 1.2     # Metal5 around a half unit
ROW_GAP = 1.0
SPINE_GAP = 5.2        # a summing-node spine between the array and the dummy row
PITCH_X = PLATE + CHANNEL
PITCH_Y = PLATE + ROW_GAP
ROWS, COLUMNS = 5, 4

# point-symmetric pairs about the array's centre: (row, column) and (4 - row, 3 - column)
ASSIGN = {}
for side, (left, right) in (("p", (0, 3)), ("n", (1, 2))):
    for row, (first, second) in enumerate((("cf", "cf"), ("u1a", "u1b"), ("qa", "qb"), ("u2a", "u2b"), ("u3a", "u3b"))):
        ASSIGN[(row, left)] = first + side
        ASSIGN[(ROWS - 1 - row, right)] = second + side


def unit_origin(row, column):
    """Lower-left corner of the MIM of a half unit; rows -1 and ROWS are dummies."""
    x = column * PITCH_X
    y = row * PITCH_Y
    if row < 0:
        y -= SPINE_GAP
    if row >= ROWS:
        y += SPINE_GAP
    return x, y


def draw_capdac():
    cell = layout.create_cell("capdac")
    half = pcell("cmim", w="7.02u", l="7.02u")
    quarter = pcell("cmim", w="4.95u", l="4.95u")
    top_stripes = {"p": [], "n": []}
    cf_ends = {}

    # active units, each with its bottom-plate wire in the channel to its left
    for (row, column), net in ASSIGN.items():
        x, y = unit_origin(row, column)
        if net.startswith("q"):
            offset = (HALF - QUARTER) / 2
            place(cell, quarter, x + offset, y + offset)
            # only the tab grows, so that the top-plate stripe passes over no more plate than at a half unit
            box(cell, "m5", x - 0.6, y + HALF / 2 - 0.5, x + offset, y + HALF / 2 + 0.5)
        else:
            place(cell, half, x, y)
        side = net[-1]
        track = x - 0.6 - CHANNEL + 0.5 + row * 0.62
        tab_y = y + HALF / 2
        box(cell, "m5", track - 0.19, tab_y - 0.5, x, tab_y + 0.5)
        via(cell, track, tab_y, "m4", "m5")
        end = unit_origin(-1, 0)[1] - 3.0
        if net.startswith("cf"):
            end -= 1.0 if side == "p" else 1.6
            cf_ends.setdefault(side, []).append((track, end))
        wire(cell, "m4", track, tab_y, track, end)
        label(cell, "m4", net, track, end)
        PORTS.setdefault("capdac", {}).setdefault(net, ("m4", track, end))
        top_stripes[side].append(column)

    # the two halves of Cf joined on Metal3 past the other wires' ends
    for ends in cf_ends.values():
        (x1, y), (x2, _) = ends
        wire(cell, "m3", x1, y, x2, y)
        via(cell, x1, y, "m3", "m4")
        via(cell, x2, y, "m3", "m4")

    # top plates: a narrow TopMetal1 stripe down each column, p joined above the array and n below it
    inset = 0.36
    column_bottom = -0.6
    column_top = unit_origin(ROWS - 1, 0)[1] + HALF + 0.6
    spine_top = column_top + 1.64 + 0.5
    spine_bottom = column_bottom - 1.64 - 0.5
    left = unit_origin(0, -1)[0] - 3.0
    right = unit_origin(0, COLUMNS)[0] + HALF + 3.0
    for side, columns in top_stripes.items():
        for column in set(columns):
            middle = unit_origin(0, column)[0] + HALF / 2
            if side == "p":
                box(cell, "tm1", middle - 0.82, column_bottom, middle + 0.82, spine_top)
            else:
                box(cell, "tm1", middle - 0.82, spine_bottom, middle + 0.82, column_top)
    box(cell, "tm1", left, spine_top, right, spine_top + 1.64)
    box(cell, "tm1", left, spine_bottom - 1.64, right, spine_bottom)
    label(cell, "tm1", "topp", left + 1, spine_top + 0.82)
    label(cell, "tm1", "topn", left + 1, spine_bottom - 0.82)
    PORTS["capdac"]["topp"] = ("tm1", left, spine_top + 0.82)
    PORTS["capdac"]["topn"] = ("tm1", left, spine_bottom - 0.82)

    # dummy ring on vss: Metal5 joined all round, each top plate tied down outside its MIM
    ring = [(row, column) for row in range(-1, ROWS + 1) for column in range(-1, COLUMNS + 1)
            if row in (-1, ROWS) or column in (-1, COLUMNS)]
    for row, column in ring:
        x, y = unit_origin(row, column)
        place(cell, half, x, y)
        if row == -1:
            box(cell, "m5", x - 0.6, y - 2.6, x + HALF + 0.6, y)
            box(cell, "tm1", x + inset, y - 2.4, x + HALF - inset, y + 1)
            for i in range(5):
                box(cell, "tv1", x + 1 + i * 1.2, y - 1.8, x + 1.42 + i * 1.2, y - 1.38)
        elif row == ROWS:
            box(cell, "m5", x - 0.6, y + HALF, x + HALF + 0.6, y + HALF + 2.6)
            box(cell, "tm1", x + inset, y + HALF - 1, x + HALF - inset, y + HALF + 2.4)
            for i in range(5):
                box(cell, "tv1", x + 1 + i * 1.2, y + HALF + 1.38, x + 1.42 + i * 1.2, y + HALF + 1.8)
        else:
            outer = -1 if column == -1 else 1
            edge = x if outer < 0 else x + HALF
            box(cell, "m5", edge, y - 0.6, edge + outer * 2.6, y + HALF + 0.6)
            box(cell, "tm1", edge - outer * 1, y + inset, edge + outer * 2.4, y + HALF - inset)
            for i in range(5):
                tx = edge + outer * 1.59
                box(cell, "tv1", tx - 0.21, y + 1 + i * 1.2, tx + 0.21, y + 1.42 + i * 1.2)
    for row, column in ring:
        x, y = unit_origin(row, column)
        if column + 1 <= COLUMNS and (row, column + 1) in ring:
            box(cell, "m5", x + HALF, y - 0.6, x + PITCH_X, y + 0.6)
        if (row + 1, column) in ring:
            box(cell, "m5", x - 0.6, y, x + 0.6, unit_origin(row + 1, column)[1])
    x, y = unit_origin(-1, -1)
    label(cell, "m5", "vss", x, y - 1)
    PORTS["capdac"]["vss"] = ("m5", x, y - 1)
    return cell


# bootstrapped switch: the boost capacitor's side in um, as in the schematic
BOOST_SIDE = 18.0


def draw_bootstrap():
    cell = layout.create_cell("bootstrap")
    nmos = Row(cell)
    x = 0
    switch = Device("nmos", 1.2, 0.13, 1)
    fingers = [(switch, dict(g="gate", d="in", s="out%d" % i)) for i in range(8)]
    core = [
        (Device("nmos", 0.8, 0.13, 1), dict(g="gate", d="in", s="bottom")),
        (Device("nmos", 0.5, 0.13, 1), dict(g="ckb", d="bottom", s="vss")),
        (Device("nmos", 0.5, 0.13, 1), dict(g="ck", d="lift", s="bottom")),
        (Device("nmos", 1.0, 0.13, 1), dict(g="vdd", d="gate", s="tail")),
        (Device("nmos", 1.0, 0.13, 1), dict(g="ckb", d="tail", s="vss")),
    ]
    ptap = (Tap("ptap1"), dict(b="vss"))
    row = [ptap] + fingers[:4] + [ptap] + fingers[4:] + [ptap] + core + [ptap]
    for part, nets in row:
        body = nmos.add(part, x, 0, nets)
        if part is core[0][0]:
            link, core_left = body.right + 0.3, body.left
        x = body.right + 0.6
    row_right = x
    row_top = max(body.top for _, body in nmos.bodies)

    outputs = ["out%d" % i for i in range(8)]
    # the boosted gate swings by more than the supply, so a shield keeps it off the input track
    nets = ["vss", "ck", "ckb", "vdd", "tail", "lift", "bottom", "gate", "vss", "in", "vss"]
    nets += outputs[:4] + ["vss"] + outputs[4:] + ["vss", "boost"]
    channel = Channel(cell, nets, row_top + 0.4, 0)
    pmos = Row(cell)
    y = channel.top + 0.4
    x = core_left
    boosted = []
    for part, nets_ in ((Tap("ntap1"), dict(b="boost")),
                        (Device("pmos", 0.5, 0.13, 1), dict(g="gate", d="vdd", s="boost")),
                        (Device("pmos", 2.0, 0.13, 1), dict(g="lift", d="gate", s="boost"))):
        body = pmos.add(part, x, y, nets_, flip=True)
        boosted.append(body)
        x = body.right + 0.6
    well(cell, boosted)
    x += 1.8 + 1.2
    supplied = []
    for part, nets_ in ((Device("pmos", 0.5, 0.13, 1), dict(g="ck", d="lift", s="vdd")),
                        (Tap("ntap1"), dict(b="vdd"))):
        body = pmos.add(part, x, y, nets_, flip=True)
        supplied.append(body)
        x = body.right + 0.6
    well(cell, supplied)
    # the boosted gate reaches the fingers from below, so that no gate wire runs beside an output wire
    down = [pad for pad in nmos.gates if pad[0] == "gate"]
    below = Channel(cell, ["gate"], -1.0, 0)
    below.join(down)
    below.join([("gate", link, channel.y["gate"])])
    channel.use("gate", link)
    via(cell, link, channel.y["gate"], "m3", "m4")
    below.label([])
    channel.join([pad for pad in nmos.pads if pad not in down])
    channel.join(pmos.pads, "m5")

    # boost capacitor past the rows, joined to its two tracks
    side = BOOST_SIDE
    cap = pcell("cmim", w="%gu" % side, l="%gu" % side)
    cap_x = row_right + 1.0
    cap_y = channel.y["bottom"] - 2.0
    place(cell, cap, cap_x, cap_y)
    via(cell, cap_x + 6, channel.y["bottom"], "m4", "m5")
    channel.use("bottom", cap_x + 6)
    island_x = cap_x + side + 0.6 + 0.21 + 0.82
    boost_y = channel.y["boost"]
    box(cell, "tm1", cap_x + 10, boost_y - 0.82, island_x + 0.82, boost_y + 0.82)
    via(cell, island_x, channel.y["boost"], "m4", "tm1")
    channel.use("boost", island_x)
    channel.label(["in", "ck", "ckb", "vdd", "vss"] + outputs)
    return cell


# standard cells, with a Metal1 via spot on each pin that leaves room for a Metal2 wire up to the tracks
# (pin: via x, via y, True for a via drawn across rather than along, Metal2 wire x)
PINS = {
    "sg13g2_inv_1": {"A": (0.4675, 1.685, False, 0.4675), "Y": (0.97, 2.8, False, 0.97)},
    "sg13g2_nand2_1": {"B": (0.475, 1.685, False, 0.475), "A": (1.435, 1.685, False, 1.435),
                       "Y": (0.96, 2.8, False, 0.96)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685, False, 0.515), "B": (1.4125, 1.685, False, 1.4125),
                      "Y": (0.975, 0.9, False, 0.975)},
    "sg13g2_and2_1": {"A": (0.44, 0.68, False, 0.44), "B": (0.975, 1.65, False, 0.975),
                      "X": (2.1575, 2.8, False, 2.1575)},
    "sg13g2_or2_1": {"B": (0.77, 2.25, True, 0.77), "A": (1.11, 1.765, True, 1.45),
                     "X": (1.975, 2.8, False, 1.975)},
    "sg13g2_nand3_1": {"C": (0.475, 1.6975, False, 0.475), "B": (1.03, 1.6975, False, 1.5),
                       "A": (1.95, 1.6975, False, 1.95), "Y": (0.92, 2.8, False, 0.92)},
    "sg13g2_dfrbp_1": {"D": (0.4275, 1.48, False, 0.4275), "RESET_B": (2.4475, 1.7375, False, 2.4475),
                       "CLK": (6.72, 1.68, False, 6.72), "Q_N": (11.53, 2.5, False, 11.53),
                       "Q": (13.455, 2.8, False, 13.455)},
}
STDCELL_HEIGHT = 3.78
stdcells = {}


def stdcell(name):
    if name not in stdcells:
        if not stdcells:
            library = pya.Layout()
            library.read(STDCELL_GDS)
            stdcells["library"] = library
        library = stdcells["library"]
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        stdcells[name] = cell
    return stdcells[name]


class CellRow:
    """Standard cells in a row, spaced apart, with rails, wells and implants drawn through the gaps."""

    GAP = 0.8

    def __init__(self, cell, x, y):
        self.cell, self.x0, self.y, self.x = cell, x, y, x
        self.pads = []       # (net, via x, via y, across, wire x)
        self.gaps = []

    def add(self, name, nets):
        child = stdcell(name)
        place(self.cell, child, self.x, self.y)
        for pin, net in nets.items():
            vx, vy, across, wx = PINS[name][pin]
            self.pads.append((net, self.x + vx, self.y + vy, across, self.x + wx))
        width = child.bbox().width() * layout.dbu - 0.48
        self.x += width + self.GAP
        self.gaps.append(self.x - self.GAP / 2)

    def finish(self):
        """Rails along the row; wells and implants only across the gaps, the cells keep their own."""
        y = self.y
        right = self.x - self.GAP
        box(self.cell, "m1", self.x0, y - 0.22, right, y + 0.22)
        box(self.cell, "m1", self.x0, y + 3.56, right, y + 4.0)
        for middle in self.gaps[:-1]:
            left, right_ = middle - self.GAP / 2, middle + self.GAP / 2
            box(self.cell, "nwell", left, y + 1.75, right_, y + 4.17)
            box(self.cell, "psd", left - 0.07, y - 0.18, right_ + 0.07, y + 0.18)
            box(self.cell, "psd", left - 0.07, y + 1.76, right_ + 0.07, y + 3.6)
        self.right = right


def join_cells(channel, row, rails):
    """Metal2 from each pin and from the rails up to the tracks; Metal3 pads of one net merged on a track."""
    cell = channel.cell
    spots = []
    for net, vx, vy, across, wx in row.pads:
        vx, vy, wx = snap(vx), snap(vy), snap(wx)
        box(cell, "v1", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
        if across:
            box(cell, "m1", vx - 0.145, vy - 0.105, vx + 0.145, vy + 0.105)
            box(cell, "m2", min(vx, wx) - 0.145, vy - 0.1, max(vx, wx) + 0.1, vy + 0.1)
        else:
            box(cell, "m1", vx - 0.105, vy - 0.145, vx + 0.105, vy + 0.145)
            if wx != vx:
                box(cell, "m2", min(vx, wx) - 0.1, vy - 0.145, max(vx, wx) + 0.1, vy + 0.145)
        spots.append((net, wx, vy))
    for net, x, y in rails:
        via(cell, x, y, "m1", "m2")
        spots.append((net, x, y))
    pads = {}
    for net, x, y in spots:
        track = channel.y[net]
        channel.use(net, x)
        box(cell, "m2", x - 0.1, y - 0.145, x + 0.1, track + 0.145)
        box(cell, "v2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        box(cell, "v3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        pads.setdefault(track, []).append(x)
    for track, xs in pads.items():
        xs.sort()
        start = xs[0]
        for previous, x in zip(xs, xs[1:] + [None]):
            if x is None or x - previous > 0.6:
                box(cell, "m3", start - 0.19, track - 0.19, previous + 0.19, track + 0.19)
                start = x


# reference switches and their decode
def draw_mdacswitch():
    cell = layout.create_cell("mdacswitch")
    bits = [("u1ap", "d3"), ("u2ap", "d2"), ("u3ap", "d1"), ("u1bp", "d4"), ("u2bp", "d5"), ("u3bp", "d6")]
    row = CellRow(cell, 0, 0)
    row.add("sg13g2_dfrbp_1", dict(Q="mode_q", Q_N="mode_qb", CLK="p1", D="mode", RESET_B="vdd"))
    for plate, code in bits:
        twin = plate[:-1] + "n"
        row.add("sg13g2_nand2_1", dict(Y="gp_" + plate, A="p2", B=code))
        row.add("sg13g2_nor2_1", dict(Y="gn_" + plate, A="p2b", B=code))
        row.add("sg13g2_inv_1", dict(Y="gn_" + twin, A="gp_" + plate))
        row.add("sg13g2_inv_1", dict(Y="gp_" + twin, A="gn_" + plate))
    row.add("sg13g2_nand3_1", dict(Y="shift_n", A="p2", B="mode_q", C="d1"))
    row.add("sg13g2_and2_1", dict(X="gn_qbp", A="shift_n", B="gp_qbp"))
    row.add("sg13g2_or2_1", dict(X="gp_qbp", A="shift_n", B="gn_qbp"))
    row.add("sg13g2_inv_1", dict(Y="gp_qbn", A="gn_qbp"))
    row.add("sg13g2_inv_1", dict(Y="gn_qbn", A="gp_qbp"))
    row.finish()

    plates = [p for p, _ in bits] + [p[:-1] + "n" for p, _ in bits] + ["qap", "qbp", "qan", "qbn"]
    gates = ["g%s_%s" % (kind, p) for p in plates for kind in "pn" if not p.startswith("qa")]
    ports = ["d1", "d2", "d3", "d4", "d5", "d6", "mode", "p1", "p2", "p2b", "mode_q", "mode_qb"]
    nets = ["vss", "vdd"] + ports + ["p1b", "shift_n"] + gates + ["vrefp", "vrefn"] + plates
    channel = Channel(cell, nets, STDCELL_HEIGHT + 0.6, -0.5)
    rails = [("vss", row.gaps[0], 0), ("vdd", row.gaps[1], 3.78),
             ("vss", row.gaps[-2], 0), ("vdd", row.gaps[-3], 3.78)]
    join_cells(channel, row, rails)

    # switches above the tracks: p-type in one well, n-type beside it
    switches = Row(cell)
    y = channel.top + 0.6
    x = 0.0
    pfet, nfet = Device("pmos", 5.0, 0.13, 1), Device("nmos", 2.5, 0.13, 1)
    gate = {"qap": ("vss", "vss"), "qan": ("vdd", "vdd")}
    bodies = []
    for i, plate in enumerate(plates):
        if i % 6 == 0:
            bodies.append(switches.add(Tap("ntap1"), x, y, dict(b="vdd"), flip=True))
            x = bodies[-1].right + 0.6
        g = gate.get(plate, ("gp_" + plate, None))[0]
        bodies.append(switches.add(pfet, x, y, dict(g=g, s="vrefp", d=plate), flip=True))
        x = bodies[-1].right + 0.6
    bodies.append(switches.add(Tap("ntap1"), x, y, dict(b="vdd"), flip=True))
    well(cell, bodies)
    x = bodies[-1].right + 0.6 + 1.2
    for i, plate in enumerate(plates):
        if i % 6 == 0:
            x = switches.add(Tap("ptap1"), x, y, dict(b="vss"), flip=True).right + 0.6
        g = gate.get(plate, (None, "gn_" + plate))[1]
        x = switches.add(nfet, x, y, dict(g=g, s="vrefn", d=plate), flip=True).right + 0.6
    switches.add(Tap("ptap1"), x, y, dict(b="vss"), flip=True)
    channel.join(switches.pads, "m5")
    channel.label(ports + ["p1b", "vrefp", "vrefn", "vdd", "vss"] + plates)
    return cell


# common-mode feedback
def draw_cmfb():
    cell = layout.create_cell("cmfb")
    devices = Row(cell)
    x = 0
    parts = [
        (Tap("ptap1"), dict(b="vss")),
        (Device("nmos", 0.3, 0.13, 1), dict(g="p1", d="sr", s="vcmref")),
        (Device("nmos", 0.15, 0.13, 1), dict(g="p1b", d="sr", s="sr")),
        (Device("nmos", 0.3, 0.13, 1), dict(g="p2", d="sense", s="sr")),
        (Device("nmos", 0.15, 0.13, 1), dict(g="p2b", d="sense", s="sense")),
        (Device("nmos", 4.0, 1.0, 1), dict(g="sense", d="xc", s="vss")),
        (Device("nmos", 16.0, 0.5, 1), dict(g="vcasc", d="vcmfb", s="xc")),
        (Tap("ptap1"), dict(b="vss")),
    ]
    for part, nets in parts:
        x = devices.add(part, x, 0, nets).right + 0.6
    x += 1.2
    supplied = [devices.add(Device("pmos", 6.0, 0.5, 1), x, 0, dict(g="vcmfb", d="vcmfb", s="vdd"))]
    supplied.append(devices.add(Tap("ntap1"), supplied[0].right + 0.6, 0, dict(b="vdd")))
    well(cell, supplied)
    row_right = supplied[-1].right + 0.6
    row_top = max(body.top for _, body in devices.bodies)

    # the switches' clocks below the row, so that no clock wire runs beside sr or sense
    clocks = ["p1", "p1b", "p2", "p2b"]
    below = Channel(cell, clocks, -0.4 - 0.6 * len(clocks), 0)
    down = [pad for pad in devices.pads if pad[0] in clocks]
    below.join(down)
    below.label(clocks)
    # shields between the sensing nets, so that both sides load sense and sr alike
    nets = ["vss", "vdd", "vcmref", "vcasc", "vcmfb", "xc", "vcm", "vss", "outp", "vss", "sense", "vss", "outn",
            "vss", "sp", "vss", "sr", "vss", "sn", "vss"]
    channel = Channel(cell, nets, row_top + 0.4, 0)
    channel.join([pad for pad in devices.pads if pad not in down])

    # capacitors over the tracks
    x = 0.6
    for w, top, bottom in ((5.16, "outp", "sense"), (5.16, "outn", "sense"), (6.32, "sp", "sr"),
                           (6.32, "sn", "sr"), (28.28, "sense", "vss")):
        x = channel.cap(w, x, top, bottom) + 1.64 + 0.6
    channel.label(["outp", "outn", "vcm", "vcmfb", "vcmref", "vcasc", "sp", "sn", "sense", "vdd", "vss"])
    return cell


# two-stage amplifier
def draw_ota():
    cell = layout.create_cell("ota")
    lower = Row(cell)

    # n-type row: bias on the left, the input quad in the middle, each side's devices mirrored
    half = Device("nmos", 16.0, 0.4, 4)
    cascode, sink = Device("nmos", 16.0, 0.3, 4), Device("nmos", 48.0, 0.5, 8)
    ptap = Tap("ptap1")
    dummy = dict(g="vss", d="vss", s="vss")
    sides = {
        "p": [(sink, dict(g="ibias", d="outp", s="vss")), (ptap, dict(b="vss")),
              (cascode, dict(g="vbnc", d="o1p", s="x1p"))],
        "n": [(sink, dict(g="ibias", d="outn", s="vss")), (ptap, dict(b="vss")),
              (cascode, dict(g="vbnc", d="o1n", s="x1n"))],
    }
    a = dict(g="inp", d="x1p", s="tail")
    b = dict(g="inn", d="x1n", s="tail")
    parts = [
        (ptap, dict(b="vss"), False),
        (Device("nmos", 4.0, 0.5, 1), dict(g="ibias", d="vbpc", s="vss"), False),
        (Device("nmos", 4.0, 0.5, 1), dict(g="ibias", d="vbp", s="vss"), False),
        (Device("nmos", 8.0, 0.5, 2), dict(g="ibias", d="ibias", s="vss"), False),
        (Device("nmos", 2.9, 0.3, 1), dict(g="vbnc", d="vbnc", s="yc"), False),
        (Device("nmos", 48.0, 0.5, 8), dict(g="ibias", d="tail", s="vss"), False),
    ]
    parts += [(part, nets, False) for part, nets in sides["p"]]
    parts += [(ptap, dict(b="vss"), False), (half, dummy, False), (half, a, False), (half, b, False),
              ("axis", dict(b="vss"), False), (half, b, True), (half, a, True), (half, dummy, True), (ptap, dict(b="vss"), True)]
    parts += [(part, nets, True) for part, nets in reversed(sides["n"])]
    parts += [(ptap, dict(b="vss"), True)]
    x = 0
    for part, nets, mirror in parts:
        body = lower.add(ptap if part == "axis" else part, x, 0, nets, mirror=mirror)
        if part == "axis":
            axis = body.center().x
        x = body.right + 0.6
    lower_right = x
    row_top = max(body.top for _, body in lower.bodies)

    # each side's nets together, a shield between the sides and around the inputs
    nets = ["vss", "ibias", "vbp", "vbpc", "xa", "yc", "vbnc", "vss", "vcmfb", "vss", "tail", "vss", "inp", "vss",
            "inn", "vss", "x1p", "y5p", "o1p", "zp", "outp", "vss", "outn", "zn", "o1n", "y5n", "x1n", "vdd"]
    channel = Channel(cell, nets, row_top + 0.4, 0.0)

    # p-type row above the tracks, its sides mirrored about the same axis, resistors beside its well
    upper = Row(cell)
    y = channel.top + 0.6
    load, cascode, driver = Device("pmos", 24.0, 0.5, 4), Device("pmos", 24.0, 0.25, 4), Device("pmos", 72.0, 0.2, 12)
    ntap = Tap("ntap1")
    sides = {
        "p": [(ntap, dict(b="vdd")), (driver, dict(g="o1p", d="outp", s="vdd")),
              (load, dict(g="vcmfb", d="y5p", s="vdd")), (cascode, dict(g="vbpc", d="o1p", s="y5p"))],
        "n": [(ntap, dict(b="vdd")), (driver, dict(g="o1n", d="outn", s="vdd")),
              (load, dict(g="vcmfb", d="y5n", s="vdd")), (cascode, dict(g="vbpc", d="o1n", s="y5n"))],
    }
    bias = Device("pmos", 4.0, 0.5, 1)
    parts = [(Device("pmos", 4.4, 0.25, 1), dict(g="vbpc", d="vbpc", s="xa"), False)]
    parts += [(part, nets, False) for part, nets in sides["p"]]
    parts += [(bias, dict(g="vbp", d="vbp", s="vdd"), False), ("axis", dict(b="vdd"), False),
              (bias, dict(g="vbp", d="vbnc", s="vdd"), True)]
    parts += [(part, nets, True) for part, nets in reversed(sides["n"])]
    offset = 0.0
    for part, _, _ in parts:
        width = (ntap if part == "axis" else part).extent.width()
        if part == "axis":
            offset += width / 2
            break
        offset += width + 0.6
    x = axis - offset
    wells = []
    for part, nets, mirror in parts:
        wells.append(upper.add(ntap if part == "axis" else part, x, y, nets, flip=True, mirror=mirror))
        x = wells[-1].right + 0.6
    well(cell, wells)
    x += 1.0
    x = upper.add(Resistor(1.0, 8.7, 2), x, y, dict(a="o1n", b="zn"), flip=True, mirror=True).right + 0.6
    upper.add(Resistor(0.5, 30.5, 4), x, y, dict(a="yc", b="tail"), flip=True)
    x = wells[0].left - 1.0
    for resistor, nets in ((Resistor(1.0, 8.7, 2), dict(a="o1p", b="zp")),
                           (Resistor(0.5, 51.65, 8), dict(a="vdd", b="xa"))):
        x -= resistor.extent.width()
        upper.add(resistor, x, y, nets, flip=True)
        x -= 0.6
    assert x > 0, "resistors run past the left edge"
    channel.join(lower.pads)
    channel.join(upper.pads, "m5")

    # Miller capacitors past the right end, so that no input track runs under an output plate
    right = max(lower_right, max(body.right for _, body in upper.bodies)) + 1.0
    right = channel.cap(15.28, right, "zp", "outp") + 2.0
    channel.cap(15.28, right, "zn", "outn")
    channel.label(["inp", "inn", "outp", "outn", "o1p", "o1n", "vcmfb", "ibias", "vdd", "vss"])
    return cell


# assembly: the leaves on both sides of a column of Metal5 tracks, one a net
def read_subckts(path):
    """Ports and instances of each .subckt in a SPICE file, continuation lines joined."""
    text = open(path).read().replace("\n+", " ")
    subckts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "instances": []}
        elif words[0][0] in "xX" and subckts:
            current["instances"].append((words[0].lower(), words[-1], words[1:-1]))
    return subckts


def draw_mdac(schematic="spice/mdac.sp", leaves="build/xschem"):
    cell = layout.create_cell("mdac")
    mdac = read_subckts(schematic)["mdac"]
    ports = {}
    for name in ("capdac", "bootstrap", "mdacswitch", "ota", "cmfb"):
        ports[name] = read_subckts("%s/%s.spice" % (leaves, name))[name]["ports"]
    instances = {name: (leaf, dict(zip(ports[leaf], nets))) for name, leaf, nets in mdac["instances"]}

    # a column of Metal5 tracks, one a net: each side's signals together, the shared nets between
    # the two sides, and the summing nodes rightmost and well apart. The outputs lie next to the
    # shared nets and the static references next to the summing nodes.
    used = {nets[port] for leaf, nets in instances.values() for port in PORTS[leaf]}
    sided = [net for net in used - {"sump", "sumn"} if net[-1] in "pn" and net[:-1] + "p" in used
             and net[:-1] + "n" in used and net not in ("p1", "p2")]
    rank = ["res", "o1", "s", "cf", "qa", "qb", "u1a", "u1b", "u2a", "u2b", "u3a", "u3b", "vin", "vref"]
    sided.sort(key=lambda net: rank.index(net[:-1]))
    shared = ["vss"] + sorted(used - set(sided) - {"sump", "sumn", "vss", "vdd"}) + ["vdd"]
    nets = [net for net in reversed(sided) if net.endswith("p")] + shared
    nets += [net for net in sided if net.endswith("n")]
    beside = ["xinp", "xinn", "xflp", "xfln"]
    edge = max(layout.cell(instances[name][0]).dbbox().width() for name in beside) + 1.0
    track_x = {net: edge + 1.5 + i * 0.6 for i, net in enumerate(nets)}
    track_x["sumn"] = track_x[nets[-1]] + 3.0
    track_x["sump"] = track_x["sumn"] + 3.0
    left = track_x["sump"] + 3.0

    # right of the tracks from the bottom up: reference switches, the array, and the rest above it;
    # left of the tracks and turned over, so that their ports face the tracks: the input and
    # flip-around switches beside the array
    stair = 1.0 + 18 * 0.6
    stubs = []           # (net, metal, x, y) to be joined to the net's track

    def put(name, x, y, turned=False):
        leaf, nets = instances[name]
        child = layout.cell(leaf)
        bbox = child.dbbox()
        dx = x + bbox.left if turned else x - bbox.left
        dy = y - bbox.bottom
        cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(2 if turned else 0, turned, dx, dy)))
        for port, (metal, px, py) in PORTS[leaf].items():
            if leaf != "capdac" or metal != "m4":
                stubs.append((nets[port], metal, dx - px if turned else dx + px, py + dy))
        return dx, dy, bbox

    _, _, bbox = put("xdac", left, 0.0)
    y = bbox.height() + 3.0 + stair
    dx, dy, bbox = put("xcap", left, y)
    leaf, nets = instances["xcap"]
    plates = sorted((x + dx, py + dy, port) for port, (metal, x, py) in PORTS[leaf].items() if metal == "m4")
    # a staircase: the further right a plate's wire, the lower it turns left
    lowest = min(py for _, py, _ in plates)
    for k, (x, py, port) in enumerate(plates):
        turn = lowest - 1.0 - k * 0.6
        wire(cell, "m4", x, py, x, turn)
        stubs.append((nets[port], "m4", x, turn))
    side = dy + unit_origin(-1, -1)[1]
    for name in beside:
        side += put(name, edge, side, turned=True)[2].height() + 1.0
    y = max(y + bbox.height(), side) + 3.0
    for name in ("xtop", "xota", "xcmfb", "xsho", "xsh1", "xcmr"):
        y += put(name, left, y)[2].height() + 3.0

    span = {}
    for net, metal, x, py in stubs:
        tx = track_x[net]
        if metal == "tm1":
            box(cell, "tm1", tx, py - 0.82, x + 0.5, py + 0.82)
            via(cell, tx, py, "m5", "tm1")
        else:
            if metal == "m5":
                via(cell, x, py, "m4", "m5")
            wire(cell, "m4", tx, py, x, py, 0.38)
            via(cell, tx, py, "m4", "m5")
        low, high = span.get(net, (py, py))
        span[net] = (min(low, py), max(high, py))
    for net, (low, high) in span.items():
        wire(cell, "m5", track_x[net], low, track_x[net], high)
        if net in mdac["ports"]:
            label(cell, "m5", net, track_x[net], high)
    return cell


def write(path):
    draw_capdac()
    draw_bootstrap()
    draw_mdacswitch()
    draw_cmfb()
    draw_ota()
    draw_mdac()
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mdac.gds")
