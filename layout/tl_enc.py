import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from sg13 import DUMMY, Drawing, LAYERS, centroid_order, snap, unit_cell, write  # noqa: E402

SCHEMATIC = os.path.join(HERE, "..", "spice", "tl_enc.spice")

# mirror row (um)
UNIT_SPACE = 0.6
DUMMIES = 2
STRAP_POLY = 0.52
STRAP_METAL = 0.32
TAP_OFFSET = 1.3
TAP_WIDTH = 0.6
WELL_MARGIN = 0.5

# switches and gates, each with its gate pad beside it on the channel side
DEVICE_SPACE = 0.7
PAD_OFFSET = 0.5
PAD = 0.3
PAD_DISTANCE = 0.4

# channel of metal2 tracks, one for each net
STUB = 0.21
TRACK, TRACK_PITCH, TRACK_SPACE = 0.2, 0.55, 0.21
CHANNEL_MARGIN = 0.6
CONT, CONT_SPACE = 0.16, 0.34
VIA = 0.19
PORTS = ["vdd", "vss", "w", "req_in", "data_in"]


def read_devices(path):
    devices = []
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, _, model = words[1:6]
        size = dict(word.split("=") for word in words[6:])
        devices.append({"name": words[0], "nets": (drain, gate, source), "pmos": model.endswith("pmos"),
                        "w": float(size["w"].rstrip("u")), "l": float(size["l"].rstrip("u"))})
    return devices


class Outline:
    """where a one-finger PCell has its Activ, gate and metal1 columns"""

    def __init__(self, layout, cell):
        def boxes(name):
            found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
                     for s in cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box()}
            return [pya.DBox(*b) for b in found]

        self.cell = cell
        self.activ = max(boxes("activ"), key=lambda b: b.area())
        self.gate = max(boxes("poly"), key=lambda b: b.area())
        self.columns = sorted({round(b.center().x - self.activ.left, 3) for b in boxes("metal1")})
        self.gate_left = self.gate.left - self.activ.left
        self.gate_right = self.gate.right - self.activ.left
        self.endcap = self.activ.bottom - self.gate.bottom
        self.width, self.height = self.activ.width(), self.activ.height()

    def place(self, drawing, x, y):
        place = pya.DTrans(snap(x - self.activ.left), snap(y - self.activ.bottom))
        drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), place))


class Channel:
    def __init__(self, drawing):
        self.drawing = drawing
        self.stubs = []
        self.tracks = {}

    def stub(self, net, x, y, down):
        self.stubs.append((net, x, y, down))

    def draw(self, rows, top):
        draw = self.drawing
        for rank, row in enumerate(rows):
            centre = top - rank * TRACK_PITCH
            end = None
            for net in sorted(row, key=lambda net: min(x for name, x, *_ in self.stubs if name == net)):
                xs = [x for name, x, *_ in self.stubs if name == net]
                if end is not None and min(xs) - 0.3 < end + TRACK_SPACE:
                    raise ValueError(f"{net} overlaps its neighbour on track {rank}")
                self.tracks[net] = (min(xs) - 0.3, centre - TRACK / 2, max(xs) + 0.3, centre + TRACK / 2)
                draw.box("metal2", *self.tracks[net])
                end = max(xs) + 0.3

        # a pmos stub and an nmos stub in one column meet head on, so the pmos net must be the higher track
        for upper, x, _, down in self.stubs:
            for lower, other, _, rising in self.stubs:
                if down and not rising and upper != lower and abs(x - other) < STUB + 0.18:
                    if self.tracks[upper][1] < self.tracks[lower][3]:
                        raise ValueError(f"stubs of {upper} and {lower} cross at x = {x:.2f}")

        # each stub runs past its via by the via's end enclosure
        for net, x, y, down in self.stubs:
            centre = (self.tracks[net][1] + self.tracks[net][3]) / 2
            end = centre - VIA / 2 - 0.05 if down else centre + VIA / 2 + 0.05
            draw.box("metal1", x - STUB / 2, y, x + STUB / 2, end)
            draw.box("via1", x - VIA / 2, centre - VIA / 2, x + VIA / 2, centre + VIA / 2)


