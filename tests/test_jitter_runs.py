import numpy as np
import pytest

from loopmodel.parameters import DataError
from nilpace import noise_runs
from nilpace.waveform import MeasurementError

F = 3.2e9


def _sine(shift_s=0.0, stop_s=6e-9, steps=4000):
    time = np.linspace(0, stop_s, steps)
    return time, np.sin(2 * np.pi * F * (time - shift_s) - 0.3)


def test_schedule_interleaves_every_kick_of_the_plan():
    schedule = noise_runs.kick_schedule(F)
    assert len(schedule) == sum(count for _, _, count in noise_runs.KICK_PLAN)
    assert 20 <= len(schedule) <= 50
    times = np.array([at for at, _, _ in schedule])
    assert np.all(np.diff(times) >= noise_runs.LEAST_SPACING_CYCLES / F * (1 - 1e-9))
    assert np.all(np.diff(times) < (noise_runs.LEAST_SPACING_CYCLES + 1) / F)
    for kind in noise_runs.KICK_NODES:
        phases = np.sort([(at - noise_runs.FIRST_KICK_S) * F % 1 for at, k, _ in schedule if k == kind])
        gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
        assert gaps.max() < 0.2
    tails = [k for k, (_, kind, _) in enumerate(schedule) if kind == "tail"]
    assert tails[0] < len(schedule) / 4 and tails[-1] > 3 * len(schedule) / 4


def test_kick_source_carries_the_charge():
    line = noise_runs.kick_source("k", "ckp", [(1e-9, 2e-15)])
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(i, t) == pytest.approx(2e-15, rel=1e-6)
    assert line.startswith("ik 0 ckp ")
    assert t[np.argmax(i)] < 1e-9 < t[np.argmax(i) + 1]


def test_edge_shift_of_a_delayed_copy():
    shifts = noise_runs.edge_shifts(_sine(), _sine(shift_s=0.5e-12))
    assert np.allclose(shifts[:, 1], 0.5e-12, atol=2e-15)
    assert np.all(np.diff(shifts[:, 0]) > 0)


def test_phase_steps_read_each_kick_and_the_floor():
    period = 1 / F
    kicks = np.array([1e-9, 1e-9 + 1.618 * period, 1e-9 + 3.236 * period])
    edges = np.arange(0, 3e-9, period / 2)
    # edges after each kick lag by 100, then 300, then 250 fs
    lag = np.select([edges > kicks[2], edges > kicks[1], edges > kicks[0]], [250e-15, 300e-15, 100e-15], 0.0)
    steps, floor = noise_runs.phase_steps(np.column_stack([edges, lag]), kicks, F, 3e-9)
    assert floor == 0.0
    expected = -2 * np.pi * F * np.array([100e-15, 200e-15, -50e-15])
    assert steps == pytest.approx(expected, rel=1e-9)


def test_kick_phase_after_the_last_rising_edge():
    edges = np.array([0.0, 1 / F, 2 / F])
    phases = noise_runs.kick_phases(edges, np.array([0.25 / F, 1.75 / F]), F)
    assert phases == pytest.approx([np.pi / 2, 3 * np.pi / 2])
    with pytest.raises(MeasurementError):
        noise_runs.kick_phases(edges, np.array([-0.1 / F]), F)


def test_fourier_fit_recovers_a_known_sensitivity():
    phase = 2 * np.pi * ((np.arange(20) * 0.618034) % 1)
    gamma = 3e12 + 8e12 * np.cos(phase - 0.4) - 2e12 * np.sin(2 * phase)
    fit = noise_runs.fourier_fit(phase, gamma, 4)
    x = np.linspace(0, 2 * np.pi, 7)
    assert fit(x) == pytest.approx(3e12 + 8e12 * np.cos(x - 0.4) - 2e12 * np.sin(2 * x), rel=1e-9)
    with pytest.raises(DataError):
        noise_runs.fourier_fit(phase[:6], gamma[:6], 4)


def test_linearity_check_catches_a_response_out_of_proportion():
    phase = 2 * np.pi * ((np.arange(20) * 0.618034) % 1)
    single = 1e13 * np.cos(phase)
    double_phase = np.array([0.3, 2.0, 4.0])
    assert noise_runs.check_linearity(phase, single, double_phase, 1e13 * np.cos(double_phase), 4, "output") < 1e-9
    with pytest.raises(MeasurementError, match="not linear"):
        noise_runs.check_linearity(phase, single, double_phase, 0.6e13 * np.cos(double_phase), 4, "output")


