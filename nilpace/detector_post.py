"""Reference spur of the detector and pump offsets, by the spur relation at 3.2 GHz."""

import sys

from .bench_log import need, post
from .spur import spur_dbc

OUTPUT_HZ = 3.2e9


def reduce(figures):
    te_ps = need(figures, "te_ps")
    alpha_gamma = need(figures, "alpha_gamma")
    return {"spur_dbc": spur_dbc(OUTPUT_HZ, alpha_gamma, te_ps * 1e-12)}


def main():
    return post(reduce, "detector reduction")


if __name__ == "__main__":
    sys.exit(main())
