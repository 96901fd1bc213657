import math

import numpy as np
import pytest

from loopmodel.mapping import (Prototype, bang_bang_gain, bilinear, correction_factor, corrected_integral_step,
                               integer_step, integral_step, loop_constants, measured_natural_frequency,
                               natural_frequency)
from loopmodel.parameters import ParameterError, nominal

TRACK = 6 / 2 ** 14


def test_bang_bang_gain():
    # a Gaussian of 2 ps: the mean decision is sqrt(2/pi)/2ps per second of offset
    assert bang_bang_gain(2e-12) == pytest.approx(0.7978845608 / 2e-12)
    assert bang_bang_gain(1e-12) == pytest.approx(2 * bang_bang_gain(2e-12))
    with pytest.raises(ParameterError):
        bang_bang_gain(0.0)


def test_bang_bang_gain_matches_decisions():
    generator = np.random.default_rng(3)
    offset, sigma = 0.2e-12, 2e-12
    decisions = np.sign(offset + sigma * generator.standard_normal(400000))
    assert decisions.mean() / offset == pytest.approx(bang_bang_gain(sigma), rel=0.03)


def test_prototype_textbook_values():
    loop = Prototype(alpha_gamma=0.1, reference_hz=100e6, zeta=1.5)
    assert loop.kp == pytest.approx(1e7)
    assert loop.omega_n == pytest.approx(1e7 / 3)
    assert loop.ki == pytest.approx((1e7 / 3) ** 2)
    # s^2 + 2 zeta wn s + wn^2 from the loop gain Kp/s + Ki/s^2
    roots = np.roots([1, loop.kp, loop.ki])
    assert np.prod(roots).real == pytest.approx(loop.omega_n ** 2)
    assert -np.sum(roots).real / (2 * loop.omega_n) == pytest.approx(1.5)


def test_bilinear_integrator_matches_continuous_one():
    loop = Prototype(alpha_gamma=0.1, reference_hz=100e6)
    proportional, kappa = bilinear(loop)
    period = 1e-8
    assert kappa == pytest.approx(loop.ki * period ** 2)
    assert proportional == pytest.approx(0.1 + kappa / 2)
    # the bilinear integrator is Ki/(j w) at the prewarped frequency (2/T) tan(w T / 2)
    for frequency in (1e5, 1e6, 5e6):
        z = np.exp(2j * np.pi * frequency * period)
        discrete = kappa / 2 * (1 + 1 / z) / (1 - 1 / z)
        warped = 2 / period * np.tan(np.pi * frequency * period)
        assert discrete == pytest.approx(loop.ki * period / (1j * warped), rel=1e-9)


def test_integral_step_round_trip():
    # the step of the mapping gives back the prototype's natural frequency and damping
    alpha_gamma, gain, sigma = 0.0975, 1.0e-3, 2e-12
    real, whole = integral_step(alpha_gamma, gain, sigma, 100e6, zeta=1.5)
    omega_n, zeta = loop_constants(alpha_gamma, gain, real, sigma, 100e6)
    assert omega_n == pytest.approx(alpha_gamma * 100e6 / 3)
    assert zeta == pytest.approx(1.5)
    assert whole == 4 and real * 2 ** 14 == pytest.approx(4.338, abs=0.01)


def test_design_centre_gives_the_logic_step():
    # alpha*gamma 0.115, 0.1% a code, 2 ps: about 2^-11.4 LSB, which is 6 in 2^-14 units
    real, whole = integral_step(0.115, 1.0e-3, 2e-12, 100e6)
    assert math.log2(real) == pytest.approx(-11.41, abs=0.01)
    assert whole == 6
    # halving the jitter halves the step
    assert integral_step(0.115, 1.0e-3, 1e-12, 100e6)[0] == pytest.approx(real / 2)


@pytest.mark.parametrize("units, whole", [(4.5, 5), (4.49, 4), (5.5, 6), (0.2, 1), (6.0, 6)])
def test_integer_form_rounds_half_up(units, whole):
    assert integer_step(units / 2 ** 14) == whole


def test_integer_form_refuses_bad_step():
    with pytest.raises(ParameterError):
        integer_step(0.0)
    with pytest.raises(ParameterError):
        integer_step(-1e-4)


def test_correction_factor_known_answers():
    assert correction_factor(2e-12, 0.0) == 1.0
    assert correction_factor(1e-12, 1e-12) == pytest.approx(2 ** -0.25)
    # the less jitter of its own the detector has, the more the loop's wander matters
    assert correction_factor(0.5e-12, 1e-12) < correction_factor(2e-12, 1e-12) < 1
    with pytest.raises(ParameterError):
        correction_factor(0.0, 1e-12)


def test_corrected_step_is_smaller():
    parameters = nominal()
    real, whole = corrected_integral_step(parameters, 32, 2e-12)
    plain, _ = integral_step(0.0975, 0.866 * 2.33e-6 / 2e-3, 2e-12, 100e6)
    assert real > plain and whole == 5


def test_natural_frequency_agrees_with_model_2():
    # At 0.5 ps the loop's own wander (about 1.07 ps) sets the detector gain,
    # and the prototype's natural frequency is 1.5 times too high.
    parameters = nominal()
    measured = measured_natural_frequency(parameters, 32, 0.5e-12, TRACK, pairs=8)
    corrected = natural_frequency(parameters, 32, 0.5e-12, TRACK)
    plain = natural_frequency(parameters, 32, 0.5e-12, TRACK, corrected=False)
    assert plain / corrected > 1.4
    assert measured / corrected == pytest.approx(1.0, abs=0.15)
    assert measured / plain < 0.75


def test_natural_frequency_at_the_estimate():
    parameters = nominal()
    measured = measured_natural_frequency(parameters, 32, 2e-12, TRACK, pairs=8)
    assert measured / natural_frequency(parameters, 32, 2e-12, TRACK) == pytest.approx(1.0, abs=0.1)
