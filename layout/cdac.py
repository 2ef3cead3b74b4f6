# Split capacitor array layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

UNIT = 3.1
BRIDGE = 3.95         # puts the extracted array's bridge error nearest zero at trim code 8
TRIM_UNIT = 2.7

PLATE_MARGIN = 0.6    # Metal5 beyond MIM (MIM.c)
PLATE_GAP = 0.24      # Metal5 space beside lines over 0.39 um wide (M5.e)
PITCH = UNIT + 2 * PLATE_MARGIN + PLATE_GAP
BRIDGE_GAP = 0.5      # Metal5 space between the bridge and the MSB plate beside it
TOP_WIDTH = 1.64      # TopMetal1 width and space (TM1.a, TM1.b)
TOP_VIA = 0.42        # TopVia1 size and its TopMetal1 enclosure (TV1.a, TV1.d)
PAD_REACH = 0.44      # how far a TopMetal1 tab may sit off a pad's centre and still lie on it
VIA = 0.19
LINE_WIDTH = 0.28
LINE_OFFSETS = (-1.85, -1.35, 1.35, 1.85)  # Metal4 lines under a column, clear of the TopMetal1 joints
BUS_WIDTH = 0.3
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.46

# MSB block, top row first; entries are capacitor bits, D a dummy
MSB_MAP = [
    "D 9 8 8 8 9 D",
    "9 9 7 8 9 9 9",
    "7 9 6 5 6 9 7",
    "9 9 9 8 7 9 9",
    "D 9 8 8 8 9 D",
]

# Each TopMetal1 joint that crosses a unit's Metal5 margin adds about 0.1 fF from the top plate to that
# unit's bottom plate, and a unit beside the ring has fewer joints. These joints (block column, row) are
# left open, so that every group has exactly three joints a unit (the bridge's joint counts for bit 7).
OPEN_JOINTS = [((2, 2), (3, 2)), ((2, 2), (2, 3)), ((2, 3), (3, 3)), ((3, 1), (4, 1))]

# LSB block, top row first; bit 0 is the calibration dummy
LSB_MAP = [
    "3 4 4 3",
    "4 2 1 4",
    "4 0 2 4",
    "3 4 4 3",
]

# trim loads, top row first; entries are trim bits, each bit's column reaching the bottom row
TRIM_MAP = [
    "D D 2 3 3",
    "D D 2 3 3",
    "D 1 2 3 3",
    "0 1 2 3 3",
]

# columns of one side from the outer ring inwards; the centre column is shared
RING_COLUMN, MSB_COLUMN, BRIDGE_COLUMN, LSB_COLUMN, TRIM_COLUMN, CENTRE_COLUMN = 0, 1, 8, 9, 13, 18

# heights below the array (um)
BUS_Y = [-5.0, -5.6, -6.2, -6.8, -7.4, -8.0]   # bottom-plate buses, then the LSB-side node
ISLAND_Y = -0.9
JOG_Y = -6.5
GP_Y = -9.0        # first PMOS gate track, the others below it
PMOS_Y = -13.3
NWELL = (-13.9, -12.1)
MID_Y = -14.4      # first source and drain track, the others below it
NMOS_Y = -18.0
GN_Y = -19.0       # first NMOS gate track, the others below it
PIN_Y = -24.4

GP_TRACKS = ["rst_cm_b", "rst_lo_b", "rst_hi_b", "t3_b", "t2_b", "t1_b", "t0_b"]
MID_TRACKS = ["lsb", "tt", "vdd", "vss", "vcm", "vrefp", "vrefn"]
GN_TRACKS = ["t0_b", "t1_b", "t2_b", "t3_b", "t0", "t1", "t2", "t3", "rst_hi", "rst_lo", "rst_cm"]

SLOT = 1.3          # one transistor column of the switch row
DESCENT_SLOT = 1.0
TIE_SLOT = 2.0
DEVICE_OFFSET = 0.25
SOURCE_X, GATE_X, DRAIN_X = 0.15, 0.405, 0.66   # within the kit's single-finger MOS

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def snap(value):
    return round(value / 0.005) * 0.005


def microns(value):
    return value * 1e-6


class Side:
    def __init__(self, letter, mirror):
        self.letter = letter
        self.mirror = mirror
        self.top = "top" + letter
        self.lsb = "lsb" + letter
        self.bottom = [f"b{letter}{bit}" for bit in range(10)]
        self.trim = [f"tt{letter}{bit}" for bit in range(4)]


