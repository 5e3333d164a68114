"""Both words changed while a tone runs."""

import argparse
import datetime
import os
import sys
import time as clock

import numpy as np

import spice

BODY = """
.include {root}/benches/filter.spice
.param g1w={before} g2w={before} g1next={after} g2next={after} tswitch={switch}
.options method=gear reltol=1e-4
vsp sp vcm dc 0 sin(0 50m {tone})
vsn sn vcm dc 0 sin(0 -50m {tone})
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(outp) v(outn)
.control
tran 0.1n {stop} 0 0.1n
linearize v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(outp) v(outn)
let cma = (v(xdut.ap) + v(xdut.an))/2
let cmb = (v(xdut.bp) + v(xdut.bn))/2
let out = v(outp) - v(outn)
wrdata retune.txt cma cmb out
.endc
"""


class RecordError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 100:
        raise RecordError(f"{path}: expected at least 100 rows of time and three signals")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def excursion(time, value, switch, final_from):
    """Largest departure from the final value after the switch, and that final value."""
    final = value[time >= final_from].mean()
    after = time >= switch
    if not after.any() or final_from <= switch:
        raise RecordError("no record after the switch")
    departure = value[after] - final
    return departure[np.argmax(np.abs(departure))], final


def period_mean(time, value, period):
    """Mean over the last period at each sample, which removes the tone's ripple from a common mode."""
    step = np.diff(time)
    if step.size == 0 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise RecordError("the record is not on a uniform time step")
    count = int(round(period / step.mean()))
    if count < 2 or count > value.size:
        raise RecordError(f"a period of {period:g} s does not fit the record")
    total = np.concatenate(([0.0], np.cumsum(value)))
    mean = np.empty_like(value)
    mean[count - 1:] = (total[count:] - total[:-count]) / count
    mean[:count - 1] = mean[count - 1]
    return mean


def settling(time, value, switch, final_from, band):
    """Time from the switch until the value stays within band of its final value."""
    window = value[time >= final_from]
    final = window.mean()
    half = window.size // 2
    if abs(window[:half].mean() - window[half:].mean()) > band / 10:
        raise RecordError("the value still moves in the final window")
    outside = (time >= switch) & (np.abs(value - final) > band)
    if not outside.any():
        return 0.0
    last = time[outside].max()
    if last >= final_from:
        raise RecordError("the value has not settled before the final window")
    return last - switch


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--before", type=int, default=7, help="both words before the change")
    parser.add_argument("--after", type=int, default=8, help="both words after the change")
    parser.add_argument("--tone", type=float, default=50e6)
    parser.add_argument("--folder", help="simulation folder, build/retune/CORNER by default")
    options = parser.parse_args()

    switch, stop = 300e-9, 1000e-9
    folder = options.folder or os.path.join(spice.ROOT, "build", "retune", options.corner)
    print(f"retune: words {options.before:04b} to {options.after:04b} at {switch * 1e9:.0f} ns, "
          f"tone {options.tone / 1e6:.1f} MHz, corner {options.corner}")
    started = clock.time()
    spice.run("retune under a running tone",
              BODY.format(root=spice.ROOT, before=options.before, after=options.after, switch=switch,
                          tone=options.tone, stop=stop), options.corner, folder)
    print(f"retune: transient took {clock.time() - started:.0f} s")

    time, node_a, node_b, out = load(os.path.join(folder, "retune.txt"))
    # ten tone periods, so that each half of the window holds whole periods of the ripple that the
    # tone leaves on the common mode
    final_from = stop - 10 / options.tone
    command = " ".join(["python3", "tools/retune.py"] + sys.argv[1:])
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {command}, run {date}, gm1 extracted (build/layout/gm1_merged.spice), other blocks schematic",
             f"words {options.before:04b} to {options.after:04b} on both g1 and g2 at {switch * 1e9:.0f} ns, "
             f"tone {options.tone / 1e6:.1f} MHz, corner {options.corner}"]
    for name, value in (("node A", node_a), ("node B", node_b)):
        peak, final = excursion(time, value, switch, final_from)
        settle = settling(time, period_mean(time, value, 1 / options.tone), switch, final_from, 5e-3)
        lines.append(f"{name} common mode: final {final * 1e3:.1f} mV, excursion {peak * 1e3:+.1f} mV, "
                     f"its mean over a tone period settles within 5 mV in {settle * 1e9:.1f} ns")
    swing = np.ptp(out[time >= final_from])
    lines.append(f"output swing after the change {swing * 1e3:.1f} mVpp")
    record = os.path.join(spice.ROOT, "runs", f"retune_{options.corner}.txt")
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join("retune: " + line for line in lines[1:]))
    print(f"retune: record in {record}")


if __name__ == "__main__":
    main()
