import pathlib
import subprocess
import sys
import tempfile
import unittest

from portlase import compare_runs

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def values(lines):
    return {row: [(where, value, "ns")] for row, where, value in lines}


class CompareRuns(unittest.TestCase):
    def test_known_differences_in_both_directions(self):
        before = values([("rise", "tt", 10.0), ("fall", "tt", 20.0)])
        after = values([("rise", "tt", 10.05), ("fall", "tt", 19.0)])
        lines = {row: percent for row, _, _, _, percent in compare_runs.differences(before, after)}
        self.assertAlmostEqual(lines["rise"], 0.5)
        self.assertAlmostEqual(lines["fall"], -5.0)

    def test_missing_value_before_fails(self):
        with self.assertRaises(KeyError):
            compare_runs.differences(values([("rise", "tt", 10.0)]), values([("rise", "ss_hot", 10.0)]))

    def test_exit_status(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "before.csv").write_text(HEADER + "rise,tt,10,ns,schematic\n")
            (folder / "near.csv").write_text(HEADER + "rise,tt,10.05,ns,schematic\n")
            (folder / "far.csv").write_text(HEADER + "rise,tt,10.2,ns,schematic\n")
            (folder / "garbled.csv").write_text("rise;tt;10\n")
            codes = {}
            for name in ("near", "far", "garbled"):
                codes[name] = subprocess.run([sys.executable, "-m", "portlase.compare_runs", str(folder / "before.csv"),
                                              str(folder / f"{name}.csv")], cwd=ROOT, capture_output=True).returncode
            self.assertEqual(codes, {"near": 0, "far": 1, "garbled": 1})
