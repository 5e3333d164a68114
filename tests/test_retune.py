"""Tests of the retune record measurements."""

import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import retune  # noqa: E402


def step(before, after, tau, kick=0.0):
    time = np.arange(0, 1000e-9, 0.1e-9)
    value = np.full(time.size, before)
    later = time >= 300e-9
    elapsed = time[later] - 300e-9
    value[later] = after + (before - after + kick) * np.exp(-elapsed / tau)
    return time, value


class Excursion(unittest.TestCase):
    def test_upward_kick(self):
        time, value = step(0.39, 0.39, 20e-9, kick=0.03)
        peak, final = retune.excursion(time, value, 300e-9, 900e-9)
        self.assertAlmostEqual(peak, 0.03, delta=1e-4)
        self.assertAlmostEqual(final, 0.39, delta=1e-6)

    def test_downward_kick_keeps_its_sign(self):
        time, value = step(0.39, 0.38, 20e-9, kick=-0.03)
        peak, _ = retune.excursion(time, value, 300e-9, 900e-9)
        self.assertAlmostEqual(peak, -0.02, delta=1e-4)


class Settling(unittest.TestCase):
    def test_known_time_constant(self):
        # 30 mV decaying with 20 ns reaches 5 mV after 20 ns ln 6
        time, value = step(0.42, 0.39, 20e-9)
        settle = retune.settling(time, value, 300e-9, 900e-9, 5e-3)
        self.assertAlmostEqual(settle, 20e-9 * np.log(6), delta=0.2e-9)

    def test_slower_loop_takes_longer(self):
        time, fast = step(0.42, 0.39, 10e-9)
        _, slow = step(0.42, 0.39, 40e-9)
        self.assertGreater(retune.settling(time, slow, 300e-9, 900e-9, 5e-3),
                           3 * retune.settling(time, fast, 300e-9, 900e-9, 5e-3))

    def test_unsettled_record_fails(self):
        time, value = step(0.42, 0.39, 400e-9)
        with self.assertRaises(retune.RecordError):
            retune.settling(time, value, 300e-9, 900e-9, 5e-3)

    def test_period_mean_removes_the_tone(self):
        time = np.arange(0, 1000e-9, 0.1e-9)
        value = 0.39 + 4e-3 * np.sin(2 * np.pi * 50e6 * time)
        mean = retune.period_mean(time, value, 1 / 50e6)
        self.assertLess(np.ptp(mean[time > 100e-9]), 0.1e-3)
        self.assertAlmostEqual(mean[-1], 0.39, delta=0.05e-3)

    def test_ripple_hides_settling_until_averaged(self):
        time, value = step(0.39, 0.39, 20e-9, kick=-0.1)
        value = value + 5.5e-3 * np.sin(2 * np.pi * 50e6 * time)
        with self.assertRaises(retune.RecordError):
            retune.settling(time, value, 300e-9, 800e-9, 5e-3)
        settle = retune.settling(time, retune.period_mean(time, value, 20e-9), 300e-9, 800e-9, 5e-3)
        self.assertLess(settle, 100e-9)

    def test_period_mean_needs_a_uniform_step(self):
        time = np.array([0, 1e-9, 3e-9, 4e-9, 6e-9])
        with self.assertRaises(retune.RecordError):
            retune.period_mean(time, np.zeros(5), 2e-9)

    def test_missing_record_fails(self):
        with self.assertRaises(retune.RecordError):
            retune.load(os.path.join(HERE, "cases", "no_such_record.txt"))


if __name__ == "__main__":
    unittest.main()
