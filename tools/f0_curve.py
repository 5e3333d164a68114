"""Centre frequency against the g1 word at the corners, g2 word 1000."""

import argparse
import os
import sys

import curve_measure as measure
import curve_record as record
import spice

BODY = record.ac_filter("g1w=0 g2w=8") + """.control
set num_threads=1
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g1w = $word
  reset
  ac dec 50 8e6 200e6
  let vd = v(outp) - v(outn)
  wrdata phase_$word vd
  echo "g1 word $word done"
end
.endc
"""

ALL = ["tt", "slow", "fast", "slow_bcs", "fast_wcs"]
COLUMNS = ["corner", "g1 word", "f0 MHz"]
MODEL = "f0_model MHz"


def measure_corner(run, corner):
    """f0 of every g1 word from the phase zero of the differential output."""
    folder = os.path.join(spice.ROOT, "build", "curves", "f0", corner)
    run.simulate("f0 over the g1 words", BODY.format(root=spice.ROOT), corner, folder)
    f0 = {}
    for word in range(16):
        frequency, response = measure.read_sweep(os.path.join(folder, f"phase_{word}"))
        f0[f"{word:04b}"] = measure.phase_zero(frequency, response) / 1e6
    return f0


def plot(measured, model, path):
    figure, axes = record.figure()
    colours = record.distinct(len(measured))
    for colour, corner in zip(colours, measured):
        words = sorted(measured[corner])
        axes.plot([int(word, 2) for word in words], [measured[corner][word] for word in words],
                  marker="o", markersize=3, linewidth=1, color=colour, label=corner)
        if model and corner in model:
            words = sorted(model[corner])
            axes.plot([int(word, 2) for word in words], [model[corner][word] for word in words],
                      linestyle="--", linewidth=1, color=colour)
    axes.set_xlabel("g1 word (decimal)")
    axes.set_ylabel("f0 (MHz)")
    axes.set_xticks(range(0, 16, 3))
    axes.legend(fontsize=8, title="dashed: model" if model else None, title_fontsize=8)
    axes.set_title(record.title("f0 against the g1 word from the phase zero, g2 1000", list(measured)),
                   fontsize=9)
    record.save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=ALL,
                        help="corner to simulate, repeatable; all five by default")
    parser.add_argument("--model", help=f"CSV with columns corner, g1 word and {MODEL}, drawn dashed")
    parser.add_argument("--replot", action="store_true",
                        help="read the transistor f0 from the record instead of simulating")
    options = parser.parse_args()

    corners = options.corner or ALL
    stem = "f0_g1" if corners == ALL else "f0_g1_" + "_".join(corners)
    path = os.path.join(record.RUNS, f"{stem}.csv")
    png = os.path.join(record.DOC, f"{stem}.png")
    model = measure.read_table(options.model, MODEL) if options.model else None

    if options.replot:
        measured = measure.read_table(path, "f0 MHz")
    else:
        run = record.Run("f0_curve.py")
        measured = {}
        for corner in corners:
            print(f"f0_curve: 16 g1 words at g2 1000, corner {corner}")
            measured[corner] = measure_corner(run, corner)
            words = measured[corner]
            near = measure.nearest([words[f"{word:04b}"] for word in range(16)], 50)
            print(f"f0_curve: {corner}: {words['0000']:.2f} to {words['1111']:.2f} MHz, "
                  f"nearest 50 MHz is {near:04b} at {words[f'{near:04b}']:.2f} MHz")
        rows = [[corner, word, f"{f0:.3f}"] for corner in measured for word, f0 in sorted(measured[corner].items())]
        header = run.header(corners, png, ["f0 is the first falling phase zero of v(outp) - v(outn), "
                                           "AC at 50 points a decade from 8 to 200 MHz"])
        record.write(path, header, COLUMNS, rows)

    if model:
        for corner, (word, error) in measure.largest_errors(measured, model).items():
            print(f"f0_curve: {corner}: largest model error {100 * error:+.2f} % at g1 word {word}")
    plot(measured, model, png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"f0_curve: {error}")
