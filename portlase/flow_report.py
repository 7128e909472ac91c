"""Route violations and worst slack of the sequencer's ORFS run.

Run as `python3 -m portlase.flow_report FOLDER`, where FOLDER is the flow's
work folder (flow/run.sh writes build/flow/NAME). Each figure is printed as
`name = value`.
"""
import math
import pathlib
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

# worst_slack gives 1e30 where no path is constrained
LARGEST_SLACK_NS = 1e6

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(rf"^(setup|hold) ({NUMBER})$")
DERATE_LINE = re.compile(rf"^set_timing_derate -(early|late) ({NUMBER})\s*$")


class ReportError(ValueError):
    pass


def paths(work):
    stage = pathlib.Path(PLATFORM) / DESIGN / "base"
    work = pathlib.Path(work)
    return {
        "route_log": work / "logs" / stage / "5_2_route.log",
        "route_drc": work / "reports" / stage / "5_route_drc.rpt",
        "slack": work / "reports" / stage / "6_corner_slack.rpt",
        "sdc": work / "results" / stage / "6_final.sdc",
    }


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def route_violations(log, drc):
    """Violations after the last detailed-route iteration, checked against the route's DRC report."""
    count = None
    finished = False
    for line in log.splitlines():
        match = VIOLATIONS.match(line.strip())
        if match:
            if finished:
                raise ReportError("violation count after detailed routing completed")
            count = int(match.group(1))
        elif line.strip() == ROUTE_DONE:
            finished = True
    if not finished:
        raise ReportError("detailed routing did not complete")
    if count is None:
        raise ReportError("no violation count in the detailed-route log")
    listed = sum(1 for line in drc.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"the route log counts {count} violations and its DRC report lists {listed}")
    return count


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from the report of flow/corner_slack.tcl."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.match(line)
        figure = SLACK_LINE.match(line)
        if heading:
            corner = heading.group(1)
            if corner not in CORNERS:
                raise ReportError(f"line {number}: unknown corner {corner}")
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} given twice")
            slacks[corner] = {}
        elif figure and corner is not None:
            kind, value = figure.group(1), float(figure.group(2))
            if kind in slacks[corner]:
                raise ReportError(f"line {number}: {kind} slack of {corner} given twice")
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise ReportError(f"line {number}: {corner} has no constrained {kind} path")
            slacks[corner][kind] = value
        else:
            raise ReportError(f"line {number}: cannot read '{line}'")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slacks.get(corner, {}):
                raise ReportError(f"no {kind} slack for the {corner} corner")
    return slacks


def check_derates(sdc):
    found = {}
    for line in sdc.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, factor in DERATES.items():
        if side not in found:
            raise ReportError(f"the final constraints have no {side} derate")
        if abs(found[side] - factor) > 1e-6:
            raise ReportError(f"the final constraints derate {side} paths by {found[side]}, not {factor}")


def figures(work):
    files = paths(work)
    check_derates(read(files["sdc"]))
    slacks = corner_slacks(read(files["slack"]))
    return {
        "route_violations": route_violations(read(files["route_log"]), read(files["route_drc"])),
        "setup_slack_ns": min(slacks[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["hold"] for corner in CORNERS),
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m portlase.flow_report FOLDER")
    try:
        result = figures(argv[1])
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
