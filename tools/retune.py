"""Both words changed while a tone runs, loaded through the top cell's register."""

import argparse
import datetime
import os
import sys
import time as clock

import numpy as np

import spice

BODY = """
.include {root}/build/top/tune_reg.spice
.include {root}/cells/top.spice
.include {root}/benches/top.spice
.param g1w={before} g2w={before} g1next={after} g2next={after}
.param tword={tword} tload2={tload2} tdrop2={tdrop2} nclock={nclock}
.options method=gear reltol=1e-4 klu
vsp sp vcm dc 0 sin(0 50m {tone})
vsn sn vcm dc 0 sin(0 -50m {tone})
.save v(xtop.xfilter.ap) v(xtop.xfilter.an) v(xtop.xfilter.bp) v(xtop.xfilter.bn) v(outp) v(outn)
.include {root}/benches/guesses_top.spice
.control
* reset and both loads through the register, the tone running from the start
alterparam reset_first = 1
alterparam hold_words = 0
reset
tran 0.1n {stop} 0 0.1n
linearize v(xtop.xfilter.ap) v(xtop.xfilter.an) v(xtop.xfilter.bp) v(xtop.xfilter.bn) v(outp) v(outn) v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)
let cma = (v(xtop.xfilter.ap) + v(xtop.xfilter.an))/2
let cmb = (v(xtop.xfilter.bp) + v(xtop.xfilter.bn))/2
let out = v(outp) - v(outn)
wrdata retune.txt cma cmb out
wrdata bits.txt v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)
.endc
"""

# The same register sequence on one mismatch draw with no tone, from the reset words to both words at
# step_after, so the output's differential step through the coupling corner shows. The reset words are
# loaded first, so the operating point is already the state before the change.
STEP_BODY = """
.include {root}/build/top/tune_reg.spice
.include {root}/cells/top.spice
.include {root}/benches/top.spice
.param g1w=7 g2w=8 g1next={after} g2next={after}
.param tword={tword} tload2={tload2} tdrop2={tdrop2} nclock={nclock}
.options method=gear reltol=1e-4 klu
vsp sp vcm dc 0
vsn sn vcm dc 0
.save v(xtop.xfilter.ap) v(xtop.xfilter.an) v(outp) v(outn)
.include {root}/benches/guesses_top.spice
.control
alterparam reset_first = 1
alterparam hold_words = 0
reset
tran 1n {stop} 0 1n
linearize v(xtop.xfilter.ap) v(xtop.xfilter.an) v(outp) v(outn) v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)
let nodea = v(xtop.xfilter.ap) - v(xtop.xfilter.an)
let out = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2
wrdata step.txt nodea out outcm
wrdata bits.txt v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)
.endc
"""

# reset words of the register
RESET_G1, RESET_G2 = 7, 8

# the clock of the top cell's fixture: first rising edge and period
FIRST_EDGE, PERIOD = 4e-9, 20e-9


