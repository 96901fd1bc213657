import pytest

from nilpace.bench_log import read_figures
from nilpace.detector_post import reduce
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