def side_gate(drawing, channel, outline, nets, x, y, down):
    """one device at Activ corner (x, y), its gate pad left of it on the channel side"""
    outline.place(drawing, x, y)
    sign = -1 if down else 1
    edge = y if down else y + outline.height

    def beyond(distance):
        return edge + sign * distance

    pad = x + outline.columns[0] - PAD_OFFSET
    gate_right = x + outline.gate_right
    drawing.box("poly", x + outline.gate_left, beyond(outline.endcap), gate_right, beyond(PAD_DISTANCE))
    drawing.box("poly", pad - PAD / 2, beyond(PAD_DISTANCE), gate_right, beyond(PAD_DISTANCE + PAD))
    middle = beyond(PAD_DISTANCE + PAD / 2)
    drawing.box("cont", pad - CONT / 2, middle - CONT / 2, pad + CONT / 2, middle + CONT / 2)

    drain, gate, source = nets
    channel.stub(gate, pad, middle - sign * (CONT / 2 + 0.05), down)
    channel.stub(drain, x + outline.columns[0], edge, down)
    channel.stub(source, x + outline.columns[-1], edge, down)
    return {drain: x + outline.columns[0], source: x + outline.columns[-1]}


def mirror_row(drawing, channel, outline, groups, tap_low):
    order = centroid_order(groups, DUMMIES)
    pitch = outline.width + UNIT_SPACE
    top = outline.height

    # units, source left and drain right
    for k, drain in enumerate(order):
        x = k * pitch
        outline.place(drawing, x, 0.0)
        channel.stub("vdd", x + outline.columns[0], 0.0, True)
        channel.stub("vdd" if drain is DUMMY else drain, x + outline.columns[-1], 0.0, True)

    # gate straps over the top, the dummies' tied to their own columns
    poly_low = top + outline.endcap
    middle = poly_low + STRAP_POLY / 2
    runs = []
    for k, drain in enumerate(order):
        gate = "vdd" if drain is DUMMY else "vbp"
        if runs and runs[-1][0] == gate:
            runs[-1][2] = k
        else:
            runs.append([gate, k, k])
    for gate, first, last in runs:
        start, end = first * pitch + outline.gate_left, last * pitch + outline.gate_right
        drawing.box("poly", start, poly_low, end, poly_low + STRAP_POLY)
        drawing.cuts("cont", CONT, CONT_SPACE, start + 0.1, middle - CONT / 2, end - 0.1, middle + CONT / 2)
        low, high = start + 0.05, end - 0.05
        if gate == "vdd":
            low = first * pitch + outline.columns[0] - STUB / 2
            high = last * pitch + outline.columns[-1] + STUB / 2
            for k in range(first, last + 1):
                for column in outline.columns:
                    x = k * pitch + column
                    drawing.box("metal1", x - STUB / 2, top, x + STUB / 2, tap_low + TAP_WIDTH - 0.05)
        drawing.box("metal1", low, middle - STRAP_METAL / 2, high, middle + STRAP_METAL / 2)
        if gate == "vbp":
            centre = snap((start + end) / 2)
            drawing.box("via1", centre - VIA / 2, middle - VIA / 2, centre + VIA / 2, middle + VIA / 2)
            drawing.box("metal2", centre - 0.3, middle - 0.2, centre + 0.3, middle + 0.2)
            drawing.port("vbp", centre - 0.3, middle - 0.2, centre + 0.3, middle + 0.2)

    return (len(order) - 1) * pitch + outline.width


def tap(drawing, left, right, low, implant):
    drawing.box("activ", left, low, right, low + TAP_WIDTH)
    drawing.cuts("cont", CONT, CONT_SPACE, left + 0.1, low + TAP_WIDTH / 2 - CONT / 2,
                 right - 0.1, low + TAP_WIDTH / 2 + CONT / 2)
    drawing.box("metal1", left + 0.05, low + 0.05, right - 0.05, low + TAP_WIDTH - 0.05)
    if implant:
        drawing.box("psd", left - 0.2, low - 0.2, right + 0.2, low + TAP_WIDTH + 0.2)


# pmos row after the mirror, left to right
SWITCHES = ["xs1d", "xs1w", "xs2w", "xs2d"]

