"""Waveforms written by ngspice and the edges in them."""

from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or a log that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def rise_times(time, value, low, high):
    """Time from each rising crossing of low to the next crossing of high."""
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    starts = crossings(time, value, low)
    ends = crossings(time, value, high)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError("no rising edge crosses both levels")
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    starts, ends = starts[keep], ends[index[keep]]
    # an edge is only a start followed by its end, before the next start
    following = np.append(starts[1:], np.inf)
    keep = ends < following
    if not np.any(keep):
        raise MeasurementError("no rising edge crosses both levels")
    return ends[keep] - starts[keep]
