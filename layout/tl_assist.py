import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing, LAYERS, snap, unit_cell, write  # noqa: E402

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "tl_assist.spice")

# fingers for the devices too tall for their row
FINGERS = {
    "xpsrc0": 4, "xpsrc1": 4, "xpsrc2": 4, "xpsrc3": 4, "xpfeed": 4, "xpch1": 2, "xpch2": 2, "xssrc": 4,
    "xnsnk0": 4, "xnsnk1": 4, "xnsnk2": 4, "xnsnk3": 4, "xnsnk4": 4, "xndiode": 4, "xssnk": 2, "xcvbn": 2,
}

# the diode is drawn in two halves on either side of the middle sink unit
SPLIT = {"xndiode": 2}

# drain towards the gate channel, so that the delay-stage nodes stay between the rows
FLIPPED = {"xsch1", "xrch1", "xsch2", "xrch2"}
SHORT = ("stage1", "stage2")
GATE_SHIFT = 0.3

# one finger of the neighbouring unit, all terminals on the supply
DUMMY = "dummy"
DUMMY_SIZE = {"pmos": (3.0, 1.0), "nmos": (2.0, 1.0)}

# columns from left to right, pmos over nmos
COLUMNS = [
    # enable gates
    (["xpst1", "xpst2", "xpab"], ["xnst1", "xnst2", "xnab"]),
    # delay stages
    (["xpch1", "xsch1", "xcch1", "xptr1"], ["xrch1", "xntr1"]),
    (["xpch2", "xsch2", "xcch2", "xptr2"], ["xrch2", "xntr2"]),
    # pulse gates
    (["xppu1", "xppu2", "xppu3", "xppi"], ["xnpu1", "xnpu2", "xnpu3", "xnpi"]),
    # direction gates
    (["xpsk1", "xpsk2", "xpso1", "xpso2"], ["xnsk1", "xnsk2", "xnso1", "xnso2"]),
    # leg switches
    (["xssrc"], ["xssnk"]),
    # matched legs
    ([DUMMY, "xpsrc0", "xpsrc1", "xpfeed", "xpsrc2", "xpsrc3", DUMMY],
     [DUMMY, "xnsnk0", "xnsnk1", "xndiode/0", "xnsnk2", "xndiode/1", "xnsnk3", "xnsnk4", DUMMY]),
    # sink bias
    (["xsfeed"], ["xnoff", "xcvbn"]),
]

PORTS = ["vbp", "assist", "req_in", "data_in", "w"]
EXTRA_LAYERS = {"via2": (29, 0), "metal3": (30, 0)}
SUPPLY = {"pmos": "vdd", "nmos": "vss"}

# spacing (um)
DEVICE_SPACE = 0.7
COLUMN_SPACE = 1.2
STUB = 0.26
LINK = 0.16
TRACK, TRACK_PITCH, TRACK_END = 0.3, 0.56, 0.2
TRUNK, TRUNK_PITCH = 0.3, 0.6
GATE_NEAR, GATE_FAR = 0.25, 0.55
CHANNEL_OFFSET = 0.85
CHANNEL_SPACE = 0.8
TAP_SPACE = 0.5
TAP_WIDTH = 0.6
WELL_MARGIN = 0.5
WELL_EDGE = 0.31
CONT, CONT_SPACE = 0.16, 0.34
VIA, VIA_SPACE = 0.19, 0.26


def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("x") or not words[5].startswith("sg13_lv_"):
            continue
        values = dict(word.split("=") for word in words[6:])
        devices[words[0]] = {
            "kind": "pmos" if words[5].endswith("pmos") else "nmos",
            "drain": words[1], "gate": words[2], "source": words[3],
            "width": float(values["w"].rstrip("u")), "length": float(values["l"].rstrip("u")),
        }
    return devices


class Piece:
    """one drawn transistor, or a part of one, with its pins"""

    def __init__(self, layout, kind, width, length, fingers, nets, flipped=False):
        self.kind = kind
        self.nets = nets
        self.flipped = flipped
        self.cell = unit_cell(layout, kind, width, length, fingers)

        def boxes(name):
            found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
                     for s in self.cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box()}
            return sorted(pya.DBox(*b) for b in found)

        self.activ = max(boxes("activ"), key=lambda b: b.area())
        self.columns = sorted({b.center().x - self.activ.left for b in boxes("metal1")})
        self.fingers = sorted((b.left - self.activ.left, b.right - self.activ.left) for b in boxes("poly"))
        self.width, self.height = self.activ.width(), self.activ.height()


