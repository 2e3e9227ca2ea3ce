import os
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import radix  # noqa: E402

H = 0.2


def stages(ra1, ra2, offset1=0.002, offset2=-0.003, smp=0.001, gain=1.0, ref=1.01):
    """X1, X2, X3 of each frame of the bench for stages of signal gain ra and reference gain ref x ra."""
    frames = {"forced1_1": (-1, 0, 0.0), "forced1_0": (1, 0, 0.0), "forced2_1": (0, -1, 0.0),
              "forced2_0": (0, 1, 0.0), "zero_up": (0, 0, 0.06), "zero_down": (0, 0, -0.06)}
    found = {}
    for name, (d1, d2, vin) in frames.items():
        x1 = gain * vin + smp
        x2 = ra1 * (x1 + d1 * H * ref) + offset1
        x3 = ra2 * (x2 + d2 * H * ref) + offset2
        found[name] = {"x1": x1, "x2": x2, "x3": x3}
    return found


def table_of(levels):
    """A record on a 0.5 ns grid that holds each level over the half cycle that ends at its read."""
    instants = radix.controls.instants()
    time = numpy.arange(0, 4400e-9, 0.5e-9)
    a1 = numpy.zeros_like(time)
    a2 = numpy.zeros_like(time)
    for frame, times in instants.items():
        for name, stage in (("x1", a2), ("x2", a1), ("x3", a2)):
            end = times[name] * 1e-9
            stage[(time > end - 60e-9) & (time <= end + 1e-9)] = levels[frame][name]
    common = 0.5
    return {"time": time, "v(a1p)": common + a1 / 2, "v(a1n)": common - a1 / 2,
            "v(a2p)": common + a2 / 2, "v(a2n)": common - a2 / 2}


class Radix(unittest.TestCase):
    def test_known_gains_and_offsets(self):
        figures = radix.radices(stages(1.81, 1.79))
        self.assertAlmostEqual(figures["ra1"], 1.81)
        self.assertAlmostEqual(figures["ra2"], 1.79)
        self.assertAlmostEqual(figures["offset1_mv"], 2.0)
        self.assertAlmostEqual(figures["offset2_mv"], -3.0)
        self.assertAlmostEqual(figures["ra1_ref"], 1.81 * 1.01)
        self.assertAlmostEqual(figures["ra2_ref"], 1.79 * 1.01)
        self.assertAlmostEqual(figures["smp_offset_mv"], 1.0)

    def test_offset_from_the_stage2_forced_frames(self):
        levels = stages(1.8, 1.8)
        levels["forced1_1"]["x1"] += 0.008
        figures = radix.radices(levels)
        self.assertAlmostEqual(figures["smp_offset_mv"], 1.0)
        self.assertAlmostEqual(figures["x1_first_mv"], 9.0)
        levels["forced2_0"]["x1"] += 0.004
        self.assertAlmostEqual(radix.radices(levels)["smp_offset_mv"], 3.0)

    def test_offsets_do_not_move_the_gains(self):
        for offsets in ((0.02, -0.01), (-0.01, 0.02)):
            figures = radix.radices(stages(1.85, 1.76, *offsets))
            self.assertAlmostEqual(figures["ra1"], 1.85)
            self.assertAlmostEqual(figures["ra2"], 1.76)

    def test_swapped_forcing_is_negative(self):
        levels = stages(1.8, 1.8)
        levels["forced1_1"], levels["forced1_0"] = levels["forced1_0"], levels["forced1_1"]
        self.assertLess(radix.radices(levels)["ra1_ref"], 0)

    def test_dead_input_fails(self):
        with self.assertRaises(radix.MeasureError):
            radix.radices(stages(1.8, 1.8, gain=0.1))

    def test_levels_read_from_a_record(self):
        levels = stages(1.82, 1.78)
        found = radix.read_levels(table_of(levels))
        for frame in levels:
            for name in ("x1", "x2", "x3"):
                self.assertAlmostEqual(found[frame][name], levels[frame][name], places=9)

    def test_lowest_output_in_either_stage(self):
        instants = radix.controls.instants()
        for frame, node, name in (("forced1_1", "v(a1n)", "x2"), ("forced2_0", "v(a2p)", "x3")):
            table = table_of(stages(1.8, 1.8))
            time = table["time"]
            table[node][numpy.argmin(abs(time - (instants[frame][name] - 30) * 1e-9))] = 0.05
            self.assertAlmostEqual(radix.lowest(table), 0.05)

    def test_dip_outside_forced_half_cycles_ignored(self):
        table = table_of(stages(1.8, 1.8))
        table["v(a1p)"][200] = 0.01
        self.assertGreater(radix.lowest(table), 0.1)


class Files(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "radix.txt")
            if text is not None:
                with open(path, "w") as stream:
                    stream.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "radix.py"), path],
                                  capture_output=True, text=True)

    def record(self, levels):
        table = table_of(levels)
        names = list(radix.COLUMNS)
        rows = numpy.column_stack([table[name] for name in names])
        return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n"

    def test_good_record(self):
        done = self.run_script(self.record(stages(1.82, 1.78)))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("ra1 = 1.82", done.stdout)
        self.assertIn("ra2 = 1.78", done.stdout)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_column_fails(self):
        text = self.record(stages(1.82, 1.78)).replace("v(a2n)", "v(a3n)", 1)
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_garbled_value_fails(self):
        text = self.record(stages(1.82, 1.78)).replace("0.5 ", "half ", 1)
        self.assertNotEqual(self.run_script(text).returncode, 0)


if __name__ == "__main__":
    unittest.main()
