"""Power law of ring frequency against tail current within one band."""

import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError


@dataclass
class PowerLaw:
    """f = f0 (I / i0) ** gamma."""
    f0_hz: float
    i0_a: float
    gamma: float
    worst_error: float

    def frequency(self, current_a):
        return self.f0_hz * (np.asarray(current_a, dtype=float) / self.i0_a) ** self.gamma


def fit(currents_a, frequencies_hz):
    """Least-squares power law through points of one band, referred to the middle point.

    worst_error is the largest relative miss of the fit at the points.
    """
    currents = np.asarray(currents_a, dtype=float)
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if currents.ndim != 1 or currents.shape != frequencies.shape:
        raise MeasurementError("currents and frequencies must be equal one-dimensional lists")
    if currents.size < 2:
        raise MeasurementError(f"{currents.size} points, need at least two for a power law")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("currents and frequencies must be finite")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise MeasurementError("currents and frequencies must be positive")
    if np.ptp(np.log(currents)) < 1e-6:
        raise MeasurementError("the points share one current, so no slope can be found")
    gamma, intercept = np.polyfit(np.log(currents), np.log(frequencies), 1)
    i0 = float(currents[currents.size // 2])
    f0 = math.exp(intercept + gamma * math.log(i0))
    law = PowerLaw(f0, i0, float(gamma), 0.0)
    law.worst_error = float(np.max(np.abs(law.frequency(currents) / frequencies - 1)))
    return law
