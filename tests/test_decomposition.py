"""Decomposition of the loop's phase and its bench figures"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import admittance  # noqa: E402
import decomposition  # noqa: E402
import loop_benches  # noqa: E402
from model import blocks, records  # noqa: E402
from model.biquad import ModelError  # noqa: E402
from test_loop import FREQUENCY, LAG, known_filter  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = os.path.join(CASES, "loop_benches")


class Conditions(unittest.TestCase):

    def test_locked_corner_at_its_own_supply(self):
        print("loop_benches: a bench's conditions by corner")
        self.assertEqual(loop_benches.named("slow vdd=1.08", admittance.CORNERS), "slow")
        self.assertEqual(loop_benches.named("slow_bcs temp=-40 vdd=1.08", admittance.CORNERS), "slow_bcs")

    def test_crossings(self):
        self.assertEqual(loop_benches.named("fast temp=-40 vdd=1.32", admittance.CORNERS), "fast temp=-40")
        self.assertEqual(loop_benches.named("fast vdd=1.08", admittance.CORNERS), "fast vdd=1.08")
        self.assertEqual(loop_benches.named("slow temp=85 vdd=1.08", admittance.CORNERS), "slow temp=85")

    def test_other_conditions_are_none(self):
        self.assertIsNone(loop_benches.named("fast temp=-40 vdd=1.08", admittance.CORNERS))
        self.assertIsNone(loop_benches.named("tt temp=-40 vdd=1.2", admittance.CORNERS))

    def test_unknown_corner_fails(self):
        with self.assertRaises(loop_benches.BenchError):
            loop_benches.named("typical vdd=1.2", admittance.CORNERS)

    def test_garbled_setting_fails(self):
        with self.assertRaises(loop_benches.BenchError):
            loop_benches.named("fast vdd=high", admittance.CORNERS)
        with self.assertRaises(loop_benches.BenchError):
            loop_benches.named("fast res=bcs", admittance.CORNERS)

    def test_figures_by_row(self):
        self.assertEqual(loop_benches.figure_of("loop_stability_fast_cold"), "decay_ratio")
        self.assertEqual(loop_benches.figure_of("bandwidth_narrowest_slow_hot"), "narrowest")
        self.assertEqual(loop_benches.figure_of("bandwidth_widest"), "widest")
        self.assertIsNone(loop_benches.figure_of("thd"))


class BenchFigures(unittest.TestCase):

    def paths(self, *names):
        return [os.path.join(BENCHES, name, "spec", "values.csv") for name in names]

    def test_known_runs(self):
        print("loop_benches: figures of two runs")
        found = loop_benches.collect(self.paths("a", "b"), admittance.CORNERS)
        self.assertEqual(found[("fast", "decay_ratio")][0], 0.5512)
        self.assertEqual(found[("fast temp=-40", "decay_ratio")][0], 0.8922)
        self.assertEqual(found[("slow", "narrowest")][0], 5.012)
        self.assertEqual(found[("slow", "widest")][0], 18.2)
        self.assertEqual(found[("slow temp=85", "narrowest")][0], 6.97)
        self.assertNotIn(("slow", "decay_ratio"), found)
        self.assertEqual(len(found), 5)

    def test_runs_that_disagree_fail(self):
        for order in (("a", "clash"), ("clash", "a")):
            with self.assertRaises(loop_benches.BenchError):
                loop_benches.collect(self.paths(*order), admittance.CORNERS)

    def test_garbled_value_fails(self):
        with self.assertRaises(loop_benches.BenchError):
            loop_benches.collect(self.paths("garbled"), admittance.CORNERS)

    def test_missing_run_fails(self):
        with self.assertRaises(loop_benches.BenchError):
            loop_benches.collect(self.paths("a", "none"), admittance.CORNERS)

    def test_record(self):
        found = loop_benches.read(os.path.join(CASES, "loop_benches_record.csv"))
        self.assertEqual(found[("fast temp=-40", "decay_ratio")][0], 0.8922)
        self.assertEqual(found[("slow", "narrowest")][0], 5.012)

    def test_bad_records_fail(self):
        for name in ("loop_benches_record_garbled.csv", "loop_benches_record_figure.csv",
                     "loop_benches_record_foreign.csv", "loop_benches_record_none.csv",
                     "loop_benches_record_twice.csv"):
            with self.assertRaises(loop_benches.BenchError, msg=name):
                loop_benches.read(os.path.join(CASES, name))

    def test_bench_columns_in_megahertz(self):
        figures = decomposition.benches(os.path.join(CASES, "loop_benches_record.csv"), ["fast", "slow"])
        self.assertEqual(figures["slow"]["narrowest_bench"], 5.012e6)
        self.assertEqual(figures["fast"]["decay_bench"], 0.5512)
        self.assertIsNone(figures["slow"]["decay_bench"])
        self.assertEqual(decomposition.text("decay_bench", None), "not run")

    def test_map_names_its_bench_runs(self):
        bench = loop_benches.read(os.path.join(CASES, "loop_benches_record.csv"))
        rows = [{"corner": "fast temp=-40", "bench": 0.8922}, {"corner": "fast", "bench": 0.5512},
                {"corner": "tt", "bench": None}]
        self.assertEqual(records.bench_span(rows, bench), ", runs of 2026-12-25 02:36 UTC to 2026-12-25 02:36 UTC")
        self.assertEqual(records.bench_span(rows[2:], bench), ", none set beside the model")

    def test_bench_runs_first_and_last(self):
        print("decomposition: first and last bench run of the corners compared")
        path = os.path.join(CASES, "loop_benches_record.csv")
        self.assertEqual(decomposition.benches(path, ["fast", "slow"])["runs"],
                         ("2026-12-25 02:36 UTC", "2026-12-25 02:40 UTC"))
        self.assertEqual(decomposition.benches(path, ["slow"])["runs"], ("2026-12-25 02:40 UTC",) * 2)
        self.assertIsNone(decomposition.benches(path, ["tt"])["runs"])


class AdmittanceRecord(unittest.TestCase):

    def test_known_record(self):
        print("admittance: reading the record")
        corners, run = admittance.read(os.path.join(CASES, "admittance_record.csv"))
        self.assertEqual(sorted(corners), ["slow", "tt"])
        frequency, conductance, capacitance = corners["tt"]
        self.assertEqual(len(frequency), 18)
        self.assertAlmostEqual(frequency[5], 50e6)
        self.assertAlmostEqual(conductance[5], -1.351e-6, delta=0.002e-6)
        self.assertAlmostEqual(capacitance[0], 7.533e-15)
        self.assertTrue(run.startswith("2026-12-25 00:36 UTC"))

    def test_bad_records_fail(self):
        for name in ("admittance_record_garbled.csv", "admittance_record_short.csv",
                     "admittance_record_foreign.csv", "admittance_record_none.csv"):
            with self.assertRaises(admittance.RecordError, msg=name):
                admittance.read(os.path.join(CASES, name))


class Split(unittest.TestCase):

    def setUp(self):
        self.model = known_filter()
        self.fold = (FREQUENCY, 2.0 * np.exp(-1j * 0.05 * FREQUENCY / 50e6))
        own = -40e-6 * np.exp(-1j * 0.09 * FREQUENCY / 50e6)
        self.unit = (FREQUENCY, self.model.gm1.low.y[2] + own)

    def test_pair_is_the_rest_of_the_bit_0_unit(self):
        print("decomposition: unit lag split at the folding node")
        terms = decomposition.split(self.model, self.fold, self.unit, 15, 0)
        self.assertAlmostEqual(terms["bit0_lag"], 0.09, places=5)
        self.assertAlmostEqual(terms["fold_lag"], 0.05, places=5)
        self.assertAlmostEqual(terms["pair_lag"], 0.04, places=5)
        self.assertAlmostEqual(terms["unit_lag"], LAG, places=5)
        self.assertLessEqual(terms["loss_a_least"], terms["loss_a"])
        self.assertGreaterEqual(terms["loss_a_greatest"], terms["loss_a"])

    def test_fold_without_transfer_fails(self):
        with self.assertRaises(decomposition.DecompositionError):
            decomposition.split(self.model, (FREQUENCY, np.zeros(len(FREQUENCY), dtype=complex)), self.unit, 15, 0)

    def test_unit_on_other_frequencies_fails(self):
        with self.assertRaises(decomposition.DecompositionError):
            decomposition.split(self.model, self.fold, (FREQUENCY[::2], self.unit[1][::2]), 15, 0)

    def test_two_folding_nodes_are_named(self):
        self.assertEqual(decomposition.nets("a.fn,a.fp"), ("a.fn", "a.fp"))
        with self.assertRaises(Exception):
            decomposition.nets("a.fn")

    def test_fold_record_not_real_fails(self):
        with self.assertRaises(decomposition.DecompositionError):
            decomposition.split(self.model, (FREQUENCY, 1j * FREQUENCY), self.unit, 15, 0)


class Dominant(unittest.TestCase):

    def rows(self, fold, lead):
        base = {"fold_lag": 0.060, "pair_lag": 0.017, "lead": 0.065, "reverse": 0.004, "buffer_lag": 0.002}
        other = dict(base, fold_lag=base["fold_lag"] + fold, lead=base["lead"] + lead)
        return {"tt": base, "slow_bcs": other}

    def test_larger_change_wins_either_way(self):
        print("decomposition: term that moves the net phase most")
        rows = self.rows(0.004, -0.010)
        decomposition.dominant(rows)
        self.assertEqual(rows["slow_bcs"]["dominant"], "rppd lead -10.0")
        rows = self.rows(0.010, -0.004)
        decomposition.dominant(rows)
        self.assertEqual(rows["slow_bcs"]["dominant"], "folding node -10.0")
        self.assertEqual(rows["tt"]["dominant"], "none")

    def test_lag_falling_moves_the_net_up(self):
        rows = self.rows(-0.008, 0.001)
        decomposition.dominant(rows)
        self.assertEqual(rows["slow_bcs"]["dominant"], "folding node +8.0")

    def test_without_tt_fails(self):
        rows = self.rows(0.001, 0.001)
        del rows["tt"]
        with self.assertRaises(decomposition.DecompositionError):
            decomposition.dominant(rows)


class FoldDeck(unittest.TestCase):

    def test_injection_at_named_nets(self):
        print("blocks: folding-node deck")
        text = blocks.fold_deck("header.spice", "cells.spice", ROOT)
        self.assertIn("gm1 at word 0001", text)
        self.assertIn("rfold1 fold1 xfold.xunits_xb0u1_fn 1e-3", text)
        self.assertIn("rfold2 fold2 xfold.xunits_xb0u1_fp 1e-3", text)
        self.assertIn("ifold2 0 fold2 dc 0 ac {-acf}", text)

    def test_missing_net_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "gm1.spice")
            with open(path, "w") as handle:
                handle.write("X25 vss vbn xunits_xb0u1_fp vss sg13_lv_nmos w=2e-05 l=2u\n")
            with self.assertRaises(ModelError):
                blocks.nets_present(path, blocks.FOLD_NETS)
            with open(path, "a") as handle:
                handle.write("X26 xunits_xb0u1_fn vbcn outn vss sg13_lv_nmos w=4e-06 l=0.15u\n")
            blocks.nets_present(path, blocks.FOLD_NETS)

    def test_missing_netlist_fails(self):
        with self.assertRaises(ModelError):
            blocks.nets_present(os.path.join(CASES, "no_gm1.spice"), blocks.FOLD_NETS)


if __name__ == "__main__":
    unittest.main()
