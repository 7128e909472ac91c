"""Electrical characteristics table from sign-off values: python3 -m portlase.datasheet VALUES.csv RUN > RST."""
import csv
import sys

# label, row, conditions
CHARACTERISTICS = [
    ("settled '1' monitor error", "lock_one", "track pattern, eta 0.08 and 0.16"),
    ("settled '0' monitor error", "lock_zero", "track pattern, eta 0.08 and 0.16"),
    ("settled '1' error, mismatch", "lock_one_mismatch", "track pattern, tt, eta 0.08, 30 samples"),
    ("settled '0' error, mismatch", "lock_zero_mismatch", "track pattern, tt, eta 0.08, 30 samples"),
    ("extinction ratio, PRBS7, lowest '1' over highest '0'", "er_prbs7_low", "eta 0.08 and 0.16"),
    ("extinction ratio, PRBS7, highest '1' over lowest '0'", "er_prbs7_high", "eta 0.08 and 0.16"),
    ("extinction ratio, 1000000000, lowest", "er_sparse_low", "eta 0.08 and 0.16"),
    ("extinction ratio, 1000000000, highest", "er_sparse_high", "eta 0.08 and 0.16"),
    ("drive rise time, 10-90 %", "rise", "eta 0.08 and 0.16"),
    ("drive fall time, 90-10 %", "fall", "eta 0.08 and 0.16"),
    ("pulse-width distortion, rail-to-rail input", "pulse_width_distortion", "20 ns edges, 10 Mb/s"),
    ("pulse-width distortion, TTL input", "pwd_ttl", "0.4 V to 2.4 V, 20 ns edges"),
    ("RMS edge jitter, estimate", "jitter", "from .noise"),
    ("loop phase margin", "phase_margin", "both states, eta 0.08 and 0.16"),
    ("loop gain margin", "loop_gain_margin", "both states, eta 0.08 and 0.16"),
    ("ISET1 pin loop phase margin", "iset1_loop_phase_margin", "2 pF and 50 pF on the pin"),
    ("ISET0 pin loop phase margin", "iset0_loop_phase_margin", "2 pF and 50 pF on the pin"),
    ("lock time from a 5 us supply ramp", "startup", "DIN high"),
    ("bias restart, core released with the supply up", "bias_restart", "every output within 1 %"),
    ("bias currents, rising against falling VDD sweep", "bias_sweep_agreement", "VDD 3.0 to 3.6 V"),
    ("TEST rising to DONE", "test_time", "10 MHz tester clock"),
    ("supply current, laser drive excluded", "supply_current", "VDD and VDDL, PRBS7, 10 Mb/s, without the set currents (about 1.13 mA from the reference into VSS)"),
    ("drive limit I_max", "limit_imax", "weak laser, DIN high"),
    ("drive limit pull-down at the worst in-range '1'", "limit_off", "sink held at 26.9 mA x I(ISET1) / 1.03 mA"),
    ("drive limit loop phase margin", "limit_phase_margin", "limiting, eta 0 and 0.03"),
    ("drive limit release", "limit_release", "DIN falling after a limited '1'"),
    ("peak drive, weak laser, DIN high", "peak_weak", "normal mode"),
    ("peak drive, weak laser, '0' to '1' edge", "peak_weak_edge", "normal mode"),
    ("peak drive, weak laser, production test", "peak_test", "test mode, DIN high when TEST rises"),
    ("peak drive, open photodiode", "peak_open", "DIN high"),
    ("peak drive, open photodiode, '0' to '1' edge", "peak_open_edge", "normal mode"),
    ("peak drive on the start-up ramp", "peak_startup", "in-range laser"),
    ("peak drive on the start-up ramp, anode up", "peak_startup_anode", "eta 0, 0.03 and 0.08"),
    ("peak drive in a supply dip to 1.2 V", "peak_dip", "eta 0, 0.03 and 0.08"),
    ("model against transistors, settled '1'", "model_agreement", "model bench, eta 0.08 and 0.16"),
    ("model extinction ratio, PRBS15, lowest", "model_extinction_low", "model, eta 0.08 and 0.16"),
    ("model extinction ratio, PRBS15, highest", "model_extinction_high", "model, eta 0.08 and 0.16"),
    ("model loop error at '0'", "model_zero_loop_error", "model, eta 0.08 and 0.16"),
]


def read_values(path):
    """Rows of a sign-off values.csv as {row: [(where, value, unit)]}."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table (columns {reader.fieldnames})")
        for record in reader:
            if record["value"] == "":
                continue
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
    return rows


def corner_of(where):
    """The corner of a values.csv 'where' field, such as tt in 'tt monitor_gain=0.08'."""
    return where.split()[0]


def require(rows, row, run):
    if row not in rows:
        raise KeyError(f"row {row} has no value in {run}")
    return rows[row]


def summary(entries):
    """Least, typical (the median of the runs at tt) and greatest of a row's values."""
    values = [value for _, value, _ in entries]
    typical = sorted(value for where, value, _ in entries if corner_of(where) == "tt")
    middle = len(typical) // 2
    if not typical:
        median = None
    elif len(typical) % 2:
        median = typical[middle]
    else:
        median = (typical[middle - 1] + typical[middle]) / 2
    return min(values), median, max(values)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, run):
    lines = [
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "",
        "   * - parameter",
        "     - conditions",
        "     - min",
        "     - typ",
        "     - max",
        "     - unit",
    ]
    for label, row, conditions in CHARACTERISTICS:
        entries = require(rows, row, run)
        least, typical, greatest = summary(entries)
        lines += [f"   * - {label}", f"     - {conditions}", f"     - {number(least)}", f"     - {number(typical)}",
                  f"     - {number(greatest)}", f"     - {entries[0][2]}"]
    return "\n".join(lines) + "\n"


def at_corner(entries, corner):
    """The largest value of a row at one corner, over its other conditions."""
    values = [value for where, value, _ in entries if corner_of(where) == corner]
    if not values:
        raise KeyError(f"no value at {corner}")
    return max(values)


def pwd_table(rows, run, corners=("tt", "ss_hot", "ss_cold", "ff_cold")):
    rail, ttl = require(rows, "pulse_width_distortion", run), require(rows, "pwd_ttl", run)
    lines = [
        ".. list-table:: Pulse-width distortion by corner",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - rail-to-rail input (ns)",
        "     - TTL input, 0.4 V to 2.4 V (ns)",
    ]
    for corner in corners:
        lines += [f"   * - {corner}", f"     - {number(at_corner(rail, corner))}", f"     - {number(at_corner(ttl, corner))}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m portlase.datasheet VALUES.csv RUN")
    try:
        rows = read_values(argv[1])
        body = table(rows, argv[2]) + "\n" + pwd_table(rows, argv[2])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(str(error))
    print(f".. generated by python3 -m portlase.datasheet from the values of {argv[2]}; do not edit\n")
    print(body, end="")


if __name__ == "__main__":
    main(sys.argv)
