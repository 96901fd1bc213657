"""Band plan from the ring's tuning curves."""

import math

from .waveform import MeasurementError


def _check(frequencies):
    if len(frequencies) < 2:
        raise MeasurementError("need at least two bands")
    bands = sorted(frequencies)
    if bands != list(range(len(bands))):
        raise MeasurementError(f"bands must be numbered 0 to {len(bands) - 1} without gaps")
    for band in bands:
        values = frequencies[band]
        if len(values) != 3 or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0
                                        for f in values):
            raise MeasurementError(f"band {band}: need three positive frequencies, got {values!r}")
        if not values[0] < values[1] < values[2]:
            raise MeasurementError(f"band {band}: frequency does not rise with DAC code: {values!r}")
    middle = [frequencies[band][1] for band in bands]
    rising = all(a < b for a, b in zip(middle, middle[1:]))
    falling = all(a > b for a, b in zip(middle, middle[1:]))
    if not (rising or falling):
        raise MeasurementError("the band's frequency at middle code is not monotonic in the band number")
    return bands if rising else bands[::-1]


def band_plan(frequencies):
    """Reduce {band: [f at least, middle, greatest DAC code]} in GHz.

    Bands may run faster or slower with a higher number; they are ordered by
    frequency first. The overlap of two neighbouring bands is how far the
    slower one at its greatest code reaches above the faster one at its least
    code, as a share of the latter, so a gap is negative.
    """
    order = _check(frequencies)
    overlaps = []
    for slower, faster in zip(order, order[1:]):
        upper = frequencies[slower][2]
        lower_next = frequencies[faster][0]
        overlaps.append(100.0 * (upper - lower_next) / lower_next)
    return {
        "f_low_ghz": frequencies[order[0]][0],
        "f_high_ghz": frequencies[order[-1]][2],
        "overlap_pct": min(overlaps),
        "overlaps_pct": overlaps,
    }


def gamma(frequencies, currents):
    """Current gain d ln f / d ln I, the least-squares slope over the given points."""
    if len(frequencies) != len(currents) or len(frequencies) < 2:
        raise MeasurementError("gamma needs as many currents as frequencies, at least two")
    values = list(frequencies) + list(currents)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise MeasurementError(f"gamma needs positive finite values, got {values!r}")
    x = [math.log(i) for i in currents]
    y = [math.log(f) for f in frequencies]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise MeasurementError("gamma needs two different currents")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
