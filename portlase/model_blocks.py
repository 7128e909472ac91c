"""Block runs of the loop model and the parameters fitted from them.

`python3 -m portlase.model_blocks CORNER` runs the decks of benches/model at one corner, with the drawn
core extracted, and writes model/parameters/CORNER.json (make model_parameters).
"""
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from portlase import measure
from portlase.model import PARAMETER_FOLDER, ROOT, Parameters

DECK_FOLDER = ROOT / "benches" / "model"
BLOCK_DECKS = ("loop_amp", "gate_driver", "sink", "set_inputs", "drive_limit", "window")
CONFIGURATION = ROOT / "signoff" / "portlase.toml"
SIMULATION_TIMEOUT = 900

# sink currents kept in the static tables, and the grid of the stored gm_eff
TABLE_CURRENT = (0.2e-3, 34e-3)
GM_GRID = np.arange(2e-3, 28.01e-3, 0.5e-3)
# sink currents whose pd current fits R2, below those where the drive limit's pd copy conducts
R2_CURRENT = (0.5e-3, 15e-3)
# pull-down current on aout at which the limit counts as holding, about what it takes from the
# loop amplifier while it holds a weak laser
LIMIT_PULL = 50e-6
# frequencies of the flat gain and of the pd capacitance
FLAT_FREQUENCY = 10e3
CAPACITANCE_FREQUENCY = 1e6

