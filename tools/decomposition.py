"""Phase of the loop by term at the corners and crossings"""

import argparse
import datetime
import math
import os
import resource
import sys
import time

import numpy as np

import admittance
import loop_benches
import spice

sys.path.insert(0, spice.ROOT)

from model import blocks, loop, records  # noqa: E402
from model.biquad import ModelError  # noqa: E402

RECORD = os.path.join(spice.ROOT, "runs", "decomposition.csv")
BUILD = os.path.join(spice.BUILD, "decomposition")

# the loss is stated over the band that the architecture's budget names
LOSS_BAND_HZ = np.linspace(25e6, 100e6, 16)

COLUMNS = [
    ("corner", None),
    ("unit lag mrad", "unit_lag"),
    ("bit 0 unit lag mrad", "bit0_lag"),
    ("folding node mrad", "fold_lag"),
    ("pair mrad", "pair_lag"),
    ("array lag mrad", "lag"),
    ("lead C1 mrad", "lead_a"),
    ("lead C2 mrad", "lead_b"),
    ("reverse lead mrad", "reverse"),
    ("buffer lag mrad", "buffer_lag"),
    ("loss A MHz", "loss_a"),
    ("loss A least MHz", "loss_a_least"),
    ("loss A greatest MHz", "loss_a_greatest"),
    ("loss B MHz", "loss_b"),
    ("loss B least MHz", "loss_b_least"),
    ("loss B greatest MHz", "loss_b_greatest"),
    ("net GM_INT mrad", "net_int"),
    ("net GM_FB mrad", "net_fb"),
    ("largest change from tt", "dominant"),
    ("g1 word nearest 50 MHz", "word"),
    ("f0 1111 MHz", "f0"),
    ("decay ratio by term", "decay_terms"),
    ("decay ratio model", "decay_model"),
    ("decay ratio bench", "decay_bench"),
    ("narrowest by term MHz", "narrowest_terms"),
    ("narrowest model MHz", "narrowest_model"),
    ("narrowest bench MHz", "narrowest_bench"),
    ("widest by term MHz", "widest_terms"),
    ("widest model MHz", "widest_model"),
    ("widest bench MHz", "widest_bench"),
]

MILLI = {"unit_lag", "bit0_lag", "fold_lag", "pair_lag", "lag", "lead_a", "lead_b", "reverse", "buffer_lag", "net_int", "net_fb"}
MEGA = {"loss_a", "loss_a_least", "loss_a_greatest", "loss_b", "loss_b_least", "loss_b_greatest",
        "f0", "narrowest_terms", "narrowest_model", "narrowest_bench", "widest_terms", "widest_model", "widest_bench"}

# terms whose change from tt moves the net phase, with the sign they move it by
CHANGES = {"folding node": ("fold_lag", -1), "pair": ("pair_lag", -1), "rppd lead": ("lead", 1),
           "reverse": ("reverse", 1), "buffer": ("buffer_lag", -0.5)}


class DecompositionError(Exception):
    pass


def split(model, fold, unit, g1, g2):
    """Terms at 50 MHz with the bit 0 unit's lag split into its folding node and its pair.

    fold is the folding node's transfer and unit gm1's y21 at word 0001, each as frequency and value.
    """
    try:
        terms = loop.terms(model, loop.REFERENCE_HZ, g1, g2)
        fold_lag = loop.excess_lag(fold[0], fold[1], loop.REFERENCE_HZ)
        if len(unit[0]) != len(model.frequency) or not np.allclose(unit[0], model.frequency, rtol=1e-9):
            raise ModelError("the word 0001 run has other frequencies than the block runs")
        own = loop.excess_lag(model.frequency, unit[1] - model.gm1.low.y[2], loop.REFERENCE_HZ)
        band = [loop.terms(model, frequency, g1, g2) for frequency in LOSS_BAND_HZ]
    except ModelError as error:
        raise DecompositionError(str(error))
    terms["bit0_lag"] = own
    terms["fold_lag"] = fold_lag
    terms["pair_lag"] = own - fold_lag
    terms["lead"] = (terms["lead_a"] + terms["lead_b"]) / 2
    for node in ("a", "b"):
        values = [entry[f"loss_{node}"] for entry in band]
        terms[f"loss_{node}_least"] = min(values)
        terms[f"loss_{node}_greatest"] = max(values)
    return terms


