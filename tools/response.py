"""Response of the filter over every g1 word."""

import argparse
import os
import sys

import numpy as np

import curve_measure as measure
import curve_record as record
import spice

# The g1 word nearest 50 MHz is found by the benches' own search, which leaves it in $word.
SEARCH = """
.include {root}/benches/word50.spice
.control
alterparam g1w = $word
echo "$word $fword" > word50.txt
.endc
"""

BODY = record.ac_filter("g1w={g1} g2w={g2}") + """{search}
.control
set num_threads=1
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam {swept} = $step
  reset
  ac dec 100 5e6 300e6
  let vd = v(outp) - v(outn)
  wrdata response_$step vd
  echo "{swept} word $step done"
end
.endc
"""


def sweep(run, corner, swept, g1=8, g2=8, search=False):
    """Differential response at every word of g1w or g2w, the other word fixed, or at the g1 word
    nearest 50 MHz where search is set. Returns the g1 word used and the 16 sweeps."""
    folder = os.path.join(spice.ROOT, "build", "curves", f"response_{swept}", corner)
    body = BODY.format(root=spice.ROOT, g1=g1, g2=g2, swept=swept,
                       search=SEARCH.format(root=spice.ROOT) if search else "")
    run.simulate(f"response over the {swept[:2]} words", body, corner, folder)
    if search:
        word, _ = measure.read_numbers(os.path.join(folder, "word50.txt"), 2)
        g1 = int(word)
    return g1, [measure.read_sweep(os.path.join(folder, f"response_{step}")) for step in range(16)]


def table(sweeps, name):
    """Peak, gain and -3 dB points of every sweep, printed as they are measured."""
    rows = []
    for step, (frequency, response) in enumerate(sweeps):
        centre, top, low, high = measure.band_edges(frequency, response)
        rows.append([f"{step:04b}", f"{centre / 1e6:.3f}", f"{20 * np.log10(top):.2f}",
                     f"{low / 1e6:.3f}", f"{high / 1e6:.3f}", f"{(high - low) / 1e6:.3f}"])
        print(f"{name} {step:04b}: peak {centre / 1e6:7.2f} MHz  {20 * np.log10(top):6.2f} dB  "
              f"-3 dB {low / 1e6:6.2f} to {high / 1e6:6.2f} MHz")
    return rows


COLUMNS = ["f0 MHz", "peak gain dB", "f low MHz", "f high MHz", "bandwidth MHz"]


def plot(sweeps, name, heading, path):
    figure, axes = record.figure()
    colours = record.colours(len(sweeps))
    for step, (frequency, response) in enumerate(sweeps):
        label = f"{step:04b}" if step in (0, 15) else None
        axes.plot(frequency / 1e6, 20 * np.log10(np.abs(response)), linewidth=0.9, color=colours[step], label=label)
    record.frequency_axis(axes, 5, 300)
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-30, 5)
    axes.legend(title=name, fontsize=8)
    axes.set_title(heading, fontsize=10)
    record.save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--g2", type=int, default=8, choices=range(16), metavar="0..15", help="g2 word")
    options = parser.parse_args()

    run = record.Run("response.py")
    print(f"response: 16 g1 words at g2 {options.g2:04b}, corner {options.corner}")
    _, sweeps = sweep(run, options.corner, "g1w", g2=options.g2)
    rows = table(sweeps, "g1")

    # record and plot
    name = f"response_g1_{options.corner}"
    png = os.path.join(record.DOC, f"{name}.png")
    header = run.header([options.corner], png, [f"g2 word {options.g2:04b}, differential output (outp, outn) "
                                                "into 0.5 pF, 100 ohm source, AC from 5 to 300 MHz"])
    record.write(os.path.join(record.RUNS, f"{name}.csv"), header, ["g1 word"] + COLUMNS, rows)
    plot(sweeps, "g1 word", record.title(f"Response over the g1 words, g2 {options.g2:04b}", [options.corner]), png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"response: {error}")
