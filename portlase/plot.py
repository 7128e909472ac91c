"""Drive and monitor current of a prbs7 run: python3 -m portlase.plot FOLDER PNG."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from portlase import measure  # noqa: E402
from portlase.post import COLUMNS  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m portlase.plot FOLDER PNG")
    folder, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        time, waves = measure.read_wrdata(folder / "prbs7.txt", COLUMNS)
    except measure.MeasureError as error:
        sys.exit(str(error))
    shown = (time >= 1e-6) & (time <= 4e-6)
    figure, (drive, monitor) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    drive.plot(time[shown] * 1e6, waves["drive"][shown] * 1e3, color="tab:red", linewidth=0.8)
    drive.set_ylabel("drive (mA)")
    monitor.plot(time[shown] * 1e6, waves["monitor"][shown] * 1e6, color="tab:blue", linewidth=0.8)
    monitor.set_ylabel("monitor (uA)")
    monitor.set_xlabel("time (us)")
    for axes in (drive, monitor):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv)
