import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import Leaf, dbu, pcell  # noqa: E402

# device sizes as the schematic gives them: w and l in um, fingers
sizes = {
    "bias_gen": {
        "xm1": (4, 2, 2), "xm2": (16, 2, 8), "xm3": (8, 2, 2), "xm4": (8, 2, 2),
        "xo1": (8, 2, 4), "xo2": (12, 2, 6), "xo3": (1.6, 2, 2), "xo4": (1.6, 2, 2), "xo5": (4, 2, 2), "xo6": (4, 2, 2),
        "xo7": (16, 2, 4), "xo8": (24, 2, 6), "xo9": (3.2, 2, 2), "xo10": (3.2, 2, 2),
        "xs1": (0.5, 40, 1), "xs2": (2, 1, 1), "xs3": (0.3, 4, 1),
        "xg1": (1, 0.45, 1), "xg2": (1, 0.45, 1), "xg3": (1, 0.45, 1), "xg4": (1, 0.45, 1),
        "dummy_n": (2, 2, 1), "dummy_p": (4, 2, 1), "xr": (0.5, 43.2),
    },
}

# drain, gate and source of each device
nets = {
    "xm1": ("nb", "nb", "vss"), "xm2": ("pb", "nb", "ns"), "xo1": ("ibp_ota", "nb", "vss"),
    "xo2": ("ibp_ota", "nbf", "vss"), "xo3": ("ibp_bst", "nb", "vss"), "xo4": ("ibp_bst", "nbf", "vss"),
    "xo5": ("ibp_cmp", "nb", "vss"), "xo6": ("ibp_sh", "nb", "vss"), "xs2": ("st", "nb", "vss"),
    "xs3": ("pb", "st", "vss"), "xg1": ("nbf", "fast", "nb"), "xg2": ("nbf", "fastb", "vss"),
    "xm3": ("nb", "pb", "vdd"), "xm4": ("pb", "pb", "vdd"), "xo7": ("ibn_ota", "pb", "vdd"),
    "xo8": ("ibn_ota", "pbf", "vdd"), "xo9": ("ibn_bst", "pb", "vdd"), "xo10": ("ibn_bst", "pbf", "vdd"),
    "xs1": ("st", "vss", "vdd"), "xg3": ("pbf", "fastb", "pb"), "xg4": ("pbf", "fast", "vdd"),
}

# Mirror rows, each finger its own unit, from the centre outwards; the right half is the left half
# mirrored, so every device has its centroid on the row's centre.
nmos_half = ["xm1", "xo3", "xm2", "xo1", "xo2", "xm2", "xo5", "xo4", "xo2", "xo6", "xm2", "xo1", "xo2", "xm2"]
pmos_half = ["xm4", "xm3", "xo7", "xo8", "xo9", "xo8", "xo7", "xo10", "xo8"]
nmos_small = ["xg2", "xg1", "xs3", "xs2"]
pmos_small = ["xg4", "xg3", "xs1"]

# channel tracks on metal2, counted outwards from each row's gates
nmos_tracks = ["nb", "nbf", "pb", "st", "fast", "fastb", "ibp_ota", "ibp_bst", "ibp_cmp", "ibp_sh"]
pmos_tracks = ["pb", "pbf", "nb", "ibn_ota", "ibn_bst", "st", "fast", "fastb", "vss"]
links = ["vss", "fastb", "fast", "st", "pb", "nb"]
pitch = 0.7
gap = 0.6
pmos_row = 17.2


class Row:
    def __init__(self, leaf, kind, y, bar, tracks):
        self.leaf, self.kind, self.y, self.bar, self.tracks = leaf, kind, y, bar, tracks
        self.supply = "vss" if kind == "n" else "vdd"
        self.direction = 1 if kind == "n" else -1
        self.reach = {}
        self.devices = []

    def track_y(self, net):
        return self.bar + 0.15 + self.direction * (0.8 + pitch * self.tracks.index(net))

    def place(self, name, x, mirror=False):
        width, length, fingers = self.leaf.size[name]
        span = length + 0.68
        gate = "top" if self.kind == "n" else "bottom"
        device = self.leaf.mos(name, self.kind, x + span if mirror else x, self.y, gate=gate, bar=self.bar,
                               mirror=mirror, w=width / fingers, ng=1)
        self.devices.append((name, device))
        return device, x + span + gap

    def to_track(self, x, y, net):
        end = self.track_y(net)
        self.leaf.box("m1", x - 0.08, min(y, end), x + 0.08, max(y, end))
        self.leaf.via(x, end, 1, 2)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def to_supply(self, x):
        if self.kind == "n":
            self.leaf.extend([x], -0.6, 0.2)
        else:
            self.leaf.extend([x], self.y, self.y + 4.6)

    def side_gate(self, device):
        # short gates take their contact beside the source strip, clear of both strips' vias
        x = min(device.strips) - 0.55
        finger = device.fingers[0]
        self.leaf.box("poly", x - 0.15, self.bar, finger, self.bar + 0.3)
        self.leaf.box("cont", x - 0.08, self.bar + 0.07, x + 0.08, self.bar + 0.23)
        self.leaf.box("m1", x - 0.13, self.bar + 0.02, x + 0.13, self.bar + 0.28)

        # the finger's own contact is left alone, so its pad grows to the least metal1 area
        grown = self.bar + 0.4 if self.kind == "n" else self.bar - 0.1
        self.leaf.box("m1", finger - 0.13, min(grown, self.bar + 0.02), finger + 0.13, max(grown, self.bar + 0.28))
        return x

    def wire_up(self, name, device):
        drain, gate, source = nets[name]
        middle = self.y + device.finger / 2
        for net, x in [(source, device.strips[0]), (drain, device.strips[1])]:
            if net == self.supply:
                self.to_supply(x)
            elif net == "ns":
                self.leaf.via(x, 1.0, 1, 2)
                low, high = self.reach.get("ns", (x, x))
                self.reach["ns"] = (min(low, x), max(high, x))
            else:
                self.to_track(x, middle, net)
        x = device.fingers[0] if device.half_l >= 0.5 else self.side_gate(device)
        self.to_track(x, device.gate_y, gate)

    def dummy(self, device):
        for x in device.strips:
            self.to_supply(x)
        x = device.strips[0]
        self.leaf.extend([x], min(device.gate_y - 0.13, self.y + 1), max(device.gate_y + 0.13, self.y + 1))
        self.leaf.box("m1", x - 0.08, device.gate_y - 0.13, device.fingers[0], device.gate_y + 0.13)

    def mirror_row(self, half, x):
        units = half[::-1] + half
        dummy = "dummy_" + self.kind
        placed = []
        device, x = self.place(dummy, x)
        self.dummy(device)
        for index, name in enumerate(units):
            device, x = self.place(name, x, mirror=index >= len(half))
            placed.append((name, device))
        device, x = self.place(dummy, x, mirror=True)
        self.dummy(device)
        for name, device in placed:
            self.wire_up(name, device)
        return x

    def small(self, names, x):
        for name in names:
            device, x = self.place(name, x)
            self.wire_up(name, device)
            x += 0.8
        return x


