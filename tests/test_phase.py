import numpy as np
import pytest

from nilpace.phase import edge_offsets, phase_error_ps
from nilpace.waveform import MeasurementError

PERIOD = 10e-9


def test_settling_step_gives_last_window_error():
    reference = np.arange(60) * PERIOD + 1e-9
    # fb late by 1 ns decaying by 11.5% a cycle
    error = 1e-9 * 0.885 ** np.arange(60)
    feedback = reference + error
    expected = error[-20:].max() * 1e12
    assert phase_error_ps(reference, feedback) == pytest.approx(expected, rel=1e-9)


def test_sign_of_offsets():
    reference = np.arange(5) * PERIOD
    assert np.all(edge_offsets(reference, reference + 30e-12) > 0)
    assert np.all(edge_offsets(reference, reference - 30e-12) < 0)


def test_worst_is_found_in_either_order():
    reference = np.arange(20) * PERIOD
    first = reference.copy()
    first[3] += 40e-12
    first[9] -= 25e-12
    second = reference.copy()
    second[3] += 25e-12
    second[9] -= 40e-12
    assert phase_error_ps(reference, first) == pytest.approx(40, rel=1e-9)
    assert phase_error_ps(reference, second) == pytest.approx(40, rel=1e-9)


def test_cycle_slip_is_an_error():
    reference = np.arange(30) * PERIOD
    feedback = reference * 1.1
    with pytest.raises(MeasurementError):
        phase_error_ps(reference, feedback)


def test_too_few_edges():
    with pytest.raises(MeasurementError):
        phase_error_ps(np.arange(5) * PERIOD, np.arange(5) * PERIOD)
