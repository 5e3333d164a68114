"""Input admittance of the buffer at node A over the corners and crossings."""

import argparse
import datetime
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

import spice

sys.path.insert(0, spice.ROOT)

from model import blocks  # noqa: E402
from model.biquad import ModelError  # noqa: E402

RECORD = os.path.join(spice.ROOT, "runs", "admittance.csv")
BUILD = os.path.join(spice.BUILD, "admittance")
COLUMNS = ["corner", "frequency MHz", "conductance uS", "capacitance fF", "gain"]

# the locked corners and the crossings that the specification's ranges allow
LOCKED = ["tt", "slow", "fast", "slow_bcs", "fast_wcs"]
CROSSINGS = {
    "fast vdd=1.08": ("fast", {"vdd": 1.08}),
    "fast temp=-40": ("fast", {"temp": -40.0}),
    "slow temp=85": ("slow", {"temp": 85.0}),
    "slow vdd=1.32": ("slow", {"vdd": 1.32}),
}
CORNERS = LOCKED + list(CROSSINGS)

# bounds of the architecture's budgets
BANDWIDTH_MHZ = 0.2
SPREAD_MHZ = 0.05
CORNER_MHZ = 0.5
LOSS_DB = 0.3
RATIO = 30.0
NOISE_ERROR = 0.05

AT_MHZ = 50.0
LOSS_AT_MHZ = 25.0
NOISE_AT_HZ = 1e3
SWING_VPP = 0.2
BOLTZMANN = 1.380649e-23

# Node A is held at vcm on both sides and driven with 1 V differential. The first sweep gives the
# coupling corner and the gates' impedance below it, the second the record, and .noise the gates'
# noise with node A held, which the default solver must run because KLU breaks .noise.
BUFFER = """
.include {bias}
.include buffer.spice
.options method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias
eap apdc 0 vcm 0 1
ean andc 0 vcm 0 1
vap ap apdc dc 0 ac 0.5
van an andc dc 0 ac -0.5
xbuf ap an outp outn vbp vbuf vdd 0 buffer
cload outp outn 0.5p
.control
set num_threads=1
op
let common = (v(outp) + v(outn))/2
let source = v(vdd) - common
let gate = common - (v(xbuf.gp) + v(xbuf.gn))/2
let tap = v(vbuf)
echo "dc $&common $&source $&gate $&tap" > dc.txt
ac dec 20 {noise_at} 30e6
let admittance = -(i(vap) - i(van))/2
let transfer = v(xbuf.gp) - v(xbuf.gn)
wrdata low_admittance admittance
wrdata low_transfer transfer
ac lin 18 25e6 110e6
let admittance = -(i(vap) - i(van))/2
let transfer = v(xbuf.gp) - v(xbuf.gn)
let gain = v(outp) - v(outn)
wrdata admittance admittance
wrdata transfer transfer
wrdata gain gain
noise v(xbuf.gp, xbuf.gn) vap dec 1 {noise_at} {noise_stop}
setplot previous
wrdata gate_noise onoise_spectrum
.endc
"""


class RecordError(Exception):
    pass


def variant(text, follower=None, coupling=None):
    """The buffer cell with other follower sizes (w, l and fingers in um) or another coupling capacitor side."""
    lines = []
    found = {"follower": 0, "coupling": 0}
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if follower and name in ("xmfp", "xmfn"):
            width, length, fingers = follower
            line = re.sub(r"\bw=\S+", f"w={width:g}u", line)
            line = re.sub(r"\bl=\S+", f"l={length:g}u", line)
            line = re.sub(r"\bng=\S+", f"ng={fingers:d}", line)
            found["follower"] += 1
        if coupling and name in ("xccp", "xccn"):
            line = re.sub(r"\bw=\S+", f"w={coupling:g}u", line)
            line = re.sub(r"\bl=\S+", f"l={coupling:g}u", line)
            found["coupling"] += 1
        lines.append(line)
    for part, given in (("follower", follower), ("coupling", coupling)):
        if given and found[part] != 2:
            raise RecordError(f"the buffer cell has {found[part]} {part} lines, expected 2")
    return "\n".join(lines) + "\n"


def sizes(text):
    """Follower sizes from a w,l,fingers argument such as 40,0.15,8."""
    try:
        width, length, fingers = text.split(",")
        return float(width), float(length), int(fingers)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected width,length,fingers in um, not {text}")


