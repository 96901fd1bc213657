"""Band plan and current gain from the ring bench's tuning curves."""

import sys

from .bench_log import need, post
from .tuning import band_plan, gamma

BANDS = 32
CODES = 3


def reduce(figures):
    currents = [need(figures, f"itail_c{k}_ma") for k in range(CODES)]
    table = {band: [need(figures, f"f_b{band:02d}_c{k}_ghz") for k in range(CODES)]
             for band in range(BANDS)}
    plan = band_plan(table)
    result = {name: plan[name] for name in ("f_low_ghz", "f_high_ghz", "overlap_pct")}
    for band, values in table.items():
        result[f"gamma_b{band:02d}"] = gamma(values, currents)
    return result


def main():
    return post(reduce, "ring reduction")


if __name__ == "__main__":
    sys.exit(main())
