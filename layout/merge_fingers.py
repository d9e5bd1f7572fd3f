"""Merge the parallel fingers of an extracted netlist into one device each."""

# Magic writes every finger as its own instance, which more than doubled the time of every bench.
# Fingers with the same gate, bulk, length and diffusion nets are summed in width, finger count and
# junctions, as the kit's model scales a multi-finger device. Parasitic capacitors are kept.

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
        key = (model, drain, gate, source, bulk, parameters["l"], parameters.get("pre_layout", "1"))
        values = {field: number(parameters.get(field, "1" if field == "ng" else "0")) for field in SUMMED}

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
        model, drain, gate, source, bulk, length, pre_layout = item
        name, values = devices[item]
        sizes = " ".join(f"{field}={values[field]:.6g}" for field in ("w", "ad", "as", "pd", "ps"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={values['ng']:.0f} pre_layout={pre_layout}")
    return "\n".join(merged) + "\n", len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
