import json
import math

import numpy as np
import pytest

from nilpace import model_fit as fit
from nilpace.model_fit import FitError
from nilpace.waveform import MeasurementError

BITS = (24.64e-15, 48.96e-15, 97.28e-15, 193.92e-15, 386.56e-15)
FIXED = 657e-15
POWER = 1.33
HELD = {"64": 1.85e-3, "128": 2.0e-3, "192": 2.15e-3}


def law_hz(band, f0=6.0e9):
    return f0 * (1 + fit.switched_capacitance(band, BITS) / FIXED) ** -POWER


def gamma_of(band, low=0.81, high=0.92):
    # straight in log frequency between the band ends
    x0, x1 = math.log(law_hz(0)), math.log(law_hz(31))
    return low + (high - low) * (math.log(law_hz(band)) - x0) / (x1 - x0)


def synthetic(low=0.81, high=0.92, off=None):
    points = []
    for band in (0, 31):
        for code in (64, 192):
            ratio = HELD[str(code)] / HELD["128"]
            points.append({"band": band, "code": code,
                           "frequency_hz": law_hz(band) * ratio ** gamma_of(band, low, high)})
    for band in (13, 22):
        points.append({"band": band, "code": 128, "frequency_hz": law_hz(band)})
    if off:
        band, factor = off
        for point in points:
            if point["band"] == band:
                point["frequency_hz"] *= factor
    return {
        "corner": "tt",
        "bank_capacitance_f": list(BITS),
        "points": points,
        "preset_band": 13,
        "held_current_a": dict(HELD),
        "pump_current_a": {"off": 2.0e-3, "up": 2.232e-3, "dn": 1.766e-3},
        "alpha_current_a": [(2.0e-3, 2.0e-3 * (1 + 0.05 + 0.015 * k)) for k in range(8)],
        "dac_step": {"tau_s": 15e-9},
        "startup": {"time_s": [0.0, 1e-6, 2e-6, 3e-6], "share": [0.0, 0.2, 0.9, 1.0], "final_current_a": 2.0e-3},
    }


def test_band_law_and_gamma_recovered():
    parameters, figures = fit.fit(synthetic())
    for band in range(32):
        assert parameters.band_hz[band] == pytest.approx(law_hz(band), rel=1e-6)
        assert parameters.gamma[band] == pytest.approx(gamma_of(band), rel=1e-6)
    law = figures["law"]
    assert law.power == pytest.approx(POWER, rel=1e-4)
    assert law.c_fixed_f == pytest.approx(FIXED, rel=1e-4)
    assert law.worst_error < 1e-6
    assert figures["point_worst_error"] < 1e-6
    assert parameters.tail_current_a == pytest.approx(2.0e-3)
    assert parameters.dac_lsb_a == pytest.approx(0.3e-3 / 128)
    assert parameters.dac_tau_s == pytest.approx(15e-9)
    assert parameters.alpha_gamma_up == pytest.approx(1.116 ** gamma_of(13) - 1, rel=1e-9)
    assert parameters.alpha_gamma_dn == pytest.approx(1 - 0.883 ** gamma_of(13), rel=1e-9)
    # pump shares 0.05 + 0.015 k, taken relative to code 6
    assert parameters.alpha_default_code == 6
    assert parameters.alpha_steps[6] == 1
    assert parameters.alpha_steps[0] == pytest.approx(0.05 / 0.14)
    assert parameters.alpha_steps[4] == pytest.approx(0.11 / 0.14)


def test_gamma_in_both_orders():
    rising, _ = fit.fit(synthetic(0.81, 0.92))
    falling, _ = fit.fit(synthetic(0.92, 0.81))
    assert rising.gamma[0] == pytest.approx(0.81) and rising.gamma[31] == pytest.approx(0.92)
    assert falling.gamma[0] == pytest.approx(0.92) and falling.gamma[31] == pytest.approx(0.81)
    assert max(rising.gamma) == pytest.approx(0.92) and min(falling.gamma) == pytest.approx(0.81)


def test_point_off_the_law_fails():
    # With four bands and three law constants, a single point's error is
    # shared with its neighbours, so 5% at one band leaves a miss beyond 1%.
    with pytest.raises(FitError, match="beyond 1%"):
        fit.fit(synthetic(off=(22, 1.05)))
    with pytest.raises(FitError, match="beyond 1%"):
        fit.fit(synthetic(off=(13, 0.95)))
    with pytest.raises(FitError, match="beyond 1%"):
        fit.fit(synthetic(off=(22, 2.0)))
    _, figures = fit.fit(synthetic(off=(22, 1.002)))
    assert 1e-4 < figures["law"].worst_error < 0.002


