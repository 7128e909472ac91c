import pathlib
import re
import subprocess
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMBINATION = ROOT / "benches/models/double_injection.spice"
CASE = ROOT / "tests/cases/loop_known.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)


def known_loop(frequency):
    """Loop gain of tests/cases/loop_known.sp, written out from its element values."""
    s = 2j * np.pi * frequency
    pd = 100e3 / (1 + s * 100e3 * 200e-12)
    load = 1e3 / (1 + s * 1e3 * 2e-12)
    return (7.5e-3 * pd * 10 * load / (1e3 + load)
            / (1 + s * 1e3 * 1.5e-12) / (1 + s * 1e3 * 1e-12))


def known_margins():
    frequency = np.logspace(3, np.log10(3e9), 200001)
    loop = known_loop(frequency)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = np.nonzero(gain_db < 0)[0][0]
    return {"phase_margin_deg": 180 + phase[crossing],
            "gain_margin_db": -np.max(gain_db[phase <= -180]),
            "crossover_hz": frequency[crossing]}


def run_case(combination_text, case_text=None):
    """Figures printed by the case deck run through a given combination."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "combination.spice").write_text(combination_text)
        text = case_text if case_text is not None else CASE.read_text()
        text = text.replace("../../benches/models/double_injection.spice", "combination.spice")
        (folder / "case.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", output, re.I | re.M):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    figures.update({name: float(value) for name, value in
                    re.findall(r"^(crossover_hz)\s+=\s+(\S+)", output, re.M)})
    return figures


class DoubleInjection(unittest.TestCase):
    def test_known_loop(self):
        expected = known_margins()
        figures = run_case(COMBINATION.read_text())
        self.assertAlmostEqual(figures["phase_margin_deg"], expected["phase_margin_deg"], delta=1)
        self.assertAlmostEqual(figures["gain_margin_db"], expected["gain_margin_db"], delta=0.5)
        self.assertAlmostEqual(figures["crossover_hz"] / expected["crossover_hz"], 1, delta=0.01)
        self.assertEqual(figures["loop_sign"], 1)
        self.assertLess(figures["closed_loop_error_db"], 0.1)

    def test_swapped_current_ratio_misses(self):
        text = COMBINATION.read_text()
        self.assertIn("let ti = -i(vinject)", text)
        figures = run_case(text.replace("let ti = -i(vinject)", "let ti = i(vinject)"))
        expected = known_margins()
        self.assertGreater(abs(figures["phase_margin_deg"] - expected["phase_margin_deg"]), 1)
        self.assertGreater(figures["closed_loop_error_db"], 0.5)

    def test_deck_without_current_injection_fails(self):
        case = CASE.read_text()
        self.assertIn("iinject 0 loop_in dc 0 ac 0\n", case)
        with self.assertRaises(RuntimeError):
            run_case(COMBINATION.read_text(), case.replace("iinject 0 loop_in dc 0 ac 0\n", ""))


if __name__ == "__main__":
    unittest.main()
