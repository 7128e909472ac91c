"""Figures of two signoff runs side by side: python3 -m portlase.compare_runs BEFORE.csv AFTER.csv [PERCENT].

Each row and condition of AFTER's values.csv is looked up in BEFORE's, and the difference is
printed in percent of the value before. A line over PERCENT (default 1) is marked, and the exit
status is 1 if any is, or if a value of AFTER has none before.
"""
import sys

from portlase.datasheet import read_values


def differences(before, after):
    """(row, where, before, after, percent) for every value of after, in after's order."""
    known = {(row, where): value for row, entries in before.items() for where, value, _ in entries}
    lines = []
    for row, entries in after.items():
        for where, value, _ in entries:
            if (row, where) not in known:
                raise KeyError(f"{row} at {where} has no value before")
            old = known[(row, where)]
            percent = 0.0 if value == old else (value - old) / abs(old) * 100 if old else float("inf")
            lines.append((row, where, old, value, percent))
    return lines


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[0])
    limit = float(argv[3]) if len(argv) == 4 else 1.0
    try:
        lines = differences(read_values(argv[1]), read_values(argv[2]))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(str(error))
    over = 0
    for row, where, old, new, percent in lines:
        mark = " over" if abs(percent) > limit else ""
        over += bool(mark)
        print(f"{row:28} {where:34} {old:12.6g} {new:12.6g} {percent:+8.3f} %{mark}")
    print(f"{len(lines)} values, {over} differ by more than {limit:g} %")
    sys.exit(1 if over else 0)


if __name__ == "__main__":
    main(sys.argv)
