import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import Leaf  # noqa: E402

# device sizes as the schematics give them: w and l in um, fingers
sizes = {
    "comparator_preamp": {
        "xmref": (2, 2, 1), "xmpn": (1, 2, 1), "xmnd": (1, 2, 1), "xmtail": (4, 2, 4),
        "xsa1": (1, 0.45, 1), "xsa2": (1, 0.4, 1), "xsb1": (1, 0.45, 1), "xsb2": (1, 0.4, 1),
        "xcin": (11.5, 11.5), "xcref": (11.5, 11.5),
        "xm1": (8, 1, 2), "xm2": (8, 1, 2), "xm3": (1, 3, 1), "xm4": (1, 3, 1),
        "xmb1": (0.4, 4, 1), "xmb2": (0.4, 4, 1), "xsn1": (1, 0.45, 1), "xsn2": (1, 0.45, 1),
    },
    "comparator_latch": {
        "xlt": (2, 0.45, 2), "xl1": (2, 0.5, 1), "xl2": (2, 0.5, 1), "xl3": (1, 0.45, 1), "xl4": (1, 0.45, 1),
        "xl5": (1, 0.4, 1), "xl6": (1, 0.4, 1), "xl7": (0.5, 0.4, 1), "xl8": (0.5, 0.4, 1),
        "xl9": (0.5, 0.4, 1), "xl10": (0.5, 0.4, 1),
        "xi1": (0.5, 0.45, 1), "xi2": (1, 0.4, 1), "xi3": (0.5, 0.45, 1), "xi4": (1, 0.4, 1),
        "xr1": (1, 0.4, 1), "xr2": (1, 0.4, 1), "xr3": (0.5, 0.45, 1), "xr4": (0.5, 0.45, 1),
        "xr5": (1, 0.4, 1), "xr6": (1, 0.4, 1), "xr7": (0.5, 0.45, 1), "xr8": (0.5, 0.45, 1),
    },
}

# Every row faces a routing channel with one net a track on Metal2. Nmos terminals reach their track on
# Metal1 from below and pmos terminals on Metal3 from above, so the two rows never meet on one layer.
TRACK_PITCH = 0.5


def bar_over(leaf, device, x):
    y = device.gate_y
    leaf.box("m1", min(min(device.fingers) - 0.13, x - 0.08), y - 0.13,
             max(max(device.fingers) + 0.13, x + 0.08), y + 0.13)


