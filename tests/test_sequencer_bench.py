import contextlib
import copy
import io
import pathlib
import sys
import tempfile
import types
import unittest
from unittest import mock

from portlase import sequencer_bench as bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
TRACE = ROOT / "tests" / "cases" / "sequencer_trace.json"
UNKNOWN_PASS = ROOT / "tests" / "cases" / "sequencer_unknown_pass.sv"


def recorded(name):
    traces = {trace["case"]["name"]: trace for trace in bench.read_traces(TRACE)}
    return copy.deepcopy(traces[name])


def high_runs(samples):
    return [run for level, run in bench.test_runs(samples) if level == "1"]


def done_index(samples, run_number=-1):
    run = high_runs(samples)[run_number]
    first = next(sample for sample in run if sample["done"] == "1")
    return samples.index(first)


def synthetic_trace(test_rise_ns, done_edge, edges=90, period_ns=100):
    """TEST rising between tester clocks and DONE from the given rising edge on, PASS high with it."""
    samples = [{"time_ns": 0.0, "event": "test", "test": "0", "tmode": "0", "tdata": "1",
                "in_window": "0", "done": "0", "pass": "0"},
               {"time_ns": float(test_rise_ns), "event": "test", "test": "1", "tmode": "0", "tdata": "1",
                "in_window": "0", "done": "0", "pass": "0"}]
    first_edge = (test_rise_ns // period_ns + 1) * period_ns
    for edge in range(1, edges + 1):
        high = "1" if edge >= done_edge else "0"
        samples.append({"time_ns": float(first_edge + (edge - 1) * period_ns), "event": "rise", "test": "1",
                        "tmode": "1", "tdata": "0", "in_window": "1", "done": high, "pass": high})
    return samples


class Expectation(unittest.TestCase):
    def test_in_range_lasers_pass_and_the_others_fail(self):
        self.assertTrue(bench.expected_pass("in_range_0.08"))
        self.assertTrue(bench.expected_pass("in_range_0.16"))
        for laser in ("weak", "open_photodiode", "dead", "open_cathode", "high_forward_voltage"):
            self.assertFalse(bench.expected_pass(laser))

    def test_unknown_laser_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.expected_pass("nolaser")

    def test_every_corner_and_laser_and_the_drops(self):
        names = [case["name"] for case in bench.cases()]
        self.assertEqual(len(names), 4 * 7 + 2 * 3)
        self.assertEqual(len(set(names)), len(names))
        for name in bench.RECORDED:
            self.assertIn(name, names)


class DoneTime(unittest.TestCase):
    def test_done_on_the_75th_edge(self):
        delay, edges = bench.done_time_ns(synthetic_trace(1020, 75)[1:])
        self.assertAlmostEqual(delay, 7480.0)
        self.assertEqual(edges, 75)

    def test_no_done(self):
        self.assertIsNone(bench.done_time_ns(synthetic_trace(1020, 200)[1:]))

    def test_synthetic_trace_passes_and_counts_late_or_short(self):
        self.assertEqual(bench.check_trace("in_range_0.08", synthetic_trace(1020, 75)), [])
        self.assertEqual(len(bench.check_trace("in_range_0.08", synthetic_trace(1020, 74))), 1)
        self.assertEqual(len(bench.check_trace("in_range_0.08", synthetic_trace(1020, 150))), 1)
        late = bench.check_trace("in_range_0.08", synthetic_trace(1020, 201, edges=220))
        self.assertEqual(len(late), 1)
        self.assertIn("over 20 us", late[0])


class RecordedTrace(unittest.TestCase):
    def test_recorded_cases_have_no_failures(self):
        for name in bench.RECORDED:
            trace = recorded(name)
            self.assertEqual(bench.check_trace(trace["case"]["laser"], trace["samples"]), [], name)

    def test_recorded_done_time(self):
        trace = recorded("tt in_range_0.08")
        passed, done_us = bench.summary("in_range_0.08", trace["samples"])
        self.assertEqual(passed, "1")
        self.assertAlmostEqual(done_us, 7.48, places=6)

    def test_one_wrong_pass_counts_one(self):
        trace = recorded("tt in_range_0.08")
        trace["samples"][done_index(trace["samples"]) + 3]["pass"] = "0"
        self.assertEqual(len(bench.check_trace("in_range_0.08", trace["samples"])), 1)

    def test_expected_result_swapped_counts_one(self):
        trace = recorded("tt in_range_0.08")
        self.assertEqual(len(bench.check_trace("weak", trace["samples"])), 1)

    def test_unknown_pass_counts_one(self):
        trace = recorded("tt weak, TEST dropped after 50 cycles")
        trace["samples"][done_index(trace["samples"])]["pass"] = "x"
        self.assertEqual(len(bench.check_trace("weak", trace["samples"])), 1)

    def test_done_high_while_test_low_counts_one(self):
        trace = recorded("tt weak, TEST dropped after 50 cycles")
        lows = [run for level, run in bench.test_runs(trace["samples"]) if level == "0"]
        lows[1][2]["done"] = "1"
        self.assertEqual(len(bench.check_trace("weak", trace["samples"])), 1)

    def test_tmode_left_high_after_the_drop_counts_one(self):
        trace = recorded("tt weak, TEST dropped after 50 cycles")
        lows = [run for level, run in bench.test_runs(trace["samples"]) if level == "0"]
        lows[1][0]["tmode"] = "1"
        self.assertEqual(len(bench.check_trace("weak", trace["samples"])), 1)

    def test_done_missing_after_reassertion_counts_one(self):
        trace = recorded("tt weak, TEST dropped after 50 cycles")
        for sample in high_runs(trace["samples"])[-1]:
            sample["done"] = "0"
            sample["pass"] = "0"
        self.assertEqual(len(bench.check_trace("weak", trace["samples"])), 1)

    def test_done_falling_counts_one(self):
        trace = recorded("tt in_range_0.08")
        trace["samples"][-1]["done"] = "0"
        self.assertEqual(len(bench.check_trace("in_range_0.08", trace["samples"])), 1)

    def test_case_list_must_match(self):
        traces = bench.read_traces(TRACE)
        with self.assertRaises(bench.BenchError):
            bench.count_failures(traces, bench.cases())
        total, lines = bench.count_failures(traces, [trace["case"] for trace in traces])
        self.assertEqual(total, 0)
        self.assertEqual(len(lines), len(traces))

    def test_unreadable_trace_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "trace.json"
            path.write_text("{\"cases\": [")
            with self.assertRaises(bench.BenchError):
                bench.read_traces(path)
            with self.assertRaises(bench.BenchError):
                bench.read_traces(pathlib.Path(folder) / "missing.json")


class MissingModel(unittest.TestCase):
    def run_main(self, model):
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(sys.modules, {"portlase.model": model}), \
                mock.patch.dict("os.environ", {"SIGNOFF_DIR": folder}), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = bench.main(["cases"])
        return code, output.getvalue()

    def test_model_without_in_window_exits_non_zero(self):
        code, output = self.run_main(types.SimpleNamespace(load_parameters=lambda corner: {}))
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures =", output)

    def test_missing_parameter_file_exits_non_zero(self):
        def load_parameters(corner):
            raise FileNotFoundError(f"model/parameters/{corner}.json")
        model = types.SimpleNamespace(load_parameters=load_parameters, in_window=lambda *arguments: True)
        code, output = self.run_main(model)
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures =", output)


class ResetLog(unittest.TestCase):
    LOG = "reset test complete\nchecks made: 447\nunknown_outputs = 0\n"

    def test_clean_log(self):
        self.assertEqual(bench.parse_reset_log(self.LOG), (0, []))

    def test_reported_unknowns(self):
        log = "unknown: PASS is x at 8750000 ns (output change)\n" + self.LOG.replace("= 0", "= 2")
        count, lines = bench.parse_reset_log(log)
        self.assertEqual(count, 2)
        self.assertEqual(len(lines), 1)

    def test_missing_count_or_unfinished_fails(self):
        for log in ("reset test complete\n", "unknown_outputs = 0\n",
                    self.LOG + "unknown_outputs = 0\n", self.LOG.replace("= 0", "= zero")):
            with self.assertRaises(bench.BenchError):
                bench.parse_reset_log(log)


class ResetTestbench(unittest.TestCase):
    def test_floating_pass_counts_one(self):
        with tempfile.TemporaryDirectory() as folder:
            count, lines = bench.run_reset(pathlib.Path(folder), rtl=UNKNOWN_PASS)
        self.assertEqual(count, 1)
        self.assertEqual(len(lines), 1)
        self.assertIn("PASS", lines[0])


if __name__ == "__main__":
    unittest.main()
