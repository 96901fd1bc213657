"""Free-running ring points: band, preset code and the tail currents behind them."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .pool import finished
from .simulate import ALPHA_DEFAULT, FRACTION_BITS, controls, includes, kick, run_deck, static_bit, supplies
from .oscillation import settled_frequency
from .waveform import MeasurementError, read_wrdata

# least steady single-ended swing taken as oscillation; a start-up ring-down is far below it
LEAST_SWING = 0.04
END_CODES = (96, 160)
MID_CODE = 128
# The ring drifts by about 1% while the DAC filter and vpl recover from its
# start, and from 40 ns on the drift bench found every corner within 0.05% of
# settled. Each settled point costs several CPU minutes, so only the preset's
# own point is run that long. The other points are read as soon as the
# amplitude holds and scaled by the drift that the preset's run shows.
SETTLED_S = 40e-9
EARLY_S = 0.2e-9
# Periods run after the reading time. The kicked ring holds a steady swing
# about 2 ns after it starts and a reading then takes 15 periods, so 16 cover a
# point near the target. The end bands of the search can run far slower.
NEAR_PERIODS = 16
FAR_PERIODS = 22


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
    folder: Path = None

    @property
    def mean_current_a(self):
        return float(np.mean(self.tail_current_a))


def ring_deck(corner, name, band, code, stop_s, alpha_code=ALPHA_DEFAULT, pump=None):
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
        kick("ckp"),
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


def measure(corner, band, code, expected_hz, afters, pump=None, tries=3, periods=FAR_PERIODS):
    """Ring points of one run, read after each time in afters.

    The run lasts periods of expected_hz beyond the last of them, and is
    doubled in length beyond it until the amplitude is steady.
    """
    name = point_name(band, code, pump)
    last = max(afters)
    stop = last + 1.5e-9 + periods / expected_hz
    for _ in range(tries):
        run_deck(corner, name, ring_deck(corner, name, band, code, stop, pump=pump))
        data = read_wrdata(corner.folder / f"{name}.txt",
                           ["difference", "i0", "i1", "i2", "v0", "v1", "v2", "level"])
        time, difference = data["difference"]
        points = []
        try:
            for after in afters:
                frequency, start, end, swing = settled_frequency(time, difference, after=after,
                                                                least_swing=2 * LEAST_SWING)
                window = (time >= start) & (time <= end)
                currents = tuple(float(np.mean(data[k][1][window])) for k in ("i0", "i1", "i2"))
                voltages = tuple(float(np.mean(data[k][1][window])) for k in ("v0", "v1", "v2"))
                level = float(np.mean(data["level"][1][window]))
                points.append(RingPoint(band, code, frequency, currents, voltages, swing / 2, start, name, level,
                                        corner.folder))
        except MeasurementError as error:
            if "only" in str(error) or "not steady" in str(error):
                stop = last + 2 * (stop - last)
                continue
            raise MeasurementError(f"ring at band {band} code {code}: {error}") from None
        return points
    raise MeasurementError(f"ring at band {band} code {code}: amplitude not steady "
                           f"within {stop * 1e9:.0f} ns")


def point_name(band, code, pump=None):
    return f"ring_b{band:02d}_c{code:03d}" + ("" if pump is None else f"_up{pump[0]}dn{pump[1]}")


def measure_in(folder, corner, band, code, expected_hz, afters, periods=FAR_PERIODS):
    """measure() as a pool job, in its own run folder."""
    return measure(corner.within(folder), band, code, expected_hz, afters, periods=periods)


def drift_scaled(points, early, settled):
    """Points read early, scaled by the drift from early to settled that one run showed.

    Currents and levels stay as read, and only the frequency is scaled.
    """
    if early.frequency_hz <= 0 or settled.frequency_hz <= 0:
        raise MeasurementError("ring frequencies must be positive")
    ratio = settled.frequency_hz / early.frequency_hz
    return [replace(p, frequency_hz=p.frequency_hz * ratio) for p in points]


def preset_code(target_hz, codes, frequencies):
    """DAC code for target_hz by linear interpolation, extending the nearer segment beyond the points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape:
        raise MeasurementError("need at least two points of equal length lists")
    if not np.all(np.diff(codes) > 0):
        raise MeasurementError("codes must rise")
    if not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("frequency does not rise with DAC code")
    k = int(np.clip(np.searchsorted(frequencies, target_hz) - 1, 0, codes.size - 2))
    slope = (frequencies[k + 1] - frequencies[k]) / (codes[k + 1] - codes[k])
    return float(codes[k] + (target_hz - frequencies[k]) / slope), float(slope)


def choose_preset(corner, log, pool):
    """Band nearest the target at mid code, its end codes, and the preset's own point read settled.

    Returns (band, word, in_band points by code, slope in Hz a code at the
    preset, the preset's settled point, its drift from the early reading, and
    the mid-code frequency of every band read, scaled by that drift). Points
    that do not wait on each other run side by side in the pool, and are
    logged in the order of the serial search.
    """
    target = corner.target_hz
    points = {}

    def read(requests):
        requests = [(band, code, periods) for band, code, periods in requests if (band, code) not in points]
        futures = [pool.submit(point_name(band, code), measure_in, corner, band, code, target, [EARLY_S],
                               periods) for band, code, periods in requests]
        for (band, code, _), future in zip(requests, finished(futures)):
            p, = points[band, code] = future.result()
            log(f"ring band {band:2d} code {code:3d}: {p.frequency_hz / 1e9:.4f} GHz from "
                f"{p.settled_at_s * 1e9:.1f} ns, {p.mean_current_a * 1e3:.3f} mA a tail, "
                f"{p.swing_v * 1e3:.0f} mV swing")

    def point(band, code, periods=NEAR_PERIODS):
        read([(band, code, periods)])
        return points[band, code][0].frequency_hz

    # the bank is binary, so 1/f is close to linear in the band code
    read([(0, MID_CODE, FAR_PERIODS), (31, MID_CODE, FAR_PERIODS)])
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

    # early points across the band, then the preset's own run read early and settled
    read([(band, code, NEAR_PERIODS) for code in END_CODES])
    early = {code: points[band, code][0] for code in sorted({*END_CODES, MID_CODE})}
    code, _ = preset_code(target, list(early), [p.frequency_hz for p in early.values()])
    if not 8 <= code <= 246:
        raise MeasurementError(f"band {band} needs code {code:.1f}, too near the end of the DAC")
    nearest = int(round(code))
    # its deck is named as an early point's may be, so it takes a folder of its own
    first, settled = pool.call(point_name(band, nearest) + "_settled", measure_in, corner, band, nearest, target,
                               [EARLY_S, SETTLED_S], NEAR_PERIODS)
    drift = settled.frequency_hz / first.frequency_hz - 1
    log(f"ring band {band:2d} code {nearest:3d}: {first.frequency_hz / 1e9:.5f} GHz from "
        f"{first.settled_at_s * 1e9:.1f} ns, {settled.frequency_hz / 1e9:.5f} GHz settled from "
        f"{settled.settled_at_s * 1e9:.1f} ns ({drift * 100:+.3f}%)")
    scaled = dict(zip(early, drift_scaled(list(early.values()), first, settled)))
    scaled[nearest] = settled
    in_band = [scaled[c] for c in sorted(scaled)]
    code, slope = preset_code(target, [p.code for p in in_band], [p.frequency_hz for p in in_band])
    mid_code = {b: p[0].frequency_hz * (1 + drift) for (b, c), p in points.items() if c == MID_CODE}
    return band, int(round(code * 2 ** FRACTION_BITS)), in_band, slope, settled, drift, mid_code
