"""Band plan and current gain from the ring's tuning curves."""

import math

from .waveform import MeasurementError


def _positive(values):
    return all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values)


def _rising(values):
    return all(a < b for a, b in zip(values, values[1:]))


def _check(frequencies):
    if len(frequencies) < 2:
        raise MeasurementError("need at least two bands")
    bands = sorted(frequencies)
    if bands != list(range(len(bands))):
        raise MeasurementError(f"bands must be numbered 0 to {len(bands) - 1} without gaps")
    for band in bands:
        values = frequencies[band]
        if len(values) != 2 or not _positive(values):
            raise MeasurementError(f"band {band}: need two positive frequencies, got {values!r}")
        if not values[0] < values[1]:
            raise MeasurementError(f"band {band}: frequency does not rise with DAC code: {values!r}")

    # both ends of every band move the same way with the band number
    for order in (bands, bands[::-1]):
        if _rising([frequencies[band][0] for band in order]) and \
                _rising([frequencies[band][1] for band in order]):
            return order
    raise MeasurementError("the bands' frequencies are not monotonic in the band number")


def band_plan(frequencies):
    """Reduce {band: [f at the least, f at the greatest DAC code]} in GHz.

    Bands may run faster or slower with a higher number; they are ordered by
    frequency first. The overlap of two neighbouring bands is how far the
    slower one at its greatest code reaches above the faster one at its least
    code, as a share of the latter, so a gap is negative.
    """
    order = _check(frequencies)
    overlaps = []
    for slower, faster in zip(order, order[1:]):
        upper = frequencies[slower][1]
        lower_next = frequencies[faster][0]
        overlaps.append(100.0 * (upper - lower_next) / lower_next)
    return {
        "f_low_ghz": frequencies[order[0]][0],
        "f_high_ghz": frequencies[order[-1]][1],
        "overlap_pct": min(overlaps),
        "overlaps_pct": overlaps,
    }


def gamma(frequencies, currents):
    """Current gain d ln f / d ln I, the least-squares slope over the given points."""
    if len(frequencies) != len(currents) or len(frequencies) < 2:
        raise MeasurementError("gamma needs as many currents as frequencies, at least two")
    if not _positive(list(frequencies) + list(currents)):
        raise MeasurementError(f"gamma needs positive finite values, got {list(frequencies) + list(currents)!r}")
    x = [math.log(i) for i in currents]
    y = [math.log(f) for f in frequencies]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise MeasurementError("gamma needs two different currents")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