def test_too_few_bands_fail():
    record = synthetic()
    record["points"] = [p for p in record["points"] if p["band"] != 22]
    with pytest.raises(FitError, match="four"):
        fit.fit(record)


def test_pump_and_alpha_signs():
    record = synthetic()
    record["pump_current_a"]["up"], record["pump_current_a"]["dn"] = 1.766e-3, 2.232e-3
    with pytest.raises(FitError, match="not up and down"):
        fit.fit(record)
    record = synthetic()
    record["alpha_current_a"][3] = (2.0e-3, 2.0e-3 * 1.2)
    with pytest.raises(FitError, match="alpha"):
        fit.fit(record)


def test_measurement_file(tmp_path):
    path = tmp_path / "measurements.json"
    fit.write_record(synthetic(), path)
    parameters, _ = fit.fit(fit.read_record(path))
    assert parameters.band_hz[13] == pytest.approx(law_hz(13), rel=1e-6)

    with pytest.raises(MeasurementError, match="no such measurement file"):
        fit.read_record(tmp_path / "absent.json")
    path.write_text('{"corner": "tt", "points": [')
    with pytest.raises(MeasurementError, match="not a measurement record"):
        fit.read_record(path)
    record = synthetic()
    del record["held_current_a"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="lacks held_current_a"):
        fit.read_record(path)
    record = synthetic()
    record["points"][2]["frequency_hz"] = -3e9
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="unusable ring point"):
        fit.read_record(path)


RING = """.subckt ring tail0 ckp ckn vss
Xb1p0 ckp ckp_bit0 cap_cmim w=4u l=4u   ; 25 fF LSB
Xb1n0 ckn ckn_bit0 cap_cmim w=4u l=4u
Xb1p1 ckp ckp_bit1 cap_cmim w=4u l=8u
Xb1n1 ckn ckn_bit1 cap_cmim w=4u l=8u
Xc1p ckp vss cap_cmim w=12.7u l=12.7u
Xs1_0 ckp_bit0 b0 ckn_bit0 vss sg13_lv_nmos w=3.6u l=0.13u ng=2
.ends ring
"""


def test_bank_capacitances():
    with pytest.raises(MeasurementError, match="bits \\[0, 1\\]"):
        fit.bank_capacitances(RING)
    five = RING.replace(".ends ring", "\n".join(
        f"Xb1p{k} ckp ckp_bit{k} cap_cmim w=8u l={4 * 2 ** (k - 2)}u" for k in (2, 3, 4)) + "\n.ends ring")
    bits = fit.bank_capacitances(five)
    assert bits[0] == pytest.approx(1.5e-15 * 16 + 40e-18 * 16)
    assert bits[1] == pytest.approx(1.5e-15 * 32 + 40e-18 * 24)
    assert bits[4] == pytest.approx(1.5e-15 * 128 + 40e-18 * 48)
    with pytest.raises(MeasurementError, match="differ"):
        fit.bank_capacitances(five.replace("Xb1n1 ckn ckn_bit1 cap_cmim w=4u l=8u",
                                           "Xb1n1 ckn ckn_bit1 cap_cmim w=4u l=9u"))
    with pytest.raises(MeasurementError, match="no subcircuit ring"):
        fit.bank_capacitances("* empty\n")


def step(tau, delay=0.0, rise=75e-6):
    time = np.linspace(0, 150e-9, 3001)
    after = np.clip(time - 5e-9 - delay, 0, None)
    return time, 2e-3 + rise * np.where(time > 5e-9 + delay, 1 - np.exp(-after / tau), 0)


def test_step_time_constant():
    area, rise, overshoot = fit.step_time_constant(*step(15e-9), 5e-9)
    assert area == pytest.approx(15e-9, rel=0.01)
    assert rise == pytest.approx(15e-9, rel=0.01)
    assert overshoot == pytest.approx(0, abs=1e-3)
    area, rise, _ = fit.step_time_constant(*step(15e-9, delay=2e-9), 5e-9)
    assert area == pytest.approx(17e-9, rel=0.01)
    assert rise == pytest.approx(17e-9, rel=0.01)
    area, rise, _ = fit.step_time_constant(*step(7.5e-9), 5e-9)
    assert area == pytest.approx(7.5e-9, rel=0.01)
    assert rise == pytest.approx(7.5e-9, rel=0.01)


