import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches/models/bandwidth.spice"
CASE = ROOT / "tests/cases/bandwidth_known.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def known_bandwidth_mhz():
    """-3 dB point of 10 / ((1 + s/w1)(1 + s/w2)) for poles at 100 and 400 MHz."""
    first, second = 100.0, 400.0
    total = first ** 2 + second ** 2
    square = (-total + math.sqrt(total ** 2 + 4 * first ** 2 * second ** 2)) / 2
    return math.sqrt(square)


def run_case(measure_text, case_text=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "bandwidth.spice").write_text(measure_text)
        text = case_text if case_text is not None else CASE.read_text()
        text = text.replace("../../benches/models/bandwidth.spice", "bandwidth.spice")
        (folder / "case.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", output, re.I | re.M):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    return {name: float(value) for name, value in FIGURE.findall(output)}


class Bandwidth(unittest.TestCase):
    def test_known_response(self):
        figures = run_case(MEASURE.read_text())
        self.assertAlmostEqual(figures["flat_gain"], 10, delta=0.01)
        self.assertAlmostEqual(figures["bandwidth_mhz"] / known_bandwidth_mhz(), 1, delta=0.005)

    def test_cut_at_half_misses(self):
        text = MEASURE.read_text()
        self.assertIn("flat / sqrt(2)", text)
        figures = run_case(text.replace("flat / sqrt(2)", "flat / 2"))
        self.assertGreater(figures["bandwidth_mhz"] / known_bandwidth_mhz(), 1.3)

    def test_inverted_ratio_fails(self):
        text = MEASURE.read_text()
        self.assertIn("abs(v(aout) / v(pd))", text)
        with self.assertRaises(RuntimeError):
            run_case(text.replace("abs(v(aout) / v(pd))", "abs(v(pd) / v(aout))"))

    def test_deck_without_output_fails(self):
        case = CASE.read_text()
        self.assertIn("rthird third aout 1k", case)
        with self.assertRaises(RuntimeError):
            run_case(MEASURE.read_text(), case.replace("rthird third aout 1k", "rthird third out 1k")
                     .replace("caout aout 0", "caout out 0"))

    def test_response_that_stays_flat_fails(self):
        case = CASE.read_text().replace("ac dec 100 1k 10g", "ac dec 100 1k 1meg")
        with self.assertRaises(RuntimeError):
            run_case(MEASURE.read_text(), case)


if __name__ == "__main__":
    unittest.main()
