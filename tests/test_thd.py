import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import thd  # noqa: E402
import spicewave as wave  # noqa: E402
import thd_controls as controls  # noqa: E402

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


class Controls(unittest.TestCase):
    def test_only_h0_and_h1_switch(self):
        points, _ = controls.waveforms()
        half = controls.HALF
        for name, events in points.items():
            level = events[0][1]
            for time, new in events:
                if new != level:
                    index = int((time - controls.START + controls.GAP) // half)
                    if index >= controls.RESET_HALVES:
                        h, _ = controls.half_cycles()[index]
                        self.assertIn(h, (0, 1, 2), f"{name} switches in h{h} at {time} ns")
                        if h == 2:
                            self.assertLess(time, controls.phase_start(index), f"{name} switches inside h2")
                level = new

    def test_bit_is_the_sign_of_x0(self):
        # the sine is positive for the first 10 us, and the sampler inverts it
        bits = [controls.decision(index) for index, (h, run) in enumerate(controls.half_cycles())
                if run and h == 1]
        self.assertEqual(len(bits), controls.FRAMES)
        self.assertEqual(bits[:7], [0] * 7)
        self.assertEqual(bits[7:17], [1] * 10)


def record(path, frames=22, sign=1, amplitude=0.4, offset=2e-3, swap_capa=False, garble=False):
    """A wrdata file of whole frames: X0 tracks the sample until CINC falls, X1 holds it through h1.
    CINC also dips in the gap before h0, as the sequencer drives it.

    The first two frames carry large values that must be left out, and the largest h1 level of the
    sampler sits in frame 5."""
    rows = []
    for frame in range(frames):
        start = 1.255e-6 + frame * 1e-6
        angle = 2 * math.pi * (frame - 2) / 20 + 0.7
        value = amplitude * math.sin(angle) + 0.38e-3 * math.sin(2 * angle) + 0.12e-3 * math.cos(3 * angle)
        if frame < 2:
            value = 0.7
        dm = 1.5e-3 if frame == 5 else 0.2e-3
        cm = 0.12 if frame == 9 else 0.1
        for moment, cinc, capa, x0, x0cm, x1 in (
                (-1.6e-9, 1, 0, value, 0.51, 0.0),
                (-1.4e-9, 0, 0, value, 0.51, 0.0),
                (-0.2e-9, 0, 0, value, 0.51, 0.0),
                (0.0, 1, 0, value, 0.51, 0.0),
                (60.5e-9, 1, 0, value, 0.51, 0.0),
                (60.7e-9, 0, 0, value, 0.51, 0.0),
                (61.0e-9, 0, 0, value, 0.51, 0.0),
                (61.2e-9, 0, 1, value, 0.51, 0.0),
                (70.0e-9, 0, 1, dm, cm, sign * value + offset),
                (123.4e-9, 0, 1, dm, cm, sign * value + offset),
                (123.6e-9, 0, 0, dm, cm, sign * value + offset),
                (130.0e-9, 1, 0, 0.0, 0.3, 0.0)):
            if swap_capa:
                capa = 1 - capa
            rows.append([start + moment, x0cm + x0 / 2, x0cm - x0 / 2, 0.3 + x1 / 2, 0.3 - x1 / 2, cinc, capa])
    with open(path, "w") as stream:
        print(" time v(x0p) v(x0n) v(a2p) v(a2n) v(cinc) v(capa)", file=stream)
        for number, row in enumerate(rows):
            text = " ".join(f"{value:.10e}" for value in row)
            if garble and number == len(rows) // 2:
                text = text[:40] + "x" + text[41:]
            print(text, file=stream)


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def case(self, **options):
        path = os.path.join(self.folder.name, "thd.txt")
        record(path, **options)
        return run(path)

    def test_known_answer(self):
        code, values = self.case()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["thd_db"], 10 * math.log10((0.38e-3 ** 2 + 0.12e-3 ** 2) / 0.4 ** 2), places=3)
        self.assertAlmostEqual(values["smp_hd2_db"], 20 * math.log10(0.38e-3 / 0.4), places=3)
        self.assertAlmostEqual(values["smp_hd3_db"], 20 * math.log10(0.12e-3 / 0.4), places=3)
        self.assertAlmostEqual(values["x1_amplitude_v"], 0.4, places=5)
        self.assertAlmostEqual(values["x1_gain"], 1.0, places=5)
        self.assertAlmostEqual(values["x1_cm"], 0.3, places=5)
        self.assertAlmostEqual(values["x1_offset_mv"], 2.0, places=4)
        self.assertAlmostEqual(values["smp_h1_dm_mv"], 1.5, places=4)
        self.assertAlmostEqual(values["smp_h1_cm"], 0.12, places=5)
        self.assertAlmostEqual(values["smp_track_cm"], 0.51, places=5)
        self.assertAlmostEqual(values["smp_reset_cm"], 0.101, places=5)

    def test_small_amplitude_fails(self):
        self.assertNotEqual(self.case(amplitude=0.385)[0], 0)

    def test_inverted_hold_fails(self):
        self.assertNotEqual(self.case(sign=-1)[0], 0)

    def test_swapped_edge_fails(self):
        self.assertNotEqual(self.case(swap_capa=True)[0], 0)

    def test_short_record_fails(self):
        self.assertNotEqual(self.case(frames=15)[0], 0)

    def test_garbled_fails(self):
        self.assertNotEqual(self.case(garble=True)[0], 0)

    def test_missing_vector_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_nocapa.txt"))[0], 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run(os.path.join(CASES, "thd_absent.txt"))[0], 0)


if __name__ == "__main__":
    unittest.main()
