"""-3 dB bandwidth against the g2 word at the g1 word nearest 50 MHz."""

import argparse
import os
import sys

import curve_measure as measure
import curve_record as record
import spice

BODY = record.ac_filter("g1w=0 g2w=8") + """.include {root}/benches/word50.spice
.control
set num_threads=1
alterparam g1w = $word
echo "$word $fword" > word50.txt
let fa = $fword*0.55
let fb = $fword*1.8
set fa = $&fa
set fb = $&fb
foreach damp 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g2w = $damp
  reset
  ac dec 200 $fa $fb
  let vd = v(outp) - v(outn)
  wrdata band_$damp vd
  echo "g2 word $damp done"
end
.endc
"""

ALL = ["tt", "slow", "fast"]


def measure_corner(run, corner):
    """The g1 word used, and peak frequency and -3 dB bandwidth in MHz of every g2 word."""
    folder = os.path.join(spice.ROOT, "build", "curves", "bandwidth", corner)
    run.simulate("bandwidth over the g2 words", BODY.format(root=spice.ROOT), corner, folder)
    word, _ = measure.read_numbers(os.path.join(folder, "word50.txt"), 2)
    results = []
    for damp in range(16):
        frequency, response = measure.read_sweep(os.path.join(folder, f"band_{damp}"))
        centre, _, low, high = measure.band_edges(frequency, response)
        results.append((centre / 1e6, (high - low) / 1e6))
    return int(word), results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="corner, repeatable; tt, slow and fast by default")
    options = parser.parse_args()

    corners = options.corner or ALL
    stem = "bandwidth_g2" if corners == ALL else "bandwidth_g2_" + "_".join(corners)
    png = os.path.join(record.DOC, f"{stem}.png")
    run = record.Run("bandwidth_curve.py")
    measured = {}
    for corner in corners:
        print(f"bandwidth_curve: 16 g2 words at the g1 word nearest 50 MHz, corner {corner}")
        word, results = measure_corner(run, corner)
        measured[corner] = (word, results)
        print(f"bandwidth_curve: {corner}: g1 word {word:04b}, bandwidth {results[0][1]:.2f} MHz at g2 0000 "
              f"to {results[15][1]:.2f} MHz at g2 1111")

    # record
    rows = [[corner, f"{word:04b}", f"{damp:04b}", f"{centre:.3f}", f"{width:.3f}"]
            for corner, (word, results) in measured.items() for damp, (centre, width) in enumerate(results)]
    header = run.header(corners, png, ["g1 word nearest 50 MHz by the phase zero at g2 word 1000, "
                                       "AC at 200 points a decade from 0.55 to 1.8 times its f0",
                                       "bandwidth between the -3 dB points about the response peak "
                                       "of v(outp) - v(outn)"])
    record.write(os.path.join(record.RUNS, f"{stem}.csv"), header,
                 ["corner", "g1 word", "g2 word", "f0 MHz", "bandwidth MHz"], rows)

    # plot
    figure, axes = record.figure()
    for colour, (corner, (word, results)) in zip(record.colours(len(measured)), measured.items()):
        axes.plot(range(16), [width for _, width in results], marker="o", markersize=3, linewidth=1,
                  color=colour, label=f"{corner}, g1 {word:04b}")
    axes.set_xlabel("g2 word (decimal)")
    axes.set_ylabel("-3 dB bandwidth (MHz)")
    axes.set_xticks(range(0, 16, 3))
    axes.legend(fontsize=8)
    axes.set_title(record.title("Bandwidth against the g2 word at the 50 MHz g1 word", corners), fontsize=9)
    record.save(figure, png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"bandwidth_curve: {error}")
