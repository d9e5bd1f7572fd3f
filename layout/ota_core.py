import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import Leaf, dbu, layout, pcell  # noqa: E402

# device sizes as the schematics give them: w and l in um, fingers
sizes = {
    "ota_amp": {
        "xbias_p": (4, 2, 1), "xbias_n": (4, 2.5, 1), "xtail": (24, 2, 6), "xin_p": (160, 0.5, 16), "xin_n": (160, 0.5, 16),
        "xsink_d": (20, 2.5, 5), "xsink_o": (20, 2.5, 5), "xcasn_o": (40, 0.5, 8), "xcasp_o": (60, 0.5, 10),
        "xcasn_d": (22, 0.5, 4), "xcasp_d": (44, 0.5, 8), "xtop_d": (14, 1, 2), "xtop_o": (14, 1, 2),
        "xcomp_n": (6.5, 6.5), "xcomp_p": (5, 5),
    },
    "boost_n": {
        "xref": (1, 6.3, 1), "xin": (2, 0.5, 1), "xmirror": (2, 1, 1), "xpull": (2, 1, 1), "xsink": (1, 6.3, 1),
    },
    "boost_p": {
        "xref": (1, 1.8, 1), "xin": (4, 0.5, 1), "xmirror": (1, 2, 1), "xpull": (1, 2, 1), "xsource": (1, 1.8, 1),
    },
    "ota_switches": {
        "xrst": (1.85, 0.45, 1), "xrst_dummy": (0.925, 0.45, 1), "xshort": (0.6, 0.45, 1), "xshort_dummy": (0.3, 0.45, 1),
        "xjoin_un": (48, 0.45, 8), "xjoin_up": (102, 0.4, 12), "xjoin_on": (60, 0.45, 10), "xjoin_op": (153, 0.4, 18),
        "xhold": (0.6, 0.45, 1),
    },
}

# input pair: each device in four parallel pieces, abba twice, a dummy at each end
pair_order = "dabbaabbad"
pieces = 4


def booster(name, kind):
    leaf = Leaf(name, sizes)
    other = "p" if kind == "n" else "n"
    output = "xsink" if kind == "n" else "xsource"

    # first row: output device and reference matched, then the common-gate input
    first = [output, "xref", "xin"]
    height = max(leaf.size[device][0] / leaf.size[device][2] for device in first)
    sink = leaf.mos(output, kind, 0, 0, bar=height + 0.18, mirror=True)
    reference = leaf.mos("xref", kind, sink.right + 0.5, 0, bar=height + 0.18)
    common = leaf.mos("xin", kind, reference.right + 0.6, 0, bar=height + 0.18)
    leaf.box("m1", sink.left, reference.gate_y - 0.13, common.right, reference.gate_y + 0.13)
    leaf.extend(reference.odd(), reference.top, reference.gate_y)
    leaf.extend(sink.even() + reference.even(), -0.6, 0)
    leaf.box("m1", sink.left, -1.3, reference.right, -0.5)
    leaf.tap(kind, sink.left, reference.right, -1.8)
    if kind == "p":
        leaf.well(sink.left, -0.4, common.right, height + 0.4, -2.6, height + 1.1)

    # second row: pull and mirror, gates below
    row = height + 2.4
    pull = leaf.mos("xpull", other, 0, row, gate="bottom", mirror=True)
    mirror = leaf.mos("xmirror", other, pull.right + 0.5, row, gate="bottom")
    leaf.box("m1", pull.left, mirror.gate_y - 0.13, mirror.right, mirror.gate_y + 0.13)
    leaf.extend(mirror.odd(), mirror.gate_y, row)
    top = row + max(pull.finger, mirror.finger)
    leaf.extend(pull.even() + mirror.even(), top - max(pull.finger, mirror.finger), top + 0.6)
    leaf.box("m1", pull.left, top + 0.5, mirror.right, top + 1.2)
    leaf.tap(other, pull.left, mirror.right, top + 0.8)
    if other == "p":
        leaf.well(pull.left, row - 0.4, mirror.right, top + 0.4, row - 1.3, top + 2.5)

    # out and drain across to the second row
    drain_x = common.odd()[0]
    leaf.via(drain_x, 0.5, 1, 2)
    leaf.wire(2, [(drain_x, 0.5), (drain_x, height + 0.6), (mirror.odd()[0] - 0.6, height + 0.6),
                  (mirror.odd()[0] - 0.6, mirror.gate_y)])
    leaf.via(mirror.odd()[0] - 0.6, mirror.gate_y, 1, 2)
    out_x = sink.odd()[0]
    leaf.via(out_x, 0.5, 1, 2)
    leaf.via(pull.odd()[0], row + 0.5, 1, 2)
    leaf.wire(2, [(out_x, 0.5), (out_x, row + 0.5), (pull.odd()[0], row + 0.5)])

    # ports
    leaf.extend(common.even(), -0.6, 0)
    leaf.label("in", 1, common.even()[0], -0.4)
    leaf.label("ib", 1, reference.odd()[0], reference.gate_y)
    leaf.label("out", 2, out_x, height + 1.0)
    supplies = {"n": "vss", "p": "vdd"}
    leaf.label(supplies[kind], 1, sink.left + 1, -0.9)
    leaf.label(supplies[other], 1, pull.left + 1, top + 0.85)
    return leaf


