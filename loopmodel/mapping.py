"""Integral coefficient from the type II prototype, and the natural frequency it gives."""

import math
from dataclasses import dataclass

import numpy as np

from .parameters import ParameterError

FRACTION_BITS = 14
ZETA = 1.5


def bang_bang_gain(sigma_t_s):
    """Mean BBPD decision per second of edge offset, for Gaussian jitter sigma_t_s at its input."""
    if not sigma_t_s > 0:
        raise ParameterError(f"the bang-bang gain needs a positive jitter, got {sigma_t_s}")
    return math.sqrt(2 / math.pi) / sigma_t_s


def dac_gain(parameters, band):
    """Relative ring frequency change a DAC code at mid code (3.2 MHz a code at 3.2 GHz is 0.001)."""
    return parameters.gamma[band] * parameters.dac_lsb_a / parameters.tail_current_a


@dataclass
class Prototype:
    """Continuous type II loop: the pump gives the proportional corner, zeta sets the integral."""

    alpha_gamma: float
    reference_hz: float
    zeta: float = ZETA

    @property
    def kp(self):
        """Proportional corner in rad/s."""
        return self.alpha_gamma * self.reference_hz

    @property
    def omega_n(self):
        return self.kp / (2 * self.zeta)

    @property
    def ki(self):
        """Integral gain in rad^2/s^2 (loop gain Kp/s + Ki/s^2)."""
        return self.omega_n ** 2


def bilinear(prototype):
    """Discrete loop filter per reference cycle: (proportional share, accumulator coefficient).

    Ki/s becomes (Ki T / 2) (1 + 1/z) / (1 - 1/z), which is a proportional share
    of Ki T^2 / 2 a cycle and an accumulator of Ki T^2 a cycle beside the
    pump's alpha*gamma.
    """
    period = 1 / prototype.reference_hz
    kappa = prototype.ki * period ** 2
    return prototype.alpha_gamma + kappa / 2, kappa


def integral_step(alpha_gamma, dac_gain_per_code, sigma_t_s, reference_hz, zeta=ZETA):
    """Integral step of the prototype: (real step in LSB a decision, integer step in 2^-14 LSB)."""
    if alpha_gamma <= 0 or dac_gain_per_code <= 0:
        raise ParameterError("alpha*gamma and the DAC gain must be positive")
    _, kappa = bilinear(Prototype(alpha_gamma, reference_hz, zeta))
    real = kappa / (dac_gain_per_code * bang_bang_gain(sigma_t_s) / reference_hz)
    return real, integer_step(real)


def integer_step(real_lsb):
    """Nearest whole step in 2^-14 LSB units, halves rounded up, never below 1."""
    if not real_lsb > 0:
        raise ParameterError(f"integral step must be positive, got {real_lsb}")
    return max(1, math.floor(real_lsb * 2 ** FRACTION_BITS + 0.5))


def loop_constants(alpha_gamma, dac_gain_per_code, step_lsb, sigma_t_s, reference_hz):
    """Prototype (model 1) natural frequency in rad/s and damping for a given integral step."""
    kappa = dac_gain_per_code * step_lsb * bang_bang_gain(sigma_t_s) / reference_hz
    omega_n = math.sqrt(kappa) * reference_hz
    return omega_n, alpha_gamma * reference_hz / (2 * omega_n)


def correction_factor(sigma_t_s, detector_rms_s):
    """Ratio of the sampled bang-bang loop's natural frequency to the prototype's.

    The detector sees its own jitter and the loop's own edge wander
    (modulator quantisation and integral dither) together, so its gain falls
    as the root sum of squares of the two.
    """
    if not sigma_t_s > 0 or detector_rms_s < 0:
        raise ParameterError("jitter must be positive and the loop's wander not negative")
    return (sigma_t_s ** 2 / (sigma_t_s ** 2 + detector_rms_s ** 2)) ** 0.25


def natural_frequency(parameters, ratio, sigma_t_s, step_lsb, corrected=True):
    """Natural frequency in rad/s of the loop at this ratio: model 2 (corrected) or model 1."""
    from .transfer import LinearLoop

    loop = LinearLoop.from_parameters(parameters, ratio, sigma_t_s, step_lsb=step_lsb)
    omega_n, _ = loop_constants(loop.alpha_gamma, loop.dac_gain, step_lsb, sigma_t_s, parameters.reference_hz)
    if not corrected:
        return omega_n
    return omega_n * correction_factor(sigma_t_s, loop.detector_rms_s())


def corrected_integral_step(parameters, ratio, sigma_t_s, zeta=ZETA):
    """Integral step that puts the sampled loop at zeta with the detector's gain of model 2.

    The loop's own wander depends a little on the step, so the two are solved together.
    """
    from .transfer import LinearLoop

    loop = LinearLoop.from_parameters(parameters, ratio, sigma_t_s)
    sigma = sigma_t_s
    for _ in range(20):
        real, _ = integral_step(loop.alpha_gamma, loop.dac_gain, sigma, parameters.reference_hz, zeta)
        loop.step_lsb = real
        sigma = math.hypot(sigma_t_s, loop.detector_rms_s())
    real, _ = integral_step(loop.alpha_gamma, loop.dac_gain, sigma, parameters.reference_hz, zeta)
    return real, integer_step(real)


def measured_natural_frequency(parameters, ratio, sigma_t_s, step_lsb, pairs=12, cycles=400, seed=1):
    """Natural frequency in rad/s from the edge model's response to a reference frequency step.

    After the reference period shortens by delta, the integral must absorb a
    slip of delta a cycle, so the offsets sum to delta / kappa in the linear
    range of the detector, and omega_n = sqrt(kappa) / T. The step is sized
    to keep the peak offset near 0.6 of the detector's total jitter, and each
    seed runs the step both ways to cancel part of the wander.
    """
    from .loop import frequency_step_offsets
    from .transfer import LinearLoop

    loop = LinearLoop.from_parameters(parameters, ratio, sigma_t_s, step_lsb=step_lsb)
    jitter = math.hypot(sigma_t_s, loop.detector_rms_s())
    # the offset peaks near 0.7 delta / alpha*gamma at zeta = 1.5
    delta = 0.6 * jitter * loop.alpha_gamma / 0.7
    track = integer_step(step_lsb)
    sums = []
    for run in range(pairs):
        up = frequency_step_offsets(parameters, ratio, sigma_t_s, delta, cycles, seed=seed + run, step=track)
        down = frequency_step_offsets(parameters, ratio, sigma_t_s, -delta, cycles, seed=seed + run, step=track)
        if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
            raise ParameterError("an fb edge went missing in the frequency-step run")
        sums.append(0.5 * (up.sum() - down.sum()))
    total = float(np.mean(sums))
    if total <= 0:
        raise ParameterError("the offsets after the frequency step do not sum to a positive value")
    return math.sqrt(delta / total) * parameters.reference_hz
