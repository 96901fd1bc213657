import json
import shutil

import pytest

from nilpace import logic_bench


@pytest.fixture(scope="module")
def fixture_runner(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("harness")
    runner = logic_bench.build(folder, [logic_bench.BENCH_FOLDER / "harness_fixture.sv"], "harness_fixture")
    return runner, folder


def run_fixture(fixture_runner, case):
    runner, folder = fixture_runner
    passed, message, record = logic_bench.run_case(runner, folder, "test_harness", "harness_fixture", case,
                                                   {"NILPACE_PARAMETERS": str(logic_bench.PARAMETERS)})
    assert record is not None, message
    return passed, message, record


def test_fixed_ring_gives_fb_every_n_ring_periods(fixture_runner):
    passed, message, record = run_fixture(fixture_runner, "fixed_ring")
    assert passed, message
    names = {check["name"] for check in record["checks"]}
    assert {"fb periods", "fb edges in the simulator", "fb edges seen by the DUT"} <= names


def test_reference_stops_on_its_last_edge_and_returns(fixture_runner):
    passed, message, _ = run_fixture(fixture_runner, "reference_stop")
    assert passed, message


def test_register_port_reads_back_what_it_wrote(fixture_runner):
    passed, message, _ = run_fixture(fixture_runner, "register_port")
    assert passed, message


def test_missing_source_fails_the_build(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing sources"):
        logic_bench.build(tmp_path, [tmp_path / "absent.sv"], "absent")


def write_results(path, body):
    path.write_text(f'<testsuites><testsuite name="all" tests="2">{body}</testsuite></testsuites>')


def test_verdict_reads_pass_failure_and_absence(tmp_path):
    results = tmp_path / "results.xml"
    write_results(results, '<testcase name="good"/>'
                           '<testcase name="bad"><failure message="lock fell at 7.1 us"/></testcase>'
                           '<testcase name="broken"><error message="CosimError: miso is x"/></testcase>')
    assert logic_bench.verdict(results, "good") == (True, "")
    assert logic_bench.verdict(results, "bad") == (False, "lock fell at 7.1 us")
    assert logic_bench.verdict(results, "broken") == (False, "CosimError: miso is x")
    assert logic_bench.verdict(results, "absent") == (False, "the case did not run")
    assert logic_bench.verdict(tmp_path / "none.xml", "good") == (False, "no results file")


def test_failed_checks_counts_crashes_and_checks():
    record = {"checks": [{"name": "a", "ok": True, "detail": ""}, {"name": "b", "ok": False, "detail": "x"},
                         {"name": "c", "ok": False, "detail": ""}]}
    assert logic_bench.failed_checks(False, record) == 2
    assert logic_bench.failed_checks(True, {"checks": [{"name": "a", "ok": True, "detail": ""}]}) == 0
    assert logic_bench.failed_checks(False, {"checks": [{"name": "a", "ok": True, "detail": ""}]}) == 1
    assert logic_bench.failed_checks(False, None) == 1
    assert logic_bench.failed_checks(True, None) == 1


def test_case_line_names_the_failed_checks():
    record = {"checks": [{"name": "lock time", "ok": False, "detail": "12.3 us"},
                         {"name": "lock held", "ok": True, "detail": ""}]}
    assert logic_bench.case_line("lock_n28", False, "", record) == "# case lock_n28: FAIL lock time (12.3 us)"
    assert logic_bench.case_line("lock_n28", True, "", {"checks": []}) == "# case lock_n28: pass"
    assert logic_bench.case_line("gear", False, "crashed", None) == "# case gear: FAIL crashed"


def test_bench_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_typical_parameters_name_their_generator():
    data = json.loads(logic_bench.PARAMETERS.read_text())
    assert data.get("generator")