def test_sensitivities_solve_both_steps_and_remove_the_drift():
    start = noise_runs.sensitivity_start(F)
    time = np.linspace(start - 1e-9, start + 5 * noise_runs.SEGMENT_S, 200001)
    segment = np.floor((time - start) / noise_runs.SEGMENT_S)
    vpl = 0.6 + 1e-4 * (time - start) / 1e-9 + np.where(segment == 1, 0.004, 0.0) + np.where(segment == 3, 0.001, 0.0)
    current = 2.4e-3 + np.where(segment == 3, 40e-6, 0.0)
    # frequency law -5 GHz/V and -0.2 GHz/mA, on a drift
    frequency = F * (1 - 2e-4 * (time - start) / 1e-9) - 5e9 * (vpl - 0.6) - 2e11 * (current - 2.4e-3)
    phase = np.cumsum(frequency) * (time[1] - time[0])
    data = {"difference": (time, np.sin(2 * np.pi * phase)), "vpl": (time, vpl)}
    data.update({f"sense{k}": (time, current) for k in range(3)})
    df_dvpl, df_dtail, level, tail = noise_runs.sensitivities(data, F)
    assert df_dvpl == pytest.approx(-5e9, rel=0.03)
    assert df_dtail == pytest.approx(-2e11, rel=0.05)
    assert tail == pytest.approx(2.4e-3)


def test_noise_spectrum_is_squared_and_checked(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-11\n1e4 1e-11\n")
    frequency, density = noise_runs.noise_spectrum(path)
    assert density == pytest.approx([4e-22, 1e-22])
    path.write_text("1e4 2e-11\n1e3 1e-11\n")
    with pytest.raises(MeasurementError):
        noise_runs.noise_spectrum(path)
    with pytest.raises(MeasurementError):
        noise_runs.noise_spectrum(tmp_path / "absent.txt")


def test_held_levels_cover_one_cycle_before_the_kicks():
    time, value = _sine(stop_s=4e-9)
    data = {key: (time, value + k) for k, key in enumerate(noise_runs.HELD)}
    edges = np.arange(1, 12) / F
    levels, phases = noise_runs.held_levels(data, edges, 3e-9, F)
    assert len(levels) == noise_runs.HELD_POINTS
    assert phases[1] == pytest.approx(2 * np.pi / noise_runs.HELD_POINTS)
    # the ckp entry follows sin(2 pi x) from a rising edge
    assert [level["ckp"] for level in levels] == pytest.approx(np.sin(np.array(phases) - 0.3), abs=1e-3)


def _corner(tmp_path):
    from nilpace.simulate import Corner

    return Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.5, 1.2, 32)


def test_held_deck_holds_every_ring_node_and_frees_vpl_for_the_replica(tmp_path):
    levels = [{key: 0.5 + 0.01 * k for k, key in enumerate(noise_runs.HELD)}]
    lines, held = noise_runs.held_deck(_corner(tmp_path), "held", 13, 118, levels, {"vbg": 1.1}, vpl_free=False)
    text = "\n".join(lines)
    for key, node in noise_runs.HELD.items():
        assert f"vhold_{key} {node} 0 dc {levels[0][key]:.6f}" in text
    assert ".nodeset v(vbg)=1.100000" in text
    assert ".control" not in text
    lines, held = noise_runs.held_deck(_corner(tmp_path), "held", 13, 118, levels, {}, vpl_free=True)
    assert "vpl" not in held and "vhold_vpl" not in "\n".join(lines)


def test_reference_and_kicked_decks_differ_only_in_kicks_and_steps(tmp_path):
    corner = _corner(tmp_path)
    reference = noise_runs.transient(corner, "run", 13, 118, F, False, True, 30e-9).splitlines()
    kicked = noise_runs.transient(corner, "run", 13, 118, F, True, False, 30e-9).splitlines()
    only_reference = [line for line in reference if line not in kicked]
    only_kicked = [line for line in kicked if line not in reference]
    assert sorted(line.split()[0] for line in only_kicked) == ["ikick_output", "ikick_tail"]
    assert sorted(line.split()[0] for line in only_reference) == \
        ["btailstep0", "btailstep1", "btailstep2", "bvplstep", "ikick_output", "ikick_tail"]
    # the plain run keeps the kicks' breakpoints at zero amplitude
    plain = [line for line in only_reference if line.startswith("ikick_output")][0]
    values = [float(v) for v in plain.split("pwl(")[1].rstrip(")").split()]
    assert len(values) > 20 and not any(values[1::2])


def test_old_spectra_are_cleared(tmp_path):
    (tmp_path / "noise_nout_00.txt").write_text("1e3 1e-11\n1e4 1e-11\n")
    (tmp_path / "noise_vpl_00.txt").write_text("1e3 1e-11\n1e4 1e-11\n")
    noise_runs.clear_spectra(tmp_path)
    assert not (tmp_path / "noise_nout_00.txt").exists()
    assert (tmp_path / "noise_vpl_00.txt").exists()
