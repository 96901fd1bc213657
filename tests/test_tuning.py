import pytest

from nilpace.tuning import band_plan, gamma
from nilpace.waveform import MeasurementError


def test_known_band_plan():
    plan = band_plan({0: [2.0, 2.4], 1: [2.3, 2.7], 2: [2.65, 3.1]})
    assert plan["f_low_ghz"] == 2.0
    assert plan["f_high_ghz"] == 3.1
    # 2.4 over 2.3 and 2.7 over 2.65: the least is the second
    assert plan["overlap_pct"] == pytest.approx(100 * 0.05 / 2.65)


def test_bands_numbered_from_the_fast_end():
    plan = band_plan({0: [2.65, 3.1], 1: [2.3, 2.7], 2: [2.0, 2.4]})
    assert plan["f_low_ghz"] == 2.0
    assert plan["f_high_ghz"] == 3.1
    assert plan["overlap_pct"] == pytest.approx(100 * 0.05 / 2.65)


def test_gap_gives_negative_overlap():
    plan = band_plan({0: [2.0, 2.2], 1: [2.3, 2.5]})
    assert plan["overlap_pct"] == pytest.approx(-100 * 0.1 / 2.3)


def test_least_overlap_in_either_order():
    a = band_plan({0: [2.0, 2.5], 1: [2.4, 2.8], 2: [2.6, 3.0]})
    b = band_plan({0: [2.0, 2.6], 1: [2.4, 2.7], 2: [2.6, 3.0]})
    assert a["overlap_pct"] == pytest.approx(100 * (2.5 - 2.4) / 2.4)
    assert b["overlap_pct"] == pytest.approx(100 * (2.7 - 2.6) / 2.6)


@pytest.mark.parametrize("bands", [{0: [2.0, 2.2]},
                                   {0: [2.0, 2.1, 2.2], 1: [2.3, 2.4, 2.5]},
                                   {0: [2.2, 2.0], 1: [2.3, 2.5]},
                                   {0: [2.0, 2.2], 2: [2.3, 2.5]},
                                   {0: [2.0, 2.2], 1: [2.5, 2.7], 2: [2.3, 2.5]},
                                   {0: [2.0, 2.6], 1: [2.3, 2.5], 2: [2.6, 2.9]},
                                   {0: [2.0, float("nan")], 1: [2.3, 2.5]},
                                   {0: [-2.0, 2.2], 1: [2.3, 2.5]}])
def test_bad_tables_are_refused(bands):
    with pytest.raises(MeasurementError):
        band_plan(bands)


def test_gamma_known_answer():
    currents = [1.7, 2.0, 2.3]
    frequencies = [i ** 0.8 for i in currents]
    assert gamma(frequencies, currents) == pytest.approx(0.8)
    assert gamma(frequencies[::-1], currents[::-1]) == pytest.approx(0.8)
    assert gamma([2.0, 2.0 * (2.3 / 1.7) ** 1.1], [1.7, 2.3]) == pytest.approx(1.1)


def test_gamma_refuses_bad_points():
    with pytest.raises(MeasurementError):
        gamma([1.0, 1.1], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        gamma([1.0, 1.1], [1.0])
    with pytest.raises(MeasurementError):
        gamma([1.0, 0.0], [1.0, 1.2])
