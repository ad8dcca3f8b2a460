import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import DUMMY, Drawing, LAYERS, centroid_order, snap, unit_cell, write  # noqa: E402

# unit devices (um)
NMOS_W, NMOS_L, NMOS_FINGERS = 13.0, 1.0, 2
PMOS_W, PMOS_L, PMOS_FINGERS = 16.0, 4.0, 2

# units per group, diode first
NMOS_GROUPS = [("w", 4), ("ca", 4), ("cb", 4)]
PMOS_GROUPS = [("ref", 2), ("pa", 2), ("pb", 6)]
NMOS_DUMMIES = 2
PMOS_DUMMIES = 2

# routing (um)
TRACK = 0.9
COLUMN = 0.28
UNIT_SPACE = 0.6
ROW_SPACE = 1.5
WELL_MARGIN = 0.5
STRAP_POLY = 0.52
STRAP_METAL = 0.32
TAP_OFFSET = 1.3
TAP_WIDTH = 0.6
CONT, CONT_SPACE = 0.16, 0.34
VIA, VIA_SPACE = 0.19, 0.26


class Row:
    """one row of units, with the gate straps on one side and the tap beyond them"""

    def __init__(self, drawing, cell, groups, dummies, supply, gate_up):
        self.drawing, self.cell = drawing, cell
        self.order = centroid_order(groups, dummies)
        self.diode = groups[0][0]
        self.supply, self.gate_up = supply, gate_up
        layout = drawing.layout

        def boxes(name):
            found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
                     for s in cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box()}
            return sorted(pya.DBox(*b) for b in found)

        self.activ = max(boxes("activ"), key=lambda b: b.area())
        self.columns = sorted(b.center().x - self.activ.left for b in boxes("metal1") if b.height() > self.activ.height() / 2)
        self.fingers = sorted((b.left - self.activ.left, b.right - self.activ.left) for b in boxes("poly"))
        self.endcap = self.activ.bottom - min(b.bottom for b in boxes("poly"))
        self.height = self.activ.height()

        # units that end on a source column share it with the next unit
        self.shared = len(self.fingers) % 2 == 0
        self.pitch = self.columns[-1] - self.columns[0] if self.shared else self.activ.width() + UNIT_SPACE
        self.width = self.pitch * (len(self.order) - 1) + self.activ.width()

    def away(self, y0, distance):
        """a height at this distance beyond the row's gate-side Activ edge"""
        return y0 + self.height + distance if self.gate_up else y0 - distance

    def draw(self, x0, y0):
        draw = self.drawing

        # units
        for k in range(len(self.order)):
            place = pya.DTrans(snap(x0 + k * self.pitch - self.activ.left), snap(y0 - self.activ.bottom))
            draw.top.insert(pya.DCellInstArray(self.cell.cell_index(), place))

        # source and drain columns
        nets, dummy_only = {}, {}
        for k, drain in enumerate(self.order):
            for c, x in enumerate(self.columns):
                at = snap(x0 + k * self.pitch + x)
                net = self.supply if drain is DUMMY or c % 2 == 0 else drain
                if nets.setdefault(at, net) != net:
                    raise ValueError(f"column at x = {at} um would join {nets[at]} and {net}")
                dummy_only[at] = dummy_only.get(at, True) and drain is DUMMY

        # metal2 tracks, the supply nearest the tap
        names = [self.supply, self.diode] + sorted({n for n in self.order if n not in (DUMMY, self.diode)}, key=self.order.index)
        gap = (self.height - len(names) * TRACK) / (len(names) + 1)
        if gap < 0.3:
            raise ValueError(f"{len(names)} tracks of {TRACK} um do not fit over {self.height} um of Activ")
        tracks, left, right = {}, min(nets) - 0.35, max(nets) + 0.35
        for rank, net in enumerate(names):
            low = y0 + self.height - (rank + 1) * (gap + TRACK) if self.gate_up else y0 + gap + rank * (gap + TRACK)
            tracks[net] = (snap(low), snap(low + TRACK))
            draw.box("metal2", left, tracks[net][0], right, tracks[net][1])
            draw.port(net, left, tracks[net][0], right, tracks[net][1])
        for x, net in nets.items():
            low, high = tracks[net]
            draw.box("metal1", x - COLUMN / 2, low + 0.05, x + COLUMN / 2, high - 0.05)
            draw.cuts("via1", VIA, VIA_SPACE, x - VIA / 2, low + 0.1, x + VIA / 2, high - 0.1)

        # diode drains reach over the gate strap, dummy columns on to the tap
        poly_near, poly_far = self.away(y0, self.endcap), self.away(y0, self.endcap + STRAP_POLY)
        middle = (poly_near + poly_far) / 2
        tap_near, tap_far = self.away(y0, TAP_OFFSET), self.away(y0, TAP_OFFSET + TAP_WIDTH)
        shrink = 0.05 if self.gate_up else -0.05
        reach = {}
        for x, net in nets.items():
            if dummy_only[x]:
                reach[x] = tap_far - shrink
            elif net == self.diode:
                reach[x] = self.away(y0, self.endcap + (STRAP_POLY + STRAP_METAL) / 2)
        edge = y0 + self.height if self.gate_up else y0
        for x, far in reach.items():
            draw.box("metal1", x - COLUMN / 2, edge, x + COLUMN / 2, far)

        # gate straps, one for each run of units on the same gate net
        runs = []
        for k, drain in enumerate(self.order):
            gate = self.supply if drain is DUMMY else self.diode
            if runs and runs[-1][0] == gate:
                runs[-1][2] = k
            else:
                runs.append([gate, k, k])
        for gate, first, last in runs:
            start = x0 + first * self.pitch + self.fingers[0][0]
            end = x0 + last * self.pitch + self.fingers[-1][1]
            draw.box("poly", start, poly_near, end, poly_far)
            draw.cuts("cont", CONT, CONT_SPACE, start + 0.1, middle - CONT / 2, end - 0.1, middle + CONT / 2)

            # the strap's metal spans every column of its net that crosses it, to leave no notch
            crossing = [x for x in reach if nets[x] == gate and start - self.pitch / 2 < x < end + self.pitch / 2]
            low = min([start + 0.05] + [x - COLUMN / 2 for x in crossing])
            high = max([end - 0.05] + [x + COLUMN / 2 for x in crossing])
            draw.box("metal1", low, middle - STRAP_METAL / 2, high, middle + STRAP_METAL / 2)

        # substrate or well tap
        tap_left, tap_right = x0, x0 + self.width
        draw.box("activ", tap_left, tap_near, tap_right, tap_far)
        draw.cuts("cont", CONT, CONT_SPACE, tap_left + 0.1, (tap_near + tap_far) / 2 - CONT / 2,
                  tap_right - 0.1, (tap_near + tap_far) / 2 + CONT / 2)
        draw.box("metal1", tap_left + 0.05, tap_near + shrink, tap_right - 0.05, tap_far - shrink)

        # implants and well
        if self.gate_up:
            draw.box("psd", x0 - 0.18, y0 - 0.3, x0 + self.width + 0.18, y0 + self.height + 0.3)
            draw.box("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x0 + self.width + WELL_MARGIN, tap_far + WELL_MARGIN)
        else:
            draw.box("psd", tap_left - 0.2, tap_near + 0.2, tap_right + 0.2, tap_far - 0.2)


def build(layout):
    top = layout.create_cell("tl_dmir")
    drawing = Drawing(layout, top)

    nmos = unit_cell(layout, "nmos", NMOS_W, NMOS_L, NMOS_FINGERS)
    pmos = unit_cell(layout, "pmos", PMOS_W, PMOS_L, PMOS_FINGERS)
    lower = Row(drawing, nmos, NMOS_GROUPS, NMOS_DUMMIES, "vss", gate_up=False)
    upper = Row(drawing, pmos, PMOS_GROUPS, PMOS_DUMMIES, "vrx", gate_up=True)

    # both rows centred on one axis, pmos above
    width = max(lower.width, upper.width)
    lower.draw(snap((width - lower.width) / 2), 0.0)
    upper.draw(snap((width - upper.width) / 2), lower.height + ROW_SPACE)

    box = top.dbbox()
    top.transform(pya.DTrans(-box.left, -box.bottom))
    return top


write(build, globals().get("out", "build/layout/tl_dmir.gds"))
