import numpy as np
import pytest

from nilpace.oscillation import cycle_amplitudes, settled_frequency, steady_start
from nilpace.waveform import MeasurementError


def _ring(frequency=3.2e9, rise=0.4e-9, stop=8e-9, step=2e-12, final=0.1):
    time = np.arange(0, stop, step)
    amplitude = final * (1 - np.exp(-time / rise))
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_frequency_after_growth():
    time, value = _ring()
    frequency, start, stop, amplitude = settled_frequency(time, value)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert stop - start == pytest.approx(10 / 3.2e9, rel=1e-4)
    assert amplitude == pytest.approx(0.2, rel=0.02)
    # growth by e every 0.4 ns: still 2% short after about 1.6 ns
    assert start > 1.2e-9


def test_half_frequency_is_not_mistaken():
    time, value = _ring(frequency=1.6e9, stop=16e-9)
    frequency, *_ = settled_frequency(time, value)
    assert frequency == pytest.approx(1.6e9, rel=1e-4)


def test_steady_start_takes_the_first_still_run():
    amplitudes = [0.05, 0.08, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1]
    assert steady_start(amplitudes) == 2
    assert steady_start(amplitudes[::-1][:5]) == 0


def test_growing_ring_never_settles():
    time, value = _ring(rise=20e-9)
    with pytest.raises(MeasurementError, match="not steady"):
        settled_frequency(time, value)


def test_short_run_after_settling_fails():
    time, value = _ring(stop=2.5e-9)
    with pytest.raises(MeasurementError):
        settled_frequency(time, value)


def test_small_swing_refused():
    time, value = _ring(final=0.005)
    with pytest.raises(MeasurementError, match="below"):
        settled_frequency(time, value, least_swing=0.08)


def test_amplitudes_per_period():
    time = np.arange(0, 4e-9, 1e-12)
    value = np.where(time < 2e-9, 0.1, 0.3) * np.sin(2 * np.pi * 1e9 * time)
    edges = np.arange(4) * 1e-9 + 1e-12
    amplitudes = cycle_amplitudes(time, value, edges)
    assert amplitudes == pytest.approx([0.2, 0.2, 0.6], rel=1e-3)
