import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing, LAYERS, snap, unit_cell, write  # noqa: E402

# rows (um): nmos Activ tops at 0, pmos Activ bottoms at CHANNEL
CHANNEL = 1.4
LOW_BAR = (0.20, 0.46)
HIGH_BAR = (0.70, 0.96)
DEVICE_SPACE = 0.5

# wires and cuts (um)
WIRE = 0.16
TRACK = 0.3
RAIL = 0.55
CONT = 0.16
VIA = 0.19
STRAP_POLY = 0.52
STRAP_METAL = 0.32
ENDCAP = 0.18


class Device:
    """one SG13_dev PCell placed by its Activ, with a net for every source or drain column"""

    def __init__(self, drawing, kind, width, length, fingers, x, nets):
        layout = drawing.layout
        cell = unit_cell(layout, kind, width, length, fingers)

        def boxes(name):
            return [s.dbox for s in cell.shapes(layout.layer(*LAYERS[name])).each() if s.is_box()]

        activ = max(boxes("activ"), key=lambda b: b.area())
        columns = sorted({b.center().x for b in boxes("metal1")})
        fingers_x = sorted({(b.left, b.right) for b in boxes("poly")})
        if len(nets) != len(columns):
            raise ValueError(f"{kind} {width}/{length}: {len(columns)} columns, {len(nets)} nets")

        self.nets = nets
        self.upper = kind == "pmos"
        self.height = activ.height()
        self.left, self.right = x, x + activ.width()
        self.bottom = CHANNEL if self.upper else -self.height
        self.top = self.bottom + self.height
        shift = pya.DTrans(snap(x - activ.left), snap(self.bottom - activ.bottom))
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        self.columns = [snap(x + c - activ.left) for c in columns]
        self.fingers = [(snap(x + a - activ.left), snap(x + b - activ.left)) for a, b in fingers_x]

    @property
    def outer(self):
        return self.top if self.upper else self.bottom

    def away(self, distance):
        """a height this far beyond the outer Activ edge"""
        return self.outer + distance if self.upper else self.outer - distance

    def columns_of(self, net):
        return [x for x, n in zip(self.columns, self.nets) if n == net]


class Cell:
    def __init__(self, layout):
        self.top = layout.create_cell("tl_drest")
        self.drawing = Drawing(layout, self.top)
        self.drawing.index["metal3"] = layout.layer(30, 0)
        self.drawing.index["via2"] = layout.layer(29, 0)
        self.devices = {}

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, y0, x1, y1)

    def place(self, name, kind, width, length, fingers, x, nets):
        self.devices[name] = Device(self.drawing, kind, width, length, fingers, x, nets)
        return self.devices[name]

    # cuts and pads

    def contact(self, x, y):
        """poly contact with its poly and metal1 pads, metal1 ends in y"""
        self.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.box("metal1", x - CONT / 2, y - 0.13, x + CONT / 2, y + 0.13)

    def via1(self, x, y):
        self.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
        self.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def pin_via(self, net, x, y):
        """a via up to a lone metal2 pin, long enough for the metal2 area rule"""
        self.via1(x, y)
        self.pin(net, x - 0.15, y - 0.28, x + 0.15, y + 0.28)

    def pin(self, net, x0, y0, x1, y1):
        self.box("metal2", x0, y0, x1, y1)
        self.drawing.port(net, x0, y0, x1, y1)

    # wiring

    def track(self, net, y, columns, x0=None, x1=None, pin=True):
        """a metal2 track at height y with a via on every column in the list"""
        low = min(columns) - 0.15 if x0 is None else x0
        high = max(columns) + 0.15 if x1 is None else x1
        if high - low < 0.6:
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        self.box("metal2", low, y - TRACK / 2, high, y + TRACK / 2)
        for x in columns:
            self.via1(x, y)
        if pin:
            self.pin(net, low, y - TRACK / 2, high, y + TRACK / 2)

    def bar(self, x0, x1, band):
        self.box("metal1", x0, band[0], x1, band[1])

    def inner_gate(self, lower, upper, contact_x):
        """poly joining an nmos and a pmos gate across the channel, with a contact on the low bar"""
        for device, edge in ((lower, lower.top + ENDCAP), (upper, upper.bottom - ENDCAP)):
            if len(device.fingers) > 1:
                near = edge + (0.30 if device is lower else -0.20)
                self.box("poly", device.fingers[0][0], edge, device.fingers[-1][1], near)
        x0, x1 = lower.fingers[0]
        self.box("poly", x0, lower.top + ENDCAP, x1, upper.bottom - ENDCAP)
        y = sum(LOW_BAR) / 2
        self.contact(contact_x, y)
        self.box("poly", min(x0, contact_x), y - 0.15, max(x1, contact_x), y + 0.15)

    def outer_gate(self, device, track_y):
        """fingers strapped beyond the outer Activ edge, the strap carried to a bias track"""
        near, far = device.away(ENDCAP), device.away(ENDCAP + STRAP_POLY)
        middle = (near + far) / 2
        start, end = device.fingers[0][0], device.fingers[-1][1]
        if end - start < 0.30:
            centre = (start + end) / 2
            start, end = centre - 0.15, centre + 0.15
        self.box("poly", start, near, end, far)

        # the metal stays clear of supply columns that pass the strap
        half = max(0.13, (end - start) / 2 - 0.1)
        low, high = (start + end) / 2 - half, (start + end) / 2 + half
        self.drawing.cuts("cont", CONT, 0.34, low, middle - CONT / 2, high, middle + CONT / 2)
        self.box("metal1", low, middle - STRAP_METAL / 2, high, middle + STRAP_METAL / 2)
        x = (low + high) / 2
        self.box("metal1", x - 0.13, middle, x + 0.13, track_y)
        self.via1(x, track_y)

    def supply_column(self, device, x, rail_y):
        """a source column carried beyond the outer Activ edge onto its rail"""
        self.box("metal1", x - WIRE / 2, device.outer, x + WIRE / 2, rail_y)