def rise(leaf, x, y, track):
    leaf.box("m1", x - 0.08, y, x + 0.08, track)
    leaf.box("m1", x - 0.105, track - 0.15, x + 0.105, track + 0.15)
    leaf.box("v1", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def drop(leaf, x, y, track, start=1):
    if start < 3:
        leaf.via(x, y, start, 3)
    leaf.box("m3", x - 0.1, track - 0.15, x + 0.1, y)
    leaf.box("v2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def jog(leaf, x, low, high):
    rise(leaf, x, low - 0.15, high)
    leaf.box("m1", x - 0.105, low - 0.15, x + 0.105, low + 0.15)
    leaf.box("v1", x - 0.095, low - 0.095, x + 0.095, low + 0.095)


def twist(leaf, low_pins, high_pins, low, high):
    """Two nets that change tracks at the axis, the one low on the left through a metal1 jog on the axis and
    the one high on the left over a metal4 bridge, so that each has the same neighbours as the other."""
    track(leaf, low, [x for x in low_pins if x < 0] + [0], after=0.15)
    jog(leaf, 0, low, high)
    track(leaf, high, [0] + [x for x in high_pins if x > 0], before=0.15)
    track(leaf, high, [x for x in high_pins if x < 0] + [-0.55], after=0.15)
    track(leaf, low, [0.55] + [x for x in low_pins if x > 0], before=0.15)
    for x, level in [(-0.55, high), (0.55, low)]:
        leaf.box("m3", x - 0.19, level - 0.19, x + 0.19, level + 0.19)
        leaf.box("v2", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        leaf.box("v3", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
    leaf.box("m4", -0.695, high - 0.1, 0.1, high + 0.1)
    leaf.box("m4", -0.1, low - 0.1, 0.1, high + 0.1)
    leaf.box("m4", -0.1, low - 0.1, 0.695, low + 0.1)


def track(leaf, y, xs, before=0.2, after=0.2):
    leaf.box("m2", min(xs) - before, y - 0.1, max(xs) + after, y + 0.1)


def mirrored_row(leaf, pairs, kind, start, gap, y, gate):
    """Each pair is placed about x = 0, the right one as drawn and the left one mirrored, so strips[0]
    of both is the inner strip."""
    placed, x = {}, start
    for left, right in pairs:
        placed[right] = leaf.mos(right, kind, x, y, gate=gate)
        placed[left] = leaf.mos(left, kind, -x, y, gate=gate, mirror=True)
        x = placed[right].right + gap
    return placed


class Channel:
    def __init__(self, leaf, bottom, names):
        self.leaf = leaf
        self.y = {name: bottom + TRACK_PITCH * index for index, name in enumerate(names)}
        self.pins = {}

    def n(self, name, x, y):
        rise(self.leaf, x, y, self.y[name])
        self.pins.setdefault(name, []).append(x)

    def p(self, name, x, y, start=1):
        drop(self.leaf, x, y, self.y[name], start)
        self.pins.setdefault(name, []).append(x)

    def draw(self, name):
        track(self.leaf, self.y[name], self.pins[name])


def latch():
    leaf = Leaf("comparator_latch", sizes)
    gap = 0.6

    # nmos row: tail on the axis, then input pair, cross-coupled pair, inverters and the nor pull-downs
    tail = leaf.mos("xlt", "n", -0.98, 0)
    n = mirrored_row(leaf, [("xl1", "xl2"), ("xl3", "xl4"), ("xi1", "xi3"), ("xr3", "xr7"), ("xr4", "xr8")],
                     "n", tail.right + gap, gap, 0, "top")

    # pmos row: cross-coupled pair, resets, inverters and the nor pull-ups
    row = 8.6
    p = mirrored_row(leaf, [("xl5", "xl6"), ("xl7", "xl8"), ("xl9", "xl10"), ("xi2", "xi4"), ("xr1", "xr5"),
                            ("xr2", "xr6")], "p", 1.0, gap, row, "bottom")

    # supplies
    left, right = n["xr4"].left, n["xr8"].right
    leaf.extend(tail.strips[0::2], -0.6, 0)
    for side in [("xi1", "xr3"), ("xi3", "xr7")]:
        leaf.extend([n[name].strips[0] for name in side], -0.6, 0)
    leaf.extend([n["xr4"].strips[1], n["xr8"].strips[1]], -0.6, 0)
    leaf.box("m1", left, -1.3, right, -0.5)
    leaf.tap("n", left, right, -1.8)
    supply = row + 1.8
    top_left, top_right = p["xr2"].left, p["xr6"].right
    rails = [p[name].strips[0] for name in ["xl5", "xl6", "xl9", "xl10", "xi2", "xi4", "xr1", "xr5"]]
    rails += [p[name].strips[1] for name in ["xl7", "xl8"]]
    for x in rails:
        leaf.box("m1", x - 0.08, row, x + 0.08, supply)
    leaf.box("m1", top_left, supply - 0.2, top_right, supply + 0.6)
    leaf.tap("p", top_left, top_right, supply - 0.1)
    leaf.well(top_left, row - 0.4, top_right, row + 1.4, row - 1.3, supply + 1.6)

    # tl and the stack nodes on metal2 inside the nmos row
    leaf.strap([n["xl1"].strips[0], 0, n["xl2"].strips[0]], 0.5, 2)
    for a, b in [("xl1", "xl3"), ("xl2", "xl4")]:
        leaf.strap([n[a].strips[1], n[b].strips[0]], 0.5, 2)
    for a, b in [("xr1", "xr2"), ("xr5", "xr6")]:
        leaf.strap([p[a].strips[1], p[b].strips[0]], row + 0.5, 2)

    # channel, the cross-coupled nodes (xa and xb, q and qb) change tracks at the axis so that each
    # sees the same neighbours
    channel = Channel(leaf, 3.0, ["strobe", "d", "p", "low", "high", "y", "q_low", "q_high"])
    signal, gate = row - 1.5, row - 0.95

    def n_gate(device, index, net):
        x = device.strips[index]
        bar_over(leaf, device, x)
        channel.n(net, x, device.gate_y)

    def p_gate(device, index, net):
        x = device.strips[index]
        bar_over(leaf, device, x)
        leaf.box("m1", x - 0.08, gate, x + 0.08, device.gate_y)
        channel.p(net, x, gate)

    def p_strip(device, index, net):
        x = device.strips[index]
        leaf.box("m1", x - 0.08, signal, x + 0.08, row)
        channel.p(net, x, signal)

    def n_strip(device, index, net):
        channel.n(net, device.strips[index], device.top)

    bar_over(leaf, tail, 0)
    channel.n("strobe", 0, tail.gate_y)
    # the side's own node (xa on the left, xb on the right) runs low and the opposite node high
    for names in ["xl1 xl3 xi1 xr3 xr4 xl5 xl7 xl9 xi2 xr1 xr2", "xl2 xl4 xi3 xr7 xr8 xl6 xl8 xl10 xi4 xr5 xr6"]:
        l1, l3, i1, r3, r4, l5, l7, l9, i2, r1, r2 = [n.get(name) or p.get(name) for name in names.split()]
        n_gate(l1, 0, "d")
        n_strip(l1, 1, "p")
        n_gate(l3, 0, "high")
        n_strip(l3, 1, "low")
        n_gate(i1, 0, "low")
        n_strip(i1, 1, "y")
        n_gate(r3, 0, "y")
        n_strip(r3, 1, "q_low")
        n_strip(r4, 0, "q_low")
        n_gate(r4, 1, "q_high")
        p_gate(l5, 0, "high")
        p_strip(l5, 1, "low")
        p_strip(l7, 0, "low")
        p_gate(l7, 1, "strobe")
        p_gate(l9, 0, "strobe")
        p_strip(l9, 1, "p")
        p_gate(i2, 0, "low")
        p_strip(i2, 1, "y")
        p_gate(r1, 0, "y")
        p_gate(r2, 0, "q_high")
        p_strip(r2, 1, "q_low")

    # tracks, each shared by a mirrored pair or crossing the axis
    y = channel.y
    pins = channel.pins
    for name in ["d", "p", "y"]:
        xs = pins[name]
        track(leaf, y[name], [x for x in xs if x < 0], before=0.6)
        track(leaf, y[name], [x for x in xs if x > 0], after=0.6)
    channel.draw("strobe")

    # xa and q run low on the left and high on the right, xb and qb the other way
    twist(leaf, pins["low"], pins["high"], y["low"], y["high"])
    twist(leaf, pins["q_low"], pins["q_high"], y["q_low"], y["q_high"])

    # ports
    leaf.label("vss", 1, left + 1, -0.9)
    leaf.label("vdd", 1, top_left + 1, supply + 0.2)
    leaf.label("strobe", 2, 0, y["strobe"])
    leaf.label("d1", 2, n["xl1"].strips[0], y["d"])
    leaf.label("d2", 2, n["xl2"].strips[0], y["d"])
    leaf.label("q", 2, min(pins["q_low"]), y["q_low"])
    leaf.label("qb", 2, max(pins["q_low"]), y["q_low"])
    return leaf


def preamp():
    leaf = Leaf("comparator_preamp", sizes)
    gap = 0.6

    # input pair, one finger a unit, in a row d a b b a d about the axis with sources inward
    units = {}
    x = 0.25
    for kind in "bad":
        name = {"a": "xm1", "b": "xm2", "d": "xm1"}[kind]
        units[kind] = [leaf.mos(name, "n", x, 0, w=4, ng=1), leaf.mos(name, "n", -x, 0, w=4, ng=1, mirror=True)]
        x = units[kind][0].right + 0.5

    # tail halves, auto-zero switches and bleed sinks outward, mirrored
    tails = [leaf.mos("xmtail", "n", x + gap, 0, w=2, ng=2),
             leaf.mos("xmtail", "n", -x - gap, 0, w=2, ng=2, mirror=True)]
    x = tails[0].right + 0.9
    switches = [leaf.mos("xsn2", "n", x, 0, gate="bottom"), leaf.mos("xsn1", "n", -x, 0, gate="bottom", mirror=True)]
    x = switches[0].right + 0.95
    bleeds = [leaf.mos("xmb2", "n", x, 0), leaf.mos("xmb1", "n", -x, 0, mirror=True)]
    x = bleeds[0].right + gap
    nmos_reference = leaf.mos("xmnd", "n", -x, 0, mirror=True)
    select_vth = leaf.mos("xsa1", "n", x, 0)
    select_in = leaf.mos("xsb1", "n", select_vth.right + gap, 0)

    # pmos row: diode loads about the axis, the bias reference on the left and the select gates on the right
    row = 12.8
    loads = [leaf.mos("xm4", "p", 5.5, row, gate="bottom"),
             leaf.mos("xm3", "p", -5.5, row, gate="bottom", mirror=True)]
    mirror_out = leaf.mos("xmpn", "p", loads[1].left - 0.8, row, gate="bottom", mirror=True)
    reference = leaf.mos("xmref", "p", mirror_out.left - gap, row, gate="bottom", mirror=True)
    select_vth_p = leaf.mos("xsa2", "p", loads[0].right + 0.8, row, gate="bottom")
    select_in_p = leaf.mos("xsb2", "p", select_vth_p.right + gap, row, gate="bottom")

    # supplies
    left, right = nmos_reference.left, select_in.right
    grounded = units["d"][0].strips + units["d"][1].strips + [tail.strips[0] for tail in tails]
    grounded += [tail.strips[2] for tail in tails] + [bleed.strips[1] for bleed in bleeds] + nmos_reference.strips[1:]
    leaf.extend(grounded, -0.9, 0)
    leaf.box("m1", left, -1.6, right + 0.8, -0.8)
    leaf.tap("n", left, right + 0.8, -2.1)
    supply = row + 2.8
    top_left, top_right = reference.left, select_in_p.right
    for x in [load.strips[1] for load in loads] + [mirror_out.strips[1], reference.strips[0]]:
        leaf.box("m1", x - 0.08, row, x + 0.08, supply)
    leaf.box("m1", top_left, supply - 0.2, top_right, supply + 0.6)
    leaf.tap("p", top_left, top_right, supply - 0.1)
    leaf.well(top_left, row - 0.4, top_right, row + 2.4, row - 1.3, supply + 1.6)

    # dummies tied to vss, gate through the inner strip
    for dummy in units["d"]:
        bar_over(leaf, dummy, dummy.strips[0])
        leaf.box("m1", dummy.strips[0] - 0.08, dummy.top, dummy.strips[0] + 0.08, dummy.gate_y)

    # tail and the select node on metal2 inside the rows
    sources = [unit.strips[0] for kind in "ab" for unit in units[kind]]
    leaf.strap([tails[1].strips[1]] + sources + [tails[0].strips[1]], 0.5, 2)
    riser_n, riser_p = select_in.right + 0.6, select_in_p.right + 0.65
    leaf.strap([select_vth.strips[1], select_in.strips[0]], 0.5, 2, reach=riser_n)
    leaf.strap([select_vth_p.strips[1], select_in_p.strips[0]], row + 0.5, 2, reach=riser_p)

    # d1 and d2 side by side between two nbias tracks, so that each has the same neighbours. An unequal
    # load on the two outputs moved the trip point by about half a millivolt a femtofarad.
    channel = Channel(leaf, 5.2, ["f", "inp", "inn", "vth", "nbias", "d1", "d2", "nbias_high", "a", "in", "sel",
                                  "selb"])
    channel.y.update(f1=channel.y["f"], f2=channel.y["f"], ibp=channel.y["vth"])
    signal, gate = row - 1.5, row - 0.95

    def n_gate(device, x, net):
        bar_over(leaf, device, x)
        channel.n(net, x, device.gate_y)

    def p_gate(device, x, net):
        bar_over(leaf, device, x)
        leaf.box("m1", x - 0.08, gate, x + 0.08, device.gate_y)
        channel.p(net, x, gate)

    def p_strip(device, x, net):
        leaf.box("m1", x - 0.08, signal, x + 0.08, row)
        channel.p(net, x, signal)

    # input pair, sources on the tail strap, gates over them
    for kind, gate_net, drain in [("a", "inp", "d1"), ("b", "inn", "d2")]:
        for unit in units[kind]:
            n_gate(unit, unit.strips[0], gate_net)
            channel.n(drain, unit.strips[1], unit.top)
    for tail in tails:
        channel.n("nbias", tail.strips[1], tail.gate_y)
        channel.n("nbias_high", tail.strips[1], tail.gate_y)

    # Auto-zero switches, with az on metal2 below the substrate tie. Its release kicks both stored inputs,
    # so it is kept clear of the pair: beside inp in the channel it gave inp four times the coupling of inn,
    # and over the vss rail just under the pair still 60 % more to inn than to inp.
    az = -2.4
    for switch, (own, feedback) in zip(switches, [("inn", "f2"), ("inp", "f1")]):
        side = switch.strips[1] + (0.5 if switch is switches[0] else -0.5)
        bar_over(leaf, switch, side)
        leaf.box("m1", side - 0.105, switch.gate_y - 0.15, side + 0.105, switch.gate_y + 0.15)
        leaf.box("v1", side - 0.095, switch.gate_y - 0.095, side + 0.095, switch.gate_y + 0.095)
        leaf.box("m2", side - 0.1, az - 0.1, side + 0.1, switch.gate_y + 0.15)
        channel.n(own, switch.strips[0], switch.top)
        channel.n(feedback, switch.strips[1], switch.top)
    sides = [switch.strips[1] for switch in switches]
    track(leaf, az, [min(sides) - 0.5, max(sides) + 0.5], before=0.1, after=0.1)

    # bleeds and the nmos reference on nbias
    for bleed, drain in zip(bleeds, ["d2", "d1"]):
        n_gate(bleed, bleed.strips[1], "nbias")
        channel.n(drain, bleed.strips[0], bleed.top)
    bar_over(leaf, nmos_reference, nmos_reference.strips[0])
    channel.n("nbias", nmos_reference.strips[0], nmos_reference.top)

    # select switches, gates over the strapped a strips
    n_gate(select_vth, select_vth.strips[1], "selb")
    channel.n("vth", select_vth.strips[0], select_vth.top)
    n_gate(select_in, select_in.strips[0], "sel")
    channel.n("in", select_in.strips[1], select_in.top)
    leaf.via(riser_n, 0.5, 2, 3)
    leaf.box("m3", riser_n - 0.1, 0.5, riser_n + 0.1, channel.y["a"] + 0.15)
    leaf.box("v2", riser_n - 0.095, channel.y["a"] - 0.095, riser_n + 0.095, channel.y["a"] + 0.095)
    channel.pins.setdefault("a", []).append(riser_n)
    p_gate(select_vth_p, select_vth_p.strips[1], "sel")
    p_strip(select_vth_p, select_vth_p.strips[0], "vth")
    p_gate(select_in_p, select_in_p.strips[0], "selb")
    p_strip(select_in_p, select_in_p.strips[1], "in")
    channel.p("a", riser_p, row + 0.5, start=2)

    # diode loads and the pmos reference with its mirror on one gate bar
    for load, drain in zip(loads, ["d2", "d1"]):
        bar_over(leaf, load, load.strips[0])
        p_strip(load, load.strips[0], drain)
    leaf.box("m1", reference.strips[1] - 0.08, reference.gate_y - 0.13, max(mirror_out.fingers) + 0.13,
             reference.gate_y + 0.13)
    p_strip(reference, reference.strips[1], "ibp")
    p_strip(mirror_out, mirror_out.strips[0], "nbias_high")

    # offset capacitors mirrored about the axis, top plates to the pair through the middle and bottom
    # plates out at the same place on each
    side = sizes["comparator_preamp"]["xcin"][0]
    base = supply + 3.0
    via_y = base - 1.3
    for sign, cap, top_net, bottom_net in [(-1, "xcin", "inp", "a"), (1, "xcref", "inn", "vth")]:
        leaf.cap(cap, 1.0 if sign > 0 else -1.0 - side, base)
        x = sign * 3.0
        leaf.top_via(x, via_y)
        leaf.box("tm1", x - 0.82, via_y, x + 0.82, base + 0.5)
        leaf.via(x, via_y, 3, 5)
        channel.p(top_net, x, via_y, start=3)
        x = sign * 9.0
        leaf.box("m5", x - 0.31, via_y - 0.31, x + 0.31, base - 0.3)
        leaf.via(x, via_y, 3, 5)
        channel.p(bottom_net, x, via_y, start=3)

    # tracks
    for name in ["inp", "inn", "d1", "d2", "nbias", "a", "in", "sel", "selb"]:
        channel.draw(name)
    track(leaf, channel.y["nbias_high"], channel.pins["nbias"] + channel.pins["nbias_high"])
    y = channel.y
    track(leaf, y["f"], channel.pins["f1"], before=1.0)
    track(leaf, y["f"], channel.pins["f2"], after=1.0)
    track(leaf, y["vth"], channel.pins["vth"])
    track(leaf, y["ibp"], channel.pins["ibp"], before=1.0)
    track(leaf, az, [max(sides) + 1.2, max(sides) + 2.2], before=0, after=0)

    # ports; azb has no device in this leaf and is carried on a stub of its own
    leaf.label("vss", 1, left + 1, -1.2)
    leaf.label("vdd", 1, top_left + 1, supply + 0.2)
    leaf.label("f1", 2, channel.pins["f1"][0], y["f"])
    leaf.label("f2", 2, channel.pins["f2"][0], y["f"])
    leaf.label("azb", 2, max(sides) + 1.7, az)
    leaf.label("ibp", 2, reference.strips[1], y["vth"])
    leaf.label("az", 2, 0, az)
    for net in ["d1", "d2", "vth", "in", "sel", "selb"]:
        leaf.label(net, 2, max(channel.pins[net]), y[net])
    return leaf


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_OUT", "build/layout")
    os.makedirs(folder, exist_ok=True)
    preamp().write(folder)
    latch().write(folder)
