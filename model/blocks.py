"""Block runs of the model"""

import os

import numpy as np

from model.biquad import Array, Filter, ModelError, TwoPort

# sweep of every block run, wide enough for the phase zero and the -3 dB points of every word
SWEEP = "dec 100 2e6 500e6"

# differential load of the benches on the buffer
LOAD = "0.5p"

ARRAYS = {"gm1": "gm1", "gm2": "gm2"}


def transconductor(name, cell, word):
    """An array with its own bias, inputs and outputs held at vcm, and a servo on its sense inputs.

    The servo moves the sense inputs until the outputs carry no net common-mode current, as the
    CMFB loop does in the filter. The sense inputs follow the outputs at AC, so the CMFB's input
    loads the outputs as it does when the filter joins them.
    """
    level = ["{vdd}" if (word >> bit) & 1 else "0" for bit in range(4)]
    return f"""
* {cell} at word {word:04b}
x{name}b {name}vbp {name}vbn {name}vbcn {name}vbcp {name}vcm {name}vbuf vdd 0 bias
v{name}c0 {name}c0 0 {level[0]}
v{name}c1 {name}c1 0 {level[1]}
v{name}c2 {name}c2 0 {level[2]}
v{name}c3 {name}c3 0 {level[3]}
e{name}ip {name}ipdc 0 {name}vcm 0 1
e{name}in {name}indc 0 {name}vcm 0 1
v{name}ip {name}inp {name}ipdc dc 0 ac {{aci}}
v{name}in {name}inn {name}indc dc 0 ac {{-aci}}
e{name}op {name}opdc 0 {name}vcm 0 1
e{name}on {name}ondc 0 {name}vcm 0 1
v{name}op {name}outp {name}opdc dc 0 ac {{aco}}
v{name}on {name}outn {name}ondc dc 0 ac {{-aco}}
b{name}s 0 {name}sense i=1e-3*(i(v{name}op)+i(v{name}on))
c{name}s {name}sense 0 1
e{name}sp {name}senp {name}outp {name}sense {name}vcm 1
e{name}sn {name}senn {name}outn {name}sense {name}vcm 1
.nodeset v({name}sense)={{guess_vcm}}
x{name} {name}inp {name}inn {name}outp {name}outn {name}senp {name}senn {name}c0 {name}c1 {name}c2 {name}c3
+ {name}vcm {name}vbp {name}vbn {name}vbcn {name}vbcp vdd 0 {cell}
"""


def preamble(title, header, netlist, root):
    return f"""{title}
.include {header}
.include {netlist}
.include {root}/cells/gm2.spice
.include {root}/cells/biquad.spice
.param aci=0 aco=0
.param guess_vcm={{0.389+0.75*(vdd-1.2)}}
"""


def deck(header, netlist, root):
    """Block runs at one corner: each array at 0000 and 1111, the buffer and the two nodes."""
    blocks = "".join(transconductor(f"{cell}{word}", cell, word) for cell in ("gm1", "gm2") for word in (0, 15))
    return preamble("model blocks", header, netlist, root) + f""".options method=gear reltol=1e-4 klu
vdd vdd 0 {{vdd}}
{blocks}
* buffer into the benches' load
xbufb bufvbp bufvbn bufvbcn bufvbcp bufvcm bufvbuf vdd 0 bias
ebufp bufpdc 0 bufvcm 0 1
ebufn bufndc 0 bufvcm 0 1
vbufp bufinp bufpdc dc 0 ac {{aci}}
vbufn bufinn bufndc dc 0 ac {{-aci}}
xbuf bufinp bufinn bufoutp bufoutn bufvbp bufvbuf vdd 0 buffer
cbuf bufoutp bufoutn {LOAD}

* C1 and C2 networks at vcm
xnodeb nodevbp nodevbn nodevbcn nodevbcp nodevcm nodevbuf vdd 0 bias
enap napdc 0 nodevcm 0 1
enan nandc 0 nodevcm 0 1
enbp nbpdc 0 nodevcm 0 1
enbn nbndc 0 nodevcm 0 1
vnap nap napdc dc 0 ac {{aci}}
vnan nan nandc dc 0 ac {{-aci}}
vnbp nbp nbpdc dc 0 ac {{aco}}
vnbn nbn nbndc dc 0 ac {{-aco}}
xnodes nap nan nbp nbn 0 biquad_nodes

.control
set num_threads=1

* inputs driven, outputs held
alterparam aci=0.5
alterparam aco=0
reset
ac {SWEEP}
{records("input")}
let buffer_gain = v(bufoutp) - v(bufoutn)
let buffer_input = -(i(vbufp) - i(vbufn))/2
let node_a = -(i(vnap) - i(vnan))/2
wrdata buffer_gain.txt buffer_gain
wrdata buffer_input.txt buffer_input
wrdata node_a.txt node_a

* outputs driven, inputs held
alterparam aci=0
alterparam aco=0.5
reset
ac {SWEEP}
{records("output")}
let node_b = -(i(vnbp) - i(vnbn))/2
wrdata node_b.txt node_b
echo "model blocks done"
.endc
.end
"""


