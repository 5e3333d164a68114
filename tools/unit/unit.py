"""Small-signal figures of one g1 unit at a corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "biquad.limits.toml")

# devices whose operating point is printed, by role
DEVICES = [
    ("tail", "xmt1", "p"),
    ("switch", "xms1", "p"),
    ("pair", "xm1", "p"),
    ("sink", "xmn2", "n"),
    ("cascode", "xmc1", "n"),
    ("pcascode", "xmp1", "p"),
    ("load", "xml1", "p"),
]


def corner_settings(name, at):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if name not in corners:
        raise SystemExit(f"unit: unknown corner {name}, expected one of {', '.join(corners)}")
    setting = dict(corners[name])
    for item in at:
        key, _, value = item.partition("=")
        if key not in ("vdd", "temp") or not value:
            raise SystemExit(f"unit: --at takes vdd=V or temp=C, not {item}")
        setting[key] = float(value)
    return setting


def header(setting):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    process = setting["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{setting.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{setting.get('cap', 'typ')}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def body(unit, bias, subckt, enable, extra, listed=True, more=(), nodes=(), params="", loop=""):
    devices = "" if not listed else "\n".join(
        f"print @n.xdut.{device}.nsg13_lv_{kind}mos[vds] @n.xdut.{device}.nsg13_lv_{kind}mos[vdss] "
        f"@n.xdut.{device}.nsg13_lv_{kind}mos[ids] @n.xdut.{device}.nsg13_lv_{kind}mos[gm] "
        f"@n.xdut.{device}.nsg13_lv_{kind}mos[gds]"
        for _, device, kind in DEVICES + list(more)
    )
    probes = " ".join(f"v(xdut.{node})" for node in nodes)
    return f"""
.include {bias}
.include {unit}
{extra}

vdd vdd 0 {{vdd}}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias
ven en 0 {enable}

* inputs about vcm
eip ipdc 0 vcm 0 1
ein indc 0 vcm 0 1
vip inp ipdc dc 0 ac {{aci}}
vin inn indc dc 0 ac {{-aci}}

* outputs held at vcm, their currents measured
eop opdc 0 vcm 0 1
eon ondc 0 vcm 0 1
vop outp opdc dc 0 ac {{aco}}
von outn ondc dc 0 ac {{-aco}}

* folding-node injection
iifn 0 fninj dc 0 ac {{acf}}
iifp 0 fpinj dc 0 ac {{-acf}}
rifn fninj xdut.fn 1e-3
rifp fpinj xdut.fp 1e-3

* cmc servo, open at AC
* The line settles so that the unit's outputs carry no net current, as the CMFB would.
bsrv 0 cmc i=1e-3*(i(vop)+i(von))
csrv cmc 0 1
.nodeset v(cmc)={{vdd-0.5}}

xdut inp inn outp outn en cmc vbp vbn vbcn vbcp vdd 0 {subckt} {params}

.param aci=0 aco=0 acf=0 acl=0
.options method=gear reltol=1e-5

.control
set num_threads=1
op
print v(vcm) v(vbp) v(vbn) v(vbcn) v(vbcp) v(cmc) v(xdut.fp) v(xdut.fn) v(xdut.l1) {probes}
{devices}
let idd = -i(vdd)
print idd

* transconductance
alterparam aci=0.5
reset
ac lin 1 1k 1k
let gdc = real((i(vop) - i(von))/2)
print gdc
ac dec 50 1e6 1e9
let g = (i(vop) - i(von))/2
wrdata g.txt g
let yin = -(i(vip) - i(vin))/2
wrdata yin.txt yin

* output admittance
alterparam aci=0
alterparam aco=0.5
reset
ac lin 1 1k 1k
let ydc = -real((i(vop) - i(von))/2)
print ydc
ac dec 50 1e6 1e9
let y = -(i(vop) - i(von))/2
wrdata y.txt y

