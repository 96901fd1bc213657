from pathlib import Path

import numpy as np
import pytest

from nilpace.loop_bench import Corner, figures
from nilpace.waveform import MeasurementError


def _square(time, edges, level, width=5e-9, rise=30e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return level * value


def _write_run(folder, beta=0.004, step=1e-9, current_a=-10e-3, current_d=-0.5e-3):
    stop = 460e-9
    time = np.arange(0, stop, 2e-12)
    reference = 5e-9 + np.arange(46) * 10e-9
    late = step * 0.885 ** np.arange(46)
    feedback = reference + late
    ring = np.sin(2 * np.pi * 3.2e9 * time + beta * np.sin(2 * np.pi * 100e6 * time))
    columns = [_square(time, reference, 1.2), _square(time, feedback, 1.2), 1.35 + 0.05 * ring,
               1.35 - 0.05 * ring, np.full_like(time, current_a), np.full_like(time, current_d)]
    data = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(Path(folder) / "loop.txt", data)
    return reference, late, stop


def _corner(folder):
    return Corner(Path("h"), Path("n"), Path(folder), 1.5, 1.2, 32)


def test_known_lock_run(tmp_path):
    reference, late, stop = _write_run(tmp_path)
    pairs = [("a", "b"), ("c", "0")]
    result = figures(_corner(tmp_path), "stress_0 = 1.1\nstress_1 = 1.25\n", pairs, reference[0], stop)
    window = reference <= stop - 2e-9
    assert result["phase_error_ps"] == pytest.approx(late[window][-20:].max() * 1e12, rel=1e-3)
    assert result["phase_step_ps"] == pytest.approx(1000, rel=1e-3)
    assert result["power_mw"] == pytest.approx(15.0 + 0.6, rel=1e-3)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10(0.004 / 2), abs=0.5)
    assert result["lv_stress_v"] == pytest.approx(1.25)


def test_missing_stress_fails(tmp_path):
    reference, _, stop = _write_run(tmp_path)
    with pytest.raises(MeasurementError):
        figures(_corner(tmp_path), "stress_0 = 1.1\n", [("a", "b"), ("c", "0")], reference[0], stop)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures(_corner(tmp_path), "", [], 0.0, 1e-6)