def pieces_for(layout, devices, name):
    if name == DUMMY:
        return None
    base = name.split("/")[0]
    device = devices[base]
    parts = SPLIT.get(base, 1)
    fingers = FINGERS.get(base, 1) // parts
    nets = (device["source"], device["gate"], device["drain"])
    return Piece(layout, device["kind"], device["width"] / parts, device["length"], fingers, nets, base in FLIPPED)


class Block:
    def __init__(self, layout, top):
        self.drawing = Drawing(layout, top)
        self.pins = {"T": [], "GP": [], "GN": [], "B": []}
        self.supply_pins = []

    def gate_pad(self, piece, x, edge, outward, shift=0.0):
        """poly strap across the fingers beyond one Activ edge, with a contact at its middle"""
        draw = self.drawing
        near, far = edge + outward * GATE_NEAR, edge + outward * GATE_FAR
        left = x + piece.fingers[0][0]
        right = x + piece.fingers[-1][1]
        middle = (left + right) / 2 + shift
        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
        draw.box("poly", left, near, right, far)
        for start, end in piece.fingers:
            draw.box("poly", x + start, edge, x + end, near)
        centre = (near + far) / 2
        draw.box("cont", middle - CONT / 2, centre - CONT / 2, middle + CONT / 2, centre + CONT / 2)
        return middle, centre - outward * (CONT / 2 + 0.05)

    def place(self, piece, x, edge, gate_down):
        """one piece with its Activ's gate-side edge on the row line"""
        draw = self.drawing
        bottom = edge if gate_down else edge - piece.height
        place = pya.DTrans(snap(x - piece.activ.left), snap(bottom - piece.activ.bottom))
        draw.top.insert(pya.DCellInstArray(piece.cell.cell_index(), place))

        gate_side = -1 if gate_down else 1
        other_edge = bottom + piece.height if gate_down else bottom
        supply = SUPPLY[piece.kind]
        channel = "T" if gate_down else "B"

        if piece.nets is None:
            # dummy gate tied to its own columns on the drain side
            middle, inner = self.gate_pad(piece, x, other_edge, -gate_side)
            low = x + piece.columns[0] - STUB / 2
            high = x + piece.columns[-1] + STUB / 2
            draw.box("metal1", low, inner, high, other_edge - gate_side * (GATE_FAR - 0.02))
            for column in piece.columns:
                self.supply_pins.append((channel, x + column, other_edge))
            return

        source, gate, drain = piece.nets
        if piece.flipped:
            # the contact moves over the drain so that the source can pass it
            inner_channel = "GP" if gate_down else "GN"
            middle, inner = self.gate_pad(piece, x, other_edge, -gate_side, GATE_SHIFT)
            self.pins[channel].append((gate, middle, inner))
            self.pins[inner_channel].append((drain, x + piece.columns[1], edge))
            if source == supply:
                self.supply_pins.append((channel, x + piece.columns[0], other_edge))
            else:
                self.pins[channel].append((source, x + piece.columns[0], other_edge))
            return

        for index, column in enumerate(piece.columns):
            net = source if index % 2 == 0 else drain
            if net == supply:
                self.supply_pins.append((channel, x + column, other_edge))
            else:
                self.pins[channel].append((net, x + column, other_edge))
        middle, inner = self.gate_pad(piece, x, edge, gate_side)
        self.pins["GP" if gate_down else "GN"].append((gate, middle, inner))


def pack(intervals):
    """tracks nearest the row first, the delay-stage nodes before the rest"""
    space = TRACK_PITCH - TRACK
    order = sorted(intervals, key=lambda net: (net not in SHORT, intervals[net]))
    tracks, rank = [], {}
    for net in order:
        left, right = intervals[net]
        for index, taken in enumerate(tracks + [[]]):
            if all(right + space <= low or high + space <= left for low, high in taken):
                break
        if index == len(tracks):
            tracks.append([])
        tracks[index].append((left, right))
        rank[net] = index
    return rank, len(tracks)


