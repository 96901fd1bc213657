"""Loop bench at one corner: the settling run and ten cycles on transistors."""

import argparse
import os
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from . import agreement, oscillator_fit, ring_points, settling_run, transistor_run
from .pool import Pool
from .simulate import FRACTION_BITS, REFERENCE_HZ, compile_integral, environment, initial_solution, run_deck
from .waveform import MeasurementError

ONE_LSB_STEP = 2 ** FRACTION_BITS
TRACK_STEP = 10
# The settling run starts its gear at an eighth of an LSB a cycle, where the
# chip starts at about 1 LSB because its preset carries the slope count's
# error. Here the preset comes from the same ring points as the stand-in, and
# from 1 LSB the 1 ns step alone drove the word 13 LSB past its final value,
# with 89 ps left after 160 cycles.
ACQUISITION_STEP = ONE_LSB_STEP // 8
SETTLING_CYCLES = 130
PHASE_STEP_S = 1e-9
SETTLING_ENABLE_S = 30e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vdd")
    parser.add_argument("--vdd-logic", dest="vdd_logic")
    parser.add_argument("--ratio")
    parser.add_argument("--whole", action="store_true", default=os.environ.get("NILPACE_LOOP") == "whole",
                        help="the whole transistor lock run in place of the two runs (hours of CPU)")
    arguments = parser.parse_args(argv)
    started = time.time()

    def log(message):
        print(f"# {message}", flush=True)

    try:
        corner = environment(arguments)
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    with Pool(corner.folder) as pool:
        return stages(corner, pool, arguments.whole, log, started)


def report(result):
    for name, value in result.items():
        if isinstance(value, float) and not np.isfinite(value):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


@dataclass
class Outcome:
    """What a stage left in its worker: its value, log lines, figures and the error that ended it."""
    value: object = None
    lines: list = field(default_factory=list)
    result: dict = field(default_factory=dict)
    error: MeasurementError = None


def staged(folder, stage, corner, *args):
    """Run a stage in a worker, keeping its lines and figures for the main thread to print in order."""
    outcome = Outcome()
    try:
        outcome.value = stage(corner, folder, *args, outcome.lines.append, outcome.result)
    except MeasurementError as error:
        outcome.error = error
    return outcome


def stages(corner, pool, whole_run, log, started):
    """The runs of the bench, side by side where one does not wait on another.

    The reference buffers run beside the ring points, and the settling run,
    after its own short divider run, beside the ten-cycle run. Lines and
    figures come out in the order of the serial bench.
    """
    failed = []
    lead_job = pool.submit("reference_lead", staged, reference, corner)
    try:
        result = {}
        preset = prepare(corner, log, result, pool)
        report(result)
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    def attempt(title, outcome):
        """Print one stage's lines and figures; a failed stage still leaves the others'."""
        for line in outcome.lines:
            log(line)
        if outcome.error is not None:
            print(f"loop bench: {title} failed: {outcome.error}", file=sys.stderr)
            failed.append(title)
        report(outcome.result)
        return outcome.value

    lead = attempt("reference buffers", lead_job.result())
    if lead is None:
        return finish(corner, started, whole_run, ["reference buffers"])
    if whole_run:
        attempt("whole lock run", pool.call("whole_lock", staged, whole, corner, preset, lead))
        return finish(corner, started, whole_run, failed)

    ten_job = pool.submit("ten_cycles", staged, ten_cycles, corner, preset, lead)
    divider_job = pool.submit("divider_timing", staged, divider_timing, corner, preset, lead)
    divider_outcome = divider_job.result()
    settling_job = None
    if divider_outcome.error is None:
        settling_job = pool.submit("settling", staged, settling, corner, preset, divider_outcome.value)
    ten = attempt("ten-cycle run", ten_job.result())
    divider = attempt("divider timing", divider_outcome)
    if divider is None:
        log("no divider timing from its own run, so the settling run is not made")
        failed.append("settling run")
    else:
        log(f"settling run's divider timing from its own run to the close: delay {divider.delay_s * 1e12:.2f} ps, "
            f"fb rise {divider.rise_s * 1e12:.2f} ps"
            + (f", {(divider.delay_s - ten.delay_s) * 1e12:+.2f} ps from the ten-cycle run's delay" if ten else ""))
        attempt("settling run", settling_job.result())
    return finish(corner, started, whole_run, failed)


