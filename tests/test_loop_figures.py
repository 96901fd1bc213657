from pathlib import Path

import numpy as np
import pytest

from nilpace.simulate import Corner
from nilpace.transistor_run import (CLOSE_AFTER_S, CYCLES_AFTER_STEP, CYCLES_BEFORE_STEP, STEP_S, divider_timing, ten_cycle_divider,
                                    nearest_offsets, ten_cycle_figures)
from nilpace.waveform import MeasurementError

RATIO = 32


def _square(time, edges, level, width=5e-9, rise=20e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return level * value


def _run(folder, slip=2e-12, gain=0.09, beta=0.04, swallow=None):
    """A ten-cycle run whose fb offset follows o' = o (1 - gain) + slip, with the step in the reference."""
    edge, arm = 35e-9, 30e-9
    total = CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP
    reference = edge + 10e-9 * (1 + np.arange(total))
    reference[CYCLES_BEFORE_STEP:] -= STEP_S
    offsets = [slip]
    for k in range(1, total):
        previous = offsets[-1] + (STEP_S if k == CYCLES_BEFORE_STEP else 0)
        offsets.append(previous * (1 - gain) + slip)
    offsets = np.array(offsets)
    feedback = reference + offsets
    period = 10e-9 + slip
    earlier = edge - period * np.arange(3, -1, -1)
    feedback = np.concatenate([earlier, feedback])
    # ring edges spread evenly over each fb period, 32 to a period
    ring = np.concatenate([np.linspace(a, b, RATIO, endpoint=False) for a, b in zip(feedback[:-1], feedback[1:])]
                          + [[feedback[-1]]])
    if swallow is not None:
        ring = np.delete(ring, swallow)
    closed = ring > edge + CLOSE_AFTER_S
    ring[closed] += beta / (2 * np.pi * 3.2e9) * np.sin(2 * np.pi * 100e6 * ring[closed])
    stop = reference[-1] + 3e-9
    time = np.arange(0, stop, 2e-12)
    cycles = np.interp(time, ring, np.arange(ring.size))
    columns = [_square(time, reference, 1.2), _square(time, feedback, 1.2), 0.1 * np.sin(2 * np.pi * cycles),
               np.full_like(time, -12e-3), np.full_like(time, -0.5e-3)]
    data = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(Path(folder) / "ten_cycles.txt", data)
    return arm, offsets


def _corner(folder):
    return Corner(Path("h"), Path("n"), Path(folder), 1.5, 1.2, RATIO)


PAIRS = [("a", "b"), ("c", "0")]
LOG = "stress_0 = 1.1\nstress_1 = 1.25\n"


def test_known_ten_cycles(tmp_path):
    arm, offsets = _run(tmp_path)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert result["offsets"] == pytest.approx(offsets, abs=0.2e-12)
    assert result["slip_s"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["count_errors"] == 0
    assert result["sign_errors"] == 0
    assert result["corrections"][0] == pytest.approx(-0.09 * offsets[CYCLES_BEFORE_STEP], rel=0.02)
    assert result["power_mw"] == pytest.approx(18.6, rel=1e-3)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10(0.04 / 2), abs=1.0)
    assert result["lv_stress_v"] == pytest.approx(1.25)


def test_dead_loop_is_all_sign_errors(tmp_path):
    arm, _ = _run(tmp_path, gain=0.0)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert result["sign_errors"] == CYCLES_AFTER_STEP - 1


def test_wrong_sign_is_caught(tmp_path):
    arm, _ = _run(tmp_path, gain=-0.05)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert result["sign_errors"] == CYCLES_AFTER_STEP - 1


def test_swallowed_ring_edge_is_a_count_error(tmp_path):
    arm, _ = _run(tmp_path, swallow=RATIO * 6 + 5)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert result["count_errors"] == 1


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ten_cycle_figures(_corner(tmp_path), 30e-9, LOG, PAIRS)


def test_missing_stress_fails(tmp_path):
    arm, _ = _run(tmp_path)
    with pytest.raises(MeasurementError):
        ten_cycle_figures(_corner(tmp_path), arm, "stress_0 = 1.1\n", PAIRS)


def test_slipped_cycles_are_lost():
    reference = np.arange(6) * 10e-9
    feedback = reference + np.array([20, 40, 60, 80, 0, 0]) * 1e-12
    feedback = np.delete(feedback, 4) + np.array([0, 0, 0, 0, 4.9e-9])
    offsets = nearest_offsets(reference, feedback)
    assert offsets[:4] == pytest.approx([20e-12, 40e-12, 60e-12, 80e-12])
    assert np.all(np.isnan(offsets[4:]))


def test_lost_lock_counts_as_sign_errors(tmp_path):
    # the offset grows 2.5 times a cycle and passes half a period in the fourth after the step
    arm, offsets = _run(tmp_path, gain=-1.5)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert np.count_nonzero(np.isnan(result["offsets"])) == 4
    assert result["sign_errors"] == CYCLES_AFTER_STEP - 1


def test_divider_timing_known_answer():
    ring = np.arange(0, 40e-9, 1 / 3.2e9)
    feedback = ring[::RATIO][1:] + 0.45e-9
    time = np.arange(0, 40e-9, 1e-12)
    fb = _square(time, feedback, 1.2, rise=80e-12)
    divider = divider_timing((time, fb), ring, feedback, 0.6, 5e-9, 38e-9)
    assert divider.delay_s == pytest.approx(0.45e-9, abs=1e-13)
    assert divider.rise_s == pytest.approx(64e-12, abs=1e-13)


def test_divider_timing_needs_fb_edges():
    ring = np.arange(0, 40e-9, 1 / 3.2e9)
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasurementError):
        divider_timing((time, np.zeros_like(time)), ring, np.array([39e-9]), 0.6, 5e-9, 38e-9)


def test_ten_cycles_give_the_fb_rise(tmp_path):
    arm, _ = _run(tmp_path)
    result = ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)
    assert result["divider"].rise_s == pytest.approx(16e-12, abs=0.5e-12)


def test_divider_timing_alone_matches_the_figures(tmp_path):
    arm, _ = _run(tmp_path)
    alone = ten_cycle_divider(_corner(tmp_path), arm)
    assert alone == ten_cycle_figures(_corner(tmp_path), arm, LOG, PAIRS)["divider"]
    with pytest.raises(MeasurementError):
        ten_cycle_divider(_corner(tmp_path / "empty"), arm)
