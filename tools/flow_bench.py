"""Stock flow bench of tune_reg."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "tune_reg", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "tune_reg"
VARIANT = "base"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad")
SLACK_LINE = re.compile(r"^(setup|hold)\s+(\S+)\s+(\S+)$")
STAGE_LINE = re.compile(r"^Running \S+, stage (\S+)")
# the flow's own worst slack is rounded to 4 digits
METRIC_TOLERANCE_NS = 1e-3


class FlowError(Exception):
    pass


def corner_slacks(path):
    """Setup and hold slack of each corner from the corner slack report."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    corners = {}
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{path}: unreadable line: {line}")
        kind, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {kind} slack of {corner} is not a number: {text}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: {kind} slack of {corner} is {text}")
        slacks = corners.setdefault(corner, {})
        if kind in slacks:
            raise FlowError(f"{path}: {kind} slack of {corner} given twice")
        slacks[kind] = value
    return corners


def worst_slacks(corners):
    """Worst setup and hold slack over the slow and fast corners."""
    for corner in CORNERS:
        if corner not in corners:
            found = ", ".join(sorted(corners)) or "none"
            raise FlowError(f"corner {corner} missing (found {found})")
        for kind in ("setup", "hold"):
            if kind not in corners[corner]:
                raise FlowError(f"{kind} slack of corner {corner} missing")
    setup = min(corners[corner]["setup"] for corner in CORNERS)
    hold = min(corners[corner]["hold"] for corner in CORNERS)
    return setup, hold


def read_metrics(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: unreadable: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return value


def route_violations(path):
    """Violations left after detailed routing, from the route stage's metrics."""
    metrics = read_metrics(path)
    value = metric(metrics, "detailedroute__route__drc_errors", path)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: violation count is {value}")
    return int(value)


def check_against_metrics(setup, hold, path):
    """The corner figures must agree with the flow's own worst slack over all corners."""
    metrics = read_metrics(path)
    for kind, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(metrics, f"finish__timing__{kind}__ws", path)
        if abs(flow_value - value) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{path}: flow's worst {kind} slack {flow_value} differs from the corners' {value}")


def flow_home():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def run_flow(home, work):
    """Run the stock flow from a clean start, reporting its stages as they begin."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not os.path.isfile(CONFIG):
        raise FlowError(f"{CONFIG}: missing")

    # Previous results of this design
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN, VARIANT), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    # The flow runs from the build folder, so nothing it writes in its working
    # directory lands in the ORFS tree.
    command = ["make", "-f", os.path.join(home, "Makefile"),
               f"FLOW_HOME={home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=2"]
    log = os.path.join(work, "flow.log")
    print(f"flow: running ORFS into {work} (log in {log})", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            handle.write(line)
            match = STAGE_LINE.match(line)
            if match:
                print(f"flow: stage {match.group(1)}", flush=True)
        status = process.wait()
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        raise FlowError(f"flow failed with status {status} after {minutes:.1f} min, see {log}")
    print(f"flow: finished in {minutes:.1f} min", flush=True)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    try:
        run_flow(flow_home(), work)

        # Figures from the flow's reports
        reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
        corners = corner_slacks(os.path.join(reports, "6_corner_slack.rpt"))
        setup, hold = worst_slacks(corners)
        final = os.path.join(logs, "6_report.json")
        check_against_metrics(setup, hold, final)
        violations = route_violations(os.path.join(logs, "5_2_route.json"))
        metrics = read_metrics(final)
        area = metric(metrics, "finish__design__die__area", final)
        cells = metric(metrics, "finish__design__instance__count__stdcell", final)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: corner {corner}, setup {corners[corner]['setup']:.4f} ns, "
              f"hold {corners[corner]['hold']:.4f} ns")
    print(f"flow: die area {area:g} um2, {cells:g} cells without fill")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