def bias_gen():
    leaf = Leaf("bias_gen", sizes)

    # nmos row: start-up and speed switches, then the interleaved mirror
    nmos = Row(leaf, "n", 0, 2.18, nmos_tracks)
    x = nmos.small(nmos_small, 1.2)
    right = nmos.mirror_row(nmos_half, x)

    # pmos row over it, its mirror under the nmos mirror's centre where the start-up device leaves room
    pmos = Row(leaf, "p", pmos_row, pmos_row - 0.48, pmos_tracks)
    x = pmos.small(pmos_small, 1.2)
    width = sum(leaf.size[name][1] + 0.68 + gap for name in ["dummy_p", "dummy_p"] + pmos_half * 2) - gap
    centre = (nmos.devices[len(nmos_small)][1].left + right - gap) / 2
    pmos_right = pmos.mirror_row(pmos_half, max(x, centre - width / 2))
    right = max(right, pmos_right) - gap

    # supplies, substrate tie under the nmos row and well tie over the pmos row
    start = -len(links) - 0.5
    leaf.box("m1", start, -1.3, right, -0.5)
    leaf.tap("n", start, right, -1.8)
    top = pmos_row + 4
    well_left = min(device.left for _, device in pmos.devices) - 0.15
    well_right = max(device.right for _, device in pmos.devices) + 0.15
    leaf.box("m1", well_left, top + 0.5, well_right, top + 1.2)
    leaf.tap("p", well_left, well_right, top + 0.8)
    leaf.well(well_left, pmos_row - 0.4, well_right, top + 0.4, pmos_row - 0.7, top + 2.5)

    # tracks, and the nets that both rows share linked on metal3 at the left
    link_x = {net: start + 0.5 + index for index, net in enumerate(links)}
    for row in (nmos, pmos):
        for net in row.tracks:
            low, high = row.reach.get(net, (None, None))
            if low is None:
                continue
            if net in link_x:
                low = link_x[net]
            y = row.track_y(net)
            leaf.wire(2, [(low - 0.2, y), (high + 0.2, y)], 0.3)
    for net, x in link_x.items():
        low = -0.9 if net == "vss" else nmos.track_y(net)
        if net == "vss":
            leaf.via(x, low, 1, 3)
        else:
            leaf.via(x, low, 2, 3)
        leaf.via(x, pmos.track_y(net), 2, 3)
        leaf.wire(3, [(x, low), (x, pmos.track_y(net))], 0.3)

    # resistor under the substrate tie, vss end up to the tie, ns end up to the xm2 sources
    low, high = nmos.reach["ns"]
    length = leaf.size["xr"][1]
    x0, y0 = (low + high) / 2 - length / 2, -3.6
    resistor = pcell("rppd", w=leaf.size["xr"][0], l=length, b="0")
    leaf.cell.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(pya.Trans.R270, dbu(x0), dbu(y0))))
    leaf.box("m1", x0 - 0.43, y0 - 0.48, x0 - 0.13, -1.3)
    end = x0 + length + 0.28
    leaf.via(end, y0 - 0.25, 1, 3)
    leaf.via(end, 1.0, 2, 3)
    leaf.wire(3, [(end, y0 - 0.25), (end, 1.0)], 0.3)
    leaf.wire(2, [(min(low, end) - 0.2, 1.0), (max(high, end) + 0.2, 1.0)], 0.3)

    # ports, and the mirror gates that benches set with .ic, which a layout fault only reaches by label
    leaf.label("vss", 1, start + 0.5, -0.9)
    leaf.label("vdd", 1, well_left + 1, top + 0.85)
    for row, names in [(nmos, ["fast", "fastb", "ibp_ota", "ibp_bst", "ibp_cmp", "ibp_sh", "nb", "pb"]),
                       (pmos, ["ibn_ota", "ibn_bst"])]:
        for net in names:
            leaf.label(net, 2, row.reach[net][1], row.track_y(net))
    return leaf


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_OUT", "build/layout")
    os.makedirs(folder, exist_ok=True)
    bias_gen().write(folder)
