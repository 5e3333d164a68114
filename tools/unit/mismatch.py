"""Output offset current of one g1 unit over mismatch samples, by device group."""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import unit  # noqa: E402

# device groups, by instance name
GROUPS = {
    "pair": ("xm1", "xm2"),
    "dummy": ("xm1a", "xm1b", "xm2a", "xm2b"),
    "tail": ("xmt1", "xmt2", "xms1", "xms2", "xmd1", "xmd2"),
    "sink": ("xmn1", "xmn2"),
    "cascode": ("xmc1", "xmc2"),
    "booster": ("xbc1", "xbd1", "xbo1", "xbs1", "xbc2", "xbd2", "xbo2", "xbs2"),
    "pcascode": ("xmp1", "xmp2"),
    "mirror": ("xbd1", "xbo1", "xbd2", "xbo2"),
    "boostsink": ("xbs1", "xbs2"),
    "commongate": ("xbc1", "xbc2"),
    "load": ("xml1", "xml2"),
    "cmc": ("xmk1", "xmk2"),
    "resistor": ("xrdeg", "xrl1", "xrl2"),
}


def present(text):
    """Groups with at least one device in the unit, in the order of GROUPS."""
    names = {line.split()[0] for line in text.splitlines() if line.split()}
    return [group for group, devices in GROUPS.items() if names & set(devices)]


def masked(text, keep):
    """Switch mismatch off on every device outside the kept groups."""
    kept = {name for group in keep for name in GROUPS[group]}
    names = {line.split()[0] for line in text.splitlines() if line.split()}

    # a group with no device in the unit would leave every mismatch off unseen
    for group in keep:
        if not names & set(GROUPS[group]):
            raise SystemExit(f"mismatch: no device of group {group} in the unit")

    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[0] not in kept and \
                re.search(r"sg13_lv_[np]mos|rppd", line):
            code = line.split(";")[0].rstrip()
            line = code + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(setting):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}_mismatch",
        f".lib {models}/cornerRES.lib res_{setting.get('res', 'typ')}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{setting.get('cap', 'typ')}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]) + "\n"


BODY = """
.include {bias}
.include {unit}
vdd vdd 0 {{vdd}}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias
ven en 0 {enable}
eip inp 0 vcm 0 1
ein inn 0 vcm 0 1
eop opdc 0 vcm 0 1
eon ondc 0 vcm 0 1
vop outp opdc 0
von outn ondc 0
bsrv 0 cmc i=1e-3*(i(vop)+i(von))
csrv cmc 0 1
.nodeset v(cmc)={{vdd-0.5}}
xdut inp inn outp outn en cmc vbp vbn vbcn vbcp vdd 0 gm1_unit
.control
set num_threads=1
op
print (i(vop)-i(von))/2
.endc
.end
"""


def sample(folder, setting, unit_text, bias, enable, seed):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(unit.spiceinit())
    path = os.path.join(folder, "unit.spice")
    with open(path, "w") as handle:
        handle.write(unit_text)
    deck = f"* unit offset sample {seed}\n.option seed={seed}\n" + header(setting) + \
        BODY.format(bias=bias, unit=path, enable=enable)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"\(i\(vop\)-i\(von\)\)/2 = (\S+)", result.stdout)
    if not match:
        raise SystemExit(f"mismatch: no offset current in {folder}/run.sp")
    return float(match.group(1))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--keep", default="all", help="comma-separated groups that keep their mismatch")
    parser.add_argument("--off", action="store_true", help="unit disabled")
    parser.add_argument("--unit", default=os.path.join(unit.ROOT, "cells", "gm1_unit.spice"))
    parser.add_argument("--bias", default=os.path.join(unit.ROOT, "build", "layout", "bias_merged.spice"),
                        help="bias netlist, the extraction by default (make extract)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    source = open(args.unit).read()
    keep = present(source) if args.keep == "all" else args.keep.split(",")
    for group in keep:
        if group not in GROUPS:
            raise SystemExit(f"mismatch: unknown group {group}, expected one of {', '.join(GROUPS)}")
    setting = unit.corner_settings(args.corner, [])
    text = masked(source, keep)
    bias = os.path.abspath(args.bias)
    enable = "0" if args.off else "{vdd}"
    values = []
    for seed in range(1, args.samples + 1):
        values.append(sample(os.path.abspath(args.out), setting, text, bias, enable, seed))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    state = "off" if args.off else "on"
    print(f"mismatch: {state} unit, groups {','.join(keep)}: offset current mean {mean * 1e9:+.1f} nA, "
          f"sigma {sigma * 1e9:.1f} nA over {len(values)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
