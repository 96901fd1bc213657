import pytest

from nilpace.bench_log import read_figures
from nilpace.detector_post import reduce
from nilpace.first_edge_post import reduce as first_edge_reduce
from nilpace.ring_post import reduce as ring_reduce
from nilpace.waveform import MeasurementError


def test_detector_spur_known_answer():
    figures = read_figures("offset_ps = -3\nmismatch_ps = 65\nte_ps = 68\nalpha_gamma = 0.115\n")
    assert reduce(figures)["spur_dbc"] == pytest.approx(-32.0, abs=0.05)


def test_detector_spur_doubles_with_te():
    small = reduce({"te_ps": 10.0, "alpha_gamma": 0.115})["spur_dbc"]
    large = reduce({"te_ps": 20.0, "alpha_gamma": 0.115})["spur_dbc"]
    assert large - small == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("text", ["alpha_gamma = 0.115\n", "te_ps = nan\nalpha_gamma = 0.115\n",
                                  "te_ps = -5\nalpha_gamma = 0.115\n", "te_ps = x\n"])
def test_detector_bad_logs(text):
    with pytest.raises(MeasurementError):
        reduce(read_figures(text))


def test_read_figures_ignores_prose():
    figures = read_figures("point te_ns 1 flags 0 1\nfirst_edge_errors = 0\nnoise = abc\n")
    assert figures == {"first_edge_errors": 0.0}


# ring bench


def _ring_figures(skip=None, swings=None, failures=0):
    figures = {"point_failures": failures}
    for band in range(32):
        base = 5.0 * 0.97 ** band
        for k, current in enumerate((1.7, 2.3)):
            figures[f"f_b{band:02d}_c{k}_ghz"] = base * (current / 2.0) ** 0.9
            figures[f"i_b{band:02d}_c{k}_ma"] = current
            figures[f"swing_b{band:02d}_c{k}_v"] = 0.2
    figures.update(swings or {})
    figures.pop(skip, None)
    return figures


def test_ring_reduction_known_answer():
    result = ring_reduce(_ring_figures())
    assert result["gamma_b07"] == pytest.approx(0.9)
    assert result["gamma_min"] == pytest.approx(0.9)
    assert result["f_high_ghz"] == pytest.approx(5.0 * 1.15 ** 0.9)
    assert result["f_low_ghz"] == pytest.approx(5.0 * 0.97 ** 31 * 0.85 ** 0.9)
    # the slower band at 2.3 mA against the faster at 1.7 mA
    expected = 100 * (0.97 * (2.3 / 1.7) ** 0.9 - 1)
    assert result["overlap_pct"] == pytest.approx(expected)
    assert result["span_min_pct"] == pytest.approx(100 * ((2.3 / 1.7) ** 0.9 - 1))


@pytest.mark.parametrize("name", ["swing_b00_c0_v", "swing_b31_c1_v"])
def test_ring_least_swing_from_either_end(name):
    result = ring_reduce(_ring_figures(swings={name: 0.15, "swing_b12_c1_v": 0.17}))
    assert result["swing_min_v"] == 0.15


def test_ring_gamma_per_band():
    figures = _ring_figures()
    figures["f_b31_c1_ghz"] = figures["f_b31_c0_ghz"] * (2.3 / 1.7) ** 0.45
    result = ring_reduce(figures)
    assert result["gamma_b31"] == pytest.approx(0.45)
    assert result["gamma_min"] == pytest.approx(0.45)
    assert result["gamma_max"] == pytest.approx(0.9)


def test_ring_failed_points_refuse_the_plan():
    with pytest.raises(MeasurementError, match="steady"):
        ring_reduce(_ring_figures(failures=1))


def test_ring_missing_frequency():
    with pytest.raises(MeasurementError, match="f_b12_c1_ghz"):
        ring_reduce(_ring_figures(skip="f_b12_c1_ghz"))


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan")])
def test_ring_bad_swing(value):
    with pytest.raises(MeasurementError):
        ring_reduce(_ring_figures(swings={"swing_b03_c0_v": value}))


# first_edge bench


def test_first_edge_known_answer():
    figures = read_figures("flag_flip_ps = 35.9375\nbbpd_flip_ps = 1.5625\n")
    assert first_edge_reduce(figures)["flag_to_bbpd_ps"] == pytest.approx(34.375)


@pytest.mark.parametrize("flag, bbpd, expected", [(-39.0, 2.0, -41.0), (2.0, -39.0, 41.0)])
def test_first_edge_sign_follows_the_flag(flag, bbpd, expected):
    result = first_edge_reduce({"flag_flip_ps": flag, "bbpd_flip_ps": bbpd})
    assert result["flag_to_bbpd_ps"] == pytest.approx(expected)


@pytest.mark.parametrize("text", ["bbpd_flip_ps = 1.5\n", "flag_flip_ps = 4.7\n",
                                  "flag_flip_ps = nan\nbbpd_flip_ps = 1.5\n",
                                  "flag_flip_ps = 96.875\nbbpd_flip_ps = 1.5\n",
                                  "flag_flip_ps = 4.7\nbbpd_flip_ps = -96.875\n",
                                  "flag_flip_ps = x\nbbpd_flip_ps = 1.5\n", ""])
def test_first_edge_bad_logs(text):
    with pytest.raises(MeasurementError):
        first_edge_reduce(read_figures(text))
