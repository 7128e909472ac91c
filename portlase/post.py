"""Figures of the transient benches from the waveforms their decks write.

Run after a deck as `python3 -m portlase.post BENCH [FOLDER]`; FOLDER defaults
to $SIGNOFF_DIR. Each figure is printed as `name = value`.
"""
import os
import pathlib
import sys

import numpy as np

from portlase import measure
from portlase.patterns import BIT_PERIOD, LEAD_IN_BITS, PATTERNS

COLUMNS = ["monitor", "iset1", "iset0", "drive"]
LOCK_BAND = 0.05
PIN_WINDOW = 10e-6

# benches/limit.sp lets the weak laser drive the sink to the limit until 2 us, then holds it where
# the worst in-range '1' needs it, 26.9 mA at the tested 1.03 mA and in proportion to the ISET1 pin current
LIMIT_WINDOW = (1.5e-6, 2.0e-6)
HOLD_WINDOW = (3.5e-6, 4.0e-6)
WORST_ONE = 26.9e-3
TESTED_ISET1 = 1.03e-3
HELD_TOLERANCE = 0.002

# the limit counts as engaged above this pull-down current and as let go below RELEASED
ENGAGED = 10e-6
RELEASED = 1e-6
SETTLED_FRACTION = 0.8

# bias benches: every output, settled within 1 %, its final value over the last 0.5 us
BIAS_OUTPUTS = ["buffer", "steering", "amp", "driver", "window", "hold"]
BIAS_BAND = 0.01
BIAS_FINAL_WINDOW = 0.5e-6
SWEEP_FROM = 3.0


def pin_currents(time, waves):
    start = max(time[-1] / 2, time[-1] - PIN_WINDOW)
    return (measure.window_average(time, waves["iset1"], start, time[-1]),
            measure.window_average(time, waves["iset0"], start, time[-1]))


def track(time, waves):
    bits = PATTERNS["track"]
    iset1, iset0 = pin_currents(time, waves)
    ones, zeros = measure.bit_samples(time, waves["monitor"], bits, BIT_PERIOD, first=LEAD_IN_BITS - 1)
    step = bits.index(0) * BIT_PERIOD
    inside = (time >= step) & (time <= step + BIT_PERIOD)
    if not np.any(inside):
        raise measure.MeasureError("no waveform points in the bit after the step")
    lowest = float(np.min(waves["monitor"][inside]))
    return {
        "error_one_pct": measure.worst_error_pct(ones, iset1),
        "error_zero_pct": measure.worst_error_pct(zeros, iset0),
        "lowest_after_step_ua": lowest * 1e6,
        "undershoot_pct": max(0.0, (iset0 - lowest) / (iset1 - iset0) * 100),
    }


def extinction(name):
    def figures(time, waves):
        ones, zeros = measure.bit_samples(time, waves["monitor"], PATTERNS[name], BIT_PERIOD,
                                          first=LEAD_IN_BITS)
        lowest, highest = measure.extinction_ratio_db(ones, zeros)
        return {
            "er_min_db": lowest,
            "er_max_db": highest,
            "one_min_ua": float(np.min(ones)) * 1e6,
            "one_max_ua": float(np.max(ones)) * 1e6,
            "zero_min_ua": float(np.min(zeros)) * 1e6,
            "zero_max_ua": float(np.max(zeros)) * 1e6,
        }
    return figures


def peak_drive(time, waves):
    """Highest drive current, and the highest monitor current against the ISET1 pin current."""
    iset1, _ = pin_currents(time, waves)
    return {"peak_ma": float(np.max(waves["drive"])) * 1e3,
            "overshoot_pct": (float(np.max(waves["monitor"])) / iset1 - 1) * 100}


def startup(time, waves):
    iset1, _ = pin_currents(time, waves)
    outside = np.abs(waves["monitor"] / iset1 - 1) > LOCK_BAND
    if outside[-1]:
        raise measure.MeasureError("the monitor current is outside the lock band at the end of the run")
    last = np.nonzero(outside)[0]
    lock = time[last[-1] + 1] if len(last) else time[0]
    return {"lock_us": float(lock) * 1e6, **peak_drive(time, waves)}


