"""Tests of the offset record."""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import offset_record  # noqa: E402


def write_samples(folder, texts):
    for number, text in enumerate(texts, 1):
        sample = os.path.join(folder, f"tt_sample_{number}")
        os.makedirs(sample)
        with open(os.path.join(sample, "run.log"), "w") as handle:
            handle.write(text)


class Statistics(unittest.TestCase):
    def test_known_sigma(self):
        # sample sigma of -2, 0, 2 is 2
        stats = offset_record.statistics([-2.0, 0.0, 2.0])
        self.assertAlmostEqual(stats["mean_mv"], 0.0)
        self.assertAlmostEqual(stats["sigma_mv"], 2.0)
        self.assertAlmostEqual(stats["three_sigma_mv"], 6.0)

    def test_factor_of_two_is_seen(self):
        small = offset_record.statistics([-2.0, 0.0, 2.0])["three_sigma_mv"]
        large = offset_record.statistics([-4.0, 0.0, 4.0])["three_sigma_mv"]
        self.assertAlmostEqual(large, 2 * small)

    def test_bound_follows_the_mean_either_way(self):
        positive = offset_record.statistics([3.0, 5.0, 7.0])
        negative = offset_record.statistics([-7.0, -5.0, -3.0])
        self.assertAlmostEqual(positive["three_sigma_mv"], 11.0)
        self.assertAlmostEqual(negative["three_sigma_mv"], 11.0)
        self.assertEqual(positive["greatest_mv"], 7.0)
        self.assertEqual(negative["least_mv"], -7.0)

    def test_counts_beyond_target_and_row(self):
        stats = offset_record.statistics([-16.0, -11.0, 0.0, 9.0, 12.0])
        self.assertEqual(stats["beyond_target"], 3)
        self.assertEqual(stats["beyond_row"], 1)

    def test_one_sample_fails(self):
        with self.assertRaises(offset_record.RecordError):
            offset_record.statistics([1.0])


class Collect(unittest.TestCase):
    def test_reads_samples_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["x\noffset_mv = 1.5\n", "offset_mv = -2.25\n"])
            self.assertEqual(offset_record.collect(folder, 2), [1.5, -2.25])

    def test_missing_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\n"])
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 2)

    def test_log_without_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\n", "transient stopped at 5e-08 s\n"])
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 2)

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\n", "offset_mv = 1.2.3\n"])
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 2)

    def test_nan_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\n", "offset_mv = nan\n"])
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 2)

    def test_node_a_is_read_apart_from_the_output(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\nnode_a_offset_mv = -7.25\n",
                                   "node_a_offset_mv = 12\noffset_mv = -2\n"])
            self.assertEqual(offset_record.collect(folder, 2), [1.5, -2.0])
            self.assertEqual(offset_record.collect(folder, 2, "node_a_offset_mv"), [-7.25, 12.0])

    def test_missing_node_a_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, ["offset_mv = 1.5\nnode_a_offset_mv = 3\n", "offset_mv = -2\n"])
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 2, "node_a_offset_mv")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "tt_sample_1"))
            with self.assertRaises(offset_record.RecordError):
                offset_record.collect(folder, 1)


if __name__ == "__main__":
    unittest.main()
