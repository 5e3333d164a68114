"""Tests of the logic bench runner."""

import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "tools", "logic_bench.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import logic_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")

FAKE_IVERILOG = """#!{python}
import sys
arguments = sys.argv[1:]
with open(arguments[arguments.index("-o") + 1], "w") as image:
    image.write(arguments[arguments.index("-s") + 1])
"""

FAKE_VVP = """#!{python}
import json, os, sys
with open(sys.argv[-1]) as image:
    top = image.read()
with open(json.loads(os.environ["FAKE_VVP_CASES"])[top]) as case:
    sys.stdout.write(case.read())
sys.exit(int(os.environ.get("FAKE_VVP_EXIT", "0")))
"""


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def has_figure(text):
    return any(line.startswith(("failures =", "unknown_outputs =")) for line in text.splitlines())


class Figures(unittest.TestCase):
    def test_known_answer(self):
        result = logic_bench.figures(case("logic_bench_known.txt"), case("logic_reset_known.txt"))
        self.assertEqual(result, {"failures": 4, "unknown_outputs": 12})

    def test_garbled_line_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_garbled.txt"), case("logic_reset_known.txt"))

    def test_missing_line_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_missing.txt"), case("logic_reset_known.txt"))

    def test_repeated_line_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_twice.txt"), case("logic_reset_known.txt"))

    def test_missing_unknown_outputs_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_known.txt"), case("logic_reset_no_unknown_line.txt"))


class Runner(unittest.TestCase):
    """The whole script, with stand-in tools on an otherwise empty PATH."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.tools = os.path.join(self.folder.name, "bin")
        os.mkdir(self.tools)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, name, text):
        path = os.path.join(self.tools, name)
        with open(path, "w") as handle:
            handle.write(text.format(python=sys.executable))
        os.chmod(path, 0o755)

    def run_script(self, bench_case, reset_case, exit_code=0, extra=()):
        environment = dict(os.environ)
        environment["PATH"] = self.tools
        environment["SIGNOFF_DIR"] = os.path.join(self.folder.name, "work")
        environment["FAKE_VVP_CASES"] = json.dumps({
            "tune_reg_tb": os.path.join(CASES, bench_case),
            "tune_reg_reset_tb": os.path.join(CASES, reset_case),
        })
        environment["FAKE_VVP_EXIT"] = str(exit_code)
        print(f"\n  running logic_bench.py on {bench_case} and {reset_case}", flush=True)
        return subprocess.run([sys.executable, SCRIPT, *extra], env=environment,
                              capture_output=True, text=True)

    def test_known_answer(self):
        self.fake("iverilog", FAKE_IVERILOG)
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_known.txt", "logic_reset_known.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        figure_lines = [line for line in result.stdout.splitlines() if "=" in line]
        self.assertEqual(figure_lines, ["failures = 4", "unknown_outputs = 12"])

    def test_garbled_line_gives_no_figure(self):
        self.fake("iverilog", FAKE_IVERILOG)
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_garbled.txt", "logic_reset_known.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(has_figure(result.stdout))

    def test_missing_line_gives_no_figure(self):
        self.fake("iverilog", FAKE_IVERILOG)
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_known.txt", "logic_reset_no_unknown_line.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(has_figure(result.stdout))

    def test_crashed_bench_gives_no_figure(self):
        self.fake("iverilog", FAKE_IVERILOG)
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_known.txt", "logic_reset_known.txt", exit_code=1)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(has_figure(result.stdout))

    def test_missing_iverilog_fails(self):
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_known.txt", "logic_reset_known.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog", result.stderr)
        self.assertFalse(has_figure(result.stdout))

    def test_failed_compile_fails(self):
        self.fake("iverilog", "#!{python}\nimport sys\nprint('syntax error')\nsys.exit(2)\n")
        self.fake("vvp", FAKE_VVP)
        result = self.run_script("logic_bench_known.txt", "logic_reset_known.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(has_figure(result.stdout))


class UnknownOutput(unittest.TestCase):
    """The reset test in Icarus against a tune_reg whose g2 has no reset."""

    def test_output_without_reset_is_counted(self):
        with open(os.path.join(ROOT, "rtl", "tune_reg.sv")) as handle:
            source = handle.read()
        reset_line = "            g2 <= 4'b1000;\n"
        self.assertIn(reset_line, source)
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "tune_reg.sv")
            with open(broken, "w") as handle:
                handle.write(source.replace(reset_line, ""))
            environment = dict(os.environ, SIGNOFF_DIR=os.path.join(folder, "work"))
            print("\n  running logic_bench.py on tune_reg with g2 left out of reset", flush=True)
            result = subprocess.run([sys.executable, SCRIPT, "--rtl", broken], env=environment,
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        unknown = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs =")]
        self.assertEqual(len(unknown), 1)
        self.assertGreater(int(unknown[0].split("=")[1]), 0)


if __name__ == "__main__":
    unittest.main()