def finish(corner, started, whole_run, failed):
    """CPU minutes of every run, and the exit status."""
    cpu = {"ring_cpu_minutes": corner.cpu_minutes("ring_") + corner.cpu_minutes("tail_hold"),
           "reference_cpu_minutes": corner.cpu_minutes("reference_lead")}
    if whole_run:
        cpu["whole_lock_cpu_minutes"] = corner.cpu_minutes("whole_lock")
    else:
        cpu["settling_cpu_minutes"] = corner.cpu_minutes("settling")
        cpu["ten_cycle_cpu_minutes"] = corner.cpu_minutes("ten_cycles")
        cpu["divider_cpu_minutes"] = corner.cpu_minutes("divider_timing")
    cpu["cpu_minutes"] = corner.cpu_minutes()
    cpu["wall_minutes"] = (time.time() - started) / 60
    report(cpu)
    if failed:
        print(f"loop bench failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


@dataclass
class Preset:
    band: int
    word: int
    slope_hz_per_code: float
    oscillator: settling_run.Oscillator
    mid_code_hz: dict
    held_currents: dict
    pump_shares: tuple
    law: oscillator_fit.PowerLaw


def prepare(corner, log, result, pool):
    """Ring points and the stand-in's fit."""
    band, word, in_band, slope, nearest, drift, mid_code = ring_points.choose_preset(corner, log, pool)
    log(f"preset band {band}, code {word / ONE_LSB_STEP:.3f}, {slope / 1e6:.3f} MHz a code")
    solution = initial_solution((nearest.folder / f"{nearest.name}.log").read_text())

    # The stand-in is fitted to the current that the held tails draw at the
    # codes of the ring points. The ring's tails ripple at twice its
    # frequency and take the sinks partly out of saturation, so a ring point
    # draws a few percent less than a held tail at the same code.
    resistance, holds = settling_run.tail_hold(in_band)
    levels = (solution["ib_div"], solution["ib_buf"])
    loads = settling_run.vpl_loads(corner.netlist.read_text(), nearest.output_level_v, "0")
    held = settling_run.Oscillator(nearest.frequency_hz, nearest.mean_current_a, 1.0, holds, resistance,
                                   loads, levels)
    code = int(round(word / ONE_LSB_STEP))
    settings = [(p.code, None) for p in in_band] + [(code, (1, 0)), (code, (0, 1))]
    currents = pool.call("tail_hold", lambda folder: settling_run.hold_currents(corner.within(folder), band, held,
                                                                                settings))
    law = oscillator_fit.fit(currents[:len(in_band)], [p.frequency_hz for p in in_band])
    oscillator = settling_run.Oscillator(law.f0_hz, law.i0_a, law.gamma, holds, resistance, loads, levels)
    pump_off = float(np.interp(code, [p.code for p in in_band], currents[:len(in_band)]))
    pump_share = currents[-2] / pump_off - 1
    pump_dn_share = 1 - currents[-1] / pump_off
    log(f"fit f = {law.f0_hz / 1e9:.4f} GHz (I / {law.i0_a * 1e3:.4f} mA) ^ {law.gamma:.3f}, worst miss "
        f"{law.worst_error * 100:.3f}%, tails held at {np.mean(holds):.3f} V through {resistance:.1f} ohm, "
        f"pump up adds {pump_share * 100:.1f}% of the tail current")
    result["ring_gamma"] = law.gamma
    result["fit_error_pct"] = law.worst_error * 100
    result["static_alpha_gamma"] = pump_share * law.gamma
    result["static_alpha_gamma_dn"] = pump_dn_share * law.gamma
    result["preset_band"] = band
    result["preset_code"] = word / ONE_LSB_STEP
    result["preset_point_code"] = nearest.code
    result["preset_point_ghz"] = nearest.frequency_hz / 1e9
    result["start_drift_pct"] = drift * 100
    held_currents = {p.code: current for p, current in zip(in_band, currents)}
    return Preset(band, word, slope, oscillator, mid_code, held_currents, (pump_share, pump_dn_share), law)


def reference(corner, folder, log, result):
    lead = transistor_run.reference_lead(corner.within(folder))
    log(f"reference source to ref pin: {lead * 1e12:.1f} ps")
    result["reference_pin_delay_ps"] = lead * 1e12
    return lead


def ten_cycles(corner, folder, preset, lead_s, log, result):
    """Ten cycles on transistors started in lock, the reference stepped by 200 ps.

    The word is the preset, read from the settled ring points around it, and
    the run checks it against the whole deck's own frequency before the loop
    closes. lead_s is the delay from the reference source to the ref pin.
    """
    run = corner.within(folder)
    compile_integral(run, "ten_cycles", preset.word, TRACK_STEP, TRACK_STEP, False)
    arm = ring_points.SETTLED_S - transistor_run.CLOSE_AFTER_S
    ten_log, pairs = transistor_run.ten_cycles(run, preset.band, preset.word, arm, lead_s)
    ten = transistor_run.ten_cycle_figures(run, arm, ten_log, pairs)
    trim_error = (corner.target_hz - ten["ring_hz"]) / preset.slope_hz_per_code
    divider = ten["divider"]
    log(f"ten cycles: ring {ten['ring_hz'] / 1e9:.5f} GHz before closing ({trim_error:+.3f} LSB from the "
        f"target), slip {ten['slip_s'] * 1e12:+.2f} ps a cycle, ring periods {' '.join(map(str, ten['counts']))}, "
        f"divider delay {divider.delay_s * 1e12:.0f} ps, fb rise {divider.rise_s * 1e12:.0f} ps")
    log(f"largest sg13_lv stress across {ten['lv_stress_pair'][0]} {ten['lv_stress_pair'][1]}")
    result["count_errors"] = ten["count_errors"]
    result["sign_errors"] = ten["sign_errors"]
    result["spur_dbc"] = ten["spur_dbc"]
    result["power_mw"] = ten["power_mw"]
    result["lv_stress_v"] = ten["lv_stress_v"]
    result["free_run_ghz"] = ten["ring_hz"] / 1e9
    result["trim_error_lsb"] = trim_error
    result["slip_ps"] = ten["slip_s"] * 1e12
    for k, offset in enumerate(ten["offsets"]):
        result[f"ten_cycle_offset_{k}_ps"] = offset * 1e12
    transistor_run.write_offsets(corner, ten)

    # the model from this bench's own block runs, started at the same offset and slip
    corner_name = os.environ.get("SIGNOFF_CORNER", corner.folder.name)
    parameters = agreement.loop_parameters(corner_name, corner.netlist.read_text(), preset.mid_code_hz,
                                           preset.band, preset.law, preset.held_currents, preset.pump_shares,
                                           divider.delay_s)
    model, share = agreement.compare(parameters, corner.ratio, preset.band, transistor_run.STEP_S,
                                     ten["slip_s"], ten["offsets"], transistor_run.CYCLES_BEFORE_STEP)
    log("model after the step: " + " ".join(f"{offset * 1e12:.1f}" for offset in model) + " ps")
    result["agreement_pct"] = share
    for k, offset in enumerate(model):
        result[f"model_offset_{k + transistor_run.CYCLES_BEFORE_STEP}_ps"] = offset * 1e12
    return divider


def divider_timing(corner, folder, preset, lead_s, log, result):
    """The divider chain's timing for the settling run, from a run of the ten-cycle deck that ends at the close.

    Up to the close it is the ten-cycle run itself, so the settling run need
    not wait for that run's waveform.
    """
    run = corner.within(folder)
    compile_integral(run, transistor_run.DIVIDER_RUN, preset.word, TRACK_STEP, TRACK_STEP, False)
    arm = ring_points.SETTLED_S - transistor_run.CLOSE_AFTER_S
    transistor_run.divider_run(run, preset.band, preset.word, arm, lead_s)
    return transistor_run.ten_cycle_divider(run, arm, transistor_run.DIVIDER_RUN)


def settling(corner, folder, preset, divider, log, result):
    """Settling run from the ring-point preset after a 1 ns phase step, with the gear."""
    run = corner.within(folder)
    enable = SETTLING_ENABLE_S
    stop = enable + SETTLING_CYCLES / REFERENCE_HZ + 1e-9
    compile_integral(run, "settling", preset.word, ACQUISITION_STEP, TRACK_STEP, True)
    deck, timing = settling_run.deck(run, "settling", preset.band, int(round(preset.word / ONE_LSB_STEP)),
                                     preset.oscillator, divider, enable, enable + 2e-9, PHASE_STEP_S, stop)
    settling_log = run_deck(run, "settling", deck)
    settled = settling_run.figures(run, "settling", timing, settling_log)
    gear = settling_run.gear_summary(settled.trace)
    log(f"settling run: step {settled.phase_step_ps:.0f} ps at the pins, handover at {gear['handover_ns']:.0f} ns, "
        f"{gear['halvings']} halvings to {gear['last_step_lsb']:.5f} LSB")
    result["phase_error_ps"] = settled.phase_error_ps
    result["settling_phase_step_ps"] = settled.phase_step_ps
    result["settling_handover_ns"] = gear["handover_ns"]
    result["settling_halvings"] = gear["halvings"]
    result["settling_last_step_lsb"] = gear["last_step_lsb"]
    settling_run.write_offsets(corner, settled)


def whole(corner, folder, preset, lead_s, log, result):
    """The whole transistor deck closed from the preset with a 1 ns step, acquiring as the settling run."""
    run = corner.within(folder)
    compile_integral(run, "whole_lock", preset.word, ACQUISITION_STEP, TRACK_STEP, True)
    arm = ring_points.SETTLED_S - transistor_run.CLOSE_AFTER_S
    offsets, error, whole_log = transistor_run.whole_lock(run, preset.band, preset.word, arm, SETTLING_CYCLES,
                                                         PHASE_STEP_S, lead_s)
    gear = settling_run.gear_summary(settling_run.gear_trace(whole_log))
    log(f"whole lock run: step {offsets[0] * 1e12:.0f} ps, handover at {gear['handover_ns']:.0f} ns, "
        f"{gear['halvings']} halvings to {gear['last_step_lsb']:.5f} LSB")
    result["phase_error_ps"] = error
    result["whole_phase_step_ps"] = offsets[0] * 1e12


if __name__ == "__main__":
    sys.exit(main())
