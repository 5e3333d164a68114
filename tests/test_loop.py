"""Phase of the loop by term"""

import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import loop  # noqa: E402
from model.biquad import Array, Filter, ModelError, TwoPort  # noqa: E402

FREQUENCY = np.geomspace(2e6, 500e6, 4001)
OMEGA = 2 * math.pi * FREQUENCY
UNIT_G1 = 40e-6
UNIT_G2 = 12e-6
UNIT_GOUT = 0.3e-6
CAPACITANCE = 1.5e-12
LAG = 0.07
REVERSE = 0.004
R_A = 150.0
R_B = 120.0
BUFFER_G = 1.5e-6


def array(unit, lag=0.0, output=0.0, reverse=0.0):
    """Units with a lag that grows with frequency, an output conductance and a reverse feedthrough."""
    turn = np.exp(-1j * lag * FREQUENCY / 50e6)
    zero = np.zeros(len(FREQUENCY), dtype=complex)

    def port(count):
        forward = -count * unit * turn
        return TwoPort(FREQUENCY, zero, 1j * reverse * abs(forward) * FREQUENCY / 50e6, forward,
                       zero + count * output)
    return Array(port(4), port(19))


def series(resistance):
    return 1j * OMEGA * CAPACITANCE / (1 + 1j * OMEGA * resistance * CAPACITANCE)


def known_filter(lag=LAG, buffer=BUFFER_G, reverse=0.0):
    conductance = -buffer * (FREQUENCY / 50e6) ** 2 + 0j
    return Filter(array(UNIT_G1, lag, UNIT_GOUT, reverse), array(UNIT_G2), series(R_A), series(R_B), conductance,
                  np.ones(len(FREQUENCY), dtype=complex))


class DecayRatio(unittest.TestCase):

    def test_half_at_the_rows_bandwidth(self):
        print("loop: decay ratio of a known bandwidth")
        self.assertAlmostEqual(loop.decay_ratio(math.log(2) / (7 * math.pi) * 80e6, 80e6), 0.5, places=9)

    def test_growing_ring(self):
        self.assertAlmostEqual(loop.decay_ratio(-math.log(2) / (7 * math.pi) * 80e6, 80e6), 2.0, places=9)

    def test_inverse(self):
        self.assertAlmostEqual(loop.bandwidth_for_ratio(0.25, 70e6) / (2 * math.log(2) / (7 * math.pi) * 70e6), 1,
                               places=9)

    def test_ratio_not_positive_fails(self):
        with self.assertRaises(ModelError):
            loop.bandwidth_for_ratio(0, 70e6)


class LockedLimits(unittest.TestCase):
    CASES = os.path.join(ROOT, "tests", "cases")

    def test_rows_of_a_known_file(self):
        print("loop: row limits read from a limits file")
        path = os.path.join(self.CASES, "loop_limits.toml")
        self.assertEqual(loop.locked_limit("loop_stability", "max", path), 0.4)
        self.assertEqual(loop.locked_limit("bandwidth_widest", "min", path), 17.0)

    def test_project_limits_are_the_locked_rows(self):
        self.assertEqual(loop.DECAY_LIMIT, 0.5)
        self.assertEqual((loop.NARROWEST_LIMIT_HZ, loop.WIDEST_LIMIT_HZ), (8e6, 18e6))

    def test_other_bound_missing_row_and_twice_named_row_fail(self):
        path = os.path.join(self.CASES, "loop_limits.toml")
        for row, bound in (("loop_stability", "min"), ("thd", "max"), ("bandwidth_narrowest", "max")):
            with self.assertRaises(ModelError):
                loop.locked_limit(row, bound, path)

    def test_missing_and_garbled_files_fail(self):
        for name in ("loop_limits_missing.toml", "loop_limits_garbled.toml"):
            with self.assertRaises(ModelError):
                loop.locked_limit("loop_stability", "max", os.path.join(self.CASES, name))


