import dataclasses
import math

import numpy as np
import pytest

from loopmodel import jitter
from loopmodel.jitter import Measurement
from loopmodel.parameters import DataError

Q_MAX = 100e-15
POINTS = 12
KICKS = 20


def _flat(level, frequency):
    return [[level] * len(frequency) for _ in range(POINTS)]


def _measurement(output_white=0.0, replica=0.0, sensitivity=lambda x: np.cos(x) / Q_MAX):
    frequency = list(np.logspace(3, 10, 36))
    phases = list(2 * np.pi * ((np.arange(KICKS) * 0.618034) % 1.0))
    return Measurement(
        band=13, code=118, frequency_hz=3.2e9,
        kick_phase={"output": phases, "tail": phases},
        kick_sensitivity={"output": [float(sensitivity(x)) for x in phases], "tail": [0.0] * KICKS},
        double_phase={"output": [], "tail": []}, double_sensitivity={"output": [], "tail": []},
        point_phase=list(2 * np.pi * np.arange(POINTS) / POINTS), noise_frequency_hz=frequency,
        output_noise=_flat(output_white, frequency), tail_noise=_flat(0.0, frequency),
        sink_sum_noise=[0.0] * len(frequency),
        vpl_noise=[0.0] * len(frequency), replica_frequency_noise=[replica] * len(frequency),
        df_dvpl=-3e9, df_dtail=1e9, vpl_v=0.6, tail_current_a=2e-3, numerical_floor_s=0.0)


def _estimate(measurement, transfer=lambda f: np.ones_like(f)):
    return jitter.estimate(measurement, transfer, hz_per_code=0.0, dac_tau_s=16e-9, step_lsb=0.0)


def test_white_frequency_noise_gives_the_closed_form():
    level = 400.0  # Hz^2/Hz
    expected = math.sqrt(level * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9) * 1e12
    assert jitter.white_frequency_jitter_ps(level, 10e3, 50e6) == pytest.approx(expected)
    result = _estimate(_measurement(replica=level))
    assert result.by_source_ps["replica and bias"] == pytest.approx(expected, rel=2e-3)
    assert result.by_source_ps["ring outputs"] < 1e-9
    assert result.total_ps == pytest.approx(expected, rel=2e-3)


def test_integration_bounds_are_the_offsets_asked_for():
    grid = jitter.offsets()
    one = jitter.integrated_ps(grid, 1e-3 / grid ** 2, 10e3, 50e6)
    two = jitter.integrated_ps(grid, 1e-3 / grid ** 2, 20e3, 50e6)
    # white frequency noise: most of the jitter comes from the low end
    assert one / two == pytest.approx(math.sqrt((1 / 10e3 - 1 / 50e6) / (1 / 20e3 - 1 / 50e6)), rel=1e-3)


def test_cosine_sensitivity_and_white_current_noise():
    white = 1e-22  # A^2/Hz
    f = np.array([1e5, 1e6, 1e7])
    points = 2 * np.pi * np.arange(POINTS) / POINTS
    density = jitter.isf_phase_noise(f, np.cos(points) / Q_MAX, np.full(POINTS, white),
                                     np.zeros((POINTS, f.size)))
    # Gamma_rms^2 = 1/2 for a cosine, so L = S_i / (4 q_max^2 (2 pi f)^2)
    single_sideband = white / (4 * Q_MAX ** 2 * (2 * np.pi * f) ** 2)
    assert density / 2 == pytest.approx(single_sideband, rel=1e-9)

    result = _estimate(_measurement(output_white=white))
    expected = math.sqrt(jitter.OUTPUT_NODES * white / (2 * Q_MAX ** 2 * (2 * math.pi) ** 2)
                         * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9) * 1e12
    assert result.by_source_ps["ring outputs"] == pytest.approx(expected, rel=5e-3)


def test_flicker_lands_through_the_mean_sensitivity():
    f = np.array([1e4, 1e5])
    excess = np.tile(1e-20 * 1e4 / f, (POINTS, 1))
    points = 2 * np.pi * np.arange(POINTS) / POINTS
    # a cosine has no mean, so flicker does not reach the phase
    cosine = jitter.isf_phase_noise(f, np.cos(points) / Q_MAX, np.zeros(POINTS), excess)
    assert np.all(cosine < 1e-12 * excess[0] / (Q_MAX * 2 * np.pi * f) ** 2)
    offset = jitter.isf_phase_noise(f, (0.3 + np.cos(points)) / Q_MAX, np.zeros(POINTS), excess)
    assert offset == pytest.approx(0.09 * excess[0] / (Q_MAX * 2 * np.pi * f) ** 2, rel=1e-9)


