"""Random jitter estimate from the ring's impulse sensitivity, device noise and the loop."""

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from . import transfer
from .loop import TRACK_STEP, band_for
from .mapping import FRACTION_BITS, dac_gain
from .parameters import DataError

OUTPUT_HZ = 3.2e9
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6
POINTS_PER_DECADE = 40
# The white level of a held node is the median of its spectrum over this range,
# above the flicker corners and below the ring's own frequency.
WHITE_LOW_HZ = 10e6
WHITE_HIGH_HZ = 1e9
SOURCES = ("ring outputs", "ring tails", "replica and bias", "DSM quantisation", "BBPD and integral dither")
# The loop transfer adds the loop's own wander (DSM and decisions) to sigma_t, so sigma_t takes these only.
RANDOM = SOURCES[:3]
RING = SOURCES[:2]
REPLICA = SOURCES[2:3]
FREE_RUNNING_HZ = (100e3, 1e6)

# ring nodes and harmonics of the noise runs
OUTPUT_NODES = 6
TAILS = 3
HARMONICS = {"output": 4, "tail": 4}


@dataclass
class Measurement:
    """What the jitter estimate needs from one corner, band and code.

    Phases are in radians from the rising zero crossing of v(ckp) - v(ckn),
    sensitivities in radians of excess phase a coulomb. Noise densities are
    one-sided against noise_frequency_hz: A^2/Hz for currents, V^2/Hz for
    vpl and Hz^2/Hz for the replica's frequency noise.
    """
    band: int
    code: int
    frequency_hz: float
    kick_phase: dict
    kick_sensitivity: dict
    double_phase: dict
    double_sensitivity: dict
    point_phase: list
    noise_frequency_hz: list
    output_noise: list
    tail_noise: list
    sink_sum_noise: list
    vpl_noise: list
    replica_frequency_noise: list
    df_dvpl: float
    df_dtail: float
    vpl_v: float
    tail_current_a: float
    numerical_floor_s: float
    cpu_seconds: dict = field(default_factory=dict)
    name: str = ""
    load_share: float = float("nan")

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            return cls(**data)
        except (ValueError, TypeError) as error:
            raise DataError(f"unreadable noise measurement: {error}") from None


