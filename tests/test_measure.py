"""Tests of the bench measurements."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def record(tones, duration=400e-9, step=0.05e-9, noise=0.0):
    time = np.arange(0, duration, step)
    value = 0.01 + noise * np.random.default_rng(1).standard_normal(time.size)
    for frequency, amplitude, phase in tones:
        value = value + amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return time, value


class Thd(unittest.TestCase):
    def test_known_third_harmonic(self):
        # 1 % third harmonic is -40 dBc
        time, value = record([(50e6, 0.1, 0.3), (150e6, 0.001, 1.0)])
        thd, fundamental = measure.thd_dbc(time, value, 50e6, 100e-9)
        self.assertAlmostEqual(thd, -40.0, delta=0.05)
        self.assertAlmostEqual(fundamental, 0.1, delta=1e-4)

    def test_two_harmonics_add_in_power(self):
        time, value = record([(50e6, 0.1, 0), (100e6, 0.003, 0), (150e6, 0.004, 2)])
        thd, _ = measure.thd_dbc(time, value, 50e6, 100e-9)
        self.assertAlmostEqual(thd, 20 * math.log10(0.05), delta=0.05)

    def test_factor_of_two_is_seen(self):
        time, value = record([(50e6, 0.1, 0), (150e6, 0.002, 0)])
        thd, _ = measure.thd_dbc(time, value, 50e6, 100e-9)
        self.assertLess(abs(thd - 20 * math.log10(0.02)), 0.05)
        self.assertGreater(abs(thd - (-40.0)), 5)


class Selectivity(unittest.TestCase):
    def test_larger_low_side_tone(self):
        time, value = record([(50e6 / 3, 0.25, 0), (50e6, 1.0, 0.5), (150e6, 0.1, 1)], duration=600e-9)
        self.assertAlmostEqual(measure.selectivity_db(time, value, 50e6, 100e-9), 12.04, delta=0.05)

    def test_larger_high_side_tone(self):
        time, value = record([(50e6 / 3, 0.1, 0), (50e6, 1.0, 0.5), (150e6, 0.25, 1)], duration=600e-9)
        self.assertAlmostEqual(measure.selectivity_db(time, value, 50e6, 100e-9), 12.04, delta=0.05)

    def test_side_tone_above_centre_is_negative(self):
        time, value = record([(50e6 / 3, 0.5, 0), (50e6, 0.25, 0), (150e6, 0.1, 1)], duration=600e-9)
        self.assertAlmostEqual(measure.selectivity_db(time, value, 50e6, 100e-9), -6.02, delta=0.05)


class Decay(unittest.TestCase):
    def ring(self, rate):
        time = np.arange(0, 300e-9, 0.1e-9)
        value = np.where(time > 20e-9, np.exp(rate * (time - 20e-9)) * np.sin(2 * math.pi * 80e6 * (time - 20e-9)), 0.0)
        return time, value

    def test_known_decay(self):
        # seven periods of 80 MHz at -8e6/s decay by exp(-0.7)
        time, value = self.ring(-8e6)
        self.assertAlmostEqual(measure.decay_ratio(time, value, 80e6, 20e-9), math.exp(-0.7), delta=0.01)

    def test_growing_ring_is_above_one(self):
        time, value = self.ring(4e6)
        self.assertAlmostEqual(measure.decay_ratio(time, value, 80e6, 20e-9), math.exp(0.35), delta=0.02)

    def test_short_record(self):
        time, value = self.ring(-8e6)
        with self.assertRaises(measure.MeasurementError):
            measure.decay_ratio(time[:1000], value[:1000], 80e6, 20e-9)


class Steps(unittest.TestCase):
    def test_even_steps(self):
        ratios = measure.step_ratios(np.arange(16) * 4e6 + 20e6)
        self.assertTrue(np.allclose(ratios, 1.0))

    def test_one_double_step_either_way(self):
        # the worst pick must see a large step early and a small one late, and the reverse
        f0 = np.cumsum([20e6] + [4e6] * 2 + [8e6] + [4e6] * 10 + [0.0, 2e6])
        ratios = measure.step_ratios(f0)
        self.assertAlmostEqual(ratios.max(), 8e6 / ((f0[-1] - f0[0]) / 15), delta=1e-9)
        self.assertEqual(int(np.argmax(ratios)), 2)
        self.assertEqual(int(np.argmin(ratios)), 13)
        reverse = measure.step_ratios(f0[-1] + f0[0] - f0[::-1])
        self.assertEqual(int(np.argmax(reverse)), 12)
        self.assertEqual(int(np.argmin(reverse)), 1)

    def test_swapped_bits_are_seen(self):
        # words read with bits 0 and 1 swapped give a falling step
        words = np.arange(16)
        swapped = (words & ~3) | ((words & 1) << 1) | ((words & 2) >> 1)
        ratios = measure.step_ratios(20e6 + 4e6 * swapped)
        self.assertLess(ratios.min(), 0)

    def test_wrong_count(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "f0.txt")
            with open(path, "w") as handle:
                handle.write("1e7 2e7 3e7")
            with self.assertRaises(measure.MeasurementError):
                measure.read_f0(path)


class BadInput(unittest.TestCase):
    def test_missing_wave(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_wave(os.path.join(CASES, "no_such_wave.txt"))

    def test_garbled_wave(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_wave(os.path.join(CASES, "garbled_wave.txt"))

    def test_one_column(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_wave(os.path.join(CASES, "one_column_wave.txt"))

    def test_tone_without_window(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_tone(os.path.join(CASES, "short_tone.txt"))

    def test_record_shorter_than_a_period(self):
        time, value = record([(50e6, 0.1, 0)], duration=30e-9)
        with self.assertRaises(measure.MeasurementError):
            measure.thd_dbc(time, value, 5e6, 0)

    def test_command_fails_without_files(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, os.path.join(HERE, "..", "benches", "measure.py"), "thd"],
                env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("thd_dbc =", result.stdout)


if __name__ == "__main__":
    unittest.main()
