#!/usr/bin/env python3
"""Measurements on what the bench decks write."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_wave(path):
    """Time and differential output on a uniform grid, as ngspice wrdata writes them."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise MeasurementError(f"{path}:{number}: expected time and value")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 16:
        raise MeasurementError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasurementError(f"{path}: time grid is not uniform")
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{path}: non-finite values")
    return time, value


def read_tone(path):
    """Tone frequency in Hz and the start of the analysis window in s."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 2:
        raise MeasurementError(f"{path}: expected frequency and window start")
    try:
        frequency, start = float(fields[0]), float(fields[1])
    except ValueError:
        raise MeasurementError(f"{path}: not a number")
    if frequency <= 0 or start < 0:
        raise MeasurementError(f"{path}: frequency {frequency}, start {start}")
    return frequency, start


def window(time, value, period, start):
    """Last whole number of periods after start."""
    span = time[-1] - start
    periods = math.floor(span / period + 1e-6)
    if periods < 1:
        raise MeasurementError(f"record holds no whole period after {start} s")
    begin = time[-1] - periods * period
    keep = time >= begin - 1e-6 * period
    return time[keep], value[keep]


def amplitudes(time, value, frequencies):
    """Peak amplitude of each frequency by a least-squares fit with a DC term."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    pairs = coefficients[1:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_dbc(time, value, fundamental, start, harmonics=7):
    time, value = window(time, value, 1 / fundamental, start)
    tones = amplitudes(time, value, [k * fundamental for k in range(1, harmonics + 1)])
    if tones[0] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(tones[1:] ** 2)) / tones[0]), tones[0]


def selectivity_db(time, value, centre, start):
    # f0/3 is the lowest tone, so whole periods of it hold whole periods of all three
    time, value = window(time, value, 3 / centre, start)
    low, middle, high = amplitudes(time, value, [centre / 3, centre, 3 * centre])
    side = max(low, high)
    if side <= 0:
        raise MeasurementError("no side tone")
    return 20 * math.log10(middle / side)


def decay_ratio(time, value, frequency, start):
    """Swing from 8 to 11 periods after start over the swing from 1 to 4 periods."""
    period = 1 / frequency
    if time[-1] < start + 11 * period:
        raise MeasurementError("record ends before the later window")

    def swing(first, last):
        keep = (time >= start + first * period) & (time <= start + last * period)
        return np.ptp(value[keep])

    earlier = swing(1, 4)
    if earlier <= 0:
        raise MeasurementError("no ringing in the earlier window")
    return swing(8, 11) / earlier


def read_f0(path, count=16):
    """Centre frequency of each word, in word order, on one line."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    try:
        values = [float(field) for field in text.split()]
    except ValueError:
        raise MeasurementError(f"{path}: not a number")
    if len(values) != count:
        raise MeasurementError(f"{path}: {len(values)} values, expected {count}")
    return np.array(values)


def step_ratios(f0):
    """Each step over the ideal step, which is the mean step from the first word to the last."""
    ideal = (f0[-1] - f0[0]) / (len(f0) - 1)
    if ideal <= 0:
        raise MeasurementError("f0 does not rise from the first word to the last")
    return np.diff(f0) / ideal


def main(argv):
    modes = ("thd", "selectivity", "decay", "steps")
    if len(argv) != 2 or argv[1] not in modes:
        print("usage: measure.py " + "|".join(modes), file=sys.stderr)
        return 2
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if mode == "steps":
            ratios = step_ratios(read_f0(os.path.join(folder, "f0.txt")))
            print(f"smallest_step_ratio = {ratios.min():.4f}")
            print(f"largest_step_ratio = {ratios.max():.4f}")
            return 0
        time, value = read_wave(os.path.join(folder, "wave.txt"))
        frequency, start = read_tone(os.path.join(folder, "tone.txt"))
        if mode == "thd":
            thd, fundamental = thd_dbc(time, value, frequency, start)
            print(f"output swing {2 * fundamental * 1e3:.1f} mVpp at {frequency / 1e6:.3f} MHz")
            print(f"thd_dbc = {thd:.2f}")
        elif mode == "selectivity":
            print(f"selectivity_db = {selectivity_db(time, value, frequency, start):.2f}")
        else:
            print(f"decay_ratio = {decay_ratio(time, value, frequency, start):.4f}")
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