def build(layout):
    cell = Cell(layout)
    place, box = cell.place, cell.box

    # decoupling at the left end
    dcn = place("xdcn", "nmos", 4, 4, 1, 0.0, ["vss", "vss"])
    dcla = place("xdcla", "nmos", 4, 4, 1, dcn.right + DEVICE_SPACE, ["vss", "vss"])
    dcp = place("xdcp", "pmos", 4, 4, 1, 0.0, ["vrx", "vrx"])
    dclb = place("xdclb", "pmos", 4, 4, 1, dcp.right + DEVICE_SPACE, ["vrx", "vrx"])

    # node a: copy cascode, clamp and inverter around one short bar
    cna = place("xcna", "nmos", 5, 0.5, 2, dcla.right + DEVICE_SPACE, ["ca", "a", "ca"])
    kla = place("xkla", "nmos", 4, 0.13, 2, cna.right + DEVICE_SPACE, ["vrx", "a", "vrx"])
    cpa = place("xcpa", "pmos", 2, 0.13, 1, kla.left, ["pa", "a"])
    na1 = place("xna1", "nmos", 0.3, 0.13, 1, kla.right + DEVICE_SPACE, ["vss", "an"])
    pa1 = place("xpa1", "pmos", 1.5, 0.13, 1, na1.left, ["vrx", "an"])

    # req_out gate: an, hold and bp columns, then the bp inverter
    xl = na1.right + DEVICE_SPACE
    nr1 = place("xnr1", "nmos", 2.96, 0.13, 2, xl, ["nr", "req_out", "nr"])
    pr1 = place("xpr1", "pmos", 2.24, 0.13, 1, xl, ["rh", "req_out"])
    xh = nr1.right + 0.3
    nrh = place("xnrh", "nmos", 0.5, 0.13, 1, xh, ["req_out", "vss"])
    prh = place("xprh", "pmos", 4.48, 0.13, 2, xh, ["vrx", "rh", "vrx"])
    xb = prh.right + 0.3
    nr2 = place("xnr2", "nmos", 2.96, 0.13, 2, xb, ["vss", "nr", "vss"])
    pr2 = place("xpr2", "pmos", 2.24, 0.13, 1, xb, ["req_out", "rh"])
    xd = nr2.right + 0.4
    nb2 = place("xnb2", "nmos", 0.74, 0.13, 1, xd, ["bp", "vss"])
    pb2 = place("xpb2", "pmos", 1.12, 0.13, 1, xd, ["bp", "vrx"])

    # node b: inverter, copy cascode, source cascode and clamp
    xb1 = nb2.right + 0.6
    nb1 = place("xnb1", "nmos", 2, 0.13, 1, xb1, ["data_out", "vss"])
    pb1 = place("xpb1", "pmos", 1, 0.13, 1, xb1, ["data_out", "vrx"])
    cnb = place("xcnb", "nmos", 15, 0.5, 4, nb1.right + 0.4, ["cb", "b", "cb", "b", "cb"])
    cpb = place("xcpb", "pmos", 12, 0.13, 4, pb1.right + 0.4, ["pb", "b", "pb", "b", "pb"])
    klb = place("xklb", "pmos", 8, 0.13, 2, cpb.right + 0.4, ["vss", "b", "vss"])

    devices = cell.devices.values()
    left = -0.3
    right = max(d.right for d in devices) + 0.8

    # bias tracks and rails
    lowest = min(d.bottom for d in devices)
    highest = max(d.top for d in devices)
    vcn_y, vcla_y = lowest - 1.0, lowest - 1.55
    vss_low, vss_high = lowest - 2.5, lowest - 2.5 + RAIL
    vcp_y, vclb_y = highest + 1.0, highest + 1.55
    vrx_low, vrx_high = highest + 1.95, highest + 1.95 + RAIL

    for net, y in (("vcn", vcn_y), ("vcla", vcla_y), ("vcp", vcp_y), ("vclb", vclb_y)):
        cell.pin(net, left, y - TRACK / 2, right, y + TRACK / 2)

    # substrate tap under vss, well tap under vrx
    box("activ", left + 0.1, vss_low, right - 0.1, vss_high)
    box("psd", left, vss_low - 0.1, right, vss_high + 0.1)
    box("activ", left + 0.1, vrx_low, right - 0.1, vrx_high)
    for low, high in ((vss_low, vss_high), (vrx_low, vrx_high)):
        middle = (low + high) / 2
        cell.drawing.cuts("cont", CONT, 0.34, left + 0.2, middle - CONT / 2, right - 0.2, middle + CONT / 2)
        box("metal1", left + 0.1, low, right - 0.1, high)
        cell.drawing.cuts("via1", VIA, 0.5, left + 0.2, middle - VIA / 2, right - 0.2, middle + VIA / 2)
    cell.pin("vss", left, vss_low, right, vss_high)
    cell.pin("vrx", left, vrx_low, right, vrx_high)
    box("nwell", left - 0.4, CHANNEL - 0.4, right + 0.4, vrx_high + 0.4)

    # one implant over the pmos row, since the PCells' own pieces sit closer than pSD.b
    upper = [d for d in devices if d.upper]
    box("psd", min(d.left for d in upper) - 0.18, CHANNEL - 0.3, max(d.right for d in upper) + 0.18, highest + 0.3)

    # bias gates
    for device, y in ((dcn, vcn_y), (cna, vcn_y), (cnb, vcn_y), (dcla, vcla_y), (kla, vcla_y),
                      (dcp, vcp_y), (cpa, vcp_y), (cpb, vcp_y), (dclb, vclb_y), (klb, vclb_y)):
        cell.outer_gate(device, y)

    # supply columns
    for device in devices:
        for net, rail in (("vss", vss_high), ("vrx", vrx_low)):
            if device.upper == (net == "vrx"):
                for x in device.columns_of(net):
                    cell.supply_column(device, x, rail)

    # node a
    low, high = LOW_BAR
    a_contact = na1.fingers[0][0] - 0.03
    for x in cna.columns_of("a") + kla.columns_of("a"):
        box("metal1", x - WIRE / 2, 0, x + WIRE / 2, high)
    for x in cpa.columns_of("a"):
        box("metal1", x - WIRE / 2, low, x + WIRE / 2, CHANNEL)
    cell.bar(cna.columns_of("a")[0] - WIRE / 2, a_contact + CONT / 2, LOW_BAR)
    cell.inner_gate(na1, pa1, a_contact)

    # an, from inverter a to the an gate
    an_x = na1.columns_of("an")[0]
    box("metal1", an_x - WIRE / 2, 0, an_x + WIRE / 2, CHANNEL)
    an_contact = nr1.fingers[0][0] - 0.03
    cell.bar(an_x - WIRE / 2, an_contact + CONT / 2, LOW_BAR)
    cell.inner_gate(nr1, pr1, an_contact)

    # req_out
    req_x = nr1.columns_of("req_out")[0]
    box("metal1", req_x - WIRE / 2, 0, req_x + WIRE / 2, CHANNEL)
    req_nrh = nrh.columns_of("req_out")[0]
    box("metal1", req_nrh - WIRE / 2, 0, req_nrh + WIRE / 2, HIGH_BAR[1])
    req_pr2 = pr2.columns_of("req_out")[0]
    box("metal1", req_pr2 - WIRE / 2, HIGH_BAR[0], req_pr2 + WIRE / 2, CHANNEL)
    cell.bar(req_x - WIRE / 2, req_pr2 + WIRE / 2, HIGH_BAR)
    req_via = nr1.right - 0.1
    cell.pin_via("req_out", req_via, sum(HIGH_BAR) / 2)

    # hold
    hold_contact = nrh.fingers[0][1] + 0.19
    cell.inner_gate(nrh, prh, hold_contact)
    hold_via = nrh.right + 0.25
    cell.bar(hold_contact - CONT / 2, hold_via, LOW_BAR)
    cell.pin_via("hold", hold_via, sum(LOW_BAR) / 2)

    # nr and rh, in metal2 over their Activ
    cell.track("nr", -0.74, nr1.columns_of("nr") + nr2.columns_of("nr"), pin=False)
    cell.track("rh", CHANNEL + 1.12, pr1.columns_of("rh") + prh.columns_of("rh") + pr2.columns_of("rh"), pin=False)

    # bp, from its inverter to the bp gate
    bp_x = nb2.columns_of("bp")[0]
    box("metal1", bp_x - WIRE / 2, 0, bp_x + WIRE / 2, CHANNEL)
    # the bp contact sits on the strap over the nr column, which leaves in metal2
    bp_contact = nr2.columns_of("nr")[0]
    cell.inner_gate(nr2, pr2, bp_contact)
    cell.bar(bp_contact - CONT / 2, bp_x + WIRE / 2, LOW_BAR)

    # data_out, from inverter b to the bp inverter's gate
    data_x = nb1.columns_of("data_out")[0]
    box("metal1", data_x - WIRE / 2, 0, data_x + WIRE / 2, CHANNEL)
    data_contact = nb2.fingers[0][1] + 0.19
    cell.inner_gate(nb2, pb2, data_contact)
    cell.bar(data_contact - CONT / 2, data_x + WIRE / 2, LOW_BAR)
    data_via = nb2.right + 0.3
    cell.pin_via("data_out", data_via, sum(LOW_BAR) / 2)

    # node b
    b_contact = nb1.fingers[0][1] + 0.19
    cell.inner_gate(nb1, pb1, b_contact)
    for x in cnb.columns_of("b"):
        box("metal1", x - WIRE / 2, 0, x + WIRE / 2, high)
    b_columns = cpb.columns_of("b") + klb.columns_of("b")
    for x in b_columns:
        box("metal1", x - WIRE / 2, low, x + WIRE / 2, CHANNEL)
    cell.bar(b_contact - CONT / 2, max(b_columns + cnb.columns_of("b")) + WIRE / 2, LOW_BAR)

    # mirror and source pins in metal2 over their devices
    cell.track("ca", -1.25, cna.columns_of("ca"))
    cell.track("cb", -1.875, cnb.columns_of("cb"))
    cell.track("pa", CHANNEL + 1.0, cpa.columns_of("pa"))
    cell.track("pb", CHANNEL + 1.5, cpb.columns_of("pb"))

    # clamp supplies cross the rows in metal3
    vrx_x = kla.columns_of("a")[0]  # via2 between the two column vias
    cell.track("vrx", -1.0, kla.columns_of("vrx"), pin=False)
    cell.via2(vrx_x, -1.0)
    cell.via2(vrx_x, (vrx_low + vrx_high) / 2)
    box("metal3", vrx_x - 0.15, -1.0, vrx_x + 0.15, (vrx_low + vrx_high) / 2)
    vss_x = klb.right + 0.35
    cell.track("vss", CHANNEL + 2.0, klb.columns_of("vss"), x1=vss_x + 0.15, pin=False)
    cell.via2(vss_x, CHANNEL + 2.0)
    cell.via2(vss_x, (vss_low + vss_high) / 2)
    box("metal3", vss_x - 0.15, (vss_low + vss_high) / 2, vss_x + 0.15, CHANNEL + 2.0)

    box_all = cell.top.dbbox()
    cell.top.transform(pya.DTrans(-box_all.left, -box_all.bottom))
    return cell.top


write(build, globals().get("out", "build/layout/tl_drest.gds"))
