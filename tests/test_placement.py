"""Tests of the placement check."""

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "placement.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import placement  # noqa: E402

# the slot map of layout/gm1.tcl, top row first
SLOTS = [
    ["d", "b3", "f", "b2", "f", "b3", "b3"],
    ["b3", "b2", "b1", "b0", "b1", "b2", "b3"],
    ["b3", "b3", "f", "b2", "f", "b3", "d"],
]
WIDTH = 28.0
HEIGHT = 86.0
EDGE = 8.0


def write_array(path, slots=SLOTS, drop=(), rename=None):
    """A stand-in for gm1.gds: boxes for cells, instances named as the script names them."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    cells = {}
    for name, width, height in [("gm1_unit", WIDTH, HEIGHT), ("gm1_dummy", WIDTH, HEIGHT),
                                ("gm1_edge_side", EDGE, HEIGHT), ("gm1_edge_top", WIDTH, EDGE),
                                ("gm1_edge_bottom", WIDTH, EDGE)]:
        cell = layout.create_cell(name)
        cell.shapes(layer).insert(db.DBox(0, 0, width, height))
        cells[name] = cell
    top = layout.create_cell("gm1")

    def place(cell, name, x, y):
        if name in drop:
            return
        name = (rename or {}).get(name, name)
        instance = top.insert(db.DCellInstArray(cells[cell].cell_index(), db.DTrans(x, y)))
        instance.set_property(61, name)

    rows = len(slots)
    count = {}
    for row, line in enumerate(slots):
        y = EDGE + (rows - 1 - row) * HEIGHT
        for column, group in enumerate(line):
            x = EDGE + column * WIDTH
            count[group] = count.get(group, 0) + 1
            if group == "d":
                place("gm1_dummy", f"xd{count[group]}", x, y)
            elif group == "f":
                place("gm1_unit", f"xf{count[group]}", x, y)
            else:
                place("gm1_unit", f"x{group}u{count[group]}", x, y)
        place("gm1_edge_side", f"xsl{row}", 0, y)
        place("gm1_edge_side", f"xsr{row}", EDGE + len(line) * WIDTH, y)
    for column in range(len(slots[0])):
        place("gm1_edge_bottom", f"xeb{column}", EDGE + column * WIDTH, 0)
        place("gm1_edge_top", f"xet{column}", EDGE + column * WIDTH, EDGE + rows * HEIGHT)
    layout.write(path)


def run(path):
    result = subprocess.run([sys.executable, TOOL, path], capture_output=True, text=True)
    return result.returncode, result.stdout


class Placement(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "gm1.gds")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_good_arrangement_passes(self):
        write_array(self.path)
        code, output = run(self.path)
        self.assertEqual(code, 0, output)
        self.assertIn("placement: PASS", output)

    def test_group_moved_off_the_centre_fails(self):
        # b0 and its left b1 neighbour exchanged, one slot apart
        moved = [line[:] for line in SLOTS]
        moved[1][2], moved[1][3] = "b0", "b1"
        write_array(self.path, moved)
        failures = placement.check(self.path)
        self.assertTrue(any("group b0" in failure for failure in failures), failures)
        self.assertTrue(any("group b1" in failure for failure in failures), failures)
        self.assertFalse(any("group b3" in failure for failure in failures), failures)

    def test_offset_is_measured_in_both_directions(self):
        # the same slip to the right gives the same offset with the other sign
        offsets = []
        for left, right in [(2, 3), (3, 4)]:
            moved = [line[:] for line in SLOTS]
            moved[1][left], moved[1][right] = moved[1][right], moved[1][left]
            write_array(self.path, moved)
            failures = [f for f in placement.check(self.path) if f.startswith("group b0")]
            self.assertEqual(len(failures), 1)
            offsets.append(float(failures[0].split()[4]))
        self.assertAlmostEqual(offsets[0], WIDTH, places=2)
        self.assertAlmostEqual(offsets[1], WIDTH, places=2)

    def test_unequal_groups_fail_in_either_order(self):
        # one b3 unit taken from each end in turn, the worst offset is that group's
        for column in (0, 6):
            moved = [line[:] for line in SLOTS]
            moved[1][column] = "d"
            write_array(self.path, moved)
            failures = placement.check(self.path)
            self.assertIn("group b3 has 7 units, not 8", failures)
            self.assertTrue(any(f.startswith("group b3 centroid") for f in failures), failures)

    def test_missing_edge_dummy_fails(self):
        for name, side in [("xsl1", "left"), ("xsr0", "right"), ("xeb3", "bottom"), ("xet6", "top")]:
            write_array(self.path, drop=(name,))
            failures = placement.check(self.path)
            self.assertEqual(failures, [f"the {side} edge of the array is not closed by dummies"])

    def test_unit_without_a_group_name_fails(self):
        write_array(self.path, rename={"xb2u1": "xunit9"})
        failures = placement.check(self.path)
        self.assertIn("unit instance 'xunit9' names no group", failures)
        self.assertIn("group b2 has 3 units, not 4", failures)

    def test_missing_gds_fails(self):
        code, output = run(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(code, 1)
        self.assertIn("placement: FAIL cannot read", output)

    def test_garbled_gds_fails(self):
        with open(self.path, "wb") as file:
            file.write(b"\x00\x06\x00\x02\x02\x58 not a stream of records")
        code, output = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("placement: FAIL cannot read", output)

    def test_truncated_gds_fails(self):
        write_array(self.path)
        with open(self.path, "rb") as file:
            data = file.read()
        with open(self.path, "wb") as file:
            file.write(data[: len(data) // 2])
        code, output = run(self.path)
        self.assertEqual(code, 1)
        self.assertIn("placement: FAIL", output)

    def test_wrong_top_cell_fails(self):
        write_array(self.path)
        with self.assertRaises(placement.PlacementError):
            placement.check(self.path, "gm2")


if __name__ == "__main__":
    unittest.main()
