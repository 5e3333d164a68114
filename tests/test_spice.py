"""Tests of the corner table read from the limits file."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import spice  # noqa: E402

TWO_CORNERS = """
[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "wcs"
hbt = "typ"

[[corner]]
name = "plain"
process = "tt"
vdd = 1.2
temp = 27
"""


def write(folder, text):
    path = os.path.join(folder, "limits.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class LockedCorners(unittest.TestCase):
    def test_every_locked_corner_is_read(self):
        self.assertEqual(set(spice.CORNERS), {"tt", "slow", "fast", "slow_bcs", "fast_wcs"})

    def test_slow_gives_its_libraries(self):
        lines = spice.corner_lines("slow")
        self.assertEqual(lines, [
            ".lib models/cornerMOSlv.lib mos_ss",
            ".lib models/cornerRES.lib res_wcs",
            ".lib models/cornerCAP.lib cap_wcs",
            ".lib models/cornerHBT.lib hbt_wcs",
            ".temp -40",
            ".param vdd=1.08",
        ])

    def test_crossed_corner_differs_in_passives_only(self):
        slow = spice.corner_lines("slow")
        crossed = spice.corner_lines("slow_bcs")
        changed = [(a, b) for a, b in zip(slow, crossed) if a != b]
        self.assertEqual([b for _, b in changed], [
            ".lib models/cornerRES.lib res_bcs",
            ".lib models/cornerCAP.lib cap_bcs",
            ".lib models/cornerHBT.lib hbt_bcs",
        ])

    def test_typical_passives_where_none_are_named(self):
        lines = spice.corner_lines("tt")
        self.assertIn(".lib models/cornerRES.lib res_typ", lines)
        self.assertIn(".temp 27", lines)
        self.assertIn(".param vdd=1.2", lines)

    def test_unknown_corner_fails(self):
        with self.assertRaises(spice.CornerError):
            spice.corner_lines("nokit_ss_hot")

    def test_seed_draws_mismatch_in_every_library(self):
        lines = spice.corner_lines("slow", seed=7)
        self.assertEqual(lines[0], ".option seed=7")
        self.assertEqual(lines[1:5], [
            ".lib models/cornerMOSlv.lib mos_ss_mismatch",
            ".lib models/cornerRES.lib res_wcs_mismatch",
            ".lib models/cornerCAP.lib cap_wcs_mismatch",
            ".lib models/cornerHBT.lib hbt_wcs_mismatch",
        ])

    def test_no_seed_draws_no_mismatch(self):
        text = "\n".join(spice.corner_lines("tt"))
        self.assertNotIn("mismatch", text)
        self.assertNotIn("seed", text)

    def test_bad_seed_fails(self):
        for seed in (0, -3, "1", 1.5):
            with self.assertRaises(spice.CornerError):
                spice.corner_lines("tt", seed=seed)


class LimitsFile(unittest.TestCase):
    def test_each_field_goes_to_its_own_library(self):
        with tempfile.TemporaryDirectory() as folder:
            corners = spice.read_corners(write(folder, TWO_CORNERS))
        lines = spice.corner_lines("cold", corners)
        self.assertIn(".lib models/cornerRES.lib res_bcs", lines)
        self.assertIn(".lib models/cornerCAP.lib cap_wcs", lines)
        self.assertIn(".lib models/cornerHBT.lib hbt_typ", lines)
        self.assertEqual(corners["plain"]["res"], "typ")

    def test_missing_file_fails(self):
        with self.assertRaises(spice.CornerError):
            spice.read_corners(os.path.join(HERE, "cases", "no_such_limits.toml"))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, '[[corner]\nname = "tt\nvdd = 1.2\n')
            with self.assertRaises(spice.CornerError):
                spice.read_corners(path)

    def test_file_without_corners_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, 'kind = "models"\n')
            with self.assertRaises(spice.CornerError):
                spice.read_corners(path)

    def test_corner_without_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
            with self.assertRaises(spice.CornerError):
                spice.read_corners(path)

    def test_unknown_passive_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, TWO_CORNERS.replace('res = "bcs"', 'res = "high"'))
            with self.assertRaises(spice.CornerError):
                spice.read_corners(path)


class Header(unittest.TestCase):
    def header_with(self, gm1, bias):
        saved = spice.GM1, spice.BIAS
        try:
            spice.GM1, spice.BIAS = gm1, bias
            return spice.header("tt")
        finally:
            spice.GM1, spice.BIAS = saved

    def test_missing_extracted_gm1_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bias = write(folder, "* stand-in for the extracted bias\n")
            with self.assertRaises(SystemExit):
                self.header_with(os.path.join(HERE, "cases", "no_such_gm1.spice"), bias)

    def test_missing_extracted_bias_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            gm1 = write(folder, "* stand-in for the extracted gm1\n")
            with self.assertRaises(SystemExit):
                self.header_with(gm1, os.path.join(HERE, "cases", "no_such_bias.spice"))

    def test_drawn_schematics_not_included(self):
        with tempfile.TemporaryDirectory() as folder:
            gm1 = os.path.join(folder, "gm1_stand_in.spice")
            bias = os.path.join(folder, "bias_stand_in.spice")
            for path in (gm1, bias):
                with open(path, "w") as handle:
                    handle.write("* stand-in for an extraction\n")
            text = self.header_with(gm1, bias)
        self.assertNotIn("cells/gm1.spice", text)
        self.assertNotIn("cells/gm1_unit.spice", text)
        self.assertNotIn("cells/bias.spice", text)
        self.assertIn(f".include {gm1}", text)
        self.assertIn(f".include {bias}", text)


class FreshFolder(unittest.TestCase):
    def test_old_output_is_removed(self):
        os.makedirs(spice.BUILD, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=spice.BUILD) as parent:
            folder = os.path.join(parent, "run")
            os.makedirs(folder)
            with open(os.path.join(folder, "wave.txt"), "w") as handle:
                handle.write("0 1\n")
            spice.fresh(folder)
            self.assertTrue(os.path.isdir(folder))
            self.assertEqual(os.listdir(folder), [])

    def test_folders_outside_build_are_refused(self):
        with tempfile.TemporaryDirectory() as outside:
            with open(os.path.join(outside, "keep.txt"), "w") as handle:
                handle.write("kept\n")
            for folder in (outside, spice.ROOT, spice.BUILD, os.path.join(spice.BUILD, "..", "runs")):
                with self.assertRaises(SystemExit):
                    spice.fresh(folder)
            self.assertTrue(os.path.isfile(os.path.join(outside, "keep.txt")))
            self.assertTrue(os.path.isdir(os.path.join(spice.ROOT, "runs")))


if __name__ == "__main__":
    unittest.main()