def bias_restart(time, waves):
    """Time from the bench's release of the core until every output settles and bias_good rises."""
    release = measure.crossing(time, waves["release"], 0.5, rising=False)
    supply = float(waves["vdd"][-1])
    outputs = np.array([waves[name] for name in BIAS_OUTPUTS])
    final = np.array([measure.window_average(time, output, time[-1] - BIAS_FINAL_WINDOW, time[-1])
                      for output in outputs])
    if not np.all(final > 0):
        raise measure.MeasureError("an output current is not positive at the end of the run")

    # the bench must have held the core off, with bias_good low
    held = time < release
    held_current = float(np.max(np.abs(outputs[:, held])))
    if held_current > BIAS_BAND * np.min(final):
        raise measure.MeasureError(f"the outputs carried {held_current * 1e9:.3g} nA while held off and end at "
                                   f"{np.min(final) * 1e9:.3g} nA, so the core was not held off or never restarted")
    if np.max(waves["good"][held]) > supply / 2:
        raise measure.MeasureError("bias_good was high while the core was held off")
    if waves["good"][-1] < 0.9 * supply:
        raise measure.MeasureError("bias_good is not high at the end of the run")

    outside = np.any(np.abs(outputs / final[:, None] - 1) > BIAS_BAND, axis=0)
    if outside[-1]:
        raise measure.MeasureError("an output is outside its band at the end of the run")
    settled = time[np.nonzero(outside)[0][-1] + 1]
    good = measure.crossing(time, waves["good"], supply / 2, rising=True, start=release)
    return {
        "restart_us": (settled - release) * 1e6,
        "good_us": (good - release) * 1e6,
        "held_na": held_current * 1e9,
        "output_ua": float(np.mean(final)) * 1e6,
    }


def bias_sweep(up, down):
    """Largest difference between the outputs of the rising and the falling supply sweep above 3.0 V."""
    (supply, rising), (falling_supply, falling) = up, down
    if len(supply) != len(falling_supply) or not np.allclose(supply, falling_supply):
        raise measure.MeasureError("the two sweeps do not share their supply points")
    above = supply >= SWEEP_FROM - 1e-9
    if not np.any(above) or supply[-1] < SWEEP_FROM:
        raise measure.MeasureError(f"the sweeps do not reach {SWEEP_FROM} V")
    ups = np.array([rising[name][above] for name in BIAS_OUTPUTS])
    downs = np.array([falling[name][above] for name in BIAS_OUTPUTS])
    if not np.all(ups > 0):
        raise measure.MeasureError(f"an output of the rising sweep is not positive above {SWEEP_FROM} V")
    good = np.concatenate((rising["good"][above], falling["good"][above])) / np.tile(supply[above], 2)
    corner = float(rising["corner"][0])
    return {
        "mismatch_pct": float(np.max(np.abs(downs / ups - 1))) * 100,
        "good_min_pct": float(np.min(good)) * 100,
        "output_ua": float(np.interp(corner, supply, np.mean(
            [rising[name] for name in BIAS_OUTPUTS], axis=0))) * 1e6,
    }


def limit(time, waves):
    held = measure.window_average(time, waves["drive"], *HOLD_WINDOW)
    target = WORST_ONE * measure.window_average(time, waves["iset1"], *HOLD_WINDOW) / TESTED_ISET1
    if abs(held / target - 1) > HELD_TOLERANCE:
        raise measure.MeasureError(f"the sink is held at {held * 1e3:.3f} mA, not at {target * 1e3:.3f} mA")
    imax = measure.window_average(time, waves["drive"], *LIMIT_WINDOW)
    iset1 = measure.window_average(time, waves["iset1"], *LIMIT_WINDOW)
    return {
        "held_ma": held * 1e3,
        "held_target_ma": target * 1e3,
        "imax_tested_ma": imax * TESTED_ISET1 / iset1 * 1e3,
        "pulldown_ua": measure.window_average(time, waves["pull"], *HOLD_WINDOW) * 1e6,
        "pd_sink_ua": measure.window_average(time, waves["pd_sink"], *HOLD_WINDOW) * 1e6,
        "imax_ma": imax * 1e3,
        "imax_per_iset1": imax / iset1,
        "limit_pull_ua": measure.window_average(time, waves["pull"], *LIMIT_WINDOW) * 1e6,
    }


