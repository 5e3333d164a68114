"""Output noise density at the g1 word nearest 50 MHz, g2 word 1000."""

import argparse
import os
import sys

import numpy as np

import curve_measure as measure
import curve_record as record
import spice

# The default solver is kept, because KLU breaks .noise, and everything is saved, because
# .noise saves nothing once a .save list narrows the output.
BODY = """
.include {root}/benches/filter.spice
.param g1w=0 g2w=8
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save all
.include {root}/benches/guesses.spice
.include {root}/benches/word50.spice
.control
set num_threads=1

* response and noise density at that word
alterparam g1w = $word
reset
ac dec 100 5e6 300e6
let vd = v(outp) - v(outn)
wrdata response vd
noise v(outp, outn) vsp dec 100 5e6 300e6
* The spectrum is the plot before the totals. Its number depends on the analyses before it.
setplot previous
wrdata density onoise_spectrum

* the noise bench's own integral over its own -3 dB points
let fa = $fword*0.55
let fb = $fword*1.8
set fa = $&fa
set fb = $&fb
ac dec 200 $fa $fb
let m = vm(outp, outn)
meas ac peak max m
let edge = peak/sqrt(2)
let flow = 0
let fhigh = 0
meas ac flow when m=edge rise=1
meas ac fhigh when m=edge fall=last
if flow = 0 | fhigh = 0
  echo "no -3 dB edge on both sides"
  quit
end
set flow = $&flow
set fhigh = $&fhigh
noise v(outp, outn) vsp dec 100 $flow $fhigh
let total = onoise_total
echo "$word $flow $fhigh $&total" > bench.txt
.endc
"""

# differential output noise over the passband at tt in the clean-clone sign-off run of 2026-12-25 02:02 UTC
SIGNOFF_UVRMS = 282.73


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    options = parser.parse_args()

    corner = options.corner
    run = record.Run("noise_curve.py")
    folder = os.path.join(spice.ROOT, "build", "curves", "noise", corner)
    print(f"noise_curve: output noise at the g1 word nearest 50 MHz, corner {corner}")
    run.simulate("output noise density", BODY.format(root=spice.ROOT), corner, folder)

    # passband and integral
    word, bench_low, bench_high, bench_total = measure.read_numbers(os.path.join(folder, "bench.txt"), 4)
    frequency, response = measure.read_sweep(os.path.join(folder, "response"))
    centre, top, low, high = measure.band_edges(frequency, response)

    # .noise steps its logarithmic sweep differently from .ac and stops short of 300 MHz, so the
    # density keeps its own grid
    noise = measure.read_columns(os.path.join(folder, "density"), 2)
    frequency, density = noise[:, 0], noise[:, 1]
    at_centre = np.interp(np.log10(centre), np.log10(frequency), density)
    total = measure.integrated_noise(frequency, density, low, high)

    # the bench integrates over its own sweep, which stops short of its upper edge
    bench_last = measure.last_sweep_point(bench_low, bench_high, 100)
    bench_span = measure.integrated_noise(frequency, density, bench_low, bench_last)
    lines = [f"g1 word {int(word):04b}, peak {centre / 1e6:.2f} MHz at {20 * np.log10(top):.2f} dB, "
             f"-3 dB passband {low / 1e6:.2f} to {high / 1e6:.2f} MHz",
             f"density at f0 {at_centre * 1e9:.1f} nV/sqrt(Hz)",
             f"integrated over the passband {total * 1e6:.1f} uVrms",
             f"noise bench's method in the same run ({bench_low / 1e6:.2f} to {bench_high / 1e6:.2f} MHz) "
             f"{bench_total * 1e6:.1f} uVrms",
             f"integral here over the bench's noise sweep, which ends at {bench_last / 1e6:.2f} MHz, "
             f"{bench_span * 1e6:.1f} uVrms"]
    if corner == "tt":
        lines.append(f"sign-off run {SIGNOFF_UVRMS:.1f} uVrms, integral here "
                     f"{100 * (total * 1e6 / SIGNOFF_UVRMS - 1):+.1f} % from it")
    for line in lines:
        print(f"noise_curve: {line}")

    # record
    png = os.path.join(record.DOC, f"noise_{corner}.png")
    header = run.header([corner], png, ["differential output noise density of v(outp, outn) from .noise, "
                                        "100 ohm source, 0.5 pF load"] + lines)
    rows = [[f"{f / 1e6:.4f}", f"{value * 1e9:.3f}"] for f, value in zip(frequency, density)]
    record.write(os.path.join(record.RUNS, f"noise_{corner}.csv"), header,
                 ["frequency MHz", "density nV/sqrt(Hz)"], rows)

    # plot
    figure, axes = record.figure()
    axes.plot(frequency / 1e6, density * 1e9, linewidth=1.2, color="tab:blue")
    axes.axvspan(low / 1e6, high / 1e6, color="tab:blue", alpha=0.12,
                 label=f"-3 dB passband, {total * 1e6:.0f} uVrms")
    record.frequency_axis(axes, 5, 300)
    axes.set_ylabel("output noise density (nV/\u221aHz)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    axes.set_title(record.title(f"Differential output noise, g1 {int(word):04b}, g2 1000", [corner]), fontsize=9)
    record.save(figure, png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"noise_curve: {error}")
