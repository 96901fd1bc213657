import math

import numpy as np
import pytest

from loopmodel.loop import equilibrium, locked_start, nearest_offsets, run
from loopmodel.parameters import ParameterError, nominal
from loopmodel.transfer import (LinearLoop, closed_loop, loop_figures, simulated_response,
                                worst_figures)

REFERENCE = 100e6


def first_order(alpha_gamma):
    return LinearLoop(alpha_gamma=alpha_gamma, dac_gain=1e-3, step_lsb=0.0, sigma_t_s=2e-12,
                      reference_hz=REFERENCE, dac_tau_s=0.0, corrected=False)


@pytest.mark.parametrize("alpha_gamma", [0.05, 0.1, 0.3])
def test_first_order_bandwidth(alpha_gamma):
    # H = a / (z - 1 + a): |H|^2 = 1/2 where cos(wT) = (1 + (1-a)^2 - 2a^2) / (2 (1-a))
    cosine = (1 + (1 - alpha_gamma) ** 2 - 2 * alpha_gamma ** 2) / (2 * (1 - alpha_gamma))
    expected = math.acos(cosine) * REFERENCE / (2 * math.pi)
    bandwidth, peaking = first_order(alpha_gamma).figures()
    assert bandwidth == pytest.approx(expected, rel=1e-4)
    assert peaking == 0.0
    # near a*fref/(2 pi) for a small alpha*gamma
    if alpha_gamma <= 0.05:
        assert bandwidth == pytest.approx(alpha_gamma * REFERENCE / (2 * math.pi), rel=0.05)


@pytest.mark.parametrize("zeta", [0.7, 1.5])
def test_type_two_textbook_limit(zeta):
    # A slow loop with no latency and no DAC filter is the continuous type II loop.
    alpha_gamma = 0.01
    omega_n = alpha_gamma * REFERENCE / (2 * zeta)
    k_bb = math.sqrt(2 / math.pi) / 2e-12
    step = (omega_n / REFERENCE) ** 2 / (1e-3 * k_bb / REFERENCE)
    loop = LinearLoop(alpha_gamma, 1e-3, step, 2e-12, REFERENCE, 0.0, latency=0, corrected=False)
    bandwidth, peaking = loop.figures()
    square = 1 + 2 * zeta ** 2
    textbook = omega_n * math.sqrt(square + math.sqrt(square ** 2 + 1)) / (2 * math.pi)
    assert bandwidth == pytest.approx(textbook, rel=0.01)
    omega = np.geomspace(1e-3, 10, 20000) * omega_n
    continuous = np.abs((2 * zeta * omega_n * 1j * omega + omega_n ** 2)
                        / (omega_n ** 2 - omega ** 2 + 2j * zeta * omega_n * omega))
    assert peaking == pytest.approx(20 * math.log10(continuous.max()), abs=0.05)


