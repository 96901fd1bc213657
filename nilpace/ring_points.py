"""Free-running ring points: band, preset code and the tail currents behind them."""

from dataclasses import dataclass

import numpy as np

from .simulate import (FRACTION_BITS, controls, includes, initial_solution, nodesets, run_deck, static_bit,
                       supplies)
from .oscillation import settled_frequency
from .waveform import MeasurementError, read_wrdata

# least steady single-ended swing taken as oscillation; a start-up ring-down is far below it
LEAST_SWING = 0.04
FIT_CODES = (96, 128, 160)
MID_CODE = 128


@dataclass
class RingPoint:
    band: int
    code: int
    frequency_hz: float
    tail_current_a: tuple
    tail_voltage_v: tuple
    swing_v: float
    settled_at_s: float
    name: str
    output_level_v: float = 0.0

    @property
    def mean_current_a(self):
        return float(np.mean(self.tail_current_a))


def ring_deck(corner, name, band, code, stop_s, alpha_code=4, pump=None):
    """Ring with everything on its nodes and tails, band and code static.

    The ring's tails reach the sinks through zero-volt sources, so that the
    bench reads the current that bias, DAC and pump pull from each tail.
    """
    up, down = pump or (0, 0)
    lines = [f"Nilpace ring at band {band}, code {code}", *includes(corner), *supplies(corner)]
    lines += controls(corner, band, alpha_code)
    lines += [static_bit(f"d{k}", (code >> k) & 1, corner) for k in range(8)]
    lines += [static_bit("pump_en", pump is not None, corner),
              static_bit("up", up, corner), static_bit("dn", down, corner)]
    lines += [
        "xbandgap pd vbg vdda 0 bandgap",
        "xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias",
        "vsense0 ringtail0 tail0 0",
        "vsense1 ringtail1 tail1 0",
        "vsense2 ringtail2 tail2 0",
        "xring ringtail0 ringtail1 ringtail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring",
        "xreplica tailr vpl ib_sw ib_amp vdda 0 replica",
        "xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump",
        "xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac",
        "xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2",
        "xcml2cmos d2p d2n ck vdda vddd 0 cml2cmos",
        "xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf",
        "cloadp outp 0 50f",
        "cloadn outn 0 50f",
        "* operating point",
        f".ic v(ckp)={corner.vdd} v(ckn)={corner.vdd - 0.3:.3f}",
        ".control",
        "set num_threads=1",
        "save v(ckp) v(ckn) i(vsense0) i(vsense1) i(vsense2) v(tail0) v(tail1) v(tail2)",
        f"tran 5p {stop_s:.4e} 0 {corner.max_step:.4e}",
        f"wrdata {name}.txt v(ckp)-v(ckn) i(vsense0) i(vsense1) i(vsense2) v(tail0) v(tail1) v(tail2) "
        "(v(ckp)+v(ckn))/2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(corner, band, code, expected_hz, pump=None, guess=(), tries=3):
    """Settled ring point; the run is doubled in length until the amplitude is steady."""
    name = f"ring_b{band:02d}_c{code:03d}" + ("" if pump is None else f"_up{pump[0]}dn{pump[1]}")
    stop = 1.5e-9 + 22 / expected_hz
    for _ in range(tries):
        run_deck(corner, name, ring_deck(corner, name, band, code, stop, pump=pump), "vbg", guess)
        data = read_wrdata(corner.folder / f"{name}.txt",
                           ["difference", "i0", "i1", "i2", "v0", "v1", "v2", "level"])
        time, difference = data["difference"]
        try:
            frequency, start, end, swing = settled_frequency(time, difference, after=0.2e-9,
                                                            least_swing=2 * LEAST_SWING)
        except MeasurementError as error:
            if "only" in str(error) or "not steady" in str(error):
                stop *= 2
                continue
            raise MeasurementError(f"ring at band {band} code {code}: {error}") from None
        window = (time >= start) & (time <= end)
        currents = tuple(float(np.mean(data[k][1][window])) for k in ("i0", "i1", "i2"))
        voltages = tuple(float(np.mean(data[k][1][window])) for k in ("v0", "v1", "v2"))
        level = float(np.mean(data["level"][1][window]))
        return RingPoint(band, code, frequency, currents, voltages, swing / 2, start, name, level)
    raise MeasurementError(f"ring at band {band} code {code}: amplitude not steady "
                           f"within {stop * 1e9:.0f} ns")


def choose_preset(corner, log):
    """Band nearest the target at mid code, its preset word and three points of that band."""
    target = corner.target_hz
    points = {}
    guess = []

    def point(band, code):
        if (band, code) not in points:
            points[band, code] = measure(corner, band, code, target, guess=guess)
            if not guess:
                # later points start from this one's solution, less its band and code lines
                solution = initial_solution((corner.folder / f"{points[band, code].name}.log").read_text())
                guess.extend(nodesets(solution, {"bandgap", "bias", "replica", "dac", "pump"},
                                      {"vbg", "tail0", "tail1", "tail2", "tailr", "vpl", "ib_sw", "ib_amp",
                                       "ib_div", "ib_buf", "ib_dac", "ib_pump", "idac_ref"}, ""))
            p = points[band, code]
            log(f"ring band {band:2d} code {code:3d}: {p.frequency_hz / 1e9:.4f} GHz, "
                f"{p.mean_current_a * 1e3:.3f} mA a tail, {p.swing_v * 1e3:.0f} mV swing, "
                f"steady at {p.settled_at_s * 1e9:.2f} ns")
        return points[band, code].frequency_hz

    # the bank is binary, so 1/f is close to linear in the band code
    ends = {0: point(0, MID_CODE), 31: point(31, MID_CODE)}
    if not min(ends.values()) < target < max(ends.values()):
        raise MeasurementError(f"{target / 1e9:.3f} GHz lies outside the bands at mid code "
                               f"({min(ends.values()) / 1e9:.3f} to {max(ends.values()) / 1e9:.3f} GHz)")
    for _ in range(6):
        measured = sorted((b, point(b, MID_CODE)) for b, c in points if c == MID_CODE)
        below = [(b, f) for b, f in measured if f <= target]
        above = [(b, f) for b, f in measured if f > target]
        (b1, f1), (b2, f2) = min(below, key=lambda x: target - x[1]), min(above, key=lambda x: x[1] - target)
        if abs(b1 - b2) == 1:
            break
        estimate = b1 + (1 / target - 1 / f1) / (1 / f2 - 1 / f1) * (b2 - b1)
        trial = int(round(estimate))
        point(min(max(trial, min(b1, b2) + 1), max(b1, b2) - 1), MID_CODE)
    else:
        raise MeasurementError("band search did not close in on the target")
    band = b1 if target - f1 < f2 - target else b2

    for code in FIT_CODES:
        point(band, code)
    in_band = [points[band, code] for code in FIT_CODES]
    frequencies = [p.frequency_hz for p in in_band]
    if not all(a < b for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError(f"band {band}: frequency does not rise with DAC code")
    code = float(np.interp(target, frequencies, FIT_CODES,
                           left=np.nan, right=np.nan))
    if not np.isfinite(code):
        # beyond the fit points: extend the nearer segment
        k = 0 if target < frequencies[0] else -2
        slope = (frequencies[k + 1] - frequencies[k]) / (FIT_CODES[k + 1] - FIT_CODES[k])
        code = FIT_CODES[k] + (target - frequencies[k]) / slope
    if not 8 <= code <= 246:
        raise MeasurementError(f"band {band} needs code {code:.1f}, too near the end of the DAC")
    return band, int(round(code * 2 ** FRACTION_BITS)), in_band, points
