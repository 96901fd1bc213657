"""Jitter transfer of the sampled loop, linearised about lock."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from .loop import CODE_LATENCY, TRACK_STEP, band_for
from .mapping import FRACTION_BITS, bang_bang_gain, dac_gain
from .parameters import ParameterError, check_ratio

# The pump figures are measured on the band nearest 3.2 GHz, so alpha*gamma
# scales from that band's gamma to the band in use.
FIT_HZ = 3.2e9
GRID = 4096


@dataclass
class LinearLoop:
    """The loop per reference cycle: pump, BBPD, integral word, modulator and filtered DAC.

    Offsets are in seconds, fb minus ref. The word moves latency cycles after
    the decision, the code one cycle later, and the DAC filter holds each code
    for a cycle.
    """

    alpha_gamma: float
    dac_gain: float
    step_lsb: float
    sigma_t_s: float
    reference_hz: float
    dac_tau_s: float
    latency: int = CODE_LATENCY - 1
    corrected: bool = True

    @classmethod
    def from_parameters(cls, parameters, ratio, sigma_t_s, step_lsb=None, gamma=None, corrected=True,
                        alpha_code=None):
        """The loop at this ratio, at the alpha code the pump figures were taken at unless alpha_code is given."""
        ratio = check_ratio(ratio)
        band = band_for(parameters, ratio * parameters.reference_hz)
        fitted = parameters.gamma[band_for(parameters, FIT_HZ)]
        gamma = parameters.gamma[band] if gamma is None else gamma
        scale = 1.0 if alpha_code is None else parameters.pump_scale(alpha_code)
        alpha_gamma = 0.5 * (parameters.alpha_gamma_up + parameters.alpha_gamma_dn) * gamma / fitted * scale
        step = TRACK_STEP / 2 ** FRACTION_BITS if step_lsb is None else step_lsb
        return cls(alpha_gamma, dac_gain(parameters, band) * gamma / parameters.gamma[band], step, sigma_t_s,
                   parameters.reference_hz, parameters.dac_tau_s, corrected=corrected)

    @property
    def period(self):
        return 1 / self.reference_hz

    def kappa(self, k_bb):
        """Integral gain a cycle: relative period change per cycle per unit offset, times T."""
        return self.dac_gain * self.step_lsb * k_bb * self.period

    def _hold(self, z):
        """Edge time per code of a code held from one fb edge, through the DAC filter, over T."""
        ratio = self.dac_tau_s / self.period
        if ratio == 0:
            return 1 / (z - 1)
        pole = math.exp(-1 / ratio)
        return 1 / (z - 1) - ratio + ratio * (z - 1) / (z - pole)

    def open_loop(self, z, k_bb):
        z = np.asarray(z, dtype=complex)
        return self.alpha_gamma / (z - 1) + self.kappa(k_bb) * z ** (-self.latency) / (z - 1) * self._hold(z)

    def _grid(self):
        theta = np.linspace(0, math.pi, GRID + 1)[1:]
        return theta, np.exp(1j * theta)

    def _noise_rms(self, k_bb):
        """Offset wander from modulator quantisation and from the decisions' random part."""
        theta, z = self._grid()
        loop = 1 + self.open_loop(z, k_bb)
        hold = self.dac_gain * self.period * self._hold(z)
        quantisation = np.abs(hold * (1 - 1 / z) ** 2 / loop) ** 2 / 12
        dither = np.abs(hold * self.step_lsb * z ** (-self.latency) / (z - 1) / loop) ** 2
        return math.sqrt(np.trapezoid(quantisation + dither, theta) / math.pi)

    def detector_rms_s(self):
        """rms of the offset itself at the BBPD, found with the gain it sets."""
        wander = 0.0
        for _ in range(30):
            previous = wander
            wander = self._noise_rms(bang_bang_gain(math.hypot(self.sigma_t_s, wander)))
            if abs(wander - previous) < 1e-18:
                break
        return wander

    def k_bb(self):
        if not self.corrected:
            return bang_bang_gain(self.sigma_t_s)
        return bang_bang_gain(math.hypot(self.sigma_t_s, self.detector_rms_s()))

    def response(self, f_hz, k_bb=None):
        """Reference phase to output phase, complex, 1 at DC."""
        z = np.exp(2j * math.pi * np.asarray(f_hz, dtype=float) / self.reference_hz)
        gain = self.open_loop(z, self.k_bb() if k_bb is None else k_bb)
        return gain / (1 + gain)

    def poles(self, k_bb=None):
        """Closed-loop poles in z."""
        ratio = self.dac_tau_s / self.period
        pole = math.exp(-1 / ratio) if ratio > 0 else 0.0
        z = np.polynomial.Polynomial([0, 1])
        kappa = self.kappa(self.k_bb() if k_bb is None else k_bb)
        if kappa == 0:
            return (z - 1 + self.alpha_gamma).roots()
        hold = (z - pole) - ratio * (z - 1) * (z - pole) + ratio * (z - 1) ** 2
        polynomial = ((z - 1) ** 2 + self.alpha_gamma * (z - 1)) * z ** self.latency * (z - pole) + kappa * hold
        return polynomial.roots()

    def figures(self):
        """-3 dB bandwidth in Hz and peaking in dB of the jitter transfer."""
        k_bb = self.k_bb()
        if np.any(np.abs(self.poles(k_bb)) >= 1):
            raise ParameterError("the linearised loop is unstable")
        nyquist = self.reference_hz / 2
        frequency = np.geomspace(1e3, nyquist, 2000)
        gain = 20 * np.log10(np.abs(self.response(frequency, k_bb)))
        peaking = max(float(gain.max()), 0.0)
        below = np.flatnonzero(gain < -3.0103)
        if below.size == 0:
            raise ParameterError("the jitter transfer stays above -3 dB up to half the reference")
        upper = below[0]
        if upper == 0:
            raise ParameterError("the jitter transfer is below -3 dB at 1 kHz")

        def excess(f_hz):
            return 20 * math.log10(abs(self.response(f_hz, k_bb))) + 3.0103

        bandwidth = brentq(excess, frequency[upper - 1], frequency[upper], xtol=1.0)
        return bandwidth, peaking


