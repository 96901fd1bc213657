"""The closed loop around the plant, with the integral path in Python."""

import math
from dataclasses import replace

import numpy as np

from .parameters import MID_CODE, DataError, ParameterError, check_ratio
from .plant import Plant

WORD_BITS = 22
STEP_BITS = 16
FRACTION_BITS = 14
RUN_LENGTH = 8
GEAR_CYCLES = 25
GEAR_MAX = 48
TRACK_STEP = 10
# fb rising edges from a BBPD decision to the DAC code that carries it
CODE_LATENCY = 4


def gear_cycles_for(slope_difference, alpha_code, gear_max=GEAR_MAX):
    """rtl/nilpace_logic.sv's gear count from the slope count's difference (c2 - c1 in the sensed direction)."""
    difference = min(max(int(slope_difference), 1), 15)
    scale = alpha_code + 4
    lag = -(-640 // (scale * difference))
    return min(lag + 14, gear_max)


class IntegralWord:
    """rtl/integral.sv, one fb rising edge per clock() call."""

    def __init__(self, word_bits=WORD_BITS, step_bits=STEP_BITS, run_length=RUN_LENGTH):
        self.word_bits, self.step_bits, self.run_length = word_bits, step_bits, run_length
        self.word_max = (1 << word_bits) - 1
        self.step_max = 1 << (step_bits - 1)
        self.word = 0
        self.step = 0
        self.last_early = 0
        self.have_decision = 0
        self.sign_changed = 0
        self.bbpd_sign = 1
        self.run = 0
        self.gear_count = 0

    def decision(self, early, ref_first):
        return early if self.bbpd_sign else int(not ref_first)

    def tracking(self, track_step):
        return int(self.sign_changed and self.bbpd_sign and self.step == track_step)

    def settled(self, track_step):
        return int(self.sign_changed and self.bbpd_sign and (self.step >> 1) < 2 * track_step)

    def clock(self, update=0, early=0, ref_first=0, acquire=0, freeze=0, load=0, preset_word=0,
              preset_step=0, track_step=TRACK_STEP, double_enable=0, gear_cycles=GEAR_CYCLES):
        if load:
            self.word = preset_word & self.word_max
            self.step = preset_step & ((1 << self.step_bits) - 1)
            self.have_decision = 0
            self.sign_changed = 0
            self.bbpd_sign = int(not acquire)
            self.run = 0
            self.gear_count = 0
            return
        if not update or freeze:
            return

        decision = self.decision(early, ref_first)
        step = self.step
        half = step >> 1
        step_half = half if half >= 2 * track_step else track_step
        same_sign = self.have_decision and decision == self.last_early

        # word, saturating at both ends
        if decision:
            self.word = max(self.word - step, 0)
        else:
            self.word = min(self.word + step, self.word_max)

        # handover, then the time gear
        if self.sign_changed:
            if self.gear_count == (gear_cycles - 1) & 0x3F:
                self.step = step_half
                self.gear_count = 0
            else:
                self.gear_count = (self.gear_count + 1) & 0x3F
        elif self.have_decision and not same_sign:
            self.sign_changed = 1
            self.bbpd_sign = 1
            self.step = step_half
            self.gear_count = 0
        elif self.run == self.run_length - 1:
            self.run = 0
            if double_enable and step < self.step_max:
                self.step = step << 1
        else:
            self.run = (self.run + 1) & 0xF

        self.last_early = decision
        self.have_decision = 1


class Mash11:
    """rtl/dsm.sv: MASH 1-1 on the integral word, one fb rising edge per clock() call."""

    def __init__(self, int_bits=8, fraction_bits=FRACTION_BITS):
        self.fraction_bits = fraction_bits
        self.mask = (1 << fraction_bits) - 1
        self.low = 2 << fraction_bits
        self.high = (252 << fraction_bits) - 1
        self.code_mask = (1 << int_bits) - 1
        self.accumulator1 = 0
        self.accumulator2 = 0
        self.carry2_last = 0
        self.code = MID_CODE

    def clock(self, word):
        held = min(max(word, self.low), self.high)
        sum1 = self.accumulator1 + (held & self.mask)
        sum2 = self.accumulator2 + (sum1 & self.mask)
        carry1, carry2 = sum1 >> self.fraction_bits, sum2 >> self.fraction_bits
        code = (held >> self.fraction_bits) + carry1 + carry2 - self.carry2_last
        self.accumulator1 = sum1 & self.mask
        self.accumulator2 = sum2 & self.mask
        self.carry2_last = carry2
        self.code = code & self.code_mask
        return self.code


class IntegralPath:
    """rtl/integral_path.sv around the plant: half-cycle capture, two flops, word and modulator."""

    def __init__(self, preset_word, step=TRACK_STEP, track_step=TRACK_STEP, acquire=False, double_enable=False,
                 gear_cycles=GEAR_CYCLES):
        self.integral = IntegralWord()
        self.integral.clock(load=1, preset_word=preset_word, preset_step=step, acquire=int(acquire))
        self.mash = Mash11()
        self.track_step = track_step
        self.double_enable = int(double_enable)
        self.gear_cycles = gear_cycles
        self.ref_toggle = 0
        self.toggle_half = self.early_half = self.first_half = 0
        self.toggle_sync = [0, 0]
        self.early_sync = [0, 0]
        self.first_sync = [0, 0]
        self.toggle_seen = 0
        self.freeze = 0
        self.updates = 0

    def reference_rise(self):
        self.ref_toggle ^= 1

    def fb_fall(self, early, up_first):
        self.toggle_half, self.early_half, self.first_half = self.ref_toggle, early, up_first

    def fb_rise(self):
        """One fb rising edge; returns the new DAC code."""
        update = int(self.toggle_sync[1] != self.toggle_seen)
        early, first = self.early_sync[1], self.first_sync[1]
        code = self.mash.clock(self.integral.word)
        self.integral.clock(update=update, early=early, ref_first=first, freeze=self.freeze,
                            track_step=self.track_step, double_enable=self.double_enable,
                            gear_cycles=self.gear_cycles)
        self.updates += update
        self.toggle_seen = self.toggle_sync[1]
        self.toggle_sync = [self.toggle_half, self.toggle_sync[0]]
        self.early_sync = [self.early_half, self.early_sync[0]]
        self.first_sync = [self.first_half, self.first_sync[0]]
        return code


def run(plant, path, stop_s):
    """Run plant and integral path together to stop_s; returns the ref and fb rising edge times."""
    reference, feedback = [], []
    while plant.next_event_time() <= stop_s:
        levels = plant.fire()
        kind = levels["kind"]
        if kind == "ref_rise":
            reference.append(plant.time_s)
            path.reference_rise()
        elif kind == "fb_fall":
            path.fb_fall(levels["early"], levels["up_first"])
        elif kind == "fb_rise":
            feedback.append(plant.time_s)
            plant.set_controls(code=path.fb_rise())
    return np.array(reference), np.array(feedback)


def nearest_offsets(reference, feedback):
    """fb minus ref at every reference edge, from the nearest fb edge."""
    reference, feedback = np.asarray(reference), np.asarray(feedback)
    if feedback.size == 0:
        raise DataError("no fb edge to pair with the reference")
    index = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before, after = feedback[index - 1], feedback[np.minimum(index, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    return nearest - reference


def word_for(parameters, band, ring_hz):
    """Integral word (2^-14 LSB units) whose mean code puts the ring at ring_hz with the pump off."""
    share = parameters.dac_lsb_a / parameters.tail_current_a
    level = MID_CODE + ((ring_hz / parameters.band_hz[band]) ** (1 / parameters.gamma[band]) - 1) / share
    return level, round(level * 2 ** FRACTION_BITS)


def band_for(parameters, ring_hz):
    """The band that reaches ring_hz nearest its mid code."""
    levels = [word_for(parameters, band, ring_hz)[0] for band in range(len(parameters.band_hz))]
    band = int(np.argmin([abs(level - MID_CODE) for level in levels]))
    if not 2 <= levels[band] <= 252:
        raise ParameterError(f"no band reaches {ring_hz / 1e9:.4f} GHz within the DAC's codes")
    return band


def locked_start(parameters, ratio, slip_s, start_offset_s, seed=1, band=None, step=TRACK_STEP,
                 sigma_t_s=None):
    """Plant and integral path placed in lock, the ring free-running at the given slip per cycle.

    The first reference edge falls at reference_start and the fb edge that
    pairs with it start_offset_s later. Returns (plant, path, reference_start).
    """
    ratio = check_ratio(ratio)
    period = 1 / parameters.reference_hz
    if abs(start_offset_s) >= period / 2:
        raise ParameterError("start offset must lie within half a reference period")
    if sigma_t_s is not None:
        parameters = replace(parameters, sigma_t_s=sigma_t_s)
    ring_hz = ratio / (period + slip_s)
    band = band_for(parameters, ring_hz) if band is None else band
    level, word = word_for(parameters, band, ring_hz)
    path = IntegralPath(word, step=step, track_step=step)
    path.mash.clock(word)
    code = path.mash.code

    # The DAC filter starts at the mean code, so the ring runs at ring_hz.
    plant = Plant(parameters, ratio=ratio, seed=seed, band=band, code=code)
    plant.dac_level = level
    frequency = plant.frequency_hz()
    reference_start = parameters.divider_delay_s + period / 2
    crossing = reference_start + start_offset_s - parameters.divider_delay_s
    plant.phase = ratio - frequency * crossing
    plant.set_controls(pump_enabled=True)
    return plant, path, reference_start


def step_offsets(parameters, ratio, step_s, slip_s, cycles, start_offset_s=0.0, before=3, seed=1,
                 band=None, step=TRACK_STEP):
    """Edge offset (fb minus ref) at each reference edge after a reference phase step.

    The loop closes with start_offset_s at its first reference edge and runs
    `before` cycles with the ring free-running at the slip slip_s (positive
    when fb runs slow), then every reference edge comes step_s earlier.
    Returns `cycles` offsets in s, the first at the first stepped edge.
    """
    if cycles < 1:
        raise ParameterError("need at least one cycle after the step")
    if before < 1:
        raise ParameterError("the loop must run at least one cycle before the step")
    plant, path, start = locked_start(parameters, ratio, slip_s, start_offset_s, seed=seed, band=band, step=step)
    period = 1 / parameters.reference_hz

    # locked cycles
    plant.schedule_reference(start_s=start, stop_s=start + (before - 1) * period)
    earlier = run(plant, path, start + (before - 0.5) * period)[1]

    # stepped reference
    stepped = start + before * period - step_s
    plant.schedule_reference(start_s=stepped)
    reference, feedback = run(plant, path, stepped + (cycles - 0.5) * period)
    if reference.size != cycles:
        raise DataError(f"{reference.size} reference edges after the step, expected {cycles}")
    tail = run(plant, path, stepped + cycles * period)[1]
    return nearest_offsets(reference, np.concatenate([earlier, feedback, tail]))


def agreement_pct(model_offsets, transistor_offsets, step_s):
    """Largest difference of two offset records per cycle, as a percentage of the step."""
    model = np.asarray(model_offsets, dtype=float)
    transistor = np.asarray(transistor_offsets, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1 or model.size == 0:
        raise DataError("offsets must be two non-empty lists, one value a cycle")
    if model.size != transistor.size:
        raise DataError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    for name, values in (("model", model), ("transistor", transistor)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise DataError(f"{name} offset of cycle {bad[0]} is not a number (a slipped or missing edge)")
    if not math.isfinite(step_s) or step_s == 0:
        raise DataError(f"step must be a finite, non-zero time, got {step_s}")
    return float(np.max(np.abs(model - transistor)) / abs(step_s) * 100)


def equilibrium(parameters):
    """(slip, offset) of the locked loop: fb sits at the BBPD's decision point, and the ring's
    slip cancels the pump's net shift over the reset overlap."""
    offset = parameters.bbpd_offset_s
    up = max(offset, 0.0) + parameters.pfd_reset_s
    down = max(-offset, 0.0) + parameters.pfd_reset_s
    scale = parameters.pump_scale(parameters.alpha_default_code)
    return scale * (parameters.alpha_gamma_up * up - parameters.alpha_gamma_dn * down), offset


def _settled_loop(parameters, ratio, sigma_t_s, seed, settle, step):
    slip, offset = equilibrium(parameters)
    plant, path, start = locked_start(parameters, ratio, slip, offset, seed=seed, step=step, sigma_t_s=sigma_t_s)
    period = 1 / parameters.reference_hz
    plant.schedule_reference(start_s=start, stop_s=start + (settle - 1) * period)
    earlier = run(plant, path, start + (settle - 0.5) * period)[1]
    return plant, path, start + settle * period, earlier


def modulated_offsets(parameters, ratio, sigma_t_s, amplitude_s, modulation_hz, cycles, seed=1, settle=200,
                      step=TRACK_STEP):
    """Reference edge shifts and fb offsets per cycle with a sinusoidal reference phase modulation.

    The loop settles for `settle` cycles on a clean reference first. Returns
    (shift, offset) arrays in s; the output phase is shift + offset.
    """
    plant, path, start, earlier = _settled_loop(parameters, ratio, sigma_t_s, seed, settle, step)
    period = 1 / parameters.reference_hz
    omega = 2 * math.pi * modulation_hz * period
    plant.schedule_reference(start_s=start, modulation=lambda index: amplitude_s * math.sin(omega * index))
    reference, feedback = run(plant, path, start + (cycles - 0.5) * period)
    tail = run(plant, path, start + cycles * period)[1]
    shift = amplitude_s * np.sin(omega * np.arange(cycles))
    return shift, nearest_offsets(reference, np.concatenate([earlier, feedback, tail]))


def frequency_step_offsets(parameters, ratio, sigma_t_s, period_step_s, cycles, seed=1, settle=100,
                           step=TRACK_STEP):
    """fb offsets per cycle after the reference period shortens by period_step_s."""
    plant, path, start, earlier = _settled_loop(parameters, ratio, sigma_t_s, seed, settle, step)
    period = 1 / parameters.reference_hz - period_step_s
    plant.schedule_reference(start_s=start, period_s=period)
    reference, feedback = run(plant, path, start + (cycles - 0.5) * period)
    tail = run(plant, path, start + cycles * period)[1]
    return nearest_offsets(reference, np.concatenate([earlier, feedback, tail]))
