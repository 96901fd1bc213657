import re
from pathlib import Path

import numpy as np
import pytest

from nilpace import replica_loop
from nilpace.replica_loop import margins, read_loop, reduce, tags
from nilpace.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(3, 11, 161)


def two_poles(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_answer(gain, first_hz, second_hz):
    """Unity-gain frequency and phase margin in closed form."""
    a, b = first_hz ** -2, second_hz ** -2
    # (1 + a f^2)(1 + b f^2) = gain^2, a quadratic in f^2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    unity = np.sqrt(square)
    margin = 180 - np.degrees(np.arctan(unity / first_hz) + np.arctan(unity / second_hz))
    return unity, margin


@pytest.mark.parametrize("second_hz", [3e9, 0.8e9])
def test_two_pole_loop(second_hz):
    unity, margin, low = margins(FREQUENCY, two_poles(100, 10e6, second_hz))
    expected_unity, expected_margin = two_pole_answer(100, 10e6, second_hz)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert low == pytest.approx(40, abs=0.01)


def test_turned_sign_is_refused():
    with pytest.raises(MeasurementError, match="negative feedback"):
        margins(FREQUENCY, -two_poles(100, 10e6, 3e9))


def test_gain_that_never_crosses_is_refused():
    with pytest.raises(MeasurementError, match="stays above unity"):
        margins(FREQUENCY, two_poles(1e6, 1e6, 1e13))
    with pytest.raises(MeasurementError, match="not above unity"):
        margins(FREQUENCY, two_poles(0.5, 10e6, 3e9))


def test_second_crossing_gives_the_least_margin():
    frequency = np.logspace(3, 11, 1601)
    gain = two_poles(100, 10e6, 3e9, frequency)
    # a resonance that lifts the gain above unity again near 5 GHz
    s = 2j * np.pi * frequency
    resonance = 2 * np.pi * 5e9
    peaked = gain * (resonance ** 2 / (s ** 2 + s * resonance / 20 + resonance ** 2))
    unity, margin, _ = margins(frequency, peaked)
    first_unity, first_margin = two_pole_answer(100, 10e6, 3e9)
    assert unity > 4.5e9
    assert margin < first_margin - 30


def write_loop(path, gain, frequency=FREQUENCY):
    np.savetxt(path, np.column_stack([frequency, gain.real, gain.imag]))


def test_loop_file_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    write_loop(path, two_poles(100, 10e6, 3e9))
    frequency, gain = read_loop(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert gain[0].real == pytest.approx(100, rel=1e-6)


def test_missing_and_garbled_loop_files(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_loop(tmp_path / "absent.txt")
    path = tmp_path / "two_columns.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, FREQUENCY]))
    with pytest.raises(MeasurementError, match="columns"):
        read_loop(path)
    path = tmp_path / "text.txt"
    path.write_text("frequency real imaginary\n1 2 x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_loop(path)
    path = tmp_path / "falling.txt"
    write_loop(path, two_poles(100, 10e6, 3e9), FREQUENCY[::-1])
    with pytest.raises(MeasurementError, match="rising"):
        read_loop(path)


# load currents in uA for each code and pump state
LOADS = {"code0_off": 1600, "code0_up": 1880, "code0_dn": 1300,
         "code128_off": 2000, "code128_up": 2360, "code128_dn": 1700,
         "code255_off": 2400, "code255_up": 2780, "code255_dn": 2050}
RPPD_UA = 1160


def printed(loads=LOADS, rppd=RPPD_UA, opened_offset=0.0):
    figures = {}
    for tag, load in loads.items():
        figures[f"pmos_ua_{tag}"] = load - rppd
        figures[f"rppd_ua_{tag}"] = rppd
        figures[f"vpl_v_{tag}"] = 0.8
        figures[f"open_vpl_v_{tag}"] = 0.8 + opened_offset
    return figures


def loops():
    return {tag: (FREQUENCY, two_poles(100, 10e6, 3e9)) for tag in tags()}


def test_shares_and_needs():
    result = reduce(printed(), loops())
    assert result["share_code128_off"] == pytest.approx(840 / 2000)
    assert result["share_least_dn"] == pytest.approx(140 / 1300)
    assert result["share_least_up"] == pytest.approx(720 / 1880)
    assert result["share_least"] == pytest.approx(140 / 1300)
    # down: 400 uA of DAC and 300 of pump, up: 400 and 360, from 2000 at mid code
    assert result["share_needed_down"] == pytest.approx(0.35 / 0.8)
    assert result["share_needed_up"] == pytest.approx(0.38 / 0.8)
    assert result["load_ma_code255_up"] == pytest.approx(2.78)
    unity, margin = two_pole_answer(100, 10e6, 3e9)
    assert result["unity_gain_ghz_least"] == pytest.approx(unity / 1e9, rel=0.01)
    assert result["phase_margin_deg_least"] == pytest.approx(margin, abs=0.5)


def test_least_share_in_either_order():
    for low, high in (("code0_dn", "code255_dn"), ("code255_dn", "code0_dn")):
        loads = dict(LOADS)
        loads[low], loads[high] = 1250, 2050
        loads["code128_dn"] = 1700
        result = reduce(printed(loads), loops())
        assert result["share_least_dn"] == pytest.approx(90 / 1250)


def test_least_margin_and_unity_in_either_order():
    for slow, quick in (("code0_dn", "code255_up"), ("code255_up", "code0_dn")):
        gains = loops()
        gains[slow] = (FREQUENCY, two_poles(50, 10e6, 3e9))
        gains[quick] = (FREQUENCY, two_poles(200, 10e6, 1e9))
        result = reduce(printed(), gains)
        assert result["unity_gain_ghz_least"] == pytest.approx(two_pole_answer(50, 10e6, 3e9)[0] / 1e9, rel=0.01)
        assert result["unity_gain_ghz_greatest"] == pytest.approx(two_pole_answer(200, 10e6, 1e9)[0] / 1e9,
                                                                  rel=0.01)
        assert result["phase_margin_deg_least"] == pytest.approx(two_pole_answer(200, 10e6, 1e9)[1], abs=0.5)


def test_pump_that_moves_the_wrong_way_is_refused():
    loads = dict(LOADS)
    loads["code128_dn"], loads["code128_up"] = loads["code128_up"], loads["code128_dn"]
    with pytest.raises(MeasurementError, match="wrong way"):
        reduce(printed(loads), loops())


def test_opened_copy_off_the_operating_point_is_refused():
    with pytest.raises(MeasurementError, match="not the replica"):
        reduce(printed(opened_offset=0.005), loops())


def test_missing_figure_and_loop_are_refused():
    figures = printed()
    del figures["rppd_ua_code255_up"]
    with pytest.raises(MeasurementError, match="rppd_ua_code255_up"):
        reduce(figures, loops())
    gains = loops()
    del gains["code0_off"]
    with pytest.raises(MeasurementError, match="no loop gain"):
        reduce(printed(), gains)


def test_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert replica_loop.main() == 1
    (tmp_path / "run.log").write_text("\n".join(f"{k} = {v}" for k, v in printed().items()) + "\n")
    assert replica_loop.main() == 1
    for tag in tags():
        write_loop(tmp_path / f"loop_{tag}.txt", two_poles(100, 10e6, 3e9))
    assert replica_loop.main() == 0


def devices(text, subckt):
    """Device lines of one subcircuit, comments dropped and spacing normalised."""
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, f"no subcircuit {subckt}"
    lines = []
    for line in body.group(0).splitlines()[1:-1]:
        line = re.split(r"\s[;$]", line)[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def test_opened_replica_is_the_replica_but_for_its_gate():
    circuit = devices((ROOT / "circuits/replica.spice").read_text(), "replica")
    opened = devices((ROOT / "benches/replica_loop.sp").read_text(), "replica_open")
    expected = [line.replace("Xm0 rep vpl ", "Xm0 rep gate ") for line in circuit]
    assert sum(line.startswith("Xm0 rep vpl ") for line in circuit) == 1
    assert opened == expected
