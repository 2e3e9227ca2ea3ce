import math
import os
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
HALF = 62.5e-9


def converter_record(x1, x2, t1z=True, release=97.5e-9, stop=2200e-9):
    """A record like the converter deck's: clocks, RSTN, T1Z and the two residues on a 0.5 ns grid.

    Each frame's X1 is held by stage 2 in its h1 and X2 by stage 1 in its h2; elsewhere both are zero."""
    time = numpy.arange(0, stop, 0.5e-9)
    phase = numpy.floor((time - 5e-9) / HALF).astype(int)
    inside = (time - 5e-9) - phase * HALF
    high = (phase >= 0) & (inside > 0.2e-9) & (inside < 60.5e-9)
    ph1 = numpy.where(high & (phase % 2 == 0), 1.0, 0.0)
    ph2 = numpy.where(high & (phase % 2 == 1), 1.0, 0.0)
    rstn = numpy.where(time > release, 1.0, 0.0)
    res1 = numpy.zeros_like(time)
    res2 = numpy.zeros_like(time)
    zero = numpy.zeros_like(time)
    for frame, (level1, level2) in enumerate(zip(x1, x2), start=1):
        h1 = 1 + 16 * frame
        res2[phase == h1] = level1
        res1[phase == h1 + 1] = level2
        if t1z:
            zero[(phase == h1) & high] = 1.0
    return {"time": time, "v(ph1)": ph1, "v(ph2)": ph2, "v(rstn)": rstn, "v(xadc.t1z)": zero,
            "res1": res1, "res2": res2}


class StageGain(unittest.TestCase):
    def test_known_gain_and_offset(self):
        gain, intercept = model.stage_gain(0.021, -0.019, 1.81 * 0.021 + 0.003, -1.81 * 0.019 + 0.003)
        self.assertAlmostEqual(gain, 1.81)
        self.assertAlmostEqual(intercept, 0.003)

    def test_frames_in_either_order(self):
        first = model.stage_gain(0.02, -0.02, 0.0362, -0.0362)[0]
        second = model.stage_gain(-0.02, 0.02, -0.0362, 0.0362)[0]
        self.assertAlmostEqual(first, 1.81)
        self.assertAlmostEqual(second, 1.81)

    def test_too_small_a_span_fails(self):
        with self.assertRaises(model.MeasureError):
            model.stage_gain(0.005, -0.005, 0.018, -0.018)

    def test_agreement(self):
        self.assertAlmostEqual(model.agreement_pct(1.8145, 1.81), 0.2486, places=3)
        self.assertAlmostEqual(model.agreement_pct(1.8055, 1.81), 0.2486, places=3)
        with self.assertRaises(model.MeasureError):
            model.agreement_pct(1.8, 0.0)


class Converter(unittest.TestCase):
    def test_gain_from_the_record(self):
        figures = model.converter_gain(converter_record((0.0201, -0.0199), (0.0201 * 1.807 + 0.001,
                                                                           -0.0199 * 1.807 + 0.001)))
        self.assertAlmostEqual(figures["ra1_conv"], 1.807, places=6)
        self.assertAlmostEqual(figures["offset1_conv_mv"], 1.0, places=4)
        self.assertAlmostEqual(figures["x1_up_mv"], 20.1, places=6)

    def test_inverted_input_fails(self):
        with self.assertRaises(model.MeasureError):
            model.converter_gain(converter_record((-0.02, 0.02), (-0.036, 0.036)))

    def test_stage1_not_on_zero_fails(self):
        with self.assertRaises(model.MeasureError):
            model.converter_gain(converter_record((0.02, -0.02), (0.036, -0.036), t1z=False))

    def test_short_record_fails(self):
        with self.assertRaises(model.MeasureError):
            model.converter_gain(converter_record((0.02, -0.02), (0.036, -0.036), stop=2100e-9))

    def test_missing_column_fails(self):
        record = converter_record((0.02, -0.02), (0.036, -0.036))
        del record["res1"]
        with self.assertRaises(model.MeasureError):
            model.converter_gain(record)


class Harmonics(unittest.TestCase):
    def coefficients(self, k2, k3, points=20):
        angle = 2 * math.pi * numpy.arange(points) / points + 0.3
        vin = 0.39 * numpy.cos(angle)
        return model.harmonic_coefficients(vin + k2 * vin ** 2 + k3 * vin ** 3)

    def test_known_coefficients(self):
        k2, k3, amplitude = self.coefficients(2e-3, -1e-3)
        self.assertAlmostEqual(amplitude, 0.39 + 3 / 4 * -1e-3 * 0.39 ** 3, places=9)
        self.assertAlmostEqual(k2, 2e-3 * (0.39 / amplitude) ** 2, places=8)
        self.assertAlmostEqual(k3, -1e-3 * (0.39 / amplitude) ** 3, places=8)

    def test_signs(self):
        k2, k3, _ = self.coefficients(-2e-3, 1e-3)
        self.assertLess(k2, 0)
        self.assertGreater(k3, 0)

    def test_too_few_samples_fail(self):
        with self.assertRaises(model.MeasureError):
            model.harmonic_coefficients([0.1, -0.1, 0.1, -0.1])