def fourier_fit(phase, value, harmonics):
    """Least-squares Fourier series; returns a function of phase."""
    phase = np.asarray(phase, dtype=float)
    columns = lambda x: np.column_stack([np.ones_like(x)] + [f(n * x) for n in range(1, harmonics + 1)
                                                            for f in (np.cos, np.sin)])
    if phase.size < 2 * harmonics + 1:
        raise DataError(f"{phase.size} kicks cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(columns(phase), np.asarray(value, dtype=float), rcond=None)
    return lambda x: columns(np.atleast_1d(np.asarray(x, dtype=float))) @ coefficients


@dataclass
class Estimate:
    """Phase noise (rad^2/Hz, one-sided) at the output by source, and the jitter it integrates to."""
    frequency_hz: np.ndarray
    free_running: dict
    phase_noise: dict
    by_source_ps: dict
    total_ps: float
    sigma_t_s: float
    ring_hz: float
    notes: list = field(default_factory=list)

    def dbc(self, source=None):
        """Single-sideband phase noise in dBc/Hz of one source, or of the total."""
        density = self.total_density() if source is None else self.phase_noise[source]
        return 10 * np.log10(np.maximum(density, 1e-300) / 2)

    def total_density(self):
        return sum(self.phase_noise.values())

    def lines(self):
        text = [f"jitter estimate, {BAND_LOW_HZ / 1e3:.0f} kHz to {BAND_HIGH_HZ / 1e6:.0f} MHz at "
                f"{OUTPUT_HZ / 1e9:.1f} GHz, from .noise and the ring's impulse sensitivity (not a "
                "noise transient)"]
        text += [f"estimate, {name}: {value:.3f} ps rms" for name, value in self.by_source_ps.items()]
        text += [f"estimate, total: {self.total_ps:.3f} ps rms, random sigma_t at the BBPD "
                 f"{self.sigma_t_s * 1e12:.3f} ps a reference cycle"]
        for title, sources in (("ring's own devices (outputs and tails)", RING), ("replica and bias", REPLICA)):
            levels = ", ".join(f"{self.free_dbc(sources, offset):.1f} dBc/Hz at {offset / 1e3:.0f} kHz"
                               for offset in FREE_RUNNING_HZ)
            text.append(f"estimate, free-running phase noise of the {title}: {levels}")
        return text + [f"estimate: {note}" for note in self.notes]

    def free_dbc(self, sources, offset_hz):
        """Single-sideband phase noise in dBc/Hz of the free-running sources named, at one offset."""
        if not self.frequency_hz[0] <= offset_hz <= self.frequency_hz[-1]:
            raise DataError(f"{offset_hz:.3g} Hz lies outside the estimate's offsets")
        density = sum(log_interp(offset_hz, self.frequency_hz, self.free_running[source]) for source in sources)
        return float(10 * np.log10(density / 2))


def offsets(low_hz=1e3, high_hz=OUTPUT_HZ / 2):
    decades = math.log10(high_hz / low_hz)
    return np.logspace(math.log10(low_hz), math.log10(high_hz), int(round(decades * POINTS_PER_DECADE)) + 1)


def integrated_ps(frequency_hz, density, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ, carrier_hz=OUTPUT_HZ):
    """rms jitter in ps of a one-sided phase noise density over low to high."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz[0] > low_hz * (1 + 1e-9) or frequency_hz[-1] < high_hz * (1 - 1e-9):
        raise DataError(f"the spectrum spans {frequency_hz[0]:.3g} to {frequency_hz[-1]:.3g} Hz, "
                               f"not {low_hz:.3g} to {high_hz:.3g} Hz")
    # integrate on a log grid, where the density is close to a power law
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(np.maximum(density, 1e-300))))
    variance = np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12


def white_frequency_jitter_ps(level_hz2_per_hz, low_hz, high_hz, carrier_hz=OUTPUT_HZ):
    """Closed form for white frequency noise: S_phi = S_f / f^2 integrates to S_f (1/low - 1/high)."""
    return math.sqrt(level_hz2_per_hz * (1 / low_hz - 1 / high_hz)) / (2 * math.pi * carrier_hz) * 1e12


def isf_phase_noise(frequency_hz, sensitivity, white, excess):
    """Phase noise of one node from its sensitivity and noise at points evenly spread over the cycle.

    sensitivity: excess phase a coulomb at each point (rad/C); white: the
    node's white current noise at each point (A^2/Hz); excess: the noise
    above white at each point and offset, shape (points, offsets). White
    noise of every harmonic lands on the phase weighted by the mean square of
    sensitivity times noise. Flicker, near the carrier only, is taken as one
    process modulated in amplitude over the cycle, so it lands through the
    mean of sensitivity times its root.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    excess = np.asarray(excess, dtype=float)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if sensitivity.shape != white.shape or excess.shape != (sensitivity.size, frequency_hz.size):
        raise DataError("sensitivity, white and excess noise do not describe the same points")
    if np.any(white < 0) or np.any(excess < 0):
        raise DataError("a noise density is negative")
    white_part = np.mean(sensitivity ** 2 * white)
    flicker_part = np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0) ** 2
    return (white_part + flicker_part) / (2 * math.pi * frequency_hz) ** 2


def dsm_frequency_noise(frequency_hz, hz_per_code, tau_s, clock_hz):
    """MASH 1-1 quantisation (1/12 LSB^2, second-order shaped), held a clock cycle, through the DAC's RC filter."""
    f = np.asarray(frequency_hz, dtype=float)
    shaping = (2 * np.sin(np.pi * f / clock_hz)) ** 4
    hold = np.sinc(f / clock_hz) ** 2
    filter_ = 1 / (1 + (2 * np.pi * f * tau_s) ** 2)
    return hz_per_code ** 2 * (2 / clock_hz) / 12 * shaping * hold * filter_


