"""Band plan, current gain and least swing from the ring bench's settled points."""

import sys

from .bench_log import need, post
from .tuning import band_plan, gamma
from .waveform import MeasurementError

BANDS = 32
CODES = 2


def reduce(figures):
    failures = need(figures, "point_failures")
    if failures != 0:
        raise MeasurementError(f"{failures:g} points found no steady amplitude, so the band plan is refused")

    table, gammas, swings = {}, {}, []
    for band in range(BANDS):
        tag = f"b{band:02d}"
        table[band] = [need(figures, f"f_{tag}_c{k}_ghz") for k in range(CODES)]
        currents = [need(figures, f"i_{tag}_c{k}_ma") for k in range(CODES)]
        gammas[band] = gamma(table[band], currents)
        for k in range(CODES):
            swing = need(figures, f"swing_{tag}_c{k}_v")
            if swing <= 0:
                raise MeasurementError(f"swing_{tag}_c{k}_v is {swing}, not a swing")
            swings.append(swing)

    plan = band_plan(table)
    result = {name: plan[name] for name in ("f_low_ghz", "f_high_ghz", "overlap_pct")}
    result["swing_min_v"] = min(swings)
    result["span_min_pct"] = min(100.0 * (high / low - 1) for low, high in table.values())
    result["gamma_min"] = min(gammas.values())
    result["gamma_max"] = max(gammas.values())
    for band, value in gammas.items():
        result[f"gamma_b{band:02d}"] = value
    return result


def main():
    return post(reduce, "ring reduction")


if __name__ == "__main__":
    sys.exit(main())
