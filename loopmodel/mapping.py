"""Integral coefficient from the type II prototype, and the natural frequency it gives."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .parameters import ALPHA_DEFAULT, RATIOS, ParameterError, Parameters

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


# one tracking step for every corner

def delay_cycles(loop):
    """Reference cycles by which the integral trails an ideal one near lock.

    The word moves loop.latency edges after the decision, the accumulator and
    the modulator add one, and the DAC filter adds its time constant.
    """
    return loop.latency + 1 + loop.dac_tau_s * loop.reference_hz


def delayed_kappa(alpha_gamma, delay, zeta=ZETA):
    """Accumulator coefficient a cycle that leaves the delayed loop at zeta.

    Near lock an integral that trails by D cycles acts as a proportional path
    of -kappa D beside the pump's alpha*gamma, so the prototype to map is the
    type II loop on alpha*gamma - kappa D. Its bilinear accumulator is then
    kappa = ((alpha*gamma - kappa D) / (2 zeta))^2, a quadratic in sqrt(kappa)
    whose root is written so that D = 0 gives the plain prototype.
    """
    if not alpha_gamma > 0 or not delay >= 0 or not zeta > 0:
        raise ParameterError("alpha*gamma and zeta must be positive and the delay not negative")
    root = alpha_gamma / (zeta + math.sqrt(zeta ** 2 + alpha_gamma * delay))
    return root ** 2


@dataclass
class MappingCase:
    """The step that one corner at one end of its gamma range asks for."""

    corner: int
    gamma: float
    alpha_gamma: float
    delay: float
    kappa: float
    sigma_t_s: float
    wander_s: float
    step_lsb: float


def check_corners(corners):
    corners = list(corners)
    if not corners:
        raise ParameterError("the mapping needs at least one corner")
    for parameters, sigma_t_s in corners:
        if not isinstance(parameters, Parameters):
            raise ParameterError(f"a corner holds {type(parameters).__name__}, not fitted parameters")
        if isinstance(sigma_t_s, bool) or not isinstance(sigma_t_s, (int, float)) or not 0 < sigma_t_s < math.inf:
            raise ParameterError(f"sigma_t of corner {parameters.corner or '?'} must be positive, got {sigma_t_s!r}")
    return corners


def mapping_cases(corners, zeta=ZETA, alpha_code=ALPHA_DEFAULT, corrected=True):
    """The step asked for by each corner's least and greatest gamma, at half the least sigma_t.

    corners holds (fitted parameters, sigma_t estimate in s) pairs. Both
    paths scale with gamma, so with gamma given the loop does not depend on N.
    With corrected set, the detector sees the loop's own wander beside
    sigma_t (model 2), which the step and the wander settle together.
    """
    from .transfer import LinearLoop

    corners = check_corners(corners)
    sigma_t = 0.5 * min(sigma for _, sigma in corners)
    cases = []
    for index, (parameters, _) in enumerate(corners):
        for gamma in sorted({min(parameters.gamma), max(parameters.gamma)}):
            loop = LinearLoop.from_parameters(parameters, RATIOS[-1], sigma_t, gamma=gamma, alpha_code=alpha_code)
            delay = delay_cycles(loop)
            kappa = delayed_kappa(loop.alpha_gamma, delay, zeta)

            # kappa = K_dac K_I K_bb T
            wander = 0.0
            for _ in range(10 if corrected else 0):
                loop.step_lsb = kappa / (loop.dac_gain * bang_bang_gain(math.hypot(sigma_t, wander)) * loop.period)
                wander = loop.detector_rms_s()
            step = kappa / (loop.dac_gain * bang_bang_gain(math.hypot(sigma_t, wander)) * loop.period)
            cases.append(MappingCase(index, gamma, loop.alpha_gamma, delay, kappa, sigma_t, wander, step))
    return cases


def tracking_step(corners, zeta=ZETA, alpha_code=ALPHA_DEFAULT, corrected=True):
    """One tracking step in 2^-14 LSB for every corner, from the corners' fits and sigma_t estimates.

    The loop is judged at each corner's own estimate from half to twice, and
    at the ends of its gamma range. Its damping is least at the least sigma_t
    judged (half the least estimate), because the detector's gain rises as
    sigma_t falls, and at the least alpha*gamma, since zeta = alpha*gamma
    fref / (2 omega_n) and omega_n grows only as the root of gamma. We map
    there. Among the cases the least damped one asks for the least step, and
    at that step every other case sits above zeta, so the least step is kept.
    """
    least = min(mapping_cases(corners, zeta, alpha_code, corrected), key=lambda case: case.step_lsb)
    return integer_step(least.step_lsb)


def judged_figures(corners, step, alpha_code=ALPHA_DEFAULT):
    """Bandwidth and peaking at the given integer step wherever the model bench judges them.

    Returns one worst_figures result a corner and ratio, as (corner, ratio, figures).
    """
    from .transfer import worst_figures

    corners = check_corners(corners)
    return [(index, ratio, worst_figures(parameters, ratio, sigma, step / 2 ** FRACTION_BITS, alpha_code=alpha_code))
            for index, (parameters, sigma) in enumerate(corners) for ratio in RATIOS]


PEAKING_LIMIT_DB = 2.0
SIGMA_RANGE_PS = (0.1, 1000.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tracking step of the integral for fitted corners and their "
                                                 "jitter estimates")
    parser.add_argument("cases", nargs="+", help="fitted parameter files (JSON), one a corner")
    parser.add_argument("--sigma-t", dest="sigma_t", nargs="+", type=float, required=True,
                        help="sigma_t estimate at the BBPD in ps, one a corner in the same order")
    parser.add_argument("--alpha-code", dest="alpha_code", type=int, default=ALPHA_DEFAULT,
                        help=f"pump ratio code the loop runs at (default {ALPHA_DEFAULT}, the logic's reset code)")
    arguments = parser.parse_args(argv)

    try:
        if len(arguments.sigma_t) != len(arguments.cases):
            raise ParameterError(f"{len(arguments.cases)} parameter files and "
                                 f"{len(arguments.sigma_t)} sigma_t values")
        low, high = SIGMA_RANGE_PS
        for value in arguments.sigma_t:
            if not low <= value <= high:
                raise ParameterError(f"sigma_t {value} is not in ps ({low} to {high} ps expected)")
        corners = [(Parameters.load(path), value * 1e-12) for path, value in zip(arguments.cases, arguments.sigma_t)]
        cases = mapping_cases(corners, alpha_code=arguments.alpha_code)
        least = min(cases, key=lambda case: case.step_lsb)
        step = integer_step(least.step_lsb)
        figures = judged_figures(corners, step, alpha_code=arguments.alpha_code)
    except ParameterError as error:
        print(f"mapping failed: {error}", file=sys.stderr)
        return 1

    def name(index):
        return corners[index][0].corner or arguments.cases[index]

    for case in cases:
        print(f"{name(case.corner)} gamma {case.gamma:.3f}: alpha*gamma {case.alpha_gamma:.4f} at code "
              f"{arguments.alpha_code}, delay {case.delay:.2f} cycles, kappa {case.kappa:.4g}, "
              f"wander {case.wander_s * 1e12:.2f} ps, step {case.step_lsb * 2 ** FRACTION_BITS:.2f}")
    print(f"mapped at sigma_t {least.sigma_t_s * 1e12:.2f} ps (half the least estimate) and zeta {ZETA} on "
          f"{name(least.corner)} at gamma {least.gamma:.3f}")
    print(f"tracking_step = {step}")
    worst = 0.0
    for index, ratio, result in figures:
        worst = max(worst, result["peaking_db"])
        print(f"{name(index)} N = {ratio}: bandwidth {result['bandwidth_low_mhz']:.3f} to "
              f"{result['bandwidth_high_mhz']:.3f} MHz, peaking {result['peaking_db']:.2f} dB")
    if worst >= PEAKING_LIMIT_DB:
        print(f"mapping failed: peaking reaches {worst:.2f} dB at step {step}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