def test_transfer_of_one_passes_the_free_running_noise():
    result = _estimate(_measurement(output_white=1e-22, replica=100.0))
    for source in jitter.SOURCES:
        assert np.array_equal(result.phase_noise[source], result.free_running[source])
    halved = _estimate(_measurement(output_white=1e-22, replica=100.0), lambda f: np.full(f.shape, 0.5))
    assert halved.total_ps == pytest.approx(result.total_ps / 2, rel=1e-4)


def test_closed_loop_high_passes_ring_noise():
    measurement = _measurement(replica=100.0)
    corner = 2e6
    closed = jitter.vco_transfer_from(lambda f: 1 / (1 + 1j * f / corner))
    result = _estimate(measurement, closed)
    # a first-order loop leaves white frequency noise as white phase noise below its corner
    expected = math.sqrt(100.0 / corner ** 2 * (math.pi / 2 * corner)) / (2 * math.pi * 3.2e9) * 1e12
    assert result.by_source_ps["replica and bias"] < 0.2 * _estimate(measurement).by_source_ps["replica and bias"]
    wide = jitter.integrated_ps(result.frequency_hz, result.phase_noise["replica and bias"], 1e3, 1.6e9)
    assert wide == pytest.approx(expected, rel=0.02)


def test_dsm_noise_rises_as_the_fourth_power_below_the_filter():
    f = np.array([1e4, 1e5])
    density = jitter.dsm_frequency_noise(f, 3e6, 0.0, 100e6)
    assert density[1] / density[0] == pytest.approx(1e4, rel=1e-3)
    assert density[0] == pytest.approx(9e12 * 2 / 100e6 / 12 * (2 * np.pi * 1e4 / 100e6) ** 4, rel=1e-3)


def test_every_figure_says_estimate():
    lines = _estimate(_measurement(output_white=1e-22)).lines()
    assert lines and all("estimate" in line for line in lines)


@pytest.mark.parametrize("change", [
    dict(output_noise=[[1e-22] * 5] * POINTS),
    dict(tail_noise=[[float("nan")] * 36] * POINTS),
    dict(sink_sum_noise=[-1.0] * 36),
    dict(kick_sensitivity={"output": [0.0] * 3, "tail": [0.0] * KICKS}),
    dict(kick_phase={"output": [0.1] * KICKS, "tail": list(np.linspace(0, 6, KICKS))}),
    dict(noise_frequency_hz=[]),
    dict(df_dvpl=float("inf")),
])
def test_garbled_measurement_is_refused(change):
    with pytest.raises(DataError):
        _estimate(dataclasses.replace(_measurement(), **change))


def test_missing_or_unreadable_measurement_is_refused():
    with pytest.raises(DataError, match="unreadable"):
        Measurement.from_json("{")
    text = _measurement().to_json().replace('"vpl_noise"', '"vpl_noise_missing"')
    with pytest.raises(DataError, match="unreadable"):
        Measurement.from_json(text)
    with pytest.raises(DataError):
        _estimate({"band": 13})


def test_loop_estimate_through_the_model_transfer():
    from loopmodel.parameters import nominal

    measurement = _measurement(output_white=1e-22, replica=1e4)
    result = jitter.loop_estimate(measurement, nominal())
    free = _estimate(measurement)
    # the loop takes out most of the white frequency noise below its bandwidth
    assert result.by_source_ps["replica and bias"] < 0.5 * free.by_source_ps["replica and bias"]
    assert result.by_source_ps["DSM quantisation"] > 0
    assert result.by_source_ps["BBPD and integral dither"] > 0
    assert result.sigma_t_s > 0


def test_free_running_phase_noise_of_white_frequency_noise():
    # S_f = 400 Hz^2/Hz gives S_phi = 400 / f^2 rad^2/Hz, L = S_phi / 2: -77.0 dBc/Hz at 100 kHz
    result = _estimate(_measurement(replica=400.0))
    assert result.free_dbc(jitter.REPLICA, 100e3) == pytest.approx(10 * math.log10(200 / 1e10), abs=0.05)
    assert result.free_dbc(jitter.REPLICA, 1e6) == pytest.approx(10 * math.log10(200 / 1e12), abs=0.05)
    line = [text for text in result.lines() if "free-running phase noise of the replica" in text][0]
    assert "-77.0 dBc/Hz at 100 kHz" in line and "-97.0 dBc/Hz at 1000 kHz" in line


def test_free_running_phase_noise_outside_the_offsets_fails():
    result = _estimate(_measurement(replica=400.0))
    with pytest.raises(DataError, match="outside"):
        result.free_dbc(jitter.REPLICA, 1e2)
