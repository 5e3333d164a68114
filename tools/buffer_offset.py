"""Output offset of the buffer alone over mismatch samples."""

import argparse
import os
import re
import subprocess
import sys

import admittance
import offset_record
import spice

# Both coupling capacitors are open at DC, so the offset is the followers' and their current sources'.
BODY = """
.include {bias}
.include buffer.spice
.options method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias
eap ap 0 vcm 0 1
ean an 0 vcm 0 1
xbuf ap an outp outn vbp vbuf vdd 0 buffer
cload outp outn 0.5p
.control
set num_threads=1
op
let offset = (v(outp) - v(outn))*1e3
echo "offset_mv = $&offset"
.endc
.end
"""

FIGURE = re.compile(r"^offset_mv = (\S+)\s*$", re.M)


class OffsetError(Exception):
    pass


def header(corner, seed):
    """Corner lines with the kit's mismatch libraries for MOS devices and resistors."""
    lines = []
    for line in admittance.header(corner).splitlines():
        if "cornerMOSlv.lib" in line or "cornerRES.lib" in line:
            line += "_mismatch"
        lines.append(line)
    return f".option seed={seed}\n" + "\n".join(lines) + "\n"


def read_offset(log):
    """The one offset of a sample's log, in mV; a sample that fell back to a transient operating point fails."""
    if re.search(r"transient op", log, re.I):
        raise OffsetError("the operating point fell back to a transient one")
    values = FIGURE.findall(log)
    if len(values) != 1:
        raise OffsetError(f"expected one offset_mv figure, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise OffsetError(f"offset_mv is not a number: {values[0]}")


def sample(folder, corner, cell, seed):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spice.spiceinit())
    with open(os.path.join(folder, "buffer.spice"), "w") as handle:
        handle.write(cell)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"buffer offset sample {seed}\n{header(corner, seed)}{BODY.format(bias=spice.BIAS)}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise OffsetError(f"ngspice failed in {folder}, see run.log")
    try:
        return read_offset(log)
    except OffsetError as error:
        raise OffsetError(f"sample {seed}: {error}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--corner", default="tt", choices=admittance.CORNERS)
    parser.add_argument("--follower", type=admittance.sizes, help="other follower sizes, width,length,fingers in um")
    args = parser.parse_args(argv)

    with open(os.path.join(spice.ROOT, "cells", "buffer.spice")) as handle:
        cell = admittance.variant(handle.read(), args.follower)
    folder = os.path.join(spice.BUILD, "buffer_offset")
    spice.fresh(folder)
    what = admittance.describe_variant(args.follower, None) if args.follower else "the cell's followers"
    print(f"buffer_offset: {args.samples} samples at {args.corner}, {what}", flush=True)
    offsets = []
    for seed in range(1, args.samples + 1):
        offsets.append(sample(folder, args.corner, cell, seed))
        if seed % 50 == 0:
            print(f"buffer_offset: {seed} samples", flush=True)
    stats = offset_record.statistics(offsets)
    print(f"buffer_offset: mean {stats['mean_mv']:+.3f} mV, sigma {stats['sigma_mv']:.3f} mV, "
          f"3 sigma about the mean {stats['three_sigma_mv']:.2f} mV, spread {stats['least_mv']:.2f} to "
          f"{stats['greatest_mv']:.2f} mV, {stats['beyond_target']} samples beyond "
          f"{offset_record.TARGET_MV:g} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OffsetError, admittance.RecordError, offset_record.RecordError) as error:
        sys.exit(f"buffer_offset: {error}")
