import numpy as np
import pytest

from nilpace import pulse_post
from nilpace.pulse_post import CASES, NET_WIDTHS_S, PULSE_STARTS_S, edges, reduce
from nilpace.waveform import MeasurementError

PERIOD = 1 / 2.6e9
STEP = 2e-12


def edge_train(stop, moves=(), gain=0.0, hold_from=20e-9):
    """Half-period edges; each (time, shift) in moves shifts every later edge by shift."""
    half = PERIOD / 2
    times = np.arange(1, int(stop / half)) * half
    if gain:
        late = times > hold_from
        times[late] = hold_from + (times[late] - hold_from) / (1 + gain)
    for moment, shift in moves:
        times[times > moment] += shift
    return times


def runs_for(up_gain=0.1, dn_gain=0.1, up_share=1.0, dn_share=1.0, reset_shift=0.0):
    up_moves, dn_moves = [], []
    for start, width in zip(PULSE_STARTS_S, NET_WIDTHS_S):
        up_moves.append((start, -up_gain * width * up_share + reset_shift))
        dn_moves.append((start, dn_gain * width * dn_share + reset_shift))
    return {"base": edge_train(82e-9), "up": edge_train(82e-9, up_moves),
            "dn": edge_train(82e-9, dn_moves), "hold_up": edge_train(40e-9, gain=up_gain),
            "hold_dn": edge_train(40e-9, gain=-dn_gain)}


def test_edges_of_a_sine():
    time = np.arange(0, 10e-9, STEP)
    found = edges(time, np.sin(2 * np.pi * 1e9 * time + 0.1))
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 0.5e-9), abs=1e-14)


def test_exact_pulses_give_unit_shares():
    result = reduce(runs_for())
    assert result["alpha_gamma_up"] == pytest.approx(0.1, rel=2e-3)
    assert result["alpha_gamma_dn"] == pytest.approx(0.1, rel=2e-3)
    assert result["share_up_20ps"] == pytest.approx(1.0, rel=0.01)
    assert result["share_dn_2000ps"] == pytest.approx(1.0, rel=0.01)
    assert result["shift_up_300ps_ps"] == pytest.approx(-30.0, rel=0.01)
    assert result["share_error_max_pct"] < 1.0
    assert result["match_max_pct"] < 1.0
    assert result["reset_shift_ps"] == pytest.approx(0.0, abs=1e-3)


def test_half_pulse_and_wrong_sign_are_seen():
    result = reduce(runs_for(up_share=0.5, dn_share=-1.0))
    assert result["share_up_100ps"] == pytest.approx(0.5, rel=0.01)
    assert result["share_dn_100ps"] == pytest.approx(-1.0, rel=0.01)
    assert result["share_error_max_pct"] == pytest.approx(200.0, rel=0.01)


@pytest.mark.parametrize("up_share, dn_share", [(1.2, 0.9), (0.9, 1.2)])
def test_worst_share_and_match_in_both_orders(up_share, dn_share):
    result = reduce(runs_for(up_share=up_share, dn_share=dn_share))
    assert result["share_error_max_pct"] == pytest.approx(20.0, rel=0.02)
    expected = 200 * (up_share - dn_share) / (up_share + dn_share)
    assert result["match_300ps_pct"] == pytest.approx(expected, rel=0.02)
    assert result["match_max_pct"] == pytest.approx(abs(expected), rel=0.02)


def test_reset_pulses_alone_read_as_net_up():
    result = reduce(runs_for(reset_shift=-2e-12))
    assert result["reset_shift_ps"] == pytest.approx(-2.0, rel=0.01)
    assert result["reset_net_up_ps"] == pytest.approx(20.0, rel=0.02)


def test_missing_case_fails():
    runs = runs_for()
    del runs["hold_dn"]
    with pytest.raises(MeasurementError, match="hold_dn"):
        reduce(runs)


def test_short_base_run_fails():
    runs = runs_for()
    runs["base"] = runs["base"][runs["base"] < 60e-9]
    with pytest.raises(MeasurementError, match="base run"):
        reduce(runs)


def test_dropped_edges_fail():
    runs = runs_for()
    runs["up"] = runs["up"][runs["up"] < 75e-9]
    with pytest.raises(MeasurementError, match="edges"):
        reduce(runs)


def test_pump_of_the_wrong_sign_fails():
    runs = runs_for()
    runs["hold_up"], runs["hold_dn"] = runs["hold_dn"], runs["hold_up"]
    with pytest.raises(MeasurementError, match="not as a pump"):
        reduce(runs)


def test_main_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse_post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_with_garbled_file(tmp_path, monkeypatch, capsys):
    for name in CASES:
        (tmp_path / f"pulse_{name}.txt").write_text("0 1 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse_post.main() == 1
    assert "columns" in capsys.readouterr().err
