import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_mos(line) if line.startswith("X") else None
        if device:
            found[device["name"]] = {key: merge_fingers.value(item) if key != "pre_layout" else item
                                     for key, item in device["params"].items()}
            found[device["name"]]["nets"] = (device["drain"], device["gate"], device["source"], device["bulk"])
    return found


class MergeFingers(unittest.TestCase):
    def test_three_fingers_become_one(self):
        merged, count = merge_fingers.merge(CASE.read_text())
        found = devices(merged)
        self.assertEqual(count, 3)
        self.assertEqual(sorted(found), ["X1", "X4", "X5"])
        pair = found["X1"]
        self.assertEqual(pair["nets"], ("out", "gate", "vdd", "vdd"))
        self.assertAlmostEqual(pair["w"], 6e-6)
        self.assertEqual(pair["ng"], 3)
        self.assertAlmostEqual(pair["l"], 0.5e-6)
        # the exchanged finger's drain area belongs to out, the merged drain
        self.assertAlmostEqual(pair["ad"], 3e-12)
        self.assertAlmostEqual(pair["as"], 6e-12)
        self.assertAlmostEqual(pair["pd"], 12e-6)
        self.assertAlmostEqual(pair["ps"], 24e-6)
        self.assertAlmostEqual(found["X5"]["w"], 2e-6)
        self.assertIn("C1 out vdd 1.5f", merged)

    def test_garbled_or_missing_netlists_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "garbled.spice").write_text(CASE.read_text().replace("w=2u l=1u", "w=2q l=1u"))
            for source in (folder / "garbled.spice", folder / "absent.spice"):
                result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source),
                                         str(folder / "out.spice")], capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertFalse((folder / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
