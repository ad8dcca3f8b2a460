import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_label": (10, 25), "nwell": (31, 0),
}

DUMMY = None


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def centroid_order(groups, dummies):
    # the end dummies also carry the tap to the supply track
    if dummies < 2 or dummies % 2:
        raise ValueError(f"{dummies} dummies do not split evenly with at least one at each row end")
    odd = [name for name, count in groups if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {odd} have odd unit counts, so no mirror-symmetric row exists")
    half = []
    for rank, (name, count) in enumerate(groups):
        half += [((k + 0.5) / (count // 2), rank, name) for k in range(count // 2)]
    half = [name for *_, name in sorted(half)]
    return [DUMMY] * (dummies // 2) + half + odd + half[::-1] + [DUMMY] * (dummies // 2)


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        along_x = x1 - x0 >= y1 - y0
        low, high = (x0, x1) if along_x else (y0, y1)
        count = max(1, int((high - low + space) // (size + space)))
        start = (low + high - count * size - (count - 1) * space) / 2
        middle = ((y0 + y1) if along_x else (x0 + x1)) / 2 - size / 2
        for k in range(count):
            at = snap(start + k * (size + space))
            if along_x:
                self.box(layer, at, snap(middle), at + size, snap(middle) + size)
            else:
                self.box(layer, snap(middle), at, snap(middle) + size, at + size)

    def port(self, net, x0, y0, x1, y1):
        self.box("metal2_pin", x0, y0, x1, y1)
        label = pya.DText(net, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.top.shapes(self.index["metal2_label"]).insert(label)


def unit_cell(layout, device, width, length, fingers):
    # the PCell rounds each finger to its grid, which would leave the drawn width off the schematic's
    if abs(width / fingers * 100 - round(width / fingers * 100)) > 1e-6:
        raise ValueError(f"{device}: finger width {width / fingers} um is off the 10 nm grid")
    params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no SG13_dev PCell library; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return cell




def write(build, path):
    """draws one cell with build(layout) and writes it to path"""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = build(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)

    # no time stamps, so that a rebuild gives the same bytes
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, written to {path}")