def test_step_refused():
    time, current = step(15e-9, rise=-75e-6)
    with pytest.raises(MeasurementError, match="did not rise"):
        fit.step_time_constant(time, current, 5e-9)
    time, current = step(100e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        fit.step_time_constant(time, current, 5e-9)
    time, current = step(15e-9)
    with pytest.raises(MeasurementError, match="before the step"):
        fit.step_time_constant(time, current, 0.0)
    with pytest.raises(MeasurementError, match="equal"):
        fit.step_time_constant(time, current[:-1], 5e-9)


def bench_arguments(tmp_path, measurements):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return ["--corner", "tt", "--header", str(header), "--netlist", str(netlist), "--folder", str(tmp_path / "run"),
            "--vdd", "1.5", "--vdd-logic", "1.2", "--measurements", str(measurements), "--fit-only"]


def test_bench_writes_case(tmp_path, capsys, monkeypatch):
    from nilpace import model_bench as bench
    from loopmodel.parameters import Parameters
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"):
        monkeypatch.delenv(name, raising=False)
    measurements = tmp_path / "measurements.json"
    fit.write_record(synthetic(), measurements)
    case = tmp_path / "model_test.json"
    assert bench.main(bench_arguments(tmp_path, measurements) + ["--write-case", str(case)]) == 0
    assert next(iter(json.loads(case.read_text()))) == "generator"
    assert Parameters.load(case).band_hz[13] == pytest.approx(law_hz(13), rel=1e-6)
    assert "worst miss" in capsys.readouterr().out


def test_record_without_start_up_fails(tmp_path, capsys, monkeypatch):
    from nilpace import model_bench as bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"):
        monkeypatch.delenv(name, raising=False)
    record = synthetic()
    del record["startup"]
    measurements = tmp_path / "measurements.json"
    measurements.write_text(json.dumps(record))
    assert bench.main(bench_arguments(tmp_path, measurements)) == 1
    assert "no bias start-up table" in capsys.readouterr().err


def test_fitted_start_up_table():
    parameters, _ = fit.fit(synthetic())
    assert parameters.startup_time_s == [0.0, 1e-6, 2e-6, 3e-6]
    assert parameters.startup_share == [0.0, 0.2, 0.9, 1.0]
    record = synthetic()
    record["startup"]["share"][-1] = 0.98
    with pytest.raises(FitError, match="end at a share of 1"):
        fit.fit(record)


def startup_current(time, fall_s=0.1e-6, final=2.0e-3, tau=1e-6):
    return final * (1 - np.exp(-np.clip(time - fall_s, 0, None) / tau))


def test_share_table_known_answer():
    time = np.linspace(0, 14e-6, 5601)
    table = fit.share_table(time, startup_current(time), 0.1e-6, 14e-6)
    assert len(table["time_s"]) == len(fit.startup_grid()) + 1
    assert table["time_s"][:3] == pytest.approx([0, 20e-9, 40e-9])
    assert table["share"][-1] == 1.0
    # one time constant after pd falls, 1 - 1/e of the final current
    share = np.interp(1e-6, table["time_s"], table["share"])
    assert share == pytest.approx(1 - math.exp(-1), rel=1e-3)
    assert table["final_current_a"] == pytest.approx(2.0e-3, rel=1e-5)
    assert fit.settle_time(table, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def test_share_table_refuses_unsettled_or_short_runs():
    time = np.linspace(0, 14e-6, 5601)
    with pytest.raises(MeasurementError, match="still move"):
        fit.share_table(time, startup_current(time, tau=3e-6), 0.1e-6, 14e-6)
    with pytest.raises(MeasurementError, match="spans"):
        fit.share_table(time[:3000], startup_current(time[:3000]), 0.1e-6, 14e-6)
    garbled = startup_current(time)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="unusable"):
        fit.share_table(time, garbled, 0.1e-6, 14e-6)
    with pytest.raises(MeasurementError, match="carry"):
        fit.share_table(time, -startup_current(time), 0.1e-6, 14e-6)
    reverse = startup_current(time)
    reverse[(time > 0.15e-6) & (time < 0.25e-6)] = -0.5e-3
    with pytest.raises(MeasurementError, match="give back 25.00%"):
        fit.share_table(time, reverse, 0.1e-6, 14e-6)


def test_share_table_takes_a_small_reverse_current_as_none():
    time = np.linspace(0, 14e-6, 5601)
    current = startup_current(time)
    current[(time > 0.15e-6) & (time < 0.25e-6)] = -10e-6
    table = fit.share_table(time, current, 0.1e-6, 14e-6)
    assert table["share"][3:7] == [0.0] * 4
    assert table["share"][10] == pytest.approx(1 - math.exp(-0.2), rel=1e-3)


def test_bench_fails_on_garbled_measurements(tmp_path, capsys, monkeypatch):
    from nilpace import model_bench as bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"):
        monkeypatch.delenv(name, raising=False)
    measurements = tmp_path / "measurements.json"
    measurements.write_text("[1, 2")
    assert bench.main(bench_arguments(tmp_path, measurements)) == 1
    output = capsys.readouterr()
    assert "not a measurement record" in output.err
    assert "bandwidth_mhz" not in output.out


def test_rows_missing_parts_fail(tmp_path, capsys, monkeypatch):
    from nilpace import model_bench as bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"):
        monkeypatch.delenv(name, raising=False)
    measurements = tmp_path / "measurements.json"
    fit.write_record(synthetic(), measurements)

    def no_jitter(corner, parameters, pool):
        raise bench.RowError("no noise runs in this test")

    def no_logic(folder, parameters, ratio):
        raise bench.RowError("no logic in this test")

    monkeypatch.setattr(bench, "jitter_estimate", no_jitter)
    monkeypatch.setattr(bench, "logic_run", no_logic)
    monkeypatch.setattr(bench, "lock_run", no_logic)
    arguments = bench_arguments(tmp_path, measurements)
    assert bench.main(arguments[:-1]) == 1
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert sum(line.startswith("bandwidth_mhz = ") for line in lines) == 6
    assert sum(line.startswith("peaking_db = ") for line in lines) == 3
    assert not any(line.startswith(("jitter_ps", "lock_time_us")) for line in lines)
    assert "jitter" in output.err and "logic runs at N = 28" in output.err and "lock cases at N = 28" in output.err
    assert "the plan's 2.0 ps" in output.out


def test_figure_refuses_what_is_not_a_number(capsys):
    from nilpace import model_bench as bench
    for value in (float("nan"), None, float("inf"), True):
        with pytest.raises(bench.RowError):
            bench.figure("lock_time_us", value)
    bench.figure("lock_time_us", 7.25)
    assert capsys.readouterr().out == "lock_time_us = 7.25\n"


def lock_cases(folder, parameters, ratio, offset_ps):
    """Eight cases whose slowest, ratio / 4 + 0.5 us, sits at +20 ps and phase 5; one case at N = 30 fails."""
    from nilpace.lock_sweep import Case
    cases = []
    for phase in range(8):
        slowest = offset_ps == 20 and phase == 5
        lock_us = ratio / 4 + (0.5 if slowest else -0.1 * phase)
        cases.append(Case(ratio, offset_ps, phase, lock_us, {"searches": 1, "lock_us": lock_us,
                                                             "lock_pd_us": lock_us + 0.2, "wait_end_pd_us": 1.1,
                                                             "window_pd_us": 1.3}))
    if ratio == 30 and offset_ps == -20:
        cases[2] = Case(ratio, offset_ps, 2, None, None, "no lock within 40 us")
    return cases


def test_logic_runs_print_in_ratio_order_and_one_failure_fails_the_bench(tmp_path, capsys, monkeypatch):
    import threading
    from nilpace import model_bench as bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC"):
        monkeypatch.delenv(name, raising=False)
    measurements = tmp_path / "measurements.json"
    fit.write_record(synthetic(), measurements)
    ended = threading.Event()
    folders = []

    def logic(folder, parameters, ratio):
        folders.append(folder)
        # N = 28 ends last, after N = 32
        if ratio == 28:
            assert ended.wait(10)
        if ratio == 30:
            raise bench.RowError("the logic never locked")
        ended.set()
        return {"lock_time_us": ratio / 4, "lor_flag_periods": 5.0, "holdover_error_pct": 0.03,
                "relock_time_us": 1.5}

    monkeypatch.setattr(bench, "jitter_estimate", lambda corner, parameters, pool: (2.5e-12, 28.0))
    monkeypatch.setattr(bench, "logic_run", logic)
    monkeypatch.setattr(bench, "lock_run", lock_cases)
    assert bench.main(bench_arguments(tmp_path, measurements)[:-1]) == 1
    output = capsys.readouterr()
    locks = [line for line in output.out.splitlines() if line.startswith("lock_time_us = ")]
    assert locks == ["lock_time_us = 7.5", "lock_time_us = 8.5"]
    lors = [line for line in output.out.splitlines() if line.startswith("lor_flag_periods = ")]
    assert len(lors) == 2
    assert "logic runs at N = 30 not made: the logic never locked" in output.err
    assert "lock cases at N = 30 not made: 1 of 24 lock cases did not lock" in output.err
    assert "FAIL, no lock within 40 us" in output.out
    assert "jitter_ps = 28" in output.out
    assert sorted(folder.name for folder in folders) == ["logic_28", "logic_30", "logic_32"]
    assert len({folder.parent for folder in folders}) == 1
