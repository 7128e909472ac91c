"""Predictions of the loop model: extinction ratio over a long PRBS, drive edges and jitter.

`python3 -m portlase.model_predict prbs [RESULT]` runs them from the committed parameter files at every
corner and both monitor gains (make model_prbs).
"""
import pathlib
import sys

import numpy as np

from portlase import measure, model
from portlase.patterns import BIT_PERIOD, PATTERNS

MONITOR_GAINS = (0.08, 0.16)
PRBS_ORDER = 15

# the instants of benches/edges.sp: levels at 80% of bits 17 and 19, edges after 1.7 us and 1.95 us
EDGE_LOW_AT = 1.78e-6
EDGE_HIGH_AT = 1.98e-6
RISE_AFTER = 1.7e-6
FALL_AFTER = 1.95e-6
# slope of the drive current over +-1 ns around its mid level, as benches/jitter.sp takes it
SLOPE_SPAN = 1e-9


def edge_times(time, drive):
    """Settled low and high drive, 10-90% rise and 90-10% fall, on the edges pattern."""
    low = float(np.interp(EDGE_LOW_AT, time, drive))
    high = float(np.interp(EDGE_HIGH_AT, time, drive))
    swing = high - low
    if not swing > 0:
        raise measure.MeasureError("the drive at the '1' is not above the '0'")
    rise = (measure.crossing(time, drive, low + 0.9 * swing, True, RISE_AFTER)
            - measure.crossing(time, drive, low + 0.1 * swing, True, RISE_AFTER))
    fall = (measure.crossing(time, drive, high - 0.9 * swing, False, FALL_AFTER)
            - measure.crossing(time, drive, high - 0.1 * swing, False, FALL_AFTER))
    return low, high, rise, fall


def mid_slope(time, drive, low, high, rising, after):
    """Magnitude of the drive's slope over +-SLOPE_SPAN around its first mid-level crossing after `after`."""
    middle = measure.crossing(time, drive, (low + high) / 2, rising, after)
    early = float(np.interp(middle - SLOPE_SPAN, time, drive))
    late = float(np.interp(middle + SLOPE_SPAN, time, drive))
    return abs(late - early) / (2 * SLOPE_SPAN)


def extinction(parameters, eta, order=PRBS_ORDER):
    """Lowest and highest ratio of '1' to '0' monitor samples at 80% of each bit of a PRBS."""
    bits = model.prbs(order)
    monitors, _ = model.BitResponse(parameters, eta, BIT_PERIOD).run(bits)
    levels = np.asarray(bits)
    return measure.extinction_ratio_db(monitors[levels == 1], monitors[levels == 0])


def predictions(parameters, eta):
    p = parameters
    levels = [model.settle(p, eta, level) for level in (0, 1)]
    er_min, er_max = extinction(p, eta)
    time, drive, _ = model.transient(p, eta, PATTERNS["edges"], BIT_PERIOD)
    low, high, rise, fall = edge_times(time, drive)
    slope = min(mid_slope(time, drive, low, high, True, RISE_AFTER),
                mid_slope(time, drive, low, high, False, FALL_AFTER))
    sigma = max(model.drive_noise(p, level) for level in levels)
    return {
        "one_ua": levels[1].i_monitor * 1e6,
        "zero_ua": levels[0].i_monitor * 1e6,
        "zero_loop_error_pct": abs(model.loop_error(p, levels[0])) * 100,
        "one_loop_error_pct": abs(model.loop_error(p, levels[1])) * 100,
        "er_min_db": er_min,
        "er_max_db": er_max,
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "noise_na": sigma * 1e9,
        "slope_ma_ns": slope * 1e-6,
        "jitter_ps": sigma / slope * 1e12,
        "loop_gain_db": min(model.dc_loop_gain_db(p, level) for level in levels),
        "crossover_min_mhz": min(model.crossover_hz(p, level) for level in levels) / 1e6,
        "crossover_max_mhz": max(model.crossover_hz(p, level) for level in levels) / 1e6,
        "phase_margin_deg": min(model.phase_margin_deg(p, level) for level in levels),
    }


