"""Lock time of the logic around the fitted plant over BBPD offsets and starting phases."""

import argparse
import logging
import math
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loopmodel.parameters import RATIOS, ParameterError, Parameters

from . import logic_bench

OFFSETS_PS = (-20, 0, 20)
PHASES = 8
# steps of the lock-time budget, each from the mark before it
STEPS = (("bias and start", "search"), ("band search", "slope"), ("slope count and preset", "arm"),
         ("pump pull-in, word held", "acquire"), ("acquisition on the first-edge flag", "handover"),
         ("BBPD gear", "settled"), ("lock detection", "lock"))


class SweepError(RuntimeError):
    """A lock run that could not be made or read."""


@dataclass
class Case:
    ratio: int
    offset_ps: float
    phase: int
    lock_us: float = None
    marks: dict = None
    failure: str = ""

    @property
    def locked(self):
        return self.lock_us is not None and math.isfinite(self.lock_us)

    def name(self):
        return f"N = {self.ratio}, offset {self.offset_ps:+.0f} ps, phase {self.phase} of {PHASES}"

    def budget(self):
        """(step, microseconds) from reset release to lock; a step that was not seen is NaN."""
        steps, previous = [], 0.0
        for title, mark in STEPS:
            value = self.marks.get(f"{mark}_us", float("nan"))
            steps.append((title, value - previous))
            if math.isfinite(value):
                previous = value
        return steps


def folder_name(ratio, offset_ps):
    return f"lock_{ratio}_{offset_ps:+.0f}"


def cases_from(record, ratio, offset_ps, phases):
    """Cases of one run from its record; a phase with no lock value is a failed case with its reason."""
    values = (record or {}).get("values", {})
    failures = {}
    for check in (record or {}).get("checks", []):
        if not check["ok"]:
            phase, _, what = check["name"].partition(": ")
            failures.setdefault(phase, []).append(what + (f" ({check['detail']})" if check["detail"] else ""))
    cases = []
    for phase in phases:
        case = Case(ratio, offset_ps, phase)
        key = f"lock_us_{phase}"
        if record is None:
            case.failure = "the run left no record"
        elif key in values and f"phase {phase}" not in failures:
            case.lock_us = float(values[key])
            case.marks = {name[:-len(f"_{phase}")]: value for name, value in values.items()
                          if name.endswith(f"_{phase}")}
        else:
            case.failure = "; ".join(failures.get(f"phase {phase}", [])) or "no lock time recorded"
        cases.append(case)
    return cases


def lock_run(folder, parameters, ratio, offset_ps, phases=range(PHASES)):
    """One Icarus run of the starting phases at one ratio and BBPD offset; returns its cases."""
    folder = Path(folder)
    try:
        runner, parameter_path = logic_bench.build_around(folder, parameters)
    except logic_bench.BenchError as error:
        raise SweepError(str(error)) from None
    phases = list(phases)
    _, message, record = logic_bench.run_case(
        runner, folder, "test_logic", logic_bench.TOP, "lock_cases",
        {"NILPACE_PARAMETERS": str(parameter_path), "NILPACE_RATIO": str(ratio),
         "NILPACE_BBPD_OFFSET_PS": f"{offset_ps:g}", "NILPACE_PHASES": " ".join(map(str, phases))})
    cases = cases_from(record, ratio, offset_ps, phases)
    if record is None:
        for case in cases:
            case.failure = message
    return cases


def worst(cases):
    """The slowest locked case; None when a case failed to lock, since then there is no worst."""
    if not cases or any(not case.locked for case in cases):
        return None
    return max(cases, key=lambda case: case.lock_us)


