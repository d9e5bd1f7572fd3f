import os

import pya

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
pin_text = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
metals = [None, "m1", "m2", "m3", "m4", "m5"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")


def dbu(value):
    return int(round(value * 1000))


def pcell(name, **values):
    declaration = library.layout().pcell_declaration(name)
    params = {p.name: p.default for p in declaration.get_parameters()}
    params.update({key: f"{value:g}u" if isinstance(value, (int, float)) else value for key, value in values.items()})
    return layout.create_cell(name, "SG13_dev", params)


class Mos:
    def __init__(self, leaf, kind, x, y, w, l, ng, gate, bar, mirror):
        self.cell = pcell("nmosHV" if kind == "n" else "pmosHV", w=w, l=l, ng=str(ng))
        self.finger = w / ng
        self.x, self.y = x, y
        transform = pya.Trans(pya.Trans.M90, dbu(x), dbu(y)) if mirror else pya.Trans(dbu(x), dbu(y))
        leaf.cell.insert(pya.CellInstArray(self.cell.cell_index(), transform))
        strips = sorted(s.box.center().x for s in self.cell.each_shape(layout.layer(*layers["m1"])))
        self.strips = [x - s / 1000 if mirror else x + s / 1000 for s in strips]
        fingers = sorted(s.box.center().x for s in self.cell.each_shape(layout.layer(*layers["poly"])))
        self.fingers = [x - f / 1000 if mirror else x + f / 1000 for f in fingers]
        self.left, self.right = min(self.strips) - 0.15, max(self.strips) + 0.15
        self.top = y + self.finger
        self.half_l = l / 2

        # gate bar, poly and contacts above or below the fingers
        if gate == "top":
            bar = bar or y + self.finger + 0.18
            for f in self.fingers:
                leaf.box("poly", f - self.half_l, self.top, f + self.half_l, bar)
        else:
            bar = bar or y - 0.48
            for f in self.fingers:
                leaf.box("poly", f - self.half_l, bar + 0.3, f + self.half_l, y)
        leaf.box("poly", min(self.fingers) - self.half_l, bar, max(self.fingers) + self.half_l, bar + 0.3)
        for f in self.fingers:
            leaf.box("cont", f - 0.08, bar + 0.07, f + 0.08, bar + 0.23)
        self.gate_y = bar + 0.15
        leaf.box("m1", min(self.fingers) - 0.13, bar + 0.02, max(self.fingers) + 0.13, bar + 0.28)

    def even(self):
        return self.strips[0::2]

    def odd(self):
        return self.strips[1::2]


class Leaf:
    def __init__(self, name, sizes):
        self.name = name
        self.cell = layout.create_cell(name)
        self.size = sizes[name]

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layout.layer(*layers[layer])).insert(
            pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def mos(self, name, kind, x, y, gate="top", bar=None, mirror=False, w=None, ng=None):
        width, length, fingers = self.size[name]
        return Mos(self, kind, x, y, w or width, length, ng or fingers, gate, bar, mirror)

    def wire(self, metal, points, width=0.2):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(metals[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top):
        for level in range(bottom, top):
            self.box(metals[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            self.box(f"v{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box(metals[level + 1], x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def strap(self, xs, y, top, width=0.3, reach=None):
        for x in xs:
            self.via(x, y, 1, top)
        ends = xs + ([reach] if reach is not None else [])
        self.wire(top, [(min(ends), y), (max(ends), y)], width)

    def extend(self, xs, y1, y2):
        for x in xs:
            self.box("m1", x - 0.08, y1, x + 0.08, y2)

    def cap(self, name, x, y):
        side = self.size[name][0]
        plate = pcell("cmim", w=side, l=side)
        self.cell.insert(pya.CellInstArray(plate.cell_index(), pya.Trans(dbu(x), dbu(y))))
        return side

    def top_via(self, x, y):
        self.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def tap(self, kind, x1, x2, y):
        tap = pcell("ptap1" if kind == "n" else "ntap1", w=round(x2 - x1, 2), l=0.78 if kind == "n" else 1)
        self.cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(dbu(x1), dbu(y))))
        self.box("m1", x1 + 0.2, y + 0.1, x2 - 0.2, y + 0.68)

    def well(self, x1, y1, x2, y2, bottom, top):
        self.box("psd", x1 - 0.18, y1, x2 + 0.18, y2)
        self.box("nwell", x1 - 0.8, bottom, x2 + 0.8, top)

    def label(self, net, metal, x, y):
        self.cell.shapes(layout.layer(*pin_text[metal])).insert(pya.Text(net, dbu(x), dbu(y)))

    def write(self, folder):
        bounds = self.cell.bbox()
        self.box("tgo", bounds.left / 1000 - 0.5, bounds.bottom / 1000 - 0.5, bounds.right / 1000 + 0.5, bounds.top / 1000 + 0.5)
        self.cell.write(os.path.join(folder, f"{self.name}.gds"))
