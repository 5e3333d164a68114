"""Tests of the synthesised netlist converter."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import top_netlist  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def read(path):
    with open(path) as handle:
        return handle.read()


def convert(netlist, kit="top_kit.spice", state=False):
    """Run the converter on a case and return its SPICE and state text."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "pair.spice")
        argv = [case(netlist), case(kit), out, "--top", "pair"]
        if state:
            argv += ["--liberty", case("top_cells.lib"), "--state", os.path.join(folder, "state.spice"),
                     "--instance", "xdut.xreg", "--word", "q=qw", "--word", "d=qw", "--tie", "clk=0",
                     "--reset", "rst_n=resetting", "--keep", "holding"]
        with contextlib.redirect_stdout(io.StringIO()):
            top_netlist.main(argv)
        texts = [read(out)]
        if state:
            texts.append(read(os.path.join(folder, "state.spice")))
    return texts


def body(text):
    """Text without the title line, which names the input path."""
    return text.split("\n", 1)[1]


class KnownNetlist(unittest.TestCase):
    def test_converts_exactly(self):
        spice, = convert("top_known.json")
        self.assertEqual(body(spice), body(read(case("top_known.spice"))))

    def test_kit_pin_order(self):
        spice, = convert("top_known.json")
        self.assertIn("x4 n10 n9 d1 vdd vss lib_nand2\n", spice)
        self.assertIn("x2 n8 clk rst_n stage vdd vss lib_dffr\n", spice)

    def test_bus_bits_in_order(self):
        spice, = convert("top_known.json")
        self.assertIn(".subckt pair clk rst_n d0 d1 q0 q1 vdd vss\n", spice)

    def test_only_used_cells_copied(self):
        spice, = convert("top_known.json")
        self.assertNotIn("lib_unused", spice)
        self.assertEqual(spice.count(".subckt lib_inv "), 1)

    def test_nodesets(self):
        _, state = convert("top_known.json", state=True)
        self.assertEqual(body(state), body(read(case("top_known_state.spice"))))

    def test_inverted_flop_polarity(self):
        _, state = convert("top_known.json", state=True)
        self.assertIn("v(xdut.xreg.x2.s)={resetting*(0.05)+(1-resetting)*(0.05+(vdd-0.1)*(1-bit(qw,0)))}", state)
        self.assertIn("v(xdut.xreg.x6.s)={resetting*(0.05)+(1-resetting)*(0.05+(vdd-0.1)*bit(qw,1))}", state)

    def test_keeper_at_held_word(self):
        _, state = convert("top_known.json", state=True)
        self.assertIn("bkeep_x2_s xdut.xreg.x2.s 0 i=holding*(v(xdut.xreg.x2.s)-vdd*(1-bit(qw,0)))/5000\n", state)

    def test_tie_cell_level(self):
        _, state = convert("top_known.json", state=True)
        self.assertIn(".nodeset v(xdut.xreg.n9)={vdd-0.05}\n", state)


class Functions(unittest.TestCase):
    def test_mux(self):
        for select, low, high, want in ((0, 0, 1, 0), (0, 1, 0, 1), (1, 0, 1, 1), (1, 1, 0, 0)):
            values = dict(S=select, A0=low, A1=high)
            self.assertEqual(top_netlist.evaluate("(!S*A0)+(S*A1)", values), want)

    def test_operators(self):
        self.assertEqual(top_netlist.evaluate("!(A+!B_N)", dict(A=0, B_N=1)), 1)
        self.assertEqual(top_netlist.evaluate("(A^B)", dict(A=1, B=1)), 0)
        self.assertEqual(top_netlist.evaluate("A B'", dict(A=1, B=0)), 1)

    def test_unknown_pin(self):
        with self.assertRaisesRegex(top_netlist.NetlistError, "names C"):
            top_netlist.evaluate("A&C", dict(A=1))

    def test_unbalanced(self):
        with self.assertRaisesRegex(top_netlist.NetlistError, "unbalanced"):
            top_netlist.evaluate("!(A&B", dict(A=1, B=1))


class BusNames(unittest.TestCase):
    def test_index_after_letter(self):
        self.assertEqual(top_netlist.bit_name("g1_in", 2, 4), "g1_in2")

    def test_index_after_digit(self):
        self.assertEqual(top_netlist.bit_name("g1", 2, 4), "g1_2")

    def test_split_bit(self):
        self.assertEqual(top_netlist.spice_name("g2[3]"), "g2_3")


class BadInput(unittest.TestCase):
    def fails(self, netlist, message, kit="top_kit.spice", state=False):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as raised:
                convert(netlist, kit, state)
        self.assertIn(message, str(raised.exception))
        self.assertNotEqual(raised.exception.code, 0)

    def test_missing_netlist(self):
        self.fails("top_missing.json", "cannot read Yosys netlist")

    def test_garbled_netlist(self):
        self.fails("top_garbled.json", "not a JSON netlist")

    def test_missing_kit(self):
        self.fails("top_known.json", "cannot read kit netlist", kit="top_missing.spice")

    def test_kit_without_subcircuits(self):
        self.fails("top_known.json", "no subcircuits", kit="top_cells.lib")

    def test_cell_not_in_kit(self):
        self.fails("top_foreign_cell.json", "lib_nor2 is not in the kit")

    def test_constant_without_tie_cell(self):
        self.fails("top_constant.json", "constant 1 on a cell pin")

    def test_output_not_from_a_flop(self):
        self.fails("top_unstored.json", "output q0 is not driven by a flop", state=True)

    def test_input_without_level(self):
        with tempfile.TemporaryDirectory() as folder:
            argv = [case("top_known.json"), case("top_kit.spice"), os.path.join(folder, "pair.spice"),
                    "--top", "pair", "--liberty", case("top_cells.lib"), "--state", os.path.join(folder, "state"),
                    "--word", "q=qw", "--word", "d=qw", "--reset", "rst_n=resetting"]
            with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaisesRegex(SystemExit, "input clk has no word, level or reset"):
                    top_netlist.main(argv)

    def test_wrong_top(self):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaisesRegex(SystemExit, "no module tune_reg"):
                top_netlist.main([case("top_known.json"), case("top_kit.spice"), os.devnull])


if __name__ == "__main__":
    unittest.main()
