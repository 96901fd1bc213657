import math
from pathlib import Path

import numpy as np
import pytest

from loopmodel.mapping import (Prototype, bang_bang_gain, bilinear, correction_factor, corrected_integral_step,
                               delay_cycles, delayed_kappa, integer_step, integral_step, judged_figures,
                               loop_constants, mapping_cases, measured_natural_frequency, natural_frequency,
                               tracking_step)
from loopmodel.mapping import main as mapping_main
from loopmodel.parameters import ALPHA_DEFAULT, ParameterError, Parameters, nominal
from loopmodel.transfer import LinearLoop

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


# one tracking step for every corner

TT = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def hand_corner(alpha_gamma=0.1, code=ALPHA_DEFAULT, **changes):
    """gamma 1.0 in every band but band 31 (0.8), 1e-3 a code at gamma 1.0, a DAC filter of one period."""
    values = dict(reference_hz=100e6,
                  band_hz=[3.2e9 * 1.03 ** (13 - band) for band in range(32)],
                  gamma=[1.0] * 31 + [0.8],
                  tail_current_a=2e-3, dac_lsb_a=2e-6, dac_tau_s=10e-9,
                  alpha_gamma_up=alpha_gamma, alpha_gamma_dn=alpha_gamma,
                  alpha_steps=[(4 + 1.2 * k) / (4 + 1.2 * code) for k in range(8)],
                  bbpd_offset_s=0.0, pfd_reset_s=150e-12, divider_delay_s=400e-12, fb_duty=0.46,
                  alpha_default_code=code, corner="hand")
    values.update(changes)
    return Parameters(**values)


def test_delayed_kappa_known_answers():
    # D = 5: sqrt(kappa) = 0.1 / (1.5 + sqrt(2.25 + 0.5)) = 0.1 / 3.158312 = 0.0316625
    kappa = delayed_kappa(0.1, 5.0)
    assert kappa == pytest.approx(0.0316625 ** 2, rel=1e-5)
    assert (0.1 - 5 * kappa) / (2 * math.sqrt(kappa)) == pytest.approx(1.5)
    # no delay is the plain prototype, (alpha*gamma / 2 zeta)^2
    assert delayed_kappa(0.1, 0.0) == pytest.approx((0.1 / 3) ** 2)
    # the bilinear accumulator of the prototype on alpha*gamma - kappa D is kappa itself
    assert bilinear(Prototype(0.1 - 5 * kappa, 100e6))[1] == pytest.approx(kappa)
    with pytest.raises(ParameterError):
        delayed_kappa(0.0, 5.0)
    with pytest.raises(ParameterError):
        delayed_kappa(0.1, -1.0)


def test_delay_of_the_sampled_loop():
    # latency 3, the word's own edge and a 10 ns DAC filter at 100 MHz
    loop = LinearLoop.from_parameters(hand_corner(), 32, 4e-12)
    assert delay_cycles(loop) == pytest.approx(5.0)


def dominant_damping(loop):
    poles = np.log(loop.poles().astype(complex)) * loop.reference_hz
    first, second = sorted(poles, key=abs)[:2]
    omega_n = math.sqrt(abs(first * second))
    return -(first + second).real / (2 * omega_n)


def test_delayed_mapping_puts_the_sampled_loop_at_zeta():
    # The dominant poles of the sampled loop land near zeta = 1.5 with the
    # delay counted, and clearly below it with the plain prototype's kappa.
    for alpha_gamma in (0.08, 0.13):
        loop = LinearLoop(alpha_gamma, 1e-3, 0.0, 4e-12, 100e6, 17.3e-9, corrected=False)
        k_bb = bang_bang_gain(4e-12)
        for kappa, low, high in ((delayed_kappa(alpha_gamma, delay_cycles(loop)), 1.47, 1.56),
                                 ((alpha_gamma / 3) ** 2, 1.2, 1.45)):
            loop.step_lsb = kappa / (loop.dac_gain * k_bb * loop.period)
            assert low < dominant_damping(loop) < high, (alpha_gamma, kappa)


def test_tracking_step_hand_answer():
    # sigma_t 8 ps, mapped at 4 ps: K_bb = 0.7978846 / 4 ps = 1.994711e11 /s.
    # gamma 0.8: alpha*gamma 0.08, K_dac 0.8e-3, D = 3 + 1 + 1 = 5,
    #   sqrt(kappa) = 0.08 / (1.5 + sqrt(2.25 + 0.4)) = 0.0255764, kappa = 6.54153e-4,
    #   K_I = kappa / (K_dac K_bb T) = 6.54153e-4 / 1.595769 = 4.09929e-4 LSB = 6.716 x 2^-14.
    # gamma 1.0: kappa = 1.002513e-3, K_I = 1.002513e-3 / 1.994711 = 5.02586e-4 LSB = 8.234.
    # The least, 6.716, rounds to 7.
    cases = mapping_cases([(hand_corner(), 8e-12)], corrected=False)
    steps = {round(case.gamma, 3): case.step_lsb * 2 ** 14 for case in cases}
    assert steps[0.8] == pytest.approx(6.716, rel=2e-3)
    assert steps[1.0] == pytest.approx(8.234, rel=2e-3)
    assert all(case.sigma_t_s == 4e-12 and case.delay == pytest.approx(5.0) for case in cases)
    assert tracking_step([(hand_corner(), 8e-12)], corrected=False) == 7