class Settling(unittest.TestCase):
    def test_largest_share_in_both_orders(self):
        small, large = (0.3997, 0.4), (-0.4392, -0.44)
        self.assertAlmostEqual(model.settling_share([small, large]), 0.0008 / 0.44)
        self.assertAlmostEqual(model.settling_share([large, small]), 0.0008 / 0.44)

    def test_small_step_fails(self):
        with self.assertRaises(model.MeasureError):
            model.settling_share([(0.01, 0.0101)])


class Noise(unittest.TestCase):
    def runs(self, x1, stage1, stage2):
        empty = {"device": 0.0}
        runs = {key: dict(empty) for key in (("capture", "capisland"), ("hold", "holdisland"),
                                             ("residue1", "resisland"))}
        runs[("capture", "capall")] = {"switch": x1 / 2}
        runs[("hold", "smpisland")] = {"sampler": x1 / 4}
        runs[("hold", "holdall")] = {"opamp": x1 / 4}
        runs[("residue1", "resall")] = {"opamp": stage1}
        runs[("residue2", "holdall")] = {"opamp": stage2}
        return runs

    def test_input_referred(self):
        total = model.input_noise(300e-6, 0.0, 0.0, 1.8, 1.8)
        self.assertAlmostEqual(total, 300e-6)
        total = model.input_noise(0.0, 360e-6, 0.0, 1.8, 1.8)
        expected = math.sqrt(sum((360e-6 / 1.8 ** (half - 1)) ** 2 for half in range(2, 12, 2)))
        self.assertAlmostEqual(total, expected)

    def test_never_quieter_than_the_bench(self):
        runs = self.runs(4e-8, 9e-8, 9e-8)
        nx1, n1, n2 = model.noise_parameters(runs, 1.85, 1.85, 1.0e6)
        self.assertAlmostEqual(model.input_noise(nx1, n1, n2, 1.85, 1.85) * 1e6, 1.0e6, places=3)
        nx1, n1, n2 = model.noise_parameters(runs, 1.85, 1.85, 1.0)
        self.assertAlmostEqual(nx1, 2e-4)
        self.assertAlmostEqual(n1, 3e-4)


class Decks(unittest.TestCase):
    def prepared(self, name, drawn=False):
        folder = tempfile.mkdtemp()
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as stream:
            stream.write("* corner\n.param vdd=0.95\n")
        with open(netlist, "w") as stream:
            stream.write(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n")
            stream.write(".subckt babra_mdac1 INP INN OUTP OUTN VRP VRN VCMR RST TG TH TL TZ VB VDD VSS\n")
            if drawn:
                stream.write("X0 OUTP xap_ng VSS VSS sg13_lv_nmos w=1u l=1u\n")
            else:
                stream.write("XAP INP SUMP OUTP VB VDD VSS babra_ota\n")
            stream.write(".ends babra_mdac1\n")
        bench.prepare(name, os.path.join(folder, name), header, netlist)
        with open(os.path.join(folder, name, "run.sp")) as stream:
            deck = stream.read().splitlines()
        with open(os.path.join(folder, name, "kitcells.spice")) as stream:
            cells = stream.read()
        return folder, deck, cells

    def test_radix_deck(self):
        folder, deck, cells = self.prepared("radix")
        self.assertTrue(deck[0].startswith("* BABRA stage radices"))
        self.assertEqual(deck[1], f".include {os.path.join(folder, 'header.spice')}")
        self.assertFalse([line for line in deck if "../spice/" in line])
        self.assertIn(f".include {os.path.join(folder, 'radix', 'radix_controls.spice')}", deck)
        self.assertTrue(os.path.exists(os.path.join(folder, "radix", "radix_controls.spice")))
        self.assertIn(".subckt sg13g2_buf_2", cells)
        self.assertNotIn(".subckt sg13g2_inv_1", cells)

    def test_settle_deck_keeps_its_supply_from_the_header(self):
        _, deck, _ = self.prepared("settle")
        self.assertFalse([line for line in deck if line.startswith(".param vdd")])
        self.assertIn("let fold_p1 = v(xs1.xap.f1)", deck)

    def test_inner_nets_of_the_drawn_stage1(self):
        _, deck, _ = self.prepared("settle", drawn=True)
        self.assertIn("let fold_p1 = v(xs1.xap_f1)", deck)
        _, deck, _ = self.prepared("noise", drawn=True)
        lines = [line for line in deck if line.startswith(".nodeset v(xstg1.xap_nb)")]
        self.assertEqual(len(lines), 1)
        self.assertIn("v(xstg2.xap.nb)", lines[0])

    def test_converter_deck_includes_the_top_level(self):
        _, deck, _ = self.prepared("converter")
        self.assertIn(f".include {os.path.join(ROOT, 'spice', 'babra_adc.spice')}", deck)


class BenchFiles(unittest.TestCase):
    def test_failed_log(self):
        folder = tempfile.mkdtemp()
        with open(os.path.join(CASES, "model_timestep.log")) as source, \
                open(os.path.join(folder, "run.log"), "w") as stream:
            stream.write(source.read())
        self.assertIn("too small", bench.check_log(folder, 0))

    def test_garbled_codes_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.read_codes(os.path.join(CASES, "model_codes_garbled.txt"), 4)

    def test_missing_codes_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.read_codes(os.path.join(CASES, "no_such_file.txt"), 4)


if __name__ == "__main__":
    unittest.main()
