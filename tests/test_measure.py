import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from portlase import measure, post
from portlase.patterns import BIT_PERIOD, PATTERNS, prbs7, pwl_points

ROOT = pathlib.Path(__file__).resolve().parents[1]


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


class ExtinctionRatio(unittest.TestCase):
    def test_tested_currents_give_10_35_db(self):
        lowest, highest = measure.extinction_ratio_db([1.03e-3], [95e-6])
        self.assertAlmostEqual(lowest, 10.351, places=3)
        self.assertAlmostEqual(highest, 10.351, places=3)

    def test_worst_pairs_in_either_order(self):
        for ones, zeros in (([1.0e-3, 1.1e-3], [100e-6, 90e-6]),
                            ([1.1e-3, 1.0e-3], [90e-6, 100e-6])):
            lowest, highest = measure.extinction_ratio_db(ones, zeros)
            self.assertAlmostEqual(lowest, 10.0, places=6)
            self.assertAlmostEqual(highest, 10 * math.log10(1.1e-3 / 90e-6), places=6)

    def test_empty_or_negative_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.extinction_ratio_db([], [1e-4])
        with self.assertRaises(measure.MeasureError):
            measure.extinction_ratio_db([1e-3], [-1e-6])


class Samples(unittest.TestCase):
    def test_sample_at_eighty_percent_of_each_bit(self):
        bits = [1, 0, 1, 1, 0]
        time = np.linspace(0, len(bits) * BIT_PERIOD, 5001)
        phase = (time % BIT_PERIOD) / BIT_PERIOD
        level = np.array(bits + [bits[-1]])[np.minimum((time // BIT_PERIOD).astype(int), len(bits))]
        # a ramp inside each bit tells the sampled instant from its mirror at 20%
        values = level * phase + 2
        ones, zeros = measure.bit_samples(time, values, bits, BIT_PERIOD)
        np.testing.assert_allclose(ones, [2.8, 2.8, 2.8], atol=1e-3)
        np.testing.assert_allclose(zeros, [2.0, 2.0], atol=1e-3)

    def test_bits_beyond_the_waveform_fail(self):
        time = np.linspace(0, 2 * BIT_PERIOD, 11)
        with self.assertRaises(measure.MeasureError):
            measure.bit_samples(time, np.ones_like(time), [1, 0, 1], BIT_PERIOD)

    def test_worst_error_in_either_order(self):
        for samples in ([1.0, 1.05, 0.97], [0.97, 1.05, 1.0]):
            self.assertAlmostEqual(measure.worst_error_pct(samples, 1.0), 5.0)
        self.assertAlmostEqual(measure.worst_error_pct([0.5], 1.0), 50.0)

    def test_window_average_of_a_ramp(self):
        time = np.linspace(0, 1, 101)
        self.assertAlmostEqual(measure.window_average(time, time, 0.2, 0.6), 0.4)


class Files(unittest.TestCase):
    def test_wrdata_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "run.txt"
            time = np.linspace(0, 1e-6, 11)
            write_wrdata(path, time, [time * 2, time * 3])
            read_time, waves = measure.read_wrdata(path, ["a", "b"])
            np.testing.assert_allclose(waves["b"], time * 3)
            np.testing.assert_allclose(read_time, time)

    def test_missing_garbled_or_short_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(folder / "absent.txt", ["a"])
            (folder / "garbled.txt").write_text("0 1\n1e-9 not-a-number\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(folder / "garbled.txt", ["a"])
            write_wrdata(folder / "narrow.txt", np.linspace(0, 1, 5), [np.ones(5)])
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(folder / "narrow.txt", ["a", "b"])


class Benches(unittest.TestCase):
    def run_post(self, bench, time, waves):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(pathlib.Path(folder) / f"{bench}.txt", time,
                         [waves[name] for name in post.COLUMNS])
            return subprocess.run([sys.executable, "-m", "portlase.post", bench, folder],
                                  cwd=ROOT, capture_output=True, text=True)

    def waves_of(self, time, monitor):
        """Pins at their tested currents around a given monitor current."""
        return {"monitor": monitor, "iset1": np.full_like(time, 1.03e-3),
                "iset0": np.full_like(time, 95e-6), "drive": monitor * 20}

    def ideal_levels(self, bits, one, zero):
        time = np.linspace(0, len(bits) * BIT_PERIOD, 40 * len(bits) + 1)
        index = np.minimum((time // BIT_PERIOD).astype(int), len(bits) - 1)
        return time, self.waves_of(time, np.where(np.asarray(bits)[index] == 1, one, zero))

    def test_prbs7_of_ideal_levels(self):
        time, waves = self.ideal_levels(PATTERNS["prbs7"], 1.03e-3, 95e-6)
        result = self.run_post("prbs7", time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("er_min_db = 10.35", result.stdout)
        self.assertIn("er_max_db = 10.35", result.stdout)

    def test_track_error_of_a_low_one(self):
        time, waves = self.ideal_levels(PATTERNS["track"], 1.03e-3 * 0.96, 95e-6 * 1.02)
        result = self.run_post("track", time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("error_one_pct = 4\n", result.stdout)
        self.assertIn("error_zero_pct = 2\n", result.stdout)

    def test_startup_lock_time(self):
        time = np.linspace(0, 30e-6, 3001)
        waves = self.waves_of(time, np.where(time < 12e-6, 0.5e-3, 1.03e-3))
        result = self.run_post("startup", time, waves)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("lock_us = 12", result.stdout)

    def test_startup_never_locked_fails(self):
        time = np.linspace(0, 30e-6, 301)
        waves = self.waves_of(time, np.zeros_like(time))
        self.assertNotEqual(self.run_post("startup", time, waves).returncode, 0)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, "-m", "portlase.post", "prbs7", folder],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class BiasBenches(unittest.TestCase):
    FINALS = [10e-6, 10.2e-6, 9.9e-6, 10.1e-6, 10e-6, 10.04e-6]

    def run_files(self, bench, files):
        with tempfile.TemporaryDirectory() as folder:
            for name, (scale, vectors) in files.items():
                write_wrdata(pathlib.Path(folder) / name, scale, vectors)
            return subprocess.run([sys.executable, "-m", "portlase.post", bench, folder],
                                  cwd=ROOT, capture_output=True, text=True)

    def restart_waves(self, slowest=0, held=0.0, good_delay=0.2e-6):
        """Outputs released at 1 us, each rising as 1 - exp(-t / tau), one of them with the longest tau."""
        time = np.linspace(0, 6e-6, 6001)
        after = np.clip(time - 1e-6, 0, None)
        outputs = []
        for index, final in enumerate(self.FINALS):
            tau = 0.2e-6 if index == slowest else 0.05e-6
            outputs.append(np.where(time < 1e-6, held, final * (1 - np.exp(-after / tau))))
        good = np.where(time > 1e-6 + good_delay, 3.3, 0.0)
        hold = np.where(time < 1e-6, 1.0, 0.0)
        return time, outputs + [good, hold, np.full_like(time, 3.3)]

    def test_restart_of_the_slowest_output_in_either_order(self):
        # 1 % of the final value is reached after tau ln(100), 0.921 us for tau = 0.2 us
        for slowest in (0, 5):
            result = self.run_files("bias_restart", {"bias_restart.txt": self.restart_waves(slowest)})
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["restart_us"]), 0.921, delta=0.005)
            self.assertAlmostEqual(float(figures["good_us"]), 0.2, delta=0.002)
            self.assertAlmostEqual(float(figures["output_ua"]), 10.04, delta=0.01)

    def test_restart_that_cannot_be_judged_fails(self):
        cases = {
            "held on": self.restart_waves(held=5e-6),
            "no bias_good": self.restart_waves(good_delay=10e-6),
        }
        time, vectors = self.restart_waves()
        cases["negative outputs"] = (time, [-vector for vector in vectors[:6]] + vectors[6:])
        cases["bias_good high while held"] = (time, vectors[:6] + [np.full_like(time, 3.3)] + vectors[7:])
        for name, waves in cases.items():
            result = self.run_files("bias_restart", {"bias_restart.txt": waves})
            self.assertNotEqual(result.returncode, 0, name)
        self.assertNotEqual(self.run_files("bias_restart", {}).returncode, 0)

    def sweep_files(self, down_scale=None, gap_at=2.0):
        supply = np.linspace(0, 3.6, 361)
        up = [np.clip(supply - 1, 0, None) * final for final in self.FINALS]
        # below 3.0 V the falling sweep may take another state, which the figure leaves out
        down = [np.where(np.abs(supply - gap_at) < 0.05, 0.5, 1.0) * vector for vector in up]
        if down_scale is not None:
            down[2] = down[2] * np.where(np.abs(supply - 3.3) < 1e-6, down_scale, 1.0)
        good = supply.copy()
        corner = np.full_like(supply, 3.3)
        # the falling sweep is written from 3.6 V down, as ngspice writes it
        return {"bias_sweep_up.txt": (supply, up + [good, corner]),
                "bias_sweep_down.txt": (supply[::-1], [vector[::-1] for vector in down + [good, corner]])}

    def test_sweep_mismatch_above_three_volts(self):
        for scale, expected in ((1.02, 2.0), (0.97, 3.0)):
            result = self.run_files("bias_sweep", self.sweep_files(scale))
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["mismatch_pct"]), expected, places=6)
            self.assertAlmostEqual(float(figures["good_min_pct"]), 100, places=6)
            self.assertAlmostEqual(float(figures["output_ua"]), 2.3 * 10.04, places=6)

    def test_sweep_that_cannot_be_judged_fails(self):
        files = self.sweep_files()
        del files["bias_sweep_down.txt"]
        self.assertNotEqual(self.run_files("bias_sweep", files).returncode, 0)
        files = self.sweep_files()
        supply, vectors = files["bias_sweep_down.txt"]
        files["bias_sweep_down.txt"] = (np.concatenate((supply[:10], supply[:-10])), vectors)
        self.assertNotEqual(self.run_files("bias_sweep", files).returncode, 0)
        files = self.sweep_files(gap_at=3.3)
        result = self.run_files("bias_sweep", files)
        self.assertIn("mismatch_pct = 50\n", result.stdout)


class Patterns(unittest.TestCase):
    def test_prbs7_period_and_balance(self):
        bits = prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_edges_are_twenty_five_ns_wide(self):
        points = pwl_points([0, 1, 1, 0])
        times, levels = zip(*points[1:])
        np.testing.assert_allclose(times, [87.5e-9, 112.5e-9, 287.5e-9, 312.5e-9])
        self.assertEqual(levels, (0, 1, 1, 0))


if __name__ == "__main__":
    unittest.main()