def switches():
    leaf = Leaf("ota_switches", sizes)

    # s_join pmos row, its two wells apart: mid under xjoin_up, vdd under xjoin_op
    up = leaf.mos("xjoin_up", "p", 0, 0)
    op = leaf.mos("xjoin_op", "p", up.right + 4.0, 0)
    for device in [up, op]:
        leaf.extend(device.even(), -1.1, 0)
        leaf.box("m1", device.left, -1.1, device.right, -0.6)
        leaf.tap("p", device.left, device.right, -2.4)
        leaf.well(device.left, -0.4, device.right, device.top + 0.4, -3.1, device.top + 0.8)
    leaf.box("m1", up.left, up.gate_y - 0.13, op.right, up.gate_y + 0.13)
    leaf.strap(up.odd() + op.odd(), up.top / 2, 2)
    leaf.via(up.odd()[1], -2.0, 1, 2)
    leaf.wire(2, [(up.odd()[1], -2.0), (up.odd()[1], up.top / 2)], 0.3)

    # s_join nmos row, units and out combs on top, xhold at the end
    row = up.top + 1.7
    un = leaf.mos("xjoin_un", "n", 0, row, gate="bottom")
    on = leaf.mos("xjoin_on", "n", un.right + 0.6, row, gate="bottom")
    top = un.top
    hold = leaf.mos("xhold", "n", on.right + 1.2, top - leaf.size["xhold"][0], gate="top")
    leaf.box("m1", un.left, un.gate_y - 0.13, on.right, un.gate_y + 0.13)
    leaf.strap(un.odd() + on.odd() + hold.strips[:1], row + 3, 2)
    leaf.extend(hold.strips[:1], row + 3, hold.y)
    leaf.extend(hold.strips[1:], hold.y - 1.0, hold.y)
    leaf.wire(2, [(on.odd()[0], up.top / 2), (on.odd()[0], row + 3)], 0.3)
    for device in [un, on]:
        leaf.extend(device.even(), top, top + 0.8)
        leaf.box("m1", device.left, top + 0.3, device.right, top + 0.8)

    # units and out down to the pmos combs
    units_x, out_x = un.left - 0.8, on.right + 0.5
    leaf.box("m1", units_x - 0.2, top + 0.3, un.left, top + 0.8)
    leaf.box("m1", units_x - 0.2, -1.1, up.left, -0.6)
    leaf.box("m1", on.right, top + 0.3, out_x + 0.2, top + 0.8)
    for x in [units_x, out_x]:
        leaf.via(x, top + 0.55, 1, 3)
        leaf.via(x, -0.85, 1, 3)
        leaf.wire(3, [(x, -0.85), (x, top + 0.55)], 0.3)

    # sj and sjb out to the left edge, side by side
    left = units_x - 1.5
    for device in [un, up]:
        x = min(device.fingers)
        leaf.via(x, device.gate_y, 1, 2)
        leaf.wire(2, [(left, device.gate_y), (x, device.gate_y)], 0.3)

    # island cluster, inn strips up to the island bar
    tracks = [top + 1.5 + 0.6 * k for k in range(4)]
    base = tracks[-1] + 0.75 + 0.48
    cluster = base + leaf.size["xrst"][0]
    x = (un.right + on.left) / 2 - 3.0
    devices = {}
    for name in ["xshort", "xshort_dummy", "xrst_dummy", "xrst"]:
        devices[name] = leaf.mos(name, "n", x, base, gate="bottom")
        x = devices[name].right + 0.4
    short, rst = devices["xshort"], devices["xrst"]
    island = short.strips[1:] + devices["xshort_dummy"].strips + devices["xrst_dummy"].strips + rst.strips[:1]
    leaf.extend(island, base, cluster + 0.56)
    leaf.extend(short.strips[:1] + rst.strips[1:], top + 0.3, base + 0.1)
    right = hold.right + 1.5
    leaf.box("m1", left, cluster + 0.3, island[-1] + 0.08, cluster + 0.56)

    # shield: substrate tie beside the island bar and a vss plate over it
    leaf.tap("n", left, right, cluster + 1.1)
    leaf.box("m2", left, cluster - leaf.size["xrst"][0] - 0.6, island[-1] + 0.5, cluster + 1.85)
    for x in range(int(left) + 1, int(island[-1])):
        leaf.via(x, cluster + 1.49, 1, 2)

    # control tracks to the right edge, drops clear of the units and out strips
    controls = [("xshort", "sh", 0.12), ("xshort_dummy", "shb", 0), ("xrst", "rst", -0.12), ("xrst_dummy", "rstb", 0)]
    drops = {}
    for (name, net, shift), y in zip(controls, tracks[::-1]):
        device = devices[name]
        x = device.fingers[0] + shift
        leaf.box("m1", x - 0.1, y, x + 0.1, device.gate_y)
        leaf.via(x, y, 1, 2)
        leaf.wire(2, [(x, y), (right, y)], 0.3)
        leaf.label(net, 2, right - 0.2, y)
        drops[net] = x, y

    # sh drops beside xshort's units strip, so a mirror image of that drop on shb, across the strip, makes
    # units couple to both alike and their swings at the trip cancel
    strip = short.strips[0]
    mirror = 2 * strip - drops["sh"][0]
    leaf.box("m1", mirror - 0.1, drops["sh"][1], mirror + 0.1, short.gate_y)
    leaf.via(mirror, drops["sh"][1], 1, 2)
    leaf.wire(2, [(mirror, drops["sh"][1]), (mirror, drops["shb"][1]), drops["shb"]], 0.3)

    leaf.via(hold.fingers[0], hold.gate_y, 1, 2)
    leaf.wire(2, [(hold.fingers[0], hold.gate_y), (right, hold.gate_y)], 0.3)
    leaf.label("sh_mid", 2, right - 0.2, hold.gate_y)

    # ports
    leaf.label("inn", 1, left + 0.3, cluster + 0.43)
    leaf.label("vss", 1, left + 0.5, cluster + 1.49)
    leaf.label("vdd", 1, op.left + 1, -2.1)
    leaf.label("units", 3, units_x, top - 2)
    leaf.label("out", 3, out_x, top - 2)
    leaf.label("inp", 1, hold.strips[1], hold.y - 0.8)
    leaf.label("sj", 2, left + 0.2, un.gate_y)
    leaf.label("sjb", 2, left + 0.2, up.gate_y)
    return leaf


