"""Logic bench: the logic top in Icarus under cocotb, its loops closed around the model's typical fit."""

import argparse
import json
import logging
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = ROOT / "benches" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"
RTL_SOURCES = ("integral.sv", "dsm.sv", "integral_path.sv", "sequencer.sv", "band_search.sv", "lock_detect.sv",
               "lor_detect.sv", "freq_monitor.sv", "regs.sv", "nilpace_logic.sv")
TOP = "nilpace_logic"
CASES = ("lock_n28", "written_before_release", "lock_n30", "lock_n32", "calibration_fails", "reference_late",
         "reference_lost_in_search", "reference_lost_in_acquisition", "holdover_phases",
         "midway_low_gamma", "updates_per_cycle", "gear", "ratio_change", "registers", "early_write",
         "top_level_ports")


class BenchError(RuntimeError):
    """A build that failed or a source that is missing."""


def rtl_sources():
    return [ROOT / "rtl" / name for name in RTL_SOURCES]


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(folder, sources, toplevel, parameters=None):
    """Compiles the sources with Icarus through the cocotb runner into folder/build."""
    from cocotb_tools.runner import get_runner

    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    runner = get_runner("icarus")
    build_dir = Path(folder) / "build"
    log = Path(folder) / "build.log"
    try:
        runner.build(sources=[str(path) for path in sources], hdl_toplevel=toplevel, build_dir=build_dir,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), parameters=parameters or {},
                     always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the Icarus build of {toplevel} failed ({error}); see {log}") from None
    return runner


def build_around(folder, parameters):
    """Saves the fitted parameters in folder and builds the logic top there; returns (runner, parameter path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "parameters.json"
    parameters.save(parameter_path)
    return build(folder, rtl_sources(), TOP), parameter_path


def run_case(runner, folder, module, toplevel, case, environment=None):
    """Runs one cocotb test in its own simulation; returns (passed, message, record)."""
    folder = Path(folder)
    case_folder = folder / case
    case_folder.mkdir(parents=True, exist_ok=True)
    results = case_folder / "results.xml"
    record_path = case_folder / "record.json"
    for path in (results, record_path):
        path.unlink(missing_ok=True)
    for path in (str(BENCH_FOLDER), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = {"NILPACE_RECORD": str(record_path), "COCOTB_RANDOM_SEED": "1", **(environment or {})}
    log = case_folder / "sim.log"
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, testcase=case, build_dir=folder / "build",
                    test_dir=case_folder, results_xml=str(results), extra_env=extra, log_file=log,
                    timescale=("1ns", "1ps"))
    except (RuntimeError, SystemExit) as error:
        if not results.is_file():
            return False, f"the simulation ended abnormally ({error}); see {log}", None
    record = json.loads(record_path.read_text()) if record_path.is_file() else None
    passed, message = verdict(results, case)
    return passed, message, record


def verdict(results, case):
    """Reads one test's outcome from the xUnit file; a missing test is a failure."""
    if not Path(results).is_file():
        return False, "no results file"
    for testcase in ElementTree.parse(results).getroot().iter("testcase"):
        if testcase.get("name") != case:
            continue
        for tag in ("failure", "error"):
            element = testcase.find(tag)
            if element is not None:
                text = (element.get("message") or element.text or tag).strip().splitlines()
                return False, text[0] if text else tag
        if testcase.find("skipped") is not None:
            return False, "skipped"
        return True, ""
    return False, "the case did not run"


def failed_checks(passed, record):
    """Failed checks of one case; a case that crashed or left no record counts one."""
    if record is None:
        return 1
    count = sum(1 for check in record.get("checks", []) if not check["ok"])
    if not passed and count == 0:
        return 1
    return count


def case_line(case, passed, message, record):
    if passed and failed_checks(passed, record) == 0:
        return f"# case {case}: pass"
    reasons = [check["name"] + (f" ({check['detail']})" if check["detail"] else "")
               for check in (record or {}).get("checks", []) if not check["ok"]]
    return f"# case {case}: FAIL {'; '.join(reasons) or message}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--parameters", default=str(PARAMETERS))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("logic bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    from loopmodel.parameters import ParameterError, Parameters
    try:
        parameters = Parameters.load(arguments.parameters)
    except ParameterError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"# parameters {arguments.parameters} ({parameters.generator})", flush=True)

    cpu_start = child_cpu_s()
    try:
        runner = build(folder, rtl_sources(), TOP)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"# build {child_cpu_s() - cpu_start:.1f} CPU s", flush=True)

    failures = 0
    broken = []
    for case in arguments.case or CASES:
        cpu_start = child_cpu_s()
        passed, message, record = run_case(runner, folder, "test_logic", TOP, case,
                                           {"NILPACE_PARAMETERS": str(Path(arguments.parameters).resolve())})
        failures += failed_checks(passed, record)
        if record is None:
            broken.append(case)
        for line in (record or {}).get("figures", []):
            print(f"# {case}: {line}", flush=True)
        print(f"# {case}: {child_cpu_s() - cpu_start:.1f} CPU s", flush=True)
        print(case_line(case, passed, message, record), flush=True)

    print(f"failures = {failures}", flush=True)

    from nilpace.logic_reset import reset_unknowns
    try:
        unknowns = reset_unknowns()
    except Exception as error:
        print(f"logic bench: the reset test could not run: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}", flush=True)
    print(f"# wall {time.time() - started:.0f} s, CPU {child_cpu_s() / 60:.2f} min", flush=True)
    if broken:
        print(f"logic bench: no result from {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
