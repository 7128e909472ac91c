import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from portlase import flow_report

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)

KNOWN = {
    "route_log": "flow_route.log",
    "route_drc": "flow_route_drc.rpt",
    "slack": "flow_corner_slack.rpt",
    "sdc": "flow_final.sdc",
}


class FlowReport(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name)
        self.files = flow_report.paths(self.work)
        for key, case in KNOWN.items():
            self.files[key].parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, self.files[key])

    def tearDown(self):
        self.folder.cleanup()

    def run_report(self):
        result = subprocess.run([sys.executable, "-m", "portlase.flow_report", str(self.work)],
                                cwd=ROOT, capture_output=True, text=True)
        return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}

    def assert_fails(self):
        result, figures = self.run_report()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})
        return result

    def edit(self, key, old, new):
        text = self.files[key].read_text()
        self.assertIn(old, text)
        self.files[key].write_text(text.replace(old, new))

    # known answer
    def test_known_figures(self):
        result, figures = self.run_report()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures, {"route_violations": 3, "setup_slack_ns": 9.6465, "hold_slack_ns": -0.1258})

    def test_worst_corner_in_either_order(self):
        lines = (CASES / KNOWN["slack"]).read_text().splitlines()
        self.files["slack"].write_text("\n".join(lines[3:] + lines[:3]) + "\n")
        result, figures = self.run_report()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["setup_slack_ns"], 9.6465)
        self.assertEqual(figures["hold_slack_ns"], -0.1258)

    def test_clean_route_reads_zero(self):
        self.edit("route_log", "Number of violations = 3.", "Number of violations = 0.")
        self.files["route_drc"].write_text("")
        result, figures = self.run_report()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["route_violations"], 0)

    # missing or garbled input
    def test_missing_corner_fails(self):
        shutil.copy(CASES / "flow_corner_slack_missing.rpt", self.files["slack"])
        self.assertIn("fast", self.assert_fails().stderr)

    def test_every_missing_report_fails(self):
        for key, path in self.files.items():
            with self.subTest(report=key):
                saved = path.read_text()
                path.unlink()
                self.assert_fails()
                path.write_text(saved)

    def test_unparsed_slack_line_fails(self):
        self.edit("slack", "hold -0.1258", "hold n/a")
        self.assert_fails()

    def test_unconstrained_corner_fails(self):
        self.edit("slack", "setup 9.8582", "setup 1000000000000000019884624838656.0000")
        self.assert_fails()

    def test_unfinished_route_fails(self):
        self.edit("route_log", "[INFO DRT-0198] Complete detail routing.\n", "")
        self.assert_fails()

    def test_route_count_against_drc_report_fails(self):
        self.edit("route_log", "Number of violations = 3.", "Number of violations = 0.")
        self.assert_fails()

    def test_missing_derate_fails(self):
        self.edit("sdc", "set_timing_derate -late 1.0500\n", "")
        self.assert_fails()

    def test_wrong_derate_fails(self):
        self.edit("sdc", "set_timing_derate -early 0.9500", "set_timing_derate -early 0.9000")
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
