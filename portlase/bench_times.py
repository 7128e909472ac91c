"""Time that each bench of a signoff run took, from the file times of its run folders.

Run as `python3 -m portlase.bench_times FOLDER`, where FOLDER is signoff's out folder of one run
(build/signoff/portlase after `signoff run signoff/portlase.toml`). A run folder holds a command
file (run.log.cmd, command.log.cmd, and for a fault patch.log.cmd) written as each step starts, and
the logs and results written until it ends. A fault's folder holds the runs it repeats, which count
as part of it. Every run is one ngspice or Python process on one thread, so with no more jobs than
cores its time stands for its CPU time.
"""
import pathlib
import sys

COMMAND = "*.log.cmd"


class TimesError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from a run folder's first command file to the last file written below it."""
    starts = [path.stat().st_mtime for path in folder.glob(COMMAND)]
    logs = [path for path in folder.glob("*.log") if path.is_file()]
    if not logs:
        raise TimesError(f"{folder}: a command file but no log, so the run did not end")
    last = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return last - min(starts)


def bench_times(root):
    """Runs, total and longest seconds for each bench folder (the parent of its run folders)."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    runs = sorted({path.parent for path in root.rglob(COMMAND)})
    outer = [folder for folder in runs if not any(other in folder.parents for other in runs)]
    if not outer:
        raise TimesError(f"{root}: no run folders")
    benches = {}
    for folder in outer:
        bench = str(folder.parent.relative_to(root))
        benches.setdefault(bench, []).append(run_seconds(folder))
    return {bench: (len(times), sum(times), max(times)) for bench, times in benches.items()}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m portlase.bench_times FOLDER")
    try:
        times = bench_times(argv[1])
    except TimesError as error:
        sys.exit(f"bench_times: {error}")
    width = max(len(bench) for bench in times)
    print(f"{'bench':{width}}  runs  seconds  longest")
    for bench, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{bench:{width}}  {runs:4d}  {total:7.0f}  {longest:7.0f}")
    print(f"{'total':{width}}  {sum(t[0] for t in times.values()):4d}  {sum(t[1] for t in times.values()):7.0f}")


if __name__ == "__main__":
    main(sys.argv)
