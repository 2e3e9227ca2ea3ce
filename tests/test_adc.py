import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import adc  # noqa: E402

H = 0.2


def convert(vin, ra1, ra2, force=None, offset=0.0):
    """Bits of an ideal two-stage converter with radices ra1, ra2; force is (stage, bit) or None."""
    x = vin + offset
    bits = []
    for k in range(1, 14):
        if force == (1, 1) and k == 1 or force == (2, 1) and k == 2:
            bit = 1
        elif force == (1, 0) and k == 1 or force == (2, 0) and k == 2:
            bit = 0
        else:
            bit = int(x > 0)
        decision = -1 if bit else 1
        if force and force[0] == 2 and k == 1:
            decision = 0
        radix = ra1 if (k + 1) % 2 == 0 else ra2
        x = radix * (x + decision * H)
        bits.append(bit)
    return bits


def schedule(ra1, ra2, levels, scale=1.0, offset=0.0):
    words = []
    for vin in [0.3, 0.3]:
        words.append({"bits": convert(scale * vin, ra1, ra2, offset=offset), "vin": vin, "fen": 0, "fstg": 0, "fbit": 0})
    for stage, bit in [(1, 1), (1, 0), (2, 1), (2, 0)]:
        words.append({"bits": convert(0.0, ra1, ra2, force=(stage, bit), offset=offset), "vin": 0.0,
                      "fen": 1, "fstg": stage - 1, "fbit": bit})
    for vin in levels:
        words.append({"bits": convert(scale * vin, ra1, ra2, offset=offset), "vin": vin, "fen": 0, "fstg": 0, "fbit": 0})
    return words


LEVELS = [0.38, -0.05, -0.38, 0.05]


class Calibration(unittest.TestCase):
    def test_weights_of_the_plan(self):
        weights = adc.weights(1.8, 1.7)
        self.assertAlmostEqual(weights[-1], 1.0)
        self.assertAlmostEqual(weights[-2], 1.7)
        self.assertAlmostEqual(weights[-3], 1.8 * 1.7)
        self.assertAlmostEqual(weights[0], 1.8 ** 6 * 1.7 ** 6)

    def test_radices_recovered(self):
        for ra1, ra2 in [(1.79, 1.85), (1.85, 1.79), (1.75, 1.90)]:
            words = schedule(ra1, ra2, LEVELS)
            found1, found2, rounds = adc.calibrate(*adc.forced_pairs(words))
            # one pair of words a stage holds the radix to about one LSB of the residue
            self.assertAlmostEqual(found1, ra1, delta=4e-3)
            self.assertAlmostEqual(found2, ra2, delta=4e-3)
            self.assertGreater(rounds, 10)

    def test_good_converter_passes(self):
        figures = adc.measure(schedule(1.80, 1.81, LEVELS, offset=0.004))
        self.assertLess(figures["err_lsb"], 0.5)
        self.assertAlmostEqual(figures["gain_cpv"], 6593, delta=20)
        self.assertLess(figures["first_frame_codes"], 1e-6)

    def test_inverted_converter_fails(self):
        figures = adc.measure(schedule(1.80, 1.81, LEVELS, scale=-1.0))
        self.assertGreater(figures["err_lsb"], 1.0)

    def test_gain_ten_percent_off_fails(self):
        for scale in (1.1, 0.9):
            figures = adc.measure(schedule(1.80, 1.81, LEVELS, scale=scale))
            self.assertGreater(figures["err_lsb"], 1.0)

    def test_gain_held_to_its_bound(self):
        vin = numpy.array([0.3, -0.3, 0.1, -0.1])
        gain, _ = adc.bounded_fit(vin, 2 * 6590 * vin)
        self.assertAlmostEqual(gain, 6590 * 1.05)
        gain, _ = adc.bounded_fit(vin, -6590 * vin)
        self.assertAlmostEqual(gain, 6590 * 0.95)


class LargestError(unittest.TestCase):
    def test_one_lsb_known(self):
        vin = numpy.array([-0.3, -0.1, 0.0, 0.1, 0.3, 0.2])
        codes = 6590 * vin
        lsb = 6590 * 0.8 / 1024
        error = numpy.array([0, 0, 0, 0, 0, 1.0]) * lsb
        found, _ = adc.largest_error(vin, codes + error - error.mean())
        self.assertGreater(found, 0.6)
        self.assertLess(found, 1.0)

    def test_worst_in_either_place(self):
        vin = numpy.array([-0.3, -0.1, 0.1, 0.3])
        first = 6590 * vin + numpy.array([8.0, 0.0, 0.0, 0.0])
        last = 6590 * vin + numpy.array([0.0, 0.0, 0.0, -8.0])
        self.assertAlmostEqual(adc.largest_error(vin, first)[0], adc.largest_error(vin, last)[0])


def clocked_table(end1, end2, spike=0.6):
    """Two periods of PH1 and PH2 on a 1 ns grid; each residue holds its end value before its phase falls
    and jumps to spike right after, as the switching would."""
    time = numpy.arange(0, 250e-9, 1e-9)
    where = numpy.mod(time, 125e-9)
    ph1 = numpy.where((where >= 5e-9) & (where < 65.5e-9), 1.0, 0.0)
    ph2 = numpy.where((where >= 67.5e-9) & (where < 127.8e-9 - 2e-9), 1.0, 0.0)
    res1 = numpy.where(where < 65.5e-9, end1, spike)
    res2 = numpy.where((where >= 67.5e-9) & (where < 125.8e-9), end2, -spike)
    return {"time": time, "v(ph1)": ph1, "v(ph2)": ph2, "res1": res1, "res2": res2}


class SettledResidue(unittest.TestCase):
    def test_ends_of_phases_not_spikes(self):
        found = adc.settled_residues(clocked_table(0.3, -0.2))
        self.assertAlmostEqual(max(abs(value) for value in found), 0.3)

    def test_each_stage_on_its_own_phase(self):
        for end1, end2 in [(0.1, -0.4), (0.4, -0.1)]:
            found = adc.settled_residues(clocked_table(end1, end2))
            self.assertAlmostEqual(max(abs(value) for value in found), max(abs(end1), abs(end2)))
            self.assertIn(end1, found)
            self.assertIn(end2, found)

    def test_flat_clock_fails(self):
        table = clocked_table(0.3, -0.2)
        table["v(ph2)"] = numpy.zeros_like(table["time"])
        with self.assertRaises(adc.MeasureError):
            adc.settled_residues(table)


class Files(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "adc.txt")
            if text is not None:
                with open(path, "w") as stream:
                    stream.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "adc.py"), path],
                                  capture_output=True, text=True)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_garbled_file_fails(self):
        self.assertNotEqual(self.run_script("time v(rdy)\n0 0\n1e-9 zero\n").returncode, 0)

    def test_file_without_columns_fails(self):
        self.assertNotEqual(self.run_script("time v(rdy)\n0 0\n1e-9 1\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
