import os
import sys
from fractions import Fraction

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

from primitives import Leaf, dbu, layout, pcell  # noqa: E402

side = 23.8
sizes = {"cap_array": {}}

# a 7 by 5 grid at a 4 um gap, C0 in the middle and three dummies inside whose positions sum to zero,
# so the 32 units have their centroid on C0's centre
pitch = side + 4.0
columns, rows = 7, 5
holes = [(-1, 1), (1, 1), (0, -2)]

# plate edges past the MIM: the bottom plate's overhang, then the space to a guard or frame
overhang = 0.6
space = 0.65
guard = pitch - side - 2 * overhang - 2 * space

# the ring of dummies is as long as a unit and 8 um deep, which puts the same MIM edge 4 um from each
# edge unit as from an inner one at about three quarters of the area of full-size dummies
ring = 8.0
frame = 2.0

# offsets along an edge of the bridges between units plates and of a dummy's tie
bridge = 8.0
tie_offset = 6.0

# an inner dummy's TopVia1 sits on a metal5 tab 1.2 um off its MIM, 1.6 um clear of the next plate
tab_reach = 1.41


def centre(i, j):
    return i * pitch, j * pitch


def plate(leaf, x, y, width, height):
    cell = pcell("cmim", w=width, l=height)
    leaf.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x - width / 2), dbu(y - height / 2))))
    top = cell.bbox_per_layer(layout.layer(126, 0))
    top = (x - width / 2 + top.left / 1000, y - height / 2 + top.bottom / 1000,
           x - width / 2 + top.right / 1000, y - height / 2 + top.top / 1000)
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2), top


def tie(leaf, mim, top, edge, along, reach):
    # TopVia1 must sit off the MIM, so each dummy's top plate reaches out to its own metal5 beyond the plate
    x1, y1, x2, y2 = mim
    direction = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[edge]
    start = {"left": x1, "right": x2, "bottom": y1, "top": y2}[edge]
    inner = {"left": top[0], "right": top[2], "bottom": top[1], "top": top[3]}[edge]
    step = direction[0] + direction[1]
    via = start + step * reach

    def span(a, b, half):
        if direction[0]:
            return (a, along - half, b, along + half)
        return (along - half, a, along + half, b)

    leaf.box("m5", *span(start + step * 0.5, via + step * 0.4, 1.0))
    leaf.box("tv1", *span(via - 0.21, via + 0.21, 0.21))
    leaf.box("tm1", *span(inner, via + step * 0.63, 1.0))


def link(leaf, a, b):
    (xa, ya), (xb, yb) = centre(*a), centre(*b)
    reach = side / 2 - 1.0
    if ya == yb:
        leaf.box("tm1", min(xa, xb) + reach, ya - 1.0, max(xa, xb) - reach, ya + 1.0)
    else:
        leaf.box("tm1", xa - 1.0, min(ya, yb) + reach, xa + 1.0, max(ya, yb) - reach)


def gradient_ratio(units, feedback, slope):
    # exact ratio of the 32 units over C0 under C = C_unit (1 + slope . r), r in um from the cell's corner
    corner = min(x for x, _ in units), min(y for _, y in units)

    def weight(point):
        return 1 + sum(Fraction(s) * Fraction(p - c, 1000) for s, p, c in zip(slope, point, corner))

    return sum(weight(point) for point in units) / weight(feedback)


