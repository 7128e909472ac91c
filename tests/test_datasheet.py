import pathlib
import subprocess
import sys
import tempfile
import unittest

from portlase import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/datasheet_values.csv"


class Summary(unittest.TestCase):
    def test_least_median_of_tt_and_greatest(self):
        rows = datasheet.read_values(CASE)
        self.assertEqual(datasheet.summary(rows["rise"]), (4.9, 10.0, 17.2))
        self.assertEqual(datasheet.summary(rows["supply_current"]), (5.3, 5.3, 5.3))

    def test_row_without_value_is_left_out(self):
        self.assertNotIn("lock_one", datasheet.read_values(CASE))

    def test_no_tt_run_has_no_typical(self):
        self.assertEqual(datasheet.summary([("ss_hot", 2.0, "ns"), ("ff_cold", 1.0, "ns")]), (1.0, None, 2.0))


class Table(unittest.TestCase):
    def test_every_row_in_order(self):
        rows = {row: [("tt", 1.0, "x"), ("ss_hot", 3.0, "x")] for _, row, _ in datasheet.CHARACTERISTICS}
        text = datasheet.table(rows, "a run")
        self.assertEqual(text.count("   * - "), len(datasheet.CHARACTERISTICS) + 1)
        self.assertIn("     - 1\n     - 1\n     - 3\n     - x", text)

    def test_missing_row_fails(self):
        result = subprocess.run([sys.executable, "-m", "portlase.datasheet", str(CASE), "a run"],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("has no value", result.stderr)

    def test_pulse_width_by_corner_takes_the_largest(self):
        rows = {"pulse_width_distortion": [("tt monitor_gain=0.08", 0.2, "ns"), ("tt monitor_gain=0.16", 0.5, "ns"),
                                           ("ss_hot", 0.3, "ns")],
                "pwd_ttl": [("tt", 6.5, "ns"), ("ss_hot", 4.0, "ns")]}
        text = datasheet.pwd_table(rows, "a run", corners=("tt", "ss_hot"))
        self.assertIn("   * - tt\n     - 0.5\n     - 6.5", text)
        self.assertIn("   * - ss_hot\n     - 0.3\n     - 4", text)
        with self.assertRaises(KeyError):
            datasheet.pwd_table(rows, "a run", corners=("ff_cold",))

    def test_not_a_values_table_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv") as handle:
            handle.write("name,number\na,1\n")
            handle.flush()
            with self.assertRaises(ValueError):
                datasheet.read_values(handle.name)


if __name__ == "__main__":
    unittest.main()
