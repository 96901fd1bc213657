"""Model bench at one corner: block runs, the fitted loop model, and its rows at N = 28, 30 and 32."""

import argparse
import json
import math
import os
import resource
import sys
import time
from argparse import Namespace
from pathlib import Path

from loopmodel.parameters import RATIOS, ParameterError

from . import lock_sweep
from . import model_fit as fit
from .pool import Pool
from .simulate import environment, ring_view
from .waveform import MeasurementError

# The jitter estimate gives sigma_t, and the loop figures are swept over half
# and twice it. Without an estimate the plan's design figure stands in.
DESIGN_SIGMA_T_S = 2e-12
TARGET_RATIO = 32
LOCK_CASES = len(lock_sweep.OFFSETS_PS) * lock_sweep.PHASES


class RowError(RuntimeError):
    """A model row that could not be made."""


def log(message):
    print(f"# {message}", flush=True)


def figure(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise RowError(f"{name} came out as {value!r}")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--vdd")
    parser.add_argument("--vdd-logic", dest="vdd_logic")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--measurements", help="fit a saved measurement record in place of the block runs")
    parser.add_argument("--write-case", dest="write_case", help="save the fitted parameters here")
    parser.add_argument("--fit-only", dest="fit_only", action="store_true", help="stop after the fit")
    arguments = parser.parse_args(argv)
    started = time.time()
    failed = []

    try:
        if not arguments.corner:
            raise MeasurementError("SIGNOFF_CORNER is not set and no --corner was given")
        # the block runs set the divide ratio's bits and their time step from it
        corner = environment(Namespace(header=arguments.header, netlist=arguments.netlist,
                                       folder=arguments.folder, vdd=arguments.vdd, vdd_logic=arguments.vdd_logic,
                                       ratio=str(TARGET_RATIO)))
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    with Pool(corner.folder) as pool:
        return run(arguments, corner, pool, started, failed)


def run(arguments, corner, pool, started, failed):
    """The fit, then the jitter estimate beside the logic runs at every ratio."""
    # fit
    try:
        if arguments.measurements:
            record = fit.read_record(arguments.measurements)
            log(f"measurements read from {arguments.measurements}")
        else:
            record = fit.measure(corner, arguments.corner, log, pool)
            record["cpu_minutes"] = corner.cpu_minutes()
            fit.write_record(record, corner.folder / "measurements.json")
        parameters, figures = fit.fit(record)
    except (MeasurementError, ParameterError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    view = ring_view(corner.netlist.read_text(errors="replace"))
    report_fit(record, parameters, figures, view)
    if arguments.write_case:
        write_case(parameters, arguments.write_case, view)
        log(f"parameters written to {arguments.write_case}")
    if arguments.fit_only:
        return finish(started, failed)

    # The logic runs do not wait on the jitter estimate, so they go first into
    # the pool, and their figures are printed where the serial bench printed them.
    logic = {ratio: pool.submit(f"logic_{ratio}", logic_run, parameters, ratio) for ratio in RATIOS}
    locks = {ratio: [pool.submit(lock_sweep.folder_name(ratio, offset), lock_run, parameters, ratio, offset)
                     for offset in lock_sweep.OFFSETS_PS] for ratio in RATIOS}

    # jitter first, because its sigma_t sets the loop figures' sweep
    sigma_t, jitter_ps = None, None
    try:
        sigma_t, jitter_ps = jitter_estimate(corner, parameters, pool)
    except Exception as error:
        print(f"model bench: jitter estimate not made: {error}", file=sys.stderr)
        failed.append("jitter")
    if sigma_t is None:
        sigma_t = DESIGN_SIGMA_T_S
        log(f"sigma_t for the loop figures: the plan's {sigma_t * 1e12:.1f} ps, no estimate was made")
    else:
        log(f"sigma_t for the loop figures: {sigma_t * 1e12:.2f} ps, the jitter estimate's")

    for ratio in RATIOS:
        log(f"N = {ratio}")
        for title, rows in (("loop figures", lambda: loop_rows(parameters, ratio, sigma_t)),
                            ("lock cases", lambda: lock_rows(locks[ratio], parameters)),
                            ("logic runs", lambda: logic_rows(logic[ratio]))):
            try:
                rows()
            except Exception as error:
                print(f"model bench: {title} at N = {ratio} not made: {error}", file=sys.stderr)
                failed.append(f"{title} at N = {ratio}")
    if jitter_ps is not None:
        log("jitter at N = 32, 10 kHz to 50 MHz, an estimate from .noise and the ring's impulse sensitivity")
        try:
            figure("jitter_ps", jitter_ps)
        except RowError as error:
            print(f"model bench: {error}", file=sys.stderr)
            failed.append("jitter")
    log(f"block runs {corner.cpu_minutes():.2f} CPU minutes")
    return finish(started, failed)


def finish(started, failed):
    print(f"cpu_minutes = {cpu_minutes():.4g}")
    print(f"wall_minutes = {(time.time() - started) / 60:.4g}")
    if failed:
        print(f"model bench failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def write_case(parameters, path, view):
    """The fitted set as a test case, its generator named in the first key."""
    data = json.loads(parameters.to_json())
    data.pop("generator")
    generator = (f"python3 -m nilpace.model_bench --write-case {path}: parameters fitted to the block runs of the "
                 f"{parameters.corner} corner (ring {view}, other blocks schematic)")
    data = {"generator": generator, **data}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def report_fit(record, parameters, figures, view):
    law = figures["law"]
    log(f"corner {record['corner']}, block runs with the ring {view} and the other blocks schematic")
    for point in record["points"]:
        log(f"fitted point band {point['band']:2d} code {point['code']:3d}: {point['frequency_hz'] / 1e9:.5f} GHz")
    log(f"start drift of the early readings {record.get('start_drift', float('nan')) * 100:+.3f}%, "
        f"removed by the settled run of band {record['preset_band']}")
    log(f"band law f = {law.f_ref_hz / 1e9:.4f} GHz ((C0 + C) / (C0 + C{record['preset_band']})) ^ "
        f"-{law.power:.4f} with C0 = {law.c_fixed_f * 1e15:.1f} fF and C the switched bank capacitance, "
        f"worst miss {law.worst_error * 100:.3f}% at the measured bands")
    log(f"band 0 {parameters.band_hz[0] / 1e9:.4f} GHz, band 31 {parameters.band_hz[31] / 1e9:.4f} GHz at mid code")
    measured = ", ".join(f"band {b} {g:.4f}" for b, g in figures["measured_gamma"].items())
    log(f"gamma {measured}, straight in log frequency between them; "
        f"{min(parameters.gamma):.4f} to {max(parameters.gamma):.4f}")
    log(f"worst point miss of the fitted model {figures['point_worst_error'] * 100:.3f}%")
    log(f"tail current {parameters.tail_current_a * 1e3:.4f} mA at code 128, "
        f"{parameters.dac_lsb_a * 1e6:.4f} uA a code")
    step = record["dac_step"]
    log(f"DAC filter {parameters.dac_tau_s * 1e9:.2f} ns (area of the code step), 63% at "
        f"{step.get('rise_63_s', float('nan')) * 1e9:.2f} ns, overshoot {step.get('overshoot', float('nan')) * 100:.1f}%")
    log(f"alpha gamma up {parameters.alpha_gamma_up:.4f}, down {parameters.alpha_gamma_dn:.4f} "
        f"(pump held, band {record['preset_band']}, alpha code {parameters.alpha_default_code})")
    log(f"alpha steps {' '.join(f'{s:.3f}' for s in parameters.alpha_steps)} ({figures['steps_source']})")
    for line in fit.startup_lines(record["startup"]):
        log(line)
    for name, (value, reason) in fit.DESIGN.items():
        log(f"{name} = {value:.4g}, not measured: {reason}")
    log(f"first_edge_offset_s = {parameters.first_edge_offset_s:.4g}, not measured: the first-edge flag's "
        "decision point from the BBPD's at this corner, entered by hand while the flag is reworked")
    if "cpu_minutes" in record:
        log(f"measurement {record['cpu_minutes']:.2f} CPU minutes")


def loop_rows(parameters, ratio, sigma_t):
    try:
        from loopmodel import transfer
    except ImportError as error:
        raise RowError(f"the jitter transfer is not there ({error})") from None
    result = transfer.worst_figures(parameters, ratio, sigma_t)
    log(f"loop figures over gamma {min(parameters.gamma):.3f} and {max(parameters.gamma):.3f}, sigma_t "
        f"{sigma_t * 0.5e12:.2f} and {sigma_t * 2e12:.2f} ps: lowest and highest bandwidth, highest peaking")
    figure("bandwidth_mhz", result["bandwidth_low_mhz"])
    figure("bandwidth_mhz", result["bandwidth_high_mhz"])
    figure("peaking_db", result["peaking_db"])


def logic_run(folder, parameters, ratio):
    """The logic in Icarus around the fitted plant at one ratio, in a worker."""
    try:
        from . import cosim
    except ImportError as error:
        raise RowError(f"the logic harness is not there ({error})") from None
    if not hasattr(cosim, "model_rows"):
        raise RowError("nilpace.cosim has no model_rows yet")
    return cosim.model_rows(parameters, ratio, folder)


def lock_run(folder, parameters, ratio, offset_ps):
    """The starting phases at one ratio and BBPD offset, in a worker."""
    return lock_sweep.lock_run(folder, parameters, ratio, offset_ps)


def lock_rows(jobs, parameters):
    """lock_time_us as the worst case over offsets and phases; any case that did not lock leaves no figure."""
    log("logic in Icarus around the fitted plant, noiseless, each lock case ended at its lock")
    cases, errors = [], []
    for job in jobs:
        try:
            cases += job.result()
        except Exception as error:
            errors.append(str(error))
    for line in lock_sweep.summary_lines(cases, parameters):
        log(line)
    if errors:
        raise RowError(f"lock runs not made: {'; '.join(errors)}")
    unlocked = [case for case in cases if not case.locked]
    if unlocked:
        raise RowError(f"{len(unlocked)} of {len(cases)} lock cases did not lock")
    if len(cases) != LOCK_CASES:
        raise RowError(f"{len(cases)} lock cases, expected {LOCK_CASES}")
    figure("lock_time_us", lock_sweep.worst(cases).lock_us)


def logic_rows(job):
    log("logic in Icarus around the fitted plant, noiseless")
    result = job.result()
    log(f"lock before the holdover stops (offset 0, first phase) {result['lock_time_us']:.3f} us")
    for name in ("lor_flag_periods", "holdover_error_pct", "relock_time_us"):
        figure(name, result[name])


def jitter_estimate(corner, parameters, pool):
    """Noise runs at the band and code that N = 32 locks on, and the estimate through the fitted loop."""
    try:
        from loopmodel import jitter
        from loopmodel.loop import band_for, word_for

        from . import noise_runs
    except ImportError as error:
        raise RowError(f"the jitter estimator is not there ({error})") from None
    target = TARGET_RATIO * parameters.reference_hz
    band = band_for(parameters, target)
    code = int(round(word_for(parameters, band, target)[0]))
    log(f"noise runs at band {band}, code {code}, ring {ring_view(corner.netlist.read_text(errors='replace'))}")
    measurement = noise_runs.measure(corner, band, code, expected_hz=parameters.ring_hz(band, code), log=log,
                                     pool=pool)
    (corner.folder / "noise_measurement.json").write_text(measurement.to_json())
    result = jitter.loop_estimate(measurement, parameters, ratio=TARGET_RATIO, start_sigma_t_s=DESIGN_SIGMA_T_S)
    for line in result.lines():
        log(line)
    return result.sigma_t_s, result.total_ps


if __name__ == "__main__":
    sys.exit(main())
