"""Block runs at one corner and the loop model's parameters fitted to them."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from loopmodel.parameters import ALPHA_CODES, ALPHA_DEFAULT, BANDS, MID_CODE, ParameterError, Parameters

from . import ring_points, settling_run
from .pool import finished
from .simulate import REFERENCE_HZ, initial_solution, run_deck, static_bit, step_source
from .waveform import MeasurementError, read_wrdata

BAND_BITS = 5
GAMMA_CODES = (64, 192)
HELD_CODES = (64, MID_CODE, 192)
LAW_TOLERANCE = 0.01
# one bit turns on, so that no carry glitch through the DAC's cells enters the response
DAC_STEP_CODES = (128, 160)
DAC_STEP_AT_S = 5e-9
DAC_STEP_STOP_S = 150e-9
DAC_STEP_MAX_S = 0.1e-9
# bias start-up: pd falls at 0.1 us, the table runs to 12 us and the final
# current is read 2 us later
STARTUP_FALL_S = 0.1e-6
STARTUP_STOP_S = 14e-6
STARTUP_MAX_STEP_S = 5e-9
STARTUP_FINE = (20e-9, 3e-6)
STARTUP_COARSE = (100e-9, 12e-6)
# the tails may still move this much over the last 2 us of the run
STARTUP_DRIFT = 2e-4
# reverse tail current, as a share, that the table takes as none
STARTUP_REVERSE = 0.01

# kit cap_cmim at its typical corner: area and perimeter terms
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18

# Figures this bench does not measure, with the reason printed beside each.
DESIGN = {
    "bbpd_offset_s": (0.0, "design value, the BBPD decides at the PFD's zero net charge; the detector "
                           "bench measures the spread of that decision point"),
    "pfd_reset_s": (150e-12, "design value of the PFD's delayed reset"),
    "divider_delay_s": (565e-12, "the ring-to-fb delay of the loop bench's ten-cycle run at tt, carried to "
                                 "every corner; it only adds latency of 6% of a reference period"),
    "fb_duty": (0.46, "middle of the divider bench's feedback duty at tt (42.6 to 49.7%)"),
}

# The first-edge flag's decision point, fb against ref, from the first_edge
# bench on the schematic at each corner. This bench does not run the flag, so
# the figures are entered by hand and must follow any change to the flag.
FIRST_EDGE_OFFSET_S = {"tt": 4.7e-12, "slow": 35.9e-12, "fast": -39.1e-12}


class FitError(MeasurementError):
    """Block measurements that the model's laws do not fit."""


@dataclass
class BandLaw:
    """f = f_ref ((c_fixed + c_band) / (c_fixed + c_ref)) ** -power at the reference current."""
    f_ref_hz: float
    c_fixed_f: float
    power: float
    c_ref_f: float
    bit_capacitance_f: tuple
    worst_error: float = 0.0

    def capacitance(self, band):
        return switched_capacitance(band, self.bit_capacitance_f)

    def frequency(self, band):
        ratio = (self.c_fixed_f + self.capacitance(band)) / (self.c_fixed_f + self.c_ref_f)
        return self.f_ref_hz * ratio ** -self.power


# bank capacitance

def si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk]?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"unreadable value {text!r}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def bank_capacitances(netlist_text):
    """Capacitance of each band bit on one side of a stage, from the ring's cap_cmim devices.

    A bit's capacitor runs from a ring node NODE to NODE_bitK. Every side
    and stage must draw each bit alike.
    """
    match = re.search(r"(?ims)^\.subckt\s+ring\b(.*?)^\.ends", netlist_text)
    if not match:
        raise MeasurementError("the netlist holds no subcircuit ring")
    found = {}
    for line in match.group(1).splitlines():
        tokens = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
        if len(tokens) < 4 or not tokens[0].lower().startswith("x") or tokens[3].lower() != "cap_cmim":
            continue
        bit = re.fullmatch(re.escape(tokens[1]) + r"_bit(\d)", tokens[2], re.IGNORECASE)
        if not bit:
            continue
        sizes = dict(t.lower().split("=", 1) for t in tokens[4:] if "=" in t)
        if "w" not in sizes or "l" not in sizes:
            raise MeasurementError(f"bank capacitor {tokens[0]} has no w and l")
        width, length = si_value(sizes["w"]) * 1e6, si_value(sizes["l"]) * 1e6
        capacitance = CMIM_AREA_F_PER_UM2 * width * length + CMIM_EDGE_F_PER_UM * 2 * (width + length)
        capacitance *= float(sizes.get("m", 1))
        found.setdefault(int(bit.group(1)), set()).add(round(capacitance, 21))
    if sorted(found) != list(range(BAND_BITS)):
        raise MeasurementError(f"the ring's bank has bits {sorted(found)}, expected 0 to {BAND_BITS - 1}")
    unequal = [k for k, values in found.items() if len(values) != 1]
    if unequal:
        raise MeasurementError(f"bank bits {unequal} differ between the ring's nodes")
    return tuple(found[k].pop() for k in range(BAND_BITS))


