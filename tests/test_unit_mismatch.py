"""Tests of the mismatch masking of the unit offset tool."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools", "unit"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import mismatch  # noqa: E402

UNIT = """.subckt gm1_unit inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss
xm1 fn inp s1 vdd sg13_lv_pmos w=12u l=0.5u ng=2 ; pair
xmn1 fp vbn vss vss sg13_lv_nmos w=20u l=2u ng=4 ; sink
xrdeg s1 s2 vss rppd w=0.5u l=17u b=0
xcx1 inp fp cap_cmim w=1.75u l=1.75u
.ends gm1_unit
"""


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


class Masked(unittest.TestCase):
    def test_kept_group_keeps_its_mismatch(self):
        text = mismatch.masked(UNIT, ["sink"])
        self.assertNotIn("mm_ok=0", device(text, "xmn1"))
        self.assertTrue(device(text, "xm1").endswith("mm_ok=0"))
        self.assertTrue(device(text, "xrdeg").endswith("mm_ok=0"))

    def test_other_group_in_the_other_order(self):
        text = mismatch.masked(UNIT, ["pair"])
        self.assertNotIn("mm_ok=0", device(text, "xm1"))
        self.assertTrue(device(text, "xmn1").endswith("mm_ok=0"))

    def test_capacitor_untouched(self):
        self.assertNotIn("mm_ok", device(mismatch.masked(UNIT, ["pair"]), "xcx1"))

    def test_all_means_the_groups_in_the_unit(self):
        print("mismatch: 'all' keeps only the groups that the unit has")
        self.assertEqual(mismatch.present(UNIT), ["pair", "sink", "resistor"])
        self.assertNotIn("booster", mismatch.present(UNIT))
        text = mismatch.masked(UNIT, mismatch.present(UNIT))
        self.assertNotIn("mm_ok=0", device(text, "xm1"))
        self.assertNotIn("mm_ok=0", device(text, "xmn1"))

    def test_unit_without_devices_has_no_group(self):
        self.assertEqual(mismatch.present(".subckt gm1_unit a b\n.ends gm1_unit\n"), [])

    def test_group_missing_from_the_unit_fails(self):
        with self.assertRaises(SystemExit):
            mismatch.masked(UNIT, ["cascode"])

    def test_unknown_group_fails(self):
        with self.assertRaises(KeyError):
            mismatch.masked(UNIT, ["booster_typo"])


if __name__ == "__main__":
    unittest.main()
