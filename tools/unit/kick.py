"""Common-mode kick of nodes A and B at a code change, in a folder of your choice."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import retune  # noqa: E402
import spice  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--before", type=int, default=7)
    parser.add_argument("--after", type=int, default=8)
    parser.add_argument("--tone", type=float, default=50e6)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    switch, stop = 300e-9, 1000e-9
    folder = os.path.abspath(args.out)
    print(f"kick: words {args.before:04b} to {args.after:04b}, corner {args.corner}, in {folder}", flush=True)
    body = retune.BODY.format(root=spice.ROOT, before=args.before, after=args.after, switch=switch,
                              tone=args.tone, stop=stop)
    spice.run("code-change kick under a running tone", body, args.corner, folder)

    # read the record the same way as the retune tool, but write nothing under runs/
    time, node_a, node_b, out = retune.load(os.path.join(folder, "retune.txt"))
    final_from = stop - 100e-9
    for name, value in (("node A", node_a), ("node B", node_b)):
        peak, final = retune.excursion(time, value, switch, final_from)
        settle = retune.settling(time, value, switch, final_from, 5e-3)
        print(f"kick: {name} common mode final {final * 1e3:.1f} mV, excursion {peak * 1e3:+.1f} mV, "
              f"within 5 mV after {settle * 1e9:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
