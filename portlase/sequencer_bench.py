"""Sequencer logic benches: `python3 -m portlase.sequencer_bench cases|reset`."""
import argparse
import importlib
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TESTBENCHES = ROOT / "tests" / "sequencer"
RESET_TESTBENCH = TESTBENCHES / "reset_tb.sv"
CASE_MODULE = "sequencer_cases"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LASERS = ("in_range_0.08", "in_range_0.16", "weak", "open_photodiode", "dead", "open_cathode", "high_forward_voltage")
TCLK_PERIOD_NS = 100
DONE_LIMIT_NS = 20000

# two synchroniser cycles, a start cycle, 36 at each level, and DONE on the last
SEQUENCE_CYCLES = 75

# tester clock cycles after TEST rises at which the drop cases pull it low
DROP_CYCLES = (20, 50, 90)
DROP_LASERS = ("in_range_0.08", "weak")

# the cases kept in the recorded trace of the known-answer tests
RECORDED = ("tt in_range_0.08", "tt weak, TEST dropped after 50 cycles")

FIELDS = ("time_ns", "event", "test", "tmode", "tdata", "in_window", "done", "pass")


class BenchError(Exception):
    pass


def cases():
    plain = [{"name": f"{corner} {laser}", "corner": corner, "laser": laser, "drop_cycle": None}
             for corner in CORNERS for laser in LASERS]
    dropped = [{"name": f"tt {laser}, TEST dropped after {cycle} cycles", "corner": "tt",
                "laser": laser, "drop_cycle": cycle}
               for laser in DROP_LASERS for cycle in DROP_CYCLES]
    return plain + dropped


def expected_pass(laser):
    if laser not in LASERS:
        raise BenchError(f"unknown laser {laser!r}")
    return laser.startswith("in_range")


# trace checks

def test_runs(samples):
    """Split a trace into runs of equal TEST, as (level, samples) in order."""
    runs = []
    for sample in samples:
        level = sample["test"]
        if runs and runs[-1][0] == level:
            runs[-1][1].append(sample)
        else:
            runs.append((level, [sample]))
    return runs


def done_time_ns(run):
    """Time from TEST rising to DONE, and the TCLK rising edges it took, or None."""
    start = run[0]["time_ns"]
    edges = 0
    for sample in run:
        if sample["event"] == "rise":
            edges += 1
        if sample["done"] == "1":
            return sample["time_ns"] - start, edges
    return None


def check_trace(laser, samples):
    """Failures of one case's trace, one message for each check that fails."""
    want = "1" if expected_pass(laser) else "0"
    runs = test_runs(samples)
    highs = [run for level, run in runs if level == "1"]
    failures = []
    if not highs:
        return ["TEST never rose"]

    for level, run in runs:
        if level not in ("0", "1"):
            failures.append(f"TEST unknown ({level}) at {run[0]['time_ns']:g} ns")
        elif level == "0":
            wrong = [sample for sample in run
                     if (sample["tmode"], sample["done"], sample["pass"]) != ("0", "0", "0")]
            if wrong:
                sample = wrong[0]
                failures.append(f"TEST low but TMODE {sample['tmode']} DONE {sample['done']} "
                                f"PASS {sample['pass']} at {sample['time_ns']:g} ns")

    for number, run in enumerate(highs):
        start = run[0]["time_ns"]
        finished = number == len(highs) - 1 or run[-1]["time_ns"] - start >= DONE_LIMIT_NS
        timing = done_time_ns(run)
        if timing is None:
            if finished:
                failures.append(f"DONE never rose after TEST rose at {start:g} ns")
            continue
        delay, edges = timing
        if delay > DONE_LIMIT_NS:
            failures.append(f"DONE {delay / 1000:g} us after TEST, over {DONE_LIMIT_NS / 1000:g} us")
        elif edges != SEQUENCE_CYCLES:
            failures.append(f"DONE after {edges} tester clocks, not {SEQUENCE_CYCLES}")
        after = [sample for sample in run if sample["time_ns"] >= start + delay]
        if any(sample["done"] != "1" for sample in after):
            failures.append(f"DONE fell while TEST stayed high after {start:g} ns")
        wrong = [sample for sample in after if sample["pass"] != want]
        if wrong:
            failures.append(f"PASS {wrong[0]['pass']} with DONE at {wrong[0]['time_ns']:g} ns, expected {want}")
    return failures


