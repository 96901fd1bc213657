import math

import pytest

from loopmodel.parameters import nominal
from nilpace import lock_sweep, model_fit
from nilpace.lock_sweep import Case, cases_from, summary_lines, worst

MARKS = {"search": 1.05, "slope": 4.2, "arm": 5.1, "acquire": 5.25, "handover": 5.5, "settled": 7.3, "lock": 7.95}
START_UP = {"lock_pd_us": 8.0, "wait_end_pd_us": 1.0, "window_pd_us": 1.1}


def record(phases, lock_us, failed=()):
    values, checks = {}, []
    for phase in phases:
        checks.append({"name": f"phase {phase}: lock", "ok": phase not in failed,
                       "detail": "no lock within 40 us" if phase in failed else ""})
        if phase in failed:
            continue
        for key, value in MARKS.items():
            values[f"{key}_us_{phase}"] = value if key != "lock" else lock_us[phase]
        for key, value in START_UP.items():
            values[f"{key}_{phase}"] = value + (lock_us[phase] if key == "lock_pd_us" else 0)
        values[f"searches_{phase}"] = 1
    return {"case": "lock_cases", "checks": checks, "figures": [], "values": values}


def test_cases_read_from_the_record():
    cases = cases_from(record([0, 1, 2], {0: 7.9, 1: 8.4, 2: 7.7}), 32, 20, [0, 1, 2])
    assert [case.lock_us for case in cases] == [7.9, 8.4, 7.7]
    assert cases[1].marks["handover_us"] == 5.5 and cases[1].marks["searches"] == 1
    assert all(case.locked for case in cases)


def test_budget_steps_add_up_to_the_lock():
    case = cases_from(record([3], {3: 7.95}), 32, 0, [3])[0]
    budget = dict(case.budget())
    assert budget["band search"] == pytest.approx(3.15)
    assert budget["BBPD gear"] == pytest.approx(1.8)
    assert budget["acquisition on the first-edge flag"] == pytest.approx(0.25)
    assert sum(budget.values()) == pytest.approx(7.95)


def test_a_case_with_no_lock_fails_and_leaves_no_worst():
    cases = cases_from(record([0, 1], {0: 7.9, 1: 8.4}, failed=(1,)), 30, -20, [0, 1])
    assert cases[0].locked and not cases[1].locked
    assert "no lock within 40 us" in cases[1].failure
    assert worst(cases) is None
    assert worst([]) is None
    lines = summary_lines(cases, nominal(first_edge_offset_s=35.9e-12))
    assert any("phase 1 of 8: FAIL" in line for line in lines)
    assert "+35.9 ps" in lines[0]
    assert not any(line.startswith("worst") for line in lines)


def test_missing_or_garbled_record_fails_every_case():
    for bad in (None, {"values": {}}, {"values": {"lock_us_0": 7.0}, "checks": [{"name": "phase 0: lock",
                                                                                  "ok": False, "detail": ""}]}):
        cases = cases_from(bad, 32, 0, [0])
        assert not cases[0].locked and cases[0].failure


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_slowest_in_either_order(order):
    cases = [Case(32, 20, 5, 9.3, {}), Case(32, -20, 2, 8.1, {}), Case(32, 0, 0, 4.65, {})][::order]
    slowest = worst(cases)
    assert (slowest.lock_us, slowest.offset_ps, slowest.phase) == (9.3, 20, 5)


def test_summary_names_the_worst_case_and_its_budget():
    values = {0: 7.9, 1: 9.2}
    cases = cases_from(record([0, 1], values), 32, 20, [0, 1]) + cases_from(record([0, 1], {0: 8.0, 1: 4.6}),
                                                                            32, -20, [0, 1])
    lines = summary_lines(cases, nominal())
    assert any(line.startswith("worst lock 9.200 us from pd and rst_n released together, at offset +20 ps, "
                               "phase 1 of 8") for line in lines)
    budget = [line for line in lines if line.startswith("budget")][0]
    assert "band search 3.150 us" in budget and "lock detection" in budget
    assert any("offset -20 ps, phases 0 to 7: 8.000 4.600 us" in line for line in lines)


def test_folder_names_carry_the_sign():
    assert lock_sweep.folder_name(28, -20) == "lock_28_-20"
    assert lock_sweep.folder_name(32, 20) == "lock_32_+20"
    assert lock_sweep.folder_name(30, 0) == "lock_30_+0"


def test_first_edge_offset_by_corner():
    assert model_fit.first_edge_offset("slow") == pytest.approx(35.9e-12)
    assert model_fit.first_edge_offset("fast") == pytest.approx(-39.1e-12)
    assert model_fit.first_edge_offset("tt") == pytest.approx(4.7e-12)
    with pytest.raises(model_fit.FitError, match="nocorner"):
        model_fit.first_edge_offset("nocorner")
    assert math.isfinite(nominal().first_edge_offset_s)


def test_start_up_lines_read_the_share_table():
    # share 0.1 at 0, 0.5 at 1 us and 1 from 2 us: 1.0 us gives 50%, 1.5 us gives 75%
    parameters = nominal(startup_time_s=[0.0, 1e-6, 2e-6], startup_share=[0.1, 0.5, 1.0])
    cases = cases_from(record([0, 1], {0: 7.9, 1: 9.2}), 32, 0, [0, 1])
    cases[1].marks["wait_end_pd_us"] = 1.5
    lines = summary_lines(cases, parameters)
    assert "bias wait ended 1.000 to 1.500 us after pd fell, tail share 50.000 to 75.000% of its final value" in lines
    assert "lock from pd and rst_n released together 15.900 to 17.200 us" in lines
    assert not any("CONTROL" in line for line in lines)
    cases[0].marks["port_pd_us"] = 2.9
    cases[1].marks["port_pd_us"] = 5.6
    lines = summary_lines(cases, parameters)
    assert any(line.startswith("CONTROL read back its reset value 2.900 to 5.600 us") for line in lines)
    assert any(line.startswith("worst lock 9.200 us from the end of the ratio write") for line in lines)


def test_start_up_marks_missing_fail():
    cases = cases_from(record([0, 1], {0: 7.9, 1: 9.2}), 32, 0, [0, 1])
    del cases[0].marks["window_pd_us"]
    with pytest.raises(lock_sweep.SweepError, match="1 of 2 lock cases lack window_pd_us"):
        summary_lines(cases, nominal())
