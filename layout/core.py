import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path[:0] = [os.path.join(TECH, "python"), os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# devices as drawn: type, w, l in um, fingers; sizes as in spice/
# A device that has no partner is drawn as two halves, one each side of the axis, so that every
# row is a mirror image; LVS merges the halves.
DEVICES = {
    "common": ("nmos", 8.0, 0.13, 2),
    "equalize": ("nmos", 4.0, 0.13, 1),
    "input": ("nmos", 3.0, 0.5, 1),
    "dummy": ("nmos", 3.0, 0.5, 1),
    "tail": ("nmos", 0.5, 0.13, 1),
    "release": ("nmos", 2.0, 0.13, 1),
    "latch_n": ("nmos", 2.0, 0.13, 1),
    "neutral_n": ("nmos", 0.3, 0.13, 1),
    "precharge": ("pmos", 1.0, 0.13, 1),
    "latch_p": ("pmos", 6.0, 0.13, 2),
    "top": ("pmos", 6.0, 0.13, 3),
    "neutral_p": ("pmos", 0.6, 0.13, 1),
}
CAPACITOR = (4.0, 4.0)
TAP_WIDTH = 1.0

# pitches in um
SLICE_PITCH = 24.0
DEVICE_GAP = 0.6
TRACK_PITCH = 0.6
WIRE = 0.2
GATE_TRACK = 0.9
DRAIN_TRACK = 0.5
CELL_HEIGHT = 3.78
CROSS_INNER = 0.3
CROSS_OUTER = 0.9

# left half of each row from the outside in, as (device, gate, strip nets), then the devices on
# the axis; the right half is the mirror image of the left with every P net swapped for its N
# partner. The input pair is common-centroid over two rows.
A = ("input", "P", ["TAIL", "FP"])
B = ("input", "N", ["FN", "TAIL"])
ROWS = [
    ("nmos", [("ptap", None, ["VSS"]), ("common", "RSTH", ["VRST", "P"])], [("equalize", "RSTH", ["P", "N"])]),
    ("nmos", [("ptap", None, ["VSS"]), ("dummy", "VSS", ["VSS", "VSS"]), A, B, B, A], []),
    ("nmos", [("ptap", None, ["VSS"]), ("dummy", "VSS", ["VSS", "VSS"]), B, A, A, B], []),
    ("nmos", [("ptap", None, ["VSS"]), ("neutral_n", "CMPB", ["CMPD", "VSS"]), ("tail", "CMP", ["VSS", "TAIL"]),
              ("release", "FP", ["VSS", "OUTP"]), ("latch_n", "OUTN", ["VSS", "OUTP"])], []),
    ("pmos", [("ntap", None, ["VDD"]), ("neutral_p", "CMPB", ["VDD", "CMPD"]), ("top", "CMPB", ["VDD", "TOP"]),
              ("precharge", "CMP", ["VDD", "FP"]), ("latch_p", "OUTN", ["TOP", "OUTP"])], []),
]
INPUT_ROW = 1

# standard cells over the rows: (cell, left edge from the axis, mirrored, {pin: (net, way)}),
# where a pin runs down or up to the next channel, or to the top edge
CELLS = [
    ("sg13g2_nand3_1", -8.64, False, {"A": ("FLAG", "up"), "B": ("RESETB", "up"), "C": ("CLEARB", "up"), "Y": ("QB", "up")}),
    ("sg13g2_nand2_2", -6.24, False, {"A": ("SETB", "up"), "B": ("QB", "up"), "Y": ("FLAG", "top")}),
    ("sg13g2_inv_1", -3.36, False, {"A": ("OUTP", "down"), "Y": ("SETB", "up")}),
    ("sg13g2_xor2_1", -1.92, False, {"A": ("SETB", "up"), "B": ("RESETB", "up"), "X": ("DECIDED", "up")}),
    ("sg13g2_inv_1", 1.92, True, {"A": ("OUTN", "down"), "Y": ("RESETB", "up")}),
    ("sg13g2_nand2b_1", 3.36, True, {"A_N": ("DECIDED", "up"), "B": ("CMP", "up"), "Y": ("CLEARB", "up")}),
]

# gates that join the slices, centred on a slice boundary in the cell row, as (cell, boundary,
# mirrored, {pin: (net, slice)}); a pin with a slice lands on that slice's track, one without on a
# track over the slices, and DONE is the core's port. Odd slices are mirrored, so that the
# two slices of a join face each other.
JOINS = [
    ("sg13g2_nand2_1", 1, True, {"A": ("DECIDED", 0), "B": ("DECIDED", 1), "Y": ("PENDING01", None)}),
    ("sg13g2_nand2_1", 3, True, {"A": ("DECIDED", 2), "B": ("DECIDED", 3), "Y": ("PENDING23", None)}),
    ("sg13g2_nor2_2", 2, False, {"A": ("PENDING01", None), "B": ("PENDING23", None), "Y": ("DONE", None)}),
]
JOIN_REACH = 11.6

# pins that lie under another pin of their cell leave sideways in Metal2 before they turn up
JOG = {("sg13g2_nor2_2", "B"): 0.6, ("sg13g2_nand3_1", "A"): 0.6}

# M2 tracks of the channels, from the bottom; channel k lies under row k and the last two
# under and over the cells. NET< and NET> are the left and right pieces of a track,
# NET.gate is a piece that only gates of the row above use. Two slots holding (X<, Y>) and
# (Y<, X>) are joined by a crossover at the axis, which keeps both nets mirror images. The
# crossover itself is not symmetric (one net in Metal2, the other in Metal3), so it gets quiet
# VSS tracks beside it: CMP next to it coupled 0.18 fF more into one side, several mV of offset.
CHANNELS = [
    [["RSTH"]],
    [["VSS"], ["VRST"], ["P<", "N>"], ["VSS.a"], ["P.gate<", "N.gate>"], ["N.gate<", "P.gate>"]],
    [["VSS"], ["TAIL"], ["VSS.a"], ["FP<", "FN>"], ["FN<", "FP>"], ["VSS.b"],
     ["P.gate<", "N.gate>"], ["N.gate<", "P.gate>"]],
    [["VSS"], ["TAIL"], ["VSS.a"], ["FP<", "FN>"], ["FN<", "FP>"], ["VSS.b"], ["CMP"],
     ["FP.gate<", "FN.gate>"], ["OUTN.gate<", "OUTP.gate>"], ["CMPB"]],
    [["VSS"], ["TAIL"], ["CMPD"], ["VSS.a"], ["OUTP<", "OUTN>"], ["OUTN<", "OUTP>"], ["VSS.b"],
     ["CMP"], ["VSS.c"], ["CMPB"]],
    [["VDD"], ["TOP"], ["CMPD"], ["FP<", "FN>"], ["OUTP<", "OUTN>"]],
    [["QB"], ["SETB"], ["RESETB"], ["DECIDED"], ["FLAG"], ["CLEARB"], ["CMP"]],
]
GLOBAL = ["VSS", "VDD", "CMP", "CMPB", "RSTH", "VRST"]

# the one channel where a clock line runs across the slices; elsewhere it only reaches its gates
SPINE = {"CMP": 4, "CMPB": 4}

# M3 columns, x from the axis; a column joins the pieces of its net on its own side
# CMP climbs to the clear gates over the cells at +9.3, clear of the join cells that sit on the
# slice edges and of every P or N track, so it couples equally into both halves of the comparator
COLUMNS = {
    "P": [-3.9], "FP": [-2.1], "OUTP": [-2.89, 1.5],
    "TAIL": [-3.3, 3.3], "CMPD": [-4.5, 4.5],
    "VSS": [-11.4], "VDD": [10.3], "CMP": [9.3], "CMPB": [10.8],
}
PAIRS = {"P": "N", "FP": "FN", "OUTP": "OUTN"}
SWAP = dict(PAIRS)
SWAP.update({value: key for key, value in PAIRS.items()})
for net, partner in PAIRS.items():
    COLUMNS[partner] = [-x for x in COLUMNS[net]]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def snap(value):
    return round(value / 0.005) * 0.005


def swap(net):
    return SWAP.get(net, net)


class Piece:
    def __init__(self, channel, slot, name, y):
        self.channel, self.slot, self.y = channel, slot, y
        self.side = {"<": -1, ">": 1}.get(name[-1], 0)
        base = name.rstrip("<>")
        self.net, _, self.role = base.partition(".")
        self.xs = []

    def serves(self, x):
        return self.side == 0 or self.side * x > 0


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.nets = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        if net is not None:
            self.nets.setdefault((layer, net), []).append(shape)

    def wire(self, layer, x1, y1, x2, y2, net, width=WIRE):
        half = width / 2
        self.box(layer, x1 - half, y1 - half, x2 + half, y2 + half, net)

    def via(self, x, y, bottom, top, net):
        # Metal2 runs across and Metal3 along the slice, so their landing pads are stretched the
        # same way; square pads on a narrow track left notches between neighbouring vias
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            if level not in (first, last):
                across = along = 0.4
            else:
                across, along = {"Metal2": (0.3, 0.2), "Metal3": (0.2, 0.3)}.get(METALS[level], (0.3, 0.3))
            self.box(METALS[level], x - across / 2, y - along / 2, x + across / 2, y + along / 2, net)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pin_via(self, x, y, net, slim):
        # a cell pin takes Via1 without a pad; the Metal2 island up to Via2 needs its area, and
        # runs along the column where a neighbouring pin is too close for a square one
        across, along = (0.2, 0.72) if slim else (0.4, 0.4)
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", x - across / 2, y - along / 2, x + across / 2, y + along / 2, net)
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.1, y - 0.15, x + 0.1, y + 0.15, net)

    def jog(self, x, y, step, net):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal2", min(x, x + step) - 0.145, y - 0.1, max(x, x + step) + 0.145, y + 0.1, net)
        x += step
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - 0.1, y - 0.15, x + 0.1, y + 0.15, net)

    def place(self, child, x, y, mirror=False):
        transform = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), transform))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def device_cell(layout, key, height):
    if key in ("ptap", "ntap"):
        return pcell(layout, key + "1", w=f"{TAP_WIDTH}u", l=f"{height}u")
    kind, width, length, fingers = DEVICES[key]
    return pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=fingers)


def boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()), key=lambda box: box.left)


def row_items(left, centre):
    mirrored = [(key, swap(gate) if gate else None, [swap(net) for net in strips], True)
                for key, gate, strips in reversed(left)]
    middle = [(key, gate, strips, False) for key, gate, strips in centre]
    return [(key, gate, strips, False) for key, gate, strips in left] + middle + mirrored


def row_height(devices):
    return max(DEVICES[key][1] / DEVICES[key][3] for key, _, _ in devices if key in DEVICES)


def pin_box(layout, cell, pin):
    for text in cell.shapes(layout.layer(8, 25)).each():
        if text.is_text() and text.text.string == pin:
            where = text.text.trans.disp
            for shape in cell.shapes(layout.layer(8, 2)).each():
                if shape.polygon.bbox().contains(where):
                    return shape.polygon.bbox().to_dtype(layout.dbu)
    raise ValueError(f"{cell.name}: no pin {pin}")


class Slice:
    def __init__(self, layout, standard):
        self.layout = layout
        self.standard = standard
        self.cell = layout.create_cell("core_slice")
        self.drawing = Drawing(layout, self.cell)
        self.pieces = []
        self.ends = []  # (net, x, y) points that a column must reach
        self.ports = []  # (net, x, y) of the slice's own ports

    def piece(self, channel, net, x, role=None):
        found = [piece for piece in self.pieces
                 if piece.channel == channel and piece.net == net and piece.serves(x)]
        preferred = [piece for piece in found if piece.role == role] or [p for p in found if not p.role]
        if len(preferred) != 1:
            raise ValueError(f"channel {channel}: {len(preferred)} tracks for {net} at x = {x}")
        return preferred[0]

    def plan(self):
        y = 0.6
        self.bottoms = []
        for index, (_, left, centre) in enumerate(ROWS):
            self.add_channel(index, y)
            y += (len(CHANNELS[index]) - 1) * TRACK_PITCH + GATE_TRACK
            self.bottoms.append(y)
            y += row_height(left + centre) + DRAIN_TRACK
        self.add_channel(len(ROWS), y)
        self.cells_y = y + (len(CHANNELS[len(ROWS)]) - 1) * TRACK_PITCH + GATE_TRACK
        y = self.cells_y + CELL_HEIGHT + GATE_TRACK
        self.add_channel(len(ROWS) + 1, y)
        self.height = y + len(CHANNELS[-1]) * TRACK_PITCH + 0.3

    def add_channel(self, channel, base):
        for slot, names in enumerate(CHANNELS[channel]):
            for name in names:
                self.pieces.append(Piece(channel, slot, name, base + slot * TRACK_PITCH))

    def stub(self, channel, net, x, y_from, width, role=None, layer="Metal1"):
        piece = self.piece(channel, net, x, role)
        if layer == "Metal1":
            self.drawing.box("Metal1", x - width / 2, min(y_from, piece.y), x + width / 2, max(y_from, piece.y), net)
            self.drawing.via(x, piece.y, "Metal1", "Metal2", net)
        else:
            self.drawing.wire("Metal3", x, y_from, x, piece.y, net)
            self.drawing.via(x, piece.y, "Metal2", "Metal3", net)
        piece.xs.append(x)

    def rows(self):
        drawing = self.drawing
        half = SLICE_PITCH / 2
        for index, (kind, left, centre) in enumerate(ROWS):
            bottom = self.bottoms[index]
            tall = row_height(left + centre)
            items = row_items(left, centre)
            cells = [device_cell(self.layout, key, tall) for key, _, _, _ in items]
            actives = [boxes(self.layout, cell, "Activ")[0] for cell in cells]
            span = sum(active.width() for active in actives) + DEVICE_GAP * (len(items) - 1)
            x = -span / 2
            for (key, gate, strips, mirrored), cell, active in zip(items, cells, actives):
                dx = x - active.left
                drawing.place(cell, dx, bottom)
                if key in ("ptap", "ntap"):
                    self.stub(index + 1, strips[0], x + active.width() / 2, bottom + 0.5, WIRE)
                else:
                    self.device(index, key, gate, strips, mirrored, cell, dx, bottom, active.height())
                x += active.width() + DEVICE_GAP
            if kind == "pmos":
                drawing.box("NWell", -half, bottom - 0.9, half, bottom + tall + 0.5)
                inner = span / 2 - TAP_WIDTH - DEVICE_GAP + 0.18
                drawing.box("pSD", -inner, bottom - 0.6, inner, bottom + tall + 0.3)

    def device(self, index, key, gate, strips, mirrored, cell, dx, bottom, tall):
        drawing = self.drawing
        metal = [box for box in boxes(self.layout, cell, "Metal1") if box.height() > 0.9 * tall]
        gates = boxes(self.layout, cell, "GatPoly")
        nets = [strips[number % 2] for number in range(len(metal))]
        if mirrored:
            nets.reverse()

        # sources and drains up to the channel above
        for strip, net in zip(metal, nets):
            drawing.box("Metal1", dx + strip.left, bottom + tall - 0.2, dx + strip.right, bottom + tall, net)
            self.stub(index + 1, net, dx + strip.center().x, bottom + tall - 0.2, strip.width())

        # gate contacts below the row, joined by a bar
        pad = bottom - 0.35
        for poly in gates:
            centre = dx + poly.center().x
            reach = max(0.15, poly.width() / 2)
            drawing.box("GatPoly", centre - reach, pad - 0.15, centre + reach, pad + 0.15)
            drawing.box("GatPoly", dx + poly.left, pad, dx + poly.right, bottom)
            drawing.box("Cont", centre - 0.08, pad - 0.08, centre + 0.08, pad + 0.08)
        first, last = dx + gates[0].center().x, dx + gates[-1].center().x
        drawing.box("Metal1", first - 0.13, pad - 0.13, last + 0.13, pad + 0.13, gate)
        if key == "dummy":
            # a dummy's gate ties to its outer strip
            outer = metal[-1] if mirrored else metal[0]
            drawing.box("Metal1", dx + outer.left, pad - 0.13, dx + outer.right, bottom + 0.2, gate)
            drawing.box("Metal1", min(first, dx + outer.left), pad - 0.13, max(last, dx + outer.right), pad + 0.13, gate)
        else:
            self.stub(index, gate, (first + last) / 2, pad, WIRE, role="gate")

    def standard_cells(self):
        drawing = self.drawing
        below, above = len(ROWS), len(ROWS) + 1
        for name, left, mirror, pins in CELLS:
            child = self.standard[name]
            width = round(child.dbbox().width() - 0.48, 3)
            origin = left + width if mirror else left
            drawing.place(child, origin, self.cells_y, mirror)
            centres = {pin: pin_box(self.layout, child, pin).center() for pin in pins}
            for pin, (net, way) in pins.items():
                centre = centres[pin]
                x = snap(origin - centre.x if mirror else origin + centre.x)
                y = snap(self.cells_y + centre.y)
                jog = JOG.get((name, pin), 0.0) * (-1 if mirror else 1)
                if jog:
                    drawing.jog(x, y, jog, net)
                    x += jog
                else:
                    slim = any(abs(other.x - centre.x) < 0.61 and abs(other.y - centre.y) < 0.61
                               for other_pin, other in centres.items() if other_pin != pin)
                    drawing.pin_via(x, y, net, slim)
                if way == "top":
                    drawing.wire("Metal3", x, y, x, self.height, net)
                    self.ports.append((net, x, self.height))
                    for piece in self.pieces:
                        if piece.channel == above and piece.net == net:
                            drawing.via(x, piece.y, "Metal2", "Metal3", net)
                            piece.xs.append(x)
                else:
                    self.stub(below if way == "down" else above, net, x, y, WIRE, layer="Metal3")
        for _, _, _, pins in JOINS:
            for net, flag in pins.values():
                if flag is not None:
                    self.piece(above, net, JOIN_REACH).xs.append(JOIN_REACH)
        half = SLICE_PITCH / 2
        drawing.box("Metal1", -half, self.cells_y - 0.22, half, self.cells_y + 0.22, "VSS")
        drawing.box("Metal1", -half, self.cells_y + CELL_HEIGHT - 0.22, half, self.cells_y + CELL_HEIGHT + 0.22, "VDD")
        drawing.box("NWell", -half, self.cells_y + 1.75, half, self.cells_y + CELL_HEIGHT + 0.39)

    def capacitors(self):
        # neutralizing capacitors over the input pair, top plates (the nodes) brought out at
        # the node columns, bottom plates joined in Metal5
        drawing = self.drawing
        width, length = CAPACITOR
        bottom = self.bottoms[INPUT_ROW] + 0.2
        for net in ("P", "N"):
            centre = COLUMNS[net][0]
            drawing.place(pcell(self.layout, "cmim", w=f"{width}u", l=f"{length}u"), centre - width / 2, bottom)
            island = bottom - 0.6 - 0.25 - 0.31
            drawing.box("TopMetal1", centre - 0.82, island - 0.7, centre + 0.82, bottom + 1.0, net)
            drawing.box("TopVia1", centre - 0.21, island - 0.21, centre + 0.21, island + 0.21)
            drawing.box("Metal5", centre - 0.31, island - 0.31, centre + 0.31, island + 0.31, net)
            drawing.via(centre, island, "Metal3", "Metal5", net)
            self.ends.append((net, centre, island))
        inner = abs(COLUMNS["P"][0]) - width / 2 - 0.6
        plate = bottom + length / 2
        drawing.box("Metal5", -inner - 0.3, plate - 1.0, inner + 0.3, plate + 1.0, "CMPD")
        for x in COLUMNS["CMPD"]:
            drawing.via(x, plate, "Metal3", "Metal5", "CMPD")
            self.ends.append(("CMPD", x, plate))

    def crossovers(self):
        drawing = self.drawing
        for channel in range(len(CHANNELS)):
            slots = {}
            for piece in self.pieces:
                if piece.channel == channel and piece.side:
                    slots.setdefault(piece.slot, {})[piece.side] = piece
            for slot, sides in slots.items():
                upper = slots.get(slot + 1, {})
                if len(sides) < 2 or len(upper) < 2:
                    continue
                low_left, low_right, up_left, up_right = sides[-1], sides[1], upper[-1], upper[1]
                if (low_left.net, low_right.net) != (up_right.net, up_left.net) or low_left.net == low_right.net:
                    continue
                # low_left crosses over in Metal3, up_left under it in Metal2
                low, high = low_left.y, up_left.y
                low_left.xs.append(-CROSS_INNER)
                up_right.xs.append(CROSS_OUTER)
                drawing.via(-CROSS_INNER, low, "Metal2", "Metal3", low_left.net)
                drawing.wire("Metal3", -CROSS_INNER, low, -CROSS_INNER, high, low_left.net)
                drawing.wire("Metal3", -CROSS_INNER, high, CROSS_OUTER, high, low_left.net)
                drawing.via(CROSS_OUTER, high, "Metal2", "Metal3", low_left.net)
                up_left.xs.append(CROSS_INNER)
                low_right.xs.append(CROSS_INNER)
                drawing.wire("Metal2", CROSS_INNER, low, CROSS_INNER, high, up_left.net)

    def columns(self):
        drawing = self.drawing
        for net, xs in COLUMNS.items():
            for x in xs:
                joined = [piece for piece in self.pieces if piece.net == net and piece.serves(x)]
                levels = [piece.y for piece in joined]
                levels += [y for name, end, y in self.ends if name == net and abs(end - x) < 1e-6]
                if net in ("P", "N"):
                    levels.append(0.0)
                if net == "VSS":
                    levels.append(self.cells_y)
                    drawing.via(x, self.cells_y, "Metal1", "Metal3", net)
                if net == "VDD":
                    levels.append(self.cells_y + CELL_HEIGHT)
                    drawing.via(x, self.cells_y + CELL_HEIGHT, "Metal1", "Metal3", net)
                drawing.wire("Metal3", x, min(levels), x, max(levels), net)
                for piece in joined:
                    drawing.via(x, piece.y, "Metal2", "Metal3", net)
                    piece.xs.append(x)

    def tracks(self):
        half = SLICE_PITCH / 2
        for piece in self.pieces:
            if piece.net in GLOBAL and SPINE.get(piece.net, piece.channel) == piece.channel:
                self.drawing.wire("Metal2", -half + WIRE / 2, piece.y, half - WIRE / 2, piece.y, piece.net)
            elif piece.xs:
                # a piece shorter than this would break the Metal2 minimum area
                grow = math.ceil(max(0.0, 0.6 - (max(piece.xs) - min(piece.xs))) * 100) / 200
                self.drawing.wire("Metal2", min(piece.xs) - grow, piece.y, max(piece.xs) + grow, piece.y, piece.net)

    def draw(self):
        self.plan()
        self.rows()
        self.standard_cells()
        self.capacitors()
        self.crossovers()
        self.columns()
        self.tracks()
        return self


