"""Tests of the buffer's admittance record."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import admittance  # noqa: E402
from model.biquad import Array, Filter, TwoPort  # noqa: E402

CASES = os.path.join(HERE, "cases")


def coupled(frequency, coupling=600e-15, resistance=1.5e6, gate=20e-15, conductance=0.0):
    """Differential admittance at node A and the gates' share, for a capacitor onto R, C and G at each gate.

    The gate's own conductance grows with the square of frequency, as a loaded follower's does, and
    is given at 50 MHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    gate_admittance = 1 / resistance + 1j * omega * gate + conductance * (frequency / 50e6) ** 2
    transfer = 1j * omega * coupling / (1j * omega * coupling + gate_admittance)
    side = 1 / (1 / (1j * omega * coupling) + 1 / gate_admittance)
    return side / 2, transfer


def write_complex(path, frequency, value):
    with open(path, "w") as handle:
        for f, v in zip(frequency, value):
            handle.write(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n")


class Coupling(unittest.TestCase):
    def test_known_corner(self):
        print("admittance: corner of a known coupling")
        frequency = np.geomspace(1e3, 30e6, 200)
        _, transfer = coupled(frequency)
        expected = 1 / (2 * math.pi * 1.5e6 * 620e-15)
        self.assertAlmostEqual(admittance.coupling_corner(frequency, transfer) / expected, 1, delta=0.01)

    def test_twice_the_resistance_halves_the_corner(self):
        frequency = np.geomspace(1e3, 30e6, 200)
        _, one = coupled(frequency)
        _, two = coupled(frequency, resistance=3e6)
        ratio = admittance.coupling_corner(frequency, one) / admittance.coupling_corner(frequency, two)
        self.assertAlmostEqual(ratio, 2, delta=0.02)

    def test_sweep_without_corner_fails(self):
        frequency = np.geomspace(1e6, 30e6, 50)
        _, transfer = coupled(frequency)
        with self.assertRaises(admittance.RecordError):
            admittance.coupling_corner(frequency, transfer)

    def test_loss_of_a_divider(self):
        # 600 fF onto 20 fF passes 30/31 of node A
        _, transfer = coupled([25e6], resistance=1e12)
        self.assertAlmostEqual(admittance.loss_db(transfer[0]), 20 * math.log10(31 / 30), delta=1e-4)


class Split(unittest.TestCase):
    def test_capacitors_and_resistance_come_back(self):
        print("admittance: coupling and gate capacitance from node A's admittance")
        y, t = coupled([50e6, 1e3], coupling=630e-15, resistance=1.55e6, gate=19e-15)
        coupling, gate, impedance = admittance.split(y[0], t[0], 50e6)
        self.assertAlmostEqual(coupling, 630e-15, delta=0.01e-15)
        self.assertAlmostEqual(gate, 19e-15, delta=0.01e-15)
        _, _, low = admittance.split(y[1], t[1], 1e3)
        self.assertAlmostEqual(low.real / 1.55e6, 1, delta=1e-3)

    def test_negative_conductance_stays_at_the_gate(self):
        y, t = coupled([50e6], conductance=-2e-6)
        _, _, impedance = admittance.split(y[0], t[0], 50e6)
        self.assertAlmostEqual((1 / impedance).real, 1 / 1.5e6 - 2e-6, delta=1e-9)


class Noise(unittest.TestCase):
    def test_two_resistors_at_room_temperature(self):
        # 1.55 Mohm on each gate at 300.15 K gives 160.3 nV/sqrt(Hz) a side, 226.7 differentially
        density = admittance.nyquist_density(1.55e6, 630e-15, 1e3, 300.15)
        self.assertAlmostEqual(density * 1e9, 226.7, delta=0.1)

    def test_coupling_capacitor_shunts_the_noise(self):
        low = admittance.nyquist_density(1.55e6, 630e-15, 1e3, 300.15)
        high = admittance.nyquist_density(1.55e6, 630e-15, 1.63e5, 300.15)
        self.assertAlmostEqual(high / low, 1 / math.sqrt(2), delta=0.01)

    def test_impedance_without_resistance_fails(self):
        with self.assertRaises(admittance.RecordError):
            admittance.nyquist_density(-1e6, 630e-15, 1e3, 300.15)


class Bandwidth(unittest.TestCase):
    def test_known_bandwidth(self):
        # -1.8 uS across 1.8 pF narrows the bandwidth by 0.159 MHz
        self.assertAlmostEqual(admittance.bandwidth_taken_mhz(-1.8e-6, 1.8e-12), 0.15915, delta=1e-4)

    def test_positive_conductance_widens(self):
        self.assertLess(admittance.bandwidth_taken_mhz(1e-6, 1.8e-12), 0)

    def test_no_capacitance_fails(self):
        with self.assertRaises(admittance.RecordError):
            admittance.bandwidth_taken_mhz(-1e-6, 0)


def figure(bandwidth, corner=0.2, loss=0.2, ratio=33, noise=227e-9):
    return {"bandwidth_mhz": bandwidth, "corner_mhz": corner, "loss_db": loss, "ratio": ratio,
            "noise": noise, "nyquist": 227e-9}


class Misses(unittest.TestCase):
    def test_spread_in_both_orders(self):
        print("admittance: spread of the bandwidth taken, both orders")
        for order in ((0.10, 0.16), (0.16, 0.10)):
            figures = {"tt": figure(order[0]), "slow": figure(order[1])}
            lines = admittance.misses(figures)
            self.assertEqual(len(lines), 1)
            self.assertIn("spreads by 0.0600 MHz", lines[0])
            least, greatest, width = admittance.spread({name: item["bandwidth_mhz"] for name, item in figures.items()})
            self.assertEqual(figures[least]["bandwidth_mhz"], 0.10)
            self.assertEqual(figures[greatest]["bandwidth_mhz"], 0.16)

    def test_bandwidth_beyond_either_side(self):
        self.assertEqual(len(admittance.misses({"tt": figure(0.21)})), 1)
        self.assertEqual(len(admittance.misses({"tt": figure(-0.21)})), 1)
        self.assertEqual(admittance.misses({"tt": figure(0.19)}), [])

    def test_corner_and_ratio_judged_at_locked_corners_only(self):
        self.assertEqual(len(admittance.misses({"fast": figure(0.1, corner=0.6, ratio=29)})), 2)
        self.assertEqual(admittance.misses({"fast vdd=1.08": figure(0.1, corner=0.6, ratio=29)}), [])

    def test_loss_and_missing_noise(self):
        self.assertEqual(len(admittance.misses({"slow vdd=1.32": figure(0.1, loss=0.31)})), 1)
        self.assertEqual(len(admittance.misses({"tt": figure(0.1, noise=1e-12)})), 1)


class NodeCapacitance(unittest.TestCase):
    def test_ports_add_and_transconductance_is_left_out(self):
        print("admittance: node A's capacitance from known block ports")
        frequency = np.array([10e6, 50e6, 100e6])
        s = 2j * np.pi * frequency

        def port(y11, y22, y21):
            return TwoPort(frequency, s * y11, s * 1e-15, y21 + s * 2e-15, s * y22)

        gm1 = Array(port(500e-15, 300e-15, 40e-6), port(500e-15, 300e-15, 760e-6))
        gm2 = Array(port(100e-15, 80e-15, 11e-6), port(100e-15, 80e-15, 220e-6))
        model = Filter(gm1, gm2, s * 660e-15, s * 700e-15, s * 9e-15, np.ones(3))
        # node A: 660 + 9 + GM_IN 80 + GM_DAMP 100 and 80 + GM_INT 500 + GM_FB 300 fF
        self.assertAlmostEqual(admittance.node_capacitance(model, 50e6) * 1e15, 1729, delta=0.01)


class Reading(unittest.TestCase):
    def test_dc_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dc.txt")
            with open(path, "w") as handle:
                handle.write("dc 0.793 0.407 0.465 0.328\n")
            dc = admittance.read_dc(path)
        self.assertEqual(dc, {"common": 0.793, "source": 0.407, "gate": 0.465, "vbuf": 0.328})

    def test_garbled_dc_record_fails(self):
        with self.assertRaises(admittance.RecordError):
            admittance.read_dc(os.path.join(CASES, "admittance_dc_garbled.txt"))

    def test_missing_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(admittance.RecordError):
                admittance.read_dc(os.path.join(folder, "dc.txt"))
            with self.assertRaises(admittance.RecordError):
                admittance.read_noise(os.path.join(folder, "gate_noise"))
            with self.assertRaises(admittance.RecordError):
                admittance.read_complex(os.path.join(folder, "admittance"))

    def test_garbled_records_fail(self):
        print("admittance: garbled noise and admittance records")
        with self.assertRaises(admittance.RecordError):
            admittance.read_noise(os.path.join(CASES, "admittance_noise_garbled.txt"))
        with self.assertRaises(admittance.RecordError):
            admittance.read_noise(os.path.join(CASES, "admittance_noise_zero.txt"))
        with self.assertRaises(admittance.RecordError):
            admittance.read_complex(os.path.join(CASES, "admittance_short_row.txt"))


class Measure(unittest.TestCase):
    def test_run_folder_of_a_known_network(self):
        print("admittance: figures of a run folder with a known network")
        low = np.geomspace(1e3, 30e6, 91)
        high = np.linspace(25e6, 110e6, 18)
        with tempfile.TemporaryDirectory() as folder:
            for name, grid in (("low", low), ("", high)):
                y, t = coupled(grid, coupling=630e-15, resistance=1.55e6, gate=19e-15, conductance=-2.5e-6)
                prefix = f"{name}_" if name else ""
                write_complex(os.path.join(folder, f"{prefix}admittance"), grid, y)
                write_complex(os.path.join(folder, f"{prefix}transfer"), grid, t)
            write_complex(os.path.join(folder, "gain"), high, 0.9 * t)
            with open(os.path.join(folder, "gate_noise"), "w") as handle:
                handle.write("1.000000e+03 2.267e-07\n1.000000e+04 2.26e-07\n")
            with open(os.path.join(folder, "dc.txt"), "w") as handle:
                handle.write("dc 0.793 0.407 0.465 0.328\n")
            result, rows = admittance.measure(folder, 300.15, 1.8e-12)

        # differential conductance at 50 MHz, about half of each gate's -1.85 uS
        y, t = coupled([50e6], coupling=630e-15, resistance=1.55e6, gate=19e-15, conductance=-2.5e-6)
        self.assertAlmostEqual(result["conductance_us"], y[0].real * 1e6, delta=1e-4)
        self.assertLess(result["conductance_us"], -0.8)
        self.assertAlmostEqual(result["bandwidth_mhz"], -y[0].real / (2 * math.pi * 1.8e-12) / 1e6, delta=1e-5)
        self.assertAlmostEqual(result["coupling_ff"], 630, delta=0.1)
        self.assertAlmostEqual(result["gate_ff"], 19, delta=0.01)
        self.assertAlmostEqual(result["ratio"], 630 / 19, delta=0.01)
        self.assertAlmostEqual(result["nyquist"] * 1e9, 226.7, delta=0.1)
        self.assertAlmostEqual(result["noise"] * 1e9, 226.7, delta=0.1)
        self.assertEqual(result["common"], 0.793)
        self.assertEqual(len(rows), 18)
        self.assertAlmostEqual(rows[0][0], 25.0)
        _, first = coupled([25e6], coupling=630e-15, resistance=1.55e6, gate=19e-15, conductance=-2.5e-6)
        self.assertAlmostEqual(rows[0][3], 0.9 * abs(first[0]), delta=1e-6)


if __name__ == "__main__":
    unittest.main()
