import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))
import noise  # noqa: E402

RUNS = [("capture", "capall"), ("capture", "capisland"), ("hold", "holdall"), ("hold", "holdisland"),
        ("hold", "smpisland"), ("residue1", "resall"), ("residue1", "resisland"), ("residue2", "holdall"),
        ("residue2", "holdisland")]
RADIX = 1.8

# Power gain to the input when every run gives the same noise: capture, its SMP island and the hold
# at 1, then the samples of h2 to h11, each one radix further down.
SAME_EVERYWHERE = 3 + sum(RADIX ** (-2 * step) for step in range(1, 11))

# kT/C of 1 pF at 27 C behind 10 kohm, integrated to 1 GHz
KTC_RC = math.sqrt(1.380649e-23 * 300.15 / 1e-12 * 2 / math.pi * math.atan(2 * math.pi * 1e4 * 1e-12 * 1e9))


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def section(sources):
    """An integrated plot as ngspice prints it, from {source: volts rms}."""
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    lines = [f"onoise_total = {total:.10e}"] + [f"onoise_total_{name} = {value:.10e}" for name, value in sources.items()]
    return "\n".join(lines) + "\n"


def bench_file(sections, skip=(), share=0.004):
    """The deck's file, from {(event, probe): printed plot}."""
    text = "* noise runs, each integrated from 1 kHz until its last decade adds less than 2 %\n"
    for run in RUNS:
        if run not in skip:
            text += f"event {run[0]} {run[1]}\nstop_hz = 1e9\nlast_decade_share = {share}\n" + sections[run]
    return text


def figures_of(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "noise.txt")
        with open(path, "w") as stream:
            stream.write(text)
        return noise.figures(noise.read(path)[0])[0]


class KnownAnswers(unittest.TestCase):
    def test_rc_ktc_in_every_run(self):
        values = figures_of(bench_file(dict.fromkeys(RUNS, case("noise_rc.txt"))))
        expected = KTC_RC * math.sqrt(SAME_EVERYWHERE) * 1e6
        self.assertAlmostEqual(values["vn_uv"] / expected, 1, delta=2e-3)
        self.assertAlmostEqual(values["vn_ktc_uv"] / expected, 1, delta=2e-3)
        self.assertEqual(values["vn_opamp_uv"], 0)
        self.assertAlmostEqual(values["vn_island_uv"] / expected, 1, delta=2e-3)

    def test_shares(self):
        values = figures_of(bench_file(dict.fromkeys(RUNS, case("noise_rc.txt"))))
        unit = KTC_RC * 1e6
        self.assertAlmostEqual(values["vn_capture_uv"] / unit, math.sqrt(2), delta=2e-3)
        self.assertAlmostEqual(values["vn_hold_uv"] / unit, 1, delta=2e-3)
        self.assertAlmostEqual(values["vn_residue1_uv"] / unit, 1 / RADIX, delta=2e-3)
        later = math.sqrt(sum(RADIX ** (-2 * step) for step in range(2, 11)))
        self.assertAlmostEqual(values["vn_later_uv"] / unit, later, delta=2e-3)

    def test_kit_devices_count_by_their_sources(self):
        # The OSDI devices' own lines read 0.7 mV and 0.22 mV, against a total of 55 uV.
        text = case("noise_kit.txt")
        values = figures_of(bench_file(dict.fromkeys(RUNS, text)))
        total = float(text.split("onoise_total = ")[1].split()[0])
        self.assertAlmostEqual(values["vn_uv"] / (total * math.sqrt(SAME_EVERYWHERE) * 1e6), 1, delta=1e-3)


