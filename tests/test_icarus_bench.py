import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import icarus_bench  # noqa: E402


class FigureTest(unittest.TestCase):
    def test_last_line_wins(self):
        self.assertEqual(icarus_bench.figure("failures = 0\nFAIL late\nfailures = 12\n", "failures"), 12)

    def test_other_figure_is_not_taken(self):
        self.assertEqual(icarus_bench.figure("unknown_outputs = 3\nfailures = 0\n", "unknown_outputs"), 3)

    def test_missing(self):
        with self.assertRaises(icarus_bench.BenchError):
            icarus_bench.figure("FAIL one\nframes run: 10\n", "failures")

    def test_garbled(self):
        for text in ("failures = x\n", "failures = -1\n", "failures = \n", "failures = 2.5\n"):
            with self.assertRaises(icarus_bench.BenchError):
                icarus_bench.figure(text, "failures")


class RunTest(unittest.TestCase):
    def test_counts_from_simulation(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(icarus_bench.run("case", ["tests/cases/cal_figure.sv"], "failures", folder), 2)

    def test_figure_absent_from_simulation(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(icarus_bench.BenchError):
                icarus_bench.run("case", ["tests/cases/cal_figure.sv"], "unknown_outputs", folder)

    def test_missing_source(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(icarus_bench.BenchError):
                icarus_bench.run("case", ["tests/cases/no_such_bench.sv"], "failures", folder)

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "broken.sv")
            with open(broken, "w") as source:
                source.write("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
            with self.assertRaises(icarus_bench.BenchError):
                icarus_bench.run("broken", [broken], "failures", folder)

    def test_unknown_bench(self):
        self.assertEqual(icarus_bench.main(["icarus_bench.py", "nobench"]), 2)


if __name__ == "__main__":
    unittest.main()