def test_tracking_step_at_the_logic_alpha_code():
    # figures taken at code 4 move to code 6 by the pump legs, 11.2 / 8.8:
    # alpha*gamma 0.1018182 at gamma 0.8, sqrt(kappa) = 0.1018182 / (1.5 + sqrt(2.25 + 0.509091))
    # = 0.0322102, kappa = 1.037497e-3, K_I = 1.037497e-3 / 1.595769 = 10.652 x 2^-14
    corner = [(hand_corner(code=4), 8e-12)]
    assert tracking_step(corner, corrected=False) == 11
    least = min(mapping_cases(corner, corrected=False), key=lambda case: case.step_lsb)
    assert least.alpha_gamma == pytest.approx(0.1018182, rel=1e-6)
    assert least.step_lsb * 2 ** 14 == pytest.approx(10.652, rel=2e-3)
    assert tracking_step(corner, alpha_code=4, corrected=False) == 7


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_corners_in_both_orders(swap):
    # Corner A: alpha*gamma 0.1, 8 ps. Corner B: 0.15, 6 ps. The step is mapped
    # at half of B's estimate (3 ps, K_bb = 2.659615e11 /s) and A's least
    # alpha*gamma (0.08 at gamma 0.8, kappa 6.54153e-4):
    # K_I = 6.54153e-4 / (0.8e-3 x 2.659615e11 x 1e-8) = 3.07446e-4 LSB = 5.037, so 5.
    # A alone gives 7 and B alone 11 (alpha*gamma 0.12, kappa 1.416680e-3, 10.909).
    first, second = (hand_corner(0.1), 8e-12), (hand_corner(0.15), 6e-12)
    corners = [second, first] if swap else [first, second]
    cases = mapping_cases(corners, corrected=False)
    least = min(cases, key=lambda case: case.step_lsb)
    assert least.step_lsb * 2 ** 14 == pytest.approx(5.037, rel=2e-3)
    assert least.corner == (1 if swap else 0) and least.gamma == pytest.approx(0.8)
    assert tracking_step(corners, corrected=False) == 5
    assert tracking_step([first], corrected=False) == 7
    assert tracking_step([second], corrected=False) == 11


def test_wander_raises_the_step():
    # model 2: the detector's gain falls as sqrt(sigma^2 + wander^2), and the step rises by that ratio
    corners = [(hand_corner(), 8e-12)]
    plain = min(mapping_cases(corners, corrected=False), key=lambda case: case.step_lsb)
    corrected = min(mapping_cases(corners), key=lambda case: case.step_lsb)
    assert 0.3e-12 < corrected.wander_s < 3e-12
    ratio = math.hypot(4e-12, corrected.wander_s) / 4e-12
    assert corrected.step_lsb / plain.step_lsb == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("sigma_t", [5e-12, 8e-12, 12e-12])
def test_mapped_step_keeps_peaking_under_the_row(sigma_t):
    corners = [(Parameters.load(TT), sigma_t)]
    step = tracking_step(corners)
    figures = judged_figures(corners, step)
    assert [ratio for _, ratio, _ in figures] == [28, 30, 32]
    assert max(result["peaking_db"] for _, _, result in figures) < 2.0
    # the worst peaking is at half the estimate
    assert all(result["peaking_at"][1] == pytest.approx(sigma_t / 2) for _, _, result in figures)


def test_mapping_refuses_bad_corners():
    with pytest.raises(ParameterError, match="at least one corner"):
        tracking_step([])
    for sigma in (0.0, -5e-12, float("nan"), float("inf"), None):
        with pytest.raises(ParameterError, match="sigma_t"):
            tracking_step([(hand_corner(), 8e-12), (hand_corner(), sigma)])
    with pytest.raises(ParameterError, match="not fitted parameters"):
        tracking_step([({"gamma": [1.0]}, 8e-12)])


def test_command_prints_the_step(capsys):
    assert mapping_main([str(TT), "--sigma-t", "8"]) == 0
    output = capsys.readouterr().out
    assert f"tracking_step = {tracking_step([(Parameters.load(TT), 8e-12)])}\n" in output
    assert "mapped at sigma_t 4.00 ps" in output


def test_command_refuses_bad_input(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"reference_hz": 1e8,')
    for arguments in ([str(tmp_path / "absent.json"), "--sigma-t", "8"],
                      [str(garbled), "--sigma-t", "8"],
                      [str(TT), str(TT), "--sigma-t", "8"],
                      [str(TT), "--sigma-t", "8e-12"],
                      [str(TT), "--sigma-t", "0"]):
        assert mapping_main(arguments) == 1, arguments
        assert "mapping failed" in capsys.readouterr().err
