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

    The edges are fitted with an ideal clock and a sinusoid at the reference
    frequency together, so that a window of only a few reference periods
    gives the modulation in full. The sinusoid's amplitude beta (in radians)
    puts each sideband at 20*log10(beta/2) dBc.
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
    slope = np.polyfit(count, edges, 1)[0]
    span = edges[-1] - edges[0]
    cycles = span * reference_hz
    if round(cycles) < 2 or abs(cycles - round(cycles)) > 0.05:
        raise MeasurementError(
            f"the edges span {cycles:.2f} reference periods; use a whole number of at least 2")
    angle = 2 * np.pi * reference_hz * edges
    basis = np.column_stack([np.ones_like(count, dtype=float), count, np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    beta = 2 * np.pi * np.hypot(coefficients[2], coefficients[3]) / slope
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)
