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


def startup(time, waves):
    iset1, _ = pin_currents(time, waves)
    outside = np.abs(waves["monitor"] / iset1 - 1) > LOCK_BAND
    if outside[-1]:
        raise measure.MeasureError("the monitor current is outside the lock band at the end of the run")
    last = np.nonzero(outside)[0]
    lock = time[last[-1] + 1] if len(last) else time[0]
    return {"lock_us": float(lock) * 1e6}


BENCHES = {
    "track": track,
    "prbs7": extinction("prbs7"),
    "sparse": extinction("sparse"),
    "startup": startup,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m portlase.post {{{','.join(BENCHES)}}} [FOLDER]")
    bench = argv[1]
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    try:
        time, waves = measure.read_wrdata(folder / f"{bench}.txt", COLUMNS)
        figures = BENCHES[bench](time, waves)
    except measure.MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
