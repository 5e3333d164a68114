"""Operating point of the whole filter at typical."""

import os
import re

import spice

BODY = """
vdd vdd 0 {vdd}
vcode code 0 {vdd}
vsp inp vcm 0
vsn inn vcm 0
xdut inp inn outp outn code 0 0 0 0 0 0 code vcm vdd 0 biquad
cl outp outn 0.5p
.control
op
let current = -i(vdd)*1e3
echo "supply current $&current mA"
.endc
"""

print("netlist: operating point of biquad at tt")
log = spice.run("biquad operating point", BODY, "tt", os.path.join(spice.ROOT, "build", "netlist"))
match = re.search(r"supply current ([-0-9.eE+]+) mA", log)
if not match:
    raise SystemExit("netlist: no supply current in the log")
current = float(match.group(1))
print(f"netlist: supply current {current:.3f} mA")
if not 1.0 < current < 4.0:
    raise SystemExit(f"netlist: supply current {current:.3f} mA is outside 1 to 4 mA")