class Unit:
    def __init__(self, size, top, bottom, shared=False):
        self.size = size
        self.top = top
        self.bottom = bottom
        self.shared = shared

    @property
    def dummy(self):
        return self.top == "vss"


class Canvas:
    """Shapes are given in the p side's coordinates; on the n side they are mirrored about the axis."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cdac")
        self.axis = 0.0
        self.mirror = False
        self.pcells = {}

    def x(self, value):
        return 2 * self.axis - value if self.mirror else value

    def index(self, layer, datatype=None):
        number, kind = LAYERS[layer]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((y1, y2))
        self.cell.shapes(self.index(layer, datatype)).insert(pya.DBox(snap(xa), snap(ya), snap(xb), snap(yb)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def label(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2, PIN_DATATYPE)
        where = pya.DVector(snap(self.x((x1 + x2) / 2)), snap((y1 + y2) / 2))
        self.cell.shapes(self.index(layer, PIN_DATATYPE)).insert(pya.DText(text, pya.DTrans(where)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        if self.mirror:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(2 * self.axis - x), snap(y)))
        else:
            trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, lower, x, y):
        self.square(VIAS[lower], x, y, VIA)

    def stack(self, x, y, lower, upper):
        """Vias from metal lower up to metal upper at one point, each metal with a pad large enough on its own."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            if level == first == 0:
                self.box("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
            elif level in (first, last):
                self.square(METALS[level], x, y, 0.29)
            else:
                self.box(METALS[level], x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            if level < last:
                self.via(METALS[level], x, y)


class Array:
    def __init__(self, canvas):
        self.canvas = canvas

        # size the bridge column from the kit's pad on the bridge
        params = self.mim(BRIDGE)
        pad = canvas.pcell("cmim", params).dbbox_per_layer(canvas.index("TopMetal1"))
        self.bridge_inset = BRIDGE - pad.right
        reach = PLATE_MARGIN + BRIDGE - self.bridge_inset + TOP_WIDTH + 2 * TOP_VIA + 0.1
        bridge_width = snap(BRIDGE_GAP + reach + PLATE_GAP / 2)

        # set out the p side's columns, then the shared centre column
        self.columns = []
        x = 0.0
        for column in range(CENTRE_COLUMN + 1):
            width = bridge_width if column == BRIDGE_COLUMN else PITCH
            self.columns.append((x, width))
            x += width
        canvas.axis = self.columns[CENTRE_COLUMN][0] + PITCH / 2

    @staticmethod
    def mim(size):
        return {"w": microns(size), "l": microns(size)}

    def centre(self, column, row):
        left, width = self.columns[column]
        return left + width / 2, row * PITCH + PITCH / 2

    def plate(self, unit, column, row):
        cx, cy = self.centre(column, row)
        half = unit.size / 2 + PLATE_MARGIN
        return cx - half, cy - half, cx + half, cy + half

    def capacitor(self, size, cx, cy):
        self.canvas.place("cmim", self.mim(size), cx - size / 2, cy - size / 2)

    def join(self, first, second):
        """TopMetal1 between the centres of two pads on one row or one column."""
        (x1, y1), (x2, y2) = first, second
        half = TOP_WIDTH / 2
        if abs(y1 - y2) < 1e-6:
            self.canvas.box("TopMetal1", min(x1, x2), y1 - half, max(x1, x2), y1 + half)
        else:
            self.canvas.box("TopMetal1", x1 - half, min(y1, y2), x1 + half, max(y1, y2))

    def grid(self, side):
        """Capacitors of one side by (column, row); rows -1 and 5 and column 0 are the ring."""
        grid = {}
        ring = Unit(UNIT, "vss", "vss")
        trim_dummy = Unit(TRIM_UNIT, "vss", "vss")
        for column in range(CENTRE_COLUMN):
            grid[(column, 5)] = ring
            if column < TRIM_COLUMN:
                grid[(column, -1)] = ring
        for row in range(5):
            grid[(RING_COLUMN, row)] = ring
        for index, line in enumerate(MSB_MAP):
            for position, entry in enumerate(line.split()):
                unit = ring if entry == "D" else Unit(UNIT, side.top, side.bottom[int(entry)])
                grid[(MSB_COLUMN + position, 4 - index)] = unit
        for index, line in enumerate(LSB_MAP):
            for position, entry in enumerate(line.split()):
                grid[(LSB_COLUMN + position, 3 - index)] = Unit(UNIT, side.lsb, side.bottom[int(entry)])
        for column in range(LSB_COLUMN, TRIM_COLUMN):
            grid[(column, 4)] = ring
        for index, line in enumerate(TRIM_MAP):
            for position, entry in enumerate(line.split()):
                unit = trim_dummy if entry == "D" else Unit(TRIM_UNIT, side.trim[int(entry)], "vss")
                grid[(TRIM_COLUMN + position, 3 - index)] = unit
        for column in range(TRIM_COLUMN, CENTRE_COLUMN):
            grid[(column, 4)] = trim_dummy
        for row in range(6):
            grid[(CENTRE_COLUMN, row)] = Unit(UNIT, "vss", "vss", shared=side.mirror)
        del grid[(BRIDGE_COLUMN, -1)], grid[(BRIDGE_COLUMN, 5)]
        return grid

    def draw(self, side, grid):
        canvas = self.canvas

        # place the capacitors
        for (column, row), unit in grid.items():
            if not unit.shared:
                self.capacitor(unit.size, *self.centre(column, row))

        # join vss plates down the columns and along the ring rows, and tie dummy top plates to them
        for (column, row), unit in grid.items():
            for other in ((column, row + 1), (column + 1, row)):
                neighbour = grid.get(other)
                if neighbour is None or unit.bottom != "vss" or neighbour.bottom != "vss":
                    continue
                across = other[1] == row
                if across and row not in (-1, 5) or unit.shared and neighbour.shared:
                    continue
                a, b = self.plate(unit, column, row), self.plate(neighbour, *other)
                if across:
                    canvas.box("Metal5", a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
                else:
                    canvas.box("Metal5", max(a[0], b[0]), a[3], min(a[2], b[2]), b[1])
                if unit.dummy and neighbour.dummy:
                    first, second = self.centre(column, row), self.centre(*other)
                    self.join(first, second)
                    if across:
                        canvas.square("TopVia1", (a[2] + b[0]) / 2, first[1], TOP_VIA)
                    else:
                        canvas.square("TopVia1", first[0], (a[3] + b[1]) / 2, TOP_VIA)

        # join each top-plate net through TopMetal1 between edge neighbours
        open_joints = {frozenset((MSB_COLUMN + a[0], a[1]) for a in pair) for pair in OPEN_JOINTS}
        for (column, row), unit in grid.items():
            if unit.dummy:
                continue
            for other in ((column, row + 1), (column + 1, row)):
                neighbour = grid.get(other)
                if neighbour is None or neighbour.top != unit.top or frozenset(((column, row), other)) in open_joints:
                    continue
                self.join(self.centre(column, row), self.centre(*other))

        # label the top plates
        for net, column, row in ((side.top, MSB_COLUMN + 3, 2), (side.lsb, LSB_COLUMN + 1, 1)):
            cx, cy = self.centre(column, row)
            canvas.label("TopMetal1", net, cx - 0.82, cy - 0.82, cx + 0.82, cy + 0.82)

    def bridge(self, grid):
        """The bridge and the rest of its column; returns the x of the LSB-side node's Metal4 line."""
        canvas = self.canvas
        left, width = self.columns[BRIDGE_COLUMN]
        plate_left = left + BRIDGE_GAP - PLATE_GAP / 2
        plate_right = left + width - PLATE_GAP / 2
        mim_left = plate_left + PLATE_MARGIN
        middle = mim_left + BRIDGE / 2
        cy = 2 * PITCH + PITCH / 2
        half = BRIDGE / 2 + PLATE_MARGIN

        # place the bridge with its top plate on the MSB side
        self.capacitor(BRIDGE, middle, cy)
        canvas.box("Metal5", plate_left, cy - half, plate_right, cy + half)
        self.join(self.centre(MSB_COLUMN + 6, 2), (middle, cy))

        # take the bottom plate up through TopVia1 to the LSB block
        piece = mim_left + BRIDGE - self.bridge_inset + TOP_WIDTH
        canvas.square("TopVia1", piece + 1.5 * TOP_VIA, cy, TOP_VIA)
        canvas.box("TopMetal1", piece, cy - TOP_WIDTH / 2, self.centre(LSB_COLUMN, 2)[0], cy + TOP_WIDTH / 2)

        # fill the column above and below with vss plates carrying dummies
        for bottom, top in ((-PITCH + PLATE_GAP / 2, cy - half - PLATE_GAP),
                            (cy + half + PLATE_GAP, 6 * PITCH - PLATE_GAP / 2)):
            canvas.box("Metal5", plate_left, bottom, plate_right, top)
        for lower, upper in ((-1, 0), (4, 5)):
            ys = [row * PITCH + PITCH / 2 for row in (lower, upper)]
            for y in ys:
                self.capacitor(UNIT, middle, y)
            self.join((middle, ys[0]), (middle, ys[1]))
            canvas.square("TopVia1", middle, upper * PITCH, TOP_VIA)

        # carry the ring rows across the column
        for row in (-1, 5):
            y = row * PITCH + PITCH / 2
            outer = self.plate(grid[(BRIDGE_COLUMN - 1, row)], BRIDGE_COLUMN - 1, row)
            inner = self.plate(grid[(BRIDGE_COLUMN + 1, row)], BRIDGE_COLUMN + 1, row)
            canvas.box("Metal5", outer[2], outer[1], plate_left, outer[3])
            canvas.box("Metal5", plate_right, inner[1], inner[0], inner[3])
            for column, gap in ((BRIDGE_COLUMN - 1, (outer[2] + plate_left) / 2),
                                (BRIDGE_COLUMN + 1, (plate_right + inner[0]) / 2)):
                self.join((self.centre(column, row)[0], y), (middle, y))
                canvas.square("TopVia1", gap, y, TOP_VIA)

        # run the LSB-side node down a Metal4 line under the vss plates to its bus
        for dy in (-0.25, 0.25):
            canvas.via("Metal4", middle, cy - half + 0.4 + dy)
        canvas.vline("Metal4", middle, BUS_Y[5] - 0.15, cy - half + 0.8, LINE_WIDTH)
        canvas.via("Metal3", middle, BUS_Y[5])
        return middle

    def column_lines(self, grid, columns):
        """Metal4 line of each bottom-plate net under each column: {column: {net: x}}."""
        lines = {}
        for column in columns:
            nets = sorted({grid[(column, row)].bottom for row in range(5)
                           if (column, row) in grid and not grid[(column, row)].dummy},
                          key=lambda name: -int(name[2:]))
            cx = self.centre(column, 0)[0]
            lines[column] = {net: cx + LINE_OFFSETS[index] for index, net in enumerate(nets)}
        return lines

    def bottom_lines(self, grid):
        """Bottom plates down Metal4 lines under their columns, joined on Metal3 buses below the array.

        One line of each net, the one nearest its block's middle, runs on to the bottom edge.
        The last LSB column keeps clear of the edge, where the switch row lies.
        """
        canvas = self.canvas
        blocks = ((range(MSB_COLUMN, MSB_COLUMN + 7), [9, 8, 7, 6, 5], MSB_COLUMN + 3),
                  (range(LSB_COLUMN, LSB_COLUMN + 4), [4, 3, 2, 1, 0], LSB_COLUMN + 1.5))
        for columns, bits, middle in blocks:
            lines = self.column_lines(grid, columns)

            # choose the line of each net that goes on to the edge
            reach = {}
            pins = {}
            for column in sorted(columns, key=lambda c: (abs(c - middle), c)):
                for net, x in lines[column].items():
                    reach.setdefault(net, []).append(x)
                    if net not in pins and column != LSB_COLUMN + 3:
                        pins[net] = x

            # draw the lines with their vias to the plates and to the bus
            for column, nets in lines.items():
                for net, x in nets.items():
                    rows = [row for row in range(5) if (column, row) in grid and grid[(column, row)].bottom == net]
                    bus = BUS_Y[bits.index(int(net[2:]))]
                    end = PIN_Y if pins[net] == x else bus - 0.15
                    canvas.vline("Metal4", x, end, max(rows) * PITCH + PITCH / 2 + 0.4, LINE_WIDTH)
                    for row in rows:
                        for dy in (-0.25, 0.25):
                            canvas.via("Metal4", x, row * PITCH + PITCH / 2 + dy)
                    canvas.via("Metal3", x, bus)

            # join each net's lines on its bus and label its pin
            for net, xs in reach.items():
                bus = BUS_Y[bits.index(int(net[2:]))]
                canvas.hline("Metal3", bus, min(xs) - 0.3, max(xs) + 0.3, BUS_WIDTH)
                x = pins[net]
                canvas.label("Metal4", net, x - LINE_WIDTH / 2, PIN_Y, x + LINE_WIDTH / 2, PIN_Y + 0.5)


class SwitchRow:
    """Trim switches, LSB-side node reset and complement inverters in one row along the bottom edge.

    Gate nets run on Metal2 tracks above the PMOS and below the NMOS, sources and drains on tracks
    between the two rows. NMOS terminals reach their tracks on Metal1, PMOS terminals on Metal3, and
    nodes from the array come down on Metal4.
    """

    def __init__(self, canvas):
        self.canvas = canvas
        self.points = {}
        self.track_y = {}
        for band, names, first in (("gp", GP_TRACKS, GP_Y), ("mid", MID_TRACKS, MID_Y), ("gn", GN_TRACKS, GN_Y)):
            for index, name in enumerate(names):
                self.track_y[(band, name)] = first - index * TRACK_PITCH

    def connect(self, band, track, net, x):
        self.points.setdefault((band, track, net), []).append(self.canvas.x(x))
        return self.track_y[(band, track)]

    def m1_drop(self, band, track, net, x, y_from, width=0.16):
        """Metal1 from a terminal to its track, with Via1 there."""
        y = self.connect(band, track, net, x)
        self.canvas.vline("Metal1", x, y_from, y, width)
        self.canvas.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.canvas.via("Metal1", x, y)

    def m3_drop(self, band, track, net, x, y_from):
        """Metal3 from a via stack or the bottom edge to its track, with Via2 there."""
        y = self.connect(band, track, net, x)
        self.canvas.vline("Metal3", x, y_from, y, 0.2)
        self.canvas.box("Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.canvas.via("Metal2", x, y)

    def gate(self, x0, y_edge, direction):
        """Poly from the gate end to a contact pad beyond the active; returns the pad's far Metal1 edge."""
        canvas = self.canvas
        canvas.box("GatPoly", x0 + 0.34, y_edge + direction * 0.18, x0 + 0.47, y_edge + direction * 0.53)
        canvas.box("GatPoly", x0 + 0.255, y_edge + direction * 0.23, x0 + 0.555, y_edge + direction * 0.53)
        canvas.box("Cont", x0 + 0.325, y_edge + direction * 0.30, x0 + 0.485, y_edge + direction * 0.46)
        canvas.box("Metal1", x0 + 0.275, y_edge + direction * 0.25, x0 + 0.535, y_edge + direction * 0.51)
        return y_edge + direction * 0.51

    def nmos(self, x0, gate, source, drain, gate_contact=True):
        """Source and drain are (track, net), or (None, net) for a terminal wired by the caller."""
        self.canvas.place("nmos", {"w": microns(0.3), "l": microns(0.13), "ng": 1}, x0, NMOS_Y)
        for offset, (track, net) in ((SOURCE_X, source), (DRAIN_X, drain)):
            if track:
                self.m1_drop("mid", track, net, x0 + offset, NMOS_Y + 0.1)
        if gate_contact:
            self.m1_drop("gn", gate, gate, x0 + GATE_X, self.gate(x0, NMOS_Y, -1))

    def pmos(self, x0, width, gate, source, drain, gate_contact=True):
        canvas = self.canvas
        canvas.place("pmos", {"w": microns(width), "l": microns(0.13), "ng": 1}, x0, PMOS_Y)
        canvas.box("pSD", x0 - DEVICE_OFFSET, PMOS_Y - 0.3, x0 - DEVICE_OFFSET + SLOT, PMOS_Y + 0.9)
        middle = PMOS_Y + width / 2
        for offset, (track, net) in ((SOURCE_X, source), (DRAIN_X, drain)):
            canvas.stack(x0 + offset, middle, "Metal1", "Metal3")
            if track:
                self.m3_drop("mid", track, net, x0 + offset, middle)
        if gate_contact:
            self.m1_drop("gp", gate, gate, x0 + GATE_X, self.gate(x0, PMOS_Y + width, 1))

    def tie(self, x):
        """Substrate and n-well taps, each on its supply track."""
        canvas = self.canvas
        canvas.place("ptap1", {"w": microns(0.78), "l": microns(0.78)}, x + 0.2, NMOS_Y + 0.15 - 0.39)
        self.m1_drop("mid", "vss", "vss", x + 0.59, NMOS_Y + 0.15, width=0.2)
        canvas.place("ntap1", {"w": microns(1.0), "l": microns(1.0)}, x + 0.7, PMOS_Y + 0.3 - 0.5)
        self.m1_drop("mid", "vdd", "vdd", x + 1.2, PMOS_Y + 0.3, width=0.2)

    def descent(self, track, net, x, y_top, island=None):
        """A node from the array down Metal4 to its track, jogging over from its island if it has one."""
        canvas = self.canvas
        y = self.connect("mid", track, net, x)
        if island is not None:
            canvas.vline("Metal4", island, JOG_Y - LINE_WIDTH / 2, y_top, LINE_WIDTH)
            canvas.hline("Metal4", JOG_Y, min(x, island) - LINE_WIDTH / 2, max(x, island) + LINE_WIDTH / 2, LINE_WIDTH)
            y_top = JOG_Y + LINE_WIDTH / 2
        canvas.vline("Metal4", x, y - 0.145, y_top, LINE_WIDTH)
        canvas.stack(x, y, "Metal2", "Metal4")

    def pin(self, band, net, x):
        self.m3_drop(band, net, net, x, PIN_Y)
        self.canvas.label("Metal3", net, x - 0.1, PIN_Y, x + 0.1, PIN_Y + 0.5)

    def inverter(self, x0, signal, out):
        """The PMOS shares the NMOS gate through poly across the source and drain tracks."""
        canvas = self.canvas
        self.nmos(x0, signal, ("vss", "vss"), (None, out))
        self.pmos(x0, 0.6, None, ("vdd", "vdd"), (None, out), gate_contact=False)
        canvas.box("GatPoly", x0 + 0.34, NMOS_Y + 0.3, x0 + 0.47, PMOS_Y)

        # join the drains on Metal3, which also carries the output to its gate tracks
        x = x0 + DRAIN_X
        canvas.stack(x, NMOS_Y + 0.15, "Metal1", "Metal3")
        low = NMOS_Y + 0.15
        if ("gn", out) in self.track_y:
            low = self.connect("gn", out, out, x)
            canvas.via("Metal2", x, low)
            canvas.box("Metal3", x - 0.1, low - 0.145, x + 0.1, low)
        high = self.connect("gp", out, out, x)
        canvas.via("Metal2", x, high)
        canvas.vline("Metal3", x, low, high + 0.145, 0.2)

    def side(self, side, array, lsb_line):
        """One side's switches, from the last LSB column towards the centre."""
        canvas = self.canvas
        lsb = ("lsb", side.lsb)
        x = array.columns[LSB_COLUMN + 3][0]
        device_slots = []
        pin_spots = []

        # bring the LSB-side node along its bus and down to its track
        canvas.hline("Metal3", BUS_Y[5], lsb_line - 0.2, x + 0.35, BUS_WIDTH)
        canvas.vline("Metal3", x + 0.25, self.connect("mid", *lsb, x + 0.25) - 0.145, BUS_Y[5], 0.2)
        canvas.via("Metal2", x + 0.25, self.track_y[("mid", "lsb")])
        pin_spots.append(x + 0.75)
        x += DESCENT_SLOT

        # place the three-level reset; the n side's reset levels are the p side's swapped
        low, high = ("rst_lo", "rst_hi_b") if side.letter == "p" else ("rst_hi", "rst_lo_b")
        self.nmos(x + DEVICE_OFFSET, low, lsb, ("vrefn", "vrefn"))
        self.pmos(x + DEVICE_OFFSET, 0.3, high, lsb, ("vrefp", "vrefp"))
        device_slots.append(x)
        x += SLOT
        self.nmos(x + DEVICE_OFFSET, "rst_cm", lsb, ("vcm", "vcm"))
        self.pmos(x + DEVICE_OFFSET, 0.6, "rst_cm_b", lsb, ("vcm", "vcm"))
        device_slots.append(x)
        x += SLOT

        # tap the wells and bring the array's vss plates down beside the taps
        self.tie(x)
        vss_x = x + 1.7
        trim_plate = array.plate(Unit(TRIM_UNIT, "", "vss"), TRIM_COLUMN, 0)
        if not trim_plate[0] + 0.2 < vss_x < trim_plate[2] - 0.2:
            raise SystemExit("cdac: the vss descent misses the trim plate")
        for dy in (-0.25, 0.25):
            canvas.via("Metal4", vss_x, trim_plate[1] + 0.4 + dy)
        self.descent("vss", "vss", vss_x, trim_plate[1] + 0.8)
        x += TIE_SLOT

        # place each trim bit's switches below its load, fed from the load's TopVia1 island
        for bit in range(4):
            trim = ("tt", side.trim[bit])
            cx, cy = array.centre(TRIM_COLUMN + bit, 0)
            descent_x = x + 0.25
            island = descent_x if abs(descent_x - cx) <= PAD_REACH else cx
            canvas.place("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 2,
                                       "vt1_columns": 1, "vt1_rows": 1}, island, ISLAND_Y)
            canvas.box("TopMetal1", island - TOP_WIDTH / 2, ISLAND_Y, island + TOP_WIDTH / 2, cy)
            self.descent(*trim, descent_x, ISLAND_Y, None if island == descent_x else island)
            pin_spots.append(x + 0.75)
            x += DESCENT_SLOT
            self.nmos(x + DEVICE_OFFSET, f"t{bit}", lsb, trim)
            self.pmos(x + DEVICE_OFFSET, 0.6, f"t{bit}_b", lsb, trim)
            device_slots.append(x)
            x += SLOT
            self.nmos(x + DEVICE_OFFSET, f"t{bit}_b", ("vcm", "vcm"), trim)
            device_slots.append(x)
            x += SLOT
            if bit == 1:
                self.tie(x)
                x += TIE_SLOT
        if x > canvas.axis - 3.5 * SLOT - 0.5:
            raise SystemExit("cdac: the switch row runs into the inverters")

        # bring the pins to the bottom edge on the p side
        if side.letter == "p":
            for net, spot in zip(["vrefn", "vrefp", "vcm", "vdd"], pin_spots):
                self.pin("mid", net, spot)
            self.pin("mid", "vss", vss_x)
            for net, slot in zip(["rst_hi", "rst_lo", "rst_cm", "t0", "t1", "t2", "t3"], device_slots):
                self.pin("gn", net, slot + 0.65)

    def inverters(self):
        names = [("t0", "t0_b"), ("t1", "t1_b"), ("t2", "t2_b"), ("t3", "t3_b"),
                 ("rst_hi", "rst_hi_b"), ("rst_lo", "rst_lo_b"), ("rst_cm", "rst_cm_b")]
        start = self.canvas.axis - len(names) * SLOT / 2
        for index, (signal, out) in enumerate(names):
            self.inverter(start + index * SLOT + DEVICE_OFFSET, signal, out)

    def tracks(self):
        """Metal2 tracks over the span of their connections; nets that share a track must not overlap."""
        spans = {}
        self.canvas.mirror = False
        for (band, track, net), xs in sorted(self.points.items()):
            x1, x2 = min(xs) - 0.15, max(xs) + 0.15
            for other, (a, b) in spans.get((band, track), {}).items():
                if x1 < b + 0.25 and a < x2 + 0.25:
                    raise SystemExit(f"cdac: the tracks of {net} and {other} overlap")
            spans.setdefault((band, track), {})[net] = (x1, x2)
            self.canvas.hline("Metal2", self.track_y[(band, track)], x1, x2, TRACK_WIDTH)

    def nwell(self, x1, x2):
        self.canvas.box("NWell", x1, NWELL[0], x2, NWELL[1])


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"
    canvas = Canvas()
    array = Array(canvas)
    switches = SwitchRow(canvas)

    # draw both sides, the n side mirrored about the axis
    for side in (Side("p", False), Side("n", True)):
        canvas.mirror = side.mirror
        grid = array.grid(side)
        array.draw(side, grid)
        lsb_line = array.bridge(grid)
        array.bottom_lines(grid)
        switches.side(side, array, lsb_line)
    canvas.mirror = False

    # add the shared inverters, the tracks and the n-well
    switches.inverters()
    switches.tracks()
    left = array.columns[LSB_COLUMN + 3][0]
    switches.nwell(left, 2 * canvas.axis - left)

    # write the cell
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    canvas.layout.write(out)
    box = canvas.cell.dbbox()
    print(f"cdac: wrote {out}, {box.width():.2f} x {box.height():.2f} um")

    # give the benches the drawn bridge, so that skewed-bridge cases scale it
    params = os.path.splitext(out)[0] + "_bridge.spice"
    with open(params, "w") as handle:
        handle.write("* Drawn bridge of cdac, written by layout/cdac.py\n")
        handle.write(f".param cdac_bridge_side = {BRIDGE}u\n")
    print(f"cdac: wrote {params}")


if __name__ == "__main__":
    main()
