"""Tests of the characterization curve measurements."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import curve_measure as measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def bandpass(frequency, centre, quality, gain=1.0, delay=0.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    return gain * (w0 / quality * s) / (s * s + w0 / quality * s + w0 * w0) * np.exp(-s * delay)


def decades(low, high, per_decade):
    return np.logspace(np.log10(low), np.log10(high), int(round(per_decade * np.log10(high / low))) + 1)


def edges(centre, quality):
    half = 1 / (2 * quality)
    root = math.sqrt(1 + half * half)
    return centre * (root - half), centre * (root + half)


class Peak(unittest.TestCase):
    def test_known_bandpass_on_the_response_grid(self):
        print("peak: 50 MHz, Q 5, 100 points a decade")
        frequency = decades(5e6, 300e6, 100)
        centre, top, low, high = measure.band_edges(frequency, bandpass(frequency, 50e6, 5, gain=0.8))
        self.assertAlmostEqual(centre / 50e6, 1, delta=0.005)
        self.assertAlmostEqual(top / 0.8, 1, delta=0.005)
        self.assertAlmostEqual((high - low) / 10e6, 1, delta=0.005)

    def test_edges_lie_on_their_own_sides(self):
        print("peak: 20 MHz, Q 2.5, each edge against its exact value")
        frequency = decades(11e6, 36e6, 200)
        _, _, low, high = measure.band_edges(frequency, bandpass(frequency, 20e6, 2.5))
        exact_low, exact_high = edges(20e6, 2.5)
        self.assertAlmostEqual(low / exact_low, 1, delta=0.005)
        self.assertAlmostEqual(high / exact_high, 1, delta=0.005)

    def test_narrow_band_on_the_bandwidth_grid(self):
        print("peak: 50 MHz, 4 MHz wide, 200 points a decade")
        frequency = decades(27.5e6, 90e6, 200)
        _, _, low, high = measure.band_edges(frequency, bandpass(frequency, 50e6, 12.5))
        self.assertAlmostEqual((high - low) / 4e6, 1, delta=0.005)

    def test_peak_at_the_end_of_the_sweep_fails(self):
        frequency = decades(50e6, 300e6, 100)
        with self.assertRaises(measure.CurveError):
            measure.band_edges(frequency, bandpass(frequency, 40e6, 5))

    def test_missing_edge_fails(self):
        frequency = decades(47e6, 300e6, 100)
        with self.assertRaises(measure.CurveError):
            measure.band_edges(frequency, bandpass(frequency, 50e6, 5))


class PhaseZero(unittest.TestCase):
    def test_known_bandpass(self):
        print("phase zero: 50 MHz, Q 5, 50 points a decade")
        frequency = decades(8e6, 200e6, 50)
        self.assertAlmostEqual(measure.phase_zero(frequency, bandpass(frequency, 50e6, 5)) / 50e6, 1, delta=0.005)

    def test_delay_moves_the_zero_down(self):
        frequency = decades(8e6, 200e6, 50)
        response = bandpass(frequency, 50e6, 5, delay=1e-9)

        # exact zero by bisection on the same expression
        low, high = 30e6, 50e6
        for _ in range(60):
            middle = (low + high) / 2
            if np.angle(bandpass(np.array([middle]), 50e6, 5, delay=1e-9))[0] > 0:
                low = middle
            else:
                high = middle
        self.assertLess(low, 49e6)
        self.assertAlmostEqual(measure.phase_zero(frequency, response) / low, 1, delta=0.005)

    def test_inverted_output_fails(self):
        frequency = decades(8e6, 200e6, 50)
        with self.assertRaises(measure.CurveError):
            measure.phase_zero(frequency, -bandpass(frequency, 50e6, 5))


class Nearest(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(measure.nearest([48.25, 51.72], 50), 1)
        self.assertEqual(measure.nearest([51.72, 48.25], 50), 0)
        self.assertEqual(measure.nearest([40, 51.9, 48.2, 60], 50), 2)

    def test_tie_takes_the_lower_word(self):
        self.assertEqual(measure.nearest([48, 52], 50), 0)

    def test_empty_fails(self):
        with self.assertRaises(measure.CurveError):
            measure.nearest([], 50)


def tone(harmonic, step=0.1e-9, stop=230e-9, jitter=False):
    """50 MHz at 0.1 V with the given harmonic amplitudes, an offset, and a large start-up before 150 ns."""
    time = np.arange(0, stop, step)
    if jitter:
        time = time + np.random.default_rng(3).uniform(-0.3, 0.3, time.size) * step
    value = 0.02 + 0.1 * np.sin(2 * np.pi * 50e6 * time + 0.4)
    for order, amplitude in harmonic.items():
        value = value + amplitude * np.sin(2 * np.pi * order * 50e6 * time + order)
    value = value + np.where(time < 140e-9, 0.5 * np.exp(-time / 20e-9), 0.0)
    return time, value


class Distortion(unittest.TestCase):
    def test_known_second_and_third(self):
        print("thd: 0.1 V at 50 MHz with 2 mV second and 1 mV third")
        amplitude = measure.harmonics(*tone({2: 0.002, 3: 0.001}), 50e6, 150e-9)
        self.assertAlmostEqual(amplitude[0], 0.1, delta=1e-4)
        self.assertAlmostEqual(20 * math.log10(amplitude[1] / amplitude[0]), -33.98, delta=0.05)
        self.assertAlmostEqual(20 * math.log10(amplitude[2] / amplitude[0]), -40.0, delta=0.05)
        self.assertAlmostEqual(measure.thd_db(amplitude), 20 * math.log10(math.sqrt(5e-6) / 0.1), delta=0.05)

    def test_swapped_orders(self):
        amplitude = measure.harmonics(*tone({2: 0.001, 3: 0.002}), 50e6, 150e-9)
        self.assertAlmostEqual(20 * math.log10(amplitude[1] / amplitude[0]), -40.0, delta=0.05)
        self.assertAlmostEqual(20 * math.log10(amplitude[2] / amplitude[0]), -33.98, delta=0.05)

    def test_uneven_time_steps(self):
        print("thd: uneven time steps, 1 % fifth")
        amplitude = measure.harmonics(*tone({5: 0.001}, step=0.02e-9, jitter=True), 50e6, 150e-9)
        self.assertAlmostEqual(measure.thd_db(amplitude), -40.0, delta=0.1)

    def test_clean_tone_is_far_down(self):
        self.assertLess(measure.thd_db(measure.harmonics(*tone({}), 50e6, 150e-9)), -80)

    def test_short_record_fails(self):
        time, value = tone({3: 0.001}, stop=180e-9)
        with self.assertRaises(measure.CurveError):
            measure.harmonics(time, value, 50e6, 150e-9)

    def test_time_that_does_not_rise_fails(self):
        time, value = tone({3: 0.001})
        time[50] = time[49]
        with self.assertRaises(measure.CurveError):
            measure.harmonics(time, value, 50e6, 150e-9)


class Noise(unittest.TestCase):
    def test_white_density(self):
        print("noise: 10 nV/sqrt(Hz) from 40 to 60 MHz")
        frequency = decades(5e6, 300e6, 100)
        total = measure.integrated_noise(frequency, np.full(frequency.size, 10e-9), 40e6, 60e6)
        self.assertAlmostEqual(total / (10e-9 * math.sqrt(20e6)), 1, delta=0.005)

    def test_rising_density(self):
        frequency = decades(5e6, 300e6, 100)
        density = 1e-16 * frequency
        exact = math.sqrt(1e-32 * (60e6 ** 3 - 40e6 ** 3) / 3)
        self.assertAlmostEqual(measure.integrated_noise(frequency, density, 40e6, 60e6) / exact, 1, delta=0.005)

    def test_band_on_the_sweep_ends(self):
        frequency = decades(40e6, 60e6, 100)
        total = measure.integrated_noise(frequency, np.full(frequency.size, 10e-9), 40e6, 60e6)
        self.assertAlmostEqual(total / (10e-9 * math.sqrt(20e6)), 1, delta=0.005)

    def test_last_sweep_point(self):
        # seen in ngspice 45: dec 100 from 5 to 300 MHz ends at 294.42 MHz
        self.assertAlmostEqual(measure.last_sweep_point(5e6, 300e6, 100) / 294.42e6, 1, delta=1e-4)
        self.assertAlmostEqual(measure.last_sweep_point(1e6, 100e6, 10), 100e6, delta=1)
        with self.assertRaises(measure.CurveError):
            measure.last_sweep_point(60e6, 40e6, 100)

    def test_band_outside_the_sweep_fails(self):
        frequency = decades(5e6, 300e6, 100)
        with self.assertRaises(measure.CurveError):
            measure.integrated_noise(frequency, np.ones(frequency.size), 40e6, 400e6)
        with self.assertRaises(measure.CurveError):
            measure.integrated_noise(frequency, np.ones(frequency.size), 60e6, 40e6)


class Files(unittest.TestCase):
    def test_good_sweep(self):
        frequency = decades(8e6, 200e6, 20)
        response = bandpass(frequency, 50e6, 5)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep")
            np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))
            read, value = measure.read_sweep(path)
        self.assertTrue(np.allclose(read, frequency))
        self.assertTrue(np.allclose(value, response))

    def test_missing_sweep_fails(self):
        with self.assertRaises(measure.CurveError):
            measure.read_sweep(os.path.join(CASES, "no_such_sweep"))

    def test_garbled_sweep_fails(self):
        for name in ("curve_sweep_garbled.txt", "curve_sweep_short_row.txt", "garbled_wave.txt"):
            with self.subTest(name=name), self.assertRaises(measure.CurveError):
                measure.read_sweep(os.path.join(CASES, name))

    def test_short_wave_fails(self):
        with self.assertRaises(measure.CurveError):
            measure.read_columns(os.path.join(CASES, "one_column_wave.txt"), 2, least_rows=100)

    def test_echoed_numbers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tone.txt")
            with open(path, "w") as handle:
                handle.write("9 4.975e+07 0.79\n")
            self.assertEqual(measure.read_numbers(path, 3), [9, 4.975e7, 0.79])
            with self.assertRaises(measure.CurveError):
                measure.read_numbers(path, 2)
            with open(path, "w") as handle:
                handle.write("9 $f0 0.79\n")
            with self.assertRaises(measure.CurveError):
                measure.read_numbers(path, 3)
        with self.assertRaises(measure.CurveError):
            measure.read_numbers(os.path.join(CASES, "no_such_tone"), 3)


class Model(unittest.TestCase):
    def test_model_table(self):
        table = measure.read_table(os.path.join(CASES, "curve_model.csv"), "f0_model MHz")
        self.assertEqual(table["tt"], {"0000": 17.2, "1000": 48.0, "1111": 75.3})
        self.assertEqual(table["slow"]["1111"], 66.0)

    def test_bad_model_tables_fail(self):
        for name in ("curve_model_bad_word.csv", "curve_model_no_column.csv", "curve_model_text_value.csv",
                     "curve_model_twice.csv", "curve_model_short_row.csv", "curve_model_header_only.csv",
                     "no_such_model.csv"):
            with self.subTest(name=name), self.assertRaises(measure.CurveError):
                measure.read_table(os.path.join(CASES, name), "f0_model MHz")

    def test_largest_error_either_sign(self):
        measured = {"tt": {"0000": 17.0, "1000": 48.0, "1111": 75.0}}
        model = {"tt": {"0000": 17.17, "1000": 46.8, "1111": 75.0}}
        self.assertEqual(measure.largest_errors(measured, model)["tt"][0], "1000")
        self.assertAlmostEqual(measure.largest_errors(measured, model)["tt"][1], -0.025, delta=1e-9)
        model = {"tt": {"0000": 16.0, "1000": 48.5, "1111": 75.0}}
        self.assertEqual(measure.largest_errors(measured, model)["tt"][0], "0000")

    def test_nothing_shared_fails(self):
        with self.assertRaises(measure.CurveError):
            measure.largest_errors({"tt": {"0000": 17.0}}, {"slow": {"0000": 15.0}})


if __name__ == "__main__":
    unittest.main()
