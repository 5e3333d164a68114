"""Electrical table of the datasheet from a sign-off run"""

import csv
import os
import re
import sys

from results import verdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DATASHEET = os.path.join(ROOT, "doc", "datasheet.rst")
BEGIN, END = ".. datasheet table begin", ".. datasheet table end"
CORNERS = ("tt", "slow", "fast", "slow_bcs", "fast_wcs")

TRANSISTORS = "transistors, gm1 and bias extracted"

# row, parameter, condition, unit, source; rows judged at tt alone say so in the condition
ROWS = [
    ("f0_lowest", "centre frequency, lowest", "g1 0000, g2 1000", "MHz", TRANSISTORS),
    ("f0_highest", "centre frequency, highest", "g1 1111, g2 1000", "MHz", TRANSISTORS),
    ("bandwidth_narrowest", "-3 dB bandwidth, narrowest", "g1 word nearest 50 MHz, g2 0000", "MHz", TRANSISTORS),
    ("bandwidth_widest", "-3 dB bandwidth, widest", "g1 word nearest 50 MHz, g2 1111", "MHz", TRANSISTORS),
    ("function_corners", "selectivity, f0 over f0/3 and 3 f0", "equal tones, g2 1000, transient", "dB", TRANSISTORS),
    ("thd", "total harmonic distortion", "200 mVpp at f0, g2 1000", "dBc", TRANSISTORS),
    ("loop_stability", "loop decay ratio after a pulse", "g1 1111, g2 0000", "", TRANSISTORS),
    ("cmfb_phase_margin", "CMFB phase margin, least", "every code and transconductor", "deg", TRANSISTORS),
    ("bias_startup", "bias start-up time", "to 2 % of final current", "us", TRANSISTORS),
    ("power", "supply power", "both words 1111, tt only", "mW", TRANSISTORS),
    ("output_noise", "output noise over the passband", "g2 1000, tt only", "uVrms", TRANSISTORS),
    ("model_agreement", "model f0 error, largest", "all g1 words, g2 1000", "%", "model against transistors"),
]

# rows over mismatch samples at tt: row, parameter, condition, unit, which end is the figure
SAMPLED = [
    ("step_smallest", "f0 step over its ideal step, smallest", "10 mismatch samples at tt", "", "least"),
    ("step_largest", "f0 step over its ideal step, largest", "10 mismatch samples at tt", "", "greatest"),
    ("output_offset", "differential output offset",
     "both words 0000, 30 mismatch samples at tt, least and greatest are the mean less and plus 3 sigma", "mV",
     "3 sigma"),
]


class DatasheetError(SystemExit):
    pass


def read_values(path):
    """Values of a run by row and place, from the sign-off's values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"datasheet: {path} is missing, run make signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"datasheet: {path} has no row, where and value columns")
        for number, entry in enumerate(reader, 2):
            if entry["value"] in ("", None):
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"datasheet: {path} line {number} has value {entry['value']!r}")
            values.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(value)
    return values


def corner_figures(values, row, tt_only):
    """Least, typical and greatest of a row over the five corners."""
    found = values.get(row, {})
    needed = ("tt",) if tt_only else CORNERS
    missing = [corner for corner in needed if corner not in found]
    if missing:
        raise DatasheetError(f"datasheet: row {row} has no value at {', '.join(missing)}")
    for corner in needed:
        if len(found[corner]) != 1:
            raise DatasheetError(f"datasheet: row {row} has {len(found[corner])} values at {corner}")
    numbers = [found[corner][0] for corner in needed]
    return min(numbers), found["tt"][0], max(numbers)


def sample_figures(values, row):
    """Least and greatest of a row over its mismatch samples at tt, or the two ends of its 3 sigma band
    (the mean less and plus 3 sigma), which the sign-off writes in place of the samples."""
    found = values.get(row, {})
    samples = [value for where, entries in found.items() if where.startswith("tt sample ") for value in entries]
    if samples:
        return min(samples), max(samples)
    bands = [entries for where, entries in found.items() if re.fullmatch(r"tt, 3sigma of \d+ samples", where)]
    if len(bands) == 1 and len(bands[0]) == 2:
        return min(bands[0]), max(bands[0])
    if bands:
        raise DatasheetError(f"datasheet: row {row} has a 3 sigma band without exactly two ends")
    raise DatasheetError(f"datasheet: row {row} has no mismatch samples")


def number(value):
    return f"{value:.4g}"


def table(values, figures, areas, stamp):
    """The electrical table; areas maps each drawn cell to its area from LVS, in um2."""
    lines = [
        BEGIN,
        "",
        f"From the run ``signoff run signoff/biquad.toml`` of {stamp:%Y-%m-%d %H:%M} UTC. Typical is the",
        "tt corner. The least and greatest are taken over the five corners, or over the",
        "mismatch samples where the condition names them. tools/datasheet.py writes this",
        "table from the run's values.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Condition",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - From",
    ]
    for row, parameter, condition, unit, source in ROWS:
        least, typical, greatest = corner_figures(values, row, "tt only" in condition)
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {number(least)}",
                  f"     - {number(typical)}", f"     - {number(greatest)}", f"     - {unit}".rstrip(), f"     - {source}"]
    for row, parameter, condition, unit, statistic in SAMPLED:
        least, greatest = sample_figures(values, row)
        key = f"spec.{row}"
        if key not in figures:
            raise DatasheetError(f"datasheet: the report has no figure {key}")
        lines += [f"   * - {parameter}", f"     - {condition}, {statistic} {number(figures[key])}",
                  f"     - {number(least)}", "     -", f"     - {number(greatest)}", f"     - {unit}".rstrip(),
                  f"     - {TRANSISTORS}"]
    for cell, area in areas.items():
        lines += [
            f"   * - {cell} area",
            "     - from its LVS",
            "     -",
            f"     - {area:,.0f}",
            "     -",
            "     - um2",
            f"     - {cell} layout",
        ]
    lines += [
        "",
        END,
    ]
    return "\n".join(lines)


def main(argv):
    runs = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff")
    _, stamp, figures = verdict("biquad", runs)
    areas = {}
    for cell in ("gm1", "bias"):
        _, _, own = verdict(cell, runs)
        if f"{cell}.area_um2" not in own:
            raise DatasheetError(f"datasheet: the {cell} report has no figure {cell}.area_um2")
        areas[cell] = float(own[f"{cell}.area_um2"])
    values = read_values(os.path.join(runs, "biquad", "spec", "values.csv"))
    block = table(values, figures, areas, stamp)

    text = open(DATASHEET).read()
    if BEGIN not in text or END not in text:
        raise DatasheetError("datasheet: doc/datasheet.rst has no table markers")
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    with open(DATASHEET, "w") as handle:
        handle.write(text)
    print(f"datasheet: electrical table from {runs}")


if __name__ == "__main__":
    main(sys.argv)
