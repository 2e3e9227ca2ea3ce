import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

HALF = 62.5e-9
STEP = 0.02e-9


def pulses(times, starts, width):
    """Clock of 0 and 1 V with 0.2 ns edges, high for width after each start."""
    level = numpy.zeros_like(times)
    for start in starts:
        level = numpy.maximum(level, numpy.clip(numpy.minimum(times - start, start + width + 0.2e-9 - times) / 0.2e-9, 0, 1))
    return level


def record(taus, finals, held, extra=0):
    """Two frames whose stage 1 amplifies from 251 ns and 626 ns for 1 + extra half cycles, settling exponentially
    and reset to 0 in between."""
    times = numpy.arange(0, 830e-9, STEP)
    ph1 = pulses(times, numpy.arange(0, 7) * 2 * HALF + 1e-9, 60.3e-9)
    ph2 = pulses(times, numpy.arange(0, 7) * 2 * HALF + HALF + 1e-9, 60.3e-9)
    tg1 = pulses(times, [250e-9 - 0.5e-9, 625e-9 - 0.5e-9], (1 + extra) * HALF + 1.3e-9)
    residue = numpy.zeros_like(times)
    for start, tau, final in zip((251.1e-9, 626.1e-9), taus, finals):
        inside = (times >= start) & (times < start + (1 + extra) * HALF)
        residue[inside] = final * (1 - numpy.exp(-(times[inside] - start) / tau))
    hold = numpy.where(times < 400e-9, held[0], held[1])
    return times, numpy.column_stack([times, ph1, ph2, tg1, residue, hold])


def expected_time(tau):
    """Settling time of final (1 - exp(-t/tau)) to 0.1 % of final."""
    return tau * math.log(1e3)


def with_folds(table, cutoff):
    """The folding nodes at 0.2 V, pulled to 0 V for cutoff after each amplify start."""
    times = table[:, 0]
    fold = numpy.full_like(times, 0.2)
    for start in (251.1e-9, 626.1e-9):
        fold[(times >= start) & (times < start + cutoff)] = 0.0
    return numpy.column_stack([table] + [fold] * 4)


def write(folder, table, name="settle.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        folds = " fold_p1 fold_p2 fold_n1 fold_n2" if table.shape[1] > 6 else ""
        stream.write(" time v(ph1) v(ph2) v(tg1) residue held" + folds + "\n")
        for row in table:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(path, held_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "settle.py"), path, held_path],
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values.setdefault(name, []).append(float(value))
    return done.returncode, values


class Settling(unittest.TestCase):
    def measure(self, taus, finals, held, extra=2):
        with tempfile.TemporaryDirectory() as folder:
            return run(write(folder, record(taus, finals, held)[1]),
                       write(folder, record(taus, finals, held, extra)[1], "settle_held.txt"))

    def test_known_time_constants(self):
        code, values = self.measure((5e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["ts_ns"][1], expected_time(2.5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["residue_v"][0], 0.45, delta=1e-4)
        self.assertAlmostEqual(values["residue_v"][1], -0.45, delta=1e-4)

    def test_final_value_from_the_held_record(self):
        # At 8 ns the phase end is still 0.05 % short, so a final value read there would give 52 ns, not 55 ns.
        code, values = self.measure((8e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(8e-9) * 1e9, delta=0.1)

    def test_unsettled_phase_gives_the_whole_phase(self):
        _, values = self.measure((12e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45))
        self.assertGreater(values["ts_ns"][0], 60)

    def test_short_residue_fails(self):
        code, values = self.measure((5e-9, 2.5e-9), (0.45, -0.43), (0.45, -0.45))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(values["residue_v"][1], -0.43, delta=1e-4)

    def test_held_record_not_held_fails(self):
        code, values = self.measure((5e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45), extra=0)
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_recovery_of_the_folding_nodes(self):
        table = with_folds(record((5e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45))[1], 12e-9)
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, table),
                               write(folder, record((5e-9, 2.5e-9), (0.45, -0.45), (0.45, -0.45), 2)[1], "settle_held.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["recovery_ns"][0], 12, delta=0.05)
        self.assertAlmostEqual(values["recovery_ns"][1], 12, delta=0.05)

    def test_frames_kept_in_order(self):
        _, values = self.measure((2.5e-9, 5e-9), (-0.45, 0.45), (-0.43, 0.43))
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(2.5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["ts_ns"][1], expected_time(5e-9) * 1e9, delta=0.1)

    def test_radix_from_both_frames(self):
        _, values = self.measure((2e-9, 2e-9), (1.8 * (0.43 - 0.2), 1.8 * (-0.43 + 0.2)), (0.43, -0.43))
        self.assertAlmostEqual(values["radix"][0], 1.8, delta=1e-3)
        _, values = self.measure((2e-9, 2e-9), (1.8 * (-0.43 + 0.2), 1.8 * (0.43 - 0.2)), (-0.43, 0.43))
        self.assertAlmostEqual(values["radix"][0], 1.8, delta=1e-3)

    def test_no_radix_from_one_polarity(self):
        _, values = self.measure((2e-9, 2e-9), (0.45, 0.45), (0.43, 0.43))
        self.assertNotIn("radix", values)

    def test_without_stage_one_window_fails(self):
        table = record((5e-9, 5e-9), (0.45, -0.45), (0.43, -0.43))[1]
        table[:, 3] = 0
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, table), write(folder, table, "settle_held.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(os.path.join(folder, "settle.txt"), os.path.join(folder, "settle_held.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_garbled_record_fails(self):
        code, values = run(os.path.join(CASES, "settle_garbled.txt"), os.path.join(CASES, "settle_garbled.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
