"""Merge the parallel fingers of an extracted netlist into one device each."""

# Magic writes every finger as its own instance, which more than doubled the time of every bench.
# Fingers with the same gate, bulk, length, finger width, multiplier and diffusion nets are summed in
# width, finger count and junctions, as the kit's model scales a multi-finger device. Parasitic
# capacitors are kept.

import argparse
import pathlib
import re
import sys

MOS = re.compile(r"sg13_(hv|lv)_(n|p)mos$")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def parse_device(line):
    fields = line.split()
    names = [field for field in fields if "=" not in field]
    if len(names) != 6:
        raise NetlistError(f"a MOS line needs four nets and a model: {line}")
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"a MOS line without {name}: {line}")
    return names, parameters


def merge(text):
    lines = text.splitlines()
    devices, order, output = {}, [], []

    for line in lines:
        fields = line.split()
        if not (line.startswith(("X", "x")) and any(MOS.match(field) for field in fields)):
            output.append(line)
            continue

        (name, drain, gate, source, bulk, model), parameters = parse_device(line)
        if drain > source:
            drain, source = source, drain
            for left, right in (("ad", "as"), ("pd", "ps")):
                parameters[left], parameters[right] = parameters.get(right, "0"), parameters.get(left, "0")
        values = {field: number(parameters.get(field, "1" if field == "ng" else "0")) for field in SUMMED}
        if values["ng"] <= 0:
            raise NetlistError(f"a MOS line with no fingers: {line}")
        finger = f"{values['w'] / values['ng']:.6g}"
        multiplier = f"{number(parameters.get('m', '1')):g}"
        key = (model, drain, gate, source, bulk, parameters["l"], finger, multiplier, parameters.get("pre_layout", "1"))

        if key not in devices:
            devices[key] = (name, values)
            order.append(key)
            output.append(key)
        else:
            for field in SUMMED:
                devices[key][1][field] += values[field]

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, length, _, multiplier, pre_layout = item
        name, values = devices[item]
        sizes = " ".join(f"{field}={values[field]:.6g}" for field in ("w", "ad", "as", "pd", "ps"))
        extra = f" m={multiplier}" if multiplier != "1" else ""
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={values['ng']:.0f}{extra} pre_layout={pre_layout}")
    return "\n".join(merged) + "\n", len(order)


def junctions(text):
    # drain and source junctions summed on each net, each device counted m times
    totals = {}
    for line in text.splitlines():
        fields = line.split()
        if not (line.startswith(("X", "x")) and any(MOS.match(field) for field in fields)):
            continue
        (_, drain, _, source, _, _), parameters = parse_device(line)
        multiplier = number(parameters.get("m", "1"))
        for net, area, perimeter in [(drain, "ad", "pd"), (source, "as", "ps")]:
            total = totals.setdefault(net, [0.0, 0.0])
            total[0] += multiplier * number(parameters.get(area, "0"))
            total[1] += multiplier * number(parameters.get(perimeter, "0"))
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--junctions", action="store_true", help="print each net's junction area and perimeter")
    arguments = parser.parse_args()

    try:
        text = arguments.source.read_text()
        if ".subckt" not in text:
            raise NetlistError(f"{arguments.source} holds no subcircuit")
        merged, count = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(merged)
    print(f"{arguments.target}: {count} devices")
    if arguments.junctions:
        for net, (area, perimeter) in sorted(junctions(merged).items()):
            print(f"{net:>16} {area * 1e12:10.4f} um2 {perimeter * 1e6:10.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
