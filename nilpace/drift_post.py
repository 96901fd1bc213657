"""Ring frequency per window after start, from the drift bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, crossings, read_wrdata

WINDOW_S = 10e-9
SETTLED_SPAN_S = 100e-9
LATE_S = 1e-6
STEADY_PERIODS = 5
STEADY_TOLERANCE = 0.02
SHORT_PERIODS = 10


def window_frequencies(edges, start_s, stop_s, window_s=WINDOW_S):
    """Start time and frequency of every whole window, from the rising edges inside it."""
    starts, values = [], []
    for start in np.arange(start_s, stop_s - window_s * (1 - 1e-9), window_s):
        inside = edges[(edges >= start) & (edges < start + window_s)]
        if inside.size < 3:
            raise MeasurementError(f"{inside.size} rising edges in the window at "
                                   f"{start * 1e9:.0f} ns, not an oscillation")
        starts.append(start)
        values.append((inside.size - 1) / (inside[-1] - inside[0]))
    if not starts:
        raise MeasurementError("the run is shorter than one window")
    return np.array(starts), np.array(values)


def steady_edge(time_s, difference, edges):
    """Index of the first edge from which the swing holds within 2% over five periods."""
    bounds = np.searchsorted(time_s, edges)
    if np.any(np.diff(bounds) == 0):
        raise MeasurementError("two edges without a time point between them")
    swings = (np.maximum.reduceat(difference, bounds[:-1])[:-1]
              - np.minimum.reduceat(difference, bounds[:-1])[:-1])
    swings = np.append(swings, np.ptp(difference[bounds[-2]:bounds[-1]]))
    for index in range(swings.size - STEADY_PERIODS + 1):
        group = swings[index:index + STEADY_PERIODS]
        if group.min() > 0 and group.max() / group.min() - 1 <= STEADY_TOLERANCE:
            return index + STEADY_PERIODS
    raise MeasurementError("the swing never holds within 2% over five periods")


def reduce(time_s, difference):
    edges = crossings(time_s, difference, 0.0)
    if edges.size < 2 * SHORT_PERIODS:
        raise MeasurementError(f"{edges.size} rising edges, the ring does not run")
    stop = time_s[-1]
    if stop < LATE_S + SETTLED_SPAN_S:
        raise MeasurementError(f"the run stops at {stop * 1e9:.0f} ns, before "
                               f"{(LATE_S + SETTLED_SPAN_S) * 1e9:.0f} ns")

    # short reading as the ring bench takes it
    first = steady_edge(time_s, difference, edges)
    if first + SHORT_PERIODS >= edges.size:
        raise MeasurementError("too few periods after the swing settles")
    short = SHORT_PERIODS / (edges[first + SHORT_PERIODS] - edges[first])

    # windows from the first whole window after the short reading
    begin = np.ceil(edges[first + SHORT_PERIODS] / WINDOW_S) * WINDOW_S
    starts, values = window_frequencies(edges, begin, stop)
    settled = np.mean(values[starts >= stop - SETTLED_SPAN_S - 1e-15])
    late = starts >= LATE_S
    deviation = (values - settled) / settled * 100
    worst = np.argmax(np.abs(np.where(late, deviation, 0)))

    # slope of the late windows, to show that the end has stopped moving
    slope = np.polyfit(starts[late] * 1e6, deviation[late], 1)[0]
    result = {
        "f_settled_ghz": settled / 1e9,
        "f_short_ghz": short / 1e9,
        "short_time_ns": edges[first] * 1e9,
        "short_vs_settled_pct": (short - settled) / settled * 100,
        "drift_pct_first_window": deviation[0],
        "drift_pct_after_1us": deviation[worst],
        "late_slope_pct_per_us": slope,
    }
    return result, starts, values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        data = read_wrdata(Path(folder) / "drift.txt", ["ckp", "ckn", "vpl", "gate"])
        time_s, positive = data["ckp"]
        _, negative = data["ckn"]
        result, starts, values = reduce(time_s, positive - negative)
    except MeasurementError as error:
        print(f"drift reduction failed: {error}", file=sys.stderr)
        return 1
    settled = result["f_settled_ghz"] * 1e9
    print("window_ns  f_ghz     from_settled_pct")
    for start, value in zip(starts, values):
        print(f"{start * 1e9:9.0f}  {value / 1e9:.6f}  {(value - settled) / settled * 100:+.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
