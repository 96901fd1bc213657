"""Settled frequency of a free-running oscillator from its waveform."""

import numpy as np

from .waveform import MeasurementError, crossings


def cycle_amplitudes(time, value, edges):
    """Peak-to-peak of value over each period between successive rising edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(time, edges)
    return np.array([np.ptp(value[start:stop]) if stop > start else 0.0
                     for start, stop in zip(index[:-1], index[1:])])


def steady_start(amplitudes, tolerance=0.02, run=5):
    """First period from which run periods agree in amplitude within tolerance of their mean.

    Returns None when the amplitude never holds that still.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    for first in range(amplitudes.size - run + 1):
        window = amplitudes[first:first + run]
        mean = np.mean(window)
        if mean > 0 and np.ptp(window) <= tolerance * mean:
            return first
    return None


def settled_frequency(time, value, after=0.0, tolerance=0.02, run=5, periods=10, least_swing=0.0):
    """Frequency over the periods that follow a steady amplitude.

    The amplitude is steady once run successive periods agree within
    tolerance, and the frequency is taken over the next periods periods.
    Returns (frequency, start, stop, amplitude), times in seconds; raises
    MeasurementError when the waveform never settles or is too short.
    """
    edges = crossings(time, value, 0.0)
    edges = edges[edges > after]
    if edges.size < run + 2:
        raise MeasurementError(f"{edges.size} rising crossings after {after * 1e9:.2f} ns, "
                               "not a running oscillator")
    amplitudes = cycle_amplitudes(time, value, edges)
    first = steady_start(amplitudes, tolerance, run)
    if first is None:
        raise MeasurementError(f"amplitude not steady within {tolerance:.0%} over {run} periods "
                               f"in {amplitudes.size} periods")
    begin = first + run
    if begin + periods >= edges.size:
        raise MeasurementError(f"amplitude steady from period {first}, but only "
                               f"{edges.size - 1 - begin} periods follow, need {periods}")
    amplitude = float(np.mean(amplitudes[first:begin]))
    if amplitude < least_swing:
        raise MeasurementError(f"steady swing {amplitude * 1e3:.1f} mV is below "
                               f"{least_swing * 1e3:.1f} mV")
    start, stop = edges[begin], edges[begin + periods]
    return periods / (stop - start), float(start), float(stop), amplitude
