from pathlib import Path

import numpy as np
import pytest

from nilpace.settling_run import Timing, feedback_edges, figures, gear_summary, gear_trace, node_delay
from nilpace.simulate import Corner
from nilpace.waveform import MeasurementError

F = 3.2e9


def test_feedback_edges_follow_the_phase():
    time = np.linspace(0, 100e-9, 5001)
    # one cycle ahead from 50 ns on, so later edges come 1/F early
    phase = np.where(time > 50e-9, 1.0, 0.0) * np.clip((time - 50e-9) / 1e-9, 0, 1)
    edges = feedback_edges(time, phase, F, origin_s=2e-9, delay_s=0.5e-9, ratio=32)
    assert edges[0] == pytest.approx(2.5e-9, abs=1e-13)
    assert np.allclose(np.diff(edges[:4]), 10e-9, atol=1e-13)
    late = edges[edges > 55e-9]
    assert np.allclose((late - 2.5e-9) % 10e-9, 10e-9 - 1 / F, atol=2e-13)


def test_node_delay_is_the_median():
    ideal = np.arange(10) * 10e-9
    node = ideal + 60e-12 + np.array([0, 30, -25, 0, 0, 0, 40, 0, 0, -30]) * 1e-12
    assert node_delay(node, ideal) == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(MeasurementError):
        node_delay([], ideal)


def _square(time, edges, level, width=5e-9, rise=30e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return level * value


def _settling_run(folder, decay=0.885, cycles=60):
    enable, first, delay = 20e-9, 22e-9, 0.4e-9
    timing = Timing(enable, first - 1e-9, first - delay, delay, enable + cycles * 10e-9 + 1e-9)
    stop = timing.stop_s
    time = np.arange(0, stop, 5e-12)
    k = np.arange(cycles + 3)
    reference = timing.reference_start_s + k * 10e-9
    # fb late by 1 ns, shrinking by (1 - decay) a cycle from the enable, as phase
    late = np.where(reference > enable, 1e-9 * decay ** np.maximum(k - 2, 0), 1e-9)
    feedback = reference + late
    # phase ahead of nominal, in cycles, that puts fb where wanted
    phase_at = -(feedback - (timing.origin_s + delay + k * 10e-9)) * F
    phase = np.interp(time - 0 * delay, feedback - delay, phase_at)
    columns = [_square(time, reference + 64e-12, 1.2), _square(time, feedback + 1e-12, 1.2),
               phase, np.full_like(time, 3.2)]
    data = np.column_stack([c for column in columns for c in (time, column)])
    np.savetxt(Path(folder) / "settling.txt", data)
    return timing, reference + 64e-12, feedback + 1e-12


LOG = "\n".join(["integral_update 32.0 2300000 16384 0 0", "integral_update 42.0 2316384 16384 0 0",
                 "integral_update 52.0 2332768 16384 1 1", "integral_update 62.0 2324576 8192 0 1",
                 "integral_update 72.0 2328672 4096 0 1"])


def test_known_settling(tmp_path):
    timing, reference, feedback = _settling_run(tmp_path)
    corner = Corner(Path("h"), Path("n"), tmp_path, 1.5, 1.2, 32)
    result = figures(corner, "settling", timing, LOG)
    window = reference[(reference > timing.enable_s) & (reference < timing.stop_s - 2e-9)][-20:]
    expected = np.max(np.abs(np.interp(window, reference, feedback - reference)))
    assert result.phase_error_ps == pytest.approx(expected * 1e12, abs=0.5)
    assert result.reference_delay_s == pytest.approx(64e-12, abs=1e-12)
    # the step is placed at the source; the pins add 64 ps on ref and 1 ps on fb
    assert result.phase_step_ps == pytest.approx(937, abs=1)


def test_settling_without_updates_fails(tmp_path):
    timing, *_ = _settling_run(tmp_path)
    corner = Corner(Path("h"), Path("n"), tmp_path, 1.5, 1.2, 32)
    with pytest.raises(MeasurementError):
        figures(corner, "settling", timing, "no logic output")


def test_gear_summary():
    summary = gear_summary(gear_trace(LOG))
    assert summary["handover_ns"] == pytest.approx(52.0)
    assert summary["halvings"] == 2
    assert summary["last_step_lsb"] == pytest.approx(0.25)
    assert summary["first_step_lsb"] == pytest.approx(1.0)


def test_vpl_loads_from_the_ring_netlist():
    from nilpace.settling_run import vpl_loads
    netlist = """.subckt ring tail0 vpl ckp ckn vdda vss
Xm1a ckn vpl vdda vdda sg13_lv_pmos w=36u l=0.13u ng=12   ; load
Xm1b ckp vpl vdda vdda sg13_lv_pmos w=36u l=0.13u ng=12
Xn1 ckp vpl vss vss sg13_lv_nmos w=5u l=0.13u
Xq1 ckn ckp tail0 vss npn13G2 Nx=4
.ends ring
"""
    lines = vpl_loads(netlist, 1.35, "0")
    devices = [line for line in lines if line.startswith("x")]
    assert devices == ["xvpl_xm1a vpl_load vpl vdda vdda sg13_lv_pmos w=36u l=0.13u ng=12",
                       "xvpl_xm1b vpl_load vpl vdda vdda sg13_lv_pmos w=36u l=0.13u ng=12"]
    assert "vvpl_load vpl_load 0 1.3500" in lines
    turned = vpl_loads(netlist.replace("Xm1b ckp vpl vdda vdda", "Xm1b vdda vpl ckp vdda"), 1.35, "0")
    assert [line for line in turned if line.startswith("x")] == devices
    with pytest.raises(MeasurementError):
        vpl_loads(netlist.replace("vpl vdda vdda sg13_lv_pmos", "vbias vdda vdda sg13_lv_pmos"), 1.35, "0")
    with pytest.raises(MeasurementError):
        vpl_loads(".subckt bias a b\n.ends bias\n", 1.35, "0")


def test_tail_hold_from_points():
    from nilpace.ring_points import RingPoint
    from nilpace.settling_run import tail_hold
    low = RingPoint(21, 96, 3.05e9, (1.9e-3,) * 3, (0.595,) * 3, 0.09, 2e-9, "a", 1.35)
    middle = RingPoint(21, 128, 3.15e9, (2.0e-3,) * 3, (0.590,) * 3, 0.09, 2e-9, "b", 1.35)
    high = RingPoint(21, 160, 3.25e9, (2.1e-3,) * 3, (0.585,) * 3, 0.09, 2e-9, "c", 1.35)
    resistance, holds = tail_hold([low, middle, high])
    assert resistance == pytest.approx(50.0)
    assert holds == pytest.approx((0.590 + 50 * 2.0e-3,) * 3)
    rising = RingPoint(21, 160, 3.25e9, (2.1e-3,) * 3, (0.600,) * 3, 0.09, 2e-9, "c", 1.35)
    with pytest.raises(MeasurementError):
        tail_hold([low, middle, rising])