def check_spacing(drawing):
    rules = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
    failures = []
    for layer, space in rules.items():
        regions = {}
        for (name, net), shapes in drawing.nets.items():
            if name == layer:
                region = regions.setdefault(net, pya.Region())
                for shape in shapes:
                    region.insert(pya.Box(shape * 1000.0))
        names = sorted(regions)
        for number, first in enumerate(names):
            grown = regions[first].merged().sized(int(space * 1000) - 1)
            for second in names[number + 1:]:
                touching = grown & regions[second]
                if not touching.is_empty():
                    failures.append(f"{layer}: {first} against {second} near {touching.bbox().to_dtype(0.001)}")
    return failures


def label(layout, cell, layer, text, x, y):
    number, _ = LAYERS[layer]
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def main(path):
    technology = pya.Technology.create_technology("sg13g2")
    technology.load(os.path.join(TECH, "tech", "sg13g2.lyt"))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    library = pya.Layout()
    library.read(STDCELLS)
    standard = {}
    for name in [cell[0] for cell in CELLS] + [join[0] for join in JOINS]:
        if name not in standard:
            standard[name] = layout.create_cell(name)
            standard[name].copy_tree(library.cell(name))

    part = Slice(layout, standard).draw()
    failures = check_spacing(part.drawing)
    for failure in failures:
        print("spacing:", failure)

    # four slices side by side, odd ones mirrored, ports labelled in the top cell
    top = layout.create_cell("core")
    drawing = Drawing(layout, top)
    half = SLICE_PITCH / 2
    for flag in range(4):
        axis = half + flag * SLICE_PITCH
        side = -1 if flag % 2 else 1
        drawing.place(part.cell, axis, 0, mirror=side < 0)
        for net in ("P", "N"):
            label(layout, top, "Metal3", f"{net}{flag}", axis + side * COLUMNS[net][0], 0.0)
        for net, x, y in part.ports:
            label(layout, top, "Metal3", f"{net}{flag}", axis + side * x, y)

    # joins over the slices, on their own track over the slices
    track = part.height + 0.3
    reach = {}
    for name, boundary, mirror, pins in JOINS:
        child = standard[name]
        width = round(child.dbbox().width() - 0.48, 3)
        origin = boundary * SLICE_PITCH + (width / 2 if mirror else -width / 2)
        drawing.place(child, origin, part.cells_y, mirror)
        for pin, (net, flag) in pins.items():
            centre = pin_box(layout, child, pin).center()
            x, y = snap(origin - centre.x if mirror else origin + centre.x), snap(part.cells_y + centre.y)
            jog = JOG.get((name, pin), 0.0) * (-1 if mirror else 1)
            if jog:
                drawing.jog(x, y, jog, net)
                x += jog
            else:
                drawing.pin_via(x, y, net, True)
            if flag is not None:
                end = next(piece.y for piece in part.pieces if piece.channel == len(ROWS) + 1 and piece.net == net)
                drawing.wire("Metal3", x, y, x, end, net)
                drawing.via(x, end, "Metal2", "Metal3", net)
            elif net == "DONE":
                drawing.wire("Metal3", x, y, x, track + TRACK_PITCH, net)
                label(layout, top, "Metal3", net, x, track + TRACK_PITCH)
            else:
                drawing.wire("Metal3", x, y, x, track, net)
                drawing.via(x, track, "Metal2", "Metal3", net)
                reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        drawing.wire("Metal2", min(xs), track, max(xs), track, net)
    for net in GLOBAL:
        first = min((piece for piece in part.pieces if piece.net == net and piece.channel == SPINE.get(net, piece.channel)),
                    key=lambda piece: piece.y)
        label(layout, top, "Metal2", net, 0.3, first.y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"))