def dither_frequency_noise(frequency_hz, hz_per_code, tau_s, clock_hz, step_lsb):
    """BBPD decisions as a linear gain plus noise of variance 1 - 2/pi a decision, accumulated by the integral word."""
    f = np.asarray(frequency_hz, dtype=float)
    accumulate = 1 / np.maximum((2 * np.sin(np.pi * f / clock_hz)) ** 2, 1e-300)
    hold = np.sinc(f / clock_hz) ** 2
    filter_ = 1 / (1 + (2 * np.pi * f * tau_s) ** 2)
    return (hz_per_code * step_lsb) ** 2 * (2 / clock_hz) * (1 - 2 / np.pi) * accumulate * hold * filter_


def log_interp(x, xp, fp):
    """Log-log interpolation of a positive density."""
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


def check(measurement):
    """Refuse a measurement with missing, mismatched or unphysical figures."""
    if not isinstance(measurement, Measurement):
        raise DataError("not a noise measurement")
    frequency = np.asarray(measurement.noise_frequency_hz, dtype=float)
    points = len(measurement.point_phase)
    if frequency.ndim != 1 or frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise DataError("the noise frequencies are missing or do not rise")
    if points < 4:
        raise DataError(f"{points} held points, too few to cover the cycle")
    for name in ("output_noise", "tail_noise"):
        values = np.asarray(getattr(measurement, name), dtype=float)
        if values.shape != (points, frequency.size):
            raise DataError(f"{name} holds {values.shape}, expected {(points, frequency.size)}")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise DataError(f"{name} holds values that are not finite or negative")
    for name in ("sink_sum_noise", "vpl_noise", "replica_frequency_noise"):
        values = np.asarray(getattr(measurement, name), dtype=float)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise DataError(f"{name} is missing or garbled")
    for kind in HARMONICS:
        phase = np.asarray(measurement.kick_phase.get(kind, []), dtype=float)
        value = np.asarray(measurement.kick_sensitivity.get(kind, []), dtype=float)
        if phase.size < 2 * HARMONICS[kind] + 1 or phase.shape != value.shape:
            raise DataError(f"{kind} kicks: {phase.size} phases and {value.size} sensitivities")
        if not (np.all(np.isfinite(value)) and np.all(np.isfinite(phase))):
            raise DataError(f"{kind} kicks hold values that are not finite")
        if np.ptp(phase) < np.pi:
            raise DataError(f"{kind} kicks cover only {np.ptp(phase):.2f} rad of the cycle")
    if not (measurement.frequency_hz > 0 and math.isfinite(measurement.frequency_hz)):
        raise DataError(f"ring frequency {measurement.frequency_hz} is not a frequency")
    for name in ("df_dvpl", "df_dtail"):
        if not math.isfinite(getattr(measurement, name)):
            raise DataError(f"{name} is not finite")


def white_and_excess(frequency, spectra, offsets_hz):
    """White level of each point and the excess above it at each offset."""
    spectra = np.asarray(spectra, dtype=float)
    band = (frequency >= WHITE_LOW_HZ) & (frequency <= WHITE_HIGH_HZ)
    if np.count_nonzero(band) < 2:
        raise DataError("the noise spectra do not reach the white range")
    white = np.median(spectra[:, band], axis=1)
    excess = np.array([np.maximum(log_interp(offsets_hz, frequency, s) - w, 0.0) for s, w in zip(spectra, white)])
    return white, excess


def ring_noise(measurement, offsets_hz):
    """Free-running phase noise of the ring's outputs and tails, every node of a kind alike by symmetry."""
    frequency = np.asarray(measurement.noise_frequency_hz, dtype=float)
    phase = np.asarray(measurement.point_phase, dtype=float)
    result = {}
    for source, kind, spectra, count in (("ring outputs", "output", measurement.output_noise, OUTPUT_NODES),
                                         ("ring tails", "tail", measurement.tail_noise, TAILS)):
        fit = fourier_fit(list(measurement.kick_phase[kind]) + list(measurement.double_phase.get(kind, [])),
                          list(measurement.kick_sensitivity[kind]) + list(measurement.double_sensitivity.get(kind, [])),
                          HARMONICS[kind])
        white, excess = white_and_excess(frequency, spectra, offsets_hz)
        result[source] = count * isf_phase_noise(offsets_hz, fit(phase), white, excess)
    return result