def array():
    leaf = Leaf("cap_array", sizes)
    last_column, last_row = columns // 2, rows // 2
    positions = [(i, j) for j in range(-last_row, last_row + 1) for i in range(-last_column, last_column + 1)]
    active = [position for position in positions if position not in holes]

    # units and the dummies inside
    for i, j in positions:
        x, y = centre(i, j)
        mim, top = plate(leaf, x, y, side, side)
        if (i, j) in holes:
            tie(leaf, mim, top, "bottom" if j < 0 else "top", x + tie_offset, tab_reach)

    # ring of dummies, each tied across to the vss frame
    half_x = last_column * pitch + side / 2 + pitch - side
    half_y = last_row * pitch + side / 2 + pitch - side
    depth = ring / 2
    for i in range(-last_column, last_column + 1):
        for j, edge in [(-1, "bottom"), (1, "top")]:
            x, y = i * pitch, j * (half_y + depth)
            mim, top = plate(leaf, x, y, side, ring)
            tie(leaf, mim, top, edge, x + tie_offset, space + overhang + frame / 2)
    for j in range(-last_row, last_row + 1):
        for i, edge in [(-1, "left"), (1, "right")]:
            x, y = i * (half_x + depth), j * pitch
            mim, top = plate(leaf, x, y, ring, side)
            tie(leaf, mim, top, edge, y + tie_offset, space + overhang + frame / 2)
    for i, j in [(-1, -1), (-1, 1), (1, -1), (1, 1)]:
        x, y = i * (half_x + depth), j * (half_y + depth)
        mim, top = plate(leaf, x, y, ring, ring)
        tie(leaf, mim, top, "left" if i < 0 else "right", y, space + overhang + frame / 2)

    inner_x = half_x + ring + overhang + space
    inner_y = half_y + ring + overhang + space
    outer_x, outer_y = inner_x + frame, inner_y + frame
    leaf.box("m5", -outer_x, -outer_y, outer_x, -inner_y)
    leaf.box("m5", -outer_x, inner_y, outer_x, outer_y)
    leaf.box("m5", -outer_x, -outer_y, -inner_x, outer_y)
    leaf.box("m5", inner_x, -outer_y, outer_x, outer_y)

    # island: top plates joined on topmetal1 across every gap between two units
    for i, j in active:
        for neighbour in [(i + 1, j), (i, j + 1)]:
            if neighbour in active:
                link(leaf, (i, j), neighbour)

    # island out through the bottom ring between two dummies, over a vss strip on metal5
    trunk = -pitch / 2
    port_y = -outer_y - 1.75
    leaf.box("tm1", trunk - 0.82, port_y, trunk + 0.82, -pitch + 1.0)
    plate_edge = side / 2 + overhang
    leaf.box("m5", trunk - guard / 2, -inner_y, trunk + guard / 2, -pitch - plate_edge - space)

    # guard around C0 on metal5, so no units plate faces the out plate
    inner, outer = plate_edge + space, plate_edge + space + guard
    leaf.box("m5", -outer, -outer, outer, -inner)
    leaf.box("m5", -outer, inner, outer, outer)
    leaf.box("m5", -outer, -outer, -inner, outer)
    leaf.box("m5", inner, -outer, outer, outer)

    # out from C0 down on metal1 under a vss plate on metal2, tied to the guard, the dummy below and the frame.
    # The plate reaches 9 um each side because the extraction counts fringe from out to the units plate above
    # out to about that distance: out on metal3 under a 3 um strip on metal4 coupled 0.6 fF to units.
    leaf.via(0, 0, 1, 5)
    leaf.wire(1, [(0, 0), (0, port_y)], 0.3)
    leaf.box("m2", -9.0, -outer_y, 9.0, -8.0)
    for y in [-(inner + outer) / 2, -2 * pitch, -(inner_y + outer_y) / 2]:
        leaf.via(0, y, 2, 5)

    # units plates joined on metal5 across every gap between two gain units, clear of the island's links.
    # A bus on metal4 under the rows put 53 fF more on units, which sits on the island in high gain.
    gain = [position for position in active if position != (0, 0)]
    for i, j in gain:
        x, y = centre(i, j)
        if (i + 1, j) in gain:
            leaf.box("m5", x + plate_edge - 0.1, y + bridge - 1.0, x + pitch - plate_edge + 0.1, y + bridge + 1.0)
        if (i, j + 1) in gain:
            leaf.box("m5", x + bridge - 1.0, y + plate_edge - 0.1, x + bridge + 1.0, y + pitch - plate_edge + 0.1)

    # units out under the corner dummy on metal4
    x, y = centre(-last_column, -last_row)
    leaf.via(x, y, 4, 5)
    leaf.wire(4, [(x, y), (x, port_y)], 0.6)

    # the upper dummies inside reach the ring above them on metal3
    for i, j in holes:
        if j > 0:
            x, y = centre(i, j)
            ring_y = half_y + depth
            leaf.via(x, y, 3, 5)
            leaf.via(x, ring_y, 3, 5)
            leaf.wire(3, [(x, y), (x, ring_y)], 0.5)

    # substrate tie under the frame
    tap_x = 2 * pitch - 13.0
    leaf.tap("n", tap_x - 2.0, tap_x + 2.0, -(inner_y + outer_y) / 2 - 0.39)
    leaf.via(tap_x, -(inner_y + outer_y) / 2, 1, 5)

    # ports
    leaf.label("island", 6, trunk, port_y + 0.5)
    leaf.label("out", 1, 0, port_y + 0.5)
    leaf.label("units", 4, -last_column * pitch, port_y + 0.5)
    leaf.label("vss", 5, 0, (inner_y + outer_y) / 2)

    units = [(dbu(centre(i, j)[0]), dbu(centre(i, j)[1])) for i, j in active]
    return leaf, units


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_OUT", "build/layout")
    os.makedirs(folder, exist_ok=True)
    leaf, units = array()
    leaf.cell.write(os.path.join(folder, "cap_array.gds"))

    # a linear gradient of 0.1 % per 100 um
    slope = Fraction(1, 100000)
    for name, gradient in [("x", (slope, 0)), ("y", (0, slope)), ("x and y", (slope, slope))]:
        ratio = gradient_ratio(units, (0, 0), gradient)
        print(f"cap_array: ratio under a gradient in {name}: {float(ratio):.9f}, change {float(ratio - 32):.3g}")
