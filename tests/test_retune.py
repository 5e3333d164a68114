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


def register(g1, g2, supply=1.2, count=200):
    """Time, supply and the eight register bits held at the words g1 and g2."""
    time = np.arange(count) * 1e-9
    bits = np.array([supply * ((g1 >> k) & 1) for k in range(4)] + [supply * ((g2 >> k) & 1) for k in range(4)])
    return time, np.full(count, supply), np.tile(bits, (count, 1))


class DifferentialStep(unittest.TestCase):
    def test_value_before_the_switch(self):
        time, value = step(-0.004, 0.006, 400e-9)
        self.assertAlmostEqual(retune.before_value(time, value, 300e-9), -0.004, delta=1e-9)

    def test_step_of_either_sign_settles_alike(self):
        # a 10 mV step with 50 ns reaches 1 mV after 50 ns ln 10, whichever way it goes
        time, rising = step(-0.004, 0.006, 50e-9)
        _, falling = step(0.006, -0.004, 50e-9)
        for value in (rising, falling):
            settle = retune.settling(time, value, 300e-9, 900e-9, 1e-3)
            self.assertAlmostEqual(settle, 50e-9 * np.log(10), delta=0.2e-9)

    def test_no_record_before_the_switch_fails(self):
        time, value = step(0.0, 0.01, 100e-9)
        with self.assertRaises(retune.RecordError):
            retune.before_value(time[time > 300e-9], value[time > 300e-9], 300e-9)


class Register(unittest.TestCase):
    def test_copy_on_the_third_edge_after_load(self):
        # the function bench's load rises at 6 ns and the register copies at 64 ns
        self.assertAlmostEqual(retune.copy_edge(6e-9), 64e-9, delta=1e-12)
        self.assertAlmostEqual(retune.copy_edge(246e-9), 304e-9, delta=1e-12)
        self.assertAlmostEqual(retune.copy_edge(250e-9, first=5e-9, period=10e-9), 275e-9, delta=1e-12)

    def test_held_words_have_no_errors(self):
        time, supply, bits = register(0b0111, 0b1000)
        self.assertEqual(retune.word_errors(time, supply, bits, 100e-9, 0b0111, 0b1000), [])

    def test_swapped_bits_are_named_in_both_orders(self):
        time, supply, bits = register(0b0100, 0b1000)
        self.assertEqual(retune.word_errors(time, supply, bits, 100e-9, 0b0010, 0b1000), ["g1b1", "g1b2"])
        time, supply, bits = register(0b0111, 0b0010)
        self.assertEqual(retune.word_errors(time, supply, bits, 100e-9, 0b0111, 0b0100), ["g2b1", "g2b2"])

    def test_bits_scale_with_the_supply(self):
        time, supply, bits = register(0b1000, 0b0001, supply=1.08)
        self.assertEqual(retune.word_errors(time, supply, bits, 50e-9, 0b1000, 0b0001), [])
        self.assertEqual(retune.word_errors(time, supply * 2, bits, 50e-9, 0b1000, 0b0001), ["g1b3", "g2b0"])

    def test_time_outside_the_record_fails(self):
        time, supply, bits = register(0b0111, 0b1000)
        with self.assertRaises(retune.RecordError):
            retune.word_errors(time, supply, bits, 1e-6, 0b0111, 0b1000)

    def test_missing_or_garbled_bits_fail(self):
        for name in ("no_such_bits.txt", "retune_bits_two_columns.txt", "retune_bits_garbled.txt"):
            with self.assertRaises(retune.RecordError):
                retune.load_bits(os.path.join(HERE, "cases", name))


if __name__ == "__main__":
    unittest.main()
