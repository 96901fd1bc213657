import numpy as np
import pytest

from nilpace.lock_checks import (count_errors, corrections, frequency_hz, ring_periods,
                                 sign_errors, slip_per_cycle)
from nilpace.waveform import MeasurementError

RING = 1 / 3.2e9


def test_slip_sign_and_size():
    # ring 0.1% slow at N = 32: fb falls 10 ps further behind each 10 ns
    assert slip_per_cycle(3.2e9 / 1.001, 32, 100e6) == pytest.approx(10e-12, rel=1e-6)
    assert slip_per_cycle(3.2e9 * 1.001, 32, 100e6) < 0


def test_frequency_from_edges():
    assert frequency_hz(np.arange(11) * RING) == pytest.approx(3.2e9)
    with pytest.raises(MeasurementError):
        frequency_hz([1e-9, 2e-9])


def test_counts_of_a_clean_divider():
    ring = 0.1e-9 + np.arange(400) * RING
    feedback = ring[5::32][:-1] + 0.37e-9
    errors, counts = count_errors(ring, feedback, 32)
    assert errors == 0 and np.all(counts == 32) and counts.size >= 10


def test_swallowed_cycle_is_counted():
    ring = np.arange(400) * RING
    picks = [5, 37, 69, 100, 132, 164, 196]
    errors, counts = count_errors(ring, ring[picks] + 0.2e-9, 32)
    assert errors == 1
    assert list(counts) == [32, 32, 31, 32, 32, 32]
    errors, counts = count_errors(ring, ring[picks] + 0.2e-9, 31)
    assert errors == 5


def test_counts_need_edges():
    with pytest.raises(MeasurementError):
        ring_periods(np.arange(10) * RING, [50e-9, 60e-9])


def test_proportional_decay_passes():
    # fb 200 ps late, 11.5% corrected each cycle, ring 0.05% fast
    slip = slip_per_cycle(3.2e9 * 1.0005, 32, 100e6)
    offsets = [200e-12]
    for _ in range(7):
        offsets.append(offsets[-1] * (1 - 0.115) + slip)
    errors, change = sign_errors(offsets, slip)
    assert errors == 0
    assert change[0] == pytest.approx(-0.115 * 200e-12, rel=1e-9)


def test_growing_offset_fails_in_both_signs():
    offsets = np.array([200e-12, 210e-12, 220e-12])
    assert sign_errors(offsets, 0.0)[0] == 2
    assert sign_errors(-offsets, 0.0)[0] == 2


def test_frequency_error_is_not_a_sign_error():
    # a dead pump with the ring slow would shrink the offset by its slip; the slip is removed
    slip = -20e-12
    offsets = 200e-12 + slip * np.arange(6)
    errors, change = sign_errors(offsets, slip)
    assert errors == 5
    assert np.allclose(change, 0, atol=1e-18)


def test_weak_correction_fails():
    offsets = np.array([200e-12, 190e-12, 185e-12])
    errors, _ = sign_errors(offsets, 0.0)
    # 10 ps against a 11.5 ps floor, then 5 ps against 10.9 ps
    assert errors == 2
    assert sign_errors(offsets, 0.0, alpha_gamma=0.06)[0] == 1


def test_corrections_need_two_offsets():
    with pytest.raises(MeasurementError):
        corrections([1e-12], 0.0)
