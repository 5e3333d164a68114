"""Results table of the README from a sign-off run."""

import csv
import datetime
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "biquad", "spec")
README = os.path.join(ROOT, "README.md")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def main():
    table = os.path.join(SPEC, "table.md")
    if not os.path.isfile(table):
        raise SystemExit(f"results: {table} is missing, run make signoff first")
    rows = open(table).read().strip()
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(table), datetime.timezone.utc)
    block = "\n".join([
        BEGIN,
        f"The table comes from the run `signoff run signoff/biquad.toml` of "
        f"{stamp:%Y-%m-%d %H:%M} UTC, on the schematic with estimated wire loads at the tt, slow and fast "
        f"corners (tools/results.py writes it from build/signoff/biquad/spec/table.md). A row that is not "
        f"measured has no bench yet, or its bench did not finish, and stands in signoff/pending.",
        "",
        rows,
        END,
    ])
    text = open(README).read()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S)
    with open(README, "w") as handle:
        handle.write(text)
    print(f"results: README.md table from {table}")


if __name__ == "__main__":
    sys.exit(main())
