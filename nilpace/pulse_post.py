"""Ring phase moved by single pump pulses, from the pulse bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, crossings, read_wrdata

COLUMNS = ["ckp", "ckn", "vpl", "ga", "gp", "gd"]
CASES = ("base", "up", "dn", "hold_up", "hold_dn")

# as in the deck: a pulse every reference cycle from 20 ns, the first one reset alone
PULSE_STARTS_S = (20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 70e-9)
NET_WIDTHS_S = (0.0, 20e-12, 100e-12, 300e-12, 1e-9, 2e-9)
BEFORE_S = (-2e-9, -0.2e-9)
AFTER_S = (7.5e-9, 9.3e-9)
HOLD_WINDOW_S = (25e-9, 40e-9)


def edges(time_s, difference):
    """Zero crossings of the differential output in both directions, in time order."""
    both = np.concatenate([crossings(time_s, difference, 0.0, rising=True),
                           crossings(time_s, difference, 0.0, rising=False)])
    return np.sort(both)


def offset(base, run, window):
    """Mean time by which the run's edges follow the base run's, over the base edges in window.

    Edges are paired by their count from the start, so the offset unwraps itself over
    many periods as long as neither run drops an edge.
    """
    inside = np.nonzero((base >= window[0]) & (base <= window[1]))[0]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} base edges between {window[0] * 1e9:.1f} and "
                               f"{window[1] * 1e9:.1f} ns")
    if inside[-1] >= run.size:
        raise MeasurementError(f"the run has {run.size} edges, the base run {inside[-1] + 1} "
                               f"by {window[1] * 1e9:.1f} ns")
    return float(np.mean(run[inside] - base[inside]))


def shifts(base, run):
    """Edge time moved by each pulse, from just before it to most of a reference cycle later."""
    return [offset(base, run, (start + AFTER_S[0], start + AFTER_S[1]))
            - offset(base, run, (start + BEFORE_S[0], start + BEFORE_S[1]))
            for start in PULSE_STARTS_S]


def rate(edge_times):
    inside = edge_times[(edge_times >= HOLD_WINDOW_S[0]) & (edge_times <= HOLD_WINDOW_S[1])]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} edges in the hold window, not an oscillation")
    return (inside.size - 1) / (inside[-1] - inside[0])


def reduce(runs):
    """Figures from the edge times of every case, keyed as in CASES."""
    missing = [name for name in CASES if name not in runs]
    if missing:
        raise MeasurementError(f"no edges for {', '.join(missing)}")
    base = runs["base"]
    if base.size < 2 or base[-1] < PULSE_STARTS_S[-1] + AFTER_S[1]:
        raise MeasurementError("the base run ends before the last window")

    # static response of the ring to the pump held on
    base_rate = rate(base)
    gain_up = rate(runs["hold_up"]) / base_rate - 1
    gain_dn = 1 - rate(runs["hold_dn"]) / base_rate
    if gain_up <= 0 or gain_dn <= 0:
        raise MeasurementError(f"up held moves the ring by {100 * gain_up:+.2f}% and dn held by "
                               f"{-100 * gain_dn:+.2f}%, not as a pump would")
    result = {"alpha_gamma_up": gain_up, "alpha_gamma_dn": gain_dn,
              "alpha_gamma": (gain_up + gain_dn) / 2}

    # Up moves the edges earlier, so its shifts are negative.
    worst_share, worst_match = 0.0, 0.0
    for width, moved_up, moved_dn in zip(NET_WIDTHS_S, shifts(base, runs["up"]),
                                         shifts(base, runs["dn"])):
        if width == 0:
            moved = (moved_up + moved_dn) / 2
            result["reset_shift_ps"] = moved * 1e12
            result["reset_net_up_ps"] = -moved / result["alpha_gamma"] * 1e12
            continue
        tag = f"{width * 1e12:.0f}ps"
        share_up = -moved_up / (gain_up * width)
        share_dn = moved_dn / (gain_dn * width)
        match = 200 * (-moved_up - moved_dn) / (-moved_up + moved_dn)
        result[f"shift_up_{tag}_ps"] = moved_up * 1e12
        result[f"shift_dn_{tag}_ps"] = moved_dn * 1e12
        result[f"share_up_{tag}"] = share_up
        result[f"share_dn_{tag}"] = share_dn
        result[f"match_{tag}_pct"] = match
        worst_share = max(worst_share, abs(share_up - 1), abs(share_dn - 1))
        worst_match = max(worst_match, abs(match))
    result["share_error_max_pct"] = 100 * worst_share
    result["match_max_pct"] = worst_match
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        runs = {}
        for name in CASES:
            data = read_wrdata(Path(folder) / f"pulse_{name}.txt", COLUMNS)
            time_s, positive = data["ckp"]
            runs[name] = edges(time_s, positive - data["ckn"][1])
        result = reduce(runs)
    except MeasurementError as error:
        print(f"pulse reduction failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
