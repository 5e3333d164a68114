"""Tests of the finger merge of an extracted netlist."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "merge_fingers.py")
CASE = os.path.join(HERE, "cases", "fingers.spice")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X") and "sg13_lv" in line:
            fields = line.split()
            found[fields[0]] = dict(nets=fields[1:5], **dict(item.split("=") for item in fields[6:]))
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines = handle.readlines()

    def test_fingers_become_one_device(self):
        merged, fingers, count = merge_fingers.merge(self.lines)
        self.assertEqual((fingers, count), (4, 2))
        found = devices(merged)
        self.assertEqual(found["X0"]["ng"], "3")
        self.assertAlmostEqual(float(found["X0"]["w"]), 6e-6)

    def test_area_follows_the_net(self):
        # X1 is drawn with drain and source exchanged, so its 3p of drain area lies on net s
        found = devices(merge_fingers.merge(self.lines)[0])
        pair = found["X0"]
        self.assertEqual(pair["nets"][0], "d")
        self.assertAlmostEqual(float(pair["ad"]), 1e-12 + 1e-12 + 1e-12)
        self.assertAlmostEqual(float(pair["as"]), 2e-12 + 3e-12 + 2e-12)

    def test_other_lines_kept(self):
        merged = merge_fingers.merge(self.lines)[0]
        self.assertIn("X4 d a cap_cmim l=1.75u w=1.75u", merged)
        self.assertIn("C0 d vss 1.5f", merged)
        self.assertIn(".ends pair", merged)

    def test_shorted_dummy_keeps_its_area(self):
        dummy = devices(merge_fingers.merge(self.lines)[0])["X3"]
        self.assertAlmostEqual(float(dummy["ad"]) + float(dummy["as"]), 2 * 0.6e-12)

    def test_scale_suffixes(self):
        self.assertAlmostEqual(merge_fingers.number("1.04895n"), 1.04895e-9)
        self.assertAlmostEqual(merge_fingers.number("8.28508m"), 8.28508e-3)
        self.assertAlmostEqual(merge_fingers.number("2meg"), 2e6)
        with self.assertRaises(SystemExit):
            merge_fingers.number("1.2x")

    def test_garbled_parameter_fails(self):
        lines = [".subckt a d g s b\n", "X0 d g s b sg13_lv_nmos w=1u l=0.13u garbled\n", ".ends a\n"]
        with self.assertRaises(SystemExit):
            merge_fingers.merge(lines)

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, TOOL, os.path.join(folder, "none.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))

    def test_netlist_without_transistors_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "empty.spice")
            with open(source, "w") as handle:
                handle.write(".subckt a b\nC0 a b 1f\n.ends a\n")
            result = subprocess.run([sys.executable, TOOL, source, os.path.join(folder, "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
