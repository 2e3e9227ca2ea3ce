import math
import os
import subprocess
import sys
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import thd  # noqa: E402
import spicewave as wave  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def run(path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "thd.py"), path],
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return done.returncode, values


class Distortion(unittest.TestCase):
    def samples(self, second, third):
        angle = 2 * math.pi * numpy.arange(20) / 20 + 0.7
        return 0.4 * numpy.sin(angle) + second * numpy.sin(2 * angle) + third * numpy.cos(3 * angle)

    def test_known_harmonics(self):
        total, second, third = thd.distortion(self.samples(0.4e-3, 0.04e-3))
        self.assertAlmostEqual(total, 10 * math.log10(1e-6 + 1e-8), places=3)
        self.assertAlmostEqual(second, -60.0, places=3)
        self.assertAlmostEqual(third, -80.0, places=3)

    def test_harmonics_kept_apart(self):
        _, second, third = thd.distortion(self.samples(0.04e-3, 0.4e-3))
        self.assertAlmostEqual(second, -80.0, places=3)
        self.assertAlmostEqual(third, -60.0, places=3)

    def test_pure_sine_is_clean(self):
        total, _, _ = thd.distortion(self.samples(0, 0))
        self.assertLess(total, -200)

    def test_too_few_samples(self):
        with self.assertRaises(wave.WaveError):
            thd.distortion(self.samples(0, 0)[:12])


class Edges(unittest.TestCase):
    def test_falling_only(self):
        times = numpy.array([0, 1, 2, 3, 4, 5, 6.0])
        values = numpy.array([1, 1, 0, 0, 1, 1, 0.0])
        numpy.testing.assert_allclose(thd.falling_edges(times, values), [1.5, 5.5])

    def test_flat_trace(self):
        with self.assertRaises(wave.WaveError):
            thd.falling_edges(numpy.arange(4.0), numpy.full(4, 0.5))

    def test_frames_must_follow(self):
        edges = numpy.arange(22) * 1e-6
        self.assertEqual(len(thd.last_frames(edges, 20)), 20)
        edges[15] += 5e-9
        with self.assertRaises(wave.WaveError):
            thd.last_frames(edges, 20)


class Script(unittest.TestCase):
    # Both files hold 22 frames. The first two frames carry large values that must be left out, and the
    # largest h1 level sits early in one file and late in the other.
    def check(self, name):
        code, values = run(os.path.join(CASES, name))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["thd_db"], 10 * math.log10((0.38e-3 ** 2 + 0.12e-3 ** 2) / 0.38 ** 2), places=3)
        self.assertAlmostEqual(values["smp_hd2_db"], -60.0, places=3)
        self.assertAlmostEqual(values["smp_hd3_db"], 20 * math.log10(0.12e-3 / 0.38), places=3)
        self.assertAlmostEqual(values["smp_amplitude_v"], 0.38, places=5)
        self.assertAlmostEqual(values["smp_h1_dm_mv"], 1.5, places=4)
        self.assertAlmostEqual(values["smp_h1_cm"], 0.12, places=5)
        self.assertAlmostEqual(values["smp_track_cm"], 0.5095, places=5)
        self.assertAlmostEqual(values["smp_reset_cm"], 0.101, places=5)

    def test_worst_early(self):
        self.check("thd_early.txt")

    def test_worst_late(self):
        self.check("thd_late.txt")

    def test_short_record_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_short.txt"))[0], 0)

    def test_garbled_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_garbled.txt"))[0], 0)

    def test_missing_vector_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_nocinc.txt"))[0], 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_absent.txt"))[0], 0)


if __name__ == "__main__":
    unittest.main()