def closed_loop(parameters, ratio, sigma_t_s, step_lsb=None):
    """H(f) of the reference phase to the output phase, H(0) = 1, as a function of f in Hz."""
    loop = LinearLoop.from_parameters(parameters, ratio, sigma_t_s, step_lsb=step_lsb)
    gain = loop.k_bb()
    fixed = replace(loop, corrected=False, sigma_t_s=math.sqrt(2 / math.pi) / gain)
    return fixed.response


def loop_figures(parameters, ratio, sigma_t_s, step_lsb=None, gamma=None, alpha_code=None):
    """Bandwidth in MHz and peaking in dB of the jitter transfer at this ratio."""
    loop = LinearLoop.from_parameters(parameters, ratio, sigma_t_s, step_lsb=step_lsb, gamma=gamma,
                                      alpha_code=alpha_code)
    bandwidth, peaking = loop.figures()
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking}


def worst_figures(parameters, ratio, sigma_t_s, step_lsb=None, alpha_code=None):
    """Least and greatest bandwidth and greatest peaking over the corner's gamma extremes and sigma_t / 2 .. 2 sigma_t."""
    if not sigma_t_s > 0:
        raise ParameterError(f"sigma_t_s must be positive, got {sigma_t_s}")
    cases = []
    for gamma in sorted({min(parameters.gamma), max(parameters.gamma)}):
        for sigma in (0.5 * sigma_t_s, 2 * sigma_t_s):
            figures = loop_figures(parameters, ratio, sigma, step_lsb=step_lsb, gamma=gamma, alpha_code=alpha_code)
            cases.append((figures, gamma, sigma))
    low = min(cases, key=lambda case: case[0]["bandwidth_mhz"])
    high = max(cases, key=lambda case: case[0]["bandwidth_mhz"])
    peak = max(cases, key=lambda case: case[0]["peaking_db"])
    return {"bandwidth_low_mhz": low[0]["bandwidth_mhz"], "bandwidth_low_at": (low[1], low[2]),
            "bandwidth_high_mhz": high[0]["bandwidth_mhz"], "bandwidth_high_at": (high[1], high[2]),
            "peaking_db": peak[0]["peaking_db"], "peaking_at": (peak[1], peak[2])}


def simulated_response(parameters, ratio, sigma_t_s, modulation_hz, amplitude_s, cycles, seed=1):
    """H at one frequency from the edge model with a sinusoidal reference phase modulation.

    cycles should hold a whole number of modulation periods. The output phase
    is the reference shift plus the fb offset, so H = 1 + E/R at that bin.
    """
    from .loop import modulated_offsets

    shift, offsets = modulated_offsets(parameters, ratio, sigma_t_s, amplitude_s, modulation_hz, cycles, seed=seed)
    if not np.all(np.isfinite(offsets)):
        raise ParameterError("an fb edge went missing in the modulated run")
    turns = np.exp(-2j * math.pi * modulation_hz / parameters.reference_hz * np.arange(cycles))
    return 1 + np.sum(offsets * turns) / np.sum(shift * turns)