def summary_lines(cases, parameters):
    """Comment lines of one ratio's cases: the times by offset, failures, the worst case and its budget."""
    lines = [f"lock over BBPD offsets {', '.join(f'{value:+d}' for value in OFFSETS_PS)} ps and {PHASES} "
             f"reference starts a period apart by 1/{PHASES}, first-edge flag "
             f"{parameters.first_edge_offset_s * 1e12:+.1f} ps from the BBPD"]
    for offset in sorted({case.offset_ps for case in cases}):
        times = " ".join(f"{case.lock_us:.3f}" if case.locked else "FAIL"
                         for case in sorted(cases, key=lambda case: case.phase) if case.offset_ps == offset)
        lines.append(f"lock at offset {offset:+.0f} ps, phases 0 to {PHASES - 1}: {times} us")
    for case in cases:
        if not case.locked:
            lines.append(f"lock case {case.name()}: FAIL, {case.failure}")
    slowest = worst(cases)
    if slowest is not None:
        written = "port_pd_us" in slowest.marks
        start = "the end of the ratio write" if written else "pd and rst_n released together"
        lines.append(f"worst lock {slowest.lock_us:.3f} us from {start}, at offset {slowest.offset_ps:+.0f} ps, "
                     f"phase {slowest.phase} of {PHASES}, after {int(slowest.marks.get('searches', 1))} search(es)")
        lines.append("budget of the worst case: " + ", ".join(f"{title} {value:.3f} us"
                                                               for title, value in slowest.budget()))
        lines += start_up_lines([case for case in cases if case.locked], parameters)
    return lines


def share_at(parameters, time_us):
    """Tail share of the start-up table time_us after pd falls."""
    if parameters.startup_time_s is None:
        raise SweepError("the parameters carry no start-up table")
    return float(np.interp(time_us * 1e-6, parameters.startup_time_s, parameters.startup_share))


def spread(cases, key):
    values = [case.marks[key] for case in cases if key in case.marks]
    if len(values) != len(cases):
        raise SweepError(f"{len(cases) - len(values)} of {len(cases)} lock cases lack {key}")
    return min(values), max(values)


def start_up_lines(cases, parameters):
    """Lock from pd's fall, when the port answered, and the tail share at the end of the bias wait."""
    lines = []
    if not cases:
        return lines
    early, late = spread(cases, "lock_pd_us")
    lines.append(f"lock from pd and rst_n released together {early:.3f} to {late:.3f} us")
    if any("port_pd_us" in case.marks for case in cases):
        early, late = spread(cases, "port_pd_us")
        lines.append(f"CONTROL read back its reset value {early:.3f} to {late:.3f} us after pd fell, and the "
                     "ratio write that followed restarted the search")
    for key, title in (("wait_end_pd_us", "bias wait ended"), ("window_pd_us", "first count window of the search")):
        early, late = spread(cases, key)
        shares = [share_at(parameters, case.marks[key]) for case in cases]
        lines.append(f"{title} {early:.3f} to {late:.3f} us after pd fell, tail share {min(shares) * 100:.3f} "
                     f"to {max(shares) * 100:.3f}% of its final value")
    return lines


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    """Hand run of the sweep from a saved parameter file, one run after another, with the CPU of each."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("folder")
    parser.add_argument("--ratio", type=int, action="append", choices=RATIOS)
    parser.add_argument("--offset", type=float, action="append", help="BBPD offset in ps (repeatable)")
    parser.add_argument("--phase", type=int, action="append", choices=range(PHASES))
    arguments = parser.parse_args(argv)
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    try:
        parameters = Parameters.load(arguments.parameters)
    except ParameterError as error:
        print(f"lock sweep: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder).resolve()
    failed = False
    for ratio in arguments.ratio or RATIOS:
        cases = []
        for offset in arguments.offset or OFFSETS_PS:
            started, cpu = time.time(), child_cpu_s()
            phases = arguments.phase or range(PHASES)
            try:
                found = lock_run(folder / folder_name(ratio, offset), parameters, ratio, offset, phases)
            except SweepError as error:
                print(f"lock sweep: {error}", file=sys.stderr)
                return 1
            cases += found
            print(f"# N = {ratio}, offset {offset:+.0f} ps: {len(found)} cases, {child_cpu_s() - cpu:.1f} CPU s, "
                  f"{time.time() - started:.1f} s wall", flush=True)
            for case in found:
                if case.locked:
                    print("#   phase {}: {:.3f} us; ".format(case.phase, case.lock_us) + ", ".join(
                        f"{title} {value:.3f}" for title, value in case.budget()), flush=True)
        for line in summary_lines(cases, parameters):
            print(f"# {line}", flush=True)
        failed = failed or worst(cases) is None
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
