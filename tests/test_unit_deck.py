"""Tests of the unit characterisation's readings."""

import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools", "unit"))
import unit  # noqa: E402


def single_pole(pole_hz, start=1e6, stop=1e10, points=50):
    rows = []
    decades = math.log10(stop / start)
    for index in range(int(decades * points) + 1):
        frequency = start * 10 ** (index / points)
        rows.append((frequency, 1 / complex(1, frequency / pole_hz)))
    return rows


class Pole(unittest.TestCase):
    def test_known_pole(self):
        found = unit.pole(single_pole(1.5e9))
        self.assertLess(abs(found / 1.5e9 - 1), 0.05)

    def test_factor_of_two_is_seen(self):
        low, high = unit.pole(single_pole(0.8e9)), unit.pole(single_pole(1.6e9))
        self.assertAlmostEqual(high / low, 2, delta=0.1)


class Interpolation(unittest.TestCase):
    def test_value_between_points(self):
        rows = [(1e6, complex(1, -1)), (1e8, complex(3, -3))]
        self.assertAlmostEqual(unit.at(rows, 1e7), complex(2, -2))

    def test_outside_the_record_fails(self):
        with self.assertRaises(SystemExit):
            unit.at([(1e6, 1), (1e7, 2)], 1e9)


class Records(unittest.TestCase):
    def test_reads_wrdata_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "g.txt")
            with open(path, "w") as handle:
                handle.write(" 1.0e6 4.0e-05 -1.0e-06\n 2.0e6 3.9e-05 -2.0e-06\n")
            rows = unit.read_complex(path)
            self.assertEqual(rows[1], (2e6, complex(3.9e-5, -2e-6)))

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "g.txt")
            with open(path, "w") as handle:
                handle.write("no numbers here\n")
            with self.assertRaises(SystemExit):
                unit.read_complex(path)

    def test_missing_record_fails(self):
        with self.assertRaises(OSError):
            unit.read_complex("/nonexistent/g.txt")


UNIT = """* unit
.subckt gm1_unit inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss
xmn1 fp vbn vss vss sg13_lv_nmos w=12u l=1u ng=5
xmn2 fn vbn vss vss sg13_lv_nmos w=12u l=1u ng=5
.ends gm1_unit
"""


class Wiring(unittest.TestCase):
    def test_loads_sit_inside_the_unit(self):
        lines = unit.with_wiring(UNIT, 5e-15).splitlines()
        ends = lines.index(".ends gm1_unit")
        self.assertEqual(lines[ends - 2], "xwirefp fp vss cparasitic c=5f")
        self.assertEqual(lines[ends - 1], "xwirefn fn vss cparasitic c=5f")

    def test_value_is_in_femtofarads(self):
        text = unit.with_wiring(UNIT, 2.5e-14)
        self.assertIn("c=25f", text)
        self.assertNotIn("c=5f", text)

    def test_unknown_node_fails(self):
        with self.assertRaises(SystemExit):
            unit.with_wiring(UNIT.replace(" fn ", " fx "), 5e-15)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(SystemExit):
            unit.with_wiring(UNIT, 5e-15, subckt="gm2_unit")

    def test_missing_ends_fails(self):
        with self.assertRaises(SystemExit):
            unit.with_wiring(UNIT.replace(".ends gm1_unit", ""), 5e-15)


if __name__ == "__main__":
    unittest.main()
