"""Figures taken from sampled bench waveforms."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path, columns):
    """Scale and columns of an ngspice wrdata file, which repeats the scale before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {len(columns)} vectors, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def read_wrdata(path, columns):
    """Time and columns of a transient's wrdata file."""
    time, waves = load_wrdata(path, columns)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, waves


def read_sweep(path, columns):
    """Swept value and columns of a dc sweep's wrdata file, in rising order of the swept value."""
    scale, waves = load_wrdata(path, columns)
    steps = np.diff(scale)
    if np.all(steps < 0):
        return scale[::-1], {name: wave[::-1] for name, wave in waves.items()}
    if not np.all(steps > 0):
        raise MeasureError(f"{path}: the swept value does not change in one direction")
    return scale, waves


def bit_samples(time, values, bits, period, fraction=0.8, first=0):
    """Value at `fraction` of each bit from index `first` on, split by level."""
    if not 0 < fraction < 1:
        raise MeasureError(f"sample fraction {fraction} outside (0, 1)")
    indices = np.arange(first, len(bits))
    instants = (indices + fraction) * period
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("bits to sample lie outside the waveform")
    samples = np.interp(instants, time, values)
    levels = np.asarray(bits)[first:]
    return samples[levels == 1], samples[levels == 0]


def extinction_ratio_db(ones, zeros):
    """Lowest and highest ratio of a '1' sample to a '0' sample, in dB."""
    ones = np.asarray(ones, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("no '1' or no '0' samples")
    if np.min(ones) <= 0 or np.min(zeros) <= 0:
        raise MeasureError("a sample is not positive, so no ratio exists")
    lowest = 10 * math.log10(np.min(ones) / np.max(zeros))
    highest = 10 * math.log10(np.max(ones) / np.min(zeros))
    return lowest, highest


def worst_error_pct(samples, target):
    """Largest absolute deviation of the samples from target, in percent."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) == 0:
        raise MeasureError("no samples")
    if not target > 0:
        raise MeasureError(f"target {target} is not positive")
    return float(np.max(np.abs(samples / target - 1)) * 100)


def window_average(time, values, start, stop):
    """Time average over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start}..{stop} outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def crossing(time, values, level, rising, start=None):
    """First instant after start where values cross level in the given direction, interpolated."""
    begin = time[0] if start is None else start
    above = values > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > begin))[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {begin:g} s")
    index = edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def window_extreme(time, values, start, stop, largest=True):
    """Largest (or smallest) value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no waveform points in {start}..{stop}")
    return float(np.max(values[inside]) if largest else np.min(values[inside]))