def din_edges(time, waves):
    """DIN's fall and the rise after it, at half its high level."""
    half = float(np.max(waves["din"])) / 2
    fall = measure.crossing(time, waves["din"], half, rising=False)
    return fall, measure.crossing(time, waves["din"], half, rising=True, start=fall)


def drive_held(time, waves):
    """Peak drive with DIN high from the start and after a later '1' edge."""
    iset1, _ = pin_currents(time, waves)
    fall, rise = din_edges(time, waves)
    return {
        "peak_ma": measure.window_extreme(time, waves["drive"], time[0], fall) * 1e3,
        "edge_peak_ma": measure.window_extreme(time, waves["drive"], rise, time[-1]) * 1e3,
        "overshoot_pct": (float(np.max(waves["monitor"])) / iset1 - 1) * 100,
    }


def drive_weak(time, waves):
    """drive_held, and the release at the '0' between the two '1's."""
    _, iset0 = pin_currents(time, waves)
    fall, rise = din_edges(time, waves)
    held_from = fall - 0.2 * (rise - fall)
    figures = drive_held(time, waves)
    imax = measure.window_average(time, waves["drive"], held_from, fall)
    figures["imax_ma"] = imax * 1e3
    if measure.window_extreme(time, waves["pull"], held_from, fall, largest=False) < ENGAGED:
        print("note: the limit is not engaged before DIN falls, so no release is measured")
        return figures

    # the pull-down lets go, and the '0' settles without undershoot or a stuck level
    let_go = measure.crossing(time, waves["pull"], RELEASED, rising=False, start=fall)
    settled = fall + SETTLED_FRACTION * (rise - fall)
    zero = float(np.interp(settled, time, waves["drive"]))
    lowest = measure.window_extreme(time, waves["drive"], fall, settled, largest=False)
    if not imax > zero:
        raise measure.MeasureError("the drive at the settled '0' is not below the limit")
    figures.update({
        "release_ns": (let_go - fall) * 1e9,
        "release_undershoot_pct": (zero - lowest) / (imax - zero) * 100,
        "zero_error_pct": abs(float(np.interp(settled, time, waves["monitor"])) / iset0 - 1) * 100,
    })
    return figures


BENCHES = {
    "track": track,
    "prbs7": extinction("prbs7"),
    "sparse": extinction("sparse"),
    "startup": startup,
    "limit": limit,
    "drive_weak": drive_weak,
    "drive_test": peak_drive,
    "drive_open": drive_held,
    "drive_dip": peak_drive,
    "startup_anode": peak_drive,
    "bias_restart": bias_restart,
}

SWEEPS = {"bias_sweep": bias_sweep}

BENCH_COLUMNS = {
    "limit": COLUMNS + ["pull", "pd_sink"],
    "drive_weak": COLUMNS + ["pull", "din"],
    "drive_open": COLUMNS + ["din"],
    "bias_restart": BIAS_OUTPUTS + ["good", "release", "vdd"],
    "bias_sweep": BIAS_OUTPUTS + ["good", "corner"],
}


def main(argv):
    names = list(BENCHES) + list(SWEEPS)
    if len(argv) not in (2, 3) or argv[1] not in names:
        sys.exit(f"usage: python3 -m portlase.post {{{','.join(names)}}} [FOLDER]")
    bench = argv[1]
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    columns = BENCH_COLUMNS.get(bench, COLUMNS)
    try:
        if bench in SWEEPS:
            figures = SWEEPS[bench](*(measure.read_sweep(folder / f"{bench}_{direction}.txt", columns)
                                      for direction in ("up", "down")))
        else:
            figures = BENCHES[bench](*measure.read_wrdata(folder / f"{bench}.txt", columns))
    except measure.MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

if __name__ == "__main__":
    main(sys.argv)