def records(drive):
    """Differential port currents of every array, into the array, per volt of the driven port."""
    lines = []
    for cell in ("gm1", "gm2"):
        for word in (0, 15):
            name = f"{cell}{word}"
            first, second = ("y11", "y21") if drive == "input" else ("y12", "y22")
            lines.append(f"let {name}_{first} = -(i(v{name}ip) - i(v{name}in))/2")
            lines.append(f"let {name}_{second} = -(i(v{name}op) - i(v{name}on))/2")
            lines.append(f"wrdata {name}_{first}.txt {name}_{first}")
            lines.append(f"wrdata {name}_{second}.txt {name}_{second}")
    return "\n".join(lines)


def read_record(path):
    """Frequency and complex value from an ngspice wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise ModelError(f"no block record {path}")
    frequency, value = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ModelError(f"{path} line {number}: expected frequency, real and imaginary part")
            try:
                f, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise ModelError(f"{path} line {number}: not a number")
            frequency.append(f)
            value.append(complex(real, imaginary))
    if len(frequency) < 2:
        raise ModelError(f"{path} holds fewer than two points")
    frequency = np.array(frequency)
    value = np.array(value)
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path} has frequencies that do not rise")
    return frequency, value


def load(folder):
    """The filter's model from the block records in a folder."""
    arrays = {}
    frequency = None
    for cell in ("gm1", "gm2"):
        ports = []
        for word in (0, 15):
            values = []
            for parameter in ("y11", "y12", "y21", "y22"):
                f, value = read_record(os.path.join(folder, f"{cell}{word}_{parameter}.txt"))
                if frequency is None:
                    frequency = f
                elif not np.allclose(f, frequency, rtol=1e-9):
                    raise ModelError(f"{cell}{word}_{parameter}.txt has other frequencies than the first record")
                values.append(value)
            ports.append(TwoPort(frequency, *values))
        arrays[cell] = Array(*ports)

    others = {}
    for name in ("node_a", "node_b", "buffer_input", "buffer_gain"):
        f, value = read_record(os.path.join(folder, f"{name}.txt"))
        if not np.allclose(f, frequency, rtol=1e-9):
            raise ModelError(f"{name}.txt has other frequencies than the array records")
        others[name] = value
    return Filter(arrays["gm1"], arrays["gm2"], others["node_a"], others["node_b"],
                  others["buffer_input"], others["buffer_gain"])


def noise_deck(header, netlist, root):
    """Output noise of each block with its inputs held, as a current into held outputs.

    A current-controlled voltage source of 1 ohm turns each held output's current into a
    noiseless voltage, which .noise can take as its output.
    """
    arrays = "".join(transconductor(f"{cell}{word}", cell, word) for cell in ("gm1", "gm2") for word in (0, 15))
    senses = "".join(
        f"h{cell}{word}p {cell}{word}np 0 v{cell}{word}op 1\nh{cell}{word}n {cell}{word}nn 0 v{cell}{word}on 1\n"
        for cell in ("gm1", "gm2") for word in (0, 15))
    analyses = []
    for cell in ("gm1", "gm2"):
        for word in (0, 15):
            name = f"{cell}{word}"
            analyses.append(noise_analysis(f"v({name}np, {name}nn)", f"v{name}ip", name))
    analyses.append(noise_analysis("v(nodeap, nodean)", "vnap", "node_a"))
    analyses.append(noise_analysis("v(nodebp, nodebn)", "vnbp", "node_b"))
    analyses.append(noise_analysis("v(bufoutp, bufoutn)", "vbufp", "buffer_output"))
    return preamble("model block noise", header, netlist, root) + f"""
* The default solver is kept, because KLU breaks .noise.
.options method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
{arrays}
{senses}
* buffer into the benches' load, input held
xbufb bufvbp bufvbn bufvbcn bufvbcp bufvcm bufvbuf vdd 0 bias
ebufp bufpdc 0 bufvcm 0 1
ebufn bufndc 0 bufvcm 0 1
vbufp bufinp bufpdc dc 0 ac 1
vbufn bufinn bufndc dc 0 ac 0
xbuf bufinp bufinn bufoutp bufoutn bufvbp bufvbuf vdd 0 buffer
cbuf bufoutp bufoutn {LOAD}

* C1 and C2 networks, held
xnodeb nodevbp nodevbn nodevbcn nodevbcp nodevcm nodevbuf vdd 0 bias
enap napdc 0 nodevcm 0 1
enbp nbpdc 0 nodevcm 0 1
vnap nap napdc dc 0 ac 1
vnan nan napdc dc 0 ac 0
vnbp nbp nbpdc dc 0 ac 1
vnbn nbn nbpdc dc 0 ac 0
hnap nodeap 0 vnap 1
hnan nodean 0 vnan 1
hnbp nodebp 0 vnbp 1
hnbn nodebn 0 vnbn 1
xnodes nap nan nbp nbn 0 biquad_nodes

* keep every vector, because .noise saves nothing once a .save list narrows the output
.save all

.control
set num_threads=1
{chr(10).join(analyses)}
echo "model block noise done"
.endc
.end
"""


