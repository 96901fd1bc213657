import pytest

from nilpace.ring_points import RingPoint, drift_scaled, preset_code
from nilpace.waveform import MeasurementError

CODES = [96, 128, 160]


def test_preset_code_on_a_line():
    frequencies = [3.0e9 + 3e6 * (c - 96) for c in CODES]
    code, slope = preset_code(3.1e9, CODES, frequencies)
    assert code == pytest.approx(96 + 100 / 3)
    assert slope == pytest.approx(3e6)


def test_preset_code_takes_the_segment_of_the_target():
    frequencies = [3.0e9, 3.1e9, 3.3e9]
    assert preset_code(3.2e9, CODES, frequencies) == pytest.approx((144, 6.25e6))
    assert preset_code(3.05e9, CODES, frequencies) == pytest.approx((112, 3.125e6))


def test_preset_code_extends_the_nearer_segment():
    frequencies = [3.0e9, 3.1e9, 3.3e9]
    assert preset_code(2.95e9, CODES, frequencies)[0] == pytest.approx(80)
    assert preset_code(3.4e9, CODES, frequencies)[0] == pytest.approx(176)


@pytest.mark.parametrize("codes, frequencies", [
    ([96, 160], [3.1e9, 3.0e9]),
    ([160, 96], [3.0e9, 3.1e9]),
    ([96], [3.0e9]),
    ([96, 128, 160], [3.0e9, 3.1e9]),
])
def test_preset_code_refuses_bad_points(codes, frequencies):
    with pytest.raises(MeasurementError):
        preset_code(3.05e9, codes, frequencies)


def _point(code, frequency):
    return RingPoint(13, code, frequency, (2e-3,) * 3, (0.6,) * 3, 0.09, 2e-9, f"ring_b13_c{code:03d}")


def test_drift_scales_frequency_only():
    points = [_point(96, 3.1e9), _point(160, 3.3e9)]
    early, settled = _point(130, 3.2e9), _point(130, 3.168e9)
    scaled = drift_scaled(points, early, settled)
    assert [p.frequency_hz for p in scaled] == pytest.approx([3.069e9, 3.267e9])
    assert scaled[0].tail_current_a == points[0].tail_current_a
    assert points[0].frequency_hz == 3.1e9


def test_drift_scaled_refuses_a_dead_reading():
    with pytest.raises(MeasurementError):
        drift_scaled([_point(96, 3.1e9)], _point(130, 0.0), _point(130, 3.1e9))
