"""Harmonic distortion against output swing at the g1 word nearest 50 MHz, g2 word 1000."""

import argparse
import math
import os
import sys

import curve_measure as measure
import curve_record as record
import spice

BODY = """
.include {root}/benches/filter.spice
.param g1w=0 g2w=8 amp=0 ftone=50e6
.options method=gear reltol=1e-4
vsp sp vcm dc 0 ac 0.5 sin(0 {{amp/2}} {{ftone}})
vsn sn vcm dc 0 ac -0.5 sin(0 {{-amp/2}} {{ftone}})
.save v(outp) v(outn)
.include {root}/benches/guesses.spice
.include {root}/benches/word50.spice
.include {root}/benches/peak.spice
.control
set num_threads=1
echo "$word $f0 $gain" > tone.txt

* one short transient a swing, the tone at f0
alterparam ftone = $f0
let stop = {settle} + {periods}/$f0
set stop = $&stop
foreach mvpp {swings}
  let amp = $mvpp/(2000*$gain)
  alterparam amp = $&amp
  reset
  tran 0.1n $stop 0 0.1n
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  wrdata wave_$mvpp vd
  echo "$mvpp mVpp done"
end
.endc
"""

ALL = ["tt", "slow"]
SWINGS = [50, 100, 150, 200, 300, 400]

# The settling time is the distortion bench's; four periods are analysed where that bench takes six.
SETTLE = 150e-9
PERIODS = 4


def measure_corner(run, corner, swings):
    """The g1 word, f0 in Hz, and for every swing the harmonic amplitudes of the settled output."""
    folder = os.path.join(spice.ROOT, "build", "curves", "thd", corner)
    body = BODY.format(root=spice.ROOT, settle=SETTLE, periods=PERIODS, swings=" ".join(map(str, swings)))
    run.simulate("distortion against output swing", body, corner, folder)
    word, f0, _ = measure.read_numbers(os.path.join(folder, "tone.txt"), 3)
    results = []
    for swing in swings:
        data = measure.read_columns(os.path.join(folder, f"wave_{swing}"), 2, least_rows=100)
        results.append((swing, measure.harmonics(data[:, 0], data[:, 1], f0, SETTLE)))
    return int(word), f0, results


def dbc(amplitude, order):
    return 20 * math.log10(amplitude[order - 1] / amplitude[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="corner, repeatable; tt and slow by default")
    options = parser.parse_args()

    corners = options.corner or ALL
    stem = "thd_swing" if corners == ALL else "thd_swing_" + "_".join(corners)
    png = os.path.join(record.DOC, f"{stem}.png")
    run = record.Run("thd_curve.py")
    rows = []
    curves = {}
    for corner in corners:
        print(f"thd_curve: {len(SWINGS)} swings at the g1 word nearest 50 MHz, corner {corner}")
        word, f0, results = measure_corner(run, corner, SWINGS)
        curves[corner] = []
        for swing, amplitude in results:
            thd = measure.thd_db(amplitude)
            actual = 2 * amplitude[0] * 1e3
            curves[corner].append((actual, thd))
            rows.append([corner, f"{word:04b}", f"{f0 / 1e6:.3f}", swing, f"{actual:.1f}",
                         f"{dbc(amplitude, 2):.2f}", f"{dbc(amplitude, 3):.2f}", f"{thd:.2f}"])
            print(f"thd_curve: {corner} g1 {word:04b} at {f0 / 1e6:.2f} MHz: {actual:6.1f} mVpp  "
                  f"HD2 {dbc(amplitude, 2):7.2f}  HD3 {dbc(amplitude, 3):7.2f}  THD {thd:7.2f} dBc")

    # record
    header = run.header(corners, png, [
        "tone at the response peak of the g1 word nearest 50 MHz, g2 word 1000, input sized from the AC gain",
        f"FFT of the last {PERIODS} whole periods after {SETTLE * 1e9:.0f} ns of v(outp) - v(outn), "
        "harmonics 2 to 7"])
    record.write(os.path.join(record.RUNS, f"{stem}.csv"), header,
                 ["corner", "g1 word", "f0 MHz", "set mVpp", "swing mVpp", "HD2 dBc", "HD3 dBc", "THD dBc"], rows)

    # plot
    figure, axes = record.figure()
    for colour, (corner, points) in zip(record.colours(len(curves)), curves.items()):
        axes.plot([swing for swing, _ in points], [thd for _, thd in points], marker="o", markersize=3,
                  linewidth=1, color=colour, label=corner)
    axes.set_xlabel("differential output swing (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.legend(fontsize=8)
    axes.set_title(record.title("THD against output swing at f0, 50 MHz g1 word, g2 1000", corners), fontsize=9)
    record.save(figure, png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"thd_curve: {error}")