* folding-node transfer
alterparam aco=0
alterparam acf=0.5
reset
ac dec 50 1e6 1e10
let h = (i(von) - i(vop))
wrdata h.txt h
{loop}
.endc
.end
"""


def with_wiring(text, capacitance, subckt="gm1_unit", nodes=("fp", "fn")):
    """Put an estimated wire load on each named node of the unit, ahead of its .ends."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", subckt]), None)
    if start is None:
        raise SystemExit(f"unit: no subcircuit {subckt} to load")
    end = next((index for index in range(start, len(lines))
                if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise SystemExit(f"unit: subcircuit {subckt} has no .ends")
    body = " ".join(lines[start + 1:end]).split()
    for node in nodes:
        if node not in body:
            raise SystemExit(f"unit: node {node} is not in {subckt}")
    loads = [f"xwire{node} {node} vss cparasitic c={capacitance * 1e15:g}f" for node in nodes]
    return "\n".join(lines[:end] + loads + lines[end:]) + "\n"


def read_complex(path):
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 3:
            try:
                rows.append((float(fields[0]), complex(float(fields[1]), float(fields[2]))))
            except ValueError:
                continue
    if not rows:
        raise SystemExit(f"unit: {path} holds no data")
    return rows


def at(rows, frequency):
    """Linear interpolation of a complex record at one frequency."""
    for (f1, v1), (f2, v2) in zip(rows, rows[1:]):
        if f1 <= frequency <= f2:
            share = (math.log(frequency) - math.log(f1)) / (math.log(f2) - math.log(f1))
            return v1 + (v2 - v1) * share
    raise SystemExit(f"unit: {frequency:g} Hz lies outside the record")


def pole(rows):
    """Frequency at which the folding-node transfer lags by 45 degrees, or falls by 3 dB."""
    reference = abs(rows[0][1])
    for frequency, value in rows:
        if math.degrees(-math.atan2(value.imag, value.real)) >= 45 or abs(value) < reference / math.sqrt(2):
            return frequency
    return float("nan")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="vdd=V or temp=C")
    parser.add_argument("--unit", default=os.path.join(ROOT, "cells", "gm1_unit.spice"))
    parser.add_argument("--bias", default=os.path.join(ROOT, "build", "layout", "bias_merged.spice"),
                        help="bias netlist, the extraction by default (make extract)")
    parser.add_argument("--subckt", default="gm1_unit")
    parser.add_argument("--off", action="store_true", help="unit disabled")
    parser.add_argument("--capacitance", type=float, default=1.5e-12, help="C1 for the loss figures")
    parser.add_argument("--units", type=int, default=19, help="unit outputs on the node")
    parser.add_argument("--extra", default="", help="more deck lines")
    parser.add_argument("--show", default="", help="more devices, NAME:n or NAME:p, comma separated")
    parser.add_argument("--nodes", default="", help="more unit nodes to print, comma separated")
    parser.add_argument("--param", default="", help="unit instance parameters, as name=value ...")
    parser.add_argument("--loop", default="", help="DEVICE:NODE, open the booster loop at that terminal of the device")
    parser.add_argument("--bare", action="store_true", help="print no device operating points")
    parser.add_argument("--fold-wire", type=float, default=0.0,
                        help="estimated wiring on each folding node, in F (the drawn unit's budget is 5e-15)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    setting = corner_settings(args.corner, args.at)
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    enable = "0" if args.off else "{vdd}"
    unit = os.path.abspath(args.unit)
    if args.fold_wire:
        text = with_wiring(open(unit).read(), args.fold_wire, args.subckt)
        unit = os.path.join(folder, "unit_wired.spice")
        with open(unit, "w") as handle:
            handle.write(text)
    loop = ""
    if args.loop:
        device, gate = args.loop.split(":")
        text = open(unit).read()
        lines = text.splitlines()
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0] == device and gate in fields[1:5]:
                position = fields.index(gate, 1)
                fields[position] = f"{gate}_open"
                lines[index] = " ".join(fields)
                break
        else:
            raise SystemExit(f"unit: no device {device} on node {gate}")
        text = "\n".join(lines) + "\n"
        text = text.replace(".ends", f"vloop {gate}_open {gate} dc 0 ac {{acl}}\n.ends", 1)
        unit = os.path.join(folder, "unit_open.spice")
        with open(unit, "w") as handle:
            handle.write(text)
        loop = f"""
* booster loop gain, voltage injected at the sensing gate
alterparam acf=0
alterparam acl=1
reset
ac dec 50 1e6 1e11
let t = -v(xdut.{gate})/v(xdut.{gate}_open)
wrdata t.txt t
"""
    deck = f"* g1 unit at {args.corner} {setting['vdd']} V {setting['temp']} C\n" + header(setting)
    deck += body(unit, os.path.abspath(args.bias), args.subckt, enable, args.extra, not args.bare,
        [("more", item.split(":")[0], item.split(":")[1]) for item in args.show.split(",") if item],
        [node for node in args.nodes.split(",") if node], args.param, loop)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)

    print(f"unit: running {args.corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error|fatal", log, re.MULTILINE):
        raise SystemExit(f"unit: ngspice failed, see {folder}/run.log")

    for line in log.splitlines():
        if re.match(r"^\s*(v\(|@n|idd|gdc|ydc)", line.strip()) or " = " in line and line.strip().startswith("@"):
            print("  " + line.strip())

    g = read_complex(os.path.join(folder, "g.txt"))
    y = read_complex(os.path.join(folder, "y.txt"))
    h = read_complex(os.path.join(folder, "h.txt"))
    g0 = abs(g[0][1])
    y0 = y[0][1].real
    print(f"G at 1 MHz {g0 * 1e6:.2f} uS, Gout at 1 MHz {y0 * 1e9:.1f} nS, gain {20 * math.log10(g0 / abs(y0)):.1f} dB")
    for frequency in (25e6, 50e6, 100e6):
        gf = at(g, frequency)
        yf = at(y, frequency)
        hf = at(h, frequency)
        loss = args.units * yf.real / (2 * math.pi * args.capacitance)
        print(
            f"{frequency / 1e6:5.0f} MHz: G phase {math.atan2(gf.imag, gf.real) * 1e3:+7.2f} mrad, "
            f"Gout {yf.real * 1e9:+8.2f} nS ({args.units} units {loss / 1e6:+.3f} MHz), "
            f"Cout {yf.imag / (2 * math.pi * frequency) * 1e15:6.2f} fF, "
            f"fold phase {math.atan2(hf.imag, hf.real) * 1e3:+7.2f} mrad, |fold| {abs(hf):.4f}"
        )
        phase = math.atan2(gf.imag, gf.real) + args.units * yf.real / (2 * math.pi * frequency * args.capacitance)
        print(f"        integrator excess phase with {args.units} unit outputs {phase * 1e3:+7.2f} mrad")
    print(f"folding-node pole (45 deg or 3 dB) {pole(h) / 1e9:.2f} GHz")
    yin = at(read_complex(os.path.join(folder, "yin.txt")), 50e6)
    print(f"differential input capacitance at 50 MHz {yin.imag / (2 * math.pi * 50e6) * 1e15:.2f} fF")
    if args.loop:
        t = read_complex(os.path.join(folder, "t.txt"))
        print(f"booster loop gain at 1 MHz {20 * math.log10(abs(t[0][1])):.1f} dB")
        for (f1, v1), (f2, v2) in zip(t, t[1:]):
            if abs(v1) >= 1 > abs(v2):
                margin = 180 + math.degrees(math.atan2(v2.imag, v2.real))
                print(f"booster crossover {f2 / 1e9:.3f} GHz, phase margin {margin:.1f} deg")
                break
        else:
            print("booster loop gain never crosses 1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
