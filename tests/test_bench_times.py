import os
import pathlib
import tempfile
import unittest

from portlase import bench_times


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    command = folder / (log or "run.log").replace(".log", ".log.cmd")
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if log:
        (folder / log).write_text("done\n")
        os.utime(folder / log, (end, end))


class BenchTimes(unittest.TestCase):
    def test_known_times_in_either_order(self):
        with tempfile.TemporaryDirectory() as root:
            root = pathlib.Path(root)
            # track: 30 s then 90 s; loop: one run of 12 s whose post log ends last
            make_run(root / "spec/track/tt", 1000, 1030)
            make_run(root / "spec/track/ss_hot", 2000, 2090)
            make_run(root / "spec/loop/tt", 5000, 5010)
            (root / "spec/loop/tt/post.log").write_text("x = 1\n")
            os.utime(root / "spec/loop/tt/post.log", (5012, 5012))
            times = bench_times.bench_times(root)
            self.assertEqual(times["spec/track"], (2, 120, 90))
            self.assertEqual(times["spec/loop"], (1, 12, 12))

    def test_fault_counts_the_runs_it_repeats(self):
        with tempfile.TemporaryDirectory() as root:
            root = pathlib.Path(root)
            make_run(root / "faults/open_drain", 100, 110, log="patch.log")
            make_run(root / "faults/open_drain/run/spec/track/tt", 120, 160)
            make_run(root / "spec/model/tt", 300, 340, log="command.log")
            times = bench_times.bench_times(root)
            self.assertEqual(times["faults"], (1, 60, 60))
            self.assertEqual(times["spec/model"], (1, 40, 40))
            self.assertNotIn("faults/open_drain/run/spec/track", times)

    def test_run_that_never_ended_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(pathlib.Path(root) / "spec/track/tt", 1000, 1030, log=None)
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(root)

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(root)
            with self.assertRaises(bench_times.TimesError):
                bench_times.bench_times(pathlib.Path(root) / "missing")