# gate columns, each nmos under the pmos that shares its gate and mostly its drain
COLUMNS = [("xpd1", "xnd1"), ("xpd2", "xnd2"), ("xpb1", "xnb1"), ("xpa1", "xna1"), ("xpa2", "xna2"),
           ("xpc2", "xnc2"), ("xpc1", "xnc1"), ("xprb", "xnrb"), ("xpb2", "xnb2")]

# tracks from the pmos row down, several nets to a track where their spans do not overlap. no gate output
# runs beside one of its own inputs, because that coupling is Miller-multiplied into the gate delay.
TRACKS = [["vdd"], ["leg1", "g2d", "reqb"], ["leg2", "pa1"], ["w", "pb2"], ["g2w"], ["req_in"], ["g1w"], ["na1", "na2"],
          ["g1d", "data_in"], ["vss"]]


def build(layout):
    top = layout.create_cell("tl_enc")
    drawing = Drawing(layout, top)
    channel = Channel(drawing)
    devices = read_devices(SCHEMATIC)
    by_name = {device["name"]: device for device in devices}
    outlines = {}

    def outline(device):
        key = ("pmos" if device["pmos"] else "nmos", device["w"], device["l"])
        if key not in outlines:
            outlines[key] = Outline(layout, unit_cell(layout, *key, 1))
        return outlines[key]

    units = [d for d in devices if d["nets"][1] == "vbp"]
    placed = {d["name"] for d in units} | set(SWITCHES) | {name for column in COLUMNS for name in column}
    if placed != set(by_name) or len(placed) != len(units) + len(SWITCHES) + 2 * len(COLUMNS):
        raise ValueError("the placement does not hold every schematic device exactly once")
    counts = {}
    for unit in units:
        counts[unit["nets"][0]] = counts.get(unit["nets"][0], 0) + 1
    groups = sorted(counts.items(), key=lambda group: group[1])
    if len({(unit["w"], unit["l"]) for unit in units}) != 1:
        raise ValueError("mirror units differ in size")
    unit = outline(units[0])

    # pmos row: mirror, switches, then the gates' pmos
    tap_low = unit.height + TAP_OFFSET
    right = mirror_row(drawing, channel, unit, groups, tap_low)
    for name in SWITCHES:
        device = by_name[name]
        shape = outline(device)
        x = right + DEVICE_SPACE
        side_gate(drawing, channel, shape, device["nets"], x, 0.0, True)
        right = x + shape.width
    columns = []
    for pmos, nmos in COLUMNS:
        shape = outline(by_name[pmos])
        x = right + DEVICE_SPACE
        side_gate(drawing, channel, shape, by_name[pmos]["nets"], x, 0.0, True)
        columns.append(x)
        right = x + shape.width

    tap(drawing, 0.0, right, tap_low, False)
    drawing.box("psd", -0.18, -0.3, right + 0.18, unit.height + 0.3)
    drawing.box("nwell", -WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, tap_low + TAP_WIDTH + WELL_MARGIN)

    # channel
    nets = {net for device in devices for net in device["nets"]} - {"vbp"}
    listed = [net for row in TRACKS for net in row]
    if sorted(listed) != sorted(nets):
        raise ValueError("every net but vbp must have exactly one track")
    bottom = -CHANNEL_MARGIN - (len(TRACKS) - 1) * TRACK_PITCH

    # nmos row under the gate columns, Activ tops aligned, sources on vss down to the substrate tap
    nmos_top = bottom - CHANNEL_MARGIN
    lowest, sinks = nmos_top, []
    for (_, name), x in zip(COLUMNS, columns):
        device = by_name[name]
        shape = outline(device)
        terminals = side_gate(drawing, channel, shape, device["nets"], x, nmos_top - shape.height, False)
        if "vss" in terminals:
            sinks.append((terminals["vss"], nmos_top - shape.height))
        lowest = min(lowest, nmos_top - shape.height)
    substrate = lowest - TAP_OFFSET - TAP_WIDTH
    tap(drawing, columns[0] - 0.5, right, substrate, True)
    for column, low in sinks:
        drawing.box("metal1", column - STUB / 2, low, column + STUB / 2, substrate + 0.05)

    channel.draw(TRACKS, -CHANNEL_MARGIN)
    for net in PORTS:
        drawing.port(net, *channel.tracks[net])

    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    return top


write(build, globals().get("out", "build/layout/tl_enc.gds"))
