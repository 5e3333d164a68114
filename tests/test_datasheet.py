"""Electrical table of the datasheet"""

import datetime
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


class Values(unittest.TestCase):

    def setUp(self):
        self.values = datasheet.read_values(os.path.join(CASES, "datasheet_values.csv"))

    def test_least_typical_greatest_either_way(self):
        print("datasheet: least, typical and greatest over the corners")
        self.assertEqual(datasheet.corner_figures(self.values, "f0_lowest", False), (2.0, 5.0, 9.0))
        self.assertEqual(datasheet.corner_figures(self.values, "f0_highest", False), (3.0, 6.0, 10.0))

    def test_tt_only_row(self):
        self.assertEqual(datasheet.corner_figures(self.values, "power", True), (3.5, 3.5, 3.5))

    def test_samples_either_way(self):
        print("datasheet: least and greatest over the samples")
        self.assertEqual(datasheet.sample_figures(self.values, "step_smallest"), (0.97, 0.99))
        self.assertEqual(datasheet.sample_figures(self.values, "output_offset"), (-12.0, 16.5))

    def test_three_sigma_band_either_way(self):
        print("datasheet: ends of the 3 sigma band in either order")
        band = "tt, 3sigma of 30 samples"
        self.assertEqual(datasheet.sample_figures({"output_offset": {band: [16.5, -12.0]}}, "output_offset"),
                         (-12.0, 16.5))
        with self.assertRaises(SystemExit):
            datasheet.sample_figures({"output_offset": {band: [16.5]}}, "output_offset")

    def test_two_values_at_a_corner_fail(self):
        values = {"thd": {corner: [-50.0] for corner in datasheet.CORNERS}}
        values["thd"]["fast"].append(-40.0)
        with self.assertRaises(SystemExit):
            datasheet.corner_figures(values, "thd", False)

    def test_table_names_its_run(self):
        figures = {"spec.step_smallest": 0.97, "spec.step_largest": 1.05, "spec.output_offset": 17.4}
        stamp = datetime.datetime(2026, 12, 24, 5, 0, tzinfo=datetime.timezone.utc)
        text = datasheet.table(self.values, figures, {"gm1": 71069.0, "bias": 7997.0}, stamp)
        self.assertIn("2026-12-24 05:00 UTC", text)
        self.assertIn("3 sigma 17.4", text)
        self.assertIn("71,069", text)
        self.assertIn("bias area", text)
        self.assertIn("7,997", text)

    def test_missing_statistic_fails(self):
        stamp = datetime.datetime(2026, 12, 24, 5, 0, tzinfo=datetime.timezone.utc)
        with self.assertRaises(SystemExit):
            datasheet.table(self.values, {"spec.step_smallest": 0.97}, {"gm1": 71069.0}, stamp)

    def test_missing_corner_fails(self):
        values = datasheet.read_values(os.path.join(CASES, "datasheet_values_no_thd_fast.csv"))
        with self.assertRaises(SystemExit):
            datasheet.corner_figures(values, "thd", False)

    def test_garbled_value_fails(self):
        with self.assertRaises(SystemExit):
            datasheet.read_values(os.path.join(CASES, "datasheet_values_garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            datasheet.read_values(os.path.join(CASES, "no_such_values.csv"))


if __name__ == "__main__":
    unittest.main()
