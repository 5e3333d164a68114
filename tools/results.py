"""Results table of the README from a sign-off run."""

import datetime
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff")
README = os.path.join(ROOT, "README.md")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def verdict(name, runs=RUNS):
    """Verdict of the last whole run of one configuration, from its report."""
    path = os.path.join(runs, name, "report.json")
    if not os.path.isfile(path):
        raise SystemExit(f"results: {path} is missing, run make signoff first")
    try:
        report = json.load(open(path))
    except json.JSONDecodeError as error:
        raise SystemExit(f"results: {path} is not JSON: {error}")
    if report.get("not_run"):
        raise SystemExit(f"results: the run of {name} left checks out ({report['not_run']}); run it whole")
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise SystemExit(f"results: {path} has no verdict")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return report["verdict"], stamp, report.get("figures", {})


def table(name, runs=RUNS):
    path = os.path.join(runs, name, "spec", "table.md")
    if not os.path.isfile(path):
        raise SystemExit(f"results: {path} is missing, run make signoff first")
    rows = open(path).read().strip()
    if not rows:
        raise SystemExit(f"results: {path} is empty")
    return rows


def area(name, figures):
    key = f"{name}.area_um2"
    if key not in figures:
        raise SystemExit(f"results: the {name} report has no figure {key} from its LVS")
    return float(figures[key])


def main(argv):
    runs = argv[1] if len(argv) > 1 else RUNS
    biquad, biquad_stamp, _ = verdict("biquad", runs)
    gm1, gm1_stamp, gm1_figures = verdict("gm1", runs)
    bias, bias_stamp, bias_figures = verdict("bias", runs)
    gm1_area, bias_area = area("gm1", gm1_figures), area("bias", bias_figures)
    block = "\n".join([
        BEGIN,
        f"The tables come from the runs `signoff run signoff/biquad.toml` of {biquad_stamp:%Y-%m-%d %H:%M} UTC "
        f"(verdict SIGNOFF {biquad}), `signoff run signoff/gm1.toml` of {gm1_stamp:%Y-%m-%d %H:%M} UTC "
        f"(verdict SIGNOFF {gm1}) and `signoff run signoff/bias.toml` of {bias_stamp:%Y-%m-%d %H:%M} UTC "
        f"(verdict SIGNOFF {bias}), at the five locked corners tt, slow, fast, slow_bcs and fast_wcs and the "
        f"project's crossing rows. In every transistor row of the filter both gm1 instances and the bias are "
        f"the extracted layouts (Magic's netlists with their fingers merged), while the buffer, gm2 and its "
        f"CMFB are schematics with estimated wire loads, so the sign-off's status column says 'on the "
        f"schematic' for the mixed netlist. The function rows run the top cell, with tune_reg on the PDK's "
        f"standard-cell transistors, and the model row compares the Python model with the transistors. "
        f"gm1's own row runs gm1 and the bias extracted, and the bias's own row runs the bias extracted. "
        f"tools/results.py "
        f"writes them from build/signoff/NAME/spec/table.md. A row that is missed or not measured stands "
        f"in signoff/pending.",
        "",
        "The filter, signoff/biquad.toml:",
        "",
        table("biquad", runs),
        "",
        "gm1 alone, signoff/gm1.toml:",
        "",
        table("gm1", runs),
        "",
        "The bias alone, signoff/bias.toml:",
        "",
        table("bias", runs),
        "",
        f"Areas of the drawn cells from the LVS of the same runs: gm1 {gm1_area:,.0f} um2 (gm1.area_um2), "
        f"bias {bias_area:,.0f} um2 (bias.area_um2).",
        END,
    ])
    text = open(README).read()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    with open(README, "w") as handle:
        handle.write(text)
    print(f"results: README.md tables from {runs}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
