"""Behavioural model of the peak-to-peak control loop, with its parameters taken from block runs."""
import json
import math
import pathlib
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMETER_FOLDER = ROOT / "model" / "parameters"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# monitor gain of each laser the test sequence meets; "dead" conducts but gives no light
LASERS = {
    "in_range_0.08": 0.08,
    "in_range_0.16": 0.16,
    "weak": 0.03,
    "open_photodiode": 0.0,
    "dead": 0.0,
    "open_cathode": 0.08,
    "high_forward_voltage": 0.08,
}

# most drive that a laser lets the sink carry, below what the loop asks at '1', so the sink leaves regulation
HEADROOM = {
    "open_cathode": 0.0,
    "high_forward_voltage": 10e-3,
}


class ParameterError(ValueError):
    pass


def _number(section, key, name):
    try:
        value = float(section[key])
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{name}: {key} is missing or not a number") from error
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {key} is not finite")
    return value


def _table(section, key, name, length=None, rising=False):
    try:
        values = np.asarray(section[key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{name}: {key} is missing or not a list of numbers") from error
    if values.ndim != 1 or len(values) < 2:
        raise ParameterError(f"{name}: {key} needs at least two values")
    if length is not None and len(values) != length:
        raise ParameterError(f"{name}: {key} has {len(values)} values against {length}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name}: {key} holds values that are not finite")
    if rising and np.any(np.diff(values) <= 0):
        raise ParameterError(f"{name}: {key} does not rise")
    return values


def _section(data, key, name):
    section = data.get(key) if isinstance(data, dict) else None
    if not isinstance(section, dict):
        raise ParameterError(f"{name}: section {key} is missing")
    return section


class Parameters:
    """One corner's loop parameters; currents in A, voltages in V, times in s."""

    def __init__(self, data, name="parameters"):
        if not isinstance(data, dict) or not str(data.get("generator", "")).strip():
            raise ParameterError(f"{name}: no generator named")
        self.generator = data["generator"]
        corner = _section(data, "corner", name)
        self.corner = str(corner.get("name", ""))
        self.temp = _number(corner, "temp_c", name)
        self.vdd = _number(corner, "vdd_v", name)

        # laser at this temperature
        laser = _section(data, "laser", name)
        self.threshold = _number(laser, "threshold_a", name)
        self.knee = _number(laser, "knee_a", name)

        # PD node
        board = _section(data, "board", name)
        steering = _section(data, "set_inputs", name)
        amp = _section(data, "loop_amp", name)
        limit = _section(data, "drive_limit", name)
        self.Iset1 = _number(steering, "iset1_a", name)
        self.Iset0 = _number(steering, "iset0_a", name)
        self._pd_v = _table(steering, "pd_v", name, rising=True)
        self._one_a = _table(steering, "one_a", name, len(self._pd_v))
        self._zero_a = _table(steering, "zero_a", name, len(self._pd_v))
        self.VREF = _number(amp, "vref_v", name)
        self.R2 = _number(amp, "r2_ohm", name)
        self.CPD = (sum(_number(board, key, name) for key in ("cpd_f", "pd_pin_f", "photodiode_f", "pd_wire_f"))
                    + _number(amp, "pd_capacitance_f", name) + _number(steering, "pd_capacitance_f", name))

        # static transfers: amplifier, follower, sink
        self._input_v = _table(amp, "input_v", name, rising=True)
        self._aout_v = _table(amp, "aout_v", name, len(self._input_v), rising=True)
        driver = _section(data, "gate_driver", name)
        self._follower_aout_v = _table(driver, "aout_v", name, rising=True)
        self._follower_gate_v = _table(driver, "gate_v", name, len(self._follower_aout_v), rising=True)
        sink = _section(data, "sink", name)
        self._sink_gate_v = _table(sink, "gate_v", name, rising=True)
        self._sink_a = _table(sink, "current_a", name, len(self._sink_gate_v), rising=True)
        self._gm_sink_a = _table(sink, "gm_sink_a", name, rising=True)
        self._gm_eff_s = _table(sink, "gm_eff_s", name, len(self._gm_sink_a))

        # small signal on a grid of sink currents
        self._amp_grid = _table(amp, "sink_a", name, rising=True)
        self._gain = _table(amp, "gain", name, len(self._amp_grid))
        self._output_pole = _table(amp, "output_pole_hz", name, len(self._amp_grid))
        self._fold_pole = _table(amp, "fold_pole_hz", name, len(self._amp_grid))
        self._driver_grid = _table(driver, "sink_a", name, rising=True)
        self._follower_gain = _table(driver, "gain", name, len(self._driver_grid))
        self._gate_pole = _table(driver, "gate_pole_hz", name, len(self._driver_grid))

        # drive limit and window
        self.I_max = _number(limit, "imax_a", name)
        self._copy_sink_a = _table(limit, "sink_a", name, rising=True)
        self._copy_a = _table(limit, "pd_copy_a", name, len(self._copy_sink_a))
        window = _section(data, "window", name)
        self.I_window = _number(window, "threshold_a", name)
        self.PD_threshold = _number(window, "pd_threshold_v", name)
        self.window_response = _number(window, "response_s", name)

        # noise densities in V/rtHz and A/rtHz
        noise = _section(data, "noise", name)
        self.noise_frequency = _table(noise, "frequency_hz", name, rising=True)
        count = len(self.noise_frequency)
        self._noise_grid = _table(noise, "sink_a", name, rising=True)
        rows = noise.get("input_v_rthz")
        if not isinstance(rows, list) or len(rows) != len(self._noise_grid):
            raise ParameterError(f"{name}: input_v_rthz needs one row per noise current")
        self._input_noise = np.array([_table({"row": row}, "row", name, count) for row in rows])
        self._r2_noise = _table(noise, "r2_a_rthz", name, count)
        self._set_noise = {1: _table(noise, "set_one_a_rthz", name, count),
                           0: _table(noise, "set_zero_a_rthz", name, count)}

        for label, value in (("R2", self.R2), ("CPD", self.CPD), ("I_max", self.I_max),
                             ("Iset1", self.Iset1), ("Iset0", self.Iset0), ("knee", self.knee)):
            if not value > 0:
                raise ParameterError(f"{name}: {label} is not positive")
        if np.any(self._gain <= 0) or np.any(self._follower_gain <= 0) or np.any(self._gm_eff_s <= 0):
            raise ParameterError(f"{name}: a gain is not positive")
        if min(self._output_pole.min(), self._fold_pole.min(), self._gate_pole.min()) <= 0:
            raise ParameterError(f"{name}: a pole is not positive")
        if not self.VREF < self.PD_threshold < self.vdd:
            raise ParameterError(f"{name}: the window's pd threshold is not between vref and vdd")

    # set currents steered into PD
    def I_pd(self, level, v_pd):
        return float(np.interp(v_pd, self._pd_v, self._one_a if level else self._zero_a))

    def g_pd(self, level):
        """Output conductance of the steered current, dI/dV at PD."""
        values = self._one_a if level else self._zero_a
        return float(np.polyfit(self._pd_v, values, 1)[0])

    def I_copy(self, i_sink):
        """Current that the drive limit's PD copy takes at this sink current."""
        return float(np.interp(i_sink, self._copy_sink_a, self._copy_a))

    # static transfers
    def amplifier(self, v_in):
        return float(np.interp(v_in, self._input_v, self._aout_v))

    def follower(self, v_aout):
        return float(np.interp(v_aout, self._follower_aout_v, self._follower_gate_v))

    def sink(self, v_gate):
        return float(np.interp(v_gate, self._sink_gate_v, self._sink_a))

    def v_in(self, i_sink):
        """Amplifier input pd - vref at which the sink carries i_sink, its offset included."""
        gate = np.interp(i_sink, self._sink_a, self._sink_gate_v)
        aout = np.interp(gate, self._follower_gate_v, self._follower_aout_v)
        return float(np.interp(aout, self._aout_v, self._input_v))

    def operating_point(self, i_sink):
        """Node voltages pd, aout and gate at which the sink settles at i_sink."""
        gate = float(np.interp(i_sink, self._sink_a, self._sink_gate_v))
        aout = float(np.interp(gate, self._follower_gate_v, self._follower_aout_v))
        return self.VREF + float(np.interp(aout, self._aout_v, self._input_v)), aout, gate

    # small signal at a sink current
    def A(self, i_sink):
        return float(np.interp(i_sink, self._amp_grid, self._gain))

    def Asf(self, i_sink):
        return float(np.interp(i_sink, self._driver_grid, self._follower_gain))

    def gm_eff(self, i_sink):
        return float(np.interp(i_sink, self._gm_sink_a, self._gm_eff_s))

    def poles(self, i_sink):
        """Folding, amplifier output and gate poles in Hz."""
        return (float(np.interp(i_sink, self._amp_grid, self._fold_pole)),
                float(np.interp(i_sink, self._amp_grid, self._output_pole)),
                float(np.interp(i_sink, self._driver_grid, self._gate_pole)))

    def input_noise(self, i_sink):
        """Input-referred voltage noise density of amplifier, follower and sink, V/rtHz."""
        columns = [np.interp(i_sink, self._noise_grid, self._input_noise[:, index])
                   for index in range(len(self.noise_frequency))]
        return np.array(columns)

    def pd_noise(self, level):
        """Noise current density into PD from steering, R2 and its return, A/rtHz."""
        return np.sqrt(self._set_noise[level] ** 2 + self._r2_noise ** 2)


def load_parameters(corner):
    """Parameters of one corner from model/parameters/CORNER.json."""
    path = PARAMETER_FOLDER / f"{corner}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ParameterError(f"no parameter file for corner {corner!r}: {path}") from error
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error
    parameters = Parameters(data, str(path))
    if parameters.corner != corner:
        raise ParameterError(f"{path} holds corner {parameters.corner!r}, not {corner!r}")
    return parameters


# laser
def softplus(x, width):
    if x > 20 * width:
        return x
    return width * math.log1p(math.exp(x / width))


def monitor(parameters, eta, i_drive):
    """Monitor current of the bench laser: eta times the drive above threshold, with its knee."""
    return eta * softplus(i_drive - parameters.threshold, parameters.knee)


def monitor_slope(parameters, eta, i_drive):
    x = (i_drive - parameters.threshold) / parameters.knee
    return eta / (1 + math.exp(-min(max(x, -700.0), 700.0)))


# settled levels
@dataclass(frozen=True)
class Level:
    level: int
    eta: float
    i_drive: float
    i_monitor: float
    v_pd: float
    limited: bool


SETTLE_STEPS = 80


def settle(parameters, eta, level):
    """Settled drive and monitor current of one data level, found by bisection on the PD node's balance."""
    p = parameters

    def excess(i_drive):
        v_pd = p.VREF + p.v_in(i_drive)
        supplied = p.I_pd(level, v_pd) - (v_pd - p.VREF) / p.R2 - p.I_copy(i_drive)
        return monitor(p, eta, i_drive) - supplied

    low, high = 0.0, p.I_max
    if excess(high) < 0:
        v_pd = p.VREF + p.v_in(high)
        return Level(level, eta, high, monitor(p, eta, high), v_pd, True)
    for _ in range(SETTLE_STEPS):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    i_drive = (low + high) / 2
    return Level(level, eta, i_drive, monitor(p, eta, i_drive), p.VREF + p.v_in(i_drive), False)


def loop_error(parameters, level):
    """Static error of the loop: the current steered into PD less the monitor current, over the former."""
    steered = parameters.I_pd(level.level, level.v_pd)
    return (steered - level.i_monitor) / steered


# loop gain
def forward_gain(parameters, i_drive, frequency):
    """Sink current per volt at the amplifier input, A Asf gm_eff with the three poles."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    fold, out, gate = p.poles(i_drive)
    product = p.A(i_drive) * p.Asf(i_drive) * p.gm_eff(i_drive)
    return product / ((1 + s / (2 * np.pi * fold)) * (1 + s / (2 * np.pi * out)) * (1 + s / (2 * np.pi * gate)))


def pd_impedance(parameters, level, frequency):
    """PD node against ground: R2 with its return, the steered current's output conductance and CPD."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / parameters.R2 - parameters.g_pd(level.level) + s * parameters.CPD)


def loop_gain(parameters, level, frequency):
    eta = monitor_slope(parameters, level.eta, level.i_drive)
    return forward_gain(parameters, level.i_drive, frequency) * eta * pd_impedance(parameters, level, frequency)


def dc_loop_gain_db(parameters, level):
    return 20 * math.log10(abs(complex(loop_gain(parameters, level, 0.0))))


def crossover_hz(parameters, level):
    """fc = A Asf gm_eff eta / (2 pi CPD), the crossover above the R2 CPD pole."""
    p = parameters
    i = level.i_drive
    eta = monitor_slope(p, level.eta, i)
    return p.A(i) * p.Asf(i) * p.gm_eff(i) * eta / (2 * math.pi * p.CPD)


def phase_margin_deg(parameters, level, points=4000):
    """Phase margin from the loop gain on a logarithmic grid from 1 kHz to 10 GHz."""
    frequency = np.logspace(3, 10, points)
    gain = loop_gain(parameters, level, frequency)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity inside 1 kHz to 10 GHz")
    index = below[0]
    magnitude = np.log(np.abs(gain[index - 1:index + 1]))
    phase = np.unwrap(np.angle(gain))[index - 1:index + 1]
    crossing = float(np.interp(0.0, magnitude[::-1], phase[::-1]))
    return 180 + math.degrees(crossing)


# bit-by-bit response, linearised about each level
def state_matrix(parameters, level):
    """d/dt of the node deviations: PD, folding node, amplifier output and gate."""
    p = parameters
    i = level.i_drive
    fold, out, gate = (2 * math.pi * pole for pole in p.poles(i))
    transconductance = monitor_slope(p, level.eta, i) * p.gm_eff(i)
    return np.array([
        [(p.g_pd(level.level) - 1 / p.R2) / p.CPD, 0.0, 0.0, -transconductance / p.CPD],
        [fold * p.A(i), -fold, 0.0, 0.0],
        [0.0, out, -out, 0.0],
        [0.0, 0.0, gate * p.Asf(i), -gate],
    ])


def expm(matrix, terms=18):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, terms):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class BitResponse:
    """Closed-form response of each level's linear loop over one bit."""

    def __init__(self, parameters, eta, period, fraction=0.8):
        self.parameters = parameters
        self.period = period
        self.fraction = fraction
        self.levels = {}
        for bit in (0, 1):
            level = settle(parameters, eta, bit)
            if level.limited:
                raise ValueError(f"the '{bit}' level is held by the drive limit, outside the linear model")
            matrix = state_matrix(parameters, level)
            v_pd, v_aout, v_gate = parameters.operating_point(level.i_drive)
            operating = np.array([v_pd, v_aout, v_aout, v_gate])
            self.levels[bit] = {
                "level": level,
                "operating": operating,
                "sample": expm(matrix * fraction * period),
                "end": expm(matrix * period),
                "drive_per_gate": parameters.gm_eff(level.i_drive),
                "monitor_per_gate": monitor_slope(parameters, eta, level.i_drive) * parameters.gm_eff(level.i_drive),
            }

    def run(self, bits, start=None):
        """Monitor and drive current at `fraction` of each bit."""
        state = self.levels[bits[0]]["operating"].copy() if start is None else np.asarray(start, dtype=float)
        monitors = np.empty(len(bits))
        drives = np.empty(len(bits))
        for index, bit in enumerate(bits):
            entry = self.levels[bit]
            deviation = state - entry["operating"]
            sampled = entry["sample"] @ deviation
            monitors[index] = entry["level"].i_monitor + entry["monitor_per_gate"] * sampled[3]
            drives[index] = entry["level"].i_drive + entry["drive_per_gate"] * sampled[3]
            state = entry["operating"] + entry["end"] @ deviation
        return monitors, drives


def prbs(order, count=None):
    """Maximal-length sequence from a Fibonacci register, x^order + x^tap + 1, starting from all ones."""
    taps = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}
    if order not in taps:
        raise ValueError(f"no PRBS of order {order}")
    length = 2 ** order - 1 if count is None else count
    mask = (1 << order) - 1
    state = mask
    bits = []
    for _ in range(length):
        new = ((state >> (order - 1)) ^ (state >> (taps[order] - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


# fixed-step response of the large-signal loop
def transient(parameters, eta, bits, period, step=0.1e-9, start_level=None):
    """Drive and monitor current over the bits, the set current switching at each bit boundary."""
    p = parameters
    first = bits[0] if start_level is None else start_level
    level = settle(p, eta, first)
    v_pd = level.v_pd
    _, v_aout, v_gate = p.operating_point(level.i_drive)
    v_fold = v_aout
    steps_per_bit = int(round(period / step))
    count = steps_per_bit * len(bits)
    time = np.arange(count + 1) * step
    drive = np.empty(count + 1)
    light = np.empty(count + 1)
    i_drive = min(p.sink(v_gate), p.I_max)
    drive[0], light[0] = i_drive, monitor(p, eta, i_drive)
    for index in range(count):
        bit = bits[index // steps_per_bit]
        fold, out, gate = p.poles(i_drive)
        v_pd += step / p.CPD * (p.I_pd(bit, v_pd) - light[index] - (v_pd - p.VREF) / p.R2 - p.I_copy(i_drive))
        v_fold += (p.amplifier(v_pd - p.VREF) - v_fold) * -math.expm1(-2 * math.pi * fold * step)
        v_aout += (v_fold - v_aout) * -math.expm1(-2 * math.pi * out * step)
        v_gate += (p.follower(v_aout) - v_gate) * -math.expm1(-2 * math.pi * gate * step)
        i_drive = min(p.sink(v_gate), p.I_max)
        drive[index + 1] = i_drive
        light[index + 1] = monitor(p, eta, i_drive)
    return time, drive, light


# noise
def drive_noise(parameters, level, low=10e3, high=1e9):
    """RMS drive current noise from the input-referred and PD noise densities, integrated from low to high."""
    p = parameters
    frequency = p.noise_frequency
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the noise spectrum does not cover the band")
    frequency = frequency[inside]
    forward = forward_gain(p, level.i_drive, frequency)
    loop = loop_gain(p, level, frequency)
    impedance = pd_impedance(p, level, frequency)
    voltage = p.input_noise(level.i_drive)[inside]
    current = p.pd_noise(level.level)[inside]
    density = (np.abs(forward / (1 + loop)) ** 2 * voltage ** 2
               + np.abs(forward * impedance / (1 + loop)) ** 2 * current ** 2)
    return math.sqrt(float(np.trapezoid(density, frequency)))


# production test window
def test_drive(parameters, eta, level, time_s, start=None):
    """Drive current and the limit's state time_s after TDATA took `level`.

    A first-order loop, dI/dt = k (Iset - eta (I - threshold)) with k = A Asf gm_eff / CPD, moves the drive
    from `start` (by default the other level's settled drive) and the drive limit holds it at I_max.
    """
    p = parameters
    if start is None:
        start = settle(p, eta, 1 - level).i_drive if eta > 0 else p.I_max
    i_set = p.Iset1 if level else p.Iset0
    rate = p.A(start) * p.Asf(start) * p.gm_eff(start) / p.CPD
    if eta > 0:
        need = p.threshold + i_set / eta
        free = need + (start - need) * math.exp(-rate * eta * time_s)
    else:
        free = start + rate * i_set * time_s
    return min(free, p.I_max), free >= p.I_max


def _need(parameters, eta, level):
    return parameters.threshold + (parameters.Iset1 if level else parameters.Iset0) / eta


def out_of_regulation(parameters, laser, level, time_s):
    """PD above the window's PD threshold, time_s after TDATA took `level`, for a laser with a headroom.

    Where the level needs more drive than the headroom, the drive follows the first-order loop of
    test_drive up to the headroom, and PD then climbs by the monitor deficit over CPD from VREF plus the
    amplifier input at that drive. Where the other level was out of reach, PD starts at VDD: a level out of
    reach is out of regulation at once, and a level in reach stays out until the monitor excess over its set
    current has brought PD down to the threshold.
    """
    if laser not in HEADROOM:
        return False
    p = parameters
    eta = LASERS[laser]
    headroom = HEADROOM[laser]
    i_set = p.Iset1 if level else p.Iset0
    need = _need(p, eta, level)
    other_reached = _need(p, eta, 1 - level) <= headroom
    if need <= headroom:
        if other_reached:
            return False
        excess = monitor(p, eta, headroom) - i_set
        if excess <= 0:
            return True
        return bool(time_s < (p.vdd - p.PD_threshold) * p.CPD / excess)
    if not other_reached:
        return True
    start = settle(p, eta, 1 - level).i_drive
    rate = p.A(start) * p.Asf(start) * p.gm_eff(start) / p.CPD
    reach_s = math.log((need - start) / (need - headroom)) / (rate * eta) if headroom > start else 0.0
    deficit = i_set - monitor(p, eta, headroom)
    climb_s = (p.PD_threshold - p.VREF - p.v_in(headroom)) * p.CPD / deficit
    return bool(time_s >= reach_s + max(climb_s, 0.0))


def in_window(parameters, laser, level, time_s):
    """IN_WINDOW: GATE above the window's lower threshold, the drive limit not engaged and PD regulated.

    time_s runs from the moment TDATA took `level`; the first '1' starts as TMODE rises, when the
    window leaves its parked state, so IN_WINDOW follows the drive one window response later. For a
    laser with a headroom, GATE follows the loop beyond the drive that the laser lets through, so the
    lower decision reads the loop's drive and the limit sees the drive held at the headroom.
    """
    if laser not in LASERS:
        raise ValueError(f"unknown laser {laser!r}, one of {', '.join(LASERS)}")
    if level not in (0, 1):
        raise ValueError(f"level {level!r} is not 0 or 1")
    if not time_s >= 0:
        raise ValueError(f"time {time_s!r} is negative")
    p = parameters
    eta = LASERS[laser]
    seen = time_s - p.window_response
    if seen < 0:
        if level == 1:
            return False
        return in_window(p, laser, 1, math.inf)
    if laser in HEADROOM:
        start = min(settle(p, eta, 1 - level).i_drive, HEADROOM[laser])
        drive, _ = test_drive(p, eta, level, seen, start=start)
        engaged = min(drive, HEADROOM[laser]) >= p.I_max
    else:
        drive, engaged = test_drive(p, eta, level, seen)
    return bool(drive > p.I_window and not engaged and not out_of_regulation(p, laser, level, seen))