class ExcessLag(unittest.TestCase):

    def test_negative_transadmittance(self):
        print("loop: lag of a transadmittance against its own sign")
        value = -40e-6 * np.exp(-1j * 0.07 * FREQUENCY / 50e6)
        self.assertAlmostEqual(loop.excess_lag(FREQUENCY, value, 50e6), 0.07, places=5)

    def test_positive_transadmittance_with_lead(self):
        value = 40e-6 * np.exp(1j * 0.03 * FREQUENCY / 50e6)
        self.assertAlmostEqual(loop.excess_lag(FREQUENCY, value, 100e6), -0.06, places=5)

    def test_imaginary_start_fails(self):
        with self.assertRaises(ModelError):
            loop.excess_lag(FREQUENCY, 1j * OMEGA * 1e-12, 50e6)


class Terms(unittest.TestCase):

    def setUp(self):
        self.model = known_filter()
        self.terms = loop.terms(self.model, 50e6, 15, 0)
        self.omega = 2 * math.pi * 50e6
        self.capacitance = CAPACITANCE / (1 + (self.omega * R_A * CAPACITANCE) ** 2)

    def test_lag_of_the_unit_and_the_array(self):
        print("loop: terms of a known filter")
        self.assertAlmostEqual(self.terms["unit_lag"], LAG, places=5)
        self.assertAlmostEqual(self.terms["lag"], LAG, places=5)
        self.assertAlmostEqual(self.terms["reverse"], 0, places=9)

    def test_lead_of_each_series_resistor(self):
        self.assertAlmostEqual(self.terms["lead_a"] / (self.omega * R_A * CAPACITANCE), 1, places=5)
        self.assertAlmostEqual(self.terms["lead_b"] / (self.omega * R_B * CAPACITANCE), 1, places=5)

    def test_buffer_lag(self):
        self.assertAlmostEqual(self.terms["buffer_lag"] / (BUFFER_G / (self.omega * self.capacitance)), 1, places=5)

    def test_loss_and_nominal(self):
        self.assertAlmostEqual(self.terms["capacitance_a"] / self.capacitance, 1, places=6)
        self.assertAlmostEqual(self.terms["loss_a"] / (19 * UNIT_GOUT / (2 * math.pi * self.capacitance)), 1, places=5)
        self.assertAlmostEqual(self.terms["nominal"] / (4 * UNIT_G2 / (2 * math.pi * self.capacitance)), 1, places=5)

    def test_net_phase(self):
        expected = self.terms["lead_b"] - LAG - self.terms["buffer_lag"] / 2
        self.assertAlmostEqual(self.terms["net_int"], expected, places=6)
        self.assertLess(self.terms["net_int"], self.terms["lead_b"] - LAG)

    def test_reverse_feedthrough_is_a_lead(self):
        terms = loop.terms(known_filter(reverse=REVERSE), 50e6, 15, 0)
        self.assertAlmostEqual(terms["reverse"] / REVERSE, 1, places=2)
        self.assertAlmostEqual(terms["net_fb"] - self.terms["net_fb"], terms["reverse"], places=9)

    def test_sum_against_the_solve(self):
        print("loop: terms against the model's response")
        for g1, g2 in ((15, 0), (8, 0), (8, 15)):
            f0, width, _ = loop.ring(self.model, g1, g2)
            terms = loop.terms(self.model, f0, g1, g2)
            size = terms["nominal"] + terms["loss_a"] + terms["loss_b"] + \
                (abs(terms["net_int"]) + abs(terms["net_fb"])) * f0
            self.assertLess(abs(terms["bandwidth"] - width), 0.04 * size)

    def test_decay_ratio_against_the_terms(self):
        f0, width, ratio = loop.ring(self.model, 15, 0)
        by_terms = loop.decay_ratio(loop.terms(self.model, f0, 15, 0)["bandwidth"], f0)
        self.assertAlmostEqual(by_terms, ratio, delta=0.02)
        self.assertGreater(ratio, 0.1)
        self.assertLess(ratio, 0.9)

    def test_growing_ring_above_one(self):
        f0, width, ratio = loop.ring(known_filter(lag=0.2), 15, 0)
        self.assertGreater(ratio, 1)
        by_terms = loop.decay_ratio(loop.terms(known_filter(lag=0.2), f0, 15, 0)["bandwidth"], f0)
        self.assertGreater(by_terms, 1)


