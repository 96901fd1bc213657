"""Cycle counts and correction signs of a loop started in lock."""

import numpy as np

from .waveform import MeasurementError

# The proportional path's design centre. A correction smaller than half of
# this share of the offset counts as wrong.
ALPHA_GAMMA = 0.115


def frequency_hz(edges):
    """Mean frequency of a clock from its rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges, need at least three for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    return (edges.size - 1) / (edges[-1] - edges[0])


def slip_per_cycle(ring_hz, ratio, reference_hz):
    """Growth of the fb-minus-ref offset each reference cycle of a free-running loop, in s.

    Positive when fb runs slow, so its edges fall further behind.
    """
    if ring_hz <= 0 or reference_hz <= 0 or ratio <= 0:
        raise MeasurementError("frequencies and ratio must be positive")
    return ratio / ring_hz - 1 / reference_hz


def ring_periods(ring_edges, feedback_edges):
    """Ring periods held by each feedback period, rounded, for fb edges inside the ring record."""
    ring = np.asarray(ring_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if ring.size < 2 or feedback.size < 2:
        raise MeasurementError("too few edges to count ring periods")
    inside = feedback[(feedback > ring[0]) & (feedback < ring[-1])]
    if inside.size < 2:
        raise MeasurementError("fewer than two feedback edges lie inside the ring record")
    # ring phase in periods at each fb edge, by interpolation between ring edges
    cycles = np.interp(inside, ring, np.arange(ring.size))
    return np.rint(np.diff(cycles)).astype(int)


def count_errors(ring_edges, feedback_edges, ratio):
    """Feedback periods that hold other than ratio ring periods; (errors, counts)."""
    counts = ring_periods(ring_edges, feedback_edges)
    return int(np.count_nonzero(counts != ratio)), counts


def corrections(offsets, slip):
    """Change of the edge offset each cycle, less the free-running slip."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise MeasurementError("need at least two edge offsets")
    return np.diff(offsets) - slip


def sign_errors(offsets, slip, alpha_gamma=ALPHA_GAMMA):
    """Cycles whose correction does not oppose the offset, or is under half alpha*gamma of it.

    offsets are fb minus ref in s, one a reference cycle; returns (errors, corrections).
    """
    offsets = np.asarray(offsets, dtype=float)
    change = corrections(offsets, slip)
    before = offsets[:-1]
    wrong = (change * before >= 0) | (np.abs(change) < 0.5 * alpha_gamma * np.abs(before))
    return int(np.count_nonzero(wrong)), change