FIGURE = re.compile(r"^([a-z][a-z0-9_.]*) = (.+)$", re.M)
FAILURE = re.compile(r"^(error|fatal)|simulation interrupted|timestep too small", re.I | re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SimulationError(RuntimeError):
    pass


# running decks
def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def write_spiceinit(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (pdk / "osdi").is_dir():
        raise SimulationError(f"no PDK models under {pdk}; is PDK_ROOT set?")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/osdi/{model}.osdi" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath {pdk}/models {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck_text, header_text, netlist, monitor_gain=None):
    """The deck with the corner's header and the cells in front, and its own monitor gain replaced."""
    lines = deck_text.splitlines()
    body = [line for line in lines[1:] if not re.match(r"\.param\s+monitor_gain\s*=", line, re.I)]
    head = [lines[0], header_text.rstrip(), f".include {netlist}"]
    if monitor_gain is not None:
        head.append(f".param monitor_gain={monitor_gain:g}")
    return "\n".join(head + body) + "\n"


def run_deck(deck, folder, header_text, netlist, monitor_gain=None):
    """Run one deck of benches/model in its own folder and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    source = DECK_FOLDER / f"{deck}.sp"
    (folder / "run.sp").write_text(compose(source.read_text(), header_text, netlist, monitor_gain))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{deck}: ngspice did not finish: {error}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({reason}), see {folder / 'run.log'}")
    return log


def figures(log):
    """Lines `name = values` of a log, each as a list of numbers."""
    found = {}
    for name, values in FIGURE.findall(log):
        try:
            found[name] = [float(value) for value in values.split()]
        except ValueError:
            continue
    return found


# reading wrdata files
def read_real(path, names):
    return measure.read_wrdata(path, names)


def read_complex(path, names):
    """Frequency and complex vectors of a wrdata file of an ac run (scale, real, imaginary per vector)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 3 * len(names) or data.shape[0] < 1:
        raise measure.MeasureError(f"{path}: expected {len(names)} complex vectors, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: values that are not finite")
    return data[:, 0], {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                        for index, name in enumerate(names)}


# measurements
def flat_value(frequency, response, at=FLAT_FREQUENCY):
    """Magnitude at the first frequency, which must be `at`."""
    if not math.isclose(frequency[0], at, rel_tol=1e-6):
        raise measure.MeasureError(f"the sweep starts at {frequency[0]:g} Hz, not at {at:g} Hz")
    return float(abs(response[0]))


def corner_frequency(frequency, response):
    """First frequency where the magnitude falls to its flat value over sqrt(2), interpolated in log f."""
    magnitude = np.abs(response)
    flat = flat_value(frequency, response)
    below = np.nonzero(magnitude < flat / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the response does not fall by 3 dB inside the sweep")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    level = np.log(magnitude[index - 1:index + 1])
    return float(np.exp(np.interp(math.log(flat / math.sqrt(2)), level[::-1], span[::-1])))


def phase_frequency(frequency, response, degrees):
    """First frequency where the unwrapped phase falls through `degrees`, interpolated in log f."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero(phase < degrees)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError(f"the phase does not fall through {degrees} degrees inside the sweep")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    return float(np.exp(np.interp(degrees, phase[index - 1:index + 1][::-1], span[::-1])))


def capacitance(frequency, admittance, at=CAPACITANCE_FREQUENCY):
    """Capacitance from the imaginary part of an admittance at one frequency of the sweep."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if not math.isclose(frequency[index], at, rel_tol=1e-3):
        raise measure.MeasureError(f"no point at {at:g} Hz in the sweep")
    return float(np.imag(admittance[index]) / (2 * math.pi * frequency[index]))


def resistance(voltage, current, inside):
    """Resistance from a straight-line fit of current against voltage over the points inside."""
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three points to fit a resistance")
    slope = np.polyfit(voltage[inside], current[inside], 1)[0]
    if not slope > 0:
        raise measure.MeasureError("the current does not rise with the voltage")
    return float(1 / slope)


def rising_table(x, y, inside, name):
    """x and y over the points inside, which must rise together."""
    x, y = np.asarray(x)[inside], np.asarray(y)[inside]
    if len(x) < 3 or np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise measure.MeasureError(f"{name}: the table does not rise over the kept range")
    return x, y


def slope_at(x, y, points):
    """dy/dx from central differences, interpolated at the points."""
    return np.interp(points, x, np.gradient(y, x))


def crossing_point(x, y, level):
    """First x where y rises through level."""
    return measure.crossing(np.asarray(x), np.asarray(y), level, rising=True)


def delay(time, cause, effect, cause_level, effect_level):
    """Time from cause rising through its level to effect rising through its own."""
    start = measure.crossing(time, cause, cause_level, rising=True)
    return measure.crossing(time, effect, effect_level, rising=True, start=start) - start


# the board, the laser and the wire load on pd, read from their netlists
def _value(path, pattern):
    text = pathlib.Path(path).read_text()
    match = re.search(pattern, text, re.M)
    if not match:
        raise measure.MeasureError(f"{path}: no line matches {pattern!r}")
    return match


def laser_threshold(temp_c, path=ROOT / "benches/models/laser.spice"):
    """Threshold current and knee width of the bench laser at temp_c."""
    match = _value(path, r"i\(vdrive\) - ([0-9.e+-]+[a-z]*) \* exp\(\(temper \+ ([0-9.]+)\) / ([0-9.]+)\)")
    scale, offset, slope = spice_number(match.group(1)), float(match.group(2)), float(match.group(3))
    knee = spice_number(_value(path, r"^\.subckt laser .*knee=(\S+)").group(1))
    return scale * math.exp((temp_c + offset) / slope), knee


def element_value(path, pattern):
    """Value of the element that pattern finds, through a .param of the same file if it is one."""
    text = _value(path, pattern).group(1)
    reference = re.fullmatch(r"\{(\w+)\}", text)
    if reference:
        text = _value(path, rf"^\.param\s+{reference.group(1)}\s*=\s*(\S+)").group(1)
    return spice_number(text)


def board_capacitances():
    board = ROOT / "benches/models/board.spice"
    return {
        "cpd_f": element_value(board, r"^cpd pd 0 (\S+)"),
        "pd_pin_f": element_value(board, r"^cpd_pin pd 0 (\S+)"),
        "photodiode_f": element_value(ROOT / "benches/models/laser.spice", r"^cphotodiode monitor 0 (\S+)"),
        "pd_wire_f": element_value(ROOT / "spice/portlase.spice", r"^cw_pd pd vss (\S+)"),
    }


# fitting
def grid_files(folder, prefix):
    """Files PREFIX_TARGET.txt of a deck's grid, sorted by the target sink current."""
    found = []
    for path in pathlib.Path(folder).glob(f"{prefix}_*.txt"):
        target = path.stem[len(prefix) + 1:]
        try:
            found.append((spice_number(target), target, path))
        except ValueError:
            continue
    if len(found) < 2:
        raise measure.MeasureError(f"{folder}: fewer than two {prefix} files")
    return sorted(found)


def fit_sink(folder):
    gate, waves = read_real(folder / "sink_dc.txt", ["current"])
    current = waves["current"]
    inside = (current > 0.5 * TABLE_CURRENT[0]) & (current < 1.2 * TABLE_CURRENT[1])
    gate, current = rising_table(gate, current, inside, "sink")
    if current[0] > GM_GRID[0] or current[-1] < GM_GRID[-1]:
        raise measure.MeasureError("the sink sweep does not cover 2 to 28 mA")
    at_gate = np.interp(GM_GRID, current, gate)
    return {"gate_v": gate.tolist(), "current_a": current.tolist(), "gm_sink_a": GM_GRID.tolist(),
            "gm_eff_s": slope_at(gate, current, at_gate).tolist()}


def fit_loop_amp(folder, log):
    pd, waves = read_real(folder / "loop_amp_dc.txt", ["vin", "aout", "gate", "sink", "ipd"])
    ops = figures(log)
    vref = [values[0] for name, values in ops.items() if name.startswith("op_")]
    if not vref:
        raise measure.MeasureError("loop_amp: no operating points printed")
    for name, values in ops.items():
        if name.startswith("op_") and not 0.4 < values[1] - values[2] < 1.2:
            raise measure.MeasureError(f"loop_amp {name}: aout - gate is {values[1] - values[2]:.3f} V, "
                                       "a false operating point of the follower")
    sink = waves["sink"]
    r2 = resistance(pd, -waves["ipd"], (sink > R2_CURRENT[0]) & (sink < R2_CURRENT[1]))
    kept = (sink > TABLE_CURRENT[0]) & (sink < TABLE_CURRENT[1])
    input_v, aout_v = rising_table(waves["vin"], waves["aout"], kept, "loop_amp")

    grid, gain, output_pole, fold_pole, capacitances = [], [], [], [], []
    for current, target, path in grid_files(folder, "gain"):
        frequency, ac = read_complex(path, ["aout", "pd", "vref", "ipd"])
        h = ac["aout"] / (ac["pd"] - ac["vref"])
        _, impedance = read_complex(folder / f"impedance_{target}.txt", ["aout"])
        grid.append(current)
        gain.append(flat_value(frequency, h))
        output_pole.append(corner_frequency(frequency, impedance["aout"]))
        fold_pole.append(phase_frequency(frequency, h / impedance["aout"], -45))
        capacitances.append(capacitance(frequency, -ac["ipd"] / ac["pd"]))
    return {"vref_v": float(np.mean(vref)), "r2_ohm": r2, "pd_capacitance_f": float(np.mean(capacitances)),
            "input_v": input_v.tolist(), "aout_v": aout_v.tolist(), "sink_a": grid, "gain": gain,
            "output_pole_hz": output_pole, "fold_pole_hz": fold_pole}


def fit_gate_driver(folder):
    aout, waves = read_real(folder / "gate_driver_dc.txt", ["gate", "sink"])
    aout, gate = rising_table(aout, waves["gate"], np.ones(len(aout), bool), "gate_driver")
    grid, gain, pole = [], [], []
    for current, _, path in grid_files(folder, "follower"):
        frequency, ac = read_complex(path, ["gate"])
        grid.append(current)
        gain.append(flat_value(frequency, ac["gate"]))
        pole.append(corner_frequency(frequency, ac["gate"]))
    return {"aout_v": aout.tolist(), "gate_v": gate.tolist(), "sink_a": grid, "gain": gain, "gate_pole_hz": pole}


def pin_currents(log, deck):
    pins = figures(log).get("pins")
    if not pins or len(pins) != 2 or min(pins) <= 0:
        raise measure.MeasureError(f"{deck}: no pin currents printed")
    return pins


def fit_set_inputs(folder, log):
    iset1, iset0 = pin_currents(log, "set_inputs")
    pd_v, one = read_real(folder / "set_one_dc.txt", ["current"])
    pd_zero, zero = read_real(folder / "set_zero_dc.txt", ["current"])
    if not np.allclose(pd_v, pd_zero):
        raise measure.MeasureError("set_inputs: the two pd sweeps differ")
    capacitances = []
    for state in ("one", "zero"):
        frequency, ac = read_complex(folder / f"set_{state}_ac.txt", ["ipd"])
        # ipd flows from pd into the holding source, so the node's own admittance is -ipd
        capacitances.append(capacitance(frequency, -ac["ipd"], at=frequency[0]))
    return {"iset1_a": iset1, "iset0_a": iset0, "pd_v": pd_v.tolist(), "one_a": one["current"].tolist(),
            "zero_a": zero["current"].tolist(), "pd_capacitance_f": float(np.mean(capacitances))}


def fit_drive_limit(folder):
    sink, waves = read_real(folder / "drive_limit_dc.txt", ["aout", "copy"])
    pull = -waves["aout"]
    return {"imax_a": crossing_point(sink, pull, LIMIT_PULL), "sink_a": sink[::10].tolist(),
            "pd_copy_a": (-waves["copy"])[::10].tolist(), "pull_at_26m9_a": float(np.interp(26.9e-3, sink, pull))}


def fit_window(folder, log, sink, vdd, vddl):
    printed = figures(log)
    threshold = printed.get("threshold_v")
    if not threshold:
        raise measure.MeasureError("window: no threshold printed")
    pd_threshold = printed.get("pd_threshold_v")
    if not pd_threshold or not 0 < pd_threshold[0] < vdd:
        raise measure.MeasureError("window: no pd threshold between 0 and vdd printed")
    time, waves = read_real(folder / "window_tran.txt", ["tmode", "in_window"])
    return {"threshold_v": threshold[0],
            "threshold_a": float(np.interp(threshold[0], sink["gate_v"], sink["current_a"])),
            "pd_threshold_v": pd_threshold[0],
            "response_s": delay(time, waves["tmode"], waves["in_window"], vdd / 2, vddl / 2)}


def fit_noise(folder, set_folder):
    rows, grid, frequency = [], [], None
    for current, _, path in grid_files(folder, "noise"):
        scale, waves = read_real(path, ["density"])
        if frequency is not None and not np.allclose(scale, frequency):
            raise measure.MeasureError("noise: the spectra have different frequencies")
        frequency = scale
        grid.append(current)
        rows.append(waves["density"].tolist())
    nearest = min(grid_files(folder, "pd_noise"), key=lambda entry: abs(entry[0] - 15e-3))
    scale, r2 = read_real(nearest[2], ["density"])
    _, one = read_real(set_folder / "set_one_noise.txt", ["density"])
    _, zero = read_real(set_folder / "set_zero_noise.txt", ["density"])
    if not np.allclose(scale, frequency) or len(one["density"]) != len(frequency):
        raise measure.MeasureError("noise: the pd spectra have other frequencies")
    return {"frequency_hz": frequency.tolist(), "sink_a": grid, "input_v_rthz": rows,
            "r2_a_rthz": r2["density"].tolist(), "set_one_a_rthz": one["density"].tolist(),
            "set_zero_a_rthz": zero["density"].tolist()}


def run_blocks(folder, header_text, netlist):
    """Run every block deck in folder/DECK and return their logs."""
    logs = {}
    for deck in BLOCK_DECKS:
        logs[deck] = run_deck(deck, pathlib.Path(folder) / deck, header_text, netlist)
    return logs


def fit(folder, logs, corner, generator):
    """The parameter dictionary from the block runs under folder."""
    folder = pathlib.Path(folder)
    threshold, knee = laser_threshold(corner["temp_c"])
    sink = fit_sink(folder / "sink")
    data = {
        "generator": generator,
        "corner": {key: corner[key] for key in ("name", "temp_c", "vdd_v", "vddl_v")},
        "board": board_capacitances(),
        "laser": {"threshold_a": threshold, "knee_a": knee},
        "set_inputs": fit_set_inputs(folder / "set_inputs", logs["set_inputs"]),
        "loop_amp": fit_loop_amp(folder / "loop_amp", logs["loop_amp"]),
        "gate_driver": fit_gate_driver(folder / "gate_driver"),
        "sink": sink,
        "drive_limit": fit_drive_limit(folder / "drive_limit"),
        "window": fit_window(folder / "window", logs["window"], sink, corner["vdd_v"], corner["vddl_v"]),
        "noise": fit_noise(folder / "loop_amp", folder / "set_inputs"),
    }
    Parameters(data, f"block runs under {folder}")
    return data


# make model_parameters: the corners of signoff/portlase.toml with the drawn core extracted
def configuration():
    with open(CONFIGURATION, "rb") as handle:
        project = tomllib.load(handle)
    with open(ROOT / project["include"], "rb") as handle:
        limits = tomllib.load(handle)
    return project, limits


def corner_header(name):
    project, limits = configuration()
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name!r} in the locked limits")
    entry = corners[name]
    text = (ROOT / "design" / "corners" / f"{name}.spice").read_text()
    header = text.rstrip() + f"\n.option seed=1 {project['spice']['options']}\n"
    corner = {"name": name, "temp_c": float(entry["temp"]), "vdd_v": float(entry["vdd"]),
              "vddl_v": float(entry["params"]["vddl"])}
    return header, corner


def core_netlist(path):
    """Every cell of the library, the drawn ones from their merged extraction."""
    project, _ = configuration()
    extracted = {cell["name"]: cell["extracted"] for cell in project.get("cell", []) if "extracted" in cell}
    lines = ["* cells of the model's block runs, written by portlase/model_blocks.py"]
    for cell in project["library"]["cells"]:
        source = ROOT / extracted.get(cell, project["library"]["schematic"].format(cell=cell))
        if not source.is_file():
            raise SimulationError(f"{source} is missing; make extracted builds the drawn core")
        lines.append(f".include {source}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m portlase.model_blocks CORNER")
    name = argv[1]
    folder = ROOT / "build" / "model" / "parameters" / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, corner = corner_header(name)
        netlist = folder / "cells.spice"
        core_netlist(netlist)
        logs = run_blocks(folder, header, netlist)
        data = fit(folder, logs, corner, "make model_parameters (python3 -m portlase.model_blocks "
                   f"{name}), generated from the block runs of benches/model, not edited by hand")
    except (SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"model parameters {name}: {error}")
    PARAMETER_FOLDER.mkdir(parents=True, exist_ok=True)
    target = PARAMETER_FOLDER / f"{name}.json"
    target.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
