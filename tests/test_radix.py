import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import radix  # noqa: E402

GOOD = {"x2_forced1": -0.36, "x2_forced0": 0.362, "x3_forced1": -0.355, "x3_forced0": 0.365,
        "low_stage1": 0.31, "low_stage2": 0.28}


class Radix(unittest.TestCase):
    def test_known_radices(self):
        figures = radix.radices(GOOD)
        self.assertAlmostEqual(figures["ra1"], 1.805)
        self.assertAlmostEqual(figures["ra2"], 1.8)
        self.assertAlmostEqual(figures["min_out_v"], 0.28)

    def test_swapped_forcing_is_negative(self):
        swapped = dict(GOOD, x2_forced1=GOOD["x2_forced0"], x2_forced0=GOOD["x2_forced1"])
        self.assertLess(radix.radices(swapped)["ra1"], 0)

    def test_lowest_in_either_stage(self):
        self.assertAlmostEqual(radix.radices(dict(GOOD, low_stage1=0.05))["min_out_v"], 0.05)
        self.assertAlmostEqual(radix.radices(dict(GOOD, low_stage2=0.05))["min_out_v"], 0.05)


class Files(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "radix.txt")
            if text is not None:
                with open(path, "w") as stream:
                    stream.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "radix.py"), path],
                                  capture_output=True, text=True)

    def test_good_file(self):
        done = self.run_script("".join(f"{name} = {value}\n" for name, value in GOOD.items()))
        self.assertEqual(done.returncode, 0)
        self.assertIn("ra1 = 1.805", done.stdout)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_value_fails(self):
        text = "".join(f"{name} = {value}\n" for name, value in GOOD.items() if name != "x3_forced0")
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_garbled_value_fails(self):
        text = "".join(f"{name} = {value}\n" for name, value in GOOD.items()).replace("0.31", "nan")
        self.assertNotEqual(self.run_script(text).returncode, 0)


if __name__ == "__main__":
    unittest.main()
