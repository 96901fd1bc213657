import math

import pytest

from nilpace.spur import spur_dbc
from nilpace.waveform import MeasurementError


def test_budget_pulse_gives_the_limit():
    # 68 ps at alpha*gamma = 0.115 and 3.2 GHz is the -32 dBc budget
    assert spur_dbc(3.2e9, 0.115, 68e-12) == pytest.approx(-32.0, abs=0.05)


def test_doubling_te_adds_6_db():
    assert spur_dbc(3.2e9, 0.115, 30e-12) - spur_dbc(3.2e9, 0.115, 15e-12) == pytest.approx(
        20 * math.log10(2))


@pytest.mark.parametrize("args", [(3.2e9, 0.115, -1e-12), (0, 0.115, 1e-12), (3.2e9, "x", 1e-12),
                                  (3.2e9, 0.115, float("nan"))])
def test_bad_input_is_refused(args):
    with pytest.raises(MeasurementError):
        spur_dbc(*args)


def _modulated_edges(beta, fout=3.2e9, fref=100e6, periods=20):
    import numpy as np

    edges = []
    for k in range(int(fout / fref * periods) + 1):
        t = k / fout
        # phase modulation beta*sin(2 pi fref t) shifts the edge by -phi/(2 pi fout)
        edges.append(t - beta * np.sin(2 * np.pi * fref * t) / (2 * np.pi * fout))
    return np.array(edges)


def test_spur_from_known_modulation():
    from nilpace.spur import spur_from_edges_dbc

    for beta in (0.01, 0.002):
        expected = 20 * math.log10(beta / 2)
        assert spur_from_edges_dbc(_modulated_edges(beta), 100e6) == pytest.approx(expected, abs=0.2)


def test_spur_from_edges_refuses_short_or_garbled():
    import numpy as np

    from nilpace.spur import spur_from_edges_dbc

    with pytest.raises(MeasurementError):
        spur_from_edges_dbc(np.arange(10) / 3.2e9, 100e6)
    edges = _modulated_edges(0.01)
    edges[5] = edges[4]
    with pytest.raises(MeasurementError):
        spur_from_edges_dbc(edges, 100e6)
    with pytest.raises(MeasurementError, match="whole number"):
        spur_from_edges_dbc(_modulated_edges(0.01)[:100], 100e6)


def test_spur_from_two_reference_periods():
    from nilpace.spur import spur_from_edges_dbc
    # a linear fit alone took part of the sinusoid over so short a window
    for beta in (0.01, 0.04):
        assert spur_from_edges_dbc(_modulated_edges(beta, periods=2), 100e6) == \
            pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_spur_window_a_hair_short_of_two_periods():
    from nilpace.spur import spur_from_edges_dbc
    # a ring a few ppm faster than its average puts 64 periods just under 20 ns
    edges = _modulated_edges(0.01, periods=2) * (1 - 2e-4)
    assert spur_from_edges_dbc(edges, 100e6) == pytest.approx(20 * math.log10(0.01 / 2), abs=0.1)
    with pytest.raises(MeasurementError, match="whole number"):
        spur_from_edges_dbc(_modulated_edges(0.01, periods=2)[:50], 100e6)