def estimate(measurement, vco_transfer, hz_per_code, dac_tau_s, step_lsb, clock_hz=100e6,
             carrier_hz=OUTPUT_HZ):
    """The jitter estimate at one corner.

    vco_transfer(f) is the output's response to the free-running ring's own
    phase (1 - H for a closed-loop transfer H); every source here enters at
    the ring. step_lsb is the tracking integral step in LSB.
    """
    check(measurement)
    for name, value in (("hz_per_code", hz_per_code), ("dac_tau_s", dac_tau_s), ("step_lsb", step_lsb),
                        ("clock_hz", clock_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise DataError(f"{name} must be a finite number, not {value!r}")
    grid = offsets(high_hz=carrier_hz / 2)
    frequency = np.asarray(measurement.noise_frequency_hz, dtype=float)

    free = ring_noise(measurement, grid)
    free["replica and bias"] = log_interp(grid, frequency, measurement.replica_frequency_noise) / grid ** 2
    free["DSM quantisation"] = dsm_frequency_noise(grid, hz_per_code, dac_tau_s, clock_hz) / grid ** 2
    free["BBPD and integral dither"] = dither_frequency_noise(grid, hz_per_code, dac_tau_s, clock_hz,
                                                              step_lsb) / grid ** 2

    # The sampled loop's transfer repeats above half the reference, where the loop no longer acts.
    shaping = np.ones_like(grid)
    inside = grid <= clock_hz / 2 * (1 + 1e-9)
    shaping[inside] = np.abs(np.asarray(vco_transfer(grid[inside]), dtype=complex)) ** 2
    if not np.all(np.isfinite(shaping)):
        raise DataError("the loop transfer gave no finite value at every offset")
    shaped = {source: density * shaping for source, density in free.items()}
    by_source = {source: integrated_ps(grid, density, carrier_hz=carrier_hz) for source, density in shaped.items()}
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    random = sum(shaped[source] for source in RANDOM)
    sigma_t = integrated_ps(grid, random, grid[0], grid[-1], carrier_hz) * 1e-12
    notes = [f"ring at {measurement.frequency_hz / 1e9:.4f} GHz, band {measurement.band}, code {measurement.code}"]
    return Estimate(grid, free, shaped, by_source, total, sigma_t, measurement.frequency_hz, notes)


def vco_transfer_from(closed_loop):
    """The ring-noise transfer 1 - H from a closed-loop transfer H(f) with H(0) = 1."""
    return lambda frequency_hz: 1 - np.asarray(closed_loop(frequency_hz), dtype=complex)


def settled_sigma_t(measurement, transfer_for, sigma_t_s, iterations=6, **settings):
    """Estimate again with the loop linearised at each sigma_t until it holds within 1%.

    transfer_for(sigma_t_s) gives the closed-loop transfer H at that jitter.
    """
    for _ in range(iterations):
        result = estimate(measurement, vco_transfer_from(transfer_for(sigma_t_s)), **settings)
        if abs(result.sigma_t_s / sigma_t_s - 1) < 0.01:
            return result
        sigma_t_s = result.sigma_t_s
    raise DataError(f"sigma_t did not settle in {iterations} estimates (last {sigma_t_s * 1e12:.3f} ps)")


def loop_estimate(measurement, parameters, ratio=32, start_sigma_t_s=2e-12):
    """The estimate through the loop model's transfer at the fitted parameters, sigma_t settled."""
    carrier = ratio * parameters.reference_hz
    band = band_for(parameters, carrier)
    settings = dict(hz_per_code=dac_gain(parameters, band) * carrier, dac_tau_s=parameters.dac_tau_s,
                    step_lsb=TRACK_STEP / 2 ** FRACTION_BITS, clock_hz=parameters.reference_hz, carrier_hz=carrier)
    return settled_sigma_t(measurement, lambda sigma_t: transfer.closed_loop(parameters, ratio, sigma_t),
                           start_sigma_t_s, **settings)
