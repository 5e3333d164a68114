"""Response of the filter over every g1 word."""

import argparse
import csv
import os

import numpy as np

import spice

BODY = """
.include {root}/benches/filter.spice
.param g1w=0 g2w={g2}
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save v(outp) v(outn)
.control
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g1w = $word
  reset
  ac dec 100 5e6 300e6
  let gain = db(vm(outp, outn))
  wrdata response_$word gain
  echo "word $word done"
end
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--g2", type=int, default=8, help="g2 word, 0 to 15")
    parser.add_argument("--plot", default=None, help="PNG to write")
    options = parser.parse_args()

    folder = os.path.join(spice.ROOT, "build", "response", options.corner)
    print(f"response: 16 g1 words at g2 {options.g2:04b}, corner {options.corner}")
    spice.run("response over the g1 words", BODY.format(root=spice.ROOT, g2=options.g2), options.corner, folder)

    # collect the sweeps
    curves = []
    for word in range(16):
        data = np.loadtxt(os.path.join(folder, f"response_{word}"))
        curves.append(data[:, :2])
    table = os.path.join(folder, "response.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["g1 word", "f0 MHz", "peak dB"])
        for word, curve in enumerate(curves):
            peak = int(np.argmax(curve[:, 1]))
            writer.writerow([f"{word:04b}", f"{curve[peak, 0] / 1e6:.2f}", f"{curve[peak, 1]:.2f}"])
            print(f"response: g1 {word:04b}  f0 {curve[peak, 0] / 1e6:6.2f} MHz  peak {curve[peak, 1]:6.2f} dB")
    print(f"response: table in {table}")

    if options.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for word, curve in enumerate(curves):
            axes.semilogx(curve[:, 0] / 1e6, curve[:, 1], linewidth=0.9, label=f"{word:04b}" if word in (0, 15) else None)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("gain (dB)")
        axes.set_ylim(-30, 5)
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_title(f"g1 words 0000 to 1111, g2 {options.g2:04b}, {options.corner}, schematic")
        axes.legend(title="g1 word")
        figure.tight_layout()
        figure.savefig(options.plot)
        print(f"response: plot in {options.plot}")


if __name__ == "__main__":
    main()