def short_net(block, net, pmos_edge, nmos_edge):
    """a delay-stage node in Metal1 alone: a bar along each row's gate pads, and one link between them"""
    draw = block.drawing
    bars = {"GP": (pmos_edge - GATE_FAR + 0.02, pmos_edge - GATE_NEAR - 0.02),
            "GN": (nmos_edge + GATE_NEAR + 0.02, nmos_edge + GATE_FAR - 0.02)}
    if any(name == net for channel in ("T", "B") for name, _, _ in block.pins[channel]):
        raise ValueError(f"{net} has a pin outside the gate channels")
    places = {channel: [at for name, at, _ in block.pins[channel] if name == net] for channel in bars}
    everything = places["GP"] + places["GN"]
    link = snap(sum(everything) / len(everything))

    # the link crosses both gate channels, so it must clear every other stub there
    others = [at for channel in bars for name, at, _ in block.pins[channel] if name != net]
    if any(abs(at - link) < STUB / 2 + LINK / 2 + 0.18 for at in others):
        raise ValueError(f"the link of {net} at x = {link} um meets another stub")

    for channel, (low, high) in bars.items():
        far = low if channel == "GP" else high
        for name, at, start in block.pins[channel]:
            if name == net:
                draw.box("metal1", at - STUB / 2, start, at + STUB / 2, far)
        left = min(places[channel] + [link]) - STUB / 2
        right = max(places[channel] + [link]) + STUB / 2
        draw.box("metal1", left, low, right, high)
    draw.box("metal1", link - LINK / 2, bars["GN"][0], link + LINK / 2, bars["GP"][1])


