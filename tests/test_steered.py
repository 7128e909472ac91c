import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches/models/steered_ratio.spice"
CASE = ROOT / "tests/cases/steered_known.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def run_case(measure_text, case_text=None):
    """Figures printed by the case deck through a given measurement, or RuntimeError."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "measure.spice").write_text(measure_text)
        text = case_text if case_text is not None else CASE.read_text()
        text = text.replace("../../benches/models/steered_ratio.spice", "measure.spice")
        (folder / "case.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", output, re.I | re.M):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    return {name: float(value) for name, value in FIGURE.findall(output)}


class SteeredRatio(unittest.TestCase):
    def test_known_currents(self):
        figures = run_case(MEASURE.read_text())
        self.assertAlmostEqual(figures["ratio_db"], 10 * math.log10(1.03e-3 / 95e-6), places=3)
        self.assertAlmostEqual(figures["pd_one_ma"], 1.03, places=4)
        self.assertAlmostEqual(figures["pd_zero_ua"], 95, places=2)

    def test_doubled_ratio_misses(self):
        text = MEASURE.read_text()
        self.assertIn("10 * log10", text)
        figures = run_case(text.replace("10 * log10", "20 * log10"))
        self.assertGreater(abs(figures["ratio_db"] - 10.351), 1)

    def test_reversed_probe_fails(self):
        case = CASE.read_text()
        self.assertIn("set steered_probe = i(vpd)", case)
        with self.assertRaises(RuntimeError):
            run_case(MEASURE.read_text(), case.replace("i(vpd)", "-i(vpd)"))

    def test_swapped_states_miss(self):
        case = CASE.read_text()
        swapped = case.replace("one_from = 0.6u", "one_from = 1.6u").replace("one_to = 0.9u", "one_to = 1.9u")
        swapped = swapped.replace("zero_from = 1.6u", "zero_from = 0.6u").replace("zero_to = 1.9u", "zero_to = 0.9u")
        figures = run_case(MEASURE.read_text(), swapped)
        self.assertAlmostEqual(figures["ratio_db"], -10.351, places=2)

    def test_missing_probe_or_window_fails(self):
        case = CASE.read_text()
        with self.assertRaises(RuntimeError):
            run_case(MEASURE.read_text(), case.replace("set steered_probe = i(vpd)\n", ""))
        with self.assertRaises(RuntimeError):
            run_case(MEASURE.read_text(), case.replace("set zero_from = 1.6u\n", ""))


if __name__ == "__main__":
    unittest.main()