def amp():
    leaf = Leaf("ota_amp", sizes)
    finger = {name: size[0] / size[2] for name, size in leaf.size.items() if len(size) == 3}

    # sinks and their reference, sources down to the substrate tie
    bar = max(finger[name] for name in ["xsink_d", "xsink_o", "xbias_n"]) + 0.18
    sink_d = leaf.mos("xsink_d", "n", -0.25, 0, bar=bar, mirror=True)
    sink_o = leaf.mos("xsink_o", "n", 0.25, 0, bar=bar)
    bias_n = leaf.mos("xbias_n", "n", sink_d.left - 0.6, 0, bar=bar, mirror=True)
    leaf.box("m1", bias_n.left, bar + 0.02, sink_o.right, bar + 0.28)
    leaf.extend(bias_n.odd(), bias_n.top, bar + 0.1)
    leaf.extend(bias_n.even() + sink_d.even() + sink_o.even(), -0.6, 0)
    leaf.box("m1", bias_n.left, -2.2, sink_o.right, -0.6)
    leaf.tap("n", bias_n.left, sink_o.right, -2.4)

    # nmos cascodes, fold combs on top
    row = bar + 1.2
    casn_d = leaf.mos("xcasn_d", "n", -0.25, row, gate="bottom", mirror=True)
    casn_o = leaf.mos("xcasn_o", "n", 0.25, row, gate="bottom")
    comb = row + max(casn_d.finger, casn_o.finger) + 0.3
    fold_x, drain_x = casn_o.strips[2], casn_o.strips[3]
    for device, side in [(casn_d, -1), (casn_o, 1)]:
        leaf.extend(device.even(), row, comb + 0.5)
        leaf.box("m1", device.left, comb, device.right, comb + 0.5)
        leaf.strap(device.odd(), row + device.finger / 2, 2, reach=side * drain_x)
        leaf.via(side * drain_x, row + device.finger / 2, 2, 3)
    for device, side in [(sink_d, -1), (sink_o, 1)]:
        leaf.strap(device.odd(), 2.0, 2, reach=side * fold_x)

    # input pair in its own well on tail
    pair = comb + 2.9
    width, length, fingers = leaf.size["xin_p"]
    piece = fingers // pieces * (length + 0.38) + 0.3
    dummy = 2 * (length + 0.38) + 0.3
    x = -(pair_order.count("d") * dummy + (len(pair_order) - 2) * piece + (len(pair_order) - 1) * 0.4) / 2
    units = []
    for kind in pair_order:
        if kind == "d":
            unit = leaf.mos("xin_p", "p", x, pair, gate="bottom", w=width / fingers * 2, ng=2)
        else:
            unit = leaf.mos("xin_p" if kind == "a" else "xin_n", "p", x, pair, gate="bottom",
                            w=width / pieces, ng=fingers // pieces)
        units.append((kind, unit))
        x = unit.right + 0.4
    first, last = units[0][1], units[-1][1]
    top = pair + first.finger
    drains = {"a": pair + first.finger / 2 - 0.3, "b": pair + first.finger / 2 + 0.3}
    buses = {"a": pair - 1.3, "b": pair - 1.9}
    for kind, unit in units:
        if kind == "d":
            leaf.extend(unit.strips, top, top + 0.5)
            leaf.box("m1", unit.left, unit.gate_y - 0.13, unit.right, unit.gate_y + 0.13)
            leaf.extend(unit.strips[:1] + unit.strips[-1:], unit.gate_y, pair)
            continue
        leaf.extend(unit.even(), top, top + 0.5)
        for x in unit.odd():
            leaf.via(x, drains[kind], 1, 2)
        center = sum(unit.fingers) / len(unit.fingers)
        leaf.box("m1", center - 0.1, buses[kind], center + 0.1, unit.gate_y)
        leaf.via(center, buses[kind], 1, 2)
    for kind in "ab":
        leaf.wire(2, [(first.left, drains[kind]), (last.right, drains[kind])], 0.3)
        leaf.wire(2, [(first.left, buses[kind]), (last.right, buses[kind])], 0.3)
    leaf.box("m1", first.left, top + 0.3, last.right, top + 1.5)
    leaf.tap("p", first.left, last.right, top + 1.0)
    leaf.well(first.left, pair - 0.4, last.right, top + 0.4, pair - 1.0, top + 2.7)
    for side in [-1, 1]:
        leaf.via(side * fold_x, drains["a" if side < 0 else "b"], 2, 3)
        leaf.via(side * fold_x, comb + 0.25, 1, 3)
        leaf.via(side * fold_x, 2.0, 2, 3)
        leaf.wire(3, [(side * fold_x, 2.0), (side * fold_x, drains["a" if side < 0 else "b"])], 0.3)

    # pmos cascodes, top combs on top
    row = top + 2.7 + 1.8 + 1.0
    casp_d = leaf.mos("xcasp_d", "p", -0.25, row, gate="bottom", mirror=True)
    casp_o = leaf.mos("xcasp_o", "p", 0.25, row, gate="bottom")
    comb = row + max(casp_d.finger, casp_o.finger) + 0.3
    for device, side in [(casp_d, -1), (casp_o, 1)]:
        leaf.extend(device.even(), row, comb + 0.5)
        leaf.box("m1", device.left, comb, device.right, comb + 0.5)
        leaf.strap(device.odd(), row + 2.5, 2, reach=side * drain_x)

    # mirror, tail and references on vdd
    upper = comb + 1.8
    top_d = leaf.mos("xtop_d", "p", -0.25, upper, gate="bottom", mirror=True)
    top_o = leaf.mos("xtop_o", "p", 0.25, upper, gate="bottom")
    tail = leaf.mos("xtail", "p", top_d.left - 0.6, upper, gate="bottom", mirror=True)
    bias_p = leaf.mos("xbias_p", "p", tail.left - 0.6, upper, gate="bottom", mirror=True)
    supply = upper + max(device.finger for device in [top_d, tail, bias_p]) + 0.3
    for device in [top_d, top_o, tail, bias_p]:
        leaf.extend(device.even(), upper, supply + 0.5)
    for device in [top_d, top_o]:
        x = device.odd()[0]
        leaf.strap(device.odd(), upper + device.finger / 2, 3)
        leaf.via(x, comb + 0.25, 1, 3)
        leaf.wire(3, [(x, comb + 0.25), (x, upper + device.finger / 2)], 0.3)
    leaf.box("m1", bias_p.left, supply, max(top_o.strips) + 0.08, supply + 1.4)
    leaf.tap("p", bias_p.left, max(top_o.strips) + 0.08, supply + 0.9)
    leaf.box("m1", bias_p.left, tail.gate_y - 0.13, max(tail.fingers) + 0.13, tail.gate_y + 0.13)
    leaf.extend(bias_p.odd(), tail.gate_y, upper)
    leaf.box("m1", -drain_x - 0.19, top_d.gate_y - 0.13, max(top_o.fingers) + 0.13, top_d.gate_y + 0.13)
    leaf.well(bias_p.left, row - 0.4, max(casp_o.right, top_o.right), supply + 0.1, row - 1.0, supply + 2.6)
    tail_x = tail.odd()[len(tail.odd()) // 2]
    leaf.strap(tail.odd(), upper + tail.finger / 2, 3)
    leaf.via(tail_x, top + 0.4, 1, 3)
    leaf.wire(3, [(tail_x, top + 0.4), (tail_x, upper + tail.finger / 2)], 0.3)

    # mirror and out up the middle
    leaf.box("m1", -drain_x - 0.19, top_d.gate_y - 0.6, -drain_x + 0.19, top_d.gate_y)
    for low, x, end in [(casn_d, -drain_x, top_d.gate_y - 0.4), (casn_o, drain_x, row + 2.5)]:
        leaf.via(x, end, 1, 3)
        leaf.via(x, row + 2.5, 2, 3)
        leaf.wire(3, [(x, low.y + low.finger / 2), (x, end)], 0.3)

    # booster compensation: gate_n on the top plate, gate_p on the bottom plate
    x, y = sink_o.right + 2.5, 0
    side = leaf.cap("xcomp_n", x, y)
    leaf.via(casn_o.fingers[-1], casn_o.gate_y, 1, 2)
    leaf.wire(2, [(casn_o.fingers[-1], casn_o.gate_y), (x - 1.5, casn_o.gate_y)], 0.3)
    leaf.via(x - 1.5, casn_o.gate_y, 2, 5)
    leaf.top_via(x - 1.5, casn_o.gate_y)
    leaf.box("tm1", x - 2.32, casn_o.gate_y - 0.82, x + 1, casn_o.gate_y + 0.82)
    leaf.box("m5", x + 0.5, -1.8, x + 1.5, 0)
    leaf.box("m1", sink_o.right, -2.2, x + 1.5, -0.6)
    leaf.via(x + 1, -1.4, 1, 5)

    x, y = max(casp_o.right, top_o.right) + 2.0, casp_o.y + 3.5
    side = leaf.cap("xcomp_p", x, y)
    leaf.via(casp_o.fingers[-1], casp_o.gate_y, 1, 2)
    leaf.wire(2, [(casp_o.fingers[-1], casp_o.gate_y), (x + 0.5, casp_o.gate_y)], 0.3)
    leaf.box("m5", x, casp_o.gate_y - 0.5, x + 1, y)
    leaf.via(x + 0.5, casp_o.gate_y, 2, 5)
    leaf.box("m1", max(top_o.strips), supply, x + side / 2 + 0.5, supply + 1.4)
    leaf.via(x + side / 2, supply + 0.7, 1, 5)
    leaf.top_via(x + side / 2, supply + 0.7)
    leaf.box("tm1", x + side / 2 - 0.82, y + side - 1, x + side / 2 + 0.82, supply + 0.7)

    # ports
    leaf.label("vss", 1, bias_n.left + 1, -1.4)
    leaf.label("vdd", 1, bias_p.left + 1, supply + 0.7)
    leaf.label("ibn_ota", 1, bias_n.odd()[0], bar + 0.15)
    leaf.label("ibp_ota", 1, bias_p.odd()[0], tail.gate_y)
    leaf.label("ibn_bst", 1, casn_d.fingers[0], casn_d.gate_y)
    leaf.label("gate_n", 1, casn_o.fingers[0], casn_o.gate_y)
    leaf.label("ibp_bst", 1, casp_d.fingers[0], casp_d.gate_y)
    leaf.label("gate_p", 1, casp_o.fingers[0], casp_o.gate_y)
    leaf.label("fold_o", 1, casn_o.even()[-1], casn_o.top + 0.5)
    leaf.label("top_o", 1, casp_o.even()[-1], comb + 0.25)
    leaf.label("inp", 2, first.left + 0.2, buses["a"])
    leaf.label("inn", 2, first.left + 0.2, buses["b"])
    leaf.label("out", 3, drain_x, (casn_o.top + row) / 2)
    return leaf


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_OUT", "build/layout")
    os.makedirs(folder, exist_ok=True)
    amp().write(folder)
    booster("boost_n", "n").write(folder)
    booster("boost_p", "p").write(folder)
    switches().write(folder)