def switched_capacitance(band, bits):
    if not 0 <= band < 2 ** len(bits):
        raise MeasurementError(f"band {band} is outside the bank")
    return sum(c for k, c in enumerate(bits) if (band >> k) & 1)


# fits

def held_current(record, code):
    codes = sorted(int(k) for k in record["held_current_a"])
    currents = [record["held_current_a"][str(k)] for k in codes]
    if not codes[0] <= code <= codes[-1]:
        raise FitError(f"code {code} lies outside the held codes {codes}")
    return float(np.interp(code, codes, currents))


def band_gammas(record):
    """gamma of every band read at two codes or more, against the held tail current."""
    by_band = {}
    for point in record["points"]:
        by_band.setdefault(point["band"], []).append(point)
    gammas = {}
    for band, points in sorted(by_band.items()):
        codes = sorted({p["code"] for p in points})
        if len(codes) < 2:
            continue
        currents = np.log([held_current(record, p["code"]) for p in points])
        frequencies = np.log([p["frequency_hz"] for p in points])
        gamma = float(np.polyfit(currents, frequencies, 1)[0])
        if not 0.2 < gamma < 2:
            raise FitError(f"band {band}: gamma {gamma:.3f} is not that of a current-tuned ring")
        gammas[band] = gamma
    if not gammas:
        raise FitError("no band was read at two codes, so gamma is unknown")
    return gammas