def test_closed_loop_for_the_jitter_estimate():
    parameters = nominal()
    response = closed_loop(parameters, 32, 2e-12)
    loop = LinearLoop.from_parameters(parameters, 32, 2e-12)
    frequency = np.array([1e3, 1e5, 1e6, 1e7])
    assert response(frequency) == pytest.approx(loop.response(frequency))
    assert abs(response(np.array([1.0]))[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(response(np.array([4e7]))[0]) < 0.2


def test_detector_wander_matches_simulation():
    # the offsets of a locked run carry the modulator's quantisation and the integral's dither
    parameters = nominal()
    loop = LinearLoop.from_parameters(parameters, 32, 2e-12)
    slip, offset = equilibrium(parameters)
    plant, path, start = locked_start(parameters, 32, slip, offset, sigma_t_s=2e-12, seed=5)
    plant.schedule_reference(start_s=start)
    reference, feedback = run(plant, path, start + 3000e-8)
    offsets = nearest_offsets(reference, feedback)[500:-1]
    assert np.std(offsets) == pytest.approx(loop.detector_rms_s(), rel=0.15)
    assert 0.5e-12 < loop.detector_rms_s() < 2e-12


@pytest.mark.parametrize("modulation_hz", [0.3125e6, 1e6, 2e6, 4e6])
def test_transfer_matches_edge_model(modulation_hz):
    parameters = nominal()
    measured = simulated_response(parameters, 32, 2e-12, modulation_hz, 4e-12, 3200, seed=2)
    expected = LinearLoop.from_parameters(parameters, 32, 2e-12).response(modulation_hz)
    assert abs(measured - expected) < 0.05


def test_typical_figures_inside_the_rows():
    figures = loop_figures(nominal(), 32, 2e-12)
    assert 1.5 < figures["bandwidth_mhz"] < 3.0
    assert 0 < figures["peaking_db"] < 2.0


def spread(low_first):
    gamma = list(np.linspace(0.80, 0.95, 32))
    return nominal(gamma=gamma if low_first else gamma[::-1])


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_figures_pick_each_extreme(low_first):
    parameters = spread(low_first)
    worst = worst_figures(parameters, 32, 2e-12)
    cases = {(gamma, sigma): loop_figures(parameters, 32, sigma, gamma=gamma)
             for gamma in (0.80, 0.95) for sigma in (1e-12, 4e-12)}
    assert worst["bandwidth_low_mhz"] == pytest.approx(min(c["bandwidth_mhz"] for c in cases.values()))
    assert worst["bandwidth_high_mhz"] == pytest.approx(max(c["bandwidth_mhz"] for c in cases.values()))
    assert worst["peaking_db"] == pytest.approx(max(c["peaking_db"] for c in cases.values()))
    # both paths scale with gamma, so the least bandwidth comes at the least gamma
    assert worst["bandwidth_low_at"][0] == pytest.approx(0.80)
    assert worst["bandwidth_high_at"][0] == pytest.approx(0.95)
    assert worst["bandwidth_low_mhz"] < worst["bandwidth_high_mhz"]


def test_figures_follow_the_band_gamma():
    gamma = [0.9] * 32
    gamma[16:20] = [0.8] * 4
    parameters = nominal(gamma=gamma)
    # band 13 carries 3.2 GHz and band 17 or 18 2.8 GHz near mid code in the nominal plan
    assert loop_figures(parameters, 28, 2e-12)["bandwidth_mhz"] < loop_figures(parameters, 32, 2e-12)["bandwidth_mhz"]


def test_bad_inputs_refused():
    with pytest.raises(ParameterError, match="positive"):
        worst_figures(nominal(), 32, 0.0)
    with pytest.raises(ParameterError, match="not one of"):
        loop_figures(nominal(), 29, 2e-12)
    with pytest.raises(ParameterError, match="unstable"):
        LinearLoop(2.5, 1e-3, 6 / 2 ** 14, 2e-12, REFERENCE, 15e-9).figures()


def test_alpha_code_scales_the_pump():
    # nominal is taken at code 4, and the design legs give code 6 (4 + 7.2) / (4 + 4.8) of its pump
    parameters = nominal()
    own = LinearLoop.from_parameters(parameters, 32, 2e-12)
    moved = LinearLoop.from_parameters(parameters, 32, 2e-12, alpha_code=6)
    assert own.alpha_gamma == pytest.approx(0.0975)
    assert moved.alpha_gamma == pytest.approx(0.0975 * 11.2 / 8.8)
    assert LinearLoop.from_parameters(parameters, 32, 2e-12, alpha_code=4).alpha_gamma == own.alpha_gamma
    scaled = nominal(alpha_gamma_up=0.093 * 11.2 / 8.8, alpha_gamma_dn=0.102 * 11.2 / 8.8)
    assert loop_figures(parameters, 32, 2e-12, alpha_code=6) == pytest.approx(loop_figures(scaled, 32, 2e-12))
    with pytest.raises(ParameterError, match="alpha code"):
        LinearLoop.from_parameters(parameters, 32, 2e-12, alpha_code=8)
