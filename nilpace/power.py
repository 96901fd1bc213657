"""Average power drawn from the supplies."""

import numpy as np

from .waveform import MeasurementError


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(v, t) / (stop - start))


def power_mw(supplies, start, stop):
    """Power in mW from {name: (volts, time, current)}.

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    if not supplies:
        raise MeasurementError("no supplies given")
    total = 0.0
    for name, (volts, time, current) in supplies.items():
        drawn = -average(time, current, start, stop)
        if drawn < 0:
            raise MeasurementError(f"supply {name} takes in {-drawn * 1e3:.3f} mA on average")
        total += volts * drawn
    return total * 1e3
