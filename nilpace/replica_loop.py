"""Loop gain of the opened replica loop and the PMOS share of the replica's load."""

import os
import sys
from pathlib import Path

import numpy as np

from .bench_log import need, read_figures
from .waveform import MeasurementError

CODES = (0, 128, 255)
STATES = ("off", "up", "dn")
# the opened copy must sit where the closed loop sits
COPY_TOLERANCE_V = 1e-3
# share of the PMOS current that the proportional path may spend
SHARE_USE = 0.8


def tags():
    return [f"code{code}_{state}" for code in CODES for state in STATES]


def read_loop(path):
    """Frequency and complex loop gain from the wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such loop gain file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable loop gain ({error})") from None
    if data.shape[1] != 3:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected frequency, real and imaginary")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def margins(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that reads positive at low frequency.

    The phase is unwrapped from the lowest frequency. Where the gain crosses unity
    more than once, the highest crossing and the least margin are given.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above unity")
    if abs(phase[0]) > 45:
        raise MeasurementError(f"phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not a negative feedback loop")
    decibels = 20 * np.log10(magnitude)
    index = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if index.size == 0:
        raise MeasurementError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    logs = np.log10(frequency)
    unity, least = 0.0, np.inf
    for k in index:
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        crossing = logs[k] + share * (logs[k + 1] - logs[k])
        unity = max(unity, 10 ** crossing)
        least = min(least, 180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return unity, least, decibels[0]


def reduce(figures, loops):
    """Figures from the printed operating points and the loop gain of every point, keyed by tag."""
    result, load, share = {}, {}, {}
    for tag in tags():
        pmos = need(figures, f"pmos_ua_{tag}")
        rppd = need(figures, f"rppd_ua_{tag}")
        if pmos < 0 or rppd <= 0:
            raise MeasurementError(f"{tag}: PMOS {pmos:.4g} uA and rppd {rppd:.4g} uA")
        closed = need(figures, f"vpl_v_{tag}")
        opened = need(figures, f"open_vpl_v_{tag}")
        if abs(closed - opened) > COPY_TOLERANCE_V:
            raise MeasurementError(f"{tag}: the opened loop holds vpl at {opened:.4f} V and the closed "
                                   f"loop at {closed:.4f} V, so the opened replica is not the replica")
        if tag not in loops:
            raise MeasurementError(f"{tag}: no loop gain")
        load[tag] = pmos + rppd
        share[tag] = pmos / (pmos + rppd)
        unity, margin, low = margins(*loops[tag])
        result[f"load_ma_{tag}"] = load[tag] / 1e3
        result[f"share_{tag}"] = share[tag]
        result[f"unity_gain_ghz_{tag}"] = unity / 1e9
        result[f"phase_margin_deg_{tag}"] = margin
        result[f"low_gain_db_{tag}"] = low

    for state in STATES:
        result[f"share_least_{state}"] = min(share[f"code{code}_{state}"] for code in CODES)
    result["share_least"] = min(share.values())

    # What the PMOS must give up or take on, as a share of the load current at mid code.
    middle = load["code128_off"]
    moves = {"dac_down": middle - load["code0_off"], "dac_up": load["code255_off"] - middle,
             "pump_down": middle - load["code128_dn"], "pump_up": load["code128_up"] - middle}
    for name, move in moves.items():
        if move <= 0:
            raise MeasurementError(f"{name} moves the replica load by {move:.4g} uA, the wrong way")
    result["share_needed_down"] = (moves["dac_down"] + moves["pump_down"]) / middle / SHARE_USE
    result["share_needed_up"] = (moves["dac_up"] + moves["pump_up"]) / middle / SHARE_USE

    unity = [result[f"unity_gain_ghz_{tag}"] for tag in tags()]
    result["unity_gain_ghz_least"] = min(unity)
    result["unity_gain_ghz_greatest"] = max(unity)
    result["phase_margin_deg_least"] = min(result[f"phase_margin_deg_{tag}"] for tag in tags())
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set and no run folder was given")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log}: no such log")
        figures = read_figures(log.read_text(errors="replace"))
        loops = {tag: read_loop(Path(folder) / f"loop_{tag}.txt") for tag in tags()}
        result = reduce(figures, loops)
    except MeasurementError as error:
        print(f"replica loop reduction failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
