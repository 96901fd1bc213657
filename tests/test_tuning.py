import pytest

from nilpace.ring_post import reduce
from nilpace.tuning import band_plan, gamma
from nilpace.waveform import MeasurementError


def test_known_band_plan():
    plan = band_plan({0: [2.0, 2.2, 2.4], 1: [2.3, 2.5, 2.7], 2: [2.65, 2.9, 3.1]})
    assert plan["f_low_ghz"] == 2.0
    assert plan["f_high_ghz"] == 3.1
    # 2.4 over 2.3 and 2.7 over 2.65: the least is the second
    assert plan["overlap_pct"] == pytest.approx(100 * 0.05 / 2.65)


def test_bands_numbered_from_the_fast_end():
    plan = band_plan({0: [2.65, 2.9, 3.1], 1: [2.3, 2.5, 2.7], 2: [2.0, 2.2, 2.4]})
    assert plan["f_low_ghz"] == 2.0
    assert plan["f_high_ghz"] == 3.1
    assert plan["overlap_pct"] == pytest.approx(100 * 0.05 / 2.65)


def test_gap_gives_negative_overlap():
    plan = band_plan({0: [2.0, 2.1, 2.2], 1: [2.3, 2.4, 2.5]})
    assert plan["overlap_pct"] == pytest.approx(-100 * 0.1 / 2.3)


def test_least_overlap_in_either_order():
    a = band_plan({0: [2.0, 2.2, 2.5], 1: [2.4, 2.6, 2.8], 2: [2.6, 2.8, 3.0]})
    b = band_plan({0: [2.0, 2.2, 2.6], 1: [2.4, 2.6, 2.7], 2: [2.6, 2.8, 3.0]})
    assert a["overlap_pct"] == pytest.approx(100 * (2.5 - 2.4) / 2.4)
    assert b["overlap_pct"] == pytest.approx(100 * (2.7 - 2.6) / 2.6)


@pytest.mark.parametrize("bands", [{0: [2.0, 2.1, 2.2]}, {0: [2.0, 2.1], 1: [2, 3, 4]},
                                   {0: [2.2, 2.1, 2.0], 1: [2.3, 2.4, 2.5]},
                                   {0: [2.0, 2.1, 2.2], 2: [2.3, 2.4, 2.5]},
                                   {0: [2.0, 2.1, 2.2], 1: [2.5, 2.6, 2.7], 2: [2.3, 2.4, 2.5]},
                                   {0: [2.0, float("nan"), 2.2], 1: [2.3, 2.4, 2.5]}])
def test_bad_tables_are_refused(bands):
    with pytest.raises(MeasurementError):
        band_plan(bands)


def test_gamma_known_answer():
    currents = [1.7, 2.0, 2.3]
    frequencies = [i ** 0.8 for i in currents]
    assert gamma(frequencies, currents) == pytest.approx(0.8)
    assert gamma(frequencies[::-1], currents[::-1]) == pytest.approx(0.8)
    with pytest.raises(MeasurementError):
        gamma([1.0, 1.1], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        gamma([1.0, 1.1], [1.0])


def _ring_log(skip=None):
    lines = ["itail_c0_ma = 1.7", "itail_c1_ma = 2.0", "itail_c2_ma = 2.3"]
    for band in range(32):
        base = 5.0 * 0.97 ** band
        for k, current in enumerate((1.7, 2.0, 2.3)):
            name = f"f_b{band:02d}_c{k}_ghz"
            if name != skip:
                lines.append(f"{name} = {base * (current / 2.0) ** 0.9}")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_ring_reduction_known_answer():
    result = reduce(_ring_log())
    assert result["gamma_b07"] == pytest.approx(0.9)
    assert result["f_high_ghz"] == pytest.approx(5.0 * 1.15 ** 0.9)
    assert result["f_low_ghz"] == pytest.approx(5.0 * 0.97 ** 31 * 0.85 ** 0.9)
    # the slower band at 2.3 mA against the faster at 1.7 mA
    expected = 100 * (0.97 * 1.15 ** 0.9 / 0.85 ** 0.9 - 1)
    assert result["overlap_pct"] == pytest.approx(expected)


def test_ring_reduction_missing_frequency():
    with pytest.raises(MeasurementError, match="f_b12_c1_ghz"):
        reduce(_ring_log(skip="f_b12_c1_ghz"))