class Shift(unittest.TestCase):

    def test_lead_added_to_the_array(self):
        print("loop: phase shift of the integrators")
        model = known_filter()
        moved = loop.shifted(model, 0.01)
        self.assertAlmostEqual(loop.terms(moved, 100e6, 15, 0)["lag"], 2 * (LAG - 0.01), places=5)
        self.assertAlmostEqual(loop.terms(model, 100e6, 15, 0)["lag"], 2 * LAG, places=5)


class Buffer(unittest.TestCase):

    def setUp(self):
        self.model = known_filter()
        self.band = np.linspace(25e6, 110e6, 18)
        self.conductance = -BUFFER_G * (self.band / 50e6) ** 2

    def test_taken_inside_the_band(self):
        print("loop: buffer from the admittance run")
        changed = self.conductance.copy()
        changed[5] *= 2
        model = loop.with_buffer(self.model, self.band, changed, np.zeros(18))
        at = np.argmin(abs(FREQUENCY - self.band[5]))
        self.assertAlmostEqual(model.buffer_input[at].real / (-2 * BUFFER_G * (FREQUENCY[at] / 50e6) ** 2), 1, delta=0.01)
        low = np.argmin(abs(FREQUENCY - 10e6))
        self.assertEqual(model.buffer_input[low], self.model.buffer_input[low])

    def test_other_buffer_fails(self):
        with self.assertRaises(ModelError):
            loop.with_buffer(self.model, self.band, 2 * self.conductance, np.zeros(18))

    def test_frequencies_not_rising_fail(self):
        with self.assertRaises(ModelError):
            loop.with_buffer(self.model, self.band[::-1], self.conductance[::-1], np.zeros(18))

    def test_value_not_finite_fails(self):
        changed = self.conductance.copy()
        changed[3] = float("nan")
        with self.assertRaises(ModelError):
            loop.with_buffer(self.model, self.band, changed, np.zeros(18))


class Limits(unittest.TestCase):

    def setUp(self):
        self.model = known_filter(buffer=0)

    def test_word_nearest_50_mhz(self):
        print("loop: word nearest 50 MHz")
        self.assertEqual(loop.word_nearest(self.model), 8)
        self.assertEqual(loop.word_nearest(self.model, target=47e6), 7)

    def test_each_row_at_its_limit(self):
        print("loop: phase limit of each row")
        word = loop.word_nearest(self.model)
        limits = loop.phase_limits(self.model, word)
        self.assertAlmostEqual(loop.ring(loop.shifted(self.model, limits["decay_ratio"]), 15, 0)[2], 0.5, delta=1e-3)
        self.assertAlmostEqual(loop.bandwidth(loop.shifted(self.model, limits["narrowest"]), word, 0)[0] / 8e6, 1,
                               delta=1e-3)
        self.assertAlmostEqual(loop.bandwidth(loop.shifted(self.model, limits["widest"]), word, 15)[0] / 18e6, 1,
                               delta=1e-3)
        self.assertLess(limits["decay_ratio"], limits["narrowest"])

    def test_decay_limit_by_hand(self):
        f0, width, _ = loop.ring(self.model, 15, 0)
        needed = math.log(2) / (7 * math.pi) * f0
        expected = (needed - width) / (2 * f0) * 50e6 / f0
        limit = loop.phase_limits(self.model, 8)["decay_ratio"]
        self.assertAlmostEqual(limit / expected, 1, delta=0.1)

    def test_row_out_of_reach_fails(self):
        with self.assertRaises(ModelError):
            loop.phase_limits(known_filter(lag=0.5), 8, low=-0.01, high=0.01)


if __name__ == "__main__":
    unittest.main()