def predictions(model):
    """Decay ratio at g1 1111, g2 0000 and both bandwidths, by the sum of the terms and by the model's solve."""
    try:
        word = loop.word_nearest(model)
        found = {"word": word}
        for name, (g1, g2) in (("decay", loop.DECAY_CODE), ("narrowest", (word, loop.NARROW_G2)),
                               ("widest", (word, loop.WIDE_G2))):
            f0, width, ratio = loop.ring(model, g1, g2)
            by_terms = loop.terms(model, f0, g1, g2)["bandwidth"]
            if name == "decay":
                found["f0"] = f0
                found["decay_terms"] = loop.decay_ratio(by_terms, f0)
                found["decay_model"] = ratio
            else:
                found[f"{name}_terms"] = by_terms
                found[f"{name}_model"] = width
    except ModelError as error:
        raise DecompositionError(str(error))
    return found


def dominant(rows, reference="tt"):
    """The term whose change from the reference corner moves the net phase most, with that change in mrad."""
    if reference not in rows:
        raise DecompositionError(f"no {reference} row to compare with")
    base = rows[reference]
    for name, row in rows.items():
        changes = {term: sign * (row[key] - base[key]) for term, (key, sign) in CHANGES.items()}
        term = max(changes, key=lambda item: abs(changes[item]))
        row["dominant"] = "none" if name == reference else f"{term} {changes[term] * 1e3:+.1f}"


def benches(path, names):
    """Bench figures by corner, or None where no bench ran there, and the first and last run that gave them.

    The record does not know the netlist that its runs simulated, so the runs' times go into the
    decomposition's header, where a bench older than the circuit shows.
    """
    try:
        found = loop_benches.read(path)
    except loop_benches.BenchError as error:
        raise DecompositionError(str(error))
    runs = sorted(entry[3] for (name, _), entry in found.items() if name in names)
    figures = {"runs": (runs[0], runs[-1]) if runs else None}
    for name in names:
        for figure, key, scale in (("decay_ratio", "decay_bench", 1), ("narrowest", "narrowest_bench", 1e6),
                                   ("widest", "widest_bench", 1e6)):
            entry = found.get((name, figure))
            figures.setdefault(name, {})[key] = None if entry is None else entry[0] * scale
    return figures


def nets(text):
    names = tuple(name for name in text.split(",") if name)
    if len(names) != 2:
        raise argparse.ArgumentTypeError(f"expected two nets as NET,NET, not {text}")
    return names


def text(key, value):
    if value is None:
        return "not run"
    if isinstance(value, str):
        return value
    if key == "word":
        return f"{value:04b}"
    if key in MILLI:
        return f"{value * 1e3:.2f}"
    if key in MEGA:
        return f"{value / 1e6:.3f}"
    return f"{value:.4f}"


