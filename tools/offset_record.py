"""Output offset over many mismatch samples at typical."""

import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_MV = 10.0
ROW_MV = 15.0
NODE_A_MV = 30.0


class RecordError(Exception):
    pass


def sample_offset(log, name="offset_mv"):
    """The one figure of that name that a sample's run.log prints."""
    figure = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    if not os.path.isfile(log):
        raise RecordError(f"{log}: missing")
    values = []
    with open(log, errors="replace") as handle:
        lines = handle.readlines()
    for line in lines:
        match = figure.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise RecordError(f"{log}: {name} is not a number: {match.group(1)}")
    if len(values) != 1:
        raise RecordError(f"{log}: expected one {name} figure, found {len(values)}")
    if not math.isfinite(values[0]):
        raise RecordError(f"{log}: {name} is {values[0]}")
    return values[0]


def collect(folder, samples, name="offset_mv"):
    """Figures of samples 1 to samples, in order; every sample must have its figure."""
    found = glob.glob(os.path.join(folder, "tt_sample_*"))
    if len(found) != samples:
        raise RecordError(f"{folder}: {len(found)} sample folders, expected {samples}")
    return [sample_offset(os.path.join(folder, f"tt_sample_{number}", "run.log"), name)
            for number in range(1, samples + 1)]


def statistics(offsets):
    """Mean, sigma, the 3 sigma bound about the mean and the spread of the samples."""
    if len(offsets) < 2:
        raise RecordError(f"{len(offsets)} samples, need at least 2")
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (count - 1))
    return {
        "samples": count,
        "mean_mv": mean,
        "sigma_mv": sigma,
        "three_sigma_mv": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)),
        "least_mv": min(offsets),
        "greatest_mv": max(offsets),
        "beyond_target": sum(abs(value) > TARGET_MV for value in offsets),
        "beyond_row": sum(abs(value) > ROW_MV for value in offsets),
    }


def report(stats, node_a, command, stamp):
    return "\n".join([
        "Output offset with both words 0000, mismatch samples at tt",
        "",
        f"command: {command}",
        f"run: {stamp:%Y-%m-%d %H:%M} UTC, gm1 and bias extracted (make extract), other blocks schematic",
        f"samples: {stats['samples']}",
        f"mean: {stats['mean_mv']:.3f} mV",
        f"sigma: {stats['sigma_mv']:.3f} mV",
        f"3 sigma about the mean: {stats['three_sigma_mv']:.2f} mV "
        f"(design target {TARGET_MV:g} mV, row {ROW_MV:g} mV)",
        f"spread: {stats['least_mv']:.2f} to {stats['greatest_mv']:.2f} mV",
        f"samples beyond {TARGET_MV:g} mV: {stats['beyond_target']}",
        f"samples beyond {ROW_MV:g} mV: {stats['beyond_row']}",
        "",
        "Node A, differential, behind the coupling capacitors",
        f"mean: {node_a['mean_mv']:.3f} mV",
        f"sigma: {node_a['sigma_mv']:.3f} mV",
        f"3 sigma about the mean: {node_a['three_sigma_mv']:.2f} mV (budget {NODE_A_MV:g} mV)",
        f"spread: {node_a['least_mv']:.2f} to {node_a['greatest_mv']:.2f} mV",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--out", default=os.path.join("build", "offset_record"))
    parser.add_argument("--record", default=os.path.join("runs", "offset_tt.txt"))
    args = parser.parse_args()

    # run the offset bench over the samples
    command = ["signoff", "sim", "signoff/biquad.toml", "offset", "--corner", "tt",
               "--samples", str(args.samples), "--out", args.out]
    print(f"offset: {' '.join(command)}", flush=True)
    # signoff sim exits 1 when the row is missed, which the record keeps; every sample's figure is
    # still required below
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        raise SystemExit(f"offset: signoff sim exited with {result.returncode}")

    # read every sample's figure
    try:
        folder = os.path.join(ROOT, args.out, "spec", "offset")
        stats = statistics(collect(folder, args.samples))
        node_a = statistics(collect(folder, args.samples, "node_a_offset_mv"))
    except RecordError as error:
        raise SystemExit(f"offset: {error}")
    text = report(stats, node_a, " ".join(command), datetime.datetime.now(datetime.timezone.utc))
    with open(os.path.join(ROOT, args.record), "w") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    sys.exit(main())