class RecordError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or data.shape[0] < 100:
        raise RecordError(f"{path}: expected at least 100 rows of time and three signals")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def load_bits(path):
    """Time, supply and the eight register bits g1b0 to g1b3 and g2b0 to g2b3."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise RecordError(f"{path}: not a table of numbers: {error}")
    if data.ndim != 2 or data.shape[1] < 18 or data.shape[0] < 100:
        raise RecordError(f"{path}: expected at least 100 rows of time, supply and eight bits")
    return data[:, 0], data[:, 1], data[:, 3:18:2]


def copy_edge(rise, first=FIRST_EDGE, period=PERIOD):
    """Clock edge on which the register copies the words: the third rising edge after the rise of load."""
    after = int(np.floor((rise - first) / period)) + 1
    return first + (after + 2) * period


def word_errors(time, supply, bits, at, g1, g2):
    """Register bits that differ from the words g1 and g2 at the time at, each as a name."""
    if not time[0] <= at <= time[-1]:
        raise RecordError(f"no record at {at * 1e9:.1f} ns")
    index = int(np.searchsorted(time, at))
    errors = []
    for column, (name, word, bit) in enumerate([("g1", g1, k) for k in range(4)] + [("g2", g2, k) for k in range(4)]):
        want = (word >> bit) & 1
        if abs(bits[index, column] / supply[index] - want) > 0.1:
            errors.append(f"{name}b{bit}")
    return errors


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


def before_value(time, value, switch, span=50e-9):
    """Mean over the span that ends 5 ns before the switch."""
    window = (time >= switch - span - 5e-9) & (time <= switch - 5e-9)
    if not window.any():
        raise RecordError("no record before the switch")
    return value[window].mean()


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
    parser.add_argument("--step-after", type=int, default=0, help="both words after the change in the step run")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of the step run")
    parser.add_argument("--step-stop", type=float, default=5.3e-6, help="end of the step run")
    parser.add_argument("--folder", help="simulation folder inside build/, emptied first; build/retune/CORNER by default")
    options = parser.parse_args()

    # The first load, from the reset word to the words before, copies at 64 ns. The inputs change to the words
    # after at 150 ns, and the second load rises at 246 ns, so the register copies them at 304 ns.
    tword, tload2 = 150e-9, 246e-9
    tdrop2 = tload2 + 50e-9
    switch, stop = copy_edge(tload2), 1000e-9
    nclock = int(round((switch - FIRST_EDGE) / PERIOD)) + 2   # one edge past the copy
    folder = options.folder or os.path.join(spice.ROOT, "build", "retune", options.corner)
    print(f"retune: words {options.before:04b} to {options.after:04b} loaded through the register at "
          f"{switch * 1e9:.0f} ns, tone {options.tone / 1e6:.1f} MHz, corner {options.corner}")
    started = clock.time()
    spice.run("retune under a running tone, words loaded through the top cell's register",
              BODY.format(root=spice.ROOT, before=options.before, after=options.after, tword=tword,
                          tload2=tload2, tdrop2=tdrop2, nclock=nclock, tone=options.tone, stop=stop),
              options.corner, folder)
    print(f"retune: transient took {clock.time() - started:.0f} s")

    # the register holds the words before just ahead of the copy, and the words after at the end
    time, supply, bits = load_bits(os.path.join(folder, "bits.txt"))
    for at, word in ((switch - 5e-9, options.before), (time[-1], options.after)):
        errors = word_errors(time, supply, bits, at, word, word)
        if errors:
            raise SystemExit(f"retune: register bits {', '.join(errors)} differ from word {word:04b} "
                             f"at {at * 1e9:.0f} ns")

    time, node_a, node_b, out = load(os.path.join(folder, "retune.txt"))
    # ten tone periods, so that each half of the window holds whole periods of the ripple that the
    # tone leaves on the common mode
    final_from = stop - 10 / options.tone
    command = " ".join(["python3", "tools/retune.py"] + sys.argv[1:])
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {command}, run {date}, gm1 and bias extracted (make extract), other blocks schematic, "
             "words loaded through tune_reg on the kit's standard cells in the top cell",
             f"words {options.before:04b} to {options.after:04b} on both g1 and g2, copied by the register at "
             f"{switch * 1e9:.0f} ns, "
             f"tone {options.tone / 1e6:.1f} MHz, corner {options.corner}"]
    for name, value in (("node A", node_a), ("node B", node_b)):
        peak, final = excursion(time, value, switch, final_from)
        settle = settling(time, period_mean(time, value, 1 / options.tone), switch, final_from, 5e-3)
        lines.append(f"{name} common mode: final {final * 1e3:.1f} mV, excursion {peak * 1e3:+.1f} mV, "
                     f"its mean over a tone period settles within 5 mV in {settle * 1e9:.1f} ns")
    swing = np.ptp(out[time >= final_from])
    lines.append(f"output swing after the change {swing * 1e3:.1f} mVpp")

    # run the step on one mismatch draw
    step_folder = folder + "_step"
    print(f"retune: step run, words g1 {RESET_G1:04b} g2 {RESET_G2:04b} to {options.step_after:04b} on both, "
          f"mismatch seed {options.seed}, no tone, to {options.step_stop * 1e6:.2f} us")
    started = clock.time()
    spice.run("differential step after a code change, one mismatch draw, words loaded through the register",
              STEP_BODY.format(root=spice.ROOT, after=options.step_after, tword=tword, tload2=tload2,
                               tdrop2=tdrop2, nclock=nclock, stop=options.step_stop),
              options.corner, step_folder, seed=options.seed)
    print(f"retune: step transient took {clock.time() - started:.0f} s")
    time, supply, bits = load_bits(os.path.join(step_folder, "bits.txt"))
    for at, (g1, g2) in ((switch - 5e-9, (RESET_G1, RESET_G2)), (time[-1], (options.step_after, options.step_after))):
        errors = word_errors(time, supply, bits, at, g1, g2)
        if errors:
            raise SystemExit(f"retune: register bits {', '.join(errors)} differ from g1 {g1:04b} g2 {g2:04b} "
                             f"at {at * 1e9:.0f} ns in the step run")
    time, node_a, out, out_common = load(os.path.join(step_folder, "step.txt"))
    final_from = options.step_stop - 0.5e-6
    lines.append(f"step run: g1 {RESET_G1:04b} g2 {RESET_G2:04b} to both words {options.step_after:04b}, copied at "
                 f"{switch * 1e9:.0f} ns, mismatch seed {options.seed}, no tone, to {options.step_stop * 1e6:.2f} us")
    node_before, node_after = before_value(time, node_a, switch), node_a[time >= final_from].mean()
    lines.append(f"node A differential: {node_before * 1e3:+.2f} mV before, {node_after * 1e3:+.2f} mV after")
    out_before, out_after = before_value(time, out, switch), out[time >= final_from].mean()
    peak, _ = excursion(time, out, switch, final_from)
    settle = settling(time, out, switch, final_from, 1e-3)
    lines.append(f"output differential: {out_before * 1e3:+.2f} mV before, {out_after * 1e3:+.2f} mV after, "
                 f"largest departure from the final value {peak * 1e3:+.2f} mV, "
                 f"settles within 1 mV in {settle * 1e6:.2f} us")
    peak, final = excursion(time, out_common, switch, final_from)
    settle = settling(time, out_common, switch, final_from, 1e-3)
    lines.append(f"output common mode: final {final * 1e3:.1f} mV, excursion {peak * 1e3:+.1f} mV, "
                 f"settles within 1 mV in {settle * 1e6:.2f} us")
    record = os.path.join(spice.ROOT, "runs", f"retune_{options.corner}.txt")
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join("retune: " + line for line in lines[1:]))
    print(f"retune: record in {record}")


if __name__ == "__main__":
    main()
