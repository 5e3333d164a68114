"""Tests of the buffer's offset run."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import admittance  # noqa: E402
import buffer_offset  # noqa: E402

CELL = os.path.join(HERE, "..", "cells", "buffer.spice")


class Offset(unittest.TestCase):
    def test_known_figure(self):
        print("buffer_offset: one figure read from a sample's log")
        log = "Doing analysis at TEMP = 27.000000\noffset_mv = -1.234567\nNote: done\n"
        self.assertAlmostEqual(buffer_offset.read_offset(log), -1.234567)

    def test_transient_fallback_fails(self):
        log = "Warning: Transient op started\noffset_mv = 0.5\n"
        with self.assertRaises(buffer_offset.OffsetError):
            buffer_offset.read_offset(log)

    def test_missing_twice_and_garbled_figures_fail(self):
        for log in ("no figure\n", "offset_mv = 0.5\noffset_mv = 0.6\n", "offset_mv = nothing\n"):
            with self.assertRaises(buffer_offset.OffsetError):
                buffer_offset.read_offset(log)

    def test_header_draws_mismatch_with_its_seed(self):
        text = buffer_offset.header("slow", 17)
        self.assertTrue(text.startswith(".option seed=17\n"))
        self.assertRegex(text, r"cornerMOSlv\.lib mos_ss_mismatch\n")
        self.assertRegex(text, r"cornerRES\.lib res_wcs_mismatch\n")
        self.assertIn(".temp -40", text)


class Variant(unittest.TestCase):
    def test_follower_and_coupling_sizes(self):
        print("buffer_offset: follower and coupling sizes of a variant cell")
        with open(CELL) as handle:
            text = admittance.variant(handle.read(), (30.0, 0.2, 6), 18.5)
        followers = [line for line in text.splitlines() if line.startswith(("xmfp", "xmfn"))]
        couplings = [line for line in text.splitlines() if line.startswith(("xccp", "xccn"))]
        self.assertEqual(len(followers), 2)
        for line in followers:
            self.assertIn("w=30u l=0.2u ng=6", line)
        for line in couplings:
            self.assertIn("w=18.5u l=18.5u", line)

    def test_cell_without_followers_fails(self):
        with self.assertRaises(admittance.RecordError):
            admittance.variant("xccp gp inp cap_cmim w=20u l=20u\n", (30.0, 0.2, 6))

    def test_garbled_sizes_fail(self):
        with self.assertRaises(Exception):
            admittance.sizes("30,0.2")
        self.assertEqual(admittance.sizes("40,0.15,8"), (40.0, 0.15, 8))


if __name__ == "__main__":
    unittest.main()
