import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from portlase import measure, post

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def run_post(bench, time, waves, columns=None):
    """Figures that portlase.post prints for waveforms written as the bench's deck writes them."""
    names = columns if columns is not None else post.BENCH_COLUMNS.get(bench, post.COLUMNS)
    with tempfile.TemporaryDirectory() as folder:
        write_wrdata(pathlib.Path(folder) / f"{bench}.txt", time, [waves[name] for name in names])
        result = subprocess.run([sys.executable, "-m", "portlase.post", bench, folder],
                                cwd=ROOT, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def pins(time):
    return {"iset1": np.full_like(time, 1.03e-3), "iset0": np.full_like(time, 95e-6)}


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_crossings_of_a_triangle(self):
        time = np.linspace(0, 4e-6, 401)
        values = ramp(time, [(0, 0), (2e-6, 2.0), (4e-6, 0)])
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=True), 0.5e-6, delta=1e-12)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=False), 3.5e-6, delta=1e-12)
        self.assertAlmostEqual(measure.crossing(time, values, 1.5, rising=False, start=1e-6),
                               2.5e-6, delta=1e-12)

    def test_no_crossing_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, time * 1e6, 2.0, rising=True)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, time * 1e6, 0.5, rising=False)

    def test_window_extreme_in_either_order(self):
        time = np.linspace(0, 2e-6, 2001)
        low, high = ramp(time, [(0, 0), (0.5e-6, 1.0), (1e-6, 0)]), ramp(time, [(1e-6, 0), (1.5e-6, 3.0), (2e-6, 0)])
        for values in (low + high, (low + high)[::-1]):
            self.assertAlmostEqual(measure.window_extreme(time, values, 0, 2e-6), 3.0)
        self.assertAlmostEqual(measure.window_extreme(time, low + high, 0, 1e-6), 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.window_extreme(time, low, 3e-6, 4e-6)


class PeakDrive(unittest.TestCase):
    def waves(self, time, spike_first):
        # a 29.2 mA spike and a 28.4 mA plateau, and a monitor peak 10% above 1.03 mA
        spike = (0.5e-6, 29.2e-3) if spike_first else (3.5e-6, 29.2e-3)
        points = sorted([(0, 28.4e-3), (0.45e-6, 28.4e-3), (0.55e-6, 28.4e-3), (3.45e-6, 28.4e-3),
                         (3.55e-6, 28.4e-3), (4e-6, 28.4e-3), spike])
        return {"monitor": ramp(time, [(0, 0.6e-3), (2e-6, 1.133e-3), (4e-6, 1.03e-3)]),
                "drive": ramp(time, points), **pins(time)}

    def test_peak_and_overshoot_known(self):
        time = np.linspace(0, 4e-6, 4001)
        for spike_first in (True, False):
            result, figures = run_post("drive_dip", time, self.waves(time, spike_first))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["peak_ma"], 29.2, places=3)
            self.assertAlmostEqual(figures["overshoot_pct"], 10.0, places=2)

    def test_startup_prints_its_peak(self):
        time = np.linspace(0, 30e-6, 3001)
        monitor = np.where(time < 12e-6, 0.5e-3, 1.03e-3)
        waves = {"monitor": monitor, "drive": np.where(time < 12e-6, 24e-3, 20e-3), **pins(time)}
        result, figures = run_post("startup", time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["lock_us"], 12, places=1)
        self.assertAlmostEqual(figures["peak_ma"], 24.0, places=3)
        self.assertAlmostEqual(figures["overshoot_pct"], 0.0, places=3)


