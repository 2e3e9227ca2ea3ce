import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import pm  # noqa: E402
import spicewave as wave  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FREQUENCY = numpy.logspace(3, 10, 281)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def two_pole_margin(gain, first, second):
    """Crossover and phase margin of gain/((1 + s/p1)(1 + s/p2)), solved in closed form."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def write(folder, name, frequency, loop_gain):
    path = os.path.join(folder, f"loop_{name}.txt")
    with open(path, "w") as stream:
        stream.write(" frequency re im\n")
        for row in zip(frequency, loop_gain.real, loop_gain.imag):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def run(*paths):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "pm.py"), *paths],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, [float(line.split(" = ")[1]) for line in done.stdout.splitlines() if line.startswith("pm_deg = ")]


class Margin(unittest.TestCase):
    def test_two_pole_loop(self):
        crossing, expected = two_pole_margin(1000, 10e3, 10e6)
        found, at, first_db = pm.margin(FREQUENCY, two_pole(1000, 10e3, 10e6))
        self.assertAlmostEqual(found, expected, delta=0.3)
        self.assertAlmostEqual(at / crossing, 1, delta=0.01)
        self.assertAlmostEqual(first_db, 20 * math.log10(1000 / math.sqrt(1.01)), delta=0.01)

    def test_second_pole_closer(self):
        _, expected = two_pole_margin(1000, 10e3, 3e6)
        self.assertLess(expected, 40)
        self.assertAlmostEqual(pm.margin(FREQUENCY, two_pole(1000, 10e3, 3e6))[0], expected, delta=0.3)

    def test_positive_feedback_has_no_margin(self):
        self.assertLess(pm.margin(FREQUENCY, -two_pole(1000, 10e3, 10e6))[0], 0)

    def worst_of_two(self, early, late):
        """A loop that crosses unity gain three times, with the given phase at the first and the last crossing."""
        level = numpy.interp(numpy.log10(FREQUENCY), [3, 6, 6.5, 7, 10], [2, -0.2, 0.2, -0.2, -2])
        phase = numpy.interp(numpy.log10(FREQUENCY), [3, 6.3, 6.4, 10], [early, early, late, late])
        return pm.margin(FREQUENCY, 10 ** level * numpy.exp(1j * numpy.radians(phase)))[0]

    def test_worst_crossing_either_order(self):
        self.assertAlmostEqual(self.worst_of_two(-100, -140), 40, delta=0.5)
        self.assertAlmostEqual(self.worst_of_two(-140, -100), 40, delta=0.5)

    def test_gain_never_falls_below_one(self):
        with self.assertRaises(wave.WaveError):
            pm.margin(FREQUENCY[:100], two_pole(1000, 10e3, 10e6)[:100])


class Command(unittest.TestCase):
    def test_each_loop_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            wide = write(folder, "wide", FREQUENCY, two_pole(1000, 10e3, 10e6))
            narrow = write(folder, "narrow", FREQUENCY, two_pole(1000, 10e3, 3e6))
            code, values = run(wide, narrow)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values[0], two_pole_margin(1000, 10e3, 10e6)[1], delta=0.3)
        self.assertAlmostEqual(values[1], two_pole_margin(1000, 10e3, 3e6)[1], delta=0.3)

    def test_missing_loop_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(os.path.join(folder, "loop_stage1_amplify_cm.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, [])

    def test_garbled_loop_fails(self):
        code, values = run(os.path.join(CASES, "pm_garbled.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, [])

    def test_missing_folder_entry_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "stage1_amplify_cm", FREQUENCY, two_pole(1000, 10e3, 10e6))
            done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "pm.py")], capture_output=True, text=True,
                                  cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(done.returncode, 0)


class Saturation(unittest.TestCase):
    TABLE = ("* setting opamp device margin\n"
             "amplify xapa xm3 0.081\namplify xapa xm1 0.30\namplify xanb xm15 0.064\n"
             "reset xapa xm6 -0.012\nreset xana xm3 0.09\ncapture xapb xm14 0.12\n")

    def table(self, folder, text):
        path = os.path.join(folder, "saturation.txt")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_least_margin_of_each_setting(self):
        with tempfile.TemporaryDirectory() as folder:
            least = pm.saturation(self.table(folder, self.TABLE))
        self.assertEqual(least["amplify"], (0.064, "xanb", "xm15"))
        self.assertEqual(least["reset"], (-0.012, "xapa", "xm6"))
        self.assertEqual(least["capture"], (0.12, "xapb", "xm14"))

    def test_figure_printed_with_its_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            loop = write(folder, "wide", FREQUENCY, two_pole(1000, 10e3, 10e6))
            done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "pm.py"), loop,
                                   self.table(folder, self.TABLE)], capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("sat_margin_mv = -12.0", done.stdout)
        self.assertIn("reset: least saturation margin at rest -12.0 mV (xapa xm6)", done.stdout)

    def test_missing_setting_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.table(folder, self.TABLE.replace("capture xapb xm14 0.12\n", ""))
            with self.assertRaises(wave.WaveError):
                pm.saturation(path)

    def test_garbled_margin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bad in ("reset xana xm3 0.0x9\n", "reset xana xm3\n", "hold xana xm3 0.09\n", "reset xana xm3 nan\n"):
                path = self.table(folder, self.TABLE.replace("reset xana xm3 0.09\n", bad))
                with self.assertRaises(wave.WaveError):
                    pm.saturation(path)


if __name__ == "__main__":
    unittest.main()