COLUMNS = [("er_min_db", "{:.3f}"), ("er_max_db", "{:.3f}"), ("rise_ns", "{:.2f}"), ("fall_ns", "{:.2f}"),
           ("jitter_ps", "{:.1f}"), ("zero_loop_error_pct", "{:.2f}"), ("loop_gain_db", "{:.1f}"),
           ("crossover_min_mhz", "{:.1f}"), ("phase_margin_deg", "{:.1f}")]
CURRENTS = (4.6e-3, 15e-3, 27e-3)


def prbs_lines():
    lines = ["model_prbs: python3 -m portlase.model_predict prbs, from model/parameters/CORNER.json",
             f"made by make model_prbs; PRBS{PRBS_ORDER} ({2 ** PRBS_ORDER - 1} bits) at 10 Mb/s with samples at "
             "80% of each bit, the edges pattern of benches/edges.sp,",
             "and jitter as an estimate, the RMS drive noise from the block runs' .noise densities "
             "(10 kHz to 1 GHz) over the slower mid-level slope", "",
             "corner   eta  " + "  ".join(name for name, _ in COLUMNS)]
    failed = False
    for corner in model.CORNERS:
        for eta in MONITOR_GAINS:
            try:
                figures = predictions(model.load_parameters(corner), eta)
            except (model.ParameterError, measure.MeasureError, ValueError) as error:
                lines.append(f"{corner:8} {eta:.2f} FAILED ({error})")
                failed = True
                continue
            cells = [form.format(figures[name]).rjust(len(name)) for name, form in COLUMNS]
            lines.append(f"{corner:8} {eta:.2f} " + "  ".join(cells))
    return lines, failed


def parameter_lines():
    lines = ["model_parameters: python3 -m portlase.model_predict parameters, from model/parameters/CORNER.json",
             "made by make model_parameters, which first runs python3 -m portlase.model_blocks CORNER "
             "(the decks of benches/model, drawn core extracted)", "",
             "corner   R2 (kOhm)  CPD (pF)  VREF (V)  Iset1 (mA)  Iset0 (uA)  I_max (mA)  window (mA)  "
             "window response (ns)  threshold (mA)"]
    failed = False
    rows = []
    for corner in model.CORNERS:
        try:
            p = model.load_parameters(corner)
        except model.ParameterError as error:
            lines.append(f"{corner:8} FAILED ({error})")
            failed = True
            continue
        lines.append(f"{corner:8} {p.R2 * 1e-3:9.1f}  {p.CPD * 1e12:8.2f}  {p.VREF:8.4f}  {p.Iset1 * 1e3:10.4f}  "
                     f"{p.Iset0 * 1e6:10.2f}  {p.I_max * 1e3:10.3f}  {p.I_window * 1e3:11.3f}  "
                     f"{p.window_response * 1e9:20.1f}  {p.threshold * 1e3:14.2f}")
        for current in CURRENTS:
            fold, out, gate = p.poles(current)
            rows.append(f"{corner:8} {current * 1e3:9.1f}  {p.A(current):5.2f}  {p.Asf(current):5.3f}  "
                        f"{p.gm_eff(current) * 1e3:11.1f}  {p.v_in(current) * 1e3:8.1f}  {fold / 1e6:10.0f}  "
                        f"{out / 1e6:10.0f}  {gate / 1e6:9.0f}")
    lines += ["", "corner   sink (mA)      A    Asf  gm_eff (mS)  pd-vref (mV)  fold (MHz)  out (MHz)  gate (MHz)"]
    return lines + rows, failed


def main(argv):
    commands = {"prbs": prbs_lines, "parameters": parameter_lines}
    if len(argv) not in (2, 3) or argv[1] not in commands:
        sys.exit("usage: python3 -m portlase.model_predict {prbs,parameters} [RESULT]")
    lines, failed = commands[argv[1]]()
    text = "\n".join(lines) + "\n"
    if len(argv) == 3:
        pathlib.Path(argv[2]).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
