import numpy as np
import pytest

from nilpace.oscillator_fit import fit
from nilpace.waveform import MeasurementError


def test_power_law_recovered():
    currents = np.array([1.8e-3, 2.0e-3, 2.2e-3])
    frequencies = 3.2e9 * (currents / 2.0e-3) ** 0.8
    law = fit(currents, frequencies)
    assert law.gamma == pytest.approx(0.8, rel=1e-9)
    assert law.f0_hz == pytest.approx(3.2e9, rel=1e-9)
    assert law.i0_a == pytest.approx(2.0e-3)
    assert law.worst_error < 1e-12
    assert law.frequency(2.1e-3) == pytest.approx(3.2e9 * 1.05 ** 0.8, rel=1e-9)


def test_falling_law_and_error_shown():
    currents = np.array([1.0e-3, 1.5e-3, 2.0e-3])
    frequencies = np.array([2.0e9, 1.6e9, 1.5e9])
    law = fit(currents, frequencies)
    assert law.gamma < 0
    assert law.worst_error > 0.01


def test_one_current_refused():
    with pytest.raises(MeasurementError):
        fit([2e-3, 2e-3], [3.1e9, 3.2e9])


def test_garbled_points_refused():
    with pytest.raises(MeasurementError):
        fit([2e-3], [3.2e9])
    with pytest.raises(MeasurementError):
        fit([2e-3, -1e-3], [3.2e9, 3.0e9])
    with pytest.raises(MeasurementError):
        fit([2e-3, float("nan")], [3.2e9, 3.0e9])
    with pytest.raises(MeasurementError):
        fit([2e-3, 1e-3, 3e-3], [3.2e9, 3.0e9])
