"""Tests of the unit tails found in the extracted gm1."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "gm1_guesses.py")
CASE = os.path.join(HERE, "cases", "gm1_unit_tails.spice")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import gm1_guesses  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


class Tails(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.devices = gm1_guesses.transistors(handle.readlines())

    def test_both_tails_found_in_either_terminal_order(self):
        self.assertEqual(gm1_guesses.tails(self.devices), ["net_1", "net_2"])

    def test_load_and_cmfb_tail_left_out(self):
        found = gm1_guesses.tails(self.devices)
        self.assertNotIn("net_7", found)
        self.assertNotIn("xcm_ta", found)

    def test_count_other_than_38_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "guesses.spice")
            result = run(CASE, out, "xdut.xgint", "guess_tail1")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("found 2 unit tails", result.stdout + result.stderr)
            self.assertFalse(os.path.exists(out))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice"), "xdut.xgint", "guess_tail1")
            self.assertNotEqual(result.returncode, 0)

    def test_garbled_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(CASE, os.path.join(folder, "out.spice"), "xdut.xgint", "guess tail")
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
