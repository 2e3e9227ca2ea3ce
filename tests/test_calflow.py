import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run(route, drc, *corners):
    arguments = ["--route", route, "--drc", drc]
    for corner, path in corners:
        arguments += ["--corner", f"{corner}={path}"]
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "calflow.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return done.returncode, values


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edited(self, name, old, new):
        with open(case(name)) as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))
        return path

    def test_known_figures(self):
        code, values = run(case("calflow_route.json"), case("calflow_drc.rpt"),
                           ("slow", case("calflow_slow.log")), ("fast", case("calflow_fast.log")))
        self.assertEqual(code, 0)
        self.assertEqual(values["route_violations"], 0)
        self.assertEqual(values["setup_slack_slow_ns"], 9.8137)
        self.assertEqual(values["hold_slack_fast_ns"], 0.1027)
        self.assertEqual(values["setup_slack_ns"], 9.8137)
        self.assertEqual(values["hold_slack_ns"], 0.1027)

    def test_worst_in_either_order(self):
        fast = self.edited("calflow_fast.log", "fast setup_slack_ns 14.6204", "fast setup_slack_ns -0.4500")
        slow = self.edited("calflow_slow.log", "slow hold_slack_ns 0.3562", "slow hold_slack_ns 0.0500")
        for corners in ((("slow", slow), ("fast", fast)), (("fast", fast), ("slow", slow))):
            code, values = run(case("calflow_route.json"), case("calflow_drc.rpt"), *corners)
            self.assertEqual(code, 0)
            self.assertEqual(values["setup_slack_ns"], -0.45)
            self.assertEqual(values["hold_slack_ns"], 0.05)

    def test_violations_counted(self):
        route = self.edited("calflow_route.json", '"detailedroute__route__drc_errors": 0',
                            '"detailedroute__route__drc_errors": 2')
        code, values = run(route, case("calflow_drc_two.rpt"),
                           ("slow", case("calflow_slow.log")), ("fast", case("calflow_fast.log")))
        self.assertEqual(code, 0)
        self.assertEqual(values["route_violations"], 2)

    def test_report_disagrees_with_metrics(self):
        code, _ = run(case("calflow_route.json"), case("calflow_drc_two.rpt"),
                      ("slow", case("calflow_slow.log")), ("fast", case("calflow_fast.log")))
        self.assertNotEqual(code, 0)

    def test_garbled_log_fails(self):
        code, _ = run(case("calflow_route.json"), case("calflow_drc.rpt"),
                      ("slow", case("calflow_garbled.log")), ("fast", case("calflow_fast.log")))
        self.assertNotEqual(code, 0)

    def test_untimed_corner_fails(self):
        fast = self.edited("calflow_fast.log", "fast hold_slack_ns 0.1027", "fast hold_slack_ns 1000000000000000019884624838656.0000")
        code, _ = run(case("calflow_route.json"), case("calflow_drc.rpt"), ("slow", case("calflow_slow.log")), ("fast", fast))
        self.assertNotEqual(code, 0)

    def test_unconstrained_endpoint_fails(self):
        slow = self.edited("calflow_slow.log", "calflow slow check_setup end",
                           "Warning: There is 1 unconstrained endpoint.\ncalflow slow check_setup end")
        code, _ = run(case("calflow_route.json"), case("calflow_drc.rpt"), ("slow", slow), ("fast", case("calflow_fast.log")))
        self.assertNotEqual(code, 0)

    def test_missing_input_fails(self):
        code, _ = run(case("calflow_route.json"), os.path.join(self.folder, "none.rpt"),
                      ("slow", case("calflow_slow.log")), ("fast", case("calflow_fast.log")))
        self.assertNotEqual(code, 0)
        code, _ = run(case("calflow_route.json"), case("calflow_drc.rpt"), ("slow", case("calflow_slow.log")))
        self.assertNotEqual(code, 0)
        code, _ = run(case("calflow_route.json"), case("calflow_drc.rpt"),
                      ("slow", case("calflow_slow.log")), ("fast", os.path.join(self.folder, "none.log")))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