def settings(name, corners=None):
    """Process, supply, temperature and passives of a locked corner or a crossing."""
    corners = spice.CORNERS if corners is None else corners
    base, changes = CROSSINGS.get(name, (name, {}))
    if base not in corners:
        raise RecordError(f"unknown corner {name}, expected one of {', '.join(CORNERS)}")
    setting = dict(corners[base])
    setting.update(changes)
    return setting


def header(name):
    return "\n".join(spice.corner_lines(name, {name: settings(name)}, os.path.join(spice.kit(), "models"))) + "\n"


def read_complex(path):
    """Frequency and complex value of an ngspice wrdata record of one complex vector."""
    try:
        return blocks.read_record(path)
    except ModelError as error:
        raise RecordError(str(error))


def read_dc(path):
    """Output common mode, current-source Vds, follower |Vgs| and vbuf from the operating point."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 5 or fields[0] != "dc":
        raise RecordError(f"{path}: expected dc and four values")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise RecordError(f"{path}: a value is not a number")
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path}: a value is not finite")
    return dict(zip(("common", "source", "gate", "vbuf"), values))


def at(frequency, value, where):
    """Value at a frequency inside the record, interpolated linearly."""
    if not frequency[0] * (1 - 1e-9) <= where <= frequency[-1] * (1 + 1e-9):
        raise RecordError(f"{where / 1e6:g} MHz lies outside the record")
    return complex(np.interp(where, frequency, value.real), np.interp(where, frequency, value.imag))


def coupling_corner(frequency, transfer):
    """Frequency where the gates' share of node A falls 3 dB below its value at the top of the sweep."""
    magnitude = np.abs(transfer)
    level = magnitude[-1] / math.sqrt(2)
    above = np.nonzero(magnitude >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise RecordError("the coupling does not fall 3 dB within the sweep")
    index = above[0]
    if np.any(magnitude[index:] < level):
        raise RecordError("the coupling's share of node A is not monotonic above its corner")
    where = np.interp(level, magnitude[index - 1:index + 1], np.log(frequency[index - 1:index + 1]))
    return float(np.exp(where))


def loss_db(transfer):
    return -20 * math.log10(abs(transfer))


def split(admittance, transfer, frequency):
    """Coupling capacitance, the gate's own capacitance and the gate's impedance, each per side.

    admittance and transfer are differential. All of node A's current flows through the coupling
    capacitor into the gate, so the gate's own admittance is Y/T and the capacitor's (Y/(1 - T)), with
    Y per side twice the differential admittance.
    """
    omega = 2 * math.pi * frequency
    side = 2 * admittance
    gate = side / transfer
    coupling = side / (1 - transfer)
    return coupling.imag / omega, gate.imag / omega, 1 / gate


def nyquist_density(gate_impedance, coupling, frequency, kelvin):
    """Differential noise density of the two gates with node A held, from each side's own impedance.

    Each gate sees its own impedance in parallel with its coupling capacitor to node A, and the two
    sides' noise adds in power.
    """
    side = 1 / (1 / gate_impedance + 1j * 2 * math.pi * frequency * coupling)
    if side.real <= 0:
        raise RecordError("the gates' impedance has no resistive part")
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * side.real)


def node_capacitance(model, frequency):
    """Differential capacitance at node A, each block's own port at word 0000 and no transconductance."""
    gin = model.gm2.at(frequency, 0)
    gint = model.gm1.at(frequency, 0)
    buffer_input = at(model.frequency, model.buffer_input, frequency)
    node_a = at(model.frequency, model.node_a, frequency)
    ports = {"GM_IN output": gin[3], "GM_DAMP input": gin[0], "GM_DAMP output": gin[3],
             "GM_INT input": gint[0], "GM_FB output": gint[3]}
    total = node_a + buffer_input + sum(ports.values())
    return float(np.imag(total)) / (2 * math.pi * frequency)


def bandwidth_taken_mhz(conductance, capacitance):
    """Bandwidth that a conductance across node A takes away, positive where it narrows it."""
    if capacitance <= 0:
        raise RecordError("node A's capacitance is not positive")
    return -conductance / (2 * math.pi * capacitance) / 1e6


def spread(values):
    """Least, greatest and their names, from a mapping of corner to value."""
    if not values:
        raise RecordError("no corner to compare")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return least, greatest, values[greatest] - values[least]