class Groups(unittest.TestCase):
    def test_opamp_and_ktc_apart(self):
        sources = {"n.xstg1.xap.xm1.nsg13_lv_pmos_idid": 3e-6, "n.xstg1.xnet.xmtgp.nsg13_lv_nmos_idid": 4e-6,
                   "n.xsmp.xap.xm1a.nsg13_lv_pmos_flicker": 1e-6, "n.xsmp.xnp.xmc.nsg13_lv_nmos_idid": 2e-6,
                   "n.xbias.xm3.nsg13_lv_pmos_idid": 0.5e-6, "rrp_thermal": 1.5e-6}
        values = figures_of(bench_file(dict.fromkeys(RUNS, section(sources))))
        scale = math.sqrt(SAME_EVERYWHERE)
        self.assertAlmostEqual(values["vn_opamp_uv"], math.sqrt(3 ** 2 + 1 + 0.25) * scale, places=6)
        self.assertAlmostEqual(values["vn_ktc_uv"], math.sqrt(4 ** 2 + 2 ** 2 + 1.5 ** 2) * scale, places=6)

    def test_repeated_source_names_add(self):
        text = section({"n.xm1.nsg13_lv_nmos": 9e-3, "n.xm1.nsg13_lv_nmos_flicker": 3e-6, "n.xm1.nsg13_lv_nmos_idid": 4e-6})
        text += "onoise_total_n.xm1.nsg13_lv_nmos_flicker = 3e-6\n"
        text = text.replace(text.split("\n")[0], "onoise_total = 5.830951895e-06")
        values = figures_of(bench_file(dict.fromkeys(RUNS, text)))
        self.assertAlmostEqual(values["vn_hold_uv"], math.sqrt(3 ** 2 + 3 ** 2 + 4 ** 2), places=5)


class Referral(unittest.TestCase):
    def residues(self, first, second):
        sections = dict.fromkeys(RUNS, section({"r1_thermal": 1e-12}))
        sections[("residue1", "resall")] = section({"r1_thermal": first})
        sections[("residue2", "holdall")] = section({"r1_thermal": second})
        return figures_of(bench_file(sections))

    def expected_later(self, first, second):
        power = sum((second if half % 2 else first) ** 2 * RADIX ** (-2 * (half - 1)) for half in range(3, 12))
        return math.sqrt(power) * 1e6

    def test_both_orders(self):
        for first, second in ((10e-6, 20e-6), (20e-6, 10e-6)):
            values = self.residues(first, second)
            self.assertAlmostEqual(values["vn_residue1_uv"], first / RADIX * 1e6, places=4)
            self.assertAlmostEqual(values["vn_later_uv"], self.expected_later(first, second), places=4)


class Files(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "noise.txt")
            if text is not None:
                with open(path, "w") as stream:
                    stream.write(text)
            return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "noise.py"), path],
                                  capture_output=True, text=True)

    def good(self):
        return bench_file(dict.fromkeys(RUNS, case("noise_rc.txt")))

    def test_good_file(self):
        done = self.run_script(self.good())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("vn_uv = ", done.stdout)
        self.assertIn("vn_opamp_uv = 0", done.stdout)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_run_fails(self):
        text = bench_file(dict.fromkeys(RUNS, case("noise_rc.txt")), skip=[("residue2", "holdisland")])
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_garbled_value_fails(self):
        self.assertNotEqual(self.run_script(self.good().replace("6.4027959879e-05", "6.40x", 1)).returncode, 0)
        self.assertNotEqual(self.run_script(self.good().replace("6.4027959879e-05", "nan", 1)).returncode, 0)

    def test_sources_short_of_total_fail(self):
        text = self.good().replace("onoise_total_r1_thermal = 6.4027959879e-05\n", "", 1)
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_stray_line_fails(self):
        self.assertNotEqual(self.run_script(self.good() + "noise simulation(s) aborted\n").returncode, 0)

    def test_unconverged_probe_fails(self):
        text = bench_file(dict.fromkeys(RUNS, case("noise_rc.txt")), share=0.021)
        done = self.run_script(text)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not converged", done.stderr)

    def test_converged_share_printed(self):
        done = self.run_script(bench_file(dict.fromkeys(RUNS, case("noise_rc.txt")), share=0.0195))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("capture capall: last decade 1.95 %", done.stdout)

    def test_missing_share_fails(self):
        text = self.good().replace("last_decade_share = 0.004\n", "", 1)
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_repeated_run_fails(self):
        text = self.good() + "event hold holdall\n" + case("noise_rc.txt")
        self.assertNotEqual(self.run_script(text).returncode, 0)


if __name__ == "__main__":
    unittest.main()
