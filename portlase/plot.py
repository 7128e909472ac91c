"""Datasheet plots from a run folder: python3 -m portlase.plot KIND FOLDER PNG."""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from portlase import measure  # noqa: E402
from portlase.post import COLUMNS  # noqa: E402

TEST_COLUMNS = ["test", "done", "pass", "drive", "monitor", "in_window"]
LOOP_COLUMNS = ["gain_db", "phase_deg"]


def currents(time, waves, shown, png, title=None):
    figure, (drive, monitor) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    drive.plot(time[shown] * 1e6, waves["drive"][shown] * 1e3, color="tab:red", linewidth=0.8)
    drive.set_ylabel("drive (mA)")
    monitor.plot(time[shown] * 1e6, waves["monitor"][shown] * 1e6, color="tab:blue", linewidth=0.8)
    monitor.set_ylabel("monitor (uA)")
    monitor.set_xlabel("time (us)")
    if title:
        drive.set_title(title, fontsize=9)
    for axes in (drive, monitor):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def prbs7(folder, png):
    time, waves = measure.read_wrdata(folder / "prbs7.txt", COLUMNS)
    currents(time, waves, (time >= 1e-6) & (time <= 4e-6), png)


def startup(folder, png):
    time, waves = measure.read_wrdata(folder / "startup.txt", COLUMNS)
    currents(time, waves, time <= 12e-6, png, "5 us supply ramp from 0 V, DIN high")


def loop(folder, png):
    frequency, waves = measure.read_wrdata(folder / "loop_gain.txt", LOOP_COLUMNS)
    crossing = measure.crossing(frequency, waves["gain_db"], 0.0, rising=False)
    phase_at = float(np.interp(crossing, frequency, waves["phase_deg"]))
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    gain.semilogx(frequency, waves["gain_db"], color="tab:red", linewidth=0.8)
    gain.axhline(0, color="black", linewidth=0.5)
    gain.set_ylabel("|L| (dB)")
    gain.set_title(f"crossover {crossing / 1e6:.1f} MHz, phase margin {180 + phase_at:.1f} deg", fontsize=9)
    phase.semilogx(frequency, waves["phase_deg"], color="tab:blue", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def test(folder, png):
    time, waves = measure.read_wrdata(folder / "test_sequence.txt", TEST_COLUMNS)
    figure, (drive, logic) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    drive.plot(time * 1e6, waves["drive"] * 1e3, color="tab:red", linewidth=0.8)
    drive.set_ylabel("drive (mA)")
    for offset, name in enumerate(["test", "in_window", "done", "pass"]):
        level = waves[name] / max(float(np.max(waves[name])), 1e-3)
        logic.plot(time * 1e6, level * 0.8 + 1.2 * (3 - offset), linewidth=0.8, label=name)
    logic.set_yticks([1.2 * (3 - offset) + 0.4 for offset in range(4)])
    logic.set_yticklabels(["TEST", "IN_WINDOW", "DONE", "PASS"], fontsize=8)
    logic.set_xlabel("time (us)")
    for axes in (drive, logic):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


KINDS = {"prbs7": prbs7, "loop": loop, "startup": startup, "test": test}


def main(argv):
    if len(argv) != 4 or argv[1] not in KINDS:
        sys.exit(f"usage: python3 -m portlase.plot {{{','.join(KINDS)}}} FOLDER PNG")
    try:
        KINDS[argv[1]](pathlib.Path(argv[2]), pathlib.Path(argv[3]))
    except measure.MeasureError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main(sys.argv)