def build(layout):
    top = layout.create_cell("tl_assist")
    block = Block(layout, top)
    draw = block.drawing
    for name, number in EXTRA_LAYERS.items():
        draw.index[name] = layout.layer(*number)
    devices = read_devices(SCHEMATIC)

    # pieces
    columns = []
    for pmos_names, nmos_names in COLUMNS:
        column = []
        for names, kind in ((pmos_names, "pmos"), (nmos_names, "nmos")):
            pieces = []
            for name in names:
                piece = pieces_for(layout, devices, name)
                if piece is None:
                    width, length = DUMMY_SIZE[kind]
                    piece = Piece(layout, kind, width, length, 1, None)
                pieces.append(piece)
            column.append(pieces)
        columns.append(column)
    drawn = {name.split("/")[0] for pair in COLUMNS for names in pair for name in names if name != DUMMY}
    if drawn != set(devices):
        raise ValueError(f"placement and schematic differ: {sorted(drawn ^ set(devices))}")

    # rows: pmos gates face down onto their channel, nmos gates face up
    pmos_edge = 0.0
    pmos_height = max(p.height for column in columns for p in column[0])
    nmos_height = max(p.height for column in columns for p in column[1])

    # place along x, then fix the nmos row line once the gate channels are known
    placements = []
    x = 0.0
    for pmos_pieces, nmos_pieces in columns:
        widths = [sum(p.width for p in pieces) + DEVICE_SPACE * (len(pieces) - 1) for pieces in (pmos_pieces, nmos_pieces)]
        span = max(widths)
        for pieces, width, kind in zip((pmos_pieces, nmos_pieces), widths, ("pmos", "nmos")):
            at = x + (span - width) / 2
            for piece in pieces:
                placements.append((kind, piece, snap(at)))
                at += piece.width + DEVICE_SPACE
        x += span + COLUMN_SPACE
    right_end = x - COLUMN_SPACE

    # a trial placement gives the pins' x, which the nmos row line does not change
    probe = Block(layout, layout.create_cell("probe"))
    for kind, piece, at in placements:
        probe.place(piece, at, 0.0 if kind == "pmos" else -100.0, kind == "pmos")
    layout.delete_cell(probe.drawing.top.cell_index())

    nets = {}
    for channel, pins in probe.pins.items():
        for net, at, _ in pins:
            if net not in SHORT:
                nets.setdefault(net, {}).setdefault(channel, []).append(at)

    # trunks on metal3 for nets in more than one channel, nearest free slot to the pins' mean
    trunks, taken = {}, set()
    for net in sorted(nets, key=lambda n: -sum(len(v) for v in nets[n].values())):
        if len(nets[net]) < 2:
            continue
        places = [at for ats in nets[net].values() for at in ats]
        wanted = round(sum(places) / len(places) / TRUNK_PITCH)
        slot = min((s for s in range(0, int(right_end / TRUNK_PITCH) + 1) if s not in taken), key=lambda s: abs(s - wanted))
        taken.add(slot)
        trunks[net] = snap(slot * TRUNK_PITCH + TRUNK_PITCH / 2)

    # tracks in each channel
    ranks, spans = {}, {}
    for channel in ("T", "GP", "GN", "B"):
        intervals = {}
        for net, channels in nets.items():
            if channel not in channels:
                continue
            xs = channels[channel] + ([trunks[net]] if net in trunks else [])
            if len(xs) < 2:
                continue
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            intervals[net] = (left, right)
        ranks[channel], spans[channel] = pack(intervals), intervals

    gp_count = ranks["GP"][1]
    gn_count = ranks["GN"][1]
    gp_low = pmos_edge - CHANNEL_OFFSET - gp_count * TRACK_PITCH
    nmos_edge = snap(gp_low - CHANNEL_SPACE - gn_count * TRACK_PITCH - CHANNEL_OFFSET)

    def track_centre(channel, rank):
        step = rank * TRACK_PITCH + TRACK / 2
        if channel == "T":
            return pmos_edge + pmos_height + CHANNEL_OFFSET + step
        if channel == "GP":
            return pmos_edge - CHANNEL_OFFSET - step
        if channel == "GN":
            return nmos_edge + CHANNEL_OFFSET + step
        return nmos_edge - nmos_height - CHANNEL_OFFSET - step

    # devices
    for kind, piece, at in placements:
        block.place(piece, at, pmos_edge if kind == "pmos" else nmos_edge, kind == "pmos")

    # tracks and stubs
    track_boxes = {}
    for channel in ("T", "GP", "GN", "B"):
        rank, _ = ranks[channel]
        for net, (left, right) in spans[channel].items():
            centre = track_centre(channel, rank[net])
            box = (left, snap(centre - TRACK / 2), right, snap(centre + TRACK / 2))
            draw.box("metal2", *box)
            track_boxes.setdefault(net, []).append(box)
        outward = 1 if channel in ("T", "GN") else -1
        for net, at, start in block.pins[channel]:
            if net in SHORT:
                continue
            centre = track_centre(channel, rank[net])
            draw.box("metal1", at - STUB / 2, start, at + STUB / 2, centre + outward * TRACK / 2)
            draw.box("via1", at - VIA / 2, centre - VIA / 2, at + VIA / 2, centre + VIA / 2)

    for net in SHORT:
        short_net(block, net, pmos_edge, nmos_edge)

    # trunks
    for net, at in trunks.items():
        centres = [(b[1] + b[3]) / 2 for b in track_boxes[net]]
        draw.box("metal3", at - TRUNK / 2, min(centres) - TRACK / 2, at + TRUNK / 2, max(centres) + TRACK / 2)
        for centre in centres:
            draw.box("via2", at - VIA / 2, centre - VIA / 2, at + VIA / 2, centre + VIA / 2)

    # supply taps with their rails
    left, right = -WELL_MARGIN, right_end + WELL_MARGIN
    top_track = track_centre("T", max(ranks["T"][1] - 1, 0)) + TRACK / 2
    bottom_track = track_centre("B", max(ranks["B"][1] - 1, 0)) - TRACK / 2
    ntap = (left, top_track + TAP_SPACE, right, top_track + TAP_SPACE + TAP_WIDTH)
    ptap = (left, bottom_track - TAP_SPACE - TAP_WIDTH, right, bottom_track - TAP_SPACE)
    for net, (x0, y0, x1, y1) in (("vdd", ntap), ("vss", ptap)):
        draw.box("activ", x0, y0, x1, y1)
        draw.cuts("cont", CONT, CONT_SPACE, x0 + 0.1, (y0 + y1) / 2 - CONT / 2, x1 - 0.1, (y0 + y1) / 2 + CONT / 2)
        draw.box("metal1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        draw.cuts("via1", VIA, VIA_SPACE, x0 + 0.2, (y0 + y1) / 2 - VIA / 2, x1 - 0.2, (y0 + y1) / 2 + VIA / 2)
        draw.box("metal2", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        draw.port(net, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    for channel, at, start in block.supply_pins:
        end = (ntap[1] + ntap[3]) / 2 if channel == "T" else (ptap[1] + ptap[3]) / 2
        draw.box("metal1", at - STUB / 2, start, at + STUB / 2, end)
    draw.box("psd", ptap[0] - 0.2, ptap[1] - 0.2, ptap[2] + 0.2, ptap[3] + 0.2)
    draw.box("nwell", left - WELL_MARGIN, pmos_edge - WELL_EDGE, right + WELL_MARGIN, ntap[3] + WELL_MARGIN)

    # ports on their first track
    for net in PORTS:
        draw.port(net, *track_boxes[net][0])

    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    return top


write(build, globals().get("out", "build/layout/tl_assist.gds"))