def noise_analysis(output, source, name):
    """One .noise run, its output density written as a record with a zero imaginary part."""
    return f"""noise {output} {source} {SWEEP}
setplot previous
let {name}_noise = onoise_spectrum + 0*j(1)
wrdata {name}_noise.txt {name}_noise"""


def load_noise(folder, temperature):
    """Noise densities of the blocks, the arrays' and nodes' as differential currents."""
    frequency = None
    density = {}
    for name in ("gm10", "gm115", "gm20", "gm215", "node_a", "node_b", "buffer_output"):
        f, value = read_record(os.path.join(folder, f"{name}_noise.txt"))
        if frequency is not None and not np.allclose(f, frequency, rtol=1e-9):
            raise ModelError(f"{name}_noise.txt has other frequencies than the first noise record")
        if np.any(value.real < 0) or np.any(np.abs(value.imag) > 0):
            raise ModelError(f"{name}_noise.txt holds a density that is negative or complex")
        frequency = f
        density[name] = value.real

    # each record is the difference of the two held outputs' currents, twice the differential current
    return {
        "gm1": (density["gm10"] / 2, density["gm115"] / 2),
        "gm2": (density["gm20"] / 2, density["gm215"] / 2),
        "node_a": density["node_a"] / 2,
        "node_b": density["node_b"] / 2,
        "buffer_output": density["buffer_output"],
        "kelvin": temperature + 273.15,
    }


# folding nodes of gm1's bit 0 unit, the only unit whose nets keep their schematic names in the extraction
FOLD_NETS = ("xunits_xb0u1_fn", "xunits_xb0u1_fp")


def fold_deck(header, netlist, root, nets=FOLD_NETS):
    """gm1 at word 0001, where only the named unit's group is switched on, with inputs and outputs held at vcm.

    The first run injects a differential current at the unit's folding nodes and records gm1's output
    current, the folding node's own transfer. The second drives the inputs and records y21, which less
    y21 at word 0000 is that unit's transconductance.
    """
    first, second = nets
    return preamble("model folding node", header, netlist, root) + f""".options method=gear reltol=1e-4 klu
vdd vdd 0 {{vdd}}
.param acf=0
{transconductor("fold", "gm1", 1)}
* injection at the folding nodes
ifold1 0 fold1 dc 0 ac {{acf}}
ifold2 0 fold2 dc 0 ac {{-acf}}
rfold1 fold1 xfold.{first} 1e-3
rfold2 fold2 xfold.{second} 1e-3

.control
set num_threads=1
alterparam acf=0.5
reset
ac {SWEEP}
let fold = (i(vfoldon) - i(vfoldop))
wrdata fold.txt fold

alterparam acf=0
alterparam aci=0.5
reset
ac {SWEEP}
let unit = -(i(vfoldop) - i(vfoldon))/2
wrdata unit.txt unit
echo "model folding node done"
.endc
.end
"""


def nets_present(netlist, nets):
    """Whether every named net appears in a netlist file, so an injection does not make a new floating node."""
    if not os.path.isfile(netlist):
        raise ModelError(f"no netlist {netlist}")
    with open(netlist) as handle:
        words = set(handle.read().split())
    missing = [net for net in nets if net not in words]
    if missing:
        raise ModelError(f"{netlist} has no net {', '.join(missing)}")
