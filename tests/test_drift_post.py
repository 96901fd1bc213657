import numpy as np
import pytest

from nilpace import drift_post
from nilpace.drift_post import reduce, window_frequencies
from nilpace.waveform import MeasurementError

F0 = 3.2e9
STEP = 5e-12


def ring(stop=1.2e-6, drift=0.0, tau=50e-9, grow=5e-9, f0=F0):
    """Differential ring output whose frequency settles as f0 (1 + drift exp(-t/tau))."""
    time = np.arange(0, stop, STEP)
    phase = 2 * np.pi * f0 * (time + drift * tau * (1 - np.exp(-time / tau)))
    amplitude = 0.2 * (1 - np.exp(-time / grow))
    return time, amplitude * np.sin(phase)


def test_steady_ring_known_frequency():
    result, starts, values = reduce(*ring())
    assert result["f_settled_ghz"] == pytest.approx(3.2, rel=1e-6)
    assert result["f_short_ghz"] == pytest.approx(3.2, rel=1e-6)
    assert np.allclose(values, F0, rtol=1e-6)
    assert np.allclose(np.diff(starts), 10e-9)


def test_half_frequency_is_seen():
    result, _, _ = reduce(*ring(f0=F0 / 2))
    assert result["f_settled_ghz"] == pytest.approx(1.6, rel=1e-6)


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_short_reading_sign_and_size(drift):
    result, _, _ = reduce(*ring(drift=drift))
    # the swing holds within 2% from about 14 ns, where exp(-t/50 ns) is near 0.75
    start = result["short_time_ns"] * 1e-9
    assert 12e-9 < start < 20e-9
    expected = 100 * drift * np.exp(-(start + 10 / F0 / 2) / 50e-9)
    assert result["short_vs_settled_pct"] == pytest.approx(expected, rel=0.05)
    assert abs(result["drift_pct_after_1us"]) < 1e-4


@pytest.mark.parametrize("drift", [0.03, -0.03])
def test_late_drift_keeps_its_sign(drift):
    tau = 400e-9
    result, _, _ = reduce(*ring(drift=drift, tau=tau))
    settled = 1 + drift * tau / 100e-9 * (np.exp(-1.1e-6 / tau) - np.exp(-1.2e-6 / tau))
    at_one = 1 + drift * tau / 10e-9 * (np.exp(-1.0e-6 / tau) - np.exp(-1.01e-6 / tau))
    assert result["drift_pct_after_1us"] == pytest.approx(100 * (at_one / settled - 1), rel=0.05)
    assert np.sign(result["late_slope_pct_per_us"]) == -np.sign(drift)


def test_window_frequencies_refuse_a_dead_window():
    edges = np.concatenate([np.arange(0, 20e-9, 1 / F0), np.arange(30e-9, 40e-9, 1 / F0)])
    with pytest.raises(MeasurementError, match="20 ns"):
        window_frequencies(edges, 0.0, 40e-9)


def test_run_too_short():
    with pytest.raises(MeasurementError, match="before"):
        reduce(*ring(stop=0.8e-6))


def test_no_oscillation():
    time = np.arange(0, 1.2e-6, STEP)
    with pytest.raises(MeasurementError, match="does not run"):
        reduce(time, 1e-3 * np.exp(-time / 5e-9))


def test_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert drift_post.main() == 1
    assert "no such waveform" in capsys.readouterr().err


def test_garbled_waveform(tmp_path, monkeypatch, capsys):
    (tmp_path / "drift.txt").write_text("0 1 0 1\n1e-9 x 1e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert drift_post.main() == 1
    assert "drift reduction failed" in capsys.readouterr().err
