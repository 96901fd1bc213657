"""First-edge flag decision point against the BBPD's, from the first_edge bench."""

import sys

from .bench_log import need, post
from .waveform import MeasurementError

# The deck bisects from -100 to 100 ps, so a point this near an end was not bracketed.
BISECTION_END_PS = 95.0


def reduce(figures):
    flag_ps = need(figures, "flag_flip_ps")
    bbpd_ps = need(figures, "bbpd_flip_ps")
    for name, value in (("flag_flip_ps", flag_ps), ("bbpd_flip_ps", bbpd_ps)):
        if abs(value) >= BISECTION_END_PS:
            raise MeasurementError(f"{name} = {value} lies at an end of the bisection")
    return {"flag_to_bbpd_ps": flag_ps - bbpd_ps}


def main():
    return post(reduce, "first_edge reduction")


if __name__ == "__main__":
    sys.exit(main())
