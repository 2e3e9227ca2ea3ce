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
START = 126.1e-9
STRETCH = 300e-9


def pulses(times, starts, widths):
    """Clock of 0 and 1 V with 0.2 ns edges, high for its width after each start."""
    level = numpy.zeros_like(times)
    for start, width in zip(starts, widths):
        level = numpy.maximum(level, numpy.clip(numpy.minimum(times - start, start + width + 0.2e-9 - times) / 0.2e-9, 0, 1))
    return level


def record(tau, final, held, stretch=STRETCH, folds=None):
    """One frame whose stage 1 amplifies from START, settling exponentially, in a PH1 stretched by stretch."""
    times = numpy.arange(0, 330e-9, STEP)
    ph1 = pulses(times, (1e-9, START - 0.1e-9), (60.3e-9, 60.3e-9 + stretch))
    ph2 = pulses(times, (63.5e-9,), (60.3e-9,))
    tg1 = pulses(times, (START + 0.4e-9,), (60.5e-9 + stretch,))
    residue = numpy.where(times >= START, final * (1 - numpy.exp(-(times - START) / tau)), 0.0)
    columns = [times, ph1, ph2, tg1, residue, numpy.full_like(times, held)]
    if folds is not None:
        fold = numpy.where((times >= START) & (times < START + folds), 0.0, 0.2)
        columns += [fold] * 4
    return numpy.column_stack(columns)


def expected_time(tau):
    """Settling time of final (1 - exp(-t/tau)) to 0.1 % of final."""
    return tau * math.log(1e3)


def write(folder, table, name):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        folds = " fold_p1 fold_p2 fold_n1 fold_n2" if table.shape[1] > 6 else ""
        stream.write(" time v(ph1) v(ph2) v(t1g) residue held" + folds + "\n")
        for row in table:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(*paths):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "settle.py"), *paths],
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values.setdefault(name, []).append(float(value))
    return done.returncode, values


class Settling(unittest.TestCase):
    def measure(self, *frames):
        with tempfile.TemporaryDirectory() as folder:
            return run(*(write(folder, record(*frame), f"settle_{index}.txt") for index, frame in enumerate(frames)))

    def test_known_time_constants(self):
        code, values = self.measure((5e-9, 0.45, 0.45), (2.5e-9, -0.45, -0.45))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["ts_ns"][1], expected_time(2.5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["residue_v"][0], 0.45, delta=1e-4)
        self.assertAlmostEqual(values["residue_v"][1], -0.45, delta=1e-4)

    def test_final_value_from_the_stretched_phase(self):
        # At 8 ns the phase end is still 0.05 % short, so a final value read there would give 52 ns, not 55 ns.
        code, values = self.measure((8e-9, 0.45, 0.45))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(8e-9) * 1e9, delta=0.1)

    def test_unsettled_phase_gives_the_whole_phase(self):
        _, values = self.measure((12e-9, 0.45, 0.45))
        self.assertGreater(values["ts_ns"][0], 60)

    def test_smaller_frame_beside_a_full_one(self):
        code, values = self.measure((5e-9, 0.30, 0.37), (5e-9, 0.45, 0.45))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["residue_v"][0], 0.30, delta=1e-4)

    def test_short_residues_fail(self):
        code, values = self.measure((5e-9, 0.43, 0.45), (5e-9, -0.43, -0.45))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(values["residue_v"][1], -0.43, delta=1e-4)

    def test_phase_not_stretched_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, record(5e-9, 0.45, 0.45, stretch=0), "settle_0.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_recovery_of_the_folding_nodes(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, record(5e-9, 0.45, 0.45, folds=12e-9), "settle_0.txt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["recovery_ns"][0], 12, delta=0.05)

    def test_frames_kept_in_order(self):
        _, values = self.measure((2.5e-9, -0.45, -0.43), (5e-9, 0.45, 0.43))
        self.assertAlmostEqual(values["ts_ns"][0], expected_time(2.5e-9) * 1e9, delta=0.1)
        self.assertAlmostEqual(values["ts_ns"][1], expected_time(5e-9) * 1e9, delta=0.1)

    def test_radix_from_the_largest_frames_of_each_sign(self):
        up, down = (2e-9, 1.8 * (0.43 - 0.2), 0.43), (2e-9, 1.8 * (-0.43 + 0.2), -0.43)
        near = (2e-9, 1.7 * (0.37 - 0.2), 0.37)
        _, values = self.measure(near, up, down)
        self.assertAlmostEqual(values["radix"][0], 1.8, delta=1e-3)
        _, values = self.measure(down, up, near)
        self.assertAlmostEqual(values["radix"][0], 1.8, delta=1e-3)

    def test_no_radix_from_one_polarity(self):
        _, values = self.measure((2e-9, 0.45, 0.43), (2e-9, 0.31, 0.37))
        self.assertNotIn("radix", values)

    def test_without_stage_one_window_fails(self):
        table = record(5e-9, 0.45, 0.43)
        table[:, 3] = 0
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, table, "settle_0.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, values = run(write(folder, record(5e-9, 0.45, 0.45), "settle_0.txt"),
                               os.path.join(folder, "settle_1.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})

    def test_garbled_record_fails(self):
        code, values = run(os.path.join(CASES, "settle_garbled.txt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
