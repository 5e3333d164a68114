#!/usr/bin/env python3
"""Logic bench of tune_reg in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "tune_reg.sv")

# top module, testbench file and the figures that it prints
BENCHES = [
    ("tune_reg_tb", "tb/tune_reg_tb.sv", ("failures",)),
    ("tune_reg_reset_tb", "tb/tune_reg_reset_tb.sv", ("failures", "unknown_outputs")),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that a bench printed once as 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines start with '{name}'")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0].strip()!r}")
    return int(match.group(1))


def figures(bench_log, reset_log):
    """Failed checks of both benches, and unknown outputs of the reset test."""
    return {
        "failures": figure(bench_log, "failures") + figure(reset_log, "failures"),
        "unknown_outputs": figure(reset_log, "unknown_outputs"),
    }


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    with open(log_path, "w") as log:
        log.write(result.stdout)
    return result.returncode, result.stdout


def run_bench(top, testbench, rtl, work):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = os.path.join(work, f"{top}.vvp")
    if os.path.exists(image):
        os.remove(image)

    # Compile
    print(f"logic_bench: compiling {top}", flush=True)
    code, text = run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", top,
                      os.path.join(ROOT, testbench), rtl],
                     os.path.join(work, f"{top}.compile.log"))
    if code != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed on {top} (exit {code}):\n{text.strip()}")

    # Simulate
    # Each bench stops itself with $fatal at a fixed simulation time, which
    # bounds a run that never reaches its figure.
    print(f"logic_bench: running {top}", flush=True)
    code, text = run([vvp, "-N", image], os.path.join(work, f"{top}.log"))
    if code != 0:
        raise BenchError(f"vvp stopped {top} with exit {code}:\n{tail(text)}")
    if not re.search(r"\$finish called", text):
        raise BenchError(f"{top} did not reach $finish:\n{tail(text)}")
    return text


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help="tune_reg source to test")
    args = parser.parse_args(argv)

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    rtl = os.path.abspath(args.rtl)

    try:
        if not os.path.isfile(rtl):
            raise BenchError(f"{rtl}: missing")
        logs = []
        for top, testbench, names in BENCHES:
            text = run_bench(top, testbench, rtl, work)
            for name in names:
                print(f"logic_bench: {top} counts {figure(text, name)} {name}", flush=True)
            logs.append(text)
        result = figures(*logs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
