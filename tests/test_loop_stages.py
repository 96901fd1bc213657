import threading
from pathlib import Path

import pytest

from nilpace import loop_bench
from nilpace.pool import Pool
from nilpace.settling_run import Divider
from nilpace.simulate import Corner
from nilpace.waveform import MeasurementError


@pytest.fixture
def stages(tmp_path, monkeypatch):
    """The loop bench's stages with stand-ins, each recording its folder; returns a runner and the folders."""
    folders = {}
    settled = threading.Event()
    failing = set()
    ordered = False

    def prepare(corner, log, result, pool):
        log("preset band 13")
        result["preset_band"] = 13
        return "preset"

    def stage(name, value, figure):
        def run(corner, folder, *arguments):
            *_, log, result = arguments
            folders[name] = folder
            if name == "ten_cycles" and ordered:
                assert settled.wait(10), "the settling run never ended"
            log(f"{name} ran")
            result[figure] = 1.0
            if name in failing:
                raise MeasurementError(f"{name} lost its operating point")
            if name == "settling":
                settled.set()
            return value
        return run

    monkeypatch.setattr(loop_bench, "prepare", prepare)
    monkeypatch.setattr(loop_bench, "reference", stage("reference", 65e-12, "reference_pin_delay_ps"))
    monkeypatch.setattr(loop_bench, "ten_cycles", stage("ten_cycles", Divider(565e-12, 40e-12), "spur_dbc"))
    monkeypatch.setattr(loop_bench, "divider_timing", stage("divider_timing", Divider(565e-12, 40e-12),
                                                            "unused_divider_figure"))
    monkeypatch.setattr(loop_bench, "settling", stage("settling", None, "phase_error_ps"))

    def run(fail=(), settling_first=False):
        nonlocal ordered
        failing.update(fail)
        ordered = settling_first
        corner = Corner(Path("header"), Path("cells"), tmp_path, 1.5, 1.2, 32)
        with Pool(tmp_path, workers=4) as pool:
            return loop_bench.stages(corner, pool, False, lambda message: print(f"# {message}"), 0.0)

    return run, folders


def _figures(text):
    return [line.split(" = ")[0] for line in text.splitlines() if " = " in line and not line.startswith("#")]


def test_stages_print_in_serial_order_whatever_ends_first(stages, capsys):
    run, folders = stages
    assert run(settling_first=True) == 0
    output = capsys.readouterr().out
    figures = _figures(output)
    assert figures[:4] == ["preset_band", "reference_pin_delay_ps", "spur_dbc", "unused_divider_figure"]
    assert figures[4] == "phase_error_ps"
    lines = output.splitlines()
    assert lines.index("# ten_cycles ran") < lines.index("# settling ran")
    assert "+0.00 ps from the ten-cycle run's delay" in output
    assert "wall_minutes" in figures and "divider_cpu_minutes" in figures


def test_no_two_stages_share_a_folder(stages, tmp_path):
    run, folders = stages
    run()
    assert set(folders) == {"reference", "ten_cycles", "divider_timing", "settling"}
    assert len({folder for folder in folders.values()}) == 4
    assert all(folder.parent == tmp_path for folder in folders.values())


def test_a_failed_ten_cycle_run_fails_the_bench_and_leaves_the_settling_figures(stages, capsys):
    run, _ = stages
    assert run(fail={"ten_cycles"}) == 1
    output = capsys.readouterr()
    assert "phase_error_ps = 1" in output.out
    assert "spur_dbc = 1" in output.out
    assert "ten-cycle run failed: ten_cycles lost its operating point" in output.err
    assert "from the ten-cycle run's delay" not in output.out


def test_a_failed_divider_run_leaves_no_settling_run(stages, capsys):
    run, folders = stages
    assert run(fail={"divider_timing"}) == 1
    output = capsys.readouterr()
    assert "settling" not in folders
    assert "phase_error_ps" not in output.out
    assert "spur_dbc = 1" in output.out
    assert "divider timing failed" in output.err
    assert "loop bench failed: divider timing, settling run" in output.err


def test_a_failed_reference_run_stops_the_bench(stages, capsys):
    run, folders = stages
    assert run(fail={"reference"}) == 1
    output = capsys.readouterr()
    assert "ten_cycles" not in folders
    assert "reference buffers failed" in output.err
