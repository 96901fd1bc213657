"""Reference spur from a net pump pulse every reference cycle.

A net pulse te each cycle moves the output edge by alpha*gamma*te, so the
reference sidebands sit at 20*log10(fout*alpha*gamma*te) relative to the carrier.
"""

import math

from .waveform import MeasurementError


def spur_dbc(fout_hz, alpha_gamma, te_s):
    """Reference spur in dBc for a net pulse te_s each reference cycle."""
    for name, value in (("fout_hz", fout_hz), ("alpha_gamma", alpha_gamma), ("te_s", te_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} must be a finite number, got {value!r}")
    if fout_hz <= 0 or alpha_gamma <= 0:
        raise MeasurementError("fout_hz and alpha_gamma must be positive")
    if te_s < 0:
        raise MeasurementError("te_s is a pulse width and cannot be negative")
    if te_s == 0:
        return -math.inf
    return 20 * math.log10(fout_hz * alpha_gamma * te_s)


def spur_from_edges_dbc(edges, reference_hz):
    """Reference spur of a clock from its rising-edge times.

    The edges are fitted with an ideal clock; what is left is the phase
    modulation. Its component at the reference frequency has amplitude beta
    (in radians), which puts each sideband at 20*log10(beta/2) dBc.
    """
    import numpy as np

    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16:
        raise MeasurementError("need at least 16 edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be finite and increasing")
    if reference_hz <= 0:
        raise MeasurementError("reference_hz must be positive")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    span = edges[-1] - edges[0]
    cycles = span * reference_hz
    if cycles < 2 or abs(cycles - round(cycles)) > 0.05:
        raise MeasurementError(
            f"the edges span {cycles:.2f} reference periods; use a whole number of at least 2")
    phase = 2 * np.pi * (edges - (slope * count + intercept)) / slope
    weights = np.exp(-2j * np.pi * reference_hz * edges)
    beta = 2 * abs(np.mean(phase * weights))
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)