def misses(figures):
    """Bounds missed, one line each, from the figures of every corner run."""
    lines = []
    for name, figure in figures.items():
        if abs(figure["bandwidth_mhz"]) > BANDWIDTH_MHZ:
            lines.append(f"{name}: bandwidth taken at {AT_MHZ:g} MHz {figure['bandwidth_mhz']:.4f} MHz, "
                         f"beyond {BANDWIDTH_MHZ:g} MHz")
        if name in LOCKED and figure["corner_mhz"] > CORNER_MHZ:
            lines.append(f"{name}: coupling corner {figure['corner_mhz']:.3f} MHz, above {CORNER_MHZ:g} MHz")
        if figure["loss_db"] > LOSS_DB:
            lines.append(f"{name}: loss at {LOSS_AT_MHZ:g} MHz {figure['loss_db']:.3f} dB, above {LOSS_DB:g} dB")
        if name in LOCKED and figure["ratio"] < RATIO:
            lines.append(f"{name}: coupling capacitor {figure['ratio']:.1f} times the gate's, below {RATIO:g}")
        error = figure["noise"] / figure["nyquist"] - 1
        if abs(error) > NOISE_ERROR:
            lines.append(f"{name}: gate noise {figure['noise'] * 1e9:.1f} nV/sqrt(Hz) against "
                         f"{figure['nyquist'] * 1e9:.1f} from the gates' impedance")
    if len(figures) > 1:
        least, greatest, width = spread({name: figure["bandwidth_mhz"] for name, figure in figures.items()})
        if width > SPREAD_MHZ:
            lines.append(f"bandwidth taken spreads by {width:.4f} MHz ({least} to {greatest}), "
                         f"beyond {SPREAD_MHZ:g} MHz")
    return lines


def measure(folder, kelvin, capacitance):
    """Figures of one corner from its run folder, and the rows of its record."""
    frequency, admittance = read_complex(os.path.join(folder, "admittance"))
    _, transfer = read_complex(os.path.join(folder, "transfer"))
    _, gain = read_complex(os.path.join(folder, "gain"))
    low, low_transfer = read_complex(os.path.join(folder, "low_transfer"))
    _, low_admittance = read_complex(os.path.join(folder, "low_admittance"))
    noise_frequency, noise = read_noise(os.path.join(folder, "gate_noise"))
    dc = read_dc(os.path.join(folder, "dc.txt"))

    # coupling and the gates' load
    coupling, gate, _ = split(at(frequency, admittance, AT_MHZ * 1e6), at(frequency, transfer, AT_MHZ * 1e6),
                              AT_MHZ * 1e6)
    coupling_low, _, impedance = split(at(low, low_admittance, noise_frequency),
                                       at(low, low_transfer, noise_frequency), noise_frequency)
    conductance = at(frequency, admittance, AT_MHZ * 1e6).real
    figure = {
        "conductance_us": conductance * 1e6,
        "capacitance_ff": capacitance * 1e15,
        "bandwidth_mhz": bandwidth_taken_mhz(conductance, capacitance),
        "corner_mhz": coupling_corner(low, low_transfer) / 1e6,
        "loss_db": loss_db(at(frequency, transfer, LOSS_AT_MHZ * 1e6)),
        "coupling_ff": coupling * 1e15,
        "gate_ff": gate * 1e15,
        "ratio": coupling / gate,
        "noise": noise,
        "nyquist": nyquist_density(impedance, coupling_low, noise_frequency, kelvin),
        "common": dc["common"],
        "source": dc["source"],
        "gate_source": dc["gate"],
        "vbuf": dc["vbuf"],
    }
    rows = [(f / 1e6, y.real * 1e6, y.imag / (2 * math.pi * f) * 1e15, abs(g))
            for f, y, g in zip(frequency, admittance, gain)]
    return figure, rows


