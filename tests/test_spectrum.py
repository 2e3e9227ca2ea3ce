import math
import os
import sys
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import spectrum  # noqa: E402


def tone(points=4096, cycles=205, amplitude=2600.0, spurs=()):
    angle = 2 * math.pi * cycles * numpy.arange(points) / points
    codes = 12.0 + amplitude * numpy.sin(angle)
    for harmonic, level_db in spurs:
        codes += amplitude * 10 ** (level_db / 20) * numpy.sin(harmonic * angle + 0.4)
    return codes


class Coherent(unittest.TestCase):
    def test_one_spur(self):
        figures = spectrum.coherent(tone(spurs=[(3, -60)]), 205)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, places=6)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=6)
        self.assertEqual(figures["spur_bin"], 615)
        self.assertAlmostEqual(figures["amplitude"], 2600.0, places=6)

    def test_two_spurs_in_either_order(self):
        for spurs in ([(2, -70), (3, -64)], [(2, -64), (3, -70)]):
            figures = spectrum.coherent(tone(spurs=spurs), 205)
            self.assertAlmostEqual(figures["sfdr_db"], 64.0, places=6)
            self.assertAlmostEqual(figures["sndr_db"], -10 * math.log10(10 ** -6.4 + 10 ** -7), places=6)

    def test_noise_of_a_known_power(self):
        generator = numpy.random.default_rng(3)
        codes = tone() + generator.normal(0, 2600.0 / math.sqrt(2) * 10 ** (-50 / 20), 4096)
        self.assertAlmostEqual(spectrum.coherent(codes, 205)["sndr_db"], 50.0, delta=0.3)

    def test_incoherent_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.coherent(tone(cycles=256), 256)

    def test_garbled_record_fails(self):
        codes = tone()
        codes[7] = float("nan")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.coherent(codes, 205)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.coherent(codes[:10], 3)


class Levels(unittest.TestCase):
    def test_tone_and_spur(self):
        level = spectrum.levels_db(tone(spurs=[(3, -40)]))
        self.assertAlmostEqual(level[205], 0.0, places=6)
        self.assertAlmostEqual(level[615], -40.0, places=3)
        self.assertEqual(int(numpy.argmax(level)), 205)

    def test_flat_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.levels_db(numpy.full(4096, 3.0))


class CodeDensity(unittest.TestCase):
    def quantised(self, step=10.0, points=200000, cycles=40001):
        angle = 2 * math.pi * cycles * numpy.arange(points) / points
        return numpy.round(5.3 + 2000.0 * numpy.sin(angle) / step) * step

    def test_ideal_quantiser(self):
        figures = spectrum.code_density(self.quantised(), 10.0)
        self.assertLess(figures["dnl_max"], 0.1)
        self.assertLess(figures["inl_max"], 0.1)

    def test_missing_code(self):
        codes = self.quantised()
        codes[codes == 500.0] = 510.0
        figures = spectrum.code_density(codes, 10.0)
        self.assertGreater(figures["dnl_max"], 0.9)
        self.assertGreater(figures["inl_max"], 0.4)

    def test_too_few_codes_fail(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.code_density(numpy.arange(100.0), 1.0)
