import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches/models/op_locked.spice"
CASE = ROOT / "tests/cases/op_locked.sp"


def run_case(monitor, selected):
    """Return code and printed error of the lock check on a monitor and a selected current."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "check.spice").write_text(CHECK.read_text())
        text = CASE.read_text().replace("../../benches/models/op_locked.spice", "check.spice")
        text = text.replace(".param monitor=1m selected=1m", f".param monitor={monitor} selected={selected}")
        (folder / "case.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    found = re.search(r"^op_lock_error_pct = (\S+)$", result.stdout, re.M)
    return result.returncode, float(found.group(1)) if found else None


class OperatingPointLock(unittest.TestCase):
    def test_known_error_in_both_directions(self):
        # 1.5 % high and 1.5 % low pass; monitor over selected, so 98.5/100 reads 1.5 and not 1.52
        for monitor, expected in (("1.015m", 1.5), ("0.985m", 1.5)):
            code, error = run_case(monitor, "1m")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(error, expected, places=3)

    def test_more_than_two_percent_stops_the_bench(self):
        for monitor, selected in (("1.03m", "1m"), ("92u", "95u"), ("1.03m", "95u")):
            code, _ = run_case(monitor, selected)
            self.assertNotEqual(code, 0)

    def test_missing_current_fails(self):
        code, _ = run_case("1m", "0")
        self.assertNotEqual(code, 0)
