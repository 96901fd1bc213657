"""Reference-to-feedback phase error of a locked loop."""

import numpy as np

from .waveform import MeasurementError


def edge_offsets(reference_edges, feedback_edges):
    """Offset of the nearest feedback edge for each reference edge (fb minus ref).

    Positive means the feedback edge comes late. A feedback edge count that
    differs from the reference's, or an offset over half a period, is an
    error, because the loop has then slipped a cycle.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("too few edges to pair")
    period = np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    if feedback.size == 1:
        nearest = np.full_like(reference, feedback[0])
    offsets = nearest - reference
    window = (feedback >= reference[0] - period / 2) & (feedback < reference[-1] + period / 2)
    if np.count_nonzero(window) != reference.size:
        raise MeasurementError(
            f"{np.count_nonzero(window)} feedback edges against {reference.size} reference edges: "
            "the loop is not locked")
    if np.any(np.abs(offsets) > period / 2):
        worst = offsets[np.argmax(np.abs(offsets))]
        raise MeasurementError(f"a feedback edge lies {worst * 1e9:.2f} ns from its reference edge")
    return offsets


def phase_error_ps(reference_edges, feedback_edges, cycles=20, end_time=None):
    """Largest |fb - ref| edge offset over the last cycles reference edges, in ps."""
    reference = np.asarray(reference_edges, dtype=float)
    if end_time is not None:
        reference = reference[reference <= end_time]
    if reference.size < cycles:
        raise MeasurementError(f"{reference.size} reference edges, need {cycles}")
    feedback = np.asarray(feedback_edges, dtype=float)
    offsets = edge_offsets(reference[-cycles:], feedback)
    return float(np.max(np.abs(offsets)) * 1e12)
