"""Merges the fingers of each transistor in a Magic extraction into one multi-finger device.

Magic writes every gate finger as a device of its own, so the extracted gm1 holds about three
times the transistors of its schematic, and each ngspice run of the filter evaluates three times
as many PSP models. Fingers with the same model, gate length, gate, bulk and pair of diffusion
nets are one device drawn in parts: they become one device with the summed width, ng set to the
number of fingers, and each diffusion net's area and perimeter summed. The PSP model of the kit
takes w as the total width and ng as the finger count, and takes area and perimeter as given.
Every other line (capacitors, resistors, MIM capacitors, the subcircuit lines) is kept as it is.

    python3 tools/merge_fingers.py build/extracted/gm1.spice build/extracted/gm1_merged.spice
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)


class MergeError(SystemExit):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise MergeError(f"merge_fingers: cannot read the number {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MergeError(f"merge_fingers: cannot read the number {text!r}")
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def parameters(text, line):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"merge_fingers: unparsed parameter {item!r} in: {line}")
        key, value = item.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"merge_fingers: a transistor without {key} in: {line}")
    return values


def merge(lines):
    """The lines of a merged netlist, and the counts of transistors before and after."""
    out = []
    groups = {}
    order = []
    fingers = 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        fingers += 1
        name, d, g, s, b, model, rest = match.groups()
        values = parameters(rest, line.strip())
        if "m" in values and number(values["m"]) != 1:
            raise MergeError(f"merge_fingers: a multiplier is not merged: {line.strip()}")
        one, two = sorted((d, s))
        key = (model, values["l"], values.get("pre_layout", ""), g, b, one, two)
        if key not in groups:
            groups[key] = dict(name=name, w=0.0, ng=0, area={one: 0.0, two: 0.0}, perim={one: 0.0, two: 0.0})
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["ng"] += int(round(number(values.get("ng", "1"))))
        # area and perimeter follow the net, since a finger may be drawn with drain and source exchanged
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][net] += number(values.get(area, "0")) / (2 if one == two else 1)
            group["perim"][net] += number(values.get(perim, "0")) / (2 if one == two else 1)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, length, pre, g, b, one, two = item
        group = groups[item]
        if one == two:
            area_d = area_s = group["area"][one]
            perim_d = perim_s = group["perim"][one]
        else:
            area_d, area_s = group["area"][one], group["area"][two]
            perim_d, perim_s = group["perim"][one], group["perim"][two]
        text = (f"{group['name']} {one} {g} {two} {b} {model} w={group['w']:.6g} l={length} ng={group['ng']}"
                f" ad={area_d:.6g} as={area_s:.6g} pd={perim_d:.6g} ps={perim_s:.6g}")
        if pre:
            text += f" pre_layout={pre}"
        merged.append(text)
    return merged, fingers, len(order)


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MergeError(f"merge_fingers: cannot read {argv[1]}: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"merge_fingers: {argv[1]} holds no subcircuit")
    merged, fingers, devices = merge(lines)
    if fingers == 0:
        raise MergeError(f"merge_fingers: {argv[1]} holds no transistor")
    with open(argv[2], "w") as handle:
        handle.write(f"* written by tools/merge_fingers.py from {argv[1]}: {fingers} fingers merged into {devices} transistors\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers merged into {devices} transistors")


if __name__ == "__main__":
    main(sys.argv)