def summary(laser, samples):
    """PASS at DONE and the last DONE time in us, for the report lines."""
    highs = [run for level, run in test_runs(samples) if level == "1"]
    if not highs:
        return None, None
    timing = done_time_ns(highs[-1])
    if timing is None:
        return None, None
    delay, _ = timing
    at_done = next(sample for sample in highs[-1] if sample["time_ns"] >= highs[-1][0]["time_ns"] + delay)
    return at_done["pass"], delay / 1000


def read_traces(path):
    try:
        traces = json.loads(pathlib.Path(path).read_text())["cases"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"no readable trace in {path}: {error}") from error
    for trace in traces:
        trace["samples"] = [dict(zip(FIELDS, row)) for row in trace["samples"]]
    return traces


def count_failures(traces, expected_cases):
    names = [trace["case"]["name"] for trace in traces]
    if names != [case["name"] for case in expected_cases]:
        raise BenchError(f"trace holds {len(names)} cases, not the {len(expected_cases)} of the bench")
    total = 0
    lines = []
    for trace in traces:
        case = trace["case"]
        failures = check_trace(case["laser"], trace["samples"])
        passed, done_us = summary(case["laser"], trace["samples"])
        done_text = "never" if done_us is None else f"{done_us:.2f} us"
        verdict = "ok" if not failures else "; ".join(failures)
        lines.append(f"{case['name']}: PASS {passed} DONE {done_text}, {verdict}")
        total += len(failures)
    return total, lines


# runs

def run_folder(mode):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer" / mode)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_model():
    model = importlib.import_module("portlase.model")
    if not callable(getattr(model, "in_window", None)):
        raise BenchError("portlase.model has no in_window")
    for corner in CORNERS:
        model.load_parameters(corner)


def run_cases(folder):
    check_model()
    from cocotb_tools.runner import get_results, get_runner

    trace = folder / "trace.json"
    trace.unlink(missing_ok=True)
    for path in (str(TESTBENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="sequencer", build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module=CASE_MODULE, hdl_toplevel="sequencer", build_dir=folder / "sim",
                          test_dir=folder, seed=1, extra_env={"SEQUENCER_TRACE": str(trace)},
                          log_file=folder / "sim.log")
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise BenchError(f"the cocotb run failed ({failed} of {tests} tests), see {folder / 'sim.log'}")
    return read_traces(trace)


def record(traces, output):
    kept = [{"case": trace["case"], "samples": [[sample[field] for field in FIELDS] for sample in trace["samples"]]}
            for trace in traces if trace["case"]["name"] in RECORDED]
    text = json.dumps({"generator": "python3 -m portlase.sequencer_bench record " + str(output),
                       "note": "generated, two cases of the sequencer bench's trace",
                       "cases": kept})
    pathlib.Path(output).write_text(text + "\n")


def parse_reset_log(text):
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"the reset testbench printed {len(counts)} unknown_outputs lines")
    if not re.search(r"^reset test complete$", text, re.MULTILINE):
        raise BenchError("the reset testbench did not finish its sequences")
    return int(counts[0]), re.findall(r"^unknown: .*$", text, re.MULTILINE)


def run_reset(folder, rtl=RTL):
    program = folder / "reset.vvp"
    program.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_reset_tb", "-o", str(program),
                            str(RESET_TESTBENCH), str(rtl)], capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return parse_reset_log(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m portlase.sequencer_bench")
    parser.add_argument("mode", choices=["cases", "reset", "record"])
    parser.add_argument("output", nargs="?", help="trace file that record writes")
    arguments = parser.parse_args(argv)
    if (arguments.mode == "record") != (arguments.output is not None):
        parser.error("record and only record takes an output file")
    folder = run_folder(arguments.mode)
    try:
        if arguments.mode == "record":
            record(run_cases(folder), arguments.output)
        elif arguments.mode == "cases":
            failures, lines = count_failures(run_cases(folder), cases())
            for line in lines:
                print(line)
            print(f"failures = {failures}")
        else:
            unknown, lines = run_reset(folder)
            for line in lines:
                print(line)
            print(f"unknown_outputs = {unknown}")
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