def write(path, lines, rows):
    with open(path, "w") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write(",".join(title for title, _ in COLUMNS) + "\n")
        for name, row in rows.items():
            handle.write(",".join([name] + [text(key, row.get(key)) for _, key in COLUMNS[1:]]) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=admittance.CORNERS,
                        help="a locked corner or a crossing; repeatable, all by default (tt is always run)")
    parser.add_argument("--benches", default=loop_benches.RECORD, help="bench figures, from tools/loop_benches.py")
    parser.add_argument("--buffer", default=admittance.RECORD, help="the admittance run")
    parser.add_argument("--fold", type=nets, default=blocks.FOLD_NETS,
                        help="the two folding nodes of one unit in the extracted gm1, as NET,NET")
    parser.add_argument("--schematic", action="store_true",
                        help="gm1 from cells/gm1.spice and cells/gm1_unit.spice, with --fold xunits.xb0u1.fn,xunits.xb0u1.fp")
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)
    gm1 = records.GM1_SCHEMATIC if args.schematic else None
    if args.schematic and args.record == RECORD:
        raise DecompositionError("a run on gm1's schematic needs its own --record")
    names = args.corner or admittance.CORNERS
    if "tt" not in names:
        names = ["tt"] + names

    try:
        buffers, buffer_run = admittance.read(args.buffer)
    except admittance.RecordError as error:
        raise DecompositionError(str(error))
    # the benches simulate the extracted gm1, so a run on the schematic is not compared with them
    bench = benches(args.benches, names)
    bench_runs = bench.pop("runs")
    if args.schematic:
        bench = {name: dict.fromkeys(figures, None) for name, figures in bench.items()}
        bench_runs = None

    started = datetime.datetime.now(datetime.timezone.utc)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    begun = time.time()
    rows = {}
    for name in names:
        print(f"decomposition: {name}, block runs in {os.path.relpath(os.path.join(BUILD, records.slug(name)), spice.ROOT)}",
              flush=True)
        model, (fold, unit) = records.characterise_condition(name, BUILD, buffers, fold=args.fold, gm1=gm1)
        row = split(model, fold, unit, *loop.DECAY_CODE)
        row.update(predictions(model))
        row.update(bench[name])
        rows[name] = row
        print(f"decomposition: {name}: unit lag {row['unit_lag'] * 1e3:.1f} mrad, bit 0 unit {row['bit0_lag'] * 1e3:.1f} "
              f"(folding node {row['fold_lag'] * 1e3:.1f}, "
              f"pair {row['pair_lag'] * 1e3:.1f}), lead {row['lead_a'] * 1e3:.1f} / {row['lead_b'] * 1e3:.1f} mrad, "
              f"buffer {row['buffer_lag'] * 1e3:.2f} mrad, loss {row['loss_a'] / 1e6:.3f} + {row['loss_b'] / 1e6:.3f} MHz, "
              f"net {row['net_int'] * 1e3:+.1f} / {row['net_fb'] * 1e3:+.1f} mrad; decay ratio {row['decay_terms']:.3f} "
              f"by term, {row['decay_model']:.3f} model, {text('decay_bench', row['decay_bench'])} bench", flush=True)
    dominant(rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime - before.ru_utime + usage.ru_stime - before.ru_stime

    order = [name for name in admittance.CORNERS if name in rows]
    lines = [
        "generated by tools/decomposition.py (make decomposition), do not edit",
        "command: python3 tools/decomposition.py " + " ".join(argv),
        f"run: {started:%Y-%m-%d %H:%M} UTC, ngspice {time.time() - begun:.0f} s wall and {cpu:.0f} s CPU",
        "corners: " + ", ".join(admittance.describe(name) for name in order),
        "netlist: " + ("gm1 schematic (cells/gm1.spice, cells/gm1_unit.spice)" if args.schematic else
                       "gm1 extracted (build/layout/gm1_merged.spice)") +
        ", bias extracted (build/layout/bias_merged.spice), gm2, cmfb, buffer and the C1 and C2 networks schematic",
        f"buffer's admittance from the admittance run of {buffer_run.split(',')[0]} (runs/admittance.csv)",
        "bench figures from runs/loop_benches.csv, " +
        (f"runs of {bench_runs[0]} to {bench_runs[1]}" if bench_runs else "none compared"),
        "phases at 50 MHz, lag positive for the unit, the array and the buffer, lead positive for C1, C2 and the net; "
        f"the unit is one switched unit's share of gm1 (word 1111 less 0000, over 15); the bit 0 unit is gm1 "
        f"at word 0001 less 0000, split at its folding nodes {' and '.join(args.fold)} into the folding node and the pair; the array is gm1 at word 1111; the reverse lead is the array's y21 - y12 against its y21; "
        "the buffer's lag is for both integrators together and each net phase carries half of it",
        "loss is the real part of every array port on the node over 2 pi C of the node, at 50 MHz, "
        "least and greatest over 25 to 100 MHz",
        "by term: the sum of the terms at the row's own f0; model: the model's response; bench: the sign-off's",
    ]
    write(args.record, lines, {name: rows[name] for name in order})
    print(f"decomposition: record in {os.path.relpath(args.record, spice.ROOT)}, {cpu:.0f} s CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DecompositionError as error:
        sys.exit(f"decomposition: {error}")
