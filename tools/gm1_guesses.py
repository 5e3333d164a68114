"""Starting guesses for the tail nodes of the extracted gm1.

The extraction names a unit's inner nets by their place in the layout, so the benches cannot
name the tails of gm1's units as they name those of gm2's schematic. This finds them by their
devices: a tail is the drain of a PMOS gated by vbp with its source on vdd, whose other users are
the steering switches (gated by a bit line, by vdd in a fixed unit, or by the unit's own inverted
enable). A load has a PMOS cascode on vbcp instead, and a CMFB tail feeds the sense pair.
It writes a .nodeset line for each tail of each named gm1 instance, at the named parameter.

    python3 tools/gm1_guesses.py build/layout/gm1_merged.spice build/layout/gm1_guesses.spice \
        xdut.xgint,xdut.xgfb guess_tail1
"""

import sys

SWITCH_GATES = {"b0", "b1", "b2", "b3", "vdd"}
PER_LINE = 6


class GuessError(SystemExit):
    pass


def transistors(lines):
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in "Xx" and fields[5].startswith("sg13_lv_"):
            found.append(dict(d=fields[1], g=fields[2], s=fields[3], b=fields[4], model=fields[5]))
    return found


def tails(devices):
    """Tail nets of the units, in the order of their tail sources."""
    enables = set()
    for device in devices:
        # the enable inverter: the drain of a PMOS and an NMOS both gated by a bit line or vdd
        if device["g"] in SWITCH_GATES and device["model"] == "sg13_lv_nmos" and "vss" in (device["d"], device["s"]):
            enables.add(device["s"] if device["d"] == "vss" else device["d"])
    found = []
    for device in devices:
        if device["model"] != "sg13_lv_pmos" or device["g"] != "vbp" or "vdd" not in (device["d"], device["s"]):
            continue
        net = device["s"] if device["d"] == "vdd" else device["d"]
        if net == "vdd":
            continue
        users = [other for other in devices if other is not device and net in (other["d"], other["s"])]
        gates = {other["g"] for other in users}
        if users and all(other["model"] == "sg13_lv_pmos" for other in users) and gates <= SWITCH_GATES | enables:
            if net not in found:
                found.append(net)
    return found


def main(argv):
    if len(argv) != 5:
        raise GuessError("usage: gm1_guesses.py EXTRACTED GUESSES INSTANCE[,INSTANCE...] PARAMETER")
    instances = [name for name in argv[3].split(",") if name]
    parameter = argv[4]
    if not instances or not parameter.isidentifier():
        raise GuessError(f"gm1_guesses: instances {argv[3]!r} or parameter {argv[4]!r} unusable")
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise GuessError(f"gm1_guesses: cannot read {argv[1]}: {error}")
    found = tails(transistors(lines))
    # 19 units with two tails each
    if len(found) != 38:
        raise GuessError(f"gm1_guesses: found {len(found)} unit tails in {argv[1]}, expected 38")
    out = [f"* written by tools/gm1_guesses.py from {argv[1]}: the 38 unit tails of {', '.join(instances)}"]
    for instance in instances:
        items = [f"v({instance}.{net})={{{parameter}}}" for net in found]
        for start in range(0, len(items), PER_LINE):
            out.append(".nodeset " + " ".join(items[start:start + PER_LINE]))
    with open(argv[2], "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"gm1_guesses: {len(found)} unit tails")


if __name__ == "__main__":
    main(sys.argv)