def fit_band_law(frequencies, bits, reference_band):
    """Band law through the mid-code frequency of each measured band.

    frequencies maps band to Hz. Raises FitError when a measured band lies
    more than LAW_TOLERANCE off the law.
    """
    bands = sorted(frequencies)
    if len(bands) < 4:
        raise FitError(f"{len(bands)} bands measured, the band law needs four to show its miss")
    values = np.array([frequencies[b] for b in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("band frequencies must be positive")
    capacitance = np.array([switched_capacitance(b, bits) for b in bands])
    scale = max(bits)

    def misses(x):
        log_f, fixed, power = x
        return log_f - power * np.log(fixed + capacitance / scale) - np.log(values)

    start = [math.log(values[0]) + math.log(1.0), 1.0, 1.0]
    solution = least_squares(misses, start, bounds=([-np.inf, 1e-3, 0.1], [np.inf, 1e3, 4.0]))
    log_f, fixed, power = solution.x
    c_ref = switched_capacitance(reference_band, bits)
    law = BandLaw(float(math.exp(log_f) * (fixed + c_ref / scale) ** -power), float(fixed * scale),
                  float(power), c_ref, tuple(bits))
    errors = {b: law.frequency(b) / frequencies[b] - 1 for b in bands}
    worst = max(errors, key=lambda b: abs(errors[b]))
    law.worst_error = abs(errors[worst])
    if law.worst_error > LAW_TOLERANCE:
        raise FitError(f"the band law misses band {worst} by {errors[worst] * 100:+.2f}%, beyond "
                       f"{LAW_TOLERANCE * 100:.0f}%")
    return law


def gamma_law(gammas, law):
    """gamma of every band, straight in log frequency through the bands where it was read."""
    bands = sorted(gammas)
    x = [math.log(law.frequency(b)) for b in bands]
    y = [gammas[b] for b in bands]
    if len(bands) == 1:
        return [y[0]] * BANDS
    slope, intercept = np.polyfit(x, y, 1)
    return [float(intercept + slope * math.log(law.frequency(b))) for b in range(BANDS)]


def sampled_current(time, current, name):
    """Time and current of a transient as arrays, with a clear error for unusable samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 10:
        raise MeasurementError(f"{name} needs equal time and current lists")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name} holds unusable samples")
    return time, current


def step_time_constant(time, current, step_s):
    """First-order equivalent of a settling step: (area time constant, 63% time, overshoot).

    The area above the normalised response is the sum of every lag and delay
    in the path, which is what a single pole must carry to give the same
    phase at low frequency.
    """
    time, current = sampled_current(time, current, "the step response")
    before = (time > step_s - 3e-9) & (time <= step_s)
    tail = time >= time[-1] - 0.1 * (time[-1] - step_s)
    if np.count_nonzero(before) < 2 or np.count_nonzero(tail) < 2 or step_s <= time[0]:
        raise MeasurementError("the step response lacks samples before the step or at its end")
    start, end = float(np.mean(current[before])), float(np.mean(current[tail]))
    step = end - start
    if step <= 0:
        raise MeasurementError("the current did not rise with the code")
    if np.ptp(current[tail]) > 0.03 * step:
        raise MeasurementError("the current has not settled at the end of the run")
    after = time >= step_s
    settling = (current[after] - start) / step
    area = float(np.trapezoid(1 - settling, time[after]))
    crossing = np.nonzero(settling >= 1 - math.exp(-1))[0]
    if crossing.size == 0:
        raise MeasurementError("the current never reaches 63% of its step")
    k = crossing[0]
    t = time[after]
    if k == 0:
        rise = 0.0
    else:
        s0, s1 = settling[k - 1], settling[k]
        rise = float(t[k - 1] + (t[k] - t[k - 1]) * (1 - math.exp(-1) - s0) / (s1 - s0) - step_s)
    return area, rise, float(np.max(settling) - 1)


def first_edge_offset(corner):
    if corner not in FIRST_EDGE_OFFSET_S:
        raise FitError(f"no first-edge flag offset is entered for the {corner!r} corner")
    return FIRST_EDGE_OFFSET_S[corner]


def fit(record):
    """Parameters and the fit's figures from one corner's measurement record."""
    check_record(record)
    bits = tuple(record["bank_capacitance_f"])
    gammas = band_gammas(record)

    # mid-code frequency of each band, a point off mid code moved there by its band's gamma
    reference = held_current(record, MID_CODE)
    measured = sorted(gammas)

    def gamma_of(band):
        return float(np.interp(band, measured, [gammas[b] for b in measured]))

    logs = {}
    for point in record["points"]:
        scale = (reference / held_current(record, point["code"])) ** gamma_of(point["band"])
        logs.setdefault(point["band"], []).append(math.log(point["frequency_hz"] * scale))
    mid = {b: math.exp(float(np.mean(v))) for b, v in logs.items()}
    law = fit_band_law(mid, bits, record["preset_band"])
    gamma = gamma_law(gammas, law)

    # pump and DAC
    pump = record["pump_current_a"]
    target_gamma = gamma[record["preset_band"]]
    up = (pump["up"] / pump["off"]) ** target_gamma - 1
    down = 1 - (pump["dn"] / pump["off"]) ** target_gamma
    if up <= 0 or down <= 0:
        raise FitError(f"the pump held up moves the ring by {up * 100:+.2f}% and held down by "
                       f"{-down * 100:+.2f}%, not up and down")
    lsb = (held_current(record, HELD_CODES[-1]) - held_current(record, HELD_CODES[0])) / (
        HELD_CODES[-1] - HELD_CODES[0])
    if lsb <= 0:
        raise FitError("the held tail current does not rise with the DAC code")
    alpha = record.get("alpha_current_a")
    if alpha:
        shares = [on / off - 1 for off, on in alpha]
        if min(shares) <= 0 or any(b <= a for a, b in zip(shares, shares[1:])):
            raise FitError("the pump's share does not rise with the alpha code")
        steps = [s / shares[ALPHA_DEFAULT] for s in shares]
        steps_source = "measured"
    else:
        steps = [(4 + 1.2 * code) / (4 + 1.2 * ALPHA_DEFAULT) for code in range(ALPHA_CODES)]
        steps_source = "design legs of the pump (4 units and 1.2 a step), not measured"

    try:
        parameters = Parameters(
            reference_hz=REFERENCE_HZ,
            band_hz=[law.frequency(b) for b in range(BANDS)],
            gamma=gamma,
            tail_current_a=reference,
            dac_lsb_a=lsb,
            dac_tau_s=record["dac_step"]["tau_s"],
            alpha_gamma_up=up,
            alpha_gamma_dn=down,
            alpha_steps=steps,
            bbpd_offset_s=DESIGN["bbpd_offset_s"][0],
            pfd_reset_s=DESIGN["pfd_reset_s"][0],
            divider_delay_s=DESIGN["divider_delay_s"][0],
            fb_duty=DESIGN["fb_duty"][0],
            sigma_t_s=0.0,
            first_edge_offset_s=first_edge_offset(record["corner"]),
            alpha_default_code=ALPHA_DEFAULT,
            startup_time_s=record["startup"]["time_s"],
            startup_share=record["startup"]["share"],
            corner=record["corner"],
            generator="python3 -m nilpace.model_bench (nilpace.model_fit from the corner's block runs)",
        )
    except ParameterError as error:
        raise FitError(f"the fitted set is refused: {error}") from None
    point_errors = [parameters.ring_hz(p["band"], p["code"]) / p["frequency_hz"] - 1 for p in record["points"]]
    figures = {
        "law": law,
        "measured_gamma": gammas,
        "point_worst_error": max(abs(e) for e in point_errors),
        "steps_source": steps_source,
    }
    return parameters, figures


# measurement record

RECORD_KEYS = ("corner", "bank_capacitance_f", "points", "preset_band", "held_current_a", "pump_current_a",
               "dac_step")


def check_record(record):
    if not isinstance(record, dict):
        raise MeasurementError("the measurement record is not an object")
    missing = [k for k in RECORD_KEYS if k not in record]
    if missing:
        raise MeasurementError(f"the measurement record lacks {', '.join(missing)}")
    if len(record["bank_capacitance_f"]) != BAND_BITS:
        raise MeasurementError(f"the record holds {len(record['bank_capacitance_f'])} bank bits, need {BAND_BITS}")
    for point in record["points"]:
        if set(point) < {"band", "code", "frequency_hz"} or not point["frequency_hz"] > 0:
            raise MeasurementError(f"unusable ring point {point!r}")
    for name in ("off", "up", "dn"):
        if not record["pump_current_a"].get(name, 0) > 0:
            raise MeasurementError(f"the record has no pump current with the pump {name}")
    if not record["dac_step"].get("tau_s", -1) >= 0:
        raise MeasurementError("the record has no DAC time constant")
    for code in HELD_CODES:
        if not record["held_current_a"].get(str(code), 0) > 0:
            raise MeasurementError(f"the record has no held tail current at code {code}")
    startup = record.get("startup")
    if not isinstance(startup, dict) or "time_s" not in startup or "share" not in startup:
        raise MeasurementError("the record has no bias start-up table (time_s and share after pd falls); "
                               "the block runs must be made again")


def write_record(record, path):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such measurement file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a measurement record ({error})") from None
    check_record(record)
    return record


# block runs

def measure(corner, corner_name, log, pool):
    """Ring points, held tail currents, pump, alpha and DAC step at one corner.

    Returns the measurement record that fit() takes. Runs that do not wait
    on each other go side by side in the pool, and are logged in the order
    of the serial bench.
    """
    bits = bank_capacitances(corner.netlist.read_text())
    points = []

    def start(band, code, expected_hz, afters=(ring_points.EARLY_S,)):
        name = ring_points.point_name(band, code)
        return pool.submit(name, ring_points.measure_in, corner, band, code, expected_hz, list(afters))

    def take(future):
        read = future.result()
        log(f"ring band {read[0].band:2d} code {read[0].code:3d}: {read[0].frequency_hz / 1e9:.4f} GHz from "
            f"{read[0].settled_at_s * 1e9:.1f} ns, {read[0].mean_current_a * 1e3:.3f} mA a tail")
        points.append(read[0])
        return read

    # The band ends at two codes give gamma at its extremes. The expected
    # frequency sets a run's length, so each end waits on the reading it is
    # scaled from.
    top, = take(start(0, GAMMA_CODES[1], 4e9))
    futures = [start(0, GAMMA_CODES[0], 0.9 * top.frequency_hz),
               start(BANDS - 1, GAMMA_CODES[1], top.frequency_hz / 3.0)]
    if futures[1].exception() is None:
        futures.append(start(BANDS - 1, GAMMA_CODES[0], 0.9 * futures[1].result()[0].frequency_hz))
    finished(futures)
    take(futures[0])
    slow, = take(futures[1])
    take(futures[2])

    # A rough law from the ends places the band nearest 3.2 GHz at mid code. Its
    # fixed capacitance is taken as 0.9 of the bank's, about what the typical ring shows.
    fastest = math.sqrt(top.frequency_hz * points[1].frequency_hz)
    slowest = math.sqrt(slow.frequency_hz * points[3].frequency_hz)
    fixed = 0.9 * sum(bits)
    power = math.log(fastest / slowest) / math.log(1 + sum(bits) / fixed)

    def rough(band):
        return fastest * (1 + switched_capacitance(band, bits) / fixed) ** -power

    target = 32 * REFERENCE_HZ
    preset = min(range(BANDS), key=lambda b: abs(rough(b) - target))

    # one more band inside the widest gap, so that the law has a point to miss
    known = sorted({0, preset, BANDS - 1})
    low, high = max(zip(known, known[1:]), key=lambda pair: pair[1] - pair[0])
    check = (low + high) // 2
    futures = finished([start(preset, MID_CODE, target, (ring_points.EARLY_S, ring_points.SETTLED_S)),
                        start(check, MID_CODE, rough(check))])
    first, settled = take(futures[0])
    drift = settled.frequency_hz / first.frequency_hz - 1
    log(f"ring band {preset:2d} code {MID_CODE}: {settled.frequency_hz / 1e9:.5f} GHz settled from "
        f"{settled.settled_at_s * 1e9:.1f} ns ({drift * 100:+.3f}% from the early reading)")
    take(futures[1])

    # early readings carry the start's drift, which the settled run shows
    scaled = ring_points.drift_scaled(points, first, settled)

    # tails held at the ring's level: DAC codes, pump and alpha
    band_points = sorted([p for p in scaled if p.band == BANDS - 1], key=lambda p: p.code)
    resistance, holds = settling_run.tail_hold(band_points)
    solution = initial_solution((settled.folder / f"{settled.name}.log").read_text())
    levels = (solution["ib_div"], solution["ib_buf"])
    loads = settling_run.vpl_loads(corner.netlist.read_text(), settled.output_level_v, "0")
    # the stand-in's own frequency law plays no part in an operating point
    oscillator = settling_run.Oscillator(settled.frequency_hz, settled.mean_current_a, 1.0, holds, resistance,
                                         loads, levels)
    settings = [(code, None) for code in HELD_CODES] + [(MID_CODE, (1, 0)), (MID_CODE, (0, 1))]
    hold_folder = pool.folder_for("tail_hold")
    currents = settling_run.hold_currents(corner.within(hold_folder), preset, oscillator, settings)
    held = dict(zip(map(str, HELD_CODES), currents))
    pump = {"off": currents[1], "up": currents[3], "dn": currents[4]}
    log(f"held tails at codes {', '.join(map(str, HELD_CODES))}: "
        f"{', '.join(f'{i * 1e3:.4f}' for i in currents[:3])} mA; pump up {pump['up'] * 1e3:.4f} mA, "
        f"down {pump['dn'] * 1e3:.4f} mA")
    deck = (hold_folder / "tail_hold.sp").read_text()
    futures = finished([pool.submit("alpha_hold", lambda folder: alpha_currents(corner.within(folder), deck)),
                        pool.submit("dac_step", lambda folder: dac_step(corner.within(folder), deck)),
                        pool.submit("startup", lambda folder: startup_run(corner.within(folder), deck))])
    alpha = futures[0].result()
    log("alpha codes 0 to 7, pump share held up: "
        + ", ".join(f"{(on / off - 1) * 100:.2f}%" for off, on in alpha))
    tau, rise, overshoot = futures[1].result()
    log(f"DAC step {DAC_STEP_CODES[0]} to {DAC_STEP_CODES[1]}: area time constant {tau * 1e9:.2f} ns, "
        f"63% after {rise * 1e9:.2f} ns, overshoot {overshoot * 100:.1f}%")
    startup = futures[2].result()
    startup["cpu_minutes"] = corner.cpu_minutes("startup")

    return {
        "corner": corner_name,
        "bank_capacitance_f": list(bits),
        "points": [{"band": p.band, "code": p.code, "frequency_hz": float(p.frequency_hz),
                    "ring_current_a": p.mean_current_a} for p in scaled],
        "preset_band": preset,
        "start_drift": drift,
        "held_current_a": held,
        "pump_current_a": pump,
        "alpha_current_a": alpha,
        "dac_step": {"tau_s": tau, "rise_63_s": rise, "overshoot": overshoot, "codes": list(DAC_STEP_CODES)},
        "startup": startup,
    }


def replace_line(deck, old, new):
    if deck.count(old + "\n") != 1:
        raise MeasurementError(f"the held-tail deck holds no single line {old!r}")
    return deck.replace(old + "\n", new + "\n")


def control_section(deck, lines):
    head, separator, _ = deck.partition(".control\n")
    if not separator:
        raise MeasurementError("the held-tail deck has no control section")
    return head + "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end"]) + "\n"


def alpha_currents(corner, deck):
    """Held tail current at mid code for each alpha code, pump off and held up: [(off, up)]."""
    level = corner.vdd_logic
    lines = [f"alter vd{k} dc = {level if (MID_CODE >> k) & 1 else 0}" for k in range(8)]
    lines += ["alter vdn dc = 0", f"alter vpump_en dc = {level}"]
    # The currents go to a file of their own, because the kit's model warnings on
    # stderr can split a line of the log.
    results = corner.folder / "alpha_hold.out"
    results.unlink(missing_ok=True)
    for code in range(ALPHA_CODES):
        lines += [f"alter va{k} dc = {level if (code >> k) & 1 else 0}" for k in range(3)]
        for up in (0, 1):
            lines += [f"alter vup dc = {level * up}", "op",
                      "echo alpha_current = $&v.xoscillator.vsense0#branch $&v.xoscillator.vsense1#branch "
                      f"$&v.xoscillator.vsense2#branch >> {results.name}"]
    run_deck(corner, "alpha_hold", control_section(deck, lines))
    text = results.read_text() if results.is_file() else ""
    rows = re.findall(r"^alpha_current = (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE)
    if len(rows) != 2 * ALPHA_CODES:
        raise MeasurementError(f"alpha_hold: {len(rows)} of {2 * ALPHA_CODES} operating points printed")
    currents = [float(np.mean([float(v) for v in row])) for row in rows]
    if not all(np.isfinite(currents)) or min(currents) <= 0:
        raise MeasurementError(f"alpha_hold: unusable tail currents {currents}")
    return [(currents[2 * k], currents[2 * k + 1]) for k in range(ALPHA_CODES)]


def dac_step(corner, deck):
    """The held tails' current after a DAC code step, as a first-order time constant."""
    start, end = DAC_STEP_CODES
    level = corner.vdd_logic
    # the held-tail deck starts at its first setting, code 64 with the pump off
    for k in range(8):
        old = static_bit(f"d{k}", (HELD_CODES[0] >> k) & 1, corner)
        was, now = (start >> k) & 1, (end >> k) & 1
        new = (static_bit(f"d{k}", was, corner) if was == now
               else step_source(f"d{k}", DAC_STEP_AT_S, rising=bool(now), level=level))
        deck = replace_line(deck, old, new)
    senses = " ".join(f"v.xoscillator.vsense{k}#branch" for k in range(3))
    lines = [f"save {senses}", f"tran 10p {DAC_STEP_STOP_S:.4e} 0 {DAC_STEP_MAX_S:.4e}",
             f"wrdata dac_step.txt {senses}"]
    run_deck(corner, "dac_step", control_section(deck, lines))
    data = read_wrdata(corner.folder / "dac_step.txt", ["i0", "i1", "i2"])
    time = data["i0"][0]
    current = (data["i0"][1] + data["i1"][1] + data["i2"][1]) / 3
    return step_time_constant(time, current, DAC_STEP_AT_S)


def startup_grid():
    """Times after pd falls at which the start-up table is read."""
    fine_step, fine_end = STARTUP_FINE
    coarse_step, coarse_end = STARTUP_COARSE
    fine = np.arange(round(fine_end / fine_step) + 1) * fine_step
    coarse = fine_end + np.arange(1, round((coarse_end - fine_end) / coarse_step) + 1) * coarse_step
    return np.concatenate([fine, coarse])


def share_table(time, current, fall_s, stop_s):
    """The tails' share of their final current after pd falls, on startup_grid() and then at the run's end.

    The final current is the one at the end of the run, which must lie within
    STARTUP_DRIFT of the current 2 us earlier.
    """
    time, current = sampled_current(time, current, "the start-up run")
    grid = startup_grid()
    end = stop_s - fall_s
    if time[0] > fall_s or time[-1] < stop_s * (1 - 1e-9) or end <= grid[-1] + 1e-6:
        raise MeasurementError(f"the start-up run spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                               f"need {fall_s * 1e6:.3f} to {stop_s * 1e6:.3f} us")
    final = float(current[-1])
    if not final > 0:
        raise MeasurementError(f"the tails carry {final * 1e3:.4f} mA at the end of the start-up run")
    earlier = float(np.interp(stop_s - 2e-6, time, current))
    if abs(earlier / final - 1) > STARTUP_DRIFT:
        raise MeasurementError(f"the tails still move {(final / earlier - 1) * 100:+.3f}% over the last 2 us of "
                               "the start-up run")
    shares = np.interp(grid + fall_s, time, current) / final
    # At fast the held tails give back a little current as pd falls. The ring
    # cannot run backwards, so such a share is tabled as 0.
    if shares.min() < -STARTUP_REVERSE:
        raise MeasurementError(f"the tails give back {-shares.min() * 100:.2f}% of their final current after pd "
                               f"falls, beyond the {STARTUP_REVERSE * 100:.0f}% that is tabled as none")
    shares = np.maximum(shares, 0.0)
    return {"time_s": [float(value) for value in grid] + [float(end)],
            "share": [float(value) for value in shares] + [1.0],
            "final_current_a": final}


def settle_time(table, within):
    """First time after pd falls from which the share stays within `within` of 1."""
    time, share = table["time_s"], table["share"]
    outside = [k for k, value in enumerate(share) if abs(value - 1) > within]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return float("nan")
    # crossing between the last sample outside and the next one inside
    a, b = share[last], share[last + 1]
    bound = 1 - within if a < 1 else 1 + within
    return time[last] + (time[last + 1] - time[last]) * (bound - a) / (b - a)


def startup_lines(startup):
    times = (1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 4.0e-6)
    shares = np.interp(times, startup["time_s"], startup["share"])
    lines = [f"bias start-up, code {MID_CODE} and the pump off, tail share after pd falls: "
             + ", ".join(f"{t * 1e6:.1f} us {s * 100:.2f}%" for t, s in zip(times, shares)),
             f"bias start-up: tails within 1% from {settle_time(startup, 0.01) * 1e6:.3f} us, 0.1% from "
             f"{settle_time(startup, 0.001) * 1e6:.3f} us, final {startup['final_current_a'] * 1e3:.4f} mA"]
    if "cpu_minutes" in startup:
        lines.append(f"bias start-up run {startup['cpu_minutes']:.2f} CPU minutes")
    return lines


def startup_run(corner, deck):
    """Tail current after pd falls, bias, bandgap, pump and DAC on transistors, as a share table.

    The held-tail deck starts at code 64 with the pump off. The run sets code
    128, where the logic holds the DAC until the search, and steps pd down.
    """
    level = corner.vdd_logic
    for k in range(8):
        deck = replace_line(deck, static_bit(f"d{k}", (HELD_CODES[0] >> k) & 1, corner),
                            static_bit(f"d{k}", (MID_CODE >> k) & 1, corner))
    deck = replace_line(deck, static_bit("pd", 0, corner), step_source("pd", STARTUP_FALL_S, rising=False, level=level))
    # Gear integration, because the trapezoidal rule stalled in the replica's
    # transistor with a vanishing time step just after pd fell. On the bias
    # that started 2 us late both rules gave shares within 0.3% of each other.
    title, _, body = deck.partition("\n")
    deck = f"{title}\n.options method=gear\n{body}"
    senses = " ".join(f"v.xoscillator.vsense{k}#branch" for k in range(3))
    lines = [f"save {senses}", f"tran 1n {STARTUP_STOP_S:.4e} 0 {STARTUP_MAX_STEP_S:.4e}",
             f"wrdata startup.txt {senses}"]
    run_deck(corner, "startup", control_section(deck, lines))
    data = read_wrdata(corner.folder / "startup.txt", ["i0", "i1", "i2"])
    current = (data["i0"][1] + data["i1"][1] + data["i2"][1]) / 3
    return share_table(data["i0"][0], current, STARTUP_FALL_S, STARTUP_STOP_S)