def read_noise(path):
    """Frequency and density of the first point of an ngspice wrdata record of onoise_spectrum."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: not a table of numbers: {error}")
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: expected rows of frequency and density")
    if data[0, 1] <= 0:
        raise RecordError(f"{path}: the density is not positive")
    return float(data[0, 0]), float(data[0, 1])


def simulate(name, folder, cell, root=spice.ROOT):
    """Both runs of one corner: the buffer alone, and the model's block runs for node A's capacitance."""
    spice.fresh(folder)
    with open(os.path.join(folder, "buffer.spice"), "w") as handle:
        handle.write(cell)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spice.spiceinit())
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(name))
    cells = [os.path.join(root, "cells", f"{block}.spice") for block in ("gm2_unit", "cmfb")]
    cells.append(os.path.join(folder, "buffer.spice"))
    for path in (spice.GM1, spice.BIAS):
        if not os.path.isfile(path):
            raise RecordError(f"no extraction at {path}; run make extract")
    with open(os.path.join(folder, "netlist.spice"), "w") as handle:
        handle.write("".join(f".include {path}\n" for path in cells + [spice.GM1, spice.BIAS]))

    decks = {
        "buffer": f"buffer admittance at node A\n.include header.spice\n"
                  f"{BUFFER.format(bias=spice.BIAS, noise_at=NOISE_AT_HZ, noise_stop=10 * NOISE_AT_HZ)}.end\n",
        "blocks": blocks.deck(os.path.join(folder, "header.spice"), os.path.join(folder, "netlist.spice"), root),
    }
    for deck, text in decks.items():
        with open(os.path.join(folder, f"{deck}.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, f"{deck}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or "Error" in log:
            raise RecordError(f"ngspice failed on {folder}/{deck}.sp, see {deck}.log")


def summary(name, figure):
    return (f"{name}: node A {figure['capacitance_ff']:.1f} fF, G {figure['conductance_us']:+.3f} uS at "
            f"{AT_MHZ:g} MHz, bandwidth taken {figure['bandwidth_mhz']:+.4f} MHz, coupling corner "
            f"{figure['corner_mhz']:.3f} MHz, loss at {LOSS_AT_MHZ:g} MHz {figure['loss_db']:.3f} dB, "
            f"coupling {figure['coupling_ff']:.1f} fF over gate {figure['gate_ff']:.2f} fF = {figure['ratio']:.1f}, "
            f"gate noise {figure['noise'] * 1e9:.1f} nV/sqrt(Hz) at {NOISE_AT_HZ / 1e3:g} kHz "
            f"(from the gates' impedance {figure['nyquist'] * 1e9:.1f}), output common mode "
            f"{figure['common']:.3f} V, follower |Vgs| {figure['gate_source']:.3f} V, current source "
            f"{figure['source']:.3f} V ({figure['source'] - SWING_VPP / 4:.3f} V at the peak of "
            f"{SWING_VPP * 1e3:g} mVpp differential), vbuf {figure['vbuf']:.3f} V")


def describe(name):
    setting = settings(name)
    text = f"{name} ({setting['process']}, {setting['vdd']:g} V, {setting['temp']:g} C"
    passives = {setting[key] for key in ("res", "cap", "hbt")}
    if passives != {"typ"}:
        text += ", passives " + "/".join(sorted(passives))
    return text + ")"


def describe_variant(follower, coupling):
    parts = []
    if follower:
        parts.append(f"followers {follower[0]:g}/{follower[1]:g} um in {follower[2]} fingers")
    if coupling:
        parts.append(f"coupling capacitors {coupling:g} um square")
    return " and ".join(parts)


def write(path, lines, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for corner, frequency, conductance, capacitance, gain in rows:
            handle.write(f"{corner},{frequency:.1f},{conductance:.4f},{capacitance:.3f},{gain:.5f}\n")


def read(path=RECORD):
    """Frequency (Hz), conductance (S) and capacitance (F) of every corner of an admittance record, and its run line."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing; run make admittance")
    with open(path) as handle:
        lines = handle.read().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    run = next((line for line in comments if line.startswith("run: ")), None)
    if not comments or not comments[0].startswith("generated by tools/admittance.py") or run is None:
        raise RecordError(f"{path}: not a record of tools/admittance.py")
    table = [line for line in lines if line and not line.startswith("#")]
    if not table or table[0] != ",".join(COLUMNS):
        raise RecordError(f"{path}: expected the columns {','.join(COLUMNS)}")
    corners = {}
    for number, line in enumerate(table[1:], 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}: table line {number} has {len(fields)} fields")
        try:
            frequency, conductance, capacitance = (float(field) for field in fields[1:4])
        except ValueError:
            raise RecordError(f"{path}: table line {number} holds a value that is not a number")
        if not all(math.isfinite(value) for value in (frequency, conductance, capacitance)):
            raise RecordError(f"{path}: table line {number} holds a value that is not finite")
        corners.setdefault(fields[0], []).append((frequency * 1e6, conductance * 1e-6, capacitance * 1e-15))
    result = {}
    for name, rows in corners.items():
        data = np.array(rows)
        if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
            raise RecordError(f"{path}: corner {name} needs two or more rising frequencies")
        result[name] = (data[:, 0], data[:, 1], data[:, 2])
    return result, run[len("run: "):]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="a locked corner or a crossing such as 'fast vdd=1.08'; repeatable, all by default")
    parser.add_argument("--cell", default=os.path.join(spice.ROOT, "cells", "buffer.spice"),
                        help="another buffer cell, for a comparison")
    parser.add_argument("--follower", type=sizes, help="other follower sizes, width,length,fingers in um")
    parser.add_argument("--coupling", type=float, help="other coupling capacitor side in um")
    parser.add_argument("--record", help="the record's path, runs/admittance.csv for the cell as it is")
    args = parser.parse_args(argv)
    names = args.corner or CORNERS
    own = os.path.realpath(args.cell) == os.path.realpath(os.path.join(spice.ROOT, "cells", "buffer.spice"))
    changed = bool(args.follower or args.coupling) or not own
    record = args.record or (os.path.join(BUILD, "variant.csv") if changed else RECORD)
    if not os.path.isfile(args.cell):
        raise RecordError(f"no buffer cell {args.cell}")
    with open(args.cell) as handle:
        cell = variant(handle.read(), args.follower, args.coupling)

    started = datetime.datetime.now(datetime.timezone.utc)
    command = " ".join(["python3", "tools/admittance.py"] + argv)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.time()
    figures, rows = {}, []
    for name in names:
        folder = os.path.join(BUILD, name.replace(" ", "_").replace("=", ""))
        print(f"admittance: {name}, buffer and block runs in {os.path.relpath(folder, spice.ROOT)}", flush=True)
        simulate(name, folder, cell)
        try:
            model = blocks.load(folder)
        except ModelError as error:
            raise RecordError(f"{name}: {error}")
        capacitance = node_capacitance(model, AT_MHZ * 1e6)
        figure, corner_rows = measure(folder, settings(name)["temp"] + 273.15, capacitance)
        figures[name] = figure
        rows += [(name,) + row for row in corner_rows]
        print(f"admittance: {summary(name, figure)}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime - before.ru_utime + usage.ru_stime - before.ru_stime

    # record with its verdict
    missed = misses(figures)
    least, greatest, width = spread({name: figure["bandwidth_mhz"] for name, figure in figures.items()})
    lines = [f"generated by tools/admittance.py (make admittance), do not edit",
             f"command: {command}",
             f"run: {started:%Y-%m-%d %H:%M} UTC, ngspice {time.time() - begun:.0f} s wall and {cpu:.0f} s CPU",
             "corners: " + ", ".join(describe(name) for name in names),
             "netlist: buffer schematic, bias extracted (build/layout/bias_merged.spice)" + ("" if own else f" ({os.path.relpath(args.cell, spice.ROOT)})") +
             (" with " + describe_variant(args.follower, args.coupling) if args.follower or args.coupling else "") +
             "; node A's capacitance from the model's block runs, gm1 extracted (build/layout/gm1_merged.spice)",
             "differential admittance at node A of the buffer with its coupling capacitors, gate resistors "
             "and the 0.5 pF load, node A held at vcm; gain is the output over node A",
             f"node A's capacitance is the sum of each block's own port at {AT_MHZ:g} MHz, words 0000, "
             f"and the bandwidth taken is -G/(2 pi C) at {AT_MHZ:g} MHz"]
    lines += [summary(name, figures[name]) for name in names]
    lines.append(f"bandwidth taken from {figures[least]['bandwidth_mhz']:+.4f} MHz ({least}) to "
                 f"{figures[greatest]['bandwidth_mhz']:+.4f} MHz ({greatest}), spread {width:.4f} MHz")
    lines += [f"missed: {line}" for line in missed] or ["every bound met"]
    write(record, lines, rows)
    print(f"admittance: record in {os.path.relpath(record, spice.ROOT)}")
    for line in lines[7 + len(names):]:
        print(f"admittance: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        sys.exit(f"admittance: {error}")
