"""The model bench: block runs, the fitted model and one short whole-loop run at the same corner.

signoff runs it as a command bench in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import os
import pathlib
import sys

import numpy as np

from portlase import measure, model, model_blocks, model_predict

COLUMNS = ["monitor", "iset1", "iset0", "drive"]
# the whole-loop deck holds '0' for the first microsecond and '1' for the second
ZERO_AT = 0.8e-6
ONE_AT = 1.8e-6


def difference_pct(value, reference):
    if not reference > 0:
        raise measure.MeasureError(f"reference {reference!r} is not positive")
    return abs(value / reference - 1) * 100


def settled_levels(folder):
    """The transistors' '0' and '1' monitor currents at 80% of each bit of the whole-loop run."""
    time, waves = measure.read_wrdata(pathlib.Path(folder) / "loop.txt", COLUMNS)
    if time[-1] < ONE_AT:
        raise measure.MeasureError("the whole-loop run ends before its '1' settles")
    return float(np.interp(ZERO_AT, time, waves["monitor"])), float(np.interp(ONE_AT, time, waves["monitor"]))


def environment():
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "temp_c": float(os.environ["SIGNOFF_TEMP"]),
                  "vdd_v": float(os.environ["SIGNOFF_VDD"]), "vddl_v": float(os.environ["SIGNOFF_VDDL"])}
        eta = float(os.environ["SIGNOFF_MONITOR_GAIN"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError, OSError) as error:
        raise model_blocks.SimulationError(f"the bench's environment is incomplete: {error}") from error
    return corner, eta, folder, header, netlist


def main():
    try:
        corner, eta, folder, header, netlist = environment()
        blocks = folder / "blocks"
        logs = model_blocks.run_blocks(blocks, header, netlist)
        data = model_blocks.fit(blocks, logs, corner, "the model bench (python3 -m portlase.model_bench)")
        parameters = model.Parameters(data, "the model bench's block runs")
        model_blocks.run_deck("loop", folder / "loop", header, netlist)
        zero, one = settled_levels(folder / "loop")
        figures = {
            "one_error_pct": difference_pct(model.settle(parameters, eta, 1).i_monitor, one),
            "zero_error_pct": difference_pct(model.settle(parameters, eta, 0).i_monitor, zero),
            "one_transistor_ua": one * 1e6,
            "zero_transistor_ua": zero * 1e6,
            "r2_kohm": parameters.R2 * 1e-3,
            "cpd_pf": parameters.CPD * 1e12,
            "imax_ma": parameters.I_max * 1e3,
            "window_ma": parameters.I_window * 1e3,
        }
        figures.update(model_predict.predictions(parameters, eta))
    except (model_blocks.SimulationError, measure.MeasureError, model.ParameterError, ValueError) as error:
        sys.exit(f"model bench: {error}")
    print("note: figures other than one_error_pct and zero_error_pct come from the model alone; "
          "jitter_ps is an estimate from the block runs' .noise densities")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
