"""Measurements for the characterization curves."""

import csv
import math
import os
import re

import numpy as np

EDGE_DB = 10 * math.log10(2)


class CurveError(Exception):
    pass


# simulator output

def read_columns(path, columns, least_rows=8):
    """Rows of an ngspice wrdata file, which must hold exactly this many columns of finite numbers."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise CurveError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < least_rows:
        raise CurveError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-finite values")
    return data


def read_sweep(path):
    """Frequency and complex response from an AC sweep written as frequency, real and imaginary part."""
    data = read_columns(path, 3)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_numbers(path, count):
    """A line of numbers that a deck echoed to a file."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != count:
        raise CurveError(f"{path}: {len(fields)} values, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise CurveError(f"{path}: not a number")
    if not all(math.isfinite(value) for value in values):
        raise CurveError(f"{path}: non-finite values")
    return values


# frequency response

def peak(frequency, response):
    """Frequency and linear gain of the response peak, refined by a parabola through the three
    samples about the largest, in dB against log frequency."""
    gain_db = 20 * np.log10(np.abs(response))
    index = int(np.argmax(gain_db))
    if index == 0 or index == len(gain_db) - 1:
        raise CurveError(f"the peak lies at the end of the sweep ({frequency[index]:g} Hz)")
    x = np.log10(frequency[index - 1:index + 2])
    a, b, c = np.polyfit(x - x[1], gain_db[index - 1:index + 2], 2)
    if a >= 0:
        raise CurveError("no maximum at the largest sample")
    offset = -b / (2 * a)
    return 10 ** (x[1] + offset), 10 ** ((c - b * b / (4 * a)) / 20)


def band_edges(frequency, response):
    """Peak frequency, peak gain and the -3 dB frequencies below and above the peak, interpolated
    in dB against log frequency."""
    centre, top = peak(frequency, response)
    level = 20 * math.log10(top) - EDGE_DB
    gain_db = 20 * np.log10(np.abs(response))
    index = int(np.argmax(gain_db))

    def crossing(indices):
        for inner, outer in zip(indices[:-1], indices[1:]):
            if gain_db[outer] <= level < gain_db[inner]:
                x0, x1 = np.log10(frequency[inner]), np.log10(frequency[outer])
                share = (gain_db[inner] - level) / (gain_db[inner] - gain_db[outer])
                return 10 ** (x0 + share * (x1 - x0))
        raise CurveError("the response does not fall 3 dB below its peak on both sides within the sweep")

    low = crossing(list(range(index, -1, -1)))
    high = crossing(list(range(index, len(gain_db))))
    return centre, top, low, high


def phase_zero(frequency, response):
    """First frequency where the unwrapped phase falls through zero, interpolated in log frequency."""
    phase = np.unwrap(np.angle(response))
    for index in range(len(phase) - 1):
        if phase[index] > 0 >= phase[index + 1]:
            x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
            share = phase[index] / (phase[index] - phase[index + 1])
            return 10 ** (x0 + share * (x1 - x0))
    raise CurveError("the phase does not fall through zero within the sweep")


def nearest(values, target):
    """Index of the value nearest the target; the lower index wins a tie."""
    values = list(values)
    if not values:
        raise CurveError("no values")
    return min(range(len(values)), key=lambda index: (abs(values[index] - target), index))


# distortion

def harmonics(time, value, frequency, start, count=7, per_period=64):
    """Peak amplitudes of the fundamental and its harmonics up to count, from an FFT of the last
    whole periods after start, resampled to per_period points a period."""
    if len(time) != len(value) or len(time) < 2:
        raise CurveError("time and value differ in length or are empty")
    if np.any(np.diff(time) <= 0):
        raise CurveError("time does not rise")
    if per_period <= 2 * count:
        raise CurveError(f"{per_period} points a period cannot hold harmonic {count}")
    period = 1 / frequency
    periods = math.floor((time[-1] - start) / period + 1e-6)
    if periods < 2:
        raise CurveError(f"fewer than two whole periods after {start:g} s")

    # resample so that every harmonic falls on its own bin
    points = periods * per_period
    grid = time[-1] - periods * period + np.arange(points) * (period / per_period)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / points
    amplitude = np.abs(spectrum[[periods * order for order in range(1, count + 1)]])
    if amplitude[0] <= 0:
        raise CurveError("no fundamental")
    return amplitude


def thd_db(amplitude):
    """Total harmonic distortion in dB below the fundamental, from harmonics()."""
    return 20 * math.log10(math.sqrt(float(np.sum(amplitude[1:] ** 2))) / amplitude[0])


# noise

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high, by the trapezoid rule
    on the squared density, with the band edges interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(np.diff(frequency) <= 0):
        raise CurveError("frequencies do not rise")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise CurveError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = np.interp(np.log10([low, high]), np.log10(frequency), power)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def last_sweep_point(start, stop, per_decade):
    """Last frequency of an ngspice logarithmic sweep, which steps by whole points a decade from
    start and stops at the last step that does not pass stop."""
    if not 0 < start < stop or per_decade < 1:
        raise CurveError(f"no sweep from {start:g} to {stop:g} Hz at {per_decade} points a decade")
    steps = math.floor(per_decade * math.log10(stop / start) + 1e-9)
    return start * 10 ** (steps / per_decade)


# f0 records and the model's table

WORD = re.compile(r"^[01]{4}$")


def read_table(path, value_column):
    """Corner, g1 word and one frequency column of a CSV whose comment lines start with #,
    as {corner: {word: MHz}}."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise CurveError(f"{path}: no header")
    header = [name.strip() for name in rows[0]]
    for name in ("corner", "g1 word", value_column):
        if name not in header:
            raise CurveError(f"{path}: no column '{name}'")
    corner_at, word_at, value_at = (header.index(name) for name in ("corner", "g1 word", value_column))

    table = {}
    for number, row in enumerate(rows[1:], 1):
        if len(row) != len(header):
            raise CurveError(f"{path}: data row {number} has {len(row)} fields, expected {len(header)}")
        corner, word = row[corner_at].strip(), row[word_at].strip()
        if not corner:
            raise CurveError(f"{path}: data row {number} has no corner")
        if not WORD.match(word):
            raise CurveError(f"{path}: data row {number} has g1 word '{word}', expected four binary digits")
        try:
            value = float(row[value_at])
        except ValueError:
            raise CurveError(f"{path}: data row {number} has '{row[value_at]}' for {value_column}")
        if not math.isfinite(value) or value <= 0:
            raise CurveError(f"{path}: data row {number} has {value} for {value_column}")
        words = table.setdefault(corner, {})
        if word in words:
            raise CurveError(f"{path}: corner {corner} gives g1 word {word} twice")
        words[word] = value
    if not table:
        raise CurveError(f"{path}: no data rows")
    return table


def largest_errors(measured, model):
    """For every corner in both tables, the word with the largest model error over the measured
    f0 and that error as a signed fraction."""
    worst = {}
    for corner in measured:
        if corner not in model:
            continue
        shared = sorted(set(measured[corner]) & set(model[corner]))
        if not shared:
            continue
        errors = [(model[corner][word] / measured[corner][word] - 1, word) for word in shared]
        error, word = max(errors, key=lambda pair: abs(pair[0]))
        worst[corner] = (word, error)
    if not worst:
        raise CurveError("the model and the record share no corner and word")
    return worst
