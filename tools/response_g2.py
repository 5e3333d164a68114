"""Response of the filter over every g2 word at the g1 word nearest 50 MHz."""

import argparse
import os
import sys

import curve_measure as measure
import curve_record as record
import response
import spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    options = parser.parse_args()

    run = record.Run("response_g2.py")
    print(f"response_g2: 16 g2 words at the g1 word nearest 50 MHz, corner {options.corner}")
    g1, sweeps = response.sweep(run, options.corner, "g2w", search=True)
    print(f"response_g2: g1 word {g1:04b}")
    rows = response.table(sweeps, "g2")

    # record and plot
    name = f"response_g2_{options.corner}"
    png = os.path.join(record.DOC, f"{name}.png")
    header = run.header([options.corner], png, [
        f"g1 word {g1:04b}, the word nearest 50 MHz by the phase zero at g2 word 1000",
        "differential output (outp, outn) into 0.5 pF, 100 ohm source, AC from 5 to 300 MHz"])
    record.write(os.path.join(record.RUNS, f"{name}.csv"), header, ["g2 word"] + response.COLUMNS, rows)
    response.plot(sweeps, "g2 word", record.title(f"Response over the g2 words, g1 {g1:04b}", [options.corner]), png)


if __name__ == "__main__":
    try:
        main()
    except measure.CurveError as error:
        sys.exit(f"response_g2: {error}")