class Limit(unittest.TestCase):
    def waves(self, time, held=26.9e-3):
        # at the limit of 28.4 mA until 2 us, then held at 26.9 mA
        return {"drive": ramp(time, [(0, 28.4e-3), (2e-6, 28.4e-3), (2.1e-6, held), (4e-6, held)]),
                "pull": ramp(time, [(0, 100e-6), (2e-6, 100e-6), (2.1e-6, 0.4e-6), (4e-6, 0.4e-6)]),
                "pd_sink": ramp(time, [(0, 400e-6), (2e-6, 400e-6), (2.1e-6, 0.8e-6), (4e-6, 0.8e-6)]),
                "monitor": np.full_like(time, 0.64e-3), **pins(time)}

    def test_known_limit_and_pull_down(self):
        time = np.linspace(0, 4e-6, 4001)
        result, figures = run_post("limit", time, self.waves(time))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["held_ma"], 26.9, places=3)
        self.assertAlmostEqual(figures["pulldown_ua"], 0.4, places=4)
        self.assertAlmostEqual(figures["pd_sink_ua"], 0.8, places=4)
        self.assertAlmostEqual(figures["imax_ma"], 28.4, places=3)
        self.assertAlmostEqual(figures["imax_per_iset1"], 28.4 / 1.03, places=3)
        self.assertAlmostEqual(figures["limit_pull_ua"], 100, places=2)

    def test_sink_not_held_at_26_9_ma_fails(self):
        time = np.linspace(0, 4e-6, 4001)
        result, _ = run_post("limit", time, self.waves(time, held=25.5e-3))
        self.assertNotEqual(result.returncode, 0)

    def test_hold_follows_the_pin_current(self):
        # 1.06 mA in ISET1 asks for 26.9 * 1.06 / 1.03 = 27.683 mA, so 26.9 mA no longer passes
        time = np.linspace(0, 4e-6, 4001)
        waves = {**self.waves(time, held=27.683e-3), "iset1": np.full_like(time, 1.06e-3)}
        result, figures = run_post("limit", time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["held_target_ma"], 27.683, places=3)
        self.assertAlmostEqual(figures["imax_tested_ma"], 28.4 * 1.03 / 1.06, places=3)
        waves = {**self.waves(time), "iset1": np.full_like(time, 1.06e-3)}
        result, _ = run_post("limit", time, waves)
        self.assertNotEqual(result.returncode, 0)

    def test_missing_column_fails(self):
        time = np.linspace(0, 4e-6, 401)
        result, _ = run_post("limit", time, self.waves(time), columns=post.COLUMNS)
        self.assertNotEqual(result.returncode, 0)


class DriveWeak(unittest.TestCase):
    def waves(self, time, engaged=True):
        # DIN falls through half its level at 1.01 us and rises through it at 2.01 us
        din = ramp(time, [(0, 3.3), (1e-6, 3.3), (1.02e-6, 0), (2e-6, 0), (2.02e-6, 3.3), (3e-6, 3.3)])
        drive = ramp(time, [(0, 28.4e-3), (1.01e-6, 28.4e-3), (1.06e-6, 10.0e-3), (1.2e-6, 10.3e-3),
                            (2.01e-6, 10.3e-3), (2.03e-6, 31.0e-3), (2.1e-6, 28.4e-3), (3e-6, 28.4e-3)])
        level = 100e-6 if engaged else 0.5e-6
        pull = ramp(time, [(0, level), (1.03e-6, level), (1.04e-6, 0), (2.01e-6, 0), (2.03e-6, level),
                           (3e-6, level)])
        monitor = ramp(time, [(0, 0.64e-3), (1.01e-6, 0.64e-3), (1.2e-6, 96.9e-6), (2.01e-6, 96.9e-6),
                              (2.03e-6, 0.7e-3), (3e-6, 0.64e-3)])
        return {"drive": drive, "pull": pull, "din": din, "monitor": monitor, **pins(time)}

    def test_known_peaks_and_release(self):
        time = np.linspace(0, 3e-6, 30001)
        result, figures = run_post("drive_weak", time, self.waves(time))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["peak_ma"], 28.4, places=3)
        self.assertAlmostEqual(figures["edge_peak_ma"], 31.0, places=3)
        self.assertAlmostEqual(figures["imax_ma"], 28.4, places=3)
        # the pull falls through 1 uA at 1.0399 us, 29.9 ns after DIN's midpoint
        self.assertAlmostEqual(figures["release_ns"], 29.9, delta=0.05)
        self.assertAlmostEqual(figures["release_undershoot_pct"], 0.3 / 18.1 * 100, delta=0.01)
        self.assertAlmostEqual(figures["zero_error_pct"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["overshoot_pct"], (0.7 / 1.03 - 1) * 100, delta=0.01)

    def test_open_photodiode_peaks(self):
        time = np.linspace(0, 3e-6, 30001)
        result, figures = run_post("drive_open", time, self.waves(time))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["peak_ma"], 28.4, places=3)
        self.assertAlmostEqual(figures["edge_peak_ma"], 31.0, places=3)
        self.assertNotIn("release_ns", figures)

    def test_limit_never_engaged_gives_no_release(self):
        time = np.linspace(0, 3e-6, 3001)
        result, figures = run_post("drive_weak", time, self.waves(time, engaged=False))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("peak_ma", figures)
        self.assertNotIn("release_ns", figures)

    def test_din_that_never_falls_fails(self):
        time = np.linspace(0, 3e-6, 3001)
        waves = self.waves(time)
        waves["din"] = np.full_like(time, 3.3)
        result, _ = run_post("drive_weak", time, waves)
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "drive_weak.txt").write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
            result = subprocess.run([sys.executable, "-m", "portlase.post", "drive_weak", folder],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
