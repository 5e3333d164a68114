"""Model of the biquad"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks  # noqa: E402
from model import bench  # noqa: E402
from model.biquad import Array, Filter, ModelError, TwoPort, step_ratios, units_on  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = np.geomspace(2e6, 500e6, 301)
UNIT_G1 = 40e-6
UNIT_G2 = 12e-6
CAPACITANCE = 1.5e-12
SWAPPED = (0, 2, 1, 3)


def ideal_array(unit):
    """Ideal transconductors: 4 fixed units at 0000, all 19 at 1111, no port admittance."""
    zero = np.zeros(len(FREQUENCY), dtype=complex)
    low = TwoPort(FREQUENCY, zero, zero, zero - 4 * unit, zero)
    high = TwoPort(FREQUENCY, zero, zero, zero - 19 * unit, zero)
    return Array(low, high)


def ideal_filter():
    capacitor = 2j * math.pi * FREQUENCY * CAPACITANCE
    return Filter(ideal_array(UNIT_G1), ideal_array(UNIT_G2), capacitor, capacitor,
                  np.zeros(len(FREQUENCY), dtype=complex), np.ones(len(FREQUENCY), dtype=complex))


def ideal_f0(word):
    return (4 + word) * UNIT_G1 / (2 * math.pi * CAPACITANCE)


class UnitMap(unittest.TestCase):

    def test_binary_groups(self):
        print("model: word to unit map")
        self.assertEqual([units_on(word) for word in range(16)], list(range(16)))

    def test_swapped_bits(self):
        self.assertEqual(units_on(0b0010, SWAPPED), 4)
        self.assertEqual(units_on(0b0100, SWAPPED), 2)

    def test_word_out_of_range(self):
        with self.assertRaises(ModelError):
            units_on(16)


class KnownFilter(unittest.TestCase):

    def setUp(self):
        self.filter = ideal_filter()

    def test_f0_of_every_word(self):
        print("model: f0 of an ideal biquad")
        for word in range(16):
            self.assertAlmostEqual(self.filter.f0(word, 8) / ideal_f0(word), 1, places=6)

    def test_bandwidth_and_peak(self):
        print("model: bandwidth of an ideal biquad")
        for g2 in (0, 8, 15):
            width, peak = self.filter.bandwidth(9, g2)
            self.assertAlmostEqual(width / ((4 + g2) * UNIT_G2 / (2 * math.pi * CAPACITANCE)), 1, places=3)
            self.assertAlmostEqual(peak, 1, places=4)

    def test_stable_and_unstable(self):
        print("model: phase turn through the peak")
        self.assertTrue(self.filter.stable(9, 8))
        unstable = Filter(self.filter.gm1, ideal_array(-UNIT_G2), self.filter.node_a, self.filter.node_b,
                          self.filter.buffer_input, self.filter.buffer_gain)
        self.assertFalse(unstable.stable(9, 8))

    def test_steps_ideal(self):
        f0 = [self.filter.f0(word, 8) for word in range(16)]
        np.testing.assert_allclose(step_ratios(f0), np.ones(15), rtol=1e-6)

    def test_swapped_bits_give_a_step_of_minus_three(self):
        print("model: steps with bits 1 and 2 swapped")
        f0 = [self.filter.f0(word, 8, order1=SWAPPED) for word in range(16)]
        ratios = step_ratios(f0)
        self.assertAlmostEqual(ratios.min(), -3, places=4)
        self.assertAlmostEqual(ratios.max(), 3, places=4)

    def test_mismatch_of_one_unit(self):
        print("model: one unit of the two-unit group 10 % strong")
        scale = np.ones((2, 19))
        scale[1, 5] = 1.1
        f0 = self.filter.f0(0b0010, 8, scale_int=scale, scale_fb=scale)
        self.assertAlmostEqual(f0[0] / ideal_f0(2), 1, places=6)
        self.assertAlmostEqual(f0[1] / ideal_f0(2), 6.1 / 6, places=6)

        # the unit is off at a word without bit 1
        f0 = self.filter.f0(0b0100, 8, scale_int=scale, scale_fb=scale)
        self.assertAlmostEqual(f0[1] / f0[0], 1, places=6)

    def test_mismatch_needs_19_factors(self):
        with self.assertRaises(ModelError):
            self.filter.f0(3, 8, scale_int=np.ones((2, 18)), scale_fb=np.ones((2, 18)))

    def test_outside_the_record(self):
        with self.assertRaises(ModelError):
            self.filter.response(np.array([1e9]), 3, 8)


class KnownNoise(unittest.TestCase):

    def setUp(self):
        self.filter = ideal_filter()
        zero = np.zeros(len(FREQUENCY))
        self.quiet = {"gm1": (zero, zero), "gm2": (zero, zero), "node_a": zero, "node_b": zero,
                      "buffer_output": zero, "kelvin": 0.0}

    def test_source_resistance_at_f0(self):
        print("model: noise of the 100 ohm source at f0")
        noise = dict(self.quiet, kelvin=300.0)
        f0 = ideal_f0(9)
        density = self.filter.output_noise(np.array([f0]), 9, 8, noise)[0]
        self.assertAlmostEqual(density / math.sqrt(4 * 1.380649e-23 * 300 * 100), 1, places=4)

    def test_node_a_current_at_f0(self):
        print("model: noise current at node A, seen at f0 through the damping")
        current = np.full(len(FREQUENCY), 1e-12)
        noise = dict(self.quiet, node_a=current)
        f0 = ideal_f0(9)
        density = self.filter.output_noise(np.array([f0]), 9, 8, noise)[0]
        self.assertAlmostEqual(density * (12 * UNIT_G2) / 1e-12, 1, places=4)

    def test_array_noise_grows_with_its_units(self):
        print("model: g2 array noise, 4 units at 0000 and 19 at 1111")
        unit = 1e-13
        noise = dict(self.quiet, gm2=(np.full(len(FREQUENCY), 2 * unit), np.full(len(FREQUENCY), math.sqrt(19) * unit)))
        density = self.filter.output_noise(np.array([ideal_f0(9)]), 9, 0b0100, noise)[0]

        # input and damping arrays of 8 units each, over the damping of 8 units
        self.assertAlmostEqual(density / (4 * unit / (8 * UNIT_G2)), 1, places=4)


class BlockRecords(unittest.TestCase):

    def write(self, folder, skip=None):
        capacitor = 2j * math.pi * FREQUENCY * CAPACITANCE
        values = {"node_a": capacitor, "node_b": capacitor, "buffer_input": 0 * capacitor,
                  "buffer_gain": 1 + 0 * capacitor}
        for cell, unit in (("gm1", UNIT_G1), ("gm2", UNIT_G2)):
            for word, count in ((0, 4), (15, 19)):
                for parameter in ("y11", "y12", "y22"):
                    values[f"{cell}{word}_{parameter}"] = 0 * capacitor
                values[f"{cell}{word}_y21"] = -count * unit + 0 * capacitor
        for name, value in values.items():
            if name == skip:
                continue
            with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
                for f, v in zip(FREQUENCY, value):
                    handle.write(f" {f:.12e}\t{v.real:.12e}\t{v.imag:.12e}\n")

    def test_records_give_the_known_f0(self):
        print("model: block records of an ideal biquad")
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            model = blocks.load(folder)
            self.assertAlmostEqual(model.f0(5, 8) / ideal_f0(5), 1, places=6)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, skip="gm115_y21")
            with self.assertRaises(ModelError):
                blocks.load(folder)

    def test_garbled_record_fails(self):
        with self.assertRaises(ModelError):
            blocks.read_record(os.path.join(CASES, "model_garbled_record.txt"))

    def test_short_row_fails(self):
        with self.assertRaises(ModelError):
            blocks.read_record(os.path.join(CASES, "model_short_row.txt"))


class StepsRecord(unittest.TestCase):

    def test_histogram(self):
        from model import records
        edges, counts = records.read_histogram(os.path.join(CASES, "model_steps_known.txt"))
        np.testing.assert_allclose(edges, [0.96, 0.98, 1.00])
        self.assertEqual(list(counts), [2, 5, 3])

    def test_garbled_histogram_fails(self):
        from model import records
        with self.assertRaises(SystemExit):
            records.read_histogram(os.path.join(CASES, "model_steps_garbled.txt"))

    def test_missing_histogram_fails(self):
        from model import records
        with self.assertRaises(SystemExit):
            records.read_histogram(os.path.join(CASES, "model_short_row.txt"))


class Agreement(unittest.TestCase):

    def test_largest_error_either_way(self):
        print("model: largest f0 error")
        self.assertAlmostEqual(bench.largest_error_pct([10.0, 21.0], [10.0, 20.0]), 5.0)
        self.assertAlmostEqual(bench.largest_error_pct([9.0, 20.2], [10.0, 20.0]), 10.0)
        self.assertAlmostEqual(bench.largest_error_pct([10.2, 18.0], [10.0, 20.0]), 10.0)

    def test_mismatched_lengths_fail(self):
        with self.assertRaises(SystemExit):
            bench.largest_error_pct([1.0, 2.0], [1.0])

    def test_phase_zero_of_a_known_bandpass(self):
        print("model: phase zero of a sampled bandpass")
        for f0 in (15.789e6, 46.279e6, 72.136e6):
            frequency = np.geomspace(8e6, 160e6, 66)
            ratio = frequency / f0
            phase = np.angle(1j * ratio / 4 / (1 - ratio ** 2 + 1j * ratio / 4))
            self.assertAlmostEqual(bench.phase_zero(frequency, phase) / f0, 1, places=4)

    def test_rising_zero_is_not_taken(self):
        frequency = np.geomspace(8e6, 160e6, 66)
        ratio = frequency / 46e6
        phase = np.angle(1j * ratio / 4 / (1 - ratio ** 2 + 1j * ratio / 4))
        phase[:5] = -0.5 + np.arange(5) * 0.2
        self.assertAlmostEqual(bench.phase_zero(frequency, phase) / 46e6, 1, places=4)

    def test_no_phase_zero_fails(self):
        frequency = np.geomspace(8e6, 160e6, 66)
        with self.assertRaises(SystemExit):
            bench.phase_zero(frequency, np.full(66, 0.3))

    def test_phase_record(self):
        frequency = np.geomspace(8e6, 160e6, 66)
        ratio = frequency / 46.279e6
        phase = np.angle(1j * ratio / 4 / (1 - ratio ** 2 + 1j * ratio / 4))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "phase_8.txt")
            with open(path, "w") as handle:
                for f, value in zip(frequency, phase):
                    handle.write(f" {f:.10e}\t{value:.10e}\n")
            self.assertAlmostEqual(bench.phase_zero(*bench.read_phase(path)) / 46.279e6, 1, places=4)

    def test_garbled_phase_record_fails(self):
        with self.assertRaises(SystemExit):
            bench.read_phase(os.path.join(CASES, "model_garbled_phase.txt"))

    def test_missing_phase_record_fails(self):
        with self.assertRaises(SystemExit):
            bench.read_phase(os.path.join(CASES, "no_such_phase.txt"))

    def test_without_signoff_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(SystemExit):
                bench.environment()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


if __name__ == "__main__":
    unittest.main()
